# ---------------------------------------------------------------------------
# test_bench_vco_range.py  Operating point and window readings of the ring bench
# ---------------------------------------------------------------------------

import re

import numpy as np
import pytest

from benches import vco_range
from tarvik import spice
from synthetic import PS, NS, NAN, GARBLED, pulses, corner_at, write_wrdata


def test_planned_ghz():
    assert vco_range.planned_ghz(0, vco_range.WINDOW_LOW) == pytest.approx(1.7, abs=1e-12)
    assert vco_range.planned_ghz(15, vco_range.WINDOW_HIGH) == pytest.approx(
        1.7 + 0.35 * 15 + 4.9 * 0.16, abs=1e-12)
    assert vco_range.planned_ghz(4, 0.5) - vco_range.planned_ghz(3, 0.5) == pytest.approx(
        0.35, abs=1e-12)


FRACTIONS = (0.42, 0.5, 0.58)
TUNING = (4.0, 4.6, 5.0)


@pytest.mark.parametrize("target, volts", [
    (4.3, 0.322), (4.8, 0.378), (4.0, 0.294), (5.0, 0.406),
    (3.7, 0.266), (5.2, 0.434),
])
def test_vint_for_target(target, volts):
    assert vco_range.vint_for(target, FRACTIONS, TUNING, 0.7) == pytest.approx(volts,
                                                                                abs=1e-9)


def test_vint_for_scales_with_vdd():
    assert vco_range.vint_for(4.3, FRACTIONS, TUNING, 0.665) == pytest.approx(
        0.322 * 0.95, abs=1e-9)


@pytest.mark.parametrize("fractions, frequencies", [
    (FRACTIONS, (5.0, 4.6, 4.0)), (FRACTIONS, (4.0, 4.0, 5.0)), ((), ()),
    (FRACTIONS, (4.0, NAN, 5.0)),
    (FRACTIONS, (4.0, 5.0)),
    ((0.42, 0.5), TUNING),
])
def test_vint_for_garbled_raises(fractions, frequencies):
    with pytest.raises(GARBLED):
        vco_range.vint_for(4.3, fractions, frequencies, 0.7)


def test_schedule_spans_follow_each_other():
    spans, stop = vco_range.schedule([0.3, 0.35, 0.4], 2.0)
    length = vco_range.SETTLE_NS + (vco_range.PERIODS + 1) / (vco_range.SLOW_SHARE * 2.0)
    assert spans[0][0] == vco_range.START_NS
    for (start, end), (following, _) in zip(spans, spans[1:] + [(stop, None)]):
        assert end - start == pytest.approx(length, abs=1e-12)
        assert following == pytest.approx(end, abs=1e-12)


def test_schedule_shortens_the_faster_windows():
    spans, stop = vco_range.schedule([0.3, 0.5, 0.4], 2.0, 1.0, 4.0)
    lengths = [end - start for start, end in spans]
    periods = (vco_range.PERIODS + 1) / vco_range.SLOW_SHARE
    assert lengths == pytest.approx([1.0 + periods / 2.0, 1.0 + periods / 4.0,
                                     1.0 + periods / 3.0], abs=1e-12)
    assert stop == pytest.approx(vco_range.START_NS + sum(lengths), abs=1e-12)


def ring_record(spans, ghz, microamps):
    """Ring output whose rate and supply current change at each window start."""
    stop = spans[-1][1] * NS
    time = np.arange(0.0, stop, 5 * PS)
    starts = np.array([start for start, _ in spans]) * NS
    rises = [0.1 * NS]
    while rises[-1] < stop:
        band = max(int(np.searchsorted(starts, rises[-1], side="right")) - 1, 0)
        rises.append(rises[-1] + 1 / (ghz[band] * 1e9))
    rises = np.array(rises[:-1])
    periods = np.diff(np.append(rises, rises[-1] + 1 / (ghz[-1] * 1e9)))
    out = pulses(time, rises, rises + periods / 2, edge=10 * PS)
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, None)
    current = -np.array(microamps)[index] * 1e-6
    return time, out, current


def test_window_results_with_one_period_and_a_settle_each(tmp_path):
    spans, _ = vco_range.schedule([0.3, 0.4], 2.0, [0.2, 1.0])
    time, out, current = ring_record(spans, (2.5, 3.2), (50.0, 80.0))
    write_wrdata(tmp_path / "band.dat", time, out, current)
    results = vco_range.window_results(corner_at(tmp_path), tmp_path, "band", spans, [0.2, 1.0])
    assert [ghz for ghz, _ in results] == pytest.approx([2.5, 3.2], abs=1e-4)
    late = [(start, start + 0.3) for start, _ in spans]
    with pytest.raises(spice.SpiceError):
        vco_range.window_results(corner_at(tmp_path), tmp_path, "band", late, 0.0)


