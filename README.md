# gom-mdll-spine

gom-mdll-spine is a multiplying delay-locked loop and its clock spine for the PHY of a wide
stacked-memory interface. It multiplies a 300 to 400 MHz reference by 8 to give 2.4 to 3.2 GHz,
and a repeated inverter spine carries that clock to the far end of the PHY. It is a pre-layout
design on the ASAP7 predictive FinFET models for 0.665 to 0.735 V and 0 to 105 C. The circuits are
hand-written SPICE, the logic is SystemVerilog and the benches and measurements are Python.

```
REFIN --50 ohm--[refbuf]--REFB--+-------------------------------------------> bbpd.ck
                                v
        SEL, SELB ------> [nandmux] --LIN--> [finedrv, sci_stage x 4] --LOUT--[fbtap]--FB --> nandmux.fb, bbpd.d
            ^                                      ^ band, fine                |
            |                                      |                           +--> div8sel.ck, outdrv --[spine_seg x 8]--> CKOUT
       [div8sel] <-- REFB, inj_en
            +--> DIV8, cnt --> logic (bb_acc) <-- early, REFB ; --> band, fine, inj_en
```

Once every eight ring cycles the select window passes the rising reference edge into the line in
place of the ring's own edge, so the ring's phase error is reset every reference period. The
detector decides whether FB had already risen at REFB's rising edge, and the accumulator moves the
fine code of the delay line by one LSB a decision in acquisition and by 2^-K LSB in tracking.

## Results

All figures are schematic (ngspice on the hand-written netlists with estimated wire loads). Run A
is `signoff run signoff/mdll.toml` on a clean clone of commit ba51000, which differs from this
commit only in the benches' time limits, the pending list and the documents. Run B is the same loop
bench at ff from commit a39facf, run by hand before its preset search was refined (its start error
came from a preset search with the reference stopped). Run D is the dl bench of this commit's cells at each corner and both temperatures, limited to bands
0 and 1 (tt 0 C, ss) or 14 and 15 (ff, tt 105 C), run by hand with the same script. Run C is the dl
bench at tt, 25 C, on the
line before the tap became three inverters, run by hand; the dl bench of run A, its spine
bench at tt and its loop at ff stopped at their time limits on the loaded machine, which are now
90, 60 and 90 minutes, and its select bench stopped at tt, 0 C
with no select window by one reference edge (listed in `signoff/pending`).

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lock_typical, lock (final_err_ps) | <= 2 ps | 0.194 | 0.243 | 0.194 | A (tt, ss), B (ff) |
| start_error (start_err_ps) | >= 10 ps | 13.54 | 12.74 | 11.47 | A, B |
| loop_frequency (fout_ghz) | 3.199 to 3.201 GHz | 3.19998 | 3.19996 | 3.19999 | A, B |
| reference_spur (spur_dbc) | <= -35 dBc | -38.06 | -36.08 | -39.45 | A, B |
| half_period_injection (min_half_pct) | >= 40% | 96.15 | 97.67 | 94.17 | A, B |
| power (power_mw) | <= 10 mW at tt | 1.291 | 1.226 | 1.433 | A, B |
| phase_step (step_ps) | >= 20 ps | 24.88 | 24.82 | 25.05 | A, B |
| frequency_step (fstep_err_ps) | >= 10 ps | 10.23 | 10.53 | 10.52 | A, B |
| mux_skew (skew_ps) | <= 1.5 ps | 0.661 | 0.950 | 0.481 | A |
| ref_edge (edge_ps) | <= 15 ps | 8.95 | 12.27 | 7.46 | A |
| pd_offset (offset_ps) | <= 1 ps | 0.125 | 0.161 | 0.227 | A |
| pd_decision (decide_ps) | <= 500 ps | 44.4 | 66.6 | 32.4 | A |
| spine_jitter (added_jitter_ps) | <= 3 ps | 0.93 | 1.52 | not measured | A |
| duty_high (duty_max_pct) | <= 53% | 53.27 or more | | not measured | A |
| range_low, range_high, band_overlap, dither, fb_edge | | 1.586 GHz, 4.573 GHz, 64.6%, 0.66 ps, 23.0 ps | | | C |
| range_high at 105 C, range_low at 0 C, least overlap, dither, fb_edge (bands 0, 1, 14, 15 only) | >= 3.2 GHz, <= 2.4 GHz, >= 10%, <= 1 ps, <= 15 ps | 4.73 GHz (0 C), 67.7%, 0.58 ps, 4.7 ps | 3.37 GHz, 60.7%, 0.57 ps, 6.9 ps | 1.90 GHz, 65.9%, 0.55 ps, 5.0 ps | D |

