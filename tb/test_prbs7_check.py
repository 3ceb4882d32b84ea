"""cocotb tests of prbs7_check: clean stream, single errors, all-zero start, late seed, loss of lock,
both bit orders, the `en` gaps, and a long mixed stream against the reference model."""
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from prbs7 import CheckerModel, pack, prbs7_bits

BITS_W = int(os.environ.get("PRBS7_BITS_W", "32"))
ERRS_W = int(os.environ.get("PRBS7_ERRS_W", "32"))


async def start(dut, order=0):
    Clock(dut.ck, 8, unit="ns").start()          # ck125
    await reset(dut, order)


async def reset(dut, order=0):
    await FallingEdge(dut.ck)
    dut.din.value = 0
    dut.en.value = 0
    dut.seed.value = 0
    dut.order.value = order
    dut.rstb.value = 0
    for _ in range(3):
        await RisingEdge(dut.ck)
    await FallingEdge(dut.ck)
    dut.rstb.value = 1


def outputs(dut):
    return {"locked": int(dut.locked.value), "lock_lost": int(dut.lock_lost.value),
            "hunting": int(dut.hunting.value), "bits": int(dut.bits.value),
            "errors": int(dut.errors.value)}


async def feed(dut, items):
    """items: (word, en, seed). Returns the outputs after each item was processed."""
    snaps = []
    for word, en, seed in list(items) + [(0, 0, 0)] * 2:
        await FallingEdge(dut.ck)
        dut.din.value = word
        dut.en.value = en
        dut.seed.value = seed
        await RisingEdge(dut.ck)
        await ReadOnly()
        snaps.append(outputs(dut))
    return snaps[1:]                      # the checker answers one edge after it registered a word


def stream(words, seed_at=0):
    return [(w, 1, int(i == seed_at)) for i, w in enumerate(words)]


def flip(words, positions, order=0):
    """Flip bits at stream positions (bit 0 of word 0 is position 0 in time)."""
    out = list(words)
    for p in positions:
        i, k = divmod(p, 16)
        out[i] ^= 1 << (15 - k if order else k)
    return out


@cocotb.test()
async def clean_stream(dut):
    """Seed on the first word, lock after 32 clean bits, count every bit, no errors."""
    await start(dut)
    words = pack(prbs7_bits(16 * 40, start=0x41), 16)
    snaps = await feed(dut, stream(words))
    assert snaps[0]["hunting"] == 1 and snaps[0]["locked"] == 0      # seeded from word 0
    assert snaps[1]["locked"] == 0                                   # 16 clean bits
    assert snaps[2]["locked"] == 1 and snaps[2]["bits"] == 32        # 32 clean bits
    for k in range(2, 40):
        assert snaps[k]["bits"] == 32 + 16 * (k - 2), k
        assert snaps[k]["errors"] == 0 and snaps[k]["locked"] == 1 and snaps[k]["lock_lost"] == 0


@cocotb.test()
async def single_errors_counted(dut):
    """Single flipped bits after lock are counted once each, exactly; lock holds."""
    await start(dut)
    words = pack(prbs7_bits(16 * 60, start=0x13), 16)
    pos = [48, 63, 64, 200, 333, 334, 510, 700, 959]     # after lock (bit 48 on); never 8 in 64
    snaps = await feed(dut, stream(flip(words, pos)))
    last = snaps[59]
    assert last["bits"] == 32 + 16 * 57
    assert last["locked"] == 1 and last["lock_lost"] == 0
    assert snaps[60]["errors"] == len(pos), snaps[60]    # `errors` is one word behind the flags
    running = [sum(1 for p in pos if p < 16 * (k + 1)) for k in range(60)]
    for k in range(4, 61):
        assert snaps[k]["errors"] == running[k - 1], (k, snaps[k])


@cocotb.test()
async def all_zero_start(dut):
    """Seed over zeros: no seed from zeros, no lock, nothing counted; locks once PRBS7 arrives."""
    await start(dut)
    zeros = [0] * 12
    words = pack(prbs7_bits(16 * 20, start=0x7F), 16)
    snaps = await feed(dut, stream(zeros + words, seed_at=0))
    for k in range(12):
        assert snaps[k] == {"locked": 0, "lock_lost": 0, "hunting": 1, "bits": 0, "errors": 0}, k
    assert snaps[13]["locked"] == 0
    assert snaps[14]["locked"] == 1 and snaps[14]["bits"] == 32 and snaps[14]["errors"] == 0
    assert snaps[31]["bits"] == 32 + 16 * 17 and snaps[31]["errors"] == 0


@cocotb.test()
async def late_seed(dut):
    """Junk first (an unsettled CDR): seed taken from a junk PRBS7-like word is dropped at the first
    error, the hunt goes on, and lock comes on the real stream with exact counts (review R8)."""
    await start(dut)
    rnd = random.Random(7)
    junk = [rnd.getrandbits(16) for _ in range(6)]
    fake = pack(prbs7_bits(16 * 3, start=0x2A), 16)        # a PRBS7 run at the wrong phase
    fake[1] ^= 0x0100                                        # and a slip after its first word
    words = pack(prbs7_bits(16 * 20, start=0x55), 16)
    items = [(w, 1, 0) for w in junk] + [(fake[0], 1, 1), (fake[1], 1, 0), (fake[2], 1, 0)] + \
            [(w, 1, 0) for w in words]
    snaps = await feed(dut, items)
    for k in range(6):
        assert snaps[k]["hunting"] == 0 and snaps[k]["bits"] == 0        # no seed before command
    assert snaps[6]["hunting"] == 1 and snaps[6]["locked"] == 0          # seeded on the fake
    for k in range(6, 11):
        assert snaps[k]["locked"] == 0, k
    # the real stream: seeded at item 9 (the fake's last word does not predict it), locked at 11
    lock_at = next(k for k in range(len(items)) if snaps[k]["locked"])
    assert lock_at == 11, lock_at
    last = snaps[len(items) - 1]
    assert last["errors"] == 0 and last["locked"] == 1 and last["lock_lost"] == 0
    assert last["bits"] == 32 + 16 * (len(items) - 1 - lock_at)


