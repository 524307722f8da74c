* Nitrel tone on the 1 nH package, rfgnd on the reference and behind its bond

.include ../cells/nitrel.sp
.include ../balun/balun_seg.sp

.param vdd = 1.8
* bonds of the supply and ground pins, as in bench pkg
.param lbond = 1n rbond = 0.1 kbond = 0.4
* 1 puts rfgnd behind its own bond; 0 leaves a 1 fH, 1 uohm stub on the reference
.param rfbond = 0
* -25 dBm available: V^2 / (8 x 100 ohm) with V the differential EMF amplitude
.param vemf = {sqrt(8 * 100 * 1e-3 * 10 ** (-25 / 10))}
.param f0 = 4.5e9

* board supply and reference, high range; the run starts from the operating point
vsup vddb 0 {vdd}
iref 0 iref 100u
rirefsrc iref 0 100meg
vrng rngs 0 {vdd}
rrng rngs rng 1k

* bonds, each from the board to the pad, in pad order vssi vsso vdd
lvssi 0 vssim {lbond}
rvssi vssim vssi {rbond}
lvsso 0 vssom {lbond}
rvsso vssom vsso {rbond}
lvdd vddb vddm {lbond}
rvdd vddm vdd {rbond}
k1 lvssi lvsso {kbond}
k2 lvsso lvdd {kbond}
* rfgnd beside vdd
lrfgnd 0 rfgndm {max(rfbond * lbond, 1e-15)}
rrfgnd rfgndm rfgnd {max(rfbond * rbond, 1e-6)}
k3 lvdd lrfgnd {kbond}

* differential source, 50 ohm a side
vep ep 0 dc 0 sin(0 {vemf / 2} {f0} 0 0 0)
ven en 0 dc 0 sin(0 {vemf / 2} {f0} 0 0 180)
rsp ep inp 50
rsn en inn 50

* amplifier into 50 ohm on the reference
* trim pins tied to the default code, 1000
xdut vdd vssi vsso inp inn rfout rfgnd iref rng vdd vssi vssi vssi nitrel
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
save v(rfout) v(ep) v(en)

* rfgnd on the reference
tran 1p 20n 0 2p
let vout = v(rfout)
let vemf = v(ep) - v(en)
wrdata tone_ref.dat vout vemf

* rfgnd behind its bond
alterparam rfbond = 1
reset
tran 1p 20n 0 2p
let vout = v(rfout)
let vemf = v(ep) - v(en)
wrdata tone_bond.dat vout vemf
.endc
.end
