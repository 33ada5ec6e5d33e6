# ---------------------------------------------------------------------------
# test_bench_logic.py  Report, search and case checks of the logic bench
# ---------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import logic
from model import deck
from model.cosim import build
from tarvik import spice
from synthetic import NS, GARBLED

US = 1e-6
ROOT = Path(__file__).resolve().parents[1]


def line(t_us, step, result, band, **fields):
    extra = "".join(f" {key}={value}" for key, value in fields.items())
    return f"tarvik_bringup t_us={t_us:.4f} step={step} result={result} band={band}{extra}"


def summary(steps=2, failures=0, end_us=3.0):
    return (f"tarvik_bringup_summary steps={steps} failures={failures} cycles=937 "
            f"end_us={end_us:.4f}")


def lock_log(band=8, lock_us=0.8, took_us=0.76, extra=()):
    return "\n".join([
        "Circuit: tarvik behavioural loop",
        "tarvik_bringup ratio=16 change=0 auto_recover=1 override=-1 hold=0 timeout_us=8",
        line(0.03, "band", "seen", 8),
        line(0.04, "power_up", "ok", 8),
        *extra,
        " Reference value :  7.46522e-07" + line(lock_us, "lock", "ok", band, took_us=took_us),
        summary(),
        "tarvik_run_complete",
    ])


def failed_log(bands, reason="search_failed", sticky=1, fail_us=2.5):
    events = [line(0.03, "band", "seen", 8), line(0.04, "power_up", "ok", 8)]
    spacing = (fail_us - 0.7) / max(len(bands), 1)
    for k, band in enumerate(bands[1:]):
        events.append(line(0.6 + spacing * k, "band", "seen", band))
    events.append(line(fail_us, "lock", "failed", bands[-1], took_us=fail_us - 0.04,
                       reason=reason, sticky=sticky))
    return "\n".join(events + [summary(failures=1)])


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def test_report_known_answer():
    report = logic.parse_report(lock_log(band=9, lock_us=1.2345))
    assert [e.step for e in report.events] == ["band", "power_up", "lock"]
    lock = report.outcomes("lock")[0]
    assert lock.time == pytest.approx(1.2345 * US)
    assert lock.band == 9 and lock.result == "ok"
    assert lock.fields["took_us"] == "0.76"
    assert report.steps == 2 and report.failures == 0
    assert report.end == pytest.approx(3.0 * US)


def test_report_bands_after_power_up():
    log = failed_log([8, 9, 10, 11])
    report = logic.parse_report(log)
    assert report.bands() == [8, 9, 10, 11]
    assert report.bands(after=0.7 * US) == [9, 10, 11]


@pytest.mark.parametrize("garble", [
    lambda log: log.replace("step=lock", "step lock"),
    lambda log: log.replace("band=9", "band=nine"),
    lambda log: log.replace(summary(), ""),
    lambda log: log + "\n" + summary(),
    lambda log: log.replace("t_us=1.2345", "t_us=0.0100"),
    lambda log: log + "\ntarvik_bringup error: argument +ratio=9 is not understood",
    lambda log: log.replace("end_us=3.0000", "end_us="),
])
def test_report_garbled_raises(garble):
    with pytest.raises(GARBLED):
        logic.parse_report(garble(lock_log(band=9, lock_us=1.2345)))


# ---------------------------------------------------------------------------
# Expected search
# ---------------------------------------------------------------------------

def plan(shift=0.0, spacing=0.35e9, gain=7.0e9):
    return lambda band, x: 4.892e9 + spacing * (band - 8) + shift + gain * x


WINDOW = (-0.056, 0.056)


@pytest.mark.parametrize("frequency, target, answer", [
    (plan(), 5.0e9, ("lock", 8)),
    (plan(), 2.5e9, ("lock", 2)),
    (plan(), 6.2e9, ("lock", 11)),
    (plan(shift=-3.0e9), 5.0e9, ("top", 15)),
    (plan(shift=+3.5e9), 5.0e9, ("bottom", 0)),
    (plan(spacing=1.0e9, shift=-0.392e9), 5.0e9, ("gap", 8)),
    (plan(shift=5.0e9 - 4.892e9 - 7.0e9 * 0.059), 5.0e9, ("lock", 9)),
    (plan(gain=-7.0e9), 5.0e9, ("lock", 8)),
])
def test_expected_search_known_answers(frequency, target, answer):
    assert logic.expected_search(frequency, target, WINDOW) == answer


