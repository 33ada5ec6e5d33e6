# ---------------------------------------------------------------------------
# run_loop.py  Behavioural loop after a reference phase step
# ---------------------------------------------------------------------------

import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import loop
from tarvik.spice import SpiceError, emit, read_wrdata, run

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "vco.va"
OSDI = ROOT / "build" / "model" / "vco.osdi"
RUN_DIRECTORY = ROOT / "build" / "model" / "loop_tt"
TRACE = ROOT / "build" / "model" / "lock_tt.csv"

F_ZERO = 2.09e9
F_STEP = 0.35e9
TOLERANCE_PS = 2.0
HOLD_CYCLES = 20
SAMPLE = 0.1e-9
MAX_STEP = 1e-12
TRACE_DECIMATION = 5


@dataclass(frozen=True)
class ModelCorner:
    name: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    wire_scale: float


TT = ModelCorner("tt", vdd=0.7, temp=25.0, res_scale=1.0, cap_scale=1.0, wire_scale=1.0)


@dataclass(frozen=True)
class Start:
    band: int = 9
    target: float = 5.0e9
    step: float = 0.1            # reference phase step in reference periods
    length: float = 800e-9


def preset_vint(corner, p, start):
    """vint that puts the start band exactly on the target frequency."""
    return 0.5 * corner.vdd + (start.target - F_ZERO - F_STEP * start.band) / p.ki


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

DECK = """\
Tarvik behavioural loop, {name}, N = {n:g}, phase step {step:g} Tref
* ---------------------------------------------------------------------------
* loop_{name}.sp  Behavioural loop after a reference phase step
* ---------------------------------------------------------------------------

.param vdd={vdd} res_scale={res_scale} cap_scale={cap_scale} wire_scale={wire_scale}
.temp {temp:g}

* ---------------------------------------------------------------------------
* Supplies and settings
* ---------------------------------------------------------------------------

Vdd     vdd     0  {{vdd}}
Vmid    vmid    0  {{0.5*vdd}}
Vband   band    0  {band}
Vratio  ratio   0  {n:g}
Vunity  unity   0  1
Vtemp   temp    0  {temp:g}

* ---------------------------------------------------------------------------
* Oscillator, dividers and reference
* ---------------------------------------------------------------------------

.model ring  tarvik_vco (f0={f_zero} fstep={f_step} kp0={kp} ki0={ki} fnom={fnom}
+                       fdnom={fref} gain=10)
.model clock tarvik_vco (f0={fref} fstep=0 kp0=0 ki0=0 fnom={fref} fdnom={fref} gain=10)

Nvco    vco_out fb  phase    divphase    vprop vint vmid band ratio temp vdd 0  ring
Nref    refraw  ref refphase refdivphase vmid  vmid vmid 0    unity temp vdd 0  clock

Cvco    vco_out 0   {{2f*wire_scale}}     $ vco_out wire
Cfb     fb      0   {{1f*wire_scale}}     $ between blocks
Cref    ref     0   {{1f*wire_scale}}     $ between blocks

* ---------------------------------------------------------------------------
* Phase-frequency detector
* ---------------------------------------------------------------------------

Aclocks [ref fb] [ref_d fb_d] clockin
Ahigh   high_d  tiehigh
Alow    low_d   tielow
Aup     high_d ref_d low_d reset up upb flop
Adn     high_d fb_d  low_d reset dn dnb flop
Areset  [up dn] reset resetgate
Apumps  [up dn] [up_a dn_a] pumpdrive

.model clockin   adc_bridge (in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1p fall_delay=1p)
.model tiehigh   d_pullup
.model tielow    d_pulldown
.model flop      d_dff (clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p
+                       fall_delay=1p ic=0)
.model resetgate d_and (rise_delay=40p fall_delay=40p)
.model pumpdrive dac_bridge (out_low=0 out_high=1 t_rise=5p t_fall=5p)

* ---------------------------------------------------------------------------
* Proportional pump and filter
* ---------------------------------------------------------------------------

Gprop_up  0     vprop up_a 0  {ip}
Gprop_dn  vprop 0     dn_a 0  {ip}
Rprop     vprop vmid  {{{r}*res_scale}}      $ crossover {crossover:.1f} MHz
Cprop     vprop vmid  {{{cp}*cap_scale}}    $ ripple pole {pole:.0f} MHz

* ---------------------------------------------------------------------------
* Integral pump and capacitor
* ---------------------------------------------------------------------------

Gint_up   0     vint  up_a 0  {ii}
Gint_dn   vint  0     dn_a 0  {ii}
Cint      vint  vmid  {{{cint}*cap_scale}}     $ zero {zero:.2f} MHz

* ---------------------------------------------------------------------------
* Start and run
* ---------------------------------------------------------------------------

* vmid is given too, because uic takes a capacitor's initial voltage from
* the node values and would otherwise count vmid as 0 V.
.ic v(vmid)={vmid:.6g} v(vint)={vint:.6g} v(vprop)={vmid:.6g}
+   v(phase)=0 v(divphase)=-0.5 v(refphase)=0 v(refdivphase)={ref_start:g}

.tran {sample} {length} 0 {max_step} uic

.control
save v(divphase) v(refdivphase) v(vint) v(vprop)
run
linearize v(divphase) v(refdivphase) v(vint) v(vprop)
wrdata loop_{name}.dat v(divphase) v(refdivphase) v(vint) v(vprop)
echo tarvik_run_complete
.endc

.end
"""


