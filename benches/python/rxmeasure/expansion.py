"""The VGAs' expansion, fitted to a transistor chain's pads and vga2 waveforms."""

import argparse
import json
import sys

import numpy as np

from sunward_rx import frontend_model

from .measure import MeasureError, read_table

STEP = 5e-12
# 600 ps of the VGAs' memory, and 1.2 ns through the CTLE and the summer
VGA_TAPS = 120
SUMMER_TAPS = 240
# The CTLE and the summer respond within a step, so their sampled impulse
# spreads over a few steps ahead of zero. The kernels start this many steps early.
LEAD = 20
ORDERS = (3, 5)


def lagged(wave, taps):
    """Rows of wave[i - j] for j = 0 .. taps - 1, from row `taps` on."""
    return np.column_stack([wave[taps - lag:wave.size - lag] for lag in range(taps)])


def fit_vga(time, pads, vga, start, stop, step=STEP, taps=VGA_TAPS, orders=ORDERS):
    """Kernels of vga2's output on the pads' level and its powers, with an offset.

    Returns the linear kernel, the kernels by order and the rms residual, in V.
    """
    grid = np.arange(start, stop, step)
    if grid.size < 4 * taps * (1 + len(orders)):
        raise MeasureError("the window holds too few points for the kernels")
    level = np.interp(grid, time, pads)
    output = np.interp(grid, time, vga)[taps:]
    rows = np.column_stack([lagged(level ** order, taps) for order in (1,) + tuple(orders)] +
                           [np.ones(output.size)])
    weights, *_ = np.linalg.lstsq(rows, output, rcond=None)
    residual = float(np.sqrt(np.mean((rows @ weights - output) ** 2)))
    kernels = {order: weights[taps * (index + 1):taps * (index + 2)]
               for index, order in enumerate(orders)}
    return weights[:taps], kernels, residual


def through(kernel, response, step=STEP, taps=SUMMER_TAPS, lead=LEAD, points=4096):
    """A vga2 kernel carried through a response, from `lead` steps ahead of zero."""
    freq = np.fft.rfftfreq(points, step)
    impulse = np.fft.irfft(np.asarray(response(freq), dtype=complex), points)
    impulse = np.roll(impulse, lead)[:taps + lead]
    return np.convolve(kernel, impulse)[:taps + lead]


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rxmeasure.expansion",
                                     description="the VGAs' expansion kernels at the summer")
    parser.add_argument("--pads", nargs="+", required=True, help="code=file of Vpad/Voc")
    parser.add_argument("--vga", nargs="+", required=True, help="code=file of vga2 over the pads")
    parser.add_argument("--ctle", required=True)
    parser.add_argument("--summer", required=True)
    parser.add_argument("--wave", required=True, help="wrdata file of the chain, volts")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--from", dest="start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--out", required=True, help="JSON of the kernels")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.wave)
        for name in ("padso", "vgao"):
            if name not in table:
                raise MeasureError(f"{args.wave} lacks {name}")
        front = frontend_model.FrontEnd.from_files(frontend_model.code_files(args.pads),
                                                   frontend_model.code_files(args.vga),
                                                   args.ctle, args.summer)
        linear, kernels, residual = fit_vga(table["time"], table["padso"], table["vgao"],
                                            args.start, args.stop)

        def response(freq):
            return front.ctle(freq) * front.summer(freq)

        record = {"code": args.code, "step_ps": STEP * 1e12, "lead": LEAD,
                  "kernels_mv": {str(order): [float(1e3 * value)
                                              for value in through(kernel, response)]
                                 for order, kernel in kernels.items()},
                  "source": "rxmeasure.expansion on the model_large step's chain"}
        with open(args.out, "w") as handle:
            json.dump(record, handle, indent=1)
            handle.write("\n")
        report({"expansion_vga_residual_mv": 1e3 * residual,
                "expansion_vga_linear_gain": float(linear.sum())})
    except (MeasureError, frontend_model.FrontEndError, ValueError, OSError) as error:
        print(f"expansion: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
