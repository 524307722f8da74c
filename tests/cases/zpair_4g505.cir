* Synthetic coupled pair Z-parameters: swept at 4.005, 4.505 and 5.005 GHz, so no point at 4.5 GHz

.include zpair.inc
xpair a b zpair

* ports
v1 a 0 dc 0 ac 1 portnum 1 z0 50
v2 b 0 dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

.control
set num_threads=1
sp lin 3 4.005e9 5.005e9
wrs2p zpair_4g505.s2p
.endc
.end
