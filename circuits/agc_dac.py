# AGC DAC netlist writer
#
# Writes circuits/agc_dac.sp: python3 circuits/agc_dac.py > circuits/agc_dac.sp
# The string's offset and segments come from circuits/agc_string.txt, which
# benches/agcfit.tcl writes. A string file named as the argument takes the place
# of circuits/agc_string.txt.

import pathlib
import sys

STRING = pathlib.Path(__file__).resolve().parent / "agc_string.txt"
SEGMENT_COUNT = 63
HALF = 32
FIRST_STAGE_TAP = 14
FOLD_BIT = 3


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


def replica(add, tag, stage, scale, inputs, outputs, control, sizes, resistors):
    """A copy of a VGA stage at 1/scale with its common-mode loop, devices named with tag."""
    inp, inn = inputs
    outp, outn = outputs
    pair, tail, degen, inject = sizes
    load, sense, floor = resistors
    share = f"1/{scale} of {stage}"
    add(f"* {tag} pair, tails and degeneration")
    for side in "pn":
        add(device(f"N{tag}tail{side}", f"{tag}tmid{side}", "ibias", "vss", "nmos_lvt", tail,
                   f"{share}, same density"))
        add(device(f"N{tag}tailc{side}", f"{tag}src{side}", "ibias", f"{tag}tmid{side}", "nmos_lvt",
                   tail, f"{share}, same density"))
    add(device(f"N{tag}inp", outn, inp, f"{tag}srcp", "nmos_lvt", pair, f"{share}"))
    add(device(f"N{tag}inn", outp, inn, f"{tag}srcn", "nmos_lvt", pair, f"{share}"))
    add(device(f"N{tag}degen", f"{tag}srcp", control, f"{tag}srcn", "nmos_lvt", degen,
               f"{share}, on the stage's own control"))
    add(f"* {tag} floor, loads and common-mode loop")
    add(f"R{tag}floor {tag}srcp {tag}srcn {{{floor}*rscale}}")
    add(f"R{tag}loadp vdd {outp} {{{load}*rscale}}")
    add(f"R{tag}loadn vdd {outn} {{{load}*rscale}}")
    add(f"R{tag}senip {inp} {tag}cmin {{{sense}*rscale}}")
    add(f"R{tag}senin {inn} {tag}cmin {{{sense}*rscale}}")
    add(f"R{tag}senop {outp} {tag}cmout {{{sense}*rscale}}")
    add(f"R{tag}senon {outn} {tag}cmout {{{sense}*rscale}}")
    add(device(f"N{tag}cmtail", f"{tag}cmsrc", "ibias", "vss", "nmos_lvt", 2,
               "half the stage's loop at its density"))
    add(device(f"N{tag}cmo", f"{tag}cmdiode", f"{tag}cmout", f"{tag}cmsrc", "nmos_lvt", 1,
               "half the stage's loop at its density"))
    add(device(f"N{tag}cmi", f"{tag}cmgate", f"{tag}cmin", f"{tag}cmsrc", "nmos_lvt", 1,
               "half the stage's loop at its density"))
    add(device(f"N{tag}loadcmd", f"{tag}cmdiode", f"{tag}cmdiode", "vdd", "pmos_lvt", 2,
               "half the stage's loop at its density"))
    add(device(f"N{tag}loadcmm", f"{tag}cmgate", f"{tag}cmdiode", "vdd", "pmos_lvt", 2,
               "half the stage's loop at its density"))
    add(device(f"N{tag}injp", outp, f"{tag}cmgate", "vdd", "pmos_lvt", inject, f"{share}"))
    add(device(f"N{tag}injn", outn, f"{tag}cmgate", "vdd", "pmos_lvt", inject, f"{share}"))

    # Make the loop's gate node its dominant pole. The copy carries a small share of the
    # stage's injection gates on that node while its sense resistors are scaled up, so without
    # the capacitor the loop rings at 5.5 GHz at tt and the ringing shifts the control voltage.
    add(f"C{tag}comp vdd {tag}cmgate {{10f*cscale}} $ dominant pole, about three times "
        "the least that damped every corner tried")
    return [f"{tag}{net}" for net in ("srcp", "srcn", "tmidp", "tmidn", "cmin", "cmout", "cmsrc",
                                      "cmdiode", "cmgate")]


