"""The link model's parameters at one corner, measured through the lane bench's header and cells.

    python3 -m comet.linkparams --corner tt          # outside a sign-off run (header from the kit)
    (in a sign-off run: SIGNOFF_CORNER, _HEADER, _NETLIST and _DIR, as comet.lane.Setup reads them)

Everything is on the Tx's time origin (bit k of the Tx starts at k*UI mod 1 ns; the I source has
phase 0 at t = 0), as in comet/lane.py (design review R2). Five measurements, two ngspice runs at a
time, one thread each:

(a) aperture: the slicer's decision instant after its clock's vdd/2 crossing (comet.lane.aperture's
    deck, its largest time step 2 ps instead of tstep's 1 ps: the same flip at half the cost).
(b) pulse: the data path's response at the data-slicer input to one UI of the bench Tx, at the
    register-default CTLE codes (comet.lane.pulse_response, four slicers loading ctle2).
(c) clock: the decision instant of all 64 interpolator codes for ck0 and ck180 (design review F4).
    First the whole rx_lane deck (pads idle) measures the quadrant codes 0, 16, 32, 48 as
    comet.lane.clock_table does (two periods a code). Then a short deck: pi -> clkbuf -> ck0/ck180
    with rx_lane's clock loads: the four slicers' latches as in the lane (slicer inputs at ctle2's
    output common mode behind its output resistance), the deserialisers and the divider cut to their
    clock-pin inverters, each driving a capacitor for the logic behind it, and to their data pins
    (clock_loads_lean; the front end, CTLEs and DACs left out). The codes step in order, one unit cell a step as the CDR moves them, four periods a
    code (hold_periods): each code's last period starts 0.55 ns before its expected ck0 edge (interpolated from the
    quadrant codes), its ck180 edge half a period later. One deck of all 64 codes, led in by 52 to
    63 (CLOCK_LEAD: the deck settles from its operating point); the lead-in 63 is compared with the
    settled 63 at the end as a check (the overlap error).
    The table is shifted to the whole lane's quadrant codes by their mean difference (ck0 and ck180
    apart); the residual is printed as the anchor error. Cost and checks of this deck against the
    full logic's two decks: docs/notes/model-clock-deck-lean-load.md.
(d) DAC transfers, input-referred at ctle2's output common mode. One deck gives every code's
    differential output (one dac_trim6 and one dac_thr7, each code set by `alter`, an operating point
    each) and both DACs' output common modes at their mid codes (where (c) holds the latches'
    trp/trn). A second one gives ctle2's output common mode (rx_afe, pads idle). One transient
    balances four slicers (data at trim 32 and 63, error at threshold 64 and 127) on the lane's clock
    nets, each on a slow ramp of input differential at that common mode: the input where the decision turns 0 -> 1 is
    -u, with u = offset + k vdac. The mid and end probes give k (the threshold pair's gain, secant to
    full scale) and the offset; T(code) = k vdac(code), so a higher code gives a larger T (the slicer
    says 1 more often).
(e) the slicers' nominal offsets: offset = u - k vdac at the mid code, with which
    decision = (v_in + offset + T(code) > 0).

Prints `name = value` lines; a failed simulation raises (names the corner and the deck).
"""
import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from comet import lane
from comet.lane import (LaneError, Setup, TCK, UI, PI_NODES, code_bits, pi_bits, supplies,
                        iq_sources, ctle_sources, vec)
from comet.measure import crossings

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CTLE = (8, 8)      # measure()'s default; the commands take rtl/regs.sv's register defaults
CLK_T_START = 6e-9         # the clock path settles from the operating point before the first code
#                            (the clkbuf coupling, ~2 ns: at 3 ns the first codes of a deck rang by +-3 ps)
QUADRANT = [0, 16, 32, 48]


def _pwl(pts):
    return "PWL(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in pts) + ")"


# ----------------------------------------------------------------------------------------------
# (c) the clock path, all 64 codes

