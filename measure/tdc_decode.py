"""Decode of the switched-ring TDC word into a ring phase, shared by the benches and the RTL's tests."""

STATES = 14
COUNT_MODULUS = 128
PHASE_MODULUS = STATES * COUNT_MODULUS

# Bank A counts on p0 rising (S' = 0) and bank B on p0 falling (S' = 7). Each read takes the bank
# whose edge is farthest from the sample, and the offset is learned wherever both have settled.
BANK_A_FIRST = 4
BANK_A_LAST = 10
OFFSET_STATES = (2, 3, 4, 5, 9, 10, 11, 12)


def ring_state(phases):
    """Ring state S in 0..13 from the seven sampled phases (bit i is p_i).

    The phases rise in order p0..p6 and then fall in the same order, so the
    word is a thermometer code that walks through 14 states a period.
    """
    bits = [(phases >> i) & 1 for i in range(7)]
    ones = sum(bits)
    for i in range(6):
        if bits[0] and not bits[i] and bits[i + 1]:
            raise ValueError(f"phase word {phases:07b} is not a thermometer code")
        if not bits[0] and bits[i] and not bits[i + 1]:
            raise ValueError(f"phase word {phases:07b} is not a thermometer code")
    if bits[0]:
        return ones
    return (STATES - ones) % STATES


class Decoder:
    """Turns successive TDC words into ring phases P and increments D."""

    def __init__(self):
        self.offset = 0
        self.offset_valid = False
        self.phase = None

    def phase_of(self, phases, count_a, count_b):
        """Ring phase P modulo 1792, or None when bank B is needed before its offset is known."""
        state = (ring_state(phases) - 1) % STATES
        if state in OFFSET_STATES:
            self.offset = (count_b - count_a + (1 if state <= 6 else 0)) % COUNT_MODULUS
            self.offset_valid = True
        if BANK_A_FIRST <= state <= BANK_A_LAST:
            count = count_a
        elif self.offset_valid:
            count = count_b - self.offset + (1 if state <= 6 else 0)
        else:
            return None
        return (STATES * count + state) % PHASE_MODULUS

    def step(self, phases, count_a, count_b):
        """Feed one sample; returns the increment D since the last sample, or None."""
        phase = self.phase_of(phases, count_a, count_b)
        previous, self.phase = self.phase, phase
        if phase is None or previous is None:
            return None
        return (phase - previous) % PHASE_MODULUS


class Read:
    """One read as the logic judges it."""

    def __init__(self, increment, valid, good):
        self.increment = increment
        self.valid = valid
        self.good = good

    def __repr__(self):
        return f"Read(increment={self.increment}, valid={self.valid}, good={self.good})"


class Reader:
    """The decode with the logic's checks on each read.

    A read is valid when it has an increment, and good when it is valid, the
    increment lies within B - 2 to B + G_full + 2, and the read before it did
    not fail that range. The read after one out of range shares its bad phase,
    so it is rejected too, but it does not reject the one after itself.
    """

    def __init__(self, slow_count, fast_gain):
        # B in states, which the logic holds in sixteenths
        self.decoder = Decoder()
        self.slow_count = slow_count
        self.fast_gain = fast_gain
        self.reject = False

    @property
    def offset_valid(self):
        return self.decoder.offset_valid

    def read(self, phases, count_a, count_b):
        try:
            increment = self.decoder.step(phases, count_a, count_b)
        except ValueError:
            self.decoder.phase = None
            increment = None
        valid = increment is not None
        in_range = valid and self.slow_count - 2 <= increment <= self.slow_count + self.fast_gain + 2
        good = valid and in_range and not self.reject
        self.reject = valid and not in_range and not self.reject
        return Read(increment, valid, good)
