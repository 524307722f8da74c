* Transconductance loop loaded on both sides of the opening

.param vac = 1
.param iac = 0
.param gm = 20m
.param rb = 1k
.param cb = 1p
.param rx = 1k
.param cx = 0.5p
.param rf = 500
.param ra = 2k

* input node b: its own load, which also loads the return when the loop is closed
rb b 0 {rb}
cb b 0 {cb}
* inverting transconductance: current gm v(b) out of x
gm x 0 b 0 {gm}
rx x 0 {rx}
cx x 0 {cx}
* feedback resistor to the return node a and its load
rfb x a {rf}
ra a 0 {ra}

* probe: loop opened between a (return) and b (input)
vinj b a dc 0 ac {vac}
iinj 0 b dc 0 ac {iac}

.include loop_runs.inc
.end
