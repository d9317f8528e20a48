# gom-mdll-spine

gom-mdll-spine is a multiplying delay-locked loop and its clock spine for the PHY of a wide
stacked-memory interface. It multiplies a 300 to 400 MHz reference by 8 to give 2.4 to 3.2 GHz,
and a repeated inverter spine carries that clock to the far end of the PHY. It is a pre-layout
design on the ASAP7 predictive FinFET models for 0.665 to 0.735 V and 0 to 105 C. The circuits are
hand-written SPICE, the logic is SystemVerilog and the benches and measurements are Python.

```
REFIN --50 ohm--[refbuf]--REFB--+----------------------------------------------------------> bbpd.ck
                                v
        SEL, SELB ------> [nandmux] --LIN--> [finedrv, sci_stage x 4] --LOUT--+--[fbtap]--FB --> nandmux.fb
            ^                                      ^ band, fine               +--[fbtap]--FBPD --> bbpd.d
            |                                      |                          +--> div8sel.ck, outdrv --[spine_seg x 8]--> CKOUT
       [div8sel] <-- REFB, inj_en
            +--> DIV8, cnt, injecting --> mdll_ctrl (RTL) <-- early, REFB ; --> band, fine, inj_en, locked
```

Once every eight ring cycles the select window passes the rising reference edge into the line in
place of the ring's own edge, so the ring's phase error is reset every reference period. The
detector decides whether the ring's edge had already risen at REFB's rising edge, and the
accumulator in mdll_ctrl moves the fine code of the delay line in acquisition by a first step of
16 LSB (a register field), halved at each change of sign down to one LSB, and then by 2^-K LSB a
decision in tracking. A long run of one sign in tracking, such as a supply step leaves, starts
re-acquisition from the code held. Before that, mdll_ctrl picks the band by counting ring cycles against
the reference, and afterwards it flags lock and watches for a lost reference. The detector has
its own copy of the tap, so its input load, which changes with REFB's level, stays off the ring's
own feedback node. doc/logic.rst describes the logic, its ports and its registers.

## Results

Every figure is schematic (ngspice on the hand-written netlists with estimated wire loads) unless
it is marked model or estimate. There is no layout.

### Run Y, commit fc82994

Run Y is `CI=true .ci/run` with an empty HOME on a fresh clone of commit fc82994 in a new
temporary folder, on this machine (8 cores) with nothing else running, timed by `/usr/bin/time`.
It ended SIGNOFF OPEN (exit 0): every failure is on the pending list. It took 46.3 minutes in all
(spec group 2052 s, faults 709 s) and 17888 s of CPU, against run W's 52.6 minutes and 21142 s
(commit 97d063a). Three of the four planted faults were caught, and bbpd_trim_fins is the listed
miss. The spec group failed on the same four rows as run W: select_margin at ff, where the
quarter-early window does not open at 0 and 105 C (pending, doc/design_failures.rst, Window lost
at ff after a quarter-early edge), and the three flow rows. Commit fc82994 has the circuits of
run W. Its benches reach the same rows in less time (Run time below), and every row has run W's
figure or one that moved for a stated reason.

