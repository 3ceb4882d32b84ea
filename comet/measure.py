"""Figures from simulated vectors: capacitance, worst case, eye height, return loss, boost, crossings.

Each function is its equation. Bad input (empty, nan, the wrong sign, a band the sweep does not cover)
raises ValueError rather than returning a figure that no simulation supports.
"""
import numpy as np

TWO_PI = 2.0 * np.pi


def _finite(name, x):
    """x as a numpy array, or ValueError if it is empty or holds nan or inf."""
    a = np.asarray(x)
    if a.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds nan or inf")
    return a


def _positive(name, x):
    a = _finite(name, x)
    if np.iscomplexobj(a) or not np.all(a > 0):
        raise ValueError(f"{name} must be real and positive")
    return a.astype(float)


def _out(a):
    """A float for a scalar result, else the array."""
    return float(a) if np.ndim(a) == 0 else a


def cap_from_impedance(z_ohm, f_hz):
    """C = 1 / (2 pi f |Im Z|) for a capacitive impedance.

    z complex (Im Z < 0, a capacitance) or a real magnitude |Z| taken as a pure capacitance.
    """
    z = _finite("z_ohm", z_ohm)
    f = _positive("f_hz", f_hz)
    if np.iscomplexobj(z):
        x = z.imag
        if not np.all(x < 0):
            raise ValueError("impedance is not capacitive (Im Z >= 0)")
        x = -x
    else:
        x = z.astype(float)
        if not np.all(x > 0):
            raise ValueError("impedance magnitude must be positive")
    return _out(1.0 / (TWO_PI * f * x))


def impedance_from_cap(c_f, f_hz):
    """|Z| = 1 / (2 pi f C) of a capacitance C at frequency f."""
    c = _positive("c_f", c_f)
    f = _positive("f_hz", f_hz)
    return _out(1.0 / (TWO_PI * f * c))


def cap_from_admittance(y, f_hz):
    """C = Im(Y) / (2 pi f), the parallel capacitance of a complex admittance (an AC current over
    a 1 V AC source)."""
    ya = _finite("y", y)
    f = _positive("f_hz", f_hz)
    if not np.iscomplexobj(ya):
        raise ValueError("admittance must be complex: a magnitude loses the conductance")
    return _out(ya.imag / (TWO_PI * f))


def worst_of(values, sense):
    """The worst of several figures: sense 'max' for a lone max limit (the largest is worst), 'min'
    for a lone min limit (the smallest is worst)."""
    v = _finite("values", list(values) if not isinstance(values, np.ndarray) else values)
    if np.iscomplexobj(v):
        raise ValueError("values must be real")
    v = v.astype(float).ravel()
    if sense == "max":
        return float(np.max(v))
    if sense == "min":
        return float(np.min(v))
    raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")


def eye_height(samples, bits):
    """min(v | bit 1) - max(v | bit 0) over the samples at the sampling instant; negative if closed."""
    v = _finite("samples", samples).astype(float).ravel()
    b = np.asarray(bits).ravel()
    if b.shape != v.shape:
        raise ValueError(f"{v.size} samples for {b.size} bits")
    if not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be 0 or 1")
    ones, zeros = v[b == 1], v[b == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("eye height needs both ones and zeros")
    return float(ones.min() - zeros.max())


def return_loss_db(z_in, z0=100.0):
    """-20 log10 |(Z - Z0) / (Z + Z0)| of a differential input impedance; inf for a perfect match."""
    z = _finite("z_in", z_in).astype(complex)
    if not (np.isfinite(z0) and z0 > 0):
        raise ValueError("z0 must be positive")
    gamma = np.abs((z - z0) / (z + z0))
    with np.errstate(divide="ignore"):
        return _out(-20.0 * np.log10(gamma))


def min_return_loss_db(f, z_in, f_lo, f_hi, z0=100.0):
    """The worst (lowest) return loss over the sweep points in f_lo <= f <= f_hi.

    The sweep must cover the band at both ends (to one part in 1e6, for the rounding of a log sweep).
    """
    fa = _positive("f", f).ravel()
    z = np.asarray(z_in).ravel()
    if z.shape != fa.shape:
        raise ValueError(f"{fa.size} frequencies for {z.size} impedances")
    if not 0 < f_lo < f_hi:
        raise ValueError("need 0 < f_lo < f_hi")
    tol = 1e-6
    if fa.min() > f_lo * (1 + tol) or fa.max() < f_hi * (1 - tol):
        raise ValueError(f"sweep {fa.min():.4g}..{fa.max():.4g} Hz does not cover "
                         f"{f_lo:.4g}..{f_hi:.4g} Hz")
    band = (fa >= f_lo * (1 - tol)) & (fa <= f_hi * (1 + tol))
    return float(np.min(return_loss_db(z[band], z0)))


def boost_db(f, gain, f_boost=1e9):
    """20 log10(|gain(f_boost)| / |gain at the lowest frequency|); |gain| in dB is interpolated
    linearly in log f. f must rise strictly; f_boost must lie within it."""
    fa = _positive("f", f).ravel()
    g = np.abs(_finite("gain", gain)).ravel()
    if g.shape != fa.shape:
        raise ValueError(f"{fa.size} frequencies for {g.size} gains")
    if fa.size < 2 or not np.all(np.diff(fa) > 0):
        raise ValueError("f must rise strictly, two points at least")
    if not fa[0] <= f_boost <= fa[-1]:
        raise ValueError(f"f_boost {f_boost:.4g} Hz is outside the sweep {fa[0]:.4g}..{fa[-1]:.4g} Hz")
    if not np.all(g > 0):
        raise ValueError("gain is zero at some frequency")
    g_db = 20.0 * np.log10(g)
    at = np.interp(np.log10(f_boost), np.log10(fa), g_db)
    return float(at - g_db[0])


_DIRECTIONS = {"rise": 1, "fall": -1, "cross": 0, "both": 0, 1: 1, -1: -1, 0: 0}


def crossings(t, v, level, direction):
    """Times where v crosses level, linearly interpolated between samples.

    direction: 'rise' (or 1), 'fall' (or -1), 'cross' / 'both' (or 0). A sample exactly on the level
    is not a side: a crossing is a change of side between samples off the level, dated by
    interpolation from the last sample before it. A touch that returns to the same side is no
    crossing.
    """
    key = direction.lower() if isinstance(direction, str) else direction
    if key not in _DIRECTIONS:
        raise ValueError(f"direction must be 'rise', 'fall' or 'cross', not {direction!r}")
    want = _DIRECTIONS[key]
    ta = _finite("t", t).astype(float).ravel()
    va = _finite("v", v).astype(float).ravel()
    if ta.shape != va.shape:
        raise ValueError(f"{ta.size} times for {va.size} values")
    if np.any(np.diff(ta) < 0):
        raise ValueError("t must not decrease")
    s = va - float(level)
    off = np.flatnonzero(s != 0)
    if off.size < 2:
        return np.empty(0)
    side = np.sign(s[off])
    change = side[1:] != side[:-1]
    a = off[:-1][change]                 # last sample before each crossing
    rising = side[1:][change] > 0
    if want == 1:
        a = a[rising]
    elif want == -1:
        a = a[~rising]
    return ta[a] + (ta[a + 1] - ta[a]) * s[a] / (s[a] - s[a + 1])
