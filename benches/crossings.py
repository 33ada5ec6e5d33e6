# ---------------------------------------------------------------------------
# crossings.py  Oscillator, loop and model benches at the crossings
# ---------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path
from typing import NamedTuple

from tarvik import spice

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
CONFIG   = "signoff/tarvik.toml"
LIMITS   = ("signoff/tarvik.limits.toml", "signoff/tarvik.toml")
OUT      = Path("build/crossings")
TABLE    = Path("doc/tables/crossings.rst")
BENCHES  = ("vco_range", "loopgain", "model", "loop")
# Every one of these benches runs two ngspice processes of its own, so
# signoff runs one bench at a time to hold two processes in all.
CORES    = 1

# name, corner, --at settings, title
CROSSINGS = (
    ("ss_cold",          "ss", {"temp": -40},                        "ss at −40 °C"),
    ("ff_hot_low",       "ff", {"temp": 125, "vdd": 0.665},          "ff at 125 °C and 0.665 V"),
    ("tt_passives_low",  "tt", {"res_scale": 0.8, "cap_scale": 0.8}, "tt, passives 0.8"),
    ("tt_passives_high", "tt", {"res_scale": 1.2, "cap_scale": 1.2}, "tt, passives 1.2"),
    ("ss_passives_low",  "ss", {"res_scale": 0.8, "cap_scale": 0.8}, "ss, passives 0.8"),
    ("ff_passives_high", "ff", {"res_scale": 1.2, "cap_scale": 1.2}, "ff, passives 1.2"),
)

# bench, figure, label
FIGURES = (
    ("vco_range", "fmin_ghz",             "Range, lowest band (GHz)"),
    ("vco_range", "fmax_ghz",             "Range, highest band (GHz)"),
    ("vco_range", "overlap_pct",          "Band overlap (%)"),
    ("vco_range", "drift_margin_mv",      "Drift margin (mV)"),
    ("vco_range", "ki_ratio_min",         "Ki ratio, least"),
    ("vco_range", "ki_ratio_max",         "Ki ratio, greatest"),
    ("loopgain",  "bandwidth_min_mhz",    "Bandwidth, least (MHz)"),
    ("loopgain",  "bandwidth_max_mhz",    "Bandwidth, greatest (MHz)"),
    ("loopgain",  "phase_margin_deg",     "Phase margin (deg)"),
    ("model",     "drift_slips",          "Drift slips"),
    ("model",     "drift_lol",            "Drift loss-of-lock flags"),
    ("model",     "bringup_failures",     "Bring-up failures"),
    ("model",     "lock_time_us",         "Lock time (us)"),
    ("loop",      "locked",               "Loop locked"),
    ("loop",      "phase_error_ps",       "Static phase error (ps)"),
    ("loop",      "peak_error_diff_pct",  "Agreement, peak error (%)"),
    ("loop",      "settling_diff_pct",    "Agreement, settling (%)"),
    ("loop",      "cycle_diff_pct",       "Agreement, ten cycles (%)"),
)

CPU_LINE = re.compile(r"^ngspice cpu time (\d+(?:\.\d*)?) s")
DECK_CPU = re.compile(r"^ngspice \S+: (\d+(?:\.\d*)?) s cpu")
ERROR    = re.compile(r"\b\w*(?:Error|Exception)\b|\bTraceback\b|\berror\b")
RAISED   = re.compile(r"^[A-Za-z_][\w.]*(?:Error|Exception): ")


class Limit(NamedTuple):
    row: str
    least: float | None
    most: float | None


class Run(NamedTuple):
    bench: str
    label: str                 # the run's folder, for the settings it was made at
    figures: dict
    wall_s: float
    cpu_s: float
    complete: bool             # the bench reached its closing CPU line
    error: str


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------
def limits(root=Path(".")):
    """{figure: [Limit, ...]} of every row of LIMITS that gates, stretch
    rows left out."""
    found = {}
    for name in LIMITS:
        path = Path(root) / name
        if not path.exists():
            raise spice.SpiceError(f"no limits file {path}")
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row.get("stretch"):
                continue
            if "min" not in row and "max" not in row:
                raise spice.SpiceError(f"row {row.get('name')} has no limit")
            found.setdefault(row["figure"], []).append(
                Limit(row["name"], row.get("min"), row.get("max")))
    return found


def margin(value, rows):
    """Least distance of VALUE inside the limits of ROWS, negative where a
    row is missed."""
    if not rows:
        raise spice.SpiceError("a figure has no row to hold it")
    distances = []
    for row in rows:
        if row.least is not None:
            distances.append(value - row.least)
        if row.most is not None:
            distances.append(row.most - value)
    return min(distances)


def limit_text(rows):
    words = []
    for row in rows:
        if row.least is not None:
            words.append(f"at least {row.least:g}")
        if row.most is not None:
            words.append(f"at most {row.most:g}")
    return ", ".join(sorted(set(words)))


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------
def read_log(text):
    """(figures, cpu s, complete, error line) of a command.log's TEXT."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise spice.SpiceError("the log is empty")
    figures = {}
    for line in lines:
        match = spice.VALUE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    closing = CPU_LINE.match(lines[-1])
    if closing:
        return figures, float(closing.group(1)), True, ""
    decks = sum(float(match.group(1)) for match in map(DECK_CPU.match, lines) if match)
    raised = [k for k, line in enumerate(lines) if RAISED.match(line)]
    if raised:
        # ngspice's own reason follows the exception in its log tail
        error = lines[raised[-1]].strip()
        reason = [line.strip() for line in lines[raised[-1] + 1:]
                  if line.strip().startswith("Error:")]
        if reason:
            error += f" ({reason[0]})"
    else:
        errors = [line.strip() for line in lines if ERROR.search(line)]
        error = errors[-1] if errors else f"ended on: {lines[-1].strip()}"
    return figures, decks, False, error


def read_run(bench, folder):
    """Run of BENCH in FOLDER, which holds command.log and command.log.cmd."""
    folder = Path(folder)
    log, command = folder / "command.log", folder / "command.log.cmd"
    for path in (log, command):
        if not path.exists():
            raise spice.SpiceError(f"no {path}")
    figures, cpu, complete, error = read_log(log.read_text(errors="replace"))
    error = error.replace(f"{Path.cwd()}/", "")
    wall = log.stat().st_mtime - command.stat().st_mtime
    return Run(bench, folder.name, figures, wall, cpu, complete, error)


def crossing_runs(folder):
    """{bench: [Run, ...]} of one crossing's --out FOLDER."""
    found = {}
    for bench in BENCHES:
        folders = sorted(path.parent for path in
                         (Path(folder) / "spec" / bench).glob("*/command.log.cmd"))
        if not folders:
            raise spice.SpiceError(f"{folder}: no run of {bench}")
        found[bench] = [read_run(bench, path) for path in folders]
    return found


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def value_text(value):
    return f"{value:.4g}"


def figure_rows(runs, rows_by_figure):
    """[figure label, run, value, limit, margin] for every figure of every
    run, a stopped run's figures shown as stopped."""
    table = []
    for bench, figure, label in FIGURES:
        rows = rows_by_figure.get(f"{bench}.{figure}")
        if not rows:
            raise spice.SpiceError(f"no row holds {bench}.{figure}")
        for run in runs[bench]:
            if not run.complete:
                table.append([label, run.label, "stopped", limit_text(rows), "unknown"])
                continue
            if figure not in run.figures:
                raise spice.SpiceError(f"{bench} run {run.label} printed no {figure}")
            value = run.figures[figure]
            table.append([label, run.label, value_text(value), limit_text(rows),
                          f"{margin(value, rows):+.4g}"])
    return table


def time_rows(runs):
    table = []
    for bench in BENCHES:
        for run in runs[bench]:
            cpu = f"{run.cpu_s:.0f}" if run.complete else f"at least {run.cpu_s:.0f}"
            status = "complete" if run.complete else f"stopped: {run.error}"
            table.append([bench, run.label, f"{run.wall_s:.0f}", cpu, status])
    return table


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def misses(runs, rows_by_figure):
    """Lines naming every stopped run and every missed figure."""
    found = []
    for bench in BENCHES:
        for run in runs[bench]:
            if not run.complete:
                found.append(f"{bench} at {run.label} stopped: {run.error}")
    for bench, figure, _ in FIGURES:
        rows = rows_by_figure[f"{bench}.{figure}"]
        for run in runs[bench]:
            if run.complete and margin(run.figures[figure], rows) < 0:
                found.append(f"{bench}.{figure} at {run.label} is "
                             f"{value_text(run.figures[figure])}, {limit_text(rows)}")
    return found


