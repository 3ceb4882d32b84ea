"""cocotb tests of comet_rx_logic against the link model on mission traffic: after READY on PRBS7 the
far end sends other data, and the lane must hold READY on it, find a real loss of lock without
reading the pattern, and relock on the mission data (design review T4, V1).

The corner's parameter set is COMET_CORNER (default tt). Figures go to the log and, with
COMET_MODEL_OUT set, to <that folder>/mission_<corner>_<test>.json.
"""
import json
import os

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, RisingEdge

import model_link as ml
from comet import model

CORNER = os.environ.get("COMET_CORNER", "tt")
SEED = int(os.environ.get("COMET_SEED", "11"))
ACQUIRE, TRACK, READY, FAULT = 3, 4, 5, 6
CAUSE_NO_CDR_LOCK, CAUSE_LOCK_LOST = 3, 6
A_CTRL, A_SETTLE, A_TO_ACQ, A_SEQ, A_STATUS = 0, 5, 7, 10, 11
SEQ_DEFAULT = (4 << 12) | (3 << 8)      # lock_hold 4, relock_max 3, dlev_init 0
PRBS_MON = 1 << 6
BRINGUP_MAX = 40000            # ck125 cycles
MISSION_BITS = 100_000
RUN_IN_WORDS = 512             # ck250 words on PRBS7 after READY before the traffic changes
LOSS_CYCLES = 1024             # ck125 cycles (8.2 us): a dead channel is found within this count
STEP_CYCLES = 32768            # ck125 cycles (262 us): a +-2000 ppm step within this count
PATTERN_BITS = 1 << 17         # the mission patterns' period, longer than any run here


def params():
    return model.LinkParams.load(CORNER)


def save(name, fig):
    out = os.environ.get("COMET_MODEL_OUT")
    if out:
        os.makedirs(out, exist_ok=True)
        tag = os.path.basename(CORNER).split(".")[0]
        with open(os.path.join(out, f"mission_{tag}_{name}.json"), "w") as f:
            json.dump(fig, f, indent=1)


# ---- TRAFFIC ---------------------------------------------------------------------------------------

def scrambled(seed=SEED, n=PATTERN_BITS):
    """Random equiprobable bits, as a scrambler's output looks to the CDR."""
    return np.random.default_rng(seed).integers(0, 2, n).astype(np.int8)


def long_runs(seed=SEED, n=PATTERN_BITS, longest=64):
    """Random data whose every eighth run is a run of 33 to LONGEST equal bits."""
    rng = np.random.default_rng(seed + 1)
    out, bit, k = [], int(rng.integers(0, 2)), 0
    while len(out) < n:
        run = int(rng.integers(33, longest + 1)) if k % 8 == 7 else int(rng.geometric(0.5))
        out += [bit] * run
        bit ^= 1
        k += 1
    return np.array(out[:n], dtype=np.int8)


def longest_run(bits):
    edges = np.flatnonzero(np.diff(bits)) + 1
    return int(np.max(np.diff(np.concatenate(([0], edges, [len(bits)])))))


# ---- HARNESS ---------------------------------------------------------------------------------------

class Watch:
    """Every ck125 cycle: state changes, cdr_mm's lost and locked, and per 64 cycles the integral
    path and dLev (the loss detector's inputs)."""

    def __init__(self, dut):
        self.dut = dut
        self.cycle = 0
        self.states = []           # (cycle, state)
        self.lost_cycles = []      # cycles with cdr_mm's lost high
        self.blocks = []           # (cycle, freq in codes a cycle, dLev in codes, locked)
        self.running = True

    async def run(self):
        d, last = self.dut, None
        while self.running:
            await RisingEdge(d.ck125)
            await ReadOnly()
            s = int(d.state.value)
            if s != last:
                self.states.append((self.cycle, s))
                last = s
            if int(d.u_cdr.lost.value):
                self.lost_cycles.append(self.cycle)
            if self.cycle % 64 == 0:
                self.blocks.append((self.cycle, int(d.u_cdr.freq.value.to_signed()) / 2 ** 16,
                                    int(d.u_cdr.dlev.value), int(d.u_cdr.locked.value)))
            self.cycle += 1

    def since(self, c0):
        return [s for c, s in self.states if c >= c0]

    def block_range(self, c0):
        b = [x for x in self.blocks if x[0] >= c0]
        if not b:
            return {}
        f = [x[1] for x in b]
        dl = [x[2] for x in b]
        return {"freq_min_max": [min(f), max(f)], "dlev_min_max": [min(dl), max(dl)]}


