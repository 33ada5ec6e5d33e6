# ---------------------------------------------------------------------------
# test_crossings.py  Logs, limits and margins of the crossings table
# ---------------------------------------------------------------------------

import os

import pytest

from benches import crossings
from tarvik import spice

LEAST = [crossings.Limit("overlap", 40.0, None)]
MOST = [crossings.Limit("range_low", None, 2.5)]

COMPLETE = """band  0:  1.725  2.001  2.290 GHz
ngspice gain0/gain0: 3.1 s cpu
fmin_ghz = 1.7248
overlap_pct = 59.092
ngspice cpu time 56 s
"""

STOPPED = """band  0:  1.725  2.001  2.290 GHz
ngspice lock04/lock04: 2.5 s cpu
ngspice lock05/lock05: 2.0 s cpu
Traceback (most recent call last):
  File "benches/vco_range.py", line 410, in run_groups
tarvik.spice.SpiceError: lock04_2.dat holds fewer than two points
"""


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------
def test_margin_of_a_min_row_is_the_value_above_it():
    assert crossings.margin(59.1, LEAST) == pytest.approx(19.1)
    assert crossings.margin(31.0, LEAST) == pytest.approx(-9.0)


def test_margin_of_a_max_row_is_the_value_below_it():
    assert crossings.margin(1.72, MOST) == pytest.approx(0.78)
    assert crossings.margin(2.9, MOST) == pytest.approx(-0.4)


def test_margin_takes_the_nearer_limit_in_either_order():
    rows = [crossings.Limit("duty", 45.0, None), crossings.Limit("duty", None, 55.0)]
    assert crossings.margin(53.0, rows) == pytest.approx(2.0)
    assert crossings.margin(53.0, rows[::-1]) == pytest.approx(2.0)
    assert crossings.margin(46.0, rows) == pytest.approx(1.0)


def test_margin_without_a_row_raises():
    with pytest.raises(spice.SpiceError):
        crossings.margin(1.0, [])


def test_limits_are_read_by_figure_and_leave_out_stretch_rows():
    found = crossings.limits(spice.project_root())
    assert found["vco_range.fmin_ghz"] == [crossings.Limit("range_low", None, 2.5)]
    assert found["vco_range.overlap_pct"] == [crossings.Limit("band_overlap", 40, None)]
    assert {row.row for row in found["loop.power_mw"]} == {"power"}
    for bench, figure, _ in crossings.FIGURES:
        assert found[f"{bench}.{figure}"]


def test_limits_without_their_file_raise(tmp_path):
    with pytest.raises(spice.SpiceError):
        crossings.limits(tmp_path)


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------
def test_complete_log_gives_its_figures_and_cpu():
    figures, cpu, complete, error = crossings.read_log(COMPLETE)
    assert figures == {"fmin_ghz": 1.7248, "overlap_pct": 59.092}
    assert cpu == 56.0 and complete and error == ""


def test_stopped_log_gives_its_error_line_and_the_decks_cpu():
    figures, cpu, complete, error = crossings.read_log(STOPPED)
    assert not complete and figures == {}
    assert error == "tarvik.spice.SpiceError: lock04_2.dat holds fewer than two points"
    assert cpu == pytest.approx(4.5)


def test_log_cut_short_names_its_last_line():
    _, _, complete, error = crossings.read_log("band  0:  1.725 GHz\nngspice a/a: 1 s cpu\n")
    assert not complete and error == "ended on: ngspice a/a: 1 s cpu"


def test_empty_log_raises():
    with pytest.raises(spice.SpiceError):
        crossings.read_log("\n  \n")


