#!/usr/bin/env python3
"""Jitter tolerance of comet_rx_logic's CDR at all six frequencies of tb/test_comet_rx_jtol.py (tt).

Usage, from the repository root: python3 tb/run_jtol.py (or make jtol). Writes the curve to
build/jtol/jtol_tt.json and prints one line a frequency: tolerance, floor and verdict. Exits non-zero
if any frequency is under its floor, has no result, or the simulator fails. The logic bench
(tb/run_logic.py) runs two of these frequencies itself.
"""
import json
import os
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB = os.path.join(ROOT, "tb")
OUT = os.path.join(ROOT, "build", "jtol")
FREQS = ["100khz", "250khz", "1mhz", "2p5mhz", "10mhz", "20mhz"]


def main():
    sys.path.insert(0, TB)
    import run_logic
    from cocotb_tools.runner import get_runner

    os.makedirs(OUT, exist_ok=True)
    curve = os.path.join(OUT, "jtol_tt.json")
    if os.path.exists(curve):
        os.remove(curve)
    cases = [f"jitter_tolerance_{f}" for f in FREQS] + ["jitter_tolerance_curve"]
    suite = ("comet_rx_jtol_tt", "comet_rx_logic", "test_comet_rx_jtol", {},
             {"COMET_CORNER": "tt", "COMET_MODEL_OUT": OUT}, cases)
    work = tempfile.mkdtemp(prefix="comet-jtol-")
    try:
        results = run_logic.run_suite(type(get_runner("icarus")), work, {}, suite)
    finally:
        shutil.rmtree(work, ignore_errors=True)

    failed = 0
    for name, ok, msg in results:
        line = f"{'PASS' if ok else 'FAIL'} {name}"
        print(line if ok else line + "  " + " ".join(msg.split())[:200])
        failed += not ok
    if not os.path.isfile(curve):
        print(f"no curve written ({curve})")
        return 1
    with open(curve) as fh:
        got = json.load(fh)
    print(f"jitter tolerance at {got['corner']}, seed {got['seed']} (UI peak; {curve}):")
    for f, tol, floor, cens in zip(got["freqs_hz"], got["tolerance_ui"], got["floor_ui"],
                                   got["censored"]):
        verdict = "meets" if tol >= floor else "under"
        bound = " (lower bound)" if cens else ""
        print(f"  {f / 1e6:6.2f} MHz  {tol:.3f} UI{bound}  floor {floor:.3f} UI  {verdict}")
    print(f"cdr mean phase {got['cdr_mean_phase_ps']:.1f} ps, bathtub centre "
          f"{got['centre_ps']:.1f} ps, no tracking {got['model_no_tracking_ui']:.3f} UI")
    print(f"failures = {failed}")
    return 1 if failed or got["missing_hz"] else 0


if __name__ == "__main__":
    sys.exit(main())
