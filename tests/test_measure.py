"""Tests of the figures taken from simulated vectors."""
import math

import numpy as np
import pytest

from comet.measure import (boost_db, cap_from_admittance, cap_from_impedance, crossings,
                           eye_height, impedance_from_cap, min_return_loss_db, return_loss_db,
                           worst_of)

FF = 1e-15


# --- capacitance from AC impedance (specification: 15 fF reads 212 ohm at 50 GHz) ---

def test_15ff_reads_212_ohm_at_50ghz_and_back():
    z = impedance_from_cap(15 * FF, 50e9)
    assert z == pytest.approx(212.0, abs=0.5)
    assert cap_from_impedance(z, 50e9) == pytest.approx(15 * FF, abs=0.01 * FF)
    assert cap_from_impedance(212.2, 50e9) == pytest.approx(15 * FF, abs=0.01 * FF)


def test_cap_from_complex_impedance():
    f = np.array([1e8, 1e9, 5e10])
    c = 100 * FF
    z = 3.0 + 1.0 / (2j * np.pi * f * c)           # series R-C: only Im Z counts
    np.testing.assert_allclose(cap_from_impedance(z, f), c, rtol=1e-12)
    assert cap_from_impedance(-212.2066j, 50e9) == pytest.approx(15 * FF, abs=0.01 * FF)


def test_cap_from_impedance_rejects_inductive_and_bad():
    with pytest.raises(ValueError):
        cap_from_impedance(10 + 50j, 1e9)
    with pytest.raises(ValueError):
        cap_from_impedance(0.0, 1e9)
    with pytest.raises(ValueError):
        cap_from_impedance(float("nan"), 1e9)
    with pytest.raises(ValueError):
        cap_from_impedance(212.0, 0.0)
    with pytest.raises(ValueError):
        impedance_from_cap(-1 * FF, 1e9)


def test_cap_from_admittance():
    f = np.array([1e7, 1e9])
    c = 80 * FF
    y = 1e-4 + 2j * np.pi * f * c                    # parallel G-C: the conductance drops out
    np.testing.assert_allclose(cap_from_admittance(y, f), c, rtol=1e-12)
    assert cap_from_admittance(1j / 212.2066, 50e9) == pytest.approx(15 * FF, abs=0.01 * FF)
    with pytest.raises(ValueError):
        cap_from_admittance(np.abs(y), f)            # a magnitude is not an admittance


# --- worst of (specification: unequal values in both orders) ---

@pytest.mark.parametrize("values", [[3.1, 11.7], [11.7, 3.1], [5.0, 11.7, 3.1], [3.1, 5.0, 11.7]])
def test_worst_of_both_orders(values):
    assert worst_of(values, "max") == 11.7
    assert worst_of(values, "min") == 3.1


def test_worst_of_negative_and_array():
    assert worst_of(np.array([-2.0, -9.0]), "max") == -2.0
    assert worst_of(np.array([-2.0, -9.0]), "min") == -9.0
    assert worst_of((x for x in [4.0, 1.0]), "max") == 4.0


@pytest.mark.parametrize("values,sense", [
    ([], "max"), ([], "min"), ([1.0, float("nan")], "max"), ([float("nan"), 1.0], "min"),
    ([1.0, float("inf")], "max"), ([1.0, 2.0], "worst"), ([1.0, 2.0], "MAX"),
])
def test_worst_of_rejects(values, sense):
    with pytest.raises(ValueError):
        worst_of(values, sense)


# --- eye height ---

def test_eye_height_open_and_closed():
    v = [0.21, -0.18, 0.25, -0.30, 0.19, -0.22]
    b = [1, 0, 1, 0, 1, 0]
    assert eye_height(v, b) == pytest.approx(0.19 - (-0.18))
    v_closed = [0.05, 0.08, 0.30, -0.30]
    b_closed = [1, 0, 1, 0]
    assert eye_height(v_closed, b_closed) == pytest.approx(0.05 - 0.08)
    assert eye_height(np.array(v), np.array(b, dtype=bool)) == pytest.approx(0.37)


@pytest.mark.parametrize("v,b", [
    ([0.2, 0.3], [1, 1]), ([0.2, 0.3], [0, 0]), ([], []), ([0.2, -0.2], [1]),
    ([0.2, float("nan")], [1, 0]), ([0.2, -0.2], [1, 2]),
])
def test_eye_height_rejects(v, b):
    with pytest.raises(ValueError):
        eye_height(v, b)


# --- return loss ---

def test_return_loss_values():
    assert return_loss_db(150.0) == pytest.approx(-20 * math.log10(50 / 250))      # 13.98 dB
    assert return_loss_db(200.0, z0=100.0) == pytest.approx(-20 * math.log10(1 / 3))
    assert return_loss_db(100.0) == math.inf                                          # matched
    z = np.array([150.0, 100.0 - 30j])
    g = np.abs((z - 100) / (z + 100))
    np.testing.assert_allclose(return_loss_db(z), -20 * np.log10(g))


