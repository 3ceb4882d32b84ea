"""The lane benches: `model` (the link model and the logic against it) and `lane` (the same, then the
corner's whole transistor lane with the logic's codes), pad to the logic's PRBS7 checker.

    python3 -m comet.lane --bench model         # in a sign-off run: corner, header, cells and folder
    python3 -m comet.lane --bench lane          # from SIGNOFF_CORNER, _HEADER, _NETLIST and _DIR
    python3 -m comet.lane --corner tt           # outside one (the lane bench): header from the kit
    python3 -m comet.lane --corner tt --behavioural all        # the lane on behavioural views

Both benches first train the lane as a part would (architecture, "Training"), all on the Tx's time
origin (design review R2):
1. The model's parameters at this corner (comet.linkparams): the slicer's decision instant, the data
   path's pulse response at the data-slicer input at the register-default CTLE codes (rtl/regs.sv),
   the decision instant of all 64 interpolator codes (F4), the DACs' input-referred transfers and
   the slicers' nominal offsets. The lane bench takes the corner's committed set (comet/params, made
   by comet.paramgen with these decks) when its digest says it was made from the present netlists,
   drawing, measuring code and CTLE codes (`model_params_measured = 0`); the model bench measures.
2. The logic itself (rtl/, comet_rx_logic under Icarus and cocotb, tb/bench_link.py) against the
   bit-by-bit model (comet.model) built from them: bring-up to READY at 0 ppm, then 1000 ck125
   words for the loop to settle and 2000 more whose most-used interpolator code and thresholds are
   the corner's codes (tb/bench_link.py, train; the codes at READY are printed beside them, and
   codes.json in the run's folder holds both with the digests of rtl/ and of the parameter set);
   then bring-up and 2 x 10^5 bits at +200 and at -200 ppm, whose visited phases give the
   error-rate estimate `ber_decades` (the worse of the two), with 0.02 UI rms RJ, 2 mV rms noise
   and the rows' offset limits (12 mV slicer, 20 mV CTLE). The `lane` bench runs the 0 ppm
   training alone, for its codes: `ber_decades` and the other +-200 ppm figures (slips, errors,
   phase spread) come from the `model` bench only.
The `lane` bench then runs the whole transistor lane with the settled codes (interpolator code,
trims, thresholds; CTLE codes from the register defaults): run-in at 0 V differential, a known
pattern (bit order, R1), then PRBS7, checked by the RTL gearbox and PRBS7 checker (Icarus). It
compares the eye at the data-slicer input with the model's at the same phases, bits and codes
(`eye_model_error_pct`), prints the settled loop's mean phase beside the centre of the model's 1e-12
bathtub and the margin to its nearer edge (F2, T5, X1), and runs the lane's own data and error words
through the RTL phase detector (rtl/mm_pd.sv): its vote balance, turned into codes by the model's
vote-against-code curve, is `r2_code_error` (R2, P2).

Every deck joins the equal parallel fingers of a subcircuit into one instance (merge_parallel), so
the extracted front end's 384 fingers become 34 instances. With the kit's mismatch off, as in both
benches, the circuit equations stay the same. A deck whose header turns mismatch on keeps the cells
as given.

Figures are printed as `name = value`; a failed simulation, a training run that does not reach READY,
or garbled output exits non-zero naming the corner and the deck, and prints no figure.
"""
import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from comet import corners, model, ngspice, paramgen, rtlcheck, training
from comet.measure import crossings, eye_height
from comet.spiceout import read_wrdata, SpiceOutputError
from comet.tx import prbs7, tx_pwl

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
TCK = 2 * UI
# The sign-off's cells: the drawn front end and the nine other leaf blocks. The front end's own leaf
# blocks are simulated in its extracted netlist, or on its schematic (design work).
BLOCKS = ["frontend", "ctle1", "ctle2", "pi", "clkbuf", "sa_latch", "dac_trim6", "dac_thr7", "deser4",
          "clkdiv4"]
FRONTEND_LEAVES = ["esd_clamp", "rail_clamp", "rx_term"]
EXTRACTED = {"frontend": ROOT / "build" / "extracted" / "frontend.spice"}   # signoff extract's output
LANE_CLOCKS = ROOT / "benches" / "lane_clocks.spice"  # clkbuf from stage 2 on, the lane's clock nets
LEVELS = ["wire", "frontend", "slicer_data", "slicer_err", "rx_afe", "rx_lane"]

# Bench timing (counts, not seconds)
T_IDLE = 2e-9             # Tx at 0 V differential through the operating point and this run-in (R5)
RUN_IN_BITS = 8           # alternating bits ahead of the pattern, to settle the CTLE
PATTERN = [1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 1,
           0, 1, 1, 0, 0, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0, 1]  # 32 bits, not equal to itself with pairs swapped
PRBS_BITS = 224           # PRBS7 after the pattern: 14 words of 16, of which the checker compares >= 127 bits
TAIL_BITS = 32            # the channel's 9.7 ns delay and the deserialiser pipeline
TX_SEED = 0x5A            # start state of the bench Tx's PRBS7 generator
CLK_PERIODS_PER_CODE = 3  # clock-path table (the anchor): periods a code, the last one measured; a
                          # quadrant code flips a sign, whose kick lasts about 2 ns (note model-clock-sign-flip)
R2_CODES = 6              # the model's vote-against-code curve: the settled code +-6
R2_WORDS = 250            # ck250 words of the model a code for that curve
TMAX = 20e-12             # largest transient step; edges take smaller ones by truncation error
CLOCK_NETS_DELAY = 0.14e-9  # clock_nets' ideal mid-edge to ck0's vdd/2 crossing: 0.13 / 0.17 / 0.11 ns
                            # at tt / ss / ff with the lane's loads


class LaneError(RuntimeError):
    pass


# ----------------------------------------------------------------------------------------------
# set-up of a run

