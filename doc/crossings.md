# Nitrel at the crossings

Generated whole by crossings/run.py from what its runs printed; do not edit it: rerun the script on a later tree.

- Made on 2026-12-25 21:27 UTC, commit bd462e3, by `python3 crossings/run.py --workers 4`, outside CI.
- 56 runs on 4 workers (one ngspice thread each): 35 min 57 s of wall time, 2 h 17 min of CPU time in all.
- Each run: `signoff sim crossings/nitrel_crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/BENCH/RUN`, with `--at NAME=VALUE` where the bench's rows set a parameter. crossings/nitrel_crossings.toml includes p1db/nitrel_p1db.toml, which includes signoff/nitrel.toml and adds the transistors' power sweep (bench p1db); it adds the crossing corners and bench late_iref. `make check` does not read it.
- Netlists: the output core nitrel_out drawn and extracted (capacitance only), as signoff/nitrel.toml names its layout; the other blocks from their schematics, which is why signoff calls the rows "on the schematic". Bench wires belongs to signoff/nitrel_out.toml, not to the sign-off configuration, and is not run here.
- No mismatch: every run is nominal (`--samples 0`).

**Missed: 2** (each marked MISSED below):

- stress_drive (stress) at x_ff_hot_lv: 4.09979 dBm (at least 5) (judged outside its corner list)
- P1dB at x_ff_hot_lv: model +3.72 dBm against the transistors' +4.27 dBm, -0.55 dB (bar 0.5 dB)

## Corners

| corner | process | vdd (V) | temp (C) | res | cap | why |
|---|---|---|---|---|---|---|
| x_ss_cold_hv | ss | 1.89 | -40 | high | high | Slow and cold at the high end of the supply. R and C high, as at ss_cold, so only the supply moves from a corner of the configuration: with slow cold devices and poly high, vca stands highest (its drop follows the poly), which is the top edge of its window. |
| x_ff_hot_lv | ff | 1.71 | 85 | low | low | Fast and hot at the low end of the supply. R and C low: fast devices' small Vgs and poly low give the lowest vca (the bottom edge of its window) and the tank detuned upward. |
| x_ff_cold_rcl | ff | 1.89 | -40 | low | low | Passives against transistors: ff_cold with R and C low |
| tt | tt | 1.8 | 27 | typical | typical | a corner of the sign-off configuration, for bench late_iref |
| ss_hot | ss | 1.71 | 85 | low | low | a corner of the sign-off configuration, for bench late_iref |
| ss_cold | ss | 1.71 | -40 | high | high | a corner of the sign-off configuration, for bench late_iref |
| ff_cold | ff | 1.89 | -40 | high | high | a corner of the sign-off configuration, for bench late_iref |
| ss_hot_rch | ss | 1.71 | 85 | high | high | a corner of the sign-off configuration, for bench late_iref |

## Rows at the crossings

Each cell is the figure that `signoff sim` printed at that crossing with the row's limit, and signoff's verdict: met, or MISSED. `--corner` makes signoff judge every row at the crossing, those whose corner list names other corners too: such rows are marked "judged outside its corner list", with that list, and a miss there is MISSED all the same. Stretch rows are printed and gate nothing. A bench whose rows set a parameter with `at` (pkg sets lbond) runs once for each value, and each row is read from its own value's run.

