# ---------------------------------------------------------------------------
# model.py  Drift, lock time and bring-up of the fitted model with its logic
# ---------------------------------------------------------------------------

import pickle
import resource
import sys
import time
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

import numpy as np

from benches import logic, vco_range
from model import deck, fit
from model.cosim import build
from tarvik import measure, spice

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
WORKERS      = 2
MAXSTEP      = 200e-12        # a ring period at 5 GHz
TEDGE        = 1e-12
TFALL        = 50e-12         # falling edges, which time nothing but the lock sample
LOCK_RUN     = 5.5e-6         # cold start, one ratio, past the lock-time limit
HOLD         = 6e-6           # drift runs: at the start temperature, to lock
HOLD_MARGIN  = 1.0e-6         # past the cold start's own lock time
RAMP         = 20e-6          # drift runs: -40 to 125 C or back
TAIL         = 0.5e-6         # drift runs: at the end temperature
BEFORE_RAMP  = 100e-9         # locked phase, averaged before the ramp
KICK_AMPS    = 30e-6
KICK_LENGTH  = 100e-9
DRIFT_RATIOS = fit.DRIFT_RATIOS
SAVES        = ("v(locked_a)", "v(band0)", "v(band1)", "v(band2)", "v(band3)")
LOCKED       = "v(locked_a) > 0.5"
UNLOCKED     = "v(locked_a) < 0.5"
FAILED       = "v(failed_a) > 0.5"
AFTER_LOCK   = 100e-9         # run on past the last lock, for the code to report it
BAND_HELD    = 3e-9           # shortest stay that counts as a visit to a band
SETTLE_LIMIT = 25e-12         # lock time: per-cycle phase error inside this from then on
SETTLE_CYCLES = 100           # cycles inside the limit that a record must end with
MONITOR      = (20e-12, 128)  # the deck's own count, which ends a cold start
SETTLED      = "v(settled_a) > 0.5"
CHECK_RUN    = "drift_n16_up"  # step check: run, length, fine step and record, limit
CHECK_LENGTH = 1e-6
CHECK_STEP   = 20e-12
CHECK_SAMPLE = 0.1e-9
CHECK_LIMIT  = 2e-12


def log(text):
    print(text, file=sys.stderr)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
@dataclass
class Case:
    name: str
    ratio: int
    length: float
    args: dict = field(default_factory=dict)
    temps: tuple = ()
    extra: str = ""
    expect: dict = field(default_factory=dict)   # step: (result, reason or None)
    hold: float = HOLD
    until: tuple = ()             # lock flag changes after which the run may end
    saves: tuple = ()             # ahead of SAVES, which end with the band bits
    band: int = None              # drift runs: the band fitted for the start
    model: object = None          # drift runs: the model with that band's slopes
    others: dict = field(default_factory=dict)   # drift runs: {band: model} near a tap
    timed: bool = False           # its time to settle counts in lock_time


def cases(model):
    """Cold starts at every ratio, the ratio change and the override, which
    need nothing from another run. A cold start ends once the lock flag has
    risen and the deck's monitor has counted MONITOR's cycles of settled
    error, the ratio change after its second lock and the override past its
    failed flag."""
    found = [Case(f"lock_n{ratio:02d}", ratio, LOCK_RUN, expect={"lock": ("ok", None)},
                  until=(LOCKED, SETTLED), saves=("v(settled_a)",), timed=True)
             for ratio in deck.RATIOS]
    found.append(Case("lock_n16_change", 16, 2 * LOCK_RUN, args={"change": 8},
                      expect={"lock": ("ok", None), "ratio_change": ("ok", None)},
                      until=(LOCKED, UNLOCKED, LOCKED)))
    found.append(Case("bringup_override", 16, LOCK_RUN, args={"override": unreachable(model)},
                      extra="Afailed    [failed] [failed_a] logic_out",
                      expect={"lock": ("failed", "search_failed")}, until=(FAILED,),
                      saves=("v(failed_a)",)))
    return found


def held_for(lock_time):
    """Time at the start temperature before a ramp or a kick: the cold
    start's lock time at the same ratio and HOLD_MARGIN, or HOLD when that
    is longer or the cold start never locked. A drift run that has not
    locked before its ramp counts as a lost lock."""
    if lock_time is None:
        return HOLD
    return min(HOLD, lock_time + HOLD_MARGIN)