The tables were written by `python3 doc/results.py` from run Y's folder. A row that signoff left
unmeasured, because some of its runs gave no value, shows what the other runs printed. The dl, div
and sel rows are taken at 0 and 105 C at each corner. Every figure is schematic unless the row
says model, and model.rj_ps is an estimate from .noise and simulated sensitivities. The loop rows
come from the loop bench's two transistor runs: lock, start_error, loop_frequency, reference_spur
and power from the lock run, phase_step, frequency_step and model_match from the step run, and
half_period_injection from both (since run AF also from the supply run and the enable sweep).

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| lock_typical | loop.final_err_ps | <= 2 ps | 0.378 | not judged | not judged |
| lock | loop.final_err_ps | <= 2 ps | 0.378 | 0.579 | 0.29 |
| start_error | loop.start_err_ps | >= 10 ps | 16.939 | 16.606 | 16.252 |
| loop_frequency | loop.fout_ghz | >= 3.199 and <= 3.201 GHz | 3.2 | 3.2 | 3.2 |
| range_low | dl.f_lo_ghz | <= 2.4 GHz | 1.8702 (0 C), 1.6284 (105 C) | 1.5479 (0 C), 1.3466 (105 C) | 2.1682 (0 C), 1.8977 (105 C) |
| range_high | dl.f_hi_ghz | >= 3.2 GHz | 5.1856 (0 C), 4.7872 (105 C) | 3.9775 (0 C), 3.7006 (105 C) | 6.5471 (0 C), 6.0126 (105 C) |
| band_overlap | dl.overlap_pct | >= 10 % | 68.05 (0 C), 68.71 (105 C) | 65.62 (0 C), 66.61 (105 C) | 70.82 (0 C), 71.27 (105 C) |
| dither | dl.dither_ps | <= 1 ps | 0.5289 (0 C), 0.5678 (105 C) | 0.5301 (0 C), 0.6355 (105 C) | 0.5209 (0 C), 0.5893 (105 C) |
| reference_spur | loop.spur_dbc | <= -35 dBc | -53.548 | -50.74 | -54.214 |
| half_period_injection | loop.min_half_pct | >= 40 % | 98.34 | 95.99 | 98.88 |
| power | loop.power_mw | <= 10 mW | 1.318 | not judged | not judged |
| model_match | loop.step_err_pct | <= 20 % | 4.727 | 19.866 | 14.904 |
| phase_step | loop.step_ps | >= 20 ps | 24.974 | 24.989 | 24.887 |
| frequency_step | loop.fstep_err_ps | >= 10 ps | 16.464 | 16.974 | 16.241 |
| cold_lock | model.lock_us | <= 2 us | 1.134 | 1.151 | 1.141 |
| relock | model.relock_us | <= 0.5 us | 0.2617 | 0.2617 | 0.265 |
| half_period_refloss | model.min_half_pct | >= 40 % | 83.22 | 75.91 | 86.77 |
| random_jitter | model.rj_ps | <= 4 ps | 0.3679 | 0.5741 | 0.3353 |
| random_jitter_stretch (stretch) | model.rj_ps | <= 3 ps | 0.3679 | 0.5741 | 0.3353 |
| loop_bandwidth | model.bw_mhz | <= 10 MHz | 0.832 | 1.05 | 3.166 |
| spine_jitter | spine.added_jitter_ps | <= 3 ps | 0.9249 | 1.5278 | 0.5343 |
| duty_low | spine.duty_min_pct | >= 47 % | 49.541 | 48.497 | 49.218 |
| duty_high | spine.duty_max_pct | <= 53 % | 51.375 | 50.555 | 51.429 |
| duty_low_stretch (stretch) | spine.duty_min_pct | >= 48 % | 49.541 | 48.497 | 49.218 |
| duty_high_stretch (stretch) | spine.duty_max_pct | <= 52 % | 51.375 | 50.555 | 51.429 |
| mux_skew | mux.skew_ps | <= 1.5 ps | 0.905 | 1.155 | 0.745 |
| pd_offset | bbpd.offset_ps | <= 1 ps | 0.418 | 0.504 | 0.355 |
| pd_decision | bbpd.decide_ps | <= 500 ps | 46.19 | 71.08 | 33.22 |
| divider_fast | div.fmax_ghz | >= 5.5 GHz | 7.5 (0 C), 7.5 (105 C) | 7.5 (0 C), 7.5 (105 C) | 7.5 (0 C), 7.5 (105 C) |
| divider_slow | div.fmin_ghz | <= 1.0 GHz | 0.9 (0 C), 0.9 (105 C) | 0.9 (0 C), 0.9 (105 C) | 0.9 (0 C), 0.9 (105 C) |
| ref_edge | refbuf.edge_ps | <= 15 ps | 4.398 | 6.045 | 3.674 |
| fb_edge | dl.fb_edge_ps | <= 15 ps | 3.939 (0 C), 5.785 (105 C) | 4.905 (0 C), 6.125 (105 C) | 3.295 (0 C), 3.899 (105 C) |
| select_margin | sel.margin_ps | >= 15 ps | 19.58 (0 C), 22.39 (105 C) | 28.31 (0 C), 23.85 (105 C) | not measured |
| select_half_period | sel.min_half_pct | >= 40 % | 99.6 (0 C), 99.1 (105 C) | 98.5 (0 C), 98.2 (105 C) | 99.7 (0 C), 99.8 (105 C) |
| select_free_run | sel.max_half_pct | <= 400 % | 233.8 (0 C), 246.1 (105 C) | 266.4 (0 C), 278.9 (105 C) | 216.3 (0 C), 227.0 (105 C) |
| logic_tests | logic.failures | <= 0  | 0.0 | not judged | not judged |
| logic_cases | logic.tests | >= 8  | 19.0 | not judged | not judged |
| logic_setup | flow.setup_slack_ns | >= 0 ns | not measured | not judged | not judged |
| logic_hold | flow.hold_slack_ns | >= 0 ns | not measured | not judged | not judged |
| logic_drc | flow.drc_violations | <= 0  | not measured | not judged | not judged |

CPU seconds of ngspice, simulated ns and wall minutes of each bench run, from the same run, with
the architecture's CPU budget a run.

| bench | where | CPU s | budget CPU s | simulated ns | wall min |
|---|---|---|---|---|---|
| bbpd | ff | 94.11 | 80 | 70.590 | 2.5 |
| bbpd | ss | 106.94 | 80 | 96.186 | 2.9 |
| bbpd | tt | 97.12 | 80 | 77.226 | 2.6 |
| div | ff 0 | 241.49 | 60 | 284.296 | 4.0 |
| div | ff 105 | 225.09 | 60 | 284.296 | 3.7 |
| div | ss 0 | 211.04 | 60 | 284.296 | 3.5 |
| div | ss 105 | 192.65 | 60 | 284.296 | 3.0 |
| div | tt 0 | 223.92 | 60 | 284.296 | 4.2 |
| div | tt 105 | 208.33 | 60 | 284.296 | 3.8 |
| dl | ff 0 | 287.90 | 150 | 57.353 | 7.5 |
| dl | ff 105 | 292.77 | 150 | 58.588 | 8.2 |
| dl | ss 0 | 309.02 | 150 | 64.758 | 8.3 |
| dl | ss 105 | 303.25 | 150 | 62.983 | 8.2 |
| dl | tt 0 | 295.06 | 150 | 59.480 | 8.2 |
| dl | tt 105 | 271.07 | 150 | 56.323 | 7.3 |
| logic | tt | no ngspice | 60 |  | 1.7 |
| loop | ff | 2319.66 | 1050 | 453.312 | 31.1 |
| loop | ss | 1296.70 | 1050 | 469.232 | 16.5 |
| loop | tt | 1519.25 | 1050 | 458.619 | 20.3 |
| model | ff | 440.68 | 300 | 124.731 | 10.9 |
| model | ss | 390.46 | 300 | 140.695 | 9.8 |
| model | tt | 423.11 | 300 | 126.440 | 10.3 |
| mux | ff | 71.59 | 100 | 16.800 | 1.8 |
| mux | ss | 70.39 | 100 | 16.800 | 1.6 |
| mux | tt | 69.86 | 100 | 16.800 | 1.7 |
| refbuf | ff | 8.59 | 10 | 6.833 | 0.2 |
| refbuf | ss | 8.54 | 10 | 6.833 | 0.2 |
| refbuf | tt | 8.57 | 10 | 6.833 | 0.2 |
| sel | ff 0 | 702.42 | 150 | 182.294 | 8.9 |
| sel | ff 105 | 638.60 | 150 | 182.284 | 8.2 |
| sel | ss 0 | 564.91 | 150 | 182.276 | 7.6 |
| sel | ss 105 | 543.13 | 150 | 182.289 | 7.3 |
| sel | tt 0 | 593.48 | 150 | 182.286 | 8.1 |
| sel | tt 105 | 566.49 | 150 | 182.291 | 8.1 |
| spine | ff | 623.88 | 300 | 581.323 | 8.8 |
| spine | ss | 486.36 | 300 | 625.458 | 6.6 |
| spine | tt | 612.79 | 300 | 593.172 | 9.2 |

