# ---------------------------------------------------------------------------
# start.py  Operating points reached from a supply ramp
# ---------------------------------------------------------------------------
# Off the tuned corners ngspice's operating point of the bias block with its
# loads is left to luck: Newton passes through voltages at which the kit's
# gate tunnelling model returns NaN, and gmin stepping, source stepping and
# the transient op all fail. Each deck is therefore run first as a transient
# from zero with every source ramped to its value at t = 0, and the last
# point of that run is given to the deck as .nodeset on every node. The
# deck's own operating point then starts next to its solution and solves it
# exactly.

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tarvik import spice

STOP_NS = 100.0

# The ramp takes steps of up to half a nanosecond. Under trapezoidal
# integration and the default charge tolerance, the truncation error does
# not see femtofarad nodes, and such a node rings and runs away to hundreds
# of volts within a few steps. Gear integration damps it and a charge
# tolerance of 1e-18 C lets the step follow it. A ramp that still stops or
# leaves a node outside the supply is run again with a smaller step.
ATTEMPTS = ((1.0, 0.5), (1.0, 0.2), (0.3, 0.1))
CHARGE_TOLERANCE = 1e-18
MARGIN = 0.1

SOURCE = re.compile(r"^([VvIi]\S*)\s+(\S+)\s+(\S+)\s+(.*)$")
NUMBER = re.compile(rf"^{spice.NUMBER}[a-zA-Z]*$")


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def float_value(word):
    """A SPICE number with its scale suffix (0.7, 10n, 2meg)."""
    match = re.fullmatch(rf"({spice.NUMBER})(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise spice.SpiceError(f"{word!r} is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


# ---------------------------------------------------------------------------
# Sources at t = 0
# ---------------------------------------------------------------------------
def joined(deck):
    """Deck lines with every continuation line appended to its statement."""
    lines = []
    for line in deck.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def words(text):
    """Words of a source's value, with a braced expression kept whole."""
    found = re.findall(r"\{[^}]*\}|[^\s(),]+", text)
    if not found:
        raise spice.SpiceError(f"source value {text!r} is empty")
    return found


def start_value(text):
    """Value of an independent source at t = 0, from its specification."""
    spec = text.split("$")[0].strip()
    lower = spec.lower()
    if lower.startswith(("pulse", "pwl")):
        inside = re.match(r"^\w+\s*\((.*)\)\s*$", spec)
        if not inside:
            raise spice.SpiceError(f"cannot read source {spec!r}")
        values = words(inside.group(1))
        if lower.startswith("pulse"):
            return values[0]
        if len(values) < 2 or float_value(values[0]) != 0.0:
            raise spice.SpiceError(f"pwl source {spec!r} does not start at t = 0")
        return values[1]
    values = words(spec)
    if values[0].lower() == "dc":
        values = values[1:]
    if len(values) != 1 or not (NUMBER.match(values[0]) or values[0].startswith("{")):
        raise spice.SpiceError(f"cannot read source {spec!r}")
    return values[0]


def ramped(deck, ramp_ns):
    """DECK with each independent source a ramp from zero to its value at
    t = 0, with .ic, .nodeset and the control block left out."""
    out, control = [], False
    for line in joined(deck):
        lower = line.strip().lower()
        if lower.startswith(".control"):
            control = True
        if control:
            control = not lower.startswith(".endc")
            continue
        if lower.split()[:1] in ([".ic"], [".nodeset"], [".end"]):
            continue
        match = SOURCE.match(line)
        if match and out:
            name, plus, minus, spec = match.groups()
            line = f"{name} {plus} {minus} pwl(0 0 {ramp_ns:g}n {start_value(spec)})"
        out.append(line)
    return out


def state_deck(deck, ramp_ns, max_step_ns, stop_ns=STOP_NS):
    """A transient from zero of DECK's circuit, writing its last point."""
    lines = ramped(deck, ramp_ns)
    start = stop_ns - max_step_ns
    return "\n".join(lines + [
        f".options method=gear chgtol={CHARGE_TOLERANCE:g}",
        ".control",
        "set filetype=ascii",
        f"tran {max_step_ns / 5:g}n {stop_ns:g}n {start:g}n {max_step_ns:g}n uic",
        "write state.raw",
        f"echo {spice.DONE_MARK}",
        ".endc",
        ".end",
    ]) + "\n"


# ---------------------------------------------------------------------------
# Last point and nodesets
# ---------------------------------------------------------------------------
def last_point(path):
    """Node voltages at the last point of an ASCII raw file."""
    path = Path(path)
    if not path.exists():
        raise spice.SpiceError(f"no state in {path}")
    text = path.read_text()
    if "\nVariables:" not in text or "\nValues:" not in text:
        raise spice.SpiceError(f"{path} is not an ASCII raw file")
    head, values = text.split("\nValues:")
    names = [line.split()[1] for line in head.split("\nVariables:")[1].strip().splitlines()
             if len(line.split()) >= 2]
    numbers = values.split()
    width = len(names) + 1
    if not names or not numbers or len(numbers) % width:
        raise spice.SpiceError(f"{path}: {len(numbers)} values do not fill whole points")
    try:
        point = [float(word) for word in numbers[-width + 1:]]
    except ValueError:
        raise spice.SpiceError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(point)):
        raise spice.SpiceError(f"{path}: a value is not finite")
    nodes = {}
    for name, value in zip(names, point):
        match = re.fullmatch(r"v\((.*)\)", name)
        if match and "#" not in match.group(1):
            nodes[match.group(1)] = value
    if not nodes:
        raise spice.SpiceError(f"{path} holds no node voltage")
    return nodes


