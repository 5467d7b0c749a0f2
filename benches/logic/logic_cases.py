"""Cases of the logic bench, run by cocotb around rx_logic."""

import json
import os

import numpy as np
import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from sunward_rx import agcloop
from logic_tb import (CTRL_AGC_OVERRIDE, CTRL_AGC_TRACK, CTRL_COUNT_CLEAR, CTRL_ELEV_OVERRIDE,
                CTRL_TAP_OVERRIDE, LogicBench, Result, settings, tap_value)

TRAIN_LIMIT_US = 40.0
SETTLE_LIMIT_US = 2.0
SETTLE_WINDOW_US = 3.0
FLOOR_WINDOW_US = 4.0
FLOOR_LAUNCHES = (630.0, 1000.0, 1600.0)
STATE_AGC = 2
STATE_DONE = 5
STEP_AGC, STEP_PRBS = 1, 3
REASON_TIMEOUT, REASON_RAILED, REASON_ONES = 1, 2, 4


async def train(bench, launch_mvppd, control=CTRL_AGC_TRACK):
    """Start training and collect what the register port and the outputs show at its end."""
    await bench.start(control)
    outcome, elapsed = await bench.finish(TRAIN_LIMIT_US)
    agc, tap, elev = bench.codes()
    info = {"outcome": outcome, "time_us": elapsed, "agc": agc, "tap": tap_value(tap),
            "elev": elev, "launch": launch_mvppd}
    info["status"] = await bench.status()
    info["errors"] = await bench.read("ERR_COUNT")
    info["ones"] = await bench.read("ONES_COUNT")
    info["window"] = await bench.read("PRBS_WORDS")
    return info


def judge_training(result, bench, info):
    """Checks of a training that must end in DONE with the model's codes.

    The tap and level targets are limited to the ranges of their codes, since
    a loop can do no better than its rail when the cursor lies beyond its DAC.
    """
    status = info["status"]
    result.check("training ends in DONE", info["outcome"] == "done",
                 f"{info['outcome']} after {info['time_us']:.3f} us, "
                 f"step {status['fail_step']} reason {status['fail_reason']}")
    expect = bench.expected(info["launch"], info["agc"])
    tap_target = float(np.clip(expect["tap"], -31, 31))
    elev_target = float(np.clip(expect["elev"], 0, 31))
    result.check("agc within one code of the balance code",
                 abs(info["agc"] - expect["balance"]) <= 1,
                 f"agc {info['agc']}, balance {expect['balance']:.2f}")
    result.check("tap within 2 of h1 over the tap step", abs(info["tap"] - tap_target) <= 2,
                 f"tap {info['tap']}, target {tap_target:.2f} of {expect['tap']:.2f}")
    result.check("elev within 2 of h0 over the level step", abs(info["elev"] - elev_target) <= 2,
                 f"elev {info['elev']}, target {elev_target:.2f} of {expect['elev']:.2f}")
    result.check("no PRBS errors", info["errors"] == 0, f"{info['errors']} errors")
    bits = 16 * max(info["window"], 1)
    result.check("ones within 45 to 56 % of the window", 0.45 <= info["ones"] / bits <= 0.56,
                 f"{info['ones']} ones in {bits} bits")
    for name in ("time_us", "agc", "tap", "elev", "errors", "ones"):
        result.figure(name, info[name])
    result.figure("balance_code", expect["balance"])
    result.figure("h1_over_tap_lsb", expect["tap"])
    result.figure("h0_over_level_lsb", expect["elev"])
    result.figure("agc_floor", status["agc_floor"])


