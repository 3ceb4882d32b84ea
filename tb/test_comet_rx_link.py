"""cocotb tests of comet_rx_logic (the RTL) against the link model at a corner's parameter set
(comet/params/<corner>.json, COMET_CORNER, default tt), through tb/model_link.py.

Kinds: bring-up (to READY, no data errors after it), calibration (the trims and zero codes the logic
finds against the model's offsets), CDR lock (from 8 start codes), frequency offset (+-200 ppm, no
slip and no error over >= 2 x 10^5 bits; the phases the CDR visited give the error-rate figure).
Figures go to the log and, with COMET_MODEL_OUT set, to <that folder>/link_<corner>_<test>.json.
The top is comet_rx_logic (not comet_rx_link): a runner builds rtl/*.sv with that top and runs this
module against it.
"""
import json
import os

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge

import model_link as ml
from comet import model

CORNER = os.environ.get("COMET_CORNER", "tt")
READY, FAULT = 5, 6
A_CTRL, A_PI, A_SETTLE, A_STATUS, A_OBS, A_ERRORS = 0, 2, 5, 11, 12, 15
BRINGUP_MAX = 40000            # ck125 cycles to READY at most (SETTLE 32, CAL, ACQUIRE, TRACK)
PPM_BITS = 200_000
SEED = int(os.environ.get("COMET_SEED", "11"))
# mismatch offsets for the calibration test, mV (de, do, ee, eo): the slicers' own plus a few sigma
CAL_OFFSETS = (17.0, -11.0, 9.0, -23.0)


def params():
    return model.LinkParams.load(CORNER)


def save(name, fig):
    out = os.environ.get("COMET_MODEL_OUT")
    if out:
        os.makedirs(out, exist_ok=True)
        with open(os.path.join(out, f"link_{os.path.basename(CORNER).split('.')[0]}_{name}.json"), "w") as f:
            json.dump(fig, f, indent=1)


async def bring_up(dut, link, code_init=0):
    """Reset, a short SETTLE (one unit: 32 cycles) and the start code, then wait for READY or FAULT."""
    feeder = await ml.start(dut, link)
    await ml.apb_write(dut, A_SETTLE, 1)
    if code_init:
        await ml.apb_write(dut, A_PI, (code_init & 63) << 8)
        await ml.apb_write(dut, A_CTRL, 1 << 9)            # restart with the new start code
        await left_ready(dut)
    n, ready, fault = await ml.wait_ready(dut, BRINGUP_MAX)
    return feeder, n, ready, fault


async def left_ready(dut, max_cycles=16):
    """After a restart: wait (by count) until the sequencer has left READY."""
    for _ in range(max_cycles):
        await RisingEdge(dut.ck125)
        if int(dut.state.value) != READY:
            return
    raise AssertionError(f"still READY {max_cycles} cycles after a restart")


async def words(dut, n):
    for _ in range(n):
        await RisingEdge(dut.ck250)


def status(dut):
    return {k: int(getattr(dut, k).value) for k in ("state", "fault_cause", "pi_code", "trim_e",
                                                    "trim_o", "thr_e", "thr_o", "cal")}


@cocotb.test()
async def bringup_reaches_ready(dut):
    """From reset to READY against the corner's model (nominal offsets, no frequency offset); then
    2000 words with no data error, and the PRBS checker's error count 0."""
    par = params()
    link = model.Link(par, seed=SEED)
    feeder, n, ready, fault = await bring_up(dut, link)
    assert ready and not fault, f"no READY in {n} ck125 cycles: {status(dut)}"
    e0, k0 = feeder.errors, len(feeder.codes)
    await words(dut, 2000)
    assert feeder.errors == e0, f"{feeder.errors - e0} data errors after READY"
    codes = [c[0] for c in feeder.codes[k0:]]
    hist = {int(k): int(v) for k, v in zip(*np.unique(codes, return_counts=True))}
    dut._log.info(f"codes over 2000 words after READY (dither, design review R7): {hist}")
    save("bringup", {"ready_cycles": n, "code_histogram": hist})
    assert await ml.apb_read(dut, A_ERRORS) == 0
    assert feeder.code_mismatch == 0
    dut._log.info(f"READY after {n} ck125 cycles at code {status(dut)['pi_code']}")