def test_window_results(tmp_path):
    spans, _ = vco_range.schedule([0.3, 0.4], 2.0)
    time, out, current = ring_record(spans, (2.5, 3.0), (50.0, 80.0))
    write_wrdata(tmp_path / "band.dat", time, out, current)
    results = vco_range.window_results(corner_at(tmp_path), tmp_path, "band", spans)
    assert [ghz for ghz, _ in results] == pytest.approx([2.5, 3.0], abs=1e-4)
    assert [microamp for _, microamp in results] == pytest.approx([50.0, 80.0], abs=0.05)


def test_window_results_garbled_raises(tmp_path):
    spans, _ = vco_range.schedule([0.3, 0.4], 2.0)
    time, out, current = ring_record(spans, (2.5, 3.0), (50.0, 80.0))
    out[time > spans[1][0] * NS] = 0.0
    write_wrdata(tmp_path / "band.dat", time, out, current)
    with pytest.raises(spice.SpiceError):
        vco_range.window_results(corner_at(tmp_path), tmp_path, "band", spans)
    with pytest.raises(spice.SpiceError):
        vco_range.window_results(corner_at(tmp_path), tmp_path, "none", spans)
    late = [(start + 100.0, stop + 100.0) for start, stop in spans]
    with pytest.raises(spice.SpiceError):
        vco_range.window_results(corner_at(tmp_path), tmp_path, "band", late)


# ---------------------------------------------------------------------------
# Lock window: gain flatness and drift margin
# ---------------------------------------------------------------------------
LOCK = vco_range.LOCK_LEVELS
VDD = 0.7


def line(ki_ghz_v, offset_ghz=0.0):
    """Straight tuning curve through 4 GHz at vmid plus OFFSET_GHZ."""
    return [4.0 + offset_ghz + ki_ghz_v * VDD * (f - 0.5) for f in LOCK]


def test_ki_ratios_of_a_straight_curve_are_one():
    assert vco_range.ki_ratios(LOCK, line(7.0)) == pytest.approx([1.0] * (len(LOCK) - 1),
                                                               abs=1e-9)


def test_ki_ratios_see_a_halved_edge():
    curve = line(7.0)
    curve[0] = curve[1] - 0.5 * 7.0 * VDD * (LOCK[1] - LOCK[0])
    curve[-1] = curve[-2] + 2.0 * 7.0 * VDD * (LOCK[-1] - LOCK[-2])
    ratios = vco_range.ki_ratios(LOCK, curve)
    assert ratios[0] == pytest.approx(0.5, abs=1e-9)
    assert ratios[-1] == pytest.approx(2.0, abs=1e-9)
    assert ratios[1:-1] == pytest.approx([1.0] * (len(LOCK) - 3), abs=1e-9)


@pytest.mark.parametrize("fractions, frequencies", [
    (LOCK, line(7.0)[:-1]), (LOCK, list(reversed(line(7.0)))),
    (LOCK, line(7.0)[:3] + [NAN] + line(7.0)[4:]),
    ((0.3, 0.36, 0.5, 0.64, 0.7), (3.0, 3.3, 4.0, 4.7, 5.0)),
])
def test_ki_ratios_garbled_raises(fractions, frequencies):
    with pytest.raises(GARBLED):
        vco_range.ki_ratios(fractions, frequencies)


def test_level_reaching_interpolates_and_refuses_outside():
    curve = line(7.0)
    assert vco_range.level_reaching(4.0, LOCK, curve) == pytest.approx(0.5, abs=1e-12)
    assert vco_range.level_reaching(4.0 + 7.0 * VDD * 0.13, LOCK, curve) == pytest.approx(
        0.63, abs=1e-12)
    assert vco_range.level_reaching(curve[0] - 0.01, LOCK, curve) is None
    assert vco_range.level_reaching(curve[-1] + 0.01, LOCK, curve) is None


def test_drift_margin_of_a_band_reaching_the_tap():
    # slower by 0.12 vdd of tuning: the 0.58 edge needs exactly 0.70 vdd
    start, hot = line(7.0), line(7.0, -7.0 * VDD * 0.12)
    assert vco_range.drift_margin_mv(start, hot, LOCK, LOCK, VDD) == pytest.approx(0.0, abs=1e-6)


def test_drift_margin_known_answer():
    # slower by 0.10 vdd of tuning: the 0.58 edge needs 0.68 vdd, 14 mV from the tap
    start, hot = line(7.0), line(7.0, -7.0 * VDD * 0.10)
    assert vco_range.drift_margin_mv(start, hot, LOCK, LOCK, VDD) == pytest.approx(14.0, abs=1e-6)


def test_drift_margin_uses_the_whole_curve_not_the_mid_slope():
    # Ki halves above 0.58 vdd at the other temperature, so 0.05 vdd of
    # drift at mid slope takes 0.10 vdd there and leaves 0.02 vdd.
    start = line(7.0)
    hot = line(7.0, -7.0 * VDD * 0.05)
    edge = LOCK.index(vco_range.WINDOW_HIGH)
    for k, f in enumerate(LOCK):
        if f > vco_range.WINDOW_HIGH:
            hot[k] = hot[edge] + 0.5 * 7.0 * VDD * (f - vco_range.WINDOW_HIGH)
    assert vco_range.drift_margin_mv(start, hot, LOCK, LOCK, VDD) == pytest.approx(
        1e3 * VDD * 0.02, abs=1e-6)


