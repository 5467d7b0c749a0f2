import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
# The lane model (sunward_rx) and the bench measurements (rxmeasure)
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches" / "python")]
