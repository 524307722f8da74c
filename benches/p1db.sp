* Nitrel P1dB: the transistors' power sweep, high range
* benches/p1db.py runs this deck once a corner and reads p1db.dat (rfout, the source's
* EMF and the core's outp).  It writes two files for each run: p1db_drive.inc (the
* source's envelope: a small-signal reference, then steps of available power, each one
* cycle of ramp and held 200 cycles) and p1db_time.inc (the time step and the stop time
* of that drive).

* the corner's models and the leaf blocks (nitrel_out extracted), as sign-off gives them;
* the top level and the balun from the project's root (sourcepath, set in the run
* folder's .spiceinit)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cells/nitrel.sp
.include balun/balun_seg.sp
.param rngv = 1

* supply; the range pin through its 1k driver
vsup vdd 0 {vdd}
vrng rngs 0 {rngv * vdd}
rrng rngs rng 1k

* the whole amplifier, high range, 100 uA reference, into 50 ohm
iref 0 iref 100u
rirefsrc iref 0 100meg
* trim pins tied to the default code, 1000
xdut vdd 0 0 inp inn rfout 0 iref rng vdd 0 0 0 nitrel
rload rfout 0 50
* 100 ohm differential source; env is half the EMF's peak, stepped up in power
.include p1db_drive.inc
bsp ep 0 v = v(env) * sin(2 * pi * 4.5e9 * time)
bsn en 0 v = -v(env) * sin(2 * pi * 4.5e9 * time)
rsp ep inp 50
rsn en inn 50

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
save v(rfout) v(ep) v(en) v(xdut.xcore.outp)
* 32 points a cycle, to the end of the drive: tstep and tstop
.include p1db_time.inc
tran $tstep $tstop 0 $tstep
let vout = v(rfout)
let vemf = v(ep) - v(en)
let outp = v(xdut.xcore.outp)
wrdata p1db.dat vout vemf outp
.endc
.end
