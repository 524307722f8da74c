* Nitrel cascode-gate bias

.subckt nitrel_cas vdd vss icas vca
* icas: nitrel_bias sources about 270 uA into this cell through its own low-density PMOS
* pair; it sinks it here.
* vca is a long device's Vgs times a ratio of two res_high_po strings, a Vgs multiplier with
* no term in vdd and none in the poly corner. A cascode replica on 1.1 kohm of poly spanned
* 1.145 to 1.336 V over the crossings: the short fingers' Vgs and the poly both fell at ff
* with R low. The CS devices' Vds is vca less the cascodes' own Vgs.

* reference device
* L = 1.5 um at about 9 uA/um, near its zero-temperature-coefficient current: its Vgs
* spreads 4 % over the eight corners, where the cascodes' 0.15 um fingers spread 14 %
xmref icas g vss vss sky130_fd_pr__nfet_01v8 l=1.5 w=28 nf=4 ad=4.06 as=6.09 pd=1.16 ps=15.74

* ratio
* 6 to 9 identical 5 kohm units: vca = 1.67 Vgs, 1.46 to 1.50 V at the four corners, so the
* CS devices sit at 0.50 to 0.58 V. The first line held them at 0.29 to 0.40 V, and the
* output fingers left saturation at their current peaks: P1dB +0.7 dBm at ss_hot.
* 20 uA of the 270. At 4 to 9 the loop through the tap and the gate's 0.24 pF had over
* 110 degrees of phase margin (scratch loop-gain deck); that deck was not rerun at 6 to 9.
* At 6 to 9 with the 490 ohm filter, vca's impedance has no peak from 10 kHz to 1 GHz and
* a 10 uA step in icas does not overshoot (scratch deck, tt, ff at -40 C, ss at 85 C). The
* loop's DC gain, gm x 0.6 over the conductance at icas, is 12.7 at tt and 8.4 at ss_hot_rch
* (11.4 and 3.1 when xmpc sat near triode).
xrt1 icas gt1 vss sky130_fd_pr__res_high_po w=0.69 l=10
xrt2 gt1 gt2 vss sky130_fd_pr__res_high_po w=0.69 l=10
xrt3 gt2 gt3 vss sky130_fd_pr__res_high_po w=0.69 l=10
xrt4 gt3 gt4 vss sky130_fd_pr__res_high_po w=0.69 l=10
xrt5 gt4 gt5 vss sky130_fd_pr__res_high_po w=0.69 l=10
xrt6 gt5 g vss sky130_fd_pr__res_high_po w=0.69 l=10
xrb1 g gb1 vss sky130_fd_pr__res_high_po w=0.69 l=10
xrb2 gb1 gb2 vss sky130_fd_pr__res_high_po w=0.69 l=10
xrb3 gb2 gb3 vss sky130_fd_pr__res_high_po w=0.69 l=10
xrb4 gb3 gb4 vss sky130_fd_pr__res_high_po w=0.69 l=10
xrb5 gb4 gb5 vss sky130_fd_pr__res_high_po w=0.69 l=10
xrb6 gb5 gb6 vss sky130_fd_pr__res_high_po w=0.69 l=10
xrb7 gb6 gb7 vss sky130_fd_pr__res_high_po w=0.69 l=10
xrb8 gb7 gb8 vss sky130_fd_pr__res_high_po w=0.69 l=10
xrb9 gb8 vss vss sky130_fd_pr__res_high_po w=0.69 l=10

* filter and decoupling
* About 490 ohm (two 1 kohm units in parallel) and 14 pF (over 10 pF at the MIM's low
* corner). At 11.6 pF a range edge moved vca by 11 mV through segment B's cascode gates. The
* multiplier stays off until vca is near its final value, so all of icas charges the MIM,
* and the tail is 14 pF on this resistor plus the multiplier's 0.9 to 1.2 kohm. The input
* drains' slow tail pulls vbb down through segment B's MIMs, and a vca still rising lifts
* the vbb replica against it: with icas from pd, 200 ohm here left vbb outside 1 % until
* 199.6 ns at ff_cold and 1 kohm until 192.0 ns. icas from the low-density pair starts about
* 20 ns later; with 1 kohm vca then settled in 214.9 ns at ss_hot_rch (power-up of a
* scratch copy of bench tran without the tone). With 490 ohm bench tran gives 179.1 ns
* there and vbb 140.4 ns at ff_cold.
xrfilt icas vca vss sky130_fd_pr__res_high_po w=0.69 l=0.95
xrfilt2 icas vca vss sky130_fd_pr__res_high_po w=0.69 l=0.95
xcdec vca vss sky130_fd_pr__cap_mim_m3_1 w=84 l=84

* wire load, estimated
* vca runs about 150 um of metal 2 to the core's cascode rows until the block is drawn
cwvca vca vss 15f
.ends nitrel_cas
