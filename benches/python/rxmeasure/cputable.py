"""CPU of a sign-off run, by bench and corner and by fault."""

import argparse
import pathlib
import re
import sys

FIGURE = re.compile(r"^bench_cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)


class CpuError(Exception):
    pass


def bench_cpu_seconds(log):
    """The last bench_cpu_s figure of a bench's command log."""
    try:
        text = pathlib.Path(log).read_text(errors="replace")
    except OSError as error:
        raise CpuError(f"cannot read {log}: {error}") from error
    found = FIGURE.findall(text)
    if not found:
        raise CpuError(f"{log} has no bench_cpu_s line")
    value = float(found[-1])
    if value < 0:
        raise CpuError(f"{log}: negative CPU {value}")
    return value


def stage_runs(spec):
    """Rows of bench, corner and CPU seconds under one spec folder."""
    spec = pathlib.Path(spec)
    logs = sorted(spec.glob("*/*/command.log"))
    if not logs:
        raise CpuError(f"no bench run under {spec}")
    return [(log.parent.parent.name, log.parent.name, bench_cpu_seconds(log)) for log in logs]


def table(run):
    """Markdown rows of the spec stage by bench and corner, then of each fault."""
    run = pathlib.Path(run)
    rows = []
    total = 0.0

    # Spec stage, one row a bench with its corners
    by_bench = {}
    for bench, corner, seconds in stage_runs(run / "spec"):
        by_bench.setdefault(bench, []).append((corner, seconds))
    for bench, runs in sorted(by_bench.items()):
        seconds = sum(value for _, value in runs)
        total += seconds
        corners = ", ".join(f"{corner} {value / 60:.1f}" for corner, value in runs)
        rows.append(f"| {bench} | {corners} | {seconds / 60:.1f} |")

    # Faults, each rerunning its row's bench
    for fault in sorted(path for path in (run / "faults").glob("*") if path.is_dir()):
        runs = stage_runs(fault / "run" / "spec")
        seconds = sum(value for _, _, value in runs)
        total += seconds
        corners = ", ".join(f"{bench} {corner} {value / 60:.1f}" for bench, corner, value in runs)
        rows.append(f"| fault {fault.name} | {corners} | {seconds / 60:.1f} |")

    head = ["| Bench or fault | CPU minutes by corner | CPU minutes |", "|---|---|---|"]
    return head + rows + [f"| total | | {total / 60:.1f} |"], total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rxmeasure.cputable",
                                     description="CPU of a sign-off run from its benches' logs")
    parser.add_argument("run", help="the run's folder, for example build/signoff/lane")
    args = parser.parse_args(argv)
    try:
        lines, total = table(args.run)
    except CpuError as error:
        print(f"cputable: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"total_cpu_min = {total / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
