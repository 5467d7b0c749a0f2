import numpy as np
import pytest

from rxmeasure import agcfit

CODES = np.arange(64)


def geometric(low_db=-10.0, range_db=21.0, ohms_per_unit=2000.0):
    """Offset and segments of a string whose taps follow the law exactly."""
    resistance = ohms_per_unit * 10 ** ((low_db + CODES * range_db / 63) / 20)
    return resistance[0], np.diff(resistance)


def write_table(path, gains):
    path.write_text("".join(f"{code} {gain:.6f}\n" for code, gain in enumerate(gains)))
    return path


def write_old_string(path, offset=600.0, segment=100.0):
    agcfit.write_string(path, offset, [segment] * 63, ["old string"])
    return path


def test_target_law():
    print("-10 dB and 21 dB give a third of a dB a code")
    assert agcfit.target(-10.0, 21.0) == pytest.approx(-10.0 + CODES / 3)
    with pytest.raises(agcfit.FitError):
        agcfit.target(-10.0, -21.0)


def test_tapered_target_law():
    print("a 0.02 dB taper over 26 codes shortens the lowest step and keeps the range")
    law = agcfit.target(-11.35, 20.9, 0.02, 26)
    steps = np.diff(law)
    assert law[0] == -11.35 and law[-1] == pytest.approx(-11.35 + 20.9)
    assert steps[1:] - steps[:-1] == pytest.approx(0.02 * np.diff(-np.exp(-np.arange(63) / 26)))
    assert steps[-1] - steps[0] == pytest.approx(0.02 * (1 - np.exp(-62 / 26)))
    assert agcfit.target(-11.35, 20.9, 0.0, 26) == pytest.approx(agcfit.target(-11.35, 20.9))
    for taper_db, taper_codes in ((-0.02, 26), (0.02, 0), (30.0, 26)):
        with pytest.raises(agcfit.FitError):
            agcfit.target(-11.35, 20.9, taper_db, taper_codes)


def test_taps_add_up():
    print("600 ohm and 100 ohm segments put tap 63 at 6900 ohm")
    resistance = agcfit.taps(600.0, [100.0] * 63)
    assert resistance[0] == 600.0 and resistance[1] == 700.0 and resistance[-1] == 6900.0
    with pytest.raises(agcfit.FitError):
        agcfit.taps(600.0, [100.0] * 62)


def test_law_on_the_line_keeps_the_string():
    print("a measured law already on the line changes no resistor")
    offset, segments = geometric()
    new_offset, new_segments = agcfit.refit(offset, segments, agcfit.target(-10.0, 21.0),
                                            -10.0, 21.0)
    assert new_offset == pytest.approx(offset, abs=0.05)
    assert new_segments == pytest.approx(segments, abs=0.051)


@pytest.mark.parametrize("error_db, factor", [(6.0206, 0.5), (-6.0206, 2.0)])
def test_law_off_by_a_factor_of_two(error_db, factor):
    print(f"a law {error_db:+.2f} dB above the line scales every tap by {factor}")
    offset, segments = 1000.0, np.full(63, 100.0)
    gains = agcfit.target(-10.0, 21.0) + error_db
    new_offset, new_segments = agcfit.refit(offset, segments, gains, -10.0, 21.0)
    assert new_offset == pytest.approx(offset * factor, abs=0.1)
    assert new_segments == pytest.approx(segments * factor, abs=0.1)


@pytest.mark.parametrize("code", [10, 50])
def test_one_code_high_moves_its_tap_alone(code):
    print(f"code {code} 0.1 dB high shortens its own tap and no other")
    offset, segments = geometric()
    gains = agcfit.target(-10.0, 21.0)
    gains[code] += 0.1
    before = agcfit.taps(offset, segments)
    after = agcfit.taps(*agcfit.refit(offset, segments, gains, -10.0, 21.0))
    assert after[code] == pytest.approx(before[code] * 10 ** (-0.1 / 20), abs=0.5)
    others = np.delete(np.arange(64), code)
    assert after[others] == pytest.approx(before[others], abs=0.5)


def test_steeper_law_is_flattened():
    print("a law of 0.4 dB a code is pulled back to a third")
    offset, segments = geometric()
    gains = -10.0 + CODES * 0.4
    after = agcfit.taps(*agcfit.refit(offset, segments, gains, -10.0, 21.0))
    ratio = 20 * np.log10(after / agcfit.taps(offset, segments))
    assert ratio[0] == pytest.approx(0.0, abs=0.01)
    assert ratio[63] == pytest.approx(-63 * (0.4 - 1 / 3), abs=0.01)


def test_string_that_would_not_fall_fails():
    print("a code 3 dB below its neighbours would need a tap above the one before it")
    offset, segments = geometric()
    gains = agcfit.target(-10.0, 21.0)
    gains[20] -= 3.0
    with pytest.raises(agcfit.FitError, match="tap 21"):
        agcfit.refit(offset, segments, gains, -10.0, 21.0)