class Setup:
    def __init__(self, args):
        env = os.environ
        self.signoff = "SIGNOFF_CORNER" in env
        self.views = "transistor lane, the sign-off's netlists (front end extracted once drawn)"
        if self.signoff:
            for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
                if not env.get(k):
                    raise LaneError(f"{k} is not set in a sign-off run")
            self.corner = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.header = Path(env["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(env["SIGNOFF_NETLIST"]).read_text()
            self.workdir = Path(env["SIGNOFF_DIR"])
            if args.behavioural:
                raise LaneError("--behavioural is for design work, not for a sign-off run")
        else:
            self.corner = args.corner
            self.vdd = corners.CORNERS[self.corner].vdd
            self.header = corners.header_text(self.corner)
            self.workdir = Path(args.workdir or ROOT / "build" / "lane" / self.corner)
            frontend = getattr(args, "frontend", "extracted") or "extracted"
            self.cells = self.cell_text(args.behavioural, frontend)
            self.views = f"transistor lane, front end {frontend}, other blocks schematic"
            if args.behavioural:
                self.views += f"; behavioural: {args.behavioural}"
        missing = [b for b in BLOCKS if f".subckt {b} " not in self.cells.lower()]
        if missing:
            raise LaneError(f"cells missing from the netlist: {', '.join(missing)}")
        # a level that is a cell (the drawn front end) comes with the cells, not from blocks/levels
        self.levels = "".join(self.level_text(n) for n in LEVELS
                              if f".subckt {n} " not in self.cells.lower())
        # bench parts: Tx, board (coupling caps, bond pads) and the stripline; their own .include
        # lines point beside them, so the texts are joined here instead
        self.channel = "".join(
            "".join(l + "\n" for l in (ROOT / "channel" / f).read_text().splitlines()
                    if not l.lower().startswith(".include"))
            for f in ("bench_tx.spice", "board.spice", "stripline.spice"))
        self.workdir.mkdir(parents=True, exist_ok=True)

    @staticmethod
    def cell_text(behavioural, frontend="extracted"):
        """The cells outside a sign-off run. frontend: 'extracted' (build/extracted/frontend.spice,
        from `make extract`) or 'schematic' (its level and leaf blocks); a behavioural view of one of
        its leaf blocks puts the front end on its schematic level."""
        leaves = FRONTEND_LEAVES + BLOCKS[1:]
        beh = set()
        if behavioural:
            beh = set(leaves) if behavioural == "all" else set(behavioural.split(","))
            unknown = beh - set(leaves)
            if unknown:
                raise LaneError(f"unknown blocks: {', '.join(sorted(unknown))}")
        if frontend not in ("extracted", "schematic"):
            raise LaneError(f"front end view {frontend!r}: extracted or schematic")
        names = BLOCKS[1:]
        out = []
        if frontend == "extracted" and not beh & set(FRONTEND_LEAVES):
            path = EXTRACTED["frontend"]
            if not path.exists():
                raise LaneError(f"no extracted front end: {path} is missing (make extract)")
            out.append(path.read_text())
        else:
            out.append((ROOT / "blocks" / "levels" / "frontend.spice").read_text())
            names = FRONTEND_LEAVES + names
        for b in names:
            path = ROOT / "blocks" / ("behavioural" if b in beh else "") / f"{b}.spice"
            if not path.exists():
                raise LaneError(f"no view of {b}: {path} is missing")
            out.append(path.read_text())
        return "\n".join(out)

    @staticmethod
    def level_text(name):
        dirs = [ROOT / "blocks" / "levels"]
        extra = os.environ.get("COMET_LEVELS_EXTRA")   # design work only: levels not yet written
        if extra:
            dirs.append(Path(extra))
        for d in dirs:
            p = d / f"{name}.spice"
            if p.exists():
                return p.read_text()
        raise LaneError(f"level {name} is missing from blocks/levels")

    def deck(self, title, body, control, klu=False):
        cells = self.cells
        if mismatch_off(self.header + body):
            cells = merge_parallel(cells)
        return "\n".join([f"* comet-rx lane bench: {title} at {self.corner}", self.header,
                          cells, self.levels, self.channel, body,
                          ngspice.control_block(control, klu), ".end\n"])

    def sim(self, name, title, body, control, outputs, klu=False):
        text = self.deck(title, body, control, klu)
        log = ngspice.run(text, self.workdir, name, self.corner)
        res = {}
        for key, fname in outputs.items():
            path = self.workdir / fname
            if not path.exists():
                raise LaneError(f"corner {self.corner}, deck {self.workdir / name}.sp: "
                                f"ngspice wrote no {fname}")
            try:
                hdr, data = read_wrdata(path)
            except SpiceOutputError as e:
                raise LaneError(f"corner {self.corner}, deck {self.workdir / name}.sp: {e}")
            res[key] = (hdr, data)
        return res, log

    def sim_klu(self, name, title, body, control, outputs):
        """sim on KLU, for the whole-lane decks: (results, log, 1), or (results, log, 0) from the
        default solver where KLU stopped.

        KLU factors the whole lane's matrix in about a quarter of the default solver's time and
        gives the same waveforms there (docs/notes/lane-bench-cost.md). It is not used on the
        smaller decks: on the pulse deck it stops at the first step (lane-klu.md), and on the
        64-code clock deck it found another operating point with the clocks stalled."""
        try:
            res, log = self.sim(name, title, body, control, outputs, klu=True)
            return res, log, 1
        except ngspice.SimulationError:
            res, log = self.sim(name, title, body, control, outputs)
            return res, log, 0


# ----------------------------------------------------------------------------------------------
# parallel fingers

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)


def mismatch_off(text):
    """True when the kit's mismatch is off in TEXT: ngspice keeps the last MC_MM_SWITCH assignment."""
    found = re.findall(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
    return bool(found) and found[-1] in ("0", "{0}", "'0'")


def merge_parallel(cells):
    """CELLS with the equal MOS fingers of each subcircuit joined: instances of one kit model on the
    same four nets in the same order, with the same parameters and no m or mult of their own, become
    the first of them with m=N mult=N.

    The extracted front end carries 384 such fingers (the rail clamp's 320, the pad clamps, the
    clamp's driver and trigger). N equal devices in parallel carry N times one device's currents and
    charges, so the circuit equations are unchanged, with mismatch off. The kit uses mult only to scale
    the mismatch terms, so this is done only for decks whose header keeps MC_MM_SWITCH at 0
    (Setup.deck). A device followed by a continuation line is left alone."""
    lines = cells.splitlines()
    drop, count, first = set(), {}, {}
    sub = None
    for i, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            sub = i
            continue
        if low.startswith(".ends"):
            sub = None
            continue
        if sub is None or not low.startswith("x"):
            continue
        if i + 1 < len(lines) and lines[i + 1].lstrip().startswith("+"):
            continue
        words = line.split()
        if len(words) < 7 or not MOS_MODEL.match(words[5]) or "=" in "".join(words[1:6]):
            continue
        params = dict(w.lower().split("=", 1) for w in words[6:] if "=" in w)
        if len(params) != len(words) - 6 or "m" in params or "mult" in params:
            continue
        key = (sub, tuple(w.lower() for w in words[1:6]), tuple(sorted(params.items())))
        if key in first:
            count[key] += 1
            drop.add(i)
        else:
            first[key], count[key] = i, 1
    if not drop:
        return cells
    for key, i in first.items():
        if count[key] > 1:
            lines[i] += f" m={count[key]} mult={count[key]}"
    return "\n".join(l for i, l in enumerate(lines) if i not in drop) + "\n"


def vec(res, key, name, tstop=None):
    hdr, data = res[key]
    names = [h.lower() for h in hdr]
    if name.lower() not in names:
        raise LaneError(f"vector {name} missing from {key} (have {', '.join(hdr)})")
    t = data[:, 0]
    if tstop is not None and t[-1] < tstop * 0.999:
        raise LaneError(f"{key}: the transient stopped at {t[-1]:.4g} s, before {tstop:.4g} s")
    return t, data[:, names.index(name.lower())]


# ----------------------------------------------------------------------------------------------
# sources

def bit_sources(prefix, nodes, value_bits, vdd):
    return "".join(f"V{prefix}{n} {n} 0 {vdd if b else 0}\n" for n, b in zip(nodes, value_bits))


def code_bits(code, width):
    return [(code >> (width - 1 - i)) & 1 for i in range(width)]


def pi_bits(code):
    """isgn, qsgn, w15..w0 for a code, as the pi table in docs/interfaces.md."""
    q, k = divmod(code % 64, 16)
    isgn, qsgn = [(0, 0), (1, 0), (1, 1), (0, 1)][q]
    n_i = 16 - k if q in (0, 2) else k
    return [isgn, qsgn] + [1 if j < n_i else 0 for j in range(15, -1, -1)]


PI_NODES = ["isgn", "qsgn"] + [f"w{j}" for j in range(15, -1, -1)]
LANE_PORTS = ("padp padn ckip ckin ckqp ckqn a3 a2 a1 a0 c3 c2 c1 c0 " + " ".join(PI_NODES) +
              " te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0"
              " he6 he5 he4 he3 he2 he1 he0 ho6 ho5 ho4 ho3 ho2 ho1 ho0 cal rstb ib1 ib2 ibpi"
              " deq3 deq2 deq1 deq0 doq3 doq2 doq1 doq0 eeq3 eeq2 eeq1 eeq0"
              " eoq3 eoq2 eoq1 eoq0 ck250 vdd 0")


def supplies(vdd):
    # the three 50 uA references are drawn from the same supply, so they count in the energy
    return (f"Vvdd vdd 0 {vdd}\n"
            "Iib1 vdd ib1 50u\nIib2 vdd ib2 50u\nIibpi vdd ibpi 50u\n")


IQ_SOURCE_OHM = 50          # the I/Q generator's source impedance, each of the four lines
R_CTLE2 = 428               # ctle2's load a side: the source resistance the slicers see


def iq_sources():
    # 1 GHz quadrature, 0.6 Vppd differential around 1.3 V; Q lags I by 90 degrees. Phase 0 at t = 0
    # at the generator, whose 50 ohm each line sees the pi's code-dependent input load behind it.
    out = ""
    for node, deg in (("ckip", 0), ("ckin", 180), ("ckqp", -90), ("ckqn", 90)):
        out += (f"V{node} {node}_src 0 SIN(1.3 0.15 1G 0 0 {deg})\n"
                f"R{node} {node}_src {node} {IQ_SOURCE_OHM}\n")
    return out


def wire_lines(levels, *nets):
    """The wire-level instances that the levels text puts on NETS (the lane's estimated routes), for
    decks that rebuild part of the lane around its blocks."""
    out = []
    for net in nets:
        hits = [l for l in levels.splitlines()
                if l.split()[:1] and l.split()[0].lower().startswith("xw") and l.split()[1:2] == [net]]
        if len(hits) != 1:
            raise LaneError(f"no single wire on net {net} in the levels ({len(hits)} found)")
        out.append(hits[0].replace(" vss ", " 0 ") + "\n")
    return "".join(out)


def ctle_sources(vdd, ctle):
    return (bit_sources("", ["a3", "a2", "a1", "a0"], code_bits(ctle[0], 4), vdd) +
            bit_sources("", ["c3", "c2", "c1", "c0"], code_bits(ctle[1], 4), vdd))


def slicer_code_sources(vdd, trim=(32, 32), thr=(64, 64), cal=0):
    """Trims (even, odd data slicer) and thresholds (even, odd error slicer); mid codes by default
    (the measurement decks), the logic's codes in the lane run."""
    s = ""
    for p, c in zip(("te", "to"), trim):
        s += bit_sources("", [f"{p}{i}" for i in range(5, -1, -1)], code_bits(c, 6), vdd)
    for p, c in zip(("he", "ho"), thr):
        s += bit_sources("", [f"{p}{i}" for i in range(6, -1, -1)], code_bits(c, 7), vdd)
    return s + f"Vcal cal 0 {vdd if cal else 0}\n"


def code_sources(vdd, ctle, pi_code, trim, thr):
    return (ctle_sources(vdd, ctle) + bit_sources("", PI_NODES, pi_bits(pi_code), vdd) +
            slicer_code_sources(vdd, trim, thr))


def tx_source(bits, t0, idle_after=None):
    """Bench Tx (channel/bench_tx.spice) on the board: 0 V differential until t0 (R5), then BITS."""
    pts = tx_pwl(bits, ui=UI, tr=30e-12, t0=0.0, idle_before=t0, idle_after=idle_after)
    pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)
    return (f"Vtxctl txctl 0 PWL({pwl})\n"
            "Xtx txp txn txctl bench_tx\n"
            "Xboard txp txn padp padn board\n")


# ----------------------------------------------------------------------------------------------
# step 1: decision instant of the slicer against its clock

def aperture(su):
    """Delay from the slicer clock's vdd/2 crossing to the instant whose input decides.

    The slicer under test is a data slicer on ck0 of the lane's clock nets, with the latches of the
    lane's other three slicers as the clock's loads. Those sit on a pair of their own, 100 mV apart,
    so their kickback stays off the input under test and they decide quickly, and their thresholds
    come from the DACs' common mode through the DACs' output resistance (about 10 kohm). Each data
    step is placed against ck0's expected crossing, and each decision is then taken against ck0's
    simulated one."""
    cm, amp = 1.25, 0.05
    offsets = np.arange(-80e-12, 81e-12, 4e-12)
    t_first = 2e-9
    pts = [(0.0, -amp)]
    edges = []
    for i, off in enumerate(offsets):
        te = t_first + i * TCK                       # expected ck0 rising edge (vdd/2) of cycle i
        edges.append(te)
        ts = te + off                                 # data steps up here ...
        pts += [(ts - 1e-12, -amp), (ts, amp), (te + 0.45e-9, amp), (te + 0.46e-9, -amp)]
    pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)
    tstop = t_first + len(offsets) * TCK
    loads = "".join(f"Rt{s}p tr t{s}p 10k\nRt{s}n tr t{s}n 10k\n"
                    f"X{s} lip lin t{s}p t{s}n {ck} {s} {s}b vdd 0 sa_latch\n"
                    for s, ck in (("see", "ck0"), ("sdo", "ck180"), ("seo", "ck180")))
    body = (supplies(su.vdd) +
            f"Vd d 0 PWL({pwl})\nBip sp 0 V={cm}+v(d)/2\nBin sn 0 V={cm}-v(d)/2\n"
            f"Rp sp inp {R_CTLE2}\nRn sn inn {R_CTLE2}\n"
            "* static levels: the load latches' pair and thresholds, codes and cal\n"
            f"Vlp lp 0 {cm + 0.05}\nVln ln 0 {cm - 0.05}\n"
            f"Rlp lp lip {R_CTLE2}\nRln ln lin {R_CTLE2}\n"
            f"Vtr tr 0 {0.65 * su.vdd:.4f}\n"
            "Vcal cal 0 0\n" + bit_sources("", [f"t{i}" for i in range(5, -1, -1)], code_bits(32, 6), su.vdd) +
            "Xs inp inn ck0 t5 t4 t3 t2 t1 t0 outp outn vdd 0 slicer_data\n" + loads +
            output_loads("outp", "see", "sdo", "seo") +
            clock_nets(su.vdd, t_first) + LANE_CLOCKS.read_text())
    ctl = ["save v(ck0) v(outp) v(outn)", f"tran 1p {tstop:.6e}",
           "wrdata aperture.txt v(ck0) v(outp) v(outn)"]
    res, _ = su.sim("aperture", "slicer decision instant", body, ctl, {"ap": "aperture.txt"})
    t, ck = vec(res, "ap", "v(ck0)", tstop)
    _, op = vec(res, "ap", "v(outp)")
    _, on = vec(res, "ap", "v(outn)")
    rises = crossings(t, ck, su.vdd / 2, "rise")
    dec, delay = [], []
    for te, off in zip(edges, offsets):
        near = rises[np.abs(rises - te) < TCK / 4]
        if len(near) != 1:
            raise LaneError(f"corner {su.corner}, deck {su.workdir / 'aperture'}.sp: {len(near)} ck0 "
                            f"rising edges within a quarter period of {te * 1e9:.3f} ns")
        k = np.searchsorted(t, near[0] + 0.4e-9)
        dec.append(1 if op[k] - on[k] > 0 else 0)
        delay.append(te + off - near[0])             # data step after the simulated crossing
    dec, delay = np.array(dec), np.array(delay)
    # decisions are 1 where the step came before the sampling instant (early offsets)
    if dec[0] != 1 or dec[-1] != 0:
        raise LaneError(f"corner {su.corner}: the slicer's decision did not flip across the "
                        f"swept step ({''.join(map(str, dec))})")
    flip = np.argmax(dec == 0)
    return float((delay[flip - 1] + delay[flip]) / 2)


