"""AGC string fit: the target string that makes the measured law a straight line in dB."""

import argparse
import importlib.util
import pathlib
import sys
import tomllib

import numpy as np

from rxmeasure import gainlaw

ROOT = pathlib.Path(__file__).resolve().parents[3]
CODES = 64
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


def target(low_db, range_db, taper_db=0.0, taper_codes=1.0):
    """Gain of each code in dB on the law, straight unless its lowest steps are tapered.

    Step k falls short of the others by taper_db * exp(-k / taper_codes), and the steps
    still add up to the range.
    """
    if range_db <= 0:
        raise FitError("the range must be positive")
    if taper_db < 0 or taper_codes <= 0:
        raise FitError("the taper must not be negative and its length must be positive")
    shortfall = taper_db * np.exp(-np.arange(CODES - 1) / taper_codes)
    steps = (range_db + shortfall.sum()) / (CODES - 1) - shortfall
    if np.any(steps <= 0):
        raise FitError("the tapered law must rise at every code")
    return low_db + np.concatenate([[0.0], np.cumsum(steps)])


def taps(offset, segments):
    """Resistance from vcm down to each tap, in ohms."""
    segments = np.asarray(segments, dtype=float)
    if segments.shape != (CODES - 1,):
        raise FitError(f"a string has {CODES - 1} segments, not {segments.size}")
    return offset + np.concatenate([[0.0], np.cumsum(segments)])


def refit(offset, segments, gains, low_db, range_db, resolution=0.1, taper_db=0.0,
          taper_codes=1.0):
    """Offset and segments that move each code's gain onto the straight law.

    The servo holds the cascade's gain at the drop from vcm to the code's tap over
    the replica's input, so a tap's resistance scales the code's gain directly.
    """
    gains = np.asarray(gains, dtype=float)
    if gains.shape != (CODES,) or not np.all(np.isfinite(gains)):
        raise FitError(f"a law has {CODES} finite gains")
    law = target(low_db, range_db, taper_db, taper_codes)
    resistance = taps(offset, segments) * 10 ** ((law - gains) / 20)
    new_offset = round(resistance[0] / resolution) * resolution
    new_segments = np.round(np.diff(resistance) / resolution) * resolution
    if new_offset < resolution:
        raise FitError("the refitted string has no offset above tap 0")
    if np.any(new_segments < resolution):
        tap = int(np.argmax(new_segments < resolution)) + 1
        raise FitError(f"the refitted string does not fall at tap {tap}")
    return new_offset, new_segments


def figures(gains, low_db, range_db, taper_db=0.0, taper_codes=1.0):
    """Range, largest step, straightness and largest error from the target of a law."""
    law, _ = gainlaw.statistics(gains)
    error = np.abs(np.asarray(gains) - target(low_db, range_db, taper_db, taper_codes)).max()
    return {
        "agcfit_range_db": law["vga_gain_range_db"],
        "agcfit_max_step_db": law["vga_max_step_db"],
        "agcfit_linearity_db": law["vga_linearity_db"],
        "agcfit_error_db": float(error),
    }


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
    """Refit the string of a measured law and write it."""
    # Read the measured law and the string it was measured with
    try:
        gains = gainlaw.read_table(args.table, CODES)
    except gainlaw.GainLawError as error:
        raise FitError(str(error)) from error
    writer = agc_dac()
    try:
        offset, segments = writer.read_string(args.old)
    except writer.StringError as error:
        raise FitError(str(error)) from error

    # Scale each tap and write the new string
    new_offset, new_segments = refit(offset, segments, gains, args.low_db, args.range_db,
                                     taper_db=args.taper_db, taper_codes=args.taper_codes)
    comments = [
        f"AGC string in ohms at rscale 1, written by {args.command}",
        "Each tap's drop below vcm is the cascade's target gain over the replica's input.",
        "The string is scaled tap by tap from the 64-code law measured at tt from the pads",
        f"to vga2 (deck benches/decks/vga_gain.sp), to {args.low_db:.2f} dB at code 0 and",
        f"{args.range_db:.2f} dB over the 63 steps.",
    ]
    if args.taper_db:
        comments.append(f"Step k falls {args.taper_db:.3f} dB * exp(-k / {args.taper_codes:g}) short "
                        "of the others.")
    comments.append("")
    write_string(args.out, new_offset, new_segments, comments)
    change = np.abs(taps(new_offset, new_segments) / taps(offset, segments) - 1).max()
    results = figures(gains, args.low_db, args.range_db, args.taper_db, args.taper_codes)
    results["agcfit_change_pct"] = float(change * 100)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit of the AGC DAC's string")
    commands = parser.add_subparsers(dest="action", required=True)
    make_header = commands.add_parser("header", help="write a corner's ngspice header")
    make_header.add_argument("--limits", default=str(ROOT / "signoff" / "lane.limits.toml"))
    make_header.add_argument("--corner", default="tt")
    make_header.add_argument("--out", required=True, help="header file to write")
    make_fit = commands.add_parser("fit", help="refit the string to a measured law")
    make_fit.add_argument("--table", required=True, help="file of code and gain (dB) rows")
    make_fit.add_argument("--old", required=True, help="string file of the DAC that was measured")
    make_fit.add_argument("--out", required=True, help="string file to write")
    make_fit.add_argument("--low-db", type=float, default=-10.1)
    make_fit.add_argument("--range-db", type=float, default=20.8)
    make_fit.add_argument("--taper-db", type=float, default=0.0,
                          help="how far the lowest step falls short of the others")
    make_fit.add_argument("--taper-codes", type=float, default=1.0,
                          help="codes over which that shortfall falls by a factor e")
    make_fit.add_argument("--command", default="python3 -m rxmeasure.agcfit fit")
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
