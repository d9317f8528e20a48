"""The reference clock at REFB, edge by edge."""

import bisect
import math


class Reference:
    """Rising and falling edges of REFB, with the events the benches need.

    Rise n lies at t_n = start + sum of the periods before it + phase steps + A sin(2 pi f t_n),
    and its fall half the present period later. Stops and an absent start hold REFB at a level
    over a stretch of time and take out the edges inside it, and the source keeps its phase. A
    pause stops the source itself, which restarts at its own return.
    """

    def __init__(self, period_s: float, start_s: float = 1e-9, edge_delay_s: float = 0.0):
        if period_s <= 0:
            raise ValueError("reference period must be positive")
        self.period_s = period_s
        self.start_s = start_s
        self.edge_delay_s = edge_delay_s
        self.steps = []
        self.period_changes = []
        self.modulations = []
        self.holds = []
        self.pauses = []
        self.rises = None

    @classmethod
    def from_rises(cls, rises_s):
        """A reference with the given rise times, each falling halfway to the next rise."""
        rises = [float(time) for time in rises_s]
        if len(rises) < 2 or any(b <= a for a, b in zip(rises, rises[1:])):
            raise ValueError("need at least two increasing rise times")
        reference = cls(rises[1] - rises[0], rises[0])
        reference.rises = rises
        return reference

    def stop(self, at_s: float, duration_s: float, level: int):
        """REFB is held high (1) or low (0) from at_s for duration_s, then resumes."""
        self.holds.append((at_s, at_s + duration_s, int(bool(level))))

    def pause(self, after_s: float, phase: float, duration_s: float):
        """The source stops phase periods after its first rise at or after after_s, holding the
        level it has there for duration_s. At the return it makes the opposite edge and runs on at
        its period from that edge, so a stop inside the high half returns with a fall and one
        inside the low half with a rise.
        """
        if not 0.0 < phase < 1.0 or phase == 0.5:
            raise ValueError("a pause needs a phase inside the high or the low half")
        if duration_s <= 0:
            raise ValueError("a pause needs a positive duration")
        self.pauses.append((after_s, phase, duration_s))

    def paused(self, until_s: float):
        """(stop, return, held level, anchoring rise) of every pause that starts before until_s."""
        found = []
        for time, _ in self._plain_edges(found):
            if time > until_s:
                break
        return [pause for pause in found if pause[0] < until_s]

    def phase_step(self, at_s: float, step_s: float):
        self.steps.append((at_s, step_s))

    def period_change(self, at_s: float, period_s: float):
        self.period_changes.append((at_s, period_s))

    def modulate(self, amplitude_s: float, frequency_hz: float, at_s: float = 0.0):
        """Sinusoidal phase modulation from at_s on, t_n += A sin(2 pi f (t_n - at_s)).

        A later call takes over from its own at_s, so one run can sweep the frequency.
        """
        self.modulations.append((at_s, amplitude_s, frequency_hz))

    def absent_until(self, at_s: float, level: int = 0):
        self.holds.append((-math.inf, at_s, int(bool(level))))

    # edges

    def _plain_edges(self, paused=None):
        """Edges of the running source with its pauses, before any hold."""
        if self.pauses and (self.rises is not None or self.modulations):
            raise ValueError("pauses need a plain periodic reference")
        if self.rises is not None:
            for rise, after in zip(self.rises, self.rises[1:]):
                yield rise + self.edge_delay_s, 1
                yield 0.5 * (rise + after) + self.edge_delay_s, 0
            return
        changes = sorted(self.period_changes)
        steps = sorted(self.steps)
        modulations = sorted(self.modulations)
        pauses = sorted(self.pauses)
        modulation = (0.0, 0.0, 0.0)
        nominal, period, offset = self.start_s, self.period_s, 0.0
        while True:
            while changes and changes[0][0] <= nominal:
                period = changes.pop(0)[1]
            while steps and steps[0][0] <= nominal:
                offset += steps.pop(0)[1]
            while modulations and modulations[0][0] <= nominal:
                modulation = modulations.pop(0)
            rise = nominal + offset + self.edge_delay_s
            start, amplitude, frequency = modulation
            if amplitude:
                rise += amplitude * math.sin(2 * math.pi * frequency * (nominal - start))
            yield rise, 1
            if not pauses or rise < pauses[0][0]:
                yield rise + period / 2, 0
                nominal += period
                continue

            # pause, with the next rise moved to follow the return
            _, phase, duration = pauses.pop(0)
            stop = rise + phase * period
            back = stop + duration
            high = phase < 0.5
            if paused is not None:
                paused.append((stop, back, int(high), rise))
            if high:
                yield back, 0
                following = back + period / 2
            else:
                yield rise + period / 2, 0
                following = back
            offset += following - (rise + period)
            nominal += period

    def edges(self):
        """Every REFB edge as (time_s, level), in time order, with the holds applied."""
        holds = sorted(self.holds)
        for first, second in zip(holds, holds[1:]):
            if second[0] < first[1]:
                raise ValueError("reference holds overlap")
        plain = self._plain_edges()
        under = 0
        out = 0
        pending = next(plain, None)
        for start, end, level in holds:
            while pending is not None and pending[0] < start:
                under = out = pending[1]
                yield pending
                pending = next(plain, None)
            if out != level:
                yield max(start, 0.0), level
            out = level
            while pending is not None and pending[0] < end:
                under = pending[1]
                pending = next(plain, None)
            if under != level:
                out = under
                yield end, under
        while pending is not None:
            yield pending
            pending = next(plain, None)


class EdgeList:
    """REFB edges pulled from a Reference as far as needed, with level and next-rise look-ups."""

    def __init__(self, reference, jitter=None):
        self.source = reference.edges()
        self.jitter = jitter
        self.times = []
        self.levels = []
        self.done = False

    def extend_to(self, time_s):
        while not self.done and (not self.times or self.times[-1] <= time_s):
            edge = next(self.source, None)
            if edge is None:
                self.done = True
                break
            time, level = edge
            if self.jitter is not None:
                time += self.jitter()
            if self.times and time <= self.times[-1]:
                time = self.times[-1] + 1e-15
            self.times.append(time)
            self.levels.append(level)

    def level(self, time_s):
        if not self.done and (not self.times or self.times[-1] <= time_s):
            self.extend_to(time_s)
        index = bisect.bisect_right(self.times, time_s) - 1
        return self.levels[index] if index >= 0 else 0

    def next_rise(self, time_s, before_s):
        """First rise at or after time_s and before before_s, or None."""
        self.extend_to(before_s)
        index = bisect.bisect_left(self.times, time_s)
        while index < len(self.times) and self.times[index] < before_s:
            if self.levels[index] == 1:
                return self.times[index]
            index += 1
        return None

    def edge(self, index):
        while not self.done and len(self.times) <= index:
            self.extend_to(self.times[-1] + 1e-12 if self.times else 0.0)
        return (self.times[index], self.levels[index]) if index < len(self.times) else None
