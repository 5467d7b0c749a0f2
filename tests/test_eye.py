# Pattern eye and statistical eye tests

import pathlib
import subprocess
import sys

import numpy as np
import pytest
from scipy import special

from rxmeasure import measure
from sunward_rx import eye, frontend_model, lanemodel, pulse
from sunward_rx.eye import EyeError
from sunward_rx.frontend_model import FrontEndError

ROOT = pathlib.Path(__file__).resolve().parents[1]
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


def test_tap_weight_in_sign_and_magnitude():
    print("tap code 20 of 2.5 mV is +50 mV, and -50 mV with bit 5 set")
    assert lanemodel.tap_weight_mv(20, 2.5) == pytest.approx(50.0)
    assert lanemodel.tap_weight_mv(20 | 32, 2.5) == pytest.approx(-50.0)
    assert lanemodel.tap_weight_mv(31, 1.0) == pytest.approx(31.0)
    assert lanemodel.tap_weight_mv(32, 1.0) == 0.0
    with pytest.raises(ValueError):
        lanemodel.tap_weight_mv("garbled", 1.0)


def inverse_chain(folder, code=12, vga_gain=2.0, echo=0.25, delay=1e-9):
    """AC files whose cascade undoes the channel: vga_gain (1 + echo one UI late), delayed.

    The pads are 50 ohm a side and the CTLE file holds the delay over the
    channel into them. The grid holds every frequency of the pulse's FFT up
    to 400 GHz, and 1 kHz for its DC bin.
    """
    freq = np.concatenate([[1e3], np.arange(1, 8001) * 50e6])

    def write(name, gain):
        path = folder / name
        gain = np.broadcast_to(np.asarray(gain, dtype=complex), freq.shape)
        np.savetxt(path, np.column_stack([freq, gain.real, gain.imag]), fmt="%.10e",
                   header="frequency gain gain", comments=" ")
        return str(path)

    turn = -2j * np.pi * freq
    return {"pads": {code: write("pads.txt", 0.5)}, "vga": {code: write("vga.txt", vga_gain)},
            "ctle": write("ctle.txt",
                          np.exp(turn * delay) / frontend_model.channel_into(freq, 50.0)),
            "summer": write("summer.txt", 1 + echo * np.exp(turn * UI))}


def front_of(files):
    return frontend_model.FrontEnd.from_files(files["pads"], files["vga"], files["ctle"],
                                              files["summer"])


def test_summer_eye_of_an_inverted_channel(tmp_path):
    print("flat cascade of 2 with an echo of 0.25: h0 200 mV, h1 50 mV at 100 mVppd")
    front = front_of(inverse_chain(tmp_path))
    q = q_inverse(1e-12)
    # sample in the middle of the pulse's flat top, 1 ns of delay after launch
    options = dict(noise_mv=2.0, rj_ps=0.0, dj_ui=0.0, sample_ps=1050.0)
    right = eye.summer_eye(front, 12, 100.0, 2.5, **options)
    assert right["stat_tap_code"] == 20
    assert right["stat_eye_height_mv"] == pytest.approx(2 * (200.0 - q * 2.0), abs=0.5)
    plain = eye.summer_eye(front, 12, 100.0, 2.5, tap=0, **options)
    assert plain["stat_eye_height_mv"] == pytest.approx(2 * (150.0 - q * 2.0), abs=0.5)
    wrong = eye.summer_eye(front, 12, 100.0, 2.5, tap=20 | 32, **options)
    assert wrong["stat_eye_height_mv"] == pytest.approx(2 * (100.0 - q * 2.0), abs=0.5)

    # the jitter stays on the flat top, and the pulse's own peak takes the same tap
    jittered = eye.summer_eye(front, 12, 100.0, 2.5, noise_mv=2.0, sample_ps=1050.0)
    assert jittered["stat_eye_height_mv"] == pytest.approx(right["stat_eye_height_mv"], abs=0.5)
    peak = eye.summer_eye(front, 12, 100.0, 2.5, noise_mv=2.0)
    assert peak["stat_tap_code"] == 20
    assert 1020.0 <= peak["stat_sample_ps"] <= 1080.0


def test_summer_eye_rejects_bad_input(tmp_path):
    front = front_of(inverse_chain(tmp_path))
    with pytest.raises(EyeError):
        eye.summer_eye(front, 12, 100.0, 0.0, noise_mv=2.0)
    with pytest.raises(EyeError):
        eye.summer_eye(front, 12, 100.0, 2.5, noise_mv=-1.0)
    with pytest.raises(FrontEndError):
        eye.summer_eye(front, 30, 100.0, 2.5, noise_mv=2.0)


def run_stat_ac(files, *extra):
    environment = {"PYTHONPATH": str(ROOT / "model"), "PATH": "/usr/bin:/bin"}
    words = [sys.executable, "-m", "sunward_rx.eye", "stat-ac",
             "--pads", *[f"{code}={path}" for code, path in files["pads"].items()],
             "--vga", *[f"{code}={path}" for code, path in files["vga"].items()],
             "--ctle", files["ctle"], "--summer", files["summer"], "--agc", "12",
             "--launch", "100", "--tap-lsb-mv", "2.5", "--noise-mv", "2.0", *extra]
    print("running python3 -m sunward_rx.eye stat-ac")
    return subprocess.run(words, capture_output=True, text=True, env=environment)


def test_stat_ac_command_prints_the_eye(tmp_path):
    files = inverse_chain(tmp_path)
    done = run_stat_ac(files, "--sample-ps", "1050", "--rj-ps", "0", "--dj-ui", "0")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert int(figures["stat_tap_code"]) == 20
    expected = 2 * (200.0 - q_inverse(1e-12) * 2.0)
    assert float(figures["stat_eye_height_mv"]) == pytest.approx(expected, abs=0.5)


def test_stat_ac_command_fails_on_garbled_or_missing_files(tmp_path):
    files = inverse_chain(tmp_path)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency gain gain\n1e6 garbage 0\n1e11 1 0\n")
    missing = str(tmp_path / "missing.txt")
    for name, path in (("ctle", str(garbled)), ("summer", missing)):
        broken = dict(files, **{name: path})
        done = run_stat_ac(broken)
        assert done.returncode != 0 and "stat_eye_height_mv" not in done.stdout
    done = run_stat_ac(dict(files, vga={30: files["vga"][12]}))
    assert done.returncode != 0 and "stat_eye_height_mv" not in done.stdout
