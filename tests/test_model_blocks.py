# ---------------------------------------------------------------------------
# test_model_blocks.py  Model parameters from the corner's block runs
# ---------------------------------------------------------------------------

import tempfile
from dataclasses import replace

import numpy as np
import pytest

from benches import logic
from benches import model as bench
from model import deck, fit
from tarvik import measure, spice


def corner_at(tmp_path, vdd=0.7):
    return spice.Corner(name="tt", process="tt", vdd=vdd, temp=25.0, res_scale=1.0,
                        cap_scale=1.0, wire_scale=2.0, header=tmp_path / "header.spice",
                        netlist=tmp_path / "cells.spice", directory=tmp_path)


# ---------------------------------------------------------------------------
# Preset switch
# ---------------------------------------------------------------------------

def switch_readings(ohms=(240.0, 270.0), levels=(0.294, 0.406), vmid=0.35, leak=1e-9):
    # the holding source's branch current flows from vint into the source
    on = [leak - (level - vmid) / ohm for level, ohm in zip(levels, ohms)]
    return list(levels), [vmid] * len(levels), on, [leak] * len(levels)


def test_preset_resistance_is_the_chord_to_vmid():
    assert fit.preset_resistance(*switch_readings()) == pytest.approx([240.0, 270.0])
    levels, vmid, on, off = switch_readings()
    swapped = fit.preset_resistance(levels[::-1], vmid, on[::-1], off)
    assert swapped == pytest.approx([270.0, 240.0])


def test_preset_resistance_refuses_the_wrong_sign():
    levels, vmid, on, off = switch_readings()
    with pytest.raises(spice.SpiceError):
        fit.preset_resistance(levels, vmid, off, on)
    with pytest.raises(spice.SpiceError):
        fit.preset_resistance(levels, vmid, off, off)


@pytest.mark.parametrize("change", [
    lambda r: (r[0][:1], r[1], r[2], r[3]),
    lambda r: ([], [], [], []),
    lambda r: (r[0], [np.nan, 0.35], r[2], r[3]),
    lambda r: (r[0], r[1], r[2], [None, 0.0]),
    lambda r: ([0.3505, 0.406], r[1], r[2], r[3])])
def test_preset_resistance_refuses_missing_or_garbled_readings(change):
    with pytest.raises((spice.SpiceError, TypeError)):
        fit.preset_resistance(*change(switch_readings()))


def test_blocks_deck_holds_vint_at_the_search_taps_for_the_preset(tmp_path):
    text = fit.blocks_deck(corner_at(tmp_path), (3, 7), idle=False, preset=True)
    sweeps = text.index("* preset switch")
    assert text.index("alter Vpre 0.0000", sweeps) < text.index("alter Vpre 0.7000", sweeps)
    assert "dc Vholdi 0.29400 0.40600 0.11200" in text
    assert text.index("alter Vpre 0\n", sweeps) < text.index("* pump currents by code")
    assert "preset_on_i1" in text
    assert "* preset switch" not in fit.blocks_deck(corner_at(tmp_path), (3, 7), idle=False)


# ---------------------------------------------------------------------------
# Pump currents of the measured codes only
# ---------------------------------------------------------------------------

def blocks_log(codes, preset=True, drop=None):
    values = {"search_high": 0.406, "search_low": 0.294, "lock_high": 0.49, "lock_low": 0.21,
              "prop_low_re": 1 / 12e3, "prop_high_im": 2 * np.pi * fit.HIGH_HERTZ * 0.37e-12,
              "int_low_im": 2 * np.pi * fit.LOW_HERTZ * 7.5e-12}
    for code in codes:
        for state, sign in (("up", 1), ("down", -1)):
            values[f"prop_{state}_c{code}"] = sign * (code + 1) * 6e-6
            values[f"int_{state}_c{code}"] = sign * (code + 1) * 0.75e-6
            values[f"vmid_{state}_c{code}"] = 0.35
    if preset:
        levels, vmid, on, off = switch_readings()
        for index in range(2):
            values[f"preset_on_i{index}"] = on[index]
            values[f"preset_off_i{index}"] = off[index]
            values[f"preset_on_vmid{index}"] = vmid[index]
            values[f"preset_off_vmid{index}"] = vmid[index]
    values.pop(drop, None)
    return "\n".join(f"{name} = {value:.9e}" for name, value in values.items())


