import numpy as np
import pytest

from vitrim import measure

FREQ = np.logspace(-1, 6, 701)
S = 2j * np.pi * FREQ


def butterworth(f0):
    w0 = 2 * np.pi * f0
    return w0**2 / (S**2 + np.sqrt(2) * w0 * S + w0**2)


def highpass(f0):
    return S / (S + 2 * np.pi * f0)


def test_upper_edge_of_a_butterworth_pair():
    assert measure.upper_edge(FREQ, butterworth(1500.0)) == pytest.approx(1500.0, rel=0.01)


def test_lower_edge_of_a_first_order_highpass():
    assert measure.lower_edge(FREQ, highpass(10.0)) == pytest.approx(10.0, rel=0.01)


def test_band_pass_edges_are_not_swapped():
    band = highpass(10.0) * butterworth(1500.0)
    assert measure.lower_edge(FREQ, band) == pytest.approx(10.0, rel=0.02)
    assert measure.upper_edge(FREQ, band) == pytest.approx(1500.0, rel=0.02)


def test_phase_margin_of_a_two_pole_loop():
    # T = A0 / ((1 + s/p1)(1 + s/p2)); its crossover and margin follow in closed form
    a0, p1, p2 = 1e4, 2 * np.pi * 10.0, 2 * np.pi * 1e5
    loop = a0 / ((1 + S / p1) * (1 + S / p2))
    w = np.sqrt((np.sqrt((p1**2 + p2**2) ** 2 + 4 * (a0**2 - 1) * p1**2 * p2**2) - p1**2 - p2**2) / 2)
    expected = 180 - np.degrees(np.arctan(w / p1) + np.arctan(w / p2))
    margin, crossover = measure.phase_margin(FREQ, loop)
    assert crossover == pytest.approx(w / (2 * np.pi), rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 50 < margin < 55


def test_phase_margin_sees_a_third_pole():
    p1, p2, p3 = 2 * np.pi * 10.0, 2 * np.pi * 1e5, 2 * np.pi * 2e5
    loop = 1e4 / ((1 + S / p1) * (1 + S / p2) * (1 + S / p3))
    margin, _ = measure.phase_margin(FREQ, loop)
    assert margin < 35


def test_tian_formula_returns_a_known_return_ratio():
    # an ideal amplifier -T drives x from y: v(x) = T/(1+T) with 1 V injected, no probe current,
    # and an injected current vanishes into the driving source
    t = 100.0 / (1 + S / (2 * np.pi * 1e3))
    zero = np.zeros_like(t)
    found = measure.tian_loop_gain(t / (1 + t), zero, zero, zero)
    assert np.allclose(found, t, rtol=1e-9)
    assert not np.allclose(measure.tian_loop_gain(-t / (1 - t), zero, zero, zero), t)


@pytest.mark.parametrize("freq, values", [
    ([1.0, 2.0], [1.0, 0.5]),
    ([1.0, 2.0, 3.0], [1.0, np.nan, 0.5]),
    ([3.0, 2.0, 1.0], [1.0, 0.8, 0.5]),
    ([1.0, 2.0, 3.0], [1.0, 0.9]),
])
def test_garbled_responses_fail(freq, values):
    with pytest.raises(measure.MeasureError):
        measure.upper_edge(freq, values)


def test_a_response_that_never_falls_fails():
    with pytest.raises(measure.MeasureError):
        measure.upper_edge(FREQ, np.ones_like(FREQ))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQ, 0.5 * np.ones_like(FREQ))


def test_phase_margin_takes_the_last_fall_of_a_band_loop():
    # a local loop around an integrator: |T| rises through 1, then falls through 1 at the top
    p1, p2 = 2 * np.pi * 1e3, 2 * np.pi * 1e5
    loop = 1e3 * (S / (S + 2 * np.pi * 1e2)) / ((1 + S / p1) * (1 + S / p2))
    margin, crossover = measure.phase_margin(FREQ, loop * (S / (S + 2 * np.pi * 3e1)))
    assert 2e5 < crossover < 4e5
    w = 2 * np.pi * crossover
    assert margin == pytest.approx(180 - np.degrees(np.arctan(w / p1) + np.arctan(w / p2)), abs=1.5)


def test_phase_margin_with_a_lead_at_low_frequency():
    # a loop whose phase starts near +90 degrees (an outer DC loop) still reads its lag at crossover
    p1, p2 = 2 * np.pi * 10.0, 2 * np.pi * 1e5
    loop = 1e4 / ((1 + S / p1) * (1 + S / p2)) * (1 + 2 * np.pi * 1.0 / S)
    plain, _ = measure.phase_margin(FREQ, 1e4 / ((1 + S / p1) * (1 + S / p2)))
    margin, _ = measure.phase_margin(FREQ, loop)
    assert margin == pytest.approx(plain, abs=1.0)
