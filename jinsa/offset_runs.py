# ==============================================================================
# offset_runs.py : offset sigma of each run of 40 samples
# ==============================================================================
"""Offset sigma of each run of 40 mismatch samples of a sa_offset run folder.

Reads the last "offset_mv = X" line of each sample's command.log, in the
order of the samples' seeds, and prints the sigma of each run of 40 beside
the sigma of them all. A missing sample or an unread line is an error.
"""

import re
import statistics
import sys
from pathlib import Path

RUN     = 40
FOLDER  = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
FIGURE  = re.compile(r"^offset_mv = (?P<value>[-+0-9.eE]+)\s*$", re.M)


class RunsError(RuntimeError):
    """A sample is missing or its offset cannot be read."""


def offsets(folder):
    """Offset in mV of each sample under folder, keyed by sample number."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunsError(f"{folder} is not a folder")
    found, corners = {}, set()
    for place in folder.iterdir():
        match = FOLDER.match(place.name)
        if not match:
            continue
        corners.add(match["corner"])
        log = place / "command.log"
        if not log.is_file():
            raise RunsError(f"{log} does not exist")
        values = FIGURE.findall(log.read_text())
        if not values:
            raise RunsError(f"{log} prints no offset_mv")
        found[int(match["sample"])] = float(values[-1])
    if not found:
        raise RunsError(f"{folder} holds no sample")
    if len(corners) > 1:
        raise RunsError(f"{folder} holds samples of {len(corners)} corners, {', '.join(sorted(corners))}")
    missing = sorted(set(range(1, max(found) + 1)) - set(found))
    if missing:
        raise RunsError(f"{folder} lacks samples {missing[:5]}")
    return found


def runs(found, size=RUN):
    """(first, last, mean, sigma) of each whole run of size samples, then of all."""
    if len(found) < size:
        raise RunsError(f"{len(found)} samples make no run of {size}")
    ordered = [found[number] for number in sorted(found)]
    table = []
    for start in range(0, len(ordered) - size + 1, size):
        part = ordered[start:start + size]
        table.append((start + 1, start + size, statistics.mean(part), statistics.stdev(part)))
    table.append((1, len(ordered), statistics.mean(ordered), statistics.stdev(ordered)))
    return table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise RunsError("usage: python3 -m jinsa.offset_runs RUN_FOLDER")
    for first, last, mean, sigma in runs(offsets(argv[0])):
        print(f"samples {first:3d} to {last:3d}   mean {mean:+7.2f} mV   sigma {sigma:6.2f} mV")


if __name__ == "__main__":
    try:
        main()
    except RunsError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
