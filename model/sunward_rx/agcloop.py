"""AGC loop: the logic's integrator and its settling around the lane model."""

import argparse
import sys
from collections import deque

import numpy as np

from sunward_rx.lanemodel import LaneModel, ModelError

DECISION_US = 0.032
HISTORY = 16
TOP_CODE = 63
START_CODE = 32
LOCK_BAND = 4
VOTES = 2
RUN = 4
AGC_TIMEOUT = 256
COUNT_LIMIT = 0xFFFF

STEPS = ((100.0, 630.0), (630.0, 100.0), (100.0, 250.0), (250.0, 100.0),
         (250.0, 630.0), (630.0, 250.0))
SEEDS = (1, 2, 3, 4, 5)


class AgcLoopError(Exception):
    pass


class Integrator:
    """The integrator of the logic, one comparator decision at a time."""

    def __init__(self, code=START_CODE, lock_band=LOCK_BAND):
        self.lock_band = lock_band
        self.clear(code)

    def clear(self, code):
        if not 0 <= code <= TOP_CODE:
            raise AgcLoopError(f"code {code} outside 0..{TOP_CODE}")
        self.code = int(code)
        self.codes = deque(maxlen=HISTORY)
        self.too_large = deque(maxlen=HISTORY)
        self.count = 0
        self.averaging = False
        self.averaged = 0
        self.locked = False
        self.locked_code = self.code
        self.stop_tracking()

    def stop_tracking(self):
        self.votes = 0
        self.run_up = False
        self.run_length = 0
        self.fast = False

    def move(self, up):
        self.code = min(TOP_CODE, self.code + 1) if up else max(0, self.code - 1)

    def track(self, up):
        """One tracking decision: a step on two net votes, or on each decision when fast."""
        if self.fast:
            if up == self.run_up:
                self.move(up)
            else:
                self.fast = False
                self.run_length = 0
            return
        self.votes += 1 if up else -1
        if abs(self.votes) < VOTES:
            return
        self.votes = 0
        self.move(up)
        self.run_length = self.run_length + 1 if self.run_length and up == self.run_up else 1
        self.run_up = up
        self.fast = self.run_length == RUN

    def step(self, too_large, run=True, track=False):
        """One decision, "too large" steps down; a held step keeps the code but counts.

        Acquisition (run without track) steps one code a decision, saturating,
        and drives the lock. Tracking (run with track) follows track().
        """
        too_large = bool(too_large)
        if run and track:
            self.track(not too_large)
        elif run:
            self.move(not too_large)
        if not track:
            self.stop_tracking()
        self.codes.append(self.code)
        self.too_large.append(too_large)
        self.count = min(COUNT_LIMIT, self.count + 1)
        if run and not track and not self.locked:
            self.judge_lock()
        return self.code

    def judge_lock(self):
        """Start averaging on a window within the band, and lock 16 decisions later."""
        if self.averaging:
            self.averaged += 1
            if self.averaged == HISTORY:
                self.locked = True
                self.locked_code = (sum(self.codes) + 8) >> 4
        elif self.full and max(self.codes) - min(self.codes) <= self.lock_band:
            self.averaging = True
            self.averaged = 0

    @property
    def full(self):
        return self.count >= HISTORY

    @property
    def railed_high(self):
        return self.full and self.code == TOP_CODE and not any(self.too_large)

    @property
    def railed_low(self):
        return self.full and self.code == 0 and all(self.too_large)


def acquire(integrator, decide, timeout=AGC_TIMEOUT):
    """The training's AGC step: run until a rail, a lock or the time-out.

    Returns the outcome ("locked", "floor", "railed" or "time-out") and the
    code after each decision. A lock loads the rounded mean into the code,
    as the sequencer does before the next decision, so the last code is the
    locked code.
    """
    codes = []
    while True:
        codes.append(integrator.step(decide(integrator.code)))
        if integrator.railed_high:
            return "railed", codes
        if integrator.railed_low:
            return "floor", codes
        if integrator.locked:
            integrator.code = integrator.locked_code
            codes[-1] = integrator.code
            return "locked", codes
        if integrator.count >= timeout:
            return "time-out", codes


