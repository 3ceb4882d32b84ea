#!/usr/bin/env python3
"""Run every logic test of comet-rx: cocotb tests under Icarus Verilog, lint and synthesis checks.

Suites: each tb/test_<module>.py runs against top <module> (rtl/<module>.sv), built with every file of
rtl/; prbs7_check also runs with narrow counters. Every rtl/<module>.sv is linted as a top (Verilator
-Wall) and synthesised as a top (Yosys, generic cells: no errors, `check` clean, no latches).

Usage, from the repository root: python3 tb/run_logic.py [--keep] [--only SUITE,SUITE]
--only runs those suites alone, without lint and synthesis (the planted CDR fault of the sign-off
runs the CDR's own suites this way). Test cases listed in tb/misses fail and stay in: they print as MISS with the list's reason and
are not counted as failures (a listed case that passes, or that no longer runs, is a failure).
Prints one line per test, then `N passed, M failed`, `tests = N` and `failures = M` as the last two
lines. Exits non-zero if any test fails or a tool is missing. Builds in a temporary folder (kept and
named with --keep), never in the source tree.
"""
import os
import shutil
import subprocess
import glob
import sys
import tempfile
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB = os.path.join(ROOT, "tb")
RTL = os.path.join(ROOT, "rtl")


def rtl_sources():
    """Every module of rtl/, one a file; each build takes them all and names its top."""
    return sorted(glob.glob(os.path.join(RTL, "*.sv")))


# the jitter-tolerance cases of this bench (the rest of the curve runs in tb/run_jtol.py)
JTOL_CASES = ["jitter_tolerance_100khz", "jitter_tolerance_1mhz"]

# suites whose test module is not named after its top: module suffix -> top
TOP_OF = {"comet_rx_link": "comet_rx_logic", "comet_rx_jtol": "comet_rx_logic",
          "comet_rx_mission": "comet_rx_logic"}
LINK_CORNERS = ["tt", "ss", "ff"]

# bringup_seq's default SETTLE runs 2^20 ck125 cycles. With inertial writes trusted, cocotb's clock
# is the simulator's own and not a Python task woken at every edge (148 -> 102 CPU-s for that test).
# Every write of that suite is made at a falling edge or before the clock starts, where the two
# kinds of write land alike.
SUITE_ENV = {"bringup_seq": {"COCOTB_TRUST_INERTIAL_WRITES": "1"}}
MISSION_CORNERS = ["tt", "ss"]


def suites():
    """One suite for each tb/test_<module>.py (top <module>), and the parameter variants below.
    Each: name, toplevel, cocotb test module, HDL parameters, test environment, test cases."""
    out = []
    for path in sorted(glob.glob(os.path.join(TB, "test_*.py"))):
        top = os.path.basename(path)[len("test_"):-len(".py")]
        if top in TOP_OF:
            continue
        out.append((top, top, "test_" + top, {}, dict(SUITE_ENV.get(top, {})), None))
    # the logic top against the link model, at each corner's committed parameter set (design
    # review P3: tests/test_paramsets.py checks that each set is the current netlists')
    for corner in LINK_CORNERS:
        out.append((f"comet_rx_link_{corner}", "comet_rx_logic", "test_comet_rx_link", {},
                    {"COMET_CORNER": corner}, None))
    # mission traffic (design review T4, V1) at tt and ss
    for corner in MISSION_CORNERS:
        out.append((f"comet_rx_mission_{corner}", "comet_rx_logic", "test_comet_rx_mission", {},
                    {"COMET_CORNER": corner}, None))
    # jitter tolerance: the logic top's CDR against the link model with sinusoidal jitter, at the tt
    # set only (tb/test_comet_rx_jtol.py), at two of its six frequencies: 100 kHz, the largest
    # amplitude to track, and 1 MHz on the 20 dB/decade slope near the loop's corner, where the loop's
    # latency shows most. The whole curve is `make jtol` (tb/run_jtol.py).
    out.append(("comet_rx_jtol_tt", "comet_rx_logic", "test_comet_rx_jtol", {},
                {"COMET_CORNER": "tt"}, JTOL_CASES))
    # prbs7_check with 10 b and 5 b counters: saturation of both, against the model
    out.append(("prbs7_check_narrow", "prbs7_check", "test_prbs7_check",
                {"BITS_W": 10, "ERRS_W": 5}, {"PRBS7_BITS_W": "10", "PRBS7_ERRS_W": "5"},
                ["against_model"]))
    return out


