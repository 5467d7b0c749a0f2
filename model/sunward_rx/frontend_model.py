"""Front-end responses and pulses at the summer output."""

import argparse
import sys

import numpy as np

from sunward_rx import channel, lanemodel, lonebit, pulse

SOURCE_OHM = 50.0
PRE_CURSORS = 2
POST_CURSORS = 64


class FrontEndError(Exception):
    pass


def load_ohm(pad_ratio, source_ohm=SOURCE_OHM):
    """Input impedance a side of the pads from Vpad/Voc behind `source_ohm` a side.

    Differentially the ratio is Zd / (Zd + 2 Rs), so a side is Rs H / (1 - H).
    """
    pad_ratio = np.asarray(pad_ratio, dtype=complex)
    return source_ohm * pad_ratio / (1 - pad_ratio)


def channel_into(freq, load, source_ohm=SOURCE_OHM, segments=channel.CHANNEL):
    """Voltage across `load` over the open-circuit source voltage, one side.

    With the line's ABCD matrix, Vs = V2 (A + B/Z + Rs (C + D/Z)). The form
    below is multiplied through by Z, so a shorted load gives zero.
    """
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    load = np.broadcast_to(np.asarray(load, dtype=complex), freq.shape)
    a, b, c, d = line_matrix(freq, segments)
    return load / (a * load + b + source_ohm * (c * load + d))


_LINES = {}


def line_matrix(freq, segments=channel.CHANNEL):
    """The channel's ABCD entries on a frequency grid, kept for the next pulse on that grid."""
    key = (freq.size, float(freq[0]), float(freq[-1]), hash(freq.tobytes()), segments)
    if key not in _LINES:
        total = np.broadcast_to(np.eye(2, dtype=complex), (len(freq), 2, 2)).copy()
        for segment in segments:
            total = total @ channel.abcd(segment, freq)
        _LINES.clear()
        _LINES[key] = (total[:, 0, 0], total[:, 0, 1], total[:, 1, 0], total[:, 1, 1])
    return _LINES[key]


def pad_lf(pad_ratio, source_ohm=SOURCE_OHM):
    """Pads' mVppd at DC per launch mVppd, from Vpad/Voc at the lowest measured frequency.

    A launch of L Vppd is +-L open-circuit, so the pads see 2 L |Vpad/Voc|.
    The channel is taken at DC, because its skin-effect term already adds
    about 1% of loss at 1 MHz.
    """
    load = load_ohm(pad_ratio, source_ohm)
    return float(2 * abs(channel_into(np.array([0.0]), load, source_ohm)[0]))


def response_record(freq, gain):
    return {"freq_hz": [float(f) for f in freq],
            "re": [float(g.real) for g in gain], "im": [float(g.imag) for g in gain]}


