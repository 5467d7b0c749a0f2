# Front-end model tests

import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from sunward_rx import channel, frontend_model, pulse
from sunward_rx.frontend_model import FrontEndError

ROOT = pathlib.Path(__file__).resolve().parents[1]
FREQ = np.logspace(6, 11, 101)
LOSSLESS = (channel.Segment("lossless", length=0.1, z0=50.0, eps_r=4.0, tan_delta=0.0,
                            rdc=0.0, rs=0.0),)


def write_ac(path, freq, gain, name="x"):
    # Same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    with open(path, "w") as out:
        out.write(f" frequency {name} {name}\n")
        for point, value in zip(freq, np.broadcast_to(gain, freq.shape)):
            out.write(f" {point:.8e}  {value.real:.8e}  {value.imag:.8e} \n")
    return str(path)


def pad_ratio(ohm):
    """Vpad/Voc of a resistive pad a side behind 50 ohm a side."""
    return ohm / (ohm + 50.0)


def flat_front(tmp_path, pads_ohm=50.0, gains=None):
    gains = gains or {0: 1.0, 63: 1.0}
    pads = {code: write_ac(tmp_path / f"pads{code}.txt", FREQ, pad_ratio(pads_ohm) + 0j)
            for code in gains}
    vga = {code: write_ac(tmp_path / f"vga{code}.txt", FREQ, gain + 0j)
           for code, gain in gains.items()}
    unity = write_ac(tmp_path / "unity.txt", FREQ, 1.0 + 0j)
    return frontend_model.FrontEnd.from_files(pads, vga, unity, unity)


def test_load_from_pad_ratio():
    print("pad impedance from the divider ratio")
    assert frontend_model.load_ohm(0.5) == pytest.approx(50.0)
    assert frontend_model.load_ohm(1 / 3) == pytest.approx(25.0)
    assert frontend_model.load_ohm(pad_ratio(60.0)) == pytest.approx(60.0)


def test_matched_lossless_line_halves_the_source():
    freq = np.array([0.0, 1e6, 1e9, 5e9])
    ratio = frontend_model.channel_into(freq, 50.0, segments=LOSSLESS)
    assert np.abs(ratio) == pytest.approx(0.5, rel=1e-6)
    flight = channel.delay(LOSSLESS)
    assert np.angle(ratio[2]) == pytest.approx(np.angle(np.exp(-2j * np.pi * 1e9 * flight)),
                                               abs=1e-3)
    assert np.all(frontend_model.channel_into(freq, 0.0, segments=LOSSLESS) == 0)


def test_mismatched_load_at_low_frequency():
    # At DC a lossless line is a wire, so 25 ohm behind 50 ohm gives a third
    ratio = frontend_model.channel_into(np.array([0.0]), 25.0, segments=LOSSLESS)
    assert abs(ratio[0]) == pytest.approx(1 / 3, rel=1e-6)


def test_pad_level_per_launch():
    print("pads' level: 2 L |Vpad/Voc| through the channel at DC")
    dc = abs(channel.s21([0.0])[0])
    assert frontend_model.pad_lf(pad_ratio(50.0)) == pytest.approx(dc, rel=1e-3)
    higher = frontend_model.pad_lf(pad_ratio(60.0))
    assert higher > dc * 1.05
    assert frontend_model.pad_lf(pad_ratio(50.0)) > 0.9


def test_unity_stages_give_half_the_channel_pulse(tmp_path):
    print("flat stages behind matched pads: the channel's pulse at half the source")
    front = flat_front(tmp_path)
    time, value = front.pulse(0, 100.0)
    reference_time, reference = pulse.channel_pulse(amplitude=0.05)
    assert pulse.compare(time, value, reference_time, reference) < 0.3
    doubled = pulse.channel_pulse(amplitude=0.1)[1]
    assert pulse.compare(time, value, reference_time, doubled) > 40


def test_heavier_pads_lower_the_pulse(tmp_path):
    matched = flat_front(tmp_path)
    time, value = matched.pulse(0, 100.0)
    loaded = flat_front(tmp_path, pads_ohm=25.0)
    _, lower = loaded.pulse(0, 100.0)
    assert 0.5 < lower.max() / value.max() < 0.8


def test_codes_interpolate_in_log_magnitude(tmp_path):
    front = flat_front(tmp_path, gains={0: 1.0, 16: 4.0})
    assert abs(front.vga.at(8)[0]) == pytest.approx(2.0, rel=1e-6)
    assert abs(front.vga.at(16)[0]) == pytest.approx(4.0, rel=1e-6)
    peaks = [front.pulse(code, 100.0)[1].max() for code in (0, 8, 16)]
    assert peaks[1] / peaks[0] == pytest.approx(2.0, rel=1e-3)
    assert peaks[2] / peaks[0] == pytest.approx(4.0, rel=1e-3)
    with pytest.raises(FrontEndError):
        front.vga.at(20)


def test_grids_must_agree(tmp_path):
    pads = {0: write_ac(tmp_path / "a.txt", FREQ, 0.5 + 0j),
            16: write_ac(tmp_path / "b.txt", FREQ * 1.01, 0.5 + 0j)}
    unity = write_ac(tmp_path / "unity.txt", FREQ, 1.0 + 0j)
    with pytest.raises(FrontEndError):
        frontend_model.FrontEnd.from_files(pads, {0: unity, 16: unity}, unity, unity)


