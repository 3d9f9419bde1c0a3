import functools

import numpy as np
import pytest

from breve_sizer import devices, follower, input_path, tables
from conftest import TABLES

LIMIT = 25e-9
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


def figures(error, headroom):
    return {"worst": {"error": error}, "headroom": {"margin": headroom}}


def errors(positive_on, positive_off, negative_on, negative_off):
    return {"positive": {"on": positive_on, "off": positive_off},
            "negative": {"on": negative_on, "off": negative_off}}


# Feed error limit and headroom

@pytest.mark.parametrize("error", [25.01e-9, -25.01e-9])
def test_error_past_the_limit_fails(error):
    assert not follower.within(error, LIMIT)


@pytest.mark.parametrize("error", [LIMIT, -LIMIT])
def test_error_at_the_limit_passes(error):
    assert follower.within(error, LIMIT)


def test_headroom_below_zero_does_not_close():
    assert not input_path.closes(figures(1e-9, -1e-6), LIMIT)
    assert input_path.closes(figures(1e-9, 0.0), LIMIT)


# Worst error of one corner

def test_worst_error_picks_the_largest_either_order():
    assert follower.worst_error(errors(30e-9, 0.0, 10e-9, 2e-9)) == ("positive", "on", 30e-9)
    assert follower.worst_error(errors(2e-9, 10e-9, 0.0, 30e-9)) == ("negative", "off", 30e-9)


def test_worst_error_picks_a_negative_one():
    assert follower.worst_error(errors(12e-9, 3e-9, -20e-9, 0.0)) == ("negative", "on", -20e-9)
    assert follower.worst_error(errors(-20e-9, 3e-9, 12e-9, 0.0)) == ("positive", "on", -20e-9)


def test_worst_error_tie_goes_to_the_first_listed():
    assert follower.worst_error(errors(5e-9, -5e-9, 5e-9, 5e-9)) == ("positive", "on", 5e-9)


# Worst error over the corners

@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_feed_figures_pick_a_negative_worst_either_order(monkeypatch, order):
    by_corner = {"ss_hot": errors(3e-9, 0.0, -20e-9, 1e-9), "ff_cold": errors(12e-9, 2e-9, 4e-9, 0.0)}
    monkeypatch.setattr(tables, "CORNERS", {corner: tables.CORNERS[corner] for corner in order})
    monkeypatch.setattr(follower, "feed_errors", lambda found, path, corner, *rest: by_corner[corner])
    monkeypatch.setattr(follower, "headroom", lambda *arguments: ("M2", 0.1))
    context = {"ra": {"ss_hot": 1e5, "ff_cold": 1e5, input_path.HEADROOM_CORNER: 1e5}, "vref": VREF,
               "core": {}, "catch": {"ss_hot": 0.3, "ff_cold": 0.3, input_path.HEADROOM_CORNER: 0.3},
               "small": 0.01, "large": 0.2}
    worst = input_path.feed_figures({}, {}, context)["worst"]
    assert worst == {"corner": "ss_hot", "feed": "negative", "side": "on", "error": -20e-9}


# Choice of feed

@pytest.mark.parametrize("class_ab, class_a, expected", [
    (figures(10e-9, 0.2), figures(20e-9, 0.2), ("class_ab", "closes")),
    (figures(20e-9, 0.2), figures(10e-9, 0.2), ("class_a", "closes")),
    (figures(10e-9, 0.2), figures(10e-9, 0.2), ("class_ab", "closes")),
    (figures(30e-9, 0.2), figures(40e-9, 0.2), ("class_ab", "nearest")),
])
def test_choice_does_not_depend_on_order(class_ab, class_a, expected):
    assert input_path.choose_feed({"class_ab": class_ab, "class_a": class_a}, LIMIT) == expected
    assert input_path.choose_feed({"class_a": class_a, "class_ab": class_ab}, LIMIT) == expected


def test_only_the_closing_feed_is_picked():
    candidates = {"class_ab": figures(1e-9, -0.01), "class_a": figures(24e-9, 0.3)}
    assert input_path.feed_margin(candidates["class_ab"], LIMIT) < 0
    assert input_path.choose_feed(candidates, LIMIT) == ("class_a", "closes")


def test_none_closes_gives_the_nearest():
    candidates = {"class_ab": figures(40e-9, 0.2), "class_a": figures(1e-9, -0.02)}
    assert input_path.choose_feed(candidates, LIMIT) == ("class_a", "nearest")


def test_no_candidates():
    with pytest.raises(input_path.InputPathError, match="no feed candidates"):
        input_path.choose_feed({}, LIMIT)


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
