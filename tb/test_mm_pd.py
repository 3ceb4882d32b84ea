"""cocotb tests of mm_pd, the sign-sign Mueller-Muller phase detector voted over a word: hand-made
words of both signs, the word boundary (the previous word's last bits), random words against the
model below, and the direction on a pulse response sampled early and late."""
import random

import cocotb
from cocotb.triggers import Timer

from prbs7 import prbs7_bits

UP, DOWN, NONE = 0b01, 0b11, 0b00


def pd_model(data, err, d_prev, e_prev):
    """The detector's equation (rtl/README.md): z[n] = e[n] d[n-1] - e[n-1] d[n], each term counted
    only where its error sample is valid (data 1). Returns (ups, downs)."""
    d = [d_prev] + [(data >> i) & 1 for i in range(16)]
    e = [e_prev] + [(err >> i) & 1 for i in range(16)]
    s = lambda b: 1 if b else -1
    ups = downs = 0
    for n in range(1, 17):
        if d[n]:                                   # term A: +e[n] d[n-1]
            t = s(e[n]) * s(d[n - 1])
            ups, downs = ups + (t > 0), downs + (t < 0)
        if d[n - 1]:                               # term B: -e[n-1] d[n]
            t = -s(e[n - 1]) * s(d[n])
            ups, downs = ups + (t > 0), downs + (t < 0)
    return ups, downs


def vote_of(ups, downs):
    return UP if ups > downs else DOWN if downs > ups else NONE


async def pd(dut, data, err, d_prev=0, e_prev=0):
    dut.data16.value = data
    dut.err16.value = err
    dut.d_prev.value = d_prev
    dut.e_prev.value = e_prev
    await Timer(1, unit="ns")
    return int(dut.vote.value)


@cocotb.test()
async def pd_hand_made_words(dut):
    """0110 patterns: the second one of a pair above dLev and the first below means h(+1) > h(-1),
    sampling early: up. The mirror is down. No data-one bit, or all ones at one level: no vote."""
    # data 0110 (bit 0 earliest) repeated; first one = bit 1, second one = bit 2 of each nibble
    assert await pd(dut, 0x6666, 0x4444) == UP          # second one high, first low
    assert await pd(dut, 0x6666, 0x2222) == DOWN        # first one high, second low
    assert await pd(dut, 0x6666, 0x6666) == NONE        # both high: no information
    assert await pd(dut, 0x0000, 0xFFFF) == NONE        # no data-one bit: errors unused
    assert await pd(dut, 0x0000, 0x0000, 0, 0) == NONE
    # an isolated one 0 1 0 with its error sample: -e[n] (term A) + e[n] (term B): cancels
    assert await pd(dut, 0x0010, 0x0010) == NONE
    assert await pd(dut, 0x0010, 0x0000) == NONE


@cocotb.test()
async def pd_word_boundary(dut):
    """Pair 0 takes the previous word's bit 15. An all-ones word telescopes to e[15] - e[-1]."""
    assert await pd(dut, 0xFFFF, 0x8000, d_prev=1, e_prev=0) == UP      # +1 - (-1) = +2
    assert await pd(dut, 0xFFFF, 0x7FFF, d_prev=1, e_prev=1) == DOWN    # -1 - (+1) = -2
    assert await pd(dut, 0xFFFF, 0xFFFF, d_prev=1, e_prev=1) == NONE
    # the same word, the previous bits differing: e15 = 0, e0 = 1
    assert await pd(dut, 0xFFFF, 0x0001, d_prev=1, e_prev=0) == NONE    # -1 - (-1) = 0
    assert await pd(dut, 0xFFFF, 0x0001, d_prev=0, e_prev=0) == DOWN    # -e0 + (e15 - e0) = -3
    # a pair that lies only across the boundary: previous bit one, first bit of the word zero
    assert await pd(dut, 0x0000, 0x0000, d_prev=1, e_prev=1) == UP      # term B: -e[-1] d[0] = +1
    assert await pd(dut, 0x0000, 0x0000, d_prev=1, e_prev=0) == DOWN


@cocotb.test()
async def pd_random_words_against_model(dut):
    """2000 random words (seed 1) and previous bits: the vote is the model's."""
    rng = random.Random(1)
    counts = {UP: 0, DOWN: 0, NONE: 0}
    for _ in range(2000):
        data, err = rng.getrandbits(16), rng.getrandbits(16)
        dp, ep = rng.getrandbits(1), rng.getrandbits(1)
        want = vote_of(*pd_model(data, err, dp, ep))
        got = await pd(dut, data, err, dp, ep)
        assert got == want, (hex(data), hex(err), dp, ep, got, want)
        counts[want] += 1
    assert min(counts.values()) > 100, counts      # all three outcomes exercised


def words_from_pulse(h_pre, h0, h_post, dlev, n_words=200):
    """PRBS7 data through a three-tap pulse response y[n] = h(-1) a[n+1] + h0 a[n] + h(+1) a[n-1],
    a = +-1; data = y > 0, error = y > dlev. Words bit 0 earliest."""
    bits = prbs7_bits(16 * n_words + 2)
    a = [2 * b - 1 for b in bits]
    words = []
    for k in range(n_words):
        d = e = 0
        for i in range(16):
            n = 1 + 16 * k + i
            y = h_pre * a[n + 1] + h0 * a[n] + h_post * a[n - 1]
            d |= (y > 0) << i
            e |= (y > dlev) << i
        words.append((d, e))
    return words


@cocotb.test()
async def pd_direction_on_pulse_response(dut):
    """Sampling early (h(+1) > h(-1)) votes up, sampling late (h(-1) > h(+1)) votes down, and a
    centred sample (h(+1) = h(-1)) balances; dLev at the mean level of the ones, h0."""
    for (pre, post), want in (((0.10, 0.40), UP), ((0.40, 0.10), DOWN)):
        words = words_from_pulse(pre, 1.0, post, dlev=1.0)
        tally = {UP: 0, DOWN: 0, NONE: 0}
        prev = (0, 0)
        for d, e in words:
            tally[await pd(dut, d, e, prev[0] >> 15 & 1, prev[1] >> 15 & 1)] += 1
            prev = (d, e)
        other = DOWN if want == UP else UP
        assert tally[want] > 0.8 * len(words) and tally[other] == 0, (pre, post, tally)
    # centred: equal pre- and post-cursor; dLev a hair off the level so the samples split
    words = words_from_pulse(0.25, 1.0, 0.25, dlev=1.0 + 1e-6)
    tally = {UP: 0, DOWN: 0, NONE: 0}
    prev = (0, 0)
    for d, e in words:
        tally[await pd(dut, d, e, prev[0] >> 15 & 1, prev[1] >> 15 & 1)] += 1
        prev = (d, e)
    assert abs(tally[UP] - tally[DOWN]) <= 0.1 * len(words), tally
