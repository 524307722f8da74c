* Nitrel on a package, no tone

.include ../cells/nitrel.sp
.include ../balun/balun_seg.sp

.param vdd = 1.8
.param rngv = 1
.param tup = 20n
* bonds: self inductance of each pin's bond, its resistance, neighbours' coupling
.param lvdd = 1n lgnd = 1n rbond = 0.1 kbond = 0
* kick into each ground pin: 2 mA for 0.3 ns, after the bias lines settle
.param tkick = 200n ikick = 2m

* board supply, reference and range pin, ramped together
vsup vddb 0 pwl(0 0 {tup} {vdd})
iref 0 iref pwl(0 0 {tup} 100u)
rirefsrc iref 0 100meg
vrng rngs 0 pwl(0 0 {tup} {rngv * vdd})
rrng rngs rng 1k

* bonds
lvdd vddb vddm {lvdd}
rvdd vddm vdd {rbond}
lvss 0 vssm {lgnd}
rvss vssm vss {rbond}
kvdd lvdd lvss {kbond}

* ground kick
ikvss 0 vss pulse(0 {ikick} {tkick} 100p 100p 100p 1)

* quiet source and load, on the RF reference
rsp inp 0 50
rsn inn 0 50
rload rfout 0 50

xdut vdd vss inp inn rfout 0 iref rng nitrel

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
save v(rfout) v(vdd) v(vss) v(xdut.xcore.vca)

* hi range, vss bond 1n
alterparam rngv = 1
alterparam lgnd = 1n
reset
tran 10p 260n 0 10p uic
let vca = v(xdut.xcore.vca)
let rfout = v(rfout)
let vdd = v(vdd)
let vss = v(vss)
wrdata pkg_hi_1n0.dat rfout vdd vss vca

* hi range, vss bond 0.5n
alterparam rngv = 1
alterparam lgnd = 0.5n
reset
tran 10p 260n 0 10p uic
let vca = v(xdut.xcore.vca)
let rfout = v(rfout)
let vdd = v(vdd)
let vss = v(vss)
wrdata pkg_hi_0n5.dat rfout vdd vss vca

* hi range, vss bond 0.3n
alterparam rngv = 1
alterparam lgnd = 0.3n
reset
tran 10p 260n 0 10p uic
let vca = v(xdut.xcore.vca)
let rfout = v(rfout)
let vdd = v(vdd)
let vss = v(vss)
wrdata pkg_hi_0n3.dat rfout vdd vss vca

* lo range, vss bond 1n
alterparam rngv = 0
alterparam lgnd = 1n
reset
tran 10p 260n 0 10p uic
let vca = v(xdut.xcore.vca)
let rfout = v(rfout)
let vdd = v(vdd)
let vss = v(vss)
wrdata pkg_lo_1n0.dat rfout vdd vss vca

* lo range, vss bond 0.5n
alterparam rngv = 0
alterparam lgnd = 0.5n
reset
tran 10p 260n 0 10p uic
let vca = v(xdut.xcore.vca)
let rfout = v(rfout)
let vdd = v(vdd)
let vss = v(vss)
wrdata pkg_lo_0n5.dat rfout vdd vss vca

* lo range, vss bond 0.3n
alterparam rngv = 0
alterparam lgnd = 0.3n
reset
tran 10p 260n 0 10p uic
let vca = v(xdut.xcore.vca)
let rfout = v(rfout)
let vdd = v(vdd)
let vss = v(vss)
wrdata pkg_lo_0n3.dat rfout vdd vss vca
.endc
.end