def test_expected_search_steps_toward_the_target():
    # the first band reached going up, not the nearest
    up = logic.expected_search(plan(), 5.9e9, WINDOW)
    down = logic.expected_search(plan(), 4.0e9, WINDOW)
    assert up == ("lock", 10)
    assert down == ("lock", 6)


def test_expected_search_empty_window_raises():
    with pytest.raises(GARBLED):
        logic.expected_search(plan(), 5.0e9, (0.05, -0.05))


def test_band_plans_place_the_target():
    model = deck.nominal()
    x_high = model.window.search[1] - 0.5 * model.vdd
    for plan, x in (("threshold", x_high), ("beyond", x_high + 3e-3)):
        curves = logic.band_plan(model, plan, 5.0e9)
        moved = deck.Ring(curves=curves, kp=model.ring.kp, tfit=model.ring.tfit,
                          cold=model.ring.cold, hot=model.ring.hot, high=model.ring.high)
        assert moved.frequency(8, x) == pytest.approx(5.0e9, abs=1e3)
    low = logic.band_plan(model, "low", 5.0e9)
    assert low[15][0] - model.ring.curves[15][0] == pytest.approx(-3.0e9)
    gap = logic.band_plan(model, "gap", 5.0e9)
    assert (gap[8][0], gap[9][0]) == pytest.approx((4.5e9, 5.5e9))
    with pytest.raises(GARBLED):
        logic.band_plan(model, "nokit", 5.0e9)


@pytest.mark.parametrize("offset", [-22.5e-3, +9e-3])
def test_tap_plan_places_the_mean_off_the_tap(offset):
    model = deck.nominal()
    x_high = model.window.search[1] - 0.5 * model.vdd
    curves = logic.band_plan(model, "tap", 5.0e9, offset)
    assert curves[8][0] + curves[8][1] * (x_high + offset) == pytest.approx(5.0e9, abs=1e3)
    assert curves[8][0] + curves[8][1] * x_high != pytest.approx(5.0e9, abs=1e6)


def test_pattern_sources_charge_and_timing():
    cint = 7.5e-12
    lines = logic.pattern_sources((7, 8), cint)
    sources = {}
    for text in lines[1:]:
        name, plus, minus, body = text.split(maxsplit=3)
        values = [float(v.replace("p", "e-12")) for v in body[6:-1].split()]
        sources[name] = (plus, minus, values)
    up, down = sources["Ipatternup"], sources["Ipatterndown"]
    assert up[:2] == ("vmid", "vint") and down[:2] == ("vint", "vmid")
    current, start, rise, fall, width, period = up[2][1:]
    assert current * (width + (rise + fall) / 2) == pytest.approx(60e-3 * cint, rel=1e-4)
    assert period == pytest.approx(8 * deck.TREF)
    assert down[2][2] - start == pytest.approx(7 * deck.TREF)
    # steps half a cycle from the rising edges
    middle = start + (rise + width + fall) / 2
    assert (middle / deck.TREF - deck.FIRST_EDGE) % 1 == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("pattern", [(0, 8), (8, 8), (9, 8)])
def test_pattern_sources_refuse_a_flat_pattern(pattern):
    with pytest.raises(GARBLED):
        logic.pattern_sources(pattern, 7.5e-12)


def test_case_plans_give_their_outcomes():
    for case in logic.CASES:
        model = logic.case_model(case)
        outcome, _ = logic.expected(case, model)
        assert outcome == case.outcome, case.name


# ---------------------------------------------------------------------------
# Waveform measures
# ---------------------------------------------------------------------------

def square(time, period, first):
    return (np.mod(time - first, period) < period / 2).astype(float)


def test_rises_between_known_count():
    time = np.arange(0.0, 100 * NS, 0.05 * NS)
    signal = square(time, 6.4 * NS, 1.0 * NS)
    assert logic.rises_between(time, signal, 10 * NS, 74 * NS) == 10
    assert logic.rises_between(time, signal, 10 * NS, 42 * NS) == 5


