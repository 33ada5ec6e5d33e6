# ---------------------------------------------------------------------------
# bias.py  Start-up, reference and window taps of the bias block
# ---------------------------------------------------------------------------

import resource
import sys

import numpy as np

from tarvik import mismatch, spice

RAMP_NS = 100.0
WIDE_NS = 600.0
SOURCE_NS = 800.0
SINK_NS = 1000.0
RELEASE_NS = 1200.0
STEP_OUT_NS = 1400.0
STEP_IN_NS = 1700.0
STEP_SPAN_NS = 150.0
KICK_NS = 2000.0
STOP_NS = 2150.0
LOAD_UA = 150.0
STEP_UA = 20.0
KICK_UA = 2.0
KICK_WIDTH_NS = 1.0
CONSUMER_UNITS = 32

# The pumps run at their largest code, so the most idle current passes
# through vmid.
PUMP_CODE = 7

# A kick has settled once vmid stays within this share of its largest
# excursion.
KICK_BAND = 0.1

# Mismatch run: the buffer from the supply ramp, at rest, then a step out
# of vmid and one into it, at the corner's temperature and at the cold
# extreme, where a starved output pair is slowest
SETTLE_NS = 200.0
MISMATCH_STEP_NS = 40.0
MISMATCH_STOP_NS = SETTLE_NS + 3 * MISMATCH_STEP_NS
COLD_TEMP = -40.0

# Between events the block is at rest, so the maximum step is long. The taps
# settle within 1.5 ns of wide rising, which a 1 ns step would not resolve,
# so a source with a breakpoint every GRID_NS holds the step down there.
MAX_STEP_NS = 1.0
GRID_NS = 0.1
GRID_SPAN_NS = 4.0
EVENT_SPAN_NS = 8.0

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def grid_points(spans):
    """Breakpoints every GRID_NS through each (start, length) of SPANS."""
    times = []
    for start, length in spans:
        count = int(round(length / GRID_NS))
        times += [start + 0.02 + k * GRID_NS for k in range(count + 1)]
    lines = [" ".join(f"{t:.3f}n 0" for t in times[k:k + 8]) for k in range(0, len(times), 8)]
    return "\n+ ".join(lines)


def vmid_loads(corner, integral_pump=True):
    """What pll.sp hangs on vmid: both pumps idle at PUMP_CODE, the
    proportional filter to vprop, Cint to vint, the ring's inputs and
    the comparators' inputs on vint, and the top-level wires. Without
    INTEGRAL_PUMP, cp_int is cut down to the parts that touch vmid, Cint
    and its preset switch, since its idle current returns to its own dump
    node."""
    if integral_pump:
        integral = "Xint  vdd 0 nref idle upb idle dnb code0 code1 code2 idle vmid vint cp_int"
    else:
        integral = ("Ci    vint vmid {7.5p*cap_scale}\n"
                    "Npr1  vint 0   vmid 0   nmos_lvt l=20n nfin=32\n"
                    "Npr2  vint vdd vmid vdd pmos_lvt l=20n nfin=32")
    code = "\n".join(f"Vcode{k} code{k} 0 {((PUMP_CODE >> k) & 1) * corner.vdd:.4f}"
                     for k in range(3))
    return f"""* pumps idle at code {PUMP_CODE}: up and dn low, preset low
{code}
Vupb  upb 0 pwl(0 0 {{tramp}} {{vdd}})
Vdnb  dnb 0 pwl(0 0 {{tramp}} {{vdd}})
Vidle idle 0 0
Xprop vdd 0 nref idle upb idle dnb code0 code1 code2 vmid vprop cp_prop
{integral}

* The ring's inputs on vmid, vprop and vint, and the comparators' inputs
* on vint, stand in as their own devices with drain and source on a rail.
Nrm1  0   vmid  0   0   nmos_lvt l=20n nfin=32   $ Nyn2 and Nyn2b
Nrm2  0   vmid  0   0   nmos_lvt l=20n nfin=48   $ Npb
Nrp   0   vprop 0   0   nmos_lvt l=20n nfin=48   $ Npa
Nri1  0   vint  0   0   nmos_lvt l=20n nfin=16   $ Nan2
Nri2  vdd vint  vdd vdd pmos_lvt l=20n nfin=16   $ Nap2
Nci   0   vint  0   0   nmos_lvt l=20n nfin=64   $ both comparators' input sides

* top-level wires of pll.sp
Cwvprop vprop 0 {{1f*wire_scale}}
Cwvint  vint  0 {{1f*wire_scale}}
"""


