"""Phase detector bench: decision offset over the mismatch seeds, and decision time."""

import numpy as np

import measure
import spicerun

# stimulus timing
HIGH = 110e-12
LOW = 60e-12
DECIDE_HIGH = 600e-12
FIRST_EDGE = 100e-12
CLOCK_RAMP = 18.75e-12
TAP_RAMP = 30e-12
MAX_STEP = "1p"

# search
FAR = 20e-12
NOMINAL_SPAN = 4e-12
SEED_SPAN = 1.0e-12
COARSE_POINTS = 5
FINE_POINTS = 7
HYSTERESIS = 50e-15
RESOLUTION = 10e-15
MAX_TRANSIENTS = 8
DECIDE_SKEW = 0.5e-12
ENTRY_SKEW = 2e-12

# time-point grid
# At its 1 ps step ngspice puts one or two points on each input edge, and the crossings read
# between them moved by 20 to 40 fs from one transient to the next, so the 10 fs bracket never
# closed (tt, doubled wire loads). A breakpoint every 0.25 ps for 3 ps either side of ck's crossing
# puts the crossings and the flip within 0.5 fs of where a 0.1 ps grid puts them.
GRID_STEP = 0.25e-12
GRID_SPAN = 3e-12

# Near the flip a decision resolves slowly, and one still open when ck falls would leave the last
# one standing. The seeds keep ck high for this margin over the corner's decision time.
HIGH_MARGIN = 1.6
HIGH_LEAST = 60e-12

# ck comes from a 15 ps ramp through copies of refbuf's last two inverters (12 and 32 fins), so
# its edge and drive move with the corner as REFB's do, which a fixed resistor would not give. ck
# also carries a gate like the mux input it drives (8 fins). d comes from the detector's own tap.
# The copies carry no mismatch, so only the detector and the tap move with the seed.
CIRCUIT = """
Vsupply vdd 0 {{vdd}}
Vground vss 0 0

Vclock clock_source 0 PWL({clock})
Nclockp1 clock_mid clock_source vdd vdd pmos_rvt l=20n nfin=12
Nclockn1 clock_mid clock_source vss vss nmos_rvt l=20n nfin=12
Nclockp2 ck clock_mid vdd vdd pmos_rvt l=20n nfin=32
Nclockn2 ck clock_mid vss vss nmos_rvt l=20n nfin=32
Cclockmid clock_mid vss {{0.15f*kc}}
Cclock ck vss {{0.15f*kc}}
Nrefloadp ref_load ck vdd vdd pmos_rvt l=20n nfin=4
Nrefloadn ref_load ck vss vss nmos_rvt l=20n nfin=4
Crefload ref_load vss {{0.15f*kc}}

Vtap tap_in 0 PWL({tap})
Xtap tap_in d vdd vss fbtap

Xpd ck d early vdd vss bbpd

Nflopp flop_in early vdd vdd pmos_rvt l=20n nfin=1
Nflopn flop_in early vss vss nmos_rvt l=20n nfin=1
Cflop flop_in vss {{0.15f*kc}}
Cwire early vss {{0.15f*kc}}
"""


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def grid(count, high, lag):
    """A source on its own resistor whose corners force time points round each ck crossing."""
    points = [(0.0, 0.0)]
    for cycle in range(count):
        crossing = FIRST_EDGE + cycle * (high + LOW) + lag
        steps = int(round(2 * GRID_SPAN / GRID_STEP))
        points += [(crossing - GRID_SPAN + step * GRID_STEP, 0.0) for step in range(steps + 1)]
    return f"Vgrid grid 0 PWL({pwl(points)})\nRgrid grid 0 1k\n"


def stimulus(vdd, delays, high):
    """Clock and tap-input ramps for one cycle a delay; the tap inverts, so its input falls."""
    clock = [(0.0, 0.0)]
    tap = [(0.0, vdd)]
    edge = FIRST_EDGE
    for delay in delays:
        if edge + delay <= tap[-1][0]:
            raise spicerun.BenchError(f"a tap delay of {delay * 1e12:.1f} ps runs into the cycle before")
        clock += [(edge, 0.0), (edge + CLOCK_RAMP, vdd), (edge + high, vdd), (edge + high + CLOCK_RAMP, 0.0)]
        tap += [(edge + delay, vdd), (edge + delay + TAP_RAMP, 0.0), (edge + high, 0.0), (edge + high + TAP_RAMP, vdd)]
        edge += high + LOW
    return pwl(clock), pwl(tap), edge


