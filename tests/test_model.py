"""The link model (comet/model.py) against pulses and cases whose answers are known in closed form."""
import math

import numpy as np
import pytest
from scipy.special import erfcinv

from comet import model
from comet.measure import eye_height as measure_eye_height

UI = model.UI


def params(cursors, tau=5000.0, width=300.0, dt=2.0, offsets=(0, 0, 0, 0), trim_step=2.0,
           thr_step=4.0, ck0=None):
    """A parameter set whose pulse is flat at h_k over +-width/2 around tau + k UI, zero elsewhere."""
    t = np.arange(0.0, 12000.0, dt)
    p = np.zeros_like(t)
    for k, h in cursors.items():
        p[np.abs(t - (tau + k * UI)) <= width / 2] = h
    ck0 = np.mod(np.arange(64) * 15.625 + tau, 1000.0) if ck0 is None else np.asarray(ck0)
    return model.LinkParams({
        "corner": "test", "pulse_mv": p.tolist(), "pulse_dt_ps": dt, "pulse_t0_ps": 0.0,
        "ck0_ps": ck0.tolist(), "ck180_ps": np.mod(ck0 + 500.0, 1000.0).tolist(),
        "trim_mv": ((np.arange(64) - 32) * trim_step).tolist(),
        "thr_mv": ((np.arange(128) - 64) * thr_step).tolist(),
        "offset_mv": dict(zip(("de", "do", "ee", "eo"), offsets))})


def bits_prbs(n):
    seq = model.prbs7_sequence()
    return seq[np.arange(n) % 127]


def test_one_cursor_pulse_gives_an_eye_of_twice_the_cursor():
    par = params({0: 100.0})
    assert model.pulse_eye(par, par.tau_c) == pytest.approx(200.0)
    assert model.eye_height(par, par.tau_c, bits_prbs(300)) == pytest.approx(200.0)
    assert model.h0(par) == pytest.approx(100.0)


def test_two_cursor_isi_closes_the_eye_by_twice_the_postcursor():
    par = params({0: 100.0, 1: 30.0})
    bits = bits_prbs(400)
    assert model.pulse_eye(par, par.tau_c) == pytest.approx(2 * (100 - 30))
    assert model.eye_height(par, par.tau_c, bits) == pytest.approx(140.0)
    # the same samples by hand: v_k = 100 s_k + 30 s_{k-1}
    s = 2.0 * bits - 1
    v = 100 * s[1:] + 30 * s[:-1]
    assert measure_eye_height(v, bits[1:]) == pytest.approx(140.0)
    # the ISI distribution of one cursor is two points
    x, pmf = model.isi_pmf([30.0])
    assert pmf.sum() == pytest.approx(1.0)
    assert np.sum(pmf * x) == pytest.approx(0.0, abs=1e-12)
    assert np.sum(pmf * x ** 2) == pytest.approx(900.0, rel=1e-9)


def test_the_bit_loop_decides_the_tx_bits_without_noise_or_jitter():
    par = params({0: 100.0, 1: 30.0, -1: 10.0})
    link = model.Link(par, rj_ui=0.0, noise_mv=0.0, start_code=0)
    for _ in range(200):
        d8, e8, tx8 = link.step(0, 32, 32, 64, 64, 0)
        assert d8 == tx8
    assert link.slips() == (0, 0)


def test_noise_and_jitter_are_seeded():
    par = params({0: 20.0, 1: 15.0})         # a nearly closed eye: noise and jitter decide bits

    def run(seed):
        link = model.Link(par, seed=seed, rj_ui=0.05, noise_mv=5.0)
        return [link.step(0, 32, 32, 64, 64, 0) for _ in range(300)]
    assert run(7) == run(7)
    assert run(7) != run(8)


