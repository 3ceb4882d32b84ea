import inspect
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent.parent / "tb"
sys.path.insert(0, str(TB))

import run_jtol  # noqa: E402
import run_logic  # noqa: E402


def test_run_jtol_calls_run_suite_with_its_signature(monkeypatch, tmp_path):
    # make jtol stopped at once when run_suite gained its builds argument and the runner did not
    real = inspect.signature(run_logic.run_suite)
    calls = []

    def fake(*args, **kwargs):
        calls.append(real.bind(*args, **kwargs))
        return []

    monkeypatch.setattr(run_logic, "run_suite", fake)
    monkeypatch.setattr(run_jtol, "OUT", str(tmp_path))
    assert run_jtol.main() == 1            # no curve written by the stand-in
    assert len(calls) == 1
    assert calls[0].arguments["suite"][2] == "test_comet_rx_jtol"
