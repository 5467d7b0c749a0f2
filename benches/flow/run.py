"""Flow benches: rx_logic through the stock OpenROAD flow, timed at slow and fast."""

import argparse
import json
import os
import pathlib
import resource
import subprocess
import sys
from dataclasses import dataclass

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import reports  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
CORNERS = (("slow", "SLOW_LIB_FILES"), ("fast", "FAST_LIB_FILES"))
SLACKS = ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns")


@dataclass(frozen=True)
class Stage:
    label: str
    database: str
    spef: str | None
    metrics: str | None


# Stages that a bench runs the flow to, by ORFS target
# The placed design has neither a clock tree nor a SPEF. It is timed with
# ideal clocks and with wires estimated from placement.
STAGES = {
    "finish": Stage("flow", "6_final.odb", "6_final.spef", "6_report.json"),
    "place": Stage("place", "3_place.odb", None, None),
}

# Layout figures from the final metrics, for the datasheet
LAYOUT_FIGURES = (
    ("finish__design__instance__count__stdcell", "cells", "{:d}"),
    ("finish__design__instance__area__stdcell", "cell_area_um2", "{:.1f}"),
    ("finish__design__core__area", "core_area_um2", "{:.1f}"),
    ("finish__design__die__area", "die_area_um2", "{:.1f}"),
    ("finish__design__instance__utilization", "utilisation", "{:.1%}"),
)


def flow_variable(work, name):
    """One variable of the flow's make setup, as a list of words."""
    command = ["make", "-s", "-C", os.environ["FLOW_HOME"],
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", f"print-{name}"]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: "):
            words = line.split(": ", 1)[1].split()
            if words:
                return words
    raise reports.ReportError(f"make print-{name} gave no value")


def time_corner(stage, directory, work, results, corner, libraries):
    """Time the layout with one corner's cells loaded; the session's log text."""
    log = directory / f"timing_{corner}.log"
    environment = dict(os.environ,
                       FLOW_CORNER=corner,
                       FLOW_LIBS=" ".join(libraries),
                       FLOW_ODB=str(results / stage.database),
                       FLOW_SPEF="",
                       FLOW_RC="",
                       FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"))
    if stage.spef:
        environment["FLOW_SPEF"] = str(results / stage.spef)
    else:
        environment["FLOW_RC"] = flow_variable(work, "SET_RC_TCL")[0]
    command = ["openroad", "-no_init", "-exit", "-threads", "1",
               str(ROOT / "benches" / "flow" / "corner.tcl")]
    print(f"{stage.label}: timing at {corner}: {' '.join(command)} (log {log})", flush=True)
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=environment,
                                cwd=directory, check=False)
    text = log.read_text()
    if result.returncode != 0:
        raise reports.ReportError(f"timing at {corner} exited with {result.returncode}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run.py", description="stock flow bench of rx_logic")
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--target", choices=sorted(STAGES), default="finish",
                        help="ORFS target that the flow stops at")
    args = parser.parse_args(argv)
    stage = STAGES[args.target]
    folder = os.environ.get("SIGNOFF_DIR") or args.dir
    if not folder:
        parser.error("give --dir or set SIGNOFF_DIR")
    if not os.environ.get("FLOW_HOME"):
        print(f"{stage.label}: FLOW_HOME is not set", file=sys.stderr)
        return 1
    directory = pathlib.Path(folder).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    work = directory / "flow"
    results = work / "results" / "asap7" / "rx_logic" / "base"
    logs = work / "logs" / "asap7" / "rx_logic" / "base"

    # Run the flow
    flow_log = directory / "flow.log"
    command = ["tclsh", str(ROOT / "flow" / "flow.tcl"), str(work), args.target]
    print(f"{stage.label}: {' '.join(command)} in {ROOT} (log {flow_log})", flush=True)
    with open(flow_log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT, check=False)
    if result.returncode != 0:
        print(f"{stage.label}: the flow exited with {result.returncode}; last lines of {flow_log}:",
              file=sys.stderr)
        for line in flow_log.read_text(errors="replace").splitlines()[-20:]:
            print(f"{stage.label}:   {line}", file=sys.stderr)
        return 1
    print(f"{stage.label}: layout {results / stage.database}", flush=True)

    figures = {}
    failed = set()
    broken = False
    names = SLACKS + ("derate_pct",)

    # Read the route's violations
    if stage.spef:
        names = ("route_violations",) + names
        try:
            route_metrics = logs / "5_2_route.json"
            if not route_metrics.is_file():
                raise reports.ReportError(f"{route_metrics} is missing")
            figures["route_violations"] = reports.route_violations(route_metrics.read_text())
        except reports.ReportError as error:
            print(f"{stage.label}: route: {error}", file=sys.stderr)
            broken = True

    # Time each corner in its own session
    for corner, variable in CORNERS:
        try:
            text = time_corner(stage, directory, work, results, corner, flow_variable(work, variable))
        except reports.ReportError as error:
            print(f"{stage.label}: {corner}: {error}", file=sys.stderr)
            broken = True
            continue
        for side, check in (("max", "setup"), ("min", "hold")):
            try:
                figures[f"{check}_slack_{corner}_ns"] = reports.worst_slack_ns(text, side)
            except reports.ReportError as error:
                print(f"{stage.label}: {corner}: {error}", file=sys.stderr)
                broken = True
        try:
            derate = reports.derate_pct(text)
            figures["derate_pct"] = min(derate, figures.get("derate_pct", derate))
        except reports.ReportError as error:
            print(f"{stage.label}: {corner}: {error}", file=sys.stderr)
            failed.add("derate_pct")
            broken = True

    # Layout size
    if stage.metrics:
        try:
            final_metrics = json.loads((logs / stage.metrics).read_text())
            for key, name, form in LAYOUT_FIGURES:
                print(f"{stage.label}: {name} {form.format(final_metrics[key])}")
        except (OSError, ValueError, KeyError) as error:
            print(f"{stage.label}: no layout size in {stage.metrics} ({error})")

    for name in names:
        if name in figures and name not in failed:
            value = figures[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")

    # Report what the bench cost, the flow's tools included
    spent = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        spent += usage.ru_utime + usage.ru_stime
    print(f"bench_cpu_s = {spent:.1f}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