def test_min_return_loss_in_band():
    f = np.logspace(6, 10, 41)                 # 1 MHz .. 10 GHz, ten points a decade
    c = 300 * FF                               # 100 ohm against a shunt C: worse with frequency
    z = 100.0 / (1 + 2j * np.pi * f * 100.0 * c)
    rl = return_loss_db(z)
    in_band = (f >= 1e7 * (1 - 1e-9)) & (f <= 1e9 * (1 + 1e-9))
    assert min_return_loss_db(f, z, 10e6, 1e9) == pytest.approx(rl[in_band].min())
    assert min_return_loss_db(f, z, 10e6, 1e9) == pytest.approx(rl[30])   # the 1 GHz point
    assert min_return_loss_db(f, z, 10e6, 1e9) > rl.min()                 # 10 GHz is out of band


def test_min_return_loss_needs_the_band():
    f = np.logspace(7, 9, 21)
    z = np.full(f.shape, 120.0 + 0j)
    with pytest.raises(ValueError):
        min_return_loss_db(f, z, 1e6, 1e9)     # sweep starts above f_lo
    with pytest.raises(ValueError):
        min_return_loss_db(f, z, 1e7, 2e9)     # sweep ends below f_hi
    with pytest.raises(ValueError):
        min_return_loss_db(f, z[:-1], 1e7, 1e9)
    assert min_return_loss_db(f * (1 + 1e-9), z, 1e7, 1e9) == pytest.approx(20.83, abs=0.01)


# --- boost ---

def test_boost_of_a_zero_pole_ctle():
    f = np.logspace(6, 10, 401)
    fz, fp = 100e6, 10e9
    h = (1 + 1j * f / fz) / (1 + 1j * f / fp)
    exact = 20 * np.log10(abs(1 + 1j * 1e9 / fz) / abs(1 + 1j * 1e9 / fp)) \
        - 20 * np.log10(abs(h[0]))
    assert boost_db(f, h) == pytest.approx(exact, abs=1e-9)    # 1 GHz is a sweep point
    assert boost_db(f, np.abs(h)) == pytest.approx(exact, abs=1e-9)


def test_boost_interpolates_in_log_f():
    f = np.array([1e6, 1e8, 1e10])
    g = f / 1e6                                 # 20 dB a decade: straight in dB against log f
    assert boost_db(f, g, 1e9) == pytest.approx(60.0)
    assert boost_db(f, g, 3e7) == pytest.approx(20 * math.log10(30))


def test_boost_is_over_the_lowest_frequency_not_the_lowest_gain():
    f = np.array([1e6, 1e7, 1e9])
    g = np.array([1.0, 0.5, 4.0])               # a dip between DC and the boost frequency
    assert boost_db(f, g) == pytest.approx(20 * math.log10(4.0))


def test_boost_rejects():
    f = np.logspace(6, 9, 31)
    g = np.ones_like(f)
    with pytest.raises(ValueError):
        boost_db(f, g, 2e9)                     # above the sweep
    with pytest.raises(ValueError):
        boost_db(f, g, 1e5)                     # below the sweep
    with pytest.raises(ValueError):
        boost_db(f[::-1], g, 1e8)               # falling f
    g0 = g.copy()
    g0[0] = 0.0
    with pytest.raises(ValueError):
        boost_db(f, g0, 1e8)


# --- crossings ---

def test_crossings_of_a_sine():
    t = np.linspace(0, 2e-9, 2001)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * 1e9 * t + 0.3)
    t0 = -0.3 / (2 * np.pi * 1e9)
    up = crossings(t, v, 0.9, "rise")
    down = crossings(t, v, 0.9, "fall")
    np.testing.assert_allclose(up, t0 + np.array([1e-9, 2e-9]), atol=1e-14)
    np.testing.assert_allclose(down, t0 + np.array([0.5e-9, 1.5e-9]), atol=1e-14)
    np.testing.assert_allclose(crossings(t, v, 0.9, "cross"), np.sort(np.r_[up, down]))
    np.testing.assert_allclose(crossings(t, v, 0.9, 1), up)
    np.testing.assert_allclose(crossings(t, v, 0.9, -1), down)


def test_crossings_interpolate_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    np.testing.assert_allclose(crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    np.testing.assert_allclose(crossings(t, v, 0.25, "fall"), [1.75])


def test_crossings_on_a_sample_and_touch():
    t = np.arange(7.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, 1.0, 0.0, -1.0])
    assert list(crossings(t, v, 0.0, "rise")) == [1.0]      # through a sample on the level
    assert list(crossings(t, v, 0.0, "fall")) == [5.0]      # the touch at t = 3 is no crossing
    assert crossings(t, np.zeros(7), 0.0, "cross").size == 0


def test_crossings_reject():
    t = np.arange(3.0)
    with pytest.raises(ValueError):
        crossings(t, [0, 1, 0], 0.5, "up")
    with pytest.raises(ValueError):
        crossings(t, [0, 1], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings(t[::-1], [0, 1, 0], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings(t, [0, float("nan"), 0], 0.5, "rise")