def settle_time(times_us, gains_db, step_us, final_us=1.0, band_db=1.0, reference=None):
    """Time from the step until the gain stays within the band of its final value.

    The gain is piecewise constant, gains_db[k] from times_us[k] to the next
    time, and the last time closes the record. The final value is the time
    average over the last final_us, or the reference gain when one is given.
    Returns the time and the final value; the time is None if the last
    interval is outside the band.
    """
    times = np.asarray(times_us, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if times.size < 2 or gains.size != times.size - 1 or np.any(np.diff(times) <= 0):
        raise AgcLoopError("settling needs rising times and one gain per interval")
    if not times[0] <= step_us < times[-1]:
        raise AgcLoopError("the step must lie inside the record")

    # Final value
    if reference is None:
        start = times[-1] - final_us
        if start < step_us:
            raise AgcLoopError("the final window must lie after the step")
        overlap = np.clip(times[1:] - np.maximum(times[:-1], start), 0, None)
        final = float(np.sum(overlap * gains) / np.sum(overlap))
    else:
        final = float(reference)

    # Find the last interval after the step that leaves the band
    after = times[1:] > step_us
    outside = np.nonzero(after & (np.abs(gains - final) > band_db))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last == gains.size - 1:
        return None, final
    return float(times[last + 1] - step_us), final


def step_response(model, launch_from, launch_to, seed, track_us=2.0, after_us=6.0,
                  code=START_CODE, lock_band=LOCK_BAND):
    """Acquire at one launch, track, step the launch and record the gain after the step.

    Decision k is taken at (k + 1) * DECISION_US and its code holds until the
    next. The launch steps half a decision before the first decision that
    sees it. Returns the interval edges from the step on and the gain
    (gain law plus large-signal gain) of each interval.
    """
    rng = np.random.default_rng(seed)
    integrator = Integrator(code, lock_band)
    launch = launch_from

    def decide(now):
        return rng.random() < model.p_too_large(now, launch)

    outcome, codes = acquire(integrator, decide)
    if outcome not in ("locked", "floor"):
        raise AgcLoopError(f"the loop ended in {outcome} at {launch_from:g} mVppd")

    # Track, step, track
    for _ in range(int(round(track_us / DECISION_US))):
        codes.append(integrator.step(decide(integrator.code), track=True))
    first = len(codes)
    launch = launch_to
    for _ in range(int(round(after_us / DECISION_US))):
        codes.append(integrator.step(decide(integrator.code), track=True))

    # Record from the step on
    decided = DECISION_US * np.arange(first + 1, len(codes) + 2, dtype=float)
    edges = np.concatenate([[decided[0] - DECISION_US / 2], decided])
    held = np.asarray(codes[first - 1:])
    gains = model.gain_db[held] + model.large_signal_db(launch_to)
    return edges, gains


def dither(gains_db, final):
    """Largest distance of the gain from its final mean once it has first reached that mean.

    The approach to the mean is left out, so the figure is the tracking
    loop's own excursion at balance. A gain that never reaches its final
    mean raises AgcLoopError.
    """
    offset = np.asarray(gains_db, dtype=float) - final
    if offset.size == 0 or not np.all(np.isfinite(offset)):
        raise AgcLoopError("dither needs finite gains")
    reached = np.nonzero((np.sign(offset) != np.sign(offset[0])) | (np.abs(offset) < 1e-9))[0]
    if reached.size == 0:
        raise AgcLoopError("the gain never reaches its final mean")
    return float(np.max(np.abs(offset[reached[0]:])))


def settle(model, steps=STEPS, seeds=SEEDS, after_us=6.0):
    """Worst settling time over seeds for each step in microseconds, and the worst dither in dB."""
    worst = {}
    excursion = 0.0
    for launch_from, launch_to in steps:
        for seed in seeds:
            edges, gains = step_response(model, launch_from, launch_to, seed,
                                         after_us=after_us)
            found, final = settle_time(edges, gains, edges[0])
            if found is None:
                raise AgcLoopError(f"{launch_from:g} to {launch_to:g} mVppd, seed {seed}: "
                                   f"no settling within {after_us:g} us")
            key = (launch_from, launch_to)
            worst[key] = max(worst.get(key, 0.0), found)
            excursion = max(excursion, dither(gains, final))
    return worst, excursion


def lock_errors(model, launch_mvppd, runs, lock_band=LOCK_BAND):
    """Acquire from the start code with seeds 0 to runs - 1.

    Returns the outcome and the final code less the balance code of each run.
    """
    if runs < 1:
        raise AgcLoopError("lock errors need at least one run")
    balance = model.balance_code(launch_mvppd)
    found = []
    for seed in range(runs):
        rng = np.random.default_rng(seed)
        outcome, codes = acquire(Integrator(START_CODE, lock_band),
                                 lambda code: rng.random() < model.p_too_large(code, launch_mvppd))
        found.append((outcome, codes[-1] - balance))
    return found


def lock_summary(found):
    """Share of runs in percent that miss (no lock or floor, or more than one code off),
    the mean error and the worst error in codes."""
    if not found:
        raise AgcLoopError("no runs to summarise")
    errors = np.array([error for _, error in found], dtype=float)
    missed = [outcome not in ("locked", "floor") or abs(error) > 1 for outcome, error in found]
    worst = errors[np.argmax(np.abs(errors))]
    return 100.0 * sum(missed) / len(found), float(np.mean(errors)), float(worst)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sunward_rx.agcloop")
    sub = parser.add_subparsers(dest="command", required=True)
    command = sub.add_parser("settle", help="worst AGC settling time over launch steps")
    command.add_argument("--model", required=True, help="lane model JSON of one corner")
    command.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    command = sub.add_parser("lock", help="locked code against the balance code over many runs")
    command.add_argument("--model", required=True, help="lane model JSON of one corner")
    command.add_argument("--launches", type=float, nargs="+", default=[100.0, 150.0, 250.0, 400.0])
    command.add_argument("--runs", type=int, default=400)
    args = parser.parse_args(argv)
    try:
        model = LaneModel.load(args.model)
        if args.command == "lock":
            results = []
            for launch in args.launches:
                print(f"agcloop: {args.runs} acquisitions at {launch:g} mVppd", file=sys.stderr)
                results.append((launch, lock_summary(lock_errors(model, launch, args.runs))))
        else:
            print(f"agcloop: {len(STEPS)} steps, seeds {' '.join(map(str, args.seeds))}",
                  file=sys.stderr)
            worst, excursion = settle(model, seeds=args.seeds)
    except (ModelError, AgcLoopError) as error:
        print(f"agcloop: {error}", file=sys.stderr)
        return 1
    if args.command == "lock":
        for launch, (missed, mean, worst) in results:
            print(f"agc_lock_miss_{launch:g}_pct = {missed:.4g}")
            print(f"agc_lock_error_{launch:g}_codes = {mean:.4g}")
            print(f"agc_lock_worst_{launch:g}_codes = {worst:.4g}")
        return 0
    for (launch_from, launch_to), value in worst.items():
        print(f"agc_settle_{launch_from:g}_{launch_to:g}_us = {value:.4g}")
    print(f"agc_dither_db = {excursion:.4g}")
    print(f"agc_settle_us = {max(worst.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
