# ---------------------------------------------------------------------------
# test_model.py  Model deck, ring and the model bench's readings
# ---------------------------------------------------------------------------

from dataclasses import replace

import numpy as np
import pytest

from benches import logic
from benches import model as bench
from model import deck
from tarvik import measure, spice


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_phase_error_reads_the_step():
    # at the start the divided phase sits just after an edge, FIRST_EDGE early
    start = 1 - deck.FIRST_EDGE
    assert deck.phase_error(start, 0.1) == pytest.approx(0.1)
    assert deck.phase_error(start - 0.02, 0.1) == pytest.approx(0.12)


@pytest.mark.parametrize("change", [{"ratio": 9}, {"band": 16}, {"step": 0.5}])
def test_deck_refuses_bad_scenarios(change):
    scenario = replace(deck.Scenario(name="bad", length=1e-6), **change)
    with pytest.raises(spice.SpiceError):
        deck.deck(deck.nominal(), scenario)


def test_held_controls():
    text = deck.controls(deck.Scenario(name="held", length=1e-6, ratio=12, band=9), 0.7)
    high = {line.split()[1] for line in text.splitlines() if line.endswith("tiehigh")}
    # band 9 = 1001, N = 12 is code 10, default codes 5 = 101
    assert high == {"d_band0", "d_band3", "d_ratio1", "d_pcode0", "d_pcode2", "d_icode0",
                    "d_icode2"}


def test_ring_by_itself():
    """Band 9 at x = 0 with Kp off: 5.05 GHz, divided by 16, high 87.5 %."""
    if not deck.OSDI.exists():
        pytest.fail(f"{deck.OSDI} is not built; run make build")
    model = deck.nominal()
    curves = list(model.ring.curves)
    curves[9] = (5.05e9, 7e9, 0.0, 0.0)
    ring = replace(model.ring, curves=curves)
    parameters = "\n".join("+ " + line for line in ring.parameters())
    text = f"""ring alone
Vdd  vdd 0 0.7
Vm   vmid 0 0.35
Vb0  b0 0 0.7
Vb3  b3 0 0.7
Vr   r 0 0.7
Vt   t 0 25
.model ring tarvik_ring (fref=312.5e6 fdnom=312.5e6 tedge=1p maxstep=100p
{parameters})
Nring fb ph vmid vmid vmid b0 0 0 b3 r r t vdd 0 ring
.ic v(ph)=0
.tran 10p 20n 0 100p uic
.control
run
wrdata ring.dat v(fb) v(ph)
echo tarvik_run_complete
.endc
.end
"""
    import tempfile
    with tempfile.TemporaryDirectory() as directory:
        spice.run(text, "ring", directory, extra_osdi=[deck.OSDI])
        time, (fb, phase) = spice.read_wrdata(f"{directory}/ring.dat")
    rises = measure.crossings(time, fb, 0.35, "rise")
    assert np.diff(rises) == pytest.approx(16 / 5.05e9, rel=1e-3)
    assert measure.duty_pct(time, fb, 0.35) == pytest.approx(87.5, abs=0.5)
    # the edges read from the phase state are the clock's own, within 0.5 ps
    from_state = deck.fb_edges(time, phase)
    assert from_state[from_state > rises[0] - 1e-12][:rises.size] == pytest.approx(rises,
                                                                                abs=0.5e-12)


def test_fb_edges_from_a_known_phase():
    time = np.linspace(0, 10 * deck.TREF, 1001)
    # divided clock 1 % slow: the total phase is 0.99 fref t - 0.5
    edges = deck.fb_edges(time, -0.01 * deck.FREF * time - 0.5)
    expected = (np.arange(12) + 0.5) / (0.99 * deck.FREF)
    assert edges == pytest.approx(expected[expected < time[-1]], abs=1e-15)


