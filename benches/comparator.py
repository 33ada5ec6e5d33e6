# ---------------------------------------------------------------------------
# comparator.py  Window comparator trip points against the ladder taps
# ---------------------------------------------------------------------------

import resource
import sys

import numpy as np

from tarvik import spice, start

PERIOD_NS = 3.2
EDGE_PS = 20
SETTLE_NS = 5.0
SPAN_MV = 12.0
STEP_MV = 1.5

# The default charge tolerance hides the latch's femtofarad nodes from the
# truncation error, and a maximum step of 4 ps or more then aborts at the
# evaluation edge. At 1e-18 C the error control follows the edge, and a 20 ps
# maximum step gives the same trip points and delays as the old 2 ps step.
MAX_STEP_PS = 20
CHARGE_TOLERANCE = 1e-18
SAMPLE_AFTER_NS = 1.6

# search window taps (wide low) and lock window taps (wide high) as vdd fractions
WINDOWS = {"search": (0.42, 0.58, 0), "wide": (0.30, 0.70, 1)}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def ramp_points(tap):
    """PWL corners of one vint stand-in, held below TAP and then ramped across it."""
    cycles = 2.0 * SPAN_MV / STEP_MV
    ramp_ns = cycles * PERIOD_NS
    span = SPAN_MV * 1e-3
    points = [(0.0, tap - span), (SETTLE_NS, tap - span), (SETTLE_NS + ramp_ns, tap + span)]
    return points, SETTLE_NS + ramp_ns + 2 * PERIOD_NS


def deck(corner, wide):
    low_fraction, high_fraction, wide_level = WINDOWS[wide]
    high_points, stop_ns = ramp_points(high_fraction * corner.vdd)
    low_points, _ = ramp_points(low_fraction * corner.vdd)
    high_pwl = " ".join(f"{t:.4f}n {v:.6f}" for t, v in high_points)
    low_pwl = " ".join(f"{t:.4f}n {v:.6f}" for t, v in low_points)
    half = PERIOD_NS / 2 - EDGE_PS * 1e-3
    return f"""comparator bench, {wide} window
{spice.preamble(corner)}
Vsup vdd 0 {{vdd}}
Vwide wide 0 {{{wide_level}*vdd}}

Xbias vdd 0 wide nbias pbias nref vmid vth_high vth_low bias

* reference clock through a 200 ohm driver
Vref clkin 0 pulse(0 {{vdd}} 1.6n {EDGE_PS}p {EDGE_PS}p {half:.4f}n {PERIOD_NS}n)
Rref clkin clk 200

Xhigh vdd 0 clk vinth vth_high above comp_high
Xlow  vdd 0 clk vth_low vintl below comp_low

* vint stand-ins, one per comparator, each ramped through the integral node's impedance
Vramph ramph 0 pwl({high_pwl})
Rramph ramph vinth 200
Cinth  vinth vmid 7.5p
Vrampl rampl 0 pwl({low_pwl})
Rrampl rampl vintl 200
Cintl  vintl vmid 7.5p

* logic inputs as loads
Nahp aload above vdd vdd pmos_lvt l=20n nfin=2
Nahn aload above 0   0   nmos_lvt l=20n nfin=2
Nblp bload below vdd vdd pmos_lvt l=20n nfin=2
Nbln bload below 0   0   nmos_lvt l=20n nfin=2

* top-level wire loads
Cw1 clk      0 {{1f*wire_scale}}
Cw2 vinth    0 {{1f*wire_scale}}
Cw11 vintl   0 {{1f*wire_scale}}
Cw3 vth_high 0 {{2f*wire_scale}}
Cw4 vth_low  0 {{2f*wire_scale}}
Cw5 above    0 {{1f*wire_scale}}
Cw6 below    0 {{1f*wire_scale}}
Cw7 vmid     0 {{2f*wire_scale}}
Cw8 nref     0 {{2f*wire_scale}}
Cw9 nbias    0 {{2f*wire_scale}}
Cw10 pbias   0 {{2f*wire_scale}}

.options chgtol={CHARGE_TOLERANCE:g}
.control
tran 1p {stop_ns:.3f}n 0 {MAX_STEP_PS}p
wrdata {wide}.dat v(clk) v(vinth) v(vintl) v(vth_high) v(vth_low) v(above) v(below)
echo tarvik_run_complete
.endc
.end
"""

# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------


def check_record(time, *signals):
    for signal in signals:
        if len(signal) != len(time):
            raise spice.SpiceError(f"{len(time)} times but {len(signal)} samples")
    if not all(np.all(np.isfinite(array)) for array in (time, *signals)):
        raise spice.SpiceError("record holds a sample that is not finite")


def rising_edges(time, signal, level):
    """Times at which SIGNAL rises through LEVEL, interpolated."""
    check_record(time, signal)
    below = signal < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing_after(time, signal, level, start):
    """First time after START at which SIGNAL crosses LEVEL either way."""
    check_record(time, signal)
    above = signal > level
    index = np.flatnonzero((above[:-1] != above[1:]) & (time[1:] > start))
    if len(index) == 0:
        raise spice.SpiceError(f"no crossing of {level:.3f} V after {start * 1e9:.2f} ns")
    k = index[0]
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def trip(time, clock, vint, tap, out, vdd, rising, max_step):
    """Trip point (vint minus tap, V) and clk-to-out delay (s) of one comparator.

    RISING says whether out must go from low to high as vint rises. The
    comparator must change state exactly once, between two clock edges at
    which vint moved by less than MAX_STEP."""
    check_record(time, clock, vint, tap, out)
    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[edges + SAMPLE_AFTER_NS * 1e-9 < time[-1]]
    if len(edges) < 3:
        raise spice.SpiceError("fewer than three clock edges")
    state = np.interp(edges + SAMPLE_AFTER_NS * 1e-9, time, out) > vdd / 2
    changes = np.flatnonzero(state[1:] != state[:-1]) + 1
    if len(changes) != 1:
        raise spice.SpiceError(f"output changed {len(changes)} times, expected once")
    k = changes[0]
    if state[k] != rising:
        raise spice.SpiceError("output changed the wrong way")
    difference = np.interp(edges, time, vint) - np.interp(edges, time, tap)
    if abs(difference[k] - difference[k - 1]) > max_step:
        raise spice.SpiceError("trip fell outside the slow part of the ramp")
    point = 0.5 * (difference[k] + difference[k - 1])
    delay = crossing_after(time, out, vdd / 2, edges[k]) - edges[k]
    if delay > PERIOD_NS * 1e-9:
        raise spice.SpiceError("output changed more than a period after its edge")
    return point, delay


def measure(path, vdd):
    time, (clock, vint_high, vint_low, vth_high, vth_low, above, below) = spice.read_wrdata(path)
    max_step = 2 * STEP_MV * 1e-3
    high, high_delay = trip(time, clock, vint_high, vth_high, above, vdd, True, max_step)
    low, low_delay = trip(time, clock, vint_low, vth_low, below, vdd, False, max_step)
    return high, low, max(high_delay, low_delay)


def main():
    corner = spice.corner_from_env()
    jobs = [(deck(corner, wide), wide, corner.directory / wide) for wide in WINDOWS]
    start.run_many(jobs, 2, log=sys.stderr)
    search_high, search_low, search_delay = measure(
        corner.directory / "search" / "search.dat", corner.vdd)
    wide_high, wide_low, wide_delay = measure(
        corner.directory / "wide" / "wide.dat", corner.vdd)
    print(f"comparator bench at {corner.name}, {corner.temp} C", file=sys.stderr)

    trips = [search_high, search_low, wide_high, wide_low]
    spice.emit("trip_high_mv", search_high * 1e3)
    spice.emit("trip_low_mv", search_low * 1e3)
    spice.emit("trip_high_wide_mv", wide_high * 1e3)
    spice.emit("trip_low_wide_mv", wide_low * 1e3)
    spice.emit("trip_error_mv", max(abs(value) for value in trips) * 1e3)
    spice.emit("decision_ns", max(search_delay, wide_delay) * 1e9)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
