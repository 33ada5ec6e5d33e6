# ---------------------------------------------------------------------------
# loopgain.py  Loop bandwidth and phase margin over ratios and bands
# ---------------------------------------------------------------------------

import resource
import sys

import numpy as np

from benches import vco_range
from model import deck, fit, loop
from tarvik import spice

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
PROBE_BANDS  = (0, 5, 10, 15)      # locate the bands near each target
PROBE_SHARES = (0.0, 1.0)          # probe levels, the search window's taps
PROBE_RATE   = 0.8                 # slowest expected share of the band plan
PROBE_LEAD   = 0.6                 # periods from a start to the ring's first rise
MARGIN       = 0.05e9              # Hz, around a predicted band edge
RETRY_STEP   = 0.010               # V, vint move past which a point is read again


def log(text):
    print(text, file=sys.stderr)


# ---------------------------------------------------------------------------
# Bands in which each ratio can lock
# ---------------------------------------------------------------------------
# A band can lock a ratio when its search window holds the ratio's target,
# since the search stops only there. The probed bands' frequencies at both
# taps are interpolated over the bands to find those bands and their vint,
# and the gain runs then check each one at its own operating point.
#
# Every probe window starts the ring afresh from its own operating point
# (vco_range.run_groups), so no window waits for the ring to settle after a
# step of vint. A probe reads the period from the ring's first rise, which
# runs fast by up to 0.3 %, well inside MARGIN. The gains at each point come
# from vco_range.ring_gains, as in every other bench.
def probe(corner, window, seed):
    """Frequency in Hz of each probed band at PROBE_SHARES of the search window."""
    levels = [window[0] + share * (window[1] - window[0]) for share in PROBE_SHARES]
    groups = []
    for band in PROBE_BANDS:
        step = vco_range.step_ps_for(vco_range.planned_ghz(band, vco_range.WINDOW_HIGH))
        windows = {}
        for k, level in enumerate(levels):
            rate = PROBE_RATE * vco_range.planned_ghz(band, level / corner.vdd)
            stop = vco_range.ENDING_SHARE * (PROBE_LEAD + 1) / rate
            windows[k] = (level, 0.0, step, stop, 1)
        groups.append((f"probe_b{band:02d}", band, None, windows))
    found = vco_range.run_groups(corner, groups, seed, first_rise=True)
    return {band: tuple(found[f"probe_b{band:02d}"][k][0] * 1e9 for k in range(len(levels)))
            for band in PROBE_BANDS}


def predicted(probed, target, window):
    """{band: vint} for every band whose interpolated search range holds
    TARGET within MARGIN. Each probed level is interpolated over the bands,
    and vint piecewise linearly between the levels (evenly spread across the
    window, both taps included), held inside the window."""
    bands = sorted(probed)
    if len(bands) < 2:
        raise spice.SpiceError("at least two probed bands are needed")
    count = len(probed[bands[0]])
    if count < 2 or any(len(probed[band]) != count for band in bands):
        raise spice.SpiceError("every probed band needs the same two or more levels")
    degree = min(3, len(bands) - 1)
    every = np.arange(deck.BANDS)
    table = np.column_stack([
        np.polyval(np.polyfit(bands, [probed[band][level] for band in bands], degree), every)
        for level in range(count)])
    if np.any(np.diff(table, axis=1) <= 0):
        raise spice.SpiceError("a band does not rise across the search window")
    shares = np.linspace(0.0, 1.0, count)
    found = {}
    for band in every:
        if table[band, 0] - MARGIN <= target <= table[band, -1] + MARGIN:
            share = float(np.interp(target, table[band], shares))
            found[int(band)] = window[0] + share * (window[1] - window[0])
    return found


