# ---------------------------------------------------------------------------
# test_bench_bias.py  Start-up, settling and window means of the bias bench
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import bias
from tarvik import mismatch, spice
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
            "vdd": 0.7, "iq_source": 7.5e-6, "iq_sink": 6.5e-6, "step_out": 7.0e-3,
            "step_in": 8.0e-3, "kick_settle_ns": 4.5}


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
    ("iq_source", -1e-6), ("iq_sink", NAN), ("step_out", -1e-3), ("step_in", None),
    ("kick_settle_ns", -1.0), ("kick_settle_ns", NAN),
])
def test_figures_with_a_dead_reading_raise(key, value):
    with pytest.raises(spice.SpiceError):
        bias.figures({**READINGS, key: value})


def test_figures_without_a_reading_raise():
    with pytest.raises(spice.SpiceError):
        bias.figures({key: value for key, value in READINGS.items() if key != "settle_low_ns"})


@pytest.mark.parametrize("source, sink", [(7.5e-6, 6.5e-6), (6.5e-6, 7.5e-6)])
def test_figures_take_the_lesser_output_current(source, sink):
    found = bias.figures({**READINGS, "iq_source": source, "iq_sink": sink})
    assert found["iq_ua"] == pytest.approx(6.5, abs=1e-9)


@pytest.mark.parametrize("out, into", [(7e-3, 8e-3), (8e-3, 7e-3), (8e-3, 0.0)])
def test_figures_take_the_larger_step_excursion(out, into):
    found = bias.figures({**READINGS, "step_out": out, "step_in": into})
    assert found["step_dip_mv"] == pytest.approx(8.0, abs=1e-9)
    assert found["kick_settle_ns"] == pytest.approx(4.5, abs=1e-12)


def test_figures_keep_the_kick_out_of_the_taps():
    found = bias.figures({**READINGS, "kick_settle_ns": 30.0})
    assert found["wide_settle_ns"] == pytest.approx(1.2, abs=1e-12)


# ---------------------------------------------------------------------------
# Step excursion and kick
# ---------------------------------------------------------------------------


def step_record(depth, overshoot, start_ns=100.0):
    """vmid at 0.35 V, dipping by DEPTH 1 ns after START_NS, then
    overshooting by OVERSHOOT and settling."""
    time_ns = np.arange(0.0, 300.0, 0.05)
    since = np.clip(time_ns - start_ns, 0.0, None)
    shape = -depth * np.exp(-((since - 1.0) / 0.5) ** 2) \
        + overshoot * np.exp(-((since - 4.0) / 1.0) ** 2)
    return time_ns, 0.35 + np.where(time_ns >= start_ns, shape, 0.0)


@pytest.mark.parametrize("depth, overshoot", [(8e-3, 2e-3), (2e-3, 8e-3)])
def test_excursion_follows_the_direction(depth, overshoot):
    time_ns, vmid = step_record(depth, overshoot)
    down = bias.excursion(time_ns, vmid, 100.0, 200.0, 0.35, -1)
    up = bias.excursion(time_ns, vmid, 100.0, 200.0, 0.35, 1)
    assert down == pytest.approx(depth, rel=1e-3)
    assert up == pytest.approx(overshoot, rel=1e-3)


def test_excursion_that_never_moves_that_way_is_zero():
    time_ns, vmid = step_record(8e-3, 0.0)
    assert bias.excursion(time_ns, vmid, 100.0, 200.0, 0.35, 1) == pytest.approx(0.0, abs=1e-12)


def test_excursion_ignores_what_lies_outside_its_window():
    time_ns, vmid = step_record(8e-3, 0.0)
    vmid[time_ns < 90.0] = 0.2
    assert bias.excursion(time_ns, vmid, 100.0, 200.0, 0.35, -1) == pytest.approx(8e-3, rel=1e-3)


@pytest.mark.parametrize("case", ["nan", "rest", "window", "direction", "mismatched"])
def test_excursion_garbled_raises(case):
    time_ns, vmid = step_record(8e-3, 2e-3)
    rest, window, direction = 0.35, (100.0, 200.0), -1
    if case == "nan":
        vmid[2100] = NAN
    elif case == "rest":
        rest = NAN
    elif case == "window":
        window = (400.0, 500.0)
    elif case == "direction":
        direction = 0
    else:
        vmid = vmid[:-1]
    with pytest.raises(GARBLED):
        bias.excursion(time_ns, vmid, *window, rest, direction)


def ringing(tau_ns, period_ns, amplitude=1e-3, start_ns=100.0, stop_ns=400.0):
    time_ns = np.arange(0.0, stop_ns, 0.01)
    since = np.clip(time_ns - start_ns, 0.0, None)
    if period_ns:
        wave = np.sin(2 * np.pi * since / period_ns)
    else:
        wave = np.ones_like(since)
    deviation = np.where(time_ns >= start_ns, amplitude * np.exp(-since / tau_ns) * wave, 0.0)
    return time_ns, 0.35 + deviation


