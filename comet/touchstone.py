"""Views for integrators: the receiver's input and the bench channel as Touchstone files.

    python3 -m comet.touchstone          # writes docs/touchstone/*.s2p, *.s4p and docs/plots/return_loss.png

Each file is small and generated (its first comment lines say so and by what); none is an input to a
check. Both are single-ended S-parameters to 50 ohm at every port, 10 MHz to 10 GHz, 20 points a
decade; the differential view is their mixed-mode form (Sdd11 = (S11 - S12 - S21 + S22) / 2 for the
receiver), which the return-loss plot draws.

- comet_rx_input_<corner>.s2p: the receiver's two pads (padp, padn) at the die, bond pads excluded:
  the extracted front end (build/extracted/frontend.spice, `make extract`), ctle1 and ctle2 at the
  register-default codes (rtl/regs.sv) with the lane's four slicer inputs lumped as in the pad bench,
  at tt, ss and ff. Each port is a 1 V AC source behind 50 ohm and a 1 uF blocking capacitor (a short
  from 10 MHz up: the pads keep the common mode that rx_term sets); with port k driven and the other
  terminated, S_kk = 2 v_k - 1 and S_jk = 2 v_j.
- bench_channel.s4p: the bench's board (channel/board.spice: transmitter bond pads, 100 nF coupling
  caps, the fitted stripline, receiver bond pads), ports 1 txp, 2 txn, 3 padp, 4 padn. The stripline
  model has no coupling between its sides, so the two sides are run once each way and S between the
  sides is zero.

The plot: the differential return loss of the receiver as the package sees it, the 100 fF bond pads
added to each pad in scikit-rf, against the specification's 12 dB from 10 MHz to 1 GHz (the pad bench's
figure, rl_min_db, is the same quantity from a direct .ac run).
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from comet import corners, ngspice, paramgen
from comet.lane import ROOT, Setup, code_bits

OUT = ROOT / "docs" / "touchstone"
PLOT = ROOT / "docs" / "plots" / "return_loss.png"
WORK = ROOT / "build" / "touchstone"
F_START, F_STOP, PER_DECADE = 1e7, 1e10, 20
Z0 = 50.0
C_BOND = 100e-15           # the bench's bond pad a side


def rx_deck(corner, cells, header):
    """Two copies of the receiver's input, one driven at padp, one at padn."""
    c1, c2 = paramgen.default_ctle()
    b1 = " ".join("vdd" if b else "0" for b in code_bits(c1, 4))
    b2 = " ".join("vdd" if b else "0" for b in code_bits(c2, 4))
    body = []
    for k, (dp, dn) in enumerate([(1, 0), (0, 1)]):
        s = f"_{k}"
        body += [
            f"vs1{s} s1{s} 0 dc 0 ac {dp}", f"rs1{s} s1{s} b1{s} {Z0}", f"cb1{s} b1{s} padp{s} 1u",
            f"vs2{s} s2{s} 0 dc 0 ac {dn}", f"rs2{s} s2{s} b2{s} {Z0}", f"cb2{s} b2{s} padn{s} 1u",
            f"xfe{s} padp{s} padn{s} vdd 0 frontend",
            f"ia{s} vdd iba{s} dc 50u", f"ib{s} vdd ibb{s} dc 50u",
            f"x1{s} padp{s} padn{s} m1p{s} m1n{s} {b1} iba{s} vdd 0 ctle1",
            f"x2{s} m1p{s} m1n{s} o2p{s} o2n{s} {b2} 0 ibb{s} vdd 0 ctle2",
            # the lane's four slicer inputs, lumped as in the pad bench
            f"clp{s} o2p{s} 0 40f", f"cln{s} o2n{s} 0 40f",
            f"rcp{s} o2p{s} cm{s} 12.5k", f"rcn{s} o2n{s} cm{s} 12.5k", f"ccm{s} cm{s} 0 800f",
        ]
    control = "\n".join([
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"ac dec {PER_DECADE} {F_START:g} {F_STOP:g}",
        "wrdata rx.txt real(v(padp_0)) imag(v(padp_0)) real(v(padn_0)) imag(v(padn_0)) "
        "real(v(padp_1)) imag(v(padp_1)) real(v(padn_1)) imag(v(padn_1))",
    ])
    return "\n".join([f"* comet-rx receiver input, S-parameters at {corner}", header, cells,
                      f"vdd vdd 0 dc {corners.CORNERS[corner].vdd}", *body,
                      ".control", control, ".endc", ".end", ""])


def board_deck():
    """The board's p side, driven from txp and from padp (the n side is the same circuit)."""
    text = "".join(l + "\n" for l in (ROOT / "channel" / "board.spice").read_text().splitlines()
                   if not l.lower().startswith(".include"))
    text += (ROOT / "channel" / "stripline.spice").read_text()
    body = []
    for k, (da, db) in enumerate([(1, 0), (0, 1)]):
        s = f"_{k}"
        body += [f"va{s} sa{s} 0 dc 0 ac {da}", f"ra{s} sa{s} txp{s} {Z0}",
                 f"vb{s} sb{s} 0 dc 0 ac {db}", f"rb{s} sb{s} padp{s} {Z0}",
                 f"rtn{s} txn{s} 0 {Z0}", f"rpn{s} padn{s} 0 {Z0}",
                 f"xb{s} txp{s} txn{s} padp{s} padn{s} board"]
    control = "\n".join([
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"ac dec {PER_DECADE} {F_START:g} {F_STOP:g}",
        "wrdata board.txt real(v(txp_0)) imag(v(txp_0)) real(v(padp_0)) imag(v(padp_0)) "
        "real(v(txp_1)) imag(v(txp_1)) real(v(padp_1)) imag(v(padp_1))",
    ])
    return "\n".join(["* comet-rx bench board, S-parameters of one side", text, *body,
                      ".control", control, ".endc", ".end", ""])


