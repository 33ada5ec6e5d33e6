# ---------------------------------------------------------------------------
# run_loop.py  Behavioural loop after a reference phase step
# ---------------------------------------------------------------------------

import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import deck, loop
from tarvik.spice import SpiceError, emit, read_wrdata, run

ROOT = Path(__file__).resolve().parents[1]
RUN_DIRECTORY = ROOT / "build" / "model" / "loop_tt"
TRACE = ROOT / "build" / "model" / "lock_tt.csv"

BAND = 9
TARGET = 5.0e9
STEP = 0.1                 # reference lead in reference periods
LENGTH = 800e-9
TOLERANCE_PS = 2.0
HOLD_CYCLES = 20
SAMPLE = 0.1e-9
MAXSTEP = 100e-12
TRACE_DECIMATION = 5


def phase_step_model():
    """The plan's loop at tt, N = 16, with band 9 on 5.0 GHz at vmid."""
    model = deck.nominal()
    curves = list(model.ring.curves)
    curves[BAND] = (TARGET, 7.0e9, 0.0, 0.0)
    return replace(model, ring=replace(model.ring, curves=curves))


def loop_parameters(model):
    return loop.LoopParameters(ip=model.pumps.prop(7), ii=model.pumps.integral(7),
                               r=model.pumps.r, cp=model.pumps.cp, cint=model.pumps.cint,
                               kp=model.ring.kp[16], ki=model.ring.ki(BAND, 0.0), n=16,
                               fref=deck.FREF)


def simulate(model):
    """Phase error in ps against time, read from the divided-phase state."""
    if not deck.OSDI.exists() or deck.OSDI.stat().st_mtime < deck.SOURCE.stat().st_mtime:
        raise SpiceError(f"{deck.OSDI} is missing or older than its source; run make build")
    scenario = deck.Scenario(name="loop_tt", length=LENGTH, ratio=16, band=BAND, step=STEP,
                             maxstep=MAXSTEP, sample=SAMPLE)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run(deck.deck(model, scenario), "loop_tt", RUN_DIRECTORY, extra_osdi=[deck.OSDI])
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"ngspice CPU time at tt: {seconds:.1f} s", file=sys.stderr)

    # the state is resampled on an even grid for the closed-form comparison
    points, (divphase, _, _, _) = read_wrdata(RUN_DIRECTORY / "loop_tt.dat")
    time = np.arange(0.0, points[-1], SAMPLE)
    error = np.interp(time, points, deck.phase_error(divphase, STEP)) * deck.TREF * 1e12
    expected = STEP * deck.TREF * 1e12
    if abs(error[0] - expected) > 0.5:
        raise SpiceError(f"phase error starts at {error[0]:.2f} ps, not {expected:.2f} ps")
    return time, error


def measure(time, error):
    """Final error, settling to the tolerance band, overshoot and the lock verdict."""
    hold = HOLD_CYCLES * deck.TREF
    final = loop.final_error(time, error, hold)
    try:
        settling = loop.settling_time(time, error, TOLERANCE_PS, final)
    except ValueError:
        settling = None
    locked = settling is not None and time[-1] - settling >= hold
    return {
        "locked": float(locked),
        "phase_error_ps": final,
        "settling_ns": settling * 1e9 if settling is not None else None,
        "peak_error_ps": loop.overshoot(time, error, final),
    }


def write_trace(time, error, closed):
    TRACE.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([time * 1e9, error, closed])[::TRACE_DECIMATION]
    np.savetxt(TRACE, rows, delimiter=",", fmt="%.4f",
               header="time_ns,model_ps,closed_form_ps", comments="")


def percent(value, reference):
    return 100 * (value - reference) / reference


def main():
    model = phase_step_model()
    p = loop_parameters(model)

    time, error = simulate(model)
    simulated = measure(time, error)

    step_ps = STEP * deck.TREF * 1e12
    closed = loop.step_figures(p, step_ps, TOLERANCE_PS, LENGTH)
    write_trace(time, error, loop.step_error(p, time, step_ps))

    for name, value in loop.figures(p).items():
        emit(name, value)
    emit("locked", simulated["locked"])
    if not simulated["locked"]:
        raise SpiceError(f"phase error did not hold within {TOLERANCE_PS} ps for "
                         f"{HOLD_CYCLES} reference cycles")
    emit("phase_error_ps", simulated["phase_error_ps"])
    emit("settling_ns", simulated["settling_ns"])
    emit("peak_error_ps", simulated["peak_error_ps"])
    for name in ("settling_ns", "peak_error_ps"):
        emit(f"closed_{name}", closed[name])
    emit("settling_vs_closed_pct", percent(simulated["settling_ns"], closed["settling_ns"]))
    emit("peak_vs_closed_pct", percent(simulated["peak_error_ps"], closed["peak_error_ps"]))


if __name__ == "__main__":
    main()
