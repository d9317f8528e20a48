Range crossings
===============

Each block's shortest bench, the model bench and the loop were run outside CI at the crossings
of the specification's ranges, with ``signoff sim`` and ``--at`` on a locked corner (``make
crossings``, which runs ``tools/crossings.py``). The transistor benches' figures are schematic.
The model bench's rows (cold_lock, relock, half_period_refloss, random_jitter, loop_bandwidth)
are model figures and random_jitter is an estimate from .noise and simulated sensitivities,
although signoff's lines say schematic for every command bench.

Written at commit c8e1af5; each bench names the commit that it ran on. An earlier run kept
beside a rerun is either a failure that a later commit mended or a run that timed out while it
ran at low priority beside a whole sign-off run; its lines say which.

This file is written by ``tools/crossings.py`` from the outputs in build/crossings/.

slow cold (ss, temp=0)
----------------------

``refbuf`` (refbuf), commit da2dbc0

   row ref_edge, met on the schematic: 5.102 ps (at most 15) at ss temp=0.0

``mux`` (nandmux), commit da2dbc0

   row mux_skew, met on the schematic: 1.233 ps (at most 1.5) at ss temp=0.0

``bbpd`` (bbpd), commit da2dbc0

   row pd_offset, met on the schematic: 0.45 ps (at most 1) at ss temp=0.0
   row pd_decision, met on the schematic: 62.37 ps (at most 500) at ss temp=0.0

``div`` (div8sel), commit cee26a3

   row divider_fast, met on the schematic: 5.8 GHz (at least 5.5) at ss temp=0.0
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ss temp=0.0

   Earlier, on commit da2dbc0:

   row divider_fast, not measured: 1 of 1 runs gave no value: at ss temp=0.0, the command of bench div had not finished after 45 minutes (patience = 3 triples every time-out); see build/crossings/div-slow_cold/signoff/spec/div/ss_temp_0.0/command.log
   row divider_slow, not measured: 1 of 1 runs gave no value: at ss temp=0.0, the command of bench div had not finished after 45 minutes (patience = 3 triples every time-out); see build/crossings/div-slow_cold/signoff/spec/div/ss_temp_0.0/command.log

``dl`` (sci_stage, finedrv, fbtap), commit da2dbc0

   row range_low, met on the schematic: 1.3698 GHz (at most 2.4) at ss temp=0.0
   row range_high, met on the schematic: 3.6428 GHz (at least 3.2) at ss temp=0.0
   row band_overlap, met on the schematic: 61.89 % (at least 10) at ss temp=0.0
   row dither, met on the schematic: 0.5413 ps (at most 1) at ss temp=0.0
   row fb_edge, met on the schematic: 5.031 ps (at most 15) at ss temp=0.0

``spine`` (outdrv, spine_seg), commit da2dbc0

   row spine_jitter, met on the schematic: 1.6037 ps (at most 3) at ss temp=0.0
   row duty_low, met on the schematic: 47.126 % (at least 47) at ss temp=0.0
   row duty_high, missed on the schematic: 53.381 % (at most 53) at ss temp=0.0
   row duty_low_stretch, missed on the schematic: 47.126 % (at least 48) at ss temp=0.0
   row duty_high_stretch, missed on the schematic: 53.381 % (at most 52) at ss temp=0.0

