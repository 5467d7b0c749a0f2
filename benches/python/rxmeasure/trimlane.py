"""The lane with one mismatch sample on a phase, trimmed by the calibration's code"""

import argparse
import glob
import json
import os
import re
import sys

from rxmeasure import offset_measure as om
from rxmeasure.measure import MeasureError

SAMPLE = re.compile(r"^m(\d{3})$")
# Instances of each phase that take the sample's cells
PHASE_CELLS = {
    "even": {"xsume": "summer", "xtrime": "trim_dac", "xse": "slicer", "xserr": "error_slicer"},
    "odd": {"xsumo": "summer", "xtrimo": "trim_dac", "xso": "slicer"},
}


def final_codes(folder):
    """Codes of the offset bench's finished calibration in its run folder."""
    finished = []
    for path in glob.glob(os.path.join(folder, "offset_loop", "codes_*.json")):
        with open(path) as handle:
            result = json.load(handle)
        if result.get("done") is True:
            finished.append(result)
    if len(finished) != 1:
        raise MeasureError(f"{folder} holds {len(finished)} finished calibrations, not one")
    return finished[0]


def states(folder, pattern):
    paths = sorted(glob.glob(os.path.join(folder, pattern)))
    if not paths:
        raise MeasureError(f"no {pattern} in {folder}")
    return [om.load_state(path) for path in paths]


def pick(folder):
    """The mismatch sample with the largest untrimmed offset, with its code and residual."""
    untrimmed = {name: value for name, value in om.offsets_of(states(folder, "offset_state_*.json"))
                 .items() if SAMPLE.match(name)}
    if not untrimmed:
        raise MeasureError(f"no mismatch sample in {folder}")
    name = max(untrimmed, key=lambda key: abs(untrimmed[key]))
    residual = om.offsets_of(states(folder, "offset_trimmed_*.json"))
    result = final_codes(folder)
    if name not in result["codes"] or name not in residual:
        raise MeasureError(f"the calibration left no code or residual for {name}")
    index = int(SAMPLE.match(name).group(1))
    return {"name": name, "index": index, "phase": "odd" if index % 2 else "even",
            "code": result["codes"][name], "railed": result["railed"][name],
            "untrimmed_mv": untrimmed[name] * 1e3, "residual_mv": residual[name] * 1e3}


def lane_variant(text, sample):
    """rx_lane with the sample's cells on its phase."""
    cells = PHASE_CELLS[sample["phase"]]
    suffix = f"_m{sample['index']:03d}"
    found = set()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in cells:
            cell = cells[words[0]]
            if words[-1] != cell:
                raise MeasureError(f"{words[0]} is an instance of {words[-1]}, not {cell}")
            words[-1] = cell + suffix
            line = " ".join(words)
            found.add(words[0])
        lines.append(line)
    missing = set(cells) - found
    if missing:
        raise MeasureError(f"rx_lane has no instance {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trimlane")
    sub = parser.add_subparsers(dest="command", required=True)
    choose = sub.add_parser("pick", help="choose the sample from an offset run folder")
    choose.add_argument("folder")
    choose.add_argument("output")
    variant = sub.add_parser("lane", help="write rx_lane with the sample on its phase")
    variant.add_argument("sample")
    variant.add_argument("lane")
    variant.add_argument("output")
    args = parser.parse_args(argv)

    try:
        if args.command == "pick":
            sample = pick(args.folder)
            with open(args.output, "w") as handle:
                json.dump(sample, handle, indent=1)
            figures = {key: sample[key] for key in ("index", "code", "untrimmed_mv",
                                                    "residual_mv")}
        else:
            with open(args.sample) as handle:
                sample = json.load(handle)
            with open(args.lane) as handle:
                text = lane_variant(handle.read(), sample)
            with open(args.output, "w") as handle:
                handle.write(text)
            figures = {"index": sample["index"], "code": sample["code"]}
    except (MeasureError, OSError, ValueError, KeyError, TypeError) as error:
        print(f"trimlane: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"trimlane_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
