* Non-reciprocal three-port with unequal ports: pins ngspice's S_i_j order

* port loads: S11 = 1/3, S22 = -1/3, S33 = 1/2
r1 p1 0 100
r2 p2 0 25
r3 p3 0 150
* one-way couplings: port 1 to 2, port 1 to 3, port 2 to 3 (current into the target)
g21 0 p2 p1 0 0.02
g31 0 p3 p1 0 0.01
g32 0 p3 p2 0 0.008

* ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
v3 p3 0 dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
sp lin 3 1e9 5e9
wrdata sp_nonrecip.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end
