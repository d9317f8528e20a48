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
accumulator in mdll_ctrl moves the fine code of the delay line by one LSB a decision in acquisition
and by 2^-K LSB in tracking. Before that, mdll_ctrl picks the band by counting ring cycles against
the reference, and afterwards it flags lock and watches for a lost reference. The detector has
its own copy of the tap, so its input load, which changes with REFB's level, stays off the ring's
own feedback node. doc/logic.rst describes the logic, its ports and its registers.

## Results

Every figure is schematic (ngspice on the hand-written netlists with estimated wire loads) unless
it is marked model or estimate. There is no layout.

### Run N, commit 9c5b74f

Run N is `CI=true .ci/run` with an empty HOME on a fresh clone of commit 9c5b74f in a new temporary
folder, on this machine (8 cores) with nothing else running. It ended SIGNOFF OPEN (exit 0): every
failure is on the pending list. It took 47.7 minutes in all: the spec group 2311 s and the faults
540 s. Three of the four planted faults were caught; bbpd_trim_fins is the listed miss. The
tables were written by `python3 doc/results.py` from run N's folder. A row that signoff left
unmeasured, because some of its runs gave no value, shows what the other runs printed. The dl, div
and sel rows are taken at 0 and 105 C at each corner. Every figure is schematic unless the row says
model, and model.rj_ps is an estimate from .noise and simulated sensitivities.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| lock_typical | loop.final_err_ps | <= 2 ps | 0.554 | not judged | not judged |
| lock | loop.final_err_ps | <= 2 ps | 0.554 | 0.458 | 0.305 |
| start_error | loop.start_err_ps | >= 10 ps | 11.525 | 12.755 | 12.044 |
| loop_frequency | loop.fout_ghz | >= 3.199 and <= 3.201 GHz | 3.2 | 3.20001 | 3.20002 |
| range_low | dl.f_lo_ghz | <= 2.4 GHz | 1.6503 (0 C), 1.452 (105 C) | 1.3698 (0 C), 1.2033 (105 C) | 1.9071 (0 C), 1.6884 (105 C) |
| range_high | dl.f_hi_ghz | >= 3.2 GHz | 4.7552 (0 C), 4.394 (105 C) | 3.6428 (0 C), 3.3928 (105 C) | 6.0175 (0 C), 5.5294 (105 C) |
| band_overlap | dl.overlap_pct | >= 10 % | 65.49 (0 C), 61.49 (105 C) | 61.89 (0 C), 57.46 (105 C) | 69.33 (0 C), 65.9 (105 C) |
| dither | dl.dither_ps | <= 1 ps | 0.5169 (0 C), 0.569 (105 C) | 0.5413 (0 C), 0.589 (105 C) | 0.602 (0 C), 0.5701 (105 C) |
| reference_spur | loop.spur_dbc | <= -35 dBc | -51.94 | -51.05 | -55.07 |
| half_period_injection | loop.min_half_pct | >= 40 % | 99.35 | 97.75 | 97.71 |
| power | loop.power_mw | <= 10 mW | 1.297 | not judged | not judged |
| model_match | loop.step_err_pct | <= 20 % | 10.34 | 6.17 | 12.64 |
| phase_step | loop.step_ps | >= 20 ps | 25.376 | 25.008 | 24.912 |
| frequency_step | loop.fstep_err_ps | >= 10 ps | 11.819 | 11.661 | 11.159 |
| cold_lock | model.lock_us | <= 2 us | 1.535 | 1.195 | 1.37 |
| relock | model.relock_us | <= 0.5 us | 0.259 | 0.259 | 0.259 |
| half_period_refloss | model.min_half_pct | >= 40 % | 92.34 | 76.11 | 98.42 |
| random_jitter | model.rj_ps | <= 4 ps | 0.5566 | 0.7126 | 0.4858 |
| random_jitter_stretch (stretch) | model.rj_ps | <= 3 ps | 0.5566 | 0.7126 | 0.4858 |
| loop_bandwidth | model.bw_mhz | <= 10 MHz | 2.005 | 1.135 | 1.8 |
| spine_jitter | spine.added_jitter_ps | <= 3 ps | 0.9265 | 1.5271 | 0.5347 |
| duty_low | spine.duty_min_pct | >= 47 % | 47.801 | 46.959 | 48.173 |
| duty_high | spine.duty_max_pct | <= 53 % | 52.492 | 51.722 | 52.715 |
| duty_low_stretch (stretch) | spine.duty_min_pct | >= 48 % | 47.801 | 46.959 | 48.173 |
| duty_high_stretch (stretch) | spine.duty_max_pct | <= 52 % | 52.492 | 51.722 | 52.715 |
| mux_skew | mux.skew_ps | <= 1.5 ps | 0.951 | 1.19 | 0.791 |
| pd_offset | bbpd.offset_ps | <= 1 ps | 0.444 | 0.468 | 0.305 |
| pd_decision | bbpd.decide_ps | <= 500 ps | 46.62 | 70.06 | 32.96 |
| divider_fast | div.fmax_ghz | >= 5.5 GHz | 5.8 (0 C), 5.8 (105 C) | 5.8 (0 C), 5.8 (105 C) | 5.8 (0 C), 5.8 (105 C) |
| divider_slow | div.fmin_ghz | <= 1.0 GHz | 0.9 (0 C), 0.9 (105 C) | 0.9 (0 C), 0.9 (105 C) | 0.9 (0 C), 0.9 (105 C) |
| ref_edge | refbuf.edge_ps | <= 15 ps | 4.398 | 6.046 | 3.674 |
| fb_edge | dl.fb_edge_ps | <= 15 ps | 4.111 (0 C), 4.986 (105 C) | 5.031 (0 C), 6.524 (105 C) | 3.462 (0 C), 4.099 (105 C) |
| select_margin | sel.margin_ps | >= 15 ps | 24.18 (0 C), 26.92 (105 C) | 28.67 (0 C), 24.22 (105 C) | 20.06 (0 C), 18.37 (105 C) |
| select_half_period | sel.min_half_pct | >= 40 % | 98.2 (0 C), 97.9 (105 C) | 97.1 (0 C), 97.4 (105 C) | 99.3 (0 C), 99.0 (105 C) |
| select_free_run | sel.max_half_pct | <= 400 % | 234.7 (0 C), 246.7 (105 C) | 267.1 (0 C), 279.4 (105 C) | 216.3 (0 C), 227.5 (105 C) |
| logic_tests | logic.failures | <= 0  | 0.0 | not judged | not judged |
| logic_cases | logic.tests | >= 8  | 16.0 | not judged | not judged |
| logic_setup | flow.setup_slack_ns | >= 0 ns | not measured | not judged | not judged |
| logic_hold | flow.hold_slack_ns | >= 0 ns | not measured | not judged | not judged |
| logic_drc | flow.drc_violations | <= 0  | not measured | not judged | not judged |

