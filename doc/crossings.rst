Range crossings
===============

Each block's shortest bench, the model bench and the loop were run outside CI at the crossings
of the specification's ranges, with ``signoff sim`` and ``--at`` on a locked corner (``make
crossings``, which runs ``tools/crossings.py``). The transistor benches' figures are schematic.
The model bench's rows (cold_lock, relock, half_period_refloss, random_jitter, loop_bandwidth)
are model figures and random_jitter is an estimate from .noise and simulated sensitivities,
although signoff's lines say schematic for every command bench.

Written at commit b02160d; each bench names the commit that it ran on. An earlier run kept
beside a rerun is either a failure that a later commit mended or a run that timed out while it
ran at low priority beside a whole sign-off run; its lines say which.

This file is written by ``tools/crossings.py`` from the outputs in build/crossings/.

slow cold (ss, temp=0)
----------------------

``refbuf`` (refbuf), commit b02160d

   row ref_edge, met on the schematic: 5.102 ps (at most 15) at ss temp=0.0

``mux`` (nandmux), commit b02160d

   row mux_skew, met on the schematic: 1.159 ps (at most 1.5) at ss temp=0.0

``bbpd`` (bbpd), commit b02160d

   row pd_offset, met on the schematic: 0.504 ps (at most 1) at ss temp=0.0
   row pd_decision, met on the schematic: 63.02 ps (at most 500) at ss temp=0.0

``div`` (div8sel), commit b02160d

   row divider_fast, met on the schematic: 7.5 GHz (at least 5.5) at ss temp=0.0
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ss temp=0.0

``dl`` (sci_stage, finedrv, fbtap), commit b02160d

   row range_low, met on the schematic: 1.5479 GHz (at most 2.4) at ss temp=0.0
   row range_high, met on the schematic: 3.9775 GHz (at least 3.2) at ss temp=0.0
   row band_overlap, met on the schematic: 65.62 % (at least 10) at ss temp=0.0
   row dither, met on the schematic: 0.5584 ps (at most 1) at ss temp=0.0
   row fb_edge, met on the schematic: 4.905 ps (at most 15) at ss temp=0.0

``spine`` (outdrv, spine_seg), commit b02160d

   row spine_jitter, met on the schematic: 1.6063 ps (at most 3) at ss temp=0.0
   row duty_low, met on the schematic: 49.563 % (at least 47) at ss temp=0.0
   row duty_high, met on the schematic: 51.471 % (at most 53) at ss temp=0.0
   row duty_low_stretch, met on the schematic: 49.563 % (at least 48) at ss temp=0.0
   row duty_high_stretch, met on the schematic: 51.471 % (at most 52) at ss temp=0.0

