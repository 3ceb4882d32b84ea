"""Robustness runs that judge no row (a designer's questions at review; outside CI, as the crossed
corners): the interpolator with quadrature error and I/Q amplitude imbalance at ss, and a 5 % supply
step during TRACK in the link model.

    python3 -m comet.robust            # both; prints tables, writes build/robust/
    python3 -m comet.robust --only pi  # or --only supply

The pi bench (benches/pi.sp, its post-processor benches/pi_post.py) as the sign-off runs it at ss (the
header of comet.corners, the cells' schematics), with its bench I/Q sources changed: Q's phase off
quadrature by +-5 degrees and Q's amplitude 10 % above or below I's (the four corners of that box),
the I source unchanged, so the phase reference of the post-processor (I's zero crossing) stays put.
Each case prints the bench's own figures; the table gives the largest and smallest step (row limits
of the nominal bench: at most 30 ps, at least 0 ps: monotonic) and the duty cycle.

The supply step: the link model's parameters measured at ss with vdd 5 % low (comet.linkparams, as
the model bench measures them, the extracted front end and the schematic blocks, the ss header with
vdd 1.6245 V), and the logic (RTL, cocotb) brought up to READY against the committed ss set
(comet/params/ss.json, the same netlists at 1.71 V); then the model steps to the low-supply set at
once, mid-TRACK, and back (tb/bench_link.py, supply_step): every parameter steps together, the
clock's instant by the change of the present code's delay. A step of zero rise time is the hard
case; a real supply moves over nanoseconds. Lock is held if the state stays READY, no data or PRBS
error, slip or loss of the checker's lock appears in any window.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from comet import crossed, model, training
from comet.corners import CORNERS, header_for

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "robust"
PI_DECK = ROOT / "benches" / "pi.sp"
# (name, Q phase error in degrees, Q amplitude against I)
CASES = [("nominal", 0.0, 1.0), ("q+5deg_q+10pct", 5.0, 1.1), ("q+5deg_q-10pct", 5.0, 0.9),
         ("q-5deg_q+10pct", -5.0, 1.1), ("q-5deg_q-10pct", -5.0, 0.9)]
SOURCES = re.compile(r"(?m)^(vq[pn]) (ckq[pn]) 0 sin\(1\.3 +(-?)0\.15 1g 0 0 -90\)$")


def variant(text, dphi, gain):
    """The pi deck with Q's sines moved by dphi degrees (positive: Q lags I by more than 90) and
    scaled by gain; fails if the deck's Q sources are not the two it is written with."""
    def sub(m):
        return f"{m[1]} {m[2]} 0 sin(1.3 {m[3]}{0.15 * gain:.6g} 1g 0 0 {-90 - dphi:g})"
    new, n = SOURCES.subn(sub, text)
    if n != 2:
        raise RuntimeError(f"{PI_DECK}: expected the two Q sources, found {n}")
    return new.replace("../blocks/", f"{ROOT}/blocks/")


def run_case(case, library, pattern):
    name, dphi, gain = case
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "pi.sp"
    deck.write_text(variant(PI_DECK.read_text(), dphi, gain))
    c = CORNERS["ss"]
    cr = crossed.Crossing("ss", c.process, c.vdd, c.temp, c.rescap,
                          f"ss, Q {dphi:+g} degrees, Q amplitude x{gain:g}")
    bench = {"name": "pi", "deck": str(deck.relative_to(ROOT)), "post": "python3 benches/pi_post.py",
             "minutes": 30}
    values, _ = crossed.run_deck(cr, bench, library, pattern, folder)
    return name, dphi, gain, values


SUPPLY_STEP = 0.95


def supply_step():
    """The stepped parameter set (measured here), then the logic against the model across the step."""
    from comet.lane import Setup
    c = CORNERS["ss"]
    vdd = round(c.vdd * SUPPLY_STEP, 4)
    folder = OUT / "supply_ss"
    (folder / "run").mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_for(c.process, vdd, c.temp, c.rescap, label=f"ss at {vdd} V"))
    (folder / "cells.spice").write_text(Setup.cell_text("", "extracted"))
    stepped = folder / "params_low.json"
    env = dict(os.environ, SIGNOFF_CORNER="ss", SIGNOFF_VDD=f"{vdd:g}",
               SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
               SIGNOFF_DIR=str(folder / "run"))
    p = subprocess.run([sys.executable, "-m", "comet.linkparams", "--json", str(stepped)], cwd=ROOT,
                       env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "linkparams.log").write_text(p.stdout)
    if p.returncode or not stepped.exists():
        raise RuntimeError(f"linkparams at {vdd} V failed; see {folder / 'linkparams.log'}")
    nominal = ROOT / "comet" / "params" / "ss.json"
    res = training.run(nominal, folder, runs=["supply_step"],
                       extra_env={"COMET_CORNER_STEP": str(stepped)})["supply_step"]
    centres = [model.LinkParams.load(p).tau_c for p in (nominal, stepped)]
    print(f"\nsupply step at ss: {c.vdd:g} V -> {vdd:g} V -> {c.vdd:g} V in the model, mid-TRACK "
          f"(bathtub centre {centres[0]:.0f} -> {centres[1]:.0f} ps)")
    if not res["ready"] or res["fault"]:
        print(f"the logic did not reach READY: {res['status']}")
        return 1
    print("| window | words | state at end | data errors | PRBS errors | slips | PRBS lock lost | codes (first, last; min, max) |")
    print("|---|---|---|---|---|---|---|---|")
    held = True
    for w in res["windows"]:
        held &= (w["state_end"] == 5 and not (w["data_errors"] or w["prbs_errors"] or w["slips"]
                                             or w["prbs_lock_lost"]))
        print(f"| {w['window']} | {w['words']} | {w['state_end']} | {w['data_errors']} | "
              f"{w['prbs_errors']} | {w['slips']} | {w['prbs_lock_lost']} | "
              f"{w['code_first_last']}; {w['code_min_max']} |")
    print(f"lock held: {'yes' if held else 'NO'}")
    return 0 if held else 1


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--only", choices=["pi", "supply"], default="")
    args = ap.parse_args(argv)
    if args.only == "supply":
        return supply_step()
    rc = 0 if args.only == "pi" else supply_step()
    _, _, library, pattern = crossed.load_config()
    with ThreadPoolExecutor(args.jobs) as ex:
        results = list(ex.map(lambda c: run_case(c, library, pattern), CASES))
    print("| case | Q phase error | Q amplitude | largest step | smallest step | duty cycle |")
    print("|---|---|---|---|---|---|")
    bad = 0
    for name, dphi, gain, v in results:
        mx, mn = v.get("max_step_ps"), v.get("min_step_ps")
        duty = v.get("duty_pct")
        ok = mx is not None and mn is not None and max(mx) <= 30 and min(mn) >= 0
        bad += not ok
        fmt = lambda x: "not printed" if x is None else f"{max(x) if x is mx else min(x):.1f}"   # noqa: E731
        print(f"| {name} | {dphi:+g} deg | x{gain:g} | {fmt(mx)} ps | {fmt(mn)} ps | "
              f"{'not printed' if duty is None else ', '.join(f'{d:.1f}' for d in duty)} % |"
              + ("" if ok else " MISS"))
    return 1 if bad or rc else 0


if __name__ == "__main__":
    sys.exit(main())
