"""The sign-off corners of comet-rx and the ngspice model header for each.

Outside a sign-off run (make lane, pytest) the header is built here from the kit's combined models, in
the same form that the sign-off tool writes as $SIGNOFF_HEADER: the corner's parameter files, the
continuous models, the corner's FET models and the resistor/capacitor corner, then .temp and vdd.
"""
import os
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rescap: str          # "nom", "high" or "low": resistors and capacitors together


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 27.0, "nom"),
    "ss": Corner("ss", "ss", 1.71, 125.0, "high"),
    "ff": Corner("ff", "ff", 1.89, -40.0, "low"),
}


def combined_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the sky130A kit is needed")
    path = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(path):
        raise RuntimeError(f"no sky130A combined models under {path}")
    return path


def header_text(corner: str, seed: int | None = None) -> str:
    """Model header for one of CORNERS: header_for with that corner's process, supply, temperature
    and passives (no mismatch unless a seed is given)."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    c = CORNERS[corner]
    return header_for(c.process, c.vdd, c.temp, c.rescap, seed=seed, label=c.name)


def header_for(process: str, vdd: float, temp: float, rescap: str, seed: int | None = None,
               label: str | None = None) -> str:
    """Model header for any process, supply, temperature and passive corner ("nom", "high", "low").

    The same form as header_text, for conditions that are not one of CORNERS (the crossed corners of
    comet.crossed). With a seed (1 or more) the kit's mismatch is on (MC_MM_SWITCH=1, the kit's `_mm`
    sections) and `.option seed` fixes the draw, as a sign-off sample does; without one it is off.
    """
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"unknown process {process!r}")
    if rescap not in ("nom", "high", "low"):
        raise ValueError(f"unknown passive corner {rescap!r}; known: nom, high, low")
    d = combined_dir()
    rr = "typical" if rescap == "nom" else rescap
    mm = 1 if seed is not None else 0
    lines = [
        f"* {label or process} ({process}, {vdd:g} V, {temp:g} C, passives {rescap}"
        + (f", mismatch seed {int(seed)})" if seed is not None else ")"),
        f".param MC_MM_SWITCH={mm}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {d}/continuous/parameters_fet_{process}.spice",
        f".include {d}/continuous/parameters_res_{rescap}.spice",
        f".include {d}/continuous/parameters_cap_{rescap}.spice",
    ]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {d}/continuous/models_{m}.spice")
    lines += [
        f".include {d}/corners/{process}.spice",
        f".include {d}/corners/{process}/specialized_cells.spice",
        f".include {d}/rescap/res_{rr}__cap_{rr}.spice",
        f".include {d}/rescap/res_{rr}__cap_{rr}__lin.spice",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"
