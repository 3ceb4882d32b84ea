"""cocotb tests of regs: reset values of all 16 registers, write and read back of every writable
field, read-only registers and unused bits, the command pulses, status fields and the count views,
and the fields reaching their outputs."""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

# address: (name, reset value, writable mask) -- the map of rtl/README.md
MAP = {
    0: ("CTRL", 0x0000, 0x007F),
    1: ("CTLE", 0x38CC, 0x7FFF),           # bit 15: st_trained, read-only
    2: ("PI", 0x0000, 0x3F3F),
    3: ("TRIM", 0x2020, 0x3F3F),
    4: ("THR", 0x4040, 0x7F7F),
    5: ("SETTLE", 0x8000, 0xFFFF),
    6: ("TO_CAL", 0x0010, 0xFFFF),
    7: ("TO_ACQ", 0x0400, 0xFFFF),
    8: ("TO_TRACK", 0x0200, 0xFFFF),
    9: ("LOOP", 0x6230, 0xF777),
    10: ("SEQ", 0x4300, 0xF77F),
}
READ_ONLY = (11, 12, 13, 14, 15)

STATUS_INPUTS = ("st_state", "st_ready", "st_fault", "st_fault_cause", "st_cdr_locked",
                 "st_prbs_locked", "st_prbs_lock_lost", "st_dlev_sat", "st_rail_flag",
                 "st_relocks", "st_pi_code", "st_vote", "st_dlev", "st_pi_settled", "st_bits",
                 "st_errors", "st_trained")


async def start(dut):
    dut.rstb.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    for name in STATUS_INPUTS:
        getattr(dut, name).value = 0
    Clock(dut.ck, 8, unit="ns").start()
    await RisingEdge(dut.ck)
    await FallingEdge(dut.ck)
    dut.rstb.value = 1


async def write(dut, addr, data):
    """APB write: setup phase, access phase (the write takes effect at its edge)."""
    dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
    dut.paddr.value, dut.pwdata.value = addr, data
    await RisingEdge(dut.ck)
    await FallingEdge(dut.ck)
    dut.penable.value = 1
    await RisingEdge(dut.ck)
    await ReadOnly()
    assert int(dut.pready.value) == 1
    await FallingEdge(dut.ck)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0


async def read(dut, addr):
    dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 0
    dut.paddr.value = addr
    await RisingEdge(dut.ck)
    await FallingEdge(dut.ck)
    dut.penable.value = 1
    await ReadOnly()
    assert int(dut.pready.value) == 1
    v = int(dut.prdata.value)
    await FallingEdge(dut.ck)
    dut.psel.value, dut.penable.value = 0, 0
    return v


@cocotb.test()
async def registers_reset_values(dut):
    """Every register reads its documented reset value; CTLE codes 12 and 12, the detector bias
    -8 (1/32 vote a transition) without override, SETTLE 2^20 cycles."""
    await start(dut)
    for addr, (name, reset, _) in MAP.items():
        assert await read(dut, addr) == reset, (name, hex(await read(dut, addr)))
    for addr in READ_ONLY:
        assert await read(dut, addr) == 0, addr           # status inputs all 0
    assert int(dut.ctle1_code.value) == 12 and int(dut.ctle2_code.value) == 12
    assert dut.pd_bias.value.to_signed() == -8 and int(dut.bias_ovr.value) == 0
    assert int(dut.settle_count.value) * 32 == 1 << 20
    dut.psel.value = 0
    await ReadOnly()
    assert int(dut.prdata.value) == 0                    # no select, no data


@cocotb.test()
async def registers_write_read(dut):
    """Random words (seed 3) to every writable register read back through the mask; the read-only
    registers ignore writes; a write without penable does nothing."""
    await start(dut)
    rng = random.Random(3)
    for _ in range(4):
        for addr, (name, _, mask) in MAP.items():
            v = rng.getrandbits(16)
            await write(dut, addr, v)
            assert await read(dut, addr) == v & mask, (name, hex(v))
    for addr in READ_ONLY:
        await write(dut, addr, 0xFFFF)
        assert await read(dut, addr) == 0, addr
    before = await read(dut, 5)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
    dut.paddr.value, dut.pwdata.value = 5, before ^ 0xFFFF
    await RisingEdge(dut.ck)
    await FallingEdge(dut.ck)
    dut.psel.value, dut.pwrite.value = 0, 0
    assert await read(dut, 5) == before


