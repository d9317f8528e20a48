Model
=====

The model under ``model/`` is the MDLL without its logic, stepped one ring edge at a time in
Python. It stands in for the transistors wherever a run is too long for ngspice: cold start with
band search, relock, reference loss, the loop bandwidth and the random jitter. mdll_ctrl runs
against it in Icarus through cocotb (``tb/harness.py``), one model step per ring edge.

The ring
--------

A LIN edge at time t gives a LOUT edge at t plus the four stage delays, and FB a tap delay later.
Each delay is read from the delay tables at the codes held at t, for the edge's own direction, and
is scaled up by the measured REFB-high load while REFB is high. Where a case moves vdd, every delay
of the ring, the window and the spine is also scaled by 1 + s dV, with s the ring period's
supply slope at the code's period. Where a case moves the temperature, every delay of the ring
alone is also scaled by the drift's factor at the code (Temperature drift in lock, below). The next
LIN edge follows FB
through the mux's feedback path, except inside a select window, where LIN rises with REFB
through the mux's reference path, or at the window's own expiry when REFB does not come.

The tables are one corner's block figures, fitted by the model bench (``benches/model.py``) from
its own ngspice runs through the corner's netlist:

* one free-running ring transient with the codes stepped, which gives the delay of every stage,
  the tap and the mux for rising and falling edges at all 16 bands at fine 0 and 1023, and at
  four fine codes in bands 0, 7 and 15 for the shape of the fine curve;
* a window deck at the 3.2 GHz code, with REFB held high, three injected windows, a disable, and
  a reload with the reference stopped, which gives the window's open and close delays, its
  expiry, the mux's reference path and the ring period with REFB high and low;
* a short detector run for its offset and decision time;
* a supply deck, the free ring at the 2.4 and 3.2 GHz codes with vdd 10 mV below and above the
  corner's, which gives the supply slope s (the period's share of change per volt, a central
  difference) at those two periods. Between them s is taken on a straight line over the period.

The loads are those of the loop (refbuf, div8sel, the detector on its own tap, and the spine), so
the fitted periods are those the loop sees.

div8sel is modelled by its rules, not its gates. The Johnson count steps on each LOUT rise. A
window opens only if REFB was low when the ring last sampled it, and closes on the LOUT fall after
the injected edge or by itself after the measured expiry. inj_en is taken into the ring domain,
the count is re-phased from the first REFB rise sampled after it, and ``injecting`` rises at the
first window that acts. The detector decides ``early`` when FB is high at REFB's rise, shifted by
its offset, and its output is valid a decision time later.

The model leaves out what the tables do not hold: a code change takes effect at the next LIN edge
rather than part-way through a stage, a select edge while the mux inputs disagree is not modelled
as a glitch, and each ring edge gets one noise draw.

Comparison with the transistors
-------------------------------

The loop bench fits the model from the same block measurements before its transistor run, and then
runs the model over the same reference schedule from the same codes (``model/compare.py``, with a
Python copy of bb_acc). model_match is the largest gap between the two phase-error records after
the phase step and after the frequency step, as a share of the step's first error. The model is
never fitted on the loop run that it is compared with.

Cold lock
---------

The model bench runs mdll_ctrl against the corner's tables from reset at 300 MHz, the slowest
reference and so the longest lock in time. We split the time to the lock figure at four marks,
read from the outputs, the ``injecting`` input and the accumulator's ``tracking`` flag:

* band search, from reset release until inj_en rises, two reference cycles after band search is done;
* enable, from there until ``injecting`` has passed its two REFB flip-flops;
* acquisition, from there until tracking starts, one decision after the first change of sign at 1 LSB;
* qualification, from tracking to the lock figure.

The split on commit 3597f34 (model, us):

====== =========== ====== =========== ============= =======
corner band search enable acquisition qualification lock_us
====== =========== ====== =========== ============= =======
tt     0.804       0.007  0.123       0.207         1.141
ss     0.808       0.010  0.110       0.213         1.141
ff     0.801       0.007  0.113       0.207         1.128
====== =========== ====== =========== ============= =======

