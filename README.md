# Nitrel

Nitrel is a 4.5 GHz differential driver amplifier IP for the SKY130 process, made for the
transmit path of a UWB ranging sensor. It takes a 100 ohm differential input, drives a 50 ohm
single-ended load through a 1:1 transformer balun, and has two output ranges 10 dB apart,
selected by a static pin. It runs from the sensor's 1.71 to 1.89 V supply from -40 to 85 C.
Its balun is the segmented winding of "On-Chip RF Transformer Performance Improvement
Technique": the wide windings are split into three parallel interleaved segments, which
raises the coupling coefficient to 0.72 while Q falls only slightly (sections "On-Chip
Transformer Performance Improvement Techniques" and "Simulation Results"). The balun is a lumped coupled-inductor model outside the drawn core.

```
                 vdd                                   vdd (balun centre tap)
                  |                                       |
 inp --||--+--[ nitrel_inp ]--dp--+--||-- A gates --[ nitrel_out ]--outp--+ balun_seg +--rfout-- 50 ohm
 inn --||--+  CS pair, Rf     dn--+--||-- B gates    cascode CS  --outn--+ (lumped)  +--vss
            fp/fn = gp/gn  ^ vbi            ^ vba  ^ vbb  ^ vca   (A+B, Ctune)
                           |                |      |      |
 iref -->[ nitrel_bias ]---+----------------+      |      |
 rng  -->  mirrors, vbi servo, replicas -----------+      |      vbb = vba level if rng = 1, 0 V if rng = 0
              |                                           |
              +-- icas -->[ nitrel_cas ]-- vca (MIM-decoupled, always on)
```

## Results

Every figure below is from the schematic (no block is drawn yet), from run B:
`signoff run signoff/nitrel.toml -j 2` on 2026-12-25, ngspice 45 with the kit's models, at
the four corners of the configuration (tt: 1.8 V, 27 C; ss_hot: 1.71 V, 85 C, R and C low;
Every figure in this table is from the schematic, from run A, made before the output core
was drawn:
`signoff run signoff/nitrel.toml` on 2026-12-25, ngspice 45 with the kit's models, at the
four corners of the configuration (tt: 1.8 V, 27 C; ss_hot: 1.71 V, 85 C, R and C low;
ss_cold: 1.71 V, -40 C, R and C high; ff_cold: 1.89 V, -40 C, R and C high) and ten
fixed-seed mismatch samples at ss_hot (gain) and tt (range step, supply current). None
comes from the model or from an extracted layout.

| Row | Limit | Figure (worst) | Where |
|---|---|---|---|
| gain_hi, high-range gain at 4.5 GHz | at least 7 dB (extracted) | 11.34 dB | ss_hot |
| gain_hi_mismatch, the same over mismatch | at least 7 dB (extracted) | 10.99 dB | ss_hot, 10 samples |
| gain_step, high minus low range | 8.5 to 11.5 dB | 10.32 to 10.58 dB | every corner |
| gain_step_mismatch | 8.5 to 11.5 dB | 10.14 to 10.55 dB | tt, 10 samples |
| s11_hi, input reflection, high range | at most -10 dB (extracted) | -12.63 dB | ss_cold |
| s11_lo, input reflection, low range | at most -10 dB (extracted) | -13.77 dB | ss_hot |
| supply_gain, gain over 1.71 to 1.89 V | at most 0.6 dB (extracted) | 0.44 dB | ff_cold |
| k_hi, least Rollett K, 0.1 to 20 GHz | above 1 (extracted) | 72 | ff_cold |
| k_lo, least Rollett K, low range | above 1 (extracted) | 790 | ff_cold |
| idd_hi, high-range supply current | at most 48 mA at tt | 41.8 mA | tt |
| function, transient gain from power-up | at least 7 dB | 11.32 dB | ss_hot |
| function_modes, gain after a range round trip | at least 7 dB | 15.63 dB | tt |
| loop_margin, input pair, least abs(1 + T) | at least 0.5 | 0.918 | ff_cold |
| servo_margin, vbi servo, least abs(1 + T) | at least 0.5 | 0.814 | ff_cold |
| p1db, p1db_stretch, model_gain | model rows | not built | |
| il_seg, il_plain | balun bench | not built | |

The configuration also holds rows of the project's own, all met in run B: the high-range
supply current over ten mismatch samples at tt, mean + 3 sigma (44.06 mA, limit 48 mA), the
bias lines settled within 200 ns of power-up (191 ns, ff_cold), the transient gain within
0.3 dB of the AC gain of the same circuit (0.16 dB, ff_cold), the output devices' largest
terminal voltage at -25 dBm (1.57 V) and at +6.2 dBm out in both ranges at ff_cold (1.86 V,
limit 1.98 V), vca's and vba's change at a range edge (7.8 mV and 3.4 mV, limit 10 mV), vbb
settled after a range edge (98 ns), the bias and cascode-bias currents (0.95 mA and
0.28 mA) and vca's window (1.22 to 1.32 V). Forty samples of the same bench at tt give
41.44 mA mean, sigma 1.29 mA, mean + 3 sigma 45.31 mA (`signoff sim signoff/nitrel.toml idd
--corner tt --samples 40`).

Outside CI, `make crossings` runs each block's shortest bench at four further corners that
the specification's ranges allow and with iref arriving 1 us after the supply, and writes
the page "Nitrel at the crossings". In its first run vca's window and
s11_hi missed at three crossings; both are listed in `signoff/pending`.

What is not built yet, and each row not met, is listed in `signoff/pending`; `make check`
prints it. The whole `signoff run` took 2 min 22 s of wall time on two cores.

## Drawn output core

`layout/nitrel_out.tcl` draws nitrel_out with the kit's Magic generators
(doc/nitrel_out_layout.png, generated by layout/plot_layout.py): 206 x 116 um. Its array
is 4 rows of 54 unit stacks, each a CS finger under its cascode finger (W 4 um, L 0.15 um),
with two dummy columns at each end; side P and N alternate in a checkerboard mirrored about
the vertical axis, with odd columns mirrored so that no drain sits beside the other side's
cascode source, and segment A's 27 units a side are spread among B's 73 so that each
group's centroid lies within 0.06 column of the centre. Each row has its vss band, its
outp and outn bands and a substrate tie; one metal-4 plane takes vss, a guard ring ties
the substrate. The anti-parallel tuning MIMs (25 um) sit above the array, each the mirror
of the other; the coupling MIMs (A 28 um, B four 23 um units) and gate-bias resistors sit
beside it. The script also computes the wiring's series resistance from the drawn
geometry: 0.038 and 0.035 ohm at each tuning MIM's top and bottom plate, 0.039 ohm of
source strap a side and 0.32 and 0.31 ohm of drain strap (P, N).

Run B, `signoff run signoff/nitrel_out.toml -j 2` (2026-12-25): SIGNOFF PASS. DRC (the
kit's KLayout deck and Magic's full rules), netgen LVS and capacitance extraction pass; the
layout fault (one unit finger of side P wired to side N) fails lvs. High-range gain with
the core extracted, against the schematic as drawn:

| Corner | Schematic | Extracted | With the wiring resistances (bench wires) | Change |
|---|---|---|---|---|
| tt | 15.79 dB | 13.15 dB | 13.02 dB | -0.13 dB |
| ss_hot | | 10.74 dB | 10.62 dB | -0.12 dB |
| ss_cold | | 12.53 dB | 12.41 dB | -0.12 dB |
| ff_cold | | 14.70 dB | 14.56 dB | -0.13 dB |

The schematic figure is from `signoff sim signoff/nitrel.toml sp --corner tt --schematic`.
Extraction costs 2.6 dB at tt, far over the 0.5 dB of the budget: the tank sees about
0.3 pF more than the estimated wire loads gave (Nitrel design failures, "Extraction detunes the
output tank"). signoff/nitrel.toml now judges its rows on nitrel_out with the core
extracted. Run C, `signoff run signoff/nitrel.toml -j 2` (2026-12-25) with the drawn core:
gain_hi 10.74 dB least (ss_hot), gain_step 10.44 to 10.54 dB, s11_hi -10.37 dB worst
(ss_cold), s11_lo -12.27 dB worst, supply_gain 0.45 dB worst (ff_cold), K 32 least
(k_hi, ff_cold), idd_hi 44.5 mA, all met; rows settled (201.4 ns at ff_cold) and
stress_drive (2.85 dBm) are not met and stand in the pending list. Ten mismatch samples:
gain_hi_mismatch 9.92 to 11.12 dB at ss_hot, gain_step_mismatch 10.09 to 10.60 dB at tt.

## Commands

```
make sim      # the whole amplifier at tt: S-parameters, the tone transient, supply current
make check    # the tests, then signoff run on every configuration in signoff/
make crossings  # outside CI: the benches at the crossing corners and with iref late; rewrites the crossings page
make layout   # the drawn output core: build/layout/nitrel_out.gds and wires.txt
make check    # the tests, the layout, then signoff run on every configuration in signoff/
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
- Python 3.11 with venv. `make` installs the packages of `requirements.txt` (numpy, pytest)
  into `build/venv`.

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
pin, its 1 nH costs about 0.6 dB of gain (bench pkgtone). iref and rng carry no RF current
and are not modelled as bonds.

On chip, the cell nitrel_dec decouples vdd to vsso with 98 pF of MOS capacitance
(forty nfet_01v8 units of 2.45 pF), each unit behind its own 128 ohm res_high_po, so the
array has 3.2 ohm in series. It keeps the output stage's RF current on chip, and its
resistance damps the resonance of the capacitance with the bonds (330 to 650 MHz) to a
Q of about 1. The other capacitors to ground are those of the bias lines (vca 14 pF, the
vbi, vba and vbb filters) on vssi. The substrate between the two ground domains is
estimated at 20 ohm.

In run B (`signoff run signoff/nitrel.toml -j 2` on 2026-12-25, schematic, the four
corners) the amplifier stays quiet on this package. After a 5 mA kick into each ground
pin, the envelope of rfout, vdd, vssi, vsso and vca 44 ns later is at most 0.0019 of its
first value (0.5 nH, ss_cold), against a bar of 0.5; an oscillation that holds reads
about 1. With 1 nH bonds the high-range gain is 11.25 dB at ss_hot, 0.04 dB under the
ideal supply's, S11 is at most -12.61 dB (high range, ss_cold) and -13.76 dB (low range,
ss_hot), K is at least 68.9 (ff_cold) and mu at least 1.047. rfgnd's own bond costs
0.59 dB at tt and 1.46 dB at ss_hot, and gives 0.14 to 0.16 dB back at the cold corners.
With the coupling at the top of its range (`signoff sim signoff/nitrel.toml pkg --corner
ff_cold --samples 0 --at kbond=0.5`) the worst envelope ratio is 0.00092.

You can run the package benches at one corner like this:

```
signoff sim signoff/nitrel.toml pkg --corner tt --samples 0     # envelope decay after a ground kick
signoff sim signoff/nitrel.toml pkgsp --corner tt --samples 0   # gain, S11, K and mu with 1 nH bonds
signoff sim signoff/nitrel.toml pkgtone --corner tt --samples 0 # gain lost to rfgnd's bond
```

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top `nitrel.sp` |
| layout/ | the Magic script of the drawn output core, and the script of its PNG |
| balun/ | the segmented and plain balun models |
| benches/ | ngspice decks and their post-processing scripts |
| measure/ | the measurement code (mixed-mode S-parameters, Rollett K and mu, transient gain, loop gain by Tian's method, settling, device stress) |
| tests/ | pytest tests of the measurement code and of bench wires' netlist edit; `tests/cases` holds the networks they use, `tests/faults` the planted bugs |
| signoff/ | the configurations (the amplifier, and the drawn core), the locked limits and the pending list |
| doc/ | the design review and the design failures |

## Design notes

The blocks follow the plan, with these changes, each found in simulation and recorded in
`doc/failures.md`:

- nitrel_bias has three ports more than planned: vca (the output replica's cascode gate),
  and so and sg, the vbi servo's output and the replica's gate line, which the top joins.
  The loop bench opens the servo there.
- The vbi servo is a two-stage amplifier, so the input gates' start-up charge does not
  slew on a 40 uA tail.
- vca is a cascode finger's Vgs on a fixed drop, with no term in vdd. The input pair uses
  L = 0.18 um. Both keep supply_gain under 0.6 dB at ff_cold.
- vbb has its own replica, shunted to vss in the low range, so a range edge does not
  disturb vba.
