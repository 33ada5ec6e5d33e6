# ---------------------------------------------------------------------------
# test_model_lock.py  Lock time from the per-cycle phase error
# ---------------------------------------------------------------------------

import tempfile

import numpy as np
import pytest

from benches import model as bench
from model import deck
from tarvik import spice

T = deck.TREF


def edges(count, first=0.95 * T):
    return first + T * np.arange(count)


def record(errors_s, length):
    """Divided phase on a 1 ns grid whose edges follow the PULSE reference
    by ERRORS_S(t), as the model's v(divphase) would."""
    time = np.arange(0, length, 1e-9)
    return time, 1 - deck.FIRST_EDGE - errors_s(time) / T


# ---------------------------------------------------------------------------
# Per-cycle error
# ---------------------------------------------------------------------------

def test_error_is_divided_less_reference():
    ref = edges(5)
    assert bench.cycle_errors(ref, ref + 30e-12) == pytest.approx([30e-12] * 5)
    assert bench.cycle_errors(ref, ref - 30e-12) == pytest.approx([-30e-12] * 5)


def test_error_wraps_by_whole_cycles():
    ref = edges(6)
    # two divided cycles slipped: the edges pair with the nearest reference edge
    errors = bench.cycle_errors(ref, ref + 2 * T + 10e-12)
    assert np.isnan(errors[:2]).all() and errors[2:] == pytest.approx([10e-12] * 4)
    # 0.6 of a period late is 0.4 of a period early
    errors = bench.cycle_errors(ref, np.concatenate(([0.1e-9], ref + 0.6 * T)))
    assert errors[1:] == pytest.approx([-0.4 * T] * 5)


def test_reference_edge_without_divided_edge_strays():
    ref = edges(6)
    fb = np.delete(ref + 5e-12, 3)
    fb = np.concatenate((fb[:3], fb[3:] + 0.55 * T))
    errors = bench.cycle_errors(ref, fb[fb < ref[-1] + T])
    assert np.isnan(errors[3]) or abs(errors[3]) > 25e-12
    assert bench.settle_time(ref, np.where(np.arange(6) == 3, np.nan, 0.0), cycles=2) == ref[4]


@pytest.mark.parametrize("ref, fb", [
    ([], [1e-9]), ([1e-9], []), ([1e-9, np.nan], [1e-9]), ([1e-9], [np.inf]),
    ([2e-9, 1e-9], [1e-9, 2e-9]), ([1e-9, 2e-9], [2e-9, 1e-9]), ([1e-9, 1e-9], [1e-9])])
def test_errors_refuse_empty_garbled_or_unordered_edges(ref, fb):
    with pytest.raises(spice.SpiceError):
        bench.cycle_errors(ref, fb)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def test_settles_after_the_error_stays_inside():
    ref = edges(300)
    errors = np.where(np.arange(300) < 120, 60e-12, 10e-12)
    errors[50] = 5e-12          # one cycle inside does not settle it
    assert bench.settle_time(ref, errors) == pytest.approx(ref[120])
    assert bench.settle_time(ref, -errors) == pytest.approx(ref[120])


def test_limit_is_on_the_magnitude():
    ref = edges(200)
    errors = np.full(200, -24e-12)
    errors[:10] = -26e-12
    assert bench.settle_time(ref, errors) == pytest.approx(ref[10])


def test_never_settles_when_the_record_ends_too_soon_or_outside():
    ref = edges(300)
    late = np.where(np.arange(300) < 250, 60e-12, 0.0)
    assert bench.settle_time(ref, late) is None           # 50 cycles inside, not 100
    assert bench.settle_time(ref, late, cycles=50) == pytest.approx(ref[250])
    outside = np.full(300, 0.0)
    outside[-1] = 30e-12
    assert bench.settle_time(ref, outside) is None
    assert bench.settle_time(ref[:50], np.zeros(50)) is None
    assert bench.settle_time(ref, np.full(300, np.nan)) is None


