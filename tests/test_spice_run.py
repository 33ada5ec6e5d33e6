# ---------------------------------------------------------------------------
# test_spice_run.py  Exit code, end mark and error lines of an ngspice run
# ---------------------------------------------------------------------------

import os
import stat

import pytest

from tarvik import spice

DECK = "* check\n.control\necho tarvik_run_complete\n.endc\n.end\n"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints TEXT and exits with CODE."""
    model = tmp_path / "bsimcmg.osdi"
    model.write_text("")
    monkeypatch.setattr(spice, "osdi_path", lambda: model)
    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    def install(text, code):
        script = tools / "ngspice"
        script.write_text(f"#!/bin/sh\nprintf '%s\\n' '{text}'\nexit {code}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        return tmp_path / "run"
    return install


def test_a_finished_run_returns_its_log(fake_ngspice):
    directory = fake_ngspice("tarvik_run_complete", 0)
    log = spice.run(DECK, "check", directory)
    assert "tarvik_run_complete" in log
    assert (directory / "check.log").read_text() == log
    assert (directory / "check.sp").read_text() == DECK


@pytest.mark.parametrize("text, code", [
    ("tarvik_run_complete", 1),
    ("tarvik_run_complete", 139),
    ("doAnalyses: TRAN:  Timestep too small", 0),
    ("tarvik_run_complete\nError: no such vector v(xpll.vint)", 0),
])
def test_a_failed_run_raises(fake_ngspice, text, code):
    directory = fake_ngspice(text, code)
    with pytest.raises(spice.SpiceError):
        spice.run(DECK, "check", directory)


def test_a_missing_ngspice_raises(tmp_path, monkeypatch):
    model = tmp_path / "bsimcmg.osdi"
    model.write_text("")
    monkeypatch.setattr(spice, "osdi_path", lambda: model)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        spice.run(DECK, "check", tmp_path / "run")


def test_entries_refuse_a_dead_or_out_of_range_value():
    assert spice.entries([2.0, -1.0], "value").tolist() == [2.0, -1.0]
    for values, bounds in (([], {}), ([1.0, None], {}), ([1.0, float("nan")], {}),
                           ([float("inf")], {}), ([0.5, -0.1], {"least": 0.0}),
                           ([-0.1, 0.5], {"least": 0.0}), ([1.2, 0.9], {"most": 1.0}),
                           ([0.9, 1.2], {"most": 1.0}), ([0.0, 3.0], {"above": 0.0}),
                           ([3.0, 0.0], {"above": 0.0})):
        with pytest.raises(spice.SpiceError):
            spice.entries(values, "value", **bounds)
    assert spice.entries([0.0, 1.0], "value", least=0.0, most=1.0).tolist() == [0.0, 1.0]
