"""Cases of the logic bench, run by cocotb around rx_logic."""

import json
import os

import numpy as np
import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from sunward_rx import agcloop
from logic_tb import (CTRL_AGC_OVERRIDE, CTRL_AGC_TRACK, CTRL_COUNT_CLEAR, CTRL_ELEV_OVERRIDE,
                      CTRL_TAP_OVERRIDE, CTRL_TRIM_OVERRIDE, TRIM_STEP_MV,
                      LogicBench, Result, decode_lms_status, settings, sign_magnitude, tap_value)

TRAIN_LIMIT_US = 40.0
SEARCH_LIMIT_US = 2.0
SETTLE_LIMIT_US = 2.0
SETTLE_WINDOW_US = 3.0
FLOOR_WINDOW_US = 4.0
FLOOR_LAUNCHES = (630.0, 1000.0, 1600.0)
STATE_OFFSET, STATE_WAIT, STATE_AGC, STATE_DONE = 2, 3, 4, 7
STEP_OFFSET, STEP_WAIT, STEP_AGC, STEP_PRBS = 1, 2, 3, 5
REASON_TIMEOUT, REASON_RAILED, REASON_ONES, REASON_ACTIVE = 1, 2, 4, 5
WINDOW_WORDS = 15
DECISION_NS = 32.0

# Offsets at the summer output in mV, even and odd, over both signs and sizes
OFFSETS_MV = ((4.3, -7.6), (-12.2, 0.4), (20.7, -27.3), (-0.6, 15.5), (9.1, -2.1))
# Offsets past the rail, 2 steps beyond code 31 in each direction
RAILED_OFFSETS_MV = (-33.0 * TRIM_STEP_MV, 33.0 * TRIM_STEP_MV)


async def train(bench, launch_mvppd, control=CTRL_AGC_TRACK):
    """Start training and collect what the register port and the outputs show at its end."""
    await bench.start(control)
    outcome, elapsed = await bench.finish(TRAIN_LIMIT_US)
    agc, tap, elev = bench.codes()
    info = {"outcome": outcome, "time_us": elapsed, "agc": agc, "tap": tap_value(tap),
            "elev": elev, "launch": launch_mvppd}
    info["trims"] = bench.trims()
    info["status"] = await bench.status()
    info["trim_status"] = await bench.trim_status()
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
    judge_trims(result, bench, info["trims"], info["trim_status"])
    for name in ("time_us", "agc", "tap", "elev", "errors", "ones"):
        result.figure(name, info[name])
    result.figure("balance_code", expect["balance"])
    result.figure("h1_over_tap_lsb", expect["tap"])
    result.figure("h0_over_level_lsb", expect["elev"])
    result.figure("agc_floor", status["agc_floor"])


def flip_codes(bench):
    """Signed trim codes at which each phase's residual offset crosses zero."""
    return -bench.plant.offsets / bench.plant.trim_step


def trim_tolerance(bench, window=WINDOW_WORDS):
    """Codes that a found trim may lie from its flip point.

    The search itself lands within one step. Noise moves each vote's own
    threshold too: a majority of n decisions in noise of sigma rms flips at
    a residual of 1.25 sigma / sqrt(n) rms, and three of those are allowed.
    """
    spread = 1.2533 * bench.plant.quiet_noise_mv / np.sqrt(8 * window)
    return 1.0 + 3.0 * spread / bench.plant.trim_step


