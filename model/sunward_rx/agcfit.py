"""AGC string fit: the tap voltages of a law straight in dB, and the string that gives them."""

import argparse
import importlib.util
import pathlib
import sys
import tomllib

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

ROOT = pathlib.Path(__file__).resolve().parents[2]
CODES = 64
HALF = CODES // 2
STAGES = ("vga1", "vga2")
MODELS = "/opt/pdk/asap7/models/ngspice"


class FitError(Exception):
    pass


def agc_dac():
    """The netlist writer, for its reader of string files."""
    path = ROOT / "circuits" / "agc_dac.py"
    spec = importlib.util.spec_from_file_location("agc_dac", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_curves(path):
    """Stage gains from 'curve STAGE VC GAIN' lines, as {stage: (vc, gain)}."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    points = {stage: [] for stage in STAGES}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] != "curve":
            continue
        if len(words) != 4 or words[1] not in points:
            raise FitError(f"{path}:{number}: expected 'curve vga1|vga2 VC GAIN'")
        try:
            control, gain = float(words[2]), float(words[3])
        except ValueError as error:
            raise FitError(f"{path}:{number}: {error}") from error
        if not (np.isfinite(control) and np.isfinite(gain)):
            raise FitError(f"{path}:{number}: value is not finite")
        points[words[1]].append((control, gain))
    curves = {}
    for stage, rows in points.items():
        if len(rows) < 4:
            raise FitError(f"{path}: {stage} has {len(rows)} points, at least 4 are needed")
        control, gain = np.array(rows).T
        if np.any(np.diff(control) <= 0):
            raise FitError(f"{path}: {stage} control voltages must rise")
        if np.any(np.diff(gain) <= 0):
            bad = control[1:][np.diff(gain) <= 0][0]
            raise FitError(f"{path}: {stage} gain does not rise with its control at {bad:.4f} V")
        curves[stage] = (control, gain)
    return curves


def read_figures(path, names):
    """The named 'name = number' figures of a log."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in lines:
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            try:
                figures[words[0].strip()] = float(words[1])
            except ValueError as error:
                raise FitError(f"{path}: {line.strip()!r}: {error}") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return figures


class Curve:
    """A stage's gain in dB against its control voltage, monotone between the points."""

    def __init__(self, name, control, gain):
        self.name = name
        self.control_points = np.asarray(control, dtype=float)
        self.gain_points = np.asarray(gain, dtype=float)
        self.shape = PchipInterpolator(self.control_points, self.gain_points, extrapolate=False)

    def gain(self, control):
        if not self.control_points[0] <= control <= self.control_points[-1]:
            raise FitError(f"{self.name}: {control:.4f} V is outside the measured "
                           f"{self.control_points[0]:.3f} to {self.control_points[-1]:.3f} V")
        return float(self.shape(control))

    def control(self, gain):
        low, high = self.gain_points[0], self.gain_points[-1]
        if not low <= gain <= high:
            raise FitError(f"{self.name}: {gain:.3f} dB is outside the measured "
                           f"{low:.3f} to {high:.3f} dB")
        return brentq(lambda control: self.shape(control) - gain,
                      self.control_points[0], self.control_points[-1], xtol=1e-9)


def fit_taps(first, second, low_db, range_db):
    """Tap voltages for gains of low_db + code * range_db / 63.

    Below code 32 vc2 sits on tap 0 and vc1 on tap k. From code 32 on vc2
    takes tap k - 32, and tap k trims vga1 for the difference between the
    two stages' laws.
    """
    if range_db <= 0:
        raise FitError("the range must be positive")
    step = range_db / (CODES - 1)
    start = max(first.control_points[0], second.control_points[0])
    stop = min(first.control_points[-1], second.control_points[-1])

    # Find the common control voltage of code 0
    def excess(control):
        return first.gain(control) + second.gain(control) - low_db
    if not excess(start) <= 0 <= excess(stop):
        raise FitError(f"code 0 at {low_db:.2f} dB is outside the measured sum of the stages")
    taps = [brentq(excess, start, stop, xtol=1e-9)]

    # Step vga1 alone, then vga2 with vga1's trim
    for code in range(1, CODES):
        held = taps[0] if code < HALF else taps[code - HALF]
        taps.append(first.control(low_db + code * step - second.gain(held)))
        if taps[code] <= taps[code - 1]:
            raise FitError(f"tap {code} at {taps[code]:.5f} V is not above tap {code - 1} "
                           f"at {taps[code - 1]:.5f} V")
    return np.array(taps)


def law(first, second, taps):
    """Cascade gain at each code for these tap voltages."""
    taps = np.asarray(taps, dtype=float)
    return np.array([first.gain(taps[code]) +
                     second.gain(taps[0] if code < HALF else taps[code - HALF])
                     for code in range(CODES)])


def string_current(base_v, top_v, offset, segments):
    """Current of the string from the drop across its known resistors."""
    total = offset + float(np.sum(segments))
    if top_v <= base_v or total <= 0:
        raise FitError(f"no drop across the string ({base_v:.4f} to {top_v:.4f} V)")
    return (top_v - base_v) / total


def string(taps, base_v, current, resolution=0.1):
    """Offset and segments in ohms, rounded, for a string current and base voltage."""
    if current <= 0:
        raise FitError("the string current must be positive")
    offset = (taps[0] - base_v) / current
    if offset < resolution:
        raise FitError(f"code 0 needs {taps[0]:.4f} V, not above the string's base at {base_v:.4f} V")
    segments = np.round(np.diff(taps) / current / resolution) * resolution
    if np.any(segments < resolution):
        code = int(np.argmax(segments < resolution)) + 1
        raise FitError(f"segment {code} rounds to less than {resolution} ohm")
    return round(offset / resolution) * resolution, segments


def taps_of(offset, segments, base_v, current):
    """Tap voltages that a string gives."""
    return base_v + current * (offset + np.concatenate([[0.0], np.cumsum(segments)]))


def write_string(path, offset, segments, comments):
    """Write a string file with comment lines above its rows."""
    lines = [f"# {line}" if line else "#" for line in comments]
    lines.append(f"offset {offset:.1f}")
    lines += [f"segment {index} {value:.1f}" for index, value in enumerate(segments, 1)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def corner(limits, name):
    """Process, supply, temperature and parameters of one corner of the limits file."""
    try:
        with open(limits, "rb") as handle:
            corners = tomllib.load(handle)["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise FitError(f"cannot read the corners of {limits}: {error}") from error
    for entry in corners:
        if entry.get("name") == name:
            try:
                values = {"process": str(entry["process"]), "vdd": float(entry["vdd"]),
                          "temp": float(entry["temp"])}
                values.update({key: float(entry["params"][key])
                               for key in ("rscale", "cscale", "cwire")})
            except (KeyError, TypeError, ValueError) as error:
                raise FitError(f"{limits}: corner {name} has no usable {error}") from error
            return values
    raise FitError(f"{limits}: no corner {name}")


def header(values, name):
    """ngspice header of a corner."""
    lines = [f"* {name}",
             f".include {MODELS}/7nm_{values['process'].upper()}.pm",
             ".option seed=1",
             f".temp {values['temp']:g}",
             f".param vdd={values['vdd']:g}"]
    lines += [f".param {key}={values[key]:g}" for key in ("rscale", "cscale", "cwire")]
    return "\n".join(lines) + "\n"


def fit(args):
    """Fit the string to measured curves and write it."""
    # Read the curves, the string's base and its present current
    curves = read_curves(args.curves)
    writer = agc_dac()
    first, second = (Curve(stage, *curves[stage]) for stage in STAGES)
    measured = read_figures(args.string, ("string_base_v", "string_top_v"))
    try:
        old_offset, old_segments = writer.read_string(args.old)
    except writer.StringError as error:
        raise FitError(str(error)) from error
    base_v = measured["string_base_v"]
    current = string_current(base_v, measured["string_top_v"], old_offset, old_segments)

    # Fit the taps and predict the law of the rounded string
    taps = fit_taps(first, second, args.low_db, args.range_db)
    offset, segments = string(taps, base_v, current)
    written = taps_of(offset, segments, base_v, current)
    gains = law(first, second, written)
    codes = np.arange(CODES)
    straight = np.polyval(np.polyfit(codes, gains, 1), codes)
    change = np.abs(written - taps_of(old_offset, old_segments, base_v, current)).max()

    # Write the string and its figures
    comments = [
        f"AGC string in ohms at rscale 1, written by {args.command}",
        "It fits each VGA stage's gain at 100 MHz against its own control voltage, measured",
        "at tt from the pads to vga2 with the ctle and pdet loads and the constant-gm bias,",
        f"the other stage held at {args.hold:.3f} V (deck benches/decks/vga_fit.sp), to a law of",
        f"{args.low_db:.2f} dB at code 0 and {args.range_db:.2f} dB over the 63 steps.",
        f"String current {current * 1e6:.3f} uA, base {base_v:.4f} V, taps {taps[0]:.4f} "
        f"to {taps[-1]:.4f} V.",
        "",
    ]
    write_string(args.out, offset, segments, comments)
    figures = {
        "agcfit_current_ua": current * 1e6,
        "agcfit_base_v": base_v,
        "agcfit_tap0_v": taps[0],
        "agcfit_tap63_v": taps[-1],
        "agcfit_range_db": gains.max() - gains.min(),
        "agcfit_max_step_db": np.diff(gains).max(),
        "agcfit_linearity_db": np.abs(gains - straight).max(),
        "agcfit_change_uv": change * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit of the AGC DAC's string")
    commands = parser.add_subparsers(dest="action", required=True)
    make_header = commands.add_parser("header", help="write a corner's ngspice header")
    make_header.add_argument("--limits", default=str(ROOT / "signoff" / "lane.limits.toml"))
    make_header.add_argument("--corner", default="tt")
    make_header.add_argument("--out", required=True, help="header file to write")
    make_fit = commands.add_parser("fit", help="fit the string to measured stage curves")
    make_fit.add_argument("--curves", required=True, help="log with 'curve STAGE VC GAIN' lines")
    make_fit.add_argument("--string", required=True, help="log with the string's base and top")
    make_fit.add_argument("--old", required=True, help="string file of the DAC that was measured")
    make_fit.add_argument("--out", required=True, help="string file to write")
    make_fit.add_argument("--low-db", type=float, default=-10.1)
    make_fit.add_argument("--range-db", type=float, default=21.0)
    make_fit.add_argument("--hold", type=float, required=True, help="the other stage's vc, V")
    make_fit.add_argument("--command", default="python3 -m sunward_rx.agcfit fit")
    args = parser.parse_args(argv)
    try:
        if args.action == "header":
            values = corner(args.limits, args.corner)
            pathlib.Path(args.out).write_text(header(values, args.corner))
            for key in ("vdd", "temp", "rscale", "cscale", "cwire"):
                print(f"{key} = {values[key]:g}")
        else:
            fit(args)
    except FitError as error:
        print(f"agcfit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
