"""The supply's move from its nominal level, as the ring's delays see it."""

import bisect


class Supply:
    """vdd less its nominal level, piecewise linear between (time_s, volts) points and held
    at the first and last points outside them."""

    def __init__(self, points=((0.0, 0.0),)):
        points = [(float(time), float(volts)) for time, volts in points]
        if not points or any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
            raise ValueError("supply points need times that do not decrease")
        self.times = [time for time, _ in points]
        self.volts = [volts for _, volts in points]

    @classmethod
    def step(cls, at_s, volts, ramp_s=1e-9):
        """A lasting step of volts, reached ramp_s after at_s."""
        return cls([(at_s, 0.0), (at_s + ramp_s, volts)])

    def __call__(self, time_s):
        index = bisect.bisect_right(self.times, time_s)
        if index == 0:
            return self.volts[0]
        if index == len(self.times):
            return self.volts[-1]
        t0, t1 = self.times[index - 1], self.times[index]
        v0, v1 = self.volts[index - 1], self.volts[index]
        return v0 + (v1 - v0) * (time_s - t0) / (t1 - t0)
