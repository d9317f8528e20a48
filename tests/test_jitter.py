import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import jitter  # noqa: E402

PS = 1e-12
RATE = 3.2e9


def white_edges(sigma, count, seed=7, rate=RATE):
    rng = np.random.default_rng(seed)
    return np.arange(count) / rate + rng.normal(0.0, sigma, count)


# single-edge relations

def test_first_passage_known_answer():
    # 1 mV rms on a 20 fF node slewing at 0.2 mA: C/I = 100 ps/V, so 0.1 ps
    variance = jitter.first_passage_variance(1e-6, 20e-15, 0.2e-3)
    assert math.sqrt(variance) == pytest.approx(0.1 * PS, rel=1e-9)


def test_shunt_capacitor_known_answer():
    variance = jitter.shunt_capacitor_variance(0.3 * PS, 0.1 * PS, 0.05 * PS, 3)
    assert variance == pytest.approx((0.09 + 9 * (0.01 + 0.0025)) * PS ** 2, rel=1e-9)
    # M multiplies the flicker and switching parts only
    assert jitter.shunt_capacitor_variance(0.3 * PS, 0.0, 0.0, 5) == pytest.approx(0.09 * PS ** 2)


def test_accumulation_is_square_root_of_stage_count():
    for stages in (1, 4, 9, 16):
        assert jitter.accumulated_sigma_s(0.2 * PS, stages) == pytest.approx(0.2 * PS * math.sqrt(stages))
    # correlated parts add in amplitude
    assert jitter.accumulated_sigma_s(0.0, 4, 0.1 * PS) == pytest.approx(0.4 * PS)


def test_injection_cycles():
    sigmas = jitter.injection_cycle_sigmas_s(0.1 * PS)
    assert sigmas.size == 8
    assert sigmas[0] == 0.0
    assert sigmas[7] == pytest.approx(0.1 * PS * math.sqrt(14))
    # mean of 2k over k = 0 .. 7 is 7
    assert jitter.injection_rms_s(0.1 * PS) == pytest.approx(0.1 * PS * math.sqrt(7))


def test_injected_time_error_restarts_each_period():
    steps = np.ones(32) * PS
    error = jitter.injected_time_error_s(steps)
    assert error.size == 8 * 2
    assert list(error[:8] / PS) == pytest.approx([0, 2, 4, 6, 8, 10, 12, 14])
    assert list(error[8:] / PS) == pytest.approx([0, 2, 4, 6, 8, 10, 12, 14])


# integrated jitter

def test_white_jitter_full_band():
    result = jitter.integrated_jitter_s(white_edges(1 * PS, 64000), 1e6, RATE / 2)
    assert result.rms_s == pytest.approx(1 * PS, rel=0.04)


def test_white_jitter_sub_band():
    # white time error spreads evenly over 0 .. f/2, so 1 to 150 MHz holds 2 (149 MHz) / 3.2 GHz of it
    result = jitter.integrated_jitter_s(white_edges(1 * PS, 64000))
    expected = 1 * PS * math.sqrt(2 * 149e6 / RATE)
    assert result.rms_s == pytest.approx(expected, rel=0.05)
    assert result.carrier_hz == pytest.approx(RATE, rel=1e-6)


def test_sub_band_catches_factor_of_two():
    result = jitter.integrated_jitter_s(white_edges(2 * PS, 64000))
    assert result.rms_s > 1.8 * PS * math.sqrt(2 * 149e6 / RATE)


def test_tone_inside_and_outside_band():
    # 1 ps peak at 20 MHz is 0.707 ps rms; the same tone at 300 MHz is outside 1 to 150 MHz
    times = np.arange(64000) / RATE
    inside = jitter.integrated_jitter_s(times + PS * np.sin(2 * np.pi * 20e6 * times))
    outside = jitter.integrated_jitter_s(times + PS * np.sin(2 * np.pi * 300e6 * times))
    assert inside.rms_s == pytest.approx(PS / math.sqrt(2), rel=0.03)
    assert outside.rms_s < 0.01 * PS


