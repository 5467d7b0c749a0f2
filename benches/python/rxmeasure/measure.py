"""Lane measurements on transient waveforms: bits, eye, launch swing and energy."""

import argparse
import json
import sys

import numpy as np

from sunward_rx import prbs


class MeasureError(Exception):
    pass


def prbs7(count, state=0x7F):
    """PRBS7, x^7 + x^6 + 1, as a Fibonacci register; returns count bits.

    The model's generator (sunward_rx.prbs); a bad state is a MeasureError here.
    """
    try:
        return prbs.prbs7(count, state)
    except prbs.PrbsError as error:
        raise MeasureError(str(error)) from error


# Difference of the transmitter at rest. With exactly none, every slicer of
# the lane meets a perfect tie at the first clock edges, and at ff the
# transient stopped there on its time step. 1 mV is 1% of the lowest launch.
IDLE_V = 1e-3


def nrz_pwl(bits, ui, edge, low, high, start=0.0, rest=None):
    """PWL points of an NRZ waveform with linear edges of the given 0-100% time.

    With `rest` the waveform holds that level until `start` and reaches the
    first bit in one edge.
    """
    if edge <= 0 or edge >= ui:
        raise MeasureError("edge must lie between 0 and one UI")
    level = [high if bit else low for bit in bits]
    if rest is None:
        points = [(0.0, level[0])]
    else:
        points = [(0.0, rest), (start, rest), (start + edge, level[0])]
    for index in range(1, len(bits)):
        if level[index] != level[index - 1]:
            change = start + index * ui
            points.append((change, level[index - 1]))
            points.append((change + edge, level[index]))
    points.append((start + len(bits) * ui + edge, level[-1]))
    return points


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or data.size == 0 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: header and columns do not agree")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    table = {name.lower().replace("xlane.", ""): data[:, column]
             for column, name in enumerate(header)}
    time = table.get("time")
    if time is None or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: no rising time column")
    return table


# as many changes as clock_to_output needs to time the error slicer
PAIRING_CHANGES = 4
# largest distance of the error slicer's threshold from its modelled level, V
LEVEL_FIT = 0.02


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level, linearly interpolated."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, wave, at):
    return np.interp(at, time, wave)


def words_from_outputs(time, clock, outputs, vdd, after=0.0):
    """Sample the parallel outputs at each falling clock edge after a given time."""
    if not outputs:
        raise MeasureError("no data outputs")
    edges = crossings(time, clock, vdd / 2, rising=False)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError("the word clock never falls")
    words = []
    for wave in outputs:
        values = sample(time, wave, edges)
        uncertain = np.abs(values - vdd / 2) < 0.2 * vdd
        if np.any(uncertain):
            raise MeasureError(
                f"{int(uncertain.sum())} output samples lie between logic levels")
        words.append(values > vdd / 2)
    return edges, np.array(words, dtype=np.int8).T


def serialise(words):
    """Words are rows with the earliest bit first; return the serial stream."""
    return np.asarray(words, dtype=np.int8).reshape(-1)


def align(received, sent, first, count, max_latency):
    """Find the latency (in bits) from sent to received and count errors.

    Received bit k is taken as sent bit k + shift.  The shift that gives the
    fewest errors over sent bits first .. first + count - 1 wins; a tie
    between shifts is an error, since then the pattern does not fix the lag.
    """
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    if first + count > sent.size:
        raise MeasureError("fewer bits were sent than are to be compared")
    results = []
    for shift in range(-max_latency, received.size):
        start = first - shift
        if start < 0 or start + count > received.size:
            continue
        errors = int(np.count_nonzero(received[start:start + count] != sent[first:first + count]))
        results.append((errors, shift))
    if not results:
        raise MeasureError(f"the received stream ({received.size} bits) cannot hold "
                           f"{count} compared bits")
    results.sort()
    if len(results) > 1 and results[1][0] == results[0][0]:
        raise MeasureError("two alignments give the same error count")
    errors, shift = results[0]
    return {"bit_errors": errors, "bits_compared": count, "shift": shift}


