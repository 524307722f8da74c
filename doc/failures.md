# Nitrel design failures

Each entry is a failure met while designing, with its cause and fix. Figures come from
schematic runs of the named bench at the typical corner unless another corner is named.

## Input load 44 % high
Cause: res_high_po has a head resistance of about 73 ohm at w = 5.73 um on top of its
56.6 ohm per um of length. A load drawn at l = 3.8 um for 200 ohm from the sheet value
alone measured 288 ohm and starved the output gates' swing.
Fix: l = 2.24 um, sized from a run of the resistor alone (200 ohm).

## Coupling MIMs cost half a decibel
Cause: the first output gate coupling MIMs were sized for reactance alone and formed a
divider with segment B's 73 fingers of gate capacitance, about 0.5 dB of gain lost.
Fix: each segment's MIM is sized in proportion to its gate capacitance (A 28 um, B 46 um
square), so both segments see the same drive and the divider costs little.

## Input match short of the target
Cause: with Rf = 200 ohm, S11 in the high range was -11.6 dB, under the -12 dB target.
Fix: Rf = 185 ohm (l = 1.95 um): -13.7 dB at tt, bench sp.

## Input gates took 170 ns to settle
Cause: the feedback DC-block MIM (5 pF) is Miller-multiplied at the gate by the stage's
gain, so the gate node looked like about 34 pF behind its 5 kohm bias resistor. After
power-up the gate was still 2 % low at 250 ns, and the transient gain read 0.6 dB under
the small-signal gain.
Fix: 2.5 pF feedback MIM (14 ohm at 4.5 GHz) and a 2.2 kohm bias resistor. Bench tran
reads within 0.1 dB of the AC gain of the same circuit.

## Sign-off and hand runs disagreed by 0.37 dB
Cause: the sign-off command runs ngspice with the kit's `ngbehavior=hsa`; a scratch deck
run with plain ngspice evaluated the same devices without it and gave a different gain.
Fix: every figure is taken from `signoff sim` or `signoff run`, never from a plain run.

## The 20 GHz point was missing
Cause: ngspice's `sp lin 2 4.5e9 2e10` returns one point, not two, so the band edge at
20 GHz was absent and the stability minimum would have stopped at 19.95 GHz.
Fix: `sp lin 3` (4.5, 12.25 and 20 GHz); the post-processing refuses a band whose edges
the data do not reach.

## AC check from a dead operating point
Cause: the AC analysis after the power-up transient took its operating point from the
ramp sources at t = 0, with vdd at 0 V, and read -8 dB.
Fix: a parameter moves the ramps' start to their final values and the circuit is reset
before the AC analysis.
