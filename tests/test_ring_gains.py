# ---------------------------------------------------------------------------
# test_ring_gains.py  Shared ring gain windows and their reduction
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import loop, loopgain, vco_range
from model import fit
from tarvik import spice
from synthetic import NAN, corner_at, write_wrdata

VINT = 0.35


def ring(kp, ki, f0=5.0e9, vint=VINT, supply=600.0):
    """(GHz, uA) of a linear ring at every gain window about VINT."""
    readings = {}
    for name, window in vco_range.gain_windows(8, vint, f0).items():
        level, offset = window[:2]
        hertz = f0 + ki * (level - vint) + kp * offset
        readings[name] = (hertz * 1e-9, supply + 20.0 * (level - vint))
    return readings


# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------

def test_windows_are_centred_on_the_operating_point():
    windows = vco_range.gain_windows(5, VINT, 4.0e9)
    levels = np.array([window[0] for window in windows.values()])
    offsets = np.array([window[1] for window in windows.values()])
    assert np.mean(levels) == pytest.approx(VINT, abs=1e-12)
    assert np.mean(offsets) == pytest.approx(0.0, abs=1e-12)
    assert np.hypot(levels - VINT, offsets) == pytest.approx(
        [vco_range.GAIN_RADIUS] * len(windows), rel=1e-9)
    # both inputs move, so neither gain rests on one window
    assert np.ptp(levels) > vco_range.GAIN_RADIUS and np.ptp(offsets) > vco_range.GAIN_RADIUS


def test_windows_take_the_gain_step_and_carry_their_band():
    windows = vco_range.gain_windows(5, VINT, 4.0e9)
    for window in windows.values():
        assert window[2] == pytest.approx(1e3 / (vco_range.GAIN_STEPS * 4.0))
        assert window[4] == vco_range.GAIN_PERIODS and window[5] == 5
        # the first rise, the first fall after it and one period more
        assert window[3] * vco_range.GAIN_RATE * 4.0 > 1 + vco_range.GAIN_PERIODS


# ---------------------------------------------------------------------------
# Reduction
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kp, ki", [(1.1e9, 7.5e9), (7.5e9, 1.1e9), (0.9e9, 0.9e9)])
def test_reading_of_a_linear_ring(kp, ki):
    found = vco_range.gain_reading("n16_b08", ring(kp, ki))
    assert found.kp == pytest.approx(kp, rel=1e-9)
    assert found.ki == pytest.approx(ki, rel=1e-9)
    assert found.hertz == pytest.approx(5.0e9, rel=1e-12)
    assert found.supply_ua == pytest.approx(600.0, rel=1e-12)


def test_each_gain_follows_its_own_input():
    base = vco_range.gain_reading("a", ring(1.1e9, 7.5e9))
    more_kp = vco_range.gain_reading("a", ring(1.3e9, 7.5e9))
    more_ki = vco_range.gain_reading("a", ring(1.1e9, 7.9e9))
    assert more_kp.kp > base.kp and more_kp.ki == pytest.approx(base.ki, rel=1e-9)
    assert more_ki.ki > base.ki and more_ki.kp == pytest.approx(base.kp, rel=1e-9)


def test_reading_does_not_hang_on_the_order_of_the_readings():
    readings = ring(1.1e9, 7.5e9)
    backwards = dict(reversed(list(readings.items())))
    assert vco_range.gain_reading("a", backwards) == pytest.approx(
        vco_range.gain_reading("a", readings), rel=1e-12)


@pytest.mark.parametrize("first, second", [("prop_high", "prop_low"), ("int_high", "prop_high"),
                                           ("int_high", "prop_low")])
def test_readings_in_the_wrong_windows_are_refused_or_move(first, second):
    readings = ring(1.1e9, 7.5e9)
    readings[first], readings[second] = readings[second], readings[first]
    try:
        found = vco_range.gain_reading("a", readings)
    except spice.SpiceError as problem:
        assert "wrong sign or dead" in str(problem)
    else:
        assert abs(found.kp / 1.1e9 - 1) > 0.5 or abs(found.ki / 7.5e9 - 1) > 0.5


