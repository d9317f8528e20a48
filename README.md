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

### Run G, commit 231b1ed (partial)

Run G is `CI=true .ci/run` with an empty HOME on a fresh clone of commit 231b1ed, the first commit
with mdll_ctrl, the model and the spur fixes. It had not finished when these figures were taken:
the runs below had ended, and the rest were still running. Later commits change documents, the
pending list and the crossings record only. On this machine every bench took about twice the CPU
time of run F (the dl bench at tt and 0 C took 4531 s against 2300 s for the same simulated time),
so the whole run is expected to take well over CI's 120 minutes (see `signoff/pending`).

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| loop.final_err_ps (rms, at the detector's input) | 0.433 | 0.424 | stopped | schematic, loop bench with mdll_ctrl |
| loop.start_err_ps | 16.03 | 15.73 | stopped | schematic |
| loop.fout_ghz | 3.20003 | 3.19999 | stopped | schematic |
| loop.spur_dbc (largest of k = 1 to 4) | -54.07 | -51.54 | stopped | schematic |
| loop.min_half_pct | 99.07 | 97.69 | stopped | schematic |
| loop.power_mw | 1.297 | 1.231 | stopped | schematic |
| loop.step_ps, loop.fstep_err_ps | 25.06, 11.36 | 25.09, 11.53 | stopped | schematic |
| loop.step_err_pct (phase step, frequency step) | 11.73 (2.26, 11.73) | 15.73 (3.30, 15.73) | stopped | model against schematic |
| model.lock_us (300 MHz, band search included) | 1.32 | 1.205 | 1.375 | model |
| model.relock_us | 0.254 | 0.259 | 0.254 | model |
| model.min_half_pct (reference loss and return) | 90.14 | 79.81 | 98.36 | model |
| model.bw_mhz | 0.845 | 1.245 | 1.162 | model |
| model.rj_ps (bang-bang dither removed) | 0.559 | 0.716 | 0.485 | estimate from .noise and simulated sensitivities |

The model bench at tt also gave a cold lock at 400 MHz in 0.86 us, and at every corner band_fail
with injection off for 100 MHz and 800 MHz references (model). The random jitter at tt splits into the ring 0.465, the
reference buffer 0.110 and the spine 0.025 ps, each alone (estimate). The dl bench of run G gave the
same range, overlap and dither as run F to within 0.5% of frequency and 0.06 ps of dither (tt 0 and
105 C, ff 0 C), and
an FB edge at the detector's own tap of 3.3 to 4.8 ps. The loop at ff stopped at 239.8 ns of its run with the time step collapsed on the d_cosim output
bridge (adac#branch_1_0) at 2, 1.5 and 1 ps, so it has no figure (listed in `signoff/pending`).
mdll_ctrl's lock flag did not rise in the
loop bench, because the schedule runs 32 locked cycles before the phase step and the flag needs 64
(`lock_flag_cycle = -1`). The flag is checked in the logic bench, and the model bench's lock
figures are taken at the flag.

The mux bench, now fed from refbuf and fbtap, gave 0.951, 1.190 and 0.791 ps of skew at tt, ss
and ff, and the detector bench 0.444, 0.468 and 0.305 ps of offset, with decisions in 46.6, 70.1
and 33.0 ps (run G).

The logic bench (16 cases of mdll_ctrl against the model's typical tables) gave 0 failures in
`signoff sim signoff/mdll.toml logic` on commit 46cd3e7, whose RTL, model and bench are those of
231b1ed (model). The spine bench was not
finished in run G. Hand runs of it (commit 647ce00, schematic) gave duty at 2.4 GHz of 48.56 to
52.18% at tt and 47.38 to 51.47% at ss, within the duty rows.

### Run F, commit 1340abf

These are the figures of the design before mdll_ctrl, the detector's own tap and the new refbuf.
Run F is `CI=true .ci/run` with an empty HOME on a fresh clone of
commit 1340abf in a new temporary folder; `.ci/run` runs `signoff run signoff/mdll.toml` whole. It
ended SIGNOFF OPEN with exit 0: every row that failed is on the pending list. Later commits change
only documents and pending reasons. Run E is the same on commit 52a567b, which differs from 1340abf
only in documents and in how the loop bench names the compiled RTL and checks that it loaded; its
figures are the same as run F's to the digits shown except for CPU time. The tables were written by
`python3 doc/results.py` from run F's folder. A row that signoff left unmeasured, because some of
its runs gave no value, shows what the other runs printed. The dl, div and sel rows are taken at 0
and 105 C at each corner.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| lock_typical | loop.final_err_ps | <= 2 ps | 0.22 | not judged | not judged |
| lock | loop.final_err_ps | <= 2 ps | 0.22 | 0.236 | 0.165 |
| start_error | loop.start_err_ps | >= 10 ps | 13.487 | 12.447 | 15.959 |
| loop_frequency | loop.fout_ghz | >= 3.199 and <= 3.201 GHz | 3.19998 | 3.19996 | 3.19998 |
| range_low | dl.f_lo_ghz | <= 2.4 GHz | 1.6477 (0 C), 1.4498 (105 C) | 1.3676 (0 C), 1.2014 (105 C) | 1.9043 (0 C), 1.686 (105 C) |
| range_high | dl.f_hi_ghz | >= 3.2 GHz | 4.736 (0 C), 4.3757 (105 C) | 3.6283 (0 C), 3.3788 (105 C) | 5.9926 (0 C), 5.5064 (105 C) |
| band_overlap | dl.overlap_pct | >= 10 % | 65.49 (0 C), 61.48 (105 C) | 61.89 (0 C), 57.45 (105 C) | 69.32 (0 C), 65.89 (105 C) |
| dither | dl.dither_ps | <= 1 ps | 0.5558 (0 C), 0.5698 (105 C) | 0.5595 (0 C), 0.6228 (105 C) | 0.5519 (0 C), 0.5569 (105 C) |
| reference_spur | loop.spur_dbc | <= -35 dBc | -38.09 | -36.12 | -39.21 |
| half_period_injection | loop.min_half_pct | >= 40 % | 98.88 | 97.72 | 96.89 |
| power | loop.power_mw | <= 10 mW | 1.291 | not judged | not judged |
| model_match | loop.step_err_pct | <= 20 % | not measured | not measured | not measured |
| phase_step | loop.step_ps | >= 20 ps | 24.905 | 24.469 | 24.71 |
| frequency_step | loop.fstep_err_ps | >= 10 ps | 10.277 | 10.392 | 10.962 |
| cold_lock | model.lock_us | <= 2 us | not measured | not measured | not measured |
| relock | model.relock_us | <= 0.5 us | not measured | not measured | not measured |
| half_period_refloss | model.min_half_pct | >= 40 % | not measured | not measured | not measured |
| random_jitter | model.rj_ps | <= 4 ps | not measured | not measured | not measured |
| random_jitter_stretch (stretch) | model.rj_ps | <= 3 ps | not measured | not measured | not measured |
| loop_bandwidth | model.bw_mhz | <= 10 MHz | not measured | not measured | not measured |
| spine_jitter | spine.added_jitter_ps | <= 3 ps | 0.9186 | 1.5227 | 0.5402 |
| duty_low | spine.duty_min_pct | >= 47 % | 47.881 | 47.285 | 48.436 |
| duty_high | spine.duty_max_pct | <= 53 % | 52.055 | 51.144 | 52.329 |
| duty_low_stretch (stretch) | spine.duty_min_pct | >= 48 % | 47.881 | 47.285 | 48.436 |
| duty_high_stretch (stretch) | spine.duty_max_pct | <= 52 % | 52.055 | 51.144 | 52.329 |
| mux_skew | mux.skew_ps | <= 1.5 ps | 0.661 | 0.95 | 0.481 |
| pd_offset | bbpd.offset_ps | <= 1 ps | 0.125 | 0.161 | 0.227 |
| pd_decision | bbpd.decide_ps | <= 500 ps | 44.38 | 66.57 | 32.35 |
| divider_fast | div.fmax_ghz | >= 5.5 GHz | 5.8 (0 C), 5.8 (105 C) | 5.8 (0 C), 5.8 (105 C) | 5.8 (0 C), 5.8 (105 C) |
| divider_slow | div.fmin_ghz | <= 1.0 GHz | 0.9 (0 C), 0.9 (105 C) | 0.9 (0 C), 0.9 (105 C) | 0.9 (0 C), 0.9 (105 C) |
| ref_edge | refbuf.edge_ps | <= 15 ps | 8.95 | 12.272 | 7.461 |
| fb_edge | dl.fb_edge_ps | <= 15 ps | 4.689 (0 C), 5.841 (105 C) | 5.853 (0 C), 7.387 (105 C) | 3.896 (0 C), 4.697 (105 C) |
| select_margin | sel.margin_ps | >= 15 ps | 26.39 (0 C), 24.45 (105 C) | 25.06 (0 C), 21.19 (105 C) | not measured |
| select_half_period | sel.min_half_pct | >= 40 % | 98.2 (0 C), 97.9 (105 C) | 97.0 (0 C), 97.3 (105 C) | 99.3 (0 C), 99.0 (105 C) |
| select_free_run | sel.max_half_pct | <= 400 % | 234.2 (0 C), 246.2 (105 C) | 266.5 (0 C), 278.8 (105 C) | 215.9 (0 C), 227.1 (105 C) |
| logic_tests | logic.failures | <= 0  | not measured | not judged | not judged |
| logic_cases | logic.tests | >= 8  | not measured | not judged | not judged |
| logic_setup | flow.setup_slack_ns | >= 0 ns | not measured | not judged | not judged |
| logic_hold | flow.hold_slack_ns | >= 0 ns | not measured | not judged | not judged |
| logic_drc | flow.drc_violations | <= 0  | not measured | not judged | not judged |

CPU seconds and simulated ns of each bench run, from the same run.

| bench | where | CPU s | simulated ns |
|---|---|---|---|
| bbpd | ff | 65.32 | 71.610 |
| bbpd | ss | 76.57 | 93.888 |
| bbpd | tt | 69.00 | 76.824 |
| div | ff 0 | 427.11 | 495.716 |
| div | ff 105 | 413.00 | 495.716 |
| div | ss 0 | 333.40 | 495.716 |
| div | ss 105 | 324.08 | 495.716 |
| div | tt 0 | 357.32 | 495.716 |
| div | tt 105 | 340.33 | 495.716 |
| dl | ff 0 | 2086.60 | 338.117 |
| dl | ff 105 | 1916.20 | 338.117 |
| dl | ss 0 | 2786.95 | 482.810 |
| dl | ss 105 | 2747.39 | 482.810 |
| dl | tt 0 | 2299.93 | 386.348 |
| dl | tt 105 | 2257.05 | 386.348 |
| loop | ff | 1401.03 | 356.193 |
| loop | ss | 1054.26 | 349.383 |
| loop | tt | 1095.40 | 350.156 |
| mux | ff | 34.98 | 15.120 |
| mux | ss | 36.13 | 15.120 |
| mux | tt | 36.24 | 15.120 |
| refbuf | ff | 7.07 | 6.833 |
| refbuf | ss | 7.09 | 6.833 |
| refbuf | tt | 7.54 | 6.833 |
| sel | ff 0 | 1109.60 | 177.464 |
| sel | ff 105 | 574.09 | 177.443 |
| sel | ss 0 | 600.96 | 177.449 |
| sel | ss 105 | 577.11 | 177.465 |
| sel | tt 0 | 617.68 | 177.460 |
| sel | tt 105 | 597.74 | 177.455 |
| spine | ff | 1174.41 | 496.664 |
| spine | ss | 1126.48 | 527.830 |
| spine | tt | 1175.57 | 488.232 |

The divider rows are bounded by the sweep, which runs from 0.9 to 5.8 GHz, so the counter works
over at least that range. select_margin has no figure at ff because one lock window at the
earliest reference offset did not open (see the design failures and `signoff/pending`); the
windows that did open there gave 22.05 ps or more. The stretch duty rows (48 to 52%) are missed at
tt, ss and ff and gate nothing. `doc/lock.png` shows the phase error at the detector through
enable, lock, the phase step and the frequency step, and `doc/tuning.png` the ring frequency of
every band at both ends of the fine code, both from run F (made by `doc/plots.py`).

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

## Run time

The loop bench first makes the model bench's block measurements and fit, then runs the whole
transistor deck with mdll_ctrl through d_cosim for 127 reference cycles at 400 MHz, and then the
model over the same schedule. In run G it took 2870 and 2712 CPU seconds at tt and ss. The block
measurements take about 750 of those (the model bench's ngspice time at tt less its noise runs),
so the transistor loop alone took about 33 to 35 CPU minutes a corner on this machine, over the
specification's 30 minutes, and the ff run had to fall back to a 1 ps step. In run F, on a machine about twice as fast, the loop took 18 to 23 minutes.
Should the loop stay over 30 minutes, the specification's two shorter runs take its place: the
settling run uses the edge-by-edge model fitted at the same corner, which the loop bench already
runs, and ten reference cycles on transistors alone start in lock from the codes that the settling
run ends on.

The whole of run F took 69 minutes on 8 cores. Run G, with the model bench, its detector fault, the
spur bench and the spine's 2.4 GHz duty runs added, and every bench taking about twice the CPU time
on this machine, runs well past CI's 120 minutes. The dl bench is the longest at 67 to 76 CPU
minutes a run in run G, because its 1 ps step is needed for the dither figure (see the design
failures). Cutting CI time is the next piece of work (see `signoff/pending`).

## Getting started

The project needs ngspice 45 with the OSDI BSIM-CMG model, Icarus Verilog, Python 3.11 and the
ASAP7 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against
the locked limits. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list.

```
python3 -m pip install numpy scipy matplotlib cocotb pytest
make loop          # the whole transistor loop with mdll_ctrl through d_cosim, at typical
make test          # tests of the measurement code, the model and the RTL
```

`make BENCH CORNER=ss` runs one bench at one corner (`refbuf mux spur dl div sel bbpd spine model
loop logic`), `make signoff` runs the whole sign-off, and `.ci/run` is what CI runs. Two make
targets run outside CI and their results are recorded in doc/: `make loop300` runs the transistor
loop once at 300 MHz at ss, and `make crossings` runs each block's shortest bench at the range
crossings and writes doc/crossings.rst.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells, one subcircuit a file, and the levels dline, spine and mdll |
| benches/ | the benches (`python3 benches/NAME.py`, run by signoff), the run helpers, the measurement code, the noise estimate and loop_top, the wrapper that runs mdll_ctrl in the transistor loop |
| rtl/ | mdll_ctrl and its modules: seq, band_search, bb_acc, lock_det, ref_watchdog and regs |
| model/ | the edge-by-edge model, its jitter relations and the typical tables for the logic bench |
| tb/ | the logic bench, mdll_ctrl in Icarus through cocotb against the model |
| tools/ | the crossings runner |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, the model, the noise estimate and the RTL, planted faults, test inputs |
| doc/ | design notes, the logic, the review table, the crossings and plots |
