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
decision in tracking. Before that, mdll_ctrl picks the band by counting ring cycles against
the reference, and afterwards it flags lock and watches for a lost reference. The detector has
its own copy of the tap, so its input load, which changes with REFB's level, stays off the ring's
own feedback node. doc/logic.rst describes the logic, its ports and its registers.

## Results

Every figure is schematic (ngspice on the hand-written netlists with estimated wire loads) unless
it is marked model or estimate. There is no layout.

### Run W, commit 97d063a

Run W is `CI=true .ci/run` with an empty HOME on a fresh clone of commit 97d063a in a new
temporary folder, on this machine (8 cores) with nothing else running, timed by `/usr/bin/time`.
It ended SIGNOFF OPEN (exit 0): every failure is on the pending list. It took 52.6 minutes in all
(spec group 2532 s, faults 612 s) and 21142 s of CPU. Three of the four planted faults were
caught, and bbpd_trim_fins is the listed miss. Commit 97d063a carries the 14-fin line with
pmos-type fine loads, the spine split and outdrv at 16:12 fins (findings 22 and 24 of the corners
review), the divider bench swept to 7.5 GHz from the line's own stage (finding 23), and the loop
and sel benches at the bands that band search picks. Against run V (commit 2450b5f, the 12-fin
line) duty_low at ss rose from 46.964 to 48.487%, and every duty row, the stretch rows too, is now
met. The sel bench at ff loses the quarter-early window at 0 and 105 C, so select_margin has no
figure there (pending, doc/design_failures.rst, Window lost at ff after a quarter-early edge).
Run U, on commit ed4586c of the same line, failed on the loop's schedule and a divider stall,
both mended since (doc/design_failures.rst, Loop and divider benches in run U).

