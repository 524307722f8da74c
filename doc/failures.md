# Nitrel design failures

Each entry is a failure met while designing, with its cause and fix. Figures come from
runs of the named bench at the typical corner unless another corner is named, from scratch
copies of the benches and operating-point decks (ngspice 45, the kit's models), or from
these whole runs, all on 2026-12-25:

| Run | Command | What was simulated |
|---|---|---|
| A | `signoff run signoff/nitrel.toml` | the first build, every block schematic, one vss |
| B1 | `signoff run signoff/nitrel.toml -j 2` | schematic, after the package fix (split grounds, nitrel_dec), before the supply-current change |
| B2 | `signoff run signoff/nitrel.toml -j 2` | schematic, after the supply-current change, before the package fix |
| C | `.ci/run` in a clean clone | nitrel_out drawn and extracted, the other blocks schematic |
| D | `make check` | as C, with the common-mode damper, the model, the raised cascode gate and 23.5 um tuning MIMs |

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

## A replica stack could not hold vca in its window
Cause: with these models the cascode's Vgs at 170 uA a finger is 0.90 V at ff_cold and
1.02 V at ss_cold. vca = Vgs + a fixed Vds can not stay under 1.4 V at ss_cold and still
keep the cascode source at 0.45 V at ff_cold (about 1.39 V needed there).
Fix: nitrel_cas sets vca between vdd and an output-finger Vgs replica fed by icas (divider
ratio 0.526, matched res_high_po). vca 1.327 to 1.390 V; cascode source at ff_cold 0.451 V.
Open: only about 10 mV remain to 1.4 V and 1 mV to 0.45 V at ff_cold, and the CS devices get
0.33 to 0.40 V of Vds at tt and the ss corners, under the 0.4 to 0.6 V aimed for.

## The servo could not compare the replica's drain directly
Cause: the drains sit at 0.62 V at ss_cold (resistors high); an NMOS pair's tail collapses
there, and the PMOS threshold (about 1 V at L >= 0.5 um) rules out a PMOS pair.
Fix: the amplifier compares the two 9.6 kohm strings at a tap 6 kohm below vdd; equal taps
still mean equal currents. The pair keeps 0.25 V of Vds at ss_cold.

## vba replica wired with drain and gate swapped
Cause: typing slip in the CS finger of the cascode diode; its node stuck at vdd.
Fix: CS drain on the cascode's source, gate on the cascode's drain. Caught by the first
operating-point run.

## vba replica current low at ss_cold
Cause: the NMOS sink feeding the PMOS mirror's diode sits at 0.42 V against 0.82 V at the
iref diode; at L = 1 um the replica carried 156.6 uA for 170 uA.
Fix: NMOS mirror at L = 2 um, PMOS mirror at L = 1 um: 167.0 uA at tt, 162.3 uA at ss_cold.
Open: -4.5 % at ss_cold remains; a wide-swing cascode on the NMOS mirror would remove it.

## A range edge moved vba by 70 mV
Cause: the vbb switch hung on vba's replica node; rng 0 -> 1 drew segment B's gate charge
(about 2 pC) from a node of about 1 kohm.
Fix: a second replica (170 uA more) feeds only the switch: vba moves 0.3 mV at tt.

## vbb settled too slowly at ss_cold
Cause: both halves of the switch pass about 0.98 V below threshold at ss_cold; with 10 and
20 um devices vbb took 210 ns after the rising edge and was 2.8 mV short at 390 ns.
Fix: 40 um NMOS and 60 um PMOS: 115 ns after the edge, 175 ns from power-up.
Since replaced by a shunt switch: see 'The series vbb switch held vbb 10 % low at ss_cold'.

## Servo phase margin thin at ss_cold
Cause: 1.25 pF on the gate line put the crossing at 135 to 148 MHz: 62 degrees at tt,
52 at ss_cold.
Fix: 2.6 pF: crossing 65 to 81 MHz, margin 70 to 82 degrees; min|1+T| 0.76 to 0.83
(Middlebrook's double injection at so/sg in a scratch deck, not yet the loop bench).
Since replaced by a two-stage servo: see 'vbi took over 300 ns to settle in the whole
circuit'.

## vbi took over 300 ns to settle in the whole circuit
Cause: the block bench loaded vbi with 0.7 pF of gate behind 5 kohm. In the amplifier each
input gate also carries a 4 pF input MIM and a 2.5 pF feedback MIM that the pair's gain
multiplies: about 19 pF a side behind 2.2 kohm, and 16 pC to deliver at power-up. The
one-stage servo could only slew its 40 uA tail into that, and the 8 kohm vbi filter sat in
both gates' charging path. Bench tran at tt: vbi 0.749 V at 300 ns against 0.835 V, supply
current 27 mA at 250 ns, transient gain 10.2 dB.
Fix: a second servo stage between the amplifier and sg, a common-source PMOS that idles at
40 uA and sources over 1 mA, with a 40 uA sink from the iref mirror; the pair's inputs are
swapped to keep the loop negative. vbi filter 200 ohm. Bench tran: vbi within 1 % 30 ns
after the ramp at tt, 72 ns at ss_cold. Bench bias now loads vbi as the amplifier does.

## A 0.5 pF compensation MIM left the servo oscillating at ss_cold
Cause: the crossing sat at 141 MHz, where the loop's other poles add their phase:
15 degrees at tt and -1 at ss_cold (bench loop); at ss_cold vbi wandered between 0.875
and 0.937 V.
Fix: 3.2 pF: crossing 20 to 28 MHz, phase margin 67 to 71 degrees over the four corners.

## The compensation MIM to vdd made vbi 60 ns late
Cause: the dominant-pole MIM from the first stage's output to vdd held that node at vdd
after the ramp; it had to slew 0.8 V at the 40 uA tail before the PMOS stage conducted.
Fix: the MIM's far plate on the load's diode, so the node starts near its balanced level.
vbi within 1 % 30 ns after the ramp at tt instead of 146 ns; same margin.

## vba and vbb were dragged by the input drains
Cause: after power-up the input drains fall about 1 V with the input gates' time constant
(2.2 kohm into about 20 pF, some 45 ns) and pull segment A's and B's gates through their
coupling MIMs. Behind 4.3 kohm filters the lines sagged 50 mV and more. A run with vbi an
ideal copy of sg showed the same sag, so the drains, not vbi, set it.
Fix: 200 ohm filters (0.6 GHz with 1.25 pF; the 5 kohm gate resistors still keep 4.5 GHz
off the replicas). vba within 1 % 125 ns after the ramp at tt.

## The series vbb switch held vbb 10 % low at ss_cold
Cause: both halves of the switch pass 0.98 V below threshold at ss_cold, about 3.3 kohm
while segment B's gates draw 27 uA through it; vbb was 0.874 V at 250 ns against 0.977 V.
Fix: no switch in the line. A 40 um NMOS shunts the vbb replica's node to vss in the low
range: 3 mV at tt and 4 mV at ss_hot with the replica's 170 uA (bench bias). Bench modes
at tt: vbb under 10 mV 61 ns after the falling edge and within 1 % 124 ns after the
rising one; vba moves 1.2 mV, vca 6.3 mV.
Open: vbb still drifts after 220 ns. Measured against its value at 250 ns, as bench tran
measures, it settles 169 to 193 ns after the ramp at the four corners; but at 220 ns it is
1.4 % (tt), 2.8 % (ss_cold) and 2.1 % (ff_cold) below the DC operating point (0.6 % at
ss_hot). The input drains, which follow the input gates' time constant, keep segment B's
gates drawing current through the replica's 0.9 kohm. Scratch runs at a coarser time step:
halving the input gates' 2.2 kohm bias resistors (nitrel_inp) leaves 0.4 % at tt, 1.7 % at
ss_cold and 1.1 % at ff_cold; a vbb replica of two fingers at 340 uA on top of that leaves
1.1 % at ss_cold and breaks the 1.0 mA budget. Not yet solved. Bench bias, whose loads
now couple the input drains into segments A and B, reads vbb within 1 % of its 390 ns
value 214 ns after the ramp at tt.

## vbb 2 % short 200 ns after power-up at the cold corners
Cause: the input drains fall about 1 V when the input pair turns on, and kick segment B's
gates through their 4.2 pF coupling MIMs. Behind 5 kohm each gate took about 60 ns a time
constant to recover, and drew vbb down with it. Judged against the operating point (bench
tran's lines_op), vbb was still 1 % to 3 % short at 220 ns at ss_cold and ff_cold.
Fix: input gate bias 1.1 kohm (the drains settle sooner) and segment B's gate resistors
1.5 kohm. vbb within 1 % 196 ns after the ramp at ss_cold, bench tran.

## supply_gain 0.85 dB at ff_cold
Cause: with the pair's current held by the servo, its gm and output resistance still
followed the drain, which follows vdd through the load (L = 0.15 um: drain-induced barrier
lowering and short-channel output resistance). vca, set from a divider on vdd, moved the
output devices' Vds with the supply as well. Bench supply read 0.85 dB at ff_cold (limit
0.6 dB); with the input stage's supply held fixed in a scratch copy it read 0.23 dB.
Tried: a lower load (160 and 170 ohm, 0.82 dB); a cascoded input pair (0.68 dB, and the
input resistance rose to 100 ohm a side, S11 -9 dB); a longer PMOS mirror (0.84 dB).
Fix: vca from a cascode finger's Vgs on a fixed resistor drop (no term in vdd), and the
input pair at L = 0.18 um with 4.8 um fingers. 0.38 to 0.44 dB over the four corners, run A.

## vca slow after power-up
Cause: with vca fed by icas alone, it waited for the PMOS mirror, whose 4.6 pF of gate at
L = 1 um slewed on the 40 uA diode current for about 130 ns. vca reached 1 % of its final
value 201 ns after the ramp at ss_cold.
Fix: PMOS mirror at L = 0.5 um (4 um fingers) and a 200 ohm filter into vca. 171 ns at
ss_cold, run A. The vba replica then carries 158 uA at ss_cold, 7 % under 170 uA.

## A range edge moved vca by 11 mV
Cause: segment B's cascode sources jump when its CS devices switch, and the cascode gates
push that charge into vca's 11.6 pF.
Fix: 14 pF of MIM on vca: 8.8 mV, bench modes, run A.

## Common-mode oscillation on a package
Cause: both class-A pseudo-differential stages returned their current through one vss
pin, and the balun's secondary returned through it too. Behind a bond, vss bounced with
the output stage's current and drove both pairs' sources in common mode, a loop that the
differential K and mu cannot see. The package bench was proven on that design first, with
the secondary already on its own pin rfgnd (at the RF reference), vdd behind 1 nH, vss
behind 1, 0.5 and 0.3 nH and the bonds uncoupled. The run used a copy of the project at
the commit that added the bench on the one-vss top, with the present kick (5 mA) and
envelope code, its post script called as `post_pkg.py --bonds 1n0 0n5 0n3 --nodes rfout
vdd vss vca`, and `signoff sim signoff/nitrel.toml pkg --corner tt --samples 0`. It
printed envelope ratios of 0.993 at 1 nH and 1.037 at 0.5 nH in the high range, and 0.005
at 0.3 nH. The low range was quiet at tt. At ff_cold the high range also oscillated at
0.3 nH (1.13), and the low range at 1 nH (1.12). An earlier run of the same cases at tt
with a 10 mA kick showed vdd swinging about 1.2 V p-p at 1.85 GHz (1 nH) and 0.9 V p-p at
2.3 GHz (0.5 nH). A held oscillation reads about 1, not more, so the rows' bar is 0.5.
With the grounds split (vssi for the input pair and the bias, vsso for the output pair)
but no decoupling, and vssi's bond beside vsso's with k = 0.4, the same bench still read
1.16 at 1 nH at ff_cold with no substrate path between the grounds, and 1.21 at 2 nH with
a 20 ohm estimate of it: the mutual inductance put the output's current back on vssi.
Fix: the split, plus nitrel_dec from vdd to vsso (98 pF of MOS capacitance behind 3.2 ohm
of res_high_po), which keeps the output's RF current off the bonds. Run B1: envelope ratio
at most 0.0019 at every corner, both ranges, 0.5 to 2 nH with coupled bonds.

## Supply current over mismatch: mean + 3 sigma 48.7 mA at tt
Cause: each stage copies one replica finger, so one finger's threshold error is copied into
every output finger of its segment (100:1 a side) or into the input pair (48:1). Forty
fixed-seed samples at tt read 44.33 mA mean, sigma 1.47 mA, mean + 3 sigma 48.73 mA (limit
48 mA); the ten samples of the row read 47.94 mA. With mismatch kept on one group of devices
at a time (the others' draws switched off through the kit's mult parameter, the same seeds,
30 samples, bench idd, scratch copies), the sigma of the supply current was: vbb replica
(segment B, 73 % of the output current) 1.00 mA, of which its cascode 0.10 mA; vba replica
0.48 mA; PMOS mirror 0.73 mA, of which its 4-finger diode 0.63 mA; NMOS mirror 0.33 mA
(iref diode 0.19, the PMOS diode's sink 0.20); vbi replica and servo 0.34 mA; strings,
cascode bias, input pair and output pair together under 0.1 mA.
Fix: the PMOS mirror's diode at 16 fingers and 80 uA (fingers split to 2 um, the same
current density), the NMOS sink under it at four fingers, and the output replicas at
155 uA (31 fingers, 9 % under 170 uA). Forty samples: 41.44 mA mean, sigma 1.29 mA, mean +
3 sigma 45.31 mA; the four sets of ten read 44.06 to 46.66 mA; the row 44.06 mA, run B2.
Group sigmas after it (30 samples): vbb replica 0.91, vba replica 0.42, PMOS mirror 0.51
(diode 0.40), NMOS mirror 0.26, servo 0.36 mA. At 160 uA one set of ten read 47.7 mA, too
close. A second vbb replica finger would halve its variance but costs 155 uA, over the
bias block's 1 mA. Gain: 11.34 dB at ss_hot (11.29 before), 15.63 dB at tt in bench modes
(15.82 before).

## vbb 202 ns after power-up with the replicas at 160 uA
Cause: the input drains settle with a time constant of about 45 ns after power-up (the
input gates charge through their bias resistors behind the Miller-multiplied feedback MIM),
and segment B's 4.2 pF coupling MIMs pass that slope into vbb, whose source impedance is the
replica's 1/gm plus the 200 ohm filter. With less replica current vbb sat 1.4 % low at
200 ns at ff_cold (bench tran, scratch copy), outside 1 % until 202 ns.
Fix: the vbi filter at 100 ohm (two 200 ohm units in parallel) and 2 pF, the same 0.8 GHz
corner, so the input gates charge sooner: 190 ns at 160 uA, 191 ns at 155 uA, run B2.
servo_margin 0.814 at ff_cold (0.845 before).

## vca under its window at the fast crossings with poly low
Cause: vca was a cascode finger's Vgs on a res_high_po drop carrying icas; fast devices
lower the first term and poly low the second. At ff with R and C low it read 1.145 V
(85 C, 1.71 V) and 1.148 V (-40 C, 1.89 V), window 1.2 to 1.4 V; over the eight corners it
spanned 1.145 to 1.336 V, make crossings, 2026-12-25. A shift of the drop cannot meet both
edges.
Tried, each in bench bias at the eight corners (`signoff sim
crossings/nitrel_crossings.toml bias --corner x_ss_cold_hv,x_ff_hot_lv,x_ss_hot_rch,x_ff_cold_rcl
--samples 0 -j 2`, then `signoff sim signoff/nitrel.toml bias --corner
tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2`):
- A drop that follows the saturation voltage, not the poly: one diode-connected 1.3 um
  finger at L = 0.15 um and about seven times the cascodes' current density, as in a
  wide-swing bias. vca 1.209 to 1.403 V, over the window at ss_hot and x_ss_hot_rch: the
  overdrive it adds grows with slow devices and heat, on top of the threshold's spread.
  Not kept.
- A ratio of two res_high_po strings on the cascode replica (a Vgs multiplier, 2 and 4
  units of 5 kohm, vca = 1.5 Vgs, no drop resistor). No poly term is left, but vca read
  1.154 to 1.341 V, under the window at ff_cold (1.192 V) and at both fast crossings. The
  0.15 um fingers' own Vgs spreads 14 % over the eight corners (0.855 to 0.986 V with the
  source at 0.33 V, scratch operating-point deck), and the ratio scales it. Not kept.
- The same multiplier on a long device. A sweep of diode-connected nfet_01v8 over L and
  current density at the eight corners (scratch operating-point deck) showed that the
  spread belongs to the short channel: at L = 1.5 um and 10 uA/um, near the device's
  zero-temperature-coefficient current, Vgs spreads 4.4 % (0.897 to 0.938 V). With
  W = 28 um and 4 to 9 units, vca read 1.260 to 1.316 V. With the 200 ohm filter kept the
  multiplier, which stays off until vca nears its final value, let icas charge the MIM
  unshared: vca settled about 70 ns sooner, and bench tran held vbb outside its 1 % band
  until 199.6 ns at ff_cold (194.8 ns before), because a rising vca had lifted the vbb
  replica against the input drains' slow pull through segment B's MIMs. A 1.16 kohm
  filter gave 191.7 ns there, but vca took 211 ns in bench bias at x_ss_hot_rch.
Fix: the third, with a 1 kohm filter (l = 0.95 um). vca 1.260 to 1.316 V over the eight
corners, 60 mV inside the window's lower edge and 84 mV inside its upper; 1.280 to 1.295 V
over 10 mismatch samples at tt (`signoff sim signoff/nitrel.toml bias --corner tt
--samples 10`). The multiplier's loop, broken at its gate, keeps at least 116 degrees of
phase margin at the eight corners (scratch loop-gain deck). The CS devices'
Vds is now vca less the cascodes' own Vgs: 0.339 to 0.420 V over the eight corners, against
0.290 to 0.396 V before (bench bias with the CS drains printed, scratch copy). Bench tran
(`signoff sim signoff/nitrel.toml tran --corner ss_cold,ff_cold --samples 0 -j 2`, core
extracted): settled 188.3 ns at ss_cold and 194.9 ns at ff_cold (vbb; 194.8 ns before),
stress_tran 1.52 V at ff_cold (1.54 V before). Before and after on the same tree, the
before runs with the previous cell (a scratch copy, and for modes a scratch worktree of
the previous commit), `signoff sim signoff/nitrel.toml BENCH --samples 0` at the corners
named:

| Bench, row | Corner | Before | After |
|---|---|---|---|
| sp, gain_hi | tt, ss_hot, ss_cold, ff_cold | 13.26, 10.28, 13.01, 15.10 dB | 13.39, 10.84, 12.98, 15.14 dB |
| sp, s11_hi | ss_cold (worst) | -11.47 dB | -11.47 dB |
| supply, supply_gain | ff_cold (worst) | 0.45 dB | 0.44 dB |
| loop, loop_margin and servo_margin | ff_cold (worst) | 0.914, 0.814 | 0.914, 0.814 |
| modes, vca_excursion | tt | 7.77 mV | 7.95 mV |
| modes, vba_excursion and range_settle | tt | 5.16 mV, 104.5 ns | 5.05 mV, 103.7 ns |
| modes, function_modes | tt | 13.22 dB | 13.34 dB |

After only: gain_hi_mismatch 10.42 dB in the worst of 10 samples at ss_hot (bench sp),
idd_hi 41.73 mA and idd_hi_mismatch 44.29 mA at tt (bench idd, mean + 3 sigma of 10
samples; 43.98 mA in run C), core_cm_damping 0.037 at ss_cold (bench corecm). Every row
that benches bias, sp, loop, supply, tran, modes, idd and corecm printed at those corners
was met. On the package: pkg_quiet_0n5, _1n0 and _2n0 1.2e-3, 2.8e-4 and 7.6e-5 at ss_cold
(bench pkg), pkg_gain_hi 10.79 dB at ss_hot and pkg_s11_hi -11.46 dB at ss_cold (bench
pkgsp, ss_hot and ss_cold only), all met. Benches pkgtone and late_iref were not run again.
Later the multiplier went to 6 to 9 units (vca 1.46 to 1.50 V) for P1dB, and the window
with it; see "Output P1dB under +2 dBm at the slow corners".

## s11_hi -9.84 dB at ss, 85 C, 1.71 V with R and C high
Cause: the input is high and capacitive there: 151.5 - 66.1j ohm differential (129.3 -
41.2j at tt). 6.7 % more input current (the servo's reference tap moved up two 200 ohm
units, scratch copy) moved it to 149.7 - 65.1j ohm, -9.97 dB.
Fix: the shunt feedback resistor from 185 to 166 ohm (l = 1.65 um), which lowers the real
part at every corner. Schematic, `signoff sim crossings/nitrel_crossings.toml sp`: -10.83 dB
at that crossing, -14.66 dB at tt; gain 0.5 dB lower (15.19 dB at tt, 10.79 dB at ss_hot).
Feedback resistors of 1.8, 1.65 and 1.5 um were tried: -10.31, -10.83 and -11.42 dB there.
With the drawn core extracted it misses again: -9.08 dB at that crossing (make crossings,
2026-12-25), because the extracted gate nodes load the input stage. In copies with the
core extracted (`signoff sim crossings/nitrel_crossings.toml sp`), feedback resistors of
1.5 and 1.4 um with the input MIM at 56 um (6.3 pF) read -10.0 and -10.38 dB there, and
9.94 and 9.73 dB of gain at ss_hot (10.17 dB as kept). Not kept: the larger gate node
would slow the bias lines, which settle in 194.8 ns of 200 at ff_cold, and 0.38 dB is no
margin. Listed as pending.

## Layout: the generated transistors had no metal
Cause: the layout script switched Magic to micron units before it called the kit's
device generators, which draw in Magic's internal units. The generated nfet came out with
its diffusion and poly but no contacts to metal 1, so no drawn wire reached a device:
netgen saw 432 transistors on 1318 nets against the schematic's 16.
Fix: layout/nitrel_out.tcl generates every device first and sets micron units only for
its own drawing. LVS matched (`signoff extract signoff/nitrel_out.toml nitrel_out`).

## Layout: the top cell lost its name
Cause: `save` with a path renamed the cell to that path, so the GDS held no cell
nitrel_out and signoff's extraction stopped.
Fix: the script writes the GDS from inside build/layout/ under the cell's own name.

## Layout: the kit's MIM array failed DRC
Cause: cap_mim_m3_1 drawn by its generator as a 2 x 2 array (nx, ny) of 23 um units broke
Magic's rules where the units meet (capm.5, MIM to via3; met4.2 and met4.5b, metal 4
spacing); a 4 x 1 array failed too, and ny without nx drew a single unit.
Fix: segment B's 46 um coupling MIMs are four single 23 um units placed by the script on
one metal-3 sheet (the bottom plates) with their top plates bridged on metal 4, the via
strips outward; the schematic lists the same four units.