| bench | row | judged | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_rcl |
|---|---|---|---|---|---|
| sp | gain_hi | binds at every corner | 14.8983 dB (at least 7), met | 11.6892 dB (at least 7), met | 15.2389 dB (at least 7), met |
| sp | gain_step | binds at every corner | 10.6865 dB (at least 8.5, at most 11.5), met | 10.6843 dB (at least 8.5, at most 11.5), met | 10.8279 dB (at least 8.5, at most 11.5), met |
| sp | s11_hi | binds at every corner | -15.3177 dB (at most -10), met | -14.4481 dB (at most -10), met | -15.3015 dB (at most -10), met |
| sp | s11_lo | binds at every corner | -16.7075 dB (at most -10), met | -14.3668 dB (at most -10), met | -13.4313 dB (at most -10), met |
| sp | k_hi | binds at every corner | 40.9497 (at least 1), met | 38.7513 (at least 1), met | 30.4373 (at least 1), met |
| sp | k_lo | binds at every corner | 107.363 (at least 1), met | 107.876 (at least 1), met | 80.8956 (at least 1), met |
| sp | s22_hi | stretch: printed, gates nothing | -10.8526 dB (no limit), printed | -6.17143 dB (no limit), printed | -6.0052 dB (no limit), printed |
| sp | s22_lo | stretch: printed, gates nothing | -10.544 dB (no limit), printed | -5.66887 dB (no limit), printed | -5.58835 dB (no limit), printed |
| sp | rev_hi | stretch: printed, gates nothing | -55.9184 dB (no limit), printed | -52.4229 dB (no limit), printed | -53.8503 dB (no limit), printed |
| sp | rev_lo | stretch: printed, gates nothing | -53.489 dB (no limit), printed | -50.9076 dB (no limit), printed | -51.9123 dB (no limit), printed |
| sp | gd_hi | stretch: printed, gates nothing | 0.305403 ns (no limit), printed | 0.295279 ns (no limit), printed | 0.29031 ns (no limit), printed |
| sp | gd_min_hi | stretch: printed, gates nothing | 0.208562 ns (no limit), printed | 0.21683 ns (no limit), printed | 0.211375 ns (no limit), printed |
| sp | gd_max_hi | stretch: printed, gates nothing | 0.373363 ns (no limit), printed | 0.326646 ns (no limit), printed | 0.323863 ns (no limit), printed |
| supply | supply_gain | binds at every corner | 0.369334 dB (at most 0.6), met | 0.329387 dB (at most 0.6), met | 0.359119 dB (at most 0.6), met |
| loop | loop_margin | binds at every corner | 0.90654 (at least 0.5), met | 0.900715 (at least 0.5), met | 0.89116 (at least 0.5), met |
| loop | servo_margin | binds at every corner | 0.847641 (at least 0.5), met | 0.876555 (at least 0.5), met | 0.882599 (at least 0.5), met |
| tran | function | binds at every corner | 14.7615 dB (at least 7), met | 11.7012 dB (at least 7), met | 15.2496 dB (at least 7), met |
| tran | settled | binds at every corner | 168.773 ns (at most 200), met | 155.25 ns (at most 200), met | 132.195 ns (at most 200), met |
| tran | tran_vs_ac | binds at every corner | 0.136747 dB (at most 0.3), met | 0.0119383 dB (at most 0.3), met | 0.0107084 dB (at most 0.3), met |
| tran | stress_tran | binds at every corner | 1.42113 V (at most 1.95), met | 1.15676 V (at most 1.95), met | 1.3626 V (at most 1.95), met |
| tran | stress_source_junction_tran | binds at every corner | 0.537382 V (at most 1.95), met | 0.595631 V (at most 1.95), met | 0.594659 V (at most 1.95), met |
| tran | stress_drain_junction_tran | binds at every corner | 1.95299 V (at most 3.9), met | 1.75054 V (at most 3.9), met | 1.9557 V (at most 3.9), met |
| tran | stress_forward_tran | binds at every corner | 0 V (at most 0.3), met | 0 V (at most 0.3), met | 0 V (at most 0.3), met |
| modes | function_modes | judged outside its corner list (tt) | 14.7118 dB (at least 7), met | 11.6855 dB (at least 7), met | 15.2478 dB (at least 7), met |
| modes | vca_excursion | judged outside its corner list (tt) | 6.27532 mV (at most 10), met | 8.51822 mV (at most 10), met | 6.49168 mV (at most 10), met |
| modes | vba_excursion | judged outside its corner list (tt) | 3.71116 mV (at most 10), met | 5.01797 mV (at most 10), met | 4.51227 mV (at most 10), met |
| modes | range_settle | judged outside its corner list (tt) | 116.907 ns (at most 200), met | 91.606 ns (at most 200), met | 84.966 ns (at most 200), met |
| idd | idd_hi | judged outside its corner list (tt) | 42.0198 mA (at most 48), met | 43.8681 mA (at most 48), met | 44.4601 mA (at most 48), met |
| idd | idd_hi_corners | stretch: printed, gates nothing | 42.0198 mA (no limit), printed | 43.8681 mA (no limit), printed | 44.4601 mA (no limit), printed |
| idd | idd_lo_corners | stretch: printed, gates nothing | 21.2132 mA (no limit), printed | 21.2612 mA (no limit), printed | 21.4331 mA (no limit), printed |
| model | p1db | binds at every corner | 4.63746 dBm (at least 2), met | 3.72484 dBm (at least 2), met | 5.73409 dBm (at least 2), met |
| model | p1db_stretch | stretch: printed, gates nothing | 4.63746 dBm (at least 5), missed (stretch, gates nothing) | 3.72484 dBm (at least 5), missed (stretch, gates nothing) | 5.73409 dBm (at least 5), met |
| model | model_gain | binds at every corner | 0.19323 dB (at most 0.5), met | 0.121155 dB (at most 0.5), met | 0.0906198 dB (at most 0.5), met |
| model | gain_seg_model | stretch: printed, gates nothing | 15.0915 dB (no limit), printed | 11.8104 dB (no limit), printed | 15.3295 dB (no limit), printed |
| model | gain_plain_model | stretch: printed, gates nothing | 15.8674 dB (no limit), printed | 12.8788 dB (no limit), printed | 16.3701 dB (no limit), printed |
| balun | il_seg | binds at every corner | 1.11607 dB (at least 1.115, at most 1.125), met | 1.11607 dB (at least 1.115, at most 1.125), met | 1.11607 dB (at least 1.115, at most 1.125), met |
| balun | il_plain | binds at every corner | 1.56141 dB (at least 1.555, at most 1.565), met | 1.56141 dB (at least 1.555, at most 1.565), met | 1.56141 dB (at least 1.555, at most 1.565), met |
| stress | stress_full | judged outside its corner list (ff_cold) | 1.71097 V (at most 1.95), met | 1.37368 V (at most 1.95), met | 1.70804 V (at most 1.95), met |
| stress | stress_source_junction_full | judged outside its corner list (ff_cold) | 0.938754 V (at most 1.95), met | 1.12809 V (at most 1.95), met | 0.988635 V (at most 1.95), met |
| stress | stress_drain_junction_full | judged outside its corner list (ff_cold) | 2.36916 V (at most 3.9), met | 2.0712 V (at most 3.9), met | 2.40566 V (at most 3.9), met |
| stress | stress_forward_full | judged outside its corner list (ff_cold) | 0 V (at most 0.3), met | 0 V (at most 0.3), met | 0 V (at most 0.3), met |
| stress | stress_drive | judged outside its corner list (ff_cold) | 5.99603 dBm (at least 5), met | 4.09979 dBm (at least 5), **MISSED** | 7.10072 dBm (at least 5), met |
| bias | bias_current | judged outside its corner list (tt) | 0.956002 mA (at most 1), met | 0.970091 mA (at most 1), met | 0.965733 mA (at most 1), met |
| bias | cas_current | judged outside its corner list (tt) | 0.267176 mA (at most 0.5), met | 0.272842 mA (at most 0.5), met | 0.268424 mA (at most 0.5), met |
| bias | vca_window | binds at every corner | 1.50438 V (at least 1.4, at most 1.6), met | 1.44017 V (at least 1.4, at most 1.6), met | 1.44527 V (at least 1.4, at most 1.6), met |
| bias | cs_vds | binds at every corner | 0.514105 V (at least 0.4, at most 0.6), met | 0.579514 V (at least 0.4, at most 0.6), met | 0.577179 V (at least 0.4, at most 0.6), met |
| bias | cas_source_headroom | binds at every corner | 0.312719 V (at least 0.1), met | 0.176893 V (at least 0.1), met | 0.373947 V (at least 0.1), met |
| bias | vca_supply | stretch: printed, gates nothing | 11.23 mV (no limit), printed | 13 mV (no limit), printed | 11.26 mV (no limit), printed |
| pkg | pkg_quiet_0n5 (lbond = 0.5n) | judged outside its corner list (ff_cold, ss_cold) | 0.00319402 (at most 0.5), met | 0.000415499 (at most 0.5), met | 0.000155554 (at most 0.5), met |
| pkg | pkg_quiet_1n0 (lbond = 1n) | judged outside its corner list (ff_cold, ss_cold) | 0.000777301 (at most 0.5), met | 0.000112275 (at most 0.5), met | 3.46226e-05 (at most 0.5), met |
| pkg | pkg_quiet_2n0 (lbond = 2n) | judged outside its corner list (ff_cold, ss_cold) | 0.000204544 (at most 0.5), met | 3.69264e-05 (at most 0.5), met | 1.36052e-05 (at most 0.5), met |
| pkgsp | pkg_gain_hi | binds at every corner | 14.842 dB (at least 7), met | 11.6248 dB (at least 7), met | 15.1661 dB (at least 7), met |
| pkgsp | pkg_s11_hi | binds at every corner | -15.3077 dB (at most -10), met | -14.4386 dB (at most -10), met | -15.2933 dB (at most -10), met |
| pkgsp | pkg_s11_lo | binds at every corner | -16.7004 dB (at most -10), met | -14.3642 dB (at most -10), met | -13.4332 dB (at most -10), met |
| pkgsp | pkg_k | binds at every corner | 41.2902 (at least 1), met | 39.0635 (at least 1), met | 30.7298 (at least 1), met |
| pkgsp | pkg_mu | stretch: printed, gates nothing | 1.04674 (no limit), printed | 1.04672 (no limit), printed | 1.04673 (no limit), printed |
| corecm | core_cm_damping | binds at every corner | 0.0365482 (at least 0.02), met | 0.0563417 (at least 0.02), met | 0.0569589 (at least 0.02), met |
| silicon | silicon_gain_hi | binds at every corner | 15.3916 dB (at least 7), met | 11.2119 dB (at least 7), met | 14.7463 dB (at least 7), met |
| silicon | silicon_s11_hi | binds at every corner | -15.3438 dB (at most -10), met | -14.5173 dB (at most -10), met | -15.2812 dB (at most -10), met |
| silicon | silicon_s11_lo | binds at every corner | -16.7255 dB (at most -10), met | -14.3715 dB (at most -10), met | -13.3938 dB (at most -10), met |
| silicon | silicon_gain_step | binds at every corner | 10.6791 dB (at least 8.5, at most 11.5), met | 10.7316 dB (at least 8.5, at most 11.5), met | 10.8687 dB (at least 8.5, at most 11.5), met |
| silicon | silicon_s22_hi | stretch: printed, gates nothing | -14.6372 dB (no limit), printed | -4.56825 dB (no limit), printed | -4.45 dB (no limit), printed |
| silicon | silicon_f_peak | stretch: printed, gates nothing | 4.31346 GHz (no limit), printed | 4.79183 GHz (no limit), printed | 4.80702 GHz (no limit), printed |
| p1db | p1db_transistors | stretch: printed, gates nothing | 4.2972 dBm (no limit), printed | 4.27245 dBm (no limit), printed | 6.13264 dBm (no limit), printed |

