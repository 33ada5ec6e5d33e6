# ---------------------------------------------------------------------------
# mismatch.py  Fixed-seed threshold mismatch on every transistor
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from tarvik import spice

SIGMA_V = 0.010
SEEDS = tuple(range(101, 141))

DEVICE_MODEL = re.compile(r"\s[np]mos_\w+(\s|$)", re.IGNORECASE)


def varied(text, sigma=SIGMA_V):
    """TEXT with a threshold offset drawn for every transistor instance,
    and the number of device lines that got one.

    ngspice draws agauss() once for each instance as it expands the
    subcircuits, in netlist order, from the deck's `.option seed`, so one
    seed gives one die and the same die on every run."""
    if not sigma > 0:
        raise spice.SpiceError(f"mismatch sigma must be above zero, not {sigma}")
    lines, count = [], 0
    for line in text.splitlines():
        if line[:1] in ("N", "n"):
            code, mark, comment = line.partition("$")
            if not DEVICE_MODEL.search(code):
                raise spice.SpiceError(f"no transistor model on device line: {line.strip()}")
            if "delvtrand" in code.lower():
                raise spice.SpiceError(f"device already carries delvtrand: {line.strip()}")
            line = f"{code.rstrip()} delvtrand={{agauss(0,{sigma:g},1)}}"
            if mark:
                line += f"   ${comment}"
            count += 1
        lines.append(line)
    if count == 0:
        raise spice.SpiceError("no transistor to vary")
    return "\n".join(lines) + "\n", count


def netlist(corner, directory, sigma=SIGMA_V):
    """Writes the corner's cells with mismatch into DIRECTORY and returns
    the path and the number of devices varied."""
    text, count = varied(Path(corner.netlist).read_text(), sigma)
    path = Path(directory) / "cells_mismatch.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, count


def preamble(corner, cells, seed, temp=None):
    """The seed of one die, model, corner parameters and the varied cells.

    The seed goes first, because the first `.option seed` of a deck is the
    one that ngspice draws from and signoff's header carries its own."""
    lines = [f".option seed={int(seed)}", f".include {corner.header}", f".include {cells}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Statistics over the seeds
# ---------------------------------------------------------------------------


def over_seeds(values, name, count=len(SEEDS)):
    """VALUES as an array, refused unless there is one finite value a seed."""
    array = spice.entries(values, name)
    if len(array) != count:
        raise spice.SpiceError(f"{len(array)} values of {name} for {count} seeds")
    return array


def magnitude_three_sigma(values, name, count=len(SEEDS)):
    """Mean magnitude plus three sample sigmas: |mean| + 3 s."""
    array = over_seeds(values, name, count)
    return float(abs(np.mean(array)) + 3.0 * np.std(array, ddof=1))


def low_three_sigma(values, name, count=len(SEEDS)):
    """Mean less three sample sigmas, for a figure that must stay high."""
    array = over_seeds(values, name, count)
    return float(np.mean(array) - 3.0 * np.std(array, ddof=1))


def high_three_sigma(values, name, count=len(SEEDS)):
    """Mean plus three sample sigmas, for a figure that must stay low."""
    array = over_seeds(values, name, count)
    return float(np.mean(array) + 3.0 * np.std(array, ddof=1))
