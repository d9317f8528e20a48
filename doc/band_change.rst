Band change in lock on transistors
==================================

mdll_ctrl changes band at a fine rail in lock (doc/logic.rst, Lock): at fine 0 of band b the codes
step to band b - 1 and the band step, at fine 1023 of band b - 1 to band b and 1023 less the step,
both on a REFB fall. The logic bench and the model bench's drift case run that change against the
edge-by-edge plant. ``make band-change`` runs it on transistors, outside CI
(``LOOP_RUNS=band_change signoff sim signoff/mdll.toml loop --corner CORNER``,
``benches/band_change.py``).

The deck is the whole core with injection on and the logic's codes and en from sources through
1k, as in the loop bench's enable sweep. Down, the ring is locked by injection at fine 0 of band B,
with the reference at eight of its free periods there, and 50 ps after the REFB fall of the fifth
injected cycle the codes step to band B - 1 and the band step, all bits at once through 20 ps
edges. Up, the ring is locked at fine 1023 of band B - 1 and the codes step to band B and 1023 less
the step. The band step is taken as band search takes it, from counts of the free ring, here one
over its period at band B's fine 0 and 512 and band B + 1's fine 0. The codes are then held, so
the landing code's whole period error reaches each of the five injections that follow; in the
loop the accumulator re-acquires from it (doc/logic.rst). B is the band whose fine 0 sits near
eight periods of a 350 MHz reference in the model tables of commit ee34778.

Run AN: ``make band-change`` at tt, ss and ff on commit 24c5737 (schematic). The period error is
the free ring's at the landing code against the code it left, and the half-periods are CKOUT's
as shares of the nominal, the reference period over 16, from the second injected reference rise to
the change (before) and from the change to the end (after).

.. list-table::
   :header-rows: 1
   :widths: 8 6 8 14 14 12 16 12 10

   * - Corner
     - B
     - Band step
     - Direction, reference
     - Period error of the landing code
     - Shortest half before
     - Shortest and longest half after
     - Largest LOUT period error after
     - CPU s
   * - tt
     - 8
     - 354 LSB
     - down, 352.24 MHz; up, 315.17 MHz
     - +0.552%; -0.520%
     - 98.89%; 98.69%
     - 91.20 and 107.56%; 86.24 and 118.50%
     - 15.18 ps; 34.39 ps
     - 278.0
   * - ss
     - 3
     - 321 LSB
     - down, 359.38 MHz; up, 312.39 MHz
     - -0.503%; +0.526%
     - 98.10%; 98.10%
     - 97.53 and 106.07%; 90.72 and 101.44%
     - 11.30 ps; 15.96 ps
     - 267.5
   * - ff
     - 12
     - 334 LSB
     - down, 351.99 MHz; up, 317.70 MHz
     - +0.428%; -0.383%
     - 99.31%; 98.97%
     - 93.71 and 104.03%; 96.95 and 107.21%
     - 11.80 ps; 11.77 ps
     - 416.2

No change cut a CKOUT half-period under 86.24% of the nominal with the codes held, where the loop's
own limit is 40%. The largest LOUT period error after a change is that of an injected cycle, which
carries the eight ring periods' error. At tt going up it is about twice what the period error
gives (8 x 0.52% of 396.6 ps, 16.5 ps); that change switches all four band bits (0111 to 1000),
and what makes up the rest was not looked into. The
deck holds no logic, so the re-acquisition after the change, and the drift that brings the code
to the rail, are the model's (doc/model.rst, Temperature drift in lock).