@pytest.mark.parametrize("ppm, twice, skipped", [(200.0, True, False), (-200.0, False, True)])
def test_a_frequency_offset_with_a_frozen_code_slips_bits(ppm, twice, skipped):
    par = params({0: 100.0, 1: 30.0})
    link = model.Link(par, ppm=ppm, rj_ui=0.0, noise_mv=0.0)
    errors = 0
    for _ in range(5000):                    # 40 000 bits: 8 UI of drift at 200 ppm
        d8, _, tx8 = link.step(0, 32, 32, 64, 64, 0)
        errors += bin(d8 ^ tx8).count("1")
    n_twice, n_skipped = link.slips()
    assert (n_twice > 0) == twice and (n_skipped > 0) == skipped
    assert max(n_twice, n_skipped) == pytest.approx(8, abs=1)
    # net: a fast receiver (+ppm) decides 8 bits twice, a slow one skips 8
    assert link.net_slip() == pytest.approx(-8 if ppm > 0 else 8, abs=1)
    # samples near a slip sit at the eye's edge: the decisions there are not the decided bits
    assert errors > 0
    # a code that follows the drift (one code per 15.625 ps of it) does not slip
    link = model.Link(par, ppm=ppm, rj_ui=0.0, noise_mv=0.0)
    drift = 0.0
    for _ in range(5000):
        drift += ppm * 1e-6 * 4 * model.TCK
        code = int(round(drift / 15.625)) % 64
        link.step(code, 32, 32, 64, 64, 0)
    assert link.slips() == (0, 0)


def test_error_rate_of_a_single_cursor_is_the_q_function():
    h0, sigma, off = 20.0, 2.0, 5.0
    par = params({0: h0}, width=400.0)
    want = 0.5 * (model.q_func((h0 + off) / sigma) + model.q_func((h0 - off) / sigma))
    assert want == pytest.approx(0.5 * 0.5 * math.erfc(7.5 / math.sqrt(2)), rel=1e-3)
    got = model.ber_noise(par, par.tau_c, noise_mv=sigma, offset_mv=off)
    assert got == pytest.approx(want, rel=1e-9)
    # jitter on a pulse flat over +-8 sigma changes nothing
    got_j = model.ber(par, [par.tau_c], rj_ui=0.02, noise_mv=sigma, offset_mv=off)[0]
    assert got_j == pytest.approx(want, rel=1e-6)
    # a second cursor: the average of the two shifted cases
    par2 = params({0: h0, 1: 4.0}, width=400.0)
    want2 = 0.5 * sum(0.5 * (model.q_func((h0 + x + off) / sigma) + model.q_func((h0 - x - off) / sigma))
                      for x in (4.0, -4.0))
    assert model.ber_noise(par2, par2.tau_c, noise_mv=sigma, offset_mv=off) == \
        pytest.approx(want2, rel=1e-6)
    # visit weighting and decades
    rate, dec = model.ber_visited(par2, [par2.tau_c], [10], rj_ui=0.0, noise_mv=sigma, offset_mv=off)
    assert dec == pytest.approx(-math.log10(want2), rel=1e-6)