@pytest.mark.parametrize("kp, ki", [(-1.1e9, 7.5e9), (1.1e9, -7.5e9), (0.0, 7.5e9),
                                    (1.1e9, 0.0)])
def test_reading_refuses_a_gain_that_does_not_rise(kp, ki):
    with pytest.raises(spice.SpiceError, match="wrong sign or dead"):
        vco_range.gain_reading("a", ring(kp, ki))


@pytest.mark.parametrize("name", list(vco_range.GAIN_WINDOWS))
def test_reading_refuses_a_missing_window(name):
    readings = ring(1.1e9, 7.5e9)
    del readings[name]
    with pytest.raises(spice.SpiceError, match="missing"):
        vco_range.gain_reading("a", readings)


@pytest.mark.parametrize("dead", [None, (NAN, 600.0), (0.0, 600.0), (-5.0, 600.0),
                                  (5.0, NAN), (5.0, 0.0)])
def test_reading_refuses_a_dead_window(dead):
    readings = ring(1.1e9, 7.5e9)
    readings["prop_low"] = dead
    with pytest.raises(spice.SpiceError):
        vco_range.gain_reading("a", readings)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def linear_runs(asked, kp=1.1e9, ki=7.5e9, drop=None):
    """run_groups in place of ngspice, each window read on a linear ring
    about its point's own vint and target."""
    def run_groups(corner, groups, seed, first_rise=False, cubic=False):
        asked.append((groups, cubic))
        found = {}
        for name, _, _, windows in groups:
            found[name] = {}
            for (key, window), (level, offset, *_) in windows.items():
                if (key, window) == drop:
                    continue
                vint, target = POINTS[key][1:]
                hertz = target + ki * (level - vint) + kp * offset
                found[name][(key, window)] = (hertz * 1e-9, 600.0)
        return found
    return run_groups


POINTS = {"n08_b00": (0, 0.36, 2.5e9), "n12_b04": (4, 0.34, 3.75e9),
          "n16_b08": (8, 0.33, 5.0e9)}


def test_ring_gains_share_the_worker_decks(monkeypatch):
    asked = []
    monkeypatch.setattr(vco_range, "run_groups", linear_runs(asked))
    found = vco_range.ring_gains(None, POINTS, {None: {}})
    (groups, cubic), = asked
    assert cubic and len(groups) == vco_range.WORKERS
    windows = [window for _, _, temp, group in groups for window in group.values()]
    assert len(windows) == len(POINTS) * len(vco_range.GAIN_WINDOWS)
    bands = {key: {window[5] for (own, _), window in group.items() if own == key}
             for _, _, _, group in groups for key in POINTS if any(
                 own == key for own, _ in group)}
    assert bands == {key: {band} for key, (band, _, _) in POINTS.items()}
    for key, (_, _, target) in POINTS.items():
        assert found[key].kp == pytest.approx(1.1e9) and found[key].ki == pytest.approx(7.5e9)
        assert found[key].hertz == pytest.approx(target)


def test_ring_gains_of_a_window_that_never_read_raise(monkeypatch):
    monkeypatch.setattr(vco_range, "run_groups",
                        linear_runs([], drop=("n12_b04", "int_high")))
    with pytest.raises(spice.SpiceError, match="n12_b04"):
        vco_range.ring_gains(None, POINTS, {None: {}})


def test_every_bench_reads_its_gains_through_the_shared_routine(monkeypatch):
    asked = []
    monkeypatch.setattr(vco_range, "run_groups", linear_runs(asked))
    monkeypatch.setattr(fit, "seed", lambda corner: {})
    found = fit.restarted_gains(None, {"n12_b04": POINTS["n12_b04"]})
    assert found["n12_b04"].kp == pytest.approx(1.1e9)
    gains = vco_range.ring_gains(None, {"n16_b08": POINTS["n16_b08"]}, {None: {}})["n16_b08"]
    band, f_mid, kp, ki = loop.point_on_tangent(8, 0.33, 0.35, gains)
    assert (band, kp, ki) == (8, pytest.approx(1.1), pytest.approx(7.5))
    assert f_mid == pytest.approx(5.0 + 7.5 * 0.02)
    assert loopgain.vco_range.ring_gains is vco_range.ring_gains
    # one set of windows everywhere
    assert {len(groups[0][3]) for groups, _ in asked} == {len(vco_range.GAIN_WINDOWS)}


