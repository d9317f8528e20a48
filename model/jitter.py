"""Jitter relations of the ring, the reference buffer and the spine, and the integrated jitter at CKOUT."""

import math
from typing import NamedTuple

import numpy as np
from scipy import signal

MULTIPLY = 8
EDGES_PER_CYCLE = 2
BAND_LOW_HZ = 1e6
BAND_HIGH_HZ = 150e6

# Welch segments must hold this many periods of the lowest frequency in the band
SEGMENT_PERIODS = 4
FLICKER_SECTIONS_PER_DECADE = 3
EDGE_BLOCK = 4096


class JitterError(ValueError):
    pass


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise JitterError(f"{name} must be positive and finite, got {value}")
    return value


def _not_negative(name, value):
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise JitterError(f"{name} must be finite and not negative, got {value}")
    return value


# single-edge relations

def first_passage_variance(dv2_v2, load_f, current_a):
    """dt^2 = dv^2 (C_L / I_L)^2, the timing variance of one threshold crossing.

    This is the first-passage relation of "Noise Induced Jitter Performance of Digitally
    Controlled CMOS Delay Lines", section III.A, equation 1.
    """
    dv2 = _not_negative("dv^2", dv2_v2)
    slew_inverse = _positive("C_L", load_f) / _positive("I_L", current_a)
    return dv2 * slew_inverse ** 2


def shunt_capacitor_variance(sigma_w_s, sigma_flk_s, sigma_sw_s, load_ratio):
    """sigma^2 = sigma_w^2 + M^2 (sigma_flk^2 + sigma_sw^2) for a stage with M times the unit load.

    sigma_w is the thermal and shot part, sigma_flk the flicker part and sigma_sw the supply
    switching part, each of the unit inverter ("Noise Induced Jitter Performance of Digitally
    Controlled CMOS Delay Lines", section III.A, Table II, and section III.B, equation 3).
    """
    white = _not_negative("sigma_w", sigma_w_s)
    flicker = _not_negative("sigma_flk", sigma_flk_s)
    switching = _not_negative("sigma_sw", sigma_sw_s)
    ratio = _positive("M", load_ratio)
    return white ** 2 + ratio ** 2 * (flicker ** 2 + switching ** 2)


def accumulated_sigma_s(stage_sigma_s, stages, correlated_sigma_s=0.0):
    """Sigma after a number of stages, independent parts adding in power and correlated ones in amplitude."""
    if int(stages) != stages or stages < 0:
        raise JitterError(f"stage count must be a whole number, got {stages}")
    white = _not_negative("stage sigma", stage_sigma_s)
    correlated = _not_negative("correlated sigma", correlated_sigma_s)
    return math.sqrt(stages * white ** 2 + (stages * correlated) ** 2)


def injection_cycle_sigmas_s(edge_sigma_s, multiply=MULTIPLY, edges_per_cycle=EDGES_PER_CYCLE):
    """Sigma of each output cycle's rising edge after an injection, for independent edge jitter.

    The injected edge (cycle 0) carries none of the ring's error, and the next injection
    replaces cycle `multiply`, so the error grows over at most multiply - 1 cycles.
    """
    edge = _not_negative("edge sigma", edge_sigma_s)
    return np.array([accumulated_sigma_s(edge, edges_per_cycle * cycle) for cycle in range(multiply)])


def injection_rms_s(edge_sigma_s, multiply=MULTIPLY, edges_per_cycle=EDGES_PER_CYCLE):
    """Rms over the output cycles of one reference period, all frequencies included."""
    sigmas = injection_cycle_sigmas_s(edge_sigma_s, multiply, edges_per_cycle)
    return float(np.sqrt(np.mean(sigmas ** 2)))


# flicker

