# Corner model file tests

import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from sunward_rx import frontend_model, modelbuild
from sunward_rx.lanemodel import LaneModel, ModelError

ROOT = pathlib.Path(__file__).resolve().parents[1]
FREQ = np.logspace(6, 11, 101)
GAINS = np.linspace(-10.0, 11.0, 64)


def write_ac(path, gain):
    with open(path, "w") as out:
        out.write(" frequency x x\n")
        for point in FREQ:
            out.write(f" {point:.8e}  {gain:.8e}  0.0 \n")
    return str(path)


def front_files(tmp_path):
    """Matched pads and flat stages, the VGAs following GAINS at codes 0 and 63."""
    pads = {code: write_ac(tmp_path / f"pads{code}.txt", 0.5) for code in (0, 63)}
    vga = {code: write_ac(tmp_path / f"vga{code}.txt", 10 ** (GAINS[code] / 20)) for code in (0, 63)}
    unity = write_ac(tmp_path / "unity.txt", 1.0)
    return pads, vga, unity


def built(tmp_path, large=None):
    pads, vga, unity = front_files(tmp_path)
    front = frontend_model.FrontEnd.from_files(pads, vga, unity, unity)
    detector = {"slope_mv_per_db": 10.0, "ripple_mv": 20.0}
    return modelbuild.build("tt", GAINS, front, 200.0, large or {56.0: 0.0}, detector,
                           [100.0, 630.0], 100.0, 2.0, 4.0, 0.0, 1.5, 44)


def test_decision_table_known_answer():
    print("10 mV/dB, 20 mV of ripple, 0.5 dB a code: from 0 to 1 over two codes either side")
    errors, chances = modelbuild.decision_table(10.0, 20.0, 0.5)
    table = dict(zip(errors, chances))
    assert table[0.0] == pytest.approx(0.5)
    assert table[1.0] == pytest.approx(0.75)
    assert table[-1.0] == pytest.approx(0.25)
    assert table[2.0] == pytest.approx(1.0) and table[-2.0] == pytest.approx(0.0)
    assert np.all(np.diff(errors) > 0)
    halved = dict(zip(*modelbuild.decision_table(10.0, 10.0, 0.5)))
    assert halved[0.5] == pytest.approx(0.75)


def test_decision_table_without_ripple_is_a_step():
    errors, chances = modelbuild.decision_table(10.0, 0.0, 0.5)
    assert np.interp(-0.01, errors, chances) == 0.0
    assert np.interp(0.01, errors, chances) == 1.0
    for slope, ripple in ((0.0, 5.0), (-10.0, 5.0), (10.0, -1.0)):
        with pytest.raises(ModelError):
            modelbuild.decision_table(slope, ripple, 0.5)


def test_built_model_balances_and_samples_its_peak(tmp_path):
    print("balance code of 100 mVppd from the gain law, pulse taken there")
    data = built(tmp_path)
    model = LaneModel(data)
    need = 20 * np.log10(200.0 / (100.0 * model.pad_lf))
    assert model.balance_code(100.0) == pytest.approx(np.interp(need, GAINS, np.arange(64)))
    assert model.pulse_code == round(model.balance_code(100.0))
    front = frontend_model.FrontEnd(data["frontend"])
    time, value = front.pulse(model.pulse_code, 100.0)
    assert model.cursors[model.main] == pytest.approx(1e3 * value.max(), rel=1e-6)
    assert model.cursors[model.main + 1] < model.cursors[model.main]


def test_code_pulses_follow_the_gain_law(tmp_path):
    model = LaneModel(built(tmp_path))
    low, high = model.cursors_mv(0, 100.0), model.cursors_mv(63, 100.0)
    assert high[model.main] / low[model.main] == pytest.approx(10 ** (21 / 20), rel=1e-3)
    assert model.cursors_mv(30, 200.0)[model.main] == \
        pytest.approx(2 * model.cursors_mv(30, 100.0)[model.main])


def test_large_signal_moves_the_balance(tmp_path):
    plain = LaneModel(built(tmp_path))
    expanded = LaneModel(built(tmp_path, {56.0: 0.0, 200.0: 3.0}))
    launch = 200.0 / plain.pad_lf
    assert plain.balance_code(launch) - expanded.balance_code(launch) == \
        pytest.approx(3.0 / plain.mean_step_db, abs=0.01)