def clock_loads(cm, vdd, dac_cm=None):
    """rx_lane's clock loads without its front end and CTLEs: the four slicers' latches, the four
    deserialisers and the divider, on ck0 and ck180 as in blocks/levels/rx_lane.spice. The DACs are
    left out (they load trp/trn, not the clock): their outputs are held at their common mode at the
    mid code, DAC_CM = (dac_trim6's, dac_thr7's) in V as dac_op measures them (0.722 vdd for both
    if not given: both DACs' first cut). The slicer inputs sit at ctle2's output common mode CM,
    100 mV apart: with 0 V between them every decision is metastable and the deck crawls (first
    try: over 4 CPU-minutes for 34 codes), and the latches' clock pins load the clock alike either
    way."""
    vd, ve = dac_cm or (0.722 * vdd, 0.722 * vdd)
    return ("* static levels: the slicer inputs behind ctle2's output resistance, the DACs' outputs\n"
            f"Vvsp sp 0 {cm + 0.05:.4f}\nVvsn sn 0 {cm - 0.05:.4f}\n"
            f"Rvsp sp vsp {lane.R_CTLE2}\nRvsn sn vsn {lane.R_CTLE2}\n"
            f"Vtrp trp 0 {vd:.4f}\nVtrn trn 0 {vd:.4f}\nVhrp hrp 0 {ve:.4f}\nVhrn hrn 0 {ve:.4f}\n"
            "Vcal cal 0 0\n"
            "Xsde vsp vsn trp trn ck0 sde sdeb vdd 0 sa_latch\n"
            "Xsdo vsp vsn trp trn ck180 sdo sdob vdd 0 sa_latch\n"
            "Xsee vsp vsn hrp hrn ck0 see seeb vdd 0 sa_latch\n"
            "Xseo vsp vsn hrp hrn ck180 seo seob vdd 0 sa_latch\n"
            "Xwsde sde 0 wire um=20\nXwsdo sdo 0 wire um=20\nXwsee see 0 wire um=20\nXwseo seo 0 wire um=20\n"
            "Xdiv ck0 ck180 rstb ld0 ld180 ck250 vdd 0 clkdiv4\n"
            "Xde sde ck0 ld0 deq3 deq2 deq1 deq0 vdd 0 deser4\n"
            "Xdo sdo ck180 ld180 doq3 doq2 doq1 doq0 vdd 0 deser4\n"
            "Xee see ck0 ld0 eeq3 eeq2 eeq1 eeq0 vdd 0 deser4\n"
            "Xeo seo ck180 ld180 eoq3 eoq2 eoq1 eoq0 vdd 0 deser4\n")


def clock_loads_lean(cm, vdd, dac_cm=None):
    """clock_loads with the deserialisers and the divider cut to their clock-pin inverters, each
    driving a capacitor for what lies behind it, and to their data pins (LANE_CLOCKS' ckpin and dpin):
    the four latches as in the lane. The whole lane's quadrant codes still set the table's mean (the
    anchor). Against the full logic (ss, the same deck otherwise) the table moved by a constant,
    -0.9 ps (ck0) and +0.8 ps (ck180), no code by more than 0.03 ps against another
    (docs/notes/model-clock-deck-lean-load.md)."""
    full = clock_loads(cm, vdd, dac_cm)
    cut = ("Xdiv", "Xde", "Xdo", "Xee", "Xeo")
    keep = "".join(l + "\n" for l in full.splitlines() if not l.startswith(cut))
    pins = ("Xpde sde vdd 0 dpin\nXpdo sdo vdd 0 dpin\nXpee see vdd 0 dpin\nXpeo seo vdd 0 dpin\n"
            "Xdei ck0 vdd 0 ckpin\nXdoi ck180 vdd 0 ckpin\nXeei ck0 vdd 0 ckpin\nXeoi ck180 vdd 0 ckpin\n"
            "Xdv0 ck0 vdd 0 ckpin cload=18f\nXdv1 ck180 vdd 0 ckpin wn=0.84 wp=1.68 cload=10f\n")
    return lane.LANE_CLOCKS.read_text() + keep + pins


CLOCK_LEAD = 12             # lead-in codes before code 0 (52..63, in order): from the operating
#                            point the table takes some 18 ns to settle; with 2 (8 ns in all) codes
#                            0 to 8 read up to 1.8 ps off at ss, and 63 read 4.9 ps off its settled
#                            self (docs/notes/model-clock-deck-lean-load.md)


def clock_codes_list():
    """The 64-code deck's codes: CLOCK_LEAD lead-in codes, then every code in the CDR's order."""
    return list(range(64 - CLOCK_LEAD, 64)) + list(range(64))


# Where ck0's edge of a code is placed after the code's switch. It must exceed clkbuf's delay, so
# that the pi crossing behind the edge comes after the switch (at 0.3 ns, a code held one period
# read as the code before it once clkbuf's limiter had added 100 ps), and leave ck180's crossing,
# half a period later, before the next switch.
CK0_AFTER_SWITCH = 0.55e-9


