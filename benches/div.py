"""Divider bench: div8sel on a frequency-stepped clock, the range where it divides by 8 and opens one window."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

import measure
import spicerun

START_GHZ = 3.0
BOTTOM_GHZ = 0.9
STEP_GHZ = 0.1
# The ring's fastest code (band 0, fine 0) runs at 6.0 GHz at ff and 0 C, and at about 6.5 GHz
# with 14-fin line drivers. The up sweep goes well past that, and fmax is only a lower bound when
# no step fails.
TOP_GHZ = 7.5

# A TSPC counter fails at the slow end when its dynamic nodes must hold through a longer half
# period, and at the fast end when its stages run out of time. Neither can act in the middle, so a
# failure starts at an end and spreads inward, and the ladder keeps 0.1 GHz steps at both ends. The
# slow end runs to 1.5 GHz, where a node holds for 60% of its time at 0.9 GHz. The fast end starts
# two steps under the 5.5 GHz row and runs past the ring's fastest code (6.55 GHz at ff and 0 C),
# where band search counts, so fmax keeps 0.1 GHz steps wherever the ring can take the counter.
# Above that the points are 0.5 GHz apart up to the top, where a failure would start, and a
# failure there ends fmax at the point below it, which can only read low. In run W every step
# from 0.9 to 7.5 GHz worked at every corner and temperature, and a hand sweep at ff and 0 C
# worked to 12 GHz. The middle has points on multiples of 0.5 GHz.
SLOW_END_GHZ = 1.5
FAST_END_GHZ = 5.3
FAST_TOP_GHZ = 6.6
COARSE_GHZ = 0.5
STEP_CYCLES = 24
# In run G (commit 231b1ed) the first DIV8 period of eight cycles with its one window was launched
# at cycle 16 at every corner and temperature, so the steps start one DIV8 period after it.
SETTLE_CYCLES = 24
FIRST_REF_CYCLE = 14
REF_DELAY = 0.1
# Six ck falls after the supply ramp give the median. Against twelve cycles that moved clock_delay
# by 0.01 ps and ref_delay by 0.1 ps at tt and 105 C.
DELAY_CYCLES = 8


def frequencies(first, last, step=STEP_GHZ):
    count = int(round(abs(last - first) / step)) + 1
    sign = 1 if last > first else -1
    return [round(first + sign * index * step, 3) for index in range(count)]


def ladder():
    """Every frequency tried, in GHz, from BOTTOM_GHZ to TOP_GHZ."""
    coarse = [COARSE_GHZ * index for index in range(int(TOP_GHZ / COARSE_GHZ) + 1)]
    fine = frequencies(BOTTOM_GHZ, SLOW_END_GHZ) + frequencies(FAST_END_GHZ, FAST_TOP_GHZ)
    points = set(fine + [round(ghz, 3) for ghz in coarse
                         if SLOW_END_GHZ < ghz < FAST_END_GHZ or FAST_TOP_GHZ < ghz <= TOP_GHZ])
    return sorted(points)


def largest_gap(points):
    return round(max(numpy.diff(sorted(points))), 3)


# Each run starts next to START_GHZ, where the counter works, and steps away from it, so a failure
# at one end cannot upset the other. Only the up run takes START_GHZ itself.
# Each run has a longest time step and shorter ones to fall back on when ngspice stalls. The up
# run's shorter one is that of run N (30 points a cycle at the top step). Against it 8 ps moved no
# DIV8 or select edge after the settle by more than 1.3 ps at tt and 0 C.
# The down run's steps are at 2.5 GHz and below, where the step can grow through long quiet
# phases, so it starts at 24 ps. Against 12 ps that moved no ck, DIV8 or select edge by more than
# 0.42 ps at ff and 0 C, with 19% fewer points and 10% less CPU (hand runs of the down run's
# ladder, schematic, machine shared).
# At ff and 0 C the down run of run W stalled at 12 and 8 ps on the first ck edge of its 1.1 GHz
# step, where Newton failed at any step size and with 60 iterations a point. Gear ran through it
# at 8 ps with ck, DIV8 and select edges within 0.5 ps of the trapezoidal run, so it is the last
# resort. Gear costs about 40% more points than trap, so it is not the first choice.
RUNS = [("up", [ghz for ghz in ladder() if ghz >= START_GHZ],
         [(8e-12, "trap"), (1e-9 / TOP_GHZ / 30, "trap")]),
        ("down", [ghz for ghz in reversed(ladder()) if ghz < START_GHZ],
         [(24e-12, "trap"), (12e-12, "trap"), (8e-12, "gear")])]

# ck is LOUT at the ring's fastest code: the line's own stage at band 0 and fine 0 (its pmos-type
# fine loads are off with their code nets low), fed through an inverter like the stage before it.
# Beside div8sel it drives the first stages of both FB taps (as one inverter of twice the fins)
# and of the spine's tap buffer, each into the gates of its second stage. With these loads as bare gate capacitors ngspice stalled on ck at 8 ps steps.
# The reference is a copy of refbuf's last two stages. The mux loads sel and selb with its data
# inputs held low, which leaves its select inputs as they are in the ring and keeps it quiet; the
# detector is left out, since it loads only REFB and FB.
CIRCUIT = """
* The supply ramps up over the first 300 ps and the charge tolerance is tightened, because with
* steps over 2 ps ngspice's step control stalls on this kit otherwise (timestep too small). The
* ramp has a corner every 10 ps, since in longer steps the stage's parked band units left a
* singular matrix there.
Vdd vdd 0 PWL({supply})