def test_reference_edges_as_pwl():
    text = deck.reference_pwl([1e-9, 1e-9 + deck.TREF], 0.7, 1e-12)
    assert text.startswith("PWL(0 0 9.995000e-10 0 1.000500e-09 0.7000")
    with pytest.raises(spice.SpiceError):
        deck.reference_pwl([1e-9, 1.5e-9], 0.7, 1e-12)


# ---------------------------------------------------------------------------
# Model bench readings
# ---------------------------------------------------------------------------

def test_slips_count_whole_ring_periods():
    time = np.linspace(0, 1e-6, 101)
    ramp = np.linspace(0, 1, 101)
    assert bench.slips(time, 1.5 / 16 * ramp, 16, 0.0, 0.0) == 1
    assert bench.slips(time, -2.2 / 8 * ramp, 8, 0.0, 0.0) == 2
    assert bench.slips(time, 0.9 / 16 * ramp, 16, 0.0, 0.0) == 0


def test_slips_only_after_the_start():
    time = np.linspace(0, 1e-6, 101)
    error = np.where(time < 0.5e-6, 0.5, 0.01)
    assert bench.slips(time, error, 16, 0.5e-6, 0.0) == 0
    assert bench.slips(time, error, 16, 0.0, 0.0) == 8


@pytest.mark.parametrize("error", [np.full(5, np.nan), np.zeros(4)])
def test_slips_refuse_garbled_input(error):
    with pytest.raises(spice.SpiceError):
        bench.slips(np.linspace(0, 1, 5), error, 16, 0.0, 0.0)


def report(*events):
    return logic.Report(events=[logic.Event(time=t, step=s, result=r, band=8, fields=f)
                                for t, s, r, f in events], steps=len(events), failures=0,
                        end=1e-5)


def test_step_failures():
    expect = {"lock": ("ok", None), "ratio_change": ("ok", None)}
    good = report((1e-6, "lock", "ok", {}), (3e-6, "ratio_change", "ok", {}))
    assert bench.step_failures(good, expect) == []
    bad = report((1e-6, "lock", "ok", {}), (3e-6, "ratio_change", "failed", {}))
    assert len(bench.step_failures(bad, expect)) == 1
    missing = report((1e-6, "lock", "ok", {}))
    assert len(bench.step_failures(missing, expect)) == 1


def test_expected_failure_needs_its_reason():
    expect = {"lock": ("failed", "search_failed")}
    right = report((1e-6, "lock", "failed", {"reason": "search_failed"}))
    wrong = report((1e-6, "lock", "failed", {"reason": "timeout"}))
    locked = report((1e-6, "lock", "ok", {}))
    assert bench.step_failures(right, expect) == []
    assert len(bench.step_failures(wrong, expect)) == 1
    assert len(bench.step_failures(locked, expect)) == 1


def test_pending_step_fails():
    expect = {"lock": ("ok", None)}
    pending = report((1e-6, "lock", "ok", {}), (5e-6, "recover", "pending", {}))
    assert len(bench.step_failures(pending, expect)) == 1


def test_unreachable_band_misses_the_target():
    model = deck.nominal()
    band = bench.unreachable(model)
    vmid = 0.5 * model.vdd
    low, high = model.window.lock
    reach = (model.ring.frequency(band, low - vmid), model.ring.frequency(band, high - vmid))
    assert not reach[0] <= 5e9 <= reach[1]


def test_window_margin_takes_the_nearer_tap():
    window = (0.21, 0.49)
    assert bench.window_margin([(0.30, 0.40)], window) == pytest.approx(0.09)
    assert bench.window_margin([(0.30, 0.40), (0.25, 0.45)], window) == pytest.approx(0.04)
    assert bench.window_margin([(0.25, 0.45), (0.30, 0.40)], window) == pytest.approx(0.04)
    assert bench.window_margin([(0.20, 0.30)], window) == pytest.approx(-0.01)


# ---------------------------------------------------------------------------
# Shortened runs and measured bands
# ---------------------------------------------------------------------------

def band_bits(codes, vdd=0.7):
    return [np.array([((code >> k) & 1) * vdd for code in codes]) for k in range(4)]


def test_visits_count_bands_held_long_enough():
    # band 8 (1000) to 7 (0111) passes through 15 and 0 for a few ps each
    time = np.array([0, 10e-9, 10.001e-9, 10.002e-9, 10.003e-9, 20e-9, 30e-9])
    codes = [8, 8, 15, 0, 7, 7, 6]
    assert bench.visited_bands(time, band_bits(codes), 0.7) == {8, 7}
    # a stay of 4 ns counts at the default minimum, not at 4.5 ns
    time = np.array([0, 5e-9, 9e-9, 15e-9])
    assert bench.visited_bands(time, band_bits([3, 4, 5, 5]), 0.7) == {3, 4, 5}
    assert bench.visited_bands(time, band_bits([3, 4, 5, 5]), 0.7, held=4.5e-9) == {3, 5}


@pytest.mark.parametrize("bits", [band_bits([1, 2])[:3],
                                  [np.array([0.0, np.nan])] * 4,
                                  [np.array([0.0])] * 4])
def test_visits_refuse_garbled_bits(bits):
    with pytest.raises(spice.SpiceError):
        bench.visited_bands(np.array([0.0, 1e-9]), bits, 0.7)


def test_unmeasured_visits_name_the_run_and_band():
    found = bench.unmeasured_visits({"a": {8, 9}, "b": {8, 12, 13}}, range(0, 10))
    assert found == {"b": [12, 13]}
    assert bench.unmeasured_visits({"a": {0, 9}}, range(0, 10)) == {}


def test_hold_follows_the_cold_start_lock():
    assert bench.held_for(1.0e-6) == pytest.approx(1.0e-6 + bench.HOLD_MARGIN)
    assert bench.held_for(None) == bench.HOLD
    assert bench.held_for(bench.HOLD) == bench.HOLD


def test_later_cases_hold_by_ratio():
    found = {case.name: case for case in bench.later_cases({8: 3e-6, 16: 1e-6, 12: None})}
    up8, down16 = found["drift_n08_up"], found["drift_n16_down"]
    assert up8.hold == pytest.approx(3e-6 + bench.HOLD_MARGIN)
    assert down16.hold == pytest.approx(1e-6 + bench.HOLD_MARGIN)
    assert up8.length == pytest.approx(up8.hold + bench.RAMP + bench.TAIL)
    # the ramp starts at the hold and runs the specification's 20 us
    assert down16.temps == ((0.0, 125.0), (down16.hold, 125.0), (down16.hold + bench.RAMP, -40.0))
    assert found["bringup_recover"].hold == bench.HOLD
    assert found["bringup_recover"].length == pytest.approx(2 * bench.HOLD)
    recover = bench.later_cases({12: 1.5e-6})[-1]
    assert recover.length == pytest.approx(2 * (1.5e-6 + bench.HOLD_MARGIN))
    assert "Ikick vmid vint PULSE(0 3.000e-05 2.500000e-06" in recover.extra


def test_unreachable_band_only_among_measured():
    model = replace(deck.nominal(), measured_bands=tuple(range(4, 12)))
    band = bench.unreachable(model)
    assert band in range(4, 12)
    vmid, (low, high) = 0.35, model.window.lock
    assert not (model.ring.frequency(band, low - vmid) <= 5e9 <= model.ring.frequency(band, high - vmid))


