# ---------------------------------------------------------------------------
# logic.py  Self-checking bench of tarvik_ctrl around the model
# ---------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from model import deck
from model.cosim import build
from tarvik import measure
from tarvik.spice import SpiceError, emit, project_root, read_wrdata, run

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

ROOT         = project_root()
RESET_BENCH  = ROOT / "benches" / "logic_reset_tb.sv"
LIBRARY_LINK = "tarvik_cosim.so"  # in each run folder, pointing at the built library
WORKERS      = 2
START_BAND   = 8
LOCK_WITHIN  = 5e-6          # lock_time row
FAIL_WITHIN  = 6e-6          # search_failed after a gap or an unreachable override
MAXSTEP      = 100e-12
TEDGE        = 5e-12
QUIET_WINDOW = 100e-9        # end of a run where a locked loop holds its phase
DRIFT_LIMIT  = 0.02          # of a reference cycle over QUIET_WINDOW
DISTURB_AT   = 1.4e-6
DISTURB_RAMP = 10e-9
DISTURB_HOT  = 125.0
DISTURB_TC   = -2e-3         # relative frequency per C above the fit temperature
OFFSET_PS    = 100.0         # static phase error of the 60 % cases
OFFSET_TOL   = 30.0
DITHER_MV    = 30.0          # triangle on vint, peak to peak
TOGGLES_MIN  = 10            # comparator rises in the lock count before lock
PATTERN_MV   = 60.0          # vint step of the comparator patterns
SHARE_TOL    = 0.1           # comparator high share against its pattern's
LOCK_COUNT   = 64            # reference cycles
STEP_WINDOW  = 16            # reference cycles before a step
OUTPUTS      = ("d_band3 d_band2 d_band1 d_band0 d_ratio1 d_ratio0 d_pcode2 d_pcode1 "
                "d_pcode0 d_icode2 d_icode1 d_icode0 d_preset d_wide d_settle locked "
                "searching failed lost_lock search_failed")
SAVES        = ("v(locked_a)", "v(above_a)", "v(below_a)", "v(preset)")

REPORT_LINE  = re.compile(r"tarvik_bringup t_us=(\S+) step=(\w+) result=(\w+) band=(-?\d+)"
                          r"((?: \w+=\S+)*)\s*$")
SUMMARY_LINE = re.compile(r"tarvik_bringup_summary steps=(\d+) failures=(\d+) cycles=(\d+) "
                          r"end_us=(\S+)\s*$")


# ---------------------------------------------------------------------------
# Reading the bring-up code's report
# ---------------------------------------------------------------------------

@dataclass
class Event:
    time: float
    step: str
    result: str
    band: int
    fields: dict


@dataclass
class Report:
    events: list
    steps: int
    failures: int
    end: float

    def outcomes(self, step):
        return [event for event in self.events if event.step == step]

    def bands(self, after=0.0):
        """Bands in the order the status register showed them, from the
        last one shown at AFTER."""
        shown = [event for event in self.events if event.step == "band"]
        before = [event.band for event in shown if event.time <= after]
        return before[-1:] + [event.band for event in shown if event.time > after]


def parse_report(log):
    """Events and summary of the bring-up code in an ngspice log. A report
    line that does not parse, a second summary or none at all is an error."""
    events, summary = [], None
    for line in log.splitlines():
        at = line.find("tarvik_bringup")
        if at < 0:
            continue
        text = line[at:]
        if text.startswith("tarvik_bringup_summary"):
            match = SUMMARY_LINE.match(text)
            if match is None or summary is not None:
                raise ValueError(f"summary line not understood: {text!r}")
            summary = match
            continue
        if text.startswith("tarvik_bringup error"):
            raise ValueError(f"bring-up code refused its arguments: {text!r}")
        if text.startswith("tarvik_bringup ratio="):
            continue
        match = REPORT_LINE.match(text)
        if match is None:
            raise ValueError(f"report line not understood: {text!r}")
        fields = dict(item.split("=", 1) for item in match.group(5).split())
        events.append(Event(time=float(match.group(1)) * 1e-6, step=match.group(2),
                            result=match.group(3), band=int(match.group(4)), fields=fields))
    if summary is None:
        raise ValueError("the bring-up code printed no summary")
    times = [event.time for event in events]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("report times run backwards")
    return Report(events=events, steps=int(summary.group(1)), failures=int(summary.group(2)),
                  end=float(summary.group(4)) * 1e-6)


