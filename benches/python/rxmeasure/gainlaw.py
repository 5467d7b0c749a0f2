"""AGC gain law: range, straightness and steps of the gain against code."""

import argparse
import sys

import numpy as np

# The model builder reads the same measured table
from sunward_rx.modelbuild import GainTableError as GainLawError
from sunward_rx.modelbuild import read_gain_table as read_table


def statistics(gains):
    """Figures of a gain table in dB, indexed by code."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 1 or gains.size < 3:
        raise GainLawError("need at least three codes")
    codes = np.arange(gains.size)
    slope, offset = np.polyfit(codes, gains, 1)
    steps = np.diff(gains)
    falling = [int(code) for code in codes[1:][steps < 0]]
    return {
        "vga_gain_range_db": float(gains.max() - gains.min()),
        "vga_linearity_db": float(np.abs(gains - (slope * codes + offset)).max()),
        "vga_max_step_db": float(np.abs(steps).max()),
        "vga_mean_step_db": float((gains[-1] - gains[0]) / (gains.size - 1)),
        "vga_monotonic": 0 if falling else 1,
        "vga_min_gain_db": float(gains.min()),
        "vga_max_gain_db": float(gains.max()),
    }, falling


def main(argv=None):
    parser = argparse.ArgumentParser(description="Statistics of an AGC gain table")
    parser.add_argument("table", help="file of code and gain (dB) rows")
    parser.add_argument("--codes", type=int, default=64)
    args = parser.parse_args(argv)
    try:
        figures, falling = statistics(read_table(args.table, args.codes))
    except GainLawError as error:
        print(f"gainlaw: {error}", file=sys.stderr)
        return 1
    for code in falling:
        print(f"gainlaw: gain falls from code {code - 1} to code {code}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
