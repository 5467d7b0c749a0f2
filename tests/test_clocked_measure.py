import numpy as np
import pytest

from rxmeasure import clocked_measure as cm
from rxmeasure import measure

VDD = 0.7
T = 160e-12
STEP = 0.25e-12


def square(t, period, rise_at, high_time, edge=10e-12):
    """Clock of the given period rising at rise_at (50% point) for high_time."""
    phase = np.mod(t - rise_at + edge / 2, period)
    wave = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high_time) / edge, 0, 1)
    return VDD * (wave - fall)


def write(path, signals):
    names = list(signals)
    data = np.column_stack([signals[name] for name in names])
    header = " ".join(["time"] + [f"v({name})" for name in names[1:]])
    np.savetxt(path, data, header=header, comments="")


def clock_set(duty0=0.5, duty180=0.5, skew=0.0, ck1g5_after="fall"):
    t = np.arange(0, 3.2e-9, STEP)
    ck0 = square(t, T, 100e-12, duty0 * T)
    ck180 = square(t, T, 180e-12 + skew, duty180 * T)
    ck3g = square(t, 2 * T, 120e-12, T)
    ck3gb = VDD - ck3g
    start = 120e-12 + T + 15e-12 if ck1g5_after == "fall" else 120e-12 + 15e-12
    ck1g5 = square(t, 4 * T, start, 2 * T)
    return {"t": t, "ck0": ck0, "ck180": ck180, "ck3g": ck3g, "ck3gb": ck3gb, "ck1g5": ck1g5}


def test_crossings_interpolate():
    print("crossings of a ramp")
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(cm.crossings(t, v, 0.25, 1), [0.25, 2.25])
    assert np.allclose(cm.crossings(t, v, 0.25, -1), [1.75])


def test_clock_duty_and_skew():
    print("clock duty and skew")
    figures = cm.clock_figures(clock_set(duty0=0.55, skew=11e-12), VDD, T, 0.5e-9, 3e-9)
    assert figures["clkbuf_duty_pct"] == pytest.approx(55.0, abs=0.2)
    assert figures["clkbuf_skew_ps"] == pytest.approx(3.0, abs=0.2)
    assert figures["clkdiv_ok"] == 1


def test_clock_worst_duty_either_phase():
    print("worst duty picked from either phase")
    first = cm.clock_figures(clock_set(duty0=0.45, duty180=0.52), VDD, T, 0.5e-9, 3e-9)
    second = cm.clock_figures(clock_set(duty0=0.52, duty180=0.45), VDD, T, 0.5e-9, 3e-9)
    assert first["clkbuf_duty_pct"] == pytest.approx(45.0, abs=0.2)
    assert second["clkbuf_duty_pct"] == pytest.approx(45.0, abs=0.2)


def test_skew_sign_does_not_hide():
    print("early ck180 reports a positive skew")
    figures = cm.clock_figures(clock_set(skew=-4e-12), VDD, T, 0.5e-9, 3e-9)
    assert figures["clkbuf_skew_ps"] == pytest.approx(4.0, abs=0.2)


def test_divider_wrong_edge_fails():
    print("ck1g5 on the wrong ck3g edge")
    figures = cm.clock_figures(clock_set(ck1g5_after="rise"), VDD, T, 0.5e-9, 3e-9)
    assert figures["clkdiv_ok"] == 0


def test_divider_wrong_frequency_fails():
    print("ck3g at the clock rate")
    signals = clock_set()
    signals["ck3g"] = square(signals["t"], T, 120e-12, T / 2)
    signals["ck3gb"] = VDD - signals["ck3g"]
    assert cm.clock_figures(signals, VDD, T, 0.5e-9, 3e-9)["clkdiv_ok"] == 0


