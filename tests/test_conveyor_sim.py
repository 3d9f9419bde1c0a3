"""The engine's conveyor figures against runs of the whole rectifier's benches, at the corner where each binds."""

import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import spice
from breve_sizer import conveyor, stability, tables, transient

ROOT = spice.ROOT
NETLISTS = ROOT / "build" / "netlists"
CELLS = [NETLISTS / f"{cell}.spice" for cell in ("mos_resistor", "core_mirror", "rectifier", "rectifier_loop")]
LOOP_CORNER = "ss_hot"
FEED_CORNER = "ff_cold"
TOLERANCE = 0.2


class Miss(AssertionError):
    """A listed miss: the engine and the bench disagree by more than the tolerance."""


def bench_text(bench, corner):
    process, temperature = tables.CORNERS[corner]
    return spice.bench_deck(ROOT / "benches" / bench, CELLS, corner=process, temp=temperature)


def run_in_folder(bench, corner, folder, deck=None):
    """Run a bench deck at one corner in folder, which keeps the files it writes."""
    spice.run_in(folder, deck if deck is not None else bench_text(bench, corner))
    return folder


@pytest.fixture(scope="module")
def loop_bench(sized):
    with tempfile.TemporaryDirectory(prefix="conveyor_loop_") as folder:
        folder = run_in_folder("stability.sp", LOOP_CORNER, Path(folder))
        figures = stability.stability(folder)
        frequency, gain = stability.read_point(folder, "vref")[""]
        yield figures, conveyor.gain_db_at(frequency, gain, 100e3)


def test_least_margin_against_the_stability_bench(sized, loop_bench):
    figures, _ = loop_bench
    predicted = sized[1]["input_path"]["corners"][LOOP_CORNER]["least_margin"]
    simulated = min(figures[f"phase_margin_{point}_deg"] for point in stability.POINTS)
    assert predicted == pytest.approx(simulated, rel=TOLERANCE)


def test_loop_gain_at_100khz_against_the_stability_bench(sized, loop_bench):
    _, simulated_db = loop_bench
    predicted_db = sized[1]["input_path"]["corners"][LOOP_CORNER]["gain_100khz_db"]
    ratio = 10 ** ((predicted_db - simulated_db) / 20)
    if abs(ratio - 1) > TOLERANCE:
        raise Miss(f"the engine gives {predicted_db:.1f} dB, the bench {simulated_db:.1f} dB")


def test_feed_error_against_the_feed_error_bench(sized):
    with tempfile.TemporaryDirectory(prefix="conveyor_feed_") as folder:
        figures = stability.feed_error(run_in_folder("feed_error.sp", FEED_CORNER, Path(folder)))
    predicted = sized[1]["input_path"]["corners"][FEED_CORNER]["feed_error"] * 1e9
    if abs(predicted / figures["feed_error_na"] - 1) > TOLERANCE:
        raise Miss(f"the engine gives {predicted:.1f} nA, the bench {figures['feed_error_na']:.1f} nA")


def half_means(cells, corner, frequency, periods):
    """Each core's mean current over the last period of a 100 mV sine, the mirror nodes included."""
    process, temperature = tables.CORNERS[corner]
    step = 1 / (frequency * 400)
    deck = "\n".join([
        "* each half's mean through the conveyor's feeds, M8 to M11 included",
        f".lib {spice.pdk_root() / spice.MODELS} {process}", f".temp {temperature}", cells,
        "Vdd vdd 0 1.8", "Ibias vdd ibias 2u", "Vref vref 0 0.9",
        f"Vin vin vref dc 0 sin(0 0.1 {frequency:g})",
        "Xpath vdd 0 vin a bp bn ibias 0 0 a input_path_loop",
        "Xra vdd 0 a mos_resistor",
        "Vcore_p bp bp_core 0", "Vcore_n bn bn_core 0", f"Vout s 0 {conveyor.OUT_LEVEL:g}",
        "Xcore_p bp_core s 0 core_mirror", "Xcore_n bn_core s 0 core_mirror",
        ".control",
        f"tran {step:g} {periods / frequency:g} {(periods - 1) / frequency:g}",
        "let span = time[length(time) - 1] - time[0]",
        "let positive_charge = integ(i(vcore_p))",
        "let negative_charge = integ(i(vcore_n))",
        "let positive_mean = (positive_charge[length(time) - 1] - positive_charge[0]) / span",
        "let negative_mean = (negative_charge[length(time) - 1] - negative_charge[0]) / span",
        "print positive_mean negative_mean",
        ".endc", ".end", ""])
    return spice.collect(spice.simulate(deck, name=f"halves_{corner}"), expect=("positive_mean", "negative_mean"))


@pytest.mark.xfail(strict=False, raises=Miss,
                   reason="at ss_hot the positive half keeps 0.134 of its 100 kHz mean at 10 MHz and the"
                          " negative half 0.036: M8/M9 (12 fingers of 4/2 um) load the negative feed")
def test_each_half_keeps_its_10mhz_mean_through_the_mirrors(sized):
    """Design review row 37: a signed current through M8/M9 cost one half 3.6% more than the other at 10 MHz."""
    checked, _ = sized
    cells = conveyor.netlists(checked["devices"], checked["capacitors"])
    slow = half_means(cells, "ss_hot", 100e3, 3)
    fast = half_means(cells, "ss_hot", 10e6, 40)
    ratios = {half: fast[f"{half}_mean"] / slow[f"{half}_mean"] for half in ("positive", "negative")}
    assert all(value > 0 for value in ratios.values()), ratios
    if abs(ratios["positive"] - ratios["negative"]) > 0.02:
        raise Miss(f"10 MHz over 100 kHz: positive {ratios['positive']:.3f}, negative {ratios['negative']:.3f}")