## Layout: via and spacing rules on the first draw
Cause: via1 drawn as wide as a 0.23 um finger strip or a track, with no metal beyond it
(via.5a, met2.5); the outp and outn metal-3 bands 0.2 um apart (met3.2); metal 3 under a
tuning MIM's top-plate strap 0.77 um from its capm (capm.11, 1.34 um).
Fix: metal 1 drawn 0.06 um beyond every via1, tracks 0.06 um past their verticals, the
bands 0.3 um apart, the strap's metal 3 pulled back to 1.4 um from the capm. Magic's rules
and the kit's KLayout deck then found nothing.

## Layout: n-diffusion too far from a tap (LU.2)
Cause: the guard ring alone left the array's inner fingers up to 30 um from a substrate
tap; Magic's full rules, which signoff runs, flag 340 places (the KLayout deck does not
check LU.2).
Fix: a p-tap strip on li across every row, between the CS and cascode rows, joined to the
guard ring. signoff run signoff/nitrel_out.toml: drc passed.

## Extracted core oscillated in common mode at 24.6 GHz
Cause: with the first drawn core in signoff/nitrel.toml, bench tran read up to 2.62 V
across an output device at ss_cold (limit 1.98 V, rows stress_tran, settled, tran_vs_ac
and, in bench modes, vca_excursion failed too): outp and outn swung 2.7 V p-p together at
24.6 GHz from 170 ns on. Bench sp cannot see it, since K and mu are those of the
differential two-port. In the checkerboard each cascode drain strip sat 0.33 um beside the
next column's cascode source strip, which belongs to the other side: about 140 fF from the
drains to the other side's mid nodes, on top of 190 fF to their own, feedback across the
cascodes. In scratch copies of the extracted netlist at ss_cold, taking out either the
cross-side or the same-side drain-to-mid capacitors ended the oscillation; 10 pF on vca
inside the core did not.
Fix: odd columns mirrored, so that neighbours face drain to drain and source to source;
the drains' capacitance to the other side's mid nodes fell to 33 fF. Bench tran: 1.41 V
and settled at 195 ns at ss_cold, 1.50 V and 143 ns at tt. The margin is not known: no
bench measures the core's common-mode stability, and halving the feedback was enough.

