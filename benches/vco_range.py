# ---------------------------------------------------------------------------
# vco_range.py  Band range, overlap, drift and gains of the oscillator
# ---------------------------------------------------------------------------

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import numpy as np

from tarvik import measure, spice

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
BANDS          = 16
WINDOW_LOW     = 0.42          # search window, fraction of vdd
WINDOW_HIGH    = 0.58
LOCK_LOW       = 0.30          # lock window, fraction of vdd
LOCK_HIGH      = 0.70
SEARCH_LEVELS  = (WINDOW_LOW, 0.5, WINDOW_HIGH)
LOCK_LEVELS    = (LOCK_LOW, 0.36, WINDOW_LOW, 0.5, WINDOW_HIGH, 0.64, LOCK_HIGH)
EXTREMES       = (-40.0, 125.0)
GAIN_RADIUS    = 0.020         # V, from an operating point to each gain window
GAIN_WINDOWS   = {                                  # (vint, vprop) on the circle, in radii
    "int_high":  (1.0, 0.0),
    "prop_high": (-0.5, 0.75 ** 0.5),
    "prop_low":  (-0.5, -(0.75 ** 0.5)),
}
GAIN_STEPS     = 130           # time steps a cycle at the target
GAIN_RATE      = 0.93          # slowest expected share of the target
GAIN_PERIODS   = 1             # whole periods read in each gain window
TARGETS_GHZ    = {8: 2.5, 10: 3.125, 12: 3.75, 16: 5.0}
NOT_REACHED_MV = -1000.0       # drift margin of a band that never reaches its frequency
HELD_MARGIN    = 0.015         # share of a target, see own_sweep_bands
WORKERS        = 2

START_NS       = 0.25          # ring start-up before the first window
SETTLE_NS      = 0.25          # ahead of every window
SETTLE_NS_PER_V = 6.0          # added per volt of the step into a window
PERIODS        = 1             # whole periods measured per window of a sweep
FINE_PERIODS   = 3             # in runs whose steps are all FINE_STEP or less
FINE_STEP      = 0.045         # V, below the sweeps' 0.08 vdd at the lowest supply
EDGE_PS        = 20            # vint and vprop steps
STEPS          = 50            # time steps a cycle at the fastest expected rate
LONGEST_STEP   = 8.0           # ps
SLOW_SHARE     = 0.8           # slowest expected share of the band plan
FAST_SHARE     = 1.0           # fastest expected share of the band plan

SEED_BAND      = 8             # band of the seed operating point
SEED_LEVEL     = 0.5           # fraction of vdd
UNSEEDED       = ("xvco.xb",)  # band units, whose nodes differ from band to band
START_PERIODS  = 1.0           # periods from a start to the first measured crossing
NEIGHBOUR_SHARE = 0.93         # slowest share of a rate scaled from a measured one
OTHER_SHARE    = 0.9           # slowest share of a rate from the other temperature
ENDING_SHARE   = 1.03          # window length over the expected last crossing
RETRIES        = 2             # longer runs of a window that ends too soon
RETRY_STRETCH  = 1.6           # length of each over the last
STOP_GUARD_PS  = 0.1           # end of a window where its early stop is held off
SHORT_STEPS_PS = (6.0, 4.0)    # longest steps of a group deck run again, see run_group


def log(text):
    print(text, file=sys.stderr)


# ---------------------------------------------------------------------------
# Stepped runs
# ---------------------------------------------------------------------------
# One ring run steps vint and vprop through its windows. The model's stored
# operating point comes from such a run. Every window of this bench and
# every gain window is restarted instead (below).

def planned_ghz(band, fraction):
    """Band plan at the typical corner, used only to size windows and steps."""
    return 1.7 + 0.35 * band + 7.0 * 0.7 * (fraction - WINDOW_LOW)


def settle_for(levels, offsets):
    """Settling time in ns ahead of each window, from the larger of the vint
    and vprop steps into it. The first window follows the operating point."""
    steps = [0.0] + [max(abs(level - last_level), abs(offset - last_offset))
                     for last_level, level, last_offset, offset
                     in zip(levels, levels[1:], offsets, offsets[1:])]
    return [SETTLE_NS + SETTLE_NS_PER_V * step for step in steps]


def periods_for(levels, offsets):
    """Whole periods measured per window. Runs of small steps measure small
    frequency differences, so they average over more periods."""
    steps = [abs(b - a) for series in (levels, offsets) for a, b in zip(series, series[1:])]
    return FINE_PERIODS if max(steps, default=0.0) <= FINE_STEP + 1e-12 else PERIODS


