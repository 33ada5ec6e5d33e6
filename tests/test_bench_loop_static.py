# ---------------------------------------------------------------------------
# test_bench_loop_static.py  Static error, counter edges and spur of the loop bench
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from scipy import special

from benches import loop
from synthetic import VDD, PS, NS, NAN, GARBLED, pulses, corner_at

FC = loop.TARGET_GHZ * 1e9
FREF = loop.REF_HZ


# ---------------------------------------------------------------------------
# Spur from the ring's edge times
# ---------------------------------------------------------------------------

def carrier(hertz=FC, betas=(), stop=40 * NS, step=0.9137 * PS, jump_at=None):
    """Sine clock at HERTZ with a phase modulation of each (order, beta,
    phase) in BETAS at that order of the reference, sampled every STEP, and
    a fifth of a period of phase after JUMP_AT."""
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * hertz * time
    for order, beta, offset in betas:
        phase += beta * np.sin(2 * np.pi * order * FREF * time + offset)
    if jump_at is not None:
        phase += np.where(time > jump_at, 0.4 * np.pi, 0.0)
    return time, 0.5 * VDD * (1 + np.sin(phase))


def sideband_dbc(beta):
    return 20 * np.log10(special.jv(1, beta) / special.jv(0, beta))


def spur_of(time, wave, start=2 * NS, periods=loop.SPUR_PERIODS):
    rises = loop.vco_range.cubic_crossings(time, wave, VDD / 2, "rise")
    return loop.ring_spur(rises, start, start + periods * loop.TREF)


def test_spur_of_a_clean_carrier_off_the_target():
    time, wave = carrier(hertz=1.001 * FC)
    found = spur_of(time, wave)
    assert found["carrier"] / FC == pytest.approx(1.001, rel=1e-7)
    assert max(found["sidebands"].values()) < -100


@pytest.mark.parametrize("beta", [1e-2, 1e-3])
@pytest.mark.parametrize("offset", [0.0, 1.1])
def test_spur_of_a_known_phase_modulation(beta, offset):
    time, wave = carrier(betas=[(1, beta, offset)])
    found = spur_of(time, wave)
    assert found["sidebands"][1] == pytest.approx(sideband_dbc(beta), abs=0.5)
    assert max(found["sidebands"][order] for order in range(2, loop.SPUR_ORDERS + 1)) < \
        found["sidebands"][1] - 40


@pytest.mark.parametrize("first, second", [(1e-2, 1e-3), (1e-3, 1e-2)])
def test_spur_reads_each_order_of_sideband(first, second):
    time, wave = carrier(betas=[(1, first, 0.3), (2, second, 2.0)])
    found = spur_of(time, wave)
    assert found["sidebands"][1] == pytest.approx(sideband_dbc(first), abs=0.5)
    assert found["sidebands"][2] == pytest.approx(sideband_dbc(second), abs=0.5)


def test_spur_beside_a_slow_drift_of_the_carrier():
    time = np.arange(0.0, 40 * NS, 0.9137 * PS)
    phase = 2 * np.pi * FC * (time + 2e-6 * time ** 2 / (40 * NS))
    wave = 0.5 * VDD * (1 + np.sin(phase))
    assert max(spur_of(time, wave)["sidebands"].values()) < -90


def test_spur_of_a_dead_record_is_refused():
    time = np.arange(0.0, 40 * NS, 0.9137 * PS)
    with pytest.raises(GARBLED):
        spur_of(time, np.full(time.size, 0.1))


def test_spur_of_a_clock_that_stops_is_refused():
    time, wave = carrier()
    wave[time > 15 * NS] = 0.0
    with pytest.raises(GARBLED):
        spur_of(time, wave)


def test_spur_needs_its_whole_window():
    time, wave = carrier()
    rises = loop.vco_range.cubic_crossings(time, wave, VDD / 2, "rise")
    with pytest.raises(GARBLED):
        loop.ring_spur(rises, 2 * NS, 2 * NS + (loop.SPUR_PERIODS - 0.5) * loop.TREF)
    with pytest.raises(GARBLED):
        loop.ring_spur(rises[rises < 20 * NS], 2 * NS, 2 * NS + loop.SPUR_PERIODS * loop.TREF)
    with pytest.raises(GARBLED):
        loop.ring_spur(np.append(rises, NAN), 2 * NS, 2 * NS + loop.SPUR_PERIODS * loop.TREF)


def lead_edges():
    return loop.reference_edges(1.3 * NS, loop.LEAD_CYCLES + loop.CYCLES + 1,
                                loop.LEAD_CYCLES + loop.KICK_CYCLE)


