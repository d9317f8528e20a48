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

### Run V, commit 2450b5f

Run V is `CI=true .ci/run` with an empty HOME on a fresh clone of commit 2450b5f in a new
temporary folder, on this machine (8 cores) with nothing else running, timed by `/usr/bin/time`.
It ended SIGNOFF OPEN (exit 0): every failure is on the pending list. It took 43.0 minutes in all
(spec group 1991 s, faults 571 s) and 17385 s of CPU. Three of the four planted faults were
caught, and bbpd_trim_fins is the listed miss. Against run T (commit d88abcf, which shared the
machine with other work) only the detector and model benches changed, in their fits with doubled
wire loads (doc/design_failures.rst, Detector bench with doubled wire loads), so pd_offset,
pd_decision and the model rows moved slightly. Run S, on commit 3398250, did not finish, because a
wait in the model bench's far-end cold-lock case set no timer a third of a picosecond before its
end under the planted detector fault (doc/design_failures.rst, The model bench did not finish
under the planted detector fault).

The tables were written by `python3 doc/results.py` from run V's folder. A row that signoff left
unmeasured, because some of its runs gave no value, shows what the other runs printed. The dl, div
and sel rows are taken at 0 and 105 C at each corner. Every figure is schematic unless the row
says model, and model.rj_ps is an estimate from .noise and simulated sensitivities. The loop rows
come from the loop bench's two transistor runs: lock, start_error, loop_frequency, reference_spur
and power from the lock run, phase_step, frequency_step and model_match from the step run, and
half_period_injection from both.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| lock_typical | loop.final_err_ps | <= 2 ps | 0.422 | not judged | not judged |
| lock | loop.final_err_ps | <= 2 ps | 0.422 | 0.363 | 0.305 |
| start_error | loop.start_err_ps | >= 10 ps | 11.591 | 17.082 | 18.098 |
| loop_frequency | loop.fout_ghz | >= 3.199 and <= 3.201 GHz | 3.2 | 3.2 | 3.2 |
| range_low | dl.f_lo_ghz | <= 2.4 GHz | 1.6502 (0 C), 1.452 (105 C) | 1.3698 (0 C), 1.2033 (105 C) | 1.9071 (0 C), 1.6884 (105 C) |
| range_high | dl.f_hi_ghz | >= 3.2 GHz | 4.7553 (0 C), 4.394 (105 C) | 3.6427 (0 C), 3.3928 (105 C) | 6.0171 (0 C), 5.5295 (105 C) |
| band_overlap | dl.overlap_pct | >= 10 % | 65.49 (0 C), 61.48 (105 C) | 61.89 (0 C), 57.46 (105 C) | 69.33 (0 C), 65.89 (105 C) |
| dither | dl.dither_ps | <= 1 ps | 0.5902 (0 C), 0.5602 (105 C) | 0.553 (0 C), 0.5898 (105 C) | 0.5826 (0 C), 0.5642 (105 C) |
| reference_spur | loop.spur_dbc | <= -35 dBc | -53.77 | -52.248 | -55.666 |
| half_period_injection | loop.min_half_pct | >= 40 % | 97.92 | 95.78 | 97.5 |
| power | loop.power_mw | <= 10 mW | 1.297 | not judged | not judged |
| model_match | loop.step_err_pct | <= 20 % | 6.385 | 3.623 | 7.017 |
| phase_step | loop.step_ps | >= 20 ps | 24.603 | 24.888 | 25.041 |
| frequency_step | loop.fstep_err_ps | >= 10 ps | 16.273 | 16.207 | 15.845 |
| cold_lock | model.lock_us | <= 2 us | 1.151 | 1.144 | 1.138 |
| relock | model.relock_us | <= 0.5 us | 0.265 | 0.2633 | 0.2633 |
| half_period_refloss | model.min_half_pct | >= 40 % | 83.28 | 75.78 | 87.81 |
| random_jitter | model.rj_ps | <= 4 ps | 0.4371 | 0.6402 | 0.3683 |
| random_jitter_stretch (stretch) | model.rj_ps | <= 3 ps | 0.4371 | 0.6402 | 0.3683 |
| loop_bandwidth | model.bw_mhz | <= 10 MHz | 4.918 | 1.063 | 1.519 |
| spine_jitter | spine.added_jitter_ps | <= 3 ps | 0.9292 | 1.531 | 0.5387 |
| duty_low | spine.duty_min_pct | >= 47 % | 47.803 | 46.964 | 48.223 |
| duty_high | spine.duty_max_pct | <= 53 % | 52.492 | 51.722 | 52.715 |
| duty_low_stretch (stretch) | spine.duty_min_pct | >= 48 % | 47.803 | 46.964 | 48.223 |
| duty_high_stretch (stretch) | spine.duty_max_pct | <= 52 % | 52.492 | 51.722 | 52.715 |
| mux_skew | mux.skew_ps | <= 1.5 ps | 0.951 | 1.19 | 0.791 |
| pd_offset | bbpd.offset_ps | <= 1 ps | 0.418 | 0.504 | 0.355 |
| pd_decision | bbpd.decide_ps | <= 500 ps | 46.19 | 71.08 | 33.22 |
| divider_fast | div.fmax_ghz | >= 5.5 GHz | 5.8 (0 C), 5.8 (105 C) | 5.8 (0 C), 5.8 (105 C) | 5.8 (0 C), 5.8 (105 C) |
| divider_slow | div.fmin_ghz | <= 1.0 GHz | 0.9 (0 C), 0.9 (105 C) | 0.9 (0 C), 0.9 (105 C) | 0.9 (0 C), 0.9 (105 C) |
| ref_edge | refbuf.edge_ps | <= 15 ps | 4.398 | 6.046 | 3.674 |
| fb_edge | dl.fb_edge_ps | <= 15 ps | 4.277 (0 C), 4.938 (105 C) | 4.952 (0 C), 6.311 (105 C) | 3.309 (0 C), 4.049 (105 C) |
| select_margin | sel.margin_ps | >= 15 ps | 24.18 (0 C), 26.92 (105 C) | 28.67 (0 C), 24.22 (105 C) | 20.06 (0 C), 18.37 (105 C) |
| select_half_period | sel.min_half_pct | >= 40 % | 98.2 (0 C), 97.9 (105 C) | 97.1 (0 C), 97.4 (105 C) | 99.3 (0 C), 99.0 (105 C) |
| select_free_run | sel.max_half_pct | <= 400 % | 234.7 (0 C), 246.7 (105 C) | 267.1 (0 C), 279.4 (105 C) | 216.3 (0 C), 227.5 (105 C) |
| logic_tests | logic.failures | <= 0  | 0.0 | not judged | not judged |
| logic_cases | logic.tests | >= 8  | 19.0 | not judged | not judged |
| logic_setup | flow.setup_slack_ns | >= 0 ns | not measured | not judged | not judged |
| logic_hold | flow.hold_slack_ns | >= 0 ns | not measured | not judged | not judged |
| logic_drc | flow.drc_violations | <= 0  | not measured | not judged | not judged |

