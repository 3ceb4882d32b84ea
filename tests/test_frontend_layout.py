"""The drawn front end (layout/frontend.py): every diffusion and tap lies under n+ or p+ select
(nsdm or psdm), a kit rule that the sign-off's DRC of the front end does not flag: the kit's KLayout
deck has no such rule, and Magic, reading the GDS, gives tap without an implant the type of the
implanted tap beside it."""
import importlib.util
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent


def drawn_front_end(tmp_path, monkeypatch):
    """the front end as layout/frontend.py draws it, written to tmp_path"""
    monkeypatch.chdir(ROOT)   # the script reads the rail clamp's schematic from blocks/
    spec = importlib.util.spec_from_file_location("frontend_layout", ROOT / "layout" / "frontend.py")
    fe = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(fe)
    _, top, _ = fe.build(str(tmp_path / "frontend.gds"))
    return fe, top


def test_diffusion_and_tap_lie_under_an_implant(tmp_path, monkeypatch):
    fe, top = drawn_front_end(tmp_path, monkeypatch)

    def polys(*layers):
        return [p for lay, dt in layers for p in top.get_polygons(layer=lay, datatype=dt)]

    active = polys(fe.DIFF, fe.TAP)
    assert active, "no diffusion or tap drawn"
    bare = gdstk.boolean(active, polys(fe.NSDM, fe.PSDM), "not")
    where = [tuple(round(float(v), 3) for v in p.bounding_box()[0]) for p in bare[:3]]
    assert not bare, (f"{len(bare)} pieces of diffusion or tap outside nsdm and psdm, "
                      f"{sum(p.area() for p in bare):.3f} um2; lower-left corners {where}")
