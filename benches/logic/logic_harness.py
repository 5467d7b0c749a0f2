"""Build and run rx_logic in Icarus through cocotb, and read the cases' results."""

import functools
import json
import os
import pathlib
import resource
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
MODEL = ROOT / "model"
DEFAULT_MODEL = ROOT / "tests" / "cases" / "lane_model_tt.json"
TOP = "rx_logic"
OUTPUT_BITS = 16 + 1 + 1 + 6 + 6 + 5 + 1 + 1

# Cocotb tests and the cases that each writes
TESTS = (
    ("reset", ("reset",)),
    ("train_and_steps", ("a_train_100", "c_step_up", "d_step_down")),
    ("train_630", ("b_train_630",)),
    ("reset_in_training", ("e_reset_retrain",)),
    ("launch_below_range", ("f_launch_10",)),
    ("data_stuck_at_zero", ("g_stuck_zero",)),
    ("agc_mirror", ("h_agc_mirror",)),
)


class HarnessError(Exception):
    pass


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not found:
        raise HarnessError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    return found


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@functools.cache
def runner():
    """One runner for the build and every test, since it keeps the build's settings."""
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def build(directory):
    """Compile the RTL into the run folder."""
    directory = pathlib.Path(directory)
    log = directory / "logic_build.log"
    try:
        runner().build(sources=sources(), hdl_toplevel=TOP, build_dir=directory / "sim_build",
                       timescale=("1ps", "1ps"), always=True, log_file=log)
    except (Exception, SystemExit) as error:
        raise HarnessError(f"Icarus build failed ({error}), see {log}") from error


def simulate(directory, test, model, seed, extra=None):
    """Run one cocotb test in a fresh simulator, so that every case starts unknown."""
    directory = pathlib.Path(directory)
    results = directory / f"results_{test}.xml"
    log = directory / f"logic_{test}.log"
    environment = {"LOGIC_DIR": str(directory), "LOGIC_MODEL": str(pathlib.Path(model).resolve()),
                   "LOGIC_SEED": str(seed)}
    environment.update(extra or {})
    if results.exists():
        results.unlink()
    try:
        runner().test(test_module="logic_cases", hdl_toplevel=TOP, testcase=test,
                      build_dir=directory / "sim_build", test_dir=directory,
                      results_xml=str(results), extra_env=environment, log_file=log)
    except (Exception, SystemExit) as error:
        raise HarnessError(f"simulation of {test} failed ({error}), see {log}") from error
    try:
        ran = ElementTree.parse(results).getroot().iter("testcase")
        if not any(True for _ in ran):
            raise HarnessError(f"{results} lists no test, see {log}")
    except (OSError, ElementTree.ParseError) as error:
        raise HarnessError(f"simulation of {test} left no results ({error}), see {log}") from error


def read_case(path, name):
    """One case's results; a missing or garbled file raises HarnessError."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
        checks = data["checks"]
        valid = (data["case"] == name and isinstance(checks, list) and checks
                 and all(isinstance(check["passed"], bool) for check in checks)
                 and isinstance(data["figures"], dict)
                 and all(isinstance(value, (int, float)) for value in data["figures"].values())
                 and isinstance(data["unknown_outputs"], int) and data["unknown_outputs"] >= 0)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise HarnessError(f"{path}: {error}") from error
    if not valid:
        raise HarnessError(f"{path}: not a result of case {name}")
    return data


def summarise(directory, tests=TESTS):
    """Failed checks, cases run and unknown output bits over every case.

    A case without a readable result counts as one failure, and a missing
    reset case counts every output bit as unknown.
    """
    directory = pathlib.Path(directory)
    summary = {"failures": 0, "cases": 0, "reset_unknown_outputs": 0, "results": {}, "missing": []}
    for _, names in tests:
        for name in names:
            try:
                data = read_case(directory / f"case_{name}.json", name)
            except HarnessError:
                summary["failures"] += 1
                summary["missing"].append(name)
                if name == "reset":
                    summary["reset_unknown_outputs"] += OUTPUT_BITS
                continue
            summary["cases"] += 1
            summary["failures"] += sum(not check["passed"] for check in data["checks"])
            summary["reset_unknown_outputs"] += data["unknown_outputs"]
            summary["results"][name] = data
    return summary


def clear_results(directory, tests=TESTS):
    """Remove the results of an earlier run from the folder."""
    directory = pathlib.Path(directory)
    for _, names in tests:
        for name in names:
            path = directory / f"case_{name}.json"
            if path.exists():
                os.remove(path)
