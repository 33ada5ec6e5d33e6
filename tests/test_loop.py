# ---------------------------------------------------------------------------
# test_loop.py  Closed-form loop and step-trace measures
# ---------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest

from model import loop


def integrator(k):
    return lambda f: k / (2j * np.pi * np.asarray(f, dtype=float))


def delayed_integrator(k, delay):
    return lambda f: integrator(k)(f) * np.exp(-2j * np.pi * np.asarray(f, dtype=float) * delay)


# ---------------------------------------------------------------------------
# Frequency-domain measures
# ---------------------------------------------------------------------------

def test_first_order_bandwidth():
    k = 2 * np.pi * 8e6
    assert loop.bandwidth(integrator(k)) == pytest.approx(8e6, rel=1e-6)
    assert loop.crossover(integrator(k)) == pytest.approx(8e6, rel=1e-6)


def test_bandwidth_doubles_with_gain():
    k = 2 * np.pi * 5e6
    assert loop.bandwidth(integrator(2 * k)) == pytest.approx(2 * loop.bandwidth(integrator(k)),
                                                             rel=1e-6)


def test_phase_margin_of_delayed_integrator():
    # K/s with a delay crosses at K and loses K·delay radians there
    k = 2 * np.pi * 10e6
    delay = math.radians(30) / k
    assert loop.phase_margin(delayed_integrator(k, delay)) == pytest.approx(60.0, abs=1e-4)


def test_phase_margin_below_zero():
    k = 2 * np.pi * 10e6
    delay = math.radians(120) / k
    assert loop.phase_margin(delayed_integrator(k, delay)) == pytest.approx(-30.0, abs=1e-4)


def test_dual_path_reduces_to_first_order():
    # huge Cint and tiny Cp leave Ip·R·Kp/(N·s)
    p = loop.LoopParameters(ip=50e-6, ii=1e-12, r=12e3, cp=1e-21, cint=1.0, kp=1e9, ki=1e9,
                            n=16, fref=312.5e6, delay=0.0)
    expected = 50e-6 * 12e3 * 1e9 / 16 / (2 * np.pi)
    assert loop.bandwidth(loop.open_loop(p)) == pytest.approx(expected, rel=1e-4)


def test_zero_and_ripple_pole():
    p = loop.nominal()
    assert loop.zero_frequency(p) == pytest.approx(6e-6 * 7e9 / (2 * np.pi * 7.5e-12 * 0.6 * 1e9))
    assert loop.ripple_pole(p) == pytest.approx(1 / (2 * np.pi * 12e3 * 0.37e-12))


@pytest.mark.parametrize("field", ["ip", "kp", "ki", "cint", "n"])
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_garbled_parameters_raise(field, value):
    values = dict(ip=50e-6, ii=6e-6, r=12e3, cp=0.37e-12, cint=7.5e-12, kp=1e9, ki=7e9,
                  n=16, fref=312.5e6)
    values[field] = value
    with pytest.raises(ValueError):
        loop.LoopParameters(**values)


def test_bad_pump_code_raises():
    with pytest.raises(ValueError):
        loop.pump_currents(8, 3)


def test_response_that_never_crosses_raises():
    with pytest.raises(ValueError):
        loop.crossover(lambda f: np.full_like(np.asarray(f, dtype=float), 1e3))
    with pytest.raises(ValueError):
        loop.bandwidth(lambda f: np.full_like(np.asarray(f, dtype=float), np.nan, dtype=complex))


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------

def test_step_error_of_first_order_loop():
    p = loop.LoopParameters(ip=50e-6, ii=1e-12, r=12e3, cp=1e-21, cint=1.0, kp=1e9, ki=1e9,
                            n=16, fref=312.5e6, delay=0.0)
    rate = 50e-6 * 12e3 * 1e9 / 16
    times = np.linspace(0, 200e-9, 201)
    error = loop.step_error(p, times, 320.0)
    assert error == pytest.approx(320.0 * np.exp(-rate * times), abs=0.05)


# ---------------------------------------------------------------------------
# Trace measures
# ---------------------------------------------------------------------------