@cocotb.test()
async def loss_of_lock(dut):
    """7 errors in 64 bits hold lock; 8 lose it, an edge after the word of the 8th; lock_lost holds
    through relock until the next seed."""
    await start(dut)
    words = pack(prbs7_bits(16 * 40, start=0x0F), 16)
    seven = [100, 108, 116, 124, 132, 140, 150]                       # 7 in words 6..9 (64 bits)
    eight = [400, 407, 414, 421, 428, 435, 442, 449]                  # 8 within bits 400..449
    w = flip(words, seven + eight)
    items = stream(w) + [(words[3], 1, 1)] + stream(words[4:12], seed_at=-1)
    snaps = await feed(dut, items)
    assert snaps[10]["locked"] == 1 and snaps[10]["lock_lost"] == 0 and snaps[10]["errors"] == 7
    k_lost = next(k for k in range(40) if snaps[k]["lock_lost"])
    assert k_lost == 449 // 16 + 1, k_lost                   # an edge after the 8th error's word
    assert snaps[k_lost]["locked"] == 0
    assert snaps[k_lost + 1]["locked"] == 0                           # 16 clean bits
    assert snaps[k_lost + 2]["locked"] == 1 and snaps[k_lost + 2]["lock_lost"] == 1   # relocked
    assert snaps[39]["errors"] == 15 and snaps[39]["bits"] == 32 + 16 * 37
    assert snaps[39]["lock_lost"] == 1
    after = snaps[40]                                                  # seed command: cleared
    assert after["lock_lost"] == 0 and after["bits"] == 0 and after["errors"] == 0
    assert snaps[42]["locked"] == 1 and snaps[42]["bits"] == 32


@cocotb.test()
async def both_bit_orders(dut):
    """order = 1 (bit 15 earliest) checks the same stream packed the other way round; errors exact."""
    bits = prbs7_bits(16 * 30, start=0x66)
    pos = [70, 71, 300]
    Clock(dut.ck, 8, unit="ns").start()
    for order in (1, 0):
        await reset(dut, order=order)
        words = flip(pack(bits, 16, order=1), pos, order=1)
        snaps = await feed(dut, stream(words))
        last = snaps[29]
        if order == 1:
            assert last == {"locked": 1, "lock_lost": 0, "hunting": 0, "bits": 32 + 16 * 27,
                            "errors": 3}, last
        else:                          # the wrong order never seeds: reversed words fail the taps
            assert last["locked"] == 0 and last["bits"] == 0, last


@cocotb.test()
async def enable_gaps(dut):
    """Words with en = 0 are skipped: neither compared nor counted, the generator holds."""
    await start(dut)
    words = pack(prbs7_bits(16 * 30, start=0x21), 16)
    items = []
    for i, w in enumerate(words):
        items.append((w, 1, int(i == 0)))
        if i % 3 == 1:
            items.append((0xDEAD, 0, 0))
    snaps = await feed(dut, items)
    assert snaps[-1]["bits"] == 32 + 16 * 27 and snaps[-1]["errors"] == 0 and snaps[-1]["locked"]


@cocotb.test()
async def against_model(dut):
    """A long mixed stream (junk, zeros, bursts, slips, seeds, gaps, saturation) against the model."""
    await start(dut)
    rnd = random.Random(2026)
    model = CheckerModel(BITS_W, ERRS_W)
    items = []
    bits = prbs7_bits(16 * 3000, start=0x5C)
    pos = 0
    for seg in range(60):
        kind = rnd.choice(["clean", "clean", "noisy", "burst", "slip", "junk", "zeros", "seed"])
        n = rnd.randint(3, 40)
        for j in range(n):
            if kind == "junk":
                w = rnd.getrandbits(16)
            elif kind == "zeros":
                w = 0
            else:
                if kind == "slip" and j == 0:
                    pos += rnd.choice([1, 2, 15])
                w = pack(bits[pos:pos + 16], 16)[0]
                pos += 16
                if pos > len(bits) - 64:
                    pos = 0
                if kind == "noisy" and rnd.random() < 0.3:
                    w ^= 1 << rnd.randrange(16)
                if kind == "burst":
                    w ^= rnd.getrandbits(16) & rnd.getrandbits(16)
            seed = int(kind == "seed" and j == 0)
            en = 0 if rnd.random() < 0.1 else 1
            items.append((w, en, seed))
    snaps = await feed(dut, items)
    events = {"locks": 0, "losses": 0, "seeds": 0}
    errors_before = 0                     # `errors` is one word behind the flags (its own add)
    for k, (w, en, seed) in enumerate(items):
        was = (model.locked, model.lock_lost)
        errors_before = model.errors
        model.step(w, en, seed)
        events["locks"] += int(model.locked and not was[0])
        events["losses"] += int(model.lock_lost and not was[1])
        events["seeds"] += seed
        want = {"locked": int(model.locked), "lock_lost": int(model.lock_lost),
                "hunting": int(model.hunting), "bits": model.bits,
                "errors": 0 if seed else errors_before}
        assert snaps[k] == want, (k, items[k], snaps[k], want)
    dut._log.info("mixed stream: %d words, %s, final %s", len(items), events, snaps[len(items) - 1])
    assert min(events.values()) >= 3, events          # the stream exercised what it is for
