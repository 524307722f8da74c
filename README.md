# Nitrel

Nitrel is a 4.5 GHz differential driver amplifier IP for the SKY130 process, made for the
transmit path of a UWB ranging sensor. It takes a 100 ohm differential input, drives a 50 ohm
single-ended load through a 1:1 transformer balun, and has two output ranges 10 dB apart,
selected by a static pin. It runs from the sensor's 1.71 to 1.89 V supply from -40 to 85 C.
Its balun is the segmented winding of "On-Chip RF Transformer Performance Improvement
Technique": the wide windings are split into three parallel interleaved segments, which
raises the coupling coefficient to 0.72 while Q falls only slightly (sections "On-Chip
Transformer Performance Improvement Techniques" and "Simulation Results"). The balun is a
lumped coupled-inductor model outside the drawn core.

```
                 vdd                                   vdd (balun centre tap)
                  |                                       |
 inp --||--+--[ nitrel_inp ]--dp--+--||-- A gates --[ nitrel_out ]--outp--+ balun_seg +--rfout-- 50 ohm
 inn --||--+  CS pair, Rf     dn--+--||-- B gates    cascode CS  --outn--+ (lumped)  +--rfgnd
            fp/fn = gp/gn  ^ vbi            ^ vba  ^ vbb  ^ vca   (A+B, Ctune)
            (vssi)         |                |      |      |       (vsso)
 iref -->[ nitrel_bias ]---+----------------+      |      |
 rng  -->  mirrors, vbi servo, replicas -----------+      |      vbb = vba level if rng = 1, 0 V if rng = 0
              |                                           |
              +-- icas -->[ nitrel_cas ]-- vca (MIM-decoupled, always on)

 vdd --[ nitrel_dec ]-- vsso      damped on-chip decoupling of the output stage
```

The input pair and the bias blocks return through vssi, the output pair and the
decoupling through vsso, and the balun's secondary through rfgnd.

## Results

Every figure below is from run D: `make check` on 2026-12-25 (ngspice 45 with the kit's
models), at the four corners of the configuration (tt: 1.8 V, 27 C; ss_hot: 1.71 V, 85 C,
R and C low; ss_cold: 1.71 V, -40 C, R and C high; ff_cold: 1.89 V, -40 C, R and C high),
with ten fixed-seed mismatch samples where a row asks for them. The output core nitrel_out
is drawn and simulated extracted (capacitance only); the other blocks are simulated from
their schematics, with estimated wire loads. Rows p1db, model_gain and the two winding
gains come from the Python model, whose block runs use the same netlists at the same
corner; il_seg and il_plain come from the balun's closed form. The sign-off command writes
the whole table to `build/signoff/nitrel/spec/table.md` (and
`build/signoff/nitrel_out/spec/table.md` for the drawn core). It labels every row of this
configuration "on the schematic", because some blocks are schematic, even where the core
is extracted. `signoff/nitrel.toml` ended SIGNOFF PASS and `signoff/nitrel_out.toml`
SIGNOFF PASS; `make check` took 50 min 42 s of wall time on 6 of the 8 cores.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| gain_hi, high-range gain at 4.5 GHz | at least 7 dB | 11.10 dB | ss_hot | transistors |
| gain_hi_mismatch, the same, 10 mismatch samples at ss_hot | at least 7 dB | 10.66 dB | ss_hot, sample 9 | transistors |
| gain_step, high minus low range | 8.5 to 11.5 dB | 10.39 to 10.60 dB | every corner | transistors |
| gain_step_mismatch, the same, 10 mismatch samples at tt | 8.5 to 11.5 dB | 10.08 to 10.65 dB | 10 samples | transistors |
| s11_hi, input reflection, high range | at most -10 dB | -11.41 dB | ss_cold | transistors |
| s11_lo, input reflection, low range | at most -10 dB | -13.46 dB | ss_hot | transistors |
| supply_gain, gain change over 1.71 to 1.89 V | at most 0.6 dB | 0.45 dB | ff_cold | transistors |
| k_hi, least Rollett K, 0.1 to 20 GHz, high range | above 1 | 27.8 | ff_cold | transistors |
| k_lo, least Rollett K, low range | above 1 | 73.0 | ff_cold | transistors |
| p1db, output 1 dB compression, high range | at least +2 dBm | +2.44 dBm | ss_hot | model |
| p1db_stretch, the same (stretch) | at least +5 dBm | +2.44 dBm, missed | ss_hot | model |
| idd_hi, high-range supply current | at most 48 mA at tt | 41.72 mA | tt | transistors |
| model_gain, model against the transistors, high-range gain | at most 0.5 dB | 0.28 dB | ff_cold | model and transistors |
| il_seg, minimum insertion loss, segmented balun | 1.115 to 1.125 dB | 1.1161 dB | no corner | closed form |
| il_plain, minimum insertion loss, plain winding | 1.555 to 1.565 dB | 1.5614 dB | no corner | closed form |
| gain_seg_model, driver gain with the segmented balun (printed) | none | 11.23 to 16.43 dB | ss_hot to ff_cold | model |
| gain_plain_model, driver gain with the plain winding (printed) | none | 12.61 to 16.97 dB | ss_hot to ff_cold | model |
| function, transient gain from power-up | at least 7 dB | 11.08 dB | ss_hot | transistors |
| function_modes, gain after a range round trip | at least 7 dB | 13.99 dB | tt | transistors |
| loop_margin, input pair, least abs(1 + T) | at least 0.5 | 0.914 | ff_cold | transistors |
| servo_margin, vbi servo, least abs(1 + T) | at least 0.5 | 0.814 | ff_cold | transistors |

The configuration also holds rows of the project's own, all met in run D. Row cs_vds had
only its lower bound in run D; its upper bound (0.6 V, the plan's) was added after it and
met at the four corners and the four crossings (`signoff sim ... bias`, 0.500 to 0.584 V),
but CI has not run it.

| Row | Limit | Worst | Where |
|---|---|---|---|
| idd_hi_mismatch, supply current, 10 samples at tt, mean + 3 sigma | at most 48 mA | 44.29 mA | tt, 10 samples |
| settled, bias lines within 1 % after power-up | at most 200 ns | 192.0 ns | ff_cold |
| tran_vs_ac, transient against AC gain | at most 0.3 dB | 0.16 dB | ff_cold |
| stress_tran, largest device voltage, -25 dBm tone | at most 1.98 V | 1.36 V | ff_cold |
| stress_full, largest device voltage at +5 dBm out, both ranges | at most 1.98 V | 1.67 V | ff_cold |
| stress_drive, output power of that run | at least 5 dBm | 6.12 dBm | ff_cold |
| vca_excursion, vca moved by a range edge | at most 10 mV | 8.2 mV | tt |
| vba_excursion, vba moved by a range edge | at most 10 mV | 4.8 mV | tt |
| range_settle, vbb settled after a range edge | at most 200 ns | 102 ns | tt |
| bias_current, bias block current | at most 1 mA | 0.937 mA | tt |
| cas_current, cascode-bias current | at most 0.5 mA | 0.274 mA | tt |
| vca_window, cascode gate voltage | 1.4 to 1.6 V | 1.456 to 1.496 V | every corner |
| cs_vds, output CS devices' Vds (upper bound added after run D) | 0.4 to 0.6 V | 0.500 to 0.584 V | every corner |
| core_cm_damping, damping ratio of the drains' common mode | at least 0.02 | 0.038 | ss_cold |
| pkg_quiet_0n5, envelope ratio after a ground kick, 0.5 nH bonds, both ranges | at most 0.5 | 1.9e-3 | ss_cold |
| pkg_quiet_1n0, the same, 1 nH bonds | at most 0.5 | 4.6e-4 | ss_cold |
| pkg_quiet_2n0, the same, 2 nH bonds | at most 0.5 | 1.2e-4 | ss_cold |
| pkg_gain_hi, high-range gain on the 1 nH package | at least 7 dB | 11.04 dB | ss_hot |
| pkg_s11_hi, S11, high range, 1 nH package | at most -10 dB | -11.41 dB | ss_cold |
| pkg_s11_lo, S11, low range, 1 nH package | at most -10 dB | -13.46 dB | ss_hot |
| pkg_k, least K, both ranges, 1 nH package | above 1 | 28.1 | ff_cold |
| pkg_mu, least mu, both ranges, 1 nH package (printed) | none | 1.047 | ss_hot |
| rfgnd_cost, gain lost to a 1 nH bond on rfgnd (printed) | none | -0.17 to 1.07 dB | every corner |

The model also prints the low-range gain (0.54 dB at ss_hot to 5.86 dB at ff_cold), the
gain at 1.71 and 1.89 V, the pair imbalance at the balun from the output units' mismatch
(3 sigma 0.055 to 0.070 dB and 0.06 to 0.10 degrees) and an output noise floor
(estimated from .noise: -155.1 to -153.4 dBm/Hz at rfout, 21 % of it from the
res_high_po resistors). The datasheet (doc/datasheet.md) shows the curves, and its
section "Segmented against plain winding" compares the two windings.

`make p1db`, outside CI, checks the model's P1dB against a transistor power sweep at each
corner (page "Nitrel's P1dB: transistors against the model", doc/p1db.md): +2.95 dBm
(transistors) against +2.44 dBm (model) at ss_hot, +2.85 against +3.12 dBm at ss_cold,
and within 0.52 dB at every corner.

What is not built, and each row not met, is listed in `signoff/pending`; `make check`
prints it. Stretch row p1db_stretch (+5 dBm) is missed at every corner (+2.44 to +4.45
dBm) and gates nothing. The five planted faults (range pin ignored; one tuning MIM at twice
its area, aimed at gain_hi and at p1db; the decoupling left out; one unit finger of side P
wired to side N) each fail their row or check in run D.

Outside CI, `make crossings` (crossings/run.py) runs every bench of the sign-off
configuration and the transistors' P1dB sweep once at each of three further corners that the
specification's ranges allow and that are not corners of the configuration (slow and cold at
1.89 V; fast and hot at 1.71 V; ff_cold with R and C low), and bench late_iref, with iref
arriving 1 us after the supply, at the five corners of the configuration. Each run is one
`signoff sim` at one corner, in its own folder under build/crossings, with the `at` values
of its bench's rows (bench pkg runs once for each bond) and without mismatch samples: a row
with samples is judged there through the row of the same figure and limits, nominal. WORKERS
runs go side by side, one core each. Rows whose corner list names other corners are judged at
the crossings all the same and marked "judged outside its corner list". The script writes the
page "Nitrel at the crossings" (doc/crossings.md): each row's figure against its limit, met
or MISSED; the model's P1dB against the transistors' sweep (within 0.5 dB); each run's wall
and CPU time; the date, commit and command. A run that fails or cannot be read is written as
such, and the exit status is then 1 (2 for a miss). The page now in the tree was written by
an earlier version of the script, which ran each block's shortest bench at four crossings (its
header names that run); it predates the common-mode damper, the raised cascode gate, the
23.3 um tuning MIMs and the fifth corner ss_hot_rch, and the next whole run rewrites it.

