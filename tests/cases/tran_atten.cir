* Attenuator tone: 100 ohm differential source to a 50 ohm load

.include atten.inc
.param vemf = 0.2
.param f0 = 4.5e9

* differential source, 50 ohm a side, each half vemf/2
vep ep 0 dc 0 sin(0 {vemf / 2} {f0} 1n 0 0)
ven en 0 dc 0 sin(0 {vemf / 2} {f0} 1n 0 180)
rsp ep inp 50
rsn en inn 50

* attenuator into 50 ohm
xnet inp inn out atten rs=25 rp=100
rload out 0 50

* off-path 20 GHz tank on the source: its ringing makes the time steps uneven;
* the ideal source holds v(ep), so nothing measured changes
rside ep side 20
lside side tank 0.1n
cside tank 0 0.6p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 2p 12n 0 10p
let vout = v(out)
let vemf = v(ep)-v(en)
let halfp = v(ep)
let halfn = v(en)
wrdata tone.dat vout vemf halfp halfn
.endc
.end
