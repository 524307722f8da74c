* Nitrel cascode-gate bias

* icas: nitrel_bias sources 300 uA into this cell through a PMOS mirror; it sinks it here.
* vca sits halfway between vdd and the output device's own Vgs. A plain replica stack puts
* vca at the cascode's Vgs plus a fixed Vds, and the cascode's Vgs at 170 uA a finger spans
* 0.90 V (ff_cold) to 1.02 V (ss_cold): no fixed Vds keeps vca under 1.4 V at ss_cold and the
* cascode source at 0.45 V at ff_cold. The half-vdd term lifts vca where the stress is.
.subckt nitrel_cas vdd vss icas vca

* Vgs replica
* Output fingers (4 um, L = 0.15) at about 150 uA each: icas plus the divider's current
xmrep icas icas vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=3 ad=2.32 as=2.32 pd=9.16 ps=9.16

* divider from vdd to the replica
* 2.8 and 3.2 kohm of one width, ratio 0.526: it holds at every resistor corner and puts
* vca at 1.39 V at ff_cold, where the cascode source must reach 0.45 V; 1.5 kohm behind vca
xrtop vdd vca vss sky130_fd_pr__res_high_po w=0.69 l=4.91
xrbot vca icas vss sky130_fd_pr__res_high_po w=0.69 l=5.58

* decoupling
* 11.6 pF, over 10 pF at the MIM's low corner; 17 ns with the divider
xcdec vca vss sky130_fd_pr__cap_mim_m3_1 w=76 l=76
.ends nitrel_cas
