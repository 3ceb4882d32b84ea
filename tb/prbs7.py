"""PRBS7 for the logic tests: the sequence, word packing and a reference model of prbs7_check.

The model follows the checker's description in rtl/README.md word by word; it knows nothing of the
RTL's registers beyond the two-edge pipeline, which the tests account for themselves.
"""


def prbs7_bits(n, start=0x7F):
    """n bits of PRBS7, x^7 + x^6 + 1: b[n] = b[n-6] ^ b[n-7]; the first 7 bits are `start`."""
    if start & 0x7F == 0:
        raise ValueError("the all-zero state does not start PRBS7")
    b = [(start >> k) & 1 for k in range(7)]
    while len(b) < n:
        b.append(b[-6] ^ b[-7])
    return b[:n]


def pack(bits, width, order=0):
    """Words of `width` bits; order 0: bit 0 earliest, order 1: bit width-1 earliest."""
    words = []
    for i in range(len(bits) // width):
        chunk = bits[width * i: width * (i + 1)]
        if order:
            chunk = chunk[::-1]
        words.append(sum(b << k for k, b in enumerate(chunk)))
    return words


def unpack(words, width):
    """Bits of words, bit 0 earliest."""
    return [(w >> k) & 1 for w in words for k in range(width)]


def is_prbs_word(bits16):
    return all(bits16[i] == bits16[i - 6] ^ bits16[i - 7] for i in range(7, 16))


class CheckerModel:
    """prbs7_check, one call per ck125 word: step(word, en, seed, order)."""

    def __init__(self, bits_w=32, errs_w=32):
        self.bmax, self.emax = (1 << bits_w) - 1, (1 << errs_w) - 1
        self.state = "IDLE"
        self.hist = []            # last 7 bits of the generator, earliest first
        self.clean = 0            # clean words towards lock
        self.win = [0, 0, 0]      # wrong bits in the three previous words
        self.drop_next = False    # the window of the last word compared while locked is full
        self.locked = self.lock_lost = False
        self.bits = self.errors = 0

    def _seedable(self, b):
        return is_prbs_word(b) and any(b[9:16])

    def _gen(self):
        h = list(self.hist)
        for _ in range(16):
            h.append(h[-6] ^ h[-7])
        return h[7:]

    def step(self, word, en=1, seed=0, order=0):
        b = unpack([word], 16)
        if order:
            b = b[::-1]
        drop, self.drop_next = self.drop_next and self.locked and not seed, False
        self._step(b, en, seed)
        if drop:                                  # judged an edge after the window's last word
            self.locked, self.lock_lost = False, True

    def _step(self, b, en, seed):
        if seed:
            self.bits = self.errors = 0
            self.locked = self.lock_lost = False
            self.clean = 0
            if en and self._seedable(b):
                self.state, self.hist = "VERIFY", b[9:]
            else:
                self.state = "HUNT"
            return
        if not en or self.state == "IDLE":
            return
        if self.state == "HUNT":
            if self._seedable(b):
                self.state, self.hist, self.clean = "VERIFY", b[9:], 0
            return
        exp = self._gen()
        nerr = sum(x != y for x, y in zip(b, exp))
        if self.state == "VERIFY":
            if nerr == 0:
                self.hist = exp[9:]
                self.clean += 1
                if self.clean == 2:
                    self.state, self.locked, self.bits, self.clean = "RUN", True, 32, 0
                    self.win = [0, 0, 0]
            elif self._seedable(b):
                self.hist, self.clean = b[9:], 0
            else:
                self.state, self.clean = "HUNT", 0
            return
        # RUN
        self.hist = exp[9:]
        self.bits = min(self.bmax, self.bits + 16)
        self.errors = min(self.emax, self.errors + nerr)
        total = nerr + sum(self.win)
        self.win = [nerr] + self.win[:2]
        if self.locked:
            self.drop_next = total >= 8
        elif nerr:
            self.clean = 0
        else:
            self.clean += 1
            if self.clean == 2:
                self.locked, self.clean, self.win = True, 0, [0, 0, 0]

    @property
    def hunting(self):
        return self.state in ("HUNT", "VERIFY")
