"""cocotb smoke tests of comet_rx_logic, the logic's top: reset, ck125 from the gearbox, register
access on ck125, codes at their defaults, overrides reaching the analog codes (the interpolator's
code slewed), and a bring-up against a crude slicer model: a short SETTLE by register, calibration
by the real offset_cal, ACQUIRE on a dead channel timing out to FAULT with its cause."""
import os
import re

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer, ValueChange

SETTLE, CAL, ACQUIRE, FAULT = 1, 2, 3, 6
A_CTRL, A_CTLE, A_PI, A_TRIM, A_THR, A_SETTLE, A_TO_ACQ, A_STATUS, A_OBS = 0, 1, 2, 3, 4, 5, 7, 11, 12


async def start(dut):
    dut.rstb.value = 0
    dut.data8.value = 0
    dut.err8.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    Clock(dut.ck250, 4, unit="ns").start()
    for _ in range(3):
        await RisingEdge(dut.ck250)
    assert int(dut.ck125.value) == 0                      # held low in reset
    await FallingEdge(dut.ck250)
    dut.rstb.value = 1
    for _ in range(4):                                    # release through both synchronisers
        await RisingEdge(dut.ck125)
    await FallingEdge(dut.ck125)


async def write(dut, addr, data):
    dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
    dut.paddr.value, dut.pwdata.value = addr, data
    await RisingEdge(dut.ck125)
    await FallingEdge(dut.ck125)
    dut.penable.value = 1
    await RisingEdge(dut.ck125)
    await FallingEdge(dut.ck125)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0


async def read(dut, addr):
    dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 0
    dut.paddr.value = addr
    await RisingEdge(dut.ck125)
    await FallingEdge(dut.ck125)
    dut.penable.value = 1
    await ReadOnly()
    assert int(dut.pready.value) == 1
    v = int(dut.prdata.value)
    await FallingEdge(dut.ck125)
    dut.psel.value, dut.penable.value = 0, 0
    return v


def output_ports():
    """Every output of comet_rx_logic, read from its module header."""
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl",
                        "comet_rx_logic.sv")
    text = open(path).read()
    header = text[text.index("module comet_rx_logic"):]
    header = header[:header.index(");")]
    names = re.findall(r"^\s*output\s+(?:wire|logic|reg)?\s*(?:\[[^\]]*\]\s*)?(\w+)", header, re.M)
    assert names, f"no output port found in {path}"
    return names


@cocotb.test()
async def top_reset_defaults_and_registers(dut):
    """Every output port is known (no X or Z bit) at every ck250 edge, rising and falling, from the
    assertion of reset with ck250 running until 100 ck125 cycles after its release, and ck125 is
    low in reset. After reset: ck125 runs at ck250 / 2, the register port reads and writes on it,
    the codes are at their defaults (CTLE 12 and 12, trims 32, thresholds 64, interpolator code 0,
    cal 0), and the sequencer counts SETTLE."""
    ports = output_ports()
    dut.data8.value = 0
    dut.err8.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    dut.rstb.value = 1
    Clock(dut.ck250, 4, unit="ns").start()

    # power-up state, not checked
    for _ in range(2):
        await RisingEdge(dut.ck250)
    await FallingEdge(dut.ck250)
    dut.rstb.value = 0

    # every edge from the assertion of reset
    release_edge = 8
    edge = rises = 0
    last_ck125 = 0
    while rises < 100:
        await ReadOnly()
        rising = str(dut.ck250.value) == "1"
        phase = "in reset" if edge < release_edge else "after release"
        values = {n: str(getattr(dut, n).value) for n in ports}
        unknown = [f"{n} = {v}" for n, v in values.items() if not set(v) <= {"0", "1"}]
        assert not unknown, (f"unknown output at ck250 edge {edge} after the assertion of reset "
                             f"({'rising' if rising else 'falling'}, {phase}): "
                             + ", ".join(unknown))
        ck125 = int(dut.ck125.value)
        if edge < release_edge:
            assert ck125 == 0, f"ck125 high at ck250 edge {edge}, in reset"
        elif ck125 and not last_ck125:
            rises += 1
        last_ck125 = ck125
        assert edge < 600, f"{rises} ck125 cycles in {edge - release_edge} edges after release"
        await ValueChange(dut.ck250)
        edge += 1
        if edge == release_edge:
            dut.rstb.value = 1

    # ck125 period
    await RisingEdge(dut.ck125)
    t0 = cocotb.utils.get_sim_time(unit="ns")
    for _ in range(10):
        await RisingEdge(dut.ck125)
    assert cocotb.utils.get_sim_time(unit="ns") - t0 == 80

    # defaults
    await FallingEdge(dut.ck125)
    got = {n: int(getattr(dut, n).value) for n in ("ctle1_code", "ctle2_code", "trim_e", "trim_o",
                                                   "thr_e", "thr_o", "pi_code", "cal", "isgn",
                                                   "qsgn", "w", "ready", "fault", "state",
                                                   "fault_cause")}
    assert got == {"ctle1_code": 12, "ctle2_code": 12, "trim_e": 32, "trim_o": 32, "thr_e": 64,
                   "thr_o": 64, "pi_code": 0, "cal": 0, "isgn": 0, "qsgn": 0, "w": 0xFFFF,
                   "ready": 0, "fault": 0, "state": SETTLE, "fault_cause": 0}, got

    # register port
    assert await read(dut, A_CTLE) == 0x38CC              # CTLE 12/12, bias -8/32, untrained
    assert await read(dut, A_SETTLE) == 0x8000
    assert await read(dut, A_STATUS) & 0x7 == SETTLE
    await write(dut, A_CTLE, 0x383C)
    assert await read(dut, A_CTLE) == 0x383C
    assert int(dut.ctle1_code.value) == 0xC and int(dut.ctle2_code.value) == 0x3


