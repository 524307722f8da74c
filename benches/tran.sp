* Nitrel power-up and tone

.include ../cells/nitrel.sp
.include ../balun/balun_seg.sp

.options klu
.param vdd = 1.8
* -25 dBm available: V^2 / (8 x 100 ohm) with V the differential EMF amplitude
.param vemf = {sqrt(8 * 100 * 1e-3 * 10 ** (-25 / 10))}
.param f0 = 4.5e9
.param tup = 20n
.param ttone = 250n
* 0 for the power-up transient, 1 for the AC check from the operating point
.param settled = 0

* supply and reference ramp together
vsup vdd 0 pwl(0 {settled * vdd} {tup} {vdd})
iref 0 iref pwl(0 {settled * 100u} {tup} 100u)
rirefsrc iref 0 100meg

* high range
vrng rngs 0 pwl(0 {settled * vdd} {tup} {vdd})
rrng rngs rng 1k

* differential source, 50 ohm a side
vep ep 0 dc 0 ac 0.5 sin(0 {vemf / 2} {f0} {ttone} 0 0)
ven en 0 dc 0 ac 0.5 180 sin(0 {vemf / 2} {f0} {ttone} 0 180)
rsp ep inp 50
rsn en inn 50

* amplifier into 50 ohm
* trim pins tied to the default code, 1000
xdut vdd 0 0 inp inn rfout 0 iref rng vdd 0 0 0 nitrel
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
save v(rfout) v(ep) v(en) i(vsup) v(xdut.xcore.vbi) v(xdut.xcore.vba) v(xdut.xcore.vbb) v(xdut.xcore.vca)
+ v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xout.xap) v(xdut.xcore.xout.xan)
+ v(xdut.xcore.xout.xbp) v(xdut.xcore.xout.xbn) v(xdut.xcore.xout.gap) v(xdut.xcore.xout.gan)
+ v(xdut.xcore.xout.gbp) v(xdut.xcore.xout.gbn)
+ v(xdut.xcore.xout.tp3) v(xdut.xcore.xout.tp2) v(xdut.xcore.xout.tp1) v(xdut.xcore.xout.tp0)
+ v(xdut.xcore.xout.tn3) v(xdut.xcore.xout.tn2) v(xdut.xcore.xout.tn1) v(xdut.xcore.xout.tn0)
+ v(xdut.xcore.tg3) v(xdut.xcore.tg2) v(xdut.xcore.tg1) v(xdut.xcore.tg0)
* Steps of at most 5 ps (45 a cycle): the trapezoidal rule's amplitude error at 4.5 GHz is
* (2 pi f0 h)^2 / 12, 0.014 dB. Against 2 ps at tt the gain read 0.013 dB lower and the run
* took 129 s in place of 330 s (9 ps: 0.052 dB lower). KLU gives the same figures about
* 10 % sooner (no .noise in this deck: KLU breaks .noise).
tran 1p 302n 0 5p uic

* tone, source and supply current
let vout = v(rfout)
let vemf = v(ep) - v(en)
let idd = -i(vsup)
wrdata tone.dat vout vemf idd

* bias lines
let vbi = v(xdut.xcore.vbi)
let vba = v(xdut.xcore.vba)
let vbb = v(xdut.xcore.vbb)
let vca = v(xdut.xcore.vca)
wrdata lines.dat vbi vba vbb vca

* output devices
let outp = v(xdut.xcore.outp)
let outn = v(xdut.xcore.outn)
let xap = v(xdut.xcore.xout.xap)
let xan = v(xdut.xcore.xout.xan)
let xbp = v(xdut.xcore.xout.xbp)
let xbn = v(xdut.xcore.xout.xbn)
let gap = v(xdut.xcore.xout.gap)
let gan = v(xdut.xcore.xout.gan)
let gbp = v(xdut.xcore.xout.gbp)
let gbn = v(xdut.xcore.xout.gbn)
* trim switches: unit K's sides tpK and tnK, its gate tgK
let tp3 = v(xdut.xcore.xout.tp3)
let tp2 = v(xdut.xcore.xout.tp2)
let tp1 = v(xdut.xcore.xout.tp1)
let tp0 = v(xdut.xcore.xout.tp0)
let tn3 = v(xdut.xcore.xout.tn3)
let tn2 = v(xdut.xcore.xout.tn2)
let tn1 = v(xdut.xcore.xout.tn1)
let tn0 = v(xdut.xcore.xout.tn0)
let tg3 = v(xdut.xcore.tg3)
let tg2 = v(xdut.xcore.tg2)
let tg1 = v(xdut.xcore.tg1)
let tg0 = v(xdut.xcore.tg0)
wrdata stress.dat outp outn xap xan xbp xbn gap gan gbp gbn vca tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 tg3 tg2 tg1 tg0

* small-signal gain of the same circuit from its operating point
alterparam settled = 1
reset
ac lin 1 4.5e9 4.5e9
let vout = v(rfout)
let vemf = v(ep) - v(en)
wrdata ac.dat vout vemf

* operating point of the settled circuit, the final value of every line
tran 1p 2p
let vbi = v(xdut.xcore.vbi)
let vba = v(xdut.xcore.vba)
let vbb = v(xdut.xcore.vbb)
let vca = v(xdut.xcore.vca)
wrdata lines_op.dat vbi vba vbb vca
.endc
.end
