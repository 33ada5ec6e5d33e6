# ---------------------------------------------------------------------------
# comparator.py  Window comparator trip points against the ladder taps
# ---------------------------------------------------------------------------

import resource
import sys

import numpy as np

from tarvik import mismatch, spice, start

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
# Mismatch search
# ---------------------------------------------------------------------------
# Each seed's die runs once, with both comparators at their taps of the lock
# window. There the input pairs sit furthest from vmid and the latch's
# offset reaches the input with the larger gain (0.36 and 0.49 of a side's
# offset at the lock taps against 0.21 and 0.28 at the search taps, tt,
# first sizes). vint is the tap plus a search node that moves between clock
# edges, up while the comparator calls vint under its trip and down
# otherwise, by a step that halves from one cycle to the next. Five
# decisions bracket a trip within 15 mV of the tap to 1 mV.
MISMATCH_WINDOW = "wide"
SEARCH_STEP_MV = 8.0
STEP_RATIO = 0.5
DECISIONS = 5
MOVE_FROM_NS = 0.4
MOVE_NS = 2.0
MOVE_EDGE_NS = 0.05
SEARCH_RESOLUTION_MV = 1.1

# One die in about forty stops at an evaluation edge with "Timestep too
# small" at a 50 ps maximum step, and runs at 20 ps. Seed 110 at tt (first
# sizes) gave the same trips within 0.01 mV at 20 ps, 100 ps and under Gear.
SEARCH_MAX_STEPS_PS = (MAX_STEP_PS, 20)

# The taps come from ideal sources through the ladder's Thevenin resistance
# (1500 against 3500 ohm at the lock taps, 2100 against 2900 at the search
# taps) into the threshold lines' 200 fF, so that the comparators' kickback
# moves them as the ladder's do. vint's 7.5 pF hangs on 20 ohm, which
# settles it within 0.2 ns of a move.
LINE_OHMS = {"search": 1218, "wide": 1050}
LINE_FARADS = 200e-15
VINT_OHMS = 20


def search_stop_ns():
    return FIRST_EDGE_NS + (DECISIONS - 1) * PERIOD_NS + SAMPLE_AFTER_NS + 0.2


def search_reach_mv():
    """Largest trip from the tap that the search can bracket."""
    return SEARCH_STEP_MV * (1 - STEP_RATIO ** (DECISIONS - 1)) / (1 - STEP_RATIO)


def move_pwl():
    """Gate of the search nodes: a trapezoid between each pair of edges,
    its height falling by STEP_RATIO from one to the next."""
    edge = MOVE_EDGE_NS
    points = [(0.0, 0.0)]
    for move in range(DECISIONS - 1):
        begin = FIRST_EDGE_NS + move * PERIOD_NS + MOVE_FROM_NS
        height = STEP_RATIO ** move
        points += [(begin, 0.0), (begin + edge, height),
                   (begin + MOVE_NS - edge, height), (begin + MOVE_NS, 0.0)]
    return " ".join(f"{t:.4f}n {v:.6g}" for t, v in points)


def search_current():
    """Current (A) into a search node's 1 pF at a gate of one, such that the
    first move is SEARCH_STEP_MV."""
    return 1e-12 * SEARCH_STEP_MV * 1e-3 / ((MOVE_NS - MOVE_EDGE_NS) * 1e-9)


