# ---------------------------------------------------------------------------
# loop_agreement.py  Model against the loop bench's transistor runs
# ---------------------------------------------------------------------------

import argparse
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from benches import vco_range
from model import agreement, deck, loop
from tarvik import measure, spice

TREF            = 1.0 / deck.FREF
STEP_FRACTION   = 0.1           # the settling run's reference lead
KICK_CYCLE      = 5             # advanced edge of the ten-cycle run
KICK_FRACTION   = 0.01          # its advance, share of Tref
TREND_START     = 1             # first cycle of the pre-advance trend
SETTLED_CYCLES  = 20
TOLERANCE       = 2e-12
STEP_LENGTH     = 560e-9
CLOSED_LENGTH   = 2e-6          # closed-form step response, s
RING_LEAST      = 4             # divided periods that the ring read needs


def log(text):
    print(text, file=sys.stderr)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
def read_settling(path):
    """Reference edge times and errors (s) of the settling run's record."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SpiceError(f"cannot read the settling record {path}: {error}")
    if table.shape[0] < 2 or table.shape[1] < 2 or not np.all(np.isfinite(table[:, :2])):
        raise spice.SpiceError(f"the settling record {path} is empty or garbled")
    return table[:, 0] * 1e-9, table[:, 1] * 1e-12


def read_settling_start(path):
    """vint and vprop - vmid (V) of the settling run at its first reference
    edge, before any pump pulse."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SpiceError(f"cannot read the settling record {path}: {error}")
    if table.shape[0] < 1 or table.shape[1] < 4 or not np.all(np.isfinite(table[0, 2:4])):
        raise spice.SpiceError(f"the settling record {path} holds no start of vint and vprop")
    return float(table[0, 2]), float(table[0, 3])


def step_figures(cycles, errors):
    """Overshoot past zero after the first crossing, and settling time from
    the first reference edge to the first cycle from which every error lies
    within TOLERANCE of the final value."""
    cycles = np.asarray(cycles, dtype=float)
    errors = np.asarray(errors, dtype=float)
    overshoot = agreement.overshoot(cycles, errors)
    try:
        index = measure.settle_index(errors, SETTLED_CYCLES, TOLERANCE)
    except ValueError as error:
        raise spice.SpiceError(f"the record does not settle: {error}")
    return {"overshoot": overshoot, "settling": float(cycles[index] - cycles[0])}


def after_advance(errors, kick=KICK_CYCLE, start=TREND_START):
    """Errors from the advanced cycle on, each against the straight line
    through the record's own cycles START to KICK - 1."""
    errors = np.asarray(errors, dtype=float)
    if errors.size <= kick or kick - start < 3 or not np.all(np.isfinite(errors)):
        raise spice.SpiceError(f"a record of {errors.size} cycles cannot be judged from "
                               f"cycle {kick}")
    slope, offset = np.polyfit(np.arange(start, kick), errors[start:kick], 1)
    later = np.arange(kick, errors.size)
    return errors[kick:] - (offset + slope * later)


def cycle_difference_pct(model, transistor, advance):
    """Largest difference between the two records over the cycles from the
    advance on, each against its own pre-advance trend, in per cent of the
    advance. The advance, not the error, is the scale, so an error that
    passes near zero is judged like any other."""
    if not advance > 0:
        raise spice.SpiceError(f"advance {advance} is not positive")
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape:
        raise spice.SpiceError(f"{model.size} model cycles against {transistor.size}")
    difference = after_advance(model) - after_advance(transistor)
    return float(100 * np.max(np.abs(difference)) / advance)


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------
def model_step(model, step, length, directory, start=None, name="model_step"):
    """Per-cycle errors of the model after a reference lead of STEP periods,
    read as the bench reads a transistor run: divided edge less reference
    edge at each reference edge. START holds vint and vprop - vmid (V), in
    lock when None."""
    if start is None:
        vint, vprop = agreement.vint_for(model, agreement.RATIO * deck.FREF), None
    else:
        vint, vprop = start[0], agreement.vmid_of(model) + start[1]
    scenario = deck.Scenario(name=name, length=length, ratio=agreement.RATIO, band=0,
                             prop_code=7, int_code=7, vint=vint, vprop=vprop, step=step,
                             maxstep=agreement.MAXSTEP, sample=agreement.SAMPLE)
    spice.run(deck.deck(model, scenario), name, directory, extra_osdi=[deck.OSDI])
    time, (divphase, _, _, _) = spice.read_wrdata(f"{directory}/{name}.dat")
    return measure.phase_error(deck.reference_edges(scenario, time[-1]),
                               deck.fb_edges(time, divphase))