def clock_nets(vdd, t_cross):
    """The lane's clock nets (LANE_CLOCKS' cknets) from an ideal edge pair, placed so that ck0 rises
    through vdd/2 near T_CROSS and each period after it."""
    start = t_cross - CLOCK_NETS_DELAY - 15e-12
    return (f"Vbp bp 0 PULSE({vdd} 0 {start:.6e} 30p 30p {UI - 30e-12:.6e} {TCK:.6e})\n"
            f"Vbn bn 0 PULSE(0 {vdd} {start:.6e} 30p 30p {UI - 30e-12:.6e} {TCK:.6e})\n"
            "Xck bp bn ck0 ck180 vdd 0 cknets\n")


def output_loads(*nets):
    """Each slicer output as in the lane: rx_lane's 20 um wire and a deserialiser's data pin."""
    return "".join(f"Xw{n} {n} 0 wire um=20\nXp{n} {n} vdd 0 dpin\n" for n in nets)


# ----------------------------------------------------------------------------------------------
# step 3: clock path per code

def clock_table(su, t_ap, codes, name, ctle=(8, 8)):
    """Decision instants of ck0 and ck180, modulo the 1 GHz period, for each code in CODES.

    The codes are applied in the order given, each for CLK_PERIODS_PER_CODE periods, in the whole
    lane deck with its pads idle (loaded as in the lane). The instant of a code is its last rising
    edge, plus the slicer's decision offset, on the I source's time origin (t = 0).
    """
    tcode = CLK_PERIODS_PER_CODE * TCK
    t_start = 3e-9
    lines = []
    for idx, node in enumerate(PI_NODES):
        pts = []
        prev = None
        for k, c in enumerate(codes):
            v = su.vdd if pi_bits(c)[idx] else 0.0
            t = t_start + k * tcode
            if prev is None:
                pts.append((0.0, v))
            elif v != prev:
                pts += [(t, prev), (t + 20e-12, v)]
            prev = v
        if len(pts) == 1:
            pts.append((1e-6, pts[0][1]))
        lines.append(f"V{node} {node} 0 PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in pts) + ")\n")
    body = (supplies(su.vdd) + iq_sources() + "".join(lines) +
            ctle_sources(su.vdd, ctle) + slicer_code_sources(su.vdd) +
            f"Vrstb rstb 0 PWL(0 0 1n 0 1.02n {su.vdd})\n"
            # pads idle: no Tx, the termination holds them at its common mode
            f"Xlane {LANE_PORTS} rx_lane\n")
    tstop = t_start + len(codes) * tcode
    ctl = ["save v(xlane.ck0) v(xlane.ck180)", f"tran 5p {tstop:.6e} 0 {TMAX:.3e}",
           f"wrdata {name}.txt v(xlane.ck0) v(xlane.ck180)"]
    res, _, _ = su.sim_klu(name, "clock path per code", body, ctl, {"ck": f"{name}.txt"})
    t, ck0 = vec(res, "ck", "v(xlane.ck0)", tstop)
    _, ck180 = vec(res, "ck", "v(xlane.ck180)")
    r0 = crossings(t, ck0, su.vdd / 2, "rise")
    r180 = crossings(t, ck180, su.vdd / 2, "rise")
    table = {}
    for k, c in enumerate(codes):
        lo = t_start + k * tcode + TCK / 2       # the first half period lets the new code through
        hi = t_start + (k + 1) * tcode
        e0 = r0[(r0 >= lo) & (r0 < hi)]
        e1 = r180[(r180 >= lo) & (r180 < hi)]
        if len(e0) == 0 or len(e1) == 0:
            raise LaneError(f"corner {su.corner}, deck {su.workdir / name}.sp: code {c}: no ck0 or "
                            f"ck180 rising edge while it was applied")
        table[c] = ((e0[-1] + t_ap) % TCK, (e1[-1] + t_ap) % TCK)
    return table


