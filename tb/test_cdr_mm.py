"""cocotb tests of cdr_mm: the code's direction and rate under a constant vote (against the loop's
equations), the integral path learning +-0.1 code a cycle (+-200 ppm) in a closed loop with the
proportional dither held, the lock detector, dLev driven past full scale (design review R4), the
detector's bias per data transition, and the hold and code_dev that centre_train uses."""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

FP = 16                                   # fractional bits of phase and freq (rtl/cdr_mm.sv)
# Words with a known vote (see test_mm_pd): data 0110 repeated; the previous word's bit 15 is 0.
UP_WORD = (0x6666, 0x4444)                # the second one high: sampling early, code up
DOWN_WORD = (0x6666, 0x2222)              # code down
NONE_WORD = (0x0000, 0x0000)              # no data-one bit: no vote


async def start(dut, kp_sel=0, ki_sel=3, dlev_step_sel=2, code_init=0, dlev_init=0,
                zero_e=64, zero_o=64):
    dut.rstb.value = 0
    dut.en.value = 0
    dut.clear.value = 0
    dut.data16.value, dut.err16.value = NONE_WORD
    dut.zero_e.value = zero_e
    dut.zero_o.value = zero_o
    dut.code_init.value = code_init
    dut.kp_sel.value = kp_sel
    dut.ki_sel.value = ki_sel
    dut.dlev_step_sel.value = dlev_step_sel
    dut.dlev_init.value = dlev_init
    dut.pd_bias.value = 0
    dut.hold.value = 0
    dut.dev_zero.value = 0
    dut.kick.value = 0
    dut.kick_q4.value = 0
    Clock(dut.ck, 8, unit="ns").start()
    for _ in range(2):
        await RisingEdge(dut.ck)
    await FallingEdge(dut.ck)
    dut.rstb.value = 1
    await clear(dut)


async def clear(dut):
    dut.clear.value = 1
    await RisingEdge(dut.ck)
    await FallingEdge(dut.ck)
    dut.clear.value = 0


async def cycle(dut, word):
    """Present a word for the next edge; return the outputs after that edge."""
    dut.data16.value, dut.err16.value = word
    await RisingEdge(dut.ck)
    await ReadOnly()
    out = {"code": int(dut.cdr_code.value), "phase": int(dut.phase.value),
           "freq": dut.freq.value.to_signed(), "vote": int(dut.vote.value),
           "locked": int(dut.locked.value), "thr_e": int(dut.thr_e.value),
           "thr_o": int(dut.thr_o.value), "dlev": int(dut.dlev.value),
           "dlev_sat": int(dut.dlev_sat.value), "lost": int(dut.lost.value),
           "dev": dut.code_dev.value.to_signed(), "blk": int(dut.blk.value)}
    await FallingEdge(dut.ck)
    return out


class LoopModel:
    """The loop's equations (rtl/README.md, cdr_mm), in units of 2^-16 code."""

    def __init__(self, code_init, kp_sel, ki_sel):
        self.phase = code_init << FP
        self.freq = 0
        self.kp = 1 << (FP - 3 - kp_sel)
        self.ki = 1 << (FP - 8 - ki_sel)
        self.fmax = (1 << FP) - 1

    def step(self, v):
        self.phase = (self.phase + self.freq + v * self.kp) % (64 << FP)
        self.freq = max(-self.fmax, min(self.fmax, self.freq + v * self.ki))

    def code(self):
        return ((self.phase + (1 << (FP - 1))) >> FP) % 64


@cocotb.test()
async def cdr_constant_vote_moves_code_at_loop_rate(dut):
    """Early-sampling words (vote up) move the code UP, late ones down; code, phase and freq follow
    the loop's equations exactly, four edges after the word (input register, partial sums' register,
    vote register, loop register). With en = 0 the loop holds."""
    await start(dut, kp_sel=0, ki_sel=7, code_init=20)
    model = LoopModel(20, 0, 7)
    votes = [+1] * 80 + [-1] * 160 + [0] * 8
    words = {+1: UP_WORD, -1: DOWN_WORD, 0: NONE_WORD}
    dut.en.value = 1
    outs = [await cycle(dut, words[v]) for v in votes]
    # after edge k the loop has taken the votes of words 0..k-3 (word k-3 registered at edge k-3,
    # its partial sums at edge k-2, its vote at edge k-1)
    for k, out in enumerate(outs):
        if k >= 3:
            model.step(votes[k - 3])
        assert (out["phase"], out["freq"], out["code"]) == (model.phase, model.freq, model.code()), \
            (k, out, model.phase, model.freq)
    # direction and rate: 80 up votes at Kp = 1/8 (Ki = 2^-15 adds 0.1 code): +10 codes
    assert outs[82]["code"] == 30, outs[82]
    assert outs[82]["code"] >= 30 and outs[82]["vote"] == 0b11
    assert outs[241]["code"] < outs[81]["code"] - 15, outs[241]
    # hold: en = 0 keeps the code whatever the votes
    dut.en.value = 0
    held = outs[-1]
    for _ in range(20):
        o = await cycle(dut, UP_WORD)
        assert (o["phase"], o["code"]) == (held["phase"], held["code"])