def judge_trims(result, bench, trims, status, label=""):
    """Both trims within the tolerance of their flip points, RAILED only past the rail."""
    tolerance = trim_tolerance(bench)
    found = [tap_value(code) for code in trims]
    flips = flip_codes(bench)
    for phase, value, flip, reported in zip(("even", "odd"), found, flips,
                                            (status["trim_even"], status["trim_odd"])):
        target = float(np.clip(flip, -31, 31))
        result.check(f"{label}{phase} trim within {tolerance:.2f} of its flip point",
                     abs(value - target) <= tolerance and reported == sign_magnitude(value),
                     f"trim {value}, flip point {flip:.2f}, TRIM_STATUS {reported:#04x}")
        railed = status[f"railed_{phase}"]
        past = abs(flip) > 31 + tolerance
        inside = abs(flip) < 31 - tolerance
        result.check(f"{label}{phase} RAILED set only past the rail",
                     railed == 1 if past else (railed == 0 if inside else True),
                     f"railed {railed}, flip point {flip:.2f}")
    result.check(f"{label}calibration done", status["done"] == 1, f"done {status['done']}")
    return found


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
                "PRBS_WORDS": 1024, "ERR_LIMIT": 0, "TRIM_CODE": 0, "OFFSET_CAL": 0x008F,
                "WAIT_TIMEOUT": 1024, "STATUS": 0, "AGC_STATUS": 0x2020, "LMS_STATUS": 0x1000,
                "TRIM_STATUS": 0}
    for name, value in defaults.items():
        found = await bench.read(name)
        result.check(f"{name} resets to {value:#06x}", found == value, f"read {found:#06x}")
    for name, value in (("LOCK_BAND", 7), ("TRIM_CODE", 0x2A05), ("OFFSET_CAL", 0x0034),
                        ("WAIT_TIMEOUT", 0xBEEF)):
        await bench.write(name, value)
        found = await bench.read(name)
        result.check(f"{name} reads back a write", found == value, f"read {found:#06x}")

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
    await bench.write("TRIM_CODE", 0x2A05)
    await bench.write("CTRL", CTRL_AGC_OVERRIDE | CTRL_TAP_OVERRIDE | CTRL_ELEV_OVERRIDE
                      | CTRL_TRIM_OVERRIDE)
    control = await bench.read("CTRL")
    result.check("CTRL reads back the trim override", control == 0x005C, f"read {control:#06x}")
    found = bench.codes() + bench.trims()
    result.check("overrides reach the outputs", found == (45, 37, 9, 5, 42), str(found))
    status = await bench.read("TRIM_STATUS")
    result.check("TRIM_STATUS shows the override codes", status == 0x2A05, f"read {status:#06x}")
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
    await bench.reach(("AGC",), TRAIN_LIMIT_US)
    await Timer(200, unit="ns")
    state = bench.state()
    result.check("reset lands inside training", state == STATE_AGC, f"state {state}")
    await bench.reset_pulse(result)
    result.check("sequencer idle after reset", bench.state() == 0, f"state {bench.state()}")
    bench.quiet()
    info = await train(bench, 100.0)
    judge_training(result, bench, info)
    result.write(directory)


@cocotb.test()
async def launch_below_range(dut):
    """(f) 10 mVppd: the detector never sees it at code 63, so WAIT times out and holds its codes."""
    directory, model, seed = settings()
    result = Result("f_launch_10", dut._log)
    bench = LogicBench(dut, model, 10.0, seed + 3)
    await bench.power_up(result)
    bench.start_plant()
    info = await train(bench, 10.0)
    status = info["status"]
    result.check("training ends in FAIL", info["outcome"] == "fail",
                 f"{info['outcome']} after {info['time_us']:.3f} us")
    result.check("the failing step is WAIT", status["fail_step"] == STEP_WAIT,
                 f"step {status['fail_step']}")
    result.check("the reason is the time-out", status["fail_reason"] == REASON_TIMEOUT,
                 f"reason {status['fail_reason']}")
    result.check("agc held at the top code", info["agc"] == 63, f"agc {info['agc']}")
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


