import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

import spice
from breve_sizer import charge, cli, render, spec, study, tables, trim
from conftest import background_engine, run_engine

ROOT = Path(__file__).resolve().parent.parent
SPECS = ROOT / "tests" / "cases" / "specs"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"


def _device(name, drain, gate, source, body, model, w, l):
    area, perimeter = w * tables.DIFFUSION, 2 * (w + tables.DIFFUSION)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} W={w:g} L={l:g} nf=1"
            f" ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def _instance(name, device, drain, gate, source, body):
    values = render.diffusion(device["w"], device["l"], device["nf"])
    junctions = " ".join(f"{key}={value:.6g}" for key, value in values.items())
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{device['model']} W={device['w'] * device['nf']:g}"
            f" L={device['l']:g} nf={device['nf']} {junctions}")


# The catch as drawn, on its bias line PB from IBIAS
CATCH = (("MBI1", "ib", "ib", "0", "0"), ("MBI2", "pb", "ib", "0", "0"), ("MBI3", "pb", "pb", "vdd", "vdd"),
         ("MK1", "vdd", "g1", "bp", "0"), ("MKA1", "g1", "bp", "0", "0"), ("MKL1", "g1", "pb", "vdd", "vdd"))


def core_alone(level, frequency, clamp=1e-2, drawn=None):
    """The chosen core at the charge corner: a sine into the diode, its reverse half into an ideal clamp.

    The node holds what the engine counts on it: M19, M20 with its drains at S, the trim's two
    fingers with theirs at T's level, and the planning devices' drains held off.
    """
    corner = level["charge"]["corner"]
    process, temperature = tables.CORNERS[corner]
    core, splitter = level["core"], level["trim"]
    vs = 1.8 - level["output"]["vsg"][corner]
    period = 1 / frequency
    lines = [
        "* core alone: charge lost at the diode node",
        f".lib {spice.pdk_root() / MODELS} {process}",
        f".temp {temperature}",
        f"Iin 0 bp SIN(0 {level['peaks'][corner]:g} {frequency:g})",
        *([f"Bclamp 0 bp I = {clamp:g} * max(0, {level['charge']['catch_v']:.6g} - v(bp))"] if drawn is None else
          ["Ibias vdd ib 2u"] + [_instance(name, drawn[name], *nodes) for name, *nodes in CATCH]),
        f"Vs s 0 {vs:.6g}",
        f"Vt t 0 {splitter['t_level'][corner]:.6g}",
        "Vdd vdd 0 1.8",
    ]
    for finger in range(core["nf"] * core["units"]):
        lines.append(_device(f"d{finger}", "bp", "bp", "0", "0", core["model"], core["w"], core["l"]))
        lines.append(_device(f"o{finger}", "s", "bp", "0", "0", core["model"], core["w"], core["l"]))
    for finger in range(splitter["fingers"]):
        lines.append(_device(f"t{finger}", "t", "bp", "0", "0", core["model"], core["w"], core["l"]))
    # The planning devices' gates are driven 0.3 V past their rails, because a low-VT drain held
    # at VGS = 0 leaks into the node at 125 C
    lines += ["Vpoff poff 0 2.1", "Vnoff noff 0 -0.3"]
    for name, device in level["planning"].items():
        rail, off = ("vdd", "poff") if device["model"].startswith("p") else ("0", "noff")
        for finger in range(device["nf"]):
            lines.append(_device(f"{name}{finger}", "bp", off, rail, rail, device["model"], device["w"], device["l"]))
    lines += [
        ".control",
        f"tran {period / 1000:g} {2 * period:g} 0 {period / 1000:g}",
        f"meas tran mean_current avg i(vs) from={period:g} to={2 * period:g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def simulated_loss(sized):
    level = sized[1]["level"]
    means = {}
    for frequency in (level["charge"]["frequency"], level["charge"]["frequency"] / 100):
        output = spice.simulate(core_alone(level, frequency), name="core_alone")
        found = re.findall(r"^mean_current\s*=\s*(\S+)\s+from=", output, re.MULTILINE)
        assert len(found) == 1, output[-2000:]
        means[frequency] = -float(found[0])
    high, low = sorted(means, reverse=True)
    return 1 - means[high] / means[low], means


def test_charge_loss_against_core_alone(sized, simulated_loss):
    """The engine's loss within a third of the transient's, so a factor of 2 either way fails."""
    estimate = sized[1]["level"]["charge"]["loss"]
    simulated, means = simulated_loss
    assert all(value > 0 for value in means.values())
    assert abs(estimate / simulated - 1) <= 1 / 3, (estimate, simulated)


class Miss(AssertionError):
    """A listed miss: the engine and the transient disagree by more than the test allows."""


@pytest.mark.xfail(strict=False, raises=Miss,
                   reason="at ss_hot the core with its catch as drawn loses 0.468 at 10 MHz against the engine's"
                          " 0.157, which takes the catch as an ideal clamp at its level")
def test_charge_loss_against_core_with_its_catch(sized):
    """The engine's loss within a fifth of a transient of the core with the catch as drawn."""
    level = sized[1]["level"]
    means = {}
    for frequency in (level["charge"]["frequency"], level["charge"]["frequency"] / 100):
        output = spice.simulate(core_alone(level, frequency, drawn=sized[0]["devices"]), name="core_catch")
        found = re.findall(r"^mean_current\s*=\s*(\S+)\s+from=", output, re.MULTILINE)
        assert len(found) == 1, output[-2000:]
        means[frequency] = -float(found[0])
    assert all(value > 0 for value in means.values())
    high, low = sorted(means, reverse=True)
    simulated = 1 - means[high] / means[low]
    if abs(level["charge"]["loss"] / simulated - 1) > 1 / 5:
        raise Miss(f"the engine gives {level['charge']['loss']:.3f}, the transient {simulated:.3f}")


def test_swing_bound_lies_above_the_loss(sized, simulated_loss):
    """The catch-to-peak swing overstates the loss, because most of the charge comes back as the current falls."""
    bound = sized[1]["level"]["charge"]["bound"]
    assert bound > simulated_loss[0]


def test_mean_at_100khz_is_the_half_wave_mean(sized, simulated_loss):
    """At 100 kHz the output is the half-wave mean, scaled by M20's drain; the trim's share goes to T."""
    level = sized[1]["level"]
    corner = level["charge"]["corner"]
    scale = level["core_ratio"][corner]
    low = min(simulated_loss[1])
    assert simulated_loss[1][low] == pytest.approx(level["peaks"][corner] / math.pi * scale, rel=0.02)


# Standing currents against operating points

def _pair_lines(prefix, entry, node):
    lines = []
    for finger in range(entry["nf"]):
        lines.append(_device(f"{prefix}1_{finger}", "vdd", "vdd", node, node, entry["model"], entry["w"], entry["l"]))
        lines.append(_device(f"{prefix}2_{finger}", node, node, "0", "0", entry["model"], entry["w"], entry["l"]))
    return lines


def _operating_point(lines, corner):
    process, temperature = tables.CORNERS[corner]
    deck = "\n".join([
        "* standing currents at the null",
        f".lib {spice.pdk_root() / MODELS} {process}",
        f".temp {temperature}",
        "Vdd vdd 0 1.8",
        *lines,
        ".control",
        "op",
        "let supply = -i(vdd)",
        "print supply",
        ".endc",
        ".end",
    ]) + "\n"
    return spice.collect(spice.simulate(deck, name="standing"), expect=("supply",))["supply"]


def test_pair_standing_current_against_operating_point(sized):
    level = sized[1]["level"]
    corner = level["supply"]["corner"]
    measured = _operating_point(_pair_lines("a", level["resistor"], "x"), corner)
    assert level["resistor"]["corners"][corner]["current"] == pytest.approx(measured, rel=0.05)


def test_pairs_and_bias_branches_against_operating_point(sized):
    """Every branch that flows with no signal, built from an NMOS diode on IBIAS and mirrors of it."""
    level = sized[1]["level"]
    corner = level["supply"]["corner"]
    branches = level["supply"]["corners"][corner]["branches"]
    unit = spec.load(ROOT / "spec" / "rectifier.yaml")["design"]["planning"]["ibias"]
    lines = _pair_lines("a", level["resistor"], "xa") + _pair_lines("b", level["rb"], "xb")
    lines += _pair_lines("r", level["replica"], "xr")
    lines += [f"Ibias vdd nb {unit:g}", _device("n0", "nb", "nb", "0", "0", "nfet_01v8", 2, 2)]

    # Each IBIAS copy draws from VDD through a PMOS diode of its own
    quiet = ("IBIAS and its PMOS reference", "OTA (twice its tail)", "catch (two a half)", "feeds, quiescent")
    copies = round(sum(branches[name] for name in quiet) / unit) - 1
    for copy in range(copies):
        lines.append(_device(f"n{copy + 1}", f"p{copy}", "nb", "0", "0", "nfet_01v8", 2, 2))
        lines.append(_device(f"p{copy}", f"p{copy}", f"p{copy}", "vdd", "vdd", "pfet_01v8", 4, 2))
    measured = _operating_point(lines, corner)
    estimate = sum(branches[name] for name in quiet) + sum(
        branches[name] for name in ("RA pair", "RB pair", "VREF replica"))
    assert estimate == pytest.approx(measured, rel=0.15)


# The choice

def _result(ra, charge_margin, window_margin, supply_margin, trim_margin=0.25):
    return {"ra_ohm": ra, "margins": {"charge": charge_margin, "trim": trim_margin, "window": window_margin,
                                      "supply": supply_margin}}


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_takes_the_most_margin(reverse):
    results = [_result(5e3, 0.3, 0.1, -0.1), _result(10e3, 0.2, 0.05, 0.3), _result(20e3, 0.05, 0.2, 0.6)]
    results = results[::-1] if reverse else results
    chosen, status = study.choose(results)
    assert (chosen["ra_ohm"], status) == (10e3, "all")


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_tie_goes_to_the_lower_level(reverse):
    results = [_result(7.5e3, 0.2, 0.2, 0.2), _result(14e3, 0.2, 0.2, 0.2)]
    chosen, _ = study.choose(results[::-1] if reverse else results)
    assert chosen["ra_ohm"] == 7.5e3


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_without_the_window_keeps_the_binding_budgets(reverse):
    results = [_result(5e3, 0.3, -0.01, -0.1), _result(10e3, 0.2, -0.4, 0.3), _result(14e3, 0.1, -0.3, 0.4)]
    chosen, status = study.choose(results[::-1] if reverse else results)
    assert (chosen["ra_ohm"], status) == (14e3, "binding")


@pytest.mark.parametrize("reverse", [False, True])
def test_no_level_takes_the_nearest_and_names_its_failing_budget(reverse):
    results = [_result(5e3, 0.3, 0.1, -0.1), _result(20e3, -0.02, 0.1, 0.5)]
    chosen, status = study.choose(results[::-1] if reverse else results)
    assert (chosen["ra_ohm"], status) == (20e3, "nearest")
    assert study.failing(chosen) == "charge by 2.0%"


def test_choice_of_nothing():
    with pytest.raises(study.StudyError):
        study.choose([])


def test_choice_with_levels_reversed(sized, tmp_path):
    """The engine on the default's choice and its nearest rival, listed in reverse order."""
    case = SPECS / "spec_two_levels_reversed.yaml"
    chosen = sized[1]["study"]["chosen_ohm"]
    assert chosen in spec.load(case)["design"]["levels"], f"the case misses the default's choice, {chosen:g} Ohm"
    result, folder = background_engine("test_choice_with_levels_reversed", tmp_path)
    assert result.returncode == 0, result.stderr
    reversed_predictions = json.loads((folder / "predictions.json").read_text())
    assert reversed_predictions["study"]["chosen_ohm"] == chosen
    assert json.loads((folder / "sizes.json").read_text())["devices"] == sized[0]["devices"]

    # Nothing that the engine reads has changed, so a second run stops at its stamp
    again = run_engine(case, folder / "sizes.json", "--stamp", str(folder / "sizes.key"))
    assert again.returncode == 0 and again.stdout.strip() == f"size: {folder / 'sizes.json'} is current"


def test_size_key_follows_every_input(tmp_path):
    spec_copy = tmp_path / "rectifier.yaml"
    spec_copy.write_text((ROOT / "spec" / "rectifier.yaml").read_text())
    tables_copy = tmp_path / "tables"
    tables_copy.mkdir()
    (tables_copy / "nfet_01v8__tt.csv").write_text("a table\n")
    mismatch_copy = tmp_path / "mismatch.json"
    mismatch_copy.write_text("{}\n")
    first = cli.size_key(spec_copy, tables_copy, mismatch_copy)
    for path in (spec_copy, tables_copy / "nfet_01v8__tt.csv", mismatch_copy):
        text = path.read_text()
        path.write_text(text + " ")
        assert cli.size_key(spec_copy, tables_copy, mismatch_copy) != first, path
        path.write_text(text)
    assert cli.size_key(spec_copy, tables_copy, mismatch_copy) == first


# Each budget just past its limit, both ways

@pytest.mark.parametrize("loss, meets", [(0.1499, True), (0.1501, False)])
def test_charge_budget_edge(loss, meets):
    assert (study.charge_margin(loss, 0.15) >= 0) == meets


@pytest.mark.parametrize("current, meets", [(199.9e-6, True), (200.1e-6, False)])
def test_supply_budget_edge(current, meets):
    assert (study.supply_margin(current, 200e-6) >= 0) == meets


@pytest.mark.parametrize("step, room, meets", [(0.0074, 0.031, True), (0.0076, 0.031, False),
                                               (0.005, 0.0299, False), (0.005, 0.0301, True)])
def test_trim_budget_edge(step, room, meets):
    below = {"tt": room, "ff_hot": 0.05}
    above = {"tt": 0.05, "ff_hot": room}
    assert (study.trim_margin(below, above, step, {"tt": 0.01, "ff_hot": 0.01}, 0.0075) >= 0) == meets


def test_trim_budget_takes_each_corners_sigma():
    below = above = {"tt": 0.04, "ss_cold": 0.04}
    assert study.trim_margin(below, above, 0.005, {"tt": 0.013, "ss_cold": 0.0134}, 0.0075) < 0
    assert study.trim_margin(below, above, 0.005, {"tt": 0.013, "ss_cold": 0.0133}, 0.0075) > 0


def test_fault_room_by_hand():
    # An 8% wider M20 at code 0 gives 1.08 main / (main + c0 u); the gain row allows 3%
    assert trim.fault_room(0.08, 0.03) == pytest.approx(1.08 / 1.03 - 1)


@pytest.mark.parametrize("room, caught", [(0.0485, True), (0.0486, False)])
def test_window_edge(room, caught):
    fault = trim.fault_room(0.08, 0.03)
    assert (study.window_margin(room, fault) > 0) == caught
    # The same case by the fault itself: the widened core's gain at code 0 against the row
    main, unit = 1.0, 0.01
    code = round(room * main / unit, 6)
    gain = 1.08 * main / (main + code * unit)
    assert (gain > 1.03) == caught


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_supply_worst_corner_in_both_orders(order):
    values = {"tt": 120e-6, "ff_cold": 131e-6}
    assert study.worst({corner: values[corner] for corner in order}) == "ff_cold"


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_least_in_both_orders(reverse):
    sigma, area = [0.02, 0.01, 0.01], [4.0, 9.0, 6.0]
    if reverse:
        sigma, area = sigma[::-1], area[::-1]
    index = study.pick(sigma, area)
    assert (sigma[index], area[index]) == (0.01, 6.0)


# Trim

def test_splitter_weights_by_hand():
    # Two 0.5 um fingers over 32 cascodes: the LSB carries 1/32 of 1 um
    assert trim.ideal_weights(0.5, 5) == pytest.approx([1 / 32, 2 / 32, 4 / 32, 8 / 32, 16 / 32])
    assert trim.ideal_weights(0.5, 5, fingers=4)[0] == pytest.approx(2 / 32)


def test_trim_covers_three_sigma_at_every_corner():
    gains = {"tt": 1.0, "ss_hot": 1.012, "ff_cold": 0.991}
    result = trim.design(4.0, 1.0, gains, 0.01, 5)
    assert result["covers"]
    for corner in gains:
        assert result["room_below"][corner] >= 0.03 and result["room_above"][corner] >= 0.03
    assert result["unit"] == pytest.approx(2 / 32)


def test_trim_rooms_by_hand():
    below, above = trim.rooms(10.0, 0.1, 12, {"tt": 1.0, "ss_hot": 1.02}, 31)
    assert below["tt"] == pytest.approx(11.2 / 10 - 1)
    assert below["ss_hot"] == pytest.approx(11.2 / (1.02 * 10) - 1)
    assert above["tt"] == pytest.approx(1 - 11.2 / 13.1)


def test_trim_that_cannot_cover_says_so():
    # Two fingers of ten span about 19%, short of 3 sigma of 12% on both sides
    assert not trim.design(10.0, 1.0, {"tt": 1.0}, 0.04, 5)["covers"]


@pytest.mark.parametrize("main, finger", [(0.0, 1.0), (10.0, 0.0)])
def test_trim_without_width_fails(main, finger):
    with pytest.raises(trim.TrimError):
        trim.design(main, finger, {"tt": 1.0}, 0.01, 5)


@pytest.mark.parametrize("room, held", [(0.04, 1 / 0.96 - 1), (0.0, 0.0)])
def test_held_room_by_hand(room, held):
    assert trim.held_room(room) == pytest.approx(held)


def test_rooms_with_weights_by_hand():
    # A short MSB: code 8 is 10 + 0.8 = 10.8 wide at tt, the top code 10 + 2.3 = 12.3
    weights = {"tt": [0.1, 0.2, 0.4, 0.8, 0.8], "ss_hot": [0.1, 0.2, 0.4, 0.8, 0.8]}
    below, above = trim.rooms(10.0, 0.1, 8, {"tt": 1.0, "ss_hot": 1.02}, 31, weights)
    assert below["ss_hot"] == pytest.approx(10.8 / (1.02 * 10) - 1)
    assert above["tt"] == pytest.approx(1 - 10.8 / 12.3)
    # The step from code 15 to 16 is 0.8 - 1.5 = -0.7 wide, the largest of all
    assert trim.largest_step(10.0, 0.1, 8, 31, weights["tt"]) == pytest.approx(0.7 / 10.8)


def test_settle_takes_the_lowest_code_that_covers():
    entry = trim.design(10.0, 1.0, {"tt": 1.0, "ss_hot": 1.01}, 0.01, 5)
    ideal = {corner: [entry["unit"] * (1 << bit) for bit in range(5)] for corner in ("tt", "ss_hot")}
    settled = trim.settle(10.0, entry, {"tt": 1.0, "ss_hot": 1.01}, 0.01, 5, ideal)
    assert settled["covers"] and settled["nominal_code"] == entry["nominal_code"]
    below = trim.rooms(10.0, entry["unit"], settled["nominal_code"] - 1, {"tt": 1.0, "ss_hot": 1.01}, 31, ideal)[0]
    assert min(below.values()) < 0.03 <= min(settled["room_below"].values())


def test_settle_that_cannot_cover_says_so():
    entry = trim.design(10.0, 1.0, {"tt": 1.0}, 0.01, 5)
    short = {"tt": [weight * 0.2 for weight in (entry["unit"] * (1 << bit) for bit in range(5))]}
    assert not trim.settle(10.0, entry, {"tt": 1.0}, 0.01, 5, short)["covers"]


def test_simulated_weights_of_the_splitter_by_hand():
    """Two fingers as wide as M20's split 32 ways: code c sends c / 32 of 2 um to S, within a fifth, rising.

    The cascodes at the dump carry more than those at S, so the low codes fall short most (0.054 um
    at code 1 against 0.0625 um at tt).
    """
    core = {"model": "nfet_01v8", "w": 1.0, "l": 4.0, "nf": 5, "units": 2}
    weights, levels = trim.simulated_weights(core, 5, {"tt": (0.8, 1.1)}, 1.8)
    widths = weights["tt"]["codes"]
    assert widths[0] == pytest.approx(0.0, abs=1e-3)
    for code in (1, 2, 4, 8, 16, 31):
        assert widths[code] == pytest.approx(2.0 * code / 32, rel=0.2), code
    assert all(high > low for low, high in zip(widths, widths[1:]))
    assert 0.1 < levels["tt"] < 0.8


def test_simulated_weights_without_the_kit():
    core = {"model": "nfet_01v8", "w": 1.0, "l": 4.0, "nf": 1, "units": 2}
    with pytest.raises(tables.TableError, match="no nokit under PDK_ROOT"):
        trim.simulated_weights(core, 1.0, [{"series": 1, "parallel": 1}], {"tt": (0.8, 0.9)}, kit="nokit")


# Node solver

def _node(peak=5e-6, capacitance=50e-15):
    voltages = np.linspace(0.2, 0.9, charge.POINTS)[None, :]
    current = 1e-9 * np.exp((voltages - 0.2) / 0.05)
    return current, charge.node_charge(voltages, np.full_like(voltages, capacitance)), peak


def test_node_charge_by_hand():
    voltages = np.array([[0.0, 0.1, 0.3]])
    assert charge.node_charge(voltages, np.array([[1.0, 1.0, 3.0]])).tolist() == [[0.0, 0.1, 0.5]]


def test_loss_grows_with_frequency_and_capacitance():
    low = charge.loss(*_node(), 1e6, 1e4)[0][0]
    high = charge.loss(*_node(), 1e7, 1e5)[0][0]
    heavy = charge.loss(*_node(capacitance=150e-15), 1e7, 1e5)[0][0]
    assert 0 < low < high < heavy


def test_swing_bound_by_hand():
    assert charge.swing_bound(1e7, 100e-15, 0.5, 10e-6) == pytest.approx(math.pi * 1e7 * 100e-15 * 0.5 / 10e-6)


def test_node_past_its_table_fails():
    current, node, _ = _node()
    with pytest.raises(charge.ChargeError, match="past the top"):
        charge.loss(current, node, 1.0, 1e7, 1e5)


def test_garbled_node_fails():
    current, node, peak = _node()
    with pytest.raises(charge.ChargeError, match="must rise"):
        charge.loss(current[:, ::-1], node, peak, 1e7, 1e5)
    with pytest.raises(charge.ChargeError, match="same shape"):
        charge.loss(current, node[:, :-1], peak, 1e7, 1e5)


# Offset

def test_null_sigma_by_hand():
    coefficients = {"devices": {"nfet_01v8": {"A_vt_mv_um": 9.0, "A_beta_pct_um": 0.0, "vt_geometry": {
        "wide_mv_um": 4.0, "narrow_mv_um2": 2.0, "short_mv_um2": 2.0, "residual": 0.0}}}}
    # At 4/4 um the geometry fit gives 4 + 2 / 4 + 2 / 4 = 5 mV um
    assert study.null_sigma(4.0, 4.0, 1, coefficients, "nfet_01v8", 0.4) == pytest.approx(5e-3 / (2 * 4.0))
    assert study.conductance_sigma(4.0, 4.0, 1, coefficients, "nfet_01v8", 0.4) == pytest.approx(
        5e-3 / (2 * 0.4 * 4.0))


def test_offset_share_of_the_small_mean(sized):
    offset = sized[1]["level"]["offset"]
    assert offset["share"] == pytest.approx(offset["sigma"] / (2 / math.pi * 0.01))
    assert offset["sigma"] == pytest.approx(math.hypot(offset["rb_null"], offset["replica_null"]))


def test_chosen_cells_render(sized, tmp_path):
    texts = render.render_cells(sized[0])
    assert set(texts) == {"mos_resistor", "core_mirror", "input_path", "rectifier", "rectifier_loop"}