def later_cases(lock_times, drifts=None):
    """Drift ramps and loss of lock, each held at its start for as long as
    its ratio's cold start took to lock (LOCK_TIMES, s or None by ratio).
    DRIFTS gives each drift run's fitted band and model by (ratio, start
    temperature), as drift_models() makes them. The recovery after the
    kick, which searches again from the start band, is given as long again."""
    found = []
    for ratio in DRIFT_RATIOS:
        hold = held_for(lock_times.get(ratio))
        for start, end in ((-40.0, 125.0), (125.0, -40.0)):
            temps = ((0.0, start), (hold, start), (hold + RAMP, end))
            band, model, others = (drifts or {}).get((ratio, start), (None, None, {}))
            found.append(Case(f"drift_n{ratio:02d}_{'up' if start < end else 'down'}", ratio,
                              hold + RAMP + TAIL, temps=temps,
                              expect={"lock": ("ok", None)}, hold=hold, band=band, model=model,
                              others=others, timed=True))
    kick_at = held_for(lock_times.get(12))
    kick = (f"* loss of lock: {KICK_AMPS * 1e6:g} uA into vint for "
            f"{KICK_LENGTH * 1e9:g} ns\n"
            f"Ikick vmid vint PULSE(0 {KICK_AMPS:.3e} {kick_at:.6e} 1n 1n "
            f"{KICK_LENGTH:.6e} 1)")
    found.append(Case("bringup_recover", 12, kick_at + held_for(lock_times.get(12)), extra=kick,
                      expect={"lock": ("ok", None), "lost_lock": ("seen", None),
                              "recover": ("ok", None)}, hold=kick_at,
                      until=(LOCKED, UNLOCKED, LOCKED)))
    return found


def drift_models(model, drifts):
    """{(ratio, start temperature): (band, model, {band: model})} from the
    fit's DRIFTS, each model moving every band by the slopes of one band:
    the fitted band's, and those of the other bands that the search can
    end in when the start lies near a tap."""
    def moved(slopes):
        return replace(model, ring=model.ring.with_slope(*slopes))
    return {start: (band, moved(slope), {other: moved(more) for other, more in others.items()})
            for start, (band, slope, others) in drifts.items()}


def near_tap_reruns(chosen, outcomes, vdd):
    """Drift runs to run again from the same start: each run that locked in
    exactly one band, other than its fitted band but one of the others that
    its search can end in near a tap, as a case on that band's model with
    no others left. Any other mismatch is left to check_drift_bands."""
    found = []
    for case in chosen:
        if not case.name.startswith("drift") or not case.others:
            continue
        report, time_points, signals = outcomes[case.name]
        locked = locked_bands(time_points, signals[-4:], vdd, first_lock(report))
        if len(locked) != 1 or locked == {case.band}:
            continue
        band = min(locked)
        if band in case.others:
            log(f"{case.name}: locked in band {band} near a tap, run again on the slopes of "
                f"band {band} in place of band {case.band}'s")
            found.append(replace(case, band=band, model=case.others[band], others={}))
    return found


def rerun_near_taps(later, outcomes, vdd, submit):
    """The runs of near_tap_reruns, each given to SUBMIT (case to a future
    of run_case's outcome). OUTCOMES takes the new outcomes in place of the
    first runs'. Returns LATER with each case run again in place of its
    first run, and the simulated time (s) of the first runs replaced."""
    reruns = near_tap_reruns(later, outcomes, vdd)
    futures = {case.name: submit(case) for case in reruns}
    replaced = sum(float(outcomes[case.name][1][-1]) for case in reruns)
    outcomes.update({name: future.result() for name, future in futures.items()})
    again = {case.name: case for case in reruns}
    return [again.get(case.name, case) for case in later], replaced


