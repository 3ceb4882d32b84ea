"""Plot of the channel's loss: docs/plots/channel_loss.png, from an ngspice .ac run of bench_board.spice.

Run from the repository root: `python3 -m channel.plot` (or `python3 channel/plot.py`). Shows |Sdd21| of
the stripline and of the whole board (bond pads and coupling caps included), 10 MHz to 10 GHz, with
the 1 GHz point marked, and the uniform distributed line that the ladder approximates (fit.py).
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from channel import fit, sim  # noqa: E402

OUT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "docs", "plots",
                   "channel_loss.png")


def main():
    f, sb, sl = sim.run_board_bench()
    m = fit.fit_branches()
    length = fit.solve_length(m)
    ref = fit.s21_line(m, length, f)
    db = lambda s: 20 * np.log10(np.abs(s))  # noqa: E731
    k = np.argmin(abs(f - 1e9))
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    ax.semilogx(f, db(sl), color="C0", lw=1.6, label="stripline, ladder + T line (ngspice .ac)")
    ax.semilogx(f, db(sb), color="C1", lw=1.0, ls="--", label="board: + bond pads, coupling caps")
    ax.semilogx(f, db(ref), color="0.5", lw=0.9, ls=":", label="uniform distributed line (fit.py)")
    ax.plot([f[k]], [db(sl[k])], "o", color="C3", ms=6)
    ax.annotate(f"{db(sl[k]):.2f} dB at {f[k] / 1e9:.3g} GHz", (f[k], db(sl[k])),
                xytext=(12, 10), textcoords="offset points", color="C3")
    ax.set_xlim(10e6, 10e9)
    ax.set_ylim(-90, 0)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Sdd21| (dB), 50 ohm a side")
    ax.set_title("comet-rx bench channel: differential stripline (passive, same at every corner)", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(OUT)
    print(f"wrote {OUT}: stripline {db(sl[k]):.3f} dB, board {db(sb[k]):.3f} dB at {f[k] / 1e9:.4g} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
