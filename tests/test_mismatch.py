"""Mismatch fit, coefficient file and a short run of the kit's own Monte Carlo."""

import json
import math

import pytest

from breve_sizer import mismatch

AREAS = (0.25, 1.0, 4.0, 32.0)


def synthetic(coefficient, areas=AREAS):
    return [(area, coefficient / math.sqrt(area)) for area in areas]


def coefficient_file(tmp_path):
    data = {
        "kit": "sky130A", "section": "tt_mm", "temperature_c": 27, "seed": 1, "pairs": 300,
        "drain_v": 0.9, "overdrive_v": 0.2,
        "devices": {"nfet_01v8": {
            "A_vt_mv_um": 5.0, "residual_vt": 0.1, "A_beta_pct_um": 1.0, "residual_beta": 0.2,
            "vt_geometry": {"wide_mv_um": 4.0, "narrow_mv_um2": 1.0, "short_mv_um2": 0.5, "residual": 0.05},
            "points": [{"w": 1.0, "l": 1.0, "seed": 1, "samples": 300, "vt_sigma_v": 0.005,
                        "vt_mean_v": 0.0, "beta_sigma": 0.01, "beta_mean": 0.0, "beta_vt_correlation": 0.0}],
        }},
    }
    path = tmp_path / "mismatch.json"
    mismatch.write(data, path)
    return data, path


# Fit

def test_fit_returns_known_coefficient():
    coefficient, residual = mismatch.fit(synthetic(5e-3))
    assert coefficient == pytest.approx(5e-3, rel=1e-12)
    assert residual == pytest.approx(0, abs=1e-12)


def test_fit_ignores_order_of_areas():
    points = [(0.25, 9.1e-3), (32.0, 1.1e-3), (4.0, 2.4e-3)]
    assert mismatch.fit(points).value == pytest.approx(mismatch.fit(points[::-1]).value, rel=1e-12)


def test_fit_takes_zero_sigmas():
    assert mismatch.fit(synthetic(0.0)) == (0.0, 0.0)


@pytest.mark.parametrize("points", [
    [(1.0, 5e-3)],
    [(1.0, 5e-3), (1.0, 5e-3)],
    [(0.0, 5e-3), (1.0, 5e-3)],
    [(4.0, -1e-6), (1.0, 5e-3)],
    [(4.0, math.nan), (1.0, 5e-3)],
])
def test_fit_refusals(points):
    with pytest.raises(mismatch.MismatchError) as caught:
        mismatch.fit(points)
    assert "\n" not in str(caught.value)


# Coefficient file

def test_write_then_read(tmp_path):
    data, path = coefficient_file(tmp_path)
    assert mismatch.read(path) == data


