# ---------------------------------------------------------------------------
# test_pulse_charge.py  Pump charge per pulse against pulse width
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import pulse_charge
from tarvik.spice import SpiceError


def test_excess_over_the_current_of_the_pulse_sign():
    delays = [40, 0, -40]
    charges = np.array([197.8, -0.9, -200.2]) * 1e-18
    excess = pulse_charge.excess(delays, charges, 4.814e-6, 4.788e-6)
    assert excess == pytest.approx(np.array([5.24, -0.9, -8.68]) * 1e-18, abs=0.01e-18)
    swapped = pulse_charge.excess(delays, charges, 4.788e-6, 4.814e-6)
    assert swapped[0] == pytest.approx(6.28e-18, abs=0.01e-18)
    assert swapped[2] == pytest.approx(-7.64e-18, abs=0.01e-18)


def test_excess_refuses_garbled_input():
    with pytest.raises(SpiceError):
        pulse_charge.excess([40, 0], [1e-16], 4.8e-6, 4.8e-6)
    with pytest.raises(SpiceError):
        pulse_charge.excess([40, 0], [1e-16, np.nan], 4.8e-6, 4.8e-6)
    with pytest.raises(SpiceError):
        pulse_charge.excess([40, 0], [1e-16, 0.0], 0.0, 4.8e-6)
    with pytest.raises(SpiceError):
        pulse_charge.excess([], [], 4.8e-6, 4.8e-6)


def test_schedule_repeats_each_delay_before_it_is_measured():
    offsets, measured = pulse_charge.schedule([320, -40])
    assert offsets == [320, 320, -40, -40, -40]
    assert measured == [1, 3]
