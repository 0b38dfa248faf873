import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Bits of PRBS7 (x^7 + x^6 + 1), b[n] = b[n-6] xor b[n-7].

    The seed is the 7-bit register of the previous bits, b[n-1] in bit 0 and
    b[n-7] in bit 6. Every nonzero seed gives a rotation of the same sequence.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"PRBS7 seed must be an integer, got {seed!r}")
    if not 0 < seed < 2**7:
        raise ValueError(f"PRBS7 seed must be 1..127, got {seed}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {count!r}")

    state = int(seed)
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits
