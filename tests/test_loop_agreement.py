# ---------------------------------------------------------------------------
# test_loop_agreement.py  Agreement figures of the loop bench
# ---------------------------------------------------------------------------

from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from benches import loop_agreement
from model import agreement, deck, loop
from synthetic_ring import ring_waves
from tarvik.spice import SpiceError

TREF    = 3.2e-9
ADVANCE = 32e-12


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
def step_record(first=1e-9, count=175):
    """Per-cycle error of a damped loop after a 320 ps step."""
    k = np.arange(count)
    errors = 320e-12 * np.exp(-k / 15) * np.cos(2 * np.pi * k / 40)
    return first + TREF * k, errors


def advance_record(scale=1.0, drift=0.0):
    """Eleven cycles, the advance at cycle 5, with a steady drift a cycle."""
    k = np.arange(11)
    response = np.where(k >= 5, ADVANCE * scale * np.exp(-(k - 5) / 5.0), 0.0)
    return 1.4e-12 + drift * k + response


# ---------------------------------------------------------------------------
# Step figures
# ---------------------------------------------------------------------------
def test_equal_step_records_agree():
    cycles, errors = step_record()
    transistor = loop_agreement.step_figures(cycles, errors)
    model = loop_agreement.step_figures(cycles, errors.copy())
    assert agreement.difference_pct(model["overshoot"], transistor["overshoot"]) == 0
    assert agreement.difference_pct(model["settling"], transistor["settling"]) == 0


def test_larger_overshoot_by_a_quarter():
    cycles, errors = step_record()
    larger = errors.copy()
    crossing = np.flatnonzero(errors < 0)[0]
    larger[crossing:] *= 1.25
    transistor = loop_agreement.step_figures(cycles, errors)
    model = loop_agreement.step_figures(cycles, larger)
    assert transistor["overshoot"] == pytest.approx(
        -320e-12 * np.exp(-18 / 15) * np.cos(2 * np.pi * 18 / 40), rel=1e-9)
    assert agreement.difference_pct(model["overshoot"], transistor["overshoot"]) == \
        pytest.approx(25.0)
    assert agreement.difference_pct(transistor["overshoot"], model["overshoot"]) == \
        pytest.approx(20.0)


def test_settling_counts_from_the_first_reference_edge():
    cycles = 5e-9 + TREF * np.arange(100)
    errors = np.where(np.arange(100) < 50, 5e-12, 0.0)
    errors[:10] = 300e-12
    errors[10:50] = -5e-12
    figures = loop_agreement.step_figures(cycles, errors)
    assert figures["settling"] == pytest.approx(50 * TREF)
    assert figures["overshoot"] == pytest.approx(5e-12)


def test_step_record_that_does_not_settle_fails():
    cycles, errors = step_record(count=40)
    with pytest.raises(SpiceError):
        loop_agreement.step_figures(cycles, errors)


# ---------------------------------------------------------------------------
# Cycle comparison
# ---------------------------------------------------------------------------
def test_equal_advance_records_agree():
    transistor = advance_record()
    assert loop_agreement.cycle_difference_pct(transistor, transistor.copy(), ADVANCE) == 0


def test_cycle_difference_against_the_advance():
    transistor = advance_record()
    model = transistor.copy()
    model[7] += 8e-12
    assert loop_agreement.cycle_difference_pct(model, transistor, ADVANCE) == \
        pytest.approx(25.0)
    assert loop_agreement.cycle_difference_pct(transistor, model, ADVANCE) == \
        pytest.approx(25.0)
    doubled = advance_record(scale=2.0)
    assert loop_agreement.cycle_difference_pct(doubled, transistor, ADVANCE) == \
        pytest.approx(100.0)


def test_cycle_difference_takes_the_largest_magnitude():
    """A model below the transistor run counts as one above it, and the
    largest difference wins wherever it lies."""
    transistor = advance_record()
    model = transistor.copy()
    model[6] += 4e-12
    model[9] -= 8e-12
    assert loop_agreement.cycle_difference_pct(model, transistor, ADVANCE) == \
        pytest.approx(25.0)
    assert loop_agreement.cycle_difference_pct(transistor, model, ADVANCE) == \
        pytest.approx(25.0)
    model[6] += 8e-12
    assert loop_agreement.cycle_difference_pct(model, transistor, ADVANCE) == \
        pytest.approx(37.5)


def test_cycle_difference_takes_each_record_against_its_own_trend():
    transistor = advance_record(drift=1.5e-12)
    model = advance_record(drift=-0.5e-12)
    assert loop_agreement.cycle_difference_pct(model, transistor, ADVANCE) == \
        pytest.approx(0.0, abs=1e-6)
    reversed_sign = 2 * advance_record(drift=0.0)[0] - advance_record()
    assert loop_agreement.cycle_difference_pct(reversed_sign, transistor, ADVANCE) > 150