def model_advance(model, ref_edges, directory):
    """Per-cycle errors of the model driven by REF_EDGES, moved so that the
    first one meets the model's first divided edge, from its locked state."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    edges = ref_edges - ref_edges[0] + deck.FIRST_EDGE * TREF
    vint = agreement.vint_for(model, agreement.RATIO * deck.FREF)
    _, errors = agreement.edge_run(model, edges, vint, agreement.vmid_of(model), directory)
    return errors


# ---------------------------------------------------------------------------
# Ring gains fitted to the ten-cycle run
# ---------------------------------------------------------------------------
def loop_parameters(pumps, kp, ki, sign=0, lag=0.0):
    """Closed-form loop at code 7 with PUMPS' filter parts, the gains KP and
    KI (Hz/V) and the ring's LAG on vprop (s). The currents are those of a
    pulse of SIGN, or the mean of up and down for 0."""
    if sign > 0:
        ip, ii = pumps.prop_up[agreement.CODE], pumps.int_up[agreement.CODE]
    elif sign < 0:
        ip, ii = pumps.prop_down[agreement.CODE], pumps.int_down[agreement.CODE]
    else:
        ip = 0.5 * (pumps.prop_up[agreement.CODE] + pumps.prop_down[agreement.CODE])
        ii = 0.5 * (pumps.int_up[agreement.CODE] + pumps.int_down[agreement.CODE])
    try:
        return loop.LoopParameters(ip=ip, ii=ii, r=pumps.r, cp=pumps.cp, cint=pumps.cint,
                                   kp=kp, ki=ki, n=agreement.RATIO, fref=deck.FREF,
                                   lag=lag)
    except ValueError as error:
        raise spice.SpiceError(f"no loop of these parts: {error}")


def fitted_gains(pumps, kp, ki, transistor_errors, lag=0.0):
    """Kp and Ki (Hz/V) of the per-cycle loop fitted to the ten-cycle run's
    errors after the advance, each against the run's own trend before it,
    started from KP and KI, with the ring's LAG (s) held. The pumps'
    currents are those of the advance's sign, as every pulse after it has."""
    deviations = after_advance(transistor_errors)
    p = loop_parameters(pumps, kp, ki, np.sign(deviations[0]), lag)
    try:
        return loop.fit_gains(p, deviations, KICK_FRACTION * TREF)
    except ValueError as error:
        raise spice.SpiceError(f"no fit of the ring's gains to the ten-cycle run: {error}")


# ---------------------------------------------------------------------------
# Ring gains read from the ring's own periods in the ten-cycle run
# ---------------------------------------------------------------------------
# The frequency of every ring period after the second divided edge is set
# against the mean over that period of vprop - vmid, seen through the
# ring's lag, and of vint - vmid. The divider loads the ring differently at
# each of its RATIO states, which moves alternate periods by about +-1.3 MHz
# at tt, more than vint moves it over the whole run, so each state gets its
# own offset in place of one free-run frequency.

