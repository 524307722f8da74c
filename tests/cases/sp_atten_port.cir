* Attenuator S-parameters: inp on port 3 and the output on port 1

.include atten.inc
xnet in3 in2 out1 atten rs=25 rp=100

* ports
v1 out1 0 dc 0 ac 1 portnum 1 z0 50
v2 in2 0 dc 0 ac 1 portnum 2 z0 50
v3 in3 0 dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
sp lin 3 1e9 5e9
wrdata sp_atten_port.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end
