Nitrel design review
====================

Eight reviews are kept here. The plan was reviewed before any circuit was designed, from
the specification and the plan alone (DR1 to DR10 and the logic row), and a second review
of the plan added R1 to R5; both worked by reading and calculation. The first built design
was then reviewed by simulation, run at points outside the lock and put behind a package
(L1 to L6), and the plan changed after it was reviewed once more by reading (P1 to P5).
Two faults found later by the benches of the drawn core and of the model, not by a
review, changed the circuit and are kept as C1 and C2. The design signed off at four
corners was then reviewed by reading and by runs outside CI (S1 to S11), and the plan's
modes by reading and hand calculation (M1 to M6), the release at five corners by runs
outside CI (F1 to F7) and the plan for drawn blocks by reading (B1 to B5); each has its own
table below.
The first table gives the fix and the run or test that covers each case today. A row that says
"not covered yet" names the part that is still to be built; its item is on the pending
list (signoff/pending).

Figures quoted here come from run C, ``.ci/run`` (``make check``) in a clean clone on
2026-12-25, with the output core drawn and extracted and the other blocks schematic,
unless a row names another run. Run D is ``make check`` of the design with the model,
the common-mode damper and the raised cascode gate, on the same day. Run F is ``.ci/run``
in a clean clone with an empty HOME on 2026-12-25, on the design with the fifth corner
ss_hot_rch; the tables of S and M items quote it. Run I is ``.ci/run`` in a clean clone
with an empty HOME on 2026-12-26 (commit 6fd4453), on the design with the tuning trim; the
trim's rows (S4, M2 to M6) and F1 quote it. Run H is the same check on commit 1728524,
before the trim's search took its present rule.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The plan's gain steps left about 6.6 dB at the least-gain corner (ss, 85 C, 1.71 V,
       R and C low), under the 7 dB limit.
     - serious
     - Design point of at least 15 dB at tt after every loss, a budget from tt to ss_hot,
       ss_hot locked with R and C low.
     - Bench sp at every corner with the core extracted (row gain_hi, 10.17 dB least at
       ss_hot; gain_hi_mismatch 9.79 dB least, run C). At the crossing with R and C high
       (ss, 85 C, 1.71 V) the gain is 10.58 dB, but s11_hi misses there (-9.08 dB, make
       crossings); listed as pending.
   * - DR2
     - The input pair's Vds follows vdd while a fixed replica's does not, so its current
       and gain move with the supply.
     - serious
     - The vbi replica sits under a 48x copy of the pair's load, and a servo holds its
       current at a ratio of iref. With the current held, gm and output resistance still
       followed the drain (0.85 dB at ff_cold), so the pair uses L = 0.18 um and vca has
       no term in vdd.
     - Bench supply at every corner (row supply_gain; 0.45 dB at ff_cold with the core
       extracted, run C). A supply run of nitrel_inp alone was not made.
   * - DR3
     - The budget formula assumes a matched input and leaves out the coupling network,
       cascode node and output conductance, up to 1 dB high.
     - serious
     - The model takes Z_in, the gain to the output gates, y21, y22 and the tank's C from
       block runs at the same corner.
     - Row model_gain at every corner, the transistors with the core extracted (at most
       0.28 dB, run D); tests/test_model.py
       (test_gain_by_hand_with_z_in_unlike_the_source,
       test_gain_source_divides_through_complex_z_in).
   * - DR4
     - Bias lines with a 2 MHz filter were 60 to 110 mV short 200 ns after power-up.
     - serious
     - Filter corners of 8 MHz or more, icas of 0.3 mA, a settled check before every
       measurement window.
     - Benches tran (row settled, every corner), idd and modes print the settling of vbi,
       vba, vbb and vca (row settled, 194.8 ns at ff_cold, run C). Bench late_iref, run by
       make crossings only, brings iref 1 us after the supply: on the schematic the lines
       settled 139 to 191 ns after it and the tone gained 11.3 to 17.9 dB at the four
       corners of the configuration (first make crossings). With the core extracted,
       ``signoff sim crossings/nitrel_crossings.toml late_iref`` at the same four corners
       gave 139 to 195 ns and 10.17 to 15.39 dB (2026-12-25).
   * - DR5
     - Segment B's cascode saw vdd plus the swing (2.02 V) in the low range.
     - moderate
     - B is switched off at its CS gate (vbb), and both cascodes stay at vca.
     - Bench tran prints the largest abs(Vds), abs(Vgs), abs(Vgd) of every output device
       (row stress_tran, every corner); bench stress runs both ranges at ff_cold with
       +5 dBm or more out (rows stress_full and stress_drive); bench modes prints them
       across both range edges at tt.
   * - DR6
     - Switching the range shared vcb's charge with vca and collapsed the tone for 0.5 us.
     - moderate
     - Nothing switches on vca. vbb has its own replica and filter, so its switch does not
       load vba either.
     - Bench modes (rows vca_excursion, vba_excursion and range_settle at tt).
   * - DR7
     - A configuration of kind models has no DRC, LVS or extraction, so the drawn core
       would go unchecked.
     - serious
     - The drawn core gets its own configuration of kind analog.
     - signoff/nitrel_out.toml: DRC, netgen LVS and capacitance extraction of
       layout/nitrel_out.tcl's core, and row gain_hi on it at every corner; its fault
       layout_p_to_n (one unit finger of side P wired to side N) fails lvs (run C).
   * - DR8
     - The tuning fault could not fail a row, and faults were left out of the CPU budget.
     - serious
     - The tuning fault is aimed at p1db and gain_hi, the range fault at gain_step.
     - Faults range_pin_ignored (gain_step), tuning_mim_doubled_gain (the upper tuning
       MIM at twice its area in the layout and the schematic, gain_hi) and
       tuning_mim_doubled_p1db (the same patch, p1db) are caught in run D.
   * - DR9
     - il_seg passes by 0.001 dB if k or Q are read off a rounded netlist.
     - moderate
     - The balun netlists are full-precision .param expressions of Lp, Ls, k and Q with R
       at exactly 4.5 GHz (done).
     - Bench balun (rows il_seg 1.1161 dB and il_plain 1.5614 dB, run D);
       tests/test_balun.py (test_il_min_of_the_specification within 3e-4 dB,
       test_bench_figures with k and Q of both netlists within 1e-4,
       test_no_point_at_4g5_refused, the synthetic pair with its ports swapped, garbled
       and missing Touchstone files).
   * - DR10
     - Reading the available power per half made the transient gain 3 dB high.
     - moderate
     - P_av = V^2 / (8 x 100 ohm) with V the differential EMF, G_T = (V1^2 / 100 ohm) / P_av.
     - tests/test_tgain.py (synthetic waveform with the halves in both orders, and an
       ngspice attenuator). Bench tran also runs an AC analysis of the same circuit at its
       operating point, and row tran_vs_ac holds the two within 0.3 dB at every corner.
   * - Logic
     - The specification's logic items (self-checking bench, reset test, OpenROAD flow,
       logic fault) assume logic.
     - none
     - Nitrel has no logic: the range pin is a static level that one CMOS switch turns
       into vbb, and no clock acts during a run.
     - Does not apply.
   * - R1
     - The planned model compresses only the output pair. At the worst corner the input
       pair must deliver about 2.9 mA peak for +2 dBm out, close to cut-off at 3 mA a side,
       and a linear input stage lets the model print about +3.5 dBm.
     - serious
     - The model's compression must use the input pair's simulated large-signal transfer
       into its real load, and P1dB must be checked once against a transistor transient
       at each corner. The input pair runs at 4.8 mA a side.
     - Bench model: the input stage's stepped tone into the extracted core gives its
       large-signal transfer (about 0.5 dB of the 1 dB at P1dB). ``make p1db`` (page
       "Nitrel's P1dB: transistors against the model") checks the model against a
       transistor power sweep at each corner. Row p1db (least +2.44 dBm at ss_hot,
       run D). It first missed: see C2.
   * - R2
     - Capacitance-only extraction hides wire resistance: 0.5 ohm in series with the
       tuning MIMs and in each source lead would cost about 1.75 dB.
     - serious
     - The drawn core must be simulated with marked series resistances computed from its
       drawn source, drain and MIM wiring, where the flow extracts no resistance.
     - Bench wires of signoff/nitrel_out.toml, at every corner (row gain_wires): the
       layout script's computed resistances (0.036 to 0.039 ohm a tuning-MIM plate,
       0.039 ohm of source and 0.31 to 0.32 ohm of drain strap a side) cost 0.12 to
       0.15 dB; least 10.05 dB at ss_hot (run C).
       tests/test_wires.py tests the netlist edit.
   * - R3
     - The vbi replica needs a servo loop whose stability nothing checked.
     - moderate
     - The servo's output (so) and the replica's gate line (sg) are separate ports of
       the core, joined in the top, so the loop bench opens the servo there.
     - Bench loop (row servo_margin, every corner; least abs(1 + T) 0.814 at ff_cold,
       run C). The phase margins of 57 to 72 degrees were read before the vbi filter
       became 100 ohm and 2 pF, and were not read again.
   * - R4
     - The only stress figures came from a -25 dBm tone in the high range, far below
       the swing of +5 dBm out.
     - serious
     - A transient at ff_cold with the drive that gives +5 dBm or more out in the high
       range (-6 dBm available with the core extracted), in both ranges.
     - Bench stress (rows stress_full, 1.85 V, and stress_drive, +5.58 dBm, at ff_cold,
       run C).
   * - R5
     - Row model_gain can be met against the schematic while the model sits 0.8 dB above
       the extracted core.
     - moderate
     - The model bench's comparison run must use the extracted core, and its row name the
       core as its cell.
     - Bench model simulates the whole amplifier's S-parameters from $SIGNOFF_NETLIST,
       in which nitrel_out is extracted, in the same command; row model_gain names
       nitrel_out (run D).
   * - L1
     - With vss behind one 1 nH bond the amplifier oscillated at about 1.7 GHz in common
       mode with no input; the class-A pseudo-differential stages returned all their
       current through one pin, and K of the differential two-port could not see it.
     - serious
     - Split grounds (vssi for the input pair and the bias blocks, vsso for the output pair)
       and nitrel_dec, 98 pF of MOS capacitance behind 3.2 ohm of res_high_po from vdd to
       vsso, which keeps the output stage's RF current on chip and damps the bond
       resonance. The split alone still oscillated with coupled bonds.
     - Bench pkg at every corner, both ranges, 0.5, 1 and 2 nH with coupled bonds (rows
       pkg_quiet_0n5, pkg_quiet_1n0, pkg_quiet_2n0; worst envelope ratio 1.3e-3 at 0.5 nH, ss_cold,
       run C). The bench was first proven on the one-vss design: 0.993 at 1 nH and 1.037
       at 0.5 nH flagged, 0.005 at 0.3 nH passed, tt (failure notes). Fault
       pkg_damping_left_out fails pkg_quiet_2n0. Bench pkgsp gives gain, S11, K and mu
       with the 1 nH package (rows pkg_gain_hi, pkg_s11_hi, pkg_s11_lo, pkg_k). K of the
       common-mode input two-port was not built: with a symmetric balun its S21 tends to
       0 and its K says nothing (case P3).
   * - L2
     - Each stage copies one replica finger (100:1 and 48:1), so the high-range supply
       current over mismatch at tt read 48.7 mA mean + 3 sigma (40 samples), over 48 mA.
     - moderate
     - The PMOS mirror's diode at twice the area and current (its largest term), the output
       replicas at 155 uA (the output pair's current 9 % lower), the vbi filter at 100 ohm
       so that vbb still settles in time. More replica fingers were not used: each carries
       its unit current, over the bias block's 1 mA.
     - Row idd_hi_mismatch (10 samples at tt, mean + 3 sigma, 43.98 mA, run C). The
       sigma of each device group is in the failure notes. gain_hi_mismatch holds at
       ss_hot (9.79 dB least, run C).
   * - L3
     - gain_hi and gain_step were judged on the typical samples alone, so the least-gain
       corner never reached the table.
     - serious (lock)
     - The locked rows hold every corner; gain_hi_mismatch (10 samples at ss_hot) and
       gain_step_mismatch (10 samples at tt) are locked rows; the project's own
       servo_margin row went when the lock took it.
     - The sign-off table of run C shows gain_hi at all four corners (10.17 dB least,
       ss_hot) and both mismatch rows.
   * - L4
     - Of 14 slips planted in measure/, the tests missed a band minimum that drops the
       upper edge point, the voltage run accepted as the current run, and a repeated
       vector name in a wrdata header.
     - moderate
     - A test for each.
     - tests/test_rf.py (least value on the first and on the last point of the band),
       tests/test_loop.py (the voltage run given twice must fail), tests/test_wrdata.py
       (tests/cases/tone_repeated_name.dat must fail). Each of the three slips, planted
       in a copy of measure/, fails its new test; the other eleven were not planted again.
   * - L5
     - Bench sp sampled 20 points a decade, so a narrow dip of K or mu between points
       was not seen.
     - moderate
     - 100 points a decade from 0.1 to 20 GHz in both ranges, and the exact 4.5 GHz point.
     - Benches sp, pkgsp and wires.
   * - L6
     - The README's table quoted the typical samples' least gain as the worst, and did
       not say where the table lands or how long a run takes.
     - minor
     - The README's results follow the sign-off table with the worst corner named, and
       give the table's place and the run's time.
     - README, "Results".
   * - P1
     - With the balun's return on vss, the load current crossed the vss bond (0.63 dB at
       1 nH) and put 4.5 GHz on the input pair's ground.
     - serious
     - The secondary returns through its own pin rfgnd, part of the RF reference in every
       bench.
     - Bench pkgtone puts rfgnd behind its own 1 nH bond beside vdd and prints the cost
       (row rfgnd_cost, printed: -0.17 to 0.98 dB, run C).
   * - P2
     - Bonds without mutual inductance flatter a split ground.
     - serious
     - Neighbouring bonds couple with k = 0.4 in the README's pad order (vssi beside
       vsso); the fix rests on the damped decoupling, not on the split alone.
     - Bench pkg (coupled bonds). At k = 0.5 the worst envelope ratio read 0.00092 at
       ff_cold on the schematic (``--at kbond=0.5``); not repeated with the core extracted.
   * - P3
     - K and mu of the terminated two-port cannot see a mode of the vss node, and a
       largest-swing figure cannot tell growth from decay.
     - serious
     - The envelope ratio of rfout and of each on-chip supply node between a late and an
       earlier window after a current kick into each ground pin, on a 10 ps grid.
     - measure/envelope.py with tests/test_envelope.py (decaying and growing rings, both
       orders, a coarse grid and a garbled input refused); the proof on the one-vss
       design (L1).
   * - P4
     - More replica fingers cannot close the current budget without breaking the bias
       block's 1 mA.
     - moderate
     - Less output current (see L2).
     - Rows idd_hi_mismatch and bias_current (0.946 mA at tt, run C).
   * - P5
     - Resistances added at the core's ports cannot stand for the per-side wiring or the
       tuning MIMs' plates.
     - moderate
     - Capacitance stays the extraction; the layout script computes the wiring
       resistances from the drawn geometry, and bench wires inserts them at those
       devices' terminals in the extracted netlist.
     - Bench wires (row gain_wires, every corner; see R2).
   * - C1
     - The drains' common mode rings near 26 GHz with the balun halves' leakage
       inductance. The first drawn core oscillated there; the mirrored core had a damping
       ratio of 0.010, which no bench measured.
     - serious
     - A common-mode damper in the top (an 8 um MIM from each drain to one node, and
       res_high_po from there to vsso).
     - Bench corecm (row core_cm_damping, at least 0.02, every corner; least
       0.038 at ss_cold, run D). On the first drawn core it reads -0.004 at ss_cold;
       tests/test_resonance.py.
   * - C2
     - P1dB missed +2 dBm at the slow corners (transistors +0.66 dBm at ss_hot): the
       output CS devices sat at 0.29 to 0.40 V of Vds, under the plan's 0.4 to 0.6 V,
       and left saturation at their current peaks; the tank sat low at the cap-high
       corners.
     - serious
     - The cascode gate from a Vgs multiplier on a long device at 6 to 9 (vca 1.46 to
       1.50 V, CS devices at 0.50 to 0.58 V); tuning MIMs at 23.5 um. The vca window
       moved to 1.4 to 1.6 V with it.
     - Rows p1db (model) and cs_vds (bench bias), every corner, run D; ``make p1db``
       for the transistors.