* clock
Vclock clock_src 0 PWL({clock})
Nckp stage_in clock_src vdd vdd pmos_rvt l=20n nfin=14
Nckn stage_in clock_src 0 0 nmos_rvt l=20n nfin=14
Nckload vdd stage_in vdd vdd pmos_rvt l=20n nfin=40
Cstagein stage_in 0 {{0.15f*kc}}
Xstage stage_in ck 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sci_stage

* LOUT's other loads: both FB taps' first inverters and the spine driver's first stage
Ntapn taps ck 0 0 nmos_rvt l=20n nfin=4
Ntapp taps ck vdd vdd pmos_rvt l=20n nfin=4
Ntapgn 0 taps 0 0 nmos_rvt l=20n nfin=8
Ntapgp vdd taps vdd vdd pmos_rvt l=20n nfin=8
Ctaps taps 0 {{0.3f*kc*kw}}
Nspinen spine_mid ck 0 0 nmos_slvt l=20n nfin=14
Nspinep spine_mid ck vdd vdd pmos_slvt l=20n nfin=12
Nspinegn 0 spine_mid 0 0 nmos_slvt l=20n nfin=32
Nspinegp vdd spine_mid vdd vdd pmos_slvt l=20n nfin=36
Cspine spine_mid 0 {{0.15f*kc*kw}}

* reference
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


def supply_points(vdd):
    return [(index * 10e-12, vdd * index / 30) for index in range(31)]


def clock_points(vdd, rises, periods):
    """The clock source, held low while the supply ramps, so the stage input follows the supply."""
    clock = [(0.0, 0.0)]
    for rise, period in zip(rises, periods):
        ramp = min(20e-12, period / 8)
        clock += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd),
                  (rise + period / 2 - ramp / 2, vdd), (rise + period / 2 + ramp / 2, 0.0)]
    return clock


def pulse_points(vdd, edges):
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise - 10e-12, 0.0), (rise + 10e-12, vdd), (fall - 10e-12, vdd), (fall + 10e-12, 0.0)]
    return points


