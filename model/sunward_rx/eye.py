"""PRBS7 pattern eye and statistical eye at the summer output."""

import argparse
import sys

import numpy as np
from scipy import special

from sunward_rx import frontend_model, lanemodel, lonebit, prbs, pulse

PERIOD_BITS = 127
TARGET_BER = 1e-12

# Assumed jitter of the transmitter and the sampling clock together. The
# channel's own data-dependent jitter is already in the pulse.
RJ_RMS_PS = 1.0
DJ_PP_UI = 0.10

PHASE_STEPS = 64
VOLTAGE_BINS = 2000


class EyeError(Exception):
    pass


def periodic_nrz(bits, ui=pulse.UI, rise=pulse.RISE, step=pulse.STEP):
    """One period of a repeating NRZ pattern of +-1 with linear edges from each bit's start."""
    samples = int(round(ui / step))
    if abs(samples * step - ui) > 1e-3 * step or not 0 < rise < ui:
        raise EyeError("the time step must divide the UI and the edge must be shorter")
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    if symbols.ndim != 1 or symbols.size < 2 or np.any(np.abs(symbols) != 1):
        raise EyeError("the pattern must be bits of 0 and 1")
    time = np.arange(symbols.size * samples) * step
    index = np.arange(time.size) // samples
    fraction = np.clip((time - index * ui) / rise, 0.0, 1.0)
    previous = np.roll(symbols, 1)
    return time, previous[index] + (symbols[index] - previous[index]) * fraction


def pattern_waveform(response, bits, launch_mvppd, ui=pulse.UI, rise=pulse.RISE,
                     step=pulse.STEP):
    """Steady-state output, in mV, to the pattern repeated without end.

    The FFT over exactly one period gives the periodic response, so the
    channel's long tail wraps around as it does in a long run.
    """
    time, source = periodic_nrz(bits, ui, rise, step)
    freq = np.fft.rfftfreq(time.size, step)
    gain = np.asarray(response(freq), dtype=complex)
    if gain.shape != freq.shape or not np.all(np.isfinite(gain)):
        raise EyeError("the response is not finite on the pattern's frequencies")
    return time, np.fft.irfft(np.fft.rfft(launch_mvppd * source) * gain, time.size)


def pattern_eye(time, wave, bits, delay, tap_mv, ui=pulse.UI, limit=None):
    """Vertical opening of a periodic waveform at its best phase.

    Bit n is sampled at n ui + delay + phase, the sample passes through
    `limit` when one is given, the tap subtracts tap_mv times the previous
    bit's symbol, and the opening is the lowest one less the highest zero.
    The phase runs over one UI, on the waveform's own steps.
    """
    bits = np.asarray(bits)
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise EyeError("the eye needs both ones and zeros")
    period = bits.size * ui
    step = time[1] - time[0]
    symbols = 2.0 * bits - 1.0
    previous = np.roll(symbols, 1)
    phases = np.arange(-ui / 2, ui / 2, step)
    instants = (np.arange(bits.size)[None, :] * ui + delay + phases[:, None]) % period
    samples = np.interp(instants, time, wave, period=period)
    if limit is not None:
        samples = limit(samples)
    samples = samples - tap_mv * previous[None, :]
    opening = samples[:, bits == 1].min(axis=1) - samples[:, bits == 0].max(axis=1)
    best = int(np.argmax(opening))
    return {"height_mv": float(opening[best]), "phase_ps": float(phases[best] * 1e12)}


def model_pattern_eye(front, code, launch_mvppd, tap_mv, scale=1.0, limit=None):
    """PRBS7 eye at the summer output, no noise, sampled about the pulse's peak.

    The linear waveform is multiplied by `scale` (the VGA's large-signal
    excess) and passes through the summer's `limit` before the tap.
    """
    response = front.response(code)
    time, value = pulse.through(response, amplitude=launch_mvppd * 1e-3)
    delay = pulse.cursors(time, value)["peak_ps"] * 1e-12
    bits = prbs.prbs7(PERIOD_BITS)
    wave_time, wave = pattern_waveform(response, bits, launch_mvppd)
    return pattern_eye(wave_time, scale * wave, bits, delay, tap_mv, limit=limit)


def eye_error_pct(model_mv, transistor_mv):
    if not transistor_mv > 0:
        raise EyeError("the transistor eye must be open to compare with")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


