# ---------------------------------------------------------------------------
# wire_sweep.py  Every corner bench at wire_scale 1 and 2
# ---------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from tarvik.spice import NUMBER, VALUE_LINE, SpiceError, project_root

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

CONFIG   = Path("signoff/tarvik.toml")
OUT      = Path("build/wire_sweep")
TABLE    = Path("doc/tables/wire_sweep.rst")
CORNERS  = ("tt", "ss", "ff")
SCALES   = (1.0, 2.0)
JOBS     = 1

CPU_LINE   = re.compile(r"^ngspice cpu time:?\s+(" + NUMBER + r")\s*s\b")
ERROR_LINE = re.compile(r"^(?:[A-Za-z_][\w.]*\.)?[A-Za-z_]\w*(?:Error|Exception):\s")
ABORT_LINES = (re.compile(r"timestep too small", re.IGNORECASE), re.compile(r"^doAnalyses:"))
LOOSE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FOLDER     = re.compile(r"^(?P<corner>[a-z]+)(?P<at>(_[a-z_]+_[^_]+)*?)"
                        r"_wire_scale_(?P<scale>" + NUMBER + r")$")


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    least: float | None
    most: float | None
    unit: str = ""
    corners: tuple | None = None
    at: dict = field(default_factory=dict)
    stretch: bool = False

    def applies(self, corner, at):
        if self.corners is not None and corner not in self.corners:
            return False
        for key, wanted in self.at.items():
            wanted = wanted if isinstance(wanted, list) else [wanted]
            if key in at and not any(_same(at[key], value) for value in wanted):
                return False
        return True

    def margin(self, value):
        """Distance inside the limit, in the figure's unit: positive while
        the row holds, negative by as much as it is missed."""
        margins = []
        if self.least is not None:
            margins.append(value - self.least)
        if self.most is not None:
            margins.append(self.most - value)
        if not margins:
            raise SpiceError(f"row {self.name} has neither min nor max")
        return min(margins)

    def limit_text(self):
        parts = []
        if self.least is not None:
            parts.append(f"at least {self.least:g}")
        if self.most is not None:
            parts.append(f"at most {self.most:g}")
        text = " and ".join(parts) + (f" {self.unit}" if self.unit else "")
        return text + (" (stretch)" if self.stretch else "")


def _same(text, value):
    try:
        return math.isclose(float(text), float(value))
    except (TypeError, ValueError):
        return str(text) == str(value)


def load_config(path):
    """The [[bench]] list and every [[spec]] row, the included files' too."""
    root = project_root()
    path = Path(path)
    if not path.is_absolute():
        path = root / path
    if not path.exists():
        raise SpiceError(f"no configuration at {path}")
    config = tomllib.loads(path.read_text())
    specs = list(config.get("spec", []))
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = root / name
        if not included.exists():
            raise SpiceError(f"included file {name} is missing")
        specs += tomllib.loads(included.read_text()).get("spec", [])
    rows = [Row(name=spec["name"], figure=spec["figure"], least=spec.get("min"),
                most=spec.get("max"), unit=spec.get("unit", ""),
                corners=tuple(spec["corners"]) if "corners" in spec else None,
                at=dict(spec.get("at", {})), stretch=bool(spec.get("stretch", False)))
            for spec in specs]
    return config.get("bench", []), rows


def swept_benches(benches):
    """Names of the benches to sweep, and (name, reason) of those skipped."""
    swept, skipped = [], []
    for bench in benches:
        if "no_corners" in bench:
            skipped.append((bench["name"], bench["no_corners"]))
        else:
            swept.append(bench["name"])
    if not swept:
        raise SpiceError("the configuration lists no bench with corners")
    return swept, skipped


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

@dataclass
class Run:
    corner: str
    at: dict
    scale: float
    figures: dict
    stopped: str | None = None
    cpu_s: float | None = None
    wall_s: float | None = None

    @property
    def where(self):
        return " ".join([self.corner] + [f"{key}={value}" for key, value in self.at.items()])


