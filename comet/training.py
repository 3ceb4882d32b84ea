"""The logic against the link model, for the `model` and `lane` benches.

run(params_path, workdir) builds the RTL top comet_rx_logic (every rtl/*.sv) under Icarus with
cocotb, runs tb/bench_link.py's three runs (train at 0 ppm, then +200 and -200 ppm) against the
parameter set at PARAMS_PATH, and returns what each wrote: {"train": {...}, "ppm_plus": {...},
"ppm_minus": {...}}. Every run's result also carries the digests of the logic and of the parameter
set it ran on ("rtl_sha256", "params_sha256"). A build or simulator failure, a run that wrote
nothing, or a cocotb test that errored raises TrainingError: no figure is made up in its place.
"""
import hashlib
import json
import shutil
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = ["train", "ppm_plus", "ppm_minus"]


class TrainingError(RuntimeError):
    pass


# DIGESTS AND CODES

def rtl_digest(paths):
    """sha256 over the files sorted by name, each as its name, its length and its content."""
    h = hashlib.sha256()
    for p in sorted((Path(p) for p in paths), key=lambda p: p.name):
        data = p.read_bytes()
        h.update(f"{p.name}\0{len(data)}\0".encode())
        h.update(data)
    return h.hexdigest()


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def most_used(values):
    """The value that occurs most often. A tie goes to the value used last, the loop's later state."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    counts = Counter(values)
    top = max(counts.values())
    last = {v: i for i, v in enumerate(values)}
    return max((v for v, n in counts.items() if n == top), key=lambda v: last[v])


def histogram(values):
    return {int(v): int(n) for v, n in sorted(Counter(values).items())}


def settled(codes, taus, pulse):
    """The corner's codes over a window of words: CODES a word as the feeder logs them (pi code,
    trim_e, trim_o, thr_e, thr_o, cal), TAUS the model's sampled phases of the same words (ps from
    the decided bit's start), PULSE the parameter set (comet.model.LinkParams), whose bathtub's
    centre and 1e-12 edges the phases are held against."""
    from comet import model
    codes = list(codes)
    if not codes:
        raise ValueError("an empty window")
    pi = [c[0] for c in codes]
    thr_e = [c[3] for c in codes]
    thr_o = [c[4] for c in codes]
    tau = np.concatenate([np.asarray(t, dtype=float) for t in taus])
    code = most_used(pi)
    mean = float(np.mean(tau))
    rms = float(np.std(tau))
    return {
        "pi_code": int(code), "code_share": pi.count(code) / len(pi),
        "thr_e": int(most_used(thr_e)), "thr_o": int(most_used(thr_o)),
        "thr_e_end": int(thr_e[-1]), "thr_o_end": int(thr_o[-1]),
        "thr_min": int(min(min(thr_e), min(thr_o))),
        "trim_e": int(codes[-1][1]), "trim_o": int(codes[-1][2]),
        "phase_mean_ps": mean, "phase_rms_ps": rms,
        "minus_centre_ps": mean - pulse.tau_c, "margin_ps": model.margin(pulse, mean, rms),
        "code_histogram": histogram(pi)}


# RUN

def run(params_path, workdir, seed=11, ppm_bits=200_000, runs=RUNS, extra_env=None):
    try:
        from cocotb_tools.runner import get_runner
    except Exception as e:                       # noqa: BLE001 (cocotb missing or broken)
        raise TrainingError(f"cocotb is not usable: {e}") from None
    workdir = Path(workdir).resolve()
    build = workdir / "logic_build"
    out = workdir / "link"
    out.mkdir(parents=True, exist_ok=True)
    for r in runs:
        (out / f"{r}.json").unlink(missing_ok=True)

    # The logic and the parameter set are copied first and both the build and the digests use the
    # copies, so a tree changed during the run cannot give codes a digest they did not come from.
    rtl = workdir / "rtl"
    shutil.rmtree(rtl, ignore_errors=True)
    rtl.mkdir()
    for src in sorted((ROOT / "rtl").glob("*.sv")):
        shutil.copy2(src, rtl / src.name)
    sources = sorted(str(p) for p in rtl.glob("*.sv"))
    if not sources:
        raise TrainingError(f"no RTL in {ROOT / 'rtl'}")
    params_copy = out / "params.json"
    if Path(params_path).resolve() != params_copy:
        shutil.copyfile(params_path, params_copy)
    digests = {"rtl_sha256": rtl_digest(sources), "params_sha256": file_digest(params_copy),
               "rtl_files": len(sources), "params_source": str(Path(params_path).resolve())}

    tb = str(ROOT / "tb")
    if tb not in sys.path:
        sys.path.insert(0, tb)                   # the runner passes sys.path on to the simulator
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    xml = build / "results.xml"
    # No pytest assertion rewriting: with no bytecode written, it compiled every module the
    # simulator imported again in each run (8 of the train run's 13 CPU-s at tt); the runs and their
    # results are the same without it, only a failed assert's message is shorter.
    env = {"COMET_CORNER": str(params_copy), "COMET_MODEL_OUT": str(out),
           "COMET_SEED": str(seed), "COMET_PPM_BITS": str(ppm_bits), "PYTHONDONTWRITEBYTECODE": "1",
           "COCOTB_REWRITE_ASSERTION_FILES": "", **(extra_env or {})}
    try:
        runner.build(sources=sources, hdl_toplevel="comet_rx_logic", build_dir=build, always=True,
                     timescale=("1ns", "1ps"), log_file=build / "build.log")
        runner.test(test_module="bench_link", hdl_toplevel="comet_rx_logic", build_dir=build,
                    test_dir=build, results_xml=xml, extra_env=env, testcase=list(runs),
                    log_file=build / "sim.log", seed=seed)
    except (SystemExit, Exception) as e:         # noqa: BLE001 (the runner exits on a failure)
        if not xml.exists():
            raise TrainingError(f"the logic against the model did not run ({e!r}); "
                                f"see {build / 'sim.log'}") from None
    if not xml.exists():
        raise TrainingError(f"no cocotb results in {xml}")
    bad = []
    for case in ET.parse(xml).getroot().iter("testcase"):
        for tag in ("failure", "error", "skipped"):
            el = case.find(tag)
            if el is not None:
                bad.append(f"{case.get('name')}: {tag} {(el.get('message') or el.text or '').strip()}")
    if bad:
        raise TrainingError("the training runs did not finish: " + "; ".join(bad) +
                            f" (see {build / 'sim.log'})")

    res = {}
    for r in runs:
        path = out / f"{r}.json"
        if not path.exists():
            raise TrainingError(f"the training run {r} wrote no {path}")
        res[r] = {**json.loads(path.read_text()), **digests}
        path.write_text(json.dumps(res[r], indent=1))
    return res


# TWO RUNS OF ONE TREE

def codes_of(train):
    """The codes and digests of a train run, for comparing two runs."""
    keys = ("ready", "fault", "rtl_sha256", "params_sha256")
    out = {k: train.get(k) for k in keys}
    for name in ("at_ready", "settled"):
        out[name] = {k: v for k, v in train.get(name, {}).items()
                     if k not in ("code_histogram",)}
    return out


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="the train run (0 ppm) against one parameter set")
    ap.add_argument("params", help="the parameter set's path (comet/params/tt.json, say)")
    ap.add_argument("workdir")
    ap.add_argument("--seed", type=int, default=11)
    args = ap.parse_args(argv)
    try:
        train = run(args.params, args.workdir, seed=args.seed, runs=["train"])["train"]
    except TrainingError as e:
        print(f"training failed: {e}", file=sys.stderr)
        return 1
    print(json.dumps(codes_of(train), indent=1))
    return 0 if train["ready"] and not train["fault"] else 1


if __name__ == "__main__":
    sys.exit(main())