def search_deck(corner, cells, seed, wide=MISMATCH_WINDOW, max_step=MAX_STEP_PS):
    """One die's deck: both comparators at the taps of window WIDE, with
    their vint stand-ins driven by the search."""
    low, high = (fraction * corner.vdd for fraction in WINDOWS[wide][:2])
    half = PERIOD_NS / 2 - EDGE_PS * 1e-3
    return f"""comparator mismatch search, seed {seed}, {wide} window
{mismatch.preamble(corner, cells, seed)}
Vsup vdd 0 {{vdd}}

* reference clock through a 200 ohm driver
Vref clkin 0 pulse(0 {{vdd}} {FIRST_EDGE_NS}n {EDGE_PS}p {EDGE_PS}p {half:.4f}n {PERIOD_NS}n)
Rref clkin clk 200

Xhigh vdd 0 clk vinth vth_high above comp_high
Xlow  vdd 0 clk vth_low vintl below comp_low

* taps on their threshold lines
Vtaph taph 0 {high:.6f}
Vtapl tapl 0 {low:.6f}
Rtaph taph vth_high {{{LINE_OHMS[wide]}*res_scale}}
Rtapl tapl vth_low  {{{LINE_OHMS[wide]}*res_scale}}
Clineh vth_high 0 {{{LINE_FARADS:g}*cap_scale}}
Clinel vth_low  0 {{{LINE_FARADS:g}*cap_scale}}

* vint stand-ins, each its tap plus a search node that moves up while the
* comparator calls vint under its trip
Esrch srch taph seekh 0 1
Esrcl srcl tapl seekl 0 1
Rvinth srch vinth {VINT_OHMS}
Rvintl srcl vintl {VINT_OHMS}
Cinth vinth 0 7.5p
Cintl vintl 0 7.5p
Cseekh seekh 0 1p
Cseekl seekl 0 1p
Rseekh seekh 0 1e15
Rseekl seekl 0 1e15
Bseekh 0 seekh I = {search_current():.6g} * v(move) * tanh((vdd / 2 - v(above)) * 50)
Bseekl 0 seekl I = {search_current():.6g} * v(move) * tanh((v(below) - vdd / 2) * 50)
Vmove move 0 pwl({move_pwl()})

* logic inputs as loads
Nahp aload above vdd vdd pmos_lvt l=20n nfin=2
Nahn aload above 0   0   nmos_lvt l=20n nfin=2
Nblp bload below vdd vdd pmos_lvt l=20n nfin=2
Nbln bload below 0   0   nmos_lvt l=20n nfin=2

* top-level wire loads
Cw1 clk      0 {{1f*wire_scale}}
Cw2 vinth    0 {{1f*wire_scale}}
Cw3 vintl    0 {{1f*wire_scale}}
Cw4 vth_high 0 {{2f*wire_scale}}
Cw5 vth_low  0 {{2f*wire_scale}}
Cw6 above    0 {{1f*wire_scale}}
Cw7 below    0 {{1f*wire_scale}}

.options chgtol={CHARGE_TOLERANCE:g}
.control
tran 1p {search_stop_ns():.3f}n 0 {max_step}p
wrdata search.dat v(clk) v(vinth) v(vintl) v(vth_high) v(vth_low) v(above) v(below)
echo tarvik_run_complete
.endc
.end
"""


def bracket(differences, above, resolution):
    """Trip (V from the tap) between the highest vint decided under it and
    the lowest decided over it, refused unless both exist, agree and lie at
    most RESOLUTION apart."""
    differences = spice.entries(differences, "vint sample")
    above = np.asarray(above, dtype=bool)
    if len(above) != len(differences):
        raise spice.SpiceError(f"{len(differences)} vint samples but {len(above)} decisions")
    if above.all() or not above.any():
        side = "over" if above.all() else "under"
        raise spice.SpiceError(f"every decision put vint {side} the trip, so the trip lies "
                               f"beyond the search's {search_reach_mv():.1f} mV")
    under, over = differences[~above].max(), differences[above].min()
    if under >= over:
        raise spice.SpiceError(f"vint {under * 1e3:.3f} mV was decided under the trip and "
                               f"{over * 1e3:.3f} mV over it")
    if over - under > resolution:
        raise spice.SpiceError(f"trip bracketed only to {(over - under) * 1e3:.2f} mV, over "
                               f"the {resolution * 1e3:.2f} mV allowed")
    return 0.5 * (under + over)


