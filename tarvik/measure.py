# ---------------------------------------------------------------------------
# measure.py  Waveform measurements for the Tarvik benches
# ---------------------------------------------------------------------------

import operator
from fractions import Fraction

import numpy as np

SAMPLES_PER_CYCLE = 256
SPUR_FLOOR = 1e-30


# Input checks --------------------------------------------------------------

def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _increasing(values, name):
    array = _vector(values, name)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _waveform(time, signal):
    time = _vector(time, "time")
    signal = _vector(signal, "signal")
    if time.size != signal.size:
        raise ValueError(f"time has {time.size} samples, signal has {signal.size}")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, signal


def _number(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _window_size(window):
    window = operator.index(window)
    if window < 1:
        raise ValueError("window must hold at least one cycle")
    return window


# Edges ---------------------------------------------------------------------

def _transitions(time, signal, level):
    """Level crossings in time order and whether each one rises.

    A sample exactly at the level counts as high, so rising and falling
    crossings always alternate."""
    time, signal = _waveform(time, signal)
    level = _number(level, "level")
    high = signal >= level
    index = np.flatnonzero(high[1:] != high[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, high[index + 1]


def crossings(time, signal, level, edge="rise"):
    """Times at which SIGNAL crosses LEVEL on the given edge, interpolated
    linearly between samples."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    times, rising = _transitions(time, signal, level)
    return times[rising] if edge == "rise" else times[~rising]


def _rises_after(time, signal, level, start):
    rises = crossings(time, signal, level, "rise")
    if start is not None:
        rises = rises[rises >= _number(start, "start")]
    return rises


def frequency(time, signal, level, start=None):
    """Mean frequency in Hz over the whole periods between the first and
    last rising crossing at or after START."""
    rises = _rises_after(time, signal, level, start)
    if rises.size < 3:
        raise ValueError(f"{rises.size} rising crossings, at least 3 are needed")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def duty_pct(time, signal, level, start=None):
    """Share of time above LEVEL in percent, over the whole periods between
    the first and last rising crossing at or after START."""
    times, rising = _transitions(time, signal, level)
    if start is not None:
        keep = times >= _number(start, "start")
        times, rising = times[keep], rising[keep]
    rise_index = np.flatnonzero(rising)
    if rise_index.size < 2:
        raise ValueError("fewer than one whole period after start")

    edges = times[rise_index[0]:rise_index[-1] + 1]
    high_time = np.sum(edges[1::2] - edges[0:-1:2])
    return float(100.0 * high_time / (edges[-1] - edges[0]))


# Loop phase ----------------------------------------------------------------

def phase_error(ref_edges, fb_edges):
    """Feedback edge time minus the nearest reference edge, per reference
    cycle, with a late feedback edge positive.

    Feedback edges further than half a reference period from every
    reference edge are dropped, so either sequence may start or stop first.
    Where several feedback edges share one reference edge, the nearest is
    kept. Returns (reference edge times, errors) in seconds."""
    ref = _increasing(ref_edges, "ref_edges")
    fb = _increasing(fb_edges, "fb_edges")
    half_period = 0.5 * np.median(np.diff(ref)) if ref.size > 1 else np.inf

    after = np.clip(np.searchsorted(ref, fb), 1, max(ref.size - 1, 1))
    before = after - 1
    if ref.size == 1:
        nearest = np.zeros(fb.size, dtype=int)
    else:
        later_is_nearer = (ref[after] - fb) < (fb - ref[before])
        nearest = np.where(later_is_nearer, after, before)
    errors = fb - ref[nearest]

    keep = np.abs(errors) <= half_period
    nearest, errors = nearest[keep], errors[keep]
    if nearest.size == 0:
        raise ValueError("no feedback edge lies within half a period of a reference edge")

    order = np.lexsort((np.abs(errors), nearest))
    nearest, errors = nearest[order], errors[order]
    first = np.ones(nearest.size, dtype=bool)
    first[1:] = nearest[1:] != nearest[:-1]
    return ref[nearest[first]], errors[first]


def settled(errors, window=20, tolerance=2e-12):
    """True when the last WINDOW errors all lie within TOLERANCE of their
    own mean. A record shorter than WINDOW has not settled."""
    errors = _vector(errors, "errors")
    window = _window_size(window)
    tolerance = _number(tolerance, "tolerance")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    if errors.size < window:
        return False
    tail = errors[-window:]
    return bool(np.all(np.abs(tail - tail.mean()) <= tolerance))


def settle_index(errors, window=20, tolerance=2e-12):
    """First cycle from which every later error lies within TOLERANCE of the
    final value, the mean of the last WINDOW errors.

    This is the cycle after the last excursion, so a transient that only
    passes through the band does not count. Raises ValueError when the
    record has not settled in the sense of settled()."""
    if not settled(errors, window, tolerance):
        raise ValueError("the phase error has not settled")
    errors = _vector(errors, "errors")
    final = static_phase_error(errors, window)
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    return 0 if outside.size == 0 else int(outside[-1] + 1)


def static_phase_error(errors, window=20):
    """Signed mean of the last WINDOW errors."""
    errors = _vector(errors, "errors")
    window = _window_size(window)
    if errors.size < window:
        raise ValueError(f"{errors.size} errors, the window needs {window}")
    return float(np.mean(errors[-window:]))


# Spectrum ------------------------------------------------------------------

def _common_period(carrier_hz, offset_hz):
    ratio = Fraction(carrier_hz / offset_hz).limit_denominator(1000)
    if abs(float(ratio) * offset_hz / carrier_hz - 1.0) > 1e-9:
        raise ValueError("no span holds whole periods of both carrier and offset")
    return ratio.denominator / offset_hz, ratio.denominator


def _cell_means(time, signal, edges):
    """Mean of the piecewise-linear waveform over each cell between EDGES."""
    step = np.diff(time)
    slope = np.diff(signal) / step
    area = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * step)))
    segment = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, time.size - 2)
    offset = edges - time[segment]
    integral = (area[segment] + signal[segment] * offset
                + 0.5 * slope[segment] * offset**2)
    return np.diff(integral) / np.diff(edges)


def spur_dbc(time, signal, carrier_hz, offset_hz, start, stop):
    """Larger of the sidebands at CARRIER_HZ +/- OFFSET_HZ relative to the
    carrier, in dBc, over the last whole common period span in [START, STOP].

    The waveform is resampled at 256 points a carrier cycle by averaging
    its linear interpolant over each cell. Point sampling would quantise an
    edge shift smaller than a cell, and would let the harmonics of a square
    clock alias onto the sidebands."""
    time, signal = _waveform(time, signal)
    carrier_hz = _number(carrier_hz, "carrier_hz")
    offset_hz = _number(offset_hz, "offset_hz")
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not 0 < offset_hz < carrier_hz:
        raise ValueError("the offset must be positive and below the carrier")
    if start < time[0] or stop > time[-1] or start >= stop:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the data")

    common, offsets_per_common = _common_period(carrier_hz, offset_hz)
    spans = int(np.floor((stop - start) / common * (1 + 1e-12)))
    if spans * offsets_per_common < 2:
        raise ValueError("the window holds fewer than two offset periods")
    span = spans * common
    cycles = int(round(carrier_hz * span))
    points = SAMPLES_PER_CYCLE * cycles
    edges = stop - span + span * np.arange(points + 1) / points
    edges[0], edges[-1] = max(edges[0], time[0]), min(edges[-1], time[-1])

    # Hann window on a coherent span
    # Every tone sits on its own bin and reads the same gain, while slow
    # drift of a loop still settling is kept off the sidebands.
    samples = _cell_means(time, signal - signal.mean(), edges)
    taper = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    power = np.abs(np.fft.rfft(samples * taper)) ** 2

    carrier_bin = cycles
    offset_bins = int(round(offset_hz * span))
    if power[carrier_bin] == 0:
        raise ValueError("the waveform has no carrier")
    sideband = max(power[carrier_bin - offset_bins], power[carrier_bin + offset_bins])
    return float(10 * np.log10(max(sideband / power[carrier_bin], SPUR_FLOOR)))


# Supply and band bank ------------------------------------------------------

def power_mw(time, current, vdd, start, stop):
    """Mean power in mW drawn from a supply source over [START, STOP].

    CURRENT is the source's branch current as ngspice reports it, negative
    while the source delivers power. A mean current into the source is a
    reversed probe or supply, and raises."""
    time, current = _waveform(time, current)
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"supply of {vdd:g} V is not positive")
    start, stop = _number(start, "start"), _number(stop, "stop")
    if start < time[0] or stop > time[-1] or start >= stop:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the data")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    if not charge < 0:
        raise ValueError(f"the source takes {charge:g} C over the window instead of "
                         f"delivering it: the current is reversed")
    return float(-vdd * charge / (stop - start) * 1e3)


def overlap_pct(lows, highs):
    """Least overlap of adjacent bands in percent of the wider band's range.

    LOWS and HIGHS are each band's frequency at the low and high edge of the
    search window, in band order. A gap gives a negative figure."""
    lows = _vector(lows, "lows")
    highs = _vector(highs, "highs")
    if lows.size != highs.size:
        raise ValueError(f"{lows.size} lows and {highs.size} highs")
    if lows.size < 2:
        raise ValueError("at least two bands are needed")
    if np.any(highs <= lows):
        raise ValueError(f"band {int(np.argmax(highs <= lows))} has its high at or below its low")
    if np.any(np.diff(lows) <= 0):
        raise ValueError("band lows do not increase with band")

    ranges = highs - lows
    shared = highs[:-1] - lows[1:]
    wider = np.maximum(ranges[:-1], ranges[1:])
    return float(np.min(shared / wider) * 100)
