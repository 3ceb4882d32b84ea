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
    phase to mark (the CDR's, or the best one); source: what made the figure (named in the title).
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
