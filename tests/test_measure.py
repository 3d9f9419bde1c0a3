import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from breve_sizer import measure

ROOT = Path(__file__).resolve().parent.parent
BOUND = "none within the span"
PREDICTIONS = {
    "resistor": {"corners": {"tt": {"ra_ohm": 10e3}, "ss_hot": {"ra_ohm": 12e3}}},
    "input_path": {"corners": {
        "tt": {"range": {"below": 0.3, "below_device": "MO3", "above": 0.45, "above_device": BOUND},
               "clip_current": {"positive": 20e-6, "negative": 20e-6}},
        "ss_hot": {"range": {"below": 0.3, "below_device": "MO3", "above": 0.45, "above_device": BOUND},
                   "clip_current": {"positive": 16e-6, "negative": 15e-6}},
    }},
}
OFFSETS = np.arange(0, 0.6001, 0.005)
CURRENTS = np.arange(0, 40.5e-6, 0.5e-6)


# The figure, by hand: the worse side of |R / R_predicted - 1|

@pytest.mark.parametrize("r_pos, r_neg, error", [
    (11.6, 10.0, 16.0), (10.0, 11.6, 16.0),
    (8.4, 10.0, 16.0), (10.0, 8.4, 16.0),
    (11.4, 9.0, 14.0), (9.0, 11.4, 14.0),
    (10.0, 10.0, 0.0),
])
def test_resistance_error(r_pos, r_neg, error):
    assert measure.resistance_error(r_pos, r_neg, 10e3) == pytest.approx(error)


@pytest.mark.parametrize("r_pos, r_neg", [(11.51, 10.0), (10.0, 8.49)])
def test_just_past_the_limit(r_pos, r_neg):
    assert measure.resistance_error(r_pos, r_neg, 10e3) > 15


def test_negative_secant_refused():
    with pytest.raises(measure.MeasureError, match="must be positive"):
        measure.resistance_error(-10.0, 10.0, 10e3)


# Bench output

def test_read_figures():
    text = "null_v = 0.9\nr_pos_kohm = 9.93\nr_neg_kohm = 9.95\n"
    assert measure.read_figures(text, ("r_pos_kohm", "r_neg_kohm")) == {"r_pos_kohm": 9.93, "r_neg_kohm": 9.95}


