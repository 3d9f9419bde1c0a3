"""Input-path figures against a second simulation or a hand calculation."""

from pathlib import Path

import pytest

import spice
from breve_sizer import render, spec, tables

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


def _device(name, entry, drain, gate, source, body):
    return (f"X{name} {drain} {gate} {source} {body} {render.KIT_NAMES[entry['model']]}"
            f" W={entry['w'] * entry['nf']:.6g} L={entry['l']:.6g} nf={entry['nf']}")


def _deck(title, corner, body, control):
    process, temperature = tables.CORNERS[corner]
    lines = [f"* {title}", f".lib {spice.pdk_root() / spice.MODELS} {process}", f".temp {temperature}",
             f"Vdd vdd 0 {VDD}", *body, ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _catch(devices, ibias):
    """One half's catch on BP, its load from the bias line."""
    return [
        f"Ibias vdd ibias {ibias}",
        _device("MBI1", devices["MBI1"], "ibias", "ibias", "0", "0"),
        _device("MBI2", devices["MBI2"], "pb", "ibias", "0", "0"),
        _device("MBI3", devices["MBI3"], "pb", "pb", "vdd", "vdd"),
        _device("MK1", devices["MK1"], "vdd", "g1", "bp", "0"),
        _device("MKA1", devices["MKA1"], "g1", "bp", "0", "0"),
        _device("MKL1", devices["MKL1"], "g1", "pb", "vdd", "vdd"),
    ]


def catch_deck(devices, corner, reverse, ibias):
    body = [
        *_catch(devices, ibias),
        "Irev bp 0 1e-9",
    ]
    control = [
        f"dc irev 1e-9 {reverse:.6g} {(reverse - 1e-9) * 0.999999:.6g}",
        "let level_v = v(bp)[0]",
        "let loaded_v = v(bp)[1]",
        "let move_mv = (level_v - loaded_v) * 1000",
        "print level_v loaded_v move_mv",
    ]
    return _deck("catch: one half's MK1, MKA1 and MKL1 from the bias line, BP drawn down by a reverse current",
                 corner, body, control)


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_catch_against_simulation(sized, corner):
    checked, predictions = sized
    catch = predictions["input_path"]["catch"]
    ibias = spec.load(ROOT / "spec" / "rectifier.yaml")["design"]["planning"]["ibias"]
    figures = spice.collect(spice.simulate(catch_deck(checked["devices"], corner, catch["reverse"], ibias),
                                           name=f"catch_{corner}"), expect=("level_v", "loaded_v", "move_mv"))
    assert figures["level_v"] == pytest.approx(catch["levels"][corner], abs=0.01)
    if corner == "ff_hot":
        # The engine's move is at this corner; a factor of 2 either way must show
        assert abs(catch["move"] * 1e3 - figures["move_mv"]) <= abs(figures["move_mv"]) / 3
        assert figures["move_mv"] > 0


def published_deck(corner, current):
    body = [
        f"In vdd dn {current}",
        "Xn dn dn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1",
        f"Ip dp 0 {current}",
        "Xp dp dp vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1",
    ]
    control = ["op", "let stack_v = v(dn) + (v(vdd) - v(dp))", "print stack_v"]
    return _deck("published follower: one 5/1 um NMOS and one PMOS diode at the bias current", corner, body, control)


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_published_range_against_simulation(sized, corner):
    """Equation (7): the published follower leaves one NMOS and one PMOS gate voltage to each rail."""
    published = sized[1]["input_path"]["published"][corner]
    figures = spice.collect(spice.simulate(published_deck(corner, 10e-6), name=f"published_{corner}"),
                            expect=("stack_v",))
    assert published["lowest"] == pytest.approx(figures["stack_v"], abs=0.01)
    assert published["below"] == pytest.approx(VDD / 2 - figures["stack_v"], abs=0.01)


class Miss(AssertionError):
    """A listed miss."""


def test_clip_current_by_hand(sized):
    """A half clips fully near its peak current, 100 mV over RA, plus what the feed adds."""
    path = sized[1]["input_path"]
    large = spec.load(ROOT / "spec" / "rectifier.yaml")["targets"]["peak_large"]
    for corner, entry in path["corners"].items():
        by_hand = large / entry["ra_ohm"]
        for side in ("positive", "negative"):
            assert entry["clip_current"][side] > 0, (corner, side)
            if abs(entry["clip_current"][side] / by_hand - 1) > 0.1:
                raise Miss(f"{corner} {side}: {entry['clip_current'][side] * 1e6:.2f} uA against"
                           f" {by_hand * 1e6:.2f} uA by hand")


def forward_deck(devices, corner, ibias, forward):
    body = [
        *_catch(devices, ibias),
        "Vcore bp core 0",
        *(_device(f"M19_{unit}", devices["M19"], "core", "core", "0", "0") for unit in range(devices["M19"]["units"])),
        f"Ifeed vdd feed {forward[0]:.6g}",
        "Vfeed feed bp 0",
    ]
    control = [
        f"dc ifeed {forward[0]:.6g} {forward[1]:.6g} {forward[1] - forward[0]:.6g}",
        "let lost_small_na = (i(vfeed)[0] - i(vcore)[0]) * 1e9",
        "let lost_large_na = (i(vfeed)[1] - i(vcore)[1]) * 1e9",
        "print lost_small_na lost_large_na",
    ]
    return _deck("forward feed: the catch in place on BP while a core carries the feed", corner, body, control)


@pytest.mark.parametrize("corner", ["tt", "ff_hot", "ss_cold"])
def test_catch_leaves_the_forward_feed_to_the_core(sized, corner):
    """The catch only sources: with 2 and 26 uA fed forward, the core carries all but a few nA."""
    checked, _ = sized
    ibias = spec.load(ROOT / "spec" / "rectifier.yaml")["design"]["planning"]["ibias"]
    figures = spice.collect(spice.simulate(forward_deck(checked["devices"], corner, ibias, (2e-6, 26e-6)),
                                           name=f"forward_{corner}"), expect=("lost_small_na", "lost_large_na"))
    assert abs(figures["lost_small_na"]) <= 5
    assert abs(figures["lost_large_na"]) <= 5
