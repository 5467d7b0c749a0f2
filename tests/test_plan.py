import numpy as np
import pytest

from rxmeasure import plan
from rxmeasure.plan import PlanError


UI = 80e-12


def lone_bit_run(path, response, bit_start=3e-9, base=0.12, step=0.5e-12, stop=6e-9):
    """A summer waveform: a settled level plus twice the response to one bit."""
    time = np.arange(0, stop, step)
    wave = base + 2 * response(time - bit_start)
    with open(path, "w") as handle:
        handle.write("time even\n")
        for when, value in zip(time, wave):
            handle.write(f"{when:.9e} {value:.9e}\n")


def rc_pulse(tau, amplitude, delay=0.0):
    """A UI-long rectangle through a first-order low-pass."""
    def response(time):
        t = time - delay
        rise = np.where(t > 0, 1 - np.exp(-np.clip(t, 0, None) / tau), 0.0)
        after = np.where(t > UI, 1 - np.exp(-np.clip(t - UI, 0, None) / tau), 0.0)
        return amplitude * (rise - after)
    return response


def test_agc_code_nearest_and_ties():
    gains = np.linspace(-10, 11, 64)
    assert plan.agc_code(gains, 7.1) == int(np.argmin(np.abs(gains - 7.1)))
    assert plan.agc_code(gains, -30) == 0
    assert plan.agc_code(gains, 30) == 63
    assert plan.agc_code([0.0, 1.0, 1.0], 1.0) == 1


def test_gain_table_needs_all_codes(tmp_path):
    path = tmp_path / "gain.txt"
    np.savetxt(path, np.column_stack([np.arange(64), np.linspace(-10, 11, 64)]))
    assert plan.read_gain_table(path)[63] == pytest.approx(11)
    np.savetxt(path, np.column_stack([np.arange(63), np.linspace(-10, 11, 63)]))
    with pytest.raises(PlanError):
        plan.read_gain_table(path)
    path.write_text("0 1\n1 garbage\n")
    with pytest.raises(PlanError):
        plan.read_gain_table(path)


def test_cursors_of_first_order_low_pass(tmp_path):
    tau = 40e-12
    path = tmp_path / "pulse.txt"
    lone_bit_run(path, rc_pulse(tau, 0.1))
    found = plan.lone_bit_cursors(path, 3e-9, UI)
    decay = np.exp(-UI / tau)
    assert found["h0"] == pytest.approx(0.1 * (1 - decay), rel=0.01)
    assert found["h1"] == pytest.approx(0.1 * (1 - decay) * decay, rel=0.02)
    assert found["flight"] == pytest.approx(UI, abs=1e-12)
    assert abs(found["hm1"]) < 1e-6


def test_cursors_scale_delay_and_sign(tmp_path):
    path = tmp_path / "pulse.txt"
    lone_bit_run(path, rc_pulse(20e-12, 0.2, delay=1.8e-9), base=-0.3)
    found = plan.lone_bit_cursors(path, 3e-9, UI)
    assert found["flight"] == pytest.approx(1.8e-9 + UI, abs=1e-12)
    assert found["h0"] == pytest.approx(0.2 * (1 - np.exp(-4)), rel=0.01)
    lone_bit_run(path, rc_pulse(20e-12, -0.2, delay=1.8e-9))
    with pytest.raises(PlanError):
        plan.lone_bit_cursors(path, 3e-9, UI)


def test_cursors_refuse_bad_files(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text("time even\n1e-9 1\n")
    with pytest.raises(PlanError):
        plan.lone_bit_cursors(path, 3e-9, UI)
    with pytest.raises(PlanError):
        plan.lone_bit_cursors(tmp_path / "missing.txt", 3e-9, UI)
    lone_bit_run(path, rc_pulse(20e-12, 0.2), bit_start=3e-9, stop=3.1e-9)
    with pytest.raises(PlanError):
        plan.lone_bit_cursors(path, 3e-9, UI)


def test_tap_code_sign_and_limits():
    assert plan.tap_code(10.0, 2.0) == 5
    assert plan.tap_code(-10.0, 2.0) == 5 | 32
    assert plan.tap_code(100.0, 2.0) == 31
    assert plan.tap_code(0.4, 2.0) == 0
    with pytest.raises(PlanError):
        plan.tap_code(10.0, 0.0)


def test_level_code():
    assert plan.level_code(35.0, 3.2) == 11
    assert plan.level_code(70.0, 3.2) == 22
    assert plan.level_code(500.0, 3.2) == 31
    assert plan.level_code(-5.0, 3.2) == 0


def test_clock_delay_puts_edge_on_peak():
    delay = plan.clock_delay(950e-12, 2e-9, 30e-12, 15e-12, 160e-12)
    edge = delay + 7.5e-12 + 30e-12
    assert 0 <= delay < 160e-12
    assert ((2e-9 + 950e-12 - edge) / 160e-12) == pytest.approx(
        round((2e-9 + 950e-12 - edge) / 160e-12), abs=1e-9)