def test_rises_between_empty_interval_raises():
    time = np.arange(0.0, 100 * NS, 0.05 * NS)
    with pytest.raises(GARBLED):
        logic.rises_between(time, square(time, 6.4 * NS, 1 * NS), 74 * NS, 10 * NS)


@pytest.mark.parametrize("error, folded", [
    (2.97, -0.03), (-3.03, -0.03), (0.2, 0.2), (-0.2, -0.2), (5.49, 0.49),
])
def test_wrapped_known_answers(error, folded):
    assert logic.wrapped(error) == pytest.approx(folded, abs=1e-9)


def test_phase_drift_known_answer_and_short_run():
    time = np.linspace(0.0, 1 * US, 1001)
    error = 0.1 + 1e5 * time
    assert logic.phase_drift(time, error, 100 * NS) == pytest.approx(0.01, rel=0.02)
    with pytest.raises(GARBLED):
        logic.phase_drift(time, error, 2 * US)


def test_phase_drift_strobed_drops_the_pattern():
    time = np.linspace(0.0, 1 * US, 200001)
    period = 8 * deck.TREF
    error = 0.1 + 0.05 * np.sin(2 * np.pi * time / period) + 2e4 * time
    assert logic.phase_drift(time, error, 100 * NS) > 0.09
    assert logic.phase_drift(time, error, 100 * NS, period) == pytest.approx(
        2e4 * 3 * period, rel=0.01)
    with pytest.raises(GARBLED):
        logic.phase_drift(time, error, 100 * NS, 60 * NS)


def test_high_share_known_answers():
    time = np.arange(0.0, 200 * NS, 0.05 * NS)
    seven = (np.mod(time, 8 * deck.TREF) < 7 * deck.TREF).astype(float)
    one = (np.mod(time, 8 * deck.TREF) < 1 * deck.TREF).astype(float)
    stop = 16 * deck.TREF
    assert logic.high_share(time, seven, 0.0, stop) == pytest.approx(7 / 8, abs=0.01)
    assert logic.high_share(time, one, 0.0, stop) == pytest.approx(1 / 8, abs=0.01)
    with pytest.raises(GARBLED):
        logic.high_share(time, seven, stop, 0.0)
    with pytest.raises(GARBLED):
        logic.high_share(time, seven, -1 * NS, stop)


def test_window_mean_needs_samples():
    time = np.linspace(0.0, 1 * US, 11)
    assert logic.window_mean(time, time * 2, 0.5 * US, 1 * US) == pytest.approx(1.5 * US)
    with pytest.raises(GARBLED):
        logic.window_mean(time, time, 0.51 * US, 0.55 * US)


# ---------------------------------------------------------------------------
# Case checks
# ---------------------------------------------------------------------------

def waves(offset_cycles=0.0, drift=0.0, toggles_from=None, length=2.5 * US):
    """Columns of a run that locks with a static phase error OFFSET_CYCLES
    (reference lead), drifting by DRIFT cycles a microsecond."""
    time = np.arange(0.0, length, 0.1 * NS)
    error = 3.0 + offset_cycles + drift * time / US
    divphase = 1 - deck.FIRST_EDGE - error
    above = np.zeros_like(time)
    if toggles_from is not None:
        above = square(time, 2 * deck.TREF, toggles_from) * (time > toggles_from)
    columns = {"v(divphase)": divphase, "v(above_a)": above}
    return time, columns


def search_waves(step_at=None, lock_at=None, pattern=None, start=0.55 * US,
                 length=1.5 * US):
    """Preset, lock flag and comp_high of a search that starts at START,
    steps at STEP_AT and locks at LOCK_AT, with comp_high high for
    PATTERN = (high, period) cycles from the start."""
    time = np.arange(0.0, length, 0.05 * NS)
    preset = np.where(time < start, 0.7, 0.0)
    if step_at is not None:
        preset = np.where((time >= step_at) & (time < step_at + 8 * deck.TREF), 0.7, preset)
    locked = np.zeros_like(time) if lock_at is None else (time >= lock_at).astype(float)
    above = np.zeros_like(time)
    if pattern is not None:
        high, period = pattern
        cycle = np.floor((time - start) / deck.TREF)
        above = ((time >= start) & (np.mod(cycle, period) < high)).astype(float)
    return time, {"v(preset)": preset, "v(locked_a)": locked, "v(above_a)": above}