Review of the signed-off design
-------------------------------

The design signed off at four corners was read and run outside CI (S1 to S11): netlists
and operating points, the held-out operating points with every bench and the transistors'
power sweep, S-parameters across the channel, a late and an absent iref, device voltages
to bulk, a fresh clone's first command, and slips planted in the measurement code.
Figures below are from run F unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - P1dB and S11 missed at ss, 85 C, 1.71 V with R and C high: P1dB +1.40 dBm (model)
       and +1.11 dBm (transistors) against +2 dBm; s11_hi -9.06 dB extracted. The
       crossings had been run without the model.
     - serious
     - The corner is locked as ss_hot_rch. Input pair at 60 fingers on 160 ohm,
       feedback 146 ohm, 1.75 kohm across the input pins, output replicas at 150 uA,
       tuning MIMs at 23.2 um sized for the silicon tank (Nitrel design failures, "P1dB and
       s11_hi missed at ss, 85 C, 1.71 V with R and C high").
     - Every row at ss_hot_rch in CI: p1db +2.61 dBm (model), s11_hi -11.87 dB,
       s11_lo -13.36 dB, run F. ``make p1db`` at five corners: transistors +2.22 dBm against the model's +2.61 dBm at ss_hot_rch, the two within 0.40 dB at every corner (page "Nitrel's P1dB: transistors against the model"); at the three crossings within 0.5 dB except x_ff_hot_lv, where the model is 0.55 dB the lower (listed in signoff/pending).
   * - S2
     - No defined off state: iref arriving after a long absence sends 151 mA for 225 ns
       at ff_cold (77 mA at tt) through the output stack.
     - serious
     - Not built yet: the enable pin with a defined off state is the plan's next mode
       ("Enable and power-down").
     - Not covered yet. Bench late_iref (``make crossings``, five corners) records the
       bias lines' settling and the gain after a late iref today; it holds no current
       peak.
   * - S3
     - xmpc, which sources icas, sat 0.016 V from triode at ss_hot; vca followed vdd at
       0.22 V/V there.
     - serious
     - icas from its own low-density PMOS pair (0.6 uA a finger), vca's filter at
       490 ohm (Nitrel design failures, "The cascode-gate source sat at the edge of triode").
     - Row cas_source_headroom (bench bias, at least 0.1 V, every corner):
       0.114 V least at ss_hot_rch, run F; vca_supply printed
       (11.2 to 13.7 mV over 1.71 to 1.89 V).
   * - S4
     - The tank is off-centre across UWB channel 3 at the cap corners, and S22 is poor
       at ss_hot.
     - serious for the use
     - A four-bit tuning trim (pins trim3 to trim0, switched MIM units across the tank),
       its code picked by the channel figures (items M2, M3).
     - Bench trim at every corner, rows trim_* (run I); at the default code S22 at 4.5 GHz
       still reads -7.07 dB at ss_hot (s22_hi, printed).
   * - S5
     - The extraction counts each MIM's plates twice: 49.0 fF beside a lone 23.5 um MIM's
       1120 fF; the tuning MIMs were sized on it.
     - serious for centring
     - The tuning MIMs sized on the corrected figure (23.2 um); bench silicon removes each
       MIM's excess, computed from its drawn geometry and the kit's overlap figures, from
       the extracted netlist (Nitrel design failures, "The extraction counts each MIM's plates
       twice").
     - tests/test_mim_excess.py (lone MIMs of 8, 23.5 and 28 um extracted against the
       computed excess); bench silicon's rows silicon_gain_hi, silicon_s11_hi,
       silicon_s11_lo and silicon_gain_step at every corner, run F. No locked row misses
       only in the command's extraction, so no 'tool:' row is listed.
   * - S6
     - Output drains reach 2.35 V to bulk at ff_cold with +5.9 dBm out; the stress rows
       held Vds, Vgs and Vgd only.
     - moderate
     - Junction rows against the kit's documented ranges for nfet_01v8 (SkyWater SKY130
       PDK documentation, "Device Details", "1.8V NMOS FET"): source junction 1.95 V,
       drain junction 3.9 V, forward bias 0.3 V; the device rows tightened from 1.98 to
       1.95 V; the datasheet's absolute maximum ratings.
     - Rows stress_*_junction_tran (every corner) and stress_*_junction_full (ff_cold):
       drain 2.44 V, source 1.00 V at full drive, run F.
   * - S7
     - The low range draws 19.0 mA against 41.7 mA at tt for 10.4 dB less gain: the vbb
       replica's current flows on in the low range.
     - moderate
     - Not built yet: switching the replica off in the low range is part of the plan's
       next mode ("Enable and power-down").
     - Not covered yet. Bench idd prints the low range's current (21.18 mA at tt,
       run F).
   * - S8
     - ``make sim`` failed on a fresh clone (no layout), then ran 11 min on every core
       with no progress line and ten mismatch samples.
     - serious for users
     - ``make sim`` builds the layout, runs benches sp, tran and idd at tt without
       samples, prints a line as each starts and ends, and ends with their tables.
     - .ci/run runs ``make sim`` in its fresh clone before ``make check`` (run F).
   * - S9
     - Of 20 slips planted in the measurement code 11 were caught; no test imported eight
       of the post scripts; four garbled-table tests passed on a missing file.
     - moderate
     - Known-answer tests of every post script, worst picked in both orders, missing and
       garbled inputs each asserting its message.
     - ``make test``; tests/slips.py (run by hand) planted 74 slips, one at a time in
       copies: 73 caught, the miss listed in tests/slips.md.
   * - S10
     - CI took 32 min 55 s on 8 cores with four corners; the package fault's three-bond
       sweep took 1492 s alone.
     - moderate
     - Transient benches at steps of at most 5 ps with KLU (four times sooner); bench pkg
       one bond a run, its rows at the two cold corners where they bind, the package
       fault at 2 nH only; pkgtone and the long sweeps as make targets (``make pkgtone``,
       ``make p1db``, ``make crossings``).
     - .ci/run prints its wall time: 13 min 26 s on 8 cores, run F. CPU per bench:
       page "Nitrel: CPU per bench".
   * - S11
     - The datasheet lacked S22, reverse isolation, the low range's current, the current
       per corner, absolute maximum ratings and group delay; cs_vds's text and the P1dB
       worst disagreed between pages; the crossings page was stale.
     - moderate
     - The datasheet's results, figures and plots regenerated from one run with those
       figures added; the P1dB page and the crossings page remade on the same circuit.
     - The datasheet (run F), the pages "Nitrel's P1dB: transistors against the model" and
       "Nitrel at the crossings", each naming its run.

