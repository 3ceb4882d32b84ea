"""Figures of the pi bench (benches/pi.sp) from the wrdata file it writes.

Usage: python3 benches/pi_post.py [pi_wave.txt] [-v]   (-v adds the per-code figures)

The deck holds code 0 for a 12 ns lead-in, then steps the interpolator code every 4 ns (four 1 GHz
periods a code), c = floor((time - 12 ns) / 4 ns) mod 64. For each code the phase is the first ck0
rising crossing of vdd/2 in its last period (up to 0.2 ns later, still the code's own edge) less the
generator's rising zero crossing (gip - gin) in that period, modulo one period. The 64 steps are the
phase differences of consecutive codes, 63 -> 0 included, each folded into (-T/2, T/2]. The duty cycle
of ck0 is taken over the period that ends at that edge, and that of ck180 over the period that ends
at ck180's rising edge half a period before it. odd_spacing_ps is how long after an even decision
instant the odd one comes: ck180's rising edge before ck0's, plus one period, less ck0's. The slicer's
delay from its clock to its decision instant (the lane model's aperture) is one figure for both
phases, so the decision instants are spaced as the clocks' crossings. duty_pct, duty180_pct and
odd_spacing_ps are the codes farthest from 50 % and 500 ps. ck_delay_spread_ps is the largest less the
smallest, over the codes, of the delay to that edge from the pi output's (pip - pin) last rising
crossing of its mean over the period before it: the clock buffer's delay over the pi's amplitude
range. pi_amp_mv and pi_amp_max_mv are the
smallest and largest peak a side of the pi output, (max - min) / 4 of v(pip) - v(pin) in the last
period. Currents are the mean over the whole run (supply sources deliver a negative current).

Prints `name = value` lines. Exits non-zero when the file is short, empty, not numeric, when the
deck's code v(c) in a code's last period is not that code (deck and PERIODS or T_LEAD out of step), or
when an edge that a figure needs is missing: a figure that cannot be measured is never printed.
"""
import os
import sys

import numpy as np

T = 1e-9           # clock period
PERIODS = 4        # periods a code is held
T_CODE = PERIODS * T
T_LEAD = 12e-9     # lead-in at code 0 before the stepping starts
N_CODES = 64


class PostError(Exception):
    pass


