import json
import pathlib

import numpy as np
import pytest

from sunward_rx import agcloop
from sunward_rx.agcloop import AgcLoopError, Integrator

EXAMPLE = pathlib.Path(__file__).resolve().parent / "cases" / "lane_model_example.json"


class ThresholdModel:
    """A clean detector: "too large" exactly from a balance code up, on 1/3 dB a code."""

    gain_db = np.arange(64) / 3.0

    def __init__(self, balance):
        self.balance = balance

    def large_signal_db(self, launch):
        return 0.0

    def balance_code(self, launch):
        return self.balance[launch] - 0.5

    def p_too_large(self, code, launch):
        return 1.0 if code >= self.balance[launch] else 0.0


def run(integrator, decisions, run_loop=True, track=False):
    return [integrator.step(decision, run_loop, track) for decision in decisions]


def tracker(code):
    """An integrator as the sequencer leaves it when tracking starts."""
    integrator = Integrator(code)
    integrator.locked = True
    integrator.locked_code = code
    return integrator


def test_clean_threshold_locks_at_the_mean_from_both_sides():
    model = ThresholdModel({100.0: 40})
    decide = lambda code: model.p_too_large(code, 100.0)  # noqa: E731

    # from below: the window of decisions 4 to 19 fits, decisions 20 to 35 average 39.5
    print("lock from code 32, up to a threshold at 40")
    integrator = Integrator(32, 4)
    outcome, codes = agcloop.acquire(integrator, decide)
    assert outcome == "locked"
    assert codes == list(range(33, 41)) + [39, 40] * 13 + [40]
    assert integrator.locked_code == (8 * 39 + 8 * 40 + 8) >> 4 == 40

    # from above: the window of decisions 5 to 20 fits, decisions 21 to 36 average 39.5
    print("lock from code 48, down to the same threshold")
    integrator = Integrator(48, 4)
    outcome, codes = agcloop.acquire(integrator, decide)
    assert outcome == "locked"
    assert codes == list(range(47, 39, -1)) + [39, 40] * 14
    assert integrator.locked_code == 40


def test_lock_averages_the_sixteen_decisions_after_the_window():
    integrator = Integrator(21, 4)
    run(integrator, [0, 1] * 8)
    assert integrator.averaging and not integrator.locked and integrator.locked_code == 21

    # the window that fitted averages 21.5, the next sixteen codes 22.5
    codes = run(integrator, [0, 0] + [1, 0] * 6 + [1])
    assert codes == [22, 23] + [22, 23] * 6 + [22]
    assert not integrator.locked
    integrator.step(0)
    assert integrator.locked and integrator.locked_code == (8 * 22 + 8 * 23 + 8) >> 4 == 23
    assert integrator.code == 23

    # averaging goes on whatever the spread, and the lock stays
    drift = Integrator(21, 4)
    run(drift, [0, 1] * 8)
    assert run(drift, [0] * 16) == list(range(22, 38))
    assert drift.locked and drift.locked_code == (sum(range(22, 38)) + 8) >> 4 == 30
    run(drift, [1] * 20)
    assert drift.locked and drift.locked_code == 30


def test_saturation_at_both_ends():
    integrator = Integrator(61)
    assert run(integrator, [0] * 5) == [62, 63, 63, 63, 63]
    run(integrator, [0] * 10)
    assert not integrator.railed_high
    integrator.step(0)
    assert integrator.railed_high and integrator.code == 63
    integrator.step(1)
    assert not integrator.railed_high and integrator.code == 62

    integrator = Integrator(2)
    assert run(integrator, [1] * 4) == [1, 0, 0, 0]
    run(integrator, [1] * 12)
    assert integrator.railed_low and not integrator.railed_high
    integrator.step(0)
    assert not integrator.railed_low and integrator.code == 1


def test_rail_needs_every_decision_of_the_window():
    integrator = Integrator(63)
    run(integrator, [0] * 15 + [1] + [0])
    assert integrator.code == 63 and not integrator.railed_high
    run(integrator, [0] * 14)
    assert not integrator.railed_high
    integrator.step(0)
    assert integrator.railed_high


