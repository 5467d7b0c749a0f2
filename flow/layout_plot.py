"""Plot of the routed rx_logic for the datasheet."""

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_plot.py", description="routed layout plot")
    parser.add_argument("layout", help="6_final.gds of a flow run")
    parser.add_argument("--name", required=True, help="the run that made the layout")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "logic_layout.png"))
    parser.add_argument("--pixels", type=int, default=800)
    args = parser.parse_args(argv)
    if not os.environ.get("PYTHON_EXE"):
        parser.error("PYTHON_EXE is not set")
    layout = pathlib.Path(args.layout).resolve()
    if not layout.is_file():
        parser.error(f"{layout} is missing")

    with tempfile.TemporaryDirectory() as scratch:
        # Render in KLayout
        raw = pathlib.Path(scratch) / "layout.png"
        command = [os.environ["PYTHON_EXE"], str(ROOT / "flow" / "layout_render.py"),
                   str(layout), str(raw), str(args.pixels)]
        print(f"layout_plot: {' '.join(command)}", flush=True)
        subprocess.run(command, check=True)

        # Add the title and the run's name
        figure, axes = plt.subplots(figsize=(6, 6.6), dpi=120)
        axes.imshow(Image.open(raw).convert("RGB"))
        axes.set_axis_off()
        axes.set_title("rx_logic routed on ASAP7 (6_final.gds)", fontsize=11)
        figure.text(0.5, 0.045, "M2 green, M3 amber, M4 red, M5 violet, M6 cyan, M7 pink",
                    ha="center", fontsize=8)
        figure.text(0.5, 0.015, args.name, ha="center", fontsize=8, wrap=True)
        figure.tight_layout(rect=(0, 0.07, 1, 1))
        full = pathlib.Path(scratch) / "full.png"
        figure.savefig(full)
        plt.close(figure)

        # Keep the file small with a palette
        out = pathlib.Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        Image.open(full).convert("RGB").quantize(colors=32).save(out, optimize=True)
    print(f"layout_plot: wrote {out} ({out.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
