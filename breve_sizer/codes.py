"""Figures of the trim benches, read from the files that their decks write."""

import math

import numpy as np

from breve_sizer.measure import MeasureError, read_columns, read_figures
from breve_sizer.transient import read_waveform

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


# The trim bench: the search co-simulated with the rectifier, then the sine with both codes held

TRIM = ("time", "vin_rel", "vout_rel", "codep", "coden")
TIMING = ("steps_pos", "steps_neg", "trim_period", "untrimmed_end")
CODE_TOP = CODES - 1

# A half has converged when its trimmed gain lies within one step of the reference. The step is
# taken as the largest that the trim_largest_step row allows.
STEP_BOUND = 0.0075


def half_gains(wave, start, end):
    """Each half's gain over one period: its output's integral over its input's, VIN above and below VREF."""
    time = wave["time"]
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"the window {start:.4g} to {end:.4g} s is not inside the waveform")
    inside = (time >= start) & (time <= end)
    time, vin, vout = time[inside], wave["vin_rel"][inside], wave["vout_rel"][inside]
    gains = {}
    for half, sign in (("pos", 1), ("neg", -1)):
        conducting = sign * vin > 0
        driven = np.trapezoid(np.where(conducting, sign * vin, 0.0), time)
        if not driven > 0:
            raise MeasureError(f"VIN does not swing {'above' if sign > 0 else 'below'} VREF from {start:.4g} to {end:.4g} s")
        gains[half] = float(np.trapezoid(np.where(conducting, vout, 0.0), time) / driven)
    return gains


def asymmetry_pct(gains):
    """Magnitude of the halves' difference over their mean, in percent."""
    return abs(gains["pos"] - gains["neg"]) / ((gains["pos"] + gains["neg"]) / 2) * 100


def converged(gain, code):
    """1 when the gain lies within a step of the reference and the code did not stop at an end short of it."""
    short = (code >= CODE_TOP and gain < 1 - STEP_BOUND) or (code <= 0 and gain > 1 + STEP_BOUND)
    return 0 if short or abs(gain - 1) > STEP_BOUND else 1


def trim(folder):
    """Trimmed gain errors and asymmetry, the untrimmed asymmetry, the steps and whether both halves converged."""
    wave = read_waveform(folder / "trim.txt", TRIM)
    try:
        log = (folder / "run.log").read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise MeasureError(f"run.log: can't read ({error.strerror})") from None
    timing = read_figures(log, TIMING)
    period, end = timing["trim_period"], timing["untrimmed_end"]
    before = half_gains(wave, end - period, end)
    after = half_gains(wave, wave["time"][-1] - period, wave["time"][-1])
    codes = {half: int(round(float(wave[f"code{half[0]}"][-1]))) for half in ("pos", "neg")}
    steps = [math.floor(timing[f"steps_{half}"] + 1e-9) for half in ("pos", "neg")]
    if min(steps) < 1:
        raise MeasureError(f"a search took {min(timing['steps_pos'], timing['steps_neg']):.3g} steps")
    return {
        "gain_error_pos_pct": (after["pos"] - 1) * 100,
        "gain_error_neg_pct": (after["neg"] - 1) * 100,
        "asymmetry_pct": asymmetry_pct(after),
        "untrimmed_asymmetry_pct": asymmetry_pct(before),
        "steps": float(max(steps)),
        "converged": float(min(converged(after[half], codes[half]) for half in ("pos", "neg"))),
        "code_pos": float(codes["pos"]),
        "code_neg": float(codes["neg"]),
    }
