# ---------------------------------------------------------------------------
# test_rtl.py  Lint, synthesis read and register test of tarvik_ctrl
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model.cosim import build

ROOT = Path(__file__).resolve().parents[1]
RTL = [str(path) for path in build.RTL]


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed")
    return name


def test_verilator_lint_clean():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module",
                             "tarvik_ctrl", *RTL], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr


def test_yosys_reads_through_slang():
    script = (f"read_slang {' '.join(RTL)} --top tarvik_ctrl; "
              "hierarchy -check -top tarvik_ctrl; proc; check -assert")
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_one_module_a_file():
    for path in build.RTL:
        modules = re.findall(r"^\s*module\s+(\w+)", path.read_text(), re.MULTILINE)
        assert modules == [path.stem], path.name


def test_register_map_and_sequence(tmp_path):
    image = tmp_path / "registers.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wno-timescale", "-o", str(image),
                    str(ROOT / "tests" / "cases" / "ctrl_registers_tb.sv"), *RTL],
                   check=True, capture_output=True, text=True)
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                            check=True)
    counts = re.findall(r"^register_errors = (\d+)$", result.stdout, re.MULTILINE)
    assert counts == ["0"], result.stdout
