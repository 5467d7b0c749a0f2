"""Clocked block measurements from ngspice waveforms"""

import argparse
import sys

import numpy as np

from rxmeasure import measure
from rxmeasure.measure import MeasureError


def load(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    table = measure.read_table(path)
    if len(table) < 2 or table["time"].size < 10:
        raise MeasureError(f"{path} has no usable waveform table")
    columns = {}
    for name, values in table.items():
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        columns[name] = values
    signals = {"t": table["time"]}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path} lacks the vector {name}")
        signals[name] = columns[key]
    if not np.all(np.diff(signals["t"]) > 0):
        raise MeasureError(f"{path} has a time column that does not rise")
    return signals


def crossings(t, v, level, direction):
    """Interpolated times where v crosses level, direction +1 rising or -1 falling."""
    return measure.crossings(t, v, level, rising=direction > 0)


def value_at(t, v, when):
    return np.interp(when, t, v)


def in_window(times, start, stop):
    return times[(times >= start) & (times <= stop)]


def first_after(times, when, limit):
    later = times[(times > when) & (times <= when + limit)]
    return later[0] if later.size else None


# clock buffer and dividers

def clock_figures(signals, vdd, period, start, stop):
    half = vdd / 2
    t = signals["t"]
    edges, every = {}, {}
    for name in ("ck0", "ck180", "ck3g", "ck3gb", "ck1g5"):
        every[name] = (crossings(t, signals[name], half, 1), crossings(t, signals[name], half, -1))
        edges[name] = tuple(in_window(times, start, stop) for times in every[name])
    figures = {}

    # duty of both phases, the one farther from half reported
    worst = None
    for name in ("ck0", "ck180"):
        rises, falls = edges[name]
        highs = []
        for rise in rises:
            fall = first_after(falls, rise, period)
            if fall is not None:
                highs.append(fall - rise)
        if len(highs) < 3:
            raise MeasureError(f"{name} has too few full cycles in the window")
        duty = 100.0 * np.mean(highs) / period
        if worst is None or abs(duty - 50.0) > abs(worst - 50.0):
            worst = duty
    figures["clkbuf_duty_pct"] = worst

    # ck180 rising against ck0 falling
    skews = []
    for fall in edges["ck0"][1]:
        near = edges["ck180"][0]
        if near.size:
            nearest = near[np.argmin(np.abs(near - fall))]
            if abs(nearest - fall) < period / 4:
                skews.append(nearest - fall)
    if len(skews) < 3:
        raise MeasureError("ck180 rising edges do not pair with ck0 falling edges")
    figures["clkbuf_skew_ps"] = max(abs(value) for value in skews) * 1e12

    figures["clkdiv_ok"] = 1 if divider_ok(edges, every, period) else 0
    return figures


def divider_ok(edges, every, period):
    """Frequencies and phase order of ck3g, ck3gb and ck1g5 against ck0.

    The edges inside the window are checked, and the edges that they follow
    are looked up in the whole record.
    """
    lag = period / 2
    ck0_rises = every["ck0"][0]
    g_rises, g_falls = edges["ck3g"]
    all_g_falls = every["ck3g"][1]
    gb_rises, gb_falls = every["ck3gb"]
    q_rises, q_falls = edges["ck1g5"]
    if min(len(g_rises), len(g_falls), len(q_rises), len(q_falls)) < 2:
        return False

    def steady(times, expected):
        gaps = np.diff(times)
        return gaps.size > 0 and np.all(np.abs(gaps - expected) < 0.02 * expected)

    if not (steady(g_rises, 2 * period) and steady(g_falls, 2 * period)):
        return False
    if not (steady(q_rises, 4 * period) and steady(q_falls, 4 * period)):
        return False

    # every ck3g edge just after a ck0 rising edge
    for edge in np.concatenate([g_rises, g_falls]):
        before = ck0_rises[ck0_rises < edge]
        if before.size == 0 or edge - before[-1] > lag:
            return False

    # ck3gb is the complement of ck3g
    for edge, others in ((g_rises, gb_falls), (g_falls, gb_rises)):
        for time in edge:
            if others.size == 0 or np.min(np.abs(others - time)) > period / 8:
                return False

    # every ck1g5 edge just after a ck3g falling edge
    for edge in np.concatenate([q_rises, q_falls]):
        before = all_g_falls[all_g_falls < edge]
        if before.size == 0 or edge - before[-1] > lag:
            return False
    return True