def parse_log(text, source="log"):
    """Figures, error line and CPU time of one command.log. A log without
    the bench's CPU line, or with a traceback, is a run that stopped, and
    its error line is the last exception line or else its last line. An
    empty log, a `name = value` line whose value is not a number, or a
    finished run with no figure is refused."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{source} is empty")
    figures, cpu = {}, None
    for line in lines:
        match = VALUE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
        elif LOOSE_LINE.match(line):
            raise SpiceError(f"{source}: unparsed figure line '{line.strip()}'")
        elif CPU_LINE.match(line.strip()):
            cpu = float(CPU_LINE.match(line.strip()).group(1))
    if "Traceback (most recent call last):" in text or cpu is None:
        return figures, error_line(lines), None
    if not figures:
        raise SpiceError(f"{source} holds no figure")
    return figures, None, cpu


def error_line(lines):
    """The first exception line of a stopped run, with ngspice's time step
    abort or else its first analysis line where there is one, else the
    log's last line. The exception's message
    carries the tail of the ngspice log, so its own error lines follow it."""
    errors = [line.strip() for line in lines if ERROR_LINE.match(line.strip())]
    if not errors:
        return f"log ends: {lines[-1].strip()}"
    for pattern in ABORT_LINES:
        aborts = [line.strip() for line in lines if pattern.search(line)]
        if aborts:
            return f"{errors[0]} ({aborts[0]})"
    return errors[0]


def signoff_stops(text, bench):
    """Runs that signoff's own output names as stopped, by where and scale."""
    stops = {}
    pattern = re.compile(rf"^{re.escape(bench)} (?P<where>.+?) wire_scale=(?P<scale>{NUMBER}): "
                         r"(?P<text>.*)$")
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match and re.search(r"exited with|timed? ?out|time-out", match.group("text")):
            stops[(match.group("where"), float(match.group("scale")))] = match.group("text")
    return stops


def parse_folder(name, corners=CORNERS):
    """Corner, conditions and wire scale of a run folder such as
    tt_temp_-40_wire_scale_2.0."""
    match = FOLDER.match(name)
    if not match or match.group("corner") not in corners:
        raise SpiceError(f"run folder {name} is not named corner[_key_value]_wire_scale_N")
    at, rest = {}, match.group("at").lstrip("_")
    while rest:
        key_value = re.match(r"^([a-z][a-z_]*?)_([^_]+)(?:_|$)", rest)
        if not key_value:
            raise SpiceError(f"run folder {name}: unreadable condition '{rest}'")
        at[key_value.group(1)] = key_value.group(2)
        rest = rest[key_value.end():]
    return match.group("corner"), at, float(match.group("scale"))


