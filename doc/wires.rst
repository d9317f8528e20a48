Doubled wire loads
==================

On this kit no analog block is drawn, so the layout step is the doubling of every wire load on
the line and the spine. ``make wires`` (``tools/wires.py``) runs every bench that has corners at
tt, ss and ff with ``signoff sim`` and ``--at kw=2``, keeps each run's output in build/wires/
and writes this file. The transistor benches' figures are schematic. The model bench's rows are
model figures and random_jitter is an estimate, although signoff's lines say schematic for every
command bench.

Written at commit 9c5b74f; each run names the commit that it ran on.

This file is written by ``tools/wires.py`` from the outputs in build/wires/.

tt, kw = 2
----------

``loop``, commit 9c5b74f

   row lock_typical, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench loop exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/loop-tt/signoff/spec/loop/tt_kw_2.0/command.log
   row lock, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench loop exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/loop-tt/signoff/spec/loop/tt_kw_2.0/command.log
   row start_error, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench loop exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/loop-tt/signoff/spec/loop/tt_kw_2.0/command.log
   row loop_frequency, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench loop exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/loop-tt/signoff/spec/loop/tt_kw_2.0/command.log
   row reference_spur, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench loop exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/loop-tt/signoff/spec/loop/tt_kw_2.0/command.log
   row half_period_injection, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench loop exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/loop-tt/signoff/spec/loop/tt_kw_2.0/command.log
   row power, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench loop exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/loop-tt/signoff/spec/loop/tt_kw_2.0/command.log
   row model_match, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench loop exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/loop-tt/signoff/spec/loop/tt_kw_2.0/command.log
   row phase_step, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench loop exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/loop-tt/signoff/spec/loop/tt_kw_2.0/command.log
   row frequency_step, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench loop exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/loop-tt/signoff/spec/loop/tt_kw_2.0/command.log
   loop tt kw=2.0: the command of bench loop exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/loop-tt/signoff/spec/loop/tt_kw_2.0/command.log

``spine``, commit 9c5b74f

   row spine_jitter, met on the schematic: 1.6426 ps (at most 3) at tt kw=2.0
   row duty_low, met on the schematic: 47.75 % (at least 47) at tt kw=2.0
   row duty_high, missed on the schematic: 53.034 % (at most 53) at tt kw=2.0
   row duty_low_stretch, missed on the schematic: 47.75 % (at least 48) at tt kw=2.0
   row duty_high_stretch, missed on the schematic: 53.034 % (at most 52) at tt kw=2.0
   spine tt kw=2.0: probe_b5_f0_ghz=2.8984, probe_b4_f0_ghz=3.124, probe_b3_f0_ghz=3.3441, probe_b3_f1023_ghz=2.7627, probe_b1_f1023_ghz=3.1868, probe_b0_f1023_ghz=3.4643, trim_3g2_band=3, trim_3g2_fine=219, rail_difference_mv=9.995, jitter_band=3, jitter_fine=219, jitter_freq_ghz=3.2051, jitter_edges=511, jitter_steps_per_cycle=200.2, delay_rise_ps=173.44, delay_fall_ps=177.57, delay_ps=175.39, power_mw=1.9782, added_jitter_quiet_ps=0.0031, added_jitter_ps=1.6426, duty_3g2_b4_f0_s0_pct=50.865, duty_3g2_b4_f0_s1_pct=53.034, duty_3g2_b4_f0_s2_pct=52.154, duty_3g2_b4_f0_s3_pct=50.72, duty_3g2_b4_f0_s4_pct=51.64, duty_3g2_b4_f0_s5_pct=51.68, duty_3g2_b4_f0_s6_pct=50.436, duty_3g2_b4_f0_s7_pct=51.097, duty_3g2_b4_f0_s8_pct=52.332, duty_3g2_b4_f0_s9_pct=50.935 and 41 more