async def launch_step(bench, result, launch_mvppd, label="", key=""):
    """Step the launch of a trained lane and time the gain into 1 dB of the new balance gain.

    label goes before the names of the checks and key before the names of
    the figures, for a case that steps more than once.
    """
    dut = bench.dut
    result.check(f"{label}trained before the step", dut.done.value == 1)
    start = bench.now_us()
    mark = len(bench.strobes)
    bench.plant.launch = float(launch_mvppd)
    await Timer(int(SETTLE_WINDOW_US * 1e6), unit="ps")
    strobes = bench.strobes[mark:]
    if len(strobes) < 2:
        result.check(f"{label}strobes after the step", False, f"{len(strobes)} strobes")
        return
    times = [start] + [time for time, _ in strobes[1:]] + [bench.now_us()]
    gains = bench.model.gain_db[[code for _, code in strobes]]
    reference = bench.balance_gain_db(launch_mvppd)
    settled, _ = agcloop.settle_time(times, gains, start, reference=reference)
    result.check(f"{label}gain within 1 dB of the balance gain within 2 us",
                 settled is not None and settled <= SETTLE_LIMIT_US,
                 f"settled after {settled} us, balance gain {reference:.2f} dB, "
                 f"last code {strobes[-1][1]}")
    if settled is not None:
        result.figure(f"{key}settle_us", settled)
    result.figure(f"{key}agc", strobes[-1][1])
    result.figure(f"{key}balance_code", bench.model.balance_code(launch_mvppd))


def floor_launch(model):
    """The first launch from the top of the range up at which code 0 is surely too large."""
    for launch in FLOOR_LAUNCHES:
        if model.p_too_large(0, launch) == 1.0:
            return launch
    return None


async def floor_track(bench, result):
    """Step a tracking lane to a launch beyond its floor and back, and follow agc_floor."""
    status = await bench.status()
    result.check("agc_floor clear while tracking in range",
                 status["agc_floor"] == 0 and status["state"] == STATE_DONE,
                 f"floor {status['agc_floor']} state {status['state']} agc {bench.codes()[0]}")
    launch = floor_launch(bench.model)
    if not result.check("the model has a launch at which code 0 is too large", launch is not None,
                        f"{launch} of {FLOOR_LAUNCHES} mVppd"):
        return
    result.figure("floor_launch", launch)

    # Step beyond the floor and let the integrator rest there
    bench.plant.launch = launch
    mark = len(bench.strobes)
    await Timer(int(FLOOR_WINDOW_US * 1e6), unit="ps")
    status = await bench.status()
    codes = [code for _, code in bench.strobes[mark:]]
    result.check("agc_floor set at code 0 while tracking",
                 status["agc_floor"] == 1 and codes[-1:] == [0] and status["state"] == STATE_DONE,
                 f"{launch:g} mVppd, floor {status['agc_floor']} state {status['state']} "
                 f"last code {codes[-1:]}")
    result.check("the floor is not a failure",
                 (status["fail_step"], status["fail_reason"]) == (0, 0)
                 and bench.dut.done.value == 1,
                 f"step {status['fail_step']} reason {status['fail_reason']}")

    # Step back into range and regulate again
    await launch_step(bench, result, 100.0, "back at 100 mVppd: ", "back_")
    status = await bench.status()
    result.check("agc_floor cleared back in range",
                 status["agc_floor"] == 0 and status["state"] == STATE_DONE,
                 f"floor {status['agc_floor']} state {status['state']} agc {bench.codes()[0]}")


