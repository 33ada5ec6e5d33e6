# ---------------------------------------------------------------------------
# fit.py  Block measurements at a corner and the fitted model
# ---------------------------------------------------------------------------

import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from benches import comparator, divider, pump, vco_range
from model import deck, loop
from tarvik import measure, spice, start

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
LEVELS         = (0.30, 0.4333, 0.5667, 0.70)     # band curves, share of vdd
SLOPE_LEVELS   = (0.30, 0.50, 0.70)               # temperature runs
SEARCH         = (0.42, 0.58)
EXTREMES       = (-40.0, 125.0)
CODES          = (0, 3, 4, 5, 7)  # measured; the model holds no other code
USED_CODES     = tuple(sorted(set(deck.DEFAULT_CODES.values())))   # the logic's codes
LOW_HERTZ      = 100e3          # filter resistance and Cint
HIGH_HERTZ     = 30e6           # Cp, near the ripple pole
VMID_SPREAD    = 0.02           # share of vdd that vmid may lie from vdd/2
CURVE_SPREAD   = 0.01           # worst cubic residual, share of the band's frequency
START_BAND     = 8              # where every search begins
FIRST_BANDS    = tuple(range(10))
BAND_ROUNDS    = 6
SLOPE_ROUNDS   = 4
DRIFT_RATIOS   = (8, 16)         # ratios of the drift runs
RATIO_CODE     = {8: 0b00, 10: 0b01, 12: 0b10, 16: 0b11}
COUNT_LEAD     = 5              # input periods ahead of the counter's first edge
PRESET_LEVELS  = SEARCH         # vint held at the search taps, share of vdd
RESET_RUN      = (7, 0.50)      # pump bench static run: code, vint share of vdd
# The lock window's run read within 0.5 ps of the search window's at tt, ss
# and ff, so only the search window is run.
COMPARATOR_RUNS = ("search",)


def log(text):
    print(text, file=sys.stderr)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def targets():
    return {ratio: ratio * deck.FREF for ratio in deck.RATIOS}


# ---------------------------------------------------------------------------
# Bias taps, filters and pump currents: one run of bias, cp_prop and cp_int
# ---------------------------------------------------------------------------
def blocks_deck(corner, codes, idle=True, lock=True, preset=False):
    """Window taps, and pump currents by code. IDLE adds vmid with both
    pumps idle at each code, LOCK the lock window's taps and PRESET the
    current through the preset switch with vint held at PRESET_LEVELS. The
    operating point after the first is written to nodes.txt for the
    filters run."""
    vdd = corner.vdd
    vmid = 0.5 * vdd
    points = []
    for code in codes:
        bits = [((code >> k) & 1) * vdd for k in range(3)]
        points += [f"alter Vpc{k} {bit:.4f}" for k, bit in enumerate(bits)]
        points += [f"alter Vic{k} {bit:.4f}" for k, bit in enumerate(bits)]
        if not idle:
            points.append(pump_sweep(code))
            continue
        points.append(f"""alter Vup  0
alter Vupb {vdd:.4f}
alter Vdn  0
alter Vdnb {vdd:.4f}
op
let vmid_idle_c{code} = v(vmid)
print vmid_idle_c{code}""")
        for state, (up, down) in pump.STATES.items():
            points.append(f"""alter Vup  {up * vdd:.4f}
alter Vupb {(1 - up) * vdd:.4f}
alter Vdn  {down * vdd:.4f}
alter Vdnb {(1 - down) * vdd:.4f}
op
let prop_{state}_c{code} = i(Vholdp)
let int_{state}_c{code} = i(Vholdi)
let vmid_{state}_c{code} = v(vmid)
print prop_{state}_c{code} int_{state}_c{code} vmid_{state}_c{code}""")
    body = "\n".join(points)
    lock_taps = f"""alter Vwide {vdd:.4f}
op
let lock_high = v(vth_high)
let lock_low = v(vth_low)
print lock_high lock_low
alter Vwide 0
"""
    return f"""{pump.common(corner, "model blocks: taps, filters, pump currents")}
{"" if idle else SWEPT_OPTIONS}
{held_sources(vdd) if idle else switch_sources(vdd)}
Vpre   preset 0  0
Vholdp vprop  0  {vmid:.5f}
Vholdi vint   0  {vmid:.5f}
{pump.pumps(vdd, 0, 0)}
.control
* window taps
op
let search_high = v(vth_high)
let search_low = v(vth_low)
print search_high search_low
wrnodev nodes.txt
{lock_taps if lock else ""}
{preset_sweeps(vdd) if preset else ""}
* pump currents by code, outputs held at 0.5 vdd
{body}
echo tarvik_run_complete
.endc
.end
"""


# Without the idle vmid, the up and down states of a code are the two points
# of one DC sweep of Vstate (0 idle, 1 up, 2 down). An operating point from
# scratch takes some 700 Newton iterations of gmin stepping, and the second
# point of a sweep starts from the first.
SWEPT_STATES = ("up", "down")

# Direct Newton fails at the first operating point and at the first point
# of every sweep, so those go straight to gmin stepping.
SWEPT_OPTIONS = ".options noopiter"


