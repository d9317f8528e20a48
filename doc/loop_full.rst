The whole loop as one run
=========================

The loop bench runs the transistor loop as two runs side by side, a lock run and a step run (see
the README, Run time). ``make loop-full CORNER=...`` runs the same bench with ``LOOP_RUNS=full``,
which takes the whole schedule as one transistor run of 122 reference cycles, as before the
split. It starts from the same preset, about 17 ps from the free-running lock estimate, with the
product's first acquisition step of 16 LSB (S = 2), where the split lock run uses 4 LSB. The
locked window closes at the phase step of cycle 86, the frequency step comes at cycle 94, and
acquire force holds the 4 LSB first step from there to the end. The model goes through the same
schedule from the same code and ring phase, as in the split runs.

It ran once at each locked corner on commit 87e1514, at 121 cycles (``make loop-full CORNER=tt``, ``ss`` and
``ff``, three runs side by side with two dl bench runs beside them). The split figures come from
``signoff sim signoff/mdll.toml loop`` at each corner on the same loop bench, run by hand before
that commit (the same files). Every figure is schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - Row (figure)
     - Limit
     - tt split
     - tt whole
     - ss split
     - ss whole
     - ff split
     - ff whole
   * - lock (final_err_ps)
     - <= 2 ps
     - 0.528
     - 0.528
     - 0.458
     - 0.458
     - 0.305
     - 0.305
   * - start_error (start_err_ps)
     - >= 10 ps
     - 16.870
     - 16.870
     - 17.087
     - 17.087
     - 17.474
     - 17.474
   * - loop_frequency (fout_ghz)
     - 3.199 to 3.201 GHz
     - 3.200
     - 3.200
     - 3.200
     - 3.200
     - 3.200
     - 3.200
   * - reference_spur (spur_dbc)
     - <= -35 dBc
     - -53.443
     - -53.632
     - -51.947
     - -52.014
     - -55.558
     - -55.339
   * - half_period_injection (min_half_pct)
     - >= 40 %
     - 97.92
     - 92.83
     - 95.78
     - 88.72
     - 97.50
     - 95.38
   * - power (power_mw)
     - <= 10 mW
     - 1.297
     - 1.297
     - 1.231
     - 1.231
     - 1.438
     - 1.438
   * - model_match (step_err_pct)
     - <= 20 %
     - 8.529
     - 14.626
     - 7.143
     - 2.778
     - 15.993
     - 6.897
   * - phase_step (step_ps)
     - >= 20 ps
     - 24.937
     - 24.745
     - 25.075
     - 25.058
     - 24.924
     - 24.632
   * - frequency_step (fstep_err_ps)
     - >= 10 ps
     - 16.418
     - 16.268
     - 16.476
     - 16.205
     - 16.347
     - 16.122

The whole run reached the tracking flag at cycles 48, 46 and 45 at tt, ss and ff, so its locked
window ran from cycle 50, 48 and 47 to the phase step. Its two halves of model_match were 2.58 and
14.63% at tt, 0.79 and 2.78% at ss, and 3.52 and 6.90% at ff (phase step, frequency step), and
both loops gave a decision-to-code latency of two reference cycles at every corner. The 16 LSB
first step gives the shorter half-periods of the whole run, 88.7% at ss against 95.8% with the
split run's 4 LSB. The model_match figures of the two kinds of run differ by up to 9 points
because the transistors and the model enter the frequency step from different points of their
dither, and one 4 LSB decision a cycle earlier or later moves the gap by about 2 ps.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - lock run CPU s
     - lock run wall min
     - step run CPU s
     - step run wall min
     - whole run CPU s
     - whole run wall min
   * - tt
     - 474.76
     - 8.2
     - 347.88
     - 6.1
     - 744.64
     - 12.7
   * - ss
     - 448.10
     - 7.8
     - 326.11
     - 5.7
     - 700.06
     - 11.9
   * - ff
     - 842.91
     - 14.4
     - 625.58
     - 10.7
     - 1300.07
     - 22.0

The CPU seconds are those of each transistor run's ngspice, as the bench printed them. With the
two split runs side by side, a corner's loop takes about as long as its lock run, two thirds of
the whole run, and 10 to 13% more CPU, because the step run repeats the restart and the settling
before the phase step. The bench's block measurements for the model and the free-running pre-runs
add 190 to 265 CPU s at each corner in either kind of run.
