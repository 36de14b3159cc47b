import pytest

from model import clock_trim


def arc(*places, count=32):
    return [place in places for place in range(count)]


@pytest.mark.parametrize("places, middle", [
    ((30, 31, 0, 1, 2), 0),
    ((29, 30, 31, 0, 1), 31),
    ((10, 11, 12, 13, 14), 12),
    ((30, 31, 0, 1), 31),
    ((0, 1, 2, 3, 4, 5, 6), 3),
    ((25, 26, 27, 28, 29, 30, 31), 28),
])
def test_circular_midpoint(places, middle):
    assert clock_trim.arc_midpoint(arc(*places)) == middle


@pytest.mark.parametrize("places, middle", [
    ((2, 3, 4, 20, 21, 22, 23, 24), 22),
    ((20, 21, 22, 2, 3, 4, 5, 6), 4),
])
def test_longest_arc_wins_in_either_order(places, middle):
    assert clock_trim.arc_midpoint(arc(*places)) == middle


def test_no_passing_place_fails():
    with pytest.raises(clock_trim.TrainingError, match="none of the 32"):
        clock_trim.arc_midpoint([False] * 32)


def test_every_place_passing_takes_place_zero():
    assert clock_trim.arc_midpoint([True] * 32) == 0


def test_linear_midpoint_does_not_wrap():
    passing = [code in (0, 1, 2, 62, 63) for code in range(64)]
    assert clock_trim.range_midpoint(passing) == 1
    assert clock_trim.range_midpoint([code in range(30, 37) for code in range(64)]) == 33


def test_place_and_codes():
    assert clock_trim.position(3, 1) == 19
    assert clock_trim.codes(19) == (3, 1)
    assert clock_trim.codes(35) == (3, 0)
    assert clock_trim.codes(-1) == (15, 1)
    with pytest.raises(ValueError):
        clock_trim.position(16, 0)
    with pytest.raises(ValueError):
        clock_trim.position(0, 2)
