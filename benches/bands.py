# ---------------------------------------------------------------------------
# bands.py  Band overlap at the major transitions under mismatch
# ---------------------------------------------------------------------------

import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import vco_range
from tarvik import measure, mismatch, spice

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
TRANSITIONS   = ((3, 4), (7, 8), (11, 12))  # codes that swap the most units
EDGES         = (vco_range.WINDOW_LOW, vco_range.WINDOW_HIGH)

# The dies run at the cold extreme. These windows without mismatch give a
# least overlap over the three transitions of 56.7 % at 125 C against 58.2 %
# at -40 C at tt, 59.0 against 59.5 % at ss and 54.7 against 56.7 % at ff,
# but over the 40 seeds at tt the overlap's sigma is 19 to 31 % larger at
# -40 C (13.9 against 11.7 points at 7 to 8), which leaves its mean less
# three sigma at 18.1 % against 23.1 % at 125 C. About half the dies need
# gmin stepping at -40 C, so a run there takes about 1.6 times the CPU.
TEMP          = -40.0
DIE_SHARE     = 0.7           # slowest expected share of the nominal reading on a die
GRID_STEPS    = 100           # least window length in steps, see below
RERUNS        = 3             # longer runs of a die's windows that end too soon
RERUN_STRETCH = 2.5           # length of each over the last
OP_FAILURE    = ("transient op failed",            # a failed window's messages
                 "operating point could not be simulated",
                 "no such vector v(out)")
WORKERS       = 2


def log(text):
    print(text, file=sys.stderr)


# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------
# Each point is one of vco_range's restarted search windows: the band's
# step, vprop at vmid, one whole period read after the first rise. Only the
# window's length differs. ngspice starts a transient at a tenth of the
# shorter of its step and a hundredth of its length, so a window shorter
# than 100 steps reads on a time grid of its own. Every window here holds
# 100 steps or more, and the readings of bands 3 and 4 at ff, -40 C did not
# move between windows sized for 0.8 and 0.6 of the ring's rate. The edge
# windows of vco_range at ff are shorter and read up to 0.19 % apart, so
# its overlaps at these transitions differ from the nominal ones here by
# up to 0.18 points at ff, against 0.001 points at tt and ss.

def points():
    """(band, edge) of every window, in transition order."""
    return [(band, edge) for pair in TRANSITIONS for band in pair for edge in EDGES]


def windows(corner, rates):
    """{point: window} for group_deck, each window sized for RATES[point] GHz."""
    found = {}
    for band, edge in points():
        step = vco_range.step_ps_for(vco_range.planned_ghz(band, vco_range.WINDOW_HIGH))
        stop = max(vco_range.window_stop_ns(rates[(band, edge)], vco_range.PERIODS),
                   GRID_STEPS * step * 1e-3)
        found[(band, edge)] = (edge * corner.vdd, 0.0, step, stop, vco_range.PERIODS, band)
    return found


def nominal(corner, nodeset):
    """{point: GHz} of the nominal ring at TEMP."""
    rates = {(band, edge): vco_range.SLOW_SHARE * vco_range.planned_ghz(band, edge)
             for band, edge in points()}
    group = ("nominal", TRANSITIONS[0][0], TEMP, windows(corner, rates))
    found = vco_range.run_groups(corner, [group], {TEMP: nodeset})["nominal"]
    return {point: reading[0] for point, reading in found.items()}


def die_deck(corner, cells, seed, name, planned, nodeset):
    """Deck NAME of one die: the windows of PLANNED, {point: window}, with
    the cells varied by SEED."""
    first = next(iter(planned.values()))[5]
    deck = vco_range.group_deck(corner, name, first, list(planned.values()), TEMP, nodeset)
    head = spice.preamble(corner, TEMP)
    if deck.count(head) != 1:
        raise spice.SpiceError(f"{name}: the deck does not hold the corner's preamble once")
    return deck.replace(head, mismatch.preamble(corner, cells, seed, TEMP))


def failed_op(text):
    return any(part in text.lower() for part in OP_FAILURE)


def run_dies(jobs):
    """Runs (deck, name, directory) jobs as spice.run_many does, except that
    a deck that ends with failed operating points and no other error counts
    as run. Its failed windows write no waveform, so they go to the rerun."""
    def one(job):
        deck, name, directory = job
        try:
            spice.run(deck, name, directory)
        except spice.SpiceError as problem:
            if "did not finish" in str(problem) or not failed_op(str(problem)):
                raise
            log(str(problem))
            for line in (directory / f"{name}.log").read_text().splitlines():
                if "error" in line.lower() and not failed_op(line):
                    raise spice.SpiceError(f"{name}: {line.strip()}") from None

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for future in [pool.submit(one, job) for job in jobs]:
            future.result()