``dl``, commit 9c5b74f

   row range_low, met on the schematic: 1.6023 GHz (at most 2.4) at tt kw=2.0 temp=0; 2 values from 1.4108 to 1.6023
   row range_high, met on the schematic: 4.1824 GHz (at least 3.2) at tt kw=2.0 temp=105; 2 values from 4.1824 to 4.525
   row band_overlap, met on the schematic: 59.44 % (at least 10) at tt kw=2.0 temp=105; 2 values from 59.44 to 63.72
   row dither, met on the schematic: 0.5574 ps (at most 1) at tt kw=2.0 temp=105; 2 values from 0.5062 to 0.5574
   row fb_edge, met on the schematic: 5.681 ps (at most 15) at tt kw=2.0 temp=105; 2 values from 4.762 to 5.681
   dl tt kw=2.0 temp=0: lsb_band_first=1, lsb_band_last=9, lsb_band1_at0_ps=0.0604, lsb_band1_at511_ps=0.0594, lsb_band1_at1022_ps=0.0611, lsb_band2_at0_ps=0.0585, lsb_band2_at511_ps=0.0554, lsb_band2_at1022_ps=0.058, lsb_band3_at0_ps=0.0631, lsb_band3_at511_ps=0.0602, lsb_band3_at1022_ps=0.0595, lsb_band4_at0_ps=0.0629, lsb_band4_at511_ps=0.0553, lsb_band4_at1022_ps=0.0612, lsb_band5_at0_ps=0.0588, lsb_band5_at511_ps=0.0552, lsb_band5_at1022_ps=0.0569, lsb_band6_at0_ps=0.0633, lsb_band6_at511_ps=0.0563, lsb_band6_at1022_ps=0.0613, lsb_band7_at0_ps=0.0632, lsb_band7_at511_ps=0.0556, lsb_band7_at1022_ps=0.0613, lsb_band8_at0_ps=0.0618, lsb_band8_at511_ps=0.0491, lsb_band8_at1022_ps=0.0604, lsb_band9_at0_ps=0.0607, lsb_band9_at511_ps=0.0542, lsb_band9_at1022_ps=0.0611, band0_fast_ghz=4.525 and 43 more
   dl tt kw=2.0 temp=105: lsb_band_first=0, lsb_band_last=7, lsb_band0_at0_ps=0.0651, lsb_band0_at511_ps=0.0615, lsb_band0_at1022_ps=0.0629, lsb_band1_at0_ps=0.0644, lsb_band1_at511_ps=0.0608, lsb_band1_at1022_ps=0.0633, lsb_band2_at0_ps=0.0668, lsb_band2_at511_ps=0.0603, lsb_band2_at1022_ps=0.0635, lsb_band3_at0_ps=0.0666, lsb_band3_at511_ps=0.0606, lsb_band3_at1022_ps=0.0645, lsb_band4_at0_ps=0.0663, lsb_band4_at511_ps=0.0603, lsb_band4_at1022_ps=0.0654, lsb_band5_at0_ps=0.0669, lsb_band5_at511_ps=0.0592, lsb_band5_at1022_ps=0.0657, lsb_band6_at0_ps=0.0697, lsb_band6_at511_ps=0.059, lsb_band6_at1022_ps=0.0663, lsb_band7_at0_ps=0.0686, lsb_band7_at511_ps=0.0584, lsb_band7_at1022_ps=0.0667, band0_fast_ghz=4.1824, band0_slow_ghz=3.2858, band1_fast_ghz=3.7577, band1_slow_ghz=3.0104 and 40 more

``sel``, commit 9c5b74f

   row select_margin, met on the schematic: 20.41 ps (at least 15) at tt kw=2.0 temp=0; 2 values from 20.41 to 23.12
   row select_half_period, met on the schematic: 98.1 % (at least 40) at tt kw=2.0 temp=105; 2 values from 98.1 to 98.3
   row select_free_run, met on the schematic: 244.7 % (at most 400) at tt kw=2.0 temp=105; 2 values from 232.5 to 244.7
   sel tt kw=2.0 temp=0: band=3, fine=367, ring_ghz=3.1996, reference_error_ps=-0.34, enable_events=32, enable_step_ps=9.77, windows_missing=0, margin_ps=20.41, min_half_pct=98.3, max_half_pct=232.5, enable_min_half_pct=98.3, enable_max_half_pct=260.1, stopped_min_half_pct=98.4, lock_min_half_pct=50.8, margin_m250_ps=23.7, margin_m125_ps=20.41, margin_p000_ps=24.6, margin_p125_ps=24.56, margin_p250_ps=24.56, sim_ns=186.03, points=95817, cpu_s=564.1
   sel tt kw=2.0 temp=105: band=2, fine=317, ring_ghz=3.2, reference_error_ps=-0.02, enable_events=32, enable_step_ps=9.77, windows_missing=0, margin_ps=23.12, min_half_pct=98.1, max_half_pct=244.7, enable_min_half_pct=98.1, enable_max_half_pct=294.4, stopped_min_half_pct=98.1, lock_min_half_pct=51.1, margin_m250_ps=26.39, margin_m125_ps=23.12, margin_p000_ps=27.36, margin_p125_ps=27.32, margin_p250_ps=27.36, sim_ns=186.03, points=94864, cpu_s=541.98

``model``, commit 9c5b74f

   row cold_lock, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench model exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/model-tt/signoff/spec/model/tt_kw_2.0/command.log
   row relock, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench model exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/model-tt/signoff/spec/model/tt_kw_2.0/command.log
   row half_period_refloss, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench model exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/model-tt/signoff/spec/model/tt_kw_2.0/command.log
   row random_jitter, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench model exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/model-tt/signoff/spec/model/tt_kw_2.0/command.log
   row random_jitter_stretch, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench model exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/model-tt/signoff/spec/model/tt_kw_2.0/command.log
   row loop_bandwidth, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench model exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/model-tt/signoff/spec/model/tt_kw_2.0/command.log
   model tt kw=2.0: the command of bench model exited with 1: bench failed: pd: no 10 fs bracket after 8 transients; see build/wires/model-tt/signoff/spec/model/tt_kw_2.0/command.log

