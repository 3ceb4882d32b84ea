"""The bit-by-bit link model of comet-rx and its statistical eye, from one corner's parameter set.

Time is in ps on the Tx's time origin: Tx bit j starts at j*UI, UI = 500 ps; the Tx sends s_j = +1 for
a one and -1 for a zero (PRBS7, x^7 + x^6 + 1, from a seed, or another pattern sent cyclically). p(tau) is the measured response at the
data-slicer input to one UI of +1 (comet/linkparams.py), zero outside its span [T_lo, T_hi].

Sample at instant t (the sum over every Tx bit whose pulse reaches t):

    v(t) = sum_j s_j p(t - j*UI),                     j from ceil((t - T_hi)/UI) to floor((t - T_lo)/UI)

Span rule: the measured pulse is cut at both ends by whole UIs while the cut-off part, summed as one
worst-phase cursor a UI (max |p| over each UI), stays at most SPAN_TOL_MV (0.25 mV) at each end; the cut
is printed (`span_cut_mv`), and the measured pulse's own last UI (`tail_mv`) says whether the
measurement ran long enough.

Clock: the receiver's 1 GHz reference runs ppm * 1e-6 faster than the Tx (ppm > 0: the samples drift
earlier). ck0 of Rx cycle m and its ck180 sample at

    t0(m)   = m*TCK*(1 - ppm*1e-6) + phi(m) + e0,     e0, e180 ~ N(0, RJ), RJ = 0.02 UI rms
    t180(m) = t0(m) - e0 + ((d180(c) - d0(c)) mod TCK) + e180

with d0(c), d180(c) the decision instants of interpolator code c (clock table, mod TCK) and phi the
unwrapped phase of the applied code: on a change c -> c', phi += wrap(d0(c') - d0(c)) into
[-TCK/2, TCK/2). A bit is decided by the sample whose main cursor it is: j = round((t - tau_c)/UI)
with tau_c the centre of the pulse's 1e-12 bathtub (below); under a frequency offset with a frozen
code j repeats (a bit sampled twice) or skips one, as it would in silicon.

Sinusoidal jitter (optional, SJ; off by default): the Tx's bit edges move late by

    x(t) = A_SJ * UI * sin(2 pi f_SJ (t - t_SJ)),        A_SJ in UI peak, f_SJ in Hz, t_SJ its start

The SJ is slow against the pulse's span (x changes by at most 2 pi f_SJ A_SJ UI a UI: 0.06 A_SJ UI at
20 MHz), so every cursor of a sample is taken as moved by x at the sample's instant; sampling the
moving data at t is then sampling the still data at

    t_s = t - x(t),      j = round((t_s - tau_c)/UI),      recorded phase tau = t_s - j*UI

and v, j and the recorded phases all use t_s: the SJ is in the phases that ber_visited weighs, while
the RJ (e0, e180, drawn from the same seeded stream as without SJ) stays random and is integrated in
the statistical eye below.

Slicers (data even/odd on ck0/ck180 with 6-bit trims, error even/odd with 7-bit thresholds):

    d = [v + v_ctle + n + off_slicer + T(code) > 0],   n ~ N(0, 2 mV) per slicer and sample

T(code) is the DAC's measured input-referred transfer (T = 0 at the DAC's zero output; a higher code
gives a larger T, so the slicer says 1 more often). With cal = 1 the slicers' inputs are shorted:
v + v_ctle = 0, noise remains.

Error rate at a sampling phase tau (statistical eye): cursors h_k = p(tau + k*UI), h0 = p(tau). The ISI
X = sum_{k != 0} s_k h_k with independent equiprobable s_k: its distribution is the exact convolution
of the two-point distributions {+h_k, -h_k}, on a grid of GRID_MV (0.02 mV; each h_k split linearly
between its two neighbouring grid points, which keeps its mean and adds at most GRID_MV^2/4 to the
variance). With noise sigma_n and a static offset o (the trimmed slicer's 12 mV plus the CTLE's 20 mV,
3 sigma: the limits the rows bound, design review P3) in the worse direction:

    BER_n(tau) = max over o in {+O, -O} of
                 1/2 sum_x P(X = x) [ Q((h0 + x + o)/sigma_n) + Q((h0 - x - o)/sigma_n) ]

and the random jitter is integrated, not linearised: BER(tau) = sum_i w_i BER_n(tau + delta_i), delta_i
on a 1 ps grid over +-8 RJ, w_i the normal weights. Over the phases a CDR visited, with counts n_i:

    ber_decades = -log10( sum_i n_i BER(tau_i) / sum_i n_i )

Centre of the bathtub (the lane's one phase reference): BER(tau) on a 1 ps grid over one UI about the
middle of the pulse's top (where p is over 90 % of its peak). Searching outward from its minimum, the
edges tau_L and tau_R are where log10 BER crosses log10(1e-12), linear between grid points; if the
minimum stays above 1e-12, where it is one decade above the minimum. Then

    tau_c = (tau_L + tau_R) / 2,      margin = min((m - 3 r) - tau_L, tau_R - (m + 3 r))

for visited phases of mean m and rms r.
"""
import json
import math
from functools import cached_property
from pathlib import Path