# slicer timing and hold

def slicer_figures(signals, vdd, period, start):
    """Delay on the 20 mV slicer (a) and decisions of the 2 mV slicer (b)."""
    half = vdd / 2
    t = signals["t"]
    clock = in_window(crossings(t, signals["clk"], half, 1), start, t[-1] - period)
    if clock.size < 4:
        raise MeasureError("too few clock edges for the slicer")
    q_up = crossings(t, signals["qa"], half, 1)
    q_down = crossings(t, signals["qa"], half, -1)
    om_down = crossings(t, signals["oma"], half, -1)
    op_down = crossings(t, signals["opa"], half, -1)
    rise_delays, fall_delays, latch_delays = [], [], []
    for edge in clock:
        sign = value_at(t, signals["ina"], edge)
        if sign > 0:
            out = first_after(q_up, edge, period)
            inner = first_after(om_down, edge, period)
            target = rise_delays
        else:
            out = first_after(q_down, edge, period)
            inner = first_after(op_down, edge, period)
            target = fall_delays
        if out is None or inner is None:
            raise MeasureError(f"slicer a did not switch after the edge at {edge * 1e12:.1f} ps")
        target.append(out - edge)
        latch_delays.append(out - inner)
    if not rise_delays or not fall_delays:
        raise MeasureError("slicer a saw only one polarity")
    figures = {
        "slicer_clk_q_ps": max(max(rise_delays), max(fall_delays)) * 1e12,
        "slicer_sr_ps": max(latch_delays) * 1e12,
    }

    # hold the 2 mV decisions for the whole period
    ok = True
    signs = []
    for edge in clock:
        sign = value_at(t, signals["inb"], edge)
        signs.append(sign > 0)
        window = (t > edge + 0.4 * period) & (t < edge + 0.98 * period)
        if sign > 0:
            good = np.all(signals["qb"][window] > 0.9 * vdd) and np.all(signals["qbb"][window] < 0.1 * vdd)
        else:
            good = np.all(signals["qb"][window] < 0.1 * vdd) and np.all(signals["qbb"][window] > 0.9 * vdd)
        changes = (in_window(crossings(t, signals["qb"], half, 1), edge, edge + period).size
                   + in_window(crossings(t, signals["qb"], half, -1), edge, edge + period).size)
        ok = ok and bool(good) and changes <= 1
    if all(signs) or not any(signs):
        raise MeasureError("slicer b saw only one polarity")
    figures["slicer_ok"] = 1 if ok else 0
    return figures


# threshold from a rising staircase

def staircase_zeros(signals, vdd, period, start, count):
    """Clock edges of a rising staircase of `count` levels, and the decisions of 0 on it."""
    t = signals["t"]
    clock = in_window(crossings(t, signals["clk"], vdd / 2, 1), start, t[-1] - 0.6 * period)
    if clock.size < count:
        raise MeasureError("fewer clock edges than staircase levels")
    clock = clock[:count]
    decisions = [value_at(t, signals["q"], edge + 0.6 * period) > vdd / 2 for edge in clock]
    if decisions[0] or not decisions[-1]:
        raise MeasureError("the threshold lies outside the staircase")

    # count the zeros, so that one flip near the threshold averages out
    switches = sum(1 for before, after in zip(decisions, decisions[1:]) if before != after)
    if switches > 3:
        raise MeasureError("decisions on the staircase are not monotonic")
    return clock, decisions.count(False)


def staircase_threshold(signals, vdd, period, start, levels):
    """Input level where the decisions turn from 0 to 1 on a rising staircase."""
    _, zeros = staircase_zeros(signals, vdd, period, start, len(levels))
    step = levels[1] - levels[0]
    return levels[0] + (zeros - 0.5) * step


