* Nitrel output pair

.subckt nitrel_out vss gp gn vba vbb vca outp outn tg3 tg2 tg1 tg0 tb3 tb2 tb1 tb0

* gate coupling from the input drains
* Sized in proportion to each segment's gate capacitance, so A and B see the same drive
xcap gp gap sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcan gn gan sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* B's 46 um square is drawn as 2 x 2 units of 23 um (the kit's MIM stops at 30 um)
xcbp1 gp gbp sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcbp2 gp gbp sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcbp3 gp gbp sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcbp4 gp gbp sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcbn1 gn gbn sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcbn2 gn gbn sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcbn3 gn gbn sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcbn4 gn gbn sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* gate bias
* 5 kohm: no DC current; with the line filter it keeps 4.5 GHz off the bias lines
xrap vba gap vss sky130_fd_pr__res_high_po w=0.69 l=10
xran vba gan vss sky130_fd_pr__res_high_po w=0.69 l=10
* 1 kohm for B: its 4.2 pF coupling MIM behind 5 kohm took 60 ns a time constant to
* recover from the input drains' fall at power-up, and dragged vbb with it
xrbp vbb gbp vss sky130_fd_pr__res_high_po w=0.69 l=0.95
xrbn vbb gbn vss sky130_fd_pr__res_high_po w=0.69 l=0.95

* Junction areas as drawn: each finger is a unit of its own (4 x 0.29 um of drain and of
* source diffusion, 8.58 um of perimeter each), in the core's common-centroid array.
* The array's 16 dummy fingers have every terminal on vss; LVS drops them, so they are
* not listed here.

* segment A, always on
* 27 of 100 fingers sets the 10 dB range step; about 147 uA a finger at tt, as the
* replica carries (bench bias, ivba_ua)
xmap xap gap vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=108 nf=27 ad=31.32 as=31.32 pd=231.66 ps=231.66
xman xan gan vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=108 nf=27 ad=31.32 as=31.32 pd=231.66 ps=231.66
xmcap outp vca xap vss sky130_fd_pr__nfet_01v8 l=0.15 w=108 nf=27 ad=31.32 as=31.32 pd=231.66 ps=231.66
xmcan outn vca xan vss sky130_fd_pr__nfet_01v8 l=0.15 w=108 nf=27 ad=31.32 as=31.32 pd=231.66 ps=231.66

* segment B, high range only
* 73 fingers; off at its CS gate in the low range, its cascode stays at vca
xmbp xbp gbp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=292 nf=73 ad=84.68 as=84.68 pd=626.34 ps=626.34
xmbn xbn gbn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=292 nf=73 ad=84.68 as=84.68 pd=626.34 ps=626.34
xmcbp outp vca xbp vss sky130_fd_pr__nfet_01v8 l=0.15 w=292 nf=73 ad=84.68 as=84.68 pd=626.34 ps=626.34
xmcbn outn vca xbn vss sky130_fd_pr__nfet_01v8 l=0.15 w=292 nf=73 ad=84.68 as=84.68 pd=626.34 ps=626.34

* drain tuning capacitors
* Anti-parallel pair, so each drain sees one top and one bottom plate. Sized with the trim
* at its default code so that the model's P1dB at the two slow hot corners, which pull
* opposite ways, both stay clear of the limit with the switches' loss in it (bench model,
* bench silicon); the trim then reaches from there what the channel needs at ss, 85 C with
* the MIMs low and at the cold corners (bench trim). The kit's extraction adds about 33 fF
* between each MIM's plates that the top plate shields in silicon (bench silicon takes
* it out, and prints the trim's pick on that netlist too). At 18.55 um the model's P1dB
* is +2.21 dBm at ss_hot_rch on the extraction and +2.60 dBm at ss_hot in silicon, and the
* trim reaches ss_hot in silicon at code 1111 (scratch runs, the core extracted). A larger
* MIM lowers the first, where the extraction's double count already sets the tank low:
* 19.3 um gave +2.00 dBm there with the 140 fF units.
xctp outp outn sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
xctn outn outp sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55

