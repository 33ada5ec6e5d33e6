# ---------------------------------------------------------------------------
# test_bench_mismatch.py  Static phase error over the mismatch seeds
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import mismatch as bench
from benches import pump
from tarvik import mismatch, spice
from synthetic import VDD, PS, NS, NAN, GARBLED, pulses, corner_at, varied_tt, write_wrdata

RESET_PS = 34.0
DELAY_PS = 20.0
STEP = 1 * PS


# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------
def cycle_charge(offset, zero, up, down):
    """Charge (C) at an fb OFFSET (ps) with slopes UP above and DOWN below
    0 ps (C/ps), crossing zero at ZERO (ps)."""
    at_zero = -(up if zero > 0 else down) * zero
    return at_zero + (up if offset > 0 else down) * offset


def write_condition(directory, name, zero=-3.0, up=3.2e-18, down=3.0e-18, skew=0.0,
                    dump=-12e-3, stop=None):
    """Records of one condition as the bench writes them: the fb edges at
    the bench's offsets, up answering ref SKEW ps later than dn answers fb,
    and a pump pulse after every reference edge that carries the charge of
    its cycle."""
    measured, offsets = pump.schedule(bench.FB_OFFSETS_PS, bench.SETTLE_CYCLES)
    stop = pump.static_stop_ns(bench.FB_OFFSETS_PS, bench.SETTLE_CYCLES) * NS \
        if stop is None else stop
    time = np.arange(0.0, stop, STEP)
    refs = np.array([(pump.START_NS + k * pump.TREF_NS) * NS for k in range(len(offsets))])
    fbs = refs + np.array(offsets) * PS
    half = pump.TREF_NS / 2 * NS
    up_rise = refs + (DELAY_PS + skew) * PS
    down_rise = fbs + DELAY_PS * PS
    ends = np.maximum(up_rise, down_rise) + RESET_PS * PS
    up_wave = pulses(time, up_rise, ends)
    down_wave = pulses(time, down_rise, ends)
    charges = [cycle_charge(offset, zero, up, down) for offset in offsets]
    starts = refs + 100 * PS
    hold = sum(pulses(time, [begin], [begin + 20 * PS], vdd=charge / (20 * PS))
               for begin, charge in zip(starts, charges))
    write_wrdata(directory / f"{name}.dat", time, pulses(time, refs, refs + half),
                 pulses(time, fbs, fbs + half), up_wave, VDD - up_wave, down_wave,
                 VDD - down_wave, hold, np.full(time.size, VDD / 2))
    vint = np.full(time.size, 0.3 * VDD)
    write_wrdata(directory / f"{name}_dump.dat", time, vint + dump, vint)
    return f"{bench.CONDITION_MARK} {name}\n"


def write_die(directory, zeros=(-3.0, 2.0, -1.5, 4.0)):
    text = ""
    for (name, _, _), zero in zip(bench.conditions(), zeros):
        text += write_condition(directory, name, zero)
    return text + spice.DONE_MARK + "\n"


# ---------------------------------------------------------------------------
# One condition and one die
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("zero, skew", [(-3.0, 1.5), (4.0, -2.0), (-22.0, 0.0), (27.5, 0.5)])
def test_condition_reads_zero_slopes_and_skew(tmp_path, zero, skew):
    log = write_condition(tmp_path, "c3_v30", zero, up=3.4e-18, down=2.8e-18, skew=skew)
    found = bench.condition_result(corner_at(tmp_path), tmp_path, "c3_v30", log)
    assert found["zero_ps"] == pytest.approx(zero, abs=0.02)
    assert found["up_slope"] * 1e18 == pytest.approx(3.4, abs=0.01)
    assert found["down_slope"] * 1e18 == pytest.approx(2.8, abs=0.01)
    assert found["skew_ps"] == pytest.approx(skew, abs=0.05)
    assert found["dump_mv"] == pytest.approx(-12.0, abs=1e-6)


def test_die_reads_every_condition(tmp_path):
    log = write_die(tmp_path)
    found = bench.die_results(corner_at(tmp_path), tmp_path, log)
    assert list(found) == [name for name, _, _ in bench.conditions()]
    assert [round(row["zero_ps"], 1) for row in found.values()] == [-3.0, 2.0, -1.5, 4.0]