def schedule(windows, slowest_ghz, settle_ns=SETTLE_NS, fastest_ghz=None, periods=PERIODS):
    """Window start and stop times in ns for a list of held levels.

    Each window holds PERIODS + 1 periods at SLOW_SHARE of its expected
    rate after settling for SETTLE_NS, one time or one per window. The rate is taken as rising linearly with the
    level from SLOWEST_GHZ at the lowest to FASTEST_GHZ at the highest, or
    as SLOWEST_GHZ throughout when FASTEST_GHZ is not given."""
    levels = np.asarray(windows, dtype=float)
    rates = np.full(levels.size, float(slowest_ghz))
    span = levels.max() - levels.min() if levels.size else 0.0
    if fastest_ghz is not None and span > 0:
        rates += (fastest_ghz - slowest_ghz) * (levels - levels.min()) / span
    settles = np.broadcast_to(np.asarray(settle_ns, dtype=float), levels.shape)
    spans = []
    time = START_NS
    for rate, settle in zip(rates, settles):
        length = settle + (periods + 1) / (SLOW_SHARE * rate)
        spans.append((time, time + length))
        time += length
    return spans, time


def pwl(levels, spans):
    """Piecewise-linear source text holding each level over its window."""
    points = [(0.0, levels[0])]
    for (start, _), level in zip(spans[1:], levels[1:]):
        points.append((start * 1e-9, points[-1][1]))
        points.append((start * 1e-9 + EDGE_PS * 1e-12, level))
    return "PWL(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def step_ps_for(fastest_ghz):
    return min(LONGEST_STEP, 1e3 / (FAST_SHARE * fastest_ghz * STEPS))


def circuit_text(corner, band, temp, vint, vprop, nodeset=None):
    """Bias block and ring with their loads, VINT and VPROP (less vmid) given
    as source values, and NODESET as .nodeset lines."""
    bits = [(band >> k) & 1 for k in range(4)]
    band_sources = "\n".join(
        f"Vband{k}   band{k}  0  {bit * corner.vdd:.4f}" for k, bit in enumerate(bits))
    seeds = sorted((nodeset or {}).items())
    nodeset_text = "\n".join(
        ("+ " if k else ".nodeset ") + " ".join(f"v({node})={volts:.9g}"
                                                 for node, volts in seeds[k:k + 6])
        for k in range(0, len(seeds), 6))
    return f"""{spice.preamble(corner, temp)}
* ---------------------------------------------------------------------------
* Supplies and blocks
* ---------------------------------------------------------------------------
Vbias    vdd_bias 0  {corner.vdd:.4f}
Vring    vdd_vco  0  {corner.vdd:.4f}
Vwide    wide     0  0
Xbias    vdd_bias 0 wide nbias pbias nref vmid vth_high vth_low bias
Xvco     vdd_vco 0 nref settle vprop vint vmid band0 band1 band2 band3 out vco

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------
Vsettle  settle   0  {corner.vdd:.4f}
{band_sources}
Vint     vint     0  {vint}
Vprop    vprop    vmid {vprop}

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
Cdiv     out      0  1f
Cwout    out      0  {{2f*wire_scale}}
Cwnref   nref     0  {{2f*wire_scale}}
Cwvmid   vmid     0  {{2f*wire_scale}}
Cwnbias  nbias    0  {{2f*wire_scale}}
Cwpbias  pbias    0  {{2f*wire_scale}}
Cwthhi   vth_high 0  {{2f*wire_scale}}
Cwthlo   vth_low  0  {{2f*wire_scale}}
Cwvint   vint     0  {{1f*wire_scale}}
Cwvprop  vprop    0  {{1f*wire_scale}}

* The ring sits at its metastable point after the operating point, so one
* node is held low there to start it.
.ic v(xvco.ring1)=0
{nodeset_text}
"""


def build_deck(corner, name, band, vint_levels, vprop_offsets, fastest_ghz,
               slowest_ghz, temp=None, settle_ns=SETTLE_NS, periods=PERIODS):
    spans, stop_ns = schedule(vint_levels, slowest_ghz, settle_ns, fastest_ghz, periods)
    step_ps = step_ps_for(fastest_ghz)
    deck = f"""* vco_range {name}
{circuit_text(corner, band, temp, pwl(vint_levels, spans), pwl(vprop_offsets, spans))}.control
tran {step_ps:.4f}p {stop_ns:.4f}n 0 {step_ps:.4f}p
wrdata {name}.dat v(out) i(Vring)
echo tarvik_run_complete
.endc
.end
"""
    return deck, spans


def window_results(corner, directory, name, spans, settle_ns=SETTLE_NS):
    """Frequency in GHz and vco supply current in uA for each window, over
    the whole periods after its settling time (one time or one per window)."""
    time, (out, current) = spice.read_wrdata(directory / f"{name}.dat")
    settles = np.broadcast_to(np.asarray(settle_ns, dtype=float), (len(spans),))
    results = []
    for (start, stop), settle in zip(spans, settles):
        inside = (time >= (start + settle) * 1e-9) & (time <= stop * 1e-9)
        if np.count_nonzero(inside) < 2:
            raise spice.SpiceError(f"{name}: window at {start:.2f} ns holds no data")
        window_time, window_out = time[inside], out[inside]
        try:
            rises = measure.crossings(window_time, window_out, 0.5 * corner.vdd, "rise")
        except ValueError as problem:
            raise spice.SpiceError(f"{name}: window at {start:.2f} ns: {problem}") from None
        if rises.size < 2:
            raise spice.SpiceError(f"{name}: window at {start:.2f} ns holds no whole period")
        hertz = (rises.size - 1) / (rises[-1] - rises[0])
        milliwatt = measure.power_mw(time, current, corner.vdd, rises[0], rises[-1])
        results.append((hertz * 1e-9, milliwatt / corner.vdd * 1e3))
    return results