@cocotb.test()
async def reset(dut):
    """Outputs known from an unknown start, and the register reset values."""
    directory, model, seed = settings()
    result = Result("reset", dut._log)
    bench = LogicBench(dut, model, 100.0, seed)
    await bench.power_up(result)
    defaults = {"CTRL": 0x0002, "AGC_CODE": 32, "TAP_CODE": 0, "ELEV_CODE": 16, "LOCK_BAND": 4,
                "AGC_TIMEOUT": 256, "TAP_TIMEOUT": 8192, "PRBS_TIMEOUT": 2048,
                "PRBS_WORDS": 1024, "ERR_LIMIT": 0, "STATUS": 0}
    for name, value in defaults.items():
        found = await bench.read(name)
        result.check(f"{name} resets to {value:#06x}", found == value, f"read {found:#06x}")
    await bench.write("LOCK_BAND", 7)
    found = await bench.read("LOCK_BAND")
    result.check("LOCK_BAND reads back a write", found == 7, f"read {found}")

    # Measure the strobe in word clocks
    levels = []
    for _ in range(200):
        await FallingEdge(dut.ckw)
        levels.append(int(dut.ckdet.value))
    edges = np.flatnonzero(np.diff(levels)) + 1
    runs = {(levels[first], int(last - first)) for first, last in zip(edges[:-1], edges[1:])}
    result.check("ckdet is 12 word clocks high and 13 low", runs == {(1, 12), (0, 13)},
                 str(sorted(runs)))

    # Force every code through the registers
    await bench.write("AGC_CODE", 45)
    await bench.write("TAP_CODE", 32 | 5)
    await bench.write("ELEV_CODE", 9)
    await bench.write("CTRL", CTRL_AGC_OVERRIDE | CTRL_TAP_OVERRIDE | CTRL_ELEV_OVERRIDE)
    await bench.read("STATUS")
    result.check("overrides reach the outputs", bench.codes() == (45, 37, 9), str(bench.codes()))
    result.write(directory)


@cocotb.test()
async def train_and_steps(dut):
    """(a) training at 100 mVppd, (c) a step up, (d) a step down and (i) the floor with tracking."""
    directory, model, seed = settings()
    trained = Result("a_train_100", dut._log)
    bench = LogicBench(dut, model, 100.0, seed)
    await bench.power_up(trained)
    bench.start_plant()
    info = await train(bench, 100.0)
    judge_training(trained, bench, info)
    bench.write_trace(directory / "logic_train_trace.csv")
    before = await bench.read("WORD_COUNT")
    await bench.write("CTRL", CTRL_AGC_TRACK | CTRL_COUNT_CLEAR)
    after = await bench.read("WORD_COUNT")
    trained.check("the counter clear restarts the word count", before > 100 and after < 10,
                  f"{before} words before, {after} after")
    trained.write(directory)

    up = Result("c_step_up", dut._log)
    await launch_step(bench, up, 630.0)
    up.write(directory)

    down = Result("d_step_down", dut._log)
    await launch_step(bench, down, 100.0)
    down.write(directory)

    floor = Result("i_floor_track", dut._log)
    await floor_track(bench, floor)
    floor.write(directory)


@cocotb.test()
async def train_630(dut):
    """(b) training at 630 mVppd."""
    directory, model, seed = settings()
    result = Result("b_train_630", dut._log)
    bench = LogicBench(dut, model, 630.0, seed + 1)
    await bench.power_up(result)
    bench.start_plant()
    info = await train(bench, 630.0)
    judge_training(result, bench, info)
    result.write(directory)


@cocotb.test()
async def reset_in_training(dut):
    """(e) a reset in the middle of the AGC step, then a clean training."""
    directory, model, seed = settings()
    result = Result("e_reset_retrain", dut._log)
    bench = LogicBench(dut, model, 100.0, seed + 2)
    await bench.power_up(result)
    bench.start_plant()
    await bench.start()
    await Timer(600, unit="ns")
    state = bench.state()
    result.check("reset lands inside training", state == STATE_AGC, f"state {state}")
    await bench.reset_pulse(result)
    result.check("sequencer idle after reset", bench.state() == 0, f"state {bench.state()}")
    info = await train(bench, 100.0)
    judge_training(result, bench, info)
    result.write(directory)