def carried_threshold(signals, vdd, period, start, count, carried):
    """The same threshold on the level that the slicer's input carries at each clock midpoint."""
    clock, zeros = staircase_zeros(signals, vdd, period, start, count)
    seen = value_at(signals["t"], carried, clock)
    if np.any(np.diff(seen) <= 0):
        raise MeasureError("the carried level does not rise with the staircase")
    return float((seen[zeros - 1] + seen[zeros]) / 2)


# captures in the back end

def capture_margins(signals, vdd, pairs, timing, start):
    """Setup and hold margin of each capture.

    pairs maps a capture name to a list of (data, clock, edge kind) with edge kind
    rise or fall; timing maps an edge kind to its (setup, hold) in seconds.
    """
    half = vdd / 2
    t = signals["t"]
    result = {}
    for name, items in pairs.items():
        setup_margin, hold_margin = [], []
        for data, clock, kind in items:
            changes = np.sort(np.concatenate([crossings(t, signals[data], half, 1),
                                              crossings(t, signals[data], half, -1)]))
            direction = 1 if kind.endswith("rise") else -1
            edges = in_window(crossings(t, signals[clock], half, direction), start, t[-1])
            setup, hold = timing[kind]
            for edge in edges:
                before = changes[changes <= edge]
                after = changes[changes > edge]
                if before.size and before[-1] > start:
                    setup_margin.append(edge - before[-1] - setup)
                if after.size:
                    hold_margin.append(after[0] - edge - hold)
        if not setup_margin or not hold_margin:
            raise MeasureError(f"capture {name} saw no data change around its edges")
        result[f"capture_{name}_setup_ps"] = min(setup_margin) * 1e12
        result[f"capture_{name}_hold_ps"] = min(hold_margin) * 1e12
    return result


def sampling_edges(signals, vdd, first, ui, count):
    """Slicer edge of each bit: ck0 for even bits, ck180 for odd bits."""
    t = signals["t"]
    phases = (crossings(t, signals["ck0"], vdd / 2, 1), crossings(t, signals["ck180"], vdd / 2, 1))
    edges = []
    for index in range(count):
        centre = first + index * ui
        candidates = phases[index % 2]
        if candidates.size == 0:
            raise MeasureError("no slicer clock edges")
        nearest = candidates[np.argmin(np.abs(candidates - centre))]
        edges.append(nearest if abs(nearest - centre) < ui / 2 else None)
    return edges


def match_words(words, word_times, bits, bit_edges, ui, max_latency):
    """Find the byte base and the serial position of each output.

    Word m of output j must equal bits[8 * m + base + position[j]] for a single
    base, with the positions a permutation of 0..7 and every bit sampled by its
    slicer before the word appears and no more than max_latency UI before.
    """
    outputs = len(words)
    found = []
    for base in range(-8 * len(word_times), len(bits)):
        positions = []
        for word in words:
            hits = []
            for position in range(outputs):
                ok = True
                for index, value in enumerate(word):
                    serial = 8 * index + base + position
                    edge = bit_edges[serial] if 0 <= serial < len(bits) else None
                    if edge is None or bits[serial] != value:
                        ok = False
                        break
                    latency = (word_times[index] - edge) / ui
                    if latency <= 0 or latency > max_latency:
                        ok = False
                        break
                if ok:
                    hits.append(position)
            positions.append(hits)
        if all(len(hits) == 1 for hits in positions):
            chosen = [hits[0] for hits in positions]
            if sorted(chosen) == list(range(outputs)):
                found.append((base, chosen))
    return found


