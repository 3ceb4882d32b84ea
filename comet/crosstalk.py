"""Crosstalk between two receiver lanes that share the rail clamp and the on-die supply (outside CI).

    python3 -m comet.crosstalk --corner tt            # train, then the two two-lane runs side by side
    python3 -m comet.crosstalk --corner tt --smoke 3  # the deck only, 3 ns with register-default codes

The specification's later work, "a second lane sharing the rail clamp, to measure crosstalk". The
deck holds two whole transistor lanes on one die:

- victim (Xlane): rx_lane with its front end's extracted netlist less the rail clamp (see below),
  fed by the bench Tx through its own copy of the board and stripline; its probes carry the lane
  bench's names, so comet.lane.analyse_lane and rtlcheck.check_lane_words read it unchanged;
- aggressor (Xagg): rx_lane with the whole extracted front end (pad clamps, termination and the rail
  clamp), fed by a second bench Tx through a second channel copy.

Both lanes' vdd and vss meet on die at the rail clamp (nets vdd_die, vss_die), which reach the ideal
supply through one package pin each (PACKAGE). Each lane has its own three 50 uA references, drawn from
vdd_die. The code inputs (CTLE, interpolator, trims, thresholds, cal) and rstb are held at vdd_die or
vss_die, as the logic that holds them would sit on the same rails; both lanes get the same codes, those
the logic reaches at READY for the corner (comet.lane.train, as the lane bench). The quadrature
clocks are the lane bench's four ideal sources, shared by both lanes.

Front-end views. The lane bench uses build/extracted/frontend.spice (from `make extract`), which
includes the rail clamp. The aggressor uses it as it is. The victim uses a copy with the rail clamp
removed: every device on one of the clamp's inner nets (its 362 fingers: 320 of the clamp PMOS, 6, 1,
1, 16 and 16 of its inverters, its trigger resistor and MIM capacitor), every wiring capacitance to
those nets, and the vdd-vss wiring capacitance (2.3 pF, mostly the clamp's interleaved source and drain
buses, which are not in the victim's copy; dropping it errs towards more droop). Its pad clamps,
termination and pad wiring are the extracted ones, so the victim's input is the lane bench's.

Activity. The aggressor's Tx sends PRBS7 at the bench Tx's full swing from its generator state
AGG_SEED, from its first bit on (no run-in, no pattern), bit-aligned with the victim's Tx: both lanes
run on the same interpolator code, so the aggressor is received in step as a lane locked to its own
data would be. With TX_SEED for the victim's PRBS (which starts 40 bits later, after the run-in and
the pattern) the aggressor's bit at any instant is the victim's sequence 63 bits away (printed as
aggressor_lag_bits), half the PRBS7 period: the two streams are not a copy in step. The second run is
the same deck with the aggressor's Tx idle at 0 V differential throughout.

Figures (`name = value`), per run: the victim's eye height at the data-slicer input and its PRBS7 error
count (the lane bench's analysis), the supply droop at the shared clamp (vdd_die - vss_die: worst dip
below its mean, and peak to peak, over the PRBS bits' span at the slicers), and the victim's eye loss
(idle minus active). A failed run, a training run that does not reach READY, or output that cannot
be read exits non-zero and prints no figure.
"""
import argparse
import json
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from comet import lane, ngspice, paramgen, rtlcheck
from comet.lane import (LaneError, Setup, UI, TMAX, T_IDLE, RUN_IN_BITS, PATTERN, PRBS_BITS,
                        TAIL_BITS, TX_SEED, PI_NODES, LANE_PORTS, code_bits, pi_bits, iq_sources,
                        vec)
from comet.measure import crossings, eye_height
from comet.spiceout import SpiceOutputError
from comet.tx import prbs7, tx_pwl

ROOT = Path(__file__).resolve().parent.parent

# Package, one pin for vdd and one for vss, shared by both lanes (the worst case of a two-lane
# macro): about 1 nH for a 1 mm bond wire plus the package trace, 0.1 ohm for the wire, the trace
# and the pin. No on-die decoupling is added: vdd_die to vss_die holds only what the blocks carry (the
# rail clamp's devices and wiring, the other blocks' devices and wiring).
PACKAGE = {"l_pin_h": 1e-9, "r_pin_ohm": 0.1}
AGG_SEED = 0x4B           # aggressor's PRBS7 start state: 63 bits from the victim's stream in step
RAIL_FINGERS = 320 + 6 + 1 + 1 + 16 + 16 + 1 + 1   # rail_clamp.spice's devices, finger by finger
RAIL_NET = re.compile(r"^xrail_")                   # the extracted clamp's inner nets


