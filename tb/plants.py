"""Plants for the logic bench: delay tables, references and the codes that lock them."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import copy  # noqa: E402
import dataclasses  # noqa: E402

from model.plant import Plant  # noqa: E402
from model.reference import Reference  # noqa: E402
from model.supply import Supply  # noqa: E402
from model.tables import FINE_TOP, Tables, uniform  # noqa: E402

MEASURED = ROOT / "model" / "tables_tt.json"
CORNERS = ("tt", "ss", "ff")

# Stand-in tables until the model bench commits tables measured at tt. Every one of the twelve
# segments of a ring period takes 18.5 ps at band 0 and fine 0, and the four stages slow by
# BAND_STEP a band and FINE_SPAN over the fine code, which gives about 4.5 to 1.6 GHz and a fine
# span 1.6 band steps wide (60% overlap, near the 61 to 69% that the dl bench measures).
STAGE_S = 18.5e-12
BAND_STEP = 0.164
FINE_SPAN = 0.262
TABLE_SOURCE = "uniform stand-in tables, stage 18.5 ps, band step 0.164, fine span 0.262"


def stand_in_tables(band_step=BAND_STEP, fine_span=FINE_SPAN):
    return uniform(STAGE_S, band_step=band_step, fine_span=fine_span, corner="tt",
                   window_open_s=30e-12, window_close_s=30e-12, expire_s=120e-12,
                   expire_first_s=250e-12, mux_ref_rise_s=STAGE_S, pd_decide_s=45e-12,
                   count_delay_s=25e-12)


_chosen = {}


def bench_tables():
    """Tables named by LOGIC_TABLES, else the model bench's tables at tt once they are in the tree,
    else the stand-in, with a label."""
    if "tables" not in _chosen:
        chosen = os.environ.get("LOGIC_TABLES")
        if chosen:
            tables = Tables.load(chosen)
            _chosen["tables"] = (tables, f"{chosen}, {tables.source or 'no source given'}")
        elif MEASURED.exists():
            tables = Tables.load(MEASURED)
            _chosen["tables"] = (tables, f"model/tables_tt.json, {tables.source or 'no source given'}")
        else:
            _chosen["tables"] = (stand_in_tables(), TABLE_SOURCE)
    return _chosen["tables"]


def corner_tables(corner):
    """The model bench's tables of one corner, as committed under model/."""
    path = ROOT / "model" / f"tables_{corner}.json"
    if not path.is_file():
        raise FileNotFoundError(f"no tables for corner {corner} at {path}")
    return Tables.load(path)


def scaled_tables(tables, factor):
    """The tables with every delay of the ring (stages, tap and mux) scaled by factor."""
    delay = copy.deepcopy(tables.delay)
    for edges in delay.values():
        for rows in edges.values():
            for row in rows:
                row[:] = [factor * value for value in row]
    fields = {field.name: getattr(tables, field.name) for field in dataclasses.fields(tables)}
    fields["delay"] = delay
    return Tables(**fields)


def overlap_tables(overlap, band=7):
    """The bench tables with every fine span scaled so that band's span is (1 + overlap) band steps."""
    tables, _ = bench_tables()
    span = ring_period(tables, band, FINE_TOP) - ring_period(tables, band, 0)
    step = ring_period(tables, band + 1, 0) - ring_period(tables, band, 0)
    factor = (1 + overlap) * step / span
    delay = copy.deepcopy(tables.delay)
    for edges in delay.values():
        for rows in edges.values():
            for row in rows:
                row[:] = [row[0] + factor * (value - row[0]) for value in row]
    fields = {field.name: getattr(tables, field.name) for field in dataclasses.fields(tables)}
    fields["delay"] = delay
    return Tables(**fields)


def ring_period(tables, band, fine):
    """Free-running period averaged over REFB's two levels, which load the ring differently."""
    return 0.5 * (tables.period(band, fine) + tables.period(band, fine, refb_high=True))


def lock_code(tables, band, reference_period_s):
    """Fine code whose free-running period is an eighth of the reference, or None outside the band."""
    target = reference_period_s / 8
    if not ring_period(tables, band, 0) <= target <= ring_period(tables, band, FINE_TOP):
        return None
    low, high = 0, FINE_TOP
    while high - low > 1:
        middle = (low + high) // 2
        if ring_period(tables, band, middle) < target:
            low = middle
        else:
            high = middle
    return low


def best_band(tables, reference_period_s):
    """The band whose lock code lies nearest the middle of its fine span."""
    found = [(abs(code - FINE_TOP // 2), band, code)
             for band in range(tables.bands)
             if (code := lock_code(tables, band, reference_period_s)) is not None]
    if not found:
        return None, None
    _, band, code = min(found)
    return band, code


def make_plant(tables, reference, band=8, fine=512, seed=1, supply=None):
    return Plant(tables, reference, seed=seed, band=band, fine=fine, supply=supply)


__all__ = ["Plant", "Reference", "Supply", "FINE_TOP", "TABLE_SOURCE", "CORNERS", "bench_tables", "corner_tables",
           "scaled_tables", "stand_in_tables", "overlap_tables",
           "lock_code", "best_band", "ring_period", "make_plant"]
