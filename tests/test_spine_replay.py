import pathlib
import re

import pytest

import spicerun
import spine

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ("nandmux", "sci_stage", "finedrv", "fbtap", "div8sel", "bbpd", "outdrv", "spine_seg")


class Corner:
    def __init__(self, folder):
        self.vdd = 0.7
        self.process = "tt"
        self.header = folder / "header.spice"
        self.header.write_text("* corner header\n")
        self.netlist = folder / "cells.spice"
        self.netlist.write_text("".join((ROOT / "cells" / f"{cell}.sp").read_text() + "\n" for cell in CELLS))
        self.dir = folder
        self.runs = {}


def chain(corner):
    return spine.RING.format(spine_rails=spine.CLEAN_RAILS.format(vdd=corner.vdd), codes=spine.code_sources(4, 1023))


def devices(text):
    return [line for line in text.splitlines() if line[:1] in "NnRrCc" and "_" in line.split(" ")[0]]


def offsets(lines):
    found = {}
    for line in lines:
        hit = re.search(r"delvtrand=(\S+)", line)
        if hit:
            found[line.split()[0]] = float(hit.group(1))
    return found


# one flattening split between the two decks

def test_split_keeps_every_offset_of_the_one_deck_run(tmp_path):
    corner = Corner(tmp_path)
    whole = spicerun.deck(corner, chain(corner), "", levels=("dline", "spine"), seed=7, merge=True)
    ring, spine_lines = spine.chain_devices(corner, chain(corner), 7)
    old = offsets(devices(whole))
    new = offsets(ring.splitlines()) | offsets(spine_lines.splitlines())
    assert len(old) > 500
    assert new == old
    assert set(ring.splitlines()) | set(spine_lines.splitlines()) == set(devices(whole))


def test_spine_deck_holds_the_spine_and_ring_deck_its_load(tmp_path):
    corner = Corner(tmp_path)
    ring, spine_lines = spine.chain_devices(corner, chain(corner), 3)
    spine_names = [line.split()[0].lower() for line in spine_lines.splitlines()]
    ring_names = [line.split()[0].lower() for line in ring.splitlines()]
    assert all(name[1:].startswith("xspine_") for name in spine_names)
    assert "nxspine_nrna" in spine_names and "nxspine_xseg8_nna" in spine_names
    # outdrv and the first segment load LOUT in the ring deck, the rest of the spine does not
    loads = [name for name in ring_names if name[1:].startswith("xspine_")]
    assert "nxspine_xdrv_nn1a" in loads and "nxspine_xseg1_npd" in loads
    assert not any(name[1:].startswith(("xspine_xseg2_", "xspine_xseg8_", "xspine_nr")) for name in loads)
    shared = set(ring.splitlines()) & set(spine_lines.splitlines())
    assert {line.split()[0].lower() for line in shared} == set(loads)
    assert any(name.startswith("nxline_") for name in ring_names)
    assert not any(name.startswith("nxline_") for name in spine_names)


def test_seeds_differ_and_nominal_is_merged(tmp_path):
    corner = Corner(tmp_path)
    one, _ = spine.chain_devices(corner, chain(corner), 1)
    two, _ = spine.chain_devices(corner, chain(corner), 2)
    assert offsets(one.splitlines()) != offsets(two.splitlines())
    ring, spine_lines = spine.chain_devices(corner, chain(corner), 0)
    assert "delvtrand" not in ring + spine_lines
    assert len(spine_lines.splitlines()) < len(spine.chain_devices(corner, chain(corner), 1)[1].splitlines())
    # the receiver's six 2-fin nmos merged into one device of 12 fins
    receiver = [line for line in spine_lines.splitlines() if line.lower().startswith("nxspine_nrn")]
    assert len(receiver) == 1 and receiver[0].endswith("nfin=12")


def test_chain_without_spine_is_an_error(tmp_path):
    corner = Corner(tmp_path)
    bare = "\n".join(line for line in chain(corner).splitlines() if not line.startswith("Xspine"))
    with pytest.raises(spicerun.BenchError, match="no spine"):
        spine.chain_devices(corner, bare, 1)


# decks that the two runs write

def deck_of(corner, monkeypatch, **options):
    texts = []

    def record(corner, name, text, stop_s):
        texts.append(text)
        raise spicerun.BenchError("recorded")

    monkeypatch.setattr(spicerun, "run", record)
    with pytest.raises(spicerun.BenchError, match="recorded"):
        spine.Run(corner, "duty", 4, 1023, 3.2e9, 8, 1, **options)
    return texts[0]


def test_ring_deck_has_no_instances_and_only_lout_saved(tmp_path, monkeypatch):
    corner = Corner(tmp_path)
    ring, _ = spine.chain_devices(corner, chain(corner), 5)
    text = deck_of(corner, monkeypatch, devices=ring, outputs=("v(lout)",))
    lines = text.splitlines()
    assert not any(line.lower().startswith("x") for line in lines)
    assert "save v(lout)\n" in text
    assert "Nxspine_xdrv_Nn1a" in text and "Nxspine_Nrna" not in text
    assert "Vfine9 fine9_source 0 {vdd}" in text and "Vspine_dd vdd_s 0 0.7" in text
    assert text.count("delvtrand=") == len(offsets(ring.splitlines()))


def test_spine_deck_replays_lout_into_the_seeded_spine(tmp_path, monkeypatch):
    corner = Corner(tmp_path)
    _, spine_lines = spine.chain_devices(corner, chain(corner), 5)
    source = {"start": 1e-10, "period": 2.5e-9, "table": "0, 0.35, 2.5e-9, 0.35"}
    text = deck_of(corner, monkeypatch, devices=spine_lines, replay=source)
    assert "Blout lout 0 V=pwl(" in text
    assert "save v(lout) v(ckout)\n" in text
    assert "Nxspine_Nrna ckout xspine.s8" in text and "Nxline" not in text
    assert not any(line.lower().startswith("x") for line in text.splitlines())


# CPU by kind of run

def test_cpu_groups_by_kind():
    runs = {"probe_b5_f0": {"cpu_s": 2.0}, "probe_b6_f1023": {"cpu_s": 3.0}, "quiet": {"cpu_s": 10.0},
            "noisy": {"cpu_s": 11.0}, "duty_3g2_b6_f0_s1_ring": {"cpu_s": 5.0},
            "duty_3g2_b6_f0_s1_spine": {"cpu_s": 0.5}, "duty_3g2_b2_f1023_s0_ring": {"cpu_s": 4.0}}
    assert spine.cpu_groups(runs) == {"probe": 5.0, "quiet": 10.0, "noisy": 11.0, "duty_ring": 9.0,
                                      "duty_spine": 0.5}


def test_cpu_groups_rejects_unknown_run():
    with pytest.raises(spicerun.BenchError, match="no known kind"):
        spine.cpu_groups({"duty_3g2_b6_f0_s1": {"cpu_s": 5.0}})
