"""Trim DAC figures from a sweep of operating points."""

import argparse
import sys

import numpy as np

from .measure import MeasureError

CODES = np.arange(-31, 32)
COLUMNS = ("trim_code", "trim_diff", "trim_cm", "trim_current")


def read_sweep(path):
    """Columns of an ngspice wrdata sweep, the code as its scale."""
    try:
        with open(path) as handle:
            header = [name.lower() for name in handle.readline().split()]
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if tuple(header) != COLUMNS or data.shape[1:] != (len(COLUMNS),):
        raise MeasureError(f"{path}: expected the columns {' '.join(COLUMNS)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, column] for column, name in enumerate(COLUMNS)}


def trim_figures(sweep, gain):
    """Step, range, monotonicity, DNL, common mode and current of the sweep.

    sweep holds trim_code (every code from -31 to +31 in order), the summer's
    differential output trim_diff and common mode trim_cm in volts and the
    DAC's current trim_current in amperes. A positive code must raise the
    differential output. Input-referred figures divide by the summer's gain.
    """
    if not gain > 0:
        raise MeasureError(f"summer gain {gain} must be positive")
    code = np.asarray(sweep["trim_code"], dtype=float)
    if code.shape != CODES.shape or np.any(code != CODES):
        raise MeasureError("the sweep must hold every code from -31 to +31 in order")
    diff = np.asarray(sweep["trim_diff"], dtype=float)
    zero = diff[31]

    # step and range at the summer output
    mean_step = (diff[-1] - diff[0]) / (CODES.size - 1)
    if mean_step <= 0:
        raise MeasureError("full code moves the output the wrong way")
    steps = np.diff(diff)
    full_cm = min(sweep["trim_cm"][0], sweep["trim_cm"][-1])
    full_current = max(abs(sweep["trim_current"][0]), abs(sweep["trim_current"][-1]))
    return {
        "trim_lsb_mv": 1e3 * mean_step / gain,
        "trim_range_mv": 1e3 * min(diff[-1] - zero, zero - diff[0]) / gain,
        "trim_monotonic": int(np.all(steps > 0)),
        "trim_dnl_lsb": float(np.max(np.abs(steps / mean_step - 1))),
        "trim_full_cm_v": float(full_cm),
        "trim_full_ma": 1e3 * full_current,
        "trim_lsb_out_mv": 1e3 * mean_step,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rxmeasure.trim_measure")
    parser.add_argument("--sweep", required=True, help="wrdata file of the 63 codes")
    parser.add_argument("--gain", type=float, required=True, help="summer gain at code 0")
    args = parser.parse_args(argv)
    try:
        print(f"trim_measure: reading {args.sweep}", file=sys.stderr)
        figures = trim_figures(read_sweep(args.sweep), args.gain)
    except MeasureError as error:
        print(f"trim_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