CPU seconds of ngspice, simulated ns and wall minutes of each bench run, from the same run.

| bench | where | CPU s | simulated ns | wall min |
|---|---|---|---|---|
| bbpd | ff | 74.16 | 70.590 | 2.2 |
| bbpd | ss | 87.18 | 96.186 | 2.5 |
| bbpd | tt | 77.69 | 77.226 | 1.9 |
| div | ff 0 | 281.62 | 482.658 | 4.7 |
| div | ff 105 | 252.65 | 482.658 | 3.6 |
| div | ss 0 | 243.14 | 482.658 | 3.9 |
| div | ss 105 | 229.64 | 482.658 | 3.4 |
| div | tt 0 | 251.63 | 482.658 | 4.0 |
| div | tt 105 | 246.81 | 482.658 | 3.8 |
| dl | ff 0 | 263.83 | 61.713 | 7.0 |
| dl | ff 105 | 247.16 | 58.161 | 7.2 |
| dl | ss 0 | 277.95 | 68.085 | 7.1 |
| dl | ss 105 | 259.68 | 63.700 | 6.8 |
| dl | tt 0 | 245.73 | 59.696 | 6.5 |
| dl | tt 105 | 248.12 | 60.215 | 6.4 |
| logic | tt | no ngspice |  | 0.8 |
| loop | ff | 1929.27 | 440.814 | 29.6 |
| loop | ss | 1094.18 | 456.731 | 15.4 |
| loop | tt | 1156.26 | 446.118 | 15.7 |
| model | ff | 431.55 | 147.205 | 8.8 |
| model | ss | 361.90 | 161.131 | 8.2 |
| model | tt | 395.54 | 147.521 | 8.4 |
| mux | ff | 90.98 | 19.950 | 2.2 |
| mux | ss | 86.78 | 19.950 | 2.0 |
| mux | tt | 84.41 | 19.950 | 2.0 |
| refbuf | ff | 5.79 | 6.833 | 0.1 |
| refbuf | ss | 5.72 | 6.833 | 0.1 |
| refbuf | tt | 6.16 | 6.833 | 0.2 |
| sel | ff 0 | 742.77 | 182.288 | 8.9 |
| sel | ff 105 | 549.98 | 182.274 | 7.0 |
| sel | ss 0 | 465.86 | 182.290 | 7.7 |
| sel | ss 105 | 451.92 | 182.299 | 7.2 |
| sel | tt 0 | 491.93 | 182.270 | 7.8 |
| sel | tt 105 | 473.85 | 182.288 | 7.5 |
| spine | ff | 1244.03 | 467.076 | 17.2 |
| spine | ss | 596.61 | 513.590 | 8.2 |
| spine | tt | 840.99 | 476.947 | 11.5 |