class Cycles:
    """One transient of the detector, one decision per clock cycle."""

    def __init__(self, corner, seed, delays, name, high=HIGH, lag=None):
        """lag: ck's crossing after each clock edge, from an earlier transient; None runs without
        the time-point grid, which is good only for placing the inputs."""
        self.delays = np.asarray(delays, dtype=float)
        self.high = high
        vdd = corner.vdd
        clock, tap, stop = stimulus(vdd, self.delays, high)
        circuit = CIRCUIT.format(clock=clock, tap=tap)
        if lag is not None:
            circuit += grid(len(self.delays), high, lag)
        text = spicerun.deck(corner, circuit,
                             spicerun.tran(MAX_STEP, f"{stop:.9e}", ["v(ck)", "v(d)", "v(early)"]),
                             seed=seed, title=f"bbpd {name}")
        folder, _ = spicerun.run(corner, name, text, stop)
        try:
            self._measure(folder, vdd, name)
        except measure.MeasureError as error:
            raise spicerun.BenchError(f"{name}: {error}") from None

    def _measure(self, folder, vdd, name):
        wave = measure.read_wrdata(folder / "wave.txt")
        time, ck, d, early = wave["time"], wave["v(ck)"], wave["v(d)"], wave["v(early)"]
        self.time, self.early = time, early
        high = self.high

        count = len(self.delays)
        ck_rise = measure.crossings(time, ck, vdd / 2, "rise")
        d_rise = measure.crossings(time, d, vdd / 2, "rise")
        if ck_rise.size != count or d_rise.size != count:
            raise spicerun.BenchError(f"{name}: {ck_rise.size} ck and {d_rise.size} d edges for {count} cycles")
        self.ck_rise = ck_rise
        self.skew = d_rise - ck_rise
        self.lag = float(np.median(ck_rise - (FIRST_EDGE + np.arange(count) * (high + LOW))))
        self.ck_edge = measure.edge_10_90(time, ck, 0.0, vdd, "rise")
        self.d_edge = measure.edge_10_90(time, d, 0.0, vdd, "rise")

        # the decision is read just before the next clock edge, so it must have held all period
        ends = FIRST_EDGE + (np.arange(count) + 1) * (high + LOW) - 5e-12
        level = np.interp(ends, time, early)
        if np.any((level > 0.1 * vdd) & (level < 0.9 * vdd)):
            raise spicerun.BenchError(f"{name}: early is not at a rail at the end of a cycle")
        self.early_decision = level > vdd / 2

        # every cycle that changes the decision must settle while ck is high
        changes = np.flatnonzero(self.early_decision[1:] != self.early_decision[:-1]) + 1
        self.switch_times = np.array([self.settle(index, vdd) for index in changes])
        if np.any(self.switch_times > high):
            raise spicerun.BenchError(f"{name}: a decision took {np.max(self.switch_times) * 1e12:.1f} ps, "
                                      f"longer than ck's {high * 1e12:.0f} ps high time")

    def settle(self, index, vdd):
        """Clock crossing to early within 10% of the rail that it ends the cycle on."""
        start = self.ck_rise[index]
        window = (self.time >= start) & (self.time <= start + self.high + LOW)
        time, early = self.time[window], self.early[window]
        try:
            if self.early_decision[index]:
                times = measure.crossings(time, early, 0.9 * vdd, "rise")
            else:
                times = measure.crossings(time, early, 0.1 * vdd, "fall")
        except measure.MeasureError as error:
            raise spicerun.BenchError(f"cycle {index}: {error}") from None
        if times.size == 0:
            raise spicerun.BenchError(f"cycle {index}: early did not switch")
        return times[-1] - start