def lagged(time, values, lag):
    """VALUES through a first-order LAG (s), exact for straight lines between
    samples, from rest at the first sample's value."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if lag == 0:
        return values.copy()
    out = np.empty_like(values)
    out[0] = values[0]
    steps = np.diff(time) / lag
    decay = np.exp(-steps)
    ramp = -np.expm1(-steps) / steps
    for k in range(1, values.size):
        out[k] = (out[k - 1] * decay[k - 1] + values[k] * (1 - ramp[k - 1])
                  + values[k - 1] * (ramp[k - 1] - decay[k - 1]))
    return out


def period_means(time, values, starts, stops):
    """Mean of VALUES over each span from STARTS to STOPS (trapezoids)."""
    area = np.concatenate([[0.0], np.cumsum(0.5 * np.diff(time) * (values[1:] + values[:-1]))])
    return (np.interp(stops, time, area) - np.interp(starts, time, area)) / (stops - starts)


def ring_read(time, waves, level, lag, fb_edges):
    """Kp and Ki (Hz/V) of the ring from its rising edges on WAVES["vco_out"]
    (crossing LEVEL) against vprop - vmid through LAG (s) and vint - vmid,
    each state of the divider with its own offset from FB_EDGES on. Returns
    the gains, their one-sigma spread (share of each), the rms frequency
    residual (Hz) and the periods read."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 4 or not np.all(np.diff(time) > 0):
        raise spice.SpiceError("the ring read needs rising sample times")
    for name in ("vco_out", "vprop", "vint", "vmid"):
        if np.shape(waves.get(name)) != time.shape or not np.all(np.isfinite(waves[name])):
            raise spice.SpiceError(f"the ring read has no finite {name} over the run")
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < RING_LEAST + 2:
        raise spice.SpiceError(f"the ring read needs {RING_LEAST + 1} divided edges, the run "
                               f"has {fb_edges.size}")
    try:
        rises = vco_range.cubic_crossings(time, waves["vco_out"], level, "rise")
    except ValueError as problem:
        raise spice.SpiceError(f"the ring read finds no ring edges: {problem}") from None
    # the divided edge trails its ring edge, so a ring edge is counted with
    # the divided edge up to half a ring period after it
    half = 0.5 * np.median(np.diff(rises)) if rises.size > 1 else 0.0
    counts = [np.count_nonzero((rises >= a - half) & (rises < b - half))
              for a, b in zip(fb_edges[1:-1], fb_edges[2:])]
    if any(count != agreement.RATIO for count in counts):
        raise spice.SpiceError(f"the ring read counts {counts} ring edges a divided period")
    rises = rises[(rises >= fb_edges[1] - half) & (rises < fb_edges[-1] - half)]
    starts, stops = rises[:-1], rises[1:]
    states = np.arange(starts.size) % agreement.RATIO
    proportional = period_means(time, lagged(time, waves["vprop"] - waves["vmid"], lag),
                                starts, stops)
    integral = period_means(time, waves["vint"] - waves["vmid"], starts, stops)
    design = np.column_stack([np.eye(agreement.RATIO)[states], proportional, integral])
    frequency = 1.0 / (stops - starts)
    found, _, rank, _ = np.linalg.lstsq(design, frequency, rcond=None)
    if rank < design.shape[1]:
        raise spice.SpiceError("vprop and vint do not move apart over the ring read")
    residual = frequency - design @ found
    variance = np.sum(residual ** 2) / (frequency.size - design.shape[1])
    spread = np.sqrt(np.diag(variance * np.linalg.inv(design.T @ design)))[-2:]
    kp, ki = found[-2:]
    if kp <= 0 or ki <= 0:
        raise spice.SpiceError(f"the ring read gives Kp {kp:.4g} and Ki {ki:.4g} Hz/V")
    return {"kp": float(kp), "ki": float(ki), "kp_spread": float(spread[0] / kp),
            "ki_spread": float(spread[1] / ki),
            "residual": float(np.sqrt(np.mean(residual ** 2))), "periods": int(starts.size)}


def closed_step(p):
    """Overshoot (s) and settling (s) of the closed form after a
    STEP_FRACTION reference lead."""
    try:
        found = loop.step_figures(p, STEP_FRACTION * TREF * 1e12, TOLERANCE * 1e12,
                                  CLOSED_LENGTH)
    except ValueError as error:
        raise spice.SpiceError(f"the closed-form step does not settle: {error}")
    return {"overshoot": found["peak_error_ps"] * 1e-12, "settling": found["settling_ns"] * 1e-9}