def capture_figures(args):
    names = ["ck0", "ck180", "ck3g", "ck1g5", "de", "do", "ee", "der", "eer",
             "e0", "e1", "o0", "o1", "err"] + [f"d{index}" for index in range(8)]
    signals = load(args.file, names)
    vdd, ui = args.vdd, args.ui
    timing = {}
    for spec in args.timing:
        kind, values = spec.split("=")
        setup, hold = (float(value) for value in values.split(","))
        timing[kind] = (setup, hold)
    for kind in ("dff_rise", "demux_rise", "demux_fall"):
        if kind not in timing:
            raise MeasureError(f"no setup and hold for {kind}")

    pairs = {
        "retime_even": [("de", "ck180", "dff_rise")],
        "retime_error": [("ee", "ck180", "dff_rise")],
        "demux1_even": [("der", "ck3g", "demux_rise"), ("der", "ck3g", "demux_fall")],
        "demux1_odd": [("do", "ck3g", "demux_rise"), ("do", "ck3g", "demux_fall")],
        "demux2": [(name, "ck1g5", kind) for name in ("e0", "e1", "o0", "o1")
                   for kind in ("demux_rise", "demux_fall")],
        "err": [("eer", "ck1g5", "dff_rise")],
    }
    figures = capture_margins(signals, vdd, pairs, timing, args.start)

    # decisions of the two slicers against the bits sent
    bits = measure.prbs7(args.bits).tolist()
    t = signals["t"]
    edges = sampling_edges(signals, vdd, args.first_bit, ui, len(bits))
    slicer_ok = True
    for index, edge in enumerate(edges):
        if edge is None or edge < args.start:
            continue
        wave = signals["de"] if index % 2 == 0 else signals["do"]
        if (value_at(t, wave, edge + 0.75 * ui) > vdd / 2) != bool(bits[index]):
            slicer_ok = False

    # words at the middle of each ck1g5 period
    rises = in_window(crossings(t, signals["ck1g5"], vdd / 2, 1), args.start, t[-1] - 4 * ui)
    if rises.size < 3:
        raise MeasureError("too few ck1g5 edges for a word check")
    samples = rises + 4 * ui
    words = [[int(value_at(t, signals[f"d{index}"], when) > vdd / 2) for when in samples]
             for index in range(8)]
    found = match_words(words, rises, bits, edges, ui, args.max_latency)
    figures["capture_words"] = len(rises)
    if len(found) == 1 and slicer_ok:
        base, positions = found[0]
        figures["capture_bits_ok"] = 1
        for index, position in enumerate(positions):
            figures[f"capture_d{index}_bit"] = position
        latencies = [(rises[0] - edges[base + position]) / ui for position in positions]
        figures["capture_latency_ui"] = max(latencies)

        # err carries one even bit of each byte
        errs = [int(value_at(t, signals["err"], when) > vdd / 2) for when in samples]
        match = [position for position in range(-16, 16)
                 if all(0 <= 8 * m + base + position < len(bits)
                        and bits[8 * m + base + position] == errs[m] for m in range(len(errs)))]
        if len(match) != 1:
            raise MeasureError(f"err matches {len(match)} serial positions")
        figures["capture_err_bit"] = match[0]
    else:
        figures["capture_bits_ok"] = 0
    return figures


# setup and hold search

def clock_edges(signals, vdd):
    t = signals["t"]
    return crossings(t, signals["clk"], vdd / 2, 1), crossings(t, signals["clk"], vdd / 2, -1)


def flop_edges(signals, vdd, period):
    """Capture edges of the search: the third rising edge, the falling edge
    after it and the rising edge after that (the first two settle the supply)."""
    rises, falls = clock_edges(signals, vdd)
    if rises.size < 4:
        raise MeasureError("too few clock edges for the flop search")
    after = falls[falls > rises[2]]
    if after.size == 0 or after[0] > rises[3]:
        raise MeasureError("no falling edge inside the search period")
    return {"rise": rises[2], "fall": after[0], "next": rises[3]}


