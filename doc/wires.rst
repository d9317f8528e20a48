Doubled wire loads
==================

On this kit no analog block is drawn, so the layout step is the doubling of every wire load on
the line and the spine. ``make wires`` (``tools/wires.py``) runs every bench that has corners at
tt, ss and ff with ``signoff sim`` and ``--at kw=2``, keeps each run's output in build/wires/
and writes this file. The transistor benches' figures are schematic. The model bench's rows are
model figures and random_jitter is an estimate, although signoff's lines say schematic for every
command bench.

Written at commit b02160d; each run names the commit that it ran on.

This file is written by ``tools/wires.py`` from the outputs in build/wires/.

tt, kw = 2
----------

``loop``, commit b02160d

   row lock_typical, met on the schematic: 0.564 ps (at most 2) at tt kw=2.0
   row lock, met on the schematic: 0.564 ps (at most 2) at tt kw=2.0
   row start_error, met on the schematic: 16.538 ps (at least 10) at tt kw=2.0
   row loop_frequency, met on the schematic: 3.2 GHz (at least 3.199, at most 3.201) at tt kw=2.0
   row reference_spur, met on the schematic: -53.319 dBc (at most -35) at tt kw=2.0
   row half_period_injection, met on the schematic: 97.98 % (at least 40) at tt kw=2.0
   row power, met on the schematic: 2.15 mW (at most 10) at tt kw=2.0
   row model_match, met on the schematic: 2.512 % (at most 20) at tt kw=2.0
   row phase_step, met on the schematic: 25.183 ps (at least 20) at tt kw=2.0
   row frequency_step, met on the schematic: 16.418 ps (at least 10) at tt kw=2.0
   loop tt kw=2.0: window_first_expired=0, window_band=5, window_fine=56, ring_low_ps=312.58, ring_high_ps=312.67, table_period_ps=312.53, spine_rise_ps=181.73, spine_fall_ps=172.74, count_delay_ps=54.411, pd_offset_ps=-0.427, pd_decide_ps=44.204, mux_ref_rise_ps=18.557, window_open_ps=56.872, window_close_ps=44.558, expire_first_ps=307.37, expire_ps=258.15, refb_high_load_pct=0.0279, pd_inverted=0, band0_fast_ghz=4.7968, band0_slow_ghz=3.7044, band1_fast_ghz=4.3638, band1_slow_ghz=3.4386, band2_fast_ghz=4.0245, band2_slow_ghz=3.2241, band3_fast_ghz=3.7092, band3_slow_ghz=3.0188, band4_fast_ghz=3.4751, band4_slow_ghz=2.864, band5_fast_ghz=3.2349, band5_slow_ghz=2.6984 and 80 more

``spine``, commit b02160d

   row spine_jitter, met on the schematic: 1.6403 ps (at most 3) at tt kw=2.0
   row duty_low, met on the schematic: 49.627 % (at least 47) at tt kw=2.0
   row duty_high, met on the schematic: 51.871 % (at most 53) at tt kw=2.0
   row duty_low_stretch, met on the schematic: 49.627 % (at least 48) at tt kw=2.0
   row duty_high_stretch, met on the schematic: 51.871 % (at most 52) at tt kw=2.0
   spine tt kw=2.0: probe_b5_f0_ghz=3.2301, probe_b6_f0_ghz=3.037, probe_b5_f1023_ghz=2.6947, probe_b2_f1023_ghz=3.2189, probe_b3_f1023_ghz=3.0133, trim_3g2_band=5, trim_3g2_fine=48, rail_difference_mv=9.994, jitter_band=5, jitter_fine=48, jitter_freq_ghz=3.2065, jitter_edges=511, jitter_steps_per_cycle=200.1, delay_rise_ps=172.28, delay_fall_ps=178.51, delay_ps=175.23, power_mw=1.9798, added_jitter_quiet_ps=0.0084, added_jitter_ps=1.6403, duty_3g2_b5_f0_s0_pct=50.635, duty_3g2_b5_f0_s1_pct=50.359, duty_3g2_b5_f0_s2_pct=50.478, duty_3g2_b5_f0_s3_pct=50.343, duty_3g2_b5_f0_s4_pct=51.358, duty_3g2_b5_f0_s5_pct=50.843, duty_3g2_b5_f0_s6_pct=50.329, duty_3g2_b5_f0_s7_pct=50.867, duty_3g2_b5_f0_s8_pct=49.627, duty_3g2_b5_f0_s9_pct=51.05, duty_3g2_b5_f0_s10_pct=50.429 and 40 more

