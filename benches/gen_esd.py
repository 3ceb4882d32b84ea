"""Write benches/esd.sp: the front end's HBM peak and its clamps' leakage (design review R10, F6).

Usage: python3 benches/gen_esd.py [--out PATH]

The kit's junction diodes turn linear above 0.1 A (ijthsfwd) at about 0.26 ohm whatever their area, so
an HBM figure taken from the kit alone hardly moves with the clamp sizes (design review R10). The deck
therefore puts in series with each conducting junction the resistance of its drawn path, computed here
from layout/frontend.py's GEOMETRY: the drain contacts, the drain diffusion, the well (or substrate)
across the drawn gap to the guard-ring tap, the ring's tap diffusion and contacts; and the pad wire.
The formulas and the sheet values are written beside each resistor in the deck. The arithmetic lives
here so that the deck stays plain ngspice; edit this file, not the deck.

deck_text(cases, half) is also what tests/test_esd.py calls: a short deck of the 2 kV cases, and the same
with each esd_clamp's junction halved (half its fingers, twice the series resistance that the drawn
geometry gives), for design review R10's test.
"""
import argparse
import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).with_name("esd.sp")
LAYOUT = ROOT / "layout" / "frontend.py"
ESD_CLAMP = ROOT / "blocks" / "esd_clamp.spice"

# Sheet and contact resistances: the kit's Magic technology file, extract section, nominal style
# (resist and contact lines; milliohms there, ohms here). Low-injection values: under an HBM strike the
# well is flooded with carriers and conducts better, and the kit has no model of that, nor of the
# parasitic bipolars; the figures built on them are reported, and no rating is claimed.
RSH = {"ndiff": 120.0, "pdiff": 197.0, "nwell": 950.0, "pwell": 4400.0, "met3": 0.047}
RCON = {"ndiff": 185.0, "pdiff": 585.0}      # one licon onto n+ or p+ diffusion (tap alike)
LICON, LICON_PITCH = 0.17, 0.34              # licon size and pitch (kit rules licon.1, licon.2)

# HBM network (component level, 100 pF through 1.5 kohm): the standard's current into a short rises in
# 2 to 10 ns and decays in 130 to 170 ns. Here a series 5 uH gives L/R = 3.3 ns, a 10-90 % rise of about
# 7 ns; the decay is R*C = 150 ns. A 100 pF capacitor charged to V equals a step of V behind the same
# capacitor uncharged, which keeps the deck's operating point free of initial conditions.
HBM_C, HBM_R, HBM_L = "100p", "1.5k", "5u"
BOND_PAD = "100f"                            # bench-side bond pad, as in the pad bench
CASES = [(kv, pol, vdd) for kv in (1, 2) for pol in ("pos", "neg") for vdd in ("float", "held")]