``sel`` (div8sel's select window), commit b02160d

   row select_margin, met on the schematic: 28.31 ps (at least 15) at ss temp=0.0
   row select_half_period, met on the schematic: 98.5 % (at least 40) at ss temp=0.0
   row select_free_run, met on the schematic: 266.4 % (at most 400) at ss temp=0.0

``model`` (the model, fitted at the crossing), commit b02160d

   row cold_lock, met on the schematic: 1.138 us (at most 2) at ss temp=0.0
   row relock, met on the schematic: 0.265 us (at most 0.5) at ss temp=0.0
   row half_period_refloss, met on the schematic: 80.11 % (at least 40) at ss temp=0.0
   row random_jitter, met on the schematic: 0.4453 ps (at most 4) at ss temp=0.0
   row random_jitter_stretch, met on the schematic: 0.4453 ps (at most 3) at ss temp=0.0
   row loop_bandwidth, met on the schematic: 4.297 MHz (at most 10) at ss temp=0.0

``loop`` (the whole loop on transistors), commit b02160d

   row lock_typical, met on the schematic: 0.295 ps (at most 2) at ss temp=0.0
   row lock, met on the schematic: 0.295 ps (at most 2) at ss temp=0.0
   row start_error, met on the schematic: 17.256 ps (at least 10) at ss temp=0.0
   row loop_frequency, met on the schematic: 3.2 GHz (at least 3.199, at most 3.201) at ss temp=0.0
   row reference_spur, met on the schematic: -49.715 dBc (at most -35) at ss temp=0.0
   row half_period_injection, met on the schematic: 98.25 % (at least 40) at ss temp=0.0
   row power, met on the schematic: 1.189 mW (at most 10) at ss temp=0.0
   row model_match, met on the schematic: 2.057 % (at most 20) at ss temp=0.0
   row phase_step, met on the schematic: 25.043 ps (at least 20) at ss temp=0.0
   row frequency_step, met on the schematic: 16.448 ps (at least 10) at ss temp=0.0

fast hot low supply (ff, temp=105, vdd=0.665)
---------------------------------------------

``refbuf`` (refbuf), commit b02160d

   row ref_edge, met on the schematic: 4.747 ps (at most 15) at ff temp=105.0 vdd=0.665

``mux`` (nandmux), commit b02160d

   row mux_skew, met on the schematic: 0.976 ps (at most 1.5) at ff temp=105.0 vdd=0.665

``bbpd`` (bbpd), commit b02160d

   row pd_offset, met on the schematic: 0.422 ps (at most 1) at ff temp=105.0 vdd=0.665
   row pd_decision, met on the schematic: 42.4 ps (at most 500) at ff temp=105.0 vdd=0.665

``div`` (div8sel), commit b02160d

   row divider_fast, met on the schematic: 7.5 GHz (at least 5.5) at ff temp=105.0 vdd=0.665
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ff temp=105.0 vdd=0.665

``dl`` (sci_stage, finedrv, fbtap), commit b02160d

   row range_low, met on the schematic: 1.7244 GHz (at most 2.4) at ff temp=105.0 vdd=0.665
   row range_high, met on the schematic: 5.2382 GHz (at least 3.2) at ff temp=105.0 vdd=0.665
   row band_overlap, met on the schematic: 70.5 % (at least 10) at ff temp=105.0 vdd=0.665
   row dither, met on the schematic: 0.5974 ps (at most 1) at ff temp=105.0 vdd=0.665
   row fb_edge, met on the schematic: 4.31 ps (at most 15) at ff temp=105.0 vdd=0.665

``spine`` (outdrv, spine_seg), commit b02160d

   row spine_jitter, met on the schematic: 0.7664 ps (at most 3) at ff temp=105.0 vdd=0.665
   row duty_low, met on the schematic: 48.907 % (at least 47) at ff temp=105.0 vdd=0.665
   row duty_high, met on the schematic: 50.752 % (at most 53) at ff temp=105.0 vdd=0.665
   row duty_low_stretch, met on the schematic: 48.907 % (at least 48) at ff temp=105.0 vdd=0.665
   row duty_high_stretch, met on the schematic: 50.752 % (at most 52) at ff temp=105.0 vdd=0.665

``sel`` (div8sel's select window), commit b02160d

   row select_margin, met on the schematic: 17.45 ps (at least 15) at ff temp=105.0 vdd=0.665
   row select_half_period, met on the schematic: 99.6 % (at least 40) at ff temp=105.0 vdd=0.665
   row select_free_run, met on the schematic: 242.2 % (at most 400) at ff temp=105.0 vdd=0.665

``model`` (the model, fitted at the crossing), commit b02160d

   row cold_lock, met on the schematic: 1.151 us (at most 2) at ff temp=105.0 vdd=0.665
   row relock, met on the schematic: 0.265 us (at most 0.5) at ff temp=105.0 vdd=0.665
   row half_period_refloss, met on the schematic: 83.43 % (at least 40) at ff temp=105.0 vdd=0.665
   row random_jitter, met on the schematic: 0.4831 ps (at most 4) at ff temp=105.0 vdd=0.665
   row random_jitter_stretch, met on the schematic: 0.4831 ps (at most 3) at ff temp=105.0 vdd=0.665
   row loop_bandwidth, met on the schematic: 0.8668 MHz (at most 10) at ff temp=105.0 vdd=0.665

``loop`` (the whole loop on transistors), commit b02160d

   row lock_typical, met on the schematic: 0.571 ps (at most 2) at ff temp=105.0 vdd=0.665
   row lock, met on the schematic: 0.571 ps (at most 2) at ff temp=105.0 vdd=0.665
   row start_error, met on the schematic: 16.77 ps (at least 10) at ff temp=105.0 vdd=0.665
   row loop_frequency, met on the schematic: 3.2 GHz (at least 3.199, at most 3.201) at ff temp=105.0 vdd=0.665
   row reference_spur, met on the schematic: -51.787 dBc (at most -35) at ff temp=105.0 vdd=0.665
   row half_period_injection, met on the schematic: 97.34 % (at least 40) at ff temp=105.0 vdd=0.665
   row power, met on the schematic: 1.204 mW (at most 10) at ff temp=105.0 vdd=0.665
   row model_match, met on the schematic: 18.226 % (at most 20) at ff temp=105.0 vdd=0.665
   row phase_step, met on the schematic: 24.944 ps (at least 20) at ff temp=105.0 vdd=0.665
   row frequency_step, met on the schematic: 16.325 ps (at least 10) at ff temp=105.0 vdd=0.665

slow passives low (ss, kr=0.85, kc=0.85)
----------------------------------------

``refbuf`` (refbuf), commit b02160d

   row ref_edge, met on the schematic: 6.038 ps (at most 15) at ss kc=0.85 kr=0.85

``mux`` (nandmux), commit b02160d

   row mux_skew, met on the schematic: 1.205 ps (at most 1.5) at ss kc=0.85 kr=0.85

``bbpd`` (bbpd), commit b02160d

   row pd_offset, met on the schematic: 0.518 ps (at most 1) at ss kc=0.85 kr=0.85
   row pd_decision, met on the schematic: 62.34 ps (at most 500) at ss kc=0.85 kr=0.85

``div`` (div8sel), commit b02160d

   row divider_fast, met on the schematic: 7.5 GHz (at least 5.5) at ss kc=0.85 kr=0.85 temp=0; 2 values from 7.5 to 7.5
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ss kc=0.85 kr=0.85 temp=0; 2 values from 0.9 to 0.9

``dl`` (sci_stage, finedrv, fbtap), commit b02160d

   row range_low, met on the schematic: 1.5649 GHz (at most 2.4) at ss kc=0.85 kr=0.85 temp=0; 2 values from 1.361 to 1.5649
   row range_high, met on the schematic: 3.7664 GHz (at least 3.2) at ss kc=0.85 kr=0.85 temp=105; 2 values from 3.7664 to 4.0485
   row band_overlap, met on the schematic: 66.28 % (at least 10) at ss kc=0.85 kr=0.85 temp=0; 2 values from 66.28 to 67.23
   row dither, met on the schematic: 0.6407 ps (at most 1) at ss kc=0.85 kr=0.85 temp=105; 2 values from 0.5334 to 0.6407
   row fb_edge, met on the schematic: 5.863 ps (at most 15) at ss kc=0.85 kr=0.85 temp=105; 2 values from 4.668 to 5.863

``spine`` (outdrv, spine_seg), commit b02160d

   row spine_jitter, met on the schematic: 1.2238 ps (at most 3) at ss kc=0.85 kr=0.85
   row duty_low, met on the schematic: 48.488 % (at least 47) at ss kc=0.85 kr=0.85
   row duty_high, met on the schematic: 50.214 % (at most 53) at ss kc=0.85 kr=0.85
   row duty_low_stretch, met on the schematic: 48.488 % (at least 48) at ss kc=0.85 kr=0.85
   row duty_high_stretch, met on the schematic: 50.214 % (at most 52) at ss kc=0.85 kr=0.85

``sel`` (div8sel's select window), commit b02160d

   row select_margin, met on the schematic: 28.55 ps (at least 15) at ss kc=0.85 kr=0.85 temp=105; 2 values from 28.55 to 28.95
   row select_half_period, met on the schematic: 98.3 % (at least 40) at ss kc=0.85 kr=0.85 temp=105; 2 values from 98.3 to 98.6
   row select_free_run, met on the schematic: 270.1 % (at most 400) at ss kc=0.85 kr=0.85 temp=105; 2 values from 257.9 to 270.1

``model`` (the model, fitted at the crossing), commit b02160d

   row cold_lock, met on the schematic: 1.151 us (at most 2) at ss kc=0.85 kr=0.85
   row relock, met on the schematic: 0.2633 us (at most 0.5) at ss kc=0.85 kr=0.85
   row half_period_refloss, met on the schematic: 76.86 % (at least 40) at ss kc=0.85 kr=0.85
   row random_jitter, met on the schematic: 0.5687 ps (at most 4) at ss kc=0.85 kr=0.85
   row random_jitter_stretch, met on the schematic: 0.5687 ps (at most 3) at ss kc=0.85 kr=0.85
   row loop_bandwidth, met on the schematic: 1.757 MHz (at most 10) at ss kc=0.85 kr=0.85

``loop`` (the whole loop on transistors), commit b02160d

   row lock_typical, met on the schematic: 0.542 ps (at most 2) at ss kc=0.85 kr=0.85
   row lock, met on the schematic: 0.542 ps (at most 2) at ss kc=0.85 kr=0.85
   row start_error, met on the schematic: 16.582 ps (at least 10) at ss kc=0.85 kr=0.85
   row loop_frequency, met on the schematic: 3.2 GHz (at least 3.199, at most 3.201) at ss kc=0.85 kr=0.85
   row reference_spur, met on the schematic: -50.359 dBc (at most -35) at ss kc=0.85 kr=0.85
   row half_period_injection, met on the schematic: 95.96 % (at least 40) at ss kc=0.85 kr=0.85
   row power, met on the schematic: 1.017 mW (at most 10) at ss kc=0.85 kr=0.85
   row model_match, met on the schematic: 2.307 % (at most 20) at ss kc=0.85 kr=0.85
   row phase_step, met on the schematic: 25.118 ps (at least 20) at ss kc=0.85 kr=0.85
   row frequency_step, met on the schematic: 16.884 ps (at least 10) at ss kc=0.85 kr=0.85

fast passives high (ff, kr=1.15, kc=1.15)
-----------------------------------------

``refbuf`` (refbuf), commit b02160d

   row ref_edge, met on the schematic: 3.645 ps (at most 15) at ff kc=1.15 kr=1.15

``mux`` (nandmux), commit b02160d

   row mux_skew, met on the schematic: 0.719 ps (at most 1.5) at ff kc=1.15 kr=1.15

``bbpd`` (bbpd), commit b02160d

   row pd_offset, met on the schematic: 0.345 ps (at most 1) at ff kc=1.15 kr=1.15
   row pd_decision, met on the schematic: 37.24 ps (at most 500) at ff kc=1.15 kr=1.15

``div`` (div8sel), commit b02160d

   row divider_fast, met on the schematic: 7.5 GHz (at least 5.5) at ff kc=1.15 kr=1.15 temp=0; 2 values from 7.5 to 7.5
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ff kc=1.15 kr=1.15 temp=0; 2 values from 0.9 to 0.9

``dl`` (sci_stage, finedrv, fbtap), commit b02160d

   row range_low, met on the schematic: 2.1507 GHz (at most 2.4) at ff kc=1.15 kr=1.15 temp=0; 2 values from 1.8829 to 2.1507
   row range_high, met on the schematic: 5.9262 GHz (at least 3.2) at ff kc=1.15 kr=1.15 temp=105; 2 values from 5.9262 to 6.4524
   row band_overlap, met on the schematic: 70.38 % (at least 10) at ff kc=1.15 kr=1.15 temp=0; 2 values from 70.38 to 70.89
   row dither, met on the schematic: 0.5929 ps (at most 1) at ff kc=1.15 kr=1.15 temp=105; 2 values from 0.5025 to 0.5929
   row fb_edge, met on the schematic: 4.061 ps (at most 15) at ff kc=1.15 kr=1.15 temp=105; 2 values from 3.399 to 4.061

``spine`` (outdrv, spine_seg), commit b02160d

   row spine_jitter, met on the schematic: 0.6751 ps (at most 3) at ff kc=1.15 kr=1.15
   row duty_low, met on the schematic: 49.28 % (at least 47) at ff kc=1.15 kr=1.15
   row duty_high, met on the schematic: 51.663 % (at most 53) at ff kc=1.15 kr=1.15
   row duty_low_stretch, met on the schematic: 49.28 % (at least 48) at ff kc=1.15 kr=1.15
   row duty_high_stretch, met on the schematic: 51.663 % (at most 52) at ff kc=1.15 kr=1.15

``sel`` (div8sel's select window), commit b02160d

   row select_margin, not measured: 2 of 2 runs gave no value: at ff kc=1.15 kr=1.15 temp=0, no line 'margin_ps = number' was printed (only: band, fine, ring_ghz, reference_error_ps, enable_events, enable_step_ps, windows_missing, min_half_pct and 13 more); see build/crossings/sel-fast_passives_high/signoff/spec/sel/ff_kc_1.15_kr_1.15_temp_0/command.log
   row select_half_period, met on the schematic: 99.6 % (at least 40) at ff kc=1.15 kr=1.15 temp=0; 2 values from 99.6 to 99.7
   row select_free_run, met on the schematic: 231.8 % (at most 400) at ff kc=1.15 kr=1.15 temp=105; 2 values from 220.7 to 231.8

``model`` (the model, fitted at the crossing), commit b02160d

   row cold_lock, met on the schematic: 1.138 us (at most 2) at ff kc=1.15 kr=1.15
   row relock, met on the schematic: 0.2633 us (at most 0.5) at ff kc=1.15 kr=1.15
   row half_period_refloss, met on the schematic: 85.65 % (at least 40) at ff kc=1.15 kr=1.15
   row random_jitter, met on the schematic: 0.3172 ps (at most 4) at ff kc=1.15 kr=1.15
   row random_jitter_stretch, met on the schematic: 0.3172 ps (at most 3) at ff kc=1.15 kr=1.15
   row loop_bandwidth, met on the schematic: 1.483 MHz (at most 10) at ff kc=1.15 kr=1.15

``loop`` (the whole loop on transistors), commit b02160d

   row lock_typical, met on the schematic: 0.269 ps (at most 2) at ff kc=1.15 kr=1.15
   row lock, met on the schematic: 0.269 ps (at most 2) at ff kc=1.15 kr=1.15
   row start_error, met on the schematic: 15.717 ps (at least 10) at ff kc=1.15 kr=1.15
   row loop_frequency, met on the schematic: 3.2 GHz (at least 3.199, at most 3.201) at ff kc=1.15 kr=1.15
   row reference_spur, met on the schematic: -55.598 dBc (at most -35) at ff kc=1.15 kr=1.15
   row half_period_injection, met on the schematic: 98.77 % (at least 40) at ff kc=1.15 kr=1.15
   row power, met on the schematic: 1.752 mW (at most 10) at ff kc=1.15 kr=1.15
   row model_match, met on the schematic: 5.534 % (at most 20) at ff kc=1.15 kr=1.15
   row phase_step, met on the schematic: 24.832 ps (at least 20) at ff kc=1.15 kr=1.15
   row frequency_step, met on the schematic: 15.999 ps (at least 10) at ff kc=1.15 kr=1.15