The planted faults' bench runs, as each bench printed its CPU seconds of ngspice.

| fault | where | CPU s | simulated ns | wall min |
|---|---|---|---|---|
| bbpd_output_side (model) | ff | 389.98 | 124.731 | 6.3 |
| bbpd_output_side (model) | ss | 347.59 | 140.695 | 5.5 |
| bbpd_output_side (model) | tt | 384.69 | 126.440 | 6.4 |
| bbpd_trim_fins (model) | ff | failed |  | 0.0 |
| bbpd_trim_fins (model) | ss | failed |  | 0.2 |
| bbpd_trim_fins (model) | tt | failed |  | 0.0 |
| nandmux_skew (mux) | ff | 70.72 | 16.800 | 1.2 |
| nandmux_skew (mux) | ss | 69.89 | 16.800 | 1.2 |
| nandmux_skew (mux) | tt | 71.03 | 16.800 | 1.2 |
| watchdog_async_clear (logic) | tt | no ngspice |  | 1.0 |

The loop bench's transistor runs, as it printed them (CPU s of that run's ngspice alone).

| corner | run | reference cycles | simulated ns | CPU s | wall min |
|---|---|---|---|---|---|
| ff | lock | 82 | 207.250 | 1121.26 | 27.4 |
| ff | steps | 61 | 155.191 | 817.55 | 20.1 |
| ss | lock | 82 | 207.250 | 592.28 | 15.0 |
| ss | steps | 61 | 155.191 | 447.92 | 11.9 |
| tt | lock | 82 | 207.250 | 759.23 | 18.6 |
| tt | steps | 61 | 155.191 | 475.17 | 12.4 |

### Supply steps in lock