def stimulus(vdd, steps, shift):
    """Clock rising edges, the matching reference and enable, and where each step starts.

    shift is the delay from the clock source to ck less that from the reference source to refb.
    """
    periods = [1e-9 / steps[0]] * SETTLE_CYCLES
    starts = []
    for ghz in steps:
        starts.append(len(periods))
        periods += [1e-9 / ghz] * STEP_CYCLES
    periods += [1e-9 / steps[-1]] * 2
    rises = 0.5e-9 + numpy.concatenate(([0.0], numpy.cumsum(periods)))
    clock = clock_points(vdd, rises[:-1], periods)

    # The reference reaches refb a tenth of a period after every eighth falling edge of ck, where
    # FB would rise in the ring. The reference edge detected after the falling edge of clock cycle
    # n presets the count at the rising edge n + 2, which then launches every DIV8 rising edge;
    # steps start on those edges.
    # The last pulse runs past the stop, so the last window closes on REFB like every other. Left
    # to its self-close timer, it switched in the middle of a low phase at the longest step, which
    # is where 16 and 24 ps stalled at 0.9 GHz.
    edges = []
    ahead = periods + [periods[-1]] * 4
    ahead_rises = numpy.concatenate((rises, rises[-1] + numpy.cumsum(ahead[len(periods):])))
    for index in range(FIRST_REF_CYCLE, len(periods) - 1, 8):
        rise = ahead_rises[index] + (0.5 + REF_DELAY) * ahead[index] + shift
        fall = ahead_rises[index + 4] + (0.5 + REF_DELAY) * ahead[index + 4] + shift
        edges.append((rise, fall))
    ref = pulse_points(vdd, edges)

    # en rises with a falling clock edge, half a cycle from the edge that samples it
    en_on = rises[6] + periods[6] / 2
    en = [(0.0, 0.0), (en_on, 0.0), (en_on + 20e-12, vdd)]
    return rises, starts, clock, ref, en


def circuit(vdd, clock, ref, en):
    return CIRCUIT.format(supply=pwl(supply_points(vdd)), clock=pwl(clock), ref=pwl(ref), en=pwl(en))


def stage_levels(corner):
    """No extra cells: the clock's line stage must come with the bench's own cells."""
    if re.search(r"(?im)^\s*\.subckt\s+sci_stage\s", corner.netlist.read_text()):
        return ()
    raise spicerun.BenchError("sci_stage is not among the bench's cells (signoff/mdll.toml)")


def path_delays(corner, levels):
    """Delays from the clock source to ck and from the reference source to refb, at START_GHZ."""
    period = 1e-9 / START_GHZ
    rises = 0.5e-9 + period * numpy.arange(DELAY_CYCLES + 1)
    clock = clock_points(corner.vdd, rises[:-1], [period] * DELAY_CYCLES)
    ref_rise = rises[3] + 0.75 * period
    ref = pulse_points(corner.vdd, [(ref_rise, rises[6] + 0.75 * period)])
    en = [(0.0, 0.0), (rises[-1], 0.0)]
    text = circuit(corner.vdd, clock, ref, en)
    stop = rises[-1]

    def deck(maxstep):
        control = spicerun.tran("1p", f"{stop:.6e}", ["v(ck)", "v(refb)"], maxstep=maxstep, uic=True)
        return spicerun.deck(corner, text, control, levels=levels, title="div delays", merge=True)

    folder, _ = spicerun.run_steps(corner, "delays", deck, stop, ["8e-12", f"{period / 60:.3e}"])
    try:
        wave = measure.read_wrdata(folder / "wave.txt")
        time, level = wave["time"], corner.vdd / 2
        ck = measure.crossings(time, wave["v(ck)"], level, "fall")
        refb = measure.crossings(time, wave["v(refb)"], level, "rise")
    except measure.MeasureError as error:
        raise spicerun.BenchError(f"delays: {error}") from None

    # skip the first cycles, while the supply and the stage settle
    falls = rises[2:-1] + period / 2
    after = numpy.searchsorted(ck, falls)
    if numpy.any(after >= ck.size) or numpy.any(ck[numpy.minimum(after, ck.size - 1)] - falls > period / 2):
        raise spicerun.BenchError("delays: ck does not fall within half a period of every source fall")
    clock_delay = float(numpy.median(ck[after] - falls))
    late = refb[refb > ref_rise]
    if late.size != 1 or late[0] - ref_rise > period / 2:
        raise spicerun.BenchError(f"delays: refb rises {late.size} times after its source, not once and promptly")
    return clock_delay, float(late[0] - ref_rise)


