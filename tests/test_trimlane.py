import json
import pathlib

import pytest

from rxmeasure import trimlane
from rxmeasure.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
LANE = (ROOT / "circuits" / "rx_lane.sp").read_text()


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


@pytest.mark.parametrize("index, phase, renamed, nominal", [
    (12, "even", {"xsume": "summer_m012", "xtrime": "trim_dac_m012", "xse": "slicer_m012",
                  "xserr": "error_slicer_m012"}, {"xsumo": "summer", "xso": "slicer"}),
    (7, "odd", {"xsumo": "summer_m007", "xtrimo": "trim_dac_m007", "xso": "slicer_m007"},
     {"xsume": "summer", "xse": "slicer", "xserr": "error_slicer"}),
])
def test_lane_takes_the_sample_on_its_phase(index, phase, renamed, nominal):
    print(f"sample {index} on the {phase} phase")
    text = trimlane.lane_variant(LANE, {"index": index, "phase": phase})
    for name, cell in {**renamed, **nominal}.items():
        words = instance(text, name)
        assert words[-1] == cell
        assert words[:-1] == instance(LANE, name)[:-1]


def test_lane_without_the_instances_fails():
    text = "\n".join(line for line in LANE.splitlines() if not line.startswith("xserr"))
    with pytest.raises(MeasureError, match="xserr"):
        trimlane.lane_variant(text, {"index": 3, "phase": "even"})
    swapped = LANE.replace("xse sumep sumen ck0 de deb vdd vss slicer",
                           "xse sumep sumen ck0 de deb vdd vss dff")
    assert swapped != LANE
    with pytest.raises(MeasureError, match="not slicer"):
        trimlane.lane_variant(swapped, {"index": 3, "phase": "even"})


def state(samples):
    return {"vdd": 0.7, "first": 2.675e-10, "period": 1.6e-10,
            "samples": {name: {"stage": "done", "offset": value} for name, value in samples.items()}}


def offset_folder(tmp_path, untrimmed, residual, codes, done=True):
    (tmp_path / "offset_loop").mkdir()
    (tmp_path / "offset_state_0.json").write_text(json.dumps(state(untrimmed)))
    (tmp_path / "offset_trimmed_0.json").write_text(json.dumps(state(residual)))
    (tmp_path / "offset_loop" / "codes_6.json").write_text(json.dumps(
        {"done": done, "codes": codes, "railed": {name: False for name in codes}}))
    (tmp_path / "offset_loop" / "codes_5.json").write_text(json.dumps(
        {"done": False, "codes": codes, "railed": {name: False for name in codes}}))
    return tmp_path


@pytest.mark.parametrize("worst", ["m001", "m002"])
def test_pick_takes_the_largest_untrimmed_offset(tmp_path, worst):
    print("largest magnitude wins, whatever its sign or place")
    untrimmed = {"nominal": 0.02, "m000": 0.004, "m001": -0.009, "m002": 0.007}
    untrimmed[worst] = -0.011 if worst == "m002" else untrimmed[worst]
    residual = {"m000": 1e-4, "m001": -2e-4, "m002": 3e-4}
    folder = offset_folder(tmp_path, untrimmed, residual, {"m000": 9, "m001": 52, "m002": 40})
    sample = trimlane.pick(str(folder))
    assert sample["name"] == worst
    assert sample["phase"] == ("odd" if worst == "m001" else "even")
    assert sample["code"] == {"m001": 52, "m002": 40}[worst]
    assert sample["untrimmed_mv"] == pytest.approx(untrimmed[worst] * 1e3)
    assert sample["residual_mv"] == pytest.approx(residual[worst] * 1e3)


def test_pick_needs_a_finished_calibration(tmp_path):
    folder = offset_folder(tmp_path, {"m000": 0.004, "m001": 0.001}, {"m000": 1e-4, "m001": 0},
                           {"m000": 9, "m001": 2}, done=False)
    with pytest.raises(MeasureError, match="0 finished"):
        trimlane.pick(str(folder))


def test_pick_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="offset_state"):
        trimlane.pick(str(tmp_path))
