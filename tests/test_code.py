from tiscode import code


def test_sequence_matches_its_recurrence():
    assert list(code.chips()) == code.recurrence()
    assert sum(code.chips()) == 32


def test_chip_zero_is_the_most_significant_bit():
    assert code.chips()[:8] == (1, 1, 1, 1, 1, 1, 0, 1)
    assert code.chips()[-1] == 0


def test_channel_shift():
    assert code.channel_chip(1, 0) == code.chips()[8]
    assert code.channel_chip(7, 60) == code.chips()[(60 + 56) % 64]


def test_cross_correlations_are_zero_four_or_eight():
    for first in range(8):
        assert code.correlation(first, first) == 64
        for second in range(8):
            if second != first:
                assert abs(code.correlation(first, second)) in (0, 4, 8)


def test_worst_pattern_leaves_48_chips_for_each_polarity():
    for wanted in range(8):
        assert code.margin(wanted, code.worst_pattern(wanted, 1)) == 48
        assert code.margin(wanted, code.worst_pattern(wanted, -1)) == -48


def test_worst_pattern_is_worse_than_all_data_equal():
    assert code.margin(0, [1] * 8) > code.margin(0, code.worst_pattern(0, 1))
