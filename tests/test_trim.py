import pytest

from breve_sizer import ngspice, tables, trim

MAIN = 10.0
BITS = 2
ENTRY = {"unit": 1.0, "nominal_code": 0}
GAINS = {"tt": 1.0}


def settled(weights, sigma):
    return trim.settle(MAIN, ENTRY, GAINS, sigma, BITS, {"tt": weights})


# Closest code when none covers
#
# Rooms are worked as below = W/10 - 1 and above = 1 - W/13 from M20's width W at the code.
# Weights (1, 2) give W = 10, 11, 12, 13 and the lesser rooms 0, 0.1, 1/13, 0, so code 1 comes
# closest of them to 3 sigma of 0.12. Weights (2, 1) swap codes 1 and 2, so the closest code then
# follows a worse one.

@pytest.mark.parametrize("weights, closest, room_below, room_above", [
    ([1.0, 2.0], 1, 0.1, 2 / 13),
    ([2.0, 1.0], 2, 0.1, 2 / 13),
])
def test_no_code_covers_keeps_the_closest(weights, closest, room_below, room_above):
    result = settled(weights, 0.04)
    assert not result["covers"]
    assert result["nominal_code"] == closest
    assert result["room_below"]["tt"] == pytest.approx(room_below)
    assert result["room_above"]["tt"] == pytest.approx(room_above)


# 3 sigma either side of the closest room of 0.1

@pytest.mark.parametrize("weights, closest", [([1.0, 2.0], 1), ([2.0, 1.0], 2)])
@pytest.mark.parametrize("need, covers", [(0.1 - 1e-6, True), (0.1 + 1e-6, False)])
def test_closest_room_just_either_side_of_three_sigma(weights, closest, need, covers):
    result = settled(weights, need / 3)
    assert result["covers"] == covers
    assert result["nominal_code"] == closest


# Garbled weights

def test_weights_without_the_design_corner_fail():
    with pytest.raises(trim.TrimError, match="at tt"):
        trim.settle(MAIN, ENTRY, GAINS, 0.04, BITS, {"ss_hot": [1.0, 2.0]})


@pytest.mark.parametrize("weights", [[1.0], [1.0, 2.0, 4.0]])
def test_weights_not_one_a_bit_fail(weights):
    with pytest.raises(trim.TrimError, match="expected 2"):
        settled(weights, 0.04)


# Trim widths read from the splitter's code sweep

CORE = {"model": "nfet_01v8", "w": 0.5, "l": 4.0, "nf": 5, "units": 2}
HEADER = " v-sweep i(vmain) i(vs) v(t)\n"


def fake_run(text):
    def run(deck, name, outputs, error):
        assert "dc vcode 0 31 1" in deck and deck.count(" t 0 sky130_fd_pr__nfet_01v8_lvt") == 63
        return {"weights.txt": text}
    return run


def sweep(rows):
    return HEADER + "".join(f" {code} {main:g} {trim:g} 0.21\n" for code, main, trim in rows)


@pytest.fixture
def no_models(monkeypatch):
    monkeypatch.setattr(tables, "models_file", lambda kit: "models")


def test_widths_are_the_trim_current_over_the_main_fingers(monkeypatch, no_models):
    # Main 5 um carries 10 uA, so the two fingers' 1 um carries 2 uA and code c sends c / 32 of it
    monkeypatch.setattr(ngspice, "run", fake_run(sweep((code, -1e-5, -2e-6 * code / 32) for code in range(32))))
    lines = []
    weights, levels = trim.simulated_weights(CORE, 5, {"tt": (0.6, 1.1)}, 1.8, log=lines.append)
    assert weights["tt"]["codes"] == pytest.approx([code / 32 for code in range(32)])
    assert levels == {"tt": pytest.approx(0.21)}
    assert lines == ["size: trim weights at tt"]


@pytest.mark.parametrize("rows", [
    [(code, -1e-5, -1e-7) for code in range(31)],
    [(code if code != 5 else 6, -1e-5, -1e-7) for code in range(32)],
    [(code, 0.0, -1e-7) for code in range(32)],
])
def test_widths_from_a_short_garbled_or_dead_sweep_fail(monkeypatch, no_models, rows):
    monkeypatch.setattr(ngspice, "run", fake_run(sweep(rows)))
    with pytest.raises(trim.TrimError, match="at tt"):
        trim.simulated_weights(CORE, 5, {"tt": (0.6, 1.1)}, 1.8)


def test_settle_takes_a_width_a_code():
    # A bowed curve: the step from code 1 to 2 is twice that from 0 to 1
    curve = {"codes": [0.0, 1.0, 3.0, 4.0]}
    settled = trim.settle(MAIN, ENTRY, GAINS, 0.001, BITS, {"tt": curve})
    assert settled["largest_step"]["tt"] == pytest.approx(2.0 / (MAIN + curve["codes"][settled["nominal_code"]]))
    with pytest.raises(trim.TrimError, match="expected 4, got 3"):
        trim.settle(MAIN, ENTRY, GAINS, 0.001, BITS, {"tt": {"codes": [0.0, 1.0, 3.0]}})
