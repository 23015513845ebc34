import pytest

from porcell import patterns
from porcell.patterns import PatternError


def test_interdigitated_one_to_four():
    assert patterns.interdigitated((1, 4)) == "BBABB"


def test_common_centroid_holds_ratio_and_centre():
    pattern = patterns.common_centroid((2, 2, 4))
    patterns.check_ratio(pattern, (1, 1, 2))
    patterns.check_centroid(pattern)
    assert pattern.count("/") == 1


def test_pair_pattern_with_dummies():
    pattern = patterns.with_dummies("ABBA/BAAB")
    assert pattern == "DABBAD/DBAABD"
    patterns.check_centroid(pattern)


def test_centroid_hand_value():
    # A at columns 0 and 3 of row 0 and columns 1 and 2 of row 1: (0+3+1+2)/4 = 1.5, (0+0+1+1)/4 = 0.5
    assert patterns.centroid("ABBA/BAAB", "A") == (1.5, 0.5)


@pytest.mark.parametrize("pattern", ["", "AB/ABB", "AB//BA", "ab", "A-B"])
def test_irregular_patterns_fail(pattern):
    with pytest.raises(PatternError):
        patterns.parse(pattern)


def test_ratio_the_pattern_cannot_hold():
    with pytest.raises(PatternError, match="cannot hold"):
        patterns.check_ratio("ABBA", (1, 2))


def test_off_centre_pattern_fails():
    with pytest.raises(PatternError, match="off the array centre"):
        patterns.check_centroid("AABB")


def test_two_odd_groups_cannot_interdigitate():
    with pytest.raises(PatternError, match="several odd groups"):
        patterns.interdigitated((1, 3, 1))


def test_odd_group_cannot_split_over_two_rows():
    with pytest.raises(PatternError, match="even unit count"):
        patterns.common_centroid((1, 2))


def test_hbt_cores_with_dummy_rings():
    small = patterns.with_dummy_ring(patterns.centred_block(3, 3, 1, 1))
    assert small == "DDDDD/DBBBD/DBABD/DBBBD/DDDDD"
    large = patterns.with_dummy_ring(patterns.centred_block(6, 6, 2, 2))
    patterns.check_ratio(large, (1, 8))
    patterns.check_centroid(large)
    assert large.count("D") == 28


@pytest.mark.parametrize("shape", [(3, 3, 2, 2), (3, 3, 4, 1), (0, 3, 1, 1)])
def test_block_off_the_centre_fails(shape):
    with pytest.raises(PatternError):
        patterns.centred_block(*shape)


def test_four_groups_skip_the_dummy_letter():
    pattern = patterns.common_centroid((8, 16, 2, 2, 2))
    assert patterns.counts(pattern) == {"A": 8, "B": 16, "C": 2, "E": 2, "F": 2}
    assert patterns.DUMMY not in pattern
    assert patterns.counts(patterns.interdigitated((1, 2, 2, 4))) == {"A": 1, "B": 2, "C": 2, "E": 4}


def test_ratio_of_four_groups_refuses_a_dummy_as_group():
    with pytest.raises(patterns.PatternError, match="expected"):
        patterns.check_ratio("ABCDDCBA", (2, 2, 2, 2))
