* Nitrel output pair

.subckt nitrel_out vss gp gn vba vbb vca outp outn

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
* 27 of 100 fingers sets the 10 dB range step; 155 uA a finger, as the replica carries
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
* Anti-parallel pair, so each drain sees one top and one bottom plate. Sized for silicon:
* the kit's extraction adds 47 fF between each MIM's plates that the top plate shields in
* silicon (bench silicon takes it out). 23.2 um puts the corrected tank's peak near
* 4.54 GHz at tt and keeps the model's P1dB at least +2.59 dBm in silicon (ss_hot) and
* +2.61 dBm on the extraction as the sign-off command gives it (ss_hot_rch), the two slow
* hot corners pulling opposite ways (bench silicon, bench model; output replicas at
* 150 uA). 23.1 um left ss_hot +2.49 dBm in silicon, 23.3 um ss_hot_rch +2.48 dBm
* extracted; 23.5 um, sized on the extraction with the excess, +2.29 dBm there (with
* the replicas at 155 uA).
xctp outp outn sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
xctn outn outp sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2

.ends nitrel_out
