# ---------------------------------------------------------------------------
# test_bench_bias.py  Start-up, settling and window means of the bias bench
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import bias
from tarvik import spice
from synthetic import NAN, GARBLED


def startup(tau_ns, overshoot=False):
    time_ns = np.arange(0.0, 600.0, 0.2)
    rise = np.exp(-np.clip(time_ns - bias.RAMP_NS, 0.0, None) / tau_ns)
    current = 10e-6 * (1 + 0.5 * rise if overshoot else 1 - rise)
    return time_ns, current


@pytest.mark.parametrize("tau_ns", [20.0, 40.0])
def test_start_time_of_exponential_start(tau_ns):
    time_ns, current = startup(tau_ns)
    expected = tau_ns * math.log(10)
    assert bias.start_time(time_ns, current, bias.RAMP_NS, 10e-6) == pytest.approx(
        expected, abs=0.25)


def test_start_time_from_above():
    time_ns, current = startup(20.0, overshoot=True)
    assert bias.start_time(time_ns, current, bias.RAMP_NS, 10e-6) == pytest.approx(
        20.0 * math.log(5), abs=0.25)


def test_start_time_counts_a_late_dip():
    time_ns, current = startup(20.0)
    current[(time_ns > 299.0) & (time_ns < 300.0)] = 5e-6
    assert bias.start_time(time_ns, current, bias.RAMP_NS, 10e-6) == pytest.approx(
        200.0, abs=0.25)


def test_start_time_ignores_the_ramp():
    time_ns = np.arange(0.0, 300.0, 0.2)
    current = np.where(time_ns < bias.RAMP_NS, 0.0, 10e-6)
    assert bias.start_time(time_ns, current, bias.RAMP_NS, 10e-6) == 0.0


@pytest.mark.parametrize("final", [0.0, -10e-6, NAN])
def test_start_time_without_current_raises(final):
    time_ns, current = startup(20.0)
    with pytest.raises(spice.SpiceError):
        bias.start_time(time_ns, current, bias.RAMP_NS, final)


def test_start_time_unsettled_raises():
    time_ns, current = startup(20.0)
    current[-1] = 0.0
    with pytest.raises(spice.SpiceError):
        bias.start_time(time_ns, current, bias.RAMP_NS, 10e-6)


@pytest.mark.parametrize("case", [
    "mismatched", "empty", "nan",
])
def test_start_time_garbled_raises(case):
    time_ns, current = startup(20.0)
    if case == "mismatched":
        current = current[:-1]
    elif case == "empty":
        time_ns, current = time_ns[:0], current[:0]
    else:
        current[-50:] = NAN
    with pytest.raises(GARBLED):
        bias.start_time(time_ns, current, bias.RAMP_NS, 10e-6)


def tap_step(start, final, tau_ns=5.0):
    time_ns = np.arange(0.0, 800.0, 0.2)
    decay = np.exp(-np.clip(time_ns - bias.WIDE_NS, 0.0, None) / tau_ns)
    return time_ns, final + (start - final) * decay


@pytest.mark.parametrize("start, final", [(0.406, 0.49), (0.294, 0.21)])
def test_settle_time_either_direction(start, final):
    time_ns, signal = tap_step(start, final)
    expected = 5.0 * math.log(abs(final - start) / 2e-3)
    assert bias.settle_time(time_ns, signal, bias.WIDE_NS, final, 2e-3) == pytest.approx(
        expected, abs=0.25)


def test_times_interpolate_between_coarse_samples():
    time_ns = np.array([0.0, 100.0, 103.0, 104.0, 600.0, 601.0, 601.4, 602.0, 700.0])
    current = np.array([0.0, 5.0, 8.5, 9.5, 10.0, 10.0, 10.0, 10.0, 10.0]) * 1e-6
    assert bias.start_time(time_ns, current, 100.0, 10e-6) == pytest.approx(3.5, abs=1e-9)
    tap = np.array([0.406] * 5 + [0.47, 0.486, 0.489, 0.49])
    assert bias.settle_time(time_ns, tap, 600.0, 0.49, 2e-3) == pytest.approx(1.8, abs=1e-9)


def test_settle_time_ignores_excursion_before_start():
    time_ns, signal = tap_step(0.49, 0.49)
    signal[time_ns < 300.0] = 0.0
    assert bias.settle_time(time_ns, signal, bias.WIDE_NS, 0.49, 2e-3) == 0.0