def test_drift_margin_of_a_band_that_never_reaches():
    start, hot = line(7.0), line(7.0, -7.0 * VDD * 0.2)
    assert vco_range.drift_margin_mv(start, hot, LOCK, LOCK, VDD) == vco_range.NOT_REACHED_MV
    start, cold = line(7.0), line(7.0, +7.0 * VDD * 0.2)
    assert vco_range.drift_margin_mv(start, cold, LOCK, LOCK, VDD) == vco_range.NOT_REACHED_MV


@pytest.mark.parametrize("shift, expected_mv", [(-0.09, 1e3 * VDD * 0.03),
                                                (+0.07, 1e3 * VDD * 0.05)])
def test_drift_margin_takes_the_worse_edge_in_either_direction(shift, expected_mv):
    # slower: the 0.58 edge goes to 0.67; faster: the 0.42 edge goes to 0.35
    start, other = line(7.0), line(7.0, 7.0 * VDD * shift)
    assert vco_range.drift_margin_mv(start, other, LOCK, LOCK, VDD) == pytest.approx(
        expected_mv, abs=1e-6)
    assert vco_range.drift_margin_mv(other, start, LOCK, LOCK, VDD) == pytest.approx(
        1e3 * VDD * (0.12 - abs(shift)), abs=1e-6)


@pytest.mark.parametrize("start, other, start_fractions, other_fractions", [
    (line(7.0), line(7.0)[:-1], LOCK, LOCK),
    (line(7.0), [NAN] + line(7.0)[1:], LOCK, LOCK),
    (line(7.0)[1:-1], line(7.0)[1:-1], LOCK[1:-1], LOCK[1:-1]),
    (list(reversed(line(7.0))), line(7.0), LOCK, LOCK),
    (line(7.0)[:2], line(7.0), LOCK[:2], LOCK),
])
def test_drift_margin_garbled_raises(start, other, start_fractions, other_fractions):
    with pytest.raises(GARBLED):
        vco_range.drift_margin_mv(start, other, start_fractions, other_fractions, VDD)


def test_drift_margin_from_the_search_window_alone():
    # start curve known only at the search levels, as the bench measures it
    levels = vco_range.SEARCH_LEVELS
    start = [4.0 + 7.0 * VDD * (f - 0.5) for f in levels]
    hot = line(7.0, -7.0 * VDD * 0.10)
    assert vco_range.drift_margin_mv(start, hot, levels, LOCK, VDD) == pytest.approx(
        14.0, abs=1e-6)


def test_drift_bands_hold_a_target():
    lows = [2.0, 2.4, 2.8, 3.2, 3.6, 4.0, 4.4, 4.8]
    highs = [2.6, 3.0, 3.4, 3.8, 4.2, 4.6, 5.0, 5.4]
    assert vco_range.drift_bands(lows, highs, (2.5, 3.125, 3.75, 5.0)) == [0, 1, 2, 3, 4, 6, 7]
    assert vco_range.drift_bands(lows, highs, (4.1,)) == [4, 5]
    with pytest.raises(GARBLED):
        vco_range.drift_bands(lows, highs[:-1], (2.5,))


@pytest.mark.parametrize("temp, other", [(-40, 125), (125, -40), (25, 125), (100, -40)])
def test_other_extreme(temp, other):
    assert vco_range.other_extreme(temp) == other


def test_small_steps_measure_more_periods():
    fine, coarse = vco_range.FINE_PERIODS, vco_range.PERIODS
    assert vco_range.periods_for([0.35], [0.0]) == fine
    assert vco_range.periods_for([0.35, 0.36, 0.32], [0.0, 0.0, 0.0]) == fine
    assert vco_range.periods_for([0.35, 0.35], [0.0, 0.06]) == coarse
    assert vco_range.periods_for([0.35, 0.37], [0.0, 0.0]) == fine
    assert vco_range.periods_for([0.42 * 0.665, 0.5 * 0.665], [0.0, 0.0]) == coarse
    assert vco_range.periods_for([0.294, 0.35], [0.0, 0.0]) == coarse


def test_settle_follows_the_step_into_each_window():
    base, per_volt = vco_range.SETTLE_NS, vco_range.SETTLE_NS_PER_V
    assert vco_range.settle_for([0.35], [0.0]) == pytest.approx([base])
    assert vco_range.settle_for([0.3, 0.35, 0.33], [0.0, 0.0, 0.01]) == pytest.approx(
        [base, base + per_volt * 0.05, base + per_volt * 0.02])
    assert vco_range.settle_for([0.35, 0.35, 0.35], [0.0, 0.01, -0.01]) == pytest.approx(
        [base, base + per_volt * 0.01, base + per_volt * 0.02])