def test_settle_refuses_mismatched_errors():
    with pytest.raises(spice.SpiceError):
        bench.settle_time(edges(5), np.zeros(4))


def test_early_flag_gives_the_later_settled_time():
    """The flag rises at 1 us with the error still 60 ps, and the error
    falls under 25 ps only at 1.5 us."""
    case = bench.Case("lock_n08", 8, 3e-6, timed=True)
    time, divphase = record(lambda t: np.where(t < 1.5e-6, 60e-12, 5e-12), 2.2e-6)
    flag = np.where(time >= 1.0e-6, 1.0, 0.0)
    ref, errors = bench.phase_record(case, time, divphase, time[-1])
    settled = bench.settle_time(ref, errors)
    assert settled == pytest.approx(1.5e-6, abs=T)
    assert settled > 1.4e-6
    flags = bench.flag_errors(time, flag, ref, errors)
    assert len(flags) == 1 and flags[0][1] == pytest.approx(60e-12, abs=0.5e-12)


def test_judge_times_the_settling_and_counts_a_run_that_never_settles():
    case = bench.Case("lock_n08", 8, 3e-6, timed=True, saves=("v(settled_a)",),
                      expect={"lock": ("ok", None)})
    report = bench_report(1.0e-6)
    time, divphase = record(lambda t: np.where(t < 1.5e-6, 60e-12, 5e-12), 2.2e-6)
    flag = np.where(time >= 1.0e-6, 1.0, 0.0)
    zeros = np.zeros_like(time)
    signals = [divphase, zeros, zeros, zeros, zeros, flag]
    result = bench.judge(case, report, time, signals)
    assert result["lock_time"] == pytest.approx(1.5e-6, abs=T)
    # still 60 ps at the end of the record
    time, divphase = record(lambda t: np.full(t.shape, 60e-12), 2.2e-6)
    signals[0] = divphase
    result = bench.judge(case, report, time, signals)
    assert result["settled"] is None and result["lock_time"] == case.length


def bench_report(lock):
    from benches import logic
    return logic.Report(events=[logic.Event(time=lock, step="lock", result="ok", band=8,
                                            fields={})], steps=1, failures=0, end=3e-6)


# ---------------------------------------------------------------------------
# Worst over the runs
# ---------------------------------------------------------------------------

def test_worst_lock_in_either_order_and_whole_length_when_unsettled():
    chosen = [bench.Case("lock_n08", 8, 5.5e-6, timed=True),
              bench.Case("drift_n16_up", 16, 23e-6, timed=True),
              bench.Case("lock_n16_change", 16, 11e-6)]
    results = {"lock_n08": {"lock_time": 3e-6}, "drift_n16_up": {"lock_time": 1e-6},
               "lock_n16_change": {}}
    assert bench.worst_lock(chosen, results) == (3e-6, "lock_n08")
    assert bench.worst_lock(chosen[::-1], results) == (3e-6, "lock_n08")
    results["drift_n16_up"]["lock_time"] = None
    assert bench.worst_lock(chosen, results) == (23e-6, "drift_n16_up")
    with pytest.raises(spice.SpiceError):
        bench.worst_lock(chosen[2:], results)


def test_worst_flag_keeps_sign_in_either_order():
    results = {"a": {"flags": [(1e-6, -75e-12)]}, "b": {"flags": [(2e-6, 40e-12),
                                                                  (3e-6, 99e-12)]}}
    assert bench.worst_flag(results) == (99e-12, "b")
    results["a"]["flags"][0] = (1e-6, -120e-12)
    assert bench.worst_flag(dict(reversed(list(results.items())))) == (-120e-12, "a")
    with pytest.raises(spice.SpiceError):
        bench.worst_flag({"a": {"flags": []}})


# ---------------------------------------------------------------------------
# Reference edges and the deck's settling monitor
# ---------------------------------------------------------------------------