CPU seconds of ngspice, simulated ns and wall minutes of each bench run, from the same run.

| bench | where | CPU s | simulated ns | wall min |
|---|---|---|---|---|
| bbpd | ff | 64.72 | 72.970 | 1.5 |
| bbpd | ss | 75.87 | 96.258 | 1.5 |
| bbpd | tt | 67.37 | 79.460 | 1.3 |
| div | ff 0 | 337.44 | 482.658 | 4.9 |
| div | ff 105 | 361.91 | 482.658 | 5.7 |
| div | ss 0 | 282.56 | 482.658 | 4.2 |
| div | ss 105 | 270.55 | 482.658 | 4.3 |
| div | tt 0 | 300.17 | 482.658 | 4.3 |
| div | tt 105 | 288.39 | 482.658 | 4.3 |
| dl | ff 0 | 622.24 | 130.995 | 12.4 |
| dl | ff 105 | 559.27 | 116.666 | 10.3 |
| dl | ss 0 | 564.70 | 125.975 | 10.3 |
| dl | ss 105 | 511.16 | 113.926 | 9.6 |
| dl | tt 0 | 545.40 | 119.945 | 10.7 |
| dl | tt 105 | 529.15 | 116.262 | 10.3 |
| logic | tt | no ngspice |  | 1.0 |
| loop | ff | 1898.61 | 396.976 | 34.9 |
| loop | ss | 1029.92 | 412.893 | 16.3 |
| loop | tt | 1117.66 | 402.280 | 17.2 |
| model | ff | 339.62 | 99.884 | 5.7 |
| model | ss | 293.12 | 115.137 | 5.0 |
| model | tt | 335.65 | 103.525 | 5.8 |
| mux | ff | 105.09 | 19.950 | 1.9 |
| mux | ss | 110.88 | 19.950 | 1.9 |
| mux | tt | 111.56 | 19.950 | 1.9 |
| refbuf | ff | 8.19 | 6.833 | 0.3 |
| refbuf | ss | 8.22 | 6.833 | 0.2 |
| refbuf | tt | 7.53 | 6.833 | 0.2 |
| sel | ff 0 | 956.62 | 186.039 | 11.0 |
| sel | ff 105 | 682.25 | 186.024 | 7.8 |
| sel | ss 0 | 573.12 | 186.040 | 9.0 |
| sel | ss 105 | 545.38 | 186.050 | 8.5 |
| sel | tt 0 | 607.43 | 186.020 | 9.3 |
| sel | tt 105 | 578.23 | 186.038 | 9.2 |
| spine | ff | 944.50 | 256.032 | 16.3 |
| spine | ss | 577.21 | 274.077 | 9.4 |
| spine | tt | 713.80 | 258.415 | 10.2 |