def unreachable(model):
    """The band farthest from holding 5.0 GHz anywhere in the lock window."""
    target = 16 * deck.FREF
    vmid = 0.5 * model.vdd
    low, high = model.window.lock
    spans = {band: (model.ring.frequency(band, low - vmid), model.ring.frequency(band, high - vmid))
             for band in model.measured_bands}
    far = [band for band, (f_low, f_high) in spans.items() if not f_low <= target <= f_high]
    if not far:
        raise spice.SpiceError("every band reaches 5.0 GHz inside the lock window")
    return max(far, key=lambda band: min(abs(spans[band][0] - target),
                                         abs(spans[band][1] - target)))


def scenario(case, model):
    args = {"ratio": case.ratio, **case.args}
    return deck.Scenario(name=case.name, length=case.length, ratio=case.ratio,
                         temps=case.temps, maxstep=MAXSTEP, land=True, tedge=TEDGE, tfall=TFALL,
                         linear=True,
                         logic=logic.logic_block(args), extra=case.extra,
                         saves=case.saves + SAVES, until=case.until, after=AFTER_LOCK,
                         settle=MONITOR if SETTLED in case.until else ())


def run_case(case, model, directory):
    model = model if case.model is None else case.model
    text = deck.deck(model, scenario(case, model))
    logic.link_library(directory / case.name)
    output = spice.run(text, case.name, directory / case.name, extra_osdi=[deck.OSDI])
    try:
        report = logic.parse_report(output)
    except ValueError as problem:
        raise spice.SpiceError(f"{case.name}: {problem}") from None
    time_points, signals = spice.read_wrdata(directory / case.name / f"{case.name}.dat")
    if case.until:
        end = spice.values(output).get("run_end")
        if end is None:
            raise spice.SpiceError(f"{case.name}: the run printed no end time")
        kept = time_points <= end
        time_points, signals = time_points[kept], [signal[kept] for signal in signals]
    return report, time_points, signals


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------
def step_failures(report, expect):
    """Expected steps that did not end as expected, with the reason of each."""
    missed = []
    for step, (result, reason) in expect.items():
        outcomes = [event for event in report.outcomes(step) if event.result != "pending"]
        if not outcomes:
            missed.append(f"{step}: no outcome")
            continue
        first = outcomes[0]
        if first.result != result:
            missed.append(f"{step}: {first.result}, not {result}")
        elif reason is not None and first.fields.get("reason") != reason:
            missed.append(f"{step}: reason {first.fields.get('reason')}, not {reason}")
    pending = [event.step for event in report.events if event.result == "pending"]
    missed += [f"{step}: still pending" for step in pending]
    return missed


def first_lock(report):
    locks = [event for event in report.outcomes("lock") if event.result == "ok"]
    return locks[0].time if locks else None


def slips(time_points, error, ratio, start, reference):
    """Whole ring periods by which the error strays from REFERENCE after START.
    ERROR and REFERENCE are in reference cycles, and a ring period is 1/N."""
    time_points = np.asarray(time_points, dtype=float)
    error = np.asarray(error, dtype=float)
    if time_points.shape != error.shape or time_points.size < 2:
        raise spice.SpiceError("slip count needs matching time and error arrays")
    if not np.all(np.isfinite(error)):
        raise spice.SpiceError("the phase error holds a value that is not finite")
    after = error[time_points >= start]
    if after.size == 0:
        raise spice.SpiceError("no phase error after the start of the slip count")
    return int(np.floor(np.max(np.abs(after - reference)) * ratio))


def locked_phase(time_points, error, start, stop):
    inside = (time_points >= start) & (time_points <= stop)
    if np.count_nonzero(inside) < 2:
        raise spice.SpiceError("no samples to average the locked phase")
    return float(np.mean(error[inside]))


