# Nitrel datasheet

Nitrel is a 4.5 GHz differential driver amplifier for the transmit path of a UWB ranging
sensor on SKY130. You drive it from a 100 ohm differential source, and it delivers the
signal single-ended into 50 ohm through a 1:1 transformer balun. A static pin selects one
of two output ranges 10 dB apart. It runs from the sensor's 1.8 V supply (1.71 to 1.89 V)
from -40 to 85 C. The specification limits its high-range supply current to 48 mA at the
typical corner and asks for at least 7 dB of gain at the worst corner with the drawn
output core extracted.

Two nfet_01v8 stages make the gain. The input stage is a common-source pair with
resistive shunt feedback, matched to 100 ohm differential. The output stage is a cascode
common-source pair split into two segments. Segment A is always on, and segment B works
only in the high range. Its drains drive the primary of a segmented balun, whose wide windings are
split into three parallel interleaved segments for a higher coupling coefficient (k 0.72)
at little cost in Q. The balun is a lumped coupled-inductor model (Lp 0.46 nH, Ls 0.45 nH,
Qp 10.44, Qs 11.13) and is not part of the drawn core. A cascode mirror fed by the
reference current biases every line, so each current is a ratio of iref.

## Ports

| Pad | Port | Direction | Function |
|---|---|---|---|
| 1 | iref | input | reference current, 100 uA into the pin |
| 2 | rng | input | range select, a static CMOS level: vdd for the high range, 0 V for the low range |
| 3 | inp | input | RF input, positive side; 100 ohm differential with inn |
| 4 | inn | input | RF input, negative side |
| 5 | vssi | ground | return of the input pair and the bias lines |
| 6 | vsso | ground | return of the output pair and of the on-chip decoupling |
| 7 | vdd | supply | 1.71 to 1.89 V, also the balun's centre tap |
| 8 | rfgnd | ground | return of the balun's secondary, the RF reference beside rfout |
| 9 | rfout | output | single-ended RF output into 50 ohm |

inp and inn are coupled on chip through a 4 pF MIM each, so you can drive them at any DC
level between the rails. rfout reaches rfgnd at DC through the secondary winding. The pads sit along one
edge in the order of the table.

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Reference current iref | 100 uA into the pin, from a source that complies down to 0.7 V |
| Range pin rng | vdd (high range) or 0 V (low range), static |
| Source | 100 ohm differential at inp, inn |
| Load | 50 ohm from rfout to rfgnd |
| Frequency | 4.5 GHz; UWB channel 3 (4492.8 MHz centre, 499.2 MHz wide) |

The results were simulated at the five corners of the sign-off configuration. They are tt
(1.8 V, 27 C), ss_hot (1.71 V, 85 C, R and C low, where the gain is least), ss_cold
(1.71 V, -40 C, R and C high, with the least headroom), ff_cold (1.89 V, -40 C, R and C
high, with the most gain and the least stability margin) and ss_hot_rch (1.71 V, 85 C, R
and C high, with the least P1dB and the worst input match). Outside CI, every bench was
also run at the three crossings that the ranges allow and that are not corners (page
"Nitrel at the crossings").

## Absolute maximum ratings

