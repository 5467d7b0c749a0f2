"""Datasheet plots from the benches' run folders."""

import argparse
import json
import sys

import numpy as np

from sunward_rx import measure


def eye_plot(table_path, meta_path, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = measure.read_table(table_path)
    with open(meta_path) as handle:
        meta = json.load(handle)
    ui = meta["ui"]
    time = table["time"]
    first = meta["start"] + meta["first"] * ui + meta["flight"]
    last = meta["start"] + (meta["first"] + meta["count"]) * ui + meta["flight"]
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), sharey=True)
    for axis, (phase, clock, wave) in zip(axes, (("even", "v(ck0)", "e"), ("odd", "v(ck180)", "o"))):
        diff = 1e3 * (table[f"v(sum{wave}p)"] - table[f"v(sum{wave}n)"])
        instants = measure.crossings(time, table[clock], meta["vdd"] / 2)
        instants = instants[(instants > first) & (instants < last)]
        offsets = np.linspace(-ui, ui, 161)
        for instant in instants:
            axis.plot(1e12 * offsets, np.interp(instant + offsets, time, diff),
                      color="tab:blue", linewidth=0.4, alpha=0.5)
        axis.axvline(0, color="gray", linewidth=0.5)
        axis.set_title(f"{phase} summer", fontsize=9)
        axis.set_xlabel("time from clock edge (ps)")
    axes[0].set_ylabel("differential output (mV)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def gain_plot(tables, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3))
    for label, path in tables:
        data = np.loadtxt(path, ndmin=2)
        axis.plot(data[:, 0], data[:, 1], marker=".", markersize=3, linewidth=0.8, label=label)
    axis.set_xlabel("AGC code")
    axis.set_ylabel("gain, pads to vga2 (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sunward_rx.plots")
    sub = parser.add_subparsers(dest="command", required=True)
    eye = sub.add_parser("eye")
    eye.add_argument("table")
    eye.add_argument("meta")
    eye.add_argument("out")
    eye.add_argument("--title", default="")
    gain = sub.add_parser("gain")
    gain.add_argument("out")
    gain.add_argument("tables", nargs="+", help="LABEL=PATH of code and gain rows")
    args = parser.parse_args(argv)
    try:
        if args.command == "eye":
            eye_plot(args.table, args.meta, args.out, args.title)
        else:
            gain_plot([item.split("=", 1) for item in args.tables], args.out)
    except (measure.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
