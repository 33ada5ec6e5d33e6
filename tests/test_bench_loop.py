# ---------------------------------------------------------------------------
# test_bench_loop.py  Reference, raw file and count readings of the loop bench
# ---------------------------------------------------------------------------

from concurrent.futures import Future
from types import SimpleNamespace

import numpy as np
import pytest

from benches import loop
from tarvik import measure, spice
from synthetic import (VDD, PS, NS, NAN, GARBLED, pulses, clock, corner_at, write_wrdata,
                       loop_record)


def test_reference_edges_with_kick():
    plain = loop.reference_edges(1 * NS, 11)
    kicked = loop.reference_edges(1 * NS, 11, loop.KICK_CYCLE)
    assert np.diff(plain) / PS == pytest.approx([3200.0] * 10, abs=1e-6)
    shift = (kicked - plain) / PS
    assert shift[:loop.KICK_CYCLE] == pytest.approx([0.0] * loop.KICK_CYCLE, abs=1e-6)
    assert shift[loop.KICK_CYCLE:] == pytest.approx([-32.0] * (11 - loop.KICK_CYCLE), abs=1e-6)


@pytest.mark.parametrize("first, count, kick", [
    (NAN, 3, None),
    (1 * NS, 3, 5),
])
def test_reference_edges_garbled_raises(first, count, kick):
    with pytest.raises(GARBLED):
        loop.reference_edges(first, count, kick)


def pwl_wave(text, time):
    corners = text.split("PWL(")[1].rstrip(")").split()
    times, levels = np.array(corners[0::2], float), np.array(corners[1::2], float)
    assert np.all(np.diff(times) > 0)
    return np.interp(time, times, levels)


def test_reference_source_edges_at_mid_swing():
    edges = loop.reference_edges(1 * NS, 4, 2)
    text = loop.reference_source(VDD, edges)
    assert text.startswith("Vrefsrc  refsrc   0  PWL(")
    time = np.arange(0.0, 15 * NS, 0.5 * PS)
    wave = pwl_wave(text, time)
    rises = measure.crossings(time, wave, VDD / 2, "rise")
    falls = measure.crossings(time, wave, VDD / 2, "fall")
    assert rises / PS == pytest.approx(edges / PS, abs=0.01)
    assert falls / PS == pytest.approx((edges + loop.TREF / 2) / PS, abs=0.01)
    assert wave.max() == pytest.approx(VDD, abs=1e-4)


def test_reference_source_held_low():
    assert loop.reference_source(VDD, None).split()[-1] == "0"


@pytest.mark.parametrize("edges", [
    [5 * PS], [], [NAN], [5 * NS, 2 * NS],
])
def test_reference_source_garbled_raises(edges):
    with pytest.raises(GARBLED):
        loop.reference_source(VDD, edges)


RAW = """\
Title: * loop state
Date: Sun Dec 20 16:38:19  2026
Plotname: Operating Point
Flags: real
No. Variables: {count}
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xvco.ring1)\tvoltage
\t2\tv(n.xbias.nbd1#di)\tvoltage
\t3\tv(vint)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t{values}
"""


def write_raw(path, values, count=5):
    path.write_text(RAW.format(count=count, values="\n\t".join(values)))
    return path


def test_read_operating_point(tmp_path):
    path = write_raw(tmp_path / "state.raw",
                     ["7.000000e-01", "3.125000e-01", "1.0e-01", "3.640000e-01", "-2.5e-04"])
    nodes = loop.read_operating_point(path)
    assert nodes == pytest.approx({"vdd": 0.7, "xvco.ring1": 0.3125, "vint": 0.364},
                                  abs=1e-12)


@pytest.mark.parametrize("case", [
    "missing", "short", "long", "no_values", "text", "nan",
])
def test_read_operating_point_garbled_raises(tmp_path, case):
    values = ["7.0e-01", "3.1e-01", "1.0e-01", "3.6e-01", "-2.5e-04"]
    path = tmp_path / "state.raw"
    if case == "short":
        write_raw(path, values[:-1])
    elif case == "long":
        write_raw(path, values + ["1.0"])
    elif case == "no_values":
        path.write_text(RAW.split("Values:")[0].format(count=5))
    elif case == "text":
        write_raw(path, values[:1] + ["garbage"] + values[2:])
    elif case == "nan":
        write_raw(path, values[:1] + ["nan"] + values[2:])
    with pytest.raises(GARBLED):
        loop.read_operating_point(path)


def loop_waves(ratio_per_cycle, fb_lag=3 * PS, cycles=6):
    """vco_out at 5 GHz and fb once every RATIO_PER_CYCLE vco rises."""
    period = 1 / (loop.TARGET_GHZ * 1e9)
    time = np.arange(0.0, (cycles + 1) * loop.TREF, 1 * PS)
    vco, vco_rises = clock(time, period, 0.5 * NS)
    fb_rises = vco_rises[::ratio_per_cycle] + fb_lag
    ref_rises = np.arange(cycles) * loop.TREF + 0.5 * NS
    waves = {"vco_out": vco,
             "fb": pulses(time, fb_rises, fb_rises + 4 * period),
             "ref": pulses(time, ref_rises, ref_rises + loop.TREF / 2)}
    return time, waves, fb_rises


@pytest.mark.parametrize("lag", [3 * PS, 90 * PS, -90 * PS])
@pytest.mark.parametrize("ratio", [16, 8])
def test_vco_counts_between_fb_edges(ratio, lag):
    time, waves, fb_rises = loop_waves(ratio, fb_lag=lag)
    counts = loop.vco_counts(corner_at("."), time, waves, fb_rises)
    assert counts.tolist() == [ratio] * (len(fb_rises) - 1)


def test_vco_counts_garbled_raises():
    time, waves, fb_rises = loop_waves(16)
    waves["vco_out"][100] = NAN
    with pytest.raises(GARBLED):
        loop.vco_counts(corner_at("."), time, waves, fb_rises)


@pytest.mark.parametrize("lag", [3 * PS, -7 * PS])
def test_late_fb_edge_is_positive_error(lag):
    time, waves, _ = loop_waves(16, fb_lag=lag)
    _, _, cycles, errors = loop.errors_of(corner_at("."), time, waves)
    assert errors / PS == pytest.approx([lag / PS] * len(errors), abs=0.01)


def test_read_loop_checks_signal_count(tmp_path):
    corner = corner_at(tmp_path)
    time = np.linspace(0.0, 1 * NS, 11)
    write_wrdata(tmp_path / "settle" / "settle.dat", time, *[time] * 8)
    _, waves = loop.read_loop(corner, "settle")
    assert list(waves) == ["ref", "fb", "vint", "vprop", "vmid", "clkout", "vco_out",
                           "current"]
    write_wrdata(tmp_path / "settle" / "settle.dat", time, *[time] * 7)
    with pytest.raises(spice.SpiceError):
        loop.read_loop(corner, "settle")