Band search sets the cold-lock figure at tt. Its six trials of 38 reference cycles, and the four
edges that qualify the reference after reset, take 70% of the time, and the 64 cycles of lock
qualification most of the rest. At tt band search left the code 149 LSB below the lock code, and the
halving steps of acquisition closed that in 0.123 us. The 1.535 us of run N (commit 5c1958e) came
before the halving steps: band search took the same 0.8 us, and acquisition at one LSB a decision
over the same 149 LSB takes about 0.5 us at 300 MHz (estimate), so acquisition was the part that
grew the figure, though band search was still its largest share. With the ref_lost synchroniser of
commit ea872e7 the model bench at tt (commit 847256d, by hand) gave 1.151 us (band search 0.811 us)
and a relock of 0.265 us.

Band search leaves the lock code anywhere inside the chosen quarter of the fine code, plus up to
two counts of its 32-cycle trials, because a trial reads fast only from 258 ring cycles on and a
count between 257 and 258 reads either way with the ring's phase. So the lock code lies from about
128 LSB less one count below the start code to 128 LSB plus two counts above it. A third case
places it at both ends. At 300 MHz the measured tables put the lock code where they put it, and at
tt the nearest references that reach a boundary are 299.25 MHz, outside the specification's range,
and 316 MHz, which would shorten the whole lock by 5%. We scale every segment delay of the tables
by a factor instead, found from the tables. That moves the ring against a 300 MHz reference as
the reference moving by the same share would, and keeps the lock's time at 300 MHz. The case
takes the boundary that band search tests nearest the unscaled ring, steps the factor so that the
trial's count walks from 258.25 down to 256.75 cycles in eighths of a count, and runs band search
alone at each step. The last factor that lands above the boundary gives the far low end, the
first that lands below it the far high end, and each then runs to lock. The distance is the lock
code less the start code.

.. list-table::
   :header-rows: 1

   * - corner
     - boundary (band, fine)
     - one count (LSB)
     - low end scale
     - low end distance (LSB)
     - low end lock (us)
     - high end scale
     - high end distance (LSB)
     - high end lock (us)
   * - tt
     - 8, 256
     - 25.9
     - -0.25%
     - -91
     - 1.148
     - -0.20%
     - +163
     - 1.158
   * - ss
     - 3, 256
     - 21.7
     - +2.56%
     - -104
     - 1.144
     - +2.31%
     - +167
     - 1.161
   * - ff
     - 12, 256
     - 27.3
     - -0.90%
     - -93
     - 1.134
     - -0.86%
     - +161
     - 1.151

At ss the nearest steady boundary needs the ring 2.4% slower, because at 300 MHz band 4's fastest
code counts 257.35 cycles and band search could take either band there.

The 400 MHz case sweeps reference loss after its own cold lock. Each stop pauses the reference
phase periods after one of its own rises, at 0.05, 0.15, 0.3 and 0.45 of the period with REFB held
high and at 0.55, 0.7, 0.85 and 0.95 held low, so a stop never makes an edge. The reference comes
back with the opposite edge at the return and runs on at its period from there. The stop lasts
60 ns plus a return offset, which at each phase steps over a whole reference period in 10 ps
steps, 2000 stops in all, one every 0.28 us. min_half_pct is the shortest CKOUT half-period from
each stop to the lock flag after its return. On commit 3597f34 (model) every stop raised ref_lost
and every return relocked inside its slot:

.. list-table::
   :header-rows: 1

   * - corner
     - min_half_pct
     - phase
     - held
     - return offset
     - from the return
     - ref_lost by
     - relock within
   * - tt
     - 83.37%
     - 0.7
     - low
     - 130 ps
     - 27.6 ns
     - 31.7 ns
     - 0.194 us
   * - ss
     - 75.78%
     - 0.7
     - low
     - 1800 ps
     - 27.7 ns
     - 32.4 ns
     - 0.194 us
   * - ff
     - 87.67%
     - 0.7
     - low
     - 990 ps
     - 27.6 ns
     - 31.3 ns
     - 0.194 us

At every corner the shortest half came after a stop held low, in the first window after the
return, when injection starts again at a ring phase that the return did not choose. The sweep
before this one started its stops 0.6 of a period off the reference's edges, so six of its eight
stops made an edge of their own and each phase's return moved in 80 ps steps. It gave 92.34, 76.14
and 98.42% at tt, ss and ff (run P).