def test_settle_time_unsettled_raises():
    time_ns, signal = tap_step(0.406, 0.49, tau_ns=200.0)
    with pytest.raises(spice.SpiceError):
        bias.settle_time(time_ns, signal, bias.WIDE_NS, 0.49, 2e-3)


@pytest.mark.parametrize("case", [
    "mismatched", "empty", "nan", "nan_final",
])
def test_settle_time_garbled_raises(case):
    time_ns, signal = tap_step(0.406, 0.49)
    final = 0.49
    if case == "mismatched":
        signal = signal[:-1]
    elif case == "empty":
        time_ns, signal = time_ns[:0], signal[:0]
    elif case == "nan":
        signal[-50:] = NAN
    else:
        final = NAN
    with pytest.raises(GARBLED):
        bias.settle_time(time_ns, signal, bias.WIDE_NS, final, 2e-3)


def test_window_mean_takes_half_open_window():
    time_ns = np.arange(0.0, 200.0, 0.5)
    signal = np.where(time_ns < 100.0, 1.0, 3.0)
    assert bias.window_mean(time_ns, signal, 100.0, 150.0) == pytest.approx(3.0, abs=1e-12)
    assert bias.window_mean(time_ns, signal, 50.0, 100.0) == pytest.approx(1.0, abs=1e-12)
    assert bias.window_mean(time_ns, signal, 75.0, 125.0) == pytest.approx(2.0, abs=1e-12)


@pytest.mark.parametrize("case", [
    "empty_window", "mismatched", "nan",
])
def test_window_mean_garbled_raises(case):
    time_ns = np.arange(0.0, 200.0, 0.5)
    signal = np.ones_like(time_ns)
    window = (50.0, 100.0)
    if case == "empty_window":
        window = (300.0, 400.0)
    elif case == "mismatched":
        signal = signal[:-1]
    else:
        signal[150] = NAN
    with pytest.raises(GARBLED):
        bias.window_mean(time_ns, signal, *window)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
READINGS = {"start_ns": 41.5, "settle_high_ns": 1.2, "settle_low_ns": 0.8,
            "iunit": 9.75e-6, "vmid_rest": 0.35, "vmid_source": 0.346,
            "vmid_sink": 0.3535, "search_high": 0.406, "search_low": 0.294,
            "lock_high": 0.49, "lock_low": 0.21, "supply": 60e-6, "supply_lock": 64e-6,
            "vdd": 0.7}


@pytest.mark.parametrize("high_ns, low_ns", [(1.2, 0.8), (0.8, 1.2), (1.2, 0.0)])
def test_figures_take_the_later_tap(high_ns, low_ns):
    found = bias.figures({**READINGS, "settle_high_ns": high_ns, "settle_low_ns": low_ns})
    assert found["wide_settle_ns"] == pytest.approx(1.2, abs=1e-12)
    assert found["start_ns"] == pytest.approx(41.5, abs=1e-12)


def test_figures_keep_the_sign_of_the_vmid_load_steps():
    found = bias.figures(READINGS)
    assert found["vmid_source_mv"] == pytest.approx(-4.0, abs=1e-9)
    assert found["vmid_sink_mv"] == pytest.approx(3.5, abs=1e-9)
    assert found["iunit_ua"] == pytest.approx(9.75, abs=1e-9)
    assert found["power_uw"] == pytest.approx(42.0, abs=1e-9)
    assert found["vth_low_wide_v"] == 0.21 and found["vth_high_v"] == 0.406


@pytest.mark.parametrize("key, value", [
    ("start_ns", None), ("start_ns", NAN), ("start_ns", -1.0),
    ("settle_high_ns", None), ("settle_low_ns", NAN), ("settle_low_ns", -0.5),
    ("vmid_source", NAN), ("supply", float("inf")), ("vdd", None),
])
def test_figures_with_a_dead_reading_raise(key, value):
    with pytest.raises(spice.SpiceError):
        bias.figures({**READINGS, key: value})


def test_figures_without_a_reading_raise():
    with pytest.raises(spice.SpiceError):
        bias.figures({key: value for key, value in READINGS.items() if key != "settle_low_ns"})