def results_of(xml_path):
    """(name, passed, message) for each test case in a cocotb results file."""
    out = []
    for case in ET.parse(xml_path).getroot().iter("testcase"):
        bad = case.find("failure")
        if bad is None:
            bad = case.find("error")
        if bad is None and case.find("skipped") is not None:
            out.append((case.get("name"), False, "skipped"))
            continue
        msg = "" if bad is None else (bad.get("message") or bad.text or "failed").strip()
        out.append((case.get("name"), bad is None, msg))
    return out


# pytest's assertion rewriting in the simulator, for the project's own modules only. Left at
# cocotb's default (every module imported after the hook) it rewrote numba's and scipy's modules on
# every start, about 10 CPU-s a simulation that imports the link model, and could keep none of it
# (PYTHONDONTWRITEBYTECODE). The tests' own messages are unchanged.
REWRITE = "tb/*.py comet/*.py"


def build_top(runner_cls, work, builds, top, params):
    """One Icarus build of TOP with PARAMS for every suite that runs against it; (runner, error)."""
    key = (top, tuple(sorted(params.items())))
    if key not in builds:
        tag = "_".join(f"{k}{v}" for k, v in key[1])
        build = os.path.join(work, "build_" + top + ("_" + tag if tag else ""))
        os.makedirs(build, exist_ok=True)
        runner = runner_cls()
        try:
            runner.build(sources=rtl_sources(), hdl_toplevel=top, build_dir=build, parameters=params,
                         always=True, timescale=("1ns", "1ps"),
                         log_file=os.path.join(build, "build.log"))
            builds[key] = (runner, None)
        except (SystemExit, Exception) as e:      # the runner exits on a compiler failure
            builds[key] = (None, f"build failed ({e!r}); log {os.path.join(build, 'build.log')}")
    return builds[key]


def run_suite(runner_cls, work, builds, suite):
    name, top, module, params, env, cases = suite
    if not os.path.isfile(os.path.join(RTL, top + ".sv")):
        return [(name, False, f"no rtl/{top}.sv for tb/{module}.py")]
    runner, error = build_top(runner_cls, work, builds, top, params)
    if runner is None:
        return [(name, False, f"simulator failed: {error}")]
    run = os.path.join(work, name)
    os.makedirs(run, exist_ok=True)
    xml = os.path.join(run, "results.xml")
    log = os.path.join(run, "sim.log")
    try:
        runner.test(test_module=module, hdl_toplevel=top, test_dir=run, results_xml=xml,
                    extra_env={**env, "PYTHONDONTWRITEBYTECODE": "1",
                               "COCOTB_REWRITE_ASSERTION_FILES": REWRITE},
                    testcase=cases, log_file=log, seed=1)
    except (SystemExit, Exception) as e:          # the runner exits on a simulator failure
        if not os.path.isfile(xml):
            return [(f"{name}", False, f"simulator failed ({e!r}); log {log}")]
    if not os.path.isfile(xml):
        return [(f"{name}", False, "no results file")]
    got = results_of(xml)
    if not got:
        return [(f"{name}", False, "no test ran")]
    if cases is not None and sorted(n for n, _, _ in got) != sorted(cases):
        got.append((f"{name}.selection", False, f"ran {[n for n, _, _ in got]}, wanted {cases}"))
    return [(f"{name}.{n}", ok, m) for n, ok, m in got]


# Lint waivers, top by top (none at present): Verilator configuration lines.
LINT_WAIVERS = {}


def run_lint(work, top, sources):
    """Verilator -Wall lint of one top module (a warning fails)."""
    waivers = []
    if top in LINT_WAIVERS:
        waivers = [os.path.join(work, f"lint_{top}.vlt")]
        with open(waivers[0], "w") as f:
            f.write("`verilator_config\n" + "\n".join(LINT_WAIVERS[top]) + "\n")
    cmd = ["verilator", "--lint-only", "-Wall", "--top-module", top, "--Mdir",
           os.path.join(work, "lint_" + top), *waivers, *sources]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=work)
    text = (p.stdout + p.stderr).strip()
    bad = p.returncode != 0 or "%Warning" in text or "%Error" in text
    return (f"lint.{top}", not bad, text.splitlines()[0] if bad and text else "")


