# ---------------------------------------------------------------------------
# test_wire_sweep.py  Logs, margins and table of the wire-load sweep
# ---------------------------------------------------------------------------

import os

import pytest

from benches import wire_sweep
from benches.wire_sweep import Row, Run
from tarvik.spice import SpiceError


FINISHED = """ngspice outbuf/outbuf: 2.1 s cpu
N = 8: count right, settles yes, high 74.9 %
div_fmax_ghz = 20
high_pct_min = 74.9437
ngspice cpu time 41 s
"""

STOPPED = """ngspice outbuf/outbuf: 2.1 s cpu
div_fmax_ghz = 18
Traceback (most recent call last):
  File "benches/divider.py", line 400, in main
tarvik.spice.SpiceError: change: ngspice did not finish (exit 1)
"""


def write_run(base, folder, text, command=True):
    directory = base / "spec" / "divider" / folder
    directory.mkdir(parents=True)
    if command:
        (directory / "command.log.cmd").write_text("python3 -m benches.divider\n")
    (directory / "command.log").write_text(text)


def finished(**figures):
    lines = [f"{name} = {value}" for name, value in figures.items()]
    return "\n".join(lines + ["ngspice cpu time 12 s"]) + "\n"


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

def test_finished_log_gives_figures_and_cpu():
    figures, stopped, cpu = wire_sweep.parse_log(FINISHED)
    assert figures == {"div_fmax_ghz": 20.0, "high_pct_min": 74.9437}
    assert stopped is None
    assert cpu == 41.0


def test_cpu_line_ahead_of_figures_is_read():
    text = "ngspice cpu time 66 s, of which runs 60 s\nlock_time_us = 2.5\n"
    figures, stopped, cpu = wire_sweep.parse_log(text)
    assert stopped is None and cpu == 66.0 and figures == {"lock_time_us": 2.5}


def test_traceback_is_a_stop_with_its_error_line():
    figures, stopped, cpu = wire_sweep.parse_log(STOPPED)
    assert stopped == "tarvik.spice.SpiceError: change: ngspice did not finish (exit 1)"
    assert cpu is None
    assert figures == {"div_fmax_ghz": 18.0}


def test_traceback_after_the_cpu_line_is_still_a_stop():
    text = FINISHED + "Traceback (most recent call last):\nValueError: late\n"
    _, stopped, _ = wire_sweep.parse_log(text)
    assert stopped == "ValueError: late"


def test_stop_names_the_exception_and_the_ngspice_abort_not_the_tail_error():
    text = ("Traceback (most recent call last):\n"
            "tarvik.spice.SpiceError: mid00: ngspice did not finish (exit 1)\n"
            "doAnalyses: pause requested\n"
            "doAnalyses: TRAN:  Timestep too small; trouble with node \"nbias\"\n"
            "Error: incomplete or empty netlist\n"
            "no simulations run!\n")
    _, stopped, _ = wire_sweep.parse_log(text)
    assert stopped.startswith("tarvik.spice.SpiceError: mid00")
    assert "trouble with node" in stopped


def test_log_cut_off_is_a_stop_with_its_last_line():
    _, stopped, _ = wire_sweep.parse_log("div_fmax_ghz = 20\n20 GHz, N = 12: counts\n")
    assert stopped == "log ends: 20 GHz, N = 12: counts"


@pytest.mark.parametrize("text", ["", "\n  \n", "gain_db = nan\nngspice cpu time 3 s\n",
                                  "gain_db = high\nngspice cpu time 3 s\n",
                                  "only words\nngspice cpu time 3 s\n"])
def test_empty_unparsed_or_figureless_log_is_refused(text):
    with pytest.raises(SpiceError):
        wire_sweep.parse_log(text)


def test_folder_names():
    assert wire_sweep.parse_folder("tt_wire_scale_2.0") == ("tt", {}, 2.0)
    assert wire_sweep.parse_folder("ss_temp_-40_wire_scale_1.0") == ("ss", {"temp": "-40"}, 1.0)
    assert wire_sweep.parse_folder("ff_temp_125_wire_scale_2") == ("ff", {"temp": "125"}, 2.0)
    with pytest.raises(SpiceError):
        wire_sweep.parse_folder("tt_temp_125")
    with pytest.raises(SpiceError):
        wire_sweep.parse_folder("xx_wire_scale_1.0")


