import json

import numpy as np
import pytest

from rxmeasure import measure
from rxmeasure.measure import MeasureError


UI = 80e-12


def test_prbs7_period_and_ones():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    # no shorter period
    for period in range(1, 127):
        if 127 % period == 0:
            assert not np.array_equal(bits[:127 - period], bits[period:127])


def test_prbs7_rule():
    bits = measure.prbs7(200)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 200))


def test_prbs7_rejects_dead_state():
    with pytest.raises(MeasureError):
        measure.prbs7(10, state=0)


def test_nrz_edges_land_on_bit_boundaries():
    points = measure.nrz_pwl([0, 1, 1, 0], UI, 20e-12, -1.0, 1.0, start=1e-9)
    assert points[0] == (0.0, -1.0)
    assert (1e-9 + UI, -1.0) in points
    assert (1e-9 + UI + 20e-12, 1.0) in points
    assert (1e-9 + 3 * UI + 20e-12, -1.0) in points


def test_nrz_rests_until_the_first_bit():
    points = measure.nrz_pwl([1, 0], UI, 20e-12, -1.0, 1.0, start=1e-9, rest=0.0)
    assert points[:3] == [(0.0, 0.0), (1e-9, 0.0), (1e-9 + 20e-12, 1.0)]
    assert (1e-9 + UI + 20e-12, -1.0) in points


def test_crossings_direction():
    time = np.linspace(0, 4, 401)
    wave = np.sin(np.pi * time + 0.1)
    up = measure.crossings(time, wave, 0.0, rising=True)
    down = measure.crossings(time, wave, 0.0, rising=False)
    shift = 0.1 / np.pi
    assert np.allclose(up, [2.0 - shift, 4.0 - shift], atol=1e-3)
    assert np.allclose(down, [1.0 - shift, 3.0 - shift], atol=1e-3)


def serial_to_words(bits):
    return np.asarray(bits).reshape(-1, 8)


def test_align_finds_latency_and_counts_errors():
    sent = measure.prbs7(400)
    received = np.concatenate([np.zeros(37, dtype=np.int8), sent])[:360]
    result = measure.align(received, sent, 16, 254, 120)
    assert result["bit_errors"] == 0
    assert result["shift"] == -37
    flipped = received.copy()
    flipped[37 + 100] ^= 1
    flipped[37 + 200] ^= 1
    result = measure.align(flipped, sent, 16, 254, 120)
    assert result["bit_errors"] == 2


def test_align_inverted_stream_is_all_errors():
    sent = measure.prbs7(400)
    received = 1 - np.concatenate([np.zeros(20, dtype=np.int8), sent])[:360]
    result = measure.align(received, sent, 16, 254, 120)
    assert result["bit_errors"] > 100


def test_align_too_short():
    sent = measure.prbs7(400)
    with pytest.raises(MeasureError):
        measure.align(sent[:100], sent, 16, 254, 120)


def test_align_stuck_stream_is_ambiguous():
    sent = measure.prbs7(400)
    with pytest.raises(MeasureError):
        measure.align(np.zeros(360, dtype=np.int8), sent, 16, 254, 120)


def test_serialise_keeps_earliest_first():
    words = np.array([[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 1]])
    assert measure.serialise(words).tolist() == [1] + [0] * 14 + [1]


def square_eye(height, width_ui, samples=64, step=1e-12):
    """NRZ with ideal trapezoid edges; each bit's levels are +-height/2."""
    bits = measure.prbs7(samples)
    time = np.arange(0, samples * UI, step)
    index = np.minimum((time / UI).astype(int), samples - 1)
    levels = np.where(bits[index] == 1, height / 2, -height / 2)
    # edges: linear over (1 - width) of a UI centred on each boundary
    ramp = (1 - width_ui) * UI
    wave = levels.copy()
    for n in range(1, samples):
        if bits[n] != bits[n - 1]:
            edge = n * UI
            inside = (time > edge - ramp / 2) & (time < edge + ramp / 2)
            start = height / 2 if bits[n - 1] else -height / 2
            wave[inside] = start + (-start - start) * (time[inside] - edge + ramp / 2) / ramp
    centres = (np.arange(samples) + 0.5) * UI
    return time, wave, centres, bits


