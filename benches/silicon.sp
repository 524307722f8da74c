* Nitrel bench silicon: S-parameters, both ranges, around 4.5 GHz
* benches/silicon.py runs this deck twice at each corner, each in a folder of its own:
* once on the extracted netlist as the sign-off command gives it, once with the MIMs'
* plate double count taken out of the extracted core. It writes the two files included
* first: header.spice (the corner's models, supply and temperature) and cells.spice (the
* leaf blocks, nitrel_out extracted); the rest is found on the project's root.

.include header.spice
.include cells.spice
.include cells/nitrel.sp
.include balun/balun_seg.sp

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

* high range: 3.5 to 5.5 GHz in 10 MHz steps, 4.5 GHz on the grid, for the gain's peak
sp lin 201 3.5e9 5.5e9
wrdata sp_hi.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3

* low range
alterparam rngv = 0
reset
sp lin 201 3.5e9 5.5e9
wrdata sp_lo.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end