def test_steady_figures_read_the_spur_ahead_of_the_advance():
    """The ring's phase jumps after the advance, as the loop's answer does;
    the spur's window ends at the advanced edge and must not see it."""
    edges = lead_edges()
    kick = edges[loop.LEAD_CYCLES + loop.KICK_CYCLE]
    stop = edges[-1] + 0.3 * loop.TREF
    time, wave = carrier(betas=[(1, 1e-3, 0.0)], stop=stop, jump_at=kick + 0.2 * loop.TREF)
    waves = {"vco_out": wave, "clkout": wave, "current": np.full(time.size, -1e-3)}
    figures = loop.steady_figures(corner_at("."), time, waves, edges, loop.LEAD_CYCLES)
    assert figures["spur"] == pytest.approx(sideband_dbc(1e-3), abs=0.5)
    assert figures["spur_harmonic"] < figures["spur"] - 40
    assert figures["power"] == pytest.approx(0.7, abs=1e-6)
    assert figures["duty"] == pytest.approx(50.0, abs=0.1)
    later = loop.ring_spur(loop.vco_range.cubic_crossings(time, wave, VDD / 2, "rise"),
                           edges[1], kick + 2 * loop.TREF)
    assert later["sidebands"][1] > figures["spur"] + 10


def test_steady_window_of_a_run_with_lead_cycles():
    edges = lead_edges()
    start, stop = loop.steady_window(edges, loop.LEAD_CYCLES)
    assert start == edges[1]
    assert stop == edges[loop.LEAD_CYCLES + loop.KICK_CYCLE]
    assert (stop - start) / loop.TREF >= loop.SPUR_PERIODS
    with pytest.raises(GARBLED):
        loop.steady_window(edges[:loop.LEAD_CYCLES + loop.KICK_CYCLE], loop.LEAD_CYCLES)


# ---------------------------------------------------------------------------
# Judged cycles of the transistor run
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lead", [0, loop.LEAD_CYCLES])
def test_judged_cycles_drop_the_lead(lead):
    edges = loop.reference_edges(1.3 * NS, lead + loop.CYCLES + 1, lead + loop.KICK_CYCLE)
    errors = np.arange(edges.size) * PS
    fb = edges + errors
    judged, judged_errors, judged_fb = loop.judged_cycles(edges, errors, fb)
    assert judged.size == loop.CYCLES + 1
    assert judged_errors[0] == lead * PS
    assert judged_fb[0] == fb[lead] and judged_fb.size == loop.CYCLES + 1


@pytest.mark.parametrize("count", [loop.CYCLES - 1, loop.CYCLES + 3, 0])
def test_judged_cycles_of_a_short_run_raise(count):
    edges = loop.reference_edges(1.3 * NS, count + 1) if count else np.array([])
    with pytest.raises(GARBLED):
        loop.judged_cycles(edges, np.zeros(edges.size), edges)


# ---------------------------------------------------------------------------
# Settling run's tail
# ---------------------------------------------------------------------------

def tail(final, amplitude, tau=130 * NS, count=176, noise=0.01 * PS):
    cycles = 1 * NS + loop.TREF * np.arange(count)
    errors = final + amplitude * np.exp(-(cycles - cycles[0]) / tau)
    errors += noise * np.sin(np.arange(count) * 2.3)
    return cycles, errors


@pytest.mark.parametrize("final", [-1.7 * PS, 0.4 * PS])
@pytest.mark.parametrize("amplitude", [-40 * PS, 25 * PS])
def test_tail_asymptote_of_an_exponential(final, amplitude):
    cycles, errors = tail(final, amplitude)
    found = loop.tail_asymptote(cycles, errors)
    assert found["value"] / PS == pytest.approx(final / PS, abs=0.05)
    assert abs(found["spread"]) < 0.1 * PS
    assert found["tau"] / NS == pytest.approx(130, rel=0.1)
    assert abs(errors[-1] - final) > 0.3 * PS


def test_tail_asymptote_of_a_flat_tail():
    cycles, errors = tail(-0.6 * PS, 0.0)
    found = loop.tail_asymptote(cycles, errors)
    assert found["value"] / PS == pytest.approx(-0.6, abs=0.02)
    assert abs(found["spread"]) < 0.05 * PS


def test_tail_asymptote_of_a_ramp_shows_its_spread():
    cycles = 1 * NS + loop.TREF * np.arange(176)
    errors = -4 * PS + 4 * PS * (cycles - cycles[0]) / (cycles[-1] - cycles[0])
    found = loop.tail_asymptote(cycles, errors)
    assert abs(found["spread"]) > 0.5 * PS