def hold_periods(code):
    """Periods a code is held: four for every code. ck0's edge is taken 0.55 ns into the code's last
    period, so with one period a code its pi crossing came 0.1 ns after the switch, before the pi and
    clkbuf had settled, while ck180's came half a period later. That put the odd decision instants
    500.1 to 509.4 ps after the even ones at ss against 499.0 to 500.1 ps with four periods a code
    (docs/notes/clock-table-odd-spacing.md). Four periods also cover the sign switches' kick of
    about 2 ns."""
    return 4


def clock_codes(su, codes, name, cm, expect, loads=None, dac_cm=None):
    """Rising-edge instants (mod TCK, no aperture added) of ck0 and ck180 for each code, as a list
    [(code, (a, b)), ...] in the order of CODES (a code may appear twice: lead-in and settled).

    Code k is switched in at s_k and held n_k = hold_periods(code) periods (plus one code's phase
    step), placed so that its last ck0 edge, expected at EXPECT(code) (mod TCK, from the whole lane's
    quadrant codes), falls CK0_AFTER_SWITCH after the start of its last period and its ck180 edge
    about half a period after that, the pi crossings behind both before the next switch. So each
    code settles for the same
    time: 0.55 ns before ck0 (clkbuf's delay and the pi's output node), 1.05 ns before ck180, more for
    the codes around a sign flip. The clkbuf's coupling (about 2 ns) lags a steadily stepping code
    by a nearly constant amount, which the anchor's shift takes out. LOADS (cm, vdd, dac_cm) ->
    netlist text: clock_loads_lean unless given (clock_loads, the full logic, to check it against);
    DAC_CM: the DACs' output common modes (clock_loads).
    """
    loads = loads or clock_loads_lean
    e = np.unwrap(np.array([expect(c) for c in codes]) * 2 * np.pi / TCK) * TCK / (2 * np.pi)
    e = e - e[0] + np.mod(e[0] - CK0_AFTER_SWITCH, TCK)
    n = np.array([hold_periods(c) for c in codes])
    # switch instants: code k's last period starts at CLK_T_START + (sum of earlier holds + n_k - 1) TCK
    # + e_k - e_0 + e_0' (e already holds the phase of its expected edge less CK0_AFTER_SWITCH)
    before = np.concatenate([[0], np.cumsum(n)[:-1]])
    last = CLK_T_START + (before + n - 1) * TCK + e      # start of code k's last period
    s = last - (n - 1) * TCK                             # its switch
    lines = []
    for idx, node in enumerate(PI_NODES):
        pts, prev = [], None
        for k, c in enumerate(codes):
            v = su.vdd if pi_bits(c)[idx] else 0.0
            if prev is None:
                pts.append((0.0, v))
            elif v != prev:
                pts += [(s[k], prev), (s[k] + 20e-12, v)]
            prev = v
        if len(pts) == 1:
            pts.append((1e-6, pts[0][1]))
        lines.append(f"V{node} {node} 0 {_pwl(pts)}\n")
    body = (supplies(su.vdd) + iq_sources() + "".join(lines) +
            f"Vrstb rstb 0 PWL(0 0 1n 0 1.02n {su.vdd})\n" +
            "Xpi ckip ckin ckqp ckqn isgn qsgn w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 "
            "ibpi pip pin vdd 0 pi\nXcb pip pin ck0 ck180 vdd 0 clkbuf\n" +
            lane.wire_lines(su.levels, "pip", "pin", "ck0", "ck180") + loads(cm, su.vdd, dac_cm))
    tstop = last[-1] + TCK + 0.1e-9
    # lane.TMAX, not more: the edges take the largest step (20 ps through a 45 ps rise, not smaller
    # ones by truncation error), and at 50 ps the table moved by up to 8 ps a code at more CPU
    # (docs/notes/model-clock-deck-lean-load.md)
    ctl = ["save v(ck0) v(ck180)", f"tran 5p {tstop:.6e} 0 {lane.TMAX:.3e}",
           f"wrdata {name}.txt v(ck0) v(ck180)"]
    res, _ = su.sim(name, "clock path, codes in order", body, ctl, {"ck": f"{name}.txt"})
    t, ck0 = vec(res, "ck", "v(ck0)", tstop)
    _, ck180 = vec(res, "ck", "v(ck180)")
    r0 = crossings(t, ck0, su.vdd / 2, "rise")
    r1 = crossings(t, ck180, su.vdd / 2, "rise")
    out = []
    for k, c in enumerate(codes):
        mid = last[k] + CK0_AFTER_SWITCH
        e0 = r0[(r0 >= mid - TCK / 4) & (r0 < mid + TCK / 4)]
        e1 = r1[(r1 >= mid + TCK / 4) & (r1 < mid + 3 * TCK / 4)]
        if len(e0) != 1 or len(e1) != 1:
            raise LaneError(f"corner {su.corner}, deck {su.workdir / name}.sp: code {c}: "
                            f"{len(e0)} ck0 and {len(e1)} ck180 rising edges where one each was "
                            "expected (the quadrant codes' guess is off)")
        out.append((c, (e0[0] % TCK, e1[0] % TCK)))
    return out