``dl``, commit b02160d

   row range_low, met on the schematic: 1.814 GHz (at most 2.4) at tt kw=2.0 temp=0; 2 values from 1.5807 to 1.814
   row range_high, met on the schematic: 4.5464 GHz (at least 3.2) at tt kw=2.0 temp=105; 2 values from 4.5464 to 4.9231
   row band_overlap, met on the schematic: 66.3 % (at least 10) at tt kw=2.0 temp=0; 2 values from 66.3 to 67
   row dither, met on the schematic: 0.603 ps (at most 1) at tt kw=2.0 temp=105; 2 values from 0.4794 to 0.603
   row fb_edge, met on the schematic: 5.725 ps (at most 15) at tt kw=2.0 temp=105; 2 values from 4.49 to 5.725
   dl tt kw=2.0 temp=0: lsb_band_first=3, lsb_band_last=11, lsb_band3_at0_ps=0.0578, lsb_band3_at511_ps=0.0526, lsb_band3_at1022_ps=0.0554, lsb_band4_at0_ps=0.0584, lsb_band4_at511_ps=0.0475, lsb_band4_at1022_ps=0.0588, lsb_band5_at0_ps=0.0599, lsb_band5_at511_ps=0.0534, lsb_band5_at1022_ps=0.0558, lsb_band6_at0_ps=0.0598, lsb_band6_at511_ps=0.0492, lsb_band6_at1022_ps=0.0592, lsb_band7_at0_ps=0.0569, lsb_band7_at511_ps=0.0513, lsb_band7_at1022_ps=0.0599, lsb_band8_at0_ps=0.0598, lsb_band8_at511_ps=0.0538, lsb_band8_at1022_ps=0.0584, lsb_band9_at0_ps=0.056, lsb_band9_at511_ps=0.0378, lsb_band9_at1022_ps=0.0563, lsb_band10_at0_ps=0.058, lsb_band10_at511_ps=0.041, lsb_band10_at1022_ps=0.0588, lsb_band11_at0_ps=0.0559, lsb_band11_at511_ps=0.0506, lsb_band11_at1022_ps=0.0544, band0_fast_ghz=4.9231 and 43 more
   dl tt kw=2.0 temp=105: lsb_band_first=1, lsb_band_last=9, lsb_band1_at0_ps=0.0677, lsb_band1_at511_ps=0.0668, lsb_band1_at1022_ps=0.0697, lsb_band2_at0_ps=0.0665, lsb_band2_at511_ps=0.063, lsb_band2_at1022_ps=0.0697, lsb_band3_at0_ps=0.0656, lsb_band3_at511_ps=0.0632, lsb_band3_at1022_ps=0.0688, lsb_band4_at0_ps=0.0697, lsb_band4_at511_ps=0.0627, lsb_band4_at1022_ps=0.0707, lsb_band5_at0_ps=0.0754, lsb_band5_at511_ps=0.0635, lsb_band5_at1022_ps=0.07, lsb_band6_at0_ps=0.0697, lsb_band6_at511_ps=0.0638, lsb_band6_at1022_ps=0.0681, lsb_band7_at0_ps=0.07, lsb_band7_at511_ps=0.0673, lsb_band7_at1022_ps=0.0661, lsb_band8_at0_ps=0.068, lsb_band8_at511_ps=0.0605, lsb_band8_at1022_ps=0.0693, lsb_band9_at0_ps=0.0634, lsb_band9_at511_ps=0.061, lsb_band9_at1022_ps=0.0701, band0_fast_ghz=4.5464 and 43 more

``sel``, commit b02160d

   row select_margin, met on the schematic: 20.39 ps (at least 15) at tt kw=2.0 temp=0; 2 values from 20.39 to 23.12
   row select_half_period, met on the schematic: 98.7 % (at least 40) at tt kw=2.0 temp=105; 2 values from 98.7 to 99.2
   row select_free_run, met on the schematic: 244.3 % (at most 400) at tt kw=2.0 temp=105; 2 values from 232.2 to 244.3
   sel tt kw=2.0 temp=0: band=5, fine=217, ring_ghz=3.1999, reference_error_ps=-0.13, enable_events=32, enable_step_ps=9.77, windows_missing=0, margin_ps=20.39, min_half_pct=99.2, max_half_pct=232.2, enable_min_half_pct=99.2, enable_max_half_pct=259.8, stopped_min_half_pct=99.2, lock_min_half_pct=49.8, margin_m250_ps=23.69, margin_m125_ps=20.39, margin_p000_ps=24.09, margin_p125_ps=24.1, margin_p250_ps=24.06, sim_ns=191.4, points=98652, cpu_s=605.53
   sel tt kw=2.0 temp=105: band=4, fine=56, ring_ghz=3.2002, reference_error_ps=-0.04, enable_events=32, enable_step_ps=9.76, windows_missing=0, margin_ps=23.12, min_half_pct=98.7, max_half_pct=244.3, enable_min_half_pct=98.7, enable_max_half_pct=293.3, stopped_min_half_pct=98.8, lock_min_half_pct=50.2, margin_m250_ps=26.42, margin_m125_ps=23.12, margin_p000_ps=26.94, margin_p125_ps=26.9, margin_p250_ps=26.96, sim_ns=182.27, points=92995, cpu_s=543.06

``model``, commit b02160d

   row cold_lock, met on the schematic: 1.118 us (at most 2) at tt kw=2.0
   row relock, met on the schematic: 0.2633 us (at most 0.5) at tt kw=2.0
   row half_period_refloss, met on the schematic: 81.19 % (at least 40) at tt kw=2.0
   row random_jitter, met on the schematic: 0.406 ps (at most 4) at tt kw=2.0
   row random_jitter_stretch, met on the schematic: 0.406 ps (at most 3) at tt kw=2.0
   row loop_bandwidth, met on the schematic: 5.281 MHz (at most 10) at tt kw=2.0
   model tt kw=2.0: window_first_expired=0, window_band=5, window_fine=56, ring_low_ps=312.58, ring_high_ps=312.67, table_period_ps=312.53, spine_rise_ps=181.73, spine_fall_ps=172.74, count_delay_ps=54.411, pd_offset_ps=-0.427, pd_decide_ps=44.204, mux_ref_rise_ps=18.557, window_open_ps=56.872, window_close_ps=44.558, expire_first_ps=307.37, expire_ps=258.15, refb_high_load_pct=0.0279, pd_inverted=0, band0_fast_ghz=4.7968, band0_slow_ghz=3.7044, band1_fast_ghz=4.3638, band1_slow_ghz=3.4386, band2_fast_ghz=4.0245, band2_slow_ghz=3.2241, band3_fast_ghz=3.7092, band3_slow_ghz=3.0188, band4_fast_ghz=3.4751, band4_slow_ghz=2.864, band5_fast_ghz=3.2349, band5_slow_ghz=2.6984 and 120 more