``sel`` (div8sel's select window), commit da2dbc0

   row select_margin, met on the schematic: 28.59 ps (at least 15) at ss temp=0.0
   row select_half_period, met on the schematic: 97.1 % (at least 40) at ss temp=0.0
   row select_free_run, met on the schematic: 267.1 % (at most 400) at ss temp=0.0

``model`` (the model, fitted at the crossing), commit da2dbc0

   row cold_lock, met on the schematic: 1.305 us (at most 2) at ss temp=0.0
   row relock, met on the schematic: 0.254 us (at most 0.5) at ss temp=0.0
   row half_period_refloss, met on the schematic: 82.12 % (at least 40) at ss temp=0.0
   row random_jitter, met on the schematic: 0.6387 ps (at most 4) at ss temp=0.0
   row random_jitter_stretch, met on the schematic: 0.6387 ps (at most 3) at ss temp=0.0
   row loop_bandwidth, met on the schematic: 1.046 MHz (at most 10) at ss temp=0.0

``loop`` (the whole loop on transistors), commit da2dbc0

   row lock_typical, met on the schematic: 0.233 ps (at most 2) at ss temp=0.0
   row lock, met on the schematic: 0.233 ps (at most 2) at ss temp=0.0
   row start_error, met on the schematic: 12.174 ps (at least 10) at ss temp=0.0
   row loop_frequency, met on the schematic: 3.19998 GHz (at least 3.199, at most 3.201) at ss temp=0.0
   row reference_spur, met on the schematic: -50.63 dBc (at most -35) at ss temp=0.0
   row half_period_injection, met on the schematic: 97.69 % (at least 40) at ss temp=0.0
   row power, met on the schematic: 1.177 mW (at most 10) at ss temp=0.0
   row model_match, met on the schematic: 8.92 % (at most 20) at ss temp=0.0
   row phase_step, met on the schematic: 25.016 ps (at least 20) at ss temp=0.0
   row frequency_step, met on the schematic: 11.187 ps (at least 10) at ss temp=0.0

fast hot low supply (ff, temp=105, vdd=0.665)
---------------------------------------------

``refbuf`` (refbuf), commit da2dbc0

   row ref_edge, met on the schematic: 4.747 ps (at most 15) at ff temp=105.0 vdd=0.665

``mux`` (nandmux), commit da2dbc0

   row mux_skew, met on the schematic: 0.979 ps (at most 1.5) at ff temp=105.0 vdd=0.665

``bbpd`` (bbpd), commit da2dbc0

   row pd_offset, met on the schematic: 0.418 ps (at most 1) at ff temp=105.0 vdd=0.665
   row pd_decision, met on the schematic: 42.27 ps (at most 500) at ff temp=105.0 vdd=0.665

``div`` (div8sel), commit cee26a3

   row divider_fast, met on the schematic: 5.8 GHz (at least 5.5) at ff temp=105.0 vdd=0.665
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ff temp=105.0 vdd=0.665

   Earlier, on commit da2dbc0:

   row divider_fast, not measured: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665, the command of bench div had not finished after 45 minutes (patience = 3 triples every time-out); see build/crossings/div-fast_hot_low_supply/signoff/spec/div/ff_temp_105.0_vdd_0.665/command.log
   row divider_slow, not measured: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665, the command of bench div had not finished after 45 minutes (patience = 3 triples every time-out); see build/crossings/div-fast_hot_low_supply/signoff/spec/div/ff_temp_105.0_vdd_0.665/command.log

``dl`` (sci_stage, finedrv, fbtap), commit da2dbc0

   row range_low, met on the schematic: 1.5365 GHz (at most 2.4) at ff temp=105.0 vdd=0.665
   row range_high, met on the schematic: 4.8123 GHz (at least 3.2) at ff temp=105.0 vdd=0.665
   row band_overlap, met on the schematic: 64.24 % (at least 10) at ff temp=105.0 vdd=0.665
   row dither, met on the schematic: 0.5538 ps (at most 1) at ff temp=105.0 vdd=0.665
   row fb_edge, met on the schematic: 4.415 ps (at most 15) at ff temp=105.0 vdd=0.665

``spine`` (outdrv, spine_seg), commit da2dbc0

   row spine_jitter, met on the schematic: 0.7664 ps (at most 3) at ff temp=105.0 vdd=0.665
   row duty_low, missed on the schematic: 46.043 % (at least 47) at ff temp=105.0 vdd=0.665
   row duty_high, met on the schematic: 52.203 % (at most 53) at ff temp=105.0 vdd=0.665
   row duty_low_stretch, missed on the schematic: 46.043 % (at least 48) at ff temp=105.0 vdd=0.665
   row duty_high_stretch, missed on the schematic: 52.203 % (at most 52) at ff temp=105.0 vdd=0.665

``sel`` (div8sel's select window), commit cee26a3

   row select_margin, met on the schematic: 24.35 ps (at least 15) at ff temp=105.0 vdd=0.665
   row select_half_period, met on the schematic: 99 % (at least 40) at ff temp=105.0 vdd=0.665
   row select_free_run, met on the schematic: 242.6 % (at most 400) at ff temp=105.0 vdd=0.665

   Earlier, on commit cee26a3:

   row select_margin, not measured: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665, the command of bench sel had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/sel-fast_hot_low_supply/signoff/spec/sel/ff_temp_105.0_vdd_0.665/command.log
   row select_half_period, not measured: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665, the command of bench sel had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/sel-fast_hot_low_supply/signoff/spec/sel/ff_temp_105.0_vdd_0.665/command.log
   row select_free_run, not measured: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665, the command of bench sel had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/sel-fast_hot_low_supply/signoff/spec/sel/ff_temp_105.0_vdd_0.665/command.log

   Earlier, on commit da2dbc0:

   row select_margin, missed on the schematic: 11.5 ps (at least 15) at ff temp=105.0 vdd=0.665
   row select_half_period, met on the schematic: 99.6 % (at least 40) at ff temp=105.0 vdd=0.665
   row select_free_run, met on the schematic: 234.8 % (at most 400) at ff temp=105.0 vdd=0.665

``model`` (the model, fitted at the crossing), commit da2dbc0

   row cold_lock, met on the schematic: 1.215 us (at most 2) at ff temp=105.0 vdd=0.665
   row relock, met on the schematic: 0.254 us (at most 0.5) at ff temp=105.0 vdd=0.665
   row half_period_refloss, met on the schematic: 97.41 % (at least 40) at ff temp=105.0 vdd=0.665
   row random_jitter, met on the schematic: 0.7427 ps (at most 4) at ff temp=105.0 vdd=0.665
   row random_jitter_stretch, met on the schematic: 0.7427 ps (at most 3) at ff temp=105.0 vdd=0.665
   row loop_bandwidth, met on the schematic: 1.062 MHz (at most 10) at ff temp=105.0 vdd=0.665

``loop`` (the whole loop on transistors), commit 07586d9

   row lock_typical, met on the schematic: 0.433 ps (at most 2) at ff temp=105.0 vdd=0.665
   row lock, met on the schematic: 0.433 ps (at most 2) at ff temp=105.0 vdd=0.665
   row start_error, met on the schematic: 11.883 ps (at least 10) at ff temp=105.0 vdd=0.665
   row loop_frequency, met on the schematic: 3.2 GHz (at least 3.199, at most 3.201) at ff temp=105.0 vdd=0.665
   row reference_spur, met on the schematic: -51.32 dBc (at most -35) at ff temp=105.0 vdd=0.665
   row half_period_injection, met on the schematic: 99.2 % (at least 40) at ff temp=105.0 vdd=0.665
   row power, met on the schematic: 1.181 mW (at most 10) at ff temp=105.0 vdd=0.665
   row model_match, met on the schematic: 12.03 % (at most 20) at ff temp=105.0 vdd=0.665
   row phase_step, met on the schematic: 24.985 ps (at least 20) at ff temp=105.0 vdd=0.665
   row frequency_step, met on the schematic: 11.137 ps (at least 10) at ff temp=105.0 vdd=0.665

   Earlier, on commit da2dbc0:

   row lock_typical, not measured: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.8047860247254814e-10), np.float64(4.1463064151354236e-10), np.float64(4.481996998782054e-10)]; see build/crossings/loop-fast_hot_low_supply/signoff/spec/loop/ff_temp_105.0_vdd_0.665/command.log
   row lock, not measured: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.8047860247254814e-10), np.float64(4.1463064151354236e-10), np.float64(4.481996998782054e-10)]; see build/crossings/loop-fast_hot_low_supply/signoff/spec/loop/ff_temp_105.0_vdd_0.665/command.log
   row start_error, not measured: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.8047860247254814e-10), np.float64(4.1463064151354236e-10), np.float64(4.481996998782054e-10)]; see build/crossings/loop-fast_hot_low_supply/signoff/spec/loop/ff_temp_105.0_vdd_0.665/command.log
   row loop_frequency, not measured: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.8047860247254814e-10), np.float64(4.1463064151354236e-10), np.float64(4.481996998782054e-10)]; see build/crossings/loop-fast_hot_low_supply/signoff/spec/loop/ff_temp_105.0_vdd_0.665/command.log
   row reference_spur, not measured: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.8047860247254814e-10), np.float64(4.1463064151354236e-10), np.float64(4.481996998782054e-10)]; see build/crossings/loop-fast_hot_low_supply/signoff/spec/loop/ff_temp_105.0_vdd_0.665/command.log
   row half_period_injection, not measured: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.8047860247254814e-10), np.float64(4.1463064151354236e-10), np.float64(4.481996998782054e-10)]; see build/crossings/loop-fast_hot_low_supply/signoff/spec/loop/ff_temp_105.0_vdd_0.665/command.log
   row power, not measured: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.8047860247254814e-10), np.float64(4.1463064151354236e-10), np.float64(4.481996998782054e-10)]; see build/crossings/loop-fast_hot_low_supply/signoff/spec/loop/ff_temp_105.0_vdd_0.665/command.log
   row model_match, not measured: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.8047860247254814e-10), np.float64(4.1463064151354236e-10), np.float64(4.481996998782054e-10)]; see build/crossings/loop-fast_hot_low_supply/signoff/spec/loop/ff_temp_105.0_vdd_0.665/command.log
   row phase_step, not measured: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.8047860247254814e-10), np.float64(4.1463064151354236e-10), np.float64(4.481996998782054e-10)]; see build/crossings/loop-fast_hot_low_supply/signoff/spec/loop/ff_temp_105.0_vdd_0.665/command.log
   row frequency_step, not measured: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665, the command of bench loop exited with 1: bench failed: 3.2 GHz is not inside the preset band: periods [np.float64(3.8047860247254814e-10), np.float64(4.1463064151354236e-10), np.float64(4.481996998782054e-10)]; see build/crossings/loop-fast_hot_low_supply/signoff/spec/loop/ff_temp_105.0_vdd_0.665/command.log