def test_garbled_or_missing_files_fail(tmp_path):
    unity = write_ac(tmp_path / "unity.txt", FREQ, 1.0 + 0j)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency x x\n 1e6 0.5 nan\n 1e7 0.5 0\n")
    for pads in ({0: str(garbled)}, {0: str(tmp_path / "missing.txt")}):
        with pytest.raises((FrontEndError, ValueError)):
            frontend_model.FrontEnd.from_files(pads, {0: unity}, unity, unity)
    narrow = write_ac(tmp_path / "narrow.txt", FREQ[FREQ < 5e9], 1.0 + 0j)
    with pytest.raises(ValueError):
        frontend_model.FrontEnd.from_files({0: unity}, {0: unity}, narrow, unity)


def test_stored_front_end_round_trips(tmp_path):
    front = flat_front(tmp_path, gains={0: 1.0, 63: 3.0})
    again = frontend_model.FrontEnd(json.loads(json.dumps(front.data)))
    time, first = front.pulse(40, 100.0)
    _, second = again.pulse(40, 100.0)
    assert np.max(np.abs(first - second)) < 1e-12
    broken = json.loads(json.dumps(front.data))
    broken["vga"]["re"][0] = broken["vga"]["re"][0][:-1]
    with pytest.raises(FrontEndError):
        frontend_model.FrontEnd(broken)
    del broken["ctle"]
    with pytest.raises(FrontEndError):
        frontend_model.FrontEnd(broken)


def test_sampled_cursors_known_answer():
    time = np.arange(0, 2e-9, 1e-12)
    value = np.interp(time, [0, 1e-9, 1.08e-9, 1.16e-9, 2e-9], [0, 0, 1.0, 0.25, 0])
    cursors = frontend_model.sampled_cursors(time, value, 1.08e-9, pre=1, post=1)
    assert cursors == pytest.approx([0.0, 1.0, 0.25], abs=1e-9)
    with pytest.raises(FrontEndError):
        frontend_model.sampled_cursors(time, value, 1.9e-9, pre=1, post=2)


def test_chain_check_against_a_doubled_chain(tmp_path):
    front = flat_front(tmp_path)
    same = frontend_model.chain_pulse_error(front, 0, (FREQ, np.full(FREQ.size, 0.5 + 0j)), 100.0)
    assert same["model_chain_pulse_error_pct"] < 0.1
    double = frontend_model.chain_pulse_error(front, 0, (FREQ, np.full(FREQ.size, 1.0 + 0j)), 100.0)
    assert double["model_chain_pulse_error_pct"] == pytest.approx(50.0, rel=1e-3)
    assert double["model_chain_h0_mv"] == pytest.approx(2 * double["model_cascade_h0_mv"],
                                                         rel=1e-3)


def test_command_prints_pad_level_and_fails_on_garbage(tmp_path):
    environment = {"PYTHONPATH": str(ROOT / "model"), "PATH": "/usr/bin:/bin"}
    good = write_ac(tmp_path / "pads.txt", FREQ, pad_ratio(50.0) + 0j)
    print("running python3 -m sunward_rx.frontend_model pad-lf")
    done = subprocess.run([sys.executable, "-m", "sunward_rx.frontend_model", "pad-lf",
                           "--pads", good], capture_output=True, text=True, env=environment)
    assert done.returncode == 0
    assert float(done.stdout.split("=")[1]) == pytest.approx(frontend_model.pad_lf(0.5))
    bad = tmp_path / "bad.txt"
    bad.write_text("frequency pads pads\n1e6 garbage 0\n")
    done = subprocess.run([sys.executable, "-m", "sunward_rx.frontend_model", "pad-lf",
                           "--pads", str(bad)], capture_output=True, text=True, env=environment)
    assert done.returncode != 0 and "pad_lf" not in done.stdout


def test_check_against_a_lone_bit_of_the_model_itself(tmp_path):
    print("a lone bit made from the model's own pulse: same cursors, then a doubled one")
    from sunward_rx import modelbuild

    front = flat_front(tmp_path, gains={0: 1.0, 63: 4.0})
    detector = {"slope_mv_per_db": 10.0, "ripple_mv": 20.0}
    data = modelbuild.build("tt", np.linspace(-10, 11, 64), front, 200.0, {56.0: 0.0}, detector,
                            [100.0], 100.0, 2.0, 4.0, 0.0, 1.5, 40)
    path = tmp_path / "model.json"
    modelbuild.write(path, data)
    time, value = front.pulse(40, 100.0)
    environment = {"PYTHONPATH": str(ROOT / "model"), "PATH": "/usr/bin:/bin"}
    for scale, error in ((1.0, 0.0), (2.0, -50.0)):
        lone = tmp_path / f"lone{scale}.txt"
        start = 3e-9
        with open(lone, "w") as handle:
            handle.write("time even\n")
            for when in np.arange(0, 6e-9, 0.5e-12):
                level = np.interp(when - start + pulse.LAUNCH, time, value, left=0.0)
                handle.write(f"{when:.6e} {0.01 + 2 * scale * level:.9e}\n")
        done = subprocess.run([sys.executable, "-m", "sunward_rx.frontend_model", "check",
                               "--model", str(path), "--agc", "40", "--launch", "100",
                               "--lone-bit", str(lone), "--bit-start", str(start)],
                              capture_output=True, text=True, env=environment)
        assert done.returncode == 0, done.stderr
        figures = dict(line.split(" = ") for line in done.stdout.splitlines())
        assert float(figures["pulse_h0_error_pct"]) == pytest.approx(error, abs=0.2)
        assert float(figures["lone_h1_mv"]) == pytest.approx(scale * float(figures["model_h1_mv"]),
                                                             rel=0.01)
