"""The comet-rx bench channel: a differential stripline, fitted as an RLGC ladder and written as SPICE.

Run from the repository root as `python3 -m channel.fit` (or `python3 channel/fit.py`); it writes
`channel/stripline.spice` and prints the fit.

The line, per side in odd mode (each side to ground, 50 ohm, 100 ohm differential), per unit length:

    R(f) = Rdc + Rs * sqrt(f)                   conductor: DC plus skin effect
    L    = Z0 / v                               external inductance, referred to 1 GHz
    G(f) = 2 pi f C tan_d                       dielectric loss
    C    = 1 / (Z0 v),   v = c / sqrt(er)

The ladder realises R(f) as a series chain R0 + sum_i (R_i || L_i) ("skin" R-L branches) and G(f) as
shunt branches sum_j (1/G_j in series with C_j) ("dielectric" G-C branches). With the corners f_i fixed
on a log grid, Re{R_i || j w L_i} = R_i (f/f_i)^2 / (1 + (f/f_i)^2) is linear in R_i, and the same holds for
G_j, so both sets come from a non-negative least-squares fit. The branches are causal by construction:
they bring the internal inductance of the skin effect and the falling capacitance of the dielectric with
them. The external L and the frequency-free C are trimmed so that the line is 50 ohm with delay l/v at
1 GHz.

The whole line's R and G sit in the ladder, with only td_ladder of its delay; the rest of the delay (the
bulk delay) is a lossless T line (Z0 = 50 ohm, rel=10) behind the ladder. N sections put the ladder's
LC cutoff 1/(pi sqrt(Ls Cs)) = N / (pi td_ladder) far above 10 GHz. The length is then solved so that
the ladder plus T line, between 50 ohm terminations, has 14.00 dB of loss at 1 GHz.
"""
import os
import sys

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

C0 = 299792458.0          # m/s
MU0 = 4e-7 * np.pi        # H/m

# --- the line (design values) ------------------------------------------------------------------------
Z0 = 50.0                 # ohm, odd mode: 100 ohm differential
ER = 4.0                  # effective permittivity of an FR-4 class stripline (homogeneous)
TAN_D = 0.02              # loss tangent, FR-4 class
RHO = 1.72e-8             # ohm m, copper
W_TRACE = 100e-6          # m, 4 mil trace
T_TRACE = 17.5e-6         # m, half-ounce foil
K_RETURN = 1.4            # skin resistance of the two ground planes' return, over the trace's own
K_ROUGH = 1.2             # foil roughness at 1 GHz
LOSS_1G_DB = 14.0         # differential insertion loss at 1 GHz, 50 ohm a side, bond pads excluded
F_REF = 1e9               # Z0 and delay are referred to this frequency

V_PROP = C0 / np.sqrt(ER)                                   # 1.50e8 m/s, 6.67 ns/m
L_PUL = Z0 / V_PROP                                         # 334 nH/m
C_PUL = 1.0 / (Z0 * V_PROP)                                 # 133 pF/m
RDC = RHO / (W_TRACE * T_TRACE)                             # 9.83 ohm/m
RS = np.sqrt(np.pi * MU0 * RHO) / (2 * (W_TRACE + T_TRACE)) * K_RETURN * K_ROUGH   # ohm/m/sqrt(Hz)

# --- the ladder ----------------------------------------------------------------------------------------
N_SKIN = 4                # R-L branches: about one a decade, 2.7 % worst fit error
N_DIEL = 4                # G-C branches: 2.0 % worst fit error
F_CORNERS_SKIN = (10e6, 30e9)   # starting spans of the corners (then fitted)
F_CORNERS_DIEL = (100e6, 30e9)
F_FIT = (10e6, 20e9)      # fit band, weighted in attenuation units (R / Z0^2 and G are comparable)
TD_LADDER = 0.7e-9        # s of the delay kept in the ladder (>= 0.55 ns keeps C_inf positive)
N_SECT = 55               # sections: cutoff N / (pi td_ladder) = 25 GHz, 2.5 x the 10 GHz band edge

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, "stripline.spice")


def r_target(f):
    """Per-unit-length series resistance, ohm/m."""
    return RDC + RS * np.sqrt(f)


def g_target(f):
    """Per-unit-length shunt conductance, S/m."""
    return 2 * np.pi * f * C_PUL * TAN_D


