Margins with doubled wire loads
===============================

This file is written by ``tools/margins.py`` from doc/run_n_values.csv (run N, commit 9c5b74f, kw = 1)
and the row lines of doc/wires.rst (``make wires``, kw = 2, on commit 05d805f).
A margin is the distance from the figure to the nearest bound, positive when the row is met,
in the row's unit; the shift is the margin at kw = 2 less the margin at kw = 1. At each corner
a row's figure is its worst over the temperatures it is taken at. The transistor benches'
figures are schematic; the model bench's rows are model figures and random_jitter is an
estimate. A row with no figure at kw = 2 gives signoff's reason.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - limit
     - kw = 1
     - margin
     - kw = 2
     - margin
     - shift
   * - lock_typical
     - tt
     - <= 2 ps
     - 0.554
     - 1.446
     - not run
     - none
     - none
   * - lock
     - tt
     - <= 2 ps
     - 0.554
     - 1.446
     - not run
     - none
     - none
   * - lock
     - ss
     - <= 2 ps
     - 0.458
     - 1.542
     - not run
     - none
     - none
   * - lock
     - ff
     - <= 2 ps
     - 0.305
     - 1.695
     - not run
     - none
     - none
   * - start_error
     - tt
     - >= 10 ps
     - 11.525
     - 1.525
     - not run
     - none
     - none
   * - start_error
     - ss
     - >= 10 ps
     - 12.755
     - 2.755
     - not run
     - none
     - none
   * - start_error
     - ff
     - >= 10 ps
     - 12.044
     - 2.044
     - not run
     - none
     - none
   * - loop_frequency
     - tt
     - >= 3.199 and <= 3.201 GHz
     - 3.2
     - 0.001
     - not run
     - none
     - none
   * - loop_frequency
     - ss
     - >= 3.199 and <= 3.201 GHz
     - 3.20001
     - 0.00099
     - not run
     - none
     - none
   * - loop_frequency
     - ff
     - >= 3.199 and <= 3.201 GHz
     - 3.20002
     - 0.00098
     - not run
     - none
     - none
   * - range_low
     - tt
     - <= 2.4 GHz
     - 1.6503
     - 0.7497
     - not run
     - none
     - none
   * - range_low
     - ss
     - <= 2.4 GHz
     - 1.3698
     - 1.0302
     - not run
     - none
     - none
   * - range_low
     - ff
     - <= 2.4 GHz
     - 1.9071
     - 0.4929
     - not run
     - none
     - none
   * - range_high
     - tt
     - >= 3.2 GHz
     - 4.394
     - 1.194
     - not run
     - none
     - none
   * - range_high
     - ss
     - >= 3.2 GHz
     - 3.3928
     - 0.1928
     - not run
     - none
     - none
   * - range_high
     - ff
     - >= 3.2 GHz
     - 5.5294
     - 2.3294
     - not run
     - none
     - none
   * - band_overlap
     - tt
     - >= 10 %
     - 61.49
     - 51.49
     - not run
     - none
     - none
   * - band_overlap
     - ss
     - >= 10 %
     - 57.46
     - 47.46
     - not run
     - none
     - none
   * - band_overlap
     - ff
     - >= 10 %
     - 65.9
     - 55.9
     - not run
     - none
     - none
   * - dither
     - tt
     - <= 1 ps
     - 0.569
     - 0.431
     - not run
     - none
     - none
   * - dither
     - ss
     - <= 1 ps
     - 0.589
     - 0.411
     - not run
     - none
     - none
   * - dither
     - ff
     - <= 1 ps
     - 0.602
     - 0.398
     - not run
     - none
     - none
   * - reference_spur
     - tt
     - <= -35 dBc
     - -51.94
     - 16.94
     - not run
     - none
     - none
   * - reference_spur
     - ss
     - <= -35 dBc
     - -51.05
     - 16.05
     - not run
     - none
     - none
   * - reference_spur
     - ff
     - <= -35 dBc
     - -55.07
     - 20.07
     - not run
     - none
     - none
   * - half_period_injection
     - tt
     - >= 40 %
     - 99.35
     - 59.35
     - not run
     - none
     - none
   * - half_period_injection
     - ss
     - >= 40 %
     - 97.75
     - 57.75
     - not run
     - none
     - none
   * - half_period_injection
     - ff
     - >= 40 %
     - 97.71
     - 57.71
     - not run
     - none
     - none
   * - power
     - tt
     - <= 10 mW
     - 1.297
     - 8.703
     - not run
     - none
     - none
   * - model_match
     - tt
     - <= 20 %
     - 10.34
     - 9.66
     - not run
     - none
     - none
   * - model_match
     - ss
     - <= 20 %
     - 6.17
     - 13.83
     - not run
     - none
     - none
   * - model_match
     - ff
     - <= 20 %
     - 12.64
     - 7.36
     - not run
     - none
     - none
   * - phase_step
     - tt
     - >= 20 ps
     - 25.376
     - 5.376
     - not run
     - none
     - none
   * - phase_step
     - ss
     - >= 20 ps
     - 25.008
     - 5.008
     - not run
     - none
     - none
   * - phase_step
     - ff
     - >= 20 ps
     - 24.912
     - 4.912
     - not run
     - none
     - none
   * - frequency_step
     - tt
     - >= 10 ps
     - 11.819
     - 1.819
     - not run
     - none
     - none
   * - frequency_step
     - ss
     - >= 10 ps
     - 11.661
     - 1.661
     - not run
     - none
     - none
   * - frequency_step
     - ff
     - >= 10 ps
     - 11.159
     - 1.159
     - not run
     - none
     - none
   * - cold_lock
     - tt
     - <= 2 us
     - 1.535
     - 0.465
     - not run
     - none
     - none
   * - cold_lock
     - ss
     - <= 2 us
     - 1.195
     - 0.805
     - not run
     - none
     - none
   * - cold_lock
     - ff
     - <= 2 us
     - 1.37
     - 0.63
     - not run
     - none
     - none
   * - relock
     - tt
     - <= 0.5 us
     - 0.259
     - 0.241
     - not run
     - none
     - none
   * - relock
     - ss
     - <= 0.5 us
     - 0.259
     - 0.241
     - not run
     - none
     - none
   * - relock
     - ff
     - <= 0.5 us
     - 0.259
     - 0.241
     - not run
     - none
     - none
   * - half_period_refloss
     - tt
     - >= 40 %
     - 92.34
     - 52.34
     - not run
     - none
     - none
   * - half_period_refloss
     - ss
     - >= 40 %
     - 76.11
     - 36.11
     - not run
     - none
     - none
   * - half_period_refloss
     - ff
     - >= 40 %
     - 98.42
     - 58.42
     - not run
     - none
     - none
   * - random_jitter
     - tt
     - <= 4 ps
     - 0.5566
     - 3.4434
     - not run
     - none
     - none
   * - random_jitter
     - ss
     - <= 4 ps
     - 0.7126
     - 3.2874
     - not run
     - none
     - none
   * - random_jitter
     - ff
     - <= 4 ps
     - 0.4858
     - 3.5142
     - not run
     - none
     - none
   * - random_jitter_stretch (stretch)
     - tt
     - <= 3 ps
     - 0.5566
     - 2.4434
     - not run
     - none
     - none
   * - random_jitter_stretch (stretch)
     - ss
     - <= 3 ps
     - 0.7126
     - 2.2874
     - not run
     - none
     - none
   * - random_jitter_stretch (stretch)
     - ff
     - <= 3 ps
     - 0.4858
     - 2.5142
     - not run
     - none
     - none
   * - loop_bandwidth
     - tt
     - <= 10 MHz
     - 2.005
     - 7.995
     - not run
     - none
     - none
   * - loop_bandwidth
     - ss
     - <= 10 MHz
     - 1.135
     - 8.865
     - not run
     - none
     - none
   * - loop_bandwidth
     - ff
     - <= 10 MHz
     - 1.8
     - 8.2
     - not run
     - none
     - none
   * - spine_jitter
     - tt
     - <= 3 ps
     - 0.9265
     - 2.0735
     - not run
     - none
     - none
   * - spine_jitter
     - ss
     - <= 3 ps
     - 1.5271
     - 1.4729
     - not run
     - none
     - none
   * - spine_jitter
     - ff
     - <= 3 ps
     - 0.5347
     - 2.4653
     - not run
     - none
     - none
   * - duty_low
     - tt
     - >= 47 %
     - 47.801
     - 0.801
     - not run
     - none
     - none
   * - duty_low
     - ss
     - >= 47 %
     - 46.959
     - -0.041
     - not run
     - none
     - none
   * - duty_low
     - ff
     - >= 47 %
     - 48.173
     - 1.173
     - not run
     - none
     - none
   * - duty_high
     - tt
     - <= 53 %
     - 52.492
     - 0.508
     - not run
     - none
     - none
   * - duty_high
     - ss
     - <= 53 %
     - 51.722
     - 1.278
     - not run
     - none
     - none
   * - duty_high
     - ff
     - <= 53 %
     - 52.715
     - 0.285
     - not run
     - none
     - none
   * - duty_low_stretch (stretch)
     - tt
     - >= 48 %
     - 47.801
     - -0.199
     - not run
     - none
     - none
   * - duty_low_stretch (stretch)
     - ss
     - >= 48 %
     - 46.959
     - -1.041
     - not run
     - none
     - none
   * - duty_low_stretch (stretch)
     - ff
     - >= 48 %
     - 48.173
     - 0.173
     - not run
     - none
     - none
   * - duty_high_stretch (stretch)
     - tt
     - <= 52 %
     - 52.492
     - -0.492
     - not run
     - none
     - none
   * - duty_high_stretch (stretch)
     - ss
     - <= 52 %
     - 51.722
     - 0.278
     - not run
     - none
     - none
   * - duty_high_stretch (stretch)
     - ff
     - <= 52 %
     - 52.715
     - -0.715
     - not run
     - none
     - none
   * - mux_skew
     - tt
     - <= 1.5 ps
     - 0.951
     - 0.549
     - 0.855
     - 0.645
     - 0.096
   * - mux_skew
     - ss
     - <= 1.5 ps
     - 1.19
     - 0.31
     - 1.006
     - 0.494
     - 0.184
   * - mux_skew
     - ff
     - <= 1.5 ps
     - 0.791
     - 0.709
     - 0.737
     - 0.763
     - 0.054
   * - pd_offset
     - tt
     - <= 1 ps
     - 0.444
     - 0.556
     - not measured
     - none
     - none
   * - pd_offset
     - ss
     - <= 1 ps
     - 0.468
     - 0.532
     - not measured
     - none
     - none
   * - pd_offset
     - ff
     - <= 1 ps
     - 0.305
     - 0.695
     - 0.365
     - 0.635
     - -0.06
   * - pd_decision
     - tt
     - <= 500 ps
     - 46.62
     - 453.38
     - not measured
     - none
     - none
   * - pd_decision
     - ss
     - <= 500 ps
     - 70.06
     - 429.94
     - not measured
     - none
     - none
   * - pd_decision
     - ff
     - <= 500 ps
     - 32.96
     - 467.04
     - 32.97
     - 467.03
     - -0.01
   * - divider_fast
     - tt
     - >= 5.5 GHz
     - 5.8
     - 0.3
     - 5.8
     - 0.3
     - 0
   * - divider_fast
     - ss
     - >= 5.5 GHz
     - 5.8
     - 0.3
     - 5.8
     - 0.3
     - 0
   * - divider_fast
     - ff
     - >= 5.5 GHz
     - 5.8
     - 0.3
     - 5.8
     - 0.3
     - 0
   * - divider_slow
     - tt
     - <= 1.0 GHz
     - 0.9
     - 0.1
     - 0.9
     - 0.1
     - 0
   * - divider_slow
     - ss
     - <= 1.0 GHz
     - 0.9
     - 0.1
     - 0.9
     - 0.1
     - 0
   * - divider_slow
     - ff
     - <= 1.0 GHz
     - 0.9
     - 0.1
     - 0.9
     - 0.1
     - 0
   * - ref_edge
     - tt
     - <= 15 ps
     - 4.398
     - 10.602
     - 4.397
     - 10.603
     - 0.001
   * - ref_edge
     - ss
     - <= 15 ps
     - 6.046
     - 8.954
     - 6.042
     - 8.958
     - 0.004
   * - ref_edge
     - ff
     - <= 15 ps
     - 3.674
     - 11.326
     - 3.673
     - 11.327
     - 0.001
   * - fb_edge
     - tt
     - <= 15 ps
     - 4.986
     - 10.014
     - not run
     - none
     - none
   * - fb_edge
     - ss
     - <= 15 ps
     - 6.524
     - 8.476
     - not run
     - none
     - none
   * - fb_edge
     - ff
     - <= 15 ps
     - 4.099
     - 10.901
     - not run
     - none
     - none
   * - select_margin
     - tt
     - >= 15 ps
     - 24.18
     - 9.18
     - not run
     - none
     - none
   * - select_margin
     - ss
     - >= 15 ps
     - 24.22
     - 9.22
     - not run
     - none
     - none
   * - select_margin
     - ff
     - >= 15 ps
     - 18.37
     - 3.37
     - not run
     - none
     - none
   * - select_half_period
     - tt
     - >= 40 %
     - 97.9
     - 57.9
     - not run
     - none
     - none
   * - select_half_period
     - ss
     - >= 40 %
     - 97.1
     - 57.1
     - not run
     - none
     - none
   * - select_half_period
     - ff
     - >= 40 %
     - 99
     - 59
     - not run
     - none
     - none
   * - select_free_run
     - tt
     - <= 400 %
     - 246.7
     - 153.3
     - not run
     - none
     - none
   * - select_free_run
     - ss
     - <= 400 %
     - 279.4
     - 120.6
     - not run
     - none
     - none
   * - select_free_run
     - ff
     - <= 400 %
     - 227.5
     - 172.5
     - not run
     - none
     - none
