# ---------------------------------------------------------------------------
# test_bench_pump.py  Pump current, charge and phase measures of the pump bench
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import pump
from tarvik import spice
from synthetic import VDD, PS, NS, NAN, GARBLED, pulses, corner_at, write_wrdata


def test_pump_current_with_resistor_share():
    voltage = np.array([0.21, 0.35, 0.49])
    vmid = np.full(3, 0.35)
    share = (voltage - vmid) / 12e3
    # up drives 25 uA into the node, down pulls 24 uA out of it
    up = pump.pump_current(voltage, 25e-6 - share, vmid, "up", 12e3)
    down = pump.pump_current(voltage, -24e-6 - share, vmid, "down", 12e3)
    assert up * 1e6 == pytest.approx([25.0] * 3, abs=1e-9)
    assert down * 1e6 == pytest.approx([24.0] * 3, abs=1e-9)


def test_pump_current_without_resistor():
    voltage = np.array([0.21, 0.49])
    current = pump.pump_current(voltage, [-6e-6, -6e-6], [0.35, 0.35], "down")
    assert current * 1e6 == pytest.approx([6.0, 6.0], abs=1e-9)


def test_pump_current_unknown_state_raises():
    with pytest.raises(GARBLED):
        pump.pump_current([0.35], [25e-6], [0.35], "upp")


@pytest.mark.parametrize("up, down", [
    ([3.3, 3.1, 3.0], [3.0, 3.0, 3.0]),
    ([3.0, 3.0, 3.0], [3.0, 3.1, 3.3]),
])
def test_mismatch_takes_the_worst_point(up, down):
    assert pump.mismatch_pct(up, down) == pytest.approx(0.3 / 3.15 * 100, abs=1e-9)


@pytest.mark.parametrize("up, down", [
    ([1.0], [1.0, 2.0]), ([], []), ([-3.0, -3.0], [-3.0, -3.0]),
    ([3.0, NAN], [3.0, 3.0]),
])
def test_mismatch_garbled_raises(up, down):
    with pytest.raises(GARBLED):
        pump.mismatch_pct(up, down)


def test_at_level_interpolates():
    voltage = np.linspace(0.21, 0.49, 9)
    current = 25e-6 + 10e-6 * (voltage - 0.35)
    assert pump.at_level(voltage, current, 0.3625) * 1e6 == pytest.approx(25.125, abs=1e-9)


@pytest.mark.parametrize("case", [
    "outside", "empty", "mismatched", "nan_level", "nan_current",
])
def test_at_level_garbled_raises(case):
    voltage = np.linspace(0.21, 0.49, 9)
    current = np.full(9, 25e-6)
    level = 0.35
    if case == "outside":
        level = 0.5
    elif case == "empty":
        voltage, current = voltage[:0], current[:0]
    elif case == "mismatched":
        current = current[:-1]
    elif case == "nan_level":
        level = NAN
    else:
        current[4] = NAN
    with pytest.raises(GARBLED):
        pump.at_level(voltage, current, level)


def preset_record(start=1 * NS, tau=2 * NS):
    time = np.linspace(0, 20 * NS, 2001)
    vint = 0.35 + 0.14 * np.exp(-np.clip(time - start, 0, None) / tau)
    return time, vint


@pytest.mark.parametrize("tau", [2 * NS, 4 * NS])
def test_preset_settle_time(tau):
    time, vint = preset_record(tau=tau)
    expected = tau * math.log(0.14 / 5e-3)
    assert pump.settle_time(time, vint, 0.35, 5e-3, 1 * NS) / NS == pytest.approx(
        expected / NS, abs=0.011)


def test_preset_settle_from_below():
    time, vint = preset_record()
    assert pump.settle_time(time, 0.7 - vint, 0.35, 5e-3, 1 * NS) / NS == pytest.approx(
        2 * math.log(0.14 / 5e-3), abs=0.011)


@pytest.mark.parametrize("case", [
    "unsettled", "never_outside", "empty", "mismatched", "nan",
])
def test_preset_settle_garbled_raises(case):
    time, vint = preset_record()
    if case == "unsettled":
        time, vint = time[:300], vint[:300]
    elif case == "never_outside":
        vint = np.full_like(time, 0.35)
    elif case == "empty":
        time, vint = time[:0], vint[:0]
    elif case == "mismatched":
        vint = vint[:-1]
    else:
        vint[-500:] = NAN
    with pytest.raises(GARBLED):
        pump.settle_time(time, vint, 0.35, 5e-3, 1 * NS)


