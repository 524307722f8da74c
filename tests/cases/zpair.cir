* Synthetic coupled pair Z-parameters: ports in order

.include zpair.inc
xpair a b zpair

* ports
v1 a 0 dc 0 ac 1 portnum 1 z0 50
v2 b 0 dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

.control
set num_threads=1
sp lin 3 4e9 5e9
wrs2p zpair.s2p
.endc
.end