def search_trips(path, vdd):
    """Trips (V from the tap) of comp_high and comp_low in a search run."""
    time, (clock, vint_high, vint_low, vth_high, vth_low, above, below) = spice.read_wrdata(path)
    check_record(time, clock, vint_high, vint_low, vth_high, vth_low, above, below)
    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[edges + SAMPLE_AFTER_NS * 1e-9 < time[-1]]
    if len(edges) != DECISIONS:
        raise spice.SpiceError(f"{len(edges)} clock edges for {DECISIONS} decisions")
    samples = edges + SAMPLE_AFTER_NS * 1e-9
    resolution = SEARCH_RESOLUTION_MV * 1e-3
    high = bracket(np.interp(edges, time, vint_high - vth_high),
                   np.interp(samples, time, above) > vdd / 2, resolution)
    low = bracket(np.interp(edges, time, vint_low - vth_low),
                  np.interp(samples, time, below) < vdd / 2, resolution)
    return high, low


def die(corner, cells, seed, nodes, wide=MISMATCH_WINDOW, log=None):
    """Trips (high, low) of one seed's die at the taps of window WIDE, its
    operating point started from NODES."""
    directory = corner.directory / "mismatch" / wide / f"seed_{seed}"
    for max_step in SEARCH_MAX_STEPS_PS:
        deck = start.with_state(search_deck(corner, cells, seed, wide, max_step), nodes)
        try:
            spice.run(deck, "search", directory)
            break
        except spice.SpiceError as error:
            last = max_step == SEARCH_MAX_STEPS_PS[-1]
            if last or "timestep too small" not in str(error).lower():
                raise
            if log:
                print(f"seed {seed}: stopped at a {max_step} ps maximum step, run again",
                      file=log)
    return search_trips(directory / "search.dat", corner.vdd)


def dies(corner, log):
    """Trips (high, low) of every seed's die, in the order of mismatch.SEEDS.

    Every die starts from the state of the first die's supply ramp. From
    scratch, one die (seed 134 at tt, with mismatch on every device but the
    input pairs) failed gmin and source stepping and took 172 s of CPU in
    the transient operating point, against about 3 s a seed."""
    directory = corner.directory / "mismatch"
    cells, count = mismatch.netlist(corner, directory)
    print(f"mismatch on {count} devices, {len(mismatch.SEEDS)} seeds", file=log)
    first = search_deck(corner, cells, mismatch.SEEDS[0])
    nodes = start.state(first, "search_state", directory / "state", log)
    trips = []
    for seed in mismatch.SEEDS:
        high, low = die(corner, cells, seed, nodes, log=log)
        print(f"seed {seed}: high {high * 1e3:+.3f} mV, low {low * 1e3:+.3f} mV", file=log)
        trips.append((high, low))
    return trips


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


def mismatch_figures(trips, count=len(mismatch.SEEDS)):
    """Figures of the seeds' trips, each (high V, low V) against its tap."""
    trips = list(trips)
    if any(len(pair) != 2 for pair in trips):
        raise spice.SpiceError("a die does not give one trip per comparator")
    figures = {}
    for index, name in enumerate(("high", "low")):
        values = [pair[index] for pair in trips]
        spread = np.std(mismatch.over_seeds(values, f"{name} trip", count), ddof=1)
        figures[f"trip_{name}_3sigma_mv"] = mismatch.magnitude_three_sigma(
            values, f"{name} trip", count) * 1e3
        figures[f"trip_{name}_sigma_mv"] = spread * 1e3
    figures["trip_error_3sigma_mv"] = max(figures["trip_high_3sigma_mv"],
                                          figures["trip_low_3sigma_mv"])
    return figures


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = spice.corner_from_env()
    search, wide = (window(corner, wide, sys.stderr) for wide in WINDOWS)
    print(f"comparator bench at {corner.name}, {corner.temp} C", file=sys.stderr)

    spice.emit_all(figures(search, wide))
    nominal = cpu_seconds()
    spice.emit_all(mismatch_figures(dies(corner, sys.stderr)))
    print(f"ngspice cpu time of the seeds {cpu_seconds() - nominal:.0f} s", file=sys.stderr)
    print(f"ngspice cpu time {cpu_seconds():.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
