"""Threshold mismatch samples of transistor subcircuits"""

import argparse
import math
import re
import sys

import numpy as np

SIGMA_ONE_FIN = 0.025
BASE_SEED = 7100

COMMENT = re.compile(r"\s[$;]")
NFIN = re.compile(r"(?<![\w.])nfin\s*=\s*(\S+)", re.IGNORECASE)
DELVTRAND = re.compile(r"(?<![\w.])delvtrand\s*=", re.IGNORECASE)


class MismatchError(Exception):
    pass


def sample_name(cell, sample):
    return f"{cell}_m{sample:03d}"


def seed_of(sample, base=BASE_SEED):
    if sample < 0:
        raise MismatchError(f"sample index {sample} is negative")
    return base + sample


def code_part(line):
    """A line without its inline comment."""
    match = COMMENT.search(line)
    return line if match is None else line[:match.start()]


def is_comment(line):
    stripped = line.strip()
    return not stripped or stripped.startswith("*")


def subcircuit(text, cell):
    """Lines of one subcircuit, .subckt to .ends, from a netlist."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)]
    if not starts:
        raise MismatchError(f"no subcircuit {cell} in the netlist")
    if len(starts) > 1:
        raise MismatchError(f"subcircuit {cell} is defined {len(starts)} times")
    body = []
    for line in lines[starts[0]:]:
        body.append(line)
        words = code_part(line).split()
        if len(body) > 1 and words and words[0].lower() == ".subckt":
            raise MismatchError(f"subcircuit {cell} has no .ends before the next .subckt")
        if words and words[0].lower() == ".ends":
            if len(words) > 1 and words[1].lower() != cell.lower():
                raise MismatchError(f"subcircuit {cell} ends as {words[1]}")
            return body
    raise MismatchError(f"subcircuit {cell} has no .ends")


def cards(lines):
    """Line indexes of each card, with its continuation lines."""
    groups = []
    for index, line in enumerate(lines):
        if is_comment(line):
            continue
        if line.lstrip().startswith("+"):
            if not groups:
                raise MismatchError(f"continuation with no card: {line.strip()}")
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def card_words(lines, group):
    words = []
    for index in group:
        words += code_part(lines[index]).lstrip().lstrip("+").split()
    return words


def fins(words):
    """Fin count of a transistor card, from its nfin parameter."""
    text = " ".join(words[1:])
    found = NFIN.findall(text)
    if not found:
        raise MismatchError(f"device {words[0]} has no nfin")
    if len(found) > 1:
        raise MismatchError(f"device {words[0]} gives nfin twice")
    try:
        count = float(found[0])
    except ValueError:
        raise MismatchError(f"device {words[0]} has nfin {found[0]}, not a number") from None
    if count < 1 or count != int(count):
        raise MismatchError(f"device {words[0]} has nfin {found[0]}")
    return int(count)


def with_parameter(line, parameter):
    """Append a parameter to a card's line, ahead of any inline comment."""
    match = COMMENT.search(line)
    if match is None:
        return f"{line.rstrip()} {parameter}"
    return f"{line[:match.start()].rstrip()} {parameter}{line[match.start():]}"


def draw(lines, rng, sigma_one_fin):
    """Lines with delvtrand on every transistor, and the draws in volts.

    A sigma of zero still takes a draw for every device, so the cells after
    it get the same draws as with mismatch on.
    """
    lines = list(lines)
    draws = []
    for group in cards(lines)[1:-1]:
        words = card_words(lines, group)
        kind = words[0][0].lower()
        if kind == "x":
            raise MismatchError(f"instance {words[0]} of a subcircuit: nested cells get no draws")
        if kind not in "nm":
            continue
        if len(words) < 7:
            raise MismatchError(f"device {words[0]} has too few fields")
        if DELVTRAND.search(" ".join(words)):
            raise MismatchError(f"device {words[0]} already sets delvtrand")
        shift = sigma_one_fin / math.sqrt(fins(words)) * rng.standard_normal()
        lines[group[-1]] = with_parameter(lines[group[-1]], f"delvtrand={shift:.6e}")
        draws.append((words[0], shift))
    return lines, draws


def renamed(lines, cell, name):
    """Subcircuit lines under a new name."""
    lines = list(lines)
    lines[0] = re.sub(rf"(\.subckt\s+){re.escape(cell)}(?=\s|$)", rf"\g<1>{name}", lines[0],
                      count=1, flags=re.IGNORECASE)
    lines[-1] = re.sub(r"(\.ends)(\s+\S+)?", rf"\1 {name}", lines[-1], count=1,
                       flags=re.IGNORECASE)
    return lines


def sample_text(netlist, cells, sample, base=BASE_SEED, sigma_one_fin=SIGMA_ONE_FIN, only=None):
    """Renamed copies of the cells for one sample, and its draws by cell.

    One generator serves the sample, drawn in the order of the cells and of
    the cards in each, so a sample repeats for the same netlist and seed.
    Cells not named in only are copied with zero mismatch.
    """
    if only is not None and not set(only) <= set(cells):
        raise MismatchError(f"cells {sorted(set(only) - set(cells))} are not drawn")
    rng = np.random.default_rng(seed_of(sample, base))
    lines = [f"* mismatch sample {sample}, seed {seed_of(sample, base)}"]
    draws = {}
    for cell in cells:
        sigma = sigma_one_fin if only is None or cell in only else 0.0
        body, draws[cell] = draw(subcircuit(netlist, cell), rng, sigma)
        if not draws[cell]:
            raise MismatchError(f"subcircuit {cell} has no transistors")
        lines += renamed(body, cell, sample_name(cell, sample))
        lines.append("")
    return "\n".join(lines), draws


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mismatch")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--cells", required=True, help="comma-separated subcircuit names")
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--seed", type=int, default=BASE_SEED, help="seed of sample 0")
    parser.add_argument("--sigma", type=float, default=SIGMA_ONE_FIN,
                        help="threshold sigma of a one-fin device, V")
    parser.add_argument("--only", help="comma-separated cells that keep their draws")
    args = parser.parse_args(argv)

    try:
        if args.count < 1:
            raise MismatchError("give at least one sample")
        cells = [cell for cell in args.cells.split(",") if cell]
        if not cells:
            raise MismatchError("no cells named")
        with open(args.netlist) as handle:
            netlist = handle.read()
        only = None if args.only is None else [cell for cell in args.only.split(",") if cell]
        texts, devices = [], 0
        for sample in range(args.first, args.first + args.count):
            text, draws = sample_text(netlist, cells, sample, args.seed, args.sigma, only)
            texts.append(text)
            devices += sum(len(items) for items in draws.values())
    except (MismatchError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write("\n".join(texts))
    print(f"mismatch_samples = {args.count}")
    print(f"mismatch_devices = {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
