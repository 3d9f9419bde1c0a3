import functools

import numpy as np
import pytest

from breve_sizer import conveyor, devices, input_path, tables
from breve_sizer.measure import MeasureError
from conftest import TABLES

FREQUENCY = np.logspace(3, 9, 121)
PEAKS = {corner: 20e-6 for corner in tables.CORNERS}


@functools.lru_cache(maxsize=None)
def found():
    return tables.load_tables(TABLES, devices=["nfet_01v8", "pfet_01v8"])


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




# Drive fingers against their limits

def _highest_gate(count):
    device = {"model": "nfet_01v8", "w": 1.0, "l": 0.5, "nf": count, "units": 1}
    return max(float(devices.gate_for(found(), device, corner, conveyor.DRIVE * peak, vds=conveyor.DRIVE_DRAIN_N))
               for corner, peak in PEAKS.items())


def _lowest_source_gate_line(count):
    device = {"model": "pfet_01v8", "w": 2.0, "l": 0.5, "nf": count, "units": 1}
    return min(1.8 - float(devices.gate_for(found(), device, corner, conveyor.DRIVE * peak, vds=conveyor.DRIVE_DRAIN_P))
               for corner, peak in PEAKS.items())


@pytest.mark.parametrize("shift, fingers", [(1e-3, 4), (-1e-3, 6)])
def test_sink_fingers_just_either_side_of_the_ceiling(monkeypatch, shift, fingers):
    monkeypatch.setattr(conveyor, "X_CEILING", _highest_gate(4) + shift)
    assert conveyor.drive_devices(found(), PEAKS, 1.8)["M2"]["nf"] == fingers


@pytest.mark.parametrize("shift, fingers", [(-1e-3, 4), (1e-3, 6)])
def test_source_fingers_just_either_side_of_the_floor(monkeypatch, shift, fingers):
    monkeypatch.setattr(conveyor, "Y_FLOOR", _lowest_source_gate_line(4) + shift)
    assert conveyor.drive_devices(found(), PEAKS, 1.8)["M3"]["nf"] == fingers


def test_drive_beyond_every_count_fails(monkeypatch):
    monkeypatch.setattr(conveyor, "X_CEILING", 0.2)
    with pytest.raises(conveyor.ConveyorError, match="no count up to 16 fingers"):
        conveyor.drive_devices(found(), PEAKS, 1.8)


def test_every_copy_is_its_device_and_every_cascode_eight_lvt_fingers():
    parts = conveyor.path_devices(found(), PEAKS, 1.8, 8e-6, 250e-9)
    for device, copies in (("M2", ("M6N", "M7N")), ("M3", ("M6P", "M7P"))):
        for copy in copies:
            assert parts[copy] == parts[device] and parts[copy + "C"] == parts[device + "C"]
        assert parts[device + "C"]["nf"] == conveyor.CASCODE_FACTOR * parts[device]["nf"]
        assert parts[device + "C"]["model"].endswith("_lvt")
    assert parts["MO3"]["nf"] == 32


# Compensation

def _runs(margin):
    return {corner: {"least_margin": margin} for corner in tables.CORNERS}


@pytest.mark.parametrize("margins, chosen", [
    ((59.9, 60.1, 70.0, 80.0), 300e-15),
    ((60.0, 50.0, 70.0, 80.0), 200e-15),
    ((None, 61.0, 70.0, 80.0), 300e-15),
    ((10.0, 20.0, 30.0, 40.0), 600e-15),
])
def test_least_capacitor_that_holds_the_margin(monkeypatch, margins, chosen):
    by_value = dict(zip(conveyor.COMPENSATION, margins))
    current = {}
    monkeypatch.setattr(conveyor, "netlists", lambda parts, capacitors: capacitors)
    monkeypatch.setattr(conveyor, "compensation",
                        lambda value: current.setdefault("value", value) and {"CM1": value} or {"CM1": value})

    def runs(capacitors, ibias, loop_only=False, jobs=1):
        return _runs(by_value[capacitors["CM1"]])

    monkeypatch.setattr(conveyor, "run_corners", runs)
    value, _, _ = conveyor.choose_compensation({}, {}, 2e-6, 60, log=lambda line: None)
    assert value == chosen