def _step(f, fk):
    """Real part of one branch over its high-frequency value: (f/fk)^2 / (1 + (f/fk)^2)."""
    x = (f / fk) ** 2
    return x / (1 + x)


def _nnls_fit(f, target, wgt, fk):
    """Branch values (high-frequency R or G) for fixed corners fk, and the weighted residual."""
    a = np.array([_step(f, x) for x in fk]).T
    val, _ = nnls(a * wgt[:, None], target * wgt)
    return val, (a @ val - target) * wgt


def _fit_corners(f, target, wgt, n, span):
    """Corners on a log grid over span, then moved (least squares on log f) for the best fit."""
    x0 = np.linspace(np.log10(span[0]), np.log10(span[1]), n)
    res = least_squares(lambda x: _nnls_fit(f, target, wgt, 10 ** np.sort(x))[1], x0,
                        bounds=(np.log10(span[0]) - 1, np.log10(span[1]) + 0.5), x_scale=0.5)
    fk = 10 ** np.sort(res.x)
    val, _ = _nnls_fit(f, target, wgt, fk)
    return fk, val


def fit_branches():
    """Least-squares fit of the skin and dielectric branches to the per-unit-length targets."""
    f = np.logspace(np.log10(F_FIT[0]), np.log10(F_FIT[1]), 400)
    # one scale for both: the attenuation of a line is R/(2 Z0) + G Z0/2, so R/Z0^2 is comparable to G
    wgt = 1.0 / (r_target(f) / Z0 ** 2 + g_target(f))
    fs, r_k = _fit_corners(f, RS * np.sqrt(f) / Z0 ** 2, wgt, N_SKIN, F_CORNERS_SKIN)
    r_k = r_k * Z0 ** 2
    fd, g_k = _fit_corners(f, g_target(f), wgt, N_DIEL, F_CORNERS_DIEL)
    fit = {
        "r0": RDC,                          # ohm/m
        "r_k": r_k, "l_k": r_k / (2 * np.pi * fs), "f_skin": fs,       # ohm/m, H/m, Hz
        "g_k": g_k, "c_k": g_k / (2 * np.pi * fd), "f_diel": fd,       # S/m, F/m, Hz
    }
    wr = 2 * np.pi * F_REF
    fit["l_int_ref"] = z_series(fit, F_REF).imag / wr           # internal inductance at 1 GHz, H/m
    fit["c_d_ref"] = y_shunt(fit, F_REF).imag / wr             # branch capacitance at 1 GHz, F/m
    fit["l_ext"] = L_PUL - fit["l_int_ref"]
    fit["c_inf"] = C_PUL - fit["c_d_ref"]
    err_r = (z_series(fit, f).real - r_target(f)) / Z0 ** 2 * wgt
    err_g = (y_shunt(fit, f).real - g_target(f)) * wgt
    fit["err_r"] = float(np.max(np.abs(err_r)))
    fit["err_g"] = float(np.max(np.abs(err_g)))
    return fit


def z_series(fit, f):
    """Per-unit-length series impedance of the fitted branches (without the external L)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = fit["r0"] + 0 * s
    for r, l in zip(fit["r_k"], fit["l_k"]):
        z = z + r * s * l / (r + s * l)
    return z


def y_shunt(fit, f):
    """Per-unit-length shunt admittance of the fitted branches (without C_inf)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    y = 0 * s
    for g, c in zip(fit["g_k"], fit["c_k"]):
        y = y + s * c * g / (g + s * c)
    return y


def ladder_lc(fit, length):
    """External L and frequency-free C of the whole ladder (H, F) for td_ladder at 1 GHz."""
    lx = Z0 * TD_LADDER - fit["l_int_ref"] * length
    cx = TD_LADDER / Z0 - fit["c_d_ref"] * length
    if lx <= 0 or cx <= 0:
        raise ValueError(f"td_ladder {TD_LADDER:g} s too short for {length:g} m: L {lx:g}, C {cx:g}")
    return lx, cx


def _abcd_s21(a, b, c, d, r=Z0):
    return 2.0 / (a + b / r + c * r + d)