def deck(corner, p, start):
    vmid = 0.5 * corner.vdd
    gain = loop.open_loop(p)
    return DECK.format(
        name=corner.name, vdd=corner.vdd, temp=corner.temp, res_scale=corner.res_scale,
        cap_scale=corner.cap_scale, wire_scale=corner.wire_scale, band=start.band,
        n=p.n, step=start.step, f_zero=si(F_ZERO), f_step=si(F_STEP), kp=si(p.kp),
        ki=si(p.ki), fnom=si(p.n * p.fref), fref=si(p.fref), ip=si(p.ip), ii=si(p.ii),
        r=si(p.r / corner.res_scale), cp=si(p.cp / corner.cap_scale),
        cint=si(p.cint / corner.cap_scale), crossover=loop.crossover(gain) / 1e6,
        pole=loop.ripple_pole(p) / 1e6, zero=loop.zero_frequency(p) / 1e6, vmid=vmid,
        vint=preset_vint(corner, p, start), ref_start=-0.5 + start.step,
        sample=si(SAMPLE), length=si(start.length), max_step=si(MAX_STEP))


def si(value):
    """A number with its SPICE scale suffix, 12e3 as 12k."""
    if value == 0:
        return "0"
    for scale, suffix in ((1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"),
                          (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale * (1 - 1e-9):
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


# ---------------------------------------------------------------------------
# Run and measures
# ---------------------------------------------------------------------------

def check_build():
    if not OSDI.exists() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise SpiceError(f"{OSDI} is missing or older than its source; build it with "
                         "`openvaf model/vco.va -o build/model/vco.osdi`")


def simulate(corner, p, start):
    """Phase error in ps against time, read from the two divided-phase states."""
    check_build()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run(deck(corner, p, start), f"loop_{corner.name}", RUN_DIRECTORY, extra_osdi=[OSDI])
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"ngspice CPU time at {corner.name}: {seconds:.1f} s", file=sys.stderr)

    time, (divphase, refdivphase, _, _) = read_wrdata(RUN_DIRECTORY / f"loop_{corner.name}.dat")
    error = (refdivphase - divphase) * p.tref * 1e12
    expected = start.step * p.tref * 1e12
    if abs(error[0] - expected) > 0.5:
        raise SpiceError(f"phase error starts at {error[0]:.2f} ps, not {expected:.2f} ps")
    return time, error


def measure(time, error, p):
    """Final error, settling to the tolerance band, overshoot and the lock verdict."""
    hold = HOLD_CYCLES * p.tref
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


def main():
    corner, start = TT, Start()
    p = loop.nominal(res_scale=corner.res_scale, cap_scale=corner.cap_scale)

    time, error = simulate(corner, p, start)
    simulated = measure(time, error, p)

    step_ps = start.step * p.tref * 1e12
    closed = loop.step_figures(p, step_ps, TOLERANCE_PS, start.length)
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


def percent(value, reference):
    return 100 * (value - reference) / reference


if __name__ == "__main__":
    main()