def quadrant_expect(anchor, corner):
    """Expected ck0 edge of every code (mod TCK, s): linear in code between the whole lane's
    quadrant codes ANCHOR ({code: (ck0, ck180)})."""
    qa = np.array([anchor[c][0] for c in QUADRANT])
    qu = np.unwrap(np.append(qa, qa[0]) * 2 * np.pi / TCK) * TCK / (2 * np.pi)
    if not qu[-1] - qu[0] > TCK / 2:
        raise LaneError(f"corner {corner}: the quadrant codes do not turn the phase once "
                        f"round ({(qa * 1e12).round(1)} ps)")
    return lambda c: float(np.interp(c, [0, 16, 32, 48, 64], qu))


def assemble_clock(anchor, seq, t_ap):
    """The 64-code table from clock_codes' list SEQ (clock_codes_list(): the lead-in codes, then
    0..63), shifted to the whole lane's quadrant codes ANCHOR, the aperture T_AP added: the
    measure() keys for the clock."""
    lead = len(seq) - 64
    if [c for c, _ in seq] != list(range(64 - lead, 64)) + list(range(64)):
        raise LaneError("the clock deck's codes are not the lead-in codes and then 0..63")
    edges = np.array([e for _, e in seq[lead:]])                              # (64, 2), no aperture
    # the last lead-in code (63) against the same code settled at the deck's end
    overlap = [abs(float(wrap(seq[lead - 1][1][j] - seq[-1][1][j]))) for j in (0, 1)]
    diff = np.array([[wrap(anchor[c][j] - edges[c][j]) for j in (0, 1)] for c in QUADRANT])
    shift = np.array([np.angle(np.mean(np.exp(2j * np.pi * diff[:, j] / TCK))) * TCK / (2 * np.pi)
                      for j in (0, 1)])
    resid = wrap(diff - shift)
    table = np.mod(edges + shift + t_ap, TCK)
    steps = wrap(np.diff(np.concatenate([table[:, 0], table[:1, 0]])))
    steps180 = wrap(np.diff(np.concatenate([table[:, 1], table[:1, 1]])))
    return {
        "ck0_ps": (table[:, 0] * 1e12).tolist(), "ck180_ps": (table[:, 1] * 1e12).tolist(),
        "clock_anchor_shift_ps": (shift * 1e12).tolist(),
        "clock_anchor_error_ps": float(np.max(np.abs(resid)) * 1e12),
        "clock_overlap_error_ps": float(max(overlap) * 1e12),
        "clock_max_step_ps": float(max(steps.max(), steps180.max()) * 1e12),
        "clock_min_step_ps": float(min(steps.min(), steps180.min()) * 1e12),
    }


def wrap(x):
    """x modulo TCK into [-TCK/2, TCK/2)."""
    return np.mod(np.asarray(x) + TCK / 2, TCK) - TCK / 2


# ----------------------------------------------------------------------------------------------
# (a) the slicer's decision instant

APERTURE_TMAX = 2e-12     # lane.aperture's deck, largest step: its tran line leaves it at tstep, 1 ps


class _StepCap:
    """SU as lane.aperture uses it, its transient's largest step set to TMAX. lane.aperture's
    `tran 1p` gives no largest step, so ngspice takes tstep, 1 ps: 43 000 steps for 43 ns of one
    slicer (33.5 CPU-s at tt). At 2 ps the swept data step flips the decision between the same two
    offsets (tt and ss); at 5 ps it moved one offset (4 ps) later
    (docs/notes/model-clock-deck-lean-load.md)."""
    def __init__(self, su, tmax):
        self._su, self._tmax = su, tmax

    def __getattr__(self, k):
        return getattr(self._su, k)

    def sim(self, name, title, body, control, outputs, klu=False):
        ctl = [c + f" 0 {self._tmax:.3e}" if c.startswith("tran ") and len(c.split()) == 3 else c
               for c in control]
        if ctl == list(control):
            raise LaneError(f"corner {self._su.corner}: deck {name}: no `tran tstep tstop` line to "
                            "give a largest step")
        return self._su.sim(name, title, body, ctl, outputs, klu)