@pytest.mark.parametrize("rise_ps, fall_ps", [(250.0, 250.0), (200.0, 300.0)])
def test_centre_of_a_triangle_pulse_is_known_in_closed_form(rise_ps, fall_ps):
    # a triangle one UI wide at its base: within the eye only h0 is not zero, so without RJ
    # BER = (Q((h0 + o)/sigma) + Q((h0 - o)/sigma)) / 2 and the edges are where
    # h0 = o + sigma Q^-1(2e-12) (the first term is below 1e-150 there)
    peak, t_pk, sigma, off = 100.0, 5000.0, 2.0, 20.0
    t = np.arange(0.0, 12000.0, 2.0)
    p = peak * np.clip(np.where(t < t_pk, 1 - (t_pk - t) / rise_ps, 1 - (t - t_pk) / fall_ps), 0, None)
    pulse = model.Pulse(p, 2.0)
    h_edge = off + sigma * math.sqrt(2) * erfcinv(2 * 2e-12)
    left = t_pk - rise_ps * (1 - h_edge / peak)
    right = t_pk + fall_ps * (1 - h_edge / peak)
    got = model.centre(pulse, rj_ui=0.0, noise_mv=sigma, offset_mv=off)
    assert got[1] == pytest.approx(left, abs=0.5)
    assert got[2] == pytest.approx(right, abs=0.5)
    assert got[0] == pytest.approx((left + right) / 2, abs=0.5)
    assert got[3] < -100
    # the margin of visited phases to the nearer edge, and the cached centre's own terms
    tau_c, lo, hi, _ = pulse.centre
    assert pulse.tau_c == tau_c and lo < tau_c < hi
    assert model.margin(pulse, tau_c + 10.0, 5.0) == pytest.approx(hi - tau_c - 25.0)
    assert model.margin(pulse, tau_c - 10.0, 5.0) == pytest.approx(tau_c - lo - 25.0)


def test_a_closed_eye_takes_its_edges_a_decade_over_the_minimum():
    par = params({0: 41.5})                  # (41.5 - 32) / 2 mV: about 5e-7 on the flat top
    tau_c, left, right, log_b = par.centre
    assert -7 < log_b < -6
    assert tau_c == pytest.approx(5000.0, abs=0.5)
    assert 100.0 < right - tau_c < 200.0
    b = model.ber(par, [left, right])
    assert np.log10(b) == pytest.approx([log_b + 1, log_b + 1], abs=0.05)


def test_dac_transfer_has_the_right_sign():
    # data slicer offset +10 mV (says 1 with 0 V in): a trim 5 codes down (2 mV a code) cancels it
    par = params({0: 100.0}, offsets=(10.0, -6.0, 8.0, -8.0))
    link = model.Link(par, rj_ui=0.0, noise_mv=0.5)
    ones = lambda w: bin(w).count("1")                     # noqa: E731
    d8, e8, _ = link.step(0, 32, 32, 64, 64, cal=1)        # inputs shorted: the offsets decide
    assert d8 & 0x55 == 0x55 and d8 & 0xAA == 0            # even +10 -> 1, odd -6 -> 0
    assert e8 & 0x55 == 0x55 and e8 & 0xAA == 0
    d8, _, _ = link.step(0, 20, 40, 64, 64, cal=1)          # even -24 + 10 < 0, odd +16 - 6 > 0
    assert d8 == 0xAA
    # a higher threshold code makes the error slicer say 1 more often
    n_lo = n_hi = 0
    for _ in range(200):
        n_lo += ones(link.step(0, 32, 32, 64 - 30, 64 - 30, 0)[1])
        n_hi += ones(link.step(0, 32, 32, 64 + 30, 64 + 30, 0)[1])
    assert n_hi > n_lo
    # +dLev: the zero code minus dLev / step codes turns the error slicer at +h0
    z = 64 - 2                                             # cancels the error slicer's +8 mV
    n = 0
    for _ in range(200):
        d8, e8, _ = link.step(0, 32, 32, z - 25, z - 25, 0)  # threshold +100 mV = h0
        n += ones(e8 & d8)
    assert 0.25 * 1600 * 0.5 < n < 0.75 * 1600 * 0.5      # about half the ones exceed h0 with noise


def test_span_rule_cuts_quiet_ends_only():
    p = np.zeros(3000)
    p[1000:1100] = 50.0
    p[2500:] = 0.01
    lo, hi, c_lo, c_hi = model.span(p, 2.0)
    assert lo <= 1000 and hi >= 1100
    assert c_lo <= model.SPAN_TOL_MV and c_hi <= model.SPAN_TOL_MV


