# ---------------------------------------------------------------------------
# test_bench_bands.py  Band-transition overlap over the mismatch seeds
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import bands, vco_range
from tarvik import mismatch, spice
from synthetic import NAN, GARBLED, corner_at, write_wrdata

LOW, HIGH = bands.EDGES


def readings(ghz=None):
    """{point: GHz} of a bank whose bands step by 0.35 GHz over a 0.8 GHz
    range, with GHZ overriding single points."""
    found = {(band, edge): 2.0 + 0.35 * band + (0.8 if edge == HIGH else 0.0)
             for band, edge in bands.points()}
    found.update(ghz or {})
    return found


# ---------------------------------------------------------------------------
# Windows and decks
# ---------------------------------------------------------------------------
def test_points_hold_both_bands_of_every_transition_at_both_edges():
    points = bands.points()
    assert len(points) == 12 and len(set(points)) == 12
    assert [band for band, _ in points[::2]] == [3, 4, 7, 8, 11, 12]
    assert {edge for _, edge in points} == {vco_range.WINDOW_LOW, vco_range.WINDOW_HIGH}


def test_windows_are_vco_range_search_windows(tmp_path):
    corner = corner_at(tmp_path)
    rates = {point: 1.0 + 0.5 * k for k, point in enumerate(bands.points())}
    found = bands.windows(corner, rates)
    for k, ((band, edge), window) in enumerate(found.items()):
        level, offset, step, stop, periods, own = window
        assert level == pytest.approx(edge * 0.7, abs=1e-12) and offset == 0.0
        assert step == vco_range.step_ps_for(vco_range.planned_ghz(band, vco_range.WINDOW_HIGH))
        assert stop == pytest.approx(max(vco_range.window_stop_ns(1.0 + 0.5 * k,
                                                                  vco_range.PERIODS),
                                         0.1 * step))
        assert periods == vco_range.PERIODS and own == band


def test_windows_hold_at_least_the_grid_steps(tmp_path):
    corner = corner_at(tmp_path)
    slow = bands.windows(corner, {point: 1.0 for point in bands.points()})
    fast = bands.windows(corner, {point: 50.0 for point in bands.points()})
    for point in bands.points():
        step = slow[point][2]
        assert slow[point][3] == pytest.approx(vco_range.window_stop_ns(1.0, 1))
        assert slow[point][3] > bands.GRID_STEPS * step * 1e-3
        assert fast[point][3] == pytest.approx(bands.GRID_STEPS * step * 1e-3)


def test_die_deck_draws_its_seed_ahead_of_the_corner(tmp_path):
    corner = corner_at(tmp_path)
    planned = bands.windows(corner, {point: 4.0 for point in bands.points()})
    deck = bands.die_deck(corner, tmp_path / "varied.spice", 117, "die117", planned,
                          {"nbias": 0.3})
    lines = deck.splitlines()
    assert lines[0] == "* vco_range die117"
    assert lines[1] == ".option seed=117"
    assert lines[2] == f".include {corner.header}"
    assert lines[3] == f".include {tmp_path / 'varied.spice'}"
    assert f".temp {bands.TEMP}" in lines
    assert f".include {corner.netlist}\n" not in deck
    assert deck.count("tran ") == 12 and deck.count("alter vband3") == 12


def test_die_deck_without_the_corner_preamble_raises(tmp_path, monkeypatch):
    corner = corner_at(tmp_path)
    planned = bands.windows(corner, {point: 4.0 for point in bands.points()})
    monkeypatch.setattr(vco_range, "group_deck", lambda *args: "* title\n.end\n")
    with pytest.raises(spice.SpiceError, match="preamble"):
        bands.die_deck(corner, tmp_path / "varied.spice", 101, "die101", planned, {})


