# ---------------------------------------------------------------------------
# comparator.py  Window comparator trip points against the ladder taps
# ---------------------------------------------------------------------------

import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from tarvik import spice, start

PERIOD_NS = 3.2
EDGE_PS = 20
FIRST_EDGE_NS = 1.6

# vint ramps by STEP_MV a reference cycle, and a trip between two samples
# more than RESOLUTION_MV apart is refused. A few cycles into the ramp the
# vint network (200 ohm into 7.5 pF on vmid) moves vint up to 6 % further
# than its source each cycle, so the source's step is kept under the
# resolution.
STEP_MV = 1.35
RESOLUTION_MV = 1.5

# Each ramp starts 0.2 ns after the first clock edge and runs from BELOW
# steps under the ladder's own tap to ABOVE steps over it. Every trip at the
# corners and crossings has lain within 2.3 mV of its tap.
RAMP_DELAY_NS = 0.2
BELOW = 4
ABOVE = 4

# The default charge tolerance hides the latch's femtofarad nodes from the
# truncation error, and a maximum step of 4 ps or more then aborts at the
# evaluation edge. At 1e-18 C the error control follows the edge. A 50 ps
# maximum step gives the same samples of vint as 20 ps and delays within
# 0.05 ps, and a 200 ps step aborts at the second evaluation.
MAX_STEP_PS = 50
CHARGE_TOLERANCE = 1e-18
SAMPLE_AFTER_NS = 1.6

# search window taps (wide low) and lock window taps (wide high) as vdd fractions
WINDOWS = {"search": (0.42, 0.58, 0), "wide": (0.30, 0.70, 1)}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


class Ramp:
    """vint stand-in through one tap, STEP_MV a reference cycle."""

    def __init__(self, tap):
        self.tap = tap
        self.start_ns = FIRST_EDGE_NS + RAMP_DELAY_NS
        self.stop_ns = self.start_ns + (BELOW + ABOVE) * PERIOD_NS
        self.low = tap - BELOW * STEP_MV * 1e-3
        self.high = tap + ABOVE * STEP_MV * 1e-3

    def points(self):
        return [(0.0, self.low), (self.start_ns, self.low), (self.stop_ns, self.high)]

    def pwl(self):
        return " ".join(f"{t:.4f}n {v:.6f}" for t, v in self.points())


def stop_ns():
    """End of a run, once the last edge inside the ramps has been sampled."""
    last = FIRST_EDGE_NS + PERIOD_NS * int((Ramp(0.0).stop_ns - FIRST_EDGE_NS) / PERIOD_NS)
    return last + SAMPLE_AFTER_NS + 0.2


