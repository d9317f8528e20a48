import pathlib
import types

import numpy
import pytest

import mux


def test_thinned_keeps_the_corners_of_a_ramp():
    time = numpy.arange(0.0, 100.5, 0.5) * 1e-12
    value = numpy.clip((time - 40e-12) / 20e-12, 0.0, 1.0) * 0.7
    kept_time, kept_value = mux.thinned(time, value)
    assert kept_time[0] == time[0] and kept_time[-1] == time[-1]
    assert numpy.allclose(kept_time, [0.0, 40e-12, 60e-12, 100e-12])
    assert numpy.allclose(kept_value, [0.0, 0.0, 0.7, 0.7])


def test_thinned_follows_a_curve_within_its_tolerance():
    time = numpy.arange(0.0, 400.5, 0.5) * 1e-12
    value = 0.35 * (1 + numpy.tanh((time - 200e-12) / 8e-12))
    kept_time, kept_value = mux.thinned(time, value, tolerance=0.2e-3)
    assert len(kept_time) < len(time) / 10
    assert numpy.max(numpy.abs(numpy.interp(time, kept_time, kept_value) - value)) <= 0.2e-3 + 1e-12


def seeded_deck(tmp_path, seed):
    cells = pathlib.Path(mux.__file__).resolve().parent.parent / "cells"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((cells / f"{name}.sp").read_text() for name in
                                 ("nandmux", "sci_stage", "refbuf", "fbtap", "bbpd", "outdrv", "spine_seg")))
    corner = types.SimpleNamespace(name="tt", vdd=0.7, header=tmp_path / "header.spice", netlist=netlist)
    return mux.spicerun.deck(corner, mux.circuit(corner), "tran 0.2p 800p", seed=seed, title="mux test")


def test_lout_standing_in_keeps_every_other_offset(tmp_path):
    full = seeded_deck(tmp_path, 13)
    time = numpy.array([0.0, 500e-12, 520e-12, 800e-12])
    reduced = mux.lout_standing_in(full, (time, numpy.array([0.7, 0.7, 0.0, 0.0])))
    offsets = {line.split()[0]: line.split()[-1] for line in full.splitlines() if "delvtrand" in line}
    kept = {line.split()[0]: line.split()[-1] for line in reduced.splitlines() if "delvtrand" in line}
    assert kept and all(offsets[name] == value for name, value in kept.items())
    assert {name for name in offsets if name not in kept} == {
        name for name in offsets if name.lower().split("_")[0][1:] in mux.STANDING_IN}
    assert "Nxmux_Nfbn1a" in kept and "Nxtap_Nn1" in kept and not any("xlout" in name for name in kept)
    assert "Blout lout vss V=pwl(time, 0.000000e+00, 0.7,\n+ 5.000000e-10, 0.7," in reduced
    assert "fb_in" not in reduced and "Vfb" not in reduced and "Ndivckp" not in reduced
    assert reduced.index("Blout") < reduced.index(".control")


def test_lout_standing_in_fails_on_a_deck_without_lout_blocks(tmp_path):
    full = seeded_deck(tmp_path, 2)
    with pytest.raises(mux.spicerun.BenchError):
        mux.lout_standing_in(full.replace(mux.STANDING_IN_IC, ""), (numpy.zeros(2), numpy.zeros(2)))


def test_no_preset_band_fails():
    with pytest.raises(mux.spicerun.BenchError):
        mux.circuit(types.SimpleNamespace(name="xx", vdd=0.7))
