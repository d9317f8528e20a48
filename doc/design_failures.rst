Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that the design carries.
Figures are schematic unless marked model. Run E is the full sign-off run of commit 52a567b.
Figures without a run name come from runs of the named bench by hand (``signoff sim`` at the
corner given), on the circuit before and after the fix, and were not repeated later.

Delay line
----------

Non-monotonic fine code at the major carry
   The first line had a code driver in every stage, one fin for up to 128 load fins. The dl bench
   at tt read -3.4 ps of period for the step from code 511 to 512. Cause: a weak driver lets its
   net follow ``out`` through the channel charge of its load fins, so the upper bits counted for
   less than their weight. Fix: one driver per code bit (finedrv) with one fin for every eight
   load fins, its net shared by the four stages. The step at the carry is now about one LSB.

Operating point of the ring does not converge
   With a band unit off, the node between its series switch and its gate capacitor floated, and
   ngspice reported a singular matrix and no operating point. Fix: a pmos in every band unit
   parks an off unit at vdd, sized one fin a unit so the node settles within about 40 ps of a
   band change. A band change used to move the period for over a nanosecond.

Slow FB edge at the upper bands
   With a single 6-fin inverter as the tap, FB's 10-90% edge reached 23 ps at band 15 at tt,
   against 15 ps for fb_edge, because LOUT's own edge is slow there. Fix: fbtap is a tapered chain
   of three inverters (2, 4 and 8 fins), which gives about 5.5 ps. The two extra gates cost
   highest frequency, so the fixed load on each stage went from 80 to 40 fins.

Fine loads on two stages moved the duty cycle
   The plan's nmos-type and pmos-type fine halves on neighbouring stages slow the same ring edge.
   Fix: every fine load is of one type and each code bit of weight 4 or more puts a quarter of its
   fins on each stage, so stages in opposite phase carry the same fins within one. The type was
   nmos until commit 7c7e980 and is now pmos (Duty at ss under 47%).

Glitch crossing after a code step
   With the settle counted in ring edges, a code step that met a ring node at mid-swing added a
   crossing, so the cycle of the step fell inside the measurement. A trial of the split dl bench
   at tt and 105 C read LSBs of 0.28 and 0.30 ps for bands 5 and 6 (code 512 to 1022 before the
   pair), against 0.066 ps. Fix: each slot's settle is timed in expected periods from its code
   step, and a slot with too few edges after it fails the bench.

Top band too slow with doubled wire loads
   With kw = 2 at ss, band 0 at fine 0 ran at 3.174 GHz in a hand run of the loop bench on commit
   42dc198, and in ``make wires`` on commit 9c5b74f range_high read 3.1928 GHz at ss and 105 C
   against 3.2. The 12-fin stage drivers carried about 500 fins of band, fine and fixed load.
   Fix (commit 7c7e980): 14-fin drivers, each type seven 2-fin devices. In dl bench runs by hand
   on commit 06caf74, band 0 at fine 0 reads 3.4726 GHz at ss, 105 C and kw = 2, and band 15 at
   fine 1023 reads 2.1682 GHz at ff, 0 C and kw = 1, with every dl row met at tt, ss and ff at
   both kw (commit 7c7e980). The smallest LSB at the major carry is about half an LSB at 0 C
   (0.0317 ps at tt, band 11), and the code stays monotonic.

FB edge read off the start-up rise
   With the 14-fin drivers the first FB rise from the deck's initial condition read 10.881 ps at
   ss, 105 C and kw = 2, against at most 7.18 ps for every edge at a code. That rise belongs to no
   code. Fix (commit 7c7e980): the dl bench times FB edges from the first slot's window on.

Dither read high after the carry with one period a slot
   The shorter dl bench of commit 2592c02 (one period a slot, a settle sized to the code step)
   gave a quarter period of settle to every one-bit step, and the step from 511 to 512 was taken
   as one. At ff and 0 C the dither read 0.702 ps against run N's 0.602, from band 4 at 511,
   because the carry toggles all ten fine bits and the nodes measured first after it were still
   up to 0.08 ps long. Fix (commit 6edb97f): the settle follows the number of bits that the step
   toggles, and every multi-bit fine step in an LSB band waits 0.75 of a period. ff read 0.583 and
   0.564 ps at 0 and 105 C.

Select window and divider
-------------------------

Window open too early at ff
   Still open. The select window opens about 0.4 of a ring period before the expected FB edge,
   not a quarter. In the sel bench at ff a reference a quarter ring period early is then
   admitted and leaves a LIN low pulse of 47.6 to 48.7% of the half period (run E), which the
   line narrows. At 0 C the FB pulse that comes out is 26 ps long and does not close the window;
   at 105 C the line at band 5 swallows the pulse. Either way the ring holds with LIN high until
   REFB falls, and the next window at that offset is refused, so select_margin has no figure at
   ff (the windows that opened gave at least 22 ps). At tt and ss the same pulse passes. A
   window that gives 15 ps of select margin to a quarter-early edge must admit that edge, so the
   fix has to let the ring carry the pulse it leaves: line stages that pass a pulse of about 45%
   of the half period at the upper bands at ff, or a self-close path that also runs while LOUT
   is high, so that a swallowed edge costs one ring period and not half a reference period.

Select margin at ff, attempts at the window
   Two attempts were made on div8sel, each with a shortened sel schedule at ff (the sel bench's own
   circuit and measurement, with the enable and the offsets 0, -1/4, -1/4 and 0 only), and neither
   is in the design. In both, the reference a quarter period early leaves a LIN low pulse of about
   76 ps (49% of the half period) from FB's fall to REFB's rise, which does not depend on when the
   window opens. Attempt 1 opened the window later (a gate load of 8 and then 30 fins on its set
   node), which moved the opening from 0.39 to 0.30 of a ring period before the expected FB edge.
   At 105 C the opening margin went from 29.9 to 9.9 ps while the FB pulse stayed at 17 ps and the
   ring still stalled. Attempt 2 let the self-close timer run whenever the window is open. At
   105 C it forced the window shut 213 ps after REFB rose, with FB low, for -93.5 ps of margin, and
   the next early window was still refused because the lost ring edge left the count out of step.
   The only time both mux inputs are high is the FB pulse, so 15 ps on each side needs an FB pulse
   of about 45 to 50 ps, and no window timing can give that. The fix belongs in the line (stages
   that carry a 49% pulse at the upper bands at ff), which has not been tried.

