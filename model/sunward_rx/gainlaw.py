"""AGC gain law: range, straightness and steps of the gain against code."""

import argparse
import sys

import numpy as np


class GainLawError(Exception):
    pass


def read_table(path, codes=64):
    """Read code/gain rows, one a line, and return the gains in code order."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise GainLawError(f"cannot read {path}: {error}") from error
    table = {}
    for number, words in enumerate(lines, 1):
        if len(words) != 2:
            raise GainLawError(f"{path}:{number}: expected a code and a gain")
        try:
            code = int(words[0])
            gain = float(words[1])
        except ValueError as error:
            raise GainLawError(f"{path}:{number}: {error}") from error
        if not np.isfinite(gain):
            raise GainLawError(f"{path}:{number}: gain is not finite")
        if code in table:
            raise GainLawError(f"{path}:{number}: code {code} given twice")
        table[code] = gain
    if sorted(table) != list(range(codes)):
        missing = sorted(set(range(codes)) - set(table))
        extra = sorted(set(table) - set(range(codes)))
        raise GainLawError(f"{path}: codes must be 0 to {codes - 1} (missing {missing}, extra {extra})")
    return np.array([table[code] for code in range(codes)])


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