import numpy as np
from numba import njit
from scipy.special import erfc

from comet.measure import eye_height as _eye_height

UI = 500.0           # ps
TCK = 1000.0         # ps, the 1 GHz half-rate clock
RJ_UI = 0.02         # random jitter, UI rms
NOISE_MV = 2.0       # noise at the slicer, mV rms
SLICER_OFFSET_MV = 12.0   # the trimmed data slicer's limit (offset_residual row)
CTLE_OFFSET_MV = 20.0     # the CTLE's 3 sigma (design review F3, P3)
SPAN_TOL_MV = 0.25
GRID_MV = 0.02
PRBS7_SEED = 0x5A
PARAMS_DIR = Path(__file__).resolve().parent / "params"


def wrap(x, period=TCK):
    """x into [-period/2, period/2)."""
    return np.mod(np.asarray(x) + period / 2, period) - period / 2


def prbs7_sequence(seed=PRBS7_SEED):
    """One period (127 bits) of PRBS7 from the 7-bit state SEED, as comet.tx.prbs7 makes it."""
    from comet.tx import prbs7
    return np.array(prbs7(127, seed), dtype=np.int8)


# ----------------------------------------------------------------------------------------------
# parameters

class Pulse:
    """A pulse response at the data-slicer input: P_MV (mV) on a grid of DT_PS from T0_PS, cut to the
    span rule."""

    def __init__(self, pulse_mv, dt_ps, t0_ps=0.0):
        p = np.asarray(pulse_mv, dtype=float)
        dt = float(dt_ps)
        self.dt = dt
        lo, hi, cut_lo, cut_hi = span(p, dt)
        self.p = p[lo:hi].copy()
        self.t_lo = float(t0_ps) + lo * dt
        self.t_hi = float(t0_ps) + (hi - 1) * dt
        self.span_cut_mv = (cut_lo, cut_hi)
        n_ui = int(round(UI / dt))
        self.tail_mv = float(np.max(np.abs(p[-n_ui:])))

    @cached_property
    def centre(self):
        """(centre, left edge, right edge, log10 BER at the centre) of the 1e-12 bathtub; ps."""
        return centre(self)

    @property
    def tau_c(self):
        return self.centre[0]

    def pulse_at(self, tau):
        """p(tau), mV, linear between samples, zero outside the span."""
        tau = np.asarray(tau, dtype=float)
        x = np.interp(tau, self.t_lo + self.dt * np.arange(len(self.p)), self.p, left=0.0, right=0.0)
        return x

    def cursors(self, tau):
        """(h0, h_k for k != 0) at phase tau: every cursor whose instant lies in the span."""
        k_lo = math.ceil((self.t_lo - tau) / UI)
        k_hi = math.floor((self.t_hi - tau) / UI)
        ks = np.array([k for k in range(k_lo, k_hi + 1) if k != 0])
        return float(self.pulse_at(tau)), self.pulse_at(tau + ks * UI)


