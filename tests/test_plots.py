# Datasheet plot and run-folder reader tests

import contextlib
import io
import json
import pathlib

import numpy as np
import pytest

from rxmeasure import plots
from sunward_rx import channel, eye
from rxmeasure.plots import PlotError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TRACE = CASES / "train_trace_example.csv"
SUMMARY = CASES / "train_summary_example.json"
MODEL = CASES / "lane_model_tt.json"
UI = 80e-12


def write(path, text):
    path.write_text(text)
    return path


def png(path):
    return path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# Printed figures

def test_run_figures_reads_the_bench_lines(tmp_path):
    log = write(tmp_path / "command.log",
                "bench: model\nspice: model_noise (tt)\ntiming_margin_ui = 0.232763\n"
                "stat_eye_height_mv = 111.615\nsomething else = 3\n")
    figures = plots.run_figures(log)
    assert figures == {"timing_margin_ui": 0.232763, "stat_eye_height_mv": 111.615}
    assert plots.need(figures, "timing_margin_ui", log) == 0.232763
    with pytest.raises(PlotError):
        plots.need(figures, "stat_left_ui", log)


def test_run_figures_refuses_a_missing_empty_or_garbled_log(tmp_path):
    with pytest.raises(PlotError):
        plots.run_figures(tmp_path / "absent.log")
    with pytest.raises(PlotError):
        plots.run_figures(write(tmp_path / "empty.log", "bench: model\n"))
    with pytest.raises(PlotError):
        plots.run_figures(write(tmp_path / "bad.log", "timing_margin_ui = 0.2x\n"))


def test_signed_tap_reads_sign_and_magnitude():
    assert plots.signed_tap(5) == 5
    assert plots.signed_tap(37) == -5
    assert plots.signed_tap(32) == 0
    with pytest.raises(PlotError):
        plots.signed_tap(64)


# Training trace

def test_trace_reads_codes_and_states():
    trace = plots.read_trace(TRACE)
    assert trace["time_us"][0] == pytest.approx(0.00256)
    assert trace["time_us"][-1] == pytest.approx(1.46688)
    assert list(trace["agc"][:4]) == [32, 33, 34, 33]
    assert trace["tap"][-1] == -3
    assert trace["elev"][-1] == 18
    assert trace["state"][0] == "AGC" and trace["state"][-1] == "DONE"


@pytest.mark.parametrize("text", [
    "",
    "time,agc,tap,elev,state\n0.1,32,0,16,AGC\n",
    "time_us,agc,tap,elev,state\n",
    "time_us,agc,tap,elev,state\n0.1,32,0,16,HOLD\n",
    "time_us,agc,tap,elev,state\n0.1,32,0,16\n",
    "time_us,agc,tap,elev,state\n0.1,3x,0,16,AGC\n",
    "time_us,agc,tap,elev,state\n0.2,32,0,16,AGC\n0.1,33,0,16,AGC\n",
    "time_us,agc,tap,elev,state\n0.1,64,0,16,AGC\n",
    "time_us,agc,tap,elev,state\n0.1,32,-32,16,TAP\n",
    "time_us,agc,tap,elev,state\n0.1,32,0,32,TAP\n",
])
def test_trace_refuses_a_garbled_file(tmp_path, text):
    with pytest.raises(PlotError):
        plots.read_trace(write(tmp_path / "trace.csv", text))


def test_trace_refuses_a_missing_file(tmp_path):
    with pytest.raises(PlotError):
        plots.read_trace(tmp_path / "absent.csv")


def test_trace_must_end_on_the_reported_codes(tmp_path):
    trace = plots.read_trace(TRACE)
    assert plots.check_trace(trace, SUMMARY)["agc_code"] == 34
    summary = json.loads(SUMMARY.read_text())

    # a tap of the other sign, a level one off, an outcome that differs
    for key, value in (("tap_code", 3), ("elev_code", 17), ("train_state", 0)):
        changed = dict(summary, **{key: value})
        with pytest.raises(PlotError):
            plots.check_trace(trace, write(tmp_path / "train.json", json.dumps(changed)))
    missing = {key: value for key, value in summary.items() if key != "agc_code"}
    with pytest.raises(PlotError):
        plots.check_trace(trace, write(tmp_path / "train.json", json.dumps(missing)))
    with pytest.raises(PlotError):
        plots.check_trace(trace, tmp_path / "absent.json")


def test_training_plot_writes_a_png(tmp_path):
    out = tmp_path / "training.png"
    assert plots.main(["training", str(out), f"tt={TRACE},{SUMMARY}",
                       "--run", "test run"]) == 0
    assert png(out)
    assert plots.main(["training", str(out), f"tt={TRACE}", "--run", "test run"]) == 1


# Bathtub

@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """What the blocks bench prints for the committed tt model, as its command.log."""
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        assert eye.main(["stat", "--model", str(MODEL)]) == 0
    path = tmp_path_factory.mktemp("blocks") / "command.log"
    path.write_text("bench: model\n" + text.getvalue())
    return path


def test_bathtub_agrees_with_the_printed_row(printed):
    figures = plots.run_figures(printed)
    result = plots.bathtub(MODEL, printed)
    print(f"margin {result['margin_ui']:.4f} UI, left {result['left_ui']:.4f} UI")
    assert result["margin_ui"] == pytest.approx(figures["timing_margin_ui"], abs=1e-6)
    assert 0.1 < result["margin_ui"] < 0.4
    assert result["left_ui"] < 0 < result["right_ui"]

    # the walls sit where the bathtub crosses 1e-12
    phases, ber = result["phases_ui"], result["ber"]
    inside = (phases > result["left_ui"] + 0.02) & (phases < result["right_ui"] - 0.02)
    assert np.all(ber[inside] < eye.TARGET_BER)
    assert np.interp(result["right_ui"] + 0.03, phases, ber) > eye.TARGET_BER
    assert np.interp(result["left_ui"] - 0.03, phases, ber) > eye.TARGET_BER


