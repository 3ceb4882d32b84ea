"""Each committed parameter set of the link model matches the netlists and channel it was made from
(design review P3): a set whose digest differs from the current files is stale and fails."""
import json
from pathlib import Path

import pytest

from comet import paramgen

SETS = sorted(paramgen.PARAMS.glob("*.json"))


def test_there_are_parameter_sets():
    # the logic bench runs against these; none at all is a failure, not a skip
    assert SETS, f"no parameter sets in {paramgen.PARAMS}"


@pytest.mark.parametrize("path", SETS, ids=[p.stem for p in SETS])
def test_parameter_set_is_current(path):
    doc = json.loads(Path(path).read_text())
    assert doc.get("_generated", "").startswith("GENERATED"), f"{path.name} has no generated header"
    ctle = paramgen.default_ctle()
    assert tuple(doc["ctle"]) == ctle, (
        f"{path.name} was made at CTLE codes {doc['ctle']}, the register defaults are {ctle}; "
        f"run `python3 -m comet.paramgen --corner {path.stem}`")
    assert doc["digest"] == paramgen.digest(ctle), (
        f"{path.name} is stale: the netlists or channel changed since it was made; "
        f"run `python3 -m comet.paramgen --corner {path.stem}`")


@pytest.mark.parametrize("path", SETS, ids=[p.stem for p in SETS])
def test_parameter_set_is_complete(path):
    doc = json.loads(Path(path).read_text())
    assert len(doc["ck0_ps"]) == 64 and len(doc["ck180_ps"]) == 64
    assert len(doc["trim_mv"]) == 64 and len(doc["thr_mv"]) == 128
    assert doc["trim_mv"][-1] > doc["trim_mv"][0] and doc["thr_mv"][-1] > doc["thr_mv"][0]
    assert set(doc["offset_mv"]) == {"de", "do", "ee", "eo"}


def test_digest_follows_the_files(tmp_path):
    for sub in ("blocks/levels", "channel"):
        (tmp_path / sub).mkdir(parents=True)
    (tmp_path / "blocks" / "a.spice").write_text("* a\n")
    (tmp_path / "channel" / "c.spice").write_text("* c\n")
    d1 = paramgen.digest((8, 8), tmp_path)
    assert d1 == paramgen.digest((8, 8), tmp_path)
    assert d1 != paramgen.digest((8, 9), tmp_path)
    (tmp_path / "blocks" / "levels" / "l.spice").write_text("* l\n")
    assert d1 != paramgen.digest((8, 8), tmp_path)


def test_ctle_offset_bench_runs_at_the_register_defaults():
    """benches/ctle_offset.sp measures the CTLE's offset at the codes a part starts with (the
    register defaults of rtl/regs.sv), the codes its row (ctle_offset) is about."""
    import re
    from comet import paramgen
    text = (paramgen.ROOT / "benches" / "ctle_offset.sp").read_text()
    m = re.search(r"^\.param code1=(\d+) code2=(\d+)\s*$", text, re.M)
    assert m, "no `.param code1=N code2=M` line in benches/ctle_offset.sp"
    assert (int(m.group(1)), int(m.group(2))) == paramgen.default_ctle()


def _setup(corner, views, signoff=False):
    from types import SimpleNamespace
    from comet import corners
    return SimpleNamespace(corner=corner, views=views, signoff=signoff,
                           vdd=corners.CORNERS[corner].vdd)


def test_lane_bench_takes_a_current_set_only():
    """comet.lane.committed_params: the lane bench's stand-in for measuring the model's parameters is
    the committed set of its corner, taken only while its digest is current and its views and corner
    are the run's."""
    from comet import lane
    ctle = paramgen.default_ctle()
    doc = json.loads((paramgen.PARAMS / "tt.json").read_text())
    current = doc["digest"] == paramgen.digest(ctle)
    got = lane.committed_params(_setup("tt", lane.COMMITTED_VIEWS), ctle)
    assert (got is not None) == current
    if got is not None:
        assert got["corner"] == "tt" and "digest" not in got and "_generated" not in got
    signoff_views = "transistor lane, the sign-off's netlists (front end extracted once drawn)"
    assert (lane.committed_params(_setup("tt", signoff_views, signoff=True), ctle) is not None) == current
    # another view, another CTLE code, or another corner's supply: measured again
    assert lane.committed_params(_setup("tt", "transistor lane, front end schematic, other blocks "
                                         "schematic"), ctle) is None
    assert lane.committed_params(_setup("tt", lane.COMMITTED_VIEWS), (ctle[0], ctle[1] - 1)) is None
    odd = _setup("tt", lane.COMMITTED_VIEWS)
    odd.vdd = 1.71
    assert lane.committed_params(odd, ctle) is None