def ring_wave(ghz, stop_ns, vdd=0.7, step_ps=2.0):
    """Ring output from 0 V, first rise after half a period, up to STOP_NS."""
    time = np.arange(0.0, stop_ns * 1e-9, step_ps * 1e-12)
    phase = time * ghz * 1e9 - 0.5
    out = np.where((phase >= 0) & (phase % 1.0 < 0.5), vdd, 0.0)
    return time, out, np.full(time.size, -1e-4)


def fake_dies(corner, monkeypatch, ghz_of, first_point=None, failed=None, error=None):
    """Runs dies() on decks whose windows ring at GHZ_OF(seed, point) over
    their own stop time. FIRST_POINT, when given, is written with one row
    whenever it is not the first window of its deck. FAILED (seed, point)
    writes no waveform in a deck that starts from a nodeset, and its deck
    ends with ERROR."""
    runs = []

    def fake_run(deck, name, directory):
        seed = int(name[3:].split("_")[0])
        runs.append(name)
        lines = deck.splitlines()
        stops = [float(line.split()[2][:-1]) for line in lines if line.startswith("tran ")]
        codes = zip(*[[float(line.split()[-1]) / 0.7 for line in lines
                       if line.startswith(f"alter vband{bit} ")] for bit in range(4)])
        codes = [int(round(sum(bit * 2 ** k for k, bit in enumerate(code)))) for code in codes]
        levels = [float(line.split()[-1]) / 0.7 for line in lines
                  if line.startswith("alter vint ")]
        directory.mkdir(parents=True, exist_ok=True)
        failing = False
        for k, (stop, band, level) in enumerate(zip(stops, codes, levels)):
            point = next(p for p in bands.points() if p[0] == band and abs(p[1] - level) < 1e-6)
            if (seed, point) == failed and ".nodeset" in deck:
                failing = True
                continue
            time, out, current = ring_wave(ghz_of(seed, point), stop)
            if point == first_point and k > 0:
                time, out, current = time[:1], out[:1], current[:1]
            write_wrdata(directory / f"{name}_{k}.dat", time, out, current)
        (directory / f"{name}.log").write_text(f"{error}\n" if failing else "")
        if failing:
            raise spice.SpiceError(f"{name}: {error}")
        return ""

    monkeypatch.setattr(bands.spice, "run", fake_run)
    monkeypatch.setattr(bands.mismatch, "netlist",
                        lambda corner, directory: (directory / "varied.spice", 124))
    return bands.dies(corner, readings(), {"nbias": 0.3}), runs


def test_dies_run_once_a_seed_over_every_point(tmp_path, monkeypatch):
    corner = corner_at(tmp_path)
    found, runs = fake_dies(corner, monkeypatch,
                            lambda seed, point: readings()[point] * (1 + 0.001 * (seed - 120)))
    assert runs == [f"die{seed}" for seed in mismatch.SEEDS]
    assert set(found) == set(mismatch.SEEDS)
    for seed in mismatch.SEEDS:
        assert set(found[seed]) == set(bands.points())
        for point, ghz in found[seed].items():
            assert ghz == pytest.approx(readings()[point] * (1 + 0.001 * (seed - 120)),
                                        rel=1e-2)


def test_dies_rerun_slow_dies_and_a_window_stopped_at_its_start(tmp_path, monkeypatch):
    corner = corner_at(tmp_path)
    slow, slower = mismatch.SEEDS[5], mismatch.SEEDS[30]
    shares = {slow: 0.5, slower: 0.15}
    stopped = (7, HIGH)
    found, runs = fake_dies(
        corner, monkeypatch,
        lambda seed, point: readings()[point] * shares.get(seed, 1.0),
        first_point=stopped)
    retried = sorted(name for name in runs if "retry" in name)
    assert len(runs) == len(mismatch.SEEDS) + len(retried)
    assert f"die{slow}_retry1" in retried and f"die{mismatch.SEEDS[0]}_retry1" in retried
    assert f"die{slower}_retry2" in retried
    for seed, share in shares.items():
        assert found[seed][(3, LOW)] == pytest.approx(share * readings()[(3, LOW)], rel=1e-2)
    assert found[mismatch.SEEDS[0]][stopped] == pytest.approx(readings()[stopped], rel=1e-2)


