import pytest

from breve_sizer import trim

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