def test_instantiated_cells_reads_expanded_listing():
    listing = "\n".join([
        "    97 : n.xpll.xbias.nbd1 xpll.nbias xpll.nbias xpll.xbias.bd 0 nmos_lvt l=20n nfin=2",
        "   312 : n.xpll.xvco.xs1.npa vdd xpll.xvco.pctl xpll.xvco.xs1.psa vdd pmos_lvt l=20n nfin=128",
        "   400 : n.xpll.xcomplo.nin1 a b c 0 nmos_lvt l=20n nfin=1",
        "   401 : c.xpll.cwfb xpll.fb 0 1e-15",
        "   402 : n.xload0.n0 a b 0 0 nmos_lvt l=2e-08 nfin=3",
    ])
    assert loop.instantiated_cells(listing) == ["bias", "comp_low", "vco"]


def test_instantiated_cells_of_an_empty_log_is_empty():
    assert loop.instantiated_cells("") == []


def test_read_operating_point_takes_the_last_point(tmp_path):
    first = ["7.0e-01", "0.0e+00", "1.0e-01", "3.0e-01", "-2.5e-04"]
    last = ["7.0e-01", "6.5e-01", "1.0e-01", "3.5e-01", "-2.5e-04"]
    path = write_raw(tmp_path / "run.raw", first + ["1\t" + last[0]] + last[1:])
    assert loop.read_operating_point(path, last=True) == pytest.approx(
        {"vdd": 0.7, "xvco.ring1": 0.65, "vint": 0.35}, abs=1e-12)
    with pytest.raises(GARBLED):
        loop.read_operating_point(path)


def test_read_operating_point_last_needs_whole_points(tmp_path):
    values = ["7.0e-01", "0.0e+00", "1.0e-01", "3.0e-01", "-2.5e-04", "1", "7.0e-01"]
    with pytest.raises(GARBLED):
        loop.read_operating_point(write_raw(tmp_path / "run.raw", values), last=True)


# ---------------------------------------------------------------------------
# Correction check of the transistor run
# ---------------------------------------------------------------------------

FIRST = 1.3 * NS
ADVANCE = loop.KICK_FRACTION * loop.TREF


def kicked_edges(kick=loop.KICK_CYCLE):
    return loop.reference_edges(FIRST, loop.CYCLES + 1, kick)


def test_correction_of_a_loop_in_lock():
    time, waves, fb, levels = loop_record(kicked_edges())
    check = loop.correction(corner_at("."), time, waves, kicked_edges())
    errors = fb - kicked_edges()
    assert check["drift"] / PS == pytest.approx(0.0, abs=1e-3)
    assert check["vint_drift"] == pytest.approx(0.0, abs=1e-9)
    assert check["kick"] / PS == pytest.approx(ADVANCE / PS, abs=0.05)
    assert check["last"] / PS == pytest.approx(errors[-1] / PS, abs=0.05)
    assert check["last"] / PS == pytest.approx(15.3, abs=0.5)
    assert check["vint_rise"] == pytest.approx(levels[-2] - levels[0], abs=0.2e-6)
    assert check["vint_rise"] / 1e-6 == pytest.approx(55.0, abs=5.0)
    assert check["ok"]


def test_correction_fails_a_drifting_loop_with_no_loop_action():
    """A ring 0.086 % fast drifts 2.75 ps a cycle the way a correction would
    go, which the check of one sample before and one after took for loop
    action."""
    time, waves, fb, _ = loop_record(kicked_edges(), offset=8.6e-4, proportional=0.0,
                                     integral=0.0)
    errors = fb - kicked_edges()
    assert abs(errors[-1] - errors[loop.KICK_CYCLE - 1]) < abs(
        errors[loop.KICK_CYCLE] - errors[loop.KICK_CYCLE - 1])
    check = loop.correction(corner_at("."), time, waves, kicked_edges())
    assert check["drift"] / PS == pytest.approx(-2.752, abs=0.01)
    assert check["kick"] / PS == pytest.approx(ADVANCE / PS, abs=0.05)
    assert check["last"] / PS == pytest.approx(ADVANCE / PS, abs=0.05)
    assert not check["ok"]


def test_correction_fails_a_reversed_integral_path():
    time, waves, _, _ = loop_record(kicked_edges(), integral_sign=-1.0)
    check = loop.correction(corner_at("."), time, waves, kicked_edges())
    assert check["last"] < check["kick"] - loop.ERROR_MARGIN * ADVANCE
    assert check["vint_rise"] / 1e-6 == pytest.approx(-55.0, abs=6.0)
    assert not check["ok"]


def test_correction_fails_a_loop_with_a_weak_proportional_path():
    time, waves, _, _ = loop_record(kicked_edges(), proportional=0.0, integral=0.0)
    check = loop.correction(corner_at("."), time, waves, kicked_edges())
    assert check["vint_rise"] > loop.VINT_MARGIN
    assert check["last"] / PS == pytest.approx(ADVANCE / PS, abs=0.05)
    assert not check["ok"]


def test_correction_needs_the_advance():
    plain = loop.reference_edges(FIRST, loop.CYCLES + 1)
    time, waves, _, _ = loop_record(plain)
    check = loop.correction(corner_at("."), time, waves, plain)
    assert check["kick"] / PS == pytest.approx(0.0, abs=0.05)
    assert not check["ok"]


