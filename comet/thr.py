"""The threshold bench: the error slicer's threshold span, step and headroom at one corner (design
review F1, P1, R4).

    python3 -m comet.thr                  # in a sign-off run: corner, header, cells and folder from
                                          # SIGNOFF_CORNER, _HEADER, _NETLIST and _DIR
    python3 -m comet.thr --corner ss      # outside one: header from the kit, the transistor cells

Four decks, two at a time, one thread each:
1. span (schematic, no mismatch): ctle1 -> ctle2 at the register-default CTLE codes (CTLE1_INIT and
   CTLE2_INIT of rtl/regs.sv; --ctle overrides them while designing), inputs at the pad common mode
   behind the termination's legs, loaded by the lane's wire and four slicers as in benches/ctle.sp,
   sets ctle2's output common mode. Error slicers (slicer_err: sa_latch + dac_thr7) at threshold codes
   0, 64 and 127 take that common mode through ctle2's 428 ohm loads plus a DC differential, found by
   bisection (15 steps over +-0.8 V, one decision a step) where each slicer balances. The balance
   input at code 0 is +span, at 127 -span.
   Every clock net of a deck is one of the lane's (benches/lane_clocks.spice): a copy of clkbuf from
   its stage 2 on, fed ideal edges, 150 um of wire, the deserialisers' and divider's clock pins and
   two slicers on each of ck0 and ck180.
   A second deck (dac) runs dac_thr7 alone at each of its 128 codes (op) for the DAC's own steps.
2. offset (mismatch on, MC_MM_SWITCH=1, fixed seed): 16 error slicers at code 64, each with its own
   devices, at the same common mode; the input that balances each (11 steps over +-75 mV). The sigma
   is the rms over the copies (the systematic part, half an LSB at code 64, included).
3. h0: the data path's pulse response at the data-slicer input at the default codes
   (comet.lane.pulse_response), and its main cursor at the centre of the link model's 1e-12 bathtub
   (comet.model.Pulse).

Figures (mV unless named otherwise):
  ctle2_cm_v       ctle2's output common mode at the default codes (V)
  dac_span_v       half the DAC's differential range at its pins, (v(127) - v(0))/2 (V)
  dac_cm_v, dac_idd_ua  the DAC's output common mode and supply current at code 64
  k_threshold      input-referred span over the DAC's span: the threshold pair's gain k
  span_pos_mv      balance input at code 0;  span_neg_mv  -(balance input at code 127)
  span_mv          the smaller of the two
  step_mv          (span_pos + span_neg) / 127: the average step, input-referred
  dac_max_step_lsb the DAC's largest step over its 127, in average steps (differential at its pins);
                   dac_min_step_lsb its smallest (DNL = these - 1)
  step_max_mv      step_mv * dac_max_step_lsb: the largest step, input-referred through the average k
  zero_mv          balance input at code 64 (the half-LSB of the mid code), no mismatch
  offset_sigma_mv  rms of the 16 untrimmed offsets;  offset_max_mv  the largest of them
  h0_mv            main cursor at the default codes, at the bathtub's centre
  pulse_eye_estimate_mv  worst-case eye 2 (h0 - sum |h_k|) there
  headroom_codes   (span_mv - h0_mv - 4 offset_sigma_mv) / step_max_mv
A failed simulation or measurement exits non-zero naming the corner and the deck, and prints no figure.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from comet import corners, lane, model, ngspice, paramgen

ROOT = Path(__file__).resolve().parent.parent
# The CTLE codes are the register defaults (CTLE1_INIT, CTLE2_INIT of rtl/regs.sv), the same at every
# corner: a part does not know its corner. 12/12 (docs/notes/ctle-default-codes-h0.md).
R_CTLE2 = lane.R_CTLE2
N_MC = 16              # error-slicer copies in the mismatch deck
MC_SEED = 1            # fixed seed of the mismatch deck, the same in and out of a sign-off run
# span deck: codes 0 and 127 on ck0, 64 on ck180; the fourth, at 0 V differential, is ck180's
# second slicer as in the lane
SPAN_CODES = (0, 127, 64, 64)
SPAN_BISECTED = 3


class ThrError(RuntimeError):
    pass


LANE_CLOCKS = lane.LANE_CLOCKS


def ctle_chain(vdd, ctle):
    """ctle1 -> ctle2 at the given codes as in the lane: pads at the pad common mode behind the
    termination's 50 ohm legs, the lane's wires, and ctle2 loaded by the lane's four slicers (DACs at
    mid code) on a ck0 / ck180 pair; cm2 is its output common mode. Also the ideal pulses bp, bn that
    every clock drive copy of the deck takes, and the lane's clock parts."""
    a = lane.code_bits(ctle[0], 4)
    c = lane.code_bits(ctle[1], 4)
    nodes = lambda b: " ".join("hi" if x else "lo" for x in b)  # noqa: E731
    return (f"vdd vdd 0 {vdd}\n"
            "* static codes\n"
            f"vhi hi 0 {vdd}\nvlo lo 0 0\n"
            "ia vdd iba 50u\nib vdd ibb 50u\n"
            f"vpin pin 0 {vdd * 2 / 3}\n"
            "rpp pin pp 50\nrpn pin pn 50\n"
            f"X1 pp pn m1p m1n {nodes(a)} iba vdd 0 ctle1\n"
            f"X2 m1p m1n o2p o2n {nodes(c)} lo ibb vdd 0 ctle2\n"
            "xwm1p m1p 0 wire um=30\nxwm1n m1n 0 wire um=30\n"
            "xwo2p o2p 0 wire um=100\nxwo2n o2n 0 wire um=100\n"
            "xck bp bn ck0 ck180 vdd 0 cknets\n"
            "xsde o2p o2n ck0 hi lo lo lo lo lo sde sdeb vdd 0 slicer_data\n"
            "xsdo o2p o2n ck180 hi lo lo lo lo lo sdo sdob vdd 0 slicer_data\n"
            "xsee o2p o2n ck0 hi lo lo lo lo lo lo see seeb vdd 0 slicer_err\n"
            "xseo o2p o2n ck180 hi lo lo lo lo lo lo seo seob vdd 0 slicer_err\n"
            "xwsde sde 0 wire um=20\nxwsdo sdo 0 wire um=20\n"
            "xwsee see 0 wire um=20\nxwseo seo 0 wire um=20\n"
            "bcm cm2 0 v=(v(o2p)+v(o2n))/2\n"
            "* lane clock: ideal edges into the drive copies, which delay them by about 0.17 ns at\n"
            "* ss, so that ck0 rises near 0.27 and 1.27 ns and the slowest decision is in by 1.7 ns\n"
            f"vbp bp 0 pulse({vdd} 0 0.09n 30p 30p 470p 1n)\n"
            f"vbn bn 0 pulse(0 {vdd} 0.09n 30p 30p 470p 1n)\n" + LANE_CLOCKS.read_text())


