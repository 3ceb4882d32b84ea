"""Jitter tolerance: comet_rx_logic's CDR (the RTL) against the link model at the tt parameter set
(comet/params/tt.json), with sinusoidal jitter on the Tx's bit edges (comet.model.Link, sj_ui, sj_hz).

At each SJ frequency the tolerance is the largest amplitude (UI peak) at which the lane, brought up to
READY without SJ, then run with the SJ, keeps
  - the estimated error rate over the phases it visited, SJ in them (comet.model.ber_visited, RJ
    0.02 UI, 2 mV noise, 32 mV offset: the error-rate figure's terms), at or below 1e-12,
  - READY throughout (no loss of lock: state READY at the end and the relock count unchanged),
  - no data error (the model's decisions against the Tx bits they decided).
It is found by bisection on [0, HI(f)]: STEPS steps, each run with the SJ for SETTLE whole SJ periods
(not counted) and then MEASURE whole periods of at least MIN_BITS bits (counted). The result is the
largest amplitude that passed (0 if none did); when every step passed it is a lower bound, marked
censored. Step lengths are whole SJ periods and every step keeps the first step's time origin, so the
SJ is continuous from one step to the next (the amplitude changes where x = 0). A step that leaves
READY ends with a restart to READY without SJ before the next one.

Floor asserted at each frequency (architecture, budgets, timing; design review R7, F2):
  FLOOR(f) = 0.1 UI + 0.5 * A_SLEW(f)
  - 0.1 UI: SJ the loop does not follow sits wholly in the eye. The model's 1e-12 bathtub at tt
    (RJ, noise and offsets in it, comet.model.centre) is 0.489 UI wide, 9789.4 to 10033.7 ps; the
    budget's CDR dither 0.12 UI and duty cycle 0.02 UI leave 0.349 UI, +-0.174 UI about the centre;
    the trained loop settles within 20 ps (0.04 UI, row cdr_centre) of the centre, which leaves
    0.134 UI on the narrow side, of which 0.1 UI is claimed.
  - A_SLEW(f) = (Kp * code step / ck125 period) / (2 pi f UI): the amplitude whose peak slope equals the
    proportional path's own slew (Kp = 1/8 code a ck125 cycle, 15.6 ps a code: 1.95 ps per 8 ns), which
    the loop follows before its integral path helps; half of it is claimed. 7.8e4 / f UI: 0.78 UI at
    100 kHz, 0.08 UI at 1 MHz.
With COMET_MODEL_OUT set the curve (and every step) goes to <that folder>/jtol_tt.json.
Cost (counts): 6 frequencies x 6 steps x (>= 4 x 10^4 bits counted + settling) + 6 bring-ups and the
relocks after failed steps; 4.5 minutes of one core with the build (run jtol_full1 in build/jtol).
"""
import json
import math
import os

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge

import model_link as ml
from comet import model

CORNER = "tt"
SEED = int(os.environ.get("COMET_SEED", "11"))
READY = 5
A_CTRL, A_SETTLE = 0, 5
BRINGUP_MAX = 40000                      # ck125 cycles to READY at most
WORD_PS = 4000.0                         # one ck250 cycle: 8 bits
STEPS = 6                                # bisection steps a frequency
MIN_BITS = 40_000                        # bits counted a step, at least
MIN_SETTLE_WORDS = 512                   # words run with the SJ before counting, at least
TARGET = 1e-12
# (frequency Hz, search ceiling HI in UI peak): whole words a period (12.5 at 20 MHz: two periods a unit)
FREQS = [(1e5, 4.0), (2.5e5, 2.0), (1e6, 1.0), (2.5e6, 0.5), (1e7, 0.5), (2e7, 0.5)]
KP_CODE, CODE_PS, CK125_PS = 1.0 / 8, model.TCK / 64, 8000.0
RESULTS = {}                             # frequency -> result, for the curve


def a_slew(f):
    """Amplitude (UI peak) whose peak slope equals the proportional path's slew."""
    return (KP_CODE * CODE_PS / CK125_PS) / (2 * math.pi * f * model.UI * 1e-12)


def floor_ui(f):
    return 0.1 + 0.5 * a_slew(f)


