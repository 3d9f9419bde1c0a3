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
