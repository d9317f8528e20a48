"""Known answers of the step from kick shifts and held noise to the per-edge sigma."""

import math

import numpy as np
import pytest

import noise
import spicerun

PS = 1e-12


def test_sensitivity_to_sigma_known_answer():
    # Two slots of one node's rising edge, each 0.75 of a 20 ps transition (15 ps wide), with a
    # sensitivity of 2000 s/C, 2e-23 A^2/Hz white and 4e-16 A^2 of flicker. White: each slot adds
    # 2e-23 / 2 * 2000^2 * 15 ps = 6e-28 s^2 to its cycle, 1.2e-27 s^2 a cycle, 6e-28 s^2 an edge,
    # so 24.49 fs. Flicker: the slots add in amplitude, 2 * 2000 * 2e-8 A * 15 ps = 1.2e-15 s, and
    # a quarter of its square is 3.6e-31 s^2 an edge.
    kicks = [{"node": "xline.n1", "edge": "rise", "transition": 20 * PS, "sensitivity_s_per_c": 2000.0,
              "white_a2_hz": 2e-23, "flicker_a2": 4e-16} for _ in range(2)]
    white, shunt, other = noise.edge_noise(kicks, 0.75)
    assert math.sqrt(white) == pytest.approx(24.495e-15, rel=1e-4)
    assert shunt == pytest.approx(3.6e-31, rel=1e-9)
    assert other == 0.0
    # the same slots on the tap count outside the line
    for kick in kicks:
        kick["node"] = "xline.xtap.m1"
    white_tap, shunt, other = noise.edge_noise(kicks, 0.75)
    assert white_tap == pytest.approx(white) and shunt == 0.0 and other == pytest.approx(3.6e-31, rel=1e-9)


def test_sensitivity_catches_a_factor_of_two():
    kicks = [{"node": "lin", "edge": "fall", "transition": 20 * PS, "sensitivity_s_per_c": 2000.0,
              "white_a2_hz": 2e-23, "flicker_a2": 0.0}]
    single, _, _ = noise.edge_noise(kicks, 0.75)
    kicks[0]["sensitivity_s_per_c"] = 4000.0
    double, _, _ = noise.edge_noise(kicks, 0.75)
    assert double == pytest.approx(4 * single)


def test_kicks_of_both_signs_cancel_a_common_shift():
    # each kick moves the later edges by +-s plus a common 150 fs that the twin does not have
    period = 300 * PS
    twin = np.arange(60) * period / 2 + 20 * PS
    kicks = [{"time": (5.1 + 2 * index) * period} for index in range(4)]
    charges = [0.1e-15, 0.2e-15, 0.1e-15, 0.4e-15]
    gains = [3000.0, -2000.0, 1000.0, 2500.0]
    plus, minus = twin.copy(), twin.copy()
    for kick, charge, gain in zip(kicks, charges, gains):
        later = twin > kick["time"]
        plus[later] += gain * charge + 150e-15
        minus[later] += -gain * charge + 150e-15
    shifts_plus = noise.kick_shifts(twin, plus, kicks, period)
    shifts_minus = noise.kick_shifts(twin, minus, kicks, period)
    assert noise.sensitivities(shifts_plus, shifts_minus, charges) == pytest.approx(gains, rel=1e-6)
    # one sign alone keeps the common shift
    assert shifts_plus[0] / charges[0] == pytest.approx(gains[0] + 150e-15 / charges[0], rel=1e-6)
    with pytest.raises(spicerun.BenchError):
        noise.sensitivities(shifts_plus, shifts_minus[:2], charges)


def test_twin_has_the_kicks_time_points_and_no_charge():
    kicks = [{"node": "xline.n1", "time": 1e-9, "charge": 0.2e-15},
             {"node": "lout", "time": 1.5e-9, "charge": 0.3e-15}]
    twin, plus, minus = (noise.kick_sources(kicks, sign) for sign in (0, 1, -1))

    def points(text):
        return [[float(value) for value in line.split("PWL(")[1].rstrip(")").split()] for line in text.splitlines()]

    for line_twin, line_plus, line_minus in zip(points(twin), points(plus), points(minus)):
        assert line_twin[0::2] == line_plus[0::2] == line_minus[0::2]
        assert not any(line_twin[1::2])
        assert line_plus[1::2] == pytest.approx([-value for value in line_minus[1::2]])
    # a triangle 2 ps wide holding the kick's charge
    assert max(points(plus)[0][1::2]) * noise.KICK_WIDTH_S / 2 == pytest.approx(0.2e-15)


def test_kick_schedule_keeps_the_spacing_and_each_crossing():
    period = 300 * PS
    vdd = 0.7
    # crossings spread round the cycle in ring order, the fall half a period after the rise
    crossings = {}
    for index, node in enumerate(noise.RING_NODES):
        rise = 1e-9 + index * period / 9
        crossings[node] = {"rise": (np.array([rise]), np.array([vdd / (20 * PS)])),
                           "fall": (np.array([rise + period / 2]), np.array([vdd / (25 * PS)]))}
    start = 2e-9
    kicks = noise.kick_schedule(crossings, period, start, vdd)
    assert len(kicks) == 2 * len(noise.RING_NODES) * len(noise.KICK_OFFSETS)
    assert len({(kick["node"], kick["edge"], kick["offset"]) for kick in kicks}) == len(kicks)
    times = np.array([kick["time"] for kick in kicks])
    assert times[0] >= start - period + noise.KICK_SPACING_CYCLES * period
    assert np.all(np.diff(times) >= noise.KICK_SPACING_CYCLES * period * (1 - 1e-9))
    for kick in kicks:
        crossing = crossings[kick["node"]][kick["edge"]][0][0] + kick["offset"] * kick["transition"]
        cycles = (kick["time"] - crossing) / period
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
    # crossings a ninth of a period apart fill slots 1.25 periods apart with little left over
    assert times[-1] - times[0] < (len(kicks) - 1) * 1.4 * period