def charge_record(drift):
    """40 ps of 3 uA from the pump (120 aC) while vmid drifts by DRIFT."""
    time = np.linspace(0, 3.2 * NS, 3201)
    pumped = 3e-6 * np.clip(np.interp(time, [1.0 * NS, 1.001 * NS, 1.04 * NS, 1.041 * NS],
                                      [0.0, 1.0, 1.0, 0.0]), 0, 1)
    vmid = 0.35 + drift * time / time[-1]
    # Cint from the held vint to vmid takes -Cint dvmid/dt, so the source gets the rest
    hold = pumped + 7.5e-12 * np.gradient(vmid, time)
    return time, hold, vmid


@pytest.mark.parametrize("drift", [10e-6, -10e-6, 0.0])
def test_cycle_charge_with_vmid_drift(drift):
    time, hold, vmid = charge_record(drift)
    charge = pump.cycle_charge(time, hold, vmid, 0.0, 3.2 * NS, 7.5e-12)
    assert charge * 1e18 == pytest.approx(120.0, abs=1.0)


def test_cycle_charge_window_edges():
    time, hold, vmid = charge_record(0.0)
    assert pump.cycle_charge(time, hold, vmid, 1.02 * NS, 3.2 * NS, 7.5e-12) * 1e18 == \
        pytest.approx(61.5, abs=0.5)


@pytest.mark.parametrize("case", [
    "few_samples", "empty", "mismatched", "nan_current", "nan_vmid",
])
def test_cycle_charge_garbled_raises(case):
    time, hold, vmid = charge_record(0.0)
    window = (0.0, 3.2 * NS)
    if case == "few_samples":
        window = (1.0 * NS, 1.005 * NS)
    elif case == "empty":
        time, hold, vmid = time[:0], hold[:0], vmid[:0]
    elif case == "mismatched":
        hold = hold[:-1]
    elif case == "nan_current":
        hold[1020] = NAN
    else:
        vmid[-1] = NAN
    with pytest.raises(GARBLED):
        pump.cycle_charge(time, hold, vmid, *window, 7.5e-12)


@pytest.mark.parametrize("zero", [1.5, -2.0])
def test_zero_offset_of_rising_charge(zero):
    offsets = list(pump.OFFSETS_PS)
    charges = [3e-18 * (offset - zero) for offset in offsets]
    assert pump.zero_offset(offsets, charges) == pytest.approx(zero, abs=1e-9)


def test_zero_offset_between_unequal_slopes():
    # 2 aC/ps below zero offset, 6 aC/ps above it
    assert pump.zero_offset([0.0, -10.0, 10.0], [-5e-18, -25e-18, 55e-18]) == pytest.approx(
        5.0 / 6.0, abs=1e-9)
    assert pump.zero_offset([0.0, -10.0, 10.0], [5e-18, -15e-18, 65e-18]) == pytest.approx(
        -2.5, abs=1e-9)


@pytest.mark.parametrize("offsets, charges", [
    ([0.0, -10.0, 10.0], [-4.5e-18, 25.5e-18, -34.5e-18]),
    ([0.0, -10.0, 10.0], [40e-18, 10e-18, 70e-18]),
    ([0.0, -10.0, 10.0], [-40e-18, -70e-18, -10e-18]),
    ([], []),
    ([0.0, -10.0, 10.0], [-5e-18, -25e-18]),
    ([0.0, -10.0, 10.0], [-5e-18, -25e-18, 55e-18, 60e-18]),
    ([0.0, -10.0, 10.0], [NAN, -25e-18, 55e-18]),
])
def test_zero_offset_garbled_raises(offsets, charges):
    with pytest.raises(GARBLED):
        pump.zero_offset(offsets, charges)


def pfd_record(up_rise, up_fall, down_rise, down_fall):
    """One up and down pair as given, then a second pair 400 ps later with
    a 25 ps overlap."""
    time = np.arange(0.0, 1 * NS, 0.1 * PS)
    return (time, pulses(time, [up_rise * PS, 600 * PS], [up_fall * PS, 650 * PS]),
            pulses(time, [down_rise * PS, 625 * PS], [down_fall * PS, 675 * PS]))


@pytest.mark.parametrize("edges, width", [
    ((200, 250, 210, 260), 40.0),
    ((210, 260, 200, 250), 40.0),
    ((200, 300, 210, 230), 20.0),
    ((200, 240, 210, 270), 30.0),
])
def test_overlap_width(edges, width):
    time, up, down = pfd_record(*edges)
    assert pump.overlap(time, up, down, VDD / 2, 0.0, 1 * NS) / PS == pytest.approx(
        width, abs=0.05)