## Output common mode lightly damped near 26 GHz
Cause: the mirrored core stopped the 24.6 GHz oscillation, but by an unknown margin. Bench
corecm (AC current into both drains, damping ratio of the parallel resonance seen there)
read 0.010 at ss_hot and ss_cold, 0.012 at tt and 0.017 at ff_cold in the high range: the
drains' capacitance rings with the balun halves' common-mode leakage inductance, and only
the core damps it. The same bench on the first drawn core (layout of commit d3d6d30, in a
scratch clone) read -0.004 at ss_cold and -0.002 at tt, so it flags the core that
oscillated. A damping ratio of 0.010 is a Q of 50, 0.014 above that core.
Fix: a common-mode damper in the top, outside the drawn core: an 8 um MIM from each drain
to one node and res_high_po at its least length (l = 0.5 um) from there to vsso.
Differential current cancels at that node. Least damping ratio 0.037 at ss_cold (0.042
at tt); gain_hi 10.28 dB at ss_hot (was 10.17) and 13.26 dB at tt (was 13.51), as the
tank sees 0.13 pF more a side. Every row of benches sp, loop, supply, pkgsp and corecm
was met at the four corners (`signoff sim`, core extracted). Drain MIMs of 10 and 12 um gained no damping (0.043) and cost
up to 0.65 dB at tt. Row core_cm_damping holds at least 0.02 at every corner.