Four rows of the configuration (signoff/mdll.toml), beside the locked limits, hold the loop to a
lasting vdd step in lock. The model bench steps vdd by -2 and +2 mV in 1 ns at 300 and 400 MHz
after a cold lock (supply_step_lock counts the runs that lost lock, supply_step_half_period takes
the shortest CKOUT half-period after the step), and the loop bench's supply run at tt takes a
-2 mV step after the lock flag on transistors (supply_step_lock_transistors and
supply_step_half_period_transistors). The ring period moves 0.23 to 0.28% a mV in the model
bench's supply decks (hand runs at tt, ss and ff on commit ee34778, schematic), so a 2 mV step moves
the lock code 19 to 40 LSB (the code moves of those runs' supply cases on commit 785627b, model).

| run | commit | lock held | back inside 1 ps | CKOUT half-period after the step |
|---|---|---|---|---|
| model bench, tt, ss, ff (model) | ee34778, before re-acquisition | 0 of 4 at each corner | after a band-search rerun | 68.53 to 285.6% |
| model bench, tt, ss, ff (model) | 785627b | 4 of 4 at each corner | 156 to 254 ns after the step | 87.14 to 110.2% |
| loop bench supply run, tt (schematic) | 32abf37, before re-acquisition | no: lock fell 171.9 ns after the step and injection restarted | not in the run | 93.32 to 256.9% |
| loop bench supply run, tt (schematic) | 785627b | yes, the code moved 27 LSB | 69 cycles after the step | 93.32 to 103.97% |

The supply run is 181 reference cycles. At 180 cycles (452 simulated ns) it took 1355 CPU s and
24.3 minutes of wall time by hand (`signoff sim signoff/mdll.toml loop --corner tt` on commit
785627b, beside the lock and step runs and three model bench runs), against 765 CPU s for the lock
run beside it. Its lock flag came about 88 cycles in there, after the qualification of 64 cycles
(the model of the same schedule at tt), and the phase error needed 69 cycles after the step on
transistors, which set its length. Since commit 4c93c2a inj_en rises a reference cycle later after
the enable, so the step and every count after it come a cycle later.

### Temperature drift in lock

Two more rows of the configuration hold lock through temperature drift: the model bench locks at
one end of 0 to 105 C and moves the ring's delays to the other end's over 100 us, at 300, 350 and
400 MHz and both ways (drift_lock counts the runs that lost lock or reran band search,
drift_half_period takes the shortest CKOUT half-period). The end delays are the corner's tables
scaled band by band by the delay-line bench's band-end periods at each temperature
(model/temperature.json, from CI run AG and hand run AH, schematic). A band's period at a fixed
code moves by 0.32 to 1.21 of its fine span over that range (the delay-line bench's band-end periods of CI run AG and hand run AH against the spans of the model tables of commit ee34778, schematic), so the logic changes band at a fine rail in lock, with the band step
that band search counts (doc/logic.rst, Lock), and only a rail at an end of the range is a loss.

| run | commit | drifts that held | band changes in one drift | shortest CKOUT half-period |
|---|---|---|---|---|
| run AM, model bench by hand, tt, ss, ff (model) | 24c5737 | 6 of 6 at each corner | up to 3 | 74.96% |
| run AN, `make band-change`, tt, ss, ff (schematic) | 24c5737 | one change down and one up, codes held after it | 1 | 86.24% |

### Enable order

The loop bench's enable sweep (Run time below, doc/enable_sweep.rst) enables the whole core on
transistors in the order in which mdll_ctrl puts a start's codes on the line, read from the RTL.
inj_en rises a REFB cycle after the edge that loads the codes (doc/logic.rst, Start-up), so they
reach the line half a reference period before any REFB rise that div8sel can take as the first of
its count. Half periods below are shares of T_ref/16, from en's rise.

| run | RTL | corners | shortest LIN | shortest CKOUT | longest CKOUT |
|---|---|---|---|---|---|
| runs AR and AS, `make enable-sweep` (schematic) | commit be028c2, inj_en on the edge that loads the codes | tt, ss | 25.70, 26.82% | 33.62, 14.72% | 943.25, 950.63% |
| run AT, loop bench by hand (schematic) | commit 4c93c2a | tt, ss, ff | 68.94, 63.31, 72.29% | 68.29, 59.90, 71.52% | 268.28, 265.75, 218.40% |

## The delay line

The line has four shunt-capacitor stages. Each stage is a 14-fin inverter, written as seven 2-fin
devices a type so that their threshold offsets average, loaded by a fixed 40-fin gate capacitor,
four binary-weighted band units (a series nmos switch and a pmos gate capacitor, parked at vdd while
off) and the fine loads. A fine load is a pmos fin with its gate on the stage output and its source
and drain on an active-high code net, so nothing switched hangs on the output and the LSB is the
difference between one fin with and without a channel. Every load is then a pmos gate capacitor,
large while the output is low, so the fine code bends both ring edges as the band does and outdrv's
trip point takes the duty offset back at every code. The fine code has 10 bits. Bit 0 is one fin
on the first stage, bit 1 one fin on each of the first two, and every other bit puts a quarter of
its fins on each stage, so stages in opposite phase carry the same load within one fin. The code
nets are driven by finedrv, two inverters a bit shared by the four stages.

The 14-fin drivers keep band 0 at fine 0 above 3.4 GHz at ss and 105 C with doubled wire loads
(3.4726 GHz, dl bench by hand on commit 06caf74), while band 15 at fine 1023 stays at 2.1682 GHz at
ff and 0 C. With the 12-fin drivers the top band fell to 3.19 GHz there (make wires on commit 9c5b74f).

## Changes from the plan

| item | plan | design | reason |
|---|---|---|---|
| fine bits | about 9, nmos and pmos halves on two stages | 10, all pmos-type like the band and fixed loads, spread over four stages | duty cycle over the fine code; LSB below 0.125 ps of period at ss (at most 0.078 ps in run E) |
| finedrv | none | one leaf cell of code drivers | a weak driver in each stage made the major carry step backwards |
| sci_stage ports | fine bits | fine9..fine0, the active-high fine-load nets from finedrv | the drivers are shared |
| fbtap | one inverter | three tapered inverters | FB edge at the upper bands |
| div8sel ports | no reference input | `ref` added | the window rule and the enable re-phasing sample REFB |
| bbpd | FB against a mid-rail bias | FB against REFB | the amplifier's opening time gave 5 to 40 ps of offset (hand runs of the bbpd bench, see the design failures) |
| outdrv | balanced first stage | 16:12 fins, trip point below mid-rail | takes back the ring's own duty offset of about 2% at CKOUT (hand runs of the spine bench, see the design failures) |
| detector input | bbpd.d on FB | bbpd.d on its own fbtap from LOUT | the detector's load on FB moved with REFB's level and made the four cycles with REFB high 1 ps longer (spur bench, see the design failures) |
| refbuf | taper 2, 3, 5, 8 fins | taper 2, 5, 12, 32 fins | REFB's edge matched to FB's, so both mux paths have the same delay |
| div8sel ports | `ck ref en sel selb div8 cnt` | `injecting` added after `div8` | the logic counts decisions only once the windows act |
| accumulator | acquisition with halving steps, then tracking at 2^-K LSB a decision | re-acquisition from the held code after 2^(K+1) + 4 decisions of one sign in tracking | a lasting supply step of 2 mV moves the lock code 19 to 40 LSB (model bench on commit 785627b, model), which tracking cannot follow inside the loss rule's run (doc/design_failures.rst, Lock lost after a lasting supply step) |
| fine rail in lock | band search keeps the band that puts the lock code nearer the middle of its span, and a rail hops to the neighbouring band at the fine code of the two bands' middle-code counts, with inj_en low across the switch | band search as before; a rail moves the band by one with the band step from the found band's counts at fine 0 and 512 and its slower neighbour's at fine 0, injection kept on; only the range's ends are losses | a 0 to 105 C drift moves a band's period by up to 1.21 of its fine span (the delay-line bench's band-end periods of CI run AG and hand run AH against the spans of the model tables of commit ee34778, schematic), so a centred code would still reach a rail (doc/design_failures.rst, Lock lost through temperature drift); the step needs no new trial, and a change with injection on left CKOUT half-periods of at least 86.24% on transistors (run AN, doc/band_change.rst) |

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy; its first lines say that it
is a deliberate test bug. signoff runs the named row's bench on the copy and counts the fault as
caught when that row fails with a value.

| fault | slip | row it must fail |
|---|---|---|
| nandmux_skew | the mux's feedback NAND loses one of its four repeated pull-downs | mux_skew |
| watchdog_async_clear | the clear of inj_en and locked loses ref_lost and keeps only the reset | logic_tests |
| bbpd_output_side | the detector's output taken from the late side of its hold latch | cold_lock (model) |
| bbpd_trim_fins | ten fins on the detector's trim device where one was meant | cold_lock (model) |

bbpd_trim_fins is a listed miss (signoff/pending): it stops the detector from resolving, so the
model bench has no detector to fit and cold_lock has no value rather than a failing one. The model
bench then stops its noise decks and exits at once (a few CPU seconds a corner in run Y). The
model bench measures the detector's sense as well as its offset, so with bbpd_output_side its
loop walks away from lock, and a lock that never comes is printed as the run's remaining length.
A lock after the flag must hold eight compares in a row inside the dither, so the runaway loop no
longer counts as locked where it passes through zero (at tt it had met cold_lock at 1.284 us with
218 ps of error, doc/design_failures.rst, A runaway loop counted as locked). In run Y the fault
gave cold_lock 11.95 us at tt, ss and ff (no lock), against 2 (model). The layout fault waits
for the logic's routed layout.

## Run time

The CPU and wall time of every bench run of run Y are in the tables above, beside the
architecture's budget a run. signoff starts the benches in the order in which their rows first
appear in the limits (loop, dl, model, spine, mux, bbpd, div, refbuf, sel, logic), eight runs at a
time, and runs the faults after them, side by side, each fault's three corners two at a time.

| part of run Y | CPU s | architecture's budget |
|---|---|---|
| bench runs' ngspice, spec group | 15319 | 7680 (the budget table less logic, flow, tests and faults) |
| the model bench's RTL cases in Icarus | 503 | in the model's 300 a run |
| faults: bbpd_output_side (1122 s of ngspice, 479 s of RTL) and nandmux_skew (212 s) | 1813 | 2560 with the flow's fault |
| tests (`make test`) | 15 | 60 |
| the rest: the logic bench and watchdog_async_clear (no ngspice), bbpd_trim_fins (stopped at its first detector deck), the benches' own Python, signoff, pip | 238 | 60 for the logic bench |
| all of `.ci/run` (`/usr/bin/time`, user and system) | 17888 | 10800 |

Run Y took 46.3 minutes of wall time and 17888 s of CPU, both over the specification's aims of 30
minutes here and 10800 s, the latter so that a machine with two cores stays inside CI's 120
minutes (about 149 minutes there). Both stay on the pending list as `ci_time`. The loop (5136 s),
sel (3609 s), spine (1723 s), dl (1759 s) and div (1303 s) benches take most of it, and each is
over its budget with its rows' meaning kept:

- loop (1297 to 2320 CPU s a corner against 1050): two transistor runs of the whole core with
  mdll_ctrl through d_cosim (82 and 61 reference cycles, 207 and 155 ns) and the block fit. Both
  schedules are held by the rows' own windows: in hand runs of commits 0881166 and 129e658 the
  lock window held 37 cycles at tt and ss against the 32 the spur needs, and the step run at ss
  settled 20 cycles after the frequency step, one cycle inside its 61. At ff every deck keeps a
  charge tolerance of 1 fC, because 3 and 5 fC collapsed on a REFB edge, and that costs about 5 CPU
  s a simulated nanosecond against about 3 at tt and ss.
- sel (543 to 702 CPU s a run against 150): 32 enables at most 10 ps apart across one ring
  period, each about 12.5 ring periods, the stops and the lock offsets, 182 simulated ns. Every
  simulated nanosecond but about ten ring periods a part lies inside a measured stretch, and a
  point costs 3.6 Newton iterations on 388 merged transistors at 2 ps. Longer steps stop on the
  detector's tail (doc/design_failures.rst, Collapses named on xref.mid1 are the detector's tail)
  or move the ring period by 0.3 ps or more.