def preset_sweeps(vdd):
    """Current of the held vint at PRESET_LEVELS with preset off and on, and
    vmid with it on, each pair as one DC sweep."""
    low, high = (level * vdd for level in PRESET_LEVELS)
    lines = ["* preset switch, vint held at the search taps"]
    for state, level in (("off", 0), ("on", vdd)):
        lines += [f"alter Vpre {level:.4f}", f"dc Vholdi {low:.5f} {high:.5f} {high - low:.5f}"]
        for index in range(2):
            lines += [f"let preset_{state}_i{index} = i(Vholdi)[{index}]",
                      f"let preset_{state}_vmid{index} = v(vmid)[{index}]",
                      f"print preset_{state}_i{index} preset_{state}_vmid{index}"]
    lines.append("alter Vpre 0")
    return "\n".join(lines)


def preset_resistance(levels, vmid, on, off):
    """Chord resistance (ohm) of the preset switch from vint at each of
    LEVELS (V) to VMID (V, preset on). ON and OFF are the branch currents of
    the source holding vint with preset asserted and not, which flow from
    vint into the source, so the switch takes OFF - ON from vint."""
    arrays = [np.asarray(values, dtype=float) for values in (levels, vmid, on, off)]
    if len({array.size for array in arrays}) != 1 or arrays[0].size == 0:
        raise spice.SpiceError(f"preset readings of unequal length: {[a.size for a in arrays]}")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise spice.SpiceError("a preset reading is not finite")
    levels, vmid, on, off = arrays
    across = levels - vmid
    through = off - on
    if np.any(np.abs(across) < 1e-3):
        raise spice.SpiceError(f"vint lies within 1 mV of vmid at {levels} V")
    if np.any(np.sign(across) != np.sign(through)):
        raise spice.SpiceError(f"preset switch current of the wrong sign: {across} V, "
                               f"{through} A")
    return across / through


def switch_sources(vdd):
    """Switch drivers of both pumps from Vstate."""
    return f"""Vstate state  0  0
Bup    up     0  V = abs(V(state) - 1) < 0.5 ? {vdd:.4f} : 0
Bupb   upb    0  V = abs(V(state) - 1) < 0.5 ? 0 : {vdd:.4f}
Bdn    dn     0  V = abs(V(state) - 2) < 0.5 ? {vdd:.4f} : 0
Bdnb   dnb    0  V = abs(V(state) - 2) < 0.5 ? 0 : {vdd:.4f}"""


def held_sources(vdd):
    return f"""Vup    up     0  0
Vupb   upb    0  {vdd:.4f}
Vdn    dn     0  0
Vdnb   dnb    0  {vdd:.4f}"""


def pump_sweep(code):
    lines = [f"dc Vstate 1 {len(SWEPT_STATES)} 1"]
    for index, state in enumerate(SWEPT_STATES):
        lines += [f"let prop_{state}_c{code} = i(Vholdp)[{index}]",
                  f"let int_{state}_c{code} = i(Vholdi)[{index}]",
                  f"let vmid_{state}_c{code} = v(vmid)[{index}]",
                  f"print prop_{state}_c{code} int_{state}_c{code} vmid_{state}_c{code}"]
    return "\n".join(lines)


def filters_deck(corner, nodeset=None):
    """Both pumps with every switch off and their vmid pins on an ideal
    source, so the admittances of vprop and vint are the filters' own and
    not the vmid buffer's. NODESET, the blocks run's first operating point,
    spares each AC run's operating point its gmin stepping."""
    vdd = corner.vdd
    vmid = 0.5 * vdd
    return f"""{pump.common(corner, "model blocks: filters")}
{held_sources(vdd)}
Vpre   preset 0  0
Vquiet vmidq  0  {vmid:.5f}
Vholdp vprop  0  DC {vmid:.5f} AC 0
Vholdi vint   0  DC {vmid:.5f} AC 0
{code_lines(vdd)}
Xprop vdd 0 nref up upb dn dnb pc0 pc1 pc2 vmidq vprop cp_prop
Xint  vdd 0 nref up upb dn dnb ic0 ic1 ic2 preset vmidq vint cp_int
{f".include {nodeset}" if nodeset else ""}
.control
alter @Vholdp[acmag] = 1
ac lin 1 {LOW_HERTZ:g} {LOW_HERTZ:g}
let prop_low_re = real(-i(Vholdp))
print prop_low_re
ac lin 1 {HIGH_HERTZ:g} {HIGH_HERTZ:g}
let prop_high_im = imag(-i(Vholdp))
print prop_high_im
alter @Vholdp[acmag] = 0
alter @Vholdi[acmag] = 1
ac lin 1 {LOW_HERTZ:g} {LOW_HERTZ:g}
let int_low_im = imag(-i(Vholdi))
print int_low_im
echo tarvik_run_complete
.endc
.end
"""


def code_lines(vdd):
    return "\n".join([pump.code_sources("pc", 0, vdd), pump.code_sources("ic", 0, vdd)])


@dataclass
class Blocks:
    search: tuple
    lock: tuple
    r: float
    cp: float
    cint: float
    prop_up: list
    prop_down: list
    int_up: list
    int_down: list
    vmid: list = None             # idle, by code
    preset_ohm: tuple = None      # chord resistance from each of PRESET_LEVELS


def filter_parts(low_re, high_im, int_low_im):
    """R from the conductance at LOW_HERTZ, Cp from the susceptance at
    HIGH_HERTZ and Cint from the susceptance at LOW_HERTZ."""
    for name, value in (("proportional conductance", low_re),
                        ("proportional susceptance", high_im),
                        ("integral susceptance", int_low_im)):
        if not (np.isfinite(value) and value > 0):
            raise spice.SpiceError(f"{name} {value} is not positive")
    return (1.0 / low_re, high_im / (2 * np.pi * HIGH_HERTZ),
            int_low_im / (2 * np.pi * LOW_HERTZ))