def test_bathtub_refuses_a_run_that_printed_otherwise(printed, tmp_path):
    text = printed.read_text()
    figures = plots.run_figures(printed)
    doubled = "\n".join(f"timing_margin_ui = {2 * figures['timing_margin_ui']:.6g}"
                        if line.startswith("timing_margin_ui") else line
                        for line in text.splitlines())
    with pytest.raises(PlotError):
        plots.bathtub(MODEL, write(tmp_path / "doubled.log", doubled))
    dropped = "\n".join(line for line in text.splitlines()
                        if not line.startswith("timing_margin_ui"))
    with pytest.raises(PlotError):
        plots.bathtub(MODEL, write(tmp_path / "dropped.log", dropped))


def test_bathtub_refuses_a_garbled_model(printed, tmp_path):
    data = json.loads(MODEL.read_text())
    del data["noise_mv_rms"]
    assert plots.main(["bathtub", str(tmp_path / "bathtub.png"),
                       f"tt={write(tmp_path / 'model.json', json.dumps(data))},{printed}",
                       "--run", "test run"]) == 1
    assert not (tmp_path / "bathtub.png").exists()


# Transistor eyes

def eye_run(tmp_path, count=8, height=0.1):
    """A clean eye of alternating bits, clocks rising in the middle of each bit."""
    step = UI / 40
    time = np.arange(0, (count + 24) * UI, step)
    bit = np.floor(time / UI).astype(int)
    symbol = np.where(bit % 2 == 0, 1.0, -1.0)
    clock = 0.7 * (np.sin(2 * np.pi * (time / (2 * UI)) - np.pi / 2) > 0)
    columns = {"time": time, "v(xlane.ck0)": clock, "v(xlane.ck180)": 0.7 - clock,
               "v(xlane.sumep)": 0.5 + height / 2 * symbol,
               "v(xlane.sumen)": 0.5 - height / 2 * symbol,
               "v(xlane.sumop)": 0.5 - height / 2 * symbol,
               "v(xlane.sumon)": 0.5 + height / 2 * symbol}
    table = tmp_path / "waves.txt"
    np.savetxt(table, np.column_stack(list(columns.values())),
               header=" ".join(columns), comments=" ")
    meta = {"ui": UI, "vdd": 0.7, "start": 0.0, "first": 4, "count": count,
            "flight": 4 * UI, "launch": 0.1}
    return table, write(tmp_path / "meta.json", json.dumps(meta)), meta


def test_eye_plot_writes_a_png(tmp_path):
    table, meta_path, _ = eye_run(tmp_path)
    out = tmp_path / "eye.png"
    assert plots.main(["eye", str(out), str(table), str(meta_path), "--corner", "tt",
                       "--run", "test run"]) == 0
    assert png(out)


def test_eye_plot_refuses_missing_or_short_inputs(tmp_path):
    table, meta_path, meta = eye_run(tmp_path)
    out = str(tmp_path / "eye.png")
    for key in ("count", "flight"):
        broken = {name: value for name, value in meta.items() if name != key}
        path = write(tmp_path / "broken.json", json.dumps(broken))
        assert plots.main(["eye", out, str(table), str(path), "--corner", "tt",
                           "--run", "test run"]) == 1
    longer = write(tmp_path / "longer.json", json.dumps(dict(meta, count=400)))
    with pytest.raises(PlotError):
        plots.eye_plot(table, longer, out, "tt", "test run")
    assert plots.main(["eye", out, str(tmp_path / "absent.txt"), str(meta_path),
                       "--corner", "tt", "--run", "test run"]) == 1
    assert not pathlib.Path(out).exists()


# Gain law and channel

def test_gain_table_needs_every_code(tmp_path):
    rows = np.column_stack([np.arange(64), np.linspace(-10, 11, 64)])
    good = tmp_path / "good.txt"
    np.savetxt(good, rows)
    assert plots.read_gain_table(good)[63, 1] == pytest.approx(11)
    short = tmp_path / "short.txt"
    np.savetxt(short, rows[:63])
    with pytest.raises(PlotError):
        plots.read_gain_table(short)
    with pytest.raises(PlotError):
        plots.read_gain_table(write(tmp_path / "bad.txt", "0 -10\n1 x\n"))
    out = tmp_path / "gain.png"
    assert plots.main(["gain", str(out), f"tt={good}", "--run", "test run"]) == 0
    assert png(out)


def test_channel_plot_needs_the_run_to_agree_with_the_model(tmp_path):
    loss = channel.loss_db(channel.NYQUIST)
    out = tmp_path / "channel.png"
    agreeing = write(tmp_path / "agree.log", f"channel_loss_db = {loss:.4f}\n")
    assert plots.main(["channel", str(out), str(agreeing), "--run", "test run"]) == 0
    assert png(out)
    other = write(tmp_path / "other.log", f"channel_loss_db = {loss + 0.5:.4f}\n")
    with pytest.raises(PlotError):
        plots.channel_plot(tmp_path / "other.png", other, "test run")
    with pytest.raises(PlotError):
        plots.channel_plot(tmp_path / "other.png", write(tmp_path / "none.log", "a = 1\n"),
                           "test run")