def test_cycle_difference_of_bad_records_fails():
    transistor = advance_record()
    with pytest.raises(SpiceError):
        loop_agreement.cycle_difference_pct(transistor[:-1], transistor, ADVANCE)
    with pytest.raises(SpiceError):
        loop_agreement.cycle_difference_pct(transistor[:5], transistor[:5], ADVANCE)
    garbled = transistor.copy()
    garbled[8] = np.nan
    with pytest.raises(SpiceError):
        loop_agreement.cycle_difference_pct(garbled, transistor, ADVANCE)
    with pytest.raises(SpiceError):
        loop_agreement.cycle_difference_pct(transistor, transistor, 0.0)


# ---------------------------------------------------------------------------
# Settling record
# ---------------------------------------------------------------------------
def test_settling_record_is_read_in_ns_and_ps(tmp_path):
    path = tmp_path / "lock_transient.csv"
    path.write_text("# time_ns phase_error_ps vint_v vprop_minus_vmid_v\n"
                    "1.0 318.2 0.35 0.0\n4.2 286.7 0.35 0.02\n")
    cycles, errors = loop_agreement.read_settling(path)
    assert cycles == pytest.approx([1e-9, 4.2e-9])
    assert errors == pytest.approx([318.2e-12, 286.7e-12])


def test_missing_or_garbled_settling_record_fails(tmp_path):
    with pytest.raises(SpiceError):
        loop_agreement.read_settling(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("1.0 318.2\n4.2 oops\n")
    with pytest.raises(SpiceError):
        loop_agreement.read_settling(garbled)
    short = tmp_path / "short.csv"
    short.write_text("1.0 318.2\n")
    with pytest.raises(SpiceError):
        loop_agreement.read_settling(short)
    unfinished = tmp_path / "nan.csv"
    unfinished.write_text("1.0 318.2\n4.2 nan\n")
    with pytest.raises(SpiceError):
        loop_agreement.read_settling(unfinished)


def test_settling_start_is_the_first_row(tmp_path):
    path = tmp_path / "lock_transient.csv"
    path.write_text("# time_ns phase_error_ps vint_v vprop_minus_vmid_v\n"
                    "1.00044 319.63 0.341788 -0.000298737\n4.20044 308.179 0.341764 0.0169986\n")
    vint, vprop = loop_agreement.read_settling_start(path)
    assert vint == pytest.approx(0.341788, abs=1e-9)
    assert vprop == pytest.approx(-0.000298737, abs=1e-12)


def test_settling_start_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SpiceError):
        loop_agreement.read_settling_start(tmp_path / "absent.csv")
    two = tmp_path / "two.csv"
    two.write_text("1.0 318.2\n4.2 286.7\n")
    with pytest.raises(SpiceError):
        loop_agreement.read_settling_start(two)
    unfinished = tmp_path / "nan.csv"
    unfinished.write_text("1.0 318.2 nan 0.0\n4.2 286.7 0.34 0.01\n")
    with pytest.raises(SpiceError):
        loop_agreement.read_settling_start(unfinished)


# ---------------------------------------------------------------------------
# Ring gains fitted to the ten-cycle run
# ---------------------------------------------------------------------------
# The architecture's values at tt, with up and down currents equal.
KP, KI = 1.0e9, 7.0e9
PUMPS = deck.Pumps(prop_up=[6.25e-6 * (k + 1) for k in range(8)],
                   prop_down=[6.25e-6 * (k + 1) for k in range(8)],
                   int_up=[0.75e-6 * (k + 1) for k in range(8)],
                   int_down=[0.75e-6 * (k + 1) for k in range(8)],
                   r=12e3, cp=0.37e-12, cint=7.5e-12)


LAG = 70e-12


def transistor_record(kp=KP, ki=KI, pumps=PUMPS, static=-0.63e-12, drift=-0.02e-12, lag=0.0):
    """Eleven cycles of a loop in lock with a steady drift, the reference
    advanced by 0.01 Tref at cycle 5, the loop being the per-cycle one at
    KP and KI with the ring's LAG."""
    k = np.arange(11)
    p = loop_agreement.loop_parameters(pumps, kp, ki, 1, lag)
    response = np.zeros(11)
    response[5:] = loop.advance_errors(p, ADVANCE, 6)
    return static + drift * k + response


