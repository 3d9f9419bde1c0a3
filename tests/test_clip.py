import subprocess
import sys

import numpy as np
import pytest

import spice
from breve_sizer import clip, measure, render

ROOT = spice.ROOT
CLIP_BENCH = ROOT / "benches" / "clip.sp"
PREDICTION_BENCH = ROOT / "benches" / "prediction.sp"
CURRENTS = np.arange(0, 40.5e-6, 0.5e-6)


def transfer(peak=0.1, full=20e-6, last=0.0):
    """A clip transfer falling straight from peak to zero at the full-clip current, ending at last."""
    output = np.maximum(peak * (1 - CURRENTS / full), 0.0)
    output[-1] = last
    return output


def write_sweep(path, values, scale=CURRENTS, names=("i-sweep", "vout_rel")):
    rows = "\n".join(f" {x:.10e}  {y:.10e}" for x, y in zip(scale, values))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def write_run(folder, positive=None, positive_clipped=None, negative=None, negative_clipped=None):
    """The four sweeps of a clip run, each a plain transfer unless given."""
    sweeps = {"clip_positive.txt": positive, "clip_positive_other_clipped.txt": positive_clipped,
              "clip_negative.txt": negative, "clip_negative_other_clipped.txt": negative_clipped}
    for name, values in sweeps.items():
        write_sweep(folder / name, transfer() if values is None else values)
    return folder


# Rising steps: any rise past the solver's tolerance counts

def test_falling_transfer_has_no_rising_step():
    assert clip.rising_steps(transfer()) == 0


@pytest.mark.parametrize("rise, steps", [(1.01e-4, 1), (0.99e-4, 0)])
def test_rise_just_past_the_tolerance(rise, steps):
    output = transfer()
    output[60:] += rise * output[0]
    assert clip.rising_steps(output) == steps


def test_rises_add_up_over_the_four_sweeps(tmp_path):
    bumped = transfer()
    bumped[10:] += 0.01
    figures = clip.clip(write_run(tmp_path, positive=bumped, negative_clipped=bumped))
    assert figures["rising_steps"] == 2


# Residual: a magnitude, so an undershoot below VREF fails too

@pytest.mark.parametrize("last, residual", [
    (1.01e-3, 1.01), (-1.01e-3, 1.01),
    (0.99e-3, 0.99), (-0.99e-3, 0.99),
])
def test_residual_just_past_the_limit(last, residual):
    assert clip.residual_pct(transfer(last=last)) == pytest.approx(residual)