def test_overlap_garbled_raises():
    time = np.arange(0.0, 1 * NS, 0.1 * PS)
    up = pulses(time, [200 * PS], [250 * PS])
    with pytest.raises(spice.SpiceError):
        pump.overlap(time, up, pulses(time, [260 * PS], [300 * PS]), VDD / 2, 0.0, 1 * NS)
    with pytest.raises(spice.SpiceError):
        pump.overlap(time, pulses(time, [200 * PS], [2 * NS]),
                     pulses(time, [210 * PS], [2 * NS]), VDD / 2, 0.0, 1 * NS)
    down = pulses(time, [210 * PS], [260 * PS])
    with pytest.raises(spice.SpiceError):
        pump.overlap(time, up, down, VDD / 2, 0.3 * NS, 1 * NS)
    with pytest.raises(GARBLED):
        pump.overlap(time, up[:-1], down, VDD / 2, 0.0, 1 * NS)
    up[3000] = NAN
    with pytest.raises(GARBLED):
        pump.overlap(time, up, down, VDD / 2, 0.0, 1 * NS)


@pytest.mark.parametrize("rise_skew, fall_skew", [(3.0, 1.0), (1.0, 3.0), (-3.0, 1.0)])
def test_skew_takes_worst_edge(rise_skew, fall_skew):
    time = np.arange(0.0, 1 * NS, 0.1 * PS)
    true = pulses(time, [200 * PS], [250 * PS])
    complement = VDD - pulses(time, [(200 + rise_skew) * PS], [(250 + fall_skew) * PS])
    assert pump.skew(time, true, complement, VDD / 2, 0.0, 1 * NS) / PS == pytest.approx(
        3.0, abs=0.05)


def test_skew_without_edges_raises():
    time = np.arange(0.0, 1 * NS, 0.1 * PS)
    true = pulses(time, [200 * PS], [250 * PS])
    with pytest.raises(spice.SpiceError):
        pump.skew(time, true, VDD - true, VDD / 2, 0.5 * NS, 1 * NS)


def test_measured_cycles_follow_the_offsets():
    measured, offsets = pump.schedule()
    assert [offset for offset, _ in measured] == list(pump.OFFSETS_PS)
    assert [offsets[cycle] for _, cycle in measured] == list(pump.OFFSETS_PS)
    start, stop = pump.window(measured[0][1])
    reference = (pump.START_NS + measured[0][1] * pump.TREF_NS) * NS
    assert (reference - start) / NS == pytest.approx(0.25 * pump.TREF_NS, abs=1e-9)
    assert (stop - start) / NS == pytest.approx(pump.TREF_NS, abs=1e-9)


# ---------------------------------------------------------------------------
# Charge gain through the reset pulse
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("offsets, charges", [
    ((0.0, -10.0, 10.0), (2e-18, -48e-18, 52e-18)),
    ((10.0, 0.0, -10.0), (52e-18, 2e-18, -48e-18)),
])
def test_charge_gain_full_pumps(offsets, charges):
    # 5 uA through both edges gives 50 aC per 10 ps
    assert pump.charge_gain(offsets, charges, 5e-6) == pytest.approx(1.0, abs=1e-9)
    assert pump.charge_gain(offsets, charges, 2.5e-6) == pytest.approx(2.0, abs=1e-9)


def test_charge_gain_sees_a_dead_zone():
    # pumps that stay off for the first 6 ps of each extra pulse
    gain = pump.charge_gain((0.0, -10.0, 10.0), (0.0, -20e-18, 20e-18), 5e-6)
    assert gain == pytest.approx(0.4, abs=1e-9)


def test_charge_gain_sign_follows_the_charge():
    gain = pump.charge_gain((0.0, -10.0, 10.0), (0.0, 50e-18, -50e-18), 5e-6)
    assert gain == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("offsets, charges, current", [
    ((0.0, -10.0), (0.0, -5e-17, 5e-17), 5e-6),
    ((0.0,), (0.0,), 5e-6),
    ((0.0, -10.0, 10.0), (0.0, NAN, 5e-17), 5e-6),
    ((0.0, -10.0, 10.0), (0.0, -5e-17, 5e-17), 0.0),
    ((0.0, -10.0, 10.0), (0.0, -5e-17, 5e-17), -5e-6),
    ((0.0, -10.0, 10.0), (0.0, -5e-17, 5e-17), NAN),
    ((5.0, 5.0), (0.0, 1e-17), 5e-6),
])
def test_charge_gain_garbled_raises(offsets, charges, current):
    with pytest.raises(GARBLED):
        pump.charge_gain(offsets, charges, current)