EVENTS = [(WIDE_NS, GRID_SPAN_NS), (STEP_OUT_NS, EVENT_SPAN_NS),
          (STEP_OUT_NS + STEP_SPAN_NS, EVENT_SPAN_NS), (STEP_IN_NS, EVENT_SPAN_NS),
          (STEP_IN_NS + STEP_SPAN_NS, EVENT_SPAN_NS), (KICK_NS, EVENT_SPAN_NS)]


def step_points(out_ns, in_ns):
    """PWL points of a STEP_UA step out of vmid at OUT_NS and one into
    vmid at IN_NS, each held for STEP_SPAN_NS, with 0.1 ns edges."""
    points = []
    for start, level in ((out_ns, STEP_UA), (in_ns, -STEP_UA)):
        stop = start + STEP_SPAN_NS
        points.append(f"{start}n 0 {start + 0.1:.1f}n {level}u {stop}n {level}u "
                      f"{stop + 0.1:.1f}n 0")
    return " ".join(points)


def deck(corner):
    consumers = "\n".join(
        f"Nc{k}a load nref cm{k} 0 nmos_lvt l=20n nfin=2\n"
        f"Nc{k}b cm{k} nref 0 0 nmos_lvt l=20n nfin=2"
        for k in range(CONSUMER_UNITS))
    return f"""bias start-up bench
{spice.preamble(corner)}
.param tramp={RAMP_NS}n

* supply ramp from zero, read-out drains ramped with it
Vsup  vdd 0 pwl(0 0 {{tramp}} {{vdd}})

* wide through a driver resistance, raised after start-up
Vwide widein 0 pwl(0 0 {WIDE_NS}n 0 {WIDE_NS + 0.02}n {{vdd}})
Rwide widein wide 500

* breakpoints alone, through the taps' settling and the vmid steps
Vgrid grid 0 pwl(0 0
+ {grid_points(EVENTS)})

Vidd  vdd vddb 0
Xbias vddb 0 wide nbias pbias nref vmid vth_high vth_low bias

* unit mirror read-out, drain held at 0.3 V
Nma   meas nref mm 0 nmos_lvt l=20n nfin=2
Nmb   mm   nref 0  0 nmos_lvt l=20n nfin=2
Vmeas meas 0 pwl(0 0 {{tramp}} 0.3)

* other nref consumers across the chip
Vload loadin 0 pwl(0 0 {{tramp}} 0.3)
Rload loadin load 10
{consumers}

* tails hanging on nbias and pbias
Nnt1a nt1 nbias nt1m 0 nmos_lvt l=20n nfin=2
Nnt1b nt1m nbias 0 0 nmos_lvt l=20n nfin=2
Vnt1  nt1 0 pwl(0 0 {{tramp}} 0.35)
Npt1a pt1 pbias pt1m vdd pmos_lvt l=20n nfin=4
Npt1b pt1m pbias vdd vdd pmos_lvt l=20n nfin=4
Vpt1  pt1 0 pwl(0 0 {{tramp}} 0.35)

{vmid_loads(corner)}
* 150 uA load steps, 20 uA steps and a kick on vmid
Iload vmid 0 pwl(0 0 {SOURCE_NS}n 0 {SOURCE_NS + 1}n {LOAD_UA}u
+ {SINK_NS}n {LOAD_UA}u {SINK_NS + 2}n -{LOAD_UA}u {RELEASE_NS}n -{LOAD_UA}u {RELEASE_NS + 1}n 0
+ {step_points(STEP_OUT_NS, STEP_IN_NS)}
+ {KICK_NS}n 0 {KICK_NS + 0.05}n {KICK_UA}u {KICK_NS + KICK_WIDTH_NS}n {KICK_UA}u
+ {KICK_NS + KICK_WIDTH_NS + 0.05}n 0)

* top-level wire loads
Cw1 nref     0 {{2f*wire_scale}}
Cw2 nbias    0 {{2f*wire_scale}}
Cw3 pbias    0 {{2f*wire_scale}}
Cw4 vmid     0 {{2f*wire_scale}}
Cw5 vth_high 0 {{2f*wire_scale}}
Cw6 vth_low  0 {{2f*wire_scale}}
Cw7 wide     0 {{1f*wire_scale}}

* Every source starts at 0 V, so the run starts from the all-zero state
* and no operating point is solved.
.control
save -i(Vmeas) v(vmid) v(vth_high) v(vth_low) i(Vidd) v(vdd) @n.xbias.npvo2[ids] @n.xbias.nvo2[ids]
tran 20p {STOP_NS}n 0 {MAX_STEP_NS}n uic
wrdata bias.dat -i(Vmeas) v(vmid) v(vth_high) v(vth_low) i(Vidd) v(vdd) @n.xbias.npvo2[ids] @n.xbias.nvo2[ids]
echo tarvik_run_complete
.endc
.end
"""


