# Pulse responses and cursors

import argparse
import sys

import numpy as np

from sunward_rx import channel

UI = 80e-12
RISE = 20e-12
LAUNCH = 100e-12
STEP = 0.25e-12
WINDOW = 20e-9
AC_LOWEST = 100e6
AC_HIGHEST = 20e9


def launched(time, ui=UI, rise=RISE, launch=LAUNCH, shape="linear", amplitude=1.0):
    """Single-bit pulse as launched into a matched channel.

    Each edge starts at the bit boundary and takes `rise` from 0 to 100%,
    so the pulse rises from `launch` and falls from `launch + ui`.
    """
    time = np.asarray(time, dtype=float)

    def edge(start):
        fraction = np.clip((time - start) / rise, 0.0, 1.0) if rise > 0 else \
            (time >= start).astype(float)
        if shape == "linear":
            return fraction
        if shape == "cosine":
            return 0.5 - 0.5 * np.cos(np.pi * fraction)
        raise ValueError(f"unknown edge shape {shape!r}")

    return amplitude * (edge(launch) - edge(launch + ui))


def through(response, ui=UI, rise=RISE, launch=LAUNCH, shape="linear", amplitude=1.0,
            step=STEP, window=WINDOW):
    """Time waveform of the launched pulse through a frequency response.

    `response` maps an array of frequencies (Hz, from 0) to complex gain. The
    window must hold the whole tail, because the FFT wraps it around.
    """
    count = int(round(window / step))
    time = np.arange(count) * step
    source = launched(time, ui, rise, launch, shape, amplitude)
    freq = np.fft.rfftfreq(count, step)
    gain = np.asarray(response(freq), dtype=complex)
    if gain.shape != freq.shape or not np.all(np.isfinite(gain)):
        raise ValueError("frequency response is not finite on the FFT grid")
    return time, np.fft.irfft(np.fft.rfft(source) * gain, count)