def test_measured_decisions_replace_one_launch(tmp_path):
    data = built(tmp_path)
    balance = LaneModel(data).balance_code(100.0)
    updated = modelbuild.replace_decision(data, 100.0, [42, 40, 41], [0.9, 0.1, 0.5])
    model = LaneModel(updated)
    assert [entry[0] for entry in model.decision] == [100.0, 630.0]
    _, errors, chances = model.decision[0]
    assert errors == pytest.approx(np.array([40, 41, 42]) - balance)
    assert list(chances) == [0.1, 0.5, 0.9]
    assert model.p_too_large(41, 100.0) == pytest.approx(0.5, abs=1e-9)
    assert updated["decision"][1] == data["decision"][1]
    with pytest.raises(ModelError):
        modelbuild.replace_decision(data, 100.0, [40, 41], [0.1])
    with pytest.raises(ModelError):
        modelbuild.replace_decision(data, 100.0, [40, 41], [0.1, 1.5])


def test_pairs_fail_when_garbled():
    assert modelbuild.read_pairs(["56=0", "559.1=7.09"]) == {56.0: 0.0, 559.1: 7.09}
    assert frontend_model.code_files(["0=a.txt", "16=b.txt"]) == {0: "a.txt", 16: "b.txt"}
    for words in (["56"], ["56=x"], ["=1"]):
        with pytest.raises(ModelError):
            modelbuild.read_pairs(words)
    for words in (["a=b.txt"], ["0="], ["0=a", "0=b"]):
        with pytest.raises(frontend_model.FrontEndError):
            frontend_model.code_files(words)


def run(*args):
    print("running python3 -m sunward_rx.modelbuild", " ".join(args[:1]))
    environment = {"PYTHONPATH": str(ROOT / "model"), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "sunward_rx.modelbuild", *args],
                          capture_output=True, text=True, env=environment)


def write_arguments(tmp_path, gain_table):
    pads, vga, unity = front_files(tmp_path)
    return ["write", "--corner", "tt", "--out", str(tmp_path / "model.json"),
            "--gain-table", gain_table,
            "--pads", *[f"{code}={path}" for code, path in pads.items()],
            "--vga", *[f"{code}={path}" for code, path in vga.items()],
            "--ctle", unity, "--summer", unity, "--target-mvppd", "200",
            "--large-signal", "56=0", "560=7", "--pdet-slope-mv-per-db", "10",
            "--pdet-ripple-mv", "20", "--launch", "100", "630", "--pulse-launch", "100",
            "--tap-lsb-mv", "2", "--trim-lsb-mv", "0.95", "--level-lsb-mv", "4",
            "--level-zero-mv", "0", "--noise-mv-rms", "1.5", "--noise-code", "44"]


def test_write_and_decision_commands(tmp_path):
    table = tmp_path / "gain.txt"
    table.write_text("".join(f"{code} {gain}\n" for code, gain in enumerate(GAINS)))
    done = run(*write_arguments(tmp_path, str(table)))
    assert done.returncode == 0, done.stderr
    assert "model_h0_mv = " in done.stdout
    model = LaneModel.load(tmp_path / "model.json")
    assert model.large_signal_db(630.0 * model.pad_lf) == pytest.approx(7.0)
    assert model.trim_lsb_mv == pytest.approx(0.95)
    done = run("decision", "--model", str(tmp_path / "model.json"), "--launch", "630",
               "--codes", "3,4", "--p-too-large", "0.2,0.7")
    assert done.returncode == 0, done.stderr
    assert json.loads((tmp_path / "model.json").read_text())["decision"][1]["p_too_large"] == [0.2, 0.7]
    done = run("balance", "--model", str(tmp_path / "model.json"), "--launch", "100")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("=")[1]) == pytest.approx(model.balance_code(100.0), abs=1e-4)
    done = run("decision", "--model", str(tmp_path / "model.json"), "--launch", "630",
               "--codes", "3,x", "--p-too-large", "0.2,0.7")
    assert done.returncode != 0


def test_write_fails_on_a_short_gain_table(tmp_path):
    table = tmp_path / "gain.txt"
    table.write_text("".join(f"{code} {gain}\n" for code, gain in enumerate(GAINS[:63])))
    done = run(*write_arguments(tmp_path, str(table)))
    assert done.returncode != 0
    assert not (tmp_path / "model.json").exists()


