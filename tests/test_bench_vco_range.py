# ---------------------------------------------------------------------------
# test_bench_vco_range.py  Operating point and window readings of the ring bench
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import vco_range
from tarvik import spice
from synthetic import PS, NS, NAN, GARBLED, pulses, corner_at, write_wrdata


def test_planned_ghz():
    assert vco_range.planned_ghz(0, vco_range.WINDOW_LOW) == pytest.approx(1.7, abs=1e-12)
    assert vco_range.planned_ghz(15, vco_range.WINDOW_HIGH) == pytest.approx(
        1.7 + 0.35 * 15 + 4.9 * 0.16, abs=1e-12)
    assert vco_range.planned_ghz(4, 0.5) - vco_range.planned_ghz(3, 0.5) == pytest.approx(
        0.35, abs=1e-12)


FRACTIONS = (0.42, 0.5, 0.58)
TUNING = (4.0, 4.6, 5.0)


@pytest.mark.parametrize("target, volts", [
    (4.3, 0.322), (4.8, 0.378), (4.0, 0.294), (5.0, 0.406),
    (3.7, 0.266), (5.2, 0.434),
])
def test_vint_for_target(target, volts):
    assert vco_range.vint_for(target, FRACTIONS, TUNING, 0.7) == pytest.approx(volts,
                                                                                abs=1e-9)


def test_vint_for_scales_with_vdd():
    assert vco_range.vint_for(4.3, FRACTIONS, TUNING, 0.665) == pytest.approx(
        0.322 * 0.95, abs=1e-9)


@pytest.mark.parametrize("fractions, frequencies", [
    (FRACTIONS, (5.0, 4.6, 4.0)), (FRACTIONS, (4.0, 4.0, 5.0)), ((), ()),
    (FRACTIONS, (4.0, NAN, 5.0)),
    (FRACTIONS, (4.0, 5.0)),
    ((0.42, 0.5), TUNING),
])
def test_vint_for_garbled_raises(fractions, frequencies):
    with pytest.raises(GARBLED):
        vco_range.vint_for(4.3, fractions, frequencies, 0.7)


def test_schedule_spans_follow_each_other():
    spans, stop = vco_range.schedule([0.3, 0.35, 0.4], 2.0)
    length = vco_range.SETTLE_NS + (vco_range.PERIODS + 1) / (vco_range.SLOW_SHARE * 2.0)
    assert spans[0][0] == vco_range.START_NS
    for (start, end), (following, _) in zip(spans, spans[1:] + [(stop, None)]):
        assert end - start == pytest.approx(length, abs=1e-12)
        assert following == pytest.approx(end, abs=1e-12)


def ring_record(spans, ghz, microamps):
    """Ring output whose rate and supply current change at each window start."""
    stop = spans[-1][1] * NS
    time = np.arange(0.0, stop, 5 * PS)
    starts = np.array([start for start, _ in spans]) * NS
    rises = [0.1 * NS]
    while rises[-1] < stop:
        band = max(int(np.searchsorted(starts, rises[-1], side="right")) - 1, 0)
        rises.append(rises[-1] + 1 / (ghz[band] * 1e9))
    rises = np.array(rises[:-1])
    periods = np.diff(np.append(rises, rises[-1] + 1 / (ghz[-1] * 1e9)))
    out = pulses(time, rises, rises + periods / 2, edge=10 * PS)
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, None)
    current = -np.array(microamps)[index] * 1e-6
    return time, out, current


def test_window_results(tmp_path):
    spans, _ = vco_range.schedule([0.3, 0.4], 2.0)
    time, out, current = ring_record(spans, (2.5, 3.0), (50.0, 80.0))
    write_wrdata(tmp_path / "band.dat", time, out, current)
    results = vco_range.window_results(corner_at(tmp_path), tmp_path, "band", spans)
    assert [ghz for ghz, _ in results] == pytest.approx([2.5, 3.0], abs=1e-4)
    assert [microamp for _, microamp in results] == pytest.approx([50.0, 80.0], abs=0.05)


def test_window_results_garbled_raises(tmp_path):
    spans, _ = vco_range.schedule([0.3, 0.4], 2.0)
    time, out, current = ring_record(spans, (2.5, 3.0), (50.0, 80.0))
    out[time > spans[1][0] * NS] = 0.0
    write_wrdata(tmp_path / "band.dat", time, out, current)
    with pytest.raises(spice.SpiceError):
        vco_range.window_results(corner_at(tmp_path), tmp_path, "band", spans)
    with pytest.raises(spice.SpiceError):
        vco_range.window_results(corner_at(tmp_path), tmp_path, "none", spans)
    late = [(start + 100.0, stop + 100.0) for start, stop in spans]
    with pytest.raises(spice.SpiceError):
        vco_range.window_results(corner_at(tmp_path), tmp_path, "band", late)
