"""The esd bench (design review R10): the committed deck is its generator's, and a clamp junction
halved (half the area, twice the series resistance from the drawn geometry) reads a higher 2 kV peak."""
import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = [(2, "pos", "float"), (2, "neg", "float")]


def generator():
    spec = importlib.util.spec_from_file_location("gen_esd", ROOT / "benches" / "gen_esd.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_deck_is_the_generators():
    assert (ROOT / "benches" / "esd.sp").read_text() == generator().deck_text(), \
        "benches/esd.sp is stale: run python3 benches/gen_esd.py"


def test_halved_deck_doubles_the_series_resistance():
    gen = generator()
    drawn, half = gen.deck_text(cases=CASES), gen.deck_text(cases=CASES, half=True)
    for name in ("r_pmos_diode", "r_nmos_diode"):
        r0 = float(re.search(rf"(?m)^\.param {name}=(\S+)", drawn)[1])
        r1 = float(re.search(rf"(?m)^\.param {name}=(\S+)", half)[1])
        assert r1 == pytest.approx(2 * r0, rel=1e-3)
    assert "esd_clamp_half" in half and re.search(r"(?m)^X\S+ .* esd_clamp$", half) is None


def run(text, folder, name):
    """The deck at tt, standalone: the project's model header in place of the deck's .lib line."""
    from comet.corners import header_text
    title, body = text.split("\n", 1)
    body = re.sub(r"(?m)^\.lib .*$", "", body).replace("../blocks/", f"{ROOT}/blocks/")
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n{header_text('tt')}{body}")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                          timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {k: float(v) for k, v in re.findall(r"(?m)^(\w+) = (\S+)", done.stdout)}


def test_halved_junction_reads_a_higher_2kv_peak(tmp_path):
    gen = generator()
    drawn = run(gen.deck_text(cases=CASES), tmp_path, "drawn")
    half = run(gen.deck_text(cases=CASES, half=True), tmp_path, "half")
    for case in CASES:
        key = f"hbm_peak_{gen.name(case)}_v"
        assert half[key] > 1.05 * drawn[key], (key, drawn[key], half[key])