Rows with mismatch samples run without samples here (nominal): gain_hi_mismatch (10 samples in the configuration) is row gain_hi here, the same figure and limits without samples; gain_step_mismatch (10 samples in the configuration) is row gain_step here, the same figure and limits without samples; idd_hi_mismatch (10 samples in the configuration) is row idd_hi here, the same figure and limits without samples.

## P1dB: transistors against the model

Bench p1db (p1db/nitrel_p1db.toml, benches/p1db.py) sweeps the whole amplifier's tone power, high range, nitrel_out extracted; its P1dB is the output power where the gain has fallen 1 dB from that at -25 dBm. The model's P1dB is bench model's at the same crossing. The plan's bar: within 0.5 dB.

| crossing | transistors, P1dB | model, P1dB | model minus transistors | within 0.5 dB | transistors, gain at -25 dBm | model, gain |
|---|---|---|---|---|---|---|
| x_ss_cold_hv | +4.30 dBm | +4.64 dBm | +0.34 dB | yes | 14.75 dB | 15.09 dB |
| x_ff_hot_lv | +4.27 dBm | +3.72 dBm | -0.55 dB | **MISSED** | 11.74 dB | 11.81 dB |
| x_ff_cold_rcl | +6.13 dBm | +5.73 dBm | -0.40 dB | yes | 15.28 dB | 15.33 dB |

## Reference current 1 us after the supply

Bench late_iref (benches/late_iref.sp, benches/post_late_iref.py), at the corners of the sign-off configuration: supply up at 20 ns, iref ramped from 1020 to 1040 ns, lines judged from 1040 ns to the tone, the -25 dBm tone from 1270 ns, gain over 1300 to 1320 ns. Figures named *_wait_* are taken while iref is absent (20 to 1020 ns).

| bench | row | judged | tt | ss_hot | ss_cold | ff_cold | ss_hot_rch |
|---|---|---|---|---|---|---|---|
| late_iref | late_settled | binds at every corner | 155.388 ns (at most 200), met | 173.929 ns (at most 200), met | 174.214 ns (at most 200), met | 164.092 ns (at most 200), met | 180.434 ns (at most 200), met |
| late_iref | late_function | binds at every corner | 14.1445 dB (at least 7), met | 10.9052 dB (at least 7), met | 14.389 dB (at least 7), met | 16.3691 dB (at least 7), met | 11.7657 dB (at least 7), met |

## Every figure

Every "name = number" line of each run's logs (run.log and post.log of a deck, command.log of a command); a name printed more than once shows each value.

### sp

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_rcl |
|---|---|---|---|
| gain_hi_db | 14.8983 | 11.6892 | 15.2389 |
| s11_hi_db | -15.3177 | -14.4481 | -15.3015 |
| s22_hi_db | -10.8526 | -6.17143 | -6.0052 |
| rev_hi_db | -55.9184 | -52.4229 | -53.8503 |
| kmin_hi | 40.9497 | 38.7513 | 30.4373 |
| fkmin_hi_ghz | 3.89045 | 4.2658 | 4.2658 |
| mumin_hi | 1.04675 | 1.04678 | 1.04678 |
| fmumin_hi_ghz | 0.851138 | 0.776247 | 0.758578 |
| gain_lo_db | 4.21182 | 1.0049 | 4.41101 |
| s11_lo_db | -16.7075 | -14.3668 | -13.4313 |
| s22_lo_db | -10.544 | -5.66887 | -5.58835 |
| rev_lo_db | -53.489 | -50.9076 | -51.9123 |
| kmin_lo | 107.363 | 107.876 | 80.8956 |
| fkmin_lo_ghz | 3.89045 | 4.2658 | 4.36516 |
| mumin_lo | 1.04674 | 1.04672 | 1.04673 |
| fmumin_lo_ghz | 0.912011 | 1.04713 | 1.04713 |
| step_db | 10.6865 | 10.6843 | 10.8279 |
| gd_hi_ns | 0.305403 | 0.295279 | 0.29031 |
| gd_min_hi_ns | 0.208562 | 0.21683 | 0.211375 |
| gd_max_hi_ns | 0.373363 | 0.326646 | 0.323863 |