async def closed_loop(dut, drift, cycles, delay=1):
    """The data's phase turns `drift` codes a cycle; the sampling code is cdr_code, seen by the
    words `delay` cycles later (the gearbox and analog path). A word votes up if the code is early
    (below the data's phase, the shorter way round the 64-code circle), else down."""
    phi = 10.0
    codes = [0] * (delay + 1)
    trace = []
    for _ in range(cycles):
        err = (codes[-1 - delay] - phi + 32) % 64 - 32       # code - phase, in codes
        out = await cycle(dut, UP_WORD if err < 0 else DOWN_WORD)
        codes.append(out["code"])
        full = out["phase"] / (1 << FP)
        trace.append(((full - phi + 32) % 64 - 32, (out["code"] - phi + 32) % 64 - 32, out))
        phi = (phi + drift) % 64
    return trace


@cocotb.test()
async def cdr_integral_learns_200ppm(dut):
    """+-0.1 code a cycle (+-195 ppm; 200 ppm is 0.1024): the integral path learns it (freq within
    0.01 code a cycle), the phase error settles within +-1 code with the proportional path's
    dither, and the lock detector declares lock; at default gains (Kp 1/8, Ki 2^-11)."""
    for drift in (+0.1, -0.1):
        await start(dut, code_init=10)
        dut.en.value = 1
        trace = await closed_loop(dut, drift, 2000)
        tail = trace[1000:]
        f = [t[2]["freq"] / (1 << FP) for t in tail]
        assert all(abs(x - drift) < 0.02 for x in f), (drift, min(f), max(f))
        mean_f = sum(f) / len(f)
        assert abs(mean_f - drift) < 0.005, (drift, mean_f)
        perr = [t[0] for t in tail]
        cerr = [t[1] for t in tail]
        dut._log.info("drift %+.2f: freq %.4f code/cycle, phase error %.3f .. %.3f codes, "
                      "code error %.2f .. %.2f", drift, mean_f, min(perr), max(perr),
                      min(cerr), max(cerr))
        assert max(abs(x) for x in perr) < 1.0, (drift, min(perr), max(perr))
        assert max(abs(x) for x in cerr) <= 1.5, (drift, min(cerr), max(cerr))
        assert all(t[2]["locked"] for t in tail[200:]), drift


@cocotb.test()
async def cdr_lock_detector(dut):
    """Locked in a closed loop at zero drift; never locked on a dead channel (no votes), while
    slewing (a constant vote), or while dLev ramps (phase votes balanced, every word moving dLev up:
    the votes of an unsettled dLev carry no information)."""
    await start(dut, code_init=40, dlev_step_sel=7)
    dut.en.value = 1
    trace = await closed_loop(dut, 0.0, 900)      # 30 codes to slew at 1/8 code a cycle, then lock
    first = next(k for k, t in enumerate(trace) if t[2]["locked"])
    dut._log.info("locked first after %d cycles", first)
    assert first >= 240                            # not while slewing
    assert all(t[2]["locked"] for t in trace[600:])
    await clear(dut)
    outs = [await cycle(dut, NONE_WORD) for _ in range(300)]
    assert not any(o["locked"] for o in outs)
    outs = [await cycle(dut, UP_WORD) for _ in range(300)]
    assert not any(o["locked"] for o in outs)
    # all ones: each word votes e[15] - e[-1]; alternating e[15] gives down, up, down, ... and
    # 15 or 16 of 16 error bits high move dLev up every word
    await clear(dut)
    ramp = [(0xFFFF, 0x7FFF), (0xFFFF, 0xFFFF)]
    outs = [await cycle(dut, ramp[k % 2]) for k in range(300)]
    assert not any(o["locked"] for o in outs)
    votes = [o["vote"] for o in outs[2:]]
    assert votes.count(0b01) == votes.count(0b11) == len(votes) // 2, votes[:8]
    assert outs[-1]["dlev"] >= 2


