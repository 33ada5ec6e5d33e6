# ---------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the waveform measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.special import jv

from tarvik import measure

F_REF = 312.5e6
F_OUT = 5.0e9
PS = 1e-12


def uneven_grid(stop, mean_step, seed=1):
    """Sample times with steps spread over 0.3 to 1.7 of MEAN_STEP, as a
    transient with adaptive steps gives."""
    rng = np.random.default_rng(seed)
    count = int(stop / mean_step * 1.1) + 10
    steps = mean_step * rng.uniform(0.3, 1.7, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def trapezoid_clock(time, period, high, edge, vdd=0.7, delay=0.0):
    """Clock with linear edges, HIGH measured between the half-swing points."""
    phase = np.mod(time - delay, period)
    corners = [0, edge, high, high + edge, period]
    return np.interp(phase, corners, [0, vdd, vdd, 0, 0])


def modulated(time, beta, am=0.0, square=False):
    """cos(2 pi fc t + beta sin(2 pi fm t)) with optional AM, as a sine or a
    square clock with edges of about 4 ps."""
    theta = 2 * np.pi * F_OUT * time + beta * np.sin(2 * np.pi * F_REF * time)
    carrier = np.tanh(np.cos(theta) / 0.06) if square else np.cos(theta)
    return 0.35 + 0.35 * (1 + am * np.cos(2 * np.pi * F_REF * time)) * carrier


def corner_clock(stop, beta, edge=0.1 * PS):
    """Phase-modulated square clock given only at the corners of its
    0.1 ps edges, as a PWL source or a logic waveform is written."""
    count = np.arange(int(2 * F_OUT * stop) + 2)
    middle = (count / 2 + 0.25) / F_OUT
    for _ in range(6):
        theta = 2 * np.pi * F_OUT * middle + beta * np.sin(2 * np.pi * F_REF * middle)
        slope = 2 * np.pi * (F_OUT + beta * F_REF * np.cos(2 * np.pi * F_REF * middle))
        middle -= (theta - np.pi * (count + 0.5)) / slope

    falling = count % 2 == 0
    time = np.concatenate((middle - edge / 2, middle + edge / 2))
    level = np.concatenate((np.where(falling, 0.7, 0.0), np.where(falling, 0.0, 0.7)))
    order = np.argsort(time)
    time, level = time[order], level[order]
    keep = (time > 0) & (time < stop)
    return (np.concatenate(([0.0], time[keep], [stop])),
            np.concatenate(([0.7], level[keep], [level[keep][-1]])))


def sideband_dbc(beta, am=0.0):
    upper = abs(jv(1, abs(beta)) + 0.5 * am * (jv(0, beta) + jv(2, beta)))
    return 20 * np.log10(upper / jv(0, beta))


# Crossings -----------------------------------------------------------------

def test_crossings_interpolate_between_uneven_samples():
    time = np.array([0.0, 1.0, 1.5, 4.0, 5.0])
    signal = np.array([0.0, 0.2, 1.0, 0.0, 0.0])
    assert measure.crossings(time, signal, 0.6) == pytest.approx([1.25])
    assert measure.crossings(time, signal, 0.6, edge="fall") == pytest.approx([2.5])


def test_crossings_of_a_sine_pick_the_asked_edge():
    time = uneven_grid(2e-9, 1 * PS)
    signal = 0.35 + 0.35 * np.sin(2 * np.pi * F_OUT * time)
    rises = measure.crossings(time, signal, 0.35, "rise")
    falls = measure.crossings(time, signal, 0.35, "fall")
    assert rises == pytest.approx(np.arange(1, rises.size + 1) / F_OUT, abs=0.01 * PS)
    assert falls == pytest.approx((np.arange(falls.size) + 0.5) / F_OUT, abs=0.01 * PS)


def test_crossings_alternate_when_a_sample_touches_the_level():
    time = np.arange(5.0)
    signal = np.array([0.0, 0.5, 0.0, 0.5, 1.0])
    assert measure.crossings(time, signal, 0.5, "rise") == pytest.approx([1.0, 3.0])
    assert measure.crossings(time, signal, 0.5, "fall") == pytest.approx([1.0])


@pytest.mark.parametrize("time, signal, edge", [
    ([], [], "rise"),
    ([0.0], [1.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "rise"),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "rising"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "Fall"),
])
def test_crossings_reject_garbled_input(time, signal, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, signal, 0.5, edge)


# Frequency and duty --------------------------------------------------------

def test_frequency_of_a_clock_on_uneven_steps():
    time = uneven_grid(4e-9, 2 * PS)
    signal = trapezoid_clock(time, 1 / F_OUT, 100 * PS, 15 * PS)
    assert measure.frequency(time, signal, 0.35) == pytest.approx(F_OUT, rel=1e-6)


def test_frequency_ignores_edges_before_start():
    time = uneven_grid(20e-9, 2 * PS)
    slow = 2.5e9
    switch = 10e-9
    phase = np.where(time < switch, slow * time, slow * switch + F_OUT * (time - switch))
    signal = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    assert measure.frequency(time, signal, 0.35, start=switch) == pytest.approx(F_OUT, rel=1e-5)
    whole = measure.frequency(time, signal, 0.35)
    assert slow < whole < F_OUT


def test_frequency_needs_three_rising_edges():
    time = uneven_grid(0.45e-9, 1 * PS)
    signal = 0.35 + 0.35 * np.sin(2 * np.pi * F_OUT * time)
    with pytest.raises(ValueError):
        measure.frequency(time, signal, 0.35, start=0.1e-9)


@pytest.mark.parametrize("duty", [30.0, 70.0])
def test_duty_reads_the_high_share(duty):
    period = 1 / F_OUT
    time = uneven_grid(6e-9, 1 * PS)
    edge = 16 * PS
    high = duty / 100 * period
    signal = trapezoid_clock(time, period, high, edge, delay=37 * PS)
    assert measure.duty_pct(time, signal, 0.35) == pytest.approx(duty, abs=0.05)
    assert measure.duty_pct(time, signal, 0.35, start=1.03e-9) == pytest.approx(duty, abs=0.05)


def test_duty_needs_a_whole_period():
    time = uneven_grid(0.3e-9, 1 * PS)
    signal = trapezoid_clock(time, 1 / F_OUT, 100 * PS, 15 * PS)
    with pytest.raises(ValueError):
        measure.duty_pct(time, signal, 0.35, start=0.1e-9)


# Phase error and settling --------------------------------------------------

def test_phase_error_late_feedback_is_positive():
    ref = np.arange(10) / F_REF
    ref_times, errors = measure.phase_error(ref, ref + 7 * PS)
    assert ref_times == pytest.approx(ref, abs=1e-15)
    assert errors == pytest.approx(np.full(10, 7 * PS), abs=1e-15)
    _, errors = measure.phase_error(ref, ref - 7 * PS)
    assert errors == pytest.approx(np.full(10, -7 * PS), abs=1e-15)


def test_phase_error_pairs_when_feedback_starts_first():
    ref = np.arange(0, 8) / F_REF
    fb = np.arange(-3, 12) / F_REF + 5 * PS
    ref_times, errors = measure.phase_error(ref, fb)
    assert ref_times == pytest.approx(ref, abs=1e-15)
    assert errors == pytest.approx(np.full(8, 5 * PS), abs=1e-15)


def test_phase_error_pairs_when_reference_starts_first():
    ref = np.arange(-4, 12) / F_REF
    fb = np.arange(0, 6) / F_REF - 11 * PS
    ref_times, errors = measure.phase_error(ref, fb)
    assert ref_times == pytest.approx(np.arange(0, 6) / F_REF, abs=1e-15)
    assert errors == pytest.approx(np.full(6, -11 * PS), abs=1e-15)


def test_phase_error_keeps_one_feedback_edge_per_cycle():
    ref = np.arange(4) / F_REF
    fb = np.sort(np.concatenate((ref + 20 * PS, [ref[2] - 3 * PS])))
    ref_times, errors = measure.phase_error(ref, fb)
    assert ref_times == pytest.approx(ref, abs=1e-15)
    assert errors == pytest.approx([20 * PS, 20 * PS, -3 * PS, 20 * PS], abs=1e-15)


def test_phase_error_against_a_single_reference_edge():
    ref_times, errors = measure.phase_error([1e-9], [0.5e-9, 1.004e-9, 1.6e-9])
    assert ref_times == pytest.approx([1e-9], abs=1e-15)
    assert errors == pytest.approx([4 * PS], abs=1e-15)


@pytest.mark.parametrize("ref, fb", [
    ([], [1.0]),
    ([1.0], []),
    ([0.0, np.nan], [0.0]),
    ([0.0, 2.0, 1.0], [0.0]),
    ([0.0, 1.0], [5.0, 6.0]),
])
def test_phase_error_rejects_garbled_input(ref, fb):
    with pytest.raises(ValueError):
        measure.phase_error(ref, fb)


def settling_record():
    ring = [40, -20, 5, 2.8, 1.5, -1.0, 2.5, 0.5]
    steady = [1.0, -1.0] * 15
    return (10 + np.array(ring + steady)) * PS


def test_settle_index_is_after_the_last_excursion():
    errors = settling_record()
    assert measure.settled(errors, window=20, tolerance=2 * PS)
    assert measure.settle_index(errors, window=20, tolerance=2 * PS) == 7
    assert measure.settle_index(errors, window=20, tolerance=3 * PS) == 3


def test_settle_index_of_a_record_settled_throughout():
    errors = np.full(25, 4 * PS)
    assert measure.settle_index(errors) == 0


def test_unsettled_records():
    ramp = np.linspace(0, 40 * PS, 40)
    assert not measure.settled(ramp, window=20, tolerance=2 * PS)
    with pytest.raises(ValueError):
        measure.settle_index(ramp, window=20, tolerance=2 * PS)
    assert not measure.settled(np.zeros(19), window=20)
    wobble = 10 * PS + np.array([3.0, -3.0] * 15) * PS
    assert not measure.settled(wobble, window=20, tolerance=2 * PS)
    assert measure.settled(wobble, window=20, tolerance=3.1 * PS)
    with pytest.raises(ValueError):
        measure.settled([0.0] * 30 + [np.nan])
    with pytest.raises(ValueError):
        measure.settled([], window=20)
    with pytest.raises(ValueError):
        measure.settled(np.zeros(30), tolerance=0.0)


def test_static_phase_error_keeps_its_sign():
    errors = np.concatenate((np.full(10, 30 * PS), np.full(20, -7 * PS)))
    assert measure.static_phase_error(errors, window=20) == pytest.approx(-7 * PS, abs=1e-15)
    assert measure.static_phase_error(-errors, window=20) == pytest.approx(7 * PS, abs=1e-15)
    assert measure.static_phase_error(settling_record()) == pytest.approx(10 * PS, abs=1e-15)
    with pytest.raises(ValueError):
        measure.static_phase_error(errors[:19], window=20)


# Spur ----------------------------------------------------------------------

SPAN = 10 / F_REF


@pytest.fixture(scope="module")
def spur_grid():
    return uneven_grid(SPAN + 0.5e-9, 0.5 * PS, seed=7)


@pytest.mark.parametrize("square", [False, True])
@pytest.mark.parametrize("beta", [0.02, 0.04])
def test_spur_of_phase_modulation(spur_grid, square, beta):
    signal = modulated(spur_grid, beta, square=square)
    found = measure.spur_dbc(spur_grid, signal, F_OUT, F_REF, 0.2e-9, spur_grid[-1])
    assert found == pytest.approx(sideband_dbc(beta), abs=0.5)


@pytest.mark.parametrize("beta", [0.02, 0.0])
def test_spur_of_a_clock_with_sub_sample_edges(beta):
    time, signal = corner_clock(SPAN + 0.5e-9, beta)
    found = measure.spur_dbc(time, signal, F_OUT, F_REF, 0.2e-9, time[-1])
    if beta:
        assert found == pytest.approx(sideband_dbc(beta), abs=0.5)
    else:
        assert found < -90


def test_spur_keeps_a_settling_tail_off_the_sidebands(spur_grid):
    tail = 0.5 * np.exp(-spur_grid / 10e-9)
    theta = 2 * np.pi * F_OUT * spur_grid + 0.02 * np.sin(2 * np.pi * F_REF * spur_grid) + tail
    signal = 0.35 + 0.35 * np.tanh(np.cos(theta) / 0.06)
    found = measure.spur_dbc(spur_grid, signal, F_OUT, F_REF, 0.2e-9, spur_grid[-1])
    assert found == pytest.approx(sideband_dbc(0.02), abs=0.5)


@pytest.mark.parametrize("beta", [0.04, -0.04])
def test_spur_picks_the_larger_sideband(spur_grid, beta):
    signal = modulated(spur_grid, beta, am=0.02)
    found = measure.spur_dbc(spur_grid, signal, F_OUT, F_REF, 0.0, spur_grid[-1])
    assert sideband_dbc(beta, am=0.02) == pytest.approx(20 * np.log10(0.03), abs=0.05)
    assert found == pytest.approx(sideband_dbc(beta, am=0.02), abs=0.5)


@pytest.mark.parametrize("square", [False, True])
def test_spur_of_a_clean_clock_is_far_down(spur_grid, square):
    signal = modulated(spur_grid, 0.0, square=square)
    assert measure.spur_dbc(spur_grid, signal, F_OUT, F_REF, 0.0, spur_grid[-1]) < -90


def test_spur_rejects_bad_windows(spur_grid):
    signal = modulated(spur_grid, 0.02)
    with pytest.raises(ValueError):
        measure.spur_dbc(spur_grid, signal, F_OUT, F_REF, -1e-9, spur_grid[-1])
    with pytest.raises(ValueError):
        measure.spur_dbc(spur_grid, signal, F_OUT, F_REF, 0.0, spur_grid[-1] + 1e-9)
    with pytest.raises(ValueError):
        measure.spur_dbc(spur_grid, signal, F_OUT, F_REF, 0.0, 1.5 / F_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc(spur_grid, signal, F_OUT, np.pi * 1e8, 0.0, spur_grid[-1])
    with pytest.raises(ValueError):
        measure.spur_dbc(spur_grid[:-1], signal, F_OUT, F_REF, 0.0, 5e-9)


# Power ---------------------------------------------------------------------

def test_power_of_a_delivering_source_is_positive():
    time = uneven_grid(10e-9, 5 * PS)
    current = np.full(time.size, -2e-3)
    assert measure.power_mw(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(1.4)


def test_power_of_a_reversed_current_raises():
    time = uneven_grid(10e-9, 5 * PS)
    with pytest.raises(ValueError, match="reversed"):
        measure.power_mw(time, np.full(time.size, 2e-3), 0.7, 1e-9, 9e-9)
    with pytest.raises(ValueError, match="reversed"):
        measure.power_mw(time, np.zeros(time.size), 0.7, 1e-9, 9e-9)


def test_power_takes_the_mean_through_a_short_reversal():
    """A switching load can push charge back into the supply for a moment;
    only the window's net charge decides."""
    time = np.linspace(0.0, 10e-9, 1001)
    current = np.where((time > 4e-9) & (time < 5e-9), 1e-3, -2e-3)
    assert np.count_nonzero(current > 0) > 50
    assert measure.power_mw(time, current, 0.7, 0.0, 10e-9) == pytest.approx(
        0.7 * (2e-3 * 0.9 - 1e-3 * 0.1) * 1e3, rel=1e-2)
    assert measure.power_mw(time, current[::-1], 0.7, 0.0, 10e-9) == pytest.approx(
        0.7 * (2e-3 * 0.9 - 1e-3 * 0.1) * 1e3, rel=1e-2)


@pytest.mark.parametrize("vdd", [-0.7, 0.0, float("nan")])
def test_power_of_a_supply_that_is_not_positive_raises(vdd):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.power_mw(time, np.full(101, -1e-3), vdd, 1e-9, 9e-9)


def test_power_integrates_a_ramp_over_the_window_only():
    time = np.array([0.0, 1.0, 3.0, 4.0, 10.0]) * 1e-9
    current = -1e-3 * time / 10e-9
    expected = 0.7 * 1e-3 * (2.5 + 7.5) / 2 / 10 * 1e3
    assert measure.power_mw(time, current, 0.7, 2.5e-9, 7.5e-9) == pytest.approx(expected)


def test_power_clips_a_curved_current_to_the_window():
    time = uneven_grid(10e-9, 2 * PS, seed=3)
    current = -1e-3 * (time / 10e-9) ** 2
    mean_current = -1e-3 * (7.5**3 - 2.5**3) / (3 * 5.0 * 100)
    expected = -0.7 * mean_current * 1e3
    assert measure.power_mw(time, current, 0.7, 2.5e-9, 7.5e-9) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_power_rejects_a_window_outside_the_data(start, stop):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.power_mw(time, np.full(101, -1e-3), 0.7, start, stop)


# Band overlap --------------------------------------------------------------

def test_overlap_takes_the_least_pair_in_either_place():
    lows = [1.00e9, 1.50e9, 2.00e9]
    highs = [2.00e9, 2.40e9, 3.00e9]
    assert measure.overlap_pct(lows, highs) == pytest.approx(40.0)
    lows = [1.00e9, 1.60e9, 2.00e9]
    highs = [2.00e9, 2.60e9, 3.00e9]
    assert measure.overlap_pct(lows, highs) == pytest.approx(40.0)


def test_overlap_divides_by_the_wider_band():
    assert measure.overlap_pct([1.0, 1.5], [2.0, 3.5]) == pytest.approx(25.0)


def test_overlap_of_a_gap_is_negative():
    assert measure.overlap_pct([1.0, 2.2], [2.0, 3.2]) == pytest.approx(-20.0)


@pytest.mark.parametrize("lows, highs", [
    ([1.0], [2.0]),
    ([], []),
    ([1.0, 1.5], [2.0, 2.5, 3.0]),
    ([1.0, 1.5], [2.0, 1.5]),
    ([1.0, 0.9], [2.0, 2.5]),
    ([1.0, 1.0], [2.0, 2.5]),
    ([1.0, np.nan], [2.0, 2.5]),
])
def test_overlap_rejects_a_garbled_bank(lows, highs):
    with pytest.raises(ValueError):
        measure.overlap_pct(lows, highs)
