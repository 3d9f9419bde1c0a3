import math

import numpy as np
import pytest

from breve_sizer import charge

PEAK = 1e-6
FREQUENCY = 10e6
INDEX = np.arange(charge.POINTS)

# A node with next to no capacitance follows the drive, so its diode carries the half-wave
RESISTIVE_CURRENT = np.linspace(0.0, 2 * PEAK, charge.POINTS)
RESISTIVE_CHARGE = 1e-30 * INDEX

# A node whose diode carries next to nothing integrates the drive
CAPACITIVE_CURRENT = np.linspace(0.0, 1e-15, charge.POINTS)
CAPACITIVE_CHARGE = np.linspace(0.0, 8e-14, charge.POINTS)


def worked(current, charge_table, peak=PEAK):
    return charge.mean_current(current[None, :], charge_table[None, :], peak, FREQUENCY)


# Hand calculations

def test_mean_of_a_resistive_node_is_the_half_wave_mean():
    # The 1000-step sum sits 3e-6 under peak/pi
    mean, end = worked(RESISTIVE_CURRENT, RESISTIVE_CHARGE)
    assert mean[0] == pytest.approx(PEAK / math.pi, rel=1e-5)
    assert end[0] == pytest.approx(0.0, abs=1e-3)


def test_capacitive_node_peaks_at_the_end_of_the_half():
    # Charge peak/(pi f) at the end of the half, half that at the quarter period
    mean, end = worked(CAPACITIVE_CURRENT, CAPACITIVE_CHARGE)
    charge_step = CAPACITIVE_CHARGE[1]
    assert end[0] == pytest.approx(PEAK / (math.pi * FREQUENCY) / charge_step, rel=1e-5)

    # The charge averages peak/(2 pi f) over the period
    current_step = CAPACITIVE_CURRENT[1]
    assert mean[0] == pytest.approx(PEAK / (2 * math.pi * FREQUENCY) / charge_step * current_step, rel=1e-5)


# Top of the tabulated range

def test_peak_just_under_the_top_current_is_worked():
    mean, _ = worked(RESISTIVE_CURRENT, RESISTIVE_CHARGE, peak=2 * PEAK * (1 - 1e-6))
    assert mean[0] == pytest.approx(2 * PEAK / math.pi, rel=1e-5)


def test_peak_just_over_the_top_current_fails():
    with pytest.raises(charge.ChargeError, match="climbs past the top"):
        worked(RESISTIVE_CURRENT, RESISTIVE_CHARGE, peak=2 * PEAK * (1 + 1e-6))


# Garbled tables

@pytest.mark.parametrize("current, charge_table", [
    (RESISTIVE_CURRENT, RESISTIVE_CHARGE),
    (np.stack([RESISTIVE_CURRENT] * 2), RESISTIVE_CHARGE[None, :]),
    (RESISTIVE_CURRENT[None, :1], RESISTIVE_CHARGE[None, :1]),
    (np.stack([RESISTIVE_CURRENT] * 2)[None], np.stack([RESISTIVE_CHARGE] * 2)[None]),
])
def test_table_shapes_are_refused(current, charge_table):
    with pytest.raises(charge.ChargeError, match="same shape"):
        charge.mean_current(current, charge_table, PEAK, FREQUENCY)


def flattened(row, index):
    row = row.copy()
    row[index] = row[index - 1]
    return row


@pytest.mark.parametrize("current, charge_table", [
    (flattened(RESISTIVE_CURRENT, 200), RESISTIVE_CHARGE),
    (RESISTIVE_CURRENT, flattened(RESISTIVE_CHARGE, 200)),
    (RESISTIVE_CURRENT[::-1], RESISTIVE_CHARGE),
    (RESISTIVE_CURRENT, np.full(charge.POINTS, np.nan)),
])
def test_rows_that_do_not_rise_are_refused(current, charge_table):
    # The second row is the bad one, so a check of the first row alone would miss it
    current = np.stack([RESISTIVE_CURRENT, current])
    charge_table = np.stack([RESISTIVE_CHARGE, charge_table])
    with pytest.raises(charge.ChargeError, match="must rise"):
        charge.mean_current(current, charge_table, PEAK, FREQUENCY)


@pytest.mark.parametrize("peak", [0.0, -PEAK, math.nan, [PEAK, PEAK, PEAK], [[PEAK]]])
def test_garbled_peak_is_refused(peak):
    current = np.stack([RESISTIVE_CURRENT, RESISTIVE_CURRENT])
    charge_table = np.stack([RESISTIVE_CHARGE, RESISTIVE_CHARGE])
    with pytest.raises(charge.ChargeError, match="peak"):
        charge.mean_current(current, charge_table, peak, FREQUENCY)


def test_one_peak_a_row_is_taken():
    current = np.stack([RESISTIVE_CURRENT, RESISTIVE_CURRENT])
    charge_table = np.stack([RESISTIVE_CHARGE, RESISTIVE_CHARGE])
    mean, _ = charge.mean_current(current, charge_table, [PEAK, PEAK / 2], FREQUENCY)
    assert mean == pytest.approx([PEAK / math.pi, PEAK / 2 / math.pi], rel=1e-5)


@pytest.mark.parametrize("frequency", [0.0, -FREQUENCY, math.inf, math.nan])
def test_garbled_frequency_is_refused(frequency):
    with pytest.raises(charge.ChargeError, match="frequency"):
        charge.mean_current(RESISTIVE_CURRENT[None, :], RESISTIVE_CHARGE[None, :], PEAK, frequency)
