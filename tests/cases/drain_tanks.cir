* Parallel tanks driven by an AC current, one lossy and one with a negative resistor

* 77 pH and 0.5 pF ring at 25.6 GHz; zeta = sqrt(L / C) / (2 R)
.param ltank = 77p ctank = 0.5p rloss = 200 rgain = -1k

* damped: zeta = 12.41 ohm / 400 ohm = 0.03102
l1 a 0 {ltank}
c1 a 0 {ctank}
r1 a 0 {rloss}
i1 0 a dc 0 ac 1

* growing: zeta = 12.41 ohm / -2000 ohm = -0.006204
l2 b 0 {ltank}
c2 b 0 {ctank}
r2 b 0 {rgain}
i2 0 b dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
ac dec 200 1e9 1e11
let damped = v(a)
let growing = v(b)
wrdata drain_tanks.dat damped growing
.endc
.end