def idle_vmid(levels, codes, vdd):
    """vmid of the bias block with both pumps idle, by code (the others
    interpolated). The steering switches return the idle currents to vmid,
    so their mismatch moves it with the code. Every level must lie within
    VMID_SPREAD of vdd/2."""
    levels = np.asarray(levels, dtype=float)
    if levels.size != len(codes) or levels.size == 0:
        raise spice.SpiceError(f"{levels.size} vmid levels for codes {list(codes)}")
    if not (np.all(np.isfinite(levels))
            and np.all(np.abs(levels - 0.5 * vdd) <= VMID_SPREAD * vdd)):
        raise spice.SpiceError(f"vmid {levels} V lies more than {100 * VMID_SPREAD:g} % of "
                               f"vdd from vdd/2 = {0.5 * vdd:.4f} V")
    return [float(np.interp(code, codes, levels)) for code in range(8)]


def measure_blocks(corner, codes=CODES, idle=True, lock=True, preset=False):
    """Window taps, filter parts, pump currents of CODES (None for every
    other code) and idle vmid at CORNER. Without IDLE the idle vmid is left
    out, without LOCK the lock window's taps, and with PRESET the preset
    switch's resistance is added."""
    directory = corner.directory / "blocks"
    text = spice.run(blocks_deck(corner, codes, idle, lock, preset), "blocks", directory)
    nodeset = directory / "blocks.nodeset"
    nodeset.write_text("\n".join(nodeset_lines((directory / "nodes.txt").read_text(), "")) + "\n")
    text += spice.run(filters_deck(corner, nodeset), "filters", corner.directory / "filters")
    found = spice.values(text)
    needed = ["search_high", "search_low", "prop_low_re", "prop_high_im", "int_low_im"]
    needed += ["lock_high", "lock_low"] if lock else []
    needed += [f"vmid_idle_c{code}" for code in codes] if idle else []
    needed += [f"{kind}_{state}_c{code}" for kind in ("prop", "int", "vmid")
               for state in pump.STATES for code in codes]
    needed += [f"preset_{state}_{kind}{index}" for state in ("on", "off")
               for kind in ("i", "vmid") for index in range(2)] if preset else []
    missing = [name for name in needed if name not in found]
    if missing:
        raise spice.SpiceError(f"blocks run printed no {missing}")
    r, cp, cint = filter_parts(found["prop_low_re"], found["prop_high_im"],
                               found["int_low_im"])

    hold = 0.5 * corner.vdd
    currents = {}
    for kind in ("prop", "int"):
        for state in pump.STATES:
            row = []
            for code in codes:
                driven = pump.pump_current([hold], [found[f"{kind}_{state}_c{code}"]],
                                           [found[f"vmid_{state}_c{code}"]], state,
                                           r if kind == "prop" else None)
                row.append(float(driven[0]))
            if np.any(np.array(row) <= 0) or np.any(np.diff(row) <= 0):
                raise spice.SpiceError(f"{kind} {state} current does not rise with the code: "
                                       f"{np.round(np.array(row) * 1e6, 2)} uA")
            measured = dict(zip(codes, row))
            currents[(kind, state)] = [measured.get(code) for code in range(8)]
    vmid = None
    if idle:
        vmid = idle_vmid([found[f"vmid_idle_c{code}"] for code in codes], codes, corner.vdd)
    ohms = None
    if preset:
        ohms = tuple(float(value) for value in preset_resistance(
            [level * corner.vdd for level in PRESET_LEVELS],
            *([found[f"preset_{state}_{kind}{index}"] for index in range(2)]
              for state, kind in (("on", "vmid"), ("on", "i"), ("off", "i")))))
    blocks = Blocks(search=(found["search_low"], found["search_high"]),
                    lock=(found["lock_low"], found["lock_high"]) if lock else None,
                    r=r, cp=cp, cint=cint,
                    prop_up=currents[("prop", "up")], prop_down=currents[("prop", "down")],
                    int_up=currents[("int", "up")], int_down=currents[("int", "down")],
                    vmid=vmid, preset_ohm=ohms)
    log(f"blocks: search window {blocks.search[0]:.4f} to {blocks.search[1]:.4f} V"
        + (f", lock window {blocks.lock[0]:.4f} to {blocks.lock[1]:.4f} V" if lock else "")
        + f", R {r / 1e3:.3f} kohm, Cp {cp * 1e15:.1f} fF, Cint {cint * 1e12:.3f} pF")
    if preset:
        log("  preset switch " + ", ".join(f"{ohm:.1f} ohm from {level:.2f} vdd"
                                          for ohm, level in zip(ohms, PRESET_LEVELS)))
    for code in sorted(codes):
        log(f"  code {code}: prop up "
            f"{blocks.prop_up[code] * 1e6:6.2f} down {blocks.prop_down[code] * 1e6:6.2f} uA, "
            f"int up {blocks.int_up[code] * 1e6:5.3f} down {blocks.int_down[code] * 1e6:5.3f} uA"
            + (f", vmid {blocks.vmid[code]:.6f} V" if idle else ""))
    return blocks


