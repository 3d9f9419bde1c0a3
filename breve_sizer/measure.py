"""Figures that the project computes from bench output: the engine's predictions against simulation."""

import io
import json
import math
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    """Bench output or predictions that can't give a figure. The message is one line."""


def read_figures(text, names):
    """{name: value} of each wanted 'name = number' line. Each must appear once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"can't read {name} from {line.strip()!r}") from None
        if not math.isfinite(number):
            raise MeasureError(f"{name} is {value}")
        if name in found and found[name] != number:
            raise MeasureError(f"{name} printed twice, as {found[name]:g} and {number:g}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the bench output")
    return found


def read_predictions(path):
    try:
        data = json.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise MeasureError(f"{path}: can't read ({error.strerror}); run make first") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise MeasureError(f"{path}: expected a table of predictions")
    return data


def predicted_resistance(predictions, corner):
    try:
        value = predictions["resistor"]["corners"][corner]["ra_ohm"]
    except (KeyError, TypeError):
        raise MeasureError(f"the predictions hold no RA at corner {corner!r}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MeasureError(f"the predicted RA at {corner} is {value!r}")
    return float(value)


def resistance_error(r_pos_kohm, r_neg_kohm, predicted_ohm):
    """Worst of both sides' |R / R_predicted - 1|, in percent."""
    for name, value in (("r_pos_kohm", r_pos_kohm), ("r_neg_kohm", r_neg_kohm)):
        if value <= 0:
            raise MeasureError(f"{name} is {value:g}, a secant resistance must be positive")
    return max(abs(side * 1e3 / predicted_ohm - 1) for side in (r_pos_kohm, r_neg_kohm)) * 100


# Swept DC output written by a deck with wrdata

