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
    """Transistors by name, as (drain, gate, source, fins, model)."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(N\w+) (\S+) (\S+) (\S+) \S+ (\S+) l=20n nfin=(\d+)", line)
        if match:
            name, drain, gate, source, model, fins = match.groups()
            found[name] = (drain, gate, source, int(fins), model)
    return found


def fins(path, name):
    match = re.search(rf"^{name} .* nfin=(\d+) ", path.read_text(), re.M)
    assert match, f"{path} has no {name}"
    return int(match.group(1))


@pytest.fixture(scope="module")
def netlist():
    module = writer()
    return module.netlist(600.0, [100.0] * 63)


def is_end(net):
    return net in ("vdd", "vss") or re.fullmatch(r"agc\d|tap\d+", net) is not None


def reached(found, code):
    """Supplies, pins and taps that each net reaches through conducting devices at a code."""
    levels = {"vdd": 1, "vss": 0} | {f"agc{bit}": (code >> bit) & 1 for bit in range(6)}
    while True:
        links = {}
        for drain, gate, source, _, model in found.values():
            if levels.get(gate) == (1 if model == "nmos_lvt" else 0):
                links.setdefault(drain, set()).add(source)
                links.setdefault(source, set()).add(drain)
        ends = {}
        for net in {net for drain, _, source, _, _ in found.values() for net in (drain, source)}:
            if is_end(net):
                continue
            seen, todo, found_ends = {net}, [net], set()
            while todo:
                for other in links.get(todo.pop(), ()):
                    if is_end(other):
                        found_ends.add(other)
                    elif other not in seen:
                        seen.add(other)
                        todo.append(other)
            ends[net] = found_ends
        known = dict(levels)
        for net, nets in ends.items():
            values = {levels[end] for end in nets if not end.startswith("tap")}
            if nets and len(values) == 1 and not any(end.startswith("tap") for end in nets):
                known[net] = values.pop()
        if known == levels:
            return ends, {name for name, (_, gate, _, _, model) in found.items()
                          if levels.get(gate) == (1 if model == "nmos_lvt" else 0)}
        levels = known


@pytest.fixture(scope="module")
def states(netlist):
    found = devices(netlist)
    return {code: reached(found, code) for code in range(64)}


def test_cascade_target_is_tap_of_the_code(states):
    print("code k puts tap k alone on the cascade's target")
    for code in range(64):
        assert states[code][0]["wipe2"] == {f"tap{code}"}, code


def test_first_stage_target_rises_then_holds(states):
    print("codes 0 to 31 put taps 14 to 45 alone on the vga1 target, codes from 32 tap 46")
    for code in range(64):
        assert states[code][0]["wipe1"] == {f"tap{min(code, 32) + 14}"}, code


def test_no_switch_node_floats_or_joins_two_taps(netlist, states):
    print("every node of the switch trees reaches exactly one tap at every code")
    found = devices(netlist)
    nodes = {net for name, (drain, _, source, _, _) in found.items() if name.startswith("Nsw")
             for net in (drain, source) if not net.startswith("tap")}
    assert {"wipe1", "wipe2", "group2_0", "group1_3"} <= nodes
    for code in range(64):
        ends = states[code][0]
        for node in sorted(nodes):
            taps = [end for end in ends[node] if end.startswith("tap")]
            assert len(taps) == 1 and len(ends[node]) == 1, (code, node, ends[node])


def test_switches_are_pmos(netlist):
    print("every switch is a PMOS, whose gate at 0 V passes the taps at 0.42 to 0.5 V")
    switches = {name: device for name, device in devices(netlist).items()
                if name.startswith("Nsw")}
    assert len(switches) == 64 + 8 + 32 + 4 + 1
    assert all(model == "pmos_lvt" for *_, model in switches.values())


def test_each_step_moves_one_level(states):
    print("a step of one code changes the low lines or the high lines, never both")
    for code in range(63):
        before, after = states[code][1], states[code + 1][1]
        changed = {name for name in before ^ after if name.startswith("Nsw")}
        low = {name for name in changed if re.fullmatch(r"Nsw\da\d+", name)}
        assert changed and (not low or low == changed), (code, sorted(changed))


def test_transistor_count(netlist):
    print("the DAC holds 319 transistors, 265 of them in the decoder and switch trees")
    found = devices(netlist)
    assert len(found) == 319
    core = [name for name in found if re.match(r"N(bias|psink|pdiode|delta|string|r[12]|s[12])",
                                               name)]
    assert len(found) - len(core) == 265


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
