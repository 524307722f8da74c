* Nitrel cascode-gate bias

.subckt nitrel_cas vdd vss icas vca
* icas: nitrel_bias sources 300 uA into this cell through a PMOS mirror; it sinks it here.
* vca is a cascode finger's Vgs on top of a fixed drop, with no term in vdd: a vca that
* followed vdd moved the CS devices' Vds with the supply and cost 0.16 dB of supply_gain
* at ff_cold.

* cascode replica
* Two output fingers at 150 uA each, diode-connected: its Vgs tracks the cascodes' own
xmrep icas icas src vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

* CS drop
* About 1.1 kohm: 0.33 V at tt for the CS devices' Vds. It follows the poly corner, so vca
* spans 1.22 V (ss, 85 C, R low) to 1.31 V (ss, -40 C, R high) in bench bias
xrdrop src vss vss sky130_fd_pr__res_high_po w=0.69 l=1.35

* filter and decoupling
* 200 ohm and 14 pF (over 10 pF at the MIM's low corner). At 11.6 pF a range edge moved
* vca by 11 mV through segment B's cascode gates.
xrfilt icas vca vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xcdec vca vss sky130_fd_pr__cap_mim_m3_1 w=84 l=84

* wire load, estimated
* vca runs about 150 um of metal 2 to the core's cascode rows until the block is drawn
cwvca vca vss 15f
.ends nitrel_cas
