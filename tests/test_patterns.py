import pytest

from onepair.primitives import patterns
from onepair.primitives.patterns import PatternError


def centroid_difference(pattern, first="A", second="B"):
    found = patterns.centroids(pattern)
    return (found[first][0] - found[second][0], found[first][1] - found[second][1])


def test_one_to_four_abba():
    assert patterns.unit_string("1:4", "ABBA") == "BBABB"


def test_one_to_one_is_doubled():
    assert patterns.unit_string("1:1", "ABBA") == "ABBA"


def test_one_to_three_is_doubled_and_centred():
    units = patterns.unit_string("1:3", "ABBA")
    assert units == "BBBAABBB"
    assert centroid_difference(units) == (0, 0)


def test_two_to_three_centred():
    units = patterns.unit_string("2:3", "ABBA")
    assert patterns.counts(units) == {"A": 2, "B": 3}
    assert centroid_difference(units) == (0, 0)


def test_two_rows_of_one_to_three():
    assert centroid_difference("ABBB/BBBA") == (0, 0)


def test_three_outputs_share_the_centre():
    units = patterns.unit_string("1:4:12", "ABBA")
    found = patterns.centroids(units)
    assert found["A"] == found["B"] == found["C"]
    assert patterns.counts(units) == {"A": 1, "B": 4, "C": 12}


def test_centroid_hand_calculation():
    # AAB/BAB: A at (0,0) (1,0) (1,1), B at (2,0) (0,1) (2,1)
    found = patterns.centroids("AAB/BAB")
    assert found["A"] == pytest.approx((2 / 3, 1 / 3))
    assert found["B"] == pytest.approx((4 / 3, 2 / 3))


def test_centroid_difference_sign_follows_order():
    assert centroid_difference("AB") == (-1, 0)
    assert centroid_difference("BA") == (1, 0)


def test_abab_interleaves_without_doubling():
    assert patterns.unit_string("1:1", "ABAB") == "AB"
    assert patterns.unit_string("2:2", "ABAB") == "ABAB"


def test_only_one_odd_count_needs_no_doubling():
    assert patterns.symmetric_counts((1, 4)) == (1, 4)
    assert patterns.symmetric_counts((3, 5)) == (6, 10)


@pytest.mark.parametrize("text", ["1:", "1:0", "1:x", "-1:4", "4", "", "1.5:3", "1::4"])
def test_bad_ratio(text):
    with pytest.raises(PatternError):
        patterns.parse_ratio(text)


@pytest.mark.parametrize("value", [(1,), (1, 0), (1, -4), (1, 2.0), (True, 4)])
def test_bad_ratio_tuple(value):
    with pytest.raises(PatternError):
        patterns.parse_ratio(value)


def test_explicit_string_must_match_the_ratio():
    assert patterns.resolve("1:4", "BBABB") == "BBABB"
    assert patterns.resolve("1:1", "ABBA/BAAB") == "ABBA/BAAB"
    with pytest.raises(PatternError, match="disagree"):
        patterns.resolve("1:4", "BBAB")
    with pytest.raises(PatternError, match="outside"):
        patterns.resolve("1:4", "BBCBB")
    with pytest.raises(PatternError, match="unequal"):
        patterns.resolve("1:3", "ABBB/BB")
    with pytest.raises(PatternError, match="empty"):
        patterns.resolve("1:1", "AB//BA")


def test_unknown_style():
    with pytest.raises(PatternError):
        patterns.unit_string("1:4", "AABB")
