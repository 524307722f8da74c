# Nitrel

Nitrel is a 4.5 GHz differential driver amplifier IP for the SKY130 process, made for the
transmit path of a UWB ranging sensor. It takes a 100 ohm differential input, drives a 50 ohm
single-ended load through a 1:1 transformer balun, and has two output ranges 10 dB apart,
selected by a static pin. Four more static pins (trim3 to trim0) set a tuning trim of the
output tank, so the part is centred on UWB channel 3 at test; at its default code (1000) it
meets its specification untrimmed. It runs from the sensor's 1.71 to 1.89 V supply from
-40 to 85 C.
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
            fp/fn = gp/gn  ^ vbi            ^ vba  ^ vbb  ^ vca   (A+B, Ctune,
            (vssi)         |                |      |      |        trim units)  (vsso)
 iref -->[ nitrel_bias ]---+----------------+      |      |        ^ tg3..tg0, tb3..tb0
 rng  -->  mirrors, vbi servo, replicas -----------+      |        |
 trim3..0 -> trim drivers, vmid -------------------|------|--------+
              |                                           |      vbb = vba level if rng = 1, 0 V if rng = 0
              +-- icas -->[ nitrel_cas ]-- vca (MIM-decoupled, always on)

 vdd --[ nitrel_dec ]-- vsso      damped on-chip decoupling of the output stage