@cocotb.test()
async def top_overrides_reach_codes(dut):
    """Overrides: the interpolator code slews to the register's code one step a cycle (second review,
    case 2), trims, thresholds and cal take the registers' values, and all return when released."""
    await start(dut)
    await write(dut, A_PI, 40)
    await write(dut, A_TRIM, (7 << 8) | 50)
    await write(dut, A_THR, (100 << 8) | 3)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
    dut.paddr.value, dut.pwdata.value = A_CTRL, 0x1F       # all overrides, cal = 1
    await RisingEdge(dut.ck125)
    await FallingEdge(dut.ck125)
    dut.penable.value = 1
    codes = []
    for _ in range(40):
        await RisingEdge(dut.ck125)
        await ReadOnly()
        codes.append(int(dut.pi_code.value))
        await FallingEdge(dut.ck125)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
    # 0 -> 40: 24 steps down the shorter way (0, 63, ..., 40), one a cycle
    steps = [(b - a) % 64 for a, b in zip(codes, codes[1:])]
    assert all(s in (0, 63) for s in steps), codes
    assert codes[-1] == 40 and codes.count(40) >= 40 - 24 - 2, codes
    got = [int(getattr(dut, n).value) for n in ("trim_e", "trim_o", "thr_e", "thr_o", "cal")]
    assert got == [50, 7, 3, 100, 1], got
    await write(dut, A_CTRL, 0)
    await Timer(1, unit="ns")
    got = [int(getattr(dut, n).value) for n in ("trim_e", "trim_o", "thr_e", "thr_o", "cal")]
    assert got == [32, 32, 64, 64, 0], got


async def slicers(dut, trip):
    """Crude slicers, only for the smoke test: with cal = 1 each slicer says 1 when its code is at
    least its trip code (even data, odd data, even error, odd error); with cal = 0 a dead channel
    (all 0). Words at ck250, bit 0 earliest, even bits from the even slicers."""
    while True:
        await FallingEdge(dut.ck250)
        if int(dut.cal.value):
            de = int(int(dut.trim_e.value) >= trip[0])
            do = int(int(dut.trim_o.value) >= trip[1])
            ee = int(int(dut.thr_e.value) >= trip[2])
            eo = int(int(dut.thr_o.value) >= trip[3])
            dut.data8.value = sum((de if i % 2 == 0 else do) << i for i in range(8))
            dut.err8.value = sum((ee if i % 2 == 0 else eo) << i for i in range(8))
        else:
            dut.data8.value = 0
            dut.err8.value = 0


@cocotb.test()
async def top_bringup_cal_then_no_lock(dut):
    """SETTLE shortened by register (32 cycles); offset_cal trims both data slicers and finds both
    zero codes against the crude slicers (the largest code that still says 0); ACQUIRE starts from
    the zero codes; a dead channel gives no lock and the ACQUIRE time-out (64 cycles) ends in FAULT
    with cause 3, read back through STATUS."""
    await start(dut)
    trip = (37, 25, 70, 58)
    cocotb.start_soon(slicers(dut, trip))
    await write(dut, A_TO_ACQ, 1)
    await write(dut, A_SETTLE, 1)
    states = []
    for _ in range(2000):
        await RisingEdge(dut.ck125)
        await ReadOnly()
        s = int(dut.state.value)
        if not states or states[-1][0] != s:
            states.append((s, int(dut.trim_e.value), int(dut.trim_o.value), int(dut.thr_e.value),
                           int(dut.thr_o.value)))
        if s == FAULT:
            break
    assert [s[0] for s in states] == [SETTLE, CAL, ACQUIRE, FAULT], states
    acq = states[2]
    assert acq[1:] == (trip[0] - 1, trip[1] - 1, trip[2] - 1, trip[3] - 1), states
    assert int(dut.fault_cause.value) == 3
    await FallingEdge(dut.ck125)
    status = await read(dut, A_STATUS)
    assert status & 0x7 == FAULT and (status >> 4) & 1 == 1 and (status >> 5) & 7 == 3, hex(status)