# ---------------------------------------------------------------------------
# Detector reset and comparator delay: the pump and comparator benches' runs
# ---------------------------------------------------------------------------
def model_delays(pulse, decisions):
    """Reset gate and latch clock delays (s) of the model from the measured
    reset pulse and the comparators' clock-to-output delays (the latest
    counts), less the model's own delays in the same paths."""
    decisions = np.asarray(decisions, dtype=float)
    if decisions.size == 0 or not np.all(np.isfinite(decisions)) or not np.isfinite(pulse):
        raise spice.SpiceError(f"reset pulse {pulse} s, comparator delays {decisions} s")
    reset = pulse - deck.RESET_PATH
    delay = float(decisions.max()) - deck.LATCH_PATH
    if reset <= 0 or delay <= 0 or decisions.min() <= 0:
        raise spice.SpiceError(f"reset pulse {pulse * 1e12:.1f} ps or comparator delays "
                               f"{np.round(decisions * 1e12, 1)} ps are too short for the "
                               "model's own gates")
    return reset, delay


def tap_resolution(trips, spacing=comparator.RESOLUTION_MV * 1e-3):
    """Distance (V) from a search tap within which the comparators cannot
    be said to decide either way: the largest measured trip point against
    its tap (TRIPS, V), and half of SPACING, the widest spacing of the
    comparator bench's samples between which a trip is placed at their
    midpoint."""
    trips = np.asarray(trips, dtype=float)
    if trips.size == 0 or not np.all(np.isfinite(trips)):
        raise spice.SpiceError(f"comparator trip points {trips} V")
    if not (np.isfinite(spacing) and spacing > 0):
        raise spice.SpiceError(f"comparator sample spacing {spacing} V is not positive")
    return float(np.max(np.abs(trips)) + 0.5 * spacing)


def measure_timing(corner):
    """Reset pulse from the pump bench's static run at RESET_RUN, and the
    comparator bench's clock-to-output delay and trip points in
    COMPARATOR_RUNS, each from its bench's own deck, start from a supply
    ramp and reader. Returns the reset and latch delays and the trip
    points (V from the taps)."""
    code, level = RESET_RUN
    name = f"static_c{code}_v{int(round(level * 100))}"
    with ThreadPoolExecutor(max_workers=2) as pool:
        static = pool.submit(start.run, pump.static_deck(corner, code, level), name,
                             corner.directory / name, sys.stderr)
        windows = [pool.submit(comparator.window, corner, wide, sys.stderr)
                   for wide in COMPARATOR_RUNS]
        static.result()
        readings = [future.result() for future in windows]
    decisions = [decision for _, _, decision in readings]
    trips = [trip for high, low, _ in readings for trip in (high, low)]
    _, pulse, _, _ = pump.static_result(corner, corner.directory / name)
    reset, delay = model_delays(pulse, decisions)
    log(f"reset pulse {pulse * 1e12:.1f} ps ({name}), comparator delay "
        + ", ".join(f"{d * 1e12:.1f} ps ({wide})" for d, wide in zip(decisions, COMPARATOR_RUNS))
        + ", trips " + ", ".join(f"{high * 1e3:+.3f} and {low * 1e3:+.3f} mV ({wide})"
                                 for (high, low, _), wide in zip(readings, COMPARATOR_RUNS)))
    return reset, delay, trips


# ---------------------------------------------------------------------------
# Ring runs from a stored operating point
# ---------------------------------------------------------------------------
# The operating point of the bias block and ring takes about 700 Newton
# iterations from scratch (dynamic gmin stepping), a fifth of a short ring
# run. A short run of band 0 stores its solution, and every later ring run
# starts Newton there, which converges in about 40 iterations at any band,
# level and temperature to the same point. A stored point with band bits
# set does not serve band 0, because the nodes inside the band switches
# then sit far from where they settle with the bits clear.
_nodesets = set()


def nodeset(corner):
    """Path of the .nodeset lines of the ring deck at CORNER, made once."""
    path = corner.directory / "nodeset" / "ring.nodeset"
    if path in _nodesets:
        return path
    vmid = 0.5 * corner.vdd
    (text, name, directory), _ = vco_range.job(
        corner, "nodeset", 0, [vmid], [0.0], vco_range.planned_ghz(0, 0.5),
        vco_range.planned_ghz(0, 0.5), None)
    control = text.index("\n.control\n")
    spice.run(text[:control] + "\n.control\ntran 0.1p 0.2p 0 0.1p\nwrnodev nodes.txt\n"
              "echo tarvik_run_complete\n.endc\n.end\n", name, path.parent)
    lines = nodeset_lines((path.parent / "nodes.txt").read_text(), text)
    if len(lines) < 10:
        raise spice.SpiceError(f"the ring's operating point holds {len(lines)} nodes")
    path.write_text("\n".join(lines) + "\n")
    _nodesets.add(path)
    return path


def nodeset_lines(nodes, deck_text):
    """.nodeset lines from wrnodev's .ic lines in NODES, without the nodes
    that DECK_TEXT holds by .ic, since those are held in every run."""
    held = {node.lower() for node in
            re.findall(r"^\.ic\s+(v\([^)]*\))", deck_text, re.MULTILINE | re.IGNORECASE)}
    lines = []
    for line in nodes.splitlines():
        match = re.match(r"\.ic\s+(v\([^)]*\))\s*=\s*(\S+)", line)
        if match and match.group(1).lower() not in held:
            lines.append(f".nodeset {match.group(1)}={match.group(2)}")
    return lines


def ring_job(corner, run):
    """vco_range job of RUN, starting from the stored operating point."""
    (text, name, directory), spans = vco_range.job(corner, *run)
    control = text.index("\n.control\n")
    text = text[:control] + f"\n.include {nodeset(corner)}" + text[control:]
    return (text, name, directory), spans


def simulate(corner, runs):
    """vco_range.simulate from the stored operating point."""
    return vco_range.simulate(corner, runs, ring_job)


