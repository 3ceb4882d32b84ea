"""Every bench deck drives a block as the lane does and loads it with what loads it in the lane
(design review W4, X2; architecture, bench-side parts)."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "bench_decks"
GROUND = {"0", "gnd"}

# PORT ROLES
# Analog data inputs: fed from the stage ahead or through its output impedance, never forced.
DATA_IN = {
    "ctle1": ["inp", "inn"], "ctle2": ["inp", "inn"], "sa_latch": ["inp", "inn"],
    "slicer_data": ["inp", "inn"], "slicer_err": ["inp", "inn"],
    "frontend": ["padp", "padn"], "rx_afe": ["padp", "padn"], "rx_lane": ["padp", "padn"],
}
# Clock inputs: driven by transistors, so that each corner gives its own edges.
CLOCK_IN = {
    "sa_latch": ["ck"], "slicer_data": ["ck"], "slicer_err": ["ck"], "clkbuf": ["inp", "inn"],
    "deser4": ["ck"], "clkdiv4": ["ck0", "ck180"],
}
# The I/Q inputs take the bench's 1 GHz generator, a sine behind its own source impedance.
GENERATOR_IN = {
    "pi": ["ckip", "ckin", "ckqp", "ckqn"], "rx_lane": ["ckip", "ckin", "ckqp", "ckqn"],
}
OUTPUTS = {
    "ctle1": ["outp", "outn"], "ctle2": ["outp", "outn"], "sa_latch": ["outp", "outn"],
    "slicer_data": ["outp", "outn"], "slicer_err": ["outp", "outn"],
    "dac_trim6": ["outp", "outn"], "dac_thr7": ["outp", "outn"], "pi": ["outp", "outn"],
    "clkbuf": ["ck0", "ck180"], "deser4": ["q3", "q2", "q1", "q0"],
    "clkdiv4": ["ld0", "ld180", "ck250"], "rx_afe": ["outp", "outn"],
    "rx_lane": ["deq3", "deq2", "deq1", "deq0", "doq3", "doq2", "doq1", "doq0",
                "eeq3", "eeq2", "eeq1", "eeq0", "eoq3", "eoq2", "eoq1", "eoq0", "ck250"],
}
# Nets into the logic: a capacitor may stand for the standard cells' Liberty pin capacitance there,
# where the comment above it says so.
LOGIC_PINS = {
    "deser4": ["q3", "q2", "q1", "q0"], "clkdiv4": ["ck250"],
    "rx_lane": OUTPUTS["rx_lane"],
}
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SINE = re.compile(r"\bsin\s*\(", re.IGNORECASE)


# PARSING

def statements(text, title=True):
    """(words, label) for each element or dot line: continuation lines joined, comments and the
    .control block dropped, label the comment group standing above a run of lines."""
    out, label, control, comment = [], "", False, False
    lines = text.splitlines()[1:] if title else text.splitlines()
    for raw in lines:
        line = raw.strip()
        low = line.lower()
        if control:
            control = not low.startswith(".endc")
            continue
        if low.startswith(".control"):
            control = True
            continue
        if not line:
            label, comment = "", False
            continue
        if line.startswith("*"):
            label = (label + " " if comment else "") + line[1:].strip()
            comment = True
            continue
        comment = False
        code, _, inline = line.partition(" $ ")
        code = code.split(";")[0]
        if line.startswith("+"):
            if out:
                out[-1] = (out[-1][0] + code[1:].split(), out[-1][1] + " " + inline)
            continue
        if code.split():
            out.append((code.split(), (label + " " + inline).strip()))
    return out


def bench_includes(stmts, found, seen=()):
    """STMTS with each `.include` of a bench-side file (one in benches/, named from there) replaced by
    that file's statements; the blocks' and levels' includes stay out (they are the library). A
    bench-side include that is missing is a finding."""
    out = []
    for words, label in stmts:
        if words[0].lower() != ".include" or len(words) < 2:
            out.append((words, label))
            continue
        path = (BENCHES / words[1].strip("'\"")).resolve()
        if path.parent != BENCHES.resolve():
            continue
        if not path.is_file():
            found.append(f"include: {words[1]} is not in benches/")
        elif path not in seen:
            out += bench_includes(statements(path.read_text(), title=False), found, seen + (path,))
    return out


def instance_parts(words):
    """Nodes and subcircuit name of an X line (parameters carry '=')."""
    plain = [w for w in words[1:] if "=" not in w]
    return [n.lower() for n in plain[:-1]], plain[-1].lower()


def subcircuits(stmts):
    """Deck-local subcircuits: name -> (ports, body statements); the rest of the deck."""
    subs, top, current = {}, [], None
    for words, label in stmts:
        head = words[0].lower()
        if head == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = words[1].lower()
            subs[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif current is not None:
            subs[current][1].append((words, label))
        else:
            top.append((words, label))
    return subs, top


def library():
    """Blocks and levels: name -> (ports, normalised device lines)."""
    out = {}
    for path in sorted((ROOT / "blocks").glob("*.spice")) + sorted((ROOT / "blocks" / "levels").glob("*.spice")):
        subs, _ = subcircuits(statements(path.read_text(), title=False))
        for name, (ports, body) in subs.items():
            out.setdefault(name, (ports, {" ".join(w).lower() for w, _ in body}))
    return out


LIBRARY = library()


def flatten(stmts, subs, prefix="", netmap=None):
    """The deck's statements with its own subcircuits expanded; blocks, levels and bench parts stay
    instances."""
    netmap = netmap or {}
    net = lambda n: n if n in GROUND else netmap.get(n, prefix + n)  # noqa: E731
    out = []
    for words, label in stmts:
        head = words[0].lower()
        if head.startswith("."):
            continue
        kind = head[0]
        if kind == "x":
            nodes, name = instance_parts(words)
            if name in subs and name not in LIBRARY:
                ports, body = subs[name]
                inner = dict(zip(ports, [net(n) for n in nodes]))
                out += flatten(body, subs, f"{prefix}{head}.", inner)
                continue
            out.append(("x", prefix + head, [net(n) for n in nodes], name, words, label))
        elif kind in "vbehcrlgfi":
            out.append((kind, prefix + head, [net(n.lower()) for n in words[1:3]], "", words, label))
        elif kind == "a":
            out.append(("a", prefix + head, [], "", words, label))
        else:
            nodes = [w.lower() for w in words[1:] if "=" not in w and not w.startswith("(")]
            out.append((kind, prefix + head, [net(n) for n in nodes[:4]], "", words, label))
    return out


def is_voltage_source(e):
    kind, _, _, _, words, _ = e
    if kind in "veh":
        return True
    return kind == "b" and re.match(r"^\s*v\s*=", " ".join(words[3:]), re.IGNORECASE) is not None


# THE RULE

def violations(text, title=True):
    found = []
    stmts = bench_includes(statements(text, title), found)
    subs, top = subcircuits(stmts)
    flat = flatten(top, subs)

    # pins of each net: (block, port)
    pins = {}
    for kind, name, nodes, sub, _, _ in flat:
        if kind == "x" and sub in LIBRARY:
            for port, n in zip(LIBRARY[sub][0], nodes):
                pins.setdefault(n, []).append((sub, port, name))

    def has_role(n, table):
        return [(s, p, i) for s, p, i in pins.get(n, []) if p in table.get(s, [])]

    # nets held by ideal voltage sources, from ground through any chain of them
    ideal = set(GROUND)
    sources = [e for e in flat if is_voltage_source(e)]
    grew = True
    while grew:
        grew = False
        for _, _, (a, b), _, _, _ in sources:
            if (a in ideal) != (b in ideal):
                ideal |= {a, b}
                grew = True

    # nets driven by transistors: a MOS drain or source, or a block's output
    driven = set()
    for kind, name, nodes, sub, _, _ in flat:
        if kind == "x" and MOS.match(sub) and len(nodes) >= 3:
            driven |= {nodes[0], nodes[2]}
        if kind == "x" and sub in OUTPUTS:
            driven |= {n for port, n in zip(LIBRARY[sub][0], nodes) if port in OUTPUTS[sub]}

    for n in sorted(set(pins)):
        for sub, port, inst in has_role(n, DATA_IN):
            if n in ideal:
                found.append(f"data: {inst} ({sub}.{port}) on net {n}, held by an ideal source")
        for sub, port, inst in has_role(n, GENERATOR_IN):
            if n in ideal:
                found.append(f"clock: {inst} ({sub}.{port}) on net {n}, an ideal source with no "
                             f"source impedance")
        for sub, port, inst in has_role(n, CLOCK_IN):
            if n in ideal:
                found.append(f"clock: {inst} ({sub}.{port}) on net {n}, held by an ideal source")
            elif n not in driven:
                found.append(f"clock: {inst} ({sub}.{port}) on net {n}, driven by no transistor "
                             f"(one edge for all corners)")

    # sines: only the I/Q generator, through resistors onto the generator inputs
    resistors = [e for e in flat if e[0] == "r"]
    for kind, name, nodes, _, words, _ in flat:
        if not (kind in "vb" and SINE.search(" ".join(words))):
            continue
        reach, todo = set(), [n for n in nodes if n not in GROUND]
        while todo:
            n = todo.pop()
            if n in reach:
                continue
            reach.add(n)
            for _, _, (a, b), _, _, _ in resistors:
                if n in (a, b):
                    todo += [m for m in (a, b) if m not in GROUND]
        reached = [(s, p) for n in reach for s, p, _ in pins.get(n, [])]
        others = [f"{s}.{p}" for s, p in reached if p not in GENERATOR_IN.get(s, [])]
        if others or not reached:
            found.append(f"sine: {name} is an ideal sine onto {', '.join(others) or 'no generator input'}")

    # lumped capacitors on a block's output or clock net
    for kind, name, nodes, _, _, label in flat:
        if kind != "c":
            continue
        for n in nodes:
            if n in GROUND:
                continue
            outs = has_role(n, OUTPUTS)
            clocks = has_role(n, CLOCK_IN) + has_role(n, GENERATOR_IN)
            if not outs and not clocks:
                continue
            logic = has_role(n, LOGIC_PINS)
            if logic and not clocks and len(logic) == len(outs) and re.search(r"\bliberty\b", label, re.I):
                continue
            what = ", ".join(f"{s}.{p}" for s, p, _ in outs + clocks)
            found.append(f"capacitor: {name} on net {n} ({what}) stands for a neighbour")

    # a deck's copy of part of a block (a subcircuit named BLOCK_...) keeps the block's devices
    for name, (_, body) in subs.items():
        blocks = [b for b in LIBRARY if name.startswith(b + "_")]
        if name in LIBRARY or not blocks:
            continue
        block = max(blocks, key=len)
        own = LIBRARY[block][1]
        for words, _ in body:
            line = " ".join(words).lower()
            if not line.startswith(".") and line not in own:
                found.append(f"copy: {name} has '{line}', which {block} does not")
    return found


# DECKS

def bench_decks():
    return sorted((ROOT / "benches").glob("*.sp"))


class Captured(Exception):
    pass


class DeckCapture:
    """Stands in for comet.lane's and comet.thr's set-ups: the first deck body a function writes is
    raised instead of simulated."""
    corner = "tt"
    vdd = 1.8
    workdir = Path("/nonexistent")

    def __init__(self):
        from comet import lane
        self.levels = "".join(lane.Setup.level_text(n) for n in lane.LEVELS)
        self.su = self

    def sim(self, name, title, body, control, outputs, klu=False):
        raise Captured(body)

    sim_klu = sim

    def run(self, name, body, control, mc=False):
        raise Captured(body)

    def deck(self, title, body, control, klu=False):
        raise Captured(body)


def generated_decks():
    from comet import lane, linkparams, thr
    ctle = (12, 12)
    return {
        "lane.aperture": lambda s: lane.aperture(s),
        "lane.clock_table": lambda s: lane.clock_table(s, 0.0, [0, 1], "clock"),
        "lane.pulse_response": lambda s: lane.pulse_response(s, ctle),
        "lane.lane_run": lambda s: lane.lane_run(s, ctle, 0, (32, 32), (64, 64)),
        "linkparams.clock_codes": lambda s: linkparams.clock_codes(s, [0, 1], "clock", 1.27, lambda c: 0.0),
        "linkparams.dac_op": lambda s: linkparams.dac_op(s, ctle),
        "linkparams.balance": lambda s: linkparams.balance(s, 1.27, [0.0] * 64, [0.0] * 128),
        "thr.span": lambda s: thr.span(s, ctle),
        "thr.dac_steps": lambda s: thr.dac_steps(s),
        "thr.offsets": lambda s: thr.offsets(s, ctle),
    }


def captured(make):
    try:
        make(DeckCapture())
    except Captured as c:
        return c.args[0]
    raise AssertionError("the function wrote no deck")


# TESTS

@pytest.mark.parametrize("deck", bench_decks(), ids=lambda p: p.name)
def test_bench_deck(deck):
    assert violations(deck.read_text()) == []


@pytest.mark.parametrize("name", sorted(generated_decks()))
def test_generated_deck(name):
    assert violations(captured(generated_decks()[name]), title=False) == []


# Each case breaks one part of the rule, or keeps to it (expected: nothing).
CASE_KINDS = {
    "data_b_source.sp": {"data"},
    "data_v_source_chain.sp": {"data"},
    "data_e_source.sp": {"data"},
    "data_through_termination.sp": set(),
    "clock_pulse_on_pin.sp": {"clock"},
    "clock_pulse_through_resistor.sp": {"clock"},
    "clock_sine_into_clkbuf.sp": {"clock", "sine"},
    "clock_sine_through_resistor.sp": {"clock", "sine"},
    "clock_driver_copy.sp": set(),
    "clock_driver_copy_changed.sp": {"copy"},
    "generator_sine_through_resistor.sp": set(),
    "generator_sine_on_pin.sp": {"clock"},
    "capacitor_on_clock.sp": {"capacitor"},
    "capacitor_on_ctle_output.sp": {"capacitor"},
    "capacitor_on_slicer_output.sp": {"capacitor"},
    "capacitor_behind_pin_inverter.sp": set(),
    "capacitor_liberty_pin.sp": set(),
    "capacitor_logic_pin_no_reason.sp": {"capacitor"},
    "series_offset_source.sp": set(),
    "clock_lane_nets_include.sp": set(),
    "clock_lane_nets_include_pulse_on_pin.sp": {"clock"},
    "include_missing.sp": {"include", "clock"},
}


def test_cases_listed():
    assert sorted(p.name for p in CASES.glob("*.sp")) == sorted(CASE_KINDS)


@pytest.mark.parametrize("case", sorted(CASE_KINDS))
def test_case(case):
    found = violations((CASES / case).read_text())
    assert {f.split(":")[0] for f in found} == CASE_KINDS[case], found