def test_dies_of_a_dead_ring_raise_after_the_reruns(tmp_path, monkeypatch):
    corner = corner_at(tmp_path)
    with pytest.raises(spice.SpiceError, match="whole period"):
        fake_dies(corner, monkeypatch,
                  lambda seed, point: 0.05 if seed == mismatch.SEEDS[-1] else readings()[point])


# ---------------------------------------------------------------------------
# Overlap of each transition
# ---------------------------------------------------------------------------
def test_transition_overlap_known_answer():
    found = bands.transition_overlaps(readings())
    assert list(found) == list(bands.TRANSITIONS)
    for value in found.values():
        assert value == pytest.approx((0.8 - 0.35) / 0.8 * 100, abs=1e-9)


@pytest.mark.parametrize("wider", [7, 8])
def test_transition_overlap_takes_the_wider_band_in_either_order(wider):
    wide = readings({(wider, HIGH): readings()[(wider, HIGH)] + 0.2})
    found = bands.transition_overlaps(wide)
    shared = 0.8 - 0.35 + (0.2 if wider == 7 else 0.0)
    assert found[(7, 8)] == pytest.approx(shared / 1.0 * 100, abs=1e-9)
    assert found[(3, 4)] == pytest.approx((0.8 - 0.35) / 0.8 * 100, abs=1e-9)


def test_transition_overlap_of_a_gap_is_negative():
    gap = readings({(12, LOW): readings()[(11, HIGH)] + 0.1,
                    (12, HIGH): readings()[(11, HIGH)] + 0.9})
    assert bands.transition_overlaps(gap)[(11, 12)] == pytest.approx(-0.1 / 0.8 * 100,
                                                                     abs=1e-9)


def test_transition_overlap_of_bands_out_of_order_raises():
    swapped = readings({(3, LOW): readings()[(4, LOW)], (3, HIGH): readings()[(4, HIGH)],
                        (4, LOW): readings()[(3, LOW)], (4, HIGH): readings()[(3, HIGH)]})
    with pytest.raises(spice.SpiceError, match="bands 3 to 4"):
        bands.transition_overlaps(swapped)


def test_dies_rerun_a_window_whose_operating_point_failed(tmp_path, monkeypatch):
    corner = corner_at(tmp_path)
    seed = mismatch.SEEDS[1]
    found, runs = fake_dies(corner, monkeypatch, lambda seed, point: readings()[point],
                            failed=(seed, (7, LOW)),
                            error="Error: Transient op failed, timestep too small\n"
                                  "Error: The operating point could not be simulated "
                                  "successfully.\nError: no such vector v(out)")
    assert [name for name in runs if "retry" in name] == [f"die{seed}_retry1"]
    assert found[seed][(7, LOW)] == pytest.approx(readings()[(7, LOW)], rel=1e-2)


@pytest.mark.parametrize("error", ["Error: singular matrix", "ngspice did not finish (exit 1)"])
def test_dies_with_another_error_raise(tmp_path, monkeypatch, error):
    corner = corner_at(tmp_path)
    with pytest.raises(spice.SpiceError, match=error.split()[1]):
        fake_dies(corner, monkeypatch, lambda seed, point: readings()[point],
                  failed=(mismatch.SEEDS[2], (8, HIGH)), error=error)


def test_dies_with_an_op_failure_and_another_error_raise(tmp_path, monkeypatch):
    corner = corner_at(tmp_path)
    with pytest.raises(spice.SpiceError, match="singular"):
        fake_dies(corner, monkeypatch, lambda seed, point: readings()[point],
                  failed=(mismatch.SEEDS[2], (8, HIGH)),
                  error="Error: Transient op failed\nError: singular matrix")


