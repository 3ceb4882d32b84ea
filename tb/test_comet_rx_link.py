"""cocotb tests of comet_rx_logic (the RTL) against the link model at a corner's parameter set
(comet/params/<corner>.json, COMET_CORNER, default tt), through tb/model_link.py.

Kinds: bring-up (to READY, no data errors after it), calibration (the trims and zero codes the logic
finds against the model's offsets), CDR lock (from 8 start codes), frequency offset (+-200 ppm, no
slip and no error over >= 2 x 10^5 bits; the phases the CDR visited give the error-rate figure);
fault cases (a dead channel, a stuck data slicer, +-2000 ppm, an interpolator override jump in READY,
a recalibration from READY), each ending in a named state and fault cause that it asserts.
Figures go to the log and, with COMET_MODEL_OUT set, to <that folder>/link_<corner>_<test>.json.
The top is comet_rx_logic (not comet_rx_link): a runner builds rtl/*.sv with that top and runs this
module against it.
"""
import json
import os

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, RisingEdge

import model_link as ml
from comet import model

CORNER = os.environ.get("COMET_CORNER", "tt")
READY, FAULT = 5, 6
A_CTRL, A_CTLE, A_PI, A_SETTLE, A_STATUS, A_OBS, A_ERRORS = 0, 1, 2, 5, 11, 12, 15
CTLE_TRAINED, CTLE_BIAS_OVR = 1 << 15, 1 << 14
CENTRE_PS, MARGIN_PS = 20.0, 60.0         # rows cdr_centre and cdr_margin
PRBS_MON = 1 << 6              # CTRL: the PRBS checker runs in READY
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


async def monitor_on(dut):
    """Set CTRL.prbs_mon (the checker reseeds) and give it 32 cycles to lock on PRBS7."""
    await ml.apb_write(dut, A_CTRL, PRBS_MON)
    for _ in range(32):
        await RisingEdge(dut.ck125)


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
    2000 words with no data error, and the PRBS monitor's error count 0. The lock point was trained
    in TRACK (CTLE bit 15): the mean sampled phase lies within 20 ps of the centre of the model's
    1e-12 bathtub, and the visited phases (mean +- 3 rms) 60 ps inside its nearer edge."""
    par = params()
    link = model.Link(par, seed=SEED)
    feeder, n, ready, fault = await bring_up(dut, link)
    assert ready and not fault, f"no READY in {n} ck125 cycles: {status(dut)}"
    await monitor_on(dut)
    assert (await ml.apb_read(dut, A_STATUS) >> 9) & 1, "the PRBS monitor did not lock"
    e0, k0, t0 = feeder.errors, len(feeder.codes), len(link.rec_tau)
    await words(dut, 2000)
    assert feeder.errors == e0, f"{feeder.errors - e0} data errors after READY"
    codes = [c[0] for c in feeder.codes[k0:]]
    hist = {int(k): int(v) for k, v in zip(*np.unique(codes, return_counts=True))}
    dut._log.info(f"codes over 2000 words after READY (dither, design review R7): {hist}")
    tau = np.concatenate(link.rec_tau[t0:])
    centre, left, right = par.centre[:3]
    mean, rms = float(np.mean(tau)), float(np.std(tau))
    ctle = await ml.apb_read(dut, A_CTLE)
    fig = {"ready_cycles": n, "code_histogram": hist, "trained": bool(ctle & CTLE_TRAINED),
           "bias": int(dut.u_centre.bias.value.to_signed()), "centre_ps": centre,
           "edges_ps": [left, right], "phase_mean_ps": mean, "phase_rms_ps": rms,
           "minus_centre_ps": mean - centre, "margin_ps": model.margin(par, mean, rms)}
    dut._log.info(f"trained lock point: {json.dumps(fig)}")
    save("bringup", fig)
    assert fig["trained"], fig
    assert abs(fig["minus_centre_ps"]) <= CENTRE_PS and fig["margin_ps"] >= MARGIN_PS, fig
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
    """From start codes 0, 8, ..., 56 the CDR reaches READY, and the codes it settles on (the code
    used most over 2000 words after 2000 words of settling; with the detector bias the loop moves
    from its READY code to its settled code over some 1000 words) lie within two codes of each
    other modulo 32 codes: half a 1 GHz period is one UI, and a lock one UI over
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
        await words(dut, 2000)                              # settling: 1000 ck125 words
        k0 = len(feeder.codes)
        await words(dut, 2000)
        finals.append(int(np.bincount([x[0] for x in feeder.codes[k0:]]).argmax()))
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
    await monitor_on(dut)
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
           "centre_ps": par.tau_c, "minus_centre_ps": float(np.mean(tau)) - par.tau_c,
           "phases_ps": u.tolist(), "phase_counts": cnt.tolist()}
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