def test_one_corner_short_of_the_margin_is_not_met(monkeypatch):
    monkeypatch.setattr(conveyor, "netlists", lambda parts, capacitors: capacitors)

    def runs(capacitors, ibias, loop_only=False, jobs=1):
        found_runs = _runs(75.0)
        found_runs["ff_hot"] = {"least_margin": 59.0 if capacitors["CM1"]["w"] < 15 else 61.0}
        return found_runs

    monkeypatch.setattr(conveyor, "run_corners", runs)
    value, capacitors, _ = conveyor.choose_compensation({}, {}, 2e-6, 60, log=lambda line: None)
    assert value == 600e-15 and capacitors["CM1"]["w"] == pytest.approx(17.32)


def test_compensation_square_by_hand():
    # 400 fF at 2 fF/um2 is 200 um2, a square of 14.14 um
    assert conveyor.compensation(400e-15)["CM1"] == {"model": "cap_mim_m3_1", "w": 14.14, "l": 14.14}


# Figures of a run

def _loop_text(gain):
    rows = "\n".join(f"{f:.6e} {g.real:.6e} {g.imag:.6e}" for f, g in zip(FREQUENCY, gain))
    return " frequency loop_re loop_im\n" + rows + "\n"


def _texts(margin_gain):
    texts = {"conveyor_idle.txt": " idle_sink idle_source supply offset\n 1e-6 1.1e-6 4e-5 2e-4\n"}
    for offset in conveyor.POINTS:
        texts[f"conveyor_loop_{offset:g}.txt"] = _loop_text(margin_gain(offset))
    return texts


def two_pole(gain, second=5e6):
    return gain / ((1 + 1j * FREQUENCY / 1e4) * (1 + 1j * FREQUENCY / second))


def test_least_margin_over_the_points_in_both_orders():
    for weak in (0.01, -0.03):
        found_figures = conveyor.figures(_texts(lambda offset: two_pole(3000 if offset == weak else 300)), "tt")
        margins = {name: entry["margin"] for name, entry in found_figures["loop"].items()}
        assert found_figures["least_margin"] == min(margins.values())
        assert min(margins, key=margins.get) == conveyor.point_name(weak)


def test_a_point_without_a_crossing_leaves_no_least_margin():
    found_figures = conveyor.figures(_texts(lambda offset: two_pole(0.5 if offset == 0.1 else 300)), "tt")
    assert found_figures["loop"]["up100"]["margin"] is None and found_figures["least_margin"] is None


def test_garbled_loop_file_fails():
    texts = _texts(lambda offset: two_pole(300))
    texts["conveyor_loop_0.03.txt"] = texts["conveyor_loop_0.03.txt"].replace("e", "x", 5)
    with pytest.raises(conveyor.ConveyorError):
        conveyor.figures(texts, "tt")


def test_missing_loop_file_fails():
    texts = _texts(lambda offset: two_pole(300))
    del texts["conveyor_loop_-0.1.txt"]
    with pytest.raises(conveyor.ConveyorError, match="conveyor_loop_-0.1.txt"):
        conveyor.figures(texts, "tt")


# Picks of the input path over the corners

@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_worst_feed_corner_in_both_orders(order):
    corners = {order[0]: {"feed_error": 10e-9}, order[1]: {"feed_error": 24e-9}}
    assert input_path.worst_corner(corners, "feed_error") == order[1]


def test_worst_corner_of_nothing_fails():
    with pytest.raises(input_path.InputPathError):
        input_path.worst_corner({}, "feed_error")


@pytest.mark.parametrize("margins, least", [((61.0, 59.9), 59.9), ((59.9, 61.0), 59.9), ((61.0, None), None)])
def test_least_margin_over_corners(margins, least):
    corners = {corner: {"least_margin": margin} for corner, margin in zip(("tt", "ff_hot"), margins)}
    assert input_path.least_margin(corners) == least
