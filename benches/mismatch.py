# ---------------------------------------------------------------------------
# mismatch.py  Static phase error of detector and pumps under mismatch
# ---------------------------------------------------------------------------

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import pump
from tarvik import measure, mismatch, spice, start

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
CODES            = pump.CODES          # N = 8 and N = 16, both pumps
LEVELS           = pump.WINDOW         # vint at the lock window's edges, share of vdd
FB_OFFSETS_PS    = (0.0, -15.0, 15.0, -40.0, 40.0)
SETTLE_CYCLES    = (1, 0, 0, 0, 0)
MAX_STEP_PS      = 100
CHARGE_TOLERANCE = 3e-17
WORKERS          = 2
CONDITION_MARK   = "tarvik_condition_done"

# The charge per cycle rises faster near 0 ps than further out, so a line
# between two offsets overstates the zero's magnitude. Between 0 and -40 ps
# it put a zero of -8.6 ps at -10.7 ps (seed 101, tt, code 3, 0.30 vdd). The
# points at 15 ps hold that error to about 0.3 ps, and a zero beyond 40 ps
# is refused.
#
# 3e-17 C and 100 ps put the zero within 0.45 ps of the pump bench's 1e-18 C
# and 20 ps (seeds 101 and 108 at tt, code 3, 0.30 vdd), at under half the CPU.


def log(text):
    print(text, file=sys.stderr)


def condition_name(code, level):
    return f"c{code}_v{int(round(level * 100))}"


def conditions():
    return [(condition_name(code, level), code, level) for code in CODES for level in LEVELS]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def circuit(corner, code, level, preamble=None):
    return pump.static_circuit(corner, code, level, preamble, CHARGE_TOLERANCE,
                               FB_OFFSETS_PS, SETTLE_CYCLES)


def nodesets(text, nodes):
    """.nodeset lines for every node of NODES that TEXT does not hold.

    The nodes of a first run come from the supply ramps without mismatch.
    They go in as .nodeset only, so that each die's operating point is its
    own and the run starts settled."""
    held = start.held_nodes(text)
    lines = [f".nodeset v({node})={value:.6g}" for node, value in nodes.items()
             if node.lower() not in held]
    if not lines:
        raise spice.SpiceError("no node to set")
    return "\n".join(lines)


def condition_deck(text, nodes, name, then=None, anchored=False):
    """One condition's circuit with its nodesets and a control block that
    runs the transient and writes NAME.dat. The first deck of a run (THEN
    given) then sources the files THEN, each of which runs one more
    condition, and marks the run done. ANCHORED holds the nodes at NODES
    through the operating point as well.

    On about one die in three the vmid buffer settles with one output device
    off, far from the nominal nodesets. Newton then fails, and so does gmin
    stepping after some 3,000 iterations, while source stepping finds the
    point. Gmin stepping is therefore skipped."""
    follow = "".join(f"\nsource {path}" for path in then or ())
    done = f"\necho {spice.DONE_MARK}" if then is not None else ""
    held = nodesets(text, nodes)
    if anchored:
        held += "\n" + held.replace(".nodeset ", ".ic ")
    return f"""{text}
{held}
.option gminsteps=0
.control
tran {pump.STEP_PS}p {pump.static_stop_ns(FB_OFFSETS_PS, SETTLE_CYCLES):.4f}n 0 {MAX_STEP_PS}p
wrdata {name}.dat {pump.STATIC_SIGNALS}
wrdata {name}_dump.dat v(xint.dump) v(vint)
echo {CONDITION_MARK} {name}{follow}{done}
.endc
.end
"""


