# ---------------------------------------------------------------------------
# test_mismatch.py  Threshold mismatch on every device, and its statistics
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from tarvik import mismatch, spice
from synthetic import varied_tt

CELL = """* two cells
.subckt pair d g s
Na d g s s nmos_lvt l=20n nfin=2   $ input
Npb d g s s pmos_lvt l=20n nfin=4
+ sa=0
.ends pair
Rx d 0 1k
"""


def test_every_device_line_gets_one_draw():
    text, count = mismatch.varied(CELL, 0.01)
    assert count == 2
    lines = text.splitlines()
    assert lines[2] == "Na d g s s nmos_lvt l=20n nfin=2 delvtrand={agauss(0,0.01,1)}   $ input"
    assert lines[3].endswith("delvtrand={agauss(0,0.01,1)}")
    assert lines[4] == "+ sa=0"
    assert lines[6] == "Rx d 0 1k"


@pytest.mark.parametrize("text", [
    "Rx d 0 1k\n",
    "N1 d g s s mystery l=20n\n",
    "N1 d g s s nmos_lvt l=20n delvtrand=0.01\n",
])
def test_a_netlist_that_cannot_be_varied_is_refused(text):
    with pytest.raises(spice.SpiceError):
        mismatch.varied(text)


@pytest.mark.parametrize("sigma", [0.0, -0.01, float("nan")])
def test_a_dead_sigma_is_refused(sigma):
    with pytest.raises(spice.SpiceError):
        mismatch.varied(CELL, sigma)


def test_statistics_over_seeds():
    values = [1.0, 3.0, -2.0, 6.0]
    spread = np.std(values, ddof=1)
    for order in (values, values[::-1]):
        assert mismatch.magnitude_three_sigma(order, "x", 4) == pytest.approx(2.0 + 3 * spread)
        assert mismatch.low_three_sigma(order, "x", 4) == pytest.approx(2.0 - 3 * spread)
        assert mismatch.high_three_sigma(order, "x", 4) == pytest.approx(2.0 + 3 * spread)
    negative = [-v for v in values]
    assert mismatch.magnitude_three_sigma(negative, "x", 4) == pytest.approx(2.0 + 3 * spread)
    assert mismatch.low_three_sigma(negative, "x", 4) == pytest.approx(-2.0 - 3 * spread)


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [1.0, 2.0, None, 4.0],
                                    [1.0, 2.0, float("nan"), 4.0]])
def test_a_missing_seed_is_refused(values):
    with pytest.raises(spice.SpiceError):
        mismatch.magnitude_three_sigma(values, "x", 4)


# ---------------------------------------------------------------------------
# Known answer: one device's threshold over the seeds
# ---------------------------------------------------------------------------

DIODE = """.subckt diode d
N1 d d 0 0 nmos_lvt l=20n nfin=2
.ends diode
"""


def gate_voltage(directory, seed):
    """Gate-source voltage of one diode-connected nmos_lvt at 1 uA, in V."""
    corner, cells = varied_tt(directory, DIODE)
    deck = f"""one device over the seeds
{mismatch.preamble(corner, cells, seed)}
I1 0 d 1u
X1 d diode
.control
op
print v(d)
echo tarvik_run_complete
.endc
.end
"""
    log = spice.run(deck, f"seed{seed}", directory)
    for line in log.splitlines():
        if line.strip().startswith("v(d) ="):
            return float(line.split("=")[1])
    raise AssertionError("no v(d) in the log")


def test_one_device_threshold_has_the_stated_spread(tmp_path):
    voltages = np.array([gate_voltage(tmp_path, seed) for seed in mismatch.SEEDS])
    again = gate_voltage(tmp_path, mismatch.SEEDS[3])
    spread = np.std(voltages, ddof=1)

    # 40 draws hold the sample sigma within about 11 % of the true one
    assert 0.75 * mismatch.SIGMA_V < spread < 1.25 * mismatch.SIGMA_V
    assert again == voltages[3]
    assert len(set(np.round(voltages, 9))) == len(voltages)
