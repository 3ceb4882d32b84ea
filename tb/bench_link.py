"""The training runs of the `model` and `lane` benches: the logic (comet_rx_logic, the RTL itself)
against the link model at this run's parameter set, through tb/model_link.py.

Not one of the logic bench's tests (no `test_` prefix): comet/training.py runs it with
COMET_CORNER = the parameter set's path and COMET_MODEL_OUT = a folder, and reads what it writes
there. Nothing is asserted here that a row judges: each run writes its figures, and a run that cannot
reach READY writes that (state, fault cause), so the bench prints it and the rows fail on it.

- train: bring-up to READY at 0 ppm (a short SETTLE by register) and the codes the logic applies at
  READY, then SETTLE_WORDS ck125 words for the loop to settle and a window of WINDOW_WORDS ck125
  words whose codes are the corner's codes (architecture, "Training"): the interpolator code used
  most, the most-used thr_e and thr_o, the trims (any change after READY is counted), and the mean
  and rms of the model's sampled phases; a trace of state, interpolator code and dLev every 8 ck125
  cycles (the training trace).
- ppm_plus, ppm_minus: bring-up at +200 / -200 ppm, the PRBS monitor on, then PPM_BITS bits: slips,
  data and PRBS errors, the phases the CDR visited and the error-rate estimate over them
  (comet.model.ber_visited).
- supply_step (robustness, outside the benches: python3 -m comet.robust --supply): bring-up to READY
  at the parameter set COMET_CORNER, STEP_WORDS words, then the link steps to the set
  COMET_CORNER_STEP (the same corner at another supply) for STEP_WORDS words, then back for
  STEP_WORDS words, the PRBS monitor on throughout: state, codes, data and PRBS errors, slips and the
  checker's loss of lock in each window.
"""
import json
import os

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, RisingEdge

import model_link as ml
from comet import model, training

PARAMS = os.environ.get("COMET_CORNER", "")
OUT = os.environ.get("COMET_MODEL_OUT", "")
SEED = int(os.environ.get("COMET_SEED", "11"))
PPM_BITS = int(os.environ.get("COMET_PPM_BITS", "200000"))
BRINGUP_MAX = 40000                  # ck125 cycles to READY at most
SETTLE_WORDS = 1000                  # ck125 words after READY before the window
WINDOW_WORDS = 2000                  # ck125 words over which the settled codes are taken
MONITOR_LOCK = 32                    # ck125 cycles for the reseeded PRBS checker to lock
READY = 5
A_CTRL, A_SETTLE, A_OBS, A_ERRORS, A_BITS_HI, A_BITS_LO = 0, 5, 12, 15, 13, 14
PRBS_MON = 1 << 6                    # CTRL bit 6


def save(name, fig):
    if not OUT:
        raise RuntimeError("COMET_MODEL_OUT is not set")
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, f"{name}.json"), "w") as f:
        json.dump(fig, f, indent=1)


def params():
    if not PARAMS:
        raise RuntimeError("COMET_CORNER (the parameter set's path) is not set")
    return model.LinkParams.load(PARAMS)


def status(dut):
    return {k: int(getattr(dut, k).value) for k in ("state", "fault_cause", "pi_code", "trim_e",
                                                    "trim_o", "thr_e", "thr_o", "cal", "ready",
                                                    "fault", "ctle1_code", "ctle2_code")}


async def trace(dut, rows, every=8):
    """(ck125 cycle, state, applied code, dLev) every EVERY ck125 cycles, for the training plot."""
    n = 0
    while True:
        await RisingEdge(dut.ck125)
        if n % every == 0:
            await ReadOnly()
            rows.append((n, int(dut.state.value), int(dut.pi_code.value), int(dut.u_cdr.dlev.value)))
        n += 1


async def bring_up(dut, link, rows=None):
    feeder = await ml.start(dut, link)
    if rows is not None:
        cocotb.start_soon(trace(dut, rows))
    await ml.apb_write(dut, A_SETTLE, 1)          # SETTLE 32 cycles: the model has no coupling caps
    n, ready, fault = await ml.wait_ready(dut, BRINGUP_MAX)
    return feeder, n, ready, fault


async def words(dut, n):
    for _ in range(n):
        await RisingEdge(dut.ck250)


async def ready_figures(dut, n):
    s = status(dut)
    obs = await ml.apb_read(dut, A_OBS)
    s["dlev"] = (obs >> 8) & 0x7F
    s["zero_e"] = s["thr_e"] + s["dlev"]
    s["zero_o"] = s["thr_o"] + s["dlev"]
    s["cycles_to_ready"] = n
    return s


async def monitor_on(dut):
    """PRBS monitor on (CTRL.prbs_mon, the other bits 0): the checker reseeds and locks before its
    counts are read. Logic without the bit ignores the write and keeps counting from TRACK."""
    await ml.apb_write(dut, A_CTRL, PRBS_MON)
    await ml.ck125_cycles(dut, MONITOR_LOCK)