@pytest.mark.parametrize("step_at, lock_at, answer", [
    (0.8 * US, 1.0 * US, "step"),
    (1.0 * US, 0.8 * US, "lock"),
    (None, 0.8 * US, "lock"),
    (0.8 * US, None, "step"),
])
def test_decision_takes_the_first(step_at, lock_at, answer):
    kind, moment = logic.decision(*search_waves(step_at, lock_at))
    assert kind == answer
    assert moment == pytest.approx(0.8 * US, abs=0.1 * NS)


def test_decision_needs_a_search_and_an_end():
    time, columns = search_waves()
    with pytest.raises(GARBLED):
        logic.decision(time, columns)
    columns["v(preset)"] = np.full_like(time, 0.7)
    columns["v(locked_a)"] = (time > 1 * US).astype(float)
    with pytest.raises(GARBLED):
        logic.decision(time, columns)


@pytest.mark.parametrize("name, step_at, lock_at, pattern, passes", [
    ("high_1in8", None, 0.9 * US, (1, 8), True),
    ("high_1in8", None, 0.9 * US, (7, 8), False),
    ("high_1in8", 0.9 * US, 1.2 * US, (1, 8), False),
    ("high_1in2", None, 0.9 * US, (1, 2), True),
    ("high_1in2", None, 0.9 * US, None, False),
    ("high_7in8", 0.9 * US, 1.2 * US, (7, 8), True),
    ("high_7in8", 0.9 * US, 1.2 * US, (1, 8), False),
    ("high_7in8", 1.2 * US, 0.9 * US, (7, 8), False),
])
def test_pattern_check(name, step_at, lock_at, pattern, passes):
    time, columns = search_waves(step_at, lock_at, pattern)
    problems = logic.check_pattern(case(name), time, columns)
    assert (problems == []) == passes, problems


def test_pattern_check_unreadable_run_fails():
    time, columns = search_waves(pattern=(1, 8))
    problems = logic.check_pattern(case("high_1in8"), time, columns)
    assert problems and "not read" in problems[0]


def impossible(names, logs):
    chosen = [case(name) for name in names]
    return logic.impossible_calibrations(chosen, [logic.case_model(c) for c in chosen],
                                         [logic.parse_report(log) for log in logs])


def test_impossible_calibrations_count():
    failed = failed_log([8, 9, 10, 11, 12, 13, 14, 15])
    assert impossible(["off_top", "lock_n16"], [failed, lock_log()]) == 1
    assert impossible(["lock_n16", "off_top", "gap"], [lock_log(), failed, failed]) == 2
    assert impossible(["lock_n16"], [lock_log()]) == 0
    assert impossible(["lock_n16"], [failed]) == 0
    assert impossible(["off_top"], [lock_log(band=15)]) == 0
    assert impossible(["off_top"], [failed_log([8, 9], reason="timeout")]) == 0
    with pytest.raises(GARBLED):
        impossible(["off_top", "gap"], [failed])


def case(name):
    return next(case for case in logic.CASES if case.name == name)


def check(name, log, run_waves):
    chosen = case(name)
    return logic.check_case(chosen, logic.case_model(chosen), logic.parse_report(log),
                            run_waves)


def test_lock_case_passes():
    assert check("lock_n16", lock_log(band=8), waves()) == []


@pytest.mark.parametrize("log, run_waves, words", [
    (lock_log(band=9), waves(), "band 9"),
    (lock_log(band=8, took_us=5.2), waves(), "took"),
    (lock_log(band=8), waves(drift=0.5), "phase moved"),
    (failed_log([8]), waves(), "step lock failed"),
    (lock_log(band=8).replace("step=lock", "step=band"), waves(), "never ended"),
])
def test_lock_case_misses(log, run_waves, words):
    problems = check("lock_n16", log, run_waves)
    assert problems and any(words in problem for problem in problems)


