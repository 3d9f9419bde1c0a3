import importlib.util

import numpy as np
import pytest

from breve_sizer.measure import MeasureError
from conftest import ROOT

# The conveyor study runs outside CI, but its figures go into the docs
SPEC = importlib.util.spec_from_file_location("conveyor", ROOT / "studies" / "conveyor.py")
conveyor = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(conveyor)

FREQUENCY = np.logspace(3, 9, 121)


def sine(scale, periods=4, points=400, frequency=100e3, phase=0.0):
    time = np.linspace(0, periods / frequency, periods * points + 1)
    vin = 0.01 * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "vin_rel": vin, "a_rel": scale * 0.01 * np.sin(2 * np.pi * frequency * time - phase)}


def test_point_names():
    assert [conveyor.point_name(offset) for offset in conveyor.POINTS] == [
        "vref", "up10", "down10", "up30", "down30", "up100", "down100"]


def test_gain_at_100khz_by_hand():
    # One pole at 10 kHz and 60 dB at DC: 60 - 20 log10(sqrt(1 + 100)) = 39.96 dB at 100 kHz
    gain = 1000 / (1 + 1j * FREQUENCY / 1e4)
    assert conveyor.gain_db_at(FREQUENCY, gain, 1e5) == pytest.approx(39.96, abs=0.01)


def test_gain_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="does not hold"):
        conveyor.gain_db_at(FREQUENCY[20:], np.ones(len(FREQUENCY) - 20), 1e3)


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_tracking_of_a_scaled_follower(scale):
    assert conveyor.tracking(sine(scale)) == pytest.approx(scale, rel=1e-4)


def test_tracking_ignores_a_lag():
    assert conveyor.tracking(sine(1.0, phase=0.5)) == pytest.approx(1.0, rel=1e-4)


def test_tracking_of_a_garbled_input_fails():
    wave = sine(1.0)
    wave["vin_rel"] = np.where(wave["time"] > 2.5e-5, 0.5 * wave["vin_rel"] + 0.002, wave["vin_rel"])
    with pytest.raises(MeasureError):
        conveyor.tracking(wave)


@pytest.mark.parametrize("fast, slow", [(0.8, 1.0), (1.0, 0.8)])
def test_core_ratio_in_both_orders(fast, slow):
    def run(level, frequency):
        wave = sine(1.0, frequency=frequency)
        wave["cores"] = level * np.abs(np.sin(2 * np.pi * frequency * wave["time"]))
        return wave
    assert conveyor.core_ratio(run(fast, 10e6), run(slow, 100e3)) == pytest.approx(fast / slow, rel=1e-3)


def test_core_ratio_without_current_fails():
    wave = sine(1.0)
    wave["cores"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="on average"):
        conveyor.core_ratio(wave, wave)


def test_garbled_idle_file_fails():
    texts = {"conveyor_idle.txt": " idle_sink idle_source supply\n 0 1e-6 x 4e-5\n"}
    with pytest.raises(conveyor.StudyError, match="unparsed line"):
        conveyor.figures(texts, "tt")
