"""Limiting of the CTLE and summer from a train of pulses."""

import argparse
import sys

import numpy as np
from scipy import optimize

from sunward_rx import pulse
from sunward_rx.lanemodel import limited

# Pulses as wide as a lone bit at vga2's output, alternating in sign. A dc
# sweep would not do: during an edge the summer's source nodes add their
# capacitive current to the tails', so its peak passes the static limit by
# about 10%. The largest pulses reach twice the limit even when the cascade's
# pulse gain falls to half of the 3.0 it has at tt, and the 5 mV pulse stays
# under a fifth of the limit where that gain reaches 4.4 (ff, -40 C, 0.735 V,
# resistors 20% high).
AMPLITUDES_MV = (5.0, 10.0, 40.0, 70.0, 100.0, 130.0, 160.0, 200.0, 300.0, 400.0, 500.0)
FIRST = 0.4e-9
SPACING = 0.6e-9
RISE = 60e-12
TOP = 57e-12

AMPLITUDE_TOLERANCE = 0.1
SMALL_FRACTION = 0.2


class LimitError(Exception):
    pass


def schedule(amplitudes_mv=AMPLITUDES_MV, first=FIRST, spacing=SPACING):
    """Start and signed amplitude in volts of each pulse, the smallest first."""
    amplitudes = np.asarray(amplitudes_mv, dtype=float) * 1e-3
    signs = np.where(np.arange(amplitudes.size) % 2, -1.0, 1.0)
    return first + np.arange(amplitudes.size) * spacing, signs * amplitudes


def source_points(starts, amplitudes, rise=RISE, top=TOP):
    """PWL pairs of the difference, zero between trapezoids."""
    points = [(0.0, 0.0)]
    for start, amplitude in zip(starts, amplitudes):
        points += [(start, 0.0), (start + rise, amplitude), (start + rise + top, amplitude),
                   (start + 2 * rise + top, 0.0)]
    return points


def write_source(path, amplitudes_mv=AMPLITUDES_MV, first=FIRST, spacing=SPACING, rise=RISE,
                 top=TOP):
    """Two PWL sources about node cm, each carrying half the difference."""
    starts, amplitudes = schedule(amplitudes_mv, first, spacing)
    points = source_points(starts, amplitudes, rise, top)
    with open(path, "w") as out:
        for name, node, sign in (("vpulsep", "srcp", 0.5), ("vpulsen", "srcn", -0.5)):
            pairs = " ".join(f"{time * 1e12:.3f}p {sign * value:.6f}" for time, value in points)
            out.write(f"{name} {node} cm pwl({pairs})\n")
    return starts[-1] + spacing


def read_wave(path):
    """Time, input difference and summer difference from the deck's wrdata file."""
    try:
        data = pulse.read_columns(path)
    except ValueError as error:
        raise LimitError(str(error)) from error
    if data.shape[1] != 3 or data.shape[0] < 100:
        raise LimitError(f"{path}: expected columns of time, input and summer output")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise LimitError(f"{path}: time must rise and every value be finite")
    return data[:, 0], data[:, 1], data[:, 2]


def peaks(time, vin, vout, starts, amplitudes, spacing=SPACING):
    """Input and output extremes of each pulse, in the pulse's own sign, in mV."""
    inputs, outputs = [], []
    for start, amplitude in zip(starts, amplitudes):
        window = (time >= start) & (time < start + spacing)
        if np.count_nonzero(window) < 10:
            raise LimitError(f"the run does not cover the pulse at {start * 1e9:.2f} ns")
        sign = np.sign(amplitude)
        inputs.append(sign * np.max(sign * vin[window]))
        outputs.append(sign * np.max(sign * vout[window]))
    inputs, outputs = 1e3 * np.array(inputs), 1e3 * np.array(outputs)
    expected = 1e3 * np.asarray(amplitudes)
    if np.any(np.abs(inputs - expected) > AMPLITUDE_TOLERANCE * np.abs(expected)):
        raise LimitError("the input pulses do not match the schedule")
    if np.any(outputs * expected <= 0):
        raise LimitError("an output pulse has the wrong sign")
    return inputs, outputs


def fit(inputs_mv, outputs_mv):
    """Small-signal peak gain from the smallest pulse, then the limit and its sharpness.

    Each pulse's linear output is its input times the small-signal gain, and
    the summer's peak is fitted as limited(linear, level, sharpness).
    """
    inputs = np.asarray(inputs_mv, dtype=float)
    outputs = np.asarray(outputs_mv, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 5:
        raise LimitError("the fit needs at least five pulses")
    smallest = int(np.argmin(np.abs(inputs)))
    gain = outputs[smallest] / inputs[smallest]
    linear = gain * inputs
    start = [float(np.max(np.abs(outputs))), 3.0]
    result = optimize.least_squares(lambda p: limited(linear, p[0], p[1]) - outputs, start,
                                    bounds=([1e-3, 0.5], [1e4, 50.0]))
    level, sharpness = (float(value) for value in result.x)

    # check both ends of the fit
    if abs(outputs[smallest]) > SMALL_FRACTION * level:
        raise LimitError("the smallest pulse is already limited, so it gives no small-signal gain")
    if np.max(np.abs(linear)) < 2 * level:
        raise LimitError("the largest pulse does not reach twice the limit")
    return {"limit_mv": level, "limit_sharpness": sharpness, "limit_gain": gain,
            "limit_fit_error_pct": 100 * float(np.max(np.abs(result.fun))) / level}


def ac_peak_gain(ctle, summer, rise=RISE, top=TOP):
    """Peak of the CTLE and summer's AC cascade to one unit pulse of the deck's shape."""
    stages = [pulse.interpolator(*pulse.read_ac(path)) for path in (ctle, summer)]
    _, value = pulse.through(lambda freq: stages[0](freq) * stages[1](freq), ui=rise + top,
                             rise=rise, window=4e-9)
    return float(np.max(value))


def report(figures):
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sunward_rx.limiter")
    commands = parser.add_subparsers(dest="command", required=True)
    source = commands.add_parser("source", help="PWL sources of the pulse train")
    source.add_argument("--out", required=True)
    measured = commands.add_parser("fit", help="limit and gain from the deck's run")
    measured.add_argument("--wave", required=True, help="time, input and summer output")
    measured.add_argument("--ctle", required=True, help="wrdata file of the CTLE")
    measured.add_argument("--summer", required=True, help="wrdata file of the summer")
    args = parser.parse_args(argv)
    try:
        if args.command == "source":
            report({"limit_stop_ns": 1e9 * write_source(args.out)})
            return 0
        starts, amplitudes = schedule()
        figures = fit(*peaks(*read_wave(args.wave), starts, amplitudes))
        ac_gain = ac_peak_gain(args.ctle, args.summer)
        figures["limit_ac_gain"] = ac_gain
        figures["limit_gain_error_pct"] = 100 * (figures["limit_gain"] / ac_gain - 1)
        report(figures)
    except (LimitError, ValueError, OSError) as error:
        print(f"limiter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
