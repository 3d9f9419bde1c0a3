"""Figures of the stability, feed_error and catch_move benches, read from the files that their decks write."""


import numpy as np

from breve_sizer.measure import MeasureError, read_columns

# Stability: seven input points (VREF and VREF +/- 10, 30 and 100 mV), each run on the cell as
# drawn and on a copy with the p-well diodes
POINTS = ("vref", "up10", "down10", "up30", "down30", "up100", "down100")
CASES = {"": ("loop_re", "loop_im"), "well_": ("loop_well_re", "loop_well_im")}
DC_GROUPS = (("dc_a", "dc_a_well", "dc_a_closed"), ("dc_vout", "dc_vout_well", "dc_vout_closed"))

# The open copies and the closed cell must sit at one DC point, because the injection carries no
# DC and the diodes leak picoamps. A larger split means that ngspice settled one of them at a
# false solution.
SAME_POINT = 1e-4

# Feed error: the small and large inputs of the specification, and how close a swept point must
# come to each
SMALL = 0.01
LARGE = 0.1
OFFSET_TOLERANCE = 1e-6


# Stability

def crossing(frequency, gain):
    """(phase margin in degrees, crossing in Hz) of a loop gain T, or None where it has no margin.

    The margin is 180 degrees plus the phase where |T| falls through 1, interpolated on log |T|
    against log f. Where |T| falls through 1 more than once, the least margin is taken. There is
    none when |T| starts at or under 1, never falls through 1, or starts with a negative real part
    (positive feedback at the lowest frequency).
    """
    magnitude = np.abs(gain)
    if magnitude[0] <= 1 or gain[0].real <= 0:
        return None
    falls = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if not falls.size:
        return None
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for index in falls:
        high, low = np.log(magnitude[index]), np.log(magnitude[index + 1])
        fraction = high / (high - low)
        at = frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction
        margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append((float(margin), float(at)))
    return min(found)


def read_point(folder, point):
    """{case: (frequency, loop gain)} of one input point, after checking that every copy shares one DC point."""
    path = folder / f"stability_{point}_dc.txt"
    _, levels = read_columns(path, [name for group in DC_GROUPS for name in group])
    for group in DC_GROUPS:
        values = [float(levels[name][0]) for name in group]
        spread = max(values) - min(values)
        if spread > SAME_POINT:
            raise MeasureError(f"{path.name}: {', '.join(group)} spread over {spread * 1e3:.3g} mV, so a copy"
                               f" settled at another DC point")
    path = folder / f"stability_{point}.txt"
    frequency, columns = read_columns(path, [name for pair in CASES.values() for name in pair], least_rows=2)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path.name}: the frequencies do not rise from above 0 Hz")
    return {case: (frequency, columns[real] + 1j * columns[imaginary]) for case, (real, imaginary) in CASES.items()}


def stability(folder):
    """Phase margin and crossing of each point and case, and the least margin.

    A point without a margin prints nothing, and then neither does the least margin, so its row fails.
    """
    figures, margins, complete = {}, [], True
    for point in POINTS:
        for case, (frequency, gain) in read_point(folder, point).items():
            found = crossing(frequency, gain)
            if found is None:
                complete = False
                continue
            margin, at = found
            figures[f"phase_margin_{case}{point}_deg"] = margin
            figures[f"crossing_{case}{point}_khz"] = at / 1e3
            margins.append(margin)
    if complete:
        figures["phase_margin_min_deg"] = min(margins)
    return figures


# Feed error

def _index(offsets, target):
    found = np.flatnonzero(np.abs(offsets - target) <= OFFSET_TOLERANCE)
    if not found.size:
        raise MeasureError(f"the sweep has no point at VREF {target * 1e3:+g} mV")
    return int(found[0])


def feed_errors(offsets, ir, into_bp, into_bn):
    """Signed DC error of each feed at VREF +/- SMALL, in A, keyed by (feed, side).

    RA's own current is the reference. Each feed's gain at VREF +/- LARGE is taken out first,
    because the trim removes an error that scales with the signal. The "on" side is the driven
    half's error, and the "off" side the forward current that the idle half's feed puts into its
    core. A reverse current there goes to the catch and is no error.
    """
    up_small, down_small, up_large, down_large = (_index(offsets, target) for target in (SMALL, -SMALL, LARGE, -LARGE))
    if not ir[up_large] > 0 or not ir[down_large] < 0:
        raise MeasureError(f"RA carries {ir[up_large]:.3g} A at VREF + {LARGE * 1e3:g} mV and {ir[down_large]:.3g} A"
                           f" at VREF - {LARGE * 1e3:g} mV, so no feed gain can be taken out")
    gain_positive = into_bp[up_large] / ir[up_large]
    gain_negative = into_bn[down_large] / -ir[down_large]
    return {
        ("positive", "on"): float(into_bp[up_small] - gain_positive * ir[up_small]),
        ("positive", "off"): max(float(into_bp[down_small]), 0.0),
        ("negative", "on"): float(into_bn[down_small] + gain_negative * ir[down_small]),
        ("negative", "off"): max(float(into_bn[up_small]), 0.0),
    }


def feed_error(folder):
    _, columns = read_columns(folder / "feed_error.txt", ("offset", "ir", "into_bp", "into_bn"))
    errors = feed_errors(columns["offset"], columns["ir"], columns["into_bp"], columns["into_bn"])
    figures = {f"feed_{feed}_{side}_na": value * 1e9 for (feed, side), value in errors.items()}
    figures["feed_error_na"] = max(abs(value) for value in errors.values()) * 1e9
    return figures


# Catch move

def catch_move(folder):
    """Each catch level at no reverse current, and its largest move over the reverse sweep.

    catch_move_mv is a magnitude, so a level that rises fails its row as one that falls does.
    """
    path = folder / "catch_move.txt"
    _, columns = read_columns(path, ("sunk", "bp", "bn"), least_rows=2)
    sunk = columns["sunk"]
    if sunk[0] != 0 or np.any(np.diff(sunk) <= 0):
        raise MeasureError(f"{path.name}: the reverse current must rise from zero")
    figures, moves = {}, []
    for node in ("bp", "bn"):
        level = columns[node]
        move = float(np.max(np.abs(level - level[0])))
        figures[f"catch_level_{node}_v"] = float(level[0])
        figures[f"catch_move_{node}_mv"] = move * 1e3
        moves.append(move)
    figures["catch_move_mv"] = max(moves) * 1e3
    return figures