def eye(time, diff, sample_times, bit_values, ui, steps=81):
    """Vertical and horizontal opening of a folded eye around its sampling instants.

    The waveform is cut one UI either side of each sampling instant.  At each
    offset the opening is the lowest one less the highest zero.  Height is
    the largest opening; width is the contiguous span, around that offset,
    where the opening stays positive.
    """
    sample_times = np.asarray(sample_times, dtype=float)
    bit_values = np.asarray(bit_values)
    if sample_times.size != bit_values.size or sample_times.size == 0:
        raise MeasureError("sampling instants and bits do not pair up")
    if not (np.any(bit_values == 1) and np.any(bit_values == 0)):
        raise MeasureError("the eye needs both ones and zeros")
    offsets = np.linspace(-ui, ui, steps)
    opening = np.empty(steps)
    for index, offset in enumerate(offsets):
        values = np.interp(sample_times + offset, time, diff)
        opening[index] = values[bit_values == 1].min() - values[bit_values == 0].max()
    best = int(np.argmax(opening))
    height = opening[best]
    if height <= 0:
        return {"height": float(height), "width_ui": 0.0, "offset": float(offsets[best])}
    low = best
    while low > 0 and opening[low - 1] > 0:
        low -= 1
    high = best
    while high < steps - 1 and opening[high + 1] > 0:
        high += 1
    step = offsets[1] - offsets[0]
    width = (high - low) * step
    for edge, inside in ((low - 1, low), (high + 1, high)):
        if 0 <= edge < steps:
            width += step * opening[inside] / (opening[inside] - opening[edge])
    return {"height": float(height), "width_ui": float(width / ui), "offset": float(offsets[best])}


def launch_swing(time, diff, bits, ui, start, run=4, first=0, count=None):
    """Peak-to-peak launch from the settled middle of every run of at least `run` equal bits.

    Only runs wholly inside bits first .. first + count - 1 are read, and
    they must lie inside the simulated time.
    """
    bits = np.asarray(bits)
    last = bits.size if count is None else first + count
    if start + last * ui > time[-1]:
        raise MeasureError("the bits to be read run past the end of the waveform")
    highs, lows = [], []
    index = first
    while index < last:
        end = index
        while end + 1 < bits.size and bits[end + 1] == bits[index]:
            end += 1
        if end - index + 1 >= run and end < last:
            middle = start + (index + end + 1) * ui / 2
            value = float(np.interp(middle, time, diff))
            (highs if bits[index] else lows).append(value)
        index = end + 1
    if not highs or not lows:
        raise MeasureError("no run long enough to settle in the pattern")
    return float(np.mean(highs) - np.mean(lows))


def energy_pj_per_bit(time, current, vdd, start, stop, bit_rate):
    """Mean supply power over [start, stop] per bit, in pJ."""
    if stop <= start:
        raise MeasureError("the energy window is empty")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points in the energy window")
    charge = np.trapezoid(current[inside], time[inside])
    power = vdd * charge / (time[inside][-1] - time[inside][0])
    if power <= 0:
        raise MeasureError("the lane draws no power from its supply")
    return power / bit_rate * 1e12


def last_before(edges, instants):
    """For each instant, the latest edge before it."""
    index = np.searchsorted(edges, instants) - 1
    if np.any(index < 0):
        raise MeasureError("an instant has no clock edge before it")
    return edges[index]


def clock_to_output(time, clock_edges, wave, vdd):
    """Median delay from a clock edge to the change of a flop's output that it caused."""
    changes = np.sort(np.concatenate([crossings(time, wave, vdd / 2, rising=True),
                                      crossings(time, wave, vdd / 2, rising=False)]))
    changes = changes[changes > clock_edges[0]]
    if changes.size < 4:
        raise MeasureError("too few output changes to time the flop")
    return float(np.median(changes - last_before(clock_edges, changes)))