### supply

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_rcl |
|---|---|---|---|
| gain_1v71_db | 14.5289 | 11.6892 | 14.8798 |
| gain_1v80_db | 14.7243 | 11.8609 | 15.066 |
| gain_1v89_db | 14.8983 | 12.0186 | 15.2389 |
| dgain_db | 0.369334 | 0.329387 | 0.359119 |

### loop

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_rcl |
|---|---|---|---|
| margin_dm_hi | 0.919785 | 0.915432 | 0.906674 |
| fmargin_dm_hi_ghz | 11.2202 | 12.5893 | 14.1254 |
| margin_dm_lo | 0.911687 | 0.906692 | 0.89758 |
| fmargin_dm_lo_ghz | 12.5893 | 12.5893 | 14.1254 |
| margin_cm_hi | 0.913505 | 0.908355 | 0.897945 |
| fmargin_cm_hi_ghz | 11.2202 | 12.5893 | 14.1254 |
| margin_cm_lo | 0.90654 | 0.900715 | 0.89116 |
| fmargin_cm_lo_ghz | 12.5893 | 14.1254 | 14.1254 |
| margin | 0.90654 | 0.900715 | 0.89116 |
| servo_margin | 0.847641 | 0.876555 | 0.882599 |
| fservo_margin_mhz | 50.1187 | 14.1254 | 56.2341 |
| servo_pm_deg | 66.5425 | 54.1848 | 65.0359 |
| servo_dc_gain_db | 86.3285 | 80.7249 | 78.3613 |

### tran

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_rcl |
|---|---|---|---|
| settle_vbi_ns | 39.5703 | 91.6464 | 43.5943 |
| vbi_op_v | 0.881061 | 0.812262 | 0.835511 |
| settle_vba_ns | 142.855 | 121.403 | 117.146 |
| vba_op_v | 0.953285 | 0.843943 | 0.861919 |
| settle_vbb_ns | 152.858 | 155.25 | 129.677 |
| vbb_op_v | 0.953285 | 0.843943 | 0.861919 |
| settle_vca_ns | 168.773 | 138.586 | 132.195 |
| vca_op_v | 1.50439 | 1.44017 | 1.44526 |
| settle_max_ns | 168.773 | 155.25 | 132.195 |
| gain_hi_db | 14.7615 | 11.7012 | 15.2496 |
| pout_hi_dbm | -10.2385 | -13.2988 | -9.75041 |
| hd2_hi_dbc | -79.4952 | -81.3424 | -78.2947 |
| hd3_hi_dbc | -81.0283 | -83.6693 | -79.0203 |
| vds_max_hi_v | 1.42113 | 1.15676 | 1.3626 |
| vgs_max_hi_v | 1.00972 | 0.875847 | 0.885483 |
| vgd_max_hi_v | 0.4809 | 0.310311 | 0.510406 |
| vstress_hi_v | 1.42113 | 1.15676 | 1.3626 |
| vstress_v | 1.42113 | 1.15676 | 1.3626 |
| vdb_hi_v | 1.95299 | 1.75054 | 1.9557 |
| vsb_hi_v | 0.537382 | 0.595631 | 0.594659 |
| vdb_v | 1.95299 | 1.75054 | 1.9557 |
| vdb_t_ns | 251.233 | 299.647 | 298.307 |
| vsb_v | 0.537382 | 0.595631 | 0.594659 |
| vsb_t_ns | 250.883 | 251.323 | 251.093 |
| vfwd_v | 0 | 0 | 0 |
| quiet_v | 6.37751e-09 | 4.69128e-10 | 2.89465e-10 |
| gain_ac_db | 14.8983 | 11.6892 | 15.2389 |
| dgain_ac_db | 0.136747 | 0.0119383 | 0.0107084 |

### modes

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_rcl |
|---|---|---|---|
| settle_vbi_ns | 39.5703 | 91.6464 | 43.5943 |
| vbi_op_v | 0.881061 | 0.812262 | 0.835511 |
| settle_vba_ns | 142.855 | 121.403 | 117.146 |
| vba_op_v | 0.953285 | 0.843943 | 0.861919 |
| settle_vbb_ns | 152.858 | 155.25 | 129.677 |
| vbb_op_v | 0.953285 | 0.843943 | 0.861919 |
| settle_vca_ns | 168.773 | 138.586 | 132.195 |
| vca_op_v | 1.50439 | 1.44017 | 1.44526 |
| settle_max_ns | 168.773 | 155.25 | 132.195 |
| settle_vbb_lo_ns | 32.3825 | 22.1925 | 19.3675 |
| vca_exc_lo_mv | 6.27532 | 8.51822 | 6.49168 |
| vba_exc_lo_mv | 3.71116 | 5.01797 | 4.51227 |
| vbi_exc_lo_mv | 3.82254 | 4.64899 | 4.06505 |
| settle_vbb_hi2_ns | 116.907 | 91.606 | 84.966 |
| vca_exc_hi2_mv | 3.71373 | 5.10099 | 4.22879 |
| vba_exc_hi2_mv | 1.36352 | 1.87584 | 1.52662 |
| vbi_exc_hi2_mv | 0.547305 | 0.665419 | 0.521133 |
| vca_exc_mv | 6.27532 | 8.51822 | 6.49168 |
| vba_exc_mv | 3.71116 | 5.01797 | 4.51227 |
| settle_edge_max_ns | 116.907 | 91.606 | 84.966 |
| gain_hi_db | 14.7118 | 11.6855 | 15.2478 |
| pout_hi_dbm | -10.2882 | -13.3145 | -9.75221 |
| hd2_hi_dbc | -79.1046 | -81.3243 | -78.2941 |
| hd3_hi_dbc | -80.8089 | -83.6549 | -79.0148 |
| gain_lo_db | 4.1269 | 1.03663 | 4.43514 |
| pout_lo_dbm | -20.8731 | -23.9634 | -20.5649 |
| hd2_lo_dbc | -96.0792 | -93.0999 | -88.5723 |
| hd3_lo_dbc | -80.516 | -83.4961 | -79.6865 |
| gain_hi2_db | 14.8085 | 11.7171 | 15.2597 |
| pout_hi2_dbm | -10.1915 | -13.2829 | -9.74031 |
| hd2_hi2_dbc | -79.8696 | -81.5264 | -78.3299 |
| hd3_hi2_dbc | -81.2363 | -83.7442 | -79.0318 |
| vds_max_hi_v | 1.4206 | 1.15678 | 1.36267 |
| vgs_max_hi_v | 1.00911 | 0.875665 | 0.885487 |
| vgd_max_hi_v | 0.479648 | 0.310451 | 0.510456 |
| vstress_hi_v | 1.4206 | 1.15678 | 1.36267 |
| vds_max_lo_v | 1.42063 | 1.15658 | 1.36254 |
| vgs_max_lo_v | 1.01048 | 0.875626 | 0.885577 |
| vgd_max_lo_v | 0.947585 | 1.13923 | 0.996466 |
| vstress_lo_v | 1.42063 | 1.15658 | 1.36254 |
| vds_max_hi2_v | 1.42215 | 1.1578 | 1.3627 |
| vgs_max_hi2_v | 1.01429 | 0.878027 | 0.889228 |
| vgd_max_hi2_v | 0.947695 | 1.13942 | 0.996624 |
| vstress_hi2_v | 1.42215 | 1.1578 | 1.3627 |
| vstress_v | 1.42215 | 1.1578 | 1.3627 |
| vdb_hi_v | 1.95263 | 1.75052 | 1.9557 |
| vsb_hi_v | 0.537717 | 0.595593 | 0.594613 |
| vdb_lo_v | 1.95332 | 1.7514 | 1.95671 |
| vsb_lo_v | 0.925688 | 1.12473 | 0.976365 |
| vdb_hi2_v | 1.95298 | 1.75058 | 1.95575 |
| vsb_hi2_v | 0.97986 | 1.15109 | 1.02968 |
| vdb_v | 1.95332 | 1.7514 | 1.95671 |
| vdb_t_ns | 281.012 | 280.982 | 280.972 |
| vsb_v | 0.97986 | 1.15109 | 1.02968 |
| vsb_t_ns | 552.738 | 526.428 | 538.868 |
| vfwd_v | 0 | 0 | 0 |

