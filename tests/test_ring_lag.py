# ---------------------------------------------------------------------------
# test_ring_lag.py  Ring lag on vprop: block run, loop model and ring read
# ---------------------------------------------------------------------------

from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from benches import loop as bench, loop_agreement
from model import loop
from synthetic_ring import NS, PS, VDD, ring_waves, stepped_edges
from tarvik.spice import SpiceError

STEPS = [(1.51 * NS, 1.0), (4.01 * NS, -1.0)]
TT = loop.nominal()


# ---------------------------------------------------------------------------
# Lag run and its reduction
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("tau", [70 * PS, 150 * PS])
def test_lag_fit_recovers_the_time_constant(tau):
    found = bench.lag_fit(stepped_edges(tau), STEPS)
    assert found["tau"] == pytest.approx(tau, rel=1e-4)
    assert found["delay"] == 0
    assert found["step_hertz"] == pytest.approx(10.7e6, rel=1e-4)
    assert found["hertz"] == pytest.approx(5.01e9, rel=1e-9)
    assert found["residual"] < 1e-16


def test_lag_fit_with_a_delay_tells_it_from_the_time_constant():
    edges = stepped_edges(44 * PS, delay=24 * PS)
    found = bench.lag_fit(edges, STEPS, delay=True)
    assert (found["tau"], found["delay"]) == (pytest.approx(44 * PS, rel=1e-3),
                                              pytest.approx(24 * PS, rel=1e-3))
    plain = bench.lag_fit(edges, STEPS)
    assert plain["residual"] > 100 * found["residual"]


def test_lag_fit_of_a_ring_that_moves_against_the_step_fails():
    with pytest.raises(SpiceError, match="against"):
        bench.lag_fit(stepped_edges(70 * PS, step_hertz=-10.7e6), STEPS)


def test_lag_fit_of_a_ring_that_does_not_move_fails():
    edges = stepped_edges(70 * PS, step_hertz=0.0)
    noisy = edges + 5e-15 * np.sin(np.arange(edges.size) * 2.3)
    with pytest.raises(SpiceError):
        bench.lag_fit(noisy, STEPS)


@pytest.mark.parametrize("cut", ["before", "after"])
def test_lag_fit_of_too_few_periods_fails(cut):
    edges = stepped_edges(70 * PS)
    edges = edges[edges > 1.0 * NS] if cut == "before" else edges[edges < 5.0 * NS]
    with pytest.raises(SpiceError, match="periods"):
        bench.lag_fit(edges, STEPS)


@pytest.mark.parametrize("bad", ["nan", "falling"])
def test_lag_fit_of_garbled_edges_fails(bad):
    edges = stepped_edges(70 * PS)
    if bad == "nan":
        edges[10] = np.nan
    else:
        edges[[10, 11]] = edges[[11, 10]]
    with pytest.raises(SpiceError):
        bench.lag_fit(edges, STEPS)