class ToyLane:
    """A toy lane for the smoke test, not the project's link model: PRBS7 at 150 mV through a
    triangular pulse (h(+-1) = 0.17 h0 at the centre), 2 mV rms noise (seed 5), slicer offsets;
    data trim 1 mV a code, error threshold 4 mV a code (a higher code says 1 more often, as the
    DACs). Slicer slot j samples at j UI + (code - centre) / 32 UI, with the code unwrapped (its
    steps followed round the circle), so a turn of 64 codes slips two bits, as on the lane; the
    data's phase `centre` may move (a frequency offset)."""

    def __init__(self, centre=45.0, h0=0.150, seed=5, offsets=(0.005, -0.003, 0.010, -0.006)):
        import random
        from prbs7 import prbs7_bits
        self.bits = prbs7_bits(127 * 8)
        self.centre, self.h0, self.rng, self.off = centre, h0, random.Random(seed), offsets
        self.j = 64                       # slot of the word's bit 0
        self.code = 0                     # applied code after reset
        self.unwrapped = 0

    def pulse(self, t):
        return self.h0 * max(0.0, 1.0 - abs(t) / 1.2)

    def word(self, code, trims, thrs, cal):
        self.unwrapped += ((code - self.code + 32) % 64) - 32
        self.code = code
        d = e = 0
        for i in range(8):
            t = self.j + i + (self.unwrapped - self.centre) / 32.0      # sampling time, UI
            if cal:
                y = 0.0
            else:
                m0 = int(t // 1)
                y = sum((2 * self.bits[m % len(self.bits)] - 1) * self.pulse(t - m)
                        for m in range(m0 - 2, m0 + 3))
                y += self.rng.gauss(0.0, 0.002)
            s = i % 2
            d |= (y + self.off[s] + (trims[s] - 32) * 0.001 > 0) << i
            e |= (y + self.off[2 + s] + (thrs[s] - 64) * 0.004 > 0) << i
        self.j += 8
        return d, e


async def toy_drive(dut, lane):
    while True:
        await FallingEdge(dut.ck250)
        d, e = lane.word(int(dut.pi_code.value), (int(dut.trim_e.value), int(dut.trim_o.value)),
                         (int(dut.thr_e.value), int(dut.thr_o.value)), int(dut.cal.value))
        dut.data8.value, dut.err8.value = d, e


@cocotb.test()
async def top_bringup_to_ready_toy_lane(dut):
    """The whole bring-up on the toy lane with the register defaults but a short SETTLE: READY,
    with the interpolator code within 3 codes of the toy pulse's centre (where h(+1) = h(-1)),
    modulo one UI; dLev near h0 (150 mV, 37 codes); no PRBS errors; the detector's bias trained at
    the CTLE pair (CTLE's bit 15). About 4000 ck125 cycles, most of them the training in TRACK."""
    await start(dut)
    lane = ToyLane()
    cocotb.start_soon(toy_drive(dut, lane))
    await write(dut, A_SETTLE, 1)
    seen = []
    for k in range(40000):
        await RisingEdge(dut.ck125)
        await ReadOnly()
        s = int(dut.state.value)
        if not seen or seen[-1] != s:
            seen.append(s)
            dut._log.info("state %d at cycle %d", s, k)
        if s == 5 or s == FAULT:
            break
    await FallingEdge(dut.ck125)
    obs = await read(dut, A_OBS)
    dlev = (obs >> 8) & 0x7F
    ctle = await read(dut, A_CTLE)
    dut._log.info("states %s, pi code %d, dlev %d, trims %d %d, thr %d %d, cause %d, CTLE 0x%04X, "
                  "loop bias %d", seen, int(dut.pi_code.value), dlev, int(dut.trim_e.value),
                  int(dut.trim_o.value), int(dut.thr_e.value), int(dut.thr_o.value),
                  int(dut.fault_cause.value), ctle, dut.loop_bias.value.to_signed())
    assert seen == [SETTLE, CAL, ACQUIRE, 4, 5], seen
    # 64 codes span 2 UI: the centre, or the centre one UI away (the same phase of the next bit)
    assert abs(((int(dut.pi_code.value) - lane.centre + 16) % 32) - 16) <= 3
    assert abs(dlev * 0.004 - lane.h0) < 0.02, dlev
    assert await read(dut, 15) == 0
    assert ctle == 0xB8CC, hex(ctle)                      # trained, register bias untouched
