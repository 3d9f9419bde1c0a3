import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from breve_sizer import stability
from breve_sizer.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(2, 9, 281)


def write_table(path, heads, rows):
    lines = [" ".join(f"{head:<16}" for head in heads)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Loop gains with a known margin

def straight_loop(margin, crossing=1e5):
    """|T| falls tenfold a decade through 1 at crossing, and the phase falls linearly in log f from 0
    at the first point to margin - 180 at the crossing, so both interpolate exactly."""
    decades = np.log10(FREQUENCY / FREQUENCY[0])
    at = math.log10(crossing / FREQUENCY[0])
    magnitude = 10 ** (at - decades)
    phase = np.radians((margin - 180) * decades / at)
    return magnitude * np.exp(1j * phase)


def two_pole_loop(gain, first, second):
    return gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def write_point(folder, point, plain, well, levels=(0.9,) * 6):
    write_table(folder / f"stability_{point}_dc.txt",
                ("a", "dc_a", "dc_a_well", "dc_a_closed", "dc_vout", "dc_vout_well", "dc_vout_closed"),
                [(levels[0], *levels)])
    write_table(folder / f"stability_{point}.txt", ("frequency", "loop_re", "loop_im", "loop_well_re", "loop_well_im"),
                np.column_stack([FREQUENCY, plain.real, plain.imag, well.real, well.imag]))


def write_points(folder, margins):
    """margins maps each point to its (plain, well) phase margins."""
    for point, (plain, well) in margins.items():
        write_point(folder, point, straight_loop(plain), straight_loop(well))


# Margins of a passing run, least at VREF - 100 mV
SPREAD = {"vref": (110, 109), "up10": (75, 74.5), "down10": (74, 73.8), "up30": (70, 69.6), "down30": (68, 67.7),
          "up100": (65, 64.5), "down100": (61.5, 61.2)}


def flat(**points):
    """Every point at 80 degrees in both cases but those given."""
    return {point: points.get(point, (80, 80)) for point in SPREAD}


@pytest.mark.parametrize("margin", [59.9, 60.1])
def test_margin_just_past_the_limit(margin):
    found, at = stability.crossing(FREQUENCY, straight_loop(margin))
    assert found == pytest.approx(margin, abs=1e-6)
    assert at == pytest.approx(1e5, rel=1e-9)
    assert (found >= 60) == (margin > 60)


def test_two_pole_margin_against_hand_calculation():
    gain, first, second = 1000.0, 1e3, 2e6
    # |T| = 1 where (1 + x / f1^2)(1 + x / f2^2) = A^2, x = f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    found, at = stability.crossing(FREQUENCY, two_pole_loop(gain, first, second))
    assert found == pytest.approx(margin, abs=0.05)
    assert at == pytest.approx(crossing, rel=1e-3)


@pytest.mark.parametrize("gain", [
    two_pole_loop(0.9, 1e3, 1e6),
    two_pole_loop(1.0, 1e3, 1e6),
    np.full(len(FREQUENCY), 1e9 + 0j),
    two_pole_loop(-100.0, 1e3, 1e6),
], ids=["under_one_at_start", "one_at_start", "no_crossing", "positive_feedback"])
def test_no_margin(gain):
    assert stability.crossing(FREQUENCY, gain) is None


def test_least_of_two_crossings():
    # |T| dips under 1 near 1 kHz and comes back over it before falling for good at 100 kHz
    decades = np.log10(FREQUENCY)
    magnitude = np.where(decades < 3, 10 ** (3 - decades) * 1.5, 1.5 * 10 ** (5 - decades))
    magnitude = np.where((decades > 2.9) & (decades < 3.5), 0.8, magnitude)
    phase = np.where(decades < 4, -np.radians(30) * (decades - 2), -np.radians(130))
    found, at = stability.crossing(FREQUENCY, magnitude * np.exp(1j * phase))
    assert found == pytest.approx(50, abs=1e-6)
    assert at > 1e5


def test_points_follow_the_deck():
    deck = (ROOT / "benches" / "stability.sp").read_text()
    assert re.search(r"^foreach point (.+)$", deck, re.MULTILINE).group(1).split() == list(stability.POINTS)
    offsets = dict(re.findall(r"^\.csparam offset_(\w+)=(\S+)$", deck, re.MULTILINE))
    assert offsets == {"vref": "0", "up10": "{small}", "down10": "{-small}", "up30": "{middle}",
                       "down30": "{-middle}", "up100": "{large}", "down100": "{-large}"}
    inputs = (ROOT / "tests" / "cases" / "stability.param").read_text()
    values = {name: float(value) for name, value in re.findall(r"\b(small|middle|large)=([\d.]+)\s", inputs)}
    assert values == {"small": 0.01, "middle": 0.03, "large": 0.1}


def test_figures_of_every_point(tmp_path):
    write_points(tmp_path, SPREAD)
    figures = stability.stability(tmp_path)
    assert figures["phase_margin_vref_deg"] == pytest.approx(110)
    assert figures["phase_margin_well_up10_deg"] == pytest.approx(74.5)
    assert figures["phase_margin_down30_deg"] == pytest.approx(68)
    assert figures["phase_margin_well_down100_deg"] == pytest.approx(61.2)
    assert figures["crossing_up100_khz"] == pytest.approx(100)
    assert figures["crossing_well_down10_khz"] == pytest.approx(100)
    assert figures["phase_margin_min_deg"] == pytest.approx(61.2)
    points = ("vref", "up10", "down10", "up30", "down30", "up100", "down100")
    names = {f"{figure}_{case}{point}_{unit}" for point in points for case in ("", "well_")
             for figure, unit in (("phase_margin", "deg"), ("crossing", "khz"))}
    assert set(figures) == names | {"phase_margin_min_deg"}


@pytest.mark.parametrize("case", [0, 1], ids=["plain", "well"])
@pytest.mark.parametrize("margin", [59.9, 60.1])
def test_least_margin_just_past_the_limit(tmp_path, margin, case):
    margins = dict(SPREAD)
    margins["down30"] = (margin, 67.7) if case == 0 else (68, margin)
    write_points(tmp_path, margins)
    least = stability.stability(tmp_path)["phase_margin_min_deg"]
    assert least == pytest.approx(margin, abs=1e-6)
    assert (least >= 60) == (margin > 60)


@pytest.mark.parametrize("margins, least", [
    (flat(vref=(70, 75), up100=(59.9, 80)), 59.9),
    (flat(vref=(70, 75), down100=(80, 59.9)), 59.9),
    (flat(vref=(60.1, 75), down100=(80, 62)), 60.1),
    (flat(vref=(75, 62), down100=(60.1, 80)), 60.1),
    (flat(up10=(62, 80), down30=(63, 80)), 62),
    (flat(up10=(63, 80), down30=(62, 80)), 62),
    (flat(down10=(80, 61.5), up30=(80, 64)), 61.5),
    (flat(down10=(80, 64), up30=(80, 61.5)), 61.5),
    (flat(up10=(66, 80), up30=(80, 65)), 65),
    (flat(up10=(80, 65), up30=(66, 80)), 65),
])
def test_least_margin_in_both_orders(tmp_path, margins, least):
    write_points(tmp_path, margins)
    assert stability.stability(tmp_path)["phase_margin_min_deg"] == pytest.approx(least)


@pytest.mark.parametrize("point", ["down100", "up10"])
def test_point_without_margin_leaves_out_the_least(tmp_path, point):
    write_points(tmp_path, SPREAD)
    write_point(tmp_path, point, straight_loop(61), two_pole_loop(0.5, 1e3, 1e6))
    figures = stability.stability(tmp_path)
    assert f"phase_margin_well_{point}_deg" not in figures
    assert "phase_margin_min_deg" not in figures
    assert figures[f"phase_margin_{point}_deg"] == pytest.approx(61)


@pytest.mark.parametrize("levels", [
    (0.9, 0.9, 0.9, 0.9005, 0.8527, 0.9005),
    (0.9, 0.8991, 0.9, 0.9005, 0.9005, 0.9005),
    (0.9, 0.9, 0.9, 0.9005, 0.9005, 0.9008),
], ids=["well_vout", "well_a", "closed_vout"])
def test_copies_at_different_dc_points(tmp_path, levels):
    write_points(tmp_path, SPREAD)
    write_point(tmp_path, "down30", straight_loop(65), straight_loop(65), levels=levels)
    with pytest.raises(MeasureError, match="another DC point"):
        stability.stability(tmp_path)


def test_copies_within_the_tolerance(tmp_path):
    write_points(tmp_path, SPREAD)
    write_point(tmp_path, "down30", straight_loop(65), straight_loop(65),
                levels=(0.9, 0.90005, 0.89996, 0.9005, 0.90045, 0.9005))
    assert "phase_margin_min_deg" in stability.stability(tmp_path)


def garble(path, kind):
    lines = path.read_text().splitlines()
    if kind == "missing":
        path.unlink()
    elif kind == "nan":
        lines[5] = lines[5].replace(lines[5].split()[2], "nan")
        path.write_text("\n".join(lines) + "\n")
    elif kind == "text":
        lines[5] = lines[5].replace(lines[5].split()[1], "x1.2e-3")
        path.write_text("\n".join(lines) + "\n")
    elif kind == "short_row":
        lines[5] = " ".join(lines[5].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    elif kind == "header":
        lines[0] = lines[0].replace("loop_well_im", "loop_well_ph")
        path.write_text("\n".join(lines) + "\n")
    elif kind == "frequency":
        lines[6], lines[7] = lines[7], lines[6]
        path.write_text("\n".join(lines) + "\n")
    elif kind == "one_row":
        path.write_text("\n".join(lines[:2]) + "\n")


@pytest.mark.parametrize("point", ["up100", "down10", "up30"])
@pytest.mark.parametrize("kind, message", [
    ("missing", "can't read"), ("nan", "nan or inf"), ("text", "unparsed line"), ("short_row", "unparsed line"),
    ("header", "no column loop_well_im"), ("frequency", "do not rise"), ("one_row", "1 rows"),
])
def test_garbled_loop_refused(tmp_path, point, kind, message):
    write_points(tmp_path, SPREAD)
    garble(tmp_path / f"stability_{point}.txt", kind)
    with pytest.raises(MeasureError, match=rf"stability_{point}\.txt: .*{message}"):
        stability.stability(tmp_path)


@pytest.mark.parametrize("point", ["vref", "down30"])
def test_missing_dc_point_refused(tmp_path, point):
    write_points(tmp_path, SPREAD)
    (tmp_path / f"stability_{point}_dc.txt").unlink()
    with pytest.raises(MeasureError, match=f"stability_{point}_dc.txt: can't read"):
        stability.stability(tmp_path)


# Feed error

OFFSETS = np.round(np.arange(-10, 11) * 0.01, 12)


def feed_sweep(on_positive=0.0, off_positive=0.0, on_negative=0.0, off_negative=0.0):
    """A sweep whose feeds carry gains of 1.01 and 0.99 and the given errors at +/- 10 mV, in A.

    RA is 5 kOhm, so IR is 2 uA at 10 mV and 20 uA at 100 mV.
    """
    ir = OFFSETS / 5e3
    into_bp = np.where(OFFSETS > 0, 1.01 * ir, 0.0)
    into_bn = np.where(OFFSETS < 0, -0.99 * ir, 0.0)
    small, below = np.flatnonzero(np.isclose(OFFSETS, 0.01))[0], np.flatnonzero(np.isclose(OFFSETS, -0.01))[0]
    into_bp[small] += on_positive
    into_bp[below] = off_positive
    into_bn[below] += on_negative
    into_bn[small] = off_negative
    return ir, into_bp, into_bn


def write_feed(folder, ir, into_bp, into_bn, offsets=OFFSETS):
    write_table(folder / "feed_error.txt", ("v-sweep", "offset", "ir", "into_bp", "into_bn"),
                np.column_stack([offsets, offsets, ir, into_bp, into_bn]))


@pytest.mark.parametrize("error", [25.1e-9, -25.1e-9, 24.9e-9])
@pytest.mark.parametrize("feed", ["on_positive", "on_negative"])
def test_feed_error_just_past_the_limit(tmp_path, feed, error):
    write_feed(tmp_path, *feed_sweep(**{feed: error}))
    figures = stability.feed_error(tmp_path)
    name = {"on_positive": "feed_positive_on_na", "on_negative": "feed_negative_on_na"}[feed]
    assert figures[name] == pytest.approx(error * 1e9, abs=1e-6)
    assert figures["feed_error_na"] == pytest.approx(abs(error) * 1e9, abs=1e-6)
    assert (figures["feed_error_na"] <= 25) == (abs(error) < 25e-9)


@pytest.mark.parametrize("errors, worst", [
    ({"on_positive": 30e-9, "on_negative": 10e-9}, 30),
    ({"on_positive": 10e-9, "on_negative": 30e-9}, 30),
    ({"on_positive": 10e-9, "on_negative": -30e-9}, 30),
    ({"off_positive": 26e-9, "off_negative": 12e-9}, 26),
    ({"off_positive": 12e-9, "off_negative": 26e-9}, 26),
])
def test_worst_feed_in_both_orders(tmp_path, errors, worst):
    write_feed(tmp_path, *feed_sweep(**errors))
    assert stability.feed_error(tmp_path)["feed_error_na"] == pytest.approx(worst, abs=1e-6)


def test_reverse_current_into_idle_core_is_no_error(tmp_path):
    write_feed(tmp_path, *feed_sweep(off_positive=-40e-9, off_negative=-40e-9))
    figures = stability.feed_error(tmp_path)
    assert figures["feed_positive_off_na"] == 0
    assert figures["feed_error_na"] == pytest.approx(0, abs=1e-6)


def test_gain_is_taken_out(tmp_path):
    # A feed whose error scales with the signal is left to the trim
    ir = OFFSETS / 5e3
    write_feed(tmp_path, ir, np.where(OFFSETS > 0, 1.05 * ir, 0.0), np.where(OFFSETS < 0, -0.95 * ir, 0.0))
    assert stability.feed_error(tmp_path)["feed_error_na"] == pytest.approx(0, abs=1e-6)


# Rows of the deck's own output at ff_hot (schematic, nominal trim code)
RECORDED = """\
 v-sweep           offset            ir                into_bp           into_bn
-1.0000000000e-01 -1.0000000000e-01 -1.6034840666e-05  1.4965097900e-08  1.6094937255e-05
-1.0000000000e-02 -1.0000000000e-02 -1.5478985496e-06  1.6637019637e-08  1.5988090326e-06
-1.0408340856e-17  0.0000000000e+00 -6.4832229238e-08  2.3890352929e-08  9.3578070071e-08
 1.0000000000e-02  1.0000000000e-02  1.4111321842e-06  1.4356676856e-06  1.5474715617e-08
 1.0000000000e-01  1.0000000000e-01  1.5994428659e-05  1.6088999695e-05  1.4822631966e-08
"""


def test_feed_error_of_a_recorded_run(tmp_path):
    # Hand calculation: 1.43567 - (16.0890 / 15.99443) x 1.41113 uA = 16.19 nA, and
    # 1.59881 - (16.09494 / 16.03484) x 1.54790 uA = 45.11 nA
    (tmp_path / "feed_error.txt").write_text(RECORDED)
    figures = stability.feed_error(tmp_path)
    assert figures["feed_positive_on_na"] == pytest.approx(16.19, abs=0.01)
    assert figures["feed_negative_on_na"] == pytest.approx(45.11, abs=0.01)
    assert figures["feed_error_na"] == pytest.approx(45.11, abs=0.01)


def test_sweep_without_the_small_offset_refused(tmp_path):
    offsets = np.round(np.arange(-4, 5) * 0.025, 12)
    ir = offsets / 5e3
    write_feed(tmp_path, ir, np.maximum(ir, 0), np.maximum(-ir, 0), offsets=offsets)
    with pytest.raises(MeasureError, match=r"no point at VREF \+10 mV"):
        stability.feed_error(tmp_path)


def test_resistor_current_of_the_wrong_sign_refused(tmp_path):
    ir, into_bp, into_bn = feed_sweep()
    write_feed(tmp_path, -ir, into_bp, into_bn)
    with pytest.raises(MeasureError, match="no feed gain"):
        stability.feed_error(tmp_path)


@pytest.mark.parametrize("kind, message", [("missing", "can't read"), ("nan", "nan or inf"), ("text", "unparsed line")])
def test_garbled_feed_sweep_refused(tmp_path, kind, message):
    write_feed(tmp_path, *feed_sweep())
    garble(tmp_path / "feed_error.txt", kind)
    with pytest.raises(MeasureError, match=message):
        stability.feed_error(tmp_path)


# Catch move

SUNK = np.linspace(0, 32e-6, 9)


def write_catch(folder, bp, bn, sunk=SUNK):
    write_table(folder / "catch_move.txt", ("v-sweep", "sunk", "bp", "bn"),
                np.column_stack([np.linspace(0, 1, len(sunk)), sunk, bp, bn]))


def falling(move, start=0.2):
    return start - np.linspace(0, move, len(SUNK))


@pytest.mark.parametrize("move", [0.0301, 0.0299, -0.0301])
def test_catch_move_just_past_the_limit(tmp_path, move):
    write_catch(tmp_path, falling(move), falling(0.005))
    figures = stability.catch_move(tmp_path)
    assert figures["catch_move_mv"] == pytest.approx(abs(move) * 1e3)
    assert figures["catch_level_bp_v"] == pytest.approx(0.2)
    assert (figures["catch_move_mv"] <= 30) == (abs(move) < 0.03)


@pytest.mark.parametrize("bp, bn, worst", [(0.020, 0.025, 25), (0.025, 0.020, 25), (-0.025, 0.020, 25)])
def test_worst_catch_in_both_orders(tmp_path, bp, bn, worst):
    write_catch(tmp_path, falling(bp), falling(bn))
    assert stability.catch_move(tmp_path)["catch_move_mv"] == pytest.approx(worst)


def test_largest_move_inside_the_sweep(tmp_path):
    bp = falling(0.010)
    bp[4] = 0.2 - 0.031
    write_catch(tmp_path, bp, falling(0.005))
    assert stability.catch_move(tmp_path)["catch_move_mv"] == pytest.approx(31)


@pytest.mark.parametrize("sunk, message", [
    (SUNK + 1e-6, "rise from zero"),
    (SUNK[::-1], "rise from zero"),
    (np.array([0, 8e-6, 8e-6, 16e-6, 16e-6, 24e-6, 24e-6, 28e-6, 32e-6]), "rise from zero"),
])
def test_reverse_sweep_that_does_not_rise_refused(tmp_path, sunk, message):
    write_catch(tmp_path, falling(0.01), falling(0.01), sunk=sunk)
    with pytest.raises(MeasureError, match=message):
        stability.catch_move(tmp_path)


@pytest.mark.parametrize("kind, message", [
    ("missing", "can't read"), ("nan", "nan or inf"), ("text", "unparsed line"), ("one_row", "1 rows"),
])
def test_garbled_catch_sweep_refused(tmp_path, kind, message):
    write_catch(tmp_path, falling(0.01), falling(0.01))
    garble(tmp_path / "catch_move.txt", kind)
    with pytest.raises(MeasureError, match=message):
        stability.catch_move(tmp_path)


# Post scripts

@pytest.mark.parametrize("bench, name", [
    ("stability", "phase_margin_min_deg"), ("feed_error", "feed_error_na"), ("catch_move", "catch_move_mv"),
])
def test_post_script_prints_the_figure(tmp_path, bench, name):
    write_points(tmp_path, SPREAD)
    write_feed(tmp_path, *feed_sweep(on_negative=30e-9))
    write_catch(tmp_path, falling(0.01), falling(0.02))
    result = subprocess.run([sys.executable, "-m", "breve_sizer", "measure", bench, "--run-folder", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert f"{name} = " in result.stdout


def test_post_script_fails_without_its_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "breve_sizer", "measure", "catch_move", "--run-folder",
                             str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "catch_move.txt: can't read" in result.stderr
    assert result.stdout == ""


def test_catch_sweep_reaches_the_engines_largest_reverse_current(sized):
    """The bench's fixed reverse current must cover what the engine sizes the catch for."""
    text = (ROOT / "tests" / "cases" / "catch_move.param").read_text()
    number, unit = re.search(r"\breverse=([\d.]+)(u?)\b", text).groups()
    reverse = float(number) * (1e-6 if unit else 1.0)
    assert reverse >= sized[1]["input_path"]["catch"]["reverse"]
