* Nitrel cascode-gate bias

.subckt nitrel_cas vdd vss icas vca
* icas: nitrel_bias sources 300 uA into this cell through a PMOS mirror; it sinks it here.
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
* 20 uA of the 280. At 4 to 9 the loop through the tap and the gate's 0.24 pF had over
* 110 degrees of phase margin (scratch loop-gain deck); it was not rerun at 6 to 9.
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
* 1 kohm and 14 pF (over 10 pF at the MIM's low corner). At 11.6 pF a range edge moved
* vca by 11 mV through segment B's cascode gates. The multiplier stays off until vca is
* near its final value, so all of icas charges the MIM: with 200 ohm here vca settled 70 ns
* sooner, and vbb left its 1 % band only at 199.6 ns at ff_cold (bench tran). The input
* drains' slow tail pulls vbb down through segment B's MIMs, and a vca still rising lifts
* the vbb replica against it. 1 kohm keeps the old line's approach: vbb 194.9 ns there
* with the ratio at 4 to 9, 192.0 ns at 6 to 9.
xrfilt icas vca vss sky130_fd_pr__res_high_po w=0.69 l=0.95
xcdec vca vss sky130_fd_pr__cap_mim_m3_1 w=84 l=84

* wire load, estimated
* vca runs about 150 um of metal 2 to the core's cascode rows until the block is drawn
cwvca vca vss 15f
.ends nitrel_cas
