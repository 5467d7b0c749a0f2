"""Detector figures at the comparator strobe."""

import argparse
import sys

import numpy as np

from .measure import MeasureError, crossings, prbs7, read_table


def level_pwl(bits, launches, ui, edge, common, sign, start=0.0, from_common=False):
    """PWL points of one side of an NRZ source whose swing changes by bit.

    launches holds one swing in Vppd for each bit, as a matched line sees
    it.  A change of level or of bit value takes one linear edge at the bit
    boundary.  With from_common the source rests at the common level until
    the first bit, which it reaches in one edge.
    """
    if edge <= 0 or edge >= ui:
        raise MeasureError("edge must lie between 0 and one UI")
    if len(launches) != len(bits):
        raise MeasureError("one launch swing is needed for each bit")
    level = [common + sign * launch / 2 * (1 if bit else -1) for bit, launch in zip(bits, launches)]
    if from_common:
        points = [(0.0, common), (start + edge, level[0])]
    else:
        points = [(0.0, level[0])]
    for index in range(1, len(bits)):
        if level[index] != level[index - 1]:
            change = start + index * ui
            points.append((change, level[index - 1]))
            points.append((change + edge, level[index]))
    points.append((start + len(bits) * ui + edge, level[-1]))
    return points


def write_level_transmitters(path, transmitters, bits, ui=80e-12, edge=20e-12, common=0.5,
                             from_common=False):
    """Bench transmitters of PRBS7 whose launch steps at given bits.

    transmitters maps a subcircuit name to a list of (first bit, launch in
    Vppd) pairs in rising order of bit, the first at bit 0.  Each side is a
    PWL source behind 50 ohm, as in the lane's own transmitter.  from_common
    starts each side at the common level (see level_pwl).
    """
    if not transmitters:
        raise MeasureError("no transmitter given")
    pattern = prbs7(bits)
    lines = ["* detector bench transmitters, written by rxmeasure.pdet_measure"]
    for name, steps in transmitters.items():
        if not steps or steps[0][0] != 0:
            raise MeasureError(f"{name}: the first level must start at bit 0")
        firsts = [first for first, _ in steps]
        if firsts != sorted(set(firsts)) or firsts[-1] >= bits:
            raise MeasureError(f"{name}: level changes must rise and lie inside the run")
        launches = np.empty(bits)
        for index, (first, launch) in enumerate(steps):
            if not 0 < launch < 2:
                raise MeasureError(f"{name}: launch swing {launch} V is out of range")
            last = steps[index + 1][0] if index + 1 < len(steps) else bits
            launches[first:last] = launch
        lines.append(f".subckt {name} outp outn")
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"v{side} src{side} 0 pwl(")
            lines.extend(f"+ {when:.6e} {value:.6e}"
                         for when, value in level_pwl(pattern, launches, ui, edge, common, sign,
                                                      from_common=from_common))
            lines.append("+ )")
            lines.append(f"r{side} src{side} out{side} 50")
        lines.append(f".ends {name}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def strobe_instants(time, clock, vdd, lead=50e-12):
    """Instants just before each rising strobe: the 10% crossing less a lead."""
    edges = crossings(time, clock, 0.1 * vdd, rising=True)
    return edges - lead


def strobe_values(time, wave, clock, vdd, after, minimum=8):
    """The wave at every strobe instant later than `after`."""
    instants = strobe_instants(time, clock, vdd)
    instants = instants[(instants > after) & (instants >= time[0])]
    if instants.size < minimum:
        raise MeasureError(f"{instants.size} strobes after {after * 1e9:.1f} ns, "
                           f"at least {minimum} are needed")
    return instants, np.interp(instants, time, wave)


def threshold_figures(time, wave, clock, vdd, after, minimum=8):
    """Mean and peak-to-peak spread of the wave over the strobe instants."""
    _, values = strobe_values(time, wave, clock, vdd, after, minimum)
    return {"vref_v": float(values.mean()), "ripple_mv": float(1e3 * np.ptp(values)),
            "strobes": int(values.size)}


def slope_mv_per_db(low_mvppd, low_v, high_mvppd, high_v):
    """Slope of the output against the input level in dB between two levels."""
    if low_mvppd <= 0 or high_mvppd <= low_mvppd:
        raise MeasureError("the levels must be positive and rising")
    return 1e3 * (high_v - low_v) / (20 * np.log10(high_mvppd / low_mvppd))


def settle_time(time, wave, step, band, tail, period=None):
    """Time from `step` until the wave stays within `band` of its settled form.

    The settled form is the wave's mean over the window `tail` (start,
    stop), or, given a pattern period that the window spans a whole number
    of times, the wave folded over that period and averaged, so a
    pattern-locked ripple larger than the band still settles.  The wave must
    leave the band after the step and stay inside it over the tail.
    """
    start, stop = tail
    if not time[0] <= step < start < stop <= time[-1]:
        raise MeasureError("the step and the tail must lie in order inside the run")
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    if period is None:
        settled = np.full(time.shape, window_mean(time, wave, start, stop))
    else:
        periods = (stop - start) / period if period > 0 else 0.0
        if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
            raise MeasureError("the tail must span a whole number of pattern periods")
        points = 1000
        phase = np.arange(points) * period / points
        grid = start + phase[None, :] + period * np.arange(round(periods))[:, None]
        template = np.interp(grid, time, wave).mean(axis=0)
        settled = np.interp(np.mod(time - start, period), phase, template, period=period)
    deviation = np.abs(wave - settled)
    inside = (time >= start) & (time <= stop)
    if np.any(deviation[inside] > band):
        raise MeasureError("the wave does not stay within the band over the tail")
    window = (time >= step) & (time <= stop)
    outside = np.nonzero(window & (deviation > band))[0]
    if outside.size == 0:
        raise MeasureError("the wave never left the band, so the step was too small")
    last = outside[-1]
    return float(time[last + 1] - step)


def decisions(time, clock, decision, vdd, after, hold=2e-9):
    """Comparator decisions, one for each rising strobe after `after`.

    Each decision is read `hold` after the strobe's 50% crossing, while the
    latch holds it, and must lie at a logic level.
    """
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[(edges > after) & (edges + hold <= time[-1])]
    if edges.size == 0:
        raise MeasureError("no strobe after the detector settled")
    values = np.interp(edges + hold, time, decision)
    if np.any(np.abs(values - vdd / 2) < 0.3 * vdd):
        raise MeasureError("a decision lies between logic levels")
    return (values > vdd / 2).astype(np.int8)


def strobe_summary(codes, too_large, counts, center=None):
    """Fraction of "too large" decisions at each code and the lowest majority code.

    The flip code is the lowest code where more than half the decisions are
    "too large".  It is 64 when no code reaches that and -1 when the lowest
    code already does, since then the flip lies below the codes run.

    Given the center code, flip_distance bounds the distance from it to the
    flip.  Between two codes run apart the flip may lie at any code above the
    lower one up to the upper one, and the farthest of those counts.  When
    every code agrees, or the majority falls again at a higher code, the flip
    is not between the codes run and the distance is one more than the
    farthest code's.
    """
    codes = [int(code) for code in codes]
    if not codes or codes != sorted(set(codes)):
        raise MeasureError("codes must be distinct and rising")
    if len(too_large) != len(codes) or len(counts) != len(codes):
        raise MeasureError("one count pair is needed for each code")
    fractions = []
    for large, count in zip(too_large, counts):
        if count <= 0 or not 0 <= large <= count:
            raise MeasureError(f"{large} of {count} decisions is not a count")
        fractions.append(large / count)
    majority = [code for code, fraction in zip(codes, fractions) if fraction > 0.5]
    if not majority:
        flip = 64
    elif majority[0] == codes[0]:
        flip = -1
    else:
        flip = majority[0]
    summary = {"codes": codes, "p_too_large": fractions, "flip_code": flip,
               "too_large": [int(value) for value in too_large],
               "counts": [int(value) for value in counts]}
    if center is not None:
        summary.update(flip_distance(codes, [fraction > 0.5 for fraction in fractions], int(center)))
    return summary


def flip_distance(codes, large, center):
    """Distance in codes from center to the flip of a majority, and whether it rises once."""
    outside = max(abs(code - center) for code in codes) + 1
    rises = sum(1 for lower, upper in zip(large, large[1:]) if upper and not lower)
    falls = sum(1 for lower, upper in zip(large, large[1:]) if lower and not upper)
    if falls or rises != 1:
        return {"flip_distance": outside, "monotonic": int(not falls)}
    upper = large.index(True)
    between = range(codes[upper - 1] + 1, codes[upper] + 1)
    return {"flip_distance": max(abs(code - center) for code in between), "monotonic": 1}


def window_mean(time, wave, start, stop, points=2001):
    """Mean of a wave over a window, on an even grid."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")
    return float(np.mean(np.interp(np.linspace(start, stop, points), time, wave)))


def level_figures(time, waves, window, settled_v):
    """Mean of each detector output over a window of whole pattern periods.

    waves maps the input level in mVppd to the output wave.  Each mean is
    checked against the means of the window's two halves, which must agree
    within settled_v, so a detector still settling fails.
    """
    start, stop = window
    middle = (start + stop) / 2
    means = {}
    for level, wave in sorted(waves.items()):
        first = window_mean(time, wave, start, middle)
        second = window_mean(time, wave, middle, stop)
        if abs(second - first) > settled_v:
            raise MeasureError(f"the output at {level:g} mVppd moved {1e3 * (second - first):.2f} mV "
                               "between the halves of its window, so it has not settled")
        means[level] = (first + second) / 2
    return means


def rises(means):
    """1 when the output rises with every step of the input level."""
    values = [means[level] for level in sorted(means)]
    return int(all(later > earlier for earlier, later in zip(values, values[1:])))


def step_figures(levels, step, strobe, mean_step_db, settled_v=0.5e-3, period=None):
    """Figures of the pdet step from its three runs.

    levels holds time, waves (input level in mVppd to output wave) and
    window, a settled window of whole pattern periods (`period` long, which
    also sets the settled form of the step's wave).  step holds time,
    wave, low and high (the levels before and after the rise, low being one
    of the constant levels), steps (rise and fall times) and tails (a settled
    window after each).  strobe holds time, wave, clock, vdd, after and
    minimum for the run at the low level strobed as in the lane.
    """
    means = level_figures(levels["time"], levels["waves"], levels["window"], settled_v)
    low = step["low"]
    if low not in means:
        raise MeasureError(f"the step's low level {low:g} mVppd is not a constant level")
    if step["high"] <= low or step["high"] in means:
        raise MeasureError("the step's high level must lie above its low level and differ "
                           "from the constant levels")
    below = [level for level in means if level < low]
    above = [level for level in means if low < level < step["high"]]
    if not below or not above:
        raise MeasureError("the slope needs a level on each side of the step's low level")
    under, over = max(below), min(above)
    slope = slope_mv_per_db(under, means[under], over, means[over])
    if slope <= 0:
        raise MeasureError(f"the output falls with the input level ({slope:.3g} mV/dB)")
    if mean_step_db <= 0:
        raise MeasureError("the mean AGC step must be positive")
    code_v = 1e-3 * slope * mean_step_db

    time = step["time"]
    rise, fall = step["steps"]
    rise_tail, fall_tail = step["tails"]
    settle_rise = settle_time(time, step["wave"], rise, code_v, rise_tail, period)
    settle_fall = settle_time(time, step["wave"], fall, code_v, fall_tail, period)
    means[step["high"]] = window_mean(time, step["wave"], *rise_tail)

    threshold = threshold_figures(strobe["time"], strobe["wave"], strobe["clock"], strobe["vdd"],
                                  strobe["after"], strobe["minimum"])
    figures = {f"vdet_{level:.0f}_v": value for level, value in sorted(means.items())}
    figures.update({
        "slope_mv_per_db": slope,
        "code_mv": 1e3 * code_v,
        "settle_rise_ns": 1e9 * settle_rise,
        "settle_fall_ns": 1e9 * settle_fall,
        "settle_ns": 1e9 * max(settle_rise, settle_fall),
        "vref_v": threshold["vref_v"],
        "ripple_mv": threshold["ripple_mv"],
        "ripple_codes": threshold["ripple_mv"] / (1e3 * code_v),
        "strobes": threshold["strobes"],
        "rises": rises(means),
    })
    return figures


def read_run(path, names):
    table = read_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return table


def parse_levels(pairs):
    """name=bit:launch,bit:launch pairs into a transmitter map."""
    transmitters = {}
    for pair in pairs:
        name, sep, text = pair.partition("=")
        if not sep or not name or not text:
            raise MeasureError(f"expected name=bit:launch,..., got {pair!r}")
        steps = []
        for item in text.split(","):
            first, sep, launch = item.partition(":")
            try:
                steps.append((int(first), float(launch)))
            except ValueError as error:
                raise MeasureError(f"{name}: {item!r} is not bit:launch") from error
            if not sep:
                raise MeasureError(f"{name}: {item!r} is not bit:launch")
        transmitters[name] = steps
    return transmitters


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rxmeasure.pdet_measure")
    sub = parser.add_subparsers(dest="command", required=True)
    tx = sub.add_parser("tx", help="PRBS7 transmitters with launch steps")
    tx.add_argument("--out", required=True)
    tx.add_argument("--bits", type=int, required=True)
    tx.add_argument("--common", type=float, default=0.5)
    tx.add_argument("--from-common", action="store_true",
                    help="start each side at the common level rather than at the first bit")
    tx.add_argument("transmitters", nargs="+", help="name=bit:launch,bit:launch in Vppd")
    step = sub.add_parser("step", help="figures of the pdet step from its three runs")
    step.add_argument("--levels", required=True, help="table of the constant levels")
    step.add_argument("--level", nargs="+", required=True, help="column=mVppd of a constant level")
    step.add_argument("--window", type=float, nargs=2, required=True)
    step.add_argument("--step", required=True, help="table of the level step")
    step.add_argument("--step-wave", required=True)
    step.add_argument("--step-levels", type=float, nargs=2, required=True, help="low and high mVppd")
    step.add_argument("--steps", type=float, nargs=2, required=True, help="rise and fall times")
    step.add_argument("--tails", type=float, nargs=4, required=True,
                      help="settled window after the rise, then after the fall")
    step.add_argument("--strobe", required=True, help="table of the run strobed as in the lane")
    step.add_argument("--wave", required=True)
    step.add_argument("--clock", required=True)
    step.add_argument("--vdd", type=float, required=True)
    step.add_argument("--after", type=float, required=True)
    step.add_argument("--minimum", type=int, default=8)
    step.add_argument("--mean-step-db", type=float, required=True)
    step.add_argument("--period", type=float, help="pattern period that the tails span")
    decide = sub.add_parser("decisions", help="comparator decisions at each code")
    decide.add_argument("--vdd", type=float, required=True)
    decide.add_argument("--after", type=float, required=True)
    decide.add_argument("--minimum", type=int, default=16)
    decide.add_argument("--clock", required=True)
    decide.add_argument("--center", type=int, help="code from which to count the flip's distance")
    decide.add_argument("--wave", help="detector output column, for its margin over --vref")
    decide.add_argument("--vref", type=float, help="threshold for the margin, in V")
    decide.add_argument("runs", nargs="+", help="code=table:column")
    args = parser.parse_args(argv)
    try:
        if args.command == "tx":
            print(f"writing {args.out}", file=sys.stderr)
            write_level_transmitters(args.out, parse_levels(args.transmitters), args.bits,
                                     common=args.common, from_common=args.from_common)
        elif args.command == "step":
            columns = {}
            for pair in args.level:
                column, sep, text = pair.rpartition("=")
                if not sep or not column:
                    raise MeasureError(f"expected column=mVppd, got {pair!r}")
                columns[column] = float(text)
            table = read_run(args.levels, list(columns))
            stepped = read_run(args.step, [args.step_wave])
            strobe = read_run(args.strobe, [args.wave, args.clock])
            figures = step_figures(
                {"time": table["time"], "window": tuple(args.window),
                 "waves": {level: table[column] for column, level in columns.items()}},
                {"time": stepped["time"], "wave": stepped[args.step_wave],
                 "low": args.step_levels[0],
                 "high": args.step_levels[1], "steps": tuple(args.steps),
                 "tails": (tuple(args.tails[:2]), tuple(args.tails[2:]))},
                {"time": strobe["time"], "wave": strobe[args.wave], "clock": strobe[args.clock],
                 "vdd": args.vdd, "after": args.after, "minimum": args.minimum},
                args.mean_step_db, period=args.period)
            print_figures(figures)
        else:
            if (args.wave is None) != (args.vref is None):
                raise MeasureError("--wave and --vref go together")
            codes, large, counts, margins = [], [], [], []
            for run in args.runs:
                code, sep, rest = run.partition("=")
                path, sep2, column = rest.rpartition(":")
                if not sep or not sep2 or not path:
                    raise MeasureError(f"expected code=table:column, got {run!r}")
                try:
                    code = int(code)
                except ValueError as error:
                    raise MeasureError(f"code {code!r} is not a number") from error
                names = [args.clock, column] + ([args.wave] if args.wave else [])
                table = read_run(path, names)
                values = decisions(table["time"], table[args.clock], table[column], args.vdd,
                                   args.after)
                if values.size < args.minimum:
                    raise MeasureError(f"code {code}: {values.size} decisions, "
                                       f"at least {args.minimum} are needed")
                if args.wave:
                    _, levels = strobe_values(table["time"], table[args.wave], table[args.clock],
                                              args.vdd, args.after, args.minimum)
                    margins.append(1e3 * (levels[:values.size].mean() - args.vref))
                codes.append(code)
                large.append(int(values.sum()))
                counts.append(int(values.size))
                print(f"code {code}: {large[-1]} of {counts[-1]} too large", file=sys.stderr)
            order = np.argsort(codes)
            summary = strobe_summary([codes[i] for i in order], [large[i] for i in order],
                                     [counts[i] for i in order], center=args.center)
            for code, large_count, count, fraction in zip(summary["codes"], summary["too_large"],
                                                          summary["counts"], summary["p_too_large"]):
                print(f"too_large_c{code} = {large_count}")
                print(f"count_c{code} = {count}")
                print(f"p_too_large_c{code} = {fraction:.6g}")
            for index in order if margins else []:
                print(f"margin_mv_c{codes[index]} = {margins[index]:.6g}")
            print(f"flip_code = {summary['flip_code']}")
            if args.center is not None:
                print(f"flip_distance = {summary['flip_distance']}")
                print(f"monotonic = {summary['monotonic']}")
    except (MeasureError, OSError, ValueError) as error:
        print(f"pdet_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
