* Nitrel on a package, no tone

.include ../cells/nitrel.sp
.include ../balun/balun_seg.sp

.options klu
.param vdd = 1.8
.param rngv = 1
.param tup = 20n
* bonds: self inductance of each supply and ground pin's bond, its resistance, and the
* coupling of neighbouring bonds
.param lbond = 1n rbond = 0.1 kbond = 0.4
* kick into each ground pin: 5 mA for 0.3 ns, once the bias lines have settled
.param tkick = 200n ikick = 5m

* board supply, reference and range pin, ramped together
vsup vddb 0 pwl(0 0 {tup} {vdd})
iref 0 iref pwl(0 0 {tup} 100u)
rirefsrc iref 0 100meg
vrng rngs 0 pwl(0 0 {tup} {rngv * vdd})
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

* ground kicks
ikvssi 0 vssi pulse(0 {ikick} {tkick} 100p 100p 100p 1)
ikvsso 0 vsso pulse(0 {ikick} {tkick} 100p 100p 100p 1)

* quiet source and load, on the RF reference
rsp inp 0 50
rsn inn 0 50
rload rfout 0 50

* trim pins tied to the default code, 1000
xdut vdd vssi vsso inp inn rfout 0 iref rng vdd vssi vssi vssi nitrel

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
save v(rfout) v(vdd) v(vssi) v(vsso) v(xdut.xcore.vca)

* high range, at the bond of this run (rows set lbond)
* KLU (.options) gave the same envelope ratios to five digits about 17 % sooner (ss_cold,
* 0.5 nH bonds, 2026-12-26).
alterparam rngv = 1
reset
tran 10p 260n 0 10p uic
let rfout = v(rfout)
let vdd = v(vdd)
let vssi = v(vssi)
let vsso = v(vsso)
let vca = v(xdut.xcore.vca)
wrdata pkg_hi.dat rfout vdd vssi vsso vca

* low range
alterparam rngv = 0
reset
tran 10p 260n 0 10p uic
let rfout = v(rfout)
let vdd = v(vdd)
let vssi = v(vssi)
let vsso = v(vsso)
let vca = v(xdut.xcore.vca)
wrdata pkg_lo.dat rfout vdd vssi vsso vca
.endc
.end
