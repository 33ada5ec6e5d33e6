# ---------------------------------------------------------------------------
# test_bench_divider.py  Count, high time and ratio changes of the divider bench
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import divider
from tarvik import spice
from synthetic import VDD, PS, NS, NAN, GARBLED, pulses, clock, corner_at, write_wrdata


T_IN = 200 * PS
Q_DELAY = 30 * PS
FB_DELAY = 25 * PS
HIGH_PERIODS = {8: 4, 10: 4, 12: 6, 16: 6}


def divider_record(stop, ratio_at, first=4, high_at=None, extra=(), missing=0, changes=(),
                   q_phase=0):
    """vco, q and fb of a divider with the ratio of each fb edge taken
    from RATIO_AT(time). q follows every other vco rise from rise Q_PHASE,
    fb follows q from vco rise FIRST (rounded up to a q rise).
    After each time in CHANGES the count starts afresh: fb falls on the
    first q edge two input periods later, unless it is low by then, and
    rises two input periods after its fall."""
    time = np.arange(0.0, stop, 10 * PS)
    vco, vco_rises = clock(time, T_IN, divider.CLOCK_START, edge=20 * PS)
    if missing:
        vco = pulses(time, vco_rises[::2], vco_rises[::2] + T_IN / 2, 20 * PS)
    q_rises = vco_rises[q_phase::2] + Q_DELAY
    q = pulses(time, q_rises, q_rises + T_IN, 20 * PS)
    rises, falls = [], []
    rise = q_rises[(first - q_phase + 1) // 2] + FB_DELAY
    while rise < stop - T_IN:
        ratio = ratio_at(rise)
        high = HIGH_PERIODS.get(ratio, 4) if high_at is None else high_at(rise, ratio)
        rises.append(rise)
        falls.append(rise + high * T_IN)
        rise += ratio * T_IN
        passed = [change for change in changes if rises[-1] < change < rise]
        if passed:
            cut = q_rises[np.searchsorted(q_rises, passed[0] + 2 * T_IN)] + FB_DELAY
            falls[-1] = min(falls[-1], cut)
            rise = falls[-1] + 2 * T_IN
    edges = sorted(list(zip(rises, falls)) + list(extra))
    fb = pulses(time, [r for r, _ in edges], [f for _, f in edges], 20 * PS)
    return time, vco, q, fb, np.array(rises)


def test_segment_counts_and_high_time():
    time, _, _, fb, rises = divider_record(12 * NS, lambda t: 10)
    result = divider.segment_result(time, fb, VDD / 2, 10, T_IN, 0.0, 12 * NS)
    assert result["counted"] and not result["runt"]
    assert result["high_pct"] == pytest.approx(40.0, abs=0.01)
    assert result["rises"] / PS == pytest.approx(rises / PS, abs=0.01)


def test_segment_high_time_of_inverted_fb():
    time, _, _, fb, _ = divider_record(12 * NS, lambda t: 10)
    result = divider.segment_result(time, VDD - fb, VDD / 2, 10, T_IN, 0.0, 12 * NS)
    assert result["counted"]
    assert result["high_pct"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("built, expected", [(10, 20), (20, 10), (12, 10)])
def test_segment_wrong_count(built, expected):
    time, _, _, fb, _ = divider_record(20 * NS, lambda t: built)
    result = divider.segment_result(time, fb, VDD / 2, expected, T_IN, 0.0, 20 * NS)
    assert not result["counted"]


def test_segment_runt():
    time, _, _, fb, _ = divider_record(12 * NS, lambda t: 10, extra=[(5.8 * NS, 6.0 * NS)])
    result = divider.segment_result(time, fb, VDD / 2, 10, T_IN, 0.0, 12 * NS)
    assert result["runt"]


def test_segment_too_short():
    time, _, _, fb, rises = divider_record(12 * NS, lambda t: 10)
    result = divider.segment_result(time, fb, VDD / 2, 10, T_IN, 0.0, rises[1] + T_IN)
    assert not result["counted"] and result["high_pct"] is None


@pytest.mark.parametrize("case", ["empty", "nan", "mismatched"])
def test_segment_garbled_raises(case):
    time, _, _, fb, _ = divider_record(12 * NS, lambda t: 10)
    if case == "empty":
        time, fb = time[:0], fb[:0]
    elif case == "nan":
        fb[600] = NAN
    else:
        fb = fb[:-1]
    with pytest.raises(GARBLED):
        divider.segment_result(time, fb, VDD / 2, 10, T_IN, 0.0, 12 * NS)


def test_trigger_delay_from_last_earlier_edge():
    earlier = np.array([1.0, 2.0, 3.0, 4.0])
    later = np.array([0.5, 2.25, 2.75, 4.5])
    assert divider.trigger_delay(later, earlier) == pytest.approx([0.25, 0.75, 0.5],
                                                                  abs=1e-12)


def test_trigger_delay_nan_raises():
    with pytest.raises(GARBLED):
        divider.trigger_delay(np.array([2.5, NAN]), np.array([1.0, 2.0]))


def test_fb_delay_through_q():
    time, vco, q, fb, rises = divider_record(12 * NS, lambda t: 10)
    delays = divider.fb_delay(time, vco, q, VDD / 2, rises[1:3])
    assert delays / PS == pytest.approx([Q_DELAY / PS + FB_DELAY / PS] * 2, abs=0.05)


def test_clock_edges_checks_the_driver():
    time, vco, _, _, _ = divider_record(12 * NS, lambda t: 10)
    edges = divider.clock_edges(time, vco, VDD / 2, 1 / T_IN, 1 * NS, 11 * NS)
    assert len(edges) == pytest.approx((12 * NS - divider.CLOCK_START) / T_IN, abs=1)
    time, vco, _, _, _ = divider_record(12 * NS, lambda t: 10, missing=1)
    with pytest.raises(spice.SpiceError):
        divider.clock_edges(time, vco, VDD / 2, 1 / T_IN, 1 * NS, 11 * NS)


def test_change_schedule_phases():
    schedule, stop = divider.change_schedule(divider.CHANGE_CODES, divider.CHANGE_PHASES,
                                             1 / T_IN)
    assert [code for _, code in schedule] == list(divider.CHANGE_CODES)
    assert schedule[0][0] == 0.0
    changes = np.array([time for time, _ in schedule[1:]])
    cycles = (changes - divider.CLOCK_START) / T_IN
    assert np.mod(cycles, 1.0) == pytest.approx(np.mod(divider.CHANGE_PHASES, 1.0), abs=1e-6)
    bounds = np.append(changes, stop)
    starts = np.insert(changes, 0, divider.CLOCK_START)
    for code, begin, end in zip(divider.CHANGE_CODES, starts, bounds):
        length = divider.segment_length(divider.RATIOS[code], T_IN)
        assert length - 1e-15 <= end - begin < length + 3 * T_IN


def test_waveform_drops_repeated_points(tmp_path):
    time = np.array([0.0, 1.0, 1.0, 2.0, 3.0])
    path = write_wrdata(tmp_path / "wave.txt", time, np.array([0.0, 1.0, 1.5, 2.0, 3.0]))
    kept, (signal,) = divider.waveform(path)
    assert kept == pytest.approx([0.0, 1.0, 2.0, 3.0], abs=1e-12)
    assert signal == pytest.approx([0.0, 1.5, 2.0, 3.0], abs=1e-12)


@pytest.mark.parametrize("time", [
    None, [5.0, 6.0, 0.0, 1.0], [0.0, 1.0, 2.0, 1.5, 3.0],
])
def test_waveform_garbled_raises(tmp_path, time):
    path = tmp_path / "wave.txt"
    if time is not None:
        write_wrdata(path, np.array(time), np.ones(len(time)))
    with pytest.raises(spice.SpiceError):
        divider.waveform(path)


# ---------------------------------------------------------------------------
# Ratio-change run, read back from a synthetic record
# ---------------------------------------------------------------------------

CHANGE_CURRENT = {0b00: -50e-6, 0b11: -20e-6, 0b01: -50e-6, 0b10: -50e-6}


def write_change(directory, ratio_of=None, high_at=None, runt_in=None, q_phase=0,
                 counter=None, edge=None):
    """A change run laid out from the record's own first fb rise, or from
    EDGE when given. COUNTER(code_at) gives the ratio of the count that
    starts at each fb rise, a fresh count at every change when not given."""
    first = 4 + q_phase
    edge = first if edge is None else edge
    schedule, stop = divider.change_schedule(divider.CHANGE_CODES, divider.CHANGE_PHASES,
                                             1 / T_IN, edge)
    starts = np.array([time for time, _ in schedule])

    def code_at(time):
        return schedule[int(np.searchsorted(starts, time, side="right")) - 1][1]

    ratio_of = ratio_of or divider.RATIOS
    changes = starts[1:] if counter is None else ()
    ratio_at = counter(code_at) if counter else lambda t: ratio_of[code_at(t)]
    record = dict(first=first, changes=changes, q_phase=q_phase)
    _, _, _, _, rises = divider_record(stop, ratio_at, **record)
    extra = []
    if runt_in is not None:
        # a 0.5-period pulse in the low time after the segment's third rise
        inside = rises[rises > starts[runt_in]]
        high = HIGH_PERIODS[divider.RATIOS[schedule[runt_in][1]]]
        start = inside[2] + (high + 0.5) * T_IN
        extra = [(start, start + 0.5 * T_IN)]
    time, vco, q, fb, _ = divider_record(stop, ratio_at, high_at=high_at, extra=extra,
                                         **record)
    segment = np.searchsorted(starts, time, side="right") - 1
    current = np.array([CHANGE_CURRENT[code] for _, code in schedule])[segment]
    write_wrdata(directory / "change" / "wave.txt", time, vco, q, fb, current)
    return schedule, stop, edge


def test_change_run_all_right(tmp_path):
    corner = corner_at(tmp_path)
    schedule, stop, edge = write_change(tmp_path)
    counted, settled, high, delays, power = divider.read_change(corner, schedule, stop, edge)
    assert all(counted.values()) and set(counted) == set(divider.RATIOS)
    assert all(settled.values()) and set(settled) == set(divider.RATIOS)
    for code, ratio in divider.RATIOS.items():
        assert high[code] == pytest.approx(100.0 * HIGH_PERIODS[ratio] / ratio, abs=0.01)
        assert np.array(delays[code]) / PS == pytest.approx(55.0, abs=0.05)
    assert power == pytest.approx([VDD * 20e-6 * 1e3], abs=1e-9)


@pytest.mark.parametrize("first, last", [(3, 4), (4, 3)])
def test_change_run_takes_least_high_time(tmp_path, first, last):
    corner = corner_at(tmp_path)
    change = divider.change_schedule(divider.CHANGE_CODES, divider.CHANGE_PHASES,
                                     1 / T_IN)[0][-1][0]

    def high_at(time, ratio):
        if ratio != 8:
            return HIGH_PERIODS[ratio]
        return first if time < change else last

    schedule, stop, edge = write_change(tmp_path, high_at=high_at)
    _, _, high, _, _ = divider.read_change(corner, schedule, stop, edge)
    assert high[0b00] == pytest.approx(37.5, abs=0.01)


def test_change_run_wrong_ratio(tmp_path):
    corner = corner_at(tmp_path)
    schedule, stop, edge = write_change(tmp_path, ratio_of={**divider.RATIOS, 0b01: 12})
    counted, settled, _, _, _ = divider.read_change(corner, schedule, stop, edge)
    assert not counted[0b01] and not settled[0b01]
    assert all(counted[code] and settled[code] for code in (0b00, 0b10, 0b11))


def test_change_run_runt(tmp_path):
    corner = corner_at(tmp_path)
    schedule, stop, edge = write_change(tmp_path, runt_in=3)
    counted, settled, _, _, _ = divider.read_change(corner, schedule, stop, edge)
    code = schedule[3][1]
    assert counted[code] and not settled[code]
    assert all(settled[other] for other in divider.RATIOS if other != code)


def test_change_run_missing_record_raises(tmp_path):
    schedule, stop = divider.change_schedule(divider.CHANGE_CODES, divider.CHANGE_PHASES,
                                             1 / T_IN)
    with pytest.raises(spice.SpiceError):
        divider.read_change(corner_at(tmp_path), schedule, stop, divider.START_EDGE)


def late_load(code_at, read=2):
    """A counter that reads the ratio READ input periods before the end of
    each count, so that a change ahead of that point stretches the count
    under way to the new ratio, as the counter does."""
    def ratio_at(rise):
        due = divider.RATIOS[code_at(rise)]
        return divider.RATIOS[code_at(rise + (due - read) * T_IN)]
    return ratio_at


def slow_recovery(code_at):
    """A counter that keeps the old ratio for two counts after a change."""
    def ratio_at(rise):
        return divider.RATIOS[code_at(rise - 2 * 16 * T_IN)]
    return ratio_at


@pytest.mark.parametrize("q_phase", [0, 1])
def test_change_run_holds_for_either_start_state(tmp_path, q_phase):
    corner = corner_at(tmp_path)
    schedule, stop, edge = write_change(tmp_path, q_phase=q_phase, counter=late_load)
    assert edge == 4 + q_phase
    counted, settled, _, _, _ = divider.read_change(corner, schedule, stop, edge)
    assert all(counted.values()) and set(counted) == set(divider.RATIOS)
    assert all(settled.values()) and set(settled) == set(divider.RATIOS)


def test_change_run_laid_out_for_the_other_start_state_misses_a_rise(tmp_path, monkeypatch):
    # the schedule of one start state on a div2 that started in the other
    corner = corner_at(tmp_path)
    schedule, stop, edge = write_change(tmp_path, q_phase=1, counter=late_load, edge=4)
    with pytest.raises(spice.SpiceError, match="laid out from rise 4"):
        divider.read_change(corner, schedule, stop, edge)
    monkeypatch.setattr(divider, "first_edge", lambda time, vco, fb, level: edge)
    counted, settled, _, _, _ = divider.read_change(corner, schedule, stop, edge)
    assert not all(settled.values())


@pytest.mark.parametrize("q_phase", [0, 1])
def test_change_run_fails_a_counter_that_does_not_recover(tmp_path, q_phase):
    corner = corner_at(tmp_path)
    schedule, stop, edge = write_change(tmp_path, q_phase=q_phase, counter=slow_recovery)
    counted, settled, high, delays, _ = divider.read_change(corner, schedule, stop, edge)
    assert not all(settled.values())
    found = divider.figures(14.0, {code: True for code in divider.RATIOS}, settled,
                           {code: 50.0 for code in divider.RATIOS},
                           {code: [50e-12] for code in divider.RATIOS}, [0.2], 50.0,
                           20e-12, 0.1)
    assert found["ratio_change_errors"] >= 1


def test_change_schedule_moves_with_the_first_edge():
    base, base_stop = divider.change_schedule(divider.CHANGE_CODES, divider.CHANGE_PHASES,
                                              1 / T_IN)
    later, later_stop = divider.change_schedule(divider.CHANGE_CODES, divider.CHANGE_PHASES,
                                                1 / T_IN, divider.START_EDGE + 1)
    assert [t for t, _ in later[1:]] == pytest.approx([t + T_IN for t, _ in base[1:]],
                                                      abs=1e-15)
    assert later_stop == pytest.approx(base_stop + T_IN, abs=1e-15)
    assert later[0] == base[0]


@pytest.mark.parametrize("q_phase", [0, 1])
def test_first_edge_counts_input_rises_from_the_clock_start(q_phase):
    time, vco, _, fb, rises = divider_record(6 * NS, lambda t: 8, first=2 + q_phase,
                                             q_phase=q_phase)
    # a glitch on both during the supply ramp is left out
    ramp = (time > 40 * PS) & (time < 80 * PS)
    vco, fb = np.where(ramp, VDD, vco), np.where(ramp, VDD, fb)
    assert divider.first_edge(time, vco, fb, VDD / 2) == 2 + q_phase


def test_first_edge_without_an_fb_rise_raises():
    time, vco, _, fb, _ = divider_record(6 * NS, lambda t: 8)
    with pytest.raises(spice.SpiceError, match="never rises"):
        divider.first_edge(time, vco, np.zeros_like(fb), VDD / 2)


@pytest.mark.parametrize("states, runs, raises", [
    ((1, 1), ["start", "change"], False),
    ((0, 1, 1), ["start", "change", "change"], False),
    ((0, 1, 0), ["start", "change", "change"], True),
])
def test_change_run_follows_the_start_state(tmp_path, monkeypatch, states, runs, raises):
    """STATES: div2's start (q_phase) in the start run, then in each change run."""
    corner = corner_at(tmp_path)
    made = []

    def fake_simulate(make_deck, name, directory, log, steps=divider.MAX_STEPS):
        q_phase = states[len(made)]
        made.append(name)
        stop = divider.CLOCK_START + 200 * T_IN
        time, vco, q, fb, _ = divider_record(stop, lambda t: 8, first=4 + q_phase,
                                             q_phase=q_phase)
        write_wrdata(directory / "wave.txt", time, vco, q, fb, np.full_like(time, -5e-5))

    monkeypatch.setattr(divider, "simulate", fake_simulate)
    monkeypatch.setattr(divider, "CHECK_GHZ", 1e-9 / T_IN)
    if raises:
        with pytest.raises(spice.SpiceError, match="another state"):
            divider.change_run(corner, None)
    else:
        schedule, _, edge = divider.change_run(corner, open("/dev/null", "w"))
        assert edge == 4 + states[-1]
        expected, _ = divider.change_schedule(divider.CHANGE_CODES, divider.CHANGE_PHASES,
                                              1 / T_IN, edge)
        assert schedule == expected
    assert made == runs


# ---------------------------------------------------------------------------
# Power-up count, with the simulator replaced by a synthetic record
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0b00, 0b11])
@pytest.mark.parametrize("case, expected", [("right", True), ("double", False),
                                            ("plus_two", False), ("runt", False),
                                            ("narrow", False)])
