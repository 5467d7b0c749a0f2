"""One training of rx_logic around the lane model, for the lane bench."""

import argparse
import json
import pathlib
import sys

sys.path[:0] = [str(pathlib.Path(__file__).resolve().parent),
                str(pathlib.Path(__file__).resolve().parents[2] / "model")]

import logic_harness as harness  # noqa: E402
from sunward_rx.lanemodel import LaneModel, ModelError  # noqa: E402

FIGURES = ("train_state", "train_fail_step", "agc_code", "tap_code", "elev_code", "train_us",
           "balance_code", "agc_floor", "train_errors", "trim_even_code", "trim_odd_code")


def read_training(path):
    """The training's figures; a missing or garbled file raises HarnessError."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
        values = {name: float(data[name]) for name in FIGURES}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise harness.HarnessError(f"{path}: {error}") from error
    if values["train_state"] not in (0, 1):
        raise harness.HarnessError(f"{path}: train_state must be 0 or 1")
    return values


def trim_step_mv(model, path):
    """The model's trim step at the summer output; a model without one raises HarnessError."""
    step = getattr(model, "trim_lsb_mv", None)
    if step is None:
        raise harness.HarnessError(f"{path} has no trim_lsb_mv, so the trim step at the summer "
                                   "is unknown; rebuild the model from a blocks run that "
                                   "measures the trim DAC")
    if not step > 0:
        raise harness.HarnessError(f"{path}: trim_lsb_mv must be positive, not {step}")
    return float(step)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="train.py", description="train rx_logic at one launch")
    parser.add_argument("--model", required=True, help="lane model JSON of one corner")
    parser.add_argument("--launch", type=float, required=True, help="launch swing, mVppd")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    if args.launch <= 0:
        parser.error("the launch must be positive")
    directory = pathlib.Path(args.dir).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    result = directory / "train.json"
    if result.exists():
        result.unlink()

    print(f"train: {args.launch:g} mVppd, seed {args.seed}, model {args.model}, quiet until WAIT",
          flush=True)
    before = harness.child_cpu_seconds()
    try:
        trim_step = trim_step_mv(LaneModel.load(args.model), args.model)
        harness.build(directory)
        harness.simulate(directory, "train_one", args.model, args.seed,
                         {"LOGIC_LAUNCH": repr(args.launch), "LOGIC_TRIM_STEP": repr(trim_step)})
        values = read_training(result)
    except (ModelError, harness.HarnessError) as error:
        print(f"train: {error}", file=sys.stderr)
        return 1
    print(f"train: {harness.child_cpu_seconds() - before:.1f} s of CPU", flush=True)
    for name in FIGURES:
        value = values[name]
        print(f"{name} = {value:.4g}" if name in ("train_us", "balance_code")
              else f"{name} = {int(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