- spine (486 to 624 CPU s a corner against 300): the 42 seeded duty runs are now a ring deck of one
  div8sel count and a spine deck that replays it, and the seeded ring decks alone took about 410 s
  at tt and ff by hand on commit 0ee0eb2 (about 10.3 ring periods of about 500 transistors with
  their own offsets at 3 ps).
- dl (271 to 309 CPU s a run against 150): the measuring windows of 1.5 expected periods for each
  code of every band, at the 1 ps step that the LSBs need, are 39.6 of the 56.3 simulated ns at tt
  and 105 C (about 179 s at run W's CPU a nanosecond, an estimate), and div8sel is 182 of the
  deck's 381 merged transistors.
- div (193 to 241 CPU s a run against 60): the up run, most of whose steps are the fast end's
  0.1 GHz steps from 5.3 to 6.6 GHz, took 126 of 208 CPU s at tt and 105 C by hand on commit
  3d9cb93, since each step takes 24 cycles at 50 to 58 points a cycle.
- model (390 to 441 ngspice CPU s a corner and about 168 s of RTL cases against 300): the fitted
  tables feed model_match, which is 19.866% at ss against 20, so the ring and window decks were
  left as they were, and the reference-loss sweep of 2000 stops takes about 170 s of RTL a corner.

The spec group ended at minute 34.2 and the faults took 11.8 minutes more. The loop at ff took
31.1 minutes of wall time, its lock run 27.4 minutes (inside the specification's 30, against 30.6
in run W) and its step run 20.1. The CPU seconds of a run depend on what runs beside it: the sel
bench's tt and ss decks are the same as in run W and took 5 to 12% more CPU in run Y, and the ff
lock run of the loop took 1121 CPU s here against 843 s in a hand run of commit 87e1514 with only
the three loop corners on the machine.

### Run AA and the machine's speed

Run AA is `CI=true .ci/run` with an empty HOME on a fresh clone of commit 92c28a7, on this machine
with nothing else running, timed by `/usr/bin/time`. It ended SIGNOFF OPEN (exit 0), with every
row's figure as in run Y and the same four misses, in 55.7 minutes (spec group 2554 s, faults
765 s) and 22120 s of CPU. Its decks are those of run Y, and only the RTL cases' harness and the
plant changed, yet every bench's ngspice took more CPU than in run Y. The machine ran slower that
day: after run AA the refbuf bench alone took 11.83 CPU s against 8.57 s in run Y under CI's load,
and one 3 ns sel deck alone took 17.19 s at 12:28 against 11.7 s at 09:57 the same morning with two or three other runs beside it. CPU
seconds on this machine can therefore move by up to half between runs of the same deck, and a
bench change is judged against its own before and after runs, not against another day's CI.

| part | run Y CPU s | run AA CPU s | AA / Y |
|---|---|---|---|
| loop | 5136 | 6823 | 1.33 |
| sel | 3609 | 3936 | 1.09 |
| dl | 1759 | 2442 | 1.39 |
| spine | 1723 | 2302 | 1.34 |
| div | 1303 | 1752 | 1.34 |
| model (ngspice) | 1254 | 1460 | 1.16 |
| mux, bbpd, refbuf | 536 | 705 | 1.32 |
| model's RTL cases | 503 | 329 | 0.65 |
| faults' ngspice | 1334 | 1831 | 1.37 |
| faults' RTL cases | 479 | 293 | 0.61 |
| all of `.ci/run` | 17888 | 22120 | 1.24 |

