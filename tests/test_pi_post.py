"""benches/pi_post.py against waveforms whose figures are known."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

PATH = Path(__file__).resolve().parent.parent / "benches" / "pi_post.py"
spec = importlib.util.spec_from_file_location("pi_post", PATH)
pi_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pi_post)

T = pi_post.T
VDD = 1.8
STEP = 15.625e-12


def phase_of(c):
    return 0.2e-9 + c * STEP + (3e-12 if c == 40 else 0.0)


def delay_of(c):
    return 0.3e-9 + 2e-12 * np.sin(np.pi * c / 16) ** 2


def waves(duty_code=10, duty=49.5, tstep=2e-12, late_code=30, late=6e-12):
    """Generator, pi output, ck0, ck180 and the code as the deck writes them, each code from its start.
    ck180 is ck0's complement, LATE later at LATE_CODE."""
    t = np.arange(0.0, pi_post.T_LEAD + pi_post.N_CODES * pi_post.T_CODE + 0.5e-9, tstep)
    code = np.clip(np.floor((t - pi_post.T_LEAD) / pi_post.T_CODE), 0, None) % pi_post.N_CODES
    c = code.astype(int)
    edge = np.array([phase_of(k) for k in range(64)])[c]
    lag = np.array([delay_of(k) for k in range(64)])[c]
    amp = 0.4 - 0.1 * np.sin(np.pi * (c % 16) / 16)
    # ck0 crosses vdd/2 where sin(theta) = -b: rising at theta = -asin(b), high for 0.5 + asin(b)/pi
    b = np.where(c == duty_code, np.sin(np.pi * (duty / 100 - 0.5)), 0.0)
    theta = 2 * np.pi * (t - edge) / T - np.arcsin(b)
    ck0 = VDD / 2 * (1 + np.tanh(5 * (np.sin(theta) + b)))
    skew = np.where(c == late_code, late, 0.0)
    theta180 = 2 * np.pi * (t - edge - skew) / T - np.arcsin(b)
    ck180 = VDD - VDD / 2 * (1 + np.tanh(5 * (np.sin(theta180) + b)))
    pid = amp * np.sin(2 * np.pi * (t - edge + lag) / T)
    gen = 0.3 * np.sin(2 * np.pi * t / T)
    return {"time": t, "v(vddp)": np.full_like(t, VDD), "v(gip)": 1.3 + gen / 2, "v(gin)": 1.3 - gen / 2,
            "v(pip)": 1.3 + pid / 2, "v(pin)": 1.3 - pid / 2, "v(ck0)": ck0, "v(ck180)": ck180,
            "v(c)": code, "i(vddp)": np.full_like(t, -1.5e-3), "i(vddb)": np.full_like(t, -1.0e-3),
            "i(vddl)": np.full_like(t, -0.5e-3)}


@pytest.fixture(scope="module")
def result():
    return pi_post.figures(waves())


def test_steps(result):
    figs, phase, steps, *_ = result
    assert figs["max_step_ps"] == pytest.approx(18.625, abs=0.05)
    assert figs["max_step_code"] == 39
    assert figs["min_step_ps"] == pytest.approx(12.625, abs=0.05)
    assert steps.sum() == pytest.approx(T, abs=1e-15)


def test_duty_cycle(result):
    figs = result[0]
    assert figs["duty_pct"] == pytest.approx(49.5, abs=0.02)
    assert figs["duty_code"] == 10


def test_ck180_duty_cycle_and_spacing(result):
    figs, *_, duty180, spacing = result
    # ck180 is high while ck0 is low: 50.5 % at the duty code; at LATE_CODE it rises 6 ps late
    assert figs["duty180_pct"] == pytest.approx(50.5, abs=0.02)
    assert figs["duty180_code"] == 10
    assert duty180[30] == pytest.approx(50.0, abs=0.02)
    assert figs["odd_spacing_ps"] == pytest.approx(506.0, abs=0.05)
    assert figs["odd_spacing_code"] == 30
    assert spacing[10] * 1e12 == pytest.approx(495.0, abs=0.05)
    assert spacing[0] * 1e12 == pytest.approx(500.0, abs=0.05)
    assert figs["odd_spacing_min_ps"] == pytest.approx(495.0, abs=0.05)


def test_delay_spread_and_amplitude(result):
    figs = result[0]
    assert figs["ck_delay_spread_ps"] == pytest.approx(2.0, abs=0.05)
    assert figs["pi_amp_max_mv"] == pytest.approx(200.0, abs=0.5)
    assert figs["pi_amp_mv"] == pytest.approx(150.0, abs=0.5)
    assert figs["supply_ma"] == pytest.approx(2.5)
    assert figs["loads_ma"] == pytest.approx(0.5)


def test_short_run_fails():
    w = waves()
    keep = w["time"] < 100e-9
    with pytest.raises(pi_post.PostError):
        pi_post.figures({k: v[keep] for k, v in w.items()})


def test_code_out_of_step_fails():
    w = waves()
    w["v(c)"] = np.roll(w["v(c)"], int(1e-9 / 2e-12))
    with pytest.raises(pi_post.PostError):
        pi_post.figures(w)


def test_missing_ck180_edge_fails():
    w = waves()
    w["v(ck180)"] = np.where((w["time"] > 200e-9) & (w["time"] < 210e-9), VDD, w["v(ck180)"])
    with pytest.raises(pi_post.PostError):
        pi_post.figures(w)


def test_missing_edge_fails():
    w = waves()
    w["v(ck0)"] = np.where((w["time"] > 100e-9) & (w["time"] < 110e-9), 0.0, w["v(ck0)"])
    with pytest.raises(pi_post.PostError):
        pi_post.figures(w)