@pytest.mark.parametrize("tau_ns", [2.0, 20.0])
def test_kick_settle_time_of_a_plain_decay(tau_ns):
    time_ns, vmid = ringing(tau_ns, None)
    assert bias.kick_settle_time(time_ns, vmid, 100.0, 0.35) == pytest.approx(
        tau_ns * math.log(1 / bias.KICK_BAND), rel=1e-3)


@pytest.mark.parametrize("amplitude", [1e-3, -1e-3])
def test_kick_settle_time_grows_with_the_ring(amplitude):
    damped = bias.kick_settle_time(*ringing(3.0, 7.0, amplitude), 100.0, 0.35)
    ringing_long = bias.kick_settle_time(*ringing(30.0, 7.0, amplitude), 100.0, 0.35)
    envelope = 30.0 * math.log(1 / bias.KICK_BAND)
    assert ringing_long > 5 * damped
    assert envelope - 7.0 < ringing_long <= envelope + 0.01


@pytest.mark.parametrize("case", ["flat", "unsettled", "nan", "late"])
def test_kick_settle_time_dead_or_garbled_raises(case):
    time_ns, vmid = ringing(3.0, 7.0)
    start = 100.0
    if case == "flat":
        vmid = np.full_like(time_ns, 0.35)
    elif case == "unsettled":
        time_ns, vmid = ringing(300.0, 7.0)
    elif case == "nan":
        vmid[-10] = NAN
    else:
        start = 500.0
    with pytest.raises(GARBLED):
        bias.kick_settle_time(time_ns, vmid, start, 0.35)


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------


def die_record(offset=2e-3, source=7e-6, sink=6e-6, dip_out=9e-3, dip_in=5e-3, vdd=0.7):
    """One die's run: vmid at 0.5 vdd plus OFFSET, the output pair's
    PMOS drain current negative, the two step excursions and 190 uA of
    supply."""
    time_ns = np.arange(0.0, bias.MISMATCH_STOP_NS, 0.05)
    vmid = np.full_like(time_ns, 0.5 * vdd + offset)
    for start, depth, direction in ((bias.SETTLE_NS, dip_out, -1),
                                    (bias.SETTLE_NS + 2 * bias.MISMATCH_STEP_NS, dip_in, 1)):
        since = time_ns - start
        vmid += direction * depth * np.exp(-((since - 1.0) / 0.5) ** 2) * (since >= 0)
    return (time_ns, vmid, np.full_like(time_ns, -source), np.full_like(time_ns, sink),
            np.full_like(time_ns, 190e-6))


@pytest.mark.parametrize("source, sink, out, into", [
    (7e-6, 6e-6, 9e-3, 5e-3), (6e-6, 7e-6, 5e-3, 9e-3),
])
def test_die_reading_takes_the_lesser_current_and_the_larger_dip(source, sink, out, into):
    reading = bias.die_reading(*die_record(-3e-3, source, sink, out, into), 0.7)
    assert reading["iq"] == pytest.approx(6e-6, rel=1e-9)
    assert reading["dip"] == pytest.approx(9e-3, rel=1e-3)
    assert reading["offset"] == pytest.approx(-3e-3, abs=1e-9)
    assert reading["supply"] == pytest.approx(190e-6, rel=1e-9)


@pytest.mark.parametrize("case", ["reversed_pmos", "nan_vmid", "nan_supply", "short"])
def test_die_reading_dead_or_garbled_raises(case):
    time_ns, vmid, pair_p, pair_n, supply = die_record()
    if case == "reversed_pmos":
        pair_p = -pair_p
    elif case == "nan_vmid":
        vmid[100] = NAN
    elif case == "nan_supply":
        supply[-1] = NAN
    else:
        keep = time_ns < bias.SETTLE_NS - 30.0
        time_ns, vmid, pair_p, pair_n, supply = (time_ns[keep], vmid[keep], pair_p[keep],
                                                 pair_n[keep], supply[keep])
    with pytest.raises(GARBLED):
        bias.die_reading(time_ns, vmid, pair_p, pair_n, supply, 0.7)


TEMPS = [-40.0, 25.0, 125.0]


def dies(offset_scale=None, dip_scale=None, iq_scale=None):
    """40 dies over TEMPS with a known spread, each temperature scaled."""
    spread = np.linspace(-1.0, 1.0, len(mismatch.SEEDS))
    offset_scale = offset_scale or {-40.0: 1.0, 25.0: 1.0, 125.0: 1.0}
    dip_scale = dip_scale or {-40.0: 1.0, 25.0: 1.0, 125.0: 1.0}
    iq_scale = iq_scale or {-40.0: 1.0, 25.0: 1.0, 125.0: 1.0}
    return [{temp: {"iq": (7e-6 + 2e-6 * s) * iq_scale[temp],
                    "offset": (1e-3 + 4e-3 * s) * offset_scale[temp],
                    "dip": (8e-3 + 3e-3 * s) * dip_scale[temp]} for temp in TEMPS}
            for s in spread]