def test_code_pulses_must_fit_the_model(tmp_path):
    data = built(tmp_path)
    short = json.loads(json.dumps(data))
    short["pulse_codes"]["cursors_mv"] = short["pulse_codes"]["cursors_mv"][:63]
    moved = json.loads(json.dumps(data))
    moved["pulse_codes"]["main"] = 0
    garbled = json.loads(json.dumps(data))
    garbled["pulse_codes"]["cursors_mv"][5][2] = "x"
    for broken in (short, moved, garbled):
        with pytest.raises(ModelError):
            LaneModel(broken)
    example = LaneModel.load(ROOT / "tests" / "cases" / "lane_model_example.json")
    assert example.cursors_mv(51, 100.0) == pytest.approx(example.cursors)


def with_expansion(tmp_path, kernels, code=5):
    pads, vga, unity = front_files(tmp_path)
    front = frontend_model.FrontEnd.from_files(pads, vga, unity, unity)
    detector = {"slope_mv_per_db": 10.0, "ripple_mv": 20.0}
    expansion = {"code": code, "step_ps": 5.0, "lead": 2, "kernels_mv": kernels}
    return modelbuild.build("tt", GAINS, front, 200.0, {56.0: 0.0, 500.0: 4.0}, detector,
                           [100.0, 630.0], 100.0, 2.0, 4.0, 0.0, 1.5, 44,
                           expansion=expansion)


def test_expansion_adds_its_branch_ahead_of_the_limit(tmp_path):
    print("a cubic branch on the pads' level adds launch cubed, the cursors stay linear")
    data = with_expansion(tmp_path, {"3": [0.0, 0.0, 1000.0, 0.0]})
    model = LaneModel(data)
    assert np.allclose(model.cursors_mv(5, 630.0), model.code_cursors[5] * 6.3)
    assert model.excess_db(630.0) == 0.0
    assert model.balance_code(630.0) < LaneModel(built(tmp_path)).balance_code(630.0)
    pads = np.asarray(data["expansion"]["fits"][0]["pads_v"])
    symbols = np.ones(200)
    level = pads[:, 2].sum() * 630.0
    assert model.expanded_mv(symbols, 630.0, 5)[100] == pytest.approx(1000.0 * level ** 3)
    assert model.expanded_mv(symbols, 315.0, 5)[100] == pytest.approx(1000.0 * level ** 3 / 8)


def test_expansion_pads_follow_the_pulse_at_its_code(tmp_path):
    data = with_expansion(tmp_path, {"3": [0.0] * 4})
    front = frontend_model.FrontEnd(data["frontend"])
    time, value = front.pulse(5, 1.0)
    from sunward_rx import pulse
    pads_time, pads = pulse.through(front.pads_from_source(5), amplitude=1e-3)
    sample = pulse.LAUNCH + data["pulse_codes"]["sample_ps"][5] * 1e-12
    row = np.asarray(data["expansion"]["fits"][0]["pads_v"])[model_main(data)]
    assert row[2] == pytest.approx(np.interp(sample, pads_time, pads))
    assert row[0] == pytest.approx(np.interp(sample + 10e-12, pads_time, pads))


def model_main(data):
    return int(data["pulse"]["main"])


def test_expansion_pattern_eye_takes_the_tap(tmp_path):
    model = LaneModel(with_expansion(tmp_path, {"3": [0.0] * 4}))
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0])
    plain = model.pattern_eye_mv(bits, 30, 100.0, 0)
    h1 = model.cursors_mv(30, 100.0)[model.main + 1]
    tap = int(round(h1 / model.tap_lsb_mv))
    assert model.pattern_eye_mv(bits, 30, 100.0, tap) > plain


def test_garbled_expansion_fails(tmp_path):
    data = with_expansion(tmp_path, {"3": [0.0] * 4})
    entry = data["expansion"]["fits"][0]
    for bad in (dict(entry, code=64), dict(entry, kernels_mv={}), dict(entry, kernels_mv={"1": [0.0] * 4}),
                dict(entry, kernels_mv={"3": [0.0] * 3}), dict(entry, pads_v=[[0.0] * 4])):
        with pytest.raises(ModelError):
            LaneModel(dict(data, expansion=bad))
    with pytest.raises(ModelError):
        LaneModel(dict({key: value for key, value in data.items() if key != "pulse_codes"},
                       expansion=entry))