def test_signoff_stop_line_overrides_a_log_that_looks_finished(tmp_path):
    for corner in wire_sweep.CORNERS:
        for scale in ("1.0", "2.0"):
            write_run(tmp_path, f"{corner}_wire_scale_{scale}", finished(div_fmax_ghz=20))
    (tmp_path.parent / "divider.out").write_text(
        "divider tt wire_scale=2.0: the command of bench divider exited with 1: "
        "SpiceError: killed; see somewhere\n"
        "divider ss wire_scale=1.0: div_fmax_ghz=20\n")
    runs = wire_sweep.read_bench(tmp_path, "divider")
    stopped = [(run.corner, run.scale) for run in runs if run.stopped]
    assert stopped == [("tt", 2.0)]


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

def test_min_row_margin_sign():
    row = Row("divider_speed", "divider.div_fmax_ghz", least=10, most=None)
    assert row.margin(14) == pytest.approx(4)
    assert row.margin(8) == pytest.approx(-2)


def test_max_row_margin_sign():
    row = Row("pfd_reset", "pump.reset_ps", least=None, most=60)
    assert row.margin(45) == pytest.approx(15)
    assert row.margin(70) == pytest.approx(-10)


def test_min_and_max_row_takes_the_nearer_edge_in_both_orders():
    row = Row("duty", "loop.duty_pct", least=45, most=55)
    assert row.margin(47) == pytest.approx(2)
    assert row.margin(54) == pytest.approx(1)
    assert row.margin(44) == pytest.approx(-1)
    assert row.margin(57) == pytest.approx(-2)


def test_min_row_is_not_read_as_max_row():
    least = Row("a", "b.c", least=10, most=None)
    most = Row("a", "b.c", least=None, most=10)
    assert least.margin(12) == pytest.approx(2)
    assert most.margin(12) == pytest.approx(-2)


def test_row_without_limit_is_refused():
    with pytest.raises(SpiceError):
        Row("a", "b.c", least=None, most=None).margin(1)


def test_row_applies_at_its_corners_and_conditions():
    row = Row("power", "loop.power_mw", least=None, most=20, corners=("tt",))
    assert row.applies("tt", {}) and not row.applies("ss", {})
    row = Row("range_low", "vco_range.fmin_ghz", least=None, most=2.5,
              at={"temp": [-40, 125]})
    assert row.applies("ss", {"temp": "-40"}) and not row.applies("ss", {"temp": "25"})


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def runs_of(low, high, corner="tt"):
    return [Run(corner, {}, 1.0, low), Run(corner, {}, 2.0, high)]


def test_lines_give_change_and_margins_at_both_scales():
    rows = [Row("divider_speed", "divider.div_fmax_ghz", least=10, most=None, unit="GHz")]
    lines, faults = wire_sweep.figure_lines("divider", runs_of({"div_fmax_ghz": 16.0},
                                                               {"div_fmax_ghz": 12.0}), rows)
    assert faults == 0
    line, = lines
    assert (line["low"], line["high"]) == ("16", "12")
    assert (line["margin_low"], line["margin_high"]) == ("6", "2")
    assert line["change"].startswith("-4")


def test_margin_gained_is_not_lost():
    rows = [Row("pfd_reset", "pump.reset_ps", least=None, most=60)]
    lines, _ = wire_sweep.figure_lines("pump", runs_of({"reset_ps": 50.0}, {"reset_ps": 40.0}),
                                       rows)
    assert lines[0]["margin_low"] == "10" and lines[0]["margin_high"] == "20"


def test_figure_without_row_has_no_margin():
    lines, faults = wire_sweep.figure_lines("divider", runs_of({"duty_pct": 49.0},
                                                               {"duty_pct": 48.0}), [])
    assert faults == 0
    assert lines[0]["row"] == "" and lines[0]["margin_high"] == ""