def geometry():
    """layout/frontend.py's GEOMETRY (the drawn sizes), read without running the layout."""
    spec = importlib.util.spec_from_file_location("frontend_layout", LAYOUT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.GEOMETRY


def device_width(geo):
    """x extent of a device's diffusion: S D S D ... S strips and the gates between them"""
    nf, nd = geo["fingers"], geo["drain_strips"]
    inner_sources = nf + 1 - nd - 2
    return nf * geo["l"] + nd * geo["drain_w"] + inner_sources * geo["source_w"] + 2 * geo["source_w_outer"]


def junction_r(geo, pol):
    """Series resistance of a clamp's drain junction path, pad side to the ring's metal, in ohms, as
    (total, parts, formulas). pol "p": p+ drain in the n-well, ring of n+ tap on vdd; "n": n+ drain in
    the substrate, ring of p+ tap on vss."""
    drain, tap, well = ("pdiff", "ndiff", "nwell") if pol == "p" else ("ndiff", "pdiff", "pwell")
    w, nd, nc = geo["w"], geo["drain_strips"], geo["drain_contacts"]
    x = device_width(geo)
    near, far, side, tw = geo["drain_to_tap"], geo["drain_to_tap_far"], geo["drain_to_tap_side"], geo["tap_w"]
    parts, how = {}, {}
    parts["contacts"] = RCON[drain] / (nd * nc)
    how["contacts"] = f"Rc/(strips x licons) = {RCON[drain]:g}/({nd} x {nc})"
    # each strip fed along its centre line, current spread evenly over both halves: Rsh*(a/3)/(2*w)
    a = (geo["drain_w"] - LICON) / 2
    parts["diffusion"] = RSH[drain] * (a / 3) / (2 * w) / nd
    how["diffusion"] = f"Rsh*(a/3)/(2 w)/strips, a = (drain_w - licon)/2 = {a:.3f} um, Rsh {RSH[drain]:g}"
    # the well under the device taken as one node; across the drawn gap to each side of the ring
    g = x / (RSH[well] * near) + x / (RSH[well] * far) + 2 * w / (RSH[well] * side)
    parts["well"] = 1 / g
    how["well"] = (f"1/(X/(Rsh g_near) + X/(Rsh g_far) + 2 w/(Rsh g_side)), X = {x:.2f} um, w = {w:g} um, "
                   f"gaps {near:g}/{far:g}/{side:g} um, Rsh {RSH[well]:g}")
    # ring: one licon row along its centre line; tap diffusion from its inner edge to that row
    ring = 2 * ((x + 2 * side + tw) + (w + near + far + tw))
    nring = int(ring // LICON_PITCH)
    parts["ring"] = RCON[tap] / nring + RSH[tap] * (tw / 2 - LICON / 2) / ring
    how["ring"] = (f"Rc/n + Rsh*(tap_w/2 - licon/2)/P, P = {ring:.1f} um, n = P/{LICON_PITCH:g} = {nring}, "
                   f"Rc {RCON[tap]:g}, Rsh {RSH[tap]:g}")
    return sum(parts.values()), parts, how


def rail_r(geo, pol):
    """The rail clamp's drain and source contacts in series with its channel, in ohms"""
    diff = "pdiff" if pol == "p" else "ndiff"
    nd = geo["drain_strips"]
    ns = geo["fingers"] + 1 - nd
    n = geo["drain_contacts"]
    r = RCON[diff] / (nd * n) + RCON[diff] / (ns * n)
    return r, f"Rc/(drain strips x licons) + Rc/(source strips x licons) = {RCON[diff]:g}/({nd} x {n}) + {RCON[diff]:g}/({ns} x {n})"


def wire_r(geo):
    pw = geo["pad_wire"]
    return RSH[pw["layer"]] * pw["len"] / pw["w"], f"Rsh*len/w = {RSH[pw['layer']]:g}*{pw['len']:g}/{pw['w']:g} ({pw['layer']})"


def half_clamp_text():
    """esd_clamp with half its fingers: its subcircuit read from blocks/esd_clamp.spice, m and mult halved"""
    text = ESD_CLAMP.read_text()
    body = re.search(r"(?ms)^\.subckt esd_clamp\b.*?^\.ends\b[^\n]*", text)[0]
    body = re.sub(r"(?m)^\*.*\n", "", body)
    body = re.sub(r"\b(m|mult)=(\d+)", lambda m: f"{m[1]}={int(m[2]) // 2}", body)
    return body.replace(".subckt esd_clamp", ".subckt esd_clamp_half").replace(".ends esd_clamp", ".ends esd_clamp_half")


def name(case):
    kv, pol, vdd = case
    return f"{kv}kv_{pol}_{vdd}"


def deck_text(cases=CASES, half=False, geo=None):
    geo = geo or geometry()
    rkey = "rail_p" if "rail_p" in geo else "rail_n"
    rp, pp, hp = junction_r(geo["esd_p"], "p")
    rn, pn, hn = junction_r(geo["esd_n"], "n")
    if half:  # design review R10's test: half the junction area, twice its series resistance
        rp, rn = 2 * rp, 2 * rn
    rr, hr = rail_r(geo[rkey], rkey[-1])
    rw, hw = wire_r(geo)
    clamp = "esd_clamp_half" if half else "esd_clamp"
    out = []
    add = out.append
    add("* comet-rx esd bench: HBM peak at the pad and the clamps' leakage (design review R10, F6)")
    add("* GENERATED by benches/gen_esd.py from layout/frontend.py's GEOMETRY"
        + (" (esd_clamp junction halved: design review R10's test)" if half else "")
        + ": edit the generator, not this file.")
    add("* Standalone: a model header first (.lib of the kit's corner, .param vdd, .temp), as tests/test_esd.py")
    add("* writes it; in sign-off the tool's header stands in and these model lines are dropped.")
    add(".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt")
    for block in ("esd_clamp", "rail_clamp", "rx_term", "ctle1"):
        add(f".include ../blocks/{block}.spice")
    add("*")
    add("* HBM: 100 pF through 1.5 kohm, pad (padp) against vss, both polarities, 1 and 2 kV. The standard's")
    add(f"* current into a short rises in 2 to 10 ns: series {HBM_L}H, L/R = 3.3 ns, 10-90 % in about 7 ns; decay")
    add("* R*C = 150 ns. The charged 100 pF is a step of V behind the same capacitor uncharged. Each case is")
    add("* one copy of the front end: both pads' esd_clamp, the rail clamp, rx_term across the pads, ctle1 on")
    add("* the pads at code 8 (b3 on vdd) as in the lane; 100 fF bond pads (bench side). padn is not struck.")
    add("*   float: vdd floating (1 Gohm to vss for the operating point only: 2 nA at 2 V)")
    add("*   held:  vdd held at 0 V by an ideal source (the supply pins grounded with vss, as a tester does)")
    add("* Positive strikes go through the PMOS drain diode into vdd and the rail clamp, negative ones through")
    add("* the ggNMOS drain diode (architecture, ESD). Only the junction that conducts gets its drawn series")
    add("* resistance, between the pad net and the esd_clamp pin (both pads' clamps alike).")
    add("*")
    add("* Series resistances from the drawn geometry (layout/frontend.py GEOMETRY). Sheet and contact values:")
    add("* the kit's Magic technology file, extract section, nominal style (n+ 120, p+ 197, n-well 950,")
    add("* p-well 4400, met3 0.047 ohm/sq; licon onto n+ 185, onto p+ 585 ohm each). The well under a")
    add("* device is taken as one node; its path is the drawn gap to the guard ring's tap, four sides in")
    add("* parallel. Low-injection sheet values, no conductivity modulation and no parasitic bipolar (the")
    add("* kit models neither): the well and substrate terms are upper bounds. Via stacks (under 0.4 ohm)")
    add("* are left out. ggNMOS and PMOS drains as drawn" + (" (this variant: half the fingers, each series" if half else ":"))
    if half:
        add("* resistance below doubled):")
    for label, total, parts, how in (("PMOS drain diode (positive)", rp, pp, hp), ("ggNMOS drain diode (negative)", rn, pn, hn)):
        add(f"*   {label}: {total:.3f} ohm" + (" = 2 x (" if half else " ="))
        for k in parts:
            add(f"*     {k:10s} {parts[k]:8.3f}  {how[k]}")
        if half:
            add("*   )")
    add(f".param r_pmos_diode={rp:.4f}")
    add(f".param r_nmos_diode={rn:.4f}")
    add(f"* pad wire, bond pad landing to the clamps' plate: {hw}")
    add(f".param r_pad_wire={rw:.4f}")
    add(f"* rail clamp ({rkey}): {hr}, in series with its vdd pin")
    add(f".param r_rail={rr:.4f}")
    if half:
        add("* esd_clamp with half its fingers (blocks/esd_clamp.spice, m and mult halved)")
        add(half_clamp_text())
    add("")
    for case in cases:
        kv, pol, mode = case
        k = name(case)
        v = kv * 1000 * (1 if pol == "pos" else -1)
        rj = "r_pmos_diode" if pol == "pos" else "r_nmos_diode"
        add(f"* --- {kv} kV {'positive' if pol == 'pos' else 'negative'}, vdd {'floating' if mode == 'float' else 'held at 0 V'}")
        add(f"vh_{k} hs_{k} 0 pwl(0 0 0.1n {v})")
        add(f"ch_{k} hs_{k} hc_{k} {HBM_C}")
        add(f"lh_{k} hc_{k} hl_{k} {HBM_L}")
        add(f"rh_{k} hl_{k} bp_{k} {HBM_R}")
        add(f"cb_{k} bp_{k} 0 {BOND_PAD}")
        add(f"cbn_{k} bn_{k} 0 {BOND_PAD}")
        add(f"rw_{k} bp_{k} pl_{k} {{r_pad_wire}}")
        add(f"rwn_{k} bn_{k} pn_{k} {{r_pad_wire}}")
        add(f"rj_{k} pl_{k} cp_{k} {{{rj}}}")
        add(f"rjn_{k} pn_{k} cn_{k} {{{rj}}}")
        add(f"Xep_{k} cp_{k} vdd_{k} 0 {clamp}")
        add(f"Xen_{k} cn_{k} vdd_{k} 0 {clamp}")
        add(f"rr_{k} vdd_{k} vr_{k} {{r_rail}}")
        add(f"Xr_{k} vr_{k} 0 rail_clamp")
        add(f"Xt_{k} pl_{k} pn_{k} vdd_{k} 0 rx_term")
        add(f"Xc_{k} pl_{k} pn_{k} op_{k} on_{k} vdd_{k} 0 0 0 ib_{k} vdd_{k} 0 ctle1")
        add(f"rv_{k} vdd_{k} 0 1g" if mode == "float" else f"vv_{k} vdd_{k} 0 0")
    add("")
    add("* --- leakage: both pads' esd_clamp and the rail clamp at the deck's temperature (the clamp_leakage")
    add("* row runs it at 125 C), pads at the common mode 2/3 vdd, vdd at the corner's. Each part's leakage is")
    add("* the current that flows into it from outside, equal to what flows out: half the sum of |i| over its")
    add("* pins (an esd_clamp's PMOS leaks from vdd into the pad, its ggNMOS from the pad to vss).")
    add("vlv lv 0 dc {vdd}")
    add("vlp lp 0 dc {vdd*2/3}")
    add("vln ln 0 dc {vdd*2/3}")
    add("vmpp lp lpp 0")
    add("vmpv lv lvp 0")
    add("vmpg lgp 0 0")
    add(f"Xlp lpp lvp lgp {clamp}")
    add("vmnp ln lnp 0")
    add("vmnv lv lvn 0")
    add("vmng lgn 0 0")
    add(f"Xln lnp lvn lgn {clamp}")
    add("vmr lv lvr 0")
    add("Xlr lvr 0 rail_clamp")
    add("")
    add(".control")
    add("set num_threads=1")
    add("op")
    add("let leak_esd_padp_na = (abs(i(vmpp)) + abs(i(vmpv)) + abs(i(vmpg)))/2*1e9")
    add("let leak_esd_padn_na = (abs(i(vmnp)) + abs(i(vmnv)) + abs(i(vmng)))/2*1e9")
    add("let leak_rail_na = abs(i(vmr))*1e9")
    add("let leak_na = leak_esd_padp_na + leak_esd_padn_na + leak_rail_na")
    for v in ("leak_na", "leak_esd_padp_na", "leak_esd_padn_na", "leak_rail_na"):
        add(f'echo "{v} = $&{v}"')
    add("* the strike up to three times its peak time (about 13 ns, set by the HBM network), in fine steps")
    add("* for the first nanoseconds' edge")
    add("tran 0.05n 40n 0 0.02n")
    # no HBM figure when a wave is still near its peak at the run's end (the peak may lie beyond it)
    add("let n = length(time) - 1")
    add("let late = 0")
    for case in cases:
        k = name(case)
        s = "" if case[1] == "pos" else "-"
        for wave in (f"{s}v(bp_{k})", f"{s}(v(pl_{k}) - v(xc_{k}.sa))"):
            add(f"let w = {wave}")
            add("if w[n] gt 0.95*vecmax(w)")
            add("  let late = 1")
            add("end")
    add("if late gt 0")
    add('echo "esd: a voltage at the end of the run is within 5 % of its peak, no HBM figures"')
    add("else")
    add("let hbm_peak_v = 0")
    add("let gate_source_peak_v = 0")
    add("let gate_bulk_peak_v = 0")
    for case in cases:
        k = name(case)
        s = "" if case[1] == "pos" else "-"
        add(f"let pk = vecmax({s}v(bp_{k}))")
        add(f"let hbm_peak_{k}_v = pk")
        add(f'echo "hbm_peak_{k}_v = $&hbm_peak_{k}_v"')
        add("let hbm_peak_v = (pk + hbm_peak_v + abs(pk - hbm_peak_v))/2")
        add(f"let gs = vecmax({s}(v(pl_{k}) - v(xc_{k}.sa)))")
        add("let gate_source_peak_v = (gs + gate_source_peak_v + abs(gs - gate_source_peak_v))/2")
        add(f"let gb = vecmax({s}v(pl_{k}))")
        add("let gate_bulk_peak_v = (gb + gate_bulk_peak_v + abs(gb - gate_bulk_peak_v))/2")
    add("* worst pad (bond pad) voltage over the cases; ctle1's input gate (padp side, nfet_01v8_lvt Xpa):")
    add("* gate to its source (net sa) and gate to its body (vss), worst magnitude over the cases")
    add('echo "hbm_peak_v = $&hbm_peak_v"')
    add("let ctle1_gate_source_peak_v = gate_source_peak_v")
    add("let ctle1_gate_bulk_peak_v = gate_bulk_peak_v")
    add('echo "ctle1_gate_source_peak_v = $&ctle1_gate_source_peak_v"')
    add('echo "ctle1_gate_bulk_peak_v = $&ctle1_gate_bulk_peak_v"')
    add("end")
    add("* the drawn series resistances that the deck used (from the generator)")
    add(f'echo "r_pmos_diode_ohm = {rp:.4f}"')
    add(f'echo "r_nmos_diode_ohm = {rn:.4f}"')
    add(".endc")
    add(".end")
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, default=DECK)
    args = ap.parse_args()
    args.out.write_text(deck_text())
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
