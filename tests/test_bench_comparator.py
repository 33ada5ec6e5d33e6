# ---------------------------------------------------------------------------
# test_bench_comparator.py  Trip point and decision delay of the comparator bench
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import comparator
from tarvik import spice
from synthetic import VDD, PS, NS, NAN, GARBLED, corner_at, pulses, clock, write_wrdata


TAP = 0.406
RAMP = comparator.Ramp(TAP)
RAMP_START = RAMP.start_ns * NS
RAMP_STOP = RAMP.stop_ns * NS
MAX_STEP = comparator.RESOLUTION_MV * 1e-3


def ramp(time, tap):
    share = np.clip((time - RAMP_START) / (RAMP_STOP - RAMP_START), 0.0, 1.0)
    return tap + RAMP.low - TAP + (RAMP.high - RAMP.low) * share


def comparator_record(offset, delay=45 * PS, rising=True, tap=TAP):
    """Comparator that flips at the first clock edge with vint - tap above
    OFFSET, its output edge DELAY after that clock edge."""
    period = comparator.PERIOD_NS * NS
    time = np.arange(0.0, comparator.stop_ns() * NS, 10 * PS)
    clk, edges = clock(time, period, comparator.FIRST_EDGE_NS * NS, edge=20 * PS)
    difference = ramp(edges, tap) - tap
    above = np.flatnonzero(difference > offset)
    if len(above):
        k = int(above[0])
        out = pulses(time, [edges[k] + delay], [time[-1] + 1 * NS], edge=20 * PS)
        expected = 0.5 * (difference[k] + difference[max(k - 1, 0)])
    else:
        out, expected = np.zeros_like(time), None
    if not rising:
        out = VDD - out
    return time, clk, ramp(time, tap), np.full_like(time, tap), out, expected


@pytest.mark.parametrize("offset", [2.9e-3, -2.9e-3, 0.4e-3])
@pytest.mark.parametrize("rising", [True, False])
def test_trip_point_and_delay(offset, rising):
    time, clk, vint, tap, out, expected = comparator_record(offset, rising=rising)
    assert abs(expected - offset) <= 0.75e-3
    point, delay = comparator.trip(time, clk, vint, tap, out, VDD, rising, MAX_STEP)
    assert point * 1e3 == pytest.approx(expected * 1e3, abs=0.01)
    assert delay / PS == pytest.approx(45.0, abs=0.5)


def test_ramp_keeps_the_resolution():
    assert comparator.STEP_MV <= comparator.RESOLUTION_MV <= 1.5
    assert RAMP.low < TAP - 3e-3 and RAMP.high > TAP + 3e-3
    assert comparator.stop_ns() > RAMP.stop_ns


@pytest.mark.parametrize("offset", [6.2e-3, -6.2e-3, -4.8e-3])
def test_trip_outside_the_ramp_raises(offset):
    time, clk, vint, tap, out, _ = comparator_record(offset)
    with pytest.raises(spice.SpiceError):
        comparator.trip(time, clk, vint, tap, out, VDD, True, MAX_STEP)


def test_trip_wrong_direction_raises():
    time, clk, vint, tap, out, _ = comparator_record(2.9e-3, rising=False)
    with pytest.raises(spice.SpiceError):
        comparator.trip(time, clk, vint, tap, out, VDD, True, MAX_STEP)


def test_trip_chatter_raises():
    time, clk, vint, tap, out, _ = comparator_record(2.9e-3)
    period = comparator.PERIOD_NS * NS
    dip = (time > RAMP_STOP - 0.5 * period) & (time < RAMP_STOP + 0.5 * period)
    out[dip] = 0.0
    with pytest.raises(spice.SpiceError):
        comparator.trip(time, clk, vint, tap, out, VDD, True, MAX_STEP)


def test_trip_on_fast_ramp_raises():
    time, clk, vint, tap, out, _ = comparator_record(2.9e-3)
    with pytest.raises(spice.SpiceError):
        comparator.trip(time, clk, vint, tap, out, VDD, True, 1e-3)


