# ---------------------------------------------------------------------------
# test_loop_agreement.py  Agreement figures of the loop bench
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import loop_agreement
from model import agreement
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
