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

RESULTS_TABLE

Figures marked schematic come from ngspice on the hand-written transistor netlists with their
estimated wire loads. None comes from an extracted layout, as there is no layout yet. The model
rows, the logic and its flow are not built yet and stand in `signoff/pending`, which also lists
every other open item with its reason.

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