### idd

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_rcl |
|---|---|---|---|
| settle_vbi_ns | 39.574 | 91.6497 | 43.5986 |
| vbi_op_v | 0.881061 | 0.812262 | 0.835511 |
| settle_vba_ns | 142.892 | 121.412 | 117.177 |
| vba_op_v | 0.953285 | 0.843943 | 0.861919 |
| settle_vbb_ns | 152.903 | 155.256 | 129.714 |
| vbb_op_v | 0.953285 | 0.843943 | 0.861919 |
| settle_vca_ns | 168.801 | 138.593 | 132.221 |
| vca_op_v | 1.50439 | 1.44017 | 1.44526 |
| settle_max_ns | 168.801 | 155.256 | 132.221 |
| idd_hi_ma | 42.0198 | 43.8681 | 44.4601 |
| idd_hi_ripple_ma | 0.357664 | 0.0405971 | 0.00738292 |
| idd_lo_ma | 21.2132 | 21.2612 | 21.4331 |
| idd_lo_ripple_ma | 0.00218591 | 0.00157508 | 4.49113e-05 |

### model

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_rcl |
|---|---|---|---|
| p1db_dbm | 4.63746 | 3.72484 | 5.73409 |
| gain_err_db | 0.19323 | 0.121155 | 0.0906198 |
| gain_seg_db | 15.0915 | 11.8104 | 15.3295 |
| gain_plain_db | 15.8674 | 12.8788 | 16.3701 |
| gain_model_db | 15.0915 | 11.8104 | 15.3295 |
| gain_tr_db | 14.8983 | 11.6892 | 15.2389 |
| gain_lo_db | 4.27889 | 1.03868 | 4.43645 |
| step_model_db | 10.8126 | 10.7717 | 10.893 |
| gain_1v71_db | 14.7204 | 11.8104 | 14.9783 |
| gain_1v89_db | 15.0915 | 12.1329 | 15.3295 |
| supply_model_db | 0.371145 | 0.32257 | 0.351227 |
| p1db_plain_dbm | 5.3461 | 4.61724 | 6.49883 |
| swing_seg_v | 0.408196 | 0.368368 | 0.458759 |
| swing_plain_v | 0.716934 | 0.663886 | 0.814351 |
| comp_in_at_p1db_db | -0.484932 | -0.637875 | -0.544469 |
| zin_re_ohm | 105.82 | 92.8349 | 78.0899 |
| zin_im_ohm | -33.3152 | -36.4342 | -23.9961 |
| av1_db | 6.2174 | 4.06707 | 6.5481 |
| gm2_side_ms | 105.878 | 91.9484 | 116.395 |
| g22_ms | 0.145299 | 0.487707 | 0.485505 |
| ctank_pf | 3.0042 | 2.45606 | 2.44637 |
| units_side | 100 | 100 | 100 |
| ctank_plain_pf | 2.12081 | 1.73385 | 1.72701 |
| eta_seg | 0.546577 | 0.546577 | 0.546577 |
| eta_plain | 0.409194 | 0.409194 | 0.409194 |
| rp_seg_ohm | 59.1332 | 59.1332 | 59.1332 |
| rp_plain_ohm | 115.9 | 115.9 | 115.9 |
| ain_tone_vs_ac_db | -0.0197421 | -0.0165991 | -0.0146172 |
| imbalance_db | 0.0881356 | 0.0834034 | 0.0850392 |
| imbalance_deg | 0.12051 | 0.103521 | 0.0847418 |
| noise_floor_dbm_hz | -154.366 | -154.105 | -153.696 |
| noise_res_share | 0.222244 | 0.240165 | 0.270942 |

### balun

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_rcl |
|---|---|---|---|
| il_seg_db | 1.11607 | 1.11607 | 1.11607 |
| il_plain_db | 1.56141 | 1.56141 | 1.56141 |
| k_seg | 0.72 | 0.72 | 0.72 |
| qp_seg | 10.44 | 10.44 | 10.44 |
| qs_seg | 11.13 | 11.13 | 11.13 |
| lp_seg_nh | 0.46 | 0.46 | 0.46 |
| ls_seg_nh | 0.45 | 0.45 | 0.45 |
| il_seg_netlist_db | 1.11606 | 1.11606 | 1.11606 |
| k_plain | 0.49 | 0.49 | 0.49 |
| qp_plain | 10.87 | 10.87 | 10.87 |
| qs_plain | 11.73 | 11.73 | 11.73 |
| lp_plain_nh | 0.66 | 0.66 | 0.66 |
| ls_plain_nh | 0.55 | 0.55 | 0.55 |
| il_plain_netlist_db | 1.56141 | 1.56141 | 1.56141 |