async def ready_on_prbs(dut, link, to_acq=None):
    """Reset, a short SETTLE, READY on PRBS7, then RUN_IN_WORDS words; returns (feeder, watch)."""
    feeder = await ml.start(dut, link)
    watch = Watch(dut)
    cocotb.start_soon(watch.run())
    await ml.apb_write(dut, A_SETTLE, 1)
    if to_acq is not None:
        await ml.apb_write(dut, A_TO_ACQ, to_acq)
    n, ready, fault = await ml.wait_ready(dut, BRINGUP_MAX)
    assert ready and not fault, f"no READY on PRBS7 in {n} cycles (state {int(dut.state.value)})"
    await words(dut, RUN_IN_WORDS)
    return feeder, watch


async def words(dut, n):
    for _ in range(n):
        await RisingEdge(dut.ck250)


def first_after(cycles, c0):
    return next((c - c0 for c in cycles if c >= c0), None)


async def until_state(dut, states, max_cycles):
    """Wait (by count, ck125 cycles) until the sequencer is in one of STATES; return the cycles."""
    for n in range(max_cycles):
        await RisingEdge(dut.ck125)
        await ReadOnly()
        if int(dut.state.value) in states:
            return n
    return None


async def relocks(dut):
    return (await ml.apb_read(dut, A_STATUS) >> 13) & 7