``div``, commit b02160d

   row divider_fast, met on the schematic: 7.5 GHz (at least 5.5) at tt kw=2.0 temp=0; 2 values from 7.5 to 7.5
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at tt kw=2.0 temp=0; 2 values from 0.9 to 0.9
   div tt kw=2.0 temp=0: clock_delay_ps=20.2, ref_delay_ps=9.41, steps=67, steps_failed=0, fmax_ghz=7.5, fmax_bound=1, fmin_ghz=0.9, fmin_bound=1, injecting_delay_ns=5.266, delays_cpu_s=3.69, down_cpu_s=198.55, up_cpu_s=301.87, sim_ns=548.3, points=1.2987e+05, cpu_s=504.12
   div tt kw=2.0 temp=105: clock_delay_ps=21.48, ref_delay_ps=9.72, steps=67, steps_failed=0, fmax_ghz=7.5, fmax_bound=1, fmin_ghz=0.9, fmin_bound=1, injecting_delay_ns=5.275, delays_cpu_s=3.67, down_cpu_s=184.8, up_cpu_s=280.71, sim_ns=548.3, points=1.2087e+05, cpu_s=469.19

``mux``, commit b02160d

   row mux_skew, met on the schematic: 0.773 ps (at most 1.5) at tt kw=2.0
   mux tt kw=2.0: tap_skew_rise_ps=-0.208, tap_skew_fall_ps=-0.276, out_rise_ps=9.606, out_fall_ps=6.606, delay_ref_rise_ps=18.553, delay_ref_fall_ps=12.69, delay_fb_rise_ps=18.309, delay_fb_fall_ps=12.814, skew_nominal_ps=0.244, skew_worst_seed=13, skew_ps=0.773, sim_ns=19.95, points=40910, cpu_s=124.84

``bbpd``, commit b02160d

   row pd_offset, met on the schematic: 0.507 ps (at most 1) at tt kw=2.0
   row pd_decision, met on the schematic: 47.83 ps (at most 500) at tt kw=2.0
   bbpd tt kw=2.0: offset_nominal_ps=-0.427, ck_edge_ps=4.48, d_edge_ps=4.95, ck_lag_ps=20.27, decide_early_skew_ps=-0.501, decide_early_decision=1, decide_early_ps=47.83, decide_late_skew_ps=0.512, decide_late_decision=0, decide_late_ps=33.63, decide_ps=47.83, offset_seed1_ps=-0.507, offset_seed2_ps=-0.452, offset_seed3_ps=-0.506, offset_seed4_ps=-0.439, offset_seed5_ps=-0.476, offset_seed6_ps=-0.431, offset_seed7_ps=-0.469, offset_seed8_ps=-0.358, offset_seed9_ps=-0.428, offset_seed10_ps=-0.341, offset_seed11_ps=-0.403, offset_seed12_ps=-0.399, offset_seed13_ps=-0.493, offset_seed14_ps=-0.335, offset_seed15_ps=-0.446, offset_seed16_ps=-0.499, offset_seed17_ps=-0.47, offset_seed18_ps=-0.316, offset_seed19_ps=-0.506 and 7 more

``refbuf``, commit b02160d

   row ref_edge, met on the schematic: 4.396 ps (at most 15) at tt kw=2.0
   refbuf tt kw=2.0: edge_rise_300mhz_ps=4.396, edge_fall_300mhz_ps=3.715, edge_rise_400mhz_ps=4.396, edge_fall_400mhz_ps=3.715, edge_rise_ps=4.396, edge_fall_ps=3.715, edge_ps=4.396, sim_ns=6.833, points=6902, cpu_s=7.04

ss, kw = 2
----------

``loop``, commit b02160d

   row lock_typical, met on the schematic: 0.481 ps (at most 2) at ss kw=2.0
   row lock, met on the schematic: 0.481 ps (at most 2) at ss kw=2.0
   row start_error, met on the schematic: 17.349 ps (at least 10) at ss kw=2.0
   row loop_frequency, met on the schematic: 3.2 GHz (at least 3.199, at most 3.201) at ss kw=2.0
   row reference_spur, met on the schematic: -52.022 dBc (at most -35) at ss kw=2.0
   row half_period_injection, met on the schematic: 96.11 % (at least 40) at ss kw=2.0
   row power, met on the schematic: 2.121 mW (at most 10) at ss kw=2.0
   row model_match, missed on the schematic: 23.585 % (at most 20) at ss kw=2.0
   row phase_step, met on the schematic: 25.046 ps (at least 20) at ss kw=2.0
   row frequency_step, met on the schematic: 16.62 ps (at least 10) at ss kw=2.0
   loop ss kw=2.0: window_first_expired=0, window_band=0, window_fine=309, ring_low_ps=312.44, ring_high_ps=312.79, table_period_ps=312.48, spine_rise_ps=269.6, spine_fall_ps=256, count_delay_ps=76.868, pd_offset_ps=-0.537, pd_decide_ps=66.424, mux_ref_rise_ps=24.795, window_open_ps=76.137, window_close_ps=80.195, expire_first_ps=397.23, expire_ps=329.65, refb_high_load_pct=0.1124, pd_inverted=0, band0_fast_ghz=3.4669, band0_slow_ghz=2.7213, band1_fast_ghz=3.1628, band1_slow_ghz=2.5269, band2_fast_ghz=2.9286, band2_slow_ghz=2.3757, band3_fast_ghz=2.7025, band3_slow_ghz=2.2232, band4_fast_ghz=2.5469, band4_slow_ghz=2.1177, band5_fast_ghz=2.3712, band5_slow_ghz=1.9947 and 80 more