def test_schedule_takes_a_settle_per_window():
    spans, _ = vco_range.schedule([0.3, 0.3], 2.0, [0.5, 1.5])
    periods = (vco_range.PERIODS + 1) / (vco_range.SLOW_SHARE * 2.0)
    assert [end - start for start, end in spans] == pytest.approx(
        [0.5 + periods, 1.5 + periods], abs=1e-12)


# ---------------------------------------------------------------------------
# Restarted windows
# ---------------------------------------------------------------------------
def restarted_record(ghz, microamps, first_ghz=None, stop_periods=2.2):
    """Ring output started at t = 0 whose first rising edge comes after half
    a period at FIRST_GHZ, regular from its first falling edge on."""
    period = 1 / (ghz * 1e9)
    first = period if first_ghz is None else 1 / (first_ghz * 1e9)
    stop = stop_periods * period
    time = np.arange(0.0, stop, 2 * PS)
    falls = period * np.arange(1, stop_periods + 1)
    rises = np.concatenate(([0.5 * first], falls + period / 2))
    falls = np.append(falls, falls[-1] + period)
    out = pulses(time, rises, falls[:rises.size], edge=10 * PS)
    current = np.full(time.size, -microamps * 1e-6)
    return time, out, current


def test_window_stop_covers_the_start_and_the_periods():
    assert vco_range.window_stop_ns(2.0, 1) == pytest.approx(
        vco_range.ENDING_SHARE * (vco_range.START_PERIODS + 1) / 2.0, abs=1e-12)
    assert vco_range.window_stop_ns(2.0, 3) > vco_range.window_stop_ns(2.0, 1)


def test_restarted_reading_leaves_out_the_first_rise(tmp_path):
    time, out, current = restarted_record(3.0, 60.0, first_ghz=3.3)
    path = write_wrdata(tmp_path / "mid_0.dat", time, out, current)
    ghz, microamps = vco_range.restarted_reading(corner_at(tmp_path), path, 1)
    assert ghz == pytest.approx(3.0, rel=1e-3)
    assert microamps == pytest.approx(60.0, rel=1e-6)


def test_restarted_reading_from_the_first_rise(tmp_path):
    time, out, current = restarted_record(3.0, 60.0, first_ghz=3.3, stop_periods=1.6)
    path = write_wrdata(tmp_path / "probe_0.dat", time, out, current)
    ghz, _ = vco_range.restarted_reading(corner_at(tmp_path), path, 1, first_rise=True)
    # from the rise at half a period at 3.3 GHz to the next at 1.5 periods at 3.0 GHz
    assert ghz == pytest.approx(1 / (1.5 / 3.0 - 0.5 / 3.3), rel=1e-3)


def test_restarted_reading_over_three_periods(tmp_path):
    time, out, current = restarted_record(2.5, 40.0, first_ghz=2.6, stop_periods=4.3)
    path = write_wrdata(tmp_path / "gain_0.dat", time, out, current)
    ghz, _ = vco_range.restarted_reading(corner_at(tmp_path), path, 3)
    assert ghz == pytest.approx(2.5, rel=1e-3)


def test_restarted_reading_of_a_short_window_raises(tmp_path):
    time, out, current = restarted_record(3.0, 60.0, stop_periods=1.6)
    path = write_wrdata(tmp_path / "mid_0.dat", time, out, current)
    with pytest.raises(spice.SpiceError, match="whole period"):
        vco_range.restarted_reading(corner_at(tmp_path), path, 1)
    flat = write_wrdata(tmp_path / "flat_0.dat", time, np.zeros(time.size), current)
    with pytest.raises(spice.SpiceError):
        vco_range.restarted_reading(corner_at(tmp_path), flat, 1)


SEED_LOG = """
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd_vco                                    0.7
vint                                      0.35
nbias                                 0.292317
xvco.ring1                                   0
xvco.xb0u1.mid                         0.31234
""" + "\n".join(f"xvco.node{k}                        0.{k + 10}" for k in range(25)) + """
vring#branch                      -0.000518493

No. of Data Rows : 1
"""


def test_seed_solution_leaves_out_sources_branches_and_band_units():
    seed = vco_range.seed_solution(SEED_LOG)
    assert seed["nbias"] == pytest.approx(0.292317)
    assert seed["xvco.ring1"] == 0.0
    assert "vint" not in seed and "vdd_vco" not in seed
    assert not any(node.startswith("xvco.xb") or "#" in node for node in seed)
    assert len(seed) == 27


def test_seed_solution_without_a_table_raises():
    with pytest.raises(spice.SpiceError):
        vco_range.seed_solution("ngspice stopped before the transient")
    with pytest.raises(spice.SpiceError):
        vco_range.seed_solution(SEED_LOG.split("xvco.node0")[0])


def test_expected_ghz_follows_the_search_line():
    curve = [4.0 + 7.0 * VDD * (f - 0.5) for f in vco_range.SEARCH_LEVELS]
    assert vco_range.expected_ghz(0.30, curve) == pytest.approx(4.0 - 7.0 * VDD * 0.2, abs=1e-9)
    assert vco_range.expected_ghz(0.70, curve) == pytest.approx(4.0 + 7.0 * VDD * 0.2, abs=1e-9)


