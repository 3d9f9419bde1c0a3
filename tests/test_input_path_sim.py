"""Second simulations of the engine's input-path figures, each at the corner where it binds."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

import spice
from breve_sizer import render, spec as spec_module, tables

ROOT = spice.ROOT
BENCH = ROOT / "benches" / "input_path_dc.sp"
LOOP_BENCH = ROOT / "benches" / "input_loop_ac.sp"
MEAN_BENCH = ROOT / "benches" / "input_path_mean.sp"
SPEC = ROOT / "spec" / "rectifier.yaml"

FEED_CORNER = "ss_hot"
RANGE_CORNER = "ss_cold"

# The sweep of follower.input_range: 0.45 V each way in 2.5 mV steps
SPAN = 0.45
STEP = 2.5e-3

# The cores' outputs sit where the output mirror holds them, near 1.2 V
OUT_LEVEL = 1.2

# The devices whose saturation the engine checks in a class-AB path, in its own order
CHECKED = ("MO1", "MO2", "MO3", "MO6", "MO6C", "MO9", "MC1", "MC2", "M2", "M3", "M6", "M7", "M9", "MBI4", "MBI5")

POINTS = ("up_small", "down_small", "up_large", "down_large")
FIGURES = (*(f"{kind}_{point}" for point in POINTS for kind in ("ir", "into_bp", "into_bn")),
           *(f"{side}_{name.lower()}" for side in ("below", "above") for name in CHECKED))


def write_cells(texts, folder):
    render.write_all(texts, folder)
    return [folder / f"{cell}.spice" for cell in texts]


def bench_params():
    """The specification's targets and the parameters that every bench here takes from it."""
    specification = spec_module.load(SPEC)
    targets = specification["targets"]
    return targets, {"ibias": specification["design"]["planning"]["ibias"], "small": targets["peak_small"],
                     "large": targets["peak_large"], "out_level": OUT_LEVEL}


@pytest.fixture(scope="module")
def runs(sized, tmp_path_factory):
    """The bench at both corners, started at once, as futures."""
    cells = write_cells(render.render_cells(sized[0], cells=render.PARTS),
                        tmp_path_factory.mktemp("input_path_sim"))
    targets, params = bench_params()
    params.update(span=SPAN, step=STEP)

    def options(corner):
        process, temperature = tables.CORNERS[corner]
        return {"corner": process, "temp": temperature, "vdd": targets["vdd"], "params": params, "expect": FIGURES}

    # Two workers keep to the machine's limit of two heavy processes
    with ThreadPoolExecutor(max_workers=2) as pool:
        yield {corner: pool.submit(spice.run_bench, BENCH, cells, **options(corner))
               for corner in (FEED_CORNER, RANGE_CORNER)}


def feed_errors(figures):
    """follower.feed_errors on the bench's currents, with RA's own current as the reference."""
    gain_positive = figures["into_bp_up_large"] / figures["ir_up_large"]
    gain_negative = figures["into_bn_down_large"] / -figures["ir_down_large"]
    return {
        "positive": {"on": figures["into_bp_up_small"] - gain_positive * figures["ir_up_small"],
                     "off": max(figures["into_bp_down_small"], 0.0)},
        "negative": {"on": figures["into_bn_down_small"] + gain_negative * figures["ir_down_small"],
                     "off": max(figures["into_bn_up_small"], 0.0)},
    }


def input_range(figures, side):
    """(offset, device) at which the first checked device leaves saturation on one side of VREF."""
    offset, name = min((figures[f"{side}_{name.lower()}"], name) for name in CHECKED)
    return (SPAN, "none within the span") if offset >= SPAN else (offset, name)


# Feed error at VREF + small


@pytest.mark.parametrize("feed, side", [("positive", "on"), ("negative", "off")])
def test_feed_error_matches_simulation(runs, sized, feed, side):
    predictions = sized[1]["input_path"]
    chosen = predictions["feed"]
    predicted = predictions["candidates"][chosen]["errors"][FEED_CORNER][feed][side]
    simulated = feed_errors(runs[FEED_CORNER].result())[feed][side]
    print(f"{chosen} {feed} {side} error at {FEED_CORNER}: predicted {predicted * 1e9:.2f} nA,"
          f" simulated {simulated * 1e9:.2f} nA")
    assert abs(predicted - simulated) <= abs(simulated) / 3, (
        f"{feed} {side} error at {FEED_CORNER}: predicted {predicted * 1e9:.2f} nA,"
        f" simulated {simulated * 1e9:.2f} nA")


# Input range about VREF

@pytest.mark.parametrize("side", ["below", "above"])
def test_input_range_matches_simulation(runs, sized, side):
    predicted = sized[1]["input_path"]["corners"][RANGE_CORNER]["range"][side]
    simulated, device = input_range(runs[RANGE_CORNER].result(), side)
    print(f"range {side} VREF at {RANGE_CORNER}: predicted {predicted:.4f} V, simulated {simulated:.4f} V ({device})")
    assert abs(predicted - simulated) <= 0.15 * simulated, (
        f"range {side} VREF at {RANGE_CORNER}: predicted {predicted:.4f} V, simulated {simulated:.4f} V")


