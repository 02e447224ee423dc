import pytest

from vitrim import trim


def test_default_code_sets_the_nominal_ra():
    assert trim.ra(trim.DEFAULT_CODE) == pytest.approx(625e3)


def test_a_low_transimpedance_takes_a_lower_code():
    # 0.9 GOhm needs Ra up by 11 %, about 691 kOhm: code 2
    assert trim.predicted_code(0.9e9) == 2


def test_a_high_transimpedance_takes_a_higher_code():
    # 1.1 GOhm needs Ra down to about 568 kOhm: code 13
    assert trim.predicted_code(1.1e9) == 13


def test_nominal_stays_at_the_default():
    assert trim.predicted_code(1.0e9) == trim.DEFAULT_CODE


def test_error_is_a_magnitude_in_percent():
    assert trim.error_pct(1.05e9) == pytest.approx(5.0)
    assert trim.error_pct(0.95e9) == pytest.approx(5.0)


def test_untrimmable_inputs_fail():
    with pytest.raises(ValueError):
        trim.predicted_code(0.0)
    with pytest.raises(ValueError):
        trim.predicted_code(float("nan"))
    with pytest.raises(ValueError):
        trim.ra(16)
