import re

import numpy as np
import pytest

from rxmeasure import measure, pdet_measure
from rxmeasure.measure import MeasureError

VDD = 0.7
PERIOD = 32e-9


def strobe_clock(time, first=8e-9, edge=50e-12, high=15.95e-9):
    """Logic strobe of the lane deck: 0 to VDD with 50 ps edges every 32 ns."""
    phase = np.mod(time - first, PERIOD)
    wave = np.where(phase < edge, phase / edge, 1.0)
    wave = np.where(phase >= edge + high, 1.0 - (phase - edge - high) / edge, wave)
    wave = np.where(phase >= 2 * edge + high, 0.0, wave)
    return VDD * np.where(time < first, 0.0, wave)


def write_table(path, time, columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


# transmitters

def read_pwl(text, name, side):
    block = text.split(f".subckt {name} ")[1].split(f".ends {name}")[0]
    body = block.split(f"v{side} src{side} 0 pwl(")[1].split("+ )")[0]
    return np.array([[float(word) for word in line[1:].split()] for line in body.strip().splitlines()])


def test_level_step_lands_on_its_bit(tmp_path):
    print("PRBS7 at 0.2 Vppd stepping to 0.4 Vppd at bit 127")
    path = tmp_path / "tx.sp"
    pdet_measure.write_level_transmitters(path, {"tx_step": [(0, 0.2), (127, 0.4)]}, 254)
    text = path.read_text()
    positive = read_pwl(text, "tx_step", "p")
    negative = read_pwl(text, "tx_step", "n")
    centres = (np.arange(254) + 0.5) * 80e-12
    values = np.interp(centres, positive[:, 0], positive[:, 1]) - 0.5
    bits = measure.prbs7(254)
    assert np.array_equal((values > 0).astype(np.int8), bits)
    assert np.allclose(np.abs(values[:127]), 0.1)
    assert np.allclose(np.abs(values[127:]), 0.2)
    assert np.allclose(np.interp(centres, negative[:, 0], negative[:, 1]) - 0.5, -values)
    assert "rp srcp outp 50" in text


def test_transmitter_from_common_starts_at_rest(tmp_path):
    print("PRBS7 at 0.1 Vppd from the common level, against the same from its first bit")
    rested, plain = tmp_path / "rested.sp", tmp_path / "plain.sp"
    pdet_measure.write_level_transmitters(rested, {"tx": [(0, 0.1)]}, 254, from_common=True)
    pdet_measure.write_level_transmitters(plain, {"tx": [(0, 0.1)]}, 254)
    centres = (np.arange(254) + 0.5) * 80e-12
    for side in ("p", "n"):
        first = read_pwl(rested.read_text(), "tx", side)
        second = read_pwl(plain.read_text(), "tx", side)
        assert first[0, 0] == 0 and first[0, 1] == pytest.approx(0.5)
        assert first[1, 0] == pytest.approx(20e-12)
        assert np.allclose(np.interp(centres, first[:, 0], first[:, 1]),
                           np.interp(centres, second[:, 0], second[:, 1]))
    halfway = 0.5 + 0.025 * (1 if measure.prbs7(1)[0] else -1)
    assert np.interp(10e-12, *read_pwl(rested.read_text(), "tx", "p").T) == pytest.approx(halfway)


@pytest.mark.parametrize("steps", [[], [(1, 0.2)], [(0, 0.2), (0, 0.3)], [(0, 0.2), (300, 0.3)],
                                   [(0, 0.0)], [(0, 0.2), (50, 2.5)]])
def test_level_transmitter_refuses_bad_steps(tmp_path, steps):
    with pytest.raises(MeasureError):
        pdet_measure.write_level_transmitters(tmp_path / "tx.sp", {"tx": steps}, 254)


def test_level_argument_parsing():
    assert pdet_measure.parse_levels(["tx_a=0:0.2,100:0.3"]) == {"tx_a": [(0, 0.2), (100, 0.3)]}
    for garbled in ["tx_a", "tx_a=0-0.2", "tx_a=x:0.2", "=0:0.2"]:
        with pytest.raises(MeasureError):
            pdet_measure.parse_levels([garbled])


# threshold at the strobe

def test_strobe_instants_precede_each_rising_edge():
    time = np.arange(0, 230e-9, 5e-12)
    instants = pdet_measure.strobe_instants(time, strobe_clock(time), VDD)
    edges = 8e-9 + PERIOD * np.arange(7)
    assert np.allclose(instants, edges + 5e-12 - 50e-12, atol=1e-12)


def test_threshold_reads_before_the_kick():
    print("ripple of 2 mVpp and a 10 mV kick after every rising edge")
    time = np.arange(0, 600e-9, 5e-12)
    clock = strobe_clock(time)
    ripple = 1e-3 * np.sin(2 * np.pi * time / 10.16e-9)
    since = np.mod(time - 8e-9, PERIOD)
    kick = np.where((time > 8e-9) & (since < 3e-9), -10e-3, 0.0)
    figures = pdet_measure.threshold_figures(time, 0.4 + ripple + kick, clock, VDD, 100e-9)
    instants = pdet_measure.strobe_instants(time, clock, VDD)
    instants = instants[instants > 100e-9]
    expected = 0.4 + 1e-3 * np.sin(2 * np.pi * instants / 10.16e-9)
    assert figures["strobes"] == instants.size == 16
    assert figures["vref_v"] == pytest.approx(expected.mean(), abs=1e-6)
    assert figures["ripple_mv"] == pytest.approx(1e3 * np.ptp(expected), abs=1e-3)
    assert 1.5 < figures["ripple_mv"] <= 2.0


def test_threshold_needs_enough_strobes():
    time = np.arange(0, 200e-9, 5e-12)
    with pytest.raises(MeasureError):
        pdet_measure.threshold_figures(time, 0.4 + 0 * time, strobe_clock(time), VDD, 100e-9, 8)


# slope, levels and settling

def test_slope_known_answer():
    assert pdet_measure.slope_mv_per_db(100, 0.40, 200, 0.46) == pytest.approx(60 / 6.0206, rel=1e-4)
    assert pdet_measure.slope_mv_per_db(100, 0.46, 200, 0.40) < 0
    with pytest.raises(MeasureError):
        pdet_measure.slope_mv_per_db(200, 0.40, 100, 0.46)


def test_levels_must_be_settled():
    time = np.linspace(0, 100e-9, 10001)
    flat = 0.4 + 0 * time
    drifting = 0.4 + 20e-3 * np.exp(-time / 40e-9)
    means = pdet_measure.level_figures(time, {100: flat}, (60e-9, 80e-9), 0.5e-3)
    assert means[100] == pytest.approx(0.4)
    with pytest.raises(MeasureError):
        pdet_measure.level_figures(time, {100: drifting}, (60e-9, 80e-9), 0.5e-3)


@pytest.mark.parametrize("low, high, expected", [(0.38, 0.42, 1), (0.42, 0.38, 0)])
def test_rises_either_order(low, high, expected):
    assert pdet_measure.rises({100: low, 200: 0.40, 400: high}) == expected


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    print(f"step of {sign * 40} mV with a 5 ns time constant, band 4 mV")
    time = np.linspace(0, 200e-9, 200001)
    step = 50e-9
    wave = 0.4 + sign * 40e-3 * np.where(time > step, 1 - np.exp(-(time - step) / 5e-9), 0.0)
    settle = pdet_measure.settle_time(time, wave, step, 4e-3, (150e-9, 200e-9))
    assert settle == pytest.approx(5e-9 * np.log(10), rel=1e-3)


def test_settle_time_refuses_a_step_inside_the_band():
    time = np.linspace(0, 200e-9, 20001)
    wave = 0.4 + 1e-3 * (time > 50e-9)
    with pytest.raises(MeasureError):
        pdet_measure.settle_time(time, wave, 50e-9, 4e-3, (150e-9, 200e-9))


def test_settle_time_refuses_an_unsettled_tail():
    time = np.linspace(0, 200e-9, 20001)
    wave = 0.4 + 40e-3 * (time > 50e-9) * (time - 50e-9) / 150e-9
    with pytest.raises(MeasureError):
        pdet_measure.settle_time(time, wave, 50e-9, 4e-3, (150e-9, 200e-9))


def step_case(tau=5e-9, ripple=1e-3):
    """Detector outputs of 10 mV/dB around 0.40 V with a known settling and ripple."""
    time = np.linspace(0, 490e-9, 98001)
    waves = {level: 0.40 + 0.01 * 20 * np.log10(level / 200) + 0 * time
             for level in (100, 178.25, 200, 224.4, 400)}
    high = 0.40 + 0.01 * 20 * np.log10(np.sqrt(2))
    rise, fall = 81.28e-9, 142.24e-9
    target = np.where(time < rise, 0.40, np.where(time < fall, high, 0.40))
    response = np.copy(target)
    for start, end, begin, final in ((rise, fall, 0.40, high), (fall, 1, high, 0.40)):
        inside = (time >= start) & (time < end)
        response[inside] = final + (begin - final) * np.exp(-(time[inside] - start) / tau)
    clock = strobe_clock(time)
    strobed = 0.40 + ripple / 2 * np.sin(2 * np.pi * time / 10.16e-9)
    levels = {"time": time, "waves": waves, "window": (60.96e-9, 81.28e-9)}
    step = {"time": time, "wave": response, "low": 200, "high": 200 * np.sqrt(2),
            "steps": (rise, fall), "tails": ((121.92e-9, 142.24e-9), (182.88e-9, 203.2e-9))}
    strobe = {"time": time, "wave": strobed, "clock": clock, "vdd": VDD, "after": 100e-9,
              "minimum": 12}
    return levels, step, strobe


def test_step_figures_known_answer():
    print("10 mV/dB, 5 ns settling, 1 mV of ripple, a mean step of 0.333 dB")
    levels, step, strobe = step_case()
    figures = pdet_measure.step_figures(levels, step, strobe, 0.333)
    assert figures["slope_mv_per_db"] == pytest.approx(10.0, rel=1e-3)
    assert figures["code_mv"] == pytest.approx(3.33, rel=1e-3)
    expected = 5e-9 * np.log(30.103 / 3.33)
    assert figures["settle_ns"] == pytest.approx(1e9 * expected, rel=2e-3)
    assert figures["settle_rise_ns"] == pytest.approx(figures["settle_fall_ns"], rel=2e-3)
    assert 0.8 < figures["ripple_mv"] <= 1.0
    assert figures["ripple_codes"] == pytest.approx(figures["ripple_mv"] / 3.33, rel=1e-6)
    assert figures["vref_v"] == pytest.approx(0.40, abs=0.3e-3)
    assert figures["rises"] == 1
    assert figures["vdet_283_v"] == pytest.approx(0.40 + 0.01 * 3.0103, abs=1e-5)


def test_step_figures_slower_settling_is_longer():
    fast = pdet_measure.step_figures(*step_case(tau=3e-9), 0.333)
    slow = pdet_measure.step_figures(*step_case(tau=6e-9), 0.333)
    assert slow["settle_ns"] == pytest.approx(2 * fast["settle_ns"], rel=5e-3)


def test_step_figures_refuse_a_falling_output():
    levels, step, strobe = step_case()
    levels["waves"] = {level: 0.8 - wave for level, wave in levels["waves"].items()}
    with pytest.raises(MeasureError):
        pdet_measure.step_figures(levels, step, strobe, 0.333)


def test_step_figures_need_the_low_level():
    levels, step, strobe = step_case()
    del levels["waves"][200]
    with pytest.raises(MeasureError):
        pdet_measure.step_figures(levels, step, strobe, 0.333)


# comparator decisions

def test_decisions_are_read_while_the_latch_holds():
    time = np.arange(0, 225e-9, 10e-12)
    clock = strobe_clock(time)
    edges = 8e-9 + PERIOD * np.arange(7)
    pattern = [1, 0, 0, 1, 1, 0, 1]
    held = np.zeros_like(time)
    for edge, value in zip(edges, pattern):
        held = np.where(time > edge + 0.1e-9, VDD * value, held)
    values = pdet_measure.decisions(time, clock, held, VDD, 0.0)
    assert list(values) == pattern
    assert list(pdet_measure.decisions(time, clock, VDD - held, VDD, 0.0)) == [1 - v for v in pattern]


def test_decisions_refuse_a_level_between_rails():
    time = np.arange(0, 200e-9, 10e-12)
    with pytest.raises(MeasureError):
        pdet_measure.decisions(time, strobe_clock(time), 0 * time + VDD / 2, VDD, 0.0)


@pytest.mark.parametrize("large, flip", [([0, 2, 7, 12, 16], 49), ([16, 16, 16, 16, 16], -1),
                                         ([0, 0, 0, 1, 8], 64), ([0, 9, 3, 12, 16], 47)])
def test_strobe_summary_flip_code(large, flip):
    summary = pdet_measure.strobe_summary([46, 47, 48, 49, 50], large, [16] * 5)
    assert summary["flip_code"] == flip
    assert summary["p_too_large"] == pytest.approx([value / 16 for value in large])


@pytest.mark.parametrize("codes, large, counts", [([47, 46], [0, 1], [16, 16]), ([46], [17], [16]),
                                                  ([46], [1], [0]), ([46, 47], [1], [16, 16])])
def test_strobe_summary_refuses_garbled_counts(codes, large, counts):
    with pytest.raises(MeasureError):
        pdet_measure.strobe_summary(codes, large, counts)


@pytest.mark.parametrize("codes, large, center, distance", [
    ([48, 50], [False, True], 49, 1), ([48, 49, 50], [False, True, True], 49, 0),
    ([48, 49, 50], [False, False, True], 49, 1), ([46, 49], [False, True], 48, 1),
    ([44, 49], [False, True], 48, 3), ([47, 52], [False, True], 48, 4)])
def test_flip_distance_known_answer(codes, large, center, distance):
    assert pdet_measure.flip_distance(codes, large, center) == {"flip_distance": distance,
                                                                "monotonic": 1}


@pytest.mark.parametrize("large, monotonic", [([False, False], 1), ([True, True], 1),
                                              ([True, False], 0)])
def test_flip_distance_outside_the_codes_run(large, monotonic):
    print("a flip that the two runs around code 49 do not hold")
    assert pdet_measure.flip_distance([48, 50], large, 49) == {"flip_distance": 2,
                                                               "monotonic": monotonic}
    assert pdet_measure.flip_distance([48, 49, 50], [*large[:1], True, *large[1:]],
                                      49)["flip_distance"] == 2


def test_strobe_summary_needs_a_strict_majority():
    tie = pdet_measure.strobe_summary([48, 50], [2, 3], [4, 5], center=49)
    assert tie["flip_distance"] == 1 and tie["flip_code"] == 50
    above = pdet_measure.strobe_summary([48, 50], [3, 3], [5, 5], center=49)
    assert above["flip_distance"] == 2 and above["flip_code"] == -1
    assert "flip_distance" not in pdet_measure.strobe_summary([48, 50], [0, 5], [5, 5])


# command line

def test_step_command_prints_figures(tmp_path, capsys):
    levels, step, strobe = step_case()
    columns = {f"v(vdet{level:.0f})": wave for level, wave in levels["waves"].items()}
    write_table(tmp_path / "levels.txt", levels["time"], columns)
    write_table(tmp_path / "step.txt", step["time"], {"v(vdet)": step["wave"]})
    write_table(tmp_path / "strobe.txt", strobe["time"],
                {"v(vdet)": strobe["wave"], "v(ckdet)": strobe["clock"]})
    pairs = [f"v(vdet{level:.0f})={level}" for level in levels["waves"]]
    code = pdet_measure.main([
        "step", "--levels", str(tmp_path / "levels.txt"), "--level", *pairs,
        "--window", "60.96e-9", "81.28e-9", "--step", str(tmp_path / "step.txt"),
        "--step-wave", "v(vdet)", "--step-levels", "200", str(200 * np.sqrt(2)),
        "--steps", "81.28e-9", "142.24e-9",
        "--tails", "121.92e-9", "142.24e-9", "182.88e-9", "203.2e-9",
        "--strobe", str(tmp_path / "strobe.txt"), "--wave", "v(vdet)", "--clock", "v(ckdet)",
        "--vdd", str(VDD), "--after", "100e-9", "--minimum", "12", "--mean-step-db", "0.333"])
    assert code == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(printed["slope_mv_per_db"]) == pytest.approx(10.0, rel=1e-3)
    assert float(printed["rises"]) == 1


def test_step_command_fails_on_missing_or_garbled_tables(tmp_path):
    (tmp_path / "bad.txt").write_text("time v(vdet)\n0 0.4\n1e-9 abc\n")
    base = ["step", "--level", "v(vdet100)=100", "--window", "0", "1e-9", "--step-wave", "v(vdet)",
            "--step-levels", "200", "283", "--steps", "1e-9", "2e-9", "--tails", "1", "2", "3", "4",
            "--wave", "v(vdet)", "--clock", "v(ckdet)", "--vdd", "0.7", "--after", "0",
            "--mean-step-db", "0.333"]
    for table in (tmp_path / "none.txt", tmp_path / "bad.txt"):
        args = [*base, "--levels", str(table), "--step", str(table), "--strobe", str(table)]
        assert pdet_measure.main(args) == 1


def test_decisions_command(tmp_path, capsys):
    time = np.arange(0, 600e-9, 10e-12)
    clock = strobe_clock(time)
    for code, high in ((46, False), (47, True)):
        write_table(tmp_path / f"c{code}.txt", time,
                    {"v(ckdet)": clock, "v(dec)": VDD * high + 0 * time})
    runs = [f"{code}={tmp_path / f'c{code}.txt'}:v(dec)" for code in (47, 46)]
    assert pdet_measure.main(["decisions", "--vdd", "0.7", "--after", "60e-9", "--clock", "v(ckdet)",
                              *runs]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert printed["flip_code"] == "47"
    assert float(printed["p_too_large_c46"]) == 0
    assert int(printed["count_c47"]) == 17
    assert pdet_measure.main(["decisions", "--vdd", "0.7", "--after", "60e-9", "--clock", "v(ckdet)",
                              "--minimum", "20", *runs]) == 1
    assert pdet_measure.main(["decisions", "--vdd", "0.7", "--after", "0", "--clock", "v(ckdet)",
                              "46=missing.txt:v(dec)"]) == 1


def test_decisions_command_margin_and_distance(tmp_path, capsys):
    print("code 48 at 2 mV under the threshold says too small, code 50 at 3 mV over says too large")
    time = np.arange(0, 140e-9, 10e-12)
    clock = strobe_clock(time, first=24e-9)
    for code, offset in ((48, -2e-3), (50, 3e-3)):
        kick = np.where(np.mod(time - 24e-9, PERIOD) < 3e-9, -8e-3, 0.0) * (time > 24e-9)
        write_table(tmp_path / f"c{code}.txt", time,
                    {"v(ckdet)": clock, "v(vdet)": 0.44 + offset + kick,
                     "v(dec)": VDD * (offset > 0) * (time > 24.1e-9)})
    runs = [f"{code}={tmp_path / f'c{code}.txt'}:v(dec)" for code in (50, 48)]
    base = ["decisions", "--vdd", "0.7", "--after", "20e-9", "--clock", "v(ckdet)",
            "--minimum", "3", "--center", "49"]
    assert pdet_measure.main([*base, "--wave", "v(vdet)", "--vref", "0.44", *runs]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(printed["margin_mv_c48"]) == pytest.approx(-2.0, abs=1e-6)
    assert float(printed["margin_mv_c50"]) == pytest.approx(3.0, abs=1e-6)
    assert printed["count_c48"] == "4" and printed["too_large_c50"] == "4"
    assert printed["flip_distance"] == "1" and printed["monotonic"] == "1"
    assert pdet_measure.main([*base, "--wave", "v(vdet)", *runs]) == 1
    assert pdet_measure.main([*base, "--wave", "v(none)", "--vref", "0.44", *runs]) == 1
    assert pdet_measure.main([*base, f"x48={tmp_path / 'c48.txt'}:v(dec)"]) == 1


def rippled_step(tau=5e-9, ripple=20e-3):
    """40 mV step at a period boundary under a pattern-locked ripple larger than the band."""
    period = 10.16e-9
    time = np.linspace(0, 20 * period, 200001)
    step = 8 * period
    level = 0.4 + 40e-3 * np.where(time > step, 1 - np.exp(-(time - step) / tau), 0.0)
    pattern = ripple / 2 * (np.sin(2 * np.pi * time / period) + 0.3 * np.sin(6 * np.pi * time / period))
    return time, level + pattern, step, period


def test_settle_time_follows_the_pattern_ripple():
    print("20 mVpp of pattern ripple, 4 mV band, 5 ns time constant")
    time, wave, step, period = rippled_step()
    settle = pdet_measure.settle_time(time, wave, step, 4e-3, (14 * period, 16 * period), period)
    assert settle == pytest.approx(5e-9 * np.log(10), rel=2e-3)
    slow = pdet_measure.settle_time(*rippled_step(tau=7e-9)[:3], 4e-3,
                                    (14 * period, 16 * period), period)
    assert slow == pytest.approx(1.4 * settle, rel=5e-3)
    with pytest.raises(MeasureError):
        pdet_measure.settle_time(time, wave, step, 4e-3, (14 * period, 16 * period))


def test_settle_time_needs_whole_periods():
    time, wave, step, period = rippled_step()
    with pytest.raises(MeasureError):
        pdet_measure.settle_time(time, wave, step, 4e-3, (14 * period, 15.5 * period), period)