def test_eye_of_known_trapezoid():
    time, wave, centres, bits = square_eye(0.08, 0.5)
    result = measure.eye(time, wave, centres[2:-2], bits[2:-2], UI)
    assert result["height"] == pytest.approx(0.08, rel=0.02)
    # zero crossings sit at the boundaries, so the positive opening spans a full UI
    assert result["width_ui"] == pytest.approx(1.0, abs=0.05)
    time, wave, centres, bits = square_eye(0.04, 0.5)
    assert measure.eye(time, wave, centres[2:-2], bits[2:-2], UI)["height"] == pytest.approx(
        0.04, rel=0.02)


def test_eye_sign_swap_closes():
    time, wave, centres, bits = square_eye(0.08, 0.5)
    result = measure.eye(time, -wave, centres[2:-2], bits[2:-2], UI)
    assert result["height"] < 0
    assert result["width_ui"] == 0.0


def test_eye_worst_sample_decides_either_order():
    time, wave, centres, bits = square_eye(0.08, 0.5)
    ones = np.nonzero(bits[2:-2] == 1)[0] + 2
    for victim in (ones[0], ones[-1]):
        bent = wave.copy()
        near = np.abs(time - centres[victim]) < UI / 2
        bent[near] -= 0.03
        result = measure.eye(time, bent, centres[2:-2], bits[2:-2], UI)
        assert result["height"] == pytest.approx(0.05, rel=0.05)


def test_eye_needs_both_values():
    time, wave, centres, bits = square_eye(0.08, 0.5)
    with pytest.raises(MeasureError):
        measure.eye(time, wave, centres[:3], np.ones(3), UI)
    with pytest.raises(MeasureError):
        measure.eye(time, wave, centres[:3], bits[:4], UI)


def test_launch_swing_of_known_levels():
    bits = measure.prbs7(127)
    time = np.arange(0, 128 * UI, 1e-12)
    index = np.minimum((time / UI).astype(int), 126)
    wave = np.where(bits[index] == 1, 0.05, -0.05)
    assert measure.launch_swing(time, wave, bits, UI, 0.0) == pytest.approx(0.1, rel=1e-3)
    assert measure.launch_swing(time, 2 * wave, bits, UI, 0.0) == pytest.approx(0.2, rel=1e-3)
    assert measure.launch_swing(time, -wave, bits, UI, 0.0) == pytest.approx(-0.1, rel=1e-3)


def test_launch_swing_reads_only_its_window():
    bits = measure.prbs7(127)
    time = np.arange(0, 100 * UI, 1e-12)
    index = np.minimum((time / UI).astype(int), 126)
    wave = np.where(bits[index] == 1, 0.05, -0.05)
    # bits past the waveform's end are refused, not read as its last value
    with pytest.raises(MeasureError):
        measure.launch_swing(time, wave, bits, UI, 0.0)
    assert measure.launch_swing(time, wave, bits, UI, 0.0, first=10, count=80) == pytest.approx(
        0.1, rel=1e-3)


def test_launch_swing_needs_long_runs():
    bits = np.array([0, 1] * 20)
    time = np.arange(0, 40 * UI, 1e-12)
    with pytest.raises(MeasureError):
        measure.launch_swing(time, np.zeros_like(time), bits, UI, 0.0)


def test_energy_of_constant_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, 20e-3)
    # 0.7 V x 20 mA / 12.5 Gb/s = 1.12 pJ
    assert measure.energy_pj_per_bit(time, current, 0.7, 1e-9, 9e-9, 12.5e9) == pytest.approx(
        1.12, rel=1e-6)
    assert measure.energy_pj_per_bit(time, 2 * current, 0.7, 1e-9, 9e-9, 12.5e9) == pytest.approx(
        2.24, rel=1e-6)