### stress

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_rcl |
|---|---|---|---|
| settle_vbi_ns | 39.5703 | 91.6464 | 43.5943 |
| vbi_op_v | 0.881061 | 0.812262 | 0.835511 |
| settle_vba_ns | 142.855 | 121.403 | 117.146 |
| vba_op_v | 0.953285 | 0.843943 | 0.861919 |
| settle_vbb_ns | 152.858 | 155.25 | 129.677 |
| vbb_op_v | 0.953285 | 0.843943 | 0.861919 |
| settle_vca_ns | 168.773 | 138.586 | 132.195 |
| vca_op_v | 1.50439 | 1.44017 | 1.44526 |
| settle_max_ns | 168.773 | 155.25 | 132.195 |
| gain_hi_db | 11.996 | 10.0998 | 13.1007 |
| pout_hi_dbm | 5.99603 | 4.09979 | 7.10072 |
| hd2_hi_dbc | -59.8345 | -62.0991 | -59.0813 |
| hd3_hi_dbc | -47.4765 | -47.3612 | -43.2523 |
| gain_lo_db | 2.29091 | 0.0335381 | 3.08941 |
| pout_lo_dbm | -3.70909 | -5.96646 | -2.91059 |
| hd2_lo_dbc | -75.4242 | -74.8218 | -69.5788 |
| hd3_lo_dbc | -47.4743 | -47.8069 | -44.3687 |
| vds_max_hi_v | 1.7097 | 1.37303 | 1.70663 |
| vgs_max_hi_v | 1.13087 | 0.975805 | 1.02002 |
| vgd_max_hi_v | 0.863996 | 0.630873 | 0.959932 |
| vstress_hi_v | 1.7097 | 1.37303 | 1.70663 |
| vds_max_lo_v | 1.71097 | 1.37368 | 1.70804 |
| vgs_max_lo_v | 1.16689 | 1.00304 | 1.04549 |
| vgd_max_lo_v | 1.13756 | 1.27642 | 1.16865 |
| vstress_lo_v | 1.71097 | 1.37368 | 1.70804 |
| vstress_v | 1.71097 | 1.37368 | 1.70804 |
| vdb_hi_v | 2.36866 | 2.0708 | 2.40449 |
| vsb_hi_v | 0.686053 | 0.716765 | 0.720026 |
| vdb_lo_v | 2.36916 | 2.0712 | 2.40566 |
| vsb_lo_v | 0.938754 | 1.12809 | 0.988635 |
| vdb_v | 2.36916 | 2.0712 | 2.40566 |
| vdb_t_ns | 300.572 | 300.537 | 300.532 |
| vsb_v | 0.938754 | 1.12809 | 0.988635 |
| vsb_t_ns | 499.982 | 499.992 | 499.997 |
| vfwd_v | 0 | 0 | 0 |

### bias

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_rcl |
|---|---|---|---|
| ibias | 0.000956003 | 0.000970091 | 0.000965733 |
| icas | 0.000267176 | 0.000272842 | 0.000268424 |
| vca_m | 1.50438 | 1.44017 | 1.44527 |
| vbi_m | 0.881062 | 0.81226 | 0.835511 |
| vba_m | 0.953262 | 0.843944 | 0.861919 |
| vbb_m | 0.953216 | 0.843947 | 0.861919 |
| irep_m | 0.000100206 | 0.000100776 | 0.000101951 |
| irea_m | 0.000145128 | 0.000147855 | 0.000146863 |
| iref_m | 0.787682 | 0.712987 | 0.756112 |
| vxa_m | 0.514104 | 0.579516 | 0.577179 |
| vxb_m | 0.514119 | 0.579514 | 0.577179 |
| mpcvds_m | 0.385475 | 0.269682 | 0.444592 |
| mpcvdsat_m | 0.0727563 | 0.0927897 | 0.0706454 |
| vicas_m | 1.50438 | 1.44017 | 1.44527 |
| vdd_m | 1.89 | 1.71 | 1.89 |
| vbblo_m | 0.00248969 | 0.0035696 | 0.00166151 |
| vbbend_m | 0.953267 | 0.843939 | 0.861919 |
| bias_idd_ma | 0.956002 | 0.970091 | 0.965733 |
| cas_idd_ma | 0.267176 | 0.272842 | 0.268424 |
| iref_v | 0.787682 | 0.712987 | 0.756112 |
| vca_v | 1.50438 | 1.44017 | 1.44527 |
| cs_vds_v | 0.514105 | 0.579514 | 0.577179 |
| mpc_vds_v | 0.385475 | 0.269682 | 0.444592 |
| mpc_vdsat_v | 0.0727563 | 0.0927897 | 0.0706454 |
| mpc_margin_v | 0.312719 | 0.176893 | 0.373947 |
| vbi_v | 0.881062 | 0.81226 | 0.835511 |
| vba_v | 0.953262 | 0.843944 | 0.861919 |
| vbb_v | 0.953216 | 0.843947 | 0.861919 |
| vbb_lo_v | 0.00248969 | 0.0035696 | 0.00166151 |
| ivbi_ua | 100.206 | 100.776 | 101.951 |
| ivba_ua | 145.128 | 147.855 | 146.863 |
| settle_vbi_ns | 59.1533 | 111.322 | 63.4585 |
| settle_vba_ns | 162.653 | 141.322 | 136.959 |
| settle_vbb_ns | 172.653 | 174.822 | 149.459 |
| settle_vca_ns | 188.653 | 158.322 | 151.959 |
| settle_vbb_fall_ns | 30.3907 | 20.6583 | 19.1522 |
| settle_vbb_rise_ns | 117.491 | 91.2298 | 84.6749 |
| vba_step_mv | 3.79835 | 5.08142 | 4.54325 |
| vca_step_mv | 6.28031 | 8.57274 | 6.54306 |
| vcas_m | 1.49315, 1.50438 | 1.44017, 1.45317 | 1.43401, 1.44527 |
| vdss_m | 0.216714, 0.385475 | 0.269682, 0.436686 | 0.275851, 0.444592 |
| vdsats_m | 0.072176, 0.0727563 | 0.0927897, 0.0933189 | 0.0700054, 0.0706454 |
| vca_1v71_v | 1.49315 | 1.44017 | 1.43401 |
| vca_1v89_v | 1.50438 | 1.45317 | 1.44527 |
| mpc_margin_1v71_v | 0.144538 | 0.176893 | 0.205846 |
| mpc_margin_1v89_v | 0.312719 | 0.343367 | 0.373947 |
| vca_supply_mv | 11.23 | 13 | 11.26 |
| vca_supply_mv_per_v | 62.3889 | 72.2222 | 62.5556 |