@pytest.mark.parametrize("case", ["no_record", "no_dump", "no_mark", "short", "no_zero"])
def test_a_seed_run_that_is_missing_or_unfinished_is_refused(tmp_path, case):
    log = write_die(tmp_path)
    if case == "no_record":
        (tmp_path / "c7_v30.dat").unlink()
    elif case == "no_dump":
        (tmp_path / "c3_v70_dump.dat").unlink()
    elif case == "no_mark":
        log = log.replace(f"{bench.CONDITION_MARK} c7_v70\n", "")
    elif case == "short":
        stop = pump.static_stop_ns(bench.FB_OFFSETS_PS, bench.SETTLE_CYCLES) * NS
        write_condition(tmp_path, "c7_v70", stop=stop - 0.5 * NS)
    else:
        write_condition(tmp_path, "c3_v30", zero=55.0)
    with pytest.raises(GARBLED):
        bench.die_results(corner_at(tmp_path), tmp_path, log)


def test_a_missing_seed_directory_is_refused(tmp_path):
    with pytest.raises(GARBLED):
        bench.die_results(corner_at(tmp_path), tmp_path / "seed999", "")


@pytest.mark.parametrize("skew", [3.0, -3.0])
def test_detector_skew_sign(skew):
    time = np.arange(0.0, 1 * NS, 0.1 * PS)
    clock = pulses(time, [200 * PS], [600 * PS])
    up = pulses(time, [(220 + skew) * PS], [260 * PS])
    down = pulses(time, [220 * PS], [260 * PS])
    assert bench.detector_skew(time, clock, clock, up, down, VDD / 2, 0.0, 1 * NS) / PS == \
        pytest.approx(skew, abs=0.05)


def test_detector_skew_without_an_answer_raises():
    time = np.arange(0.0, 1 * NS, 0.1 * PS)
    clock = pulses(time, [200 * PS], [600 * PS])
    up = pulses(time, [220 * PS], [260 * PS])
    with pytest.raises(spice.SpiceError):
        bench.detector_skew(time, clock, clock, up, np.zeros_like(up), VDD / 2, 0.0, 1 * NS)
    with pytest.raises(spice.SpiceError):
        bench.detector_skew(time, clock, clock, up, up, VDD / 2, 0.7 * NS, 1 * NS)


@pytest.mark.parametrize("offsets, charges", [
    ((0.0, -15.0, 15.0, -40.0, 40.0), (6.0, -39.0, 57.0, -114.0, 134.0)),
    ((40.0, -40.0, 15.0, -15.0, 0.0), (134.0, -114.0, 57.0, -39.0, 6.0)),
])
def test_side_slopes_in_either_order(offsets, charges):
    down, up = bench.side_slopes(offsets, charges)
    assert down == pytest.approx(3.0) and up == pytest.approx(3.4)


@pytest.mark.parametrize("offsets, charges", [
    ((-15.0, 15.0, 40.0), (-39.0, 57.0, 134.0)),
    ((0.0, 15.0, 40.0), (6.0, 57.0, 134.0)),
    ((0.0, -15.0, 15.0), (6.0, 9.0, 57.0)),
    ((0.0, -15.0, 15.0), (6.0, -39.0)),
    ((0.0, -15.0, 15.0), (6.0, NAN, 57.0)),
    ((), ()),
])
def test_side_slopes_garbled_raise(offsets, charges):
    with pytest.raises(GARBLED):
        bench.side_slopes(offsets, charges)


def test_dump_offset_dead_record_raises(tmp_path):
    time = np.arange(0.0, 1 * NS, 10 * PS)
    vint = np.full(time.size, 0.21)
    write_wrdata(tmp_path / "dump.dat", time, vint + NAN, vint)
    with pytest.raises(GARBLED):
        bench.dump_offset(tmp_path / "dump.dat")
    with pytest.raises(GARBLED):
        bench.dump_offset(tmp_path / "none.dat")


# ---------------------------------------------------------------------------
# Statistics and figures
# ---------------------------------------------------------------------------
SEEDS = len(mismatch.SEEDS)