The tables were written by `python3 doc/results.py` from run W's folder. A row that signoff left
unmeasured, because some of its runs gave no value, shows what the other runs printed. The dl, div
and sel rows are taken at 0 and 105 C at each corner. Every figure is schematic unless the row
says model, and model.rj_ps is an estimate from .noise and simulated sensitivities. The loop rows
come from the loop bench's two transistor runs: lock, start_error, loop_frequency, reference_spur
and power from the lock run, phase_step, frequency_step and model_match from the step run, and
half_period_injection from both.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| lock_typical | loop.final_err_ps | <= 2 ps | 0.335 | not judged | not judged |
| lock | loop.final_err_ps | <= 2 ps | 0.335 | 0.579 | 0.29 |
| start_error | loop.start_err_ps | >= 10 ps | 17.985 | 16.606 | 16.252 |
| loop_frequency | loop.fout_ghz | >= 3.199 and <= 3.201 GHz | 3.2 | 3.2 | 3.2 |
| range_low | dl.f_lo_ghz | <= 2.4 GHz | 1.8702 (0 C), 1.6284 (105 C) | 1.5479 (0 C), 1.3466 (105 C) | 2.1682 (0 C), 1.8978 (105 C) |
| range_high | dl.f_hi_ghz | >= 3.2 GHz | 5.1856 (0 C), 4.7871 (105 C) | 3.9775 (0 C), 3.7006 (105 C) | 6.5478 (0 C), 6.0126 (105 C) |
| band_overlap | dl.overlap_pct | >= 10 % | 68.04 (0 C), 68.7 (105 C) | 65.62 (0 C), 66.61 (105 C) | 70.83 (0 C), 71.29 (105 C) |
| dither | dl.dither_ps | <= 1 ps | 0.5427 (0 C), 0.5815 (105 C) | 0.5584 (0 C), 0.6287 (105 C) | 0.531 (0 C), 0.5678 (105 C) |
| reference_spur | loop.spur_dbc | <= -35 dBc | -53.737 | -50.74 | -54.214 |
| half_period_injection | loop.min_half_pct | >= 40 % | 98.31 | 95.99 | 98.88 |
| power | loop.power_mw | <= 10 mW | 1.318 | not judged | not judged |
| model_match | loop.step_err_pct | <= 20 % | 4.727 | 19.866 | 14.904 |
| phase_step | loop.step_ps | >= 20 ps | 24.974 | 24.989 | 24.887 |
| frequency_step | loop.fstep_err_ps | >= 10 ps | 16.464 | 16.974 | 16.241 |
| cold_lock | model.lock_us | <= 2 us | 1.134 | 1.151 | 1.141 |
| relock | model.relock_us | <= 0.5 us | 0.2617 | 0.2617 | 0.265 |
| half_period_refloss | model.min_half_pct | >= 40 % | 83.22 | 75.91 | 86.77 |
| random_jitter | model.rj_ps | <= 4 ps | 0.3858 | 0.5746 | 0.3374 |
| random_jitter_stretch (stretch) | model.rj_ps | <= 3 ps | 0.3858 | 0.5746 | 0.3374 |
| loop_bandwidth | model.bw_mhz | <= 10 MHz | 0.8135 | 1.05 | 2.95 |
| spine_jitter | spine.added_jitter_ps | <= 3 ps | 0.9249 | 1.5278 | 0.5343 |
| duty_low | spine.duty_min_pct | >= 47 % | 49.537 | 48.487 | 49.229 |
| duty_high | spine.duty_max_pct | <= 53 % | 51.36 | 50.562 | 51.469 |
| duty_low_stretch (stretch) | spine.duty_min_pct | >= 48 % | 49.537 | 48.487 | 49.229 |
| duty_high_stretch (stretch) | spine.duty_max_pct | <= 52 % | 51.36 | 50.562 | 51.469 |
| mux_skew | mux.skew_ps | <= 1.5 ps | 0.904 | 1.155 | 0.746 |
| pd_offset | bbpd.offset_ps | <= 1 ps | 0.418 | 0.504 | 0.355 |
| pd_decision | bbpd.decide_ps | <= 500 ps | 46.19 | 71.08 | 33.22 |
| divider_fast | div.fmax_ghz | >= 5.5 GHz | 7.5 (0 C), 7.5 (105 C) | 7.5 (0 C), 7.5 (105 C) | 7.5 (0 C), 7.5 (105 C) |
| divider_slow | div.fmin_ghz | <= 1.0 GHz | 0.9 (0 C), 0.9 (105 C) | 0.9 (0 C), 0.9 (105 C) | 0.9 (0 C), 0.9 (105 C) |
| ref_edge | refbuf.edge_ps | <= 15 ps | 4.398 | 6.045 | 3.674 |
| fb_edge | dl.fb_edge_ps | <= 15 ps | 3.981 (0 C), 5.785 (105 C) | 4.905 (0 C), 6.2 (105 C) | 3.304 (0 C), 3.911 (105 C) |
| select_margin | sel.margin_ps | >= 15 ps | 19.58 (0 C), 22.39 (105 C) | 28.31 (0 C), 23.85 (105 C) | not measured |
| select_half_period | sel.min_half_pct | >= 40 % | 99.6 (0 C), 99.1 (105 C) | 98.5 (0 C), 98.2 (105 C) | 99.7 (0 C), 99.8 (105 C) |
| select_free_run | sel.max_half_pct | <= 400 % | 233.8 (0 C), 246.1 (105 C) | 266.4 (0 C), 278.9 (105 C) | 216.2 (0 C), 226.9 (105 C) |
| logic_tests | logic.failures | <= 0  | 0.0 | not judged | not judged |
| logic_cases | logic.tests | >= 8  | 19.0 | not judged | not judged |
| logic_setup | flow.setup_slack_ns | >= 0 ns | not measured | not judged | not judged |
| logic_hold | flow.hold_slack_ns | >= 0 ns | not measured | not judged | not judged |
| logic_drc | flow.drc_violations | <= 0  | not measured | not judged | not judged |

CPU seconds of ngspice, simulated ns and wall minutes of each bench run, from the same run.