class LinkParams(Pulse):
    """One corner's parameters (a comet/params/<corner>.json set, or linkparams' dict)."""

    def __init__(self, d):
        super().__init__(d["pulse_mv"], d["pulse_dt_ps"], d.get("pulse_t0_ps", 0.0))
        self.raw = d
        self.corner = d.get("corner", "?")
        self.ck0 = np.asarray(d["ck0_ps"], dtype=float)
        self.ck180 = np.asarray(d["ck180_ps"], dtype=float)
        if self.ck0.shape != (64,) or self.ck180.shape != (64,):
            raise ValueError("the clock table needs 64 codes for ck0 and for ck180")
        self.trim_mv = np.asarray(d["trim_mv"], dtype=float)
        self.thr_mv = np.asarray(d["thr_mv"], dtype=float)
        if self.trim_mv.shape != (64,) or self.thr_mv.shape != (128,):
            raise ValueError("the transfers need 64 trim codes and 128 threshold codes")
        off = d["offset_mv"]
        self.offset_mv = np.array([off["de"], off["do"], off["ee"], off["eo"]], dtype=float)

    @classmethod
    def load(cls, corner_or_path):
        path = Path(corner_or_path)
        if not path.suffix:
            path = PARAMS_DIR / f"{corner_or_path}.json"
        return cls(json.loads(path.read_text()))

    def code_nearest(self, tau, clock=0):
        """The interpolator code whose decision instant lies nearest tau (mod TCK)."""
        tab = self.ck0 if clock == 0 else self.ck180
        return int(np.argmin(np.abs(wrap(tab - tau))))


def span(p, dt, tol=SPAN_TOL_MV):
    """[lo, hi) of the samples kept, and the worst-phase sum of |cursor| cut at each end (mV)."""
    n_ui = int(round(UI / dt))
    a = np.abs(p)

    def cut(arr):
        total, n = 0.0, 0
        while (n + 1) * n_ui < len(arr):
            m = float(np.max(arr[n * n_ui:(n + 1) * n_ui]))
            if total + m > tol:
                break
            total += m
            n += 1
        return n * n_ui, total
    c_lo, s_lo = cut(a)
    c_hi, s_hi = cut(a[::-1])
    return c_lo, len(p) - c_hi, s_lo, s_hi


# ----------------------------------------------------------------------------------------------
# the bit loop

@njit(cache=True)
def _samples(times, seq, p, t_lo, dt, ui):
    """v(t) = sum_j s_j p(t - j ui) for each t; s_j = 2 seq[j mod L] - 1 (L = len(seq), the pattern's
    period); p linear between samples."""
    n = len(p)
    period = len(seq)
    t_hi = t_lo + (n - 1) * dt
    out = np.empty(len(times))
    for i in range(len(times)):
        t = times[i]
        j_lo = int(np.ceil((t - t_hi) / ui))
        j_hi = int(np.floor((t - t_lo) / ui))
        v = 0.0
        for j in range(j_lo, j_hi + 1):
            x = (t - j * ui - t_lo) / dt
            k = int(np.floor(x))
            if k < 0 or k >= n - 1:
                continue
            f = x - k
            s = 2.0 * seq[j % period] - 1.0
            v += s * (p[k] * (1.0 - f) + p[k + 1] * f)
        out[i] = v
    return out


