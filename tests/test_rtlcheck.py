"""comet.rtlcheck against the RTL: a clean PRBS7 and one with three flipped bits, counts exact."""
import pytest

from comet import rtlcheck
from comet.rtlcheck import RtlCheckError, check_lane_words


def prbs7_bits(n, start=0x7F):
    """PRBS7, x^7 + x^6 + 1: b[n] = b[n-6] ^ b[n-7]; the first 7 bits are the start state."""
    b = [(start >> k) & 1 for k in range(7)]
    while len(b) < n:
        b.append(b[-6] ^ b[-7])
    return b[:n]


def to_words8(bits):
    """8-bit words, bit 0 earliest."""
    return [sum(bits[8 * i + k] << k for k in range(8)) for i in range(len(bits) // 8)]


NWORDS = 80                     # 640 bits, 40 pairs: seed on pair 0, lock declared on pair 2


def expected_bits(nwords):
    # lock after pairs 1 and 2 (32 bits counted), then 16 bits for each later pair
    return 16 * (nwords // 2 - 1)


def test_clean_prbs7():
    data = to_words8(prbs7_bits(8 * NWORDS, start=0x35))
    r = check_lane_words(data, [0] * NWORDS)
    assert r == {"bits": expected_bits(NWORDS), "errors": 0, "locked": True, "lock_lost": False}


def test_three_flipped_bits():
    bits = prbs7_bits(8 * NWORDS, start=0x35)
    for pos in (100, 301, 517):          # after lock (bit 96 on), far apart: no loss of lock
        bits[pos] ^= 1
    data = to_words8(bits)
    r = check_lane_words(data, [0xA5] * NWORDS)
    assert r == {"bits": expected_bits(NWORDS), "errors": 3, "locked": True, "lock_lost": False}


def test_bad_input_raises():
    with pytest.raises(ValueError):
        check_lane_words([1, 2, 3], [0, 0])
    with pytest.raises(ValueError):
        check_lane_words([256, 0], [0, 0])


def test_simulator_missing_raises(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(RtlCheckError):
        check_lane_words([0x35, 0x12], [0, 0])


def test_simulator_failure_raises(monkeypatch, tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; this is not verilog\n")
    monkeypatch.setattr(rtlcheck, "SOURCES", rtlcheck.SOURCES + [str(broken)])
    with pytest.raises(RtlCheckError):
        check_lane_words([0x35, 0x12], [0, 0])