## Extraction detunes the output tank and loads the input stage
Cause: with the core extracted, the high-range gain at tt fell from 15.79 dB (the
schematic as drawn, with the drawn junction areas: `signoff sim signoff/nitrel.toml sp
--corner tt --schematic`) to 13.15 dB, against the 0.5 dB that the budget gives
extraction. Two parts, found by deleting groups of extracted capacitors from a copy of the
extracted netlist (feedback resistor at 166 ohm, tt, 12.52 dB extracted): without the
capacitors on outp and outn the tank peaks at 4.50 GHz again (13.88 dB), without those on
the output gates the peak rises from 13.64 to 14.99 dB, and without any 15.30 dB, the
schematic's figure; the drawn junction areas cost under 0.1 dB. The tank sees about
0.3 pF more differential capacitance than the estimated wire loads gave: Magic extracts
55 fF between the plates of each 25 um tuning MIM on top of its device model (a lone
generated MIM shows the same 55 fF, so this part may be counted twice), the array's
interleaved drains and bands add about 130 fF across outp-outn, and the bands and straps
about 115 fF to vss a side. The gate nodes carry about 0.15 to 0.2 pF a side of plate and
wiring capacitance, which loads the input stage's 200 ohm drains.
Fix: the tuning MIMs at 24 um (from 25), which centres the extracted tank between the cap
corners. With the extracted netlist's MIMs resized (same copies), the gain at 4.5 GHz read
25, 24, 23.5 and 23 um: tt 12.52, 13.48, 13.71, 13.75 dB; ss_hot 10.27, 10.19, 9.91,
9.52 dB; ss_cold 11.93, 13.47, 14.15, 14.73 dB; ff_cold 14.04, 15.54, 16.19, 16.73 dB.
24 um keeps the least-gain corner (ss_hot, MIMs 11.5 % low) within 0.1 dB and gives
1 to 1.5 dB back everywhere else; a smaller MIM would centre tt but detune ss_hot. The
gate-node loading is not mended: it costs about 1.3 dB and needs a smaller coupling network
or a shorter gate route.