Supply steps in lock
--------------------

The supply case locks from reset at 300 and 400 MHz, moves vdd by -2 or +2 mV in 1 ns at 2.5 us
and runs 2 us more. Lock held where the lock flag stayed high, inj_en never fell (so band search
did not run again), and the phase error came back inside 1 ps for 8 compares in a row and was still
inside it over the last 16. ``supply_lost`` counts the runs that did not hold, and the bench prints
each run's time back inside the dither, its peak error, its code move and its shortest and longest
CKOUT half-period after the step.

The model bench by hand (``signoff sim signoff/mdll.toml model`` at each corner) on commit
785627b gave these figures. The slopes come from its supply decks (schematic) and equal those of
the runs on commit ee34778 to the digits given, and the rest are model figures.

.. list-table::
   :header-rows: 1
   :widths: 10 16 16 12 26 20

   * - Corner
     - Slope at 3.2 GHz, % a mV
     - Slope at 2.4 GHz, % a mV
     - Runs lost
     - Back inside 1 ps after the step (300, 400 MHz)
     - CKOUT half-period after the step
   * - tt
     - -0.2534
     - -0.2789
     - 0 of 4
     - 244 to 254 ns, 171 to 174 ns
     - 92.16 to 110.2%
   * - ss
     - -0.2509
     - -0.2822
     - 0 of 4
     - 248 to 251 ns, 156 to 166 ns
     - 87.14 to 106.6%
   * - ff
     - -0.2265
     - -0.2331
     - 0 of 4
     - 238 ns, 174 to 189 ns
     - 94.28 to 110.0%

On commit ee34778, before re-acquisition, every one of the twelve runs lost lock and band search ran
again (doc/design_failures.rst, Lock lost after a lasting supply step).

Temperature drift in lock
-------------------------

The drift case locks from reset at 300, 350 and 400 MHz with the ring's delays of one end of 0 to
105 C, and from 3 us moves them on a straight line to the other end's over 100 us, both ways, then
runs 2 us more. An end's delays are the corner's tables with every ring delay (the four stages, the
tap and the mux) scaled by the delay-line bench's period at that temperature over its period at
the corner's own, band by band at fine 0 and 1023 and on a straight line between
(``model/temperature.json``, generated by ``model/make_temperature.py`` from CI run AG's dl runs at
0 and 105 C and hand run AH at 25 C on tt, commit 2772a86, schematic). The window, expiry, count and
spine figures stay at the corner's temperature. A band's period at a fixed code grows by 8.3 to
14.8% from 0 to 105 C at tt, 7.5 to 14.9% at ss and 8.9 to 14.3% at ff (those runs, schematic),
0.32 (band 0) to 1.21 (band 15) of its fine span in the model tables of commit ee34778, so the code
moves at most 12.4 LSB/us (estimate), two thirds of the 18.75 LSB/us at which tracking slews at
300 MHz. Lock held where the lock flag stayed high from 3 us on, inj_en never fell, band_fail never
rose and the phase error was inside 1 ps over the last 16 compares. ``drift_lost`` counts the runs
that did not hold, and the bench prints each run's band changes, its codes at the start and the
end and its shortest and longest CKOUT half-period.

The model bench by hand (``signoff sim signoff/mdll.toml model`` at each corner, run AM) on commit
24c5737 gave these figures (model).

.. list-table::
   :header-rows: 1
   :widths: 10 12 30 24 24

   * - Corner
     - Runs lost
     - Band changes in a heating run (300, 350, 400 MHz)
     - Lock code at the start, heating runs
     - Shortest CKOUT half-period of a run
   * - tt
     - 0 of 6
     - 2, 2, 2
     - 264, 234, 116
     - 93.36 to 99.20%
   * - ss
     - 0 of 6
     - 2, 1, 1
     - 160, 284, 258
     - 74.96 to 97.48%
   * - ff
     - 0 of 6
     - 3, 3, 2
     - 178, 31, 141
     - 90.46 to 98.36%

Of the cooling runs only ff's at 300 MHz changed band, once, and their codes ended at 592 to 972.
Each run's phase error was inside 1 ps over its last 16 compares.

