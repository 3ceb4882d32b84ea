"""The training plots: jitter tolerance at tt, the training trace at tt, the model's bathtub at ss.

    python3 -m comet.trainplots [--work build/trainplots] [--jtol-json PATH] [--only NAME ...]

- docs/plots/jitter_tolerance.png: runs tb/test_comet_rx_jtol.py (comet_rx_logic, the RTL, against
  the link model at comet/params/tt.json, cocotb under Icarus; about 5 CPU-minutes) with
  COMET_MODEL_OUT = <work>/jtol and plots the jtol_tt.json it writes; --jtol-json plots a JSON such a
  run wrote instead. The curve is plotted when the run wrote it, also if a frequency missed its floor
  (the title then says where); a run that wrote nothing is an error.
- docs/plots/training_trace_tt.png: comet.training.run(comet/params/tt.json, <work>/train,
  runs=["train"]) (tb/bench_link.py's `train`: bring-up to READY at 0 ppm, then the loop's settling
  and the window of its settled codes) and its trace; the codes and the digests of rtl/ and of the
  parameter set are printed.
- docs/plots/bathtub_ss.png: comet.model.bathtub at comet/params/ss.json. While that set does not
  exist the plot is not made: the script says so and exits non-zero; no other corner stands in.
Exit status 0 only when every plot asked for was written.
"""
import argparse
import json
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "docs" / "plots"
PARAMS = ROOT / "comet" / "params"
NAMES = ["jitter_tolerance", "training_trace_tt", "bathtub_ss"]


def run_jtol(work):
    """The jitter-tolerance suite, as tb/run_logic.py runs it; returns (jtol_tt.json's dict, test
    results [(name, passed, message)])."""
    import glob
    from cocotb_tools.runner import get_runner
    work = Path(work).resolve()
    build, out = work / "build", work / "out"
    out.mkdir(parents=True, exist_ok=True)
    (out / "jtol_tt.json").unlink(missing_ok=True)
    tb = str(ROOT / "tb")
    for p in (tb, str(ROOT)):
        if p not in sys.path:
            sys.path.insert(0, p)                # the runner passes sys.path on to the simulator
    runner = get_runner("icarus")
    xml = build / "results.xml"
    try:
        runner.build(sources=sorted(glob.glob(str(ROOT / "rtl" / "*.sv"))), hdl_toplevel="comet_rx_logic",
                     build_dir=build, always=True, timescale=("1ns", "1ps"), log_file=build / "build.log")
        runner.test(test_module="test_comet_rx_jtol", hdl_toplevel="comet_rx_logic", build_dir=build,
                    test_dir=build, results_xml=xml, log_file=build / "sim.log", seed=1,
                    extra_env={"COMET_CORNER": "tt", "COMET_MODEL_OUT": str(out),
                               "PYTHONDONTWRITEBYTECODE": "1"})
    except (SystemExit, Exception) as e:        # noqa: BLE001 (the runner exits on a test failure)
        if not xml.exists():
            raise RuntimeError(f"the jitter-tolerance run did not run ({e!r}); see {build}") from None
    results = []
    for case in ET.parse(xml).getroot().iter("testcase"):
        bad = case.find("failure") if case.find("failure") is not None else case.find("error")
        results.append((case.get("name"), bad is None,
                        "" if bad is None else (bad.get("message") or "").strip()))
    path = out / "jtol_tt.json"
    if not path.exists():
        raise RuntimeError(f"the jitter-tolerance run wrote no {path}; see {build / 'sim.log'}")
    return json.loads(path.read_text()), results


