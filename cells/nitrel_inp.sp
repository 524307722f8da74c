* Nitrel input pair

.subckt nitrel_inp vdd vss inp inn gp gn fp fn dp dn vbi

* input coupling
* 4 pF: 9 ohm at 4.5 GHz, and its series reactance cancels the inductive part of Rin
xcinp inp gp sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcinn inn gn sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* gate bias from vbi
* 1.1 kohm: 22x Rin, 0.1 dB of gain; no DC current flows. The feedback MIM is
* Miller-multiplied at the gate, so the gate looks like about 20 pF: 5 kohm left it 170 ns
* to settle after power-up, and the drains' drift then dragged segment B's gate line.
xrbp vbi gp vss sky130_fd_pr__res_high_po w=0.69 l=1.2
xrbn vbi gn vss sky130_fd_pr__res_high_po w=0.69 l=1.2

* common-source pair
* 48 fingers of 4.8 um at 100 uA each: 4.8 mA a side, gm about 50 mS. L = 0.18 um, not
* 0.15: the drain follows vdd through the load, and at 0.15 um the drain's pull on gm and
* output resistance cost 0.3 dB of supply_gain at ff_cold.
xm1p dp gp vss vss sky130_fd_pr__nfet_01v8 l=0.18 w=230.4 nf=48 ad=33.41 as=34.10 pd=33.41 ps=36.19
xm1n dn gn vss vss sky130_fd_pr__nfet_01v8 l=0.18 w=230.4 nf=48 ad=33.41 as=34.10 pd=33.41 ps=36.19

* loads
* 200 ohm: 0.96 V drop at 4.8 mA leaves 0.75 V on the drain at 1.71 V; 5.73 um wide for 4.8 mA
xrlp vdd dp vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrln vdd dn vss sky130_fd_pr__res_high_po w=5.73 l=2.24

* shunt feedback
* 166 ohm: Rin near 50 ohm with the output gates as load. At 185 ohm S11 read -9.8 dB at
* ss, 85 C with R and C high (make crossings), where the input sits high and capacitive;
* 166 ohm gave -10.8 dB there on the schematic and costs 0.5 dB of gain. With the output
* core extracted its gate wiring loads these drains, and the crossing reads -9.1 dB again.
xrfp dp rfp vss sky130_fd_pr__res_high_po w=5.73 l=1.65
xrfn dn rfn vss sky130_fd_pr__res_high_po w=5.73 l=1.65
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