def test_read_missing_file(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no such file"):
        mismatch.read(tmp_path / "absent.json")


def test_read_garbled_json(tmp_path):
    path = tmp_path / "mismatch.json"
    path.write_text('{"seed": 1, "devices": {')
    with pytest.raises(mismatch.MismatchError, match="not valid JSON"):
        mismatch.read(path)


def test_read_missing_key(tmp_path):
    data, path = coefficient_file(tmp_path)
    del data["devices"]["nfet_01v8"]["A_beta_pct_um"]
    path.write_text(json.dumps(data))
    with pytest.raises(mismatch.MismatchError, match="A_beta_pct_um is missing"):
        mismatch.read(path)


def test_read_non_number(tmp_path):
    data, path = coefficient_file(tmp_path)
    data["devices"]["nfet_01v8"]["A_vt_mv_um"] = "5"
    path.write_text(json.dumps(data))
    with pytest.raises(mismatch.MismatchError, match="A_vt_mv_um must be a finite number"):
        mismatch.read(path)


# Mirror prediction

def test_mirror_ratio_sigma_by_hand(tmp_path):
    data, _ = coefficient_file(tmp_path)
    # gm/ID 10 /V over 4 um2: 10 * 5 mV / 2 = 2.5% from VT and 1% / 2 = 0.5% from the current factor
    sigma = mismatch.mirror_ratio_sigma(10.0, 4.0, data, "nfet_01v8")
    assert sigma == pytest.approx(math.sqrt(0.025 ** 2 + 0.005 ** 2), rel=1e-12)


def test_mirror_ratio_sigma_at_a_size_by_hand(tmp_path):
    data, _ = coefficient_file(tmp_path)
    # At 0.5/2 um the geometry fit gives 4 + 1 / 0.5 + 0.5 / 2 = 6.25 mV um
    sigma = mismatch.mirror_ratio_sigma(10.0, 4.0, data, "nfet_01v8", 0.5, 2.0)
    assert sigma == pytest.approx(math.sqrt((10 * 6.25e-3 / 2) ** 2 + 0.005 ** 2), rel=1e-12)


def test_read_missing_geometry(tmp_path):
    data, path = coefficient_file(tmp_path)
    del data["devices"]["nfet_01v8"]["vt_geometry"]["short_mv_um2"]
    path.write_text(json.dumps(data))
    with pytest.raises(mismatch.MismatchError, match="vt_geometry.short_mv_um2 is missing"):
        mismatch.read(path)


# Geometry fit

def geometry_points(wide, narrow, short, sizes=((0.5, 2.0), (1.0, 4.0), (8.0, 8.0), (2.0, 0.5))):
    return [(w, l, (wide + narrow / w + short / l) / math.sqrt(w * l)) for w, l in sizes]


def test_geometry_fit_returns_known_terms():
    fitted = mismatch.fit_geometry(geometry_points(4.5e-3, 1.4e-3, 0.3e-3))
    assert fitted["wide_mv_um"] == pytest.approx(4.5, rel=1e-9)
    assert fitted["narrow_mv_um2"] == pytest.approx(1.4, rel=1e-9)
    assert fitted["short_mv_um2"] == pytest.approx(0.3, rel=1e-9)
    assert fitted["residual"] == pytest.approx(0, abs=1e-9)


def test_geometry_fit_ignores_order():
    points = geometry_points(4.5e-3, 1.4e-3, 0.3e-3)
    points[0] = (points[0][0], points[0][1], points[0][2] * 1.1)
    assert mismatch.fit_geometry(points)["narrow_mv_um2"] == pytest.approx(
        mismatch.fit_geometry(points[::-1])["narrow_mv_um2"], rel=1e-9)


@pytest.mark.parametrize("points", [
    [(1.0, 1.0, 5e-3), (2.0, 2.0, 2.5e-3)],
    [(1.0, 1.0, 5e-3), (1.0, 2.0, 3.5e-3), (1.0, 4.0, 2.5e-3)],
    [(1.0, 1.0, 5e-3), (2.0, 2.0, 2.5e-3), (4.0, 1.0, float("nan"))],
    [(1.0, 1.0, 5e-3), (2.0, 2.0, 2.5e-3), (0.0, 1.0, 1e-3)],
])
def test_geometry_fit_refusals(points):
    with pytest.raises(mismatch.MismatchError):
        mismatch.fit_geometry(points)


def test_narrow_coefficient_without_a_fit():
    with pytest.raises(mismatch.MismatchError, match="with a geometry fit"):
        mismatch.vt_coefficient({"devices": {"nfet_01v8": {"A_vt_mv_um": 5.0}}}, "nfet_01v8", 0.5, 4.0)


# Kit Monte Carlo

def test_measure_without_the_kit():
    with pytest.raises(mismatch.MismatchError, match="no nokit under PDK_ROOT"):
        mismatch.measure("nfet_01v8", [(1.0, 1.0)], 10, 1, kit="nokit")


@pytest.fixture(scope="module")
def measured():
    areas = [(0.5, 0.5), (2.0, 2.0)]
    return (mismatch.measure("nfet_01v8", areas, 100, 11), mismatch.measure("nfet_01v8", areas, 100, 11),
            mismatch.measure("nfet_01v8", areas[:1], 100, 12))


def test_measure_scales_with_area(measured):
    small, large = measured[0]
    assert small["samples"] == large["samples"] == 100
    assert small["vt_sigma_v"] > large["vt_sigma_v"] > 0
    for point in measured[0]:
        assert abs(point["vt_mean_v"]) < 3 * point["vt_sigma_v"] / math.sqrt(point["samples"])


def test_measure_repeats_with_its_seed(measured):
    first, again, other = measured
    assert again == first
    assert other[0]["seed"] != first[0]["seed"]
    assert other[0]["vt_sigma_v"] != first[0]["vt_sigma_v"]
    assert other[0]["vt_mean_v"] != first[0]["vt_mean_v"]
