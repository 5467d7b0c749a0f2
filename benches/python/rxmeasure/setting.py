"""The input attenuator's setting change as a step of the AGC's gain.

A step down at direct code c goes to code c + N in the attenuated setting,
and a step up at attenuated code c' goes to code c' - N direct. Each change
is one decision of the integrator, so the small-signal gain across it must
move in the direction of that decision, by at most the largest step that the
specification allows a decision.
"""

import argparse
import math
import sys

import numpy as np

from sunward_rx.modelbuild import GainTableError as SettingError
from sunward_rx.modelbuild import read_gain_table as read_table

# the largest gain step that the specification allows one decision, dB
LARGEST_STEP_DB = 0.35


def parse_change(text):
    """DIRECT=ATTENUATED=GAIN: the direct code, the attenuated code and its gain in dB."""
    parts = text.split("=")
    if len(parts) != 3:
        raise SettingError(f"change {text!r} is not DIRECT=ATTENUATED=GAIN")
    try:
        direct, attenuated, gain = int(parts[0]), int(parts[1]), float(parts[2])
    except ValueError as error:
        raise SettingError(f"change {text!r}: {error}") from None
    if not math.isfinite(gain):
        raise SettingError(f"change {text!r}: the gain is not finite")
    return direct, attenuated, gain


def changes(gains, down, up):
    """Gain moves across the change down (direct to attenuated) and up (back)."""
    for direct, attenuated, _ in (down, up):
        for code in (direct, attenuated):
            if not 0 <= code < len(gains):
                raise SettingError(f"code {code} lies outside the table of {len(gains)} codes")
    if down[1] - down[0] != up[1] - up[0] or down[1] <= down[0]:
        raise SettingError("the two changes do not move the code by the same positive step")
    moved_down = down[2] - gains[down[0]]
    moved_up = gains[up[0]] - up[2]
    return {
        "agc_setting_down_db": float(moved_down),
        "agc_setting_up_db": float(moved_up),
        "agc_setting_step_db": float(max(abs(moved_down), abs(moved_up))),
        "agc_setting_monotonic": 1 if moved_down < 0 < moved_up else 0,
    }


def search(tables, step, hysteresis):
    """Change codes with the narrowest window of spans over every table.

    Each table is a direct law. For a step of `step` codes, the change down at
    code c_in spans gains[c_in + step] - gains[c_in], and the change up at
    c_out spans gains[c_out] - gains[c_out - step]. An attenuation A in dB
    meets the limit at every table when every span lies within
    [A - LARGEST_STEP_DB, A]. The small-signal hysteresis c_out - step - c_in is at
    least `hysteresis` codes. Returns (width, c_in, c_out, lowest span,
    highest span), narrowest first and then widest hysteresis.
    """
    gains = np.asarray(tables, dtype=float)
    if gains.ndim != 2 or gains.shape[0] < 1:
        raise SettingError("need at least one table")
    codes = gains.shape[1]
    found = []
    for c_in in range(codes - step):
        for c_out in range(c_in + step + hysteresis, codes):
            spans = np.concatenate([gains[:, c_in + step] - gains[:, c_in],
                                    gains[:, c_out] - gains[:, c_out - step]])
            found.append((float(spans.max() - spans.min()), c_out - step - c_in, c_in, c_out,
                          float(spans.min()), float(spans.max())))
    if not found:
        raise SettingError(f"no change codes leave {hysteresis} codes of hysteresis at a step of {step}")
    found.sort(key=lambda item: (round(item[0], 6), -item[1]))
    return [(width, c_in, c_out, low, high) for width, _, c_in, c_out, low, high in found]


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["search"]:
        return main_search(argv[1:])
    parser = argparse.ArgumentParser(description="The attenuator's setting changes as gain steps")
    parser.add_argument("table", help="direct law: file of code and gain (dB) rows")
    parser.add_argument("--down", required=True, help="DIRECT=ATTENUATED=GAIN of the change down")
    parser.add_argument("--up", required=True, help="DIRECT=ATTENUATED=GAIN of the change up")
    parser.add_argument("--codes", type=int, default=64)
    args = parser.parse_args(argv)
    try:
        figures = changes(read_table(args.table, args.codes), parse_change(args.down),
                          parse_change(args.up))
    except SettingError as error:
        print(f"setting: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main_search(argv):
    parser = argparse.ArgumentParser(prog="setting search",
                                     description="Change codes and attenuation for each step in codes")
    parser.add_argument("tables", nargs="+", help="direct laws, one file of code and gain rows each")
    parser.add_argument("--steps", type=int, nargs=2, default=(12, 26), metavar=("FIRST", "LAST"))
    parser.add_argument("--hysteresis", type=int, default=13)
    parser.add_argument("--codes", type=int, default=64)
    args = parser.parse_args(argv)
    try:
        tables = [read_table(path, args.codes) for path in args.tables]
        print(f"{len(tables)} tables, hysteresis at least {args.hysteresis} codes")
        print("step  c_in  c_out  spans, dB        attenuation window, dB")
        for step in range(args.steps[0], args.steps[1] + 1):
            width, c_in, c_out, low, high = search(tables, step, args.hysteresis)[0]
            window = (f"{high:.3f} to {low + LARGEST_STEP_DB:.3f}" if width <= LARGEST_STEP_DB
                      else "none")
            print(f"{step:4d}  {c_in:4d}  {c_out:5d}  {low:.3f} to {high:.3f}  {window}")
    except SettingError as error:
        print(f"setting: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