def mismatch_temps(corner):
    """The corner's own temperature and the cold extreme."""
    return sorted({float(corner.temp), COLD_TEMP})


def mismatch_deck(corner, cells, seed, temps):
    """One die: the buffer from the supply ramp with vmid loaded as in
    pll.sp, a step out of vmid and one into it, at each of TEMPS.
    SEED None runs the corner's own cells without mismatch. The steps
    carry no breakpoint grid, which moved the dip by 0.1 mV at a third of
    the points."""
    if seed is None:
        head = spice.preamble(corner)
    else:
        head = mismatch.preamble(corner, cells, seed)
    out_ns, in_ns = SETTLE_NS, SETTLE_NS + 2 * MISMATCH_STEP_NS
    runs = "\n".join(f"""option temp={temp:g}
tran 20p {MISMATCH_STOP_NS}n 0 {MAX_STEP_NS}n uic
wrdata die_{index}.dat v(vmid) @n.xbias.npvo2[ids] @n.xbias.nvo2[ids] i(Vidd)"""
                      for index, temp in enumerate(temps))
    steps = []
    for start, level in ((out_ns, STEP_UA), (in_ns, -STEP_UA)):
        stop = start + MISMATCH_STEP_NS
        steps.append(f"{start}n 0 {start + 0.1:.1f}n {level}u {stop}n {level}u {stop + 0.1:.1f}n 0")
    return f"""bias mismatch die {seed}
{head}
.param tramp={RAMP_NS}n

Vsup  vdd 0 pwl(0 0 {{tramp}} {{vdd}})
Vwide wide 0 0

Vidd  vdd vddb 0
Xbias vddb 0 wide nbias pbias nref vmid vth_high vth_low bias
Vnref nrefload 0 pwl(0 0 {{tramp}} 0.3)
Rnref nrefload nref 1meg

{vmid_loads(corner, integral_pump=False)}
Iload vmid 0 pwl(0 0 {" ".join(steps)})
Cw4 vmid 0 {{2f*wire_scale}}

.control
save v(vmid) @n.xbias.npvo2[ids] @n.xbias.nvo2[ids] i(Vidd)
{runs}
echo tarvik_run_complete
.endc
.end
"""


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------


def check_record(time_ns, signal):
    if len(time_ns) != len(signal):
        raise spice.SpiceError(f"{len(time_ns)} times but {len(signal)} samples")
    if len(time_ns) == 0:
        raise spice.SpiceError("empty record")
    if not (np.all(np.isfinite(time_ns)) and np.all(np.isfinite(signal))):
        raise spice.SpiceError("record holds a sample that is not finite")


def check_span(time_ns, stop_ns, name):
    """Refuses a record that ends before STOP_NS. A deck with several
    transients reaches its end mark even when one of them stops early."""
    if len(time_ns) == 0 or time_ns[-1] < stop_ns * (1 - 1e-6):
        end = time_ns[-1] if len(time_ns) else 0.0
        raise spice.SpiceError(f"{name}: run stopped at {end:.1f} ns of {stop_ns:.1f} ns")


def entry_time(time_ns, deviation, band, last):
    """Time between samples LAST and LAST + 1 at which DEVIATION falls to BAND."""
    before, after = deviation[last], deviation[last + 1]
    share = (before - band) / (before - after)
    return time_ns[last] + share * (time_ns[last + 1] - time_ns[last])