``spine``, commit b02160d

   row spine_jitter, met on the schematic: 2.6742 ps (at most 3) at ss kw=2.0
   row duty_low, met on the schematic: 48.369 % (at least 47) at ss kw=2.0
   row duty_high, met on the schematic: 51.051 % (at most 53) at ss kw=2.0
   row duty_low_stretch, met on the schematic: 48.369 % (at least 48) at ss kw=2.0
   row duty_high_stretch, met on the schematic: 51.051 % (at most 52) at ss kw=2.0
   spine ss kw=2.0: probe_b5_f0_ghz=2.3704, probe_b4_f0_ghz=2.5454, probe_b1_f0_ghz=3.1606, probe_b0_f0_ghz=3.4649, probe_b0_f1023_ghz=2.7203, trim_3g2_band=0, trim_3g2_fine=309, rail_difference_mv=9.995, jitter_band=0, jitter_fine=309, jitter_freq_ghz=3.2047, jitter_edges=510, jitter_steps_per_cycle=200.1, delay_rise_ps=254.77, delay_fall_ps=259.77, delay_ps=257.27, power_mw=2.0192, added_jitter_quiet_ps=0.0014, added_jitter_ps=2.6742, duty_3g2_b1_f0_s0_pct=49.459, duty_3g2_b1_f0_s1_pct=48.787, duty_3g2_b1_f0_s2_pct=49.525, duty_3g2_b1_f0_s3_pct=48.874, duty_3g2_b1_f0_s4_pct=50.307, duty_3g2_b1_f0_s5_pct=50.031, duty_3g2_b1_f0_s6_pct=48.921, duty_3g2_b1_f0_s7_pct=49.873, duty_3g2_b1_f0_s8_pct=48.369, duty_3g2_b1_f0_s9_pct=50.217, duty_3g2_b1_f0_s10_pct=49.178 and 40 more

``dl``, commit b02160d

   row range_low, met on the schematic: 1.4879 GHz (at most 2.4) at ss kw=2.0 temp=0; 2 values from 1.2957 to 1.4879
   row range_high, met on the schematic: 3.4726 GHz (at least 3.2) at ss kw=2.0 temp=105; 2 values from 3.4726 to 3.7314
   row band_overlap, met on the schematic: 63.18 % (at least 10) at ss kw=2.0 temp=0; 2 values from 63.18 to 64.22
   row dither, met on the schematic: 0.6423 ps (at most 1) at ss kw=2.0 temp=105; 2 values from 0.5188 to 0.6423
   row fb_edge, met on the schematic: 7.172 ps (at most 15) at ss kw=2.0 temp=105; 2 values from 5.942 to 7.172
   dl ss kw=2.0 temp=0: lsb_band_first=0, lsb_band_last=7, lsb_band0_at0_ps=0.0633, lsb_band0_at511_ps=0.0572, lsb_band0_at1022_ps=0.0613, lsb_band1_at0_ps=0.063, lsb_band1_at511_ps=0.0605, lsb_band1_at1022_ps=0.0627, lsb_band2_at0_ps=0.0613, lsb_band2_at511_ps=0.057, lsb_band2_at1022_ps=0.063, lsb_band3_at0_ps=0.0643, lsb_band3_at511_ps=0.0574, lsb_band3_at1022_ps=0.0649, lsb_band4_at0_ps=0.0633, lsb_band4_at511_ps=0.0566, lsb_band4_at1022_ps=0.0619, lsb_band5_at0_ps=0.0626, lsb_band5_at511_ps=0.0556, lsb_band5_at1022_ps=0.0615, lsb_band6_at0_ps=0.0646, lsb_band6_at511_ps=0.0572, lsb_band6_at1022_ps=0.0633, lsb_band7_at0_ps=0.0632, lsb_band7_at511_ps=0.0608, lsb_band7_at1022_ps=0.0616, band0_fast_ghz=3.7314, band0_slow_ghz=3.0034, band1_fast_ghz=3.4267, band1_slow_ghz=2.8019 and 40 more
   dl ss kw=2.0 temp=105: lsb_band_first=0, lsb_band_last=5, lsb_band0_at0_ps=0.0766, lsb_band0_at511_ps=0.0678, lsb_band0_at1022_ps=0.0765, lsb_band1_at0_ps=0.0765, lsb_band1_at511_ps=0.0678, lsb_band1_at1022_ps=0.0756, lsb_band2_at0_ps=0.0783, lsb_band2_at511_ps=0.0698, lsb_band2_at1022_ps=0.0786, lsb_band3_at0_ps=0.0762, lsb_band3_at511_ps=0.0714, lsb_band3_at1022_ps=0.0799, lsb_band4_at0_ps=0.0791, lsb_band4_at511_ps=0.0697, lsb_band4_at1022_ps=0.0803, lsb_band5_at0_ps=0.0759, lsb_band5_at511_ps=0.0721, lsb_band5_at1022_ps=0.0775, band0_fast_ghz=3.4726, band0_slow_ghz=2.7248, band1_fast_ghz=3.1673, band1_slow_ghz=2.5305, band2_fast_ghz=2.9332, band2_slow_ghz=2.3782, band3_fast_ghz=2.7059, band3_slow_ghz=2.2258, band4_fast_ghz=2.5498, band4_slow_ghz=2.12 and 34 more

