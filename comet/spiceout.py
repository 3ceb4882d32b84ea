"""Readers for what ngspice prints and writes, strict enough that garbled output fails.

Two sources:

- the text of a run (stdout and stderr together: ngspice prints `meas ... failed!` on stdout and its
  `Error:` lines on stderr), read by `read_values` for the `name = value` lines of `print`, `meas` and
  `echo`;
- a file written by `wrdata` with `set wr_vecnames` and `set wr_singlescale`, read by `read_wrdata`.

A figure taken from output that is cut, carries an error, or holds nan or inf would be a figure that no
simulation made, so every such case raises SpiceOutputError rather than returning something.
"""
import math
import re

import numpy as np


class SpiceOutputError(Exception):
    """ngspice output that cannot be trusted: cut, failed, non-finite, missing or contradictory."""


# A decimal number as ngspice prints it; "1.23e" or "1.2.3" do not match.
_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_NUMBER_RE = re.compile(rf"^{_NUMBER}$")
# nan, inf and their spellings from C libraries (-nan, nan(0x8), inf, infinity, 1.#INF, 1.#QNAN).
_NONFINITE_RE = re.compile(r"^[+-]?(?:nan|inf|infinity)\b|#(?:inf|qnan|snan|ind)", re.IGNORECASE)
# `name = rest`: the name is the first token of the line (v(out), i(vdd), v(x1.s0), @m1[gm], tpd).
_ASSIGN_RE = re.compile(r"^\s*([^\s=]+)\s*=(.*)$")
# What meas appends after its value: `targ= 3e-09 trig= 2.9e-09`, `at= ...`, `from= ... to= ...`.
_PAIR_RE = re.compile(rf"\s*([A-Za-z_]\w*)\s*=\s*({_NUMBER})")
# ngspice's words for a failure. A line carrying one fails the whole read.
_ERROR_RE = re.compile(
    r"\berrors?\b|\bfailed\b|out of interval|timestep too small|\baborted\b", re.IGNORECASE)


def _parse_number(token, where, line):
    """One printed number, or SpiceOutputError naming where it was."""
    if _NONFINITE_RE.search(token):
        raise SpiceOutputError(f"{where}: non-finite value {token!r}: {line.strip()!r}")
    if not _NUMBER_RE.match(token):
        raise SpiceOutputError(f"{where}: not a number {token!r} (cut or garbled): "
                               f"{line.strip()!r}")
    value = float(token)
    if not math.isfinite(value):       # a huge exponent such as 1e999
        raise SpiceOutputError(f"{where}: value overflows {token!r}: {line.strip()!r}")
    return value


def _half_step(token):
    """Half the last printed digit of a number: `print` writes 7 digits, `echo $&x` writes 6."""
    mant, _, exp = token.lower().partition("e")
    decimals = len(mant.partition(".")[2])
    return 0.5 * 10.0 ** (int(exp or 0) - decimals)


def _parse_rest(rest, lineno, line):
    """The text after `name =`: one number, then only `key= number` pairs (from meas)."""
    rest = rest.strip()
    if not rest:
        raise SpiceOutputError(f"line {lineno}: `=` with no value (cut line): {line.strip()!r}")
    first, tail = (re.split(r"\s+", rest, maxsplit=1) + [""])[:2]
    if "," in first:
        raise SpiceOutputError(f"line {lineno}: complex value {first!r}; print a real quantity "
                               f"(real(), imag(), mag(), db()): {line.strip()!r}")
    value = _parse_number(first, f"line {lineno}", line)
    pos = 0
    tail = tail.rstrip()
    while pos < len(tail):
        m = _PAIR_RE.match(tail, pos)
        if not m:
            bad = tail[pos:].strip()
            if bad.endswith("="):
                raise SpiceOutputError(f"line {lineno}: `{bad}` with no number (cut line): "
                                       f"{line.strip()!r}")
            if _NONFINITE_RE.search(bad.split("=")[-1].strip() or bad):
                raise SpiceOutputError(f"line {lineno}: non-finite value in {bad!r}: "
                                       f"{line.strip()!r}")
            raise SpiceOutputError(f"line {lineno}: garbled text after the value {bad!r}: "
                                   f"{line.strip()!r}")
        pos = m.end()      # _NUMBER admits no nan or inf, and text glued after a pair fails above
    return value, _half_step(first)