class Link:
    """The lane as the logic sees it, word by word (one ck250 cycle = 8 bits).

    step(pi_code, trim_e, trim_o, thr_e, thr_o, cal) -> (data8, err8, tx8): the next 8 data and error
    decisions in gearbox order (e.q0, o.q0, e.q1, o.q1, ...; bit i is the i-th in time) and the Tx bits
    they decided (bit i of tx8: the bit whose main cursor sample i was). The phases sampled, with the
    decided bit index and the code, are recorded. sj_ui, sj_hz (or set_sj during a run): the sinusoidal
    jitter of the module's equations, in the recorded phases.

    tx_bits: the Tx's pattern, sent cyclically (its length is its period); PRBS7 from TX_SEED when
    None; set_pattern changes it within a run (bit j is then tx_bits[j mod L]). set_ppm steps the
    frequency offset within a run, and set_channel(False) removes the signal at the slicers (a dead
    channel: offsets, trims and noise remain).
    """

    def __init__(self, par, ppm=0.0, seed=1, tx_seed=PRBS7_SEED, rj_ui=RJ_UI, noise_mv=NOISE_MV,
                 offsets_mv=None, ctle_offset_mv=0.0, start_code=0, sj_ui=0.0, sj_hz=0.0,
                 tx_bits=None):
        self.par = par
        self.ppm = float(ppm)
        self.rng = np.random.default_rng(seed)
        self.seq = prbs7_sequence(tx_seed)
        if tx_bits is not None:
            self.set_pattern(tx_bits)
        self.channel = True
        self.rj = rj_ui * UI
        self.noise = noise_mv
        self.own_offsets = offsets_mv is None
        self.off = par.offset_mv.copy() if offsets_mv is None else np.asarray(offsets_mv, float)
        self.ctle_off = ctle_offset_mv
        self.m = 0                          # Rx ck0 cycle count
        self.code = int(start_code) % 64
        self.phi = float(par.ck0[self.code])
        self.rec_tau, self.rec_j, self.rec_code = [], [], []
        self.set_sj(sj_ui, sj_hz, start_ps=0.0)

    def set_sj(self, amplitude_ui, freq_hz, start_ps=None):
        """Sinusoidal jitter from now on: x(t) = A UI sin(2 pi f (t - t_SJ)), A = AMPLITUDE_UI (UI peak),
        f = FREQ_HZ; t_SJ = START_PS, by default the next ck0 instant, so x starts at 0 there."""
        if amplitude_ui < 0 or freq_hz < 0:
            raise ValueError("the SJ's amplitude and frequency are not negative")
        self.sj_ui = float(amplitude_ui)
        self.sj_hz = float(freq_hz)
        self.sj_t0 = float(self.instants(1)[0][0]) if start_ps is None else float(start_ps)

    def sj(self, t):
        """x(t), ps: how late the Tx's bit edges are at Tx time T (ps)."""
        t = np.asarray(t, dtype=float)
        if self.sj_ui == 0.0:
            return np.zeros_like(t)
        return self.sj_ui * UI * np.sin(2.0 * math.pi * self.sj_hz * 1e-12 * (t - self.sj_t0))

    def set_params(self, par):
        """A step of the operating conditions within a run (a supply step, say): from now on the
        link is the new parameter set's. Both sets are on the Tx's time origin, so the clock's
        instant moves by the change of the present code's delay, and the data path's pulse, the
        DACs' transfers and (unless given at the start) the slicers' offsets are the new set's."""
        self.phi += float(wrap(par.ck0[self.code] - self.par.ck0[self.code]))
        if self.own_offsets:
            self.off = par.offset_mv.copy()
        self.par = par

    def set_pattern(self, tx_bits):
        seq = np.asarray(tx_bits, dtype=np.int8)
        if seq.ndim != 1 or len(seq) == 0 or not np.all((seq == 0) | (seq == 1)):
            raise ValueError("tx_bits is a non-empty sequence of 0 and 1")
        self.seq = seq

    def set_ppm(self, ppm):
        """A frequency step from the next Rx cycle on: phi takes up the step, so t0 is continuous."""
        self.phi += self.m * TCK * (float(ppm) - self.ppm) * 1e-6
        self.ppm = float(ppm)

    def set_channel(self, on):
        self.channel = bool(on)

    def set_code(self, code):
        code = int(code) % 64
        if code != self.code:
            self.phi += float(wrap(self.par.ck0[code] - self.par.ck0[self.code]))
            self.code = code

    def instants(self, n_cycles):
        """Jitter-free ck0 and ck180 instants of the next n_cycles Rx cycles (ps)."""
        m = self.m + np.arange(n_cycles)
        t0 = m * TCK * (1.0 - self.ppm * 1e-6) + self.phi
        d = float(np.mod(self.par.ck180[self.code] - self.par.ck0[self.code], TCK))
        return t0, t0 + d

    def step(self, pi_code, trim_e, trim_o, thr_e, thr_o, cal=0):
        self.set_code(pi_code)
        t0, t1 = self.instants(4)
        self.m += 4
        t = np.empty(8)
        t[0::2], t[1::2] = t0, t1                       # time order: ck0, ck180, ck0, ...
        if self.sj_ui:
            t = t - self.sj(t)                          # t_s: the instant on the still data
        j = np.floor((t - self.par.tau_c) / UI + 0.5).astype(np.int64)
        tau = t - j * UI
        self.rec_tau.append(tau)
        self.rec_j.append(j)
        self.rec_code.append(self.code)
        tj = t + self.rng.normal(0.0, self.rj, 8) if self.rj > 0 else t
        if cal or not self.channel:
            v = np.zeros(8)
        else:
            v = _samples(tj, self.seq, self.par.p, self.par.t_lo, self.par.dt, UI) + self.ctle_off
        n = self.rng.normal(0.0, self.noise, (2, 8)) if self.noise > 0 else np.zeros((2, 8))
        even = np.arange(8) % 2 == 0
        off_d = np.where(even, self.off[0] + self.par.trim_mv[int(trim_e)],
                         self.off[1] + self.par.trim_mv[int(trim_o)])
        off_e = np.where(even, self.off[2] + self.par.thr_mv[int(thr_e)],
                         self.off[3] + self.par.thr_mv[int(thr_o)])
        dd = (v + n[0] + off_d) > 0
        de = (v + n[1] + off_e) > 0
        txb = self.seq[np.mod(j, len(self.seq))]
        w = 1 << np.arange(8)
        return int(np.sum(w[dd])), int(np.sum(w[de])), int(np.sum(w[txb == 1]))

    # --- what was recorded
    def phases(self):
        """Jitter-free phases sampled (ps from the decided bit's start), in time order."""
        return np.concatenate(self.rec_tau) if self.rec_tau else np.empty(0)

    def decided(self):
        return np.concatenate(self.rec_j) if self.rec_j else np.empty(0, dtype=np.int64)

    def slips(self):
        """(twice, skipped): steps of the decided bit index of 0 (a bit decided twice) and of more
        than 1 (bits skipped, counted each). While ck0 and ck180 straddle a bit boundary the two
        alternate, so both count events, not net slips (net_slip)."""
        d = np.diff(self.decided())
        return int(np.sum(d == 0)), int(np.sum(np.maximum(d - 1, 0)))

    def net_slip(self):
        """Bits skipped less bits decided twice over the run: (j_last - j_first + 1) - samples."""
        j = self.decided()
        return int(j[-1] - j[0] + 1 - len(j)) if len(j) else 0

    def code_histogram(self):
        """{code: words it was applied for}: the CDR's dither (design review R7)."""
        c, n = np.unique(np.array(self.rec_code), return_counts=True)
        return dict(zip(c.tolist(), n.tolist()))