def test_lock_band_is_inclusive():
    swing = [0] * 4 + [1] * 4
    narrow = Integrator(30, 4)
    run(narrow, swing * 2)
    assert narrow.averaging
    run(narrow, swing * 2)
    assert narrow.locked and narrow.locked_code == (2 * 256 + 8) >> 4
    tight = Integrator(30, 3)
    run(tight, swing * 4)
    assert not tight.averaging and not tight.locked
    wide = Integrator(30, 4)
    run(wide, ([0] * 5 + [1] * 5) * 5)
    assert not wide.averaging and not wide.locked


def test_noisy_decisions_lock_sixteen_after_the_first_fitting_window():
    rng = np.random.default_rng(11)
    decisions = rng.random(200) < 0.5
    integrator = Integrator(32, 4)
    codes, locked = [], []
    for decision in decisions:
        codes.append(integrator.step(decision))
        locked.append(integrator.locked)
    codes = np.array(codes)
    steps = np.where(decisions, -1, 1)
    assert np.array_equal(np.diff(np.concatenate([[32], codes])), steps)
    windows = np.lib.stride_tricks.sliding_window_view(codes, 16)
    fits = np.flatnonzero(windows.max(axis=1) - windows.min(axis=1) <= 4)
    first = fits[0] + 15
    assert first + 16 < decisions.size
    assert locked == [False] * (first + 16) + [True] * (decisions.size - first - 16)
    assert integrator.locked_code == (int(codes[first + 1:first + 17].sum()) + 8) >> 4


def test_held_steps_keep_the_code_and_count_but_never_lock():
    integrator = Integrator(40)
    assert run(integrator, [1, 0, 1] * 11, run_loop=False) == [40] * 33
    assert integrator.count == 33
    assert not integrator.averaging and not integrator.locked


def test_acquire_outcomes():
    outcome, codes = agcloop.acquire(Integrator(32), lambda code: 0)
    assert outcome == "railed" and len(codes) == 31 and codes[-1] == 63
    outcome, codes = agcloop.acquire(Integrator(32), lambda code: 1)
    assert outcome == "floor" and len(codes) == 32 and codes[-1] == 0
    pattern = iter(([0] * 6 + [1] * 6) * 10)
    outcome, codes = agcloop.acquire(Integrator(32), lambda code: next(pattern), timeout=40)
    assert outcome == "time-out" and len(codes) == 40

    # the time-out also ends an average that has not finished
    pattern = iter([0, 1] * 40)
    integrator = Integrator(32)
    outcome, codes = agcloop.acquire(integrator, lambda code: next(pattern), timeout=24)
    assert outcome == "time-out" and len(codes) == 24 and integrator.averaging


def test_tracking_steps_on_two_net_votes_both_ways():
    integrator = tracker(40)
    assert run(integrator, [1, 0, 1, 0], track=True) == [40] * 4
    assert run(integrator, [0, 0], track=True) == [40, 41]
    assert run(integrator, [1, 0, 1, 1], track=True) == [41, 41, 41, 40]
    assert run(integrator, [0, 1, 0, 0], track=True) == [40, 40, 40, 41]
    assert integrator.locked and integrator.locked_code == 40 and not integrator.fast


def test_tracking_goes_fast_after_four_steps_up():
    integrator = tracker(40)
    assert run(integrator, [0, 0] * 3, track=True) == [40, 41, 41, 42, 42, 43]
    assert not integrator.fast
    assert run(integrator, [0, 0], track=True) == [43, 44]
    assert integrator.fast
    assert run(integrator, [0] * 5, track=True) == [45, 46, 47, 48, 49]

    # the first decision the other way only leaves the fast mode
    assert run(integrator, [1], track=True) == [49]
    assert not integrator.fast and integrator.votes == 0
    assert run(integrator, [1, 1], track=True) == [49, 48]