@cocotb.test()
async def launch_below_range(dut):
    """(f) 10 mVppd: the AGC rails high, training fails at AGC and holds its codes."""
    directory, model, seed = settings()
    result = Result("f_launch_10", dut._log)
    bench = LogicBench(dut, model, 10.0, seed + 3)
    await bench.power_up(result)
    bench.start_plant()
    info = await train(bench, 10.0)
    status = info["status"]
    result.check("training ends in FAIL", info["outcome"] == "fail",
                 f"{info['outcome']} after {info['time_us']:.3f} us")
    result.check("the failing step is AGC", status["fail_step"] == STEP_AGC,
                 f"step {status['fail_step']}")
    result.check("the reason is the rail", status["fail_reason"] == REASON_RAILED,
                 f"reason {status['fail_reason']}")
    result.check("agc at the top code", info["agc"] == 63, f"agc {info['agc']}")
    held = bench.codes()
    await Timer(2, unit="us")
    result.check("codes held after FAIL", bench.codes() == held and dut.fail.value == 1,
                 f"{held} then {bench.codes()}")
    result.figure("time_us", info["time_us"])
    result.figure("agc", info["agc"])
    result.write(directory)


@cocotb.test()
async def data_stuck_at_zero(dut):
    """(g) data stuck at 0 with the tap and level forced: PRBS fails on its ones count."""
    directory, model, seed = settings()
    result = Result("g_stuck_zero", dut._log)
    bench = LogicBench(dut, model, 100.0, seed + 4, stuck=0)
    await bench.power_up(result)
    bench.start_plant()
    control = CTRL_AGC_TRACK | CTRL_TAP_OVERRIDE | CTRL_ELEV_OVERRIDE
    info = await train(bench, 100.0, control)
    status = info["status"]
    result.check("training ends in FAIL", info["outcome"] == "fail",
                 f"{info['outcome']} after {info['time_us']:.3f} us")
    result.check("the failing step is PRBS", status["fail_step"] == STEP_PRBS,
                 f"step {status['fail_step']}")
    result.check("the reason is the ones count", status["fail_reason"] == REASON_ONES,
                 f"reason {status['fail_reason']}")
    result.check("the error count alone would pass", info["errors"] == 0,
                 f"{info['errors']} errors, {info['ones']} ones")
    result.figure("time_us", info["time_us"])
    result.figure("ones", info["ones"])
    result.write(directory)


async def mirror_segment(bench, result, label, decisions, lock_band, timeout=agcloop.AGC_TIMEOUT):
    """Feed one decision sequence to the RTL and to agcloop, and compare the codes."""
    dut = bench.dut
    integrator = agcloop.Integrator(agcloop.START_CODE, lock_band)
    replay = iter(decisions)
    outcome, expected = agcloop.acquire(integrator, lambda code: next(replay), timeout)

    seen = {}

    def answer(code):
        count = int(dut.integrator.decisions.value)
        seen[count] = code
        return decisions[count] if count < len(decisions) else 0

    await bench.write("LOCK_BAND", lock_band)
    await bench.write("AGC_TIMEOUT", timeout)
    bench.decision_source = answer
    await bench.start()
    entered = False
    for _ in range(25 * (len(decisions) + 4)):
        await FallingEdge(dut.ckw)
        entered = entered or bench.state() == STATE_AGC
        if entered and bench.state() != STATE_AGC:
            break
    taken = int(dut.integrator.decisions.value)
    status = await bench.status()
    await RisingEdge(dut.ckdet)
    await FallingEdge(dut.ckw)

    found = [seen.get(count) for count in range(1, len(expected) + 1)]
    result.check(f"{label}: codes equal the mirror's", found == expected,
                 f"{len(expected)} decisions, mirror ends {expected[-3:]}, RTL ends {found[-3:]}")
    result.check(f"{label}: decisions taken", taken == len(expected),
                 f"RTL {taken}, mirror {len(expected)}")
    rtl = {"locked": (0, 0), "floor": (0, 0), "railed": (STEP_AGC, REASON_RAILED),
           "time-out": (STEP_AGC, REASON_TIMEOUT)}[outcome]
    floor = 1 if outcome == "floor" else 0
    result.check(f"{label}: outcome {outcome}",
                 (status["fail_step"], status["fail_reason"]) == rtl
                 and status["agc_floor"] == floor,
                 f"step {status['fail_step']} reason {status['fail_reason']} "
                 f"floor {status['agc_floor']}")
    return outcome, expected[-1]


