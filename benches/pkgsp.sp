* Nitrel S-parameters on the 1 nH package

.include ../cells/nitrel.sp
.include ../balun/balun_seg.sp

.param vdd = 1.8
.param rngv = 1
* bonds of the supply and ground pins, as in bench pkg
.param lbond = 1n rbond = 0.1 kbond = 0.4

* board supply and reference
vsup vddb 0 {vdd}
iref 0 iref 100u
rirefsrc iref 0 100meg

* range pin through its driver
vrng rngs 0 {rngv * vdd}
rrng rngs rng 1k

* bonds, each from the board to the pad, in pad order vssi vsso vdd
lvssi 0 vssim {lbond}
rvssi vssim vssi {rbond}
lvsso 0 vssom {lbond}
rvsso vssom vsso {rbond}
lvdd vddb vddm {lbond}
rvdd vddm vdd {rbond}
k1 lvssi lvsso {kbond}
k2 lvsso lvdd {kbond}

* amplifier, rfgnd on the RF reference
* trim pins tied to the default code, 1000
xdut vdd vssi vsso inp inn rfout 0 iref rng vdd vssi vssi vssi nitrel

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

* low range
alterparam rngv = 0
reset
sp dec 100 1e8 2e10
wrdata sp_lo_sweep.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
sp lin 3 4.5e9 2e10
wrdata sp_lo_points.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end