def run_synth(work, top, sources):
    """Yosys generic synthesis of one top: no errors, no problems from `check`, no latches."""
    script = (f"read_slang {' '.join(sources)} --top {top}; synth -top {top}; "
              "check -assert; select -assert-none t:$_DLATCH* t:$dlatch*")
    p = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=work)
    text = (p.stdout + p.stderr).strip()
    bad = p.returncode != 0 or "ERROR" in text
    return (f"synth.{top}", not bad, text.splitlines()[-1] if bad and text else "")


def main():
    argv = sys.argv[1:]
    keep = "--keep" in argv
    only = None
    if "--only" in argv:
        k = argv.index("--only")
        if k + 1 >= len(argv):
            print("--only needs a comma list of suites")
            print("tests = 0")
            print("failures = 1")
            return 2
        only = set(argv[k + 1].split(","))
        unknown = only - {sname for sname, *_ in suites()}
        if unknown:
            print(f"--only: no suite {', '.join(sorted(unknown))}")
            print("tests = 0")
            print("failures = 1")
            return 2
    missing = [t for t in ("iverilog", "vvp", "verilator", "yosys") if shutil.which(t) is None]
    runner_cls = None
    if not missing:
        try:
            from cocotb_tools.runner import get_runner
            runner_cls = type(get_runner("icarus"))
        except (SystemExit, Exception) as e:     # cocotb missing or broken
            missing.append(f"cocotb ({e})")
    if missing:
        print(f"cannot run the logic tests: missing {', '.join(missing)}")
        print("tests = 0")
        print("failures = 1")
        return 2

    sys.path.insert(0, TB)                       # the runner passes sys.path on to the simulator
    work = tempfile.mkdtemp(prefix="comet-logic-")
    results = []
    builds = {}                                  # (top, parameters) -> its one build in this run
    try:
        for suite in suites():
            if only is None or suite[0] in only:
                results += run_suite(runner_cls, work, builds, suite)
        sources = rtl_sources()
        if only is None:
            for src in sources:
                results.append(run_lint(work, os.path.basename(src)[:-len(".sv")], sources))
            for src in sources:
                results.append(run_synth(work, os.path.basename(src)[:-len(".sv")], sources))
    finally:
        if keep:
            print(f"build folder kept: {work}", file=sys.stderr)
        else:
            shutil.rmtree(work, ignore_errors=True)

    listed = listed_misses()
    failed = misses = 0
    for name, ok, msg in results:
        if name in listed and not ok:
            tag, misses = "MISS", misses + 1          # a listed miss: printed, not a failure
        elif name in listed:
            tag, failed = "FAIL", failed + 1          # it passes now: take it off the list
            msg = f"listed in {MISSES_FILE} as a miss, but it passes: remove it from the list"
        else:
            tag, failed = ("PASS", failed) if ok else ("FAIL", failed + 1)
        line = f"{tag} {name}"
        if tag != "PASS" and msg:
            line += "  " + " ".join(msg.split())[:200]
        if tag == "MISS":
            line += f"  [listed: {listed[name]}]"
        print(line)
    ran = {name for name, _, _ in results}
    for name in sorted(set(listed) - ran):
        if only is None:
            print(f"FAIL {name}  listed in {MISSES_FILE} as a miss, but no such test ran")
            failed += 1
    print(f"misses = {misses} (listed in {MISSES_FILE})")
    print(f"{len(results) - failed - misses} passed, {failed} failed")
    print(f"tests = {len(results)}")
    print(f"failures = {failed}")
    return 1 if failed else 0


MISSES_FILE = "tb/misses"


def listed_misses():
    """Test cases that fail and stay in as listed misses: `suite.test  reason`, one a line."""
    path = os.path.join(ROOT, MISSES_FILE)
    out = {}
    if os.path.isfile(path):
        for line in open(path):
            line = line.strip()
            if line and not line.startswith("#"):
                name, _, why = line.partition(" ")
                out[name] = why.strip()
    return out


if __name__ == "__main__":
    sys.exit(main())
