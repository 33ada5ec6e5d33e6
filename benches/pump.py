# ---------------------------------------------------------------------------
# pump.py  Phase detector and charge pumps on the bias block
# ---------------------------------------------------------------------------

import resource
import sys

import numpy as np

from tarvik import measure, spice, start

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
TREF_NS       = 3.2            # 312.5 MHz
EDGE_PS       = 18             # clock source edges
SOURCE_OHM    = 300            # clock source impedance
START_NS      = 0.4            # first reference edge
CODES         = (3, 7)
WINDOW        = (0.30, 0.70)   # lock window, share of vdd
SWEEP_POINTS  = 9
HOLD_LEVELS   = (0.30, 0.50, 0.70)
OFFSETS_PS    = (0.0, -10.0, 10.0)
SETTLE_CYCLES = (1, 0, 0)      # cycles before each measured cycle
STEP_PS       = 1
MAX_STEP_PS   = 20
CHARGE_TOLERANCE = 1e-18
PRESET_AT_NS  = 1.0
PRESET_STOP_NS = 30.0
PRESET_STEP_PS = 50
PRESET_BAND   = 5e-3
CINT          = 7.5e-12
RPROP         = 12e3
WORKERS       = 2


def log(text):
    print(text, file=sys.stderr)


# ---------------------------------------------------------------------------
# Deck parts
# ---------------------------------------------------------------------------
def code_sources(prefix, code, vdd):
    return "\n".join(f"V{prefix}{k}  {prefix}{k}  0  {((code >> k) & 1) * vdd:.4f}"
                     for k in range(3))


def common(corner, title, preamble=None, tolerance=CHARGE_TOLERANCE):
    """Supply, bias block and the wire loads of the nets between blocks, after
    PREAMBLE (the corner's model and cells unless given).

    The default charge tolerance of 1e-14 C hides every femtofarad node from
    the truncation error, so the step used to be held by a 5 ps maximum. At
    1e-18 C the error control follows the detector's edges, and a 20 ps
    maximum step lands within 0.05 ps of a 1 ps reference run."""
    return f"""* {title}
{spice.preamble(corner) if preamble is None else preamble}
.option method=trap chgtol={tolerance:g}

Vdd   vdd  0  {corner.vdd:.4f}
Vwide wsrc 0  0
Rwide wsrc wide 500
Xbias vdd 0 wide nbias pbias nref vmid vth_high vth_low bias

* wire loads
Cwnref  nref     0 {{2f*wire_scale}}
Cwnbias nbias    0 {{2f*wire_scale}}
Cwpbias pbias    0 {{2f*wire_scale}}
Cwvmid  vmid     0 {{2f*wire_scale}}
Cwthhi  vth_high 0 {{2f*wire_scale}}
Cwthlo  vth_low  0 {{2f*wire_scale}}
Cwup    up       0 {{1f*wire_scale}}
Cwupb   upb      0 {{1f*wire_scale}}
Cwdn    dn       0 {{1f*wire_scale}}
Cwdnb   dnb      0 {{1f*wire_scale}}
Cwvprop vprop    0 {{1f*wire_scale}}
Cwvint  vint     0 {{1f*wire_scale}}
Cwwide  wide     0 {{1f*wire_scale}}
"""


def pumps(vdd, prop_code, int_code):
    return f"""{code_sources("pc", prop_code, vdd)}
{code_sources("ic", int_code, vdd)}
Xprop vdd 0 nref up upb dn dnb pc0 pc1 pc2 vmid vprop cp_prop
Xint  vdd 0 nref up upb dn dnb ic0 ic1 ic2 preset vmid vint cp_int
"""


# ---------------------------------------------------------------------------
# Pump currents, DC sweeps of the held output
# ---------------------------------------------------------------------------
STATES = {"up": (1, 0), "down": (0, 1)}


