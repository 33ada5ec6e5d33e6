# ---------------------------------------------------------------------------
# agreement.py  Model runs and measures for the model-against-transistor rows
# ---------------------------------------------------------------------------

from dataclasses import replace

import numpy as np

from model import deck, fit
from tarvik import measure, spice

RATIO = 16
CODE = 7
MAXSTEP = 20e-12
SAMPLE = 0.1e-9


# ---------------------------------------------------------------------------
# Model of one operating point
# ---------------------------------------------------------------------------
def point_model(corner, f_mid, kp, ki, blocks=None):
    """The model at one fitted operating point: band 0 is the ring at vint
    = vmid with the gains Kp and Ki (Hz, Hz/V), at N = 16, with the pumps,
    filters, taps and the bias block's vmid measured at CORNER unless BLOCKS
    is given."""
    if blocks is None:
        blocks = fit.measure_blocks(corner, codes=(0, CODE))
    model = deck.nominal(name=corner.name, vdd=corner.vdd, temp=corner.temp)
    curves = list(model.ring.curves)
    curves[0] = (f_mid, ki, 0.0, 0.0)
    ring = replace(model.ring, curves=curves, kp={ratio: kp for ratio in deck.RATIOS})
    pumps = deck.Pumps(prop_up=blocks.prop_up, prop_down=blocks.prop_down,
                       int_up=blocks.int_up, int_down=blocks.int_down, r=blocks.r,
                       cp=blocks.cp, cint=blocks.cint)
    return replace(model, ring=ring, pumps=pumps, vmid=blocks.vmid[CODE],
                   window=deck.Window(search=blocks.search, lock=blocks.lock))


def vmid_of(model):
    return 0.5 * model.vdd if model.vmid is None else model.vmid


def vint_for(model, target):
    """vint that puts band 0 on TARGET, against the model's vmid."""
    f_mid, ki = model.ring.curves[0][:2]
    return vmid_of(model) + (target - f_mid) / ki


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def step_run(model, step, length, directory, vint=None, vprop=None, name="model_step"):
    """Phase error (s) against time after a reference lead of STEP periods,
    read from the divided-phase state, N = 16, band 0, codes 7, started at
    VINT and VPROP (in lock when None)."""
    vint = vint_for(model, RATIO * deck.FREF) if vint is None else vint
    scenario = deck.Scenario(name=name, length=length, ratio=RATIO, band=0, prop_code=7,
                             int_code=7, vint=vint, vprop=vprop, step=step, maxstep=MAXSTEP,
                             sample=SAMPLE)
    spice.run(deck.deck(model, scenario), name, directory, extra_osdi=[deck.OSDI])
    time, (divphase, _, _, _) = spice.read_wrdata(f"{directory}/{name}.dat")
    return time, deck.phase_error(divphase, step) * deck.TREF


def edge_run(model, edges, vint, vprop, directory, name="model_edges"):
    """Per-cycle error (fb edge less reference edge, s) of the model driven
    by the reference EDGES, started at VINT and VPROP with the divided
    clock's first edge at 0.95 Tref."""
    length = edges[-1] + 0.5 * deck.TREF
    scenario = deck.Scenario(name=name, length=length, ratio=RATIO, band=0, prop_code=7,
                             int_code=7, vint=vint, vprop=vprop, maxstep=MAXSTEP,
                             sample=SAMPLE, ref_edges=tuple(edges))
    spice.run(deck.deck(model, scenario), name, directory, extra_osdi=[deck.OSDI])
    time, (divphase, _, _, _) = spice.read_wrdata(f"{directory}/{name}.dat")
    return measure.phase_error(np.asarray(edges), deck.fb_edges(time, divphase))


# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------
def overshoot(time, error):
    """Largest excursion past zero after the error first crosses zero, on
    the side opposite the step. The step itself is common to both runs, so
    only the loop's own overshoot is compared."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.shape != error.shape or time.size < 2 or not np.all(np.isfinite(error)):
        raise spice.SpiceError("overshoot needs matching finite time and error arrays")
    sign = np.sign(error[0])
    if sign == 0:
        raise spice.SpiceError("the error starts at zero")
    crossed = np.flatnonzero(sign * error < 0)
    if crossed.size == 0:
        raise spice.SpiceError("the error never crosses zero")
    return float(np.max(-sign * error[crossed[0]:]))


def settling(time, error, tolerance):
    """First time after which the error stays within TOLERANCE of zero."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.shape != error.shape or time.size < 2 or not np.all(np.isfinite(error)):
        raise spice.SpiceError("settling needs matching finite time and error arrays")
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if outside.size and outside[-1] == time.size - 1:
        raise spice.SpiceError("the error ends outside its settling band")
    return float(time[outside[-1] + 1]) if outside.size else float(time[0])


def difference_pct(model, reference):
    """Magnitude of the model's difference from REFERENCE, in per cent of it."""
    if not (np.isfinite(model) and np.isfinite(reference)) or reference == 0:
        raise spice.SpiceError(f"cannot compare {model} with {reference}")
    return float(100 * abs(model - reference) / abs(reference))


def cycle_difference_pct(model, reference, floor):
    """Worst cycle-by-cycle difference of two error records after an advance,
    each taken against its own value before the advance, in per cent of the
    reference's largest deviation. Deviations under FLOOR (s) in both are
    not judged."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.shape != reference.shape or model.size == 0:
        raise spice.SpiceError("the records differ in length or are empty")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise spice.SpiceError("a cycle error is not finite")
    scale = np.max(np.abs(reference))
    if scale <= floor:
        raise spice.SpiceError("the reference record does not move past its floor")
    return float(100 * np.max(np.abs(model - reference)) / scale)


def cycle_charges(time, vint, vprop, vmid, samples, r, cp, cint):
    """Charge (C) that each pump puts on its filter between consecutive
    SAMPLES: the integral pump's from the change of vint - vmid on CINT, the
    proportional pump's from the change of vprop - vmid on CP and the
    current through R over the same time."""
    arrays = [np.asarray(values, dtype=float) for values in (time, vint, vprop, vmid)]
    if any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays):
        raise spice.SpiceError("pump charges need matching waveforms")
    time, vint, vprop, vmid = arrays
    samples = np.asarray(samples, dtype=float)
    if not all(np.all(np.isfinite(array)) for array in arrays + [samples]):
        raise spice.SpiceError("a waveform or sample point of the pump charges is not finite")
    if time.size < 2 or np.any(np.diff(time) <= 0) or np.any(np.diff(samples) <= 0):
        raise spice.SpiceError("pump charges need rising time and sample points")
    if samples.size < 2 or samples[0] < time[0] or samples[-1] > time[-1]:
        raise spice.SpiceError("pump charges need two or more samples inside the waveform")
    integral, proportional = vint - vmid, vprop - vmid
    if not all(np.isfinite(value) and value > 0 for value in (r, cp, cint)):
        raise spice.SpiceError(f"filter parts R {r}, Cp {cp}, Cint {cint} must be positive")
    area = np.concatenate([[0.0], np.cumsum(0.5 * np.diff(time)
                                            * (proportional[1:] + proportional[:-1]))])
    leak = np.diff(np.interp(samples, time, area)) / r
    return (cint * np.diff(np.interp(samples, time, integral)),
            cp * np.diff(np.interp(samples, time, proportional)) + leak)
