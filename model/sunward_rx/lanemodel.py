"""Lane model at one corner: the AGC law, the detector's decision and the cursors at the summer."""

import json

import numpy as np

from sunward_rx import prbs


class ModelError(Exception):
    pass


def limited(linear, level, sharpness):
    """Summer output for its linear output: odd, of unit slope at zero, and bounded by level.

    y = x / (1 + |x / level|^sharpness)^(1 / sharpness), taken through logs
    so that a large sharpness cannot overflow.
    """
    linear = np.asarray(linear, dtype=float)
    with np.errstate(divide="ignore"):
        ratio = np.log(np.abs(linear) / level)
    return linear * np.exp(-np.logaddexp(0.0, sharpness * ratio) / sharpness)


def tap_weight_mv(tap_code, lsb_mv):
    """Tap weight subtracted at the summer, signed; bit 5 is the sign."""
    magnitude = int(tap_code) & 31
    return -magnitude * lsb_mv if int(tap_code) & 32 else magnitude * lsb_mv


class LaneModel:
    """A corner's model, read from the JSON that the blocks bench writes.

    Levels are differential: launch and pad swings in mVppd, cursors in mV at
    the summer output for a +-launch/2 symbol, before the summer's limit.
    """

    def __init__(self, data):
        try:
            self.corner = str(data["corner"])
            self.ui_ps = float(data["ui_ps"])
            self.gain_db = np.asarray(data["gain_db"], dtype=float)
            self.pad_lf = float(data["pad_lf"])
            self.target_mvppd = float(data["target_mvppd"])
            large = np.asarray(data["large_signal"], dtype=float).reshape(-1, 2)
            self.decision = [(float(entry["launch_mvppd"]),
                              np.asarray(entry["code_error"], dtype=float),
                              np.asarray(entry["p_too_large"], dtype=float))
                             for entry in data["decision"]]
            pulse = data["pulse"]
            self.pulse_code = int(pulse["code"])
            self.pulse_launch = float(pulse["launch_mvppd"])
            self.cursors = np.asarray(pulse["cursors_mv"], dtype=float)
            self.main = int(pulse["main"])
            self.tap_lsb_mv = float(data["tap_lsb_mv"])
            self.level_lsb_mv = float(data["level_lsb_mv"])
            self.level_zero_mv = float(data["level_zero_mv"])
            self.noise_mv = float(data["noise_mv_rms"])
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"lane model is missing or garbles {error}") from error
        self.source = str(data.get("source", ""))
        self.data = data

        # models written before the trim DAC have no trim step
        self.trim_lsb_mv = None
        if "trim_lsb_mv" in data:
            try:
                self.trim_lsb_mv = float(data["trim_lsb_mv"])
            except (TypeError, ValueError) as error:
                raise ModelError(f"trim_lsb_mv garbles {error}") from error
            if not (np.isfinite(self.trim_lsb_mv) and self.trim_lsb_mv > 0):
                raise ModelError("the trim step must be positive")
        self.limit_mv = self.limit_sharpness = None
        if "limit" in data:
            try:
                self.limit_mv = float(data["limit"]["level_mv"])
                self.limit_sharpness = float(data["limit"]["sharpness"])
            except (KeyError, TypeError, ValueError) as error:
                raise ModelError(f"limit is missing or garbles {error}") from error
            if not (np.isfinite(self.limit_mv) and np.isfinite(self.limit_sharpness)) or \
                    min(self.limit_mv, self.limit_sharpness) <= 0:
                raise ModelError("the limit's level and sharpness must be positive")
        self.code_cursors = None
        if "pulse_codes" in data:
            try:
                table = data["pulse_codes"]
                self.code_cursors = np.asarray(table["cursors_mv"], dtype=float)
                if int(table["main"]) != self.main or \
                        float(table["launch_mvppd"]) != self.pulse_launch:
                    raise ValueError("pulse_codes must share the pulse's main index and launch")
            except (KeyError, TypeError, ValueError) as error:
                raise ModelError(f"pulse_codes is missing or garbles {error}") from error
            if self.code_cursors.shape != (64, self.cursors.size) or \
                    not np.all(np.isfinite(self.code_cursors)):
                raise ModelError("pulse_codes needs a row of cursors for each of the 64 codes")

        if self.gain_db.shape != (64,) or not np.all(np.isfinite(self.gain_db)):
            raise ModelError("gain_db needs 64 finite gains")
        if np.any(np.diff(self.gain_db) <= 0):
            raise ModelError("gain_db must rise with the code")
        if self.pad_lf <= 0 or self.target_mvppd <= 0:
            raise ModelError("pad_lf and target_mvppd must be positive")
        if large.size and (np.any(large[:, 0] <= 0) or np.any(np.diff(large[:, 0]) <= 0)):
            raise ModelError("large_signal rows need rising positive pad levels")
        self.large = large
        if not self.decision:
            raise ModelError("decision needs at least one launch")
        for launch, error, chance in self.decision:
            if error.shape != chance.shape or error.size < 2 or np.any(np.diff(error) <= 0):
                raise ModelError("decision tables need rising code errors, one chance each")
            if np.any(chance < 0) or np.any(chance > 1):
                raise ModelError("decision chances must lie in 0..1")
        if not 0 <= self.main < self.cursors.size or self.cursors[self.main] <= 0:
            raise ModelError("pulse main cursor must be a positive entry of cursors_mv")
        if not 0 <= self.pulse_code < 64:
            raise ModelError("pulse code must be 0..63")
        if min(self.tap_lsb_mv, self.level_lsb_mv) <= 0 or self.noise_mv < 0:
            raise ModelError("tap and level steps must be positive and the noise not negative")
        self.mean_step_db = (self.gain_db[-1] - self.gain_db[0]) / 63
        self.expansion = self.read_expansion(data.get("expansion"))

    def read_expansion(self, entry):
        """The VGAs' expansion as branches on powers of the pads' waveform, or None.

        Each fit in `fits` was made on a transistor chain at its own code.
        `pads_v` holds the pads' differential level per mVppd of launch at
        instants j `step_ps` before each cursor's sampling instant, one row a
        cursor. Each branch maps the pads' level to that power through its
        own kernel in mV at the summer, ahead of the summer's limit. An entry
        without `fits` is read as a single fit.
        """
        if entry is None:
            return None
        if self.code_cursors is None:
            raise ModelError("the expansion needs the pulse_codes table")
        try:
            fits = [self.read_fit(fit) for fit in entry.get("fits", [entry])]
        except AttributeError as error:
            raise ModelError(f"expansion is missing or garbles {error}") from error
        codes = [fit["code"] for fit in fits]
        if not fits or len(set(codes)) != len(codes):
            raise ModelError("the expansion needs one fit a code")
        expansion = {"fits": sorted(fits, key=lambda fit: fit["code"]), "shortfall": None}
        if "level_codes" in entry:
            expansion["shortfall"] = self.expansion_shortfall(entry["level_codes"], expansion)
        return expansion

    def read_fit(self, entry):
        try:
            pads = np.asarray(entry["pads_v"], dtype=float)
            kernels = {int(order): np.asarray(kernel, dtype=float)
                       for order, kernel in entry["kernels_mv"].items()}
            code = int(entry["code"])
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise ModelError(f"expansion is missing or garbles {error}") from error
        if pads.ndim != 2 or pads.shape[0] != self.cursors.size or not kernels or \
                not np.all(np.isfinite(pads)) or not 0 <= code < 64:
            raise ModelError("expansion needs the pads' level for each cursor and a code")
        for order, kernel in kernels.items():
            if order < 2 or kernel.shape != (pads.shape[1],) or not np.all(np.isfinite(kernel)):
                raise ModelError("expansion kernels need an order of 2 or more and one weight "
                                 "an instant")
        return {"pads": pads, "kernels": kernels, "code": code}

    def expansion_shortfall(self, level_codes, expansion):
        """Rows of pad level and the dB of mean power that the branches miss there.

        Each large-signal row was measured at its own code, so the branches'
        excess is taken at that code and launch over one PRBS7 period, at the
        summer. At tt the VGAs' gain follows the signal's mean power over
        nanoseconds, longer than the kernels' memory, and the branches give
        almost none of the 1.6 dB that the step measures at the lowest level.
        """
        try:
            codes = {float(pad): int(code) for pad, code in level_codes}
        except (TypeError, ValueError) as error:
            raise ModelError(f"level_codes garbles {error}") from error
        if not self.large.size or sorted(codes) != [float(pad) for pad in self.large[:, 0]] or \
                not all(0 <= code < 64 for code in codes.values()):
            raise ModelError("level_codes needs a code in 0..63 for each large_signal row")
        bits = prbs.prbs7(127)
        symbols = 2.0 * np.tile(bits, 3) - 1.0
        rows = []
        for pad, measured_db in self.large:
            code = codes[pad]
            launch = pad / self.pad_lf
            cursors = self.code_cursors[code] * (launch / self.pulse_launch)
            linear = np.convolve(symbols, cursors)[self.main:self.main + symbols.size]
            expanded = linear + self.expanded_mv(symbols, launch, code, expansion)

            # one settled period, less its mean
            linear, expanded = linear[-bits.size:], expanded[-bits.size:]
            own_db = 20 * np.log10(np.std(expanded) / np.std(linear))
            rows.append([pad, measured_db - own_db])
        return np.array(rows)

    def shortfall_db(self, launch_mvppd):
        """Mean-power gain at this launch's pad level that the expansion's branches miss."""
        if self.expansion is None or self.expansion["shortfall"] is None:
            return 0.0
        rows = self.expansion["shortfall"]
        pad = np.log(launch_mvppd * self.pad_lf)
        return float(np.interp(pad, np.log(rows[:, 0]), rows[:, 1]))

    def fit_weights(self, code, expansion):
        """Share of each fit at this code, linear in the law's gain between neighbouring fits.

        Below the lowest fit's code and above the highest one's, that fit
        is held.
        """
        codes = [fit["code"] for fit in expansion["fits"]]
        weights = np.zeros(len(codes))
        if code <= codes[0]:
            weights[0] = 1.0
        elif code >= codes[-1]:
            weights[-1] = 1.0
        else:
            upper = int(np.searchsorted(codes, code))
            gain = 10 ** (self.gain_db[[codes[upper - 1], int(code), codes[upper]]] / 20)
            share = (gain[1] - gain[0]) / (gain[2] - gain[0])
            weights[upper - 1], weights[upper] = 1.0 - share, share
        return weights

    def expanded_mv(self, symbols, launch_mvppd, code, expansion=None):
        """The expansion's part of each sample, in mV at the summer ahead of its limit.

        `expansion` defaults to the model's own.
        """
        expansion = self.expansion if expansion is None else expansion
        symbols = np.asarray(symbols, dtype=float)
        total = np.zeros(symbols.size)
        if expansion is None:
            return total
        for fit, weight in zip(expansion["fits"], self.fit_weights(code, expansion)):
            if weight:
                total += weight * self.fit_mv(fit, symbols, launch_mvppd)
        return total

    def fit_mv(self, fit, symbols, launch_mvppd):
        # Convolve by FFT, because a product of matrices this size starts BLAS threads.
        # numpy's FFT serves, since scipy.signal takes seconds to import in each logic case.
        pads = fit["pads"]
        size = symbols.size + pads.shape[0] - 1
        length = 1 << max(size - 1, 1).bit_length()
        level = np.fft.irfft(np.fft.rfft(symbols, length)[:, None]
                             * np.fft.rfft(pads, length, axis=0), length, axis=0)[:size]
        level = level[self.main:self.main + symbols.size] * launch_mvppd
        total = np.zeros(symbols.size)
        power, reached = np.ones_like(level), 0
        for order, kernel in sorted(fit["kernels"].items()):
            # powers by products, because a float power is slow
            while reached < order:
                power, reached = power * level, reached + 1
            total += np.sum(power * kernel, axis=1)
        return total

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                return cls(json.load(handle))
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"cannot read lane model {path}: {error}") from error

    # AGC

    def large_signal_db(self, launch_mvppd):
        """Gain above the small-signal law at this launch's pad level, held beyond the table."""
        if not self.large.size:
            return 0.0
        pad = np.log(launch_mvppd * self.pad_lf)
        return float(np.interp(pad, np.log(self.large[:, 0]), self.large[:, 1]))

    def need_db(self, launch_mvppd):
        """Small-signal gain that brings vga2's output to the detector's target."""
        if launch_mvppd <= 0:
            raise ModelError("launch must be positive")
        pad = launch_mvppd * self.pad_lf
        return 20 * np.log10(self.target_mvppd / pad) - self.large_signal_db(launch_mvppd)

    def code_error(self, code, launch_mvppd):
        """Codes above the balance point, from the gain law."""
        return (self.gain_db[int(code)] - self.need_db(launch_mvppd)) / self.mean_step_db

    def balance_code(self, launch_mvppd):
        """Fractional code whose gain meets the need, clamped to the law's ends."""
        need = self.need_db(launch_mvppd)
        return float(np.interp(need, self.gain_db, np.arange(64)))

    def p_too_large(self, code, launch_mvppd):
        """Chance that the detector says "too large" at this code.

        The table of the launch nearest in dB is used; beyond its ends the
        decision is certain.
        """
        launches = np.array([entry[0] for entry in self.decision])
        nearest = int(np.argmin(np.abs(np.log(launches / launch_mvppd))))
        _, error, chance = self.decision[nearest]
        offset = self.code_error(code, launch_mvppd)
        if offset < error[0]:
            return 0.0
        if offset > error[-1]:
            return 1.0
        return float(np.interp(offset, error, chance))

    # Summer

    def cursors_mv(self, code, launch_mvppd):
        """Cursors at the summer for this code and launch; index `main` is h0.

        With pulse_codes each code has its own measured shape, because the
        VGAs' bandwidth moves with the code; otherwise the one pulse is
        scaled by the gain law. With the expansion the branches carry the
        large-signal gain, and the cursors take only the mean-power gain that
        the branches miss at this launch.
        """
        if self.expansion is not None:
            return self.code_cursors[int(code)] * (launch_mvppd / self.pulse_launch) * \
                10 ** (self.shortfall_db(launch_mvppd) / 20)
        if self.code_cursors is not None:
            scale_db = self.excess_db(launch_mvppd)
            shape = self.code_cursors[int(code)]
        else:
            scale_db = (self.gain_db[int(code)] + self.large_signal_db(launch_mvppd)
                        - self.gain_db[self.pulse_code] - self.large_signal_db(self.pulse_launch))
            shape = self.cursors
        return shape * (launch_mvppd / self.pulse_launch) * 10 ** (scale_db / 20)

    def excess_db(self, launch_mvppd):
        """Large-signal gain at this launch over that of the small-signal pulses' launch."""
        if self.expansion is not None:
            return 0.0
        return self.large_signal_db(launch_mvppd) - self.large_signal_db(self.pulse_launch)

    def summer(self, linear_mv):
        """Summer output for the linear sum of the cursors, through the limit when there is one."""
        if self.limit_mv is None:
            return np.asarray(linear_mv, dtype=float)
        return limited(linear_mv, self.limit_mv, self.limit_sharpness)

    def tap_mv(self, tap_code):
        return tap_weight_mv(tap_code, self.tap_lsb_mv)

    def level_mv(self, level_code):
        return self.level_zero_mv + int(level_code) * self.level_lsb_mv

    def pattern_eye_mv(self, bits, code, launch_mvppd, tap_code):
        """Noise-free opening of a repeating pattern at the model's sampling instant."""
        bits = np.asarray(bits)
        samples = self.summer_samples(np.tile(bits, 3), code, launch_mvppd, tap_code)[-bits.size:]
        return float(samples[bits == 1].min() - samples[bits == 0].max())

    def summer_samples(self, bits, code, launch_mvppd, tap_code, rng=None):
        """Summer output at each bit's sampling instant, in mV, with the DFE tap applied.

        bits holds 0/1 in time order. A sample needs `main` bits before it
        for the pre-cursors' history, so the first samples see zeros there.
        The tap pairs drain into the summer's loads beside the main pair, so
        the tap adds after the main pair's limit.
        """
        symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
        cursors = self.cursors_mv(code, launch_mvppd)
        # ISI: sample n sees symbol n - k through cursor main + k
        linear = np.convolve(symbols, cursors)[self.main:self.main + symbols.size]
        linear = linear + self.expanded_mv(symbols, launch_mvppd, code)
        previous = np.concatenate([[0.0], symbols[:-1]])
        samples = self.summer(linear) - self.tap_mv(tap_code) * previous
        if rng is not None and self.noise_mv > 0:
            samples = samples + rng.normal(0.0, self.noise_mv, samples.size)
        return samples