def spread(mean, sigma, count=SEEDS):
    """COUNT values with exactly MEAN and sample sigma SIGMA."""
    base = np.linspace(-1.0, 1.0, count)
    return list(mean + sigma * base / np.std(base, ddof=1))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_condition_in_either_order(order):
    names = ["c3_v30", "c7_v70"][::order]
    zeros = dict(zip(names, [spread(-2.0, 6.0), spread(1.0, 4.0)][::order]))
    nominal = dict(zip(names, [-0.8, 1.9][::order]))
    rows = bench.spread_rows(zeros, nominal)
    assert rows["c3_v30"]["three_sigma"] == pytest.approx(20.0)
    assert rows["c7_v70"]["three_sigma"] == pytest.approx(13.0)
    assert rows["c3_v30"]["mean"] == pytest.approx(-2.0)
    assert rows["c3_v30"]["sigma"] == pytest.approx(6.0)
    found = bench.figures(rows)
    assert found["phase_error_3sigma_ps"] == pytest.approx(20.0)
    assert found["phase_error_nominal_ps"] == pytest.approx(1.9)


def test_figures_take_the_magnitude_of_either_sign():
    rows = bench.spread_rows({"c3_v30": spread(-9.0, 2.0), "c7_v70": spread(8.0, 2.0)},
                             {"c3_v30": -2.5, "c7_v70": 1.0})
    found = bench.figures(rows)
    assert found["phase_error_3sigma_ps"] == pytest.approx(15.0)
    assert found["phase_error_nominal_ps"] == pytest.approx(2.5)


@pytest.mark.parametrize("zeros, nominal", [
    ({"c3_v30": spread(1.0, 2.0, SEEDS - 1)}, {"c3_v30": 0.5}),
    ({"c3_v30": spread(1.0, 2.0)[:-1] + [None]}, {"c3_v30": 0.5}),
    ({"c3_v30": spread(1.0, 2.0)[:-1] + [NAN]}, {"c3_v30": 0.5}),
    ({"c3_v30": spread(1.0, 2.0)}, {"c3_v30": NAN}),
    ({"c3_v30": spread(1.0, 2.0)}, {"c3_v30": None}),
    ({"c3_v30": spread(1.0, 2.0)}, {"c7_v30": 0.5}),
    ({}, {}),
])
def test_a_dead_or_missing_seed_is_refused(zeros, nominal):
    with pytest.raises(GARBLED):
        bench.spread_rows(zeros, nominal)


def test_figures_without_a_condition_raise():
    with pytest.raises(spice.SpiceError):
        bench.figures({})


@pytest.mark.parametrize("sign", [1, -1])
def test_correlation_sign(sign):
    causes = [0.1, -0.3, 0.2, 0.05, -0.1]
    values = [sign * (2.0 * cause + 1.0) for cause in causes]
    assert bench.correlation(values, causes) == pytest.approx(sign)


@pytest.mark.parametrize("values, causes", [
    ([1.0, 2.0, 3.0], [0.1, 0.1, 0.1]),
    ([1.0, 2.0, 3.0], [0.1, 0.2]),
    ([1.0, NAN, 3.0], [0.1, 0.2, 0.3]),
    ([1.0, 2.0], [0.1, 0.2]),
])
def test_correlation_garbled_raises(values, causes):
    with pytest.raises(GARBLED):
        bench.correlation(values, causes)


def test_sensitivity_names_the_pump():
    results = []
    for k, ratio in enumerate([0.9, 1.0, 1.1, 0.95, 1.2]):
        down = 3e-18 * ratio
        zero = -40.0 * (down - 3e-18) / (down + 3e-18)
        results.append({"c3_v30": {"zero_ps": zero, "up_slope": 3e-18, "down_slope": down,
                                   "skew_ps": [0.2, -0.1, 0.3, 0.0, -0.3][k],
                                   "dump_mv": [5.0, -3.0, 1.0, -6.0, 2.0][k]}})
    found = bench.sensitivity(results, "c3_v30")
    assert found["pump"] == pytest.approx(-1.0)
    assert abs(found["detector"]) < 0.9 and abs(found["dump"]) < 0.9


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
NODES = {"vint": 0.21, "vdd": 0.7, "vmid": 0.35, "xint.dump": 0.2, "xpfd.rst": 0.0}


def test_one_process_runs_every_condition_of_one_die(tmp_path):
    corner = corner_at(tmp_path)
    states = {name: NODES for name, _, _ in bench.conditions()}
    preamble = mismatch.preamble(corner, tmp_path / "cells_mismatch.spice", 117)
    first = bench.write_run(corner, states, tmp_path, preamble)
    names = [name for name, _, _ in bench.conditions()]
    sources = [line.split()[1] for line in first.splitlines() if line.startswith("source ")]
    assert sources == [f"{name}.cir" for name in names[1:]]
    decks = [first] + [(tmp_path / path).read_text() for path in sources]
    for name, deck in zip(names, decks):
        lines = deck.splitlines()
        assert lines[0].startswith("* static offset")
        assert lines[1] == ".option seed=117"
        assert f"wrdata {name}.dat" in deck and f"wrdata {name}_dump.dat" in deck
        assert f"echo {bench.CONDITION_MARK} {name}" in deck
        assert ".nodeset v(vmid)=0.35" in deck and ".nodeset v(xint.dump)=0.2" in deck
        assert ".nodeset v(vint)" not in deck and ".nodeset v(vdd)" not in deck
        assert ".ic " not in deck and ".option gminsteps=0" in deck
        assert f"chgtol={bench.CHARGE_TOLERANCE:g}" in deck
        assert f" 0 {bench.MAX_STEP_PS}p" in deck
    assert first.rstrip().endswith(f"echo {spice.DONE_MARK}\n.endc\n.end".rstrip())
    assert all(spice.DONE_MARK not in deck for deck in decks[1:])


def test_an_anchored_run_holds_its_nodes_through_the_operating_point(tmp_path):
    corner = corner_at(tmp_path)
    states = {name: NODES for name, _, _ in bench.conditions()}
    first = bench.write_run(corner, states, tmp_path, anchored=True)
    for deck in [first] + [path.read_text() for path in tmp_path.glob("*.cir")]:
        assert ".ic v(vmid)=0.35" in deck and ".nodeset v(vmid)=0.35" in deck
        assert ".ic v(vint)" not in deck


def test_a_new_run_clears_the_last_records(tmp_path):
    write_die(tmp_path)
    states = {name: NODES for name, _, _ in bench.conditions()}
    bench.write_run(corner_at(tmp_path), states, tmp_path)
    assert not list(tmp_path.glob("*.dat"))


NO_POINT = "seed104: Error: Transient op failed, timestep too small"
NAMES = [name for name, _, _ in bench.conditions()]


def fake_seed_runs(monkeypatch, directory, outcomes, whole=()):
    """run_die answering from OUTCOMES in turn (an error text or a log),
    with the calls it was given. The first run leaves whole records of the
    conditions WHOLE."""
    calls = []

    def run_die(corner, states, path, name, preamble=None, anchored=False, names=None):
        calls.append({"states": states, "anchored": anchored, "preamble": preamble,
                      "names": names, "name": name})
        path.mkdir(parents=True, exist_ok=True)
        (path / f"{name}.log").write_text("log")
        outcome = outcomes[len(calls) - 1]
        if outcome.startswith("seed"):
            raise spice.SpiceError(outcome)
        return outcome

    def condition_result(corner, path, name, log_text):
        if name not in whole:
            raise spice.SpiceError(f"no record of {name}")
        return f"first {name}"

    monkeypatch.setattr(bench, "run_die", run_die)
    monkeypatch.setattr(bench, "condition_result", condition_result)
    monkeypatch.setattr(bench, "ramp_states", lambda corner, path, preamble=None, names=None:
                        {"own": preamble, "names": names})
    monkeypatch.setattr(bench, "die_results", lambda corner, path, log, names=None:
                        {name: f"{log} {name}" for name in (names or NAMES)})
    return calls


def test_conditions_without_an_operating_point_run_again_from_the_die_s_ramps(
        monkeypatch, tmp_path):
    calls = fake_seed_runs(monkeypatch, tmp_path / "seed104", [NO_POINT, "again"],
                           whole=NAMES[:2] + NAMES[3:])
    found, again = bench.run_seed(corner_at(tmp_path), tmp_path / "cells", {"nominal": 1},
                                  tmp_path, 104)
    assert again == (NAMES[2],)
    assert list(found) == NAMES
    assert found[NAMES[2]] == f"again {NAMES[2]}" and found[NAMES[0]] == f"first {NAMES[0]}"
    assert calls[0]["states"] == {"nominal": 1} and not calls[0]["anchored"]
    assert calls[1]["anchored"] and calls[1]["names"] == [NAMES[2]]
    assert calls[1]["states"] == {"own": calls[1]["preamble"], "names": [NAMES[2]]}
    assert calls[1]["preamble"].startswith(".option seed=104")
    assert calls[1]["name"] != calls[0]["name"]