# ---------------------------------------------------------------------------
# Ring: band curves, temperature slope, Kp and Ki
# ---------------------------------------------------------------------------
def seed(corner):
    """The stored operating point as {node: volts}."""
    found = {}
    for line in nodeset(corner).read_text().splitlines():
        match = re.match(r"\.nodeset\s+v\(([^)]*)\)\s*=\s*(\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def restarted(corner, groups):
    """vco_range.run_groups from the stored operating point. GROUPS are
    (name, band, temp, {key: (vint V, vprop offset V, step ps, stop ns,
    periods)})."""
    start = seed(corner)
    return vco_range.run_groups(corner, groups, {group[2]: start for group in groups})


def level_runs(corner, runs):
    """Restarted runs (name, band, temp, fractions of vdd, slowest expected
    GHz at each) and {name: [GHz, ...]}. The time step is the one a stepped
    run over the same fractions takes, 50 a cycle of the band plan at the
    highest."""
    groups = []
    for name, band, temp, fractions, rates in runs:
        step = vco_range.step_ps_for(vco_range.planned_ghz(band, max(fractions)))
        groups.append((name, band, temp, {
            fraction: (fraction * corner.vdd, 0.0, step,
                       vco_range.window_stop_ns(rate, vco_range.PERIODS), vco_range.PERIODS)
            for fraction, rate in zip(fractions, rates)}))
    found = restarted(corner, groups)
    return {name: [found[name][fraction][0] for fraction in fractions]
            for name, _, _, fractions, _ in runs}


def slowest_rates(corner, curves, bands, fractions):
    """Slowest expected rate in GHz of each band at each fraction: the band
    plan scaled by the measured bands' own share of it at that fraction
    (interpolated over the bands, the end bands' share beyond them), less
    NEIGHBOUR_SHARE, or SLOW_SHARE of the plan when nothing is measured."""
    vmid = 0.5 * corner.vdd
    measured = sorted(curves)
    rates = {}
    for band in bands:
        row = []
        for fraction in fractions:
            plan = vco_range.planned_ghz(band, fraction)
            if not measured:
                row.append(vco_range.SLOW_SHARE * plan)
                continue
            x = fraction * corner.vdd - vmid
            shares = [np.polynomial.polynomial.polyval(x, curves[known]) * 1e-9
                      / vco_range.planned_ghz(known, fraction) for known in measured]
            row.append(vco_range.NEIGHBOUR_SHARE * plan * float(np.interp(band, measured, shares)))
        rates[band] = row
    return rates


def fit_cubic(x, hertz):
    """Cubic coefficients, lowest first, through the points in the least squares."""
    x = np.asarray(x, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if x.size < 4 or x.size != hertz.size:
        raise spice.SpiceError(f"{x.size} levels and {hertz.size} frequencies for a cubic")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(hertz))):
        raise spice.SpiceError("a level or a frequency is not finite")
    if np.any(np.diff(hertz) <= 0):
        raise spice.SpiceError(f"frequency does not rise with vint: {hertz / 1e9} GHz")
    coefficients = np.polynomial.polynomial.polyfit(x, hertz, 3)
    spread = np.max(np.abs(np.polynomial.polynomial.polyval(x, coefficients) - hertz) / hertz)
    if spread > CURVE_SPREAD:
        raise spice.SpiceError(f"cubic misses a band point by {100 * spread:.2f} %")
    return tuple(float(c) for c in coefficients)


def band_curves(corner, bands, known=None):
    """Cubic in x = vint - vmid for each band at the corner's temperature.
    Windows are sized from the KNOWN curves, or with none known from the
    end bands, which run first with windows sized from the plan alone."""
    vmid = 0.5 * corner.vdd
    bands = sorted(bands)
    x = [f * corner.vdd - vmid for f in LEVELS]
    curves = dict(known or {})
    rounds = [bands] if curves else [sorted({bands[0], bands[-1]}), bands[1:-1]]
    found = {}
    for batch in rounds:
        if not batch:
            continue
        rates = slowest_rates(corner, curves, batch, LEVELS)
        sweep = level_runs(corner, [(f"curve_b{band:02d}", band, None, LEVELS, rates[band])
                                   for band in batch])
        for band in batch:
            hertz = np.array(sweep[f"curve_b{band:02d}"]) * 1e9
            found[band] = curves[band] = fit_cubic(x, hertz)
            log(f"band {band:2d}: " + " ".join(f"{h / 1e9:6.3f}" for h in hertz) + " GHz at "
                + " ".join(f"{f:.2f}" for f in LEVELS) + " vdd")
    return found


def holding_bands(curves, target, vmid, window):
    """Measured bands whose search window holds TARGET."""
    return [band for band, coefficients in curves.items()
            if vint_for(coefficients, target, window[0] - vmid, window[1] - vmid) is not None]


def wanted_bands(curves, vmid, window):
    """Bands the runs can meet: every band from START_BAND to each band that
    holds a target, and one more beyond either end, so that the last band
    wanted is one that does not hold the target. A target that no measured
    band holds reaches out past the measured bands by one band more than
    the band spacings at vmid by which it lies beyond them."""
    measured = sorted(curves)
    centre = np.array([curves[band][0] for band in measured])
    spacing = float(np.median(np.diff(centre))) if len(measured) > 1 else 0.0
    ends = [START_BAND]
    for target in targets().values():
        holding = holding_bands(curves, target, vmid, window)
        if holding:
            ends += [min(holding), max(holding)]
        elif spacing <= 0:
            raise spice.SpiceError("band curves do not rise from band to band")
        elif target > centre[-1]:
            ends.append(measured[-1] + int(np.ceil((target - centre[-1]) / spacing)) + 1)
        elif target < centre[0]:
            ends.append(measured[0] - int(np.ceil((centre[0] - target) / spacing)) - 1)
        else:
            raise spice.SpiceError(f"no measured band holds {target / 1e9:.3f} GHz in the "
                                   "search window, although the bands span it")
    low, high = min(ends) - 1, max(ends) + 1
    return set(range(max(low, 0), min(high, deck.BANDS - 1) + 1))