@cocotb.test()
async def calibration_trims_within_a_step(dut):
    """With mismatch offsets in the model, the logic's trims leave each data slicer within one trim
    step of zero, and its zero codes put each error slicer within one threshold step of zero."""
    par = params()
    link = model.Link(par, seed=SEED, offsets_mv=CAL_OFFSETS)
    feeder, n, ready, fault = await bring_up(dut, link)
    s = status(dut)
    assert s["state"] >= 3 and not fault, f"calibration did not finish: {s}"
    step_t = float(np.mean(np.diff(par.trim_mv)))
    step_h = float(np.mean(np.diff(par.thr_mv)))
    res_e = CAL_OFFSETS[0] + par.trim_mv[s["trim_e"]]
    res_o = CAL_OFFSETS[1] + par.trim_mv[s["trim_o"]]
    dut._log.info(f"trims {s['trim_e']}, {s['trim_o']}: residual {res_e:.2f}, {res_o:.2f} mV "
                  f"(step {step_t:.2f} mV)")
    assert abs(res_e) <= step_t and abs(res_o) <= step_t
    # the zero codes: the codes the error slicers took in CAL (read back through the override-free
    # path: thr = zero - dLev in ACQUIRE/READY, and OBS gives dLev)
    obs = await ml.apb_read(dut, A_OBS)
    dlev = (obs >> 8) & 0x7F
    z_e, z_o = s["thr_e"] + dlev, s["thr_o"] + dlev
    r_e = CAL_OFFSETS[2] + par.thr_mv[z_e]
    r_o = CAL_OFFSETS[3] + par.thr_mv[z_o]
    dut._log.info(f"zero codes {z_e}, {z_o}: residual {r_e:.2f}, {r_o:.2f} mV (step {step_h:.2f} mV)")
    assert abs(r_e) <= step_h and abs(r_o) <= step_h
    save("calibration", {"trim": [s["trim_e"], s["trim_o"]], "zero": [z_e, z_o],
                         "residual_mv": [res_e, res_o, r_e, r_o]})


@cocotb.test()
async def cdr_locks_from_eight_start_codes(dut):
    """From start codes 0, 8, ..., 56 the CDR reaches READY, and the codes it settles on lie within
    two codes of each other modulo 32 codes: half a 1 GHz period is one UI, and a lock one UI over
    (ck0 on the odd bits) is the same sampling phase."""
    par = params()
    finals = []
    link = model.Link(par, seed=SEED)
    feeder = await ml.start(dut, link)
    await ml.apb_write(dut, A_SETTLE, 1)
    for c in range(0, 64, 8):
        await ml.apb_write(dut, A_PI, c << 8)
        await ml.apb_write(dut, A_CTRL, 1 << 9)             # restart from code c
        await left_ready(dut)
        n, ready, fault = await ml.wait_ready(dut, BRINGUP_MAX)
        assert ready and not fault, f"start code {c}: no READY in {n} cycles: {status(dut)}"
        await words(dut, 512)
        finals.append(status(dut)["pi_code"])
    ref = finals[0]
    spread = max(abs(int(model.wrap(f - ref, 32))) for f in finals)
    dut._log.info(f"final codes {finals}")
    assert spread <= 2, f"final codes {finals}"
    assert feeder.code_mismatch == 0, "pi_code differs from the code decoded from isgn, qsgn, w"
    save("lock", {"start": list(range(0, 64, 8)), "final": finals})


async def ppm_run(dut, ppm):
    par = params()
    link = model.Link(par, ppm=ppm, seed=SEED)
    feeder, n, ready, fault = await bring_up(dut, link)
    assert ready and not fault, f"{ppm:+g} ppm: no READY in {n} cycles: {status(dut)}"
    k0 = len(link.rec_tau)
    e0, err0 = feeder.errors, await ml.apb_read(dut, A_ERRORS)
    twice0, skip0 = link.slips()
    await words(dut, PPM_BITS // 8)
    twice, skip = link.slips()
    errs = await ml.apb_read(dut, A_ERRORS)
    st = status(dut)
    tau = np.concatenate(link.rec_tau[k0:])
    u, cnt = model.visited(tau)
    rate, dec = model.ber_visited(par, u, cnt)
    codes = [c[0] for c in feeder.codes[k0:]]
    hist = {int(k): int(v) for k, v in zip(*np.unique(codes, return_counts=True))}
    fig = {"ppm": ppm, "bits": PPM_BITS, "slips_twice": twice - twice0, "slips_skipped": skip - skip0,
           "data_errors": feeder.errors - e0, "prbs_errors": errs - err0, "state": st["state"],
           "ber": rate, "ber_decades": dec, "code_histogram": hist,
           "phase_mean_ps": float(np.mean(tau)), "phase_sd_ps": float(np.std(tau)),
           "phase_min_max_ps": [float(tau.min()), float(tau.max())],
           "best_phase_ps": par.tau_c, "phases_ps": u.tolist(), "phase_counts": cnt.tolist()}
    dut._log.info(f"{ppm:+g} ppm: {json.dumps(fig)}")
    save(f"ppm{ppm:+.0f}", fig)
    assert fig["slips_twice"] == 0 and fig["slips_skipped"] == 0, fig
    assert fig["data_errors"] == 0 and fig["prbs_errors"] == 0, fig
    assert st["state"] == READY, fig


@cocotb.test()
async def frequency_offset_plus_200ppm_no_slip(dut):
    """+200 ppm (the receiver's clock fast): READY, then 2 x 10^5 bits with no slip and no error."""
    await ppm_run(dut, 200.0)


@cocotb.test()
async def frequency_offset_minus_200ppm_no_slip(dut):
    """-200 ppm (the receiver's clock slow): READY, then 2 x 10^5 bits with no slip and no error."""
    await ppm_run(dut, -200.0)
