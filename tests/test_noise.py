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


def test_first_passage_of_a_node():
    # 1e-23 A^2/Hz at a crossing slewing at 20 mV/ps from 0.7 V with 0.2 mA held: window 17.5 ps
    variance, flicker = noise.first_passage(1e-23, 0.0, -0.2e-3, 0.7, 20e-3 / PS)
    expected = 1e-23 / 2 * 17.5 * PS / (0.2e-3) ** 2
    assert variance == pytest.approx(expected, rel=1e-6)
    assert flicker == 0.0
    _, flicker = noise.first_passage(0.0, 1e-16, 0.2e-3, 0.7, 20e-3 / PS)
    assert flicker == pytest.approx(1e-16 * (17.5 * PS / 0.2e-3) ** 2, rel=1e-6)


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


def test_read_spectrum_rejects_garbled(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("frequency inoise_spectrum onoise_spectrum\n1 2 3\n")
    with pytest.raises(spicerun.BenchError):
        noise.read_spectrum(bad)
    with pytest.raises(spicerun.BenchError):
        noise.read_spectrum(tmp_path / "missing.txt")
    short = tmp_path / "short.txt"
    short.write_text("frequency onoise_spectrum\n1 2\n")
    with pytest.raises(spicerun.BenchError):
        noise.read_spectrum(short)
    good = tmp_path / "good.txt"
    good.write_text("frequency onoise_spectrum\n" + "".join(f"{10 ** k} 2e-12\n" for k in range(3, 13)))
    frequency, density = noise.read_spectrum(good)
    assert frequency[0] == 1e3 and density == pytest.approx(4e-24)


def test_held_point_values_read_per_point():
    log = ("held_point0\ni(vnode) = 2.4084065529e-05\nimag(v(sense)) = -2.72e-05\n"
           "held_point1\nError: no such vector\n"
           "held_point2\ni(vnode) = -5.2e-04\nimag(v(sense)) = nan\n")
    part = noise.point_log(log, 0)
    assert noise.printed(part, r"i\(vnode\)", "case", 0) == pytest.approx(2.4084065529e-05)
    assert noise.printed(part, r"imag\(v\(sense\)\)", "case", 0) == pytest.approx(-2.72e-05)
    # a point whose print is missing does not borrow the next point's value
    with pytest.raises(spicerun.BenchError):
        noise.printed(noise.point_log(log, 1), r"i\(vnode\)", "case", 1)
    with pytest.raises(spicerun.BenchError):
        noise.printed(noise.point_log(log, 2), r"imag\(v\(sense\)\)", "case", 2)
    assert noise.point_log(log, 3) == ""