NOMINAL = {-40.0: {"iq": 5e-6, "offset": -1.5e-3, "dip": 8e-3, "supply": 180e-6},
           25.0: {"iq": 7e-6, "offset": 0.5e-3, "dip": 7e-3, "supply": 190e-6},
           125.0: {"iq": 12e-6, "offset": 1.0e-3, "dip": 6e-3, "supply": 210e-6}}


def expected(values, kind):
    mean, sigma = np.mean(values), np.std(values, ddof=1)
    return abs(mean) + 3 * sigma if kind == "magnitude" else mean + 3 * sigma


def test_mismatch_figures_take_the_worst_temperature_in_either_order():
    for worst in (-40.0, 125.0):
        scale = {temp: (2.0 if temp == worst else 1.0) for temp in TEMPS}
        found = bias.mismatch_figures(NOMINAL, dies(offset_scale=scale, dip_scale=scale),
                                      TEMPS, 25.0)
        sample = dies(offset_scale=scale, dip_scale=scale)
        offsets = [die[worst]["offset"] for die in sample]
        dips = [die[worst]["dip"] for die in sample]
        assert found["vmid_offset_mv"] == pytest.approx(expected(offsets, "magnitude") * 1e3)
        assert found["step_dip_high_mv"] == pytest.approx(expected(dips, "high") * 1e3)


def test_mismatch_figures_take_the_current_at_the_corner_temperature():
    scale = {-40.0: 0.5, 25.0: 1.0, 125.0: 3.0}
    sample = dies(iq_scale=scale)
    for own in TEMPS:
        found = bias.mismatch_figures(NOMINAL, sample, TEMPS, own)
        currents = [die[own]["iq"] for die in sample]
        assert found["iq_high_ua"] == pytest.approx(expected(currents, "high") * 1e6)
        assert found["iq_nominal_ua"] == pytest.approx(NOMINAL[own]["iq"] * 1e6)
        assert found["supply_nominal_ua"] == pytest.approx(NOMINAL[own]["supply"] * 1e6)


def test_mismatch_offset_is_a_magnitude():
    negative = [{temp: {**reading, "offset": -reading["offset"]} for temp, reading in die.items()}
                for die in dies()]
    plain = bias.mismatch_figures(NOMINAL, dies(), TEMPS, 25.0)
    flipped = bias.mismatch_figures(NOMINAL, negative, TEMPS, 25.0)
    assert flipped["vmid_offset_mv"] == pytest.approx(plain["vmid_offset_mv"])
    assert plain["vmid_offset_nominal_mv"] == pytest.approx(1.5, abs=1e-9)
    assert plain["step_dip_nominal_mv"] == pytest.approx(8.0, abs=1e-9)


@pytest.mark.parametrize("case", ["missing_seed", "missing_temp", "nan", "own_temp",
                                  "nominal_nan", "nominal_missing_temp", "nominal_supply"])
def test_mismatch_figures_dead_or_missing_raise(case):
    sample, nominal, own = dies(), dict(NOMINAL), 25.0
    if case == "missing_seed":
        sample = sample[:-1]
    elif case == "missing_temp":
        del sample[5][125.0]
    elif case == "nan":
        sample[7][-40.0]["dip"] = NAN
    elif case == "own_temp":
        own = 85.0
    elif case == "nominal_nan":
        nominal[-40.0] = {**nominal[-40.0], "iq": NAN, "offset": NAN}
    elif case == "nominal_supply":
        nominal[25.0] = {**nominal[25.0], "supply": 0.0}
    else:
        del nominal[-40.0]
    with pytest.raises(spice.SpiceError):
        bias.mismatch_figures(nominal, sample, TEMPS, own)


def test_mismatch_temps_hold_the_corner_and_the_cold_extreme():
    corner = type("Corner", (), {"temp": 25.0})
    assert bias.mismatch_temps(corner) == [-40.0, 25.0]
    corner.temp = 125.0
    assert bias.mismatch_temps(corner) == [-40.0, 125.0]
    corner.temp = -40.0
    assert bias.mismatch_temps(corner) == [-40.0]


def test_mismatch_deck_starts_with_the_seed():
    corner = type("Corner", (), {"header": "h.spice", "netlist": "c.spice", "vdd": 0.7})
    text = bias.mismatch_deck(corner, "m.spice", 117, [-40.0, 125.0])
    lines = text.splitlines()
    assert lines[1] == ".option seed=117"
    assert ".include m.spice" in lines
    assert text.count("tran ") == 2 and "option temp=-40" in text and "option temp=125" in text
    plain = bias.mismatch_deck(corner, "m.spice", None, [25.0])
    assert "seed" not in plain.split("\n", 2)[1] and ".include c.spice" in plain


def test_a_run_that_stopped_early_is_refused():
    time_ns = np.arange(0.0, 11.0, 0.5)
    with pytest.raises(spice.SpiceError):
        bias.check_span(time_ns, bias.MISMATCH_STOP_NS, "die")
    with pytest.raises(spice.SpiceError):
        bias.check_span(time_ns[:0], bias.MISMATCH_STOP_NS, "die")
    bias.check_span(np.array([0.0, bias.MISMATCH_STOP_NS]), bias.MISMATCH_STOP_NS, "die")