def job(corner, name, band, levels, offsets, fastest, slowest, temp):
    """((deck, name, directory), (spans, settle)) of one run."""
    directory = corner.directory / name
    settle = settle_for(levels, offsets)
    deck, spans = build_deck(corner, name, band, levels, offsets, fastest,
                             slowest, temp, settle, periods_for(levels, offsets))
    return (deck, name, directory), (spans, settle)


def simulate(corner, runs, make_job=None):
    """Runs (name, band, vint levels, vprop offsets, fastest, slowest, temp)
    and returns {name: [(GHz, uA), ...]}. MAKE_JOB(corner, run) builds each
    job in place of job()."""
    jobs = [make_job(corner, run) if make_job else job(corner, *run) for run in runs]
    spice.run_many([item for item, _ in jobs], WORKERS)
    return {name: window_results(corner, directory, name, spans, settle)
            for (_, name, directory), (spans, settle) in jobs}


# ---------------------------------------------------------------------------
# Restarted windows
# ---------------------------------------------------------------------------
# Every window below starts the ring afresh from its own operating point, so
# it needs no settling after a step of vint or vprop. The period that ends on
# the second rising edge runs fast by up to 0.3 %, so the readings begin at
# the first crossing after the first rising edge, about START_PERIODS in.
# Each operating point starts from a nodeset, the initial solution of one
# band at the same temperature, which takes it from about 800 Newton
# iterations to about 50. The band units are left out of the nodeset,
# because their nodes move with the band and a nodeset that holds them fails
# to converge. The windows keep the time step of the stepped runs above.
#
# A window is sized for the slowest rate it may see, so it mostly runs on
# past its last read crossing. Each one therefore stops at the first falling
# crossing of out after half a slowest period before its end, which at that
# rate lies past the last rising edge that the reading needs.
#
# The stop is held off over the last STOP_GUARD_PS of a window. A stop that
# falls due on a transient's final point ends that transient normally but
# stays pending in ngspice, and ends the next window's transient at its
# first point. A ring slower than its window was sized for can put its
# falling crossing there (doc/failures).

def window_stop_ns(rate_ghz, periods):
    """Length of a restarted window that measures PERIODS at RATE_GHZ."""
    return ENDING_SHARE * (START_PERIODS + periods) / rate_ghz


def early_stop_ns(stop_ns, periods):
    """Time after which a window of STOP_NS that reads PERIODS stops on
    the next falling crossing."""
    return stop_ns * (1.0 - 0.5 / (ENDING_SHARE * (START_PERIODS + periods)))


def seed_deck(corner, name, temp):
    return f"""* vco_range {name}
{circuit_text(corner, SEED_BAND, temp, f"{SEED_LEVEL * corner.vdd:.6f}", 0)}
.control
tran 1p 1p 0 1p
echo tarvik_run_complete
.endc
.end
"""


def seed_solution(log):
    """Node voltages of the initial transient solution in an ngspice log."""
    if "Initial Transient Solution" not in log:
        raise spice.SpiceError("the seed run printed no initial solution")
    table = log.split("Initial Transient Solution", 1)[1]
    found = {}
    for line in table.splitlines():
        words = line.split()
        if len(words) != 2 or "#" in words[0]:
            if found and not words:
                break
            continue
        try:
            found[words[0].lower()] = float(words[1])
        except ValueError:
            continue
    fixed = {"vdd_bias", "vdd_vco", "wide", "settle", "vint",
             "band0", "band1", "band2", "band3"}
    seed = {node: volts for node, volts in found.items()
            if node not in fixed and not node.startswith(UNSEEDED)}
    if len(seed) < 20:
        raise spice.SpiceError(f"the seed run gave only {len(seed)} node voltages")
    return seed


def seeds(corner, temps):
    """{temp: nodeset} for the given temperatures, None being the corner's own."""
    jobs = [(seed_deck(corner, f"seed{k}", temp), f"seed{k}", corner.directory / f"seed{k}")
            for k, temp in enumerate(temps)]
    logs = spice.run_many(jobs, WORKERS)
    return {temp: seed_solution(log) for temp, log in zip(temps, logs)}