# ----------------------------------------------------------------------------------------------
# step 2: pulse response of the data path

def pulse_response(su, ctle, t0=2e-9, span_ui=36):
    """Response at the data-slicer input to one UI at +0.5 V (open circuit) from 0 V differential."""
    tstop = t0 + span_ui * UI
    body = (supplies(su.vdd) + tx_source([1], t0, idle_after=2 * UI) + ctle_sources(su.vdd, ctle) +
            slicer_code_sources(su.vdd) +
            # the lane's clock nets, driven by a copy of clkbuf so each corner has its edges
            f"Vbp bp 0 PULSE({su.vdd} 0 0.17n 30p 30p {UI - 30e-12:.6e} {TCK:.6e})\n"
            f"Vbn bn 0 PULSE(0 {su.vdd} 0.17n 30p 30p {UI - 30e-12:.6e} {TCK:.6e})\n"
            "Xck bp bn ck0 ck180 vdd 0 cknets\n" + LANE_CLOCKS.read_text() +
            "Xafe padp padn vsp vsn a3 a2 a1 a0 c3 c2 c1 c0 cal ib1 ib2 vdd 0 rx_afe\n"
            "Xsde vsp vsn ck0 te5 te4 te3 te2 te1 te0 sde sdeb vdd 0 slicer_data\n"
            "Xsdo vsp vsn ck180 to5 to4 to3 to2 to1 to0 sdo sdob vdd 0 slicer_data\n"
            "Xsee vsp vsn ck0 he6 he5 he4 he3 he2 he1 he0 see seeb vdd 0 slicer_err\n"
            "Xseo vsp vsn ck180 ho6 ho5 ho4 ho3 ho2 ho1 ho0 seo seob vdd 0 slicer_err\n" +
            wire_lines(su.levels, "vsp", "vsn"))
    # a pulse train would mix the slicers' kickback in; the pulse is the response minus the idle level
    name = f"pulse_{ctle[0]}_{ctle[1]}"
    ctl = ["save v(vsp) v(vsn)", f"tran 5p {tstop:.6e} 0 {TMAX:.3e}",
           f"wrdata {name}.txt v(vsp) v(vsn)"]
    res, _ = su.sim(name, f"pulse response, ctle codes {ctle}", body, ctl, {"p": f"{name}.txt"})
    t, vp = vec(res, "p", "v(vsp)", tstop)
    _, vn = vec(res, "p", "v(vsn)")
    vd = vp - vn
    # the slicers' clocks kick back on the input at 1 GHz: take the idle level per clock phase
    tt = np.arange(0, span_ui * UI, 2e-12)
    base_t = np.arange(t0 - 4 * TCK, t0, 2e-12)
    base = np.interp(base_t, t, vd)
    # idle waveform, periodic in TCK, removed from the response
    ph = np.mod(base_t, TCK)
    order = np.argsort(ph)
    idle = np.interp(np.mod(t0 + tt, TCK), ph[order], base[order])
    p = np.interp(t0 + tt, t, vd) - idle
    return tt, p


