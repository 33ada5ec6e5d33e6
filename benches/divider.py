# ---------------------------------------------------------------------------
# divider.py  Count, speed and duty bench for div2, counter, outbuf
# ---------------------------------------------------------------------------

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tarvik import measure
from tarvik.spice import (SpiceError, corner_from_env, emit_all, entries, preamble,
                          read_wrdata, run)

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

RATIOS       = {0b00: 8, 0b01: 10, 0b10: 12, 0b11: 16}
CHECK_GHZ    = 5.0
SWEEP_GHZ    = (20.0, 18.0, 16.0, 14.0, 12.0, 10.0, 8.0, 6.0)
STEPS        = 32                        # time steps per input period, at least
MAX_STEPS    = (1.5e-12, 1e-12)          # tried in turn, see simulate
CHANGE_STEPS = (1.75e-12, 1.5e-12, 1e-12)  # the change run's
RAMP         = 100e-12                   # supply ramp
CLOCK_START  = 200e-12
EDGE         = 15e-12                    # source edges, clock and ratio pins
PERIOD_TOL   = 0.25                      # of an input period
OUTBUF_START = 4                         # input periods before the outbuf window
OUTBUF_SPAN  = 10                        # even, div2 loads alternate cycles unequally
SHORTEST     = 1.5                       # least pulse at fb, in input periods
START_EDGE   = 1                         # input rise that first raises fb, see change_schedule
START_SPAN   = 4                         # input periods past N in the start run
LOAD_CELL    = "INVx8_ASAP7_75t_L"
LOAD_COUNT   = 4
LOAD_WIRE    = 4e-15
WORKERS      = 2

# The change run starts at one code and changes it four times, at four
# phases across one period of the counter's clock. The phases sit between
# the clock source's breakpoints so that no two breakpoints coincide.
CHANGE_CODES  = (0b00, 0b11, 0b01, 0b10, 0b00)
CHANGE_PHASES = (0.125, 0.625, 1.125, 1.625)


# ---------------------------------------------------------------------------
# Kit load cell
# ---------------------------------------------------------------------------

