# ==============================================================================
# window.py : cos^4 window codes stored in JINSA
# ==============================================================================

import math

POINTS = 64
DAC_BITS = 11
STORED_BITS = 4


def window(n):
    """w[n] = cos^4(pi (n - 32) / 64)."""
    return math.cos(math.pi * (n - POINTS // 2) / POINTS) ** 4


def dac_code(n):
    """The DAC's 11-bit straight-binary code of point n."""
    return round((2 ** DAC_BITS - 1) * window(n))


def stored_word(n):
    """Bits 10 to 7 of the DAC code, the four bits that word n holds."""
    return dac_code(n) >> (DAC_BITS - STORED_BITS)


def words():
    return [stored_word(n) for n in range(POINTS)]
