* Nitrel with the reference current arriving 1 us after the supply

.include ../cells/nitrel.sp
.include ../balun/balun_seg.sp

.param vdd = 1.8
.param vemf = {sqrt(8 * 100 * 1e-3 * 10 ** (-25 / 10))}
.param f0 = 4.5e9
.param tup = 20n
* iref starts to rise 1 us after the supply is up, with the same 20 ns ramp
.param tiref = 1020n
.param ttone = 1270n
* 0 for the late-reference transient, 1 for the operating point of the settled circuit
.param settled = 0

* supply from 0; the reference holds 0 until tiref
vsup vdd 0 pwl(0 {settled * vdd} {tup} {vdd})
iref 0 iref pwl(0 {settled * 100u} {tiref} {settled * 100u} {tiref + tup} 100u)
rirefsrc iref 0 100meg

* high range from the supply
vrng rngs 0 pwl(0 {settled * vdd} {tup} {vdd})
rrng rngs rng 1k

* -25 dBm available from the 100 ohm differential source, 230 ns after iref is up
vep ep 0 dc 0 ac 0.5 sin(0 {vemf / 2} {f0} {ttone} 0 0)
ven en 0 dc 0 ac 0.5 180 sin(0 {vemf / 2} {f0} {ttone} 0 180)
rsp ep inp 50
rsn en inn 50

* trim pins tied to the default code, 1000
xdut vdd 0 0 inp inn rfout 0 iref rng vdd 0 0 0 nitrel
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
save v(rfout) v(ep) v(en) i(vsup) v(iref) v(xdut.xcore.vbi) v(xdut.xcore.vba) v(xdut.xcore.vbb)
+ v(xdut.xcore.vca) v(xdut.xcore.dp) v(xdut.xcore.dn)
* 5 ps steps, 44 a cycle of the tone: at 2 ps the 1.33 us run outlasted 30 minutes with the
* core extracted, and the gain here only has to show that the tone arrives
tran 1p 1332n 0 5p uic

let vout = v(rfout)
let vemf = v(ep) - v(en)
let idd = -i(vsup)
wrdata tone.dat vout vemf idd

let vbi = v(xdut.xcore.vbi)
let vba = v(xdut.xcore.vba)
let vbb = v(xdut.xcore.vbb)
let vca = v(xdut.xcore.vca)
let viref = v(iref)
let dp = v(xdut.xcore.dp)
let dn = v(xdut.xcore.dn)
wrdata lines.dat vbi vba vbb vca viref dp dn

* the same circuit's small-signal gain, and the final value of every line
alterparam settled = 1
reset
ac lin 1 4.5e9 4.5e9
let vout = v(rfout)
let vemf = v(ep) - v(en)
wrdata ac.dat vout vemf

tran 1p 2p
let vbi = v(xdut.xcore.vbi)
let vba = v(xdut.xcore.vba)
let vbb = v(xdut.xcore.vbb)
let vca = v(xdut.xcore.vca)
wrdata lines_op.dat vbi vba vbb vca
.endc
.end
