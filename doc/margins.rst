Margins with doubled wire loads
===============================

This file is written by ``tools/margins.py`` from doc/run_n_values.csv (run N, commit 9c5b74f, kw = 1)
and the row lines of doc/wires.rst (``make wires``, kw = 2, on commit 9c5b74f).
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
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - lock
     - tt
     - <= 2 ps
     - 0.554
     - 1.446
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - lock
     - ss
     - <= 2 ps
     - 0.458
     - 1.542
     - not measured (3.2 GHz is not inside the preset band: periods [3.1361724946904853e-10, 3.4913001430699406e-10, 3.842911004963672e-10])
     - none
     - none
   * - lock
     - ff
     - <= 2 ps
     - 0.305
     - 1.695
     - not measured (CKOUT rises follow both LOUT edges)
     - none
     - none
   * - start_error
     - tt
     - >= 10 ps
     - 11.525
     - 1.525
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - start_error
     - ss
     - >= 10 ps
     - 12.755
     - 2.755
     - not measured (3.2 GHz is not inside the preset band: periods [3.1361724946904853e-10, 3.4913001430699406e-10, 3.842911004963672e-10])
     - none
     - none
   * - start_error
     - ff
     - >= 10 ps
     - 12.044
     - 2.044
     - not measured (CKOUT rises follow both LOUT edges)
     - none
     - none
   * - loop_frequency
     - tt
     - >= 3.199 and <= 3.201 GHz
     - 3.2
     - 0.001
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - loop_frequency
     - ss
     - >= 3.199 and <= 3.201 GHz
     - 3.20001
     - 0.00099
     - not measured (3.2 GHz is not inside the preset band: periods [3.1361724946904853e-10, 3.4913001430699406e-10, 3.842911004963672e-10])
     - none
     - none
   * - loop_frequency
     - ff
     - >= 3.199 and <= 3.201 GHz
     - 3.20002
     - 0.00098
     - not measured (CKOUT rises follow both LOUT edges)
     - none
     - none
   * - range_low
     - tt
     - <= 2.4 GHz
     - 1.6503
     - 0.7497
     - 1.6023
     - 0.7977
     - 0.048
   * - range_low
     - ss
     - <= 2.4 GHz
     - 1.3698
     - 1.0302
     - 1.3183
     - 1.0817
     - 0.0515
   * - range_low
     - ff
     - <= 2.4 GHz
     - 1.9071
     - 0.4929
     - 1.8664
     - 0.5336
     - 0.0407
   * - range_high
     - tt
     - >= 3.2 GHz
     - 4.394
     - 1.194
     - 4.1824
     - 0.9824
     - -0.2116
   * - range_high
     - ss
     - >= 3.2 GHz
     - 3.3928
     - 0.1928
     - 3.1928
     - -0.0072
     - -0.2
   * - range_high
     - ff
     - >= 3.2 GHz
     - 5.5294
     - 2.3294
     - 5.32
     - 2.12
     - -0.2094
   * - band_overlap
     - tt
     - >= 10 %
     - 61.49
     - 51.49
     - 59.44
     - 49.44
     - -2.05
   * - band_overlap
     - ss
     - >= 10 %
     - 57.46
     - 47.46
     - 54.59
     - 44.59
     - -2.87
   * - band_overlap
     - ff
     - >= 10 %
     - 65.9
     - 55.9
     - 64.54
     - 54.54
     - -1.36
   * - dither
     - tt
     - <= 1 ps
     - 0.569
     - 0.431
     - 0.5574
     - 0.4426
     - 0.0116
   * - dither
     - ss
     - <= 1 ps
     - 0.589
     - 0.411
     - 0.5902
     - 0.4098
     - -0.0012
   * - dither
     - ff
     - <= 1 ps
     - 0.602
     - 0.398
     - 0.5334
     - 0.4666
     - 0.0686
   * - reference_spur
     - tt
     - <= -35 dBc
     - -51.94
     - 16.94
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - reference_spur
     - ss
     - <= -35 dBc
     - -51.05
     - 16.05
     - not measured (3.2 GHz is not inside the preset band: periods [3.1361724946904853e-10, 3.4913001430699406e-10, 3.842911004963672e-10])
     - none
     - none
   * - reference_spur
     - ff
     - <= -35 dBc
     - -55.07
     - 20.07
     - not measured (CKOUT rises follow both LOUT edges)
     - none
     - none
   * - half_period_injection
     - tt
     - >= 40 %
     - 99.35
     - 59.35
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - half_period_injection
     - ss
     - >= 40 %
     - 97.75
     - 57.75
     - not measured (3.2 GHz is not inside the preset band: periods [3.1361724946904853e-10, 3.4913001430699406e-10, 3.842911004963672e-10])
     - none
     - none
   * - half_period_injection
     - ff
     - >= 40 %
     - 97.71
     - 57.71
     - not measured (CKOUT rises follow both LOUT edges)
     - none
     - none
   * - power
     - tt
     - <= 10 mW
     - 1.297
     - 8.703
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - model_match
     - tt
     - <= 20 %
     - 10.34
     - 9.66
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - model_match
     - ss
     - <= 20 %
     - 6.17
     - 13.83
     - not measured (3.2 GHz is not inside the preset band: periods [3.1361724946904853e-10, 3.4913001430699406e-10, 3.842911004963672e-10])
     - none
     - none
   * - model_match
     - ff
     - <= 20 %
     - 12.64
     - 7.36
     - not measured (CKOUT rises follow both LOUT edges)
     - none
     - none
   * - phase_step
     - tt
     - >= 20 ps
     - 25.376
     - 5.376
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - phase_step
     - ss
     - >= 20 ps
     - 25.008
     - 5.008
     - not measured (3.2 GHz is not inside the preset band: periods [3.1361724946904853e-10, 3.4913001430699406e-10, 3.842911004963672e-10])
     - none
     - none
   * - phase_step
     - ff
     - >= 20 ps
     - 24.912
     - 4.912
     - not measured (CKOUT rises follow both LOUT edges)
     - none
     - none
   * - frequency_step
     - tt
     - >= 10 ps
     - 11.819
     - 1.819
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - frequency_step
     - ss
     - >= 10 ps
     - 11.661
     - 1.661
     - not measured (3.2 GHz is not inside the preset band: periods [3.1361724946904853e-10, 3.4913001430699406e-10, 3.842911004963672e-10])
     - none
     - none
   * - frequency_step
     - ff
     - >= 10 ps
     - 11.159
     - 1.159
     - not measured (CKOUT rises follow both LOUT edges)
     - none
     - none
   * - cold_lock
     - tt
     - <= 2 us
     - 1.535
     - 0.465
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - cold_lock
     - ss
     - <= 2 us
     - 1.195
     - 0.805
     - not measured (d 20 ps before and after ck gave early 0 0, not one of each)
     - none
     - none
   * - cold_lock
     - ff
     - <= 2 us
     - 1.37
     - 0.63
     - not measured (CKOUT rises follow both LOUT edges)
     - none
     - none
   * - relock
     - tt
     - <= 0.5 us
     - 0.259
     - 0.241
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - relock
     - ss
     - <= 0.5 us
     - 0.259
     - 0.241
     - not measured (d 20 ps before and after ck gave early 0 0, not one of each)
     - none
     - none
   * - relock
     - ff
     - <= 0.5 us
     - 0.259
     - 0.241
     - not measured (CKOUT rises follow both LOUT edges)
     - none
     - none
   * - half_period_refloss
     - tt
     - >= 40 %
     - 92.34
     - 52.34
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - half_period_refloss
     - ss
     - >= 40 %
     - 76.11
     - 36.11
     - not measured (d 20 ps before and after ck gave early 0 0, not one of each)
     - none
     - none
   * - half_period_refloss
     - ff
     - >= 40 %
     - 98.42
     - 58.42
     - not measured (CKOUT rises follow both LOUT edges)
     - none
     - none
   * - random_jitter
     - tt
     - <= 4 ps
     - 0.5566
     - 3.4434
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - random_jitter
     - ss
     - <= 4 ps
     - 0.7126
     - 3.2874
     - not measured (d 20 ps before and after ck gave early 0 0, not one of each)
     - none
     - none
   * - random_jitter
     - ff
     - <= 4 ps
     - 0.4858
     - 3.5142
     - not measured (CKOUT rises follow both LOUT edges)
     - none
     - none
   * - random_jitter_stretch (stretch)
     - tt
     - <= 3 ps
     - 0.5566
     - 2.4434
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - random_jitter_stretch (stretch)
     - ss
     - <= 3 ps
     - 0.7126
     - 2.2874
     - not measured (d 20 ps before and after ck gave early 0 0, not one of each)
     - none
     - none
   * - random_jitter_stretch (stretch)
     - ff
     - <= 3 ps
     - 0.4858
     - 2.5142
     - not measured (CKOUT rises follow both LOUT edges)
     - none
     - none
   * - loop_bandwidth
     - tt
     - <= 10 MHz
     - 2.005
     - 7.995
     - not measured (pd: no 10 fs bracket after 8 transients)
     - none
     - none
   * - loop_bandwidth
     - ss
     - <= 10 MHz
     - 1.135
     - 8.865
     - not measured (d 20 ps before and after ck gave early 0 0, not one of each)
     - none
     - none
   * - loop_bandwidth
     - ff
     - <= 10 MHz
     - 1.8
     - 8.2
     - not measured (CKOUT rises follow both LOUT edges)
     - none
     - none
   * - spine_jitter
     - tt
     - <= 3 ps
     - 0.9265
     - 2.0735
     - 1.6426
     - 1.3574
     - -0.7161
   * - spine_jitter
     - ss
     - <= 3 ps
     - 1.5271
     - 1.4729
     - 2.6761
     - 0.3239
     - -1.149
   * - spine_jitter
     - ff
     - <= 3 ps
     - 0.5347
     - 2.4653
     - 0.9435
     - 2.0565
     - -0.4088
   * - duty_low
     - tt
     - >= 47 %
     - 47.801
     - 0.801
     - 47.75
     - 0.75
     - -0.051
   * - duty_low
     - ss
     - >= 47 %
     - 46.959
     - -0.041
     - 46.765
     - -0.235
     - -0.194
   * - duty_low
     - ff
     - >= 47 %
     - 48.173
     - 1.173
     - 48.473
     - 1.473
     - 0.3
   * - duty_high
     - tt
     - <= 53 %
     - 52.492
     - 0.508
     - 53.034
     - -0.034
     - -0.542
   * - duty_high
     - ss
     - <= 53 %
     - 51.722
     - 1.278
     - 52.047
     - 0.953
     - -0.325
   * - duty_high
     - ff
     - <= 53 %
     - 52.715
     - 0.285
     - 53.099
     - -0.099
     - -0.384
   * - duty_low_stretch (stretch)
     - tt
     - >= 48 %
     - 47.801
     - -0.199
     - 47.75
     - -0.25
     - -0.051
   * - duty_low_stretch (stretch)
     - ss
     - >= 48 %
     - 46.959
     - -1.041
     - 46.765
     - -1.235
     - -0.194
   * - duty_low_stretch (stretch)
     - ff
     - >= 48 %
     - 48.173
     - 0.173
     - 48.473
     - 0.473
     - 0.3
   * - duty_high_stretch (stretch)
     - tt
     - <= 52 %
     - 52.492
     - -0.492
     - 53.034
     - -1.034
     - -0.542
   * - duty_high_stretch (stretch)
     - ss
     - <= 52 %
     - 51.722
     - 0.278
     - 52.047
     - -0.047
     - -0.325
   * - duty_high_stretch (stretch)
     - ff
     - <= 52 %
     - 52.715
     - -0.715
     - 53.099
     - -1.099
     - -0.384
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
     - not measured (nominal: no 10 fs bracket after 8 transients)
     - none
     - none
   * - pd_offset
     - ss
     - <= 1 ps
     - 0.468
     - 0.532
     - not measured (decide: decisions [0 0 0], not 0 1 0)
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
     - not measured (nominal: no 10 fs bracket after 8 transients)
     - none
     - none
   * - pd_decision
     - ss
     - <= 500 ps
     - 70.06
     - 429.94
     - not measured (decide: decisions [0 0 0], not 0 1 0)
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
     - 5.681
     - 9.319
     - -0.695
   * - fb_edge
     - ss
     - <= 15 ps
     - 6.524
     - 8.476
     - 7.289
     - 7.711
     - -0.765
   * - fb_edge
     - ff
     - <= 15 ps
     - 4.099
     - 10.901
     - 4.406
     - 10.594
     - -0.307
   * - select_margin
     - tt
     - >= 15 ps
     - 24.18
     - 9.18
     - 20.41
     - 5.41
     - -3.77
   * - select_margin
     - ss
     - >= 15 ps
     - 24.22
     - 9.22
     - 28.63
     - 13.63
     - 4.41
   * - select_margin
     - ff
     - >= 15 ps
     - 18.37
     - 3.37
     - 17.32
     - 2.32
     - -1.05
   * - select_half_period
     - tt
     - >= 40 %
     - 97.9
     - 57.9
     - 98.1
     - 58.1
     - 0.2
   * - select_half_period
     - ss
     - >= 40 %
     - 97.1
     - 57.1
     - 97.3
     - 57.3
     - 0.2
   * - select_half_period
     - ff
     - >= 40 %
     - 99
     - 59
     - 99.1
     - 59.1
     - 0.1
   * - select_free_run
     - tt
     - <= 400 %
     - 246.7
     - 153.3
     - 244.7
     - 155.3
     - 2
   * - select_free_run
     - ss
     - <= 400 %
     - 279.4
     - 120.6
     - 275.9
     - 124.1
     - 3.5
   * - select_free_run
     - ff
     - <= 400 %
     - 227.5
     - 172.5
     - 226.2
     - 173.8
     - 1.3