# ------------------------------------------------------------------------------------------------
# Fault cases: each ends in a named state (and fault cause), asserted; short by register settings
# (SETTLE = 1 unit, small time-outs) and by count. Causes as rtl/README.md (bringup_seq): 2 calibration
# out of range, 3 no CDR lock, 6 lock lost too often.

A_TO_ACQ, A_TO_TRACK, A_STATUS_ = 7, 8, 11
CAL, ACQUIRE, TRACK = 2, 3, 4
CAUSE_RAIL, CAUSE_NO_CDR_LOCK, CAUSE_NO_PRBS_LOCK, CAUSE_LOCK_LOST = 2, 3, 4, 6
SETTLE_AFTER = 2048               # ck125 cycles after an override's release


class StuckSlicer:
    """The model with the even data slicer stuck at 1 (every even bit of data8 reads 1)."""

    def __init__(self, link):
        self.link = link

    def step(self, *codes):
        d8, e8, tx8 = self.link.step(*codes)
        return d8 | 0x55, e8, tx8


async def short_bring_up(dut, link, to_acq=16, to_track=16, max_cycles=8000):
    """Reset, SETTLE one unit, ACQUIRE and TRACK time-outs of TO_ACQ, TO_TRACK units (64 cycles each),
    then wait (by count) for READY or FAULT."""
    feeder = await ml.start(dut, link)
    await ml.apb_write(dut, A_SETTLE, 1)
    await ml.apb_write(dut, A_TO_ACQ, to_acq)
    await ml.apb_write(dut, A_TO_TRACK, to_track)
    n, ready, fault = await ml.wait_ready(dut, max_cycles)
    await ck125(dut, 2)                                    # the state log takes the last change
    return feeder, n, ready, fault


async def ck125(dut, n):
    for _ in range(n):
        await RisingEdge(dut.ck125)


async def state_log(dut, seen):
    """Every change of the sequencer's state, as (ck125 cycle, state)."""
    n, last = 0, None
    while True:
        await RisingEdge(dut.ck125)
        s = int(dut.state.value)
        if s != last:
            seen.append((n, s))
            last = s
        n += 1


@cocotb.test()
async def fault_dead_channel_no_cdr_lock(dut):
    """The model's input at zero amplitude (pulse 0: the slicers see their offsets, trims and 2 mV
    noise only): calibration passes, the CDR finds no lock, ACQUIRE times out: FAULT, cause 3."""
    par = params()
    par.p = np.zeros_like(par.p)
    link = model.Link(par, seed=SEED)
    seen = []
    cocotb.start_soon(state_log(dut, seen))
    feeder, n, ready, fault = await short_bring_up(dut, link, to_acq=16)
    s = status(dut)
    dut._log.info(f"dead channel: states {seen}, {s}")
    assert fault and not ready, f"no FAULT in {n} cycles: {s}, states {seen}"
    assert s["fault_cause"] == CAUSE_NO_CDR_LOCK, f"cause {s['fault_cause']}, states {seen}"
    assert [x for _, x in seen][-2:] == [ACQUIRE, FAULT], seen