# ----------------------------------------------------------------------------------------------
# netlist pieces

def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw)
    return out


def frontend_without_rail_clamp(extracted):
    """The extracted front end as subckt frontend_norail: the rail clamp's devices and wiring gone.
    Returns (text, devices removed, capacitances removed)."""
    out, ndev, ncap = [], 0, 0
    for line in logical_lines(extracted):
        tok = line.split()
        if not tok or line.startswith("*"):
            out.append(line)
            continue
        head = tok[0].lower()
        if head == ".subckt":
            if tok[1].lower() != "frontend":
                raise LaneError(f"extracted front end: unexpected subckt {tok[1]}")
            out.append(" ".join([tok[0], "frontend_norail"] + tok[2:]))
        elif head.startswith("x"):
            nets = [t for t in tok[1:] if "=" not in t and not t.startswith("sky130")]
            if any(RAIL_NET.match(n) for n in nets):
                ndev += 1
                continue
            out.append(line)
        elif head.startswith("c"):
            a, b = tok[1].lower(), tok[2].lower()
            if RAIL_NET.match(a) or RAIL_NET.match(b) or {a, b} == {"vdd", "vss"}:
                ncap += 1
                continue
            out.append(line)
        else:
            out.append(line)
    if ndev != RAIL_FINGERS:
        raise LaneError(f"extracted front end: {ndev} devices on the rail clamp's nets, "
                        f"rail_clamp.spice has {RAIL_FINGERS} fingers; re-check the extraction")
    return "\n".join(out) + "\n", ndev, ncap


def renamed_level(text, name, new, inner=None):
    """A level's subckt under a new name, one of its instantiated subckts renamed too."""
    out = []
    for line in logical_lines(text):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and tok[1].lower() == name:
            line = " ".join([tok[0], new] + tok[2:])
        elif tok and inner and tok[0].lower().startswith("x") and tok[-1].lower() == inner[0]:
            line = " ".join(tok[:-1] + [inner[1]])
        out.append(line)
    return "\n".join(out) + "\n"


def norail_cells(su):
    """frontend_norail, rx_afe_norail and rx_lane_norail (the victim's lane) as text."""
    fe, ndev, ncap = frontend_without_rail_clamp(lane.EXTRACTED["frontend"].read_text())
    afe = renamed_level(Setup.level_text("rx_afe"), "rx_afe", "rx_afe_norail",
                        ("frontend", "frontend_norail"))
    rxl = renamed_level(Setup.level_text("rx_lane"), "rx_lane", "rx_lane_norail",
                        ("rx_afe", "rx_afe_norail"))
    if "frontend_norail" not in afe or "rx_afe_norail" not in rxl:
        raise LaneError("could not rename the victim's front end in rx_afe / rx_lane")
    head = (f"* victim's lane: the extracted front end less the rail clamp ({ndev} devices and "
            f"{ncap} wiring capacitances removed)\n")
    return head + fe + afe + rxl


def lane_ports(prefix):
    """LANE_PORTS on the die's rails; with a prefix, the lane's own pads, references and outputs."""
    own = {"padp", "padn", "ib1", "ib2", "ibpi", "ck250"} | {
        f"{d}q{i}" for d in ("de", "do", "ee", "eo") for i in range(4)}
    out = []
    for p in LANE_PORTS.split():
        if p == "vdd":
            out.append("vdd_die")
        elif p == "0":
            out.append("vss_die")
        elif prefix and p in own:
            out.append(prefix + p)
        else:
            out.append(p)
    return " ".join(out)


def package(vdd):
    r, l = PACKAGE["r_pin_ohm"], PACKAGE["l_pin_h"]
    return (f"* package: one vdd pin and one vss pin for both lanes, {l * 1e9:g} nH and {r:g} ohm each\n"
            f"Vvdd vdd 0 {vdd}\n"
            f"Rpkgvdd vdd vdd_pin {r:g}\nLpkgvdd vdd_pin vdd_die {l:g}\n"
            f"Rpkgvss 0 vss_pin {r:g}\nLpkgvss vss_pin vss_die {l:g}\n")


def references(prefix=""):
    return "".join(f"I{prefix}{n} vdd_die {prefix}{n} 50u\n" for n in ("ib1", "ib2", "ibpi"))


def die_bit_sources(nodes, bits):
    """Code inputs held at the die's rails (a one at vdd_die, a zero at vss_die)."""
    return "".join(f"V{n} {n} {'vdd_die' if b else 'vss_die'} 0\n" for n, b in zip(nodes, bits))