class FlickerGenerator:
    """Seeded 1/f sequence, one sample per ring edge, kept continuous across draws.

    A sum of first-order sections with corners spread evenly in log frequency has a PSD of
    coefficient / f between the lowest and the highest corner. Each section holds the variance
    coefficient times the log spacing.
    """

    def __init__(self, coefficient_s2, sample_rate_hz, low_hz=1e4, high_hz=None):
        self.coefficient = _not_negative("flicker coefficient", coefficient_s2)
        self.rate = _positive("sample rate", sample_rate_hz)
        low = _positive("lowest flicker corner", low_hz)
        high = _positive("highest flicker corner", high_hz if high_hz else self.rate / 20)
        if high <= low:
            raise JitterError(f"flicker corners {low} and {high} Hz are not in order")
        count = max(2, int(math.ceil(FLICKER_SECTIONS_PER_DECADE * math.log10(high / low))) + 1)
        self.corners = np.geomspace(low, high, count)
        spacing = math.log(high / low) / (count - 1)
        self.variance = self.coefficient * spacing
        self.pole = np.exp(-2 * math.pi * self.corners / self.rate)
        self.gain = np.sqrt(self.variance * (1 - self.pole ** 2))
        self.state = None

    def draw(self, rng, count):
        if int(count) != count or count < 0:
            raise JitterError(f"sample count must be a whole number, got {count}")
        count = int(count)
        if self.state is None:
            self.state = rng.standard_normal(self.corners.size) * math.sqrt(self.variance)
        kicks = rng.standard_normal((self.corners.size, count))
        out = np.zeros(count)
        for section in range(self.corners.size):
            pole, gain = self.pole[section], self.gain[section]
            values, _ = signal.lfilter([gain], [1.0, -pole], kicks[section], zi=[pole * self.state[section]])
            out += values
            if count:
                self.state[section] = values[-1]
        return out


def band_noise(sigma_w_s, flicker_other_s2, flicker_shunt_s2, sigma_sw_s, load_ratios):
    """Per-edge white sigma and flicker coefficient of each band from the shunt-capacitor relation.

    The white part sigma_w does not grow with the load, the switching part sigma_sw does by M,
    and so does the flicker of the shunt-capacitor nodes. A flicker coefficient is a variance per
    unit log frequency, so it scales by M^2 as sigma_flk^2 does. The flicker of the nodes outside
    the line (mux, tap, FB) keeps its measured value.
    """
    other = _not_negative("flicker coefficient outside the line", flicker_other_s2)
    shunt = _not_negative("flicker coefficient of the line", flicker_shunt_s2)
    white, flicker = [], []
    for ratio in load_ratios:
        white.append(math.sqrt(shunt_capacitor_variance(sigma_w_s, 0.0, sigma_sw_s, ratio)))
        flicker.append(other + _positive("M", ratio) ** 2 * shunt)
    return white, flicker