slow passives low (ss, kr=0.85, kc=0.85)
----------------------------------------

``refbuf`` (refbuf), commit da2dbc0

   row ref_edge, met on the schematic: 6.038 ps (at most 15) at ss kc=0.85 kr=0.85

``mux`` (nandmux), commit da2dbc0

   row mux_skew, met on the schematic: 1.225 ps (at most 1.5) at ss kc=0.85 kr=0.85

``bbpd`` (bbpd), commit da2dbc0

   row pd_offset, not measured: 1 of 1 runs gave no value: at ss kc=0.85 kr=0.85, the command of bench bbpd exited with 1: bench failed: seed6: no 10 fs bracket after 8 transients; see build/crossings/bbpd-slow_passives_low/signoff/spec/bbpd/ss_kc_0.85_kr_0.85/command.log
   row pd_decision, not measured: 1 of 1 runs gave no value: at ss kc=0.85 kr=0.85, the command of bench bbpd exited with 1: bench failed: seed6: no 10 fs bracket after 8 transients; see build/crossings/bbpd-slow_passives_low/signoff/spec/bbpd/ss_kc_0.85_kr_0.85/command.log

``div`` (div8sel), commit cee26a3

   row divider_fast, met on the schematic: 5.8 GHz (at least 5.5) at ss kc=0.85 kr=0.85 temp=0; 2 values from 5.8 to 5.8
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ss kc=0.85 kr=0.85 temp=0; 2 values from 0.9 to 0.9

   Earlier, on commit da2dbc0:

   row divider_fast, not measured: 2 of 2 runs gave no value: at ss kc=0.85 kr=0.85 temp=0, the command of bench div had not finished after 45 minutes (patience = 3 triples every time-out); see build/crossings/div-slow_passives_low/signoff/spec/div/ss_kc_0.85_kr_0.85_temp_0/command.log
   row divider_slow, not measured: 2 of 2 runs gave no value: at ss kc=0.85 kr=0.85 temp=0, the command of bench div had not finished after 45 minutes (patience = 3 triples every time-out); see build/crossings/div-slow_passives_low/signoff/spec/div/ss_kc_0.85_kr_0.85_temp_0/command.log

