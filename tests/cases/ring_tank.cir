* Kicked parallel tanks, one lossy and one with a negative resistor

* 1 nH and 10 pF ring at 1.59 GHz; 2 R C sets the envelope's time constant
.param ltank = 1n ctank = 10p rloss = 1k rgain = -2k

* decaying: tau = 2 x 1 kohm x 10 pF = 20 ns
l1 a 0 {ltank}
c1 a 0 {ctank}
r1 a 0 {rloss}
i1 0 a pulse(0 1m 1n 10p 10p 50p 1)

* growing: tau = 2 x 2 kohm x 10 pF = 40 ns
l2 b 0 {ltank}
c2 b 0 {ctank}
r2 b 0 {rgain}
i2 0 b pulse(0 1m 1n 10p 10p 50p 1)

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
tran 10p 80n 0 10p
let decay = v(a)
let growth = v(b)
wrdata ring_tank.dat decay growth
.endc
.end