``div``, commit 9c5b74f

   row divider_fast, met on the schematic: 5.8 GHz (at least 5.5) at tt kw=2.0 temp=0; 2 values from 5.8 to 5.8
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at tt kw=2.0 temp=0; 2 values from 0.9 to 0.9
   div tt kw=2.0 temp=0: steps=50, steps_failed=0, fmax_ghz=5.8, fmin_ghz=0.9, injecting_delay_ns=5.413, sim_ns=482.66, points=1.019e+05, cpu_s=363.36
   div tt kw=2.0 temp=105: steps=50, steps_failed=0, fmax_ghz=5.8, fmin_ghz=0.9, injecting_delay_ns=5.42, sim_ns=482.66, points=99515, cpu_s=356.52

``mux``, commit 9c5b74f

   row mux_skew, met on the schematic: 0.855 ps (at most 1.5) at tt kw=2.0
   mux tt kw=2.0: tap_skew_rise_ps=-0.21, tap_skew_fall_ps=-0.279, out_rise_ps=9.114, out_fall_ps=6.23, delay_ref_rise_ps=18.255, delay_ref_fall_ps=12.431, delay_fb_rise_ps=18.013, delay_fb_fall_ps=12.555, skew_nominal_ps=0.242, skew_worst_seed=10, skew_ps=0.855, sim_ns=19.95, points=40887, cpu_s=115.68

``bbpd``, commit 9c5b74f

   row pd_offset, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench bbpd exited with 1: bench failed: nominal: no 10 fs bracket after 8 transients; see build/wires/bbpd-tt/signoff/spec/bbpd/tt_kw_2.0/command.log
   row pd_decision, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench bbpd exited with 1: bench failed: nominal: no 10 fs bracket after 8 transients; see build/wires/bbpd-tt/signoff/spec/bbpd/tt_kw_2.0/command.log
   bbpd tt kw=2.0: the command of bench bbpd exited with 1: bench failed: nominal: no 10 fs bracket after 8 transients; see build/wires/bbpd-tt/signoff/spec/bbpd/tt_kw_2.0/command.log

``refbuf``, commit 9c5b74f

   row ref_edge, met on the schematic: 4.397 ps (at most 15) at tt kw=2.0
   refbuf tt kw=2.0: edge_rise_300mhz_ps=4.397, edge_fall_300mhz_ps=3.715, edge_rise_400mhz_ps=4.397, edge_fall_400mhz_ps=3.715, edge_rise_ps=4.397, edge_fall_ps=3.715, edge_ps=4.397, sim_ns=6.833, points=6900, cpu_s=11.75

ss, kw = 2
----------

``loop``, commit 9c5b74f

   row lock_typical, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.1361724946904853e-10), np.float64(3.4913001430699406e-10), np.float64(3.842911004963672e-10)]; see build/wires/loop-ss/signoff/spec/loop/ss_kw_2.0/command.log
   row lock, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.1361724946904853e-10), np.float64(3.4913001430699406e-10), np.float64(3.842911004963672e-10)]; see build/wires/loop-ss/signoff/spec/loop/ss_kw_2.0/command.log
   row start_error, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.1361724946904853e-10), np.float64(3.4913001430699406e-10), np.float64(3.842911004963672e-10)]; see build/wires/loop-ss/signoff/spec/loop/ss_kw_2.0/command.log
   row loop_frequency, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.1361724946904853e-10), np.float64(3.4913001430699406e-10), np.float64(3.842911004963672e-10)]; see build/wires/loop-ss/signoff/spec/loop/ss_kw_2.0/command.log
   row reference_spur, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.1361724946904853e-10), np.float64(3.4913001430699406e-10), np.float64(3.842911004963672e-10)]; see build/wires/loop-ss/signoff/spec/loop/ss_kw_2.0/command.log
   row half_period_injection, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.1361724946904853e-10), np.float64(3.4913001430699406e-10), np.float64(3.842911004963672e-10)]; see build/wires/loop-ss/signoff/spec/loop/ss_kw_2.0/command.log
   row power, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.1361724946904853e-10), np.float64(3.4913001430699406e-10), np.float64(3.842911004963672e-10)]; see build/wires/loop-ss/signoff/spec/loop/ss_kw_2.0/command.log
   row model_match, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.1361724946904853e-10), np.float64(3.4913001430699406e-10), np.float64(3.842911004963672e-10)]; see build/wires/loop-ss/signoff/spec/loop/ss_kw_2.0/command.log
   row phase_step, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.1361724946904853e-10), np.float64(3.4913001430699406e-10), np.float64(3.842911004963672e-10)]; see build/wires/loop-ss/signoff/spec/loop/ss_kw_2.0/command.log
   row frequency_step, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.1361724946904853e-10), np.float64(3.4913001430699406e-10), np.float64(3.842911004963672e-10)]; see build/wires/loop-ss/signoff/spec/loop/ss_kw_2.0/command.log
   loop ss kw=2.0: the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.1361724946904853e-10), np.float64(3.4913001430699406e-10), np.float64(3.842911004963672e-10)]; see build/wires/loop-ss/signoff/spec/loop/ss_kw_2.0/command.log

