# Summer limit tests: the limiting function, its fit, and the model's use of it

import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from rxmeasure import measure
from sunward_rx import eye, frontend_model, limiter, modelbuild, pulse
from sunward_rx.lanemodel import LaneModel, ModelError, limited
from sunward_rx.limiter import LimitError

ROOT = pathlib.Path(__file__).resolve().parents[1]
UI = pulse.UI
ENVIRONMENT = {"PYTHONPATH": str(ROOT / "model"), "PATH": "/usr/bin:/bin"}


def plain_model(cursors, main, limit=None):
    """A one-corner model whose pulse code and launch give `cursors` unscaled."""
    data = {"corner": "tt", "ui_ps": 80.0, "gain_db": list(np.linspace(-10.0, 11.0, 64)),
            "pad_lf": 0.9, "target_mvppd": 200.0, "large_signal": [],
            "decision": [{"launch_mvppd": 100.0, "code_error": [-1.0, 1.0],
                          "p_too_large": [0.0, 1.0]}],
            "pulse": {"code": 30, "launch_mvppd": 100.0, "cursors_mv": list(cursors),
                      "main": main},
            "tap_lsb_mv": 2.0, "level_lsb_mv": 4.0, "level_zero_mv": 0.0, "noise_mv_rms": 0.0}
    if limit is not None:
        data["limit"] = limit
    return data


def synthetic_run(gain=3.0, level=280.0, sharpness=2.7, step=1e-12):
    """Input and summer output of the pulse train through a memoryless limit."""
    starts, amplitudes = limiter.schedule()
    points = np.array(limiter.source_points(starts, amplitudes))
    time = np.arange(0.0, starts[-1] + limiter.SPACING, step)
    vin = np.interp(time, points[:, 0], points[:, 1])
    return time, vin, 1e-3 * limited(1e3 * gain * vin, level, sharpness)


def write_run(path, time, vin, vout):
    with open(path, "w") as out:
        out.write(" time input summer\n")
        for row in zip(time, vin, vout):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def write_flat_ac(path, gain):
    with open(path, "w") as out:
        out.write(" frequency x x\n")
        for point in np.logspace(6, 11, 101):
            out.write(f" {point:.8e}  {gain:.8e}  0.0 \n")
    return str(path)


def eye_triangle(time, centre, height):
    return height * np.clip(1 - np.abs(time - centre) / (0.5 * UI), 0, None)


def flat_front(tmp_path):
    pads = {code: write_flat_ac(tmp_path / f"pads{code}.txt", 0.5) for code in (0, 63)}
    vga = {code: write_flat_ac(tmp_path / f"vga{code}.txt", 10 ** (gain / 20))
           for code, gain in ((0, -10.0), (63, 11.0))}
    unity = write_flat_ac(tmp_path / "unity.txt", 1.0)
    return frontend_model.FrontEnd.from_files(pads, vga, unity, unity)


def clip(levels):
    return np.clip(levels, -90.0, 90.0)


def test_limit_known_answers():
    print("unit slope at zero, L / 2^(1/n) at x = L, bounded by L, odd")
    assert limited(1.0, 250.0, 3.0) == pytest.approx(1.0, rel=1e-6)
    assert limited(250.0, 250.0, 1.0) == pytest.approx(125.0)
    assert limited(250.0, 250.0, 2.0) == pytest.approx(250.0 / np.sqrt(2))
    big = limited(np.array([1e3, 1e5, 1e9]), 250.0, 3.0)
    assert np.all(big[:2] < 250.0) and big[-1] == pytest.approx(250.0, rel=1e-9)
    assert limited(1e9, 100.0, 50.0) == pytest.approx(100.0)
    levels = np.linspace(-2000.0, 2000.0, 401)
    assert np.allclose(limited(-levels, 250.0, 3.0), -limited(levels, 250.0, 3.0))
    assert np.all(np.diff(limited(levels, 250.0, 3.0)) > 0)
    assert limited(0.0, 250.0, 3.0) == 0.0


def test_source_carries_the_schedule_in_both_arms(tmp_path):
    path = tmp_path / "pulses.sp"
    stop = limiter.write_source(path)
    lines = path.read_text().splitlines()
    assert len(lines) == 2 and lines[0].startswith("vpulsep srcp cm pwl(")
    assert lines[1].startswith("vpulsen srcn cm pwl(")
    starts, amplitudes = limiter.schedule()
    assert stop == pytest.approx(starts[-1] + limiter.SPACING)
    assert amplitudes[0] == pytest.approx(0.005) and amplitudes[1] == pytest.approx(-0.01)
    arms = []
    for line in lines:
        words = line[line.index("(") + 1:line.index(")")].split()
        arms.append(np.array([[float(time[:-1]) * 1e-12, float(value)]
                              for time, value in zip(words[::2], words[1::2])]))
    top = starts + limiter.RISE + limiter.TOP / 2
    difference = np.interp(top, *arms[0].T) - np.interp(top, *arms[1].T)
    assert difference == pytest.approx(amplitudes)


