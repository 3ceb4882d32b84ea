"""Crossed corners: each block's shortest bench once at conditions that the specification's ranges allow
but the three sign-off corners do not cross (issue 5). Outside CI; it judges no row.

    python3 -m comet.crossed                          # every crossing, every bench; writes docs/crossed-corners.md
    python3 -m comet.crossed --crossing ss_cold --bench ctle      # a part; writes build/corners/crossed/partial.md

Each run is a deck as the sign-off tool would run it: the bench's own .lib line and its blocks' .include
lines give way to a header built here (comet.corners.header_for: process, vdd, temperature and the
passives' corner files) and to the cells' schematics (cells.spice); levels stay included; vdd and the
models' parameters follow the deck, so the last .param wins as in sign-off. One ngspice a run, one
thread; --jobs N runs N at a time. Deck, log and post output of each run: build/corners/crossed/<crossing>/<bench>/.

The figures are held against the limits of the rows in signoff/comet_rx.toml (and its included limits),
whatever corners a row names there; rows not yet in that file but proposed (PROPOSED_ROWS) are marked so.
A bench that cannot run, or prints no figure for a row, is a failure in the table and the exit status.

The link model's bench (HOOKED): once signoff/comet_rx.toml has a [[bench]] of that name (a command,
comet.lane's model step), it runs as one more entry at each crossing. A command bench gets
SIGNOFF_HEADER, _NETLIST, _DIR, _CORNER (the crossing's name), _PROCESS, _VDD, _TEMP, _RES, _CAP and
_SEED as in a sign-off run (see run_command).
"""
import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from comet.corners import header_for

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "comet_rx.toml"
OUT = ROOT / "build" / "corners" / "crossed"
DOC = ROOT / "docs" / "crossed-corners.md"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    rescap: str       # passives (res_high_po, cap_mim_m3_1 ...) together: nom, high, low
    what: str


# The specification allows 1.71 to 1.89 V and -40 to 125 C at any process and passive corner; the
# sign-off corners pair slow with hot, low supply and high passives, fast with cold, high supply and
# low passives. These take pairs apart. A corner moved only in temperature or supply keeps its passives.
CROSSINGS = [
    Crossing("ss_cold", "ss", 1.71, -40, "high", "ss at -40 C (passives high, as ss)"),
    Crossing("ff_hot_lowv", "ff", 1.71, 125, "low", "ff at 125 C and 1.71 V (passives low, as ff)"),
    Crossing("tt_rchigh", "tt", 1.80, 27, "high", "tt with passives high"),
    Crossing("tt_rclow", "tt", 1.80, 27, "low", "tt with passives low"),
    Crossing("ss_rclow", "ss", 1.71, 125, "low", "ss with passives low"),
    Crossing("ff_rchigh", "ff", 1.89, -40, "high", "ff with passives high"),
]

# Each block's shortest bench, in run order. HOOKED benches run after them where signoff/comet_rx.toml
# has their [[bench]] (the link model: comet.lane's model step); where not, the table lists them as not run.
BENCHES = ["pad", "ctle", "pi", "slicer_cm", "offset", "ctle_offset"]
HOOKED = ["model"]

# Benches that need the kit's mismatch on to mean anything, with the fixed seed they run at (sign-off's
# first sample of a row with samples = N is seed 1). All others run nominal: one sample, no mismatch.
MISMATCH_SEED = {"ctle_offset": 1}

# Rows proposed to the lead and not yet in signoff/comet_rx.toml; a row of that name there wins.
PROPOSED_ROWS = [
    {"name": "ctle_offset", "figure": "ctle_offset.offset_3sigma_mv", "max": 20, "unit": "mV",
     "about": "ctle1 -> ctle2 output offset, 3 x rms over the deck's copies (design review F3, P3)"},
]
# The bench for a proposed row, when signoff/comet_rx.toml has none yet.
PROPOSED_BENCHES = {"ctle_offset": {"name": "ctle_offset", "deck": "benches/ctle_offset.sp",
                                    "cell": ["ctle1", "ctle2"]}}

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|could not find a valid modelname|no such vector|"
                   r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit", re.M)
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")


