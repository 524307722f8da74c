# Nitrel's P1dB: transistors against the model

Written by `make p1db` (p1db/run.py); do not edit by hand. Run of 2026-12-25 21:53 UTC on commit ac115ab, outside CI.

At each corner of the sign-off configuration, bench p1db (benches/p1db.py) drives the
whole amplifier, high range, nitrel_out extracted, into 50 ohm from a 100 ohm
differential source with a 4.5 GHz tone stepped up in available power (a small-signal
reference at -25 dBm, then -15 to -1 dBm in 1 dB steps, 200 cycles (44 ns) a step, the
fundamental at rfout over the last 8 cycles of each). A step holds two to three time
constants of the input and output gates' bias networks (about 15 to 22 ns), so each
step's gate bias has mostly, not wholly, returned to its line after the tone moved it.
Its P1dB is the output power where the gain has fallen 1 dB from the reference's. The
model's P1dB is that of bench model at the same corner (the specification's row p1db:
at least +2 dBm); its input pair's transfer comes from a tone stepped every 7 cycles.

| Corner | Transistors, P1dB | Model, P1dB | Model minus transistors | Transistors, gain at -25 dBm | Model, gain |
|---|---|---|---|---|---|
| tt | +4.94 dBm | +4.91 dBm | -0.02 dB | 14.13 dB | 14.37 dB |
| ss_hot | +3.38 dBm | +3.08 dBm | -0.30 dB | 10.95 dB | 10.99 dB |
| ss_cold | +3.84 dBm | +4.24 dBm | +0.40 dB | 14.38 dB | 14.72 dB |
| ff_cold | +5.33 dBm | +5.61 dBm | +0.28 dB | 16.42 dB | 16.82 dB |
| ss_hot_rch | +2.22 dBm | +2.61 dBm | +0.40 dB | 11.69 dB | 12.01 dB |

Both are at least +2 dBm at every corner.

The 5 sweeps took 12 minutes of wall time (signoff sim runs the corners side by side on the cores it is given).
