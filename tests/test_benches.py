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

RESISTOR_FIGURES = ("null_v", "r_pos_kohm", "r_neg_kohm", "resistance_mismatch_pct")
MIRROR_FIGURES = ("ratio_error_1u_pct", "ratio_error_5u_pct", "ratio_error_10u_pct", "ratio_shift_300mv_pct")
OFFSET_V = 0.1


def _cells(table, folder):
    folder.mkdir(parents=True, exist_ok=True)
    texts = render.render_cells(table)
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
    """Run the shared probe at tt and return case b's figures at 27 C."""
    deck = RESISTOR_PROBE.read_text()
    deck = deck.replace("@KIT@", str(spice.pdk_root() / "sky130A")).replace("@CORNER@", "tt")
    output = spice.simulate(deck, name="mos_resistor_probe")
    figures = {name: value for temperature, name, value in spice.read_figures(output) if temperature == 27}
    missing = [name for name in ("null_b", "ib_up", "ib_down") if name not in figures]
    if missing:
        raise spice.SpiceError(f"resistor probe: no figure {', '.join(missing)} at 27 C")
    return figures


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Start every simulation of this file at once, two at a time, and hand out the futures."""
    folder = tmp_path_factory.mktemp("benches")
    starting = sizes.load(ROOT / "spec" / "starting_sizes.yaml")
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
        "resistor_ma1_wide": resistor(CASES / "mos_resistor_ma1_wide.spice"),
        "resistor_ma2_wide": resistor(CASES / "mos_resistor_ma2_wide.spice"),
        "mirror_wide_1pct": mirror(CASES / "core_mirror_m20_wide_1pct.spice"),
        "mirror_narrow_1pct": mirror(CASES / "core_mirror_m20_narrow_1pct.spice"),
        "mirror_wide_0p4pct": mirror(CASES / "core_mirror_m20_wide_0p4pct.spice"),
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
    upper_wide = runs["resistor_ma1_wide"].result()["resistance_mismatch_pct"]
    lower_wide = runs["resistor_ma2_wide"].result()["resistance_mismatch_pct"]
    assert upper_wide > 0.5
    assert lower_wide > 0.5
    assert upper_wide == pytest.approx(lower_wide, rel=0.01)


@pytest.mark.parametrize("case", ["mirror_wide_1pct", "mirror_narrow_1pct"])
def test_mirror_one_percent_fails_the_row(runs, case):
    error = runs[case].result()["ratio_error_10u_pct"]
    assert error > 0.5
    assert error == pytest.approx(1.0, abs=0.25)


def test_mirror_small_error_stays_inside_the_row(runs):
    error = runs["mirror_wide_0p4pct"].result()["ratio_error_10u_pct"]
    assert 0.3 < error < 0.5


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