@pytest.mark.parametrize("case", ["nan", "short", "ringing", "shape"])
def test_tail_asymptote_garbled_raises(case):
    cycles, errors = tail(-1.7 * PS, 20 * PS)
    if case == "nan":
        errors[-3] = NAN
    elif case == "short":
        cycles, errors = cycles[-50:], errors[-50:]
    elif case == "ringing":
        errors += 2 * PS * np.cos(2 * np.pi * np.arange(errors.size) / 30)
    else:
        errors = errors[:-1]
    with pytest.raises(GARBLED):
        loop.tail_asymptote(cycles, errors)


# ---------------------------------------------------------------------------
# Worst static error
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, worst", [
    ([-3 * PS, 2 * PS], 3),
    ([2 * PS, -3 * PS], 3),
    ([3 * PS, -2 * PS], 3),
    ([(-1 * PS, 0.5 * PS), 1.2 * PS], 1.5),
    ([(1 * PS, -0.5 * PS), -1.2 * PS], 1.5),
    ([(0.2 * PS, 0.1 * PS), -1.2 * PS], 1.2),
])
def test_worst_static_is_the_largest_magnitude(values, worst):
    assert loop.worst_static(values) / PS == pytest.approx(worst)


@pytest.mark.parametrize("values", [[], [None, 1 * PS], [NAN, 1 * PS], [(NAN, 0.0)]])
def test_worst_static_of_a_missing_value_raises(values):
    with pytest.raises(GARBLED):
        loop.worst_static(values)


# ---------------------------------------------------------------------------
# Zero-charge error of a static run
# ---------------------------------------------------------------------------

def static_record(zero, gain=6e-18 / PS, bias=1.2 * PS, step=0.5 * PS, drop=None):
    """ref and fb as a static run drives them, fb BIAS later than its
    offset, and a hold current that carries GAIN x (error - ZERO) in each
    measured cycle's window."""
    offsets, measured = loop.static_schedule()
    edges = loop.STATIC_START_NS * NS + loop.TREF * np.arange(offsets.size)
    fb = edges + offsets + bias
    stop = edges[-1] + 0.5 * loop.TREF
    time = np.arange(0.0, stop, step)
    current = np.zeros(time.size)
    for k in measured:
        inside = (time > edges[k] + 0.1 * loop.TREF) & (time <= edges[k] + 0.2 * loop.TREF)
        current[inside] = gain * (fb[k] - edges[k] - zero) / (0.1 * loop.TREF)
    if drop is not None:
        fb = np.delete(fb, drop)
    return (time, pulses(time, edges, edges + loop.TREF / 2, edge=20 * PS),
            pulses(time, fb, fb + 0.875 * loop.TREF, edge=20 * PS), current,
            np.full(time.size, VDD / 2))


@pytest.mark.parametrize("zero", [-1.6 * PS, 2.4 * PS])
def test_static_offset_finds_the_zero_charge_error(zero):
    found, errors, charges = loop.static_offset(corner_at("."), *static_record(zero))
    assert found / PS == pytest.approx(zero / PS, abs=0.01)
    offsets, measured = loop.static_schedule()
    assert errors / PS == pytest.approx((offsets[measured] + 1.2 * PS) / PS, abs=0.01)
    assert np.sign(charges[np.argmax(errors)]) > 0


def test_static_offset_of_a_reversed_pump_raises():
    with pytest.raises(GARBLED):
        loop.static_offset(corner_at("."), *static_record(-1.6 * PS, gain=-6e-18 / PS))


def test_static_offset_of_a_missing_fb_edge_raises():
    with pytest.raises(GARBLED):
        loop.static_offset(corner_at("."), *static_record(-1.6 * PS, drop=3))


def test_static_offset_of_an_fb_far_from_its_offset_raises():
    with pytest.raises(GARBLED):
        loop.static_offset(corner_at("."), *static_record(-1.6 * PS, bias=8 * PS))


def test_ob_source_puts_fb_edges_on_their_times():
    rises = 1 * NS + loop.TREF * np.arange(3) + np.array([0.0, 4 * PS, -4 * PS])
    text = loop.ob_source(VDD, rises, 0.875, 37 * PS, 46 * PS)
    corners = text.split("PWL(")[1].rstrip(")").split()
    times, levels = np.array(corners[0::2], float), np.array(corners[1::2], float)
    time = np.arange(0.0, 12 * NS, 0.25 * PS)
    ob = np.interp(time, times, levels)
    falls = loop.measure.crossings(time, ob, VDD / 2, "fall")
    assert falls / PS == pytest.approx(rises / PS, abs=0.01)
    durations = loop.edge_durations(time, ob, VDD, "fall")
    assert durations / PS == pytest.approx([0.8 * 37] * 3, abs=0.01)
    with pytest.raises(GARBLED):
        loop.ob_source(VDD, rises[::-1], 0.875, 37 * PS, 46 * PS)


