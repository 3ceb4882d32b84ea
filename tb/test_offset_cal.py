"""cocotb tests of offset_cal against a slicer stand-in: trims and zero codes within one step of the
ideal code at several offsets, ties counted as "1" in 1-word and 4-word steps, the rail flag at both
ends of both searches, the step timing (13 steps of settle_words + 2 cycles at bits 6 to 2 and
settle_words + 5 at bits 1 and 0: 13 x settle_words + 38 cycles), the words each step counts, a noisy
slicer landing within its noise plus a step, and a restart.

The stand-in is four slicers with inputs shorted (cal = 1): slicer k decides
    1 if offset_k + (code_k - mid) * lsb + noise > 0 else 0,   noise Gaussian (seeded),
so the slicer balances at code mid - offset / lsb (mid 32 for the trims, 64 for the zero codes), and
the ideal code is the one closest to that. It answers
through data16 / err16 (bit 0 earliest; even bits from the even slicers, odd bits from the odd ones)
with a latency of `latency` words: a code applied at a ck edge shows in the words taken from the
(latency + 1)-th edge after it on. offset_cal must skip at least that many (settle_words >= latency).
"""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

TRIM_MID, ZERO_MID = 32, 64
TRIM_BITS, ZERO_BITS = 6, 7
LONG_BELOW = 2     # the steps at bits 1 and 0 count 4 words, the others 1


def step_words(bit):
    """Words a step counts: 8 decisions a slicer at bits 6 to 2, 32 at bits 1 and 0."""
    return 4 if bit < LONG_BELOW else 1


def step_bits():
    """The bit under trial in each step, in order: the trims 5..0, then the zero codes 6..0."""
    return list(range(TRIM_BITS - 1, -1, -1)) + list(range(ZERO_BITS - 1, -1, -1))


def step_cycles(settle, bit):
    """A step's cycles: settle_words, the registered word, and the words counted."""
    return settle + 1 + step_words(bit)


def step_ends(settle):
    """Edge index (from the start edge) at which each step decides."""
    ends, k = [], 0
    for bit in step_bits():
        k += step_cycles(settle, bit)
        ends.append(k)
    return ends


def cal_cycles(settle):
    """A whole calibration, start edge to done: 13 x settle_words + 38 cycles (116 at 6)."""
    return step_ends(settle)[-1]


def pack(even, odd):
    """A 16-bit word from 8 even and 8 odd decisions, bit 0 earliest."""
    w = 0
    for i in range(8):
        w |= (even[i] & 1) << (2 * i)
        w |= (odd[i] & 1) << (2 * i + 1)
    return w


class GaussianSlicer:
    """One shorted slicer: offset and noise in mV, its DAC's step in mV."""

    def __init__(self, offset, lsb, mid, noise, rng):
        self.offset, self.lsb, self.mid, self.noise, self.rng = offset, lsb, mid, noise, rng

    def balance(self):
        """The code, not rounded, at which the slicer is balanced."""
        return self.mid - self.offset / self.lsb

    def ideal(self):
        """The ideal code: the one closest to balance (within the DAC's range)."""
        return min(max(round(self.balance()), 0), 2 * self.mid - 1)

    def decisions(self, code, _word_index):
        return [int(self.offset + (code - self.mid) * self.lsb + self.rng.gauss(0.0, self.noise) > 0)
                for _ in range(8)]


class CountSlicer:
    """A slicer that answers a set number of ones out of 8 in each word: ones_of_code(code) is a list
    of counts taken in turn, word by word, so any four words in a row hold the same total."""

    def __init__(self, ones_of_code):
        self.ones_of_code = ones_of_code

    def decisions(self, code, word_index):
        per = self.ones_of_code(code)
        k = per[word_index % len(per)]
        return [1] * k + [0] * (8 - k)