def through_wait(bench, source):
    """A decision source for the AGC step, behind a quiet input in OFFSET and a signal in WAIT."""
    def answer(code):
        state = bench.state()
        if state in (STATE_OFFSET, STATE_WAIT):
            return int(state == STATE_WAIT)
        return source(code)
    return answer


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
    bench.decision_source = through_wait(bench, answer)
    await bench.start()
    reached = await bench.reach(("AGC",), TRAIN_LIMIT_US)
    result.check(f"{label}: training reaches AGC", reached == "AGC", f"state {reached}")
    for _ in range(25 * (len(decisions) + 4)):
        await FallingEdge(dut.ckw)
        if bench.state() != STATE_AGC:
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
    bench.decision_source = through_wait(bench, answer)
    forced = CTRL_AGC_TRACK | CTRL_TAP_OVERRIDE | CTRL_ELEV_OVERRIDE
    bench.start_data()
    bench.quiet()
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


async def calibrate(bench, offsets_mv, control=CTRL_AGC_TRACK):
    """Start training on a quiet input with these offsets and stop it in WAIT.

    Returns the state reached, the trims at the outputs and TRIM_STATUS.
    """
    bench.plant.offsets = np.array(offsets_mv, dtype=float)
    bench.plant.transmitting = False
    await bench.start(control)
    await bench.reach(("OFFSET",), SEARCH_LIMIT_US)
    reached = await bench.reach(("WAIT", "FAIL"), SEARCH_LIMIT_US)
    await FallingEdge(bench.dut.ckw)
    trims = bench.trims()
    return reached, trims, await bench.trim_status()


@cocotb.test()
async def offset_search(dut):
    """(j) offsets of both signs and sizes, without and with noise, then a trimmed training."""
    directory, model, seed = settings()
    result = Result("j_offset_search", dut._log)
    bench = LogicBench(dut, model, 100.0, seed + 6)
    await bench.power_up(result)
    bench.start_plant(transmitter=False)
    worst = {}
    for noise_mv in (0.0, model.noise_mv):
        bench.plant.quiet_noise_mv = noise_mv
        label = "noiseless" if noise_mv == 0 else f"{noise_mv:.2f} mV noise"
        errors = []
        for even, odd in OFFSETS_MV:
            reached, trims, status = await calibrate(bench, (even, odd))
            prefix = f"{label}, {even:+.1f} and {odd:+.1f} mV: "
            result.check(f"{prefix}search ends in WAIT", reached == "WAIT", f"state {reached}")
            found = judge_trims(result, bench, trims, status, prefix)
            errors += [abs(value - flip) for value, flip in zip(found, flip_codes(bench))]
        worst[noise_mv] = max(errors)
    result.figure("worst_error_noiseless_codes", worst[0.0])
    result.figure("worst_error_noise_codes", worst[model.noise_mv])
    result.figure("tolerance_noise_codes", trim_tolerance(bench))

    # Train through to DONE on the last offsets
    bench.quiet()
    info = await train(bench, 100.0)
    judge_training(result, bench, info)
    result.write(directory)


@cocotb.test()
async def offset_railed(dut):
    """(k) offsets just past the rail: both phases rail, RAILED is set and training ends in DONE."""
    directory, model, seed = settings()
    result = Result("k_offset_railed", dut._log)
    bench = LogicBench(dut, model, 100.0, seed + 7, offsets_mv=RAILED_OFFSETS_MV)
    await bench.power_up(result)
    bench.start_plant()
    info = await train(bench, 100.0)
    judge_training(result, bench, info)
    status = info["trim_status"]
    result.check("both phases railed", (status["railed_even"], status["railed_odd"]) == (1, 1),
                 f"even {status['railed_even']}, odd {status['railed_odd']}")
    result.check("codes +31 and -31", [tap_value(code) for code in info["trims"]] == [31, -31],
                 str([tap_value(code) for code in info["trims"]]))
    result.write(directory)


