Runs outside CI
===============

These runs are make targets that CI does not run. Each is recorded here with the commit it ran on.
The range crossings have their own record in doc/crossings.rst, the whole loop as one run of
122 reference cycles (``make loop-full``) in doc/loop_full.rst, and the enable sweep alone
(``make enable-sweep``) in doc/enable_sweep.rst.

Loop at 300 MHz
---------------

``make loop300`` runs the transistor loop once at the bottom of the reference range, 300 MHz at
ss, with its own preset band (3). It ran on commit 44d4d92, which had the spur fixes (the
detector's own tap and the retapered refbuf). The accumulator was still the earlier bench-only
controller, because mdll_ctrl went into the loop bench later. Every figure is schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - final_err_ps (rms over 16 locked cycles)
     - 0.528
   * - spur_dbc (largest of k = 1 to 4)
     - -52.36
   * - spur_k1_dbc to spur_k4_dbc
     - -52.36, -65.98, -62.87, -72.82
   * - fout_ghz
     - 2.40001
   * - CPU seconds
     - 2292

Every loop row was met except loop_frequency, whose limit is set for 3.2 GHz, so ``make`` exits 1
for this target. The loop has not been run at 300 MHz with mdll_ctrl.

Duty cycle at 2.4 GHz
---------------------

The duty rows are defined on the line running near 3.2 GHz, so CI takes the spine bench's 42
seeded duty runs a corner there, at the nearest band with fine 0 and with fine 1023. ``make
duty-range CORNER=ss`` (``SPINE_DUTY_TARGETS=3g2,2g4``) takes the same 42 runs at 2.4 GHz as well
and prints ``duty_min_2g4_pct`` and ``duty_max_2g4_pct`` beside the 3.2 GHz figures. Up to commit
099da58 CI took both targets; runs M and N (commits 9a08168 and 9c5b74f) took 3.2 GHz only, each
duty run over one count of eight cycles. Since commit 3a0add0 each duty run is a seeded ring deck
of one count and a seeded spine deck that replays it over three counts, and ``make duty-range``
has not been run on that bench; the figures below are of the one-deck bench.

``make duty-range CORNER=ss`` ran on commit 6e24a30 (benches as in commit 9c5b74f, the machine
shared with ``make wires``); its command with ``--out`` for tt and ff ran side by side on commit
d70816d (the same benches). Each is 84 seeded duty runs, schematic (901, 1227 and 1648 CPU s at
ss, tt and ff):

.. list-table::
   :header-rows: 1

   * - corner and target
     - band and fine of the trimmed code
     - lowest duty (%)
     - highest duty (%)
   * - tt, 3.2 GHz
     - 4, 86
     - 47.801
     - 52.492
   * - tt, 2.4 GHz
     - 8, 277
     - 48.261
     - 52.457
   * - ss, 3.2 GHz
     - 0, 248
     - 46.959
     - 51.722
   * - ss, 2.4 GHz
     - 4, 33
     - 47.276
     - 52.031
   * - ff, 3.2 GHz
     - 7, 128
     - 48.173
     - 52.715
   * - ff, 2.4 GHz
     - 12, 218
     - 48.359
     - 52.472

At 2.4 GHz both duty rows (47 to 53%) are met at tt, ss and ff. At 3.2 GHz duty_low misses at ss,
as in CI (pending ``mdll:spec:duty_low``), so ``make`` exits 1 there. The stretch rows (48 to 52%)
miss at both targets at tt and ss, and at ff duty_high_stretch misses at both targets.