@cocotb.test()
async def cdr_loss_detector(dut):
    """`lost` reads no data pattern: in a closed loop at +0.1 code a cycle with dLev at 20 codes it
    stays low; it rises at the end of the first whole block without votes, of a block whose dLev is
    under 8 codes, and of a block whose integral path is beyond 1/4 code a cycle; clear drops it."""
    await start(dut, code_init=10, dlev_init=20, dlev_step_sel=7)
    dut.en.value = 1
    trace = await closed_loop(dut, 0.1, 600)
    assert not any(t[2]["lost"] for t in trace), "lost while tracking +0.1 code a cycle"
    assert min(t[2]["dlev"] for t in trace) >= 19
    outs = [await cycle(dut, NONE_WORD) for _ in range(130)]
    first = next((k for k, o in enumerate(outs) if o["lost"]), None)
    assert first is not None and all(o["lost"] for o in outs[first:]), "no votes, not lost"
    await clear(dut)
    assert (await cycle(dut, NONE_WORD))["lost"] == 0

    await start(dut, code_init=10, dlev_init=7, dlev_step_sel=7)
    dut.en.value = 1
    trace = await closed_loop(dut, 0.0, 200)
    assert all(t[2]["lost"] for t in trace[70:]), "dLev under the floor, not lost"

    await start(dut, code_init=10, dlev_init=20, dlev_step_sel=7)
    dut.en.value = 1
    trace = await closed_loop(dut, 0.4, 2000)
    freq = [t[2]["freq"] / (1 << FP) for t in trace]
    k = next((i for i, f in enumerate(freq) if f > 0.25), None)
    assert k is not None, f"the integral path reached {max(freq):.3f} code a cycle only"
    dut._log.info("integral path beyond 1/4 code a cycle at cycle %d", k)
    assert all(t[2]["lost"] for t in trace[k + 70:]), "a rotating phase, not lost"


@cocotb.test()
async def cdr_dlev_saturates_never_wraps(dut):
    """R4: dLev driven past full scale (every data-one bit above the error threshold, 1 code a
    word): each threshold is zero - dLev down to 0 and stays 0, dlev_sat sets once the first
    threshold saturates and stays set, dLev stops at 127 without wrapping; driven back down it stops
    at 0. clear resets dLev to dlev_init and the flag."""
    await start(dut, dlev_step_sel=0, zero_e=20, zero_o=30)
    dut.en.value = 1
    high = (0xFFFF, 0xFFFF)               # data all ones, every error sample above the threshold
    outs = [await cycle(dut, high) for _ in range(200)]
    prev = None
    for k, o in enumerate(outs):
        d = o["dlev"]
        if prev is not None:
            assert d >= prev["dlev"], (k, o)                      # never wraps to 0
            assert o["thr_e"] <= prev["thr_e"] and o["thr_o"] <= prev["thr_o"], (k, o)
        prev = o
    # thresholds one edge behind dLev: check against the previous dLev
    for a, b in zip(outs, outs[1:]):
        assert b["thr_e"] == max(0, 20 - a["dlev"]) and b["thr_o"] == max(0, 30 - a["dlev"]), (a, b)
    first_sat = next(k for k, o in enumerate(outs) if o["dlev_sat"])
    assert outs[first_sat - 1]["dlev"] == 21 and outs[first_sat - 2]["dlev"] <= 20, outs[first_sat]
    assert all(o["dlev_sat"] for o in outs[first_sat:])
    assert outs[-1]["dlev"] == 127 and outs[-1]["thr_e"] == 0 and outs[-1]["thr_o"] == 0
    # down past zero: every data-one bit below
    low = (0xFFFF, 0x0000)
    outs = [await cycle(dut, low) for _ in range(200)]
    for a, b in zip(outs, outs[1:]):
        assert b["dlev"] <= a["dlev"], (a, b)                     # never wraps to 127
    assert outs[-1]["dlev"] == 0 and outs[-1]["thr_e"] == 20 and outs[-1]["thr_o"] == 30
    assert outs[-1]["dlev_sat"] == 1                              # sticky
    dut.dlev_init.value = 5
    dut.en.value = 0
    await clear(dut)
    o = await cycle(dut, NONE_WORD)
    assert o["dlev"] == 5 and o["dlev_sat"] == 0 and o["thr_e"] == 15, o


