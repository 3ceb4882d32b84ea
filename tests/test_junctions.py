"""Every MOS device in blocks/ carries its drain and source junctions."""
import re
from pathlib import Path

import pytest

from comet.sizing import diff_geom

BLOCKS = Path(__file__).resolve().parent.parent / "blocks"
MOS = re.compile(r"^\s*x\S*\s.*\bsky130_fd_pr__[np]fet\w*", re.IGNORECASE)
# drawn in layout/frontend.py: the clamps' junctions come from their drawn strips
DRAWN = {("esd_clamp.spice", "Xn"), ("esd_clamp.spice", "Xp"), ("rail_clamp.spice", "Xmc")}


def device_lines(text):
    for line in text.splitlines():
        body = line.split("$")[0]
        if MOS.match(body):
            yield body


def params(body):
    return dict(re.findall(r"\b(\w+)=([^\s]+)", body))


def missing_junctions(text):
    return [b.split()[0] for b in device_lines(text)
            if not all(float(params(b).get(k, 0)) > 0 for k in ("ad", "as", "pd", "ps"))]


def test_finds_a_line_without_junctions():
    text = ("Xa d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            "Xb d g s b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58\n"
            "xc d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15   $ ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            "* Xd d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    assert missing_junctions(text) == ["Xb", "xc"]


def test_rule_shares_inner_strips():
    assert diff_geom(1.0) == "ad=0.29 as=0.29 pd=2.58 ps=2.58"
    assert diff_geom(2.0, 3) == "ad=0.3867 as=0.3867 pd=3.053 ps=3.053"


@pytest.mark.parametrize("path", sorted(BLOCKS.rglob("*.spice")), ids=lambda p: p.name)
def test_every_mos_has_junctions(path):
    assert missing_junctions(path.read_text()) == []


@pytest.mark.parametrize("path", sorted(BLOCKS.glob("*.spice")), ids=lambda p: p.name)
def test_junctions_follow_the_rule(path):
    for body in device_lines(path.read_text()):
        name = body.split()[0]
        if (path.name, name) in DRAWN:
            continue
        p = params(body)
        fingers = int(p.get("m", 1))
        want = dict(re.findall(r"(\w+)=(\S+)", diff_geom(float(p["w"]), fingers)))
        for k in ("ad", "as", "pd", "ps"):
            assert float(p[k]) == pytest.approx(float(want[k]), rel=0.01), (name, k)