def test_tracking_goes_fast_after_four_steps_down():
    integrator = tracker(40)
    assert run(integrator, [1, 1] * 4, track=True) == [40, 39, 39, 38, 38, 37, 37, 36]
    assert integrator.fast
    assert run(integrator, [1] * 5, track=True) == [35, 34, 33, 32, 31]
    assert run(integrator, [0], track=True) == [31]
    assert not integrator.fast
    assert run(integrator, [0, 0], track=True) == [31, 32]


def test_tracking_run_counts_only_steps_the_same_way():
    # a step down restarts the run, cancelled votes between steps do not
    integrator = tracker(30)
    run(integrator, [0, 0] * 3 + [1, 1], track=True)
    assert integrator.code == 32 and integrator.run_length == 1 and not integrator.fast
    run(integrator, [0, 0] * 3, track=True)
    assert integrator.code == 35 and integrator.run_length == 3 and not integrator.fast
    assert run(integrator, [0, 1, 1, 0, 0, 0], track=True) == [35, 35, 35, 35, 35, 36]
    assert integrator.fast
    assert run(integrator, [0, 0], track=True) == [37, 38]


def test_tracking_fast_mode_saturates_and_clears_outside_tracking():
    integrator = tracker(59)
    run(integrator, [0, 0] * 4, track=True)
    assert integrator.code == 63 and integrator.fast
    assert run(integrator, [0] * 3, track=True) == [63] * 3
    assert integrator.fast

    integrator = tracker(20)
    run(integrator, [0], track=True)
    assert integrator.votes == 1
    integrator.step(0, run=False)
    assert integrator.votes == 0 and integrator.code == 20
    assert run(integrator, [0, 0], track=True) == [20, 21]


def test_clean_threshold_settle_times():
    model = ThresholdModel({100.0: 40, 200.0: 10, 300.0: 30})
    steps = ((100.0, 200.0), (100.0, 300.0))
    # Tracking at 100 mVppd dithers 40, 40, 39, 39 and its last step before the launch
    # step is down to 39, so three more vote steps (36 after six decisions) make the
    # fast mode. Down to 200: code 13 (3.5 codes above the final 9.5) holds until
    # decision 30, 29.5 decisions after the step. Down to 300: code 33 holds until
    # decision 10, against the final 29.5.
    for order in (steps, steps[::-1]):
        worst, excursion = agcloop.settle(model, steps=order, seeds=(1,))
        assert worst[(100.0, 200.0)] == pytest.approx(29.5 * 0.032)
        assert worst[(100.0, 300.0)] == pytest.approx(9.5 * 0.032)
        assert excursion == pytest.approx(0.5 / 3, abs=0.02)


def test_settle_time_known_record():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    for sign in (1, -1):
        gains = [sign * value for value in (10.0, 5.0, 0.5, -0.5, 0.2, 0.0)]
        found, final = agcloop.settle_time(times, gains, 0.0)
        assert final == pytest.approx(0.0) and found == pytest.approx(2.0)
    found, final = agcloop.settle_time(times, [0.0, 0.0, 0.0, 0.0, 0.0, 3.0], 0.0, final_us=2.0)
    assert final == pytest.approx(1.5) and found is None
    found, final = agcloop.settle_time(times, [9.0, 7.0, 5.5, 4.5, 5.0, 5.0], 0.5, reference=5.0)
    assert final == 5.0 and found == pytest.approx(1.5)


def test_settle_time_rejects_a_garbled_record():
    with pytest.raises(AgcLoopError):
        agcloop.settle_time([0.0, 2.0, 1.0], [1.0, 1.0], 0.0)
    with pytest.raises(AgcLoopError):
        agcloop.settle_time([0.0, 1.0, 2.0], [1.0], 0.0)
    with pytest.raises(AgcLoopError):
        agcloop.settle_time([0.0, 1.0, 2.0], [1.0, 1.0], 5.0)
    with pytest.raises(AgcLoopError):
        Integrator(64)