Select bench at ff and 0 C stops on refbuf
   Still open, and the collapse is in the detector, not refbuf (see Collapses named on xref.mid1
   are the detector's tail, under Run time). In run H (commit 16f38e0) the sel bench at ff and 0 C stopped with "timestep too
   small" at 2 ps and again at 1.5 ps, the last on refbuf's inner node xref.mid1 at 82.7 ns, so
   the three select rows have no figure there. Without merged devices a hand run stopped at refin
   at 20.5 ns. It is the same collapse on the REFB edge as the loop's at ff. With 1 ps added as a
   third step (by hand on a copy of commit c16274d, ``signoff sim ... sel --corner ff --at temp=0``)
   the run went through and met all three rows: a margin of 20.06 ps, a shortest half period of
   99.3% and a longest of 216.3%, with 1896 CPU s and 32 minutes of wall time. sel is the last bench
   that CI starts, so the fallback was first left out until CI's time allowed it, and the main run
   at ff started at 1.5 ps, the step that both ff runs of run H ended on. At ff and 105 C run H gave
   a margin of 18.20 ps, where earlier runs refused a window, so the select margin is met at every
   corner where the run goes through. Since commit da2dbc0 the main run at ff and 0 C runs at 1 ps
   from the start; at ff and 105 C it stays at 1.5 ps. In run I (commit cee26a3) it met all three
   rows there (20.06 ps, 99.3%, 216.3%) with 1629 CPU s and 28.5 minutes of wall time, ending two
   minutes after the spine bench at ff. The cause on the REFB edge is still open.

Select bench off the locked corners: the ring below 3.2 GHz
   In ``make crossings`` on commit da2dbc0 the sel bench at ff, 105 C and 0.665 V kept ff's hot
   band (5), whose fastest code reached only 3.03 GHz there. Its earliest lock offset then gave a
   select margin of 11.5 ps against 15. Fix: the bench walks to the band that holds 3.2 GHz, as the
   loop bench does (commit cee26a3). Rerun there, it took band 4 at 3.2014 GHz and met every row
   (margin 24.35 ps). At the locked corners the chosen band already holds it (fine 253 to 597 in
   run H), so they run as before.

Select margin at ff with fast passives
   Still open. In ``make crossings`` on commit da2dbc0 the sel bench at ff with kr = kc = 1.15 gave
   a select margin of 14.94 ps at 105 C against 15 (21.42 ps at 0 C). It is the same cause as at
   the locked ff corner, where run H gave 18.20 ps: the window's open delay is a fixed gate delay,
   so at ff it opens early in the ring period, and slower wires take a little more of the margin.
   No attempt was made at this crossing; it is listed in signoff/pending.

Injecting flag for the logic
   The logic counts decisions only once div8sel's windows act. div8sel's ``injecting`` output comes
   from a small static latch on ``en`` and ``sel``, set by the first window after the enable and
   cleared when ``en`` falls. It adds no load on LOUT. The div bench checks that it rises once,
   after the first window, and prints the delay (5.40 to 5.42 ns at tt and ff).

Window lost at ff after a quarter-early edge
   Still open. With the 14-fin line and its pmos-type fine loads the sel bench at ff loses the
   second lock window at the earliest offset, a reference a quarter ring period early, at 0 and
   105 C (windows_missing = 1), so select_margin has no figure there. Attempt 1 of the duty repair
   (commit 9c51163) and attempt 2 (commit 814f320, band 7, fine 773 at 0 C) lost it, and so did
   the bench at the bands that band search picks (commit 46ea333: band 9,
   fine 140 at 0 C and band 7, fine 156 at 105 C). The early REFB edge cuts LIN's low half period
   to 78 ps, half its nominal length. The line narrows that pulse to nothing at LOUT, no ring edge
   closes the window, LIN follows REFB for 1.2 ns and the count slips a cycle. In ``make
   crossings`` on commit b02160d the window was lost the same way at ff with kr = kc = 1.15. In
   ``make wires`` on that commit every window at ff opened (band 8, fine 311 at 0 C and band 7,
   fine 4 at 105 C), and the earliest offset gave 14.61 ps at 105 C against 15.

   A hand deck of the line alone at ff and 0 C (schematic; nandmux driving dline with its tap,
   the detector's tap, div8sel and the spine as loads, band 9, fine 140, a low pulse on LIN after
   eight cycles at 3.2 GHz; the deck was not committed) shows the limit. A LIN pulse of 80 ps reaches LOUT as 61 ps and one of
   76 ps as 15 ps, below FB's threshold. The 12-fin line of commit 2450b5f at its own code for
   3.2 GHz (band 6, fine 479) carries 76 ps as 41 ps and loses 70 ps. Stages 1 and 3 narrow the
   pulse more than stages 2 and 4 widen it, because every load on a stage (fixed, band and now
   fine) is a pmos gate that acts while the output is low. The 12-fin line held the window with
   about 4 ps to spare, and the new line misses it by about 2 ps.

   Both lines lose a LIN half period of under about 47% of nominal at ff, where
   select_half_period allows 40%, so the stage itself must carry shorter pulses. That needs loads
   that act on both levels or more, lighter stages, which changes every line figure and is left
   for a later repair.

Model against the transistors at ss with doubled wire loads
   Still open. In ``make wires`` on commit b02160d (schematic against the model) the loop at ss
   with kw = 2 met every row but model_match (23.585% against 20). The transistors settled at fine 311 to 312, where the
   free-running estimate put them (310.7), but the model settled at 305 with 1.2 ps of static
   error, and after the frequency step the transistors swung to -5.4 ps where the model swung to
   -2.7 ps. At tt and ff with kw = 2 the same comparison gave 2.512 and 7.42%. The model's static
   offset and its acquisition slope at this corner must be traced to the fitted tables before the
   locked corners can carry kw = 2.

Loop and divider benches in run U
   Run U (``CI=true .ci/run`` on a fresh clone of commit ed4586c, the 14-fin line with the duty
   repair) ended SIGNOFF ERROR after 53.4 minutes and 21288 s of CPU. Every dl, spine, mux, bbpd
   and model row and the loop at ss were met, but three bench runs stopped. The sel window at ff
   is the note above. The other two are mended.

   - The loop's step run at tt was not tracking one cycle before the phase step at cycle 24, and
     at ff the lock run's locked window held 31 cycles where 32 are needed. The preset bands were
     still those of the 12-fin line, so at tt the loop locked at fine 933 of 1023. The bench now
     presets the band that band search picks (band 5 at tt, 1 at ss, 9 at ff, and band 5 at ss for
     300 MHz) and prints band search's band from its own fit as search_band. The step run still
     started 3 to 4 LSB under the settled code (ff by hand on commit 46ea333: estimate 141.0,
     settled 144 to 145, tracking at cycle 25), as it did at ff in run V with one cycle to spare.
     The step run now waits three more cycles before its phase step (61 in all) and the lock run
     two (82) (commit 4a5fa2f).
   - The divider bench's down run at ff and 0 C stopped with "timestep too small" on ck at
     234.86 ns, the first ck edge of the 1.1 GHz step, at 12 ps and again at 8 ps. In a hand run
     of the same deck Newton failed there at every step size and with 60 iterations a point. Gear
     ran through, with every edge within 0.5 ps of the trapezoidal run, so the stall is numerical.
     A damped trapezoidal rule (xmu = 0.45) only moved the stalls. The cause was not found. The
     down run now falls back to gear at 8 ps after both trapezoidal steps (commit 0b25590). At ff
     and 0 C that gave 0.9 to 7.5 GHz (both bounds) for 770.82 CPU s, with three down attempts
     taking 509.25 s (hand run of the div bench, schematic, machine shared).

Divider bench stopped on its clock input
   In the full sign-off run of commit ba51000 the div bench stopped with "timestep too small" on
   its clock input at five of its six corner and temperature runs, so the divider rows had no
   figure. The supply ramped over 100 ps while the clock driver's input started high, the step
   could grow to a fortieth of the clock period (31 ps at the slow end), and a live mux and
   detector ran on a copied FB. Fix: the supply and the clock driver's input ramp up together over
   300 ps, the step is held to 8 ps at most, and the mux loads SEL and SELB with its data inputs
   tied low, with no detector.
   In run E it works from 0.9 to 5.8 GHz, the ends of its sweep, at every corner and temperature.

Divider shown only to the top of its sweep
   The div bench swept up to 5.8 GHz and gave the top of its sweep as fmax, but band trials run
   at the fastest fine code, where the ring reaches 6.0 GHz at ff and 0 C, and about 6.5 GHz
   with 14-fin stage drivers. Fix (commit 5ce7a05): the up sweep goes to 7.5 GHz, fmax is the
   last good step before the first failure, and a sweep with no failure prints fmax_bound = 1,
   so its fmax is a lower bound. The clock now comes from the line's own stage (sci_stage at
   band 0, fine 0) with LOUT's other loads, both FB taps' first stages and the spine's tap
   buffer. The divider passed every step at every corner; a hand sweep at ff and 0 C passed
   every step up to 12 GHz. The bench takes about 60% more CPU, 315 to 422 s a run against 195
   to 266 s (hand runs at tt, ss and ff, machine shared), a third of it for the added cycles and
   the rest for the stage as clock source.

Divider bench on the line's stage stalled on its clock
   With ck from sci_stage, the 12 ps down run stopped with "timestep too small" at 0.26 ns, in
   the supply ramp, with singular-matrix warnings on the stage's parked band-unit nodes (hand
   run, ff, 0 C). Fix: a supply ramp with a corner every 10 ps. The taps and spine loads as bare
   gate capacitors stalled at 12 and 8 ps, and a smooth clock source at 8 ps, so they stay
   inverters into their second stages, fed by a PWL clock.

Divider bench stalls at longer steps
   In hand runs of the div bench (commit c909172, tt and ff at 0 C), steps of 8 ps and more, or a
   charge tolerance looser than 0.1 fC, made ngspice stop with "timestep too small" at the counter's
   node xdiv.xcount0.b, and 16 and 24 ps stopped at a select fall in the 0.9 GHz step. The bench
   takes 8 ps going up and 12 ps going down and falls back to the earlier 5.7 and 8 ps on a stall,
   which it did once (ff, 0 C, 8 ps). The deck starts from 0 V, so the counter's nodes sit near
   mid-rail until the reference presets them, and DIV8's first edges up to about 6 ns depend on the
   step. Judging starts one DIV8 period after the preset, so no figure depends on them.

Select bench over its CPU budget
   The sel bench takes 434 to 770 CPU s a run in run P against 180. Its enable sweep needs 32
   enables, each about 12.5 ring periods, so a run simulates 182 ns. In hand runs at tt and 0 C and
   at ff and 0 C (commit 7f1122a), steps of 3 ps collapsed in one part and moved the free-running
   period by 0.28 ps in the other, 4 to 8 ps collapsed on refbuf's mid1 after trap ringing on refin
   and mid1, gear took more points, and ff at 0 C collapsed at 1.5 ps. The part ends two ring
   periods after its last stretch, which saves 2% of the points. Still open (README, Run time).

First window after an enable with the ring off its lock code (filed cut not reproduced)
   Filed: at tt and 2.4 GHz, with band 11 and fine 128 (about 80 LSB slow of the lock code) enabled
   from IDLE, the first window let REFB in about 92 ps after LIN fell and cut CKOUT's half-period
   to 30%, or the line swallowed the pulse. By the count's rules the first window's reference
   comes no earlier than the ring's period error over eight cycles before LOUT falls, less the
   sampler's delay after LOUT's fall, and hand runs on commit 5eb077d (schematic, tt, decks not
   kept) found no more than that: the whole core with codes and en from sources at band 11 and
   fine 128, one enable a deck across a ring period by 10 ps and by 1 ps at the wrap, with en
   before the reference and 55 ps after it, with and without the IDLE code (band 8, fine 512)
   until en, and at the en race, gave the reference at most 15 ps before LOUT fell and CKOUT at
   least 74.4%; the loop bench's own deck with loop_top and mdll_ctrl through d_cosim, preset band
   11 and fine 128 at 300 MHz, the reference shifted by eighths of a ring period and by 0.5 to
   6 ps near the worst (37 runs), gave CKOUT at least 72.0%, the earliest reference about 59 ps
   before FB's rise in the second window after an expired first one. The cause of the filed
   figures was not found, and div8sel is unchanged. The loop bench now runs the enable sweep that
   the report asked for (README, loop bench), whose shortest CKOUT half-period goes into
   half_period_injection at tt, ss and ff. In run AF (CI on commit 4549203, schematic) the first
   window's reference came at most 38.0, 50.4 and 37.5 ps before LOUT fell at tt, ss and ff, with
   the ring 128 LSB slow, and CKOUT's shortest half-period was 74.31, 63.05 and 76.54%.

Spine output
------------

Spine noise run sized for 3.2 GHz
   The noise run's stop time came from the 3.2 GHz target, so a ring running slower gave 499 spine
   edges of the 500 needed and the bench failed. Fix: every run is sized in ring periods from a
   frequency measured before it, with 3% and one cycle to spare, and a run that still comes out
   short is taken again from its own measured frequency. The duty rows are now taken at 2.4 GHz
   as well as 3.2 GHz. At 2.4 GHz the nominal CKOUT duty of hand runs was within a few tenths of a
   percent of the 3.2 GHz figures, so no cell changed.

Jitter run below 200 steps a period
   The noise run of the spine bench took a fixed 3 ps maximum step, which is 104 steps a cycle at
   3.2 GHz, under the 200 that a jitter figure needs. Fix: the step is the measured period over
   200, and the run prints its steps a cycle (200.1 at tt and ss by hand on commit d07caf8). The
   added jitter moved by 0.006 ps at tt and 0.003 ps at ss.