def sweep_deck(corner):
    """Every dc sweep starts from a fresh operating point, where Newton from
    the ramp's nodeset fails at every corner and gmin stepping succeeds. The
    deck therefore skips the direct Newton try of the operating point and
    bounds the first try at each point to 20 iterations (itl2). The later
    points converge within 8, and at a bound of 5 every one of them fell
    back to gmin stepping."""
    vdd = corner.vdd
    low, high = (f * vdd for f in WINDOW)
    step = (high - low) / (SWEEP_POINTS - 1)
    runs = []
    for code in CODES:
        for state, (up, down) in STATES.items():
            runs.append(f"""alter Vpc0 {((code >> 0) & 1) * vdd:.4f}
alter Vpc1 {((code >> 1) & 1) * vdd:.4f}
alter Vpc2 {((code >> 2) & 1) * vdd:.4f}
alter Vic0 {((code >> 0) & 1) * vdd:.4f}
alter Vic1 {((code >> 1) & 1) * vdd:.4f}
alter Vic2 {((code >> 2) & 1) * vdd:.4f}
alter Vup  {up * vdd:.4f}
alter Vupb {(1 - up) * vdd:.4f}
alter Vdn  {down * vdd:.4f}
alter Vdnb {(1 - down) * vdd:.4f}
dc Vholdp {low:.5f} {high + step / 2:.5f} {step:.5f}
wrdata prop_{state}_c{code}.dat i(Vholdp) v(vmid)
dc Vholdi {low:.5f} {high + step / 2:.5f} {step:.5f}
wrdata int_{state}_c{code}.dat i(Vholdi) v(vmid)""")
    body = "\n".join(runs)
    return f"""{common(corner, "pump currents")}
Vup    up     0  0
Vupb   upb    0  {vdd:.4f}
Vdn    dn     0  0
Vdnb   dnb    0  {vdd:.4f}
Vpre   preset 0  0
Vholdp vprop  0  {0.5 * vdd:.5f}
Vholdi vint   0  {0.5 * vdd:.5f}
{pumps(vdd, 0, 0)}
.control
option noopiter itl2=20
{body}
echo tarvik_run_complete
.endc
.end
"""


def pump_current(voltage, source_current, vmid, state, resistance=None):
    """Current that the pump drives into its output, positive for up.

    SOURCE_CURRENT is ngspice's branch current of the holding source, which
    flows from the output node into the source. A filter resistor to vmid
    takes its share first."""
    if state not in STATES:
        raise spice.SpiceError(f"unknown pump state {state!r}")
    current = np.asarray(source_current, dtype=float)
    if resistance is not None:
        current = current + (np.asarray(voltage) - np.asarray(vmid)) / resistance
    return current if state == "up" else -current


def mismatch_pct(up, down):
    """Worst |Iup - Idn| over their mean, in per cent, across paired points."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise spice.SpiceError("up and down sweeps differ in length or are empty")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise spice.SpiceError("a pump current is not finite")
    mean = 0.5 * (up + down)
    if np.any(mean <= 0):
        raise spice.SpiceError("a pump current is not flowing the right way")
    return float(np.max(np.abs(up - down) / mean) * 100.0)


def at_level(voltage, current, level):
    """CURRENT interpolated at LEVEL, which must lie inside the sweep."""
    voltage = np.asarray(voltage, dtype=float)
    if not voltage[0] <= level <= voltage[-1]:
        raise spice.SpiceError(f"{level:.4f} V lies outside the sweep")
    current = np.asarray(current, dtype=float)
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise spice.SpiceError("the sweep holds a value that is not finite")
    return float(np.interp(level, voltage, current))


def currents(corner, directory):
    """Pump currents at vmid and the worst up/down mismatch of each pump."""
    resistance = RPROP * corner.res_scale
    result = {}
    for pump in ("prop", "int"):
        mismatches = []
        for code in CODES:
            sweeps = {}
            for state in STATES:
                voltage, (current, vmid) = spice.read_wrdata(
                    directory / f"{pump}_{state}_c{code}.dat")
                if voltage.size != SWEEP_POINTS:
                    raise spice.SpiceError(f"{pump} {state} sweep has {voltage.size} points")
                sweeps[state] = pump_current(voltage, current, vmid, state,
                                             resistance if pump == "prop" else None)
            mismatches.append(mismatch_pct(sweeps["up"], sweeps["down"]))
            result[f"{pump}_c{code}"] = 0.5 * (at_level(voltage, sweeps["up"], vmid[0])
                                               + at_level(voltage, sweeps["down"], vmid[0]))
        result[f"{pump}_mismatch"] = float(spice.entries(mismatches, f"{pump} mismatch").max())
    return result


# ---------------------------------------------------------------------------
# Preset
# ---------------------------------------------------------------------------
def preset_deck(corner):
    vdd = corner.vdd
    return f"""{common(corner, "integral preset")}