def edge_array(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise spice.SpiceError(f"no {name} edges")
    if not np.all(np.isfinite(edges)):
        raise spice.SpiceError(f"a {name} edge is not finite")
    if np.any(np.diff(edges) <= 0):
        raise spice.SpiceError(f"the {name} edges are not in rising order")
    return edges


def cycle_errors(ref_edges, fb_edges, period=deck.TREF):
    """Per-cycle phase error (s): at each reference edge the nearest divided
    edge less the reference edge, so whole cycles that the search slipped
    drop out and the error lies within +-PERIOD/2. A reference edge with no
    divided edge within half a period reads NaN, which never counts as
    settled."""
    ref_edges = edge_array(ref_edges, "reference")
    fb_edges = edge_array(fb_edges, "divided")
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    nearest = np.where(np.abs(fb_edges[before] - ref_edges) < np.abs(fb_edges[after] - ref_edges),
                       fb_edges[before], fb_edges[after])
    offset = nearest - ref_edges
    return np.where(np.abs(offset) <= 0.5 * period, offset, np.nan)


def settle_time(ref_edges, errors, limit=SETTLE_LIMIT, cycles=SETTLE_CYCLES):
    """First reference edge from which the per-cycle error stays inside
    LIMIT to the end of the record, or None unless the record ends with
    at least CYCLES such cycles."""
    ref_edges = edge_array(ref_edges, "reference")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != ref_edges.shape:
        raise spice.SpiceError(f"{ref_edges.size} reference edges but {errors.size} errors")
    inside = np.abs(np.nan_to_num(errors, nan=np.inf)) < limit
    if inside.size < cycles or not inside[-cycles:].all():
        return None
    strayed = np.flatnonzero(~inside)
    return float(ref_edges[strayed[-1] + 1 if strayed.size else 0])


def flag_errors(time_points, flag, ref_edges, errors):
    """Per-cycle error (s) of the cycle in which each rise of the lock flag
    (0 to 1 V) falls, as (time, error) pairs. The flag follows its
    reference edge by the logic's delay, far under the half period that
    separates it from the next edge's cycle."""
    rises = measure.crossings(np.asarray(time_points, dtype=float),
                              np.asarray(flag, dtype=float), 0.5, "rise")
    ref_edges = edge_array(ref_edges, "reference")
    found = []
    for rise in rises:
        index = int(np.argmin(np.abs(ref_edges - rise)))
        if abs(ref_edges[index] - rise) > 0.5 * deck.TREF:
            raise spice.SpiceError(f"the lock flag rose at {rise * 1e6:.4f} us, past the "
                                   "reference edges read")
        if not np.isfinite(errors[index]):
            raise spice.SpiceError(f"the lock flag rose at {rise * 1e6:.4f} us in a cycle "
                                   "without a divided edge")
        found.append((float(rise), float(errors[index])))
    return found


def phase_record(case, time_points, divphase, end):
    """Reference edges up to END, less half a period so that a lagging
    divided edge still lies in the record, and their per-cycle errors."""
    ref_edges = deck.reference_edges(deck.Scenario(name=case.name, length=case.length),
                                     end - 0.5 * deck.TREF)
    return ref_edges, cycle_errors(ref_edges, deck.fb_edges(time_points, divphase))


def judge(case, report, time_points, signals):
    """Failures of the case's expected steps, lost locks, slips, the time
    from which the phase error stays settled (the case's whole length when
    it never does) and the error at each rise of the lock flag."""
    error = deck.phase_error(signals[0])
    missed = step_failures(report, case.expect)
    locked_at = first_lock(report)
    flag = signals[4 + len(case.saves)]
    ref_edges, errors = phase_record(case, time_points, signals[0], time_points[-1])
    result = {"missed": missed, "flag": locked_at, "lost": 0, "slips": 0,
              "flags": flag_errors(time_points, flag, ref_edges, errors)}
    settled = None
    if case.timed:
        end = case.hold if case.name.startswith("drift") else time_points[-1]
        before = ref_edges <= end - 0.5 * deck.TREF
        settled = settle_time(ref_edges[before], errors[before])
        result["settled"] = settled
        result["lock_time"] = case.length if settled is None else settled
    if case.name.startswith("drift"):
        hold = case.hold
        if locked_at is None or locked_at > hold - BEFORE_RAMP:
            result["lost"] = 1
            missed.append(f"no lock before the ramp (first lock at {locked_at})")
            return result
        lost = [event for event in report.outcomes("lost_lock") if event.time > locked_at]
        result["lost"] = len(lost)
        reference = locked_phase(time_points, error, hold - BEFORE_RAMP, hold)
        result["slips"] = slips(time_points, error, case.ratio, hold - BEFORE_RAMP, reference)
        vint = signals[1][time_points >= hold]
        result["vint"] = (float(np.min(vint)), float(np.max(vint)))
    return result


def visited_bands(time_points, bits, vdd, held=BAND_HELD):
    """Bands that the band bits (band0 first) hold for at least HELD. A
    shorter stay is the bits passing through other codes while they change."""
    time_points = np.asarray(time_points, dtype=float)
    if len(bits) != 4 or any(np.shape(bit) != time_points.shape for bit in bits):
        raise spice.SpiceError("band visits need four band bits matching the time points")
    if time_points.size < 2 or not all(np.all(np.isfinite(bit)) for bit in bits):
        raise spice.SpiceError("band bits hold too few points or a value that is not finite")
    code = sum((np.asarray(bit) > 0.5 * vdd).astype(int) << k for k, bit in enumerate(bits))
    changes = np.flatnonzero(np.diff(code)) + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes, [code.size - 1]))
    return {int(code[start]) for start, stop in zip(starts, stops)
            if time_points[stop] - time_points[start] >= held}


