"""Figures of the clip bench, read from the clip transfers that benches/clip.sp writes."""

import numpy as np

from breve_sizer.measure import MeasureError, read_sweep

# Each half's own sweep, with the other half's control current at zero and then past full clip
HALVES = {
    "positive": ("clip_positive.txt", "clip_positive_other_clipped.txt"),
    "negative": ("clip_negative.txt", "clip_negative_other_clipped.txt"),
}
COLUMN = "vout_rel"

# A rise under this share of the unclipped peak is left to the solver's tolerance
RISE_TOLERANCE = 1e-4


def unclipped_peak(output):
    peak = float(output[0])
    if not peak > 0:
        raise MeasureError(f"the unclipped output is {peak * 1e3:.4g} mV, not above VREF")
    return peak


def rising_steps(output):
    """Steps of a clip transfer where the output rises as the control current rises."""
    return int(np.count_nonzero(np.diff(output) > RISE_TOLERANCE * unclipped_peak(output)))


def residual_pct(output):
    """|output at the largest control current| as a share of the unclipped output, in percent."""
    return abs(float(output[-1])) / unclipped_peak(output) * 100


def clip_effect_pct(free, other_clipped):
    """|change of a half's unclipped output when the other half is clipped|, in percent."""
    return abs(float(other_clipped[0]) - unclipped_peak(free)) / unclipped_peak(free) * 100


def read_half(folder, files):
    """(free, other clipped) outputs of one half, checked to share one control-current sweep."""
    (currents, free), (others, clipped) = (read_sweep(folder / name, COLUMN) for name in files)
    if currents.shape != others.shape or not np.allclose(currents, others, rtol=0, atol=1e-12):
        raise MeasureError(f"{files[0]} and {files[1]} are not swept over the same control currents")
    if currents[0] != 0 or currents[-1] <= currents[0]:
        raise MeasureError(f"{files[0]}: the control current must rise from zero")
    return free, clipped


def clip(folder):
    halves = {half: read_half(folder, files) for half, files in HALVES.items()}
    transfers = [output for pair in halves.values() for output in pair]
    return {
        "rising_steps": sum(rising_steps(output) for output in transfers),
        "residual_pct": max(residual_pct(output) for output in transfers),
        "neg_clip_on_pos_pct": clip_effect_pct(*halves["positive"]),
        "pos_clip_on_neg_pct": clip_effect_pct(*halves["negative"]),
    }