def pair_sum(data, err, d_prev, e_prev):
    """The word's Mueller-Muller pair sum, ups less downs (tb/test_mm_pd.py's model)."""
    d = [d_prev] + [(data >> i) & 1 for i in range(16)]
    e = [e_prev] + [(err >> i) & 1 for i in range(16)]
    total = 0
    for n in range(1, 17):
        if d[n]:
            total += 1 if e[n] == d[n - 1] else -1
        if d[n - 1]:
            total += 1 if e[n - 1] != d[n] else -1
    return total


def transitions(data, d_prev):
    d = [d_prev] + [(data >> i) & 1 for i in range(16)]
    return sum(d[n] != d[n - 1] for n in range(1, 17))


def biased_vote(words, bias):
    """Each word's vote: the sign of 32 x its pair sum less bias x its data transitions."""
    out, d_prev, e_prev = [], 0, 0
    for data, err in words:
        x = 32 * pair_sum(data, err, d_prev, e_prev) - bias * transitions(data, d_prev)
        out.append(0b01 if x > 0 else 0b11 if x < 0 else 0b00)
        d_prev, e_prev = data >> 15, err >> 15
    return out


async def votes_at(dut, words, bias):
    """The registered votes of WORDS at a detector bias, after 40 words that fill the bias's table
    afresh (one entry a cycle, 17 entries, from the accumulator's next start) and leave the previous
    bits at 0; a word's vote is out two edges after the word."""
    dut.pd_bias.value = bias & 0x3F
    lead = [NONE_WORD] * 40
    outs = [await cycle(dut, w) for w in lead + list(words) + [NONE_WORD, NONE_WORD]]
    return [o["vote"] for o in outs[len(lead) + 2:]]


@cocotb.test()
async def cdr_bias_per_transition(dut):
    """The vote is the sign of 32 x the pair sum less pd_bias x the data transitions (pair 0 takes
    the word before's bit 15). A word of pair sum +4 and 8 transitions votes up under a bias of 16,
    none at 16 and down above; a word with no transition keeps its vote at either end of the bias's
    range; a sum of -1 from the one transition at the word boundary is balanced at -32 only. Words
    of random data at flip rates 0.1, 0.5 and 0.9 (seed 11) vote as the formula at eight biases."""
    await start(dut)
    four_up = (0x6666, 0x6664)                     # nibble 0 votes +4, the others balance
    assert pair_sum(*four_up, 0, 0) == 4 and transitions(four_up[0], 0) == 8
    for bias, want in ((-32, 0b01), (0, 0b01), (15, 0b01), (16, 0b00), (17, 0b11), (31, 0b11)):
        got = (await votes_at(dut, [four_up], bias))[0]
        assert got == want, (bias, got, want)

    # a run of ones: pair sum +2 and -2 (e[15] - e[-1]), no transition
    run_up = [(0xFFFF, 0x0000), (0xFFFF, 0x8000)]
    run_dn = [(0xFFFF, 0xFFFF), (0xFFFF, 0x7FFF)]
    for bias in (-32, 31):
        assert (await votes_at(dut, run_up, bias))[1] == 0b01, bias
        assert (await votes_at(dut, run_dn, bias))[1] == 0b11, bias
    # the boundary: the word before ends in a one below dLev, the word is all zeros
    edge = [(0x8000, 0x0000), (0x0000, 0x0000)]
    assert pair_sum(0x0000, 0x0000, 1, 0) == -1 and transitions(0x0000, 1) == 1
    for bias, want in ((-32, 0b00), (-31, 0b11), (31, 0b11)):
        assert (await votes_at(dut, edge, bias))[1] == want, bias

    rng = random.Random(11)
    words, d = [], 0
    for k in range(600):
        flip = (0.1, 0.5, 0.9)[k % 3]
        data = 0
        for i in range(16):
            d ^= rng.random() < flip
            data |= d << i
        words.append((data, rng.getrandbits(16)))
    changed = 0
    for bias in (-32, -17, -8, -1, 0, 7, 16, 31):
        got = await votes_at(dut, words, bias)
        want = biased_vote(words, bias)
        bad = [k for k in range(len(words)) if got[k] != want[k]]
        assert not bad, (bias, [(hex(words[k][0]), hex(words[k][1]), got[k], want[k])
                                for k in bad[:4]])
        changed += sum(a != b for a, b in zip(want, biased_vote(words, 0)))
        dut._log.info("bias %+d: up %d, down %d, none %d", bias, want.count(0b01),
                      want.count(0b11), want.count(0b00))
    assert changed > 600, changed                  # the bias moves votes, not only ties


