# ---------------------------------------------------------------------------
# synthetic.py  Waveforms and records for the bench tests
# ---------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np

from tarvik import mismatch, spice

VDD = 0.7
PS = 1e-12
NS = 1e-9
NAN = float("nan")

# Every bench stops on one of these, so each counts as a refusal.
GARBLED = (spice.SpiceError, ValueError, LookupError)


def pulses(time, rises, falls, edge=10 * PS, vdd=VDD):
    """Trapezoid pulses, each edge centred on its given time."""
    corners, levels = [time[0]], [0.0]
    for rise, fall in zip(rises, falls):
        corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, vdd, vdd, 0.0]
    corners.append(max(time[-1], corners[-1]) + edge)
    levels.append(0.0)
    return np.interp(time, corners, levels)


def clock(time, period, first, high=None, edge=10 * PS):
    rises = np.arange(first, time[-1] - period / 2, period)
    falls = rises + (period / 2 if high is None else high)
    return pulses(time, rises, falls, edge), rises


def corner_at(directory, vdd=VDD):
    return spice.Corner(name="tt", process="tt", vdd=vdd, temp=25.0, res_scale=1.0,
                        cap_scale=1.0, wire_scale=1.0, header=Path(directory) / "header",
                        netlist=Path(directory) / "cells", directory=Path(directory))


def write_wrdata(path, time, *signals):
    """Columns as ngspice wrdata writes them, time before every signal."""
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([column for signal in signals
                                      for column in (time, signal)]), fmt="%.12e")
    return path


def loop_record(edges, ratio=16, offset=0.0, proportional=0.1, integral=0.01,
                integral_sign=1.0, vint_per_second=0.4e6, step=1 * PS, drift=0.0):
    """Waveforms of a discrete loop driven by the reference EDGES, with the
    first divided edge on the first reference edge.

    Each divided period is the reference period shortened by OFFSET (a fast
    ring), by PROPORTIONAL of the last error and by INTEGRAL of the summed
    errors. vint follows the summed errors by VINT_PER_SECOND, and
    INTEGRAL_SIGN of -1 turns both round, as a reversed integral pump would.
    DRIFT (one value, or one for each divided period) lengthens the periods
    after the loop has answered, so the error steps by exactly as much more
    each cycle. Returns (time, waves, fb edges, vint after each edge's
    pulse)."""
    edges = np.asarray(edges, dtype=float)
    period = np.median(np.diff(edges))
    fb, summed, levels = [edges[0]], 0.0, []
    for k, ref in enumerate(edges):
        error = fb[k] - ref
        summed += error
        levels.append(VDD / 2 + integral_sign * vint_per_second * summed)
        fb.append(fb[k] + period * (1 - offset) - proportional * error
                  - integral_sign * integral * summed)
    fb = np.array(fb)
    fb[1:] += np.cumsum(np.broadcast_to(np.asarray(drift, dtype=float), edges.shape))

    time = np.arange(0.0, edges[-1] + 0.3 * period, step)
    vco_rises = np.concatenate([start + (stop - start) * np.arange(ratio) / ratio
                                for start, stop in zip(fb[:-1], fb[1:])])
    vco_rises = vco_rises[vco_rises < time[-1] - period / ratio]
    half = 0.5 * period / ratio
    # vint steps to each level over 5 ps, 50 ps after its reference edge
    corners = np.concatenate([(t + 50 * PS, t + 55 * PS) for t in edges])
    values = np.concatenate([(old, new) for old, new in zip([VDD / 2] + levels[:-1], levels)])
    vint = np.interp(time, corners, values)
    waves = {
        "ref": pulses(time, edges, edges + period / 2),
        "fb": pulses(time, fb[:-1], fb[:-1] + 0.8 * period),
        "vint": vint,
        "vprop": np.full(time.size, VDD / 2),
        "vmid": np.full(time.size, VDD / 2),
        "vco_out": pulses(time, vco_rises, vco_rises + half, edge=5 * PS),
        "current": np.full(time.size, -1e-3),
    }
    waves["clkout"] = waves["vco_out"]
    return time, waves, fb[:-1], np.array(levels)


def varied_tt(directory, cells_text):
    """A typical corner at 25 C with CELLS_TEXT under mismatch, for ngspice
    runs of a few devices: the corner (header only) and the cells' path."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice"
    header = directory / "header.spice"
    header.write_text(f".include {models / '7nm_TT.pm'}\n.option seed=1\n.temp 25\n")
    cells = directory / "cells.spice"
    cells.write_text(mismatch.varied(cells_text)[0])
    return type("Corner", (), {"header": header}), cells
