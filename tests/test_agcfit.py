import numpy as np
import pytest

from sunward_rx import agcfit

CONTROL = np.linspace(0.30, 0.60, 61)


def curves(first_slope=100.0, second_slope=90.0):
    """Stages straight in dB, -5 dB at 0.40 V."""
    return (agcfit.Curve("vga1", CONTROL, -5.0 + first_slope * (CONTROL - 0.40)),
            agcfit.Curve("vga2", CONTROL, -5.0 + second_slope * (CONTROL - 0.40)))


def write_curves(path, first_slope=100.0, second_slope=90.0):
    lines = ["Circuit: vga_fit"]
    for stage, slope in (("vga1", first_slope), ("vga2", second_slope)):
        lines += [f"curve {stage} {control:.4f} {-5.0 + slope * (control - 0.40):.6f}"
                  for control in CONTROL]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_old_string(path, offset=590.0, segment=70.0):
    agcfit.write_string(path, offset, [segment] * 63, ["old string"])
    return path


def test_taps_of_straight_stages():
    print("stages of 100 and 90 dB/V give 3.33 mV steps and a 0.33 mV trim")
    taps = agcfit.fit_taps(*curves(), low_db=-10.0, range_db=21.0)
    assert taps[0] == pytest.approx(0.40, abs=1e-7)
    assert np.diff(taps[:32]) == pytest.approx(np.full(31, 1 / 300), abs=1e-7)
    assert taps[32] - taps[31] == pytest.approx(1 / 300, abs=1e-7)
    assert np.diff(taps[32:]) == pytest.approx(np.full(31, 0.1 / 300), abs=1e-7)


def test_law_of_fitted_taps_is_the_line():
    print("the fitted taps give -10 dB plus 1/3 dB a code")
    first, second = curves()
    gains = agcfit.law(first, second, agcfit.fit_taps(first, second, -10.0, 21.0))
    assert gains == pytest.approx(-10.0 + np.arange(64) / 3, abs=1e-6)


def test_string_in_ohms():
    print("20 uA from a base at 0.39 V: 500 ohm offset, 166.7 and 16.7 ohm segments")
    taps = agcfit.fit_taps(*curves(), low_db=-10.0, range_db=21.0)
    offset, segments = agcfit.string(taps, base_v=0.39, current=20e-6)
    assert offset == pytest.approx(500.0)
    assert segments[:32] == pytest.approx(np.full(32, 166.7))
    assert segments[32:] == pytest.approx(np.full(31, 16.7))


def test_twice_the_current_halves_the_segments():
    print("40 uA halves every resistor")
    taps = agcfit.fit_taps(*curves(), low_db=-10.0, range_db=21.0)
    offset, segments = agcfit.string(taps, base_v=0.39, current=40e-6)
    assert offset == pytest.approx(250.0)
    assert segments[0] == pytest.approx(83.3)


def test_steeper_second_stage_cannot_be_trimmed():
    print("vga2 steeper than vga1 would need vga1 to fall, so the fit fails")
    with pytest.raises(agcfit.FitError, match="not above"):
        agcfit.fit_taps(*curves(100.0, 110.0), low_db=-10.0, range_db=21.0)


@pytest.mark.parametrize("low, range_db", [(-40.0, 21.0), (-10.0, 40.0), (-10.0, -21.0)])
def test_law_beyond_the_curves_fails(low, range_db):
    print(f"a law from {low} dB over {range_db} dB leaves the measured curves")
    with pytest.raises(agcfit.FitError):
        agcfit.fit_taps(*curves(), low_db=low, range_db=range_db)


def test_base_above_code_zero_fails():
    print("a base above the tap of code 0 gives no offset resistor")
    taps = agcfit.fit_taps(*curves(), low_db=-10.0, range_db=21.0)
    with pytest.raises(agcfit.FitError, match="base"):
        agcfit.string(taps, base_v=0.41, current=20e-6)


def test_string_current():
    print("0.1 V across 5 kohm is 20 uA")
    current = agcfit.string_current(0.39, 0.49, 590.0, [70.0] * 63)
    assert current == pytest.approx(20e-6)
    with pytest.raises(agcfit.FitError):
        agcfit.string_current(0.49, 0.39, 590.0, [70.0] * 63)


def test_curves_are_read_per_stage(tmp_path):
    print("curve lines of two stages among other log lines")
    read = agcfit.read_curves(write_curves(tmp_path / "run.log", 100.0, 90.0))
    control, gain = read["vga2"]
    assert control.size == CONTROL.size
    assert gain[-1] - gain[0] == pytest.approx(90.0 * 0.30, abs=1e-4)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("curve vga2", "skip"),
    lambda text: text.replace("curve vga1 0.3050", "curve vga1 0.2950"),
    lambda text: text.replace("curve vga1 0.3500 -10.000000", "curve vga1 0.3500 -4.0"),
    lambda text: text.replace("curve vga1 0.3500 -10.000000", "curve vga1 0.3500 nan"),
    lambda text: text.replace("curve vga1 0.3500 -10.000000", "curve vga1 0.3500 x"),
    lambda text: text.replace("curve vga1 0.3500 -10.000000", "curve vga3 0.3500 -10.0"),
    lambda text: "",
])
def test_garbled_curves_fail(tmp_path, change):
    print("a missing stage, a falling control, a falling gain or a garbled line")
    path = write_curves(tmp_path / "run.log")
    path.write_text(change(path.read_text()))
    with pytest.raises(agcfit.FitError):
        agcfit.read_curves(path)


def test_missing_curves_fail(tmp_path):
    print("no log at all")
    with pytest.raises(agcfit.FitError):
        agcfit.read_curves(tmp_path / "absent.log")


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
    print("the command fits logged curves to a string that draws 20 uA")
    string_log = tmp_path / "string.log"
    string_log.write_text("string_base_v = 0.39\nstring_top_v = 0.49\n")
    out = tmp_path / "new.txt"
    status = agcfit.main(["fit", "--curves", str(write_curves(tmp_path / "run.log")),
                          "--string", str(string_log),
                          "--old", str(write_old_string(tmp_path / "old.txt")),
                          "--out", str(out), "--low-db", "-10", "--range-db", "21",
                          "--hold", "0.44", "--command", "make agcfit"])
    assert status == 0
    text = out.read_text()
    assert text.startswith("# AGC string in ohms at rscale 1, written by make agcfit")
    offset, segments = agcfit.agc_dac().read_string(out)
    assert offset == pytest.approx(500.0)
    assert segments[0] == pytest.approx(166.7) and segments[40] == pytest.approx(16.7)
    printed = capsys.readouterr().out
    assert "agcfit_current_ua = 20" in printed
    assert "agcfit_range_db = 21" in printed


def test_fit_command_fails_on_a_missing_figure(tmp_path):
    print("a string log without the top of the string")
    string_log = tmp_path / "string.log"
    string_log.write_text("string_base_v = 0.39\n")
    status = agcfit.main(["fit", "--curves", str(write_curves(tmp_path / "run.log")),
                          "--string", str(string_log),
                          "--old", str(write_old_string(tmp_path / "old.txt")),
                          "--out", str(tmp_path / "new.txt"), "--hold", "0.44"])
    assert status == 1
    assert not (tmp_path / "new.txt").exists()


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
