Logic
=====

mdll_ctrl is the digital half of the MDLL. It picks the delay-line codes before injection, turns
the detector's decisions into the fine code once injection runs, flags lock, and watches the
reference. It is synthesisable SystemVerilog under ``rtl/``, one module a file: ``seq`` (the
start-up sequencer), ``band_search``, ``bb_acc``, ``lock_det``, ``ref_watchdog`` and ``regs``.

Everything runs on REFB except the band-search counts and the watchdog, which run on DIV8. DIV8
keeps running when the reference stops, because the select window closes by itself, so it is the
only clock that can notice a lost reference. Reset asserts asynchronously and is released by two
flip-flops in each clock domain.

Start-up
--------

After reset the ring runs free at band 8 and fine 512 with inj_en low. The sequencer first waits
for the reference to qualify (the watchdog sees it and 4 more REFB rises pass), then runs band
search, then enters RUN, raises inj_en one REFB cycle later and lets the accumulator count.

The edge that enters RUN loads the codes of the start: band search's start code, or with band
search skipped the enabled overrides. They reach the line on the REFB fall after that edge, with
the band's fall-edge register and the accumulator's output register, and inj_en rises on the next
REFB rise. div8sel re-phases its count on the first REFB rise that it samples after the enable,
which can be the very rise that raised inj_en, and its first window expects the ring to have run
eight periods at the codes of the start since then. So the codes are on the line half a reference
period before any rise that div8sel can take as its first. With inj_en raised on the edge that
loaded the codes, the ring ran the code before the start (the reset code or band search's last
trial) for the first half period of the count, and where that code was slower the first window's
reference came inside LOUT's high phase and cut LIN's low half period (doc/design_failures.rst,
Enable cut a pulse before the codes reached the line). The accumulator holds the loaded code until
it has seen div8sel's injecting flag.

Band search is a binary search over the 16 bands with every trial at fine 0, the fastest code. It
keeps the slowest band whose fastest code still beats the target of 8 ring cycles a reference
cycle, so the target always lies inside that band's fine span. The search then goes on through
the top two fine bits, and injection starts from the middle of the chosen quarter (for example
fine 384 when the quarter is 256 to 511). That is six trials in the normal case. A seventh runs
only at the ends of the range: band 0 is tried when no other band reached the target, and band 15
at fine 1023 when even that quarter was fast. If band 0 is too slow or band 15 at fine 1023 is too
fast, band_fail is set, injection stays off and the search stops.

From the counts it already takes, band search also works out the band step, the fine code of a
band at which the ring has the period of the next slower band's fine 0. The last band trial that
read fast counted the found band b at fine 0, the last that read slow counted band b + 1 at fine 0
(with no slow trial, b is 15 and the fast trial before the last counted band 14), and trial 5
counts band b at fine 512. The step is 512 (c(b, 0) - c(b + 1, 0)) / (c(b, 0) - c(b, 512)) LSB,
taken by restoring division one quotient bit a REFB cycle during trial 6, with the fine curve taken
as straight and neighbouring bands' spans as equal. A band steps by about a third of its span on
this line (in CI run AG's delay-line bench at tt, ss and ff, 0 and 105 C, schematic, each band's
slower neighbour has its fine 0 at 28 to 37% of the band's span from its fast end), so the step is
about 290 to 380 LSB (estimate); in the logic bench on commit 24c5737 band search found 325 to 354
LSB (model). A step outside 64 to 959 LSB,
bands that hardly differ or hardly overlap, is not valid, and a rail then stays a loss of lock.

Each trial sets its codes, waits two REFB cycles for the ring and five for the position pipeline,
and then counts ring cycles over 32 reference cycles, so one trial takes 37 REFB cycles and one
count is 0.4%. A trial reaches the target when it counts more than 257 cycles. The spare count
keeps a band whose fastest code only just reaches the target from being chosen, because the
one-count error of a trial could then start injection beyond the fast rail.

Counting ring cycles
--------------------

The ring position is 8 times a DIV8 count plus the phase inside the DIV8 period, which is decoded
from div8sel's Johnson state cnt (DIV8 is cnt[3], so it rises entering phase 4 and falls entering
phase 0). The DIV8 count is kept twice. One counter increments on DIV8's rising edge, and a second
register copies it on the falling edge. REFB samples both counts and cnt through two flip-flops.
Phases 2 to 5 take the falling-edge copy, and phases 6, 7, 0 and 1 take the rising-edge count
(less one in phases 6 and 7). The count that is read has then been stable for at least two ring
cycles, so a DIV8 edge that races REFB cannot make the position wrong by eight. Because the
falling-edge register copies the rising-edge count, both give the same position whatever DIV8 phase
reset was released at.