@pytest.mark.parametrize("side", ["below", "above"])
def test_input_range_device_matches_simulation(runs, sized, side):
    predicted = sized[1]["input_path"]["corners"][RANGE_CORNER]["range"][f"{side}_device"]
    simulated, device = input_range(runs[RANGE_CORNER].result(), side)
    assert device == predicted, (
        f"range {side} VREF at {RANGE_CORNER}: predicted {predicted}, simulated {device} at {simulated:.4f} V")


# Loop phase margin at VREF - 100 mV, the engine's worst point


@pytest.mark.parametrize("corner", [RANGE_CORNER])
def test_phase_margin_matches_simulation(sized, tmp_path, corner):
    checked, predictions = sized
    texts = render.render_cells(checked, cells=("mos_resistor", "core_mirror", "input_path_loop"))
    cells = write_cells(texts, tmp_path)
    targets, params = bench_params()
    params["vin"] = targets["vdd"] / 2 - targets["peak_large"]
    process, temperature = tables.CORNERS[corner]
    figures = spice.run_bench(LOOP_BENCH, cells, corner=process,
                              temp=temperature, vdd=targets["vdd"], params=params,
                              expect=("crossing_hz", "phase_margin_deg"))
    entry = predictions["input_path"]["corners"][corner]
    margin, crossing = entry["phase_margin"][2], entry["crossing_hz"][2]
    print(f"loop at VREF - large, {corner}: predicted {margin:.1f} deg at {crossing / 1e6:.2f} MHz,"
          f" simulated {figures['phase_margin_deg']:.1f} deg at {figures['crossing_hz'] / 1e6:.2f} MHz")
    assert abs(margin - figures["phase_margin_deg"]) <= 10
    assert abs(crossing / figures["crossing_hz"] - 1) <= 0.3


# The 10 mV budget's terms, the path's supply and equation (8)'s highest BP and BN at ss 125 C

MEAN_POINTS = 16


@pytest.fixture(scope="module")
def mean_run(sized, tmp_path_factory):
    cells = write_cells(render.render_cells(sized[0], cells=render.PARTS),
                        tmp_path_factory.mktemp("input_path_mean"))
    targets, params = bench_params()
    process, temperature = tables.CORNERS[FEED_CORNER]
    expect = ("supply_at_vref", "ir_up_large", "into_bp_up_large", "bp_up_large", "ir_down_large",
              "into_bn_down_large", "bn_down_large",
              *(f"{kind}_{index}" for index in range(MEAN_POINTS) for kind in ("ir", "into_bp", "into_bn")))
    figures = spice.run_bench(MEAN_BENCH, cells, corner=process,
                              temp=temperature, vdd=targets["vdd"], params=params, expect=expect)
    return figures, params


def shares(figures, small, large):
    """The tracking and feed shares of the mean, as follower.tracking_share and mean_share define them."""
    phase = (np.arange(MEAN_POINTS) + 0.5) / MEAN_POINTS * 2 * np.pi
    offsets = small * np.sin(phase)
    ir, into_bp, into_bn = (np.array([figures[f"{kind}_{index}"] for index in range(MEAN_POINTS)])
                            for kind in ("ir", "into_bp", "into_bn"))
    gain_positive, gain_negative = figures["ir_up_large"] / large, -figures["ir_down_large"] / large
    tracking = (np.mean(np.maximum(ir, 0) / gain_positive + np.maximum(-ir, 0) / gain_negative)
                / np.mean(np.abs(offsets)) - 1)
    feed_positive = figures["into_bp_up_large"] / figures["ir_up_large"]
    feed_negative = figures["into_bn_down_large"] / -figures["ir_down_large"]
    feeds = (np.mean(np.maximum(into_bp, 0) / feed_positive + np.maximum(into_bn, 0) / feed_negative)
             / np.mean(np.abs(ir)) - 1)
    return float(tracking), float(feeds)


@pytest.mark.parametrize("term", ["ota", "feeds"])
def test_budget_terms_match_simulation(mean_run, sized, term):
    figures, params = mean_run
    tracking, feeds = shares(figures, params["small"], params["large"])
    simulated = {"ota": tracking, "feeds": feeds}[term]
    budget = sized[1]["input_path"]["budget"]
    assert budget["corner"] == FEED_CORNER
    print(f"10 mV budget, {term}: predicted {budget[term] * 100:+.2f}%, simulated {simulated * 100:+.2f}%"
          f" ({MEAN_POINTS} points against the engine's 64)")
    assert abs(budget[term] - simulated) <= abs(simulated) / 3


def test_supply_matches_simulation(mean_run, sized):
    figures, params = mean_run
    predicted = sum(sized[1]["input_path"]["corners"][FEED_CORNER]["supply"].values())
    simulated = figures["supply_at_vref"] + params["ibias"]
    assert predicted == pytest.approx(simulated, rel=0.05)


@pytest.mark.parametrize("node, figure", [("BP", "bp_up_large"), ("BN", "bn_down_large")])
def test_node_high_matches_simulation(mean_run, sized, node, figure):
    figures, _ = mean_run
    predicted = sized[1]["input_path"]["corners"][FEED_CORNER]["nodes"][node]["high"]
    assert predicted == pytest.approx(figures[figure], abs=0.01)