``sel``, commit b02160d

   row select_margin, met on the schematic: 28.94 ps (at least 15) at ss kw=2.0 temp=0; 2 values from 28.94 to 30.82
   row select_half_period, met on the schematic: 97.7 % (at least 40) at ss kw=2.0 temp=105; 2 values from 97.7 to 97.9
   row select_free_run, met on the schematic: 276.3 % (at most 400) at ss kw=2.0 temp=105; 2 values from 263.8 to 276.3
   sel ss kw=2.0 temp=0: band=1, fine=319, ring_ghz=3.1997, reference_error_ps=-0.04, enable_events=32, enable_step_ps=9.77, windows_missing=0, margin_ps=28.94, min_half_pct=97.9, max_half_pct=263.8, enable_min_half_pct=97.9, enable_max_half_pct=291.8, stopped_min_half_pct=98, lock_min_half_pct=51.1, margin_m250_ps=30.62, margin_m125_ps=28.94, margin_p000_ps=30.63, margin_p125_ps=30.6, margin_p250_ps=30.65, sim_ns=191.41, points=97522, cpu_s=570.53
   sel ss kw=2.0 temp=105: band=0, fine=312, ring_ghz=3.2004, reference_error_ps=0.1, enable_events=32, enable_step_ps=9.76, windows_missing=0, margin_ps=30.82, min_half_pct=97.7, max_half_pct=276.3, enable_min_half_pct=97.7, enable_max_half_pct=294.8, stopped_min_half_pct=97.8, lock_min_half_pct=51.5, margin_m250_ps=30.82, margin_m125_ps=33.61, margin_p000_ps=33.86, margin_p125_ps=33.85, margin_p250_ps=33.86, sim_ns=191.38, points=97217, cpu_s=541.72

``model``, commit b02160d

   row cold_lock, met on the schematic: 1.144 us (at most 2) at ss kw=2.0
   row relock, met on the schematic: 0.2617 us (at most 0.5) at ss kw=2.0
   row half_period_refloss, met on the schematic: 72.28 % (at least 40) at ss kw=2.0
   row random_jitter, met on the schematic: 0.594 ps (at most 4) at ss kw=2.0
   row random_jitter_stretch, met on the schematic: 0.594 ps (at most 3) at ss kw=2.0
   row loop_bandwidth, met on the schematic: 1.1 MHz (at most 10) at ss kw=2.0
   model ss kw=2.0: window_first_expired=0, window_band=0, window_fine=309, ring_low_ps=312.44, ring_high_ps=312.79, table_period_ps=312.48, spine_rise_ps=269.6, spine_fall_ps=256, count_delay_ps=76.868, pd_offset_ps=-0.537, pd_decide_ps=66.424, mux_ref_rise_ps=24.795, window_open_ps=76.137, window_close_ps=80.195, expire_first_ps=397.23, expire_ps=329.65, refb_high_load_pct=0.1124, pd_inverted=0, band0_fast_ghz=3.4669, band0_slow_ghz=2.7213, band1_fast_ghz=3.1628, band1_slow_ghz=2.5269, band2_fast_ghz=2.9286, band2_slow_ghz=2.3757, band3_fast_ghz=2.7025, band3_slow_ghz=2.2232, band4_fast_ghz=2.5469, band4_slow_ghz=2.1177, band5_fast_ghz=2.3712, band5_slow_ghz=1.9947 and 120 more

``div``, commit b02160d

   row divider_fast, met on the schematic: 7.5 GHz (at least 5.5) at ss kw=2.0 temp=0; 2 values from 7.5 to 7.5
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ss kw=2.0 temp=0; 2 values from 0.9 to 0.9
   div ss kw=2.0 temp=0: clock_delay_ps=24.38, ref_delay_ps=11.65, steps=67, steps_failed=0, fmax_ghz=7.5, fmax_bound=1, fmin_ghz=0.9, fmin_bound=1, injecting_delay_ns=5.298, delays_cpu_s=3.27, down_cpu_s=188.03, up_cpu_s=272.85, sim_ns=548.3, points=1.2076e+05, cpu_s=464.15
   div ss kw=2.0 temp=105: clock_delay_ps=25.98, ref_delay_ps=11.72, steps=67, steps_failed=0, fmax_ghz=7.5, fmax_bound=1, fmin_ghz=0.9, fmin_bound=1, injecting_delay_ns=5.31, delays_cpu_s=3.31, down_cpu_s=177.63, up_cpu_s=256.43, sim_ns=548.3, points=1.1128e+05, cpu_s=437.37

``mux``, commit b02160d

   row mux_skew, met on the schematic: 0.918 ps (at most 1.5) at ss kw=2.0
   mux ss kw=2.0: tap_skew_rise_ps=-0.238, tap_skew_fall_ps=-0.326, out_rise_ps=14.014, out_fall_ps=9.339, delay_ref_rise_ps=24.824, delay_ref_fall_ps=17.847, delay_fb_rise_ps=24.685, delay_fb_fall_ps=18.1, skew_nominal_ps=0.253, skew_worst_seed=13, skew_ps=0.918, sim_ns=19.95, points=40887, cpu_s=114.96