def test_energy_rejects_sign_and_empty_window():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        measure.energy_pj_per_bit(time, np.full_like(time, -1e-3), 0.7, 1e-9, 9e-9, 12.5e9)
    with pytest.raises(MeasureError):
        measure.energy_pj_per_bit(time, np.full_like(time, 1e-3), 0.7, 5e-9, 5e-9, 12.5e9)


def test_read_table(tmp_path):
    good = tmp_path / "waves.txt"
    good.write_text("time v(xlane.ck0) i(vsupply)\n0 0 -1e-3\n1e-12 0.7 -2e-3\n")
    table = measure.read_table(good)
    assert set(table) == {"time", "v(ck0)", "i(vsupply)"}
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(d0)\n0 0\n1e-12\n")
    with pytest.raises(MeasureError):
        measure.read_table(garbled)
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "missing.txt")
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("time v(d0)\n1e-12 0\n0 0\n")
    with pytest.raises(MeasureError):
        measure.read_table(backwards)


def test_words_refuse_undecided_levels():
    time = np.linspace(0, 2e-9, 2001)
    clock = np.where((time // 320e-12) % 2 == 0, 0.7, 0.0)
    outputs = [np.full_like(time, 0.7)] * 7 + [np.full_like(time, 0.35)]
    with pytest.raises(MeasureError):
        measure.words_from_outputs(time, clock, outputs, 0.7)
    outputs[-1] = np.zeros_like(time)
    edges, words = measure.words_from_outputs(time, clock, outputs, 0.7)
    assert words.shape == (edges.size, 8)
    assert words[0].tolist() == [1] * 7 + [0]


def test_transmitter_levels(tmp_path):
    path = tmp_path / "tx.sp"
    measure.write_transmitter(path, [0, 0, 0, 1, 1, 1], UI, 20e-12, 0.1, 0.5, 1e-9)
    text = path.read_text()
    assert ".subckt tx outp outn" in text
    assert "+ 0.000000e+00 4.995000e-01" in text and "+ 0.000000e+00 5.005000e-01" in text
    assert "+ 1.020000e-09 4.500000e-01" in text
    assert "+ 1.020000e-09 5.500000e-01" in text


def test_cli_fails_on_missing_meta(tmp_path, capsys):
    table = tmp_path / "waves.txt"
    table.write_text("time v(d0)\n0 0\n1e-12 0\n")
    assert measure.main(["lane", str(table), str(tmp_path / "none.json")]) == 1
    meta = tmp_path / "meta.json"
    meta.write_text(json.dumps({"ui": UI}))
    assert measure.main(["lane", str(table), str(meta)]) == 1


def square(time, period, rise_at, high_for):
    phase = (time - rise_at) % period
    return np.where(phase < high_for, 0.7, 0.0)


def flop(time, clock_edges, source, delay):
    """Output of a flop that takes `source` at each edge and shows it `delay` later."""
    out = np.zeros_like(time)
    for edge in clock_edges:
        value = np.interp(edge, time, source)
        out[time >= edge + delay] = value
    return out


def pairing_case(flip=False, level=0.05, retimer=25e-12, capture_at=40e-12, slip=0.0):
    """Clocks and flops whose error samples pair with known even bits."""
    step = 1e-12
    time = np.arange(0, 20e-9, step)
    bits = measure.prbs7(260)
    ck0 = square(time, 160e-12, 10e-12, 80e-12)
    ck180 = square(time, 160e-12, 90e-12, 80e-12)
    ck1g5 = square(time, 640e-12, capture_at, 320e-12)
    # each bit's summer level holds for the UI centred on its sampling instant
    index = np.clip(np.floor((time - 10e-12 + UI / 2) / UI).astype(int), 0, bits.size - 1)
    level_of_bit = np.where(bits == 1, 0.1, -0.1)
    level_of_bit[::3] *= 0.3
    summer = level_of_bit[index]
    decided = np.where(np.interp(time - slip, time, summer) > level, 0.7, 0.0)
    if flip:
        decided = 0.7 - decided
    edges = {name: measure.crossings(time, wave, 0.35)
             for name, wave in (("ck0", ck0), ("ck180", ck180), ("ck1g5", ck1g5))}
    ee = flop(time, edges["ck0"], decided, 30e-12)
    eer = flop(time, edges["ck180"], ee, retimer)
    err = flop(time, edges["ck1g5"], eer, 20e-12)
    table = {"time": time, "v(ck0)": ck0, "v(ck180)": ck180, "v(ck1g5)": ck1g5,
             "v(ee)": ee, "v(eer)": eer, "v(err)": err,
             "v(sumep)": summer / 2, "v(sumen)": -summer / 2}
    meta = {"vdd": 0.7, "ui": UI, "start": 0.0, "flight": 10e-12, "aperture": 0.0,
            "first": 16, "count": 200, "error_level": level}
    words = measure.crossings(time, ck1g5, 0.35, rising=False)
    return table, meta, words


def test_error_pairing_known_case():
    table, meta, edges = pairing_case()
    result = measure.error_pairing(table["time"], table, meta, edges, shift=-24)
    assert result["err_mismatches"] == 0
    assert result["err_checked"] > 20
    # even bits only, so the position is even
    assert result["err_bit_position"] % 2 == 0
    moved = measure.error_pairing(table["time"], table, meta, edges, shift=-32)
    assert moved["err_bit_position"] == result["err_bit_position"]
    assert moved["err_lag_bytes"] == result["err_lag_bytes"] + 1


def test_error_figures_pair_only_a_changing_slicer():
    table, meta, edges = pairing_case()
    changing = measure.error_figures(table["time"], table, meta, edges, shift=-24)
    assert changing["err_slicer_changes"] > 40
    assert changing["err_mismatches"] == 0
    table, meta, edges = pairing_case(level=0.2)
    still = measure.error_figures(table["time"], table, meta, edges, shift=-24)
    assert still == {"err_slicer_changes": 0}


def test_error_pairing_catches_inverted_err():
    table, meta, edges = pairing_case(flip=True)
    result = measure.error_pairing(table["time"], table, meta, edges, shift=-24)
    assert result["err_mismatches"] == result["err_checked"]


def test_error_pairing_follows_a_late_retimer():
    # ck1g5 rises 100 ps after ck0, 10 ps after ck180; a 25 ps retimer has not
    # yet moved, so the capture holds the bit from one clock period earlier
    table, meta, words = pairing_case(capture_at=110e-12)
    early = measure.error_pairing(table["time"], table, meta, words, shift=-24)
    assert early["err_mismatches"] == 0
    table, meta, words = pairing_case(capture_at=110e-12, retimer=5e-12)
    late = measure.error_pairing(table["time"], table, meta, words, shift=-24)
    assert late["err_mismatches"] == 0
    assert (late["err_bit_position"] - early["err_bit_position"]) % 8 == 2


def test_error_pairing_is_not_absorbed_by_the_aperture():
    # err taken from the even bit one clock period away is a wrong pairing
    table, meta, words = pairing_case(slip=160e-12)
    result = measure.error_pairing(table["time"], table, meta, words, shift=-24)
    assert result["err_mismatches"] > result["err_checked"] // 5


def test_error_pairing_catches_wrong_level():
    table, meta, edges = pairing_case(level=0.05)
    meta["error_level"] = -0.05
    result = measure.error_pairing(table["time"], table, meta, edges, shift=-24)
    assert result["err_mismatches"] > 0


@pytest.mark.parametrize("model_mv, caught", [(15.0, False), (-15.0, False), (40.0, True)])
def test_error_pairing_takes_the_slicers_own_threshold(model_mv, caught):
    # the slicer decides at 27 mV and a third of the ones sit at 30 mV, so a
    # modelled level 15 mV off puts them clear on its wrong side
    table, meta, edges = pairing_case(level=0.027)
    meta["error_level"] = 0.027 + model_mv * 1e-3
    result = measure.error_pairing(table["time"], table, meta, edges, shift=-24)
    assert (result["err_mismatches"] > 0) == caught
    assert abs(result["err_level_shift_mv"]) <= 20.0
    if model_mv > 0 and not caught:
        assert result["err_level_shift_mv"] < 0
