Design review
=============

The faults below were found in the plan before design work, a second reading of the plan
added four cases later, and a review of the logic and model plan added five more. A review of
the design as built added the corners review at the end. Figures in the failing cases are
estimates from the plan's budgets unless a run is named.
Figures in the fixes are schematic, from run E (the full sign-off run named in the README) or from
the hand runs in the design failures. The table gives the fix that the design carries and the row, test or run that covers it. Where
the covering part is not built yet, the item stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A select window one ring period long cannot switch the NAND mux without a glitch, and its
       edges time a ring edge every reference period (10 ps there is a -30 dBc spur).
     - high
     - div8sel narrows the count window with the opposite ring edge to about half a ring period
       centred on the injected edge. SELB rises before SEL falls.
     - rows select_margin (bench ``sel``; met at every corner in run I, least 18.20 ps at ff and
       105 C, and 20.06 ps at ff and 0 C at a 1 ps step; 14.94 ps at ff with kr = kc = 1.15 in
       ``make crossings``, listed; see the design failures) and reference_spur (bench ``loop``)
   * - 2
     - Mux plus four inverting stages is an even ring that cannot oscillate.
     - high
     - fbtap closes the ring inside dline. FB goes to nandmux.fb and bbpd.d, LOUT to div8sel and
       outdrv. ``early`` means FB was high at REFB's rising edge.
     - bench ``dl`` fails any code whose ring does not toggle; lock rows
   * - 3
     - A fine load switched onto ``out`` through a series switch brings its own 0.15 fF net, so
       the LSB is three times too large and every carry steps backwards.
     - high
     - Fine loads keep their gates on ``out``. Source and drain sit on an active-low code net
       driven by finedrv. The LSB is one fin.
     - row dither at both ends and the major carry of every band that can serve 2.4 to 3.2 GHz
       at that corner (its fine span meets that range widened by 3%), at 0 and 105 C (bench
       ``dl``)
   * - 4
     - Too few fine bits cannot give 10% band overlap, and a coarse band count leaves cold starts
       beyond a fine rail.
     - high
     - F is 10. The fine span is checked against one band step plus twice the 1% search residual
       (``span_margin_pct`` in bench ``dl``). Band search by counting waits for the logic.
     - row band_overlap; logic case ``cold_lock_300_to_400_mhz`` (bench ``logic``, model)
   * - 5
     - Injection enabled from the reference lands at a random ring phase and can cut a runt.
     - high
     - inj_en is synchronised into the ring domain in div8sel and acts only at a window opening.
     - rows select_half_period (bench ``sel``, enable instants in steps of 10 ps or less) and
       half_period_injection (bench ``loop``)
   * - 6
     - A reference stopped low stalls the ring inside the window; stopped high it cuts a runt
       every eighth cycle.
     - high
     - A window opens only if REFB was low when last sampled, and closes by itself about one ring
       period after opening.
     - rows select_free_run and select_half_period (bench ``sel``); logic cases
       ``reference_stop_clears_within_13_div8`` and ``no_reference_after_reset``; row
       half_period_refloss (bench ``model``)
   * - 7
     - Reference loss never cleared the lock flag, and the relock split missed lock qualification.
     - medium
     - The watchdog clears lock at once. Relock is budgeted at 0.33 us.
     - logic case ``reference_stop_clears_within_13_div8``; row relock (bench ``model``)
   * - 8
     - Tracking at 2^-K LSB needs 16 or more decisions of one sign per LSB, so a 16-decision
       loss-of-lock rule fires in ordinary tracking.
     - high
     - Lock is lost after more than 2^(K+2) + 4 decisions of one sign or at a rail. The tracking
       fraction starts at one half.
     - bb_acc tests (tests/test_bb_acc.py); logic case ``drift_keeps_lock``
   * - 9
     - With a stop-and-restart enable the first reference edge has nothing to replace, so the
       start error was undefined.
     - medium
     - The first compare is the reference edge after the restart edge, whose decision bb_acc
       drops.
     - row start_error (bench ``loop``), bb_acc tests, logic case ``restart_decision_discarded``
   * - 10
     - 10 mV per device on a slow FB edge gives a detector offset of 2.6 to 5.2 ps.
     - medium
     - fbtap drives FB with edges of 3.9 to 7.4 ps (run E). The detector compares FB against REFB itself, so
       the amplifier's opening time is common to both inputs (a mid-rail reference on the cell
       gave 5 to 40 ps of offset; see the design failures).
     - rows fb_edge (bench ``dl``) and pd_offset (bench ``bbpd``, driven through fbtap)
   * - 11
     - The spur split left too little for the window residue.
     - medium
     - The split is 4 ps (-37.6 dBc) with a line for tap and window residue.
     - row reference_spur
   * - 12
     - The duty split left out the fine bank's rise and fall asymmetry.
     - medium
     - Fine loads are all of one type and spread evenly over stages in opposite phase (see case
       S4 below). outdrv's trip point sits below mid-rail to take back the ring's own duty
       offset.
     - duty rows at both ends of the fine code (bench ``spine``)
   * - 13
     - The benches and the loop could overrun CI's time.
     - medium
     - Every bench prints its simulated time, time points and CPU seconds. The line bench steps
       its codes in three transients a temperature: a probe of the line's four corner codes, both
       fine ends of every band in one-cycle slots, and the fine-step pairs of the serving bands
       only. The spine bench takes its seeded duty runs two at a time and at 3.2 GHz only, where
       the duty rows are defined (``make duty-range`` adds 2.4 GHz), each over one count of
       div8sel (eight cycles). The divider bench runs its two sweeps, and the sel bench the two
       parts of its schedule, side by side, and every transient keeps only the vectors it writes. The transistor loop still takes over 30
       minutes a corner (pending ``loop_time``).
     - ``sim_ns``, ``points`` and ``cpu_s`` of every bench; CI wall time (pending ``ci_time``)
   * - 14
     - A reference phase step is realigned by the next injection, so it tests one cycle only.
     - medium
     - model_match also compares a frequency step; the bandwidth is taken on period modulation.
     - rows phase_step, frequency_step and model_match (bench ``loop``, the model fitted on the
       block measurements of the same run), loop_bandwidth (bench ``model``)
   * - 15
     - The fastest code at ff runs near 5 GHz, beyond the divider's first range.
     - medium
     - The divider rows run from 1.0 to 5.5 GHz, and DIV8 is constrained at 1.4 ns.
     - rows divider_fast and divider_slow (bench ``div``, a sweep from 0.9 to 5.8 GHz at 0 and
       105 C); logic_setup waits for the flow
   * - 16
     - A code override while locked moves the reference edge outside the window, and ``early``
       was captured on the edge that races the logic's clock.
     - medium
     - Overrides act only while inj_en is low. bb_acc captures ``early`` on REFB's falling edge.
     - bb_acc tests; logic case ``override_while_locked_does_not_act``

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A free-running counter's window can fall while REFB is high, so the window rule never
       opens and injection never starts (about half of all return phases, and cold start).
     - high
     - At enable, div8sel detects REFB's rising edge with the ring clock and re-phases the
       counter, so the next window opens less than one ring period before the following
       reference edge.
     - row select_half_period over enable instants, and the sel bench fails any enable that
       opens no window (bench ``sel``); the loop bench, which enables through it
   * - S2
     - After band search the ring can be too far off for the window to capture at ss.
     - high
     - The search continues through the top two fine bits before injection is enabled, and
       injection starts from the middle of the chosen quarter.
     - logic case ``search_through_top_fine_bits``
   * - S3
     - The band-search count can be wrong by eight ring cycles when DIV8 rolls over as REFB
       samples it.
     - high
     - Two DIV8 counts, one on each edge, with the sampled cnt choosing the one away from its
       update.
     - logic case ``div8_rollover_as_refb_samples``
   * - S4
     - nmos-type and pmos-type fine halves on neighbouring stages slow the same ring edge, so the
       fine code moves the duty cycle by about 2%.
     - medium
     - All fine loads are nmos-type, and each code bit of weight 4 or more has a quarter of its
       fins on each of the four stages, so stages in opposite phase carry equal loads within
       one fin.
     - duty rows at fine 0 and fine 1023 (bench ``spine``)