def test_group_deck_restarts_every_window(tmp_path):
    windows = [(0.294, 0.0, 4.0, 1.2, 1), (0.35, 0.02, 4.0, 1.0, 3)]
    deck = vco_range.group_deck(corner_at(tmp_path), "gain_n08", 0, windows, -40.0,
                                {"nbias": 0.29, "xvco.ring2": 0.7})
    assert deck.count("tran 4.0000p") == 2
    assert "alter vint dc = 0.350000" in deck and "alter vprop dc = 0.020000" in deck
    assert "wrdata gain_n08_1.dat v(out) i(Vring)" in deck
    assert ".nodeset v(nbias)=0.29 v(xvco.ring2)=0.7" in deck
    assert ".temp -40.0" in deck and ".ic v(xvco.ring1)=0" in deck
    assert deck.count("stop when v(elapsed) > ") == 2 and deck.count("delete all") == 2
    assert f"when v(out) < {0.5 * VDD:.6f}" in deck
    assert deck.rstrip().endswith(".end") and spice.DONE_MARK in deck


@pytest.mark.parametrize("periods", [1, 3])
def test_early_stop_follows_the_last_rise_at_the_slowest_rate(periods):
    stop = vco_range.window_stop_ns(2.0, periods)
    early = vco_range.early_stop_ns(stop, periods)
    assert (periods + 0.5) / 2.0 < early < stop


def test_run_groups_retries_a_short_window(tmp_path, monkeypatch):
    corner = corner_at(tmp_path)
    runs = []

    def fake_run(deck, name, directory, extra_osdi=()):
        runs.append(name)
        stops = [float(line.split()[2][:-1]) for line in deck.splitlines()
                 if line.startswith("tran ")]
        for k, stop in enumerate(stops):
            time, out, current = restarted_record(3.0, 50.0, stop_periods=stop * 3.0)
            write_wrdata(directory / f"{name}_{k}.dat", time, out, current)
        return ""

    monkeypatch.setattr(vco_range.spice, "run", fake_run)
    groups = [("mid00", 0, None, {0.5: (0.35, 0.0, 2.0, 0.5, 1),
                                  0.42: (0.294, 0.0, 2.0, 0.8, 1)})]
    found = vco_range.run_groups(corner, groups, {None: {}})
    assert runs == ["mid00", "mid00_retry1"]
    assert found["mid00"][0.5][0] == pytest.approx(3.0, rel=1e-3)
    assert found["mid00"][0.42][0] == pytest.approx(3.0, rel=1e-3)

    runs.clear()
    hopeless = [("mid01", 1, None, {0.5: (0.35, 0.0, 2.0, 0.1, 1)})]
    with pytest.raises(spice.SpiceError, match="whole period"):
        vco_range.run_groups(corner, hopeless, {None: {}})
    assert len(runs) == vco_range.RETRIES + 1


# ---------------------------------------------------------------------------
# Bands swept at both extremes
# ---------------------------------------------------------------------------
TARGETS = tuple(vco_range.TARGETS_GHZ.values())


def test_drift_bands_with_a_margin_leave_out_the_edges():
    lows = [2.0, 2.47, 3.0, 4.3]
    highs = [2.52, 3.2, 3.74, 5.06]
    assert vco_range.drift_bands(lows, highs, TARGETS) == [0, 1, 2, 3]
    assert vco_range.drift_bands(lows, highs, TARGETS, 0.01) == [1, 2, 3]
    assert vco_range.drift_bands(lows, highs, TARGETS, 0.02) == [1, 2]


def test_own_sweep_takes_the_bands_the_other_extreme_may_not_hold():
    # bands 3, 4, 6 and 9 of the run, read at the other extreme: band 4 holds
    # no target there, band 6 holds 5.0 GHz by less than HELD_MARGIN, band 9
    # holds it by more
    held = [3, 4, 6, 9]
    lows = [2.98, 3.80, 4.96, 4.70]
    highs = [3.79, 4.60, 5.60, 5.47]
    assert vco_range.own_sweep_bands(held, lows, highs, TARGETS) == [4, 6]
    assert vco_range.own_sweep_bands(held, lows[1:] + lows[:1], highs[1:] + highs[:1],
                                     TARGETS) == [3, 4]
    assert vco_range.own_sweep_bands(held, [4.0] * 4, [4.6] * 4, TARGETS) == held


@pytest.mark.parametrize("inside, swept", [(0.9, [7]), (1.1, [])])
def test_own_sweep_margin_is_a_share_of_the_target(inside, swept):
    edge = 5.0 * (1 - inside * vco_range.HELD_MARGIN)
    assert vco_range.own_sweep_bands([7], [edge], [5.6], TARGETS) == swept
    assert vco_range.own_sweep_bands([7], [4.0], [10.0 - edge], TARGETS) == swept


