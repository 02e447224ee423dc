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


def test_cutoff_from_two_points_has_known_answers():
    assert trim.cutoff_from_two_points(1e9, 1e9 / 2 ** 0.5, 10.0) == pytest.approx(10.0)
    assert trim.cutoff_from_two_points(1e9, 1e9 / 1.25 ** 0.5, 10.0) == pytest.approx(5.0)
    assert trim.cutoff_from_two_points(1e9, 1e9 / 5 ** 0.5, 10.0) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        trim.cutoff_from_two_points(1e9, 1.1e9)
    with pytest.raises(ValueError):
        trim.cutoff_from_two_points(0.0, 1e8)


def test_fc_code_follows_one_plus_code():
    assert trim.fc_code(10.0) == 17
    # twice the cutoff at code 17: 1 + code halves to 9
    assert trim.fc_code(20.0) == 8
    # half: 1 + code doubles to 36
    assert trim.fc_code(5.0) == 35
    assert trim.fc_code(1000.0) == 0
    assert trim.fc_code(0.01) == 255
    with pytest.raises(ValueError):
        trim.fc_code(float("nan"))
    with pytest.raises(ValueError):
        trim.fc_code(-1.0)


def test_cutoff_error_is_a_magnitude_in_percent():
    assert trim.fl_error_pct(11.0) == pytest.approx(10.0)
    assert trim.fl_error_pct(9.0) == pytest.approx(10.0)