def test_fit_recovers_the_limit_and_gain():
    print("memoryless limit of 280 mV, sharpness 2.7, gain 3: the fit gives them back")
    starts, amplitudes = limiter.schedule()
    inputs, outputs = limiter.peaks(*synthetic_run(), starts, amplitudes)
    assert inputs == pytest.approx(1e3 * amplitudes, rel=1e-6)
    figures = limiter.fit(inputs, outputs)
    assert figures["limit_mv"] == pytest.approx(280.0, rel=1e-3)
    assert figures["limit_sharpness"] == pytest.approx(2.7, rel=1e-2)
    assert figures["limit_gain"] == pytest.approx(3.0, rel=1e-3)
    assert figures["limit_fit_error_pct"] < 0.1
    assert limiter.fit(inputs[::-1], outputs[::-1]) == pytest.approx(figures, rel=1e-6)
    other = limiter.fit(*limiter.peaks(*synthetic_run(gain=2.0, level=140.0, sharpness=4.0),
                                       starts, amplitudes))
    assert other["limit_mv"] == pytest.approx(140.0, rel=1e-3)
    assert other["limit_gain"] == pytest.approx(2.0, rel=1e-3)
    assert other["limit_sharpness"] == pytest.approx(4.0, rel=1e-2)


def test_fit_fails_where_it_cannot_hold():
    starts, amplitudes = limiter.schedule()
    inputs, outputs = limiter.peaks(*synthetic_run(), starts, amplitudes)
    with pytest.raises(LimitError):
        limiter.fit(inputs[:4], outputs[:4])
    with pytest.raises(LimitError):
        limiter.fit(inputs[4:], outputs[4:])
    with pytest.raises(LimitError):
        limiter.fit(*limiter.peaks(*synthetic_run(level=2000.0), starts, amplitudes))


def test_peaks_fail_on_a_wrong_run():
    starts, amplitudes = limiter.schedule()
    time, vin, vout = synthetic_run()
    with pytest.raises(LimitError):
        limiter.peaks(time, 2 * vin, vout, starts, amplitudes)
    with pytest.raises(LimitError):
        limiter.peaks(time, vin, -vout, starts, amplitudes)
    short = time < starts[-1]
    with pytest.raises(LimitError):
        limiter.peaks(time[short], vin[short], vout[short], starts, amplitudes)


def test_command_reports_the_fit_and_the_ac_gain(tmp_path):
    print("flat AC of gain 3 against a run of gain 3: no gain error")
    wave = write_run(tmp_path / "wave.txt", *synthetic_run())
    ctle = write_flat_ac(tmp_path / "ctle.txt", 1.5)
    summer = write_flat_ac(tmp_path / "summer.txt", 2.0)
    done = subprocess.run([sys.executable, "-m", "sunward_rx.limiter", "fit", "--wave", wave,
                           "--ctle", ctle, "--summer", summer],
                          capture_output=True, text=True, env=ENVIRONMENT)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in done.stdout.splitlines())}
    assert figures["limit_mv"] == pytest.approx(280.0, rel=1e-3)
    assert figures["limit_ac_gain"] == pytest.approx(3.0, rel=1e-2)
    assert abs(figures["limit_gain_error_pct"]) < 1.0


def test_command_fails_on_a_missing_or_garbled_run(tmp_path):
    ctle = write_flat_ac(tmp_path / "ctle.txt", 1.5)
    summer = write_flat_ac(tmp_path / "summer.txt", 2.0)
    time, vin, vout = synthetic_run()
    garbled = write_run(tmp_path / "garbled.txt", time, vin, vout)
    lines = pathlib.Path(garbled).read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    pathlib.Path(garbled).write_text("\n".join(lines) + "\n")
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, vin)))
    for wave in (tmp_path / "missing.txt", garbled, narrow):
        done = subprocess.run([sys.executable, "-m", "sunward_rx.limiter", "fit",
                               "--wave", str(wave), "--ctle", ctle, "--summer", summer],
                              capture_output=True, text=True, env=ENVIRONMENT)
        assert done.returncode == 1 and "limiter:" in done.stderr
        assert "limit_mv" not in done.stdout