@pytest.mark.parametrize("case", ["short", "nan", "shifted"])
def test_correction_garbled_raises(case):
    edges = kicked_edges()
    time, waves, _, _ = loop_record(edges)
    if case == "short":
        keep = time < edges[-2] + 0.3 * loop.TREF
        time, waves = time[keep], {key: wave[keep] for key, wave in waves.items()}
    elif case == "nan":
        waves["vint"][len(time) // 2] = NAN
    else:
        edges = edges + 0.4 * loop.TREF
    with pytest.raises(GARBLED):
        loop.correction(corner_at("."), time, waves, edges)


@pytest.mark.parametrize("drift", [0.1 * PS, -0.1 * PS])
def test_correction_passes_a_loop_drifting_under_the_step_limit(drift):
    time, waves, _, _ = loop_record(kicked_edges(), drift=drift)
    check = loop.correction(corner_at("."), time, waves, kicked_edges())
    assert check["steps"] / PS == pytest.approx([drift / PS] * 3, abs=1e-3)
    assert check["step"] / PS == pytest.approx(drift / PS, abs=1e-3)
    assert check["drift"] / PS == pytest.approx(drift / PS, abs=1e-3)
    assert check["ok"]


def assert_corrects(check):
    """The advance is answered, so only the steps before it can fail."""
    assert check["kick"] > 0.5 * ADVANCE
    assert check["last"] < check["kick"] - loop.ERROR_MARGIN * ADVANCE
    assert check["vint_rise"] > loop.VINT_MARGIN


@pytest.mark.parametrize("drift", [0.3 * PS, -0.3 * PS])
def test_correction_fails_a_loop_drifting_over_the_step_limit(drift):
    time, waves, _, _ = loop_record(kicked_edges(), drift=drift)
    check = loop.correction(corner_at("."), time, waves, kicked_edges())
    assert check["step"] / PS == pytest.approx(drift / PS, abs=1e-3)
    assert_corrects(check)
    assert not check["ok"]


@pytest.mark.parametrize("steps, largest", [
    ([0.05, 0.05, 0.25], 0.25),
    ([0.25, 0.05, 0.05], 0.25),
    ([0.05, -0.25, 0.05], -0.25),
])
def test_correction_fails_one_step_over_the_limit(steps, largest):
    """Every pre-advance step counts, not the slope through them: these
    records drift about 0.1 ps a cycle on their trend."""
    drift = np.full(loop.CYCLES + 1, 0.1 * PS)
    drift[loop.TREND_START:loop.KICK_CYCLE - 1] = np.array(steps) * PS
    time, waves, _, _ = loop_record(kicked_edges(), drift=drift)
    check = loop.correction(corner_at("."), time, waves, kicked_edges())
    assert check["steps"] / PS == pytest.approx(steps, abs=1e-3)
    assert check["step"] / PS == pytest.approx(largest, abs=1e-3)
    assert abs(check["drift"]) < loop.STEP_LIMIT
    assert_corrects(check)
    assert not check["ok"]


def test_correction_passes_steps_of_either_sign_under_the_limit():
    drift = np.zeros(loop.CYCLES + 1)
    drift[loop.TREND_START:loop.KICK_CYCLE - 1] = np.array([0.15, -0.15, 0.15]) * PS
    time, waves, _, _ = loop_record(kicked_edges(), drift=drift)
    check = loop.correction(corner_at("."), time, waves, kicked_edges())
    assert check["step"] / PS == pytest.approx(0.15, abs=1e-3)
    assert check["ok"]


@pytest.mark.parametrize("steps, largest", [
    ([0.1, -0.25, 0.05], -0.25),
    ([0.05, -0.25, 0.1], -0.25),
    ([0.3, -0.1], 0.3),
    ([-0.1, 0.3], 0.3),
])
def test_largest_step_keeps_its_sign(steps, largest):
    assert loop.largest_step(np.array(steps) * PS) / PS == pytest.approx(largest)


@pytest.mark.parametrize("steps", [[], [0.1, NAN]])
def test_largest_step_of_no_steps_raises(steps):
    with pytest.raises(GARBLED):
        loop.largest_step(steps)


@pytest.mark.parametrize("share", [0.003, -0.01])
def test_correction_needs_the_whole_advance(share):
    """A reference that moves by a third of the advance, or the other way,
    is not the advance, even where the loop answers what it saw."""
    edges = loop.reference_edges(FIRST, loop.CYCLES + 1)
    edges[loop.KICK_CYCLE:] -= share * loop.TREF
    time, waves, _, _ = loop_record(edges, vint_per_second=1.2e6)
    check = loop.correction(corner_at("."), time, waves, edges)
    assert check["kick"] / PS == pytest.approx(share * loop.TREF / PS, abs=0.05)
    if share > 0:
        assert check["last"] < check["kick"] - loop.ERROR_MARGIN * ADVANCE
        assert check["vint_rise"] > loop.VINT_MARGIN
    assert not check["ok"]


def test_trend_extends_a_straight_line():
    line, slope = loop.trend([1.0, 3.0, 5.0, 7.0], 6)
    assert slope == pytest.approx(2.0)
    assert line == pytest.approx([1.0, 3.0, 5.0, 7.0, 9.0, 11.0])
    with pytest.raises(GARBLED):
        loop.trend([1.0, 2.0], 6)
    with pytest.raises(GARBLED):
        loop.trend([1.0, NAN, 2.0], 6)


# ---------------------------------------------------------------------------
# Count, steady cycles and the lock verdict
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("counts, right", [
    ([16] * 9, True),
    ([16] * 10, True),
    ([16] * 4 + [8] + [16] * 4, False),
    ([8] * 9, False),
    ([16] * 8, False),
    ([16] * 8 + [17], False),
    ([], False),
])
def test_counts_right(counts, right):
    assert loop.counts_right(counts) is right


def test_steady_window_ends_at_the_advance():
    edges = kicked_edges()
    start, stop = loop.steady_window(edges)
    assert start == edges[1]
    assert stop == edges[loop.KICK_CYCLE]
    assert (stop - start) / loop.TREF == pytest.approx(
        loop.KICK_CYCLE - 1 - loop.KICK_FRACTION, abs=1e-9)
    with pytest.raises(GARBLED):
        loop.steady_window(edges[:loop.KICK_CYCLE])


def test_steady_power_of_a_reversed_supply_current_raises():
    edges = loop.reference_edges(FIRST, loop.LEAD_CYCLES + loop.CYCLES + 1,
                                 loop.LEAD_CYCLES + loop.KICK_CYCLE)
    time, waves, _, _ = loop_record(edges, step=0.9137 * PS)
    assert loop.steady_figures(corner_at("."), time, waves, edges,
                               loop.LEAD_CYCLES)["power"] == pytest.approx(0.7)
    waves["current"] = -waves["current"]
    with pytest.raises(GARBLED):
        loop.steady_figures(corner_at("."), time, waves, edges, loop.LEAD_CYCLES)


@pytest.mark.parametrize("settled", [True, False])
@pytest.mark.parametrize("count_ok", [True, False])
@pytest.mark.parametrize("correction_ok", [True, False])
def test_lock_needs_both_runs(settled, count_ok, correction_ok):
    verdict = loop.lock_verdict({"locked": settled},
                                {"count_ok": count_ok, "correction_ok": correction_ok})
    assert verdict is (settled and count_ok and correction_ok)


# ---------------------------------------------------------------------------
# Figures that the bench emits
# ---------------------------------------------------------------------------

COUNTER = {"ob_fall": 30 * PS, "ob_rise": 36 * PS, "fb_rise": 21.6 * PS,
           "fb_fall": 19.7 * PS, "delay": 14.8 * PS}


def finished(value):
    future = Future()
    future.set_result(value)
    return future


def settled_result(locked=True, static=-1.96 * PS, settle_ns=429.8, asymptote=-1.72 * PS,
                   spread=0.06 * PS):
    return {"locked": locked, "static": static, "settle_ns": settle_ns, "peak_ps": 319.6,
            "asymptote": asymptote, "asymptote_spread": spread, "tail_tau": 95.8 * NS,
            "fb_rise": 22.9 * PS, "counter": COUNTER}


def static_result(**changes):
    found = {"mid": -1.59 * PS, "low_n8": -2.45 * PS, "high_n8": 0.19 * PS,
             "low_n16": -2.47 * PS, "high_n16": 0.05 * PS, "pump_bench": 0.12 * PS}
    found.update(changes)
    return found


def transistor_result(count_ok=True, correction_ok=True, step=0.033 * PS):
    check = {"step": step, "drift": 0.032 * PS, "vint_drift": 3.2e-6, "kick": 31.98 * PS,
             "last": 20.77 * PS, "vint_rise": 65.3e-6}
    return {"count_ok": count_ok, "correction_ok": correction_ok, "check": check,
            "spur": -75.7, "spur_harmonic": -81.2, "power": 0.812, "duty": 48.8,
            "frequency": 4.99998e9, "lock_error": -0.61 * PS, "fb_rise": 23.1 * PS,
            "trim": [{"vint": 0.341281, "hertz": 5.00808e9}, {"vint": 0.339787,
                                                              "hertz": 4.99916e9}],
            "start_vint": 0.3398, "start_vprop": 0.53e-3, "balance": 0.653e-3}


AGREED = {"peak_error_diff_pct": 1.66, "settling_diff_pct": 0.0, "cycle_diff_pct": 1.57,
          "settle_run_peak_diff_pct": 0.21, "settle_run_settling_diff_pct": 0.85,
          "ring_lag_ps": 68.6, "ring_kp_ghz_v": 1.054, "ring_ki_ghz_v": 8.04,
          "ring_ki_sigma_pct": 6.7, "ring_residual_khz": 126, "ring_cycle_residual_ps": 0.095,
          "fit_kp_ghz_v": 1.012, "fit_ki_ghz_v": 11.19, "fit_residual_ps": 0.019,
          "fit_ki_change_ps": 0.021, "fit_peak_diff_pct": 31.4, "fit_settling_diff_pct": 54.6,
          "kp_alone_ghz_v": 1.083, "kp_alone_peak_diff_pct": 2.9,
          "kp_alone_settling_diff_pct": 1.6}


@pytest.mark.parametrize("settled", [True, False])
@pytest.mark.parametrize("count_ok", [True, False])
@pytest.mark.parametrize("correction_ok", [True, False])
def test_bench_locked_needs_both_runs(settled, count_ok, correction_ok):
    figures = loop.bench_figures((10, 0.883, 5.691), settled_result(locked=settled),
                                 transistor_result(count_ok, correction_ok), AGREED,
                                 static_result())
    assert figures["locked"] == (1 if settled and count_ok and correction_ok else 0)
    assert figures["settle_locked"] == (1 if settled else 0)
    assert figures["count_ok"] == (1 if count_ok else 0)
    assert figures["correction_ok"] == (1 if correction_ok else 0)


@pytest.mark.parametrize("asymptote, spread, changes, magnitude", [
    (-1.72 * PS, 0.06 * PS, {}, 2.47),
    (-1.72 * PS, 0.9 * PS, {}, 2.62),
    (2.6 * PS, -0.1 * PS, {}, 2.7),
    (-0.2 * PS, 0.0, {"high_n8": 3.1 * PS}, 3.1),
    (-0.2 * PS, 0.0, {"low_n8": -3.3 * PS}, 3.3),
    (-0.2 * PS, 0.0, {"mid": -2.9 * PS}, 2.9),
])
def test_bench_phase_error_is_the_worst_magnitude(asymptote, spread, changes, magnitude):
    figures = loop.bench_figures((10, 0.883, 5.691),
                                 settled_result(asymptote=asymptote, spread=spread),
                                 transistor_result(), AGREED, static_result(**changes))
    assert figures["phase_error_ps"] == pytest.approx(magnitude)


def test_bench_phase_error_leaves_out_the_last_mean_and_the_pump_bench():
    figures = loop.bench_figures((10, 0.883, 5.691), settled_result(static=-9 * PS),
                                 transistor_result(), AGREED,
                                 static_result(pump_bench=-8 * PS))
    assert figures["phase_error_ps"] == pytest.approx(2.47)
    assert figures["settle_last_mean_ps"] == pytest.approx(-9)
    assert figures["pump_bench_static_ps"] == pytest.approx(-8)


def test_bench_figures_carry_each_run_and_sign():
    figures = loop.bench_figures((10, 0.883, 5.691), settled_result(settle_ns=NAN),
                                 transistor_result(step=-0.25 * PS), AGREED, static_result())
    assert figures["phase_error_low_n8_ps"] == pytest.approx(-2.45)
    assert figures["phase_error_high_n8_ps"] == pytest.approx(0.19)
    assert figures["phase_error_low_n16_ps"] == pytest.approx(-2.47)
    assert figures["phase_error_high_n16_ps"] == pytest.approx(0.05)
    assert figures["settle_asymptote_ps"] == pytest.approx(-1.72)
    assert figures["settle_tail_spread_ps"] == pytest.approx(0.06)
    assert figures["transistor_lock_error_ps"] == pytest.approx(-0.61)
    assert figures["spur_harmonic_dbc"] == -81.2
    assert (figures["fb_rise_counter_ps"], figures["fb_rise_settle_ps"],
            figures["fb_rise_transistor_ps"]) == pytest.approx((21.6, 22.9, 23.1))
    assert figures["settling_ns"] == loop.SETTLE_STOP_NS
    assert figures["largest_step_ps"] == pytest.approx(-0.25)
    assert figures["ring_alone_vint_v"] == 0.341281
    assert figures["ring_alone_ghz"] == pytest.approx(5.00808)
    assert figures["balance_mv"] == pytest.approx(0.653)
    assert figures["start_vprop_mv"] == pytest.approx(0.53)
    assert figures["power_mw"] == 0.812
    assert figures["spur_dbc"] == -75.7
    assert figures["duty_pct"] == 48.8
    assert (figures["band"], figures["kp_ghz_v"], figures["ki_ghz_v"]) == (10, 0.883, 5.691)
    assert figures["cycle_diff_pct"] == 1.57
    assert (figures["peak_error_diff_pct"], figures["settle_run_peak_diff_pct"]) == (1.66, 0.21)
    assert (figures["settling_diff_pct"], figures["settle_run_settling_diff_pct"]) == (0.0, 0.85)
    assert (figures["fit_kp_ghz_v"], figures["fit_ki_ghz_v"]) == (1.012, 11.19)
    assert (figures["fit_residual_ps"], figures["fit_ki_change_ps"]) == (0.019, 0.021)
    assert all(np.isfinite(value) for value in figures.values())


def test_bench_figures_of_a_missing_run_raise():
    result = transistor_result()
    del result["check"]
    with pytest.raises(GARBLED):
        loop.bench_figures((10, 0.883, 5.691), settled_result(), result, AGREED,
                           static_result())
    with pytest.raises(GARBLED):
        loop.bench_figures((10, 0.883, 5.691), settled_result(), transistor_result(), {},
                           static_result())
    for name in AGREED:
        short = {key: value for key, value in AGREED.items() if key != name}
        with pytest.raises(GARBLED):
            loop.bench_figures((10, 0.883, 5.691), settled_result(), transistor_result(), short,
                               static_result())
    for name in static_result():
        short = {key: value for key, value in static_result().items() if key != name}
        with pytest.raises(GARBLED):
            loop.bench_figures((10, 0.883, 5.691), settled_result(), transistor_result(),
                               AGREED, short)
    with pytest.raises(GARBLED):
        loop.bench_figures((10, 0.883, 5.691), settled_result(asymptote=NAN),
                           transistor_result(), AGREED, static_result())


# ---------------------------------------------------------------------------
# Paired cycles of the settling and whole runs
# ---------------------------------------------------------------------------

def step_waves(driven, errors, stop, fb_until=None, step=5 * PS):
    """Reference on DRIVEN, divided edges ERRORS later, ending at FB_UNTIL."""
    time = np.arange(0.0, stop, step)
    fb = driven + errors
    if fb_until is not None:
        fb = fb[fb < fb_until]
    waves = {"ref": pulses(time, driven, driven + loop.TREF / 2),
             "fb": pulses(time, fb, fb + 0.875 * loop.TREF),
             "vint": np.full(time.size, 0.3417), "vprop": np.full(time.size, 0.3322),
             "vmid": np.full(time.size, 0.3328)}
    return time, waves


def settling_errors(driven, final=-1.96 * PS):
    k = np.arange(driven.size)
    return (final + 320 * PS * np.exp(-k / 8) * np.cos(2 * np.pi * k / 40)
            - 8 * PS * np.exp(-k / 25))


@pytest.mark.parametrize("final", [-1.96 * PS, 0.38 * PS])
def test_settling_figures_of_a_whole_record(final):
    driven = loop.settling_edges()
    time, waves = step_waves(driven, settling_errors(driven, final), loop.SETTLE_STOP_NS * NS)
    figures = loop.settling_figures(corner_at("."), time, waves, driven)
    assert figures["cycles"].size == driven.size - 1
    assert figures["locked"]
    assert figures["static"] / PS == pytest.approx(final / PS, abs=0.05)
    assert figures["asymptote"] / PS == pytest.approx(final / PS, abs=0.02)
    assert abs(figures["asymptote_spread"]) < 0.02 * PS
    assert figures["peak_ps"] == pytest.approx(312 + final / PS, abs=0.1)
    assert figures["vprop"] == pytest.approx(0.3322 - 0.3328)


def test_settling_peak_is_a_magnitude():
    driven = loop.settling_edges()
    errors = settling_errors(driven)
    errors[30] = -400 * PS
    time, waves = step_waves(driven, errors, loop.SETTLE_STOP_NS * NS)
    assert loop.settling_figures(corner_at("."), time, waves, driven)["peak_ps"] == \
        pytest.approx(400, abs=0.1)


def test_settling_record_whose_divided_clock_dies_raises():
    """A divided clock that stops at 300 ns of 560 left 94 of 176 edges
    paired, which read as locked with 0.00 ps."""
    driven = loop.settling_edges()
    errors = np.zeros(driven.size)
    time, waves = step_waves(driven, errors, loop.SETTLE_STOP_NS * NS, fb_until=300 * NS)
    _, _, cycles, dead = loop.errors_of(corner_at("."), time, waves)
    assert measure.settled(dead) and cycles.size == 94
    with pytest.raises(GARBLED):
        loop.settling_figures(corner_at("."), time, waves, driven)


def test_settling_run_refuses_a_dead_divided_clock(tmp_path, monkeypatch):
    driven = loop.settling_edges()
    records = {
        "whole": step_waves(driven, settling_errors(driven), loop.SETTLE_STOP_NS * NS),
        "dead": step_waves(driven, settling_errors(driven), loop.SETTLE_STOP_NS * NS,
                           fb_until=300 * NS)}
    (tmp_path / "build" / "model").mkdir(parents=True)
    (tmp_path / "build" / "model" / "ring.osdi").write_text("")
    monkeypatch.setattr(loop.spice, "project_root", lambda: tmp_path)
    monkeypatch.setattr(loop.spice, "run", lambda deck, name, directory, extra_osdi=(): "")
    monkeypatch.setattr(loop, "counter_edges", lambda corner: COUNTER)
    for label in records:
        monkeypatch.setattr(loop, "read_loop", lambda corner, name: records[label])
        if label == "dead":
            with pytest.raises(GARBLED):
                loop.settling_run(corner_at(tmp_path), 5.07, 1.07, 6.8, 0.339, {},
                                  finished(None))
        else:
            result = loop.settling_run(corner_at(tmp_path), 5.07, 1.07, 6.8, 0.339, {},
                                       finished(None))
            assert result["locked"]
            assert (tmp_path / "lock_transient.csv").exists()


@pytest.mark.parametrize("until", [None, 300 * NS, 2 * NS])
def test_whole_figures_need_every_driven_edge(until):
    driven = loop.reference_edges(1.3 * NS - 0.1 * loop.TREF, 156)
    errors = settling_errors(driven, final=-3.26 * PS)
    time, waves = step_waves(driven, errors, loop.WHOLE_STOP_NS * NS, fb_until=until)
    if until is not None:
        with pytest.raises(GARBLED):
            loop.whole_figures(corner_at("."), time, waves, driven)
        return
    figures = loop.whole_figures(corner_at("."), time, waves, driven)
    assert figures["whole_locked"] == 1
    assert figures["whole_phase_error_ps"] == pytest.approx(3.26, abs=0.05)


def test_whole_figures_give_the_start_at_the_first_edge():
    driven = loop.reference_edges(1.3 * NS - 0.1 * loop.TREF, 156)
    time, waves = step_waves(driven, settling_errors(driven), loop.WHOLE_STOP_NS * NS)
    waves["vint"] = np.linspace(0.3400, 0.3420, time.size)
    figures = loop.whole_figures(corner_at("."), time, waves, driven)
    cycles = figures["cycles"]
    assert figures["start"][0] == pytest.approx(np.interp(cycles[0], time, waves["vint"]))
    assert figures["start"][1] == pytest.approx(0.3322 - 0.3328)
    waves["vprop"][:] = np.nan
    with pytest.raises(GARBLED):
        loop.whole_figures(corner_at("."), time, waves, driven)


# ---------------------------------------------------------------------------
# Whole run read again from its folder
# ---------------------------------------------------------------------------

def whole_folder(directory, driven, errors, stop):
    """A whole run's deck and data as the run leaves them."""
    time, waves = step_waves(driven, errors, stop)
    waves.update(clkout=waves["fb"], vco_out=waves["fb"], current=np.full(time.size, -1e-3))
    keys = ("ref", "fb", "vint", "vprop", "vmid", "clkout", "vco_out", "current")
    write_wrdata(directory / "whole" / "whole.dat", time, *[waves[key] for key in keys])
    (directory / "whole" / "whole.sp").write_text(
        f"* loop whole\n{loop.reference_source(VDD, driven)}\nRref refsrc ref 200\n")
    return time, waves


def test_driven_edges_read_the_deck_source(tmp_path):
    driven = loop.reference_edges(1.3 * NS, 12)
    whole_folder(tmp_path, driven, np.zeros(driven.size), 40 * NS)
    assert loop.driven_edges(tmp_path / "whole" / "whole.sp") == pytest.approx(driven,
                                                                             abs=1e-15)


@pytest.mark.parametrize("text", ["* no source\n", "Vrefsrc  refsrc   0  0\n",
                                  "Vrefsrc  refsrc   0  PWL(0 0 1e-9 0 1e-9)\n",
                                  "Vrefsrc  refsrc   0  PWL(0 0 1e-9 0 1e-9 oops 2e-9 0.7 3e-9 0)\n"])
def test_driven_edges_of_a_garbled_deck_raise(tmp_path, text):
    deck = tmp_path / "whole.sp"
    deck.write_text(text)
    with pytest.raises(GARBLED):
        loop.driven_edges(deck)
    with pytest.raises(GARBLED):
        loop.driven_edges(tmp_path / "absent.sp")


def test_operating_point_file_round_trip(tmp_path):
    path = tmp_path / loop.POINT_FILE
    loop.write_point(path, 8, 5.0708123, 1.08814, 6.80609)
    assert loop.read_point(path) == pytest.approx((5.0708123, 1.08814, 6.80609))
    assert loop.read_figures(path)["band"] == 8


@pytest.mark.parametrize("text", ["f_mid_ghz = 5.07\nkp_ghz_v = 1.08\n",
                                  "f_mid_ghz = 5.07\nkp_ghz_v = 1.08\nki_ghz_v = oops\n",
                                  "f_mid_ghz = 5.07\nkp 1.08\nki_ghz_v = 6.8\n"])
def test_garbled_operating_point_file_raises(tmp_path, text):
    path = tmp_path / loop.POINT_FILE
    path.write_text(text)
    with pytest.raises(GARBLED):
        loop.read_point(path)
    with pytest.raises(GARBLED):
        loop.read_point(tmp_path / "absent.txt")


def test_whole_report_reads_a_finished_run(tmp_path, monkeypatch):
    """Figures of a synthetic whole run settling on -3.26 ps, against a model
    whose step run is the same record; nothing is simulated."""
    from benches import loop_agreement
    from model import agreement
    driven = loop.reference_edges(1.3 * NS - 0.1 * loop.TREF, 156)
    errors = settling_errors(driven, final=-3.26 * PS)
    whole_folder(tmp_path, driven, errors, loop.WHOLE_STOP_NS * NS)
    pumps = SimpleNamespace(prop_up=[50e-6] * 8, prop_down=[50e-6] * 8, int_up=[6e-6] * 8,
                            int_down=[6e-6] * 8, r=12e3, cp=0.37e-12, cint=7.5e-12)
    calls = {}

    def model_step(model, step, length, directory, start, name):
        calls.update(step=step, start=start)
        return driven[:-1] - driven[0], errors[:-1] + 3.26 * PS

    monkeypatch.setattr(agreement, "point_model",
                        lambda *a: SimpleNamespace(pumps=pumps, vmid=0.35, vdd=VDD,
                                                   ring=SimpleNamespace(
                                                       curves=[(5.07e9, 7e9, 0.0, 0.0)])))
    monkeypatch.setattr(loop_agreement, "model_step", model_step)
    found = loop.whole_report(corner_at(tmp_path), tmp_path, (5.07, 1.0, 7.0))
    written = loop.read_figures(tmp_path / loop.WHOLE_FIGURES)
    assert written == pytest.approx(found, rel=1e-5)
    assert found["whole_locked"] == 1
    assert found["whole_final_ps"] == pytest.approx(-3.26, abs=0.05)
    assert found["whole_phase_error_ps"] == pytest.approx(3.26, abs=0.05)
    trough = -np.min(settling_errors(driven, final=0.0)[10:40]) / PS
    assert found["whole_overshoot_ps"] == pytest.approx(trough, abs=0.1)
    assert found["whole_model_overshoot_diff_pct"] == pytest.approx(0.0, abs=0.5)
    assert found["whole_model_settling_diff_pct"] == pytest.approx(0.0, abs=2.5)
    assert calls["step"] == 0.1
    offset = 0.3322 - 0.3328
    assert calls["start"] == pytest.approx((0.35 + (5e9 - 1e9 * offset - 5.07e9) / 7e9, offset))
    assert (tmp_path / "whole_transient.csv").exists()


def test_whole_report_of_a_run_that_does_not_settle_fails(tmp_path):
    driven = loop.reference_edges(1.3 * NS - 0.1 * loop.TREF, 156)
    errors = settling_errors(driven) + 5 * PS * np.cos(np.arange(driven.size))
    whole_folder(tmp_path, driven, errors, loop.WHOLE_STOP_NS * NS)
    with pytest.raises(GARBLED):
        loop.whole_report(corner_at(tmp_path), tmp_path, (5.07, 1.0, 7.0))
    assert not (tmp_path / loop.WHOLE_FIGURES).exists()


def test_require_cover_checks_every_due_edge():
    driven = loop.reference_edges(1 * NS, 10)
    end = driven[-1] + 0.6 * loop.TREF
    loop.require_cover(driven + 2 * PS, driven, end)
    loop.require_cover((driven + 2 * PS)[:-1], driven, driven[-1] + 0.4 * loop.TREF)
    for cycles in ((driven + 2 * PS)[1:], (driven + 2 * PS)[:-1],
                   np.delete(driven, 4), driven + 0.3 * loop.TREF, np.array([])):
        with pytest.raises(GARBLED):
            loop.require_cover(cycles, driven, end)
    with pytest.raises(GARBLED):
        loop.require_cover(driven, driven, driven[0])


# ---------------------------------------------------------------------------
# Band search and trim of vint
# ---------------------------------------------------------------------------

def test_predicted_band_scales_the_plan():
    assert loop.predicted_band(1.0) == 8
    assert loop.predicted_band(0.88) == 10
    assert loop.predicted_band(1.145) == 6
    with pytest.raises(GARBLED):
        loop.predicted_band(NAN)
    with pytest.raises(GARBLED):
        loop.predicted_band(0.0)


@pytest.mark.parametrize("measured, band, missing", [
    ({7: 4.6, 8: 4.95, 9: 5.3}, 8, []),
    ({8: 5.3, 9: 5.65, 10: 6.0}, 8, [7]),
    ({9: 4.3, 10: 4.6, 11: 4.9}, 11, [12]),
    ({0: 5.1, 1: 5.4}, 0, []),
    ({14: 4.5, 15: 4.8}, 15, []),
    ({7: 4.75, 8: 5.2, 9: 5.6}, 8, []),
    ({7: 4.8, 8: 5.3, 9: 5.6}, 7, [6]),
])
def test_nearest_band_asks_for_both_neighbours(measured, band, missing):
    assert loop.nearest_band(measured) == (band, missing)


def test_trim_levels_place_the_second_below_the_plan():
    first, second = loop.trim_levels(0.3413, 5.7)
    assert first == 0.3413
    assert (first - second) / 1e-3 == pytest.approx(loop.TRIM_SHIFT * 5.0 / 5.7 * 1e3)


def reading(vint, referred):
    return {"vint": vint, "hertz": referred, "offset": 0.0, "referred": referred}


def test_trim_vint_lies_on_the_line_through_both_readings():
    """Readings at 0.3413 and 0.3398 V, 5.98 GHz/V apart; the band sweep's
    Ki of 5.69 GHz/V alone would miss by 5 %."""
    readings = [reading(0.3413, 5.00821e9), reading(0.3398, 5.00821e9 - 5.98e9 * 1.5e-3)]
    vint = loop.trim_vint(readings, 4.999425e9, 5.69)
    assert (vint - 0.3398) / 1e-6 == pytest.approx((4.999425e9 - readings[1]["referred"])
                                                   / 5.98e9 * 1e6, abs=1e-3)
    assert loop.trim_vint(readings[::-1], 4.999425e9, 5.69) == pytest.approx(vint, abs=1e-12)
    above = loop.trim_vint(readings, 5.01e9, 5.69)
    assert above > readings[0]["vint"]


@pytest.mark.parametrize("slope", [-5.98e9, 2.0e9, 12.0e9])
def test_trim_vint_refuses_a_slope_far_from_ki(slope):
    readings = [reading(0.3413, 5.008e9), reading(0.3398, 5.008e9 - slope * 1.5e-3)]
    with pytest.raises(GARBLED):
        loop.trim_vint(readings, 5.0e9, 5.69)


@pytest.mark.parametrize("readings", [
    [reading(0.3413, 5.008e9), reading(0.3413, 4.999e9)],
    [reading(0.3413, 5.008e9), reading(0.3398, NAN)],
])
def test_trim_vint_of_garbled_readings_raises(readings):
    with pytest.raises(GARBLED):
        loop.trim_vint(readings, 5.0e9, 5.69)


def ring_wave(hertz, offset_slope, stop=12 * NS):
    period = 1 / hertz
    time = np.arange(0.0, stop, 1 * PS)
    vco, rises = clock(time, period, 0.05 * NS, edge=5 * PS)
    return time, vco, offset_slope * time, rises


def test_ring_reading_counts_whole_periods_from_the_start():
    time, vco, offset, rises = ring_wave(5.0082e9, -0.03)
    hertz, mean = loop.ring_reading(time, vco, offset, VDD / 2, 5 * NS, 8, 6.9 * NS)
    first = rises[rises >= 5 * NS][0]
    assert hertz / 1e9 == pytest.approx(5.0082, abs=2e-5)
    assert mean == pytest.approx(-0.03 * (first + 4 / 5.0082e9), rel=1e-6)
    _, later = loop.ring_reading(time, vco, offset, VDD / 2, 7.9 * NS, 16, 11.4 * NS)
    assert later < mean


def test_ring_reading_that_runs_past_its_end_raises():
    time, vco, offset, _ = ring_wave(5.0e9, 0.0)
    with pytest.raises(GARBLED):
        loop.ring_reading(time, vco, offset, VDD / 2, 5 * NS, 16, 6.9 * NS)
    time, vco, offset, _ = ring_wave(5.0e9, 0.0, stop=6 * NS)
    with pytest.raises(GARBLED):
        loop.ring_reading(time, vco, offset, VDD / 2, 5 * NS, 8, 6.9 * NS)
    time, vco, offset, _ = ring_wave(5.0e9, 0.0)
    offset[5500] = NAN
    with pytest.raises(GARBLED):
        loop.ring_reading(time, vco, offset, VDD / 2, 5 * NS, 8, 6.9 * NS)


# ---------------------------------------------------------------------------
# vprop in lock from one pump pulse
# ---------------------------------------------------------------------------

TAU = 6.4 * NS


def filter_record(jump, edges, start=0.0, width=10 * PS, stop=None, step=1 * PS):
    """vprop - vmid of the RC filter with a square pump pulse of WIDTH after
    each of EDGES, each carrying JUMP volts of charge, from START at zero."""
    stop = edges[-1] + 3.2 * NS if stop is None else stop
    time = np.arange(0.0, stop, step)
    drive = np.zeros(time.size)
    samples = int(round(width / step))
    for edge in edges:
        first = int(round(edge / step))
        drive[first:first + samples] = jump / (samples * step)
    offset = np.empty(time.size)
    offset[0] = start
    decay = np.exp(-step / TAU)
    for k in range(1, time.size):
        offset[k] = offset[k - 1] * decay + drive[k - 1] * TAU * (1 - decay)
    return time, offset


@pytest.mark.parametrize("jump", [0.33e-3, -0.13e-3])
def test_pulse_balance_of_one_pulse(jump):
    edge = 0.32 * NS
    time, offset = filter_record(jump, [edge], start=-0.18e-3)
    balance, ahead = loop.pulse_balance(time, offset, edge, TAU)
    assert balance == pytest.approx(jump * TAU / loop.TREF, rel=2e-3)
    assert ahead == pytest.approx(jump / np.expm1(loop.TREF / TAU), rel=2e-3)


@pytest.mark.parametrize("jump", [0.33e-3, -0.13e-3])
def test_pulse_balance_is_the_lock_of_a_pulse_train(jump):
    """Forty pulses a reference period apart settle the filter where one
    pulse's balance puts it."""
    edges = 0.32 * NS + loop.TREF * np.arange(40)
    time, offset = filter_record(jump, edges)
    last = (time >= edges[-2]) & (time < edges[-1])
    balance, ahead = loop.pulse_balance(time, offset, edges[0], TAU)
    assert np.mean(offset[last]) == pytest.approx(balance, rel=2e-3)
    assert np.interp(edges[-1] - 1 * PS, time, offset) == pytest.approx(ahead, rel=2e-3)


def test_pulse_balance_of_a_garbled_record_raises():
    edge = 0.32 * NS
    time, offset = filter_record(0.33e-3, [edge])
    with pytest.raises(GARBLED):
        loop.pulse_balance(time, offset, 0.02 * NS, TAU)
    with pytest.raises(GARBLED):
        loop.pulse_balance(time[time < edge + 0.2 * NS], offset[time < edge + 0.2 * NS],
                           edge, TAU)
    with pytest.raises(GARBLED):
        loop.pulse_balance(time, offset, edge, 0.0)
    with pytest.raises(GARBLED):
        loop.pulse_balance(time, offset, NAN, TAU)
    offset[400] = NAN
    with pytest.raises(GARBLED):
        loop.pulse_balance(time, offset, edge, TAU)


def test_filter_tau_follows_the_corner():
    corner = corner_at(".")
    assert loop.filter_tau(corner) == pytest.approx(12e3 * 0.37e-12)
    slow = spice.Corner(**{**corner.__dict__, "res_scale": 1.2, "cap_scale": 1.2})
    assert loop.filter_tau(slow) == pytest.approx(1.44 * 12e3 * 0.37e-12)


def test_trim_nodes_keep_the_trim_deck_blocks():
    nodes = {"xvco.ring1": 0.0, "xcpint.top": 0.3, "xcomphi.x": 0.7, "vmid": 0.35,
             "vint": 0.36, "vprop": 0.35, "fb": 0.0, "xdiv2.a": 0.7, "above": 0.0,
             "xbias.bd": 0.2, "xpfd.q": 0.0, "xoutbuf.b1": 0.7, "xcounter.y": 0.7}
    assert set(loop.trim_nodes(nodes)) == {"xvco.ring1", "vmid", "fb", "xdiv2.a", "xbias.bd",
                                           "xpfd.q", "xoutbuf.b1", "xcounter.y", "vprop"}


def test_node_lines():
    text = loop.node_lines(".ic", {"vmid": 0.35, "xvco.ring1": 0.0}, "xpll.")
    assert text.splitlines() == [".ic v(xpll.vmid)=0.35", ".ic v(xpll.xvco.ring1)=0"]


def settle_deck(tmp_path, steps):
    state = {"xpfd.q": 0.0, "nbias": 0.3}
    return loop.settling_deck(corner_at(tmp_path), "settle", 5.07, 1.07, 6.8, 0.339, state,
                              steps, COUNTER)


def test_settling_deck_takes_its_steps(tmp_path):
    fast = settle_deck(tmp_path, loop.SETTLE_STEPS[0])
    assert ".options method=trap chgtol=1e-17" in fast
    assert f"tran 1p {loop.SETTLE_STOP_NS}n 0 80p" in fast
    assert "maxstep=80p" in fast
    for steps, longest in zip(loop.SETTLE_STEPS[1:-1], (40, 20)):
        middle = settle_deck(tmp_path, steps)
        assert ".options method=trap chgtol=1e-17" in middle
        assert f"tran 1p {loop.SETTLE_STOP_NS}n 0 {longest}p" in middle
    fallback = settle_deck(tmp_path, loop.SETTLE_STEPS[-1])
    assert ".options method=trap\n" in fallback
    assert f"tran 5p {loop.SETTLE_STOP_NS}n 0 5p" in fallback
    assert "maxstep=5p" in fallback


def test_settling_deck_drives_fb_with_the_counter_edges(tmp_path):
    deck = settle_deck(tmp_path, loop.SETTLE_STEPS[0])
    assert "tedge=37.500p tfall=45.000p" in deck
    assert "Nring    ring divphase" in deck and "Bob      ob       0  V=v(vdd)-v(ring)" in deck
    assert loop.FB_DRIVER in deck


class Stop(Exception):
    pass


def settle_with(tmp_path, monkeypatch, failures):
    """Decks that settling_run hands to ngspice while each run raises the
    next of FAILURES (None for a finished run)."""
    (tmp_path / "build" / "model").mkdir(parents=True)
    (tmp_path / "build" / "model" / "ring.osdi").write_text("")
    monkeypatch.setattr(loop.spice, "project_root", lambda: tmp_path)
    decks, queue = [], list(failures)

    def run(deck, name, directory, extra_osdi=()):
        decks.append(deck)
        failure = queue.pop(0)
        if failure:
            raise spice.SpiceError(failure)
        return ""

    def read_loop(corner, name):
        raise Stop

    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop, "read_loop", read_loop)
    monkeypatch.setattr(loop, "counter_edges", lambda corner: COUNTER)
    with pytest.raises(Stop):
        loop.settling_run(corner_at(tmp_path), 5.07, 1.07, 6.8, 0.339, {"nbias": 0.3},
                          finished(None))
    return decks