def test_slow_falling_edge_keeps_its_crossing():
    """fb falls at the high share whatever its falling edge time, and the
    reference falls half a period after it rises."""
    if not deck.OSDI.exists():
        pytest.fail(f"{deck.OSDI} is not built; run make build")
    text = deck.deck(deck.nominal(), deck.Scenario(name="fall", length=20e-9, tfall=50e-12,
                                                   saves=("v(fb)", "v(refa)")))
    assert "tfall=5.000000e-11" in text
    assert "PULSE(0 0.7000" in text and "5.000000e-11 1.574500e-09" in text
    import tempfile
    with tempfile.TemporaryDirectory() as directory:
        spice.run(text, "fall", directory, extra_osdi=[deck.OSDI])
        time, signals = spice.read_wrdata(f"{directory}/fall.dat")
    fb, ref = signals[4], signals[5]
    rises = measure.crossings(time, fb, 0.35, "rise")
    falls = measure.crossings(time, fb, 0.35, "fall")
    falls = falls[falls > rises[0]][:rises.size - 1]
    period = np.diff(rises)
    assert (falls - rises[:-1]) / period == pytest.approx(1 - 2 / 16, abs=2e-3)
    ref_rises = measure.crossings(time, ref, 0.35, "rise")
    ref_falls = measure.crossings(time, ref, 0.35, "fall")
    held = ref_falls[:ref_rises.size] - ref_rises[:ref_falls.size]
    assert np.median(held) == pytest.approx(0.5 * deck.TREF, abs=0.1e-12)
    assert held == pytest.approx(0.5 * deck.TREF, abs=5e-12)


# ---------------------------------------------------------------------------
# Runs that end after their last lock
# ---------------------------------------------------------------------------

def test_plain_run_has_no_stop():
    text = deck.deck(deck.nominal(), deck.Scenario(name="s", length=1e-6))
    assert "\nrun\n" in text and "stop when" not in text and "land=0" in text


def test_run_stops_at_each_condition_in_turn():
    scenario = deck.Scenario(name="s", length=5e-6, until=("v(a) > 0.5", "v(a) < 0.5"),
                             after=100e-9, land=True)
    text = deck.deck(deck.nominal(), scenario)
    first, second = text.index("stop when v(a) > 0.5"), text.index("stop when v(a) < 0.5")
    last = text.index("stop when time > $&stop_at")
    assert first < text.index("\nrun\n") < second < last < text.index("print run_end")
    assert text.count("resume") == 2 and "let stop_at = run_end + 1.000000e-07" in text
    # a condition never met leaves the run at its full length, with no resume
    assert text.count("if run_end < 4.999999995e-06") == 2
    assert "land=1" in text


def test_ring_knows_the_reference_rise():
    text = deck.deck(deck.nominal(), deck.Scenario(name="s", length=1e-6, land=True))
    pulse = text.split("Vref    refa    0  PULSE(0 ")[1].split()[1]
    assert f"land=1 tref0={pulse}" in text
    edges = deck.deck(deck.nominal(), deck.Scenario(name="s", length=1e-6, land=True,
                                                   ref_edges=(3e-9, 6.2e-9)))
    assert "land=1 tref0=-1" in edges


def test_cold_starts_end_after_their_last_lock():
    found = {case.name: case for case in bench.cases(deck.nominal())}
    assert found["lock_n08"].until == (bench.LOCKED, bench.SETTLED)
    assert found["lock_n16"].timed and not found["lock_n16_change"].timed
    assert bench.scenario(found["lock_n12"], deck.nominal()).settle == bench.MONITOR
    assert not bench.scenario(found["lock_n16_change"], deck.nominal()).settle
    assert found["lock_n16_change"].until == (bench.LOCKED, bench.UNLOCKED, bench.LOCKED)
    assert found["bringup_override"].until == (bench.FAILED,)
    assert "[failed] [failed_a]" in found["bringup_override"].extra
    later = {case.name: case for case in bench.later_cases({8: 3e-6, 16: 1e-6, 12: 1.5e-6})}
    assert later["bringup_recover"].until == (bench.LOCKED, bench.UNLOCKED, bench.LOCKED)
    assert all(not case.until for name, case in later.items() if name.startswith("drift"))
    assert bench.scenario(found["lock_n08"], deck.nominal()).land
