# Nitrel: CPU per bench

Written by doc/cpu.py from the folders of run F (/tmp/ci_f/build/signoff/nitrel, /tmp/ci_f/build/signoff/nitrel_out) on 2026-12-25 22:31 UTC, commit 62b3773; do not edit by hand. Each run's time is the wall time from the first file written in its folder to the last, one ngspice thread a run; on a loaded machine it is more than the run's CPU time. Fault runs and the layout checks keep no such folders: their phases' times are the sign-off command's own lines below.

## nitrel

| Bench | Runs | Which | Seconds a run (least to most) | Seconds in all |
|---|---|---|---|---|
| balun | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 0 to 0 | 1 |
| bias | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 11 to 25 | 74 |
| corecm | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 4 to 5 | 24 |
| idd | 15 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt; 10 samples at tt | 15 to 19 | 242 |
| loop | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 16 to 19 | 89 |
| model | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 41 to 54 | 234 |
| modes | 1 | tt | 382 to 382 | 382 |
| pkg | 6 | ff_cold_lbond_0.5n, ff_cold_lbond_1n, ff_cold_lbond_2n, ss_cold_lbond_0.5n, ss_cold_lbond_1n, ss_cold_lbond_2n | 127 to 133 | 775 |
| pkgsp | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 4 to 5 | 22 |
| silicon | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 47 to 56 | 255 |
| sp | 25 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt; 10 samples at ss_hot; 10 samples at tt | 2 to 5 | 99 |
| stress | 1 | ff_cold | 278 to 278 | 278 |
| supply | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 3 to 3 | 17 |
| tran | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 177 to 191 | 926 |

Sum over the benches: 56.9 CPU-minutes.

## nitrel_out

| Bench | Runs | Which | Seconds a run (least to most) | Seconds in all |
|---|---|---|---|---|
| sp | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 4 to 7 | 23 |
| wires | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 4 to 5 | 21 |

Sum over the benches: 0.7 CPU-minutes.

All the folders: 57.7 CPU-minutes.

## Phases

From the CI log of run F:

```
== sim: bench sp at tt, done in 8 s
== sim: bench tran at tt, done in 127 s
== sim: bench idd at tt, done in 19 s
== signoff run signoff/nitrel.toml
PASS  spec         50 of 50 items passed, 447 s
OPEN  faults       3 of 4 items passed, 131 s
== signoff run signoff/nitrel_out.toml
PASS  pex          1 of 1 items passed, 4 s
PASS  lvs          1 of 1 items passed, 4 s
PASS  drc          1 of 1 items passed, 9 s
PASS  spec         3 of 3 items passed, 12 s
PASS  faults       1 of 1 items passed, 5 s
ci: wall time 13 min 26 s on 8 cores
```