def slicer_set(rise_delay, fall_delay, latch, hold_b=True):
    """Slicer a alternates, slicer b repeats each sign twice."""
    t = np.arange(0, 1.6e-9, STEP)
    clk = square(t, T, 120e-12, T / 2)
    edges = 120e-12 + T * np.arange(10)
    sign_a = np.where(np.arange(10) % 2 == 0, 1, -1)
    sign_b = np.where((np.arange(10) // 2) % 2 == 0, 1, -1)
    ina = np.full_like(t, 0.02)
    inb = np.full_like(t, 0.002)
    qa = np.zeros_like(t)
    qb = np.zeros_like(t)
    oma = np.full_like(t, VDD)
    opa = np.full_like(t, VDD)
    for index, edge in enumerate(edges):
        span = (t >= edge - T / 2) & (t < edge + T / 2)
        ina[span] = 0.02 * sign_a[index]
        inb[span] = 0.002 * sign_b[index]
        delay = rise_delay if sign_a[index] > 0 else fall_delay
        after = t >= edge + delay
        qa[after] = VDD if sign_a[index] > 0 else 0.0
        inner = (t >= edge + delay - latch) & (t < edge + T / 2)
        (oma if sign_a[index] > 0 else opa)[inner] = 0.0
        later = t >= edge + 25e-12
        qb[later] = VDD if (sign_b[index] > 0 or not hold_b) else 0.0
    smooth = np.ones(40) / 40
    qa = np.convolve(qa, smooth, mode="same")
    qb = np.convolve(qb, smooth, mode="same")
    return {"t": t, "clk": clk, "ina": ina, "qa": qa, "oma": oma, "opa": opa,
            "inb": inb, "qb": qb, "qbb": VDD - qb}


def test_slicer_worst_polarity_both_orders():
    print("slicer delay, worse polarity in both orders")
    one = cm.slicer_figures(slicer_set(20e-12, 30e-12, 8e-12), VDD, T, 0.3e-9)
    two = cm.slicer_figures(slicer_set(30e-12, 20e-12, 8e-12), VDD, T, 0.3e-9)
    assert one["slicer_clk_q_ps"] == pytest.approx(30.0, abs=1.0)
    assert two["slicer_clk_q_ps"] == pytest.approx(30.0, abs=1.0)
    assert one["slicer_sr_ps"] == pytest.approx(8.0, abs=1.0)
    assert one["slicer_ok"] == 1


def test_slicer_stuck_output_fails():
    print("slicer b stuck high")
    figures = cm.slicer_figures(slicer_set(20e-12, 20e-12, 8e-12, hold_b=False), VDD, T, 0.3e-9)
    assert figures["slicer_ok"] == 0


def stair_set(decisions):
    t = np.arange(0, (len(decisions) + 1) * T, STEP)
    clk = square(t, T, 100e-12, T / 2)
    q = np.zeros_like(t)
    for index, decision in enumerate(decisions):
        edge = 100e-12 + index * T
        q[(t >= edge + 20e-12) & (t < edge + T + 20e-12)] = VDD * decision
    return {"t": t, "clk": clk, "q": q}


def test_staircase_threshold():
    print("staircase threshold between the last 0 and the first 1")
    levels = [0.0, 0.01, 0.02, 0.03, 0.04]
    value = cm.staircase_threshold(stair_set([0, 0, 0, 1, 1]), VDD, T, 50e-12, levels)
    assert value == pytest.approx(0.025)


def test_staircase_single_flip_averages():
    print("one flip near the threshold counts by zeros")
    levels = [0.0, 0.01, 0.02, 0.03, 0.04, 0.05]
    value = cm.staircase_threshold(stair_set([0, 0, 1, 0, 1, 1]), VDD, T, 50e-12, levels)
    assert value == pytest.approx(0.025)


def test_carried_threshold_reads_the_input_at_each_edge():
    print("carried threshold from the input level at the clock midpoints")
    signals = stair_set([0, 0, 0, 1, 1])
    carried = 0.1 * np.floor((signals["t"] - 100e-12 + T / 2) / T)
    value = cm.carried_threshold(signals, VDD, T, 50e-12, 5, carried)
    assert value == pytest.approx(0.25)


def test_staircase_faults():
    print("noisy and out-of-range staircases fail")
    levels = [0.0, 0.01, 0.02, 0.03, 0.04, 0.05]
    with pytest.raises(cm.MeasureError):
        cm.staircase_threshold(stair_set([0, 1, 0, 1, 0, 1]), VDD, T, 50e-12, levels)
    levels = levels[:5]
    with pytest.raises(cm.MeasureError):
        cm.staircase_threshold(stair_set([0, 0, 0, 0, 0]), VDD, T, 50e-12, levels)


def test_capture_margins_known():
    print("setup and hold margins against a known data phase")
    t = np.arange(0, 2e-9, STEP)
    clk = square(t, T, 100e-12, T / 2)
    data = square(t, 2 * T, 100e-12 - 30e-12, T)
    signals = {"t": t, "clk": clk, "data": data}
    timing = {"dff_rise": (10e-12, 2e-12)}
    figures = cm.capture_margins(signals, VDD, {"x": [("data", "clk", "dff_rise")]}, timing, 0.3e-9)
    assert figures["capture_x_setup_ps"] == pytest.approx(20.0, abs=0.5)
    assert figures["capture_x_hold_ps"] == pytest.approx(128.0, abs=0.5)


def test_capture_margins_worst_of_two():
    print("worst capture of two, in both orders")
    t = np.arange(0, 2e-9, STEP)
    clk = square(t, T, 100e-12, T / 2)
    early = square(t, 2 * T, 100e-12 - 50e-12, T)
    late = square(t, 2 * T, 100e-12 - 30e-12, T)
    signals = {"t": t, "clk": clk, "early": early, "late": late}
    timing = {"dff_rise": (0.0, 0.0)}
    for order in (("early", "late"), ("late", "early")):
        items = [(name, "clk", "dff_rise") for name in order]
        figures = cm.capture_margins(signals, VDD, {"x": items}, timing, 0.3e-9)
        assert figures["capture_x_setup_ps"] == pytest.approx(30.0, abs=0.5)
        assert figures["capture_x_hold_ps"] == pytest.approx(110.0, abs=0.5)


def test_prbs7_period_and_weight():
    print("PRBS7 period and ones")
    bits = measure.prbs7(254).tolist()
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_match_words_finds_permutation():
    print("output mapping from words")
    bits = measure.prbs7(120).tolist()
    ui = 80e-12
    edges = [index * ui for index in range(120)]
    base = 5
    positions = [3, 0, 1, 2, 7, 4, 5, 6]
    word_times = [(8 * m + base + 8 + 10) * ui for m in range(8)]
    words = [[bits[8 * m + base + position] for m in range(8)] for position in positions]
    found = cm.match_words(words, word_times, bits, edges, ui, 48)
    assert found == [(base, positions)]


def test_match_words_rejects_error():
    print("a wrong bit breaks the mapping")
    bits = measure.prbs7(120).tolist()
    ui = 80e-12
    edges = [index * ui for index in range(120)]
    words = [[bits[8 * m + 5 + position] for m in range(8)] for position in range(8)]
    words[2][4] ^= 1
    word_times = [(8 * m + 23) * ui for m in range(8)]
    assert cm.match_words(words, word_times, bits, edges, ui, 48) == []


def test_flop_pass_and_fail():
    print("flop search pass test")
    t = np.arange(0, 0.8e-9, STEP)
    clk = square(t, T, 100e-12, T / 2)
    good = np.where(t > 100e-12 + 2 * T + 15e-12, VDD, 0.0)
    late = np.where(t > 100e-12 + 2 * T + 40e-12, VDD, 0.0)
    signals = {"t": t, "clk": clk, "good": good, "late": late}
    cases = {"a": ("good", "rise", 1), "b": ("late", "rise", 1)}
    delays = {"a": 15e-12, "b": 15e-12}
    calibration = cm.flop_result(signals, VDD, T, {"a": cases["a"]})
    assert calibration["tcq_a"] == pytest.approx(15e-12, abs=0.5e-12)
    result = cm.flop_result(signals, VDD, T, cases, delays)
    assert result["pass_a"] == 1
    assert result["pass_b"] == 0


def test_missing_and_garbled_files(tmp_path):
    print("missing, garbled and short files fail")
    assert cm.main(["clock", str(tmp_path / "none.txt"), "--vdd", "0.7",
                    "--start", "0", "--stop", "1e-9"]) != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ck0)\n0 0.1\nnot numbers here\n")
    assert cm.main(["clock", str(garbled), "--vdd", "0.7", "--start", "0", "--stop", "1e-9"]) != 0
    partial = tmp_path / "partial.txt"
    write(partial, {"t": np.arange(1000) * 1e-12, "ck0": np.zeros(1000)})
    assert cm.main(["clock", str(partial), "--vdd", "0.7", "--start", "0", "--stop", "1e-9"]) != 0


def test_clock_command_prints_figures(tmp_path, capsys):
    print("clock command end to end")
    path = tmp_path / "clock.txt"
    write(path, clock_set(duty0=0.5, skew=2e-12))
    assert cm.main(["clock", str(path), "--vdd", "0.7", "--start", "0.5e-9", "--stop", "3e-9"]) == 0
    out = capsys.readouterr().out
    assert "clkdiv_ok = 1" in out
    assert "clkbuf_skew_ps = 2" in out


def test_divider_window_starts_between_edges():
    print("window opening between a ck3g fall and its ck1g5 edge")
    figures = cm.clock_figures(clock_set(), VDD, T, 0.61e-9, 3e-9)
    assert figures["clkdiv_ok"] == 1
