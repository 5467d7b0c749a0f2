# Host channel model

import argparse
import dataclasses
import sys

import numpy as np
import skrf

LIGHT = 299792458.0
Z_REF = 50.0
NYQUIST = 6.25e9


@dataclasses.dataclass(frozen=True)
class Segment:
    """One uniform RLGC line, per side of the pair."""

    name: str
    length: float  # m
    z0: float  # ohm, lossless value at f_ref
    eps_r: float  # real permittivity at f_ref
    tan_delta: float  # loss tangent at f_ref
    rdc: float  # ohm/m
    rs: float  # ohm/m/sqrt(Hz)
    f_ref: float = 1e9
    f_low: float = 1e4  # Djordjevic-Sarkar corner frequencies
    f_high: float = 1e12


# Stripline in FR-4 class laminate, 254 mm of 0.09 mm wide, 18 um thick copper.
# Rs includes a roughness allowance of about 1.75 over smooth copper.
TRACE = Segment("trace", length=0.254, z0=50.0, eps_r=3.9, tan_delta=0.025,
                rdc=10.6, rs=3.36e-3)

# Edge connector and its footprint, taken as a short matched line with
# contact resistance and a lower-loss moulding.
CONNECTOR = Segment("connector", length=0.015, z0=50.0, eps_r=3.4, tan_delta=0.01,
                    rdc=40.0, rs=8e-3)

CHANNEL = (CONNECTOR, TRACE)


def permittivity(segment, freq):
    """Complex relative permittivity, Djordjevic-Sarkar wideband Debye."""
    freq = np.asarray(freq, dtype=float)
    span = np.log(segment.f_high / segment.f_low)
    f = segment.f_ref
    spread = np.arctan(f / segment.f_low) - np.arctan(f / segment.f_high)
    delta = segment.tan_delta * segment.eps_r * span / spread
    eps_inf = segment.eps_r - delta / span * 0.5 * np.log(
        (segment.f_high ** 2 + f ** 2) / (segment.f_low ** 2 + f ** 2))
    return eps_inf + delta / span * np.log(
        (segment.f_high + 1j * freq) / (segment.f_low + 1j * freq))


def eps_infinity(segment):
    return permittivity(segment, 1e18).real


def impedances(segment, freq):
    """Series impedance Z and shunt admittance Y per metre."""
    freq = np.maximum(np.asarray(freq, dtype=float), 1.0)
    omega = 2 * np.pi * freq
    root = np.sqrt(segment.eps_r)
    inductance = segment.z0 * root / LIGHT
    cap_per_eps = 1.0 / (segment.z0 * LIGHT * root)
    # Skin effect as Rs*sqrt(f)*(1+j): the internal inductance that makes it causal
    series = segment.rdc + segment.rs * np.sqrt(freq) * (1 + 1j) + 1j * omega * inductance
    shunt = 1j * omega * cap_per_eps * permittivity(segment, freq)
    return series, shunt


def abcd(segment, freq):
    """ABCD matrix of a segment from the telegrapher's equations.

    gamma = sqrt(Z*Y), Zc = sqrt(Z/Y), and over a length l:
    [[cosh(gamma*l), Zc*sinh(gamma*l)], [sinh(gamma*l)/Zc, cosh(gamma*l)]].
    """
    series, shunt = impedances(segment, freq)
    gamma = np.sqrt(series * shunt)
    zc = np.sqrt(series / shunt)
    theta = gamma * segment.length
    matrix = np.empty((len(np.atleast_1d(freq)), 2, 2), dtype=complex)
    matrix[:, 0, 0] = np.cosh(theta)
    matrix[:, 0, 1] = zc * np.sinh(theta)
    matrix[:, 1, 0] = np.sinh(theta) / zc
    matrix[:, 1, 1] = np.cosh(theta)
    return matrix


def network(freq, segments=CHANNEL):
    """One side of the pair as a scikit-rf two-port referred to 50 ohm."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    if np.any(freq < 0) or not np.all(np.isfinite(freq)):
        raise ValueError("frequencies must be finite and not negative")
    total = np.broadcast_to(np.eye(2, dtype=complex), (len(freq), 2, 2)).copy()
    for segment in segments:
        total = total @ abcd(segment, freq)
    frequency = skrf.Frequency.from_f(freq, unit="Hz")
    return skrf.Network(frequency=frequency, s=skrf.network.a2s(total, Z_REF), z0=Z_REF,
                        name="channel")


def s21(freq, segments=CHANNEL):
    """Differential S21 between 50 ohm per side terminations.

    The two sides are identical and uncoupled, so the odd mode sees 100 ohm
    and SDD21 equals the single-ended S21 of one side.
    """
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    response = network(freq, segments).s[:, 1, 0]
    # Take the DC point as real, where the 1 Hz evaluation leaves a trace of phase
    return np.where(freq == 0, response.real + 0j, response)


def loss_db(freq=NYQUIST, segments=CHANNEL):
    """Insertion loss in dB, positive for a loss."""
    return float(-20 * np.log10(np.abs(s21([freq], segments)[0])))


def delay(segments=CHANNEL):
    """Flight time at infinite frequency, the part a lossless line can carry."""
    return sum(segment.length * np.sqrt(eps_infinity(segment)) / LIGHT for segment in segments)


def plot(path, segments=CHANNEL):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.linspace(0.0, 20e9, 1001)
    loss = -20 * np.log10(np.abs(s21(freq, segments)))
    figure, axes = plt.subplots(figsize=(4.5, 3.0), dpi=100)
    axes.plot(freq / 1e9, -loss, color="tab:blue")
    at_nyquist = loss_db(NYQUIST, segments)
    axes.plot([NYQUIST / 1e9], [-at_nyquist], "o", color="tab:red")
    axes.annotate(f"{at_nyquist:.2f} dB at 6.25 GHz", (NYQUIST / 1e9, -at_nyquist),
                  textcoords="offset points", xytext=(8, 6), fontsize=8)
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={
        "Description": "generated by python3 -m sunward_rx.channel plot"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sunward_rx.channel")
    commands = parser.add_subparsers(dest="command", required=True)
    loss = commands.add_parser("loss", help="print the insertion loss")
    loss.add_argument("--freq", type=float, default=NYQUIST)
    drawing = commands.add_parser("plot", help="write the insertion loss as a PNG")
    drawing.add_argument("path")
    args = parser.parse_args(argv)

    if args.command == "loss":
        print(f"channel_loss_db = {loss_db(args.freq):.4f}")
        print(f"channel_dc_loss_db = {loss_db(0.0):.4f}")
        print(f"channel_flight_ps = {delay() * 1e12:.2f}")
    else:
        plot(args.path)
        print(f"wrote {args.path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