def s21_model(fit, length, f):
    """S21 (= Sdd21, odd mode) of the ladder plus T line between 50 ohm terminations."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    lx, cx = ladder_lc(fit, length)
    zs = (z_series(fit, f) * length + s * lx) / N_SECT
    ys = (y_shunt(fit, f) * length + s * cx) / N_SECT
    one = np.ones_like(s)
    m = [one, 0 * one, 0 * one, one]
    sec = [one + zs * ys, zs, ys, one]         # series zs then shunt ys
    for _ in range(N_SECT):
        a, b, c, d = m
        m = [a * sec[0] + b * sec[2], a * sec[1] + b * sec[3],
             c * sec[0] + d * sec[2], c * sec[1] + d * sec[3]]
    th = 2 * np.pi * f * t_line_delay(length)
    ta, tb, tc, td = np.cos(th), 1j * Z0 * np.sin(th), 1j * np.sin(th) / Z0, np.cos(th)
    a, b, c, d = m
    return _abcd_s21(a * ta + b * tc, a * tb + b * td, c * ta + d * tc, c * tb + d * td)


def s21_line(fit, length, f):
    """S21 of the same line as a uniform distributed line (the limit of an infinitely fine ladder)."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    z = z_series(fit, f) + s * fit["l_ext"]
    y = y_shunt(fit, f) + s * fit["c_inf"]
    g = np.sqrt(z * y) * length
    zc = np.sqrt(z / y)
    return _abcd_s21(np.cosh(g), zc * np.sinh(g), np.sinh(g) / zc, np.cosh(g))


def total_delay(length):
    return length / V_PROP


def t_line_delay(length):
    return total_delay(length) - TD_LADDER


def solve_length(fit):
    """Length for LOSS_1G_DB at 1 GHz, on the model as it is simulated."""
    def err(l):
        return 20 * np.log10(abs(s21_model(fit, l, [F_REF])[0])) + LOSS_1G_DB
    # longest line the ladder can hold: L and C_inf positive
    lmax = 0.999 * min(Z0 * TD_LADDER / fit["l_int_ref"], TD_LADDER / Z0 / fit["c_d_ref"], 5.0)
    return brentq(err, 0.1, lmax, xtol=1e-7)


def loss_split(fit, length, f=F_REF):
    """Attenuation at f in dB, low-loss form: DC, skin and dielectric parts."""
    np_to_db = 20 / np.log(10)
    r = z_series(fit, f).real
    return {
        "dc_db": RDC * length / (2 * Z0) * np_to_db,
        "skin_db": (r - RDC) * length / (2 * Z0) * np_to_db,
        "diel_db": y_shunt(fit, f).real * length * Z0 / 2 * np_to_db,
    }