The output devices (nfet_01v8, both segments' CS devices and cascodes) carry the largest
voltages. Their limits are the ranges in which the kit's documentation states the models
of nfet_01v8 valid (SkyWater SKY130 PDK documentation, "Device Details", section "1.8V
NMOS FET", "Spice Model Information", "Operating Voltages where SPICE models are valid"):
V_DS 0 to 1.95 V, V_GS 0 to 1.95 V and V_BS +0.3 to -1.95 V. These are the ranges where
the models hold, not breakdown or lifetime figures, and that section states no junction
breakdown. The bulk of every output device is vsso.

| Quantity | Limit | How the limit follows | Rows | Worst | Where | Run |
|---|---|---|---|---|---|---|
| Source junction, reverse (Vsb, the source being the lower diffusion) | 1.95 V | V_BS down to -1.95 V | stress_source_junction_tran, stress_source_junction_full | 0.604 V with the -25 dBm tone; 0.998 V at full drive | ff_cold; full drive: low range, segment B's source with its CS device off | helper run of bench tran at corners tt, ss_hot, ss_cold, ff_cold and ss_hot_rch, 2026-12-25; helper run of bench stress at corner ff_cold, 2026-12-25 |
| Drain junction, reverse (Vdb) | 3.9 V | V_DB = V_DS - V_BS: 1.95 + 1.95 V within the documented V_DS and V_BS ranges; the section gives the drain junction no range of its own | stress_drain_junction_tran, stress_drain_junction_full | 1.967 V with the -25 dBm tone; 2.438 V at full drive (+7.2 dBm out) | ff_cold, cascode drain | as above |
| Forward bias of either junction | 0.3 V | V_BS up to +0.3 V; with V_DS >= 0 the same holds the drain | stress_forward_tran, stress_forward_full | 0 V (no junction forward-biased) | every corner run | as above |
| \|Vds\|, \|Vgs\|, \|Vgd\| | 1.95 V | the documented V_DS and V_GS ranges (the plan's 1.98 V before) | stress_tran, stress_full | 1.369 V with the -25 dBm tone; 1.717 V at full drive | ff_cold | as above |

With the -25 dBm tone the idle drains sit at vdd, so at ff_cold (1.89 V) the drain
junction already exceeds the V_BS range's 1.95 V; that range bounds the source junction
only, and the drain junction is judged against 3.9 V. At full drive the source junction's
worst is segment B's source in the low range, where its CS device is off and the cascode
pulls the node up by its leakage: 0.998 V at the end of the window, still rising by about
0.15 mV/ns. The cascode cannot pull its source above its gate, so the node stays under vca
(1.45 V at ff_cold, at most 1.6 V by row vca_window), under the 1.95 V limit.

Commands: `signoff sim signoff/nitrel.toml tran --corner ff_cold,ss_hot_rch,tt,ss_hot,ss_cold
--samples 0 -j 2` and `signoff sim signoff/nitrel.toml stress --corner ff_cold --samples 0`,
with nitrel_out extracted (capacitance only) and the other blocks from their schematics.
The benches tie vsso to an ideal ground: the bounce of the vsso bond (bench pkg) is not in
these figures. The supply was simulated from 1.71 to 1.89 V only, and no higher supply is
rated: at 1.89 V the drains already swing to 2.44 V at full drive.

## Package

Nitrel is bonded beside the sensor's clocked logic, so its supply and grounds are not
ideal. The design assumes that every DC supply and ground pin (vdd, vssi, vsso) reaches
the board through its own bond wire of 1 nH and 0.1 ohm, and it is also checked with
bonds of 0.5 and 2 nH. Neighbouring bonds couple with k = 0.4, in the pad order given
under Ports. At 1 nH, vssi and vsso side by side share a mutual inductance of 0.4 nH, so
part of the output stage's current appears on the input stage's ground.

Bond vssi and vsso separately. Only that case was simulated, and with one shared ground
pin the first build oscillated in common mode at about 1.7 GHz (Nitrel design failures,
"Common-mode oscillation on a package").

The RF pins (inp, inn, rfout, rfgnd) must reach the board's RF ground as they would with a
ground-signal-ground probe. If you bond rfgnd like a supply pin, its inductance costs gain
(page "Nitrel: gain lost to rfgnd's bond", `make pkgtone`). iref and rng carry no RF current and were not modelled as
bonds.

On chip, the cell nitrel_dec decouples vdd to vsso with 98 pF of MOS capacitance. It is
made of forty nfet_01v8 units of 2.45 pF, each behind its own 128 ohm res_high_po, so the
array has 3.2 ohm in series. It keeps the output stage's RF current on chip, and its
resistance damps the resonance of the capacitance with the bonds (330 to 650 MHz) to a Q
of about 1. The bias lines' capacitors (vca 14 pF, and the vbi, vba and vbb filters)
return to vssi. The substrate between the two ground domains is estimated at 20 ohm.

With this package the amplifier must stay quiet. Bench pkg kicks each ground pin with 5 mA
after power-up and compares the envelope of rfout, vdd, vssi, vsso and vca in a late
window with an early one (rows pkg_quiet_0n5, pkg_quiet_1n0 and pkg_quiet_2n0). An
oscillation that holds reads about 1. Bench pkgsp repeats the gain, S11 and K rows with
the 1 nH bonds (rows pkg_gain_hi, pkg_s11_hi, pkg_s11_lo, pkg_k and pkg_mu).

## Range pin and reference current

Tie rng to vdd for the high range or to 0 V for the low range. The pin drives one small
inverter in the bias block, which in the low range shunts segment B's gate line to ground,
so you can drive it from any logic on the same supply. Only segment B's gate line moves on
a range edge. The cascode gate and segment A's line stay put (rows vca_excursion and
vba_excursion), and the new range has settled within the time of row range_settle. Change
the range between transmissions, not during one.

Feed iref with 100 uA into the pin. The pin sinks it into an NMOS diode to vssi and sat at
0.75 to 0.79 V over the four corners in run D (bench bias, printed figure iref_v). Every
current of the amplifier is a ratio of iref, so an error in iref moves the supply current
and the gain with it. The bias lines settle within the time of row settled after the
supply and iref are up. iref may also arrive later than the supply. With iref 1 us late,
the lines settled 139 to 195 ns after it at the four corners, with the core extracted
(bench late_iref, page "Nitrel at the crossings", 2026-12-25). That run predates the
raised cascode gate and was not repeated. Start transmitting only
after the lines have settled.

## Results

The table is generated from the sign-off run's figures, one row for each row of the
configuration. Worst is the least value of a row with a lower limit, the greatest of a row
with an upper limit, and the range over corners and samples otherwise. Netlist tells
whether the figure comes from the model or from transistors, and which blocks were
extracted. Status is the sign-off command's verdict on the row. An open row is listed in
signoff/pending with its reason, and a stretch row is printed and gates nothing. The table
and the plots below are generated by doc/plots.py (`make plots RUN="..."`) from the run's
folder, so they are remade from a later run as a whole.

<!-- generated by doc/plots.py (make plots) from the run's values.csv: results; do not edit -->
Every figure below is from run D, which ended SIGNOFF PASS. Transistor rows ran with nitrel_out extracted (capacitance only) and the other blocks from their schematics with estimated wire loads. Model rows come from the Python model.

### Rows of the specification

| Row | What | Limit | Worst | Where | Netlist | Status | Run |
|---|---|---|---|---|---|---|---|
| gain_hi | high-range transducer gain at 4.5 GHz, 100 ohm differential source to 50 ohm single-ended load through the segmented balun | at least 7 dB | 11.1 dB | ss_hot | nitrel_out extracted | met | run D |
| gain_hi_mismatch | high-range transducer gain at 4.5 GHz with fixed-seed mismatch, every sample | at least 7 dB | 10.66 dB | ss_hot sample 9 | nitrel_out extracted | met | run D |
| gain_step | high-range gain minus low-range gain at 4.5 GHz: 10 dB within 1.5 dB, every corner | 8.5 to 11.5 dB | 10.39 to 10.6 dB | ff_cold to ss_hot | nitrel_out extracted | met | run D |
| gain_step_mismatch | range step with fixed-seed mismatch at the typical corner, every sample (segment B's share matters) | 8.5 to 11.5 dB | 10.08 to 10.65 dB | tt sample 10 to tt sample 1 | nitrel_out extracted | met | run D |
| s11_hi | differential input reflection at 4.5 GHz, high range, 100 ohm reference | at most -10 dB | -11.41 dB | ss_cold | nitrel_out extracted | met | run D |
| s11_lo | differential input reflection at 4.5 GHz, low range, 100 ohm reference | at most -10 dB | -13.46 dB | ss_hot | nitrel_out extracted | met | run D |
| supply_gain | high-range gain at 4.5 GHz, largest minus smallest over supplies 1.71, 1.80 and 1.89 V | at most 0.6 dB | 0.4548 dB | ff_cold | nitrel_out extracted | met | run D |
| k_hi | smallest Rollett K from 0.1 to 20 GHz, high range (K above 1) | at least 1 | 27.82 | ff_cold | nitrel_out extracted | met | run D |
| k_lo | smallest Rollett K from 0.1 to 20 GHz, low range (K above 1) | at least 1 | 73 | ff_cold | nitrel_out extracted | met | run D |
| p1db | high-range output 1 dB compression point into 50 ohm, from the model | at least 2 dBm | 2.435 dBm | ss_hot | model | met | run D |
| idd_hi | high-range quiescent current into vdd, from a transient after power-up | at most 48 mA | 41.72 mA | tt | nitrel_out extracted | met | run D |
| p1db_stretch | stretch goal of the specification: output P1dB of at least +5 dBm, from the model | at least 5 dBm | 2.435 dBm | ss_hot | model | stretch, printed | run D |
| model_gain | model's high-range gain at 4.5 GHz against the transistors with the drawn core extracted, simulated in the same run at the same corner, absolute difference | at most 0.5 dB | 0.2788 dB | ff_cold | model against nitrel_out extracted | met | run D |
| il_seg | minimum insertion loss of the segmented balun from the specification's k and Q (1.1161 dB, stated as 1.12 dB) | 1.115 to 1.125 dB | 1.116 to 1.116 dB | tt to ff_cold | model | met | run D |
| il_plain | minimum insertion loss of the plain winding from the specification's k and Q (1.5614 dB, stated as 1.56 dB) | 1.555 to 1.565 dB | 1.561 to 1.561 dB | tt to ff_cold | model | met | run D |
| gain_seg_model | driver gain at 4.5 GHz with the segmented balun, from the model (printed for comparison) | none, printed | 11.23 to 16.43 dB | ss_hot to ff_cold | model | stretch, printed | run D |
| gain_plain_model | driver gain at 4.5 GHz with the plain winding and its tuning capacitance rescaled to 4.5 GHz, from the model (printed for comparison) | none, printed | 12.61 to 16.97 dB | ss_hot to ff_cold | model | stretch, printed | run D |
| function | whole circuit from a supply ramp: a 4.5 GHz tone from the 100 ohm source reaches the 50 ohm load with at least 7 dB gain | at least 7 dB | 11.08 dB | ss_hot | nitrel_out extracted | met | run D |
| function_modes | whole circuit: high-range gain after a round trip through the low range, range pin switched with real edges | at least 7 dB | 13.99 dB | tt | nitrel_out extracted | met | run D |
| loop_margin | stability of the shunt-feedback input pair: smallest \|1 + T\| over 10 MHz to 50 GHz, loop opened at the feedback return, differential and common mode, both ranges | at least 0.5 | 0.9137 | ff_cold | nitrel_out extracted | met | run D |
| servo_margin | stability of the vbi replica's servo amplifier: smallest \|1 + T\| from 1 kHz to 50 GHz, loop opened at the servo's output | at least 0.5 | 0.8138 | ff_cold | nitrel_out extracted | met | run D |

### The project's own rows

| Row | What | Limit | Worst | Where | Netlist | Status | Run |
|---|---|---|---|---|---|---|---|
| settled | slowest bias line (vbi, vba, vbb, vca) within 1 % of its final value, after the supply and reference ramp | at most 200 ns | 192 ns | ff_cold | nitrel_out extracted | met | run D |
| tran_vs_ac | transient gain against the same circuit's small-signal gain at 4.5 GHz, absolute difference | at most 0.3 dB | 0.1608 dB | ff_cold | nitrel_out extracted | met | run D |
| stress_tran | largest \|Vds\|, \|Vgs\| or \|Vgd\| of any output device, high range, idle and with the -25 dBm tone | at most 1.98 V | 1.361 V | ff_cold | nitrel_out extracted | met | run D |
| stress_full | largest \|Vds\|, \|Vgs\| or \|Vgd\| of any output device in both ranges with the drive that gives +5 dBm in the high range | at most 1.98 V | 1.674 V | ff_cold | nitrel_out extracted | met | run D |
| stress_drive | high-range output power of the stress run | at least 5 dBm | 6.118 dBm | ff_cold | nitrel_out extracted | met | run D |
| vca_excursion | largest change of vca after either range edge | at most 10 mV | 8.242 mV | tt | nitrel_out extracted | met | run D |
| vba_excursion | largest change of vba after either range edge | at most 10 mV | 4.803 mV | tt | nitrel_out extracted | met | run D |
| range_settle | vbb settled after either range edge | at most 200 ns | 101.8 ns | tt | nitrel_out extracted | met | run D |
| bias_current | current of the bias block from vdd, high range, with the icas it sources and without the reference current | at most 1 mA | 0.9368 mA | tt | nitrel_out extracted | met | run D |
| cas_current | current of the cascode-gate bias, drawn through icas | at most 0.5 mA | 0.2739 mA | tt | nitrel_out extracted | met | run D |
| vca_window | cascode gate voltage | 1.4 to 1.6 V | 1.456 to 1.496 V | ff_cold to ss_cold | nitrel_out extracted | met | run D |
| cs_vds | output CS devices' Vds at the operating point (the lesser of segments A and B), which vca sets | at least 0.4 V | 0.5004 V | ss_cold | nitrel_out extracted | met | run D |
| core_cm_damping | least damping ratio of the drains' common-mode resonance (near 26 GHz), both ranges, from the admittance at the drains with the drawn core extracted | at least 0.02 | 0.03762 | ss_cold | nitrel_out extracted | met | run D |
| pkg_quiet_0n5 | no self-oscillation with 0.5 nH coupled bonds: envelope of rfout, vdd, vssi, vsso and vca 44 to 59 ns after a ground kick over that of 1 to 16 ns, worst node and range | at most 0.5 | 0.001925 | ss_cold | nitrel_out extracted | met | run D |
| pkg_quiet_1n0 | no self-oscillation with 1 nH coupled bonds: envelope ratio as in pkg_quiet_0n5, worst node and range | at most 0.5 | 4.57e-04 | ss_cold | nitrel_out extracted | met | run D |
| pkg_quiet_2n0 | no self-oscillation with 2 nH coupled bonds: envelope ratio as in pkg_quiet_0n5, worst node and range | at most 0.5 | 1.19e-04 | ss_cold | nitrel_out extracted | met | run D |
| pkg_gain_hi | high-range transducer gain at 4.5 GHz with vdd, vssi and vsso behind 1 nH coupled bonds | at least 7 dB | 11.04 dB | ss_hot | nitrel_out extracted | met | run D |
| pkg_s11_hi | differential input reflection at 4.5 GHz, high range, on the 1 nH package | at most -10 dB | -11.41 dB | ss_cold | nitrel_out extracted | met | run D |
| pkg_s11_lo | differential input reflection at 4.5 GHz, low range, on the 1 nH package | at most -10 dB | -13.46 dB | ss_hot | nitrel_out extracted | met | run D |
| pkg_k | smallest Rollett K of the differential two-port from 0.1 to 20 GHz at 100 points a decade, both ranges, on the 1 nH package | at least 1 | 28.14 | ff_cold | nitrel_out extracted | met | run D |
| pkg_mu | smallest mu of the differential two-port from 0.1 to 20 GHz, both ranges, on the 1 nH package (printed) | none, printed | 1.047 to 1.047 | ss_hot to ff_cold | nitrel_out extracted | stretch, printed | run D |
| rfgnd_cost | tone gain lost when rfgnd is put behind its own 1 nH bond, beside vdd (printed) | none, printed | -0.1747 to 1.065 dB | ss_cold to ss_hot | nitrel_out extracted | stretch, printed | run D |
| idd_hi_mismatch | high-range quiescent current into vdd over fixed-seed mismatch, mean + 3 sigma | at most 48 mA | 44.29 mA | tt, 3sigma of 10 samples | nitrel_out extracted | met | run D |
<!-- end of generated results -->

Outside the configuration's corners, the page "Nitrel at the crossings" (make crossings,
2026-12-25, core extracted) predates the common-mode damper, the raised cascode gate and
the 23.5 um tuning MIMs. For this design, benches sp, bias, loop and corecm were run at
those four corners (`signoff sim crossings/nitrel_crossings.toml BENCH`, 2026-12-25):
every row is met except s11_hi, -9.06 dB at ss, 85 C, 1.71 V with R and C high, which
stays open in signoff/pending. The transient benches were not run there again.

![Gain and input match](nitrel_gain.png)

The gain is the transducer gain from the 100 ohm differential source to the 50 ohm load,
and S11 the differential input reflection, in both ranges at each corner (bench sp, ideal
supply).

![K and mu](nitrel_stability.png)

Rollett K and mu of the differential two-port from 0.1 to 20 GHz, both ranges.

![Gain across channel 3](nitrel_channel.png)

The gain across UWB channel 3 at the points of bench sp's sweep (100 a decade and 4.5 GHz),
joined by lines.

## Small-signal and current figures

The table below gives the small-signal figures and the supply current at each corner.
Gain, S11, S22 and S12 are those of the differential two-port at 4.5 GHz, from the 100 ohm
differential input to the 50 ohm single-ended output through the balun (bench sp, ideal
supply); S12 is the reverse isolation. The group delay is that of the differential S21 in
the high range, minus the slope of its unwrapped phase against angular frequency, from
bench sp's 2.4 MHz sweep across UWB channel 3 (4243.2 to 4742.4 MHz). The supply current
is the quiescent current into vdd without the reference current, in each range (bench
idd). Beside each figure stand the rows that it is read from: rows gain_hi, gain_step,
s11_hi, s11_lo and idd_hi (typical corner) hold limits of the specification, and the
others are printed only. The table is generated by doc/plots.py (`make plots RUN="..."`,
part figures) from the run's values.csv, and a figure that the run does not hold reads
"missing".

<!-- generated by doc/plots.py (make plots) from the run's values.csv: small-signal and current figures; do not edit -->
Not yet generated.
<!-- end of generated small-signal and current figures -->

## Segmented against plain winding

The plain single-trace winding (0.66 nH, 0.55 nH, Q 10.87 and 11.73, k 0.49) is the
comparison case. The model runs it with the tuning capacitance rescaled to resonate at
4.5 GHz. The output stage is class A and current-limited. Its signal current develops a
drain swing across the primary's parallel resistance R_P at resonance, and the balun passes
a fraction eta of that power to the 50 ohm load, so the output power for a given current
goes with eta R_P: 32 ohm for the segmented winding (eta 0.547, R_P 59 ohm) and 47 ohm for
the plain one (eta 0.409, R_P 116 ohm). For a given drain swing it goes with eta / R_P,
where the segmented winding delivers 4.2 dB more. Nitrel's output pair runs out of
current before its drains run out of swing, so in the model the plain winding leads on
small-signal gain and on P1dB at every corner, at close to twice the drain swing. The
segmented winding gives up that margin for a swing that stays well inside the cascode's
headroom at ss_cold and the devices' 1.95 V stress limit (rows stress_full and stress_tran),
and its lower loss would count with a load nearer the balun's optimum: into 50 ohm, eta
stays below 1/IL_min for both windings.

<!-- generated by doc/plots.py (make plots) from the model's figures: windings; do not edit -->
From the model in run D, high range at 4.5 GHz into 50 ohm.

| Corner | Gain, segmented (dB) | Gain, plain (dB) | P1dB, segmented (dBm) | P1dB, plain (dBm) | Drain swing, segmented (V) | Drain swing, plain (V) |
|---|---|---|---|---|---|---|
| tt | 14.26 | 15.68 | 4.00 | 5.30 | 0.380 | 0.717 |
| ss_hot | 11.23 | 12.61 | 2.44 | 3.73 | 0.320 | 0.601 |
| ss_cold | 14.28 | 14.83 | 3.12 | 3.62 | 0.343 | 0.588 |
| ff_cold | 16.43 | 16.97 | 4.45 | 4.83 | 0.395 | 0.669 |

Over the corners, the plain winding's gain exceeds the segmented winding's by 0.53 to 1.42 dB, the plain winding's P1dB exceeds the segmented winding's by 0.38 to 1.30 dB, and the plain winding swings 1.70 to 1.89 times as far at the drains. The balun bench gives a minimum insertion loss of 1.1161 dB for the segmented winding and 1.5614 dB for the plain one (run D).

![Compression](nitrel_compression.png)
<!-- end of generated windings -->

## Layout

The output core nitrel_out (the output pair, its coupling and tuning MIMs and gate-bias
resistors) is drawn as a common-centroid array of 206 x 113 um and simulated extracted.
The other blocks are simulated from their schematics, and the balun is its lumped model.

![nitrel_out layout](nitrel_out_layout.png)
