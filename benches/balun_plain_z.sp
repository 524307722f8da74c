* Nitrel balun Z-parameters, balun_plain
* benches/balun.py runs this deck and reads balun_plain.s2p: the winding pair's two-port at
* 4, 4.5 and 5 GHz, from which it takes L, Q and k at exactly 4.5 GHz.

* the winding's lumped model, from the project's root (sourcepath, set in the run
* folder's .spiceinit)
.include balun/balun_plain.sp

* The primary is driven across p1 and p2 with its centre tap grounded, as vdd is an AC
* ground in the amplifier; the secondary across s1 and s2, s2 grounded as rfgnd.
xbalun p1 p2 0 s1 0 balun_plain
vprimary p1 p2 dc 0 ac 1 portnum 1 z0 50
vsecondary s1 0 dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

.control
set num_threads=1
sp lin 3 4e9 5e9
wrs2p balun_plain.s2p
.endc
.end