## Package

Nitrel is bonded beside the sensor's logic, so every supply and ground pin is assumed to
reach the board through its own bond wire of 1 nH and 0.1 ohm, and the design is also
checked at 0.5 and 2 nH. Neighbouring bonds couple with k = 0.4. The pads are placed in
this order along one edge:

| Position | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|
| Pad | iref | rng | inp | inn | vssi | vsso | vdd | rfgnd | rfout |

vssi and vsso sit side by side, so the output stage's current couples onto the input
stage's ground (M = 0.4 nH at 1 nH). The RF pins (inp, inn, rfout, rfgnd) must be taken to
the board's RF ground as by a ground-signal-ground probe. If rfgnd is bonded like a supply
pin, its 1 nH costs up to 1 dB of gain (bench pkgtone). iref and rng carry no RF current
and are not modelled as bonds.

On chip, the cell nitrel_dec decouples vdd to vsso with 98 pF of MOS capacitance
(forty nfet_01v8 units of 2.45 pF), each unit behind its own 128 ohm res_high_po, so the
array has 3.2 ohm in series. It keeps the output stage's RF current on chip, and its
resistance damps the resonance of the capacitance with the bonds (330 to 650 MHz) to a
Q of about 1. The other capacitors to ground are those of the bias lines (vca 14 pF, the
vbi, vba and vbb filters) on vssi. The substrate between the two ground domains is
estimated at 20 ohm.