``spine``, commit 9c5b74f

   row spine_jitter, met on the schematic: 2.6761 ps (at most 3) at ss kw=2.0
   row duty_low, missed on the schematic: 46.765 % (at least 47) at ss kw=2.0
   row duty_high, met on the schematic: 52.047 % (at most 53) at ss kw=2.0
   row duty_low_stretch, missed on the schematic: 46.765 % (at least 48) at ss kw=2.0
   row duty_high_stretch, missed on the schematic: 52.047 % (at most 52) at ss kw=2.0
   spine ss kw=2.0: probe_b5_f0_ghz=2.1262, probe_b4_f0_ghz=2.2926, probe_b0_f0_ghz=3.186, probe_b0_f1023_ghz=2.6004, trim_3g2_band=0, trim_3g2_fine=0, rail_difference_mv=9.997, jitter_band=0, jitter_fine=0, jitter_freq_ghz=3.1916, jitter_edges=510, jitter_steps_per_cycle=200.1, delay_rise_ps=255.99, delay_fall_ps=259.47, delay_ps=257.73, power_mw=2.0116, added_jitter_quiet_ps=0.0011, added_jitter_ps=2.6761, duty_3g2_b0_f0_s0_pct=49.531, duty_3g2_b0_f0_s1_pct=52.047, duty_3g2_b0_f0_s2_pct=51.089, duty_3g2_b0_f0_s3_pct=49.596, duty_3g2_b0_f0_s4_pct=50.066, duty_3g2_b0_f0_s5_pct=50.693, duty_3g2_b0_f0_s6_pct=48.472, duty_3g2_b0_f0_s7_pct=49.943, duty_3g2_b0_f0_s8_pct=51.074, duty_3g2_b0_f0_s9_pct=49.933, duty_3g2_b0_f0_s10_pct=51.497, duty_3g2_b0_f0_s11_pct=48.471 and 39 more

``dl``, commit 9c5b74f

   row range_low, met on the schematic: 1.3183 GHz (at most 2.4) at ss kw=2.0 temp=0; 2 values from 1.1589 to 1.3183
   row range_high, missed on the schematic: 3.1928 GHz (at least 3.2) at ss kw=2.0 temp=105; 2 values from 3.1928 to 3.4273, 1 outside
   row band_overlap, met on the schematic: 54.59 % (at least 10) at ss kw=2.0 temp=105; 2 values from 54.59 to 59.34
   row dither, met on the schematic: 0.5902 ps (at most 1) at ss kw=2.0 temp=105; 2 values from 0.5463 to 0.5902
   row fb_edge, met on the schematic: 7.289 ps (at most 15) at ss kw=2.0 temp=105; 2 values from 5.943 to 7.289
   dl ss kw=2.0 temp=0: lsb_band_first=0, lsb_band_last=5, lsb_band0_at0_ps=0.0673, lsb_band0_at511_ps=0.059, lsb_band0_at1022_ps=0.0628, lsb_band1_at0_ps=0.0668, lsb_band1_at511_ps=0.0612, lsb_band1_at1022_ps=0.0642, lsb_band2_at0_ps=0.065, lsb_band2_at511_ps=0.0615, lsb_band2_at1022_ps=0.0626, lsb_band3_at0_ps=0.0671, lsb_band3_at511_ps=0.0613, lsb_band3_at1022_ps=0.0643, lsb_band4_at0_ps=0.0661, lsb_band4_at511_ps=0.0594, lsb_band4_at1022_ps=0.0654, lsb_band5_at0_ps=0.0683, lsb_band5_at511_ps=0.0594, lsb_band5_at1022_ps=0.0655, band0_fast_ghz=3.4273, band0_slow_ghz=2.8042, band1_fast_ghz=3.1273, band1_slow_ghz=2.5959, band2_fast_ghz=2.8987, band2_slow_ghz=2.4342, band3_fast_ghz=2.6773, band3_slow_ghz=2.2736, band4_fast_ghz=2.5249, band4_slow_ghz=2.1624 and 34 more
   dl ss kw=2.0 temp=105: lsb_band_first=0, lsb_band_last=3, lsb_band0_at0_ps=0.0691, lsb_band0_at511_ps=0.0667, lsb_band0_at1022_ps=0.0672, lsb_band1_at0_ps=0.0708, lsb_band1_at511_ps=0.0663, lsb_band1_at1022_ps=0.0689, lsb_band2_at0_ps=0.0715, lsb_band2_at511_ps=0.066, lsb_band2_at1022_ps=0.0695, lsb_band3_at0_ps=0.0738, lsb_band3_at511_ps=0.0663, lsb_band3_at1022_ps=0.0704, band0_fast_ghz=3.1928, band0_slow_ghz=2.6046, band1_fast_ghz=2.891, band1_slow_ghz=2.3952, band2_fast_ghz=2.6632, band2_slow_ghz=2.234, band3_fast_ghz=2.444, band3_slow_ghz=2.0751, band4_fast_ghz=2.2958, band4_slow_ghz=1.9667, band5_fast_ghz=2.1288, band5_slow_ghz=1.8413, band6_fast_ghz=1.9992, band6_slow_ghz=1.7427, band7_fast_ghz=1.8698, band7_slow_ghz=1.6426 and 28 more