### pkg

| figure | x_ss_cold_hv lbond=0.5n | x_ss_cold_hv lbond=1n | x_ss_cold_hv lbond=2n | x_ff_hot_lv lbond=0.5n | x_ff_hot_lv lbond=1n | x_ff_hot_lv lbond=2n | x_ff_cold_rcl lbond=0.5n | x_ff_cold_rcl lbond=1n | x_ff_cold_rcl lbond=2n |
|---|---|---|---|---|---|---|---|---|---|
| env_ratio_hi | 0.00266835 | 0.000317526 | 0.000101628 | 0.000321232 | 0.000112275 | 3.05749e-05 | 8.45313e-05 | 2.88041e-05 | 7.39726e-06 |
| env_late_hi_uv | 0.0414905 | 0.0416273 | 0.0419131 | 0.00963671 | 0.00963724 | 0.00965649 | 0.00334332 | 0.00329274 | 0.00324262 |
| env_ratio_lo | 0.00319402 | 0.000777301 | 0.000204544 | 0.000415499 | 8.93205e-05 | 3.69264e-05 | 0.000155554 | 3.46226e-05 | 1.36052e-05 |
| env_late_lo_uv | 0.0426869 | 0.0427006 | 0.0427349 | 0.00843361 | 0.0084253 | 0.00842839 | 0.00343478 | 0.00341976 | 0.00338332 |
| env_ratio | 0.00319402 | 0.000777301 | 0.000204544 | 0.000415499 | 0.000112275 | 3.69264e-05 | 0.000155554 | 3.46226e-05 | 1.36052e-05 |

### pkgsp

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_rcl |
|---|---|---|---|
| gain_hi_db | 14.842 | 11.6248 | 15.1661 |
| s11_hi_db | -15.3077 | -14.4386 | -15.2933 |
| s22_hi_db | -10.8486 | -6.16645 | -5.99631 |
| rev_hi_db | -55.9368 | -52.4325 | -53.8674 |
| kmin_hi | 41.2902 | 39.0635 | 30.7298 |
| fkmin_hi_ghz | 3.89045 | 4.2658 | 4.2658 |
| mumin_hi | 1.04675 | 1.04678 | 1.04678 |
| fmumin_hi_ghz | 0.851138 | 0.776247 | 0.776247 |
| gain_lo_db | 4.22193 | 1.01229 | 4.42104 |
| s11_lo_db | -16.7004 | -14.3642 | -13.4332 |
| s22_lo_db | -10.5426 | -5.67052 | -5.58999 |
| rev_lo_db | -53.498 | -50.9117 | -51.9166 |
| kmin_lo | 107.334 | 107.845 | 80.8539 |
| fkmin_lo_ghz | 3.89045 | 4.2658 | 4.36516 |
| mumin_lo | 1.04674 | 1.04672 | 1.04673 |
| fmumin_lo_ghz | 0.912011 | 1.04713 | 1.04713 |
| step_db | 10.6201 | 10.6125 | 10.745 |
| kmin | 41.2902 | 39.0635 | 30.7298 |
| mumin | 1.04674 | 1.04672 | 1.04673 |

### corecm

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_rcl |
|---|---|---|---|
| cm_zeta_hi | 0.0365482 | 0.0563417 | 0.0569589 |
| cm_f0_hi_ghz | 25.8091 | 26.4034 | 26.8935 |
| dm_zeta_hi | 0.11773 | 0.122309 | 0.121823 |
| dm_f0_hi_ghz | 4.22902 | 4.68749 | 4.69429 |
| cm_zeta_lo | 0.050096 | 0.0592767 | 0.0604247 |
| cm_f0_lo_ghz | 25.4521 | 26.1605 | 26.4516 |
| dm_zeta_lo | 0.115734 | 0.117823 | 0.117712 |
| dm_f0_lo_ghz | 4.22821 | 4.69468 | 4.69876 |
| cm_zeta | 0.0365482 | 0.0563417 | 0.0569589 |

### silicon

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_rcl |
|---|---|---|---|
| gain_hi_db | 15.3916 | 11.2119 | 14.7463 |
| s11_hi_db | -15.3438 | -14.5173 | -15.2812 |
| s11_lo_db | -16.7255 | -14.3715 | -13.3938 |
| step_db | 10.6791 | 10.7316 | 10.8687 |
| s22_hi_db | -14.6372 | -4.56825 | -4.45 |
| f_peak_ghz | 4.31346 | 4.79183 | 4.80702 |
| p1db_dbm | 5.14057 | 3.25473 | 5.2638 |
| excess_tank_ff | 93.4112 | 93.4112 | 93.4112 |
| excess_gate_ff | 502.67 | 502.67 | 502.67 |
| gain_hi_db_ext | 14.8983 | 11.6892 | 15.2389 |
| step_db_ext | 10.6865 | 10.6843 | 10.8279 |
| s11_hi_db_ext | -15.3177 | -14.4481 | -15.3015 |
| s11_lo_db_ext | -16.7075 | -14.3668 | -13.4313 |
| f_peak_ghz_ext | 4.24574 | 4.69954 | 4.71403 |

### p1db

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_rcl |
|---|---|---|---|
| p1db_tr_dbm | 4.2972 | 4.27245 | 6.13264 |
| gain_ref_db | 14.752 | 11.7359 | 15.2825 |
| swing_tr_v | 0.382209 | 0.381066 | 0.471879 |