def aperture(su):
    """comet.lane.aperture with its largest time step APERTURE_TMAX."""
    return lane.aperture(_StepCap(su, APERTURE_TMAX))


# ----------------------------------------------------------------------------------------------
# (b) the pulse response

PULSE_SPAN_UI = 56        # from the Tx bit: the channel's ~19.5 UI, then 36 UI of tail


def pulse(su, ctle):
    """comet.lane.pulse_response over PULSE_SPAN_UI, less the idle residue of its lead-in.

    The lane bench subtracts the idle waveform of the 4 ns before the Tx bit (the slicers' clock
    kickback, periodic in TCK); what is left before the response arrives (a few tenths of a mV, the
    same every period) would add to every cursor of the model. It is folded over TCK across the
    quiet lead-in (whole periods ending 2 UI before p first reaches 2 % of its peak) and subtracted.
    """
    tt, p = lane.pulse_response(su, ctle, span_ui=PULSE_SPAN_UI)
    dt = tt[1] - tt[0]
    n_ck = int(round(TCK / dt))
    first = int(np.argmax(np.abs(p) > 0.02 * np.max(p)))
    n_lead = (max(0, first - int(round(2 * UI / dt))) // n_ck) * n_ck
    if n_lead < 4 * n_ck:
        raise LaneError(f"corner {su.corner}: the pulse arrives {first * dt * 1e9:.2f} ns after the "
                        "Tx bit: too little quiet lead-in to take its residue")
    base = p[:n_lead].reshape(-1, n_ck).mean(axis=0)
    return tt, p - base[np.arange(len(p)) % n_ck]


# ----------------------------------------------------------------------------------------------
# (d) DAC transfers and (e) offsets

def dac_op(su, ctle):
    """Differential output of every DAC code (V), ctle2's output common mode (V) and the two DACs'
    output common modes at their mid codes (dac_trim6's, dac_thr7's; V).

    Two decks. One dac_trim6 and one dac_thr7 with their code bits on sources: the control block sets
    each code with `alter` and solves an operating point (192 in all). One instance a DAC: a deck of
    192 instances spent five minutes expanding the kit's resistor subcircuits (tt, this bench's first
    try). rx_afe with its pads idle is solved once in a deck of its own. In one deck with the DACs,
    each of the 192 operating points solved it again (the two share only the ideal supply).
    """
    from comet import ngspice
    body = [f"Vvdd vdd 0 {su.vdd}\n",
            "".join(f"Vt{i} t{i} 0 0\n" for i in range(6)),
            "".join(f"Vh{i} h{i} 0 0\n" for i in range(7)),
            "Xt t5 t4 t3 t2 t1 t0 tp tn vdd 0 dac_trim6\n",
            "Xh h6 h5 h4 h3 h2 h1 h0 hp hn vdd 0 dac_thr7\n"]
    ctl = []
    for kind, n, width, vp in (("t", 64, 6, "tp"), ("h", 128, 7, "hp")):
        prev = [0] * width
        for c in range(n):
            bits = code_bits(c, width)
            for j, (b, pb) in enumerate(zip(bits, prev)):
                if b != pb or c == 0:
                    ctl.append(f"alter v{kind}{width - 1 - j} dc = {su.vdd if b else 0}")
            prev = bits
            ctl += ["op", f"let d = v({vp}) - v({kind}n)", f"echo VAL {kind} {c} $&d"]
            if c == n // 2:
                ctl += [f"let m = (v({vp}) + v({kind}n)) / 2", f"echo VAL {kind}cm 0 $&m"]
    afe = [supplies(su.vdd), ctle_sources(su.vdd, ctle),
           "Xafe padp padn vsp vsn a3 a2 a1 a0 c3 c2 c1 c0 0 ib1 ib2 vdd 0 rx_afe\n"]
    afe_ctl = ["op", "let cm = (v(vsp) + v(vsn)) / 2", "echo VAL cm 0 $&cm"]
    vals = {}
    for name, title, deck_body, deck_ctl in (
            ("dac_op", "DAC transfers, operating points", body, ctl),
            ("afe_cm", "ctle2 output common mode, pads idle", afe, afe_ctl)):
        log = ngspice.run(su.deck(title, "".join(deck_body), deck_ctl), su.workdir, name, su.corner)
        for line in log.splitlines():
            p = line.split()
            if len(p) == 4 and p[0] == "VAL":
                vals[(p[1], int(p[2]))] = float(p[3])
    want = [("cm", 0), ("tcm", 0), ("hcm", 0)] + [("t", c) for c in range(64)] + \
        [("h", c) for c in range(128)]
    if any(k not in vals or not np.isfinite(vals[k]) for k in want):
        raise LaneError(f"corner {su.corner}, decks {su.workdir / 'dac_op.sp'} and "
                        f"{su.workdir / 'afe_cm.sp'}: {len(vals)} of {len(want)} values printed")
    trim = np.array([vals[("t", c)] for c in range(64)])
    thr = np.array([vals[("h", c)] for c in range(128)])
    return trim, thr, vals[("cm", 0)], (vals[("tcm", 0)], vals[("hcm", 0)])


BAL_CYCLES = 100          # balance deck: clock cycles a ramp
BAL_MID_MV = 20.0         # the mid-code probes' ramp: +-20 mV (offset plus half an LSB)


BAL_FLIPS = 3              # decisions out of place allowed next to the balance, each a ramp step of span / BAL_CYCLES
# The balance deck's largest time step. The clock nets' edges have no breakpoints, and at lane.TMAX
# (20 ps) through them the end-code balances read 9 to 22 % low (tt: 261.5 against 322.3 mV at
# threshold 127); 5 and 2.5 ps turn at the same ramp step.
BAL_TMAX = 5e-12


def balance(su, cm, trim_v, thr_v):
    """Input differential u (V) that each probe slicer's code adds to its decision, from the input
    where the decision turns 0 -> 1 on a slow ramp (u = -input there).

    Four probes: data slicer at trim 32 and 63, error slicer at threshold 64 and 127. A mid code's
    ramp spans +-BAL_MID_MV; an end code's spans the balance that a threshold pair's gain of 0.4 to
    2.5 would give (the sa_latch's notes: 0.53 to 2.3). BAL_CYCLES steps resolve the balance to
    0.4 mV at the mid codes and to 2.1 |vdac| / BAL_CYCLES at the end codes (about 2 % of full scale:
    the secant gain k to about 1 %). Each slicer has its own input sources behind ctle2's output
    resistance. The probes are the lane's four slicers on its clock nets, a data and an error slicer
    on each of ck0 and ck180, and each decision is read against its own clock's simulated crossing.
    The ramp moves less than 0.02 mV in the slicer's aperture offset: not counted.
    """
    t_first = 2e-9
    n_skip = 2                # the first decisions after the operating point can be either: held, unread
    tstop = t_first + (n_skip + BAL_CYCLES + 2) * TCK
    probes = [("t", 32, trim_v[32]), ("t", 63, trim_v[63]), ("h", 64, thr_v[64]), ("h", 127, thr_v[127])]
    clocks = ["ck0", "ck180", "ck0", "ck180"]
    body = [supplies(su.vdd), "* static level\n", "Vcal cal 0 0\n"]
    ranges, outs, pwls = [], [], []
    rail = lambda b: "vdd" if b else "0"   # noqa: E731
    t_ramp = t_first + n_skip * TCK
    t_end = t_ramp + BAL_CYCLES * TCK
    for i, (kind, c, vd) in enumerate(probes):
        if c in (32, 64):
            lo, hi = -BAL_MID_MV * 1e-3, BAL_MID_MV * 1e-3
        else:
            # balance input = -u = -(offset + k vdac), k in 0.4 .. 2.5, offset within 20 mV
            lo, hi = -2.5 * vd - 0.02, -0.4 * vd + 0.02
            lo, hi = min(lo, hi), max(lo, hi)
        ranges.append((lo, hi))
        pwls.append([(0, lo), (t_ramp, lo), (t_end, hi), (tstop, hi)])
        body.append(f"Vd{i} d{i} 0 {_pwl(pwls[-1])}\n"
                    f"Bp{i} sp{i} 0 V={cm:.5f}+v(d{i})/2\nBn{i} sn{i} 0 V={cm:.5f}-v(d{i})/2\n"
                    f"Rp{i} sp{i} ip{i} {lane.R_CTLE2}\nRn{i} sn{i} in{i} {lane.R_CTLE2}\n")
        bits = " ".join(rail(b) for b in code_bits(c, 6 if kind == "t" else 7))
        lvl = "slicer_data" if kind == "t" else "slicer_err"
        body.append(f"Xs{i} ip{i} in{i} {clocks[i]} {bits} op{i} on{i} vdd 0 {lvl}\n")
        outs += [f"v(op{i})", f"v(on{i})"]
    body += [lane.output_loads(*[f"op{i}" for i in range(len(probes))]),
             lane.clock_nets(su.vdd, t_first + 0.25e-9), lane.LANE_CLOCKS.read_text()]
    ctl = ["save v(ck0) v(ck180) " + " ".join(outs), f"tran 5p {tstop:.6e} 0 {BAL_TMAX:.3e}",
           "wrdata balance.txt v(ck0) v(ck180) " + " ".join(outs)]
    res, _ = su.sim("balance", "slicer balance against DAC code", "".join(body), ctl,
                    {"b": "balance.txt"})
    t, ck0 = vec(res, "b", "v(ck0)", tstop)
    _, ck180 = vec(res, "b", "v(ck180)")
    rises = {"ck0": crossings(t, ck0, su.vdd / 2, "rise"), "ck180": crossings(t, ck180, su.vdd / 2, "rise")}
    u = []
    for i, (kind, c, vd) in enumerate(probes):
        # the clock's first BAL_CYCLES + 1 crossings from the ramp's start on, read 0.9 ns after each
        edges = rises[clocks[i]][rises[clocks[i]] >= t_ramp][:BAL_CYCLES + 1]
        if len(edges) != BAL_CYCLES + 1 or edges[-1] + 0.9e-9 > t[-1]:
            raise LaneError(f"corner {su.corner}, deck {su.workdir / 'balance.sp'}: {len(edges)} "
                            f"{clocks[i]} rising edges on the ramp where {BAL_CYCLES + 1} were expected")
        k = np.minimum(np.searchsorted(t, edges + 0.9e-9), len(t) - 1)
        _, op = vec(res, "b", f"v(op{i})")
        _, on = vec(res, "b", f"v(on{i})")
        dec = (op[k] - on[k]) > 0
        lo, hi = ranges[i]
        pt, pv = zip(*pwls[i])
        vin = np.interp(edges, pt, pv)
        if dec[0] or not dec[-1]:
            raise LaneError(f"corner {su.corner}, deck {su.workdir / 'balance.sp'}: slicer {kind}{c} "
                            f"did not turn 0 -> 1 from {lo * 1e3:.0f} to {hi * 1e3:.0f} mV")
        # the turning point: the cycle that best splits the ramp into 0s before and 1s after (the
        # fewest decisions on the wrong side). Near balance a decision may go either way (ff, trim
        # 63: one 1 before the last 0); more than BAL_FLIPS decisions out of place, or any far from
        # the turning point, is not a balance and fails.
        d = dec.astype(int)
        wrong = np.cumsum(np.concatenate([[0], d])) + (np.sum(1 - d) - np.cumsum(np.concatenate([[0], 1 - d])))
        first1 = int(np.argmin(wrong))
        out = np.nonzero(d != (np.arange(len(d)) >= first1))[0]
        if len(out) > BAL_FLIPS or (len(out) and np.max(np.abs(out - first1)) > BAL_FLIPS):
            raise LaneError(f"corner {su.corner}: slicer {kind}{c} decided {len(out)} times against "
                            f"the ramp, up to {np.max(np.abs(out - first1))} cycles from its turn")
        u.append(-(vin[first1 - 1] + vin[first1]) / 2)
    return probes, np.array(u)


def transfer(vdac_all, v_mid, u_mid, v_end, u_end):
    """Input-referred transfer of every code (V) and the slicer's nominal offset (V).

    u = offset + k vdac through the mid-code and end-code probes (the threshold pair taken as linear
    over the DAC's span: k is the secant gain to full scale); T(code) = k vdac(code)."""
    k = (u_end - u_mid) / (v_end - v_mid)
    if not k > 0:
        raise LaneError(f"the threshold pair's gain came out {k:.3g}: the balance is not rising")
    off = u_mid - k * v_mid
    return k * np.asarray(vdac_all), off, k


# ----------------------------------------------------------------------------------------------

def measure(su, ctle=DEFAULT_CTLE, log=print):
    """All parameters of the model at su's corner, as a dict of plain lists and floats."""
    t_wall = time.time()
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=2) as pool:      # two ngspice runs at a time
        f_anchor = pool.submit(lane.clock_table, su, 0.0, QUADRANT, "anchor", ctle)
        f_dac = pool.submit(dac_op, su, ctle)
        trim_v, thr_v, cm, dac_cm = f_dac.result()
        f_pulse = pool.submit(pulse, su, ctle)
        anchor = f_anchor.result()
        expect = quadrant_expect(anchor, su.corner)
        f_ck = pool.submit(clock_codes, su, clock_codes_list(), "clock64", cm, expect, dac_cm=dac_cm)
        tt, p = f_pulse.result()
        f_ap = pool.submit(aperture, su)
        f_bal = pool.submit(balance, su, cm, trim_v, thr_v)
        t_ap = f_ap.result()
        probes, u = f_bal.result()
        seq = f_ck.result()
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)

    clk = assemble_clock(anchor, seq, t_ap)

    # (d, e)
    trim_mv, off_d, k_d = transfer(trim_v, probes[0][2], u[0], probes[1][2], u[1])
    thr_mv, off_e, k_e = transfer(thr_v, probes[2][2], u[2], probes[3][2], u[3])

    return {
        "corner": su.corner, "views": su.views, "ctle": list(ctle),
        "ui_ps": UI * 1e12, "tck_ps": TCK * 1e12,
        "aperture_ps": t_ap * 1e12,
        "ctle2_out_cm_v": cm,
        "dac_cm_v": {"trim": dac_cm[0], "thr": dac_cm[1]},
        "pulse_t0_ps": float(tt[0] * 1e12), "pulse_dt_ps": float((tt[1] - tt[0]) * 1e12),
        "pulse_mv": (p * 1e3).tolist(),
        **clk,
        "trim_dac_v": trim_v.tolist(), "thr_dac_v": thr_v.tolist(),
        "trim_mv": (trim_mv * 1e3).tolist(), "thr_mv": (thr_mv * 1e3).tolist(),
        "threshold_gain": {"data": k_d, "err": k_e},
        "balance_probes": [{"slicer": "data" if kd == "t" else "err", "code": int(c),
                            "vdac_mv": v * 1e3, "u_mv": float(uu * 1e3)}
                           for (kd, c, v), uu in zip(probes, u)],
        # nominal offsets (no mismatch): the same netlist for even and odd
        "offset_mv": {"de": off_d * 1e3, "do": off_d * 1e3, "ee": off_e * 1e3, "eo": off_e * 1e3},
        "cpu_s": cpu_s, "wall_s": time.time() - t_wall,
    }