def kit_cell(name, directory):
    """Writes the kit's subcircuit NAME, with the parasitic subcircuits it
    calls, into DIRECTORY and returns its path. The kit names its devices
    M... and gives them a width, and ngspice refuses both for the OSDI
    model, so each device gets an N in front and loses W (nfin sets it)."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    source = root / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"
    if not source.exists():
        raise SpiceError(f"kit cell netlist not found at {source}")
    wanted = (f"{name} ".lower(), f"pm_{name}%".lower())
    kept, inside = [], False
    for line in source.read_text().splitlines():
        lower = line.lower()
        if lower.startswith(".subckt "):
            inside = lower[8:].lstrip().startswith(wanted)
        if inside:
            if lower.startswith("m"):
                line = "N" + re.sub(r"\s[wW]=\S+", "", line)
            kept.append(line)
            if lower.startswith(".ends"):
                inside = False
    if not any(k.lower().startswith(f".subckt {name.lower()} ") for k in kept):
        raise SpiceError(f"{name} is not in {source}")
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{name}.sp"
    path.write_text("\n".join(kept) + "\n")
    return path


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def clock_source(frequency):
    period = 1.0 / frequency
    return "\n".join([
        "* input clock through a driver inverter, as from the ring",
        f"Vsrc src 0 pulse(0 {{vdd}} {CLOCK_START} {EDGE} {EDGE} "
        f"{period / 2 - EDGE} {period})",
        "Rsrc src drv 300",
        "Cdrv drv 0 {1f*wire_scale}",
        "Ndrvp vco drv vdd vdd pmos_lvt l=20n nfin=4",
        "Ndrvn vco drv 0 0 nmos_lvt l=20n nfin=4",
        "Cvco vco 0 {2f*wire_scale}",
    ])


def ratio_source(pin, points):
    """A ratio pin driven through 500 ohm from (time, bit) POINTS."""
    levels = ("0", "{vdd}")
    wave = ["0 0", f"{RAMP} {levels[points[0][1]]}"]
    for time, bit in points[1:]:
        wave.append(f"{time:.6g} {levels[1 - bit]}")
        wave.append(f"{time + EDGE:.6g} {levels[bit]}")
    return "\n".join([
        f"V{pin} {pin}_src 0 pwl({' '.join(wave)})",
        f"R{pin} {pin}_src {pin} 500",
        f"C{pin} {pin} 0 {{1f*wire_scale}}",
    ])


def transient(period, stop, max_step, probes):
    # Every source starts at 0 V, so uic starts from the all-zero state
    # without solving an operating point.
    step = min(period / STEPS, max_step)
    return "\n".join([
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
        ".control",
        "run",
        f"wrdata wave.txt {probes}",
        "echo tarvik_run_complete",
        ".endc",
        ".end",
    ]) + "\n"


def divider_deck(corner, title, frequency, schedule, stop, max_step):
    """div2 and counter from one clock, with SCHEDULE as (time, code)."""
    bits = {pin: [] for pin in ("ratio0", "ratio1")}
    for time, code in schedule:
        for bit, pin in enumerate(("ratio0", "ratio1")):
            level = (code >> bit) & 1
            if not bits[pin] or bits[pin][-1][1] != level:
                bits[pin].append((time, level))
    return "\n".join([
        f"* divider bench, {title}",
        preamble(corner),
        f"Vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})",
        f"Vdiv vdiv 0 pwl(0 0 {RAMP} {{vdd}})",
        clock_source(frequency),
        "* outbuf input stage on vco_out",
        "Nbufp bufin vco vdd vdd pmos_lvt l=20n nfin=2",
        "Nbufn bufin vco 0 0 nmos_lvt l=20n nfin=2",
        "Xdiv2 vdiv 0 vco q qb div2",
        "Cq q 0 {1f*wire_scale}",
        "Cqb qb 0 {1f*wire_scale}",
        ratio_source("ratio0", bits["ratio0"]),
        ratio_source("ratio1", bits["ratio1"]),
        "Xcounter vdiv 0 q ratio0 ratio1 fb counter",
        "Cfb fb 0 {1f*wire_scale}",
        "* PFD input on fb",
        "Npfdp pfdin fb vdd vdd pmos_lvt l=20n nfin=2",
        "Npfdn pfdin fb 0 0 nmos_lvt l=20n nfin=2",
        transient(1.0 / frequency, stop, max_step, "v(vco) v(q) v(fb) i(Vdiv)"),
    ])


def outbuf_deck(corner, frequency, stop, load_path, max_step):
    loads = [f"Xload{k} 0 vdd clkout y{k} {LOAD_CELL}\n"
             f"Cy{k} y{k} 0 {{1f*wire_scale}}" for k in range(LOAD_COUNT)]
    return "\n".join([
        "* divider bench, outbuf into its stated load",
        preamble(corner),
        f".include {load_path}",
        f"Vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})",
        f"Vbuf vbuf 0 pwl(0 0 {RAMP} {{vdd}})",
        clock_source(frequency),
        "Xdiv2 vdd 0 vco q qb div2",
        "Cq q 0 {1f*wire_scale}",
        "Cqb qb 0 {1f*wire_scale}",
        "Xoutbuf vbuf 0 vco clkout outbuf",
        f"Cclkout clkout 0 {{{LOAD_WIRE:.3g}*wire_scale}}",
        *loads,
        transient(1.0 / frequency, stop, max_step, "v(vco) v(clkout) i(Vbuf)"),
    ])


def simulate(make_deck, name, directory, log, steps=MAX_STEPS):
    """Runs the deck that MAKE_DECK builds for a maximum step of STEPS,
    trying the next smaller step when ngspice stops with a time step too
    small. With BSIM-CMG, Newton can fail at every step size a few ps after
    a fast edge, and where it does moves with the step."""
    for max_step in steps:
        try:
            return run(make_deck(max_step), name, directory)
        except SpiceError as error:
            if "timestep too small" not in str(error).lower():
                raise
            print(f"{name}: time step too small at a {max_step * 1e12:g} ps "
                  f"maximum step", file=log)
    raise SpiceError(f"{name}: time step too small at every maximum step")


def waveform(path):
    """wrdata columns with repeated time points dropped."""
    time, signals = read_wrdata(path)
    if not np.all(np.isfinite(time)):
        raise SpiceError(f"{path}: a time point is not finite")
    if np.any(np.diff(time) < 0):
        raise SpiceError(f"{path}: time runs backwards")
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], [signal[keep] for signal in signals]


# ---------------------------------------------------------------------------
# Schedules
# ---------------------------------------------------------------------------

def segment_length(ratio, period):
    """Time from a change to the third rising edge at fb, with margin. After
    each change of this schedule the counter raises fb within 8 input
    periods, and two whole periods follow. The length is a whole number of
    divided periods, so the next change meets the counter in the state that
    a segment one divided period longer would leave it in."""
    return (2 * ratio + 8) * period


def change_schedule(codes, phases, frequency, first_edge=START_EDGE):
    """Changes laid out from the input rise FIRST_EDGE (counted from 0 after
    the clock starts) that first raises fb. The segment lengths hold only
    for changes placed so against the counter's count, and div2 powers up
    in either state, which moves that rise by one input period."""
    period = 1.0 / frequency
    origin = CLOCK_START + (first_edge - START_EDGE) * period
    schedule = [(0.0, codes[0])]
    time = origin + segment_length(RATIOS[codes[0]], period)
    for code, phase in zip(codes[1:], phases):
        time = origin + (np.ceil((time - origin) / period) + phase) * period
        schedule.append((time, code))
        time += segment_length(RATIOS[code], period)
    return schedule, time


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def clock_edges(time, signal, level, frequency, start, stop):
    """Rising input edges, after a check that the driver followed the source."""
    edges = measure.crossings(time, signal, level, "rise")
    inside = edges[(edges >= start) & (edges <= stop)]
    expected = (stop - start) * frequency
    if abs(len(inside) - expected) > 2:
        raise SpiceError(f"input clock made {len(inside)} edges where "
                         f"{expected:.0f} were due")
    return edges


def first_edge(time, vco, fb, level):
    """Index of the input rise, counted from 0 after the clock starts, that
    the first fb rise after the clock start follows. Edges of the supply
    ramp are left out."""
    vco_rises = measure.crossings(time, vco, level, "rise")
    vco_rises = vco_rises[vco_rises > CLOCK_START - EDGE]
    fb_rises = measure.crossings(time, fb, level, "rise")
    fb_rises = fb_rises[fb_rises > CLOCK_START]
    if fb_rises.size == 0:
        raise SpiceError("fb never rises after the clock starts")
    index = int(np.searchsorted(vco_rises, fb_rises[0])) - 1
    if index < 0:
        raise SpiceError("fb rises before the first input edge")
    return index


def segment_result(time, fb, level, ratio, period, start, stop):
    """fb between START and STOP. The stretch up to the first rising edge
    and the period after it may be wrong; the second whole period must be
    N input periods, and no pulse after START may be a runt."""
    rises = measure.crossings(time, fb, level, "rise")
    falls = measure.crossings(time, fb, level, "fall")
    rises = rises[(rises > start) & (rises <= stop)]
    falls = falls[(falls > start) & (falls <= stop)]
    changes = np.sort(np.concatenate([rises, falls]))
    result = {"counted": False, "runt": False, "high_pct": None, "rises": rises}
    if len(changes) > 1 and np.min(np.diff(changes)) < SHORTEST * period:
        result["runt"] = True
    if len(rises) < 3:
        return result

    result["counted"] = abs((rises[2] - rises[1]) / period - ratio) < PERIOD_TOL
    fall = falls[(falls > rises[1]) & (falls < rises[2])]
    if len(fall) == 1:
        result["high_pct"] = 100.0 * (fall[0] - rises[1]) / (rises[2] - rises[1])
    return result


def trigger_delay(later, earlier):
    """Delay from the last EARLIER edge before each LATER edge."""
    if not (np.all(np.isfinite(later)) and np.all(np.isfinite(earlier))):
        raise SpiceError("an edge time is not finite")
    index = np.searchsorted(earlier, later) - 1
    valid = index >= 0
    return later[valid] - earlier[index[valid]]


def fb_delay(time, vco, q, level, edges):
    """Input rising edge to fb rising edge, through div2's q."""
    vco_rises = measure.crossings(time, vco, level, "rise")
    q_rises = measure.crossings(time, q, level, "rise")
    q_edges = q_rises[np.searchsorted(q_rises, edges) - 1]
    return (edges - q_edges) + trigger_delay(q_edges, vco_rises)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def start_run(corner, code, log):
    """First input rise that raises fb from power-up at CODE and CHECK_GHZ,
    as first_edge() counts it."""
    frequency = CHECK_GHZ * 1e9
    period = 1.0 / frequency
    stop = CLOCK_START + (RATIOS[code] + START_SPAN) * period
    simulate(lambda max_step: divider_deck(
                 corner, f"start at {CHECK_GHZ:g} GHz", frequency,
                 [(0.0, code)], stop, max_step),
             "start", corner.directory / "start", log, CHANGE_STEPS)
    time, (vco, _, fb, _) = waveform(corner.directory / "start" / "wave.txt")
    return first_edge(time, vco, fb, corner.vdd / 2)