@pytest.mark.parametrize("lows, highs", [
    ([2.98, 3.80, 4.96], [3.79, 4.60, 5.60, 5.47]),
    ([2.98, 3.80, 4.96, NAN], [3.79, 4.60, 5.60, 5.47]),
])
def test_own_sweep_garbled_raises(lows, highs):
    with pytest.raises(GARBLED):
        vco_range.own_sweep_bands([3, 4, 6, 9], lows, highs, TARGETS)


def test_lock_groups_sweep_every_level_at_the_band_step():
    table = np.array([[4.0 + 0.35 * band + 7.0 * VDD * (f - 0.5) for f in vco_range.SEARCH_LEVELS]
                      for band in range(3)])
    groups = vco_range.lock_groups("own", table, [0, 2], None, 0.93, VDD)
    assert [(name, band, temp) for name, band, temp, _ in groups] == [
        ("own00", 0, None), ("own02", 2, None)]
    windows = groups[1][3]
    assert list(windows) == list(vco_range.LOCK_LEVELS)
    step = vco_range.step_ps_for(vco_range.planned_ghz(2, vco_range.LOCK_HIGH))
    for fraction, (level, offset, window_step, stop, periods) in windows.items():
        assert level == pytest.approx(fraction * VDD) and offset == 0.0
        assert window_step == step and periods == vco_range.PERIODS
        expected = 0.93 * vco_range.expected_ghz(fraction, table[2])
        assert stop == pytest.approx(vco_range.window_stop_ns(expected, vco_range.PERIODS))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_band_range_takes_the_outer_bands_in_either_order(order):
    lows, highs = [1.92, 2.29, 6.83], [2.81, 3.16, 7.51]
    assert vco_range.band_range(lows[::order], highs[::order]) == (1.92, 7.51)


@pytest.mark.parametrize("lows, highs", [
    ([1.92, None, 6.83], [2.81, 3.16, 7.51]), ([1.92, 2.29, 6.83], [2.81, NAN, 7.51]),
    ([-1.92, 2.29, 6.83], [2.81, 3.16, 7.51]), ([0.0, 2.29], [2.81, 3.16]), ([], []),
])
def test_band_range_of_a_dead_band_raises(lows, highs):
    with pytest.raises(spice.SpiceError):
        vco_range.band_range(lows, highs)


def test_range_figures():
    found = vco_range.range_figures([1.0, 1.5, 2.0], [2.0, 2.4, 3.0])
    assert found == pytest.approx({"fmin_ghz": 1.0, "fmax_ghz": 3.0, "overlap_pct": 40.0})


@pytest.mark.parametrize("here, there, hotter, expected", [
    (4.70, 4.77, True, -0.07), (4.77, 4.70, False, -0.07),
    (4.77, 4.70, True, 0.07), (4.70, 4.77, False, 0.07),
])
def test_drift_runs_from_cold_to_hot(here, there, hotter, expected):
    assert vco_range.drift_ghz(here, there, hotter) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("here, there", [(None, 4.7), (4.7, NAN), (-4.7, 4.7)])
def test_drift_of_a_dead_reading_raises(here, there):
    with pytest.raises(spice.SpiceError):
        vco_range.drift_ghz(here, there, True)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_figures_take_the_worst_curve_in_either_order(order):
    ratios = [np.array([1.02, 0.97, 1.01]), np.array([0.936, 1.0]), np.array([1.067, 0.99])]
    margins = [76.3, 50.7, 81.0]
    found = vco_range.lock_figures(ratios[::order], margins[::order])
    assert found["ki_ratio_min"] == pytest.approx(0.936, abs=1e-12)
    assert found["ki_ratio_max"] == pytest.approx(1.067, abs=1e-12)
    assert found["drift_margin_mv"] == pytest.approx(50.7, abs=1e-12)


def test_lock_figures_keep_a_reversed_slope_and_a_band_that_never_reaches():
    found = vco_range.lock_figures([np.array([1.0, -0.3]), np.array([1.1])],
                                   [76.3, vco_range.NOT_REACHED_MV])
    assert found["ki_ratio_min"] == pytest.approx(-0.3, abs=1e-12)
    assert found["ki_ratio_max"] == pytest.approx(1.1, abs=1e-12)
    assert found["drift_margin_mv"] == vco_range.NOT_REACHED_MV


@pytest.mark.parametrize("ratios, margins", [
    ([], [50.0]), ([np.array([1.0, 0.98])], []), ([None], [50.0]),
    ([np.array([1.0, NAN])], [50.0]), ([np.array([1.0])], [None]),
    ([np.array([1.0])], [NAN]), ([np.array([])], [50.0]),
])
def test_lock_figures_with_a_dead_curve_raise(ratios, margins):
    with pytest.raises(spice.SpiceError):
        vco_range.lock_figures(ratios, margins)