def error_pairing(time, table, meta, word_edges, shift):
    """Trace each retimed error sample back to the even bit that the error slicer saw.

    err is captured on a ck1g5 rising edge from the ck180 retimer's output
    eer, which took the error slicer's decision ee on a ck0 edge.  Each
    capture takes the value that its source had settled to, so the source's
    own clock-to-output delay, measured on the waveforms, decides which edge
    a capture saw.  The pairing is the byte position of that bit in d and
    the lag, in bytes, from the byte that arrives with err to the byte that
    holds the bit.  A sample counts as a mismatch when the summer's sample
    lies clear of the level (by `margin`) and err says the other side.
    """
    vdd = meta["vdd"]
    margin = meta.get("error_margin", 0.01)
    ck0 = crossings(time, table["v(ck0)"], vdd / 2)
    ck180 = crossings(time, table["v(ck180)"], vdd / 2)
    ck1g5 = crossings(time, table["v(ck1g5)"], vdd / 2)
    retimer = clock_to_output(time, ck180, table["v(eer)"], vdd)
    slicer = clock_to_output(time, ck0, table["v(ee)"], vdd)

    # samples early in the run, before the chain of edges exists, are not paired
    keep = word_edges > ck1g5[0]
    keep[keep] = last_before(ck1g5, word_edges[keep]) - retimer > ck180[0]
    keep[keep] = last_before(ck180, last_before(ck1g5, word_edges[keep]) - retimer) \
        - slicer > ck0[0]
    word_index = np.nonzero(keep)[0]
    capture = last_before(ck1g5, word_edges[keep])
    retime = last_before(ck180, capture - retimer)
    decision = last_before(ck0, retime - slicer) + meta["aperture"]
    errors = sample(time, table["v(err)"], word_edges[keep]) > vdd / 2
    diff = table["v(sumep)"] - table["v(sumen)"]
    bit = np.rint((decision - meta["start"] - meta["flight"]) / meta["ui"]).astype(int)
    received = bit - shift
    valid = (bit >= meta["first"]) & (bit < meta["first"] + meta["count"]) & (received >= 0)
    if np.count_nonzero(valid) < 4:
        raise MeasureError("too few error samples inside the compared bits")
    position = received[valid] % 8
    lag = received[valid] // 8 - word_index[valid]
    if np.unique(position).size != 1 or np.unique(lag).size != 1:
        raise MeasureError("the error samples pair with more than one byte position")
    # The slicer samples a few picoseconds after its clock's midpoint, where its
    # own kickback moves the summer's output. The instant that agrees best within
    # 20 ps is taken as its aperture; a wrong pairing is a whole clock period off.
    # The level comes from the threshold measured at two codes and the DAC's
    # ladder between them, which at ff missed the threshold at code 12 by more
    # than the margin, so the threshold that agrees best within LEVEL_FIT of that
    # level is taken as the slicer's own. A wrong pairing disagrees at any level.
    best = None
    for offset in np.arange(0.0, 20.5e-12, 1e-12):
        summer = sample(time, diff, decision + offset)
        for shift_mv in range(-round(LEVEL_FIT * 1e3), round(LEVEL_FIT * 1e3) + 1):
            level_shift = shift_mv * 1e-3
            seen = summer - meta["error_level"] - level_shift
            clear = valid & (np.abs(seen) > margin)
            mismatches = int(np.count_nonzero(errors[clear] != (seen[clear] > 0)))
            key = (mismatches, abs(shift_mv), offset)
            if best is None or key < best[0]:
                best = (key, offset, level_shift, int(np.count_nonzero(clear)))
    (mismatches, _, _), offset, level_shift, checked = best
    return {"err_bit_position": int(position[0]), "err_lag_bytes": int(lag[0]),
            "err_checked": checked, "err_mismatches": mismatches,
            "err_aperture_ps": offset * 1e12, "err_level_shift_mv": level_shift * 1e3}


def error_figures(time, table, meta, word_edges, shift):
    """Changes of the error slicer over the compared bits, and its pairing where it changes.

    The error slicer changes state only while its level lies inside the
    summer's swing, so a run whose level sits above every sample leaves no
    error samples to pair, and only the count of changes is given.
    """
    inside = time > meta["start"] + meta["flight"] + meta["first"] * meta["ui"]
    changes = sum(int(crossings(time[inside], table["v(ee)"][inside], meta["vdd"] / 2,
                                rising).size) for rising in (True, False))
    figures = {"err_slicer_changes": changes}
    if changes >= PAIRING_CHANGES:
        figures.update(error_pairing(time, table, meta, word_edges, shift))
    return figures


def lane_figures(table, meta):
    """All figures of a lane run from its waveforms and the run's description."""
    ui = meta["ui"]
    vdd = meta["vdd"]
    sent = np.array(meta["bits"], dtype=np.int8)
    time = table["time"]
    figures = {}

    launch = table["v(txp)"] - table["v(txn)"]
    figures["launch_mvppd"] = 1e3 * launch_swing(time, launch, sent, ui, meta["start"],
                                                 first=meta["first"], count=meta["count"])

    outputs = [table[f"v(d{index})"] for index in range(8)]
    edges, words = words_from_outputs(time, table["v(ck1g5)"], outputs, vdd,
                                      after=meta["start"])
    received = serialise(words)
    result = align(received, sent, meta["first"], meta["count"], meta["max_latency"])
    figures["bit_errors"] = result["bit_errors"]
    figures["bits_compared"] = result["bits_compared"]
    # Latency from the launch of a bit to the word clock edge that samples it
    bit_index = meta["first"]
    word = (bit_index - result["shift"]) // 8
    launch_time = meta["start"] + bit_index * ui
    figures["latency_ui"] = (edges[word] - launch_time) / ui

    # Eye at each summer, sampled on its own clock phase
    worst = None
    for phase, clock, wave in (("even", "v(ck0)", "even"), ("odd", "v(ck180)", "odd")):
        diff = table[f"v(sum{wave[0]}p)"] - table[f"v(sum{wave[0]}n)"]
        instants = crossings(time, table[clock], vdd / 2, rising=True)
        instants = instants + meta["aperture"]
        index = np.rint((instants - meta["start"] - meta["flight"]) / ui).astype(int)
        keep = (index >= meta["first"]) & (index < meta["first"] + meta["count"])
        opening = eye(time, diff, instants[keep], sent[index[keep]], ui)
        figures[f"eye_height_{phase}_mv"] = 1e3 * opening["height"]
        figures[f"eye_width_{phase}_ui"] = opening["width_ui"]
        if worst is None or opening["height"] < worst["height"]:
            worst = opening
    figures["eye_height_mv"] = min(figures["eye_height_even_mv"], figures["eye_height_odd_mv"])
    figures["eye_width_ui"] = min(figures["eye_width_even_ui"], figures["eye_width_odd_ui"])

    figures.update(error_figures(time, table, meta, edges, result["shift"]))

    stop = meta["start"] + (meta["first"] + meta["count"]) * ui
    start = meta["start"] + meta["first"] * ui
    figures["energy_pj_per_bit"] = energy_pj_per_bit(
        time, -table["i(vsupply)"], vdd, start, stop, 1.0 / ui)
    return figures