def test_fit_recovers_the_gains_of_a_synthetic_transistor_record():
    record = transistor_record(kp=0.93e9, ki=7.6e9)
    found = loop_agreement.fitted_gains(PUMPS, KP, KI, record)
    assert found["kp"] == pytest.approx(0.93e9, rel=1e-5)
    assert found["ki"] == pytest.approx(7.6e9, rel=1e-4)
    assert found["residual"] < 1e-18


def test_fit_takes_the_pump_current_of_the_advance_sign():
    """Pulses after an advance are all up pulses, so a down pump 10 % weaker
    leaves the fitted gains where they were."""
    weak_down = replace(PUMPS, prop_down=[0.9 * i for i in PUMPS.prop_down],
                        int_down=[0.9 * i for i in PUMPS.int_down])
    found = loop_agreement.fitted_gains(weak_down, KP, KI, transistor_record(pumps=weak_down))
    assert (found["kp"], found["ki"]) == (pytest.approx(KP, rel=1e-5),
                                         pytest.approx(KI, rel=1e-4))


@pytest.mark.parametrize("case", ["dead", "flat", "reversed"])
def test_fit_refuses_a_record_that_does_not_move(case):
    record = transistor_record()
    if case == "dead":
        record = np.full(11, -0.63e-12)
    elif case == "flat":
        record[5:] = record[5] - 0.02e-12 * np.arange(6)
    else:
        record[5:] = record[5] + 0.5e-12 * np.arange(6)
    with pytest.raises(SpiceError):
        loop_agreement.fitted_gains(PUMPS, KP, KI, record)


@pytest.mark.parametrize("lag", [0.0, LAG])
@pytest.mark.parametrize("scale, fails", [(0.75, True), (1.25, True), (0.9, False),
                                          (1.1, False), (1.0, False)])
def test_closed_form_peak_sees_a_wrong_kp(scale, fails, lag):
    """The bench's Kp SCALE times the ring's own. At tt the closed form's
    overshoot moves by +41 % and -25 % for Kp 0.75 and 1.25, and by +14 %
    and -11 % for 0.9 and 1.1, with the ring's lag in the loop or not."""
    record = transistor_record(lag=lag)
    fitted = loop_agreement.fitted_gains(PUMPS, KP * scale, KI, record, lag)
    assert fitted["kp"] == pytest.approx(KP, rel=1e-5)
    assert fitted["lag"] == lag
    _, _, differences = loop_agreement.closed_comparison(PUMPS, KP * scale, KI, fitted, lag)
    assert (differences["overshoot"] > 20) == fails
    assert differences["settling"] < 30


def test_closed_comparison_is_taken_against_the_fitted_loop():
    fitted = {"kp": KP, "ki": KI}
    model, reference, low = loop_agreement.closed_comparison(PUMPS, 0.75 * KP, KI, fitted)
    assert model["overshoot"] > reference["overshoot"] > 40e-12
    assert low["overshoot"] == pytest.approx(
        100 * (model["overshoot"] / reference["overshoot"] - 1))
    _, _, high = loop_agreement.closed_comparison(PUMPS, KP, KI,
                                                  {"kp": 0.75 * KP, "ki": KI})
    assert high["overshoot"] == pytest.approx(
        100 * (1 - reference["overshoot"] / model["overshoot"]))
    assert low["overshoot"] > 40 > 30 > high["overshoot"] > 25


def test_closed_form_of_a_loop_without_parts_fails():
    with pytest.raises(SpiceError):
        loop_agreement.loop_parameters(replace(PUMPS, cp=0.0), KP, KI)


# ---------------------------------------------------------------------------
# Agreement figures of the bench
# ---------------------------------------------------------------------------
def bench_model(pumps=PUMPS):
    return SimpleNamespace(pumps=pumps, vmid=0.35, vdd=0.7,
                           ring=SimpleNamespace(curves=[(5.07e9, KI, 0.0, 0.0)]))


def write_settling(directory, cycles, errors):
    np.savetxt(directory / "lock_transient.csv",
               np.column_stack([cycles * 1e9, errors * 1e12, np.full(cycles.size, 0.34),
                                np.zeros(cycles.size)]), fmt="%.9g")


RING = ring_waves(KP, KI, LAG)


