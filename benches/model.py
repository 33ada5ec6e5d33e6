# ---------------------------------------------------------------------------
# model.py  Drift, lock time and bring-up of the fitted model with its logic
# ---------------------------------------------------------------------------

import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

import numpy as np

from benches import logic
from model import deck, fit
from model.cosim import build
from tarvik import spice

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


def cases(model):
    """Cold starts at every ratio and the override, which need nothing
    from another run. A cold start ends AFTER_LOCK past its last lock and
    the override past its failed flag, since nothing is expected of either
    after that."""
    found = [Case(f"lock_n{ratio:02d}", ratio, LOCK_RUN, expect={"lock": ("ok", None)},
                  until=(LOCKED,))
             for ratio in (8, 10, 12)]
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
            band, model = (drifts or {}).get((ratio, start), (None, None))
            found.append(Case(f"drift_n{ratio:02d}_{'up' if start < end else 'down'}", ratio,
                              hold + RAMP + TAIL, temps=temps,
                              expect={"lock": ("ok", None)}, hold=hold, band=band, model=model))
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
    """{(ratio, start temperature): (band, model)} from the fit's DRIFTS,
    each model moving every band by the slopes of its own fitted band."""
    return {start: (band, replace(model, ring=model.ring.with_slope(*slope)))
            for start, (band, slope) in drifts.items()}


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
                         saves=case.saves + SAVES, until=case.until, after=AFTER_LOCK)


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


def judge(case, report, time_points, signals):
    """Failures of the case's expected steps, lost locks, slips and lock time."""
    error = deck.phase_error(signals[0])
    missed = step_failures(report, case.expect)
    locked_at = first_lock(report)
    result = {"missed": missed, "lock_time": locked_at, "lost": 0, "slips": 0}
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
    """Longest cold-start lock over the lock cases. A case that never locked
    counts as its whole run, which is longer than the lock-time limit."""
    times = [results[case.name]["lock_time"] or case.length
             for case in chosen if case.name.startswith("lock")]
    if not times:
        raise spice.SpiceError("no lock-time case ran")
    return max(times)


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

    directory = corner.directory / "runs"
    first = cases(model)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case.name: pool.submit(run_case, case, model, directory) for case in first}
        outcomes = {name: future.result() for name, future in futures.items()}
        lock_times = {case.ratio: first_lock(outcomes[case.name][0])
                      for case in first if case.name.startswith("lock")}
        later = later_cases(lock_times, drift_models(model, drifts))
        futures = {case.name: pool.submit(run_case, case, model, directory) for case in later}
        outcomes.update({name: future.result() for name, future in futures.items()})
    chosen = first + later

    visits = {name: visited_bands(time_points, signals[-4:], model.vdd)
              for name, (_, time_points, signals) in outcomes.items()}
    strays = unmeasured_visits(visits, model.measured_bands)
    if strays:
        raise spice.SpiceError(f"runs entered bands whose curves were not measured: {strays}")

    results = {}
    for case in chosen:
        report, time_points, signals = outcomes[case.name]
        results[case.name] = judge(case, report, time_points, signals)
        extra = results[case.name]
        log(f"{case.name}: lock at {extra['lock_time']}, lost {extra['lost']}, slips "
            f"{extra['slips']}, vint {extra.get('vint', '')}, missed {extra['missed'] or 'none'}")
    check_drift_bands(chosen, outcomes, model.vdd)

    drift = [results[case.name] for case in chosen if case.name.startswith("drift")]
    bringup = [results[case.name] for case in chosen if not case.name.startswith("drift")]

    emit = spice.emit
    emit("drift_slips", sum(item["slips"] for item in drift))
    emit("drift_lol", sum(item["lost"] for item in drift))
    emit("lock_time_us", worst_lock(chosen, results) * 1e6)
    emit("bringup_failures", sum(len(item["missed"]) for item in bringup))
    for ratio, (band, vint, _) in points.items():
        emit(f"band_n{ratio:02d}", band)
        emit(f"kp_ghz_v_n{ratio:02d}", measured[ratio][1] / 1e9)
        emit(f"ki_ghz_v_n{ratio:02d}", measured[ratio][2] / 1e9)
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
        f"over {sum(outcomes[case.name][1][-1] for case in chosen) * 1e6:.1f} us simulated, "
        f"{time.time() - started:.0f} s wall")


if __name__ == "__main__":
    main()
