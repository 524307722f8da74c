# Slips planted in scratch copies, and the tests that caught them

Written by tests/slips.py, a tool run by hand and not by `make test`. Rerun it after committing, with `build/venv/bin/python tests/slips.py` (it rewrites this file; `build/venv/bin/python tests/slips.py 3 7` runs only slips 3 and 7 and prints them).

This run: the committed tree of commit 202e9d4 (git archive), unpacked into copies under /tmp; each of the 74 slips below planted alone in its own copy, never in the product; `python -m pytest -q -p no:cacheprovider -rf tests` on each copy, 3 copies at once; each copy removed after its run. The suite on a copy without a slip ran first and passed (421 passed in 36.31s). A slip is caught when at least one test fails on its copy; a missed slip stays listed as missed.

73 of 74 caught.

| File | Slip | Caught by |
|---|---|---|
| benches/post_sp.py | gain from S12 (ports swapped) | `test_post_sp.py::test_spot_figures_at_4g5`, `test_post_sp.py::test_step_sign_follows_ranges` (+2 more) |
| benches/post_sp.py | S11 as 10 log | `test_post_sp.py::test_spot_figures_at_4g5`, `test_post_sp.py::test_main_prints_figures` (+2 more) |
| benches/post_sp.py | K band from 1 GHz, not 0.1 GHz | `test_post_sp.py::test_least_k_and_mu_at_band_edges`, `test_post_sp.py::test_least_k_follows_its_range` (+3 more) |
| benches/post_sp.py | figures at 12.25 GHz, not 4.5 GHz | `test_post_sp.py::test_spot_figures_at_4g5`, `test_post_sp.py::test_main_prints_figures` (+3 more) |
| benches/post_sp.py | range step's sign | `test_post_sp.py::test_spot_figures_at_4g5`, `test_post_sp.py::test_step_sign_follows_ranges` |
| benches/post_sp.py | least K taken from mu | `test_post_sp.py::test_least_k_and_mu_at_band_edges`, `test_post_sp.py::test_least_k_follows_its_range` (+2 more) |
| benches/post_sp.py | mu's frequency in MHz | `test_post_sp.py::test_least_k_and_mu_at_band_edges` |
| benches/post_supply.py | spread as last less first | `test_post_supply.py::test_gain_at_each_supply_and_spread` |
| benches/post_supply.py | gain from S12 (ports swapped) | `test_post_supply.py::test_gain_at_each_supply_and_spread`, `test_post_supply.py::test_main_prints_figures` |
| benches/post_supply.py | gain as 10 log | `test_post_supply.py::test_gain_at_each_supply_and_spread`, `test_post_supply.py::test_main_prints_figures` |
| benches/post_loop.py | pair band from 1 MHz, not 10 MHz | `test_post_loop.py::test_pair_margins`, `test_post_loop.py::test_run_frequencies_must_agree` (+1 more) |
| benches/post_loop.py | servo judged over the pair's band | `test_post_loop.py::test_servo_figures`, `test_post_loop.py::test_main_prints_figures` |
| benches/post_loop.py | DC gain as 10 log | `test_post_loop.py::test_servo_figures` |
| benches/post_loop.py | DC gain at the second point | `test_post_loop.py::test_servo_figures` |
| benches/post_loop.py | worst of four as the max | `test_post_loop.py::test_pair_margins`, `test_post_loop.py::test_main_prints_figures` |
| benches/post_loop.py | frequency match tolerance tenfold | `test_post_loop.py::test_run_frequencies_must_agree` |
| benches/post_loop.py | pair distance from +1, not -1 | `test_post_loop.py::test_pair_margins`, `test_post_loop.py::test_run_frequencies_must_agree` (+1 more) |
| benches/post_tran.py | tran tone window 20 ns early | `test_post_tran.py::test_tone_gain_power_and_harmonics`, `test_post_tran.py::test_tran_bench_figures` (+2 more) |
| benches/post_tran.py | power-up band 0.1 %, not 1 % | `test_post_tran.py::test_power_up_settling`, `test_post_tran.py::test_tran_bench_figures` (+4 more) |
| benches/post_tran.py | power-up final value from the trace's end, not the operating point | `test_post_tran.py::test_power_up_settling` |
| benches/post_tran.py | low-range vbb bound 100 mV, not 10 mV | `test_post_tran.py::test_range_edges`, `test_post_tran.py::test_vbb_not_low_in_low_range_fails` |
| benches/post_tran.py | vca excursion as the lesser edge | `test_post_tran.py::test_range_edges`, `test_post_tran.py::test_modes_main_prints_figures` |
| benches/post_tran.py | excursion reference 1 ns after the edge | `test_post_tran.py::test_range_edges`, `test_post_tran.py::test_modes_main_prints_figures` |
| benches/post_tran.py | modes windows lo and hi2 swapped | `test_post_tran.py::test_modes_tone_windows`, `test_post_tran.py::test_modes_main_prints_figures` |
| benches/post_tran.py | AC source power on 50 ohm (factor 2) | `test_post_tran.py::test_ac_gain_and_difference`, `test_post_tran.py::test_ac_point_within_1e_6_of_4g5` (+2 more) |
| benches/post_tran.py | AC frequency tolerance tenfold | `test_post_tran.py::test_ac_point_within_1e_6_of_4g5` |
| benches/post_tran.py | idd window 10 ns early | `test_post_tran.py::test_supply_current_windows`, `test_post_tran.py::test_idd_main_prints_figures` (+1 more) |
| benches/post_tran.py | ripple as std, not peak to peak | `test_post_tran.py::test_supply_current_windows` |
| benches/post_tran.py | quiet window into the tone | `test_post_tran.py::test_quiet_output_peak`, `test_post_tran.py::test_tran_bench_figures` |
| benches/post_tran.py | hd2 from the third harmonic | `test_post_tran.py::test_tone_gain_power_and_harmonics`, `test_post_tran.py::test_modes_tone_windows` |
| benches/post_tran.py | modes hi window 5 ns late | `test_post_tran.py::test_modes_tone_windows` |
| benches/post_tran.py | tran tone window 2 ns late | `test_post_tran.py::test_tone_gain_power_and_harmonics`, `test_post_tran.py::test_tran_bench_figures` (+1 more) |
| benches/post_tran.py | power-up judged to 300 ns, past the low edge | `test_post_tran.py::test_modes_main_prints_figures` |
| benches/post_late_iref.py | settling from 1020 ns, not 1040 ns | `test_post_late_iref.py::test_settling_after_iref`, `test_post_late_iref.py::test_main_prints_figures` |
| benches/post_late_iref.py | drain low as the higher drain | `test_post_late_iref.py::test_levels_while_iref_absent`, `test_post_late_iref.py::test_main_prints_figures` |
| benches/post_late_iref.py | wait window into iref's ramp | `test_post_late_iref.py::test_levels_while_iref_absent`, `test_post_late_iref.py::test_main_prints_figures` (+1 more) |
| benches/post_late_iref.py | idle current in the tone window | `test_post_late_iref.py::test_idle_current_and_tone` |
| benches/post_late_iref.py | slowest line as the quickest | `test_post_late_iref.py::test_settling_after_iref`, `test_post_late_iref.py::test_main_prints_figures` |
| benches/post_late_iref.py | AC frequency tolerance a tenth | `test_post_late_iref.py::test_ac_point_within_1e_6_of_4g5` |
| benches/post_late_iref.py | AC load 100 ohm (factor 2) | `test_post_late_iref.py::test_idle_current_and_tone`, `test_post_late_iref.py::test_ac_gain_below_tran` (+1 more) |
| benches/post_late_iref.py | tone window 5 ns late | `test_post_late_iref.py::test_idle_current_and_tone`, `test_post_late_iref.py::test_ac_gain_below_tran` |
| benches/post_corecm.py | common mode from vp - vn | `test_post_corecm.py::test_damping_of_each_mode_and_range`, `test_post_corecm.py::test_main_prints_figures` (+3 more) |
| benches/post_corecm.py | differential from vp + vn | `test_post_corecm.py::test_damping_of_each_mode_and_range`, `test_post_corecm.py::test_main_prints_figures` (+4 more) |
| benches/post_corecm.py | common-mode band from 2 GHz | `test_post_corecm.py::test_damping_of_each_mode_and_range`, `test_post_corecm.py::test_main_prints_figures` (+1 more) |
| benches/post_corecm.py | worst range as the max | `test_post_corecm.py::test_damping_of_each_mode_and_range`, `test_post_corecm.py::test_main_prints_figures` |
| benches/post_corecm.py | common-mode admittance halved (factor 2) | missed (zeta = G / (w0 dB/dw) and f0 do not depend on the admittance's scale, so no figure changes) |
| benches/post_pkg.py | late window 1 ns later | `test_post_pkg.py::test_worst_over_nodes_and_ranges`, `test_post_pkg.py::test_quiet_node_judged_against_floor` (+2 more) |
| benches/post_pkg.py | floor tenfold | `test_post_pkg.py::test_quiet_node_judged_against_floor` |
| benches/post_pkg.py | largest step tenfold | `test_post_pkg.py::test_coarse_steps_fail` |
| benches/post_pkg.py | worst range as the min | `test_post_pkg.py::test_worst_over_nodes_and_ranges`, `test_post_pkg.py::test_main_prints_figures` (+1 more) |
| benches/post_pkg.py | low range read from the high range's file | `test_post_pkg.py::test_worst_over_nodes_and_ranges`, `test_post_pkg.py::test_coarse_steps_fail` (+4 more) |
| benches/post_pkg.py | late envelope of the worst-ratio node, not the loudest | `test_post_pkg.py::test_worst_over_nodes_and_ranges`, `test_post_pkg.py::test_quiet_node_judged_against_floor` (+1 more) |
| benches/post_pkg.py | first node, not the worst | `test_post_pkg.py::test_worst_over_nodes_and_ranges`, `test_post_pkg.py::test_quiet_node_judged_against_floor` (+2 more) |
| benches/post_pkg.py | late envelope in mV, not uV | `test_post_pkg.py::test_worst_over_nodes_and_ranges`, `test_post_pkg.py::test_main_prints_figures` (+1 more) |
| benches/post_pkg.py | both windows 1 ns later | `test_post_pkg.py::test_worst_over_nodes_and_ranges`, `test_post_pkg.py::test_quiet_node_judged_against_floor` (+2 more) |
| benches/post_pkgsp.py | worst range's K as the max | `test_post_pkgsp.py::test_least_k_and_mu_of_both_ranges`, `test_post_pkgsp.py::test_main_prints_figures` |
| benches/post_pkgsp.py | mu of the low range from K | `test_post_pkgsp.py::test_least_k_and_mu_of_both_ranges` |
| benches/post_pkgtone.py | cost's sign | `test_post_pkgtone.py::test_cost_of_the_bond`, `test_post_pkgtone.py::test_main_prints_figures` |
| benches/post_pkgtone.py | window 2 ns early | `test_post_pkgtone.py::test_cost_of_the_bond`, `test_post_pkgtone.py::test_main_prints_figures` (+1 more) |
| benches/post_pkgtone.py | gain at 9 GHz, not 4.5 GHz | `test_post_pkgtone.py::test_cost_of_the_bond`, `test_post_pkgtone.py::test_main_prints_figures` |
| measure/tgain.py | available power twice | `test_tgain.py::test_power_conversions`, `test_tgain.py::test_gain_synthetic_closed_form` (+12 more) |
| measure/settle.py | settling band 10 % | `test_settle.py::test_settle_exponential_rise`, `test_settle.py::test_settle_counts_from_t_from` (+9 more) |
| measure/resonance.py | damping twice | `test_resonance.py::test_one_tank_known_zeta`, `test_resonance.py::test_negative_damping_reads_negative` (+5 more) |
| measure/envelope.py | floor tenfold | `test_envelope.py::test_floor_holds_quiet_nodes`, `test_post_pkg.py::test_quiet_node_judged_against_floor` |
| benches/silicon.py | excess of one MIM a net pair, not their sum | `test_silicon.py::test_excess_comes_off_each_pair_to_the_attofarad` |
| benches/silicon.py | half the excess taken off | `test_silicon.py::test_excess_comes_off_each_pair_to_the_attofarad` |
| benches/silicon.py | peak refined the wrong way | `test_silicon.py::test_peak_of_a_resonance_between_grid_points`, `test_silicon.py::test_figures_of_a_known_two_port` |
| benches/silicon.py | gain from S12 (ports swapped) | `test_silicon.py::test_figures_of_a_known_two_port` |
| benches/silicon.py | range step's sign | `test_silicon.py::test_figures_of_a_known_two_port` |
| layout/mim_excess.py | fringe reach of the open sides without the bottom plate's surround | `test_mim_excess.py::test_lone_mim_parasitic_is_the_excess_and_the_sidewall`, `test_silicon.py::test_excess_comes_off_each_pair_to_the_attofarad` |
| layout/mim_excess.py | area from the MIM's size, not the top plate's metal4 | `test_mim_excess.py::test_lone_mim_parasitic_is_the_excess_and_the_sidewall`, `test_silicon.py::test_excess_comes_off_each_pair_to_the_attofarad` (+1 more) |
| layout/mim_excess.py | default extract style's variants line not recognised | `test_mim_excess.py::test_figures_of_the_default_style_are_read`, `test_mim_excess.py::test_bad_technology_file_fails` |
| tests/cases/tone_cut_last_number.dat | case file deleted | `test_envelope.py::test_garbled_case_file_fails`, `test_wrdata.py::test_cut_last_number_raises` |
| tests/cases/sp_short_row.dat | case file deleted | `test_rf.py::test_garbled_sp_table_raises`, `test_touchstone.py::test_garbled_sweep_refused` (+1 more) |

Misses of earlier runs, and the mended test:

| File | Slip | Then |
|---|---|---|
| benches/post_pkgsp.py | mu of the low range from K | missed in the run on 348e07e: both cases of `test_post_pkgsp.py::test_least_k_and_mu_of_both_ranges` had the high range the worse for K and mu, so the lesser of the two ranges was never taken from the low range; mended in b765b74 (the low-range case's raised S12 made larger, and each case checks which range is the worse) |
| benches/silicon.py | gain from S12 (ports swapped) | missed in a run of slips 50, 51 and 67 only, on 97ad28a: no test read bench silicon's figures (figures_of); mended in 215ac43 (`test_silicon.py::test_figures_of_a_known_two_port` and its missing and garbled tables) |
