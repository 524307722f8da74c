* Nitrel model: the input stage's large-signal transfer into its real load
* benches/model.py runs this deck once a corner and reads tone.dat (the source's EMF and
* the drive at the output gates).  It writes two files for each run: tone_drive.inc (the
* source's envelope: a small-signal reference, then steps of available power, each one
* cycle of ramp, two to settle and four measured) and tone_time.inc (the time step and
* the stop time of that drive).

* the corner's models and the leaf blocks, as sign-off gives them; the top level from the
* project's root (sourcepath, set in the run folder's .spiceinit)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cells/nitrel.sp
.param rngv = 1

* The balun replaced by its ports held at the centre tap, as in model_blocks.sp
.subckt balun_seg p1 p2 ct s1 s2
vhp p1 ct dc 0
vhn p2 ct dc 0
rhs s1 s2 50
.ends balun_seg

* supply; the range pin through its 1k driver
vsup vdd 0 {vdd}
vrng rngs 0 {rngv * vdd}
rrng rngs rng 1k

iref1 0 iref1 100u
rir1 iref1 0 100meg
* trim pins tied to the default code, 1000
xin vdd 0 0 inp inn rfo 0 iref1 rng vdd 0 0 0 nitrel
* 100 ohm differential source; env is half the EMF's peak, stepped up in power
.include tone_drive.inc
bsp ep 0 v = v(env) * sin(2 * pi * 4.5e9 * time)
bsn en 0 v = -v(env) * sin(2 * pi * 4.5e9 * time)
rsp ep inp 50
rsn en inn 50

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
save v(ep) v(en) v(xin.xcore.dp) v(xin.xcore.dn)
* 32 points a cycle, to the end of the drive: tstep and tstop
.include tone_time.inc
tran $tstep $tstop 0 $tstep
let vs = v(ep) - v(en)
let vg = v(xin.xcore.dp) - v(xin.xcore.dn)
wrdata tone.dat vs vg
.endc
.end
