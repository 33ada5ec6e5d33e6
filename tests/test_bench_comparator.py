# ---------------------------------------------------------------------------
# test_bench_comparator.py  Trip point and decision delay of the comparator bench
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import comparator
from tarvik import spice
from synthetic import VDD, PS, NS, NAN, GARBLED, pulses, clock, write_wrdata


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