def servo(add, tag, measured, target, output):
    """Two-stage amplifier that drives output until the measured difference equals the target."""
    measuredp, measuredn = measured
    targetp, targetn = target
    add(f"* {tag} input pairs, measured against target")
    add(device(f"N{tag}taila", f"{tag}ta", "ibias", "vss", "nmos_lvt", 1, "5 uA"))
    add(device(f"N{tag}tailb", f"{tag}tb", "ibias", "vss", "nmos_lvt", 1, "5 uA"))
    add(device(f"N{tag}ap", f"{tag}x", measuredp, f"{tag}ta", "nmos_lvt", 16,
               "weak inversion for gain"))
    add(device(f"N{tag}an", f"{tag}y", measuredn, f"{tag}ta", "nmos_lvt", 16,
               "weak inversion for gain"))
    add(device(f"N{tag}bp", f"{tag}y", targetp, f"{tag}tb", "nmos_lvt", 16,
               "weak inversion for gain"))
    add(device(f"N{tag}bn", f"{tag}x", targetn, f"{tag}tb", "nmos_lvt", 16,
               "weak inversion for gain"))
    add(f"* {tag} mirror and output stage")
    add(device(f"N{tag}px", f"{tag}x", f"{tag}x", "vdd", "pmos_lvt", 16,
               "sets the output stage's current"))
    add(device(f"N{tag}py", f"{tag}y", f"{tag}x", "vdd", "pmos_lvt", 16,
               "sets the output stage's current"))
    add(device(f"N{tag}out", output, f"{tag}y", "vdd", "pmos_lvt", 14,
               "an eighth below the mirror, so the error is zero near the lowest codes"))
    add(device(f"N{tag}sink", output, "ibias", "vss", "nmos_lvt", 1, "5 uA"))
    add(f"* {tag} Miller compensation")
    add(f"C{tag}miller {output} {tag}z {{20f*cscale}}")
    add(f"R{tag}zero {tag}z {tag}y {{10k*rscale}}")
    return [f"{tag}{net}" for net in ("ta", "tb", "x", "y", "z")]


def low_line(code):
    """Low predecoder line of a code, counting down in the odd groups of eight."""
    low = code % 8
    return 7 - low if (code >> FOLD_BIT) & 1 else low