def read_values(text, names=None):
    """Return {name: value} from the `name = value` lines of an ngspice run's output.

    `text` is stdout and stderr of the run together. Lines that are not `name = value` are ignored,
    unless they carry an ngspice error (`Error`, `error:`, `failed`, `out of interval`, `timestep too
    small`, `aborted`), which fails the read. A `name = ...` line whose value is missing, cut, nan, inf
    or complex fails. A name printed twice must carry the same value both times (to the coarser of
    the two printed precisions, as `meas` and `echo $&x` print 7 and 6 digits). Names compare without
    case (ngspice lowercases the names of vectors and measures); a value line cannot carry text, so a
    bench echoes text without ` = ` and gives each value of a loop its own name.

    With `names`, every one of them must be present; the result holds those names, as given. Without,
    it holds every name as first printed.
    """
    if not isinstance(text, str):
        raise TypeError("read_values takes the output as text (str)")
    found = {}      # lowercased name -> (name as printed, value, half step, line number)
    for lineno, line in enumerate(text.splitlines(), start=1):
        m = _ASSIGN_RE.match(line)
        if m is None:
            if _ERROR_RE.search(line):
                raise SpiceOutputError(f"line {lineno}: ngspice reports a failure: {line.strip()!r}")
            continue
        name, rest = m.group(1), m.group(2)
        if _ERROR_RE.search(rest):
            raise SpiceOutputError(f"line {lineno}: ngspice reports a failure: {line.strip()!r}")
        value, step = _parse_rest(rest, lineno, line)
        key = name.lower()
        if key in found:
            first_name, first_value, first_step, first_line = found[key]
            if abs(first_value - value) > max(step, first_step) * (1 + 1e-9):
                raise SpiceOutputError(
                    f"line {lineno}: {name} = {value!r} contradicts {first_name} = {first_value!r} "
                    f"on line {first_line}")
            continue
        found[key] = (name, value, step, lineno)
    if names is None:
        return {n: v for n, v, _, _ in found.values()}
    if isinstance(names, str):
        names = [names]
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise SpiceOutputError(f"missing from the output: {', '.join(missing)}")
    return {n: found[n.lower()][1] for n in names}


def read_wrdata(path):
    """Return (header_names, data) from a file written by ngspice `wrdata`.

    The run sets `wr_vecnames` (a header line of names) and `wr_singlescale` (one scale column, first).
    A complex vector fills two columns, real then imaginary, both under its name; `wrdata_vectors`
    pairs them. Fails on an empty file, a missing header, a short or long row, a non-number, nan or inf.
    """
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        lines = fh.read().splitlines()
    rows = [(i, ln) for i, ln in enumerate(lines, start=1) if ln.strip()]
    if not rows:
        raise SpiceOutputError(f"{path}: empty file")
    header = rows[0][1].split()
    if all(_NUMBER_RE.match(h) for h in header):
        raise SpiceOutputError(f"{path}: no header of names (the run must set wr_vecnames)")
    if len(rows) < 2:
        raise SpiceOutputError(f"{path}: a header and no data")
    ncol = len(header)
    data = np.empty((len(rows) - 1, ncol))
    for r, (lineno, line) in enumerate(rows[1:]):
        fields = line.split()
        if len(fields) != ncol:
            kind = "short" if len(fields) < ncol else "long"
            raise SpiceOutputError(f"{path}:{lineno}: {kind} row, {len(fields)} fields for "
                                   f"{ncol} names")
        for c, tok in enumerate(fields):
            data[r, c] = _parse_number(tok, f"{path}:{lineno}", line)
    return header, data


def wrdata_vectors(header, data):
    """{name: vector} from read_wrdata's result; a name on two adjacent columns is one complex vector.

    The first column is the scale and keeps its name (time, frequency, v-sweep).
    """
    if len(header) != data.shape[1]:
        raise SpiceOutputError(f"{len(header)} names for {data.shape[1]} columns")
    out = {}
    c = 0
    while c < len(header):
        name = header[c]
        if c + 1 < len(header) and header[c + 1] == name:
            vec = data[:, c] + 1j * data[:, c + 1]
            c += 2
        else:
            vec = data[:, c].copy()
            c += 1
        if name in out:
            raise SpiceOutputError(f"vector {name} written twice")
        out[name] = vec
    return out
