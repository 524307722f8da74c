* Nitrel model: the transistors' high-range S-parameters at 4.5 GHz
* benches/model.py runs this deck once a corner and reads sp.dat (the three-port's S at
* 4.5 GHz): the transistors' gain against which the model's is judged.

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

* the whole amplifier, 100 uA reference
iref 0 iref 100u
rirefsrc iref 0 100meg
* trim pins tied to the default code, 1000
xdut vdd 0 0 inp inn rfout 0 iref rng vdd 0 0 0 nitrel
* ports: inp, inn, rfout, 50 ohm each
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 rfout 0 dc 0 ac 1 portnum 3 z0 50

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
sp lin 1 4.5e9 4.5e9
wrdata sp.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end
