import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def tcl(tmp_path, body):
    """Run Tcl with the bench library and the AGC bench loaded."""
    script = tmp_path / "run.tcl"
    script.write_text("\n".join([
        f"source {ROOT / 'benches' / 'lib' / 'spice.tcl'}",
        f"source {ROOT / 'benches' / 'lib' / 'bench.tcl'}",
        f"source {ROOT / 'benches' / 'blocks' / 'agc.tcl'}",
        body,
    ]))
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


@pytest.mark.parametrize("pad, out, small, excess", [
    (0.5, 1.0, 0.0, 6.0206),
    (0.5, 1.0, 6.0206, 0.0),
    (1.0, 0.5, -9.0, 2.9794),
    (0.56, 0.4, -10.0, 7.0774),
])
def test_excess_of_known_swings(tmp_path, pad, out, small, excess):
    print(f"{out} V out of {pad} V against {small} dB")
    run = tcl(tmp_path, f"puts [agc::excess_db {pad} {out} {small}]")
    assert run.returncode == 0, run.stderr
    assert float(run.stdout) == pytest.approx(excess, abs=1e-4)


@pytest.mark.parametrize("args", ["0 0.4 -10", "0.56 -0.1 -10", "0.56 0.4 x", "nan 0.4 -10"])
def test_missing_or_garbled_swing_fails(tmp_path, args):
    print(f"swings {args}")
    run = tcl(tmp_path, f"puts [agc::excess_db {args}]")
    assert run.returncode != 0


@pytest.mark.parametrize("rscale, amplitude", [(1.0, 0.28), (1.2, 0.256667), (0.8, 0.315)])
def test_sine_reaches_its_level_at_the_pads(tmp_path, rscale, amplitude):
    print(f"560 mVppd at the pads with the termination at rscale {rscale}")
    run = tcl(tmp_path, f"set spice::ctx [dict create rscale {rscale}]\nputs [agc::sine_source 560]")
    assert run.returncode == 0, run.stderr
    words = run.stdout.split()
    assert float(words[words.index("sin(0") + 1]) == pytest.approx(amplitude, rel=1e-5)
    assert f"-{words[words.index('sin(0') + 1]}" in run.stdout
