# ==============================================================================
# ngspice.py : runs one ngspice deck and reads its printed figures
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to open|no such command|Undefined parameter|failed!", re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or printed no figure that was asked for."""


def header():
    """The corner's model and condition lines, as the sign-off run gives them."""
    text = ""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(key)
        if not path or not Path(path).is_file():
            raise SimulationError(f"${key} names no file")
        text += Path(path).read_text()
    return text


def parse(log, wanted=()):
    """The 'name = number' lines of a log; every name in wanted must be there."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return found


def run(deck, folder, name, wanted=()):
    """Write deck to folder/name.sp, run it on one thread and return its figures.

    No wall-clock limit is set here. A deck is bounded by its own stop time
    and ngspice's step limits, and the sign-off run's time-out of the bench
    bounds the whole, so a busy machine cannot fail a sound run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}")
    bad = ERROR.search(log)
    if bad:
        raise SimulationError(f"{name}: {log[bad.start():].splitlines()[0].strip()}")
    return parse(log, wanted)
