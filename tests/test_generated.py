import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_agc_dac_netlist_is_its_writers_output():
    written = subprocess.run([sys.executable, str(ROOT / "circuits" / "agc_dac.py")],
                             capture_output=True, text=True, check=True).stdout
    assert written == (ROOT / "circuits" / "agc_dac.sp").read_text()


def test_level_dac_netlist_is_its_writers_output():
    print("level_dac.sp against circuits/level_dac.py")
    written = subprocess.run([sys.executable, str(ROOT / "circuits" / "level_dac.py")],
                             capture_output=True, text=True, check=True).stdout
    assert written == (ROOT / "circuits" / "level_dac.sp").read_text()


def test_channel_ladder_is_its_generators_output():
    written = subprocess.run([sys.executable, "-m", "sunward_rx.ladder"], capture_output=True,
                             text=True, check=True, cwd=ROOT,
                             env={"PYTHONPATH": str(ROOT / "model"), "PATH": "/usr/bin:/bin",
                                  "OPENBLAS_CORETYPE": "Haswell", "OPENBLAS_NUM_THREADS": "1"}).stdout
    committed = (ROOT / "benches" / "sub" / "channel.sp").read_text()
    assert same_but_rounding(written, committed)


# Compare two netlists word by word, numbers to a relative tolerance
# The ladder's fit is ill-conditioned enough that two hosts' vector units part
# in the fifth or sixth digit of some elements, under one pinned BLAS kernel.
def same_but_rounding(written, committed, tolerance=5e-4):
    number = re.compile(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?$")
    lines = written.splitlines(), committed.splitlines()
    if len(lines[0]) != len(lines[1]):
        return False
    for left, right in zip(*lines):
        words = left.split(), right.split()
        if len(words[0]) != len(words[1]):
            return False
        for a, b in zip(*words):
            if a == b:
                continue
            if not (number.match(a) and number.match(b)):
                return False
            if not math.isclose(float(a), float(b), rel_tol=tolerance):
                return False
    return True
