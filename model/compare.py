"""The plant closed by a Python copy of the loop bench's accumulator, for the model comparison."""

import numpy as np

from .plant import Plant
from .reference import Reference

FINE_BITS = 10
FRACTION = 7
REACQUIRE_TOP_SHIFT = 4


class Accumulator:
    """bb_acc clocked on REFB: rise() at each rising edge and fall() at each falling one.

    Acquisition starts with steps of 2^first_shift LSB and halves the step at each change of sign
    down to 1 LSB, and a step that would reach a rail is cut to the largest power of two that
    stays off it. Tracking moves 2^-K LSB, with K below 4 taken as 4, from the next change of
    sign at 1 LSB with the fraction at one half. A run of 2^(K+1) + 4 decisions of one sign in
    tracking re-acquires from the held code, with 1 LSB steps doubling every four decisions up to
    16 LSB until the sign changes. A rising acquire restarts acquisition at the first step. The
    decision of the restart edge is dropped, and hold freezes the accumulator and its history.
    """

    def __init__(self, preset, fine_bits=FINE_BITS):
        self.code_max = (1 << fine_bits) - 1
        self.top = (1 << (fine_bits + FRACTION)) - 1
        self.half = 1 << (FRACTION - 1)
        self.accumulator = (preset << FRACTION) | self.half
        self.decision = 0
        self.counts = False
        self.enable_seen = False
        self.acquire_seen = False
        self.tracking = False
        self.have_previous = False
        self.previous = 0
        self.shift = 0
        self.run_length = 0
        self.reacquiring = False
        self.grow_count = 0
        self.fine = preset

    def rise(self, enable, acquire, k, preset, hold=False, first_shift=0):
        if not enable:
            self.accumulator = (preset << FRACTION) | self.half
            self.counts = self.enable_seen = self.acquire_seen = False
            self.tracking = self.have_previous = False
            self.shift = first_shift
            self.run_length = 0
            self.reacquiring = False
            self.grow_count = 0
            return
        if hold:
            return
        k_used = max(k, 4)
        sign_change = self.counts and self.have_previous and self.decision != self.previous
        acquire_rise = acquire and not self.acquire_seen
        tracking_gain = self.tracking and not acquire
        same_sign = self.have_previous and self.decision == self.previous
        run_next = min(self.run_length + 1, 511) if same_sign else 1
        reacquire_start = self.counts and tracking_gain and run_next >= (1 << (k_used + 1)) + 4
        grow = (self.counts and self.reacquiring and not sign_change and self.grow_count == 3
                and self.shift != REACQUIRE_TOP_SHIFT)
        if acquire_rise:
            shift = first_shift
        elif reacquire_start:
            shift = 0
        elif sign_change and self.shift:
            shift = self.shift - 1
        else:
            shift = self.shift + 1 if grow else self.shift
        code = self.accumulator >> FRACTION
        distance = self.code_max - code if self.decision else code
        room = max(distance - 1, 0)
        shift = min(shift, max(room.bit_length() - 1, 0), 7)
        tracking_next = not acquire and ((self.tracking and not reacquire_start) or self.acquire_seen
                                         or (sign_change and self.shift == 0))
        if acquire_rise:
            self.shift = first_shift
        elif self.counts and (not tracking_gain or reacquire_start):
            self.shift = shift
        if acquire_rise or acquire or sign_change:
            self.reacquiring = False
            self.grow_count = 0
        elif reacquire_start:
            self.reacquiring = True
            self.grow_count = 0
        elif self.counts and self.reacquiring:
            self.grow_count = (self.grow_count + 1) & 3
        if self.counts:
            self.run_length = run_next
            if tracking_gain and not reacquire_start:
                step = 1 << (FRACTION - max(k, 4))
                value = self.accumulator + (step if self.decision else -step)
                self.accumulator = min(max(value, 0), self.top)
            else:
                if distance:
                    code = code + (1 << shift) if self.decision else code - (1 << shift)
                self.accumulator = (code << FRACTION) | self.half
            self.have_previous = True
            self.previous = self.decision
        self.counts = self.enable_seen
        self.enable_seen = True
        self.acquire_seen = acquire
        self.tracking = tracking_next

    def fall(self, early):
        self.decision = early
        self.fine = self.accumulator >> FRACTION

def inside(time, windows):
    return any(start <= time < end for start, end in windows)


def run_schedule(tables, reference_rises_s, band, fine, enable_at_s, acquire_windows_s=(), k=4,
                 noise=None, seed=1):
    """Phase error at every reference rise, REFB rise less the nearest FB rise, in seconds.

    Injection follows enable at once and the accumulator's enable follows it by one REFB rise, so
    the restart decision is dropped. The codes start at the given band and fine, so the order in
    which mdll_ctrl puts a start's codes on the line before inj_en rises (seq) has nothing to act
    on here; the loop bench's model runs take that order from the RTL (loop_top in Icarus).
    Returns (rises, errors, plant).
    """
    rises = np.asarray(reference_rises_s, dtype=float)
    plant = Plant(tables, Reference.from_rises(rises), noise=noise, seed=seed, band=band, fine=fine)
    accumulator = Accumulator(fine)
    state = {"accumulate": 0}
    end = rises[-1]

    plant.codes = []

    def logic(plant, time, name, value):
        if name != "refb":
            return
        enable = int(time >= enable_at_s)
        if value:
            plant.codes.append(plant.fine)
            accumulator.rise(state["accumulate"], inside(time, acquire_windows_s), k, fine)
            state["accumulate"] = enable
        else:
            accumulator.fall(plant.early)
            plant.fine = accumulator.fine
        plant.inj_en = enable

    plant.run_until(end, logic)
    found = dict(plant.compares)
    errors = np.array([found.get(rise, np.nan) for rise in plant.refb_rises])
    return np.array(plant.refb_rises), errors, plant