Injection and the accumulator
-----------------------------

inj_en goes to div8sel, which synchronises it into the ring domain, re-phases its count from the
first REFB rise it samples, and returns ``injecting`` once its windows act. We bring injecting
through two REFB flip-flops, and bb_acc is held until it is high, so decisions made before the
first window, and the decision of the restart edge itself, never reach the code whatever ring
phase the enable met.

bb_acc starts acquisition with steps of 16 LSB (the acquisition step field of the control
register) and halves the step at each change of sign down to 1 LSB. The next change of sign at
1 LSB starts tracking, which steps 2^-K LSB a decision (K of 4 or more, a smaller K is taken as 4)
from the fraction at one half. A step that would reach a rail is cut to the largest power of two
that stays off it, so only a 1 LSB step can reach a rail, and a lock code a few LSB from a rail is
not taken for one beyond it.

Tracking alone moves the code by at most a few LSB in the run that the loss rule allows, while a
lasting supply step of 2 mV moves the lock code by 19 to 40 LSB (model bench by hand at tt, ss
and ff on commit 785627b, model), since the ring period moves 0.23 to 0.28% a mV there. So a run of 2^(K+1) + 4 decisions of one sign in
tracking (36 at K = 4) starts re-acquisition from the code held. Tracking's own start never needs
that run, since acquisition leaves the code within about 2 LSB of lock. Re-acquisition steps 1 LSB
a decision and doubles the step every four decisions up to 16 LSB while the sign holds, then halves
it at each change of sign as acquisition does, and tracking takes over again at the change of sign
at 1 LSB. For example, in the loop bench's supply run at tt and 400 MHz (commit 785627b,
schematic) a 2 mV fall left the ring 12.1 ps late at the detector, re-acquisition started 36
reference cycles later, and the phase error was back inside 1 ps 69 cycles after the step. The tracking flag is low while re-acquisition runs. Raising acquire force restarts acquisition at the first step, and
tracking restarts one edge after it falls. ``early`` is captured on REFB's falling edge and the code reaches the line on
the falling edge one cycle later, two reference cycles after the decision. The band reaches the line
on the same falling edge, through its own register, so a band change and its fine code meet the
ring together, half a reference period away from the injected edge. While ``hold`` is high
the accumulator, its fraction and its tracking state stay as they are.

Lock
----

lock_det flags lock after 64 REFB cycles in which the fine code stays inside a 4-LSB window (at
most 3 LSB between the lowest and highest code). Once locked, slow drift and re-acquisition move
the code without dropping lock. Lock is lost after more than 2^(K+2) + 4 decisions of one sign (68
at K = 4), by which re-acquisition has moved the code about 316 LSB by its step rule (not a run).