``sel``, commit 9c5b74f

   row select_margin, met on the schematic: 28.63 ps (at least 15) at ss kw=2.0 temp=0; 2 values from 28.63 to 31.26
   row select_half_period, met on the schematic: 97.3 % (at least 40) at ss kw=2.0 temp=0; 2 values from 97.3 to 97.5
   row select_free_run, met on the schematic: 275.9 % (at most 400) at ss kw=2.0 temp=105; 2 values from 264.3 to 275.9
   sel ss kw=2.0 temp=0: band=0, fine=319, ring_ghz=3.2004, reference_error_ps=0.09, enable_events=32, enable_step_ps=9.76, windows_missing=0, margin_ps=28.63, min_half_pct=97.3, max_half_pct=264.3, enable_min_half_pct=97.3, enable_max_half_pct=292.3, stopped_min_half_pct=97.3, lock_min_half_pct=51.9, margin_m250_ps=31.01, margin_m125_ps=28.63, margin_p000_ps=31.03, margin_p125_ps=31.03, margin_p250_ps=31.04, sim_ns=186.02, points=94765, cpu_s=530.79
   sel ss kw=2.0 temp=105: band=0, fine=0, ring_ghz=3.1897, reference_error_ps=0.01, enable_events=32, enable_step_ps=9.8, windows_missing=0, margin_ps=31.26, min_half_pct=97.5, max_half_pct=275.9, enable_min_half_pct=97.5, enable_max_half_pct=295, stopped_min_half_pct=97.6, lock_min_half_pct=51.7, margin_m250_ps=31.26, margin_m125_ps=33.49, margin_p000_ps=34.03, margin_p125_ps=34.02, margin_p250_ps=34.06, sim_ns=186.6, points=94786, cpu_s=543.02

``model``, commit 9c5b74f

   row cold_lock, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench model exited with 1: bench failed: d 20 ps before and after ck gave early 0 0, not one of each; see build/wires/model-ss/signoff/spec/model/ss_kw_2.0/command.log
   row relock, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench model exited with 1: bench failed: d 20 ps before and after ck gave early 0 0, not one of each; see build/wires/model-ss/signoff/spec/model/ss_kw_2.0/command.log
   row half_period_refloss, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench model exited with 1: bench failed: d 20 ps before and after ck gave early 0 0, not one of each; see build/wires/model-ss/signoff/spec/model/ss_kw_2.0/command.log
   row random_jitter, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench model exited with 1: bench failed: d 20 ps before and after ck gave early 0 0, not one of each; see build/wires/model-ss/signoff/spec/model/ss_kw_2.0/command.log
   row random_jitter_stretch, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench model exited with 1: bench failed: d 20 ps before and after ck gave early 0 0, not one of each; see build/wires/model-ss/signoff/spec/model/ss_kw_2.0/command.log
   row loop_bandwidth, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench model exited with 1: bench failed: d 20 ps before and after ck gave early 0 0, not one of each; see build/wires/model-ss/signoff/spec/model/ss_kw_2.0/command.log
   model ss kw=2.0: the command of bench model exited with 1: bench failed: d 20 ps before and after ck gave early 0 0, not one of each; see build/wires/model-ss/signoff/spec/model/ss_kw_2.0/command.log

``div``, commit 9c5b74f

   row divider_fast, met on the schematic: 5.8 GHz (at least 5.5) at ss kw=2.0 temp=0; 2 values from 5.8 to 5.8
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ss kw=2.0 temp=0; 2 values from 0.9 to 0.9
   div ss kw=2.0 temp=0: steps=50, steps_failed=0, fmax_ghz=5.8, fmin_ghz=0.9, injecting_delay_ns=5.44, sim_ns=482.66, points=97936, cpu_s=348.6
   div ss kw=2.0 temp=105: steps=50, steps_failed=0, fmax_ghz=5.8, fmin_ghz=0.9, injecting_delay_ns=5.448, sim_ns=482.66, points=94096, cpu_s=326.06

