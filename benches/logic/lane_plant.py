"""Lane plant for the logic bench: data, error samples and detector decisions from the model."""

import numpy as np

from sunward_rx.prbs import prbs7

CHUNK_BITS = 64
PERIOD = 127


class LanePlant:
    """The analog lane as the logic sees it, one byte at a time.

    Bits are PRBS7 as if the transmitter had always run. Each chunk of bits
    is passed through the model's summer with the codes read when the chunk
    starts. The data slicer decides at zero, the error slicer at the level
    of the elev code, and the err that goes out with byte n is the error
    decision on the first bit of byte n + 1.
    """

    def __init__(self, model, launch_mvppd, seed, stuck=None):
        if launch_mvppd <= 0:
            raise ValueError("launch must be positive")
        self.model = model
        self.launch = float(launch_mvppd)
        self.stuck = stuck
        self.noise = np.random.default_rng([seed, 0])
        self.detector = np.random.default_rng([seed, 1])
        self.pattern = prbs7(PERIOD)
        self.lookahead = model.main
        self.sent = 0
        self.start = 0
        self.data = np.zeros(0, dtype=np.int8)
        self.errors = np.zeros(0, dtype=np.int8)
        self.samples = np.zeros(0)

    def bits(self, first, count):
        return self.pattern[np.arange(first, first + count) % PERIOD]

    def extend(self, agc, tap, elev):
        """Add one chunk of summer samples with these codes."""
        first = self.start + self.data.size
        history = self.model.cursors_mv(agc, self.launch).size
        bits = self.bits(first - history, history + CHUNK_BITS + self.lookahead)
        samples = self.model.summer_samples(bits, agc, self.launch, tap, self.noise)
        samples = samples[history:history + CHUNK_BITS]
        self.samples = np.concatenate([self.samples, samples])
        self.data = np.concatenate([self.data, (samples > 0).astype(np.int8)])
        self.errors = np.concatenate(
            [self.errors, (samples > self.model.level_mv(elev)).astype(np.int8)])

    def next_byte(self, read_codes):
        """The next byte and its err; read_codes() gives (agc, tap, elev) when a chunk is due."""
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
        """The comparator's answer at a strobe: 1 when the signal is too large."""
        return int(self.detector.random() < self.model.p_too_large(code, self.launch))