## Stress drive short of +5 dBm with the core extracted
Cause: bench stress's drive (-10 dBm available) was set on the schematic. With the core
extracted the high range gives +3.8 dBm out at ff_cold, so row stress_full no longer saw
the swing of +5 dBm (`signoff sim signoff/nitrel.toml stress --corner ff_cold`); at
-8 dBm available it gave +4.87 dBm (12.9 dB of large-signal gain) and 1.82 V of stress.
Fix: -6 dBm available.

## Output P1dB under +2 dBm at the slow corners
Cause: the model (bench model) and the transistors' power sweep (`make p1db`, 2026-12-25,
core extracted, 44 ns a power step) give P1dB of +0.01 and +0.66 dBm at ss_hot, +2.03
and +1.85 dBm at ss_cold, against +2 dBm (tt +2.75 and +3.01, ff_cold +3.86 and
+3.75 dBm). It is not the drain swing: at P1dB each drain swings 0.24 V (ss_hot) to 0.37 V
(ff_cold), far above the cascode's knee. Both stages compress in class A. The input pair
(4.8 mA a side into 200 ohm) has lost about 0.5 dB at the amplifier's P1dB at every corner
(model figure comp_in_at_p1db_db, -0.48 to -0.61 dB), as the second plan review's R1
warned; the output pair's fundamental loses the rest. ss_hot has the least gain (10.2 dB),
so its P1dB needs the most drive. The plan's +5 dBm at tt counted only the output pair's
current limit (17 mA a side into eta R_P).
An operating-point run (scratch deck, `--schematic`) showed the output CS devices at 0.29 V
of Vds at ss_hot with 0.18 V of Vdsat, under the plan's 0.4 to 0.6 V: at the current peaks
the cascode's source fell and the CS fingers left saturation. The tank also sat low, at
4.11 GHz at the cap-high corners and 4.55 GHz at ss_hot (bench corecm, drain resonance).
Attempts, each a scratch clone with the core extracted, `signoff sim p1db/nitrel_p1db.toml
p1db --corner ss_hot,ss_cold` (transistors) and `signoff sim signoff/nitrel.toml model`
(model), P1dB in dBm at ss_hot and ss_cold:

| Change | Transistors | Model | Not kept because |
|---|---|---|---|
| cascode replica's drop 1.1 to 1.8 kohm (l = 1.35 to 2.5 um), tuning MIMs 24 um | +2.55, +2.03 | +1.92 at ss_hot | ss_cold and the model still near +2 dBm |
| the same drop with the tuning MIMs at 23 um | +2.05, +3.48 | +1.47 at ss_hot | ss_hot fell with the tank moved up |
| drop 2.0 kohm (l = 2.8 um), tuning MIMs 23.5 um | +2.59, +2.87 | +2.06, +3.15 | vca settled in 200.6 and 208.4 ns at ss_cold and ff_cold (bench tran, row settled 200 ns): the larger drop slows the line |
| as above with 6.7 % more input-pair current (the servo's reference tap two units lower) | +2.72, +3.03 | +2.37, +3.44 | the input drains' tail held vbb outside its band until 199.3 ns at ff_cold (with the multiplier below) |
| the long-device Vgs multiplier at 6 to 9, tuning MIMs 24 um | +3.27, +2.23 | +2.99, +2.64 | ss_cold, as with 24 um before |

Fix: vca from the long-device Vgs multiplier at 6 to 9 units (1.46 to 1.50 V; it settles
faster than a larger drop, as the multiplier stays off until vca is near its final value)
and the tuning MIMs at 23.5 um. The CS devices sit at 0.50 to 0.58 V (row cs_vds, at
least 0.4 V). Transistors +2.95 and +2.85 dBm at ss_hot and ss_cold (bench p1db); model
+2.44 dBm at ss_hot, its least (bench model, `signoff sim signoff/nitrel.toml model
--corner tt,ss_hot,ss_cold,ff_cold`). Settled 192.0 ns at ff_cold (bench tran). Row
vca_window moved from 1.2 to 1.4 V to 1.4 to 1.6 V: the old window held the CS devices
under the plan's Vds; the new row cs_vds holds the quantity itself, at 0.4 to 0.6 V (the
upper bound added after run D keeps the cascode's headroom that the window's did). Every row of benches
sp, loop, supply, bias, corecm and balun was met at the four corners, and of sp, bias,
loop and corecm at the four crossings except s11_hi at x_ss_hot_rch (-9.06 dB, listed).

## The extraction counts each MIM's plates twice
Cause: the kit's Magic technology file counts metal4 over metal3 (its extract section's
default overlap, 84.03 aF/um^2, and side overlap, 70.52 aF/um) across every
cap_mim_m3_1, because the MIM's plate layers sit outside the metal3-metal4 pair in its
plane order (the file says they were put out of order on purpose). In silicon the top
plate lies between them, and the device model already holds that field. A lone 23.5 um
MIM drawn by the kit's generator as the layout script draws it and extracted with the
sign-off command's settings gives the device (1119.99 fF by its model at tt) and
49.031 fF between its plates: 47.902 fF of metal4 over metal3 under the top plate (44.878
fF of area, 3.024 fF of fringe) and 1.128 fF of metal4 sidewall to the bottom plate's via
strip, which is real and stays. With the MIM layers taken out the same metal gives the
same 49.031 fF. 8 um: 6.234 fF = 5.862 + 0.372 fF; 28 um: 69.019 fF = 67.670 + 1.348 fF
(`build/venv/bin/python -m pytest -s tests/test_mim_excess.py`). In the extracted core the
two tuning MIMs put 95.80 fF of the 228.63 fF between outp and outn, and the coupling MIMs
502.67 fF on the gate nets (67.67 of 69.47 fF on gp-gap, 183.66 of 195.70 fF on gp-gbp,
the same on side N). The tuning MIMs were sized on the extracted figures, so the tank in
silicon sits 1.6 to 2.0 % higher than the extracted runs say. Bench silicon
(`signoff sim signoff/nitrel.toml silicon --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_rch
--samples 0 -j 2`), corrected against uncorrected (_ext):

| Corner | gain_hi | _ext | s11_hi | _ext | s11_lo | _ext | step | _ext | s22_hi | f_peak | _ext |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14.16 | 14.02 | -12.06 | -12.02 | -14.27 | -14.22 | 10.44 | 10.43 | -14.13 | 4.488 | 4.409 |
| ss_hot | 10.68 | 11.10 | -12.03 | -11.96 | -13.51 | -13.46 | 10.62 | 10.60 | -5.21 | 4.732 | 4.641 |
| ss_cold | 14.64 | 14.07 | -11.41 | -11.41 | -13.64 | -13.63 | 10.48 | 10.49 | -11.84 | 4.260 | 4.193 |
| ff_cold | 16.69 | 16.16 | -13.03 | -13.04 | -16.10 | -16.08 | 10.37 | 10.39 | -12.73 | 4.270 | 4.202 |
| ss_hot_rch | 11.80 | 11.23 | -9.06 | -9.06 | -10.48 | -10.47 | 10.42 | 10.43 | -11.83 | 4.257 | 4.190 |

Gains, S11 and step in dB, f_peak in GHz. The least gain falls from 11.10 to 10.68 dB at
ss_hot, where the tank moves further above 4.5 GHz; s11_hi misses at ss_hot_rch with or
without the correction (listed). The excess is the lone MIM's: in the core the tuning
MIMs' top plates run into their straps on one side, and B's units share one metal-3
sheet, where the same law counts about 5 fF a side more fringe that stays in (estimates,
not extracted).
Fix: sizes are judged on the corrected figures. The command and the kit's file are not
edited; bench silicon stands in for silicon, and rows silicon_gain_hi, silicon_s11_hi,
silicon_s11_lo and silicon_gain_step hold its figures to the specification's limits, and
the tuning MIMs were then resized on the corrected netlist (next note). In scratch runs of
the corrected netlist with xctp and xctn resized, 24.0 um put the peak at 4.410, 4.651,
4.185, 4.195 and 4.183 GHz (tt, ss_hot, ss_cold, ff_cold, ss_hot_rch), within 0.011 GHz of
the uncorrected extraction at 23.5 um; 24.5 um put it 0.07 GHz lower.