``dl`` (sci_stage, finedrv, fbtap), commit da2dbc0

   row range_low, met on the schematic: 1.3844 GHz (at most 2.4) at ss kc=0.85 kr=0.85 temp=0; 2 values from 1.2158 to 1.3844
   row range_high, met on the schematic: 3.4504 GHz (at least 3.2) at ss kc=0.85 kr=0.85 temp=105; 2 values from 3.4504 to 3.7048
   row band_overlap, met on the schematic: 58.2 % (at least 10) at ss kc=0.85 kr=0.85 temp=105; 2 values from 58.2 to 62.56
   row dither, met on the schematic: 0.5802 ps (at most 1) at ss kc=0.85 kr=0.85 temp=105; 2 values from 0.5717 to 0.5802
   row fb_edge, met on the schematic: 5.966 ps (at most 15) at ss kc=0.85 kr=0.85 temp=105; 2 values from 5.158 to 5.966

``spine`` (outdrv, spine_seg), commit da2dbc0

   row spine_jitter, met on the schematic: 1.222 ps (at most 3) at ss kc=0.85 kr=0.85
   row duty_low, missed on the schematic: 46.922 % (at least 47) at ss kc=0.85 kr=0.85
   row duty_high, met on the schematic: 51.929 % (at most 53) at ss kc=0.85 kr=0.85
   row duty_low_stretch, missed on the schematic: 46.922 % (at least 48) at ss kc=0.85 kr=0.85
   row duty_high_stretch, met on the schematic: 51.929 % (at most 52) at ss kc=0.85 kr=0.85