def jitter_offsets(rj_rms, dj_pp, points_per_sigma=8, reach_sigma=8):
    """Sampling offsets and their chances: dual Dirac at +-dj/2, each spread by Gaussian rj."""
    if rj_rms < 0 or dj_pp < 0:
        raise EyeError("jitter must not be negative")
    if rj_rms > 0:
        spread = np.arange(-reach_sigma * points_per_sigma,
                           reach_sigma * points_per_sigma + 1) * rj_rms / points_per_sigma
        weights = np.exp(-0.5 * (spread / rj_rms) ** 2)
    else:
        spread, weights = np.zeros(1), np.ones(1)
    offsets = np.concatenate([spread - dj_pp / 2, spread + dj_pp / 2])
    weights = np.concatenate([weights, weights])
    return offsets, weights / weights.sum()


def mixed(phases, chance, at, offsets, weights):
    """Chance at instants `at` moved by the jitter, interpolated in log on the phase grid.

    Beyond the grid the chance is taken as one half.
    """
    logs = np.log(np.maximum(chance, 1e-300))
    moved = np.asarray(at, dtype=float)[..., None] + offsets
    values = np.exp(np.interp(moved, phases, logs, left=np.log(0.5), right=np.log(0.5)))
    return np.sum(values * weights, axis=-1)


def isi_density(cursors, bins):
    """Density of sum(a_k h_k) over equiprobable a_k = +-1 for each row of cursors.

    `bins` must be evenly spaced and symmetric about zero. Each cursor splits
    every point in two, shifted by +-h_k and shared linearly between the two
    nearest bins.
    """
    cursors = np.atleast_2d(np.asarray(cursors, dtype=float))
    width = bins[1] - bins[0]
    centre = (bins.size - 1) // 2
    if abs(bins[centre]) > 1e-9 * width:
        raise EyeError("the voltage bins must be centred on zero")
    if np.max(np.sum(np.abs(cursors), axis=1)) > bins[-1] - width:
        raise EyeError("the voltage bins do not span the ISI")
    density = np.zeros((cursors.shape[0], bins.size))
    density[:, centre] = 1.0
    for row, weights in zip(density, cursors):
        for cursor in weights:
            spread = np.zeros(bins.size)
            for shift in (cursor / width, -cursor / width):
                whole = int(np.floor(shift))
                fraction = shift - whole
                for offset, share in ((whole, 1 - fraction), (whole + 1, fraction)):
                    if offset >= 0:
                        spread[offset:] += 0.5 * share * row[:bins.size - offset]
                    else:
                        spread[:offset] += 0.5 * share * row[-offset:]
            row[:] = spread
    return density


def below(levels, noise):
    """Chance that a level plus Gaussian noise of rms `noise` lies below zero."""
    if noise > 0:
        return special.ndtr(-levels / noise)
    return (levels < 0) + 0.5 * (levels == 0)