def test_gain_figures_carry_the_ring_gains():
    gains = vco_range.Gains(hertz=5.0e9, kp=1.1e9, ki=7.2e9, supply_ua=684.0)
    found = vco_range.gain_figures(16, 8, 0.35, gains)
    assert found["kp_ghz_v_n16"] == pytest.approx(1.1) and found["ki_ghz_v_n16"] == pytest.approx(7.2)
    assert found["freq_ghz_n16"] == pytest.approx(5.0) and found["supply_ua_n16"] == 684.0
    assert found["band_n16"] == 8 and found["vint_v_n16"] == 0.35
    with pytest.raises(spice.SpiceError):
        vco_range.gain_figures(16, 8, 0.35, None)

# ---------------------------------------------------------------------------
# Early stop on a window's final point
# ---------------------------------------------------------------------------
def early_stop_conditions(line):
    return [(node, sign, float(value)) for node, sign, value in
            re.findall(r"when (v\(\w+\)) ([<>]) (\S+)", line)]


def stop_met(conditions, waves, index):
    return all(waves[node][index] > value if sign == ">" else waves[node][index] < value
               for node, sign, value in conditions)


def ngspice_windows(deck, name, directory, ring_ghz, microamps=50.0):
    """Writes the windows of a group deck as ngspice runs them on rings at
    RING_GHZ, one for each window (0 for a dead ring). A stop met on a
    transient's final point ends it normally but stays pending, and the next
    transient stops at its first point, as ngspice 45 was seen to do."""
    conditions, pending, kept, window = [], False, None, 0
    for line in deck.splitlines():
        if line.startswith("stop when"):
            conditions = early_stop_conditions(line)
        elif line.startswith("tran "):
            step_ps, stop_ns = (float(word[:-1]) for word in line.split()[1:3])
            time = np.append(np.arange(0.0, stop_ns * NS - 0.5 * step_ps * PS, step_ps * PS),
                             stop_ns * NS)
            ghz = ring_ghz[window]
            out = (0.5 * VDD * (1 - np.cos(2 * np.pi * ghz * 1e9 * time)) if ghz
                   else np.zeros(time.size))
            waves = {"v(elapsed)": time * 1e9, "v(out)": out}
            met = [k for k in range(time.size) if conditions and stop_met(conditions, waves, k)]
            if pending:
                size, pending = 1, False
            elif met and met[0] == time.size - 1:
                size, pending = time.size, True
            else:
                size = met[0] + 1 if met else time.size
            kept = (time[:size], out[:size])
        elif line.startswith("delete all"):
            conditions = []
        elif line.startswith("wrdata"):
            time, out = kept
            write_wrdata(directory / f"{name}_{window}.dat", time, out,
                         np.full(time.size, -microamps * 1e-6))
            window += 1


def slow_window_case():
    """A window sized for 3.25 GHz on a ring whose second falling crossing
    lands between the transient's last two points, as at ss with passives
    0.8 at -40 C (band 4 at 0.36 vdd swept at 125 C), then a window on a
    ring at its own rate."""
    step_ps, rate = 4.4723, 3.25
    stop = float(f"{vco_range.window_stop_ns(rate, 1):.4f}")
    grid = np.arange(0.0, stop - 0.5 * step_ps * 1e-3, step_ps * 1e-3)
    slow_ghz = 1.75 / (0.5 * (grid[-1] + stop))
    windows = {0.36: (0.2394, 0.0, step_ps, stop, 1),
               0.42: (0.2793, 0.0, step_ps, vco_range.window_stop_ns(3.6, 1), 1)}
    return [("lock04", 4, 125.0, windows)], [slow_ghz, 3.6]


def fake_ngspice(monkeypatch, rings, runs, plant=None, fails_above_ps=None, failure=None):
    """ngspice on RINGS. A deck with a step longer than FAILS_ABOVE_PS stops
    with FAILURE, a time step too small unless given."""
    def run(deck, name, directory, extra_osdi=()):
        steps = [float(line.split()[1][:-1]) for line in deck.splitlines()
                 if line.startswith("tran ")]
        runs.append((name, max(steps)))
        if fails_above_ps is not None and max(steps) > fails_above_ps:
            raise spice.SpiceError(failure or
                                   f"{name}: ngspice did not finish (exit 1)\n"
                                   "doAnalyses: TRAN:  Timestep too small; time = 3.7824e-10, "
                                   'timestep = 1e-23: trouble with node "nbias"')
        directory.mkdir(parents=True, exist_ok=True)
        ngspice_windows(plant(deck) if plant else deck, name, directory, rings)
        return ""
    monkeypatch.setattr(vco_range.spice, "run", run)


def test_early_stop_is_held_off_on_the_final_point(tmp_path):
    windows = [(0.2394, 0.0, 4.4723, 0.6338, 1)]
    deck = vco_range.group_deck(corner_at(tmp_path), "lock04", 4, windows, 125.0, {})
    line = next(line for line in deck.splitlines() if line.startswith("stop when"))
    conditions = early_stop_conditions(line)
    low = {"v(out)": [0.0]}
    assert not stop_met(conditions, {**low, "v(elapsed)": [0.6338]}, 0)
    assert stop_met(conditions, {**low, "v(elapsed)": [0.6338 - 2e-4]}, 0)
    assert not stop_met(conditions, {**low, "v(elapsed)": [0.3]}, 0)
    assert not stop_met(conditions, {"v(out)": [VDD], "v(elapsed)": [0.6]}, 0)


