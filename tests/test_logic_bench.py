import importlib.util
import json
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from sunward_rx import prbs
from sunward_rx.lanemodel import LaneModel

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import logic_harness as harness  # noqa: E402
from lane_plant import LanePlant  # noqa: E402

# Load the training runner under its own name, since "train" is a common one
_spec = importlib.util.spec_from_file_location("logic_train",
                                               ROOT / "benches" / "logic" / "train.py")
train = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(train)

EXAMPLE = ROOT / "tests" / "cases" / "lane_model_example.json"
CASE_COUNT = sum(len(names) for _, names in harness.TESTS)
STEP = 0.95


def quiet_model(level_code_mv=None):
    data = json.loads(EXAMPLE.read_text())
    data["noise_mv_rms"] = 0.0
    if level_code_mv is not None:
        data["level_zero_mv"] = level_code_mv
        data["level_lsb_mv"] = 1e-3
    return LaneModel(data)


def live(model, launch, seed, **options):
    return LanePlant(model, launch, seed, trim_step_mv=STEP, transmitting=True, **options)


def bytes_from(plant, count, codes=(51, 20, 0)):
    out = [plant.next_byte(lambda: codes) for _ in range(count)]
    bits = np.array([[byte >> k & 1 for k in range(8)] for byte, _ in out]).ravel()
    return bits, np.array([error for _, error in out])


def test_plant_sends_prbs7_earliest_bit_first():
    bits, _ = bytes_from(live(quiet_model(), 100.0, 1), 40)
    assert np.array_equal(bits, prbs.prbs7(320))


def test_plant_err_belongs_to_the_next_bytes_first_bit():
    # a level at 0 mV makes the error slicer a copy of the data slicer
    bits, errors = bytes_from(live(quiet_model(0.0), 100.0, 1), 40)
    assert np.array_equal(errors[:-1], bits[8::8])
    assert not np.array_equal(errors[:-1], bits[0:-8:8])
    _, errors = bytes_from(live(quiet_model(1e4), 100.0, 1), 40)
    assert not errors.any()


def test_plant_reads_codes_once_a_chunk_and_scales_with_them():
    calls = []
    plant = live(quiet_model(), 100.0, 1)
    for _ in range(32):
        plant.next_byte(lambda: calls.append(1) or (51, 20, 0))
    assert len(calls) == 32 * 8 // 64 + 1
    low, high = live(quiet_model(), 100.0, 1), live(quiet_model(), 100.0, 1)
    low.next_byte(lambda: (20, 0, 0))
    high.next_byte(lambda: (40, 0, 0))
    ratio = np.abs(high.samples).mean() / np.abs(low.samples).mean()
    gain = low.model.gain_db
    assert ratio == pytest.approx(10 ** ((gain[40] - gain[20]) / 20), rel=1e-9)
    assert ratio > 2


def test_plant_stuck_data_and_detector():
    bits, _ = bytes_from(live(quiet_model(), 100.0, 1, stuck=0), 10)
    assert not bits.any()
    assert live(quiet_model(), 10.0, 1).decide(63) == 0
    assert live(quiet_model(), 630.0, 1).decide(63) == 1
    with pytest.raises(ValueError):
        live(quiet_model(), 0.0, 1)


def quiet_plant(offsets, noise_mv=0.0):
    plant = LanePlant(quiet_model(), 630.0, 1, trim_step_mv=STEP, offsets_mv=offsets)
    plant.quiet_noise_mv = noise_mv
    return plant


def phase_ones(plant, codes, count=32):
    bits, _ = bytes_from(plant, count, codes)
    return bits[0::2].mean(), bits[1::2].mean()


def test_plant_starts_quiet_and_the_detector_hears_nothing():
    plant = quiet_plant((0.0, 0.0))
    assert not plant.transmitting
    assert plant.decide(63) == 0
    plant.transmitting = True
    assert plant.decide(63) == 1


def test_quiet_plant_puts_each_phase_on_its_own_offset():
    # 3.1 mV high on the even phase, 2.2 mV low on the odd one
    assert phase_ones(quiet_plant((3.1, -2.2)), (32, 0, 16)) == (1.0, 0.0)
    assert phase_ones(quiet_plant((-2.2, 3.1)), (32, 0, 16)) == (0.0, 1.0)


def test_positive_trim_raises_the_summer_output_by_the_step():
    # -3.1 mV needs +3.26 codes: 3 codes leave it below zero, 4 above
    offsets = (-3.1, -3.1)
    assert phase_ones(quiet_plant(offsets), (32, 0, 16, 3, 4)) == (0.0, 1.0)
    assert phase_ones(quiet_plant(offsets), (32, 0, 16, 4, 3)) == (1.0, 0.0)
    # a negative code lowers it
    assert phase_ones(quiet_plant((3.1, 3.1)), (32, 0, 16, 32 | 4, 32 | 3)) == (0.0, 1.0)
    plant = quiet_plant((0.0, 0.0))
    plant.next_byte(lambda: (32, 0, 16, 5, 32 | 2))
    assert plant.samples[0] == pytest.approx(5 * STEP) and plant.samples[1] == pytest.approx(-2 * STEP)


