import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEAVES = ["pad_term", "vga1", "vga2", "agc_dac", "ctle", "summer", "slicer", "error_slicer",
          "level_dac", "clkbuf", "clkdiv", "demux12", "dff", "pdet", "trim_dac"]
DEVICE_MODELS = {"nmos_lvt", "pmos_lvt"}


def logical_lines(path):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        text = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    return lines


def elements(path):
    inside = None
    found = []
    for line in logical_lines(path):
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = line.split()[1]
            continue
        if word == ".ends":
            inside = None
            continue
        if word.startswith("."):
            if word != ".param":
                raise ValueError(f"{path}: control line {word} in a block")
            continue
        if inside is None:
            raise ValueError(f"{path}: element outside the subcircuit: {line}")
        found.append(line)
    return found


@pytest.mark.parametrize("block", LEAVES)
def test_block_is_transistors(block):
    path = ROOT / "circuits" / f"{block}.sp"
    assert path.exists(), f"{block} has no netlist"
    heads = [line.split()[:2] for line in logical_lines(path) if line.lower().startswith(".subckt")]
    assert heads == [[".subckt", block]], f"{path} must hold exactly the subcircuit {block}"
    for line in elements(path):
        kind = line[0].upper()
        words = line.split()
        assert kind in "NRC", f"{path}: {words[0]} is not a transistor, resistor or capacitor"
        if kind == "N":
            assert words[5].lower() in DEVICE_MODELS, f"{path}: {words[0]} uses {words[5]}"
            text = line.lower()
            for key in ("nfin=", "asej=", "adej=", "psej=", "pdej="):
                assert key in text, f"{path}: {words[0]} has no {key}"
        if kind == "R":
            assert "rscale" in line, f"{path}: {words[0]} does not follow rscale"
        if kind == "C":
            assert "cscale" in line or "cwire" in line, f"{path}: {words[0]} follows neither"


def test_checker_refuses_behavioural_source(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text("* bad\n.subckt bad a b\nB1 a b v=1\n.ends bad\n")
    kinds = [line[0].upper() for line in elements(bad)]
    assert kinds == ["B"]
    assert not set(kinds) <= set("NRC")


def test_every_leaf_is_listed_for_signoff():
    config = (ROOT / "signoff" / "lane.toml").read_text()
    cells = re.search(r"\[library\]\s*cells\s*=\s*\[(.*?)\]", config, re.S).group(1)
    listed = set(re.findall(r'"(\w+)"', cells))
    assert listed == set(LEAVES)
    on_disk = {path.stem for path in (ROOT / "circuits").glob("*.sp")} - {"rx_lane"}
    assert on_disk == set(LEAVES)


def test_lane_top_uses_only_leaves():
    for line in elements(ROOT / "circuits" / "rx_lane.sp"):
        assert line[0].upper() in "XC", line
        if line[0].upper() == "X":
            assert line.split()[-1] in LEAVES, line


def subckt_ports(path, name):
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"{path} has no subcircuit {name}")


def test_trim_dac_port_order():
    ports = subckt_ports(ROOT / "circuits" / "trim_dac.sp", "trim_dac")
    assert ports == [f"trim{bit}" for bit in range(6)] + ["outp", "outn", "ibias", "vdd", "vss"]


def test_lane_trims_follow_the_level_code():
    ports = subckt_ports(ROOT / "circuits" / "rx_lane.sp", "rx_lane")
    start = ports.index("elev4") + 1
    assert ports[start:start + 12] == [f"trime{bit}" for bit in range(6)] + \
        [f"trimo{bit}" for bit in range(6)]


@pytest.mark.parametrize("name, outputs, bias", [("xtrime", ["sumep", "sumen"], "ib4"),
                                                 ("xtrimo", ["sumop", "sumon"], "ib5")])
def test_lane_trims_sit_on_their_summers(name, outputs, bias):
    found = [line.split() for line in elements(ROOT / "circuits" / "rx_lane.sp")
             if line.split()[0].lower() == name]
    assert len(found) == 1, name
    words = found[0]
    assert words[-1] == "trim_dac"
    assert words[7:10] == outputs + [bias]
    summer = [line.split() for line in elements(ROOT / "circuits" / "rx_lane.sp")
              if line.split()[-1] == "summer" and line.split()[11:13] == outputs]
    assert len(summer) == 1 and summer[0][13] == bias


def test_pad_term_port_order():
    ports = subckt_ports(ROOT / "circuits" / "pad_term.sp", "pad_term")
    assert ports == ["padp", "padn", "vcm", "atten", "inp", "inn", "vdd", "vss"]


def test_lane_feeds_vga1_from_the_attenuator():
    ports = subckt_ports(ROOT / "circuits" / "rx_lane.sp", "rx_lane")
    assert "atten" in ports
    cards = {line.split()[0].lower(): line.split() for line in elements(ROOT / "circuits" / "rx_lane.sp")}
    assert cards["xpad"][1:7] == ["rxp", "rxn", "vcm", "atten", "gp", "gn"]
    assert cards["xvga1"][1:3] == ["gp", "gn"]
