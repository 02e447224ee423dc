import pytest

from vitrim import small_signal


def test_dc_shift_takes_the_larger_move_in_either_order():
    shifts = small_signal.dc_shifts(zero=1.0, pos=4.0, neg=-6.0)
    assert shifts["shift_pos_mv"] == pytest.approx(3.0)
    assert shifts["shift_neg_mv"] == pytest.approx(-7.0)
    assert shifts["shift_mv"] == pytest.approx(7.0)
    assert small_signal.dc_shifts(zero=1.0, pos=-6.0, neg=4.0)["shift_mv"] == pytest.approx(7.0)


def test_dc_shift_is_taken_from_the_zero_input_output():
    # an offset common to all three inputs moves nothing
    assert small_signal.dc_shifts(zero=50.0, pos=50.02, neg=49.99)["shift_mv"] == pytest.approx(0.02)