def visited(phases, bin_ps=1.0):
    """Phases rounded to BIN_PS, and their counts."""
    q = np.round(np.asarray(phases) / bin_ps) * bin_ps
    u, n = np.unique(q, return_counts=True)
    return u, n


# ----------------------------------------------------------------------------------------------
# the statistical eye

def q_func(x):
    return 0.5 * erfc(np.asarray(x) / math.sqrt(2.0))


def isi_pmf(h, grid=GRID_MV):
    """Distribution of sum_k s_k h_k (s_k = +-1, independent, equiprobable) on x = (i - c) * grid.

    Returns (x, pmf). Exact convolution of the two-point distributions, each h_k split linearly
    between its two grid neighbours."""
    h = np.asarray(h, dtype=float)
    c = int(np.ceil(np.sum(np.abs(h)) / grid)) + 2
    pmf = np.zeros(2 * c + 1)
    pmf[c] = 1.0
    for hk in h:
        a = abs(hk) / grid
        n = int(np.floor(a))
        f = a - n
        new = np.zeros_like(pmf)
        # +h and -h, each with probability 1/2, each split (1 - f) at n, f at n + 1 grid steps
        for sgn in (1, -1):
            for shift, w in ((n, 1.0 - f), (n + 1, f)):
                if w == 0.0:
                    continue
                s = sgn * shift
                if s >= 0:
                    new[s:] += 0.5 * w * pmf[:len(pmf) - s]
                else:
                    new[:s] += 0.5 * w * pmf[-s:]
        pmf = new
    x = (np.arange(2 * c + 1) - c) * grid
    return x, pmf