## The delay line

The line has four shunt-capacitor stages. Each stage is a 12-fin inverter loaded by a fixed 40-fin
gate capacitor, four binary-weighted band units (a series nmos switch and a pmos gate capacitor,
parked at vdd while off) and the fine loads. A fine load is an nmos fin with its gate on the stage
output and its source and drain on an active-low code net, so nothing switched hangs on the output
and the LSB is the difference between one fin with and without a channel. The fine code has 10
bits. Bit 0 is one fin on the first stage, bit 1 one fin on each of the first two, and every other
bit puts a quarter of its fins on each stage, so stages in opposite phase carry the same load
within one fin and the fine loads slow both ring edges alike. The code nets are driven by finedrv,
one driver a bit shared by the four stages.

## Changes from the plan

| item | plan | design | reason |
|---|---|---|---|
| fine bits | about 9, nmos and pmos halves on two stages | 10, all nmos-type, spread over four stages | duty cycle over the fine code; LSB below 0.125 ps of period at ss (at most 0.078 ps in run E) |
| finedrv | none | one leaf cell of code drivers | a weak driver in each stage made the major carry step backwards |
| sci_stage ports | fine bits | fineb9..fineb0, the active-low fine-load nets | the drivers are shared |
| fbtap | one inverter | three tapered inverters | FB edge at the upper bands |
| div8sel ports | no reference input | `ref` added | the window rule and the enable re-phasing sample REFB |
| bbpd | FB against a mid-rail bias | FB against REFB | the amplifier's opening time gave 5 to 40 ps of offset (hand runs of the bbpd bench, see the design failures) |
| outdrv | balanced first stage | 14:12 fins, trip point below mid-rail | takes back the ring's own duty offset of about 2% at CKOUT (hand runs of the spine bench, see the design failures) |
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
and N the fault gave cold_lock 11.95 us at tt and ff (no lock) and 11.04 us at ss, against 2 (model). The layout fault waits for the logic's routed layout.

## Run time

The wall and CPU time of every bench run of run N are in the last table above (16926 CPU s of
ngspice in all). signoff starts the benches in the order in which their rows first appear in the
limits (loop, dl, model, spine, mux, bbpd, div, refbuf, sel, logic), eight runs at a time, and
runs the faults after them, side by side, each fault's three corners two at a time. In run N the
loop at ff (34.9 minutes from the start) and the sel bench at ff and 0 C (started at minute 27.5,
11.0 minutes) ended the spec group at minute 38.5, and the faults took two model runs under
bbpd_output_side (246 and 293 s). The spine bench takes its 42 seeded duty runs a corner at
3.2 GHz only, each over one count of eight cycles, two at a time; the divider bench runs its two
sweeps and the sel bench the two parts of its schedule side by side. CI on commit 099da58 stopped
at its limit of 7200 s (spec group 6489 s, faults unfinished), and run M on commit 9a08168, with
the sel bench still one transient, took 52 minutes here (doc/design_failures.rst, Sign-off past
CI's time limit at commit 099da58). Estimate, not a run: run I's bench runs took about twice run
N's CPU seconds, and CI's machine took 099da58's spec group about as long as run I's, so run N's
commit would take about 95 minutes there. Run O, the same kind of run on commit f40bf39 (the
doubled-wire records, the margin table and its test on top of 9c5b74f), passed in 50.3 minutes
(spec 2484 s, faults 526 s). CI is still far over the specification's aim of 30 minutes
(pending `ci_time`). In run N a time point of a ring deck (dl, sel, model, loop, spine)
cost 4.5 to 7.8 ms of CPU, about half of what it cost in run I, which had crossing runs beside it.

The loop bench runs 121 reference cycles at 400 MHz on transistors, which took 17.2, 16.3 and 34.9
minutes of wall time at tt, ss and ff in run N, at ff over the specification's 30 minutes (pending
`loop_time`). The specification's two shorter runs would then take its place: the settling run on
the edge-by-edge model fitted at the same corner, which the loop bench already runs, and ten
reference cycles on transistors alone started in lock from the codes that the settling run ends on.
They are not built.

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