def summary(par):
    from comet import model
    lines = []
    for k in ("aperture_ps", "ctle2_out_cm_v", "clock_max_step_ps", "clock_min_step_ps",
              "clock_anchor_error_ps", "clock_overlap_error_ps", "cpu_s", "wall_s"):
        lines.append(f"{k} = {par[k]:.6g}")
    # the model's 1e-12 bathtub and the main cursor at its centre
    pulse = model.Pulse(par["pulse_mv"], par["pulse_dt_ps"], par["pulse_t0_ps"])
    tau, left, right, _ = pulse.centre
    lines.append(f"centre_ps = {tau:.6g} (edges {left:.1f} .. {right:.1f})")
    lines.append(f"h0_mv = {model.h0(pulse):.6g}")
    lines.append("clock_anchor_shift_ps = " + ", ".join(f"{x:.2f}" for x in par["clock_anchor_shift_ps"]))
    t, h = np.array(par["trim_mv"]), np.array(par["thr_mv"])
    lines.append(f"trim_span_mv = {t[0]:.2f} .. {t[-1]:.2f} (step {np.mean(np.diff(t)):.3f})")
    lines.append(f"thr_span_mv = {h[0]:.2f} .. {h[-1]:.2f} (step {np.mean(np.diff(h)):.3f})")
    for k, v in par["offset_mv"].items():
        lines.append(f"offset_{k}_mv = {v:.3f}")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    ap.add_argument("--workdir", default="")
    ap.add_argument("--ctle", default="", help="default: the register defaults of rtl/regs.sv")
    ap.add_argument("--json", default="", help="write the raw parameters here")
    args = ap.parse_args(argv)
    args.behavioural = ""
    if not args.workdir and "SIGNOFF_DIR" not in os.environ:
        args.workdir = str(ROOT / "build" / "model" / args.corner / "linkparams")
    try:
        su = Setup(args)
        from comet.paramgen import default_ctle
        ctle = tuple(int(x) for x in args.ctle.split(",")) if args.ctle else default_ctle()
        par = measure(su, ctle)
    except Exception as e:   # noqa: BLE001 - every failure names the corner and exits non-zero
        print(f"linkparams failed at corner {args.corner}: {e}", file=sys.stderr)
        return 1
    print(summary(par))
    if args.json:
        Path(args.json).write_text(json.dumps(par))
    return 0


if __name__ == "__main__":
    sys.exit(main())