# ---------------------------------------------------------------------------
# Worst cases and figures
# ---------------------------------------------------------------------------
def pair_record(up_skew, down_skew):
    """up and dn pulses, each complement's opposite edges late by its skew in ps."""
    time = np.arange(0.0, 1 * NS, 0.1 * PS)
    up = pulses(time, [200 * PS], [250 * PS])
    down = pulses(time, [210 * PS], [260 * PS])
    upb = VDD - pulses(time, [(200 + up_skew) * PS], [(250 + up_skew) * PS])
    downb = VDD - pulses(time, [(210 + down_skew) * PS], [(260 + down_skew) * PS])
    return time, up, upb, down, downb


@pytest.mark.parametrize("up_skew, down_skew", [(1.0, 2.5), (2.5, 1.0), (-2.5, 1.0)])
def test_pair_skew_takes_the_worse_pair(up_skew, down_skew):
    time, up, upb, down, downb = pair_record(up_skew, down_skew)
    assert pump.pair_skew(time, up, upb, down, downb, VDD / 2, 0.0, 1 * NS) / PS == \
        pytest.approx(2.5, abs=0.05)


def test_pair_skew_without_a_pair_raises():
    time, up, upb, down, downb = pair_record(1.0, 2.5)
    with pytest.raises(spice.SpiceError):
        pump.pair_skew(time, up, upb, np.zeros_like(down), downb, VDD / 2, 0.0, 1 * NS)


def write_sweeps(directory, mismatched_code):
    """Pump sweeps with up 25 uA against down 24 uA at MISMATCHED_CODE and
    equal currents at the other code."""
    voltage = np.linspace(0.21, 0.49, pump.SWEEP_POINTS)
    vmid = np.full(voltage.size, 0.35)
    for name in ("prop", "int"):
        share = (voltage - vmid) / pump.RPROP if name == "prop" else 0.0
        for code in pump.CODES:
            down = 24e-6 if code == mismatched_code else 25e-6
            sources = {"up": 25e-6 - share, "down": -down - share}
            for state, source in sources.items():
                write_wrdata(directory / f"{name}_{state}_c{code}.dat", voltage,
                             np.full(voltage.size, 1.0) * source, vmid)


@pytest.mark.parametrize("mismatched_code", pump.CODES)
def test_currents_take_the_worst_code(tmp_path, mismatched_code):
    write_sweeps(tmp_path, mismatched_code)
    result = pump.currents(corner_at(tmp_path), tmp_path)
    for name in ("prop", "int"):
        assert result[f"{name}_mismatch"] == pytest.approx(1.0 / 24.5 * 100, abs=1e-6)
    assert result["int_c3"] * 1e6 == pytest.approx(
        24.5 if mismatched_code == 3 else 25.0, abs=1e-6)


def test_currents_missing_sweep_raises(tmp_path):
    write_sweeps(tmp_path, 3)
    (tmp_path / "int_down_c7.dat").unlink()
    with pytest.raises(spice.SpiceError):
        pump.currents(corner_at(tmp_path), tmp_path)


PUMP = {"prop_c3": 25e-6, "prop_c7": 50e-6, "int_c3": 3e-6, "int_c7": 6e-6,
        "prop_mismatch": 1.5, "int_mismatch": 2.5}
STATIC = {"offsets": [1.0, -3.0, 2.0], "widths": [30e-12, 46e-12, 41e-12],
          "spreads": [1.2e-12, 0.8e-12, 1.85e-12], "gains": [1.07, 1.065, 1.10]}


def static_figures(**changes):
    measured = {key: list(value) for key, value in STATIC.items()}
    measured.update(changes)
    return pump.figures(PUMP, 11.1e-9, measured["offsets"], measured["widths"],
                        measured["spreads"], measured["gains"])


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_run_in_either_order(order):
    found = static_figures(**{key: value[::order] for key, value in STATIC.items()})
    assert found["reset_ps"] == pytest.approx(46.0, abs=1e-9)
    assert found["reset_min_ps"] == pytest.approx(30.0, abs=1e-9)
    assert found["pfd_skew_ps"] == pytest.approx(1.85, abs=1e-9)
    assert found["gain_pct_min"] == pytest.approx(106.5, abs=1e-9)
    assert found["static_error_ps"] == pytest.approx(3.0, abs=1e-12)
    assert found["preset_ns"] == pytest.approx(11.1, abs=1e-9)
    assert found["ii_ua_c7"] == pytest.approx(6.0, abs=1e-9)
    assert found["ip_mismatch_pct"] == 1.5 and found["ii_mismatch_pct"] == 2.5