def change_run(corner, log):
    """(schedule, stop, edge) of the change run, its changes laid out from
    the input rise that first raises fb in a short run from power-up. The
    two runs match up to the first change, but a change run whose div2
    starts in the other state runs again on its own start."""
    frequency = CHECK_GHZ * 1e9
    edge = start_run(corner, CHANGE_CODES[0], log)
    for _ in range(2):
        schedule, stop = change_schedule(CHANGE_CODES, CHANGE_PHASES, frequency, edge)
        simulate(lambda max_step: divider_deck(
                     corner, f"ratio changes at {CHECK_GHZ:g} GHz", frequency,
                     schedule, stop, max_step),
                 "change", corner.directory / "change", log, CHANGE_STEPS)
        time, (vco, _, fb, _) = waveform(corner.directory / "change" / "wave.txt")
        found = first_edge(time, vco, fb, corner.vdd / 2)
        print(f"change run: fb first follows input rise {found}, "
              f"schedule laid out from rise {edge}", file=log)
        if found == edge:
            return schedule, stop, edge
        edge = found
    raise SpiceError("the change run's div2 starts in another state on every run")


def read_change(corner, schedule, stop, edge):
    """Results of the change run laid out from input rise EDGE."""
    period = 1.0 / (CHECK_GHZ * 1e9)
    level = corner.vdd / 2
    time, (vco, q, fb, current) = waveform(corner.directory / "change" / "wave.txt")
    clock_edges(time, vco, level, 1.0 / period, CLOCK_START + period, stop)
    found = first_edge(time, vco, fb, level)
    if found != edge:
        raise SpiceError(f"fb first follows input rise {found} in the change run, "
                         f"but its schedule is laid out from rise {edge}")
    counted, settled, high, delays, power = {}, {}, {}, {}, []
    bounds = [t for t, _ in schedule[1:]] + [stop]
    for k, ((start, code), end) in enumerate(zip(schedule, bounds)):
        result = segment_result(time, fb, level, RATIOS[code], period,
                                max(start, CLOCK_START), end)
        counted[code] = (counted.get(code, True) and result["counted"]
                         and result["high_pct"] is not None)
        if k > 0:
            settled[code] = (settled.get(code, True) and result["counted"]
                             and not result["runt"])
        if result["high_pct"] is not None:
            high[code] = min(high.get(code, 100.0), result["high_pct"])
        if result["counted"]:
            rises = result["rises"]
            delays.setdefault(code, []).extend(fb_delay(time, vco, q, level, rises[1:3]))
            if code == 0b11:
                power.append(measure.power_mw(time, current, corner.vdd,
                                              rises[1], rises[2]))
    missing = set(RATIOS) - set(settled)
    if missing:
        raise SpiceError(f"the change run never enters codes {sorted(missing)}")
    return counted, settled, high, delays, power


