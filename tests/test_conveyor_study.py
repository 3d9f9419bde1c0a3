import importlib.util

import numpy as np
import pytest

from breve_sizer import conveyor as engine_conveyor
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
    with pytest.raises(engine_conveyor.ConveyorError, match="unparsed line"):
        conveyor.figures(texts, "tt")
