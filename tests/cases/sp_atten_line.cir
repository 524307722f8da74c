* Attenuator S-parameters with a matched 50 ohm lossless line of 0.3 ns at port 3

.include atten.inc
xnet in1 in2 mid atten rs=25 rp=100
* the line is matched at port 3, so it adds exp(-j w 0.3 ns) to S31 and S32
tline mid 0 out3 0 z0=50 td=0.3n

* ports
v1 in1 0 dc 0 ac 1 portnum 1 z0 50
v2 in2 0 dc 0 ac 1 portnum 2 z0 50
v3 out3 0 dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
sp lin 101 4e9 5e9
wrdata sp_atten_line.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end