### late_iref

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rch |
|---|---|---|---|---|---|
| settle_vbi_ns | 53.0122 | 108.199 | 47.0858 | 34.4757 | 89.4147 |
| vbi_op_v | 0.842625 | 0.843577 | 0.886136 | 0.840147 | 0.851322 |
| vbi_wait_max_v | 0.589462 | 0.557989 | 0.567207 | 0.621867 | 0.558082 |
| settle_vba_ns | 129.445 | 131.656 | 141.836 | 136.852 | 133.914 |
| vba_op_v | 0.896845 | 0.918671 | 0.950246 | 0.861505 | 0.918367 |
| vba_wait_max_v | 1.19768 | 1.13109 | 1.1585 | 1.26591 | 1.1411 |
| settle_vbb_ns | 142.276 | 173.929 | 148.181 | 142.158 | 136.603 |
| vbb_op_v | 0.896845 | 0.918671 | 0.950246 | 0.861505 | 0.918367 |
| vbb_wait_max_v | 1.42756 | 1.34417 | 1.38452 | 1.51286 | 1.36372 |
| settle_vca_ns | 155.388 | 145.992 | 174.214 | 164.092 | 180.434 |
| vca_op_v | 1.47264 | 1.49379 | 1.49315 | 1.45004 | 1.5002 |
| vca_wait_max_v | 0.0588045 | 0.063444 | 0.0508165 | 0.054488 | 0.0514879 |
| settle_max_ns | 155.388 | 173.929 | 174.214 | 164.092 | 180.434 |
| iref_wait_max_v | 0.0613272 | 0.0577169 | 0.0534243 | 0.0650592 | 0.0577105 |
| drain_wait_min_v | 1.74146 | 1.66101 | 1.6545 | 1.82217 | 1.63849 |
| idd_wait_max_ma | 9.54284 | 9.00403 | 9.01641 | 10.0872 | 9.09269 |
| idd_wait_end_ma | 0.2447 | 0.276495 | 0.0212125 | 0.18748 | 0.276022 |
| idd_hi_ma | 43.2813 | 42.7095 | 39.9989 | 41.6399 | 42.4807 |
| gain_hi_db | 14.1445 | 10.9052 | 14.389 | 16.3691 | 11.7657 |
| pout_hi_dbm | -10.8555 | -14.0948 | -10.611 | -8.63086 | -13.2343 |
| gain_ac_db | 14.1809 | 10.898 | 14.5289 | 16.5684 | 11.836 |
| dgain_ac_db | 0.0363975 | 0.00720988 | 0.13991 | 0.199266 | 0.0703487 |

## Run times

Wall and CPU seconds of each run (signoff sim with the ngspice runs and scripts it waited for, the extraction of nitrel_out included), longest first.

| bench | run | wall (s) | CPU (s) | state |
|---|---|---|---|---|
| late_iref | ff_cold | 640 | 640 | read |
| late_iref | ss_hot | 637 | 637 | read |
| late_iref | ss_cold | 619 | 619 | read |
| late_iref | ss_hot_rch | 616 | 615 | read |
| late_iref | tt | 584 | 583 | read |
| modes | x_ff_cold_rcl | 389 | 388 | read |
| modes | x_ss_cold_hv | 381 | 381 | read |
| p1db | x_ss_cold_hv | 354 | 353 | read |
| p1db | x_ff_hot_lv | 346 | 346 | read |
| modes | x_ff_hot_lv | 346 | 345 | read |
| p1db | x_ff_cold_rcl | 340 | 340 | read |
| stress | x_ff_hot_lv | 276 | 275 | read |
| stress | x_ff_cold_rcl | 273 | 273 | read |
| stress | x_ss_cold_hv | 266 | 266 | read |
| pkg | x_ss_cold_hv lbond=1n | 145 | 145 | read |
| tran | x_ss_cold_hv | 146 | 144 | read |
| pkg | x_ff_cold_rcl lbond=0.5n | 142 | 141 | read |
| pkg | x_ff_cold_rcl lbond=2n | 142 | 141 | read |
| pkg | x_ss_cold_hv lbond=0.5n | 142 | 141 | read |
| pkg | x_ff_hot_lv lbond=1n | 141 | 141 | read |
| tran | x_ff_hot_lv | 141 | 140 | read |
| tran | x_ff_cold_rcl | 140 | 139 | read |
| pkg | x_ff_cold_rcl lbond=1n | 136 | 136 | read |
| pkg | x_ss_cold_hv lbond=2n | 135 | 134 | read |
| pkg | x_ff_hot_lv lbond=2n | 134 | 133 | read |
| pkg | x_ff_hot_lv lbond=0.5n | 132 | 132 | read |
| silicon | x_ff_cold_rcl | 94 | 53 | read |
| silicon | x_ff_hot_lv | 89 | 52 | read |
| silicon | x_ss_cold_hv | 51 | 50 | read |
| model | x_ss_cold_hv | 51 | 50 | read |
| model | x_ff_cold_rcl | 89 | 50 | read |
| model | x_ff_hot_lv | 86 | 48 | read |
| idd | x_ss_cold_hv | 23 | 23 | read |
| idd | x_ff_hot_lv | 21 | 21 | read |
| idd | x_ff_cold_rcl | 20 | 19 | read |
| bias | x_ff_cold_rcl | 16 | 16 | read |
| bias | x_ss_cold_hv | 15 | 15 | read |
| bias | x_ff_hot_lv | 15 | 14 | read |
| loop | x_ss_cold_hv | 13 | 13 | read |
| loop | x_ff_hot_lv | 13 | 13 | read |
| loop | x_ff_cold_rcl | 13 | 13 | read |
| corecm | x_ff_cold_rcl | 9 | 8 | read |
| corecm | x_ff_hot_lv | 9 | 8 | read |
| corecm | x_ss_cold_hv | 9 | 8 | read |
| pkgsp | x_ff_cold_rcl | 9 | 8 | read |
| sp | x_ff_cold_rcl | 8 | 8 | read |
| pkgsp | x_ss_cold_hv | 9 | 8 | read |
| sp | x_ff_hot_lv | 8 | 8 | read |
| sp | x_ss_cold_hv | 8 | 8 | read |
| supply | x_ss_cold_hv | 8 | 7 | read |
| supply | x_ff_cold_rcl | 8 | 7 | read |
| supply | x_ff_hot_lv | 8 | 7 | read |
| pkgsp | x_ff_hot_lv | 8 | 7 | read |
| balun | x_ss_cold_hv | 1 | 1 | read |
| balun | x_ff_cold_rcl | 1 | 1 | read |
| balun | x_ff_hot_lv | 1 | 1 | read |

Sum of the runs' CPU time: 2 h 17 min; wall time on 4 workers: 35 min 57 s.
