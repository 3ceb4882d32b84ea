"""The two-lane crosstalk deck's construction (comet.crosstalk), without ngspice."""
import types

import pytest

from comet import crosstalk as xt
from comet import lane


def fake_extracted(rail=xt.RAIL_FINGERS):
    """A front end as Magic writes it: rail-clamp fingers on xrail_ nets, pad clamps, wiring."""
    lines = ["* frontend, extracted by Magic", ".subckt frontend padp padn vdd vss"]
    lines += [f"X{i} vdd xrail_g vss vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.25" for i in range(rail)]
    lines += ["X900 padp vss vss vss sky130_fd_pr__nfet_01v8 ad=2.55 pd=9.1 w=8.5 l=0.18",
              "X901 padp vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=2.475 pd=8.85 w=8.25 l=0.18",
              "X902 xterm_vcm padp vss sky130_fd_pr__res_high_po_5p73 l=2.19",
              "Cw0 padn padp 3e-16", "Cw1 vdd vss 2.27e-12", "Cw2 vdd xrail_g 2.8e-13",
              "Cw3 padp vss 1.8e-14", ".ends frontend"]
    return "\n".join(lines) + "\n"


def test_the_victims_front_end_loses_the_rail_clamp_only():
    text, ndev, ncap = xt.frontend_without_rail_clamp(fake_extracted())
    assert ndev == xt.RAIL_FINGERS and ncap == 2          # the vdd-vss and the xrail capacitance
    assert ".subckt frontend_norail padp padn vdd vss" in text
    assert "xrail_" not in text
    for kept in ("X900 ", "X901 ", "X902 ", "Cw0 ", "Cw3 "):
        assert kept in text


def test_a_front_end_whose_clamp_does_not_match_the_schematic_is_refused():
    with pytest.raises(lane.LaneError):
        xt.frontend_without_rail_clamp(fake_extracted(rail=xt.RAIL_FINGERS - 1))


def test_levels_are_renamed_for_the_victim():
    afe = xt.renamed_level(lane.Setup.level_text("rx_afe"), "rx_afe", "rx_afe_norail",
                           ("frontend", "frontend_norail"))
    assert ".subckt rx_afe_norail " in afe and " frontend_norail" in afe
    assert "\nXc1 " in afe                                 # the CTLEs are untouched


def test_the_two_lanes_share_only_the_rails_clocks_and_codes():
    vic, agg = xt.lane_ports("").split(), xt.lane_ports("a").split()
    assert len(vic) == len(agg) == len(lane.LANE_PORTS.split())
    assert vic[-2:] == agg[-2:] == ["vdd_die", "vss_die"]
    shared = set(vic) & set(agg)
    assert {"padp", "padn", "ib1", "ck250", "deq0"}.isdisjoint(shared)
    assert {"ckip", "w15", "te5", "he6", "a3", "rstb"} <= shared


def test_the_streams_are_the_lane_benchs_and_63_bits_apart():
    vic, agg = xt.streams()
    n = lane.RUN_IN_BITS + len(lane.PATTERN) + lane.PRBS_BITS + lane.TAIL_BITS
    assert len(vic) == len(agg) == n
    assert vic[lane.RUN_IN_BITS:lane.RUN_IN_BITS + len(lane.PATTERN)] == lane.PATTERN
    assert xt.lag_bits(vic, agg) == 63


def test_the_idle_deck_differs_only_in_the_aggressors_tx(monkeypatch):
    monkeypatch.setattr(xt, "norail_cells", lambda su: "* cells\n")
    su = types.SimpleNamespace(vdd=1.8)
    codes = ((12, 12), 10, (31, 31), (31, 31))
    on = xt.two_lane_body(su, codes, True).splitlines()
    idle = xt.two_lane_body(su, codes, False).splitlines()
    diff = [(a, b) for a, b in zip(on, idle) if a != b]
    assert len(on) == len(idle) and len(diff) == 1
    assert diff[0][0].startswith("Vatxctl atxctl 0 PWL(") and diff[0][1] == "Vatxctl atxctl 0 0"
    body = "\n".join(on)
    assert "Lpkgvdd vdd_pin vdd_die 1e-09" in body and "Lpkgvss vss_pin vss_die 1e-09" in body
    assert "\nXlane padp padn " in body and body.count(" rx_lane_norail\n") == 1
    assert "\nXagg apadp apadn " in body and "Xaboard atxp atxn apadp apadn board" in body
