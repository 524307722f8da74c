# Nitrel: CPU per bench

Written by doc/cpu.py from the folders of run G (build/signoff/nitrel, build/signoff/nitrel_out) on 2026-12-26 03:04 UTC, commit 556954a; do not edit by hand. Each run's time is the wall time from the first file written in its folder to the last, one ngspice thread a run; on a loaded machine it is more than the run's CPU time. Fault runs and the layout checks keep no such folders: their phases' times are the sign-off command's own lines below.

## nitrel

| Bench | Runs | Which | Seconds a run (least to most) | Seconds in all |
|---|---|---|---|---|
| balun | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 0 to 0 | 1 |
| bias | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 20 to 24 | 109 |
| corecm | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 7 to 9 | 39 |
| idd | 15 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt; 10 samples at tt | 33 to 50 | 613 |
| loop | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 11 to 19 | 78 |
| model | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 98 to 126 | 571 |
| modes | 1 | tt | 759 to 759 | 759 |
| pkg | 9 | ff_cold_lbond_0.5n, ff_cold_lbond_1n, ff_cold_lbond_2n, ss_cold_lbond_0.5n, ss_cold_lbond_1n, ss_cold_lbond_2n, ss_hot_rch_lbond_0.5n, ss_hot_rch_lbond_1n, ss_hot_rch_lbond_2n | 273 to 341 | 2706 |
| pkgsp | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 7 to 15 | 58 |
| silicon | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 134 to 187 | 819 |
| sp | 25 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt; 10 samples at ss_hot; 10 samples at tt | 5 to 13 | 204 |
| stress | 2 | ff_cold, ff_cold_pav_-4_trim_0000 | 510 to 558 | 1068 |
| supply | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 5 to 6 | 28 |
| tran | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 240 to 295 | 1379 |
| trim | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 75 to 116 | 494 |

Sum over the benches: 148.8 CPU-minutes.

## nitrel_out

| Bench | Runs | Which | Seconds a run (least to most) | Seconds in all |
|---|---|---|---|---|
| sp | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 7 to 13 | 45 |
| wires | 5 | ff_cold, ss_cold, ss_hot, ss_hot_rch, tt | 6 to 8 | 37 |

Sum over the benches: 1.4 CPU-minutes.

All the folders: 150.1 CPU-minutes.

## Phases

No CI log was given, so the phases' times are not on this page.
