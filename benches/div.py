"""Divider bench: div8sel on a frequency-stepped clock, the range where it divides by 8 and opens one window."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

import measure
import spicerun

START_GHZ = 3.0
TOP_GHZ = 5.8
BOTTOM_GHZ = 0.9
STEP_GHZ = 0.1
STEP_CYCLES = 24
# In run G (commit 231b1ed) the first DIV8 period of eight cycles with its one window was launched
# at cycle 16 at every corner and temperature, so the steps start one DIV8 period after it.
SETTLE_CYCLES = 24
FIRST_REF_CYCLE = 14
REF_DELAY = 0.1

# Each run starts next to START_GHZ, where the counter works, and steps away from it, so a failure
# at one end cannot upset the other. Only the up run takes START_GHZ itself.
# Each run has a longest time step and a shorter one to fall back on when ngspice stalls. The
# shorter ones are those of run N (30 points a cycle at the top step, at most 8 ps). Against them
# the longer ones moved no DIV8 or select edge after the settle by more than 1.3 ps at tt and 0 C;
# 16 ps stalled at 0.9 GHz, and 12 ps did not.
RUNS = [("up", START_GHZ, TOP_GHZ, [8e-12, 1e-9 / TOP_GHZ / 30]),
        ("down", round(START_GHZ - STEP_GHZ, 3), BOTTOM_GHZ, [12e-12, 8e-12])]

# The clock comes from an inverter of a line stage's 12 fins with that stage's fixed 40-fin load,
# fed by a PWL square wave, so ck has LOUT's source impedance and an edge like band 0. The
# reference is a copy of refbuf's last two stages. The mux loads sel and selb with its data
# inputs held low, which leaves its select inputs as they are in the ring and keeps it quiet; the
# detector is left out, since it loads only REFB and FB.
CIRCUIT = """
* The supply ramps up over the first 300 ps and the charge tolerance is tightened, because with
* steps over 2 ps ngspice's step control stalls on this kit otherwise (timestep too small).
Vdd vdd 0 PWL(0 0 300p {{vdd}})
Vclock clock_src 0 PWL({clock})
Nckp ck clock_src vdd vdd pmos_rvt l=20n nfin=12
Nckn ck clock_src 0 0 nmos_rvt l=20n nfin=12
Nckload vdd ck vdd vdd pmos_rvt l=20n nfin=40
Cck ck 0 {{0.15f*kc}}

Vref ref_src 0 PWL({ref})
Nref1p ref_mid ref_src vdd vdd pmos_rvt l=20n nfin=5
Nref1n ref_mid ref_src 0 0 nmos_rvt l=20n nfin=5
Nref2p refb ref_mid vdd vdd pmos_rvt l=20n nfin=8
Nref2n refb ref_mid 0 0 nmos_rvt l=20n nfin=8
Crefmid ref_mid 0 {{0.15f*kc}}
Crefb refb 0 {{0.15f*kc}}

Ven en_src 0 PWL({en})
Ren en_src en 1k
Cen en 0 {{0.15f*kc}}

Xdiv ck refb en sel selb div8 injecting cnt3 cnt2 cnt1 cnt0 vdd 0 div8sel
Xmux 0 0 sel selb lin vdd 0 nandmux