Start-up pulse counted as the settling cycle
   From uic the ring can give a short pulse at LOUT before its first whole period. The spine
   bench counted its settling cycle from the first LOUT rise, so where that rise was the pulse the
   record began one cycle early. In hand runs of ``signoff sim signoff/mdll.toml spine --corner
   ff`` on commit 815e6f0 with the duty taken over eight cycles (schematic), seven of the 42 duty
   runs at ff (band 4, fine 1023) began with a LOUT period of 74 to 167 ps against 303 ps, and in
   three of them (seeds 11, 13 and 20) the first CKOUT cycle of the record read 23 to 27% duty;
   their means were 46.749, 45.281 and 45.788%, against 48.4 to 49.5% over the seven cycles after
   it. Run I's ff duty_low of 47.177% over 20 cycles matches seed 13's figures with that one
   cycle inside (23.16% and nineteen cycles near 48.45% give 47.18%); that run's waves are gone,
   so this was not checked further. One run at tt (band 2, fine 1023, seed 7) had a 93.5 ps first
   period with no effect on its duty. Fix: a LOUT period under 70% of the run's median is a
   start-up pulse, and the settling cycles are counted from the first rise that begins a whole
   period (a case in tests/test_spine_sizing.py). The same hand runs with the fix gave duty_low
   47.801, 46.959 and 48.173% and duty_high 52.492, 51.722 and 52.715% at tt, ss and ff. The
   other benches that time a free-running ring from uic (dl, sel, model, loop) were not searched
   for the same pulse.

Duty runs collapse at long steps
   Still open. Duty runs at 10 and 20 ps steps, and most at 5 ps at tt and ff, stop with
   "timestep too small", about half of them on a singular matrix at an inner node of a
   gate-capacitor load whose drain and source are tied (Nfix, Ncap, Nf, Ntrim, Nextc). Tied inputs,
   a held reference, xmu 0.4, gear, gmin 1e-10 and 1e-9 and no rshunt did not help. The duty runs
   take 5 ps and fall back to 3 and 2 ps, and they are the spine bench's largest cost.