# ---------------------------------------------------------------------------
# Operating points
# ---------------------------------------------------------------------------
def operating_points(corner, window):
    """{key: (band, vint, target)} and {key: vco_range.Gains} for every band
    that holds a ratio's target inside the search window."""
    seed = vco_range.seeds(corner, [None])
    probed = probe(corner, window, seed)
    tried = {}
    for ratio, target in fit.targets().items():
        for band, vint in predicted(probed, target, window).items():
            tried[f"n{ratio:02d}_b{band:02d}"] = (band, vint, target)

    points, gains = {}, {}
    for attempt in range(3):
        measured = vco_range.ring_gains(corner, tried, seed)
        log(f"gain runs, attempt {attempt + 1}: {len(tried)} points, "
            f"{fit.children_cpu():.0f} s of ngspice cpu so far")
        again = {}
        for key, (band, vint, target) in tried.items():
            vint_target = vint + (target - measured[key].hertz) / measured[key].ki
            if not window[0] <= vint_target <= window[1]:
                continue
            if abs(vint_target - vint) > RETRY_STEP:
                again[key] = (band, vint_target, target)
                continue
            points[key] = (band, vint_target, target)
            gains[key] = measured[key]
        if not again:
            break
        tried = again
    else:
        raise spice.SpiceError(f"operating points not found within {RETRY_STEP * 1e3:g} mV: "
                               f"{sorted(again)}")
    for ratio in fit.targets():
        if not any(key.startswith(f"n{ratio:02d}_") for key in points):
            raise spice.SpiceError(f"no band holds N = {ratio} inside the search window")
    return points, gains


# ---------------------------------------------------------------------------
# Closed-form loop at each point
# ---------------------------------------------------------------------------
def figures(model, points, gains, delay=0.5):
    """Rows of (key, bandwidth, phase margin, crossover, Kp, Ki) in Hz and
    degrees, one for each operating point."""
    rows = []
    for key, (band, vint, target) in points.items():
        ratio = int(key[1:3])
        kp, ki = gains[key].kp, gains[key].ki
        p = fit.loop_at(model, ratio, kp, ki, delay=delay)
        gain = loop.open_loop(p)
        margin = loop.phase_margin(gain)
        row = (key, loop.bandwidth(gain), margin, loop.crossover(gain), kp, ki)
        rows.append(row)
        log(f"N = {ratio:2d}, band {band:2d}, vint {vint:.4f} V: Kp {kp / 1e9:.3f} GHz/V, "
            f"Ki {ki / 1e9:.3f} GHz/V, Ip {p.ip * 1e6:.2f} uA, Ii {p.ii * 1e6:.3f} uA, "
            f"crossover {row[3] / 1e6:.2f} MHz, bandwidth {row[1] / 1e6:.2f} MHz, "
            f"phase margin {margin:.1f} deg")
    return rows


def summary(rows):
    """Least and greatest bandwidth and least phase margin over ROWS."""
    if not rows:
        raise spice.SpiceError("no operating point to judge")
    return (min(row[1] for row in rows), max(row[1] for row in rows),
            min(row[2] for row in rows))


def main():
    corner = spice.corner_from_env()
    blocks = fit.measure_blocks(corner, fit.USED_CODES, idle=False, lock=False)
    model = deck.Model(
        name=corner.name, vdd=corner.vdd, temp=corner.temp, ring=None,
        pumps=deck.Pumps(prop_up=blocks.prop_up, prop_down=blocks.prop_down,
                         int_up=blocks.int_up, int_down=blocks.int_down, r=blocks.r,
                         cp=blocks.cp, cint=blocks.cint),
        window=deck.Window(search=blocks.search, lock=blocks.lock))
    points, gains = operating_points(corner, blocks.search)
    rows = figures(model, points, gains)
    lowest, highest, margin = summary(rows)

    emit = spice.emit
    emit("bandwidth_min_mhz", lowest / 1e6)
    emit("bandwidth_max_mhz", highest / 1e6)
    emit("phase_margin_deg", margin)
    emit("points", len(rows))
    emit("r_kohm", blocks.r / 1e3)
    emit("cp_ff", blocks.cp * 1e15)
    emit("cint_pf", blocks.cint * 1e12)
    for key, bandwidth, margin, crossover, kp, ki in rows:
        emit(f"bandwidth_mhz_{key}", bandwidth / 1e6)
        emit(f"phase_margin_deg_{key}", margin)
        emit(f"kp_ghz_v_{key}", kp / 1e9)
        emit(f"ki_ghz_v_{key}", ki / 1e9)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    main()
