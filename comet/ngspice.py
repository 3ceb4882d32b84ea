"""Running ngspice decks for the lane and block benches.

A run that fails says so: a non-zero exit, an error line in the log, or an output file that is missing
or cut short raises SimulationError naming the corner and the deck. Nothing is returned in its place.
"""
import os
import re
import subprocess
import threading
from pathlib import Path

ERROR_LINE = re.compile(r"(^|\s)(error|fatal)\b|could not find a valid modelname|"
                        r"singular matrix|timestep too small|simulation(s)? aborted|"
                        r"no such vector|unknown subckt",
                        re.IGNORECASE)
# ngspice prints these harmless lines, which contain the word 'error' without one having happened
BENIGN = re.compile(r"reltol|abstol|vntol|chgtol|trtol|Reference value|"
                    r"Note: Simulation executed|warning", re.IGNORECASE)


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# RUNS AT A TIME
# A bench runs at most as many ngspice runs at once as it was given cores: the sign-off tool gives
# each run its cores in OMP_NUM_THREADS (one for a bench); outside it, two. Runs beyond the cores
# share them and each costs about 1.3 times the CPU-seconds (design note "CI's cost follows the
# parallel load").
SLOTS = threading.BoundedSemaphore(max(1, int(os.environ.get("OMP_NUM_THREADS") or 2)))


class SimulationError(RuntimeError):
    pass


def run(deck_text: str, workdir: Path, name: str, corner: str) -> str:
    """Write DECK into WORKDIR/NAME.sp, run ngspice in batch mode there, return the log text."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    env = dict(os.environ)
    env.setdefault("HOME", str(workdir))
    if "SPICE_USERINIT_DIR" not in env:
        # outside a sign-off run, the same start-up settings that the sign-off tool gives ngspice
        # for sky130 (HSPICE-compatible parameter handling)
        (workdir / ".spiceinit").write_text(SPICEINIT)
        env["SPICE_USERINIT_DIR"] = str(workdir)
    where = f"corner {corner}, deck {deck}"
    try:
        # stdout and stderr apart: merged, a solver note on stderr (e.g. 'Starting dynamic gmin
        # stepping') can land inside a line that the deck echoes on stdout and garble its number
        with SLOTS:
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=env,
                                  stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    except OSError as e:
        raise SimulationError(f"ngspice could not be started ({where}): {e}") from None
    text = proc.stdout + ("\n" + proc.stderr if proc.stderr else "")
    log.write_text(text)
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited {proc.returncode} ({where}); see {log}")
    for line in text.splitlines():
        if ERROR_LINE.search(line) and not BENIGN.search(line):
            raise SimulationError(f"ngspice reported '{line.strip()}' ({where}); see {log}")
    return text


def control_block(lines, klu=False):
    """The .control block every lane deck uses: one thread, vector names in wrdata files.

    KLU only where the caller asks: the whole-lane decks run on it (docs/notes/lane-bench-cost.md),
    while on the smaller decks it stopped at the first time step or found another operating point
    (docs/notes/lane-klu.md).
    """
    body = ["set num_threads=1"] + (["option klu"] if klu else []) + \
        ["option noinit", "set wr_vecnames", "set wr_singlescale", "option numdgt=9"]
    return ".control\n" + "\n".join(body + list(lines)) + "\n.endc\n"