@cocotb.test()
async def train(dut):
    par = params()
    link = model.Link(par, seed=SEED)
    rows = []
    feeder, n, ready, fault = await bring_up(dut, link, rows)
    fig = {"ready": ready, "fault": fault, "status": status(dut)}
    if ready and not fault:
        fig["at_ready"] = await ready_figures(dut, n)
        k_ready, e_ready = len(feeder.codes), feeder.errors
        await ml.ck125_cycles(dut, SETTLE_WORDS)
        k0 = len(feeder.codes)
        await ml.ck125_cycles(dut, WINDOW_WORDS)
        k1 = len(feeder.codes)
        trims = (fig["at_ready"]["trim_e"], fig["at_ready"]["trim_o"])
        fig["settled"] = training.settled(feeder.codes[k0:k1], link.rec_tau[k0:k1], par)
        fig["settled"]["trim_changes"] = sum(c[1:3] != trims for c in feeder.codes[k_ready:k1])
        fig["settled"]["data_errors"] = feeder.errors - e_ready
        fig["settle_words"], fig["window_words"] = SETTLE_WORDS, WINDOW_WORDS
        fig["window_model_words"] = k1 - k0
        fig["status_end"] = status(dut)
    fig["trace"] = rows
    fig["code_mismatch"] = feeder.code_mismatch
    save("train", fig)


async def ppm_run(dut, ppm, name):
    par = params()
    link = model.Link(par, ppm=ppm, seed=SEED)
    feeder, n, ready, fault = await bring_up(dut, link)
    fig = {"ppm": ppm, "ready": ready, "fault": fault, "status": status(dut)}
    if ready and not fault:
        fig["at_ready"] = await ready_figures(dut, n)
        await monitor_on(dut)
        k0 = len(link.rec_tau)
        j0 = int(link.rec_j[k0 - 1][-1])             # the last bit decided before the window
        twice0, skip0 = link.slips()
        e0, err0 = feeder.errors, await ml.apb_read(dut, A_ERRORS)
        await words(dut, PPM_BITS // 8)
        twice, skip = link.slips()
        tau = np.concatenate(link.rec_tau[k0:])
        j = np.concatenate(link.rec_j[k0:])
        u, cnt = model.visited(tau)
        rate, dec = model.ber_visited(par, u, cnt)
        codes = [c[0] for c in feeder.codes[k0:]]
        fig.update({
            "bits": PPM_BITS, "slips_twice": twice - twice0, "slips_skipped": skip - skip0,
            "net_slip": int(j[-1] - j0) - len(j),   # bits skipped less bits decided twice
            "data_errors": feeder.errors - e0, "prbs_errors": (await ml.apb_read(dut, A_ERRORS)) - err0,
            "state_end": int(dut.state.value), "ber": rate, "ber_decades": dec,
            "code_histogram": {int(k): int(v) for k, v in zip(*np.unique(codes, return_counts=True))},
            "phase_mean_ps": float(np.mean(tau)), "phase_sd_ps": float(np.std(tau)),
            "phase_min_max_ps": [float(tau.min()), float(tau.max())],
            "phases_ps": u.tolist(), "phase_counts": cnt.tolist()})
    fig["code_mismatch"] = feeder.code_mismatch
    save(name, fig)


@cocotb.test()
async def ppm_plus(dut):
    await ppm_run(dut, 200.0, "ppm_plus")


@cocotb.test()
async def ppm_minus(dut):
    await ppm_run(dut, -200.0, "ppm_minus")


STEP_WORDS = 4000                    # ck250 words in each window of the supply step


@cocotb.test()
async def supply_step(dut):
    par = params()
    step_path = os.environ.get("COMET_CORNER_STEP", "")
    if not step_path:
        raise RuntimeError("COMET_CORNER_STEP (the stepped parameter set's path) is not set")
    par_step = model.LinkParams.load(step_path)
    link = model.Link(par, seed=SEED)
    feeder, n, ready, fault = await bring_up(dut, link)
    fig = {"ready": ready, "fault": fault, "status": status(dut), "windows": []}
    if ready and not fault:
        fig["at_ready"] = await ready_figures(dut, n)
        await monitor_on(dut)
        for name, p in (("before", None), ("stepped", par_step), ("back", par)):
            if p is not None:
                link.set_params(p)
            k0, e0 = len(feeder.codes), feeder.errors
            err0 = await ml.apb_read(dut, A_ERRORS)
            twice0, skip0 = link.slips()
            await words(dut, STEP_WORDS)
            twice, skip = link.slips()
            codes = [c[0] for c in feeder.codes[k0:]]
            fig["windows"].append({
                "window": name, "words": STEP_WORDS, "data_errors": feeder.errors - e0,
                "prbs_errors": (await ml.apb_read(dut, A_ERRORS)) - err0,
                "slips": (twice - twice0) + (skip - skip0), "state_end": int(dut.state.value),
                "prbs_lock_lost": int(dut.prbs_lock_lost.value),
                "code_first_last": [int(codes[0]), int(codes[-1])] if codes else [],
                "code_min_max": [int(min(codes)), int(max(codes))] if codes else []})
    fig["code_mismatch"] = feeder.code_mismatch
    save("supply_step", fig)