@pytest.mark.parametrize("point, value", [
    ((8, LOW), NAN), ((8, HIGH), 0.0), ((11, LOW), None), ((4, HIGH), -3.0),
    ((12, HIGH), float("inf")),
])
def test_transition_overlap_of_a_dead_reading_raises(point, value):
    with pytest.raises(GARBLED):
        bands.transition_overlaps(readings({point: value}))


def test_transition_overlap_of_a_missing_point_raises():
    found = readings()
    del found[(12, LOW)]
    with pytest.raises(spice.SpiceError):
        bands.transition_overlaps(found)


# ---------------------------------------------------------------------------
# Statistics over the seeds
# ---------------------------------------------------------------------------
def spread(mean, step):
    """Overlaps over the seeds: MEAN plus and minus STEP, alternately."""
    return [mean + (step if k % 2 else -step) for k in range(len(mismatch.SEEDS))]


def per_seed(columns):
    return {seed: {pair: columns[pair][k] for pair in bands.TRANSITIONS}
            for k, seed in enumerate(mismatch.SEEDS)}


@pytest.mark.parametrize("worst", range(3))
def test_least_three_sigma_takes_the_worst_transition_wherever_it_is(worst):
    columns = {pair: spread(58.0, 1.0) for pair in bands.TRANSITIONS}
    columns[bands.TRANSITIONS[worst]] = spread(50.0, 2.0)
    figure, statistics = bands.least_three_sigma(per_seed(columns))
    sigma = np.std(spread(50.0, 2.0), ddof=1)
    assert figure == pytest.approx(50.0 - 3 * sigma, abs=1e-9)
    assert statistics[bands.TRANSITIONS[worst]] == pytest.approx((50.0, sigma), abs=1e-9)


def test_least_three_sigma_weighs_the_spread_against_the_mean():
    columns = {pair: spread(58.0, 0.5) for pair in bands.TRANSITIONS}
    columns[(3, 4)] = spread(55.0, 0.5)
    columns[(11, 12)] = spread(60.0, 4.0)
    figure, _ = bands.least_three_sigma(per_seed(columns))
    assert figure == pytest.approx(60.0 - 3 * np.std(spread(60.0, 4.0), ddof=1), abs=1e-9)


def test_least_three_sigma_keeps_the_sign_of_a_gap():
    columns = {pair: spread(-5.0, 1.0) for pair in bands.TRANSITIONS}
    figure, _ = bands.least_three_sigma(per_seed(columns))
    assert figure == pytest.approx(-5.0 - 3 * np.std(spread(-5.0, 1.0), ddof=1), abs=1e-9)


def test_least_three_sigma_of_a_missing_seed_raises():
    found = per_seed({pair: spread(58.0, 1.0) for pair in bands.TRANSITIONS})
    del found[mismatch.SEEDS[17]]
    with pytest.raises(spice.SpiceError, match=str(mismatch.SEEDS[17])):
        bands.least_three_sigma(found)


def test_least_three_sigma_of_a_stranger_seed_raises():
    found = per_seed({pair: spread(58.0, 1.0) for pair in bands.TRANSITIONS})
    found[999] = dict(found[mismatch.SEEDS[0]])
    with pytest.raises(spice.SpiceError, match="999"):
        bands.least_three_sigma(found)


@pytest.mark.parametrize("value", [NAN, None, float("inf")])
def test_least_three_sigma_of_a_dead_overlap_raises(value):
    found = per_seed({pair: spread(58.0, 1.0) for pair in bands.TRANSITIONS})
    found[mismatch.SEEDS[3]][(7, 8)] = value
    with pytest.raises(spice.SpiceError):
        bands.least_three_sigma(found)


def test_least_three_sigma_of_a_missing_transition_raises():
    found = per_seed({pair: spread(58.0, 1.0) for pair in bands.TRANSITIONS})
    del found[mismatch.SEEDS[9]][(11, 12)]
    with pytest.raises(spice.SpiceError):
        bands.least_three_sigma(found)