def held_nodes(deck):
    """Nodes that DECK sets itself, by .ic or by a voltage source to ground."""
    held = set()
    for line in joined(deck)[1:]:
        lower = line.strip().lower()
        if lower.startswith(".ic"):
            held.update(re.findall(r"v\(([^)]+)\)", lower))
        match = SOURCE.match(line)
        if match and match.group(1)[0] in "Vv" and match.group(3) == "0":
            held.add(match.group(2).lower())
    return held


def check_state(nodes, deck):
    """Raises when a node of the ramp's last point lies outside the range of
    the deck's own sources by more than MARGIN."""
    held = held_nodes(deck)
    levels = [value for node, value in nodes.items() if node.lower() in held] + [0.0]
    low, high = min(levels) - MARGIN, max(levels) + MARGIN
    outside = {node: value for node, value in nodes.items() if not low <= value <= high}
    if outside:
        node, value = next(iter(outside.items()))
        raise spice.SpiceError(f"ramp left {len(outside)} nodes outside {low:.2f} to "
                               f"{high:.2f} V, {node} at {value:.3g} V")
    return nodes


def with_state(deck, nodes):
    """DECK with every node of NODES that it does not set itself given as
    .nodeset, for a DC analysis, and as .ic, for a transient. Under .ic the
    operating point holds each node at its value, so Newton solves only the
    devices' internal nodes, and the first step lets the nodes go."""
    if not nodes:
        raise spice.SpiceError("no node to set")
    marker = "\n.control"
    if deck.count(marker) != 1:
        raise spice.SpiceError("deck needs exactly one control block")
    held = held_nodes(deck)
    free = {node: value for node, value in nodes.items() if node.lower() not in held}
    lines = [f".nodeset v({node})={value:.6g}" for node, value in free.items()]
    lines += [f".ic v({node})={value:.6g}" for node, value in free.items()]
    return deck.replace(marker, "\n* state from the supply ramp\n" + "\n".join(lines)
                        + marker, 1)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def state(deck, name, directory, log=None):
    """Node voltages at the end of DECK's ramp, run in DIRECTORY."""
    for ramp_ns, max_step in ATTEMPTS:
        try:
            spice.run(state_deck(deck, ramp_ns, max_step), name, directory)
            return check_state(last_point(Path(directory) / "state.raw"), deck)
        except spice.SpiceError as error:
            text = str(error).lower()
            if "timestep too small" not in text and "outside" not in text:
                raise
            if log:
                print(f"{name}: {ramp_ns:g} ns ramp at a {max_step:g} ns maximum step "
                      f"failed: {str(error).splitlines()[0]}", file=log)
    raise spice.SpiceError(f"{name}: every ramp stopped")


def run(deck, name, directory, log=None):
    """Runs DECK as spice.run does, from the state of its own ramp."""
    directory = Path(directory)
    nodes = state(deck, f"{name}_state", directory / "state", log)
    return spice.run(with_state(deck, nodes), name, directory)


def run_many(jobs, workers, log=None):
    """Runs (deck, name, directory) tuples on WORKERS threads, each from its ramp."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job, log) for job in jobs]
        return [future.result() for future in futures]
