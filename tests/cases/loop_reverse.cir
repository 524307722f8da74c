* Loop with a reverse path, probe from the return a to the input b

.param vac = 1
.param iac = 0
.include loop_reverse.inc
xloop b a loopnet

* probe: + terminal and injected current at the input b
vinj b a dc 0 ac {vac}
iinj 0 b dc 0 ac {iac}

.include loop_runs.inc
.end