def flop_result(signals, vdd, period, cases, delays=None):
    """Pass or fail of each case, and the clock-to-output delay where it passed.

    cases maps a name to (output, kind, new) where kind is rise (output
    updates at that edge) or fall (captured on the falling edge, seen at the
    next rising edge) and new the value that must be captured.
    """
    t = signals["t"]
    edges = flop_edges(signals, vdd, period)
    result = {"edge_rise": edges["rise"], "edge_fall": edges["fall"]}
    for name, (output, kind, new) in cases.items():
        seen = edges["rise"] if kind == "rise" else edges["next"]
        wave = signals[output]
        direction = 1 if new else -1
        cross = first_after(crossings(t, wave, vdd / 2, direction), seen, period)
        if delays is None:
            if cross is None:
                raise MeasureError(f"case {name} failed at its generous timing")
            result[f"tcq_{name}"] = cross - seen
            continue
        probe = seen + 1.1 * delays[name]
        late = seen + 0.9 * period
        values = value_at(t, wave, np.array([probe, late]))
        good = np.all(values > vdd / 2) if new else np.all(values < vdd / 2)
        result[f"pass_{name}"] = 1 if good else 0
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clocked_measure")
    sub = parser.add_subparsers(dest="command", required=True)

    clock = sub.add_parser("clock")
    clock.add_argument("file")
    clock.add_argument("--vdd", type=float, required=True)
    clock.add_argument("--period", type=float, default=160e-12)
    clock.add_argument("--start", type=float, required=True)
    clock.add_argument("--stop", type=float, required=True)

    slicer = sub.add_parser("slicer")
    slicer.add_argument("file")
    slicer.add_argument("--vdd", type=float, required=True)
    slicer.add_argument("--period", type=float, default=160e-12)
    slicer.add_argument("--start", type=float, required=True)

    stair = sub.add_parser("staircase")
    stair.add_argument("file")
    stair.add_argument("--vdd", type=float, required=True)
    stair.add_argument("--period", type=float, default=160e-12)
    stair.add_argument("--start", type=float, required=True)
    stair.add_argument("--clock", default="clk")
    stair.add_argument("--level", action="append", required=True,
                       help="name=output,low,step,count[,carried level]")

    flop = sub.add_parser("flop")
    flop.add_argument("file")
    flop.add_argument("--vdd", type=float, required=True)
    flop.add_argument("--period", type=float, required=True)
    flop.add_argument("--case", action="append", required=True,
                      help="name=output,kind,new[,delay]")

    capture = sub.add_parser("capture")
    capture.add_argument("file")
    capture.add_argument("--vdd", type=float, required=True)
    capture.add_argument("--start", type=float, required=True)
    capture.add_argument("--ui", type=float, default=80e-12)
    capture.add_argument("--first-bit", type=float, required=True,
                         help="time of the first bit's sampling edge")
    capture.add_argument("--bits", type=int, required=True)
    capture.add_argument("--max-latency", type=float, default=48)
    capture.add_argument("--timing", action="append", required=True,
                         help="kind=setup,hold in seconds")
    args = parser.parse_args(argv)

    try:
        if args.command == "clock":
            signals = load(args.file, ["ck0", "ck180", "ck3g", "ck3gb", "ck1g5"])
            figures = clock_figures(signals, args.vdd, args.period, args.start, args.stop)
        elif args.command == "slicer":
            signals = load(args.file, ["clk", "ina", "qa", "oma", "opa", "inb", "qb", "qbb"])
            figures = slicer_figures(signals, args.vdd, args.period, args.start)
        elif args.command == "staircase":
            figures = {}
            for spec in args.level:
                name, rest = spec.split("=")
                fields = rest.split(",")
                if len(fields) not in (4, 5):
                    raise ValueError(f"bad level {spec}")
                output, low, step, count = fields[:4]
                names = [args.clock, output] + fields[4:]
                signals = load(args.file, names)
                signals["clk"], signals["q"] = signals[args.clock], signals[output]
                levels = [float(low) + k * float(step) for k in range(int(count))]
                figures[name] = staircase_threshold(signals, args.vdd, args.period,
                                                    args.start, levels)
                if len(fields) == 5:
                    figures[f"{name}_seen"] = carried_threshold(
                        signals, args.vdd, args.period, args.start, len(levels),
                        signals[fields[4]])
        elif args.command == "flop":
            cases, delays = {}, {}
            for spec in args.case:
                name, rest = spec.split("=")
                fields = rest.split(",")
                if len(fields) not in (3, 4) or fields[1] not in ("rise", "fall"):
                    raise ValueError(f"bad case {spec}")
                cases[name] = (fields[0], fields[1], int(fields[2]))
                if len(fields) == 4:
                    delays[name] = float(fields[3])
            if delays and set(delays) != set(cases):
                raise ValueError("give a delay for every case or for none")
            outputs = sorted({output for output, _, _ in cases.values()})
            signals = load(args.file, ["clk"] + outputs)
            figures = flop_result(signals, args.vdd, args.period, cases, delays or None)
        else:
            figures = capture_figures(args)
    except (MeasureError, ValueError) as error:
        print(f"clocked_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