async def hold_on(dut, pattern, name, sj=None, ppm=0.0):
    """READY on PRBS7, then MISSION_BITS of PATTERN (with sinusoidal jitter SJ = (UI, Hz), at a
    frequency offset PPM throughout): READY holds, cdr_mm never reports a loss, nothing relocks;
    data errors are counted."""
    link = model.Link(params(), ppm=ppm, seed=SEED)
    feeder, watch = await ready_on_prbs(dut, link)
    link.set_pattern(pattern)
    if sj:
        link.set_sj(*sj)
    c0, e0 = watch.cycle, feeder.errors
    await words(dut, MISSION_BITS // 8)
    fig = {"corner": CORNER, "bits": MISSION_BITS, "ppm": ppm, "longest_run": longest_run(pattern),
           "sj_ui_hz": list(sj) if sj else None, "data_errors": feeder.errors - e0,
           "states": watch.since(c0), "lost_cycles": len([c for c in watch.lost_cycles if c >= c0]),
           "relocks": await relocks(dut), "state_end": int(dut.state.value),
           **watch.block_range(c0)}
    dut._log.info(f"{name}: {json.dumps(fig)}")
    save(name, fig)
    assert fig["lost_cycles"] == 0, f"{name}: cdr_mm reported a loss: {fig}"
    assert fig["relocks"] == 0 and fig["state_end"] == READY and fig["states"] == [], fig
    return fig


# ---- READY HOLDS ON ANY TRAFFIC ----------------------------------------------------------------------

@cocotb.test()
async def mission_scrambled_holds_ready(dut):
    """10^5 bits of scrambled data after READY: READY held, no loss, no relock, no data error."""
    fig = await hold_on(dut, scrambled(), "scrambled")
    assert fig["data_errors"] == 0, fig


@cocotb.test()
async def mission_long_runs_hold_ready(dut):
    """10^5 bits with runs of up to 64 equal bits: READY held, no loss, no relock, no data error."""
    pattern = long_runs()
    assert longest_run(pattern) == 64
    fig = await hold_on(dut, pattern, "long_runs")
    assert fig["data_errors"] == 0, fig


@cocotb.test()
async def mission_plus_200ppm_holds_ready(dut):
    """READY on PRBS7 at +200 ppm, then 10^5 bits of scrambled data: READY held, no loss, no relock,
    no data error."""
    fig = await hold_on(dut, scrambled(), "scrambled_plus_200ppm", ppm=200.0)
    assert fig["data_errors"] == 0, fig


@cocotb.test()
async def mission_minus_200ppm_holds_ready(dut):
    """As mission_plus_200ppm_holds_ready at -200 ppm."""
    fig = await hold_on(dut, scrambled(), "scrambled_minus_200ppm", ppm=-200.0)
    assert fig["data_errors"] == 0, fig


# The jitter curve: 1.5 UI below 80 kHz, 20 dB a decade down to 0.1 UI from 1.2 MHz. At 1 MHz and
# 20 MHz the loop follows about what the curve asks; at 100 kHz it follows 0.31 UI of the curve's
# 1.2 UI (tb/misses, jitter tolerance), so that case runs at 0.3 UI. A second case at 1.2 UI asks that
# a loop which cannot follow be found to have lost lock; it is a listed miss (tb/misses).
def curve_ui(hz):
    return max(0.1, min(1.5, 1.5 * 80e3 / hz))


@cocotb.test()
async def mission_sj_1mhz_no_false_loss(dut):
    """Scrambled data with SJ at 1 MHz on the jitter curve (0.12 UI): no loss, no relock."""
    await hold_on(dut, scrambled(), "sj_1mhz", sj=(curve_ui(1e6), 1e6))


@cocotb.test()
async def mission_sj_20mhz_no_false_loss(dut):
    """Scrambled data with SJ at 20 MHz on the jitter curve (0.1 UI): no loss, no relock."""
    await hold_on(dut, scrambled(), "sj_20mhz", sj=(curve_ui(20e6), 20e6))


@cocotb.test()
async def mission_sj_100khz_followed_no_false_loss(dut):
    """Scrambled data with SJ at 100 kHz, 0.3 UI (what the loop follows there): no loss, no
    relock, no data error."""
    fig = await hold_on(dut, scrambled(), "sj_100khz_0u3", sj=(0.3, 100e3))
    assert fig["data_errors"] == 0, fig


@cocotb.test()
async def mission_sj_100khz_not_followed_is_a_loss(dut):
    """Scrambled data with SJ at 100 kHz on the curve (1.2 UI), more than the loop follows: data
    errors, and cdr_mm reports the loss within 10^5 bits."""
    link = model.Link(params(), seed=SEED)
    feeder, watch = await ready_on_prbs(dut, link)
    link.set_pattern(scrambled())
    link.set_sj(curve_ui(100e3), 100e3)
    c0, e0 = watch.cycle, feeder.errors
    await words(dut, MISSION_BITS // 8)
    fig = {"corner": CORNER, "sj_ui_hz": [curve_ui(100e3), 100e3], "data_errors": feeder.errors - e0,
           "detect_cycles": first_after(watch.lost_cycles, c0), "states": watch.since(c0)}
    dut._log.info(f"sj_100khz_1u2: {json.dumps(fig)}")
    save("sj_100khz_1u2", fig)
    assert fig["data_errors"] > 0 and fig["detect_cycles"] is not None, fig


# ---- REAL LOSSES -------------------------------------------------------------------------------------

@cocotb.test()
async def mission_channel_drop_relocks_to_ready(dut):
    """Scrambled data in READY; the channel drops for 2 us and returns: the loss is found within
    LOSS_CYCLES, ACQUIRE relocks on the scrambled data and returns straight to READY (no TRACK),
    one relock, no FAULT, and 2000 words after READY carry no data error."""
    link = model.Link(params(), seed=SEED)
    feeder, watch = await ready_on_prbs(dut, link)
    link.set_pattern(scrambled())
    await words(dut, 1000)
    c0 = watch.cycle
    link.set_channel(False)
    await words(dut, 500)                                  # 2 us
    link.set_channel(True)
    detect = first_after(watch.lost_cycles, c0)
    await until_state(dut, (READY, FAULT), BRINGUP_MAX)
    e0 = feeder.errors
    await words(dut, 2000)
    fig = {"corner": CORNER, "detect_cycles": detect, "states": watch.since(c0),
           "relocks": await relocks(dut), "data_errors_after": feeder.errors - e0,
           "state_end": int(dut.state.value)}
    dut._log.info(f"channel drop: {json.dumps(fig)}")
    save("channel_drop", fig)
    assert detect is not None and detect <= LOSS_CYCLES, fig
    assert fig["states"] == [ACQUIRE, READY], fig
    assert fig["relocks"] == 1 and fig["state_end"] == READY, fig
    assert fig["data_errors_after"] == 0, fig


@cocotb.test()
async def mission_dead_channel_faults(dut):
    """Scrambled data in READY; the channel goes dead for good: the loss is found within
    LOSS_CYCLES and ACQUIRE times out (16 units, 1024 cycles): FAULT, cause 3."""
    link = model.Link(params(), seed=SEED)
    feeder, watch = await ready_on_prbs(dut, link, to_acq=16)
    link.set_pattern(scrambled())
    await words(dut, 1000)
    c0 = watch.cycle
    link.set_channel(False)
    await until_state(dut, (FAULT,), 4000)
    await words(dut, 4)
    fault = int(dut.fault.value)
    fig = {"corner": CORNER, "detect_cycles": first_after(watch.lost_cycles, c0),
           "states": watch.since(c0), "fault_cause": int(dut.fault_cause.value)}
    dut._log.info(f"dead channel: {json.dumps(fig)}")
    save("dead_channel", fig)
    assert fig["detect_cycles"] is not None and fig["detect_cycles"] <= LOSS_CYCLES, fig
    assert fault and fig["fault_cause"] == CAUSE_NO_CDR_LOCK, fig
    assert fig["states"] == [ACQUIRE, FAULT], fig


async def frequency_step(dut, ppm):
    """Scrambled data in READY; the far end's clock steps by PPM, beyond what the loop can follow.
    cdr_mm finds the loss within STEP_CYCLES (the integral path creeps to its bound while the phase
    slips). Each relock declares lock only on an open eye check, and while the phase slips through
    the UI every check is shut: READY is never asserted again, and ACQUIRE times out (64 units):
    FAULT, cause 3."""
    link = model.Link(params(), seed=SEED)
    feeder, watch = await ready_on_prbs(dut, link, to_acq=64)
    link.set_pattern(scrambled())
    await words(dut, 1000)
    c0 = watch.cycle
    link.set_ppm(ppm)
    for _ in range(4 * STEP_CYCLES // 500):
        await words(dut, 500)
        if int(dut.fault.value):
            break
    await words(dut, 4)
    states = watch.since(c0)
    fig = {"corner": CORNER, "ppm": ppm, "detect_cycles": first_after(watch.lost_cycles, c0),
           "states": states, "fault_cause": int(dut.fault_cause.value),
           **watch.block_range(c0)}
    dut._log.info(f"{ppm:+g} ppm step: {json.dumps(fig)}")
    save(f"step{ppm:+.0f}ppm", fig)
    assert fig["detect_cycles"] is not None and fig["detect_cycles"] <= STEP_CYCLES, fig
    assert states and states[0] == ACQUIRE and READY not in states, fig
    assert states[-1] == FAULT and fig["fault_cause"] == CAUSE_NO_CDR_LOCK, fig


@cocotb.test()
async def mission_step_plus_2000ppm_no_false_relock(dut):
    await frequency_step(dut, 2000.0)


@cocotb.test()
async def mission_step_minus_2000ppm_no_false_relock(dut):
    await frequency_step(dut, -2000.0)


# ---- PRBS MONITOR ------------------------------------------------------------------------------------

class Burst:
    """The model with the data of BURST words inverted from word START on (a burst of errors)."""

    def __init__(self, link):
        self.link = link
        self.start = None
        self.burst = 4
        self.k = 0

    def step(self, *codes):
        d8, e8, tx8 = self.link.step(*codes)
        if self.start is not None and self.start <= self.k < self.start + self.burst:
            d8 ^= 0xFF
        self.k += 1
        return d8, e8, tx8


@cocotb.test()
async def prbs_monitor_flags_loss(dut):
    """READY on PRBS7 with CTRL.prbs_mon set: a burst of errors sets the checker's lock_lost
    (STATUS bit 10), and the lane goes through ACQUIRE and TRACK (the checker reseeded) back to
    READY with one relock. With prbs_mon clear the same burst changes nothing."""
    burst = Burst(model.Link(params(), seed=SEED))
    feeder, watch = await ready_on_prbs(dut, burst)
    c0 = watch.cycle
    burst.start = burst.k + 8
    await words(dut, 600)
    assert watch.since(c0) == [] and await relocks(dut) == 0, watch.since(c0)

    await ml.apb_write(dut, A_CTRL, PRBS_MON)
    await words(dut, 64)
    assert (await ml.apb_read(dut, A_STATUS) >> 9) & 1, "the monitor did not lock on PRBS7"
    c1 = watch.cycle
    burst.start = burst.k + 8
    lost_seen = False
    for _ in range(200):
        await RisingEdge(dut.ck125)
        await ReadOnly()
        if int(dut.u_prbs.lock_lost.value):
            lost_seen = True
            break
    await until_state(dut, (ACQUIRE, FAULT), 16)
    await until_state(dut, (READY, FAULT), BRINGUP_MAX)
    fig = {"corner": CORNER, "lock_lost_seen": lost_seen, "states": watch.since(c1),
           "relocks": await relocks(dut)}
    dut._log.info(f"PRBS monitor: {json.dumps(fig)}")
    save("prbs_monitor", fig)
    assert lost_seen, fig
    assert fig["states"] == [ACQUIRE, TRACK, READY], fig
    assert fig["relocks"] == 1, fig