* logic inputs: one gate on div8, a flip-flop D pin (about 0.5 fF) on each count bit and injecting
Ndivp div8_load div8 vdd vdd pmos_rvt l=20n nfin=1
Ndivn div8_load div8 0 0 nmos_rvt l=20n nfin=1
Cdivload div8_load 0 {{0.15f*kc}}
Ccnt3 cnt3 0 0.5f
Ccnt2 cnt2 0 0.5f
Ccnt1 cnt1 0 0.5f
Ccnt0 cnt0 0 0.5f
Cinjecting injecting 0 0.5f
.option rshunt=1e12 chgtol=1e-16
"""


def pwl(points):
    return " ".join(f"{time:.6e} {value:.5g}" for time, value in points)


def frequencies(first, last):
    count = int(round(abs(last - first) / STEP_GHZ)) + 1
    sign = 1 if last > first else -1
    return [round(first + sign * index * STEP_GHZ, 3) for index in range(count)]


def stimulus(vdd, steps):
    """Clock rising edges, the matching reference and enable, and where each step starts."""
    periods = [1e-9 / steps[0]] * SETTLE_CYCLES
    starts = []
    for ghz in steps:
        starts.append(len(periods))
        periods += [1e-9 / ghz] * STEP_CYCLES
    periods += [1e-9 / steps[-1]] * 2
    rises = 0.5e-9 + numpy.concatenate(([0.0], numpy.cumsum(periods)))

    # ck is the inverse of the driver input, which ramps up with the supply
    clock = [(0.0, 0.0), (300e-12, vdd)]
    for index, rise in enumerate(rises[:-1]):
        period = periods[index]
        ramp = min(20e-12, period / 8)
        clock += [(rise - ramp / 2, vdd), (rise + ramp / 2, 0.0),
                  (rise + period / 2 - ramp / 2, 0.0), (rise + period / 2 + ramp / 2, vdd)]

    # The reference rises a tenth of a period after every eighth falling edge, where FB would
    # rise in the ring, and is inverted twice on its way to refb. The reference edge detected
    # after the falling edge of clock cycle n presets the count at the rising edge n + 2, which
    # then launches every DIV8 rising edge; steps start on those edges.
    ref = [(0.0, 0.0)]
    for index in range(FIRST_REF_CYCLE, len(periods) - 5, 8):
        period = periods[index]
        rise = rises[index] + (0.5 + REF_DELAY) * period
        fall = rises[index + 4] + (0.5 + REF_DELAY) * periods[index + 4]
        ref += [(rise - 10e-12, 0.0), (rise + 10e-12, vdd), (fall - 10e-12, vdd), (fall + 10e-12, 0.0)]
    en_on = rises[6]
    en = [(0.0, 0.0), (en_on, 0.0), (en_on + 20e-12, vdd)]
    return rises, starts, clock, ref, en


def run_steps(corner, name, steps, max_steps):
    rises, starts, clock, ref, en = stimulus(corner.vdd, steps)
    stop = rises[-1]
    circuit = CIRCUIT.format(clock=pwl(clock), ref=pwl(ref), en=pwl(en))

    def text(maxstep):
        control = spicerun.tran("1p", f"{stop:.6e}", ["v(ck)", "v(div8)", "v(sel)", "v(injecting)"],
                                maxstep=maxstep, uic=True)
        return spicerun.deck(corner, circuit, control, title=f"div {name}", merge=True)

    folder, _ = spicerun.run_steps(corner, name, text, stop, [f"{step:.3e}" for step in max_steps])
    try:
        wave = measure.read_wrdata(folder / "wave.txt")
        time, level = wave["time"], corner.vdd / 2
        ck = measure.crossings(time, wave["v(ck)"], level, "rise")
        div8 = measure.crossings(time, wave["v(div8)"], level, "rise")
        sel = measure.crossings(time, wave["v(sel)"], level, "rise")
        en_on = en[1][0]
        delay = measure.flag_delay(time, wave["v(injecting)"], level, en_on, sel)
    except measure.MeasureError as error:
        raise spicerun.BenchError(f"{name}: {error}") from None
    if div8.size < 2:
        raise spicerun.BenchError(f"{name}: DIV8 does not toggle")

    # each DIV8 period, from the clock edge that launched its rising edge to the one that ends it
    launch = numpy.searchsorted(ck, div8, side="left") - 1
    edges_in = numpy.diff(launch)
    windows_in = numpy.searchsorted(sel, div8[1:]) - numpy.searchsorted(sel, div8[:-1])
    works = []
    for start in starts:
        inside = (launch[:-1] >= start) & (launch[:-1] + edges_in <= start + STEP_CYCLES)
        works.append(bool(numpy.sum(inside) == STEP_CYCLES // 8 and numpy.all(edges_in[inside] == 8)
                          and numpy.all(windows_in[inside] == 1)))
    return works, delay


def body(corner):
    results, delays = {}, {}
    # The two runs are independent decks, so they go side by side, each one ngspice thread; in run I
    # they ran one after the other and took 14 to 18 minutes of wall time a corner.
    sweeps = [(name, first, frequencies(first, last), max_steps) for name, first, last, max_steps in RUNS]
    with ThreadPoolExecutor(max_workers=len(sweeps)) as pool:
        found = list(pool.map(lambda sweep: run_steps(corner, sweep[0], sweep[2], sweep[3]), sweeps))
    for (name, first, steps, _), (works, delay) in zip(sweeps, found):
        delays[first] = delay
        for ghz, ok in zip(steps, works):
            results.setdefault(ghz, []).append(ok)
    works = {ghz: all(found) for ghz, found in results.items()}
    if not works.get(START_GHZ):
        raise spicerun.BenchError(f"the counter does not work at {START_GHZ} GHz, so no range can be given")
    failed = sorted(ghz for ghz, ok in works.items() if not ok)
    if failed:
        print("steps that fail (GHz): " + " ".join(f"{ghz:.1f}" for ghz in failed), file=sys.stderr)

    # the range reaches out from START_GHZ to the first failing step; an end of the sweep bounds it
    ordered = sorted(works)
    top = START_GHZ
    for ghz in ordered:
        if ghz > START_GHZ:
            if not works[ghz]:
                break
            top = ghz
    bottom = START_GHZ
    for ghz in reversed(ordered):
        if ghz < START_GHZ:
            if not works[ghz]:
                break
            bottom = ghz
    print(f"steps = {len(works)}")
    print(f"steps_failed = {len(failed)}")
    print(f"fmax_ghz = {top:.2f}")
    print(f"fmin_ghz = {bottom:.2f}")
    # the flag is checked in every run, and its delay is given at START_GHZ
    print(f"injecting_delay_ns = {delays[START_GHZ] * 1e9:.3f}")


if __name__ == "__main__":
    spicerun.main(body)