def locked_bands(time_points, bits, vdd, locked_at):
    """Bands that the band bits hold after LOCKED_AT, the run's first lock,
    and none when it never locked."""
    if locked_at is None:
        return set()
    after = np.asarray(time_points, dtype=float) >= locked_at
    return visited_bands(np.asarray(time_points)[after], [np.asarray(bit)[after] for bit in bits],
                         vdd)


def band_misses(fitted, locked):
    """Drift runs whose bands after lock (LOCKED, {name: set}) are not
    exactly the band fitted for them (FITTED, {name: band or None})."""
    misses = []
    for name in sorted(fitted):
        bands = locked.get(name)
        if fitted[name] is None:
            misses.append(f"{name}: no band was fitted")
        elif not bands:
            misses.append(f"{name}: never locked, fitted band {fitted[name]}")
        elif bands != {fitted[name]}:
            misses.append(f"{name}: locked in band {', '.join(map(str, sorted(bands)))}, "
                          f"fitted band {fitted[name]}")
    return misses


def check_drift_bands(chosen, outcomes, vdd):
    """Fitted band and band after lock of every drift run, each printed,
    and a failure when a run locked elsewhere than in its fitted band."""
    runs = [case for case in chosen if case.name.startswith("drift")]
    if not runs:
        raise spice.SpiceError("no drift run to check the bands of")
    fitted = {case.name: case.band for case in runs}
    locked = {}
    for case in runs:
        report, time_points, signals = outcomes[case.name]
        locked[case.name] = locked_bands(time_points, signals[-4:], vdd, first_lock(report))
        log(f"{case.name}: fitted band {case.band}, locked in {sorted(locked[case.name])}")
        if case.band is not None:
            spice.emit(f"band_fitted_{case.name}", case.band)
        if len(locked[case.name]) == 1:
            spice.emit(f"band_locked_{case.name}", min(locked[case.name]))
    misses = band_misses(fitted, locked)
    if misses:
        raise spice.SpiceError("drift runs not locked in their fitted band: " + "; ".join(misses))


def unmeasured_visits(results, measured):
    """Names and bands of the runs that entered a band without a measured curve."""
    return {name: sorted(bands - set(measured)) for name, bands in results.items()
            if bands - set(measured)}


def window_margin(spans, window):
    """Least distance of the drift runs' vint from the lock window's taps."""
    low, high = window
    return min(min(lowest - low, high - highest) for lowest, highest in spans)


def worst_lock(chosen, results):
    """Longest time to settle over the timed runs, with its run. A run that
    never settled counts as its whole length, which is longer than the
    lock-time limit."""
    times = [(results[case.name].get("lock_time") or case.length, case.name)
             for case in chosen if case.timed]
    if not times:
        raise spice.SpiceError("no lock-time case ran")
    return max(times)


def worst_flag(results):
    """Largest error magnitude (s) at a rise of the lock flag over all runs,
    with its sign and run."""
    found = [(abs(error), error, name) for name, result in results.items()
             for _, error in result["flags"]]
    if not found:
        raise spice.SpiceError("the lock flag rose in no run")
    _, error, name = max(found)
    return error, name