@cocotb.test()
async def fault_stuck_slicer_cal_out_of_range(dut):
    """The even data slicer stuck at 1: its trim search runs to code 0 and offset_cal flags the
    rail: FAULT, cause 2 (calibration out of range), straight from CAL."""
    link = StuckSlicer(model.Link(params(), seed=SEED))
    seen = []
    cocotb.start_soon(state_log(dut, seen))
    feeder, n, ready, fault = await short_bring_up(dut, link)
    s = status(dut)
    dut._log.info(f"stuck slicer: states {seen}, {s}")
    assert fault and not ready, f"no FAULT in {n} cycles: {s}"
    assert s["fault_cause"] == CAUSE_RAIL, f"cause {s['fault_cause']}"
    assert s["trim_e"] == 0, f"trim_e {s['trim_e']}: the stuck slicer's search should end at 0"
    assert [x for _, x in seen][-2:] == [CAL, FAULT], seen


# +-2000 ppm: an offset the loop cannot follow ends in FAULT, never READY, with one of two causes.
# Where the integral path ramps (the votes stay one way), cdr_mm never declares lock (its detector
# also refuses an integral path beyond 1/4 code a cycle): FAULT 3. Where it does not ramp, the
# sampling phase slips through the UI every few tens of cycles, a 64-word block sees it turn and its
# votes balance, so the vote-balance detector can declare lock; TRACK's PRBS lock then does not hold,
# each loss goes back to ACQUIRE, and the fourth is FAULT 6. Which of the two a direction takes
# depends on the corner's pulse and the seed (seen: +2000 ppm cause 3 and -2000 ppm cause 6 at the
# first tt set, the reverse at tt, ss and ff with the 12/12 sets before the integral-path bound).
FAR_PPM_CAUSES = (CAUSE_NO_CDR_LOCK, CAUSE_LOCK_LOST)


async def far_ppm(dut, ppm):
    """+-2000 ppm is 1.024 codes a ck125 cycle: beyond the integral path's span (freq saturates at
    1 - 2^-16 code a cycle) and pi_decode's one step a cycle (rtl/README.md, cdr_mm). The lane never
    reaches READY and ends in FAULT, with a cause of FAR_PPM_CAUSES (ACQUIRE's time-out 64 units,
    4096 cycles: the integral path reaches full scale in 2048 votes)."""
    link = model.Link(params(), ppm=ppm, seed=SEED)
    seen = []
    cocotb.start_soon(state_log(dut, seen))
    feeder, n, ready, fault = await short_bring_up(dut, link, to_acq=64, max_cycles=12000)
    s = status(dut)
    freq = int(dut.u_cdr.freq.value.to_signed()) / 2 ** 16
    dut._log.info(f"{ppm:+g} ppm: states {seen}, {s}, cdr freq {freq} code/cycle")
    save(f"ppm{ppm:+.0f}_fault", {"ppm": ppm, "states": seen, "status": s, "cycles": n,
                                  "cdr_freq_code_per_cycle": freq})
    assert fault and not ready, f"{ppm:+g} ppm: no FAULT in {n} cycles: {s}, states {seen}"
    assert READY not in [x for _, x in seen], f"{ppm:+g} ppm: READY reached: {seen}"
    assert s["fault_cause"] in FAR_PPM_CAUSES, f"{ppm:+g} ppm: cause {s['fault_cause']}, {seen}"


@cocotb.test()
async def fault_plus_2000ppm_no_lock(dut):
    await far_ppm(dut, 2000.0)


@cocotb.test()
async def fault_minus_2000ppm_no_lock(dut):
    await far_ppm(dut, -2000.0)


async def slew_watch(dut, log):
    """Each ck125 cycle: the applied code, and the code decoded from isgn, qsgn, w (a thermometer:
    one unit cell a step, design review case S2)."""
    while True:
        await RisingEdge(dut.ck125)
        await ReadOnly()
        log.append((int(dut.pi_code.value),
                    ml.code_of(int(dut.isgn.value), int(dut.qsgn.value), int(dut.w.value))))