def test_expansion_fits_interpolate_on_the_law(tmp_path):
    print("two fits share a code between theirs by the law's gain, and each holds beyond")
    pads, vga, unity = front_files(tmp_path)
    front = frontend_model.FrontEnd.from_files(pads, vga, unity, unity)
    detector = {"slope_mv_per_db": 10.0, "ripple_mv": 20.0}
    fits = [{"code": code, "step_ps": 5.0, "lead": 2, "kernels_mv": {"3": [0.0, 0.0, weight, 0.0]}}
            for code, weight in ((0, 1000.0), (8, 3000.0))]
    data = modelbuild.build("tt", GAINS, front, 200.0, {56.0: 0.0, 500.0: 4.0}, detector,
                            [100.0, 630.0], 100.0, 2.0, 4.0, 0.0, 1.5, 44, expansion=fits)
    model = LaneModel(data)
    symbols = np.ones(200)
    low, high = (model.expanded_mv(symbols, 630.0, code)[100] for code in (0, 8))
    assert model.expanded_mv(symbols, 630.0, 40)[100] == pytest.approx(high)
    gain = 10 ** (np.asarray(GAINS)[[0, 4, 8]] / 20)
    share = (gain[1] - gain[0]) / (gain[2] - gain[0])
    assert model.expanded_mv(symbols, 630.0, 4)[100] == pytest.approx(low + share * (high - low))
    with pytest.raises(ModelError):
        LaneModel(dict(data, expansion={"fits": data["expansion"]["fits"][:1] * 2}))


def test_expansion_shortfall_goes_on_the_cursors(tmp_path):
    print("with no branch, the cursors take each row's whole excess, interpolated on the pads")
    data = with_expansion(tmp_path, {"3": [0.0] * 4})
    plain = LaneModel(data)
    data["expansion"]["level_codes"] = [[56.0, 40], [500.0, 10]]
    model = LaneModel(data)
    assert model.expansion["shortfall"][:, 1] == pytest.approx([0.0, 4.0])
    launch = 500.0 / model.pad_lf
    assert np.allclose(model.cursors_mv(5, launch), plain.cursors_mv(5, launch) * 10 ** 0.2)
    assert model.shortfall_db(56.0 / model.pad_lf) == pytest.approx(0.0)


def test_expansion_shortfall_less_the_branches_own_excess(tmp_path):
    print("a cubic branch takes its own share of the row's excess")
    data = with_expansion(tmp_path, {"3": [0.0, 0.0, 1000.0, 0.0]})
    data["expansion"]["level_codes"] = [[56.0, 40], [500.0, 10]]
    model = LaneModel(data)
    assert model.expansion["shortfall"][1, 1] < 4.0
    for bad in ([[56.0, 40]], [[56.0, 40], [400.0, 10]], [[56.0, 40], [500.0, 64]]):
        with pytest.raises(ModelError):
            LaneModel(dict(data, expansion=dict(data["expansion"], level_codes=bad)))


def test_trim_step_is_optional(tmp_path):
    print("the trim step is kept when given and None when the key is absent")
    data = built(tmp_path)
    assert "trim_lsb_mv" not in data
    assert LaneModel(data).trim_lsb_mv is None
    data["trim_lsb_mv"] = 0.95
    assert LaneModel(data).trim_lsb_mv == pytest.approx(0.95)
    for corner in ("tt", "ss", "ff"):
        committed = LaneModel.load(ROOT / "tests" / "cases" / f"lane_model_{corner}.json")
        assert committed.trim_lsb_mv is None


@pytest.mark.parametrize("value", ["x", None, 0.0, -0.95, float("nan")])
def test_garbled_trim_step_fails(tmp_path, value):
    print(f"trim step {value!r} must fail")
    data = built(tmp_path)
    data["trim_lsb_mv"] = value
    with pytest.raises(ModelError):
        LaneModel(data)


def test_build_writes_the_trim_step(tmp_path):
    pads, vga, unity = front_files(tmp_path)
    front = frontend_model.FrontEnd.from_files(pads, vga, unity, unity)
    detector = {"slope_mv_per_db": 10.0, "ripple_mv": 20.0}
    data = modelbuild.build("tt", GAINS, front, 200.0, {56.0: 0.0}, detector, [100.0], 100.0,
                            2.0, 4.0, 0.0, 1.5, 44, trim_lsb_mv=0.95)
    assert data["trim_lsb_mv"] == pytest.approx(0.95)
    assert LaneModel(data).trim_lsb_mv == pytest.approx(0.95)