``mux``, commit 9c5b74f

   row mux_skew, met on the schematic: 1.006 ps (at most 1.5) at ss kw=2.0
   mux ss kw=2.0: tap_skew_rise_ps=-0.237, tap_skew_fall_ps=-0.329, out_rise_ps=13.327, out_fall_ps=8.829, delay_ref_rise_ps=24.429, delay_ref_fall_ps=17.514, delay_fb_rise_ps=24.292, delay_fb_fall_ps=17.768, skew_nominal_ps=0.254, skew_worst_seed=10, skew_ps=1.006, sim_ns=19.95, points=40866, cpu_s=122.15

``bbpd``, commit 9c5b74f

   row pd_offset, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench bbpd exited with 1: bench failed: decide: decisions [0 0 0], not 0 1 0; see build/wires/bbpd-ss/signoff/spec/bbpd/ss_kw_2.0/command.log
   row pd_decision, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench bbpd exited with 1: bench failed: decide: decisions [0 0 0], not 0 1 0; see build/wires/bbpd-ss/signoff/spec/bbpd/ss_kw_2.0/command.log
   bbpd ss kw=2.0: the command of bench bbpd exited with 1: bench failed: decide: decisions [0 0 0], not 0 1 0; see build/wires/bbpd-ss/signoff/spec/bbpd/ss_kw_2.0/command.log

``refbuf``, commit 9c5b74f

   row ref_edge, met on the schematic: 6.042 ps (at most 15) at ss kw=2.0
   refbuf ss kw=2.0: edge_rise_300mhz_ps=6.042, edge_fall_300mhz_ps=4.953, edge_rise_400mhz_ps=6.042, edge_fall_400mhz_ps=4.954, edge_rise_ps=6.042, edge_fall_ps=4.954, edge_ps=6.042, sim_ns=6.833, points=6900, cpu_s=13.63

ff, kw = 2
----------

``loop``, commit 9c5b74f

   row lock_typical, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench loop exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/loop-ff/signoff/spec/loop/ff_kw_2.0/command.log
   row lock, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench loop exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/loop-ff/signoff/spec/loop/ff_kw_2.0/command.log
   row start_error, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench loop exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/loop-ff/signoff/spec/loop/ff_kw_2.0/command.log
   row loop_frequency, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench loop exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/loop-ff/signoff/spec/loop/ff_kw_2.0/command.log
   row reference_spur, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench loop exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/loop-ff/signoff/spec/loop/ff_kw_2.0/command.log
   row half_period_injection, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench loop exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/loop-ff/signoff/spec/loop/ff_kw_2.0/command.log
   row power, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench loop exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/loop-ff/signoff/spec/loop/ff_kw_2.0/command.log
   row model_match, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench loop exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/loop-ff/signoff/spec/loop/ff_kw_2.0/command.log
   row phase_step, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench loop exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/loop-ff/signoff/spec/loop/ff_kw_2.0/command.log
   row frequency_step, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench loop exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/loop-ff/signoff/spec/loop/ff_kw_2.0/command.log
   loop ff kw=2.0: the command of bench loop exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/loop-ff/signoff/spec/loop/ff_kw_2.0/command.log

``spine``, commit 9c5b74f

   row spine_jitter, met on the schematic: 0.9435 ps (at most 3) at ff kw=2.0
   row duty_low, met on the schematic: 48.473 % (at least 47) at ff kw=2.0
   row duty_high, missed on the schematic: 53.099 % (at most 53) at ff kw=2.0
   row duty_low_stretch, met on the schematic: 48.473 % (at least 48) at ff kw=2.0
   row duty_high_stretch, missed on the schematic: 53.099 % (at most 52) at ff kw=2.0
   spine ff kw=2.0: probe_b5_f0_ghz=3.6513, probe_b6_f0_ghz=3.4066, probe_b7_f0_ghz=3.1756, probe_b6_f1023_ghz=2.8259, probe_b4_f1023_ghz=3.1933, probe_b3_f1023_ghz=3.3955, trim_3g2_band=6, trim_3g2_fine=321, rail_difference_mv=9.995, jitter_band=6, jitter_fine=321, jitter_freq_ghz=3.2057, jitter_edges=511, jitter_steps_per_cycle=200.2, delay_rise_ps=121.73, delay_fall_ps=127.13, delay_ps=124.29, power_mw=1.9916, added_jitter_quiet_ps=0.0079, added_jitter_ps=0.9435, duty_3g2_b7_f0_s0_pct=51.209, duty_3g2_b7_f0_s1_pct=53.099, duty_3g2_b7_f0_s2_pct=52.298, duty_3g2_b7_f0_s3_pct=50.954, duty_3g2_b7_f0_s4_pct=52.048, duty_3g2_b7_f0_s5_pct=51.844, duty_3g2_b7_f0_s6_pct=51.141, duty_3g2_b7_f0_s7_pct=51.345, duty_3g2_b7_f0_s8_pct=52.535, duty_3g2_b7_f0_s9_pct=51.183 and 41 more

