import functools

import numpy as np
import pytest

from breve_sizer import devices, input_path, tables
from conftest import TABLES

VDD = 1.8
VREF = VDD / 2


@functools.lru_cache(maxsize=None)
def _loaded(device, corner):
    return tables.load_tables(TABLES, devices=[device], corners=[corner])


def found(names, corners=("tt",)):
    """The tables of a few devices at a few corners, each file read once per session."""
    merged = {}
    for name in names:
        for corner in corners:
            merged.update(_loaded(name, corner))
    return merged


# Device helpers against the tables

POINTS = {"vgs": np.array([0.613, 1.0123, 0.4471]), "vds": np.array([0.437, 1.234, 0.1589]),
          "vsb": np.array([0.17, 0.0, 0.53])}


@pytest.mark.parametrize("model", list(tables.DEVICES))
@pytest.mark.parametrize("name", ["id_w", "gm_id", "vdsat"])
def test_lookup_matches_the_table(model, name):
    device = {"model": model, "w": 3.0, "l": 1.5, "nf": 1}
    table = found([model])[model, "tt"]
    expected = table.lookup_array(name, device["l"], device["w"], POINTS["vgs"], POINTS["vds"], POINTS["vsb"])
    worked = devices.lookup(found([model]), device, "tt", name, POINTS["vgs"], POINTS["vds"], POINTS["vsb"])
    np.testing.assert_allclose(worked, expected, rtol=1e-12, atol=0)


def test_current_scales_with_fingers_and_units():
    single = {"model": "nfet_01v8", "w": 2.0, "l": 1.0, "nf": 1}
    several = dict(single, nf=3, units=2)
    one = devices.current(found(["nfet_01v8"]), single, "tt", 0.7, 0.9)
    assert devices.current(found(["nfet_01v8"]), several, "tt", 0.7, 0.9) == pytest.approx(6 * one, rel=1e-12)


@pytest.mark.parametrize("model", ["nfet_01v8", "pfet_01v8_lvt"])
@pytest.mark.parametrize("vds", [None, 0.9])
def test_gate_for_inverts_current(model, vds):
    device = {"model": model, "w": 4.0, "l": 1.0, "nf": 2, "units": 1}
    target = np.array([100e-9, 1e-6, 10e-6])
    gate = devices.gate_for(found([model]), device, "tt", target, vds=vds)
    drain = gate if vds is None else vds
    np.testing.assert_allclose(devices.current(found([model]), device, "tt", gate, drain), target, rtol=1e-6)


# Shortest length of the low-VT PMOS

def test_lvt_pmos_grid_starts_at_its_shortest():
    grid = tables.device_grid("pfet_01v8_lvt", tables.GRID)
    assert grid.lengths == (0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
    assert (grid.widths, grid.vsb, grid.vds, grid.vgs) == (tables.GRID.widths, tables.GRID.vsb, tables.GRID.vds,
                                                          tables.GRID.vgs)
    assert tables.device_grid("pfet_01v8_lvt", tables.FIXTURE_GRID) == tables.FIXTURE_GRID


@pytest.mark.parametrize("model", ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"])
def test_other_grids_untouched(model):
    assert tables.device_grid(model, tables.GRID) == tables.GRID


def test_lvt_pmos_table_follows_its_grid():
    table = found(["pfet_01v8_lvt"])["pfet_01v8_lvt", "tt"]
    assert tuple(table.axes["l"]) == tables.device_grid("pfet_01v8_lvt", tables.GRID).lengths


# The published follower, equation (7)

@pytest.mark.parametrize("corner", list(tables.CORNERS))
def test_published_follower_has_no_range(monkeypatch, corner):
    # One corner at a time, so that each case reads two tables only
    monkeypatch.setattr(tables, "CORNERS", {corner: tables.CORNERS[corner]})
    ranges = input_path.published_range(found(["nfet_01v8", "pfet_01v8"], (corner,)), VDD, VREF)
    entry = ranges[corner]
    assert entry["lowest"] > entry["highest"]
    assert entry["empty"]
    assert entry["below"] == pytest.approx(VREF - entry["lowest"], abs=1e-12)
    assert entry["below"] < 0 and entry["above"] < 0
