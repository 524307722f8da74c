* Nitrel quiescent supply current

.include ../cells/nitrel.sp
.include ../balun/balun_seg.sp

.options klu
.param vdd = 1.8
.param tup = 20n
* 0 for the power-up transient, 1 for the operating point of the settled circuit
.param settled = 0

* supply and reference ramp together
vsup vdd 0 pwl(0 {settled * vdd} {tup} {vdd})
iref 0 iref pwl(0 {settled * 100u} {tup} 100u)
rirefsrc iref 0 100meg

* high, then low at 280 ns with a 1 ns edge
vrng rngs 0 pwl(0 {settled * vdd} {tup} {vdd} 280n {vdd} 281n 0)
rrng rngs rng 1k

* quiet source, 50 ohm a side
rsp inp 0 50
rsn inn 0 50

* amplifier into 50 ohm
* trim pins tied to the default code, 1000
xdut vdd 0 0 inp inn rfout 0 iref rng vdd 0 0 0 nitrel
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
save i(vsup) v(xdut.xcore.vbi) v(xdut.xcore.vba) v(xdut.xcore.vbb) v(xdut.xcore.vca)
* KLU (.options) gave the same currents and settling times to the digits printed, about
* 15 % sooner (tt and ff_cold, 2026-12-26).
tran 100p 502n 0 100p uic

* supply current; the reference current is fed from ground, so it is not in it
let idd = -i(vsup)
wrdata idd.dat idd

* bias lines
let vbi = v(xdut.xcore.vbi)
let vba = v(xdut.xcore.vba)
let vbb = v(xdut.xcore.vbb)
let vca = v(xdut.xcore.vca)
wrdata lines.dat vbi vba vbb vca

* operating point of the settled circuit, the final value of every line
alterparam settled = 1
reset
tran 1p 2p
let vbi = v(xdut.xcore.vbi)
let vba = v(xdut.xcore.vba)
let vbb = v(xdut.xcore.vbb)
let vca = v(xdut.xcore.vca)
wrdata lines_op.dat vbi vba vbb vca
.endc
.end
