* Nitrel model: output noise at 4.5 GHz, high range (an estimate from .noise)
* benches/model.py runs this deck once a corner and reads noise.txt (print all of the
* noise plot: the output density and each generator's share).

* the corner's models and the leaf blocks, as sign-off gives them; the top level and the
* balun from the project's root (sourcepath, set in the run folder's .spiceinit)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cells/nitrel.sp
.include balun/balun_seg.sp
.param rngv = 1

* supply; the range pin through its 1k driver
vsup vdd 0 {vdd}
vrng rngs 0 {rngv * vdd}
rrng rngs rng 1k

* the whole amplifier, 100 uA reference, into 50 ohm
iref 0 iref 100u
rirefsrc iref 0 100meg
* trim pins tied to the default code, 1000
xdut vdd 0 0 inp inn rfout 0 iref rng vdd 0 0 0 nitrel
* 100 ohm differential source (its resistors are noisy); the load is noiseless
vs ep 0 dc 0 ac 1
esn en 0 ep 0 -1
rsp ep inp 50
rsn en inn 50
rl rfout 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
* KLU breaks .noise: the sparse solver
option sparse
noise v(rfout) vs lin 1 4.5e9 4.5e9 1
setplot noise1
print all > noise.txt
.endc
.end