def slicer_copy(i, code, ck):
    """One error slicer at threshold CODE on clock net CK, its pins at cm2 +- v(dc<i>)/2 through
    ctle2's loads, its output on the lane's wire to a deserialiser."""
    tb = " ".join("hi" if x else "lo" for x in lane.code_bits(code, 7))
    return (f"vdc{i} dc{i} 0 0\n"
            f"bp{i} sp{i} 0 v=v(cm2)+v(dc{i})/2\nbn{i} sn{i} 0 v=v(cm2)-v(dc{i})/2\n"
            f"rp{i} sp{i} ip{i} {R_CTLE2}\nrn{i} sn{i} in{i} {R_CTLE2}\n"
            f"xe{i} ip{i} in{i} {ck} {tb} op{i} on{i} vdd 0 slicer_err\n"
            f"xwo{i} op{i} 0 wire um=20\n")


def slicer_copies(codes):
    """The copies in groups of four on clock pairs of their own, loaded as the lane's ck0 and ck180
    are (two slicers each): copies 4k and 4k+1 on ck0, 4k+2 and 4k+3 on ck180. Each copy is read at
    1.7 ns, which is the ck0 copies' second decision (about 1.27 ns) and the ck180 copies' first
    (about 0.77 ns, after 0.5 ns of reset from the operating point)."""
    out = ""
    for k in range(0, len(codes), 4):
        out += f"xck{k} bp bn ck0_{k} ck180_{k} vdd 0 cknets\n"
        for i in range(k, min(k + 4, len(codes))):
            out += slicer_copy(i, codes[i], f"ck0_{k}" if i - k < 2 else f"ck180_{k}")
    return out


