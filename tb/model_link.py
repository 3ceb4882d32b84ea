"""cocotb adapter between the logic top `comet_rx_logic` and the link model (comet/model.py).

Not a test: tests import it. Every ck250 cycle (4 ns, 8 bits) the adapter reads the codes the logic
applies at the rising edge (isgn, qsgn, w -> the interpolator code through the block interfaces'
table; trim_e, trim_o, thr_e, thr_o, cal), steps the model by one word with them, and drives the word's
data8 and err8 (gearbox order, bit 0 earliest) from the following falling edge, so the logic captures
them at the next rising edge: the bits sampled with the codes of one cycle arrive one ck250 cycle
later, as the deserialisers' load-and-capture hands them over in the lane.

    link = model.Link(model.LinkParams.load("tt"), ppm=200, seed=1)
    ml = await start(dut, link)             # clock, reset, feeder
    await apb_write(dut, addr, value)
    value = await apb_read(dut, addr)
"""
import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

CK250_NS = 4
QUADRANT = {(0, 0): 0, (1, 0): 1, (1, 1): 2, (0, 1): 3}


def code_of(isgn, qsgn, w):
    """Interpolator code from the decoded controls (docs/interfaces.md, pi): quadrant from the signs,
    k = 16 - nI in quadrants 0 and 2, k = nI in 1 and 3; w must be a thermometer from w0."""
    n_i = bin(w).count("1")
    if w != (1 << n_i) - 1:
        raise ValueError(f"w = {w:#06x} is not a thermometer from w0")
    q = QUADRANT[(isgn, qsgn)]
    k = 16 - n_i if q in (0, 2) else n_i
    return (16 * q + k) % 64


def _u(sig):
    """The unsigned value of a signal; X or Z is an error (the logic must drive every code)."""
    try:
        return int(sig.value)
    except ValueError:
        raise ValueError(f"{sig._name} is {sig.value}: not driven to 0/1") from None


class ModelLink:
    """The feeder: holds the model, counts the words and the decode mismatches."""

    def __init__(self, dut, link):
        self.dut = dut
        self.link = link
        self.words = 0
        self.errors = 0          # data bits that differ from the Tx bits they decided
        self.code_mismatch = 0   # words where pi_code (observation) differs from the decoded code
        self.codes = []          # (pi code, trim_e, trim_o, thr_e, thr_o, cal) a word
        self.running = True
        # handles looked up once: the feeder reads them every ck250 cycle
        self.pi = (dut.isgn, dut.qsgn, dut.w)
        self.pi_code = dut.pi_code if hasattr(dut, "pi_code") else None
        self.slicers = (dut.trim_e, dut.trim_o, dut.thr_e, dut.thr_o, dut.cal)

    def read_codes(self):
        isgn, qsgn, w = self.pi
        code = code_of(_u(isgn), _u(qsgn), _u(w))
        if self.pi_code is not None and _u(self.pi_code) != code:
            self.code_mismatch += 1
        return (code, *(_u(s) for s in self.slicers))

    async def feed(self):
        d = self.dut
        rstb, data8, err8 = d.rstb, d.data8, d.err8
        rising, falling, settled = RisingEdge(d.ck250), FallingEdge(d.ck250), ReadOnly()
        step, codes_seen = self.link.step, self.codes
        while self.running:
            await rising
            if not _u(rstb):
                await falling
                data8.value = 0
                err8.value = 0
                continue
            await settled
            codes = self.read_codes()
            await falling
            d8, e8, tx8 = step(*codes)
            data8.value = d8
            err8.value = e8
            self.words += 1
            if not codes[5]:
                self.errors += bin(d8 ^ tx8).count("1")
            codes_seen.append(codes)


async def start(dut, link, reset_cycles=8):
    """Inputs idle, ck250 running, reset held RESET_CYCLES then released; the feeder started."""
    dut.rstb.value = 0
    dut.data8.value = 0
    dut.err8.value = 0
    for s in ("psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, s).value = 0
    # The simulator toggles ck250 itself (cocotb's C clock): a Python clock woke the testbench at
    # every edge, and the feeder already wakes at both.
    Clock(dut.ck250, CK250_NS, unit="ns", impl="gpi").start()
    for _ in range(reset_cycles):
        await RisingEdge(dut.ck250)
    await FallingEdge(dut.ck250)
    dut.rstb.value = 1
    ml = ModelLink(dut, link)
    cocotb.start_soon(ml.feed())
    return ml


async def ck125_cycles(dut, n):
    for _ in range(n):
        await RisingEdge(dut.ck125)


async def _apb(dut, addr, write, data=0, timeout=64):
    """One APB transfer on ck125: setup phase, then access until pready (at most TIMEOUT cycles)."""
    await FallingEdge(dut.ck125)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = 1 if write else 0
    dut.paddr.value = addr & 0xF
    dut.pwdata.value = data & 0xFFFF if write else 0
    await FallingEdge(dut.ck125)
    dut.penable.value = 1
    for _ in range(timeout):
        await RisingEdge(dut.ck125)
        await ReadOnly()
        if _u(dut.pready):
            value = _u(dut.prdata) if not write else None
            await FallingEdge(dut.ck125)
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
            return value
    raise TimeoutError(f"APB {'write' if write else 'read'} at {addr:#x}: no pready in {timeout} cycles")


async def apb_write(dut, addr, value):
    await _apb(dut, addr, True, value)


async def apb_read(dut, addr):
    return await _apb(dut, addr, False)


async def wait_ready(dut, max_cycles):
    """Wait (by count, ck125 cycles) until `ready` or `fault` rises; return (cycles, ready, fault)."""
    for n in range(max_cycles):
        await RisingEdge(dut.ck125)
        await ReadOnly()
        if _u(dut.ready) or _u(dut.fault):
            return n, _u(dut.ready), _u(dut.fault)
    await Timer(1, unit="ns")
    return max_cycles, _u(dut.ready), _u(dut.fault)