@pytest.mark.parametrize("case", [
    "empty", "mismatched_out", "mismatched_clock", "nan_out",
])
def test_trip_garbled_raises(case):
    time, clk, vint, tap, out, _ = comparator_record(2.9e-3)
    if case == "empty":
        time, clk, vint, tap, out = (array[:0] for array in (time, clk, vint, tap, out))
    elif case == "mismatched_out":
        out = out[:-1]
    elif case == "mismatched_clock":
        clk = clk[:-1]
    else:
        k = int(np.argmax(out > VDD / 2))
        out[k - 30:k + 30] = NAN
    with pytest.raises(GARBLED):
        comparator.trip(time, clk, vint, tap, out, VDD, True, MAX_STEP)


def test_rising_edges_skip_falling_edges():
    time = np.arange(0.0, 10 * NS, 1 * PS)
    clk, rises = clock(time, 3.2 * NS, 1.6 * NS)
    edges = comparator.rising_edges(time, clk, VDD / 2)
    assert edges / PS == pytest.approx(rises / PS, abs=0.01)


def test_crossing_after_either_way():
    time = np.arange(0.0, 10 * NS, 1 * PS)
    signal = pulses(time, [2 * NS], [5 * NS])
    assert comparator.crossing_after(time, signal, VDD / 2, 1 * NS) / PS == pytest.approx(
        2000.0, abs=0.01)
    assert comparator.crossing_after(time, signal, VDD / 2, 3 * NS) / PS == pytest.approx(
        5000.0, abs=0.01)
    with pytest.raises(spice.SpiceError):
        comparator.crossing_after(time, signal, VDD / 2, 6 * NS)


@pytest.mark.parametrize("high_delay, low_delay", [(45 * PS, 60 * PS), (60 * PS, 45 * PS)])
def test_measure_reads_both_comparators(tmp_path, high_delay, low_delay):
    time, clk, vinth, vth_high, above, high = comparator_record(2.9e-3, high_delay, True)
    _, _, vintl, vth_low, below, low = comparator_record(-1.6e-3, low_delay, False, 0.294)
    late = time >= 3 * NS
    path = write_wrdata(tmp_path / "search.dat", *(signal[late] for signal in (
        time, clk, vinth, vintl, vth_high, vth_low, above, below)))
    trip_high, trip_low, delay = comparator.measure(path, VDD)
    assert trip_high * 1e3 == pytest.approx(high * 1e3, abs=0.01)
    assert trip_low * 1e3 == pytest.approx(low * 1e3, abs=0.01)
    assert delay / PS == pytest.approx(60.0, abs=0.5)


def test_measure_missing_file_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        comparator.measure(tmp_path / "search.dat", VDD)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("search, wide, error_mv, decision_ns", [
    ((0.5e-3, -1.48e-3, 62e-12), (1.0e-3, 0.2e-3, 94e-12), 1.48, 0.094),
    ((1.0e-3, 0.2e-3, 94e-12), (0.5e-3, -1.48e-3, 62e-12), 1.48, 0.094),
    ((1.48e-3, 0.2e-3, 71e-12), (-1.0e-3, 0.5e-3, 55e-12), 1.48, 0.071),
    ((-0.3e-3, -0.2e-3, 55e-12), (-0.1e-3, -0.4e-3, 71e-12), 0.4, 0.071),
])
def test_figures_take_the_largest_trip_either_side(search, wide, error_mv, decision_ns):
    found = comparator.figures(search, wide)
    assert found["trip_error_mv"] == pytest.approx(error_mv, abs=1e-9)
    assert found["decision_ns"] == pytest.approx(decision_ns, abs=1e-12)
    assert found["trip_low_mv"] == pytest.approx(search[1] * 1e3, abs=1e-12)
    assert found["trip_high_wide_mv"] == pytest.approx(wide[0] * 1e3, abs=1e-12)