def group_deck(corner, name, band, windows, temp, nodeset, longest_ps=None):
    """WINDOWS are (vint V, vprop offset V, step ps, stop ns, periods), each
    with its own band as a sixth entry or in BAND otherwise. No window steps
    longer than LONGEST_PS when it is given."""
    lines = []
    for k, (level, offset, step_ps, stop_ns, periods, *own) in enumerate(windows):
        if longest_ps is not None:
            step_ps = min(step_ps, longest_ps)
        if own:
            lines += [f"alter vband{bit} dc = {((own[0] >> bit) & 1) * corner.vdd:.4f}"
                      for bit in range(4)]
        lines += [f"alter vint dc = {level:.6f}",
                  f"alter vprop dc = {offset:.6f}",
                  f"stop when v(elapsed) > {early_stop_ns(stop_ns, periods):.6f} "
                  f"when v(elapsed) < {stop_ns - STOP_GUARD_PS * 1e-3:.6f} "
                  f"when v(out) < {0.5 * corner.vdd:.6f}",
                  f"tran {step_ps:.4f}p {stop_ns:.4f}n 0 {step_ps:.4f}p",
                  "delete all",
                  f"wrdata {name}_{k}.dat v(out) i(Vring)"]
    control = "\n".join(lines)
    return f"""* vco_range {name}
{circuit_text(corner, band, temp, f"{SEED_LEVEL * corner.vdd:.6f}", 0, nodeset)}
* Elapsed time in ns for the early stop. A stop condition on time itself
* places a breakpoint there and moves every later time point.
Velapsed elapsed  0  pwl(0 0 1u 1000)

.control
{control}
echo tarvik_run_complete
.endc
.end
"""


