"""The model bench's Watch: a wait for a flag that never comes ends at its end time, in a bounded
number of polls, also where that end is not a whole picosecond."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

from model import rtl_cases  # noqa: E402


class Clock:
    """Simulation time in ps for now_ps, moved only by the stand-in Timer."""

    def __init__(self):
        self.ps = 0
        self.reads = 0

    def now_ps(self):
        self.reads += 1
        if self.reads > 10**6:
            raise RuntimeError("the watch read the time a million times without finishing")
        return self.ps

    def timer(self, wait, unit):
        assert unit == "ps" and wait > 0
        self.ps += wait
        return Done()


class Done:
    def __await__(self):
        return iter(())


def watch_on(clock, monkeypatch, values):
    monkeypatch.setattr(rtl_cases, "now_ps", clock.now_ps)
    monkeypatch.setattr(rtl_cases, "Timer", clock.timer)
    watch = object.__new__(rtl_cases.Watch)
    watch.origin = clock.ps
    watch.times = {"locked": [0.0] + [time for time, _ in values]}
    watch.values = {"locked": [0] + [value for _, value in values]}
    return watch


def finish(coroutine):
    with pytest.raises(StopIteration) as done:
        coroutine.send(None)
    return done.value.value


def test_wait_ends_at_an_end_between_picoseconds(monkeypatch):
    clock = Clock()
    clock.ps = 1000
    watch = watch_on(clock, monkeypatch, [])
    end_s = 3e-6 - 20 / 300e6  # 2933333.33 ps, the far-end case's end
    assert finish(watch.wait("locked", 1, end_s)) is None
    assert clock.ps - 1000 == 2933334


def test_wait_returns_the_first_change_to_the_value(monkeypatch):
    clock = Clock()
    watch = watch_on(clock, monkeypatch, [(1.5e-6, 1)])
    assert finish(watch.wait("locked", 1, 3e-6)) == 1.5e-6


def test_until_moves_time_to_an_end_between_picoseconds(monkeypatch):
    clock = Clock()
    watch = watch_on(clock, monkeypatch, [])
    finish(watch.until(2.5e-12))
    assert clock.ps == 3
    finish(watch.until(2.5e-12))
    assert clock.ps == 3