## P1dB and s11_hi missed at ss, 85 C, 1.71 V with R and C high (corner ss_hot_rch)
Cause: at that corner the model gave P1dB +1.40 dBm and the transistors' sweep +1.11 dBm
against +2 dBm (the plan's budget is +2.5 dBm from the model), and s11_hi read -9.06 dB
extracted (-10.47 dB in the low range). The crossings had been run without the model. The
input pair (48 fingers, 4.8 mA a side into 200 ohm) gave about 0.65 of the amplifier's
1 dB of compression at every corner (model figure comp_in_at_p1db_db); at ss_hot_rch the
tank also sits lowest (MIM high) and the poly high, so the gain that lifts the output to
its limit is least. The input there was high and capacitive (the gate nodes of the drawn
core load the input drains).
Attempts, each in a scratch clone with the core extracted, `signoff sim
signoff/nitrel.toml model --corner ss_hot,ss_hot_rch` and bench sp (P1dB moves in dB,
against the design above):

| Change | P1dB at ss_hot_rch | Other effect | Kept |
|---|---|---|---|
| output pair's current 6.5 % up (the vba and vbb replicas) | +0.22 | a third of what the input pair buys a mA; idd_hi_mismatch's margin | no |
| tuning MIMs 22.5 um (tank about 2 % up) | +1.19 | ss_hot -0.83 (its tank, MIM low, moves further above 4.5 GHz) | no |
| input pair 56 fingers | +0.59 | | no |
| input pair 60 fingers, load 160 ohm (the same 0.96 V drop) | +0.80 | 2.4 mA more; S11 moves little | yes |
| feedback 138 ohm (l = 1.15 um) in place of 146 ohm | -0.12 | better S11 | no |
| 1.75 kohm across the input pins | not run alone | s11_hi about 0.9 dB better at ss_hot_rch, gain about 0.25 dB lower | yes |
| tuning MIMs 23.5 um against 23.3 um (final design) | -0.28 | model at ss_hot 3.38 against 3.25 dBm | 23.3 |

S11 attempts after the three recorded in the note "s11_hi -9.84 dB at ss, 85 C, 1.71 V with
R and C high": the tank sized for silicon (the note above) moves S11 by under 0.1 dB
(-9.06 dB with and without the plate correction); the feedback resistor at 146 ohm with
the larger pair's gm; the shunt resistor across the pins, which pulls the high input
towards 100 ohm and moves the low input of ff_cold little.
Fix: the input pair at 60 fingers on 160 ohm, feedback 146 ohm (l = 1.30 um), 1.75 kohm
across the pins (res_high_po w = 0.69, l = 2.6 um), the vbi replica's copy at 60 units of
the load, tuning MIMs at 23.3 um sized for the silicon tank (bench silicon: peak
4.524 GHz at tt). `make p1db` of 2026-12-25 20:34 UTC (commit d9200d2): model +5.02,
+3.25, +4.25, +5.62, +2.57 dBm and transistors +5.06, +3.58, +3.87, +5.36, +2.21 dBm at
tt, ss_hot, ss_cold, ff_cold, ss_hot_rch, each within 0.38 dB of the other. The model's
+2.57 dBm meets the budget of +2.5 dBm; the transistors' +2.21 dBm leaves 0.21 dB over
the limit, less than the trim switches' 0.3 dB to come, and is read on the command's
extraction, whose tank sits about 2 % low; bench silicon's model gives +3.11 dBm there.
That design then missed row idd_hi_mismatch (note "Supply current over mismatch with the
60-finger input pair"); its fix moved these figures to those of the page "Nitrel's P1dB:
transistors against the model" (model +2.61 dBm, transistors +2.22 dBm at ss_hot_rch).

## The cascode-gate source sat at the edge of triode
Cause: xmpc, the PMOS that sources icas into nitrel_cas's Vgs multiplier, shared the
block's mirror gate pd (5 uA fingers of 2 um at L = 0.5 um). Its drain is vca, so its Vds
is vdd - vca, 0.21 to 0.22 V at 1.71 V. At ss_hot it had 0.221 V of Vds against 0.205 V of
Vdsat (icas 266 uA), 0.010 V at ss_hot_rch. Its output conductance there (206 uS, against
56 uS at tt) set the multiplier's DC loop gain to 3.1 to 3.3 (11.4 at tt), and vca followed
vdd: 20.9 and 21.9 mV from 1.71 to 1.89 V at ss_hot and ss_hot_rch (bench bias, the new
figure vca_supply_mv).
Fix: icas from its own pair at an eighth of the density: a 40 uA sink (two fingers of the
iref mirror) into a diode of 60 fingers, and xmpc at 440 fingers, both L = 0.5 um (0.6 uA
a finger). Its Vdsat at ss_hot is 0.095 V. The larger gate slews on the 40 uA and icas
starts about 20 ns later after power-up; vca then settled in 214.9 ns at ss_hot_rch
(power-up of bench tran in a scratch copy without the tone), so vca's filter resistor went
from 1 kohm to about 490 ohm (two units in parallel): 179.1 ns there, and vbb, which the
old vca rise had held back, in 140.7 ns at ff_cold (192.0 ns before). Tried and not kept:
L = 0.35 um (vca moved 40 % more over the supply), L = 0.25 um (twice as much), and
0.5 uA a finger at L = 0.5 um (Vdsat 8 mV lower, but 5 mV more margin, as vca rose with the larger icas, for 8 to 10 ns more settling). New row
cas_source_headroom (Vds - Vdsat of xmpc from the device model, at least 0.1 V) and the
printed row vca_supply. Bench bias (`signoff sim signoff/nitrel.toml bias --corner NAME
--samples 0`): xmpc's margin 0.114 V at ss_hot_rch, 0.121 V at ss_hot, 0.145 V at ss_cold,
0.243 V at tt, 0.369 V at ff_cold, and 0.177 to 0.374 V at the crossings x_ss_cold_hv,
x_ff_hot_lv and x_ff_cold_rcl (`signoff sim crossings/nitrel_crossings.toml bias`). vca
moves 11.2 to 13.7 mV over the supply at every corner, the loop gain is 8.4 at ss_hot_rch
and 12.7 at tt. vca 1.450 to 1.500 V and the CS devices 0.498 to 0.579 V over the five
corners (1.440 to 1.504 V and 0.511 to 0.576 V at the crossings); bias_current 0.974 mA
and cas_current 0.271 mA at tt. Bench bias at the five corners gives the same figures, to
the digits given, on the circuit with the 60-finger input pair and the bias strings of ten
load units (the crossings and the loop gain were not run again on it); on that circuit
supply_gain is 0.276 to 0.451 dB over the five corners (bench supply), the bias lines
settle in 153.8 to 179.1 ns (row settled, bench tran at the five corners: vca 179.1 ns at
ss_hot_rch, vbb 140.4 ns at ff_cold), and at tt a range edge moves vca by 7.49 mV and vba
by 4.31 mV, and vbb settles in 101.6 ns (bench modes).

## The output devices' junctions were not judged
Cause: the stress rows held |Vds|, |Vgs| and |Vgd| of the output devices only, while their
drains swing above vdd: at ff_cold with full drive the cascode drains reach 2.44 V to
their bulk, vsso. A first draft of the junction rows held both junctions to the V_BS range
of the kit's documentation (+0.3 to -1.95 V), arguing that the device is symmetric. That
range bounds the source junction; the drain junction's V_DB = V_DS - V_BS reaches 3.9 V
within the documented ranges. With the idle drains at vdd the draft would have failed at
ff_cold with the -25 dBm tone (1.967 V) for no fault of the circuit.
Fix: post_tran's junction figures take, at each instant, the lower diffusion as the source:
rows stress_source_junction_tran and _full (Vsb at most 1.95 V), stress_drain_junction_tran
and _full (Vdb at most 3.9 V) and stress_forward_tran and _full (forward bias at most
0.3 V); known-answer tests in tests/test_stress.py. Bench tran at the five corners: Vsb
0.521 to 0.604 V, Vdb 1.747 to 1.967 V, no junction forward; bench stress at ff_cold: Vsb
0.998 V (segment B's source in the low range), Vdb 2.438 V, none forward (helper runs of
2026-12-25, commands in the datasheet's "Absolute maximum ratings"). The datasheet states
the limits and their source.

## Supply current over mismatch with the 60-finger input pair
Cause: the input pair's 2.4 mA more raised the nominal supply current at tt to 44.15 mA,
and the row's ten fixed-seed samples read 48.53 mA at mean + 3 sigma (limit 48 mA;
`signoff run signoff/nitrel.toml -j 4` in a scratch clone, 2026-12-25). The spread is the
output replicas' (a sample with vbb 11 mV high read 46.66 mA, one with vbb 15 mV low
41.35 mA), as in the note "Supply current over mismatch: mean + 3 sigma 48.7 mA at tt";
the new devices of the input stage also reshuffle which device draws which number, so the
set of ten is not the one that read 44.29 mA before.
Fix: the output replicas at 150 uA (xmpa and xmpb at 30 fingers, from 31), about 1 mA
less: 43.23 mA nominal and 46.28 mA at mean + 3 sigma (run F). It costs about 0.1 dB of
P1dB; the tuning MIMs went from 23.3 to 23.2 um to win it back at ss_hot_rch. Model P1dB
in scratch clones (`signoff sim signoff/nitrel.toml model` and bench silicon at ss_hot and
ss_hot_rch): at 23.3 um +3.15 and +2.48 dBm extracted; at 23.2 um +3.08 and +2.61 dBm
extracted, +2.59 and +3.12 dBm in silicon; at 23.1 um +3.00 and +2.74 dBm extracted, but
+2.49 dBm in silicon at ss_hot. 23.2 um is kept.

## The first trim units did not span the tank's spread
Cause: the first switched units (least unit 6.8 um MIMs and 40 um of switch, tuning MIMs at
20.6 um) were sized on a lone unit's figures (33 fF a step at ss, 85 C with the MIMs low)
and the schematic. With the core drawn and extracted (`signoff sim signoff/nitrel.toml trim`
in a scratch clone, 2026-12-26, layout of commit d686582), the channel needed a tank of
about 2.70 pF at every corner, while the default code gave 2.51 pF at ss_hot and 3.03 to
3.05 pF at ss_cold, ff_cold and ss_hot_rch. The units reached only 201 fF above the default
at ss_hot (row trim_reach_up, at least 225 fF), where only code 1111 met the S22 budgets,
and the cold corners picked code 0000, the bottom of the range. The drawn switch also
carries about 0.9 fF a finger between its side nodes, which the lone unit lacked.
Second attempt: units of 140 fF (8.22 um MIMs) and 60 um of switch, tuning MIMs at 19.3 um
(layout of commit 4b3b9fa). Every trim row was met at the five corners, on the extraction
(codes 2 to 12) and in silicon (codes 4 to 14), but the model's P1dB at ss_hot_rch fell to
+2.00 dBm on the extraction (limit +2 dBm; +2.53 dBm in silicon): the switch's 0.24 dB
loss there and a tank set 1 % lower than before the trim. Smaller tuning MIMs restore P1dB
and take the trim's reach away at ss_hot in silicon: at 19.0 um P1dB rose to +2.32 dBm but
only code 1111 met S22 there (-5.03 dB over the channel), at 18.8 um none did (-4.66 dB).
Fix: units of 155 fF (8.65 um MIMs) on 70 um of switch, unit 3 drawn as two of unit 2's
MIMs a side, and the tuning MIMs at 18.55 um (layout of commit 1c9b5cb). The span is bound
by the switch: a larger unit on the same switch loses Q and adds loss at the default code
(P1dB pays it), and a wider switch adds off capacitance and shortens each step. Scratch runs
of benches trim and model on the schematic with the drawn core's capacitance added (0.34 pF
across the tank, 0.27 pF for silicon) chose the size: 170 fF units on 80 um read 0.31 dB of
loss at ss_hot_rch, over the budget's 0.3 dB. On the drawn core (run I) every trim row is
met at the five corners, on the extraction (codes 0011 to 1101; reach 386 fF down and
332 fF up at ss_hot; loss 0.27 dB at ss_hot_rch) and in silicon (codes 0101 to 1111), and
the model's P1dB is +2.21 dBm at ss_hot_rch on the extraction and +2.60 dBm at ss_hot in
silicon. In silicon ss_hot takes the top code: the trim has no step left there.