class StandIn:
    """Drives data16 and err16 at each falling edge from the codes applied `latency` words before."""

    def __init__(self, dut, de, do, ee, eo, latency=3):
        self.dut, self.de, self.do, self.ee, self.eo = dut, de, do, ee, eo
        self.latency = latency
        self.hist = []
        self.words = 0

    def codes(self):
        d = self.dut
        return (int(d.trim_e.value), int(d.trim_o.value), int(d.zero_e.value), int(d.zero_o.value))

    async def run(self):
        d = self.dut
        while True:
            await FallingEdge(d.ck)
            self.hist.append(self.codes())
            te, to, ze, zo = self.hist[max(0, len(self.hist) - 1 - self.latency)]
            i = self.words
            d.data16.value = pack(self.de.decisions(te, i), self.do.decisions(to, i))
            d.err16.value = pack(self.ee.decisions(ze, i), self.eo.decisions(zo, i))
            self.words += 1


def state(dut):
    return {k: int(getattr(dut, k).value) for k in
            ("trim_e", "trim_o", "zero_e", "zero_o", "cal", "busy", "done", "rail_flag")}


async def reset(dut, settle=6):
    dut.start.value = 0
    dut.data16.value = 0
    dut.err16.value = 0
    dut.settle_words.value = settle
    dut.rstb.value = 0
    Clock(dut.ck, 8, unit="ns").start()
    for _ in range(2):
        await RisingEdge(dut.ck)
    await FallingEdge(dut.ck)
    dut.rstb.value = 1


async def calibrate(dut, limit=None):
    """Pulse start; return the states seen at each edge from the start edge on, until done."""
    limit = limit or cal_cycles(15) + 4            # the longest calibration (settle_words = 15)
    await FallingEdge(dut.ck)
    dut.start.value = 1
    await RisingEdge(dut.ck)
    await ReadOnly()
    trace = [state(dut)]
    await FallingEdge(dut.ck)
    dut.start.value = 0
    for _ in range(limit):
        await RisingEdge(dut.ck)
        await ReadOnly()
        trace.append(state(dut))
        if trace[-1]["done"]:
            return trace
    raise AssertionError(f"no done within {limit} cycles of start")


def gaussian_standin(dut, offs, seed, lsb=4.0, zlsb=4.0, noise=1.0, latency=3):
    rng = random.Random(seed)
    sl = [GaussianSlicer(offs[0], lsb, TRIM_MID, noise, rng), GaussianSlicer(offs[1], lsb, TRIM_MID, noise, rng),
          GaussianSlicer(offs[2], zlsb, ZERO_MID, noise, rng), GaussianSlicer(offs[3], zlsb, ZERO_MID, noise, rng)]
    return StandIn(dut, *sl, latency=latency), sl


def check_within_one_step(end, sl):
    got = [end["trim_e"], end["trim_o"], end["zero_e"], end["zero_o"]]
    for name, code, s in zip(("trim_e", "trim_o", "zero_e", "zero_o"), got, sl):
        assert abs(code - s.ideal()) <= 1, f"{name} = {code}, ideal {s.ideal()} (balance {s.balance():.2f})"


@cocotb.test()
async def calibration_reset_values(dut):
    """After reset: trims 32, zero codes 64, flags 0; nothing moves without start."""
    await reset(dut)
    for _ in range(40):
        await RisingEdge(dut.ck)
        await ReadOnly()
        assert state(dut) == {"trim_e": 32, "trim_o": 32, "zero_e": 64, "zero_o": 64,
                              "cal": 0, "busy": 0, "done": 0, "rail_flag": 0}


@cocotb.test()
async def calibration_offsets(dut):
    """Several offsets (mV; 4 mV a step, 1 mV rms of noise): every code within one step of the ideal;
    the rail flag stays 0; done holds with the codes."""
    await reset(dut, settle=6)
    cases = [(0.0, 0.0, 0.0, 0.0), (13.7, -21.2, 45.0, -88.3), (-47.3, 60.1, -130.2, 7.9),
             (95.0, -101.0, 201.0, -199.0), (2.1, -1.9, 0.6, -3.3)]
    for n, offs in enumerate(cases):
        si, sl = gaussian_standin(dut, offs, seed=100 + n)
        task = cocotb.start_soon(si.run())
        trace = await calibrate(dut)
        end = trace[-1]
        check_within_one_step(end, sl)
        assert end["rail_flag"] == 0 and end["cal"] == 0 and end["busy"] == 0, end
        for _ in range(10):                              # done is a level; the codes hold
            await RisingEdge(dut.ck)
            await ReadOnly()
            assert state(dut) == end
        task.cancel()