def test_deck_sets_each_window_band(tmp_path):
    corner = corner_at(tmp_path)
    windows = [(0.35, 0.0, 2.0, 1.0, 1, 5), (0.36, 0.01, 2.0, 1.0, 1)]
    text = vco_range.group_deck(corner, "g", 8, windows, None, {})
    first = text.index("alter vint dc = 0.350000")
    assert text.count("alter vband") == 4
    assert text.index("alter vband0 dc = 0.7000") < first
    assert "alter vband1 dc = 0.0000" in text and "alter vband2 dc = 0.7000" in text
    assert "alter vband3 dc = 0.0000" in text


# ---------------------------------------------------------------------------
# Cubic crossings
# ---------------------------------------------------------------------------

def sine_record(step, period=200e-12, phase=0.3, count=6):
    time = np.arange(0.0, count * period, step)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * time / period + phase)


def test_cubic_crossings_beat_linear_on_a_coarse_record():
    period = 200e-12
    time, wave = sine_record(period / 23)
    exact = (np.arange(1, 7) - 0.3 / (2 * np.pi)) * period
    exact = exact[exact < time[-1]]
    linear = vco_range.measure.crossings(time, wave, 0.35, "rise")
    cubic = vco_range.cubic_crossings(time, wave, 0.35, "rise")
    assert cubic.size == linear.size == exact.size
    assert np.max(np.abs(cubic - exact)) < 0.25 * np.max(np.abs(linear - exact))


def test_cubic_crossings_at_the_end_of_a_record():
    time, wave = sine_record(200e-12 / 40)
    falls = vco_range.cubic_crossings(time, wave, 0.35, "fall")
    cut = int(np.searchsorted(time, falls[-1])) + 1
    ends = vco_range.cubic_crossings(time[:cut], wave[:cut], 0.35, "fall")
    assert ends[-1] == pytest.approx(falls[-1], abs=1e-16)


def test_cubic_crossings_of_a_short_record_raise():
    with pytest.raises(ValueError):
        vco_range.cubic_crossings([0.0, 1e-12, 2e-12], [0.0, 0.7, 0.0], 0.35, "rise")


def test_restarted_reading_with_cubic_crossings(tmp_path):
    period = 250e-12
    time, wave = sine_record(period / 60, period=period, count=4)
    path = write_wrdata(tmp_path / "w_0.dat", time, wave, np.full(time.size, -600e-6))
    ghz, microamps = vco_range.restarted_reading(corner_at(tmp_path), path, 1, cubic=True)
    assert ghz == pytest.approx(4.0, rel=1e-6) and microamps == pytest.approx(600.0, rel=1e-6)


# ---------------------------------------------------------------------------
# Loop bench operating point
# ---------------------------------------------------------------------------

def test_loop_band_runs_share_one_deck(monkeypatch):
    asked = []
    def run_groups(corner, groups, seed, first_rise=False, cubic=False):
        asked.append(groups)
        return {name: {key: (1.7 + 0.35 * window[5], 500.0) for key, window in windows.items()}
                for name, _, _, windows in groups}
    monkeypatch.setattr(vco_range, "run_groups", run_groups)
    found = loop.band_runs(corner_at("."), [7, 8, 9], {None: {}})
    assert found == pytest.approx({7: 4.15, 8: 4.5, 9: 4.85})
    (groups,) = asked
    (_, _, temp, windows), = groups
    assert temp is None and [window[5] for window in windows.values()] == [7, 8, 9]
    assert all(window[0] == pytest.approx(0.35) and window[1] == 0.0
               for window in windows.values())


@pytest.mark.parametrize("centre", [0.33, 0.37])
def test_loop_point_is_referred_to_vmid_on_the_tangent(centre):
    gains = vco_range.Gains(hertz=5.0e9, kp=1.1e9, ki=7.0e9, supply_ua=600.0)
    band, f_mid, kp, ki = loop.point_on_tangent(8, centre, 0.35, gains)
    assert f_mid == pytest.approx(5.0 - 7.0 * (centre - 0.35))
    assert (band, kp, ki) == (8, pytest.approx(1.1), pytest.approx(7.0))