@cocotb.test()
async def offset_live_input(dut):
    """(l) PRBS7 present at the start: OFFSET fails with ACTIVE and leaves no trim code."""
    directory, model, seed = settings()
    result = Result("l_offset_active", dut._log)
    bench = LogicBench(dut, model, 100.0, seed + 8, offsets_mv=(6.0, -6.0))
    await bench.power_up(result)
    bench.plant.transmitting = True
    bench.start_plant(transmitter=False)
    searched = []

    async def watch_search():
        while True:
            await FallingEdge(dut.ckw)
            if dut.sequencer.cal_run.value == 1:
                searched.append(bench.now_us())

    watcher = cocotb.start_soon(watch_search())
    info = await train(bench, 100.0)
    watcher.cancel()
    status = info["status"]
    result.check("training ends in FAIL", info["outcome"] == "fail",
                 f"{info['outcome']} after {info['time_us']:.3f} us")
    result.check("the failing step is OFFSET with reason ACTIVE",
                 (status["fail_step"], status["fail_reason"]) == (STEP_OFFSET, REASON_ACTIVE),
                 f"step {status['fail_step']} reason {status['fail_reason']}")
    result.check("within the 16 decisions of the quiet check",
                 info["time_us"] <= 17 * DECISION_NS * 1e-3, f"{info['time_us']:.3f} us")
    result.check("the search never ran", not searched, f"{len(searched)} clocks of search")
    result.check("no trim code at the outputs", info["trims"] == (0, 0), str(info["trims"]))
    trim = info["trim_status"]
    result.check("TRIM_STATUS shows no code and no result",
                 all(value == 0 for value in trim.values()), str(trim))
    result.check("agc held at code 63", info["agc"] == 63, f"agc {info['agc']}")
    result.figure("time_us", info["time_us"])
    result.write(directory)


@cocotb.test()
async def offset_with_tap(dut):
    """(m) a tap code of 5 through the override gives the trims of tap code 0."""
    directory, model, seed = settings()
    result = Result("m_offset_tap", dut._log)
    bench = LogicBench(dut, model, 100.0, seed + 9)
    await bench.power_up(result)
    bench.start_plant(transmitter=False)
    bench.plant.quiet_noise_mv = 0.0
    live_tap = []

    async def watch_tap():
        while True:
            await FallingEdge(dut.ckw)
            if dut.sequencer.cal_run.value == 1 and int(dut.tap.value) != 0:
                live_tap.append(int(dut.tap.value))

    watcher = cocotb.start_soon(watch_tap())
    found = {}
    for offsets in ((3.3, -4.1), (-1.7, 2.6)):
        for tap in (5, 0):
            await bench.write("TAP_CODE", tap)
            reached, trims, status = await calibrate(bench, offsets,
                                                     CTRL_AGC_TRACK | CTRL_TAP_OVERRIDE)
            label = f"tap {tap}, {offsets[0]:+.1f} and {offsets[1]:+.1f} mV: "
            result.check(f"{label}search ends in WAIT", reached == "WAIT", f"state {reached}")
            found[offsets, tap] = [tap_value(code) for code in trims]
            judge_trims(result, bench, trims, status, label)
            lms = decode_lms_status(await bench.read("LMS_STATUS"))
            result.check(f"{label}the override still holds the loop's tap", lms["tap"] == tap,
                         f"LMS_STATUS tap {lms['tap']}")
        result.check(f"{offsets[0]:+.1f} and {offsets[1]:+.1f} mV: tap 5 gives the trims of tap 0",
                     found[offsets, 5] == found[offsets, 0],
                     f"tap 5 {found[offsets, 5]}, tap 0 {found[offsets, 0]}")
    watcher.cancel()
    result.check("tap output 0 throughout the search", not live_tap,
                 f"{len(live_tap)} clocks with tap {sorted(set(live_tap))}")
    result.write(directory)


