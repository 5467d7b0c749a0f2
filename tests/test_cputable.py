"""CPU table of a sign-off run."""

import pytest

from rxmeasure import cputable


def write_log(root, bench, corner, text):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "spec"
    write_log(spec, "lane", "tt", "bits = 254\nbench_cpu_s = 600\n")
    write_log(spec, "lane", "ss", "bench_cpu_s = 120\nbench_cpu_s = 900\n")
    write_log(spec, "logic", "tt", "bench_cpu_s = 30\n")
    fault = tmp_path / "faults" / "summer_input_fins" / "run" / "spec"
    write_log(fault, "offset", "ff", "bench_cpu_s = 90\n")
    return tmp_path


def test_known_totals(run):
    print("table of a run with two benches and one fault")
    lines, total = cputable.table(run)
    assert total == pytest.approx(600 + 900 + 30 + 90)
    assert "| lane | ss 15.0, tt 10.0 | 25.0 |" in lines
    assert "| fault summer_input_fins | offset ff 1.5 | 1.5 |" in lines
    assert lines[-1] == "| total | | 27.0 |"


def test_last_figure_wins(run):
    assert cputable.bench_cpu_seconds(run / "spec" / "lane" / "ss" / "command.log") == 900


def test_log_without_figure_fails(run):
    write_log(run / "spec", "blocks", "tt", "rxbench blocks: ngspice failed\n")
    with pytest.raises(cputable.CpuError, match="no bench_cpu_s"):
        cputable.table(run)


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path / "spec", "law", "tt", "bench_cpu_s = many\n")
    with pytest.raises(cputable.CpuError):
        cputable.table(tmp_path)


def test_empty_run_fails(tmp_path):
    with pytest.raises(cputable.CpuError, match="no bench run"):
        cputable.table(tmp_path)
