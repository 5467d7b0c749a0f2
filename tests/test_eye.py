# Pattern eye and statistical eye tests

import numpy as np
import pytest
from scipy import special

from rxmeasure import measure
from sunward_rx import eye, pulse
from sunward_rx.eye import EyeError

UI = pulse.UI
BITS = measure.prbs7(127)


def q_inverse(chance):
    return -special.ndtri(chance)


def echo(fraction, delay_ui=1):
    """A flat channel with one echo `delay_ui` UIs late."""
    return lambda freq: 1 + fraction * np.exp(-2j * np.pi * freq * delay_ui * UI)


def triangle(time, centre, height, half_width=UI):
    return height * np.clip(1 - np.abs(time - centre) / half_width, 0, None)


def test_periodic_nrz_edges_wrap():
    time, wave = eye.periodic_nrz([1, 0, 0, 1])
    samples = int(round(UI / pulse.STEP))
    assert wave[samples // 2] == 1 and wave[samples + samples // 2] == -1
    # the first bit's edge comes from the last bit, which is also a one
    assert wave[0] == 1
    halfway = int(round(pulse.RISE / 2 / pulse.STEP))
    assert wave[samples + halfway] == pytest.approx(0.0, abs=1e-9)
    assert wave[3 * samples + halfway] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(EyeError):
        eye.periodic_nrz([1, 2, 0])


def test_flat_channel_eye_is_twice_the_launch():
    print("flat channel: opening 2 L at the middle of the bit")
    time, wave = eye.pattern_waveform(lambda freq: np.ones(freq.shape), BITS, 100.0)
    opening = eye.pattern_eye(time, wave, BITS, UI / 2, 0.0)
    assert opening["height_mv"] == pytest.approx(200.0, rel=1e-6)
    double = eye.pattern_waveform(lambda freq: 2 * np.ones(freq.shape), BITS, 100.0)
    assert eye.pattern_eye(*double, BITS, UI / 2, 0.0)["height_mv"] == pytest.approx(400.0)


def test_tap_cancels_a_post_cursor_of_either_sign():
    print("echo of 0.2 at one UI: the tap of the right sign restores the eye")
    for fraction in (0.2, -0.2):
        time, wave = eye.pattern_waveform(echo(fraction), BITS, 100.0)
        plain = eye.pattern_eye(time, wave, BITS, UI / 2, 0.0)["height_mv"]
        right = eye.pattern_eye(time, wave, BITS, UI / 2, 100.0 * fraction)["height_mv"]
        wrong = eye.pattern_eye(time, wave, BITS, UI / 2, -100.0 * fraction)["height_mv"]
        assert plain == pytest.approx(160.0, rel=1e-3)
        assert right == pytest.approx(200.0, rel=1e-3)
        assert wrong == pytest.approx(120.0, rel=1e-3)


def test_pre_cursor_is_not_cancelled():
    # the echo arrives one UI early, so it is a pre-cursor at the sample
    time, wave = eye.pattern_waveform(echo(0.2, delay_ui=-1), BITS, 100.0)
    plain = eye.pattern_eye(time, wave, BITS, UI / 2, 0.0)["height_mv"]
    assert plain == pytest.approx(160.0, rel=1e-3)
    for tap in (20.0, -20.0):
        assert eye.pattern_eye(time, wave, BITS, UI / 2, tap)["height_mv"] < plain - 20


def test_pattern_eye_needs_both_symbols():
    time, wave = eye.pattern_waveform(lambda freq: np.ones(freq.shape), BITS, 100.0)
    with pytest.raises(EyeError):
        eye.pattern_eye(time, wave, np.ones(127, dtype=int), UI / 2, 0.0)


def test_error_against_transistors_in_both_orders():
    assert eye.eye_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert eye.eye_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert eye.eye_error_pct(100.0, 90.0) == pytest.approx(100 / 9)
    for closed in (0.0, -5.0, float("nan")):
        with pytest.raises(EyeError):
            eye.eye_error_pct(100.0, closed)


def test_jitter_offsets_moments():
    offsets, weights = eye.jitter_offsets(1e-12, 8e-12)
    assert weights.sum() == pytest.approx(1.0)
    assert np.sum(weights * offsets) == pytest.approx(0.0, abs=1e-16)
    variance = np.sum(weights * offsets ** 2)
    assert variance == pytest.approx((4e-12) ** 2 + (1e-12) ** 2, rel=1e-3)
    assert set(np.round(eye.jitter_offsets(0.0, 8e-12)[0] * 1e12, 9)) == {-4.0, 4.0}
    with pytest.raises(EyeError):
        eye.jitter_offsets(-1e-12, 0.0)


def test_jitter_mixes_in_log_between_phases():
    phases = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    chance = 10.0 ** -np.array([2.0, 6.0, 12.0, 6.0, 2.0])
    offsets, weights = np.array([-0.5, 0.5]), np.array([0.5, 0.5])
    assert eye.mixed(phases, chance, 0.0, offsets, weights) == pytest.approx(1e-9, rel=1e-6)
    assert eye.mixed(phases, chance, 5.0, offsets, weights) == pytest.approx(0.5)


def test_isi_density_of_two_cursors():
    bins = np.arange(-400, 401) * 0.01
    density = eye.isi_density([[1.0, 0.5]], bins)[0]
    for level in (-1.5, -0.5, 0.5, 1.5):
        assert density[np.argmin(np.abs(bins - level))] == pytest.approx(0.25, abs=1e-9)
    assert density.sum() == pytest.approx(1.0)
    with pytest.raises(EyeError):
        eye.isi_density([[3.0, 2.0]], bins)


def test_lone_main_cursor_eye_height_with_noise():
    print("main cursor only: eye at 1e-12 is 2 (h0 - Q^-1(1e-12) sigma)")
    time = np.arange(0, 4e-9, 0.25e-12)
    sample = 2e-9
    value = triangle(time, sample, 100.0, half_width=0.5 * UI)
    figures = eye.statistical_eye(time, value, sample, noise_mv=2.0, rj_rms=0.0, dj_pp=0.0)
    assert figures["height_mv"] == pytest.approx(2 * (100.0 - q_inverse(1e-12) * 2.0), abs=0.3)
    noisier = eye.statistical_eye(time, value, sample, noise_mv=4.0, rj_rms=0.0, dj_pp=0.0)
    assert noisier["height_mv"] == pytest.approx(2 * (100.0 - q_inverse(1e-12) * 4.0), abs=0.3)


def test_bathtub_walls_of_a_triangle():
    print("triangle of one UI a side: walls where h0 - h-1 falls to the noise")
    time = np.arange(0, 4e-9, 0.25e-12)
    sample = 2e-9
    value = triangle(time, sample, 100.0)
    sigma = 2.0
    figures = eye.statistical_eye(time, value, sample, noise_mv=sigma, rj_rms=0.0, dj_pp=0.0)
    wall = 0.5 * (1 - q_inverse(2e-12) * sigma / 100.0)
    assert figures["right_ui"] == pytest.approx(wall, abs=0.005)
    assert figures["left_ui"] == pytest.approx(-wall, abs=0.005)
    assert figures["margin_ui"] == pytest.approx(wall, abs=0.005)

    # dual-Dirac jitter moves each wall in by half its peak to peak
    jittered = eye.statistical_eye(time, value, sample, noise_mv=sigma, rj_rms=0.0, dj_pp=0.1 * UI)
    wall = 0.5 * (1 - q_inverse(4e-12) * sigma / 100.0) - 0.05
    assert jittered["margin_ui"] == pytest.approx(wall, abs=0.005)


def test_margin_is_the_nearer_wall_either_side():
    time = np.arange(0, 4e-9, 0.25e-12)
    centre = 2e-9
    value = triangle(time, centre, 100.0)
    late = eye.statistical_eye(time, value, centre + 0.1 * UI, noise_mv=2.0, rj_rms=0.0, dj_pp=0.0)
    early = eye.statistical_eye(time, value, centre - 0.1 * UI, noise_mv=2.0, rj_rms=0.0,
                                dj_pp=0.0)
    assert late["margin_ui"] == pytest.approx(late["right_ui"])
    assert early["margin_ui"] == pytest.approx(-early["left_ui"])
    assert late["margin_ui"] == pytest.approx(early["margin_ui"], abs=0.005)
    centred = eye.statistical_eye(time, value, centre, noise_mv=2.0, rj_rms=0.0, dj_pp=0.0)
    assert late["margin_ui"] == pytest.approx(centred["margin_ui"] - 0.1, abs=0.005)


def test_tap_sign_in_the_statistical_eye():
    time = np.arange(0, 4e-9, 0.25e-12)
    sample = 2e-9
    value = triangle(time, sample, 100.0, 0.5 * UI) + triangle(time, sample + UI, 30.0, 0.5 * UI)
    plain = eye.statistical_eye(time, value, sample, 0.0, 2.0, 0.0, 0.0)["height_mv"]
    right = eye.statistical_eye(time, value, sample, 30.0, 2.0, 0.0, 0.0)["height_mv"]
    wrong = eye.statistical_eye(time, value, sample, -30.0, 2.0, 0.0, 0.0)["height_mv"]
    assert right - plain == pytest.approx(60.0, abs=0.5)
    assert plain - wrong == pytest.approx(60.0, abs=0.5)


def test_closed_eye_has_no_margin():
    time = np.arange(0, 4e-9, 0.25e-12)
    sample = 2e-9
    value = triangle(time, sample, 10.0)
    figures = eye.statistical_eye(time, value, sample, noise_mv=5.0, rj_rms=0.0, dj_pp=0.0)
    assert figures["margin_ui"] == 0.0
    assert figures["height_mv"] < 0


def test_statistical_eye_rejects_bad_input():
    time = np.arange(0, 4e-9, 0.25e-12)
    value = triangle(time, 2e-9, 100.0)
    with pytest.raises(EyeError):
        eye.statistical_eye(time, value, 2e-9, noise_mv=-1.0)
    with pytest.raises(EyeError):
        eye.statistical_eye(time, value, 3.95e-9, noise_mv=1.0)