def parameter_rows(model, points, directory):
    """Every parameter of the fitted model as (parameter, value, run folder)
    rows. A folder that is not in DIRECTORY fails the table."""
    pumps, window, ring = model.pumps, model.window, model.ring
    rows = [("vdd", f"{model.vdd:.4f} V", "corner"),
            ("vmid", "vdd/2" if model.vmid is None else f"{model.vmid:.6f} V", "corner"),
            ("search taps", f"{window.search[0]:.4f}, {window.search[1]:.4f} V", "blocks"),
            ("lock taps", f"{window.lock[0]:.4f}, {window.lock[1]:.4f} V", "blocks"),
            ("R, Cp, Cint", f"{pumps.r / 1e3:.3f} kohm, {pumps.cp * 1e15:.1f} fF, "
                            f"{pumps.cint * 1e12:.3f} pF", "filters")]
    for code in pumps.measured_codes():
        rows.append((f"Ip, Ii up/down code {code}",
                     f"{pumps.prop_up[code] * 1e6:.2f}/{pumps.prop_down[code] * 1e6:.2f}, "
                     f"{pumps.int_up[code] * 1e6:.3f}/{pumps.int_down[code] * 1e6:.3f} uA",
                     "blocks"))
    reset_run = f"static_c{fit.RESET_RUN[0]}_v{int(round(fit.RESET_RUN[1] * 100))}"
    rows += [("reset gate delay", f"{pumps.reset * 1e12:.1f} ps (pulse "
                                  f"{(pumps.reset + deck.RESET_PATH) * 1e12:.1f} ps)", reset_run),
             ("comparator clock delay", f"{window.delay * 1e12:.1f} ps (output "
                                        f"{(window.delay + deck.LATCH_PATH) * 1e12:.1f} ps)",
              " ".join(fit.COMPARATOR_RUNS)),
             ("preset switch", f"{pumps.preset_ohm:.1f} ohm", "blocks")]
    for band in model.measured_bands:
        a0, a1, _, _ = ring.curves[band]
        rows.append((f"band {band} curve", f"{a0 / 1e9:.4f} GHz at vmid, {a1 / 1e9:.3f} GHz/V",
                     f"curve_b{band:02d}"))
    # vco_range.ring_gains deals the points between its worker decks in turn
    for index, ratio in enumerate(points):
        rows.append((f"Kp at N = {ratio}", f"{ring.kp[ratio] / 1e9:.3f} GHz/V",
                     f"gain{index % vco_range.WORKERS}"))
    others = [temp for temp in fit.EXTREMES if abs(temp - ring.tfit) > 0.5]
    for side, slopes in (("cold", ring.cold), ("hot", ring.hot)):
        # at a corner on a temperature extreme both sides take the other extreme's run
        temps = [temp for temp in others if (temp < ring.tfit) == (side == "cold")] or others
        for ratio in (8, 16):
            folder = " ".join(f"slope_b{points[ratio][0]:02d}_t{int(temp)}" for temp in temps)
            rows.append((f"{side} slope at N = {ratio}",
                         f"{slopes[ratio][0] * 1e6:.0f} ppm/C at vmid", folder))
    rows += [("fit temperature", f"{ring.tfit:g} C", "corner"),
             ("counter high share", ", ".join(f"{ring.high[ratio] * 100:.1f}"
                                             for ratio in deck.RATIOS) + " %", "count_5ghz_n8")]
    for _, _, folders in rows:
        for folder in folders.split():
            if folder != "corner" and not (directory / folder).is_dir():
                raise spice.SpiceError(f"no run folder {folder} for the parameter table")
    return rows


def parameter_table(rows):
    width = max(len(name) for name, _, _ in rows)
    value_width = max(len(value) for _, value, _ in rows)
    lines = [f"{'parameter':<{width}}  {'value':<{value_width}}  run folder"]
    lines += [f"{name:<{width}}  {value:<{value_width}}  {folder}" for name, value, folder in rows]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Step check
