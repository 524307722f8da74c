* A small extracted core for the wiring-resistance edit of bench wires: one unit of each
* output device a side (one cascode listed with its ends swapped), both tuning MIMs and a
* coupling MIM
.subckt nitrel_out vss gp gn vba vbb vca outp outn
X0 outp vca xap vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 xap gap vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X2 xbn vca outn vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X3 vss gbn xbn vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X4 xbp gbp vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X5 outp vca xbp vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X6 xan gan vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X7 outn vca xan vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X9 outp outn sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X10 outn outp sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X11 gp gap sky130_fd_pr__cap_mim_m3_1 l=28 w=28
C0 outp outn 70f
C1 outp vss 110f
.ends