Logic and model plan
--------------------

The logic and the model were planned after the first loop landed, and that plan had the same
review. Its findings continue the numbering of the first table. Figures in the failing cases are
estimates from the plan. The logic cases named here run in bench ``logic`` against the model.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - div8sel re-phases its count only at the REFB edge after the enable, so in about 69% of
       enables no window acts on the restart edge. Its decision is then a forced ``early`` that
       counts as real, and about a third of cold starts miss 2 us.
     - high
     - div8sel returns ``injecting``. mdll_ctrl takes it through two REFB flip-flops and counts
       decisions only while it is high.
     - logic case ``enable_phase_sweep`` (300 MHz, codes 100 LSB slow, the ring phase at enable
       stepped over a ring period in 20 ps steps, lock within 2 us each); the div bench checks
       the flag
   * - 18
     - The watchdog's flag reaches the REFB domain through two flip-flops, so with REFB stopped
       inj_en and locked never fall, and on return windows from the old phase cut half-periods
       of 19 to 40%.
     - high
     - ref_lost clears inj_en and locked asynchronously. The release is synchronised to REFB.
     - logic case ``reference_stop_clears_within_13_div8`` (REFB stopped low and high for 1 us);
       row half_period_refloss (bench ``model``, the return stepped over a reference period in
       10 ps steps); fault ``watchdog_async_clear``
   * - 19
     - A reference return always restarted with codes held, even after a loss in band search,
       before it, or after band_fail.
     - high
     - The codes-held restart runs only after a loss in acquisition or lock. Otherwise band search
       starts again, and injection stays off after band_fail until a search succeeds.
     - logic cases ``no_reference_after_reset``, ``reference_stop_in_second_trial`` and
       ``out_of_range_reference``
   * - 20
     - bb_acc had no hold, so a codes-held relock cost about 0.72 us of reacquisition at 300 MHz.
     - medium
     - A hold input driven by ref_lost keeps the accumulator and its tracking state. Each
       override has its own enable bit.
     - logic case ``code_held_through_loss``; bb_acc hold cases; row relock (bench ``model``)
   * - 21
     - Band search compared the count at the middle of the fine code, so at a 10% overlap about
       40% of targets fell outside the chosen band's span.
     - medium
     - Every band trial runs at the fastest fine code. band_fail is set at a second rail after one
       rerun. A trial counts as fast only above 257 cycles (see the design failures).
     - logic case ``band_step_sweep_ten_percent_overlap``; ``second_rail_sets_band_fail``