def fake_blocks(monkeypatch, tmp_path, text):
    def run(deck_text, name, directory, extra_osdi=()):
        directory.mkdir(parents=True, exist_ok=True)
        (directory / "nodes.txt").write_text(".ic v(vmid)=0.35\n")
        return text if name == "blocks" else ""
    monkeypatch.setattr(fit.spice, "run", run)


def test_blocks_hold_currents_of_the_measured_codes_only(monkeypatch, tmp_path):
    fake_blocks(monkeypatch, tmp_path, blocks_log((3, 4, 5, 7)))
    blocks = fit.measure_blocks(corner_at(tmp_path), (3, 4, 5, 7), idle=False, preset=True)
    assert [code for code in range(8) if blocks.int_up[code] is not None] == [3, 4, 5, 7]
    assert blocks.int_up[3] == pytest.approx(3e-6) and blocks.int_down[7] == pytest.approx(6e-6)
    assert blocks.preset_ohm == pytest.approx((240.0, 270.0))


def test_blocks_refuse_a_missing_preset_reading(monkeypatch, tmp_path):
    fake_blocks(monkeypatch, tmp_path, blocks_log((3, 7), drop="preset_off_i1"))
    with pytest.raises(spice.SpiceError, match="preset_off_i1"):
        fit.measure_blocks(corner_at(tmp_path), (3, 7), idle=False, preset=True)


# ---------------------------------------------------------------------------
# Decks that can select an unmeasured code
# ---------------------------------------------------------------------------

def measured_only(codes):
    model = deck.nominal()
    tables = {name: [value if code in codes else None
                     for code, value in enumerate(getattr(model.pumps, name))]
              for name in ("prop_up", "prop_down", "int_up", "int_down")}
    return replace(model, pumps=replace(model.pumps, **tables))


def test_pumps_refuse_an_unmeasured_code():
    model = measured_only((3, 4, 5, 7))
    assert model.pumps.measured_codes() == (3, 4, 5, 7)
    assert model.pumps.prop(3) == pytest.approx(25e-6)
    for code in (0, 2, 6):
        with pytest.raises(spice.SpiceError):
            model.pumps.integral(code)


def test_deck_tables_hold_the_measured_codes_only():
    text = deck.deck(measured_only((3, 7)), deck.Scenario(name="s", length=1e-6, ratio=8,
                                                          prop_code=3, int_code=7))
    assert "pwl(V(pcode), 3, 2.500000e-05, 7, 5.000000e-05)" in text


@pytest.mark.parametrize("change", [{"prop_code": 2}, {"int_code": 6}, {"ratio": 12},
                                    {"ratio": 12, "logic": logic.logic_block({"ratio": 12})},
                                    {"logic": logic.logic_block({"ratio": 16, "change": 12})}])
def test_deck_refuses_a_scenario_that_selects_an_unmeasured_code(change):
    model = measured_only((3, 4, 7))
    scenario = replace(deck.Scenario(name="s", length=1e-6, ratio=16), **change)
    with pytest.raises(spice.SpiceError, match="not measured"):
        deck.deck(model, scenario)


@pytest.mark.parametrize("change", [{}, {"prop_code": 3, "int_code": 4},
                                    {"logic": logic.logic_block({"ratio": 16, "change": 8})},
                                    {"ratio": 10, "logic": logic.logic_block({"ratio": 10})}])
def test_deck_takes_a_scenario_on_measured_codes(change):
    model = measured_only((3, 4, 7))
    deck.deck(model, replace(deck.Scenario(name="s", length=1e-6, ratio=16), **change))


def test_the_logic_out_of_reset_needs_its_own_codes():
    # N = 8 alone uses code 3, but the logic starts at N = 16 with code 7
    model = measured_only((3, 4))
    with pytest.raises(spice.SpiceError, match=r"\[7\]"):
        deck.deck(model, deck.Scenario(name="s", length=1e-6, ratio=8,
                                       logic=logic.logic_block({"ratio": 8})))


# ---------------------------------------------------------------------------
# Reset and comparator delays
# ---------------------------------------------------------------------------

def test_model_delays_take_off_the_model_paths():
    reset, delay = fit.model_delays(34e-12, [70.9e-12, 70.3e-12])
    assert reset == pytest.approx(34e-12 - deck.RESET_PATH)
    assert delay == pytest.approx(70.9e-12 - deck.LATCH_PATH)
    assert fit.model_delays(34e-12, [70.3e-12, 70.9e-12])[1] == pytest.approx(delay)