# ---------------------------------------------------------------------------
def step_difference(coarse, fine, start=None):
    """Largest difference (s) of the per-cycle errors of two records over
    the reference edges that both read, wrapped within half a period, and
    the count of edges that only one of them reads. Each record is
    (reference edges, errors). START keeps the edges from then on."""
    (edges, first), (other, second) = coarse, fine
    count = min(len(edges), len(other))
    if count == 0 or not np.allclose(edges[:count], other[:count], rtol=0, atol=1e-15):
        raise spice.SpiceError("the two records do not share their reference edges")
    first, second = np.asarray(first[:count]), np.asarray(second[:count])
    both = np.isfinite(first) & np.isfinite(second)
    if start is not None:
        both &= np.asarray(edges[:count]) >= start
    if not both.any():
        raise spice.SpiceError("no cycle that both records read")
    difference = second[both] - first[both]
    difference -= deck.TREF * np.floor(difference / deck.TREF + 0.5)
    unmatched = np.count_nonzero(np.isfinite(first) != np.isfinite(second))
    return float(np.max(np.abs(difference))), int(unmatched)


def step_check(directory, name=CHECK_RUN):
    """Runs NAME of the model bench run stored in DIRECTORY (its
    model.pickle) over its first CHECK_LENGTH at MAXSTEP with a 1 ns record
    and at CHECK_STEP with a CHECK_SAMPLE record, and compares the per-cycle
    phase errors."""
    stored = pickle.loads((directory / "model.pickle").read_bytes())
    model, case = stored["model"], stored["cases"].get(name)
    if case is None:
        raise spice.SpiceError(f"no run {name} in {directory}; runs: {sorted(stored['cases'])}")
    case = Case(**case)
    records, flags = {}, {}
    for label, maxstep, sample in (("coarse", MAXSTEP, 1e-9), ("fine", CHECK_STEP, CHECK_SAMPLE)):
        folder = directory / "step_check" / f"{name}_{label}"
        text = deck.deck(model, replace(scenario(case, model), name=f"{name}_{label}",
                                        length=CHECK_LENGTH, maxstep=maxstep, sample=sample,
                                        until=()))
        logic.link_library(folder)
        spice.run(text, f"{name}_{label}", folder, extra_osdi=[deck.OSDI])
        time_points, signals = spice.read_wrdata(folder / f"{name}_{label}.dat")
        records[label] = phase_record(case, time_points, signals[0], CHECK_LENGTH)
        flags[label] = measure.crossings(time_points, signals[4 + len(case.saves)], 0.5, "rise")
    largest, unmatched = step_difference(records["coarse"], records["fine"])
    flag = flags["fine"][0] if flags["fine"].size else None
    near = step_difference(records["coarse"], records["fine"], flag)[0] if flag else None
    log(f"step check of {name} at {model.name}, first {CHECK_LENGTH * 1e6:g} us: per-cycle "
        f"error at {MAXSTEP * 1e12:g} ps steps and a 1 ns record against {CHECK_STEP * 1e12:g} "
        f"ps and {CHECK_SAMPLE * 1e9:g} ns differs by up to {largest * 1e12:.3f} ps over "
        f"{len(records['coarse'][0])} cycles, {unmatched} cycles read by one record only; "
        + (f"{near * 1e12:.3f} ps from the lock flag's rise at {flag * 1e6:.4f} us" if flag
           else "the lock flag did not rise"))
    if near is not None:
        print(f"step_check_diff_locked_ps = {near * 1e12:.6g}")
    print(f"step_check_diff_ps = {largest * 1e12:.6g}")
    print(f"step_check_unmatched = {unmatched}")
    return largest <= CHECK_LIMIT and unmatched == 0


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    started = time.time()
    corner = spice.corner_from_env()
    if not deck.OSDI.exists() or not build.LIBRARY.exists():
        raise spice.SpiceError("the model ring or the logic library is not built; run make build")
    model, points, measured, drifts = fit.fit(corner)
    fitted = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"fit: {fitted.ru_utime + fitted.ru_stime:.0f} s of ngspice cpu, "
        f"{time.time() - started:.0f} s wall")
    log(parameter_table(parameter_rows(model, points, corner.directory)))

    directory = corner.directory / "runs"
    first = cases(model)
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case.name: pool.submit(run_case, case, model, directory) for case in first}
        outcomes = {name: future.result() for name, future in futures.items()}
        for case in first:
            results[case.name] = judge(case, *outcomes[case.name])
        lock_times = {case.ratio: results[case.name]["settled"] for case in first if case.timed}
        later = later_cases(lock_times, drift_models(model, drifts))
        (corner.directory / "model.pickle").write_bytes(pickle.dumps(
            {"model": model, "cases": {case.name: vars(case) for case in first + later}}))
        futures = {case.name: pool.submit(run_case, case, model, directory) for case in later}
        outcomes.update({name: future.result() for name, future in futures.items()})

        # near a tap the run itself decides the band, and counts on that band's slopes
        later, simulated = rerun_near_taps(
            later, outcomes, model.vdd,
            lambda case: pool.submit(run_case, case, model, directory / "rerun"))
    chosen = first + later
    if simulated:
        (corner.directory / "model.pickle").write_bytes(pickle.dumps(
            {"model": model, "cases": {case.name: vars(case) for case in chosen}}))

    visits = {name: visited_bands(time_points, signals[-4:], model.vdd)
              for name, (_, time_points, signals) in outcomes.items()}
    strays = unmeasured_visits(visits, model.measured_bands)
    if strays:
        raise spice.SpiceError(f"runs entered bands whose curves were not measured: {strays}")

    for case in chosen:
        if case.name not in results:
            results[case.name] = judge(case, *outcomes[case.name])
        extra = results[case.name]
        flags = ", ".join(f"{rise * 1e6:.4f} us with {error * 1e12:+.1f} ps"
                          for rise, error in extra["flags"]) or "none"
        settled = (f", settled {extra['settled'] * 1e6:.4f} us" if extra.get("settled")
                   else ", never settled" if case.timed else "")
        reported = "never" if extra["flag"] is None else f"at {extra['flag'] * 1e6:.4f} us"
        log(f"{case.name}: lock reported {reported}{settled}, flag rose {flags}, "
            f"lost {extra['lost']}, slips {extra['slips']}, vint {extra.get('vint', '')}, "
            f"missed {extra['missed'] or 'none'}")
    check_drift_bands(chosen, outcomes, model.vdd)

    drift = [results[case.name] for case in chosen if case.name.startswith("drift")]
    bringup = [results[case.name] for case in chosen if not case.name.startswith("drift")]

    emit = spice.emit
    emit("drift_slips", sum(item["slips"] for item in drift))
    emit("drift_lol", sum(item["lost"] for item in drift))
    lock_time, slowest = worst_lock(chosen, results)
    flag_error, flagged = worst_flag(results)
    log(f"lock time {lock_time * 1e6:.4f} us ({slowest}); the lock flag rose with up to "
        f"{flag_error * 1e12:+.1f} ps of phase error ({flagged})")
    emit("lock_time_us", lock_time * 1e6)
    emit("lock_flag_error_ps", abs(flag_error) * 1e12)
    emit("bringup_failures", sum(len(item["missed"]) for item in bringup))
    for ratio, (band, vint, _) in points.items():
        emit(f"band_n{ratio:02d}", band)
        emit(f"kp_ghz_v_n{ratio:02d}", measured[ratio].kp / 1e9)
        emit(f"ki_ghz_v_n{ratio:02d}", measured[ratio].ki / 1e9)
    spans = [item["vint"] for item in drift if "vint" in item]
    if spans:
        emit("drift_window_margin_mv", window_margin(spans, model.window.lock) * 1e3)
    for case in chosen:
        if "vint" in results[case.name]:
            low, high = results[case.name]["vint"]
            emit(f"vint_min_v_{case.name}", low)
            emit(f"vint_max_v_{case.name}", high)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s, of which runs "
        f"{usage.ru_utime + usage.ru_stime - fitted.ru_utime - fitted.ru_stime:.0f} s "
        f"over {(simulated + sum(outcomes[case.name][1][-1] for case in chosen)) * 1e6:.1f} us "
        f"simulated, "
        f"{time.time() - started:.0f} s wall")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--step-check"] and len(sys.argv) in (3, 4):
        sys.exit(0 if step_check(Path(sys.argv[2]), *sys.argv[3:]) else 1)
    if len(sys.argv) > 1:
        sys.exit("usage: python3 -m benches.model [--step-check CORNER_FOLDER [RUN]]")
    main()
