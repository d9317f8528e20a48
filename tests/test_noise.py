import math

import numpy as np
import pytest

import noise
import spicerun

PS = 1e-12


def test_fit_density_known_answer():
    frequency = np.geomspace(1e3, 1e11, 25)
    white, flicker = noise.fit_density(frequency, 1e-23 + 1e-17 / frequency)
    assert white == pytest.approx(1e-23, rel=0.01)
    assert flicker == pytest.approx(1e-17, rel=0.01)


def test_node_capacitance_known_answer():
    frequency = np.geomspace(1e3, 1e11, 25)
    resistance, capacitance = 40e3, 15e-15
    impedance = resistance / np.abs(1 + 2j * math.pi * frequency * resistance * capacitance)
    assert noise.node_capacitance("case", frequency, impedance) == pytest.approx(capacitance, rel=0.02)
    with pytest.raises(spicerun.BenchError):
        noise.node_capacitance("flat", frequency, np.full_like(frequency, 1e3))


def test_first_passage_of_a_node():
    # 1e-23 A^2/Hz on 10 fF slewing at 20 mV/ps from 0.7 V: window 17.5 ps, I = 0.2 mA
    node = noise.Noise("n", 0.7, [0.0, 1.0], [1e-23, 1e-23], [0.0, 0.0], 10e-15)
    variance, flicker = noise.first_passage(node, 0.7, 20e-3 / PS, 0.35)
    expected = 1e-23 / 2 * 17.5 * PS / (0.2e-3) ** 2
    assert variance == pytest.approx(expected, rel=1e-6)
    assert flicker == 0.0


def test_kick_shifts_known_answer():
    period = 300 * PS
    edges = np.arange(40) * period / 2 + 20 * PS
    kicks = [{"time": 5.1 * period}, {"time": 9.3 * period}, {"time": 13.2 * period}]
    moved = edges.copy()
    for kick, shift in zip(kicks, (0.8 * PS, -0.5 * PS, 0.3 * PS)):
        moved[edges > kick["time"]] += shift
    shifts = noise.kick_shifts(edges, moved, kicks, period)
    assert shifts / PS == pytest.approx([0.8, -0.5, 0.3], abs=1e-6)
    with pytest.raises(spicerun.BenchError):
        noise.kick_shifts(edges, moved[:20], kicks, period)


def test_carried_edges():
    period = 300 * PS
    rises, falls = np.array([0.0, period]), np.array([0.5 * period, 1.5 * period])
    carried = noise.carried_edges(rises, falls, period, 4.2 * period)
    assert carried / period == pytest.approx([0, 0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4])


def test_read_spectrum_rejects_garbled(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("frequency onoise_spectrum\n1 2\n")
    with pytest.raises(spicerun.BenchError):
        noise.read_spectrum(bad)
    with pytest.raises(spicerun.BenchError):
        noise.read_spectrum(tmp_path / "missing.txt")
    short = tmp_path / "short.txt"
    short.write_text("frequency inoise_spectrum onoise_spectrum\n1 2 3\n")
    with pytest.raises(spicerun.BenchError):
        noise.read_spectrum(short)


def test_operating_point_read_per_level():
    log = ("operating_point_level0\nNote: gmin stepping\nv(xline.xtap.m1) = 6.7314624332e-01\n"
           "Doing analysis\noperating_point_level1\nv(xline.xtap.m1) = 1.7516017724e+16\n"
           "operating_point_level2\nError: no operating point\noperating_point_level3\n"
           "v(xline.xtap.m1) = 3.1e-01\n")
    assert noise.operating_point(log, 0, "xline.xtap.m1") == pytest.approx(0.67314624332)
    assert noise.operating_point(log, 1, "xline.xtap.m1") == pytest.approx(1.7516017724e16)
    # a level whose print is missing does not borrow the next level's value
    assert noise.operating_point(log, 2, "xline.xtap.m1") is None
    assert noise.operating_point(log, 4, "xline.xtap.m1") is None
    assert noise.operating_point(log, 0, "lout") is None
