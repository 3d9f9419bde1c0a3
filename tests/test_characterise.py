import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT

# The characterisation study runs outside CI, but its figures go into the docs
SPEC = importlib.util.spec_from_file_location("characterise", ROOT / "studies" / "characterise.py")
characterise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(characterise)

CONTROL = np.linspace(0.0, 20e-6, 21)


def transfer(last):
    """A clip transfer falling linearly from 100 mV to last at the top of the sweep."""
    return np.linspace(0.1, last, len(CONTROL))


@pytest.mark.parametrize("last, to_zero", [(0.1 * characterise.CLIPPED * 0.99, True),
                                           (0.1 * characterise.CLIPPED * 1.01, False), (-1e-6, False)])
def test_residual_just_either_side_of_clipped(last, to_zero):
    found = characterise.transfer_figures(CONTROL, transfer(last))
    assert found["to_zero"] == to_zero
    assert found["residual"] == pytest.approx(last / 0.1)


@pytest.mark.parametrize("where", [3, 17])
def test_one_rising_step_is_counted(where):
    out = transfer(0.0)
    out[where] = out[where - 1] + 1e-9
    found = characterise.transfer_figures(CONTROL, out)
    assert found["rising"] == 1 and not found["to_zero"]
    assert found["largest_rise"] == pytest.approx(1e-9)


def test_full_clip_by_hand():
    # 100 mV falling by 5 mV a step crosses 1 mV between 19 and 20 uA, at 19.8 uA
    found = characterise.transfer_figures(CONTROL, transfer(0.0))
    assert found["full"] == pytest.approx(19.8e-6)


def test_transfer_that_never_clips_has_no_full_clip():
    assert math.isnan(characterise.transfer_figures(CONTROL, transfer(0.05))["full"])


def test_period_figures_by_hand():
    time = np.linspace(0.0, 1e-5, 1001)
    vin = 0.1 * np.sin(2 * np.pi * 1e5 * time)
    vout = np.abs(vin) + np.where(vin > 0, 0.0, -0.002)
    found = characterise.period_figures(time, vin, vout, vin, np.full_like(time, 50e-6), 0.0, 1e-5)
    assert found["peak_positive"] == pytest.approx(0.1, rel=1e-3)
    assert found["peak_negative"] == pytest.approx(0.098, rel=1e-3)
    assert found["mean"] == pytest.approx(2 / np.pi * 0.1 - 0.001, rel=1e-2)
    assert found["idd"] == pytest.approx(50e-6)


def test_period_without_both_halves_fails():
    time = np.linspace(0.0, 1e-5, 101)
    with pytest.raises(characterise.StudyError, match="both halves"):
        characterise.period_figures(time, np.abs(time) + 1e-3, time, time, time, 0.0, 1e-5)
