"""Figures of the trim code bench, read from the files that its deck writes."""

import numpy as np

from breve_sizer.measure import MeasureError, read_columns

# One file per half and input level, each a DC sweep over the 32 codes
FILES = ("positive_low", "positive_high", "negative_low", "negative_high")
CODES = 32
CODE_TOLERANCE = 1e-6


def steps(gains):
    """Relative step of the gain from each code to the next."""
    gains = np.asarray(gains, dtype=float)
    return [float(step) for step in np.diff(gains) / gains[:-1]]


def trim_codes(folder):
    """Largest relative step and count of steps that do not rise, for each file and over all four.

    A flat step counts as falling, because the gain must rise with every code.
    """
    figures = {}
    for key in FILES:
        path = folder / f"trim_codes_{key}.txt"
        _, columns = read_columns(path, ("code", "gain"), least_rows=CODES)
        codes, gains = columns["code"], columns["gain"]
        if len(codes) != CODES or np.any(np.abs(codes - np.arange(CODES)) > CODE_TOLERANCE):
            raise MeasureError(f"{path.name}: the codes do not run 0 to {CODES - 1} in order")
        if np.any(gains <= 0):
            raise MeasureError(f"{path.name}: a gain of {float(np.min(gains)):g} is not positive")
        relative = np.array(steps(gains))
        figures[f"largest_step_{key}_pct"] = float(np.max(np.abs(relative))) * 100
        figures[f"falling_steps_{key}"] = float(np.count_nonzero(relative <= 0))

    figures["largest_step_pct"] = max(figures[f"largest_step_{key}_pct"] for key in FILES)
    figures["falling_steps"] = sum(figures[f"falling_steps_{key}"] for key in FILES)
    return figures
