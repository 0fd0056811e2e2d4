"""Word-level models of the TDC and the DCO for the logic testbench."""

import math

STATES = 14
COUNT_MODULUS = 128
PHASE_MODULUS = STATES * COUNT_MODULUS

T_REF_PS = 20000.0
SLOW_COUNT = 125
FAST_GAIN = 375
LSB_PS = T_REF_PS / FAST_GAIN

# counter bit i is read as it stood this much times (i + 1) before the sample
COUNT_LAG_PS = 50.0


def phase_word(state):
    """The seven sampled phases for ring state S (bit i is p_i)."""
    if state <= 7:
        return (1 << state) - 1
    return 0x7F & ~((1 << (state - 7)) - 1)


class Ring:
    """Seven-stage switched ring with two counter banks.

    The ring position x counts states since a common origin. The ring runs at
    the slow rate everywhere and G faster inside each window. Bank A advances
    as x passes 14 m + 1 (p0 rising) and bank B as it passes 14 m + 8.
    """

    def __init__(self, start=0.0, bank_a=0, bank_b=0, slow=SLOW_COUNT, gain=FAST_GAIN,
                 lag_ps=COUNT_LAG_PS):
        self.start = start
        self.bank_a = bank_a
        self.bank_b = bank_b
        self.slow_rate = slow / T_REF_PS
        self.fast_extra = gain / T_REF_PS
        self.lag_ps = lag_ps
        self.windows = []

    def add_window(self, begin, end):
        self.windows.append((begin, end))

    def position(self, time):
        extra = sum(max(0.0, min(end, time) - begin) for begin, end in self.windows if begin < time)
        return self.start + self.slow_rate * time + self.fast_extra * extra

    def true_phase(self, time):
        """P as the decode should read it, from bank A's origin."""
        return (math.floor(self.position(time) - 1) + STATES * self.bank_a) % PHASE_MODULUS

    def word(self, time):
        """(ph, cnta, cntb) sampled at this time, each counter bit lagging."""
        state = math.floor(self.position(time)) % STATES
        count_a = 0
        count_b = 0
        for bit in range(7):
            lagged = self.position(time - self.lag_ps * (bit + 1))
            a = math.floor((lagged - 1) / STATES) + self.bank_a
            b = math.floor((lagged - 8) / STATES) + self.bank_b
            count_a |= ((a >> bit) & 1) << bit
            count_b |= ((b >> bit) & 1) << bit
        return phase_word(state), count_a % COUNT_MODULUS, count_b % COUNT_MODULUS


class Plant:
    """DCO, divider and PFD window around the ring, stepped one reference cycle at a time.

    The DCO frequency is linear in fine and is held between reference edges,
    because fine only changes there. Divider edge k pairs with reference edge k.
    """

    def __init__(self, ring, divide=16, centre_code=530, centre_mhz=800.0, step_khz=94.0,
                 first_edge_ps=1310.0):
        self.ring = ring
        self.divide = divide
        self.centre_code = centre_code
        self.centre_hz = centre_mhz * 1e6
        self.step_hz = step_khz * 1e3
        self.edges = []
        self.time = 0.0
        self.remaining = None
        self.first_edge_ps = first_edge_ps

    def frequency(self, fine):
        return self.centre_hz + self.step_hz * (fine - self.centre_code)

    def sample(self, index):
        """TDC word at reference edge index: (ph, cnta, cntb, sgn)."""
        time = index * T_REF_PS
        ph, count_a, count_b = self.ring.word(time)
        sgn = 1 if index < len(self.edges) and self.edges[index] < time else 0
        return ph, count_a, count_b, sgn

    def advance(self, fine):
        """Run the DCO at this fine code for one reference period."""
        cycles_per_ps = self.frequency(fine) * 1e-12
        if self.remaining is None:
            self.remaining = self.first_edge_ps * cycles_per_ps
        end = self.time + T_REF_PS
        now = self.time
        while now + self.remaining / cycles_per_ps < end:
            now += self.remaining / cycles_per_ps
            self.remaining = self.divide
            index = len(self.edges)
            self.edges.append(now)
            reference = index * T_REF_PS
            self.ring.add_window(min(now, reference), max(now, reference))
        self.remaining -= (end - now) * cycles_per_ps
        self.time = end

    def phase_error_ps(self, index):
        return self.edges[index] - index * T_REF_PS
