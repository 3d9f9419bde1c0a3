"""The sine benches' measurements on made-up waveforms, and the bandwidth bench in ngspice at ss_hot."""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

import spice
from breve_sizer import render, tables, transient
from breve_sizer.measure import MeasureError

ROOT = spice.ROOT
BANDWIDTH_BENCH = ROOT / "benches" / "bandwidth.sp"
TRIM_CODE = "build/netlists/trim_code.param"
CELLS = ("mos_resistor", "core_mirror", "rectifier")
CORNER = "ss_hot"

SMALL = 10e-3
LARGE = 100e-3
OFFSET = 0.5e-3

# Ideal full-wave source with the small_signal bench's stimulus and timing
IDEAL_DECK = """\
* ideal_source: |VIN| plus a known offset, written as the small_signal bench writes its output
.include $ROOT/tests/cases/small_signal.param
.csparam stop={periods / frequency}
.csparam start={(periods - kept) / frequency}
.csparam step={1 / (frequency * points)}
Vin vin 0 DC 0 SIN(0 {amplitude} {frequency})
Bout vout 0 V = abs(v(vin)) + offset
.control
tran $&step $&stop $&start $&step
let vin_rel = v(vin)
let vout_rel = v(vout)
set wr_singlescale
set wr_vecnames
wrdata small_signal.txt vin_rel vout_rel
.endc
.end
"""

# AC control section for the bandwidth bench's circuit, VIN held 100 mV above (then below) VREF
AC_CONTROL = """\
.control
ac dec 50 1k 1g
let gain = mag(v(vout) - v(vref))
let ratio = gain / gain[0]
meas ac f3db_pos when ratio=0.70710678 fall=1
alter vin dc = -$&amplitude_now
ac dec 50 1k 1g
let gain = mag(v(vout) - v(vref))
let ratio = gain / gain[0]
meas ac f3db_neg when ratio=0.70710678 fall=1
.endc
.end
"""


class Miss(AssertionError):
    """A comparison that today's design misses. Only this is taken as the listed miss, so a run that
    breaks in its fixture still fails."""


# Made-up waveforms, on a jittered time grid as ngspice's steps are

def sine_wave(frequency=100e3, amplitude=SMALL, periods=3.0, points=500, gains=(1.0, 1.0), offset=0.0, seed=1):
    rng = np.random.default_rng(seed)
    count = int(periods * points)
    steps = (1 + 0.4 * (rng.random(count) - 0.5)) / (frequency * points)
    time = 40.3e-6 + np.concatenate(([0.0], np.cumsum(steps)))
    vin = amplitude * np.sin(2 * math.pi * frequency * time)
    vout = np.where(vin > 0, gains[0], gains[1]) * np.abs(vin) + offset
    return time, vin, vout


def write_wave(path, **columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.12e",
               header=" ".join(names), comments=" ")


def write_small_signal(folder, **options):
    time, vin, vout = sine_wave(**options)
    write_wave(folder / "small_signal.txt", time=time, vin_rel=vin, vout_rel=vout)


def write_sweep(folder, frequencies, ratios, amplitude=LARGE):
    """One bandwidth_N.txt a frequency, each output scaled to the given share of the ideal mean."""
    for index, (frequency, ratio) in enumerate(zip(frequencies, ratios)):
        time, vin, vout = sine_wave(frequency, amplitude, points=200, gains=(ratio, ratio), seed=index)
        write_wave(folder / f"bandwidth_{index}.txt", time=time, vin_rel=vin, vout_rel=vout)


# Mean error against the ideal full-wave mean, hand calculation:
# mean(|a sin| + d) / ((2/pi) a) - 1 = pi d / (2 a)