def channel_pulse(**options):
    return through(channel.s21, **options)


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_columns(path):
    """Numeric rows of an ngspice wrdata file, after an optional line of names."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as problem:
        raise ValueError(f"cannot read {path}: {problem}") from problem
    # Skip the header that wr_vecnames writes
    if rows and not _number(rows[0][0]):
        rows = rows[1:]
    try:
        data = np.array([[float(field) for field in row] for row in rows], dtype=float)
    except ValueError as problem:
        raise ValueError(f"{path}: garbled data: {problem}") from problem
    if data.ndim != 2:
        raise ValueError(f"{path}: no rows of numbers")
    return data


def read_ac(path):
    """Read an ngspice wrdata file of one complex vector: columns freq re im.

    Further vectors repeat the three columns and are ignored.
    """
    data = read_columns(path)
    if data.shape[0] < 2 or data.shape[1] < 3 or data.shape[1] % 3:
        raise ValueError(f"{path}: expected rows of freq re im, got shape {data.shape}")
    freq = data[:, 0]
    gain = data[:, 1] + 1j * data[:, 2]
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise ValueError(f"{path}: values that are not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and rising")
    if np.any(gain == 0):
        raise ValueError(f"{path}: zero gain cannot be interpolated in dB")
    return freq, gain


def interpolator(freq, gain, lowest=AC_LOWEST, highest=AC_HIGHEST):
    """Complex response between measured points.

    Inside the band the log magnitude and the unwrapped phase are linear in
    frequency. Below the first point the magnitude is held and the phase runs
    linearly to the nearest multiple of pi at DC, so the response is real
    there. That suits DC-coupled stages only. Above the last point the response is zero, so the measurement must
    reach beyond any band that matters.
    """
    if freq[0] > lowest or freq[-1] < highest:
        raise ValueError(f"AC response covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, "
                         f"needs {lowest:.3g} to {highest:.3g} Hz")
    log_magnitude = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    at_dc = np.pi * np.round(phase[0] / np.pi)

    def response(points):
        points = np.asarray(points, dtype=float)
        magnitude = np.exp(np.interp(points, freq, log_magnitude))
        angle = np.interp(points, freq, phase)
        below = points < freq[0]
        angle[below] = at_dc + (phase[0] - at_dc) * points[below] / freq[0]
        result = magnitude * np.exp(1j * angle)
        result[points > freq[-1]] = 0.0
        return result

    return response


def cascade(paths, **limits):
    """Channel S21 times the AC responses in `paths`, as one response."""
    stages = [interpolator(*read_ac(path), **limits) for path in paths]

    def response(freq):
        total = channel.s21(freq)
        for stage in stages:
            total = total * stage(freq)
        return total

    return response


def cursors(time, value, ui=UI, launch=LAUNCH, sample=None):
    """Cursors of a pulse sampled at `sample` (s), by default at its peak.

    The peak is the largest value, so a pulse whose first post-cursor beats
    the cursor at the chosen phase still reports h1 > h0.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise ValueError("pulse needs matching time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("pulse has values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("pulse time must rise")
    peak = int(np.argmax(value))
    peak_time = time[peak]
    if value[peak] <= 0:
        raise ValueError("pulse has no positive peak")
    if sample is None:
        sample = peak_time
    if sample - ui < time[0] or sample + 2 * ui > time[-1]:
        raise ValueError("sampling phase leaves the pulse's time span")

    def at(instant):
        return float(np.interp(instant, time, value))

    return {
        "h0": at(sample),
        "h1": at(sample + ui),
        "h2": at(sample + 2 * ui),
        "hm1": at(sample - ui),
        "sample_ps": (sample - launch) * 1e12,
        "peak": float(value[peak]),
        "peak_ps": (peak_time - launch) * 1e12,
        "peak_phase_ui": float(((peak_time - launch) / ui) % 1.0),
    }


def compare(time, value, reference_time, reference):
    """Largest difference between two pulses over the reference's peak, in percent.

    Nothing is aligned: both pulses must share the launch time.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 3 or time.shape != value.shape:
        raise ValueError("pulse needs matching time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("pulse has values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("pulse time must rise")
    if time[0] > reference_time[0] + 1e-15 or time[-1] > reference_time[-1]:
        raise ValueError("pulse reaches outside the reference window")
    peak = np.max(reference)
    if peak <= 0:
        raise ValueError("reference pulse has no positive peak")
    expected = np.interp(time, reference_time, reference)
    return float(100.0 * np.max(np.abs(value - expected)) / peak)


def read_waveform(path):
    """Read an ngspice wrdata file of one real vector: columns time value."""
    data = read_columns(path)
    if data.shape[0] < 3 or data.shape[1] < 2 or data.shape[1] % 2:
        raise ValueError(f"{path}: expected rows of time value, got shape {data.shape}")
    return data[:, 0], data[:, 1]


def write_waveform(path, time, value):
    with open(path, "w") as out:
        out.write("# generated by python3 -m sunward_rx.pulse: time (s), pulse (V)\n")
        for instant, level in zip(time, value):
            out.write(f"{instant:.6e} {level:.9e}\n")


def report(figures, prefix):
    for name, number in figures.items():
        print(f"{prefix}{name} = {number:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sunward_rx.pulse")
    commands = parser.add_subparsers(dest="command", required=True)

    def pulse_options(command):
        command.add_argument("--ui-ps", type=float, default=UI * 1e12)
        command.add_argument("--rise-ps", type=float, default=RISE * 1e12,
                             help="edge time, 0 to 100%%")
        command.add_argument("--shape", choices=("linear", "cosine"), default="linear")
        command.add_argument("--launch-ps", type=float, default=LAUNCH * 1e12)
        command.add_argument("--amplitude", type=float, default=1.0, help="pulse height (V)")

    def cursor_options(command):
        timing = command.add_mutually_exclusive_group()
        timing.add_argument("--sample-ps", type=float,
                            help="sampling time after launch, default the peak")
        timing.add_argument("--offset-ps", type=float,
                            help="sampling time relative to the peak")
        command.add_argument("--prefix", default="pulse_")
        command.add_argument("--out", help="write the pulse as time value rows")

    single = commands.add_parser("channel", help="pulse through the channel model")
    pulse_options(single)
    cursor_options(single)
    chain = commands.add_parser("cascade", help="pulse through the channel and AC responses")
    chain.add_argument("ac", nargs="+", help="wrdata files of freq re im")
    pulse_options(chain)
    cursor_options(chain)
    measure = commands.add_parser("cursors", help="cursors of a pulse file")
    measure.add_argument("waveform", help="wrdata file of time value")
    measure.add_argument("--ui-ps", type=float, default=UI * 1e12)
    measure.add_argument("--launch-ps", type=float, default=LAUNCH * 1e12)
    cursor_options(measure)
    check = commands.add_parser("compare", help="SPICE channel pulse against the FFT pulse")
    check.add_argument("waveform", help="wrdata file of time value")
    pulse_options(check)
    args = parser.parse_args(argv)

    try:
        if args.command == "cursors":
            time, value = read_waveform(args.waveform)
        else:
            options = dict(ui=args.ui_ps * 1e-12, rise=args.rise_ps * 1e-12,
                           launch=args.launch_ps * 1e-12, shape=args.shape,
                           amplitude=args.amplitude)
            response = cascade(args.ac) if args.command == "cascade" else channel.s21
            time, value = through(response, **options)
        if args.command == "compare":
            spice_time, spice_value = read_waveform(args.waveform)
            error = compare(spice_time, spice_value, time, value)
            model = cursors(time, value, args.ui_ps * 1e-12, args.launch_ps * 1e-12)
            ladder = cursors(spice_time, spice_value, args.ui_ps * 1e-12,
                             args.launch_ps * 1e-12)
            print(f"channel_pulse_error_pct = {error:.4f}")
            print(f"channel_delay_ps = {ladder['peak_ps']:.3f}")
            print(f"channel_model_delay_ps = {model['peak_ps']:.3f}")
            print(f"channel_peak = {ladder['peak']:.6g}")
            print(f"channel_model_peak = {model['peak']:.6g}")
            return 0
        ui, launch = args.ui_ps * 1e-12, args.launch_ps * 1e-12
        sample = None
        if args.sample_ps is not None:
            sample = launch + args.sample_ps * 1e-12
        elif args.offset_ps is not None:
            peak = cursors(time, value, ui, launch)["peak_ps"] * 1e-12
            sample = launch + peak + args.offset_ps * 1e-12
        figures = cursors(time, value, ui, launch, sample)
        if args.out:
            write_waveform(args.out, time, value)
        report(figures, args.prefix)
    except ValueError as problem:
        print(f"pulse: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