@cocotb.test()
async def calibration_error_zero_codes(dut):
    """The error slicers' zero codes, with the data slicers far apart: the zero codes are searched
    after the trims, the trims hold through that search, and the zero codes stay 64 until it begins."""
    await reset(dut, settle=4)
    si, sl = gaussian_standin(dut, (40.0, -40.0, -57.7, 101.3), seed=7, zlsb=4.1, noise=2.0, latency=4)
    task = cocotb.start_soon(si.run())
    trace = await calibrate(dut)
    check_within_one_step(trace[-1], sl)
    trims_done = step_ends(4)[TRIM_BITS - 1]             # edge index (from the start edge) of the 6th step
    for k, s in enumerate(trace):
        if k < trims_done:
            assert (s["zero_e"], s["zero_o"]) == (64, 64), (k, s)
        else:
            assert (s["trim_e"], s["trim_o"]) == (trace[-1]["trim_e"], trace[-1]["trim_o"]), (k, s)
    task.cancel()


@cocotb.test()
async def calibration_step_timing(dut):
    """settle_words 0, 3, 6, 15: codes change only at the start edge and at the step ends, settle_words
    + 2 edges apart at bits 6 to 2 and settle_words + 5 at bits 1 and 0; a calibration is 13 x
    settle_words + 38 cycles (116 at the default 6); cal and busy are 1 from the start edge to the last
    step's edge, where done rises."""
    await reset(dut)
    for settle in (0, 3, 6, 15):
        await FallingEdge(dut.ck)
        dut.settle_words.value = settle
        si, sl = gaussian_standin(dut, (17.0, -9.0, 33.0, -25.0), seed=settle, latency=min(settle, 3))
        task = cocotb.start_soon(si.run())
        trace = await calibrate(dut)
        ends = set(step_ends(settle))
        assert len(trace) == 13 * settle + 38 + 1, (settle, len(trace))
        assert len(trace) == cal_cycles(settle) + 1, (settle, len(trace))
        assert (trace[0]["trim_e"], trace[0]["zero_e"], trace[0]["cal"], trace[0]["done"]) == (32, 64, 1, 0)
        for k in range(1, len(trace)):
            moved = any(trace[k][c] != trace[k - 1][c] for c in ("trim_e", "trim_o", "zero_e", "zero_o"))
            if k not in ends:
                assert not moved, (settle, k)
            flags = (trace[k]["cal"], trace[k]["busy"], trace[k]["done"])
            assert flags == ((0, 0, 1) if k == len(trace) - 1 else (1, 1, 0)), (settle, k, flags)
        check_within_one_step(trace[-1], sl)
        task.cancel()


@cocotb.test()
async def calibration_majority_tie(dut):
    """Ties count as "1" (bit cleared), in both kinds of step. Even slicers: all ones above code T, a
    tie at T, none below; odd slicers: one fewer than a tie at T. The search then ends at T - 1 (even)
    and T (odd). The trims' T = 20 is tried at bit 2, a 1-word step (tie 4 of 8, and 3); the zero
    codes' T = 77 at bit 0, a 4-word step (tie 16 of 32, and 15: four words of 4, 4, 4, 3 in turn)."""
    await reset(dut, settle=2)
    t_trim, t_zero = 20, 77

    def table(t, at):
        return lambda c: [8] if c > t else (at if c == t else [0])

    si = StandIn(dut, CountSlicer(table(t_trim, [4])), CountSlicer(table(t_trim, [3])),
                 CountSlicer(table(t_zero, [4])), CountSlicer(table(t_zero, [4, 4, 4, 3])), latency=2)
    task = cocotb.start_soon(si.run())
    end = (await calibrate(dut))[-1]
    assert (end["trim_e"], end["trim_o"]) == (t_trim - 1, t_trim), end
    assert (end["zero_e"], end["zero_o"]) == (t_zero - 1, t_zero), end
    assert end["rail_flag"] == 0
    task.cancel()