class BerTable:
    """comet.model.ber on every whole ps of the UI about the bathtub's centre, computed once: phases from
    model.visited (rounded to 1 ps) then give ber_visited's figure by look-up. `check` compares it with
    model.ber_visited itself on a step's phases."""

    def __init__(self, par):
        self.par = par
        self.lo = math.floor(par.tau_c - model.UI / 2) - 2
        self.grid = np.arange(self.lo, math.ceil(par.tau_c + model.UI / 2) + 3, 1.0)
        self.b = model.ber(par, self.grid)

    def rate(self, u, n):
        i = np.round(np.asarray(u) - self.lo).astype(int)
        if i.min() < 0 or i.max() >= len(self.b):
            raise ValueError("a visited phase lies outside the table")
        return float(np.sum(np.asarray(n) * self.b[i]) / np.sum(n))

    def check(self, u, n):
        want, _ = model.ber_visited(self.par, u, n)
        got = self.rate(u, n)
        assert math.isclose(got, want, rel_tol=1e-9, abs_tol=1e-300), (got, want)

    def no_tracking(self, tau, amp_ui, n=4096):
        """The figure for a phase TAU that does not follow the SJ: its mean over a period."""
        th = 2 * math.pi * (np.arange(n) + 0.5) / n
        u = np.round(tau - amp_ui * model.UI * np.sin(th))
        u = np.clip(u, self.grid[0], self.grid[-1])
        return float(np.mean(self.b[(u - self.lo).astype(int)]))


_TABLE = {}


def table():
    if "t" not in _TABLE:
        _TABLE["t"] = BerTable(model.LinkParams.load(CORNER))
    return _TABLE["t"]


def words_per_period(f):
    return 1e12 / f / WORD_PS


def unit_words(f):
    """Whole words holding whole periods: the smallest such count."""
    wp = words_per_period(f)
    for k in range(1, 9):
        if abs(k * wp - round(k * wp)) < 1e-9:
            return int(round(k * wp))
    raise ValueError(f"{f} Hz: no whole number of words holds whole periods")


def step_words(f):
    u = unit_words(f)
    settle = u * max(1, math.ceil(MIN_SETTLE_WORDS / u), math.ceil(words_per_period(f) / u))
    measure = u * max(math.ceil(MIN_BITS / 8 / u), math.ceil(2 * words_per_period(f) / u))
    return settle, measure


async def words(dut, n):
    for _ in range(n):
        await RisingEdge(dut.ck250)


async def to_ready(dut, restart):
    if restart:
        await ml.apb_write(dut, A_CTRL, 1 << 9)
        for _ in range(16):
            await RisingEdge(dut.ck125)
            if int(dut.state.value) != READY:
                break
    n, ready, fault = await ml.wait_ready(dut, BRINGUP_MAX)
    assert ready and not fault, (f"no READY without SJ in {n} cycles: state {int(dut.state.value)}, "
                                 f"cause {int(dut.fault_cause.value)}")
    return n


async def tolerance(dut, f, hi):
    tab = table()
    par = tab.par
    link = model.Link(par, seed=SEED)
    feeder = await ml.start(dut, link)
    await ml.apb_write(dut, A_SETTLE, 1)
    await to_ready(dut, restart=False)
    settle, measure = step_words(f)
    link.set_sj(0.0, f)
    t_sj = link.sj_t0                                 # one time origin for every step
    lo, hi_b = 0.0, hi
    steps, passed_any = [], False
    for k in range(STEPS):
        a = 0.5 * (lo + hi_b)
        link.set_sj(a, f, start_ps=t_sj)
        await words(dut, settle)
        k0, e0 = len(link.rec_tau), feeder.errors
        rel0 = int(dut.u_seq.relocks.value)
        await words(dut, measure)
        tau = np.concatenate(link.rec_tau[k0:])
        u, n = model.visited(tau)
        rate = tab.rate(u, n)
        if k == STEPS - 1 and f == FREQS[0][0]:
            tab.check(u, n)                           # the look-up is ber_visited's figure
        state = int(dut.state.value)
        rel = int(dut.u_seq.relocks.value)
        held = state == READY and rel == rel0
        errs = feeder.errors - e0
        why = [w for w, bad in (("ber", rate > TARGET), ("ready_lost", not held),
                                 ("data_errors", errs > 0)) if bad]
        ok = not why
        codes = [c[0] for c in feeder.codes[-measure:]]
        steps.append({"amp_ui": a, "ber": rate, "ber_decades": -math.log10(rate) if rate > 0 else None,
                      "held_ready": held, "state_end": state, "relocks": rel - rel0,
                      "data_errors": errs, "bits": 8 * measure, "settle_bits": 8 * settle,
                      "pass": ok, "fails_on": why, "phase_mean_ps": float(np.mean(tau)),
                      "phase_min_max_ps": [float(tau.min()), float(tau.max())],
                      "codes_visited": len(set(codes))})
        dut._log.info(f"{f / 1e6:g} MHz, step {k + 1}: {json.dumps(steps[-1])}")
        if ok:
            lo, passed_any = a, True
        else:
            hi_b = a
        link.set_sj(0.0, f, start_ps=t_sj)
        if not held:                                  # bring the lane back up without SJ
            await to_ready(dut, restart=True)
    feeder.running = False
    res = {"freq_hz": f, "tolerance_ui": lo if passed_any else 0.0, "search_hi_ui": hi,
           "censored": all(s["pass"] for s in steps), "floor_ui": floor_ui(f),
           "resolution_ui": hi / 2 ** STEPS, "steps": steps,
           # the loop alone: the largest amplitude run whose figure met 1e-12, READY held or not (a
           # lower bound only: the bisection chose the amplitudes by the whole criterion)
           "ber_only_max_ui": max([s["amp_ui"] for s in steps if s["ber"] <= TARGET], default=0.0)}
    RESULTS[f] = res
    dut._log.info(f"{f / 1e6:g} MHz: tolerance {res['tolerance_ui']:.4f} UI "
                  f"({'at least, every step passed' if res['censored'] else 'bisection'}), "
                  f"floor {res['floor_ui']:.3f} UI")
    assert res["tolerance_ui"] >= res["floor_ui"], \
        f"{f / 1e6:g} MHz: tolerance {res['tolerance_ui']:.4f} UI below the floor {res['floor_ui']:.3f}"