def read_columns(path, names, least_rows=1):
    """(scale, {name: values}) of a file written by wrdata with wr_singlescale and wr_vecnames.

    Each wanted name must head exactly one column after the scale, and every number must be finite.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise MeasureError(f"{path.name}: can't read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path.name}: not text") from None
    header, _, body = text.partition("\n")
    heads = header.split()
    missing = [name for name in names if name not in heads[1:]]
    if missing:
        raise MeasureError(f"{path.name}: no column {', '.join(missing)}")
    twice = [name for name in names if heads[1:].count(name) > 1]
    if twice:
        raise MeasureError(f"{path.name}: more than one column {', '.join(twice)}")
    if not body.strip():
        raise MeasureError(f"{path.name}: no rows")
    try:
        data = np.loadtxt(io.StringIO(body), ndmin=2)
    except ValueError as problem:
        raise MeasureError(f"{path.name}: unparsed line ({' '.join(str(problem).split())})") from None
    if data.shape[0] < least_rows or data.shape[1] != len(heads):
        raise MeasureError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} numbers under {len(heads)} names"
                           f" (at least {least_rows} rows needed)")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: holds nan or inf")
    return data[:, 0], {name: data[:, heads.index(name)] for name in names}


def read_sweep(path, column):
    """(scale, values) of one vector of a DC sweep, whose scale must move the same way from row to row."""
    scale, columns = read_columns(path, [column], least_rows=3)
    steps = np.diff(scale)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError(f"{Path(path).name}: the sweep does not move one way")
    return scale, columns[column]


# Input range: the transfer's incremental gain against the gain near VREF

RANGE_REFERENCE = (0.02, 0.06)
RANGE_FRACTION = 0.9
BOUND = "none within the span"


def input_range(offsets, output):
    """(edge in V, True) on one side of VREF, or (last offset, False) when the sweep holds no edge.

    offsets are VIN - VREF from VREF outwards, on either side, and output is VOUT - VREF. The
    edge is the first |offset| past RANGE_REFERENCE where the slope between neighbouring points
    falls under RANGE_FRACTION of the secant gain over RANGE_REFERENCE, interpolated on the slope.
    """
    offsets, output = np.abs(np.asarray(offsets, dtype=float)), np.asarray(output, dtype=float)
    low, high = RANGE_REFERENCE
    if offsets[0] > low or offsets[-1] <= high:
        raise MeasureError(f"the sweep runs from {offsets[0]:g} to {offsets[-1]:g} V, and must cover {low:g} to"
                           f" {high:g} V")
    reference = (np.interp(high, offsets, output) - np.interp(low, offsets, output)) / (high - low)
    if not reference > 0:
        raise MeasureError(f"the output does not rise with the input near VREF (gain {reference:.3g})")
    threshold = RANGE_FRACTION * reference
    slopes = np.diff(output) / np.diff(offsets)
    middles = (offsets[1:] + offsets[:-1]) / 2
    below = np.flatnonzero((middles > high) & (slopes < threshold))
    if not below.size:
        return float(offsets[-1]), False
    index = int(below[0])
    if index == 0 or middles[index - 1] <= high:
        return float(middles[index]), True
    fraction = (slopes[index - 1] - threshold) / (slopes[index - 1] - slopes[index])
    return float(middles[index - 1] + fraction * (middles[index] - middles[index - 1])), True


def predicted_range(predictions, corner):
    """{"below": (V, bound), "above": (V, bound)}, bound True where the engine found no edge in its span."""
    try:
        entry = predictions["input_path"]["corners"][corner]["range"]
        sides = {side: (entry[side], entry[f"{side}_device"]) for side in ("below", "above")}
    except (KeyError, TypeError):
        raise MeasureError(f"the predictions hold no input range at corner {corner!r}") from None
    result = {}
    for side, (value, device) in sides.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the predicted range {side} VREF at {corner} is {value!r}")
        result[side] = (float(value), device == BOUND)
    return result


def range_error(simulated, predicted):
    """Worst of both sides' |simulated / predicted - 1|, in percent.

    simulated and predicted map each side to (V, flag), where the flag says that the simulation
    found an edge, or that the prediction is only a bound (the engine's span). A bound is met by
    any edge at or past it. Where the sweep ends without an edge, its end stands in for the edge,
    so the error is a lower bound, and a sweep that ends short of a predicted edge can't be judged.
    """
    errors = []
    for side in ("below", "above"):
        edge, found = simulated[side]
        value, bound = predicted[side]
        if bound:
            errors.append(max(0.0, 1 - edge / value) if found else 0.0)
            continue
        if not found and edge < value:
            raise MeasureError(f"the sweep {side} VREF ends at {edge:g} V, short of the predicted {value:g} V")
        errors.append(abs(edge / value - 1))
    return max(errors) * 100


# Full-clip control current: the straight part of the clip transfer carried down to its floor

CLIP_LEVELS = (0.75, 0.25)
FLAT = 0.05


def _falling_crossing(currents, output, level):
    index = np.flatnonzero((output[:-1] > level) & (output[1:] <= level))
    if not index.size:
        raise MeasureError(f"the clip transfer never falls through {level * 1e3:.3g} mV")
    k = int(index[0])
    return float(currents[k] + (currents[k + 1] - currents[k]) * (output[k] - level) / (output[k] - output[k + 1]))


def full_clip_current(currents, output):
    """Control current at which the line through the transfer's 75% and 25% points meets its floor.

    The sweep starts at zero control current and must end on the floor, where the last step's
    slope is under FLAT of the line's.
    """
    currents, output = np.asarray(currents, dtype=float), np.asarray(output, dtype=float)
    if currents[0] != 0 or np.any(np.diff(currents) <= 0):
        raise MeasureError("the control current must rise from zero")
    peak, floor = output[0], output[-1]
    if not peak - floor > 0:
        raise MeasureError(f"the output does not fall as the control current rises ({peak:g} V to {floor:g} V)")
    upper, lower = (_falling_crossing(currents, output, floor + share * (peak - floor)) for share in CLIP_LEVELS)
    slope = (CLIP_LEVELS[0] - CLIP_LEVELS[1]) * (peak - floor) / (lower - upper)
    last = (output[-2] - output[-1]) / (currents[-1] - currents[-2])
    if abs(last) > FLAT * slope:
        raise MeasureError("the sweep ends before the half clips fully")
    return lower + (lower - upper) * CLIP_LEVELS[1] / (CLIP_LEVELS[0] - CLIP_LEVELS[1])


def predicted_clip_current(predictions, corner):
    """{"positive": A, "negative": A} from the predictions at corner."""
    try:
        entry = predictions["input_path"]["corners"][corner]["clip_current"]
        values = {half: entry[half] for half in ("positive", "negative")}
    except (KeyError, TypeError):
        raise MeasureError(f"the predictions hold no full-clip current at corner {corner!r}") from None
    for half, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the predicted full-clip current of the {half} half at {corner} is {value!r}")
    return {half: float(value) for half, value in values.items()}


def clip_current_error(simulated, predicted):
    """Worst of both halves' |simulated / predicted - 1|, in percent."""
    return max(abs(simulated[half] / predicted[half] - 1) for half in ("positive", "negative")) * 100


# The prediction bench's figures

def resistance_figures(folder, predictions, corner):
    log = folder / "run.log"
    try:
        text = log.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise MeasureError(f"{log}: can't read ({error.strerror})") from None
    found = read_figures(text, ("r_pos_kohm", "r_neg_kohm"))
    predicted = predicted_resistance(predictions, corner)
    error = resistance_error(found["r_pos_kohm"], found["r_neg_kohm"], predicted)
    return [("r_predicted_kohm", predicted / 1e3), ("resistance_error_pct", error)]


def range_figures(folder, predictions, corner):
    edges = {side: input_range(*read_sweep(folder / f"range_{side}.txt", "vout_rel")) for side in ("below", "above")}
    error = range_error(edges, predicted_range(predictions, corner))
    return [*((f"range_{side}_mv", edge * 1e3) for side, (edge, found) in edges.items() if found),
            ("range_error_pct", error)]


def clip_current_figures(folder, predictions, corner):
    currents = {half: full_clip_current(*read_sweep(folder / f"clip_{half}.txt", "vout_rel"))
                for half in ("positive", "negative")}
    error = clip_current_error(currents, predicted_clip_current(predictions, corner))
    return [*((f"clip_{half}_ua", current * 1e6) for half, current in currents.items()),
            ("clip_current_error_pct", error)]


def prediction(folder, predictions, corner):
    """([(name, value)], [problem]) of the prediction bench's run in folder.

    Each figure stands alone, so one that can't be read leaves the others to be printed.
    """
    figures, problems = [], []
    for part in (resistance_figures, range_figures, clip_current_figures):
        try:
            figures += part(Path(folder), predictions, corner)
        except MeasureError as error:
            problems.append(str(error))
    return figures, problems