def read_complex(path, n):
    rows = [l.split() for l in Path(path).read_text().splitlines()[1:] if l.strip()]
    a = np.array(rows, dtype=float)
    if a.shape[1] != 1 + 2 * n or not np.all(np.isfinite(a)):
        raise RuntimeError(f"{path}: expected {1 + 2 * n} finite columns")
    return a[:, 0], a[:, 1::2] + 1j * a[:, 2::2]


def two_port(v):
    """S of a two-port from the port voltages of the two drives (1 V behind 50 ohm)."""
    s = np.empty((len(v), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0] = 2 * v[:, 0] - 1, 2 * v[:, 1]
    s[:, 0, 1], s[:, 1, 1] = 2 * v[:, 2], 2 * v[:, 3] - 1
    return s


def write(net, path, what):
    import skrf
    net.write_touchstone(str(path.with_suffix("")), form="ri", skrf_comment=False)
    body = path.read_text()
    head = (f"! GENERATED by python3 -m comet.touchstone: do not edit.\n! {what}\n"
            f"! 50 ohm at every port, {F_START / 1e6:g} MHz to {F_STOP / 1e9:g} GHz, "
            f"{PER_DECADE} points a decade; scikit-rf {skrf.__version__}\n")
    path.write_text(head + body)


def main(argv=None):
    import skrf
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corners", default="tt,ss,ff")
    args = ap.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    WORK.mkdir(parents=True, exist_ok=True)
    cells = Setup.cell_text("", "extracted")
    rx = {}
    for corner in args.corners.split(","):
        ngspice.run(rx_deck(corner, cells, corners.header_text(corner)), WORK / corner, "rx", corner)
        f, v = read_complex(WORK / corner / "rx.txt", 4)
        net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=two_port(v), z0=Z0,
                           name=f"comet_rx_input_{corner}")
        write(net, OUT / f"comet_rx_input_{corner}.s2p",
              f"comet-rx receiver input at {corner} ({corners.CORNERS[corner].vdd} V, "
              f"{corners.CORNERS[corner].temp} C): port 1 padp, port 2 padn, at the die (bond pads "
              f"excluded); extracted front end, ctle1/ctle2 schematic at the register-default codes")
        rx[corner] = net
    ngspice.run(board_deck(), WORK / "board", "board", "bench")
    f, v = read_complex(WORK / "board" / "board.txt", 4)
    side = two_port(v)                               # ports: txp, padp
    s4 = np.zeros((len(f), 4, 4), dtype=complex)
    for (i, j), (a, b) in {(0, 0): (0, 0), (0, 2): (0, 1), (2, 0): (1, 0), (2, 2): (1, 1)}.items():
        s4[:, i, j] = s4[:, i + 1, j + 1] = side[:, a, b]
    board = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s4, z0=Z0, name="bench_channel")
    write(board, OUT / "bench_channel.s4p",
          "comet-rx bench board (bench part, not IP): ports 1 txp, 2 txn, 3 padp, 4 padn; bond pads, "
          "100 nF coupling caps and the fitted stripline (channel/), sides uncoupled")
    sdd21 = (s4[:, 2, 0] - s4[:, 2, 1] - s4[:, 3, 0] + s4[:, 3, 1]) / 2
    i1 = int(np.argmin(abs(f - 1e9)))
    print(f"bench channel: |Sdd21| at {f[i1] / 1e9:.3g} GHz = {20 * np.log10(abs(sdd21[i1])):.2f} dB")
    plot(rx)
    return 0


def sdd11(s, c_bond=0.0, f=None):
    """Differential reflection of a two-port, optionally with a shunt capacitance at each port."""
    if c_bond:
        y0 = 1 / Z0
        g = s.copy()
        for k in range(len(f)):               # S -> Y, add j w C at each port, Y -> S
            y = y0 * np.linalg.solve(np.eye(2) + g[k], np.eye(2) - g[k])
            y = y + np.eye(2) * 2j * np.pi * f[k] * c_bond
            g[k] = np.linalg.solve(np.eye(2) * y0 + y, np.eye(2) * y0 - y)
        s = g
    return (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1]) / 2


def plot(rx):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner, net in rx.items():
        f = net.f
        rl = -20 * np.log10(abs(sdd11(net.s, C_BOND, f)))
        band = f <= 1e9
        ax.semilogx(f, rl, label=f"{corner}: worst {rl[band].min():.1f} dB to 1 GHz")
        print(f"receiver input {corner}: return loss with bond pads, worst to 1 GHz {rl[band].min():.2f} dB; "
              f"at 5 GHz {np.interp(5e9, f, rl):.2f} dB")
    ax.axhline(12, color="k", ls="--", lw=1, label="12 dB to 1 GHz (specification)")
    ax.axvline(1e9, color="grey", ls=":", lw=1)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("differential return loss (dB)")
    ax.set_title("comet-rx input, extracted front end, 100 fF bond pads (docs/touchstone)", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(PLOT)
    print(f"wrote {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