def deck(corner, wide, taps=None):
    """Bench deck of one window, its ramps through TAPS (high, low) or,
    without them, through the taps' nominal fractions of vdd."""
    low_fraction, high_fraction, wide_level = WINDOWS[wide]
    if taps is None:
        taps = (high_fraction * corner.vdd, low_fraction * corner.vdd)
    high, low = (Ramp(tap) for tap in taps)
    half = PERIOD_NS / 2 - EDGE_PS * 1e-3
    return f"""comparator bench, {wide} window
{spice.preamble(corner)}
Vsup vdd 0 {{vdd}}
Vwide wide 0 {{{wide_level}*vdd}}

Xbias vdd 0 wide nbias pbias nref vmid vth_high vth_low bias

* reference clock through a 200 ohm driver
Vref clkin 0 pulse(0 {{vdd}} {FIRST_EDGE_NS}n {EDGE_PS}p {EDGE_PS}p {half:.4f}n {PERIOD_NS}n)
Rref clkin clk 200

Xhigh vdd 0 clk vinth vth_high above comp_high
Xlow  vdd 0 clk vth_low vintl below comp_low

* vint stand-ins, one per comparator, each ramped through the integral node's impedance
Vramph ramph 0 pwl({high.pwl()})
Rramph ramph vinth 200
Cinth  vinth vmid 7.5p
Vrampl rampl 0 pwl({low.pwl()})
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
tran 1p {stop_ns():.3f}n 0 {MAX_STEP_PS}p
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
    comparator must change state exactly once, after holding for at least
    two clock edges and between two edges at which vint moved by at most
    MAX_STEP."""
    check_record(time, clock, vint, tap, out)
    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[edges + SAMPLE_AFTER_NS * 1e-9 < time[-1]]
    if len(edges) < 3:
        raise spice.SpiceError("fewer than three clock edges")
    state = np.interp(edges + SAMPLE_AFTER_NS * 1e-9, time, out) > vdd / 2
    difference = np.interp(edges, time, vint) - np.interp(edges, time, tap)
    changes = np.flatnonzero(state[1:] != state[:-1]) + 1
    if len(changes) == 0:
        raise spice.SpiceError(
            f"no trip between {difference[0] * 1e3:.2f} and {difference[-1] * 1e3:.2f} mV "
            "from the tap, so the trip lies outside the ramp")
    if len(changes) != 1:
        raise spice.SpiceError(f"output changed {len(changes)} times, expected once")
    k = changes[0]
    if state[k] != rising:
        raise spice.SpiceError("output changed the wrong way")

    # The first sample follows the latch's first evaluation after the
    # operating point, so a change right after it does not bound the trip.
    if k < 2:
        raise spice.SpiceError(
            f"trip at the first step of the ramp ({difference[1] * 1e3:.2f} mV from the "
            "tap), so it may lie under the ramp")
    step = abs(difference[k] - difference[k - 1])
    if step > max_step:
        raise spice.SpiceError(f"vint moved {step * 1e3:.2f} mV across the trip, over "
                               f"the {max_step * 1e3:.2f} mV allowed")
    point = 0.5 * (difference[k] + difference[k - 1])
    delay = crossing_after(time, out, vdd / 2, edges[k]) - edges[k]
    if delay > PERIOD_NS * 1e-9:
        raise spice.SpiceError("output changed more than a period after its edge")
    return point, delay


def measure(path, vdd):
    time, (clock, vint_high, vint_low, vth_high, vth_low, above, below) = spice.read_wrdata(path)
    max_step = RESOLUTION_MV * 1e-3
    high, high_delay = trip(time, clock, vint_high, vth_high, above, vdd, True, max_step)
    low, low_delay = trip(time, clock, vint_low, vth_low, below, vdd, False, max_step)
    return high, low, max(high_delay, low_delay)


def window(corner, wide, log):
    """Runs one window from the state of its own supply ramp, with the ramps
    placed on the taps that the ladder gives in that state."""
    directory = corner.directory / wide
    nodes = start.state(deck(corner, wide), f"{wide}_state", directory / "state", log)
    taps = (nodes["vth_high"], nodes["vth_low"])
    high, low = (Ramp(tap) for tap in taps)

    # vint stand-ins start at their own ramps' first level
    nodes = dict(nodes, vinth=high.points()[0][1], vintl=low.points()[0][1])
    spice.run(start.with_state(deck(corner, wide, taps), nodes), wide, directory)
    return measure(directory / f"{wide}.dat", corner.vdd)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------


def figures(search, wide):
    """Figures of the bench from the search and lock windows' runs, each
    (high trip V, low trip V, decision s)."""
    trips = spice.entries([search[0], search[1], wide[0], wide[1]], "trip point")
    delays = spice.entries([search[2], wide[2]], "decision time", least=0.0)
    return {
        "trip_high_mv":      trips[0] * 1e3,
        "trip_low_mv":       trips[1] * 1e3,
        "trip_high_wide_mv": trips[2] * 1e3,
        "trip_low_wide_mv":  trips[3] * 1e3,
        "trip_error_mv":     np.abs(trips).max() * 1e3,
        "decision_ns":       delays.max() * 1e9,
    }


def main():
    corner = spice.corner_from_env()
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(window, corner, wide, sys.stderr) for wide in WINDOWS]
        search, wide = (future.result() for future in futures)
    print(f"comparator bench at {corner.name}, {corner.temp} C", file=sys.stderr)

    spice.emit_all(figures(search, wide))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
