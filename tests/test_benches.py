"""The two cell benches, run directly in ngspice at tt and checked against plain DC probes."""

from concurrent.futures import ThreadPoolExecutor

import pytest

import spice
from breve_sizer import render, sizes

ROOT = spice.ROOT
CASES = ROOT / "tests" / "cases"
RESISTOR_BENCH = ROOT / "benches" / "resistor_dc.sp"
MIRROR_BENCH = ROOT / "benches" / "mirror_ratio.sp"
MIRROR_PROBE = CASES / "mirror_probe.sp"
RESISTOR_PROBE = ROOT / "tests" / "fixtures" / "mos_resistor_probe.sp"

RESISTOR_FIGURES = ("null_v", "r_pos_kohm", "r_neg_kohm", "signed_mismatch_pct", "resistance_mismatch_pct")
STEPS = ("1u", "5u", "10u")
STEP_CURRENTS = {"1u": 1e-6, "5u": 5e-6, "10u": 10e-6}
MIRROR_FIGURES = (*(f"signed_error_{step}_pct" for step in STEPS),
                  *(f"ratio_error_{step}_pct" for step in STEPS), "ratio_shift_300mv_pct")
OFFSET_V = 0.1
LEAK = 50e-9


def _cells(table, folder):
    folder.mkdir(parents=True, exist_ok=True)
    texts = render.render_cells(table, cells=render.PARTS)
    render.write_all(texts, folder)
    return {cell: folder / f"{cell}.spice" for cell in texts}


def _probe_params(table):
    """One device per mirror half, with every unit and finger of the cell's device in it."""
    params = {}
    for role, name in (("diode", "M19"), ("output", "M20")):
        device = table["devices"][name]
        params[f"{role}_w"] = f"{device['w'] * device['nf'] * device['units']:.6g}"
        params[f"{role}_l"] = f"{device['l']:.6g}"
        params[f"{role}_nf"] = device["nf"] * device["units"]
    return params