def needed_curves(corner, window):
    """Band curves of the bands the runs can meet, measured in rounds from
    FIRST_BANDS until no wanted band is missing. The bands outside carry no
    curve, and the model bench fails a run that enters one."""
    vmid = 0.5 * corner.vdd
    curves = {}
    wanted = set(FIRST_BANDS)
    for _ in range(BAND_ROUNDS):
        missing = sorted(wanted - set(curves))
        if not missing:
            break
        curves.update(band_curves(corner, missing, curves))
        wanted = wanted_bands(curves, vmid, window)
    else:
        if wanted - set(curves):
            raise spice.SpiceError(f"bands {sorted(wanted - set(curves))} still wanted after "
                                   f"{BAND_ROUNDS} rounds")
    log(f"band curves measured: {sorted(curves)}")
    return curves


def filled(curves):
    """Sixteen curves for the ring, each band without a measurement taking
    the nearest measured band's curve. No run may use those (see
    benches.model.unmeasured_visits)."""
    measured = sorted(curves)
    return [curves[band] if band in curves
            else curves[min(measured, key=lambda known: (abs(known - band), known))]
            for band in range(deck.BANDS)]


def band_slopes(corner, curves, bands):
    """Relative temperature slope, quadratic in x, of each of BANDS below
    and above the corner's temperature, as {band: (cold, hot)}. Windows are
    sized from the band's curve at the corner, less OTHER_SHARE. A side
    with no extreme beyond the corner's temperature takes the other side's
    slope, which no run uses."""
    vmid = 0.5 * corner.vdd
    x = np.array([f * corner.vdd - vmid for f in SLOPE_LEVELS])
    others = [t for t in EXTREMES if abs(t - corner.temp) > 0.5]
    if not others:
        raise spice.SpiceError(f"no temperature extreme lies beyond {corner.temp:g} C")
    runs = [(f"slope_b{band:02d}_t{int(temp)}", band, temp, SLOPE_LEVELS,
             [vco_range.OTHER_SHARE * h * 1e-9
              for h in np.polynomial.polynomial.polyval(x, curves[band])])
            for temp in others for band in sorted(set(bands))]
    sweep = level_runs(corner, runs)
    found = {}
    for band in sorted(set(bands)):
        sides = {}
        for temp in others:
            hertz = np.array(sweep[f"slope_b{band:02d}_t{int(temp)}"]) * 1e9
            base = np.polynomial.polynomial.polyval(x, curves[band])
            alpha = (hertz / base - 1) / (temp - corner.temp)
            sides["cold" if temp < corner.temp else "hot"] = tuple(
                float(c) for c in np.polyfit(x, alpha, 2)[::-1])
            log(f"band {band:2d} at {temp:g} C: " + " ".join(f"{h / 1e9:6.3f}" for h in hertz)
                + f" GHz, slope {1e6 * np.mean(alpha):.0f} ppm/C")
        found[band] = (sides.get("cold", sides.get("hot")), sides.get("hot", sides.get("cold")))
    return found


# ---------------------------------------------------------------------------
# Band search of the logic
# ---------------------------------------------------------------------------
def search_end(frequency, known, target, low, high, start=START_BAND):
    """Band in which the logic's search for TARGET (Hz) ends. From START
    the band steps up while its frequency at the upper tap (x = HIGH) lies
    below the target and down while its frequency at the lower tap (x =
    LOW) lies above it, and the search ends in the first band whose window
    holds the target. FREQUENCY(band, x) is in Hz and KNOWN holds the bands
    that it has curves for."""
    band, step = start, 0
    for _ in range(deck.BANDS):
        if band not in known:
            raise spice.SpiceError(f"the search for {target / 1e9:.3f} GHz reaches band "
                                   f"{band}, which has no measured curve")
        bottom, top = frequency(band, low), frequency(band, high)
        if bottom <= target <= top:
            return band
        turn = 1 if target > top else -1
        if step and turn != step:
            raise spice.SpiceError(f"no band holds {target / 1e9:.3f} GHz in the search "
                                   f"window: it lies between bands {band - step} and {band}")
        if not 0 <= band + turn < deck.BANDS:
            raise spice.SpiceError(f"the search for {target / 1e9:.3f} GHz steps past band "
                                   f"{band}, the last")
        band, step = band + turn, turn
    raise spice.SpiceError(f"the search for {target / 1e9:.3f} GHz takes more than "
                           f"{deck.BANDS} bands")


def search_band(curves, target, vmid, window):
    """Band where the search for TARGET ends at the curves' temperature,
    and the vint that holds TARGET there."""
    low, high = window[0] - vmid, window[1] - vmid
    band = search_end(lambda known, x: np.polynomial.polynomial.polyval(x, curves[known]),
                      curves, target, low, high)
    x = vint_for(curves[band], target, low, high)
    if x is None:
        raise spice.SpiceError(f"band {band} has no vint for {target / 1e9:.3f} GHz")
    return band, vmid + x


