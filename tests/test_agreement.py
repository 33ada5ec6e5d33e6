# ---------------------------------------------------------------------------
# test_agreement.py  Measures of the model-against-transistor comparison
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from model import agreement
from tarvik.spice import SpiceError


def test_overshoot_is_taken_after_the_zero_crossing():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    error = np.array([320, 100, -20, -46, -10, 0]) * 1e-12
    assert agreement.overshoot(time, error) == pytest.approx(46e-12)
    assert agreement.overshoot(time, -error) == pytest.approx(46e-12)


def test_overshoot_needs_a_crossing():
    time = np.array([0, 1, 2]) * 1e-9
    with pytest.raises(SpiceError):
        agreement.overshoot(time, np.array([3, 2, 1]) * 1e-12)
    with pytest.raises(SpiceError):
        agreement.overshoot(time, np.array([0, -2, 1]) * 1e-12)
    with pytest.raises(SpiceError):
        agreement.overshoot(time, np.array([3, np.nan, 1]) * 1e-12)


def test_settling_time():
    time = np.arange(6) * 1e-9
    error = np.array([320, 100, -20, -1.5, 1, 0.5]) * 1e-12
    assert agreement.settling(time, error, 2e-12) == pytest.approx(3e-9)
    with pytest.raises(SpiceError):
        agreement.settling(time, np.array([320, 100, -20, -1.5, 1, 5]) * 1e-12, 2e-12)


def test_difference_in_either_direction():
    assert agreement.difference_pct(30.0, 40.0) == pytest.approx(25.0)
    assert agreement.difference_pct(50.0, 40.0) == pytest.approx(25.0)
    with pytest.raises(SpiceError):
        agreement.difference_pct(1.0, 0.0)


def test_cycle_difference():
    reference = np.array([0, 0, 32, 25, 18, 12]) * 1e-12
    model = np.array([0, 0, 32, 27, 19, 12]) * 1e-12
    assert agreement.cycle_difference_pct(model, reference, 1e-12) == pytest.approx(6.25)
    assert agreement.cycle_difference_pct(2 * model, reference, 1e-12) > 90
    with pytest.raises(SpiceError):
        agreement.cycle_difference_pct(model[:-1], reference, 1e-12)
    with pytest.raises(SpiceError):
        agreement.cycle_difference_pct(model, reference * 0, 1e-12)