class RunFailed(RuntimeError):
    pass


# ---- configuration -------------------------------------------------------------------------------

def load_config():
    cfg = tomllib.loads(CONFIG.read_text())
    rows = []
    if "include" in cfg:
        inc = tomllib.loads((ROOT / cfg["include"]).read_text())
        rows += inc.get("spec", [])
    rows += cfg.get("spec", [])
    names = {r["name"] for r in rows}
    for r in PROPOSED_ROWS:
        if r["name"] not in names:
            rows.append(dict(r, proposed=True))
    benches = {b["name"]: b for b in cfg.get("bench", [])}
    for name, b in PROPOSED_BENCHES.items():
        benches.setdefault(name, dict(b, proposed=True))
    lib = cfg["library"]
    # each cell's schematic files: the library's pattern, or a [[cell]]'s own list (the drawn front
    # end: its level and its three leaf blocks); crossed corners run on schematics
    own = {c["name"]: c["schematic"] for c in cfg.get("cell", []) if "schematic" in c}
    pattern = {c: own.get(c, lib["schematic"].format(cell=c)) for c in lib["cells"]}
    pattern = {c: [f] if isinstance(f, str) else list(f) for c, f in pattern.items()}
    return rows, benches, lib["cells"], pattern


def rows_of(rows, bench):
    return [r for r in rows if r["figure"].split(".")[0] == bench and ("min" in r or "max" in r or r.get("stretch"))]


# ---- one run -------------------------------------------------------------------------------------

def spiceinit(folder):
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")


def cells_text(cells, pattern):
    """pattern: each cell's schematic files (load_config)."""
    return "\n".join([f"* The cells: {', '.join(cells)} (schematics)"] +
                     [(ROOT / f).read_text() for c in cells for f in pattern[c]]) + "\n"


