# ---------------------------------------------------------------------------
# test_agreement.py  Measures of the model-against-transistor comparison
# ---------------------------------------------------------------------------

from dataclasses import replace

import numpy as np
import pytest

from model import agreement, deck, fit
from tarvik import spice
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


# ---------------------------------------------------------------------------
# vmid of the bias block
# ---------------------------------------------------------------------------
def test_idle_vmid_by_code():
    levels = fit.idle_vmid([0.332898, 0.332848], (0, 7), 0.665)
    assert len(levels) == 8
    assert levels[0] == pytest.approx(0.332898, abs=1e-9)
    assert levels[7] == pytest.approx(0.332848, abs=1e-9)
    assert levels[3] == pytest.approx(0.332898 - 3 / 7 * 50e-6, abs=1e-9)
    rising = fit.idle_vmid([0.332848, 0.332898], (0, 7), 0.665)
    assert rising[7] == pytest.approx(0.332898, abs=1e-9)


@pytest.mark.parametrize("levels", [[0.3329, np.nan], [0.3329], [0.3329, 0.35],
                                    [0.3329, 0.5 * 0.3329]])
def test_idle_vmid_refuses_garbled_levels(levels):
    with pytest.raises(SpiceError):
        fit.idle_vmid(levels, (0, 7), 0.665)


def test_blocks_deck_reads_vmid_with_both_pumps_idle(tmp_path):
    corner = spice.Corner(name="ss", process="ss", vdd=0.665, temp=125.0, res_scale=1.2,
                          cap_scale=1.2, wire_scale=2.0, header=tmp_path / "header.spice",
                          netlist=tmp_path / "cells.spice", directory=tmp_path)
    text = fit.blocks_deck(corner, (0, 7))
    idle = text.index("let vmid_idle_c7 = v(vmid)")
    before = text[:idle].rsplit("alter Vpc0", 1)[1]
    assert "alter Vpc2 0.6650" in before
    assert "alter Vup  0\n" in before and "alter Vdn  0\n" in before
    assert "alter Vupb 0.6650" in before and "alter Vdnb 0.6650" in before


def test_model_runs_against_its_own_vmid():
    model = replace(deck.nominal(vdd=0.665), vmid=0.332848)
    curves = list(model.ring.curves)
    curves[0] = (4.9473e9, 5.67e9, 0.0, 0.0)
    model = replace(model, ring=replace(model.ring, curves=curves))
    target = agreement.RATIO * deck.FREF
    assert agreement.vint_for(model, target) == pytest.approx(
        0.332848 + (5e9 - 4.9473e9) / 5.67e9, abs=1e-9)
    text = deck.deck(model, deck.Scenario(name="step", length=1e-6, band=0))
    assert "Vmid    vmid    0  0.332848" in text
    assert ".ic v(vmid)=0.332848 v(vint)=0.332848 v(vprop)=0.332848" in text
    ideal = replace(model, vmid=None)
    assert agreement.vint_for(ideal, target) == pytest.approx(
        0.3325 + (5e9 - 4.9473e9) / 5.67e9, abs=1e-9)
    assert "Vmid    vmid    0  0.332500" in deck.deck(ideal, deck.Scenario(name="s", length=1e-6))


# ---------------------------------------------------------------------------
# Pump charge per cycle
# ---------------------------------------------------------------------------
def filter_waves(pulses, r=14.4e3, cp=446.6e-15, cint=9e-12):
    """vint and vprop of both filters driven by current PULSES (start s,
    width s, amperes), the same current in both pumps, on a 0.1 ps grid."""
    time = np.arange(0, 12e-9, 0.1e-12)
    current = np.zeros_like(time)
    for start, width, amperes in pulses:
        current[(time >= start) & (time < start + width)] += amperes
    vint = np.concatenate([[0.0], np.cumsum(current[:-1] * np.diff(time))]) / cint
    vprop = np.zeros_like(time)
    for k in range(1, time.size):
        step = time[k] - time[k - 1]
        vprop[k] = vprop[k - 1] + step * (current[k - 1] - vprop[k - 1] / r) / cp
    vmid = np.full_like(time, 0.3325)
    return time, vint + 0.342, vprop + 0.3325, vmid


def test_cycle_charges_of_known_pulses():
    pulses = [(1e-9, 300e-12, 40e-6), (4.2e-9, 100e-12, -40e-6)]
    time, vint, vprop, vmid = filter_waves(pulses)
    integral, proportional = agreement.cycle_charges(
        time, vint, vprop, vmid, [0.5e-9, 3.0e-9, 6.0e-9, 11e-9], 14.4e3, 446.6e-15, 9e-12)
    assert integral == pytest.approx([12e-15, -4e-15, 0.0], abs=0.02e-15)
    assert proportional == pytest.approx([12e-15, -4e-15, 0.0], abs=0.1e-15)


def test_cycle_charges_refuse_garbled_input():
    time, vint, vprop, vmid = filter_waves([(1e-9, 300e-12, 40e-6)])
    samples = [0.5e-9, 3.0e-9, 6.0e-9]
    parts = (14.4e3, 446.6e-15, 9e-12)
    bad_vint = vint.copy()
    bad_vint[100] = np.nan
    for arguments in ((time, bad_vint, vprop, vmid, samples),
                      (time, vint[:-1], vprop, vmid, samples),
                      (time, vint, vprop, vmid, [3.0e-9, 0.5e-9]),
                      (time, vint, vprop, vmid, [0.5e-9, 13e-9]),
                      (time, vint, vprop, vmid, [0.5e-9])):
        with pytest.raises(SpiceError):
            agreement.cycle_charges(*arguments, *parts)
    with pytest.raises(SpiceError):
        agreement.cycle_charges(time, vint, vprop, vmid, samples, 0.0, 446.6e-15, 9e-12)
