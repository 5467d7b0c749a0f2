import numpy as np
import pytest

from rxmeasure import setting


def write(path, gains):
    path.write_text("".join(f"{code} {gain:.6f}\n" for code, gain in enumerate(gains)))
    return path


def law():
    return -11.0 + np.arange(64) / 3.0


def test_changes_that_step_the_right_way(tmp_path):
    print("an attenuation 0.1 dB more than 25 codes: both changes move the gain 0.1 dB")
    gains = setting.read_table(write(tmp_path / "g.txt", law()))
    span = 25 / 3.0
    figures = setting.changes(gains, (25, 50, gains[50] - span - 0.1), (38, 63, gains[63] - span - 0.1))
    assert figures["agc_setting_down_db"] == pytest.approx(-0.1, abs=1e-6)
    assert figures["agc_setting_up_db"] == pytest.approx(0.1, abs=1e-6)
    assert figures["agc_setting_step_db"] == pytest.approx(0.1, abs=1e-6)
    assert figures["agc_setting_monotonic"] == 1


def test_an_attenuation_short_of_the_span_turns_both_changes(tmp_path):
    print("an attenuation 0.2 dB short of 25 codes: the change down raises the gain")
    gains = setting.read_table(write(tmp_path / "g.txt", law()))
    span = 25 / 3.0
    figures = setting.changes(gains, (25, 50, gains[50] - span + 0.2), (38, 63, gains[63] - span + 0.2))
    assert figures["agc_setting_down_db"] == pytest.approx(0.2, abs=1e-6)
    assert figures["agc_setting_up_db"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["agc_setting_monotonic"] == 0


def test_large_change(tmp_path):
    print("an attenuation 1.2 dB past the span: a step of 1.2 dB")
    gains = setting.read_table(write(tmp_path / "g.txt", law()))
    span = 25 / 3.0
    figures = setting.changes(gains, (25, 50, gains[50] - span - 1.2), (38, 63, gains[63] - span - 0.1))
    assert figures["agc_setting_step_db"] == pytest.approx(1.2, abs=1e-6)
    assert figures["agc_setting_monotonic"] == 1


@pytest.mark.parametrize("down, up", [((25, 50, 0.0), (38, 62, 0.0)), ((25, 70, 0.0), (18, 63, 0.0)),
                                      ((50, 25, 0.0), (63, 38, 0.0))])
def test_changes_that_do_not_match(tmp_path, down, up):
    print(f"changes {down} and {up} are refused")
    gains = setting.read_table(write(tmp_path / "g.txt", law()))
    with pytest.raises(setting.SettingError):
        setting.changes(gains, down, up)


@pytest.mark.parametrize("text", ["25=50", "25=50=x", "a=50=1", "25=50=nan", "25=50=1=2"])
def test_garbled_change(text):
    print(f"change text {text!r} is refused")
    with pytest.raises(setting.SettingError):
        setting.parse_change(text)


def test_command_prints_the_figures(tmp_path, capsys):
    print("the command prints four figures")
    path = write(tmp_path / "g.txt", law())
    assert setting.main([str(path), "--down", "25=50=-3.0", "--up", "38=63=1.5"]) == 0
    out = capsys.readouterr().out
    for name in ("agc_setting_step_db", "agc_setting_monotonic", "agc_setting_down_db", "agc_setting_up_db"):
        assert f"{name} = " in out


def test_command_fails_on_a_missing_code(tmp_path):
    print("a table without code 63 fails the command")
    path = write(tmp_path / "g.txt", law()[:63])
    assert setting.main([str(path), "--down", "25=50=-3.0", "--up", "38=63=1.5"]) == 1


def test_search_finds_the_window_of_two_laws():
    print("two straight laws of 1/3 and 0.34 dB a code: 20 codes span 6.667 and 6.8 dB")
    tables = [-11.0 + np.arange(64) / 3.0, -11.0 + np.arange(64) * 0.34]
    width, c_in, c_out, low, high = setting.search(tables, 20, 13)[0]
    assert low == pytest.approx(20 / 3.0) and high == pytest.approx(6.8)
    assert width == pytest.approx(6.8 - 20 / 3.0)
    assert c_out - 20 - c_in >= 13


def test_search_prefers_the_flat_part_of_a_law():
    print("a law whose top ten codes step 0.5 dB: the changes stay below them")
    law = -11.0 + np.arange(64) / 3.0
    law[54:] += 0.17 * np.arange(1, 11)
    other = -11.0 + np.arange(64) * 0.335
    width, c_in, c_out, low, high = setting.search([law, other], 10, 8)[0]
    assert c_out <= 54
    assert width == pytest.approx(10 * (0.335 - 1 / 3.0), abs=1e-9)


def test_search_refuses_a_hysteresis_that_does_not_fit():
    print("a hysteresis of 50 codes does not fit a step of 20")
    with pytest.raises(setting.SettingError):
        setting.search([law()], 20, 50)


def test_search_command(tmp_path, capsys):
    print("the search command prints the count of tables, then one line a step")
    path = write(tmp_path / "g.txt", law())
    assert setting.main(["search", str(path), "--steps", "18", "20"]) == 0
    out = capsys.readouterr().out.splitlines()
    steps = [line.split()[0] for line in out if line.split() and line.split()[0].isdigit()]
    assert steps == ["1", "18", "19", "20"]