def sense(decisions):
    """From the decisions with d FAR before and FAR after ck: False for early high when d leads
    (the detector as designed), True for the other way round. Anything else is no detector."""
    decisions = [bool(decision) for decision in decisions]
    if decisions == [True, False]:
        return False
    if decisions == [False, True]:
        return True
    raise spicerun.BenchError(f"d {FAR * 1e12:.0f} ps before and after ck gave early "
                              f"{' '.join(str(int(decision)) for decision in decisions)}, not one of each")


def calibrate(corner, seed, name):
    """Tap delay that puts d's crossing on ck's, and ck's lag after its clock edge, from one cycle."""
    cycles = Cycles(corner, seed, [0.0], name)
    return -float(cycles.skew[0]), cycles.lag


def flip_point(corner, seed, centre, span, tag, lag, target=0.0, high=HIGH, inverted=False):
    """Input skew at which the decision flips, bracketed to RESOLUTION, and the transients run.

    lag: ck's crossing after its clock edge, as calibrate() gives it, which places the time-point
    grid. inverted: the detector gives early high for d after ck, as sense() found; the search then
    reads each decision the other way round.

    Near the flip the previous decision can move the next one by some tens of fs. Where the
    decisions alternate inside a band no wider than HYSTERESIS, the flip is the middle of the band.
    """
    delays = np.linspace(centre - span, centre + span, COARSE_POINTS)
    below = above = None
    coarse = True
    runs = []
    for step in range(MAX_TRANSIENTS):
        # every transient starts with a far-early cycle, so each test cycle has a settled history;
        # until the flip is bracketed, a far-late cycle closes it
        ends = [centre + FAR] if coarse else []
        cycles = Cycles(corner, seed, np.concatenate(([centre - FAR], delays, ends)), f"{tag}_{step}", high, lag)
        test = slice(1, 1 + len(delays))
        runs.append(cycles)
        decided = cycles.early_decision ^ inverted
        points = [(delay, skew, bool(decision)) for delay, skew, decision in
                  zip(cycles.delays[test], cycles.skew[test], decided[test])]
        points += [point for point in (below, above) if point is not None]
        points.sort()
        decision = np.array([point[2] for point in points])
        far_ends = bool(decided[0] and not decided[-1])
        if decision.all() or not decision.any():
            if below is not None:
                raise spicerun.BenchError(f"{tag}: the flip left its bracket")
            # move the grid onto the target skew, or else one grid width towards the flip
            tested = cycles.skew[test]
            if not tested.min() <= target <= tested.max():
                centre = target - float(np.median(cycles.skew - cycles.delays))
            elif not far_ends:
                raise spicerun.BenchError(f"{tag}: d {FAR * 1e12:.0f} ps before and after ck do not give early and late")
            else:
                centre += (1 if decision.all() else -1) * 2 * span
            delays = np.linspace(centre - span, centre + span, COARSE_POINTS)
            continue
        if coarse and not far_ends:
            raise spicerun.BenchError(f"{tag}: d {FAR * 1e12:.0f} ps before and after ck do not give early and late")
        coarse = False
        last_early = np.flatnonzero(decision)[-1]
        first_late = np.flatnonzero(~decision)[0]
        if last_early > first_late:
            band = points[last_early][1] - points[first_late][1]
            if band > HYSTERESIS:
                listing = " ".join(f"{skew * 1e12:.3f}:{int(early)}" for _, skew, early in points)
                raise spicerun.BenchError(f"{tag}: decision is not monotonic in the skew (ps:early) {listing}")
            return 0.5 * (points[last_early][1] + points[first_late][1]), band, runs
        below, above = points[last_early], points[first_late]
        if above[1] - below[1] <= RESOLUTION:
            return 0.5 * (below[1] + above[1]), 0.0, runs
        # just enough points for the next bracket to reach the resolution, if it can
        count = int(min(FINE_POINTS, max(1, np.ceil((above[0] - below[0]) / (0.7 * RESOLUTION)) - 1)))
        delays = np.linspace(below[0], above[0], count + 2)[1:-1]
    raise spicerun.BenchError(f"{tag}: no {RESOLUTION * 1e15:.0f} fs bracket after {MAX_TRANSIENTS} transients")