@pytest.mark.parametrize("scale, fails", [(0.75, True), (0.9, False)])
def test_agreement_rows_take_the_closed_form(tmp_path, monkeypatch, scale, fails):
    """The settling run and the model's edge run agree exactly, so only the
    closed form at the ring's gains can fail the rows: for a Kp 25 % low,
    not for one 10 % low, with the ring's lag in the loop."""
    cycles, errors = step_record()
    write_settling(tmp_path, cycles, errors)
    record = transistor_record(lag=LAG)
    monkeypatch.setattr(loop_agreement, "model_step", lambda *a, **k: (cycles, errors.copy()))
    monkeypatch.setattr(loop_agreement, "model_advance", lambda *a: record.copy())
    corner = SimpleNamespace(directory=tmp_path, vdd=0.7)
    found = loop_agreement.figures(corner, 5.07e9, scale * KP, KI, None, record, bench_model(),
                                   LAG, RING)
    assert found["settle_run_peak_diff_pct"] == pytest.approx(0, abs=1e-6)
    assert found["settle_run_settling_diff_pct"] == pytest.approx(0, abs=1e-6)
    assert found["cycle_diff_pct"] == 0
    assert (found["peak_error_diff_pct"] > 20) == fails
    assert found["ring_lag_ps"] == pytest.approx(70)
    assert found["ring_kp_ghz_v"] == pytest.approx(1.0, rel=1e-3)
    assert found["ring_ki_ghz_v"] == pytest.approx(7.0, rel=3e-3)
    assert found["ring_cycle_residual_ps"] < 0.01
    assert found["fit_kp_ghz_v"] == pytest.approx(1.0, rel=1e-5)
    assert found["fit_ki_ghz_v"] == pytest.approx(7.0, rel=1e-4)
    assert found["fit_residual_ps"] < 1e-6
    assert found["fit_ki_change_ps"] > 0
    assert found["fit_peak_diff_pct"] == pytest.approx(found["peak_error_diff_pct"], rel=0.02)
    assert found["kp_alone_ghz_v"] == pytest.approx(1.0, rel=1e-5)
    right = loop_agreement.figures(corner, 5.07e9, KP, KI, None, record, bench_model(), LAG,
                                   RING)
    assert right["peak_error_diff_pct"] < 0.5
    assert right["settling_diff_pct"] < 1


def test_agreement_rows_need_the_ring_waves(tmp_path):
    record = transistor_record(lag=LAG)
    with pytest.raises(SpiceError, match="waves"):
        loop_agreement.figures(SimpleNamespace(directory=tmp_path, vdd=0.7), 5.07e9, KP, KI,
                               None, record, bench_model(), LAG)


def test_agreement_rows_of_a_dead_ten_cycle_run_fail(tmp_path, monkeypatch):
    cycles, errors = step_record()
    write_settling(tmp_path, cycles, errors)
    dead = np.full(11, -0.63e-12)
    monkeypatch.setattr(loop_agreement, "model_step", lambda *a, **k: (cycles, errors.copy()))
    monkeypatch.setattr(loop_agreement, "model_advance", lambda *a: dead.copy())
    with pytest.raises(SpiceError):
        loop_agreement.figures(SimpleNamespace(directory=tmp_path, vdd=0.7), 5.07e9, KP, KI,
                               None, dead, bench_model(), LAG, RING)


# ---------------------------------------------------------------------------
# Whole run against the model
# ---------------------------------------------------------------------------
def offset_record(final, count=200, start=320e-12, first=1.3e-9):
    k = np.arange(count)
    return first + TREF * k, final + (start - final) * np.exp(-k / 15) * np.cos(
        2 * np.pi * k / 40)


@pytest.mark.parametrize("final", [-3.26e-12, 2.1e-12])
def test_step_about_final_takes_the_final_value(final):
    cycles, errors = offset_record(final)
    found = loop_agreement.step_about_final(cycles, errors)
    deviation = errors - final
    crossing = np.flatnonzero(deviation < 0)[0]
    assert found["final"] == pytest.approx(final, abs=1e-15)
    assert found["overshoot"] == pytest.approx(-np.min(deviation[crossing:]))
    outside = np.flatnonzero(np.abs(errors - found["final"]) > 2e-12)
    assert found["settling"] == pytest.approx(cycles[outside[-1] + 1] - cycles[0])


def test_step_about_final_differs_from_about_zero():
    """A static error of -3.26 ps on a trough of about 47 ps: about zero the
    overshoot reads 3.26 ps more."""
    cycles, errors = offset_record(-3.26e-12)
    about_final = loop_agreement.step_about_final(cycles, errors)
    about_zero = agreement.overshoot(cycles, errors)
    assert about_zero - about_final["overshoot"] == pytest.approx(3.26e-12, rel=0.05)


def test_step_about_final_of_bad_records_fails():
    cycles, errors = offset_record(0.0, count=40)
    with pytest.raises(SpiceError):
        loop_agreement.step_about_final(cycles, errors)
    cycles, errors = offset_record(0.0)
    with pytest.raises(SpiceError):
        loop_agreement.step_about_final(cycles, np.zeros(cycles.size))
    with pytest.raises(SpiceError):
        loop_agreement.step_about_final(cycles[:-1], errors)
    errors[50] = np.nan
    with pytest.raises(SpiceError):
        loop_agreement.step_about_final(cycles, errors)