Vup    up     0  0
Vupb   upb    0  {vdd:.4f}
Vdn    dn     0  0
Vdnb   dnb    0  {vdd:.4f}
Vpre   presrc 0  pulse(0 {vdd:.4f} {PRESET_AT_NS}n {EDGE_PS}p {EDGE_PS}p 100n 200n)
Rpre   presrc preset {SOURCE_OHM}
Cwpre  preset 0 {{1f*wire_scale}}
{pumps(vdd, 7, 7)}
.ic v(vint)={0.7 * vdd:.5f}
.control
tran 5p {PRESET_STOP_NS}n 0 {PRESET_STEP_PS}p
wrdata preset.dat v(preset) v(vint) v(vmid)
echo tarvik_run_complete
.endc
.end
"""


def settle_time(time, signal, target, band, start):
    """Time from START until SIGNAL - TARGET stays within BAND."""
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(signal, dtype=float) - np.asarray(target, dtype=float))
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise spice.SpiceError("the record holds a sample that is not finite")
    outside = np.flatnonzero((time >= start) & (error > band))
    if outside.size == 0:
        raise spice.SpiceError("signal was never outside the band after the start")
    last = outside[-1]
    if last + 1 >= time.size:
        raise spice.SpiceError("signal has not settled by the end of the run")
    return float(time[last + 1] - start)


# ---------------------------------------------------------------------------
# Static phase error and reset pulse
# ---------------------------------------------------------------------------
def schedule(fb_offsets=OFFSETS_PS, settle_cycles=SETTLE_CYCLES):
    """Measured cycles as (fb offset, cycle index), and the fb offset of
    every cycle in the run."""
    measured, offsets = [], []
    for offset, settle in zip(fb_offsets, settle_cycles):
        offsets += [offset] * (settle + 1)
        measured.append((offset, len(offsets) - 1))
    offsets.append(offsets[-1])
    return measured, offsets


def window(cycle):
    """Measuring window of a cycle in seconds. It opens a quarter cycle before
    the reference edge, where the pump has been idle for most of a cycle."""
    start = (START_NS + (cycle - 0.25) * TREF_NS) * 1e-9
    return start, start + TREF_NS * 1e-9


def clock_pwl(vdd, offsets_by_cycle, count):
    """PWL source with one rising and one falling edge a cycle."""
    edge = EDGE_PS * 1e-3
    points = ["0 0"]
    for k in range(count):
        shift = offsets_by_cycle[k] * 1e-3
        rise = START_NS + k * TREF_NS + shift
        fall = rise + TREF_NS / 2
        points += [f"{rise:.6f}n 0", f"{rise + edge:.6f}n {vdd:.4f}",
                   f"{fall:.6f}n {vdd:.4f}", f"{fall + edge:.6f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def static_stop_ns(fb_offsets=OFFSETS_PS, settle_cycles=SETTLE_CYCLES):
    """End of a static run, 0.1 ns after its last measuring window."""
    measured, _ = schedule(fb_offsets, settle_cycles)
    return window(measured[-1][1])[1] * 1e9 + 0.1


def static_circuit(corner, code, level, preamble=None, tolerance=CHARGE_TOLERANCE,
                   fb_offsets=OFFSETS_PS, settle_cycles=SETTLE_CYCLES):
    """Detector and both pumps at CODE with vint held at LEVEL of vdd, the
    fb edges at FB_OFFSETS (ps) after the reference, without a control block."""
    vdd = corner.vdd
    _, offsets = schedule(fb_offsets, settle_cycles)
    count = len(offsets)
    title = f"static offset, code {code}, vint {level:.2f} vdd"
    return f"""{common(corner, title, preamble, tolerance)}
Vref   refsrc 0  {clock_pwl(vdd, [0.0] * count, count)}
Vfb    fbsrc  0  {clock_pwl(vdd, offsets, count)}
Rref   refsrc ref {SOURCE_OHM}
Rfb    fbsrc  fb  {SOURCE_OHM}
Cwref  ref    0 {{1f*wire_scale}}
Cwfb   fb     0 {{1f*wire_scale}}
Xpfd   vdd 0 ref fb up upb dn dnb pfd
Vpre   preset 0  0
Vhold  vint   0  {level * vdd:.5f}
{pumps(vdd, code, code)}"""


STATIC_SIGNALS = "v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(Vhold) v(vmid)"


def static_deck(corner, code, level):
    return f"""{static_circuit(corner, code, level)}
