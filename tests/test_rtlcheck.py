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


# ---- the RTL phase detector alone (design review R2, P2)

def test_mm_votes_of_hand_made_words():
    # all ones with zeros before: in the first pair the error bit (1) differs from the previous data
    # bit (0), a down; from then on term A votes up and term B down in every pair: 15 up, 16 down
    assert rtlcheck.mm_votes([0xFFFF], [0xFFFF]) == [-1]
    # data ones, errors all 0 (every sample below the threshold): term A down, term B up, and the
    # first pair's term A (error 0 = previous data 0) up: 16 up, 15 down
    assert rtlcheck.mm_votes([0xFFFF], [0x0000]) == [1]
    # no data-one bit: no vote
    assert rtlcheck.mm_votes([0x0000, 0x0000], [0xFFFF, 0x0000]) == [0, 0]


def test_mm_votes_pairs_each_word_with_the_last_bits_of_the_one_before():
    # word 0x0001, errors 0. Alone (paired with zeros): pair 1 term A (error 0 = previous data 0) up,
    # pair 2 term B (error 0 = data 0) down: no vote. After a word whose bit 15 is a one (error 0):
    # pair 1 term A (0 != 1) down and term B (error 0 != data 1) up, pair 2 term B down: down.
    assert rtlcheck.mm_votes([0x0001], [0x0000]) == [0]
    assert rtlcheck.mm_votes([0x8000, 0x0001], [0x0000, 0x0000])[1] == -1


def test_pair_words_puts_the_earlier_word_low():
    d16, e16 = rtlcheck.pair_words([0x01, 0x02, 0x03], [0x10, 0x20, 0x30])
    assert d16 == [0x0201] and e16 == [0x2010]


def test_mm_votes_rejects_bad_words():
    with pytest.raises(ValueError):
        rtlcheck.mm_votes([0x10000], [0])
    with pytest.raises(ValueError):
        rtlcheck.mm_votes([1, 2], [1])
