WIDTH = 16
MODULUS = 1 << WIDTH
LFSR_BITS = 23
LFSR_TAP = 18
SEED = 0x1AC3E1               # as ctrl_dsm
LATENCY = 6                   # running cycles of ctrl_dsm before y[0] is on its modulus
Y_MIN, Y_MAX = -3, 4


class MashError(ValueError):
    pass


def lfsr_bits(count, seed=SEED):
    """The dither bits of x^23 + x^18 + 1 from the seed, the register's top bit each cycle."""
    if not 0 < seed < 1 << LFSR_BITS:
        raise MashError(f"seed {seed:#x} is not a non-zero {LFSR_BITS}-bit value")
    state, bits = seed, []
    for _ in range(count):
        top = state >> (LFSR_BITS - 1) & 1
        bits.append(top)
        feedback = top ^ (state >> (LFSR_TAP - 1) & 1)
        state = (state << 1 | feedback) & ((1 << LFSR_BITS) - 1)
    return bits


def carries(f, count, dither=False, seed=SEED):
    """Carries c1, c2, c3 of the three accumulators, each stage fed by the one before in the same cycle."""
    if not 0 <= f < MODULUS:
        raise MashError(f"F = {f} is outside 0 to {MODULUS - 1}")
    if count < 0:
        raise MashError(f"{count} cycles")
    extra = lfsr_bits(count, seed) if dither else [0] * count
    e1 = e2 = e3 = 0
    c1, c2, c3 = [], [], []
    for k in range(count):
        s1 = e1 + f + extra[k]
        s2 = e2 + (s1 & (MODULUS - 1))
        s3 = e3 + (s2 & (MODULUS - 1))
        e1, e2, e3 = s1 & (MODULUS - 1), s2 & (MODULUS - 1), s3 & (MODULUS - 1)
        c1.append(s1 >> WIDTH)
        c2.append(s2 >> WIDTH)
        c3.append(s3 >> WIDTH)
    return c1, c2, c3


def combine(c1, c2, c3):
    """y[n] = c1[n] + (1 - z^-1) c2[n] + (1 - z^-1)^2 c3[n], with every carry zero before the start."""
    if not len(c1) == len(c2) == len(c3):
        raise MashError(f"carry sequences of {len(c1)}, {len(c2)} and {len(c3)} cycles")

    def back(sequence, n, delay):
        return sequence[n - delay] if n >= delay else 0

    return [c1[n] + c2[n] - back(c2, n, 1) + c3[n] - 2 * back(c3, n, 1) + back(c3, n, 2)
            for n in range(len(c1))]


def sequence(f, count, dither=False, seed=SEED):
    """The output y of the MASH 1-1-1 for a constant F, from the cleared state."""
    return combine(*carries(f, count, dither, seed))
