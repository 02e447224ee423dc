import math

import numpy as np
import pytest

from vitrim import model as M

F = np.logspace(-1, 6, 71)
FOUR_KT = 4 * M.K_BOLTZMANN * 300.15


def flat(gain):
    """An amplifier whose gain is the same at every frequency."""
    return M.Amplifier(M.Table(F, np.full(len(F), complex(gain))))


def divider(ron=1e-3):
    cm = np.array([-0.4, 0.0, 0.4])
    one = np.ones(3)
    return M.Divider(cm=cm, ra0=548e3 * one, segments=np.array([s * one for s in (11e3, 22e3, 44e3, 88e3)]),
                     ron=ron * np.ones((4, 3)), rb2=125e3 * one, mrb2=2.5e6 * one, rb1=500e3 * one,
                     mrb1=10e6 * one, r3=3e6 * one, r1=1e6 * one)


def integrator(i_u=0.5e-9, v_r=15.0, c2=10e-12):
    codes = (0, 17, 255)
    ictl = np.array([i_u * (1 + c) for c in codes])
    return M.Integrator(codes, ictl, ictl / v_r, c2)


def ideal_model(a=1e9, cf=114e-15, **kw):
    randles = M.Randles(1e3, 10e6, 1e-9, 2e-12)
    return M.Model(divider(), flat(a), flat(a), flat(a), flat(a), cf, integrator(**kw), randles, 27.0,
                   M.Table(F, np.full(len(F), 20e-9 + 0j)), M.Table(F, np.full(len(F), 50e-9 + 0j)),
                   M.Table(F, np.full(len(F), 50e-9 + 0j)))


def test_spice_numbers_with_their_suffixes():
    assert M.spice_number("10meg") == pytest.approx(1e7)
    assert M.spice_number("1n") == pytest.approx(1e-9)
    assert M.spice_number("2.5k") == pytest.approx(2500)
    assert M.spice_number("1e-3") == pytest.approx(1e-3)
    with pytest.raises(M.ModelError):
        M.spice_number("ten")


def test_ra_follows_the_trim_segments():
    d = divider()
    assert d.ra(8) == pytest.approx(625e3, rel=1e-6)
    assert d.ra(0) == pytest.approx(713e3, rel=1e-6)
    assert d.ra(15) == pytest.approx(548e3, rel=1e-6)
    # a switch's on-resistance stays in series with nothing but its segment: 11k || 11k
    assert divider(ron=11e3).ra(1) == pytest.approx(548e3 + 5.5e3 + 154e3, rel=1e-6)
    with pytest.raises(M.ModelError):
        d.ra(16)


def test_ratios_and_the_ideal_transimpedance():
    d = divider()
    assert d.m1() == pytest.approx(20)
    assert d.m2() == pytest.approx(20)
    assert d.k() == pytest.approx(0.25)
    assert ideal_model().req() == pytest.approx(1e9, rel=1e-6)


def test_passband_is_minus_req_with_ideal_amplifiers():
    m = ideal_model(cf=1e-18)
    tz = complex(m.tz(250.0, fc=0))
    assert tz.real == pytest.approx(-1e9, rel=1e-3)
    assert abs(tz.imag) < 0.01e9


def test_finite_gain_of_a3_lowers_the_current():
    m = ideal_model()
    m.a3 = flat(100.0)
    expected = 1 / (625e3 * 400) / (1 + (1 + 125e3 / 625e3) / 100)
    assert complex(m.g_t(250.0)).real == pytest.approx(expected, rel=1e-6)
    m = ideal_model()
    m.a4 = flat(50.0)
    expected = 1 / (625e3 * 400) / (1 + (1 + 500e3 / 2.5e6) / 50)
    assert complex(m.g_t(250.0)).real == pytest.approx(expected, rel=1e-6)


def test_band_edges_of_a_well_separated_band_pass():
    # f_L = g2/(2 pi C2) = (0.5n * 18 / 15) / (2 pi 10p) = 9.55 Hz; f_hi = 1/(2 pi Req Cf) = 1396 Hz
    m = ideal_model(cf=114e-15)
    f_lo, f_hi = m.edges(fc=17)
    assert f_lo == pytest.approx(0.5e-9 * 18 / 15 / (2 * math.pi * 10e-12), rel=0.03)
    assert f_hi == pytest.approx(1 / (2 * math.pi * 1e9 * 114e-15), rel=0.03)
    assert m.edges(fc=0)[0] == pytest.approx(m.edges(fc=17)[0] / 18, rel=0.03)


def test_dac_law_and_its_unit_current():
    i = integrator(i_u=0.5e-9, v_r=15.0)
    assert i.unit_current() == pytest.approx(0.5e-9)
    assert i.g2_at(35) == pytest.approx(0.5e-9 * 36 / 15)
    assert i.f_l(17) == pytest.approx(0.5e-9 * 18 / 15 / (2 * math.pi * 10e-12))
    with pytest.raises(M.ModelError):
        i.g2_at(256)


def test_noise_parts_with_known_answers():
    m = ideal_model()
    _, parts = m.noise_density(np.array([100.0]))
    assert parts["mrb1_rb1"][0] == pytest.approx(math.sqrt(FOUR_KT / 10e6 + FOUR_KT * 500e3 / 1e14), rel=1e-3)
    # the Randles cell's own: 4kT Re(Y), near 1/Rct at 0.1 Hz where Cdl is open
    _, low = m.noise_density(np.array([0.1]))
    assert low["randles"][0] == pytest.approx(math.sqrt(FOUR_KT / 10.001e6), rel=0.01)
    # A1's e_n sees the source's admittance: at 1 kHz, about 2 pi f Cdl = 6.3 uS
    _, high = m.noise_density(np.array([1e3]))
    assert high["a1"][0] == pytest.approx(20e-9 * 2 * math.pi * 1e3 * 1e-9, rel=0.05)