```

The input pair and the bias blocks return through vssi, the output pair and the
decoupling through vsso, and the balun's secondary through rfgnd.

## Results

Every figure below is from run I: `.ci/run` in a clean clone with an empty HOME on
2026-12-26 (ngspice 45 with the kit's models, commit 6fd4453), at the five corners of the
configuration (tt: 1.8 V, 27 C; ss_hot: 1.71 V, 85 C, R and C low; ss_cold: 1.71 V, -40 C,
R and C high; ff_cold: 1.89 V, -40 C, R and C high; ss_hot_rch: 1.71 V, 85 C, R and C
high), with ten fixed-seed mismatch samples where a row asks for them and the tuning trim
at its default code 1000. The output core nitrel_out is drawn and simulated extracted
(capacitance only); the other blocks are simulated from their schematics, with estimated
wire loads. Rows p1db, model_gain and the two winding gains come from the Python model,
whose block runs use the same netlists at the same corner; il_seg and il_plain come from
the balun's closed form. The sign-off command writes the whole table to
`build/signoff/nitrel/spec/table.md` (and `build/signoff/nitrel_out/spec/table.md` for the
drawn core). It labels every row of this configuration "on the schematic", because some
blocks are schematic, even where the core is extracted. The datasheet (doc/datasheet.md)
holds every row, the figures at each corner and the curves. `signoff/nitrel.toml` ended
SIGNOFF OPEN, its one open item the package fault (below, and in signoff/pending), and
`signoff/nitrel_out.toml` SIGNOFF PASS; `.ci/run` took 25 min 7 s of wall time on 8 cores,
`make sim` included (CPU per bench: page "Nitrel: CPU per bench", doc/cpu.md). Run H, the
same check on commit 1728524 with the trim's first search rule and `make sim` run before
`make check`, took 30 min 48 s.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| gain_hi, high-range gain at 4.5 GHz | at least 7 dB | 10.79 dB | ss_hot | transistors |
| gain_hi_mismatch, the same, 10 mismatch samples at ss_hot | at least 7 dB | 10.42 dB | ss_hot, sample 5 | transistors |
| gain_step, high minus low range | 8.5 to 11.5 dB | 10.59 to 10.78 dB | every corner | transistors |
| gain_step_mismatch, the same, 10 mismatch samples at tt | 8.5 to 11.5 dB | 10.21 to 10.81 dB | 10 samples | transistors |
| s11_hi, input reflection, high range | at most -10 dB | -11.88 dB | ss_hot_rch | transistors |
| s11_lo, input reflection, low range | at most -10 dB | -13.36 dB | ss_hot_rch | transistors |
| supply_gain, gain change over 1.71 to 1.89 V | at most 0.6 dB | 0.47 dB | ff_cold | transistors |
| k_hi, least Rollett K, 0.1 to 20 GHz, high range | above 1 | 32.0 | ff_cold | transistors |
| k_lo, least Rollett K, low range | above 1 | 85.6 | ff_cold | transistors |
| p1db, output 1 dB compression, high range | at least +2 dBm | +2.21 dBm | ss_hot_rch | model |
| p1db_stretch, the same (stretch) | at least +5 dBm | +2.21 dBm, missed | ss_hot_rch | model |
| idd_hi, high-range supply current | at most 48 mA at tt | 43.23 mA | tt | transistors |
| model_gain, model against the transistors, high-range gain | at most 0.5 dB | 0.24 dB | ff_cold | model and transistors |
| il_seg, minimum insertion loss, segmented balun | 1.115 to 1.125 dB | 1.1161 dB | no corner | closed form |
| il_plain, minimum insertion loss, plain winding | 1.555 to 1.565 dB | 1.5614 dB | no corner | closed form |
| function, transient gain from power-up | at least 7 dB | 10.79 dB | ss_hot | transistors |
| function_modes, gain after a range round trip | at least 7 dB | 13.88 dB | tt | transistors |
| loop_margin, input pair, least abs(1 + T) | at least 0.5 | 0.900 | ff_cold | transistors |
| servo_margin, vbi servo, least abs(1 + T) | at least 0.5 | 0.817 | ff_cold | transistors |

The configuration also holds rows of the project's own (the trim's are in section "Tuning
trim" below):

| Row | Limit | Worst | Where |
|---|---|---|---|
| idd_hi_mismatch, supply current, 10 samples at tt, mean + 3 sigma | at most 48 mA | 46.22 mA | tt, 10 samples |
| settled, bias lines within 1 % after power-up | at most 200 ns | 179.1 ns | ss_hot_rch |
| tran_vs_ac, transient against AC gain | at most 0.3 dB | 0.19 dB | ff_cold |
| stress_tran, largest \|Vds\|, \|Vgs\|, \|Vgd\| of an output device or trim switch, -25 dBm tone | at most 1.95 V | 1.88 V | ff_cold |
| stress_full, the same at +5 dBm out or more, both ranges | at most 1.95 V | 1.90 V | ff_cold |
| stress_drive, output power of that run | at least 5 dBm | 6.98 dBm | ff_cold |
| stress_drain_junction_tran / _full, largest Vdb | at most 3.9 V | 1.97 / 2.41 V | ff_cold |
| stress_source_junction_tran / _full, largest Vsb | at most 1.95 V | 1.23 / 1.23 V | ff_cold |
| stress_forward_tran / _full, largest forward junction bias | at most 0.3 V | 0.0004 / 0.047 V | ss_hot / ff_cold |
| stress_full_trim0 and the junction rows with the trim at 0000, full drive | 1.95, 3.9, 1.95, 0.3 V | 1.81, 2.53, 1.40, 0 V | ff_cold |
| stress_drive_trim0, output power of that run | at least 5 dBm | 8.45 dBm | ff_cold |
| vca_excursion, vca moved by a range edge | at most 10 mV | 7.3 mV | tt |
| vba_excursion, vba moved by a range edge | at most 10 mV | 4.3 mV | tt |
| range_settle, vbb settled after a range edge | at most 200 ns | 104 ns | tt |
| bias_current, bias block current | at most 1 mA | 0.968 mA | tt |
| cas_current, cascode-bias current | at most 0.5 mA | 0.271 mA | tt |
| vca_window, cascode gate voltage | 1.4 to 1.6 V | 1.450 to 1.500 V | every corner |
| cs_vds, output CS devices' Vds | 0.4 to 0.6 V | 0.501 to 0.582 V | every corner |
| cas_source_headroom, xmpc's Vds - Vdsat (icas's source) | at least 0.1 V | 0.114 V | ss_hot_rch |
| core_cm_damping, damping ratio of the drains' common mode | at least 0.02 | 0.054 | ss_hot_rch |
| pkg_quiet_0n5, envelope ratio after a ground kick, 0.5 nH bonds, both ranges | at most 0.5 | 3.5e-3 | ss_hot_rch |
| pkg_quiet_1n0, the same, 1 nH bonds | at most 0.5 | 8.6e-4 | ss_cold |
| pkg_quiet_2n0, the same, 2 nH bonds | at most 0.5 | 2.3e-4 | ss_hot_rch |
| pkg_gain_hi, high-range gain on the 1 nH package | at least 7 dB | 10.74 dB | ss_hot |
| pkg_s11_hi, pkg_s11_lo, S11 on the 1 nH package | at most -10 dB | -11.86, -13.35 dB | ss_hot_rch |
| pkg_k, least K, both ranges, 1 nH package | above 1 | 32.4 | ff_cold |
| silicon_gain_hi, gain with the MIMs' plate double count taken out | at least 7 dB | 10.41 dB | ss_hot |
| silicon_s11_hi, silicon_s11_lo, the same for S11 | at most -10 dB | -11.89, -13.38 dB | ss_hot_rch |
| silicon_gain_step, the same for the range step | 8.5 to 11.5 dB | 10.58 to 10.80 dB | every corner |

The on trim switch holds the full supply from gate to channel, so rows stress_tran and
stress_full read the supply plus its sides' small swing (1.90 V at 1.89 V); the output
devices' largest |Vds| is 1.70 V. The pkg_quiet rows run at ff_cold, ss_cold and
ss_hot_rch, where the package's stability binds (the most gain, and the least decay); the
stress rows at full drive and the range round trip run at one corner each, with their
reasons in signoff/nitrel.toml. Printed rows gate nothing: the low-range current is 20.79
to 21.28 mA (high range 40.83 to 43.23 mA) over the corners; S22 at 4.5 GHz is -7.07 dB at
worst (ss_hot, where the tank sits highest at the default code) and -19.18 dB at tt; the
reverse isolation is -51.6 dB or better; the group delay is 0.29 to 0.34 ns at 4.5 GHz and
0.20 to 0.37 ns over UWB channel 3. Bench silicon puts the silicon tank's gain peak at
4.51 GHz at tt (4.29 to 4.74 GHz over the corners) at the default code; the trim centres it
on the channel (section "Tuning trim").

`make p1db`, outside CI, checks the model's P1dB against a transistor power sweep at each
corner (page "Nitrel's P1dB: transistors against the model", doc/p1db.md, run of
2026-12-26 on commit 6fd4453). The sweep steps the drive up by 1 dB every 44 ns, and its
steps end before the input stage's bias has settled under drive, so its figures are not
steady-state P1dB figures; a tone held to steady state was not measured. The model's
figures agree with the stepped sweep within 0.40 dB at every corner. At ss_hot_rch the
stepped sweep reads +1.81 dBm against the model's +2.21 dBm, which row p1db holds against
the specification's +2 dBm. The sweep is read on the command's extraction, which counts
the MIMs' plates twice and so sets the tank low there; bench silicon's model, on the
extracted core with that double count taken out, gives +2.70 dBm at ss_hot_rch and the
least in silicon, +2.60 dBm, at ss_hot (`signoff sim` of bench silicon at those two
corners, 2026-12-26, commit 4b7bce6). Before the trim the stepped sweep gave +2.22 dBm
there (2026-12-25, commit ac115ab): the on trim switch's 0.27 dB at the default code is
most of the difference. The transistors' steady-state P1dB at ss_hot_rch, not measured, is
listed in signoff/pending.

What is not built, and each item not met, is listed in `signoff/pending`; `make check`
prints it. It holds the package fault (with the decoupling left out the amplifier stays
quiet on its package, so row pkg_quiet_2n0 does not fail; two more package fixes undone
were tried, and no design is made weaker for a fault), two misses at the crossings, and the
drawn blocks and the whole amplifier placed as one, which later steps build. Stretch row
p1db_stretch (+5 dBm) is missed at four corners (+2.21 to +5.42 dBm) and gates nothing.
The other planted faults (range pin ignored; one tuning MIM at twice its area, aimed at
gain_hi and at p1db; the trim's MSB and LSB swapped; the off trim units' bias on vss; one
unit finger of side P wired to side N) each fail their row or check in run I.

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
page "Nitrel at the crossings" (doc/crossings.md). Its run of 2026-12-25 (commit bd462e3,
the circuit before the tuning trim; 56 runs, 36 min on 4 workers; it was not run again
with the trim, whose bench and rows it therefore lacks) met every row except two, both listed in
signoff/pending: at x_ff_hot_lv the stress bench's drive gives +4.10 dBm, under row
stress_drive's +5 dBm (a row whose corner is ff_cold), and the model's P1dB (+3.72 dBm)
is 0.55 dB under the transistors' (+4.27 dBm), against the plan's 0.5 dB. With iref 1 us
late, the bias lines settled in 155 to 180 ns and the gain was 10.9 dB or more at the five
corners.

## Package

Nitrel is bonded beside the sensor's logic, so every supply and ground pin is assumed to
reach the board through its own bond wire of 1 nH and 0.1 ohm, and the design is also
checked at 0.5 and 2 nH. Neighbouring bonds couple with k = 0.4. The pads are placed in
this order along one edge:

| Position | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Pad | trim3 | trim2 | trim1 | trim0 | iref | rng | inp | inn | vssi | vsso | vdd | rfgnd | rfout |

vssi and vsso sit side by side, so the output stage's current couples onto the input
stage's ground (M = 0.4 nH at 1 nH). The RF pins (inp, inn, rfout, rfgnd) must be taken to
the board's RF ground as by a ground-signal-ground probe. If rfgnd is bonded like a supply
pin, its 1 nH costs up to 1.2 dB of gain (`make pkgtone`). iref, rng and the trim pins carry
no RF current and are not modelled as bonds.

On chip, the cell nitrel_dec decouples vdd to vsso with 98 pF of MOS capacitance
(forty nfet_01v8 units of 2.45 pF), each unit behind its own 128 ohm res_high_po, so the
array has 3.2 ohm in series. It keeps the output stage's RF current on chip, and its
resistance damps the resonance of the capacitance with the bonds (330 to 650 MHz) to a
Q of about 1. The other capacitors to ground are those of the bias lines (vca 14 pF, the
vbi, vba and vbb filters) on vssi. The substrate between the two ground domains is
estimated at 20 ohm.

In run I (the core extracted with the trim, the other blocks schematic, the trim at its
default code) the amplifier stays quiet on this package. After a 5 mA kick into each
ground pin, the envelope of rfout, vdd, vssi, vsso and vca 43 ns later is at most 3.5e-3 of
its first value (0.5 nH, ss_hot_rch), against a bar of 0.5; an oscillation that holds reads
about 1. These rows run at ff_cold, ss_cold and ss_hot_rch. With 1 nH bonds the high-range
gain is 10.74 dB at ss_hot, 0.05 dB under the ideal supply's, S11 is at most -11.86 dB
(high range) and -13.35 dB (low range), both at ss_hot_rch, K is at least 32.4 (ff_cold)
and mu at least 1.047. rfgnd's own bond costs 0.39 dB at tt and 1.22 dB at ss_hot, and
gives up to 0.16 dB back at the cold corners and at ss_hot_rch (page "Nitrel: gain lost to
rfgnd's bond", `make pkgtone`, 2026-12-25, commit 62b3773, before the trim; not run again
with it). The amplifier also stays quiet with the decoupling left out, with vssi and vsso
joined, or with the drains' damper's resistor left out (envelope ratio 0.05 at most; scratch
copies, 2026-12-25): the planted package fault therefore does not fail its row, and it is
listed in signoff/pending. With the coupling at the top of its range (k = 0.5) the worst
envelope ratio was 0.00092 at ff_cold on the schematic (`signoff sim signoff/nitrel.toml
pkg --corner ff_cold --samples 0 --at kbond=0.5`, before the core was drawn); that case was
not run again.

You can run the package benches at one corner like this, after `make venv` and with
`build/venv/bin` first on PATH (post scripts and command benches run `python3` from PATH):

```
signoff sim signoff/nitrel.toml pkg --corner tt --samples 0 --at lbond=2n  # envelope decay after a ground kick, 2 nH bonds (the deck's default is 1 nH)
signoff sim signoff/nitrel.toml pkgsp --corner tt --samples 0   # gain, S11, K and mu with 1 nH bonds
make pkgtone                                                    # gain lost to rfgnd's bond, five corners (package/nitrel_pkgtone.toml)
```

## Drawn output core

`layout/nitrel_out.tcl` draws nitrel_out with the kit's Magic generators; `make layout`
writes build/layout/nitrel_out.gds and the computed wiring resistances (build/layout/wires.txt).
The core measures 206 x 196 um (doc/nitrel_out_layout.png, generated by
layout/plot_layout.py).

![nitrel_out layout](doc/nitrel_out_layout.png)

Its array is 4 rows of 54 unit stacks, each a CS finger under its cascode finger (W 4 um,
L 0.15 um), with two dummy columns at each end. Side P and side N alternate in a
checkerboard mirrored about the vertical axis, and the odd columns are mirrored so that no
drain sits beside the other side's cascode source. Segment A's 27 units a side are spread
among B's 73, so each group's centroid lies within 0.06 column of the centre. Each row has
its vss band, its outp and outn bands and a substrate tie, one metal-4 plane takes vss, and
a guard ring ties the substrate. The anti-parallel tuning MIMs (18.55 um) sit above the
array, each the mirror of the other, and the four trim units above them, unit 3 lowest:
each unit's MIMs stand on the outp and outn straps as mirror images (unit 3 a stack of two
of unit 2's a side), and its switch straddles the axis as two mirrored halves in rows of
7 or 14 fingers of 5 um, with substrate ties beside every row; the gate and side-bias lines
(tg3 to tg0, tb3 to tb0) leave at the top edge beside the axis. The coupling MIMs (A 28 um,
B four 23 um units) and the gate-bias resistors sit beside the array. The script computes
the wiring's series resistance from the drawn geometry: 0.049 and 0.045 ohm at each tuning
MIM's top and bottom plate, 0.039 ohm of source strap a side, 0.31 and 0.30 ohm of drain
strap (P, N), and 0.26, 0.22, 0.18 and 0.08 ohm from the strap to trim units 0 to 3's
bottom plates a side.

In run I, `signoff run signoff/nitrel_out.toml` ends SIGNOFF PASS: DRC (the kit's KLayout
deck and Magic's full rules), netgen LVS and capacitance extraction pass, and the layout
fault (one unit finger of side P wired to side N) fails lvs. High-range gain at 4.5 GHz,
trim at its default code:

| Corner | Schematic as drawn | Extracted | With the wiring resistances (bench wires) | Extracted, the MIMs' plate double count taken out (bench silicon) |
|---|---|---|---|---|
| tt | 14.13 dB | 13.91 dB | 13.78 dB (-0.13 dB) | 13.97 dB |
| ss_hot | 9.70 dB | 10.79 dB | 10.69 dB (-0.11 dB) | 10.41 dB |
| ss_cold | 16.62 dB | 14.22 dB | 14.09 dB (-0.13 dB) | 14.70 dB |
| ff_cold | 18.43 dB | 16.38 dB | 16.24 dB (-0.14 dB) | 16.82 dB |
| ss_hot_rch | 13.98 dB | 11.44 dB | 11.32 dB (-0.12 dB) | 11.92 dB |

The schematic column is from `signoff sim signoff/nitrel.toml sp --corner
tt,ss_hot,ss_cold,ff_cold,ss_hot_rch --samples 0 --schematic` on commit 1728524, whose
circuits run I's commit keeps (only comments changed). The drawn core adds about 0.4 pF across the tank (of which about 0.26 pF is the
kit's double count of the MIMs' plates, 60 fF at the tuning MIMs and 200 fF at the trim
units' MIMs, and about 0.9 fF a finger lies between the switches' side nodes) and about
0.15 to 0.2 pF on each output gate, which loads the input stage. Bench silicon takes the
double count out (Nitrel design failures, "The extraction counts each MIM's plates twice").
The gate loading, about 1.3 dB when it was measured on the first drawn core, is not mended
(Nitrel design failures, "Extraction detunes the output tank and loads the input stage").

## Tuning trim

The tank is a fixed anti-parallel pair of MIMs and four binary-weighted switched units,
each two MIMs joined at the tank's virtual ground by an nfet_01v8 switch (cells/nitrel_out.sp
gives the sizes and their reasons). Pins trim3 to trim0 set the code, trim3 the most
significant bit; a higher code adds capacitance and lowers the tank. The drivers in
nitrel_bias turn each pin into the switch's gate line and its sides' bias line: the sides
sit at vsso when the unit is on and at vmid, half the supply, when it is off, so that an off
switch's sides stay above ground and within 1.95 V of its gate at full swing. The default
code is 1000, tied in every bench's top, and every row of the specification is met there
untrimmed. The code that centres a part on UWB channel 3 is set at test from the output
match and the gain across the channel.

Command bench trim (benches/trim.py, decks benches/trim_*.sp) runs the whole amplifier's
S-parameters across channel 3 at all sixteen codes at each corner, picks the code by the
channel figures (among the codes with S22 at most -10 dB at 4492.8 MHz and -5 dB across
the channel, ripple at most 1.5 dB and least gain at least 9 dB, the one with the most room
to the tightest of these, S22 first on a tie), and reads the tank's capacitance at each code
and the on switch's loss at the default code. Bench silicon runs the same search on the
silicon-corrected core. In run I, on the command's extraction:

| Figure | Limit | Worst | Where |
|---|---|---|---|
| trim_ripple, gain ripple over the channel at the picked code | at most 1.5 dB | 1.22 dB | tt |
| trim_gain_min, least gain over the channel | at least 9 dB | 9.77 dB | ss_hot |
| trim_s22_centre, S22 at 4492.8 MHz | at most -10 dB | -14.31 dB | ss_hot_rch |
| trim_s22_channel, worst S22 over the channel | at most -5 dB | -5.13 dB | ss_hot_rch |
| trim_reach_down, trim_reach_up, tank capacitance from code 1000 to 0000 and to 1111 | at least 225 fF | 386, 332 fF | ss_hot |
| trim_step_min, trim_step_max, step between neighbouring codes | 10 to 80 fF | 45.5 to 69.2 fF | ss_hot, ff_cold |
| trim_loss, the on switch's loss at the default code | at most 0.3 dB | 0.27 dB | ss_hot_rch |
| silicon_trim_ripple, _gain_min, _s22_centre, _s22_channel, the same on the silicon-corrected core | as above | 1.34, 9.84, -15.69, -5.47 dB | ss_hot_rch, ss_hot, tt, tt |
| trim_off_bias_low, trim_off_bias_high, the off units' side bias (bench bias) | 0.6 to 1.4 V | 0.93 to 1.13 V | ss_hot, ff_cold |

The picked code runs from 0011 (ss_cold, ss_hot_rch) to 1101 (ss_hot) on the extraction and
from 0101 to 1111 (ss_hot) on the silicon-corrected core, where the tank sits about 70 fF
lower; at ss_hot in silicon the trim has no step left. At the default code the channel's
worst S22 reads -3.0 dB at ss_hot and the ripple up to 3.3 dB (ss_hot_rch); the trim is
what brings them within their budgets. Only one to three codes meet every budget at a
corner: over the channel S22 and the ripple pull opposite ways as the tank moves (a tank
centred on the channel leaves S22 near -5.3 dB at its low edge, as the plan's review
foresaw), so the search takes the code with the most room to the tightest budget, here
0.13 dB at worst (S22 over the channel at ss_hot_rch). The off units' side nodes are lifted
at power-up through their MIMs and settle to vmid with a time constant near 0.3 us (vmid's
92 kohm charging about 2.4 pF); above vmid they only hold the off switches further off.
The datasheet's section "Tuning trim" has the figures at every corner.

## Commands

```
make sim        # first command on a fresh clone: builds the layout, then the whole amplifier at tt
                # without mismatch samples (S-parameters, the tone transient, supply current),
                # a line as each bench starts and ends, then each bench's table
