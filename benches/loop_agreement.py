# ---------------------------------------------------------------------------
# loop_agreement.py  Model against the loop bench's transistor runs
# ---------------------------------------------------------------------------

import argparse
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import agreement, deck
from tarvik import measure, spice

TREF            = 1.0 / deck.FREF
STEP_FRACTION   = 0.1           # the settling run's reference lead
KICK_CYCLE      = 5             # advanced edge of the ten-cycle run
KICK_FRACTION   = 0.01          # its advance, share of Tref
TREND_START     = 1             # first cycle of the pre-advance trend
SETTLED_CYCLES  = 20
TOLERANCE       = 2e-12
STEP_LENGTH     = 560e-9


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
    first = (deck.FIRST_EDGE - step) * TREF
    ref_edges = first + TREF * np.arange(int((time[-1] - first) / TREF) + 1)
    return measure.phase_error(ref_edges, deck.fb_edges(time, divphase))


def model_advance(model, ref_edges, directory):
    """Per-cycle errors of the model driven by REF_EDGES, moved so that the
    first one meets the model's first divided edge, from its locked state."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    edges = ref_edges - ref_edges[0] + deck.FIRST_EDGE * TREF
    vint = agreement.vint_for(model, agreement.RATIO * deck.FREF)
    _, errors = agreement.edge_run(model, edges, vint, agreement.vmid_of(model), directory)
    return errors


# ---------------------------------------------------------------------------
# Figures of the loop bench
# ---------------------------------------------------------------------------
def figures(corner, f_mid, kp, ki, transistor_ref_edges, transistor_errors, model=None):
    """The three agreement figures at CORNER: the model at the loop's own
    operating point (F_MID in Hz, KP and KI in Hz/V, measured in this run)
    with pumps, filters and taps measured now unless MODEL is given, against
    the settling run's record and the ten-cycle run's edges and errors."""
    if model is None:
        model = agreement.point_model(corner, f_mid, kp, ki)
    pumps = model.pumps
    log(f"agreement: model at {f_mid * 1e-9:.4f} GHz, Kp {kp * 1e-9:.3f} GHz/V, Ki "
        f"{ki * 1e-9:.3f} GHz/V, vmid {agreement.vmid_of(model):.6f} V; pumps at code 7 "
        f"up/down prop "
        f"{pumps.prop_up[7] * 1e6:.2f}/{pumps.prop_down[7] * 1e6:.2f} uA, int "
        f"{pumps.int_up[7] * 1e6:.2f}/{pumps.int_down[7] * 1e6:.2f} uA, R {pumps.r:.0f} ohm, "
        f"Cp {pumps.cp * 1e15:.1f} fF, Cint {pumps.cint * 1e12:.3f} pF")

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
    return {"peak_error_diff_pct": peak, "settling_diff_pct": settling,
            "cycle_diff_pct": cycles_pct}


# ---------------------------------------------------------------------------
# Whole transistor run, recorded outside CI
# ---------------------------------------------------------------------------
def whole(corner, f_mid, kp, ki, record, step, length):
    """The model at a given operating point against a whole-run record,
    times counted from each run's first reference edge."""
    model = agreement.point_model(corner, f_mid, kp, ki)
    cycles, errors = read_settling(record)
    model_cycles, model_errors = model_step(model, step, length, corner.directory / "whole")
    found = {}
    for label, times, values in (("transistor", cycles, errors),
                                 ("model", model_cycles, model_errors)):
        times = times - times[0]
        crossed = np.flatnonzero(np.sign(values) != np.sign(values[0]))[0]
        outside = np.flatnonzero(np.abs(values) > TOLERANCE)
        peak = crossed + int(np.argmax(-np.sign(values[0]) * values[crossed:]))
        found[label] = (abs(values[peak]), times[outside[-1]])
        print(f"{label}: start {values[0] * 1e12:.1f} ps, crossing {times[crossed] * 1e9:.1f} ns, "
              f"overshoot {values[peak] * 1e12:+.2f} ps at {times[peak] * 1e9:.1f} ns, last "
              f"outside 2 ps at {times[outside[-1]] * 1e9:.1f} ns, end "
              f"{values[-1] * 1e12:+.2f} ps at {times[-1] * 1e9:.1f} ns")
    print(f"overshoot differs by "
          f"{agreement.difference_pct(found['model'][0], found['transistor'][0]):.1f} %, "
          f"last time outside 2 ps by "
          f"{agreement.difference_pct(found['model'][1], found['transistor'][1]):.1f} %")


# ---------------------------------------------------------------------------
# Figures again from a finished loop bench run
# ---------------------------------------------------------------------------
def rerun(corner, f_mid, kp, ki, run, charges=0):
    """The loop bench's three agreement figures from its run folder RUN:
    the settling record and the ten-cycle transistor run are read, and the
    model's side is run again here. With CHARGES, the first CHARGES cycles
    of both step runs are printed side by side."""
    from benches import loop
    run = Path(run)
    shutil.copy(run / "lock_transient.csv", corner.directory / "lock_transient.csv")
    recorded = replace(corner, directory=run)
    time, waves = loop.read_loop(recorded, "transistor")
    _, _, edges, errors = loop.errors_of(recorded, time, waves)
    model = agreement.point_model(corner, f_mid, kp, ki)
    for name, value in figures(corner, f_mid, kp, ki, edges, errors, model).items():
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
    first = (deck.FIRST_EDGE - STEP_FRACTION) * TREF
    model_refs = first + TREF * np.arange(int((model_time[-1] - first) / TREF) + 1)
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
    parser.add_argument("record", nargs="?", help="whole-run record: time_ns phase_error_ps")
    parser.add_argument("--loop-run", metavar="DIR",
                        help="loop bench run folder whose agreement figures are made again")
    parser.add_argument("--charges", type=int, default=0, metavar="CYCLES",
                        help="with --loop-run, print each pump's charge of the first CYCLES")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--f-mid", type=float, required=True, help="GHz at vmid")
    parser.add_argument("--kp", type=float, required=True, help="GHz/V")
    parser.add_argument("--ki", type=float, required=True, help="GHz/V")
    parser.add_argument("--step", type=float, default=-STEP_FRACTION)
    parser.add_argument("--length", type=float, default=300e-9)
    arguments = parser.parse_args()
    if (arguments.record is None) == (arguments.loop_run is None):
        parser.error("give either a whole-run record or --loop-run")
    corner = spice.standalone_corner(arguments.corner, "build/loop_agreement")
    gains = (arguments.f_mid * 1e9, arguments.kp * 1e9, arguments.ki * 1e9)
    if arguments.loop_run:
        rerun(corner, *gains, arguments.loop_run, arguments.charges)
    else:
        whole(corner, *gains, arguments.record, arguments.step, arguments.length)


if __name__ == "__main__":
    main()