def write_run(corner, states, directory, preamble=None, anchored=False, names=None):
    """Decks of one die, every condition (or those of NAMES) in one ngspice
    process. The first deck sources the other conditions' files from its
    control block. Each file starts with the same seed, so every condition
    sees the same draws. Returns the first deck."""
    chosen = [row for row in conditions() if names is None or row[0] in names]
    if not chosen:
        raise spice.SpiceError(f"no condition among {names}")
    directory.mkdir(parents=True, exist_ok=True)
    for name, _, _ in chosen:
        for path in (directory / f"{name}.dat", directory / f"{name}_dump.dat"):
            path.unlink(missing_ok=True)
    (first, code, level), *others = chosen
    for name, other_code, other_level in others:
        text = circuit(corner, other_code, other_level, preamble)
        (directory / f"{name}.cir").write_text(
            condition_deck(text, states[name], name, anchored=anchored))
    return condition_deck(circuit(corner, code, level, preamble), states[first], first,
                          [f"{name}.cir" for name, _, _ in others], anchored)


def run_die(corner, states, directory, name, preamble=None, anchored=False, names=None):
    deck = write_run(corner, states, directory, preamble, anchored, names)
    return spice.run(deck, name, directory)


def ramp_states(corner, directory, preamble=None, names=None):
    """Last points of each condition's supply ramp."""
    return {name: start.state(circuit(corner, code, level, preamble), f"{name}_state",
                              directory, log=sys.stderr)
            for name, code, level in conditions() if names is None or name in names}


def no_operating_point(error):
    text = str(error).lower()
    return "transient op failed" in text or "operating point could not be" in text


def run_seed(corner, cells, states, root, seed):
    """Results of the die of SEED from the nominal nodesets, and the
    conditions that had to be run again.

    Some dies find no operating point from those nodesets by any of
    ngspice's methods (seed 104 at ff, code 7, 0.70 vdd), and not from their
    own ramp's nodesets either. The conditions of such a die that left no
    whole record are run again in one more process, with every node held at
    its own ramp's last point through the operating point, as the pump bench
    starts its decks."""
    directory = root / f"seed{seed}"
    preamble = mismatch.preamble(corner, cells, seed)
    names = [name for name, _, _ in conditions()]
    try:
        log_text = run_die(corner, states, directory, f"seed{seed}", preamble)
        return die_results(corner, directory, log_text), ()
    except spice.SpiceError as error:
        if not no_operating_point(error):
            raise
    log_text = (directory / f"seed{seed}.log").read_text()
    found, failed = {}, []
    for name in names:
        try:
            found[name] = condition_result(corner, directory, name, log_text)
        except spice.SpiceError:
            failed.append(name)
    if not failed:
        raise spice.SpiceError(f"seed {seed}: no operating point, yet every record is whole")
    log(f"seed {seed}: {', '.join(failed)} found no operating point from the nominal "
        f"nodesets, run again from the die's own ramps")
    own = ramp_states(corner, directory / "state", preamble, failed)
    log_text = run_die(corner, own, directory, f"seed{seed}_again", preamble, True, failed)
    found.update(die_results(corner, directory, log_text, failed))
    return {name: found[name] for name in names}, tuple(failed)


# ---------------------------------------------------------------------------
# Reading one run
# ---------------------------------------------------------------------------
def detector_skew(time, ref, fb, up, down, level, start, stop):
    """Delay from ref to up less that from fb to dn, at one pair of edges."""
    delays = []
    for clock, output in ((ref, up), (fb, down)):
        edge = measure.crossings(time, clock, level, "rise")
        edge = edge[(edge >= start) & (edge < stop)]
        if edge.size == 0:
            raise spice.SpiceError("no clock edge in the window")
        answer = measure.crossings(time, output, level, "rise")
        answer = answer[answer >= edge[0]]
        if answer.size == 0:
            raise spice.SpiceError("the detector does not answer the clock edge")
        delays.append(answer[0] - edge[0])
    return float(delays[0] - delays[1])