def die_code_sources(ctle, pi_code, trim, thr):
    s = die_bit_sources(["a3", "a2", "a1", "a0"], code_bits(ctle[0], 4))
    s += die_bit_sources(["c3", "c2", "c1", "c0"], code_bits(ctle[1], 4))
    s += die_bit_sources(PI_NODES, pi_bits(pi_code))
    for p, c in zip(("te", "to"), trim):
        s += die_bit_sources([f"{p}{i}" for i in range(5, -1, -1)], code_bits(c, 6))
    for p, c in zip(("he", "ho"), thr):
        s += die_bit_sources([f"{p}{i}" for i in range(6, -1, -1)], code_bits(c, 7))
    return s + die_bit_sources(["cal"], [0])


def tx(prefix, pads, bits, t0):
    """A bench Tx on its own board and stripline copy; bits None: idle at 0 V differential."""
    if bits is None:
        src = f"V{prefix}txctl {prefix}txctl 0 0\n"
    else:
        pts = tx_pwl(bits, ui=UI, tr=30e-12, t0=0.0, idle_before=t0)
        src = (f"V{prefix}txctl {prefix}txctl 0 PWL(" +
               " ".join(f"{t:.6e} {v:.4f}" for t, v in pts) + ")\n")
    board = "Xboard" if not prefix else f"X{prefix}board"
    return (src + f"X{prefix}tx {prefix}txp {prefix}txn {prefix}txctl bench_tx\n"
            f"{board} {prefix}txp {prefix}txn {pads} board\n")


