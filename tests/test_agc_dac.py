import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def writer():
    spec = importlib.util.spec_from_file_location("agc_dac", ROOT / "circuits" / "agc_dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def devices(text):
    """Transistors by name, as (drain, gate, source, fins)."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(N\w+) (\S+) (\S+) (\S+) \S+ \S+ l=20n nfin=(\d+)", line)
        if match:
            name, drain, gate, source, fins = match.groups()
            found[name] = (drain, gate, source, int(fins))
    return found


def fins(path, name):
    match = re.search(rf"^{name} .* nfin=(\d+) ", path.read_text(), re.M)
    assert match, f"{path} has no {name}"
    return int(match.group(1))


@pytest.fixture(scope="module")
def netlist():
    module = writer()
    return module.netlist(600.0, [100.0] * 63)


def wiper_taps(found, wiper):
    """Tap that each select line puts on a wiper."""
    taps = {}
    for drain, gate, source, _ in found.values():
        if source == wiper:
            taps.setdefault(gate, set()).add(drain)
    return taps


def test_cascade_target_is_tap_of_the_code(netlist):
    print("code k puts tap k on the cascade's target")
    taps = wiper_taps(devices(netlist), "wipe2")
    for code in range(64):
        assert taps[f"sel{code}"] == {f"tap{code}"}
        assert taps[f"selb{code}"] == {f"tap{code}"}


def test_first_stage_target_rises_then_holds(netlist):
    print("codes 0 to 31 put taps 14 to 45 on the vga1 target, codes from 32 tap 46")
    taps = wiper_taps(devices(netlist), "wipe1")
    for code in range(32):
        assert taps[f"sel{code}"] == {f"tap{code + 14}"}
    assert taps["agcd5"] == {"tap46"} and taps["agcb5"] == {"tap46"}
    assert not any(f"sel{code}" in taps for code in range(32, 64))


def test_string_hangs_below_vcm(netlist):
    print("600 ohm from vcm to tap 0, then 100 ohm a segment down to the sink")
    assert "Roffset vcm tap0 {600.0*rscale}" in netlist
    assert "Rseg1 tap0 tap1 {100.0*rscale}" in netlist
    assert "Rseg63 tap62 tap63 {100.0*rscale}" in netlist
    assert devices(netlist)["Nstring"][:3] == ("tap63", "ibias", "vss")


@pytest.mark.parametrize("tag, stage, scale", [("r1", "vga1", 36), ("r2", "vga2", 30)])
def test_replica_is_its_stage_scaled(netlist, tag, stage, scale):
    print(f"{tag} is {stage} divided by {scale}, device by device")
    found = devices(netlist)
    path = ROOT / "circuits" / f"{stage}.sp"
    for name in ("tailp", "inp", "degen", "injp"):
        assert found[f"N{tag}{name}"][3] * scale == fins(path, f"N{name}"), name
    text = path.read_text()
    for name in ("loadp", "floor"):
        value = float(re.search(rf"^R{name} \S+ \S+ {{(\d+)\*rscale}}", text, re.M).group(1))
        replica = re.search(rf"^R{tag}{name} \S+ \S+ {{([\d.]+)(k?)\*rscale}}", netlist, re.M)
        ohms = float(replica.group(1)) * (1000 if replica.group(2) else 1)
        assert ohms == pytest.approx(value * scale, rel=1e-3), name


def test_vga2_replica_follows_the_vga1_replica(netlist):
    print("the vga2 replica takes the vga1 replica's outputs, as vga2 takes vga1's")
    found = devices(netlist)
    assert found["Nr2inp"][1] == "r1p" and found["Nr2inn"][1] == "r1n"
    assert found["Nr1inp"][1] == "rip" and found["Nr1inn"][1] == "rin"


@pytest.mark.parametrize("servo, measured, target, output", [
    ("s1", ("r1p", "r1n"), "wipe1", "vc1"), ("s2", ("r2p", "r2n"), "wipe2", "vc2")])
def test_servo_sign(netlist, servo, measured, target, output):
    print(f"{servo}: a larger replica output pulls {output} down, a larger target pulls it up")
    found = devices(netlist)
    assert found[f"N{servo}ap"][:2] == (f"{servo}x", measured[0])
    assert found[f"N{servo}an"][:2] == (f"{servo}y", measured[1])
    assert found[f"N{servo}bp"][:2] == (f"{servo}y", "vcm")
    assert found[f"N{servo}bn"][:2] == (f"{servo}x", target)
    assert found[f"N{servo}px"][:2] == (f"{servo}x", f"{servo}x")
    assert found[f"N{servo}out"][:2] == (output, f"{servo}y")
