"""Lane plant for the logic bench: data, error samples and detector decisions from the model."""

import numpy as np

from sunward_rx.lanemodel import tap_weight_mv
from sunward_rx.prbs import prbs7

CHUNK_BITS = 64
PERIOD = 127


class LanePlant:
    """The analog lane as the logic sees it, one byte at a time.

    The transmitter starts quiet, with both pads at vcm, and sends PRBS7 once
    it is turned on, as if it had always run. Each chunk of bits is passed
    through the model's summer with the codes read when the chunk starts.
    Bits at even positions are the even phase. Each phase's summer output
    carries its own offset plus its trim code times the trim step, because a
    positive trim code raises the summer's output. While quiet, a sample is
    that residual, plus noise of quiet_noise_mv rms, less the DFE tap's
    weight times the other phase's last decision. The data slicer decides
    at zero, the error slicer at the level of the elev code, and the err that
    goes out with byte n is the error decision on the first bit of byte n + 1.
    """

    def __init__(self, model, launch_mvppd, seed, stuck=None, trim_step_mv=None,
                 offsets_mv=(0.0, 0.0), transmitting=False):
        if launch_mvppd <= 0:
            raise ValueError("launch must be positive")
        if trim_step_mv is None or not np.isfinite(trim_step_mv) or trim_step_mv <= 0:
            raise ValueError(f"the trim step must be a positive number of mV, not {trim_step_mv}")
        self.model = model
        self.launch = float(launch_mvppd)
        self.stuck = stuck
        self.trim_step = float(trim_step_mv)
        self.offsets = np.array(offsets_mv, dtype=float).reshape(2)
        self.transmitting = bool(transmitting)
        self.quiet_noise_mv = model.noise_mv
        self.noise = np.random.default_rng([seed, 0])
        self.detector = np.random.default_rng([seed, 1])
        self.pattern = prbs7(PERIOD)
        self.lookahead = model.main
        self.last_decision = 0
        self.sent = 0
        self.start = 0
        self.data = np.zeros(0, dtype=np.int8)
        self.errors = np.zeros(0, dtype=np.int8)
        self.samples = np.zeros(0)

    def bits(self, first, count):
        return self.pattern[np.arange(first, first + count) % PERIOD]

    def residuals(self, first, count, trim_even, trim_odd):
        """Offset left on each sample by its phase's trim."""
        left = self.offsets + self.trim_step * np.array(
            [tap_weight_mv(trim_even, 1.0), tap_weight_mv(trim_odd, 1.0)])
        return left[(first + np.arange(count)) % 2]

    def quiet_samples(self, residuals, tap):
        """Samples of a quiet input, each fed back through the tap to the next."""
        noise = np.zeros(residuals.size)
        if self.quiet_noise_mv > 0:
            noise = self.noise.normal(0.0, self.quiet_noise_mv, residuals.size)
        weight = self.model.tap_mv(tap)
        samples = np.empty(residuals.size)
        last = self.last_decision
        for index, base in enumerate(residuals + noise):
            samples[index] = base - weight * (2 * last - 1)
            last = int(samples[index] > 0)
        return samples

    def extend(self, agc, tap, elev, trim_even=0, trim_odd=0):
        """Add one chunk of summer samples with these codes."""
        first = self.start + self.data.size
        residuals = self.residuals(first, CHUNK_BITS, trim_even, trim_odd)
        if self.transmitting:
            history = self.model.cursors_mv(agc, self.launch).size
            bits = self.bits(first - history, history + CHUNK_BITS + self.lookahead)
            samples = self.model.summer_samples(bits, agc, self.launch, tap, self.noise)
            samples = samples[history:history + CHUNK_BITS] + residuals
        else:
            samples = self.quiet_samples(residuals, tap)
        self.last_decision = int(samples[-1] > 0)
        self.samples = np.concatenate([self.samples, samples])
        self.data = np.concatenate([self.data, (samples > 0).astype(np.int8)])
        self.errors = np.concatenate(
            [self.errors, (samples > self.model.level_mv(elev)).astype(np.int8)])

    def next_byte(self, read_codes):
        """The next byte and its err; read_codes() gives the lane's codes when a chunk is due.

        The codes are (agc, tap, elev) or (agc, tap, elev, trim_even, trim_odd).
        """
        first = 8 * self.sent - self.start
        while first + 9 > self.data.size:
            self.extend(*read_codes())
        if first >= 2 * CHUNK_BITS:
            drop = CHUNK_BITS
            self.start += drop
            self.data = self.data[drop:]
            self.errors = self.errors[drop:]
            self.samples = self.samples[drop:]
            first -= drop
        bits = self.data[first:first + 8]
        if self.stuck is not None:
            bits = np.full(8, self.stuck, dtype=np.int8)
        self.sent += 1
        byte = int(np.dot(bits, 1 << np.arange(8)))
        return byte, int(self.errors[first + 8])

    def decide(self, code):
        """The comparator's answer at a strobe: 1 when the signal is too large, never while quiet."""
        if not self.transmitting:
            return 0
        return int(self.detector.random() < self.model.p_too_large(code, self.launch))