## Wider trim-switch fingers gave the model's noise run a nan
Cause: the extraction turns each finger of the trim switches into a transistor of its own,
and their 210 fingers of 5 um made every transient bench about a quarter slower (bench tran
at tt: 196 s, against 141 s with the fingers merged in a scratch netlist), which took
`.ci/run` to 30 min 48 s on 8 cores (run H). Drawn in fingers of 8.75 um (120 in all; tran
at tt 173 s), the switches broke the model bench at ff_cold: in .noise the kit's nfet_01v8
of 7 um or wider gives its drain noise as nan at ff, -40 C with Vds = 0, which is the on
switch's state, and the model's noise reading refuses the line (a lone device at W 5, 7,
8.75, 10 and 17.5 um, Vgs 1.89 V: finite at 5 um only, and finite at every width at tt).
Fix: the fingers stay 5 um. `.ci/run` runs the README's first command (`make sim`, one
bench at a time on one core) in a fresh clone of its own beside `make check` instead of
before it.

## The trim's first pick rule left S22 on its budget
Cause: bench trim first took, among the codes whose S22 met both its budgets, the flattest
gain. S22 over the channel and the ripple pull opposite ways as the tank moves, so the
flattest code sits at the S22 edge: run H read channel S22 at -5.08 dB (tt) on the
extraction against -5 dB, and bench silicon -5.01 dB (ss_hot; scratch run, 2026-12-26).
Taking the best S22 instead moved the edge to the ripple (1.49 dB against 1.5 dB at
ss_hot_rch, scratch run).
Fix: among the codes that meet every budget, the one that leaves the most room to the
tightest, S22 first on a tie (measure/trim.py): in run I the least room is 0.13 dB (channel
S22 at ss_hot_rch), and 0.16 dB in silicon (the ripple at ss_hot_rch).