# The static phase error is the fb offset at which the integral pump's net
# charge per reference cycle is zero. In lock vint holds its level from cycle
# to cycle, so Cint must take no net charge. The proportional pump's net
# charge has no such bound, because it only leaves a standing offset on vprop
# across Rf, and vint takes up the frequency error of that offset. Both pumps
# are driven by the same up and dn, so the detector's skew acts in both.
def condition_result(corner, directory, name, log_text):
    """Zero-charge offset (ps), down-side and up-side charge slopes (C/ps),
    the detector's skew (ps) and the dump offset (mV) of one condition."""
    if f"{CONDITION_MARK} {name}" not in log_text:
        raise spice.SpiceError(f"{directory.name}: condition {name} did not finish")
    path = directory / f"{name}.dat"
    stop = pump.static_stop_ns(FB_OFFSETS_PS, SETTLE_CYCLES) * 1e-9
    time, (ref, fb, up, _, down, _, _, _) = spice.read_wrdata(path)
    if time[-1] < stop - 1e-12:
        raise spice.SpiceError(f"{path} ends at {time[-1] * 1e9:.3f} ns, "
                               f"before {stop * 1e9:.3f} ns")
    offset, _, _, charges = pump.static_result(corner, directory, path.name, FB_OFFSETS_PS,
                                               SETTLE_CYCLES)
    slopes = side_slopes(FB_OFFSETS_PS, charges)
    measured, _ = pump.schedule(FB_OFFSETS_PS, SETTLE_CYCLES)
    cycle = next(cycle for offset_ps, cycle in measured if offset_ps == 0.0)
    skew = detector_skew(time, ref, fb, up, down, corner.vdd / 2, *pump.window(cycle))
    return {"zero_ps": offset, "up_slope": slopes[1], "down_slope": slopes[0],
            "skew_ps": skew * 1e12, "dump_mv": dump_offset(directory / f"{name}_dump.dat")}


def dump_offset(path):
    """Dump node less vint at the operating point, in mV. The switched
    sources' drain nodes idle at the dump node, so at every switch-over
    they share this offset's charge with vint."""
    _, (dump, vint) = spice.read_wrdata(path)
    return float(spice.entries([dump[0] - vint[0]], "dump offset")[0] * 1e3)


def side_slopes(offsets, charges):
    """Charge slopes (C/ps) from the offset of 0 ps to its neighbours below
    and above, which the down and up pump currents set."""
    offsets = spice.entries(offsets, "offset")
    charges = spice.entries(charges, "charge")
    if offsets.shape != charges.shape:
        raise spice.SpiceError(f"{offsets.size} offsets but {charges.size} charges")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    middle = np.flatnonzero(offsets == 0.0)
    if middle.size != 1 or middle[0] in (0, offsets.size - 1):
        raise spice.SpiceError(f"offsets {offsets} do not hold 0 ps between others")
    k = middle[0]
    slopes = np.diff(charges[k - 1:k + 2]) / np.diff(offsets[k - 1:k + 2])
    if np.any(slopes <= 0):
        raise spice.SpiceError(f"charge does not rise with the fb delay: {charges}")
    return float(slopes[0]), float(slopes[1])


def die_results(corner, directory, log_text, names=None):
    return {name: condition_result(corner, directory, name, log_text)
            for name, _, _ in conditions() if names is None or name in names}


# ---------------------------------------------------------------------------
# Statistics and figures
# ---------------------------------------------------------------------------
def spread_rows(zeros, nominal, count=len(mismatch.SEEDS)):
    """Mean, sample sigma and |mean| + 3 sigma of each condition's zeros
    over the seeds, with the nominal zero beside them."""
    if not zeros or set(zeros) != set(nominal):
        raise spice.SpiceError(f"conditions {sorted(zeros)} and nominal {sorted(nominal)} differ")
    rows = {}
    for name, values in zeros.items():
        array = mismatch.over_seeds(values, f"zero offset of {name}", count)
        rows[name] = {
            "mean": float(np.mean(array)),
            "sigma": float(np.std(array, ddof=1)),
            "three_sigma": mismatch.magnitude_three_sigma(array, f"zero offset of {name}", count),
            "nominal": float(spice.entries([nominal[name]], f"nominal zero of {name}")[0]),
        }
    return rows