def test_the_adapter_decodes_the_interpolator_controls():
    # tb/model_link.py turns isgn, qsgn, w back into the code: the inverse of the interfaces' table
    import importlib.util
    from pathlib import Path
    from comet.lane import pi_bits
    spec = importlib.util.spec_from_file_location(
        "model_link", Path(__file__).resolve().parent.parent / "tb" / "model_link.py")
    ml = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ml)
    for c in range(64):
        b = pi_bits(c)
        w = sum(bit << j for j, bit in zip(range(15, -1, -1), b[2:]))
        assert ml.code_of(b[0], b[1], w) == c
    with pytest.raises(ValueError):
        ml.code_of(0, 0, 0b101)


@pytest.mark.parametrize("amp_ui", [0.1, 0.3])
def test_sinusoidal_jitter_is_in_the_recorded_phases(amp_ui):
    # a frozen code at 0 ppm samples at one phase; SJ of A UI peak moves the recorded phases by
    # -x(t): their peak-to-peak is 2 A UI, their rms A UI / sqrt(2), and they follow the sine
    par = params({0: 100.0, 1: 30.0, -1: 10.0}, width=400.0)
    f = 20e6                                 # 50 ns: 100 UI a period, 8 words x 25 = 2 periods
    ref = model.Link(par, rj_ui=0.0, noise_mv=0.0)
    link = model.Link(par, rj_ui=0.0, noise_mv=0.0, sj_ui=amp_ui, sj_hz=f)
    for _ in range(25 * 4):                  # 8 periods
        ref.step(0, 32, 32, 64, 64, 0)
        d8, _, tx8 = link.step(0, 32, 32, 64, 64, 0)
        assert d8 == tx8                     # the pulse is flat over +-200 ps: no decision moves
    tau0 = ref.phases()
    assert np.ptp(tau0) == pytest.approx(0.0, abs=1e-9)
    dtau = link.phases() - tau0
    a = amp_ui * UI
    assert np.ptp(dtau) == pytest.approx(2 * a, rel=0.01)
    assert np.std(dtau) == pytest.approx(a / math.sqrt(2), rel=0.01)
    t = tau0 + ref.decided() * UI                          # the instants on the Tx's time origin
    assert np.allclose(dtau, -a * np.sin(2 * math.pi * f * 1e-12 * t), atol=1e-6)
    assert link.slips() == (0, 0)
    # the error rate over the visited phases sees the SJ: on a pulse flat over +-125 ps only, 0.3 UI
    # (150 ps) reaches past its edge, 0.1 UI does not
    narrow = params({0: 100.0, 1: 30.0, -1: 10.0}, width=250.0)
    kw = dict(rj_ui=0.0, noise_mv=2.0, offset_mv=0.0)
    r0, _ = model.ber_visited(narrow, *model.visited(tau0), **kw)
    r1, _ = model.ber_visited(narrow, *model.visited(link.phases()), **kw)
    assert r0 < 1e-30
    assert (r1 > 1e-3) if amp_ui > 0.25 else (r1 < 1e-30)


def test_sinusoidal_jitter_off_changes_nothing_and_keeps_the_seeded_rj():
    par = params({0: 20.0, 1: 15.0})

    def run(**kw):
        link = model.Link(par, seed=5, rj_ui=0.05, noise_mv=5.0, **kw)
        return [link.step(3, 32, 32, 64, 64, 0) for _ in range(200)], link.phases()
    w0, p0 = run()
    w1, p1 = run(sj_ui=0.0, sj_hz=1e6)
    assert w0 == w1 and np.array_equal(p0, p1)
    # with SJ the RJ draws are the same stream: a zero-amplitude SJ set during a run changes nothing
    link = model.Link(par, seed=5, rj_ui=0.05, noise_mv=5.0)
    w2 = [link.step(3, 32, 32, 64, 64, 0) for _ in range(100)]
    link.set_sj(0.0, 5e6)
    w2 += [link.step(3, 32, 32, 64, 64, 0) for _ in range(100)]
    assert w2 == w0