def started(directory):
    """Start of the run in DIRECTORY: its log's birth time where the file
    system keeps one, else the command file's time. signoff writes the
    command files of queued runs ahead of their start."""
    log = directory / "command.log"
    try:
        birth = subprocess.run(["stat", "-c", "%W", str(log)], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        birth = "0"
    if birth.isdigit() and int(birth) > 0:
        return float(birth)
    command = directory / "command.log.cmd"
    if not command.exists():
        raise SpiceError(f"{directory} has neither a log birth time nor a command file")
    return command.stat().st_mtime


def read_bench(folder, bench, corners=CORNERS, scales=SCALES):
    """Every run of BENCH under FOLDER. Each corner must have a log at
    every wire scale under the same conditions."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise SpiceError(f"no runs of {bench} under {folder}")
    output = Path(folder).parent / f"{bench}.out"
    stops = signoff_stops(output.read_text(), bench) if output.exists() else {}
    runs = []
    for directory in sorted(p for p in base.iterdir() if p.is_dir()):
        corner, at, scale = parse_folder(directory.name, corners)
        log = directory / "command.log"
        if not log.exists():
            raise SpiceError(f"{bench}: {directory.name} has no command.log")
        figures, stopped, cpu = parse_log(log.read_text(), f"{bench}/{directory.name}")
        wall = log.stat().st_mtime - started(directory)
        run = Run(corner, at, scale, figures, stopped, cpu, wall)
        if stopped is None and (run.where, scale) in stops:
            run.stopped, run.cpu_s = stops[(run.where, scale)], None
        runs.append(run)
    keys = {(run.corner, tuple(run.at.items())) for run in runs}
    for corner in corners:
        if not any(key[0] == corner for key in keys):
            raise SpiceError(f"{bench}: no run at {corner}")
    for corner, at in keys:
        for scale in scales:
            if not any(run.corner == corner and tuple(run.at.items()) == at
                       and math.isclose(run.scale, scale) for run in runs):
                raise SpiceError(f"{bench}: no log at {corner} {dict(at)} wire_scale {scale}")
    return runs


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def change_text(low, high):
    text = f"{high - low:+.3g}"
    if low != 0:
        text += f" ({100 * (high - low) / abs(low):+.1f} %)"
    return text


def figure_lines(bench, runs, rows, scales=SCALES):
    """One line per figure, place and row: the value at each wire scale,
    its change and the margin left against the row at each. A run that
    stopped shows as stopped, a figure that a finished run lacks as
    missing. Returns the lines and the count of stopped or missing cells."""
    low_scale, high_scale = scales
    places = {}
    for run in runs:
        places.setdefault((run.corner, tuple(run.at.items())), {})[run.scale] = run
    with_row = {row.figure.split(".", 1)[1] for row in rows
                if row.figure.split(".", 1)[0] == bench}
    names = sorted({name for run in runs for name in run.figures} | with_row,
                   key=lambda name: (name not in with_row, name))
    lines, faults = [], 0
    for name in names:
        figure_rows = [row for row in rows if row.figure == f"{bench}.{name}"]
        for (corner, at), by_scale in sorted(places.items(),
                                             key=lambda item: (CORNERS.index(item[0][0])
                                                               if item[0][0] in CORNERS else 99,
                                                               item[0][1])):
            low = by_scale[low_scale]
            high = by_scale[high_scale]
            applying = [row for row in figure_rows if row.applies(corner, dict(at))]
            if name not in low.figures and name not in high.figures and not applying:
                continue
            cells = []
            for run in (low, high):
                if run.stopped is not None:
                    cells.append(None)
                elif name not in run.figures:
                    cells.append(None)
                    faults += 1
                else:
                    cells.append(run.figures[name])
            shown = [number(v) if v is not None else ("stopped" if run.stopped is not None
                                                       else "missing")
                     for v, run in zip(cells, (low, high))]
            change = change_text(*cells) if None not in cells else ""
            for row in applying or [None]:
                margins = []
                for value, text in zip(cells, shown):
                    if row is None:
                        margins.append("")
                    elif value is None:
                        margins.append(text)
                    else:
                        margins.append(number(row.margin(value)))
                lines.append(dict(figure=name, where=low.where,
                                  row=row.name if row else "", limit=row.limit_text() if row else "",
                                  low=shown[0], high=shown[1], change=change,
                                  margin_low=margins[0], margin_high=margins[1]))
    return lines, faults


def least_margins(bench, runs, row, scales=SCALES):
    """Least margin of ROW at each wire scale over the runs where it
    applies, as (margin, where) or None, and the count of those runs that
    stopped or lack the figure."""
    name = row.figure.split(".", 1)[1]
    least, gaps = {}, 0
    for scale in scales:
        found = []
        for run in runs:
            if not math.isclose(run.scale, scale) or not row.applies(run.corner, run.at):
                continue
            if run.stopped is not None or name not in run.figures:
                gaps += 1
            else:
                found.append((row.margin(run.figures[name]), run.where))
        least[scale] = min(found) if found else None
    return least, gaps


def summary_lines(swept, results, rows, skipped=(), scales=SCALES):
    """One line per row: its least margin at each wire scale and the change."""
    low_scale, high_scale = scales
    skipped = {name for name, _ in skipped}
    lines = []
    for row in rows:
        bench = row.figure.split(".", 1)[0]
        if bench not in swept:
            note = f"{bench} has no corners" if bench in skipped else f"no {bench} bench"
            lines.append([row.name, row.limit_text(), "", "", "", note])
            continue
        least, gaps = least_margins(bench, results[bench], row, scales)
        low, high = least[low_scale], least[high_scale]
        cells = [f"{number(m)} ({where})" if m is not None else "none" for m, where in
                 [low or (None, ""), high or (None, "")]]
        change = change_text(low[0], high[0]) if low and high else ""
        note = f"{gaps} run{'s' if gaps > 1 else ''} stopped or missing" if gaps else ""
        lines.append([row.name, row.limit_text(), cells[0], cells[1], change, note])
    return lines


def simple_table(header, rows):
    """A reStructuredText simple table with columns aligned to their widest
    cell. The last column's text may run past its rule, as the format allows."""
    cells = [[str(cell) for cell in row] for row in [header] + rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    widths[-1] = len(cells[0][-1])
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule]


def paragraph(text):
    return textwrap.wrap(text, 78) + [""]


def render(swept, skipped, results, rows, sources=None):
    """The whole table document as text."""
    sources = sources or {bench: "a commit not named" for bench in swept}
    shared = len(set(sources.values())) == 1
    out = [".. Generated by benches/wire_sweep.py (make wire-sweep) from the logs under",
           f"   {OUT}/. Do not edit by hand.", "",
           "Wire-load sweep", "===============", ""]
    out += paragraph(
        "Every corner bench was run at tt, ss and ff with wire_scale 1 and 2"
        + (f" on the design of {sources[swept[0]]}" if shared else "")
        + ", and every figure is read from its run's command.log. "
        "A margin is the distance "
        "inside the row's limit in the figure's unit, negative where the row is "
        "missed, and a figure without a row is listed without one. The sign-off "
        "corners carry wire_scale 2. Figures come from the schematics and, for the "
        "loopgain and model benches, from the behavioural model fitted to them.")
    for name, reason in skipped:
        out += paragraph(f"The {name} bench is not swept, because it has no transistor "
                         f"corner ({reason}).")
    out += ["Summary", "-------", ""]
    out += paragraph("The following table gives each row's least margin over the "
                     "corners and conditions where it applies, at wire_scale 1 and 2, "
                     "and the runs that set it. A run that stopped is left out of the "
                     "least margin and counted in the last column.")
    out += simple_table(["Row", "Limit", "Least margin at 1", "Least margin at 2", "Change",
                         "Note"], summary_lines(swept, results, rows, skipped)) + [""]
    problems = 0
    for number_, bench in enumerate(swept, 1):
        title = f"{number_}. {bench}"
        out += [title, "-" * len(title), ""]
        runs = results[bench]
        stopped = [run for run in runs if run.stopped is not None]
        if not shared:
            out += paragraph(f"The {bench} bench ran on the design of {sources[bench]}.")
        out += paragraph(f"The following table gives the {bench} bench's runs, one "
                         "at a time with two ngspice processes at most. Wall time runs "
                         "from the creation of the run's log to its last line, and CPU "
                         "is the ngspice time that the bench logs.")
        out += simple_table(
            ["Run", "Wire scale", "Wall (s)", "CPU (s)", "State"],
            [[run.where, f"{run.scale:g}",
              f"{run.wall_s:.0f}" if run.wall_s is not None else "",
              f"{run.cpu_s:.0f}" if run.cpu_s is not None else "",
              "finished" if run.stopped is None else f"stopped: {run.stopped}"]
             for run in sorted(runs, key=lambda r: (CORNERS.index(r.corner), tuple(r.at.items()),
                                                    r.scale))]) + [""]
        lines, faults = figure_lines(bench, runs, rows)
        problems += faults + len(stopped)
        out += paragraph(f"The following table gives the {bench} bench's figures at "
                         "wire_scale 1 and 2.")
        out += simple_table(
            ["Figure", "Run", "At 1", "At 2", "Change", "Margin at 1", "Margin at 2", "Row",
             "Limit"],
            [[line["figure"], line["where"], line["low"], line["high"], line["change"],
              line["margin_low"], line["margin_high"], line["row"], line["limit"]]
             for line in lines]) + [""]
    return "\n".join(out), problems


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def record_source(out, bench):
    """Commit of the design that BENCH runs on, and any change to it that
    is not committed."""
    root = project_root()
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "circuits", "benches",
                                  "model", "tarvik", "signoff"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise SpiceError(f"git cannot name the design's commit: {error}") from None
    changed = [line[3:] for line in changed.splitlines()
               if not line[3:].startswith("benches/wire_sweep")]
    text = f"commit {commit}" + (f", with uncommitted changes to {', '.join(changed)}"
                                 if changed else "")
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{bench}.source").write_text(text + "\n")


def read_sources(out, swept):
    sources = {}
    for bench in swept:
        path = out / f"{bench}.source"
        if not path.exists():
            raise SpiceError(f"{path} is missing, so the design that {bench} ran on is unknown")
        sources[bench] = path.read_text().strip()
    return sources


def run_bench(bench, out, jobs):
    """One signoff sim over the corners and both wire scales. Its exit
    code is not read, since the logs say which runs stopped."""
    # Most benches run two ngspice processes of their own, so signoff's
    # cores multiply the load.
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", ",".join(CORNERS),
               "--at", "wire_scale=" + ",".join(f"{s:g}" for s in SCALES),
               "-j", str(jobs), "--out", str(out / bench)]
    out.mkdir(parents=True, exist_ok=True)
    with open(out / f"{bench}.out", "w") as log:
        try:
            subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False,
                           cwd=project_root())
        except FileNotFoundError:
            raise SpiceError("signoff is not installed") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="wire-load sweep of the corner benches")
    parser.add_argument("--table-only", action="store_true",
                        help="read the logs already under the output folder")
    parser.add_argument("--bench", action="append",
                        help="run only this bench, then write the table from every log")
    parser.add_argument("-j", type=int, default=JOBS, help="signoff's cores, at most 2")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--table", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    if not 1 <= args.j <= 2:
        parser.error("-j must be 1 or 2")

    benches, rows = load_config(CONFIG)
    swept, skipped = swept_benches(benches)
    for name, _ in skipped:
        print(f"{name}: not swept, it has no corners", file=sys.stderr)

    unknown = set(args.bench or []) - set(swept)
    if unknown:
        parser.error(f"not a bench with corners: {', '.join(sorted(unknown))}")

    out = project_root() / args.out
    if not args.table_only:
        for bench in args.bench or swept:
            print(f"{bench}: running", file=sys.stderr)
            record_source(out, bench)
            run_bench(bench, out, args.j)
    results = {bench: read_bench(out / bench, bench) for bench in swept}
    sources = read_sources(out, swept)

    text, problems = render(swept, skipped, results, rows, sources)
    table = project_root() / args.table
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text(text + "\n")
    print(f"wrote {table}", file=sys.stderr)
    if problems:
        print(f"{problems} runs stopped or figures missing, see {args.table}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