def document(results, rows_by_figure, commit):
    """Text of the table document from {crossing name: {bench: [Run]}}."""
    opening = (
        f"The benches vco_range, loopgain, model and loop were run at each crossing with "
        f"``signoff sim {CONFIG} BENCH --corner C --at NAME=VALUE`` on commit {commit}, "
        "at wire_scale 2. The vco_range figures come from the schematic, the loopgain and "
        "model figures from the model fitted at the crossing, and the loop figures from "
        "its transistor and settling runs. A margin is the least distance inside the "
        "limits of the rows that hold the figure, negative where a row is missed. A run "
        "is named by its folder, which gives the settings it was made at.")
    text = [".. Generated by benches/crossings.py (make crossings). Do not edit.", "",
            "Crossings of the oscillator, loop gain, model and loop benches",
            "==============================================================", "",
            *textwrap.wrap(opening, 76, break_on_hyphens=False), ""]
    for number, (name, corner, _, title) in enumerate(CROSSINGS, 1):
        if name not in results:
            continue
        runs = results[name]
        heading = f"{number}. {title}"
        text += [heading, "-" * len(heading), "",
                 f"The following table gives the figures at {title}.", "",
                 list_table(["Figure", "Run", "Value", "Limit", "Margin"],
                            figure_rows(runs, rows_by_figure), [26, 30, 12, 18, 12]),
                 "The following table gives each run's wall time and its ngspice CPU time.",
                 "",
                 list_table(["Bench", "Run", "Wall (s)", "CPU (s)", "Status"],
                            time_rows(runs), [12, 30, 10, 12, 36])]
        missed = misses(runs, rows_by_figure)
        text += (["Every run completed, and every figure above meets its limits.", ""] if not missed else
                 ["The following runs stopped or missed a row:", ""]
                 + [f"- {line}" for line in missed] + [""])
    return "\n".join(text)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def command(name, corner, settings):
    line = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "-j", str(CORES),
            "--out", str(OUT / name)]
    for key, value in settings.items():
        line += ["--at", f"{key}={value:g}"]
    return line


def run_crossing(name, corner, settings):
    """Runs the benches at one crossing. signoff exits non-zero when a row
    is missed or a run stops, and the table shows both, so only a missing
    log stops the script (in the table step)."""
    line = command(name, corner, settings)
    print(" ".join(line), flush=True)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{name}.commit").write_text(head_commit() + "\n")
    with open(OUT / f"{name}.out", "w") as out:
        status = subprocess.run(line, stdout=out, stderr=subprocess.STDOUT).returncode
    print(f"{name}: signoff exited with {status}", flush=True)


def head_commit():
    """Short hash of HEAD, marked where the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True)
    if head.returncode != 0 or changes.returncode != 0:
        raise spice.SpiceError("git gave no commit")
    return head.stdout.strip() + (" with changes" if changes.stdout.strip() else "")


def run_commits(names):
    """The commits the crossings NAMES were run on, as one text."""
    found = []
    for name in names:
        path = OUT / f"{name}.commit"
        if not path.exists():
            raise spice.SpiceError(f"no {path}")
        found.append(path.read_text().strip())
    if not all(found):
        raise spice.SpiceError("a crossing's commit is empty")
    return " and ".join(sorted(set(found)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.crossings")
    parser.add_argument("step", choices=["run", "table", "all"])
    parser.add_argument("--only", help="crossings, with commas between them")
    args = parser.parse_args(argv)
    names = [name for name, *_ in CROSSINGS]
    chosen = args.only.split(",") if args.only else names
    unknown = set(chosen) - set(names)
    if unknown:
        parser.error(f"no crossing {sorted(unknown)}")

    if args.step in ("run", "all"):
        for name, corner, settings, _ in CROSSINGS:
            if name in chosen:
                run_crossing(name, corner, settings)
    if args.step in ("table", "all"):
        results = {name: crossing_runs(OUT / name) for name in names}
        TABLE.parent.mkdir(parents=True, exist_ok=True)
        TABLE.write_text(document(results, limits(), run_commits(names)))
        print(f"wrote {TABLE}")


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as problem:
        print(f"crossings: {problem}", file=sys.stderr)
        sys.exit(1)
