# Channel model and ladder tests

import dataclasses
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from sunward_rx import channel

ROOT = pathlib.Path(__file__).resolve().parents[1]
LADDER = ROOT / "benches" / "sub" / "channel.sp"


def run_module(*args):
    print("running python3 -m", " ".join(args))
    environment = {"PYTHONPATH": str(ROOT / "model"), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", *args], capture_output=True, text=True,
                          cwd=ROOT, env=environment)


def lossless(length=0.1, eps_r=4.0):
    return channel.Segment("lossless", length=length, z0=50.0, eps_r=eps_r, tan_delta=0.0,
                           rdc=0.0, rs=0.0)


def test_loss_at_nyquist_in_range():
    loss = channel.loss_db()
    print(f"channel loss at 6.25 GHz {loss:.3f} dB")
    assert 14.0 <= loss <= 14.5


def test_loss_cli_prints_figure():
    result = run_module("sunward_rx.channel", "loss")
    assert result.returncode == 0, result.stderr
    match = re.search(r"^channel_loss_db = ([-0-9.eE+]+)$", result.stdout, re.M)
    assert match and abs(float(match.group(1)) - channel.loss_db()) < 1e-3


def test_factor_two_in_rs_leaves_range():
    for factor in (2.0, 0.5):
        trace = dataclasses.replace(channel.TRACE, rs=factor * channel.TRACE.rs)
        loss = channel.loss_db(segments=(channel.CONNECTOR, trace))
        print(f"Rs times {factor}: {loss:.2f} dB")
        assert not 14.0 <= loss <= 14.5


def test_lossless_matched_line_is_pure_delay():
    segment = lossless()
    freq = np.linspace(0, 20e9, 41)
    response = channel.s21(freq, (segment,))
    flight = 0.1 * 2.0 / channel.LIGHT
    assert np.allclose(np.abs(response), 1.0, atol=1e-9)
    assert np.allclose(response, np.exp(-2j * np.pi * freq * flight), atol=1e-6)
    assert channel.delay((segment,)) == pytest.approx(flight)


def test_series_resistance_at_dc():
    segment = dataclasses.replace(lossless(length=1.0), rdc=10.0)
    assert channel.loss_db(0.0, (segment,)) == pytest.approx(20 * np.log10(110 / 100), rel=1e-6)


def test_dielectric_loss_matches_low_loss_formula():
    segment = dataclasses.replace(lossless(length=0.2), tan_delta=0.02)
    freq = segment.f_ref
    expected = 8.686 * np.pi * freq * np.sqrt(4.0) * 0.02 / channel.LIGHT * 0.2
    assert channel.loss_db(freq, (segment,)) == pytest.approx(expected, rel=0.02)


def test_skin_loss_matches_low_loss_formula():
    segment = dataclasses.replace(lossless(length=0.2), rs=3e-3)
    freq = 5e9
    expected = 8.686 * 3e-3 * np.sqrt(freq) / (2 * 50.0) * 0.2
    assert channel.loss_db(freq, (segment,)) == pytest.approx(expected, rel=0.03)


def test_loss_rises_with_frequency():
    loss = -20 * np.log10(np.abs(channel.s21(np.linspace(0, 40e9, 401))))
    assert np.all(np.diff(loss) > 0)


def test_bad_frequencies_fail():
    with pytest.raises(ValueError):
        channel.s21([-1e9, 1e9])
    with pytest.raises(ValueError):
        channel.s21([np.nan])


def test_plot_writes_png(tmp_path):
    path = tmp_path / "loss.png"
    result = run_module("sunward_rx.channel", "plot", str(path))
    assert result.returncode == 0, result.stderr
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def ladder_response(text, freq):
    """Nodal analysis of one side of the generated ladder, 50 ohm each end."""
    body = text.split(".subckt channel")[1].split(".ends")[0]
    nodes = {"0": None}
    elements = []
    for line in body.splitlines():
        line = line.strip()
        if not line or line.startswith("*") or line.startswith("inp"):
            continue
        fields = line.split()
        if fields[0][1] != "p":
            continue
        elements.append(fields)
        for node in (fields[1:5] if fields[0][0] == "T" else fields[1:3]):
            nodes.setdefault(node, len(nodes) - 1)
    size = len(nodes) - 1
    omega = 2 * np.pi * freq
    matrix = np.zeros((size, size), dtype=complex)

    def stamp(a, b, admittance):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if nodes[x] is not None and nodes[y] is not None:
                matrix[nodes[x], nodes[y]] += sign * admittance

    for fields in elements:
        kind = fields[0][0]
        if kind == "T":
            z0 = float(fields[5].split("=")[1])
            theta = omega * float(fields[6].split("=")[1])
            near, far = fields[1], fields[3]
            for x, y, value in ((near, near, -1j / np.tan(theta)), (far, far, -1j / np.tan(theta)),
                                (near, far, 1j / np.sin(theta)), (far, near, 1j / np.sin(theta))):
                matrix[nodes[x], nodes[y]] += value / z0
            continue
        value = float(fields[3])
        admittance = {"R": 1 / value, "L": 1 / (1j * omega * value), "C": 1j * omega * value}[kind]
        stamp(fields[1], fields[2], admittance)

    # Norton source of 1 V behind 50 ohm, 50 ohm load
    matrix[nodes["inp"], nodes["inp"]] += 1 / 50.0
    matrix[nodes["outp"], nodes["outp"]] += 1 / 50.0
    current = np.zeros(size, dtype=complex)
    current[nodes["inp"]] = 1 / 50.0
    voltage = np.linalg.solve(matrix, current)
    return 2 * voltage[nodes["outp"]], len(nodes) - 1


def test_generated_ladder_matches_model():
    text = LADDER.read_text()
    assert text.splitlines()[0].startswith("* Generated by `python3 -m sunward_rx.ladder")
    assert re.search(r"^\.subckt channel inp inn outp outn$", text, re.M)
    assert not re.search(r"^[BEFGHSWA]", text, re.M | re.I)
    for freq in (100e6, 1e9, channel.NYQUIST, 12.5e9):
        response, nodes = ladder_response(text, freq)
        model = channel.s21([freq])[0]
        print(f"{freq / 1e9:g} GHz: ladder {20 * np.log10(abs(response)):.3f} dB, "
              f"model {20 * np.log10(abs(model)):.3f} dB")
        assert abs(response - model) < 0.005
    nyquist, _ = ladder_response(text, channel.NYQUIST)
    assert -20 * np.log10(abs(nyquist)) == pytest.approx(channel.loss_db(), abs=0.05)
    assert 2 * nodes <= 200
