"""Small PNG plots for the datasheet: the eye at the data-slicer input from a lane run."""
import numpy as np

UI = 500e-12


def eye_plot(png, t, vd, t_first, t_last, phase, corner, views):
    """Fold v(vsp) - v(vsn) over two UI, centred on the sampling phase, from t_first to t_last."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    m = (t >= t_first) & (t <= t_last)
    tt, vv = t[m], vd[m]
    # centre each trace on a sampling instant: phase + k*UI
    x = np.mod(tt - phase + UI, 2 * UI) - UI
    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    # break the line where the folded time wraps
    wrap = np.flatnonzero(np.diff(x) < 0) + 1
    for seg_t, seg_v in zip(np.split(x, wrap), np.split(vv, wrap)):
        ax.plot(seg_t * 1e12, seg_v * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    ax.axvline(0, color="k", lw=0.6, ls="--")
    ax.set_xlabel("time from sampling instant (ps)")
    ax.set_ylabel("v(vsp) - v(vsn) (mV)")
    ax.set_title(f"eye at the data-slicer input, {corner}\n({views})", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def bathtub_plot(png, taus_ps, ber, corner, source, phase_ps=None, floor=1e-30,
                 phase_label="sampling phase"):
    """Error rate against sampling phase (a bathtub), log scale, floored at FLOOR for the plot only.

    taus_ps: phases in ps; ber: the model's error rate at each (comet.model.bathtub); phase_ps: a
    phase to mark (the CDR's, or the bathtub's centre); source: what made the figure (named in the title).
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    ax.semilogy(np.asarray(taus_ps), np.maximum(np.asarray(ber), floor), color="tab:blue")
    ax.axhline(1e-12, color="tab:red", lw=0.6, ls="--", label="1e-12")
    if phase_ps is not None:
        ax.axvline(phase_ps, color="k", lw=0.6, ls=":", label=phase_label)
    ax.set_ylim(floor, 1.0)
    ax.set_xlabel("sampling phase from the Tx bit's start (ps)")
    ax.set_ylabel("error rate")
    ax.set_title(f"bathtub at the data slicer, {corner}\n({source})", fontsize=8)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def jtol_plot(png, freqs_hz, tol_ui, floor_ui, censored, source, ber_only_ui=None,
              no_tracking_ui=None, corner="tt"):
    """Jitter tolerance: the SJ amplitude (UI peak) the lane tolerates against SJ frequency, log-log.

    tol_ui: the RTL's CDR against the model (READY held, no error, figure <= 1e-12), censored ones
    (every step passed) drawn as lower bounds; floor_ui: the floor each is held to; ber_only_ui: the
    largest amplitude whose figure met 1e-12 with READY lost or not (the loop alone, a lower bound);
    no_tracking_ui: the model's figure for a phase that does not follow the SJ (a level)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.asarray(freqs_hz, dtype=float) / 1e6
    tol = np.asarray(tol_ui, dtype=float)
    cen = np.asarray(censored, dtype=bool)
    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    ax.loglog(f, np.maximum(tol, 1e-3), "o-", color="tab:blue",
              label="RTL CDR vs model: READY held, no error, <= 1e-12")
    if cen.any():
        ax.plot(f[cen], tol[cen], "^", color="tab:blue", ms=8, label="lower bound (all steps passed)")
    if ber_only_ui is not None:
        ax.loglog(f, np.maximum(np.asarray(ber_only_ui, dtype=float), 1e-3), "s", color="tab:green",
                  ms=4, label="figure <= 1e-12 alone, READY lost or not (a lower bound)")
    ax.loglog(f, floor_ui, "--", color="tab:red", lw=0.8, label="floor asserted")
    if no_tracking_ui is not None:
        ax.axhline(no_tracking_ui, color="gray", lw=0.8, ls="-.",
                   label=f"model, phase not following SJ: {no_tracking_ui:.3f} UI")
    ax.set_xlabel("SJ frequency (MHz)")
    ax.set_ylabel("SJ amplitude (UI peak)")
    ax.set_title(f"jitter tolerance at {corner}, 1e-12\n{source}", fontsize=7)
    ax.grid(alpha=0.3, which="both")
    ax.set_ylim(0.02, 3.0)
    ax.legend(fontsize=6, loc="upper right")
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


STATE_NAMES = ["RESET", "SETTLE", "CAL", "ACQUIRE", "TRACK", "READY", "FAULT"]


def training_trace_plot(png, trace, corner, source, ck125_ns=8.0):
    """Bring-up against time: sequencer state, applied interpolator code and dLev (threshold codes),
    from rows (ck125 cycle, state, code, dLev)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    a = np.asarray(trace, dtype=float)
    t = a[:, 0] * ck125_ns / 1e3
    fig, axs = plt.subplots(3, 1, figsize=(5.0, 4.2), dpi=100, sharex=True)
    axs[0].step(t, a[:, 1], where="post", color="k", lw=0.8)
    axs[0].set_yticks(range(len(STATE_NAMES)))
    axs[0].set_yticklabels(STATE_NAMES, fontsize=6)
    axs[0].set_ylim(-0.5, len(STATE_NAMES) - 0.5)
    axs[1].step(t, a[:, 2], where="post", color="tab:blue", lw=0.8)
    axs[1].set_ylabel("PI code", fontsize=7)
    axs[1].set_ylim(-1, 64)
    axs[2].step(t, a[:, 3], where="post", color="tab:orange", lw=0.8)
    axs[2].set_ylabel("dLev (codes)", fontsize=7)
    axs[2].set_xlabel("time (us, ck125 = 8 ns)")
    for ax in axs:
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
    axs[0].set_title(f"training trace at {corner}\n({source})", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