def dies(corner, nominal_ghz, nodeset):
    """{seed: {point: GHz}} over mismatch.SEEDS, one ngspice run a seed.

    A die's bias moves every band together, to a third of the nominal
    frequency (seed 107 at tt, -40 C) and to about a fifth under the fault
    band_weight (seed 140), so a window that ends before its period is run
    again longer, as run_groups does but over a wider span. A window that
    follows another one in a die's deck was also seen to stop on its first
    time point (seed 117 at ss, 125 C, band 3 at the high edge) while the
    same window alone runs, so it goes to the rerun as well, and so does a
    window whose operating point fails from the nominal nodeset (seed 102
    at ss, -40 C, band 7 at the low edge). The reruns start without it."""
    cells, count = mismatch.netlist(corner, corner.directory)
    log(f"{count} devices varied by {mismatch.SIGMA_V * 1e3:g} mV sigma")
    planned = windows(corner, {point: DIE_SHARE * ghz for point, ghz in nominal_ghz.items()})
    found = {seed: {} for seed in mismatch.SEEDS}
    pending = {seed: planned for seed in mismatch.SEEDS}
    for attempt in range(RERUNS + 1):
        jobs = []
        for seed, left in pending.items():
            name = f"die{seed}" if attempt == 0 else f"die{seed}_retry{attempt}"
            start = nodeset if attempt == 0 else {}
            deck = die_deck(corner, cells, seed, name, left, start)
            jobs.append(((deck, name, corner.directory / name), (seed, left)))
        run_dies([job for job, _ in jobs])

        again = {}
        for (_, name, directory), (seed, left) in jobs:
            for k, (point, window) in enumerate(left.items()):
                try:
                    found[seed][point] = vco_range.restarted_reading(
                        corner, directory / f"{name}_{k}.dat", vco_range.PERIODS)[0]
                except spice.SpiceError as problem:
                    if attempt == RERUNS:
                        raise
                    log(f"{problem}; again with a longer window")
                    longer = window[:3] + (RERUN_STRETCH * window[3],) + window[4:]
                    again.setdefault(seed, {})[point] = longer
        if not again:
            break
        pending = again
    return found


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def transition_overlaps(readings):
    """{(low band, high band): overlap %} of each transition from READINGS,
    {(band, edge): GHz}, as measure.overlap_pct reads the two bands."""
    found = {}
    for pair in TRANSITIONS:
        lows, highs = ([readings.get((band, edge)) for band in pair] for edge in EDGES)
        lows = spice.entries(lows, f"band {pair} low edge frequency", above=0.0)
        highs = spice.entries(highs, f"band {pair} high edge frequency", above=0.0)
        try:
            found[pair] = measure.overlap_pct(lows, highs)
        except ValueError as problem:
            raise spice.SpiceError(f"bands {pair[0]} to {pair[1]}: {problem}") from None
    return found


def least_three_sigma(per_seed):
    """Least over the transitions of the overlap's mean less three sigmas
    over the seeds, from PER_SEED, {seed: {transition: %}}, and
    {transition: (mean, sigma)}."""
    missing = sorted(set(mismatch.SEEDS) - set(per_seed))
    strangers = sorted(set(per_seed) - set(mismatch.SEEDS))
    if missing:
        raise spice.SpiceError(f"overlaps of seeds {missing} are missing")
    if strangers:
        raise spice.SpiceError(f"overlaps of seeds {strangers} that are not drawn")
    statistics, lows = {}, []
    for pair in TRANSITIONS:
        name = f"overlap of bands {pair[0]} to {pair[1]}"
        values = [per_seed[seed].get(pair) for seed in mismatch.SEEDS]
        lows.append(mismatch.low_three_sigma(values, name))
        array = mismatch.over_seeds(values, name)
        statistics[pair] = (float(np.mean(array)), float(np.std(array, ddof=1)))
    return min(lows), statistics


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    corner = spice.corner_from_env()
    nodeset = vco_range.seeds(corner, [TEMP])[TEMP]

    # nominal ring
    centre = nominal(corner, nodeset)
    for band in sorted({band for pair in TRANSITIONS for band in pair}):
        log(f"band {band:2d} at {TEMP:g} C: " + "  ".join(
            f"{centre[(band, edge)]:6.3f}" for edge in EDGES) + " GHz")
    centre_overlaps = transition_overlaps(centre)

    # one die a seed
    found = dies(corner, centre, nodeset)
    per_seed = {seed: transition_overlaps(readings) for seed, readings in found.items()}
    figure, statistics = least_three_sigma(per_seed)

    log(f"seeds {mismatch.SEEDS[0]} to {mismatch.SEEDS[-1]} ({len(mismatch.SEEDS)})")
    for pair in TRANSITIONS:
        mean, sigma = statistics[pair]
        log(f"bands {pair[0]:2d} to {pair[1]:2d}: nominal {centre_overlaps[pair]:5.2f} %, "
            f"mean {mean:5.2f} %, sigma {sigma:4.2f} %, mean - 3 sigma {mean - 3 * sigma:5.2f} %")
    spice.emit("overlap_3sigma_pct", figure)
    for low, high in TRANSITIONS:
        spice.emit(f"overlap_nominal_pct_{low:02d}_{high:02d}", centre_overlaps[(low, high)])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    main()