.control
tran {STEP_PS}p {static_stop_ns():.4f}n 0 {MAX_STEP_PS}p
wrdata static.dat {STATIC_SIGNALS}
echo tarvik_run_complete
.endc
.end
"""


def cycle_charge(time, hold_current, vmid, start, stop, capacitance):
    """Charge that the pump delivers into the held vint between START and STOP.

    HOLD_CURRENT is ngspice's branch current of the source that holds vint,
    which is the pump's current less that of Cint. Cint returns to vmid, so a
    drift of vmid of a few microvolts inside the window moves tens of aC
    through it, and that share is added back."""
    time = np.asarray(time, dtype=float)
    hold_current = np.asarray(hold_current, dtype=float)
    vmid = np.asarray(vmid, dtype=float)
    if not len(time) == len(hold_current) == len(vmid):
        raise spice.SpiceError("time, current and vmid differ in length")
    if not all(np.all(np.isfinite(array)) for array in (time, hold_current, vmid)):
        raise spice.SpiceError("the record holds a sample that is not finite")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise spice.SpiceError(f"too few samples between {start} and {stop}")
    span = np.concatenate(([start], time[inside], [stop]))
    current = np.interp(span, time, hold_current)
    through_source = np.trapezoid(current, span)
    drift = np.interp(stop, time, vmid) - np.interp(start, time, vmid)
    return float(through_source - capacitance * drift)


def zero_offset(offsets, charges):
    """Offset at which the charge per cycle crosses zero, by linear
    interpolation between the neighbouring offsets that bracket it.

    A later fb edge widens the up pulse, so the charge must rise with it."""
    if len(offsets) != len(charges):
        raise spice.SpiceError(f"{len(offsets)} offsets but {len(charges)} charges")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise spice.SpiceError("an offset or a charge is not finite")
    order = np.argsort(offsets)
    offsets = np.asarray(offsets, dtype=float)[order]
    charges = np.asarray(charges, dtype=float)[order]
    crossings = np.flatnonzero((charges[:-1] <= 0) & (charges[1:] >= 0))
    if crossings.size != 1 or np.count_nonzero(np.diff(np.sign(charges))) > 1:
        raise spice.SpiceError(f"no single zero crossing over {offsets} ps: {charges}")

    # Under mismatch the charge can level off at the outermost offsets, far
    # from the zero, so it must rise only through the bracket and its
    # neighbours.
    first = crossings[0]
    near = charges[max(first - 1, 0):first + 3]
    if np.any(np.diff(near) <= 0):
        raise spice.SpiceError(f"charge does not rise with the fb delay: {charges}")
    low, high = first, first + 1
    return float(offsets[low] + (0.0 - charges[low]) * (offsets[high] - offsets[low])
                 / (charges[high] - charges[low]))


def charge_gain(offsets, charges, current):
    """Slope of the charge per cycle between the outermost fb offsets, as a
    share of CURRENT. Both pumps conduct fully through the reset pulse when
    it is 1, while a dead zone leaves it short of 1."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.size < 2:
        raise spice.SpiceError(f"{offsets.size} offsets but {charges.size} charges")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise spice.SpiceError("an offset or a charge is not finite")
    if not (np.isfinite(current) and current > 0):
        raise spice.SpiceError(f"pump current {current} is not positive")
    low, high = np.argmin(offsets), np.argmax(offsets)
    if offsets[high] <= offsets[low]:
        raise spice.SpiceError("the offsets do not differ")
    slope = (charges[high] - charges[low]) / ((offsets[high] - offsets[low]) * 1e-12)
    return float(slope / current)