def test_missing_figure_shows_as_missing_and_counts():
    rows = [Row("divider_speed", "divider.div_fmax_ghz", least=10, most=None)]
    lines, faults = wire_sweep.figure_lines("divider", runs_of({"div_fmax_ghz": 16.0},
                                                               {"other": 1.0}), rows)
    speed = [line for line in lines if line["figure"] == "div_fmax_ghz"][0]
    assert speed["high"] == "missing" and speed["margin_high"] == "missing"
    assert speed["change"] == ""
    assert faults == 2          # div_fmax_ghz at 2, other at 1


def test_row_figure_never_printed_shows_as_missing():
    rows = [Row("divider_count", "divider.count_errors", least=None, most=0)]
    lines, faults = wire_sweep.figure_lines("divider", runs_of({"a": 1.0}, {"a": 1.0}), rows)
    count = [line for line in lines if line["figure"] == "count_errors"][0]
    assert count["low"] == count["high"] == "missing"
    assert faults == 2


def test_stopped_run_shows_as_stopped_never_as_a_value(tmp_path):
    runs = [Run("tt", {}, 1.0, {"div_fmax_ghz": 16.0}),
            Run("tt", {}, 2.0, {"div_fmax_ghz": 18.0}, stopped="SpiceError: change failed")]
    rows = [Row("divider_speed", "divider.div_fmax_ghz", least=10, most=None)]
    lines, _ = wire_sweep.figure_lines("divider", runs, rows)
    assert lines[0]["high"] == "stopped" and lines[0]["margin_high"] == "stopped"
    text, problems = wire_sweep.render(["divider"], [], {"divider": runs}, rows)
    assert "stopped: SpiceError: change failed" in text
    assert problems == 1


def test_read_bench_refuses_a_missing_log(tmp_path):
    for corner in wire_sweep.CORNERS:
        write_run(tmp_path, f"{corner}_wire_scale_1.0", finished(a=1))
        write_run(tmp_path, f"{corner}_wire_scale_2.0", finished(a=2))
    os.remove(tmp_path / "spec" / "divider" / "ss_wire_scale_2.0" / "command.log")
    with pytest.raises(SpiceError, match="no command.log"):
        wire_sweep.read_bench(tmp_path, "divider")


def test_read_bench_refuses_a_missing_scale(tmp_path):
    for corner in wire_sweep.CORNERS:
        write_run(tmp_path, f"{corner}_wire_scale_1.0", finished(a=1))
    write_run(tmp_path, "tt_wire_scale_2.0", finished(a=2))
    with pytest.raises(SpiceError, match="wire_scale 2.0"):
        wire_sweep.read_bench(tmp_path, "divider")


def test_read_bench_refuses_an_unparsed_log(tmp_path):
    for corner in wire_sweep.CORNERS:
        write_run(tmp_path, f"{corner}_wire_scale_1.0", finished(a=1))
        write_run(tmp_path, f"{corner}_wire_scale_2.0", finished(a=2))
    (tmp_path / "spec" / "divider" / "ff_wire_scale_1.0" / "command.log").write_text("")
    with pytest.raises(SpiceError, match="empty"):
        wire_sweep.read_bench(tmp_path, "divider")


def test_read_bench_reads_wall_time_and_cpu(tmp_path, monkeypatch):
    def no_stat(*args, **kwargs):
        raise OSError("no stat")

    monkeypatch.setattr(wire_sweep.subprocess, "run", no_stat)
    for corner in wire_sweep.CORNERS:
        write_run(tmp_path, f"{corner}_wire_scale_1.0", finished(a=1))
        write_run(tmp_path, f"{corner}_wire_scale_2.0", finished(a=2))
    folder = tmp_path / "spec" / "divider" / "tt_wire_scale_1.0"
    os.utime(folder / "command.log.cmd", (1000, 1000))
    os.utime(folder / "command.log", (1042, 1042))
    run = [r for r in wire_sweep.read_bench(tmp_path, "divider")
           if r.corner == "tt" and r.scale == 1.0][0]
    assert run.wall_s == pytest.approx(42) and run.cpu_s == 12


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def test_benches_come_from_the_configuration():
    benches, rows = wire_sweep.load_config(wire_sweep.CONFIG)
    swept, skipped = wire_sweep.swept_benches(benches)
    assert {"vco_range", "bias", "comparator", "pump", "divider", "loopgain", "model",
            "loop"} <= set(swept)
    assert "logic" not in swept and [name for name, _ in skipped] == ["logic"]
    names = {row.name for row in rows}
    assert {"divider_speed", "range_low", "phase_margin", "power"} <= names