``dl``, commit 9c5b74f

   row range_low, met on the schematic: 1.8664 GHz (at most 2.4) at ff kw=2.0 temp=0; 2 values from 1.6532 to 1.8664
   row range_high, met on the schematic: 5.32 GHz (at least 3.2) at ff kw=2.0 temp=105; 2 values from 5.32 to 5.7879
   row band_overlap, met on the schematic: 64.54 % (at least 10) at ff kw=2.0 temp=105; 2 values from 64.54 to 68.17
   row dither, met on the schematic: 0.5334 ps (at most 1) at ff kw=2.0 temp=105; 2 values from 0.5207 to 0.5334
   row fb_edge, met on the schematic: 4.406 ps (at most 15) at ff kw=2.0 temp=105; 2 values from 3.644 to 4.406
   dl ff kw=2.0 temp=0: lsb_band_first=4, lsb_band_last=12, lsb_band4_at0_ps=0.0592, lsb_band4_at511_ps=0.0529, lsb_band4_at1022_ps=0.0623, lsb_band5_at0_ps=0.0552, lsb_band5_at511_ps=0.0557, lsb_band5_at1022_ps=0.0578, lsb_band6_at0_ps=0.0607, lsb_band6_at511_ps=0.0539, lsb_band6_at1022_ps=0.059, lsb_band7_at0_ps=0.0632, lsb_band7_at511_ps=0.0522, lsb_band7_at1022_ps=0.0605, lsb_band8_at0_ps=0.0611, lsb_band8_at511_ps=0.0533, lsb_band8_at1022_ps=0.0593, lsb_band9_at0_ps=0.0629, lsb_band9_at511_ps=0.0528, lsb_band9_at1022_ps=0.0603, lsb_band10_at0_ps=0.0619, lsb_band10_at511_ps=0.0522, lsb_band10_at1022_ps=0.0603, lsb_band11_at0_ps=0.0651, lsb_band11_at511_ps=0.0516, lsb_band11_at1022_ps=0.0625, lsb_band12_at0_ps=0.0631, lsb_band12_at511_ps=0.0512, lsb_band12_at1022_ps=0.0613, band0_fast_ghz=5.7879 and 43 more
   dl ff kw=2.0 temp=105: lsb_band_first=3, lsb_band_last=10, lsb_band3_at0_ps=0.0639, lsb_band3_at511_ps=0.0615, lsb_band3_at1022_ps=0.0608, lsb_band4_at0_ps=0.0646, lsb_band4_at511_ps=0.0584, lsb_band4_at1022_ps=0.0639, lsb_band5_at0_ps=0.0633, lsb_band5_at511_ps=0.0567, lsb_band5_at1022_ps=0.0636, lsb_band6_at0_ps=0.065, lsb_band6_at511_ps=0.0567, lsb_band6_at1022_ps=0.064, lsb_band7_at0_ps=0.0665, lsb_band7_at511_ps=0.0563, lsb_band7_at1022_ps=0.0656, lsb_band8_at0_ps=0.0657, lsb_band8_at511_ps=0.0564, lsb_band8_at1022_ps=0.0643, lsb_band9_at0_ps=0.0667, lsb_band9_at511_ps=0.059, lsb_band9_at1022_ps=0.0644, lsb_band10_at0_ps=0.0654, lsb_band10_at511_ps=0.0554, lsb_band10_at1022_ps=0.0629, band0_fast_ghz=5.32, band0_slow_ghz=3.9812, band1_fast_ghz=4.7366, band1_slow_ghz=3.6342 and 40 more

``sel``, commit 9c5b74f

   row select_margin, met on the schematic: 17.32 ps (at least 15) at ff kw=2.0 temp=0; 2 values from 17.32 to 19.36
   row select_half_period, met on the schematic: 99.1 % (at least 40) at ff kw=2.0 temp=105; 2 values from 99.1 to 99.4
   row select_free_run, met on the schematic: 226.2 % (at most 400) at ff kw=2.0 temp=105; 2 values from 215 to 226.2
   sel ff kw=2.0 temp=0: band=6, fine=329, ring_ghz=3.2025, reference_error_ps=2.04, enable_events=32, enable_step_ps=9.77, windows_missing=0, margin_ps=17.32, min_half_pct=99.4, max_half_pct=215, enable_min_half_pct=99.4, enable_max_half_pct=250.2, stopped_min_half_pct=99.4, lock_min_half_pct=50.8, margin_m250_ps=18.66, margin_m125_ps=17.32, margin_p000_ps=20.72, margin_p125_ps=20.71, margin_p250_ps=20.72, sim_ns=186.04, points=1.832e+05, cpu_s=1062.2
   sel ff kw=2.0 temp=105: band=5, fine=139, ring_ghz=3.2016, reference_error_ps=1.29, enable_events=32, enable_step_ps=9.77, windows_missing=0, margin_ps=19.36, min_half_pct=99.1, max_half_pct=226.2, enable_min_half_pct=99.1, enable_max_half_pct=294.3, stopped_min_half_pct=99.2, lock_min_half_pct=50.5, margin_m250_ps=20.65, margin_m125_ps=19.36, margin_p000_ps=22.95, margin_p125_ps=22.94, margin_p250_ps=22.93, sim_ns=186.04, points=1.2437e+05, cpu_s=749.24

