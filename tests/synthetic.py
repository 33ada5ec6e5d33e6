# ---------------------------------------------------------------------------
# synthetic.py  Waveforms and records for the bench tests
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from tarvik import spice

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