@pytest.mark.parametrize("pulse, decisions", [(34e-12, []), (np.nan, [70e-12]),
                                              (34e-12, [70e-12, np.nan]), (2e-12, [70e-12]),
                                              (34e-12, [-70e-12, 80e-12]), (34e-12, [1e-12])])
def test_model_delays_refuse_missing_or_short_readings(pulse, decisions):
    with pytest.raises(spice.SpiceError):
        fit.model_delays(pulse, decisions)


def run_model(model, scenario, name):
    with tempfile.TemporaryDirectory() as directory:
        spice.run(deck.deck(model, scenario), name, directory, extra_osdi=[deck.OSDI])
        return spice.read_wrdata(f"{directory}/{name}.dat")


def test_model_reset_pulse_is_the_gate_delay_and_its_path():
    if not deck.OSDI.exists():
        pytest.fail(f"{deck.OSDI} is not built; run make build")
    from benches import pump
    model = deck.nominal()
    model.pumps.reset = 31e-12
    time, signals = run_model(model, deck.Scenario(
        name="reset", length=12e-9, step=0.05, saves=("v(up_a)", "v(dn_a)"), maxstep=20e-12,
        sample=0.1e-12), "reset")
    start = (deck.FIRST_EDGE + 1) * deck.TREF - 0.3e-9
    width = pump.overlap(time, signals[4], signals[5], 0.5, start, start + 1e-9)
    assert width == pytest.approx(31e-12 + deck.RESET_PATH, abs=0.3e-12)


def test_model_comparator_output_is_the_clock_delay_and_its_path():
    if not deck.OSDI.exists():
        pytest.fail(f"{deck.OSDI} is not built; run make build")
    model = deck.nominal()
    model.window.delay = 60e-12
    extra = ("Aabovex [above] [above_x] fastout\n"
             ".model fastout dac_bridge (out_low=0 out_high=1 t_rise=1p t_fall=1p)")
    time, signals = run_model(model, deck.Scenario(
        name="latch", length=8e-9, vint=0.6, extra=extra, saves=("v(above_x)", "v(refa)"),
        maxstep=20e-12, sample=0.1e-12), "latch")
    clock = measure.crossings(time, signals[5], 0.35, "rise")[0]
    output = measure.crossings(time, signals[4], 0.5, "rise")[0]
    # the output bridge's own 1 ps edge puts its crossing about 0.5 ps late
    assert output - clock == pytest.approx(60e-12 + deck.LATCH_PATH + 0.5e-12, abs=0.6e-12)


# ---------------------------------------------------------------------------
# Parameter table
# ---------------------------------------------------------------------------

def test_parameter_table_names_each_run_folder(tmp_path):
    model = replace(deck.nominal(), measured_bands=(0, 8))
    points = {8: (0, 0.37, 2.5e9), 10: (2, 0.36, 3.125e9), 12: (4, 0.35, 3.75e9),
              16: (8, 0.34, 5e9)}
    rows = bench.parameter_rows
    folders = {"blocks", "filters", "static_c7_v50", "search", "wide", "curve_b00", "curve_b08",
               "gain0", "gain1", "slope_b00_t-40", "slope_b08_t-40",
               "slope_b00_t125", "slope_b08_t125", "count_5ghz_n8"}
    for folder in folders:
        (tmp_path / folder).mkdir()
    found = rows(model, points, tmp_path)
    named = {name: folder for name, _, folder in found}
    assert named["reset gate delay"] == "static_c7_v50"
    assert named["comparator clock delay"] == " ".join(fit.COMPARATOR_RUNS)
    assert named["preset switch"] == "blocks" and named["band 8 curve"] == "curve_b08"
    assert "band 3 curve" not in named
    table = bench.parameter_table(found)
    assert table.splitlines()[0].split() == ["parameter", "value", "run", "folder"]
    assert named["Kp at N = 8"] == named["Kp at N = 12"] == "gain0"
    assert named["Kp at N = 10"] == named["Kp at N = 16"] == "gain1"
    (tmp_path / "gain1").rmdir()
    with pytest.raises(spice.SpiceError, match="gain1"):
        rows(model, points, tmp_path)
