Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that the design carries.
Every figure here is schematic. Run E is the full sign-off run of commit 52a567b whose results
the README gives. Figures without a run name come from runs of the named bench by hand, at the
corner given, on the circuit before and after the fix, and were not repeated later.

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
   Fix: every fine load is nmos-type and each code bit of weight 4 or more puts a quarter of its
   fins on each stage, so stages in opposite phase carry the same fins within one.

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

Divider bench stopped on its clock input
   In the full sign-off run of commit ba51000 the div bench stopped with "timestep too small" on
   its clock input at five of its six corner and temperature runs, so the divider rows had no
   figure. The supply ramped over 100 ps while the clock driver's input started high, the step
   could grow to a fortieth of the clock period (31 ps at the slow end), and a live mux and
   detector ran on a copied FB. Fix: the supply and the clock driver's input ramp up together over
   300 ps, the step is held to 8 ps at most, and the mux loads SEL and SELB with its data inputs
   tied low, with no detector.
   In run E it works from 0.9 to 5.8 GHz, the ends of its sweep, at every corner and temperature.

Spine output
------------

Duty offset of the ring
   LOUT's low phase is about 2% longer than its high phase at 3.2 GHz, and CKOUT read 52.1% at tt
   with an outdrv sized for a mid-rail trip point. Mismatch then took it to 53.3%, over the 53%
   of duty_high. Fix: outdrv's first stage is 14:12 fins (nmos to pmos), so its trip point sits
   below mid-rail and the LOUT-to-CKOUT delays take back the offset. In run E the nominal CKOUT
   duty is 50.7% at tt, and the mismatch seeds at both ends of the fine code stay within 47.3 to
   52.3% over the corners.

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

Code drivers slowed every run
   A code driver in each stage gave 164 transistors in the line. Sharing the drivers in finedrv
   brought the line to about 100 and cut the simulation time by about 40%.

Two rising edges for one REFB edge in the logic
   With an undefined band between the adc_bridge thresholds, REFB went 0, X, 1, which the RTL
   took as two rising edges, and the code stepped by 2 LSB a cycle. Fix: both thresholds at vdd/2.

Mux and reference buffer
------------------------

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
