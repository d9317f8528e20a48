"""One corner's block figures, as the model reads them."""

import dataclasses
import json
import math

import numpy as np

SEGMENTS = ("mux", "stage1", "stage2", "stage3", "stage4", "tap")
EDGES = ("rise", "fall")
FINE_TOP = 1023
# below this fine span a segment is interpolated on a straight line
SHAPE_SPAN_MIN_S = 0.5e-12


@dataclasses.dataclass
class Tables:
    """Delays in seconds; a segment's edge is the edge at its output.

    delay[segment][edge][band] lists the delay at fine_codes[band]. Bands measured at only some
    fine codes take the curve over fine from the nearest band measured at more of them.
    """

    corner: str
    fine_codes: list
    delay: dict
    mux_ref_rise_s: float
    window_open_s: float
    window_close_s: float
    expire_s: float
    expire_first_s: float
    refb_high_load: float
    pd_offset_s: float
    pd_decide_s: float
    count_delay_s: float
    spine_rise_s: float
    spine_fall_s: float
    spine_inverts: int = 1
    # 1 where the detector bench found early high with the data edge after the clock edge
    pd_inverted: int = 0
    # the ring period's share of change per volt of vdd, measured at codes of these periods
    supply_periods_s: list = dataclasses.field(default_factory=list)
    supply_slope_per_v: list = dataclasses.field(default_factory=list)
    source: str = ""

    def __post_init__(self):
        self.fine_codes = [list(map(int, codes)) for codes in self.fine_codes]
        self.bands = len(self.fine_codes)
        for segment in SEGMENTS:
            for edge in EDGES:
                rows = self.delay[segment][edge]
                if len(rows) != self.bands or any(len(row) != len(codes) for row, codes in zip(rows, self.fine_codes)):
                    raise ValueError(f"delay table {segment} {edge} does not match the fine codes")
                if any(not math.isfinite(value) or value <= 0 for row in rows for value in row):
                    raise ValueError(f"delay table {segment} {edge} holds a value that is not a positive delay")
        for codes in self.fine_codes:
            if codes[0] != 0 or codes[-1] != FINE_TOP or codes != sorted(set(codes)):
                raise ValueError("every band needs increasing fine codes from 0 to the top code")
        periods = self.supply_periods_s
        if len(periods) != len(self.supply_slope_per_v) or periods != sorted(set(periods)):
            raise ValueError("supply slopes need one value for each of their increasing periods")
        if any(not math.isfinite(value) for value in self.supply_slope_per_v):
            raise ValueError("a supply slope that is not a number")
        self._cache = {}

    @classmethod
    def load(cls, path) -> "Tables":
        with open(path) as handle:
            data = json.load(handle)
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"unknown table fields {sorted(unknown)}")
        return cls(**data)

    def save(self, path):
        data = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        with open(path, "w") as handle:
            json.dump(data, handle, indent=1)
            handle.write("\n")

    def _shape_band(self, band):
        """Nearest band measured at more fine codes than its two ends."""
        full = [index for index, codes in enumerate(self.fine_codes) if len(codes) > 2]
        if not full:
            return None
        return min(full, key=lambda index: (abs(index - band), index))

    def segment_delay(self, segment, edge, band, fine):
        """d(b, f) = d(b, 0) + (d(b, top) - d(b, 0)) s(f), with s(f) the shape band's normalised curve."""
        codes = self.fine_codes[band]
        values = self.delay[segment][edge][band]
        if len(codes) > 2:
            return float(np.interp(fine, codes, values))
        shape_band = self._shape_band(band)
        if shape_band is None:
            share = fine / FINE_TOP
        else:
            shape = self.delay[segment][edge][shape_band]
            span = shape[-1] - shape[0]
            # A segment that the fine code hardly moves (the mux) has a span of a few fs, so its
            # shape is measurement noise, and dividing by the span blew 0.05 ps of noise up to
            # 4 ps of period. Such a segment takes the straight line between its ends.
            if abs(span) < SHAPE_SPAN_MIN_S:
                share = fine / FINE_TOP
            else:
                share = (np.interp(fine, self.fine_codes[shape_band], shape) - shape[0]) / span
        return float(values[0] + (values[-1] - values[0]) * share)

    def half_cycle(self, band, fine):
        """Delays of the chain after a LIN edge, one tuple for a LIN rise and one for a LIN fall.

        Each tuple is (stage1, stage2, stage3, stage4, tap, mux): the stages invert, so after a
        LIN rise the first stage falls, LOUT rises, FB falls and the next LIN edge falls.
        """
        key = (band, fine)
        if key not in self._cache:
            if not (0 <= band < self.bands and 0 <= fine <= FINE_TOP):
                raise ValueError(f"code band {band} fine {fine} outside the tables")
            chains = []
            for first in EDGES:
                other = "fall" if first == "rise" else "rise"
                order = [(segment, other if index % 2 == 0 else first)
                         for index, segment in enumerate(SEGMENTS[1:])]
                order.append(("mux", other))
                chains.append(tuple(self.segment_delay(segment, edge, band, fine) for segment, edge in order))
            self._cache[key] = tuple(chains)
        return self._cache[key]

    def supply_scale(self, band, fine, volts):
        """Factor on every ring delay for vdd moved by volts. The slope is taken linearly over the
        code's period between the measured periods, and held beyond them."""
        if volts == 0:
            return 1.0
        if not self.supply_periods_s:
            raise ValueError(f"tables of {self.corner} hold no supply slope")
        slope = float(np.interp(self.period(band, fine), self.supply_periods_s, self.supply_slope_per_v))
        return 1.0 + slope * volts

    def period(self, band, fine, refb_high=False):
        """Free-running ring period, the sum of both half cycles."""
        scale = 1 + self.refb_high_load if refb_high else 1.0
        return scale * sum(sum(chain) for chain in self.half_cycle(band, fine))


def uniform(stage_s, bands=16, corner="synthetic", band_step=0.0, fine_span=0.0, **figures):
    """Tables whose six segments all take stage_s, the stages slowed by band_step a band and fine_span over fine.

    Used by the tests and by benches that need a plant with known delays.
    """
    codes = [[0, FINE_TOP // 2, FINE_TOP] for _ in range(bands)]
    rows = [[stage_s * (1 + band_step * band + fine_span * code / FINE_TOP) for code in band_codes]
            for band, band_codes in enumerate(codes)]
    fixed = [[stage_s] * len(band_codes) for band_codes in codes]
    delay = {segment: {edge: [list(row) for row in (rows if segment.startswith("stage") else fixed)]
                       for edge in EDGES} for segment in SEGMENTS}
    values = dict(mux_ref_rise_s=stage_s, window_open_s=stage_s, window_close_s=stage_s,
                  expire_s=4 * stage_s, expire_first_s=10 * stage_s, refb_high_load=0.0,
                  pd_offset_s=0.0, pd_decide_s=50e-12, count_delay_s=stage_s,
                  spine_rise_s=5 * stage_s, spine_fall_s=5 * stage_s)
    values.update(figures)
    return Tables(corner=corner, fine_codes=codes, delay=delay, **values)
