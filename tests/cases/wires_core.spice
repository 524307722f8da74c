* A small extracted core for the wiring-resistance edit of bench wires: one unit of each
* output device a side (one cascode listed with its ends swapped), both tuning MIMs, a
* coupling MIM, and the trim units' MIMs (top plate on the side node; unit 3 two a side, as
* drawn) with one switch finger and one bias resistor of unit 0
.subckt nitrel_out vss gp gn vba vbb vca outp outn tg3 tg2 tg1 tg0 tb3 tb2 tb1 tb0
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
X12 tp0 outp sky130_fd_pr__cap_mim_m3_1 l=6.8 w=6.8
X13 tn0 outn sky130_fd_pr__cap_mim_m3_1 l=6.8 w=6.8
X14 tp1 outp sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
X15 tn1 outn sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
X16 tp2 outp sky130_fd_pr__cap_mim_m3_1 l=13.6 w=13.6
X17 tn2 outn sky130_fd_pr__cap_mim_m3_1 l=13.6 w=13.6
X18 tp3 outp sky130_fd_pr__cap_mim_m3_1 l=19.2 w=19.2
X19 tn3 outn sky130_fd_pr__cap_mim_m3_1 l=19.2 w=19.2
X20 tn0 tg0 tp0 vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X21 tb0 tp0 vss sky130_fd_pr__res_high_po_0p35 l=20
X22 tp3 outp sky130_fd_pr__cap_mim_m3_1 l=19.2 w=19.2
X23 tn3 outn sky130_fd_pr__cap_mim_m3_1 l=19.2 w=19.2
C0 outp outn 70f
C1 outp vss 110f
.ends