def cubic_crossings(time, signal, level, edge):
    """Crossings of LEVEL on EDGE, each refined from the linear one by the
    cubic through the four samples nearest to it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    linear = measure.crossings(time, signal, level, edge)
    if time.size < 4:
        raise ValueError(f"{time.size} samples, at least 4 are needed")
    found = []
    for estimate in linear:
        after = int(np.searchsorted(time, estimate, side="right"))
        first = min(max(after - 2, 0), time.size - 4)
        span = time[first:first + 4] - estimate
        coefficients = np.polyfit(span, signal[first:first + 4] - level, 3)
        roots = np.roots(coefficients)
        low, high = time[max(after - 1, 0)] - estimate, time[min(after, time.size - 1)] - estimate
        inside = [root.real for root in roots
                  if abs(root.imag) <= 1e-6 * (high - low) and low <= root.real <= high]
        if not inside:
            raise ValueError(f"no cubic crossing near {estimate:.6e} s")
        found.append(estimate + min(inside, key=abs))
    return np.array(found)


def restarted_reading(corner, path, periods, first_rise=False, cubic=False):
    """(GHz, uA) over PERIODS whole periods after the first rising edge of a
    restarted window, or from that edge on with FIRST_RISE. CUBIC refines
    every crossing by cubic_crossings()."""
    name = path.stem
    time, (out, current) = spice.read_wrdata(path)
    edges_of = cubic_crossings if cubic else measure.crossings
    try:
        rises = edges_of(time, out, 0.5 * corner.vdd, "rise")
        falls = edges_of(time, out, 0.5 * corner.vdd, "fall")
    except ValueError as problem:
        raise spice.SpiceError(f"{name}: {problem}") from None
    if rises.size == 0:
        raise spice.SpiceError(f"{name}: holds no whole period")
    if first_rise:
        edges = [rises]
    else:
        edges = [rises[rises > rises[0]], falls[falls > rises[0]]]
    edges = [found for found in edges if found.size > periods]
    if not edges:
        raise spice.SpiceError(f"{name}: holds no whole period")
    first = min(edges, key=lambda found: found[0])
    start, stop = first[0], first[periods]
    milliwatt = measure.power_mw(time, current, corner.vdd, start, stop)
    return periods / (stop - start) * 1e-9, milliwatt / corner.vdd * 1e3


def run_group(make_deck, name, directory):
    """Runs the deck MAKE_DECK(longest step in ps) builds, None keeping each
    window's own step. From its nodeset at ff, -40 C and wire_scale 1,
    Newton failed a few hundred ps into a band 0 window at 8 ps (time step
    too small at nbias) and finished at 6 and at 4 ps, so that failure alone
    runs the deck again at each of SHORT_STEPS_PS in turn. A step that
    shortens no window is skipped."""
    tried = []
    for longest in (None,) + SHORT_STEPS_PS:
        deck = make_deck(longest)
        if deck in tried:
            continue
        if tried:
            log(f"{name}: time step too small, again with steps of {longest:g} ps at most")
        tried.append(deck)
        try:
            return spice.run(deck, name, directory)
        except spice.SpiceError as problem:
            if "timestep too small" not in str(problem).lower():
                raise
    raise spice.SpiceError(f"{name}: time step too small with steps of "
                           f"{SHORT_STEPS_PS[-1]:g} ps at most")


def run_groups(corner, groups, seed, first_rise=False, cubic=False):
    """Runs GROUPS, each (name, band, temp, {key: window}), and returns
    {name: {key: (GHz, uA)}}, read as restarted_reading with FIRST_RISE and
    CUBIC. A window that ends before its periods is run again with a longer
    window, RETRIES times at most."""
    found = {name: {} for name, _, _, _ in groups}
    pending = groups
    for attempt in range(RETRIES + 1):
        jobs = []
        for name, band, temp, windows in pending:
            label = name if attempt == 0 else f"{name}_retry{attempt}"
            keys = list(windows)

            def make_deck(longest, label=label, band=band, temp=temp, windows=windows,
                          keys=keys):
                return group_deck(corner, label, band, [windows[key] for key in keys],
                                  temp, seed[temp], longest)

            jobs.append(((make_deck, label, corner.directory / label),
                         (name, band, temp, windows, keys)))
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [pool.submit(run_group, *job) for job, _ in jobs]
            for future in futures:
                future.result()
        short = []
        for (_, label, directory), (name, band, temp, windows, keys) in jobs:
            again = {}
            for k, key in enumerate(keys):
                periods = windows[key][4]
                try:
                    found[name][key] = restarted_reading(
                        corner, directory / f"{label}_{k}.dat", periods, first_rise, cubic)
                except spice.SpiceError as problem:
                    if "whole period" not in str(problem) or attempt == RETRIES:
                        raise
                    log(f"{problem}; again with a longer window")
                    window = windows[key]
                    again[key] = window[:3] + (RETRY_STRETCH * window[3],) + window[4:]
            if again:
                short.append((name, band, temp, again))
        if not short:
            break
        pending = short
    return found


# ---------------------------------------------------------------------------
# Ring gains at an operating point
# ---------------------------------------------------------------------------
# Every bench reads Kp and Ki here. Three restarted windows lie 120 degrees
# apart on a circle of GAIN_RADIUS about the operating point in the plane of
# vint and vprop, and the plane through their frequencies gives both gains
# and the frequency at the point. Each window reads one period from the
# first falling edge after the first rise. Every crossing is refined by a
# cubic through the four nearest samples, because linear interpolation
# alone moves single periods from one to the next by up to 0.27 MHz at 115
# steps a cycle, 2 % of what 10 mV of vprop moves the ring at ff
# (doc/failures). The points share WORKERS decks, each window with its own
# band.

class Gains(NamedTuple):
    hertz: float
    kp: float                  # Hz/V
    ki: float                  # Hz/V
    supply_ua: float


def gain_windows(band, vint, target_hertz):
    """{window: (vint V, vprop offset V, step ps, stop ns, periods, band)}
    about VINT for a ring near TARGET_HERTZ."""
    ghz = target_hertz * 1e-9
    step = 1e3 / (GAIN_STEPS * ghz)
    stop = window_stop_ns(GAIN_RATE * ghz, GAIN_PERIODS)
    return {name: (vint + GAIN_RADIUS * level, GAIN_RADIUS * offset, step, stop,
                   GAIN_PERIODS, band)
            for name, (level, offset) in GAIN_WINDOWS.items()}


def gain_reading(key, readings):
    """Gains at operating point KEY from READINGS, {window: (GHz, uA)} of
    the GAIN_WINDOWS."""
    missing = [name for name in GAIN_WINDOWS if readings.get(name) is None]
    if missing:
        raise spice.SpiceError(f"{key}: gain windows {missing} are missing")
    ghz = spice.entries([readings[name][0] for name in GAIN_WINDOWS],
                        f"gain window frequency at {key}", above=0.0)
    microamps = spice.entries([readings[name][1] for name in GAIN_WINDOWS],
                              f"gain window supply current at {key}", above=0.0)
    design = np.array([[1.0, GAIN_RADIUS * level, GAIN_RADIUS * offset]
                       for level, offset in GAIN_WINDOWS.values()])
    centre, ki, kp = np.linalg.lstsq(design, ghz * 1e9, rcond=None)[0]
    # a gain that moves the frequency by under a millionth across a window is dead
    if min(kp, ki) * GAIN_RADIUS <= 1e-6 * centre:
        raise spice.SpiceError(f"ring gains of the wrong sign or dead at {key}: "
                               f"Kp {kp:.4g}, Ki {ki:.4g} Hz/V")
    return Gains(hertz=float(centre), kp=float(kp), ki=float(ki),
                 supply_ua=float(np.mean(microamps)))


def ring_gains(corner, points, seed, temp=None, prefix="gain"):
    """{key: Gains} at each (band, vint, target Hz) of POINTS at TEMP, every
    window restarted from SEED ({temp: nodeset})."""
    keys = list(points)
    groups = []
    for deck in range(min(WORKERS, len(keys))):
        windows = {(key, name): window for key in keys[deck::WORKERS]
                   for name, window in gain_windows(*points[key]).items()}
        groups.append((f"{prefix}{deck}", points[keys[deck]][0], temp, windows))
    found = {}
    for name, readings in run_groups(corner, groups, seed, cubic=True).items():
        for (key, window), reading in readings.items():
            found.setdefault(key, {})[window] = reading
    return {key: gain_reading(key, found.get(key, {})) for key in keys}


# ---------------------------------------------------------------------------
# Operating point of a ratio
# ---------------------------------------------------------------------------
def vint_for(target_ghz, fractions, frequencies, vdd):
    """vint in volts where a band reaches TARGET_GHZ, by linear interpolation
    through its measured points (extrapolated past either end)."""
    volts = np.asarray(fractions) * vdd
    ghz = np.asarray(frequencies)
    if volts.shape != ghz.shape:
        raise spice.SpiceError(f"{volts.size} levels but {ghz.size} frequencies")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(ghz))):
        raise spice.SpiceError("a level or a frequency is not finite")
    if np.any(np.diff(ghz) <= 0):
        raise spice.SpiceError("frequency does not rise with vint")
    if target_ghz <= ghz[0]:
        k = 0
    elif target_ghz >= ghz[-1]:
        k = len(ghz) - 2
    else:
        k = int(np.searchsorted(ghz, target_ghz)) - 1
    slope = (ghz[k + 1] - ghz[k]) / (volts[k + 1] - volts[k])
    return volts[k] + (target_ghz - ghz[k]) / slope


# ---------------------------------------------------------------------------
# Lock window: gain flatness and drift margin
# ---------------------------------------------------------------------------
def _curve(fractions, frequencies):
    levels = np.asarray(fractions, dtype=float)
    ghz = np.asarray(frequencies, dtype=float)
    if levels.ndim != 1 or levels.shape != ghz.shape or levels.size < 2:
        raise spice.SpiceError(f"{levels.size} levels but {ghz.size} frequencies")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(ghz))):
        raise spice.SpiceError("a level or a frequency is not finite")
    if np.any(np.diff(levels) <= 0):
        raise spice.SpiceError("levels do not rise")
    if np.any(np.diff(ghz) <= 0):
        raise spice.SpiceError("frequency does not rise with vint")
    return levels, ghz


def ki_ratios(fractions, frequencies):
    """Slope of each segment of a band's curve over the slope between the
    search window's edges."""
    levels, ghz = _curve(fractions, frequencies)
    edges = [np.flatnonzero(np.isclose(levels, edge)) for edge in (WINDOW_LOW, WINDOW_HIGH)]
    if any(found.size != 1 for found in edges):
        raise spice.SpiceError("the curve does not hold both edges of the search window")
    low, high = edges[0][0], edges[1][0]
    middle = (ghz[high] - ghz[low]) / (levels[high] - levels[low])
    return np.diff(ghz) / np.diff(levels) / middle