@pytest.mark.parametrize("search, wide", [
    ((None, 0.2e-3, 62e-12), (1.0e-3, 0.2e-3, 94e-12)),
    ((0.5e-3, NAN, 62e-12), (1.0e-3, 0.2e-3, 94e-12)),
    ((0.5e-3, 0.2e-3, 62e-12), (1.0e-3, 0.2e-3, None)),
    ((0.5e-3, 0.2e-3, 62e-12), (1.0e-3, 0.2e-3, float("inf"))),
    ((0.5e-3, 0.2e-3, -62e-12), (1.0e-3, 0.2e-3, 40e-12)),
])
def test_figures_with_a_dead_window_raise(search, wide):
    with pytest.raises(spice.SpiceError):
        comparator.figures(search, wide)


# ---------------------------------------------------------------------------
# Mismatch search
# ---------------------------------------------------------------------------
SEARCH_RESOLUTION = comparator.SEARCH_RESOLUTION_MV * 1e-3


def search_samples(trip):
    """vint samples (V from the tap) and decisions (vint over the trip) of
    the search's halving steps for a comparator that trips at TRIP."""
    samples, over, level = [], [], 0.0
    for move in range(comparator.DECISIONS):
        samples.append(level)
        over.append(level > trip)
        step = comparator.SEARCH_STEP_MV * 1e-3 * comparator.STEP_RATIO ** move
        level += -step if over[-1] else step
    return np.array(samples), np.array(over)


@pytest.mark.parametrize("trip", [0.3e-3, -0.3e-3, 4.7e-3, -4.7e-3, 11.2e-3, -14.6e-3])
def test_search_brackets_every_trip_within_its_reach(trip):
    samples, over = search_samples(trip)
    point = comparator.bracket(samples, over, SEARCH_RESOLUTION)
    assert abs(point - trip) <= SEARCH_RESOLUTION / 2
    assert np.sign(point) == np.sign(trip)


def test_search_reach_and_resolution():
    assert comparator.search_reach_mv() >= 14.9
    last = comparator.SEARCH_STEP_MV * comparator.STEP_RATIO ** (comparator.DECISIONS - 2)
    assert last <= comparator.SEARCH_RESOLUTION_MV <= 1.5


@pytest.mark.parametrize("trip", [16e-3, -16e-3])
def test_trip_beyond_the_search_raises(trip):
    samples, over = search_samples(trip)
    with pytest.raises(spice.SpiceError):
        comparator.bracket(samples, over, SEARCH_RESOLUTION)


def test_bracket_takes_the_closest_decisions_in_any_order():
    samples = np.array([0.0, 8e-3, 4e-3, 2e-3, 3e-3]) - 1e-3
    over = samples > 1.4e-3
    for order in (np.arange(5), np.arange(5)[::-1], np.array([3, 0, 4, 1, 2])):
        point = comparator.bracket(samples[order], over[order], SEARCH_RESOLUTION)
        assert point * 1e3 == pytest.approx(1.5, abs=1e-9)
    point = comparator.bracket(-samples, ~over, SEARCH_RESOLUTION)
    assert point * 1e3 == pytest.approx(-1.5, abs=1e-9)


@pytest.mark.parametrize("samples, over", [
    ([0.0, 1e-3, 2e-3], [False, True, False]),
    ([0.0, 8e-3, 4e-3], [False, True, False]),
    ([0.0, 1e-3], [False, True, True]),
    ([0.0, NAN, 2e-3], [False, False, True]),
    ([0.0, None, 2e-3], [False, False, True]),
    ([], []),
])
def test_bracket_refuses_a_contradiction_a_gap_or_a_dead_sample(samples, over):
    with pytest.raises(spice.SpiceError):
        comparator.bracket(samples, over, SEARCH_RESOLUTION)


