"""Logic bench: rx_logic in Icarus, its loops closed around the lane model."""

import argparse
import os
import pathlib
import resource
import sys

sys.path[:0] = [str(pathlib.Path(__file__).resolve().parent),
                str(pathlib.Path(__file__).resolve().parents[2] / "model")]

import logic_harness as harness  # noqa: E402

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


def run_tests(folder, tests, model, seed, build_dir):
    """Run each test in its own simulator; returns False when one could not run."""
    ran = True
    for test, names in tests:
        print(f"logic: running {test} ({', '.join(names)}) in {folder.name}", flush=True)
        before = harness.child_cpu_seconds()
        try:
            harness.simulate(folder, test, model, seed, build_dir=build_dir)
        except harness.HarnessError as error:
            print(f"logic: {error}", file=sys.stderr)
            ran = False
        spent = harness.child_cpu_seconds() - before
        print(f"logic: {test} took {spent:.1f} s of CPU", flush=True)
    return ran


def readable(path, corner=None):
    """Whether the model in path reads, and is the corner's when one is given."""
    try:
        harness.read_model(path, corner)
    except harness.HarnessError as error:
        print(f"logic: {error}", file=sys.stderr)
        return False
    return True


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
    build_dir = directory / "sim_build"

    # Clear the results of an earlier run
    harness.clear_results(directory)
    for corner in harness.CORNERS:
        for seed in harness.SEEDS:
            harness.clear_results(harness.seed_folder(directory, corner, seed), harness.SEED_TESTS)

    # Read the models, then build
    ready = readable(args.model)
    models = {corner: harness.corner_model(corner) for corner in harness.CORNERS
              if readable(harness.corner_model(corner), corner)}
    broken = not ready or len(models) < len(harness.CORNERS)
    try:
        print(f"logic: building {harness.TOP} in Icarus into {directory}", flush=True)
        harness.build(directory)
    except harness.HarnessError as error:
        print(f"logic: {error}", file=sys.stderr)
        broken, ready, models = True, False, {}

    # Run the cases on the given model
    if ready and not run_tests(directory, harness.TESTS, args.model, args.seed, build_dir):
        broken = True

    # Train again at every corner's model and seed
    for corner, path in models.items():
        before = harness.child_cpu_seconds()
        for seed in harness.SEEDS:
            run_folder = harness.seed_folder(directory, corner, seed)
            run_folder.mkdir(parents=True, exist_ok=True)
            if not run_tests(run_folder, harness.SEED_TESTS, path, seed, build_dir):
                broken = True
        print(f"logic: {len(harness.SEEDS)} seeds at the {corner} model took "
              f"{harness.child_cpu_seconds() - before:.1f} s of CPU", flush=True)

    # Summarise the cases
    summary = harness.summarise(directory)
    for name, data in summary["results"].items():
        failed = [check for check in data["checks"] if not check["passed"]]
        print(f"logic: case {name}: {len(data['checks']) - len(failed)} of "
              f"{len(data['checks'])} checks passed")
        for check in failed:
            print(f"logic:   failed {check['name']} ({check['detail']})")
    for name in summary["missing"]:
        print(f"logic: case {name}: no result, counted as a failure")

    # Summarise the seeds
    seeds = harness.summarise_seeds(directory)
    print(f"logic: seeds {harness.SEEDS[0]} to {harness.SEEDS[-1]} at "
          f"{', '.join(harness.CORNERS)}: {seeds['cases']} cases ran, "
          f"{len(seeds['misses'])} missed")
    for miss in seeds["misses"]:
        for check in miss["checks"]:
            print(f"logic: miss at {miss['corner']} seed {miss['seed']}, case {miss['case']}: "
                  f"{check['name']} ({check['detail']})")
    for corner, seed, name in seeds["missing"]:
        print(f"logic: case {name} at {corner} seed {seed}: no result, counted as a failure")

    for case, key, figure in FIGURES:
        value = summary["results"].get(case, {}).get("figures", {}).get(key)
        if value is not None:
            print(f"{figure} = {value:.4g}")
    print(f"failures = {summary['failures'] + seeds['failures']}")
    print(f"cases = {summary['cases']}")
    print(f"reset_unknown_outputs = {summary['reset_unknown_outputs']}")
    print(f"train_seed_cases = {seeds['cases']}")
    print(f"train_seed_misses = {len(seeds['misses'])}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench_cpu_s = {own.ru_utime + own.ru_stime + harness.child_cpu_seconds():.1f}",
          flush=True)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