def figures(rows):
    """Worst |mean| + 3 sigma over the conditions, and the worst nominal
    magnitude, both in ps."""
    if not rows:
        raise spice.SpiceError("no condition to judge")
    return {
        "phase_error_3sigma_ps":  max(row["three_sigma"] for row in rows.values()),
        "phase_error_nominal_ps": max(abs(row["nominal"]) for row in rows.values()),
    }


def correlation(values, causes):
    """Pearson correlation of VALUES with CAUSES over the seeds."""
    values = spice.entries(values, "value")
    causes = spice.entries(causes, "cause")
    if values.shape != causes.shape or values.size < 3:
        raise spice.SpiceError(f"{values.size} values against {causes.size} causes")
    if np.ptp(values) == 0 or np.ptp(causes) == 0:
        raise spice.SpiceError("a series does not vary over the seeds")
    return float(np.corrcoef(values, causes)[0, 1])


def sensitivity(results, name):
    """Correlation of one condition's zeros over the seeds with the integral
    pump's down/up slope difference, the detector's skew and the dump
    buffer's offset."""
    zeros = [found[name]["zero_ps"] for found in results]
    pumps = [(found[name]["down_slope"] - found[name]["up_slope"])
             / (found[name]["down_slope"] + found[name]["up_slope"]) for found in results]
    return {
        "pump":     correlation(zeros, pumps),
        "detector": correlation(zeros, [found[name]["skew_ps"] for found in results]),
        "dump":     correlation(zeros, [found[name]["dump_mv"] for found in results]),
    }


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def worker_count(limit=WORKERS):
    """LIMIT, or fewer when the machine has fewer cores free."""
    free = (os.cpu_count() or 1) - os.getloadavg()[0]
    return max(1, min(limit, int(free)))


def main():
    corner = spice.corner_from_env()
    root = corner.directory
    cells, count = mismatch.netlist(corner, root)
    log(f"seeds {mismatch.SEEDS[0]} to {mismatch.SEEDS[-1]} ({len(mismatch.SEEDS)}), "
        f"delvtrand sigma {mismatch.SIGMA_V * 1e3:g} mV on {count} devices")

    states = ramp_states(corner, root / "state")
    directory = root / "nominal"
    nominal = die_results(corner, directory, run_die(corner, states, directory, "nominal"))

    workers = worker_count()
    log(f"{workers} workers")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(lambda seed: run_seed(corner, cells, states, root, seed),
                             mismatch.SEEDS))
    results = [found for found, _ in runs]
    again = [f"{seed} ({', '.join(names)})" for seed, (_, names) in zip(mismatch.SEEDS, runs)
             if names]
    log(f"{len(again)} dies run again from their own ramps: {', '.join(again) or 'none'}")

    names = [name for name, _, _ in conditions()]
    for seed, found in zip(mismatch.SEEDS, results):
        log(f"seed {seed}: " + ", ".join(
            f"{name} {found[name]['zero_ps']:+.2f} ps (skew {found[name]['skew_ps']:+.2f} ps, "
            f"dump {found[name]['dump_mv']:+.1f} mV)" for name in names))

    zeros = {name: [found[name]["zero_ps"] for found in results] for name in names}
    rows = spread_rows(zeros, {name: nominal[name]["zero_ps"] for name in names})
    for name, row in rows.items():
        found = sensitivity(results, name)
        log(f"{name}: nominal {row['nominal']:+.2f} ps, mean {row['mean']:+.2f} ps, "
            f"sigma {row['sigma']:.2f} ps, |mean| + 3 sigma {row['three_sigma']:.2f} ps, "
            f"correlation with pump down/up {found['pump']:+.2f}, "
            f"detector skew {found['detector']:+.2f}, dump offset {found['dump']:+.2f}")

    spice.emit_all(figures(rows))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    main()