def search_record(high_trip, low_trip, delay=60 * PS):
    """Record of a search run: comp_high tripping at HIGH_TRIP over its tap
    and comp_low at LOW_TRIP, each vint moving between edges as the deck's
    search nodes do."""
    period, first = comparator.PERIOD_NS * NS, comparator.FIRST_EDGE_NS * NS
    time = np.arange(0.0, comparator.search_stop_ns() * NS, 5 * PS)
    clk, edges = clock(time, period, first, edge=20 * PS)
    assert len(edges) == comparator.DECISIONS
    signals = []
    for tap, trip, rising in ((0.49, high_trip, True), (0.21, low_trip, False)):
        samples, over = search_samples(trip)
        moves = np.append(np.diff(samples), 0.0)
        vint = np.full_like(time, tap)
        for edge, level, move in zip(edges, samples, moves):
            start = edge + comparator.MOVE_FROM_NS * NS
            share = np.clip((time - start) / (comparator.MOVE_NS * NS), 0.0, 1.0)
            vint = np.where(time >= edge, tap + level + move * share, vint)
        high = np.zeros_like(time)
        for k, edge in enumerate(edges):
            stop = edges[k + 1] + delay if k + 1 < len(edges) else time[-1] + 1
            if over[k] == rising:
                high = np.where((time >= edge + delay) & (time < stop), VDD, high)
        signals.append((vint, np.full_like(time, tap), high))
    (vinth, vth_high, above), (vintl, vth_low, below) = signals
    return time, (clk, vinth, vintl, vth_high, vth_low, above, below)


@pytest.mark.parametrize("high_trip, low_trip", [(2.3e-3, -6.1e-3), (-6.1e-3, 2.3e-3)])
def test_search_trips_reads_both_comparators(tmp_path, high_trip, low_trip):
    time, signals = search_record(high_trip, low_trip)
    path = write_wrdata(tmp_path / "search.dat", time, *signals)
    high, low = comparator.search_trips(path, VDD)
    assert abs(high - high_trip) <= SEARCH_RESOLUTION / 2
    assert abs(low - low_trip) <= SEARCH_RESOLUTION / 2
    assert np.sign(high) == np.sign(high_trip) and np.sign(low) == np.sign(low_trip)