``bbpd``, commit b02160d

   row pd_offset, met on the schematic: 0.652 ps (at most 1) at ss kw=2.0
   row pd_decision, met on the schematic: 57.77 ps (at most 500) at ss kw=2.0
   bbpd ss kw=2.0: offset_nominal_ps=-0.537, ck_edge_ps=6.01, d_edge_ps=7.3, ck_lag_ps=22.23, decide_early_skew_ps=-0.5, decide_early_decision=0, decide_early_ps=57.77, decide_late_skew_ps=0.5, decide_late_decision=0, decide_late_ps=48.88, decide_ps=57.77, offset_seed1_ps=-0.642, offset_seed2_ps=-0.573, offset_seed3_ps=-0.648, offset_seed4_ps=-0.547, offset_seed5_ps=-0.603, offset_seed6_ps=-0.542, offset_seed7_ps=-0.586, offset_seed8_ps=-0.428, offset_seed9_ps=-0.54, offset_seed10_ps=-0.412, offset_seed11_ps=-0.494, offset_seed12_ps=-0.496, offset_seed13_ps=-0.649, offset_seed14_ps=-0.4, offset_seed15_ps=-0.564, offset_seed16_ps=-0.643, offset_seed17_ps=-0.62, offset_seed18_ps=-0.368, offset_seed19_ps=-0.652 and 7 more

``refbuf``, commit b02160d

   row ref_edge, met on the schematic: 6.042 ps (at most 15) at ss kw=2.0
   refbuf ss kw=2.0: edge_rise_300mhz_ps=6.042, edge_fall_300mhz_ps=4.953, edge_rise_400mhz_ps=6.042, edge_fall_400mhz_ps=4.954, edge_rise_ps=6.042, edge_fall_ps=4.954, edge_ps=6.042, sim_ns=6.833, points=6902, cpu_s=7.21

ff, kw = 2
----------

``loop``, commit b02160d

   row lock_typical, met on the schematic: 0.299 ps (at most 2) at ff kw=2.0
   row lock, met on the schematic: 0.299 ps (at most 2) at ff kw=2.0
   row start_error, met on the schematic: 16.146 ps (at least 10) at ff kw=2.0
   row loop_frequency, met on the schematic: 3.2 GHz (at least 3.199, at most 3.201) at ff kw=2.0
   row reference_spur, met on the schematic: -55.735 dBc (at most -35) at ff kw=2.0
   row half_period_injection, met on the schematic: 98.49 % (at least 40) at ff kw=2.0
   row power, met on the schematic: 2.265 mW (at most 10) at ff kw=2.0
   row model_match, met on the schematic: 7.42 % (at most 20) at ff kw=2.0
   row phase_step, met on the schematic: 24.868 ps (at least 20) at ff kw=2.0
   row frequency_step, met on the schematic: 16.136 ps (at least 10) at ff kw=2.0
   loop ff kw=2.0: window_first_expired=0, window_band=8, window_fine=314, ring_low_ps=312.45, ring_high_ps=312.68, table_period_ps=312.51, spine_rise_ps=127.86, spine_fall_ps=120.63, count_delay_ps=41.547, pd_offset_ps=-0.333, pd_decide_ps=32.15, mux_ref_rise_ps=15.051, window_open_ps=45.367, window_close_ps=33.62, expire_first_ps=273.08, expire_ps=218.32, refb_high_load_pct=0.0725, pd_inverted=0, band0_fast_ghz=6.2792, band0_slow_ghz=4.6481, band1_fast_ghz=5.6645, band1_slow_ghz=4.3024, band2_fast_ghz=5.178, band2_slow_ghz=4.0156, band3_fast_ghz=4.745, band3_slow_ghz=3.7507, band4_fast_ghz=4.4072, band4_slow_ghz=3.5396, band5_fast_ghz=4.0858, band5_slow_ghz=3.3302 and 80 more

``spine``, commit b02160d

   row spine_jitter, met on the schematic: 0.9422 ps (at most 3) at ff kw=2.0
   row duty_low, met on the schematic: 49.439 % (at least 47) at ff kw=2.0
   row duty_high, met on the schematic: 51.909 % (at most 53) at ff kw=2.0
   row duty_low_stretch, met on the schematic: 49.439 % (at least 48) at ff kw=2.0
   row duty_high_stretch, met on the schematic: 51.909 % (at most 52) at ff kw=2.0
   spine ff kw=2.0: probe_b5_f0_ghz=4.065, probe_b6_f0_ghz=3.8096, probe_b9_f0_ghz=3.178, probe_b8_f0_ghz=3.3722, probe_b8_f1023_ghz=2.8458, probe_b6_f1023_ghz=3.1467, probe_b5_f1023_ghz=3.3196, trim_3g2_band=8, trim_3g2_fine=298, rail_difference_mv=9.994, jitter_band=8, jitter_fine=298, jitter_freq_ghz=3.2097, jitter_edges=511, jitter_steps_per_cycle=200.2, delay_rise_ps=120.59, delay_fall_ps=127.86, delay_ps=124.03, power_mw=1.9948, added_jitter_quiet_ps=0.0109, added_jitter_ps=0.9422, duty_3g2_b9_f0_s0_pct=50.362, duty_3g2_b9_f0_s1_pct=50.231, duty_3g2_b9_f0_s2_pct=50.206, duty_3g2_b9_f0_s3_pct=50.314, duty_3g2_b9_f0_s4_pct=50.893, duty_3g2_b9_f0_s5_pct=50.262, duty_3g2_b9_f0_s6_pct=50.353, duty_3g2_b9_f0_s7_pct=50.569, duty_3g2_b9_f0_s8_pct=49.439 and 42 more