def whole_setup(monkeypatch, model_scale=1.0, model_sign=1.0):
    """A transistor record, and a model whose step run is the same record with
    its loop's excursion scaled by MODEL_SCALE."""
    cycles, errors = offset_record(-3.26e-12)
    model_cycles, model_errors = offset_record(-0.5e-12, start=322.76e-12, first=0.95 * TREF)
    model_errors = model_sign * (-0.5e-12 + model_scale * (model_errors + 0.5e-12))
    calls = {}

    def model_step(model, step, length, directory, start, name):
        calls.update(step=step, length=length, start=start)
        return model_cycles, model_errors

    monkeypatch.setattr(agreement, "point_model", lambda *a: bench_model())
    monkeypatch.setattr(loop_agreement, "model_step", model_step)
    return cycles, errors, calls


def test_whole_comparison_against_the_model(tmp_path, monkeypatch):
    cycles, errors, calls = whole_setup(monkeypatch, model_scale=0.8)
    corner = SimpleNamespace(directory=tmp_path)
    found = loop_agreement.whole_comparison(corner, (5.07e9, KP, KI), cycles, errors, 1e-4)
    transistor = loop_agreement.step_about_final(cycles, errors)
    assert found["whole_overshoot_ps"] == pytest.approx(transistor["overshoot"] * 1e12)
    assert found["whole_final_ps"] == pytest.approx(-3.26, abs=1e-3)
    assert found["whole_model_overshoot_diff_pct"] == pytest.approx(20.0, rel=1e-6)
    assert found["whole_closed_overshoot_diff_pct"] > 0
    assert "whole_fit_overshoot_ps" not in found
    assert calls["step"] == 0.1
    assert calls["start"] == (pytest.approx(0.35 + (5e9 - KP * 1e-4 - 5.07e9) / KI), 1e-4)
    assert calls["length"] > 199 * TREF


def test_whole_comparison_with_a_ten_cycle_fit(tmp_path, monkeypatch):
    cycles, errors, _ = whole_setup(monkeypatch)
    found = loop_agreement.whole_comparison(SimpleNamespace(directory=tmp_path),
                                            (5.07e9, 0.75 * KP, KI), cycles, errors,
                                            0.0, transistor_record())
    assert found["whole_fit_kp_ghz_v"] == pytest.approx(1.0, rel=1e-5)
    closed = loop_agreement.closed_step(loop_agreement.loop_parameters(PUMPS, KP, KI))
    assert found["whole_fit_overshoot_ps"] == pytest.approx(closed["overshoot"] * 1e12)
    assert found["whole_closed_overshoot_ps"] > 1.35 * found["whole_fit_overshoot_ps"]


def test_whole_comparison_refuses_a_model_stepped_the_other_way(tmp_path, monkeypatch):
    cycles, errors, _ = whole_setup(monkeypatch, model_sign=-1.0)
    with pytest.raises(SpiceError):
        loop_agreement.whole_comparison(SimpleNamespace(directory=tmp_path),
                                        (5.07e9, KP, KI), cycles, errors, 0.0)
    with pytest.raises(SpiceError):
        loop_agreement.whole_comparison(SimpleNamespace(directory=tmp_path),
                                        (5.07e9, KP, KI), cycles, errors, np.nan)


def test_whole_comparison_carries_the_lag_and_the_ring_gains(tmp_path, monkeypatch):
    cycles, errors, _ = whole_setup(monkeypatch)
    plain = loop_agreement.whole_comparison(SimpleNamespace(directory=tmp_path),
                                            (5.07e9, KP, KI), cycles, errors, 0.0)
    found = loop_agreement.whole_comparison(SimpleNamespace(directory=tmp_path),
                                            (5.07e9, KP, KI), cycles, errors, 0.0,
                                            lag=300e-12, ring_gains=(0.75 * KP, KI))
    assert found["whole_lag_ps"] == pytest.approx(300)
    assert found["whole_closed_overshoot_ps"] > plain["whole_closed_overshoot_ps"]
    lagged = loop_agreement.closed_step(loop_agreement.loop_parameters(PUMPS, 0.75 * KP, KI,
                                                                       lag=300e-12))
    assert found["whole_ring_overshoot_ps"] == pytest.approx(lagged["overshoot"] * 1e12)
    assert found["whole_ring_kp_ghz_v"] == pytest.approx(0.75)