def run_steps(corner, levels, name, steps, max_steps, shift):
    rises, starts, clock, ref, en = stimulus(corner.vdd, steps, shift)
    stop = rises[-1]
    text = circuit(corner.vdd, clock, ref, en)

    def deck(attempt):
        maxstep, method = attempt.split()
        control = spicerun.tran("1p", f"{stop:.6e}", ["v(ck)", "v(div8)", "v(sel)", "v(injecting)"],
                                maxstep=maxstep, uic=True)
        return spicerun.deck(corner, text + f".option method={method}\n", control, levels=levels,
                             title=f"div {name}", merge=True)

    attempts = [f"{step:.3e} {method}" for step, method in max_steps]
    folder, _ = spicerun.run_steps(corner, name, deck, stop, attempts)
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

    # Steps are found by counting ck rises, so every source rise must give exactly one.
    if ck.size != len(rises) - 1 or ck[0] < rises[0] or numpy.any(ck - rises[:-1] > numpy.diff(rises) / 2):
        raise spicerun.BenchError(f"{name}: {ck.size} ck rises for {len(rises) - 1} clock cycles")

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


def working_range(works):
    """The highest and lowest step reached from START_GHZ before a step that fails.

    Where no step fails up to an end of the sweep, that end is only a bound, and the bench says so.
    """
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
    return top, bottom


def body(corner):
    levels = stage_levels(corner)
    clock_delay, ref_delay = path_delays(corner, levels)
    print(f"clock_delay_ps = {clock_delay * 1e12:.2f}")
    print(f"ref_delay_ps = {ref_delay * 1e12:.2f}")

    results, delays = {}, {}
    # The two runs are independent decks, so they go side by side, each one ngspice thread; in run I
    # they ran one after the other and took 14 to 18 minutes of wall time a corner.
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        found = list(pool.map(lambda sweep: run_steps(corner, levels, sweep[0], sweep[1], sweep[2],
                                                       clock_delay - ref_delay), RUNS))
    for (name, steps, _), (works, delay) in zip(RUNS, found):
        delays[steps[0]] = delay
        for ghz, ok in zip(steps, works):
            results.setdefault(ghz, []).append(ok)
    works = {ghz: all(found) for ghz, found in results.items()}
    if not works.get(START_GHZ):
        raise spicerun.BenchError(f"the counter does not work at {START_GHZ} GHz, so no range can be given")
    failed = sorted(ghz for ghz, ok in works.items() if not ok)
    if failed:
        print("steps that fail (GHz): " + " ".join(f"{ghz:.1f}" for ghz in failed), file=sys.stderr)

    ordered = sorted(works)
    top, bottom = working_range(works)
    print("ladder (GHz): " + " ".join(f"{ghz:.1f}" for ghz in ordered), file=sys.stderr)
    print(f"steps = {len(works)}")
    print(f"ladder_gap_ghz = {largest_gap(ordered):.2f}")
    print(f"steps_failed = {len(failed)}")
    print(f"fmax_ghz = {top:.2f}")
    print(f"fmax_bound = {int(top == TOP_GHZ)}")
    print(f"fmin_ghz = {bottom:.2f}")
    print(f"fmin_bound = {int(bottom == BOTTOM_GHZ)}")
    # the flag is checked in every run, and its delay is given at START_GHZ
    print(f"injecting_delay_ns = {delays[START_GHZ] * 1e9:.3f}")
    for name, spent in corner.runs.items():
        print(f"{name}_cpu_s = {spent['cpu_s']:.2f}")


if __name__ == "__main__":
    spicerun.main(body)