def level_reaching(target_ghz, fractions, frequencies):
    """Fraction of vdd at which a band's curve reaches TARGET_GHZ, by linear
    interpolation between its points, or None when it never does."""
    levels, ghz = _curve(fractions, frequencies)
    if not np.isfinite(target_ghz):
        raise spice.SpiceError("target frequency is not finite")
    if target_ghz < ghz[0] or target_ghz > ghz[-1]:
        return None
    return float(np.interp(target_ghz, ghz, levels))


def drift_margin_mv(start, other, start_fractions, other_fractions, vdd):
    """Least distance in mV between the lock window's taps and the vint that
    holds, at the other temperature, the frequency that START gives at
    either edge of the search window. START is a band's curve at the start
    temperature over START_FRACTIONS, which hold both edges, and OTHER its
    curve at the other temperature over OTHER_FRACTIONS, which span the lock
    window."""
    start_levels, start_ghz = _curve(start_fractions, start)
    levels, _ = _curve(other_fractions, other)
    if levels[0] > LOCK_LOW + 1e-9 or levels[-1] < LOCK_HIGH - 1e-9:
        raise spice.SpiceError("the levels do not span the lock window")
    margins = []
    for edge in (WINDOW_LOW, WINDOW_HIGH):
        found = np.flatnonzero(np.isclose(start_levels, edge))
        if found.size != 1:
            raise spice.SpiceError(f"the start curve has no point at {edge} vdd")
        level = level_reaching(start_ghz[found[0]], other_fractions, other)
        if level is None or not LOCK_LOW <= level <= LOCK_HIGH:
            margins.append(NOT_REACHED_MV)
        else:
            margins.append(1e3 * vdd * min(level - LOCK_LOW, LOCK_HIGH - level))
    return min(margins)


def drift_bands(lows, highs, targets, margin=0.0):
    """Bands whose search window holds one of TARGETS, by MARGIN of that
    target inside either edge."""
    lows, highs = np.asarray(lows, dtype=float), np.asarray(highs, dtype=float)
    if lows.shape != highs.shape or not np.all(np.isfinite(lows) & np.isfinite(highs)):
        raise spice.SpiceError("band edges are missing or not finite")
    return [band for band in range(lows.size)
            if any(lows[band] + margin * target <= target <= highs[band] - margin * target
                   for target in targets)]


def own_sweep_bands(held, far_lows, far_highs, targets):
    """Bands of HELD to sweep over the lock window at this temperature,
    given their readings at the other extreme at the search window's edges.

    The run at the other extreme sweeps this temperature's lock window over
    the bands that hold a target there by its own search sweep, whose step
    differs from that of the lock sweep. The two read one band at one level
    up to 0.52 % apart, so a band is left to that run only when it holds a
    target there by HELD_MARGIN of the target, and is swept here otherwise."""
    if len(far_lows) != len(held) or len(far_highs) != len(held):
        raise spice.SpiceError("readings at the other extreme do not match the held bands")
    clear = drift_bands(far_lows, far_highs, targets, HELD_MARGIN)
    return [band for k, band in enumerate(held) if k not in clear]