def test_lag_source_steps_up_and_back():
    text = bench.lag_source((1.5, 4.0), 0.01)
    values = np.array(text.split("PWL(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    time = np.array([1.0, 2.0, 5.0]) * NS
    assert np.interp(time, values[:, 0], values[:, 1]) == pytest.approx([0.0, 0.01, 0.0])


def test_lag_deck_holds_the_ring_and_its_step():
    corner = SimpleNamespace(vdd=VDD, header="h.spice", netlist="c.spice")
    deck = bench.lag_deck(corner, 8, 0.3396, {"vmid": 0.35})
    assert "Xvco" in deck and "Vint     vint     0  0.339600" in deck
    assert "Vprop    vprop    vmid PWL(" in deck
    assert "wrdata ring_lag.dat v(out)" in deck and "tarvik_run_complete" in deck


# ---------------------------------------------------------------------------
# Lag in the per-cycle loop and the closed form
# ---------------------------------------------------------------------------
def test_shares_without_lag_are_the_decay_of_the_filter():
    tau = TT.r * TT.cp
    shares = loop.proportional_shares(TT, 5)
    decay = np.exp(-TT.tref / tau)
    assert shares == pytest.approx(tau * (1 - decay) * decay ** np.arange(5), rel=1e-12)


@pytest.mark.parametrize("lag", [70 * PS, 300 * PS])
def test_lag_moves_the_proportional_charge_later_and_keeps_it(lag):
    plain = loop.proportional_shares(TT, 400)
    lagged = loop.proportional_shares(replace(TT, lag=lag), 400)
    assert lagged[0] < plain[0] and lagged[1] > plain[1]
    assert np.sum(lagged) == pytest.approx(np.sum(plain), rel=1e-9)
    tau = TT.r * TT.cp
    assert plain[0] - lagged[0] == pytest.approx(lag * np.exp(-TT.tref / tau) * tau
                                                 / (tau - lag), rel=1e-3)


def test_lag_equal_to_the_filter_takes_the_limit():
    tau = TT.r * TT.cp
    equal = loop.proportional_shares(replace(TT, lag=tau), 3)
    near = loop.proportional_shares(replace(TT, lag=tau * (1 + 1e-6)), 3)
    assert equal == pytest.approx(near, rel=1e-5)


def test_lagged_loop_corrects_less_in_the_first_cycle():
    plain = loop.advance_errors(TT, 32 * PS, 6)
    lagged = loop.advance_errors(replace(TT, lag=200 * PS), 32 * PS, 6)
    assert lagged[1] > plain[1]
    tau = TT.r * TT.cp
    deferred = 200 * PS * np.exp(-TT.tref / tau) * tau / (tau - 200 * PS)
    assert lagged[1] - plain[1] == pytest.approx(
        32 * PS * TT.ip / TT.cp * TT.kp * TT.tref / TT.n * deferred, rel=1e-3)


@pytest.mark.parametrize("lag", [-1e-12, np.nan])
def test_garbled_lag_raises(lag):
    with pytest.raises(ValueError):
        replace(TT, lag=lag)


def test_closed_form_lag_takes_phase_at_crossover():
    plain, lagged = TT, replace(TT, lag=300 * PS)
    crossing = loop.crossover(loop.open_loop(plain))
    lost = loop.phase_margin(loop.open_loop(plain)) - loop.phase_margin(loop.open_loop(lagged))
    assert lost > 0
    assert lost == pytest.approx(np.degrees(np.arctan(2 * np.pi * crossing * 300 * PS)),
                                 rel=0.5)


def test_closed_form_step_grows_with_the_lag_from_the_plain_one():
    step = 0.1 * TT.tref * 1e12
    peaks = [loop.step_figures(replace(TT, lag=lag), step, 2.0, 2e-6)["peak_error_ps"]
             for lag in (0.0, 1 * PS, 300 * PS, 3 * NS)]
    assert peaks[1] == pytest.approx(peaks[0], rel=1e-3)
    assert peaks[0] < peaks[2] < peaks[3]


def test_fit_with_the_lag_held_recovers_the_gains_of_a_lagged_record():
    lagged = replace(TT, lag=150 * PS)
    record = loop.advance_errors(replace(lagged, kp=1.05e9, ki=8.0e9), 32 * PS, 6)
    found = loop.fit_gains(lagged, record, 32 * PS)
    assert (found["kp"], found["ki"], found["lag"]) == (
        pytest.approx(1.05e9, rel=1e-5), pytest.approx(8.0e9, rel=1e-4), 150 * PS)
    blind = loop.fit_gains(TT, record, 32 * PS)
    assert abs(blind["kp"] / 1.05e9 - 1) > 1e-3


def test_fit_of_the_lag_inside_its_range():
    record = loop.advance_errors(replace(TT, kp=1.05e9, ki=8.0e9, lag=150 * PS), 32 * PS, 6)
    found = loop.fit_gains(TT, record, 32 * PS, lag_range=(0.0, 1 * NS))
    assert found["lag"] == pytest.approx(150 * PS, rel=1e-3)
    bounded = loop.fit_gains(TT, record, 32 * PS, lag_range=(0.0, 50 * PS))
    assert bounded["lag"] == pytest.approx(50 * PS, rel=1e-6)
    with pytest.raises(ValueError):
        loop.fit_gains(TT, record, 32 * PS, lag_range=(100 * PS, 50 * PS))


# ---------------------------------------------------------------------------
# Ring gains read from the ring's periods
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("kp, ki, lag", [(1.05e9, 8.0e9, 70 * PS), (1.2e9, 6.5e9, 150 * PS)])
def test_ring_read_recovers_the_gains(kp, ki, lag):
    time, waves, fb_edges = ring_waves(kp, ki, lag)
    found = loop_agreement.ring_read(time, waves, 0.5 * VDD, lag, fb_edges)
    assert found["kp"] == pytest.approx(kp, rel=1e-3)
    assert found["ki"] == pytest.approx(ki, rel=3e-3)
    assert found["ki_spread"] < 0.01
    assert found["periods"] > 150


def test_ring_read_without_the_lag_reads_it_as_ki():
    time, waves, fb_edges = ring_waves(1.05e9, 8.0e9, 150 * PS)
    blind = loop_agreement.ring_read(time, waves, 0.5 * VDD, 0.0, fb_edges)
    assert blind["ki"] > 1.1 * 8.0e9
    assert blind["residual"] > 100 * loop_agreement.ring_read(
        time, waves, 0.5 * VDD, 150 * PS, fb_edges)["residual"]


def test_ring_read_of_a_reversed_ring_fails():
    time, waves, fb_edges = ring_waves(-1.05e9, 8.0e9, 70 * PS)
    with pytest.raises(SpiceError, match="gives Kp"):
        loop_agreement.ring_read(time, waves, 0.5 * VDD, 70 * PS, fb_edges)


def test_ring_read_of_a_dead_vint_fails():
    time, waves, fb_edges = ring_waves(1.05e9, 8.0e9, 70 * PS)
    waves["vint"] = waves["vmid"].copy()
    with pytest.raises(SpiceError, match="move apart"):
        loop_agreement.ring_read(time, waves, 0.5 * VDD, 70 * PS, fb_edges)


@pytest.mark.parametrize("case", ["few", "missing", "nan", "miscount"])
def test_ring_read_of_a_garbled_run_fails(case):
    time, waves, fb_edges = ring_waves(1.05e9, 8.0e9, 70 * PS)
    if case == "few":
        fb_edges = fb_edges[:4]
    elif case == "missing":
        del waves["vint"]
    elif case == "nan":
        waves["vprop"][100] = np.nan
    else:
        fb_edges = np.delete(fb_edges, 5)
    with pytest.raises(SpiceError):
        loop_agreement.ring_read(time, waves, 0.5 * VDD, 70 * PS, fb_edges)


def test_lagged_follows_the_first_order_step():
    time = np.arange(0.0, 1 * NS, 2 * PS)
    values = np.where(time >= 0.1 * NS, 1.0, 0.0)
    found = loop_agreement.lagged(time, values, 70 * PS)
    later = time >= 0.1 * NS
    exact = -np.expm1(-(time[later] - 0.1 * NS) / (70 * PS))
    assert found[later] == pytest.approx(exact, abs=0.03)
    assert found[-1] == pytest.approx(1.0, abs=1e-5)
    assert loop_agreement.lagged(time, values, 0.0) == pytest.approx(values)