The RTL cases are the only part that changed, and they took 35 to 39% less CPU on the slower
machine. At run Y's speed (the benches' ngspice ratio of 1.27) they would have saved about 490 s
and the logic bench about 36 s, so run AA's commit would take about 17360 s on run Y's machine (an
estimate). The loop's ff lock run took 35.7 minutes of wall time in run AA (1425 CPU s), over the
specification's 30 minutes, and its step run 26.8 minutes; at tt and ss the lock runs took 24.4
and 20.1 minutes.

### Run AD, commit 9b773e2

Run AD is `CI=true .ci/run` with an empty HOME on a fresh clone of commit 9b773e2, which brings in
re-acquisition and the supply steps, on this machine with nothing else running. It ended SIGNOFF
OPEN (exit 0) with the misses of run Y, in 50.3 minutes (spec group 2372 s, faults 629 s) and
20337 s of CPU, against run AB's 50.1 minutes and 20305 s on commit 385b9fc. Every row of the
limits has run Y's figure but half_period_injection at tt, 93.32% against 98.34%, because it now
also takes the supply run's half-periods. The four supply rows were met: supply_step_lock 0 runs
lost at every corner, supply_step_half_period 87.14 to 94.28% (model), and on transistors at tt
supply_step_lock_transistors 1 and supply_step_half_period_transistors 93.322%. The loop bench took
39.5 minutes at tt, where the supply run took 37.7 minutes and 1506 CPU s, and 36.3 minutes at ff,
where the lock run took 31.9 minutes.

Run AE, the same CI run on a fresh clone of commit 0276308, which adds the listed miss
large_frequency_steps_drop_lock to the logic bench, ended SIGNOFF OPEN (exit 0) in 49.7 minutes
(spec group 2263 s, faults 708 s) and 19719 s of CPU. Every row has run AD's figure but
logic_cases, 21 against 20. The logic bench printed the listed miss and 0 failures, and under
watchdog_async_clear 2 failures, so that fault was caught.

Run AF, the same CI run on a fresh clone of commit 4549203, which adds the loop bench's enable
sweep, ended SIGNOFF OPEN (exit 0) in 69.7 minutes (spec group 3476 s, faults 691 s) and 28999 s
of CPU, with the misses of run Y. Every row has run AE's figure but half_period_injection, which
now takes the sweep's shortest CKOUT half-period: 74.31, 63.05 and 76.54% at tt, ss and ff
(schematic), with the first window's reference at most 38.0, 50.4 and 37.5 ps before LOUT fell
with the ring 128 LSB slow. The sweeps' 93 decks a corner took 1972, 1856 and 2862 CPU s and 33.1,
32.0 and 44.8 minutes beside the loop's runs; the tt supply run then took 55.7 minutes and the ff
lock run 47.5 (pending `loop_time` and `ci_time`).

Run AO, the same CI run on a fresh clone of commit 95a2c75, which adds the model bench's
temperature drift case and the band change at a fine rail, ended SIGNOFF OPEN (exit 0) in 68.8
minutes (spec group 3252 s, faults 860 s) and 27711 s of CPU, with the misses of run Y. The two
drift rows were met: drift_lock 0 runs lost at every corner and drift_half_period 93.36, 74.96
and 90.46% at tt, ss and ff (model). The band now reaches the line on REFB's fall with the fine
code, which moves the model's lock histories, so cold_lock at ss is 1.154 against 1.151 us,
loop_bandwidth 1.188 and 1.034 against 0.832 and 1.05 MHz at tt and ss, and
supply_step_half_period at tt 92.02 against 92.16%; every other row has run AF's figure, and
logic_cases is 22. The model bench's RTL cases took 225 to 227 CPU s a corner, about 110 s more.

Runs AT and AU are the loop and model benches by hand at tt, ss and ff on commit 4c93c2a, where
inj_en rises a REFB cycle after the codes of a start are loaded and the enable sweep takes the
logic's own order (`signoff sim signoff/mdll.toml loop` and `model`, the six side by side with
make enable-sweep runs AR and AS). Every row of the two benches was met. Against run AO:
- half_period_injection took the new sweep's 68.29, 59.90 and 71.52% at tt, ss and ff (schematic).
- The loop's lock run meets its restart a cycle later and at another ring phase: lock 0.339 ps at
  tt (0.378 before), start_error 16.91, 16.57 and 16.082 ps, and reference_spur -54.388 dBc at tt
  (schematic).
- The supply run held lock, with CKOUT half periods of at least 93.351% and the phase error back
  inside 1 ps 68 cycles after the step (schematic).
- Every step row kept its figure.
- In the model, cold_lock is 1.138, 1.158 and 1.144 us, relock 0.2683, 0.265 and 0.2683 us,
  half_period_refloss 83.21, 76.19 and 86.77%, loop_bandwidth 1.188, 1.125 and 3.56 MHz, and
  drift_half_period 93.36, 74.95 and 90.46%. That is about a reference cycle more to each lock
  (model).
- The sweeps took 138, 109 and 77 decks (1160, 1003 and 712 simulated ns), and 4553, 3763 and
  4038 CPU s, against run AF's 93 decks and 1972, 1856 and 2862 CPU s.
- At tt the supply run's time step collapsed at 2 ps and the run was taken again at 1.5 ps: 3834
  CPU s for both and 99.3 minutes on the shared machine. Its deck now takes a charge tolerance of
  3 fC and goes through at 2 ps: 2439 CPU s by hand, lock held and CKOUT at least 93.53% (schematic)
  (doc/design_failures.rst, Supply run collapsed at 2 ps).

### What each bench changed for run time

