* Loop with a reverse path, probe turned round

.param vac = 1
.param iac = 0
.include loop_reverse.inc
* the probe's b is the return of the loop, its a the input
xloop a b loopnet

* probe: + terminal and injected current at the return
vinj b a dc 0 ac {vac}
iinj 0 b dc 0 ac {iac}

.include loop_runs.inc
.end
