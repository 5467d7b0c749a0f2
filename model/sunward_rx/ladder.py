# Channel ladder generator

import argparse
import dataclasses
import sys

import numpy as np
from scipy.optimize import least_squares

from sunward_rx import channel, pulse

R0 = channel.Z_REF
SHELVES = 5
POLES = 4
LOWEST = 1e5
HIGHEST = 1e12
MAX_SHELF = 100.0
MAX_ERROR_PCT = 1.0


@dataclasses.dataclass
class Fit:
    dc: float  # gain at DC
    shelves: list  # (pole, zero) in Hz, zero above pole
    poles: list  # Hz
    delay: float  # s, carried by the lossless line

    def response(self, freq):
        """Transfer of the cascade between 50 ohm terminations, with the line."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        total = np.full(s.shape, self.dc, dtype=complex)
        for pole, zero in self.shelves:
            total *= (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole))
        for pole in self.poles:
            total /= 1 + s / (2 * np.pi * pole)
        return total * np.exp(-s * self.delay)


def _unpack(values, shelves, poles):
    pole = np.exp(values[:shelves])
    zero = pole * (1 + np.exp(values[shelves:2 * shelves]))
    return list(zip(pole, zero)), list(np.exp(values[2 * shelves:2 * shelves + poles]))


def fit(segments=channel.CHANNEL, shelves=SHELVES, poles=POLES):
    """Fit constant-resistance sections and a delay to the channel's S21.

    A discretized RLGC line would need a few hundred sections to carry 1.7 ns
    of flight to 20 GHz, so only the loss is fitted to sections and a lossless
    line carries the flight. The magnitude is fitted in dB first, because that converges from a plain
    start. The result seeds a complex fit weighted by the spectrum of the
    launched pulse, which is what the pulse comparison sees.
    """
    dc = abs(channel.s21([0.0], segments)[0])
    bounds_low = np.concatenate([np.full(shelves, np.log(LOWEST)), np.full(shelves, -8.0),
                                 np.full(poles, np.log(1e9))])
    bounds_high = np.concatenate([np.full(shelves, np.log(HIGHEST)),
                                  np.full(shelves, np.log(MAX_SHELF - 1)),
                                  np.full(poles, np.log(HIGHEST))])

    def model(freq, values, delay=0.0):
        sections, roll_off = _unpack(values, shelves, poles)
        return Fit(dc, sections, roll_off, delay).response(freq)

    # Magnitude in dB on a log grid
    grid = np.logspace(6, np.log10(40e9), 500)
    target_db = 20 * np.log10(np.abs(channel.s21(grid, segments)) / dc)
    start = np.concatenate([np.log(np.logspace(6.3, np.log10(40e9) - 0.5, shelves)),
                            np.zeros(shelves), np.full(poles, np.log(40e9))])
    magnitude = least_squares(
        lambda values: 20 * np.log10(np.abs(model(grid, values)) / dc) - target_db,
        start, bounds=(bounds_low, bounds_high))

    # Delay from the weighted phase slope to 20 GHz
    band = np.linspace(10e6, 20e9, 2000)
    target = channel.s21(band, segments)
    phase = np.unwrap(np.angle(target / model(band, magnitude.x)))
    weight = np.abs(target) ** 2
    delay = -np.sum(weight * phase * band) / np.sum(weight * band * band) / (2 * np.pi)

    # Complex fit weighted by the launched pulse's spectrum
    freq = np.concatenate([np.logspace(5, 7.5, 30), np.arange(40e6, 40e9, 20e6)])
    target = channel.s21(freq, segments)
    weight = np.abs(np.sinc(freq * pulse.UI) * np.sinc(freq * pulse.RISE)) \
        * np.sqrt(np.gradient(freq)) * 1e-4

    def residual(values):
        difference = (model(freq, values[:-1], values[-1] * 1e-9) - target) * weight
        return np.concatenate([difference.real, difference.imag])

    complex_fit = least_squares(
        residual, np.concatenate([magnitude.x, [delay * 1e9]]),
        bounds=(np.concatenate([bounds_low, [0.0]]), np.concatenate([bounds_high, [10.0]])))
    sections, roll_off = _unpack(complex_fit.x[:-1], shelves, poles)
    order = np.argsort([pole for pole, _ in sections])
    return Fit(dc, [sections[index] for index in order], sorted(roll_off),
               complex_fit.x[-1] * 1e-9)


def _hertz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:.4g} {unit}"
    return f"{value:.4g} Hz"


def elements(fit, side, start, end):
    """Bridged-T sections of one side, each with Z1*Z2 = R0^2.

    With Z1 across the two R0 arms and Z2 from their middle to ground, a
    section presents R0 when its far side is terminated in R0, and passes
    1/(1 + Z1/R0). The sections therefore cascade without interaction.
    """
    lines = []
    node = start
    count = 0

    def section(label, bridge, shunt):
        nonlocal node, count
        count += 1
        name = f"{side}{count}"
        lines.append(f"* {label}")
        lines.append(f"R{name}a {node} {name}m {R0:g}")
        lines.append(f"R{name}b {name}m {name} {R0:g}")
        for kind, value in bridge:
            lines.append(f"{kind}{name}z {node} {name} {value:.6g}")
        if len(shunt) == 2:
            (kind_a, value_a), (kind_b, value_b) = shunt
            lines.append(f"{kind_a}{name}y {name}m {name}x {value_a:.6g}")
            lines.append(f"{kind_b}{name}y {name}x 0 {value_b:.6g}")
        else:
            (kind, value), = shunt
            lines.append(f"{kind}{name}y {name}m 0 {value:.6g}")
        node = name

    node = start

    # Shelves: R||L bridge, series R-C shunt
    for pole, zero in fit.shelves:
        bridge = R0 * (zero / pole - 1)
        inductance = bridge / (2 * np.pi * zero)
        section(f"shelf, pole {_hertz(pole)}, zero {_hertz(zero)}",
                [("R", bridge), ("L", inductance)],
                [("R", R0 ** 2 / bridge), ("C", inductance / R0 ** 2)])

    # Poles: L bridge, C shunt
    for pole in fit.poles:
        inductance = R0 / (2 * np.pi * pole)
        section(f"pole {_hertz(pole)}", [("L", inductance)], [("C", inductance / R0 ** 2)])

    lines.append("* flight time")
    lines.append(f"T{side} {node} 0 {side}t 0 z0={R0:g} td={fit.delay:.6e} rel=10")

    # DC resistance in series at the far end, so the transmitter launches into
    # exactly 50 ohm and the transfer into a 50 ohm load is 100/(100 + R).
    # There is no DC path to ground.
    lines.append("* DC resistance")
    lines.append(f"R{side}dc {side}t {end} {2 * R0 * (1 / fit.dc - 1):.6g}")
    return lines


def netlist(fit, error_pct):
    nodes = 2 * (1 + 3 * len(fit.shelves) + 2 * len(fit.poles))
    lines = [
        "* Generated by `python3 -m sunward_rx.ladder > benches/sub/channel.sp`, do not edit",
        "* Host trace and edge connector, fitted constant-resistance bridged-T sections",
        f"* loss at 6.25 GHz {-20 * np.log10(abs(fit.response([channel.NYQUIST])[0])):.3f} dB, "
        f"model {channel.loss_db():.3f} dB",
        f"* pulse error against the model's FFT pulse {error_pct:.3f} %, "
        f"{nodes} internal nodes",
        "",
        ".subckt channel inp inn outp outn",
    ]
    for side, start, end in (("p", "inp", "outp"), ("n", "inn", "outn")):
        lines.append("")
        lines.extend(elements(fit, side, start, end))
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sunward_rx.ladder",
                                     description="write the channel's SPICE ladder to stdout")
    parser.add_argument("--shelves", type=int, default=SHELVES)
    parser.add_argument("--poles", type=int, default=POLES)
    args = parser.parse_args(argv)

    print("ladder: fitting", file=sys.stderr)
    result = fit(shelves=args.shelves, poles=args.poles)

    # Check the fitted pulse before writing
    time, reference = pulse.channel_pulse()
    _, fitted = pulse.through(result.response)
    error = 100 * np.max(np.abs(fitted - reference)) / np.max(reference)
    print(f"ladder: pulse error {error:.3f} %, delay {result.delay * 1e12:.2f} ps",
          file=sys.stderr)
    if not error <= MAX_ERROR_PCT:
        print(f"ladder: fit error above {MAX_ERROR_PCT} %, nothing written", file=sys.stderr)
        return 1
    sys.stdout.write(netlist(result, error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