Corners review
--------------

The review of the logic, the model and every corner as built (commit 5c1958e, run N) continued the
numbering with findings 22 to 35. Those below are fixed. Run P is the CI run named in the README
for findings 25 to 35. Findings 22 to 24 were fixed later, and their runs are run W (CI on
commit 97d063a, which adds only documents to commit b02160d) and ``make wires`` on b02160d.
Figures are schematic unless marked model.

Each new logic case was also run on the RTL of commit 5c1958e (``make logic-5c1958e``, which runs
the logic bench's cases on that RTL), and both outcomes are given. A case that the old RTL passes
is kept and says so. The logic figures are model figures, from the RTL against the edge-by-edge
plant, on the tables of run R.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - With doubled wire loads at ss and 105 C the top band reached 3.19 GHz at fine 0, so
       range_high missed. The 12-fin stage drivers carried about 500 fins of load.
     - high
     - 14-fin stage drivers, each type seven 2-fin devices (commit 7c7e980). The loop and sel
       benches preset the band that band search picks on this line (commit 46ea333), and the
       loop's schedules leave room for a start 3 to 4 LSB from the settled code (commit 4a5fa2f).
     - ``make wires`` on commit b02160d (doc/wires.rst): range_high 3.4726 GHz at ss, 105 C with
       kw = 2, and range, overlap, dither and FB edge met at tt, ss and ff. The loop with kw = 2
       locked at tt, ss and ff (power 2.150, 2.121 and 2.265 mW). Run W gives kw = 1 (README):
       range_high 3.7006 GHz at ss, 105 C and power 1.318 mW at tt.
   * - 23
     - The divider bench swept only to 5.8 GHz and gave that as fmax, below the ring's fastest
       code (6.0 GHz at ff and 0 C, 6.55 GHz with the 14-fin drivers).
     - medium
     - The up sweep goes to 7.5 GHz, fmax is the last good step before the first failure, and a
       sweep without one prints fmax_bound = 1. The clock comes from the line's own stage at
       band 0, fine 0 (commit 5ce7a05, with the stage tied to fine 0 for the pmos-type loads in
       commit 814f320). The down run falls back to gear where both trapezoidal steps stall
       (commit 0b25590).
     - div bench in run W and in ``make wires`` on commit b02160d: every step passes,
       so 7.5 GHz is a lower bound. A hand sweep at ff and 0 C passed every step to 12 GHz.
   * - 24
     - duty_low missed at ss (46.96%). The nmos-type fine loads bent the ring's edges against the
       band and fixed loads, and each stage driver was one device.
     - high
     - pmos-type fine loads on active-high code nets, split stage drivers, the spine split and
       outdrv's first stage at 16:12 fins (commits 7c7e980 and 06caf74).
     - spine bench in run W (kw = 1, duty 48.487 to 51.469%) and ``make wires`` on commit
       b02160d (kw = 2, duty 48.369 to 51.909%). With these loads the line loses a LIN pulse under about
       78 ps at ff, so the sel bench's quarter-early window at ff does not open and
       select_margin has no figure there (pending, doc/design_failures.rst, Window lost at ff
       after a quarter-early edge).
   * - 25
     - The finding-21 case accepted band_fail for a reference in range, so a search that sets
       band_fail at the first rail still passed it.
     - high
     - The case now asks every point that some band reaches to lock within 2 us in a band whose
       fine span holds its lock code, with band_fail low, and accepts band_fail only where no band
       reaches the reference.
     - logic case ``band_step_sweep_ten_percent_overlap``: all 13 points lock in band 7 or 8 on
       the mended RTL, and also on the RTL of commit 5c1958e, whose trials already ran at the
       fastest fine code (the old RTL passes)
   * - 26
     - A band override written while locked acted during a reference loss, because overrides
       acted whenever search and inj_en were low.
     - medium
     - Overrides load only at the start from IDLE with band search skipped, into band search and
       the accumulator's preset on the edge that enters RUN, a REFB cycle before inj_en rises. A
       restart with codes held never reads them. A fresh start with band search skipped after a
       loss passes through IDLE.
     - logic case ``override_while_locked_then_loss`` (330 MHz, overrides written in lock, REFB
       stopped for 1 us, skip clear and set): codes (6, 409) at the loss and at the return on the
       mended RTL; on the RTL of commit 5c1958e the band went from 6 to 11 with skip clear and
       set, and the override acted in IDLE before run rose (fails)
   * - 27
     - ref_lost came from the DIV8 domain into seq's next-state logic and bb_acc's hold with no
       synchroniser, so a reference returning as the watchdog fires could leave a wrong state or
       a partial carry.
     - medium
     - seq and the hold take ref_lost through two REFB flip-flops. The asynchronous clear stays on
       inj_en, the injecting flip-flops and lock_det, which hold the accumulator until the
       synchronised copy arrives. The crossing is constrained in the logic's flow, which is not
       built yet.
     - logic case ``return_across_watchdog_firing`` (350 MHz, REFB stopped low and high for 16
       down to 6 DIV8 periods): seq only in legal states, the code within 1 LSB through every
       loss and lock again within 0.6 us of every return on the mended RTL. A zero-delay RTL run
       cannot show the race itself, and on the RTL of commit 5c1958e the same checks pass except
       one: after a stop of 7 DIV8 periods low, too short for the watchdog, the loop was still
       unlocked 1.5 us after the return (see finding F1 below)
   * - 28
     - rail_rerun was cleared only in IDLE, so a rail reached after a long good lock set
       band_fail and left injection off.
     - medium
     - The rerun credit returns once lock has been qualified after the rerun.
     - logic case ``rail_rerun_lock_drift_relock`` up to commit 2772a86 (10% overlap, drift to a
       rail, rerun, 20 us in lock, drift to the other rail): locks at 1.11, 15.51 and 36.42 us in
       bands 8, 7 and 8 with band_fail low on the mended RTL; on the RTL of commit 5c1958e the
       second rail set band_fail (fails). Since row 48 such a rail changes band, and no case
       reaches the credit's return: a line that overlaps enough for band search at the rail gives
       a valid band step (doc/logic.rst)
   * - 29
     - The reference-loss sweep started 0.6 of a period off the reference's edges, so six of its
       eight stops changed REFB's level at the stop, and each phase's return moved in 80 ps.
     - high
     - Each stop pauses the reference on its own level (held high at 0.05, 0.15, 0.3 and 0.45 of
       the period, low at 0.55, 0.7, 0.85 and 0.95), and at every phase the return, the opposite
       edge, steps over a whole period in 10 ps steps (2000 stops). The bench prints the stop that
       sets min_half_pct.
     - row half_period_refloss (bench ``model``): 83.28% at tt on commit 847256d by hand, set by
       a stop held high at phase 0.45 with the return 1020 ps late, 31 ns after the return
       (model); 92.34, 76.14 and 98.42% at tt, ss and ff with the old sweep (run P);
       ``tests/test_reference_loss.py`` shows that no stop adds or removes an edge
   * - 30
     - In an MDLL the next injection carries a reference phase step, so the phase-step half of
       model_match compares one cycle of dither and cannot see the loop's gain, latency or LSB.
       The model also started from the preset, not from the transistors' codes at the step.
     - high
     - The step run starts the transistors and the model from the same code through the same
       enable in the same reference cycle, with the model's free ring moved onto the
       transistors' ring phase before the enable. The frequency step (16 ps a period, first
       error about 16.4 ps) runs with acquire force held until it has settled. Both halves of
       loop.step_err_pct are printed apart, and both loops print their decision-to-code latency,
       which must agree.
     - row model_match at tt, ss and ff in run P, with the two halves and the latencies printed;
       ``tests/test_loop_model_match.py``, where against the committed tt step run (commit
       ea872e7) the fitted model gives 6.4% and a model whose LSB is 50% larger gives 43.6%
   * - 31
     - The transistor loop took 35 minutes at ff, CI took 48 minutes here and up to 108 of its
       120 on CI's machine, and the one attempt that met duty_low was taken back for time.
     - high
     - The loop bench runs two transistor runs side by side: a lock run of 80 reference cycles
       from a preset about 17 ps away to a locked window of at least 32 cycles, opened two cycles
       after the decisions alternate, and a step run of 58 cycles from the lock code through the
       phase step and the frequency step. The 121-cycle run stays as ``make loop-full``
       (doc/loop_full.rst).
     - every loop row at tt, ss and ff in run P; CI's wall and CPU time in run P (README, Run
       time)
   * - 32
     - The .noise decks held the driver's input while its output settled to a rail, so past the
       trip point the driver sat in triode with no current and the flicker term was zero. The
       per-edge sigma was one figure at one code, and the shunt-capacitor relation was not used.
     - medium
     - Each bias point is a (v_in, v_out) pair from the ring's own unkicked transient, with the
       node held at v_out by a source whose current is the noise. Each band's sigma follows
       sigma^2 = sigma_w^2 + M^2 (sigma_flk^2 + sigma_sw^2), with M from a .ac deck of that band's
       stage loads, and the plant draws each edge with the figures of the band it runs in.
     - row random_jitter with its shares printed (bench ``model``, commit 95af265 by hand, estimate):
       rj_ps 0.437, 0.638 and 0.366 ps at tt, ss and ff (0.557, 0.713 and 0.486 before), flicker
       1.58, 0.01 and 0% of its power, the ring's flicker alone 0.046, 0.054 and 0.045 ps;
       known-answer tests of the relation and of the per-band draws in ``tests/test_jitter.py``
   * - 33
     - The kick sensitivities were read against an unsettled unkicked run about 13 periods long,
       so they carried a drift of about 150 fs.
     - low
     - An unkicked twin of equal length with the same PWL time points, and kicks of both signs,
       the sensitivity being half the difference of the two over the charge.
     - ``tests/test_noise_kicks.py`` (the sensitivity-to-sigma step, the cancelling of both signs
       and the twin's time points); kick_asymmetry_pct 14.6, 5.0 and 13.1% at tt, ss and ff
       (commit 95af265, estimate)
   * - 34
     - When benches/noise.py could not be imported, the model bench ran the logic without noise
       and printed a bandwidth judged met.
     - medium
     - A failed import or noise run is a bench error, and the fit's figures are held back until the
       noise sources are in, so no figure comes from a run without them.
     - ``tests/test_noise_import.py``, which removes benches/noise.py from a copy of the project
       (and breaks its import in another) and expects the model bench to fail before any ngspice
       run
   * - 35
     - The cold-lock budget assumed a 9-bit fine code. With 10 bits the residual after band
       search, about 256 LSB plus the count error, costs 1.05 us at one LSB a decision.
     - high
     - bb_acc starts acquisition at 4^S LSB (S = 2 at reset, so 16 LSB) and halves the step at
       each change of sign. A step that would reach a rail is cut short of it.
     - logic case ``cold_lock_far_ends_every_corner`` (300 MHz, the tables of tt, ss and ff with
       the ring scaled by at most 4% so that the lock code sits +150 to +176 and -91 to -100 LSB
       from the search's start): slowest lock 1.171 us on the mended RTL, and 1.604 us with the
       1 LSB steps of commit 5c1958e (the old RTL passes the 2 us limit, with 0.4 us less
       margin); ``cold_lock_300_to_400_mhz``, slowest 1.15 us
   * - F1
     - Found while building the watchdog case: a reference stopped low for 6 to 8 DIV8 periods,
       too short for the watchdog, lets div8sel's windows expire and stretch the ring, so on
       return its count sits a few ring cycles off the reference and nothing re-phases it. With
       band search skipped the loop lost lock again and again for about 3 us.
     - medium
     - With band search skipped, a loss of lock away from a rail restarts injection with the
       codes held, and div8sel re-phases on the reference. With band search enabled the loss
       already reruns band search.
     - logic case ``return_across_watchdog_firing``: with the RTL of commit 385b9fc lock came
       again 0.52 and 0.57 us after stops of 7 and 6 DIV8 periods low, through the restart. Since
       re-acquisition (commit 785627b) lock holds through those stops, so the case no longer
       reaches the restart

Run time review
---------------

A review of CI as run on commit 97d063a (run W) recomputed the CPU time of every bench against a
machine with two cores. The fixes below are in the benches and the RTL cases' harness, and their runs are run Y (CI on
commit fc82994, README), run AA (CI on commit 92c28a7) and the hand runs in the design failures
(Run time). The other findings of that
review, on the select window's rules, the loop's recovery, a line that carries a 40% half period
and the lock code's place in its band, are not built yet. The band change at a rail (row 48) meets
the temperature drift that the last of these is about, with the lock code where band search
leaves it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - CI took 52.6 minutes and 21142 s of CPU in run W. On a machine with two cores, which CI's
       can be, that is about 176 minutes against CI's 120, so no change would land.
     - high
     - Every row is measured as before, with less simulated time for the same events: the spine
       bench's duty runs as a seeded ring deck of one div8sel count and a spine deck that replays
       it, the divider bench on a frequency ladder with 0.1 GHz steps at both ends, the mux
       bench's seeded runs fed by the nominal LOUT, the tt lock run of the loop through its REFB
       edge at 2 ps, the sel bench at ff at 2 ps, the noise decks' kicks packed, a failed fit
       stopping the model bench at once, and the RTL cases' harness writing cnt and early with the
       next event of another input.
     - CI's run-time table (README, Run time): run Y took 46.3 minutes and 17888 s of CPU, still
       over 30 minutes and 10800 s. The RTL cases' harness then took 35 to 39% off the model
       bench's RTL cases, and run AA (commit 92c28a7) took 55.7 minutes and 22120 s on a day when
       the machine ran about 27% slower on the same decks (README, Run AA and the machine's speed),
       so pending ``ci_time`` keeps its figures and its three recorded attempts
   * - 44
     - The plan's CPU allowances a run added up to 13680 to 14760 s before logic, flow and tests,
       above its own 10800 s, and run W's benches used 1.4 to 8 times their allowances.
     - high
     - A budget table in CPU seconds a run that sums to about 10700 s with faults, logic, flow and
       tests (the architecture's), printed beside every bench run of CI's table.
     - the run-time tables of the README from run Y, where the loop, sel, spine, dl, div, model
       and bbpd benches are over their budgets and mux, refbuf, the tests and the faults inside
       them, and run AA's bench-by-bench ratios against run Y

Supply step review
------------------

A review of lock through supply and temperature moves found that a lasting supply step drops lock,
and building its cases found row 46.
Its finding on temperature drift is row 48; its finding on the first window after an
enable has its sweep (row 47), which did not show the cut. Row 49 is the cut that the enable's own
order made, found once the sweep took that order from the RTL.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - A lasting 2 mV supply step in lock needs 19 to 40 LSB (model, commit 785627b), and the
       run-length rule dropped lock and reran band search.
     - high
     - Re-acquisition from the held code after 2^(K+1) + 4 decisions of one sign.
     - rows supply_step_lock and supply_step_lock_transistors
   * - 46
     - A reference step from 400 to 300 MHz leaves most windows refused or expired, and lock stays
       flagged with 120 ps errors.
     - high
     - None yet (doc/design_failures.rst).
     - logic case ``large_frequency_steps_drop_lock``, a listed miss
   * - 47
     - Filed: first window after an enable, ring 80 LSB slow, cuts CKOUT to 30% (tt, 2.4 GHz).
       Not reproduced: sweeps 128 LSB off gave at least 74.31, 63.05, 76.54% (tt, ss, ff; run AF,
       schematic).
     - high
     - None: no failing case (doc/design_failures.rst).
     - row half_period_injection (loop bench's enable sweep)
   * - 48
     - Drift over 0 to 105 C took the lock code to a fine rail, rerunning band search: 10 of 18
       model drifts lost lock (run AL).
     - high
     - A rail changes band by band search's counted step.
     - rows drift_lock, drift_half_period
   * - 49
     - Codes reached the line after div8sel's first REFB rise: LIN cut to 25.70%, CKOUT 14.72%
       or stalled (runs AR, AS, schematic).
     - high
     - inj_en rises a REFB cycle after the codes load.
     - row half_period_injection; logic case ``codes_on_the_line_before_the_enable``