# ----------------------------------------------------------------------------------------------
# step 4: the whole lane

def lane_run(su, ctle, code, trim, thr):
    prbs = prbs7(PRBS_BITS, TX_SEED)
    bits = [0, 1] * (RUN_IN_BITS // 2) + PATTERN + list(prbs) + [0, 1] * (TAIL_BITS // 2)
    # the run-in is at 0 V differential; its toggling bits start after t0 only as the preamble
    t0 = T_IDLE
    tstop = t0 + len(bits) * UI
    body = (supplies(su.vdd) + iq_sources() + code_sources(su.vdd, ctle, code, trim, thr) +
            f"Vrstb rstb 0 PWL(0 0 2n 0 2.02n {su.vdd})\n" + tx_source(bits, t0) +
            f"Xlane {LANE_PORTS} rx_lane\n")
    probes = ["v(xlane.vsp)", "v(xlane.vsn)", "v(xlane.ck0)", "v(xlane.ck180)",
              "v(xlane.sde)", "v(xlane.sdo)", "v(xlane.see)", "v(xlane.seo)",
              "v(xlane.ld0)", "v(xlane.ld180)", "v(ck250)"]
    for d in ("de", "do", "ee", "eo"):
        probes += [f"v(xlane.x{d}.s{i})" for i in range(4)]
        probes += [f"v({d}q{i})" for i in range(4)]
    probes += ["i(vvdd)", "v(txp)", "v(xboard.cp)", "v(txn)", "v(xboard.cn)"]
    ctl = ["save " + " ".join(probes), f"tran 5p {tstop:.6e} 0 {TMAX:.3e}",
           "wrdata lane.txt " + " ".join(probes)]
    res, _, klu = su.sim_klu("lane", "whole lane", body, ctl, {"lane": "lane.txt"})
    return res, bits, t0, tstop, klu


def transitions(t, v, level):
    return np.sort(np.concatenate([crossings(t, v, level, "rise"), crossings(t, v, level, "fall")]))


def margins(edges, changes, t_lo, t_hi):
    """Worst setup (edge - last change before it) and hold (next change - edge) over the edges.

    Both are windows at the pins: the clock edge at the receiving block's pin against the changes of
    its data pin. The receiving flip-flop's own setup and hold are not subtracted here.
    """
    setup, hold = np.inf, np.inf
    for e in edges[(edges > t_lo) & (edges < t_hi)]:
        before = changes[changes < e]
        after = changes[changes >= e]
        if len(before):
            setup = min(setup, e - before[-1])
        if len(after):
            hold = min(hold, after[0] - e)
    return setup, hold


def analyse_lane(su, res, bits, t0, tstop, t_ap, phase_target):
    v = su.vdd
    g = lambda n: vec(res, "lane", n, tstop if n == "v(xlane.vsp)" else None)  # noqa: E731
    t, vsp = g("v(xlane.vsp)")
    _, vsn = g("v(xlane.vsn)")
    _, ck0 = g("v(xlane.ck0)")
    _, ck180 = g("v(xlane.ck180)")
    _, ck250 = g("v(ck250)")
    r0, f0 = crossings(t, ck0, v / 2, "rise"), crossings(t, ck0, v / 2, "fall")
    r180, f180 = crossings(t, ck180, v / 2, "rise"), crossings(t, ck180, v / 2, "fall")
    r250 = crossings(t, ck250, v / 2, "rise")
    fig = {}

    # capture the nibbles at each ck250 rising edge
    def level(name, ts):
        _, x = g(name)
        return (np.interp(ts, t, x) > v / 2).astype(int)
    q = {d: np.array([level(f"v({d}q{i})", r250) for i in range(4)]) for d in ("de", "do", "ee", "eo")}
    data8 = [sum(int(q["de"][i][k]) << (2 * i) | int(q["do"][i][k]) << (2 * i + 1) for i in range(4))
             for k in range(len(r250))]
    err8 = [sum(int(q["ee"][i][k]) << (2 * i) | int(q["eo"][i][k]) << (2 * i + 1) for i in range(4))
            for k in range(len(r250))]
    stream = []
    for w in data8:
        stream += [(w >> i) & 1 for i in range(8)]

    # bit order: the known pattern, in order, somewhere in the captured stream (design review R1)
    pat = PATTERN
    pos = [i for i in range(len(stream) - len(pat) + 1) if stream[i:i + len(pat)] == pat]
    fig["bit_order_ok"] = 1 if len(pos) == 1 else 0
    if len(pos) != 1:
        return fig, data8, err8, None
    # captured bit index i  <->  Tx bit index i - pos + index of the pattern in the Tx bits
    tx_pat = RUN_IN_BITS
    shift = pos[0] - tx_pat
    prbs_lo = tx_pat + len(PATTERN)
    prbs_hi = prbs_lo + PRBS_BITS
    # words wholly inside the PRBS section
    w_first = -(-(prbs_lo + shift) // 8)
    w_last = (prbs_hi + shift) // 8 - 1
    if w_last - w_first < 4:
        raise LaneError(f"corner {su.corner}: only {w_last - w_first + 1} captured words in the PRBS")
    fig["_words"] = (w_first, w_last)
    # direct comparison with the Tx bits, as a cross-check of the RTL checker
    cmp = [stream[i] != bits[i - shift] for i in range(w_first * 8, (w_last + 1) * 8)]
    fig["tx_compare_errors"] = int(sum(cmp))
    fig["tx_compare_bits"] = len(cmp)

    # eye at the data-slicer input, at the decision instants used, over the PRBS section
    vd = vsp - vsn
    t_prbs0 = t0 + prbs_lo * UI
    t_prbs1 = t0 + prbs_hi * UI
    inst = np.concatenate([r0, r180]) + t_ap
    on_ck0 = np.concatenate([np.ones(len(r0), bool), np.zeros(len(r180), bool)])
    order = np.argsort(inst)
    inst, on_ck0 = inst[order], on_ck0[order]
    keep = (inst > t_prbs0 + 20 * UI) & (inst < t_prbs1)
    inst, on_ck0 = inst[keep], on_ck0[keep]
    # which Tx bit each instant samples: the one that started one sampling delay (the pulse
    # response's, channel included) earlier
    kbit = np.round((inst - t0 - phase_target) / UI).astype(int)
    ok = (kbit >= prbs_lo) & (kbit < prbs_hi)
    samples = np.interp(inst[ok], t, vd)
    labels = np.array([bits[k] for k in kbit[ok]])
    fig["eye_height_mv"] = eye_height(samples, labels) * 1e3
    fig["_samples"] = (kbit[ok], on_ck0[ok], samples)
    ph = np.mod(inst[ok] - t0, UI)
    fig["phase_lane_ps"] = float(np.angle(np.mean(np.exp(2j * np.pi * ph / UI))) / (2 * np.pi) % 1 * UI * 1e12)

    # hand-off margins (design review R1), worst of even and odd, data and error
    lo, hi = t0 + phase_target - 2e-9, tstop - 2e-9     # from just before the first bit arrives
    worst = {}
    def upd(name, s, h):
        a, b = worst.get(name, (np.inf, np.inf))
        worst[name] = (min(a, s), min(b, h))
    _, ld0 = g("v(xlane.ld0)")
    _, ld180 = g("v(xlane.ld180)")
    ld0_hi = lambda te: np.interp(te, t, ld0) > v / 2    # noqa: E731
    ld180_hi = lambda te: np.interp(te, t, ld180) > v / 2  # noqa: E731
    load0 = np.array([e for e in r0 if ld0_hi(e)])
    load180 = np.array([e for e in r180 if ld180_hi(e)])
    for d, sl, fall, loads in (("de", "sde", f0, load0), ("do", "sdo", f180, load180),
                               ("ee", "see", f0, load0), ("eo", "seo", f180, load180)):
        _, s = g(f"v(xlane.{sl})")
        upd("slicer_shift", *margins(fall, transitions(t, s, v / 2), lo, hi))
        sch = np.sort(np.concatenate([transitions(t, g(f"v(xlane.x{d}.s{i})")[1], v / 2)
                                      for i in range(4)]))
        upd("shift_load", *margins(loads, sch, lo, hi))
        qch = np.sort(np.concatenate([transitions(t, g(f"v({d}q{i})")[1], v / 2) for i in range(4)]))
        upd("load_capture", *margins(r250, qch, lo, hi))
    upd("ld_enable", *margins(r0, transitions(t, ld0, v / 2), lo, hi))
    upd("ld_enable", *margins(r180, transitions(t, ld180, v / 2), lo, hi))
    for k, (s, h) in worst.items():
        fig[f"handoff_{k}_setup_ps"] = s * 1e12
        fig[f"handoff_{k}_hold_ps"] = h * 1e12

    # energy per bit over the PRBS section: supply energy, the 50 uA references included
    _, ivdd = g("i(vvdd)")
    m = (t >= t_prbs0) & (t <= t_prbs1)
    e = -np.trapezoid(ivdd[m], t[m]) * v
    fig["energy_pj"] = e / PRBS_BITS * 1e12
    fig["power_mw"] = e / (t_prbs1 - t_prbs0) * 1e3

    # coupling caps' initial differential voltage (design review R5)
    vals = {n: g(f"v({n})")[1][0] for n in ("txp", "xboard.cp", "txn", "xboard.cn")}
    fig["cap_initial_diff_mv"] = abs((vals["txp"] - vals["xboard.cp"]) -
                                     (vals["txn"] - vals["xboard.cn"])) * 1e3
    return fig, data8, err8, (w_first, w_last)


# ----------------------------------------------------------------------------------------------

COMMITTED_VIEWS = "transistor lane, front end extracted, other blocks schematic"


def committed_params(su, ctle):
    """This corner's committed parameter set (comet/params, written by comet.paramgen from the same
    measurement) if it was made from these very sources: its digest over the netlists, the channel,
    the front end's drawing and the CTLE codes equals theirs now, and its corner, supply and views are
    this run's (the front end extracted, the other blocks on their schematics; a sign-off run of this
    project's configuration simulates exactly those). Otherwise None: the set is measured anew."""
    path = paramgen.PARAMS / f"{su.corner}.json"
    if not path.is_file():
        return None
    doc = json.loads(path.read_text())
    views_ok = (su.views.startswith("transistor lane, the sign-off's netlists") if su.signoff
                else su.views == COMMITTED_VIEWS)
    if (doc.get("digest") != paramgen.digest(ctle) or doc.get("corner") != su.corner
            or tuple(doc.get("ctle", ())) != tuple(ctle) or doc.get("views") != COMMITTED_VIEWS
            or not views_ok or abs(su.vdd - corners.CORNERS[su.corner].vdd) > 1e-9):
        return None
    return {k: v for k, v in doc.items() if not k.startswith("_") and k != "digest"}


def train(su, log, reuse=False, ppm=True):
    """Steps 1 and 2 of the docstring: the model's parameters at this corner and the logic against
    the model. Returns (par, raw parameters, training results, figures). With reuse (the lane bench),
    the corner's committed parameter set stands in for step 1 when it is current (committed_params):
    the same decks on the same netlists, measured when it was made; the model bench always measures.
    Without ppm, only the 0 ppm training runs (the lane bench's codes), and the +-200 ppm figures
    (ber_decades and the slips, errors and phase spread beside it) are not made."""
    from comet import linkparams           # it builds on this module's decks
    ctle = paramgen.default_ctle()
    raw = committed_params(su, ctle) if reuse else None
    measured = raw is None
    if measured:
        raw = linkparams.measure(su, ctle, log=log)
    path = su.workdir / "params.json"
    path.write_text(json.dumps(raw))
    par = model.LinkParams(raw)
    try:
        res = training.run(path, su.workdir, runs=training.RUNS if ppm else ["train"])
    except training.TrainingError as e:
        raise LaneError(f"corner {su.corner}: {e}") from None
    for run, r in res.items():
        if not (r["ready"] and not r["fault"]):
            raise LaneError(f"corner {su.corner}: the logic did not reach READY against the model "
                            f"in its {run} run (state {r['status']['state']}, fault cause "
                            f"{r['status']['fault_cause']}); see {su.workdir / 'link'}")
    tr = res["train"]
    at, st = tr["at_ready"], tr["settled"]
    code = st["pi_code"]
    step_h = float(np.mean(np.diff(par.thr_mv)))
    out = {
        "ctle1_code": at["ctle1_code"], "ctle2_code": at["ctle2_code"],
        "h0_mv": model.h0(par), "centre_ps": par.tau_c,
        "edge_left_ps": par.centre[1], "edge_right_ps": par.centre[2],
        "clock_max_step_ps": raw["clock_max_step_ps"], "clock_min_step_ps": raw["clock_min_step_ps"],
        "clock_anchor_error_ps": raw["clock_anchor_error_ps"],
        "thr_step_mv": step_h,
        "pi_code_ready": at["pi_code"], "thr_e_ready": at["thr_e"], "thr_o_ready": at["thr_o"],
        "pi_code": code, "code_share": st["code_share"],
        "trim_e": st["trim_e"], "trim_o": st["trim_o"], "trim_changes_after_ready": st["trim_changes"],
        "thr_e": st["thr_e"], "thr_o": st["thr_o"],
        "zero_e": at["zero_e"], "zero_o": at["zero_o"], "dlev_codes": at["dlev"],
        "dlev_mv": float(np.mean([par.thr_mv[at["zero_e"]] - par.thr_mv[at["thr_e"]],
                                  par.thr_mv[at["zero_o"]] - par.thr_mv[at["thr_o"]]])),
        # dLev's headroom: threshold codes left before thr = zero - dLev saturates at 0 (R4, P1)
        "dlev_headroom_codes": min(at["thr_e"], at["thr_o"]),
        "dlev_headroom_settled_codes": st["thr_min"],
        "cycles_to_ready": at["cycles_to_ready"],
        "settle_words": tr["settle_words"], "window_words": tr["window_words"],
    }
    # the CDR's phase against the bathtub's centre (F2, T5, X1): a code's decision instants in the
    # model's clock table, as the phase of the bit each samples; the settled loop's mean sampled phase
    def on_table(table, c):
        return par.tau_c + float(model.wrap(table[c] - par.tau_c, UI * 1e12))

    tau0, tau1 = on_table(par.ck0, code), on_table(par.ck180, code)
    ready0, ready1 = on_table(par.ck0, at["pi_code"]), on_table(par.ck180, at["pi_code"])
    out["cdr_phase_ck0_ps"], out["cdr_phase_ck180_ps"] = tau0, tau1
    out["cdr_ready_minus_centre_ps"] = (ready0 + ready1) / 2 - par.tau_c
    out["cdr_code_minus_centre_ps"] = (tau0 + tau1) / 2 - par.tau_c
    out["cdr_settled_phase_ps"] = st["phase_mean_ps"]
    out["cdr_settled_minus_centre_ps"] = st["minus_centre_ps"]
    out["cdr_settled_rms_ps"] = st["phase_rms_ps"]
    out["cdr_margin_ps"] = st["margin_ps"]
    out["eye_model_at_centre_mv"] = model.pulse_eye(par, par.tau_c)
    out["eye_model_at_cdr_mv"] = min(model.pulse_eye(par, tau0), model.pulse_eye(par, tau1))
    # the CDR's dither in the window (R7): codes visited, and their spread about the settled code
    hist = {int(k): v for k, v in st["code_histogram"].items()}
    cs = np.array(sorted(hist))
    spread = int(np.max(np.abs(model.wrap(cs - code, 64)))) if len(cs) else 0
    out["dither_codes"] = len(cs)
    out["dither_max_codes"] = spread
    out["model_errors_0ppm"] = st["data_errors"]
    if ppm:
        plus, minus = res["ppm_plus"], res["ppm_minus"]
        for name, r in (("plus", plus), ("minus", minus)):
            out[f"ber_decades_{name}200"] = r["ber_decades"]
            out[f"model_slips_{name}200"] = r["slips_twice"] + r["slips_skipped"]
            out[f"model_net_slip_{name}200"] = r["net_slip"]
            out[f"model_errors_{name}200"] = r["data_errors"] + r["prbs_errors"]
            out[f"phase_sd_{name}200_ps"] = r["phase_sd_ps"]
            out[f"model_bits_{name}200"] = r["bits"]
        out["ber_decades"] = min(plus["ber_decades"], minus["ber_decades"])
    out["model_cpu_s"] = raw["cpu_s"]
    out["model_params_measured"] = int(measured)   # 0: the committed set (comet/params), current
    record_codes(su, tr, out, None if measured else paramgen.PARAMS / f"{su.corner}.json")
    return par, raw, res, out


def record_codes(su, tr, out, committed=None):
    """codes.json in the run's folder: the codes at READY and settled, the settled phase, and the
    digests of rtl/ and of the parameter set they were trained on (T13). A digest is not a number,
    so it is written here and not printed as a figure. COMMITTED: the committed set that stood in for
    the measurement, if one did."""
    doc = {"corner": su.corner, "views": su.views,
           **{k: tr[k] for k in ("rtl_sha256", "rtl_files", "params_sha256", "params_source",
                                 "settle_words", "window_words")},
           "params_committed": None if committed is None else {
               "path": str(committed), "sha256": training.file_digest(committed)},
           "centre_ps": out["centre_ps"],
           "at_ready": tr["at_ready"], "settled": tr["settled"]}
    (su.workdir / "codes.json").write_text(json.dumps(doc, indent=1))


def model_eye(par, bits, t0, kbit, on_ck0, tau0, tau1):
    """The model's eye (mV) at the lane's bits and codes: each bit k that the lane sampled, at the
    phase that the settled code's table gives its clock (ck0: tau0, ck180: tau1; ps from the bit's
    start); idle (0 V differential) before the first Tx bit, as in the lane."""
    s = 2.0 * np.asarray(bits, dtype=float) - 1.0
    v = np.empty(len(kbit))
    for i, (k, c0) in enumerate(zip(kbit, on_ck0)):
        tau = tau0 if c0 else tau1
        j_lo = max(0, int(np.ceil(k + (tau - par.t_hi) / (UI * 1e12))))
        j_hi = min(len(s) - 1, int(np.floor(k + (tau - par.t_lo) / (UI * 1e12))))
        j = np.arange(j_lo, j_hi + 1)
        v[i] = np.sum(s[j] * par.pulse_at(tau + (k - j) * UI * 1e12))
    labels = np.array([bits[k] for k in kbit])
    return eye_height(v * 1e-3, labels) * 1e3


def r2_curve(par, at):
    """The model's vote-against-code curve: the mean vote of the RTL phase detector on the model's
    words at each code within R2_CODES of the settled code AT["pi_code"], with AT's trims and
    thresholds (the settled ones)."""
    codes = [(at["pi_code"] + d) % 64 for d in range(-R2_CODES, R2_CODES + 1)]
    d16, e16, idx = [], [], []
    for c in codes:
        link = model.Link(par, seed=7, start_code=c)
        d8, e8 = [], []
        for _ in range(R2_WORDS):
            d, e, _ = link.step(c, at["trim_e"], at["trim_o"], at["thr_e"], at["thr_o"], 0)
            d8.append(d)
            e8.append(e)
        dd, ee = rtlcheck.pair_words(d8[8:], e8[8:])      # the first words: the code's start
        d16 += dd
        e16 += ee
        idx += [c] * len(dd)
    votes = np.array(rtlcheck.mm_votes(d16, e16))
    idx = np.array(idx)
    return np.arange(-R2_CODES, R2_CODES + 1), np.array([votes[idx == c].mean() for c in codes])


def r2_codes(offsets, curve, balance):
    """The code offset at which the model's curve gives the lane's vote balance (linear between the
    curve's points; the curve falls through zero at lock: a later code votes down)."""
    # the curve's falling stretch through its zero crossing, from its highest to its lowest point
    hi, lo = int(np.argmax(curve)), int(np.argmin(curve))
    if not hi < lo:
        raise LaneError(f"the model's vote-against-code curve does not fall ({np.round(curve, 2)})")
    x, y = offsets[hi:lo + 1], curve[hi:lo + 1]
    if balance >= y[0]:
        return float(x[0])
    if balance <= y[-1]:
        return float(x[-1])
    order = np.argsort(y)
    return float(np.interp(balance, y[order], x[order]))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--bench", default="lane", choices=["model", "lane"])
    ap.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    ap.add_argument("--behavioural", default="", help="'all' or a comma list of blocks")
    ap.add_argument("--frontend", default="extracted", choices=["extracted", "schematic"],
                    help="the front end's view outside a sign-off run (default: its extracted netlist)")
    ap.add_argument("--workdir", default="")
    ap.add_argument("--plot", default="", help="write the eye plot to this PNG")
    ap.add_argument("--table", action="store_true", help="also print the results as a table")
    args = ap.parse_args(argv)
    quiet = lambda *a, **k: None    # noqa: E731 (linkparams' progress lines are not figures)
    try:
        su = Setup(args)
        lane_bench = args.bench == "lane"
        par, raw, res, out = train(su, quiet, reuse=lane_bench, ppm=not lane_bench)
        if args.bench == "lane":
            t_ap = raw["aperture_ps"] * 1e-12
            tau = par.tau_c * 1e-12
            ctle = (out["ctle1_code"], out["ctle2_code"])
            code = out["pi_code"]
            lres, bits, t0, tstop, klu = lane_run(su, ctle, code, (out["trim_e"], out["trim_o"]),
                                                  (out["thr_e"], out["thr_o"]))
            out["lane_solver_klu"] = klu
            fig, data8, err8, words = analyse_lane(su, lres, bits, t0, tstop, t_ap, tau)
            out.update({k: v for k, v in fig.items() if not k.startswith("_")})
            if words is None:
                raise LaneError(f"corner {su.corner}, deck {su.workdir / 'lane.sp'}: the known "
                                "pattern was not found once, in order, in the captured words: bit "
                                "order or capture failed")
            w_first, w_last = words
            chk = rtlcheck.check_lane_words(data8[w_first:w_last + 1], err8[w_first:w_last + 1])
            out["prbs_errors"] = chk["errors"]
            out["prbs_bits"] = chk["bits"]
            out["prbs_locked"] = int(bool(chk["locked"]))
            out["prbs_lock_lost"] = int(bool(chk["lock_lost"]))
            # the model's eye at the same phases, bits and codes
            kbit, on_ck0, _ = fig["_samples"]
            eye_m = model_eye(par, bits, t0, kbit, on_ck0, out["cdr_phase_ck0_ps"],
                              out["cdr_phase_ck180_ps"])
            out["eye_model_mv"] = eye_m
            out["eye_model_error_pct"] = abs(eye_m - fig["eye_height_mv"]) / fig["eye_height_mv"] * 100
            # R2 on transistors: the lane's own words through the RTL phase detector
            d16, e16 = rtlcheck.pair_words(data8[w_first:w_last + 1], err8[w_first:w_last + 1])
            v = np.array(rtlcheck.mm_votes(d16, e16))
            balance = float(v[1:].mean())        # the first word is paired with zeros
            offs, curve = r2_curve(par, out)
            out["r2_vote_balance"] = balance
            out["r2_words"] = len(v) - 1
            out["r2_curve_votes"] = " ".join(f"{x:+.2f}" for x in curve)
            out["r2_code_offset"] = r2_codes(offs, curve, balance)
            out["r2_code_error"] = abs(out["r2_code_offset"])
            if args.plot:
                from comet import plots
                t, vp = vec(lres, "lane", "v(xlane.vsp)")
                _, vn = vec(lres, "lane", "v(xlane.vsn)")
                plots.eye_plot(args.plot, t, vp - vn,
                               t0 + tau + (RUN_IN_BITS + len(PATTERN) + 20) * UI,
                               t0 + tau + (RUN_IN_BITS + len(PATTERN) + PRBS_BITS) * UI,
                               t0 + out["cdr_phase_ck0_ps"] * 1e-12, su.corner, su.views)
    except (LaneError, ngspice.SimulationError, SpiceOutputError, rtlcheck.RtlCheckError,
            ValueError) as e:
        corner = os.environ.get("SIGNOFF_CORNER", args.corner)
        print(f"{args.bench} bench failed at corner {corner} (decks in {workdir_of(args)}): {e}",
              file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    if args.table and args.bench == "lane":
        print(results_table(out, su))
        if args.plot:
            print(f"\neye plot: {args.plot}")
    return 0


def workdir_of(args):
    if "SIGNOFF_DIR" in os.environ:
        return os.environ["SIGNOFF_DIR"]
    return args.workdir or ROOT / "build" / "lane" / args.corner


def results_table(out, su):
    """The lane's figures beside the specification's limits for its rows, as a Markdown table."""
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "comet_rx.limits.toml").read_text())
    rows = [f"\ncomet-rx lane, corner {su.corner}, {su.views}\n",
            "| figure | value | limit | row |", "|---|---|---|---|"]
    shown = set()
    for spec in limits.get("spec", []):
        bench, _, name = spec["figure"].partition(".")
        if bench not in ("lane", "model"):
            continue
        shown.add(name)
        corners_ok = su.corner in spec.get("corners", [su.corner])
        lim = " ".join(f"{k} {spec[k]:g}" for k in ("min", "max") if k in spec) or "reported"
        if spec.get("stretch"):
            lim += " (stretch)"
        if not corners_ok:
            lim += f" (at {', '.join(spec['corners'])})"
        val = out.get(name)
        shown_val = "not printed" if val is None else f"{val:.4g}"
        rows.append(f"| {spec['figure']} | {shown_val} | {lim} | {spec['name']} |")
    for name in ("bit_order_ok", "h0_mv", "pi_code_ready", "pi_code", "trim_e", "trim_o", "thr_e",
                 "thr_o", "dlev_headroom_codes", "ctle1_code", "ctle2_code", "centre_ps",
                 "cdr_settled_minus_centre_ps", "cdr_settled_rms_ps", "cdr_margin_ps", "eye_model_mv",
                 "r2_code_error", "cap_initial_diff_mv", "power_mw"):
        rows.append(f"| {name} | {out[name]:.4g} | | |")
    worst = min((v, k) for k, v in out.items() if k.startswith("handoff_"))
    rows.append(f"| worst hand-off margin ({worst[1][8:-3]}) | {worst[0]:.4g} ps | 150 ps (design) | |")
    return "\n".join(rows)


if __name__ == "__main__":
    sys.exit(main())