def test_a_slow_window_leaves_the_next_window_whole(tmp_path, monkeypatch):
    groups, rings = slow_window_case()
    runs = []
    fake_ngspice(monkeypatch, rings, runs)
    found = vco_range.run_groups(corner_at(tmp_path), groups, {125.0: {}})
    assert runs == [("lock04", 4.4723)]
    assert found["lock04"][0.36][0] == pytest.approx(rings[0], rel=2e-3)
    assert found["lock04"][0.42][0] == pytest.approx(rings[1], rel=2e-3)


def test_a_stop_on_the_final_point_empties_the_next_window(tmp_path, monkeypatch):
    groups, rings = slow_window_case()
    # the deck as it was, its stop free on the final point
    plant = lambda deck: re.sub(r" when v\(elapsed\) < \S+", "", deck)
    fake_ngspice(monkeypatch, rings, [], plant)
    with pytest.raises(spice.SpiceError, match="fewer than two points"):
        vco_range.run_groups(corner_at(tmp_path), groups, {125.0: {}})


def test_a_dead_ring_still_fails_after_its_retries(tmp_path, monkeypatch):
    groups, rings = slow_window_case()
    runs = []
    fake_ngspice(monkeypatch, [0.0, rings[1]], runs)
    with pytest.raises(spice.SpiceError, match="whole period"):
        vco_range.run_groups(corner_at(tmp_path), groups, {125.0: {}})
    assert len(runs) == vco_range.RETRIES + 1


# ---------------------------------------------------------------------------
# Time step too small
# ---------------------------------------------------------------------------
def vmid_case(step_ps=8.0):
    """Band 0 at vmid on its longest step, as the search sweep runs it."""
    stop = vco_range.window_stop_ns(2.0, 1)
    return [("mid00", 0, None, {0.5: (0.35, 0.0, step_ps, stop, 1)})], [2.2]


@pytest.mark.parametrize("fails_above, steps", [
    (None, [8.0]), (7.0, [8.0, 6.0]), (5.0, [8.0, 6.0, 4.0]),
])
def test_time_step_too_small_runs_the_deck_again_at_shorter_steps(
        tmp_path, monkeypatch, capsys, fails_above, steps):
    groups, rings = vmid_case()
    runs = []
    fake_ngspice(monkeypatch, rings, runs, fails_above_ps=fails_above)
    found = vco_range.run_groups(corner_at(tmp_path), groups, {None: {}})
    assert runs == [("mid00", step) for step in steps]
    assert found["mid00"][0.5][0] == pytest.approx(rings[0], rel=2e-3)
    retries = [line for line in capsys.readouterr().err.splitlines() if "again with" in line]
    assert len(retries) == len(steps) - 1


def test_time_step_too_small_at_the_shortest_step_raises(tmp_path, monkeypatch):
    groups, rings = vmid_case()
    runs = []
    fake_ngspice(monkeypatch, rings, runs, fails_above_ps=1.0)
    with pytest.raises(spice.SpiceError, match="time step too small with steps of 4 ps"):
        vco_range.run_groups(corner_at(tmp_path), groups, {None: {}})
    assert [step for _, step in runs] == [8.0, 6.0, 4.0]


def test_a_deck_already_below_the_short_steps_is_not_run_again(tmp_path, monkeypatch):
    groups, rings = vmid_case(step_ps=2.5)
    runs = []
    fake_ngspice(monkeypatch, rings, runs, fails_above_ps=1.0)
    with pytest.raises(spice.SpiceError, match="time step too small"):
        vco_range.run_groups(corner_at(tmp_path), groups, {None: {}})
    assert runs == [("mid00", 2.5)]


def test_another_failure_is_not_run_again(tmp_path, monkeypatch):
    groups, rings = vmid_case()
    runs = []
    fake_ngspice(monkeypatch, rings, runs, fails_above_ps=1.0,
                 failure="mid00: ngspice did not finish (exit 1)\nsingular matrix")
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        vco_range.run_groups(corner_at(tmp_path), groups, {None: {}})
    assert runs == [("mid00", 8.0)]


def test_short_steps_cap_every_window_and_keep_the_shorter_ones(tmp_path):
    windows = [(0.35, 0.0, 8.0, 1.0, 1), (0.40, 0.0, 3.0, 1.0, 1, 5)]
    corner = corner_at(tmp_path)
    own = vco_range.group_deck(corner, "mid00", 0, windows, None, {})
    assert own == vco_range.group_deck(corner, "mid00", 0, windows, None, {}, None)
    capped = vco_range.group_deck(corner, "mid00", 0, windows, None, {}, 6.0)
    steps = [float(line.split()[1][:-1]) for line in capped.splitlines()
             if line.startswith("tran ")]
    assert steps == [6.0, 3.0]
