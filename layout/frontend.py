#!/usr/bin/env python3
"""comet-rx front end, drawn: both pad clamps (esd_clamp), the rail clamp, the termination and
the pad nets from each bond pad's landing to ctle1's input pins.

    python3 layout/frontend.py              writes build/gds/frontend.gds, top cell `frontend`
    python3 layout/frontend.py --png P      also writes a small picture of it

Sizes follow blocks/esd_clamp.spice, blocks/rail_clamp.spice and blocks/rx_term.spice. Layout rules
for the pad nets come from "Area-saving, low-capacitance analog I/O for high-speed SerDes" (rules
for metal): no needless vias, metal 1 small and only on the diffusion it connects, no metal 1 across
the device, connect upward. All dimensions in um on the 5 nm grid.

Floorplan (x = 0 the left edge, y = 0 midway between the pads): the bond pads (not drawn; 100 fF
each in the benches) sit left of the cell at a 62 um pitch, centred on the landings of padp
(y = +31) and padn (y = -31), met3 rectangles at x = 0..1. Each pad's esd_clamp lies right at its
landing, under the pad plate; the pad net runs on in met3 along the cell to ctle1's input pins at
the right edge (x = 76.09, y = +29 inp / -29 inn; ctle1 is not in this cell), over the top heads
of rx_term's legs, which is turned so that its legs face the right edge. Between the clamps: the
vdd and vss column (met2 + met3), labelled there. Above padp's route: the rail clamp (its pfet in
four rows, the trigger R and C, the driver), fed by met5 risers from the column.
"""
import argparse
import math
import os

import gdstk

# --------------------------------------------------------------------------------------------
# Drawn geometry that other scripts read (benches/gen_esd.py computes each junction's series
# resistance from it, design review R10). Kept equal to what the functions below draw.
#   fingers, w, l         as in the schematic (w of one finger)
#   drain_w, source_w     diffusion strip widths between gates (shared strips); source_w_outer is
#                         the unshared strip at each end of the device
#   drain_contacts        licons on one drain strip of one finger
#   drain_to_tap          drain diffusion edge (strip end) to the guard-ring tap, nearest side;
#                         drain_to_tap_far the other end (the gate-tie side); drain_to_tap_side the
#                         lateral distance from the outermost drain strip to the ring
#   tap_w                 guard-ring tap width
#   (build() checks every drawn figure against this dict and stops if one differs)
# --------------------------------------------------------------------------------------------
GEOMETRY = {
    "esd_n": {"fingers": 4, "w": 8.5, "l": 0.18, "drain_w": 0.60, "source_w": 0.60,
              "source_w_outer": 0.30, "drain_strips": 2, "drain_contacts": 24,
              "drain_to_tap": 0.27, "drain_to_tap_far": 0.75, "drain_to_tap_side": 0.75,
              "tap_w": 0.50, "ring": "p+ tap in the substrate, on vss"},
    "esd_p": {"fingers": 8, "w": 8.25, "l": 0.18, "drain_w": 0.60, "source_w": 0.60,
              "source_w_outer": 0.30, "drain_strips": 4, "drain_contacts": 24,
              "drain_to_tap": 0.27, "drain_to_tap_far": 0.75, "drain_to_tap_side": 0.75,
              "tap_w": 0.50, "ring": "n+ tap in the n-well, on vdd", "device": "pfet_01v8_hvt"},
    # the rail clamp's transistor (key kept from the first, nfet clamp): pfet_01v8_hvt, drains on
    # vss, sources and n-well on vdd, in rows of fingers mirrored onto shared buses
    "rail_n": {"device": "pfet_01v8_hvt", "fingers": 320, "w": 25.0, "l": 0.25, "drain_w": 0.60,
               "source_w": 0.60, "source_w_outer": 0.60, "drain_strips": 160, "drain_contacts": 73,
               "drain_to_tap": 0.27, "drain_to_tap_far": 0.75, "drain_to_tap_side": 1.12,
               "tap_w": 0.50, "ring": "n+ tap in the n-well, on vdd; four rows of 80 fingers",
               "rows": 4},
    "pad_wire": {"layer": "met3", "w": 8.4, "len": 11.71},
    # the ESD current's supply paths (centre lines): from each clamp's ring landing along the
    # supply column (met2 + met3 in parallel) to its riser, then the met5 riser to the rail
    # clamp's lowest bus of that net (vdd: its first source bus; vss: its first drain bus)
    "supply": {
        "vss": {"column": {"layer": "met2+met3", "w": 5.8, "len_padp": 19.09, "len_padn": 32.09},
                "riser": {"layer": "met5", "w": 7.0, "len": 92.31}},
        "vdd": {"column": {"layer": "met2+met3", "w": 6.56, "len_padp": 10.55, "len_padn": 40.75},
                "riser": {"layer": "met5", "w": 7.0, "len": 33.91}},
    },
}

# --------------------------------------------------------------------------------------------
# Layers (GDS layer, datatype), from the kit's KLayout and Magic tech files
# --------------------------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, NSDM, PSDM, NPC = (70, 44), (71, 20), (93, 44), (94, 20), (95, 20)
VIA4, MET5, HVTP = (71, 44), (72, 20), (78, 44)
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}
PINL = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16),
        MET5: (72, 16)}

# cut size, spacing and the metal enclosure each side, from the kit's rules
CUT = {LICON: (0.17, 0.17), MCON: (0.17, 0.19), VIA1: (0.15, 0.17), VIA2: (0.20, 0.20),
       VIA3: (0.20, 0.20), VIA4: (0.80, 0.80)}

MFG_GRID = 0.005
# the pad clamps' drain stack, inside the 0.60 um drain strip: li1 0.25 um over the contacts, met1
# and met2 0.32 um (via1 and via2 with their end enclosures). Narrower (0.17 / 0.26 / 0.28 um)
# changed the pad's extracted capacitance by < 0.2 fF (note on the pad wiring)
DM = {1: 0.32, 2: 0.32}
LIW = 0.25