def ber_noise(par, tau, noise_mv=NOISE_MV, offset_mv=SLICER_OFFSET_MV + CTLE_OFFSET_MV):
    """Error rate at phase tau without jitter: ISI exactly, Gaussian noise, offset the worse way."""
    h0, h = par.cursors(tau)
    x, pmf = isi_pmf(h)
    keep = pmf > 0
    x, pmf = x[keep], pmf[keep]
    worst = 0.0
    for o in (offset_mv, -offset_mv):
        if noise_mv > 0:
            e = 0.5 * np.sum(pmf * (q_func((h0 + x + o) / noise_mv) + q_func((h0 - x - o) / noise_mv)))
        else:
            e = 0.5 * np.sum(pmf * ((h0 + x + o < 0) + 0.5 * (h0 + x + o == 0) +
                                    (h0 - x - o < 0) + 0.5 * (h0 - x - o == 0)))
        worst = max(worst, float(e))
    return min(worst, 1.0)


def _ber_over(par, lo, hi, rj_ui=RJ_UI, noise_mv=NOISE_MV,
              offset_mv=SLICER_OFFSET_MV + CTLE_OFFSET_MV):
    """BER(tau) for phases within [lo, hi] ps, as a function of an array of them: BER_n once on a
    1 ps grid covering every tau + delta, then the jitter sum at each tau asked for."""
    sj = rj_ui * UI
    if sj <= 0:
        return lambda taus: np.array([ber_noise(par, t, noise_mv, offset_mv) for t in taus])
    d = np.arange(-np.ceil(8 * sj), np.ceil(8 * sj) + 1, 1.0)
    w = np.exp(-0.5 * (d / sj) ** 2)
    w /= w.sum()
    grid = np.arange(np.floor(lo + d[0]), np.ceil(hi + d[-1]) + 1, 1.0)
    bn = np.array([ber_noise(par, t, noise_mv, offset_mv) for t in grid])
    return lambda taus: np.array([np.sum(w * np.interp(t + d, grid, bn)) for t in taus])


def ber(par, taus, rj_ui=RJ_UI, noise_mv=NOISE_MV, offset_mv=SLICER_OFFSET_MV + CTLE_OFFSET_MV):
    """Error rate at each phase in TAUS (ps), the random jitter integrated over +-8 sigma."""
    taus = np.atleast_1d(np.asarray(taus, dtype=float))
    return _ber_over(par, taus.min(), taus.max(), rj_ui, noise_mv, offset_mv)(taus)