# ---------------------------------------------------------------------------
# Expected search result
# ---------------------------------------------------------------------------

def expected_search(frequency, target, window, start=START_BAND, bands=deck.BANDS):
    """Band where the search should stop and how: ("lock", band), ("top", 15),
    ("bottom", 0) or ("gap", band). FREQUENCY(band, x) gives the ring's
    frequency with vint at vmid + x, and WINDOW the search window in x."""
    low, high = window
    if not low < high:
        raise ValueError("search window is empty")
    band, seen = start, set()
    while True:
        if band in seen:
            return "gap", band
        seen.add(band)
        bottom, top = sorted((frequency(band, low), frequency(band, high)))
        if bottom <= target <= top:
            return "lock", band
        if target > top:
            if band == bands - 1:
                return "top", band
            band += 1
        else:
            if band == 0:
                return "bottom", band
            band -= 1


# ---------------------------------------------------------------------------
# Waveform measures
# ---------------------------------------------------------------------------

def rises_between(time, signal, start, stop, level=0.5):
    """Rising crossings of a 0 to 1 V signal between START and STOP."""
    if not stop > start:
        raise ValueError("the interval is empty")
    edges = measure.crossings(time, signal, level, "rise")
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def high_share(time, signal, start, stop, level=0.5):
    """Share of the time between START and STOP that SIGNAL spends above
    LEVEL, from a piecewise-linear reading of its samples."""
    if not stop > start:
        raise ValueError("the interval is empty")
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.size < 2 or start < time[0] or stop > time[-1]:
        raise ValueError(f"no samples over {start:.4g} to {stop:.4g} s")
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, time, signal) > level))