@pytest.mark.parametrize("name, offset_ps, passes", [
    ("high60_lag", +100.0, True),
    ("high60_lag", -100.0, False),
    ("high60_lead", -100.0, True),
    ("high60_lead", +100.0, False),
    ("high60_lead", -50.0, False),
    ("high60_lead", -200.0, False),
])
def test_offset_case_sign_and_size(name, offset_ps, passes):
    run_waves = waves(offset_cycles=offset_ps * 1e-12 / deck.TREF)
    problems = check(name, lock_log(band=8), run_waves)
    assert (problems == []) == passes, problems


def test_observed_names_steps_and_offset():
    run_waves = waves(offset_cycles=-100e-12 / deck.TREF)
    report = logic.parse_report(lock_log(band=8, lock_us=0.8))
    text = logic.observed(case("high60_lead"), report, run_waves)
    assert "lock ok at 0.800 us in band 8" in text
    assert "static error -100.0 ps" in text


def test_toggle_case_needs_toggles():
    lock_us = 0.8
    toggling = waves(toggles_from=(lock_us - 0.5) * US)
    quiet = waves()
    assert check("toggle", lock_log(band=8, lock_us=lock_us), toggling) == []
    problems = check("toggle", lock_log(band=8, lock_us=lock_us), quiet)
    assert any("did not toggle" in problem for problem in problems)


@pytest.mark.parametrize("name, bands, passes", [
    ("off_top", [8, 9, 10, 11, 12, 13, 14, 15], True),
    ("off_top", [8, 7, 6, 5, 4, 3, 2, 1, 0], False),
    ("off_top", [8, 9, 10, 11, 12, 13, 14], False),
    ("off_bottom", [8, 7, 6, 5, 4, 3, 2, 1, 0], True),
    ("off_bottom", [8, 9, 10, 11, 12, 13, 14, 15], False),
    ("gap", [8, 9] * 6, True),
    ("gap", [8, 9, 10], False),
])
def test_failed_search_cases(name, bands, passes):
    problems = check(name, failed_log(bands), waves())
    assert (problems == []) == passes, problems


def test_failed_search_needs_flag_time_and_reason():
    bands = [8, 9] * 6
    assert check("gap", failed_log(bands, sticky=0), waves())
    assert check("gap", failed_log(bands, fail_us=6.5), waves())
    assert check("gap", failed_log(bands, reason="timeout"), waves())


def test_failed_search_is_not_a_lock():
    problems = check("off_top", lock_log(band=15), waves())
    assert any("did not fail" in problem for problem in problems)


def test_override_case():
    good = "\n".join([line(0.03, "band", "seen", 8), line(0.04, "power_up", "ok", 8),
                      line(0.06, "band", "seen", 0),
                      line(0.9, "lock", "failed", 0, took_us=0.86, reason="search_failed",
                           sticky=1), summary(failures=1)])
    assert check("override", good, waves()) == []
    moved = good.replace(line(0.06, "band", "seen", 0),
                         line(0.06, "band", "seen", 0) + "\n" + line(0.5, "band", "seen", 1))
    assert check("override", moved, waves())


# ---------------------------------------------------------------------------
# Harness and deck
# ---------------------------------------------------------------------------

def test_harness_widths_agree():
    shim = (build.HARNESS / "shim.cpp").read_text()
    harness = (build.HARNESS / "tarvik_cosim.sv").read_text()
    in_bits = int(re.search(r"InBits\s*=\s*(\d+)", shim).group(1))
    out_bits = int(re.search(r"OutBits\s*=\s*(\d+)", shim).group(1))
    assert f"input  logic [{in_bits - 1}:0]  in_i" in harness
    assert f"output logic [{out_bits - 1}:0] out_o" in harness
    block = logic.logic_block({"ratio": 16})
    inputs = re.search(r"Alogic\s+\[([^\]]*)\]", block).group(1).split()
    outputs = re.search(r"\+ \[([^\]]*)\] tarvik_ctrl", block).group(1).split()
    assert len(inputs) == in_bits and len(outputs) == out_bits
    assert inputs[0] == "logic_rst" and outputs[:4] == ["d_band3", "d_band2", "d_band1",
                                                         "d_band0"]