class WindowStandIn:
    """Four exact slicers (code c says 1 iff c > T: the search ends at T) that answer only in the words
    the schedule counts, and answer the other way in every other word. The word driven after the
    r-th edge from the start edge (r = 0 at the start edge) is registered at edge r + 1 and counted at
    edge r + 2: step j counts the words of edges E[j-1] + settle_words .. E[j] - 2 (E[-1] = 0, E the
    step ends). In a counted word the slicer gives 4 ones of 8 for "1" (a tie) and 3 for "0"; in any
    other word 0 ones for "1" and 8 for "0". So one word too many, too few or out of place turns a
    1-word step (8 decisions) or a 4-word step (32) the other way and the search misses T."""

    def __init__(self, dut, settle, targets):
        self.dut, self.targets = dut, targets
        self.counted = set()
        ends = [0] + step_ends(settle)
        for j in range(1, len(ends)):
            self.counted.update(range(ends[j - 1] + settle, ends[j] - 1))
        self.r = None

    async def run(self):
        d = self.dut
        while True:
            await RisingEdge(d.ck)
            self.r = 0 if int(d.start.value) else (None if self.r is None else self.r + 1)
            await FallingEdge(d.ck)
            codes = (int(d.trim_e.value), int(d.trim_o.value), int(d.zero_e.value), int(d.zero_o.value))
            ones = []
            for c, t in zip(codes, self.targets):
                say = c > t
                if self.r in self.counted:
                    ones.append(4 if say else 3)
                else:
                    ones.append(0 if say else 8)
            words = [[1] * k + [0] * (8 - k) for k in ones]
            d.data16.value = pack(words[0], words[1])
            d.err16.value = pack(words[2], words[3])


@cocotb.test()
async def calibration_counted_words(dut):
    """The schedule's known answer: each step counts exactly one word (8 decisions a slicer) at bits 6
    to 2 and exactly four (32) at bits 1 and 0, right after its settle_words + 1 skipped words, and
    decides with ties as "1". Against WindowStandIn every code ends at its T only then; settle_words
    0, 4 (the offset bench's) and 6 (the default)."""
    # decisions a slicer: trims 4 x 8 + 2 x 32 = 96, zero codes 5 x 8 + 2 x 32 = 104 (192 and 224
    # when every step counted four words)
    assert [step_words(b) for b in step_bits()] == [1, 1, 1, 1, 4, 4, 1, 1, 1, 1, 1, 4, 4]
    assert sum(8 * step_words(b) for b in step_bits()[:TRIM_BITS]) == 96
    assert sum(8 * step_words(b) for b in step_bits()[TRIM_BITS:]) == 104
    await reset(dut)
    targets = (37, 10, 100, 45)
    for settle in (0, 4, 6):
        await FallingEdge(dut.ck)
        dut.settle_words.value = settle
        si = WindowStandIn(dut, settle, targets)
        task = cocotb.start_soon(si.run())
        trace = await calibrate(dut)
        end = trace[-1]
        assert len(trace) == cal_cycles(settle) + 1, (settle, len(trace))
        assert (end["trim_e"], end["trim_o"], end["zero_e"], end["zero_o"]) == targets, (settle, end)
        task.cancel()