def start_time(time_ns, current, ramp_ns, final):
    """Time after the ramp until CURRENT stays within 10 % of FINAL,
    interpolated between samples."""
    if not final > 0:
        raise spice.SpiceError("reference current never started")
    check_record(time_ns, current)
    deviation = np.abs(current - final)
    late = (deviation > 0.1 * final) & (time_ns >= ramp_ns)
    if not late.any():
        return 0.0
    last = np.flatnonzero(late)[-1]
    if last + 1 >= len(time_ns):
        raise spice.SpiceError("reference current not settled by the end of the window")
    return max(entry_time(time_ns, deviation, 0.1 * final, last), ramp_ns) - ramp_ns


def settle_time(time_ns, signal, start_ns, final, band):
    """Time after START_NS until SIGNAL stays within BAND of FINAL,
    interpolated between samples."""
    check_record(time_ns, signal)
    if not np.isfinite(final):
        raise spice.SpiceError("final value is not finite")
    deviation = np.abs(signal - final)
    outside = (deviation > band) & (time_ns >= start_ns)
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last + 1 >= len(time_ns):
        raise spice.SpiceError("signal not settled by the end of the window")
    return max(entry_time(time_ns, deviation, band, last), start_ns) - start_ns


def excursion(time_ns, signal, start_ns, stop_ns, rest, direction):
    """Largest move of SIGNAL from REST in DIRECTION (-1 down, +1 up)
    between START_NS and STOP_NS, zero if it never moves that way."""
    check_record(time_ns, signal)
    if direction not in (-1, 1):
        raise spice.SpiceError(f"direction must be -1 or +1, not {direction}")
    if not np.isfinite(rest):
        raise spice.SpiceError("rest level is not finite")
    inside = (time_ns >= start_ns) & (time_ns < stop_ns)
    if inside.sum() < 2:
        raise spice.SpiceError(f"no samples between {start_ns} and {stop_ns} ns")
    return max(float(np.max(direction * (signal[inside] - rest))), 0.0)


def kick_settle_time(time_ns, signal, start_ns, final):
    """Time after START_NS until SIGNAL stays within KICK_BAND of its
    largest excursion from FINAL."""
    check_record(time_ns, signal)
    after = time_ns >= start_ns
    if not after.any():
        raise spice.SpiceError(f"no samples after {start_ns} ns")
    peak = float(np.max(np.abs(signal[after] - final)))
    if not peak > 0:
        raise spice.SpiceError("the kick did not move the signal")
    return settle_time(time_ns, signal, start_ns, final, KICK_BAND * peak)


def window_mean(time_ns, signal, start_ns, stop_ns):
    check_record(time_ns, signal)
    inside = (time_ns >= start_ns) & (time_ns < stop_ns)
    if inside.sum() < 2:
        raise spice.SpiceError(f"no samples between {start_ns} and {stop_ns} ns")
    return float(np.mean(signal[inside]))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------


def figures(readings):
    """Figures of the bench from its READINGS, a dict of times in ns,
    currents in A and voltages in V. wide_settle_ns is the later of the
    two taps' settling times (settle_high_ns, settle_low_ns). iq_ua is the
    current that crosses the output pair, the lesser of its source and
    sink currents, and step_dip_mv the larger excursion of vmid under the
    step out of it and the step into it."""
    keys = ("start_ns", "settle_high_ns", "settle_low_ns", "iunit", "vmid_rest",
            "vmid_source", "vmid_sink", "search_high", "search_low", "lock_high",
            "lock_low", "supply", "supply_lock", "vdd", "iq_source", "iq_sink",
            "step_out", "step_in", "kick_settle_ns")
    value = dict(zip(keys, spice.entries([readings.get(key) for key in keys], "bias reading")))
    times = spice.entries([value["start_ns"], value["settle_high_ns"], value["settle_low_ns"],
                           value["kick_settle_ns"]], "start or settling time", least=0.0)
    quiescent = spice.entries([value["iq_source"], value["iq_sink"]], "output pair current",
                              least=0.0)
    steps = spice.entries([value["step_out"], value["step_in"]], "step excursion", least=0.0)
    return {
        "start_ns":        times[0],
        "iunit_ua":        value["iunit"] * 1e6,
        "vmid_v":          value["vmid_rest"],
        "vmid_source_mv":  (value["vmid_source"] - value["vmid_rest"]) * 1e3,
        "vmid_sink_mv":    (value["vmid_sink"] - value["vmid_rest"]) * 1e3,
        "vth_high_v":      value["search_high"],
        "vth_low_v":       value["search_low"],
        "vth_high_wide_v": value["lock_high"],
        "vth_low_wide_v":  value["lock_low"],
        "wide_settle_ns":  times[1:3].max(),
        "supply_ua":       value["supply"] * 1e6,
        "supply_wide_ua":  value["supply_lock"] * 1e6,
        "power_uw":        value["supply"] * value["vdd"] * 1e6,
        "iq_ua":           quiescent.min() * 1e6,
        "step_dip_mv":     steps.max() * 1e3,
        "kick_settle_ns":  times[3],
    }


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------