def deck_body(deck_path, library, pattern, folder):
    """The deck without its title, .lib line, blocks' .include lines and .end; the cells it includes."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), deck_path.read_text())
    cell_files = {(ROOT / f).resolve(): c for c in library for f in pattern[c]}
    cells, body = [], []
    for n, line in enumerate(text.split("\n")):
        if n == 0:
            continue   # the title
        m = re.match(r"""(?i)\s*\.(lib|inc\w*)\s+['"]?([^'"\s]+)['"]?(.*)""", line)
        if m and m[1].lower() == "lib":
            continue
        if m:
            target = (deck_path.parent / os.path.expandvars(m[2])).resolve()
            if target in cell_files:
                if cell_files[target] not in cells:
                    cells.append(cell_files[target])
                continue
            if not target.exists():
                raise RunFailed(f"{deck_path.relative_to(ROOT)} includes {m[2]}, which does not exist")
            line = f".include {target}"
        if re.match(r"(?i)\s*\.end\s*$", line):
            continue
        body.append(line)
    body = "\n".join(body)
    # ngspice lowers the case of d_cosim's sim_args path: link the file into the run folder (as sign-off does)
    def link(m):
        place = folder / f"cosim{m.start()}"
        place.unlink(missing_ok=True)
        place.symlink_to(m[2])
        return f"{m[1]}./{place.name}"
    body = re.sub(rf'(?im)^(\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")({re.escape(str(ROOT))}/[^"]+)', link, body)
    return body, cells


def model_params(header):
    return [line for line in header.split("\n") if line.startswith(".param MC_") or
            line.startswith(".param corner_factor") or line.startswith(".param process_mc") or
            line.startswith(".param mismatch_factor")]


def values_of(text):
    found = {}
    failed = {(m[1] or m[2]).lower() for m in FAILED_MEASURE.finditer(text)}
    for m in VALUE.finditer(text):
        name = m[1].lower()
        if name in failed:
            continue
        try:
            found.setdefault(name, []).append(float(m[2]))
        except ValueError:
            pass
    return found


def ngspice(folder, deck_text, minutes):
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    spiceinit(folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    try:
        p = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, env=env,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise RunFailed(f"ngspice ran past the bench's {minutes} minutes; see {folder.relative_to(ROOT)}")
    (folder / "run.log").write_text(p.stdout)
    bad = [m.group(0).strip() for m in ERROR.finditer(p.stdout)]
    if p.returncode or bad:
        raise RunFailed(f"ngspice: {bad[0] if bad else f'exit code {p.returncode}'}; see {folder.relative_to(ROOT)}/run.log")
    temps = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", p.stdout)}
    return p.stdout, temps


def run_deck(cr, bench, library, pattern, folder):
    seed = MISMATCH_SEED.get(bench["name"])
    header = header_for(cr.process, cr.vdd, cr.temp, cr.rescap, seed=seed, label=cr.name)
    body, cells = deck_body(ROOT / bench["deck"], library, pattern, folder)
    (folder / "cells.spice").write_text(cells_text(cells, pattern))
    text = "\n".join([f"* {bench['name']} at {cr.name}: {cr.what}", header.rstrip("\n"), ".include cells.spice", body,
                      f".param vdd={cr.vdd:g}", *model_params(header), ".end"]) + "\n"
    log, temps = ngspice(folder, text, bench.get("minutes", 30))
    if temps and any(abs(t - cr.temp) > 0.01 for t in temps):
        raise RunFailed(f"the deck ran at {sorted(temps)} C, not {cr.temp:g} C")
    if not temps:
        raise RunFailed("the deck ran no analysis")
    values = values_of(log)
    if "post" in bench:
        values |= run_post(cr, bench, folder, "post", seed)
    return values, cells


def signoff_env(cr, folder, seed):
    return dict(os.environ, SIGNOFF_CORNER=cr.name, SIGNOFF_PROCESS=cr.process, SIGNOFF_VDD=f"{cr.vdd:g}",
                SIGNOFF_TEMP=f"{cr.temp:g}", SIGNOFF_RES=cr.rescap, SIGNOFF_CAP=cr.rescap,
                SIGNOFF_SEED=str(seed or ""), SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                SIGNOFF_NETLIST=str(folder / "cells.spice"), SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")


def run_post(cr, bench, folder, key, seed):
    spiceinit(folder)
    p = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", bench[key]], cwd=ROOT, env=signoff_env(cr, folder, seed),
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=bench.get("minutes", 30) * 60)
    (folder / f"{key}.log").write_text(p.stdout)
    if p.returncode:
        raise RunFailed(f"{key} '{bench[key]}' exited {p.returncode}; see {folder.relative_to(ROOT)}/{key}.log")
    return values_of(p.stdout)


def run_command(cr, bench, library, pattern, folder):
    """A command bench (the link model's, once built): header and cells in files, as a sign-off run gives them."""
    seed = MISMATCH_SEED.get(bench["name"])
    (folder / "header.spice").write_text(header_for(cr.process, cr.vdd, cr.temp, cr.rescap, seed=seed, label=cr.name))
    cells = bench.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    (folder / "cells.spice").write_text(cells_text(cells, pattern))
    return run_post(cr, bench, folder, "command", seed), cells


# ---- the table ------------------------------------------------------------------------------------

def judge(row, numbers):
    """(worst value, met) of the printed values against the row; met is None for a reported row."""
    if "max" in row and "min" not in row:
        worst = max(numbers)
        return worst, worst <= row["max"]
    if "min" in row and "max" not in row:
        worst = min(numbers)
        return worst, worst >= row["min"]
    if "min" in row and "max" in row:
        worst = max(numbers, key=lambda v: max(row["min"] - v, v - row["max"]))
        return worst, row["min"] <= worst <= row["max"]
    return max(numbers, key=abs), None


def limit_text(row):
    unit = row.get("unit", "")
    parts = ([f"min {row['min']:g}"] if "min" in row else []) + ([f"max {row['max']:g}"] if "max" in row else [])
    return (" ".join(parts) + f" {unit}").strip() if parts else "reported"


def fmt(v):
    return f"{v:.4g}"


def git_state():
    def git(*a):
        return subprocess.run(["git", *a], cwd=ROOT, stdout=subprocess.PIPE, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    dirty = [line.split(None, 1)[1] for line in git("status", "--short", "blocks", "benches").split("\n") if line.strip()]
    return head + (f" with uncommitted changes to {', '.join(dirty)}" if dirty else " (blocks and benches as committed)")


def write_doc(path, results, rows, benches, crossings, bench_names, started, wall, state, full, jobs=1):
    lines = [
        "# Crossed corners",
        "",
        "<!-- GENERATED by `python3 -m comet.crossed` (make target outside CI): do not edit by hand. -->",
        "",
        f"Run of {started:%Y-%m-%d %H:%M} UTC, {wall / 60:.0f} minutes of wall time, "
        + ("one run at a time; " if jobs == 1 else f"{jobs} runs at a time; ") +
        f"netlists: schematic (no block is drawn yet); files: commit {state}."
        + ("" if full else " PARTIAL RUN: not every crossing and bench."),
        "",
        "Each block's shortest bench once at conditions inside the specification's ranges (1.71 to 1.89 V, "
        "-40 to 125 C) that the three sign-off corners do not cross. The decks run as sign-off runs them (the "
        "kit's corner files for process, passives, supply and temperature; the cells' schematics). Figures "
        "are held against the limits of the rows in `signoff/comet_rx.toml` whatever corners a row names "
        "there; these runs judge no row. Nominal devices (no mismatch) except `ctle_offset`, whose copies "
        "draw their own devices under the kit's mismatch at seed 1 (CTLE codes as in its deck's .param line). "
        "ctle_boost and the pi rows are set at ss alone in sign-off, and cal_cm_tracking, cal_data_isolation "
        "and ctle_offset are the project's own rows; here every row is held at every crossing. A miss is a "
        "figure outside its row's limit; a failed run is a miss too. Nothing here was mended: each miss has "
        "a note in docs/notes/ (crossed-*.md).",
        "",
        "| crossing | process | vdd | temp | passives |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {c.name} | {c.process} | {c.vdd:.2f} V | {c.temp:g} C | {c.rescap} |" for c in crossings]
    lines += ["", "| row | figure | limit | " + " | ".join(c.name for c in crossings) + " |",
              "|---|---|---|" + "---|" * len(crossings)]
    misses = []
    for b in bench_names:
        for row in rows_of(rows, b):
            q = row["figure"].split(".", 1)[1].lower()
            name = row["name"] + (" (proposed)" if row.get("proposed") else "") + (" (stretch)" if row.get("stretch") else "")
            cells = []
            for c in crossings:
                r = results.get((c.name, b))
                if r is None:
                    cells.append("not run")
                elif r["error"]:
                    cells.append("**MISS: run failed**")
                    misses.append(f"{c.name} {b}: run failed: {r['error']}")
                elif q not in r["values"]:
                    cells.append("**MISS: not printed**")
                    misses.append(f"{c.name} {row['name']}: {q} not printed")
                else:
                    worst, ok = judge(row, r["values"][q])
                    if ok is False:
                        cells.append(f"**{fmt(worst)} MISS**")
                        misses.append(f"{c.name} {row['name']}: {q} = {fmt(worst)} against {limit_text(row)}")
                    else:
                        cells.append(fmt(worst) + ("" if ok is None else " ok"))
            lines.append(f"| {name} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    lines += ["", "Where a bench prints a figure more than once (both pads, both slicers), the worst is shown.",
              "", "## Misses", ""]
    lines += [f"- {m}" for m in dict.fromkeys(misses)] or ["- none"]
    lines += ["", "## Runs", "",
              "| crossing | bench | folder (build/, not committed) | cells | seconds |", "|---|---|---|---|---|"]
    for (cn, b), r in results.items():
        lines.append(f"| {cn} | {b} | {r['folder']} | {', '.join(r['cells'])} | {r['seconds']:.0f} |")
    lines += ["", "## Not run", ""]
    not_run = [(f"- `{h}`: not in this run (its [[bench]] came into signoff/comet_rx.toml after the run began); "
                "the next run of comet.crossed runs it" if h in benches else
                f"- `{h}`: no [[bench]] `{h}` in signoff/comet_rx.toml yet (the link model, comet.lane's model step); "
                "comet.crossed runs it once that entry exists") for h in HOOKED if h not in bench_names]
    lines += not_run or ["- nothing"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return misses


# ---- main -------------------------------------------------------------------------------------------

def save(results, started, wall, state, full):
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.json").write_text(json.dumps({
        "started": started.isoformat(), "wall": wall, "state": state, "full": full,
        "runs": [dict(r, crossing=c, bench=b) for (c, b), r in results.items()]}, indent=1))


