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
| 1 to 4 | trim3, trim2, trim1, trim0 | input | tuning trim code, trim3 the most significant bit (section "Tuning trim"); static CMOS levels, vdd for 1 and 0 V for 0 |
| 5 | iref | input | reference current, 100 uA into the pin |
| 6 | rng | input | range select, a static CMOS level: vdd for the high range, 0 V for the low range |
| 7 | inp | input | RF input, positive side; 100 ohm differential with inn |
| 8 | inn | input | RF input, negative side |
| 9 | vssi | ground | return of the input pair and the bias lines |
| 10 | vsso | ground | return of the output pair and of the on-chip decoupling |
| 11 | vdd | supply | 1.71 to 1.89 V, also the balun's centre tap |
| 12 | rfgnd | ground | return of the balun's secondary, the RF reference beside rfout |
| 13 | rfout | output | single-ended RF output into 50 ohm |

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
| Trim pins trim3 to trim0 | vdd (1) or 0 V (0) each, static; 1000 by default, or the code set at test |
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

The output devices (nfet_01v8, both segments' CS devices and cascodes) and the tuning
trim's switches carry the largest voltages. Their limits are the ranges in which the kit's
documentation states the models of nfet_01v8 valid (SkyWater SKY130 PDK documentation,
"Device Details", section "1.8V NMOS FET", "Spice Model Information", "Operating Voltages
where SPICE models are valid"): V_DS 0 to 1.95 V, V_GS 0 to 1.95 V and V_BS +0.3 to
-1.95 V. These are the ranges where the models hold, not breakdown or lifetime figures, and
that section states no junction breakdown. The bulk of every output device and switch is
vsso.

| Quantity | Limit | How the limit follows | Rows | Worst | Where | Run |
|---|---|---|---|---|---|---|
| Source junction, reverse (Vsb, the source being the lower diffusion) | 1.95 V | V_BS down to -1.95 V | stress_source_junction_tran, stress_source_junction_full, stress_source_junction_full_trim0 | 1.231 V with the -25 dBm tone; 1.230 V at full drive; 1.401 V at full drive with the trim at 0000 | ff_cold; an off trim switch's side (units 2 and 3), which sits near vmid | run I (bench tran at the five corners, bench stress at ff_cold) |
| Drain junction, reverse (Vdb) | 3.9 V | V_DB = V_DS - V_BS: 1.95 + 1.95 V within the documented V_DS and V_BS ranges; the section gives the drain junction no range of its own | stress_drain_junction_tran, stress_drain_junction_full, stress_drain_junction_full_trim0 | 1.965 V with the -25 dBm tone; 2.414 V at full drive (+6.98 dBm out); 2.527 V with the trim at 0000 (+8.45 dBm out) | ff_cold, cascode drain | as above |
| Forward bias of either junction | 0.3 V | V_BS up to +0.3 V; with V_DS >= 0 the same holds the drain | stress_forward_tran, stress_forward_full, stress_forward_full_trim0 | 0.0004 V with the -25 dBm tone (ss_hot); 0.047 V at full drive; none with the trim at 0000 | the on trim switch's side (unit 3) | as above |
| \|Vds\|, \|Vgs\|, \|Vgd\| | 1.95 V | the documented V_DS and V_GS ranges (the plan's 1.98 V before) | stress_tran, stress_full, stress_full_trim0 | 1.883 V with the -25 dBm tone; 1.898 V at full drive; 1.805 V with the trim at 0000 | ff_cold; the on trim switch's gate (vdd) over its sides (vsso) | as above |

The on trim switch holds the full supply from gate to channel, so at 1.89 V its |Vgs| is
1.89 V plus the small swing of its sides: 1.898 V at ff_cold with full drive, 52 mV under
the limit. The largest |Vds| there is 1.70 V, an output device's. With the -25 dBm tone the idle
drains sit at vdd, so at ff_cold (1.89 V) the drain junction already exceeds the V_BS
range's 1.95 V; that range bounds the source junction only, and the drain junction is
judged against 3.9 V. The off trim switches' sides sit near vmid (half the supply, higher
for the first microsecond after power-up) and swing with the drains through their MIMs:
their source junction is the largest one, 1.40 V with every unit off at full drive.

The figures are run I's (benches tran and stress of signoff/nitrel.toml), with nitrel_out extracted (capacitance only) and the other blocks from their schematics.
The benches tie vsso to an ideal ground: the bounce of the vsso bond (bench pkg) is not in
these figures. The supply was simulated from 1.71 to 1.89 V only, and no higher supply is
rated: at 1.89 V the drains already swing to 2.53 V at full drive, and the on trim switch
has 52 mV left.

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
(page "Nitrel: gain lost to rfgnd's bond", `make pkgtone`). iref, rng and the trim pins carry no RF current and were not
modelled as bonds.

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
0.75 to 0.79 V over the five corners in run F (bench bias, printed figure iref_v). Every
current of the amplifier is a ratio of iref, so an error in iref moves the supply current
and the gain with it. The bias lines settle within the time of row settled after the
supply and iref are up. iref may also arrive later than the supply. With iref 1 us late,
the lines settled 155 to 180 ns after it at the five corners, and the gain was then 10.9
dB or more, with the core extracted (bench late_iref, page "Nitrel at the crossings",
2026-12-25, commit bd462e3). With iref absent for long, the amplifier has no defined off
state: when iref then arrives, the supply current surges (151 mA for 225 ns at ff_cold in
the review of the signed-off design, S2); an enable pin is the plan's next step. Start transmitting only
after the lines have settled.

## Tuning trim

The tuning trim centres the output tank on UWB channel 3. Pins trim3 to trim0 set a
four-bit code, trim3 the most significant bit, and switch four binary-weighted capacitor
units across the tank. Drive each pin with a static CMOS level, vdd for 1 and 0 V for 0,
as you drive rng. Each pin drives one small inverter in the bias block, so any logic on the
same supply can hold it, from a register or from straps. The default code is 1000, and the
amplifier is designed to meet its specification at that code untrimmed: the benches that
judge the specification's rows tie the pins to it, and section "Results" gives their
figures. The trim serves the output match and the flatness of the gain across the channel.

At test, set the code from the same channel measurement that checks the part: the output
match and the gain across channel 3. Among the codes whose S22 is at most -10 dB at the
channel's centre and -5 dB across it, whose gain ripple across the channel is at most
1.5 dB and whose least gain there is at least 9 dB, take the one that leaves the most room
to the tightest of these four, in dB; on a tie, the better S22 across the channel. S22
across the channel and the ripple pull opposite ways as the tank moves, and only one to
three codes meet all four at a corner. If none does, take the flattest of the codes that
meet the two S22 figures, and failing that the one with the best S22 across the channel.
Each step of the code adds about 45 to 70 fF to the tank, so a higher code means more
capacitance and a lower tank frequency. Set the code before you transmit, and do not
change it during a transmission.

The table below gives, at each corner, the code that this search picks and its channel
figures, the same figures at the default code, the trim's capacitance, reach and steps, the
on switch's loss, and the code that the search picks on the silicon-corrected core. It is
generated by doc/plots.py (`make plots RUN="..."`, part trim) from bench trim's figures in
the run's folder and from its values.csv, and a silicon-corrected code that the run does not
hold reads "missing". The plot below it shows the high-range gain across channel 3 at each
corner, dashed at the default code and solid at the picked one.

<!-- generated by doc/plots.py (make plots) from bench trim's figures: trim; do not edit -->
From run I, bench trim at each corner of the configuration, on the core as the sign-off command gives it: nitrel_out extracted (capacitance only), an extraction that counts the coupling between each MIM's plates which the MIM's model already holds, and the other blocks from their schematics. Code is the code that bench trim's search picks (the most room to the tightest channel budget, S22 first on a tie); the channel figures are the high range's over UWB channel 3 (4243.2 to 4742.4 MHz), at that code and at the default code 1000. The tank's capacitance and the on switch's loss are at the default code, the reach from it down to 0000 and up to 1111, and the steps between neighbouring codes. Column "Code, silicon" is the code that the same search picks on the silicon-corrected core, with that double count taken out (bench silicon, row silicon_trim_code).

| Corner | Code | Ripple (dB) | Least gain (dB) | S22 centre (dB) | S22 worst (dB) | Ripple at 1000 (dB) | Least gain at 1000 (dB) | S22 centre at 1000 (dB) | S22 worst at 1000 (dB) | C at 1000 (pF) | Reach down (fF) | Reach up (fF) | Least step (fF) | Greatest step (fF) | Switch loss (dB) | Code, silicon |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 1.22 | 12.74 | -18.5 | -6.1 | 1.22 | 12.74 | -18.5 | -6.1 | 2.752 | 460.0 | 396.6 | 55.1 | 59.8 | 0.22 | 1001 |
| ss_hot | 1101 | 1.16 | 9.77 | -17.8 | -5.9 | 1.89 | 9.23 | -6.9 | -3.0 | 2.505 | 386.5 | 331.6 | 45.5 | 51.5 | 0.22 | 1111 |
| ss_cold | 0011 | 0.97 | 14.63 | -14.3 | -5.1 | 3.20 | 12.15 | -11.0 | -5.2 | 3.033 | 527.0 | 456.4 | 64.1 | 67.5 | 0.19 | 0101 |
| ff_cold | 0100 | 1.13 | 16.38 | -17.6 | -5.9 | 2.94 | 14.41 | -11.9 | -5.5 | 3.010 | 540.5 | 468.0 | 65.8 | 69.2 | 0.14 | 0101 |
| ss_hot_rch | 0011 | 1.02 | 11.85 | -14.3 | -5.1 | 3.26 | 9.35 | -11.1 | -5.3 | 3.032 | 524.8 | 454.6 | 63.8 | 67.2 | 0.27 | 0101 |
<!-- end of generated trim -->

![Gain across channel 3 at the default and the picked trim code](nitrel_trim.png)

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
Every figure below is from run I, which ended SIGNOFF OPEN. Transistor rows ran with nitrel_out extracted (capacitance only) and the other blocks from their schematics with estimated wire loads. Model rows come from the Python model.

### Rows of the specification

| Row | What | Limit | Worst | Where | Netlist | Status | Run |
|---|---|---|---|---|---|---|---|
| gain_hi | high-range transducer gain at 4.5 GHz, 100 ohm differential source to 50 ohm single-ended load through the segmented balun | at least 7 dB | 10.79 dB | ss_hot | nitrel_out extracted | met | run I |
| gain_hi_mismatch | high-range transducer gain at 4.5 GHz with fixed-seed mismatch, every sample | at least 7 dB | 10.42 dB | ss_hot sample 5 | nitrel_out extracted | met | run I |
| gain_step | high-range gain minus low-range gain at 4.5 GHz: 10 dB within 1.5 dB, every corner | 8.5 to 11.5 dB | 10.59 to 10.78 dB | ff_cold to ss_hot | nitrel_out extracted | met | run I |
| gain_step_mismatch | range step with fixed-seed mismatch at the typical corner, every sample (segment B's share matters) | 8.5 to 11.5 dB | 10.21 to 10.81 dB | tt sample 2 to tt sample 8 | nitrel_out extracted | met | run I |
| s11_hi | differential input reflection at 4.5 GHz, high range, 100 ohm reference | at most -10 dB | -11.88 dB | ss_hot_rch | nitrel_out extracted | met | run I |
| s11_lo | differential input reflection at 4.5 GHz, low range, 100 ohm reference | at most -10 dB | -13.36 dB | ss_hot_rch | nitrel_out extracted | met | run I |
| supply_gain | high-range gain at 4.5 GHz, largest minus smallest over supplies 1.71, 1.80 and 1.89 V | at most 0.6 dB | 0.4717 dB | ff_cold | nitrel_out extracted | met | run I |
| k_hi | smallest Rollett K from 0.1 to 20 GHz, high range (K above 1) | at least 1 | 32.03 | ff_cold | nitrel_out extracted | met | run I |
| k_lo | smallest Rollett K from 0.1 to 20 GHz, low range (K above 1) | at least 1 | 85.63 | ff_cold | nitrel_out extracted | met | run I |
| p1db | high-range output 1 dB compression point into 50 ohm, from the model | at least 2 dBm | 2.208 dBm | ss_hot_rch | model | met | run I |
| idd_hi | high-range quiescent current into vdd, from a transient after power-up | at most 48 mA | 43.23 mA | tt | nitrel_out extracted | met | run I |
| p1db_stretch | stretch goal of the specification: output P1dB of at least +5 dBm, from the model | at least 5 dBm | 2.208 dBm | ss_hot_rch | model | stretch, printed | run I |
| model_gain | model's high-range gain at 4.5 GHz against the transistors with the drawn core extracted, simulated in the same run at the same corner, absolute difference | at most 0.5 dB | 0.2417 dB | ff_cold | model against nitrel_out extracted | met | run I |
| il_seg | minimum insertion loss of the segmented balun from the specification's k and Q (1.1161 dB, stated as 1.12 dB) | 1.115 to 1.125 dB | 1.116 to 1.116 dB | tt to ss_hot_rch | model | met | run I |
| il_plain | minimum insertion loss of the plain winding from the specification's k and Q (1.5614 dB, stated as 1.56 dB) | 1.555 to 1.565 dB | 1.561 to 1.561 dB | tt to ss_hot_rch | model | met | run I |
| gain_seg_model | driver gain at 4.5 GHz with the segmented balun, from the model (printed for comparison) | none, printed | 10.89 to 16.62 dB | ss_hot to ff_cold | model | stretch, printed | run I |
| gain_plain_model | driver gain at 4.5 GHz with the plain winding and its tuning capacitance rescaled to 4.5 GHz, from the model (printed for comparison) | none, printed | 12.03 to 17.25 dB | ss_hot to ff_cold | model | stretch, printed | run I |
| function | whole circuit from a supply ramp: a 4.5 GHz tone from the 100 ohm source reaches the 50 ohm load with at least 7 dB gain | at least 7 dB | 10.79 dB | ss_hot | nitrel_out extracted | met | run I |
| function_modes | whole circuit: high-range gain after a round trip through the low range, range pin switched with real edges | at least 7 dB | 13.88 dB | tt | nitrel_out extracted | met | run I |
| loop_margin | stability of the shunt-feedback input pair: smallest \|1 + T\| over 10 MHz to 50 GHz, loop opened at the feedback return, differential and common mode, both ranges | at least 0.5 | 0.9 | ff_cold | nitrel_out extracted | met | run I |
| servo_margin | stability of the vbi replica's servo amplifier: smallest \|1 + T\| from 1 kHz to 50 GHz, loop opened at the servo's output | at least 0.5 | 0.8168 | ff_cold | nitrel_out extracted | met | run I |

### The project's own rows

| Row | What | Limit | Worst | Where | Netlist | Status | Run |
|---|---|---|---|---|---|---|---|
| settled | slowest bias line (vbi, vba, vbb, vca) within 1 % of its final value, after the supply and reference ramp | at most 200 ns | 179.1 ns | ss_hot_rch | nitrel_out extracted | met | run I |
| tran_vs_ac | transient gain against the same circuit's small-signal gain at 4.5 GHz, absolute difference | at most 0.3 dB | 0.1851 dB | ff_cold | nitrel_out extracted | met | run I |
| stress_tran | largest \|Vds\|, \|Vgs\| or \|Vgd\| of any output device or trim switch (default code 1000), high range, idle and with the -25 dBm tone | at most 1.95 V | 1.883 V | ff_cold | nitrel_out extracted | met | run I |
| stress_full | largest \|Vds\|, \|Vgs\| or \|Vgd\| of any output device or trim switch (default code 1000) in both ranges with the drive that gives +5 dBm in the high range | at most 1.95 V | 1.898 V | ff_cold | nitrel_out extracted | met | run I |
| stress_source_junction_tran | largest Vsb of any output device (both segments' cascodes and CS devices, both sides) or trim switch (default code 1000 | at most 1.95 V | 1.231 V | ff_cold | nitrel_out extracted | met | run I |
| stress_drain_junction_tran | largest Vdb of any output device or trim switch, as in stress_source_junction_tran, against the largest V_DS - V_BS within the documented V_DS and V_BS ranges of nfet_01v8 | at most 3.9 V | 1.965 V | ff_cold | nitrel_out extracted | met | run I |
| stress_forward_tran | largest forward bias of any output device's or trim switch's junctions (bulk above the lower diffusion | at most 0.3 V | 3.77e-04 V | ss_hot | nitrel_out extracted | met | run I |
| stress_source_junction_full | largest Vsb of any output device or trim switch (default code 1000 | at most 1.95 V | 1.23 V | ff_cold | nitrel_out extracted | met | run I |
| stress_drain_junction_full | largest Vdb of any output device or trim switch, as in stress_source_junction_full, against the largest V_DS - V_BS within the documented V_DS and V_BS ranges of nfet_01v8 | at most 3.9 V | 2.414 V | ff_cold | nitrel_out extracted | met | run I |
| stress_forward_full | largest forward bias of any output device's or trim switch's junctions (0 when none is forward), as in stress_source_junction_full, against the documented +0.3 V end of V_BS | at most 0.3 V | 0.04691 V | ff_cold | nitrel_out extracted | met | run I |
| stress_drive | high-range output power of the stress run | at least 5 dBm | 6.975 dBm | ff_cold | nitrel_out extracted | met | run I |
| stress_full_trim0 | largest \|Vds\|, \|Vgs\| or \|Vgd\| of any output device or trim switch in both ranges, trim code 0000 (every unit off), with the drive that gives +5 dBm or more in the high range | at most 1.95 V | 1.805 V | ff_cold pav=-4 trim=0000 | nitrel_out extracted | met | run I |
| stress_source_junction_full_trim0 | largest Vsb of any output device or trim switch (the source is the lower diffusion), as in stress_full_trim0, against the documented V_BS range of nfet_01v8 | at most 1.95 V | 1.401 V | ff_cold pav=-4 trim=0000 | nitrel_out extracted | met | run I |
| stress_drain_junction_full_trim0 | largest Vdb of any output device or trim switch, as in stress_full_trim0, against the largest V_DS - V_BS within the documented V_DS and V_BS ranges of nfet_01v8 | at most 3.9 V | 2.527 V | ff_cold pav=-4 trim=0000 | nitrel_out extracted | met | run I |
| stress_forward_full_trim0 | largest forward bias of any output device's or trim switch's junctions (0 when none is forward), as in stress_full_trim0: an off switch's sides held too low go under ground on the drains' swing | at most 0.3 V | 0 V | ff_cold pav=-4 trim=0000 | nitrel_out extracted | met | run I |
| stress_drive_trim0 | high-range output power of the stress run at trim code 0000 | at least 5 dBm | 8.446 dBm | ff_cold pav=-4 trim=0000 | nitrel_out extracted | met | run I |
| vca_excursion | largest change of vca after either range edge | at most 10 mV | 7.346 mV | tt | nitrel_out extracted | met | run I |
| vba_excursion | largest change of vba after either range edge | at most 10 mV | 4.336 mV | tt | nitrel_out extracted | met | run I |
| range_settle | vbb settled after either range edge | at most 200 ns | 103.6 ns | tt | nitrel_out extracted | met | run I |
| bias_current | current of the bias block from vdd, high range, with the icas it sources and without the reference current | at most 1 mA | 0.9684 mA | tt | nitrel_out extracted | met | run I |
| cas_current | current of the cascode-gate bias, drawn through icas | at most 0.5 mA | 0.271 mA | tt | nitrel_out extracted | met | run I |
| vca_window | cascode gate voltage | 1.4 to 1.6 V | 1.45 to 1.5 V | ff_cold to ss_hot_rch | nitrel_out extracted | met | run I |
| cs_vds | output CS devices' Vds at the operating point (the lesser of segments A and B), which vca sets: the plan's 0.4 to 0.6 V, the upper bound in place of the old vca window's, as it leaves the cascode its headroom | 0.4 to 0.6 V | 0.5007 to 0.5816 V | ss_cold to ff_cold | nitrel_out extracted | met | run I |
| cas_source_headroom | Vds - Vdsat of xmpc, the PMOS that sources icas into the cascode-gate multiplier, from the device model | at least 0.1 V | 0.1144 V | ss_hot_rch | nitrel_out extracted | met | run I |
| trim_off_bias_low | least side-bias line of the off trim units (tb0 to tb2 at the default code), 390 ns after power-up: held near vdd/2 by vmid, so the off switch's sides stay above ground at full swing | at least 0.6 V | 0.9274 V | ss_hot | nitrel_out extracted | met | run I |
| trim_off_bias_high | greatest side-bias line of the off trim units, 390 ns after power-up (vmid still settles from the drains' lift at power-up): the off sides stay within 1.95 V of the gate at full swing | at most 1.4 V | 1.126 V | ff_cold | nitrel_out extracted | met | run I |
| trim_on_bias | side-bias line of the on trim unit (tb3 at the default code): at vss, so the on switch has the full supply as gate drive | at most 0.05 V | 2.08e-04 V | ss_hot_rch | nitrel_out extracted | met | run I |
| vca_supply | change of vca from 1.71 to 1.89 V of supply at the corner's process and temperature (printed) | none, printed | 11.23 to 13.7 mV | ss_cold to ss_hot_rch | nitrel_out extracted | stretch, printed | run I |
| core_cm_damping | least damping ratio of the drains' common-mode resonance (near 26 GHz), both ranges, from the admittance at the drains with the drawn core extracted | at least 0.02 | 0.05401 | ss_hot_rch | nitrel_out extracted | met | run I |
| pkg_quiet_0n5 | no self-oscillation with 0.5 nH coupled bonds: envelope of rfout, vdd, vssi, vsso and vca 44 to 59 ns after a ground kick over that of 1 to 16 ns, worst node and range | at most 0.5 | 0.003494 | ss_hot_rch lbond=0.5n | nitrel_out extracted | met | run I |
| pkg_quiet_1n0 | no self-oscillation with 1 nH coupled bonds: envelope ratio as in pkg_quiet_0n5, worst node and range | at most 0.5 | 8.55e-04 | ss_cold lbond=1n | nitrel_out extracted | met | run I |
| pkg_quiet_2n0 | no self-oscillation with 2 nH coupled bonds: envelope ratio as in pkg_quiet_0n5, worst node and range | at most 0.5 | 2.34e-04 | ss_hot_rch lbond=2n | nitrel_out extracted | met | run I |
| pkg_gain_hi | high-range transducer gain at 4.5 GHz with vdd, vssi and vsso behind 1 nH coupled bonds | at least 7 dB | 10.74 dB | ss_hot | nitrel_out extracted | met | run I |
| pkg_s11_hi | differential input reflection at 4.5 GHz, high range, on the 1 nH package | at most -10 dB | -11.86 dB | ss_hot_rch | nitrel_out extracted | met | run I |
| pkg_s11_lo | differential input reflection at 4.5 GHz, low range, on the 1 nH package | at most -10 dB | -13.35 dB | ss_hot_rch | nitrel_out extracted | met | run I |
| pkg_k | smallest Rollett K of the differential two-port from 0.1 to 20 GHz at 100 points a decade, both ranges, on the 1 nH package | at least 1 | 32.37 | ff_cold | nitrel_out extracted | met | run I |
| pkg_mu | smallest mu of the differential two-port from 0.1 to 20 GHz, both ranges, on the 1 nH package (printed) | none, printed | 1.047 to 1.047 | ss_hot to ff_cold | nitrel_out extracted | stretch, printed | run I |
| idd_hi_mismatch | high-range quiescent current into vdd over fixed-seed mismatch, mean + 3 sigma | at most 48 mA | 46.22 mA | tt, 3sigma of 10 samples | nitrel_out extracted | met | run I |
| silicon_gain_hi | silicon-corrected stand-in for gain_hi: high-range gain at 4.5 GHz with the extracted core's MIM plate double count taken out (bench silicon) | at least 7 dB | 10.41 dB | ss_hot | nitrel_out extracted | met | run I |
| silicon_s11_hi | silicon-corrected stand-in for s11_hi: differential input reflection at 4.5 GHz, high range, with the extracted core's MIM plate double count taken out (bench silicon) | at most -10 dB | -11.89 dB | ss_hot_rch | nitrel_out extracted | met | run I |
| silicon_s11_lo | silicon-corrected stand-in for s11_lo: differential input reflection at 4.5 GHz, low range, with the extracted core's MIM plate double count taken out (bench silicon) | at most -10 dB | -13.38 dB | ss_hot_rch | nitrel_out extracted | met | run I |
| silicon_gain_step | silicon-corrected stand-in for gain_step: high-range minus low-range gain at 4.5 GHz with the extracted core's MIM plate double count taken out (bench silicon) | 8.5 to 11.5 dB | 10.58 to 10.8 dB | ff_cold to ss_hot | nitrel_out extracted | met | run I |
| silicon_s22_hi | output reflection at rfout at 4.5 GHz, high range, silicon-corrected core (printed) | none, printed | -15.77 to -5.23 dB | ff_cold to ss_hot | nitrel_out extracted | stretch, printed | run I |
| silicon_f_peak | frequency of the high-range gain's peak (3.5 to 5.5 GHz, 10 MHz grid, parabola through the peak), silicon-corrected core | none, printed | 4.286 to 4.744 GHz | ss_hot_rch to ss_hot | nitrel_out extracted | stretch, printed | run I |
| silicon_trim_ripple | as trim_ripple, on the silicon-corrected core at the code that bench trim's search picks there (bench silicon) | at most 1.5 dB | 1.343 dB | ss_hot_rch | nitrel_out extracted | met | run I |
| silicon_trim_gain_min | as trim_gain_min, on the silicon-corrected core at its picked code (bench silicon) | at least 9 dB | 9.837 dB | ss_hot | nitrel_out extracted | met | run I |
| silicon_trim_s22_centre | as trim_s22_centre, on the silicon-corrected core at its picked code (bench silicon) | at most -10 dB | -15.69 dB | tt | nitrel_out extracted | met | run I |
| silicon_trim_s22_channel | as trim_s22_channel, on the silicon-corrected core at its picked code (bench silicon) | at most -5 dB | -5.47 dB | tt | nitrel_out extracted | met | run I |
| silicon_trim_code | trim code picked on the silicon-corrected core (printed) | none, printed | 5 to 15 | ss_cold to ss_hot | nitrel_out extracted | stretch, printed | run I |
| s22_hi | output reflection at rfout at 4.5 GHz, high range, 50 ohm reference, each input terminated in 50 ohm (printed) | none, printed | -19.18 to -7.07 dB | tt to ss_hot | nitrel_out extracted | stretch, printed | run I |
| s22_lo | output reflection at rfout at 4.5 GHz, low range, 50 ohm reference, each input terminated in 50 ohm (printed) | none, printed | -17.85 to -7.016 dB | tt to ss_hot | nitrel_out extracted | stretch, printed | run I |
| rev_hi | reverse isolation: S12 of the differential two-port, rfout to the differential input, at 4.5 GHz, high range (printed) | none, printed | -56.2 to -53.76 dB | ss_cold to tt | nitrel_out extracted | stretch, printed | run I |
| rev_lo | reverse isolation: S12 of the differential two-port, rfout to the differential input, at 4.5 GHz, low range (printed) | none, printed | -53.84 to -51.61 dB | ss_cold to tt | nitrel_out extracted | stretch, printed | run I |
| gd_hi | group delay of the differential S21 at 4.5 GHz, high range: minus the slope of its unwrapped phase against angular frequency, central difference on a 2.4 MHz grid (printed) | none, printed | 0.2946 to 0.3417 ns | ss_cold to tt | nitrel_out extracted | stretch, printed | run I |
| gd_min_hi | least group delay of the differential S21 over UWB channel 3 (4243.2 to 4742.4 MHz, edges included), high range (printed) | none, printed | 0.2029 to 0.2739 ns | ss_cold to tt | nitrel_out extracted | stretch, printed | run I |
| gd_max_hi | greatest group delay of the differential S21 over UWB channel 3 (4243.2 to 4742.4 MHz, edges included), high range (printed) | none, printed | 0.3305 to 0.3656 ns | ss_hot to ss_cold | nitrel_out extracted | stretch, printed | run I |
| idd_hi_corners | high-range quiescent current into vdd at every corner, from a transient after power-up (mean over 250 to 270 ns) | none, printed | 40.83 to 43.23 mA | ss_cold to tt | nitrel_out extracted | stretch, printed | run I |
| idd_lo_corners | low-range quiescent current into vdd at every corner, from the same transient after the range pin falls at 280 ns (mean over 480 to 500 ns) | none, printed | 20.79 to 21.28 mA | ss_cold to ff_cold | nitrel_out extracted | stretch, printed | run I |
| trim_ripple | high-range gain's ripple over UWB channel 3 (4243.2 to 4742.4 MHz, 4.8 MHz grid, edges included), greatest less least, at the picked trim code | at most 1.5 dB | 1.225 dB | tt | nitrel_out extracted | met | run I |
| trim_gain_min | least high-range transducer gain over UWB channel 3, 100 ohm differential input to 50 ohm rfout, at the picked trim code | at least 9 dB | 9.774 dB | ss_hot | nitrel_out extracted | met | run I |
| trim_s22_centre | output reflection at rfout, inputs terminated, at the channel's centre (4492.8 MHz), high range, at the picked trim code | at most -10 dB | -14.31 dB | ss_hot_rch | nitrel_out extracted | met | run I |
| trim_s22_channel | worst output reflection at rfout over UWB channel 3, high range, at the picked trim code | at most -5 dB | -5.134 dB | ss_hot_rch | nitrel_out extracted | met | run I |
| trim_reach_down | tank capacitance taken off by the trim from the default code 1000 to code 0000: the output core with its bias and cascode blocks and the drains' loads, differential, Im(Y) / (2 pi f) at 4.5 GHz, high range | at least 225 fF | 386.5 fF | ss_hot | nitrel_out extracted | met | run I |
| trim_reach_up | tank capacitance added by the trim from the default code 1000 to code 1111, as in trim_reach_down | at least 225 fF | 331.6 fF | ss_hot | nitrel_out extracted | met | run I |
| trim_step_min | least step of the tank capacitance between neighbouring codes, over codes 0 to 15: the trim monotonic with margin (a step that goes back reads negative | at least 10 fF | 45.47 fF | ss_hot | nitrel_out extracted | met | run I |
| trim_step_max | greatest step of the tank capacitance between neighbouring codes: half the 160 fF span of the +-1.5 % window about the channel centre, so that some code falls within +-0.75 % | at most 80 fF | 69.21 fF | ff_cold | nitrel_out extracted | met | run I |
| trim_loss | the on switch's loss at the default code 1000: high-range gain at 4.5 GHz with unit 3's side nodes shorted less that as given | at most 0.3 dB | 0.2717 dB | ss_hot_rch | nitrel_out extracted | met | run I |
| trim_code | trim code picked at the corner, trim3..trim0 as a binary number (printed) | none, printed | 3 to 13 | ss_cold to ss_hot | nitrel_out extracted | stretch, printed | run I |
| trim_ripple_default | high-range gain's ripple over UWB channel 3 at the default code 1000 (printed) | none, printed | 1.225 to 3.262 dB | tt to ss_hot_rch | nitrel_out extracted | stretch, printed | run I |
| trim_gain_min_default | least high-range gain over UWB channel 3 at the default code 1000 (printed) | none, printed | 9.228 to 14.41 dB | ss_hot to ff_cold | nitrel_out extracted | stretch, printed | run I |
| trim_s22_centre_default | output reflection at the channel's centre at the default code 1000 (printed) | none, printed | -18.5 to -6.886 dB | tt to ss_hot | nitrel_out extracted | stretch, printed | run I |
| trim_s22_channel_default | worst output reflection over UWB channel 3 at the default code 1000 (printed) | none, printed | -6.077 to -3.029 dB | tt to ss_hot | nitrel_out extracted | stretch, printed | run I |
<!-- end of generated results -->

Outside the configuration's corners, the page "Nitrel at the crossings" (`make crossings`,
2026-12-25, commit bd462e3, core extracted, before the tuning trim and not run again with it)
ran every bench at the three crossings that the
specification's ranges allow (ss, -40 C, 1.89 V; ff, 85 C, 1.71 V; ff, -40 C, 1.89 V with R
and C low). Every row is met there except two, both listed in signoff/pending: at ff, 85 C,
1.71 V the stress bench's fixed drive gives +4.10 dBm, under row stress_drive's +5 dBm
(whose corner is ff_cold), and the model's P1dB, +3.72 dBm, is 0.55 dB under the
transistors' power sweep (+4.27 dBm), against the plan's 0.5 dB.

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
From run I: the nominal figure at each corner of the configuration, without mismatch samples; nitrel_out extracted (capacitance only), the other blocks from their schematics.

Corners: tt (tt, 1.8 V, 27 C); ss_hot (ss, 1.71 V, 85 C, R and C low); ss_cold (ss, 1.71 V, -40 C, R and C high); ff_cold (ff, 1.89 V, -40 C, R and C high); ss_hot_rch (ss, 1.71 V, 85 C, R and C high).

| Figure | Unit | Rows | tt | ss_hot | ss_cold | ff_cold | ss_hot_rch |
|---|---|---|---|---|---|---|---|
| Gain, high range | dB | gain_hi | 13.91 | 10.79 | 14.22 | 16.38 | 11.44 |
| Gain, low range: the high range's less the range step | dB | gain_hi, gain_step | 3.27 | 0.01 | 3.53 | 5.79 | 0.82 |
| S11, high range | dB | s11_hi | -15.1 | -14.0 | -14.9 | -16.9 | -11.9 |
| S11, low range | dB | s11_lo | -15.8 | -14.2 | -16.3 | -17.4 | -13.4 |
| S22, high range | dB | s22_hi | -19.2 | -7.1 | -10.7 | -11.6 | -10.8 |
| S22, low range | dB | s22_lo | -17.8 | -7.0 | -10.4 | -11.3 | -10.5 |
| S12, high range | dB | rev_hi | -53.8 | -54.3 | -56.2 | -55.0 | -56.0 |
| S12, low range | dB | rev_lo | -51.6 | -51.9 | -53.8 | -52.9 | -53.4 |
| Group delay at 4.5 GHz, high range | ns | gd_hi | 0.342 | 0.309 | 0.295 | 0.296 | 0.295 |
| Group delay over channel 3, high range | ns | gd_min_hi, gd_max_hi | 0.274 to 0.345 | 0.231 to 0.331 | 0.203 to 0.366 | 0.206 to 0.358 | 0.204 to 0.365 |
| Supply current, high range | mA | idd_hi, idd_hi_corners | 43.2 | 42.4 | 40.8 | 42.7 | 42.8 |
| Supply current, low range | mA | idd_lo_corners | 21.2 | 21.3 | 20.8 | 21.3 | 21.1 |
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
From the model in run I, high range at 4.5 GHz into 50 ohm.

| Corner | Gain, segmented (dB) | Gain, plain (dB) | P1dB, segmented (dBm) | P1dB, plain (dBm) | Drain swing, segmented (V) | Drain swing, plain (V) |
|---|---|---|---|---|---|---|
| tt | 14.10 | 15.37 | 4.64 | 5.76 | 0.421 | 0.797 |
| ss_hot | 10.89 | 12.03 | 2.97 | 4.00 | 0.351 | 0.653 |
| ss_cold | 14.40 | 14.98 | 3.92 | 4.44 | 0.386 | 0.673 |
| ff_cold | 16.62 | 17.25 | 5.42 | 5.82 | 0.450 | 0.773 |
| ss_hot_rch | 11.60 | 12.15 | 2.21 | 2.69 | 0.323 | 0.563 |

Over the corners, the plain winding's gain exceeds the segmented winding's by 0.54 to 1.28 dB, the plain winding's P1dB exceeds the segmented winding's by 0.40 to 1.12 dB, and the plain winding swings 1.72 to 1.89 times as far at the drains. The balun bench gives a minimum insertion loss of 1.1161 dB for the segmented winding and 1.5614 dB for the plain one (run I).

![Compression](nitrel_compression.png)
<!-- end of generated windings -->

The P1dB figures are for a held tone: in the first tens of ns of a burst the amplifier
compresses at a lower output power, until the input stage's bias has settled under drive.
The compression plot also holds the transistors' power sweep of the segmented winding
(`make p1db`, 2026-12-26, commit 6fd4453, the core extracted, the trim at its default code),
stepped up by 1 dB every 44 ns. Its steps end before the input stage's bias has settled
under drive, so its figures are not a steady-state P1dB, and a tone held to steady state
was not measured. At ss_hot_rch the stepped sweep reads +1.81 dBm, against the
model's +2.21 dBm there, on which row p1db holds the specification's +2 dBm: the
extraction counts the MIMs' plates twice and sets that corner's tank low, and the on trim
switch costs 0.27 dB there. Bench silicon's model, on the extracted core with that double
count taken out, gives +2.70 dBm at ss_hot_rch (`signoff sim` of bench silicon at that
corner, 2026-12-26, commit 4b7bce6). The transistors' steady-state P1dB at ss_hot_rch, not
measured, is listed in signoff/pending.

## Layout

The output core nitrel_out (the output pair, its coupling and tuning MIMs and gate-bias
resistors) is drawn as a common-centroid array of 206 x 113 um and simulated extracted.
The other blocks are simulated from their schematics, and the balun is its lumped model.

![nitrel_out layout](nitrel_out_layout.png)
