* A small extracted netlist for the MIM double-count edit of bench silicon: in nitrel_out
* both tuning MIMs, coupling MIM A of side P and two units of B, their plate capacitors
* in both node orders and B's pair split over two capacitors; a capacitor to vss that
* stays; and a cell before it with a capacitor between the same net names, which stays
.subckt nitrel_inp vdd vss outp outn
C9 outp outn 1p
.ends
* nitrel_out, extracted by Magic
.subckt nitrel_out vss gp gn vba vbb vca outp outn
X0 outp vca xap vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 xap gap vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X9 outp outn sky130_fd_pr__cap_mim_m3_1 l=23.5 w=23.5
X10 outn outp sky130_fd_pr__cap_mim_m3_1 l=23.5 w=23.5
X11 gp gap sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X12 gp gbp sky130_fd_pr__cap_mim_m3_1 l=23 w=23
X13 gp gbp sky130_fd_pr__cap_mim_m3_1 l=23 w=23
C0 outn outp 230f
C1 gap gp 6.94656e-14
C2 gp gbp 60f
C3 gbp gp 4e-14
C4 outp vss 110f
.ends nitrel_out
