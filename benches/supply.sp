* Nitrel gain over supply

.include ../cells/nitrel.sp
.include ../balun/balun_seg.sp

.param vdd = 1.8
.param vsupply = {vdd}

* supply and reference
vsup vdd 0 {vsupply}
iref 0 iref 100u
rirefsrc iref 0 100meg

* high range, driven from the supply
vrng rngs 0 {vsupply}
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

* Step the supply within the corner's process and temperature.
foreach supply 1.71 1.80 1.89
  alterparam vsupply = $supply
  reset
  sp lin 1 4.5e9 4.5e9
  wrdata supply_{$supply}.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
end
.endc
.end
