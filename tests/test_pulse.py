# Pulse response tests

import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from sunward_rx import channel, pulse

ROOT = pathlib.Path(__file__).resolve().parents[1]
UI = pulse.UI
RISE = pulse.RISE
LAUNCH = pulse.LAUNCH


def run_module(*args):
    print("running python3 -m", " ".join(args))
    environment = {"PYTHONPATH": str(ROOT / "model"), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", *args], capture_output=True, text=True,
                          cwd=ROOT, env=environment)


def figures(text):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}


def write_ac(path, freq, gain):
    # Same layout as ngspice wrdata for one complex vector
    with open(path, "w") as out:
        for point, value in zip(freq, gain):
            out.write(f" {point:.8e}  {value.real:.8e}  {value.imag:.8e} \n")


def ramp_response(time, tau):
    """First-order low-pass response to a unit ramp of slope 1/RISE from t = 0."""
    time = np.maximum(time, 0.0)
    return (time - tau * (1 - np.exp(-time / tau))) / RISE


def low_pass_pulse(time, tau):
    start = time - LAUNCH
    return (ramp_response(start, tau) - ramp_response(start - RISE, tau)
            - ramp_response(start - UI, tau) + ramp_response(start - UI - RISE, tau))


def test_launched_pulse_edges_and_area():
    time = np.arange(0, 400e-12, 0.25e-12)
    for shape in ("linear", "cosine"):
        wave = pulse.launched(time, shape=shape)
        assert np.trapezoid(wave, time) == pytest.approx(UI, rel=1e-3)
        assert np.interp(LAUNCH + RISE / 2, time, wave) == pytest.approx(0.5, abs=1e-3)
        assert np.interp(LAUNCH + UI + RISE / 2, time, wave) == pytest.approx(0.5, abs=1e-3)
        assert np.interp(LAUNCH + RISE / 4, time, wave) < 0.5
    assert np.interp(LAUNCH + RISE / 4, time, pulse.launched(time)) == pytest.approx(0.25, abs=1e-3)


def test_unknown_edge_shape_fails():
    with pytest.raises(ValueError):
        pulse.launched([0.0], shape="square")


def test_pure_delay_gives_launched_pulse_late():
    flight = 1.234e-9
    time, value = pulse.through(lambda freq: np.exp(-2j * np.pi * freq * flight))
    expected = pulse.launched(time - flight)
    assert np.max(np.abs(value - expected)) < 2e-3


def test_lossless_line_through_channel_model():
    segment = channel.Segment("lossless", length=0.1, z0=50.0, eps_r=4.0, tan_delta=0.0,
                              rdc=0.0, rs=0.0)
    time, value = pulse.through(lambda freq: channel.s21(freq, (segment,)))
    flight = channel.delay((segment,))
    assert np.max(np.abs(value - pulse.launched(time - flight))) < 2e-3
    assert pulse.cursors(time, value)["peak_ps"] == pytest.approx(flight * 1e12 + 50, abs=31)


def test_first_order_low_pass_known_pulse():
    tau = 30e-12
    time, value = pulse.through(lambda freq: 1 / (1 + 2j * np.pi * freq * tau))
    expected = low_pass_pulse(time, tau)
    assert np.max(np.abs(value - expected)) < 1e-3 * np.max(expected)
    doubled = low_pass_pulse(time, 2 * tau)
    assert pulse.compare(time, doubled, time, value) > 5


def test_channel_pulse_cursors():
    figures = pulse.cursors(*pulse.channel_pulse())
    print(figures)
    assert figures["h0"] == figures["peak"]
    assert figures["h0"] > figures["h1"] > figures["h2"] > 0
    assert 0 < figures["hm1"] < figures["h1"]
    assert 1.7e3 < figures["peak_ps"] < 2.0e3


def test_cursors_at_chosen_phase_keep_order():
    time = np.arange(0, 2.5e-9, 0.5e-12)
    early = np.exp(-((time - 500e-12) / 60e-12) ** 2)
    late = np.exp(-((time - 1000e-12) / 60e-12) ** 2)
    for first, second, peak in ((early, 0.6 * late, 400), (0.6 * early, late, 900)):
        figures = pulse.cursors(time, first + second, ui=500e-12, sample=500e-12)
        assert figures["h0"] == pytest.approx(first.max(), rel=1e-3)
        assert figures["h1"] == pytest.approx(second.max(), rel=1e-3)
        assert figures["peak_ps"] == pytest.approx(peak, abs=1)
    late_peak = pulse.cursors(time, 0.6 * early + late, ui=500e-12)
    assert late_peak["sample_ps"] == pytest.approx(900, abs=1)
    assert late_peak["hm1"] == pytest.approx(0.6, rel=1e-3)
    assert late_peak["peak_phase_ui"] == pytest.approx(0.8, abs=1e-3)


def test_cursors_reject_bad_pulses():
    time = np.arange(0, 2e-9, 1e-12)
    shape = np.exp(-((time - 1e-9) / 50e-12) ** 2)
    with pytest.raises(ValueError):
        pulse.cursors(time, -shape)
    with pytest.raises(ValueError):
        pulse.cursors(time[::-1], shape)
    with pytest.raises(ValueError):
        pulse.cursors(time, np.where(time > 1e-9, np.nan, shape))
    with pytest.raises(ValueError):
        pulse.cursors(time, shape, sample=1.95e-9)