``model``, commit 9c5b74f

   row cold_lock, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench model exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/model-ff/signoff/spec/model/ff_kw_2.0/command.log
   row relock, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench model exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/model-ff/signoff/spec/model/ff_kw_2.0/command.log
   row half_period_refloss, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench model exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/model-ff/signoff/spec/model/ff_kw_2.0/command.log
   row random_jitter, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench model exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/model-ff/signoff/spec/model/ff_kw_2.0/command.log
   row random_jitter_stretch, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench model exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/model-ff/signoff/spec/model/ff_kw_2.0/command.log
   row loop_bandwidth, not measured: 1 of 1 runs gave no value: at ff kw=2.0, the command of bench model exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/model-ff/signoff/spec/model/ff_kw_2.0/command.log
   model ff kw=2.0: the command of bench model exited with 1: bench failed: CKOUT rises follow both LOUT edges; see build/wires/model-ff/signoff/spec/model/ff_kw_2.0/command.log

``div``, commit 9c5b74f

   row divider_fast, met on the schematic: 5.8 GHz (at least 5.5) at ff kw=2.0 temp=0; 2 values from 5.8 to 5.8
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ff kw=2.0 temp=0; 2 values from 0.9 to 0.9
   div ff kw=2.0 temp=0: steps=50, steps_failed=0, fmax_ghz=5.8, fmin_ghz=0.9, injecting_delay_ns=5.396, sim_ns=482.66, points=1.0567e+05, cpu_s=351.51
   div ff kw=2.0 temp=105: steps=50, steps_failed=0, fmax_ghz=5.8, fmin_ghz=0.9, injecting_delay_ns=5.402, sim_ns=482.66, points=1.0263e+05, cpu_s=343.51

``mux``, commit 9c5b74f

   row mux_skew, met on the schematic: 0.737 ps (at most 1.5) at ff kw=2.0
   mux ff kw=2.0: tap_skew_rise_ps=-0.203, tap_skew_fall_ps=-0.271, out_rise_ps=7.124, out_fall_ps=5.011, delay_ref_rise_ps=14.625, delay_ref_fall_ps=9.552, delay_fb_rise_ps=14.336, delay_fb_fall_ps=9.59, skew_nominal_ps=0.289, skew_worst_seed=10, skew_ps=0.737, sim_ns=19.95, points=40887, cpu_s=133.1

``bbpd``, commit 9c5b74f

   row pd_offset, met on the schematic: 0.365 ps (at most 1) at ff kw=2.0
   row pd_decision, met on the schematic: 32.97 ps (at most 500) at ff kw=2.0
   bbpd ff kw=2.0: offset_nominal_ps=-0.286, ck_edge_ps=3.86, d_edge_ps=4.04, decide_early_skew_ps=-0.5, decide_late_skew_ps=0.458, decide_early_ps=32.97, decide_late_ps=25.05, decide_ps=32.97, offset_seed1_ps=-0.365, offset_seed2_ps=-0.277, offset_seed3_ps=-0.335, offset_seed4_ps=-0.296, offset_seed5_ps=-0.328, offset_seed6_ps=-0.321, offset_seed7_ps=-0.312, offset_seed8_ps=-0.255, offset_seed9_ps=-0.298, offset_seed10_ps=-0.225, offset_seed11_ps=-0.278, offset_seed12_ps=-0.273, offset_seed13_ps=-0.34, offset_seed14_ps=-0.231, offset_seed15_ps=-0.303, offset_seed16_ps=-0.352, offset_seed17_ps=-0.323, offset_seed18_ps=-0.22, offset_seed19_ps=-0.364, offset_seed20_ps=-0.307, offset_ps=0.365, hysteresis_fs=36.6 and 4 more

``refbuf``, commit 9c5b74f

   row ref_edge, met on the schematic: 3.673 ps (at most 15) at ff kw=2.0
   refbuf ff kw=2.0: edge_rise_300mhz_ps=3.673, edge_fall_300mhz_ps=3.043, edge_rise_400mhz_ps=3.673, edge_fall_400mhz_ps=3.043, edge_rise_ps=3.673, edge_fall_ps=3.043, edge_ps=3.673, sim_ns=6.833, points=6900, cpu_s=8.89