def centre(pulse, target=1e-12, **kw):
    """(centre, left edge, right edge, log10 BER at the centre) of PULSE's bathtub at TARGET, ps;
    KW as ber's (rj_ui, noise_mv, offset_mv)."""
    # one UI about the middle of the pulse's top
    top = pulse.p >= 0.9 * np.max(pulse.p)
    i_pk = int(np.argmax(pulse.p))
    i_lo, i_hi = i_pk, i_pk
    while i_lo > 0 and top[i_lo - 1]:
        i_lo -= 1
    while i_hi < len(top) - 1 and top[i_hi + 1]:
        i_hi += 1
    mid = round(pulse.t_lo + 0.5 * (i_lo + i_hi) * pulse.dt)
    taus = mid + np.arange(-UI / 2, UI / 2 + 1, 1.0)
    rate = _ber_over(pulse, taus[0], taus[-1], **kw)
    log_b = np.log10(np.maximum(rate(taus), 1e-300))

    # edges outward from the minimum
    i_min = int(np.argmin(log_b))
    level = max(math.log10(target), log_b[i_min] + 1.0)

    def edge(step):
        i = i_min
        while 0 <= i + step < len(taus) and log_b[i + step] <= level:
            i += step
        if not 0 <= i + step < len(taus):
            return float(taus[i])
        a, b = log_b[i], log_b[i + step]
        return float(taus[i] + step * (level - a) / (b - a))
    left, right = edge(-1), edge(1)
    tau_c = 0.5 * (left + right)
    return tau_c, left, right, float(np.log10(max(rate([tau_c])[0], 1e-300)))


def margin(pulse, mean_ps, rms_ps):
    """Horizontal margin (ps) of visited phases, mean +- 3 rms, to the nearer 1e-12 edge."""
    _, left, right, _ = pulse.centre
    return min((mean_ps - 3 * rms_ps) - left, right - (mean_ps + 3 * rms_ps))


def ber_visited(par, phases, counts, **kw):
    """Visit-weighted error rate and ber_decades = -log10 of it."""
    phases = np.asarray(phases, dtype=float)
    counts = np.asarray(counts, dtype=float)
    b = ber(par, phases, **kw)
    rate = float(np.sum(counts * b) / np.sum(counts))
    return rate, (-math.log10(rate) if rate > 0 else float("inf"))


def bathtub(par, n=201, **kw):
    """Error rate against phase over one UI about the bathtub's centre: (taus, ber)."""
    taus = par.tau_c + np.linspace(-UI / 2, UI / 2, n)
    return taus, ber(par, taus, **kw)


def pulse_eye(par, tau):
    """Worst-case (peak-distortion) eye at phase tau: 2 (h0 - sum |h_k|), mV."""
    h0, h = par.cursors(tau)
    return 2.0 * (h0 - float(np.sum(np.abs(h))))


def h0(par, tau=None):
    """Main cursor at phase tau (default the centre), mV."""
    return float(par.pulse_at(par.tau_c if tau is None else tau))


def dlev(par, tau=None):
    """The error slicers' target level: the mean sample of a one, which is h0 (mV)."""
    return h0(par, tau)


def eye_height(par, tau, bits, first=None, last=None):
    """Eye height (mV) at phase tau over BITS, as comet.measure.eye_height: the noise-free sample of
    each bit k in [first, last) is v(k*UI + tau), all bits of the list before and after it counting."""
    bits = np.asarray(bits, dtype=np.int64)
    n_pre = int(np.ceil((tau - par.t_lo) / UI)) + 1     # later bits reaching it (pre-cursors)
    n_post = int(np.ceil((par.t_hi - tau) / UI)) + 1    # earlier bits reaching it (post-cursors)
    first = n_post if first is None else first
    last = len(bits) - n_pre if last is None else last
    s = 2.0 * bits - 1.0
    v = np.zeros(last - first)
    for i, k in enumerate(range(first, last)):
        j = np.arange(max(0, k - n_post), min(len(bits), k + n_pre + 1))
        v[i] = np.sum(s[j] * par.pulse_at(tau + (k - j) * UI))
    return _eye_height(v, bits[first:last])


# ----------------------------------------------------------------------------------------------
# figures of a parameter set (no logic in the loop)