@pytest.mark.parametrize("text, message", [
    ("r_pos_kohm = 9.93\n", "no r_neg_kohm"),
    ("r_pos_kohm = 9.93\nr_neg_kohm = abc\n", "can't read r_neg_kohm"),
    ("r_pos_kohm = nan\nr_neg_kohm = 9.9\n", "r_pos_kohm is nan"),
    ("r_pos_kohm = 9.93\nr_pos_kohm = 9.1\nr_neg_kohm = 9.9\n", "printed twice"),
    ("", "no r_pos_kohm, r_neg_kohm"),
])
def test_bad_bench_output(text, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_figures(text, ("r_pos_kohm", "r_neg_kohm"))


# Predictions

def test_predicted_resistance():
    assert measure.predicted_resistance(PREDICTIONS, "ss_hot") == 12e3
    with pytest.raises(measure.MeasureError, match="no RA at corner 'ff_hot'"):
        measure.predicted_resistance(PREDICTIONS, "ff_hot")
    with pytest.raises(measure.MeasureError, match="predicted RA at tt is -1"):
        measure.predicted_resistance({"resistor": {"corners": {"tt": {"ra_ohm": -1}}}}, "tt")


def test_garbled_predictions(tmp_path):
    path = tmp_path / "predictions.json"
    path.write_text("{not json")
    with pytest.raises(measure.MeasureError, match="not JSON"):
        measure.read_predictions(path)
    with pytest.raises(measure.MeasureError, match="can't read"):
        measure.read_predictions(tmp_path / "absent.json")


# Swept output

def write_sweep(path, scale, values, names=("v-sweep", "vout_rel")):
    rows = "\n".join(f" {x:.10e}  {y:.10e}" for x, y in zip(scale, values))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def test_read_sweep(tmp_path):
    write_sweep(tmp_path / "sweep.txt", -OFFSETS, OFFSETS * 0.98)
    scale, values = measure.read_sweep(tmp_path / "sweep.txt", "vout_rel")
    assert scale[-1] == pytest.approx(-0.6) and values[-1] == pytest.approx(0.588)


@pytest.mark.parametrize("text, message", [
    (None, "can't read"),
    ("v-sweep vout_rel\n 0 0\n 0.005 x\n 0.01 0.01\n", "unparsed line"),
    ("v-sweep vout_rel\n 0 0\n 0.005 inf\n 0.01 0.01\n", "nan or inf"),
    ("v-sweep vout_rel\n 0 0\n 0.01 0.01\n 0.005 0.005\n", "does not move one way"),
    ("v-sweep vout\n 0 0\n 0.005 0.005\n 0.01 0.01\n", "no column vout_rel"),
    ("v-sweep vout_rel\n 0 0\n", "1 rows"),
])
def test_garbled_sweep(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_sweep(path, "vout_rel")


# Input range: where the incremental gain falls under 0.9 of its gain near VREF

def bent(edge, slope_after, gain=0.97, offsets=OFFSETS):
    """A transfer of gain up to edge and slope_after x gain past it."""
    return np.where(offsets < edge, gain * offsets, gain * edge + slope_after * gain * (offsets - edge))


@pytest.mark.parametrize("sign", [1, -1])
def test_input_range_finds_the_bend(sign):
    edge, found = measure.input_range(sign * OFFSETS, bent(0.3, 0.5))
    assert found and edge == pytest.approx(0.3, abs=0.005)


@pytest.mark.parametrize("slope_after, found", [(0.89, True), (0.91, False)])
def test_input_range_just_past_the_fraction(slope_after, found):
    edge, edge_found = measure.input_range(OFFSETS, bent(0.3, slope_after))
    assert edge_found == found
    assert edge == pytest.approx(0.3 if found else 0.6, abs=0.005)


def test_input_range_interpolates_on_the_slope():
    # The slope is 1 - offset, and the secant gain from 20 to 60 mV is 0.96, so the slope meets
    # 0.9 x 0.96 at 0.136 V. Midpoint slopes of a parabola are exact, so the interpolation is too.
    output = OFFSETS - OFFSETS ** 2 / 2
    edge, found = measure.input_range(OFFSETS, output)
    assert found and edge == pytest.approx(0.136, abs=1e-6)


@pytest.mark.parametrize("offsets, output, message", [
    (OFFSETS[5:], bent(0.3, 0.5)[5:], "must cover"),
    (OFFSETS[:10], bent(0.3, 0.5)[:10], "must cover"),
    (OFFSETS, -bent(0.3, 0.5), "does not rise"),
])
def test_input_range_refuses(offsets, output, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.input_range(offsets, output)


@pytest.mark.parametrize("below, above, error", [
    (0.3 * 1.151, 0.45, 15.1), (0.3 * 0.849, 0.45, 15.1),
    (0.3 * 1.149, 0.45, 14.9), (0.3 * 0.851, 0.45, 14.9),
])
def test_range_error_just_past_the_limit(below, above, error):
    predicted = {"below": (0.3, False), "above": (0.45, True)}
    simulated = {"below": (below, True), "above": (above, False)}
    assert measure.range_error(simulated, predicted) == pytest.approx(error)


@pytest.mark.parametrize("below, above", [(0.36, 0.44), (0.33, 0.48)])
def test_range_error_is_the_worse_side(below, above):
    predicted = {"below": (0.3, False), "above": (0.4, False)}
    simulated = {"below": (below, True), "above": (above, True)}
    assert measure.range_error(simulated, predicted) == pytest.approx(20.0)


@pytest.mark.parametrize("edge, found, error", [
    (0.40, True, 100 / 9), (0.5, True, 0.0), (0.6, False, 0.0),
])
def test_range_bound_is_met_by_any_edge_past_it(edge, found, error):
    predicted = {"below": (0.3, False), "above": (0.45, True)}
    simulated = {"below": (0.3, True), "above": (edge, found)}
    assert measure.range_error(simulated, predicted) == pytest.approx(error)


def test_range_error_without_an_edge_uses_the_sweep_end():
    predicted = {"below": (0.3, False), "above": (0.45, True)}
    assert measure.range_error({"below": (0.6, False), "above": (0.6, False)}, predicted) == pytest.approx(100.0)
    with pytest.raises(measure.MeasureError, match="short of the predicted"):
        measure.range_error({"below": (0.25, False), "above": (0.6, False)}, predicted)


def test_predicted_range():
    assert measure.predicted_range(PREDICTIONS, "tt") == {"below": (0.3, False), "above": (0.45, True)}
    with pytest.raises(measure.MeasureError, match="no input range at corner 'ff_hot'"):
        measure.predicted_range(PREDICTIONS, "ff_hot")
    broken = {"input_path": {"corners": {"tt": {"range": {"below": 0.0, "below_device": "MO3", "above": 0.4,
                                                          "above_device": "MC1"}}}}}
    with pytest.raises(measure.MeasureError, match="predicted range below VREF at tt is 0.0"):
        measure.predicted_range(broken, "tt")


# Full-clip current: the straight part of the clip transfer carried down to its floor

def clip_transfer(full, floor=2e-4, knee=0.0, peak=0.1):
    """Falls from peak at slope peak / full, rounded over knee amps above its floor."""
    line = peak * (1 - CURRENTS / full)
    if knee:
        line = knee * peak / full * np.logaddexp(0, line / (knee * peak / full))
    return np.maximum(line, 0.0) + floor


@pytest.mark.parametrize("full, floor, knee", [(20e-6, 2e-4, 0.0), (15.3e-6, -1e-4, 0.0), (27.9e-6, 1e-4, 0.3e-6)])
def test_full_clip_current(full, floor, knee):
    assert measure.full_clip_current(CURRENTS, clip_transfer(full, floor, knee)) == pytest.approx(full, rel=2e-3)


@pytest.mark.parametrize("currents, output, message", [
    (CURRENTS, clip_transfer(50e-6), "ends before the half clips fully"),
    (CURRENTS + 1e-6, clip_transfer(20e-6), "must rise from zero"),
    (CURRENTS, -clip_transfer(20e-6), "does not fall"),
    (CURRENTS, np.where(CURRENTS < 20e-6, 0.1, 0.1002), "does not fall"),
])
def test_full_clip_current_refuses(currents, output, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.full_clip_current(currents, output)


@pytest.mark.parametrize("positive, negative, error", [
    (23.02e-6, 20e-6, 15.1), (16.98e-6, 20e-6, 15.1),
    (20e-6, 23.02e-6, 15.1), (20e-6, 16.98e-6, 15.1),
    (22.98e-6, 20e-6, 14.9), (20e-6, 17.02e-6, 14.9),
])
def test_clip_current_error_just_past_the_limit(positive, negative, error):
    predicted = {"positive": 20e-6, "negative": 20e-6}
    simulated = {"positive": positive, "negative": negative}
    assert measure.clip_current_error(simulated, predicted) == pytest.approx(error)


def test_predicted_clip_current():
    assert measure.predicted_clip_current(PREDICTIONS, "ss_hot") == {"positive": 16e-6, "negative": 15e-6}
    with pytest.raises(measure.MeasureError, match="no full-clip current at corner 'ff_cold'"):
        measure.predicted_clip_current(PREDICTIONS, "ff_cold")
    broken = {"input_path": {"corners": {"tt": {"clip_current": {"positive": 20e-6, "negative": "20 uA"}}}}}
    with pytest.raises(measure.MeasureError, match="negative half at tt is '20 uA'"):
        measure.predicted_clip_current(broken, "tt")


# The post script as signoff calls it

LOG = "r_pos_kohm = 13.2\nr_neg_kohm = 12.6\n"


def write_sweeps(run, below=None, above=None, positive=None, negative=None):
    """The four sweeps of a prediction run at ss_hot: range edges at 0.345 V below and 0.5 V above
    VREF, full clip at 17.6 uA and 15 uA."""
    sweeps = {"range_below.txt": (-OFFSETS, bent(0.345, 0.5) if below is None else below),
              "range_above.txt": (OFFSETS, bent(0.5, 0.5) if above is None else above),
              "clip_positive.txt": (CURRENTS, clip_transfer(17.6e-6) if positive is None else positive),
              "clip_negative.txt": (CURRENTS, clip_transfer(15e-6) if negative is None else negative)}
    for name, (scale, values) in sweeps.items():
        write_sweep(run / name, scale, values)


def post(tmp_path, log, corner="ss_hot", sweeps=True):
    predictions = tmp_path / "predictions.json"
    predictions.write_text(json.dumps(PREDICTIONS))
    run = tmp_path / "run"
    run.mkdir()
    if log is not None:
        (run / "run.log").write_text(log)
    if sweeps:
        write_sweeps(run)
    environment = {"SIGNOFF_DIR": str(run), "SIGNOFF_CORNER": corner, "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "breve_sizer", "prediction", "--predictions", str(predictions)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_post_script(tmp_path):
    result = post(tmp_path, LOG)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:2] == ["r_predicted_kohm = 12", "resistance_error_pct = 10"]
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["range_below_mv"]) == pytest.approx(345, abs=3)
    assert float(figures["range_above_mv"]) == pytest.approx(500, abs=3)
    assert float(figures["range_error_pct"]) == pytest.approx(15, abs=1)
    assert float(figures["clip_positive_ua"]) == pytest.approx(17.6, rel=2e-3)
    assert float(figures["clip_current_error_pct"]) == pytest.approx(10, abs=0.2)


@pytest.mark.parametrize("log, corner, message", [
    (None, "ss_hot", "run.log: can't read"),
    ("r_pos_kohm = 13.2\n", "ss_hot", "no r_neg_kohm"),
    (LOG, "ff_cold", "no RA at corner 'ff_cold'"),
])
def test_post_script_fails(tmp_path, log, corner, message):
    result = post(tmp_path, log, corner, sweeps=False)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and message in result.stderr


def test_post_script_prints_what_it_can(tmp_path):
    result = post(tmp_path, LOG, sweeps=False)
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["r_predicted_kohm = 12", "resistance_error_pct = 10"]
    assert len(result.stderr.splitlines()) == 1
    assert "range_below.txt: can't read" in result.stderr and "clip_positive.txt: can't read" in result.stderr
