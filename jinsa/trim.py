# ==============================================================================
# trim.py : sense-enable trim search from pass or fail reads
# ==============================================================================

from typing import NamedTuple

import numpy as np

CODES      = 8
GUARD      = 3
POLARITIES = (0, 1)

# Codes 6 and 7 read about 260 mV and 300 mV at tt, over the 250 mV ceiling
# of the differential at SE, so the trim never sets them.
TOP_CODE = 5

PASS            = "pass"
NO_CODE_PASSES  = "no_code_passes"
GUARD_EXCEEDS_5 = "guard_exceeds_5"
NOT_MONOTONIC   = "not_monotonic"
REJECTS         = (NO_CODE_PASSES, GUARD_EXCEEDS_5, NOT_MONOTONIC)


class Trim(NamedTuple):
    """Trimmed code, or None with the reason the die is rejected."""

    code: int | None
    reason: str


def check(zero, one):
    """Both polarities' reads as lists of eight booleans indexed by code."""
    table = []
    for polarity, reads in zip(POLARITIES, (zero, one)):
        if reads is None or isinstance(reads, (str, bytes)) or not hasattr(reads, "__len__"):
            raise TypeError(f"polarity {polarity}: {reads!r} is not a list of reads")
        if len(reads) != CODES:
            raise ValueError(f"polarity {polarity}: {len(reads)} codes, expected {CODES}")
        for code, passed in enumerate(reads):
            if not isinstance(passed, (bool, np.bool_)):
                raise TypeError(f"polarity {polarity}, code {code}: {passed!r} is not a boolean")
        table.append([bool(passed) for passed in reads])
    return tuple(table)


def boundary(zero, one):
    """Fastest code from which every slower code passes in both polarities."""
    zero, one = check(zero, one)
    both = [first and second for first, second in zip(zero, one)]
    passing = [code for code in range(CODES) if all(both[code:])]
    return passing[0] if passing else None


def search(zero, one):
    """Trim code from the reads of data 0 and data 1 at codes 0 (fastest) to 7.

    A die is rejected as not monotonic first, because a slower code that
    fails after a faster one passed leaves the boundary undefined.
    """
    for reads in check(zero, one):
        if any(reads[code] and not reads[code + 1] for code in range(CODES - 1)):
            return Trim(None, NOT_MONOTONIC)

    code = boundary(zero, one)
    if code is None:
        return Trim(None, NO_CODE_PASSES)
    if code + GUARD > TOP_CODE:
        return Trim(None, GUARD_EXCEEDS_5)
    return Trim(code + GUARD, PASS)


# ------------------------------------------------------------------------------
# Read logs
# ------------------------------------------------------------------------------

def from_reads(reads):
    """Reads of data 0 and data 1 from (code, polarity, passed) records."""
    found = {}
    for record in reads:
        code, polarity, passed = record
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise ValueError(f"code {code!r} is not one of 0 to {CODES - 1}")
        if polarity not in POLARITIES or isinstance(polarity, bool):
            raise ValueError(f"polarity {polarity!r} is not one of {POLARITIES}")
        if (code, polarity) in found:
            raise ValueError(f"code {code}, polarity {polarity} read twice")
        found[code, polarity] = passed

    missing = [(code, polarity) for polarity in POLARITIES for code in range(CODES)
               if (code, polarity) not in found]
    if missing:
        raise ValueError(f"no read at code and polarity {missing}")
    return check(*([found[code, polarity] for code in range(CODES)] for polarity in POLARITIES))


def from_figures(figures, name="trim_pass_c{code}_p{polarity}"):
    """Reads of data 0 and data 1 from printed figures, 1 a pass and 0 a fail."""
    reads = []
    for polarity in POLARITIES:
        for code in range(CODES):
            key = name.format(code=code, polarity=polarity)
            if key not in figures:
                raise ValueError(f"no figure {key}")
            value = figures[key]
            if value not in (0, 1):
                raise ValueError(f"figure {key} is {value}, expected 0 or 1")
            reads.append((code, polarity, value == 1))
    return from_reads(reads)