async def track_segment(bench, result, label, start_code, decide, count):
    """Track from a forced code in DONE, and compare the RTL's codes and fast mode with agcloop's.

    decide(index, code) gives the decision for the index-th tracking decision.
    Training runs with every code forced, and the AGC code is released just
    after a decision, so that the next decision is the first that tracks.
    Returns the mirror's fast flags.
    """
    dut = bench.dut
    given, seen, fast = {}, {}, {}
    first = None

    def answer(code):
        index = int(dut.integrator.decisions.value)
        seen[index] = code
        fast[index] = int(dut.integrator.fast.value)
        given[index] = decide(index - first, code) if first is not None and index >= first \
            else index % 2
        return given[index]

    await bench.write("AGC_CODE", start_code)
    await bench.write("PRBS_WORDS", 64)
    await bench.write("ERR_LIMIT", 0xFFFF)
    bench.decision_source = answer
    forced = CTRL_AGC_TRACK | CTRL_TAP_OVERRIDE | CTRL_ELEV_OVERRIDE
    bench.start_data()
    await bench.start(forced | CTRL_AGC_OVERRIDE)
    await bench.leave_end()
    outcome, elapsed = await bench.finish(TRAIN_LIMIT_US)
    bench.stop_data()
    result.check(f"{label}: training with the codes forced ends in DONE",
                 outcome == "done" and bench.state() == STATE_DONE,
                 f"{outcome} after {elapsed:.3f} us")

    # Release the code just after a decision
    while True:
        await FallingEdge(dut.ckw)
        if dut.integrator.take.value == 1:
            break
    await bench.write("CTRL", forced)
    first = int(dut.integrator.decisions.value)
    result.check(f"{label}: tracking when the code is released",
                 bench.state() == STATE_DONE and dut.integrator.track.value == 1
                 and dut.integrator.force_code.value == 0, f"state {bench.state()}")
    while int(dut.integrator.decisions.value) < first + count:
        await FallingEdge(dut.ckw)
    await RisingEdge(dut.ckdet)
    await FallingEdge(dut.ckw)

    integrator = agcloop.Integrator(start_code)
    expected, modes = [], []
    for index in range(first, first + count):
        expected.append(integrator.step(given[index], track=True))
        modes.append(int(integrator.fast))
    found = [seen.get(index) for index in range(first + 1, first + count + 1)]
    flags = [fast.get(index) for index in range(first + 1, first + count + 1)]
    result.check(f"{label}: codes equal the mirror's", found == expected,
                 f"{count} decisions from {start_code}, mirror ends {expected[-3:]}, "
                 f"RTL ends {found[-3:]}")
    result.check(f"{label}: fast mode equals the mirror's", flags == modes,
                 f"mirror fast on {sum(modes)} decisions, "
                 f"RTL on {sum(flag or 0 for flag in flags)}")
    return modes


