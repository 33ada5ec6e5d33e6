# ---------------------------------------------------------------------------
# test_search_band.py  Band search rule, drift-run bands and their check
# ---------------------------------------------------------------------------

from dataclasses import replace

import numpy as np
import pytest

from benches import logic
from benches import model as bench
from model import deck, fit
from tarvik.spice import SpiceError

VMID = 0.35
WINDOW = (0.294, 0.406)           # search taps about vmid, x from -0.056 to 0.056
TAPS = (WINDOW[0] - VMID, WINDOW[1] - VMID)
FLAT = (0.0, 0.0, 0.0)


def plan(offset=2.0e9, spacing=0.35e9, bands=range(deck.BANDS)):
    """Straight band curves, 7 GHz/V, band 0 at OFFSET for x = 0."""
    return {band: (offset + spacing * band, 7e9, 0.0, 0.0) for band in bands}


def search(curves, target, start=fit.START_BAND):
    return fit.search_end(lambda band, x: np.polynomial.polynomial.polyval(x, curves[band]),
                          curves, target, *TAPS, start=start)


# ---------------------------------------------------------------------------
# Search rule
# ---------------------------------------------------------------------------

def test_search_steps_down_to_the_first_band_that_holds():
    # 2.5 GHz is held by bands 1 and 2; band 1 holds it nearer vmid, but the
    # search from band 8 meets band 2 first
    curves = plan()
    assert fit.holding_bands(curves, 2.5e9, VMID, WINDOW) == [1, 2]
    assert search(curves, 2.5e9) == 2
    band, vint = fit.search_band(curves, 2.5e9, VMID, WINDOW)
    assert band == 2
    assert vint == pytest.approx(VMID + (2.5e9 - 2.7e9) / 7e9)


def test_search_steps_up_to_the_first_band_that_holds():
    # a slow ring: 5.0 GHz is held by bands 12 and 13, and 13 is nearer vmid
    curves = plan(offset=0.6e9)
    assert fit.holding_bands(curves, 5.0e9, VMID, WINDOW) == [12, 13]
    assert search(curves, 5.0e9) == 12
    assert fit.search_band(curves, 5.0e9, VMID, WINDOW)[0] == 12


def test_search_ends_in_the_start_band_when_it_holds():
    # band 7 holds 4.6 GHz nearer vmid than band 8, the start
    curves = plan()
    assert fit.holding_bands(curves, 4.6e9, VMID, WINDOW) == [7, 8]
    assert search(curves, 4.6e9) == 8


def test_search_reaches_either_end_band():
    curves = plan()
    # 1.7 GHz is held by band 0 alone, 7.4 GHz by band 15 alone
    assert fit.holding_bands(curves, 1.7e9, VMID, WINDOW) == [0]
    assert fit.holding_bands(curves, 7.4e9, VMID, WINDOW) == [15]
    assert search(curves, 1.7e9) == 0
    assert search(curves, 7.4e9) == 15


@pytest.mark.parametrize("target", [1.5e9, 7.7e9])
def test_search_past_an_end_band_fails(target):
    with pytest.raises(SpiceError, match="steps past band"):
        search(plan(), target)


def test_target_between_bands_fails():
    # bands 0.9 GHz apart leave gaps of 0.116 GHz between their windows:
    # 3.35 GHz lies above band 1's window and below band 2's
    curves = plan(spacing=0.9e9)
    assert fit.holding_bands(curves, 3.35e9, VMID, WINDOW) == []
    with pytest.raises(SpiceError, match="between bands"):
        search(curves, 3.35e9)
    # from below the gap as well
    with pytest.raises(SpiceError, match="between bands"):
        search(curves, 3.35e9, start=0)


def test_search_into_an_unmeasured_band_fails():
    curves = plan(bands=range(4, 10))
    assert search(curves, 3.3e9) == 4
    with pytest.raises(SpiceError, match="band 3, which has no measured curve"):
        search(curves, 2.9e9)


# ---------------------------------------------------------------------------
# Bands of the drift runs at their start temperatures
# ---------------------------------------------------------------------------

def ring(tfit=25.0, offset=2.0e9):
    curves = plan(offset=offset)
    return replace(deck.nominal().ring, curves=[curves[band] for band in range(deck.BANDS)],
                   tfit=tfit)


class Slopes:
    """Stand-in for the slope runs: constant slopes by band, and the bands
    asked for in each round."""

    def __init__(self, slopes):
        self.slopes = slopes
        self.asked = []

    def __call__(self, bands):
        self.asked.append(list(bands))
        return {band: self.slopes[band] for band in bands}


def test_ring_moves_every_band_by_one_slope():
    moved = ring().with_slope((-1e-3, 0.0, 0.0), (2e-3, 0.0, 0.0))
    for band, x in ((0, -0.05), (8, 0.0), (15, 0.05)):
        at_fit = moved.frequency(band, x)
        assert moved.frequency(band, x, -40.0) == pytest.approx(at_fit * 1.065)
        assert moved.frequency(band, x, 125.0) == pytest.approx(at_fit * 1.2)
        assert moved.frequency(band, x, 25.0) == at_fit


def test_drift_bands_settle_at_once_when_slopes_move_little():
    measure = Slopes({band: ((-1e-4, 0.0, 0.0), (-1e-4, 0.0, 0.0)) for band in range(16)})
    starts = {(8, -40.0): 2.5e9, (8, 125.0): 2.5e9, (16, -40.0): 5.0e9, (16, 125.0): 5.0e9}
    bands, slopes = fit.drift_bands(ring(), set(range(16)), starts, TAPS, measure)
    assert bands == {(8, -40.0): 2, (8, 125.0): 2, (16, -40.0): 8, (16, 125.0): 8}
    assert measure.asked == [[2, 8]]
    assert sorted(slopes) == [2, 8]


def test_cold_and_hot_starts_end_in_different_bands():
    # -1000 ppm/C: at 125 C every band runs 10 % slow, so the search for
    # 2.5 GHz from band 8 ends in band 3, while at -40 C (6.5 % fast) it
    # still ends in band 2, the band at 25 C
    steep = ((-1e-3, 0.0, 0.0), (-1e-3, 0.0, 0.0))
    measure = Slopes({2: steep, 3: steep})
    starts = {(8, -40.0): 2.5e9, (8, 125.0): 2.5e9}
    bands, slopes = fit.drift_bands(ring(), set(range(16)), starts, TAPS, measure)
    assert bands == {(8, -40.0): 2, (8, 125.0): 3}
    # band 3's slope is measured in the second round and keeps band 3
    assert measure.asked == [[2], [3]]
    assert slopes == {2: steep, 3: steep}


def test_drift_band_moves_on_with_its_own_slope():
    # band 2's hot slope moves the 125 C start into band 3, whose own
    # steeper slope moves it on into band 4
    measure = Slopes({2: (FLAT, (-1e-3, 0.0, 0.0)), 3: (FLAT, (-2e-3, 0.0, 0.0)),
                      4: (FLAT, (-2e-3, 0.0, 0.0))})
    bands, _ = fit.drift_bands(ring(), set(range(16)), {(8, 125.0): 2.5e9}, TAPS, measure)
    assert bands == {(8, 125.0): 4}
    assert measure.asked == [[2], [3], [4]]


def test_drift_bands_that_never_settle_fail():
    # band 2's slope leads to band 3 and band 3's, flat, back to band 2
    measure = Slopes({2: (FLAT, (-1e-3, 0.0, 0.0)), 3: (FLAT, FLAT)})
    with pytest.raises(SpiceError, match="still move"):
        fit.drift_bands(ring(), set(range(16)), {(8, 125.0): 2.5e9}, TAPS, measure)
    assert measure.asked == [[2], [3]]


def test_start_at_the_fitting_temperature_needs_no_move():
    # a corner fitted at 125 C: its own start keeps the band at 125 C
    steep = ((-1e-3, 0.0, 0.0), (-1e-3, 0.0, 0.0))
    measure = Slopes({band: steep for band in range(16)})
    bands, _ = fit.drift_bands(ring(tfit=125.0), set(range(16)),
                               {(8, 125.0): 2.5e9, (8, -40.0): 2.5e9}, TAPS, measure)
    # -40 C is 165 C below: 16.5 % fast, so the search stops in band 1
    assert bands == {(8, 125.0): 2, (8, -40.0): 1}


def test_drift_band_search_into_an_unmeasured_band_fails():
    measure = Slopes({2: ((-1e-3, 0.0, 0.0), (-1e-3, 0.0, 0.0))})
    with pytest.raises(SpiceError, match="no measured curve"):
        fit.drift_bands(ring(), {2, 8, 7, 6, 5, 4}, {(8, 125.0): 2.5e9}, TAPS, measure)


# ---------------------------------------------------------------------------
# Slope runs
# ---------------------------------------------------------------------------

class Corner:
    vdd = 0.7

    def __init__(self, temp):
        self.temp = temp


def sweep_with(alphas, curves, corner):
    """level_runs stand-in: each band's curve moved by ALPHAS[temp]."""
    def level_runs(_, runs):
        found = {}
        for name, band, temp, fractions, _ in runs:
            x = np.array([f * corner.vdd - 0.5 * corner.vdd for f in fractions])
            base = np.polynomial.polynomial.polyval(x, curves[band])
            found[name] = list(base * (1 + alphas[temp] * (temp - corner.temp)) * 1e-9)
        return found
    return level_runs


@pytest.mark.parametrize("cold, hot", [(-1e-4, 2e-4), (2e-4, -1e-4)])
def test_band_slopes_by_side(monkeypatch, cold, hot):
    corner = Corner(25.0)
    curves = plan(bands=range(2, 4))
    monkeypatch.setattr(fit, "level_runs", sweep_with({-40.0: cold, 125.0: hot}, curves, corner))
    found = fit.band_slopes(corner, curves, [3, 2, 3])
    assert sorted(found) == [2, 3]
    for band in (2, 3):
        assert found[band][0] == pytest.approx((cold, 0.0, 0.0), abs=1e-12)
        assert found[band][1] == pytest.approx((hot, 0.0, 0.0), abs=1e-12)


def test_band_slopes_at_an_extreme_take_the_one_side(monkeypatch):
    corner = Corner(-40.0)
    curves = plan(bands=[5])
    monkeypatch.setattr(fit, "level_runs", sweep_with({125.0: -3e-4}, curves, corner))
    cold, hot = fit.band_slopes(corner, curves, [5])[5]
    assert hot == pytest.approx((-3e-4, 0.0, 0.0), abs=1e-12)
    assert cold == hot


def test_band_slopes_need_an_extreme_beyond_the_corner(monkeypatch):
    monkeypatch.setattr(fit, "EXTREMES", (25.0,))
    with pytest.raises(SpiceError):
        fit.band_slopes(Corner(25.0), plan(bands=[5]), [5])


# ---------------------------------------------------------------------------
# Model bench: drift runs against their fitted band
# ---------------------------------------------------------------------------

def band_bits(codes, vdd=0.7):
    return [np.array([((code >> k) & 1) * vdd for code in codes], dtype=float)
            for k in range(4)]


def locked_report(at):
    events = [] if at is None else [logic.Event(time=at, step="lock", result="ok", band=1,
                                                fields={})]
    return logic.Report(events=events, steps=len(events), failures=0, end=30e-6)


def test_locked_bands_read_after_the_lock():
    time = np.array([0, 1e-6, 2e-6, 3e-6, 4e-6])
    bits = band_bits([8, 7, 1, 1, 1])
    assert bench.locked_bands(time, bits, 0.7, 2e-6) == {1}
    assert bench.locked_bands(time, bits, 0.7, 1e-6) == {7, 1}
    assert bench.locked_bands(time, bits, 0.7, None) == set()


def test_band_misses_name_both_bands():
    assert bench.band_misses({"a": 1, "b": 8}, {"a": {1}, "b": {8}}) == []
    misses = bench.band_misses({"a": 1, "b": 8}, {"a": {0}, "b": {8}})
    assert misses == ["a: locked in band 0, fitted band 1"]
    # in the other order of the two bands as well
    assert bench.band_misses({"a": 0}, {"a": {1}}) == ["a: locked in band 1, fitted band 0"]


@pytest.mark.parametrize("fitted, locked", [({"a": 1}, {"a": set()}), ({"a": 1}, {}),
                                            ({"a": 1}, {"a": {1, 2}}),
                                            ({"a": None}, {"a": {1}})])
def test_band_misses_refuse_runs_without_one_band(fitted, locked):
    assert len(bench.band_misses(fitted, locked)) == 1


def drift_outcome(codes, lock_at):
    time = np.linspace(0, 4e-6, len(codes))
    return locked_report(lock_at), time, [np.zeros(len(codes))] * 3 + band_bits(codes)


def test_check_drift_bands_prints_and_fails(capsys):
    cases = [bench.Case("drift_n08_up", 8, 1e-6, band=1), bench.Case("lock_n08", 8, 1e-6)]
    outcomes = {"drift_n08_up": drift_outcome([8, 4, 2, 1, 1, 1], 2e-6)}
    bench.check_drift_bands(cases, outcomes, 0.7)
    printed = capsys.readouterr().out
    assert "band_fitted_drift_n08_up = 1" in printed
    assert "band_locked_drift_n08_up = 1" in printed

    outcomes = {"drift_n08_up": drift_outcome([8, 4, 2, 0, 0, 0], 2e-6)}
    with pytest.raises(SpiceError, match="locked in band 0, fitted band 1"):
        bench.check_drift_bands(cases, outcomes, 0.7)
    assert "band_locked_drift_n08_up = 0" in capsys.readouterr().out

    outcomes = {"drift_n08_up": drift_outcome([8, 4, 2, 1, 1, 1], None)}
    with pytest.raises(SpiceError, match="never locked"):
        bench.check_drift_bands(cases, outcomes, 0.7)


def test_check_drift_bands_needs_a_drift_run():
    with pytest.raises(SpiceError):
        bench.check_drift_bands([bench.Case("lock_n08", 8, 1e-6)], {}, 0.7)


def test_drift_runs_carry_their_band_and_slopes():
    model = replace(deck.nominal(), ring=ring())
    steep, mild = ((-1e-3, 0.0, 0.0), (-1e-3, 0.0, 0.0)), ((-1e-4, 0.0, 0.0), (2e-4, 0.0, 0.0))
    drifts = bench.drift_models(model, {(8, -40.0): (2, steep, {}), (8, 125.0): (3, steep, {}),
                                        (16, -40.0): (8, mild, {}),
                                        (16, 125.0): (8, mild, {7: steep})})
    found = {case.name: case for case in bench.later_cases({8: 3e-6, 16: 1e-6}, drifts)}
    assert found["drift_n08_up"].band == 2 and found["drift_n08_down"].band == 3
    assert found["drift_n16_up"].band == 8
    assert found["bringup_recover"].model is None
    assert found["drift_n16_up"].others == {}
    assert list(found["drift_n16_down"].others) == [7]
    other = found["drift_n16_down"].others[7].ring
    assert other.frequency(4, 0.0, 125.0) == pytest.approx(other.frequency(4, 0.0) * 0.9)
    hot = found["drift_n16_down"].model.ring
    assert hot.frequency(4, 0.0, 125.0) == pytest.approx(hot.frequency(4, 0.0) * 1.02)
    assert hot.frequency(12, 0.0, -40.0) == pytest.approx(hot.frequency(12, 0.0) * 1.0065)
    # the model of the bench itself is left as it was
    assert model.ring.cold == {8: FLAT, 16: FLAT}


def test_run_case_takes_the_drift_model(monkeypatch, tmp_path):
    used = []
    monkeypatch.setattr(bench.deck, "deck", lambda model, scenario: used.append(model) or "")
    monkeypatch.setattr(bench.logic, "link_library", lambda directory: None)
    def stop(*_, **__):
        raise SpiceError("no run")
    monkeypatch.setattr(bench.spice, "run", stop)
    own = replace(deck.nominal(), name="own")
    for case, expected in ((bench.Case("drift_n08_up", 8, 1e-6, model=own), own),
                           (bench.Case("lock_n08", 8, 1e-6), None)):
        with pytest.raises(SpiceError):
            bench.run_case(case, deck.nominal(), tmp_path)
        assert used[-1] is expected or (expected is None and used[-1].name == "nominal")


# ---------------------------------------------------------------------------
# Targets near a search tap
# ---------------------------------------------------------------------------

MARGIN = 2.25e-3                  # a 1.5 mV trip and half of a 1.5 mV sample spacing


def bottom(band, curves=None):
    """Frequency of BAND at the lower search tap, on plan() by default."""
    return np.polynomial.polynomial.polyval(TAPS[0], (curves or plan())[band])


def ends(curves, target, margin=MARGIN, start=fit.START_BAND):
    return fit.search_ends(lambda band, x: np.polynomial.polynomial.polyval(x, curves[band]),
                           curves, target, *TAPS, margin, start=start)


@pytest.mark.parametrize("trips, spacing, resolution", [
    ([-1.5e-3, 1.293e-3], 1.5e-3, 2.25e-3), ([1.293e-3, -1.5e-3], 1.5e-3, 2.25e-3),
    ([1.5e-3, -1.293e-3], 1.5e-3, 2.25e-3), ([0.2e-3, 0.1e-3], 1.0e-3, 0.7e-3)])
def test_tap_resolution_takes_the_largest_trip_and_half_a_sample(trips, spacing, resolution):
    assert fit.tap_resolution(trips, spacing) == pytest.approx(resolution)


@pytest.mark.parametrize("trips, spacing", [([], 1.5e-3), ([np.nan, 1e-3], 1.5e-3),
                                            ([1e-3], 0.0), ([1e-3], np.nan)])
def test_tap_resolution_refuses_dead_readings(trips, spacing):
    with pytest.raises(SpiceError):
        fit.tap_resolution(trips, spacing)


def test_target_just_below_a_tap_can_end_in_either_band():
    # 0.32 mV under band 7's lower tap: the rule steps on to band 6, while a
    # lock count that completes before vint reaches the tap keeps band 7
    curves = plan()
    target = bottom(7) - 7e9 * 0.32e-3
    assert search(curves, target) == 6
    assert ends(curves, target) == (6, 7)
    assert ends(curves, target, margin=0.0) == (6,)


def test_target_just_inside_a_tap_can_end_in_either_band():
    # the other order: the rule keeps band 7, and a comparator tripping
    # early steps on to band 6
    curves = plan()
    target = bottom(7) + 7e9 * 0.32e-3
    assert search(curves, target) == 7
    assert ends(curves, target) == (6, 7)


def test_target_near_an_upper_tap_while_stepping_up():
    # a slow ring: the search steps up from band 8, and 0.5 mV over band 12's
    # upper tap the rule steps on to band 13
    curves = plan(offset=0.6e9)
    target = np.polynomial.polynomial.polyval(TAPS[1], curves[12]) + 7e9 * 0.5e-3
    assert search(curves, target) == 13
    assert ends(curves, target) == (12, 13)


def test_target_far_from_every_tap_has_one_band():
    # 2.5 GHz lies 27.4 mV inside band 2's lower tap and 22.6 mV under band
    # 3's, the bands that the search from band 8 decides on last
    curves = plan()
    assert ends(curves, 2.5e9) == (2,)
    assert ends(curves, 2.5e9, margin=22.5e-3) == (2,)
    assert ends(curves, 2.5e9, margin=22.7e-3) == (2, 3)


@pytest.mark.parametrize("margin", [-1e-4, 0.06, 0.1])
def test_search_ends_refuse_a_margin_outside_the_window(margin):
    with pytest.raises(SpiceError, match="tap margin"):
        ends(plan(), 2.5e9, margin=margin)


def test_drift_fits_measure_the_other_band_only_near_a_tap():
    # at 125 C every band runs 10 % slow, so the start at 125 C lies 0.32 mV
    # under band 7's lower tap, while at -40 C (6.5 % fast) 2.5 GHz ends in
    # band 2, 5.6 mV inside its lower tap
    steep = ((-1e-3, 0.0, 0.0), (-1e-3, 0.0, 0.0))
    measure = Slopes({band: steep for band in range(16)})
    hot = (bottom(7) - 7e9 * 0.32e-3) * 0.9
    starts = {(16, 125.0): hot, (8, -40.0): 2.5e9}
    drifts, slopes = fit.drift_fits(ring(), set(range(16)), starts, TAPS, measure, MARGIN)
    assert drifts[(16, 125.0)] == (6, steep, {7: steep})
    assert drifts[(8, -40.0)] == (2, steep, {})
    assert measure.asked == [[2, 5], [6], [7]]
    assert sorted(slopes) == [2, 5, 6, 7]


def test_drift_fits_far_from_a_tap_measure_nothing_more():
    measure = Slopes({band: ((-1e-4, 0.0, 0.0), (-1e-4, 0.0, 0.0)) for band in range(16)})
    starts = {(8, -40.0): 2.5e9, (8, 125.0): 2.5e9, (16, -40.0): 5.0e9, (16, 125.0): 5.0e9}
    drifts, _ = fit.drift_fits(ring(), set(range(16)), starts, TAPS, measure, MARGIN)
    assert measure.asked == [[2, 8]]
    assert all(others == {} for _, _, others in drifts.values())


def test_near_tap_bands_refuse_a_band_outside_the_ends():
    # band 3 is not where the search for 2.5 GHz can end
    steep = ((-1e-4, 0.0, 0.0), (-1e-4, 0.0, 0.0))
    with pytest.raises(SpiceError, match="outside the bands"):
        fit.near_tap_bands(ring(), set(range(16)), {(8, -40.0): 2.5e9}, TAPS,
                           {(8, -40.0): 3}, {3: steep}, MARGIN)


# ---------------------------------------------------------------------------
# Model bench: drift runs locked in the other band near a tap
# ---------------------------------------------------------------------------

def near_case(band, others):
    models = {other: replace(deck.nominal(), name=f"band{other}") for other in others}
    return bench.Case("drift_n16_down", 16, 1e-6, band=band, model=deck.nominal(), others=models)


@pytest.mark.parametrize("fitted, locked", [(6, 7), (7, 6)])
def test_run_locked_in_the_other_band_runs_again_on_its_slopes(fitted, locked):
    case = near_case(fitted, [locked])
    outcomes = {case.name: drift_outcome([8, locked, locked, locked], 1e-6)}
    reruns = bench.near_tap_reruns([case, bench.Case("lock_n16", 16, 1e-6)], outcomes, 0.7)
    assert len(reruns) == 1
    again = reruns[0]
    assert (again.name, again.band, again.model.name, again.others) == (
        case.name, locked, f"band{locked}", {})
    assert again.temps == case.temps and again.hold == case.hold

    # the first run fails the check, the run again passes it and fails on a flip back
    with pytest.raises(SpiceError, match=f"locked in band {locked}, fitted band {fitted}"):
        bench.check_drift_bands([case], outcomes, 0.7)
    bench.check_drift_bands([again], outcomes, 0.7)
    flipped = {case.name: drift_outcome([8, fitted, fitted, fitted], 1e-6)}
    assert bench.near_tap_reruns([again], flipped, 0.7) == []
    with pytest.raises(SpiceError, match=f"locked in band {fitted}, fitted band {locked}"):
        bench.check_drift_bands([again], flipped, 0.7)


def test_run_locked_in_its_fitted_band_is_not_run_again():
    case = near_case(6, [7])
    outcomes = {case.name: drift_outcome([8, 7, 6, 6], 1.5e-6)}
    assert bench.near_tap_reruns([case], outcomes, 0.7) == []
    bench.check_drift_bands([case], outcomes, 0.7)


def test_run_far_from_a_tap_locked_elsewhere_still_fails():
    case = near_case(6, [])
    outcomes = {case.name: drift_outcome([8, 7, 7, 7], 1e-6)}
    assert bench.near_tap_reruns([case], outcomes, 0.7) == []
    with pytest.raises(SpiceError, match="locked in band 7, fitted band 6"):
        bench.check_drift_bands([case], outcomes, 0.7)


@pytest.mark.parametrize("codes, lock_at, message", [
    ([8, 5, 5, 5], 1e-6, "locked in band 5, fitted band 6"),
    ([8, 7, 7, 7], None, "never locked"),
    ([8, 7, 7, 6, 6, 6, 7, 7, 7], 1e-6, "locked in band 6, 7")])
def test_run_locked_in_neither_candidate_fails(codes, lock_at, message):
    case = near_case(6, [7])
    outcomes = {case.name: drift_outcome(codes, lock_at)}
    assert bench.near_tap_reruns([case], outcomes, 0.7) == []
    with pytest.raises(SpiceError, match=message):
        bench.check_drift_bands([case], outcomes, 0.7)


class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def test_rerun_near_taps_puts_the_new_run_in_place():
    near, far = near_case(6, [7]), replace(near_case(2, []), name="drift_n08_down")
    first = {near.name: drift_outcome([8, 7, 7, 7], 1e-6), far.name: drift_outcome([8, 2, 2], 1e-6)}
    second = drift_outcome([8, 7, 7, 7, 7], 1e-6)
    outcomes = dict(first)
    submitted = []
    later, replaced = bench.rerun_near_taps(
        [far, near], outcomes, 0.7, lambda case: submitted.append(case) or Done(second))
    assert [case.name for case in submitted] == [near.name]
    assert [case.band for case in later] == [2, 7]
    assert later[0] is far and later[1].model.name == "band7"
    assert outcomes[near.name] is second and outcomes[far.name] is first[far.name]
    assert replaced == pytest.approx(4e-6)
    bench.check_drift_bands(later, outcomes, 0.7)


def test_rerun_near_taps_runs_nothing_far_from_a_tap():
    cases = [near_case(6, []), replace(near_case(6, [7]), name="drift_n16_up")]
    outcomes = {cases[0].name: drift_outcome([8, 6, 6], 1e-6),
                cases[1].name: drift_outcome([8, 7, 6, 6], 1.5e-6)}
    def refuse(case):
        raise AssertionError(f"{case.name} run again")
    later, replaced = bench.rerun_near_taps(cases, outcomes, 0.7, refuse)
    assert later == cases and replaced == 0
