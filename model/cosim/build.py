# ---------------------------------------------------------------------------
# build.py  Builds the d_cosim library of tarvik_ctrl with Verilator
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HARNESS = ROOT / "model" / "cosim"
OUTPUT = ROOT / "build" / "cosim"
LIBRARY = OUTPUT / "tarvik_cosim.so"
OBJECTS = OUTPUT / "obj"

RTL = sorted((ROOT / "rtl").glob("*.sv"))
SOURCES = [HARNESS / "tarvik_cosim.sv", *RTL]
FLAGS = ["-O2", "-fPIC"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        sys.exit(f"{name} is not installed")
    return path


def ngspice_headers():
    """Folder holding ngspice/cosim.h, from the installed ngspice."""
    prefix = Path(tool("ngspice")).resolve().parents[1]
    folder = prefix / "share" / "ngspice" / "scripts" / "src"
    if not (folder / "ngspice" / "cosim.h").exists():
        sys.exit(f"ngspice/cosim.h not found under {folder}")
    return folder


def verilator_root():
    result = subprocess.run([tool("verilator"), "--getenv", "VERILATOR_ROOT"],
                            capture_output=True, text=True, check=True)
    root = Path(result.stdout.strip())
    if not (root / "include" / "verilated.h").exists():
        sys.exit(f"verilated.h not found under {root}")
    return root


def sources():
    return [*SOURCES, *HARNESS.glob("*.cpp"), *HARNESS.glob("*.c"), *HARNESS.glob("*.h")]


def up_to_date():
    if not LIBRARY.exists():
        return False
    built = LIBRARY.stat().st_mtime
    return all(path.stat().st_mtime < built for path in sources() + [Path(__file__)])


def main():
    if up_to_date():
        print(f"{LIBRARY.relative_to(ROOT)} is up to date", file=sys.stderr)
        return
    headers = ngspice_headers()
    include = verilator_root() / "include"
    if OBJECTS.exists():
        shutil.rmtree(OBJECTS)
    OBJECTS.mkdir(parents=True)

    # Model and Verilator's run-time, as a static archive
    subprocess.run([tool("verilator"), "--cc", "--build", "-j", "1", "-Wall",
                    "--Mdir", str(OBJECTS), "--prefix", "Vtarvik_cosim",
                    "--top-module", "tarvik_cosim", "-CFLAGS", " ".join(FLAGS),
                    *map(str, SOURCES)], check=True)

    # Shim and bring-up code, linked into one shared library
    compile_flags = [*FLAGS, f"-I{OBJECTS}", f"-I{include}", f"-I{include / 'vltstd'}",
                     f"-I{headers}", f"-I{HARNESS}"]
    objects = []
    for source in (HARNESS / "shim.cpp", HARNESS / "bringup.c"):
        target = OBJECTS / (source.stem + ".o")
        compiler = "g++" if source.suffix == ".cpp" else "gcc"
        standard = ["-std=c++17"] if source.suffix == ".cpp" else ["-std=c11", "-Wall",
                                                                   "-Wextra", "-Werror"]
        subprocess.run([tool(compiler), *standard, *compile_flags, "-c", str(source),
                        "-o", str(target)], check=True)
        objects.append(target)
    runtime = sorted(p for p in OBJECTS.glob("verilated*.o"))
    archive = OBJECTS / "Vtarvik_cosim__ALL.a"
    if not runtime or not archive.exists():
        sys.exit(f"Verilator left no run-time objects or archive in {OBJECTS}")
    subprocess.run([tool("g++"), "-shared", *map(str, objects), *map(str, runtime),
                    str(archive), "-pthread", "-o", str(LIBRARY)], check=True)
    print(f"built {LIBRARY.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