@pytest.mark.parametrize("case", ["short", "dead_out", "nan", "missing"])
def test_search_trips_refuses_a_broken_record(tmp_path, case):
    time, signals = search_record(2.3e-3, -6.1e-3)
    signals = list(signals)
    if case == "short":
        keep = time < comparator.search_stop_ns() * NS - comparator.PERIOD_NS * NS
        time, signals = time[keep], [signal[keep] for signal in signals]
    elif case == "dead_out":
        signals[5] = np.zeros_like(time)
    elif case == "nan":
        signals[2][len(time) // 2] = NAN
    path = tmp_path / "search.dat"
    if case != "missing":
        write_wrdata(path, time, *signals)
    with pytest.raises(GARBLED):
        comparator.search_trips(path, VDD)


def test_search_deck_draws_its_own_seed_first(tmp_path):
    corner = corner_at(tmp_path)
    deck = comparator.search_deck(corner, tmp_path / "cells_mismatch.spice", 117)
    options = [line for line in deck.splitlines() if line.lower().startswith(".option")]
    assert options[0] == ".option seed=117"
    assert f"tran 1p {comparator.search_stop_ns():.3f}n 0 {comparator.MAX_STEP_PS}p" in deck
    assert "Xhigh vdd 0 clk vinth vth_high above comp_high" in deck
    assert "Xlow  vdd 0 clk vth_low vintl below comp_low" in deck


def test_die_runs_again_at_the_smaller_step_only_on_a_stopped_step(tmp_path, monkeypatch):
    corner = corner_at(tmp_path)
    steps = []

    def run(deck, name, directory):
        assert ".ic v(xhigh.q)=0" in deck
        steps.append(deck.split("tran 1p ")[1].split()[2])
        if len(steps) == 1:
            raise spice.SpiceError("search: Timestep too small; time = 8.09e-09")
        time, signals = search_record(2.3e-3, -6.1e-3)
        write_wrdata(directory / "search.dat", time, *signals)

    nodes = {"xhigh.q": 0.0, "xlow.q": 0.0}
    monkeypatch.setattr(comparator.spice, "run", run)
    high, low = comparator.die(corner, tmp_path / "cells", 101, nodes)
    assert steps == [f"{step}p" for step in comparator.SEARCH_MAX_STEPS_PS]
    assert abs(high - 2.3e-3) <= SEARCH_RESOLUTION / 2

    def broken(deck, name, directory):
        raise spice.SpiceError("search: ngspice did not finish (exit 1)")

    monkeypatch.setattr(comparator.spice, "run", broken)
    with pytest.raises(spice.SpiceError):
        comparator.die(corner, tmp_path / "cells", 102, nodes)

    def always_stopped(deck, name, directory):
        raise spice.SpiceError("search: Timestep too small")

    monkeypatch.setattr(comparator.spice, "run", always_stopped)
    with pytest.raises(spice.SpiceError):
        comparator.die(corner, tmp_path / "cells", 103, nodes)


# ---------------------------------------------------------------------------
# Mismatch figures
# ---------------------------------------------------------------------------
def seed_trips(high_mean, high_spread, low_mean, low_spread, count=40):
    unit = np.linspace(-1.0, 1.0, count)
    return list(zip(high_mean + high_spread * unit, low_mean + low_spread * unit))


@pytest.mark.parametrize("worse", ["high", "low"])
def test_mismatch_figures_take_the_worse_comparator(worse):
    trips = seed_trips(-1.5e-3, 6e-3, 1.2e-3, 3e-3)
    if worse == "low":
        trips = [(low, high) for high, low in trips]
    found = comparator.mismatch_figures(trips)
    spread = np.std(np.linspace(-1, 1, 40), ddof=1)
    high_expected = 1.5 + 3 * 6 * spread
    low_expected = 1.2 + 3 * 3 * spread
    if worse == "low":
        high_expected, low_expected = 1.2 + 3 * 3 * spread, 1.5 + 3 * 6 * spread
    assert found["trip_high_3sigma_mv"] == pytest.approx(high_expected, rel=1e-9)
    assert found["trip_low_3sigma_mv"] == pytest.approx(low_expected, rel=1e-9)
    assert found["trip_error_3sigma_mv"] == pytest.approx(1.5 + 18 * spread, rel=1e-9)
    for order in (trips[::-1], trips[7:] + trips[:7]):
        assert comparator.mismatch_figures(order) == pytest.approx(found, rel=1e-12)


def test_mismatch_figures_count_a_negative_mean_as_error():
    positive = comparator.mismatch_figures(seed_trips(2e-3, 1e-3, 0.5e-3, 1e-3))
    negative = comparator.mismatch_figures(seed_trips(-2e-3, 1e-3, 0.5e-3, 1e-3))
    assert positive["trip_error_3sigma_mv"] == pytest.approx(negative["trip_error_3sigma_mv"])
    assert positive["trip_error_3sigma_mv"] > 2.0 + 3 * 0.5


@pytest.mark.parametrize("case", ["missing_seed", "none", "nan", "single", "empty"])
def test_mismatch_figures_refuse_a_dead_seed(case):
    trips = seed_trips(-1.5e-3, 6e-3, 1.2e-3, 3e-3)
    if case == "missing_seed":
        trips = trips[:-1]
    elif case == "none":
        trips[5] = (None, 1e-3)
    elif case == "nan":
        trips[9] = (1e-3, NAN)
    elif case == "single":
        trips[3] = (1e-3,)
    else:
        trips = []
    with pytest.raises(spice.SpiceError):
        comparator.mismatch_figures(trips)
