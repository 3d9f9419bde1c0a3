"""Charge lost at a core's diode node each half-cycle, with the catch holding the node in the off half."""

import math

import numpy as np

# Backward-Euler steps a period, and periods run. Every period starts at the catch level,
# because the reverse half pulls the node onto the clamp, so the second period is the
# steady state and is the one measured.
STEPS = 1000
PERIODS = 2

# Node voltages tabulated from the catch level up
POINTS = 400

# The bandwidth bench reads the mean against its value at 100 kHz, so a loss is measured against
# that frequency at every target
REFERENCE = 100e3


class ChargeError(Exception):
    """A node that can't be solved on its tabulated range. The message is one line."""


def swing_bound(frequency, capacitance, swing, peak):
    """L = pi f C dV / Ipk, the fraction of a half-wave's mean that charging C by dV costs."""
    return math.pi * frequency * capacitance * swing / peak


def node_charge(voltages, capacitance):
    """Charge on the node above its lowest tabulated voltage, by the trapezoid rule along each row."""
    steps = np.diff(voltages, axis=-1)
    layers = 0.5 * (capacitance[..., 1:] + capacitance[..., :-1]) * steps
    return np.concatenate([np.zeros(voltages.shape[:-1] + (1,)), np.cumsum(layers, axis=-1)], axis=-1)


def _locate(table, target):
    """Fractional index of target in each increasing row of table, by bisection on the index."""
    rows = np.arange(table.shape[0])
    low = np.zeros(table.shape[0], dtype=int)
    high = np.full(table.shape[0], table.shape[1] - 1)
    while np.any(high - low > 1):
        middle = (low + high) // 2
        below = table[rows, middle] <= target
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    start, stop = table[rows, low], table[rows, high]
    span = np.where(stop > start, stop - start, 1.0)
    return low + np.clip((target - start) / span, 0.0, 1.0)


def _value(table, position):
    rows = np.arange(table.shape[0])
    low = np.minimum(np.floor(position).astype(int), table.shape[1] - 2)
    part = position - low
    return table[rows, low] * (1 - part) + table[rows, low + 1] * part


def mean_current(current, charge, peak, frequency, steps=STEPS, periods=PERIODS):
    """Mean diode current over the last period and the node's position at the end of its half.

    Each row is one node, tabulated from the catch level (position 0) upwards: current is the
    diode's current and charge the node's charge at each point. The input is peak x sin(2 pi f t),
    and the catch is ideal, so the node never falls below position 0. Positions are fractional
    indices into the rows.
    """
    current = np.asarray(current, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if current.ndim != 2 or charge.shape != current.shape or current.shape[1] < 2:
        raise ChargeError("current and charge must be tables of the same shape, two points a row at least")
    peak = np.asarray(peak, dtype=float)
    if peak.ndim > 1 or peak.size not in (1, current.shape[0]) or not np.all(np.isfinite(peak) & (peak > 0)):
        raise ChargeError("the peak must be a number above zero, or one for each row")
    peak = np.broadcast_to(peak, current.shape[:1])
    if not (math.isfinite(frequency) and frequency > 0):
        raise ChargeError(f"the frequency must be a number above zero, got {frequency!r}")
    if not (np.all(np.diff(current, axis=1) > 0) and np.all(np.diff(charge, axis=1) > 0)):
        raise ChargeError("the diode current and the node charge must rise along every row")

    period = 1.0 / frequency
    step = period / steps
    balance = charge + step * current
    position = np.zeros(current.shape[0])
    total = np.zeros(current.shape[0])
    end_of_half = np.zeros(current.shape[0])
    for number in range(1, steps * periods + 1):
        drive = peak * math.sin(2 * math.pi * number / steps)
        target = _value(charge, position) + step * drive
        if np.any(target > balance[:, -1]):
            raise ChargeError("the node climbs past the top of its tabulated range")
        # A target under the catch level is held there, because the clamp sources the rest
        position = np.where(target <= balance[:, 0], 0.0, _locate(balance, target))
        if number > steps * (periods - 1):
            total += _value(current, position)
            if number == steps * (periods - 1) + steps // 2:
                end_of_half = position.copy()
    return total / steps, end_of_half


def loss(current, charge, peak, frequency, reference, steps=STEPS, periods=PERIODS):
    """1 - mean(frequency) / mean(reference), and the node's position at the end of the high half."""
    high, end = mean_current(current, charge, peak, frequency, steps, periods)
    low, _ = mean_current(current, charge, peak, reference, steps, periods)
    if np.any(low <= 0):
        raise ChargeError("the node carries no mean current at the reference frequency")
    return 1.0 - high / low, end
