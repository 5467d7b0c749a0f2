# VGA expansion fit tests

import numpy as np
import pytest

from rxmeasure import expansion
from rxmeasure.measure import MeasureError

STEP = expansion.STEP


def test_fit_finds_known_kernels():
    print("vga2 as a filtered level plus a filtered cube comes back kernel by kernel")
    rng = np.random.default_rng(3)
    time = np.arange(0, 12e-9, 1e-12)
    pads = np.convolve(rng.uniform(-0.3, 0.3, time.size // 80 + 1).repeat(80)[:time.size],
                       np.ones(30) / 30, mode="same")
    grid = np.arange(0, 12e-9, STEP)
    level = np.interp(grid, time, pads)
    linear = np.zeros(expansion.VGA_TAPS)
    linear[:3] = [0.2, 0.5, 0.3]
    cubic = np.zeros(expansion.VGA_TAPS)
    cubic[1] = 2.0
    vga = np.convolve(level, linear)[:grid.size] + np.convolve(level ** 3, cubic)[:grid.size]
    found_linear, kernels, residual = expansion.fit_vga(grid, level, vga, 1e-9, 11e-9)
    assert residual < 1e-6
    assert np.allclose(found_linear[:4], [0.2, 0.5, 0.3, 0.0], atol=1e-4)
    assert kernels[3][1] == pytest.approx(2.0, abs=1e-3)
    assert np.allclose(kernels[5], 0.0, atol=1e-2)


def test_through_a_flat_response_keeps_the_kernel():
    kernel = np.zeros(10)
    kernel[2] = 1.0
    carried = expansion.through(kernel, lambda freq: np.full(freq.shape, 0.5), taps=20, lead=4)
    assert carried[4 + 2] == pytest.approx(0.5)
    assert carried.sum() == pytest.approx(0.5)


def test_short_window_fails():
    with pytest.raises(MeasureError):
        expansion.fit_vga(np.linspace(0, 1e-9, 10), np.zeros(10), np.zeros(10), 0.0, 1e-9)