def read_wrdata(path):
    with open(path) as f:
        header = f.readline().split()
        if not header:
            raise PostError(f"{path}: empty file")
        rows = []
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise PostError(f"{path}:{n}: {len(parts)} columns, header has {len(header)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError as e:
                raise PostError(f"{path}:{n}: not a number ({e})")
    data = np.array(rows)
    if data.size == 0:
        raise PostError(f"{path}: no data rows")
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: nan or inf in the data")
    return {h: data[:, i] for i, h in enumerate(header)}


def crossings(t, v, level, rising, slope=False):
    """Linear-interpolated crossing times of v through level (rising or falling), and with SLOPE the
    slope there."""
    y = v - level
    if rising:
        i = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    else:
        i = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    dt = t[i + 1] - t[i]
    times = t[i] - y[i] * dt / (y[i + 1] - y[i])
    return (times, (y[i + 1] - y[i]) / dt) if slope else times


def first_in(times, lo, hi, what):
    sel = times[(times >= lo) & (times < hi)]
    if sel.size == 0:
        raise PostError(f"no {what} between {lo * 1e9:.3f} and {hi * 1e9:.3f} ns")
    return sel[0]


def figures(w):
    t = w["time"]
    if t[-1] < T_LEAD + N_CODES * T_CODE - 0.5 * T:
        raise PostError(f"run ends at {t[-1] * 1e9:.1f} ns, before the last code's last period")
    vdd = float(np.mean(w["v(vddp)"]))
    half = vdd / 2
    ref = crossings(t, w["v(gip)"] - w["v(gin)"], 0.0, True)
    ck_r = crossings(t, w["v(ck0)"], half, True)
    ck_f = crossings(t, w["v(ck0)"], half, False)
    ckb_r = crossings(t, w["v(ck180)"], half, True)
    ckb_f = crossings(t, w["v(ck180)"], half, False)
    pid = w["v(pip)"] - w["v(pin)"]
    area = np.r_[0.0, np.cumsum((pid[1:] + pid[:-1]) / 2 * np.diff(t))]

    phase = np.empty(N_CODES)
    duty = np.empty(N_CODES)
    duty180 = np.empty(N_CODES)
    spacing = np.empty(N_CODES)
    amp = np.empty(N_CODES)
    delay = np.empty(N_CODES)
    for c in range(N_CODES):
        last = T_LEAD + c * T_CODE + (PERIODS - 1) * T
        held = w["v(c)"][(t > last + 1e-12) & (t < last + T - 1e-12)]
        after = w["v(c)"][(t > last + T + 1e-12) & (t < last + 2 * T - 1e-12)]
        if held.size == 0 or np.any(np.abs(held - c) > 1e-3) or np.any(np.abs(after - c) < 1e-3):
            raise PostError(f"the deck does not hold code {c} in its last period "
                            f"({last * 1e9:.3f} ns on)")
        r = first_in(ref, last - 1e-12, last + T - 1e-12, f"I zero crossing, code {c}")
        e = first_in(ck_r, last, last + 1.2 * T, f"ck0 rising edge, code {c}")
        phase[c] = (e - r) % T
        # the clock buffer is AC-coupled: its delay runs from the pi output's crossing of its own mean
        level = (np.interp(e, t, area) - np.interp(e - T, t, area)) / T
        m = (t >= e - T) & (t <= e)
        cross = crossings(t[m], pid[m], level, True)
        if cross.size == 0:
            raise PostError(f"no pi output crossing within a period before ck0's edge, code {c}")
        delay[c] = e - cross[-1]
        r1 = first_in(ck_r, e - 1.5 * T, e - 0.5 * T, f"ck0 rising edge before the last, code {c}")
        f1 = first_in(ck_f, r1, e, f"ck0 falling edge, code {c}")
        duty[c] = 100.0 * (f1 - r1) / (e - r1)
        b = first_in(ckb_r, e - 0.75 * T, e - 0.25 * T, f"ck180 rising edge before ck0's, code {c}")
        spacing[c] = b + T - e
        b1 = first_in(ckb_r, b - 1.25 * T, b - 0.75 * T, f"ck180 rising edge before the last, code {c}")
        bf = first_in(ckb_f, b1, b, f"ck180 falling edge, code {c}")
        duty180[c] = 100.0 * (bf - b1) / (b - b1)
        m = (t >= last) & (t < last + T)
        amp[c] = (pid[m].max() - pid[m].min()) / 4     # peak a side of a differential sine

    steps = np.diff(np.r_[phase, phase[0] + T])
    steps = (steps + T / 2) % T - T / 2
    worst = int(np.argmax(np.abs(duty - 50.0)))
    worst180 = int(np.argmax(np.abs(duty180 - 50.0)))
    apart = int(np.argmax(np.abs(spacing - T / 2)))
    return {
        "max_step_ps": steps.max() * 1e12,
        "min_step_ps": steps.min() * 1e12,
        "max_step_code": float(np.argmax(steps)),
        "duty_pct": duty[worst],
        "duty_code": float(worst),
        "duty180_pct": duty180[worst180],
        "duty180_code": float(worst180),
        "odd_spacing_ps": spacing[apart] * 1e12,
        "odd_spacing_code": float(apart),
        "odd_spacing_min_ps": spacing.min() * 1e12,
        "odd_spacing_max_ps": spacing.max() * 1e12,
        "ck_delay_ps": phase[0] * 1e12,
        "ck_delay_spread_ps": np.ptp(delay) * 1e12,
        "pi_amp_mv": amp.min() * 1e3,
        "pi_amp_max_mv": amp.max() * 1e3,
        "pi_ma": -np.mean(w["i(vddp)"]) * 1e3,
        "clkbuf_ma": -np.mean(w["i(vddb)"]) * 1e3,
        "supply_ma": -np.mean(w["i(vddp)"] + w["i(vddb)"]) * 1e3,
        "loads_ma": -np.mean(w["i(vddl)"]) * 1e3,
    }, phase, steps, duty, delay, amp, duty180, spacing


def main(argv):
    args = [a for a in argv[1:] if not a.startswith("-")]
    # in a sign-off run the deck writes into $SIGNOFF_DIR, and this script starts in the project root
    path = args[0] if args else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pi_wave.txt")
    try:
        figs, phase, steps, duty, delay, amp, duty180, spacing = figures(read_wrdata(path))
    except (OSError, KeyError, PostError) as e:
        print(f"pi_post: error: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    if "-v" in argv:
        np.set_printoptions(precision=1, linewidth=140, suppress=True)
        print("phase_ps", phase * 1e12)
        print("steps_ps", steps * 1e12)
        print("duty_pct", duty)
        print("duty180_pct", duty180)
        print("odd_spacing_ps", spacing * 1e12)
        print("delay_ps", delay * 1e12)
        print("amp_mv", amp * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
