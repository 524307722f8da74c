* Nitrel input pair

.subckt nitrel_inp vdd vss inp inn gp gn fp fn dp dn vbi

* input coupling
* 4 pF: 9 ohm at 4.5 GHz, and its series reactance cancels the inductive part of Rin
xcinp inp gp sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcinn inn gn sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* input termination
* 1.75 kohm across the pins pulls the high input of the slow, hot, R-high corner towards
* 100 ohm, and moves the low one of ff_cold little: S11 there from -10.7 to -11.6 dB for
* 0.3 dB of gain. No DC flows: both pins sit behind the coupling MIMs.
xrin inp inn vss sky130_fd_pr__res_high_po w=0.69 l=2.6

* gate bias from vbi
* 1.1 kohm: 22x Rin, 0.1 dB of gain; no DC current flows. The feedback MIM is
* Miller-multiplied at the gate, so the gate looks like about 20 pF: 5 kohm left it 170 ns
* to settle after power-up, and the drains' drift then dragged segment B's gate line.
xrbp vbi gp vss sky130_fd_pr__res_high_po w=0.69 l=1.2
xrbn vbi gn vss sky130_fd_pr__res_high_po w=0.69 l=1.2

* common-source pair
* 60 fingers of 4.8 um at 100 uA each: 6 mA a side, gm about 60 mS. L = 0.18 um, not
* 0.15: the drain follows vdd through the load, and at 0.15 um the drain's pull on gm and
* output resistance cost 0.3 dB of supply_gain at ff_cold. 48 fingers left P1dB at
* +1.40 dBm at ss, 85 C with R and C high, where this stage gives 0.65 of the 1 dB: 60
* raise it by 0.8 dB, for 2.4 mA; the output pair's current buys a third as much a mA.
xm1p dp gp vss vss sky130_fd_pr__nfet_01v8 l=0.18 w=288 nf=60 ad=41.76 as=42.63 pd=41.76 ps=45.24
xm1n dn gn vss vss sky130_fd_pr__nfet_01v8 l=0.18 w=288 nf=60 ad=41.76 as=42.63 pd=41.76 ps=45.24

* loads
* 160 ohm: 0.96 V drop at 6 mA, as 200 ohm at 4.8 mA was, so the drain keeps 0.75 V at
* 1.71 V; 5.73 um wide for 6 mA. The unit is the one the vbi replica's copy repeats 60 times.
xrlp vdd dp vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xrln vdd dn vss sky130_fd_pr__res_high_po w=5.73 l=1.54

* shunt feedback
* 146 ohm: Rin near 50 ohm with the output gates as load. The match is worst at ss, 85 C
* with R and C high, where the input sits high and capacitive: 185 ohm read -9.8 dB there,
* 166 ohm -9.1 dB with the core extracted (its gate wiring loads these drains). 146 ohm
* with the 60-finger pair and the resistor across the pins reads -11.9 dB there (run F);
* 138 ohm matched better still but cost 0.12 dB of P1dB there (scratch copy).
xrfp dp rfp vss sky130_fd_pr__res_high_po w=5.73 l=1.30
xrfn dn rfn vss sky130_fd_pr__res_high_po w=5.73 l=1.30
* 2.5 pF DC block, 14 ohm at 4.5 GHz: small, because the gate sees it times (1 + A)
xcfp rfp fp sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcfn rfn fn sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* wire loads, estimated
* 40 um of metal 2 on each drain and gate net until the block is drawn
cwdp dp vss 8f
cwdn dn vss 8f
cwgp gp vss 8f
cwgn gn vss 8f
.ends nitrel_inp