| bench | where | CPU s | simulated ns | wall min |
|---|---|---|---|---|
| bbpd | ff | 75.57 | 70.590 | 1.9 |
| bbpd | ss | 88.75 | 96.186 | 2.5 |
| bbpd | tt | 80.49 | 77.226 | 2.1 |
| div | ff 0 | 868.99 | 548.304 | 14.0 |
| div | ff 105 | 442.41 | 548.304 | 7.6 |
| div | ss 0 | 396.90 | 548.304 | 6.4 |
| div | ss 105 | 359.98 | 548.304 | 5.6 |
| div | tt 0 | 434.63 | 548.304 | 7.0 |
| div | tt 105 | 410.05 | 548.304 | 6.9 |
| dl | ff 0 | 268.18 | 58.513 | 6.6 |
| dl | ff 105 | 294.90 | 62.016 | 8.4 |
| dl | ss 0 | 303.32 | 67.814 | 7.6 |
| dl | ss 105 | 283.46 | 66.365 | 6.9 |
| dl | tt 0 | 285.44 | 63.062 | 7.3 |
| dl | tt 105 | 272.31 | 60.248 | 6.8 |
| logic | tt | no ngspice |  | 0.8 |
| loop | ff | 2232.25 | 453.312 | 34.3 |
| loop | ss | 1247.88 | 469.232 | 17.4 |
| loop | tt | 1714.42 | 458.619 | 29.7 |
| model | ff | 475.74 | 139.317 | 9.7 |
| model | ss | 421.64 | 156.800 | 9.7 |
| model | tt | 439.16 | 141.394 | 9.8 |
| mux | ff | 114.13 | 19.950 | 2.8 |
| mux | ss | 114.47 | 19.950 | 2.9 |
| mux | tt | 113.19 | 19.950 | 2.7 |
| refbuf | ff | 5.58 | 6.833 | 0.1 |
| refbuf | ss | 5.91 | 6.833 | 0.2 |
| refbuf | tt | 5.91 | 6.833 | 0.1 |
| sel | ff 0 | 771.41 | 182.294 | 7.9 |
| sel | ff 105 | 535.57 | 182.284 | 5.0 |
| sel | ss 0 | 513.13 | 182.276 | 7.8 |
| sel | ss 105 | 478.73 | 182.289 | 7.3 |
| sel | tt 0 | 530.54 | 182.286 | 8.0 |
| sel | tt 105 | 506.29 | 182.291 | 7.5 |
| spine | ff | 1408.47 | 470.884 | 19.9 |
| spine | ss | 775.19 | 502.982 | 10.0 |
| spine | tt | 1164.37 | 478.911 | 15.8 |

The loop bench's transistor runs, as it printed them (CPU s of that run's ngspice alone).

| corner | run | reference cycles | simulated ns | CPU s | wall min |
|---|---|---|---|---|---|
| ff | lock | 82 | 207.250 | 1073.88 | 30.6 |
| ff | steps | 61 | 155.191 | 802.26 | 22.6 |
| ss | lock | 82 | 207.250 | 576.52 | 15.9 |
| ss | steps | 61 | 155.191 | 436.65 | 12.3 |
| tt | lock | 82 | 207.250 | 990.47 | 27.8 |
| tt | steps | 61 | 155.191 | 462.16 | 13.0 |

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
bench measures the detector's sense as well as its offset, so with bbpd_output_side its loop walks
away from lock, and a lock that never comes is printed as the run's remaining length. In runs I
and N the fault gave cold_lock 11.95 us at tt and ff (no lock) and 11.04 us at ss, and in run P
11.95 us at every corner (no lock), against 2 (model). The layout fault waits for the logic's routed layout.

## Run time

The CPU and wall time of every bench run of run W are in the tables above. signoff starts the
benches in the order in which their rows first appear in the limits (loop, dl, model, spine, mux,
bbpd, div, refbuf, sel, logic), eight runs at a time, and runs the faults after them, side by side,
each fault's three corners two at a time. Run W took 52.6 minutes of wall time (spec group 2532 s,
faults 612 s) and 21142 s of CPU (user and system time of `.ci/run` and everything it started,
from `/usr/bin/time`), of which the bench runs' ngspice took 18439 s in the spec group. Both are
over the specification's aims, 30 minutes here and 10800 s of CPU so that a machine with two cores
stays inside CI's 120 minutes, and over run P's 43.1 minutes and 17378 s, the time that the loop's
split reached (pending `ci_time`). The loop (5195 s), spine (3348 s), sel (3336 s) and div
(2913 s) benches take most of it. Against run V (commit 2450b5f, 43.0 minutes, 17385 s) the 14-fin
line costs about 3750 s more: the div bench's longer sweep on the line's own stage (2913 s against
1505 s), the tt lock run of the loop, whose 2 ps step now collapses so that it reruns at 1.5 ps
(990 CPU s against 522), and the spine bench (3348 s against 2682 s). The loop at ff (34.3
minutes) and the sel bench at ff and 0 C, which starts when a slot frees at minute 34.3, end the
spec group at minute 42.2. The CPU seconds of a run depend on what runs beside it: the ff lock
run of the loop took 1048 CPU s in run P and 843 s in a hand run of the loop bench of commit
87e1514 with the tt and ss loop benches beside it (schematic).