def closed_comparison(pumps, kp, ki, fitted, lag=0.0):
    """The closed form's step at the gains KP and KI against the same loop
    at the FITTED gains, both with the ring's LAG (s), and the differences
    in per cent of the fitted."""
    base = loop_parameters(pumps, kp, ki, lag=lag)
    model = closed_step(base)
    reference = closed_step(replace(base, kp=fitted["kp"], ki=fitted["ki"]))
    return model, reference, {
        key: agreement.difference_pct(model[key], reference[key])
        for key in ("overshoot", "settling")}


def log_fit(kp, ki, fitted, deviations):
    advance = KICK_FRACTION * TREF
    log(f"agreement, ring fitted to the ten-cycle run with its lag held at "
        f"{fitted['lag'] * 1e12:.1f} ps: Kp {fitted['kp'] * 1e-9:.3f} GHz/V "
        f"(bench {kp * 1e-9:.3f}, {100 * (fitted['kp'] / kp - 1):+.1f} %), Ki "
        f"{fitted['ki'] * 1e-9:.3f} GHz/V (bench {ki * 1e-9:.3f}, "
        f"{100 * (fitted['ki'] / ki - 1):+.1f} %), rms residual "
        f"{fitted['residual'] * 1e12:.3f} ps over {np.size(deviations) - 1} cycles, "
        f"{100 * fitted['residual'] / advance:.2f} % of the advance")
    log(f"agreement, Ki's sensitivity: {100 * loop.KI_PROBE:.0f} % more Ki moves the record "
        f"{fitted['ki_held'] * 1e12:.3f} ps rms with Kp held and "
        f"{fitted['ki_refitted'] * 1e12:.3f} ps with Kp fitted again "
        f"({fitted['kp_refitted'] * 1e-9:.3f} GHz/V); one sigma of Ki from the residual "
        f"{100 * fitted['ki_spread']:.1f} %; Kp alone at the bench's Ki "
        f"{fitted['kp_alone'] * 1e-9:.3f} GHz/V, rms residual "
        f"{fitted['kp_alone_residual'] * 1e12:.3f} ps")


# ---------------------------------------------------------------------------
# Figures of the loop bench
# ---------------------------------------------------------------------------
def log_ring(kp, ki, read, lag):
    log(f"agreement, ring read from its own periods in the ten-cycle run with a lag of "
        f"{lag * 1e12:.1f} ps: Kp {read['kp'] * 1e-9:.3f} GHz/V "
        f"({100 * (read['kp'] / kp - 1):+.1f} %, one sigma {100 * read['kp_spread']:.1f} %), "
        f"Ki {read['ki'] * 1e-9:.3f} GHz/V ({100 * (read['ki'] / ki - 1):+.1f} %, one sigma "
        f"{100 * read['ki_spread']:.1f} %), rms residual {read['residual'] * 1e-3:.0f} kHz "
        f"over {read['periods']} periods")


