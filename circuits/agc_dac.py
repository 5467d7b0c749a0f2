# AGC DAC netlist writer
#
# Writes circuits/agc_dac.sp: python3 circuits/agc_dac.py > circuits/agc_dac.sp
# The string's offset and segments come from circuits/agc_string.txt, which
# benches/agcfit.tcl writes. They fit each VGA stage's gain at 100 MHz against
# its own control voltage, measured at tt with the other stage held still, so
# that the cascade's gain rises in equal steps in dB over the 64 codes. A string
# file named as the argument takes the place of circuits/agc_string.txt.

import pathlib
import sys

STRING = pathlib.Path(__file__).resolve().parent / "agc_string.txt"
SEGMENT_COUNT = 63


class StringError(Exception):
    pass


def read_string(path=STRING):
    """Offset and the 63 segments, in ohms at rscale 1, from a string file."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise StringError(f"cannot read {path}: {error}") from error
    offset = None
    segments = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if words[0] == "offset" and len(words) == 2:
                if offset is not None:
                    raise StringError("offset given twice")
                offset = float(words[1])
                value = offset
            elif words[0] == "segment" and len(words) == 3:
                index = int(words[1])
                if index in segments:
                    raise StringError(f"segment {index} given twice")
                value = segments[index] = float(words[2])
            else:
                raise StringError(f"expected 'offset OHMS' or 'segment N OHMS', got {line.strip()!r}")
        except (ValueError, StringError) as error:
            raise StringError(f"{path}:{number}: {error}") from error
        if not 0.05 <= value < 1e5:
            raise StringError(f"{path}:{number}: {value} ohm is not a usable resistor")
    if offset is None:
        raise StringError(f"{path}: no offset")
    if sorted(segments) != list(range(1, SEGMENT_COUNT + 1)):
        raise StringError(f"{path}: segments must be numbered 1 to {SEGMENT_COUNT}")
    return offset, [segments[index] for index in range(1, SEGMENT_COUNT + 1)]


def geometry(fins):
    return (f"asej={{{fins}*aj}} adej={{{fins}*aj}} "
            f"psej={{2*({fins}*pf+ps)}} pdej={{2*({fins}*pf+ps)}}")


def device(name, drain, gate, source, model, fins, reason):
    bulk = "vss" if model == "nmos_lvt" else "vdd"
    return (f"{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} "
            f"{geometry(fins)} $ {reason}")


def netlist(offset, segments):
    lines = []
    add = lines.append
    add("* AGC control DAC, written by circuits/agc_dac.py")
    add(".subckt agc_dac agc0 agc1 agc2 agc3 agc4 agc5 vcm ibias vc1 vc2 vdd vss")
    add(".param aj=9.18e-16 pf=27n ps=34n")
    add("")
    add("* bias mirror")
    add(device("Nbias", "ibias", "ibias", "vss", "nmos_lvt", 4, "20 uA reference at 5 uA a fin"))
    add("")
    add("* replica of the vga1 source node")
    add(device("Nreplica", "vdd", "vcm", "rsrc", "nmos_lvt", 12,
               "40 uA, the vga1 pair's 3.3 uA a fin"))
    add(device("Nreptail", "rsrc", "ibias", "vss", "nmos_lvt", 13,
               "60 uA, replica plus string, as vga1 tails"))
    add("")
    add("* string current")
    add(device("Nstrsink", "pgate", "ibias", "vss", "nmos_lvt", 4, "20 uA copy of the reference"))
    add(device("Nstrdiode", "pgate", "pgate", "vdd", "pmos_lvt", 8, "2.5 uA a fin, low gate drive"))
    add(device("Nstrsrc", "tap63", "pgate", "vdd", "pmos_lvt", 8,
               "matches the diode, 0.2 V of headroom"))
    add("")
    add("* string base, one threshold above the replica source")
    add("* The base device is wide so that its gate sits near the degeneration devices' "
        "constant-current")
    add("* threshold, and the lowest tap leaves each VGA near -5 dB.")
    add(device("Nthresh", "base", "base", "rsrc", "nmos_lvt", 120, "0.16 uA a fin, near threshold"))
    add("")
    add("* tapered string, taps 32 to 63 trim vga1 while vga2 ramps")
    add(f"Roffset base tap0 {{{offset:.1f}*rscale}}")
    for index, value in enumerate(segments):
        add(f"Rseg{index + 1} tap{index} tap{index + 1} {{{value:.1f}*rscale}}")
    add("")
    add("* code inputs")
    for bit in range(6):
        add(device(f"Ninvbp{bit}", f"agcb{bit}", f"agc{bit}", "vdd", "pmos_lvt", 1,
                   "minimum inverter"))
        add(device(f"Ninvbn{bit}", f"agcb{bit}", f"agc{bit}", "vss", "nmos_lvt", 1,
                   "minimum inverter"))
        add(device(f"Ninvdp{bit}", f"agcd{bit}", f"agcb{bit}", "vdd", "pmos_lvt", 2,
                   "drives eight predecoder gates"))
        add(device(f"Ninvdn{bit}", f"agcd{bit}", f"agcb{bit}", "vss", "nmos_lvt", 2,
                   "drives eight predecoder gates"))
    add("")
    for group, name, bits in (("low", "lowb", (0, 1, 2)), ("high", "highb", (3, 4, 5))):
        add(f"* {group} predecoder, active low")
        if group == "low":
            add("* The 10 Mohm leaks hold the stack nodes whose three devices are all off. "
                "Without them the")
            add("* operating point at ff fails on some codes, because the OSDI devices add no gmin.")
        for line in range(8):
            inputs = [f"agcd{bit}" if (line >> k) & 1 else f"agcb{bit}"
                      for k, bit in enumerate(bits)]
            out = f"{name}{line}"
            for k in range(3):
                add(device(f"N{out}p{k}", out, inputs[k], "vdd", "pmos_lvt", 1,
                           "minimum NAND3 pull-up"))
            add(device(f"N{out}n0", out, inputs[0], f"{out}m0", "nmos_lvt", 2,
                       "series stack of three"))
            add(device(f"N{out}n1", f"{out}m0", inputs[1], f"{out}m1", "nmos_lvt", 2,
                       "series stack of three"))
            add(device(f"N{out}n2", f"{out}m1", inputs[2], "vss", "nmos_lvt", 2,
                       "series stack of three"))
            add(f"Rleak{out}m0 {out}m0 vss {{10meg*rscale}}")
            add(f"Rleak{out}m1 {out}m1 vss {{10meg*rscale}}")
        add("")
    add("* one-hot select lines")
    add("* Each select line rises through two weak PMOS in series and falls through a strong "
        "pull-down,")
    add("* so the old switch opens before the new one closes (break-before-make across a carry). "
        "The")
    add("* upper PMOS is shared by the eight lines of a group, so no stack node is ever left "
        "floating,")
    add("* which stops the operating point from converging at ff.")
    for group in range(8):
        add(device(f"Ngroup{group}", f"group{group}", f"highb{group}", "vdd", "pmos_lvt", 1,
                   "shared weak pull-up, one line at a time"))
    for code in range(64):
        low, high = f"lowb{code % 8}", f"highb{code // 8}"
        add(device(f"Nsel{code}p", f"sel{code}", low, f"group{code // 8}", "pmos_lvt", 1,
                   "weak pull-up, slow make"))
        add(device(f"Nsel{code}n0", f"sel{code}", low, "vss", "nmos_lvt", 2,
                   "strong pull-down, fast break"))
        add(device(f"Nsel{code}n1", f"sel{code}", high, "vss", "nmos_lvt", 2,
                   "strong pull-down, fast break"))
        add(device(f"Nselb{code}p", f"selb{code}", f"sel{code}", "vdd", "pmos_lvt", 1,
                   "minimum inverter"))
        add(device(f"Nselb{code}n", f"selb{code}", f"sel{code}", "vss", "nmos_lvt", 1,
                   "minimum inverter"))
    add("")
    add("* vc1 switches, tap k on code k")
    for code in range(64):
        add(device(f"Nsw1n{code}", f"tap{code}", f"sel{code}", "vc1", "nmos_lvt", 2,
                   "weak near 0.45 V, pairs the PMOS"))
        add(device(f"Nsw1p{code}", f"tap{code}", f"selb{code}", "vc1", "pmos_lvt", 2,
                   "carries the wiper at 0.4 to 0.5 V"))
    add("")
    add("* vc2 switches, held on tap 0 below code 32")
    add(device("Nsw2nlow", "tap0", "agcb5", "vc2", "nmos_lvt", 2, "weak near 0.4 V, pairs the PMOS"))
    add(device("Nsw2plow", "tap0", "agcd5", "vc2", "pmos_lvt", 2, "carries the wiper at 0.4 V"))
    for code in range(32, 64):
        add(device(f"Nsw2n{code}", f"tap{code - 32}", f"sel{code}", "vc2", "nmos_lvt", 2,
                   "weak near 0.45 V, pairs the PMOS"))
        add(device(f"Nsw2p{code}", f"tap{code - 32}", f"selb{code}", "vc2", "pmos_lvt", 2,
                   "carries the wiper at 0.4 to 0.5 V"))
    add("")
    add("* wire load")
    nets = ["rsrc", "pgate", "base"] + [f"tap{index}" for index in range(64)]
    nets += [f"agcb{bit}" for bit in range(6)] + [f"agcd{bit}" for bit in range(6)]
    for name in ("lowb", "highb"):
        for line in range(8):
            nets += [f"{name}{line}", f"{name}{line}m0", f"{name}{line}m1"]
    for code in range(64):
        nets += [f"sel{code}", f"selb{code}"]
    nets += [f"group{group}" for group in range(8)]
    for net in nets:
        add(f"Cw_{net} {net} vss {{cwire}}")
    add(".ends agc_dac")
    return "\n".join(lines) + "\n"


def main(argv):
    try:
        offset, segments = read_string(*argv[:1])
    except StringError as error:
        print(f"agc_dac: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(netlist(offset, segments))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