def drift_bands(ring, known, starts, window, measure, rounds=SLOPE_ROUNDS):
    """Band where the search ends at each start of a drift run, with the
    curves of RING moved to the start temperature by that band's own slope.
    STARTS maps (ratio, temperature C) to a target (Hz), WINDOW gives the
    search taps in x and MEASURE(bands) returns {band: (cold, hot)}. The
    first guess of each start is its band at the curves' temperature. Each
    round measures the slopes of the guessed bands and moves the guesses to
    the bands reached, until none moves. Returns the bands by start and
    every slope measured."""
    low, high = window

    def reached(start, ring, temp):
        return search_end(lambda band, x: ring.frequency(band, x, temp), known,
                          starts[start], low, high)

    bands = {start: reached(start, ring, ring.tfit) for start in starts}
    slopes = {}
    for _ in range(rounds):
        missing = sorted(set(bands.values()) - set(slopes))
        if missing:
            slopes.update(measure(missing))
        moved = {start: reached(start, ring.with_slope(*slopes[band]), start[1])
                 for start, band in bands.items()}
        for (ratio, temp), band in sorted(moved.items()):
            log(f"N = {ratio} at {temp:g} C: band {band} with the slope of band "
                f"{bands[(ratio, temp)]}")
        if moved == bands:
            return bands, slopes
        bands = moved
    raise spice.SpiceError(f"the bands reached at the start temperatures still move after "
                           f"{rounds} rounds: {bands}")


def search_ends(frequency, known, target, low, high, margin, start=START_BAND):
    """Bands in which the search for TARGET can end when each comparator
    trips anywhere within MARGIN (V) of its tap, in rising order: every band
    from the one reached with the window widened by MARGIN to the one
    reached with it narrowed by MARGIN. A single band unless the target's
    vint lies within MARGIN of a tap in a band that the search decides on.
    Arguments as for search_end."""
    if not 0 <= margin < 0.5 * (high - low):
        raise spice.SpiceError(f"tap margin {margin * 1e3:.3f} mV for a window of "
                               f"{(high - low) * 1e3:.1f} mV")
    try:
        early = search_end(frequency, known, target, low - margin, high + margin, start)
        late = search_end(frequency, known, target, low + margin, high - margin, start)
    except spice.SpiceError as problem:
        raise spice.SpiceError(f"with the taps {margin * 1e3:.2f} mV to either side, "
                               f"{problem}") from None
    return tuple(range(min(early, late), max(early, late) + 1))


def near_tap_bands(ring, known, starts, window, bands, slopes, margin):
    """Other bands in which the search at each start of a drift run can end,
    {start: (band, ...)}, with RING's curves moved by the slopes of the
    start's band (BANDS, from drift_bands, and SLOPES). A start whose
    target lies farther than MARGIN from every tap that its search decides
    on has none."""
    low, high = window
    found = {}
    for start, band in sorted(bands.items()):
        moved = ring.with_slope(*slopes[band])
        ends = search_ends(lambda other, x: moved.frequency(other, x, start[1]), known,
                           starts[start], low, high, margin)
        if band not in ends:
            raise spice.SpiceError(f"band {band} of N = {start[0]} at {start[1]:g} C lies "
                                   f"outside the bands {list(ends)} that the search can end in")
        others = tuple(other for other in ends if other != band)
        if others:
            log(f"N = {start[0]} at {start[1]:g} C: the target lies within "
                f"{margin * 1e3:.2f} mV of a search tap, so the search can end in band "
                + " or ".join(map(str, ends)))
        found[start] = others
    return found


def drift_fits(ring, known, starts, window, measure, margin):
    """{start: (band, (cold, hot), {other: (cold, hot)})} of the drift runs,
    with the band of drift_bands, its slopes and those of the other bands
    that near_tap_bands finds within MARGIN of a tap, and every slope
    measured. The other bands' slopes are measured only for a start near
    a tap, since the model bench runs on them only when the run locks
    there."""
    bands, found = drift_bands(ring, known, starts, window, measure)
    others = near_tap_bands(ring, known, starts, window, bands, found, margin)
    missing = sorted({band for more in others.values() for band in more} - set(found))
    if missing:
        found.update(measure(missing))
    drifts = {start: (band, found[band], {other: found[other] for other in others[start]})
              for start, band in bands.items()}
    return drifts, found


