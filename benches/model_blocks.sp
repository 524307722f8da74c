* Nitrel model: block runs at 4.5 GHz
* benches/model.py runs this deck once a corner, in the corner's run folder, and reads the
* files it writes: blk_LABEL.dat (one AC point) and bias_LABEL.txt (the output gate lines
* and the cascode gate) for LABEL = hi, lo, hi_1.71, hi_1.89.

* the corner's models and the leaf blocks (nitrel_out extracted), as sign-off gives them;
* the top level from the project's root (sourcepath, set in the run folder's .spiceinit)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cells/nitrel.sp
.param rngv = 1

* The balun replaced by its ports held at the centre tap: the input stage's real load is
* the output core with its drains at AC ground, as in the output stack's y-parameters.
.subckt balun_seg p1 p2 ct s1 s2
vhp p1 ct dc 0
vhn p2 ct dc 0
rhs s1 s2 50
.ends balun_seg

* supply; the range pin through its 1k driver
vsup vdd 0 {vdd}
vrng rngs 0 {rngv * vdd}
rrng rngs rng 1k

* 1: input stage with its real load (the top, the balun held at the centre tap)
iref1 0 iref1 100u
rir1 iref1 0 100meg
* trim pins tied to the default code, 1000
xin vdd 0 0 inp inn rfo 0 iref1 rng vdd 0 0 0 nitrel
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180

* 2: output stack, gates driven, drains at AC ground; its own bias and cascode blocks, the
* trim at the default code 1000
iref2 0 iref2 100u
rir2 iref2 0 100meg
xb2 vdd 0 iref2 rng vca2 vbi2 vba2 vbb2 icas2 so2 so2 vdd 0 0 0
+ t2g3 t2g2 t2g1 t2g0 t2b3 t2b2 t2b1 t2b0 nitrel_bias
xc2 vdd 0 icas2 vca2 nitrel_cas

xo2 0 g2p g2n vba2 vbb2 vca2 d2p d2n t2g3 t2g2 t2g1 t2g0 t2b3 t2b2 t2b1 t2b0 nitrel_out
vg2p g2p 0 dc 0 ac 0.5
vg2n g2n 0 dc 0 ac 0.5 180
vd2p d2p 0 dc {vdd}
vd2n d2n 0 dc {vdd}

* 3: output stack, drains driven, gates at AC ground
iref3 0 iref3 100u
rir3 iref3 0 100meg
xb3 vdd 0 iref3 rng vca3 vbi3 vba3 vbb3 icas3 so3 so3 vdd 0 0 0
+ t3g3 t3g2 t3g1 t3g0 t3b3 t3b2 t3b1 t3b0 nitrel_bias
xc3 vdd 0 icas3 vca3 nitrel_cas

xo3 0 g3p g3n vba3 vbb3 vca3 d3p d3n t3g3 t3g2 t3g1 t3g0 t3b3 t3b2 t3b1 t3b0 nitrel_out
xl3 d3p d3n 0 nitrel_drains
vg3p g3p 0 dc 0
vg3n g3n 0 dc 0
vd3p d3p 0 dc {vdd} ac 0.5
vd3n d3n 0 dc {vdd} ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15

* Each run: the operating point (the output gate lines and the cascode gate, for the DC
* table of model_table.sp), then one AC point at 4.5 GHz:
*   vin, iin   the input stage's differential voltage and current: Z_in = vin / iin
*   vg         the differential drive at the output gates: A_v1 = vg / vin
*   y21        the output stack's transadmittance, drains at AC ground
*   cga, cgb   the share of the gate drive that reaches segment A's and B's devices
*   y22        the output stack's output admittance, gates at AC ground

* high range at the corner's supply (vdd of the header)
alterparam rngv = 1
reset
op
print v(vba2) v(vbb2) v(vca2) > bias_hi.txt
ac lin 1 4.5e9 4.5e9
let vin = v(inp) - v(inn)
let iin = (i(vinn) - i(vinp)) / 2
let vg = v(xin.xcore.dp) - v(xin.xcore.dn)
let y21 = (i(vd2n) - i(vd2p)) / 2 / (v(g2p) - v(g2n))
let cga = (v(xo2.gap) - v(xo2.gan)) / (v(g2p) - v(g2n))
let cgb = (v(xo2.gbp) - v(xo2.gbn)) / (v(g2p) - v(g2n))
let y22 = (i(vd3n) - i(vd3p)) / 2 / (v(d3p) - v(d3n))
wrdata blk_hi.dat vin iin vg y21 cga cgb y22

* low range at the corner's supply
alterparam rngv = 0
reset
op
print v(vba2) v(vbb2) v(vca2) > bias_lo.txt
ac lin 1 4.5e9 4.5e9
let vin = v(inp) - v(inn)
let iin = (i(vinn) - i(vinp)) / 2
let vg = v(xin.xcore.dp) - v(xin.xcore.dn)
let y21 = (i(vd2n) - i(vd2p)) / 2 / (v(g2p) - v(g2n))
let cga = (v(xo2.gap) - v(xo2.gan)) / (v(g2p) - v(g2n))
let cgb = (v(xo2.gbp) - v(xo2.gbn)) / (v(g2p) - v(g2n))
let y22 = (i(vd3n) - i(vd3p)) / 2 / (v(d3p) - v(d3n))
wrdata blk_lo.dat vin iin vg y21 cga cgb y22

* high range at the ends of the supply range, for the model's supply sensitivity
alterparam vdd = 1.71
alterparam rngv = 1
reset
op
print v(vba2) v(vbb2) v(vca2) > bias_hi_1.71.txt
ac lin 1 4.5e9 4.5e9
let vin = v(inp) - v(inn)
let iin = (i(vinn) - i(vinp)) / 2
let vg = v(xin.xcore.dp) - v(xin.xcore.dn)
let y21 = (i(vd2n) - i(vd2p)) / 2 / (v(g2p) - v(g2n))
let cga = (v(xo2.gap) - v(xo2.gan)) / (v(g2p) - v(g2n))
let cgb = (v(xo2.gbp) - v(xo2.gbn)) / (v(g2p) - v(g2n))
let y22 = (i(vd3n) - i(vd3p)) / 2 / (v(d3p) - v(d3n))
wrdata blk_hi_1.71.dat vin iin vg y21 cga cgb y22

alterparam vdd = 1.89
alterparam rngv = 1
reset
op
print v(vba2) v(vbb2) v(vca2) > bias_hi_1.89.txt
ac lin 1 4.5e9 4.5e9
let vin = v(inp) - v(inn)
let iin = (i(vinn) - i(vinp)) / 2
let vg = v(xin.xcore.dp) - v(xin.xcore.dn)
let y21 = (i(vd2n) - i(vd2p)) / 2 / (v(g2p) - v(g2n))
let cga = (v(xo2.gap) - v(xo2.gan)) / (v(g2p) - v(g2n))
let cgb = (v(xo2.gbp) - v(xo2.gbn)) / (v(g2p) - v(g2n))
let y22 = (i(vd3n) - i(vd3p)) / 2 / (v(d3p) - v(d3n))
wrdata blk_hi_1.89.dat vin iin vg y21 cga cgb y22
.endc
.end
