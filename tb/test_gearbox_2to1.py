"""cocotb tests of gearbox_2to1 (with clkdiv2): word order, bit 0 earliest, the ck125 timing."""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from prbs7 import pack, prbs7_bits, unpack


async def reset(dut, cycles=3):
    await FallingEdge(dut.ck250)
    dut.rstb.value = 0
    dut.data8.value = 0
    dut.err8.value = 0
    for _ in range(cycles):
        await RisingEdge(dut.ck250)
        await ReadOnly()
        assert int(dut.ck125.value) == 0 and int(dut.data16.value) == 0
    await FallingEdge(dut.ck250)


async def run(dut, data, err, tail=4):
    """Release reset, present word i for the i-th ck250 rising edge; state after each edge."""
    dut.rstb.value = 1
    recs = []
    for i in range(len(data) + tail):
        dut.data8.value = data[i] if i < len(data) else 0
        dut.err8.value = err[i] if i < len(err) else 0
        await RisingEdge(dut.ck250)
        await ReadOnly()
        recs.append((int(dut.ck125.value), int(dut.data16.value), int(dut.err16.value)))
        await FallingEdge(dut.ck250)
    return recs


def captured(recs):
    """The 16-bit words the ck125 domain takes: at each ck125 rising edge (even ck250 edges 2, 4,
    ...) the value before that edge."""
    return [recs[e - 1][1:] for e in range(2, len(recs), 2)]


@cocotb.test()
async def word_order_bit0_earliest(dut):
    """A known bit stream in 8-bit words, bit 0 earliest, comes out as the same stream in 16-bit
    words, bit 0 earliest; the first word after reset is the low byte of the first pair."""
    Clock(dut.ck250, 4, unit="ns").start()
    await reset(dut)
    bits = prbs7_bits(8 * 64, start=0x19)
    data = pack(bits, 8)
    err = [(37 * i + 5) & 0xFF for i in range(64)]
    recs = await run(dut, data, err)
    words = captured(recs)[:32]
    assert unpack([d for d, _ in words], 16) == bits
    for m, (d, e) in enumerate(words):
        assert d == data[2 * m] | (data[2 * m + 1] << 8), m
        assert e == err[2 * m] | (err[2 * m + 1] << 8), m


@cocotb.test()
async def ck125_timing(dut):
    """ck125 = ck250 / 2, rising at the first ck250 edge after reset; data16 and err16 change only
    at ck250 edges where ck125 falls (a ck250 period of setup and of hold for the ck125 domain)."""
    Clock(dut.ck250, 4, unit="ns").start()
    await reset(dut)
    rnd = random.Random(11)
    data = [rnd.getrandbits(8) for _ in range(50)]
    err = [rnd.getrandbits(8) for _ in range(50)]
    recs = await run(dut, data, err)
    for i, (ck, _, _) in enumerate(recs):
        assert ck == (1 if i % 2 == 0 else 0), i
    changes = [i for i in range(1, len(recs)) if recs[i][1:] != recs[i - 1][1:]]
    assert changes and all(i % 2 == 1 for i in changes), changes
    for m, (d, e) in enumerate(captured(recs)[:25]):
        assert (d, e) == (data[2 * m] | data[2 * m + 1] << 8, err[2 * m] | err[2 * m + 1] << 8)


@cocotb.test()
async def reset_restarts_pairing(dut):
    """A reset mid-stream: the first word after its release is again the low byte of a pair."""
    Clock(dut.ck250, 4, unit="ns").start()
    await reset(dut)
    await run(dut, [0x11, 0x22, 0x33], [0, 0, 0], tail=0)     # odd count: a pair left half built
    await reset(dut, cycles=2)
    data = [0xA0 + i for i in range(8)]
    recs = await run(dut, data, [0x0F] * 8)
    assert [d for d, _ in captured(recs)[:4]] == [0xA1A0, 0xA3A2, 0xA5A4, 0xA7A6]