def test_quiet_plant_feeds_the_tap_from_the_other_phases_last_decision():
    # a tap of 2 steps against 1 mV of offset makes the phases alternate
    model = quiet_model()
    plant = quiet_plant((1.0, 1.0))
    bits, _ = bytes_from(plant, 8, (32, 2, 16))
    assert 2 * model.tap_lsb_mv > 1.0
    assert np.array_equal(bits[1:], 1 - bits[:-1])
    assert phase_ones(quiet_plant((1.0, 1.0)), (32, 0, 16)) == (1.0, 1.0)


def test_quiet_plant_noise_is_the_models_and_seeded():
    first, second = quiet_plant((0.0, 0.0), 1.5), quiet_plant((0.0, 0.0), 1.5)
    bytes_from(first, 64, (32, 0, 16))
    bytes_from(second, 64, (32, 0, 16))
    assert np.array_equal(first.samples, second.samples)
    assert np.std(first.samples) == pytest.approx(1.5, rel=0.1)
    assert quiet_model().noise_mv == 0.0 and LanePlant(
        LaneModel(json.loads(EXAMPLE.read_text())), 100.0, 1, trim_step_mv=STEP).quiet_noise_mv == 1.5


def test_plant_needs_a_trim_step():
    for step in (None, 0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            LanePlant(quiet_model(), 100.0, 1, trim_step_mv=step)


def write_case(directory, name, passed=(True,), unknown=0):
    checks = [{"name": f"check {k}", "passed": value, "detail": ""}
              for k, value in enumerate(passed)]
    data = {"case": name, "checks": checks, "figures": {"time_us": 1.5},
            "unknown_outputs": unknown}
    (directory / f"case_{name}.json").write_text(json.dumps(data))


def every_case(directory):
    for _, names in harness.TESTS:
        for name in names:
            write_case(directory, name)


def test_summary_counts_failed_checks_and_unknown_bits(tmp_path):
    every_case(tmp_path)
    write_case(tmp_path, "a_train_100", passed=(True, False, False), unknown=2)
    summary = harness.summarise(tmp_path)
    assert summary["failures"] == 2
    assert summary["cases"] == CASE_COUNT
    assert summary["reset_unknown_outputs"] == 2


def test_summary_counts_a_missing_or_garbled_case(tmp_path):
    every_case(tmp_path)
    (tmp_path / "case_f_launch_10.json").unlink()
    (tmp_path / "case_g_stuck_zero.json").write_text("{not json")
    write_case(tmp_path, "b_train_630")
    (tmp_path / "case_b_train_630.json").write_text(
        (tmp_path / "case_b_train_630.json").read_text().replace("b_train_630", "a_train_100"))
    summary = harness.summarise(tmp_path)
    assert summary["failures"] == 3 and summary["cases"] == CASE_COUNT - 3
    assert sorted(summary["missing"]) == ["b_train_630", "f_launch_10", "g_stuck_zero"]
    (tmp_path / "case_reset.json").unlink()
    assert harness.summarise(tmp_path)["reset_unknown_outputs"] == harness.OUTPUT_BITS


def test_summary_of_an_empty_folder_fails_every_case(tmp_path):
    summary = harness.summarise(tmp_path)
    assert summary["cases"] == 0 and summary["failures"] == CASE_COUNT


def every_seed(directory, corners, seeds):
    for corner in corners:
        for seed in seeds:
            folder = harness.seed_folder(directory, corner, seed)
            folder.mkdir(parents=True)
            for _, names in harness.SEED_TESTS:
                for name in names:
                    write_case(folder, name)


def test_seed_summary_lists_misses_apart_from_failures(tmp_path):
    corners, seeds = ("tt", "ff"), (1, 2, 3)
    every_seed(tmp_path, corners, seeds)
    write_case(harness.seed_folder(tmp_path, "ff", 2), "a_train_100", passed=(True, False))
    summary = harness.summarise_seeds(tmp_path, corners, seeds)
    per_run = sum(len(names) for _, names in harness.SEED_TESTS)
    assert summary["cases"] == len(corners) * len(seeds) * per_run
    assert summary["failures"] == 0
    assert [(miss["corner"], miss["seed"], miss["case"]) for miss in summary["misses"]] == \
        [("ff", 2, "a_train_100")]
    assert [check["name"] for check in summary["misses"][0]["checks"]] == ["check 1"]


def test_seed_summary_fails_a_missing_or_garbled_case(tmp_path):
    corners, seeds = ("tt", "ss"), (1, 2)
    every_seed(tmp_path, corners, seeds)
    (harness.seed_folder(tmp_path, "ss", 1) / "case_b_train_630.json").unlink()
    (harness.seed_folder(tmp_path, "tt", 2) / "case_c_step_up.json").write_text("{not json")
    summary = harness.summarise_seeds(tmp_path, corners, seeds)
    assert summary["failures"] == 2 and not summary["misses"]
    assert sorted(summary["missing"]) == [("ss", 1, "b_train_630"), ("tt", 2, "c_step_up")]
    empty = harness.summarise_seeds(tmp_path / "absent", corners, seeds)
    assert empty["cases"] == 0 and empty["failures"] == summary["cases"] + 2


def test_read_model_refuses_a_missing_garbled_or_other_corners_model(tmp_path):
    assert harness.read_model(EXAMPLE, "tt").corner == "tt"
    with pytest.raises(harness.HarnessError):
        harness.read_model(EXAMPLE, "ff")
    with pytest.raises(harness.HarnessError):
        harness.read_model(tmp_path / "absent.json", "tt")
    data = json.loads(EXAMPLE.read_text())
    del data["gain_db"]
    (tmp_path / "garbled.json").write_text(json.dumps(data))
    with pytest.raises(harness.HarnessError):
        harness.read_model(tmp_path / "garbled.json")


@pytest.mark.parametrize("corner", harness.CORNERS)
def test_corner_models_come_from_a_blocks_run(corner):
    model = harness.read_model(harness.corner_model(corner), corner)
    assert f"blocks --corner {corner}" in model.source
    assert re.search(r"\bcommit [0-9a-f]{7,40}\b", model.source), model.source


def test_training_figures_must_be_complete(tmp_path):
    path = tmp_path / "train.json"
    figures = {name: 1 for name in train.FIGURES}
    path.write_text(json.dumps(figures))
    assert train.read_training(path)["train_state"] == 1
    for broken in ({**figures, "train_state": 2}, {k: v for k, v in figures.items()
                                                   if k != "agc_code"}):
        path.write_text(json.dumps(broken))
        with pytest.raises(harness.HarnessError):
            train.read_training(path)
    with pytest.raises(harness.HarnessError):
        train.read_training(tmp_path / "missing.json")


def test_trim_step_comes_from_the_model():
    data = json.loads(EXAMPLE.read_text())
    with pytest.raises(harness.HarnessError, match="trim_lsb_mv"):
        train.trim_step_mv(LaneModel(data), "example")
    model = LaneModel(data)
    model.trim_lsb_mv = 0.87
    assert train.trim_step_mv(model, "example") == 0.87
    model.trim_lsb_mv = 0.0
    with pytest.raises(harness.HarnessError):
        train.trim_step_mv(model, "example")


def test_status_words_decode_in_both_directions():
    logic_tb = pytest.importorskip("logic_tb")
    status = logic_tb.decode_status(8 | 1 << 5 | 2 << 6 | 1 << 9 | 1 << 15)
    assert (status["state"], status["fail"], status["done"]) == (8, 1, 0)
    assert (status["fail_step"], status["fail_reason"], status["prbs_seeded"]) == (2, 1, 1)
    status = logic_tb.decode_status(7 | 1 << 4 | 5 << 6 | 5 << 9 | 1 << 13)
    assert (status["state"], status["done"], status["fail_step"]) == (7, 1, 5)
    assert (status["fail_reason"], status["agc_floor"], status["agc_locked"]) == (5, 1, 0)
    trim = logic_tb.decode_trim_status(0x2A05 | 1 << 6 | 1 << 15)
    assert trim == {"trim_even": 5, "railed_even": 1, "trim_odd": 42, "railed_odd": 0, "done": 1}
    assert [logic_tb.sign_magnitude(value) for value in (0, 5, -5, 31, -31)] == [0, 5, 37, 31, 63]
    with pytest.raises(ValueError):
        logic_tb.sign_magnitude(32)


def test_rtl_form():
    sources = harness.sources()
    assert {path.stem for path in sources} >= {"rx_deser", "agc_integrator", "lms_tap",
                                               "prbs7_check", "offset_cal", "train_seq", "rx_regs",
                                               "rx_logic"}
    for path in sources:
        text = path.read_text()
        assert len(re.findall(r"^module ", text, re.M)) == 1, path.name
        assert not re.search(r"\binitial\b", text), path.name
        for header in re.findall(r"always_ff\s*@\(([^)]*)\)", text):
            assert re.search(r"or negedge rst\w*_n", header), (path.name, header)


def test_rtl_compiles_in_icarus(tmp_path):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "rx_logic.vvp"),
                             "-s", "rx_logic"] + [str(path) for path in harness.sources()],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