def test_phase_noise_of_white_jitter():
    result = jitter.integrated_jitter_s(white_edges(1 * PS, 64000))
    level = jitter.phase_noise_dbc_hz(result)
    inside = (result.frequency_hz > 1e6) & (result.frequency_hz < 150e6)
    expected = 10 * math.log10((2 * math.pi * RATE) ** 2 * (2 * PS ** 2 / RATE) / 2)
    assert np.mean(level[inside]) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("edges", [
    [],
    np.arange(10) * 1e-9,
    np.r_[np.arange(20000) / RATE, np.nan],
    np.arange(20000)[::-1] / RATE,
    np.r_[np.arange(20000) / RATE, 0.0],
    np.ones((100, 100)),
])
def test_garbled_edges_fail(edges):
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter_s(edges)


def test_short_record_and_bad_band_fail():
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter_s(white_edges(PS, 2000))
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter_s(white_edges(PS, 64000), 150e6, 1e6)
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter_s(white_edges(PS, 64000), 1e6, 2e9)
    with pytest.raises(jitter.JitterError):
        jitter.first_passage_variance(1e-6, 0.0, 1e-3)
    with pytest.raises(jitter.JitterError):
        jitter.first_passage_variance(float("nan"), 1e-15, 1e-3)


# noise sources

def test_flicker_generator_level():
    coefficient = 1e-27
    rate = 6.4e9
    generator = jitter.FlickerGenerator(coefficient, rate, low_hz=1e4)
    rng = np.random.default_rng(3)
    samples = np.concatenate([generator.draw(rng, 2 ** 16) for _ in range(4)])
    from scipy import signal
    frequency, psd = signal.welch(samples, fs=rate, nperseg=2 ** 16)
    band = (frequency > 1e6) & (frequency < 1e8)
    assert np.median(psd[band] * frequency[band]) == pytest.approx(coefficient, rel=0.3)


def test_flicker_is_continuous_across_draws():
    # corners far below the sample rate: a new draw must start where the last one ended
    generator = jitter.FlickerGenerator(1e-27, 6.4e9, low_hz=1e4, high_hz=1e5)
    rng = np.random.default_rng(5)
    first, second = generator.draw(rng, 1000), generator.draw(rng, 1000)
    spread = np.std(np.concatenate([first, second]))
    assert abs(second[0] - first[-1]) < 0.05 * math.sqrt(generator.variance * generator.corners.size)
    assert spread > 0


def test_sources_white_sigma():
    sources = jitter.NoiseSources(0.1 * PS, 0.0, 6.4e9, 0.05 * PS, 0.07 * PS)
    draws = sources.draw(np.random.default_rng(11), 100000)
    assert np.std(draws) == pytest.approx(0.1 * PS, rel=0.02)
    assert sources.reference_sigma_s == 0.05 * PS


def test_sources_reject_bad_values():
    with pytest.raises(jitter.JitterError):
        jitter.NoiseSources(-1e-13, 0.0, 6.4e9, 0.0, 0.0)
    with pytest.raises(jitter.JitterError):
        jitter.NoiseSources(1e-13, 0.0, 0.0, 0.0, 0.0)


def test_by_source_known_answers():
    # the spine is white at CKOUT, the reference is held for the eight cycles of its period
    sources = jitter.NoiseSources(0.0, 0.0, 6.4e9, 0.2 * PS, 0.1 * PS)
    result = jitter.by_source(sources, np.random.default_rng(2), 1 / RATE, 64000)
    assert result["spine"].rms_s == pytest.approx(0.1 * PS * math.sqrt(2 * 149e6 / RATE), rel=0.08)
    x = np.linspace(1e6, 150e6, 2000) / 400e6
    held = 2 * np.sum(np.sinc(x) ** 2) * (x[1] - x[0])
    assert result["reference"].rms_s == pytest.approx(0.2 * PS * math.sqrt(held), rel=0.08)
    assert result["ring"].rms_s < 1e-18


def test_dither_removed_in_power():
    assert jitter.without_dither_s(5 * PS, 3 * PS) == pytest.approx(4 * PS)
    with pytest.raises(jitter.JitterError):
        jitter.without_dither_s(3 * PS, 5 * PS)


# each band from the shunt-capacitor relation