Duty at ss under 47%
   Mended by attempt 2 (below), after one recorded attempt. The lowest duty at the spine output at ss is 46.966%
   (3.2 GHz target, band 0, fine 1023, mismatch seed 15) in runs G, H and I, against 47% for
   duty_low, and 46.959% for the same deck with the duty taken over eight cycles (hand run on
   commit 815e6f0 with the fix of "Start-up pulse counted as the settling cycle"). A hand run of
   that deck at ss on commit bd43e5f, probing every ring node and the spine (schematic, 20 seeds
   and nominal), found two causes, neither the one guessed before (LOUT's slower edges at fine
   1023 against outdrv's trip point):

   - The fine code moves the ring's own duty cycle. With no mismatch, LOUT's duty rose from
     49.43% at fine 0 to 50.84% at fine 1023 in band 0, while a band step moved it the other way
     (47.93% at band 6, fine 0). The nmos-type fine loads are large while a stage output is high,
     the fixed and band loads (pmos gate capacitors) while it is low, so the two bend the edges
     opposite ways and outdrv's trip point below mid-rail, which takes back the band's bend, adds
     to the fine code's: CKOUT read 49.50% at fine 0 and 48.32% at fine 1023.
   - The four stage drivers are single 12-fin devices, each with one threshold offset. With
     mismatch on the drivers alone, LOUT's duty moved by -1.3 to +1.2% over four seeds; on all
     the line's loads, by under 0.01%. The spine and its driver added -0.7 to +0.9% over 20 seeds.
     A later hand run of the spine bench (commit fde0735, tt) that left the mismatch off every
     device but those that set the duty moved the row's seed by 0.029%, so the line's loads count
     for more than those four seeds showed.

   Attempt 1 (commit 9c51163, taken back by the commit after it): every fine load a pmos gate
   capacitor on an active-high code net (finedrv two inverters a bit), the stage drivers four
   3-fin devices each, the spine repeaters four devices of 32 and 35 fins, and the receiver six
   and seven 2-fin devices. In the hand deck CKOUT read 49.18% at fine 0, 49.66% at fine 512 and
   49.75% at fine 1023 in band 0, and 49.71 to 50.02% over bands 1 to 6 at fine 0. With the
   drivers split, LOUT's duty moved by -0.5 to +1.0% over 20 seeds; with the spine split,
   mismatch on the segments alone moved CKOUT by -0.4 to +0.2%, on the receiver alone by -0.1 to
   +0.1% and on outdrv alone by -0.3 to 0% (six seeds each). Run K (``CI=true .ci/run`` on a
   fresh clone of 9c51163, stopped unfinished at about 80 minutes) gave a duty of 48.622 to
   51.281% at ss over all 84 runs, 49.931 to 51.877% over the first 66 runs at tt and 50.364 to
   52.138% over the first 33 at ff, so duty_low and duty_high were met where measured. The dl
   bench met every row at tt, ss and ff (dither up to 0.737 ps at ss, FB edge up to 7.7 ps), and
   the model bench every row at the three corners. It was taken back because it made CI too
   long: the seeded duty decks grew from about 460 to 545 devices, about half the duty runs at ff
   collapsed at 3 ps and were taken again at 2 ps, and in run K the spine bench at ff had done 33
   of its 84 duty runs after 75 minutes, where run I finished it in 73. Later hand runs of
   ``signoff sim`` on 9c51163 (one bench at one corner each) met every row of the mux, refbuf,
   bbpd and div benches at tt, ss and ff and of the sel bench at tt and ss, but at ff one lock
   window of the sel bench did not open at 0 C nor at 105 C (windows_missing = 1), so
   select_margin had no value there. The attempt therefore also needs that window mended before
   it can land.

   Attempt 2 (commits 7c7e980 and 06caf74): attempt 1's pmos-type fine loads with the 0.15 fF net
   on each inner finedrv net, the 14-fin stage drivers as seven 2-fin devices a type, attempt 1's
   split spine, and outdrv's first stage at 16:12 fins (eight and six 2-fin devices) in place of
   14:12, which moved nominal CKOUT at fine 1023 from 49.9 to 49.4% at ss and from 51.2 to 50.7%
   at ff. With every line load a pmos gate capacitor, the two fine ends at ss differ by 0.08
   points of nominal duty. The spine bench by hand on 06caf74 gave duty_low and duty_high of
   49.537 and 51.360% at tt, 48.487 and 50.562% at ss and 49.229 and 51.469% at ff with kw = 1,
   and 49.627 and 51.871%, 48.369 and 51.051%, 49.439 and 51.909% with kw = 2, so the stretch
   rows are met too. At 2.4 GHz with kw = 1 a script driving the bench's own code with the same
   seeds (not ``make duty-range``) gave 48.653 to 50.650% at ss and 49.512 to 51.128% at ff.

Duty runs collapsing at ff
   About half the seeded duty runs at ff collapsed at a 3 ps step at ``xmux.n_ref`` and were taken
   again at 2 ps (25 of 42 on commit d88abcf). The held mux inputs went through 1 kohm. Fix
   (commit 06caf74): they are tied to their sources, which left the duty within 0.03% on two ff
   decks and cut the retries to 9 of 42 at kw = 1 and none at kw = 2. The rest collapse on a
   singular matrix at the inner nodes of the gate-capacitor loads with tied drain and source. A
   1 fC charge tolerance cures that at 3 ps for about 13% more points, so it was left out, and
   5 ps steps still collapse at tt and ff.

Spine bench CPU grew with the split devices
   Still open. A seeded duty deck grew from 459 to 571 transistors and the CPU per time point by
   the same share (4.45 to 5.61 ms at tt), so the spine bench took 1044.90, 757.06 and 1318.84
   CPU s at tt, ss and ff with kw = 1 on commit 06caf74 (hand runs on a shared machine), against
   825.90 s at tt and 1189.73 s at ff on d88abcf. Tying the held inputs paid back part of it at ff.
   The lever left is what makes ``xmux.n_ref`` fail at 5 ps steps, about 30% of the bench's CPU
   at tt and ff.

Duty over the crossings
   Still open. In ``make crossings`` on commit da2dbc0 the spine bench gave a duty of 47.126 to
   53.381% at ss and 0 C, 46.043 to 52.203% at ff, 105 C and 0.665 V, 46.922 to 51.929% at ss with
   kr = kc = 0.85 and 47.577 to 52.836% at ff with kr = kc = 1.15, so duty_low or duty_high misses
   at three of the four. In run H the spread at one corner is 5.1 to 5.5% of the 6% window. The
   two fine-code ends that serve one frequency differ by 0.9 to 1.5% with no mismatch (at ss and
   3.2 GHz, 48.32% at band 0 fine 1023 against 49.68% at band 1 fine 0), and the mismatch seeds
   add -1.4 to +2.1%. The likely cause of the first part, not checked by a run, is that the slower
   LOUT edges at fine 1023 meet outdrv's trip point below mid-rail. Supply and temperature then
   move the centre. The hand runs of attempt 1 (see the entry before) found other causes: the fine
   code moves LOUT's own duty, and the single-device stage drivers carry most of the mismatch.
   Attempt 1 was not run at the crossings.

Duty offset of the ring
   LOUT's low phase is about 2% longer than its high phase at 3.2 GHz, and CKOUT read 52.1% at tt
   with an outdrv sized for a mid-rail trip point. Mismatch then took it to 53.3%, over the 53%
   of duty_high. Fix: outdrv's first stage is 14:12 fins (nmos to pmos), so its trip point sits
   below mid-rail and the LOUT-to-CKOUT delays take back the offset. In run E the nominal CKOUT
   duty is 50.7% at tt, and the mismatch seeds at both ends of the fine code stay within 47.3 to
   52.3% over the corners.

Spine edges paired wrongly at ff with doubled wire loads
   Still open. In ``make wires`` on commit 9c5b74f the model bench and the transistor loop
   stopped at ff with "CKOUT rises follow both LOUT edges". The model bench times the spine by
   pairing each LOUT edge with the first CKOUT edge after it, which holds only while the spine's
   delay is under half a ring period. Read from that run's ring deck: the ring's periods ran from
   173 to 536 ps, and the first CKOUT rise after a LOUT rise came 1 to 389 ps later, so at the
   fastest codes (half a period of 86 ps) the pairing takes an edge that the previous LOUT edge
   caused. Fix, not made: time the spine at codes whose half period is longer than its delay, or
   pair edges by count from a slow start.

Duty and spine jitter with doubled wire loads
   Still open. In ``make wires`` on commit 9c5b74f the spine bench gave duty_high 53.034% at tt
   and 53.099% at ff against 53, duty_low 46.765% at ss against 47, and spine_jitter up to 2.676
   ps at ss against 3 (doc/margins.rst). outdrv's trip point was tuned with kw = 1; the duty
   rows at kw = 2 wait for the mending of the duty spread at kw = 1 (Duty at ss under 47%).

Spine bench over its CPU budget
   The seeded duty runs covered one count of eight cycles against the specification's 20 settled
   cycles. They now cover three counts, which made them about 2.3 times as long, and the spine bench
   takes 726 to 1361 CPU s a run in run P against 180. The noise run drives the spine with the quiet
   run's LOUT in place of the ring and saves about 235 s a corner. In hand runs of the spine bench
   at tt (commit fde0735), mismatch only on the devices that set the duty saved nothing measurable
   and moved the tt row's seed by 0.029%, a 4 ps step raised the cycle-to-cycle scatter fivefold,
   and 5 and 10 ps collapsed. Still open (README, Run time).

Duty at ff drifting at 3 ps
   In a hand run of the spine bench at ff (commit fde0735), the duty run that sets duty_low (band 4,
   fine 1023, seed 15) drifted from 48.14 to 48.29% over its three counts at 3 ps and then collapsed
   at 6.57 ns. At 2 ps its counts agree within 0.005% (48.223%, also run P's figure). 22 of the 42
   ff duty runs fell back to 2 ps in that run, so a 3 ps run at ff that does not collapse may still
   be off by a few hundredths of a percent.

Simulation
----------

Period noise at the upper fine codes
   With a 2 ps maximum step, the same code measured in successive slots differed by up to 0.1 ps
   of period at fine codes near 1023, larger than the LSB. At 1.5 ps the full dl bench at ff, 0 C
   still read 0.127 ps for one LSB of band 10 and 1.01 ps of dither, where a run of bands 9 to 11
   alone read 0.068 ps. At 1 ps every LSB of those bands came out between 0.048 and 0.063 ps. The
   dl bench runs at 1 ps and falls back to 0.75 ps if the step collapses.

Time step collapses on static inputs
   A static input held through a resistor on a gate whose NAND stack floats (the mux with its
   select low, div8sel's enable, the band bits at the operating point) made ngspice stop with
   "timestep too small" at ff. Static inputs in the line and loop benches are tied, and ring decks
   start with ``uic`` and an initial condition on one ring node. Where the step still
   collapses (the sel bench at ff, 0 C, at refin; the spine bench's ring start at ff), the run is
   taken again with a shorter maximum step.

Accumulator lost in a folder with capitals
   A CI run in a fresh temporary folder (its name had capitals) failed the loop at every corner
   with no select window after enable. ngspice lower-cases the d_cosim model line, so Icarus
   could not open the compiled RTL by its absolute path, and ngspice went on with only a warning
   and the codes undriven. Fix: the model names the file relative to the run folder, and a run
   whose log shows a co-simulator that did not load now fails.

Supply decks of the model and loop benches in one folder
   The loop bench fits the model in its own run folder, and the model bench's supply deck and the
   loop's supply run were both named supply. In the first loop run at tt (commit ee34778) the fit's
   deck wrote its files over those of the transistor run while that run went on. Fix: the model
   bench's deck is ring_supply (commit 32abf37), and the loop bench was run again.

Longest half-period of the supply run read at the run's end
   The loop bench's supply run at tt (commit 785627b) printed a longest CKOUT half-period of 238.9%
   after the step. It was the last window of the run, which finds no reference after the final
   rise and expires. Fix: the half-periods end at the last reference rise, which gives 103.97% on
   the same run (commit 6d7bc90).

Loop at ff stopped on the REFB edge
   In run G (commit 231b1ed) the loop bench at ff stopped at 239.8 ns with "timestep too small" on
   the dac_bridge output that drives fine9 (adac#branch_1_0), at 2, 1.5 and 1 ps alike. The bridge
   is not the cause: run G's ff pre-run deck, which has no bridge, collapses at 2 ps on
   xdut.xref.mid1, and the tt loop deck collapses at 4 ps just as REFB passes half supply. After
   a failed Newton solve the step is cut to about 1e-24 s and the run stops, so the node named is
   only where it gave up. refbuf alone on the same 50 ohm source does not collapse, and itl4,
   gmin, pivrel, KLU, gear, xmu and a capacitor on refin did not help. Workaround, not a mend:
   at ff the loop decks take a 1 fC charge tolerance in place of ngspice's 10 fC, and the codes
   and enable from mdll_ctrl reach the core through 1 kohm, as the pre-run's code sources do. By
   hand on commit fbf9916 the ff main run then went through at 2 ps (final_err 0.305 ps, start
   error 12.04 ps, step_err 4.36%), and the pre-runs fell back to 1.5 ps. The cause on the REFB
   edge is still open.

Loop bench off the locked corners: 3.2 GHz outside the preset band
   In ``make crossings`` on commit da2dbc0 the loop bench at ff, 105 C and 0.665 V stopped before
   its main run: the preset band of ff (band 7) ran at 2.23 to 2.63 GHz over the fine code, so its
   pre-run held no code for 3.2 GHz. The preset band is a table by corner name, and this crossing
   keeps ff's name with a slower ring. Fix: where the pre-run does not bracket 3.2 GHz the bench
   tries the next band towards it, as band search would, at most fifteen times. Rerun there on
   commit 07586d9, it walked to band 4 and met every loop row (final error 0.433 ps, spur
   -51.32 dBc, model_match 12.03%). At tt, ss and ff the preset band already holds 3.2 GHz, so the
   locked corners run as before.

Larger steps cost more per point
   The select and divider benches were tried at longer steps to save CPU. In sel a 4 ps step
   collapsed in three of four main runs (tt 0 C at 82.7 ns on xref.mid1), and each collapse costs
   the partial run and a full 2 ps rerun. In div a step of T/50 at 1.5 GHz (13.3 ps) cut the points
   by 24% but the CPU by 13%, because each point needs more Newton iterations, and 22 ps collapsed
   on the counter. Both keep their steps, and merging the repeated devices of nominal decks took
   about 17% off.

Spur bench left on the old divider
   When div8sel gained its injecting port, the spur bench kept the old port list and stopped at
   once with "Xdiv: 12 nodes for 13 ports". Run G never reached it, so the miss showed only in a
   hand run. Fix: the port is connected, and CI runs the core variant (0.206 ps between the ring
   periods with REFB high and low at tt, 53 CPU s); ``make spur-split`` adds the two variants that
   split that difference between the mux and the detector.

Sign-off past CI's time limit
   Run G took over 150 minutes on 8 cores against CI's 120, so the submission did not land. The
   dl bench measured all six fine codes in all 16 bands at 1 ps (4531 CPU s a run), the spine
   bench ran its 84 seeded duty runs one after the other, and every ring deck kept every node in
   memory (3 to 4 GB a run). Fix: the dl bench measures both fine ends of every band in short
   slots and the fine step only in the bands that can serve 2.4 to 3.2 GHz (about 1100 CPU s a
   run), the model bench's ring decks are merged and take 3 ps steps, the loop and select benches
   are shorter, the spine's duty runs go four at a time, and every transient keeps only the
   vectors it writes.

Sign-off past CI's time limit at commit 099da58
   CI on commit 099da58 stopped at its limit of 7200 s: the spec group took 6489 s and the faults
   did not finish. The spine bench was the largest share (13718 CPU s over tt, ss and ff in run I),
   most of it 84 seeded duty runs a corner, 42 at 3.2 GHz and 42 at 2.4 GHz. Fix: the duty rows are
   defined on the line running near 3.2 GHz, so CI takes the 42 runs there, and ``make
   duty-range`` takes the 2.4 GHz runs outside CI (doc/runs_outside_ci.rst). Larger time steps
   were tried again by hand and do not help: a duty deck at tt (band 3, fine 0, seed 1) collapses
   at 5 and 10 ps as it is, with a supply ramp, with a ramp and a 0.1 fC charge tolerance, with
   REFB's input held high or with rshunt at 1e9, and with an operating point in place of uic the
   operating point does not converge. KLU changed the CPU time of a ring deck by under the run-to-run
   scatter. The loop deck at ff still collapses at 2 ps on the first REFB edge without its 1 fC
   charge tolerance.

   Three more cuts followed on commit 815e6f0. The duty cycle of a run is the mean over one whole
   count of div8sel (eight cycles), whose load on LOUT repeats with it, in place of 20 cycles,
   which halves each duty run. The divider bench runs its up and down sweeps side by side, and
   the two model faults are listed first among the faults. Hand runs on an otherwise idle machine
   (``signoff sim``, schematic): the spine bench took 777, 624 and 930 CPU s at tt, ss and ff (run
   I: 4456, 3198 and 6064 CPU s, with both duty targets and crossing runs beside it), and the
   divider bench at ff gave the same figures as before in about 7 minutes of wall time for both
   temperatures (336 and 344 CPU s). Run M (``CI=true .ci/run`` with an empty HOME on a fresh
   clone of commit 9a08168, this machine otherwise idle) passed in 52 minutes: spec 2544 s, faults
   557 s. The sel bench at ff and 0 C (started at minute 28, 14.4 minutes) ended the spec group 9
   minutes after the loop at ff; signoff ran each fault's corners two at a time, so the order of
   the faults made no difference. Fix on top: the sel bench cuts its schedule in two parts that
   run side by side as two transients, each from its own free-running start and first enable. In
   hand runs of all six sel corners on the commit after 9a08168 every row figure equalled run
   M's or stayed within 0.17 ps of it (select_margin 18.37 against 18.2 ps at ff and 105 C), and
   the run at ff and 0 C took 7.5 minutes of wall time. Run N (the same kind of run on commit
   9c5b74f) passed in 47.7 minutes: spec 2311 s, ended by the sel bench at ff and 0 C (11.0
   minutes from minute 27.5) after the loop at ff (34.9 minutes), and faults 540 s. CI's time
   on its own machine is estimated at about 95 minutes (README, Run time).

Code drivers slowed every run
   A code driver in each stage gave 164 transistors in the line. Sharing the drivers in finedrv
   brought the line to about 100 and cut the simulation time by about 40%.

Two rising edges for one REFB edge in the logic
   With an undefined band between the adc_bridge thresholds, REFB went 0, X, 1, which the RTL
   took as two rising edges, and the code stepped by 2 LSB a cycle. Fix: both thresholds at vdd/2.

Split loop runs collapsed at 2 ps
   The first lock and step runs of the split loop at tt stopped with "timestep too small" at 63.6
   and 106.2 ns, both a few tens of picoseconds after a fine-code change, and were taken again at
   1.5 ps. The failed attempts and the shorter step gave 870 and 816 CPU s for the two runs.
   The cause was not found. With 25 ps edges on the d_cosim bridge's outputs in place of 15 ps the
   same lock deck ran through at 2 ps, and every split run at tt, ss and ff since has gone through
   at 2 ps. The same deck with the RTL built by Verilator in place of Icarus still stopped at
   63.6 ns, so the slower edges move where the events fall rather than remove the cause, and may
   not hold for every run. The bench keeps its fallback to 1.5 and 1 ps, and a run that falls back
   prints it.

model_match missed with an 11 ps frequency step
   The first split step run at tt gave 20.98% for the frequency step against 20 (schematic). The
   transistors and the model ramped with 4 LSB steps (about 1.9 ps at the detector) and turned one
   cycle apart, because the two stood 0.4 ps apart in their dither before the step. One such step
   was 19% of the step's first error of 10.4 ps, so any shift of one cycle took the row to its
   limit. The same run also had the acquisition window end before the step had settled, so the
   last cycles sat on the tracking gain of 2^-K LSB a decision. Fix: a 16 ps step (first error
   16.4 ps at tt), with acquire force held from the step to the end of the run. The row then read
   8.5, 7.1 and 16.0% at tt, ss and ff, and a model with an LSB 25% too large gives 28% against
   the same transistor record (tests/test_loop_model_match.py uses 50%, 46%, and 43.6% on the
   step run of commit ea872e7, which replaced that record).

Start error under 10 ps at ff
   The first split lock run at ff, preset 12.5 ps away from the free-running lock estimate, read
   7.72 ps at the first compare after the restart against the start_error row's 10, while the
   next three compares read 13.4 ps (schematic). The eight ring periods after the restart are
   longer than the free ring's at ff, by about 0.7 ps each, and the model does not carry that
   transient (12.7 ps). At tt the first compare was 1 ps under the free-running error, at ss
   0.3 ps over it. Fix: the preset aims 17 ps away, and the lock run grew from 78 to 80 cycles
   to keep its 32-cycle window with a margin. The reruns read 16.87, 17.09 and 17.47 ps at tt, ss
   and ff, so the size of the transient also moves with the ring phase that the restart meets.

Mux and reference buffer
------------------------

Reference spur from the detector's load and REFB's edge
   In lock at tt (loop bench, commit 42dc198) the CKOUT periods repeated every reference period as
   +2.1, +0.3, +0.3, +0.3, -0.7, -0.8, -0.8 and -0.8 ps about the mean, for -38.1 dBc at tt and
   -36.1 dBc at ss. There were two causes. The detector's input pair has its sources grounded
   while REFB is high and following FB while it is low, so its gate load on FB moved with REFB's
   level. In the spur bench (free-running ring, tt, band 3, fine 512) FB's period was 1.03 ps
   longer with REFB high. And REFB's 9.8 ps edge against FB's 4.6 ps made the mux's reference path
   2.15 ps slower than its feedback path, which the old mux bench did not see because it drove
   both inputs from identical sources. Fix: the detector has its own fbtap on LOUT, and refbuf is
   tapered 2, 5, 12 and 32 fins so that REFB's edge matches FB's. The REFB-level effect is now
   0.2 ps, all of it from the mux's own reference gate, and the loop gave -53.4 dBc at tt and
   -51.5 dBc at ss. The mux bench now feeds its inputs from refbuf and fbtap. A first attempt
   with matched inverters inside bbpd on both inputs gave 0.99 ps of nominal detector offset and
   was dropped.

Mux skew over mismatch at ss
   The first mux used single 4-, 8- and 10-fin devices and gave 1.67 ps of skew at ss over 20
   seeds. The data devices of the first NANDs and the output pmos dominated. Fix: those devices
   are split into repeated 1- and 2-fin instances, which brought ss to 0.95 ps.

Phase detector
--------------

Offset from the amplifier's opening time
   The first detector compared FB against a mid-rail level made on the cell. Its offset was the
   time the sense amplifier takes to open: +40 ps at tt with rvt inputs and 5 to 8 ps with slvt.
   No reference level holds that under 1 ps over the corners. Fix: the amplifier compares FB
   against REFB itself, so a rising FB races a rising REFB through matched halves and the opening
   time is common to both.

Decision leaning on the previous one
   A NAND latch on the amplifier outputs loaded them according to its own state, which moved the
   decision by more than 0.1 ps towards the last one. Fix: inverters buffer the outputs into a
   NOR latch.

Tail left charged by the last FB pulse
   The sensing window opened late and favoured the sharper edge (0.23 ps of offset for each ps
   of edge-rate difference). A reset gated by the clock alone fought the precharge while FB was
   high. Fix: a reset stack gated by both inverted REFB and inverted FB, with no static path, and
   an 18-fin tail, which leaves about 0.08 ps of offset for each ps of FB edge rate. One fin of
   gate on one output (Ntrim) takes back the part due to FB's 6 ps edge.

Detector bench with doubled wire loads
   In ``make wires`` on commits 05d805f and 9c5b74f (doc/wires.rst) the bbpd bench stopped at tt
   with no 10 fs bracket of the flip point after 8 transients, and at ss its decision check read
   0 0 0 where 0 1 0 was due. The model bench's detector fit stopped the same way at tt and at ss
   (d 20 ps before and after ck both read early), and at ff its spine timing paired CKOUT with the
   wrong LOUT edges. Hand runs on commit d88abcf (schematic) found three causes. First, the input
   crossings were read between ngspice's 1 ps time points, so near the flip the skew moved by 20 to
   40 fs from one transient to the next and the bracket never closed. Breakpoints every 0.25 ps for
   3 ps either side of ck's crossing now put the crossings within 0.5 fs of a 0.1 ps grid. Second,
   at ss the doubled tap load slows d's edge from 6.2 to 7.3 ps and moves the flip to -0.537 ps, so
   d 0.5 ps ahead of ck is rightly decided late. Each 0.5 ps input is now entered from the other
   decision and timed to the decision it gets (57.77 ps at ss). Third, the model bench's sense
   probe placed d by the tap's input edge, but the tap's own delay is 15 to 22 ps, so a
   calibration cycle now lines d up with ck first. At ff the spine's 121 ps delay is longer than
   LOUT's half period at the fast codes, so the first CKOUT edge after a LOUT edge belonged to the
   one before (7, 10 and 14 of 38 code slots at ff, tt and ss with kw = 2). The edge is now followed
   node by node down the spine. On commit 8aacdb2 both detector rows were met at tt, ss and ff with
   kw = 2 (offset 0.507, 0.652 and 0.405 ps), and the model bench's rows at tt and ff (hand runs).
   The bbpd bench takes 35 to 45% more CPU a run for the grid (73 to 93 s).

Logic
-----

False reference loss at 800 MHz
   The watchdog sampled a single REFB toggle on DIV8. During band search at an 800 MHz reference
   DIV8 ran at exactly half the reference rate, so the sampled toggle never changed and ref_lost
   rose with the reference present (logic bench, model). Fix: DIV8 samples a 3-bit Gray count of
   REFB rises.

Cold lock past 2 us at 330 MHz
   Band 7 at fine 0 counted 257 ring cycles against a target of 256, so band search took it.
   Injection then drove the code into the fine-0 rail, and the band-search rerun took the lock
   time to 2.1 us (logic bench, model). Fix: a trial counts as fast only above 257, one spare
   count, so a band whose fastest code only just reaches the target is not chosen.

Halving acquisition stepped onto a rail
   The first cut of the halving acquisition took its 16 LSB steps all the way to the ends of the
   fine code. In the logic bench's cold lock at 350 MHz the lock code lay a few LSB inside fine 0,
   a 16 LSB step from above saturated at 0 and set rail, band search ran again and the second rail
   set band_fail. Three more logic cases failed the same way (model). Fix: a step that would
   reach a rail is cut to the largest power of two that stays off it, so only a 1 LSB step can
   reach a rail. All 16 logic cases passed on commit fbae0ec.

Lock lost after a lasting supply step
   Tracking moved the fine code 2^-K LSB a decision and lock_det dropped lock after more than
   2^(K+2) + 4 decisions of one sign, so the code could follow about 4.25 LSB in one run. The ring
   period moves 0.23 to 0.28% a mV of vdd (model bench supply decks at tt, ss and ff on commit
   ee34778, schematic), so a lasting 2 mV step moves the lock code 19 to 40 LSB (model). In the model bench on commit ee34778 all four steps
   of -2 and +2 mV at 300 and 400 MHz lost lock at tt, ss and ff, each followed by a band-search
   rerun with CKOUT half-periods of up to 285.6% (model). In the logic bench with that commit's tt
   tables every step from -0.5 to -10 mV and of +1 and +5 mV at 300 and 400 MHz lost lock, and so
   did a 3% reference step (model). In the loop bench at tt on commit 32abf37 the -2 mV step left
   the ring 12.1 ps late at the detector, the code moved 5 LSB, and lock fell 171.9 ns after the
   step, where injection restarted with a CKOUT half-period of 256.9% (schematic). Fix: a run of
   2^(K+1) + 4 decisions of one sign in tracking re-acquires from the held code with 1 LSB steps
   that double every four decisions up to 16 LSB, then halve at each change of sign. On commit
   785627b every model run held at every corner, with the phase error back inside 1 ps 156 to 254
   ns after the step, and on transistors at tt lock held, the code moved 27 LSB and the phase error
   was back inside 1 ps 69 cycles after the step, with CKOUT half-periods of 93.3 to 104.0%.

Lock held through a large reference step with the windows idle
   Found while writing the frequency-step case (logic bench, model, commit 6d7bc90's tables). A
   reference stepped from 400 to 300 MHz, or 7% shorter at 350 MHz, both inside the reference range,
   leaves most windows refused or expired (171 refused, 172 expired and 43 injected in the
   microsecond after the first at 400 to 300 MHz), so the decisions change sign often, neither the
   run-length rule nor a rail fires, and the lock flag stays high with phase errors of 120 to 166 ps
   for more than 4 us. The RTL of commit 385b9fc behaves the same. No fix yet: the case
   ``large_frequency_steps_drop_lock`` stays in as a listed miss (signoff/pending,
   large_frequency_step). A loss rule on windows that do not inject would be the place to mend it.

Lock lost through temperature drift
   Band search keeps the slowest band whose fastest code reaches the target, and each band's slower
   neighbour has its fine 0 at 28 to 37% of the band's span (CI run AG's delay-line bench at tt, ss
   and ff, 0 and 105 C, schematic), so the lock code sits in the lower third of the span, 31 to
   284 LSB from the fast rail in the drift runs of run AL (model). From 0 to 105 C a band's period
   at a fixed code grows by 0.32 (band 0) to 1.21 (band 15) of its fine span (the delay-line bench's band-end periods of CI run AG and hand run AH against the spans of the model tables of commit ee34778, schematic), and a fine rail in lock was a
   loss that reran band search. The model bench's drift case (lock at one end of 0 to 105 C, the
   ring's delays moved to the other end's over 100 us, at 300, 350 and 400 MHz) run alone on the
   RTL of commit 2772a86 against model/tables_tt.json, tables_ss.json and tables_ff.json (run AL,
   model) lost lock in 3, 3 and 4 of the 6 drifts at tt, ss and ff, every heating drift among
   them, each at a rail that reran band search, with CKOUT half-periods down to 65.14% (run AI,
   the same over 60 us, lost the same runs). Fix: a fine rail while the accumulator counts moves
   the band by one, with the fine code of the band step that band search works out from its own
   counts (325 to 354 LSB in the logic bench on commit 24c5737, model), and the accumulator re-acquires from it. Only a rail at an end of the
   range, or with no valid band step, is still a loss. The model bench by hand on commit 24c5737
   (run AM, model) held lock in all 18 drifts with no rerun, with up to 3 band changes in one
   drift and CKOUT half-periods of at least 74.96% (ss, 400 MHz, heating). The band step read from
   counts lies 1% below to 11% above the tables' own at tt, ss and ff (logic case
   band_step_from_counts, model). On transistors (``make band-change`` at tt, ss and ff, run AN,
   schematic) a change with the codes then held left CKOUT half-periods of at least 86.24%
   (doc/band_change.rst).

Drift over 60 us outran tracking
   The drift case first moved the ring's delays over 60 us, as the issue's own run had. Band 15
   at tt then asks 20.6 LSB/us of code, against 18.75 LSB/us at which tracking slews at 300 MHz
   (estimate from the committed tables and model/temperature.json), so the case would have judged
   re-acquisition as well as tracking. Fix: 100 us, at most 12.4 LSB/us. The mended RTL held all 18
   drifts at either length (runs AJ and AM, model).

Band step read from counts came out up to 11% long
   The first bound of band_step_from_counts, 10% of the tables' own step, failed at ss and 350 MHz
   (341 against 307 LSB, logic bench by hand on the RTL of commit 088e927, model). A count goes as
   one over the period, which reads the step 2 to 5% long, and a count is good to one ring cycle of
   the 12 to 21 that the step spans (estimates from the committed tables). Fix: the bound is 15%; a
   landing code that far off (about 53 LSB) re-acquires within the run that lock allows (60 LSB in
   16 decisions by the step rule, against 68), and the drift and band-change runs kept every CKOUT
   half-period at or above 74.96% (runs AM and AN).

No case reaches the rerun credit's return
   rail_rerun_lock_drift_relock drove two rails that rerun band search, with lock qualified in
   between. With the band change at a rail, a rail reruns only with no valid band step, so the case
   was tried on bands that hardly overlap (logic bench by hand on the RTL of commit 088e927, model):
   tables of 3% overlap (overlap_tables(0.03)) and uniform tables of 4% overlap set band_fail,
   because at the rail's instant the target lies within band search's spare count of the next band,
   and uniform tables of 5% overlap with spans of 23% of the period give a valid step of 873 to 904
   LSB (computed from the tables), since a count read across so wide a span reads the step short.
   Not fixed: the credit's return has no case (doc/design_review.rst, row 28).

make band-change failed on rows it does not print
   The first band-change target ran ``signoff sim ... loop`` alone, which exits 1 because the loop
   rows have no figure in that run, though the bench had printed all of its own (hand runs at tt, ss
   and ff with the bench files of commit 24c5737). Fix: the target ignores signoff's exit status and
   fails unless the bench's command log holds its last figure, band_change_run_sim_ns.

Enable cut a pulse before the codes reached the line
   Up to commit be028c2 the edge that raised inj_en also loaded the codes of the start: the
   overrides for a host start from IDLE, or band search's start code after a search. They reached the
   line on the REFB fall after it. div8sel re-phases its count on the first REFB rise that it
   samples after en, and at some ring phases that is the rise that raised inj_en. The first window
   then expects eight ring periods at the new codes, but for the first half reference period the ring
   ran the code before the start: the reset code, or band search's last trial, 128 LSB out. Where
   that code is slower, the window's reference came inside LOUT's high phase and cut LIN's low half
   period. The line either swallowed the cut pulse, leaving CKOUT high for up to 950% of the nominal,
   or passed it as a CKOUT runt. The reset code is the slower one at tt and 3.2 GHz (385.3 against
   318.7 ps a ring period at band 5, fine 384) and at ss and 2.4 GHz (515.4 against 409.2 ps at
   band 5, fine 128), read from the model tables of commit ee34778 (model).

   The sweep of run AF held the codes from the deck's start, with en before the reference. The hand
   runs on commit 5eb077d held the reset code only until en. loop_top presets the codes that it
   writes. So no bench met the logic's own order.

   With the sweep in that order, read from the RTL (runs AR and AS, doc/enable_sweep.rst,
   schematic), LIN fell to 25.70% at tt and 26.82% at ss. CKOUT's shortest half period was 33.62%
   and 14.72%, and its longest 943.25% and 950.63%. Some first windows were refused: 18 decks at tt
   opened none.

   Fix (commit 4c93c2a): inj_en rises one REFB cycle after seq enters RUN, so the codes are on the
   line half a reference period before any rise that div8sel can take as its first. The loop bench
   at tt, ss and ff (run AT) then gave LIN at least 63.31% and CKOUT at least 59.90%, with no pulse
   swallowed. The logic case codes_on_the_line_before_the_enable holds the order. The model passes
   every LIN pulse whole, so it could not show the cut.

Noise and model benches
-----------------------

No operating point for .noise on the line
   With ``rshunt=1e12`` the gate-capacitor devices left internal nodes of the line singular, and
   the DC operating point of the .noise decks failed. Fix: the noise decks use ``rshunt=1e9`` and
   end the chain one stage after the node of interest. Bias points next to the trip point that
   still fail are taken again at 3% of vdd either side, and the level used is kept.

Model bench stopped on a waiting window at ss
   The model bench at ss stopped with "no lout fall within 313 ps" in its window deck (hand run on
   commit 46cd3e7). With the reference stopped, the ring waits inside the window until the window
   closes by itself, so the last LOUT fall came 378 ps before the close, more than the one ring
   period that the lookup allowed. Fix: the lookup goes back two periods. Run G (commit 231b1ed)
   passed the model bench at ss.

Noise bench found no 1/f impedance at ff
   At ff the .noise sweep of the reference buffer's output ended before the node impedance fell as
   1/f (best slope -0.84, hand run of the model bench on commit 46cd3e7), because the retapered
   refbuf's 32-fin output stage puts its pole high. Fix: the sweep runs to 10 THz at five points a
   decade. Run G passed the model bench at ff.

Noise operating point outside the rails
   With the pmos-type fine loads of attempt 1 at the duty cycle (commit 9c51163), the .noise deck
   of the node after LOUT (fbtap's first stage), whose held input also carries the gates of the
   last stage's fine loads, converged at 45% of vdd to an operating point of 1.75e16 V after gmin
   stepping (model bench at tt by hand). Its spectrum was flat and the bench stopped on "node
   impedance never falls as 1/f".
   Fix: each level prints the node's operating point first, and one outside the rails counts as
   a failed level, which is taken again 3% of vdd above or below. At 48% and 42% of vdd the same
   deck gave 0.62 and 0.69 V.

First window after the enable expired in the model's window deck
   With the pmos-type fine loads of attempt 1 at the duty cycle, the model bench at tt stopped with
   "2 injected and 3 expired windows" (hand run). The window after the enable opened 1.24 ring
   periods before its reference edge and closed by itself 1.3 ps before it: div8sel re-phases on a
   REFB edge sampled by the ring, and where that edge falls next to a ring edge the window opens one
   ring period early. The injection then starts one reference period later, which is what the
   logic expects. Fix: the deck lets that first window expire, prints window_first_expired, and
   takes the window timing from the others; any other expiry before the reload still stops it.

Mux delay blown up by its own shape
   The model interpolates a segment's delay over the fine code with the shape of the nearest band
   measured at more codes, normalised by that band's fine span. The mux's span is about 0.01 ps,
   so 0.05 ps of numerical noise in the shape band became up to 4.2 ps of period in the bands
   measured at their two ends only (model, tables from the merged ring decks at tt). Fix: a
   segment whose span is under 0.5 ps is interpolated on a straight line between its ends.

Model figures move with table noise
   Still open. Rerunning the model's cocotb cases on run G's tables with every delay scaled by
   1e-4 to 6e-4 (about 0.1 ps a period) moved lock_us over 1.32 to 1.63 us and bw_mhz over 0.99
   to 1.33 MHz at tt, and flipped relock's codes_held between 0 and 1 at every corner (model).
   The bang-bang loop's history depends on single decisions, so one run per corner is a sample,
   not a figure. Judging each figure over several seeds of the model's noise would settle it.

Detector fault stopped the detector
   The planted detector fault gives the trim device ten fins in place of one. Its header said the
   loop would then lock with a 3.5 ps offset that the model bench finds outside the dither. In the
   model bench at tt the detector gave no decision at all with the data edge 20 ps either side of
   the clock, so the bench stops and cold_lock gets no figure. In the detector bench at tt two or
   three fins gave a flip point (-0.69 ps with two) but no clean decision 0.25 ps either side of
   it. The header now says what the fault does, and the detector's sensitivity to load on out_d
   is noted as a risk for its layout. In run H the fault stopped the model bench at every corner,
   and signoff did not count it as caught, because cold_lock had no value rather than a failing
   one. The fault stays in and stays listed as a miss. The circuit fault that moves a model row is
   now ``bbpd_output_side`` (below).

A lock that never came had no figure
   The model bench's cold-lock case gave lock_us only when the lock flag rose with the phase error
   inside the dither. A loop that never locked therefore left cold_lock unmeasured rather than
   failed, and signoff does not count a planted fault caught on a row without a value. Fix: where
   no lock comes before the case ends, lock_us (and relock_us and lock_400mhz_us) is the run's
   remaining length after reset release or the reference's return, a lower bound that fails the
   row, and lock_seen says 0 beside it.

The model took the detector's sense for granted
   The model bench measured the detector's offset and decision time but not which way round its
   decision is, so a detector wired the wrong way round would have locked in the model while the
   circuit ran away. Fix: a two-cycle deck with the data edge 20 ps before and after the clock
   gives the sense, the flip-point search reads the decisions that way, and the plant inverts
   ``early`` where the tables say ``pd_inverted = 1``. With the output taken from the late side of
   the hold latch (``tests/faults/bbpd_output_side.patch``, model bench at tt by hand on a copy of
   the tree committed as 07586d9) the bench found pd_inverted = 1 and the same 0.353 ps offset, and its loop walked away
   from lock.

Random jitter of a loop that does not lock stopped the model bench
   With the detector inverted (the same hand run), the random-jitter estimate's two runs of the model gave 354 ps with
   noise and 429 ps without it, and the bench stopped on the guard that the noise-off figure must
   not exceed the noise-on one, before the cocotb cases ran, so cold_lock again had no value.
   Fix: rj_ps is then left out with its reason on stderr, so random_jitter fails as not measured,
   and the cases still run.

Circuit faults that the model's rows do not see
   Two slips were tried as the fault that moves a model row, each on a copy of commit da2dbc0 with
   the model bench at tt by hand (schematic blocks, model rows), and neither moved one. A second fin on the last repeat of the detector's clock
   input (seven fins against six) moved the offset from -0.353 to -0.479 ps. One fin, in place of
   64, on the driver of the top fine bit shortened each band's fine span by about a tenth (band 3's
   slow end 2.936 against 2.881 GHz), and the bands still overlap by far more than band search
   needs. Rerunning the model's cases on run H's ss tables with the window's open delay at 0.3 and
   2 times, the expiries at half and the mux's reference path at 3 times left cold_lock, relock
   and min_half_pct inside their limits (model). The lock time is set by the logic's trial and
   lock counts, so a circuit slip moves a model row past its limit only by stopping the lock.

Decision time at a fixed skew
   The model bench first took the detector's decision time at plus and minus 0.5 ps of absolute
   input skew. With the planted detector fault the offset is 3.5 ps, the decisions all came out
   equal and the bench stopped. It now takes the decision time either side of the measured flip
   point. The bbpd bench still takes it at a fixed skew, which works while the offset stays under
   0.5 ps.

A short reference stop left the loop hunting
   The logic case that returns the reference across the watchdog's firing (commit ea872e7 before
   its fix, model) stopped REFB low for 6 to 8 DIV8 periods at 350 MHz with band search skipped.
   That is too short for the watchdog, so nothing restarted. div8sel's windows expired while REFB
   was low and each stretched a ring cycle, so on return the count sat a few ring cycles off the
   reference, no window injected, and lock_det dropped lock again and again for about 3 us. Fix:
   with band search skipped, a lost lock away from a rail sends seq back to WAIT_REF with the
   codes held, and the re-enable re-phases div8sel. Lock came back 0.51 and 0.57 us after the
   7 and 6 period stops. With band search enabled the same loss already reran the search. With
   re-acquisition (commit 785627b) lock holds through these stops and the restart is not reached
   (logic bench on commit 6d7bc90).

The held-node noise deck had no AC input
   The first .noise deck that held a ring node at its transient voltage stopped with "Noise input
   source vhold has no AC value", and with an AC value on another source its operating point
   failed. Fix: the holding source itself is the noise input (benches/noise.py, commit 3bb4864,
   model bench at tt by hand).

The reference buffer's noise deck found no operating point
   With REFB held at mid-rail for a bias point, the detector's latch sat balanced and ngspice found
   no operating point. Fix: the gates on the held node are tied to a node held low, the same cut
   the ring decks make one stage later (commit 3bb4864, model bench at tt by hand).

The model bench did not finish under the planted detector fault
   Run S (CI=true .ci/run with an empty HOME on a fresh clone of commit 3398250) ended SIGNOFF FAIL
   after 94.7 minutes. The spec group was OPEN with the same four misses as run P, but the fault
   bbpd_output_side hit signoff's 60-minute limit: its model bench at ss ran the RTL case
   cold_lock_far_ends_300mhz for over an hour of CPU, where the same case takes about 15 s without
   the fault. A run of that case alone on the fault's ss tables (by hand, on commit 3398250) shows
   the case running on with no end; the figure of about 22 CPU s a simulated microsecond read
   from that run's debug prints was wrong, as the cause below shows. Cause: the case's
   ``Watch.wait`` polled in steps of 5 ns up to the run's end less 20 reference periods, and
   ``Watch.until`` rounded the time left to whole picoseconds. That end, 3 us less 20 periods of
   300 MHz, is not a whole picosecond, so a third of a picosecond before it the time left rounded
   to zero, no timer was set, and the poll loop ran on in Python with simulation time stopped.
   Without the fault the loop locks long before that end, so no other run met it. Fix: the watch
   rounds each end up to whole picoseconds, so every poll moves simulation time, and it counts its
   polls, so more polls than the wait's length allows is a bench error. The same case alone on the
   fault's ss tables then finished in under 4 s of CPU, with no far-end lock seen and 2.95 us, the run's
   lower bound, as both far-end lock times (by hand, model). Run T (CI on a fresh clone of
   commit d88abcf) then ended SIGNOFF OPEN with bbpd_output_side caught, and the four faults took
   885 s.

Run time
--------

The entries below come from the work that brought CI's CPU time down after run W. Their runs are
hand runs of the named bench (``signoff sim``) on a machine shared with other bench runs, so their
CPU seconds read higher than on an idle machine. Figures are schematic.

Divider bench stalled on the last window's self-close
   The reference pulses stopped five cycles before the end of each divider run, so the last select
   window closed on div8sel's own timer in the middle of a LOUT low phase, where the time step had
   grown to its limit. At 0.9 GHz, 24 ps steps at tt and 0 C stopped with "timestep too small" on
   ck, and gear at 40 ps stopped at the same event. This is the select fall where 16 and 24 ps had
   stalled before, because the 0.9 GHz step is the last one of the down run. Fix (commit
   f5a8228): the last reference pulse runs past the stop, and the down run starts at 24 ps, which
   moved no ck, DIV8 or select edge by more than 0.42 ps against 12 ps at ff and 0 C.

Smooth clock source in the divider bench
   A tanh-shaped clock with no breakpoints inside a step cut the top steps' points by 27% at tt
   and 105 C, but at ff and 0 C (12 ps) and tt and 0 C (24 ps) it stopped on ck where a long step
   ran into a source edge with no breakpoint before it. With one breakpoint an edge it no longer
   stalled and saved no CPU, so the trapezoid clock stays.

Ring period locked to the time step
   With a fixed step limit a free-running ring can settle to a period of exactly a whole number of
   steps. In the spine bench's one-deck duty runs of commit 5cde739 this happened in 7 of 42 runs at
   tt, 3 of 42 at ss (5 ps) and 9 of the 33 ff runs taken at 3 ps, and such a run does not average
   its duty cycle over step phases. Band 6, fine 0, seed 12 at tt read 49.770% at 318.000 ps with
   3 ps steps and 49.805% at 317.35 ps with 2 ps. This is not mended in the ring decks, whose step
   is set by their CPU time, and it sets the spread of single seeds between bench versions (up to
   0.093% at ff).

Spine deck counts scattered at 3 ps
   The first split of the spine bench's duty runs (commit 3a0add0) replayed LOUT as recorded into a
   spine deck at 3 ps. Its three counts of one replayed LOUT differed by up to 0.045%, because the
   steps sampled the recorded corners at a phase that moved from count to count, and single seeds
   moved by up to 0.047% against the one-deck bench. Fix (commit 52fd512): the spine deck runs at
   2 ps on LOUT resampled every 0.5 ps through a monotone cubic, and its counts agree within
   0.0015%.

Ring deck load at ff
   At ff and 3 ps, cutting the spine after its first segment in the duty runs' ring deck moved
   LOUT's duty cycle by 0.1% (band 9, fine 0, seed 19), although the load is the same circuit. At
   2 ps the ring deck with the whole spine and the one with outdrv and the first segment agreed
   within 0.001%, so the difference is the 3 ps solution following the step sequence. The ring
   deck keeps outdrv and the first segment, and its duty cycle is within 0.005% of a one-deck run
   at 2 ps, where the old bench read 0.09% high.

Seeded mux decks drew new offsets
   The first mux stand-in, which drives LOUT with the nominal run's own waveform in place of the
   two line stages and LOUT's loads, flattened the reduced circuit. The seeded generator hands out
   offsets in deck order, so every later transistor drew another offset, single delays moved by up
   to 0.5 ps at tt and the worst seed changed. Fix (commit 2db80e2): the whole deck is flattened
   first and the stand-in's devices are then taken out, after which no delay moved by more than
   0.0021 ps.

FB edge read during the probe's band step
   At tt and 105 C the fb_edge figure (5.785 ps, run W's as well) is a rising FB edge in the settle
   after the dl bench's probe steps from band 0 to band 15. Every edge inside a measuring window
   read at most 4.75 ps in the probe and 4.79 ps in the line deck. This is not changed: the figure
   stays the slower edge over the whole record, which reads high.

Half a period of settle before the LSB slots
   A settle of 0.5 of a period before the LSB slots after a multi-bit fine step (dl bench at ff and
   0 C, not committed) read the LSBs at 511 and 1022 0.006 and 0.009 ps long on average and raised
   dither from 0.521 to 0.606 ps. The bench keeps 0.75 of a period.

Collapses named on xref.mid1 are the detector's tail
   The sel bench's collapses "on xref.mid1" name the deck's first node, not the failing one: with
   mid1's capacitor line moved down, the same deck named xref.mid2. In hand decks of commit 5cde739
   (tt and 0 C, band 6, fine 119, and ff and 0 C) the step fails as FBPD rises, when the detector's
   input pair dumps drain_d onto the tail while Ntail, Nink and Nresetk sit near zero Vds, and
   Newton then fails at every step down to 1e-24 s. Without the tail reset devices, or without
   bbpd, the decks ran past their collapse points at 3 and 6 ps. KLU, gmin, itl4, xmu, newtrunc,
   cshunt, rshunt down to 1e9, a 1.5 fF tail capacitor at ff and a 1 mohm source in place of
   50 ohm did not help. The cause in the cell is still open, and it holds the sel bench at 2 ps.
   A later trace at ff found the event itself (The detector's collapse is a floating drain node).

The detector's collapse is a floating drain node
   Hand decks of commit 642fc74 traced the sel collapses further. Part 1 of the sel bench at ff and
   0 C (2 ps, 1e-16, band 9, fine 140) stops at 6.415 ns on an FB edge while REFB is high and the
   clock half has already won. drain_d then sits at its precharge level (0.72 V) with Nprdd, Nlatd
   and Nind all off, and the FB edge dumps it through Nind onto a tail that Ntail and Nink hold at
   zero Vds. After a 2 ps step across that sub-picosecond dump, Newton fails at every step size. The
   tail reset is not the cause: the deck stops at the same 6.415 ns with the series pair, with one
   reset device on a NOR of ck and d, with the pair swapped and with no reset at all. It runs past
   without Nind or Ntail, with 1.5 fF on drain_d, with gear, at 1 ps or at 3e-17. The loop's ff
   pre-run of run Y fell back to 1 ps on the same event (8.589 ns). A mend was tried on branch
   i21-bbpd (commit 03402d8): a 1-fin nmos on each drain node, gated by the other side's first
   buffer, empties it once the decision shows, with nothing fighting the precharge. The sel decks
   at ff and 0 C then ran at 2 ps and 1e-16 (633.84 CPU s against run Y's 702.42, every figure
   within 0.1 points), the ff pre-run at 1.5 ps with the default tolerance, the tt lock run with
   the default tolerance (105114 points against 113312 at 3 fC), and the bbpd rows held (offset
   0.42, 0.516 and 0.353 ps). It was not taken. The ff loop decks still stop on the first REFB edge
   with the default tolerance and at 76.05 ns with 3 fC, so they keep 1 fC, the loop bench read
   1694, 1556 and 2848 CPU s at tt, ss and ff by hand against run Y's 1519, 1297 and 2320 (machine
   shared, no same-day run before the change), and model_match at ss moved from 19.866 to 19.984%
   against 20. A cell change that buys no measured time and takes a met row to within 0.02 points of
   its limit waits for the line and detector work that mends model_match at ss.

Sel bench at ff on a tighter charge tolerance
   At ff the sel bench's main run took 1 ps (0 C) or 1.5 ps (105 C), because 2 ps stopped on the
   detector's kick (part 1 at 0 C, 22.18 ns). A charge tolerance of 3e-17 makes the step control
   shorten the step on that kick alone. Fix (commits 767eb29 and 08c7d38): at ff the main run takes
   2 ps at 3e-17 and falls back to the old limit. By hand the bench then took 771 CPU s against
   1074 s at 0 C and 639 s against 749 s at 105 C, with every figure within 0.1 ps or 0.3 points of
   the old run (windows_missing = 1 at ff as before, pending select_margin).

Kick estimate moved with the kick order
   The noise decks now place each kick at the earliest crossing 1.25 periods after the one before
   (commit ccb3862), which shortened the kicked decks from 20.47 to 15.48 ns at tt. That moved
   ring_edge_sigma from 187.93 to 178.84 fs and rj_ps from 0.3858 to 0.3679 ps at tt, and the sigma
   from 280.24 to 279.98 fs at ss. The kicked and unkicked runs drift apart by 30 to 45 fs an FB
   edge between kicks once their time grids part, so a step read over one edge differs from one
   read over two or three. The packed order is kept, since rj_ps holds its row ten times over. A
   3 ps step in the kicked decks moved the sigma by 8.6% and was not taken.

A runaway loop counted as locked
   Under the planted fault bbpd_output_side at tt the model bench met cold_lock at 1.284 us with a
   phase error of 218 ps, on commit 5cde739 and after. Where the eight compares before the lock
   flag were outside the dither, the lock time was the first single compare inside it after the
   flag, and a loop running away passes through zero once on its way out. Fix (commit 985c8a6): the
   later lock needs eight compares in a row inside the dither, as the flag's own eight must be. The
   fault then gives 11.95 us (no lock) at tt, and the bench's own figures at tt are unchanged
   (cold_lock 1.134 us, relock 0.2617 us, by hand, model).

The spine as a replayed load in the model's ring decks
   Replacing the spine after its first segment in the model bench's ring decks with a replay of
   LOUT cut the fit's ngspice time from about 243 to 175 s at tt, but the decks took 16% fewer
   time points, the band periods moved by up to 0.37 ps and the window moved from fine 281 to 276.
   That is over the tables' 0.15 ps repeatability, and the tables feed model_match, so the change
   was not kept.

Enable sweep decks collapse at ff with 1 fC
   The enable sweep's ff decks first took the 1 fC charge tolerance of the loop's own ff decks,
   and 93 of 95 collapsed with "timestep too small" at 2 ps and 26 again at 1.5 ps, so most ran
   at 1 ps (3536 CPU s, hand run at ff on commit 5eb077d, schematic). Cause not traced; the decks
   hold the same detector as the sel bench's, whose ff collapses are the detector's tail. Fix: the
   sweep's ff decks take 0.03 fC, as the sel bench's ff decks do, and went through at 2 ps with no
   collapse (2307 CPU s; shortest CKOUT half-period 76.54% against 77.62% at 1 fC).

Enable order read a code change off its edge
   The enable order run (tb/enable_order.py) first required a code change within 1 ps of a REFB
   edge. At ss and 300 MHz it read band search's start code 1 ps further off (make enable-sweep at
   ss on commit 671bdca), because the harness applies the plant's edges on whole picoseconds, and two
   in one picosecond a picosecond apart, while a 300 MHz period is not a whole number of them. Fix
   (commit be028c2): 3 ps.

Enable sweep stopped on a deck with no window
   Run AR's first attempt (commit 671bdca, rtl/ of commit be028c2) stopped at its 39 ps deck of the
   tt host start at fine 384: "no select window opened after the enable". The first window had been
   refused, as the ring ran the slower reset code, so the count re-phased two reference periods
   later, after the deck's end. Fix (commit 7e3a765): such a deck keeps its half periods and is
   counted in sweep_no_window_enables. Run AR then counted 18 such decks.

Supply run collapsed at 2 ps
   With the schedules one cycle longer (commit 4c93c2a) the tt supply run of 181 cycles stopped
   with "timestep too small" at 2 ps and was taken again at 1.5 ps. That came to 3834 CPU s for both
   attempts and 99.3 minutes in run AT, against 1632 CPU s in run AF at 180 cycles. Its own deck by
   hand at 2 ps with a charge tolerance of 3 fC, as the tt lock run takes, went through: 248450
   points, 2439 CPU s beside one other deck (schematic). Its figures, read by the bench's own
   functions: lock held, the phase error back inside 1 ps 69 cycles after the step, and CKOUT half
   periods of 93.53 to 104.11% (93.351 to 104.148% at 1.5 ps). Fix: the tt supply run takes 3 fC.

Loop decks collapse on a REFB edge
   The tt lock run's deck (commit 5cde739, by hand at 2 ps) stopped with "timestep too small" at
   78.56 ns, about 5 ps after REFB crossed mid-supply at cycle 31 with FB 3 ps behind it, while the
   detector regenerated. The step had fallen to 2.5e-24 s, so Newton failed at any step size, and
   every ff collapse seen was the same event with REFB 2 to 4 ps ahead of FB or FB already high.
   The cause was not found; it looks like the detector tail of the sel bench's collapses. The
   charge tolerance is now set for each deck (commit 0881166): 3 fC for the tt lock run, which then
   went through at 2 ps with 113312 points against 134876 at 1 fC, and 1 fC for every ff run as
   before. The tt lock run no longer reruns at 1.5 ps (792 CPU s by hand against 1119 s for the
   2 ps attempt and the rerun). Its lock figure moved from 0.335 to 0.378 ps and start_error from
   17.99 to 16.94 ps, because the run at 2 ps meets the restart at another ring phase.
   At ff, 3 fC stopped the lock run at 81.05 ns and the step run at 41.05 ns (commit da143c6),
   and 5 fC stopped on the first REFB edge. Undoing the trtol of 1 that ngspice forces with XSPICE
   devices (xtrtol=7) moved the collapse to 81.06 ns at tt and 8.55 ns at ff, 10 aF of cshunt went
   through but moved the free-running period by about 0.9 ps, and rshunt, abstol, vntol and
   reference edges of 30 to 70 ps did not help.