class NoiseSources:
    """Random timing noise for the model's Plant.

    draw() gives the delay perturbation of each ring edge (one traversal of mux, four stages and
    tap) as white jitter of edge_sigma_s plus flicker of PSD flicker_s2 / f, or of the band's own
    figures where band_white_s and band_flicker_s2 are given. The flicker comes from one
    generator of unit coefficient scaled to the band, so a band change keeps it continuous.
    The reference buffer and the spine add white jitter of reference_sigma_s to every REFB edge
    and spine_sigma_s to every CKOUT edge. ngspice has no periodic noise analysis and its devices
    are silent in transient, so these figures are an estimate from .noise and simulated
    sensitivities.
    """

    def __init__(self, edge_sigma_s, flicker_s2, edge_rate_hz, reference_sigma_s, spine_sigma_s,
                 flicker_low_hz=1e4, band_white_s=None, band_flicker_s2=None):
        self.edge_sigma_s = _not_negative("edge sigma", edge_sigma_s)
        self.flicker_s2 = _not_negative("flicker coefficient", flicker_s2)
        self.edge_rate_hz = _positive("edge rate", edge_rate_hz)
        self.reference_sigma_s = _not_negative("reference sigma", reference_sigma_s)
        self.spine_sigma_s = _not_negative("spine sigma", spine_sigma_s)
        self.flicker_low_hz = _positive("lowest flicker corner", flicker_low_hz)
        if (band_white_s is None) != (band_flicker_s2 is None):
            raise JitterError("band figures need both the white sigma and the flicker coefficient")
        self.band_white_s = None if band_white_s is None else [_not_negative("band sigma", value) for value in band_white_s]
        self.band_flicker_s2 = None if band_flicker_s2 is None else [
            _not_negative("band flicker coefficient", value) for value in band_flicker_s2]
        if self.band_white_s is not None and len(self.band_white_s) != len(self.band_flicker_s2):
            raise JitterError("band figures differ in length")
        self.flicker = FlickerGenerator(1.0, self.edge_rate_hz, flicker_low_hz)
        self._block, self._block_rng, self._used = np.zeros((2, 0)), None, 0

    def figures(self, band=None):
        """White sigma and flicker coefficient of a band, or the measured ones with no band."""
        if band is None or self.band_white_s is None:
            return self.edge_sigma_s, self.flicker_s2
        if not 0 <= band < len(self.band_white_s):
            raise JitterError(f"no noise figures for band {band}")
        return self.band_white_s[band], self.band_flicker_s2[band]

    def band_sigma_s(self, band=None):
        """Rms of one edge's perturbation, the flicker taken over the generator's corners."""
        white, flicker = self.figures(band)
        span = self.flicker.variance * self.flicker.corners.size
        return math.sqrt(white ** 2 + flicker * span)

    def unit_draws(self, rng, count):
        """Standard normal white samples over unit-coefficient flicker samples, two rows."""
        flicker = self.flicker.draw(rng, count)
        return np.vstack([rng.standard_normal(int(count)), flicker])

    def scaled(self, band, white, flicker):
        sigma, coefficient = self.figures(band)
        return white * sigma + flicker * math.sqrt(coefficient)

    def edge(self, rng, band=None):
        """One ring edge's perturbation in a band, from blocks of unit draws kept for this generator."""
        if self._block_rng is not rng or self._used >= self._block.shape[1]:
            self._block = self.unit_draws(rng, EDGE_BLOCK)
            self._block_rng, self._used = rng, 0
        self._used += 1
        return float(self.scaled(band, *self._block[:, self._used - 1]))

    def draw(self, rng, count, band=None):
        white, flicker = self.unit_draws(rng, count)
        return self.scaled(band, white, flicker)

    def as_dict(self):
        found = {"edge_sigma_s": self.edge_sigma_s, "flicker_s2": self.flicker_s2,
                 "edge_rate_hz": self.edge_rate_hz, "reference_sigma_s": self.reference_sigma_s,
                 "spine_sigma_s": self.spine_sigma_s, "flicker_low_hz": self.flicker_low_hz}
        if self.band_white_s is not None:
            found.update(band_white_s=list(self.band_white_s), band_flicker_s2=list(self.band_flicker_s2))
        return found

    def flicker_only(self):
        """The same ring flicker with every white source set to zero."""
        bands = None if self.band_white_s is None else [0.0] * len(self.band_white_s)
        return NoiseSources(0.0, self.flicker_s2, self.edge_rate_hz, 0.0, 0.0, self.flicker_low_hz, bands,
                            self.band_flicker_s2)

    def without_flicker(self):
        """The same sources with every flicker coefficient set to zero."""
        bands = None if self.band_white_s is None else [0.0] * len(self.band_white_s)
        return NoiseSources(self.edge_sigma_s, 0.0, self.edge_rate_hz, self.reference_sigma_s, self.spine_sigma_s,
                            self.flicker_low_hz, self.band_white_s, bands)


# integrated jitter

class IntegratedJitter(NamedTuple):
    rms_s: float
    frequency_hz: np.ndarray
    psd_s2_hz: np.ndarray
    carrier_hz: float


