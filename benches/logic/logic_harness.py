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
CASES = ROOT / "tests" / "cases"
DEFAULT_MODEL = CASES / "lane_model_tt.json"
TOP = "rx_logic"
OUTPUT_BITS = 16 + 1 + 1 + 6 + 6 + 5 + 6 + 6 + 1 + 1
CORNERS = ("tt", "ss", "ff")
SEEDS = tuple(range(1, 11))

# Cocotb tests and the cases that each writes
TESTS = (
    ("reset", ("reset",)),
    ("train_and_steps", ("a_train_100", "c_step_up", "d_step_down", "i_floor_track")),
    ("train_630", ("b_train_630",)),
    ("reset_in_training", ("e_reset_retrain",)),
    ("launch_below_range", ("f_launch_10",)),
    ("data_stuck_at_zero", ("g_stuck_zero",)),
    ("agc_mirror", ("h_agc_mirror",)),
    ("offset_search", ("j_offset_search",)),
    ("offset_railed", ("k_offset_railed",)),
    ("offset_live_input", ("l_offset_active",)),
    ("offset_with_tap", ("m_offset_tap",)),
    ("reset_in_search", ("n_offset_reset",)),
    ("wait_timeout", ("o_wait_timeout",)),
)

# Cocotb tests that run again at every corner's model and seed
SEED_TESTS = tuple(entry for entry in TESTS if entry[0] in ("train_and_steps", "train_630"))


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


def corner_model(corner):
    return CASES / f"lane_model_{corner}.json"


def read_model(path, corner=None):
    """The lane model in path; a missing or garbled model, or another corner's, raises HarnessError."""
    from sunward_rx.lanemodel import LaneModel, ModelError
    try:
        model = LaneModel.load(path)
    except ModelError as error:
        raise HarnessError(str(error)) from error
    if corner is not None and model.corner != corner:
        raise HarnessError(f"{path} is the model of corner {model.corner}, not {corner}")
    return model


def seed_folder(directory, corner, seed):
    return pathlib.Path(directory) / "seeds" / f"{corner}_{seed:02d}"


def simulate(directory, test, model, seed, extra=None, build_dir=None):
    """Run one cocotb test in a fresh simulator, so that every case starts unknown.

    build_dir holds the compiled RTL when it is not the run folder's own.
    """
    directory = pathlib.Path(directory)
    build_dir = pathlib.Path(build_dir) if build_dir else directory / "sim_build"
    results = directory / f"results_{test}.xml"
    log = directory / f"logic_{test}.log"
    environment = {"LOGIC_DIR": str(directory), "LOGIC_MODEL": str(pathlib.Path(model).resolve()),
                   "LOGIC_SEED": str(seed)}
    environment.update(extra or {})
    if results.exists():
        results.unlink()
    try:
        runner().test(test_module="logic_cases", hdl_toplevel=TOP, testcase=test,
                      build_dir=build_dir, test_dir=directory,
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


def case_results(folder, tests):
    """Each case's name and result in a folder, with None for a case without a readable result."""
    for _, names in tests:
        for name in names:
            try:
                yield name, read_case(pathlib.Path(folder) / f"case_{name}.json", name)
            except HarnessError:
                yield name, None


def summarise(directory, tests=TESTS):
    """Failed checks, cases run and unknown output bits over every case.

    A case without a readable result counts as one failure, and a missing
    reset case counts every output bit as unknown.
    """
    summary = {"failures": 0, "cases": 0, "reset_unknown_outputs": 0, "results": {}, "missing": []}
    for name, data in case_results(directory, tests):
        if data is None:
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


def summarise_seeds(directory, corners=CORNERS, seeds=SEEDS, tests=SEED_TESTS):
    """Cases run and missed over every corner and seed.

    A case that ran and failed a check is a miss, listed with its failed
    checks. A case without a readable result is a failure, since the run
    itself broke.
    """
    summary = {"cases": 0, "misses": [], "failures": 0, "missing": []}
    for corner in corners:
        for seed in seeds:
            for name, data in case_results(seed_folder(directory, corner, seed), tests):
                if data is None:
                    summary["failures"] += 1
                    summary["missing"].append((corner, seed, name))
                    continue
                summary["cases"] += 1
                failed = [check for check in data["checks"] if not check["passed"]]
                if failed:
                    summary["misses"].append({"corner": corner, "seed": seed, "case": name,
                                              "checks": failed})
    return summary


def clear_results(directory, tests=TESTS):
    """Remove the results of an earlier run from the folder."""
    directory = pathlib.Path(directory)
    for _, names in tests:
        for name in names:
            path = directory / f"case_{name}.json"
            if path.exists():
                os.remove(path)
