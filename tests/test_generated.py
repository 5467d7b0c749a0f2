import pathlib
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
    assert written == (ROOT / "benches" / "sub" / "channel.sp").read_text()
