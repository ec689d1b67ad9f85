# ----------------------------------------------------------------------------
# prbs.py : PRBS7 and PRBS31 generators and checker
# ----------------------------------------------------------------------------
import numpy as np

TAPS = {7: (7, 6), 31: (31, 28)}


def generate(count, order=7, seed=0x7F):
    """Bits of x^order + x^tap + 1, oldest first, from a nonzero seed."""
    length, tap = TAPS[order]
    mask = (1 << length) - 1
    state = seed & mask
    if state == 0:
        raise ValueError("a PRBS seed must be nonzero")
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[index] = bit
    return bits


def check(bits, order=7):
    """Self-synchronising check: errors after the first `order` bits seed it."""
    length, tap = TAPS[order]
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.size <= length:
        raise ValueError(f"need more than {length} bits to check PRBS{order}")
    expected = bits[:-length] ^ bits[length - tap:bits.size - tap]
    return int(np.count_nonzero(expected != bits[length:])), int(bits.size - length)
