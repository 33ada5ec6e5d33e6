# ---------------------------------------------------------------------------
# test_bench_loopgain.py  Loop-gain figures and the block fit's readings
# ---------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest

from benches import loopgain, pump, vco_range
from model import deck, fit
from tarvik import spice
from tarvik.spice import SpiceError


def analytic_model(cp=1e-21):
    """Pumps of 50 uA and 6 uA on 12 kohm and 7.5 pF, Cp negligible."""
    model = deck.nominal()
    pumps = replace(model.pumps, prop_up=[50e-6] * 8, prop_down=[50e-6] * 8,
                    int_up=[6e-6] * 8, int_down=[6e-6] * 8, r=12e3, cp=cp, cint=7.5e-12)
    return replace(model, pumps=pumps)


def second_order_bandwidth(kp, ki, n=16):
    """-3 dB frequency of (a s + b)/(s^2 + a s + b) in Hz."""
    a = 50e-6 * kp * 12e3 / n
    b = 6e-6 * ki / (7.5e-12 * n)
    omega = math.sqrt(b)
    zeta = a / (2 * omega)
    spread = 1 + 2 * zeta ** 2
    return omega * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)


def rows_for(model, kp, ki, delay=0.0):
    points = {"n16_b08": (8, 0.35, 5e9)}
    gains = {"n16_b08": vco_range.Gains(hertz=5e9, kp=kp, ki=ki, supply_ua=600.0)}
    return loopgain.figures(model, points, gains, delay=delay)


# ---------------------------------------------------------------------------
# Bandwidth on an analytic loop
# ---------------------------------------------------------------------------

def test_bandwidth_of_second_order_loop():
    rows = rows_for(analytic_model(), 1e9, 7e9)
    assert rows[0][1] == pytest.approx(second_order_bandwidth(1e9, 7e9), rel=1e-4)


def test_bandwidth_with_gain_doubled():
    single = rows_for(analytic_model(), 1e9, 7e9)[0][1]
    double = rows_for(analytic_model(), 2e9, 14e9)[0][1]
    assert double == pytest.approx(second_order_bandwidth(2e9, 14e9), rel=1e-4)
    assert 1.8 < double / single < 2.1


def test_sampling_delay_lowers_margin():
    plain = rows_for(analytic_model(), 1e9, 7e9)[0][2]
    delayed = rows_for(analytic_model(), 1e9, 7e9, delay=0.5)[0][2]
    crossover = rows_for(analytic_model(), 1e9, 7e9, delay=0.5)[0][3]
    assert plain - delayed == pytest.approx(180 * crossover * 0.5 / 312.5e6 * 2, rel=0.05)


def test_capacitor_in_picofarads_loses_margin():
    right = rows_for(analytic_model(cp=0.37e-12), 1e9, 7e9, delay=0.5)[0][2]
    wrong = rows_for(analytic_model(cp=370e-12), 1e9, 7e9, delay=0.5)[0][2]
    assert right > 55
    assert wrong < 20


# ---------------------------------------------------------------------------
# Worst over the points
# ---------------------------------------------------------------------------

def test_summary_takes_each_worst_in_either_order():
    rows = [("a", 8e6, 60.0, 0, 0, 0), ("b", 12e6, 55.0, 0, 0, 0)]
    assert loopgain.summary(rows) == (8e6, 12e6, 55.0)
    assert loopgain.summary(rows[::-1]) == (8e6, 12e6, 55.0)


def test_summary_of_nothing_fails():
    with pytest.raises(SpiceError):
        loopgain.summary([])


# ---------------------------------------------------------------------------
# Operating points and readings
# ---------------------------------------------------------------------------

def test_predicted_band_and_vint():
    # bands 0.35 GHz apart, each 0.8 GHz across the window
    probed = {b: (2.0e9 + 0.35e9 * b, 2.8e9 + 0.35e9 * b) for b in (0, 5, 10, 15)}
    found = loopgain.predicted(probed, 5.0e9, (0.294, 0.406))
    assert sorted(found) == [7, 8]
    # 5.0 GHz lies 0.55 of the way across band 7's window
    assert found[7] == pytest.approx(0.294 + (0.55 / 0.8) * 0.112, abs=1e-6)


def test_predicted_vint_follows_a_curved_band():
    # every band rises 0.5 GHz over the window's lower half and 0.3 GHz over
    # its upper half, so 5.0 GHz lies two thirds of the way up the upper half of band 8
    probed = {b: (4.3e9 + 0.35e9 * (b - 8), 4.8e9 + 0.35e9 * (b - 8), 5.1e9 + 0.35e9 * (b - 8))
              for b in (0, 5, 10, 15)}
    found = loopgain.predicted(probed, 5.0e9, (0.294, 0.406))
    assert found[8] == pytest.approx(0.294 + (0.5 + 0.5 * 0.2 / 0.3) * 0.112, abs=1e-6)
    # with the taps alone the same band reads 0.875 of the way across
    taps = {b: (low, high) for b, (low, _, high) in probed.items()}
    assert loopgain.predicted(taps, 5.0e9, (0.294, 0.406))[8] == pytest.approx(
        0.294 + 0.875 * 0.112, abs=1e-6)


@pytest.mark.parametrize("probed", [{0: (2e9, 3e9), 5: (3e9,)},
                                    {0: (2e9, 3e9, 2.5e9), 5: (3e9, 4e9, 3.5e9)},
                                    {0: (2e9, 3e9)}])
def test_predicted_refuses_garbled_probes(probed):
    with pytest.raises(SpiceError):
        loopgain.predicted(probed, 2.5e9, (0.294, 0.406))


def test_probe_reads_each_band_at_both_taps(monkeypatch):
    asked = {}
    def readings(corner, groups, seed, first_rise=False):
        asked["first_rise"] = first_rise
        asked["groups"] = groups
        return {name: {key: (2.0 + 0.35 * band + 7.0 * (window[0] - 0.35), 40.0)
                       for key, window in windows.items()}
                for name, band, _, windows in groups}
    monkeypatch.setattr(loopgain.vco_range, "run_groups", readings)
    corner = type("Corner", (), {"vdd": 0.7})()
    probed = loopgain.probe(corner, (0.294, 0.406), {None: {}})
    assert asked["first_rise"]
    assert [name for name, *_ in asked["groups"]] == [f"probe_b{band:02d}"
                                                      for band in loopgain.PROBE_BANDS]
    for name, band, temp, windows in asked["groups"]:
        assert temp is None and [window[0] for window in windows.values()] == [0.294, 0.406]
        assert all(window[1] == 0.0 and window[4] == 1 for window in windows.values())
    assert probed[5] == pytest.approx(((2.0 + 1.75 - 0.392) * 1e9, (2.0 + 1.75 + 0.392) * 1e9))


def test_operating_points_read_a_point_again_once_it_moves(monkeypatch):
    """A linear ring of 8 GHz/V in every band, 5.0 GHz at 0.35 V in band 8."""
    monkeypatch.setattr(loopgain.vco_range, "seeds", lambda corner, temps: {None: {}})
    monkeypatch.setattr(loopgain, "probe", lambda corner, window, seed: {})
    guesses = {8: 0.06, 10: 0.14, 12: 0.19, 16: 0.345}
    monkeypatch.setattr(loopgain, "predicted", lambda probed, target, window: {
        8: guesses[round(target / deck.FREF)]})
    asked = []
    def ring_gains(corner, points, seed):
        asked.append(dict(points))
        return {key: vco_range.Gains(hertz=5.0e9 + 8e9 * (vint - 0.35), kp=1.1e9, ki=8e9,
                                     supply_ua=600.0)
                for key, (band, vint, target) in points.items()}
    monkeypatch.setattr(loopgain.vco_range, "ring_gains", ring_gains)
    points, gains = loopgain.operating_points(None, (0.0, 0.7))
    assert len(asked) == 2 and set(asked[1]) == {"n08_b08", "n10_b08"}
    assert set(points) == {"n08_b08", "n10_b08", "n12_b08", "n16_b08"}
    assert all(gains[key].kp == 1.1e9 for key in points)
    for key, target in (("n08_b08", 2.5e9), ("n10_b08", 3.125e9), ("n12_b08", 3.75e9),
                        ("n16_b08", 5.0e9)):
        assert points[key][1] == pytest.approx(0.35 + (target - 5.0e9) / 8e9)


def test_filter_parts():
    r, cp, cint = fit.filter_parts(1 / 12e3, 2 * np.pi * fit.HIGH_HERTZ * 0.37e-12,
                                   2 * np.pi * fit.LOW_HERTZ * 7.5e-12)
    assert (r, cp, cint) == pytest.approx((12e3, 0.37e-12, 7.5e-12))


@pytest.mark.parametrize("reading", [(0.0, 1e-4, 1e-6), (1e-4, -1e-4, 1e-6),
                                     (1e-4, 1e-4, float("nan"))])
def test_filter_parts_refuse_bad_readings(reading):
    with pytest.raises(SpiceError):
        fit.filter_parts(*reading)


def test_cubic_through_band_points():
    x = np.array([-0.105, -0.035, 0.035, 0.105])
    hertz = 5e9 + 7e9 * x - 9e9 * x ** 2 + 30e9 * x ** 3
    assert fit.fit_cubic(x, hertz) == pytest.approx((5e9, 7e9, -9e9, 30e9), rel=1e-6)


def test_cubic_refuses_falling_band():
    x = np.array([-0.105, -0.035, 0.035, 0.105])
    with pytest.raises(SpiceError):
        fit.fit_cubic(x, 5e9 - 7e9 * x)


# ---------------------------------------------------------------------------
# Bands the fit measures
# ---------------------------------------------------------------------------

def plan_curve(band):
    """Bands 0.35 GHz apart, 7 GHz/V, 2.0 GHz for band 0 at x = 0."""
    return (2.0e9 + 0.35e9 * band, 7e9, 0.0, 0.0)


WINDOW = (0.294, 0.406)   # search window about vmid 0.35, x from -0.056 to 0.056


def test_wanted_bands_run_from_the_start_band_to_each_target():
    curves = {band: plan_curve(band) for band in range(10)}
    # 2.5 GHz is held by bands 1 and 2, 5.0 GHz by bands 8 and 9
    assert fit.holding_bands(curves, 2.5e9, 0.35, WINDOW) == [1, 2]
    assert fit.holding_bands(curves, 5.0e9, 0.35, WINDOW) == [8, 9]
    assert fit.wanted_bands(curves, 0.35, WINDOW) == set(range(0, 11))


def test_wanted_bands_reach_up_past_a_high_target():
    # a slow ring: every band 1.4 GHz lower, so 2.5 GHz needs bands 5 and 6
    # and 5.0 GHz bands 12 and 13
    curves = {band: (0.6e9 + 0.35e9 * band, 7e9, 0.0, 0.0) for band in range(16)}
    assert fit.wanted_bands(curves, 0.35, WINDOW) == set(range(4, 15))
    # measured only to band 9, 5.0 GHz lies 3.6 spacings above band 9's centre
    first = {band: curves[band] for band in range(10)}
    assert fit.wanted_bands(first, 0.35, WINDOW) == set(range(4, 16))


def test_wanted_bands_reach_down_past_a_low_target():
    # a fast ring: 2.5 GHz, held by bands 3 and 4, lies 2.7 spacings below
    # the centre of band 6, the lowest measured, so bands from 1 are wanted
    curves = {band: (1.35e9 + 0.35e9 * band, 7e9, 0.0, 0.0) for band in range(6, 12)}
    assert min(fit.wanted_bands(curves, 0.35, WINDOW)) == 1


def test_needed_curves_measure_in_rounds(monkeypatch):
    asked = []
    def measured(corner, bands, known=None):
        asked.append(list(bands))
        return {band: (0.6e9 + 0.35e9 * band, 7e9, 0.0, 0.0) for band in bands}
    monkeypatch.setattr(fit, "band_curves", measured)
    corner = type("Corner", (), {"vdd": 0.7})()
    curves = fit.needed_curves(corner, WINDOW)
    assert asked == [list(fit.FIRST_BANDS), [10, 11, 12, 13, 14, 15]]
    assert sorted(curves) == list(range(16))


def test_needed_curves_follow_a_target_held_at_the_edge(monkeypatch):
    # 5.0 GHz is held by bands 10 to 12 of a band plan 0.2 GHz apart, so each
    # band measured past band 9 still holds it until band 13
    asked = []
    def measured(corner, bands, known=None):
        asked.append(list(bands))
        return {band: (2.8e9 + 0.2e9 * band, 7e9, 0.0, 0.0) for band in bands}
    monkeypatch.setattr(fit, "band_curves", measured)
    corner = type("Corner", (), {"vdd": 0.7})()
    curves = fit.needed_curves(corner, WINDOW)
    assert max(curves) == 13 and asked[1][0] == 10


def test_needed_curves_give_up_after_their_rounds(monkeypatch):
    # a band plan that never holds 5 GHz keeps wanting more than it measures
    monkeypatch.setattr(fit, "band_curves",
                        lambda corner, bands, known=None: {band: plan_curve(band) for band in bands})
    monkeypatch.setattr(fit, "wanted_bands", lambda curves, vmid, window:
                        set(range(min(len(curves) + 2, 16))) | {15})
    monkeypatch.setattr(fit, "BAND_ROUNDS", 2)
    corner = type("Corner", (), {"vdd": 0.7})()
    with pytest.raises(SpiceError):
        fit.needed_curves(corner, WINDOW)


def test_unmeasured_bands_take_the_nearest_curve():
    curves = {band: plan_curve(band) for band in (3, 4, 5)}
    every = fit.filled(curves)
    assert len(every) == deck.BANDS
    assert every[0] == plan_curve(3) and every[15] == plan_curve(5)
    assert every[4] == plan_curve(4)


def test_first_round_measures_the_end_bands_first(monkeypatch):
    corner = type("Corner", (), {"vdd": 0.7})()
    asked = []
    def runs(corner, found):
        asked.append(found)
        return {name: [1e-9 * h for h in np.polynomial.polynomial.polyval(
                    [f * 0.7 - 0.35 for f in fractions], plan_curve(band))]
                for name, band, _, fractions, _ in found}
    monkeypatch.setattr(fit, "level_runs", runs)
    curves = fit.band_curves(corner, [0, 1, 2, 3])
    assert [[run[1] for run in batch] for batch in asked] == [[0, 3], [1, 2]]
    # the ends from the plan alone, the inner bands from the measured ends
    assert asked[0][0][4] == [vco_range.SLOW_SHARE * vco_range.planned_ghz(0, f)
                              for f in fit.LEVELS]
    x = 0.30 * 0.7 - 0.35
    shares = [np.polynomial.polynomial.polyval(x, plan_curve(band)) * 1e-9
              / vco_range.planned_ghz(band, 0.30) for band in (0, 3)]
    assert asked[1][0][4][0] == pytest.approx(
        vco_range.NEIGHBOUR_SHARE * vco_range.planned_ghz(1, 0.30) * np.interp(1, (0, 3), shares))
    assert sorted(curves) == [0, 1, 2, 3]
    assert curves[2] == pytest.approx(plan_curve(2), rel=1e-6, abs=1e-3)
    asked.clear()
    fit.band_curves(corner, [4, 5], curves)
    assert [[run[1] for run in batch] for batch in asked] == [[4, 5]]


def test_rates_beyond_the_measured_bands_keep_the_end_share():
    corner = type("Corner", (), {"vdd": 0.7})()
    curves = {band: plan_curve(band) for band in (3, 4)}
    rates = fit.slowest_rates(corner, curves, [6], (0.5,))
    share = plan_curve(4)[0] * 1e-9 / vco_range.planned_ghz(4, 0.5)
    assert rates[6] == [pytest.approx(vco_range.NEIGHBOUR_SHARE * share
                                      * vco_range.planned_ghz(6, 0.5))]