def statistical_eye(time, value, sample, tap_mv=0.0, noise_mv=0.0, rj_rms=RJ_RMS_PS * 1e-12,
                    dj_pp=DJ_PP_UI * pulse.UI, ui=pulse.UI, ber=TARGET_BER,
                    phase_steps=PHASE_STEPS, bins=VOLTAGE_BINS, limit=None):
    """Bathtub and eye height at `ber` from a pulse in mV, around the sampling instant.

    Every cursor of the pulse enters with equiprobable +-1 symbols, and
    their sum passes through the summer's `limit` when one is given. The
    DFE tap then subtracts tap_mv times the previous symbol, Gaussian noise
    adds to the summer output, and the sampling instant moves by dual-Dirac
    jitter of dj_pp peak to peak with Gaussian jitter of rj_rms. The
    slicer's threshold is zero. With an odd limit, ones and zeros are
    mirror images, so the error rate is the chance that a one falls below
    zero.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if noise_mv < 0:
        raise EyeError("noise must not be negative")
    # cursors at every phase, the first post-cursor apart for the tap
    step = ui / phase_steps
    phases = np.arange(-phase_steps, phase_steps + 1) * step
    first = int(np.ceil((time[0] - sample + ui) / ui))
    last = int(np.floor((time[-1] - sample - ui) / ui))
    if first > -1 or last < 1:
        raise EyeError("the pulse does not hold a cursor either side of the sample")
    indices = np.arange(first, last + 1)
    instants = sample + phases[:, None] + indices[None, :] * ui
    cursors = np.interp(instants, time, value)
    main = cursors[:, indices == 0][:, 0]
    post = cursors[:, indices == 1][:, 0]
    others = cursors[:, (indices != 0) & (indices != 1)]

    # ISI of the other cursors, then a one's level for either previous symbol
    reach = np.max(np.sum(np.abs(others), axis=1))
    width = max(reach, 1e-6) / (bins / 2 - 2)
    grid = np.arange(-bins // 2, bins // 2 + 1) * width
    density = isi_density(others, grid)

    def levels(rows, previous):
        linear = main[rows, None] + previous * post[rows, None] + grid[None, :]
        summed = linear if limit is None else limit(linear)
        return summed - previous * tap_mv

    def ones_below_at(rows, threshold):
        return 0.5 * sum(np.sum(density[rows] * below(levels(rows, previous) - threshold,
                                                      noise_mv), axis=1)
                         for previous in (1.0, -1.0))

    chance = ones_below_at(np.arange(phases.size), 0.0)

    # bathtub walls with the jitter
    offsets, weights = jitter_offsets(rj_rms, dj_pp)
    rate = mixed(phases, chance, phases, offsets, weights)

    centre = phase_steps
    walls = []
    for direction in (-1, 1):
        if rate[centre] >= ber:
            walls.append(0.0)
            continue
        index = centre
        while 0 < index < phases.size - 1 and rate[index] < ber:
            index += direction
        if rate[index] < ber:
            raise EyeError("the bathtub has no wall within one UI of the sample")
        inside = index - direction
        low, high = np.log10(max(rate[inside], 1e-300)), np.log10(rate[index])
        fraction = (np.log10(ber) - low) / (high - low)
        walls.append(float(phases[inside] + direction * fraction * step))
    left, right = walls

    # eye height from the jittered levels of the ones at the sample
    reach_steps = int(np.ceil(np.max(np.abs(offsets)) / step)) + 1
    rows = np.arange(max(0, centre - reach_steps), min(phases.size, centre + reach_steps + 1))

    def ones_below(level):
        return float(mixed(phases[rows], ones_below_at(rows, level), 0.0, offsets, weights))

    spread = np.concatenate([levels(rows, 1.0), levels(rows, -1.0)])
    low = float(np.min(spread)) - 10 * noise_mv - 1.0
    high = float(np.max(spread)) + 10 * noise_mv + 1.0
    if ones_below(low) > ber or ones_below(high) < ber:
        raise EyeError("the eye height search does not bracket the error rate")
    for _ in range(60):
        middle = (low + high) / 2
        if ones_below(middle) < ber:
            low = middle
        else:
            high = middle
    return {"height_mv": 2 * low, "left_ui": left / ui, "right_ui": right / ui,
            "margin_ui": max(0.0, min(-left, right) / ui), "ber_at_sample": float(rate[centre]),
            "phases_ui": phases / ui, "ber": rate, "cursors_used": int(indices.size)}


def summer_eye(front, code, launch_mvppd, tap_lsb_mv, tap=None, noise_mv=0.0,
               rj_ps=RJ_RMS_PS, dj_ui=DJ_PP_UI, sample_ps=None, scale=1.0, limit=None):
    """Statistical eye figures of the front end's pulse at one AGC code.

    The pulse is multiplied by `scale` and sampled at its peak unless
    `sample_ps` (after the bit's launch) is given. Without `tap` the tap
    code nearest the first post-cursor is taken.
    """
    if not tap_lsb_mv > 0:
        raise EyeError("the tap step must be positive")
    time, value = front.pulse(code, launch_mvppd)
    value = value * scale
    found = pulse.cursors(time, value)
    if tap is None:
        tap = lonebit.tap_code(1e3 * found["h1"], tap_lsb_mv)
    delay = found["peak_ps"] if sample_ps is None else sample_ps
    sample = pulse.LAUNCH + delay * 1e-12
    eye = statistical_eye(time, 1e3 * value, sample, lanemodel.tap_weight_mv(tap, tap_lsb_mv),
                          noise_mv, rj_ps * 1e-12, dj_ui * pulse.UI, limit=limit)
    return {"stat_agc_code": code, "stat_tap_code": tap, "stat_launch_mvppd": launch_mvppd,
            "stat_noise_mv_rms": noise_mv, "stat_rj_rms_ps": rj_ps, "stat_dj_pp_ui": dj_ui,
            "stat_ber": TARGET_BER, "stat_sample_ps": (sample - pulse.LAUNCH) * 1e12,
            "stat_eye_height_mv": eye["height_mv"], "stat_left_ui": eye["left_ui"],
            "stat_right_ui": eye["right_ui"], "timing_margin_ui": eye["margin_ui"]}


def load(path):
    model = lanemodel.LaneModel.load(path)
    if "frontend" not in model.data:
        raise EyeError(f"{path} holds no front-end responses")
    return model, frontend_model.FrontEnd(model.data["frontend"])


def report(figures):
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sunward_rx.eye")
    commands = parser.add_subparsers(dest="command", required=True)
    compare = commands.add_parser("compare", help="PRBS7 eye of the model against transistors")
    pattern = commands.add_parser("pattern", help="PRBS7 eye of the model")
    stat = commands.add_parser("stat", help="statistical eye and bathtub at 1e-12")
    for command in (compare, pattern, stat):
        command.add_argument("--model", required=True)
        command.add_argument("--launch", type=float, default=None, help="mVppd")
    for command in (compare, pattern):
        command.add_argument("--agc", type=int, required=True)
        command.add_argument("--tap", type=int, required=True, help="sign-and-magnitude code")
    compare.add_argument("--transistor-eye-mv", type=float, required=True)
    stat.add_argument("--agc", type=int, help="default the model pulse's code")
    stat.add_argument("--noise-mv", type=float, help="default the model's noise_mv_rms")
    responses = commands.add_parser("stat-ac", help="statistical eye at 1e-12 from the blocks' "
                                    "AC files, summer linear")
    responses.add_argument("--pads", nargs="+", required=True, help="code=file of Vpad/Voc")
    responses.add_argument("--vga", nargs="+", required=True,
                           help="code=file of vga2 over the pads")
    responses.add_argument("--ctle", required=True, help="wrdata file of the CTLE")
    responses.add_argument("--summer", required=True, help="wrdata file of the summer")
    responses.add_argument("--agc", type=int, required=True)
    responses.add_argument("--launch", type=float, required=True, help="mVppd")
    responses.add_argument("--tap-lsb-mv", type=float, required=True)
    responses.add_argument("--noise-mv", type=float, required=True, help="at the summer, rms")
    for command in (stat, responses):
        command.add_argument("--tap", type=int,
                             help="default the code nearest the first post-cursor")
        command.add_argument("--rj-ps", type=float, default=RJ_RMS_PS, help="random jitter, rms")
        command.add_argument("--dj-ui", type=float, default=DJ_PP_UI, help="dual-Dirac jitter, pp")
        command.add_argument("--sample-ps", type=float, help="sampling instant after the bit's "
                             "launch, default the pulse's peak as the lane bench places its clock")
    args = parser.parse_args(argv)
    try:
        if args.command == "stat-ac":
            front = frontend_model.FrontEnd.from_files(frontend_model.code_files(args.pads),
                                                       frontend_model.code_files(args.vga),
                                                       args.ctle, args.summer)
            report(summer_eye(front, args.agc, args.launch, args.tap_lsb_mv, args.tap,
                              args.noise_mv, args.rj_ps, args.dj_ui, args.sample_ps))
            return 0
        model, front = load(args.model)
        launch = model.pulse_launch if args.launch is None else args.launch
        if args.command in ("compare", "pattern") and model.expansion is not None:
            # the expansion is known at the sampling instants only
            eye = {"height_mv": model.pattern_eye_mv(prbs.prbs7(PERIOD_BITS), args.agc, launch,
                                                     args.tap),
                   "phase_ps": 0.0}
        elif args.command in ("compare", "pattern"):
            eye = model_pattern_eye(front, args.agc, launch, model.tap_mv(args.tap),
                                    10 ** (model.excess_db(launch) / 20), model.summer)
        if args.command in ("compare", "pattern"):
            figures = {"model_eye_height_mv": eye["height_mv"],
                       "model_eye_phase_ps": eye["phase_ps"]}
            if args.command == "compare":
                figures["model_eye_error_pct"] = eye_error_pct(eye["height_mv"],
                                                               args.transistor_eye_mv)
            report(figures)
            return 0
        code = model.pulse_code if args.agc is None else args.agc
        noise = model.noise_mv if args.noise_mv is None else args.noise_mv
        report(summer_eye(front, code, launch, model.tap_lsb_mv, args.tap, noise, args.rj_ps,
                          args.dj_ui, args.sample_ps, 10 ** (model.excess_db(launch) / 20),
                          model.summer))
    except (EyeError, lanemodel.ModelError, frontend_model.FrontEndError, lonebit.LoneBitError,
            ValueError, OSError) as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