@pytest.mark.parametrize("gains", [np.zeros(63), np.full(64, np.nan)])
def test_short_or_unfinished_law_fails(gains):
    print("a law with a code missing or a gain that is not a number")
    offset, segments = geometric()
    with pytest.raises(agcfit.FitError):
        agcfit.refit(offset, segments, gains, -10.0, 21.0)


def test_figures_of_a_law():
    print("a law 0.1 dB above the line everywhere is straight but 0.1 dB off")
    results = agcfit.figures(agcfit.target(-10.0, 21.0) + 0.1, -10.0, 21.0)
    assert results["agcfit_range_db"] == pytest.approx(21.0)
    assert results["agcfit_max_step_db"] == pytest.approx(1 / 3)
    assert results["agcfit_linearity_db"] == pytest.approx(0.0, abs=1e-9)
    assert results["agcfit_error_db"] == pytest.approx(0.1)


def test_string_file_round_trip(tmp_path):
    print("a written string reads back, comments skipped")
    path = write_old_string(tmp_path / "string.txt", 308.0, 109.2)
    offset, segments = agcfit.agc_dac().read_string(path)
    assert offset == pytest.approx(308.0)
    assert segments == pytest.approx([109.2] * 63)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],
    lambda lines: lines + ["segment 5 100.0"],
    lambda lines: [line.replace("segment 7 ", "segment 7 -") for line in lines],
    lambda lines: [line.replace("segment 7 ", "segment 7 x") for line in lines],
    lambda lines: [line for line in lines if not line.startswith("offset")],
    lambda lines: lines + ["gain 3"],
])
def test_garbled_string_file_fails(tmp_path, change):
    print("a missing, repeated, negative or garbled string row")
    path = write_old_string(tmp_path / "string.txt")
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    writer = agcfit.agc_dac()
    with pytest.raises(writer.StringError):
        writer.read_string(path)
    assert writer.main([str(path)]) == 1


def test_fit_command_writes_the_string(tmp_path, capsys):
    print("a measured law 0.5 dB low everywhere lengthens every tap by 6 percent")
    old = write_old_string(tmp_path / "old.txt")
    table = write_table(tmp_path / "law.txt", agcfit.target(-10.0, 21.0) - 0.5)
    out = tmp_path / "new.txt"
    status = agcfit.main(["fit", "--table", str(table), "--old", str(old), "--out", str(out),
                          "--low-db", "-10", "--range-db", "21", "--command", "make agcfit"])
    assert status == 0
    text = out.read_text()
    assert text.startswith("# AGC string in ohms at rscale 1, written by make agcfit")
    offset, segments = agcfit.agc_dac().read_string(out)
    assert offset == pytest.approx(600.0 * 10 ** (0.5 / 20), abs=0.1)
    assert segments[40] == pytest.approx(100.0 * 10 ** (0.5 / 20), abs=0.1)
    printed = capsys.readouterr().out
    assert "agcfit_error_db = 0.5" in printed
    assert "agcfit_range_db = 21" in printed
    assert "agcfit_change_pct = 5.9" in printed


@pytest.mark.parametrize("table", [
    lambda path: path,
    lambda path: write_table(path, agcfit.target(-10.0, 21.0)[:63]),
    lambda path: path.write_text("0 -10.0\n1 x\n") and path,
])
def test_fit_command_fails_on_a_missing_or_garbled_law(tmp_path, table):
    print("no law, a law without code 63, or a gain that is not a number")
    law = table(tmp_path / "law.txt")
    out = tmp_path / "new.txt"
    status = agcfit.main(["fit", "--table", str(law), "--old",
                          str(write_old_string(tmp_path / "old.txt")), "--out", str(out)])
    assert status == 1
    assert not out.exists()


def test_header_of_a_corner(tmp_path, capsys):
    print("the ss corner of a limits file")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 0.665\ntemp = 105\n'
                      'params = { rscale = 1.2, cscale = 1.1, cwire = 0.15e-15 }\n')
    out = tmp_path / "header.spice"
    assert agcfit.main(["header", "--limits", str(limits), "--corner", "ss", "--out", str(out)]) == 0
    text = out.read_text()
    assert "7nm_SS.pm" in text and ".temp 105" in text
    assert ".param vdd=0.665" in text and ".param rscale=1.2" in text
    assert ".param cwire=1.5e-16" in text
    printed = capsys.readouterr().out
    assert "vdd = 0.665" in printed and "temp = 105" in printed
    with pytest.raises(agcfit.FitError):
        agcfit.corner(limits, "tt")


def test_header_of_a_garbled_corner_fails(tmp_path):
    print("a corner without its parameters")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.7\ntemp = 25\n')
    assert agcfit.main(["header", "--limits", str(limits), "--corner", "tt",
                        "--out", str(tmp_path / "header.spice")]) == 1
