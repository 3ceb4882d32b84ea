"""Check captured lane words with the RTL: gearbox_2to1 and prbs7_check under Icarus Verilog.

check_lane_words(data8, err8, order=0) takes the 8-bit data and error words captured at successive
ck250 rising edges (bit 0 earliest), runs them through the RTL gearbox into the RTL PRBS7 checker
(testbench tb/lane_check_tb.sv, `seed` with the first 16-bit word) and returns the checker's final
counts. Any failure to build, run or read the simulation raises RtlCheckError (a RuntimeError);
bad arguments raise ValueError. Nothing is guessed and no count is ever filled in.

A clean stream seeded at its first 16-bit word counts 16 * (len(data8) // 2 - 1) bits: the seed word
itself is not compared; the next two words prove lock and are counted with everything after them.
"""
import os
import re
import shutil
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [
    os.path.join(ROOT, "rtl", "clkdiv2.sv"),
    os.path.join(ROOT, "rtl", "gearbox_2to1.sv"),
    os.path.join(ROOT, "rtl", "prbs7_check.sv"),
    os.path.join(ROOT, "tb", "lane_check_tb.sv"),
]
RESULT = re.compile(
    r"^LANE_CHECK bits=(\d+) errors=(\d+) locked=([01]) lock_lost=([01]) pairs=(\d+)\s*$", re.M)


class RtlCheckError(RuntimeError):
    """The RTL check could not be built, run or read."""


def _words(name, values):
    out = []
    for k, v in enumerate(values):
        iv = int(v)
        if iv != v or not 0 <= iv <= 255:
            raise ValueError(f"{name}[{k}] = {v!r} is not an 8-bit word")
        out.append(iv)
    return out


def _run(cmd, what, cwd):
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as e:
        raise RtlCheckError(f"{what} did not finish: {e}") from None
    if p.returncode != 0:
        raise RtlCheckError(f"{what} failed (exit {p.returncode}):\n{p.stdout}\n{p.stderr}")
    return p


def _simulate(top, sources, hexlines, plusargs):
    """Build TOP from SOURCES with Icarus and run it on HEXLINES (+hex= file, +n= their count and
    PLUSARGS) in a temporary folder; return the finished process. Any failure raises RtlCheckError."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RtlCheckError(f"{tool} (Icarus Verilog) is not on PATH")
    for src in sources:
        if not os.path.isfile(src):
            raise RtlCheckError(f"missing RTL source {src}")
    with tempfile.TemporaryDirectory(prefix=f"comet-{top}-") as tmp:
        hexfile = os.path.join(tmp, "words.hex")
        with open(hexfile, "w") as f:
            f.write("".join(line + "\n" for line in hexlines))
        vvpfile = os.path.join(tmp, f"{top}.vvp")
        _run(["iverilog", "-g2012", "-s", top, "-o", vvpfile, *sources], f"iverilog ({top})", tmp)
        return _run(["vvp", "-n", vvpfile, f"+hex={hexfile}", f"+n={len(hexlines)}", *plusargs],
                    f"vvp ({top})", tmp)


def check_lane_words(data8, err8, order=0):
    """Run the words through gearbox_2to1 + prbs7_check; return bits, errors, locked, lock_lost."""
    data = _words("data8", data8)
    err = _words("err8", err8)
    if len(data) != len(err):
        raise ValueError(f"data8 has {len(data)} words, err8 {len(err)}")
    if len(data) < 2:
        raise ValueError("at least two words (one 16-bit word) are needed")
    if order not in (0, 1):
        raise ValueError(f"order must be 0 or 1, not {order!r}")
    p = _simulate("lane_check_tb", SOURCES, [f"{e:02x}{d:02x}" for d, e in zip(data, err)],
                  [f"+order={order}"])
    found = RESULT.findall(p.stdout)
    if len(found) != 1:
        raise RtlCheckError(f"lane_check_tb printed no single result line:\n{p.stdout}\n{p.stderr}")
    bits, errors, locked, lost, pairs = found[0]
    if int(pairs) != len(data) // 2:
        raise RtlCheckError(f"lane_check_tb ran {pairs} pairs, expected {len(data) // 2}")
    return {"bits": int(bits), "errors": int(errors), "locked": locked == "1",
            "lock_lost": lost == "1"}


# ----------------------------------------------------------------------------------------------
# the RTL phase detector alone (design review R2, P2)

MM_SOURCES = [
    os.path.join(ROOT, "rtl", "mm_pd.sv"),
    os.path.join(ROOT, "rtl", "mm_pd_pairs.sv"),
    os.path.join(ROOT, "rtl", "mm_pd_sum.sv"),
    os.path.join(ROOT, "tb", "mm_votes_tb.sv"),
]
MM_VOTE = re.compile(r"^MM_VOTE (\d+) (-?1|0)\s*$", re.M)
MM_COUNT = re.compile(r"^MM_VOTES n=(\d+)\s*$", re.M)


def pair_words(data8, err8):
    """8-bit words (successive ck250 captures) into 16-bit ones as the gearbox pairs them: the earlier
    word in bits 7:0. An odd last word is dropped."""
    data = _words("data8", data8)
    err = _words("err8", err8)
    if len(data) != len(err):
        raise ValueError(f"data8 has {len(data)} words, err8 {len(err)}")
    n = len(data) // 2
    return ([data[2 * k] | data[2 * k + 1] << 8 for k in range(n)],
            [err[2 * k] | err[2 * k + 1] << 8 for k in range(n)])


def mm_votes(data16, err16):
    """The vote of rtl/mm_pd.sv for each 16-bit (data, error) word, in order: +1 code up, -1 down,
    0 none. Word k is paired with word k-1's last bits, word 0 with zeros, as in cdr_mm."""
    if len(data16) != len(err16):
        raise ValueError(f"data16 has {len(data16)} words, err16 {len(err16)}")
    if not data16:
        raise ValueError("no words")
    for name, ws in (("data16", data16), ("err16", err16)):
        for k, v in enumerate(ws):
            if int(v) != v or not 0 <= int(v) <= 0xFFFF:
                raise ValueError(f"{name}[{k}] = {v!r} is not a 16-bit word")
    p = _simulate("mm_votes_tb", MM_SOURCES,
                  [f"{int(e):04x}{int(d):04x}" for d, e in zip(data16, err16)], [])
    votes = MM_VOTE.findall(p.stdout)
    count = MM_COUNT.findall(p.stdout)
    if len(count) != 1 or int(count[0]) != len(data16) or len(votes) != len(data16):
        raise RtlCheckError(f"mm_votes_tb printed {len(votes)} votes for {len(data16)} words:\n"
                            f"{p.stdout}\n{p.stderr}")
    if [int(k) for k, _ in votes] != list(range(len(data16))):
        raise RtlCheckError("mm_votes_tb printed the votes out of order")
    return [int(v) for _, v in votes]