@cocotb.test()
async def agc_mirror(dut):
    """(h) the RTL's code sequence against agcloop's for the same decisions."""
    directory, model, seed = settings()
    result = Result("h_agc_mirror", dut._log)
    bench = LogicBench(dut, model, 100.0, seed + 5)
    await bench.power_up(result)
    bench.start_plant(data=False)

    # Closed loop at 100 mVppd, drawn once from the model
    rng = np.random.default_rng([seed, 5])
    loop = agcloop.Integrator()
    drawn = []

    def draw(code):
        drawn.append(int(rng.random() < model.p_too_large(code, 100.0)))
        return drawn[-1]

    agcloop.acquire(loop, draw)
    ends = [await mirror_segment(bench, result, "model at 100 mVppd", drawn, 4)]

    # Random walk with no lock band, then up to the top rail
    walk = [int(value) for value in np.random.default_rng([seed, 6]).random(150) < 0.5] + [0] * 80
    ends.append(await mirror_segment(bench, result, "walk to the top", walk, 0))

    # Down to the gain floor
    ends.append(await mirror_segment(bench, result, "down to the floor", [1] * 40, 4))

    # Swings wider than the band until the time-out
    swing = ([0] * 6 + [1] * 6) * 5
    ends.append(await mirror_segment(bench, result, "swing to the time-out", swing, 4, 40))

    # Window fits at 32.5, the sixteen decisions after it average 33.5
    average = [0, 1] * 8 + [0, 0] + [1, 0] * 7
    ends.append(await mirror_segment(bench, result, "lock on the next sixteen", average, 4))

    # Time-out while the average runs
    ends.append(await mirror_segment(bench, result, "time-out while averaging", [0, 1] * 20,
                                     4, 24))

    outcomes = [outcome for outcome, _ in ends]
    result.check("segments reach lock, rail, floor and time-out",
                 outcomes == ["locked", "railed", "floor", "time-out", "locked", "time-out"],
                 str(outcomes))
    result.check("lock takes the mean of the sixteen decisions after the window",
                 ends[4][1] == 34, f"locked code {ends[4][1]}")

    # Votes, runs of four both ways, fast mode and its exits, then the top rail
    pattern = ([1, 0, 1, 0] + [0, 0] + [1, 1] + [0, 0] * 4 + [0] * 5 + [1] + [1, 1] * 4
               + [1] * 6 + [0] + [0, 1, 1, 0, 0, 0] + [0, 0] * 3 + [0] * 25)
    modes = await track_segment(bench, result, "tracking pattern", 40,
                                lambda index, code: pattern[index] if index < len(pattern)
                                else 0, len(pattern))
    entries = sum(1 for before, after in zip([0] + modes, modes) if after and not before)
    result.check("tracking pattern: fast mode entered three times", entries == 3,
                 f"{entries} entries")
    status = await bench.read("AGC_STATUS")
    result.check("AGC_STATUS shows the fast mode at the top rail",
                 status == (40 << 8 | 1 << 6 | 63), f"read {status:#06x}")

    # Closed loop tracking across the launch range, both ways
    for launch, start_code in ((250.0, 51), (100.0, 0)):
        draws = np.random.default_rng([seed, 7, int(launch)])

        def closed(index, code, draws=draws, launch=launch):
            return int(draws.random() < model.p_too_large(code, launch))

        modes = await track_segment(bench, result,
                                    f"model at {launch:g} mVppd from code {start_code}",
                                    start_code, closed, 70)
        result.check(f"model at {launch:g} mVppd: fast mode entered and left",
                     any(modes) and not modes[-1], f"fast on {sum(modes)} of 70 decisions")
    result.write(directory)


@cocotb.test()
async def train_one(dut):
    """One training at the harness's launch, for the lane bench."""
    directory, model, seed = settings()
    launch = float(os.environ["LOGIC_LAUNCH"])
    result = Result("train", dut._log)
    bench = LogicBench(dut, model, launch, seed)
    await bench.power_up(result)
    bench.start_plant()
    info = await train(bench, launch)
    bench.write_trace(directory / "train_trace.csv")
    status = info["status"]
    summary = {"train_state": 1 if info["outcome"] == "done" else 0,
               "train_fail_step": status["fail_step"], "train_fail_reason": status["fail_reason"],
               "agc_code": info["agc"], "tap_code": int(dut.tap.value),
               "elev_code": info["elev"], "train_us": info["time_us"],
               "balance_code": model.balance_code(launch),
               "train_errors": info["errors"], "agc_floor": status["agc_floor"],
               "unknown_outputs": len(result.unknown)}
    (directory / "train.json").write_text(json.dumps(summary, indent=1) + "\n")