@cocotb.test()
async def calibration_noisy_within_bound(dut):
    """A noisy slicer against the 1-word steps: 2 mV rms of noise at a step of 2.3 mV (the link
    model's noise against the trim step at ss), 12 calibrations at offsets drawn over most of the
    range. A wrong early decision needs the balance within about the noise of the code under trial,
    and the later steps then end at that code or the one below: every code ends within 2 sigma plus
    one step of balance."""
    await reset(dut, settle=6)
    rng = random.Random(2024)
    lsb, noise = 2.3, 2.0
    bound = 2 * noise / lsb + 1
    worst = 0.0
    for n in range(12):
        offs = (rng.uniform(-60, 60), rng.uniform(-60, 60), rng.uniform(-120, 120), rng.uniform(-120, 120))
        si, sl = gaussian_standin(dut, offs, seed=300 + n, lsb=lsb, zlsb=lsb, noise=noise, latency=3)
        task = cocotb.start_soon(si.run())
        end = (await calibrate(dut))[-1]
        for name, s in zip(("trim_e", "trim_o", "zero_e", "zero_o"), sl):
            miss = abs(end[name] - s.balance())
            worst = max(worst, miss)
            assert miss <= bound, f"{name} = {end[name]}, balance {s.balance():.2f}, bound {bound:.2f} codes"
        assert end["rail_flag"] == 0, end
        task.cancel()
    dut._log.info(f"noisy slicer: worst {worst:.2f} codes from balance (bound {bound:.2f})")


@cocotb.test()
async def calibration_rail_flag(dut):
    """A slicer that always says 1 ends at code 0, one that always says 0 at the top code; either in
    any of the four codes sets rail_flag (held with done); in range it stays 0."""
    await reset(dut, settle=1)
    big = 1000.0
    cases = [((big, -20.0, 10.0, -10.0), (0, None, None, None)),      # data even at 0
             ((5.0, -big, 10.0, -10.0), (None, 63, None, None)),      # data odd at 63
             ((5.0, -5.0, big, 10.0), (None, None, 0, None)),         # error even at 0
             ((5.0, -5.0, 10.0, -big), (None, None, None, 127))]      # error odd at 127
    for n, (offs, want) in enumerate(cases):
        si, sl = gaussian_standin(dut, offs, seed=50 + n, latency=1)
        task = cocotb.start_soon(si.run())
        end = (await calibrate(dut))[-1]
        got = (end["trim_e"], end["trim_o"], end["zero_e"], end["zero_o"])
        for g, w, s in zip(got, want, sl):
            assert g == w if w is not None else abs(g - s.ideal()) <= 1, (n, got)
        assert end["rail_flag"] == 1, (n, end)
        task.cancel()
    si, sl = gaussian_standin(dut, (5.0, -5.0, 10.0, -10.0), seed=60, latency=1)
    task = cocotb.start_soon(si.run())
    end = (await calibrate(dut))[-1]
    assert end["rail_flag"] == 0, end
    task.cancel()


@cocotb.test()
async def calibration_restart(dut):
    """start during a calibration restarts it from the top (codes 32 / 64 at that edge) and finishes a
    whole calibration after it; start after done drops done at its edge and calibrates again."""
    await reset(dut, settle=2)
    si, _ = gaussian_standin(dut, (80.0, -80.0, 150.0, -150.0), seed=3, latency=2)
    task = cocotb.start_soon(si.run())
    await FallingEdge(dut.ck)
    dut.start.value = 1
    await FallingEdge(dut.ck)
    dut.start.value = 0
    for _ in range(step_ends(2)[2] + 2):       # into the 4th trim step: codes have moved
        await RisingEdge(dut.ck)
    await ReadOnly()
    assert state(dut)["trim_e"] != 32 and state(dut)["busy"] == 1
    task.cancel()
    si, sl = gaussian_standin(dut, (-30.0, 22.0, -60.0, 44.0), seed=4, latency=2)
    task = cocotb.start_soon(si.run())
    trace = await calibrate(dut)               # the restart
    s0 = trace[0]
    assert (s0["trim_e"], s0["trim_o"], s0["zero_e"], s0["zero_o"], s0["busy"]) == (32, 32, 64, 64, 1), s0
    assert len(trace) == cal_cycles(2) + 1
    check_within_one_step(trace[-1], sl)
    task.cancel()
    si, sl = gaussian_standin(dut, (12.0, 12.0, -12.0, -12.0), seed=5, latency=2)
    task = cocotb.start_soon(si.run())
    trace = await calibrate(dut)               # again, after done
    assert trace[0]["done"] == 0 and trace[0]["cal"] == 1
    check_within_one_step(trace[-1], sl)
    task.cancel()