# Tracking and supply against the whole rectifier

@pytest.fixture(scope="module")
def tracking_bench():
    """Node A's mean over VIN's at 10 mV and 100 kHz on the small_signal bench, where the engine runs it."""
    corner = conveyor.TRACKING_CORNER
    deck = bench_text("small_signal.sp", corner)
    written = "wrdata small_signal.txt vin_rel vout_rel"
    assert written in deck
    deck = deck.replace(written, "let a_rel = v(xdut.a) - v(vref)\nwrdata small_signal.txt vin_rel a_rel")
    deck = "* small_signal with node A written\n" + deck.partition("\n")[2]
    with tempfile.TemporaryDirectory(prefix="conveyor_tracking_") as folder:
        folder = run_in_folder("small_signal.sp", corner, Path(folder), deck=deck)
        wave = conveyor.columns((folder / "small_signal.txt").read_text(), "small_signal.txt")
    return conveyor.tracking(wave)


def test_tracking_against_the_small_signal_bench(sized, tracking_bench):
    assert sized[1]["input_path"]["tracking"]["corner"] == conveyor.TRACKING_CORNER
    assert sized[1]["input_path"]["tracking"]["value"] == pytest.approx(tracking_bench, rel=TOLERANCE)


# The loss, not the ratio, is the term that the 10 mV budget carries
def test_tracking_loss_against_the_small_signal_bench(sized, tracking_bench):
    predicted = 1 - sized[1]["input_path"]["tracking"]["value"]
    simulated = 1 - tracking_bench
    assert simulated > 0
    if abs(predicted / simulated - 1) > TOLERANCE:
        raise Miss(f"the engine loses {predicted * 100:.2f}%, the bench {simulated * 100:.2f}%")


def path_supply(corner):
    """Current from VDD into the input path, RA's bias and IBIAS in the whole rectifier, VIN at VREF."""
    process, temperature = tables.CORNERS[corner]
    rectifier = (NETLISTS / "rectifier.spice").read_text()
    taps = {"Xinput VDD ": "Xinput VDD_PATH ", "Xra VDD ": "Xra VDD_RA "}
    for original, tapped in taps.items():
        assert rectifier.count(original) == 1, original
        rectifier = rectifier.replace(original, tapped)
    opening = rectifier.index("\n", rectifier.index(".subckt rectifier "))
    while rectifier.startswith("\n+", opening):
        opening = rectifier.index("\n", opening + 1)
    rectifier = (rectifier[:opening] + "\nVpath VDD VDD_PATH 0\nVra_supply VDD VDD_RA 0" + rectifier[opening:])
    cells = "\n".join((NETLISTS / f"{cell}.spice").read_text() for cell in ("mos_resistor", "core_mirror"))
    pins = " ".join(f"trim{half}{bit}" for half in "pn" for bit in range(5))
    deck = "\n".join([
        "* the input path's supply inside the whole rectifier at VREF",
        f".lib {spice.pdk_root() / spice.MODELS} {process}", f".temp {temperature}", cells, rectifier,
        f".include {NETLISTS / 'trim_code.param'}",
        "Vdd vdd 0 1.8", "Ibias vdd ibias 2u", "Iclp vdd iclp 0", "Icln vdd icln 0",
        "Eref vin 0 vref 0 1",
        *(f"V{pin} {pin} 0 {{{pin}*1.8}}" for pin in pins.split()),
        f"Xdut vdd 0 vin vref vout ibias iclp icln {pins} rectifier",
        "Cload vout 0 0.5p",
        ".control", "op",
        "let path_supply = i(v.xdut.vpath) + i(v.xdut.vra_supply) + 2u",
        "print path_supply", ".endc", ".end", ""])
    return spice.collect(spice.simulate(deck, name=f"path_supply_{corner}"), expect=("path_supply",))["path_supply"]


def test_path_supply_against_the_whole_rectifier(sized):
    corner = FEED_CORNER
    predicted = sized[1]["input_path"]["corners"][corner]["supply"]
    simulated = path_supply(corner)
    assert simulated > 10e-6
    assert predicted == pytest.approx(simulated, rel=TOLERANCE)


# The feed row at every corner

@pytest.fixture(scope="module")
def feed_benches():
    def one(corner):
        with tempfile.TemporaryDirectory(prefix=f"feed_{corner}_") as folder:
            return corner, stability.feed_error(run_in_folder("feed_error.sp", corner, Path(folder)))

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, tables.CORNERS))


@pytest.mark.parametrize("corner", list(tables.CORNERS))
def test_feed_error_row_at_every_corner(sized, feed_benches, corner):
    """Design review row 21: each sink copy's DC error at VREF +/- 10 mV, held to the feed row."""
    limit = sized[1]["input_path"]["worst_feed"]["limit"] * 1e9
    assert 0 < feed_benches[corner]["feed_error_na"] <= limit, feed_benches[corner]


def test_study_supply_against_the_supply_bench(sized):
    """The study's planned supply at its worst corner against the whole rectifier's mean at 100 mV and 100 kHz."""
    supply = sized[1]["level"]["supply"]
    with tempfile.TemporaryDirectory(prefix="study_supply_") as folder:
        simulated = transient.supply(run_in_folder("supply.sp", supply["corner"], Path(folder)))["idd_ua"]
    assert supply["total"] * 1e6 == pytest.approx(simulated, rel=TOLERANCE)
