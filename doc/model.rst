Model
=====

The model under ``model/`` is the MDLL without its logic, stepped one ring edge at a time in
Python. It stands in for the transistors wherever a run is too long for ngspice: cold start with
band search, relock, reference loss, the loop bandwidth and the random jitter. mdll_ctrl runs
against it in Icarus through cocotb (``tb/harness.py``), one model step per ring edge.

The ring
--------

A LIN edge at time t gives a LOUT edge at t plus the four stage delays, and FB a tap delay later.
Each delay is read from the delay tables at the codes held at t, for the edge's own direction, and
is scaled up by the measured REFB-high load while REFB is high. The next LIN edge follows FB
through the mux's feedback path, except inside a select window, where LIN rises with REFB
through the mux's reference path, or at the window's own expiry when REFB does not come.

The tables are one corner's block figures, fitted by the model bench (``benches/model.py``) from
its own ngspice runs through the corner's netlist:

* one free-running ring transient with the codes stepped, which gives the delay of every stage,
  the tap and the mux for rising and falling edges at all 16 bands at fine 0 and 1023, and at
  four fine codes in bands 0, 7 and 15 for the shape of the fine curve;
* a window deck at the 3.2 GHz code, with REFB held high, three injected windows, a disable, and
  a reload with the reference stopped, which gives the window's open and close delays, its
  expiry, the mux's reference path and the ring period with REFB high and low;
* a short detector run for its offset and decision time.

The loads are those of the loop (refbuf, div8sel, the detector on its own tap, and the spine), so
the fitted periods are those the loop sees.

div8sel is modelled by its rules, not its gates. The Johnson count steps on each LOUT rise. A
window opens only if REFB was low when the ring last sampled it, and closes on the LOUT fall after
the injected edge or by itself after the measured expiry. inj_en is taken into the ring domain,
the count is re-phased from the first REFB rise sampled after it, and ``injecting`` rises at the
first window that acts. The detector decides ``early`` when FB is high at REFB's rise, shifted by
its offset, and its output is valid a decision time later.

The model leaves out what the tables do not hold: a code change takes effect at the next LIN edge
rather than part-way through a stage, a select edge while the mux inputs disagree is not modelled
as a glitch, and each ring edge gets one noise draw.

Comparison with the transistors
-------------------------------

The loop bench fits the model from the same block measurements before its transistor run, and then
runs the model over the same reference schedule from the same codes (``model/compare.py``, with a
Python copy of bb_acc). model_match is the largest gap between the two phase-error records after
the phase step and after the frequency step, as a share of the step's first error. The model is
never fitted on the loop run that it is compared with.

Random jitter
-------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the random
jitter is an estimate from simulated sensitivities and device noise (``benches/noise.py``):

* the impulse sensitivity of each ring node from 36 small charge kicks in one transient, each
  compared with an unkicked run;
* the device noise from .noise at five bias levels of each node through the cycle, thermal and
  flicker, without KLU;
* the first-passage relation dt^2 = dv^2 (C_L / I_L)^2 for the reference buffer and the spine, with
  C_L / I_L taken from the node's own slew.

The ring's per-edge sigma follows the shunt-capacitor result sigma^2 = sigma_w^2 +
M^2 (sigma_flk^2 + sigma_sw^2) of "Noise Induced Jitter Performance of Digitally Controlled CMOS
Delay Lines", sections III.A and III.B. The model then runs for 22 us at 3.2 GHz with every source
on, and once with them off. The CKOUT phase noise is integrated from 1 to 150 MHz, and the
noise-off figure (the bang-bang dither) is taken out in power. The dither is printed beside the
random jitter and never counted in it.

The impulse sensitivity is coarse, with two kicks a transition, and the ring's .noise decks leave
out its loads, so the node capacitance at LOUT and FB is low there. That only affects the kick size
and the first-passage cross-check of the ring. Flicker adds little, because injection restarts the
ring's error every reference period.
