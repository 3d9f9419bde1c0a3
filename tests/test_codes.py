import numpy as np
import pytest

from breve_sizer import codes
from breve_sizer.measure import MeasureError

STEP = 0.006


def gains(changes=None):
    """Gains over the 32 codes with every step at STEP but those given as {code: step}."""
    changes = changes or {}
    values = [1.0]
    for code in range(31):
        values.append(values[-1] * (1 + changes.get(code, STEP)))
    return values


def write_file(folder, key, values, codes_written=None):
    codes_written = range(len(values)) if codes_written is None else codes_written
    lines = [" v-sweep code gain"]
    lines += [f" {code:.6e} {code:.6e} {gain:.10e}" for code, gain in zip(codes_written, values)]
    (folder / f"trim_codes_{key}.txt").write_text("\n".join(lines) + "\n")


def write_run(folder, **changed):
    """Every file a clean sweep but those given as key=gains."""
    for key in codes.FILES:
        write_file(folder, key, changed.get(key, gains()))


def test_clean_sweep(tmp_path):
    write_run(tmp_path)
    figures = codes.trim_codes(tmp_path)
    assert figures["largest_step_pct"] == pytest.approx(0.6, abs=1e-6)
    assert figures["falling_steps"] == 0
    assert codes.steps(gains()) == pytest.approx([STEP] * 31)


@pytest.mark.parametrize("positive, negative", [(0.0076, 0.0074), (0.0074, 0.0076)])
def test_largest_step_either_side_of_the_limit(tmp_path, positive, negative):
    write_run(tmp_path, positive_low=gains({12: positive}), negative_high=gains({20: negative}))
    figures = codes.trim_codes(tmp_path)
    assert figures["largest_step_positive_low_pct"] == pytest.approx(positive * 100, abs=1e-3)
    assert figures["largest_step_negative_high_pct"] == pytest.approx(negative * 100, abs=1e-3)
    assert figures["largest_step_pct"] == pytest.approx(0.76, abs=1e-3)


@pytest.mark.parametrize("key, code, step", [
    ("positive_low", 1, -0.003),
    ("positive_high", 29, -0.003),
    ("negative_low", 28, -0.003),
    ("negative_high", 2, -0.003),
    ("negative_low", 15, 0.0),
])
def test_falling_step_is_counted(tmp_path, key, code, step):
    write_run(tmp_path, **{key: gains({code: step})})
    figures = codes.trim_codes(tmp_path)
    assert figures[f"falling_steps_{key}"] == 1
    assert figures["falling_steps"] == 1


def test_missing_file(tmp_path):
    write_run(tmp_path)
    (tmp_path / "trim_codes_negative_low.txt").unlink()
    with pytest.raises(MeasureError, match="trim_codes_negative_low.txt"):
        codes.trim_codes(tmp_path)


def test_garbled_number(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "trim_codes_positive_high.txt"
    path.write_text(path.read_text().replace("1.0000000000e+00", "1.00000x0000e+00", 1))
    with pytest.raises(MeasureError, match="trim_codes_positive_high.txt"):
        codes.trim_codes(tmp_path)


@pytest.mark.parametrize("values, codes_written", [
    (gains()[:31], None),
    (gains(), [0, 1, 2, 4, 3, *range(5, 32)]),
    ([0.0, *gains()[1:]], None),
])
def test_bad_sweep(tmp_path, values, codes_written):
    write_run(tmp_path)
    write_file(tmp_path, "negative_high", values, codes_written)
    with pytest.raises(MeasureError, match="trim_codes_negative_high.txt"):
        codes.trim_codes(tmp_path)


# The trim bench's figures

def write_trim(folder, gains=(1.0, 1.0), untrimmed=(1.0, 1.0), codes=(14, 14), steps=(5.1, 5.1), log=None):
    time = np.arange(0, 52e-6 + 1e-12, 10e-9)
    sine = 0.1 * np.sin(2 * np.pi * 100e3 * time)
    vin = np.where(time < 20e-6, sine, np.where(time < 32e-6, 0.1, 0.1 * np.sin(2 * np.pi * 100e3 * (time - 32e-6))))
    pos, neg = np.where(time < 20e-6, untrimmed[0], gains[0]), np.where(time < 20e-6, untrimmed[1], gains[1])
    vout = np.where(vin > 0, pos * vin, -neg * vin)
    rows = [" time vin_rel vout_rel codep coden"]
    rows += [f" {t:.9e} {a:.9e} {b:.9e} {codes[0]} {codes[1]}" for t, a, b in zip(time, vin, vout)]
    (folder / "trim.txt").write_text("\n".join(rows) + "\n")
    text = log if log is not None else (f"steps_pos = {steps[0]}\nsteps_neg = {steps[1]}\n"
                                        "trim_period = 1e-05\nuntrimmed_end = 2e-05\n")
    (folder / "run.log").write_text(text)


@pytest.mark.parametrize("gain, error", [(1.031, 3.1), (0.969, -3.1), (1.029, 2.9)])
def test_gain_error_either_side_of_the_row(tmp_path, gain, error):
    write_trim(tmp_path, gains=(gain, 1.0))
    figures = codes.trim(tmp_path)
    assert figures["gain_error_pos_pct"] == pytest.approx(error, abs=0.01)
    assert figures["gain_error_neg_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("gains", [(1.0075, 0.9925), (0.9925, 1.0075)])
def test_asymmetry_in_both_orders(tmp_path, gains):
    write_trim(tmp_path, gains=gains, untrimmed=gains[::-1])
    figures = codes.trim(tmp_path)
    assert figures["asymmetry_pct"] == pytest.approx(1.5, abs=0.01)
    assert figures["untrimmed_asymmetry_pct"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("gain, code, converged", [
    (0.996, 14, 1), (0.99, 14, 0), (0.98, 31, 0), (1.02, 0, 0), (0.9999, 31, 1),
])
def test_converged_within_a_step_and_not_short_at_an_end(tmp_path, gain, code, converged):
    write_trim(tmp_path, gains=(gain, 1.0), codes=(code, 14))
    assert codes.trim(tmp_path)["converged"] == converged


@pytest.mark.parametrize("steps, counted", [((5.1, 5.4), 5), ((5.2, 6.3), 6)])
def test_steps_are_whole_settle_intervals(tmp_path, steps, counted):
    write_trim(tmp_path, steps=steps)
    assert codes.trim(tmp_path)["steps"] == counted


@pytest.mark.parametrize("log", ["", "steps_pos = 5.1\nsteps_neg = x\ntrim_period = 1e-05\nuntrimmed_end = 2e-05\n"])
def test_missing_or_garbled_timing_fails(tmp_path, log):
    write_trim(tmp_path, log=log)
    with pytest.raises(MeasureError):
        codes.trim(tmp_path)


def test_missing_waveform_fails(tmp_path):
    write_trim(tmp_path)
    (tmp_path / "trim.txt").unlink()
    with pytest.raises(MeasureError, match="trim.txt"):
        codes.trim(tmp_path)