def test_level_runs_keep_the_stepped_runs_step(monkeypatch):
    corner = type("Corner", (), {"vdd": 0.7})()
    seen = []
    def groups(corner, found):
        seen.extend(found)
        return {name: {key: (2.0 + key, 0.0) for key in windows}
                for name, _, _, windows in found}
    monkeypatch.setattr(fit, "restarted", groups)
    found = fit.level_runs(corner, [("a", 8, 125.0, (0.3, 0.7), [3.0, 4.0])])
    assert found == {"a": [2.3, 2.7]}
    (name, band, temp, windows), = seen
    step = vco_range.step_ps_for(vco_range.planned_ghz(8, 0.7))
    assert (band, temp) == (8, 125.0)
    assert windows[0.3] == (0.3 * 0.7, 0.0, step, vco_range.window_stop_ns(3.0, 1), 1)


# ---------------------------------------------------------------------------
# Stored operating point of the ring runs
# ---------------------------------------------------------------------------

def test_nodeset_leaves_out_held_nodes():
    nodes = ("* Intermediate Transient Solution\n.ic v(vdd_vco) = 0.7\n"
             ".ic v(xvco.ring1) = 0\n.ic v(xbias.bd) = 0.0334451\n")
    deck_text = "Vring vdd_vco 0 0.7\n.ic v(xvco.ring1)=0\n.control\n"
    assert fit.nodeset_lines(nodes, deck_text) == [".nodeset v(vdd_vco)=0.7",
                                                   ".nodeset v(xbias.bd)=0.0334451"]


def test_seed_reads_the_stored_point(monkeypatch, tmp_path):
    path = tmp_path / "ring.nodeset"
    path.write_text(".nodeset v(vdd_vco)=0.7\n.nodeset v(xbias.bd)=0.0334451\n")
    monkeypatch.setattr(fit, "nodeset", lambda corner: path)
    assert fit.seed(None) == {"vdd_vco": 0.7, "xbias.bd": 0.0334451}


def test_ring_job_starts_from_the_stored_point(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "nodeset", lambda corner: tmp_path / "ring.nodeset")
    monkeypatch.setattr(fit.vco_range, "job", lambda corner, *run: (
        ("* deck\nV1 a 0 1\n.control\ntran 1p 1n\n.endc\n.end\n", run[0], tmp_path), None))
    (text, _, _), _ = fit.ring_job(None, ("a", 0, [0.3], [0.0], 2.0, 1.0, None))
    assert text.index(f".include {tmp_path / 'ring.nodeset'}") < text.index(".control")


def test_blocks_deck_leaves_out_idle_and_lock_taps(tmp_path):
    corner = spice.Corner(name="tt", process="tt", vdd=0.7, temp=25.0, res_scale=1.0,
                          cap_scale=1.0, wire_scale=2.0, header=tmp_path / "header.spice",
                          netlist=tmp_path / "cells.spice", directory=tmp_path)
    text = fit.blocks_deck(corner, (3, 7), idle=False, lock=False)
    assert "vmid_idle" not in text and "lock_high" not in text
    assert text.count("\nop\n") == 1 and text.count("dc Vstate 1 2 1") == 2
    assert fit.SWEPT_OPTIONS in text
    assert "let prop_up_c3 = i(Vholdp)[0]" in text and "let int_down_c7 = i(Vholdi)[1]" in text
    # state 1 drives up, state 2 down, as pump.STATES
    assert list(pump.STATES) == list(fit.SWEPT_STATES)
    assert pump.STATES["up"] == (1, 0) and pump.STATES["down"] == (0, 1)
    assert "Bup    up     0  V = abs(V(state) - 1) < 0.5 ? 0.7000 : 0" in text
    assert "Bdnb   dnb    0  V = abs(V(state) - 2) < 0.5 ? 0 : 0.7000" in text
    with_lock = fit.blocks_deck(corner, (3, 7), idle=False, lock=True)
    assert with_lock.index("lock_high") < with_lock.index("dc Vstate")