``dl``, commit b02160d

   row range_low, met on the schematic: 2.1199 GHz (at most 2.4) at ff kw=2.0 temp=0; 2 values from 1.8567 to 2.1199
   row range_high, met on the schematic: 5.7752 GHz (at least 3.2) at ff kw=2.0 temp=105; 2 values from 5.7752 to 6.2872
   row band_overlap, met on the schematic: 69.6 % (at least 10) at ff kw=2.0 temp=0; 2 values from 69.6 to 70.15
   row dither, met on the schematic: 0.5756 ps (at most 1) at ff kw=2.0 temp=0; 2 values from 0.5468 to 0.5756
   row fb_edge, met on the schematic: 4.365 ps (at most 15) at ff kw=2.0 temp=105; 2 values from 3.674 to 4.365
   dl ff kw=2.0 temp=0: lsb_band_first=6, lsb_band_last=15, lsb_band6_at0_ps=0.0413, lsb_band6_at511_ps=0.0537, lsb_band6_at1022_ps=0.056, lsb_band7_at0_ps=0.0559, lsb_band7_at511_ps=0.049, lsb_band7_at1022_ps=0.0572, lsb_band8_at0_ps=0.0604, lsb_band8_at511_ps=0.0504, lsb_band8_at1022_ps=0.0571, lsb_band9_at0_ps=0.072, lsb_band9_at511_ps=0.0483, lsb_band9_at1022_ps=0.0488, lsb_band10_at0_ps=0.0615, lsb_band10_at511_ps=0.0526, lsb_band10_at1022_ps=0.0594, lsb_band11_at0_ps=0.0556, lsb_band11_at511_ps=0.0443, lsb_band11_at1022_ps=0.0566, lsb_band12_at0_ps=0.052, lsb_band12_at511_ps=0.0592, lsb_band12_at1022_ps=0.0458, lsb_band13_at0_ps=0.0541, lsb_band13_at511_ps=0.0503, lsb_band13_at1022_ps=0.0561, lsb_band14_at0_ps=0.0505, lsb_band14_at511_ps=0.0481, lsb_band14_at1022_ps=0.0532, lsb_band15_at0_ps=0.0495 and 46 more
   dl ff kw=2.0 temp=105: lsb_band_first=4, lsb_band_last=12, lsb_band4_at0_ps=0.0613, lsb_band4_at511_ps=0.057, lsb_band4_at1022_ps=0.0649, lsb_band5_at0_ps=0.057, lsb_band5_at511_ps=0.0593, lsb_band5_at1022_ps=0.0644, lsb_band6_at0_ps=0.0651, lsb_band6_at511_ps=0.0589, lsb_band6_at1022_ps=0.0684, lsb_band7_at0_ps=0.0639, lsb_band7_at511_ps=0.061, lsb_band7_at1022_ps=0.0594, lsb_band8_at0_ps=0.0677, lsb_band8_at511_ps=0.0595, lsb_band8_at1022_ps=0.0668, lsb_band9_at0_ps=0.0627, lsb_band9_at511_ps=0.0588, lsb_band9_at1022_ps=0.0628, lsb_band10_at0_ps=0.0586, lsb_band10_at511_ps=0.0591, lsb_band10_at1022_ps=0.0673, lsb_band11_at0_ps=0.0642, lsb_band11_at511_ps=0.0544, lsb_band11_at1022_ps=0.0622, lsb_band12_at0_ps=0.0586, lsb_band12_at511_ps=0.0612, lsb_band12_at1022_ps=0.061, band0_fast_ghz=5.7752 and 43 more

``sel``, commit b02160d

   row select_margin, missed on the schematic: 14.61 ps (at least 15) at ff kw=2.0 temp=105; 2 values from 14.61 to 17.24, 1 outside
   row select_half_period, met on the schematic: 99.4 % (at least 40) at ff kw=2.0 temp=0; 2 values from 99.4 to 99.5
   row select_free_run, met on the schematic: 225.8 % (at most 400) at ff kw=2.0 temp=105; 2 values from 215.2 to 225.8
   sel ff kw=2.0 temp=0: band=8, fine=311, ring_ghz=3.2041, reference_error_ps=3.02, enable_events=32, enable_step_ps=9.76, windows_missing=0, margin_ps=17.24, min_half_pct=99.4, max_half_pct=215.2, enable_min_half_pct=99.4, enable_max_half_pct=250.5, stopped_min_half_pct=99.4, lock_min_half_pct=50.8, margin_m250_ps=18.39, margin_m125_ps=17.24, margin_p000_ps=20.21, margin_p125_ps=20.2, margin_p250_ps=20.21, sim_ns=191.39, points=1.8407e+05, cpu_s=937.29
   sel ff kw=2.0 temp=105: band=7, fine=4, ring_ghz=3.2016, reference_error_ps=1.26, enable_events=32, enable_step_ps=9.77, windows_missing=0, margin_ps=14.61, min_half_pct=99.5, max_half_pct=225.8, enable_min_half_pct=99.5, enable_max_half_pct=300.4, stopped_min_half_pct=99.6, lock_min_half_pct=49.9, margin_m250_ps=14.61, margin_m125_ps=19.35, margin_p000_ps=22.67, margin_p125_ps=22.65, margin_p250_ps=22.65, sim_ns=182.28, points=1.219e+05, cpu_s=649.17

