"""Cursors at the summer from a transistor run of one lone bit, and the tap code for h1."""

import numpy as np

from sunward_rx import pulse


class LoneBitError(Exception):
    pass


def lone_bit_cursors(path, bit_start, ui, baseline=500e-12):
    """Cursors at the summer from a transistor run of one lone bit.

    The run holds the source at zero difference, then sends a single bit
    whose source steps by twice the launch at `bit_start`.  Half the
    summer's change from its settled level before the bit is the response
    to a +-launch symbol.  The settled level is the mean over the
    `baseline` before the bit leaves the transmitter.
    """
    try:
        data = pulse.read_columns(path)
    except ValueError as error:
        raise LoneBitError(str(error)) from error
    if data.shape[1] != 2 or data.shape[0] < 100:
        raise LoneBitError(f"{path}: expected columns of time and summer output")
    time, wave = data[:, 0], data[:, 1]
    before = (time > bit_start - baseline) & (time <= bit_start)
    if np.count_nonzero(before) < 10:
        raise LoneBitError(f"{path}: no settled level before the bit")
    response = (wave - wave[before].mean()) / 2
    try:
        found = pulse.cursors(time, response, ui=ui, launch=bit_start)
    except ValueError as error:
        raise LoneBitError(f"{path}: {error}") from error
    return {"flight": found["peak_ps"] * 1e-12, "h0": found["h0"], "h1": found["h1"],
            "h2": found["h2"], "hm1": found["hm1"]}


def tap_code(h1_mv, lsb_mv):
    """Sign-and-magnitude tap code; bit 5 set for a negative post-cursor."""
    if lsb_mv <= 0:
        raise LoneBitError("the tap step must be positive")
    magnitude = min(31, int(round(abs(h1_mv) / lsb_mv)))
    return magnitude | (32 if h1_mv < 0 and magnitude else 0)