def test_compare_catches_scale_sign_and_shift():
    time, value = pulse.channel_pulse()
    inside = time <= 10e-9
    assert pulse.compare(time[inside], value[inside], time, value) == pytest.approx(0, abs=1e-9)
    doubled = pulse.compare(time[inside], 2 * value[inside], time, value)
    assert doubled == pytest.approx(100, rel=1e-6)
    inverted = pulse.compare(time[inside], -value[inside], time, value)
    assert inverted == pytest.approx(200, rel=1e-6)
    delayed = np.interp(time - UI, time, value)
    assert pulse.compare(time[inside], delayed[inside], time, value) > 5
    with pytest.raises(ValueError):
        pulse.compare(time, value, time[inside], value[inside])


def test_compare_takes_largest_difference_in_either_order():
    time = np.arange(0, 3e-9, 0.5e-12)
    reference = np.exp(-((time - 1e-9) / 60e-12) ** 2)
    first = np.exp(-((time - 0.8e-9) / 20e-12) ** 2)
    second = np.exp(-((time - 1.6e-9) / 20e-12) ** 2)
    for small, large in ((first, second), (second, first)):
        for sign in (1, -1):
            value = reference + sign * (0.03 * small - 0.06 * large)
            assert pulse.compare(time, value, time, reference) == pytest.approx(6, rel=1e-3)


def test_ac_file_round_trip_and_cascade(tmp_path):
    freq = np.logspace(6, np.log10(50e9), 400)
    tau = 20e-12
    path = tmp_path / "low_pass.txt"
    write_ac(path, freq, 1 / (1 + 2j * np.pi * freq * tau))
    named = tmp_path / "named.txt"
    named.write_text("frequency even\n" + path.read_text())
    assert np.array_equal(pulse.read_ac(named)[1], pulse.read_ac(path)[1])
    read_freq, read_gain = pulse.read_ac(path)
    assert np.allclose(read_freq, freq)
    response = pulse.cascade([path])
    grid = np.linspace(0, 40e9, 801)
    expected = channel.s21(grid) / (1 + 2j * np.pi * grid * tau)
    assert np.max(np.abs(response(grid) - expected)) < 2e-3
    assert response(np.array([60e9]))[0] == 0


def test_cascade_catches_gain_and_sign(tmp_path):
    freq = np.logspace(7, np.log10(30e9), 100)
    _, reference = pulse.channel_pulse()
    for gain in (2.0, -1.0):
        path = tmp_path / f"flat_{gain}.txt"
        write_ac(path, freq, np.full(freq.shape, gain, dtype=complex))
        _, value = pulse.through(pulse.cascade([path]))
        assert np.max(np.abs(value - gain * reference)) < 1e-3 * np.max(reference)


def test_bad_ac_files_fail(tmp_path):
    freq = np.logspace(7, np.log10(30e9), 50)
    gain = np.ones(freq.shape, dtype=complex)
    cases = {
        "missing": None,
        "garbled": "".join(f" {f:e} 1 0\n" for f in freq[:5]) + " 2e9 1 x\n",
        "ragged": "".join(f" {f:e} 1 0\n" for f in freq[:5]) + " 2e9 1\n",
        "empty": "",
        "names only": "frequency even\n",
        "short": " 1e7 1 0\n",
        "columns": "".join(f" {f:e} 1\n" for f in freq),
        "falling": "".join(f" {f:e} 1 0\n" for f in freq[::-1]),
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        if text is not None:
            path.write_text(text)
        with pytest.raises(ValueError):
            pulse.read_ac(path)
    narrow = tmp_path / "narrow.txt"
    write_ac(narrow, freq[freq < 10e9], gain[freq < 10e9])
    with pytest.raises(ValueError):
        pulse.cascade([narrow])


def test_cli_channel_and_compare(tmp_path):
    result = run_module("sunward_rx.pulse", "channel", "--out", str(tmp_path / "p.txt"))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["pulse_h0"] > printed["pulse_h1"] > 0
    time, value = pulse.read_waveform(tmp_path / "p.txt")
    result = run_module("sunward_rx.pulse", "cursors", str(tmp_path / "p.txt"),
                        "--offset-ps", "-20")
    assert result.returncode == 0, result.stderr
    early = figures(result.stdout)
    assert early["pulse_h0"] < printed["pulse_h0"] and early["pulse_h1"] > printed["pulse_h1"]
    assert early["pulse_sample_ps"] == pytest.approx(printed["pulse_peak_ps"] - 20)
    keep = time <= 10e-9
    spice = tmp_path / "spice.txt"
    np.savetxt(spice, np.column_stack([time[keep], 2 * value[keep]]))
    result = run_module("sunward_rx.pulse", "compare", str(spice))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["channel_pulse_error_pct"] == pytest.approx(100, rel=1e-3)


def test_cli_fails_on_missing_input(tmp_path):
    for args in (("compare", str(tmp_path / "none.txt")),
                 ("cascade", str(tmp_path / "none.txt")),
                 ("cursors", str(tmp_path / "none.txt"))):
        result = run_module("sunward_rx.pulse", *args)
        assert result.returncode != 0
        assert "_pct =" not in result.stdout
