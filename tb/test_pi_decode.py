"""cocotb tests of pi_decode: the 64 codes against the interpolator table, one unit per step, signs
only at zero weight, the wrap 63 -> 0, and the applied code slewed one step a cycle the shorter way
(32-code jumps, entering and leaving an override)."""
import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

# The table of the block interfaces ("pi"): quadrant -> isgn, qsgn, nI(k)
QUADRANTS = {0: (0, 0, lambda k: 16 - k), 1: (1, 0, lambda k: k),
             2: (1, 1, lambda k: 16 - k), 3: (0, 1, lambda k: k)}


def table(code):
    q, k = divmod(code, 16)
    isgn, qsgn, n_i = QUADRANTS[q]
    n_i = n_i(k)
    return {"isgn": isgn, "qsgn": qsgn, "w": (1 << n_i) - 1}    # thermometer from w0


def n_on_i(w):
    return bin(w).count("1")


def phase_deg(s):
    """Phase lag of the sum: I weight (-1)^isgn nI, Q (lagging 90 deg) weight (-1)^qsgn (16 - nI)."""
    n_i = n_on_i(s["w"])
    i = (-1) ** s["isgn"] * n_i
    q = (-1) ** s["qsgn"] * (16 - n_i)
    return math.degrees(math.atan2(q, i)) % 360.0


async def start(dut):
    dut.cdr_code.value = 0
    dut.ovr_en.value = 0
    dut.ovr_code.value = 0
    dut.rstb.value = 0
    Clock(dut.ck, 8, unit="ns").start()
    for _ in range(2):
        await RisingEdge(dut.ck)
    await FallingEdge(dut.ck)
    dut.rstb.value = 1


async def step(dut, cdr=None, ovr_en=None, ovr=None):
    """Set inputs (unchanged if None), one ck125 edge, return the registered outputs."""
    if cdr is not None:
        dut.cdr_code.value = cdr
    if ovr_en is not None:
        dut.ovr_en.value = ovr_en
    if ovr is not None:
        dut.ovr_code.value = ovr
    await RisingEdge(dut.ck)
    await ReadOnly()
    s = {"code": int(dut.code.value), "settled": int(dut.settled.value),
         "isgn": int(dut.isgn.value), "qsgn": int(dut.qsgn.value), "w": int(dut.w.value)}
    await FallingEdge(dut.ck)
    return s


def check_step(a, b):
    """Between successive outputs: code moves by at most one, one unit per step, signs at zero
    weight only, outputs always the table's."""
    for s in (a, b):
        want = table(s["code"])
        assert {k: s[k] for k in want} == want, s
    d = (b["code"] - a["code"]) % 64
    assert d in (0, 1, 63), (a, b)
    moved = bin(a["w"] ^ b["w"]).count("1")
    assert moved == (0 if d == 0 else 1), (a, b)
    if a["isgn"] != b["isgn"]:
        assert n_on_i(a["w"]) == 0 or n_on_i(b["w"]) == 0, (a, b)
    if a["qsgn"] != b["qsgn"]:
        assert n_on_i(a["w"]) == 16 or n_on_i(b["w"]) == 16, (a, b)


async def go_to(dut, code):
    s = await step(dut, cdr=code, ovr_en=0)
    for _ in range(40):
        if s["code"] == code and s["settled"]:
            return s
        s = await step(dut)
    raise AssertionError(f"applied code did not reach {code}: {s}")


@cocotb.test()
async def all_codes_against_table(dut):
    """Walk the target up through all 64 codes and round the wrap: every code as in the table, the
    phase rising 360 degrees in 64 monotonic steps (within 1 to 10 degrees each)."""
    await start(dut)
    seen = {}
    prev = await step(dut)
    assert prev["code"] == 0 and {k: prev[k] for k in ("isgn", "qsgn", "w")} == table(0)
    for i in range(1, 66):
        s = await step(dut, cdr=i % 64)
        assert s["code"] == i % 64, (i, s)
        check_step(prev, s)
        seen[s["code"]] = s
        prev = s
    assert sorted(seen) == list(range(64))
    total = 0.0
    for c in range(64):
        d = (phase_deg(seen[(c + 1) % 64]) - phase_deg(seen[c])) % 360.0
        assert 1.0 < d < 10.0, (c, d)
        total += d
    assert abs(total - 360.0) < 1e-6, total


@cocotb.test()
async def one_unit_per_step(dut):
    """Twice round upwards and twice round downwards, one step a cycle: exactly one w bit changes a
    step, 63 -> 0 and 0 -> 63 included, and a sign flips only where its pair's weight is zero."""
    await start(dut)
    prev = await step(dut)
    for i in range(1, 129):
        s = await step(dut, cdr=i % 64)
        check_step(prev, s)
        assert (s["code"] - prev["code"]) % 64 == 1
        prev = s
    for i in range(1, 129):
        s = await step(dut, cdr=(-i) % 64)
        check_step(prev, s)
        assert (prev["code"] - s["code"]) % 64 == 1
        prev = s


@cocotb.test()
async def wrap_63_to_0(dut):
    """63 -> 0 is one step up (not 63 down), and 0 -> 63 one step down."""
    await start(dut)
    a = await go_to(dut, 63)
    b = await step(dut, cdr=0)
    assert b["code"] == 0 and b["settled"] == 1
    check_step(a, b)
    c = await step(dut, cdr=63)
    assert c["code"] == 63 and c["settled"] == 1
    check_step(b, c)


@cocotb.test()
async def jump_32_slewed(dut):
    """A target 32 codes away moves one step a cycle, up (the tie); 33 up goes 31 down instead;
    31 up goes up. No isgn or qsgn flip with weight on its pair."""
    await start(dut)
    for c0 in (0, 7, 16, 40, 63):
        prev = await go_to(dut, c0)
        for jump, direction, n in ((32, 1, 32), (33, -1, 31), (31, 1, 31)):
            start_code = prev["code"]
            target = (start_code + jump) % 64
            for i in range(1, n + 1):
                s = await step(dut, cdr=target)
                check_step(prev, s)
                assert s["code"] == (start_code + direction * i) % 64, (c0, jump, i, s)
                assert s["settled"] == int(i == n), (c0, jump, i, s)
                prev = s
            s = await step(dut)
            assert s["code"] == target and s["settled"] == 1
            prev = s


@cocotb.test()
async def override_enter_leave(dut):
    """Entering an override 35 codes up (29 down) and leaving it: slewed both ways, the short way."""
    await start(dut)
    prev = await go_to(dut, 5)
    path = []
    for i in range(29):
        s = await step(dut, ovr_en=1, ovr=40)
        check_step(prev, s)
        path.append(s["code"])
        prev = s
    assert path == [(5 - i) % 64 for i in range(1, 30)], path
    assert prev["code"] == 40 and prev["settled"] == 1
    s = await step(dut, cdr=9)                 # the CDR's code is ignored under override
    assert s["code"] == 40
    prev = s
    path = []
    for i in range(33):
        s = await step(dut, ovr_en=0)          # back to the CDR: 40 -> 9 is 33 up, 31 down
        check_step(prev, s)
        path.append(s["code"])
        prev = s
    assert path[:31] == [40 - i for i in range(1, 32)] and path[31:] == [9, 9], path
