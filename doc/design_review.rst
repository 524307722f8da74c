Nitrel design review
====================

The plan was reviewed before any circuit was designed, from the specification and the
plan alone. Each finding below is a failing case shown by reading and calculation. A
second review of the plan added cases R1 to R5, found the same way with nothing
simulated. The table gives the fix and the run or test that covers it today.
A row that says "not covered yet" names the part that is still to be built; its item is
on the pending list (signoff/pending).

Figures quoted here come from run B, ``signoff run signoff/nitrel.toml -j 2`` on the
schematic (2026-12-25), the run that the README's results table names, or from the first
``make crossings`` (2026-12-25), which wrote the page "Nitrel at the crossings".
Figures quoted here come from run A, ``signoff run signoff/nitrel.toml`` on the schematic
(2026-12-25), the run that the README's results table names, and from run B,
``signoff run signoff/nitrel_out.toml -j 2`` on the drawn core (2026-12-25).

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
     - Bench sp at ss_hot prints gain_hi_db (11.3 dB on the schematic, run B). The
       extracted run comes with the drawn core. At the crossing with R and C high (ss,
       85 C, 1.71 V) the gain is 13.5 dB, but s11_hi misses there (-9.84 dB), make
       crossings; listed as pending.
     - Bench sp at ss_hot prints gain_hi_db (11.3 dB on the schematic, run A; 10.74 dB
       with the drawn core extracted, run B). The crossing with R and C high is not run
       yet.
   * - DR2
     - The input pair's Vds follows vdd while a fixed replica's does not, so its current
       and gain move with the supply.
     - serious
     - The vbi replica sits under a 48x copy of the pair's load, and a servo holds its
       current at a ratio of iref. With the current held, gm and output resistance still
       followed the drain (0.85 dB at ff_cold), so the pair uses L = 0.18 um and vca has
       no term in vdd.
     - Bench supply at every corner (row supply_gain; 0.37 dB at tt, 0.44 dB at ff_cold,
       run B). A supply run of nitrel_inp alone was not made.
   * - DR3
     - The budget formula assumes a matched input and leaves out the coupling network,
       cascode node and output conductance, up to 1 dB high.
     - serious
     - The model takes Z_in, the gain to the output gates, y21, y22 and the tank's C from
       block runs at the same corner.
     - Not covered yet: the model is not built.
   * - DR4
     - Bias lines with a 2 MHz filter were 60 to 110 mV short 200 ns after power-up.
     - serious
     - Filter corners of 8 MHz or more, icas of 0.3 mA, a settled check before every
       measurement window.
     - Benches tran (row settled, every corner), idd and modes print the settling of vbi,
       vba, vbb and vca. Bench late_iref, run by make crossings only, brings iref 1 us
       after the supply: the lines settle 139 to 191 ns after it and the tone gains 11.3 to
       17.9 dB at the four corners of the configuration.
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
       layout_p_to_n (one unit finger of side P wired to side N) fails lvs (run B).
   * - DR8
     - The tuning fault could not fail a row, and faults were left out of the CPU budget.
     - serious
     - The tuning fault is aimed at p1db and gain_hi, the range fault at gain_step.
     - Not covered yet: the model and the fault entries are not built.
   * - DR9
     - il_seg passes by 0.001 dB if k or Q are read off a rounded netlist.
     - moderate
     - The balun netlists are full-precision .param expressions of Lp, Ls, k and Q with R
       at exactly 4.5 GHz (done).
     - Not covered yet: the balun bench and its tests come with the model.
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
     - Not covered yet: the model is not built. The rule is in its pending item.
   * - R2
     - Capacitance-only extraction hides wire resistance: 0.5 ohm in series with the
       tuning MIMs and in each source lead would cost about 1.75 dB.
     - serious
     - The drawn core must be simulated with marked series resistances computed from its
       drawn source, drain and MIM wiring, where the flow extracts no resistance.
     - Bench wires of signoff/nitrel_out.toml, at every corner (row gain_wires): the
       layout script's computed resistances (0.035 to 0.038 ohm a tuning-MIM plate,
       0.039 ohm of source and 0.31 to 0.32 ohm of drain strap a side) cost 0.12 to
       0.13 dB; least 10.62 dB at ss_hot (run B). tests/test_wires.py tests the netlist
       edit.
   * - R3
     - The vbi replica needs a servo loop whose stability nothing checked.
     - moderate
     - The servo's output (so) and the replica's gate line (sg) are separate ports of
       the core, joined in the top, so the loop bench opens the servo there.
     - Bench loop (row servo_margin, every corner; least abs(1 + T) 0.81 at ff_cold, run B; the phase
       margins of 57 to 72 degrees are from run A, before the vbi filter became 100 ohm
       and 2 pF).
   * - R4
     - The only stress figures came from a -25 dBm tone in the high range, far below
       the swing of +5 dBm out.
     - serious
     - A transient at ff_cold with the drive of -10 dBm available (+5 dBm or more out in
       the high range), in both ranges.
     - Bench stress (rows stress_full and stress_drive at ff_cold).
   * - R5
     - Row model_gain can be met against the schematic while the model sits 0.8 dB above
       the extracted core.
     - moderate
     - The model bench's comparison run must use the extracted core, and its row name the
       core as its cell.
     - Not covered yet: the model and the layout are not built. The rule is in the model's
       pending item.
   * - L2
     - Each stage copies one replica finger (100:1 and 48:1), so the high-range supply
       current over mismatch at tt read 48.7 mA mean + 3 sigma (40 samples), over 48 mA.
     - moderate
     - The PMOS mirror's diode at twice the area and current (its largest term), the output
       replicas at 155 uA (the output pair's current 9 % lower), the vbi filter at 100 ohm
       so that vbb still settles in time. More replica fingers were not used: each carries
       its unit current, over the bias block's 1 mA.
     - Row idd_hi_mismatch (10 samples at tt, mean + 3 sigma, 44.06 mA, run B); 40 samples
       give 45.31 mA. The sigma of each device group is in the failure notes.
