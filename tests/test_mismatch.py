import math
import re

import numpy as np
import pytest

from rxmeasure import mismatch
from rxmeasure.mismatch import MismatchError

CELL = """\
* pair with a tail
.subckt pair inp inn outp outn vdd vss
.param aj=9.18e-16
Ntail t bias vss vss nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} $ tail, 4 fins
Ninp outn inp t vss nmos_lvt l=20n
+ nfin=16 asej={16*aj}
+ adej={16*aj} $ input device
Rload vdd outp 200
Npl outp outn vdd vdd pmos_lvt l=20n nfin=1
.ends pair
"""


def shifts(text):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\S+).*?delvtrand=(\S+)", text, re.MULTILINE)}


def test_known_card_gets_its_draw():
    print("draw on a 4-fin tail, seed 7100 + 3")
    text, draws = mismatch.sample_text(CELL, ["pair"], 3)
    normals = np.random.default_rng(7103).standard_normal(3)
    assert draws["pair"][0] == ("Ntail", pytest.approx(0.025 / 2 * normals[0], rel=1e-12))
    assert draws["pair"][1][1] == pytest.approx(0.025 / 4 * normals[1], rel=1e-12)
    assert draws["pair"][2][1] == pytest.approx(0.025 * normals[2], rel=1e-12)
    assert shifts(text)["Ntail"] == pytest.approx(0.025 / 2 * normals[0], rel=1e-6)


def test_cards_comments_and_geometry_survive():
    print("continuation lines, comments and geometry kept")
    text, _ = mismatch.sample_text(CELL, ["pair"], 0)
    lines = text.splitlines()
    tail = next(line for line in lines if line.startswith("Ntail"))
    assert re.search(r"asej=\{4\*aj\} adej=\{4\*aj\} delvtrand=\S+ \$ tail, 4 fins$", tail)
    first = lines.index("Ninp outn inp t vss nmos_lvt l=20n")
    assert lines[first + 1] == "+ nfin=16 asej={16*aj}"
    assert re.fullmatch(r"\+ adej=\{16\*aj\} delvtrand=\S+ \$ input device", lines[first + 2])
    assert "Rload vdd outp 200" in lines
    assert len(shifts(text)) == 3


def test_subcircuit_is_renamed():
    text, _ = mismatch.sample_text(CELL, ["pair"], 12)
    assert ".subckt pair_m012 inp inn outp outn vdd vss" in text
    assert ".ends pair_m012" in text
    assert ".subckt pair " not in text


def test_draws_repeat_and_differ_between_samples():
    print("same sample twice, then the next sample")
    first, _ = mismatch.sample_text(CELL, ["pair"], 5)
    again, _ = mismatch.sample_text(CELL, ["pair"], 5)
    other, _ = mismatch.sample_text(CELL, ["pair"], 6)
    assert first == again
    assert shifts(first) != shifts(other)


def test_sigma_follows_fins():
    print("sigma over 2000 samples at 1, 4 and 16 fins")
    values = {"Ntail": [], "Ninp": [], "Npl": []}
    for sample in range(2000):
        _, draws = mismatch.sample_text(CELL, ["pair"], sample)
        for name, shift in draws["pair"]:
            values[name].append(shift)
    for name, fins in (("Ntail", 4), ("Ninp", 16), ("Npl", 1)):
        sigma = float(np.std(values[name], ddof=1))
        assert sigma == pytest.approx(0.025 / math.sqrt(fins), rel=0.08)
        assert abs(float(np.mean(values[name]))) < 0.1 * sigma


def test_only_zeroes_the_other_cells_and_keeps_the_draws():
    netlist = CELL + CELL.replace("pair", "other")
    _, both = mismatch.sample_text(netlist, ["pair", "other"], 2)
    text, only = mismatch.sample_text(netlist, ["pair", "other"], 2, only=["other"])
    assert all(shift == 0 for _, shift in only["pair"])
    assert only["other"] == both["other"]
    assert "delvtrand=0.000000e+00" in text


def test_only_names_a_cell_not_drawn():
    with pytest.raises(MismatchError, match="not drawn"):
        mismatch.sample_text(CELL, ["pair"], 0, only=["summer"])


def test_card_without_nfin_fails():
    with pytest.raises(MismatchError, match="Npl has no nfin"):
        mismatch.sample_text(CELL.replace("vdd pmos_lvt l=20n nfin=1", "vdd pmos_lvt l=20n"),
                             ["pair"], 0)


def test_nfin_expression_fails():
    with pytest.raises(MismatchError, match="not a number"):
        mismatch.sample_text(CELL.replace("nfin=4 ", "nfin={2*k} "), ["pair"], 0)


def test_existing_delvtrand_fails():
    with pytest.raises(MismatchError, match="already sets delvtrand"):
        mismatch.sample_text(CELL.replace("nfin=1", "nfin=1 delvtrand=1m"), ["pair"], 0)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace(".ends pair\n", ""), "no .ends"),
    (lambda text: text.replace(".ends pair", ".ends pear"), "ends as pear"),
    (lambda text: text.replace(".subckt pair", ".subckt pear"), "no subcircuit pair"),
    (lambda text: text + text, "defined 2 times"),
    (lambda text: text.replace("Rload vdd outp 200\n", "Rload vdd outp 200\n.subckt inner a b\n"),
     "before the next .subckt"),
    (lambda text: text.replace("Rload vdd outp 200", "Xinner outp outn inner"), "nested"),
    (lambda text: text.replace("Npl outp outn vdd vdd pmos_lvt", "Npl outp nfin=1"),
     "too few fields"),
])
def test_garbled_subcircuit_fails(garble, message):
    print(f"garbled cell: {message}")
    with pytest.raises(MismatchError, match=message):
        mismatch.sample_text(garble(CELL), ["pair"], 0)


def test_command_writes_every_sample(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    output = tmp_path / "drawn.sp"
    assert mismatch.main([str(netlist), str(output), "--cells", "pair", "--first", "10",
                          "--count", "3"]) == 0
    text = output.read_text()
    assert [f".ends pair_m0{k}" in text for k in (10, 11, 12)] == [True] * 3
    assert "mismatch_devices = 9" in capsys.readouterr().out


def test_command_fails_on_missing_netlist(tmp_path):
    assert mismatch.main([str(tmp_path / "none.spice"), str(tmp_path / "out.sp"),
                          "--cells", "pair", "--first", "0", "--count", "1"]) == 1
    assert not (tmp_path / "out.sp").exists()