@pytest.mark.parametrize("positive, negative", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_residual_is_the_worst_half(tmp_path, positive, negative):
    figures = clip.clip(write_run(tmp_path, positive=transfer(last=positive), negative=transfer(last=negative)))
    assert figures["residual_pct"] == pytest.approx(2.0)


def test_residual_of_a_clipped_other_half_counts(tmp_path):
    figures = clip.clip(write_run(tmp_path, negative_clipped=transfer(last=-3e-3)))
    assert figures["residual_pct"] == pytest.approx(3.0)


# Clip effect: the unclipped output of one half, other half free against other half clipped

@pytest.mark.parametrize("ratio, effect", [
    (1.0201, 2.01), (0.9799, 2.01),
    (1.0199, 1.99), (0.9801, 1.99),
])
def test_clip_effect_just_past_the_limit(ratio, effect):
    free = transfer()
    assert clip.clip_effect_pct(free, free * ratio) == pytest.approx(effect)


@pytest.mark.parametrize("half, name, other", [
    ("positive", "neg_clip_on_pos_pct", "pos_clip_on_neg_pct"),
    ("negative", "pos_clip_on_neg_pct", "neg_clip_on_pos_pct"),
])
def test_clip_effect_belongs_to_its_half(tmp_path, half, name, other):
    figures = clip.clip(write_run(tmp_path, **{f"{half}_clipped": transfer(peak=0.097)}))
    assert figures[name] == pytest.approx(3.0)
    assert figures[other] == 0


# Garbled or missing sweeps

def test_missing_sweep_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "clip_negative.txt").unlink()
    with pytest.raises(measure.MeasureError, match="clip_negative.txt: can't read"):
        clip.clip(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("i-sweep vout_rel\n 0 0.1\n 5e-7 abc\n 1e-6 0.09\n", "unparsed line"),
    ("i-sweep vout_rel\n 0 0.1\n 5e-7 nan\n 1e-6 0.09\n", "nan or inf"),
    ("i-sweep vout_rel\n 0 0.1\n 5e-7 0.095 1\n 1e-6 0.09\n", "unparsed line"),
    ("i-sweep out\n 0 0.1\n 5e-7 0.095\n 1e-6 0.09\n", "no column vout_rel"),
    ("i-sweep vout_rel\n 0 0.1\n", "1 rows"),
    ("", "no column vout_rel"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    write_run(tmp_path)
    (tmp_path / "clip_positive.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        clip.clip(tmp_path)


def test_sweeps_of_one_half_must_share_their_currents(tmp_path):
    write_run(tmp_path)
    write_sweep(tmp_path / "clip_negative_other_clipped.txt", transfer(), scale=CURRENTS * 1.01)
    with pytest.raises(measure.MeasureError, match="not swept over the same control currents"):
        clip.clip(tmp_path)


def test_output_below_vref_unclipped_fails():
    with pytest.raises(measure.MeasureError, match="not above VREF"):
        clip.residual_pct(-transfer())


# The post script as signoff calls it

def post(folder):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "breve_sizer", "measure", "clip"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_script(tmp_path):
    result = post(write_run(tmp_path, negative=transfer(last=-5e-4)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["rising_steps = 0", "residual_pct = 0.5", "neg_clip_on_pos_pct = 0",
                                          "pos_clip_on_neg_pct = 0"]


def test_post_script_fails_on_a_missing_sweep(tmp_path):
    write_run(tmp_path)
    (tmp_path / "clip_positive_other_clipped.txt").unlink()
    result = post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and "clip_positive_other_clipped.txt" in result.stderr


# Both benches at tt against hand calculations

def run_deck(deck, cells, trim_code, folder):
    """Run a bench deck as signoff would at tt in folder, which keeps its wrdata files, and return its figures."""
    text = spice.bench_deck(deck, cells, includes={"build/netlists/trim_code.param": trim_code})
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "bench.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    trouble = [line for line in output.splitlines() if any(pattern.search(line) for pattern in spice.TROUBLE)]
    assert result.returncode == 0 and not trouble, f"{deck.name}: {trouble[:1] or result.returncode}"
    return spice.collect(output, source=deck.name)


@pytest.fixture(scope="module")
def benches(sized, tmp_path_factory):
    folder = tmp_path_factory.mktemp("clip_benches")
    texts = render.render_cells(sized[0], cells=("mos_resistor", "core_mirror", "rectifier"))
    render.write_all(texts, folder)
    render.write_all(render.render_bench_inputs(sized[0]), folder, suffix=".param")
    cells = [folder / f"{cell}.spice" for cell in texts]
    runs = {}
    for deck in (CLIP_BENCH, PREDICTION_BENCH):
        run = folder / deck.stem
        run.mkdir()
        runs[deck.stem] = (run, run_deck(deck, cells, folder / "trim_code.param", run))
    return runs


@pytest.mark.parametrize("half", ["positive", "negative"])
def test_full_clip_current_matches_hand_calculation(benches, half):
    # 100 mV over the lone resistor's secant at 100 mV, with the feed offset, about 0.1 uA, left
    # inside the 5% allowed
    run, figures = benches["prediction"]
    hand = 0.1 / (figures["r_pos_kohm"] * 1e3)
    simulated = measure.full_clip_current(*measure.read_sweep(run / f"clip_{half}.txt", "vout_rel"))
    print(f"{half} half at tt: full clip at {simulated * 1e6:.2f} uA, hand calculation {hand * 1e6:.2f} uA")
    assert simulated == pytest.approx(hand, rel=0.05)


@pytest.mark.parametrize("half", ["positive", "negative"])
def test_clip_slope_matches_hand_calculation(benches, half):
    # Each amp of control current takes one amp from the core, so VOUT falls by RB (RA's own unit)
    run, _ = benches["clip"]
    resistance = benches["prediction"][1]["r_pos_kohm"] * 1e3
    currents, output = measure.read_sweep(run / f"clip_{half}.txt", "vout_rel")
    slope = (output[8] - output[0]) / (currents[8] - currents[0])
    print(f"{half} half at tt: clip slope {slope / 1e3:.3f} kOhm, lone resistor {resistance / 1e3:.3f} kOhm")
    assert slope == pytest.approx(-resistance, rel=0.1)