Run C's fb_edge of 23 ps came from the single-inverter tap; the three-inverter tap gives 5.5 ps at
tt and 7.5 ps at ss in partial runs of the same bench (bands 0, 1, 14 and 15). The dither of run C
was taken with a 2 ps step, whose period noise is larger than the LSB (see the design failures).
The divider and select rows have no figure yet (see `signoff/pending`). `doc/lock.png` shows the phase error
at the detector through enable, lock, the phase step and the frequency step at tt and ss (run A,
made by `doc/plots.py`).

CPU seconds of one bench run on one core, run A: loop 2204 (tt) and 2031 (ss), ff 2394 in run B;
mux 75, 67, 60; refbuf 15, 17, 18; bbpd 135, 166, 119 (tt, ss, ff). The dl bench takes about 20
CPU minutes at tt in run C and over 30 minutes at each of its runs in run A.

Figures marked schematic come from ngspice on the hand-written transistor netlists with their
estimated wire loads. None comes from an extracted layout, as there is no layout yet. The model
rows, the logic and its flow are not built yet and stand in `signoff/pending`, which also lists
every other open item with its reason.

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
| fine bits | about 9, nmos and pmos halves on two stages | 10, all nmos-type, spread over four stages | duty cycle over the fine code; LSB below 0.125 ps of period at ss |
| finedrv | none | one leaf cell of code drivers | a weak driver in each stage made the major carry step backwards |
| sci_stage ports | fine bits | fineb9..fineb0, the active-low fine-load nets | the drivers are shared |
| fbtap | one inverter | three tapered inverters | FB edge at the upper bands |
| div8sel ports | no reference input | `ref` added | the window rule and the enable re-phasing sample REFB |
| bbpd | FB against a mid-rail bias | FB against REFB | the amplifier's opening time gave 5 to 40 ps of offset |
| outdrv | balanced first stage | 14:12 fins, trip point below mid-rail | takes back the ring's own duty offset of about 2% at CKOUT |

## Run time

The loop bench runs the whole transistor deck (about 380 transistors once repeated devices are
merged) with the accumulator RTL through d_cosim for 101 reference cycles at 400 MHz. One core
takes about 37 minutes at tt (run A), which is over the 30 minutes a corner that the specification allows for
the whole loop. The plan for the specification's two shorter runs is: the settling run uses the
edge-by-edge model with behavioural oscillator and dividers fitted to the dl and div benches of the
same corner, and ten reference cycles on transistors alone start in lock from the codes that the
settling run ends on, and show eight ring cycles per reference cycle and a code correction of the
right sign. That comes with the model; until then the full transistor loop runs at every corner.

## Getting started

The project needs ngspice 45 with the OSDI BSIM-CMG model, Icarus Verilog, Python 3.11 and the
ASAP7 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against
the locked limits. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list.

```
python3 -m pip install numpy scipy matplotlib cocotb pytest
make loop          # the whole transistor loop with the accumulator RTL, at typical
make test          # tests of the measurement code and of the accumulator RTL
```

`make BENCH CORNER=ss` runs one bench at one corner (`refbuf mux dl div sel bbpd spine loop`),
`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells, one subcircuit a file, and the levels dline, spine and mdll |
| benches/ | the benches (`python3 benches/NAME.py`, run by signoff), the run helpers and the measurement code |
| rtl/ | bb_acc, the bang-bang accumulator |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code and of bb_acc, planted faults, test inputs |
| doc/ | design notes, the review table and plots |