def bisection_control(n, vdd, rng, steps, tmax=None):
    """Bisect each copy's DC input at once: outp = 1 at the second decision (clock edge at 1.25 ns,
    read at 1.7 ns) -> the threshold is lower. tmax, when given, is the transient's largest time step
    (else the 5 ps print step)."""
    # only the vectors that the bisection reads are kept: about a tenth less CPU time for the
    # offset deck, with the same balances
    c = ["set num_threads=1", "save v(cm2) " + " ".join(f"v(op{i})" for i in range(n)), "let cmv = -9"]
    # every vector that outlives a tran is made before the first one, in the const plot
    for i in range(n):
        c += [f"let lo{i} = {-rng}", f"let hi{i} = {rng}", f"let m{i} = 0", f"let b{i} = 0"]
    c += ["let it = 0", f"while it lt {steps}"]
    for i in range(n):
        c += [f"let m{i} = (lo{i} + hi{i})/2", f"alter vdc{i} dc = $&m{i}"]
    c += ["tran 5p 1.75n" + (f" 0 {tmax}" if tmax else ""), "meas tran cmv find v(cm2) at=1.7n"]
    for i in range(n):
        c += [f"meas tran d{i} find v(op{i}) at=1.7n",
              f"if d{i} gt {vdd / 2}", f"let hi{i} = m{i}", "else", f"let lo{i} = m{i}", "end"]
    c += ["destroy all", "let it = it + 1", "end", 'echo "ctle2_cm_v = $&cmv"']
    for i in range(n):
        c += [f"let b{i} = (lo{i} + hi{i})/2*1000", f'echo "bal{i} = $&b{i}"']
    # the bisection must have ended inside its range
    for i in range(n):
        c += [f"if abs(b{i}) gt {rng * 1000 * 0.99}", f'echo "bisection of copy {i} hit its range: error"', "end"]
    return ".control\n" + "\n".join(c) + "\n.endc\n"


def read(log, names, where):
    vals = {}
    for line in log.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in vals or not np.isfinite(vals[n])]
    if missing:
        raise ThrError(f"{where}: no figure for {', '.join(missing)}")
    return vals


class Setup:
    def __init__(self, args):
        env = os.environ
        self.lane_args = argparse.Namespace(corner=args.corner, behavioural="", workdir="", ctle="",
                                            plot="", table=False)
        if "SIGNOFF_CORNER" in env:
            self.corner = env["SIGNOFF_CORNER"]
            self.workdir = Path(env["SIGNOFF_DIR"])
        else:
            self.corner = args.corner
            self.workdir = Path(args.workdir or ROOT / "build" / "thr" / "bench" / self.corner)
            self.lane_args.workdir = str(self.workdir / "pulse")
        # the lane's own set-up reads the header, the cells and the levels the same way
        self.su = lane.Setup(self.lane_args)
        self.vdd = self.su.vdd
        self.header = self.su.header
        self.cells = self.su.cells
        self.level = (lane.Setup.level_text("wire") + lane.Setup.level_text("slicer_data") +
                      lane.Setup.level_text("slicer_err"))

    def run(self, name, body, control, mc=False):
        # ngspice takes the first .option seed and the last .param: the seed goes ahead of the header
        # (a sign-off header carries its own), the mismatch switch after it
        seed = f".option seed={MC_SEED}\n" if mc else ""
        extra = ".param MC_MM_SWITCH=1\n" if mc else ""
        text = "\n".join([f"* comet-rx thr bench: {name} at {self.corner}", seed, self.header, extra,
                          self.cells, self.level, body, control, ".end\n"])
        log = ngspice.run(text, self.workdir, name, self.corner)
        if re.search(r"hit its range: error", log):
            raise ThrError(f"corner {self.corner}, deck {self.workdir / name}.sp: a bisection hit its range")
        return log


def span(s, ctle):
    body = ctle_chain(s.vdd, ctle) + slicer_copies(SPAN_CODES)
    log = s.run("span", body, bisection_control(SPAN_BISECTED, s.vdd, 0.8, 15))
    v = read(log, ["ctle2_cm_v"] + [f"bal{i}" for i in range(SPAN_BISECTED)],
             f"corner {s.corner}, deck {s.workdir / 'span'}.sp")
    return v["ctle2_cm_v"], v["bal0"], v["bal2"], v["bal1"]