def test_settling_of_exponential():
    times = np.linspace(0, 1e-6, 100001)
    error = 100.0 * np.exp(-times / 50e-9)
    assert loop.settling_time(times, error, 2.0, 0.0) == pytest.approx(50e-9 * np.log(50),
                                                                     abs=2e-11)


def test_settling_measured_from_final_value():
    times = np.linspace(0, 1e-6, 100001)
    error = 5.0 + 100.0 * np.exp(-times / 50e-9)
    assert loop.settling_time(times, error, 2.0, 5.0) == pytest.approx(50e-9 * np.log(50),
                                                                     abs=2e-11)


def test_unsettled_trace_raises():
    times = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        loop.settling_time(times, 10.0 * np.cos(times * 1e8), 2.0, 0.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_overshoot_opposite_the_step(sign):
    times = np.linspace(0, 1e-6, 10001)
    tau, omega = 100e-9, 2 * np.pi / 400e-9
    error = sign * 300.0 * np.exp(-times / tau) * np.cos(omega * times)
    trough = (np.pi - np.arctan(1 / (omega * tau))) / omega
    expected = -300.0 * np.exp(-trough / tau) * np.cos(omega * trough)
    assert loop.overshoot(times, error, 0.0) == pytest.approx(expected, rel=1e-3)


def test_final_error_takes_the_tail():
    times = np.linspace(0, 1e-6, 1001)
    error = np.where(times < 0.9e-6, 50.0, -1.5)
    assert loop.final_error(times, error, 64e-9) == pytest.approx(-1.5)


@pytest.mark.parametrize("error", [np.array([1.0, np.nan, 0.0]), np.array([1.0, 0.0])])
def test_garbled_trace_raises(error):
    with pytest.raises(ValueError):
        loop.overshoot(np.array([0.0, 1.0, 2.0]), error, 0.0)


# ---------------------------------------------------------------------------
# Per-cycle loop
# ---------------------------------------------------------------------------

TT = loop.LoopParameters(ip=49.47e-6, ii=6.14e-6, r=12e3, cp=372.7e-15, cint=7.503e-12,
                         kp=1.088e9, ki=6.806e9, n=16, fref=312.5e6)
ADVANCE = 0.01 * TT.tref


def test_cycle_errors_take_the_first_correction_from_both_paths():
    errors = loop.cycle_errors(TT, np.full(3, ADVANCE))
    tau = TT.r * TT.cp
    proportional = TT.kp * TT.ip * TT.r * (1 - math.exp(-TT.tref / tau))
    integral = TT.ki * TT.ii * TT.tref / TT.cint
    assert errors[0] == ADVANCE
    assert errors[1] == pytest.approx(ADVANCE * (1 - TT.tref / TT.n * (proportional + integral)),
                                      rel=1e-12)


def test_cycle_errors_carry_the_proportional_charge_over():
    """With the integral path gone, the second correction still holds the
    first pulse's charge, decayed over one period."""
    p = loop.LoopParameters(ip=TT.ip, ii=1e-20, r=TT.r, cp=TT.cp, cint=1.0, kp=TT.kp,
                            ki=1e-20, n=16, fref=TT.fref)
    errors = loop.cycle_errors(p, np.full(3, ADVANCE))
    tau = p.r * p.cp
    share = p.kp * p.ip * p.r * (1 - math.exp(-p.tref / tau)) * p.tref / p.n
    assert errors[2] == pytest.approx(errors[1] * (1 - share) - errors[0] * share
                                      * math.exp(-p.tref / tau), rel=1e-9)


def test_cycle_errors_follow_the_sign_of_the_lead():
    up = loop.cycle_errors(TT, np.full(20, ADVANCE))
    down = loop.cycle_errors(TT, np.full(20, -ADVANCE))
    assert np.all(np.diff(up[:6]) < 0)
    assert down == pytest.approx(-up, rel=1e-12)
    assert np.all(loop.cycle_errors(TT, np.zeros(8)) == 0)


def test_cycle_errors_settle_to_zero_after_a_step():
    errors = loop.cycle_errors(TT, np.full(400, 0.1 * TT.tref))
    assert abs(errors[-1]) < 1e-15
    assert np.min(errors) < -30e-12


@pytest.mark.parametrize("lead", [np.array([]), np.array([1e-12, np.nan]),
                                  np.zeros((2, 2))])
def test_cycle_errors_of_a_garbled_lead_raise(lead):
    with pytest.raises(ValueError):
        loop.cycle_errors(TT, lead)


# ---------------------------------------------------------------------------
# Ring gains fitted to the cycles after an advance
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kp, ki", [(1.088e9, 6.806e9), (0.82e9, 5.1e9), (1.36e9, 8.5e9)])
def test_fit_recovers_the_gains_of_a_synthetic_record(kp, ki):
    truth = replace(TT, kp=kp, ki=ki)
    record = loop.advance_errors(truth, ADVANCE, 6)
    found = loop.fit_gains(TT, record, ADVANCE)
    assert found["kp"] == pytest.approx(kp, rel=1e-6)
    assert found["ki"] == pytest.approx(ki, rel=1e-5)
    assert found["residual"] < 1e-20


def test_fit_of_a_mirrored_record_finds_the_same_gains():
    truth = replace(TT, kp=0.9e9, ki=6.0e9)
    record = loop.advance_errors(truth, -ADVANCE, 6)
    found = loop.fit_gains(TT, record, -ADVANCE)
    assert (found["kp"], found["ki"]) == (pytest.approx(0.9e9, rel=1e-6),
                                         pytest.approx(6.0e9, rel=1e-5))


def test_fit_reports_ki_sensitivity_with_kp_held_above_kp_refitted():
    record = loop.advance_errors(TT, ADVANCE, 6)
    found = loop.fit_gains(replace(TT, kp=1.2e9), record, ADVANCE)
    assert found["ki_held"] > 3 * found["ki_refitted"] > 0
    assert found["kp_refitted"] < found["kp"]


def test_fit_residual_of_a_disturbed_record():
    record = loop.advance_errors(TT, ADVANCE, 6)
    record[3] += 0.5e-12
    found = loop.fit_gains(TT, record, ADVANCE)
    assert 0.05e-12 < found["residual"] < 0.5e-12


@pytest.mark.parametrize("case", ["dead", "flat", "rising", "opposite", "short", "nan",
                                  "no advance"])
def test_fit_refuses_a_record_that_does_not_move(case):
    record = loop.advance_errors(TT, ADVANCE, 6)
    advance = ADVANCE
    if case == "dead":
        record = np.zeros(6)
    elif case == "flat":
        record = np.full(6, ADVANCE)
    elif case == "rising":
        record = ADVANCE * (1 + 0.05 * np.arange(6))
    elif case == "opposite":
        record = -record
    elif case == "short":
        record = record[:3]
    elif case == "nan":
        record[4] = np.nan
    else:
        advance = 0.0
    with pytest.raises(ValueError):
        loop.fit_gains(TT, record, advance)


# ---------------------------------------------------------------------------
# Sampling delay of the closed form
# ---------------------------------------------------------------------------

def test_closed_form_without_delay_follows_the_per_cycle_loop_best():
    misfit = loop.delay_misfit(loop.nominal(), 0.1 * TT.tref, 300, (0.0, 0.5, 1.0))
    assert misfit[0.0] < misfit[0.5] < misfit[1.0]
    assert misfit[0.0] < 3e-12


def test_fit_of_kp_alone_keeps_the_starting_ki():
    truth = replace(TT, kp=0.9e9)
    record = loop.advance_errors(truth, ADVANCE, 6)
    found = loop.fit_gains(replace(TT, ki=8.0e9), record, ADVANCE)
    assert found["ki"] == pytest.approx(TT.ki, rel=1e-5)
    exact = loop.fit_gains(TT, record, ADVANCE)
    assert exact["kp_alone"] == pytest.approx(0.9e9, rel=1e-6)
    assert exact["kp_alone_residual"] < 1e-20
    assert found["kp_alone_residual"] > 1e-14
