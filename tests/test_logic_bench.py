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


def quiet_model(level_code_mv=None):
    data = json.loads(EXAMPLE.read_text())
    data["noise_mv_rms"] = 0.0
    if level_code_mv is not None:
        data["level_zero_mv"] = level_code_mv
        data["level_lsb_mv"] = 1e-3
    return LaneModel(data)


def bytes_from(plant, count, codes=(51, 20, 0)):
    out = [plant.next_byte(lambda: codes) for _ in range(count)]
    bits = np.array([[byte >> k & 1 for k in range(8)] for byte, _ in out]).ravel()
    return bits, np.array([error for _, error in out])


def test_plant_sends_prbs7_earliest_bit_first():
    bits, _ = bytes_from(LanePlant(quiet_model(), 100.0, 1), 40)
    assert np.array_equal(bits, prbs.prbs7(320))


def test_plant_err_belongs_to_the_next_bytes_first_bit():
    # a level at 0 mV makes the error slicer a copy of the data slicer
    bits, errors = bytes_from(LanePlant(quiet_model(0.0), 100.0, 1), 40)
    assert np.array_equal(errors[:-1], bits[8::8])
    assert not np.array_equal(errors[:-1], bits[0:-8:8])
    _, errors = bytes_from(LanePlant(quiet_model(1e4), 100.0, 1), 40)
    assert not errors.any()


def test_plant_reads_codes_once_a_chunk_and_scales_with_them():
    calls = []
    plant = LanePlant(quiet_model(), 100.0, 1)
    for _ in range(32):
        plant.next_byte(lambda: calls.append(1) or (51, 20, 0))
    assert len(calls) == 32 * 8 // 64 + 1
    low, high = LanePlant(quiet_model(), 100.0, 1), LanePlant(quiet_model(), 100.0, 1)
    low.next_byte(lambda: (20, 0, 0))
    high.next_byte(lambda: (40, 0, 0))
    ratio = np.abs(high.samples).mean() / np.abs(low.samples).mean()
    gain = low.model.gain_db
    assert ratio == pytest.approx(10 ** ((gain[40] - gain[20]) / 20), rel=1e-9)
    assert ratio > 2


def test_plant_stuck_data_and_detector():
    bits, _ = bytes_from(LanePlant(quiet_model(), 100.0, 1, stuck=0), 10)
    assert not bits.any()
    assert LanePlant(quiet_model(), 10.0, 1).decide(63) == 0
    assert LanePlant(quiet_model(), 630.0, 1).decide(63) == 1
    with pytest.raises(ValueError):
        LanePlant(quiet_model(), 0.0, 1)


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
    assert summary["cases"] == 10
    assert summary["reset_unknown_outputs"] == 2


def test_summary_counts_a_missing_or_garbled_case(tmp_path):
    every_case(tmp_path)
    (tmp_path / "case_f_launch_10.json").unlink()
    (tmp_path / "case_g_stuck_zero.json").write_text("{not json")
    write_case(tmp_path, "b_train_630")
    (tmp_path / "case_b_train_630.json").write_text(
        (tmp_path / "case_b_train_630.json").read_text().replace("b_train_630", "a_train_100"))
    summary = harness.summarise(tmp_path)
    assert summary["failures"] == 3 and summary["cases"] == 7
    assert sorted(summary["missing"]) == ["b_train_630", "f_launch_10", "g_stuck_zero"]
    (tmp_path / "case_reset.json").unlink()
    assert harness.summarise(tmp_path)["reset_unknown_outputs"] == harness.OUTPUT_BITS


def test_summary_of_an_empty_folder_fails_every_case(tmp_path):
    summary = harness.summarise(tmp_path)
    assert summary["cases"] == 0 and summary["failures"] == 10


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


def test_rtl_form():
    sources = harness.sources()
    assert {path.stem for path in sources} >= {"rx_deser", "agc_integrator", "lms_tap",
                                               "prbs7_check", "train_seq", "rx_regs", "rx_logic"}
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