def delay_for(runs, skew):
    """Tap delay that gives a wanted skew, interpolated over the cycles run."""
    delays = np.concatenate([cycles.delays for cycles in runs])
    skews = np.concatenate([cycles.skew for cycles in runs])
    order = np.argsort(delays)
    return float(np.interp(skew, skews[order], delays[order]))


def decision_times(corner, runs, flip, skews, lag, name, inverted=False):
    """Skew, decision and decision time of each input, entered from the other decision.

    An input on the far side of the flip from its sign is decided the other way round, and its
    time is that of the decision it gets. An early entry after the first cycle sits ENTRY_SKEW
    ahead of the flip, because a far one would run into the cycle before.
    """
    centre = delay_for(runs, flip)
    delays, tests, last = [], [], None
    for skew in skews:
        early = skew < flip
        if last is None:
            delays.append(centre + (FAR if early else -FAR))
        elif last == early:
            delays.append(centre + FAR if early else delay_for(runs, flip - ENTRY_SKEW))
        tests.append(len(delays))
        delays.append(delay_for(runs, skew))
        last = early
    cycles = Cycles(corner, 0, delays, name, high=DECIDE_HIGH, lag=lag)
    decided = cycles.early_decision ^ inverted
    for index in tests:
        if decided[index] == decided[index - 1]:
            listing = " ".join(f"{skew * 1e12:.3f}:{int(early)}" for skew, early in zip(cycles.skew, decided))
            raise spicerun.BenchError(f"{name}: the input at {cycles.skew[index] * 1e12:.3f} ps kept the decision "
                                      f"before it (ps:early) {listing}")
    times = [cycles.settle(index, corner.vdd) for index in tests]
    return [(float(cycles.skew[index]), bool(decided[index]), time) for index, time in zip(tests, times)]


def body(corner):
    centre, lag = calibrate(corner, 0, "calibrate")
    nominal, band, runs = flip_point(corner, 0, centre, NOMINAL_SPAN, "nominal", lag)
    bands = [band]
    every_run = list(runs)
    print(f"offset_nominal_ps = {nominal * 1e12:.3f}")
    print(f"ck_edge_ps = {np.mean(runs[0].ck_edge) * 1e12:.2f}")
    print(f"d_edge_ps = {np.mean(runs[0].d_edge) * 1e12:.2f}")
    print(f"ck_lag_ps = {lag * 1e12:.2f}")

    # decision time for d 0.5 ps ahead of and behind ck
    # The 600 ps high time lets the figure run past the 500 ps limit, so a miss is measured.
    timed = decision_times(corner, runs, nominal, (-DECIDE_SKEW, DECIDE_SKEW), lag, "decide")
    for (skew, early, time), order in zip(timed, ("early", "late")):
        print(f"decide_{order}_skew_ps = {skew * 1e12:.3f}")
        print(f"decide_{order}_decision = {int(early)}")
        print(f"decide_{order}_ps = {time * 1e12:.2f}")
    decide = max(time for _, _, time in timed)
    print(f"decide_ps = {decide * 1e12:.2f}")

    # mismatch seeds
    high = round(max(HIGH_LEAST, HIGH_MARGIN * decide), 12)
    centre = delay_for(runs, nominal)
    offsets = [nominal]
    for seed in spicerun.MISMATCH_SEEDS:
        offset, band, seed_runs = flip_point(corner, seed, centre, SEED_SPAN, f"seed{seed}", lag, nominal, high)
        print(f"offset_seed{seed}_ps = {offset * 1e12:.3f}")
        offsets.append(offset)
        bands.append(band)
        every_run += seed_runs
    print(f"offset_ps = {np.max(np.abs(offsets)) * 1e12:.3f}")
    print(f"hysteresis_fs = {np.max(bands) * 1e15:.1f}")
    slowest = max(np.max(cycles.switch_times, initial=0.0) for cycles in every_run)
    print(f"slowest_search_decision_ps = {slowest * 1e12:.1f}")


if __name__ == "__main__":
    spicerun.main(body)
