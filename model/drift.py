"""The ring's delays moved from one temperature's to another's, as the ring sees them."""

import json
import pathlib

import numpy as np

from .tables import FINE_TOP

TEMPERATURES = pathlib.Path(__file__).resolve().parent / "temperature.json"


def band_ratios(corner, temp_c, path=TEMPERATURES):
    """Per band, the delay-line bench's period at temp_c over its period at the corner's own
    temperature, at fine code 0 and at the top code: [(ratio_fast, ratio_slow), ...]."""
    data = json.loads(pathlib.Path(path).read_text())
    found = data["corners"].get(corner)
    if found is None:
        raise ValueError(f"{path} holds no periods of corner {corner}")
    periods = found["periods"]
    at, own = periods.get(str(temp_c)), periods[str(found["nominal_c"])]
    if at is None:
        raise ValueError(f"{path} holds no periods of corner {corner} at {temp_c} C")
    return [(fast / fast_own, slow / slow_own)
            for fast, slow, fast_own, slow_own in zip(at["fast_s"], at["slow_s"], own["fast_s"], own["slow_s"])]


class Drift:
    """Factor on every ring delay for a move from one temperature to another.

    At a code (b, f) the factor at one temperature is r(b, f) = r_fast(b) + (r_slow(b) - r_fast(b)) f / 1023,
    from band_ratios, and the factor moves on a straight line in time from the first temperature's
    to the second's between start_s and end_s, held outside them.
    """

    def __init__(self, ratios_from, ratios_to, start_s, end_s):
        if end_s <= start_s:
            raise ValueError("a drift needs an end after its start")
        self.ratios_from = np.asarray(ratios_from, dtype=float)
        self.ratios_to = np.asarray(ratios_to, dtype=float)
        if self.ratios_from.shape != self.ratios_to.shape:
            raise ValueError("the two temperatures' ratios differ in bands")
        self.start_s = start_s
        self.end_s = end_s

    @classmethod
    def between(cls, corner, from_c, to_c, start_s, end_s, path=TEMPERATURES):
        return cls(band_ratios(corner, from_c, path), band_ratios(corner, to_c, path), start_s, end_s)

    def share(self, time_s):
        """How far the move has gone at time_s, 0 to 1."""
        return min(max((time_s - self.start_s) / (self.end_s - self.start_s), 0.0), 1.0)

    def __call__(self, band, fine, time_s):
        share = self.share(time_s)
        code = fine / FINE_TOP
        start = self.ratios_from[band]
        end = self.ratios_to[band]
        ratios = start + share * (end - start)
        return float(ratios[0] + (ratios[1] - ratios[0]) * code)