def time_error_s(edge_times_s):
    """Each edge's time against a straight line fitted to all of them, and the mean period."""
    times = np.asarray(edge_times_s, dtype=float)
    if times.ndim != 1 or times.size < 16:
        raise JitterError("need a 1-D array of at least 16 edge times")
    if not np.all(np.isfinite(times)):
        raise JitterError("edge times hold NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise JitterError("edge times are not strictly increasing")
    index = np.arange(times.size)
    slope, offset = np.polyfit(index, times - times[0], 1)
    return times - times[0] - (offset + slope * index), float(slope)


def integrated_jitter_s(edge_times_s, f_low_hz=BAND_LOW_HZ, f_high_hz=BAND_HIGH_HZ):
    """Rms time error of the rising edges at CKOUT between f_low and f_high, with its spectrum.

    The spectrum is the one-sided PSD of the time error in s^2/Hz (Welch, Hann window, each
    segment detrended). The figure is an estimate when the edges come from the model with noise
    sources built from .noise.
    """
    low = _positive("f_low", f_low_hz)
    high = _positive("f_high", f_high_hz)
    if high <= low:
        raise JitterError(f"f_high {high} Hz is not above f_low {low} Hz")
    error, period = time_error_s(edge_times_s)
    rate = 1 / period
    if high > rate / 2 * (1 + 1e-9):
        raise JitterError(f"f_high {high:.4g} Hz is above the Nyquist frequency {rate / 2:.4g} Hz")
    needed = SEGMENT_PERIODS * rate / low
    if error.size < needed:
        raise JitterError(f"{error.size} edges cover {error.size * period * 1e6:.3g} us, "
                          f"at least {needed * period * 1e6:.3g} us are needed for {low:.4g} Hz")
    segment = 2 ** int(math.floor(math.log2(max(needed, error.size / 2))))
    if segment < needed:
        segment *= 2
    segment = min(segment, error.size)
    frequency, psd = signal.welch(error, fs=rate, window="hann", nperseg=segment, detrend="linear",
                                  scaling="density")
    step = frequency[1] - frequency[0]
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise JitterError("fewer than two spectrum bins inside the band")
    return IntegratedJitter(float(math.sqrt(np.sum(psd[inside]) * step)), frequency, psd, rate)


def phase_noise_dbc_hz(jitter):
    """Single-sideband phase noise L(f) = (2 pi f0)^2 S_x(f) / 2, in dBc/Hz."""
    power = (2 * math.pi * jitter.carrier_hz) ** 2 * jitter.psd_s2_hz / 2
    return 10 * np.log10(np.maximum(power, 1e-30))


# jitter by source at CKOUT

def injected_time_error_s(edge_perturbations_s, multiply=MULTIPLY, edges_per_cycle=EDGES_PER_CYCLE):
    """Time error of each output rising edge when the ring's error restarts at every injection."""
    steps = np.asarray(edge_perturbations_s, dtype=float)
    per_period = multiply * edges_per_cycle
    if steps.ndim != 1 or steps.size < per_period or not np.all(np.isfinite(steps)):
        raise JitterError(f"need a finite 1-D array of at least {per_period} edge perturbations")
    periods = steps.size // per_period
    blocks = steps[:periods * per_period].reshape(periods, per_period)
    # rising edge k of a period follows 2k ring edges after the injected one
    running = np.concatenate([np.zeros((periods, 1)), np.cumsum(blocks, axis=1)[:, :-1]], axis=1)
    return running[:, ::edges_per_cycle].reshape(-1)


def by_source(sources, rng, output_period_s, cycles, multiply=MULTIPLY, f_low_hz=BAND_LOW_HZ,
              f_high_hz=BAND_HIGH_HZ, band=None):
    """Integrated jitter of each source alone at CKOUT, with the ring's error restarted each injection.

    The loop is left out, so slow ring noise that the fine code would follow counts in full.
    """
    period = _positive("output period", output_period_s)
    periods = int(cycles) // multiply
    if periods < 2:
        raise JitterError("need at least two reference periods")
    count = periods * multiply
    ideal = np.arange(count) * period
    ring = injected_time_error_s(sources.draw(rng, count * EDGES_PER_CYCLE, band), multiply)
    reference = np.repeat(rng.normal(0.0, sources.reference_sigma_s, periods), multiply)
    spine = rng.normal(0.0, sources.spine_sigma_s, count)
    errors = {"ring": ring, "reference": reference, "spine": spine}
    return {name: integrated_jitter_s(ideal + error, f_low_hz, f_high_hz) for name, error in errors.items()}


def combined_s(*sigmas_s):
    """Independent rms figures added in power."""
    return math.sqrt(sum(_not_negative("sigma", value) ** 2 for value in sigmas_s))


def without_dither_s(noisy_s, quiet_s):
    """Random part of a noise-on figure, with the noise-off run's bang-bang dither removed in power."""
    noisy = _not_negative("noise-on jitter", noisy_s)
    quiet = _not_negative("noise-off jitter", quiet_s)
    if quiet > noisy:
        raise JitterError(f"noise-off jitter {quiet:.4g} s exceeds noise-on {noisy:.4g} s")
    return math.sqrt(noisy ** 2 - quiet ** 2)