def test_noise_rms_of_a_white_density():
    m = ideal_model()
    m.noise_density = lambda f, tz=8, fc=0: (np.full(len(f), 1e-15), {})
    assert m.noise_rms(1.0, 1e3) == pytest.approx(1e-15 * math.sqrt(999), rel=1e-3)


def test_line_error_of_a_known_curve():
    x = np.linspace(-1, 1, 201)
    assert M.relative_line_error(x, 2 * x + 1) == pytest.approx(0, abs=1e-9)
    # y = x^2 on [-1, 1]: best line 1/3, largest distance 2/3 at x = +/-1, swing 1
    assert M.relative_line_error(x, x ** 2) == pytest.approx(100 * 2 / 3, rel=0.01)
    with pytest.raises(M.ModelError):
        M.relative_line_error([0, 1], [0, 1])
    with pytest.raises(M.ModelError):
        M.relative_line_error(x, np.zeros(len(x)))


def static(limit=1.0):
    out = np.linspace(-1.4, 1.4, 141)
    err = -np.sign(out) * np.where(np.abs(out) > limit, (np.abs(out) - limit) * 0.1, 0.0)
    return M.Static(out, err, out, np.zeros(len(out)))


def test_static_limits_and_a_linear_loop():
    s = static(1.0)
    low, high = s.limits()
    assert -1.04 < low < -1.0 and 1.0 < high < 1.04
    m = ideal_model()
    m.static = static(1.3)
    # +0.4 nA in gives -0.4 V out (Tz is negative)
    assert m.vout_static(0.4e-9) == pytest.approx(-0.4e-9 * m.req(), rel=1e-3)
    assert m.vout_static(-0.2e-9) == pytest.approx(0.2e-9 * m.req(), rel=1e-3)
    assert m.linearity_pct(0.8e-9) < 0.01
    # past A1's range the output stays there, and the input current goes into the electrode
    assert -1.45 < m.vout_static(3e-9) < -1.3


def test_clipping_amplifier_shows_in_the_linearity():
    m = ideal_model()
    m.static = static(0.3)
    assert m.linearity_pct(0.8e-9) > 0.1


def write(path, text):
    path.write_text(text)
    return path


def test_named_tables_pair_complex_columns(tmp_path):
    p = write(tmp_path / "t.txt", " frequency a1 a1 ycf ycf\n 1 2 3 4 5\n 10 6 7 8 9\n")
    f, c = M.read_named(p, ["a1", "ycf"])
    assert list(f) == [1, 10]
    assert c["a1"][1] == 6 + 7j


def test_garbled_block_results_fail(tmp_path):
    with pytest.raises(M.ModelError):
        M.read_named(write(tmp_path / "a.txt", " f a1 a1\n 1 2\n"), ["a1"])
    with pytest.raises(M.ModelError):
        M.read_named(write(tmp_path / "b.txt", " f a1 a1\n 1 2 x\n"), ["a1"])
    with pytest.raises(M.ModelError):
        M.read_named(write(tmp_path / "c.txt", " f a1 a1\n 1 2 3\n"), ["a2"])
    with pytest.raises(M.ModelError):
        M.read_named(tmp_path / "missing.txt", ["a1"])
    with pytest.raises(M.ModelError):
        M.read_integrator("code 0 ictl 5e-10\ncode 0 g2 3e-11 c2 1e-11\n")
    with pytest.raises(M.ModelError):
        M.read_integrator("code 0 ictl 5e-10\ncode 0 g2 3e-11 c2 1e-11\ncode 17 ictl nan-ish\n")


def test_divider_currents_give_resistances(tmp_path):
    names = list(M.DIVIDER_READS)
    resistances = [548e3, 88e3, 44e3, 22e3, 11e3, 125e3, 2.5e6, 500e3, 10e6, 3e6, 1e6, 250, 250, 250, 250]
    rows = "\n".join(" ".join(f"{v:.8e}" for v in [cm] + [0.01 / r for r in resistances]) for cm in (-0.4, 0.0, 0.4))
    d = M.read_divider(write(tmp_path / "d.txt", " v-sweep " + " ".join(names) + "\n" + rows + "\n"))
    assert d.ra(8) == pytest.approx(548e3 + 11e3 + 22e3 + 44e3 + 88e3 * 250 / 88250, rel=1e-6)
    assert d.m1() == pytest.approx(20)
    rows_bad = rows.replace(f"{0.01 / 10e6:.8e}", f"{-0.01 / 10e6:.8e}")
    with pytest.raises(M.ModelError):
        M.read_divider(write(tmp_path / "e.txt", " v-sweep " + " ".join(names) + "\n" + rows_bad + "\n"))


def test_randles_values_come_from_the_bench_deck(tmp_path):
    r = M.Randles.from_deck(write(tmp_path / "r.sp", "rsol vref ecell 1k\nrct ecell iin 10meg\ncdl ecell iin 1n\ncpad iin 0 2p\n"))
    assert (r.rs, r.rct, r.cdl, r.cpad) == pytest.approx((1e3, 1e7, 1e-9, 2e-12))
    with pytest.raises(M.ModelError):
        M.Randles.from_deck(write(tmp_path / "s.sp", "rsol vref ecell 1k\n"))