In run D (the core extracted, the other blocks schematic, the four corners) the amplifier
stays quiet on this package. After a 5 mA kick into each ground pin, the envelope of
rfout, vdd, vssi, vsso and vca 43 ns later is at most 1.9e-3 of its first value (0.5 nH,
ss_cold), against a bar of 0.5; an oscillation that holds reads about 1. With 1 nH bonds
the high-range gain is 11.04 dB at ss_hot, 0.06 dB under the ideal supply's, S11 is at
most -11.41 dB (high range, ss_cold) and -13.46 dB (low range, ss_hot), K is at least
28.1 (ff_cold) and mu at least 1.047. rfgnd's own bond costs 0.22 dB at tt and 1.07 dB at
ss_hot, and gives up to 0.17 dB back at the cold corners. With the coupling at the top of
its range (k = 0.5) the worst envelope ratio was 0.00092 at ff_cold on the schematic
(`signoff sim signoff/nitrel.toml pkg --corner ff_cold --samples 0 --at kbond=0.5`, before
the core was drawn); that case was not run again.

You can run the package benches at one corner like this:

```
signoff sim signoff/nitrel.toml pkg --corner tt --samples 0     # envelope decay after a ground kick
signoff sim signoff/nitrel.toml pkgsp --corner tt --samples 0   # gain, S11, K and mu with 1 nH bonds
signoff sim signoff/nitrel.toml pkgtone --corner tt --samples 0 # gain lost to rfgnd's bond
```

