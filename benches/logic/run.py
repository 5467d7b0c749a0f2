"""Logic bench: rx_logic in Icarus, its loops closed around the lane model."""

import argparse
import os
import pathlib
import sys

sys.path[:0] = [str(pathlib.Path(__file__).resolve().parent),
                str(pathlib.Path(__file__).resolve().parents[2] / "model")]

import logic_harness as harness  # noqa: E402
from sunward_rx.lanemodel import LaneModel, ModelError  # noqa: E402

# Figures that the datasheet takes from the cases
FIGURES = (
    ("a_train_100", "time_us", "train_100_us"),
    ("a_train_100", "agc", "agc_code_100"),
    ("a_train_100", "tap", "tap_100"),
    ("a_train_100", "elev", "elev_100"),
    ("b_train_630", "time_us", "train_630_us"),
    ("b_train_630", "agc", "agc_code_630"),
    ("c_step_up", "settle_us", "settle_up_us"),
    ("d_step_down", "settle_us", "settle_down_us"),
)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run.py", description="self-checking logic bench")
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--model", default=str(harness.DEFAULT_MODEL), help="lane model JSON")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or args.dir
    if not folder:
        parser.error("give --dir or set SIGNOFF_DIR")
    directory = pathlib.Path(folder).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    harness.clear_results(directory)

    # Read the model, then build
    broken = False
    try:
        LaneModel.load(args.model)
        print(f"logic: building {harness.TOP} in Icarus into {directory}", flush=True)
        harness.build(directory)
    except (ModelError, harness.HarnessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        broken = True

    # Run each test in its own simulator
    for test, names in harness.TESTS if not broken else ():
        print(f"logic: running {test} ({', '.join(names)})", flush=True)
        before = harness.child_cpu_seconds()
        try:
            harness.simulate(directory, test, args.model, args.seed)
        except harness.HarnessError as error:
            print(f"logic: {error}", file=sys.stderr)
            broken = True
        print(f"logic: {test} took {harness.child_cpu_seconds() - before:.1f} s of CPU", flush=True)

    # Summarise
    summary = harness.summarise(directory)
    for name, data in summary["results"].items():
        failed = [check for check in data["checks"] if not check["passed"]]
        print(f"logic: case {name}: {len(data['checks']) - len(failed)} of "
              f"{len(data['checks'])} checks passed")
        for check in failed:
            print(f"logic:   failed {check['name']} ({check['detail']})")
    for name in summary["missing"]:
        print(f"logic: case {name}: no result, counted as a failure")
    for case, key, figure in FIGURES:
        value = summary["results"].get(case, {}).get("figures", {}).get(key)
        if value is not None:
            print(f"{figure} = {value:.4g}")
    print(f"failures = {summary['failures']}")
    print(f"cases = {summary['cases']}")
    print(f"reset_unknown_outputs = {summary['reset_unknown_outputs']}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