def netlist(offset, segments):
    lines = []
    add = lines.append
    add("* AGC control DAC, written by circuits/agc_dac.py")
    add(".subckt agc_dac agc0 agc1 agc2 agc3 agc4 agc5 vcm ibias vc1 vc2 vdd vss")
    add(".param aj=9.18e-16 pf=27n ps=34n")
    add("")
    add("* bias mirror")
    add(device("Nbias", "ibias", "ibias", "vss", "nmos_lvt", 4, "20 uA reference at 5 uA a fin"))
    add(device("Npsink", "pgate", "ibias", "vss", "nmos_lvt", 2, "10 uA"))
    add(device("Npdiode", "pgate", "pgate", "vdd", "pmos_lvt", 8, "1.25 uA a fin"))
    add("")
    add("* replica input, 10 mV either side of vcm")
    add(device("Ndeltap", "rip", "pgate", "vdd", "pmos_lvt", 8, "10 uA"))
    add(device("Ndeltan", "rin", "ibias", "vss", "nmos_lvt", 2, "10 uA"))
    add("Rdeltap rip vcm {1k*rscale}")
    add("Rdeltan vcm rin {1k*rscale}")
    add("")
    add("* target string below vcm, 2 kohm for each unit of cascade gain")
    add(f"Roffset vcm tap0 {{{offset:.1f}*rscale}}")
    for index, value in enumerate(segments):
        add(f"Rseg{index + 1} tap{index} tap{index + 1} {{{value:.1f}*rscale}}")
    add(device("Nstring", "tap63", "ibias", "vss", "nmos_lvt", 2, "10 uA, as the replica input"))
    add("")
    nets = ["pgate", "rip", "rin"] + [f"tap{index}" for index in range(64)]
    add("* vga1 replica, 1/36 of the stage")
    nets += replica(add, "r1", "vga1", 36, ("rip", "rin"), ("r1p", "r1n"), "vc1", (20, 14, 4, 5),
                    ("9288", "720k", "50.4k"))
    add("")
    add("* vga2 replica, 1/30 of the stage, driven by the vga1 replica as vga2 is by vga1")
    nets += replica(add, "r2", "vga2", 30, ("r1p", "r1n"), ("r2p", "r2n"), "vc2", (20, 14, 4, 5),
                    ("9300", "600k", "35.4k"))
    add("")
    add("* vc1 servo, vga1 replica against its target")
    nets += servo(add, "s1", ("r1p", "r1n"), ("vcm", "wipe1"), "vc1")
    add("")
    add("* vc2 servo, cascade of replicas against the code's target")
    nets += servo(add, "s2", ("r2p", "r2n"), ("vcm", "wipe2"), "vc2")
    nets += ["r1p", "r1n", "r2p", "r2n", "wipe1", "wipe2"]
    add("")
    add("* code inputs")
    add("* agcb is one inverter from the pin and agcd two, so the two edges of a bit cross "
        "together and")
    add("* the charge that complementary lines couple into the switch trees cancels.")
    for bit in range(6):
        add(device(f"Ninvbp{bit}", f"agcb{bit}", f"agc{bit}", "vdd", "pmos_lvt", 1,
                   "as slow as the two-stage path"))
        add(device(f"Ninvbn{bit}", f"agcb{bit}", f"agc{bit}", "vss", "nmos_lvt", 1,
                   "as slow as the two-stage path"))
        add(device(f"Ninvip{bit}", f"agci{bit}", f"agc{bit}", "vdd", "pmos_lvt", 1,
                   "minimum inverter"))
        add(device(f"Ninvin{bit}", f"agci{bit}", f"agc{bit}", "vss", "nmos_lvt", 1,
                   "minimum inverter"))
        add(device(f"Ninvdp{bit}", f"agcd{bit}", f"agci{bit}", "vdd", "pmos_lvt", 2,
                   "drives the predecoder gates"))
        add(device(f"Ninvdn{bit}", f"agcd{bit}", f"agci{bit}", "vss", "nmos_lvt", 2,
                   "drives the predecoder gates"))
    add("")
    add(f"* low bits folded on bit {FOLD_BIT}")
    add("* The low lines count down in odd groups of eight, so at a carry the low lines "
        "stay put and")
    add("* the group node that is switched in already sits on the next tap.")
    for bit in range(3):
        for name, even, odd in ((f"fold{bit}", f"agcd{bit}", f"agcb{bit}"),
                                (f"foldb{bit}", f"agcb{bit}", f"agcd{bit}")):
            add(device(f"N{name}n0", even, f"agcb{FOLD_BIT}", name, "nmos_lvt", 1,
                       "passes in even groups"))
            add(device(f"N{name}p0", even, f"agcd{FOLD_BIT}", name, "pmos_lvt", 1,
                       "passes in even groups"))
            add(device(f"N{name}n1", odd, f"agcd{FOLD_BIT}", name, "nmos_lvt", 1,
                       "passes in odd groups"))
            add(device(f"N{name}p1", odd, f"agcb{FOLD_BIT}", name, "pmos_lvt", 1,
                       "passes in odd groups"))
    add("")
    true = {bit: f"agcd{bit}" for bit in range(6)} | {bit: f"fold{bit}" for bit in range(3)}
    complement = ({bit: f"agcb{bit}" for bit in range(6)}
                  | {bit: f"foldb{bit}" for bit in range(3)})
    for group, name, bits in (("low", "lowb", (0, 1, 2)), ("high", "highb", (3, 4, 5))):
        add(f"* {group} predecoder, active low")
        if group == "low":
            add("* The 10 Mohm leaks hold the stack nodes whose three devices are all off. "
                "Without them the")
            add("* operating point at ff fails on some codes, because the OSDI devices add no gmin.")
        for line in range(8):
            inputs = [true[bit] if (line >> k) & 1 else complement[bit]
                      for k, bit in enumerate(bits)]
            out = f"{name}{line}"
            for k in range(3):
                add(device(f"N{out}p{k}", out, inputs[k], "vdd", "pmos_lvt", 1,
                           "minimum NAND3 pull-up"))
            add(device(f"N{out}n0", out, inputs[0], f"{out}m0", "nmos_lvt", 3,
                       "stack of three as strong as the pull-up"))
            add(device(f"N{out}n1", f"{out}m0", inputs[1], f"{out}m1", "nmos_lvt", 3,
                       "stack of three as strong as the pull-up"))
            add(device(f"N{out}n2", f"{out}m1", inputs[2], "vss", "nmos_lvt", 3,
                       "stack of three as strong as the pull-up"))
            add(f"Rleak{out}m0 {out}m0 vss {{10meg*rscale}}")
            add(f"Rleak{out}m1 {out}m1 vss {{10meg*rscale}}")
        add("")
    add("* cascade target, tap k on code k")
    add("* Each tap joins its group node on a low line and each group node joins the wiper on "
        "a high line.")
    add("* One low line is low at every code, so no group node is ever left floating.")
    for code in range(64):
        add(device(f"Nsw2a{code}", f"tap{code}", f"lowb{low_line(code)}", f"group2_{code // 8}",
                   "pmos_lvt", 1, "gate at 0 V passes 0.42 to 0.5 V"))
    for group in range(8):
        add(device(f"Nsw2b{group}", f"group2_{group}", f"highb{group}", "wipe2", "pmos_lvt", 1,
                   "gate at 0 V passes 0.42 to 0.5 V"))
    add("")
    add(f"* vga1 target, tap k + {FIRST_STAGE_TAP} below code {HALF}, "
        f"held on tap {HALF + FIRST_STAGE_TAP} above")
    for code in range(HALF):
        add(device(f"Nsw1a{code}", f"tap{code + FIRST_STAGE_TAP}", f"lowb{low_line(code)}",
                   f"group1_{code // 8}", "pmos_lvt", 1, "gate at 0 V passes 0.42 to 0.5 V"))
    for group in range(HALF // 8):
        add(device(f"Nsw1b{group}", f"group1_{group}", f"highb{group}", "wipe1", "pmos_lvt", 1,
                   "gate at 0 V passes 0.42 to 0.5 V"))
    top = HALF + FIRST_STAGE_TAP
    add(device("Nsw1high", f"tap{top}", "agcb5", "wipe1", "pmos_lvt", 1,
               "on from code 32"))
    add("")
    add("* wire load")
    nets += [f"agc{kind}{bit}" for kind in "bid" for bit in range(6)]
    nets += [f"{name}{bit}" for name in ("fold", "foldb") for bit in range(3)]
    for name in ("lowb", "highb"):
        for line in range(8):
            nets += [f"{name}{line}", f"{name}{line}m0", f"{name}{line}m1"]
    nets += [f"group2_{group}" for group in range(8)]
    nets += [f"group1_{group}" for group in range(HALF // 8)]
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
