"""Corner model file from the block figures."""

import argparse
import json
import sys

import numpy as np

from sunward_rx import frontend_model, pulse
from sunward_rx.lanemodel import LaneModel, ModelError


class GainTableError(Exception):
    pass


def read_gain_table(path, codes=64):
    """Read code/gain rows, one a line, and return the gains in code order."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise GainTableError(f"cannot read {path}: {error}") from error
    table = {}
    for number, words in enumerate(lines, 1):
        if len(words) != 2:
            raise GainTableError(f"{path}:{number}: expected a code and a gain")
        try:
            code = int(words[0])
            gain = float(words[1])
        except ValueError as error:
            raise GainTableError(f"{path}:{number}: {error}") from error
        if not np.isfinite(gain):
            raise GainTableError(f"{path}:{number}: gain is not finite")
        if code in table:
            raise GainTableError(f"{path}:{number}: code {code} given twice")
        table[code] = gain
    if sorted(table) != list(range(codes)):
        missing = sorted(set(range(codes)) - set(table))
        extra = sorted(set(table) - set(range(codes)))
        raise GainTableError(f"{path}: codes must be 0 to {codes - 1} (missing {missing}, extra {extra})")
    return np.array([table[code] for code in range(codes)])


def decision_table(slope_mv_per_db, ripple_mv, step_db, spacing=0.5):
    """Chance of "too large" against the code error, from the detector's figures.

    At a code error e the detector's mean output sits slope * e * step mV
    from the threshold, and the strobe meets the pattern-locked ripple at an
    even chance anywhere within its peak to peak, so the chance rises
    linearly from 0 to 1 across one ripple.
    """
    if slope_mv_per_db <= 0 or step_db <= 0:
        raise ModelError("the detector's slope and the code step must be positive")
    if ripple_mv < 0:
        raise ModelError("the detector's ripple must not be negative")
    reach = max(ripple_mv / (2 * slope_mv_per_db * step_db), 1e-3)
    grid = np.arange(-np.ceil(reach / spacing) - 1, np.ceil(reach / spacing) + 2) * spacing
    errors = np.unique(np.round(np.concatenate([grid, [-reach, reach]]), 9))
    chances = np.clip(0.5 + errors / (2 * reach), 0.0, 1.0)
    return [float(error) for error in errors], [float(chance) for chance in chances]


def read_pairs(pairs):
    """number=number words as a dict, failing on a garbled word."""
    values = {}
    for pair in pairs:
        name, sep, text = pair.partition("=")
        try:
            if not sep:
                raise ValueError("no =")
            values[float(name)] = float(text)
        except ValueError as error:
            raise ModelError(f"expected number=number, got {pair!r}") from error
    return values


def build(corner, gain_db, front, target_mvppd, large_signal, detector, launches,
          pulse_launch, tap_lsb_mv, level_lsb_mv, level_zero_mv, noise_mv_rms, noise_code,
          limit=None, expansion=None, level_codes=None, trim_lsb_mv=None):
    """The corner model as a dict, its pulse taken at the balance code of `pulse_launch`.

    `limit` holds the summer's level_mv and sharpness; without it the summer
    stays linear. `expansion` holds the VGAs' expansion kernels fitted on
    transistors (code, step_ps and kernels_mv by order), or a list of such
    fits at different codes, and `level_codes` the AGC code at which each
    large_signal row was measured. `trim_lsb_mv` is the trim DAC's step at
    the summer output, left out of the model when None.
    """
    step_db = (gain_db[-1] - gain_db[0]) / 63
    errors, chances = decision_table(detector["slope_mv_per_db"], detector["ripple_mv"], step_db)
    data = {
        "corner": corner,
        "source": f"python3 -m sunward_rx.modelbuild write, from the blocks bench at {corner}",
        "ui_ps": pulse.UI * 1e12,
        "gain_db": [float(gain) for gain in gain_db],
        "target_mvppd": float(target_mvppd),
        "large_signal": [[float(pad), float(db)] for pad, db in sorted(large_signal.items())],
        "decision": [{"launch_mvppd": float(launch), "code_error": errors, "p_too_large": chances}
                     for launch in launches],
        "detector": {"slope_mv_per_db": float(detector["slope_mv_per_db"]),
                     "ripple_mv": float(detector["ripple_mv"]),
                     "decision": "even chance over the ripple's peak to peak"},
        "pulse": {"code": 0, "launch_mvppd": float(pulse_launch), "cursors_mv": [1.0], "main": 0},
        "tap_lsb_mv": float(tap_lsb_mv),
        "level_lsb_mv": float(level_lsb_mv),
        "level_zero_mv": float(level_zero_mv),
        "noise_mv_rms": float(noise_mv_rms),
        "noise_code": int(noise_code),
        "frontend": front.data,
    }
    if trim_lsb_mv is not None:
        data["trim_lsb_mv"] = float(trim_lsb_mv)
    if limit is not None:
        data["limit"] = {"level_mv": float(limit["level_mv"]),
                         "sharpness": float(limit["sharpness"]),
                         "form": "x / (1 + |x / level_mv|^sharpness)^(1 / sharpness)"}

    # Take the pads' level at the middle code, where the pads' load barely moves
    data["pad_lf"] = front.pad_lf(int(np.clip(32, front.pads.codes[0], front.pads.codes[-1])))

    # The balance code needs only the gain law, so the placeholder pulse serves until then
    balance = int(round(LaneModel(data).balance_code(pulse_launch)))

    # Sample every code's pulse at its own peak, where the lane places its clock
    rows, samples = [], []
    for code in range(64):
        time, value = front.pulse(code, pulse_launch)
        peak = pulse.cursors(time, value)["peak_ps"] * 1e-12 + pulse.LAUNCH
        rows.append([float(cursor) for cursor in
                     frontend_model.sampled_cursors(time, 1e3 * value, peak)])
        samples.append((peak - pulse.LAUNCH) * 1e12)
    data["pulse"] = {"code": balance, "launch_mvppd": float(pulse_launch),
                     "cursors_mv": rows[balance], "main": frontend_model.PRE_CURSORS,
                     "sample_ps": samples[balance]}
    data["pulse_codes"] = {"launch_mvppd": float(pulse_launch), "main": frontend_model.PRE_CURSORS,
                           "sample_ps": samples, "cursors_mv": rows}
    if expansion is not None:
        fits = [expansion] if isinstance(expansion, dict) else list(expansion)
        data["expansion"] = {"fits": [expansion_entry(front, fit, samples) for fit in fits]}
        if level_codes is not None:
            data["expansion"]["level_codes"] = [[float(pad), int(code)]
                                                for pad, code in sorted(level_codes.items())]
    LaneModel(data)
    return data


def expansion_entry(front, expansion, samples):
    """The expansion with the pads' level per mVppd around each cursor's sampling instant.

    The pads' pulse is taken at the expansion's own code, and each cursor
    row holds it at `step_ps` steps back from `lead` steps after that code's
    sampling instant.
    """
    try:
        code = int(expansion["code"])
        lead = int(expansion.get("lead", 0))
        step = float(expansion["step_ps"]) * 1e-12
        kernels = {str(int(order)): [float(value) for value in kernel]
                   for order, kernel in expansion["kernels_mv"].items()}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ModelError(f"expansion is missing or garbles {error}") from error
    count = len(next(iter(kernels.values()), []))
    if not 0 <= code < 64 or step <= 0 or count == 0:
        raise ModelError("the expansion needs a code, a positive step and kernels")
    time, value = pulse.through(front.pads_from_source(code), amplitude=1e-3)
    sample = pulse.LAUNCH + samples[code] * 1e-12
    offsets = np.arange(-frontend_model.PRE_CURSORS, frontend_model.POST_CURSORS + 1)
    instants = sample + offsets[:, None] * pulse.UI - (np.arange(count)[None, :] - lead) * step
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ModelError("the expansion's instants reach beyond the pads' pulse")
    pads = np.interp(instants, time, value)
    return {"code": code, "step_ps": step * 1e12, "lead": lead, "kernels_mv": kernels,
            "pads_v": [[float(level) for level in row] for row in pads],
            "source": str(expansion.get("source", ""))}


def replace_decision(data, launch_mvppd, codes, chances):
    """Put a measured table in place of one launch's, as code errors from the balance code."""
    model = LaneModel(data)
    codes = np.asarray(codes, dtype=float)
    chances = np.asarray(chances, dtype=float)
    if codes.shape != chances.shape or codes.size < 2:
        raise ModelError("give one measured chance for each code, at least two codes")
    order = np.argsort(codes)
    entry = {"launch_mvppd": float(launch_mvppd),
             "code_error": [float(code - model.balance_code(launch_mvppd)) for code in codes[order]],
             "p_too_large": [float(chance) for chance in chances[order]]}
    result = dict(data)
    result["decision"] = [item for item in data["decision"]
                          if float(item["launch_mvppd"]) != float(launch_mvppd)] + [entry]
    result["decision"].sort(key=lambda item: item["launch_mvppd"])
    LaneModel(result)
    return result


