"""Runs of the channel benches through ngspice, and the pulse response from S21 by FFT.

bench_channel.spice writes Sdd21 on a 15.625 MHz grid to 32 GHz (plus a 1 Hz point for DC) and the
transient pulse response; pulse_from_sdd21() turns the first into the second:

    v(t) = IFFT{ Sdd21(f) / 2 * Vs(f) },   Vs(f) = UI sinc(f UI) sinc(f tr/0.8) exp(-j 2 pi f (t0 + UI/2))

with Vs the open-circuit differential pulse of the bench Tx (1 V, trapezoid with 50 % points at t0 and
t0 + UI) and Sdd21 = 2 v_out / v_s between 50 ohm a side.
"""
import os
import shutil
import subprocess
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
BENCH_CHANNEL = os.path.join(HERE, "bench_channel.spice")
BENCH_BOARD = os.path.join(HERE, "bench_board.spice")

# the pulse of bench_channel.spice (its .param line)
UI = 500e-12
TR = 30e-12
T0 = 1e-9
T_WINDOW = 64e-9
N_FFT = 4096


class BenchError(RuntimeError):
    pass


def _read_table(path, ncol):
    """wrdata output with a header line: returns an array of ncol columns; fails on anything else."""
    if not os.path.isfile(path):
        raise BenchError(f"ngspice wrote no {os.path.basename(path)}")
    with open(path) as fh:
        lines = fh.read().split("\n")
    rows = []
    for ln in lines[1:]:
        if not ln.strip():
            continue
        parts = ln.split()
        if len(parts) != ncol:
            raise BenchError(f"{os.path.basename(path)}: bad line {ln!r}")
        rows.append([float(x) for x in parts])
    if not rows:
        raise BenchError(f"{os.path.basename(path)}: no data")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise BenchError(f"{os.path.basename(path)}: non-finite data")
    return a


def run_ngspice(deck, workdir, timeout=600):
    """Run one deck in batch mode in workdir; return its log. Fails on a non-zero exit or an error."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise BenchError("ngspice is not on PATH")
    p = subprocess.run([exe, "-b", deck], cwd=workdir, capture_output=True, text=True, timeout=timeout)
    log = p.stdout + p.stderr
    with open(os.path.join(workdir, "ngspice.log"), "w") as fh:
        fh.write(log)
    if p.returncode != 0:
        raise BenchError(f"ngspice exited {p.returncode} on {deck}:\n{log[-2000:]}")
    for ln in log.splitlines():
        low = ln.lower()
        if low.startswith("error") or "failed" in low or "could not" in low:
            raise BenchError(f"ngspice reported: {ln}")
    return log


def _measure(log, name):
    for ln in log.splitlines():
        parts = ln.replace("=", " ").split()
        if len(parts) >= 2 and parts[0].lower() == name:
            return float(parts[1])
    raise BenchError(f"no {name} in the ngspice log")


def run_channel_bench(workdir=None):
    """Run bench_channel.spice; returns f, sdd21 (complex, f = 0 first), t, v_pulse, loss_1g_db."""
    own = workdir is None
    wd = tempfile.mkdtemp(prefix="channel_") if own else workdir
    try:
        log = run_ngspice(BENCH_CHANNEL, wd)
        dc = _read_table(os.path.join(wd, "sdd21_dc.txt"), 3)
        ac = _read_table(os.path.join(wd, "sdd21.txt"), 3)
        tr = _read_table(os.path.join(wd, "pulse.txt"), 2)
        loss = _measure(log, "loss_1g")
    finally:
        if own:
            shutil.rmtree(wd, ignore_errors=True)
    f = np.concatenate([[0.0], ac[:, 0]])
    s = np.concatenate([[dc[0, 1] + 1j * dc[0, 2]], ac[:, 1] + 1j * ac[:, 2]])
    return f, s, tr[:, 0], tr[:, 1], loss


def run_board_bench(workdir=None):
    """Run bench_board.spice; returns f, sdd21 of the board (pads, caps, stripline) and of the stripline."""
    own = workdir is None
    wd = tempfile.mkdtemp(prefix="board_") if own else workdir
    try:
        run_ngspice(BENCH_BOARD, wd)
        b = _read_table(os.path.join(wd, "board_sdd21.txt"), 5)
    finally:
        if own:
            shutil.rmtree(wd, ignore_errors=True)
    return b[:, 0], b[:, 1] + 1j * b[:, 2], b[:, 3] + 1j * b[:, 4]


def pulse_from_sdd21(f, sdd21, ui=UI, tr=TR, t0=T0, t_window=T_WINDOW, n=N_FFT):
    """Differential pulse response on the FFT time grid from Sdd21 on the grid f = k / t_window."""
    df = 1.0 / t_window
    k = np.arange(n // 2 + 1)
    if len(f) != len(k) or not np.allclose(f, k * df, rtol=0, atol=df * 1e-6):
        raise ValueError("Sdd21 must be given on the FFT grid k / t_window, k = 0 .. n/2")
    ramp = tr / 0.8
    vs = ui * np.sinc(f * ui) * np.sinc(f * ramp) * np.exp(-2j * np.pi * f * (t0 + ui / 2))
    dt = t_window / n
    v = np.fft.irfft(0.5 * sdd21 * vs / dt, n)
    return np.arange(n) * dt, v