def test_a_bench_added_later_is_swept(tmp_path):
    config = tmp_path / "extra.toml"
    config.write_text('include = "signoff/tarvik.limits.toml"\n'
                      '[[bench]]\nname = "mismatch"\ncommand = "x"\n'
                      '[[bench]]\nname = "flow"\ncommand = "y"\nno_corners = "no corner"\n')
    benches, rows = wire_sweep.load_config(config)
    assert wire_sweep.swept_benches(benches) == (["mismatch"], [("flow", "no corner")])
    assert any(row.figure == "mismatch.phase_error_3sigma_ps" for row in rows)


def test_configuration_without_benches_is_refused(tmp_path):
    with pytest.raises(SpiceError):
        wire_sweep.swept_benches([{"name": "logic", "no_corners": "none"}])
    with pytest.raises(SpiceError):
        wire_sweep.load_config(tmp_path / "absent.toml")


def test_table_from_an_empty_folder_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="no runs"):
        wire_sweep.main(["--table-only", "--out", str(tmp_path),
                         "--table", str(tmp_path / "table.rst")])
    assert not (tmp_path / "table.rst").exists()


def test_run_starts_at_its_log_birth_where_the_file_system_keeps_one(tmp_path):
    write_run(tmp_path, "tt_wire_scale_1.0", finished(a=1))
    folder = tmp_path / "spec" / "divider" / "tt_wire_scale_1.0"
    os.utime(folder / "command.log.cmd", (1000, 1000))
    start = wire_sweep.started(folder)
    assert start == pytest.approx(1000) or start > 1e9


def test_summary_takes_the_least_margin_at_each_scale_in_either_order():
    rows = [Row("divider_speed", "divider.div_fmax_ghz", least=10, most=None, unit="GHz")]
    runs = (runs_of({"div_fmax_ghz": 20.0}, {"div_fmax_ghz": 14.0}, "ss")
            + runs_of({"div_fmax_ghz": 16.0}, {"div_fmax_ghz": 18.0}, "tt"))
    for ordered in (runs, runs[::-1]):
        line, = wire_sweep.summary_lines(["divider"], {"divider": ordered}, rows)
        assert line[2] == "6 (tt)" and line[3] == "4 (ss)"
        assert line[4].startswith("-2")


def test_summary_counts_stopped_runs_and_names_benches_not_swept():
    rows = [Row("divider_speed", "divider.div_fmax_ghz", least=10, most=None),
            Row("logic_failures", "logic.failures", least=None, most=0)]
    runs = [Run("tt", {}, 1.0, {"div_fmax_ghz": 16.0}),
            Run("tt", {}, 2.0, {}, stopped="SpiceError: x")]
    rows.append(Row("jitter", "noise.jitter_ps", least=None, most=4))
    speed, logic, noise = wire_sweep.summary_lines(["divider"], {"divider": runs}, rows,
                                                   [("logic", "no corner")])
    assert speed[3] == "none" and speed[5] == "1 run stopped or missing"
    assert logic[5] == "logic has no corners" and noise[5] == "no noise bench"


def test_table_columns_line_up_under_their_rules():
    lines = wire_sweep.simple_table(["Figure", "State"], [["a_long_name", "x"],
                                                        ["b", "a long last cell"]])
    rule = lines[0].split("  ")
    assert [len(part) for part in rule] == [len("a_long_name"), len("State")]
    assert lines[3].startswith("a_long_name  x") and lines[4].startswith("b            a long")