def window_mean(time, values, start, stop):
    time, values = np.asarray(time, float), np.asarray(values, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    return float(np.mean(values[inside]))


def wrapped(error):
    """Phase error in cycles, folded into -0.5 to 0.5 so that slipped
    cycles drop out."""
    return np.mod(np.asarray(error, float) + 0.5, 1.0) - 0.5


def phase_drift(time, error, window, period=None):
    """Largest less smallest phase error (cycles) over the last WINDOW. With
    PERIOD, the error is read once a PERIOD back from the end, so that a
    modulation of that period drops out."""
    time, error = np.asarray(time, float), np.asarray(error, float)
    if time[-1] - time[0] < window:
        raise ValueError("the run is shorter than the drift window")
    if period is None:
        inside = time >= time[-1] - window
        return float(np.max(error[inside]) - np.min(error[inside]))
    if not 0 < period <= window / 2:
        raise ValueError(f"period {period:.4g} s does not fit twice in the drift window")
    reads = np.interp(time[-1] - period * np.arange(int(window / period) + 1), time, error)
    return float(np.max(reads) - np.min(reads))


def decision(time, columns, level=0.35):
    """First lock or step after the search starts: ("lock" or "step", time).
    The search starts where preset first falls, and a step presets again."""
    falls = measure.crossings(time, columns["v(preset)"], level, "fall")
    if falls.size == 0:
        raise ValueError("preset never falls")
    rises = measure.crossings(time, columns["v(preset)"], level, "rise")
    rises = rises[rises > falls[0]]
    locks = measure.crossings(time, columns["v(locked_a)"], 0.5, "rise")
    found = [("step", rises[0])] if rises.size else []
    found += [("lock", locks[0])] if locks.size else []
    if not found:
        raise ValueError("the search neither locked nor stepped")
    return min(found, key=lambda item: item[1])


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

@dataclass
class Case:
    name: str
    about: str
    length: float
    ratio: int = 16
    args: dict = field(default_factory=dict)
    outcome: str = "lock"             # lock, top, bottom, gap, override
    curves: str = "nominal"           # band plan, see band_plan
    high: float = None                # divided clock's high share
    leak: float = 0.0                 # current drawn from vint (A)
    dither: bool = False
    disturb: bool = False
    within: float = LOCK_WITHIN
    offset_ps: float = None
    pattern: tuple = None             # comp_high (high cycles, period) on the upper tap
    tap_offset: float = 0.0           # mean vint less the upper tap (V), tap plan


def band_plan(model, plan, target, offset=0.0):
    """Band curves of MODEL for a case: every band moved by one shift, or
    for the gap, bands 1 GHz apart with the target half way between 8 and 9.
    The threshold plan puts the target on band 8's upper search tap, the
    beyond plan 3 mV past it and the tap plan OFFSET past it."""
    x_high = model.window.search[1] - 0.5 * model.vdd
    if plan == "nominal":
        return model.ring.curves
    if plan == "low":
        shift = -3.0e9
    elif plan == "high":
        shift = +3.5e9
    elif plan == "threshold":
        shift = target - model.ring.frequency(START_BAND, x_high)
    elif plan == "beyond":
        shift = target - model.ring.frequency(START_BAND, x_high + 3e-3)
    elif plan == "tap":
        shift = target - model.ring.frequency(START_BAND, x_high + offset)
    elif plan == "gap":
        gain = model.ring.curves[START_BAND][1]
        return [(target + 1.0e9 * (band - START_BAND - 0.5), gain, 0.0, 0.0)
                for band in range(deck.BANDS)]
    else:
        raise ValueError(f"no band plan {plan!r}")
    return [(a0 + shift, a1, a2, a3) for a0, a1, a2, a3 in model.ring.curves]


CASES = [
    Case("lock_n16", "power-up and lock at N = 16", 2.5e-6),
    Case("lock_n8", "power-up and lock at N = 8", 4.0e-6, ratio=8),
    Case("ratio_change", "N = 16 locked, then N = 8", 5.0e-6, args={"change": 8}),
    Case("lost_auto", "loss of lock with auto_recover set", 3.5e-6,
         args={"auto_recover": 1}, disturb=True),
    Case("lost_manual", "loss of lock with auto_recover clear, restart by the code",
         3.5e-6, args={"auto_recover": 0}, disturb=True),
    Case("off_top", "target above band 15", 4.0e-6, outcome="top", curves="low",
         within=FAIL_WITHIN),
    Case("off_bottom", "target below band 0", 4.0e-6, outcome="bottom", curves="high",
         within=FAIL_WITHIN),
    Case("override", "override to band 0, target out of its reach", 2.0e-6,
         args={"override": 0}, outcome="override", within=FAIL_WITHIN),
    Case("gap", "target in a gap between bands 8 and 9", 7.0e-6, outcome="gap",
         curves="gap", within=FAIL_WITHIN),
    Case("toggle", "vint settles on the search window's upper tap, comparator toggles",
         3.0e-6, curves="threshold", dither=True),
    Case("beyond_window", "target 3 mV beyond band 8's search window", 3.0e-6,
         curves="beyond"),
    Case("high60_lag", "fb high 60 %, fb lagging by 100 ps", 3.0e-6, high=0.60,
         leak=+1.0, offset_ps=+OFFSET_PS),
    Case("high60_lead", "fb high 60 %, fb leading by 100 ps", 3.0e-6, high=0.60,
         leak=-1.0, offset_ps=-OFFSET_PS),
    Case("high_1in8", "comp_high high 1 cycle in 8 at band 8's upper tap", 2.5e-6,
         curves="tap", pattern=(1, 8), tap_offset=-22.5e-3),
    Case("high_1in2", "comp_high high every other cycle at band 8's upper tap", 2.5e-6,
         curves="tap", pattern=(1, 2), tap_offset=-1e-3),
    Case("high_7in8", "comp_high high 7 cycles in 8 at band 8's upper tap", 2.5e-6,
         curves="tap", pattern=(7, 8), tap_offset=+22.5e-3),
]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def link_library(folder, library=None):
    """Places LIBRARY_LINK in the run FOLDER, pointing at LIBRARY (the built
    one by default). ngspice lowercases the deck, the d_cosim path with it,
    so the deck names the library by this link and not by its own path."""
    library = Path(build.LIBRARY if library is None else library).resolve()
    if not library.is_file():
        raise SpiceError(f"no co-simulation library at {library}; run make build")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / LIBRARY_LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(library)
    return link


def logic_block(args):
    """d_cosim instance of the harness with its reset and status bridges.
    The run folder must hold LIBRARY_LINK (see link_library)."""
    sim_args = " ".join(f'"+{name}={value}"' for name, value in args.items())
    return "\n".join([
        "* logic through d_cosim, released from reset after 2 ns",
        "Vlogicrst  logic_rsta 0 PWL(0 0 2n 0 2.01n {vdd})",
        "Alogicrst  [logic_rsta] [logic_rst] logic_in",
        ".model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p "
        "fall_delay=1p)",
        f'.model tarvik_ctrl d_cosim simulation="./{LIBRARY_LINK}" delay=100p',
        f"+ sim_args=[{sim_args}]",
        "Alogic     [logic_rst ref_d fb_d above below]",
        f"+ [{OUTPUTS}] tarvik_ctrl",
        "Alogicout  [locked above below] [locked_a above_a below_a] logic_out",
        ".model logic_out dac_bridge (out_low=0 out_high=1 t_rise=1p t_fall=1p)",
    ])


def pump_current(model, ratio):
    return model.pumps.integral(deck.DEFAULT_CODES[ratio])


def case_model(case):
    model = deck.nominal()
    ring = model.ring
    target = case.ratio * deck.FREF
    ring = replace(ring, curves=band_plan(model, case.curves, target, case.tap_offset))
    if case.high is not None:
        ring = replace(ring, high={**ring.high, case.ratio: case.high})
    if case.disturb:
        slope = (DISTURB_TC, 0.0, 0.0)
        ring = replace(ring, hot={8: slope, 16: slope})
    return replace(model, ring=ring)


def extra_text(case, model):
    lines = []
    if case.leak:
        # Net charge the integral pump must make up each cycle, so the loop
        # settles with this static phase error.
        current = case.leak * OFFSET_PS * 1e-12 * pump_current(model, case.ratio) / deck.TREF
        lines += ["* static phase error from a leak on vint",
                  f"Ileak vint vmid {current:.6e}"]
    if case.dither:
        # A square current into Cint gives a triangle on vint with its peaks at
        # the reference's rising edges, so the comparator sees alternate extremes.
        current = DITHER_MV * 1e-3 * model.pumps.cint / deck.TREF
        start = deck.FIRST_EDGE * deck.TREF
        lines += ["* triangle dither on vint",
                  f"Idither vmid vint PULSE({-current:.6e} {current:.6e} {start:.6e} 1p 1p "
                  f"{deck.TREF - 1e-12:.6e} {2 * deck.TREF:.6e})"]
    if case.pattern:
        lines += pattern_sources(case.pattern, model.pumps.cint)
    return "\n".join(lines)


def pattern_sources(pattern, cint):
    """Two pulse trains of charge into Cint that lift vint by PATTERN_MV
    for HIGH of every PERIOD reference cycles. Each step is placed half a
    cycle from the rising edges, so the comparators read flat levels."""
    high, period = pattern
    if not 0 < high < period:
        raise ValueError(f"pattern {pattern} is not some cycles high in a period")
    width = deck.TREF / 4
    current = PATTERN_MV * 1e-3 * cint / width
    up = (deck.FIRST_EDGE + 0.5) * deck.TREF - width / 2
    down = up + high * deck.TREF
    return [f"* comp_high pattern, high {high} of every {period} cycles",
            *(f"{name} {pins} PULSE(0 {current:.6e} {start:.6e} 1p 1p "
              f"{width - 1e-12:.6e} {period * deck.TREF:.6e})"
              for name, pins, start in (("Ipatternup", "vmid vint", up),
                                        ("Ipatterndown", "vint vmid", down)))]


def case_scenario(case, model):
    args = {"ratio": case.ratio, **case.args}
    temps = ()
    if case.disturb:
        temps = ((0.0, model.temp), (DISTURB_AT, model.temp),
                 (DISTURB_AT + DISTURB_RAMP, DISTURB_HOT))
    return deck.Scenario(name=case.name, length=case.length, ratio=case.ratio,
                         temps=temps, maxstep=MAXSTEP, tedge=TEDGE,
                         logic=logic_block(args), extra=extra_text(case, model),
                         saves=SAVES)


def case_deck(case):
    model = case_model(case)
    text = deck.deck(model, case_scenario(case, model))
    # The harness prints its summary when the circuit is removed.
    if "remcirc" not in text:
        raise SpiceError("the model deck does not remove its circuit before the end mark")
    return model, text


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def expected(case, model):
    """(outcome, band) that the case must end in."""
    vmid = 0.5 * model.vdd
    window = (model.window.search[0] - vmid, model.window.search[1] - vmid)
    target = case.ratio * deck.FREF
    if case.outcome == "override":
        return "override", case.args["override"]
    if case.disturb:
        # after the disturbance, from the band locked before it
        before = expected_search(model.ring.frequency, target, window)[1]
        start = before if case.args.get("auto_recover", 1) else START_BAND
        hot = lambda band, x: model.ring.frequency(band, x, DISTURB_HOT)
        return expected_search(hot, target, window, start=start)
    if "change" in case.args:
        return expected_search(model.ring.frequency, case.args["change"] * deck.FREF,
                               window)
    return expected_search(model.ring.frequency, target, window)


def check_lock_steps(report, steps, band, within):
    problems = []
    for step in steps:
        done = [e for e in report.outcomes(step) if e.result in ("ok", "failed")]
        if not done:
            problems.append(f"step {step} never ended")
        elif done[-1].result != "ok":
            problems.append(f"step {step} {done[-1].result} "
                            f"({done[-1].fields.get('reason', 'no reason')})")
        elif float(done[-1].fields.get("took_us", "inf")) * 1e-6 > within:
            problems.append(f"step {step} took {done[-1].fields['took_us']} us")
    final = [e for e in report.events if e.result == "ok" and e.step in steps]
    if final and final[-1].band != band:
        problems.append(f"locked in band {final[-1].band}, expected {band}")
    if report.failures:
        problems.append(f"bring-up summary counts {report.failures} failures")
    return problems


def check_failed_search(report, outcome, band, within):
    problems = []
    ends = [e for e in report.outcomes("lock") if e.result in ("ok", "failed")]
    if not ends or ends[-1].result != "failed":
        return [f"search did not fail ({ends[-1].result if ends else 'no end'})"]
    end = ends[-1]
    if end.fields.get("reason") != "search_failed":
        problems.append(f"failed for {end.fields.get('reason')}, not search_failed")
    if not int(end.fields.get("sticky", "0")) & 1:
        problems.append("sticky search_failed not set")
    if end.time > within:
        problems.append(f"search_failed at {end.time * 1e6:.3f} us, after "
                        f"{within * 1e6:g} us")
    powered = [e.time for e in report.outcomes("power_up")]
    seen = report.bands(after=powered[0] if powered else 0.0)
    if outcome in ("top", "bottom"):
        direction = 1 if outcome == "top" else -1
        if end.band != band:
            problems.append(f"failed in band {end.band}, expected {band}")
        if any(later - earlier != direction for earlier, later in zip(seen, seen[1:])):
            problems.append(f"bands did not move one way: {seen}")
    elif outcome == "gap":
        if len(set(seen)) != 2 or len(seen) < 10:
            problems.append(f"bands did not alternate between two: {seen}")
    elif outcome == "override":
        if band not in seen or set(seen[seen.index(band):]) != {band}:
            problems.append(f"band did not take and hold the override: {seen}")
    return problems


def check_case(case, model, report, waves):
    """Failed checks of one case, as messages."""
    outcome, band = expected(case, model)
    time, columns = waves
    if outcome in ("top", "bottom", "gap", "override"):
        if outcome != case.outcome:
            return [f"band plan gives {outcome}, not the case's {case.outcome}"]
        return check_failed_search(report, outcome, band, case.within)
    if case.outcome != "lock":
        return [f"band plan gives a lock in band {band}, not {case.outcome}"]

    steps = ["lock"]
    if "change" in case.args:
        steps.append("ratio_change")
    if case.disturb:
        steps.append("recover")
    problems = check_lock_steps(report, steps, band, case.within)

    # The loop must hold its phase at the end.
    error = deck.phase_error(columns["v(divphase)"])
    period = case.pattern[1] * deck.TREF if case.pattern else None
    drift = phase_drift(time, error, QUIET_WINDOW, period)
    if drift > DRIFT_LIMIT:
        problems.append(f"phase moved {drift:.3f} cycles over the last "
                        f"{QUIET_WINDOW * 1e9:g} ns")

    if case.disturb:
        lost = report.outcomes("lost_lock")
        if len(lost) != 1:
            problems.append(f"lost_lock seen {len(lost)} times, expected once")
        elif lost[0].time < DISTURB_AT:
            problems.append(f"lost_lock at {lost[0].time * 1e6:.3f} us, before the "
                            "disturbance")

    if case.dither:
        locks = [e for e in report.outcomes("lock") if e.result == "ok"]
        if locks:
            lock_time = locks[0].time
            toggles = rises_between(time, columns["v(above_a)"], lock_time - 64 * deck.TREF,
                                    lock_time)
            if toggles < TOGGLES_MIN:
                problems.append(f"comparator rose {toggles} times in the lock count, "
                                f"fewer than {TOGGLES_MIN}: the case did not toggle")

    if case.pattern:
        problems += check_pattern(case, time, columns)

    if case.offset_ps is not None:
        offset = window_mean(time, wrapped(error), time[-1] - QUIET_WINDOW,
                             time[-1]) * deck.TREF * 1e12
        if abs(offset - case.offset_ps) > OFFSET_TOL:
            problems.append(f"static phase error {offset:.1f} ps, meant "
                            f"{case.offset_ps:+.0f} ps")
    return problems


def pattern_share(time, columns):
    """First decision of the search and comp_high's high share before it,
    over the lock count for a lock and STEP_WINDOW cycles for a step."""
    kind, moment = decision(time, columns)
    cycles = LOCK_COUNT if kind == "lock" else STEP_WINDOW
    share = high_share(time, columns["v(above_a)"], moment - cycles * deck.TREF, moment)
    return kind, moment, share


def check_pattern(case, time, columns):
    """comp_high must have kept its pattern up to the search's first
    decision, which is a step when it is high more often than not and a
    lock otherwise."""
    high, period = case.pattern
    try:
        kind, moment, share = pattern_share(time, columns)
    except ValueError as problem:
        return [f"comp_high pattern not read: {problem}"]
    problems = []
    wanted = "step" if 2 * high > period else "lock"
    if kind != wanted:
        problems.append(f"first decision a {kind} at {moment * 1e6:.3f} us, not a {wanted}")
    if abs(share - high / period) > SHARE_TOL:
        problems.append(f"comp_high high {share:.2f} of the time before the {kind}, "
                        f"not {high}/{period}")
    return problems


def impossible_calibrations(cases, models, reports):
    """Cases whose band plan leaves nothing to lock to and whose run ended
    in search_failed."""
    count = 0
    for case, model, report in zip(cases, models, reports, strict=True):
        outcome, _ = expected(case, model)
        ends = [e for e in report.outcomes("lock") if e.result in ("ok", "failed")]
        if (outcome != "lock" and ends and ends[-1].result == "failed"
                and ends[-1].fields.get("reason") == "search_failed"):
            count += 1
    return count


def observed(case, report, waves):
    """What a run did, in words, for the bench's log."""
    time, columns = waves
    words = []
    for event in report.events:
        if event.step in ("lock", "ratio_change", "recover") and event.result != "seen":
            words.append(f"{event.step} {event.result} at {event.time * 1e6:.3f} us "
                         f"in band {event.band}")
        elif event.step == "lost_lock":
            words.append(f"lost_lock at {event.time * 1e6:.3f} us")
    locks = [e for e in report.outcomes("lock") if e.result == "ok"]
    if case.dither and locks:
        count = rises_between(time, columns["v(above_a)"], locks[0].time - 64 * deck.TREF,
                              locks[0].time)
        words.append(f"comp_high rose {count} times in the lock count")
    if case.pattern:
        try:
            kind, moment, share = pattern_share(time, columns)
            words.append(f"first {kind} at {moment * 1e6:.3f} us with comp_high high "
                         f"{share:.2f} of the time before it")
        except ValueError as problem:
            words.append(f"comp_high pattern not read ({problem})")
    if case.offset_ps is not None:
        error = wrapped(deck.phase_error(columns["v(divphase)"]))
        offset = window_mean(time, error, time[-1] - QUIET_WINDOW, time[-1])
        words.append(f"static error {offset * deck.TREF * 1e12:+.1f} ps")
    return ", ".join(words) if words else "no step ended"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def reset_test(directory, rtl=None):
    """Outputs still unknown after reset, from the Icarus testbench on RTL
    (the project's own by default)."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    image = directory / "reset.vvp"
    sources = [str(RESET_BENCH), *map(str, build.RTL if rtl is None else rtl)]
    try:
        subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                        *sources], check=True, capture_output=True, text=True)
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                check=True)
    except FileNotFoundError as missing:
        raise SpiceError(f"Icarus Verilog is not installed: {missing}") from None
    except subprocess.CalledProcessError as error:
        raise SpiceError(f"reset test did not run:\n{error.stdout}{error.stderr}") from None
    (directory / "reset.log").write_text(result.stdout)
    counts = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.MULTILINE)
    if len(counts) != 1:
        raise SpiceError("reset test printed no single reset_unknowns line")
    for line in result.stdout.splitlines():
        if line.startswith("unknown:"):
            print(f"reset: {line}", file=sys.stderr)
    return int(counts[0])


def run_case(case, directory):
    model, text = case_deck(case)
    link_library(directory / case.name)
    log = run(text, case.name, directory / case.name, extra_osdi=[deck.OSDI])
    if "mismatched" in log:
        raise SpiceError(f"{case.name}: d_cosim port counts do not match the harness")
    report = parse_report(log)
    time, signals = read_wrdata(directory / case.name / f"{case.name}.dat")
    names = ["v(divphase)", "v(vint)", "v(vprop)", "v(temp)", *SAVES]
    if len(signals) != len(names):
        raise SpiceError(f"{case.name}: {len(signals)} columns, expected {len(names)}")
    keep = np.append(np.diff(time) > 0, True)
    columns = {name: signal[keep] for name, signal in zip(names, signals)}
    return model, report, (time[keep], columns)


def main(names=()):
    unknown = set(names) - {case.name for case in CASES}
    if unknown:
        raise SystemExit(f"no cases {sorted(unknown)}")
    cases = [case for case in CASES if not names or case.name in names]
    directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    directory.mkdir(parents=True, exist_ok=True)
    log = sys.stderr
    started = time.time()

    build.main()
    if not deck.OSDI.exists():
        raise SpiceError(f"{deck.OSDI} is missing; run make build")
    unknowns = reset_test(directory / "reset")

    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_case, case, directory) for case in cases]
        results = [future.result() for future in futures]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before

    failures = 0
    for case, (model, report, waves) in zip(cases, results):
        problems = check_case(case, model, report, waves)
        failures += len(problems)
        outcome, band = expected(case, model)
        print(f"case {case.name}: {'pass' if not problems else 'FAIL'} ({case.about}; "
              f"expected {outcome} in band {band}): {observed(case, report, waves)}",
              file=log)
        for problem in problems:
            print(f"    {problem}", file=log)

    # Calibration that cannot succeed
    models = [model for model, _, _ in results]
    reports = [report for _, report, _ in results]
    impossible = impossible_calibrations(cases, models, reports)
    print(f"calibrations that cannot succeed, ended in search_failed: {impossible}", file=log)
    if impossible == 0:
        failures += 1
        print("    no case ran a calibration that cannot succeed to search_failed", file=log)
    print(f"ngspice cpu time: {cpu:.1f} s, wall {time.time() - started:.1f} s", file=log)

    emit("failures", failures)
    emit("cases", len(cases))
    emit("reset_unknowns", unknowns)


if __name__ == "__main__":
    main(sys.argv[1:])
