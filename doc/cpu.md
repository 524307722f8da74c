# Nitrel: CPU per bench

Written by doc/cpu.py from the folders of run I (build/signoff/nitrel, build/signoff/nitrel_out) on 2026-12-26 05:15 UTC, commit 6fd4453; do not edit by hand. Each run's time is the wall time from the first file written in its folder to the last, one ngspice thread a run; on a loaded machine it is more than the run's CPU time. Fault runs and the layout checks keep no such folders: their phases' times are the sign-off command's own lines below.

## nitrel

| Bench | Runs | Which | Seconds a run (least to most) | Seconds in all |
|---|---|---|---|---|
| balun | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 0 to 0 | 2 |
| bias | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 18 to 21 | 97 |
| corecm | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 6 to 8 | 35 |
| idd | 15 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt; 10 samples at tt | 22 to 39 | 415 |
| loop | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 11 to 17 | 75 |
| model | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 88 to 103 | 485 |
| modes | 1 | tt | 543 to 543 | 543 |
| pkg | 9 | ff_cold_lbond_0.5n, ff_cold_lbond_1n, ff_cold_lbond_2n, ss_cold_lbond_0.5n, ss_cold_lbond_1n, ss_cold_lbond_2n, ss_hot_rch_lbond_0.5n, ss_hot_rch_lbond_1n, ss_hot_rch_lbond_2n | 177 to 219 | 1729 |
| pkgsp | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 7 to 8 | 39 |
| silicon | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 117 to 149 | 675 |
| sp | 25 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt; 10 samples at ss_hot; 10 samples at tt | 4 to 10 | 183 |
| stress | 2 | ff_cold, ff_cold_pav_-4_trim_0000 | 412 to 441 | 854 |
| supply | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 6 to 6 | 29 |
| tran | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 240 to 270 | 1250 |
| trim | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 68 to 98 | 423 |

Sum over the benches: 113.9 CPU-minutes.

## nitrel_out

| Bench | Runs | Which | Seconds a run (least to most) | Seconds in all |
|---|---|---|---|---|
| sp | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 6 to 11 | 36 |
| wires | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 6 to 6 | 30 |

Sum over the benches: 1.1 CPU-minutes.

All the folders: 115.0 CPU-minutes.

## Phases

From the CI log of run I:

```
== signoff run signoff/nitrel.toml
PASS  spec         71 of 71 items passed, 898 s
OPEN  faults       5 of 6 items passed, 506 s
== signoff run signoff/nitrel_out.toml
PASS  pex          1 of 1 items passed, 5 s
PASS  lvs          1 of 1 items passed, 6 s
PASS  drc          1 of 1 items passed, 11 s
PASS  spec         3 of 3 items passed, 17 s
PASS  faults       1 of 1 items passed, 7 s
== sim: bench sp at tt, done in 11 s
== sim: bench tran at tt, done in 258 s
== sim: bench idd at tt, done in 33 s
ci: wall time 25 min 7 s on 8 cores
```