## Drawn output core

`layout/nitrel_out.tcl` draws nitrel_out with the kit's Magic generators; `make layout`
writes build/layout/nitrel_out.gds and the computed wiring resistances (build/layout/wires.txt).
The core measures 206 x 113 um (doc/nitrel_out_layout.png, generated by
layout/plot_layout.py).

![nitrel_out layout](doc/nitrel_out_layout.png)

Its array is 4 rows of 54 unit stacks, each a CS finger under its cascode finger (W 4 um,
L 0.15 um), with two dummy columns at each end. Side P and side N alternate in a
checkerboard mirrored about the vertical axis, and the odd columns are mirrored so that no
drain sits beside the other side's cascode source. Segment A's 27 units a side are spread
among B's 73, so each group's centroid lies within 0.06 column of the centre. Each row has
its vss band, its outp and outn bands and a substrate tie, one metal-4 plane takes vss, and
a guard ring ties the substrate. The anti-parallel tuning MIMs (23.5 um) sit above the array,
each the mirror of the other. The coupling MIMs (A 28 um, B four 23 um units) and the
gate-bias resistors sit beside it. The script computes the wiring's series resistance from
the drawn geometry: 0.039 and 0.036 ohm at each tuning MIM's top and bottom plate,
0.039 ohm of source strap a side, and 0.32 and 0.31 ohm of drain strap (P, N).