def streams():
    """(victim bits, aggressor bits): the lane bench's victim stream; the aggressor's PRBS7."""
    victim = ([0, 1] * (RUN_IN_BITS // 2) + PATTERN + list(prbs7(PRBS_BITS, TX_SEED)) +
              [0, 1] * (TAIL_BITS // 2))
    return victim, list(prbs7(len(victim), AGG_SEED))


def lag_bits(victim, aggressor):
    """The offset, in PRBS7 bits, between the two streams over the victim's PRBS section."""
    lo, hi = RUN_IN_BITS + len(PATTERN), RUN_IN_BITS + len(PATTERN) + PRBS_BITS
    ref = prbs7(3 * 127, TX_SEED)
    a = aggressor[lo:hi]
    for k in range(127):
        if ref[k:k + 127] == a[:127]:
            return k
    raise LaneError("the aggressor's stream is not PRBS7")


PROBES = (["v(xlane.vsp)", "v(xlane.vsn)", "v(xlane.ck0)", "v(xlane.ck180)",
           "v(xlane.sde)", "v(xlane.sdo)", "v(xlane.see)", "v(xlane.seo)",
           "v(xlane.ld0)", "v(xlane.ld180)", "v(ck250)"] +
          [f"v(xlane.x{d}.s{i})" for d in ("de", "do", "ee", "eo") for i in range(4)] +
          [f"v({d}q{i})" for d in ("de", "do", "ee", "eo") for i in range(4)] +
          ["i(vvdd)", "v(txp)", "v(xboard.cp)", "v(txn)", "v(xboard.cn)",
           "v(vdd_die)", "v(vss_die)", "v(xagg.vsp)", "v(xagg.vsn)", "v(xagg.ck0)", "v(xagg.ck180)"])


def two_lane_body(su, codes, aggressor_on, tstop=None):
    """The two-lane deck's body. codes: (ctle, pi_code, trim, thr)."""
    victim, aggressor = streams()
    ctle, pi_code, trim, thr = codes
    return (norail_cells(su) + package(su.vdd) + references() + references("a") +
            iq_sources() + die_code_sources(ctle, pi_code, trim, thr) +
            f"Vrstb rstb vss_die PWL(0 0 2n 0 2.02n {su.vdd})\n" +
            "* victim: the lane bench's stream, its front end less the rail clamp\n" +
            tx("", "padp padn", victim, T_IDLE) +
            f"Xlane {lane_ports('')} rx_lane_norail\n" +
            "* aggressor: its own PRBS7 (or idle), the whole extracted front end with the rail clamp\n" +
            tx("a", "apadp apadn", aggressor if aggressor_on else None, T_IDLE) +
            f"Xagg {lane_ports('a')} rx_lane\n")


def control(name, tstop):
    return ["save " + " ".join(PROBES), f"tran 5p {tstop:.6e} 0 {TMAX:.3e}",
            f"wrdata {name}.txt " + " ".join(PROBES), "rusage all"]


# ngspice's own timer of the analysis (rusage all); on this machine's build it follows the wall
# clock, so the two runs' CPU time is taken from the OS as well (cpu_s_both_runs)
ANALYSIS = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


def run_pair(su, codes, tstop, names=("xtalk_active", "xtalk_idle")):
    """Both decks (aggressor on, aggressor idle) side by side, one thread each."""
    def one(name, on):
        t = time.time()
        res, log = su.sim(name, f"two lanes, aggressor {'on' if on else 'idle'}",
                          two_lane_body(su, codes, on), control(name, tstop), {"lane": f"{name}.txt"})
        m = ANALYSIS.search(log)
        return res, (float(m.group(1)) if m else float("nan")), time.time() - t
    def children_cpu():
        r = resource.getrusage(resource.RUSAGE_CHILDREN)
        return r.ru_utime + r.ru_stime
    c0 = children_cpu()
    with ThreadPoolExecutor(max_workers=2) as pool:
        fa = pool.submit(one, names[0], True)
        fi = pool.submit(one, names[1], False)
        pair = fa.result(), fi.result()
    return pair + (children_cpu() - c0,)


# ----------------------------------------------------------------------------------------------
# analysis

def supply(res, t_lo, t_hi):
    t, vd = vec(res, "lane", "v(vdd_die)")
    _, vs = vec(res, "lane", "v(vss_die)")
    m = (t >= t_lo) & (t <= t_hi)
    # the mean over time, not over points: the time steps are not equal
    v = (vd - vs)[m]
    mean = np.trapezoid(v, t[m]) / (t[m][-1] - t[m][0])
    return mean, (mean - v.min()) * 1e3, (v.max() - v.min()) * 1e3


def aggressor_eye(su, res, bits, t0, t_ap, tau):
    """The aggressor's own eye at its data-slicer input, as analyse_lane takes the victim's."""
    t, vp = vec(res, "lane", "v(xagg.vsp)")
    _, vn = vec(res, "lane", "v(xagg.vsn)")
    _, c0 = vec(res, "lane", "v(xagg.ck0)")
    _, c1 = vec(res, "lane", "v(xagg.ck180)")
    inst = np.sort(np.concatenate([crossings(t, c0, su.vdd / 2, "rise"),
                                   crossings(t, c1, su.vdd / 2, "rise")])) + t_ap
    lo = RUN_IN_BITS + len(PATTERN)
    hi = lo + PRBS_BITS
    inst = inst[(inst > t0 + (lo + 20) * UI) & (inst < t0 + hi * UI)]
    k = np.round((inst - t0 - tau) / UI).astype(int)
    ok = (k >= lo) & (k < hi)
    return eye_height(np.interp(inst[ok], t, vp - vn), np.array([bits[i] for i in k[ok]])) * 1e3


def analyse(su, res, t_ap, tau, tag):
    victim, aggressor = streams()
    t0 = T_IDLE
    tstop = t0 + len(victim) * UI
    fig, data8, err8, words = lane.analyse_lane(su, res, victim, t0, tstop, t_ap, tau)
    out = {f"victim_bit_order_ok_{tag}": fig["bit_order_ok"]}
    if words is None:
        raise LaneError(f"corner {su.corner}, run {tag}: the victim's known pattern was not found "
                        "once, in order, in its captured words")
    w_first, w_last = words
    chk = rtlcheck.check_lane_words(data8[w_first:w_last + 1], err8[w_first:w_last + 1])
    lo = RUN_IN_BITS + len(PATTERN)
    mean, droop, p2p = supply(res, t0 + lo * UI + tau, t0 + (lo + PRBS_BITS) * UI + tau)
    out.update({
        f"victim_eye_height_mv_{tag}": fig["eye_height_mv"],
        f"victim_prbs_errors_{tag}": chk["errors"],
        f"victim_prbs_bits_{tag}": chk["bits"],
        f"victim_prbs_locked_{tag}": int(bool(chk["locked"])),
        f"victim_tx_compare_errors_{tag}": fig["tx_compare_errors"],
        f"victim_tx_compare_bits_{tag}": fig["tx_compare_bits"],
        f"victim_phase_lane_ps_{tag}": fig["phase_lane_ps"],
        f"supply_mean_v_{tag}": mean,
        f"supply_droop_mv_{tag}": droop,
        f"supply_p2p_mv_{tag}": p2p,
    })
    if tag == "aggressor_on":
        out["aggressor_eye_height_mv"] = aggressor_eye(su, res, aggressor, t0, t_ap, tau)
    return out


# ----------------------------------------------------------------------------------------------

def trained_codes(su, reuse):
    """The READY codes and the two timing figures the analysis needs: comet.lane.train, or a
    training.json written by an earlier training of this corner (reuse)."""
    path = su.workdir / "training.json"
    if reuse:
        if not path.exists():
            raise LaneError(f"--reuse-training: no {path}")
        out = json.loads(path.read_text())
        if out.get("corner", su.corner) != su.corner:
            raise LaneError(f"{path} is from corner {out['corner']}")
        if "centre_ps" not in out:
            raise LaneError(f"{path} has no bathtub centre (centre_ps): train again")
        return out, "reused " + str(path)
    t = time.time()
    _, raw, _, out = lane.train(su, lambda *a, **k: None)
    out = {k: (v.item() if hasattr(v, "item") else v) for k, v in out.items()}
    out.update(corner=su.corner, aperture_ps=raw["aperture_ps"], train_wall_s=time.time() - t)
    path.write_text(json.dumps(out, indent=1, default=str))
    return out, "comet.lane.train"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    ap.add_argument("--workdir", default="")
    ap.add_argument("--reuse-training", action="store_true",
                    help="take the codes from this corner's training.json instead of training again")
    ap.add_argument("--smoke", type=float, default=0.0,
                    help="build the deck and run its first SMOKE ns (register-default codes), no figures")
    args = ap.parse_args(argv)
    args.workdir = args.workdir or str(ROOT / "build" / "crosstalk" / args.corner)
    args.behavioural, args.frontend = "", "extracted"
    try:
        su = Setup(args)
        if args.smoke:
            ctle = paramgen.default_ctle()
            codes = (ctle, 0, (32, 32), (64, 64))
            (ra, ca, wa), (ri, ci, wi), _ = run_pair(su, codes, args.smoke * 1e-9,
                                                      ("smoke_active", "smoke_idle"))
            for tag, r, c in (("on", ra, ca), ("idle", ri, ci)):
                t, vd = vec(r, "lane", "v(vdd_die)", args.smoke * 1e-9)
                _, vs = vec(r, "lane", "v(vss_die)")
                print(f"smoke_{tag}_ngspice_analysis_s = {c:.1f}")
                print(f"smoke_{tag}_supply_op_v = {vd[0] - vs[0]:.6g}")
                print(f"smoke_{tag}_supply_min_v = {np.min(vd - vs):.6g}")
            return 0
        tr, how = trained_codes(su, args.reuse_training)
        codes = ((tr["ctle1_code"], tr["ctle2_code"]), tr["pi_code"], (tr["trim_e"], tr["trim_o"]),
                 (tr["thr_e"], tr["thr_o"]))
        victim, aggressor = streams()
        tstop = T_IDLE + len(victim) * UI
        (ra, ca, wa), (ri, ci, wi), cpu_pair = run_pair(su, codes, tstop)
        t_ap, tau = tr["aperture_ps"] * 1e-12, tr["centre_ps"] * 1e-12
        out = {"corner": su.corner,
               "views": "two transistor lanes; victim: front end extracted less the rail clamp; "
                        "aggressor: front end extracted with the rail clamp; other blocks schematic",
               "package": f"{PACKAGE['l_pin_h'] * 1e9:g} nH + {PACKAGE['r_pin_ohm']:g} ohm, one vdd "
                          f"and one vss pin for both lanes; no added on-die decoupling",
               "codes_from": how,
               "ctle_codes": f"{codes[0][0]} {codes[0][1]}", "pi_code": codes[1],
               "trims": f"{codes[2][0]} {codes[2][1]}", "thresholds": f"{codes[3][0]} {codes[3][1]}",
               "aggressor_seed": f"0x{AGG_SEED:02X}", "aggressor_lag_bits": lag_bits(victim, aggressor)}
        out.update(analyse(su, ra, t_ap, tau, "aggressor_on"))
        out.update(analyse(su, ri, t_ap, tau, "aggressor_idle"))
        out["victim_eye_loss_mv"] = (out["victim_eye_height_mv_aggressor_idle"] -
                                     out["victim_eye_height_mv_aggressor_on"])
        out["run_aggressor_on"] = str(su.workdir / "xtalk_active.sp")
        out["run_aggressor_idle"] = str(su.workdir / "xtalk_idle.sp")
        out["ngspice_analysis_s_aggressor_on"] = ca
        out["ngspice_analysis_s_aggressor_idle"] = ci
        out["wall_s_aggressor_on"] = wa
        out["wall_s_aggressor_idle"] = wi
        out["cpu_s_both_runs"] = cpu_pair     # the two ngspice processes together, by the OS
    except (LaneError, ngspice.SimulationError, SpiceOutputError, rtlcheck.RtlCheckError,
            ValueError) as e:
        print(f"crosstalk failed at corner {args.corner} (decks in {args.workdir}): {e}",
              file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