@cocotb.test()
async def cdr_hold_freezes_votes(dut):
    """Locked in a closed loop at +0.1 code a cycle, then held: whatever the words (a constant up
    vote, every data one above dLev, every one below), the vote reads 00, dLev, the lock detector's
    block and its outputs stay, and the phase moves by the frequency register alone. code_dev reads 0
    within two edges of a dev_zero pulse and stays 0 while held. Released, the loop votes
    again: code_dev moves by the proportional steps alone (Kp = 1/8 code, 2 sixteenths), the code by
    the steps and the frequency, and a constant up vote unlocks the detector."""
    await start(dut, code_init=10, dlev_init=20, dlev_step_sel=0)
    dut.en.value = 1
    trace = await closed_loop(dut, 0.1, 1500)
    before = trace[-1][2]
    assert before["locked"] == 1 and abs(before["freq"] / (1 << FP) - 0.1) < 0.02, before

    dut.hold.value = 1
    dlev_up, dlev_dn = (0x6666, 0x6666), (0x6666, 0x0000)
    words = [UP_WORD] * 150 + [dlev_up] * 100 + [dlev_dn] * 100
    outs = [await cycle(dut, w) for w in words]
    # the edge that takes hold applies the last steps already registered
    for k, o in enumerate(outs):
        assert o["vote"] == 0, (k, o)
        assert (o["dlev"], o["locked"], o["lost"], o["blk"], o["freq"]) == \
            (before["dlev"], 1, 0, outs[0]["blk"], outs[0]["freq"]), (k, o, before)
        if k:
            step = (o["phase"] - outs[k - 1]["phase"]) % (64 << FP)
            assert step == outs[k - 1]["freq"] % (64 << FP), (k, step, outs[k - 1]["freq"])

    dut.dev_zero.value = 1
    outs = [await cycle(dut, UP_WORD)]
    dut.dev_zero.value = 0
    outs += [await cycle(dut, UP_WORD) for _ in range(100)]
    dut._log.info("code_dev after dev_zero, held: %s", [o["dev"] for o in outs[:6]])
    assert all(o["dev"] == 0 for o in outs[2:]), \
        (f"code_dev {[o['dev'] for o in outs[:6]]} sixteenths after dev_zero, held, freq "
         f"{outs[0]['freq']} / 2^16 code a cycle")

    dut.hold.value = 0
    trace = await closed_loop(dut, 0.1, 600)
    outs = [t[2] for t in trace]
    # code_dev moves with the phase's proportional step at the same edge, in 1/16 code
    for k in range(1, len(outs)):
        step = (outs[k]["phase"] - outs[k - 1]["phase"] - outs[k - 1]["freq"]) % (64 << FP)
        step = step - (64 << FP) if step >= (32 << FP) else step
        assert step in (-(1 << (FP - 3)), 0, 1 << (FP - 3)), (k, step)
        assert outs[k]["dev"] - outs[k - 1]["dev"] == step >> (FP - 4), (k, outs[k - 1], outs[k])
    # closed_loop starts the data's phase afresh: once the loop has it again, code_dev stays
    # within two codes while the code turns with the data
    devs = [o["dev"] for o in outs[300:]]
    turned = (outs[-1]["phase"] - outs[300]["phase"]) % (64 << FP) / (1 << FP)
    dut._log.info("released: code_dev %d .. %d sixteenths over the last 300 cycles, the phase "
                  "turned %.1f codes", min(devs), max(devs), turned)
    assert max(devs) - min(devs) <= 32, (min(devs), max(devs))
    assert 25 < turned < 35, turned                 # 0.1 code a cycle for 299 cycles

    outs = [await cycle(dut, UP_WORD) for _ in range(200)]
    assert outs[-1]["locked"] == 0 and all(o["vote"] == 0b01 for o in outs[2:]), outs[-1]
