import pytest

from tubahold.trim import MIDDLE, TOP, larger_magnitude, search, step_per_code

STEP = 0.8


def linear(offset, step=STEP):
    return lambda code: offset + step * (code - MIDDLE)


def test_known_offset_lands_on_the_nearest_code():
    result = search(linear(-5.3))
    assert result.code == 23
    assert result.offset_before == pytest.approx(-5.3)
    assert result.offset_after == pytest.approx(0.3)
    assert result.in_range


def test_positive_offset_moves_the_code_down():
    result = search(linear(+4.1))
    assert result.code == 11
    assert result.offset_after == pytest.approx(0.1)


def test_better_of_the_last_two_codes_is_taken_in_both_orders():
    # zero lies between codes 20 and 21; first nearer 21, then nearer 20
    assert search(linear(-3.5)).code == 20
    assert search(linear(-3.5)).offset_after == pytest.approx(-0.3)
    assert search(linear(-3.1)).code == 20
    assert search(linear(-2.9)).code == 20
    assert search(linear(-2.5)).code == 19
    near_upper = search(lambda code: -3.3 + STEP * (code - MIDDLE))
    assert near_upper.code == 20 and near_upper.offset_after == pytest.approx(-0.1)
    near_lower = search(lambda code: -3.7 + STEP * (code - MIDDLE))
    assert near_lower.code == 21 and near_lower.offset_after == pytest.approx(0.3)


def test_residual_stays_within_half_a_step_over_the_range():
    for tenth in range(-120, 121):
        result = search(linear(tenth / 10))
        assert result.in_range
        assert abs(result.offset_after) <= STEP / 2 + 1e-9


def test_offset_beyond_the_top_is_reported_not_clipped():
    result = search(linear(-20.0))
    assert result.code == TOP
    assert not result.in_range
    assert result.offset_after == pytest.approx(-20.0 + STEP * (TOP - MIDDLE))
    assert "beyond the trim range" in result.note


def test_top_code_that_still_reads_negative_is_out_of_range():
    result = search(linear(-12.3))
    assert result.code == TOP
    assert not result.in_range
    assert result.offset_after == pytest.approx(-0.3)


def test_zero_between_the_two_top_codes_is_in_range():
    result = search(linear(-11.9))
    assert result.code == TOP
    assert result.in_range
    assert result.offset_after == pytest.approx(0.1)


def test_offset_beyond_the_bottom_is_reported_not_clipped():
    result = search(linear(+20.0))
    assert result.code == 0
    assert not result.in_range
    assert result.offset_after == pytest.approx(20.0 - STEP * MIDDLE)


def test_inverted_dac_is_caught():
    # a DAC wired with the wrong sign walks away from zero
    result = search(lambda code: -5.0 - STEP * (code - MIDDLE))
    assert not result.in_range
    assert abs(result.offset_after) > STEP


def test_search_reads_each_code_once_and_then_reads_back():
    calls = []

    def read(code):
        calls.append(code)
        return linear(-5.3)(code)

    result = search(read)
    assert calls[0] == MIDDLE
    assert len(calls) <= 8
    assert calls[-1] == result.code
    assert len(set(calls[:-1])) == len(calls) - 1


def test_step_is_the_slope_through_the_reads():
    reads = [(code, linear(-5.3)(code)) for code in (16, 24, 20, 22, 23)]
    assert step_per_code(reads) == pytest.approx(STEP)
    assert step_per_code(list(reversed(reads))) == pytest.approx(STEP)
    assert step_per_code([(9, 1.0), (17, -5.4)]) == pytest.approx(-0.8)


def test_step_averages_a_repeated_code():
    assert step_per_code([(20, 1.0), (20, 1.2), (21, 1.9)]) == pytest.approx(0.8)


def test_step_refuses_one_code_or_a_garbled_read():
    with pytest.raises(ValueError):
        step_per_code([(20, 1.0), (20, 1.1)])
    with pytest.raises(ValueError):
        step_per_code([])
    with pytest.raises(ValueError):
        step_per_code([(20, 1.0), (21, float("nan"))])


def test_supply_offset_is_the_larger_magnitude_in_both_orders():
    assert larger_magnitude([0.3, -0.7]) == pytest.approx(0.7)
    assert larger_magnitude([-0.7, 0.3]) == pytest.approx(0.7)
    assert larger_magnitude([0.9, -0.2]) == pytest.approx(0.9)


def test_supply_offset_refuses_a_missing_or_garbled_read():
    with pytest.raises(ValueError):
        larger_magnitude([])
    with pytest.raises(ValueError):
        larger_magnitude([0.2, float("nan")])