def frozen_code_run(par, ppm, n_bits=200_000, seed=1, code=None):
    """The bit model at PPM with the code frozen at the centre's: (link, data errors)."""
    code = par.code_nearest(par.tau_c) if code is None else code
    link = Link(par, ppm=ppm, seed=seed, start_code=code)
    trim = [int(np.argmin(np.abs(par.trim_mv + o))) for o in par.offset_mv[:2]]
    thr = [int(np.argmin(np.abs(par.thr_mv + o))) for o in par.offset_mv[2:]]
    errors = 0
    for _ in range(n_bits // 8):
        d8, _, tx8 = link.step(code, trim[0], trim[1], thr[0], thr[1], 0)
        errors += bin(d8 ^ tx8).count("1")
    return link, errors


def report(par, n_bits=200_000, png=None, phase=None):
    """name = value lines: the bathtub's centre and 1e-12 edges, h0 and eyes at the centre, the clock
    table's steps, the DAC spans, dLev's headroom in threshold codes, the error rate at the centre
    (and at PHASE, ps, if given) and the frozen centre code's at +-200 ppm."""
    out = {}
    tau, left, right, log_b = par.centre
    out["centre_ps"] = tau
    out["edge_left_ps"] = left
    out["edge_right_ps"] = right
    out["eye_width_ui"] = (right - left) / UI
    out["ber_centre_decades"] = -log_b
    out["h0_mv"] = h0(par, tau)
    out["pulse_eye_mv"] = pulse_eye(par, tau)
    bits = prbs7_sequence()[np.arange(127 * 4) % 127]
    out["eye_prbs7_mv"] = eye_height(par, tau, bits)
    if phase is not None:
        out["phase_ps"] = phase
        out["h0_at_phase_mv"] = h0(par, phase)
        out["pulse_eye_at_phase_mv"] = pulse_eye(par, phase)
        out["eye_prbs7_at_phase_mv"] = eye_height(par, phase, bits)
        out["ber_at_phase_decades"] = -math.log10(max(ber(par, [phase])[0], 1e-300))
    # dLev's headroom: the even error slicer's zero code (nominal offset) less dLev in codes
    z = int(np.argmin(np.abs(par.thr_mv + par.offset_mv[2])))
    step = float(np.mean(np.diff(par.thr_mv)))
    out["thr_zero_code"] = z
    out["dlev_codes"] = h0(par, tau) / step
    out["dlev_headroom_codes"] = z - h0(par, tau) / step
    st = wrap(np.diff(np.append(par.ck0, par.ck0[0])))
    out["clock_max_step_ps"] = float(st.max())
    out["clock_min_step_ps"] = float(st.min())
    out["trim_span_mv"] = f"{par.trim_mv[0]:.1f} .. {par.trim_mv[-1]:.1f}"
    out["thr_span_mv"] = f"{par.thr_mv[0]:.1f} .. {par.thr_mv[-1]:.1f}"
    out["span_ps"] = f"{par.t_lo:.0f} .. {par.t_hi:.0f}"
    out["span_cut_mv"] = f"{par.span_cut_mv[0]:.3f}, {par.span_cut_mv[1]:.3f}"
    out["tail_mv"] = par.tail_mv
    code = par.code_nearest(tau)
    out["frozen_code"] = code
    for ppm in (200.0, -200.0):
        link, errors = frozen_code_run(par, ppm, n_bits)
        u, n = visited(link.phases())
        rate, dec = ber_visited(par, u, n)
        tag = "p200" if ppm > 0 else "m200"
        out[f"frozen_{tag}_ber_decades"] = dec
        out[f"frozen_{tag}_errors"] = errors
        out[f"frozen_{tag}_net_slip_bits"] = link.net_slip()
    if png:
        from comet import plots
        taus, bt = bathtub(par)
        plots.bathtub_plot(png, taus, bt, par.corner, "model, parameter set "
                           f"{par.corner}: RJ 0.02 UI, 2 mV rms, 32 mV offset", phase_ps=tau,
                           phase_label="centre of the 1e-12 bathtub")
    return out


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="figures of the link model at a corner's parameter set")
    ap.add_argument("--corner", default="tt", help="comet/params/<corner>.json, or a path")
    ap.add_argument("--bits", type=int, default=200_000)
    ap.add_argument("--png", default="", help="write the bathtub here")
    ap.add_argument("--phase", type=float, default=None, help="also the eye and error rate here, ps")
    args = ap.parse_args(argv)
    par = LinkParams.load(args.corner)
    for k, v in report(par, args.bits, args.png or None, args.phase).items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