def test_dither_leaves_out_the_approach():
    for sign in (1, -1):
        gains = [sign * value for value in (5.0, 3.0, 1.0, -0.5, 0.4, -0.2)]
        assert agcloop.dither(gains, 0.0) == pytest.approx(0.5)
        assert agcloop.dither([value + 2.0 for value in gains], 2.0) == pytest.approx(0.5)
    assert agcloop.dither([2.0, 1.0, 0.0, 0.8, -0.3], 0.0) == pytest.approx(0.8)
    for tail in ([0.4, -0.7], [-0.7, 0.4]):
        assert agcloop.dither([3.0, -0.1] + tail, 0.0) == pytest.approx(0.7)
    assert agcloop.dither([1.0, 1.0], 1.0) == 0.0


def test_dither_rejects_a_gain_that_never_arrives():
    with pytest.raises(AgcLoopError):
        agcloop.dither([3.0, 2.0, 1.5], 0.0)
    with pytest.raises(AgcLoopError):
        agcloop.dither([3.0, float("nan"), -1.0], 0.0)
    with pytest.raises(AgcLoopError):
        agcloop.dither([], 0.0)


def test_lock_errors_and_summary():
    model = ThresholdModel({100.0: 40})
    found = agcloop.lock_errors(model, 100.0, 3)
    assert found == [("locked", 0.5)] * 3
    assert agcloop.lock_summary(found) == (0.0, 0.5, 0.5)

    found = [("locked", 0.5), ("locked", -1.2), ("floor", 0.0), ("time-out", 0.1)]
    missed, mean, worst = agcloop.lock_summary(found)
    assert missed == pytest.approx(50.0) and mean == pytest.approx(-0.15) and worst == -1.2
    for found in ([("locked", 1.1), ("locked", -1.4)], [("locked", -1.4), ("locked", 1.1)]):
        assert agcloop.lock_summary(found) == (100.0, pytest.approx(-0.15), -1.4)
    with pytest.raises(AgcLoopError):
        agcloop.lock_summary([])
    with pytest.raises(AgcLoopError):
        agcloop.lock_errors(model, 100.0, 0)


def test_worst_over_seeds_does_not_depend_on_their_order():
    from sunward_rx.lanemodel import LaneModel
    model = LaneModel.load(EXAMPLE)
    steps = ((100.0, 250.0),)
    single = [agcloop.settle(model, steps=steps, seeds=(seed,))[0][steps[0]] for seed in (1, 2)]
    assert single[0] != single[1]
    for seeds in ((1, 2), (2, 1)):
        assert agcloop.settle(model, steps=steps, seeds=seeds)[0][steps[0]] == max(single)


def test_settle_command(capsys, tmp_path):
    assert agcloop.main(["settle", "--model", str(EXAMPLE), "--seeds", "1"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    steps = [float(value) for name, value in lines.items()
             if name.startswith("agc_settle_") and name != "agc_settle_us"]
    assert len(steps) == 6 and float(lines["agc_settle_us"]) == max(steps)
    assert 1.0 < float(lines["agc_settle_100_630_us"]) < 2.0
    assert 0.0 < float(lines["agc_dither_db"]) < 1.0

    garbled = json.loads(EXAMPLE.read_text())
    del garbled["decision"]
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(garbled))
    assert agcloop.main(["settle", "--model", str(path)]) == 1
    assert agcloop.main(["settle", "--model", str(tmp_path / "missing.json")]) == 1
    assert "agc_settle_us" not in capsys.readouterr().out


def test_lock_command(capsys, tmp_path):
    assert agcloop.main(["lock", "--model", str(EXAMPLE), "--launches", "100", "--runs", "20"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == {"agc_lock_miss_100_pct", "agc_lock_error_100_codes",
                          "agc_lock_worst_100_codes"}
    assert 0.0 <= float(lines["agc_lock_miss_100_pct"]) <= 100.0
    assert abs(float(lines["agc_lock_worst_100_codes"])) < 2.0
    assert agcloop.main(["lock", "--model", str(tmp_path / "missing.json")]) == 1
    assert agcloop.main(["lock", "--model", str(EXAMPLE), "--runs", "0"]) == 1
    assert "agc_lock" not in capsys.readouterr().out