def test_a_die_that_runs_is_not_run_again(monkeypatch, tmp_path):
    calls = fake_seed_runs(monkeypatch, tmp_path / "seed101", ["first"])
    found, again = bench.run_seed(corner_at(tmp_path), tmp_path / "cells", {}, tmp_path, 101)
    assert again == () and found[NAMES[0]] == f"first {NAMES[0]}"
    assert len(calls) == 1


@pytest.mark.parametrize("outcomes, whole", [
    (["seed104: ngspice did not finish (exit 1)\nError: no such vector v(ref)"], ()),
    ([NO_POINT, NO_POINT], ()),
    ([NO_POINT], NAMES),
])
def test_a_die_that_fails_otherwise_or_twice_is_refused(monkeypatch, tmp_path, outcomes,
                                                         whole):
    fake_seed_runs(monkeypatch, tmp_path / "seed104", outcomes, whole)
    with pytest.raises(spice.SpiceError):
        bench.run_seed(corner_at(tmp_path), tmp_path / "cells", {}, tmp_path, 104)


def test_a_run_of_some_conditions_holds_only_those(tmp_path):
    states = {name: NODES for name in NAMES}
    first = bench.write_run(corner_at(tmp_path), states, tmp_path, names=[NAMES[3]])
    assert f"wrdata {NAMES[3]}.dat" in first and "source " not in first
    assert first.count(spice.DONE_MARK) == 1
    with pytest.raises(spice.SpiceError):
        bench.write_run(corner_at(tmp_path), states, tmp_path, names=["c5_v50"])


def test_conditions_hold_both_codes_at_both_window_edges():
    found = {(code, level) for _, code, level in bench.conditions()}
    assert found == {(3, 0.30), (3, 0.70), (7, 0.30), (7, 0.70)}


def test_nominal_run_takes_the_corner_cells(tmp_path):
    corner = corner_at(tmp_path)
    states = {name: NODES for name, _, _ in bench.conditions()}
    first = bench.write_run(corner, states, tmp_path)
    assert ".option seed=" not in first
    assert f".include {corner.netlist}" in first


def test_nodesets_need_a_free_node():
    with pytest.raises(spice.SpiceError):
        bench.nodesets("* title\nVhold vint 0 0.21\n", {"vint": 0.21})


def test_worker_count_stays_in_bounds():
    assert 1 <= bench.worker_count(2) <= 2
    assert bench.worker_count(1) == 1


# ---------------------------------------------------------------------------
# Known answer: a sourced deck draws the same die
# ---------------------------------------------------------------------------
DIODES = """.subckt diodes d
N1 d d 0 0 nmos_lvt l=20n nfin=2
N2 d d 0 0 nmos_lvt l=20n nfin=2
.ends diodes
"""


def diode_deck(corner, cells, seed, then=()):
    follow = "".join(f"\nsource {path}" for path in then)
    return f"""diodes of seed {seed}
{mismatch.preamble(corner, cells, seed)}
I1 0 d 1u
X1 d diodes
.control
op
print v(d)
echo seed_done {seed}{follow}
echo {spice.DONE_MARK}
.endc
.end
"""


def test_every_sourced_deck_of_one_seed_draws_the_same_die(tmp_path):
    corner, cells = varied_tt(tmp_path, DIODES)
    (tmp_path / "same.cir").write_text(diode_deck(corner, cells, 121))
    (tmp_path / "other.cir").write_text(diode_deck(corner, cells, 122))
    log = spice.run(diode_deck(corner, cells, 121, ["same.cir", "other.cir"]), "dies", tmp_path)
    voltages = [float(line.split("=")[1]) for line in log.splitlines()
                if line.strip().startswith("v(d) =")]
    assert len(voltages) == 3
    assert voltages[0] == voltages[1]
    assert voltages[2] != voltages[0]