def test_band_sigma_known_answer():
    # sigma_w 0.2 ps, sigma_flk 0.1 ps, sigma_sw 0.05 ps and M = 2:
    # sigma^2 = 0.04 + 4 (0.01 + 0.0025) = 0.09 ps^2, so 0.3 ps
    unit = jitter.NoiseSources(0.0, 0.0, 6.4e9, 0.0, 0.0)
    span = unit.flicker.variance * unit.flicker.corners.size
    white, flicker = jitter.band_noise(0.2 * PS, 0.0, (0.1 * PS) ** 2 / span, 0.05 * PS, [1.0, 2.0])
    sources = jitter.NoiseSources(white[0], flicker[0], 6.4e9, 0.0, 0.0, band_white_s=white, band_flicker_s2=flicker)
    assert sources.band_sigma_s(1) == pytest.approx(0.3 * PS, rel=1e-9)
    assert sources.band_sigma_s(0) == pytest.approx(math.sqrt(0.04 + 0.01 + 0.0025) * PS, rel=1e-9)
    # M multiplies the switching part but never the white one
    assert white[1] == pytest.approx(math.sqrt(0.04 + 4 * 0.0025) * PS)
    assert jitter.band_noise(0.2 * PS, 0.0, 0.0, 0.0, [3.0])[0][0] == pytest.approx(0.2 * PS)
    # flicker outside the line keeps its value
    assert jitter.band_noise(0.0, 1e-30, 2e-30, 0.0, [3.0])[1][0] == pytest.approx(1e-30 + 9 * 2e-30)


def test_band_draws_follow_the_band():
    white = [0.1 * PS, 0.3 * PS]
    sources = jitter.NoiseSources(0.1 * PS, 0.0, 6.4e9, 0.0, 0.0, band_white_s=white, band_flicker_s2=[0.0, 0.0])
    rng = np.random.default_rng(4)
    for band, sigma in enumerate(white):
        draws = np.array([sources.edge(rng, band) for _ in range(20000)])
        assert np.std(draws) == pytest.approx(sigma, rel=0.03)
    with pytest.raises(jitter.JitterError):
        sources.edge(rng, 2)
    # the figures round-trip through the plant's environment
    again = jitter.NoiseSources(**sources.as_dict())
    assert again.band_white_s == white and again.figures(1) == (0.3 * PS, 0.0)


def test_band_flicker_is_one_process_scaled():
    # the same unit draws scaled to two bands differ only by the square root of the coefficients
    sources = jitter.NoiseSources(0.0, 1e-30, 6.4e9, 0.0, 0.0, band_white_s=[0.0, 0.0], band_flicker_s2=[1e-30, 4e-30])
    white, flicker = sources.unit_draws(np.random.default_rng(6), 1000)
    assert sources.scaled(1, white, flicker) == pytest.approx(2 * sources.scaled(0, white, flicker))
    quiet = sources.without_flicker()
    assert quiet.figures(1) == (0.0, 0.0) and quiet.band_flicker_s2 == [0.0, 0.0]


def test_plant_takes_the_sigma_of_its_band():
    from model.plant import Plant
    from model.reference import Reference
    from model.tables import uniform

    white = [0.05 * PS, 0.2 * PS]
    sources = jitter.NoiseSources(0.05 * PS, 0.0, 6.4e9, 0.0, 0.0, band_white_s=white, band_flicker_s2=[0.0, 0.0])
    for band, sigma in enumerate(white):
        plant = Plant(uniform(26 * PS), Reference(10e-9, start_s=1.0), noise=sources, seed=3, band=band, fine=0)
        plant.run_until(2e-6)
        edges = np.array([time for time, _ in plant.lout_edges])
        assert np.std(np.diff(edges)) == pytest.approx(sigma * math.sqrt(2), rel=0.1), band


def test_flicker_only_keeps_the_band_flicker():
    sources = jitter.NoiseSources(0.1 * PS, 1e-30, 6.4e9, 0.05 * PS, 0.07 * PS, band_white_s=[0.1 * PS, 0.2 * PS],
                                  band_flicker_s2=[1e-30, 3e-30])
    alone = sources.flicker_only()
    assert alone.figures(1) == (0.0, 3e-30) and alone.reference_sigma_s == 0.0 and alone.spine_sigma_s == 0.0
