"""benches/clk_jitter_post.py against files whose figures are known."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

PATH = Path(__file__).resolve().parent.parent / "benches" / "clk_jitter_post.py"
spec = importlib.util.spec_from_file_location("clk_jitter_post", PATH)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

T = post.T
VDD = 1.8
AMP = {"pi": 0.2, "a": 0.4, "b": 0.25, "s1": 0.5, "s2": 0.9, "s3": 0.9, "s4": 0.9}
NOISE_V = {"pi": 1e-3, "a": 2e-3, "b": 1.5e-3, "s1": 3e-3, "s2": 4e-3, "s3": 1e-3, "s4": 1e-3}
SIGMA = 2e-12
EDGE = 10e-12


def noise():
    return {s: [NOISE_V[s], 1e-6, 0.9] for s in post.STAGES}


def waves(periods=230, tstep=1e-12, seed=3):
    """Each stage's outputs a sine pair (differential slope 2 pi f amplitude at its crossing, sign as
    the chain has it); ck0 a square wave with EDGE ramps whose rising edges carry SIGMA of Gaussian
    jitter."""
    t = np.arange(0.0, periods * T, tstep)
    w = {"time": t}
    for s, (p, n, rises) in post.STAGES.items():
        if s == "s4":
            continue
        v = AMP[s] / 2 * np.sin(2 * np.pi * t / T) * (1 if rises else -1)
        w[p], w[n] = 0.9 + v, 0.9 - v
    rng = np.random.default_rng(seed)
    shift = rng.normal(0.0, SIGMA, periods + 1)
    rise = (np.arange(periods + 1) + 0.3) * T + shift
    k = np.searchsorted(rise - EDGE, t, side="right") - 1
    since = t - rise[np.maximum(k, 0)]
    up = np.clip(0.5 + since / EDGE, 0.0, 1.0)
    down = np.clip(0.5 - (since - T / 2) / EDGE, 0.0, 1.0)
    ck0 = VDD * np.where(k < 0, 0.0, np.where(since < T / 4, up, down))
    w["v(ck0)"] = ck0
    w["v(ck180)"] = VDD - ck0
    return w, shift


def test_noise_sum():
    w, _ = waves()
    figs = post.figures(noise(), w)
    total = 0.0
    for s in ("pi", "a", "b", "s1", "s2", "s3"):
        slope = 2 * np.pi / T * AMP[s]
        assert figs[f"jitter_{s}_ps"] == pytest.approx(NOISE_V[s] / slope * 1e12, rel=1e-3)
        total += (NOISE_V[s] / slope) ** 2
    s4 = NOISE_V["s4"] / (2 * VDD / EDGE)
    assert figs["jitter_s4_ps"] == pytest.approx(s4 * 1e12, rel=1e-3)
    assert figs["jitter_noise_ps"] == pytest.approx(np.sqrt(total + s4 ** 2) * 1e12, rel=1e-3)


def test_transient_sigma():
    w, shift = waves()
    figs = post.figures(noise(), w)
    first = int(np.ceil(post.T_SETTLE / T))
    used = shift[first:230]
    assert figs["jitter_edges"] == used.size
    assert figs["jitter_tran_ps"] == pytest.approx(np.std(used) * 1e12, abs=0.01)


def test_missing_stage_fails(tmp_path):
    f = tmp_path / "jitter_noise.txt"
    f.write_text("* noise\n" + "".join(f"{s} 1e-3 1e-6 0.9\n" for s in post.STAGES if s != "b"))
    with pytest.raises(post.PostError):
        post.read_noise(f)


def test_failed_noise_run_fails(tmp_path):
    f = tmp_path / "jitter_noise.txt"
    f.write_text("".join(f"{s} {'nan' if s == 'a' else '1e-3'} 1e-6 0.9\n" for s in post.STAGES))
    with pytest.raises(post.PostError):
        post.read_noise(f)


def test_short_run_fails():
    w, _ = waves(periods=150)
    with pytest.raises(post.PostError):
        post.figures(noise(), w)


def test_missing_edge_fails():
    w, _ = waves()
    w["v(ck0)"] = np.where((w["time"] > 100e-9) & (w["time"] < 103e-9), 0.0, w["v(ck0)"])
    with pytest.raises(post.PostError):
        post.figures(noise(), w)