def test_model_without_limit_stays_linear():
    model = LaneModel.load(ROOT / "tests" / "cases" / "lane_model_example.json")
    assert model.limit_mv is None
    levels = np.array([-900.0, -5.0, 0.0, 700.0])
    assert np.array_equal(model.summer(levels), levels)


def test_model_rejects_a_garbled_limit():
    for limit in ({"level_mv": 250.0}, {"level_mv": -250.0, "sharpness": 3.0},
                  {"level_mv": 250.0, "sharpness": "x"}, {"level_mv": 250.0, "sharpness": 0.0},
                  [250.0, 3.0]):
        with pytest.raises(ModelError):
            LaneModel(plain_model([0.0, 0.0, 100.0, 0.0], 2, limit))


def test_summer_samples_tap_after_the_limit():
    print("h0 1000 mV and h1 200 mV into a 100 mV limit: only the tap parts the ones")
    model = LaneModel(plain_model([0.0, 0.0, 1000.0, 200.0, 0.0], 2,
                                  {"level_mv": 100.0, "sharpness": 50.0}))
    bits = np.array([0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0])
    samples = model.summer_samples(bits, 30, 100.0, 5)
    previous = np.concatenate([[0], bits[:-1]])
    ones = samples[2:][bits[2:] == 1]
    after_one = ones[previous[2:][bits[2:] == 1] == 1]
    after_zero = ones[previous[2:][bits[2:] == 1] == 0]
    assert after_one == pytest.approx(100.0 - 10.0, abs=0.1)
    assert after_zero == pytest.approx(100.0 + 10.0, abs=0.1)
    zeros = np.sort(np.abs(samples[2:][bits[2:] == 0]))
    assert zeros == pytest.approx([90.0] * 2 + [110.0] * 3, abs=0.1)
    linear = LaneModel(plain_model([0.0, 0.0, 1000.0, 200.0, 0.0], 2))
    assert np.max(linear.summer_samples(bits, 30, 100.0, 5)) > 1000.0


def test_pattern_eye_takes_the_tap_after_the_limit():
    print("echo of 0.2 into a 90 mV clip, tap 20 mV: lowest one 70 mV, eye 140 mV")
    bits = measure.prbs7(127)
    time, wave = eye.pattern_waveform(lambda freq: 1 + 0.2 * np.exp(-2j * np.pi * freq * UI),
                                      bits, 100.0)
    opening = eye.pattern_eye(time, wave, bits, UI / 2, 20.0, limit=clip)
    assert opening["height_mv"] == pytest.approx(140.0, rel=1e-3)
    assert eye.pattern_eye(time, wave, bits, UI / 2, 20.0)["height_mv"] == \
        pytest.approx(200.0, rel=1e-3)
    flat = eye.pattern_waveform(lambda freq: np.ones(freq.shape), bits, 100.0)
    assert eye.pattern_eye(*flat, bits, UI / 2, 0.0, limit=lambda x: 0.5 * x)["height_mv"] == \
        pytest.approx(100.0, rel=1e-6)


def test_statistical_eye_takes_the_tap_after_the_limit():
    print("h0 100, h1 20 into a 90 mV clip, tap 20: ones at 70 and 100 mV")
    time = np.arange(0, 4e-9, 0.25e-12)
    sample = 2e-9
    value = eye_triangle(time, sample, 100.0) + eye_triangle(time, sample + UI, 20.0)
    sigma = 2.0
    figures = eye.statistical_eye(time, value, sample, 20.0, sigma, 0.0, 0.0, limit=clip)
    # half the ones sit at 70 mV, so the eye closes to 2 (70 - Q^-1(2e-12) sigma)
    q = -eye.special.ndtri(2e-12)
    assert figures["height_mv"] == pytest.approx(2 * (70.0 - q * sigma), abs=0.3)
    linear = eye.statistical_eye(time, value, sample, 20.0, sigma, 0.0, 0.0)
    assert linear["height_mv"] == pytest.approx(2 * (100.0 - -eye.special.ndtri(1e-12) * sigma),
                                                abs=0.3)