def transmitter_lines(name, bits, ui, edge, launch, common, start=0.0, rest=False):
    """Bench transmitter subcircuit: a PWL source a side behind 50 ohm.

    Each side steps by launch / 2 about the common mode, so the open-circuit
    differential source swings +-launch and a matched 100 ohm line sees
    `launch` Vppd. With `rest` both sides hold IDLE_V of difference, on the
    side of a zero, until `start`.
    """
    lines = [f".subckt {name} outp outn"]
    for side, sign in (("p", 1), ("n", -1)):
        idle = common - sign * IDLE_V / 2 if rest else None
        points = nrz_pwl(bits, ui, edge, common - sign * launch / 2, common + sign * launch / 2,
                         start, idle)
        lines.append(f"v{side} src{side} 0 pwl(")
        lines.extend(f"+ {when:.6e} {value:.6e}" for when, value in points)
        lines.append("+ )")
        lines.append(f"r{side} src{side} out{side} 50")
    lines.append(f".ends {name}")
    return lines


def write_transmitter(path, bits, ui, edge, launch, common, start):
    """The lane's transmitter, at rest until its first bit.

    A source that started at the first bit's level would leave the channel's
    low-frequency shelves charged by that run of zeros for tens of nanoseconds.
    """
    lines = ["* bench transmitter, written by rxmeasure.measure"]
    lines += transmitter_lines("tx", bits, ui, edge, launch, common, start, rest=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rxmeasure.measure")
    sub = parser.add_subparsers(dest="command", required=True)
    lane = sub.add_parser("lane", help="figures of a transistor lane run")
    lane.add_argument("table")
    lane.add_argument("meta")
    pattern = sub.add_parser("prbs7", help="print the first bits of the PRBS7 pattern")
    pattern.add_argument("count", type=int)
    tx = sub.add_parser("tx", help="bench transmitter and run description for a PRBS7 lane run")
    tx.add_argument("--bits", type=int, required=True, help="bits sent")
    tx.add_argument("--first", type=int, required=True, help="first compared bit")
    tx.add_argument("--count", type=int, required=True, help="bits compared")
    tx.add_argument("--max-latency", type=int, required=True)
    tx.add_argument("--ui", type=float, default=80e-12)
    tx.add_argument("--edge", type=float, default=20e-12)
    tx.add_argument("--launch", type=float, required=True, help="launch swing, Vppd")
    tx.add_argument("--common", type=float, required=True)
    tx.add_argument("--start", type=float, required=True)
    tx.add_argument("--flight", type=float, required=True,
                    help="launch of a bit to its sampling instant at the summer")
    tx.add_argument("--aperture", type=float, default=0.0)
    tx.add_argument("--error-level", type=float, required=True,
                    help="error slicer level referred to the summer output, V")
    tx.add_argument("--vdd", type=float, required=True)
    tx.add_argument("--dir", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "prbs7":
            print(" ".join(str(bit) for bit in prbs7(args.count)))
        elif args.command == "lane":
            with open(args.meta) as handle:
                meta = json.load(handle)
            figures = lane_figures(read_table(args.table), meta)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
        else:
            bits = prbs7(args.bits)
            write_transmitter(f"{args.dir}/tx.sp", bits, args.ui, args.edge, args.launch,
                              args.common, args.start)
            meta = {"bits": bits.tolist(), "ui": args.ui, "vdd": args.vdd, "start": args.start,
                    "first": args.first, "count": args.count, "max_latency": args.max_latency,
                    "flight": args.flight, "aperture": args.aperture, "launch": args.launch,
                    "error_level": args.error_level}
            with open(f"{args.dir}/meta.json", "w") as handle:
                json.dump(meta, handle)
    except (MeasureError, KeyError, OSError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