def write(path, data):
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")


def numbers(words):
    """Numbers given as separate words, comma lists, or both."""
    try:
        return [float(part) for word in words for part in word.split(",") if part.strip()]
    except ValueError as error:
        raise ModelError(f"garbled list of numbers: {' '.join(words)}") from error


def report(figures):
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sunward_rx.modelbuild")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("write", help="corner model file from the block figures")
    make.add_argument("--corner", required=True)
    make.add_argument("--out", required=True)
    make.add_argument("--gain-table", required=True, help="rows of code and gain in dB")
    make.add_argument("--pads", nargs="+", required=True, help="code=file of Vpad/Voc")
    make.add_argument("--vga", nargs="+", required=True, help="code=file of vga2 over the pads")
    make.add_argument("--ctle", required=True, help="wrdata file of the CTLE")
    make.add_argument("--summer", required=True, help="wrdata file of the summer")
    make.add_argument("--target-mvppd", type=float, required=True)
    make.add_argument("--large-signal", nargs="+", required=True,
                      help="pad_mvppd=dB above the small-signal gain")
    make.add_argument("--pdet-slope-mv-per-db", type=float, required=True)
    make.add_argument("--pdet-ripple-mv", type=float, required=True)
    make.add_argument("--launch", nargs="+", required=True,
                      help="launches of the decision tables, mVppd")
    make.add_argument("--pulse-launch", type=float, required=True, help="mVppd")
    make.add_argument("--tap-lsb-mv", type=float, required=True)
    make.add_argument("--trim-lsb-mv", type=float, required=True,
                      help="trim DAC step at the summer output, mV a code")
    make.add_argument("--level-lsb-mv", type=float, required=True)
    make.add_argument("--level-zero-mv", type=float, required=True)
    make.add_argument("--noise-mv-rms", type=float, required=True)
    make.add_argument("--noise-code", type=int, required=True)
    make.add_argument("--limit-mv", type=float, help="summer's output limit, default none")
    make.add_argument("--limit-sharpness", type=float, help="sharpness of that limit")
    make.add_argument("--expansion", nargs="+",
                      help="JSON of the VGAs' expansion fitted on transistors, one a code")
    make.add_argument("--large-signal-codes", nargs="+",
                      help="pad_mvppd=code of each large-signal row, with --expansion")
    measured = commands.add_parser("decision", help="replace one launch's decision table")
    measured.add_argument("--model", required=True)
    measured.add_argument("--launch", type=float, required=True, help="mVppd")
    measured.add_argument("--codes", nargs="+", required=True, help="absolute AGC codes")
    measured.add_argument("--p-too-large", nargs="+", required=True)
    measured.add_argument("--out", help="default: rewrite the model in place")
    balance = commands.add_parser("balance", help="fractional code that meets the target")
    balance.add_argument("--model", required=True)
    balance.add_argument("--launch", type=float, required=True, help="mVppd")
    args = parser.parse_args(argv)

    try:
        if args.command == "balance":
            report({"balance_code": LaneModel.load(args.model).balance_code(args.launch)})
            return 0
        if args.command == "decision":
            print(f"modelbuild: measured decisions at {args.launch:g} mVppd", file=sys.stderr)
            data = LaneModel.load(args.model).data
            data = replace_decision(data, args.launch, numbers(args.codes),
                                    numbers(args.p_too_large))
            write(args.out or args.model, data)
            return 0
        print(f"modelbuild: writing {args.out}", file=sys.stderr)
        gain_db = read_gain_table(args.gain_table)
        front = frontend_model.FrontEnd.from_files(frontend_model.code_files(args.pads),
                                                   frontend_model.code_files(args.vga),
                                                   args.ctle, args.summer)
        detector = {"slope_mv_per_db": args.pdet_slope_mv_per_db,
                    "ripple_mv": args.pdet_ripple_mv}
        launches = numbers(args.launch)
        if (args.limit_mv is None) != (args.limit_sharpness is None):
            raise ModelError("give the limit and its sharpness together")
        limit = None if args.limit_mv is None else \
            {"level_mv": args.limit_mv, "sharpness": args.limit_sharpness}
        expansion = None
        if args.expansion:
            expansion = []
            for path in args.expansion:
                with open(path) as handle:
                    expansion.append(json.load(handle))
        level_codes = None
        if args.large_signal_codes:
            if expansion is None:
                raise ModelError("the large-signal codes serve only the expansion")
            level_codes = read_pairs(args.large_signal_codes)
        data = build(args.corner, gain_db, front, args.target_mvppd,
                     read_pairs(args.large_signal), detector, launches, args.pulse_launch,
                     args.tap_lsb_mv, args.level_lsb_mv, args.level_zero_mv,
                     args.noise_mv_rms, args.noise_code, limit, expansion, level_codes,
                     args.trim_lsb_mv)
        write(args.out, data)
        model = LaneModel(data)
        cursors = model.cursors
        figures = {"model_pad_lf": model.pad_lf, "model_target_mvppd": model.target_mvppd,
                   "model_pulse_code": model.pulse_code,
                   "model_h0_mv": cursors[model.main], "model_h1_mv": cursors[model.main + 1],
                   "model_hm1_mv": cursors[model.main - 1]}
        for launch in launches:
            figures[f"model_balance_code_{launch:g}"] = model.balance_code(launch)
        report(figures)
    except (ModelError, frontend_model.FrontEndError, GainTableError, ValueError,
            OSError) as error:
        print(f"modelbuild: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