def count_run(corner, frequency, code, log, periods=None):
    """True when fb's last two periods from power-up at FREQUENCY are N
    input periods and no pulse in them is a runt. The run lasts PERIODS
    input periods after the clock starts, 3 N + 8 when not given."""
    period = 1.0 / frequency
    ratio = RATIOS[code]
    stop = CLOCK_START + (3 * ratio + 8 if periods is None else periods) * period
    name = f"count_{frequency / 1e9:g}ghz_n{ratio}"
    simulate(lambda max_step: divider_deck(
                 corner, f"N = {ratio} at {frequency / 1e9:g} GHz", frequency,
                 [(0.0, code)], stop, max_step),
             name, corner.directory / name, log)

    level = corner.vdd / 2
    time, (vco, q, fb, current) = waveform(corner.directory / name / "wave.txt")
    clock_edges(time, vco, level, frequency, CLOCK_START + period, stop)
    rises = measure.crossings(time, fb, level, "rise")
    rises = rises[rises > CLOCK_START]
    if len(rises) < 3:
        return False
    falls = measure.crossings(time, fb, level, "fall")
    changes = np.sort(np.concatenate([rises, falls]))
    periods = np.diff(rises[-3:]) / period
    widths = np.diff(changes[changes >= rises[-3]]) / period
    return bool(np.all(np.abs(periods - ratio) < PERIOD_TOL)
                and np.all(widths >= SHORTEST))


