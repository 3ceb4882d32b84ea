"""The lane bench's own arithmetic, without ngspice: codes, phase choice and hand-off margins."""
import numpy as np
import pytest

from comet import lane, model, thr


def test_pi_bits_follow_the_interface_table():
    # one unit moves per code step, wrap included, and a sign flips only where its weight is zero
    for c in range(64):
        a, b = lane.pi_bits(c), lane.pi_bits((c + 1) % 64)
        n_a, n_b = sum(a[2:]), sum(b[2:])
        assert abs(n_a - n_b) == 1, c
        if a[0] != b[0]:
            assert min(n_a, n_b) == 0, c       # no unit on I on one side of the flip
        if a[1] != b[1]:
            assert max(n_a, n_b) == 16, c      # no unit on Q on one side of the flip
    assert lane.pi_bits(0) == [0, 0] + [1] * 16
    assert lane.pi_bits(16) == [1, 0] + [0] * 16
    assert lane.pi_bits(32) == [1, 1] + [1] * 16
    assert lane.pi_bits(48) == [0, 1] + [0] * 16


def test_code_bits_msb_first():
    assert lane.code_bits(32, 6) == [1, 0, 0, 0, 0, 0]
    assert lane.code_bits(64, 7) == [1, 0, 0, 0, 0, 0, 0]
    assert lane.code_bits(15, 4) == [1, 1, 1, 1]


def test_the_thr_bench_takes_h0_at_the_bathtub_centre():
    # a symmetric pulse peaking 3.2 ns after the bit starts: its bathtub is centred on the peak
    tt = np.arange(0, 20e-9, 2e-12)
    p = 0.2 * np.exp(-((tt - 3.2e-9) / 300e-12) ** 2)
    h0, eye = thr.main_cursor(tt, p)
    pulse = model.Pulse(p * 1e3, 2.0)
    assert pulse.tau_c == pytest.approx(3200.0, abs=0.5)
    assert h0 == pytest.approx(200.0, abs=0.01)
    h1 = 200.0 * np.exp(-(500.0 / 300.0) ** 2)
    assert eye == pytest.approx(2 * (200.0 - 2 * h1), abs=0.5)


def test_margins_are_the_nearest_changes_on_each_side():
    edges = np.array([1.0, 2.0, 3.0])
    changes = np.array([0.7, 1.4, 2.9, 3.2])
    s, h = lane.margins(edges, changes, 0.0, 10.0)
    assert s == pytest.approx(0.1)      # 3.0 - 2.9
    assert h == pytest.approx(0.2)      # 3.2 - 3.0


def test_frontend_views_outside_signoff(tmp_path, monkeypatch):
    # the schematic view is the level and its three leaf blocks; the extracted one is required to exist
    text = lane.Setup.cell_text("", "schematic")
    for name in ["frontend"] + lane.FRONTEND_LEAVES + lane.BLOCKS[1:]:
        assert f".subckt {name} " in text.lower(), name
    monkeypatch.setitem(lane.EXTRACTED, "frontend", tmp_path / "frontend.spice")
    with pytest.raises(lane.LaneError, match="no extracted front end"):
        lane.Setup.cell_text("", "extracted")
    (tmp_path / "frontend.spice").write_text(".subckt frontend padp padn vdd vss\n.ends\n")
    text = lane.Setup.cell_text("", "extracted")
    assert ".subckt esd_clamp " not in text.lower()
    # a behavioural leaf of the front end puts the front end on its schematic level
    text = lane.Setup.cell_text("rx_term", "extracted")
    assert ".subckt rx_term " in text.lower() and ".subckt esd_clamp " in text.lower()


FINGERS = """.subckt clamp a b g vss
X0 a g b a sky130_fd_pr__pfet_01v8_hvt ad=7.5 pd=25.6 as=7.5 ps=25.6 w=25 l=0.25
X1 a g b a sky130_fd_pr__pfet_01v8_hvt ad=7.5 pd=25.6 as=7.5 ps=25.6 w=25 l=0.25
X2 b g a a sky130_fd_pr__pfet_01v8_hvt ad=7.5 pd=25.6 as=7.5 ps=25.6 w=25 l=0.25
X3 a g b a sky130_fd_pr__pfet_01v8_hvt ad=7.5 pd=25.6 as=7.5 ps=25.6 w=25 l=0.25
X4 a g b a sky130_fd_pr__pfet_01v8_hvt ad=7.5 pd=25.6 as=7.5 ps=25.6 w=20 l=0.25
X5 g g vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 m=4 mult=4
X6 g g vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 m=4 mult=4
X7 a g b a sky130_fd_pr__pfet_01v8_hvt ad=7.5 pd=25.6 as=7.5 ps=25.6 w=25 l=0.25
+ nf=1
R1 a b 1k
.ends clamp
.subckt other a b g vss
X0 a g b a sky130_fd_pr__pfet_01v8_hvt ad=7.5 pd=25.6 as=7.5 ps=25.6 w=25 l=0.25
.ends other
"""


def test_equal_fingers_become_one_instance():
    lines = lane.merge_parallel(FINGERS).splitlines()
    assert "X0 a g b a sky130_fd_pr__pfet_01v8_hvt ad=7.5 pd=25.6 as=7.5 ps=25.6 w=25 l=0.25 m=3 mult=3" in lines
    for name in ("X1", "X3"):
        assert not any(l.startswith(name + " ") for l in lines)
    # drain and source swapped, another width, an own multiplier, a continuation: kept as they are
    for line in FINGERS.splitlines()[3:11]:
        if not line.startswith(("X1 ", "X3 ")):
            assert line in lines, line
    # the same device in another subcircuit is not a finger of the first
    assert lines.count("X0 a g b a sky130_fd_pr__pfet_01v8_hvt ad=7.5 pd=25.6 as=7.5 ps=25.6 w=25 l=0.25") == 1


def test_fingers_are_joined_only_with_mismatch_off():
    assert lane.mismatch_off(".param MC_MM_SWITCH=0\n.param vdd=1.8\n")
    assert not lane.mismatch_off(".param MC_MM_SWITCH=0\n.param mc_mm_switch=1\n")
    assert not lane.mismatch_off("* no switch at all\n")


class _Solvers(lane.Setup):
    """A Setup whose sim records the solver asked for and fails on KLU when told to."""

    def __init__(self, klu_fails):
        self.klu_fails, self.asked = klu_fails, []

    def sim(self, name, title, body, control, outputs, klu=False):
        self.asked.append(klu)
        if klu and self.klu_fails:
            raise lane.ngspice.SimulationError("timestep too small")
        return {"x": klu}, "log"


def test_whole_lane_decks_run_on_klu():
    su = _Solvers(klu_fails=False)
    assert su.sim_klu("lane", "t", "", [], {}) == ({"x": True}, "log", 1)
    assert su.asked == [True]


def test_a_deck_that_stops_on_klu_runs_again_on_the_default_solver():
    su = _Solvers(klu_fails=True)
    assert su.sim_klu("lane", "t", "", [], {}) == ({"x": False}, "log", 0)
    assert su.asked == [True, False]