@pytest.mark.parametrize("offset", [OFFSET, -OFFSET])
def test_mean_error_of_an_ideal_source_with_offset(tmp_path, offset):
    write_small_signal(tmp_path, offset=offset)
    figures = transient.small_signal(tmp_path)
    assert figures["mean_error_pct"] == pytest.approx(math.pi * offset / (2 * SMALL) * 100, abs=1e-3)
    assert figures["ideal_mv"] == pytest.approx(2 / math.pi * SMALL * 1e3, rel=1e-4)
    assert figures["drift_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("error", [10.02, 9.98, -9.98, -10.02])
def test_mean_error_just_past_each_limit(tmp_path, error):
    write_small_signal(tmp_path, offset=error / 100 * 2 / math.pi * SMALL)
    measured = transient.small_signal(tmp_path)["mean_error_pct"]
    assert measured == pytest.approx(error, abs=5e-3)
    assert (abs(measured) > 10) == (abs(error) > 10)


def test_mean_error_needs_a_peak():
    with pytest.raises(MeasureError, match="input peak is 0"):
        transient.mean_error_pct(1e-3, 0.0)


# Peak per half

@pytest.mark.parametrize("gains", [(1.1, 0.9), (0.9, 1.1)])
def test_peak_of_each_half(tmp_path, gains):
    write_small_signal(tmp_path, gains=gains)
    figures = transient.small_signal(tmp_path)
    assert figures["peak_pos_mv"] == pytest.approx(gains[0] * SMALL * 1e3, rel=1e-4)
    assert figures["peak_neg_mv"] == pytest.approx(gains[1] * SMALL * 1e3, rel=1e-4)


@pytest.mark.parametrize("first, second", [(3e-3, 5e-3), (5e-3, 3e-3)])
def test_peak_is_the_largest_within_a_half(first, second):
    time = np.linspace(0, 1, 9)
    vin = np.array([1, 1, 1, 1, -1, -1, -1, -1, -1], dtype=float)
    vout = np.array([0, first, 0, second, 0, 0, 2e-3, 0, 0])
    assert transient.half_peaks(time, vin, vout, 0, 1) == (max(first, second), 2e-3)


def test_half_that_never_comes_fails():
    time = np.linspace(0, 1, 5)
    with pytest.raises(MeasureError, match="never below"):
        transient.half_peaks(time, np.ones(5), np.zeros(5), 0, 1)


# Supply current

@pytest.mark.parametrize("current", [200.1e-6, 199.9e-6])
def test_supply_just_past_the_limit(tmp_path, current):
    time, vin, _ = sine_wave(amplitude=LARGE, points=200)
    write_wave(tmp_path / "supply.txt", time=time, vin_rel=vin, idd=current + 20e-6 * np.sin(4 * math.pi * 1e5 * time))
    measured = transient.supply(tmp_path)["idd_ua"]
    assert measured == pytest.approx(current * 1e6, abs=0.01)
    assert (measured > 200) == (current > 200e-6)


def test_supply_current_into_the_supply_fails(tmp_path):
    time, vin, _ = sine_wave(amplitude=LARGE)
    write_wave(tmp_path / "supply.txt", time=time, vin_rel=vin, idd=np.full(time.size, -1e-6))
    with pytest.raises(MeasureError, match="mean supply current"):
        transient.supply(tmp_path)


# Waveform files that can't give a figure

@pytest.mark.parametrize("post", [transient.small_signal, transient.supply, transient.bandwidth])
@pytest.mark.parametrize("folder", ["", "absent"])
def test_missing_waveform_fails(tmp_path, post, folder):
    with pytest.raises(MeasureError):
        post(tmp_path / folder)


@pytest.mark.parametrize("text, message", [
    (" time vin_rel vout_rel\n1e-6 0.1 abc\n", "unparsed line"),
    (" time vin_rel vout_rel\n1e-6 0.1 0.2\n2e-6 0.1\n", "unparsed line"),
    (" time vin_rel vout_rel\n", "no rows"),
    ("", "no column vin_rel, vout_rel"),
    (" time vin_rel\n1e-6 0.1\n", "no column vout_rel"),
    (" time vin_rel vout_rel\n1e-6 0.1 nan\n2e-6 0.1 0.1\n", "nan or inf"),
    (" time vin_rel vout_rel\n2e-6 0.1 0.1\n1e-6 0.1 0.1\n", "time does not rise"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    (tmp_path / "small_signal.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        transient.small_signal(tmp_path)


def test_binary_waveform_fails(tmp_path):
    (tmp_path / "small_signal.txt").write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(MeasureError, match="not text"):
        transient.small_signal(tmp_path)


def test_short_waveform_fails(tmp_path):
    write_small_signal(tmp_path, periods=1.8)
    with pytest.raises(MeasureError, match="two are needed"):
        transient.small_signal(tmp_path)


def test_flat_input_fails(tmp_path):
    time = np.linspace(0, 30e-6, 301)
    write_wave(tmp_path / "small_signal.txt", time=time, vin_rel=np.full(time.size, 1e-3), vout_rel=np.zeros(time.size))
    with pytest.raises(MeasureError, match="too seldom"):
        transient.small_signal(tmp_path)


def test_unsteady_input_fails(tmp_path):
    time = np.linspace(0, 40e-6, 4001)
    vin = SMALL * np.sin(2 * math.pi * (1e5 * time + 2e9 * time ** 2))
    write_wave(tmp_path / "small_signal.txt", time=time, vin_rel=vin, vout_rel=np.abs(vin))
    with pytest.raises(MeasureError, match="not a steady sine"):
        transient.small_signal(tmp_path)


def test_window_outside_the_waveform_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="not inside"):
        transient.mean_over(time, time, -0.1, 0.5)


def test_mean_over_interpolates_both_ends():
    time = np.array([0.0, 0.3, 0.35, 0.9, 1.0])
    assert transient.mean_over(time, 2 * time, 0.1, 0.8) == pytest.approx(0.9)


# -3 dB point, hand calculation: the ratio falls from 0.8 to 0.6 between 1 and 4 MHz, so it passes
# 1/sqrt(2) at a fraction (0.8 - 0.70711) / 0.2 = 0.46447 of the way on log frequency, 4^0.46447 = 1.9039 MHz

def test_f3db_interpolates_on_log_frequency():
    crossing = transient.f3db([100e3, 1e6, 4e6], [0.05, 0.04, 0.03])
    assert crossing == pytest.approx(1e6 * 4 ** ((0.8 - 1 / math.sqrt(2)) / 0.2), rel=1e-9)
    assert crossing == pytest.approx(1.9039e6, rel=1e-4)


@pytest.mark.parametrize("last, crossing", [(0.7072, False), (0.7070, True)])
def test_f3db_just_past_the_half_power_point(last, crossing):
    found = transient.f3db([100e3, 10e6, 20e6], [1.0, 0.9, last])
    assert (found is not None) == crossing
    if crossing:
        assert 19.9e6 < found <= 20e6


# The ratio falls from 0.8 at 5 MHz to the value that puts the crossing at the given frequency
@pytest.mark.parametrize("target", [9.99e6, 10.01e6])
def test_f3db_just_past_10mhz(target):
    fraction = math.log(target / 5e6) / math.log(4)
    low = 0.8 - (0.8 - 1 / math.sqrt(2)) / fraction
    found = transient.f3db([100e3, 5e6, 20e6], [1.0, 0.8, low])
    assert found == pytest.approx(target, rel=1e-9)
    assert (found >= 10e6) == (target > 10e6)


@pytest.mark.parametrize("ratios, between", [
    ([1.0, 0.6, 0.9, 0.5], (100e3, 1e6)),
    ([1.0, 0.9, 0.6, 0.5], (1e6, 2e6)),
])
def test_f3db_takes_the_first_fall(ratios, between):
    found = transient.f3db([100e3, 1e6, 2e6, 5e6], ratios)
    assert between[0] < found < between[1]


@pytest.mark.parametrize("frequencies, means, message", [
    ([100e3, 1e6, 1e6], [1.0, 0.8, 0.5], "do not rise"),
    ([100e3, 1e6], [0.0, 0.5], "mean at 1e\\+05 Hz is 0"),
    ([100e3], [1.0], "two or more"),
])
def test_f3db_refuses_a_bad_list(frequencies, means, message):
    with pytest.raises(MeasureError, match=message):
        transient.f3db(frequencies, means)


@pytest.mark.parametrize("drifts, worst", [([1e-6, -3e-6, 2e-6], -3e-6), ([-1e-6, 3e-6, -2e-6], 3e-6)])
def test_worst_drift_keeps_its_sign(drifts, worst):
    assert transient.worst_drift(drifts) == worst


@pytest.mark.parametrize("frequency, name", [(1e5, "100khz"), (999999.7, "1mhz"), (2.5e6, "2p5mhz"),
                                             (299999.8, "300khz")])
def test_frequency_name(frequency, name):
    assert transient.frequency_name(frequency) == name


def test_bandwidth_from_the_sweep_files(tmp_path):
    frequencies = [100e3, 300e3, 1e6, 10e6]
    write_sweep(tmp_path, frequencies, [1.0, 0.9, 0.5, 0.1])
    figures = transient.bandwidth(tmp_path)
    expected = 300e3 * (1e6 / 300e3) ** ((0.9 - 1 / math.sqrt(2)) / 0.4)
    assert figures["f3db_mhz"] == pytest.approx(expected / 1e6, rel=1e-3)
    assert figures["ratio_1mhz"] == pytest.approx(0.5, rel=1e-4)
    assert figures["mean_100khz_mv"] == pytest.approx(2 / math.pi * LARGE * 1e3, rel=1e-4)


def test_bandwidth_without_a_crossing_prints_no_f3db(tmp_path):
    write_sweep(tmp_path, [100e3, 1e6, 20e6], [1.0, 0.95, 0.71])
    figures = transient.bandwidth(tmp_path)
    assert "f3db_mhz" not in figures
    assert figures["ratio_20mhz"] == pytest.approx(0.71, rel=1e-4)


def test_bandwidth_with_a_gap_in_the_files_fails(tmp_path):
    write_sweep(tmp_path, [100e3, 1e6, 20e6], [1.0, 0.9, 0.5])
    (tmp_path / "bandwidth_1.txt").unlink()
    with pytest.raises(MeasureError, match="no bandwidth_1.txt"):
        transient.bandwidth(tmp_path)


def test_bandwidth_list_not_at_100khz_fails(tmp_path):
    write_sweep(tmp_path, [200e3, 1e6, 20e6], [1.0, 0.9, 0.5])
    with pytest.raises(MeasureError, match="not at 1e\\+05 Hz"):
        transient.bandwidth(tmp_path)


def test_bandwidth_with_a_short_file_fails(tmp_path):
    write_sweep(tmp_path, [100e3, 1e6, 20e6], [1.0, 0.9, 0.5])
    text = (tmp_path / "bandwidth_2.txt").read_text().splitlines()
    (tmp_path / "bandwidth_2.txt").write_text("\n".join(text[:len(text) // 2]) + "\n")
    with pytest.raises(MeasureError, match="two are needed"):
        transient.bandwidth(tmp_path)


def test_measure_command_fails_in_one_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "breve_sizer", "measure", "small_signal", "--run-folder",
                             str(tmp_path)], cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert "small_signal.txt" in result.stderr


# ngspice runs: the bandwidth bench and an AC run of its circuit at ss_hot, and the ideal source

def run_deck(text, folder):
    """Run a deck in folder, which keeps what the deck writes; any trouble line fails the run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise spice.SpiceError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    trouble = [line.strip() for line in output.splitlines() if any(pattern.search(line) for pattern in spice.TROUBLE)]
    if result.returncode or trouble:
        raise spice.SpiceError(f"{folder.name}: {trouble[0] if trouble else f'exit status {result.returncode}'}")
    return output


def bench_text(deck, cells, trim_code, corner):
    process, temperature = tables.CORNERS[corner]
    return spice.bench_deck(deck, cells, corner=process, temp=temperature, includes={TRIM_CODE: trim_code})


def ac_deck(folder):
    """The bandwidth bench's circuit with VIN held at the sine's peak, a small AC signal on it."""
    text = BANDWIDTH_BENCH.read_text()
    text, count = re.subn(r"^Vin .*$", "Vin vin vin_ref DC {amplitude} AC 1", text, flags=re.MULTILINE)
    assert count == 1, "the bandwidth bench has no Vin line to hold at DC"
    text = text[:text.index(".control")] + ".csparam amplitude_now={amplitude}\n" + AC_CONTROL
    path = folder / "bandwidth_ac.sp"
    path.write_text(text)
    return path


def bandwidth_run(cells, trim_code, folder):
    run_deck(bench_text(BANDWIDTH_BENCH, cells, trim_code, CORNER), folder)
    return transient.bandwidth(folder)


def ac_run(cells, trim_code, folder):
    folder.mkdir(parents=True, exist_ok=True)
    output = run_deck(bench_text(ac_deck(folder), cells, trim_code, CORNER), folder)
    return spice.collect(output, ("f3db_pos", "f3db_neg"), source="bandwidth AC")


def ideal_run(offset, folder):
    title, _, body = IDEAL_DECK.replace("$ROOT", str(ROOT)).partition("\n")
    run_deck(f"{title}\n.param offset={offset!r}\n{body}", folder)
    return transient.small_signal(folder)


@pytest.fixture(scope="module")
def runs(sized, tmp_path_factory):
    folder = tmp_path_factory.mktemp("transient")
    render.write_all(render.render_cells(sized[0], cells=CELLS), folder / "cells")
    render.write_all(render.render_bench_inputs(sized[0]), folder / "cells", suffix=".param")
    cells = [folder / "cells" / f"{cell}.spice" for cell in CELLS]
    trim_code = folder / "cells" / "trim_code.param"

    # Two workers keep to the machine's limit of two heavy processes
    with ThreadPoolExecutor(max_workers=2) as pool:
        yield {
            "bandwidth": pool.submit(bandwidth_run, cells, trim_code, folder / "bandwidth"),
            "ac": pool.submit(ac_run, cells, trim_code, folder / "ac"),
            "ideal": pool.submit(ideal_run, OFFSET, folder / "ideal"),
            "charge": sized[1]["level"]["charge"],
        }


def test_ideal_source_in_ngspice_hand_calculation(runs):
    figures = runs["ideal"].result()
    assert figures["mean_error_pct"] == pytest.approx(math.pi * OFFSET / (2 * SMALL) * 100, abs=0.01)
    assert figures["peak_pos_mv"] == pytest.approx((SMALL + OFFSET) * 1e3, rel=1e-3)
    assert figures["peak_neg_mv"] == pytest.approx((SMALL + OFFSET) * 1e3, rel=1e-3)


def test_bandwidth_bench_settles(runs):
    figures = runs["bandwidth"].result()
    assert figures["ratio_100khz"] == 1
    assert abs(figures["drift_pct"]) < 0.1


# A conducting half that stays linear passes its sine at |H(f)| of the low-frequency gain, so the
# rectified mean falls as |H| does and the two -3 dB points should agree within a factor of 1.5
# (the loop speeds up towards the peak, where the AC point is taken)
@pytest.mark.xfail(strict=False, raises=Miss,
                   reason="at ss_hot the bench's mean falls to 0.707 at 3.70 MHz, while an AC run at"
                          " VREF + 100 mV gives 7.15 MHz, a factor of 2")
def test_bandwidth_against_ac_of_one_conducting_half(runs):
    figures = runs["bandwidth"].result()
    ac_f3db = runs["ac"].result()["f3db_pos"] / 1e6
    if "f3db_mhz" not in figures:
        raise Miss(f"the bench found no -3 dB point, the AC run gives {ac_f3db:.3g} MHz")
    if not 1 / 1.5 <= figures["f3db_mhz"] / ac_f3db <= 1.5:
        raise Miss(f"the bench gives {figures['f3db_mhz']:.3g} MHz, the AC run {ac_f3db:.3g} MHz")


# The engine's charge loss at the bandwidth target is the share of the mean that the cores lose. With
# a follower that tracks, the whole chain's 10 MHz mean should lose the same within a fifth, as the
# engine's own check against a transient of the core holds it.
@pytest.mark.xfail(strict=False, raises=Miss,
                   reason="at ss_hot the 10 MHz mean is 0.077 of its 100 kHz value (a loss of 0.923)"
                          " against a predicted loss of 0.157, because node A does not follow 10 MHz")
def test_10mhz_mean_against_the_charge_loss(runs):
    loss = 1 - runs["bandwidth"].result()["ratio_10mhz"]
    predicted = runs["charge"]["corners"][CORNER]["loss"]
    if abs(loss / predicted - 1) > 0.2:
        raise Miss(f"the bench loses {loss:.3f} of the mean at 10 MHz, the engine predicts {predicted:.3f}")


def test_charge_loss_is_worked_at_the_bench_corner_and_10mhz(runs):
    charge = runs["charge"]
    assert charge["corner"] == CORNER
    assert charge["frequency"] == 10e6
    assert CORNER in charge["corners"]
