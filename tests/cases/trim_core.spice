* Test case of bench trim's netlist edit (tests/test_trim.py): a flat nitrel_out in the
* shape of an extracted core, its ports on continuation lines, the trim's unit 3 reduced
* to its switch, MIMs and bias resistors; a cell after it that also names tp3 and tn3.
.subckt nitrel_out vss gp gn vba vbb vca outp outn
+ tg3 tg2 tg1 tg0 tb3 tb2 tb1 tb0
X0 outp tp3 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
X1 outn tn3 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
X2 tp3 tg3 tn3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 tn3 tg3 tp3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X4 tp3 tb3 vss sky130_fd_pr__res_high_po w=0.35 l=20
X5 tn3 tb3 vss sky130_fd_pr__res_high_po w=0.35 l=20
C0 outp outn 230f
C1 tp3 vss 4.2f
.ends

.subckt other tp3 tn3
R0 tp3 tn3 1k
.ends other
