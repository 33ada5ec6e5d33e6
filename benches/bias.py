# ---------------------------------------------------------------------------
# bias.py  Start-up, reference and window taps of the bias block
# ---------------------------------------------------------------------------

import resource
import sys

import numpy as np

from tarvik import spice

RAMP_NS = 100.0
WIDE_NS = 600.0
SOURCE_NS = 800.0
SINK_NS = 1000.0
STOP_NS = 1200.0
LOAD_UA = 150.0
CONSUMER_UNITS = 32

# Between events the block is at rest, so the maximum step is long. The taps
# settle within 1.5 ns of wide rising, which a 1 ns step would not resolve,
# so a source with a breakpoint every GRID_NS holds the step down there.
MAX_STEP_NS = 1.0
GRID_NS = 0.1
GRID_SPAN_NS = 4.0

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def grid_points():
    """Breakpoints through the settling of the taps after wide rises."""
    count = int(round(GRID_SPAN_NS / GRID_NS))
    times = [WIDE_NS + 0.02 + k * GRID_NS for k in range(count + 1)]
    lines = [" ".join(f"{t:.3f}n 0" for t in times[k:k + 8]) for k in range(0, len(times), 8)]
    return "\n+ ".join(lines)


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

* breakpoints alone, through the taps' settling
Vgrid grid 0 pwl(0 0
+ {grid_points()})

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

* loop filter returns and 150 uA load steps on vmid
Cint  vmid 0 7.5p
Cprop vmid 0 0.37p
Iload vmid 0 pwl(0 0 {SOURCE_NS}n 0 {SOURCE_NS + 1}n {LOAD_UA}u
+ {SINK_NS}n {LOAD_UA}u {SINK_NS + 2}n -{LOAD_UA}u)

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
tran 20p {STOP_NS}n 0 {MAX_STEP_NS}n uic
wrdata bias.dat -i(Vmeas) v(vmid) v(vth_high) v(vth_low) i(Vidd) v(vdd)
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
    two taps' settling times (settle_high_ns, settle_low_ns)."""
    keys = ("start_ns", "settle_high_ns", "settle_low_ns", "iunit", "vmid_rest",
            "vmid_source", "vmid_sink", "search_high", "search_low", "lock_high",
            "lock_low", "supply", "supply_lock", "vdd")
    value = dict(zip(keys, spice.entries([readings.get(key) for key in keys], "bias reading")))
    times = spice.entries([value["start_ns"], value["settle_high_ns"], value["settle_low_ns"]],
                    "start or settling time", least=0.0)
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
        "wide_settle_ns":  times[1:].max(),
        "supply_ua":       value["supply"] * 1e6,
        "supply_wide_ua":  value["supply_lock"] * 1e6,
        "power_uw":        value["supply"] * value["vdd"] * 1e6,
    }


def main():
    corner = spice.corner_from_env()
    directory = corner.directory / "bias"
    spice.run(deck(corner), "bias", directory)
    time, (iunit, vmid, vth_high, vth_low, isupply, vdd) = spice.read_wrdata(
        directory / "bias.dat")
    time_ns = time * 1e9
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
    readings["vmid_sink"] = window_mean(time_ns, vmid, STOP_NS - 50.0, STOP_NS)

    readings["supply"] = window_mean(time_ns, isupply, *before_wide)
    readings["supply_lock"] = window_mean(time_ns, isupply, *lock_span)
    readings["vdd"] = window_mean(time_ns, vdd, *before_wide)
    print(f"bias bench at {corner.name}, {corner.temp} C", file=sys.stderr)

    spice.emit_all(figures(readings))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