Each change was checked by a run of its bench before and after at one corner or more (hand runs,
`signoff sim`, schematic unless marked model, on a machine shared with other bench runs, so their
CPU seconds read higher than in CI's table above). The rows' figures are those the bench printed.

| bench | change | before | after | figures |
|---|---|---|---|---|
| div | 0.1 GHz steps from 0.9 to 1.5 GHz and from 5.3 to 6.6 GHz, past the ring's fastest code (6.55 GHz at ff and 0 C), with 0.5 GHz points between and above (30 steps against 67); the last reference pulse runs past the stop, so the down run takes 24 ps; an 8-cycle delays run | 547.64 CPU s, 120082 points (tt, 105 C, commit 5cde739) | 208.46 CPU s, 53400 points (commit 3d9cb93) | fmax 7.5 and fmin 0.9 GHz, both bounds, no step failed, before and after at all six points; ref_delay 10.04 to 9.94 ps from the shorter delays run |
| spine | each duty run is a seeded ring deck of one div8sel count and a seeded spine deck that replays it over three counts, both cut from one flattening of the whole chain, so every device keeps its offset | 1392.74, 955.92 and 1535.18 CPU s at tt, ss and ff (commit 5cde739) | 679.29, 548.27 and 706.15 (commit 0ee0eb2) | duty_min 49.537 to 49.541, 48.487 to 48.497 and 49.229 to 49.218%; duty_max 51.360 to 51.375, 50.562 to 50.555 and 51.469 to 51.429%; spine_jitter unchanged; single seeds moved by up to 0.031, 0.050 and 0.093%, set by the old one-deck runs' lock to their time step (doc/design_failures.rst, Ring period locked to the time step) |
| sel | at ff the main run takes 2 ps at a charge tolerance of 3e-17 and falls back to the old 1 ps (0 C) or 1.5 ps (105 C) | 1074.3 and 748.95 CPU s at ff, 0 and 105 C (commit 5cde739) | 771.03 and 639.17 (commits 767eb29, 08c7d38) | every figure within 0.1 ps or 0.3 points; tt and ss decks unchanged |
| loop | the tt lock run takes a charge tolerance of 3 fC and goes through at 2 ps, where it collapsed and reran at 1.5 ps | lock run 1119.06 CPU s, bench 2011.60 (tt, commit 5cde739) | lock run 792.01, bench 1639.76 (commit 0881166) | lock 0.335 to 0.378 ps, start_error 17.985 to 16.939 ps, spur -53.737 to -53.548 dBc, half period 98.31 to 98.34%, because the 2 ps run meets the restart at another ring phase; the step rows are unchanged (same deck) |
| model | the noise decks pack their 36 kicks 1.25 periods apart and skip the direct Newton at their held points; a failed fit stops the noise decks beside it | 539.82 ngspice CPU s (tt, commit 5cde739) | 470.57 (commit ccb3862) | the fitted tables are byte-identical at tt, ss and ff; rj_ps 0.3858 to 0.3679 ps and bw_mhz 0.8135 to 0.832 MHz at tt with the kick order (doc/design_failures.rst, Kick estimate moved with the kick order); the bbpd_trim_fins fault run from about 300 CPU s (an estimate from the noise decks' time) to 4.3 |
| model (cases) | a lock after the flag needs eight compares in a row inside the dither | cold_lock 1.134 us at tt; under bbpd_output_side 1.284 us with 218 ps of error, met | cold_lock 1.134 us (commit 985c8a6); under the fault 11.95 us, missed (model) | a loop that ran away through zero was taken as locked |
| model (cases) and logic | the harness writes cnt and early, which only flip-flops clocked by REFB read, together with the next event of another input and at that event's time, so about two thirds of the plant's events take no step of the simulator (a test holds the RTL to that); the plant looks up its handlers and REFB's level without per-event work | RTL cases 183.45 CPU s with run Z's tt tables (commit 642fc74, by hand, nothing else running); logic bench 69.6 CPU s | 93.58 (commit 031bb32, machine shared with a loop run); logic bench 33.0 | every one of the cases' 52 figures byte-identical (results.json); the logic bench's 19 cases passed over the same 269398.11 simulated ns, and under watchdog_async_clear 2 of 19 failed before and after |
| dl | the probe's four codes are not run again in the line deck unless their band takes LSB pairs; a one-bit step waits 0.2 of a period | 334.07 CPU s, 60.248 ns (tt, 105 C, commit 5cde739) | 319.49, 56.323 ns (commit d9a59ac) | dither 0.5815 to 0.5678 ps (the slots start elsewhere on the step grid, LSBs 0.0038 ps rms apart), f_lo and f_hi within 0.0001 GHz, band_overlap within 0.01 points, fb_edge unchanged |
| mux | the select switches 50 ps earlier and the run ends 150 ps sooner; the seeded runs drive LOUT with the nominal run's own LOUT in place of the two line stages and LOUT's loads, cut from the whole flattened deck | 142.5 CPU s (tt, commit 5cde739) | 74.12 (commit 2db80e2) | skew 0.904 to 0.905 ps; no seeded delay moved by more than 0.0021 ps |

The loop bench runs two transistor runs side by side, each with mdll_ctrl through d_cosim and every
analog block on transistors, and fits the model from its own block measurements in a third thread.
The lock run starts from a preset about 17 ps from the free-running lock estimate, goes through the
normal enable to lock and keeps a locked window of at least 32 reference cycles, opened two cycles
after the decisions alternate (83 cycles in all). The step run starts at the lock code, takes the
25 ps phase step after the decisions alternate, eight cycles later a frequency step of 16 ps a
period with acquire force held, and runs until that step has settled (62 cycles). At tt a third
run, the supply run, starts at the lock code as the step run does, takes a lasting vdd step of
-2 mV in 1 ns at cycle 97, eight cycles after the model's lock flag, and runs 84 cycles more for
the re-acquisition and the phase error's return inside 1 ps (181 cycles). All of them preset
the band that band search picks at their corner. Beside them, three at a time, go the enable
sweep's decks (`benches/enable_sweep.py`): the whole core with the logic's codes and en from
sources, each deck one enable in the order in which mdll_ctrl puts the start's codes on the line,
which the bench reads from the RTL itself (`tb/enable_order.py`, mdll_ctrl in Icarus with the
plant on the corner's model tables). At every corner the starts after band search at 300 MHz take
the ring 128 LSB (band search's largest residual) slow and fast of its lock code, with the last
trial code 128 LSB further out until the codes arrive; at tt the host starts from IDLE write band
5 with fine 384 and 180 at 400 MHz, and at ss band 5 with fine 128 at 300 MHz, with the reset
code until the codes arrive. The reference's phase steps across one ring period by 13 ps, and by
1 ps through the step before the earliest reference rise that cut LIN's low phase in the first
window; each deck runs two reference periods past the enable's rise, since div8sel re-phases on
that rise or the next. Its shortest CKOUT half-period goes into half_period_injection beside the
transistor runs', and the bench prints each deck's shortest LIN and CKOUT and longest CKOUT
half-periods. `make enable-sweep` runs the sweep alone (doc/enable_sweep.rst). The model runs each schedule from the same code,
enable and ring phase. In run Y the lock runs took 18.6, 15.0 and 27.4 minutes of wall time at tt,
ss and ff and the step runs 12.4, 11.9 and 20.1. By hand, with the three corners side by side and
nothing else running (`signoff sim signoff/mdll.toml loop` at tt, ss and ff on a fresh clone of
commit 36e1e9b, whose benches are those of run Y), the lock run took 11.9, 9.2 and 17.8 minutes
(706, 547 and 1063 CPU s) and the step run 7.4, 6.9 and 13.1 minutes, with every loop row as in
run Y, so at ff the design aim of 12 minutes a run is missed (pending `loop_time`). On commit
87e1514 the same hand runs had taken 8.2, 7.8 and 14.4 minutes for the lock run (doc/loop_full.rst). The specification's two shorter runs for a corner
over 30 minutes are not built, since no run is over 30 minutes in run Y. The whole run (122 cycles,
121 before commit 4c93c2a) stays as `make loop-full`, which took 12.7, 11.9 and 22.0 minutes by hand on commit 87e1514 with
every loop row met (doc/loop_full.rst).

## Doubled wire loads

No analog block is drawn on this kit, so doubled wire loads (kw = 2) stand in for the layout
step; CI judges kw = 1 (pending `wire_loads_doubled`). `make wires` ran every corner bench at tt,
ss and ff with kw = 2 on commit b02160d (doc/wires.rst, schematic), and doc/margins.rst sets
each row's margin there against run W's at kw = 1. Every row has a figure at kw = 2. Headline
shifts:

- The line is slower: range_high falls by about 0.24 GHz at every corner (3.4726 GHz at ss and
  105 C against 3.2), band_overlap loses 1.2 to 2.4 points and fb_edge up to 0.97 ps; dither
  moves by under 0.03 ps.
- The spine: spine_jitter rises by 0.4 to 1.1 ps (2.674 ps at ss against 3), and the duty rows
  stay inside 48.369 to 51.909%.
- The loop locks at every corner (0.564, 0.481 and 0.299 ps) and its power at tt rises from 1.318
  to 2.150 mW. model_match misses at ss (23.585% against 20), where the model settles 7 LSB from
  the transistors (doc/design_failures.rst, Model against the transistors at ss with doubled wire
  loads).
- select_margin at ff reads 14.61 ps at 105 C against 15, with every window open. At kw = 1 the
  quarter-early window at ff does not open, so run W's values hold no select_margin at any corner,
  because signoff leaves out a row that some run gave no value for; the sel bench printed 19.58
  and 22.39 ps at tt and 28.31 and 23.85 ps at ss there.
- mux_skew, pd_offset, ref_edge and the divider rows move by under 0.24 ps or not at all.

## Getting started

The project needs ngspice 45 with the OSDI BSIM-CMG model, Icarus Verilog, Python 3.11 and the
ASAP7 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against
the locked limits. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list.

```
python3 -m pip install numpy scipy matplotlib cocotb pytest
make loop          # the transistor loop with mdll_ctrl through d_cosim, at typical
make test          # tests of the measurement code, the model and the RTL
```

`make BENCH CORNER=ss` runs one bench at one corner (`refbuf mux spur dl div sel bbpd spine model
loop logic`), `make signoff` runs the whole sign-off, and `.ci/run` is what CI runs. These make
targets run outside CI and their results are recorded in doc/: `make loop-full CORNER=ff` runs the
transistor loop as one run of 122 reference cycles, as it was before the split (doc/loop_full.rst),
`make loop300` runs the transistor loop once at 300 MHz at ss, `make enable-sweep CORNER=tt` runs
the loop bench's enable sweep alone (doc/enable_sweep.rst), `make duty-range CORNER=ss` runs
the spine bench with its seeded duty runs at 2.4 GHz as well as 3.2 GHz (doc/runs_outside_ci.rst), `make crossings` runs each block's
shortest bench, the model bench and the loop at the range crossings and writes doc/crossings.rst,
`make wires` runs every corner bench at tt, ss and ff with doubled wire loads and writes
doc/wires.rst, `make margins` writes each row's margin at both wire loads in doc/margins.rst, and
`make band-change CORNER=ss` runs a band change in lock on transistors (doc/band_change.rst).
The spur bench has no row, so signoff does not run it:
`make spur` gives the difference between the ring periods with REFB high and low, and `make
spur-split` adds the two variants that split it between the mux and the detector.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells, one subcircuit a file, and the levels dline, spine and mdll |
| benches/ | the benches (`python3 benches/NAME.py`, run by signoff), the run helpers, the measurement code, the noise estimate and loop_top, the wrapper that runs mdll_ctrl in the transistor loop |
| rtl/ | mdll_ctrl and its modules: seq, band_search, bb_acc, lock_det, ref_watchdog and regs |
| model/ | the edge-by-edge model, its jitter relations and the typical tables for the logic bench |
| tb/ | the logic bench, mdll_ctrl in Icarus through cocotb against the model, and the runs of mdll_ctrl that the loop bench takes its model runs and its enable order from |
| tools/ | the runners of the range crossings and of the doubled wire loads, and the margin table |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, the model, the noise estimate and the RTL, planted faults, test inputs |
| doc/ | design notes, the logic, the review table, the crossings and plots |
