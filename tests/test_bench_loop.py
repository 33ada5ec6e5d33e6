# ---------------------------------------------------------------------------
# test_bench_loop.py  Reference, raw file and count readings of the loop bench
# ---------------------------------------------------------------------------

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


def test_steady_figures_stay_clear_of_the_advance():
    """The ring's phase jumps by a fifth of a period after the advance, as
    the loop's answer does; the steady cycles must not see it."""
    edges = kicked_edges()
    time, waves, fb, _ = loop_record(edges, proportional=0.0, integral=0.0)
    period = 1 / (loop.TARGET_GHZ * 1e9)
    rises = np.arange(FIRST, time[-1] - period, period)
    rises[rises > edges[loop.KICK_CYCLE] + 0.2 * loop.TREF] += 0.2 * period
    waves["vco_out"] = pulses(time, rises, rises + 0.4 * period, edge=5 * PS)
    waves["clkout"] = waves["vco_out"]
    figures = loop.steady_figures(corner_at("."), time, waves, edges)
    assert figures["spur"] < -80
    assert figures["power"] == pytest.approx(0.7, abs=1e-6)
    assert figures["duty"] == pytest.approx(40.0, abs=0.1)
    assert figures["frequency"] / 1e9 == pytest.approx(loop.TARGET_GHZ, rel=1e-6)
    later = measure.spur_dbc(time, waves["vco_out"], loop.TARGET_GHZ * 1e9, loop.REF_HZ,
                             edges[2], edges[loop.KICK_CYCLE + 1])
    assert later > -50


@pytest.mark.parametrize("settled", [True, False])
@pytest.mark.parametrize("count_ok", [True, False])
@pytest.mark.parametrize("correction_ok", [True, False])
def test_lock_needs_both_runs(settled, count_ok, correction_ok):
    verdict = loop.lock_verdict({"locked": settled},
                                {"count_ok": count_ok, "correction_ok": correction_ok})
    assert verdict is (settled and count_ok and correction_ok)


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


def test_next_vint_steps_along_ki_then_by_secant():
    ki = 7.0
    first = loop.next_vint([(0.350, 5.0043e9)], ki)
    assert (first - 0.350) / 1e-6 == pytest.approx(-614.3, abs=0.1)
    secant = loop.next_vint([(0.350, 5.0043e9), (0.3494, 5.0006e9)], ki)
    assert (secant - 0.3494) / 1e-6 == pytest.approx(-97.30, abs=0.05)
    steep = loop.next_vint([(0.350, 5.0043e9), (0.34999, 4.9e9)], ki)
    assert steep == pytest.approx(0.34999 + 0.1e9 / 7e9, abs=1e-9)
    below = loop.next_vint([(0.350, 4.9957e9)], ki)
    assert below > 0.350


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
                              steps)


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
    with pytest.raises(Stop):
        loop.settling_run(corner_at(tmp_path), 5.07, 1.07, 6.8, 0.339, {"nbias": 0.3})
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
    with pytest.raises(spice.SpiceError, match="no such node"):
        loop.settling_run(corner_at(tmp_path), 5.07, 1.07, 6.8, 0.339, {"nbias": 0.3})
    assert len(calls) == 1


def test_state_blocks_hold_the_detector_in_reset():
    assert "Xpfd" not in loop.STATE_BLOCKS
    levels = {line.split()[1]: float(line.split()[3])
              for line in loop.detector_outputs(0.7).splitlines()}
    assert levels == {"up": 0.0, "upb": 0.7, "dn": 0.0, "dnb": 0.7}
    assert "Xpfd     vdd 0 fb fb" in loop.TRIM_BLOCKS
