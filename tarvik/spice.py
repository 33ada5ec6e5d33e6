# ---------------------------------------------------------------------------
# spice.py  Runs ngspice decks for the command benches
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DONE_MARK = "tarvik_run_complete"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")


class SpiceError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    wire_scale: float
    header: Path
    netlist: Path
    directory: Path


def corner_from_env():
    """The corner that signoff passes to a command bench."""
    try:
        env = os.environ
        return Corner(
            name=env["SIGNOFF_CORNER"],
            process=env["SIGNOFF_PROCESS"],
            vdd=float(env["SIGNOFF_VDD"]),
            temp=float(env["SIGNOFF_TEMP"]),
            res_scale=float(env.get("SIGNOFF_RES_SCALE", "1")),
            cap_scale=float(env.get("SIGNOFF_CAP_SCALE", "1")),
            wire_scale=float(env.get("SIGNOFF_WIRE_SCALE", "1")),
            header=Path(env["SIGNOFF_HEADER"]),
            netlist=Path(env["SIGNOFF_NETLIST"]),
            directory=Path(env["SIGNOFF_DIR"]),
        )
    except KeyError as missing:
        raise SpiceError(f"not run by signoff: {missing} is unset") from None


def preamble(corner, temp=None):
    """Model, corner parameters and cells, with the temperature overridden if asked."""
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


def osdi_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.exists():
        raise SpiceError(f"BSIM-CMG model not found at {path}")
    return path


def run(deck, name, directory, extra_osdi=()):
    """Writes DECK as NAME.sp in DIRECTORY, runs it and returns the log.

    The deck's control block must end with `echo tarvik_run_complete`,
    because ngspice exits 0 after an aborted transient. The run's CPU time
    goes to stderr, so that each bench's log shows where its time goes."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            f"osdi {osdi_path()}"]
    init += [f"osdi {Path(p).resolve()}" for p in extra_osdi]
    (directory / ".spiceinit").write_text("\n".join(init) + "\n")
    (directory / f"{name}.sp").write_text(deck)
    out_path, err_path = directory / f"{name}.stdout", directory / f"{name}.stderr"
    try:
        with open(out_path, "w") as out, open(err_path, "w") as err:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=directory,
                                       stdout=out, stderr=err, text=True)
            # wait4 rather than wait, for this child's own CPU time
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    stdout, stderr = out_path.read_text(), err_path.read_text()
    out_path.unlink()
    err_path.unlink()
    log = stdout + stderr
    (directory / f"{name}.log").write_text(log)
    print(f"ngspice {directory.name}/{name}: {usage.ru_utime + usage.ru_stime:.1f} s cpu",
          file=sys.stderr)
    if process.returncode != 0 or DONE_MARK not in stdout:
        tail = "\n".join(log.splitlines()[-15:])
        raise SpiceError(f"{name}: ngspice did not finish (exit {process.returncode})\n{tail}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "measure" not in line.lower():
            raise SpiceError(f"{name}: {line.strip()}")
    return log


def run_many(jobs, workers):
    """Runs (deck, name, directory) tuples on WORKERS threads, one ngspice each."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def values(log):
    """Every `name = number` line of a log, the last one winning."""
    found = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def read_wrdata(path):
    """Columns of an ngspice wrdata file as (time, [signal, ...])."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise SpiceError(f"{path} holds fewer than two points")
    time = data[:, 0]
    signals = [data[:, k] for k in range(1, data.shape[1], 2)]
    return time, signals


def emit(name, value):
    """Prints a figure for signoff."""
    if value is None or not np.isfinite(value):
        raise SpiceError(f"figure {name} has no finite value")
    print(f"{name} = {value:.6g}")


def emit_all(figures):
    """Prints every figure of the dict FIGURES for signoff."""
    for name, value in figures.items():
        emit(name, value)


def entries(values, name, least=None, most=None, above=None):
    """VALUES as an array, refused when there are none or when one is
    missing, not finite, below LEAST, above MOST or not above ABOVE."""
    values = list(values)
    if not values or any(value is None for value in values):
        raise SpiceError(f"a {name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise SpiceError(f"a {name} is not finite: {values}")
    if least is not None and np.any(array < least):
        raise SpiceError(f"a {name} lies below {least}: {values}")
    if most is not None and np.any(array > most):
        raise SpiceError(f"a {name} lies above {most}: {values}")
    if above is not None and np.any(array <= above):
        raise SpiceError(f"a {name} is not above {above}: {values}")
    return array


def project_root():
    return Path(__file__).resolve().parents[1]


def kit_cells(names, directory):
    """Writes a run-time copy of kit cells NAMES, with their parasitic
    subcircuits, into DIRECTORY and returns its path. Devices get the N
    prefix that OSDI models need and lose W, which BSIM-CMG does not take."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    source = Path(root) / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"
    if not source.exists():
        raise SpiceError(f"kit cell netlist not found at {source}")
    wanted, found, keep, lines = set(names), set(), False, []
    for line in source.read_text().splitlines():
        word = line.split()[:2]
        if len(word) == 2 and word[0].lower() == ".subckt":
            cell = word[1]
            owner = cell[3:].split("%")[0] if cell.startswith("PM_") else cell
            keep = owner in wanted
            if keep and owner == cell:
                found.add(cell)
        if keep:
            if line[:1] and line[0] in "Mm":
                line = re.sub(r"\s[Ww]=\S+", "", "N" + line[1:])
            lines.append(line)
        if word and word[0].lower() == ".ends":
            keep = False
    missing = wanted - found
    if missing:
        raise SpiceError(f"kit cells not found: {sorted(missing)}")
    path = Path(directory) / "kit_cells.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def standalone_corner(name, directory):
    """A corner of the limits file, with its header and cells written into
    DIRECTORY, for runs that signoff does not start."""
    import tomllib
    root = project_root()
    limits = tomllib.loads((root / "signoff" / "tarvik.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if name not in corners:
        raise SpiceError(f"no corner {name} in the limits file")
    corner = corners[name]
    params = corner.get("params", {})
    directory = (root / directory / name).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice"
    header = directory / "header.spice"
    header.write_text("\n".join([
        f".include {models / ('7nm_' + corner['process'].upper() + '.pm')}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        *[f".param {key}={value}" for key, value in params.items()]]) + "\n")
    netlist = directory / "cells.spice"
    cells = sorted(p for p in (root / "circuits").glob("*.sp") if p.name != "pll.sp")
    netlist.write_text("\n".join(p.read_text() for p in cells))
    return Corner(name=name, process=corner["process"], vdd=corner["vdd"],
                  temp=corner["temp"], res_scale=params.get("res_scale", 1.0),
                  cap_scale=params.get("cap_scale", 1.0),
                  wire_scale=params.get("wire_scale", 1.0), header=header,
                  netlist=netlist, directory=directory)
