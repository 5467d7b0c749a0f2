import numpy as np
import pytest

from rxmeasure import gainlaw


def write(path, gains, order=None):
    codes = list(range(len(gains))) if order is None else order
    path.write_text("".join(f"{code} {gains[code]:.6f}\n" for code in codes))
    return path


def line(codes=64):
    return -10.0 + np.arange(codes) / 3.0


def test_straight_line(tmp_path):
    print("straight line of 1/3 dB a code")
    figures, falling = gainlaw.statistics(gainlaw.read_table(write(tmp_path / "g.txt", line())))
    assert figures["vga_gain_range_db"] == pytest.approx(21.0, abs=1e-5)
    assert figures["vga_linearity_db"] == pytest.approx(0.0, abs=1e-5)
    assert figures["vga_max_step_db"] == pytest.approx(1 / 3, abs=1e-5)
    assert figures["vga_mean_step_db"] == pytest.approx(1 / 3, abs=1e-5)
    assert figures["vga_min_gain_db"] == pytest.approx(-10.0, abs=1e-5)
    assert figures["vga_max_gain_db"] == pytest.approx(11.0, abs=1e-5)
    assert figures["vga_monotonic"] == 1 and falling == []


def test_rows_in_any_order(tmp_path):
    print("rows written from the top code down")
    gains = line()
    table = gainlaw.read_table(write(tmp_path / "g.txt", gains, order=list(range(63, -1, -1))))
    assert np.allclose(table, gains, atol=1e-6)


@pytest.mark.parametrize("code", [5, 50])
def test_dip_is_caught(tmp_path, code):
    print(f"gain dips at code {code}")
    gains = line()
    gains[code] = gains[code - 1] - 0.1
    figures, falling = gainlaw.statistics(gains)
    assert figures["vga_monotonic"] == 0
    assert falling == [code]


@pytest.mark.parametrize("first, second", [(10, 40), (40, 10)])
def test_largest_step_is_picked(tmp_path, first, second):
    print(f"steps of 2x at code {first} and 1.5x at code {second}")
    steps = np.full(63, 1 / 3)
    steps[first - 1] = 2 / 3
    steps[second - 1] = 0.5
    gains = np.concatenate([[-10.0], -10.0 + np.cumsum(steps)])
    figures, _ = gainlaw.statistics(gains)
    assert figures["vga_max_step_db"] == pytest.approx(2 / 3, abs=1e-9)


def test_falling_step_counts_as_a_step():
    print("a fall of 0.5 dB is a step of 0.5 dB")
    gains = line()
    gains[30:] -= 0.5 + 1 / 3
    figures, falling = gainlaw.statistics(gains)
    assert figures["vga_max_step_db"] == pytest.approx(0.5, abs=1e-9)
    assert falling == [30]


@pytest.mark.parametrize("low, high", [(3, 60), (60, 3)])
def test_range_uses_extremes_not_ends(low, high):
    print(f"minimum at code {low}, maximum at code {high}")
    gains = np.zeros(64)
    gains[low] = -12.0
    gains[high] = 9.0
    figures, _ = gainlaw.statistics(gains)
    assert figures["vga_gain_range_db"] == pytest.approx(21.0)
    assert figures["vga_min_gain_db"] == pytest.approx(-12.0)
    assert figures["vga_max_gain_db"] == pytest.approx(9.0)


def test_bow_sets_linearity():
    print("a bow of 1 dB at mid code")
    codes = np.arange(64)
    gains = line() + 1.0 * np.sin(np.pi * codes / 63)
    figures, _ = gainlaw.statistics(gains)
    assert 0.4 < figures["vga_linearity_db"] < 0.7


@pytest.mark.parametrize("text", [
    "".join(f"{code} {-10 + code / 3:.4f}\n" for code in range(63)),
    "".join(f"{code} {-10 + code / 3:.4f}\n" for code in range(64)).replace("17 ", "17 x"),
    "".join(f"{code} {-10 + code / 3:.4f}\n" for code in range(64)).replace("9 -7.0000", "9 nan"),
    "".join(f"{code} {-10 + code / 3:.4f}\n" for code in range(64)) + "12 0.0\n",
    "",
])
def test_bad_table_fails(tmp_path, text):
    print("a missing, garbled or repeated row")
    path = tmp_path / "g.txt"
    path.write_text(text)
    with pytest.raises(gainlaw.GainLawError):
        gainlaw.read_table(path)
    assert gainlaw.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    print("no table at all")
    assert gainlaw.main([str(tmp_path / "absent.txt")]) == 1


def test_command_prints_figures(tmp_path, capsys):
    print("command line on a straight line")
    assert gainlaw.main([str(write(tmp_path / "g.txt", line()))]) == 0
    out = capsys.readouterr().out
    assert "vga_gain_range_db = 21" in out
    assert "vga_monotonic = 1" in out
