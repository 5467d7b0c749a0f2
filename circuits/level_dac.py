# Level DAC netlist writer

import sys

# string of 7 kohm, 100 uA at 0.7 V
# The centre tap sits at the summer's output common mode at tt, so the level
# pair and the main pair of the error slicer see the same overdrive. Code 31
# puts 0.31 of vdd between refp and refn, 206 mV at ss. The 100 uA and the
# 8-fin switches settle the level within 6 ns of power-up.
STRING = 7000.0
CENTRE = 0.775
SPAN = 0.31
BITS = 5
STEPS = 2 ** BITS - 1
TAP = round(SPAN * STRING / (2 * STEPS), 3)
BOTTOM = round(CENTRE * STRING - STEPS * TAP, 3)
TOP = round(STRING - BOTTOM - 2 * STEPS * TAP, 3)
FINS = 8
GEOMETRY = "asej={{{0}*ja}} adej={{{0}*ja}} psej={{2*({0}*jp+jl)}} pdej={{2*({0}*jp+jl)}}"


def device(name, drain, gate, source, model, fins, reason):
    bulk = "vss" if model == "nmos_lvt" else "vdd"
    return (f"{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} "
            f"{GEOMETRY.format(fins)} $ {reason}")


def number(value):
    return f"{value:g}"


def selector(lines, side, taps):
    """Binary tree of transmission gates from the taps to one output."""
    prefix = "p" if side == "refp" else "n"
    inputs = taps
    for bit in range(BITS):
        lines.append(f"* {side} selector, bit {bit}")
        last = bit == BITS - 1
        outputs = []
        for pair in range(len(inputs) // 2):
            out = side if last else f"{prefix}{bit + 1}_{pair}"
            lower, upper = inputs[2 * pair], inputs[2 * pair + 1]
            base = f"N{prefix}{bit}_{pair}"
            lines.append(device(f"{base}a_n", lower, f"e{bit}b", out, "nmos_lvt", FINS,
                                f"lower tap, {FINS} fins, settles in 6 ns"))
            lines.append(device(f"{base}a_p", lower, f"e{bit}t", out, "pmos_lvt", FINS,
                                "lower tap, carries the levels near vdd"))
            lines.append(device(f"{base}b_n", upper, f"e{bit}t", out, "nmos_lvt", FINS,
                                f"upper tap, {FINS} fins, settles in 6 ns"))
            lines.append(device(f"{base}b_p", upper, f"e{bit}b", out, "pmos_lvt", FINS,
                                "upper tap, carries the levels near vdd"))
            outputs.append(out)
        lines.append("")
        inputs = outputs


def netlist():
    total = TOP + 2 * STEPS * TAP + BOTTOM
    current = 0.7 / total
    centre = (BOTTOM + STEPS * TAP) / total
    lines = []
    add = lines.append
    add("* Error level resistor string, two wipers")
    add("* written by python3 circuits/level_dac.py > circuits/level_dac.sp")
    add(".subckt level_dac elev0 elev1 elev2 elev3 elev4 refp refn vdd vss")
    add(".param ja=9.18e-16 jp=27n jl=34n")
    add("")

    # write the string from vdd down
    add(f"* string, {1e3 * TAP * current:.4g} mV a tap at {1e6 * current:.3g} uA, "
        f"centred on {centre:.4g} of vdd")
    add("* refp climbs from the centre tap and refn falls from it by the same")
    add("* count, so the common mode holds at every code.")
    upper = ["mid"] + [f"u{k}" for k in range(1, STEPS + 1)]
    lower = ["mid"] + [f"d{k}" for k in range(1, STEPS + 1)]
    span = f"$ {SPAN:g} of vdd at code {STEPS}"
    add(f"Rtop vdd u{STEPS} {{{number(TOP)}*rscale}} $ headroom above the top tap")
    for k in range(STEPS, 0, -1):
        add(f"Ru{k} {upper[k]} {upper[k - 1]} {{{number(TAP)}*rscale}} {span}")
    for k in range(1, STEPS + 1):
        add(f"Rd{k} {lower[k - 1]} {lower[k]} {{{number(TAP)}*rscale}} {span}")
    add(f"Rbot d{STEPS} vss {{{number(BOTTOM)}*rscale}} $ centre at the summer's common mode")
    add("")

    # buffer each code bit into both polarities
    add("* code buffers")
    for bit in range(BITS):
        for model in ("nmos_lvt", "pmos_lvt"):
            rail = "vss" if model == "nmos_lvt" else "vdd"
            add(device(f"Nb{bit}_{model[0]}", f"e{bit}b", f"elev{bit}", rail, model, 1,
                       "DC code, minimum size"))
        for model in ("nmos_lvt", "pmos_lvt"):
            rail = "vss" if model == "nmos_lvt" else "vdd"
            add(device(f"Nt{bit}_{model[0]}", f"e{bit}t", f"e{bit}b", rail, model, 1,
                       f"drives {2 ** (BITS - 1)} switch gates at DC"))
    add("")

    # select one tap on each side
    selector(lines, "refp", upper)
    selector(lines, "refn", lower)

    add("* kickback reservoirs")
    add("* Kept small, so that the level settles within 6 ns of power-up or of a")
    add("* code change. The error slicer's 320 ohm inputs filter the kickback.")
    add("Cdp refp vss {0.1p*cscale}")
    add("Cdn refn vss {0.1p*cscale}")
    add("")

    # load every local net
    add("* wire loads")
    nets = upper + lower[1:]
    nets += [f"e{bit}{kind}" for bit in range(BITS) for kind in "bt"]
    for prefix in "pn":
        for bit in range(1, BITS):
            nets += [f"{prefix}{bit}_{index}" for index in range(2 ** (BITS - bit))]
    for net in nets:
        add(f"Cw_{net} {net} vss {{cwire}}")
    add(".ends level_dac")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(netlist())
