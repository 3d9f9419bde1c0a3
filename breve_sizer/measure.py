"""Figures that the project computes from bench output: the engine's predictions against simulation."""

import json
import math
import re
from pathlib import Path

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
