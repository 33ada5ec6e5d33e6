# ---------------------------------------------------------------------------
# pulse_charge.py  Pump charge per pulse against pulse width
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from benches import pump
from model import fit
from tarvik import spice

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
DELAYS_PS  = (320, 160, 80, 40, 20, 10, 5, 0, -5, -10, -20, -30, -40, -80)  # fb after ref
CODE       = 7
SOURCE_OHM = 200            # reference and fb drivers, as in the loop bench


def log(text):
    print(text, file=sys.stderr)


def schedule(delays):
    """fb delay of every cycle, each measured delay after one cycle at the
    same delay, and the index of each measured cycle."""
    offsets, measured = [], []
    for delay in delays:
        offsets += [delay, delay]
        measured.append(len(offsets) - 1)
    offsets.append(offsets[-1])
    return offsets, measured


def pulse_deck(corner, vint, delays):
    """Detector and both pumps on the bias block, vint held at VINT and vprop
    held on vmid, the fb edges delayed by DELAYS (ps) against the reference."""
    vdd = corner.vdd
    offsets, measured = schedule(delays)
    count = len(offsets)
    stop = pump.window(measured[-1])[1] * 1e9 + 0.1
    return f"""{pump.common(corner, f"charge per pulse, code {CODE}, vint {vint:.4f} V")}
Vref   refsrc 0  {pump.clock_pwl(vdd, [0.0] * count, count)}
Vfb    fbsrc  0  {pump.clock_pwl(vdd, offsets, count)}
Rref   refsrc ref {SOURCE_OHM}
Rfb    fbsrc  fb  {SOURCE_OHM}
Cwref  ref    0 {{1f*wire_scale}}
Cwfb   fb     0 {{1f*wire_scale}}
Xpfd   vdd 0 ref fb up upb dn dnb pfd
Vpre   preset 0  0
Vhold  vint   0  {vint:.6f}
Vholdp vprop  vmid 0
{pump.pumps(vdd, CODE, CODE)}
.control
tran {pump.STEP_PS}p {stop:.4f}n 0 {pump.MAX_STEP_PS}p
wrdata pulses.dat i(Vhold) i(Vholdp) v(vmid)
echo tarvik_run_complete
.endc
.end
"""


def excess(delays, charges, up, down):
    """Charge of each cycle (C) less the pump current of the pulse's sign
    times the fb delay: what a pump of ideal switches would not deliver.
    A later fb edge makes an up pulse, so a positive delay takes UP."""
    delays = np.asarray(delays, dtype=float) * 1e-12
    charges = np.asarray(charges, dtype=float)
    if delays.shape != charges.shape or delays.size == 0:
        raise spice.SpiceError(f"{delays.size} delays but {charges.size} charges")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(charges))):
        raise spice.SpiceError("a delay or a charge is not finite")
    if not (np.isfinite(up) and np.isfinite(down) and up > 0 and down > 0):
        raise spice.SpiceError(f"pump currents {up} and {down} must be positive")
    return charges - np.where(delays > 0, up, down) * delays


def measure_pulses(corner, vint, delays=DELAYS_PS):
    """Charge of each pump per cycle at each fb delay, and its excess over
    the currents that the model takes from the pumps at vdd/2."""
    directory = corner.directory / "pulses"
    spice.run(pulse_deck(corner, vint, delays), "pulses", directory)
    time, (hold, hold_prop, vmid) = spice.read_wrdata(directory / "pulses.dat")
    blocks = fit.measure_blocks(corner, codes=(0, CODE))
    _, measured = schedule(delays)
    capacitance = pump.CINT * corner.cap_scale
    integral, proportional = [], []
    for cycle in measured:
        start, stop = pump.window(cycle)
        integral.append(pump.cycle_charge(time, hold, vmid, start, stop, capacitance))
        span = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
        proportional.append(float(np.trapezoid(np.interp(span, time, hold_prop), span)))
    return {
        "integral": np.array(integral),
        "proportional": np.array(proportional),
        "integral_excess": excess(delays, integral, blocks.int_up[CODE],
                                  blocks.int_down[CODE]),
        "proportional_excess": excess(delays, proportional, blocks.prop_up[CODE],
                                      blocks.prop_down[CODE]),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--vint", type=float, required=True, help="held vint, V")
    arguments = parser.parse_args()
    corner = spice.standalone_corner(arguments.corner, "build/pulse_charge")
    found = measure_pulses(corner, arguments.vint)
    print("fb delay (ps)   integral (aC)   excess (aC)   proportional (aC)   excess (aC)")
    for k, delay in enumerate(DELAYS_PS):
        print(f"{delay:13d}   {found['integral'][k] * 1e18:13.1f}   "
              f"{found['integral_excess'][k] * 1e18:11.1f}   "
              f"{found['proportional'][k] * 1e18:17.1f}   "
              f"{found['proportional_excess'][k] * 1e18:11.1f}")


if __name__ == "__main__":
    main()