@cocotb.test()
async def override_jump_in_ready_slews_and_keeps_or_regains_ready(dut):
    """In READY, an override of the interpolator code, held, then released (cdr_mm's code again):
    - 4 codes away (62 ps), held 16 cycles: the sampling stays in the eye and cdr_mm's lock is not
      low for 256 cycles, so READY is kept (no relock);
    - 32 codes away (1 UI, the tie, which goes up), held 64 cycles: the code slews through the eye's
      edge, and the lane is READY again after the release, with at most one relock (cdr_mm's loss
      of lock, then ACQUIRE straight back to READY) and no FAULT.
    At no cycle does the applied code move more than one step, and isgn, qsgn, w always decode to it
    (one unit cell a step: no runt clock pulse, second design review case S2)."""
    par = params()
    link = model.Link(par, seed=SEED)
    feeder, n, ready, fault = await bring_up(dut, link)
    assert ready and not fault, f"no READY in {n} cycles: {status(dut)}"
    await words(dut, 512)
    seen, log = [], []
    cocotb.start_soon(state_log(dut, seen))
    cocotb.start_soon(slew_watch(dut, log))
    c0 = status(dut)["pi_code"]
    figs = {}
    for jump, hold in ((4, 16), (32, 64)):
        i0 = len(seen)                                     # changes from here on
        c = status(dut)["pi_code"]
        target = (c + jump) % 64
        k0 = len(log)
        await ml.apb_write(dut, A_PI, target)
        await ml.apb_write(dut, A_CTRL, 1)                 # ovr_pi_en
        await ck125(dut, jump + 4)
        got = status(dut)["pi_code"]
        assert got == target, f"+{jump}: override target {target} not reached, code {got}"
        await ck125(dut, hold)
        await ml.apb_write(dut, A_CTRL, 0)                 # release: back to cdr_mm's code
        await ck125(dut, SETTLE_AFTER)                     # by count: a relock takes ~900 cycles
        st = status(dut)
        rel = (await ml.apb_read(dut, A_STATUS_) >> 13) & 7
        states = [READY]
        for _, x in seen[i0:]:                             # the changes (the log's first row repeats)
            if x != states[-1]:
                states.append(x)
        figs[jump] = {"from": c, "target": target, "hold": hold, "states": seen[i0:], "relocks": rel,
                      "state": st["state"], "code_end": st["pi_code"]}
        dut._log.info(f"override +{jump}: {figs[jump]}")
        steps = [abs(int(model.wrap(b[0] - a[0], 64))) for a, b in zip(log[k0:], log[k0 + 1:])]
        assert max(steps) <= 1, f"+{jump}: a step of {max(steps)} codes in one cycle"
        assert all(a == b for a, b in log[k0:]), f"+{jump}: pi_code differs from isgn, qsgn, w"
        assert st["state"] == READY and FAULT not in states, \
            f"+{jump}: not READY after the release: {st}, states {seen}"
        if jump == 4:
            assert rel == 0 and states == [READY], f"+4: READY not kept: relocks {rel}, states {seen}"
        else:
            assert rel <= 1 and states[-1] == READY, f"+32: relocks {rel}, states {seen}"
    save("override_jump", {"start_code": c0, "runs": figs})


@cocotb.test()
async def recal_from_ready_returns_to_ready(dut):
    """A recalibration request in READY: CAL (offset_cal runs again, the slicers shorted), ACQUIRE,
    TRACK and READY again, cause 0, no relock; the trims come out as before (same offsets)."""
    link = model.Link(params(), seed=SEED, offsets_mv=CAL_OFFSETS)
    feeder, n, ready, fault = await bring_up(dut, link)
    assert ready and not fault, f"no READY in {n} cycles: {status(dut)}"
    s0 = status(dut)
    seen = []
    cocotb.start_soon(state_log(dut, seen))
    await ml.apb_write(dut, A_CTRL, 1 << 8)                # recal
    await left_ready(dut)
    n, ready, fault = await ml.wait_ready(dut, BRINGUP_MAX)
    await ck125(dut, 2)
    s = status(dut)
    states = [x for _, x in seen]
    dut._log.info(f"recal: states {seen}, before {s0}, after {s}")
    assert ready and not fault, f"no READY after recal in {n} cycles: {s}, states {seen}"
    assert states == [READY, CAL, ACQUIRE, TRACK, READY], seen
    assert s["fault_cause"] == 0
    assert (await ml.apb_read(dut, A_STATUS_) >> 13) & 7 == 0
    assert abs(s["trim_e"] - s0["trim_e"]) <= 1 and abs(s["trim_o"] - s0["trim_o"]) <= 1, (s0, s)


