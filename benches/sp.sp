* Nitrel S-parameters, both ranges

.include ../cells/nitrel.sp
.include ../balun/balun_seg.sp

.param vdd = 1.8
.param rngv = 1

* supply and reference
vsup vdd 0 {vdd}
iref 0 iref 100u
rirefsrc iref 0 100meg

* range pin through its driver
vrng rngs 0 {rngv * vdd}
rrng rngs rng 1k

* amplifier
* trim pins tied to the default code, 1000
xdut vdd 0 0 inp inn rfout 0 iref rng vdd 0 0 0 nitrel

* ports: inp, inn, rfout
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 rfout 0 dc 0 ac 1 portnum 3 z0 50

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15

* high range
sp dec 100 1e8 2e10
wrdata sp_hi_sweep.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
sp lin 3 4.5e9 2e10
wrdata sp_hi_points.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
* group delay over UWB channel 3 (4243.2 to 4742.4 MHz): the decade sweep has five points
* in the channel, about 100 MHz apart and none on its edges, too coarse for the phase's
* slope; 2.4 MHz steps put both edges and 4.5 GHz on the grid, with one step beyond each
* edge for the central difference there
sp lin 211 4.2408e9 4.7448e9
wrdata sp_hi_channel.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3

* low range
alterparam rngv = 0
reset
sp dec 100 1e8 2e10
wrdata sp_lo_sweep.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
sp lin 3 4.5e9 2e10
wrdata sp_lo_points.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end
