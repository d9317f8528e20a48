Enable sweep runs
=================

``make enable-sweep CORNER=...`` runs the loop bench's enable sweep alone (``LOOP_RUNS=sweep``),
with every core, outside CI. In CI the same decks run inside the loop bench, beside its transistor
runs (README, Run time). Each deck is one enable of the whole core on transistors, with the logic's
codes and en from sources, in the order in which mdll_ctrl puts the start's codes on the line. The
bench reads that order from the RTL of the same tree (``benches/enable_sweep.py``,
``tb/enable_order.py``). Every figure here is schematic. A half period is a share of the nominal
(half the output period that the start's reference locks to, T_ref/16), taken from en's rise to the
end of the deck. A cut window is one whose reference rose while LOUT was still high. A swallowed
pulse is a CKOUT half period over 500%.

The starts:

- after band search, at 300 MHz, the lock code plus and minus 128 LSB, with the last trial code 128
  LSB further out until the codes reach the line;
- from IDLE with both overrides written (reset code band 8, fine 512, until the codes reach the
  line): at tt at 400 MHz, band 5 with fine 384 and with fine 180 (lock code 279 in the model tables
  of tt); at ss at 300 MHz, band 5 with fine 128.

Before the mend: runs AR and AS
-------------------------------

These runs use the RTL of commit be028c2, in which inj_en rose on the edge that loaded the codes,
so they reached the line on the REFB fall after it (one half period after the enable's rise).

- Run AR: ``make enable-sweep CORNER=tt`` on commit 7e3a765 with ``rtl/`` of commit be028c2
  (150 decks, 4813 CPU s, 34.7 minutes on a machine shared with other bench runs). A first
  attempt on commit 671bdca stopped at its 39 ps deck of the fine 384 start, where no window opened.
  In that deck the first window was refused, and the count re-phased after the deck's end. Commit
  7e3a765 keeps such a deck and counts it.
- Run AS: ``make enable-sweep CORNER=ss`` on commit be028c2 (121 decks, 4093 CPU s, 52.5 minutes on
  the same shared machine).

.. list-table::
   :header-rows: 1
   :widths: 26 8 8 10 12 12 12 12

   * - start
     - decks
     - cut windows
     - decks with no window
     - shortest LIN
     - shortest CKOUT
     - longest CKOUT
     - swallowed pulses
   * - tt, after search, slow (fine 623 to 495)
     - 45
     - 13
     - 0
     - 60.08%
     - 54.59%
     - 231.42%
     - 0
   * - tt, after search, fast (fine 111 to 239)
     - 32
     - 0
     - 0
     - 96.11%
     - 95.74%
     - 227.47%
     - 0
   * - tt, IDLE to band 5, fine 384, 400 MHz
     - 37
     - 10
     - 18
     - 25.89%
     - 94.41%
     - 943.25%
     - 10
   * - tt, IDLE to band 5, fine 180, 400 MHz
     - 36
     - 28
     - 0
     - 25.70%
     - 33.62%
     - 939.02%
     - 18
   * - ss, after search, slow (fine 486 to 358)
     - 45
     - 12
     - 0
     - 47.42%
     - 14.72%
     - 950.63%
     - 5
   * - ss, after search, fast (fine 0 to 102)
     - 32
     - 0
     - 0
     - 94.72%
     - 94.61%
     - 265.21%
     - 0
   * - ss, IDLE to band 5, fine 128, 300 MHz
     - 44
     - 15
     - 0
     - 26.82%
     - 25.40%
     - 941.62%
     - 10

half_period_injection takes the sweep's shortest CKOUT half period. It was therefore 33.62% at tt
and 14.72% at ss against 40, so the row failed at both corners. The earliest reference of a first
window came 152.85 ps (tt) and 181.65 ps (ss) before LOUT fell.

After the mend: run AT
----------------------

Run AT is the loop bench by hand at tt, ss and ff on commit 4c93c2a
(``signoff sim signoff/mdll.toml loop --corner tt``, ``ss`` and ``ff``). The three corners ran side
by side with each other, with model bench runs and with runs AR and AS. In that commit inj_en rises
a REFB cycle after the edge that loads the codes, so the codes reach the line on the REFB fall half
a period before the enable's rise.

.. list-table::
   :header-rows: 1
   :widths: 26 8 8 10 12 12 12 12

   * - start
     - decks
     - cut windows
     - decks with no window
     - shortest LIN
     - shortest CKOUT
     - longest CKOUT
     - swallowed pulses
   * - tt, after search, slow (fine 623 to 495)
     - 45
     - 3
     - 0
     - 70.64%
     - 70.11%
     - 231.42%
     - 0
   * - tt, after search, fast (fine 111 to 239)
     - 32
     - 0
     - 0
     - 97.78%
     - 97.46%
     - 227.48%
     - 0
   * - tt, IDLE to band 5, fine 384, 400 MHz
     - 37
     - 7
     - 0
     - 68.94%
     - 68.29%
     - 243.58%
     - 0
   * - tt, IDLE to band 5, fine 180, 400 MHz
     - 24
     - 0
     - 0
     - 97.57%
     - 97.19%
     - 268.28%
     - 0
   * - ss, after search, slow (fine 486 to 358)
     - 45
     - 13
     - 0
     - 63.31%
     - 59.90%
     - 231.22%
     - 0
   * - ss, after search, fast (fine 0 to 102)
     - 32
     - 0
     - 0
     - 97.04%
     - 96.88%
     - 265.21%
     - 0
   * - ss, IDLE to band 5, fine 128, 300 MHz
     - 32
     - 0
     - 0
     - 97.55%
     - 97.36%
     - 265.75%
     - 0
   * - ff, after search, slow (fine 443 to 315)
     - 45
     - 13
     - 0
     - 72.29%
     - 71.52%
     - 218.40%
     - 0
   * - ff, after search, fast (fine 0 to 59)
     - 32
     - 0
     - 0
     - 97.16%
     - 97.49%
     - 215.11%
     - 0

No window was swallowed or refused. The run was made before commit 7e3a765, so its table has no
column for decks with no window. Every deck of it opened a window, since that commit's bench would
have stopped otherwise. The sweep's shortest CKOUT half period, and so its part of
half_period_injection, was 68.29%, 59.90% and 71.52% at tt, ss and ff. The earliest reference of a
first window came 30.74 ps (tt, fine 384), 50.34 ps (ss) and 38.40 ps (ff) before LOUT fell, with
the ring slow of its lock code. The sweeps took 138, 109 and 77 decks and 4553, 3763 and 4038 CPU s
at tt, ss and ff.