Random jitter
-------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the random
jitter is an estimate from simulated sensitivities and device noise (``benches/noise.py``). The
model bench builds it beside the fit, at the preset band of the corner (3 at tt, 0 at ss, 7 at ff)
and fine code 512.

We first run the ring for ten cycles without kicks. It gives the period, the slew at each of the
nine ring nodes (FB, the mux's inner node, LIN, the three line nodes, LOUT and the tap's two
nodes) and the time of 36 kicks, one before and one at each node's rising and falling crossing.
At each kick time we read the node's voltage and its driver's input from this run. Each pair is a
bias point for .noise: the driver's input is held at v_in and the node is held at v_out by a
voltage source, and the noise is the current in that source. A driver past its trip point then
carries the current it had in the transient, with its flicker. The same deck gives the node's
capacitance from a one-point .ac, which only sizes the kick (20 mV of charge).

The impulse sensitivity comes from three ring runs of equal length with the same PWL time points:
an unkicked twin, the kicks with a positive charge and the kicks with a negative one. Each kick's
shift is the step in FB's edge times against the twin, and its sensitivity is half the difference
of the two signs over the charge, so a drift common to the runs and the even-order response
cancel. ``kick_asymmetry_pct`` prints how far the two signs differ. The kicks are placed one
after another, each at the earliest crossing at least 1.25 periods after the one before, so the
kicked runs are about 16 ns long. Packed that way the edge sigma at tt read 178.84 fs against
187.93 fs with the kicks further apart, because the kicked and unkicked runs drift apart by 30 to
45 fs an FB edge once their time grids part (model bench by hand, estimate).

For a node's edge, white current of density S in a slot of width w with sensitivity g adds
S g^2 w / 2 to the timing variance. Flicker is slow against a transition, so the slots of one
edge add in amplitude and the edges add in power. That gives a white sigma and a flicker
coefficient for each ring edge. The reference buffer and the spine use the first-passage relation
dt^2 = dv^2 (C_L / I_L)^2 at their rising and falling crossings, with I_L the held source's current
there.

Each band gets its own figures from the shunt-capacitor relation sigma^2 = sigma_w^2 +
M^2 (sigma_flk^2 + sigma_sw^2) ("Noise Induced Jitter Performance of Digitally Controlled CMOS
Delay Lines", sections III.A and III.B). M is the band's line-stage load over the load of the band
that was measured. The load is the capacitance of a stage output with its fixed, band and fine
loads and the next stage, averaged over the swing from a .ac deck with one stage for each band.
The white part does not grow with M, and the flicker of the four line nodes grows as M^2, while
the flicker of the mux, the tap and FB keeps its measured value. The plant draws each ring edge's
noise with the figures of the band it runs in, from one white and one flicker sequence, so a band
change does not restart the flicker.

The model then runs for 22 us at 3.2 GHz three times: with every source on, with the flicker off,
and with every source off. The CKOUT phase noise is integrated from 1 to 150 MHz, and the
noise-off figure (the bang-bang dither) is taken out in power to give ``rj_ps``. The dither is
printed beside it and never counted in it. ``rj_thermal_ps`` is the figure with the flicker off
(the thermal and shot noise of the ring, the reference buffer and the spine), and
``rj_flicker_ps`` is what the flicker adds in power. Both shares are printed in percent of the
power of ``rj_ps``. The flicker share is a difference of two runs whose loops dither along
slightly different paths, so below about 1% it is within their scatter. ``rj_ring_flicker_ps``
gives the ring's flicker alone at CKOUT without the loop, with the error restarted at every
injection, as a figure free of that scatter.

The estimate leaves out the following:

* supply and substrate noise (sigma_sw is zero here, and the spine's supply noise has its own row);
* the noise of the loads of LOUT and FB (divider, detector tap, output driver, spine), which the
  ring's .noise decks do not hold;
* any noise at the fine codes other than 512, since M follows the band only;
* the shape of the sensitivity within an edge, which is sampled twice, each kick standing for
  0.75 of a transition time, and taken as zero outside that window;
* correlation between the flicker of different node edges, which are added in power.

A failed import or run of ``benches/noise.py`` is a bench error. The fit's figures are held back
until the noise sources are in, so such a run prints no figure.