def dac_steps(s):
    """The DAC's differential output at all 128 codes (one dac_thr7, an op a code), and its largest
    step over the average step."""
    body = [f"vdd vdd 0 {s.vdd}"] + [f"vt{j} t{j} 0 0" for j in range(7)]
    body.append("xd t6 t5 t4 t3 t2 t1 t0 p n vdd 0 dac_thr7")
    ctl = ["set num_threads=1"]
    for c in range(128):
        b = lane.code_bits(c, 7)
        ctl += [f"alter vt{6 - j} dc = {s.vdd if b[j] else 0}" for j in range(7)]
        ctl += ["op", "let x = v(p) - v(n)", f'echo "o{c} = $&x"']
        if c == 64:
            ctl += ["let y = (v(p) + v(n))/2", 'echo "dac_cm_v = $&y"', "let y = -i(vdd)*1e6",
                    'echo "dac_idd_ua = $&y"']
        ctl += ["destroy all"]
    log = s.run("dac", "\n".join(body), ".control\n" + "\n".join(ctl) + "\n.endc\n")
    v = read(log, [f"o{c}" for c in range(128)] + ["dac_cm_v", "dac_idd_ua"],
             f"corner {s.corner}, deck {s.workdir / 'dac'}.sp")
    o = np.array([v[f"o{c}"] for c in range(128)])
    d = np.diff(o)
    if not np.all(d > 0):
        raise ThrError(f"corner {s.corner}: dac_thr7 is not monotonic (deck {s.workdir / 'dac'}.sp)")
    return (float(d.max() / d.mean()), float(d.min() / d.mean()), float(o[0]), float(o[-1]),
            v["dac_cm_v"], v["dac_idd_ua"])


def offsets(s, ctle):
    body = ctle_chain(s.vdd, ctle) + slicer_copies([64] * N_MC)
    # Time steps of up to 10 ps move the balances here by up to 0.22 mV, as much as 5 ps against 2.5 ps.
    # The span deck stays at 5 ps, where 10 ps moved its balance by 2.7 mV
    # (docs/notes/thr-bench-time-grid.md).
    # 11 steps over +-75 mV end on the same 0.073 mV grid as 12 over +-150 mV, whose second step only
    # tested +-75 mV. The balances lie within 25 mV at every corner; one past the range stops the bench.
    log = s.run("offset", body, bisection_control(N_MC, s.vdd, 0.075, 11, tmax="10p"), mc=True)
    v = read(log, [f"bal{i}" for i in range(N_MC)], f"corner {s.corner}, deck {s.workdir / 'offset'}.sp")
    return np.array([v[f"bal{i}"] for i in range(N_MC)])


def main_cursor(tt, p):
    """h0 and the worst-case eye (mV) at the centre of the model's bathtub, of a pulse P (V) on TT (s)."""
    pulse = model.Pulse(np.asarray(p) * 1e3, (tt[1] - tt[0]) * 1e12, tt[0] * 1e12)
    return model.h0(pulse), model.pulse_eye(pulse, pulse.tau_c)


def h0(s, ctle):
    return main_cursor(*lane.pulse_response(s.su, ctle))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    ap.add_argument("--workdir", default="")
    ap.add_argument("--ctle", default="", help="CTLE codes other than the register defaults, e.g. 13,13 "
                    "(design work)")
    args = ap.parse_args(argv)
    try:
        s = Setup(args)
        ctle = tuple(int(x) for x in args.ctle.split(",")) if args.ctle else paramgen.default_ctle()
        with ThreadPoolExecutor(max_workers=2) as pool:
            f_h0 = pool.submit(h0, s, ctle)
            f_span = pool.submit(span, s, ctle)
            f_off = pool.submit(offsets, s, ctle)
            f_dac = pool.submit(dac_steps, s)
            cm, b0, b64, b127 = f_span.result()
            off = f_off.result()
            lsb_max, lsb_min, o0, o127, dac_cm, dac_idd = f_dac.result()
            h0_mv, eye_mv = f_h0.result()
    except (ThrError, lane.LaneError, ngspice.SimulationError, ValueError) as e:
        corner = os.environ.get("SIGNOFF_CORNER", args.corner)
        print(f"thr bench failed at corner {corner}: {e}", file=sys.stderr)
        return 1
    span_pos, span_neg = b0, -b127
    span_mv = min(span_pos, span_neg)
    step = (span_pos + span_neg) / 127
    step_max = step * lsb_max
    sigma = float(np.sqrt(np.mean(off ** 2)))
    out = {"ctle1_code": ctle[0], "ctle2_code": ctle[1], "ctle2_cm_v": cm,
           "dac_span_v": (o127 - o0) / 2, "dac_cm_v": dac_cm, "dac_idd_ua": dac_idd, "k_threshold": (span_pos + span_neg) / 1e3 / (o127 - o0),
           "span_pos_mv": span_pos, "span_neg_mv": span_neg, "span_mv": span_mv,
           "step_mv": step, "dac_max_step_lsb": lsb_max, "dac_min_step_lsb": lsb_min, "step_max_mv": step_max, "zero_mv": b64,
           "offset_sigma_mv": sigma, "offset_max_mv": float(np.max(np.abs(off))),
           "offset_mean_mv": float(np.mean(off)), "h0_mv": h0_mv, "pulse_eye_estimate_mv": eye_mv,
           "headroom_codes": (span_mv - h0_mv - 4 * sigma) / step_max}
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