def netlist(fit, length):
    """The subcircuit text of the differential stripline."""
    n = N_SECT
    lx, cx = ladder_lc(fit, length)
    tdt = t_line_delay(length)
    sp = loss_split(fit, length)
    tot = sp["dc_db"] + sp["skin_db"] + sp["diel_db"]
    s21 = s21_model(fit, length, [F_REF])[0]
    fc = n / (np.pi * TD_LADDER)
    k = length / n
    out = []
    w = out.append
    w("* GENERATED by channel/fit.py (python3 -m channel.fit): do not edit, edit the fit and rerun.")
    w("* comet-rx bench channel: differential stripline, odd mode, each side an RLGC ladder to ground (0)")
    w("* followed by a lossless T line that carries the bulk delay.")
    w("*")
    w(f"* line: Z0 {Z0:g} ohm a side (100 ohm differential), er {ER:g}, tan_d {TAN_D:g}, copper trace "
      f"{W_TRACE * 1e6:g} x {T_TRACE * 1e6:g} um")
    w(f"*   length {length:.4f} m, chosen for {LOSS_1G_DB:g} dB differential insertion loss at 1 GHz "
      "between 50 ohm a side (bond pads excluded)")
    w(f"*   R(f) = Rdc + Rs sqrt(f): Rdc {RDC:.4g} ohm/m, Rs {RS:.4g} ohm/m/sqrt(Hz)"
      f" ({r_target(F_REF):.4g} ohm/m at 1 GHz)")
    w(f"*   G(f) = 2 pi f C tan_d, C {C_PUL * 1e12:.4g} pF/m; L {L_PUL * 1e9:.4g} nH/m (referred to 1 GHz)")
    w(f"* loss split at 1 GHz (low-loss form): DC {sp['dc_db']:.2f} dB + skin {sp['skin_db']:.2f} dB"
      f" (conductor {100 * (sp['dc_db'] + sp['skin_db']) / tot:.0f} %)"
      f" + dielectric {sp['diel_db']:.2f} dB ({100 * sp['diel_db'] / tot:.0f} %)")
    w(f"*   model |Sdd21| at 1 GHz {20 * np.log10(abs(s21)):.3f} dB (ladder + T line, fit.py's own"
      " ABCD evaluation)")
    w(f"* total delay {total_delay(length) * 1e9:.4f} ns at 1 GHz = ladder {TD_LADDER * 1e9:.3f} ns"
      f" + T line {tdt * 1e9:.4f} ns")
    w(f"* ladder: {n} L-sections (series, then shunt), LC cutoff N/(pi td_ladder) = {fc / 1e9:.1f} GHz;")
    w(f"*   skin fit {N_SKIN} R-L branches, worst error {100 * fit['err_r']:.1f} %; dielectric fit"
      f" {N_DIEL} G-C branches, worst error {100 * fit['err_g']:.1f} %")
    w(f"*   (errors in attenuation units, {F_FIT[0] / 1e6:g} MHz to {F_FIT[1] / 1e9:g} GHz)")
    w("")
    w(".subckt stripline inp inn outp outn")
    w("xp inp outp stripline_side")
    w("xn inn outn stripline_side")
    w(".ends stripline")
    w("")
    w(".subckt stripline_side in out")
    prev = "in"
    for i in range(1, n + 1):
        nxt = f"s{i}"
        w(f"x{i} {prev} {nxt} stripline_section")
        prev = nxt
    w(f"* bulk delay: lossless, matched to the ladder's 50 ohm at 1 GHz")
    w(f"t1 {prev} 0 out 0 z0={Z0:g} td={tdt:.6e} rel=10")
    w(".ends stripline_side")
    w("")
    w(f".subckt stripline_section a b")
    w(f"* one of {n} sections: {k * 1e3:.3f} mm of the line's loss, {TD_LADDER / n * 1e12:.3f} ps of its delay")
    w(f"r0 a m0 {RDC * k:.6e}   $ Rdc of {k * 1e3:.2f} mm")
    for i, (r, l, fk) in enumerate(zip(fit["r_k"], fit["l_k"], fit["f_skin"]), 1):
        w(f"rs{i} m{i - 1} m{i} {r * k:.6e}   $ skin step, reached above the corner")
        w(f"ls{i} m{i - 1} m{i} {l * k:.6e}   $ skin corner R/(2 pi L) = {fk / 1e6:.4g} MHz")
    w(f"lx m{N_SKIN} b {lx / n:.6e}   $ external L, less the skin branches' internal L at 1 GHz")
    w(f"cx b 0 {cx / n:.6e}   $ C at infinite frequency: C(1 GHz) less the dielectric branches'")
    for j, (g, c, fk) in enumerate(zip(fit["g_k"], fit["c_k"], fit["f_diel"]), 1):
        if g <= 0:
            continue
        w(f"rd{j} b d{j} {1.0 / (g * k):.6e}   $ 1/G step, reached above the corner")
        w(f"cd{j} d{j} 0 {c * k:.6e}   $ dielectric corner G/(2 pi C) = {fk / 1e6:.4g} MHz")
    w(".ends stripline_section")
    return "\n".join(out) + "\n"


def main(argv=None):
    fit = fit_branches()
    length = solve_length(fit)
    text = netlist(fit, length)
    with open(OUT, "w") as fh:
        fh.write(text)
    f = np.array([10e6, 100e6, 500e6, 1e9, 2e9, 5e9, 10e9])
    m = 20 * np.log10(np.abs(s21_model(fit, length, f)))
    d = 20 * np.log10(np.abs(s21_line(fit, length, f)))
    print(f"wrote {OUT}")
    print(f"length {length:.4f} m, delay {total_delay(length) * 1e9:.4f} ns")
    for fi, a, b in zip(f, m, d):
        print(f"  {fi / 1e9:7.3f} GHz  ladder+T {a:8.3f} dB   distributed line {b:8.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
