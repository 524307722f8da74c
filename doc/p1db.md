# Nitrel's P1dB: transistors against the model

Written by `make p1db` (p1db/run.py); do not edit by hand. Run of 2026-12-26 05:14 UTC on commit 6fd4453, outside CI.

At each corner of the sign-off configuration, bench p1db (benches/p1db.py) drives the
whole amplifier, high range, nitrel_out extracted, into 50 ohm from a 100 ohm
differential source with a 4.5 GHz tone stepped up in available power (a small-signal
reference at -25 dBm, then -15 to -1 dBm in 1 dB steps, 200 cycles (44 ns) a step, the
fundamental at rfout over the last 8 cycles of each). Under drive the input stage's bias
takes several steps to settle, so a step's figure lies between what a fresh burst sees
and what a held tone gives: the sweep's P1dB is not a steady-state P1dB, and no tone
held to steady state was run. The sweep's P1dB is the output power where the gain has
fallen 1 dB from the reference's. The model's P1dB is that of bench model at the same
corner (the specification's row p1db: at least +2 dBm); its input pair's transfer comes
from a tone stepped every 7 cycles.

| Corner | Transistors, P1dB | Model, P1dB | Model minus transistors | Transistors, gain at -25 dBm | Model, gain |
|---|---|---|---|---|---|
| tt | +4.64 dBm | +4.64 dBm | -0.00 dB | 13.85 dB | 14.10 dB |
| ss_hot | +3.24 dBm | +2.97 dBm | -0.27 dB | 10.83 dB | 10.89 dB |
| ss_cold | +3.52 dBm | +3.92 dBm | +0.40 dB | 14.07 dB | 14.40 dB |
| ff_cold | +5.15 dBm | +5.42 dBm | +0.28 dB | 16.23 dB | 16.62 dB |
| ss_hot_rch | +1.81 dBm | +2.21 dBm | +0.40 dB | 11.30 dB | 11.60 dB |

Under +2 dBm (stepped sweep or model) at: ss_hot_rch.

The 5 sweeps took 11 minutes of wall time (signoff sim runs the corners side by side on the cores it is given).