The loop bench runs two transistor runs side by side, each with mdll_ctrl through d_cosim and every
analog block on transistors, and fits the model from its own block measurements in a third thread.
The lock run starts from a preset about 17 ps from the free-running lock estimate, goes through the
normal enable to lock and keeps a locked window of at least 32 reference cycles, opened two cycles
after the decisions alternate (82 cycles in all). The step run starts at the lock code, takes the
25 ps phase step after the decisions alternate, eight cycles later a frequency step of 16 ps a
period with acquire force held, and runs until that step has settled (61 cycles). Both preset
the band that band search picks at their corner. The model runs
each schedule from the same code, enable and ring phase. In run W the lock runs took 27.8, 15.9
and 30.6 minutes of wall time at tt, ss and ff and the step runs 13.0, 12.3 and 22.6. By hand,
with the three corners side by side and nothing else running, the lock run took 8.2, 7.8 and 14.4
minutes (hand runs of the loop bench of commit 87e1514, doc/loop_full.rst), so at ff the design aim of 12 minutes a run is missed, and in CI the
ff lock run took 30.6 minutes against the specification's 30 (pending `loop_time`). The specification's two
shorter runs for a corner over 30 minutes are not built. The whole 121-cycle run stays as `make
loop-full`, which took 12.7, 11.9 and 22.0 minutes by hand on commit 87e1514 with every loop row
met (doc/loop_full.rst).

The architecture's budgets on one core are 5 minutes for the model's block measurements, 10 for
each short loop run, 10 a temperature for the dl bench and 3 for any other block bench. The model
bench (270 to 324 CPU s with its noise decks and the RTL against the model) and the dl bench (263
to 302 CPU s a temperature, a probe and one line deck with a settle sized to each code step) are
inside them. The loop's lock and step runs are inside 600 s at tt and ss, and at ff they took 1048
and 782 s in run P (843 and 626 by hand). Three block benches are over 180 s, and each keeps the
meaning of its rows at that cost. The CPU figures below are run P's, and the step trials are hand
runs of each bench at tt, ss and ff on the commit that shortened it (sel 7f1122a, div c909172,
spine fde0735), all schematic:

- sel (434 to 770 CPU s a run): the enable sweep places the enable at 32 points, at most 10 ps
  apart, across one ring period, and each enable takes about 12.5 ring periods (the count from
  the re-phasing to the first window, then the disarm and re-arm), so a run simulates 182 ns. A
  simulated nanosecond costs about 2.3 CPU s at 2 ps, and longer steps collapsed on refbuf's
  internal node or moved the ring period by 0.28 ps. At ff and 0 C it runs at 1 ps.
- div: the two sweeps from 0.9 to 7.5 GHz in 0.1 GHz steps of 24 ring cycles, clocked from the
  line's own stage, at steps of 8 ps going up and 12 ps going down. Steps of 16 and 24 ps stalled
  at a select edge in the 0.9 GHz step. Where both trapezoidal steps of the down run stall (ff and
  0 C) it falls back to gear at 8 ps.
- spine (726 to 1361 CPU s a run): 42 seeded duty runs a corner (20 seeds and the nominal circuit
  at both ends of the fine code), each over three counts of eight cycles, where the specification
  asks for at least 20 settled cycles, with about 3000 time points of the whole ring deck at 3 ps.
  Longer steps raised the cycle-to-cycle scatter fivefold or collapsed. The noise run drives the
  spine with LOUT replayed from the quiet run in place of the ring, which took it from about 246
  to 11 CPU s and moved the added jitter by at most 0.004 ps.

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
transistor loop as one run of 121 reference cycles, as it was before the split (doc/loop_full.rst),
`make loop300` runs the transistor loop once at 300 MHz at ss, `make duty-range CORNER=ss` runs
the spine bench with its seeded duty runs at 2.4 GHz as well as 3.2 GHz (doc/runs_outside_ci.rst), `make crossings` runs each block's
shortest bench, the model bench and the loop at the range crossings and writes doc/crossings.rst,
`make wires` runs every corner bench at tt, ss and ff with doubled wire loads and writes
doc/wires.rst, and `make margins` writes each row's margin at both wire loads in doc/margins.rst.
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
| tb/ | the logic bench, mdll_ctrl in Icarus through cocotb against the model |
| tools/ | the runners of the range crossings and of the doubled wire loads, and the margin table |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, the model, the noise estimate and the RTL, planted faults, test inputs |
| doc/ | design notes, the logic, the review table, the crossings and plots |
