"""cocotb tests of bringup_seq against a small world of the blocks it sequences (offset_cal,
cdr_mm, centre_train, prbs7_check answering its pulses): SETTLE counts the register's count (design
review R5), each step's time-out reaches FAULT with its cause, ACQUIRE ends on an open eye check and
TRACK waits for the centre's training, loss of lock returns to ACQUIRE relock_max times and then
faults (a relock after READY goes straight back to READY unless the PRBS monitor is on), a recal
request goes back to CAL, a restart to RESET."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Edge, FallingEdge, ReadOnly, RisingEdge

RESET, SETTLE, CAL, ACQUIRE, TRACK, READY, FAULT = range(7)
CAUSE_NONE, CAUSE_CAL_TIMEOUT, CAUSE_RAIL, CAUSE_NO_CDR_LOCK, CAUSE_NO_PRBS_LOCK, \
    CAUSE_DLEV_SAT, CAUSE_LOCK_LOST = range(7)


class World:
    """The blocks' answers, one ck125 cycle at a time (set at the falling edge, seen at the next
    rising edge). Each is a count of cycles after the pulse that starts it, None for never.
    centre_train: eye_done (a pulse) eye_cycles after each eye_check, with eye_ok from eye_open (a
    flag, or a function of the check's number from 0); centred from centre_cycles after each entry
    to TRACK, while TRACK lasts. The training's end reseeds prbs7_check, as the top wires it."""

    def __init__(self, dut, cal_cycles=130, rail=False, cdr_lock_cycles=300, prbs_lock_cycles=10,
                 eye_cycles=45, eye_open=True, centre_cycles=200):
        self.dut = dut
        self.cal_cycles, self.rail = cal_cycles, rail
        self.cdr_lock_cycles, self.prbs_lock_cycles = cdr_lock_cycles, prbs_lock_cycles
        self.eye_cycles, self.eye_open, self.centre_cycles = eye_cycles, eye_open, centre_cycles
        self.eye_answers = []             # (cycle, eye_ok) of each answer
        self.dlev_sat = False
        self.lose_lock = False            # prbs lock_lost (held until the next seed)
        self.cdr_drop = False             # cdr_mm's locked low
        self.cdr_lose = False             # cdr_mm's lost (held until the next clear)
        self.lost = 0
        self.cycle = 0
        self.pulses = []                  # (cycle, name)
        self.states = []                  # state after each rising edge
        self.t_cal = self.t_cdr = self.t_prbs = self.t_eye = self.t_track = None
        self.active = True

    async def run(self):
        dut = self.dut
        done = locked = p_locked = cdr_lost = 0
        while self.active:
            await RisingEdge(dut.ck)
            await ReadOnly()
            self.cycle += 1
            st = int(dut.state.value)
            if st == TRACK and (not self.states or self.states[-1] != TRACK):
                self.t_track = self.cycle
            self.states.append(st)
            for name in ("cal_start", "cdr_clear", "eye_check", "prbs_seed"):
                if int(getattr(dut, name).value):
                    self.pulses.append((self.cycle, name, st))
            if int(dut.cal_start.value):
                self.t_cal, done = self.cycle, 0
            if int(dut.cdr_clear.value):
                self.t_cdr, locked, cdr_lost, self.cdr_lose = self.cycle, 0, 0, False
            if int(dut.prbs_seed.value):
                self.t_prbs, p_locked, self.lost = self.cycle, 0, 0
            if self.t_cal is not None and self.cal_cycles is not None and \
                    self.cycle - self.t_cal == self.cal_cycles:
                done = 1                  # a level until the next start, as offset_cal's
            if self.t_cdr is not None and self.cdr_lock_cycles is not None and \
                    int(dut.cdr_en.value) and self.cycle - self.t_cdr >= self.cdr_lock_cycles:
                locked = 1
            if int(dut.eye_check.value):
                self.t_eye = self.cycle
            eye_done = eye_ok = 0
            if self.t_eye is not None and self.cycle - self.t_eye == self.eye_cycles:
                eye_done = 1
                open_ = self.eye_open
                eye_ok = int(open_(len(self.eye_answers)) if callable(open_) else open_)
                self.eye_answers.append((self.cycle, eye_ok))
            centred = 0
            if st == TRACK and self.centre_cycles is not None and \
                    self.cycle - self.t_track >= self.centre_cycles:
                centred = 1
                if self.cycle - self.t_track == self.centre_cycles:
                    self.t_prbs, p_locked, self.lost = self.cycle, 0, 0
            if self.t_prbs is not None and self.prbs_lock_cycles is not None and \
                    self.cycle - self.t_prbs >= self.prbs_lock_cycles:
                p_locked = 1
            if self.cdr_drop:
                locked = 0
            if self.lose_lock and p_locked:
                self.lost, p_locked, self.lose_lock = 1, 0, False
            if self.cdr_lose:
                cdr_lost, locked = 1, 0
            await FallingEdge(dut.ck)
            dut.cal_done.value = done
            dut.cal_rail.value = done and self.rail
            dut.cdr_locked.value = locked
            dut.dlev_sat.value = int(self.dlev_sat)
            dut.prbs_locked.value = p_locked
            dut.prbs_lock_lost.value = self.lost
            dut.cdr_lost.value = cdr_lost
            dut.eye_done.value = eye_done
            dut.eye_ok.value = eye_ok
            dut.centred.value = centred


async def start(dut, world, settle=4, to_cal=16, to_acq=64, to_track=16, relock_max=3, lock_hold=4):
    dut.rstb.value = 0
    for name, v in (("restart", 0), ("recal", 0), ("settle_count", settle), ("to_cal", to_cal),
                    ("to_acq", to_acq), ("to_track", to_track), ("relock_max", relock_max),
                    ("lock_hold", lock_hold), ("cal_done", 0), ("cal_rail", 0), ("cdr_locked", 0),
                    ("dlev_sat", 0), ("prbs_locked", 0), ("prbs_lock_lost", 0), ("cdr_lost", 0),
                    ("prbs_mon", 0), ("centred", 0), ("eye_done", 0), ("eye_ok", 0)):
        getattr(dut, name).value = v
    Clock(dut.ck, 8, unit="ns").start()
    await RisingEdge(dut.ck)
    await FallingEdge(dut.ck)
    dut.rstb.value = 1
    cocotb.start_soon(world.run())


async def until(dut, world, cond, limit):
    for _ in range(limit):
        await FallingEdge(dut.ck)
        if cond():
            return
    raise AssertionError(f"condition not met in {limit} cycles; state {int(dut.state.value)}")


def spans(states):
    """[(state, first cycle, cycles)] of the state trace (cycle numbers from 1)."""
    out = []
    for k, s in enumerate(states, 1):
        if out and out[-1][0] == s:
            out[-1][2] += 1
        else:
            out.append([s, k, 1])
    return [tuple(x) for x in out]


async def pulse(dut, name):
    getattr(dut, name).value = 1
    await RisingEdge(dut.ck)
    await FallingEdge(dut.ck)
    getattr(dut, name).value = 0


@cocotb.test()
async def sequencer_bringup_to_ready(dut):
    """RESET, SETTLE, CAL, ACQUIRE, TRACK, READY with each pulse once at its state's first cycle;
    ACQUIRE checks the eye once cdr locked has held 64 x lock_hold cycles and leaves on the open
    answer; TRACK leaves once centred and prbs locked has held 64 cycles; the loop runs from ACQUIRE
    on."""
    w = World(dut)
    await start(dut, w)
    await until(dut, w, lambda: int(dut.ready.value), 2000)
    sp = spans(w.states)
    assert [s for s, _, _ in sp] == [SETTLE, CAL, ACQUIRE, TRACK, READY], sp
    first = {s: k for s, k, _ in sp}
    check = first[TRACK] - 45 - 1                   # answered 45 cycles on, seen an edge later
    assert w.pulses == [(first[CAL], "cal_start", CAL), (first[ACQUIRE], "cdr_clear", ACQUIRE),
                        (check, "eye_check", ACQUIRE), (first[TRACK], "prbs_seed", TRACK)], \
        (w.pulses, sp)
    assert w.eye_answers == [(first[TRACK] - 1, 1)], w.eye_answers
    n = dict((s, c) for s, _, c in sp)
    assert n[CAL] == 130 + 1, sp                    # done seen at the edge after it rose
    assert check - first[ACQUIRE] == 300 + 256 + 1, sp     # locked at 300, held 256
    assert n[TRACK] == 200 + 10 + 64 + 1, sp        # centred at 200, reseeded, locked 10 later
    assert int(dut.cdr_en.value) == 1 and int(dut.fault.value) == 0
    assert int(dut.fault_cause.value) == CAUSE_NONE


@cocotb.test()
async def sequencer_settle_counts_register(dut):
    """R5: SETTLE lasts 32 x settle_count ck125 cycles: the register's short count (10: 320
    cycles) and the reset default (2^20 cycles, timed by the simulator's clock)."""
    w = World(dut, cal_cycles=None)
    await start(dut, w, settle=10)
    await until(dut, w, lambda: int(dut.state.value) == CAL, 400)
    sp = spans(w.states)
    assert sp[0][0] == SETTLE and sp[0][2] == 320, sp
    # the default count, with the register's reset value, is 2^20 cycles
    # World's per-cycle loop stops first: SETTLE needs no answers, and a Python wake-up on each of
    # 2^20 edges adds minutes to the run
    w.active = False
    await pulse(dut, "restart")
    dut.settle_count.value = 32768
    await RisingEdge(dut.ck)
    await ReadOnly()
    assert int(dut.state.value) == SETTLE
    t0 = cocotb.utils.get_sim_time(unit="ns")
    while int(dut.state.value) == SETTLE:
        await Edge(dut.state)
        await ReadOnly()
    t1 = cocotb.utils.get_sim_time(unit="ns")
    assert int(dut.state.value) == CAL
    assert round((t1 - t0) / 8) == 1 << 20, (t1 - t0) / 8


@cocotb.test()
async def sequencer_timeout_cal(dut):
    """offset_cal never done: FAULT, cause 1, after 64 x to_cal cycles in CAL."""
    w = World(dut, cal_cycles=None)
    await start(dut, w, to_cal=3)
    await until(dut, w, lambda: int(dut.fault.value), 1000)
    sp = spans(w.states)
    assert [s for s, _, _ in sp][-2:] == [CAL, FAULT] and sp[-2][2] == 3 * 64, sp
    assert int(dut.fault_cause.value) == CAUSE_CAL_TIMEOUT


@cocotb.test()
async def sequencer_cal_rail_faults(dut):
    """offset_cal done with rail_flag: FAULT, cause 2 (calibration out of range)."""
    w = World(dut, rail=True)
    await start(dut, w)
    await until(dut, w, lambda: int(dut.fault.value), 1000)
    assert [s for s, _, _ in spans(w.states)] == [SETTLE, CAL, FAULT]
    assert int(dut.fault_cause.value) == CAUSE_RAIL


@cocotb.test()
async def sequencer_timeout_acquire(dut):
    """cdr_mm never locked: FAULT, cause 3, after 64 x to_acq cycles in ACQUIRE."""
    w = World(dut, cdr_lock_cycles=None)
    await start(dut, w, to_acq=5)
    await until(dut, w, lambda: int(dut.fault.value), 2000)
    sp = spans(w.states)
    assert [s for s, _, _ in sp][-2:] == [ACQUIRE, FAULT] and sp[-2][2] == 5 * 64, sp
    assert int(dut.fault_cause.value) == CAUSE_NO_CDR_LOCK


@cocotb.test()
async def sequencer_timeout_track(dut):
    """prbs7_check never locked: FAULT, cause 4, after 64 x to_track cycles in TRACK."""
    w = World(dut, prbs_lock_cycles=None)
    await start(dut, w, to_track=2)
    await until(dut, w, lambda: int(dut.fault.value), 2000)
    sp = spans(w.states)
    assert [s for s, _, _ in sp][-2:] == [TRACK, FAULT] and sp[-2][2] == 2 * 64, sp
    assert int(dut.fault_cause.value) == CAUSE_NO_PRBS_LOCK


@cocotb.test()
async def sequencer_dlev_saturated_faults(dut):
    """dlev_sat in ACQUIRE: FAULT, cause 5."""
    w = World(dut, cdr_lock_cycles=None)
    await start(dut, w)
    await until(dut, w, lambda: int(dut.state.value) == ACQUIRE, 1000)
    for _ in range(20):
        await FallingEdge(dut.ck)
    w.dlev_sat = True
    await until(dut, w, lambda: int(dut.fault.value), 10)
    assert int(dut.fault_cause.value) == CAUSE_DLEV_SAT


@cocotb.test()
async def sequencer_lock_lost_relocks_then_faults(dut):
    """relock_max = 2. READY, then cdr_mm's loss of lock: ACQUIRE, and on its lock straight back to
    READY (no TRACK, no reseed: mission traffic is not PRBS7). A PRBS loss of lock in READY with the
    monitor off changes nothing. With prbs_mon set, a PRBS loss goes through ACQUIRE and TRACK (the
    checker reseeded) to READY. The third loss is FAULT, cause 6. cdr_mm's lock detector low in
    READY, however long, is not a loss (docs/notes/rtl-lock-loss-under-sj.md)."""
    w = World(dut)
    await start(dut, w, relock_max=2)
    await until(dut, w, lambda: int(dut.ready.value), 2000)

    w.cdr_lose = True
    await until(dut, w, lambda: int(dut.state.value) == ACQUIRE, 20)
    assert int(dut.relocks.value) == 1
    await until(dut, w, lambda: int(dut.ready.value), 2000)

    w.lose_lock = True
    for _ in range(200):
        await FallingEdge(dut.ck)
        assert int(dut.ready.value) == 1 and int(dut.relocks.value) == 1
    assert w.lost == 1, "the test world did not raise prbs lock_lost"

    w.lost = 0                            # setting prbs_mon reseeds the checker in the top
    dut.prbs_mon.value = 1
    for _ in range(20):
        await FallingEdge(dut.ck)
    w.lose_lock = True
    await until(dut, w, lambda: int(dut.state.value) == ACQUIRE, 20)
    assert int(dut.relocks.value) == 2
    await until(dut, w, lambda: int(dut.ready.value), 2000)

    w.cdr_lose = True
    await until(dut, w, lambda: int(dut.fault.value), 20)
    assert int(dut.fault_cause.value) == CAUSE_LOCK_LOST
    seq = [s for s, _, _ in spans(w.states)]
    assert seq == [SETTLE, CAL, ACQUIRE, TRACK, READY, ACQUIRE, READY, ACQUIRE, TRACK, READY,
                   FAULT], seq
    assert [p[1] for p in w.pulses].count("cdr_clear") == 3
    assert [p[1] for p in w.pulses].count("prbs_seed") == 2

    # cdr_mm's lock detector dropping in READY (a loop following jitter) is not a loss
    dut.prbs_mon.value = 0
    await pulse(dut, "restart")
    w.active = False
    await RisingEdge(dut.ck)
    w2 = World(dut)                       # fresh answers
    cocotb.start_soon(w2.run())
    await until(dut, w2, lambda: int(dut.ready.value), 4000)
    w2.cdr_drop = True
    for _ in range(2000):
        await FallingEdge(dut.ck)
        assert int(dut.ready.value) == 1 and int(dut.relocks.value) == 0
    w2.cdr_drop = False


@cocotb.test()
async def sequencer_recal_request(dut):
    """A recal request in READY goes to CAL (cal_start again, the loss count cleared), and the
    bring-up runs again to READY; a recal request in FAULT leaves FAULT for CAL and clears the
    cause; a restart goes to RESET and SETTLE."""
    w = World(dut)
    await start(dut, w)
    await until(dut, w, lambda: int(dut.ready.value), 2000)
    await pulse(dut, "recal")
    await ReadOnly()
    assert int(dut.state.value) == CAL and int(dut.cal_start.value) == 1
    await until(dut, w, lambda: int(dut.ready.value), 2000)
    assert [p[1] for p in w.pulses].count("cal_start") == 2
    # from FAULT
    w.cdr_lock_cycles = None
    dut.to_acq.value = 1
    await pulse(dut, "recal")
    await until(dut, w, lambda: int(dut.fault.value), 2000)
    assert int(dut.fault_cause.value) == CAUSE_NO_CDR_LOCK
    await pulse(dut, "recal")
    await ReadOnly()
    assert int(dut.state.value) == CAL and int(dut.fault_cause.value) == CAUSE_NONE
    await FallingEdge(dut.ck)
    await pulse(dut, "restart")
    await ReadOnly()
    assert int(dut.state.value) == RESET
    await RisingEdge(dut.ck)
    await ReadOnly()
    assert int(dut.state.value) == SETTLE


@cocotb.test()
async def sequencer_track_waits_for_the_centre(dut):
    """TRACK reaches READY only once centre_train is centred, however long prbs7_check has been
    locked: centred 500 cycles into TRACK, with the checker locked from 10. A PRBS loss of lock
    before centred (the training's scan makes errors on purpose) is no loss; the same loss once
    centred returns to ACQUIRE, and the next TRACK trains again before READY."""
    w = World(dut, centre_cycles=500)
    await start(dut, w, to_track=16)
    await until(dut, w, lambda: int(dut.state.value) == TRACK, 2000)
    for _ in range(100):
        await FallingEdge(dut.ck)
    assert int(dut.prbs_locked.value) == 1 and int(dut.centred.value) == 0
    w.lose_lock = True
    for _ in range(350):
        await FallingEdge(dut.ck)
        assert int(dut.state.value) == TRACK and int(dut.relocks.value) == 0
    assert w.lost == 1, "the test world did not raise prbs lock_lost"
    await until(dut, w, lambda: int(dut.ready.value), 300)
    sp = spans(w.states)
    assert [s for s, _, _ in sp] == [SETTLE, CAL, ACQUIRE, TRACK, READY], sp
    assert sp[-2][2] == 500 + 10 + 64 + 1, sp      # centred, reseeded, locked 10 later, held 64
    assert int(dut.relocks.value) == 0

    await pulse(dut, "restart")
    w.active = False
    await RisingEdge(dut.ck)
    w2 = World(dut, centre_cycles=500)
    cocotb.start_soon(w2.run())
    await until(dut, w2, lambda: int(dut.centred.value), 3000)
    w2.lose_lock = True
    await until(dut, w2, lambda: int(dut.state.value) == ACQUIRE, 20)
    assert int(dut.relocks.value) == 1
    await until(dut, w2, lambda: int(dut.ready.value), 3000)
    sp = spans(w2.states)
    assert [s for s, _, _ in sp][-5:] == [ACQUIRE, TRACK, ACQUIRE, TRACK, READY], sp
    assert sp[-2][2] == 500 + 10 + 64 + 1, sp


@cocotb.test()
async def sequencer_shut_eye_is_no_lock(dut):
    """Every eye check answered shut: cdr_mm's lock alone never leaves ACQUIRE. Each shut answer
    starts the lock hold again, so the checks repeat 64 x lock_hold cycles after each answer, and
    ACQUIRE ends at its time-out in FAULT, cause 3 (no CDR lock). With lock_hold = 0 the checks
    follow each other without a lock, to the same end."""
    w = World(dut, eye_open=False)
    await start(dut, w, to_acq=20, lock_hold=4)
    for lock_hold in (4, 0):
        if lock_hold == 0:
            w.active = False
            dut.lock_hold.value = 0
            await pulse(dut, "restart")
            w = World(dut, cdr_lock_cycles=None, eye_open=False)
            cocotb.start_soon(w.run())
        await until(dut, w, lambda: int(dut.fault.value), 4000)
        sp = spans(w.states)
        assert [s for s, _, _ in sp] == [SETTLE, CAL, ACQUIRE, FAULT], sp
        assert sp[2][2] == 20 * 64, sp
        assert int(dut.fault_cause.value) == CAUSE_NO_CDR_LOCK
        checks = [c for c, name, st in w.pulses if name == "eye_check"]
        assert all(st == ACQUIRE for _, name, st in w.pulses if name == "eye_check"), w.pulses
        assert [c for c, _ in w.eye_answers] == [c + 45 for c in checks][:len(w.eye_answers)], \
            (checks, w.eye_answers)
        assert all(ok == 0 for _, ok in w.eye_answers), w.eye_answers
        gaps = [b - a for a, b in zip(checks, checks[1:])]
        dut._log.info("lock_hold %d: %d eye checks, %d cycles apart", lock_hold, len(checks),
                      gaps[0] if gaps else 0)
        assert len(set(gaps)) == 1, gaps
        assert gaps[0] >= 45 + 64 * lock_hold, gaps
        assert len(checks) >= (3 if lock_hold else 20), checks