def test_count_run(tmp_path, monkeypatch, code, case, expected):
    ratio = divider.RATIOS[code]
    built = {"double": 2 * ratio, "plus_two": ratio + 2}.get(case, ratio)
    high_at = (lambda time, ratio: 1) if case == "narrow" else None

    def fake_simulate(make_deck, name, directory, log):
        stop = divider.CLOCK_START + (3 * ratio + 8) * T_IN
        _, _, _, _, rises = divider_record(stop, lambda t: built)
        extra = []
        if case == "runt":
            start = rises[-1] - 2 * T_IN
            extra = [(start, start + T_IN)]
        time, vco, q, fb, _ = divider_record(stop, lambda t: built, high_at=high_at,
                                             extra=extra)
        write_wrdata(directory / "wave.txt", time, vco, q, fb, np.full_like(time, -5e-5))

    monkeypatch.setattr(divider, "simulate", fake_simulate)
    assert divider.count_run(corner_at(tmp_path), 1 / T_IN, code, None) is expected


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

CODES = sorted(divider.RATIOS)
HIGH = [75.0, 80.0, 87.5, 74.95]
DELAYS = [[50e-12, 54e-12], [55e-12], [58e-12, 60e-12], [53e-12]]


def change_figures(high=HIGH, delays=DELAYS, counted=None, settled=None, power=(0.2, 0.22),
                   passed=14.0, order=1):
    codes = CODES[::order]
    high = dict(zip(codes, high[::order]))
    delays = dict(zip(codes, delays[::order]))
    counted = dict.fromkeys(CODES, True) if counted is None else counted
    settled = dict.fromkeys(CODES, True) if settled is None else settled
    return divider.figures(passed, counted, settled, high, delays, list(power), 48.6,
                           12e-12, 0.35)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_least_high_time_in_either_order(order):
    found = change_figures(order=order)
    assert found["high_pct_min"] == pytest.approx(74.95, abs=1e-12)
    assert found["fb_delay_spread_ps"] == pytest.approx(59.0 - 52.0, abs=1e-9)
    assert found["fb_delay_ps"] == pytest.approx(55.0, abs=1e-9)
    assert found["div_power_uw"] == pytest.approx(210.0, abs=1e-9)
    assert found["outbuf_delay_ps"] == pytest.approx(12.0, abs=1e-12)
    assert found["count_errors"] == 0 and found["ratio_change_errors"] == 0
    assert found["div_fmax_ghz"] == 14.0