def test_settling_run_falls_back_after_a_short_step(tmp_path, monkeypatch):
    decks = settle_with(tmp_path, monkeypatch, [
        "settle: ngspice did not finish (exit 1)\ndoAnalyses: TRAN:  Timestep too small", None])
    assert len(decks) == 2
    assert "0 80p" in decks[0] and "0 40p" in decks[1]


def test_settling_run_ends_at_the_default_tolerance(tmp_path, monkeypatch):
    short = "settle: ngspice did not finish (exit 1)\ndoAnalyses: TRAN:  Timestep too small"
    decks = settle_with(tmp_path, monkeypatch, [short, short, short, None])
    assert len(decks) == 4
    assert "chgtol=1e-17" in decks[2] and "chgtol" not in decks[3]


def test_settling_run_takes_the_first_step_that_runs(tmp_path, monkeypatch):
    assert len(settle_with(tmp_path, monkeypatch, [None])) == 1


def test_settling_run_raises_other_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.spice, "project_root", lambda: tmp_path)
    (tmp_path / "build" / "model").mkdir(parents=True)
    (tmp_path / "build" / "model" / "ring.osdi").write_text("")
    calls = []

    def run(deck, name, directory, extra_osdi=()):
        calls.append(deck)
        raise spice.SpiceError("settle: no such node")

    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop, "counter_edges", lambda corner: COUNTER)
    with pytest.raises(spice.SpiceError, match="no such node"):
        loop.settling_run(corner_at(tmp_path), 5.07, 1.07, 6.8, 0.339, {"nbias": 0.3},
                          finished(None))
    assert len(calls) == 1


def test_state_blocks_hold_the_detector_in_reset():
    assert "Xpfd" not in loop.STATE_BLOCKS
    levels = {line.split()[1]: float(line.split()[3])
              for line in loop.detector_outputs(0.7).splitlines()}
    assert levels == {"up": 0.0, "upb": 0.7, "dn": 0.0, "dnb": 0.7}
    assert "Xpfd     vdd 0 fb fb" in loop.TRIM_BLOCKS


def test_settling_deck_starts_fb_on_the_step_at_the_detector(tmp_path):
    state = {"xpfd.q": 0.0, "nbias": 0.3}

    def divphase(delay):
        deck = loop.settling_deck(corner_at(tmp_path), "settle", 5.07, 1.07, 6.8, 0.339, state,
                                  loop.SETTLE_STEPS[0], {**COUNTER, "delay": delay})
        return float(deck.split("v(divphase)=")[1].split()[0])

    shift = (divphase(14.8 * PS) - divphase(0.0)) / loop.REF_HZ
    assert shift / PS == pytest.approx(14.8, abs=0.01)