@cocotb.test()
async def registers_fields_reach_outputs(dut):
    """Each field of a write reaches its output: overrides (pi code, trims, thresholds, cal), CTLE
    codes, counts, loop gains, sequencer settings; recal and restart are one-cycle pulses."""
    await start(dut)
    await write(dut, 0, 0x007F)
    for name in ("ovr_pi_en", "ovr_trim_en", "ovr_thr_en", "ovr_cal_en", "ovr_cal", "prbs_order",
                 "prbs_mon"):
        assert int(getattr(dut, name).value) == 1, name
    await write(dut, 0, 0x0000)
    await write(dut, 1, 0x00A5)
    assert (int(dut.ctle1_code.value), int(dut.ctle2_code.value)) == (5, 10)
    assert dut.pd_bias.value.to_signed() == 0 and int(dut.bias_ovr.value) == 0
    await write(dut, 1, (1 << 14) | (0x2B << 8) | 0x3C)
    assert (int(dut.ctle1_code.value), int(dut.ctle2_code.value)) == (12, 3)
    assert dut.pd_bias.value.to_signed() == -21 and int(dut.bias_ovr.value) == 1
    await write(dut, 1, 0x1F << 8)
    assert dut.pd_bias.value.to_signed() == 31 and int(dut.bias_ovr.value) == 0
    await write(dut, 2, 0x2A15)
    assert (int(dut.ovr_pi_code.value), int(dut.code_init.value)) == (0x15, 0x2A)
    await write(dut, 3, 0x3F01)
    assert (int(dut.ovr_trim_e.value), int(dut.ovr_trim_o.value)) == (1, 63)
    await write(dut, 4, 0x7F02)
    assert (int(dut.ovr_thr_e.value), int(dut.ovr_thr_o.value)) == (2, 127)
    for addr, name in ((5, "settle_count"), (6, "to_cal"), (7, "to_acq"), (8, "to_track")):
        await write(dut, addr, 0x1234 + addr)
        assert int(getattr(dut, name).value) == 0x1234 + addr, name
    await write(dut, 9, 0xB567)
    assert (int(dut.kp_sel.value), int(dut.ki_sel.value), int(dut.dlev_step_sel.value),
            int(dut.settle_words.value)) == (7, 6, 5, 0xB)
    await write(dut, 10, 0x9512)
    assert (int(dut.dlev_init.value), int(dut.relock_max.value), int(dut.lock_hold.value)) == \
        (0x12, 5, 9)
    # command pulses: one cycle high after the write's edge, then low; CTRL's fields untouched
    for bit, name in ((8, "recal_req"), (9, "restart_req")):
        seen = []
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
        dut.paddr.value, dut.pwdata.value = 0, 1 << bit
        await RisingEdge(dut.ck)
        await FallingEdge(dut.ck)
        dut.penable.value = 1
        for _ in range(4):
            await RisingEdge(dut.ck)
            await ReadOnly()
            seen.append(int(getattr(dut, name).value))
            await FallingEdge(dut.ck)
            dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
        assert seen == [1, 0, 0, 0], (name, seen)
        assert await read(dut, 0) == 0


@cocotb.test()
async def registers_status_and_counts(dut):
    """STATUS and OBS fields at their documented bits; CTLE's bit 15 reads st_trained, and a write
    does not set it; BITS_HI/LO are the halves of the 32-bit count; ERRORS reads the error count
    saturated at 0xFFFF."""
    await start(dut)
    fields = {"st_state": (0, 3), "st_ready": (3, 1), "st_fault": (4, 1), "st_fault_cause": (5, 3),
              "st_cdr_locked": (8, 1), "st_prbs_locked": (9, 1), "st_prbs_lock_lost": (10, 1),
              "st_dlev_sat": (11, 1), "st_rail_flag": (12, 1), "st_relocks": (13, 3)}
    obs = {"st_pi_code": (0, 6), "st_vote": (6, 2), "st_dlev": (8, 7), "st_pi_settled": (15, 1)}
    for addr, group in ((11, fields), (12, obs)):
        for name, (lsb, width) in group.items():
            for v in (1, (1 << width) - 1):
                for n in group:
                    getattr(dut, n).value = 0
                getattr(dut, name).value = v
                assert await read(dut, addr) == v << lsb, (name, v)
    for trained in (1, 0):
        dut.st_trained.value = trained
        assert await read(dut, 1) == (trained << 15) | 0x38CC, trained
    await write(dut, 1, 0xFFFF)
    assert await read(dut, 1) == 0x7FFF
    dut.st_trained.value = 1
    assert await read(dut, 1) == 0xFFFF
    dut.st_trained.value = 0
    dut.st_bits.value = 0x89ABCDEF
    assert await read(dut, 13) == 0x89AB and await read(dut, 14) == 0xCDEF
    for errs, view in ((0, 0), (1234, 1234), (0xFFFF, 0xFFFF), (0x10000, 0xFFFF),
                       (0xFFFFFFFF, 0xFFFF)):
        dut.st_errors.value = errs
        assert await read(dut, 15) == view, hex(errs)