@cocotb.test()
async def jitter_tolerance_100khz(dut):
    await tolerance(dut, *FREQS[0])


@cocotb.test()
async def jitter_tolerance_250khz(dut):
    await tolerance(dut, *FREQS[1])


@cocotb.test()
async def jitter_tolerance_1mhz(dut):
    await tolerance(dut, *FREQS[2])


@cocotb.test()
async def jitter_tolerance_2p5mhz(dut):
    await tolerance(dut, *FREQS[3])


@cocotb.test()
async def jitter_tolerance_10mhz(dut):
    await tolerance(dut, *FREQS[4])


@cocotb.test()
async def jitter_tolerance_20mhz(dut):
    await tolerance(dut, *FREQS[5])


@cocotb.test()
async def jitter_tolerance_curve(dut):
    """Every frequency has a result; the curve (RTL) and the model's figure for a phase that does not
    follow the SJ (at the CDR's mean phase without SJ) go to COMET_MODEL_OUT/jtol_tt.json."""
    tab = table()
    missing = [f for f, _ in FREQS if f not in RESULTS]
    # the CDR's phase: the mean over the passing steps (whole SJ periods, so the SJ averages out)
    mean_tau = [s["phase_mean_ps"] for r in RESULTS.values() for s in r["steps"] if s["pass"]]
    tau_cdr = float(np.mean(mean_tau)) if mean_tau else tab.par.tau_c
    amps = np.linspace(0.0, 0.5, 501)
    nt = [tab.no_tracking(tau_cdr, a) for a in amps]
    over = [a for a, b in zip(amps, nt) if b > TARGET]
    no_track_ui = float(over[0] - amps[1]) if over else float(amps[-1])
    curve = {"corner": CORNER, "seed": SEED, "target_ber": TARGET, "steps": STEPS, "min_bits": MIN_BITS,
             "freqs_hz": [f for f, _ in FREQS if f in RESULTS],
             "tolerance_ui": [RESULTS[f]["tolerance_ui"] for f, _ in FREQS if f in RESULTS],
             "floor_ui": [floor_ui(f) for f, _ in FREQS if f in RESULTS],
             "censored": [RESULTS[f]["censored"] for f, _ in FREQS if f in RESULTS],
             "ber_only_max_ui": [RESULTS[f]["ber_only_max_ui"] for f, _ in FREQS if f in RESULTS],
             "centre_ps": tab.par.tau_c, "cdr_mean_phase_ps": tau_cdr,
             "model_no_tracking_ui": no_track_ui,
             "runs": [RESULTS[f] for f, _ in FREQS if f in RESULTS], "missing_hz": missing}
    dut._log.info(f"JTOL at tt: {list(zip(curve['freqs_hz'], curve['tolerance_ui']))}; a phase that "
                  f"does not follow the SJ (model, at {tau_cdr:.1f} ps): {no_track_ui:.3f} UI")
    out = os.environ.get("COMET_MODEL_OUT")
    if out:
        os.makedirs(out, exist_ok=True)
        with open(os.path.join(out, "jtol_tt.json"), "w") as fh:
            json.dump(curve, fh, indent=1)
    assert not missing, f"no result at {missing} Hz"