def test_model_file_keeps_the_limit_and_the_lone_bit_uses_it(tmp_path):
    print("lone bit of twice the launch into a 20 mV limit: h0 is half the limit")
    front = flat_front(tmp_path)
    detector = {"slope_mv_per_db": 10.0, "ripple_mv": 20.0}
    arguments = ("tt", np.linspace(-10.0, 11.0, 64), front, 200.0, {56.0: 0.0}, detector,
                 [100.0], 100.0, 2.0, 4.0, 0.0, 1.5, 44)
    data = modelbuild.build(*arguments, {"level_mv": 20.0, "sharpness": 40.0})
    model = LaneModel(json.loads(json.dumps(data)))
    assert model.limit_mv == 20.0 and model.limit_sharpness == 40.0
    time, value = frontend_model.lone_bit(model, front, 44, 100.0)
    assert 1e3 * value.max() == pytest.approx(10.0, rel=1e-3)

    plain = LaneModel(modelbuild.build(*arguments))
    assert "limit" not in plain.data and plain.limit_mv is None
    time, linear = front.pulse(44, 100.0)
    assert frontend_model.lone_bit(plain, front, 44, 100.0)[1] == pytest.approx(linear)
    assert 2e3 * linear.max() > 60.0


def test_model_command_needs_both_limit_figures(tmp_path):
    front = flat_front(tmp_path)
    table = tmp_path / "gain.txt"
    table.write_text("".join(f"{code} {gain}\n"
                             for code, gain in enumerate(np.linspace(-10.0, 11.0, 64))))
    base = [sys.executable, "-m", "sunward_rx.modelbuild", "write", "--corner", "tt",
            "--gain-table", str(table), "--pads", f"0={tmp_path / 'pads0.txt'}",
            f"63={tmp_path / 'pads63.txt'}", "--vga", f"0={tmp_path / 'vga0.txt'}",
            f"63={tmp_path / 'vga63.txt'}", "--ctle", str(tmp_path / "unity.txt"),
            "--summer", str(tmp_path / "unity.txt"), "--target-mvppd", "200",
            "--large-signal", "56=0", "--pdet-slope-mv-per-db", "10", "--pdet-ripple-mv", "20",
            "--launch", "100", "--pulse-launch", "100", "--tap-lsb-mv", "2", "--trim-lsb-mv", "1",
            "--level-lsb-mv", "4", "--level-zero-mv", "0", "--noise-mv-rms", "1.5",
            "--noise-code", "44"]
    out = tmp_path / "model.json"
    done = subprocess.run(base + ["--out", str(out), "--limit-mv", "250"],
                          capture_output=True, text=True, env=ENVIRONMENT)
    assert done.returncode == 1 and not out.exists()
    done = subprocess.run(base + ["--out", str(out), "--limit-mv", "250", "--limit-sharpness",
                                  "3"], capture_output=True, text=True, env=ENVIRONMENT)
    assert done.returncode == 0, done.stderr
    assert LaneModel.load(out).limit_mv == 250.0


def test_eye_commands_apply_the_limit(tmp_path):
    print("eye commands against the eye functions, with and without a soft 3 mV limit")
    front = flat_front(tmp_path)
    detector = {"slope_mv_per_db": 10.0, "ripple_mv": 20.0}
    arguments = ("tt", np.linspace(-10.0, 11.0, 64), front, 200.0, {56.0: 0.0}, detector,
                 [100.0], 100.0, 2.0, 4.0, 0.0, 1.5, 44)
    soft = {"level_mv": 3.0, "sharpness": 2.0}
    heights = {}
    for name, limit in (("limited", soft), ("linear", None)):
        path = tmp_path / f"{name}.json"
        modelbuild.write(path, modelbuild.build(*arguments, limit))
        for command, extra in (("pattern", []), ("stat", ["--noise-mv", "0.1"])):
            done = subprocess.run([sys.executable, "-m", "sunward_rx.eye", command,
                                   "--model", str(path), "--agc", "44", "--tap", "0"] + extra,
                                  capture_output=True, text=True, env=ENVIRONMENT)
            assert done.returncode == 0, done.stderr
            figures = dict(line.split(" = ") for line in done.stdout.splitlines())
            key = "model_eye_height_mv" if command == "pattern" else "stat_eye_height_mv"
            heights[name, command] = float(figures[key])

    summer = LaneModel(modelbuild.build(*arguments, soft)).summer
    pattern = eye.model_pattern_eye(front, 44, 100.0, 0.0, 1.0, summer)["height_mv"]
    assert heights["limited", "pattern"] == pytest.approx(pattern, rel=1e-4)
    assert heights["limited", "pattern"] < 0.9 * heights["linear", "pattern"]
    time, value = front.pulse(44, 100.0)
    sample = pulse.LAUNCH + pulse.cursors(time, value)["peak_ps"] * 1e-12
    stat = eye.statistical_eye(time, 1e3 * value, sample, 0.0, 0.1, limit=summer)["height_mv"]
    assert heights["limited", "stat"] == pytest.approx(stat, rel=1e-4)
    assert abs(heights["limited", "stat"] - heights["linear", "stat"]) > 1.0