def overlap(time, up, down, level, start, stop):
    """Width of the first interval in START..STOP where both UP and DOWN are high."""
    both = np.minimum(np.asarray(up, dtype=float), np.asarray(down, dtype=float))
    rises = measure.crossings(time, both, level, "rise")
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size == 0:
        raise spice.SpiceError("no reset pulse in the window")
    falls = measure.crossings(time, both, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise spice.SpiceError("reset pulse does not end")
    return float(falls[0] - rises[0])


def skew(time, true, complement, level, start, stop):
    """Worst distance between an edge of TRUE and the opposite edge of COMPLEMENT."""
    worst = 0.0
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        first = measure.crossings(time, true, level, edge)
        second = measure.crossings(time, complement, level, other)
        first = first[(first >= start) & (first < stop)]
        if first.size == 0:
            raise spice.SpiceError(f"no {edge} edge in the window")
        for moment in first:
            nearest = second[np.argmin(np.abs(second - moment))]
            worst = max(worst, abs(nearest - moment))
    return float(worst)


def pair_skew(time, up, upb, down, downb, level, start, stop):
    """Worse skew of the up and dn pairs, each against its complement."""
    spreads = [skew(time, up, upb, level, start, stop),
               skew(time, down, downb, level, start, stop)]
    return float(spice.entries(spreads, "skew", least=0.0).max())


def static_result(corner, directory, name="static.dat", fb_offsets=OFFSETS_PS,
                  settle_cycles=SETTLE_CYCLES):
    time, (ref, fb, up, upb, down, downb, hold, vmid) = spice.read_wrdata(directory / name)
    level = corner.vdd / 2
    capacitance = CINT * corner.cap_scale
    cycles, _ = schedule(fb_offsets, settle_cycles)
    charges = []
    width = spread = None
    for offset, cycle in cycles:
        start, stop = window(cycle)
        charges.append(cycle_charge(time, hold, vmid, start, stop, capacitance))
        if offset == 0.0:
            width = overlap(time, up, down, level, start, stop)
            spread = pair_skew(time, up, upb, down, downb, level, start, stop)
    offset = zero_offset(fb_offsets, charges)
    return offset, width, spread, charges


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def figures(pump, preset_time, offsets, widths, spreads, gains):
    """Figures of the bench from the pump currents, the preset time in s
    and, for every static run, its zero-charge offset in ps, reset width
    in s, skew in s and charge gain."""
    widths = spice.entries(widths, "reset width", least=0.0)
    spreads = spice.entries(spreads, "skew", least=0.0)
    gains = spice.entries(gains, "charge gain")
    offsets = spice.entries(offsets, "static offset")
    keys = ("prop_c3", "prop_c7", "int_c3", "int_c7", "prop_mismatch", "int_mismatch")
    values = dict(zip(keys, spice.entries([pump.get(key) for key in keys], "pump current")))
    preset_time = spice.entries([preset_time], "preset time", least=0.0)[0]
    return {
        "reset_ps":        widths.max() * 1e12,
        "reset_min_ps":    widths.min() * 1e12,
        "gain_pct_min":    gains.min() * 100,
        "pfd_skew_ps":     spreads.max() * 1e12,
        "ip_ua_c3":        values["prop_c3"] * 1e6,
        "ip_ua_c7":        values["prop_c7"] * 1e6,
        "ii_ua_c3":        values["int_c3"] * 1e6,
        "ii_ua_c7":        values["int_c7"] * 1e6,
        "ip_mismatch_pct": values["prop_mismatch"],
        "ii_mismatch_pct": values["int_mismatch"],
        "preset_ns":       preset_time * 1e9,
        "static_error_ps": np.abs(offsets).max(),
    }


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def main():
    corner = spice.corner_from_env()
    root = corner.directory
    static_runs = [(code, level) for code in CODES for level in HOLD_LEVELS]
    jobs = []
    for code, level in static_runs:
        name = f"static_c{code}_v{int(round(level * 100))}"
        jobs.append((static_deck(corner, code, level), name, root / name))
    jobs += [(sweep_deck(corner), "currents", root / "currents"),
             (preset_deck(corner), "preset", root / "preset")]
    start.run_many(jobs, WORKERS, log=sys.stderr)

    pump = currents(corner, root / "currents")

    time, (preset, vint, vmid) = spice.read_wrdata(root / "preset" / "preset.dat")
    asserted = measure.crossings(time, preset, corner.vdd / 2, "rise")
    if asserted.size != 1:
        raise spice.SpiceError(f"preset rose {asserted.size} times")
    preset_time = settle_time(time, vint, vmid, PRESET_BAND, asserted[0])

    offsets, widths, spreads, gains = [], [], [], []
    for code, level in static_runs:
        name = f"static_c{code}_v{int(round(level * 100))}"
        offset, width, spread, charges = static_result(corner, root / name)
        gain = charge_gain(OFFSETS_PS, charges, pump[f"int_c{code}"])
        log(f"{name}: zero charge at {offset:+.2f} ps, reset {width * 1e12:.1f} ps, "
            f"gain {gain:.3f}, charges {[f'{q * 1e18:.1f} aC' for q in charges]}")
        offsets.append(offset)
        widths.append(width)
        spreads.append(spread)
        gains.append(gain)

    spice.emit_all(figures(pump, preset_time, offsets, widths, spreads, gains))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    main()