The loop bench's transistor runs, as it printed them (CPU s of that run's ngspice alone).

| corner | run | reference cycles | simulated ns | CPU s | wall min |
|---|---|---|---|---|---|
| ff | lock | 80 | 202.250 | 962.18 | 27.8 |
| ff | steps | 58 | 147.691 | 694.20 | 19.7 |
| ss | lock | 80 | 202.250 | 497.98 | 13.8 |
| ss | steps | 58 | 147.691 | 381.89 | 11.0 |
| tt | lock | 80 | 202.250 | 522.16 | 14.3 |
| tt | steps | 58 | 147.691 | 392.79 | 11.2 |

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

The CPU and wall time of every bench run of run V are in the tables above. Run V's bench CPU
times lie between 18% below and 4% above run P's, except the model bench, which gained the reference-loss sweep
and the noise estimate's twin and both-sign kick runs in the corners-review repairs, and the
bbpd bench, whose time-point grid costs 35 to 45% more a run. signoff starts the
benches in the order in which their rows first appear in the limits (loop, dl, model, spine, mux,
bbpd, div, refbuf, sel, logic), eight runs at a time, and runs the faults after them, side by side,
each fault's three corners two at a time. Run P took 43.1 minutes of wall time (spec group 2112 s,
faults 457 s) and 17378 s of CPU (user and system time of `.ci/run` and everything it started,
from `/usr/bin/time`), of which ngspice took 15546 s in the spec group and 1101 s in the faults.
Both are over the specification's aims, 30 minutes here and 10800 s of CPU so that a machine with
two cores stays inside CI's 120 minutes (pending `ci_time`). The CPU total sets the wall time: at
eight cores it alone needs 36 minutes. The loop (4555 s), sel (3160 s) and spine (3081 s) benches
take two thirds of the spec group's ngspice time. The loop at ff (started at minute 0, 32.4 minutes), the spine bench at ff
(minute 13.5, 19.7 minutes) and the sel bench at ff and 0 C (minute 26.3, 8.9 minutes) ended the
spec group at minute 35.2. In run N, on commit 9c5b74f with the loop as one run, CI took 47.7
minutes and 16926 s of ngspice in the spec group alone. The CPU seconds of a run depend on what
runs beside it: the ff lock run of the loop took 1048 CPU s in run P and 843 s in a hand run of
the loop bench of commit 87e1514 with the tt and ss loop benches beside it (schematic).

The loop bench runs two transistor runs side by side, each with mdll_ctrl through d_cosim and every
analog block on transistors, and fits the model from its own block measurements in a third thread.
The lock run starts from a preset about 17 ps from the free-running lock estimate, goes through the
normal enable to lock and keeps a locked window of at least 32 reference cycles, opened two cycles
after the decisions alternate (82 cycles in all). The step run starts at the lock code, takes the
25 ps phase step after the decisions alternate, eight cycles later a frequency step of 16 ps a
period with acquire force held, and runs until that step has settled (61 cycles). Both preset
the band that band search picks at their corner. The model runs
each schedule from the same code, enable and ring phase. In run P the lock runs took 15.5, 14.5
and 30.1 minutes of wall time at tt, ss and ff and the step runs 11.5, 11.0 and 22.7. By hand,
with the three corners side by side and nothing else running, the lock run took 8.2, 7.8 and 14.4
minutes (hand runs of the loop bench of commit 87e1514, doc/loop_full.rst), so at ff the design aim of 12 minutes a run is missed, and in CI the
ff lock run took 30.1 minutes against the specification's 30 (pending `loop_time`). The specification's two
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
ss and ff with kw = 2 on commit 9c5b74f (doc/wires.rst, schematic), and doc/margins.rst sets
each row's margin there against run N's at kw = 1. Headline shifts:

- The line is slower: range_high falls by about 0.2 GHz at every corner and misses at ss and
  105 C (3.193 GHz against 3.2), band_overlap loses 1.4 to 2.9 points and fb_edge 0.3 to 0.8 ps;
  dither moves by under 0.07 ps.
- The spine: spine_jitter rises by 0.4 to 1.1 ps (2.676 ps at ss against 3), duty_high misses at
  tt (53.034%) and ff (53.099%) and duty_low moves from 46.959 to 46.765% at ss.
- select_margin moves by -3.8, +4.4 and -1.1 ps at tt, ss and ff (17.32 ps at ff against 15);
  mux_skew, ref_edge and the divider rows move by under 0.2 ps or not at all.
- The detector bench has no figure at tt and ss, and the model bench and the transistor loop have
  none at any corner: the detector's flip point is not bracketed at tt and its decisions are
  wrong at ss, the model bench's spine timing pairs the wrong edges at ff, and at ss 3.2 GHz lies
  outside the loop's preset band (doc/design_failures.rst).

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