* tuning trim: four binary-weighted switched units across the tank
* Each unit is a MIM from each drain to its side node and a switch between the side nodes,
* at the tank's virtual ground, so the switch's Ron sits in series with the two MIMs. The
* gate tgK is trimK buffered; the sides' bias line tbK is vss when the unit is on and
* about vdd/2 when it is off (nitrel_bias): pulled to vss, 0.5 V peak a side took the off
* sides below ground and the switch conducted; pulled to vdd, its gate-to-side voltage
* reached 2.2 V.
* Least unit: 8.65 um MIMs (155 fF each by the kit's model) and 70 um of switch. The
* first drawn units (6.8 um, 40 um) reached only 201 fF above the default code at ss,
* 85 C with the MIMs low, where the channel needed about 260 fF more in silicon, while the
* cold corners needed 350 fF less: the trim must span about 0.6 pF. Units of 140 fF and
* 60 um reached ss, 85 C in silicon only at code 1111 once the tuning MIMs were set for
* P1dB. The switch's Ron against its off capacitance bounds the rest: a larger unit with
* the same switch loses Q, and a wider switch adds off capacitance and shortens the step;
* 155 fF on 70 um keeps the on unit's loss at the default code near 0.25 dB at ss, 85 C,
* 1.71 V with R and C high and the greatest step (cold corners) near 65 fF, under the
* 80 fF that keeps a code within +-0.75 % of the channel centre (scratch runs of bench
* trim on the schematic with the drawn core's extracted capacitance added). The other
* units double the MIMs' capacitance (sides from the model's 2 fF/um2 on the side plus
* 0.15 um) and the switch; unit 3 is two of unit 2's MIMs a side, so its step matches
* units 0 to 2 together by construction. Each switch is two mirrored halves, drain to one
* side and to the other, so both side nodes carry the same diffusion. Junction areas as
* drawn (layout/nitrel_out.tcl): 0.33 um strips between fingers, 0.31 um at a row's ends;
* unit 0 draws each half as one row of 7 fingers (a drain and a source strip at its ends),
* units 1, 2 and 3 as one, two and four rows of 14 (drain at both ends), each row with
* its own end strips.
* Each unit MIM has its top plate (first terminal) on the side node and its bottom plate,
* the metal3 with the larger parasitic to the substrate, on the drain strap, so the side
* node carries the smaller parasitic and the on/off ratio stays high.
* 20 kohm of res_high_po a side: off, the side nodes see it in parallel with about
* 15 fF, so it adds no loss worth counting; 2 ns to follow a code change.
xt0p tp0 outp sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65
xt0n tn0 outn sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65
xs0a tp0 tg0 tn0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=35 nf=7 ad=6.5 as=6.5 pd=42.6 ps=42.6
xs0b tn0 tg0 tp0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=35 nf=7 ad=6.5 as=6.5 pd=42.6 ps=42.6
xrt0p tp0 tb0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt0n tn0 tb0 vss sky130_fd_pr__res_high_po w=0.35 l=20

xt1p tp1 outp sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
xt1n tn1 outn sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
xs1a tp1 tg1 tn1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=70 nf=14 ad=13 as=11.55 pd=85.2 ps=74.62
xs1b tn1 tg1 tp1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=70 nf=14 ad=13 as=11.55 pd=85.2 ps=74.62
xrt1p tp1 tb1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt1n tn1 tb1 vss sky130_fd_pr__res_high_po w=0.35 l=20

xt2p tp2 outp sky130_fd_pr__cap_mim_m3_1 w=17.46 l=17.46
xt2n tn2 outn sky130_fd_pr__cap_mim_m3_1 w=17.46 l=17.46
xs2a tp2 tg2 tn2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=140 nf=28 ad=26 as=23.1 pd=170.4 ps=149.24
xs2b tn2 tg2 tp2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=140 nf=28 ad=26 as=23.1 pd=170.4 ps=149.24
xrt2p tp2 tb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt2n tn2 tb2 vss sky130_fd_pr__res_high_po w=0.35 l=20

xt3p1 tp3 outp sky130_fd_pr__cap_mim_m3_1 w=17.46 l=17.46
xt3p2 tp3 outp sky130_fd_pr__cap_mim_m3_1 w=17.46 l=17.46
xt3n1 tn3 outn sky130_fd_pr__cap_mim_m3_1 w=17.46 l=17.46
xt3n2 tn3 outn sky130_fd_pr__cap_mim_m3_1 w=17.46 l=17.46
xs3a tp3 tg3 tn3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=56 ad=52 as=46.2 pd=340.8 ps=298.48
xs3b tn3 tg3 tp3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=56 ad=52 as=46.2 pd=340.8 ps=298.48
xrt3p tp3 tb3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt3n tn3 tb3 vss sky130_fd_pr__res_high_po w=0.35 l=20

.ends nitrel_out