``model``, commit b02160d

   row cold_lock, met on the schematic: 1.134 us (at most 2) at ff kw=2.0
   row relock, met on the schematic: 0.265 us (at most 0.5) at ff kw=2.0
   row half_period_refloss, met on the schematic: 85.79 % (at least 40) at ff kw=2.0
   row random_jitter, met on the schematic: 0.3294 ps (at most 4) at ff kw=2.0
   row random_jitter_stretch, met on the schematic: 0.3294 ps (at most 3) at ff kw=2.0
   row loop_bandwidth, met on the schematic: 1.644 MHz (at most 10) at ff kw=2.0
   model ff kw=2.0: window_first_expired=0, window_band=8, window_fine=314, ring_low_ps=312.45, ring_high_ps=312.68, table_period_ps=312.51, spine_rise_ps=127.86, spine_fall_ps=120.63, count_delay_ps=41.547, pd_offset_ps=-0.333, pd_decide_ps=32.15, mux_ref_rise_ps=15.051, window_open_ps=45.367, window_close_ps=33.62, expire_first_ps=273.08, expire_ps=218.32, refb_high_load_pct=0.0725, pd_inverted=0, band0_fast_ghz=6.2792, band0_slow_ghz=4.6481, band1_fast_ghz=5.6645, band1_slow_ghz=4.3024, band2_fast_ghz=5.178, band2_slow_ghz=4.0156, band3_fast_ghz=4.745, band3_slow_ghz=3.7507, band4_fast_ghz=4.4072, band4_slow_ghz=3.5396, band5_fast_ghz=4.0858, band5_slow_ghz=3.3302 and 120 more

``div``, commit b02160d

   row divider_fast, met on the schematic: 7.5 GHz (at least 5.5) at ff kw=2.0 temp=0; 2 values from 7.5 to 7.5
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ff kw=2.0 temp=0; 2 values from 0.9 to 0.9
   div ff kw=2.0 temp=0: clock_delay_ps=17.21, ref_delay_ps=8.04, steps=67, steps_failed=0, fmax_ghz=7.5, fmax_bound=1, fmin_ghz=0.9, fmin_bound=1, injecting_delay_ns=5.244, delays_cpu_s=3.5, up_cpu_s=441.21, down_cpu_s=349.85, sim_ns=548.3, points=1.4861e+05, cpu_s=794.55
   div ff kw=2.0 temp=105: clock_delay_ps=18.23, ref_delay_ps=8.02, steps=67, steps_failed=0, fmax_ghz=7.5, fmax_bound=1, fmin_ghz=0.9, fmin_bound=1, injecting_delay_ns=5.252, delays_cpu_s=3.29, down_cpu_s=165.31, up_cpu_s=260.36, sim_ns=548.3, points=1.2649e+05, cpu_s=428.96

``mux``, commit b02160d

   row mux_skew, met on the schematic: 0.671 ps (at most 1.5) at ff kw=2.0
   mux ff kw=2.0: tap_skew_rise_ps=-0.204, tap_skew_fall_ps=-0.269, out_rise_ps=7.545, out_fall_ps=5.35, delay_ref_rise_ps=14.875, delay_ref_fall_ps=9.779, delay_fb_rise_ps=14.583, delay_fb_fall_ps=9.815, skew_nominal_ps=0.292, skew_worst_seed=13, skew_ps=0.671, sim_ns=19.95, points=40887, cpu_s=112.82

``bbpd``, commit b02160d

   row pd_offset, met on the schematic: 0.405 ps (at most 1) at ff kw=2.0
   row pd_decision, met on the schematic: 33.62 ps (at most 500) at ff kw=2.0
   bbpd ff kw=2.0: offset_nominal_ps=-0.333, ck_edge_ps=3.82, d_edge_ps=3.74, ck_lag_ps=18.81, decide_early_skew_ps=-0.501, decide_early_decision=1, decide_early_ps=33.62, decide_late_skew_ps=0.5, decide_late_decision=0, decide_late_ps=25.1, decide_ps=33.62, offset_seed1_ps=-0.405, offset_seed2_ps=-0.357, offset_seed3_ps=-0.401, offset_seed4_ps=-0.34, offset_seed5_ps=-0.365, offset_seed6_ps=-0.347, offset_seed7_ps=-0.372, offset_seed8_ps=-0.287, offset_seed9_ps=-0.34, offset_seed10_ps=-0.268, offset_seed11_ps=-0.318, offset_seed12_ps=-0.307, offset_seed13_ps=-0.384, offset_seed14_ps=-0.268, offset_seed15_ps=-0.352, offset_seed16_ps=-0.391, offset_seed17_ps=-0.364, offset_seed18_ps=-0.25, offset_seed19_ps=-0.397 and 7 more

``refbuf``, commit b02160d

   row ref_edge, met on the schematic: 3.673 ps (at most 15) at ff kw=2.0
   refbuf ff kw=2.0: edge_rise_300mhz_ps=3.673, edge_fall_300mhz_ps=3.043, edge_rise_400mhz_ps=3.673, edge_fall_400mhz_ps=3.043, edge_rise_ps=3.673, edge_fall_ps=3.043, edge_ps=3.673, sim_ns=6.833, points=6902, cpu_s=5.53