def plot_jtol(curve, png, source):
    from comet import plots
    missed = [f"{f / 1e6:g} MHz" for f, t, fl in zip(curve["freqs_hz"], curve["tolerance_ui"],
                                                      curve["floor_ui"]) if t < fl]
    src = source + ("\nfloor missed at " + ", ".join(missed) if missed else "\nevery floor met")
    plots.jtol_plot(png, curve["freqs_hz"], curve["tolerance_ui"], curve["floor_ui"],
                    curve["censored"], src, ber_only_ui=curve.get("ber_only_max_ui"),
                    no_tracking_ui=curve.get("model_no_tracking_ui"), corner=curve["corner"])
    return missed


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default=str(ROOT / "build" / "trainplots"), help="run folder")
    ap.add_argument("--jtol-json", default="", help="plot this jtol_tt.json instead of running")
    ap.add_argument("--only", nargs="*", choices=NAMES, default=NAMES)
    args = ap.parse_args(argv)
    work = Path(args.work)
    PLOTS.mkdir(parents=True, exist_ok=True)
    made, not_made = [], []

    if "jitter_tolerance" in args.only:
        if args.jtol_json:
            curve = json.loads(Path(args.jtol_json).read_text())
            source = f"RTL vs model, seed {curve.get('seed')}, from {Path(args.jtol_json).name}"
        else:
            curve, results = run_jtol(work / "jtol")
            for name, ok, msg in results:
                print(f"{'PASS' if ok else 'FAIL'} {name}  {' '.join(msg.split())[:160]}")
            source = f"RTL vs model, seed {curve.get('seed')}, {curve['steps']} steps x >= " \
                     f"{curve['min_bits']} bits"
        missed = plot_jtol(curve, PLOTS / "jitter_tolerance.png", source)
        for f, t, c in zip(curve["freqs_hz"], curve["tolerance_ui"], curve["censored"]):
            print(f"jtol {f / 1e6:g} MHz = {'>= ' if c else ''}{t:.4f} UI")
        if missed:
            print(f"jtol floor missed at {', '.join(missed)} (plotted as run)")
        made.append("jitter_tolerance.png")

    if "training_trace_tt" in args.only:
        from comet import plots, training
        res = training.run(PARAMS / "tt.json", work / "train", runs=["train"])["train"]
        if not res.get("trace"):
            raise RuntimeError("the train run wrote no trace")
        end = "READY" if res.get("ready") else f"no READY: status {res.get('status')}"
        at, st = res.get("at_ready", {}), res.get("settled", {})
        cyc = at.get("cycles_to_ready")
        codes = (f"; code {at['pi_code']} at READY, settled {st['pi_code']}"
                 if at and st else "")
        plots.training_trace_plot(PLOTS / "training_trace_tt.png", res["trace"], "tt",
                                  f"RTL vs model, params/tt.json, SETTLE 32 cycles;\n{end}"
                                  + (f" at {cyc} cycles" if cyc is not None else "") + codes)
        print(f"training trace: {len(res['trace'])} rows, {end}, cycles to READY {cyc}{codes}")
        if st:
            print(f"settled (window of {res['window_words']} ck125 words): thresholds "
                  f"{st['thr_e']}/{st['thr_o']}, mean phase less the bathtub's centre "
                  f"{st['minus_centre_ps']:.1f} ps, rms {st['phase_rms_ps']:.1f} ps, margin to the "
                  f"nearer 1e-12 edge {st['margin_ps']:.1f} ps")
        print(f"rtl/ sha256 {res['rtl_sha256']}, params/tt.json sha256 {res['params_sha256']}")
        made.append("training_trace_tt.png")

    if "bathtub_ss" in args.only:
        ss = PARAMS / "ss.json"
        if not ss.exists():
            print(f"MISSING: {ss.relative_to(ROOT)} does not exist, so docs/plots/bathtub_ss.png was "
                  "not made (no other corner's set stands in for ss)")
            not_made.append("bathtub_ss.png")
        else:
            from comet import model, plots
            par = model.LinkParams.load(ss)
            taus, b = model.bathtub(par)
            plots.bathtub_plot(PLOTS / "bathtub_ss.png", taus, b, "ss",
                               "model, parameter set ss: RJ 0.02 UI, 2 mV rms, 32 mV offset",
                               phase_ps=par.tau_c, phase_label="centre of the 1e-12 bathtub")
            made.append("bathtub_ss.png")

    print(f"written: {', '.join(made) or 'none'}; not made: {', '.join(not_made) or 'none'}")
    return 1 if not_made else 0


if __name__ == "__main__":
    sys.exit(main())
