Runs outside CI
===============

These runs are make targets that CI does not run. Each is recorded here with the commit it ran on.
The range crossings have their own record in doc/crossings.rst.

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