def g(v):
    """snap to the 5 nm grid"""
    return round(round(v / MFG_GRID) * MFG_GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((g(x0), g(x1)))
    y0, y1 = sorted((g(y0), g(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def fill_cuts(cell, layer, x0, y0, x1, y1):
    """as many cuts of `layer` as fit in the box (already shrunk by the enclosures), centred"""
    s, sp = CUT[layer]
    nx = int((x1 - x0 + sp + 1e-6) // (s + sp))
    ny = int((y1 - y0 + sp + 1e-6) // (s + sp))
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for a cut of {layer} in {x0, y0, x1, y1}")
    ox = g(x0 + ((x1 - x0) - (nx * s + (nx - 1) * sp)) / 2 - MFG_GRID / 2)
    oy = g(y0 + ((y1 - y0) - (ny * s + (ny - 1) * sp)) / 2 - MFG_GRID / 2)
    ox, oy = max(ox, g(x0)), max(oy, g(y0))
    for i in range(nx):
        for j in range(ny):
            xa, ya = ox + i * (s + sp), oy + j * (s + sp)
            box(cell, layer, xa, ya, xa + s, ya + s)
    return nx * ny


def fill_count(length, layer):
    """cuts of `layer` that fill_cuts puts along a length"""
    sz, sp = CUT[layer]
    return int((length + sp + 1e-6) // (sz + sp))


def stack(cell, x0, y0, x1, y1, lo, hi):
    """vias from metal `lo` up to metal `hi` over one box (li=0, met1=1 ... met4=4), each cut
    array inside its metals' enclosures; the metals themselves are drawn by the caller"""
    cut = {0: MCON, 1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
    enc = {0: 0.06, 1: 0.085, 2: 0.085, 3: 0.09, 4: 0.31}
    n = 0
    for k in range(lo, hi):
        e = enc[k]
        n = fill_cuts(cell, cut[k], x0 + e, y0 + e, x1 - e, y1 - e)
    return n


def port(cell, layer, text, x, y, pin=None):
    """a port: text on the metal's label layer, and the pin shape if a box is given"""
    cell.add(gdstk.Label(text, (g(x), g(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    if pin:
        box(cell, PINL[layer], *pin)


# --------------------------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------------------------
def finger_array(cell, pol, nf, w, l, x0, y0, dw, sw, swo, widen_single=False):
    """The diffusion, implant and poly of nf vertical fingers from (x0, y0), w tall, strips
    S D S D ... (shared drains dw, inner sources sw, end strips swo), the gates joined in a
    contacted poly bar above the diffusion. Returns the strips [(kind, xa, xb)], the gates, the
    bar's x span and the diffusion's upper-right corner."""
    kinds = ["S" if i % 2 == 0 else "D" for i in range(nf + 1)]
    strips, gates, x = [], [], x0
    for i, k in enumerate(kinds):
        end = i in (0, nf)
        wd = (swo if k == "S" else dw) if end else (dw if k == "D" else sw)
        strips.append((k, x, g(x + wd)))
        x = g(x + wd)
        if i < nf:
            gates.append((x, g(x + l)))
            x = g(x + l)
    x1, y1 = x, g(y0 + w)
    box(cell, DIFF, x0, y0, x1, y1)
    # implant to the ring's implant edge (half the 0.27 diff-to-tap gap)
    box(cell, NSDM if pol == "n" else PSDM, x0 - 0.135, y0 - 0.135, x1 + 0.135, y1 + 0.135)
    # gates: 0.13 end cap below (poly.8), up to a bar 0.25 above the diffusion whose contacts stand
    # 0.34 um off it (poly contact to diffusion 0.235, licon.9)
    for ga, gb in gates:
        box(cell, POLY, ga, y0 - 0.13, gb, y1 + 0.60)
    bx0, bx1 = gates[0][0], gates[-1][1]
    if widen_single and bx1 - bx0 < 0.6:       # one finger: widen the bar for its contact
        bx0, bx1 = g((bx0 + bx1) / 2 - 0.3), g((bx0 + bx1) / 2 + 0.3)
    box(cell, POLY, bx0, y1 + 0.25, bx1, y1 + 0.60)
    fill_cuts(cell, LICON, bx0 + 0.08, y1 + 0.34, bx1 - 0.08, y1 + 0.51)
    box(cell, NPC, bx0 - 0.02, y1 + 0.24, bx1 + 0.02, y1 + 0.61)
    return strips, gates, (bx0, bx1), (x1, y1)


def mos(cell, pol, nf, w, l, x0, y0, dw, sw, swo, up=()):
    """A multi-finger MOS with vertical gates, diffusion from (x0, y0), w tall. Strips run
    S D S D ...: drains between gates are shared (width dw), inner sources sw, the end
    strips swo. Gates join in a poly bar above the diffusion (the tie side), contacted
    there. Strips whose kind is in `up` get the drain stack (li, met1, met2, via2) for a
    met3 plate above; the others get li only.
    Returns the strips [(kind, xa, xb)], the gate bar's li (y0, y1) and the diffusion box."""
    strips, _, (bx0, bx1), (x1, y1) = finger_array(cell, pol, nf, w, l, x0, y0, dw, sw, swo)
    ncont = {}
    for k, xa, xb in strips:
        cx = (xa + xb) / 2
        ncont[k] = fill_cuts(cell, LICON, cx - 0.085, y0 + 0.10, cx + 0.085, y1 - 0.10)
        lw = LIW if xb - xa >= 0.5 else 0.17
        box(cell, LI, cx - lw / 2, y0 + 0.02, cx + lw / 2, y1 - 0.02)
        if k in up:
            fill_cuts(cell, MCON, cx - 0.085, y0 + 0.08, cx + 0.085, y1 - 0.08)
            box(cell, MET1, cx - DM[1] / 2, y0 + 0.05, cx + DM[1] / 2, y1 - 0.05)
        if k in up:
            fill_cuts(cell, VIA1, cx - 0.075, y0 + 0.135, cx + 0.075, y1 - 0.135)
            box(cell, MET2, cx - DM[2] / 2, y0 + 0.05, cx + DM[2] / 2, y1 - 0.05)
            fill_cuts(cell, VIA2, cx - 0.10, y0 + 0.135, cx + 0.10, y1 - 0.135)
    return strips, (g(y1 + 0.34), g(y1 + 0.51)), (x0, y0, x1, y1), ncont


def ring(cell, pol, xi0, yi0, xi1, yi1, tw=0.5, top=True):
    """guard ring of tap around the inner box: p+ (pol 'n', substrate) or n+ (pol 'p', in its
    n-well), tap_w wide, one licon row, li over the whole ring and met1 over it; top=False leaves
    the top side without met1 (a gate's met1 leaves the ring over it)"""
    xo0, yo0, xo1, yo1 = xi0 - tw, yi0 - tw, xi1 + tw, yi1 + tw
    sides = [(xo0, yo0, xo1, yi0), (xo0, yi1, xo1, yo1), (xo0, yi0, xi0, yi1), (xi1, yi0, xo1, yi1)]
    imp = PSDM if pol == "n" else NSDM
    for s in sides:
        box(cell, TAP, *s)
    # implant over the whole tap, 0.125 past it outside (n/psdm.5b); inside, to half the 0.27
    # tap-to-diffusion gap, where it butts the device's own implant (finger_array), but on the top
    # (gate-tie) side 0.125 only: the bar's poly contacts stand 0.24 off the tap, and a p+ ring's
    # implant keeps 0.11 from them (licon.9)
    box(cell, imp, xo0 - 0.125, yo0 - 0.125, xo1 + 0.125, yi0 + 0.135)
    box(cell, imp, xo0 - 0.125, yi1 - 0.125, xo1 + 0.125, yo1 + 0.125)
    box(cell, imp, xo0 - 0.125, yi0 + 0.135, xi0 + 0.135, yi1 - 0.125)
    box(cell, imp, xi1 - 0.135, yi0 + 0.135, xo1 + 0.125, yi1 - 0.125)
    c = (tw - 0.17) / 2
    # licons: horizontal sides end to end, vertical sides between them
    fill_cuts(cell, LICON, xo0 + c, yo0 + c, xo1 - c, yi0 - c)
    fill_cuts(cell, LICON, xo0 + c, yi1 + c, xo1 - c, yo1 - c)
    fill_cuts(cell, LICON, xo0 + c, yi0 + 0.10, xi0 - c, yi1 - 0.10)
    fill_cuts(cell, LICON, xi1 + c, yi0 + 0.10, xo1 - c, yi1 - 0.10)
    d = 0.10
    for (a, b, cc, dd) in [(xo0 + d, yo0 + d, xo1 - d, yi0 - d), (xo0 + d, yi1 + d, xo1 - d, yo1 - d),
                           (xo0 + d, yo0 + d, xi0 - d, yo1 - d), (xi1 + d, yo0 + d, xo1 - d, yo1 - d)]:
        box(cell, LI, a, b, cc, dd)
    fill_cuts(cell, MCON, xo0 + 0.13, yo0 + 0.13, xo1 - 0.13, yi0 - 0.13)
    if top:
        fill_cuts(cell, MCON, xo0 + 0.13, yi1 + 0.13, xo1 - 0.13, yo1 - 0.13)
    fill_cuts(cell, MCON, xo0 + 0.13, yi0 + 0.15, xi0 - 0.13, yi1 - 0.15)
    fill_cuts(cell, MCON, xi1 + 0.13, yi0 + 0.15, xo1 - 0.13, yi1 - 0.15)
    e = 0.05
    if top:
        sides = [(xo0 + e, yo0 + e, xo1 - e, yi0 - e), (xo0 + e, yi1 + e, xo1 - e, yo1 - e),
                 (xo0 + e, yo0 + e, xi0 - e, yo1 - e), (xi1 + e, yo0 + e, xo1 - e, yo1 - e)]
    else:
        sides = [(xo0 + e, yo0 + e, xo1 - e, yi0 - e),
                 (xo0 + e, yo0 + e, xi0 - e, yi1 - e), (xi1 + e, yo0 + e, xo1 - e, yi1 - e)]
    for sd in sides:
        box(cell, MET1, *sd)
    if pol == "p":
        box(cell, NWELL, xo0 - 0.18, yo0 - 0.18, xo1 + 0.18, yo1 + 0.18)
    return (g(xo0), g(yo0), g(xo1), g(yo1))


def clamp_pair(cell, x0, y0, kind, nf, w, l, geo):
    """one device of esd_clamp in its guard ring, ring's outer lower-left corner at (x0, y0):
    drains up to the pad plate, sources and gates to the ring (the device's supply)"""
    tw, gs, gt = geo["tap_w"], geo["drain_to_tap"], geo["drain_to_tap_far"]
    dx0, dy0 = g(x0 + tw + gs), g(y0 + tw + gs)
    strips, (lb0, lb1), (_, _, dx1, dy1), ncont = mos(
        cell, kind, nf, w, l, dx0, dy0, geo["drain_w"], geo["source_w"], geo["source_w_outer"],
        up=("D",))
    xi0, yi0, xi1, yi1 = g(dx0 - gs), g(dy0 - gs), g(dx1 + gs), g(dy1 + gt)
    rb = ring(cell, kind, xi0, yi0, xi1, yi1, tw)
    # sources: li down across the 0.27 um gap to the ring (the strap side)
    for k, xa, xb in strips:
        if k == "S":
            cx, lw = (xa + xb) / 2, (LIW if xb - xa >= 0.5 else 0.17)
            box(cell, LI, cx - lw / 2, yi0 - 0.1, cx + lw / 2, dy0 + 0.1)
    # gates: the li over the poly bar's contacts, out to both sides of the ring
    box(cell, LI, xi0 - 0.1, lb0, xi1 + 0.1, lb1)
    # the figures GEOMETRY states, as drawn
    dr = [(xa, xb) for k, xa, xb in strips if k == "D"]
    drawn = {"fingers": nf, "w": g(dy1 - dy0), "l": l, "drain_w": g(dr[0][1] - dr[0][0]),
             "drain_strips": len(dr), "drain_contacts": ncont["D"],
             "drain_to_tap": g(dy0 - yi0), "drain_to_tap_far": g(yi1 - dy1),
             "drain_to_tap_side": g(min(dr[0][0] - xi0, xi1 - dr[-1][1])), "tap_w": g(rb[2] - xi1)}
    return rb, strips, (dx0, dy0, dx1, dy1), drawn


def fet_block(name, pol, nf, w, l, hvt=False, bus=2.0, tw=0.5, g_right=False, src_tie=True):
    """One transistor of the rail clamp as a finger array in its own body ring, a sub-cell.
    Vertical fingers, w each, strips 0.60 um as in the pad clamps; sources and body on the ring's
    net; gates joined in a contacted poly bar above the diffusion with a met1 bar over it, led out
    over the ring (whose top side has no met1) to the left, or to the right with g_right; drains'
    met1-met2 strips run up over the gate bar and the ring into a drain
    bus (met2 + met3) above the cell, sources' strips down into a source bus (met2 + met3) below.
    The buses are `bus` um tall (HBM current of the rail clamp: PAD_RULE). Origin: the ring's
    outer lower-left corner. Returns the cell and its terminals {net: box} (D, S on met3, G met1).
    src_tie=False leaves the sources off the ring (the upper transistor of a series stack)."""
    c = gdstk.Cell(name)
    dx0, dy0 = tw + 0.27, tw + 0.27
    strips, gates, (bx0, bx1), (dx1, dy1) = finger_array(c, pol, nf, w, l, dx0, dy0, 0.6, 0.6, 0.6,
                                                         widen_single=True)
    box(c, LI, bx0, dy1 + 0.34, bx1, dy1 + 0.51)
    fill_cuts(c, MCON, bx0 + 0.06, dy1 + 0.34, bx1 - 0.06, dy1 + 0.51)
    xi0, yi0, xi1, yi1 = g(dx0 - 0.27), g(dy0 - 0.27), g(dx1 + 0.27), g(dy1 + 0.75)
    xo0, yo0, xo1, yo1 = xi0 - tw, yi0 - tw, xi1 + tw, yi1 + tw
    # ring 0.27 um from the diffusion (difftap.3), 0.75 um on the gate side (the bar's contacts)
    # gate: met1 bar over the li bar, up across the ring's top side, then out to one side
    gm = box(c, MET1, bx0, dy1 + 0.30, bx1, dy1 + 0.55)
    if g_right:
        box(c, MET1, bx1 - 0.4, gm[1], bx1, yo1 + 0.5)
        gt = box(c, MET1, bx1 - 0.4, yo1 + 0.1, xo1 + 1.0, yo1 + 0.5)
    else:
        box(c, MET1, bx0, gm[1], bx0 + 0.4, yo1 + 0.5)
        gt = box(c, MET1, xo0 - 1.0, yo1 + 0.1, bx0 + 0.4, yo1 + 0.5)
    for k, xa, xb in strips:
        cx = (xa + xb) / 2
        fill_cuts(c, LICON, cx - 0.085, dy0 + 0.10, cx + 0.085, dy1 - 0.10)
        box(c, LI, cx - 0.125, dy0 + 0.02, cx + 0.125, dy1 - 0.02)
        fill_cuts(c, MCON, cx - 0.085, dy0 + 0.08, cx + 0.085, dy1 - 0.08)
        box(c, MET1, cx - 0.16, dy0 + 0.05, cx + 0.16, dy1 - 0.05)
        fill_cuts(c, VIA1, cx - 0.075, dy0 + 0.135, cx + 0.075, dy1 - 0.135)
        if k == "S":
            if src_tie:
                box(c, LI, cx - 0.125, yi0 - 0.1, cx + 0.125, dy0 + 0.1)
            box(c, MET2, cx - 0.16, yo0 - 0.3, cx + 0.16, dy1 - 0.05)
        else:
            box(c, MET2, cx - 0.16, dy0 + 0.05, cx + 0.16, yo1 + 1.2)
    # ring (body tie), met1 on three sides only: the gate's met1 leaves over the top side
    ring(c, pol, xi0, yi0, xi1, yi1, tw, top=False)
    if pol == "p" and hvt:
        box(c, HVTP, xo0 - 0.18, yo0 - 0.18, xo1 + 0.18, yo1 + 0.18)
    # buses: met2 + met3 with via2, below (sources) and above (drains)
    sb = (xo0, g(yo0 - 0.3 - bus), xo1, g(yo0 - 0.3))
    db = (xo0, g(yo1 + 1.2), xo1, g(yo1 + 1.2 + bus))
    for b in (sb, db):
        box(c, MET2, *b)
        box(c, MET3, *b)
        fill_cuts(c, VIA2, b[0] + 0.1, b[1] + 0.1, b[2] - 0.1, b[3] - 0.1)
    dr = [(xa, xb) for k, xa, xb in strips if k == "D"]
    drawn = {"fingers": nf, "w": w, "l": l, "drain_w": 0.6, "source_w": 0.6, "source_w_outer": 0.6,
             "drain_strips": len(dr), "drain_contacts": fill_count(w - 0.2, LICON),
             "drain_to_tap": 0.27, "drain_to_tap_far": 0.75,
             "drain_to_tap_side": g(min(dr[0][0] - xi0, xi1 - dr[-1][1])), "tap_w": tw}
    return c, {"S": sb, "D": db, "G": gt, "ring": (g(xo0), g(yo0), g(xo1), g(yo1)), "drawn": drawn}


def rail_devices(path="blocks/rail_clamp.spice"):
    """the rail clamp's transistors as its schematic lists them: name -> (d, g, s, b, model, w, l, m);
    the trigger R and C are the passives' (rail_rc)"""
    here = os.path.dirname(os.path.abspath(__file__))
    devs = {}
    for line in open(os.path.join(here, "..", path)):
        t = line.split()
        if not t or not t[0].upper().startswith("X") or "fet" not in line:
            continue
        kv = dict(x.split("=") for x in t[6:] if "=" in x)
        devs[t[0]] = (t[1], t[2], t[3], t[4], t[5], float(kv["w"]), float(kv["l"]), int(kv.get("m", 1)))
    return devs


def shift(b, dx, dy):
    return (g(b[0] + dx), g(b[1] + dy), g(b[2] + dx), g(b[3] + dy))


def clamp_rows(top, lib, name, pol, hvt, wtot, l, x0, x1, y0, bus):
    """A clamp transistor of total width wtot as an even number of rows of fet_block across
    x0..x1, from y0 up: row pairs mirrored onto a shared drain bus, neighbouring pairs sharing a
    source bus. Fingers of at most 28 um keep every diffusion within 15 um of its ring (latch-up
    rule LU.2), each on the 5 nm grid. Gate leads at the right. Returns the buses and leads."""
    nfmax = int((x1 - x0 - 2.5) // (l + 0.6))
    for rows in (2, 4, 6, 8, 10, 12):
        nf = next((n for n in range(nfmax, 0, -1) if wtot / rows / n <= 28.0
                   and abs(round(wtot / rows / n / MFG_GRID) * MFG_GRID * rows * n - wtot) < 1e-6), 0)
        if nf:
            break
    else:
        raise SystemExit(f"{name}: no row arrangement fits")
    wf = g(wtot / rows / nf)
    fc, ft = fet_block(name, pol, nf, wf, l, hvt=hvt, bus=bus, g_right=True)
    lib.add(fc)
    rh = ft["ring"][3]
    sb, db, gb = ft["S"], ft["D"], ft["G"]
    out = {"S": [], "D": [], "G": []}
    y = g(y0 + 0.3 + bus)
    for _ in range(rows // 2):
        top.add(gdstk.Reference(fc, (x0, y)))
        out["S"].append(shift(sb, x0, y))
        out["D"].append(shift(db, x0, y))
        out["G"].append(shift(gb, x0, y))
        ym = g(y + 2 * (rh + 1.2) + bus)
        top.add(gdstk.Reference(fc, (x0, ym), x_reflection=True))
        out["G"].append((g(x0 + gb[0]), g(ym - gb[3]), g(x0 + gb[2]), g(ym - gb[1])))
        out["S"].append((g(x0 + sb[0]), g(ym - sb[3]), g(x0 + sb[2]), g(ym - sb[1])))
        y = g(ym + 0.6 + bus)
    out["drawn"] = dict(ft["drawn"], fingers=rows * nf, drain_strips=rows * ft["drawn"]["drain_strips"],
                        rows=rows, device="pfet_01v8_hvt" if hvt else f"{pol}fet_01v8")
    out["rows"], out["nf"], out["wf"] = rows, nf, wf
    return out


def rail_section(top, lib, ytb, ris, xright, devs):
    """The rail clamp with a pfet clamp and a two-stage driver (trig -> h -> g, the second stage's
    pull-down a series pair through n2), in the band above padp's route from ytb up: the clamp's
    rows across the cell (vdd riser onto every source bus, vss riser onto every drain bus); above
    them rail_rc at the left and the driver at the right: its pfets' source buses on the clamp's
    top source bus (vdd), its nfets above them on a met5 branch of the vss riser. Nets
    between the blocks run in met1 (trig, h, g) with met2/met3 crossings."""
    need = {"Xmc": ("vss", "g", "vdd"), "Xi1p": ("h", "trig", "vdd"), "Xi1n": ("h", "trig", "vss"),
            "Xi2p": ("g", "h", "vdd"), "Xi2n": ("g", "h", "n2"), "Xi2m": ("n2", "h", "vss")}
    if set(devs) != set(need) or any(devs[k][:3] != v for k, v in need.items()):
        raise SystemExit("rail_clamp.spice changed its topology: redraw rail_section")
    bus = 6.0                                   # PAD_RULE: met2 + met3 carrying 1.33 A
    d, gg, s_, b, model, w, l, m = devs["Xmc"]
    cr = clamp_rows(top, lib, "rail_clamp_p", "p", "hvt" in model, w * m, l, 0.5,
                    g(xright - 2.4), ytb, bus)
    # the g wire: met1 up the cell's right edge, as wide as the room past the rows' gate leads:
    # 4.7 um, about 5 ohm from the driver to the last row, 0.1 ns on the clamp's ~20 pF gate
    xgw = (g(cr["G"][0][2] - 0.5), g(xright - 0.25))
    stop = cr["S"][-1]                          # the top source bus (vdd)
    for name, buses in (("vdd", cr["S"]), ("vss", cr["D"])):
        rr = ris[name]
        box(top, MET5, rr[0], rr[1], rr[2], buses[-1][3])
        for bb in buses:
            pad4 = (rr[0], bb[1], rr[2], bb[3])
            box(top, MET4, *pad4)
            stack(top, *pad4, 3, 5)
    for gl in cr["G"]:                          # every row's gate lead out to the g wire
        box(top, MET1, gl[0], gl[1], xgw[1], gl[3])
    # rail_rc at the left, its south-edge leads 4 um above the clamp's top source bus
    rcell = gdstk.Cell("rail_rc")
    rt = rail_rc(rcell, 0, 0)
    lib.add(rcell)
    rx, ry = 0.5, g(stop[3] + 4.0)
    top.add(gdstk.Reference(rcell, (rx, ry)))
    rterm = {k: [shift(bx, rx, ry) for _, bx in v] for k, v in rt.items() if k != "box"}
    tv, tg, tsv = rterm["vdd"][0], rterm["trig"][0], rterm["vss"][1]
    # the driver, right of rail_rc
    xd = g(rx + rt["box"][2] + 1.5)
    blk = {}

    def place(key, x, y, src_tie=True, sbus=1.0, g_right=True):
        dd, g_, ss, bb, model_, w_, l_, m_ = devs[key]
        pol = "p" if "pfet" in model_ else "n"
        c_, t_ = fet_block("rail_" + key[1:], pol, m_, w_, l_, hvt="hvt" in model_,
                           bus=sbus, g_right=g_right, src_tie=src_tie)
        lib.add(c_)
        top.add(gdstk.Reference(c_, (x, y)))
        blk[key] = {k: shift(t_[k], x, y) for k in ("S", "D", "G", "ring")}
        return blk[key]
    # lower row: pfets, source buses on the clamp's top source bus
    yp = g(stop[3] + 1.3)                       # source buses abut the clamp's top one
    p1 = place("Xi1p", xd, yp, g_right=False)         # first stage: gate leads to the left
    xs = g(xd + 3.6)                            # the stack's left edge (Xi1n left of it)
    nm_w = g(xs + devs["Xi2m"][7] * (devs["Xi2m"][6] + 0.6) + 2.14)   # stack's right edge
    ring2p = devs["Xi2p"][7] * (devs["Xi2p"][6] + 0.6) + 0.6 + 1.54
    p2 = place("Xi2p", g(nm_w - ring2p), yp)   # its gate lead ends where the pair's do (h)
    for L_ in (MET2, MET3):                     # the clamp's top source bus under every pfet's
        box(top, L_, stop[0], stop[1], max(p2["S"][2], stop[2]), stop[3])
    # upper rows: the series pair (n2 bus shared), Xi1n at its left; source buses 1.6 um for via4
    yn = g(max(p1["D"][3], p2["D"][3]) + 1.9 + 1.6 + 0.3)
    n1 = place("Xi1n", xd, yn, sbus=1.6, g_right=False)
    nm = place("Xi2m", xs, yn, sbus=1.6)
    nn = place("Xi2n", xs, g(nm["D"][3] + 0.3 + 1.0), src_tie=False)
    # vss: the riser up over rail_rc, a met5 branch east over the nfets' source buses
    rv = ris["vss"]
    yb0, yb1 = g(nm["S"][1]), g(nm["S"][3])
    box(top, MET5, rv[0], cr["D"][-1][3], rv[2], yb1)
    box(top, MET5, rv[0], yb0, nm["S"][2], yb1)
    for sb in (n1["S"], nm["S"]):
        pad4 = (g(sb[0] + 0.2), yb0, g(sb[2] - 0.2), yb1)
        box(top, MET4, *pad4)
        stack(top, *pad4, 3, 5)
    # h: met1 up the stack's right side through the second stage's gate leads; the first
    # stage's drain buses carried to it in met3
    xh = (g(nm["G"][2] - 0.5), nm["G"][2])
    box(top, MET1, xh[0], p2["G"][1], xh[1], nn["G"][3])
    for src in (p1["D"], n1["D"]):             # met3 only: it crosses the pair's met2 strips
        box(top, MET3, src[0], src[1], xh[1], src[3])
        box(top, MET2, xh[0], src[1], xh[1], src[3])
        stack(top, xh[0], src[1], xh[1], src[3], 1, 3)
    # g: the second stage's drain buses carried east in met3 onto the g wire
    box(top, MET1, xgw[0], cr["G"][0][1], xgw[1], nn["D"][3])
    for src in (p2["D"], nn["D"]):
        box(top, MET3, src[0], src[1], xgw[1], src[3])
        box(top, MET2, xgw[0], src[1], xgw[1], src[3])
        stack(top, xgw[0], src[1], xgw[1], src[3], 1, 3)
    # trig: rail_rc's trig lead down, met2 east under rail_rc, met1 up left of the driver along
    # both first-stage gate leads
    yt = g(stop[3] + 2.9)
    box(top, MET1, tg[0], yt, tg[2], tg[3])
    box(top, MET2, tg[0], yt, g(xd - 0.4), yt + 0.5)
    stack(top, tg[0], yt, tg[2], yt + 0.5, 1, 2)
    xt = (g(xd - 0.9), g(xd - 0.4))
    box(top, MET1, xt[0], yt, xt[1], n1["G"][3])
    stack(top, xt[0], yt, xt[1], yt + 0.5, 1, 2)
    # rail_rc's vdd: met1 down onto the clamp's top source bus
    box(top, MET1, tv[0], stop[1], tv[2], tv[3])
    stack(top, tv[0], stop[1] + 1.0, tv[2], stop[3], 1, 2)
    # rail_rc's vss corner: met4 down, east under rail_rc to the vss riser
    box(top, MET4, tsv[0] + 0.4, stop[3] + 0.5, tsv[2] - 0.4, tsv[3] - 0.4)
    stack(top, tsv[0] + 0.4, tsv[1], tsv[2] - 0.4, tsv[3] - 0.4, 3, 4)
    box(top, MET4, tsv[0] + 0.4, stop[3] + 0.5, rv[2], stop[3] + 2.0)
    stack(top, rv[0], stop[3] + 0.5, rv[2], stop[3] + 2.0, 4, 5)
    return {"rail_n": cr["drawn"], "bus_y": {"vdd": g((cr["S"][0][1] + cr["S"][0][3]) / 2),
                                             "vss": g((cr["D"][0][1] + cr["D"][0][3]) / 2)},
            "top": g(max(nn["D"][3], ry + rt["box"][3]))}


def esd_clamp_cell():
    """esd_clamp: ggNMOS (left) and gate-off PMOS (right), each in its guard ring, drains up to a
    met3 pad plate over them. Origin: the NMOS ring's lower-left corner. The ring sides at y < 0.7
    (the strap side, 0.27 um from the drains) get the supply landings below them."""
    c = gdstk.Cell("esd_clamp")
    gn, gp = GEOMETRY["esd_n"], GEOMETRY["esd_p"]
    # ggNMOS: 4 x 8.5 / 0.18, the kit's minimum L for the lowest on-resistance
    nbox, nstr, ndif, ndrawn = clamp_pair(c, 0, 0, "n", gn["fingers"], gn["w"], gn["l"], gn)
    # gate-off PMOS: 8 x 8.25 / 0.18 in its n-well; the well starts 0.34 um past the p+ ring
    # (p-tap to n-well 0.13, n+ tap inside the well by 0.18), diffusion centred on the NMOS's
    cy = (ndif[1] + ndif[3]) / 2
    px0 = g(nbox[2] + 0.34 + 0.18)
    py0 = g(cy - gp["w"] / 2 - gp["drain_to_tap"] - gp["tap_w"])
    pbox, pstr, pdif, pdrawn = clamp_pair(c, px0, py0, "p", gp["fingers"], gp["w"], gp["l"], gp)
    # high-Vt implant over the PMOS's whole n-well: pfet_01v8_hvt, for its channel leakage at 125 C
    box(c, HVTP, pbox[0] - 0.18, pbox[1] - 0.18, pbox[2] + 0.18, pbox[3] + 0.18)
    # pad plate, met3: 8.4 um wide (HBM rule, see PAD_RULE; 0.6 fF a pad less than 9.0 um), over
    # every drain strip, whose via2 columns land on it; it starts at the cell's left edge (the bond
    # pad's landing)
    pw = GEOMETRY["pad_wire"]["w"]
    plate = box(c, MET3, 0, cy - pw / 2, pdif[2], cy + pw / 2)
    # supply landings under the strap-side ring sides: met1 + met2 + met3 with via arrays, out
    # to 1.2 um below the ring (room for the vias the HBM current needs, no metal under the plate)
    land = {}
    for name, rb in (("vss", nbox), ("vdd", pbox)):
        x0, y0, x1 = rb[0], rb[1], rb[2]
        ytop = y0 + GEOMETRY["esd_n"]["tap_w"] - 0.05
        box(c, MET1, x0 + 0.05, y0 - 1.2, x1 - 0.05, ytop)
        box(c, MET2, x0 + 0.05, y0 - 1.2, x1 - 0.05, ytop)
        fill_cuts(c, VIA1, x0 + 0.14, y0 - 1.2 + 0.085, x1 - 0.14, ytop - 0.085)
        m3 = box(c, MET3, x0 + 0.05, y0 - 1.2, x1 - 0.05, plate[1] - 0.40)
        fill_cuts(c, VIA2, x0 + 0.14, y0 - 1.2 + 0.09, x1 - 0.14, m3[3] - 0.09)
        land[name] = m3
    last_drain = max(xb for k, xa, xb in pstr if k == "D")
    info = {"plate": plate, "land": land, "nbox": nbox, "pbox": pbox,
            "drawn": {"esd_n": ndrawn, "esd_p": pdrawn,
                      "pad_wire": {"layer": "met3", "w": g(plate[3] - plate[1]), "len": g(last_drain)}},
            "bbox": (0, g(min(nbox[1], pbox[1]) - 1.2 - 0.18), g(pbox[2] + 0.18),
                     g(max(nbox[3], pbox[3]) + 0.18))}
    return c, info


PAD_RULE = """HBM width rule for every metal in the ESD paths (pad plate, supply straps, risers, the
rail clamp's buses): the 2 kV HBM peak, 2 kV / 1.5 kohm = 1.33 A with a ~150 ns decay, at no more
than 0.2 A per um2 of metal cross-section, a fifth of the ~1 A/um2 (1e8 A/cm2) usually quoted for
aluminium lines fusing under ~100 ns pulses (a design figure: the kit states no ESD current rule).
Per um of width: met1/met2 (0.36 um thick) 0.072 A, met3/met4 (0.845 um) 0.17 A, met5 (1.26 um)
0.25 A. Hence the pad plate, met3, >= 7.9 um (drawn 8.4); each supply strap, met2 + met3, >= 5.5 um
(drawn 5.8 vss, 6.56 vdd); the met5 risers >= 5.3 um (drawn 7.0). The pad net beyond the clamps
carries only what the termination leg and ctle1's gate take (< 0.1 A): met3 0.8 um."""


# ===== passives: begin
# The resistors and MIM capacitors (rx_term; the rail clamp's trigger R and C), drawn by the
# project's passives work and copied here unchanged; every function draws flat polygons into the
# cell it is given and returns its terminals as {net: [(layer, (x0, y0, x1, y1))]}.
import math

# GDS layer/datatype of the kit (sky130A KLayout and Magic tech files)
L = {
    "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "psdm": (94, 20), "npc": (95, 20),
}
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
METALS = ["li1", "met1", "met2", "met3", "met4"]
GRID = 0.005


def rect(cell, layer, x0, y0, x1, y1):
    """box() by the layer's name; returns (name, box) as the terminals carry them"""
    return (layer, box(cell, L[layer], x0, y0, x1, y1))


def label(cell, layer, text, r):
    """Port label and pin shape on a metal, at the middle of rectangle r (ports are labelled on metal)."""
    x0, y0, x1, y1 = r
    rect(cell, layer, x0, y0, x1, y1)
    ly, dt = PIN[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))
    ly, dt = LABEL[layer]
    cell.add(gdstk.Label(text, (g((x0 + x1) / 2), g((y0 + y1) / 2)), layer=ly, texttype=dt))


def _array(n_avail, size, pitch):
    """How many cuts of size at pitch fit in n_avail, and the margin that centres them."""
    n = max(1, int(math.floor((n_avail - size) / pitch + 1e-9)) + 1)
    return n, (n_avail - (size + (n - 1) * pitch)) / 2


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    """A centred array of square cuts filling (x0, y0, x1, y1)."""
    nx, mx = _array(x1 - x0, size, pitch)
    ny, my = _array(y1 - y0, size, pitch)
    for i in range(nx):
        for j in range(ny):
            cx, cy = x0 + mx + i * pitch, y0 + my + j * pitch
            rect(cell, layer, cx, cy, cx + size, cy + size)


# Via of each step up: (cut layer, cut size, cut pitch, enclosure by the lower and the upper metal).
# mcon 0.17 on 0.36 (ct.1, ct.2), met1 around it 0.06 (m1.5); via1 0.15 on 0.32, met1 and met2
# 0.085 (via.5a, m2.5); via2 0.20 on 0.40, met2 and met3 0.085 (via2.5); via3 0.20 on 0.40, met3
# 0.09 (via3.5), met4 0.065 (m4.3). The larger enclosure is taken on all sides.
VIA = {
    ("li1", "met1"): ("mcon", 0.17, 0.36, 0.0, 0.06),
    ("met1", "met2"): ("via1", 0.15, 0.32, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.40, 0.085, 0.085),
    ("met3", "met4"): ("via3", 0.20, 0.40, 0.09, 0.065),
}


def via_stack(cell, r, lo, hi):
    """Metals lo..hi all covering rectangle r, joined by full via arrays; returns the top metal's rect."""
    x0, y0, x1, y1 = r
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for k in range(i0, i1 + 1):
        rect(cell, METALS[k], x0, y0, x1, y1)
    for k in range(i0, i1):
        cut, size, pitch, e_lo, e_hi = VIA[(METALS[k], METALS[k + 1])]
        e = max(e_lo, e_hi)
        cuts(cell, cut, x0 + e, y0 + e, x1 - e, y1 - e, size, pitch)
    return (hi, (g(x0), g(y0), g(x1), g(y1)))


# ------------------------------------------------------------------------------------------------
# sky130_fd_pr__res_high_po
# ------------------------------------------------------------------------------------------------
HEAD = 2.08      # poly from its end to the marker: licon slot 2.00 long + 0.08 poly end cover
SLOT_W, SLOT_L, SLOT_PITCH, SLOT_IN = 0.19, 2.00, 0.71, 0.08   # licon.1b, 1c, 2b; poly encloses by 0.08
LAND = 2.16      # li1/met1 landing over a head: the slot plus 0.08 (li.5) reaching 0.08 into the marker
RES_SPACE = 0.48  # poly to poly across a meander's turn and between resistors, as the kit's arrays
RPM_ENC, PSDM_ENC, NPC_ENC, RPM_MIN = 0.20, 0.11, 0.095, 1.27   # rpm.3, the kit's heads, rpm.1a


def _head(cell, x, y0, y1, w, top):
    """One head: poly end, licon slots, li1 and met1 over mcons. y0..y1 is the head's poly span."""
    rect(cell, "poly", x, y0, x + w, y1)
    # slot: 0.08 from the poly end, its inner end on the marker edge
    sy0 = y0 if top else y0 + SLOT_IN
    n, m = _array(w - 2 * SLOT_IN, SLOT_W, SLOT_PITCH)
    for i in range(n):
        sx = x + SLOT_IN + m + i * SLOT_PITCH
        rect(cell, "licon", sx, sy0, sx + SLOT_W, sy0 + SLOT_L)
    # landing: from the poly end to 0.08 um inside the marker
    ly0, ly1 = (y1 - LAND, y1) if top else (y0, y0 + LAND)
    rect(cell, "li1", x, ly0, x + w, ly1)
    # met1 0.05 in from the poly sides where the width allows, as in the kit's heads
    mx0, mx1 = (x + 0.05, x + w - 0.05)
    cuts(cell, "mcon", mx0 + 0.03, ly0 + 0.09, mx1 - 0.03, ly1 - 0.09, 0.17, 0.36)
    return rect(cell, "met1", mx0, ly0 + 0.03, mx1, ly1 - 0.03)


def res_high_po(cell, x, y, w, l, strips=1, space=RES_SPACE, implants=True):
    """Draw a res_high_po of width w and marker length l with its lower-left poly corner at (x, y).

    strips=1: one straight body, heads at the bottom ('a') and the top ('b').
    strips=n: a meander of n vertical strips at a pitch of w + space, joined by turns of width w at
    alternate ends; the marker covers the whole body, so that Magic extracts one device. Magic
    counts each turn as one pitch (w + space) of length, half a square for each corner, so each
    strip's marker is (l - (n - 1) * pitch) / n long; both heads lie at the bottom for an even n,
    at the bottom ('a') and the top ('b') for an odd n.
    implants=False leaves rpm, p+ select and npc to the caller (implant_box), for resistors side by
    side, whose separate implants would be closer than rpm.2 allows.
    Returns {'a': [...], 'b': [...], 'poly': (x0, y0, x1, y1)} (poly: the outline of its poly).
    """
    pitch = w + space
    if strips == 1:
        body = [(x, y + HEAD, x + w, y + HEAD + l)]
        ha = _head(cell, x, y, y + HEAD, w, top=False)
        hb = _head(cell, x, y + HEAD + l, y + 2 * HEAD + l, w, top=True)
        ytop = y + 2 * HEAD + l
        xr = x + w
    else:
        lstrip = (l - (strips - 1) * pitch) / strips
        body = []
        yb0 = y + HEAD                   # bottom of the strips' marker (first head below)
        yb1 = yb0 + lstrip               # top of the strips' straight part
        for i in range(strips):
            sx = x + i * pitch
            body.append((sx, yb0, sx + w, yb1))
            if i < strips - 1:
                if i % 2 == 0:           # turn at the top
                    body.append((sx, yb1, sx + pitch + w, yb1 + w))
                else:                    # turn at the bottom
                    body.append((sx, yb0 - w, sx + pitch + w, yb0))
        # the first strip's head below; the last strip's below (even n) or above (odd n)
        ha = _head(cell, x, y, yb0, w, top=False)
        xl = x + (strips - 1) * pitch
        if strips % 2 == 0:              # last strip ends at the bottom
            hb = _head(cell, xl, y, yb0, w, top=False)
        else:
            hb = _head(cell, xl, yb1, yb1 + HEAD, w, top=True)
        ytop = yb1 + HEAD if strips % 2 == 1 else yb1 + w
        xr = xl + w
    for b in body:
        rect(cell, "poly", *b)
        rect(cell, "polyres", *b)
    if implants:
        implant_box(cell, x, y, xr, ytop)
    return {"a": [ha], "b": [hb], "poly": (g(x), g(y), g(xr), g(ytop))}


def implant_box(cell, x0, y0, x1, y1):
    """rpm, p+ select and npc over a poly outline: rpm 0.20 um beyond it and at least 1.27 um wide
    (rpm.1a), p+ select 0.11, npc 0.095 (the kit's enclosures). Returns the rpm rectangle."""
    grow = max(RPM_ENC, (RPM_MIN - (x1 - x0)) / 2)
    r = rect(cell, "rpm", x0 - grow, y0 - RPM_ENC, x1 + grow, y1 + RPM_ENC)
    rect(cell, "psdm", x0 - PSDM_ENC, y0 - PSDM_ENC, x1 + PSDM_ENC, y1 + PSDM_ENC)
    rect(cell, "npc", x0 - NPC_ENC, y0 - NPC_ENC, x1 + NPC_ENC, y1 + NPC_ENC)
    return r


# ------------------------------------------------------------------------------------------------
# sky130_fd_pr__cap_mim_m3_1
# ------------------------------------------------------------------------------------------------
CAPM_M3 = 0.14    # met3 beyond capm (capm.3)
CAPM_M4 = 0.195   # met4 inside capm, as the kit's cells: keeps met4 off the bottom plate's edge
CAPM_V3 = 0.30    # capm beyond via3 (capm.4 asks 0.14; Magic's contact rule 0.08 around a 0.32 cut)


def mim_m3_1(cell, x, y, w, l, bottom_tab=None):
    """A w x l MIM (capm) with its lower-left corner at (x, y): met3 bottom plate 0.14 um around,
    via3 over the capm at 0.40 um pitch to a met4 top plate. bottom_tab: (side, length) extends the
    met3 plate out of the capm on side 'w', 'e', 's' or 'n' by length, as the bottom terminal.
    Returns {'top': [met4 rect], 'bot': [met3 rect(s)], 'box': met3 outline}."""
    rect(cell, "capm", x, y, x + w, y + l)
    bx0, by0, bx1, by1 = x - CAPM_M3, y - CAPM_M3, x + w + CAPM_M3, y + l + CAPM_M3
    bot = [rect(cell, "met3", bx0, by0, bx1, by1)]
    cuts(cell, "via3", x + CAPM_V3, y + CAPM_V3, x + w - CAPM_V3, y + l - CAPM_V3, 0.20, 0.40)
    top = rect(cell, "met4", x + CAPM_M4, y + CAPM_M4, x + w - CAPM_M4, y + l - CAPM_M4)
    if bottom_tab:
        side, ext = bottom_tab
        tab = {"w": (bx0 - ext, by0, bx0, by1), "e": (bx1, by0, bx1 + ext, by1),
               "s": (bx0, by0 - ext, bx1, by0), "n": (bx0, by1, bx1, by1 + ext)}[side]
        bot.append(rect(cell, "met3", *tab))
    return {"top": [top], "bot": bot, "box": (bx0, by0, bx1, by1)}


# ------------------------------------------------------------------------------------------------
# substrate tie
# ------------------------------------------------------------------------------------------------
def ptap(cell, x, y, nx=4, ny=1):
    """p+ tap of nx x ny licons (0.17 on 0.34 pitch) with lower-left at (x, y): tap encloses licon by
    0.12 (licon.7), p+ select the tap by 0.125 (psd.5a/b), li1 the licons by 0.08 (li.5), met1
    the mcons by 0.06 (m1.5). Returns the met1 rectangle."""
    tw, th = 0.24 + 0.17 + (nx - 1) * 0.34, 0.24 + 0.17 + (ny - 1) * 0.34
    rect(cell, "tap", x, y, x + tw, y + th)
    rect(cell, "psdm", x - 0.125, y - 0.125, x + tw + 0.125, y + th + 0.125)
    for i in range(nx):
        for j in range(ny):
            cx, cy = x + 0.12 + i * 0.34, y + 0.12 + j * 0.34
            rect(cell, "licon", cx, cy, cx + 0.17, cy + 0.17)
    rect(cell, "li1", x + 0.04, y + 0.04, x + tw - 0.04, y + th - 0.04)
    # mcons on their own 0.36 um pitch (ct.2 asks 0.19 um between them, licons 0.17)
    cuts(cell, "mcon", x + 0.12, y + 0.12, x + tw - 0.12, y + th - 0.12, 0.17, 0.36)
    return rect(cell, "met1", x + 0.06, y + 0.06, x + tw - 0.06, y + th - 0.06)


# ------------------------------------------------------------------------------------------------
# sub-cells
# ------------------------------------------------------------------------------------------------
def _shift(t, dx, dy):
    """Terminal dict moved by (dx, dy)."""
    out = {}
    for net, shapes in t.items():
        if net == "box":
            x0, y0, x1, y1 = shapes
            out[net] = (g(x0 + dx), g(y0 + dy), g(x1 + dx), g(y1 + dy))
        else:
            out[net] = [(ly, (g(a + dx), g(b + dy), g(c + dx), g(d + dy))) for ly, (a, b, c, d) in shapes]
    return out


def _vss_corner(cell, x, y):
    """vss corner of a sub-cell at (x, y): a met1-met3 stack 4.0 x 2.6 um on the MIM's bottom-plate tab
    with the substrate tie under it (the resistors' body terminal). Its via2 stay 0.6 um off the
    capm (capm.8 asks 0.1). Returns the stack's met1 and met3 rectangles."""
    ptap(cell, x + 0.5, y + 0.4, nx=8, ny=2)
    m3 = via_stack(cell, (x, y, x + 4.0, y + 2.6), "met1", "met3")
    return [("met1", m3[1]), m3]


def rail_rc(cell, x=0.0, y=0.0, r_w=0.35, r_l=560.0, c_w=40.0, strips=None):
    """The rail clamp's trigger: res_high_po w 0.35 l 560 (vdd-trig) meandered under its 40 x 40 um
    MIM (trig-vss), with the cell's lower-left at (x, y).

    Meander: 16 strips of 34.2 um at a 0.83 um pitch (0.48 um poly space, the kit's), 15 turns,
    12.8 x 36.7 um: it lies wholly under the MIM, whose vss bottom plate (met3) shields it from
    the wiring above. Both heads are at the south, their met1 led out past the MIM's edge.
    The MIM's top plate (met4) is trig, as the schematic lists it (top plate first); it comes down
    to met1 in a stack 1.26 um south of the bottom plate (capm.2b asks 1.2 um from other met3).
    strips=None takes the fewest even number of strips whose meander ends 2 um inside the capm's
    north edge (16 for l 560 under 40 um), so that a changed R or C still fits.
    Returns {'vdd', 'trig', 'vss': [(layer, rect)], 'box': cell outline}; every terminal is on
    the south edge (y = 0.3 to 2.6 above the cell's origin).
    """
    pitch = r_w + RES_SPACE
    if strips is None:
        strips = 2
        while HEAD + (r_l - (strips - 1) * pitch) / strips + r_w > c_w - 3.0:
            strips += 2
    if 6.0 + strips * pitch > c_w:
        raise ValueError("rail_rc: the trigger resistor does not fit under its MIM")
    c = gdstk.Cell("tmp")
    t = {}
    cx0, cy0 = 0.5, 3.5                           # capm corner; plate 0.14 beyond it
    cap = mim_m3_1(c, cx0, cy0, c_w, c_w, bottom_tab=None)
    # bottom-plate tab down to the vss corner (met3 across to y = 0.3)
    rect(c, "met3", cx0 - CAPM_M3, 0.3, cx0 - CAPM_M3 + 4.0, cy0)
    t["vss"] = _vss_corner(c, cx0 - CAPM_M3, 0.3)
    # trigger resistor: heads at y 4.5..6.58 under the capm, 6 um in from its west edge
    r = res_high_po(c, 6.0, 4.5, r_w, r_l, strips=strips)
    (_, (ax0, ay0, ax1, ay1)), = r["a"]
    (_, (bx0, by0, bx1, by1)), = r["b"]
    # vdd: the first head's met1 led south to a 1.0 x 1.2 um landing
    rect(c, "met1", ax0, 1.3, ax1, ay1)
    t["vdd"] = [rect(c, "met1", ax0 - 0.375, 0.3, ax1 + 0.375, 1.5)]
    # trig: the last head's met1 south into a met1-met4 stack, whose met4 rises into the top plate
    rect(c, "met1", bx0, 1.0, bx1, by1)
    sx = bx1 - 1.0
    stk = via_stack(c, (sx, 0.3, sx + 2.0, 2.1), "met1", "met4")
    rect(c, "met4", sx, 0.3, sx + 2.0, cy0 + 1.0)
    t["trig"] = [("met1", stk[1]), stk, cap["top"][0]]
    t["box"] = (0.0, 0.0, g(cx0 + c_w + CAPM_M3), g(cy0 + c_w + CAPM_M3))
    for p in c.polygons:
        p.translate(x, y)
        cell.add(p)
    return _shift(t, x, y)


def rx_term(cell, x=0.0, y=0.0):
    """The receiver's termination, with the cell's lower-left at (x, y):
    legs 2 x 4 x res_high_po w 5.73 l 2.19 (inp-vcm, inn-vcm), divider res_high_po w 1 l 49
    (vdd-vcm) and w 1 l 98 (vcm-vss), and the 50 x 50 um MIM (top plate vcm, bottom plate vss).

    The eight leg resistors stand in one row along the north edge (0.48 um apart, one implant over
    them all), pad side up: inp's and inn's met1 bars cover only the four top heads of each leg and
    nothing lies over or under them, which keeps the pads' added capacitance to the legs' own poly.
    The bottom heads form one vcm bar, stacked up to the MIM's top plate (met4) 1.26 um north of
    its bottom plate. The divider lies under the MIM, shielded by its vss bottom plate: l 49 straight
    (53.2 um with heads), l 98 as a meander of 3 strips of 31.7 um (2 turns); their vcm heads join
    the vcm bar, vdd leaves at the south edge, vss runs under the MIM to the vss corner.
    Returns {'inp', 'inn', 'vdd', 'vss', 'vcm': [(layer, rect)], 'box': cell outline}.
    """
    c = gdstk.Cell("tmp")
    t = {}
    cx0, cy0, cw = 0.5, 3.5, 50.0                 # capm 50 x 50
    cap = mim_m3_1(c, cx0, cy0, cw, cw)
    rect(c, "met3", cx0 - CAPM_M3, 0.3, cx0 - CAPM_M3 + 4.0, cy0)
    t["vss"] = _vss_corner(c, cx0 - CAPM_M3, 0.3)
    # divider: tops of both at y = 53.6 (0.84 um of rpm space below the legs' implant)
    ytop = 53.6
    rdt = res_high_po(c, 12.0, ytop - (2 * HEAD + 49.0), 1.0, 49.0)
    hd = 2 * HEAD + (98.0 - 2 * (1.0 + RES_SPACE)) / 3          # height of the 3-strip meander
    rdb = res_high_po(c, 6.0, ytop - hd, 1.0, 98.0, strips=3)
    (_, (ax0, ay0, ax1, ay1)), = rdt["a"]
    t["vdd"] = [rect(c, "met1", ax0, 0.3, ax1, ay1)]
    (_, (vx0, vy0, vx1, vy1)), = rdb["a"]                         # vss head, mid-MIM
    rect(c, "met1", vx0, 0.3, vx1, vy1)
    rect(c, "met1", cx0 - CAPM_M3, 0.3, vx1, 1.3)
    # legs: 8 resistors from x = 0.5, their bottom heads at y = 54.9
    ly0 = 54.9
    pitch = 5.73 + RES_SPACE
    heads_top, heads_bot = [], []
    for i in range(8):
        r = res_high_po(c, cx0 + i * pitch, ly0, 5.73, 2.19, implants=False)
        heads_bot.append(r["a"][0][1])
        heads_top.append(r["b"][0][1])
    implant_box(c, cx0, ly0, cx0 + 8 * 5.73 + 7 * RES_SPACE, ly0 + 2 * HEAD + 2.19)
    # pad bars: met1 over each leg's four top heads
    t["inp"] = [rect(c, "met1", heads_top[0][0], heads_top[0][1], heads_top[3][2], heads_top[0][3])]
    t["inn"] = [rect(c, "met1", heads_top[4][0], heads_top[4][1], heads_top[7][2], heads_top[4][3])]
    # vcm bar over the eight bottom heads, the divider's heads joined to it
    vb = rect(c, "met1", heads_bot[0][0], heads_bot[0][1], heads_bot[7][2], heads_bot[0][3])
    (_, (b1x0, b1y0, b1x1, b1y1)), = rdb["b"]
    (_, (b2x0, b2y0, b2x1, b2y1)), = rdt["b"]
    rect(c, "met1", b1x0, b1y0, b2x1, b2y1)
    rect(c, "met1", b2x0, b2y0, b2x1, vb[1][3])
    # vcm to the top plate: met1-met4 stack on the bar, its met4 down into the plate's met4
    stk = via_stack(c, (20.0, vb[1][1], 31.0, vb[1][3]), "met1", "met4")
    rect(c, "met4", 20.0, cy0 + cw - 1.0, 31.0, vb[1][3])
    t["vcm"] = [vb, stk]
    t["box"] = (0.0, 0.0, g(cx0 + cw + CAPM_M3), g(ly0 + 2 * HEAD + 2.19 + RPM_ENC))
    for p in c.polygons:
        p.translate(x, y)
        cell.add(p)
    return _shift(t, x, y)


# ===== passives: end


# --------------------------------------------------------------------------------------------
# The front end
# --------------------------------------------------------------------------------------------
PAD_PITCH = 62.0     # bond pads (not drawn, 100 fF each in the benches) left of the cell's left
                     # edge, centred on the landings at y = +-31.0
ROUTE_W = 0.5        # pad net past the clamps, met3: the termination leg takes (V_pad - vcm) /
                     # 50 ohm, < 60 mA at a 4 V HBM peak, ctle1's gate nothing: 0.5 um carries
                     # 0.085 A by PAD_RULE; narrower saved < 0.3 fF a pad (scratch extractions)
RISER_W = 7.0        # vdd and vss risers on met5 to the rail clamp (PAD_RULE: 1.26 um thick)
ROUTE_DY = 2.0       # the onward route runs 2.0 um inside the pad's centre line (towards the
                     # middle): 0.4 fF less than 4.0 um (closer to rx_term's MIM) or 0.0 um


def rot_box(b, ox, oy):
    """a sub-cell rectangle after rotation by -90 degrees ((x, y) -> (y, -x)) and a move to (ox, oy)"""
    x0, y0, x1, y1 = b
    return (g(ox + y0), g(oy - x1), g(ox + y1), g(oy - x0))


def frontend_cell(lib):
    top = gdstk.Cell("frontend")
    ec, ei = esd_clamp_cell()
    lib.add(ec)
    cy = (ei["plate"][1] + ei["plate"][3]) / 2          # plate centre in the clamp cell
    yp, yn = PAD_PITCH / 2, -PAD_PITCH / 2
    # padp's clamp upright (supply side down, towards the middle); padn's mirrored
    top.add(gdstk.Reference(ec, (0, yp - cy)))
    top.add(gdstk.Reference(ec, (0, yn + cy), x_reflection=True))
    # rx_term, turned by -90 degrees: its legs' heads face east, inp above inn; its vdd and vss
    # terminals face west, towards the supply column between the clamps
    rc = gdstk.Cell("rx_term")
    rt = rx_term(rc, 0, 0)
    lib.add(rc)
    bx = rt["box"]
    xr = g(ei["bbox"][2] + 1.0)
    oy = g((bx[2] - bx[0]) / 2)
    top.add(gdstk.Reference(rc, (xr, oy), rotation=-math.pi / 2))
    term = {k: [rot_box(r, xr, oy) for _, r in v] for k, v in rt.items() if k != "box"}
    tbox = rot_box(bx, xr, oy)
    xend = g(tbox[2] + 0.5)                                # the cell's right edge: ctle1's pins
    nets = {}
    for name, ypad, leg, sgn in (("padp", yp, "inp", 1), ("padn", yn, "inn", -1)):
        yr = ypad - sgn * ROUTE_DY                         # route centre line
        # landing: the plate's part at the left edge, where the bond pad's via stack lands
        hw = GEOMETRY["pad_wire"]["w"] / 2
        land = (0, g(ypad - hw), 1.0, g(ypad + hw))
        port(top, MET3, name, 0.5, ypad, pin=land)
        # onward route, met3, from the plate to the right edge (ctle1's input pin)
        r = box(top, MET3, ei["plate"][2] - 1.0, yr - ROUTE_W / 2, xend, yr + ROUTE_W / 2)
        # down (or up) onto the leg's met1 bar at its end nearest the route: met1-met3 stack
        lb = term[leg][0]
        if sgn > 0:
            sb = (lb[0], g(lb[3] - 1.2), lb[2], lb[3])
            box(top, MET3, sb[0], sb[1], sb[2], r[3])
        else:
            sb = (lb[0], lb[1], lb[2], g(lb[1] + 1.2))
            box(top, MET3, sb[0], r[1], sb[2], sb[3])
        box(top, MET2, *sb)
        stack(top, *sb, 1, 3)
        nets[name] = {"route": r, "ctle1_pin": (xend, yr), "landing_y": ypad}
    # supply column between the two clamps: vss (met2 + met3) under the NMOS rings' landings,
    # vdd (met2 + met3) under the PMOS rings' landings, each from one clamp's landing to the other's
    lv, ld = ei["land"]["vss"], ei["land"]["vdd"]
    ytop = g(yp - cy + lv[3])                 # top of padp's landings (they face down)
    ybot = g(yn + cy - lv[3])
    # widths by PAD_RULE: each strap carries the whole HBM current (met2 + met3: 0.24 A per um):
    # vss 5.8 um and vdd 6.56 um wide between the landings, necked to the rings' widths at them
    sup = {}
    yw1 = g(yp - cy + ld[1] - 0.45)           # the wide parts end 0.45 um short of the landings
    yw0 = g(yn + cy - ld[1] + 0.45)
    for L_ in (MET2, MET3):                   # joined by the clamps' own via2 under the landings
        box(top, L_, lv[0], ybot, lv[2], ytop)
        sup["vss"] = box(top, L_, lv[0], yw0, g(ld[0] + 0.62), yw1)
        sup["vdd"] = box(top, L_, g(ld[0] + 1.12), ybot, ld[2], ytop)
        box(top, L_, ld[0], g(yw1 + 0.45), ld[2], ytop)
        box(top, L_, ld[0], ybot, ld[2], g(yw0 - 0.45))
    # rx_term's vdd (met1, west side): met1 west to a met1-met3 stack on the vdd strap
    tv = term["vdd"][0]
    box(top, MET1, sup["vdd"][2] - 2.0, tv[1], tv[2], tv[3])
    sb = (g(sup["vdd"][2] - 2.0), tv[1], sup["vdd"][2], tv[3])
    box(top, MET2, *sb)
    stack(top, *sb, 1, 3)
    # rx_term's vss corner (met1-met3 stack): met1 west, under the vdd strap, up onto the vss strap
    ts = term["vss"][1]
    yb1 = min(ts[3], g(yp - cy + lv[1] - 0.3))   # clear of padp's landings above
    box(top, MET1, sup["vss"][0], ts[1], ts[2], yb1)
    stack(top, sup["vss"][0], ts[1], sup["vss"][2], yb1, 1, 2)
    # risers to the rail clamp above padp's route: met5 straps (1.26 um thick, RISER_W by
    # PAD_RULE) from the column over rx_term's west edge (met5 is free there) and across the
    # route, where met5 over met3 adds the least to the pad; met4 pads and via3/via4 on the column
    ytb = g(yp + 6.5)                          # bottom of the band above padp (rail clamp)
    xs0 = g(tbox[0] + 0.5)
    xv0 = g(xs0 + RISER_W + 1.6)
    ris = {}
    # vss takes the east riser and the lower jog, vdd the west riser and the upper jog: no crossing
    for name, yr0, xl, xc in (("vss", 3.0, sup["vss"], xv0), ("vdd", 3.0 + RISER_W + 1.6, sup["vdd"], xs0)):
        yr1 = g(yr0 + RISER_W)
        pad4 = (g(xl[0] + 0.3), yr0, g(xl[2] - 0.3), yr1)
        box(top, MET4, *pad4)
        stack(top, *pad4, 3, 5)
        box(top, MET5, pad4[0], yr0, xc + RISER_W, yr1)
        ris[name] = box(top, MET5, xc, yr0, xc + RISER_W, ytb)
    rail = rail_section(top, lib, ytb, ris, xend, rail_devices())
    # the supply paths of the ESD current, centre-line lengths (GEOMETRY["supply"])
    supply = {}
    for name, xl, yr0, xc in (("vss", sup["vss"], 3.0, xv0), ("vdd", sup["vdd"], 3.0 + RISER_W + 1.6, xs0)):
        lb = ei["land"][name]
        yl = g(yp - cy + (lb[1] + lb[3]) / 2)            # padp's landing; padn's at -yl
        yc = yr0 + RISER_W / 2
        supply[name] = {
            "column": {"layer": "met2+met3", "w": g(xl[2] - xl[0]),
                       "len_padp": g(yl - yc), "len_padn": g(yc + yl)},
            "riser": {"layer": "met5", "w": RISER_W,
                      "len": g(abs(xc + RISER_W / 2 - (xl[0] + xl[2]) / 2) + rail["bus_y"][name] - yc)}}
    port(top, MET3, "vss", (sup["vss"][0] + sup["vss"][2]) / 2, -12.0, pin=sup["vss"])
    port(top, MET3, "vdd", (sup["vdd"][0] + sup["vdd"][2]) / 2, -4.0, pin=sup["vdd"])
    return top, {"esd": ei, "term": term, "tbox": tbox, "nets": nets, "xend": xend, "sup": sup,
                 "risers": ris, "ytb": ytb, "rail": rail, "supply": supply}


def png(top, path):
    """a small picture of the drawn cell (diffusion, poly, li, met1-met4, capm), for the datasheet"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    show = [(NWELL, "#d8d0b0", "n-well"), (DIFF, "#2e8b57", "diffusion"), (TAP, "#7fbf7f", "tap"),
            ((66, 13), "#c07040", "poly resistor"), (POLY, "#d04040", "poly"), (LI, "#9b6fc0", "li1"),
            (MET1, "#5080e0", "met1"), (MET2, "#e0a030", "met2"), (MET3, "#40b0b0", "met3"),
            ((89, 44), "#a0a0a0", "capm"), (MET4, "#e060a0", "met4"), (MET5, "#8060ff", "met5")]
    flat = top.copy("flat").flatten()
    fig, ax = plt.subplots(figsize=(5.2, 7.6), dpi=110)
    for (ly, dt), col, name in show:
        polys = [p.points for p in flat.polygons if (p.layer, p.datatype) == (ly, dt)]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=col, edgecolors="none", alpha=0.35,
                                             label=name))
    for lb in flat.labels:
        if lb.layer in (70, 71):
            ax.text(lb.origin[0], lb.origin[1], lb.text, fontsize=8, ha="center", va="center",
                    weight="bold")
    (x0, y0), (x1, y1) = flat.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"comet-rx front end, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    ax.legend(loc="upper center", bbox_to_anchor=(0.5, -0.07), ncol=4, fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def check_geometry(drawn):
    """GEOMETRY must state what is drawn: every key that the drawing measures"""
    for dev, d in drawn.items():
        for k, v in d.items():
            if GEOMETRY[dev][k] != v:
                raise SystemExit(f"GEOMETRY[{dev!r}][{k!r}] = {GEOMETRY[dev][k]}, drawn {v}")


def build(path):
    lib = gdstk.Library("comet_rx_frontend", unit=1e-6, precision=1e-9)
    top, info = frontend_cell(lib)
    check_geometry(dict(info["esd"]["drawn"], rail_n=info["rail"]["rail_n"], supply=info["supply"]))
    lib.add(top)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    lib.write_gds(path)
    return lib, top, info


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/frontend.gds")
    ap.add_argument("--png", help="also write a small picture of the layout")
    a = ap.parse_args()
    lib, top, info = build(a.out)
    for n, d in info["nets"].items():
        print(f"{n}: landing at x = 0, y = {d['landing_y']:+.2f}; ctle1's pin at the right edge, "
              f"x = {d['ctle1_pin'][0]:.2f}, y = {d['ctle1_pin'][1]:+.2f}")
    if a.png:
        png(top, a.png)


if __name__ == "__main__":
    main()