def figures(corner, f_mid, kp, ki, transistor_ref_edges, transistor_errors, model=None,
            lag=0.0, ring=None):
    """The agreement figures at CORNER: the model at the loop's own operating
    point (F_MID in Hz, KP and KI in Hz/V, measured in this run) with pumps,
    filters and taps measured now unless MODEL is given. The closed form at
    KP and KI is set against the closed form at the gains that the ring
    shows in the ten-cycle run, both with the ring's LAG (s) on vprop: the
    rows take the gains read from the ring's periods in RING (time, waves,
    divided edges), and the gains fitted to the run's cycles are given
    beside them. The model's run driven by that run's edges is set against
    its record, and the model's step against the settling run's record."""
    if ring is None:
        raise spice.SpiceError("the agreement rows need the ten-cycle run's waves")
    if model is None:
        model = agreement.point_model(corner, f_mid, kp, ki)
    pumps = model.pumps
    log(f"agreement: model at {f_mid * 1e-9:.4f} GHz, Kp {kp * 1e-9:.3f} GHz/V, Ki "
        f"{ki * 1e-9:.3f} GHz/V, vmid {agreement.vmid_of(model):.6f} V; pumps at code 7 "
        f"up/down prop "
        f"{pumps.prop_up[7] * 1e6:.2f}/{pumps.prop_down[7] * 1e6:.2f} uA, int "
        f"{pumps.int_up[7] * 1e6:.2f}/{pumps.int_down[7] * 1e6:.2f} uA, R {pumps.r:.0f} ohm, "
        f"Cp {pumps.cp * 1e15:.1f} fF, Cint {pumps.cint * 1e12:.3f} pF")

    # closed form at the bench's gains and at the ring's own
    time, waves, fb_edges = ring
    read = ring_read(time, waves, 0.5 * corner.vdd, lag, fb_edges)
    log_ring(kp, ki, read, lag)
    deviations = after_advance(transistor_errors)
    sign = np.sign(deviations[0])
    replayed = loop.advance_errors(loop_parameters(pumps, read["kp"], read["ki"], sign, lag),
                                   deviations[0], deviations.size)
    read["cycle_residual"] = loop.later_rms(replayed, deviations)
    fitted = fitted_gains(pumps, kp, ki, transistor_errors, lag)
    log_fit(kp, ki, fitted, deviations)
    alone = {"kp": fitted["kp_alone"], "ki": ki}
    compared = {}
    for label, gains in (("ring read", read), ("cycle fit", fitted),
                         ("Kp alone at the bench's Ki", alone)):
        closed, reference, closed_pct = closed_comparison(pumps, kp, ki, gains, lag)
        compared[label] = closed_pct
        log(f"agreement, closed form after a {STEP_FRACTION} Tref step, {label}: overshoot "
            f"{closed['overshoot'] * 1e12:.2f} ps at the bench's gains, "
            f"{reference['overshoot'] * 1e12:.2f} ps at these "
            f"({closed_pct['overshoot']:.1f} %), settled {closed['settling'] * 1e9:.1f} ns "
            f"and {reference['settling'] * 1e9:.1f} ns ({closed_pct['settling']:.1f} %)")
    log(f"agreement, the ring read's gains replayed on the ten cycles: rms "
        f"{read['cycle_residual'] * 1e12:.3f} ps from the record")

    # The settling run sets vint and vprop from vdd/2, while its ring reads
    # them against the bias block's vmid, so it starts off the target
    # frequency (2 MHz low at ss). The model starts from the same voltages
    # against its own measured vmid, so that both meet the same error.
    record = corner.directory / "lock_transient.csv"
    cycles, errors = read_settling(record)
    start = read_settling_start(record)
    settled = step_figures(cycles, errors)
    model_cycles, model_errors = model_step(model, STEP_FRACTION, STEP_LENGTH,
                                            corner.directory / "model_step", start)
    modelled = step_figures(model_cycles, model_errors)
    peak = agreement.difference_pct(modelled["overshoot"], settled["overshoot"])
    settling = agreement.difference_pct(modelled["settling"], settled["settling"])
    log(f"agreement, settling run after a {STEP_FRACTION} Tref step: overshoot "
        f"{settled['overshoot'] * 1e12:.2f} ps (model {modelled['overshoot'] * 1e12:.2f} ps, "
        f"{peak:.1f} %), settled {settled['settling'] * 1e9:.1f} ns after the step (model "
        f"{modelled['settling'] * 1e9:.1f} ns, {settling:.1f} %)")

    model_errors = model_advance(model, transistor_ref_edges, corner.directory / "model_edges")
    if model_errors.size != np.size(transistor_errors):
        raise spice.SpiceError(f"the model paired {model_errors.size} cycles, the transistor "
                               f"run {np.size(transistor_errors)}")
    advance = KICK_FRACTION * TREF
    cycles_pct = cycle_difference_pct(model_errors, transistor_errors, advance)
    log(f"agreement, ten-cycle transistor run after a {advance * 1e12:.1f} ps advance: "
        f"against the trend, transistor "
        f"{np.round(after_advance(transistor_errors) * 1e12, 2).tolist()} ps, model "
        f"{np.round(after_advance(model_errors) * 1e12, 2).tolist()} ps, worst "
        f"{cycles_pct:.1f} % of the advance")
    return {"peak_error_diff_pct": compared["ring read"]["overshoot"],
            "settling_diff_pct": compared["ring read"]["settling"],
            "cycle_diff_pct": cycles_pct,
            "settle_run_peak_diff_pct": peak,
            "settle_run_settling_diff_pct": settling,
            "ring_lag_ps": lag * 1e12,
            "ring_kp_ghz_v": read["kp"] * 1e-9,
            "ring_ki_ghz_v": read["ki"] * 1e-9,
            "ring_ki_sigma_pct": 100 * read["ki_spread"],
            "ring_residual_khz": read["residual"] * 1e-3,
            "ring_cycle_residual_ps": read["cycle_residual"] * 1e12,
            "fit_kp_ghz_v": fitted["kp"] * 1e-9,
            "fit_ki_ghz_v": fitted["ki"] * 1e-9,
            "fit_residual_ps": fitted["residual"] * 1e12,
            "fit_ki_change_ps": fitted["ki_refitted"] * 1e12,
            "fit_peak_diff_pct": compared["cycle fit"]["overshoot"],
            "fit_settling_diff_pct": compared["cycle fit"]["settling"],
            "kp_alone_ghz_v": fitted["kp_alone"] * 1e-9,
            "kp_alone_peak_diff_pct": compared["Kp alone at the bench's Ki"]["overshoot"],
            "kp_alone_settling_diff_pct": compared["Kp alone at the bench's Ki"]["settling"]}