def write_run(folder, text, wall=30.0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log.cmd").write_text("cd . && python3 -m benches.vco_range\n")
    (folder / "command.log").write_text(text)
    start = os.stat(folder / "command.log.cmd").st_mtime
    os.utime(folder / "command.log", (start + wall, start + wall))


def test_run_wall_time_is_between_the_command_and_its_log(tmp_path):
    write_run(tmp_path / "ss_temp_-40.0", COMPLETE, wall=29.0)
    run = crossings.read_run("vco_range", tmp_path / "ss_temp_-40.0")
    assert run.wall_s == pytest.approx(29.0, abs=0.01)
    assert run.label == "ss_temp_-40.0" and run.complete


def test_missing_log_raises(tmp_path):
    folder = tmp_path / "ss_temp_-40.0"
    folder.mkdir()
    (folder / "command.log.cmd").write_text("cd .\n")
    with pytest.raises(spice.SpiceError, match="command.log"):
        crossings.read_run("vco_range", folder)


def test_crossing_without_a_bench_raises(tmp_path):
    for bench in crossings.BENCHES[:-1]:
        write_run(tmp_path / "spec" / bench / "tt", COMPLETE)
    with pytest.raises(spice.SpiceError, match="no run of loop"):
        crossings.crossing_runs(tmp_path)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def runs_of(figures, stopped=()):
    found = {}
    for bench in crossings.BENCHES:
        if bench in stopped:
            found[bench] = [crossings.Run(bench, "ss_temp_-40.0", {}, 20.0, 4.5, False,
                                          "SpiceError: holds fewer than two points")]
        else:
            found[bench] = [crossings.Run(bench, "ss_temp_-40.0", figures, 20.0, 50.0, True, "")]
    return found


def whole_figures():
    return {figure: 1.0 for _, figure, _ in crossings.FIGURES} | {
        "fmin_ghz": 2.0, "fmax_ghz": 6.0, "overlap_pct": 50.0, "drift_margin_mv": 30.0,
        "bandwidth_min_mhz": 9.0, "bandwidth_max_mhz": 12.0, "phase_margin_deg": 60.0,
        "drift_slips": 0.0, "drift_lol": 0.0, "bringup_failures": 0.0, "lock_time_us": 3.0,
        "phase_error_ps": 2.0}


def test_table_gives_each_figure_with_its_margin():
    rows = crossings.figure_rows(runs_of(whole_figures()), crossings.limits(spice.project_root()))
    by_label = {row[0]: row for row in rows}
    assert by_label["Range, lowest band (GHz)"][2:] == ["2", "at most 2.5", "+0.5"]
    assert by_label["Band overlap (%)"][2:] == ["50", "at least 40", "+10"]
    assert by_label["Drift slips"][4] == "+0"
    assert len(rows) == len(crossings.FIGURES)


def test_table_shows_a_missed_row_with_a_negative_margin():
    limits = crossings.limits(spice.project_root())
    runs = runs_of(whole_figures() | {"lock_time_us": 5.5})
    rows = {row[0]: row for row in crossings.figure_rows(runs, limits)}
    assert rows["Lock time (us)"][4] == "-0.5"
    assert crossings.misses(runs, limits) == ["model.lock_time_us at ss_temp_-40.0 is 5.5, at most 5"]


def test_table_shows_a_stopped_run_as_stopped():
    limits = crossings.limits(spice.project_root())
    runs = runs_of(whole_figures(), stopped=("vco_range",))
    rows = crossings.figure_rows(runs, limits)
    assert all(row[2] == "stopped" for row in rows if row[0].startswith("Range"))
    times = crossings.time_rows(runs)
    assert times[0][3] == "at least 4" and times[0][4].startswith("stopped: SpiceError")
    assert crossings.misses(runs, limits)[0].startswith("vco_range at ss_temp_-40.0 stopped")


def test_table_of_a_complete_run_without_a_figure_raises():
    figures = whole_figures()
    del figures["phase_margin_deg"]
    with pytest.raises(spice.SpiceError, match="phase_margin_deg"):
        crossings.figure_rows(runs_of(figures), crossings.limits(spice.project_root()))


def test_commands_hold_one_out_folder_and_every_setting():
    line = crossings.command("tt_passives_low", "tt", {"res_scale": 0.8, "cap_scale": 0.8})
    assert line[line.index("--out") + 1] == "build/crossings/tt_passives_low"
    assert "res_scale=0.8" in line and "cap_scale=0.8" in line
    assert line[line.index("-j") + 1] == "1"
    assert len({name for name, *_ in crossings.CROSSINGS}) == len(crossings.CROSSINGS) == 6


def test_stopped_log_gives_the_exception_and_ngspice_reason():
    text = STOPPED.replace("tarvik.spice.SpiceError: lock04_2.dat holds fewer than two points",
                           "tarvik.spice.SpiceError: state: ngspice did not finish (exit 1)\n"
                           "Warning: source stepping failed\n"
                           "Error: The operating point could not be simulated successfully.\n"
                           "Error: incomplete or empty netlist")
    _, _, complete, error = crossings.read_log(text)
    assert not complete
    assert error == ("tarvik.spice.SpiceError: state: ngspice did not finish (exit 1) "
                     "(Error: The operating point could not be simulated successfully.)")