def die_reading(time_ns, vmid, pair_p, pair_n, supply, vdd):
    """Output pair current (A), vmid offset from 0.5 vdd (V), the larger
    step excursion (V) and the bias block's supply current (A) of one die
    at one temperature."""
    rest = (SETTLE_NS - 20.0, SETTLE_NS)
    current = spice.entries([-window_mean(time_ns, pair_p, *rest),
                             window_mean(time_ns, pair_n, *rest)], "output pair current",
                            least=0.0)
    level = window_mean(time_ns, vmid, *rest)
    dips = []
    for start, direction in ((SETTLE_NS, -1), (SETTLE_NS + 2 * MISMATCH_STEP_NS, 1)):
        before = window_mean(time_ns, vmid, start - 20.0, start)
        dips.append(excursion(time_ns, vmid, start, start + MISMATCH_STEP_NS, before, direction))
    return {"iq": float(current.min()), "offset": level - 0.5 * vdd, "dip": max(dips),
            "supply": window_mean(time_ns, supply, *rest)}


def mismatch_figures(nominal, dies, temps, own_temp):
    """Three-sigma figures over DIES, a list of one dict a seed that maps
    each of TEMPS to its die_reading, with NOMINAL's beside them. The
    quiescent current is taken at OWN_TEMP, where the corner's power
    holds, beside the nominal die's supply current there; the offset and
    the dip are the worst over TEMPS."""
    def column(readings, temp, key):
        try:
            return [reading[temp][key] for reading in readings]
        except KeyError as missing:
            raise spice.SpiceError(f"no {key} at {temp} C: {missing}") from None

    if own_temp not in temps:
        raise spice.SpiceError(f"the corner's temperature {own_temp} C was not run")
    offsets = [mismatch.magnitude_three_sigma(column(dies, temp, "offset"), f"offset at {temp} C")
               for temp in temps]
    dips = [mismatch.high_three_sigma(column(dies, temp, "dip"), f"step dip at {temp} C")
            for temp in temps]
    nominal_offsets = spice.entries([abs(column([nominal], temp, "offset")[0]) for temp in temps],
                                    "nominal offset")
    nominal_dips = spice.entries([column([nominal], temp, "dip")[0] for temp in temps],
                                 "nominal dip", least=0.0)
    return {
        "iq_high_ua":          mismatch.high_three_sigma(column(dies, own_temp, "iq"),
                                                         "quiescent current") * 1e6,
        "iq_nominal_ua":       spice.entries(column([nominal], own_temp, "iq"),
                                             "nominal quiescent current", least=0.0)[0] * 1e6,
        "supply_nominal_ua":   spice.entries(column([nominal], own_temp, "supply"),
                                             "nominal supply current", above=0.0)[0] * 1e6,
        "vmid_offset_mv":      max(offsets) * 1e3,
        "vmid_offset_nominal_mv": nominal_offsets.max() * 1e3,
        "step_dip_high_mv":    max(dips) * 1e3,
        "step_dip_nominal_mv": nominal_dips.max() * 1e3,
    }


def die(corner, cells, seed, directory, temps):
    """One ngspice run of one die over TEMPS, read as die_reading a temperature."""
    spice.run(mismatch_deck(corner, cells, seed, temps), "die", directory)
    readings = {}
    for index, temp in enumerate(temps):
        time, (vmid, pair_p, pair_n, supply) = spice.read_wrdata(directory / f"die_{index}.dat")
        check_span(time * 1e9, MISMATCH_STOP_NS, f"die {seed} at {temp:g} C")
        readings[temp] = die_reading(time * 1e9, vmid, pair_p, pair_n, supply, corner.vdd)
    return readings


