Margins with doubled wire loads
===============================

This file is written by ``tools/margins.py`` from doc/run_w_values.csv (run W, commit 97d063a, kw = 1)
and the row lines of doc/wires.rst (``make wires``, kw = 2, on commit b02160d).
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
     - 0.335
     - 1.665
     - 0.564
     - 1.436
     - -0.229
   * - lock
     - tt
     - <= 2 ps
     - 0.335
     - 1.665
     - 0.564
     - 1.436
     - -0.229
   * - lock
     - ss
     - <= 2 ps
     - 0.579
     - 1.421
     - 0.481
     - 1.519
     - 0.098
   * - lock
     - ff
     - <= 2 ps
     - 0.29
     - 1.71
     - 0.299
     - 1.701
     - -0.009
   * - start_error
     - tt
     - >= 10 ps
     - 17.985
     - 7.985
     - 16.538
     - 6.538
     - -1.447
   * - start_error
     - ss
     - >= 10 ps
     - 16.606
     - 6.606
     - 17.349
     - 7.349
     - 0.743
   * - start_error
     - ff
     - >= 10 ps
     - 16.252
     - 6.252
     - 16.146
     - 6.146
     - -0.106
   * - loop_frequency
     - tt
     - >= 3.199 and <= 3.201 GHz
     - 3.2
     - 0.001
     - 3.2
     - 0.001
     - 0
   * - loop_frequency
     - ss
     - >= 3.199 and <= 3.201 GHz
     - 3.2
     - 0.001
     - 3.2
     - 0.001
     - 0
   * - loop_frequency
     - ff
     - >= 3.199 and <= 3.201 GHz
     - 3.2
     - 0.001
     - 3.2
     - 0.001
     - 0
   * - range_low
     - tt
     - <= 2.4 GHz
     - 1.8702
     - 0.5298
     - 1.814
     - 0.586
     - 0.0562
   * - range_low
     - ss
     - <= 2.4 GHz
     - 1.5479
     - 0.8521
     - 1.4879
     - 0.9121
     - 0.06
   * - range_low
     - ff
     - <= 2.4 GHz
     - 2.1682
     - 0.2318
     - 2.1199
     - 0.2801
     - 0.0483
   * - range_high
     - tt
     - >= 3.2 GHz
     - 4.7871
     - 1.5871
     - 4.5464
     - 1.3464
     - -0.2407
   * - range_high
     - ss
     - >= 3.2 GHz
     - 3.7006
     - 0.5006
     - 3.4726
     - 0.2726
     - -0.228
   * - range_high
     - ff
     - >= 3.2 GHz
     - 6.0126
     - 2.8126
     - 5.7752
     - 2.5752
     - -0.2374
   * - band_overlap
     - tt
     - >= 10 %
     - 68.04
     - 58.04
     - 66.3
     - 56.3
     - -1.74
   * - band_overlap
     - ss
     - >= 10 %
     - 65.62
     - 55.62
     - 63.18
     - 53.18
     - -2.44
   * - band_overlap
     - ff
     - >= 10 %
     - 70.83
     - 60.83
     - 69.6
     - 59.6
     - -1.23
   * - dither
     - tt
     - <= 1 ps
     - 0.5815
     - 0.4185
     - 0.603
     - 0.397
     - -0.0215
   * - dither
     - ss
     - <= 1 ps
     - 0.6287
     - 0.3713
     - 0.6423
     - 0.3577
     - -0.0136
   * - dither
     - ff
     - <= 1 ps
     - 0.5678
     - 0.4322
     - 0.5756
     - 0.4244
     - -0.0078
   * - reference_spur
     - tt
     - <= -35 dBc
     - -53.737
     - 18.737
     - -53.319
     - 18.319
     - -0.418
   * - reference_spur
     - ss
     - <= -35 dBc
     - -50.74
     - 15.74
     - -52.022
     - 17.022
     - 1.282
   * - reference_spur
     - ff
     - <= -35 dBc
     - -54.214
     - 19.214
     - -55.735
     - 20.735
     - 1.521
   * - half_period_injection
     - tt
     - >= 40 %
     - 98.31
     - 58.31
     - 97.98
     - 57.98
     - -0.33
   * - half_period_injection
     - ss
     - >= 40 %
     - 95.99
     - 55.99
     - 96.11
     - 56.11
     - 0.12
   * - half_period_injection
     - ff
     - >= 40 %
     - 98.88
     - 58.88
     - 98.49
     - 58.49
     - -0.39
   * - power
     - tt
     - <= 10 mW
     - 1.318
     - 8.682
     - 2.15
     - 7.85
     - -0.832
   * - model_match
     - tt
     - <= 20 %
     - 4.727
     - 15.273
     - 2.512
     - 17.488
     - 2.215
   * - model_match
     - ss
     - <= 20 %
     - 19.866
     - 0.134
     - 23.585
     - -3.585
     - -3.719
   * - model_match
     - ff
     - <= 20 %
     - 14.904
     - 5.096
     - 7.42
     - 12.58
     - 7.484
   * - phase_step
     - tt
     - >= 20 ps
     - 24.974
     - 4.974
     - 25.183
     - 5.183
     - 0.209
   * - phase_step
     - ss
     - >= 20 ps
     - 24.989
     - 4.989
     - 25.046
     - 5.046
     - 0.057
   * - phase_step
     - ff
     - >= 20 ps
     - 24.887
     - 4.887
     - 24.868
     - 4.868
     - -0.019
   * - frequency_step
     - tt
     - >= 10 ps
     - 16.464
     - 6.464
     - 16.418
     - 6.418
     - -0.046
   * - frequency_step
     - ss
     - >= 10 ps
     - 16.974
     - 6.974
     - 16.62
     - 6.62
     - -0.354
   * - frequency_step
     - ff
     - >= 10 ps
     - 16.241
     - 6.241
     - 16.136
     - 6.136
     - -0.105
   * - cold_lock
     - tt
     - <= 2 us
     - 1.134
     - 0.866
     - 1.118
     - 0.882
     - 0.016
   * - cold_lock
     - ss
     - <= 2 us
     - 1.151
     - 0.849
     - 1.144
     - 0.856
     - 0.007
   * - cold_lock
     - ff
     - <= 2 us
     - 1.141
     - 0.859
     - 1.134
     - 0.866
     - 0.007
   * - relock
     - tt
     - <= 0.5 us
     - 0.2617
     - 0.2383
     - 0.2633
     - 0.2367
     - -0.0016
   * - relock
     - ss
     - <= 0.5 us
     - 0.2617
     - 0.2383
     - 0.2617
     - 0.2383
     - 0
   * - relock
     - ff
     - <= 0.5 us
     - 0.265
     - 0.235
     - 0.265
     - 0.235
     - 0
   * - half_period_refloss
     - tt
     - >= 40 %
     - 83.22
     - 43.22
     - 81.19
     - 41.19
     - -2.03
   * - half_period_refloss
     - ss
     - >= 40 %
     - 75.91
     - 35.91
     - 72.28
     - 32.28
     - -3.63
   * - half_period_refloss
     - ff
     - >= 40 %
     - 86.77
     - 46.77
     - 85.79
     - 45.79
     - -0.98
   * - random_jitter
     - tt
     - <= 4 ps
     - 0.3858
     - 3.6142
     - 0.406
     - 3.594
     - -0.0202
   * - random_jitter
     - ss
     - <= 4 ps
     - 0.5746
     - 3.4254
     - 0.594
     - 3.406
     - -0.0194
   * - random_jitter
     - ff
     - <= 4 ps
     - 0.3374
     - 3.6626
     - 0.3294
     - 3.6706
     - 0.008
   * - random_jitter_stretch (stretch)
     - tt
     - <= 3 ps
     - 0.3858
     - 2.6142
     - 0.406
     - 2.594
     - -0.0202
   * - random_jitter_stretch (stretch)
     - ss
     - <= 3 ps
     - 0.5746
     - 2.4254
     - 0.594
     - 2.406
     - -0.0194
   * - random_jitter_stretch (stretch)
     - ff
     - <= 3 ps
     - 0.3374
     - 2.6626
     - 0.3294
     - 2.6706
     - 0.008
   * - loop_bandwidth
     - tt
     - <= 10 MHz
     - 0.8135
     - 9.1865
     - 5.281
     - 4.719
     - -4.4675
   * - loop_bandwidth
     - ss
     - <= 10 MHz
     - 1.05
     - 8.95
     - 1.1
     - 8.9
     - -0.05
   * - loop_bandwidth
     - ff
     - <= 10 MHz
     - 2.95
     - 7.05
     - 1.644
     - 8.356
     - 1.306
   * - spine_jitter
     - tt
     - <= 3 ps
     - 0.9249
     - 2.0751
     - 1.6403
     - 1.3597
     - -0.7154
   * - spine_jitter
     - ss
     - <= 3 ps
     - 1.5278
     - 1.4722
     - 2.6742
     - 0.3258
     - -1.1464
   * - spine_jitter
     - ff
     - <= 3 ps
     - 0.5343
     - 2.4657
     - 0.9422
     - 2.0578
     - -0.4079
   * - duty_low
     - tt
     - >= 47 %
     - 49.537
     - 2.537
     - 49.627
     - 2.627
     - 0.09
   * - duty_low
     - ss
     - >= 47 %
     - 48.487
     - 1.487
     - 48.369
     - 1.369
     - -0.118
   * - duty_low
     - ff
     - >= 47 %
     - 49.229
     - 2.229
     - 49.439
     - 2.439
     - 0.21
   * - duty_high
     - tt
     - <= 53 %
     - 51.36
     - 1.64
     - 51.871
     - 1.129
     - -0.511
   * - duty_high
     - ss
     - <= 53 %
     - 50.562
     - 2.438
     - 51.051
     - 1.949
     - -0.489
   * - duty_high
     - ff
     - <= 53 %
     - 51.469
     - 1.531
     - 51.909
     - 1.091
     - -0.44
   * - duty_low_stretch (stretch)
     - tt
     - >= 48 %
     - 49.537
     - 1.537
     - 49.627
     - 1.627
     - 0.09
   * - duty_low_stretch (stretch)
     - ss
     - >= 48 %
     - 48.487
     - 0.487
     - 48.369
     - 0.369
     - -0.118
   * - duty_low_stretch (stretch)
     - ff
     - >= 48 %
     - 49.229
     - 1.229
     - 49.439
     - 1.439
     - 0.21
   * - duty_high_stretch (stretch)
     - tt
     - <= 52 %
     - 51.36
     - 0.64
     - 51.871
     - 0.129
     - -0.511
   * - duty_high_stretch (stretch)
     - ss
     - <= 52 %
     - 50.562
     - 1.438
     - 51.051
     - 0.949
     - -0.489
   * - duty_high_stretch (stretch)
     - ff
     - <= 52 %
     - 51.469
     - 0.531
     - 51.909
     - 0.091
     - -0.44
   * - mux_skew
     - tt
     - <= 1.5 ps
     - 0.904
     - 0.596
     - 0.773
     - 0.727
     - 0.131
   * - mux_skew
     - ss
     - <= 1.5 ps
     - 1.155
     - 0.345
     - 0.918
     - 0.582
     - 0.237
   * - mux_skew
     - ff
     - <= 1.5 ps
     - 0.746
     - 0.754
     - 0.671
     - 0.829
     - 0.075
   * - pd_offset
     - tt
     - <= 1 ps
     - 0.418
     - 0.582
     - 0.507
     - 0.493
     - -0.089
   * - pd_offset
     - ss
     - <= 1 ps
     - 0.504
     - 0.496
     - 0.652
     - 0.348
     - -0.148
   * - pd_offset
     - ff
     - <= 1 ps
     - 0.355
     - 0.645
     - 0.405
     - 0.595
     - -0.05
   * - pd_decision
     - tt
     - <= 500 ps
     - 46.19
     - 453.81
     - 47.83
     - 452.17
     - -1.64
   * - pd_decision
     - ss
     - <= 500 ps
     - 71.08
     - 428.92
     - 57.77
     - 442.23
     - 13.31
   * - pd_decision
     - ff
     - <= 500 ps
     - 33.22
     - 466.78
     - 33.62
     - 466.38
     - -0.4
   * - divider_fast
     - tt
     - >= 5.5 GHz
     - 7.5
     - 2
     - 7.5
     - 2
     - 0
   * - divider_fast
     - ss
     - >= 5.5 GHz
     - 7.5
     - 2
     - 7.5
     - 2
     - 0
   * - divider_fast
     - ff
     - >= 5.5 GHz
     - 7.5
     - 2
     - 7.5
     - 2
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
     - 4.396
     - 10.604
     - 0.002
   * - ref_edge
     - ss
     - <= 15 ps
     - 6.045
     - 8.955
     - 6.042
     - 8.958
     - 0.003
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
     - 5.785
     - 9.215
     - 5.725
     - 9.275
     - 0.06
   * - fb_edge
     - ss
     - <= 15 ps
     - 6.2
     - 8.8
     - 7.172
     - 7.828
     - -0.972
   * - fb_edge
     - ff
     - <= 15 ps
     - 3.911
     - 11.089
     - 4.365
     - 10.635
     - -0.454
   * - select_margin
     - tt
     - >= 15 ps
     - no value
     - none
     - 20.39
     - 5.39
     - none
   * - select_margin
     - ss
     - >= 15 ps
     - no value
     - none
     - 28.94
     - 13.94
     - none
   * - select_margin
     - ff
     - >= 15 ps
     - no value
     - none
     - 14.61
     - -0.39
     - none
   * - select_half_period
     - tt
     - >= 40 %
     - 99.1
     - 59.1
     - 98.7
     - 58.7
     - -0.4
   * - select_half_period
     - ss
     - >= 40 %
     - 98.2
     - 58.2
     - 97.7
     - 57.7
     - -0.5
   * - select_half_period
     - ff
     - >= 40 %
     - 99.7
     - 59.7
     - 99.4
     - 59.4
     - -0.3
   * - select_free_run
     - tt
     - <= 400 %
     - 246.1
     - 153.9
     - 244.3
     - 155.7
     - 1.8
   * - select_free_run
     - ss
     - <= 400 %
     - 278.9
     - 121.1
     - 276.3
     - 123.7
     - 2.6
   * - select_free_run
     - ff
     - <= 400 %
     - 226.9
     - 173.1
     - 225.8
     - 174.2
     - 1.1
