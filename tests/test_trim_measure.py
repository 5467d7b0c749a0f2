import pathlib
import re

import numpy as np
import pytest

from rxmeasure import trim_measure
from rxmeasure.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CODES = np.arange(-31, 32, dtype=float)


def sweep(step=1e-3, offset=0.0):
    return {
        "trim_code": CODES.copy(),
        "trim_diff": offset + step * CODES,
        "trim_cm": 0.54 - 0.02 * np.abs(CODES) / 31,
        "trim_current": 4.5e-6 * np.abs(CODES),
    }


def write_sweep(path, values, header="trim_code trim_diff trim_cm trim_current"):
    rows = np.column_stack([values[name] for name in trim_measure.COLUMNS])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{x:.7e}" for x in row) for row in rows) + "\n")
    return path


def test_known_answer():
    print("1 mV a code at the output, summer gain 2")
    figures = trim_measure.trim_figures(sweep(), 2.0)
    assert figures["trim_lsb_out_mv"] == pytest.approx(1.0, rel=1e-9)
    assert figures["trim_lsb_mv"] == pytest.approx(0.5, rel=1e-9)
    assert figures["trim_range_mv"] == pytest.approx(15.5, rel=1e-9)
    assert figures["trim_monotonic"] == 1
    assert figures["trim_dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["trim_full_cm_v"] == pytest.approx(0.52, rel=1e-9)
    assert figures["trim_full_ma"] == pytest.approx(0.1395, rel=1e-9)


def test_offset_at_code_zero_does_not_move_the_step():
    figures = trim_measure.trim_figures(sweep(offset=5e-3), 2.0)
    assert figures["trim_lsb_out_mv"] == pytest.approx(1.0, rel=1e-9)
    assert figures["trim_range_mv"] == pytest.approx(15.5, rel=1e-9)


@pytest.mark.parametrize("positive, negative", [(31.0, 27.9), (27.9, 31.0)])
def test_range_takes_the_smaller_side(positive, negative):
    print(f"full-code shifts of +{positive} and -{negative} mV at the output")
    values = sweep()
    values["trim_diff"] = np.where(CODES > 0, CODES * positive / 31, CODES * negative / 31) * 1e-3
    figures = trim_measure.trim_figures(values, 1.0)
    assert figures["trim_range_mv"] == pytest.approx(27.9, rel=1e-9)
    assert figures["trim_lsb_out_mv"] == pytest.approx((31.0 + 27.9) / 62, rel=1e-9)


def test_large_carry_step_sets_the_dnl():
    print("code 16 half a step high: steps of 1.5 and 0.5")
    values = sweep()
    values["trim_diff"][31 + 16] += 0.5e-3
    figures = trim_measure.trim_figures(values, 1.0)
    assert figures["trim_dnl_lsb"] == pytest.approx(0.5, rel=1e-9)
    assert figures["trim_monotonic"] == 1


@pytest.mark.parametrize("code", [-16, 1, 16])
def test_backward_step_is_not_monotonic(code):
    print(f"code {code} below its lower neighbour")
    values = sweep()
    values["trim_diff"][31 + code] -= 1.2e-3
    figures = trim_measure.trim_figures(values, 1.0)
    assert figures["trim_monotonic"] == 0
    assert figures["trim_dnl_lsb"] > 1.0


def test_reversed_sign_fails():
    with pytest.raises(MeasureError):
        trim_measure.trim_figures(sweep(step=-1e-3), 2.0)


@pytest.mark.parametrize("ends", [(0.52, 0.53), (0.53, 0.52)])
def test_common_mode_and_current_take_the_worse_end(ends):
    values = sweep()
    values["trim_cm"][0], values["trim_cm"][-1] = ends
    values["trim_current"][0], values["trim_current"][-1] = (1e-4 * ends[0] / 0.52,
                                                            1e-4 * ends[1] / 0.52)
    figures = trim_measure.trim_figures(values, 1.0)
    assert figures["trim_full_cm_v"] == pytest.approx(0.52, rel=1e-9)
    assert figures["trim_full_ma"] == pytest.approx(0.1 * 0.53 / 0.52, rel=1e-9)


@pytest.mark.parametrize("gain", [0.0, -2.0, float("nan")])
def test_bad_gain_fails(gain):
    with pytest.raises(MeasureError):
        trim_measure.trim_figures(sweep(), gain)


def test_codes_out_of_order_fail():
    values = sweep()
    values["trim_code"] = values["trim_code"][::-1].copy()
    with pytest.raises(MeasureError):
        trim_measure.trim_figures(values, 1.0)
    short = {name: column[1:] for name, column in sweep().items()}
    with pytest.raises(MeasureError):
        trim_measure.trim_figures(short, 1.0)


def test_sweep_file_round_trip(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", sweep())
    figures = trim_measure.trim_figures(trim_measure.read_sweep(path), 2.0)
    assert figures["trim_lsb_mv"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("header", ["trim_code trim_diff trim_cm", "time trim_diff trim_cm trim_current"])
def test_wrong_columns_fail(tmp_path, header):
    values = sweep()
    path = tmp_path / "sweep.txt"
    write_sweep(path, values, header)
    with pytest.raises(MeasureError):
        trim_measure.read_sweep(path)


def test_garbled_or_missing_file_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", sweep())
    path.write_text(path.read_text().replace("e-03", "e-0x", 1))
    with pytest.raises(MeasureError):
        trim_measure.read_sweep(path)
    with pytest.raises(MeasureError):
        trim_measure.read_sweep(tmp_path / "none.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("trim_code trim_diff trim_cm trim_current\n")
    with pytest.raises(MeasureError):
        trim_measure.read_sweep(empty)


def test_command_on_a_schematic_sweep(capsys):
    print("the tt sweep of the schematic, summer gain 2.2346")
    path = ROOT / "tests" / "cases" / "trim_sweep_tt.txt"
    assert trim_measure.main(["--sweep", str(path), "--gain", "2.2346"]) == 0
    printed = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}
    assert printed["trim_monotonic"] == 1
    assert 0.9 < printed["trim_lsb_out_mv"] < 1.0
    assert printed["trim_lsb_mv"] == pytest.approx(printed["trim_lsb_out_mv"] / 2.2346, rel=1e-4)
    assert printed["trim_full_ma"] < 0.15


def test_command_fails_on_a_missing_sweep(tmp_path, capsys):
    assert trim_measure.main(["--sweep", str(tmp_path / "none.txt"), "--gain", "2"]) == 1
