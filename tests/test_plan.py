import numpy as np
import pytest

from sunward_rx import plan
from sunward_rx.plan import PlanError


UI = 80e-12


def write_ac(path, freq, response):
    with open(path, "w") as handle:
        handle.write("frequency even even\n")
        for f, value in zip(freq, response):
            handle.write(f"{f:.9e} {value.real:.9e} {value.imag:.9e}\n")


def low_pass(freq, tau):
    return 1.0 / (1.0 + 2j * np.pi * freq * tau)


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
    freq = np.logspace(7, np.log10(200e9), 2000)
    path = tmp_path / "ac.txt"
    write_ac(path, freq, low_pass(freq, tau))
    found = plan.chain_cursors(path, 0.1, UI, 0.5e-12)
    decay = np.exp(-UI / tau)
    assert found["h0"] == pytest.approx(0.1 * (1 - decay), rel=0.02)
    assert found["h1"] == pytest.approx(0.1 * (1 - decay) * decay, rel=0.03)
    assert found["flight"] == pytest.approx(UI, abs=2e-12)
    assert abs(found["hm1"]) < 1e-3


def test_cursors_scale_and_delay(tmp_path):
    freq = np.logspace(7, np.log10(200e9), 2000)
    path = tmp_path / "ac.txt"
    write_ac(path, freq, 2 * low_pass(freq, 20e-12) * np.exp(-2j * np.pi * freq * 300e-12))
    found = plan.chain_cursors(path, 0.1, UI, 0.5e-12)
    assert found["flight"] == pytest.approx(300e-12 + UI, abs=2e-12)
    assert found["h0"] == pytest.approx(0.2 * (1 - np.exp(-4)), rel=0.02)


def test_cursors_refuse_bad_files(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency even even\n1e9 1 0\n")
    with pytest.raises(PlanError):
        plan.chain_cursors(path, 0.1, UI, 20e-12)
    with pytest.raises(PlanError):
        plan.chain_cursors(tmp_path / "missing.txt", 0.1, UI, 20e-12)
    freq = np.logspace(7, 9, 50)
    write_ac(path, freq, low_pass(freq, 10e-12))
    with pytest.raises(PlanError):
        plan.chain_cursors(path, 0.1, UI, 20e-12)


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