def test_figures_keep_the_sign_of_a_reversed_gain():
    found = static_figures(gains=[1.07, -0.4, 1.1])
    assert found["gain_pct_min"] == pytest.approx(-40.0, abs=1e-9)


@pytest.mark.parametrize("changes", [
    {"widths": [30e-12, None, 41e-12]}, {"widths": [30e-12, NAN, 41e-12]},
    {"widths": []}, {"widths": [30e-12, -46e-12, 41e-12]},
    {"spreads": [1.2e-12, None, 1.85e-12]}, {"spreads": [1.2e-12, -2e-12, 1.0e-12]},
    {"spreads": [float("inf"), 1e-12, 1e-12]},
    {"gains": [1.07, NAN, 1.1]}, {"gains": [None, 1.065, 1.1]},
    {"offsets": [1.0, None, 2.0]}, {"offsets": [1.0, NAN, 2.0]}, {"offsets": []},
])
def test_figures_with_a_dead_run_raise(changes):
    with pytest.raises(spice.SpiceError):
        static_figures(**changes)


@pytest.mark.parametrize("key", list(PUMP))
def test_figures_without_a_pump_current_raise(key):
    for broken in ({k: v for k, v in PUMP.items() if k != key}, {**PUMP, key: NAN}):
        with pytest.raises(spice.SpiceError):
            pump.figures(broken, 11.1e-9, *STATIC.values())


@pytest.mark.parametrize("preset_time", [None, NAN, -1e-9])
def test_figures_without_a_preset_time_raise(preset_time):
    with pytest.raises(spice.SpiceError):
        pump.figures(PUMP, preset_time, *STATIC.values())


# ---------------------------------------------------------------------------
# Static decks shared with the mismatch bench
# ---------------------------------------------------------------------------
def test_schedule_with_other_offsets_and_settling():
    measured, offsets = pump.schedule((0.0, -15.0, 40.0), (2, 0, 1))
    assert measured == [(0.0, 2), (-15.0, 3), (40.0, 5)]
    assert offsets == [0.0, 0.0, 0.0, -15.0, 40.0, 40.0, 40.0]
    assert pump.static_stop_ns((0.0, -15.0, 40.0), (2, 0, 1)) == pytest.approx(
        pump.START_NS + 5.75 * pump.TREF_NS + 0.1, abs=1e-9)


def test_static_deck_is_the_circuit_with_its_run(tmp_path):
    corner = corner_at(tmp_path)
    deck = pump.static_deck(corner, 7, 0.7)
    assert deck.startswith(pump.static_circuit(corner, 7, 0.7))
    assert "chgtol=1e-18" in deck
    assert f"tran 1p {pump.static_stop_ns():.4f}n 0 20p" in deck
    assert f".include {corner.netlist}" in deck


def test_static_circuit_takes_its_own_preamble_and_offsets(tmp_path):
    corner = corner_at(tmp_path)
    text = pump.static_circuit(corner, 3, 0.3, ".option seed=5\n", 3e-17,
                               (0.0, 40.0), (1, 0))
    lines = text.splitlines()
    assert lines[1] == ".option seed=5"
    assert "chgtol=3e-17" in text and f".include {corner.netlist}" not in text
    assert ".control" not in text
    fb = next(line for line in lines if line.startswith("Vfb"))
    assert f"{pump.START_NS + 2 * pump.TREF_NS + 0.04:.6f}n 0" in fb


def test_zero_offset_takes_a_charge_that_levels_off_far_from_the_zero():
    offsets = [-40.0, -15.0, 0.0, 15.0, 40.0]
    charges = [-3.99e-17, -1.85e-17, 3.88e-17, 9.84e-17, 9.08e-17]
    expected = -15.0 + 1.85 / (1.85 + 3.88) * 15.0
    assert pump.zero_offset(offsets, charges) == pytest.approx(expected)
    assert pump.zero_offset(offsets[::-1], charges[::-1]) == pytest.approx(expected)


@pytest.mark.parametrize("charges", [
    [-4e-17, -2e-17, 3e-17, 2.5e-17, 9e-17],
    [-4e-17, -1e-17, -2e-17, 3e-17, 9e-17],
    [-4e-17, 2e-17, -1e-17, 3e-17, 9e-17],
])
def test_zero_offset_refuses_a_charge_that_falls_beside_the_zero(charges):
    with pytest.raises(spice.SpiceError):
        pump.zero_offset([-40.0, -15.0, 0.0, 15.0, 40.0], charges)