def other_extreme(temp):
    """The temperature extreme farther from TEMP."""
    cold, hot = EXTREMES
    return hot if abs(temp - cold) < abs(temp - hot) else cold


# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------
def search_sweep(corner, seed):
    """Each band's frequency at the search window's levels, [band, level] in GHz.
    The end bands at vmid size the other bands' vmid windows, and each
    band's vmid reading sizes its windows at the edges."""
    vdd = corner.vdd
    steps = [step_ps_for(planned_ghz(band, WINDOW_HIGH)) for band in range(BANDS)]

    def at_vmid(bands, rates):
        return run_groups(corner, [
            (f"mid{band:02d}", band, None,
             {0.5: (0.5 * vdd, 0.0, steps[band], window_stop_ns(rate, PERIODS), PERIODS)})
            for band, rate in zip(bands, rates)], seed)

    ends = (0, BANDS - 1)
    middle = at_vmid(ends, [SLOW_SHARE * planned_ghz(band, 0.5) for band in ends])
    shares = [middle[f"mid{band:02d}"][0.5][0] / planned_ghz(band, 0.5) for band in ends]
    inner = range(1, BANDS - 1)
    middle.update(at_vmid(inner, [NEIGHBOUR_SHARE * planned_ghz(band, 0.5)
                                  * np.interp(band, ends, shares) for band in inner]))

    groups = []
    for band in range(BANDS):
        vmid_ghz = middle[f"mid{band:02d}"][0.5][0]
        windows = {}
        for fraction in (WINDOW_LOW, WINDOW_HIGH):
            rate = (NEIGHBOUR_SHARE * vmid_ghz * planned_ghz(band, fraction)
                    / planned_ghz(band, 0.5))
            windows[fraction] = (fraction * vdd, 0.0, steps[band],
                                 window_stop_ns(rate, PERIODS), PERIODS)
        groups.append((f"edge{band:02d}", band, None, windows))
    edges = run_groups(corner, groups, seed)
    return np.array([[edges[f"edge{band:02d}"][WINDOW_LOW][0],
                      middle[f"mid{band:02d}"][0.5][0],
                      edges[f"edge{band:02d}"][WINDOW_HIGH][0]] for band in range(BANDS)])


def expected_ghz(fraction, curve):
    """A band's frequency at FRACTION, on the straight line through its search
    window readings."""
    slope, offset = np.polyfit(SEARCH_LEVELS, curve, 1)
    return slope * fraction + offset


def lock_groups(prefix, table, bands, temp, share, vdd):
    """Restarted sweeps of the lock window for BANDS at TEMP, each window
    sized for SHARE of the band's search-window line at this temperature."""
    groups = []
    for band in bands:
        step = step_ps_for(planned_ghz(band, LOCK_HIGH))
        windows = {}
        for fraction in LOCK_LEVELS:
            rate = share * expected_ghz(fraction, table[band])
            windows[fraction] = (fraction * vdd, 0.0, step,
                                 window_stop_ns(rate, PERIODS), PERIODS)
        groups.append((f"{prefix}{band:02d}", band, temp, windows))
    return groups


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def band_range(lows, highs):
    """Lowest frequency at the search window's low edge and highest at its
    high edge, over the bands."""
    lows = spice.entries(lows, "low edge frequency", above=0.0)
    highs = spice.entries(highs, "high edge frequency", above=0.0)
    return float(lows.min()), float(highs.max())


def range_figures(lows, highs):
    """Range and overlap of the bank from each band's frequency in GHz at
    the search window's low and high edges, in band order."""
    fmin, fmax = band_range(lows, highs)
    return {
        "fmin_ghz":    fmin,
        "fmax_ghz":    fmax,
        "overlap_pct": measure.overlap_pct(lows, highs),
    }


def drift_ghz(here, there, hotter):
    """Frozen-band drift from -40 to 125 C, from the frequency at this
    temperature and at the other extreme."""
    here, there = spice.entries([here, there], "vmid frequency", above=0.0)
    return float(here - there if hotter else there - here)


def lock_figures(ratios, margins):
    """Worst Ki over its mid value over every swept curve, RATIOS being
    one array per curve, and least drift margin in mV over MARGINS."""
    if not ratios or any(found is None for found in ratios):
        raise spice.SpiceError("a swept curve has no Ki ratios")
    ratios = spice.entries(np.concatenate([np.atleast_1d(found) for found in ratios]), "Ki ratio")
    margins = spice.entries(margins, "drift margin")
    return {
        "ki_ratio_min":    ratios.min(),
        "ki_ratio_max":    ratios.max(),
        "drift_margin_mv": margins.min(),
    }


