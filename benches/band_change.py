"""Band change in lock on transistors, outside CI: the loop bench with LOOP_RUNS=band_change
(make band-change).

The whole core with injection on and its codes and en from sources through 1k, as the logic's
outputs, as in the enable sweep. Down: the ring is locked by injection at fine 0 of band B, the
reference eight of its free periods there, and on a REFB fall, half a reference period before an
injection, the codes step to band B - 1 and the band step, as mdll_ctrl steps them at the fast
rail. Up: locked at fine 1023 of band B - 1, the codes step to band B and 1023 less the step, as at
the slow rail. The band step is taken as band search takes it, from counts, here of free-running
periods: 512 (c(B, 0) - c(B + 1, 0)) / (c(B, 0) - c(B, 512)), a count going as one over the ring
period. The codes are held after the step, so its whole period error reaches every injection
that follows, where the loop would start re-acquiring from it.
"""

import numpy

import enable_sweep
import measure
import spicerun

FINE_TOP = enable_sweep.FINE_TOP
FINE_BITS = enable_sweep.FINE_BITS
# band B at each process, whose fine 0 sits near eight periods of a 350 MHz reference in the model
# tables of tt, ss and ff (commit ee34778), so both decks' references lie inside 300 to 400 MHz
CHANGE_BANDS = {"tt": 8, "ss": 3, "ff": 12}
# injected reference cycles before the change, by which injection has settled, and after it
BEFORE = 5
AFTER = 4
# the logic's code flip-flops switch about 50 ps after REFB falls, through 20 ps edges
CODE_DELAY = 50e-12
CODE_EDGE = 20e-12


def steps(start, end, at):
    """Points per bit of a code that steps from start to end at `at`, for four or ten bits."""
    def bits(width):
        return [[(0.0, ((start >> bit) & 1)), (at, ((start >> bit) & 1)), (at + CODE_EDGE, ((end >> bit) & 1))]
                for bit in range(width)]
    return bits


def levels(points, vdd):
    return [[(time, level * vdd) for time, level in bit] for bit in points]


def band_step(period_fast, period_half, period_next):
    """The band step that band search's counts give, with a count as one over the ring period."""
    count = [1 / period_fast, 1 / period_half, 1 / period_next]
    return int(round(512 * (count[0] - count[2]) / (count[0] - count[1])))


def change_deck(corner, name, codes_from, codes_to, period):
    """One change in lock; CKOUT's shortest and longest half-periods before and after it, as shares
    of the nominal (the reference period over 16), and the LOUT periods' largest error after it."""
    vdd = corner.vdd
    reference = 8 * period
    rises = [enable_sweep.DETECT_AT + cycle * reference for cycle in range(BEFORE + AFTER + 2)]
    pulses = [(rise, rise + reference / 2) for rise in rises]
    change = rises[BEFORE] + reference / 2 + CODE_DELAY
    stop = rises[-1] + reference / 2
    (band_from, fine_from), (band_to, fine_to) = codes_from, codes_to
    band = levels(steps(band_from, band_to, change)(4), vdd)
    fine = levels(steps(fine_from, fine_to, change)(FINE_BITS), vdd)
    en = [(0.0, 0.0), (enable_sweep.EN_AT, 0.0), (enable_sweep.EN_AT + CODE_EDGE, vdd)]
    circuit = enable_sweep.core(corner, band, fine, pulses, en)
    wave = enable_sweep.run(corner, name, circuit, stop, ["v(xdut.lout)", "v(ckout)", "v(refb)"])
    times = wave["time"]
    try:
        ckout = measure.crossings(times, wave["v(ckout)"], vdd / 2, "both")
        lout = measure.crossings(times, wave["v(xdut.lout)"], vdd / 2, "rise")
    except measure.MeasureError as error:
        raise spicerun.BenchError(f"{name}: {error}") from None
    # injection has settled from the second injected reference rise on (rises[1] is the first)
    settled = rises[2]
    halves = numpy.diff(ckout)
    nominal = reference / 16
    before = halves[(ckout[:-1] >= settled) & (ckout[:-1] < change)]
    after = halves[(ckout[:-1] >= change) & (ckout[1:] < stop)]
    periods = numpy.diff(lout)
    after_periods = periods[(lout[:-1] >= change) & (lout[1:] < stop)]
    if before.size < 8 or after.size < 8 or after_periods.size < 8:
        raise spicerun.BenchError(f"{name}: too few edges around the change")
    return {
        "ref_mhz": 1e-6 / reference,
        "min_half_before_pct": float(before.min() / nominal * 100),
        "min_half_after_pct": float(after.min() / nominal * 100),
        "max_half_after_pct": float(after.max() / nominal * 100),
        "lout_err_after_ps": float(numpy.max(numpy.abs(after_periods - period)) * 1e12),
    }


def body(corner):
    band = CHANGE_BANDS.get(corner.process)
    if band is None:
        raise spicerun.BenchError(f"no band-change band for process {corner.process}")
    fast, half = enable_sweep.free_periods(corner, band, [0, 512], f"change_band{band}")
    (following,) = enable_sweep.free_periods(corner, band + 1, [0], f"change_band{band + 1}")
    step = band_step(fast, half, following)
    if not 0 < step < FINE_TOP:
        raise spicerun.BenchError(f"band step {step} LSB outside the fine code")
    landed_down, slow_end = enable_sweep.free_periods(corner, band - 1, [step, FINE_TOP], f"change_band{band - 1}")
    (landed_up,) = enable_sweep.free_periods(corner, band, [FINE_TOP - step], f"change_band{band}_up")
    found = {"band": band, "step_lsb": step,
             "down_period_err_pct": (landed_down / fast - 1) * 100,
             "up_period_err_pct": (landed_up / slow_end - 1) * 100}
    for name, codes_from, codes_to, period in (("down", (band, 0), (band - 1, step), fast),
                                               ("up", (band - 1, FINE_TOP), (band, FINE_TOP - step), slow_end)):
        figures = change_deck(corner, f"change_{name}", codes_from, codes_to, period)
        found.update({f"{name}_{key}": value for key, value in figures.items()})
    runs = [run for deck, run in corner.runs.items() if deck.startswith("change_")]
    found["run_cpu_s"] = float(sum(run["cpu_s"] for run in runs))
    found["run_sim_ns"] = float(sum(run["sim_ns"] for run in runs))
    for name, value in found.items():
        print(f"band_change_{name} = {value:.3f}" if isinstance(value, float) else f"band_change_{name} = {value}")