A fine rail while the accumulator counts changes the band. At fine 0 of band b the band moves to
b - 1 with the band step as its fine code, and at fine 1023 to b + 1 with 1023 less the step, so
the ring keeps about the period it had. The accumulator takes that code in place of the decision
due at that edge and re-acquires from it as after a long run (1 LSB steps doubling every four
decisions), which takes up the step's error, and lock_det starts its run length and its window
again and keeps the lock flag. From 0 to 105 C a band's period at a fixed code moves by 0.32
(band 0) to 1.21 (band 15) of its fine span (the delay-line bench's band-end periods of CI run AG and hand run AH against the spans of the model tables of commit ee34778, schematic), so a drift in lock changes band once or more where it needs to, and band search does
not run again.

Only a rail that no band change can leave is a loss: fine 0 of band 0, fine 1023 of band 15, or any
rail with no valid band step (band search skipped since reset, or bands that hardly overlap). Both
kinds of loss rerun band search. A rail that comes after one rail-caused rerun sets band_fail
instead, unless lock has been qualified since that rerun: the credit for a rerun comes back with
lock. No logic case reaches that return now: a line whose bands overlap enough for band search to
find the next band at the rail's instant gives a valid band step, so its rails change band. With band search skipped, such a rail only clears locked, and a loss by the run-length rule restarts injection with the
codes held (inj_en low for the 4-edge qualification), so div8sel re-phases its count on the
reference. We added that restart because a reference stopped low for 6 to 8 DIV8 periods, too short
for the watchdog, lets the windows expire and stretch the ring, and the count then sits a few ring
cycles off the reference with nothing to re-phase it.

Reference loss
--------------

The watchdog counts REFB rises in a 3-bit Gray code and brings it into DIV8 through two
flip-flops. When the sampled count has not changed for 9 DIV8 periods it raises its flag, which
is 12 to 13 DIV8 periods after the last REFB rise. A single toggle is not enough here. In band
search DIV8 can run at half the reference rate, and a toggle sampled that way never changes.

The flag sets ref_lost at once through two REFB flip-flops with an asynchronous set, and ref_lost
clears inj_en, the injecting flip-flops and lock_det asynchronously, because a stopped REFB cannot
clock them down. These are the only asynchronous clears it drives. The sequencer and the
accumulator's hold take ref_lost through two more REFB flip-flops (reset high), so a reference
that returns just as the watchdog fires meets a settled value there and cannot leave seq in a
wrong state or the accumulator with a partial carry. Until those flip-flops see the loss, the
cleared injecting flag holds the accumulator. ref_lost falls two REFB rises after the watchdog has
seen the reference again, the synchronised copy two rises later, and the sequencer then waits for
4 more rises. If the loss came while injection was on, it
raises inj_en again with the codes held, so the first code after the return is the code at the
loss. If the loss came before or during band search, or after band_fail, band search starts again,
and injection stays off until a search succeeds. The watchdog flag leaves reset high, so a cold
start is qualified exactly like a return.

Registers
---------

The register port is synchronous to REFB. A write takes effect on the REFB rise with ``reg_we``
high. ``reg_rdata`` is a plain multiplexer of ``reg_addr``, so reading has no side effect.

.. list-table::
   :header-rows: 1
   :widths: 8 18 10 64

   * - Address
     - Name
     - Access
     - Contents (reset value)
   * - 0
     - control
     - read, write
     - bit 0 run (1), bit 1 band search skip (0), bit 2 acquire force (0), bits 5 to 3 K (4),
       bits 7 to 6 acquisition step S, a first step of 4^S LSB (2)
   * - 1
     - band override
     - read, write
     - bits 3 to 0 band (8), bit 7 enable (0)
   * - 2
     - fine override low
     - read, write
     - fine bits 7 to 0 (0)
   * - 3
     - fine override high
     - read, write
     - bits 1 to 0 fine bits 9 and 8 (2), bit 7 enable (0)
   * - 4
     - status
     - read
     - bit 0 locked, bit 1 band_fail, bit 2 ref_lost, bit 3 inj_en, bits 7 to 4 band
   * - 5
     - count low
     - read
     - bits 7 to 0 of the last band-search count, in ring cycles over 32 reference cycles
   * - 6
     - count high
     - read
     - bits 3 to 0 hold bits 11 to 8 of the last count
   * - 7
     - code
     - read
     - fine bits 9 to 2

The overrides act at one moment only, the start from IDLE with band search skipped, which loads
band search's codes and the accumulator's preset on the REFB rise that enters RUN, a REFB cycle
before inj_en rises. The
band step is not readable through the port. The status register's band is the band on the line.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Start
     - Codes
   * - run rising with band search skip set (IDLE to RUN)
     - each enabled override, else the codes band search holds (the reset codes after reset)
   * - run rising with band search skip clear
     - band search's result; the overrides are not read
   * - reference return after a loss while injecting, skip set or clear
     - the codes at the loss; the overrides are not read
   * - reference return after a loss before or during band search, or after band_fail
     - band search again, or with skip set, IDLE and then the enable above
   * - lost lock with skip set
     - the codes at the loss; the overrides are not read

A write while locked therefore changes nothing until run is cleared and set again. The reset
value of run is the ``AUTO_START`` parameter, 1 by default, so the loop starts by itself after
reset.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Port
     - Dir
     - Width
     - Meaning
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - refb
     - in
     - 1
     - buffered reference, the main clock
   * - div8
     - in
     - 1
     - ring divided by 8, clock of the band-search counts and the watchdog
   * - cnt
     - in
     - 4
     - div8sel's Johnson state
   * - early
     - in
     - 1
     - detector decision, FB high at REFB's rising edge
   * - injecting
     - in
     - 1
     - div8sel's windows act
   * - reg_addr, reg_wdata, reg_we
     - in
     - 3, 8, 1
     - register write port
   * - reg_rdata
     - out
     - 8
     - register read data
   * - band, fine
     - out
     - 4, 10
     - delay-line codes, both changing on REFB's falling edge
   * - inj_en
     - out
     - 1
     - injection enable to div8sel
   * - locked, band_fail, ref_lost
     - out
     - 1 each
     - status

The parameters ``RESET_BAND`` and ``RESET_FINE`` set the codes in reset. ``benches/loop_top.sv``
sets them, and ``AUTO_START`` to 0, for the transistor loop, then writes both overrides, band search
skip and K after reset, and writes control on every REFB rise so that run follows the bench's
enable and acquire force its acquire input. inj_en then rises about eleven REFB cycles after reset
at the earliest, because the reference is qualified first.

Verification
------------

``python3 tb/logic.py`` (bench ``logic``) builds mdll_ctrl in Icarus and closes its loops around
the edge-by-edge plant of ``model/``, one plant event per cocotb step. It prints ``failures`` and
``tests``. ``tests/test_mdll_ctrl.py`` runs Yosys synth on mdll_ctrl and fails on a latch, a net
with two drivers or an error, and runs the reset case alone.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - What must hold
   * - reset_leaves_no_unknown_output
     - no X or Z on any output, with reset asserted while REFB and DIV8 run, while either is
       stopped and while both are, and after each release
   * - enable_phase_sweep
     - at 300 MHz with the codes 100 LSB slow and the ring phase at enable stepped over a ring
       period in 20 ps steps, lock within 2 us of enable every time
   * - reference_stop_clears_within_13_div8
     - REFB stopped low and stopped high for 1 us, inj_en and locked fall within 13 DIV8
       periods, and lock returns within 1 us of the return
   * - no_reference_after_reset
     - with no reference for 1 us after reset nothing starts, then band search runs before
       injection and lock comes within 2 us
   * - reference_stop_in_second_trial
     - a stop during the second band trial restarts band search from its first trial before
       injection
   * - out_of_range_reference
     - at 100 and 800 MHz band_fail is set with inj_en never high, also through a 1 us stop
       and a new search after it
   * - code_held_through_loss
     - after a 1 us loss in lock the code at re-enable equals the code at the loss
   * - band_step_sweep_ten_percent_overlap
     - tables scaled to a 10% overlap and the reference stepped across a band step in 0.5%
       steps, every point that some band reaches locks within 2 us in a band whose fine span holds
       its lock code, with band_fail low; band_fail is accepted only where no band reaches it
   * - drift_keeps_lock
     - the lock point between two codes and then a slow drift of about 10 LSB, with no drop of
       lock
   * - restart_decision_discarded
     - every decision up to and including the restart edge's forced to ``early``, and none of
       them moves the code
   * - override_while_locked_then_loss
     - overrides written in lock (band search skip clear and set), then REFB stopped for 1 us:
       band, fine and lock stay until the stop, the codes at the re-enable equal the codes at the
       loss, the loop relocks in the same band, and the overrides load only when run is cleared
       and set again with band search skipped
   * - search_through_top_fine_bits
     - the start code after band search lies within 128 LSB of the lock code
   * - div8_rollover_as_refb_samples
     - with DIV8 40 ps behind cnt and REFB walking 5 ps a cycle across the ring phase, every
       sampled ring position is 8 or 9 cycles after the one before
   * - cold_lock_300_to_400_mhz
     - cold lock within 2 us from 300 to 400 MHz in 2.5 MHz steps
   * - second_rail_sets_band_fail
     - with the fine spans cut to 0.7 band steps and the reference in a gap between bands, the
       first rail reruns band search and the second sets band_fail with injection off
   * - frequency_steps_in_lock
     - at 350 MHz a reference period 3% longer is followed in lock by re-acquisition, and a period
       2% shorter takes the lock code (fine 37 with the tt tables) to the fast rail, where the band
       moves one faster: in both no drop of lock, no new search, the phase error back inside 1 ps
       and no CKOUT half-period under 40% of the nominal
   * - large_frequency_steps_drop_lock
     - a reference stepped from 400 to 300 MHz, and one 7% shorter at 350 MHz: lock drops, band
       search runs again and lock returns within 2 us of the step. A listed miss: ``tb/logic.py``
       prints it and does not count it, and would count it as a failure if it passed
   * - supply_steps_followed_in_lock
     - lasting vdd steps of -0.5, -1, -2, -5, -10, +1 and +5 mV reached in 1 ns in lock at 300 and
       400 MHz: no drop of lock, no new search, the phase error back inside 1 ps (8 compares in
       a row) and no CKOUT half-period under 40% of the nominal
   * - cold_lock_far_ends_every_corner
     - at 300 MHz with the tables of tt, ss and ff, the ring's delays scaled (by at most 4%) so
       that band search leaves the lock code as far above and as far below its start code as it
       can, lock within 2 us; the scale is found by a sweep in 0.5% steps refined to 0.1%
   * - return_across_watchdog_firing
     - REFB stopped low and high for 16 down to 6 DIV8 periods, so it returns after, as and
       before the watchdog fires: seq only in its legal states, the code within 1 LSB of the code
       at the stop until 16 periods after the return, and lock again within 1 us of the return
   * - rail_band_changes_through_drift_and_back
     - with a 10% overlap, a slow drift takes the code to band 7's fast rail and the band moves to
       6, the reference holds for 4 us, then drifts back to band 6's slow rail and the band moves
       back to 7: one search, lock flagged once and never dropped, no CKOUT half-period under 40%
       of the nominal, locked inside 1 ps at the end, band_fail low
   * - band_step_from_counts
     - at the tables of tt, ss and ff and 300, 350 and 400 MHz, band search's band step is valid
       and within 15% of the tables' own
   * - codes_on_the_line_before_the_enable
     - inj_en rises on a REFB rise, and band and fine hold the codes of the start from the REFB
       fall before that rise until a REFB period after it: a host start from IDLE with both
       overrides at 400 MHz, a start after band search at 300 MHz, and the restart after a
       reference stop in lock

The plant reads the model bench's delay tables at tt (``model/tables_tt.json``), and the far-end
case also those at ss and ff (``model/tables_ss.json``, ``model/tables_ff.json``), all three
written by ``model/make_tables.py`` from model bench runs by hand on commit ee34778
(``signoff sim signoff/mdll.toml model --corner tt``, ``ss`` and ``ff``), which carry the ring's
supply slopes for the supply case. ``tb/plants.py``
falls back on uniform stand-in tables when that file is absent, or takes the file that
``LOGIC_TABLES`` names, and the bench prints which tables it used. The 40 ps lag of DIV8 behind cnt
stands for the count flip-flops' clock-to-output time. Without it the RTL counts update in zero
time and a wrong choice of count would not show.

Results
-------

``python3 tb/logic.py``, the logic bench's command, by hand on commit 4c93c2a ran the 23 cases in
159 s of cocotb's wall time on a machine shared with loop and model bench runs, with the tables of
commit ee34778: 22 passed and the listed miss
``large_frequency_steps_drop_lock`` failed, as it did on the RTL of commit 385b9fc (logic bench by
hand) and in CI run AG (commit 2772a86), and is the only case that does. These are model figures, from the RTL
against the edge-by-edge plant.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - slowest cold lock, 300 to 400 MHz in 2.5 MHz steps
     - 1.16 us
   * - slowest cold lock at 300 MHz, lock code at a far end of band search's residual, tables of
       tt, ss and ff
     - 1.171 us (ss, 155 LSB above the start code), enable at 0.824 us
   * - lock after enable, 300 MHz, codes 100 LSB slow, every enable phase
     - 0.323 to 0.327 us
   * - relock after a stop of 10 to 16 DIV8 periods, 350 MHz
     - 0.22 to 0.23 us
   * - stops of 6 to 9 DIV8 periods, too short for the watchdog, 350 MHz, band search skipped
     - lock held
   * - phase error back inside 1 ps after a vdd step of -10 to +5 mV in lock, 300 and 400 MHz
     - 128 to 304 ns, with CKOUT half-periods of at least 60.3%
   * - 3% longer reference period in lock, 350 MHz
     - followed in lock, back inside 1 ps after 260 ns, CKOUT half-periods of at least 95.4%
   * - 2% shorter reference period with the lock code at fine 37, 350 MHz
     - followed in lock through a change from band 8 to 7, back inside 1 ps after 284 ns, CKOUT
       half-periods of at least 69.8%
   * - band changes through a drift to band 7's fast rail and back to band 6's slow rail, 10%
       overlap
     - bands 6 and 7 at 14.09 and 29.59 us, band step 896 LSB, lock held, CKOUT half-periods of
       at least 91.2%
   * - band step against the tables' own, tt, ss and ff at 300, 350 and 400 MHz
     - 325 to 354 LSB, 1% below to 11% above
   * - codes of the start against inj_en's rise: host start from IDLE at 400 MHz, start after
       band search at 300 MHz, restart after a reference stop at 330 MHz
     - on the line from the REFB fall before the rise (host start and search start) or held
       through the stop, none moved within a period after it; on the RTL of commit be028c2 the
       host start's band and fine and the search start's fine came a half period after the rise
       (``--case codes_on_the_line_before_the_enable --rtl`` with that commit's rtl/, fails)

With the RTL of commit 385b9fc and the same tables, 18 of the 20 cases passed. Every supply step
and the 3% step dropped lock and reran band search, and the stops of 7 and 6 DIV8 periods low
lost lock and relocked 0.52 and 0.57 us after the return, through the restart with the codes held.
The planted fault ``tests/faults/watchdog_async_clear.patch``, applied to a copy of commit
ea872e7, failed reference_stop_clears_within_13_div8 and override_while_locked_then_loss. The
transistor loop ran the RTL of commit ea872e7 through d_cosim at tt, ss and ff by hand, and every
loop row was met (schematic). On commit 785627b the loop bench at tt met every loop row with the
figures of run Y, but for half_period_injection, which now also takes the supply run's
half-periods (93.32%), and its supply run held lock through the -2 mV step (README).