def gain_figures(ratio, band, vint, gains):
    """Figures of the operating point of RATIO, from its band, vint and
    GAINS as ring_gains() reads them there."""
    if gains is None:
        raise spice.SpiceError(f"N = {ratio}: no ring gains")
    return {
        f"band_n{ratio:02d}":      band,
        f"vint_v_n{ratio:02d}":    vint,
        f"freq_ghz_n{ratio:02d}":  gains.hertz * 1e-9,
        f"ki_ghz_v_n{ratio:02d}":  gains.ki * 1e-9,
        f"kp_ghz_v_n{ratio:02d}":  gains.kp * 1e-9,
        f"supply_ua_n{ratio:02d}": gains.supply_ua,
    }


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    corner = spice.corner_from_env()
    vdd = corner.vdd
    other = other_extreme(corner.temp)
    seed = seeds(corner, [None, other])

    # every band across the search window
    table = search_sweep(corner, seed)
    for band in range(BANDS):
        log(f"band {band:2d}: " + "  ".join(f"{f:6.3f}" for f in table[band]) + " GHz")
    lows, highs = table[:, 0], table[:, 2]
    np.savetxt(corner.directory / "tuning.csv",
               np.column_stack([np.arange(BANDS), table]), fmt="%.6g",
               header=f"band ghz_at_{WINDOW_LOW}vdd ghz_at_0.5vdd ghz_at_{WINDOW_HIGH}vdd")
    spice.emit_all(range_figures(lows, highs))

    # operating point of each ratio
    points = {}
    for ratio, target in TARGETS_GHZ.items():
        candidates = []
        for band in range(BANDS):
            if table[band, 0] <= target <= table[band, 2]:
                level = vint_for(target, SEARCH_LEVELS, table[band], vdd)
                candidates.append((abs(level - 0.5 * vdd), band, level))
        if not candidates:
            raise spice.SpiceError(f"no band reaches {target} GHz inside the search window")
        _, band, level = min(candidates)
        points[ratio] = (band, level)

    # lock window at the other extreme for the bands that hold a target here,
    # vmid there for the others, then the gains here
    held = drift_bands(lows, highs, TARGETS_GHZ.values())
    if not held:
        raise spice.SpiceError("no band's search window holds a target frequency")
    log(f"bands holding a target at {corner.temp:g} C: {held}")
    groups = lock_groups("lock", table, held, other, OTHER_SHARE, vdd)
    for band in range(BANDS):
        if band not in held:
            rate = OTHER_SHARE * table[band, SEARCH_LEVELS.index(0.5)]
            groups.append((f"far{band:02d}", band, other,
                           {0.5: (0.5 * vdd, 0.0, step_ps_for(planned_ghz(band, 0.5)),
                                  window_stop_ns(rate, FINE_PERIODS), FINE_PERIODS)}))
    detail = run_groups(corner, groups, seed)
    gains = ring_gains(corner, {ratio: (band, vint, TARGETS_GHZ[ratio] * 1e9)
                                for ratio, (band, vint) in points.items()}, seed)
    there = {band: [detail[f"lock{band:02d}"][fraction][0] for fraction in LOCK_LEVELS]
             for band in held}

    # lock window here for the held bands that the run at the other extreme
    # does not sweep
    own = own_sweep_bands(held, [there[band][LOCK_LEVELS.index(WINDOW_LOW)] for band in held],
                          [there[band][LOCK_LEVELS.index(WINDOW_HIGH)] for band in held],
                          TARGETS_GHZ.values())
    log(f"bands swept over the lock window at {corner.temp:g} C as well: {own}")
    found = run_groups(corner, lock_groups("own", table, own, None, NEIGHBOUR_SHARE, vdd), seed)
    here = {band: [found[f"own{band:02d}"][fraction][0] for fraction in LOCK_LEVELS]
            for band in own}

    # frozen-band drift from -40 to 125 C at vmid
    hotter = corner.temp > other
    for band in range(BANDS):
        vmid_there = (there[band][LOCK_LEVELS.index(0.5)] if band in held
                      else detail[f"far{band:02d}"][0.5][0])
        spice.emit(f"drift_ghz_b{band:02d}",
                   drift_ghz(table[band, SEARCH_LEVELS.index(0.5)], vmid_there, hotter))

    ratios, margins = [], []
    for band in held:
        band_ratios = ki_ratios(LOCK_LEVELS, there[band])
        margin = drift_margin_mv(table[band], there[band], SEARCH_LEVELS, LOCK_LEVELS, vdd)
        log(f"band {band:2d} at {other:g} C: " + "  ".join(f"{f:6.3f}" for f in there[band])
            + " GHz, Ki over its mid value " + "  ".join(f"{r:5.2f}" for r in band_ratios)
            + f", drift margin {margin:.1f} mV")
        ratios.append(band_ratios)
        margins.append(margin)
    for band in own:
        band_ratios = ki_ratios(LOCK_LEVELS, here[band])
        log(f"band {band:2d} at {corner.temp:g} C: " + "  ".join(f"{f:6.3f}" for f in here[band])
            + " GHz, Ki over its mid value " + "  ".join(f"{r:5.2f}" for r in band_ratios))
        ratios.append(band_ratios)
    spice.emit_all(lock_figures(ratios, margins))

    for ratio, (band, vint) in points.items():
        spice.emit_all(gain_figures(ratio, band, vint, gains.get(ratio)))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    main()