In run D, `signoff run signoff/nitrel_out.toml` ends SIGNOFF PASS: DRC (the kit's KLayout
deck and Magic's full rules), netgen LVS and capacitance extraction pass, and the layout
fault (one unit finger of side P wired to side N) fails lvs. High-range gain at 4.5 GHz:

| Corner | Schematic as drawn | Extracted | With the wiring resistances (bench wires) |
|---|---|---|---|
| tt | 15.09 dB | 14.02 dB | 13.89 dB (-0.14 dB) |
| ss_hot | 10.65 dB | 11.10 dB | 10.98 dB (-0.12 dB) |
| ss_cold | 17.05 dB | 14.07 dB | 13.94 dB (-0.13 dB) |
| ff_cold | 18.89 dB | 16.16 dB | 16.01 dB (-0.15 dB) |

The schematic column is from `signoff sim signoff/nitrel.toml sp --corner tt,ss_hot,ss_cold,ff_cold
--samples 0 --schematic` on the same tree. The drawn core adds about 0.3 pF across the
tank and about 0.15 to 0.2 pF on each output gate, which loads the input stage. The tuning
MIMs were cut from 25 to 23.5 um to place the extracted tank between the cap corners, so
the schematic without the drawn capacitance resonates above 4.5 GHz, most at ss_hot
(MIMs low). Extraction costs 1.07 dB at tt against the 0.5 dB of the budget; the gate
loading, about 1.3 dB when it was measured on the first drawn core, is not mended (Nitrel
design failures, "Extraction detunes the output tank and loads the input stage").

## Commands

```
make sim        # the whole amplifier at tt: S-parameters, the tone transient, supply current
make layout     # the drawn output core: build/layout/nitrel_out.gds and wires.txt
make check      # the tests, the layout, then signoff run on every configuration in signoff/
make crossings  # outside CI: every bench at the crossing corners, late_iref at the five corners; rewrites doc/crossings.md
make layout-png # doc/nitrel_out_layout.png, with a Python that has the klayout module
make touchstone # build/touchstone/: S-parameters per range and corner for system simulation
make p1db       # outside CI: transistor power sweeps against the model's P1dB; see doc/p1db.md
make plots RUN="run D"  # the datasheet's plots and results table from a sign-off run's folder
```

`.ci/run` installs what CI needs and calls `make check`. It needs no HOME.

## Tools

- `signoff`, the sign-off command, which the project needs and does not contain. Read
  `signoff help`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that every failure is on the pending list.
- ngspice 45, on PATH.
- Magic, on PATH, for `make layout` (with the kit's magicrc); the PNG of the layout is
  rendered with a Python that has the klayout module ($PYTHON_EXE here).
- The SKY130 kit at `$PDK_ROOT/sky130A` (nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po).
- Python 3.11 with venv. `make` installs the packages of `requirements.txt` (numpy, scipy,
  scikit-rf, matplotlib, pillow, pytest) into `build/venv`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V, also the balun's centre tap |
| vssi | supply | ground of the input pair and the bias lines |
| vsso | supply | ground of the output pair and of the supply decoupling |
| inp, inn | input | differential RF input, 100 ohm |
| rfout | output | single-ended RF output into 50 ohm |
| rfgnd | supply | return of the balun's secondary, the RF reference beside rfout |
| iref | input | 100 uA reference current into the pin |
| rng | input | static range select: vdd for the high range, 0 V for the low range |

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top `nitrel.sp` |
| layout/ | the Magic script of the drawn output core, and the script of its PNG |
| balun/ | the segmented and plain balun models |
| benches/ | ngspice decks and their post-processing scripts; a command bench's decks sit beside its script (model.py runs model_*.sp, balun.py balun_*_z.sp, p1db.py p1db.sp, silicon.py silicon.sp) |
| measure/ | the measurement code (mixed-mode S-parameters, Rollett K and mu, transient gain, loop gain by Tian's method, settling, device stress, envelope decay after a kick, damping of a resonance, Touchstone writing) |
| model/ | the Python model of the amplifier, the balun's minimum insertion loss and the Z-parameter extraction of k and Q |
| touchstone/ | the script of `make touchstone` |
| p1db/ | the configuration and script of `make p1db` (outside CI) |
| tests/ | pytest tests of the measurement code and of bench wires' netlist edit; `tests/cases` holds the networks they use, `tests/faults` the planted bugs |
| crossings/ | the configuration of the crossing corners and the script that writes the crossings page |
| signoff/ | the configurations (the amplifier, and the drawn core), the locked limits and the pending list |
| doc/ | the datasheet and its plot script, the design review, the design failures, the crossings page, the P1dB check and the PNGs |

## Design notes

The blocks follow the plan, with these changes, each found in simulation and recorded in
`doc/failures.md`:

- nitrel_bias has three ports more than planned: vca (the output replica's cascode gate),
  and so and sg, the vbi servo's output and the replica's gate line, which the top joins.
  The loop bench opens the servo there.
- The vbi servo is a two-stage amplifier, so the input gates' start-up charge does not
  slew on a 40 uA tail.
- vca is the Vgs of a long nfet_01v8 (L = 1.5 um) times a ratio of two res_high_po
  strings (6 to 9 units), not a replica stack: it has no term in vdd or in the poly
  corner, and it holds the output CS devices at 0.50 to 0.58 V of Vds, which P1dB
  needs. The input pair uses L = 0.18 um. Both keep supply_gain under 0.6 dB at ff_cold.
- vbb has its own replica, shunted to ground in the low range, so a range edge does not
  disturb vba.
- The balun's secondary returns through its own pin rfgnd, and the grounds are split
  (vssi, vsso) with damped decoupling (nitrel_dec) on vsso: with one vss behind a 1 nH
  bond the first build oscillated in common mode at about 1.7 GHz.
- The output replicas carry 155 uA, not 170 uA, and the PMOS mirror's diode is twice as
  large, so the supply current's mean + 3 sigma over mismatch stays under 48 mA.
- The shunt feedback resistor is 166 ohm, not 185 ohm, for S11 at ss, 85 C with R and C
  high, and the tuning MIMs are 23.5 um, not 25 um, for the drawn core's extra 0.3 pF
  and to share the tank's detuning between the cap corners.
- A common-mode damper sits at the drains in the top: an 8 um MIM from each drain to one
  node, and res_high_po from there to vsso. The drains' common mode rings near 26 GHz
  with the balun halves' leakage inductance; the first drawn core oscillated there, and
  the mirrored core had a damping ratio of only 0.010 (bench corecm).
