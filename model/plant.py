"""The MDLL without its logic, stepped one ring edge at a time."""

import collections
import heapq

import numpy as np

from .reference import EdgeList

START_S = 20e-12
NOISE_BLOCK = 4096

# Internal steps sort after the logic's inputs at equal times, and a LIN fall before the window
# that waits on it.
ORDER = {"refb": 0, "cnt": 0, "div8": 0, "injecting": 0, "early": 0,
         "lin": 1, "lout_rise": 1, "lout_fall": 1, "window": 2, "decide": 1}
EXTERNAL = ("refb", "cnt", "div8", "injecting", "early")
HANDLERS = {kind: "_on_" + kind for kind in ORDER}


def johnson(cnt):
    """cnt0 <- not cnt3, cnt1 <- cnt0, cnt2 <- cnt1 or (cnt0 and cnt2), cnt3 <- cnt2."""
    bit = [(cnt >> index) & 1 for index in range(4)]
    new = [1 - bit[3], bit[0], bit[1] | (bit[0] & bit[2]), bit[2]]
    return sum(value << index for index, value in enumerate(new))


class Plant:
    """Everything of the MDLL except the logic, one step per ring edge.

    A LIN edge at t gives LOUT at t + s1 + s2 + s3 + s4 and FB a tap delay later, with the delays
    of the codes held at t, scaled by (1 + refb_high_load) while REFB is high, by the tables'
    supply slope where a supply schedule moves vdd, and by a drift's factor where a drift moves the
    ring's temperature (the ring's delays only). The next LIN edge
    follows FB through the mux, except in a select window, where LIN rises with REFB through
    the mux's reference path, or at the window's own expiry when REFB does not come.
    """

    def __init__(self, tables, reference, noise=None, seed: int = 1, band: int = 8, fine: int = 512,
                 start_s: float = START_S, supply=None, drift=None):
        self.tables = tables
        self.supply = supply
        self.drift = drift
        self.band = band
        self.fine = fine
        self.inj_en = 0
        self.rng = np.random.default_rng(seed)
        self.noise = noise
        self._draws = np.zeros(0)
        self._used = 0
        reference_jitter = None
        if noise is not None and getattr(noise, "reference_sigma_s", 0.0) > 0:
            reference_jitter = lambda: float(self.rng.normal(0.0, noise.reference_sigma_s))
        self.refb = EdgeList(reference, reference_jitter)
        self._refb_index = 0

        # div8sel state
        self.cnt = 0
        self.enabled = 0
        self.injecting = 0
        self.ref_now = 0
        self.ref_old = 0
        self.first = 0
        self.window = None
        self.early = 0

        # records
        self.ckout_edges = []
        self.lout_edges = []
        self.fb_rises = []
        self.refb_rises = []
        self.windows = []
        self.decisions = []
        self._fb_edges = collections.deque(maxlen=8)

        self.now = 0.0
        self._heap = []
        self._sequence = 0
        self._push(start_s, "lin", 1)
        self._push_refb()

    # scheduling

    def _push(self, time, kind, value):
        self._sequence += 1
        heapq.heappush(self._heap, (time, ORDER[kind], self._sequence, kind, value))

    def _push_refb(self):
        edge = self.refb.edge(self._refb_index)
        if edge is not None:
            self._refb_index += 1
            self._push(edge[0], "refb", edge[1])

    def _edge_noise(self):
        if self.noise is None:
            return 0.0
        # sources with figures for each band give the draw of the band the ring runs in
        if hasattr(self.noise, "edge"):
            return self.noise.edge(self.rng, self.band)
        if self._used >= len(self._draws):
            self._draws = np.asarray(self.noise.draw(self.rng, NOISE_BLOCK), dtype=float)
            self._used = 0
        self._used += 1
        return float(self._draws[self._used - 1])

    def next_event(self):
        """The next change at the logic's inputs as (time_s, name, value), name one of
        'refb', 'div8', 'cnt' (the 4-bit Johnson state), 'early' (the detector's decision,
        valid from its decision time after REFB's rise), 'injecting'. Times never decrease."""
        heap = self._heap
        while heap:
            time, _, _, kind, value = heapq.heappop(heap)
            self.now = time
            getattr(self, HANDLERS[kind])(time, value)
            if kind in EXTERNAL:
                return time, kind, value
        raise RuntimeError("the plant has no further events")

    def run_until(self, until_s, logic=None):
        """Step without RTL; logic(plant, time, name, value) may act after each event."""
        while True:
            time, name, value = self.next_event()
            if logic is not None:
                logic(self, time, name, value)
            if time >= until_s:
                return

    # ring

    def _supply_scale(self, time):
        """Factor on the ring's delays at time, 1 without a supply schedule."""
        if self.supply is None:
            return 1.0
        return self.tables.supply_scale(self.band, self.fine, self.supply(time))

    def fb_level(self, time):
        for edge_time, level in reversed(self._fb_edges):
            if edge_time <= time:
                return level
        return 0 if not self._fb_edges else 1 - self._fb_edges[0][1]

    def _on_lin(self, time, level):
        chain = self.tables.half_cycle(self.band, self.fine)[0 if level else 1]
        scale = 1 + self.tables.refb_high_load if self.refb.level(time) else 1.0
        if self.supply is not None:
            scale *= self._supply_scale(time)
        if self.drift is not None:
            scale *= self.drift(self.band, self.fine, time)
        stage1, stage2, stage3, stage4, tap, mux = chain
        stage1, stage2, stage3, stage4, tap, mux = (stage1 * scale, stage2 * scale, stage3 * scale, stage4 * scale,
                                                    tap * scale, mux * scale)
        lout = time + stage1 + stage2 + stage3 + stage4 + self._edge_noise()
        fb = lout + tap
        self.lout_edges.append((lout, level))
        self._fb_edges.append((fb, 1 - level))
        self._ckout(lout, level)
        if level:
            self._push(lout, "lout_rise", 0)
            self._push(fb + mux, "lin", 0)
            return
        self.fb_rises.append(fb)
        self._push(lout, "lout_fall", 0)
        if self.window is None:
            self._push(fb + mux, "lin", 1)
        else:
            self.window.update(lout_fall=lout, fb_rise=fb)
            self._push(max(self.window["open"], time), "window", 0)

    def _ckout(self, lout, level):
        tables = self.tables
        delay = tables.spine_rise_s if level ^ tables.spine_inverts else tables.spine_fall_s
        if self.supply is not None:
            delay *= self._supply_scale(lout)
        if self.noise is not None and getattr(self.noise, "spine_sigma_s", 0.0) > 0:
            delay += float(self.rng.normal(0.0, self.noise.spine_sigma_s))
        self.ckout_edges.append((lout + delay, level ^ tables.spine_inverts))

    # div8sel

    def _on_lout_rise(self, time, _):
        tables = self.tables
        refb_high = self.refb.level(time)
        load = self.enabled and not self.injecting and self.ref_now and not self.ref_old
        due = (self.cnt & 1) and not (self.cnt & 2) and self.injecting
        scale = self._supply_scale(time) if self.supply is not None else 1.0
        if due and not refb_high:
            self.window = {"open": time + tables.window_open_s * scale, "first": self.first, "lout_rise": time}
        elif due:
            self.windows.append((time, "refused", None))

        cnt = 0xF if load else johnson(self.cnt)
        injecting = int(bool(self.enabled and (self.injecting or load)))
        self.enabled = int(bool(self.inj_en))
        self.ref_old = self.ref_now
        if load:
            self.first = 1
        out = time + tables.count_delay_s * scale
        if (cnt ^ self.cnt) & 8:
            self._push(out, "div8", cnt >> 3)
        self._push(out, "cnt", cnt)
        if injecting != self.injecting:
            self._push(out, "injecting", injecting)
        self.cnt = cnt
        self.injecting = injecting

    def _on_lout_fall(self, time, _):
        self.ref_now = self.refb.level(time)

    def _on_window(self, time, _):
        """LIN rises at max(r, t_open) + d_ref for a REFB rise r before the expiry, else at the expiry."""
        tables = self.tables
        window = self.window
        self.window = None
        scale = self._supply_scale(time) if self.supply is not None else 1.0
        expiry = window["lout_fall"] + (tables.expire_first_s if window["first"] else tables.expire_s) * scale
        if self.refb.level(window["open"]):
            rise = window["open"]
        else:
            rise = self.refb.next_rise(window["open"], expiry)
        if rise is not None:
            lin = max(rise, window["open"]) + tables.mux_ref_rise_s * scale
            self.windows.append((window["lout_rise"], "injected", rise - window["fb_rise"]))
        else:
            lin = expiry
            self.windows.append((window["lout_rise"], "expired", None))
        if window["first"]:
            self.first = 0
        self._push(max(lin, time), "lin", 1)

    # reference and detector

    def _on_refb(self, time, level):
        if level:
            self.refb_rises.append(time)
            self._push(time + self.tables.pd_decide_s, "decide", time)
        self._push_refb()

    def _on_decide(self, time, rise):
        """early = FB high at the REFB rise plus the detector's offset, the other way round
        where the detector's decisions were measured inverted."""
        self.early = self.fb_level(rise + self.tables.pd_offset_s) ^ self.tables.pd_inverted
        self.decisions.append((rise, self.early))
        self._push(time, "early", self.early)

    def _on_cnt(self, time, value):
        pass

    def _on_div8(self, time, value):
        pass

    def _on_injecting(self, time, value):
        pass

    def _on_early(self, time, value):
        pass

    # figures

    @property
    def compares(self):
        """(REFB rise, REFB rise less the nearest FB rise) for every REFB rise with FB rises on both sides."""
        fb = np.asarray(self.fb_rises)
        found = []
        for rise in self.refb_rises:
            index = int(np.searchsorted(fb, rise))
            if index == 0 or index >= len(fb):
                continue
            nearest = fb[index - 1] if rise - fb[index - 1] <= fb[index] - rise else fb[index]
            found.append((rise, rise - nearest))
        return found

    @property
    def half_periods(self):
        """(time, length) of every CKOUT half-period."""
        times = np.sort(np.array([edge[0] for edge in self.ckout_edges]))
        return list(zip(times[:-1], np.diff(times)))