# ---------------------------------------------------------------------------
# Counter edges
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(20 * PS, 30 * PS), (30 * PS, 20 * PS)])
def test_edge_durations_of_each_edge(rise, fall):
    time = np.arange(0.0, 10 * NS, 0.5 * PS)
    starts = 1 * NS + loop.TREF * np.arange(3)
    corners, levels = [0.0], [0.0]
    for start in starts:
        corners += [start, start + rise, start + 1 * NS, start + 1 * NS + fall]
        levels += [0.0, VDD, VDD, 0.0]
    wave = np.interp(time, corners, levels)
    assert loop.edge_durations(time, wave, VDD, "rise") / PS == \
        pytest.approx([0.8 * rise / PS] * 3, abs=0.01)
    assert loop.edge_durations(time, wave, VDD, "fall") / PS == \
        pytest.approx([0.8 * fall / PS] * 3, abs=0.01)


def test_edge_durations_of_a_dead_or_partial_edge_raise():
    time = np.arange(0.0, 1 * NS, 0.5 * PS)
    with pytest.raises(GARBLED):
        loop.edge_durations(time, np.full(time.size, 0.2), VDD, "rise")
    half = np.interp(time, [0.0, 0.5 * NS, 0.52 * NS], [0.0, 0.0, 0.6 * VDD])
    with pytest.raises(GARBLED):
        loop.edge_durations(time, half, VDD, "rise")
    with pytest.raises(GARBLED):
        loop.edge_durations(time, half, VDD, "both")


RAW = """Title: * loop dividers
Plotname: Transient Analysis
No. Variables: 3
No. Points: {count}
Variables:
\t0\ttime\ttime
\t1\tv(fb)\tvoltage
\t2\tv(xcounter.ob)\tvoltage
Values:
{values}
"""


def write_dividers(directory, time, fb, ob):
    folder = directory / "dividers"
    folder.mkdir(parents=True, exist_ok=True)
    values = "\n".join(f" {k}\t{t:.12e}\n\t{f:.9e}\n\t{o:.9e}"
                       for k, (t, f, o) in enumerate(zip(time, fb, ob)))
    (folder / "dividers.raw").write_text(RAW.format(count=time.size, values=values))


def test_counter_edges_read_the_dividers_run(tmp_path):
    time = np.arange(0.0, 8 * NS, 1 * PS)
    starts = 1 * NS + loop.TREF * np.arange(2)
    ob_corners, ob_levels, fb_corners, fb_levels = [0.0], [VDD], [0.0], [0.0]
    for start in starts:
        ob_corners += [start, start + 30 * PS, start + 2.8 * NS, start + 2.8 * NS + 45 * PS]
        ob_levels += [VDD, 0.0, 0.0, VDD]
        fb_corners += [start + 10 * PS, start + 35 * PS, start + 2.81 * NS,
                       start + 2.81 * NS + 20 * PS]
        fb_levels += [0.0, VDD, VDD, 0.0]
    write_dividers(tmp_path, time, np.interp(time, fb_corners, fb_levels),
                   np.interp(time, ob_corners, ob_levels))
    found = loop.counter_edges(corner_at(tmp_path))
    assert found["ob_fall"] / PS == pytest.approx(24.0, abs=0.01)
    assert found["ob_rise"] / PS == pytest.approx(36.0, abs=0.01)
    assert found["fb_rise"] / PS == pytest.approx(20.0, abs=0.01)
    assert found["fb_fall"] / PS == pytest.approx(16.0, abs=0.01)
    assert found["delay"] / PS == pytest.approx(22.5 - 15.0, abs=0.01)


def test_counter_edges_of_a_missing_or_dead_run_raise(tmp_path):
    with pytest.raises(GARBLED):
        loop.counter_edges(corner_at(tmp_path))
    time = np.arange(0.0, 2 * NS, 1 * PS)
    write_dividers(tmp_path, time, np.zeros(time.size), np.full(time.size, VDD))
    with pytest.raises(GARBLED):
        loop.counter_edges(corner_at(tmp_path))


def test_read_raw_of_a_missing_node_or_a_broken_point_raises(tmp_path):
    time = np.arange(0.0, 1 * NS, 1 * PS)
    write_dividers(tmp_path, time, np.zeros(time.size), np.full(time.size, VDD))
    path = tmp_path / "dividers" / "dividers.raw"
    found, (fb,) = loop.read_raw(path, ("fb",))
    assert found == pytest.approx(time) and np.all(fb == 0.0)
    with pytest.raises(GARBLED):
        loop.read_raw(path, ("xcounter.q",))
    path.write_text(path.read_text().rstrip() + "\n 1000\t1.0e-9\n")
    with pytest.raises(GARBLED):
        loop.read_raw(path, ("fb",))