def mismatch_main():
    corner = spice.corner_from_env()
    directory = corner.directory / "bias_mismatch"
    cells, count = mismatch.netlist(corner, directory)
    temps = mismatch_temps(corner)
    print(f"bias mismatch at {corner.name}: {count} devices, seeds "
          f"{mismatch.SEEDS[0]} to {mismatch.SEEDS[-1]}, {temps} C", file=sys.stderr)
    nominal = die(corner, cells, None, directory / "nominal", temps)
    dies = [die(corner, cells, seed, directory / f"seed{seed}", temps) for seed in mismatch.SEEDS]
    for seed, reading in zip(mismatch.SEEDS, dies):
        print(f"seed {seed}: " + ", ".join(
            f"{temp:g} C iq {value['iq'] * 1e6:.2f} uA offset {value['offset'] * 1e3:+.2f} mV "
            f"dip {value['dip'] * 1e3:.2f} mV" for temp, value in reading.items()), file=sys.stderr)

    spice.emit_all(mismatch_figures(nominal, dies, temps, float(corner.temp)))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)


def main():
    corner = spice.corner_from_env()
    directory = corner.directory / "bias"
    spice.run(deck(corner), "bias", directory)
    time, (iunit, vmid, vth_high, vth_low, isupply, vdd, ipair_p, ipair_n) = spice.read_wrdata(
        directory / "bias.dat")
    time_ns = time * 1e9
    check_span(time_ns, STOP_NS, "bias run")
    readings = {}

    # reference start-up
    before_wide = (WIDE_NS - 100.0, WIDE_NS)
    final = window_mean(time_ns, iunit, *before_wide)
    span = time_ns < WIDE_NS
    readings["iunit"] = final
    readings["start_ns"] = start_time(time_ns[span], iunit[span], RAMP_NS, final)

    # search and lock window taps
    lock_span = (SOURCE_NS - 50.0, SOURCE_NS)
    readings["search_high"] = window_mean(time_ns, vth_high, *before_wide)
    readings["search_low"] = window_mean(time_ns, vth_low, *before_wide)
    readings["lock_high"] = window_mean(time_ns, vth_high, *lock_span)
    readings["lock_low"] = window_mean(time_ns, vth_low, *lock_span)
    before_load = time_ns < SOURCE_NS
    for name, tap in (("high", vth_high), ("low", vth_low)):
        readings[f"settle_{name}_ns"] = settle_time(
            time_ns[before_load], tap[before_load], WIDE_NS, readings[f"lock_{name}"], 2e-3)

    # vmid at rest and under load
    readings["vmid_rest"] = window_mean(time_ns, vmid, *lock_span)
    readings["vmid_source"] = window_mean(time_ns, vmid, SINK_NS - 50.0, SINK_NS)
    readings["vmid_sink"] = window_mean(time_ns, vmid, RELEASE_NS - 50.0, RELEASE_NS)

    # output pair at rest, PMOS drain current negative
    readings["iq_source"] = -window_mean(time_ns, ipair_p, *lock_span)
    readings["iq_sink"] = window_mean(time_ns, ipair_n, *lock_span)

    # 20 uA steps and the kick
    for name, start, direction in (("step_out", STEP_OUT_NS, -1), ("step_in", STEP_IN_NS, 1)):
        rest = window_mean(time_ns, vmid, start - 50.0, start)
        readings[name] = excursion(time_ns, vmid, start, start + STEP_SPAN_NS, rest, direction)
    final = window_mean(time_ns, vmid, STOP_NS - 50.0, STOP_NS)
    readings["kick_settle_ns"] = kick_settle_time(time_ns, vmid, KICK_NS, final)

    readings["supply"] = window_mean(time_ns, isupply, *before_wide)
    readings["supply_lock"] = window_mean(time_ns, isupply, *lock_span)
    readings["vdd"] = window_mean(time_ns, vdd, *before_wide)
    print(f"bias bench at {corner.name}, {corner.temp} C", file=sys.stderr)

    spice.emit_all(figures(readings))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    if sys.argv[1:] == ["mismatch"]:
        mismatch_main()
    elif sys.argv[1:]:
        raise SystemExit(f"unknown mode {sys.argv[1:]}; the only mode is mismatch")
    else:
        main()
