"""Figures of the clock jitter bench (benches/clk_jitter.sp) from the two files it writes.

Usage: python3 benches/clk_jitter_post.py [run folder] [-v]

jitter_noise.txt holds, for each stage of the clock path, its output noise (V rms, differential,
1 MHz to 100 GHz) with that stage held at its crossing, and the gain its seeded source took in the
transient. jitter_wave.txt is that transient: code 0, 220 periods with every source on.

Each stage's slope is the mean over the transient's crossings after T_SETTLE of its differential
output through zero, on the edge that makes ck0 rise (the chain inverts at stage 1 and stage 3). Its
jitter is its noise over that slope; jitter_noise_ps sums them in quadrature. jitter_tran_ps is the
standard deviation of ck0's rising vdd/2 crossings after T_SETTLE about their mean phase.

Prints `name = value` lines. Exits non-zero when a file is short, empty or not numeric, when a stage
is missing or doubled, when a stage's output does not cross, or when fewer than MIN_EDGES ck0 edges
are left: a figure that cannot be measured is never printed.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pi_post import PostError, crossings, read_wrdata  # noqa: E402

T = 1e-9
T_SETTLE = 20e-9
MIN_EDGES = 200
# stage: its output pair in the wave file, and whether it rises where ck0 rises
STAGES = {
    "pi": ("v(xcb.gap)", "v(xcb.gan)", True),
    "a": ("v(xcb.lap)", "v(xcb.lan)", True),
    "b": ("v(xcb.lbp)", "v(xcb.lbn)", True),
    "s1": ("v(xcb.bp)", "v(xcb.bn)", False),
    "s2": ("v(xcb.cp)", "v(xcb.cn)", True),
    "s3": ("v(xcb.dp)", "v(xcb.dn)", False),
    "s4": ("v(ck0)", "v(ck180)", True),
}


def read_noise(path):
    out = {}
    with open(path) as f:
        for n, line in enumerate(f, start=1):
            parts = line.split()
            if not parts or parts[0].startswith("*"):
                continue
            if len(parts) != 4 or parts[0] not in STAGES:
                raise PostError(f"{path}:{n}: not a stage line: {line.strip()}")
            if parts[0] in out:
                raise PostError(f"{path}:{n}: stage {parts[0]} twice")
            try:
                vals = [float(p) for p in parts[1:]]
            except ValueError as e:
                raise PostError(f"{path}:{n}: not a number ({e})")
            if not all(np.isfinite(vals)) or vals[0] <= 0:
                raise PostError(f"{path}:{n}: no noise for stage {parts[0]}")
            out[parts[0]] = vals
    missing = [s for s in STAGES if s not in out]
    if missing:
        raise PostError(f"{path}: no noise for {', '.join(missing)}")
    return out


def figures(noise, w):
    t = w["time"]
    if t[-1] < T_SETTLE + (MIN_EDGES + 0.5) * T:
        raise PostError(f"run ends at {t[-1] * 1e9:.1f} ns, short of {MIN_EDGES} periods after "
                        f"{T_SETTLE * 1e9:.0f} ns")
    figs = {}
    total = 0.0
    for name, (p, n, rises) in STAGES.items():
        tc, slope = crossings(t, w[p] - w[n], 0.0, rises, slope=True)
        slope = np.abs(slope[tc > T_SETTLE])
        if slope.size < MIN_EDGES:
            raise PostError(f"stage {name}: {slope.size} crossings after {T_SETTLE * 1e9:.0f} ns")
        sigma_v = noise[name][0]
        jit = sigma_v / slope.mean()
        total += jit ** 2
        figs[f"noise_{name}_mv"] = sigma_v * 1e3
        figs[f"slope_{name}_mv_ps"] = slope.mean() * 1e-9
        figs[f"jitter_{name}_ps"] = jit * 1e12
    figs["jitter_noise_ps"] = np.sqrt(total) * 1e12

    vdd = float(np.max(w["v(ck0)"]))
    edges = crossings(t, w["v(ck0)"], vdd / 2, True)
    edges = edges[edges > T_SETTLE]
    if edges.size < MIN_EDGES:
        raise PostError(f"{edges.size} ck0 rising edges after {T_SETTLE * 1e9:.0f} ns, "
                        f"fewer than {MIN_EDGES}")
    if np.any(np.abs(np.diff(edges) - T) > 0.2 * T):
        raise PostError("ck0's rising edges are not one a period")
    phase = np.unwrap(2 * np.pi * (edges % T) / T) * T / (2 * np.pi)
    figs["jitter_tran_ps"] = np.std(phase) * 1e12
    figs["jitter_edges"] = float(edges.size)
    return figs


def main(argv):
    args = [a for a in argv[1:] if not a.startswith("-")]
    # in a sign-off run the deck writes into $SIGNOFF_DIR, and this script starts in the project root
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figs = figures(read_noise(os.path.join(folder, "jitter_noise.txt")),
                       read_wrdata(os.path.join(folder, "jitter_wave.txt")))
    except (OSError, KeyError, PostError) as e:
        print(f"clk_jitter_post: error: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        if "-v" in argv or not k.startswith(("noise_", "slope_")):
            print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