def test_figures_count_the_failing_ratios():
    found = change_figures(counted={**dict.fromkeys(CODES, True), 0b01: False},
                           settled={**dict.fromkeys(CODES, False), 0b00: True})
    assert found["count_errors"] == 1 and found["ratio_change_errors"] == 3


@pytest.mark.parametrize("case", [
    "missing_high", "nan_high", "negative_high", "high_over_100", "missing_delays",
    "empty_delays", "nan_delay", "no_power", "nan_power", "missing_count", "missing_change",
])
def test_figures_with_a_missing_ratio_raise(case):
    high, delays, power = dict(zip(CODES, HIGH)), dict(zip(CODES, DELAYS)), [0.2]
    counted, settled = dict.fromkeys(CODES, True), dict.fromkeys(CODES, True)
    if case == "missing_high":
        del high[0b10]
    elif case == "nan_high":
        high[0b10] = NAN
    elif case == "negative_high":
        high[0b10] = -75.0
    elif case == "high_over_100":
        high[0b10] = 125.0
    elif case == "missing_delays":
        del delays[0b11]
    elif case == "empty_delays":
        delays[0b11] = []
    elif case == "nan_delay":
        delays[0b11] = [53e-12, NAN]
    elif case == "no_power":
        power = []
    elif case == "nan_power":
        power = [0.2, NAN]
    elif case == "missing_count":
        del counted[0b01]
    else:
        del settled[0b01]
    with pytest.raises(spice.SpiceError):
        divider.figures(14.0, counted, settled, high, delays, power, 48.6, 12e-12, 0.35)


@pytest.mark.parametrize("passed, counted, expected", [
    (14.0, {code: True for code in CODES}, 14.0),
    (None, {code: True for code in CODES}, divider.CHECK_GHZ),
    (None, {**{code: True for code in CODES}, 0b11: False}, 0.0),
])
def test_speed_falls_back_to_the_change_run(passed, counted, expected):
    assert divider.speed_ghz(passed, counted) == expected


def test_speed_without_a_ratio_raises():
    with pytest.raises(spice.SpiceError):
        divider.speed_ghz(None, {code: True for code in CODES[1:]})
