"""Lane codes and sampling phase from the block figures and the pulse response."""

import argparse
import sys

import numpy as np

# The model reads a lone bit's cursors and picks the tap code the same way
from sunward_rx.lonebit import LoneBitError as PlanError
from sunward_rx.lonebit import lone_bit_cursors, tap_code


def read_gain_table(path):
    """Rows of `code gain_db`, all 64 codes."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlanError(f"cannot read {path}: {error}") from error
    if data.shape != (64, 2) or not np.array_equal(data[:, 0], np.arange(64)):
        raise PlanError(f"{path}: expected 64 rows of code and gain")
    return data[:, 1]


def agc_code(gains_db, need_db):
    """The code whose gain lies nearest the need; ties go to the lower code."""
    return int(np.argmin(np.abs(np.asarray(gains_db) - need_db)))


def level_code(h0_mv, lsb_mv):
    if lsb_mv <= 0:
        raise PlanError("the level step must be positive")
    return max(0, min(31, int(round(h0_mv / lsb_mv))))


def clock_delay(flight, start, clkbuf_delay, rise, period):
    """Delay of the bench clock that puts ck0's rising edge on the even bits' peaks."""
    return (start + flight - rise / 2 - clkbuf_delay) % period


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rxmeasure.plan")
    sub = parser.add_subparsers(dest="command", required=True)
    agc = sub.add_parser("agc", help="AGC code for a launch")
    agc.add_argument("--gain-table", required=True)
    agc.add_argument("--need-db", type=float, required=True)
    codes = sub.add_parser("codes", help="tap, level and clock phase from a lone bit's response")
    codes.add_argument("--lone-bit", required=True, help="time and summer output of the run")
    codes.add_argument("--bit-start", type=float, required=True)
    codes.add_argument("--tap-lsb-mv", type=float, required=True)
    codes.add_argument("--level-lsb-mv", type=float, required=True)
    codes.add_argument("--clkbuf-delay", type=float, required=True)
    codes.add_argument("--start", type=float, required=True)
    codes.add_argument("--ui", type=float, default=80e-12)
    codes.add_argument("--clock-rise", type=float, default=15e-12)
    args = parser.parse_args(argv)
    try:
        if args.command == "agc":
            print(f"agc_code = {agc_code(read_gain_table(args.gain_table), args.need_db)}")
            return 0
        found = lone_bit_cursors(args.lone_bit, args.bit_start, args.ui)
        h0_mv, h1_mv = 1e3 * found["h0"], 1e3 * found["h1"]
        delay = clock_delay(found["flight"], args.start, args.clkbuf_delay, args.clock_rise,
                            2 * args.ui)
        print(f"h0_mv = {h0_mv:.6g}")
        print(f"h1_mv = {h1_mv:.6g}")
        print(f"h2_mv = {1e3 * found['h2']:.6g}")
        print(f"hm1_mv = {1e3 * found['hm1']:.6g}")
        print(f"flight_ps = {1e12 * found['flight']:.6g}")
        print(f"tap_code = {tap_code(h1_mv, args.tap_lsb_mv)}")
        print(f"elev_code = {level_code(h0_mv, args.level_lsb_mv)}")
        print(f"clock_delay_ps = {1e12 * delay:.6g}")
    except PlanError as error:
        print(f"plan: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