def from_logs(crossings, names, benches, state):
    """The results of the last run, read back from its folders (each run's deck, log and post log)."""
    results, starts, ends = {}, [], []
    for c in crossings:
        for b in names:
            folder = OUT / c.name / b
            r = {"folder": str(folder.relative_to(ROOT)), "values": {}, "error": "", "cells": [], "seconds": math.nan}
            if "command" in benches[b]:
                # a command bench: its header and cells were written first, its printout last
                head, clog = folder / "header.spice", folder / "command.log"
                if not head.exists():
                    continue
                starts.append(head.stat().st_mtime)
                cells = folder / "cells.spice"
                if cells.exists():
                    r["cells"] = re.findall(r"(?m)^\* The cells: (.*) \(schematics\)", cells.read_text())[0].split(", ")
                if not clog.exists():
                    r["error"] = "no command log: the run did not finish"
                else:
                    ends.append(clog.stat().st_mtime)
                    r["seconds"] = clog.stat().st_mtime - head.stat().st_mtime
                    if f".temp {c.temp:g}" not in head.read_text():
                        r["error"] = f"the header does not set .temp {c.temp:g}"
                    else:
                        r["values"] = values_of(clog.read_text())
                        if not r["values"]:
                            r["error"] = f"the command printed no figure; see {r['folder']}/command.log"
                results[(c.name, b)] = r
                continue
            deck, log = folder / "run.sp", folder / "run.log"
            if not deck.exists():
                continue
            cells = folder / "cells.spice"
            if cells.exists():
                r["cells"] = re.findall(r"(?m)^\* The cells: (.*) \(schematics\)", cells.read_text())[0].split(", ")
            last = max((f.stat().st_mtime for f in folder.iterdir() if f.is_file()), default=deck.stat().st_mtime)
            r["seconds"] = last - deck.stat().st_mtime
            starts.append(deck.stat().st_mtime)
            ends.append(last)
            if not log.exists():
                r["error"] = "no log: the run did not finish"
            else:
                text = log.read_text()
                bad = [m.group(0).strip() for m in ERROR.finditer(text)]
                temps = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
                if bad:
                    r["error"] = f"ngspice: {bad[0]}; see {r['folder']}/run.log"
                elif not temps or any(abs(t - c.temp) > 0.01 for t in temps):
                    r["error"] = f"the deck ran at {sorted(temps)} C, not {c.temp:g} C"
                else:
                    r["values"] = values_of(text)
                    if "post" in benches[b]:
                        post = folder / "post.log"
                        if post.exists():
                            r["values"] |= values_of(post.read_text())
                        else:
                            r["error"] = "no post log"
            results[(c.name, b)] = r
    started = datetime.datetime.fromtimestamp(min(starts), datetime.timezone.utc)
    return results, started, max(ends) - min(starts)