def vint_for(coefficients, target, low, high):
    """x in LOW..HIGH where the cubic reaches TARGET, or None."""
    values = np.polynomial.polynomial.polyval([low, high], coefficients)
    if not values[0] <= target <= values[1]:
        return None
    roots = np.polynomial.polynomial.polyroots(
        (coefficients[0] - target,) + tuple(coefficients[1:]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and low - 1e-9 <= r.real <= high + 1e-9]
    return min(real, key=abs) if real else None


def restarted_gains(corner, points):
    """vco_range.ring_gains at each (band, vint, target) of POINTS, every
    window restarted from the stored operating point."""
    return vco_range.ring_gains(corner, points, {None: seed(corner)})


# ---------------------------------------------------------------------------
# Counter
# ---------------------------------------------------------------------------
def low_periods(time_points, fb, level, period, start):
    """Low time of the last whole divided period after START, in input periods."""
    rises = measure.crossings(time_points, fb, level, "rise")
    rises = rises[rises > start]
    if rises.size < 2:
        raise spice.SpiceError(f"{rises.size} divided edges after {start * 1e9:.2f} ns")
    falls = measure.crossings(time_points, fb, level, "fall")
    falls = falls[(falls > rises[-2]) & (falls < rises[-1])]
    if falls.size != 1:
        raise spice.SpiceError(f"{falls.size} falling edges in the last divided period")
    return float((rises[-1] - falls[0]) / period)


def counter_high(corner):
    """High share of the divided clock at each ratio. The counter holds its
    output low for one period of div2 at every ratio, so the low time is
    measured once, at N = 8 and 5 GHz, in input periods."""
    frequency = 5e9
    # two whole divided periods after the first rising edge
    if not divider.count_run(corner, frequency, RATIO_CODE[8], sys.stderr,
                             periods=2 * 8 + COUNT_LEAD):
        raise spice.SpiceError("the counter does not count 8 at 5 GHz")
    name = f"count_{frequency / 1e9:g}ghz_n8"
    time_points, (_, _, fb, _) = divider.waveform(corner.directory / name / "wave.txt")
    low = low_periods(time_points, fb, 0.5 * corner.vdd, 1 / frequency, divider.CLOCK_START)
    if not 1.0 < low < 4.0:
        raise spice.SpiceError(f"the divided clock is low for {low:.2f} input periods, "
                               "not about two")
    shares = {ratio: 1 - low / ratio for ratio in deck.RATIOS}
    log(f"counter low for {low:.3f} input periods: high share " +
        ", ".join(f"N = {n}: {100 * s:.1f} %" for n, s in shares.items()))
    return shares


# ---------------------------------------------------------------------------
# Whole fit
# ---------------------------------------------------------------------------
def fit(corner):
    """Model of CORNER from its own block runs, the operating points, their
    gains, and {(ratio, start temperature): (band, (cold, hot), others)},
    the band where each drift run's search ends, that band's slopes and
    {band: (cold, hot)} of the other bands it can end in near a tap."""
    vmid = 0.5 * corner.vdd
    spent = children_cpu()
    def took(stage):
        nonlocal spent
        log(f"fit {stage}: {children_cpu() - spent:.0f} s of ngspice cpu")
        spent = children_cpu()
    blocks = measure_blocks(corner, USED_CODES, idle=False, preset=True)
    reset, delay, trips = measure_timing(corner)

    # The circuit's comparators trip this far from the taps that the model
    # holds, so within it the search rule cannot name a drift start's band
    # and the model bench's own run decides between the bands it can reach.
    resolution = tap_resolution(trips)
    log(f"search tap resolution {resolution * 1e3:.2f} mV")
    took("blocks, detector and comparators")
    curves = needed_curves(corner, blocks.search)
    took("band curves")
    points = {}
    for ratio, target in targets().items():
        band, vint = search_band(curves, target, vmid, blocks.search)
        points[ratio] = (band, vint, target)
        log(f"N = {ratio}: band {band}, vint {vint:.4f} V")
    measured = restarted_gains(corner, points)
    took("gains")
    kp = {ratio: measured[ratio].kp for ratio in points}
    for ratio in points:
        gains = measured[ratio]
        log(f"N = {ratio}: {gains.hertz / 1e9:.4f} GHz, Kp {gains.kp / 1e9:.3f} GHz/V, "
            f"Ki {gains.ki / 1e9:.3f} GHz/V")
    high = counter_high(corner)
    took("counter")

    # slopes of the bands the drift runs start in
    flat = (0.0, 0.0, 0.0)
    ring = deck.Ring(curves=filled(curves), kp=kp, tfit=corner.temp,
                     cold={8: flat, 16: flat}, hot={8: flat, 16: flat}, high=high)
    starts = {(ratio, temp): targets()[ratio] for ratio in DRIFT_RATIOS for temp in EXTREMES}
    drifts, found = drift_fits(ring, set(curves), starts,
                               (blocks.search[0] - vmid, blocks.search[1] - vmid),
                               lambda missing: band_slopes(corner, curves, missing), resolution)
    took("temperature slopes")
    ring = replace(ring, cold={ratio: found[points[ratio][0]][0] for ratio in (8, 16)},
                   hot={ratio: found[points[ratio][0]][1] for ratio in (8, 16)})
    pumps = deck.Pumps(prop_up=blocks.prop_up, prop_down=blocks.prop_down,
                       int_up=blocks.int_up, int_down=blocks.int_down, r=blocks.r,
                       cp=blocks.cp, cint=blocks.cint, reset=reset,
                       preset_ohm=float(np.mean(blocks.preset_ohm)),
                       preset_note=preset_note(blocks.preset_ohm, corner))
    window = deck.Window(search=blocks.search, lock=blocks.lock, delay=delay)
    model = deck.Model(name=corner.name, vdd=corner.vdd, temp=corner.temp, ring=ring,
                       pumps=pumps, window=window, measured_bands=tuple(sorted(curves)))
    return model, points, measured, drifts


def preset_note(ohms, corner):
    return (f"mean of {' and '.join(f'{ohm:.1f}' for ohm in ohms)} ohm, the chord from vint "
            f"held at {' and '.join(f'{level:g}' for level in PRESET_LEVELS)} vdd to the bias "
            f"block's vmid with both pumps idle (blocks run at {corner.name})")


def loop_at(model, ratio, kp, ki, codes=None, delay=0.5):
    """Closed-form loop at one operating point with the measured pump currents."""
    prop, integral = codes if codes else (deck.DEFAULT_CODES[ratio],) * 2
    return loop.LoopParameters(ip=model.pumps.prop(prop), ii=model.pumps.integral(integral),
                               r=model.pumps.r, cp=model.pumps.cp, cint=model.pumps.cint,
                               kp=kp, ki=ki, n=ratio, fref=deck.FREF, delay=delay)