make layout     # the drawn output core: build/layout/nitrel_out.gds and wires.txt
make test       # the tests of the measurement, model and document code
make check      # the tests, the layout, then signoff run on every configuration in signoff/
make crossings  # outside CI: every bench at the crossing corners, late_iref at the five corners; rewrites doc/crossings.md
make p1db       # outside CI: transistor power sweeps against the model's P1dB at five corners; rewrites doc/p1db.md
make pkgtone    # outside CI: gain lost to a 1 nH bond on rfgnd at five corners; rewrites doc/pkgtone.md
make layout-png # doc/nitrel_out_layout.png, with a Python that has the klayout module
make touchstone # build/touchstone/: S-parameters per range and corner for system simulation
make plots RUN="run I"  # the datasheet's plots and results table from a sign-off run's folder
make cpu RUN="run I"    # doc/cpu.md: each bench's run times from a sign-off run's folders
```

`.ci/run` installs what CI needs, runs `make sim` in a fresh clone of its own (under
build/, as a newcomer's clone would run it) beside `make check`, prints make sim's log
after make check's, fails if either fails, and prints its own wall time at the end. It
needs no HOME.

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
| trim3 to trim0 | input | static tuning trim code, trim3 the most significant bit: vdd for 1, 0 V for 0; 1000 by default |

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top `nitrel.sp` |
| layout/ | the Magic script of the drawn output core, the script of its PNG, and `mim_excess.py` (each MIM's plate-to-plate excess in the kit's extraction, from the technology file's figures) |
| package/ | the configuration of `make pkgtone` (outside CI) |
| balun/ | the segmented and plain balun models |
| benches/ | ngspice decks and their post-processing scripts; a command bench's decks sit beside its script (model.py runs model_*.sp, balun.py balun_*_z.sp, p1db.py p1db.sp, silicon.py silicon.sp, trim.py trim_*.sp) |
| measure/ | the measurement code (mixed-mode S-parameters, Rollett K and mu, transient gain, loop gain by Tian's method, settling, device stress, envelope decay after a kick, damping of a resonance, the trim's channel figures and code pick, Touchstone writing) |
| model/ | the Python model of the amplifier, the balun's minimum insertion loss and the Z-parameter extraction of k and Q |
| touchstone/ | the script of `make touchstone` |
| p1db/ | the configuration and script of `make p1db` (outside CI) |
| tests/ | pytest tests of the measurement code, the post scripts, the model, bench wires' and bench silicon's netlist edits, the MIM excess (lone MIMs extracted with Magic), the crossings script and the datasheet script; `tests/cases` holds the inputs they use, `tests/faults` the planted bugs; `tests/slips.py`, run by hand, plants slips in copies and writes `tests/slips.md` |
| crossings/ | the configuration of the crossing corners and the script that writes the crossings page |
| signoff/ | the configurations (the amplifier, and the drawn core), the locked limits and the pending list |
| doc/ | the datasheet and its plot script, the design review, the design failures, the crossings page, the P1dB check, the rfgnd bond page, the CPU table of the benches and the PNGs |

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
- The output replicas carry 150 uA, not 170 uA, and the PMOS mirror's diode is twice as
  large, so the supply current's mean + 3 sigma over mismatch stays under 48 mA.
- The input pair has 60 fingers (6 mA a side) on 160 ohm loads, not 48 on 200 ohm, so
  that it compresses less at P1dB at ss, 85 C, 1.71 V with R and C high (corner
  ss_hot_rch); the shunt feedback resistor is 146 ohm, not 185 ohm, and 1.75 kohm of
  res_high_po across the input pins pulls the input there towards 100 ohm, for S11.
- The tank is a fixed anti-parallel pair of 18.55 um MIMs and four binary-weighted
  switched units (least unit two 8.65 um MIMs of 155 fF joined by 70 um of nfet_01v8
  switch; unit 3 two of unit 2's MIMs a side). Each switch sits at the tank's virtual
  ground, its sides biased through 20 kohm to vsso when on and to vmid, half the supply,
  when off, so an off switch's sides never swing below ground. The drivers (two inverters,
  a transmission gate and a pull-down a bit) and vmid's 370 kohm divider are in
  nitrel_bias. The fixed pair is sized so that P1dB holds at both slow hot corners at the
  default code, switch loss included; the units so that the trim reaches the channel's
  tank at ss_hot in silicon and at the cold corners (Nitrel design failures, "The first
  trim units did not span the tank's spread").
- icas comes from its own low-density PMOS pair, not from the block's mirror, so its
  source stays out of triode at 1.71 V (row cas_source_headroom).
- A common-mode damper sits at the drains in the top: an 8 um MIM from each drain to one
  node, and res_high_po from there to vsso. The drains' common mode rings near 26 GHz
  with the balun halves' leakage inductance; the first drawn core oscillated there, and
  the mirrored core had a damping ratio of only 0.010 (bench corecm).