# ------------------------------------------------------------------------------------------------
# The trained lock point's fallback and override (CTLE bits 14 and 15)

def scrambled(n=1 << 17):
    return np.random.default_rng(SEED).integers(0, 2, n).astype(np.int8)


@cocotb.test()
async def centre_fallback_without_prbs7(dut):
    """The far end sends scrambled data, not PRBS7: ACQUIRE locks on it, the training in TRACK waits
    2047 words for the PRBS checker and falls back to the register's bias with CTLE bit 15 clear,
    and TRACK times out: FAULT, cause 4."""
    link = model.Link(params(), seed=SEED, tx_bits=scrambled())
    seen = []
    cocotb.start_soon(state_log(dut, seen))
    feeder = await ml.start(dut, link)
    await ml.apb_write(dut, A_SETTLE, 1)
    await ml.apb_write(dut, A_TO_TRACK, 40)                # 2560 cycles
    fell_back = None
    for n in range(12000):
        await RisingEdge(dut.ck125)
        if fell_back is None and int(dut.u_centre.centred.value):
            ctle = await ml.apb_read(dut, A_CTLE)
            fell_back = {"cycle": n, "state": int(dut.state.value), "ctle": ctle,
                         "bias": int(dut.u_centre.bias.value.to_signed())}
        if int(dut.fault.value):
            break
    await ck125(dut, 2)
    s = status(dut)
    fig = {"states": seen, "fallback": fell_back, **s}
    dut._log.info(f"fallback: {json.dumps(fig)}")
    save("centre_fallback", fig)
    assert fell_back is not None and fell_back["state"] == TRACK, fig
    assert not fell_back["ctle"] & CTLE_TRAINED and fell_back["bias"] == -8, fig
    assert s["state"] == FAULT and s["fault_cause"] == CAUSE_NO_PRBS_LOCK, fig


@cocotb.test()
async def centre_register_override(dut):
    """CTLE bit 14 set with a bias of -3: TRACK skips the training, the loop runs at -3 and CTLE
    bit 15 stays clear; after READY with the training, a new CTLE code pair drops the trained bias
    back to the register's."""
    par = params()
    link = model.Link(par, seed=SEED)
    feeder = await ml.start(dut, link)
    await ml.apb_write(dut, A_SETTLE, 1)
    await ml.apb_write(dut, A_CTLE, CTLE_BIAS_OVR | ((-3 & 63) << 8) | 0xCC)
    n, ready, fault = await ml.wait_ready(dut, BRINGUP_MAX)
    ctle = await ml.apb_read(dut, A_CTLE)
    fig = {"ready_cycles": n, "ctle_ovr": ctle, "bias_ovr": int(dut.u_centre.bias.value.to_signed())}
    assert ready and not fault and not ctle & CTLE_TRAINED and fig["bias_ovr"] == -3, fig

    await ml.apb_write(dut, A_CTLE, ((-8 & 63) << 8) | 0xCC)
    await ml.apb_write(dut, A_CTRL, 1 << 8)                 # recal: CAL, ACQUIRE, TRACK again
    await left_ready(dut)
    n, ready, fault = await ml.wait_ready(dut, BRINGUP_MAX)
    fig["trained_ctle"] = await ml.apb_read(dut, A_CTLE)
    fig["trained_bias"] = int(dut.u_centre.bias.value.to_signed())
    await ml.apb_write(dut, A_CTLE, ((-8 & 63) << 8) | 0xCB)    # ctle1 code 11
    await ck125(dut, 4)
    fig["other_pair_ctle"] = await ml.apb_read(dut, A_CTLE)
    fig["other_pair_bias"] = int(dut.u_centre.bias.value.to_signed())
    dut._log.info(f"override: {json.dumps(fig)}")
    save("centre_override", fig)
    assert ready and not fault and fig["trained_ctle"] & CTLE_TRAINED, fig
    assert not fig["other_pair_ctle"] & CTLE_TRAINED and fig["other_pair_bias"] == -8, fig