def _resistor_probe():
    """Run the probe at tt and return its figures at 27 C.

    The fixture is the architecture's own probe deck, unchanged, so @KIT@ and @CORNER@ are
    filled in here as the probes' run script does.
    """
    deck = RESISTOR_PROBE.read_text()
    deck = deck.replace("@KIT@", str(spice.pdk_root() / "sky130A")).replace("@CORNER@", "tt")
    output = spice.simulate(deck, name="mos_resistor_probe")
    figures = {name: value for temperature, name, value in spice.read_figures(output) if temperature == 27}
    wanted = ("null_a", "ia_up", "ia_down", "null_b", "ib_up", "ib_down")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise spice.SpiceError(f"resistor probe: no figure {', '.join(missing)} at 27 C")
    return figures


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Start every simulation of this file at once, two at a time, and hand out the futures."""
    folder = tmp_path_factory.mktemp("benches")
    starting = sizes.load(ROOT / "tests" / "cases" / "sizes_starting.yaml")
    probe_sized = _cells(sizes.load(CASES / "sizes_probe_w1_l4.yaml"), folder / "probe_sizes")
    start_sized = _cells(starting, folder / "starting_sizes")

    def resistor(netlist, **options):
        return spice.run_bench, (RESISTOR_BENCH, [netlist]), {"expect": RESISTOR_FIGURES, **options}

    def mirror(netlist):
        return spice.run_bench, (MIRROR_BENCH, [netlist]), {"expect": MIRROR_FIGURES}

    jobs = {
        "resistor_probe": (_resistor_probe, (), {}),
        "resistor_w1_l4": resistor(probe_sized["mos_resistor"]),
        "mirror_probe": (
            spice.run_bench,
            (MIRROR_PROBE,),
            {"params": _probe_params(starting), "expect": ("probe_error_10u_pct", "probe_shift_300mv_pct")},
        ),
        "mirror_start": mirror(start_sized["core_mirror"]),
        "resistor_body_vss": resistor(CASES / "mos_resistor_body_vss.spice"),
        "resistor_w1_l4_body_vss": resistor(CASES / "mos_resistor_w1_l4_body_vss.spice"),
        "resistor_ma1_wide": resistor(CASES / "mos_resistor_ma1_wide.spice"),
        "resistor_ma2_wide": resistor(CASES / "mos_resistor_ma2_wide.spice"),
        "mirror_wide_1pct": mirror(CASES / "core_mirror_m20_wide_1pct.spice"),
        "mirror_narrow_1pct": mirror(CASES / "core_mirror_m20_narrow_1pct.spice"),
        "mirror_wide_0p4pct": mirror(CASES / "core_mirror_m20_wide_0p4pct.spice"),
        "mirror_in_leak": mirror(CASES / "core_mirror_in_leak_50n.spice"),
        "mirror_out_leak": mirror(CASES / "core_mirror_out_leak_50n.spice"),
        "resistor_missed_null": resistor(
            start_sized["mos_resistor"],
            includes={"tests/cases/resistor_dc.param": CASES / "resistor_dc_missed_null.param"},
        ),
    }

    # Two workers keep to the machine's limit of two heavy processes
    with ThreadPoolExecutor(max_workers=2) as pool:
        yield {name: pool.submit(job, *arguments, **options) for name, (job, arguments, options) in jobs.items()}


# Second simulation of the resistor bench


def test_resistor_null_matches_probe(runs):
    bench = runs["resistor_w1_l4"].result()
    probe = runs["resistor_probe"].result()
    assert bench["null_v"] == pytest.approx(probe["null_b"], abs=1e-3)


def test_resistor_secants_match_probe(runs):
    bench = runs["resistor_w1_l4"].result()
    probe = runs["resistor_probe"].result()
    assert bench["r_pos_kohm"] == pytest.approx(OFFSET_V / probe["ib_up"] / 1e3, rel=0.01)
    assert bench["r_neg_kohm"] == pytest.approx(OFFSET_V / abs(probe["ib_down"]) / 1e3, rel=0.01)


def test_resistor_body_on_vss_matches_probe(runs):
    # The probe's case a has its two currents about 6% apart, so a swap of the sides or a
    # wrong mean in the mismatch shows here
    bench = runs["resistor_w1_l4_body_vss"].result()
    probe = runs["resistor_probe"].result()
    r_pos = OFFSET_V / probe["ia_up"] / 1e3
    r_neg = OFFSET_V / abs(probe["ia_down"]) / 1e3
    signed = (r_pos - r_neg) / ((r_pos + r_neg) / 2) * 100
    assert abs(signed) > 4.0
    assert bench["null_v"] == pytest.approx(probe["null_a"], abs=1e-3)
    assert bench["r_pos_kohm"] == pytest.approx(r_pos, rel=0.01)
    assert bench["r_neg_kohm"] == pytest.approx(r_neg, rel=0.01)
    assert bench["signed_mismatch_pct"] == pytest.approx(signed, rel=0.01)
    assert bench["resistance_mismatch_pct"] == pytest.approx(abs(signed), rel=0.01)


# Second simulation of the mirror bench


def test_mirror_shift_matches_probe(runs):
    bench = runs["mirror_start"].result()["ratio_shift_300mv_pct"]
    probe = runs["mirror_probe"].result()["probe_shift_300mv_pct"]
    assert probe != 0
    assert (bench > 0) == (probe > 0)
    assert bench == pytest.approx(probe, rel=0.05)


def test_mirror_matched_error_matches_probe(runs):
    bench = runs["mirror_start"].result()["ratio_error_10u_pct"]
    probe = runs["mirror_probe"].result()["probe_error_10u_pct"]
    assert abs(bench - probe) < 0.02


# What the figures catch


def test_resistor_body_on_vss_is_asymmetric(runs):
    assert runs["resistor_body_vss"].result()["resistance_mismatch_pct"] > 2.0


def test_resistor_mismatch_is_a_magnitude(runs):
    upper = runs["resistor_ma1_wide"].result()
    lower = runs["resistor_ma2_wide"].result()
    assert upper["resistance_mismatch_pct"] > 0.5
    assert lower["resistance_mismatch_pct"] > 0.5
    assert upper["resistance_mismatch_pct"] == pytest.approx(lower["resistance_mismatch_pct"], rel=0.01)

    # About the null the current is 2 (K2 a + K1 b) x + (K2 - K1) x^2, so a wider MA1 (K1 > K2)
    # draws less at +x than at -x and r_pos comes out above r_neg
    assert upper["signed_mismatch_pct"] == pytest.approx(upper["resistance_mismatch_pct"], rel=1e-6)
    assert lower["signed_mismatch_pct"] == pytest.approx(-lower["resistance_mismatch_pct"], rel=1e-6)


@pytest.mark.parametrize("case, sign", [("mirror_wide_1pct", 1), ("mirror_narrow_1pct", -1)])
@pytest.mark.parametrize("step", STEPS)
def test_mirror_one_percent_fails_the_row(runs, case, sign, step):
    figures = runs[case].result()
    error = figures[f"ratio_error_{step}_pct"]
    assert error > 0.5
    assert error == pytest.approx(1.0, abs=0.25)
    assert figures[f"signed_error_{step}_pct"] == pytest.approx(sign * error, rel=1e-6)


@pytest.mark.parametrize("step", STEPS)
def test_mirror_small_error_stays_inside_the_row(runs, step):
    figures = runs["mirror_wide_0p4pct"].result()
    assert 0.3 < figures[f"ratio_error_{step}_pct"] < 0.5
    assert 0.3 < figures[f"signed_error_{step}_pct"] < 0.5


@pytest.mark.parametrize("case, sign", [("mirror_in_leak", -1), ("mirror_out_leak", 1)])
@pytest.mark.parametrize("step", STEPS)
def test_mirror_leak_matches_hand_calculation(runs, case, sign, step):
    # 50 nA taken from IN costs the output 50 nA, and taken from OUT adds it, so the error is
    # -/+ 50 nA over the step current: 5% at 1 uA, 1% at 5 uA, 0.5% at 10 uA
    figures = runs[case].result()
    expected = sign * LEAK / STEP_CURRENTS[step] * 100
    assert figures[f"signed_error_{step}_pct"] == pytest.approx(expected, rel=0.01)
    assert figures[f"ratio_error_{step}_pct"] == pytest.approx(abs(expected), rel=0.01)


def test_missed_crossing_raises(runs):
    with pytest.raises(spice.SpiceError, match="null_v"):
        runs["resistor_missed_null"].result()


# Runner


def test_runner_rejects_unreadable_figure():
    with pytest.raises(spice.SpiceError, match="can't read"):
        spice.read_figures("r_pos_kohm = 18.9 kOhm\n")
    with pytest.raises(spice.SpiceError, match="nan"):
        spice.read_figures("r_pos_kohm = nan\n")


def test_runner_reports_missing_figure():
    with pytest.raises(spice.SpiceError, match="no figure r_neg_kohm"):
        spice.collect("r_pos_kohm = 18.9\n", expect=("r_pos_kohm", "r_neg_kohm"))


def test_runner_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.pdk_root()