# ---------------------------------------------------------------------------
# Whole transistor run, recorded outside CI
# ---------------------------------------------------------------------------
def step_about_final(cycles, errors):
    """Final value, the mean of the last SETTLED_CYCLES errors; the largest
    excursion past it after the error first crosses it, on the side
    opposite the start; and the settling time from the first reference edge
    to the first cycle from which every error lies within TOLERANCE of it."""
    cycles = np.asarray(cycles, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if cycles.shape != errors.shape or cycles.size < 2 or not np.all(np.isfinite(errors)):
        raise spice.SpiceError("a step record needs matching finite cycles and errors")
    try:
        index = measure.settle_index(errors, SETTLED_CYCLES, TOLERANCE)
        final = measure.static_phase_error(errors, SETTLED_CYCLES)
    except ValueError as error:
        raise spice.SpiceError(f"the record does not settle: {error}")
    return {"final": final, "overshoot": agreement.overshoot(cycles, errors - final),
            "settling": float(cycles[index] - cycles[0])}


def whole_comparison(corner, point, cycles, errors, offset, ten_cycle_errors=None, lag=0.0,
                     ring_gains=None):
    """Overshoot and settling of a whole transistor run from a STEP_FRACTION
    step (CYCLES and ERRORS, s) against the model at its operating point
    POINT (f at vmid, Kp, Ki in Hz and Hz/V): the behavioural step run from
    the record's vprop - vmid at its first edge (OFFSET, V), the closed form
    at POINT's gains, and the closed form at the gains fitted to
    TEN_CYCLE_ERRORS and at RING_GAINS (Kp, Ki) when given, every closed
    form with the ring's LAG (s). Differences are in per cent of the
    transistor's figure."""
    f_mid, kp, ki = point
    cycles = np.asarray(cycles, dtype=float)
    errors = np.asarray(errors, dtype=float)
    transistor = step_about_final(cycles, errors)
    model = agreement.point_model(corner, f_mid, kp, ki)

    # The whole run's vint is trimmed on the ring with its loop loads, which
    # runs about 0.2 % off the tangent at the same vint. The model therefore
    # starts at the trim's frequency, not at the run's vint: from that vint
    # its ring ran 10 MHz low at tt and overshot 13.5 ps against 40.1 ps.
    if not np.isfinite(offset):
        raise spice.SpiceError(f"vprop - vmid {offset} at the first edge is not finite")
    vint = agreement.vint_for(model, agreement.RATIO * deck.FREF - kp * offset)

    # the model meets the same step, whichever way the run's reference moved
    step = float(np.sign(errors[0])) * STEP_FRACTION
    if step == 0:
        raise spice.SpiceError("the whole run starts with no error")
    length = (deck.FIRST_EDGE - step + cycles.size - 0.5) * TREF
    model_cycles, model_errors = model_step(model, step, length,
                                            corner.directory / "whole_model", (vint, offset),
                                            name="whole_model")
    if model_errors.size < cycles.size - 1 or np.sign(model_errors[0]) != np.sign(errors[0]):
        raise spice.SpiceError(f"the model's step run holds {model_errors.size} cycles "
                               f"from {model_errors[0] * 1e12:+.1f} ps, the transistor's "
                               f"{errors.size} from {errors[0] * 1e12:+.1f} ps")
    rows = {"model": step_about_final(model_cycles, model_errors),
            "closed": closed_step(loop_parameters(model.pumps, kp, ki, lag=lag))}
    found = {"whole_lag_ps": lag * 1e12}
    if ten_cycle_errors is not None:
        fitted = fitted_gains(model.pumps, kp, ki, ten_cycle_errors, lag)
        log_fit(kp, ki, fitted, after_advance(ten_cycle_errors))
        rows["fit"] = closed_step(loop_parameters(model.pumps, fitted["kp"], fitted["ki"],
                                                  lag=lag))
        found.update({"whole_fit_kp_ghz_v": fitted["kp"] * 1e-9,
                      "whole_fit_ki_ghz_v": fitted["ki"] * 1e-9})
    if ring_gains is not None:
        rows["ring"] = closed_step(loop_parameters(model.pumps, *ring_gains, lag=lag))
        found.update({"whole_ring_kp_ghz_v": ring_gains[0] * 1e-9,
                      "whole_ring_ki_ghz_v": ring_gains[1] * 1e-9})

    figures = {"whole_final_ps": transistor["final"] * 1e12,
               "whole_overshoot_ps": transistor["overshoot"] * 1e12,
               "whole_settling_ns": transistor["settling"] * 1e9}
    for label, row in rows.items():
        figures[f"whole_{label}_overshoot_ps"] = row["overshoot"] * 1e12
        figures[f"whole_{label}_settling_ns"] = row["settling"] * 1e9
        figures[f"whole_{label}_overshoot_diff_pct"] = agreement.difference_pct(
            row["overshoot"], transistor["overshoot"])
        figures[f"whole_{label}_settling_diff_pct"] = agreement.difference_pct(
            row["settling"], transistor["settling"])
    return {**figures, **found}


# ---------------------------------------------------------------------------
# Figures again from a finished loop bench run
# ---------------------------------------------------------------------------
def rerun(corner, f_mid, kp, ki, run, charges=0, lag=None, band=None):
    """The loop bench's agreement figures from its run folder RUN:
    the settling record and the ten-cycle transistor run are read, and the
    model's side is run again here. The ring's LAG (s) is measured again at
    BAND when not given. With CHARGES, the first CHARGES cycles of both step
    runs are printed side by side."""
    from benches import loop
    run = Path(run)
    shutil.copy(run / "lock_transient.csv", corner.directory / "lock_transient.csv")
    recorded = replace(corner, directory=run)
    time, waves = loop.read_loop(recorded, "transistor")
    _, fb_edges, edges, errors = loop.errors_of(recorded, time, waves)
    edges, errors, fb_edges = loop.judged_cycles(edges, errors, fb_edges)
    if lag is None:
        if band is None:
            raise spice.SpiceError("the ring's lag needs its band, or the lag itself")
        vint = 0.5 * corner.vdd + (loop.TARGET_GHZ * 1e9 - f_mid) / ki
        lag = loop.ring_lag(corner, band, vint)[0]["tau"]
    model = agreement.point_model(corner, f_mid, kp, ki)
    found = figures(corner, f_mid, kp, ki, edges, errors, model, lag, (time, waves, fb_edges))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if charges:
        settling = loop.read_loop(recorded, "settle")
        print_charges(corner, model, settling, charges)


def print_charges(corner, model, settling, count):
    """Per cycle, in both step runs: the error, and vint - vmid and each
    pump's charge from half a period after one reference edge to half a
    period after the next. A charge is given over the next pulse's width
    times the current of the pulse's sign at code 7."""
    from benches import loop
    pumps = model.pumps
    time, waves = settling
    _, _, cycles, errors = loop.errors_of(corner, time, waves)
    model_time, (divphase, model_vint, model_vprop, _) = spice.read_wrdata(
        corner.directory / "model_step" / "model_step.dat")
    model_refs = deck.reference_edges(
        deck.Scenario(name="model_step", length=model_time[-1], step=STEP_FRACTION),
        model_time[-1])
    model_cycles, model_errors = measure.phase_error(model_refs,
                                                     deck.fb_edges(model_time, divphase))
    vmid = np.full_like(model_time, agreement.vmid_of(model))
    count = min(count, errors.size - 1, model_errors.size - 1)
    rows = []
    for t, vint, vprop, mid, edges, width in (
            (time, waves["vint"], waves["vprop"], waves["vmid"], cycles, errors),
            (model_time, model_vint, model_vprop, vmid, model_cycles, model_errors)):
        samples = edges[:count + 1] + 0.5 * TREF
        integral, proportional = agreement.cycle_charges(t, vint, vprop, mid, samples,
                                                         pumps.r, pumps.cp, pumps.cint)
        pulse = width[1:count + 1]
        up = pulse > 0
        with np.errstate(divide="ignore", invalid="ignore"):
            rows.append((width[:count],
                         integral / (pulse * np.where(up, pumps.int_up[7], pumps.int_down[7])),
                         proportional / (pulse * np.where(up, pumps.prop_up[7],
                                                          pumps.prop_down[7])),
                         np.interp(samples[:-1], t, vint - mid)))
    print("cycle  error (ps)       int charge       prop charge      vint - vmid (mV)")
    print("       trans   model    trans  model     trans  model     trans   model")
    for k in range(count):
        (e_t, i_t, p_t, x_t), (e_m, i_m, p_m, x_m) = ((row[0][k], row[1][k], row[2][k],
                                                       row[3][k]) for row in rows)
        print(f"{k:5d}  {e_t * 1e12:7.2f} {e_m * 1e12:7.2f}  {i_t:6.3f} {i_m:6.3f}    "
              f"{p_t:6.3f} {p_m:6.3f}    {x_t * 1e3:7.3f} {x_m * 1e3:7.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop-run", metavar="DIR", required=True,
                        help="loop bench run folder whose agreement figures are made again")
    parser.add_argument("--charges", type=int, default=0, metavar="CYCLES",
                        help="print each pump's charge of the first CYCLES")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--f-mid", type=float, required=True, help="GHz at vmid")
    parser.add_argument("--kp", type=float, required=True, help="GHz/V")
    parser.add_argument("--ki", type=float, required=True, help="GHz/V")
    parser.add_argument("--lag", type=float, metavar="PS",
                        help="the ring's lag on vprop, measured again when not given")
    parser.add_argument("--band", type=int, help="the run's band, for the lag run")
    arguments = parser.parse_args()
    if arguments.lag is None and arguments.band is None:
        parser.error("give --band for the lag run, or --lag")
    corner = spice.standalone_corner(arguments.corner, "build/loop_agreement")
    gains = (arguments.f_mid * 1e9, arguments.kp * 1e9, arguments.ki * 1e9)
    lag = None if arguments.lag is None else arguments.lag * 1e-12
    rerun(corner, *gains, arguments.loop_run, arguments.charges, lag, arguments.band)


if __name__ == "__main__":
    main()
