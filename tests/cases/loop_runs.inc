* Probe runs: run V (vac 1, iac 0), then run I (vac 0, iac 1)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
* run V
ac dec 100 1e6 1e12
let va = v(a)
let vb = v(b)
let iv = i(vinj)
wrdata loop_v.dat va vb iv
* run I
alterparam vac = 0
alterparam iac = 1
reset
ac dec 100 1e6 1e12
let va = v(a)
let vb = v(b)
let iv = i(vinj)
wrdata loop_i.dat va vb iv
.endc
