* Ideal unilateral loop: T = gain / (1 + s r c)

.param vac = 1
.param iac = 0
.param gain = 10
.param r = 1k
.param c = 1p

* inverting amplifier of infinite input impedance into an RC
eamp o 0 b 0 {-gain}
rfb o a {r}
cfb a 0 {c}

* probe: loop opened between a (return) and b (amplifier input)
vinj b a dc 0 ac {vac}
iinj 0 b dc 0 ac {iac}

.include loop_runs.inc
.end