Review of the modes plan
------------------------

The plan's next part (tuning trim, enable and power-down) was reviewed by reading and
hand calculation before it was built. The tuning trim is built (M2, M3, M4, M6, with run
I's figures); the enable pin is not yet, and its rows name what will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Wake-up surges whether vca is discharged or held on its string when off.
     - serious
     - Off disconnects icas and the string and holds vca on its MIM; vbi, vba and vbb
       clamped until vca is near its level; off current also at ff, 85 C, 1.89 V.
     - Not built yet (wake and off-current benches).
   * - M2
     - A two-bit trim reaches one step on one side of the MIM's corner spread.
     - serious
     - Four binary-weighted bits, mid-scale default 1000. Built larger than planned: the
       drawn first units reached 201 fF up at ss_hot where about 260 fF was needed in
       silicon, so the least unit is 155 fF a MIM on 70 um of switch (steps 45 to 69 fF;
       Nitrel design failures, "The first trim units did not span the tank's spread").
     - Rows trim_reach_down and trim_reach_up (at least 225 fF: 386 and 332 fF least,
       ss_hot), trim_step_min (at least 10 fF: 45.5 fF) and trim_step_max (at most
       80 fF: 69.2 fF, ff_cold), bench trim at every corner, run I; the fault
       trim_bits_swapped (trim3 and trim0 swapped) fails trim_step_min.
   * - M3
     - S22 across the channel cannot reach -6 dB with the tank centred.
     - serious
     - The code picked by the channel figures, S22 first; channel S22 budget -5 dB,
       -10 dB at the centre.
     - Rows trim_ripple, trim_gain_min, trim_s22_centre and trim_s22_channel at the
       picked code, every corner (codes 3 to 13; channel S22 -5.13 dB at worst,
       ss_hot_rch), and the same on the silicon-corrected core, rows silicon_trim_* (codes
       5 to 15; -5.47 dB at worst, tt), run I. Channel S22 and the ripple pull opposite
       ways as the tank moves, so the search takes the code with the most room to the
       tightest budget: 0.13 dB at worst.
   * - M4
     - Locked rows pay the trim switches' loss without their tuning: up to 0.3 dB off
       P1dB at the default code.
     - serious
     - The switches sized for their loss (row trim_loss, at most 0.3 dB) and the fixed
       tuning MIMs (18.55 um) for P1dB at both slow hot corners with that loss in it.
       The plan's +2.5 dBm at ss_hot_rch is not met on the extraction.
     - Row p1db at five corners (+2.21 dBm least, ss_hot_rch, on the command's extraction;
       +2.60 dBm least in silicon, ss_hot, bench silicon), row trim_loss (0.27 dB at
       ss_hot_rch), run I. ``make p1db`` (page "Nitrel's P1dB: transistors against the
       model", commit 6fd4453): its stepped sweep, 44 ns a step, reads +1.81 dBm at
       ss_hot_rch on the extraction; its steps end before the input stage's bias has
       settled under drive, so that is not a steady-state P1dB, and a held tone was not
       measured (listed in signoff/pending).
   * - M5
     - CI could not hold 30 minutes with a fifth corner, the trim and enable benches and
       more configurations.
     - serious
     - As S10.
     - .ci/run's printed wall time: 25 min 7 s on 8 cores, run I (30 min 48 s in run H,
       with make sim before make check); page "Nitrel: CPU per bench". The trim's fault
       aims at bench bias, not at bench stress (500 s a run with the trim drawn); the
       enable benches are not built yet.
   * - M6
     - The trim switch's sides, pulled to ground when off, swing below ground and the
       off switch conducts; pulled to vdd, its gate-to-side voltage reaches 2.2 V.
     - serious
     - Hold the off switch's sides near vdd/2 (vmid, a divider in nitrel_bias, through a
       transmission gate and 20 kohm a side).
     - Rows stress_*_trim0 (bench stress at code 0000, +8.4 dBm out, ff_cold: no junction
       forward, 1.81 V largest terminal voltage) and rows trim_off_bias_low and
       trim_off_bias_high (bench bias: off sides' bias 0.93 to 1.13 V at 390 ns), run I;
       the fault trim_off_bias_grounded fails trim_off_bias_low.

Review of the release at five corners
-------------------------------------

The design after the step "every legal corner" was read and run outside CI. Its items R1
to R7 are kept here as F1 to F7, since R1 to R5 above name the plan's second review. They
belong to the step "every block drawn", which is not built yet, except where a row says.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - P1dB on silicon is not judged: bench silicon read +2.59 dBm at ss_hot, 0.09 dB
       over the +2.5 dBm budget before the trim switches' loss.
     - serious
     - An own row on bench silicon's P1dB at every corner, at the default code.
     - Not built yet. Bench silicon prints it with the trim built: +2.60 dBm least
       (ss_hot), run I.
   * - F2
     - The power-up surge grew to 92.6 mA at tt and 124 mA at ff_cold.
     - serious on a shared supply
     - The enable step's clamps hold vba and vbb until vca is near its level.
     - Not built yet (the enable step).
   * - F3
     - The supply current is read before it settles at ff_cold (43.24 mA at 279 ns,
       44.30 mA settled).
     - moderate
     - Read the current once it has settled, from a transient.
     - Not built yet.
   * - F4
     - Size comments that no longer match: "155 uA a finger"; the drains' damper "takes
       the most conductance".
     - minor
     - Each restated with its bench figure (nitrel_out's segment A, the damper in the top).
     - Reading.
   * - F5
     - Three slips in the measurement code survive (the envelope window's last step, the
       noise reader, the reciprocity tolerance).
     - moderate
     - A known-answer test for each.
     - Not built yet.
   * - F6
     - A generated page named a machine folder.
     - minor
     - The CPU page names its run by commit, date and command.
     - Page "Nitrel: CPU per bench" (run I).
   * - F7
     - The package fault guards nothing: no undone package fix makes bench pkg ring.
     - moderate
     - The fault stays listed; product slips outside the package fixes are to be tried.
     - Listed in signoff/pending; not built yet.

Review of the plan for drawn blocks and the top
-----------------------------------------------

The plan's steps "more drawn blocks" and "placed as one" were reviewed by reading; none of
it is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The whole amplifier's LVS could not match: the top holds the lumped balun, an ideal
       substrate resistor, wire estimates and the damper.
     - serious
     - The drawn top is its own cell, nitrel_macro, kit devices only; one ground domain
       isolated.
     - Not built yet (nitrel_whole's LVS).
   * - B2
     - A gain-difference budget measures the tank's tuning, not loss.
     - serious
     - Budget capacitance from outside the core; re-centre the fixed MIMs on every
       block's extraction; P1dB judged on silicon.
     - Not built yet.
   * - B3
     - The core's gate ports sit on opposite flanks.
     - serious
     - Move them to one edge about the axis; estimate the runs in the top until it is
       drawn.
     - Not built yet (S11 rows with every block drawn).
   * - B4
     - The cascode gate's AC ground runs across the join.
     - serious
     - A local vca MIM in the core; the route's resistance in benches wires and corecm.
     - Not built yet.
   * - B5
     - Replicas matched only within their own block.
     - serious
     - Draw the replica fingers inside the arrays they copy.
     - Not built yet.
