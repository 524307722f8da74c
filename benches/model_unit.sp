* Nitrel model: fixed-seed mismatch samples of one output unit stack
* benches/model.py runs this deck once a corner and reads unit.dat: y0 to y23, the
* transadmittance of each sample.  It writes header_mismatch.spice for each run: the
* corner's header with mismatch switched on and the fixed seed of the model (UNIT_SEED).

* the corner's models with mismatch, and the leaf blocks as sign-off gives them; the top
* level from the project's root (sourcepath, set in the run folder's .spiceinit)
.include header_mismatch.spice
.include $SIGNOFF_NETLIST
.include cells/nitrel.sp
.param rngv = 1

* supply; the range pin through its 1k driver
vsup vdd 0 {vdd}
vrng rngs 0 {rngv * vdd}
rrng rngs rng 1k

* the output stack's bias and cascode blocks set the gate line and the cascode gate; the
* cascode block is xcas1, as xc1 is unit 1's cascode finger below
iref1 0 iref1 100u
rir1 iref1 0 100meg
xb1 vdd 0 iref1 rng vca1 vbi1 vba1 vbb1 icas1 so1 so1 vdd 0 0 0
+ t1g3 t1g2 t1g1 t1g0 t1b3 t1b2 t1b1 t1b0 nitrel_bias
xcas1 vdd 0 icas1 vca1 nitrel_cas

* 24 unit stacks on one gate drive, each one CS finger under one cascode finger, as drawn
* (W 4 um, L 0.15 um, own diffusion), its drain held at the supply; the stacks are alike
* but for their index, in the order in which the seed draws their mismatch
vgu gu vba1 dc 0 ac 1
xu0 m0 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc0 d0 vca1 m0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd0 d0 0 dc {vdd}
xu1 m1 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1 d1 vca1 m1 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd1 d1 0 dc {vdd}
xu2 m2 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 d2 vca1 m2 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd2 d2 0 dc {vdd}
xu3 m3 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3 d3 vca1 m3 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd3 d3 0 dc {vdd}
xu4 m4 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4 d4 vca1 m4 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd4 d4 0 dc {vdd}
xu5 m5 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc5 d5 vca1 m5 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd5 d5 0 dc {vdd}
xu6 m6 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc6 d6 vca1 m6 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd6 d6 0 dc {vdd}
xu7 m7 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc7 d7 vca1 m7 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd7 d7 0 dc {vdd}
xu8 m8 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc8 d8 vca1 m8 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd8 d8 0 dc {vdd}
xu9 m9 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc9 d9 vca1 m9 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd9 d9 0 dc {vdd}
xu10 m10 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc10 d10 vca1 m10 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd10 d10 0 dc {vdd}
xu11 m11 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc11 d11 vca1 m11 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd11 d11 0 dc {vdd}
xu12 m12 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc12 d12 vca1 m12 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd12 d12 0 dc {vdd}
xu13 m13 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc13 d13 vca1 m13 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd13 d13 0 dc {vdd}
xu14 m14 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc14 d14 vca1 m14 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd14 d14 0 dc {vdd}
xu15 m15 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc15 d15 vca1 m15 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd15 d15 0 dc {vdd}
xu16 m16 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc16 d16 vca1 m16 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd16 d16 0 dc {vdd}
xu17 m17 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc17 d17 vca1 m17 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd17 d17 0 dc {vdd}
xu18 m18 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc18 d18 vca1 m18 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd18 d18 0 dc {vdd}
xu19 m19 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc19 d19 vca1 m19 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd19 d19 0 dc {vdd}
xu20 m20 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc20 d20 vca1 m20 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd20 d20 0 dc {vdd}
xu21 m21 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc21 d21 vca1 m21 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd21 d21 0 dc {vdd}
xu22 m22 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc22 d22 vca1 m22 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd22 d22 0 dc {vdd}
xu23 m23 gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc23 d23 vca1 m23 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd23 d23 0 dc {vdd}

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
ac lin 1 4.5e9 4.5e9
* each stack's transadmittance: its drain current over the gate drive
let y0 = -i(vd0) / v(gu, vba1)
let y1 = -i(vd1) / v(gu, vba1)
let y2 = -i(vd2) / v(gu, vba1)
let y3 = -i(vd3) / v(gu, vba1)
let y4 = -i(vd4) / v(gu, vba1)
let y5 = -i(vd5) / v(gu, vba1)
let y6 = -i(vd6) / v(gu, vba1)
let y7 = -i(vd7) / v(gu, vba1)
let y8 = -i(vd8) / v(gu, vba1)
let y9 = -i(vd9) / v(gu, vba1)
let y10 = -i(vd10) / v(gu, vba1)
let y11 = -i(vd11) / v(gu, vba1)
let y12 = -i(vd12) / v(gu, vba1)
let y13 = -i(vd13) / v(gu, vba1)
let y14 = -i(vd14) / v(gu, vba1)
let y15 = -i(vd15) / v(gu, vba1)
let y16 = -i(vd16) / v(gu, vba1)
let y17 = -i(vd17) / v(gu, vba1)
let y18 = -i(vd18) / v(gu, vba1)
let y19 = -i(vd19) / v(gu, vba1)
let y20 = -i(vd20) / v(gu, vba1)
let y21 = -i(vd21) / v(gu, vba1)
let y22 = -i(vd22) / v(gu, vba1)
let y23 = -i(vd23) / v(gu, vba1)
wrdata unit.dat y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 y17 y18 y19 y20 y21 y22 y23
.endc
.end