def counts_at(corner, frequency, pool, log):
    """True when every ratio counts right at FREQUENCY. The shortest ratio
    runs first and alone, so that a frequency at which it fails costs one
    run rather than four."""
    codes = sorted(RATIOS, key=RATIOS.get)
    passed = True
    for batch in (codes[:1], codes[1:]):
        futures = {code: pool.submit(count_run, corner, frequency, code, log)
                   for code in batch}
        for code, future in futures.items():
            ok = future.result()
            print(f"{frequency / 1e9:g} GHz, N = {RATIOS[code]}: "
                  f"{'counts' if ok else 'fails'}", file=log)
            passed &= ok
        if not passed:
            break
    return passed


def outbuf_run(corner, log):
    frequency = CHECK_GHZ * 1e9
    period = 1.0 / frequency
    stop = CLOCK_START + (OUTBUF_START + OUTBUF_SPAN) * period
    directory = corner.directory / "outbuf"
    load = kit_cell(LOAD_CELL, directory)
    simulate(lambda max_step: outbuf_deck(corner, frequency, stop, load, max_step),
             "outbuf", directory, log)

    level = corner.vdd / 2
    time, (vco, clkout, current) = waveform(directory / "wave.txt")
    start = CLOCK_START + OUTBUF_START * period
    edges = clock_edges(time, vco, level, frequency, start, stop)
    duty = measure.duty_pct(time, clkout, level, start=start)
    out_rises = measure.crossings(time, clkout, level, "rise")
    out_rises = out_rises[out_rises > start]
    delay = trigger_delay(out_rises, edges)
    if len(delay) < OUTBUF_SPAN - 1:
        raise SpiceError(f"clkout made {len(delay)} rising edges after {start:.3g} s")
    power = measure.power_mw(time, current, corner.vdd, out_rises[0], out_rises[-1])
    return duty, float(np.mean(delay)), power


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------


def per_ratio(found, name):
    """FOUND, keyed by ratio code, in code order. Every code must be there."""
    missing = sorted(RATIOS[code] for code in set(RATIOS) - set(found))
    if missing:
        raise SpiceError(f"no {name} at N = {missing}")
    return [found[code] for code in sorted(RATIOS)]


def speed_ghz(passed_ghz, counted):
    """Highest swept clock at which every ratio counts, or CHECK_GHZ when
    none does but the change run counts right at every ratio, else 0."""
    if passed_ghz is not None:
        return passed_ghz
    return CHECK_GHZ if all(per_ratio(counted, "count")) else 0.0


def figures(passed_ghz, counted, settled, high, delays, power, duty, buffer_delay,
            buffer_power):
    """Figures of the bench from the sweep's highest passing clock in GHz
    (None when none passed), the change run's results keyed by ratio code,
    its power readings in mW and the outbuf run's duty, delay in s and
    power in mW."""
    high = entries(per_ratio(high, "high time"), "high time", least=0.0, most=100.0)
    delays = per_ratio(delays, "fb delay")
    means = entries([np.mean(entries(found, "fb delay")) for found in delays], "fb delay")
    delays = entries(np.concatenate(delays), "fb delay")
    power = entries(power, "divider power", least=0.0)
    return {
        "div_fmax_ghz":        speed_ghz(passed_ghz, counted),
        "count_errors":        sum(not ok for ok in per_ratio(counted, "count")),
        "high_pct_min":        high.min(),
        "ratio_change_errors": sum(not ok for ok in per_ratio(settled, "ratio change")),
        "duty_pct":            duty,
        "outbuf_delay_ps":     buffer_delay * 1e12,
        "fb_delay_ps":         delays.mean() * 1e12,
        "fb_delay_spread_ps":  (means.max() - means.min()) * 1e12,
        "div_power_uw":        power.mean() * 1e3,
        "outbuf_power_uw":     buffer_power * 1e3,
    }


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    corner = corner_from_env()
    log = sys.stderr

    # the change run holds one worker while the other sweeps from the top
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        change = pool.submit(change_run, corner, log)
        duty, buffer_delay, buffer_power = pool.submit(outbuf_run, corner, log).result()
        passed = None
        for ghz in SWEEP_GHZ:
            if counts_at(corner, ghz * 1e9, pool, log):
                passed = ghz
                break
        schedule, stop, edge = change.result()
    counted, settled, high, delays, power = read_change(corner, schedule, stop, edge)

    for code, ratio in RATIOS.items():
        print(f"N = {ratio}: count {'right' if counted.get(code) else 'wrong'}, "
              f"settles {'yes' if settled.get(code) else 'no'}, "
              f"high {high.get(code, float('nan')):.1f} %", file=log)

    emit_all(figures(passed, counted, settled, high, delays, power, duty, buffer_delay,
                     buffer_power))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