def test_reference_edges_follow_the_pulse():
    found = deck.reference_edges(deck.Scenario(name="s", length=1e-6, step=0.1), 10 * T)
    assert found == pytest.approx((0.85 + np.arange(10)) * T)
    given = deck.reference_edges(deck.Scenario(name="s", length=1e-6, ref_edges=(3e-9, 6.2e-9)),
                                 5e-9)
    assert list(given) == [3e-9]


def test_monitor_counts_in_stages():
    text = deck.deck(deck.nominal(), deck.Scenario(name="s", length=1e-6, settle=(20e-12, 128)))
    assert text.count(" toggle\n") == 7 and "Asettled high_d count6b" in text
    assert "- 6.250000e-03" in text
    assert deck.monitor(deck.Scenario(name="s", length=1e-6)) == ""


@pytest.mark.parametrize("settle, edges_given", [((20e-12, 100), ()), ((2e-9, 128), ()),
                                                 ((20e-12, 128), (3e-9, 6.2e-9))])
def test_monitor_refuses_bad_settings(settle, edges_given):
    with pytest.raises(spice.SpiceError):
        deck.monitor(deck.Scenario(name="s", length=1e-6, settle=settle, ref_edges=edges_given))


def monitor_rise(step):
    model = deck.nominal()
    curves = list(model.ring.curves)
    curves[8] = (5.0e9, 7e9, 0.0, 0.0)
    model.ring.curves = curves
    scenario = deck.Scenario(name="settle", length=1.2e-6, band=8, step=step,
                             settle=(20e-12, 32), saves=("v(settled_a)",))
    with tempfile.TemporaryDirectory() as directory:
        spice.run(deck.deck(model, scenario), "settle", directory, extra_osdi=[deck.OSDI])
        time, signals = spice.read_wrdata(f"{directory}/settle.dat")
    error = deck.phase_error(signals[0], step)
    rises = np.flatnonzero(np.diff((signals[4] > 0.5).astype(int)) > 0)
    return time, error, time[rises[0] + 1] if rises.size else None


def test_monitor_rises_after_the_count_of_settled_cycles():
    if not deck.OSDI.exists():
        pytest.fail(f"{deck.OSDI} is not built; run make build")
    time, _, at_rest = monitor_rise(0.0)
    assert at_rest == pytest.approx(32 * T, abs=2 * T)
    time, error, stepped = monitor_rise(0.1)
    last_out = time[np.flatnonzero(np.abs(error) * T > 20e-12)[-1]]
    assert stepped - last_out == pytest.approx(32 * T, abs=2 * T)


# ---------------------------------------------------------------------------
# Step check
# ---------------------------------------------------------------------------

def test_step_difference_wraps_and_starts_where_asked():
    ref = edges(6)
    coarse = np.array([0.49, 0.1, 0.0, 3e-3, 0.0, 0.0]) * T
    fine = np.array([-0.49, 0.1, 0.0, 0.0, 1e-3, 0.0]) * T
    largest, unmatched = bench.step_difference((ref, coarse), (ref, fine))
    assert largest == pytest.approx(0.02 * T) and unmatched == 0
    assert bench.step_difference((ref, fine), (ref, coarse))[0] == pytest.approx(0.02 * T)
    assert bench.step_difference((ref, coarse), (ref, fine), ref[2])[0] == pytest.approx(3e-3 * T)
    fine[5] = np.nan
    assert bench.step_difference((ref, coarse), (ref, fine))[1] == 1


def test_step_difference_refuses_records_that_do_not_pair():
    with pytest.raises(spice.SpiceError):
        bench.step_difference((edges(4), np.zeros(4)), (edges(4) + 1e-12, np.zeros(4)))
    with pytest.raises(spice.SpiceError):
        bench.step_difference((edges(4), np.full(4, np.nan)), (edges(4), np.zeros(4)))