``sel`` (div8sel's select window), commit da2dbc0

   row select_margin, met on the schematic: 28.72 ps (at least 15) at ss kc=0.85 kr=0.85 temp=105; 2 values from 28.72 to 28.8
   row select_half_period, met on the schematic: 97 % (at least 40) at ss kc=0.85 kr=0.85 temp=0; 2 values from 97 to 97.4
   row select_free_run, met on the schematic: 270.7 % (at most 400) at ss kc=0.85 kr=0.85 temp=105; 2 values from 258.9 to 270.7

``model`` (the model, fitted at the crossing), commit cee26a3

   row cold_lock, met on the schematic: 1.085 us (at most 2) at ss kc=0.85 kr=0.85
   row relock, met on the schematic: 0.259 us (at most 0.5) at ss kc=0.85 kr=0.85
   row half_period_refloss, met on the schematic: 76.84 % (at least 40) at ss kc=0.85 kr=0.85
   row random_jitter, met on the schematic: 0.7079 ps (at most 4) at ss kc=0.85 kr=0.85
   row random_jitter_stretch, met on the schematic: 0.7079 ps (at most 3) at ss kc=0.85 kr=0.85
   row loop_bandwidth, met on the schematic: 1.043 MHz (at most 10) at ss kc=0.85 kr=0.85

   Earlier, on commit da2dbc0:

   row cold_lock, not measured: 1 of 1 runs gave no value: at ss kc=0.85 kr=0.85, the command of bench model had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/model-slow_passives_low/signoff/spec/model/ss_kc_0.85_kr_0.85/command.log
   row relock, not measured: 1 of 1 runs gave no value: at ss kc=0.85 kr=0.85, the command of bench model had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/model-slow_passives_low/signoff/spec/model/ss_kc_0.85_kr_0.85/command.log
   row half_period_refloss, not measured: 1 of 1 runs gave no value: at ss kc=0.85 kr=0.85, the command of bench model had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/model-slow_passives_low/signoff/spec/model/ss_kc_0.85_kr_0.85/command.log
   row random_jitter, not measured: 1 of 1 runs gave no value: at ss kc=0.85 kr=0.85, the command of bench model had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/model-slow_passives_low/signoff/spec/model/ss_kc_0.85_kr_0.85/command.log
   row random_jitter_stretch, not measured: 1 of 1 runs gave no value: at ss kc=0.85 kr=0.85, the command of bench model had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/model-slow_passives_low/signoff/spec/model/ss_kc_0.85_kr_0.85/command.log
   row loop_bandwidth, not measured: 1 of 1 runs gave no value: at ss kc=0.85 kr=0.85, the command of bench model had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/model-slow_passives_low/signoff/spec/model/ss_kc_0.85_kr_0.85/command.log

``loop`` (the whole loop on transistors), commit da2dbc0

   row lock_typical, met on the schematic: 0.605 ps (at most 2) at ss kc=0.85 kr=0.85
   row lock, met on the schematic: 0.605 ps (at most 2) at ss kc=0.85 kr=0.85
   row start_error, met on the schematic: 12.754 ps (at least 10) at ss kc=0.85 kr=0.85
   row loop_frequency, met on the schematic: 3.19999 GHz (at least 3.199, at most 3.201) at ss kc=0.85 kr=0.85
   row reference_spur, met on the schematic: -49.63 dBc (at most -35) at ss kc=0.85 kr=0.85
   row half_period_injection, met on the schematic: 97.56 % (at least 40) at ss kc=0.85 kr=0.85
   row power, met on the schematic: 1.004 mW (at most 10) at ss kc=0.85 kr=0.85
   row model_match, met on the schematic: 11.93 % (at most 20) at ss kc=0.85 kr=0.85
   row phase_step, met on the schematic: 25.143 ps (at least 20) at ss kc=0.85 kr=0.85
   row frequency_step, met on the schematic: 11.865 ps (at least 10) at ss kc=0.85 kr=0.85

fast passives high (ff, kr=1.15, kc=1.15)
-----------------------------------------

``refbuf`` (refbuf), commit da2dbc0

   row ref_edge, met on the schematic: 3.645 ps (at most 15) at ff kc=1.15 kr=1.15

``mux`` (nandmux), commit da2dbc0

   row mux_skew, met on the schematic: 0.768 ps (at most 1.5) at ff kc=1.15 kr=1.15

``bbpd`` (bbpd), commit da2dbc0

   row pd_offset, met on the schematic: 0.282 ps (at most 1) at ff kc=1.15 kr=1.15
   row pd_decision, met on the schematic: 36.65 ps (at most 500) at ff kc=1.15 kr=1.15

``div`` (div8sel), commit da2dbc0

   row divider_fast, met on the schematic: 5.8 GHz (at least 5.5) at ff kc=1.15 kr=1.15 temp=0; 2 values from 5.8 to 5.8
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ff kc=1.15 kr=1.15 temp=0; 2 values from 0.9 to 0.9

``dl`` (sci_stage, finedrv, fbtap), commit da2dbc0

   row range_low, met on the schematic: 1.8924 GHz (at most 2.4) at ff kc=1.15 kr=1.15 temp=0; 2 values from 1.6757 to 1.8924
   row range_high, met on the schematic: 5.4532 GHz (at least 3.2) at ff kc=1.15 kr=1.15 temp=105; 2 values from 5.4532 to 5.9338
   row band_overlap, met on the schematic: 65.42 % (at least 10) at ff kc=1.15 kr=1.15 temp=105; 2 values from 65.42 to 68.92
   row dither, met on the schematic: 0.5564 ps (at most 1) at ff kc=1.15 kr=1.15 temp=105; 2 values from 0.5344 to 0.5564
   row fb_edge, met on the schematic: 4.11 ps (at most 15) at ff kc=1.15 kr=1.15 temp=105; 2 values from 3.535 to 4.11

``spine`` (outdrv, spine_seg), commit da2dbc0

   row spine_jitter, met on the schematic: 0.6753 ps (at most 3) at ff kc=1.15 kr=1.15
   row duty_low, met on the schematic: 47.577 % (at least 47) at ff kc=1.15 kr=1.15
   row duty_high, met on the schematic: 52.836 % (at most 53) at ff kc=1.15 kr=1.15
   row duty_low_stretch, missed on the schematic: 47.577 % (at least 48) at ff kc=1.15 kr=1.15
   row duty_high_stretch, missed on the schematic: 52.836 % (at most 52) at ff kc=1.15 kr=1.15

``sel`` (div8sel's select window), commit da2dbc0

   row select_margin, missed on the schematic: 14.94 ps (at least 15) at ff kc=1.15 kr=1.15 temp=105; 2 values from 14.94 to 21.42, 1 outside
   row select_half_period, met on the schematic: 99.1 % (at least 40) at ff kc=1.15 kr=1.15 temp=105; 2 values from 99.1 to 99.3
   row select_free_run, met on the schematic: 232.3 % (at most 400) at ff kc=1.15 kr=1.15 temp=105; 2 values from 220.7 to 232.3

``model`` (the model, fitted at the crossing), commit cee26a3

   row cold_lock, met on the schematic: 1.185 us (at most 2) at ff kc=1.15 kr=1.15
   row relock, met on the schematic: 0.259 us (at most 0.5) at ff kc=1.15 kr=1.15
   row half_period_refloss, met on the schematic: 91.37 % (at least 40) at ff kc=1.15 kr=1.15
   row random_jitter, met on the schematic: 0.452 ps (at most 4) at ff kc=1.15 kr=1.15
   row random_jitter_stretch, met on the schematic: 0.452 ps (at most 3) at ff kc=1.15 kr=1.15
   row loop_bandwidth, met on the schematic: 1.638 MHz (at most 10) at ff kc=1.15 kr=1.15

   Earlier, on commit da2dbc0:

   row cold_lock, not measured: 1 of 1 runs gave no value: at ff kc=1.15 kr=1.15, the command of bench model had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/model-fast_passives_high/signoff/spec/model/ff_kc_1.15_kr_1.15/command.log
   row relock, not measured: 1 of 1 runs gave no value: at ff kc=1.15 kr=1.15, the command of bench model had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/model-fast_passives_high/signoff/spec/model/ff_kc_1.15_kr_1.15/command.log
   row half_period_refloss, not measured: 1 of 1 runs gave no value: at ff kc=1.15 kr=1.15, the command of bench model had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/model-fast_passives_high/signoff/spec/model/ff_kc_1.15_kr_1.15/command.log
   row random_jitter, not measured: 1 of 1 runs gave no value: at ff kc=1.15 kr=1.15, the command of bench model had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/model-fast_passives_high/signoff/spec/model/ff_kc_1.15_kr_1.15/command.log
   row random_jitter_stretch, not measured: 1 of 1 runs gave no value: at ff kc=1.15 kr=1.15, the command of bench model had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/model-fast_passives_high/signoff/spec/model/ff_kc_1.15_kr_1.15/command.log
   row loop_bandwidth, not measured: 1 of 1 runs gave no value: at ff kc=1.15 kr=1.15, the command of bench model had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/model-fast_passives_high/signoff/spec/model/ff_kc_1.15_kr_1.15/command.log

``loop`` (the whole loop on transistors), commit da2dbc0

   row lock_typical, met on the schematic: 0.246 ps (at most 2) at ff kc=1.15 kr=1.15
   row lock, met on the schematic: 0.246 ps (at most 2) at ff kc=1.15 kr=1.15
   row start_error, met on the schematic: 11.912 ps (at least 10) at ff kc=1.15 kr=1.15
   row loop_frequency, met on the schematic: 3.20001 GHz (at least 3.199, at most 3.201) at ff kc=1.15 kr=1.15
   row reference_spur, met on the schematic: -56.47 dBc (at most -35) at ff kc=1.15 kr=1.15
   row half_period_injection, met on the schematic: 97.44 % (at least 40) at ff kc=1.15 kr=1.15
   row power, met on the schematic: 1.717 mW (at most 10) at ff kc=1.15 kr=1.15
   row model_match, met on the schematic: 5.06 % (at most 20) at ff kc=1.15 kr=1.15
   row phase_step, met on the schematic: 24.577 ps (at least 20) at ff kc=1.15 kr=1.15
   row frequency_step, met on the schematic: 10.979 ps (at least 10) at ff kc=1.15 kr=1.15
