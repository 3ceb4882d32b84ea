"""The bench channel and transmitter: PRBS7 and PWL of comet/tx.py, the fitted stripline (channel/).

The ngspice tests run channel/bench_channel.spice once (no transistors, so no model header; one
thread): Sdd21 from .ac on a 64 ns FFT grid and the pulse response of one 500 ps UI with 30 ps edges
from a transient, Tx 50 ohm a side -> stripline -> 50 ohm a side. The transient must match the FFT of
the ac Sdd21 within 2 % of the pulse peak, and the loss at 1 GHz must be 14 +- 0.5 dB. About 20 s of CPU.
"""
import numpy as np
import pytest

from channel import fit, sim
from comet.tx import prbs7, pwl_source, tx_pwl


# --- PRBS7 and the PWL waveform ------------------------------------------------------------------------

def test_prbs7_recurrence_and_period():
    b = prbs7(127 * 2 + 7, seed=0x5A)
    assert all(b[k] == b[k - 7] ^ b[k - 6] for k in range(7, len(b)))   # x^7 + x^6 + 1
    assert b[:127] == b[127:254]
    assert sum(b[:127]) == 64                                         # 64 ones, 63 zeros a period


def test_prbs7_seeds_give_shifts_of_one_sequence():
    ref = prbs7(254, seed=1)
    starts = set()
    for seed in range(1, 128):
        first = prbs7(127, seed=seed)
        s = "".join(map(str, ref))
        k = s.find("".join(map(str, first)))
        assert 0 <= k < 127
        starts.add(k)
    assert len(starts) == 127                                         # every state once


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_prbs7_rejects_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


def test_tx_pwl_levels_edges_and_idle():
    ui, tr, idle = 500e-12, 30e-12, 2e-9
    bits = [1, 1, 0, 1, 0, 0, 0, 1]
    pts = tx_pwl(bits, ui=ui, tr=tr, t0=0.0, idle_before=idle)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert np.all(np.diff(t) > 0)
    assert v[0] == 0.0 and t[0] == 0.0
    # 0 V differential through the operating point and the run-in (design review R5)
    tt = np.linspace(0, idle - 0.625 * tr, 50)
    assert np.all(np.interp(tt, t, v) == 0.0)
    # each bit at its level in its middle
    for k, b in enumerate(bits):
        assert np.interp(idle + (k + 0.5) * ui, t, v) == (1.0 if b else -1.0)
    # a full-swing edge: 10-90 % in tr
    tb = idle + 2 * ui                                      # 1 -> 0 boundary
    tt = np.linspace(tb - ui / 4, tb + ui / 4, 20001)
    vv = np.interp(tt, t, v)
    t90 = tt[np.argmax(vv < 0.8)]
    t10 = tt[np.argmax(vv < -0.8)]
    assert abs((t10 - t90) - tr) < 0.1e-12
    # back to 0 V for a pulse
    p = tx_pwl([1], ui=ui, tr=tr, idle_after=1e-9)
    assert p[-1][1] == 0.0
    text = pwl_source("tx", "txctl", pts)
    assert text.startswith("Vtx txctl 0 DC 0 PWL(") and text.rstrip().endswith(")")


# --- the generated stripline --------------------------------------------------------------------------

def test_stripline_netlist_is_current():
    """channel/stripline.spice is what channel/fit.py writes now."""
    f = fit.fit_branches()
    length = fit.solve_length(f)
    with open(fit.OUT) as fh:
        assert fh.read() == fit.netlist(f, length), "rerun python3 -m channel.fit"


def test_ladder_cutoff_and_fit():
    fc = fit.N_SECT / (np.pi * fit.TD_LADDER)
    assert fc >= 2.5 * 10e9
    f = fit.fit_branches()
    assert f["err_r"] < 0.05 and f["err_g"] < 0.05


# --- ngspice ------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def channel_run():
    return sim.run_channel_bench()


def test_loss_at_1ghz(channel_run):
    f, s, t, v, loss = channel_run
    assert abs(loss - 14.0) <= 0.5, f"Sdd21 at 1 GHz: {loss:.3f} dB"
    # the netlist that ngspice read is the model that fit.py solved
    m = fit.fit_branches()
    length = fit.solve_length(m)
    k = np.argmin(abs(f - 1e9))
    assert f[k] == pytest.approx(1e9)
    model = fit.s21_model(m, length, [1e9])[0]
    assert abs(20 * np.log10(abs(s[k]) / abs(model))) < 0.02


def test_pulse_response_matches_fft_of_sdd21(channel_run):
    f, s, t, v, loss = channel_run
    assert t[-1] >= sim.T_WINDOW * (1 - 1e-9)
    tf, vf = sim.pulse_from_sdd21(f, s)
    vt = np.interp(tf, t, v)
    peak = vf.max()
    assert 0.1 < peak < 0.3                     # about 0.4 of the 0.5 V differential Tx pulse
    err = np.max(np.abs(vt - vf)) / peak
    assert err <= 0.02, f"transient against FFT of Sdd21: {100 * err:.2f} % of the peak"
    # the peak arrives after the bulk delay
    assert tf[np.argmax(vf)] > sim.T0 + fit.total_delay(fit.solve_length(fit.fit_branches()))


def test_board_adds_pads_and_caps():
    f, sb, sl = sim.run_board_bench()
    k = np.argmin(abs(f - 1e9))
    extra = 20 * np.log10(abs(sl[k]) / abs(sb[k]))
    assert 0.0 < extra < 0.5, f"bond pads and caps add {extra:.3f} dB at 1 GHz"
