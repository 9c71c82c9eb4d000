# ==============================================================================
# snm.py : read static noise margin from butterfly curves
# ==============================================================================

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = 8
MINIMUM_POINTS = 20


@dataclass(frozen=True)
class Margin:
    """Largest square of each lobe in volts, and the smaller of the two."""

    snm: float
    lobe_q0: float
    lobe_q1: float


def read_butterfly(path):
    """Both curves of a wrdata file as (q, qb) pairs of arrays.

    The file holds four vectors, each after its sweep scale: the forced Q and
    the answering QB of one copy, then the answering Q and the forced QB of
    the other.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no butterfly file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != COLUMNS:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {COLUMNS}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: not a number") from error

    if len(rows) < MINIMUM_POINTS:
        raise ValueError(f"{path}: {len(rows)} points, expected at least {MINIMUM_POINTS}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    scale = table[:, 0]
    if any(not np.array_equal(scale, table[:, column]) for column in (2, 4, 6)):
        raise ValueError(f"{path}: the four vectors do not share one sweep")

    forced_q = (table[:, 1], table[:, 3])
    forced_qb = (table[:, 5], table[:, 7])
    return forced_q, forced_qb


def diagonal(x, y, name):
    """A curve in coordinates along (u) and across (v) the line x = y."""
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    if u[0] > u[-1]:
        u, v = u[::-1], v[::-1]
    if not np.all(np.diff(u) > 0):
        raise ValueError(f"{name}: curve is not single-valued along the diagonal")
    return u, v


def margin(forced_q, forced_qb):
    """Read SNM of a butterfly given as two (q, qb) curves.

    forced_q traces QB against a forced Q and forced_qb traces Q against a
    forced QB. Along the diagonal the first curve lies above the second in
    the lobe with Q low, at the low end of u, and below it in the lobe with Q
    high, at the high end. The margin takes the Q-low lobe left of a split and
    the Q-high lobe right of it, at the split that gives the larger of the
    two smaller lobes. A closed lobe then gives zero or less, even where the
    curves part again beyond a stable point.
    """
    u_first, v_first = diagonal(*forced_q, "forced Q curve")
    u_second, v_second = diagonal(*forced_qb, "forced QB curve")

    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    if not low < high:
        raise ValueError("the two curves share no range along the diagonal")
    grid = np.union1d(u_first, u_second)
    grid = grid[(grid >= low) & (grid <= high)]
    separation = np.interp(grid, u_first, v_first) - np.interp(grid, u_second, v_second)

    # best split between lobes
    left = np.maximum.accumulate(separation)
    right = np.maximum.accumulate(-separation[::-1])[::-1]
    smaller = np.minimum(left, right).max()

    return Margin(snm=smaller / math.sqrt(2),
                  lobe_q0=separation.max() / math.sqrt(2),
                  lobe_q1=-separation.min() / math.sqrt(2))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("snm: $SIGNOFF_DIR is not set")
    result = margin(*read_butterfly(Path(folder) / "butterfly.txt"))
    print(f"snm_mv = {1e3 * result.snm:.2f}")
    print(f"lobe_q0_mv = {1e3 * result.lobe_q0:.2f}")
    print(f"lobe_q1_mv = {1e3 * result.lobe_q1:.2f}")


if __name__ == "__main__":
    sys.exit(main())