def read_record(record, name):
    """Frequencies and complex gain of a stored response, checked."""
    try:
        freq = np.asarray(record["freq_hz"], dtype=float)
        gain = np.asarray(record["re"], dtype=float) + 1j * np.asarray(record["im"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise FrontEndError(f"{name} response is missing or garbles {error}") from error
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise FrontEndError(f"{name} response needs matching rows of frequency and gain")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise FrontEndError(f"{name} response has values that are not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0) or np.any(gain == 0):
        raise FrontEndError(f"{name} response needs rising positive frequencies, no zero gain")
    return freq, gain


class CodeResponse:
    """A stage measured at several AGC codes, on one frequency grid."""

    def __init__(self, record, name):
        try:
            codes = [int(code) for code in record["codes"]]
            rows = [read_record({"freq_hz": record["freq_hz"], "re": re, "im": im}, name)
                    for re, im in zip(record["re"], record["im"], strict=True)]
        except (KeyError, TypeError, ValueError) as error:
            raise FrontEndError(f"{name} responses are missing or garbled: {error}") from error
        if not codes or len(codes) != len(rows):
            raise FrontEndError(f"{name} needs one response for each code")
        if np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] > 63:
            raise FrontEndError(f"{name} codes must rise inside 0..63")
        self.name = name
        self.codes = np.array(codes)
        self.freq = rows[0][0]
        gains = np.array([gain for _, gain in rows])
        self.log_magnitude = np.log(np.abs(gains))
        self.phase = np.unwrap(np.angle(gains), axis=1)

    def at(self, code):
        """Gain on the measured grid at a code, linear in code between measured codes."""
        if not self.codes[0] <= code <= self.codes[-1]:
            raise FrontEndError(f"{self.name} was measured at codes {self.codes[0]} to "
                                f"{self.codes[-1]}, not {code}")
        upper = int(np.searchsorted(self.codes, code))
        if self.codes[upper] == code:
            return np.exp(self.log_magnitude[upper] + 1j * self.phase[upper])
        lower = upper - 1
        weight = (code - self.codes[lower]) / (self.codes[upper] - self.codes[lower])
        log_magnitude = (1 - weight) * self.log_magnitude[lower] + weight * self.log_magnitude[upper]
        phase = (1 - weight) * self.phase[lower] + weight * self.phase[upper]
        return np.exp(log_magnitude + 1j * phase)


class FrontEnd:
    """Source, channel, pads, VGAs, CTLE and summer as measured at one corner."""

    def __init__(self, data):
        if not isinstance(data, dict):
            raise FrontEndError("frontend must be a table of responses")
        self.source_ohm = float(data.get("source_ohm", SOURCE_OHM))
        for key in ("pads", "vga", "ctle", "summer"):
            if key not in data:
                raise FrontEndError(f"frontend has no {key} response")
        self.pads = CodeResponse(data["pads"], "pads")
        self.vga = CodeResponse(data["vga"], "vga")
        self.ctle = pulse.interpolator(*read_record(data["ctle"], "ctle"))
        self.summer = pulse.interpolator(*read_record(data["summer"], "summer"))
        for stage in (self.pads, self.vga):
            pulse.interpolator(stage.freq, np.exp(stage.log_magnitude[0]))
        self.data = data

    @classmethod
    def from_files(cls, pads, vga, ctle, summer):
        """Build from ngspice wrdata files; pads and vga map codes to files."""

        def stage(files, name):
            codes = sorted(files)
            rows = [pulse.read_ac(files[code]) for code in codes]
            freq = rows[0][0]
            for code, (points, _) in zip(codes, rows):
                if points.shape != freq.shape or not np.allclose(points, freq, rtol=1e-9):
                    raise FrontEndError(f"{name} at code {code} has another frequency grid")
            return {"codes": codes, "freq_hz": [float(f) for f in freq],
                    "re": [[float(g.real) for g in gain] for _, gain in rows],
                    "im": [[float(g.imag) for g in gain] for _, gain in rows]}

        if not pads or not vga:
            raise FrontEndError("pads and vga need at least one code each")
        try:
            data = {"source_ohm": SOURCE_OHM, "pads": stage(pads, "pads"),
                    "vga": stage(vga, "vga"),
                    "ctle": response_record(*pulse.read_ac(ctle)),
                    "summer": response_record(*pulse.read_ac(summer))}
        except ValueError as error:
            raise FrontEndError(str(error)) from error
        return cls(data)

    def pad_ratio(self, code):
        return pulse.interpolator(self.pads.freq, self.pads.at(code))

    def pads_from_source(self, code):
        """Vpad/Voc through the channel into the pads' own impedance."""
        ratio = self.pad_ratio(code)

        def response(freq):
            freq = np.asarray(freq, dtype=float)
            return channel_into(freq, load_ohm(ratio(freq), self.source_ohm), self.source_ohm)

        return response

    def response(self, code):
        """Summer output over the open-circuit source voltage, both differential."""
        pads = self.pads_from_source(code)
        vga = pulse.interpolator(self.vga.freq, self.vga.at(code))

        def total(freq):
            return pads(freq) * vga(freq) * self.ctle(freq) * self.summer(freq)

        return total

    def pad_lf(self, code=None):
        code = self.pads.codes[0] if code is None else code
        return pad_lf(self.pads.at(code)[0], self.source_ohm)

    def pulse(self, code, launch_mvppd, **options):
        """Summer output to one bit of a +-launch open-circuit source, in volts."""
        return pulse.through(self.response(code), amplitude=launch_mvppd * 1e-3, **options)


def code_files(pairs):
    """code=path words as a dict of AGC code to path."""
    files = {}
    for pair in pairs:
        code, sep, path = pair.partition("=")
        if not sep or not path or not code.isdigit() or int(code) in files:
            raise FrontEndError(f"expected code=file once a code, got {pair!r}")
        files[int(code)] = path
    return files


def sampled_cursors(time, value, sample, ui=pulse.UI, pre=PRE_CURSORS, post=POST_CURSORS):
    """Cursors at sample + k ui for k = -pre .. post; index pre is the main cursor."""
    offsets = np.arange(-pre, post + 1)
    instants = sample + offsets * ui
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise FrontEndError("the cursors reach beyond the pulse's window")
    return np.interp(instants, time, value)


def pulse_figures(time, value, launch=pulse.LAUNCH, ui=pulse.UI):
    try:
        found = pulse.cursors(time, value, ui=ui, launch=launch)
    except ValueError as error:
        raise FrontEndError(str(error)) from error
    return {"h0_mv": 1e3 * found["h0"], "h1_mv": 1e3 * found["h1"], "h2_mv": 1e3 * found["h2"],
            "hm1_mv": 1e3 * found["hm1"], "flight_ps": found["peak_ps"]}


def chain_pulse_error(front, code, chain, launch_mvppd):
    """Pulse through the model's cascade against one through a whole-chain AC.

    The chain's AC is the summer output over the open-circuit source with the
    pads on 50 ohm a side, so dividing by the pads' own ratio leaves the
    summer over the pads, and the channel goes in front of both alike.
    """
    freq, gain = chain
    pads = front.pad_ratio(code)
    after_pads = pulse.interpolator(freq, gain / pads(freq))
    into_pads = front.pads_from_source(code)
    time, whole = pulse.through(lambda points: into_pads(points) * after_pads(points),
                                amplitude=launch_mvppd * 1e-3)
    _, model = front.pulse(code, launch_mvppd)
    return {"model_chain_pulse_error_pct": pulse.compare(time, model, time, whole),
            "model_chain_h0_mv": pulse_figures(time, whole)["h0_mv"],
            "model_cascade_h0_mv": pulse_figures(time, model)["h0_mv"]}


def lone_bit(model, front, code, launch_mvppd):
    """The model's summer output, in volts, for the lane bench's lone bit, halved.

    That run steps the source from zero difference to twice the launch for
    one bit, so the summer's linear output is twice the pulse, with the
    VGA's large-signal excess, before the summer's limit.
    """
    time, value = front.pulse(code, launch_mvppd)
    linear = 2e3 * value * 10 ** (model.excess_db(launch_mvppd) / 20)
    return time, 1e-3 * model.summer(linear) / 2


def report(figures):
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sunward_rx.frontend_model")
    commands = parser.add_subparsers(dest="command", required=True)
    pads = commands.add_parser("pad-lf", help="pads' low-frequency level per launch")
    pads.add_argument("--pads", required=True, help="wrdata file of Vpad/Voc")
    cursors = commands.add_parser("cursors", help="pulse figures at the summer from AC files")
    chain = commands.add_parser("chain", help="model cascade against a whole-chain AC")
    for command in (cursors, chain):
        command.add_argument("--pads", nargs="+", required=True, help="code=file of Vpad/Voc")
        command.add_argument("--vga", nargs="+", required=True,
                             help="code=file of vga2 over the pads")
        command.add_argument("--ctle", required=True)
        command.add_argument("--summer", required=True)
        command.add_argument("--agc", type=float, required=True)
        command.add_argument("--launch", type=float, required=True, help="mVppd")
    cursors.add_argument("--tap-lsb-mv", type=float, required=True)
    chain.add_argument("--chain", required=True, help="wrdata file of the summer over Voc")
    check = commands.add_parser("check", help="model pulse against a transistor lone bit")
    check.add_argument("--model", required=True)
    check.add_argument("--agc", type=float, required=True)
    check.add_argument("--launch", type=float, required=True, help="mVppd")
    check.add_argument("--lone-bit", required=True, help="time and summer output of the run")
    check.add_argument("--bit-start", type=float, required=True, help="s")
    args = parser.parse_args(argv)
    try:
        if args.command == "pad-lf":
            freq, ratio = pulse.read_ac(args.pads)
            report({"pad_lf": pad_lf(ratio[0])})
            return 0
        if args.command in ("cursors", "chain"):
            front = FrontEnd.from_files(code_files(args.pads),
                                        code_files(args.vga), args.ctle, args.summer)
            if args.command == "chain":
                report(chain_pulse_error(front, args.agc, pulse.read_ac(args.chain), args.launch))
                return 0
            figures = pulse_figures(*front.pulse(args.agc, args.launch))
            figures["tap_code"] = lonebit.tap_code(figures["h1_mv"], args.tap_lsb_mv)
            report(figures)
            return 0
        model = lanemodel.LaneModel.load(args.model)
        front = FrontEnd(model.data.get("frontend"))
        time, value = lone_bit(model, front, args.agc, args.launch)
        figures = {f"model_{name}": number for name, number in pulse_figures(time, value).items()}
        found = lonebit.lone_bit_cursors(args.lone_bit, args.bit_start, pulse.UI)
        figures.update({"lone_h0_mv": 1e3 * found["h0"], "lone_h1_mv": 1e3 * found["h1"],
                        "lone_h2_mv": 1e3 * found["h2"], "lone_hm1_mv": 1e3 * found["hm1"],
                        "lone_flight_ps": 1e12 * found["flight"]})
        figures["pulse_h0_error_pct"] = 100 * (figures["model_h0_mv"] / figures["lone_h0_mv"] - 1)
        report(figures)
    except (FrontEndError, lanemodel.ModelError, lonebit.LoneBitError, ValueError, OSError) as error:
        print(f"frontend_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