def test_logic_block_arguments():
    block = logic.logic_block({"ratio": 8, "auto_recover": 0})
    assert 'sim_args=["+ratio=8" "+auto_recover=0"]' in block


def test_logic_block_names_the_library_by_a_lowercase_relative_path():
    path = re.search(r'simulation="([^"]*)"', logic.logic_block({"ratio": 16})).group(1)
    assert path == f"./{logic.LIBRARY_LINK}" and path == path.lower()


def test_link_library_points_at_the_library(tmp_path):
    library = tmp_path / "Built" / "Tarvik.so"
    library.parent.mkdir()
    library.write_bytes(b"one")
    link = logic.link_library(tmp_path / "Run", library)
    assert link.name == logic.LIBRARY_LINK and link.read_bytes() == b"one"
    other = tmp_path / "Other.so"
    other.write_bytes(b"two")
    assert logic.link_library(tmp_path / "Run", other).read_bytes() == b"two"
    with pytest.raises(GARBLED):
        logic.link_library(tmp_path / "Run", tmp_path / "missing.so")


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_reset_test_counts_a_missing_reset(tmp_path):
    assert logic.reset_test(tmp_path / "clean") == 0
    broken = tmp_path / "rtl"
    broken.mkdir()
    for source in build.RTL:
        text = source.read_text()
        if source.name == "tarvik_ctrl_regs.sv":
            text = text.replace("      hold_q          <= HoldReset;\n", "")
        (broken / source.name).write_text(text)
    assert logic.reset_test(tmp_path / "broken", sorted(broken.glob("*.sv"))) == 8


# ---------------------------------------------------------------------------
# Harness in ngspice
# ---------------------------------------------------------------------------

def harness_run(tmp_path, args='"+ratio=16"', reset_low=0.0, library=None, path=None):
    """Log of the harness deck run in TMP_PATH, with LIBRARY (the built one
    by default) linked into it, or named by PATH when given."""
    build.main()
    logic.link_library(tmp_path, library)
    path = f"./{logic.LIBRARY_LINK}" if path is None else str(path)
    deck_text = (ROOT / "tests" / "cases" / "cosim_harness.sp").read_text()
    deck_text = deck_text.replace("LIBRARY", path).replace("ARGS", args)
    deck_text = deck_text.replace(".param reset_low=0", f".param reset_low={reset_low}")
    return spice.run(deck_text, "harness", tmp_path)


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="ngspice is not installed")


@needs_ngspice
def test_harness_locks_after_settle_preset_and_count(tmp_path):
    report = logic.parse_report(harness_run(tmp_path))
    assert [e.result for e in report.outcomes("power_up")] == ["ok"]
    lock = report.outcomes("lock")
    assert len(lock) == 1 and lock[0].result == "ok" and lock[0].band == 8
    # 160 settle, 8 preset and 64 lock cycles, plus the bus and read latency
    assert float(lock[0].fields["took_us"]) == pytest.approx(0.758, abs=0.015)
    assert report.failures == 0


@needs_ngspice
def test_harness_catches_a_missing_reset(tmp_path):
    report = logic.parse_report(harness_run(tmp_path, reset_low=0.7))
    power_up = report.outcomes("power_up")
    assert power_up and power_up[0].result == "failed"
    assert power_up[0].fields["reason"] == "reset_values"


@needs_ngspice
def test_harness_refuses_an_unknown_argument(tmp_path):
    with pytest.raises(GARBLED):
        harness_run(tmp_path, args='"+ratio=9"')


@needs_ngspice
def test_harness_loads_from_a_path_with_capitals(tmp_path):
    build.main()
    library = tmp_path / "Clone" / "Build" / "Tarvik_Cosim.so"
    library.parent.mkdir(parents=True)
    shutil.copy(build.LIBRARY, library)
    report = logic.parse_report(harness_run(tmp_path / "Clone" / "Run", library=library))
    assert [e.result for e in report.outcomes("lock")] == ["ok"]
    # the library's own path does not survive the deck's lowercasing
    with pytest.raises(GARBLED):
        logic.parse_report(harness_run(tmp_path / "Clone" / "Own", library=library,
                                       path=library))