def main(argv=None):
    p = argparse.ArgumentParser(description="Each block's shortest bench at the crossed corners.")
    p.add_argument("--crossing", help="these crossings only, with commas between them")
    p.add_argument("--bench", help="these benches only, with commas between them")
    p.add_argument("--jobs", type=int, default=1, help="runs at a time (default 1)")
    p.add_argument("--from-logs", action="store_true",
                   help="run nothing: write the table again from the last run's folders under build/corners/crossed")
    p.add_argument("--state", help="with --from-logs: the files' state that the run used (default: git's now)")
    a = p.parse_args(argv)
    rows, benches, library, pattern = load_config()
    crossings = [c for c in CROSSINGS if not a.crossing or c.name in a.crossing.split(",")]
    names = [b for b in BENCHES + [h for h in HOOKED if h in benches] if not a.bench or b in a.bench.split(",")]
    if a.crossing and len(crossings) != len(a.crossing.split(",")):
        p.error(f"known crossings: {', '.join(c.name for c in CROSSINGS)}")
    missing = [b for b in names if b not in benches]
    if missing:
        p.error(f"no [[bench]] {', '.join(missing)} in {CONFIG.relative_to(ROOT)}")
    full = not a.crossing and not a.bench
    state = git_state()
    if a.from_logs:
        names = [b for b in names if any((OUT / c.name / b / ("header.spice" if "command" in benches[b]
                                                              else "run.sp")).exists() for c in crossings)]
        results, started, wall = from_logs(crossings, names, benches, state)
        doc = DOC if full else OUT / "partial.md"
        misses = write_doc(doc, results, rows, benches, crossings, names, started, wall, a.state or state, full,
                           a.jobs)
        print(f"wrote {doc.relative_to(ROOT)} from the logs of {len(results)} runs, {len(misses)} misses")
        return 1 if any(r["error"] for r in results.values()) else 0
    started = datetime.datetime.now(datetime.timezone.utc)
    t0 = time.monotonic()

    def one(c, b):
        bench = benches[b]
        folder = OUT / c.name / b
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.iterdir():
            if old.is_file() or old.is_symlink():
                old.unlink()
        t = time.monotonic()
        r = {"folder": str(folder.relative_to(ROOT)), "values": {}, "error": "", "cells": []}
        try:
            run = run_deck if "deck" in bench else run_command
            r["values"], r["cells"] = run(c, bench, library, pattern, folder)
        except (RunFailed, OSError, subprocess.TimeoutExpired) as e:
            r["error"] = str(e)
        r["seconds"] = time.monotonic() - t
        shown = ", ".join(f"{k} = {fmt(v[0]) if len(v) == 1 else '/'.join(map(fmt, v))}"
                          for k, v in r["values"].items() if any(k == row["figure"].split(".", 1)[1].lower()
                                                                 for row in rows_of(rows, b)))
        print(f"{c.name:12s} {b:12s} {r['seconds']:6.0f} s  {('FAILED: ' + r['error']) if r['error'] else shown}",
              flush=True)
        return r

    # RUNS AT A TIME
    # each run is one single-threaded ngspice (the model bench two), so --jobs counts cores
    pairs = [(c, b) for c in crossings for b in names]
    with ThreadPoolExecutor(max(1, a.jobs)) as pool:
        done = list(pool.map(lambda cb: one(*cb), pairs))
    results = {(c.name, b): r for (c, b), r in zip(pairs, done)}
    wall = time.monotonic() - t0
    after = git_state()
    if after != state:
        state = f"{state} at the start; {after} at the end (the files changed during the run)"
    save(results, started, wall, state, full)
    doc = DOC if full else OUT / "partial.md"
    misses = write_doc(doc, results, rows, benches, crossings, names, started, wall, state, full, a.jobs)
    print(f"wrote {doc.relative_to(ROOT)}: {len(results)} runs in {wall / 60:.1f} minutes, {len(misses)} misses")
    return 1 if any(r["error"] for r in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