@cocotb.test()
async def reset_in_search(dut):
    """(n) a reset in the middle of the search, then a clean calibration and training."""
    directory, model, seed = settings()
    result = Result("n_offset_reset", dut._log)
    bench = LogicBench(dut, model, 100.0, seed + 10, offsets_mv=(-8.4, 5.2))
    await bench.power_up(result)
    bench.start_plant()
    await bench.start()
    for _ in range(int(SEARCH_LIMIT_US * 1e3 / 1.28)):
        await FallingEdge(dut.ckw)
        if dut.sequencer.cal_run.value == 1:
            break
    await Timer(60, unit="ns")
    in_search = dut.sequencer.cal_run.value == 1 and int(dut.calibration.done.value) == 0
    result.check("reset lands inside the search", in_search,
                 f"state {bench.state()}, trims {bench.trims()}")
    await bench.reset_pulse(result)
    result.check("sequencer idle after reset", bench.state() == 0, f"state {bench.state()}")
    for name, value in (("TRIM_STATUS", 0), ("TRIM_CODE", 0), ("OFFSET_CAL", 0x008F)):
        found = await bench.read(name)
        result.check(f"{name} at {value:#06x} after reset", found == value, f"read {found:#06x}")
    bench.quiet()
    info = await train(bench, 100.0)
    judge_training(result, bench, info)
    result.write(directory)


@cocotb.test()
async def wait_timeout(dut):
    """(o) the transmitter never starts: WAIT times out after WAIT_TIMEOUT decisions."""
    directory, model, seed = settings()
    result = Result("o_wait_timeout", dut._log)
    bench = LogicBench(dut, model, 100.0, seed + 11, offsets_mv=(2.2, -3.9))
    await bench.power_up(result)
    bench.start_plant(transmitter=False)
    limit = 64
    await bench.write("WAIT_TIMEOUT", limit)
    await bench.start()
    reached = await bench.reach(("WAIT", "FAIL"), SEARCH_LIMIT_US)
    entered = bench.now_us()
    outcome, elapsed = await bench.finish(TRAIN_LIMIT_US)
    waited = bench.now_us() - entered
    status = await bench.status()
    result.check("training reaches WAIT", reached == "WAIT", f"state {reached}")
    result.check("training ends in FAIL", outcome == "fail", f"{outcome} after {elapsed:.3f} us")
    result.check("the failing step is WAIT with reason time-out",
                 (status["fail_step"], status["fail_reason"]) == (STEP_WAIT, REASON_TIMEOUT),
                 f"step {status['fail_step']} reason {status['fail_reason']}")
    # The first decision in WAIT may come from a strobe already under way
    result.check(f"WAIT lasts {limit - 1} to {limit + 1} decision periods",
                 (limit - 1) * DECISION_NS <= waited * 1e3 <= (limit + 1) * DECISION_NS,
                 f"{waited:.3f} us")
    trims = bench.trims()
    judge_trims(result, bench, trims, await bench.trim_status())
    held = bench.codes() + trims
    await Timer(1, unit="us")
    result.check("codes held after FAIL, agc at 63",
                 bench.codes() + bench.trims() == held and held[0] == 63,
                 f"{held} then {bench.codes() + bench.trims()}")
    result.figure("wait_us", waited)
    result.write(directory)


@cocotb.test()
async def train_one(dut):
    """One training at the harness's launch, for the lane bench."""
    directory, model, seed = settings()
    launch = float(os.environ["LOGIC_LAUNCH"])
    trim_step = float(os.environ["LOGIC_TRIM_STEP"])
    result = Result("train", dut._log)
    bench = LogicBench(dut, model, launch, seed, trim_step_mv=trim_step)
    await bench.power_up(result)
    bench.start_plant()
    info = await train(bench, launch)
    bench.write_trace(directory / "train_trace.csv")
    status = info["status"]
    summary = {"train_state": 1 if info["outcome"] == "done" else 0,
               "train_fail_step": status["fail_step"], "train_fail_reason": status["fail_reason"],
               "agc_code": info["agc"], "tap_code": int(dut.tap.value),
               "trim_even_code": info["trims"][0], "trim_odd_code": info["trims"][1],
               "elev_code": info["elev"], "train_us": info["time_us"],
               "balance_code": model.balance_code(launch),
               "train_errors": info["errors"], "agc_floor": status["agc_floor"],
               "unknown_outputs": len(result.unknown)}
    (directory / "train.json").write_text(json.dumps(summary, indent=1) + "\n")
