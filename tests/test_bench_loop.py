# ---------------------------------------------------------------------------
# test_bench_loop.py  Reference, raw file and count readings of the loop bench
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import loop
from tarvik import measure, spice
from synthetic import VDD, PS, NS, NAN, GARBLED, pulses, clock, corner_at, write_wrdata


def test_reference_edges_with_kick():
    plain = loop.reference_edges(1 * NS, 11)
    kicked = loop.reference_edges(1 * NS, 11, loop.KICK_CYCLE)
    assert np.diff(plain) / PS == pytest.approx([3200.0] * 10, abs=1e-6)
    shift = (kicked - plain) / PS
    assert shift[:loop.KICK_CYCLE] == pytest.approx([0.0] * loop.KICK_CYCLE, abs=1e-6)
    assert shift[loop.KICK_CYCLE:] == pytest.approx([-32.0] * (11 - loop.KICK_CYCLE), abs=1e-6)


@pytest.mark.parametrize("first, count, kick", [
    (NAN, 3, None),
    (1 * NS, 3, 5),
])
def test_reference_edges_garbled_raises(first, count, kick):
    with pytest.raises(GARBLED):
        loop.reference_edges(first, count, kick)


def pwl_wave(text, time):
    corners = text.split("PWL(")[1].rstrip(")").split()
    times, levels = np.array(corners[0::2], float), np.array(corners[1::2], float)
    assert np.all(np.diff(times) > 0)
    return np.interp(time, times, levels)


def test_reference_source_edges_at_mid_swing():
    edges = loop.reference_edges(1 * NS, 4, 2)
    text = loop.reference_source(VDD, edges)
    assert text.startswith("Vrefsrc  refsrc   0  PWL(")
    time = np.arange(0.0, 15 * NS, 0.5 * PS)
    wave = pwl_wave(text, time)
    rises = measure.crossings(time, wave, VDD / 2, "rise")
    falls = measure.crossings(time, wave, VDD / 2, "fall")
    assert rises / PS == pytest.approx(edges / PS, abs=0.01)
    assert falls / PS == pytest.approx((edges + loop.TREF / 2) / PS, abs=0.01)
    assert wave.max() == pytest.approx(VDD, abs=1e-4)


def test_reference_source_held_low():
    assert loop.reference_source(VDD, None).split()[-1] == "0"


@pytest.mark.parametrize("edges", [
    [5 * PS], [], [NAN], [5 * NS, 2 * NS],
])
def test_reference_source_garbled_raises(edges):
    with pytest.raises(GARBLED):
        loop.reference_source(VDD, edges)


RAW = """\
Title: * loop state
Date: Sun Dec 20 16:38:19  2026
Plotname: Operating Point
Flags: real
No. Variables: {count}
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xvco.ring1)\tvoltage
\t2\tv(n.xbias.nbd1#di)\tvoltage
\t3\tv(vint)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t{values}
"""


def write_raw(path, values, count=5):
    path.write_text(RAW.format(count=count, values="\n\t".join(values)))
    return path


def test_read_operating_point(tmp_path):
    path = write_raw(tmp_path / "state.raw",
                     ["7.000000e-01", "3.125000e-01", "1.0e-01", "3.640000e-01", "-2.5e-04"])
    nodes = loop.read_operating_point(path)
    assert nodes == pytest.approx({"vdd": 0.7, "xvco.ring1": 0.3125, "vint": 0.364},
                                  abs=1e-12)


@pytest.mark.parametrize("case", [
    "missing", "short", "long", "no_values", "text", "nan",
])
def test_read_operating_point_garbled_raises(tmp_path, case):
    values = ["7.0e-01", "3.1e-01", "1.0e-01", "3.6e-01", "-2.5e-04"]
    path = tmp_path / "state.raw"
    if case == "short":
        write_raw(path, values[:-1])
    elif case == "long":
        write_raw(path, values + ["1.0"])
    elif case == "no_values":
        path.write_text(RAW.split("Values:")[0].format(count=5))
    elif case == "text":
        write_raw(path, values[:1] + ["garbage"] + values[2:])
    elif case == "nan":
        write_raw(path, values[:1] + ["nan"] + values[2:])
    with pytest.raises(GARBLED):
        loop.read_operating_point(path)


def loop_waves(ratio_per_cycle, fb_lag=3 * PS, cycles=6):
    """vco_out at 5 GHz and fb once every RATIO_PER_CYCLE vco rises."""
    period = 1 / (loop.TARGET_GHZ * 1e9)
    time = np.arange(0.0, (cycles + 1) * loop.TREF, 1 * PS)
    vco, vco_rises = clock(time, period, 0.5 * NS)
    fb_rises = vco_rises[::ratio_per_cycle] + fb_lag
    ref_rises = np.arange(cycles) * loop.TREF + 0.5 * NS
    waves = {"vco_out": vco,
             "fb": pulses(time, fb_rises, fb_rises + 4 * period),
             "ref": pulses(time, ref_rises, ref_rises + loop.TREF / 2)}
    return time, waves, fb_rises


@pytest.mark.parametrize("lag", [3 * PS, 90 * PS, -90 * PS])
@pytest.mark.parametrize("ratio", [16, 8])
def test_vco_counts_between_fb_edges(ratio, lag):
    time, waves, fb_rises = loop_waves(ratio, fb_lag=lag)
    counts = loop.vco_counts(corner_at("."), time, waves, fb_rises)
    assert counts.tolist() == [ratio] * (len(fb_rises) - 1)


def test_vco_counts_garbled_raises():
    time, waves, fb_rises = loop_waves(16)
    waves["vco_out"][100] = NAN
    with pytest.raises(GARBLED):
        loop.vco_counts(corner_at("."), time, waves, fb_rises)


@pytest.mark.parametrize("lag", [3 * PS, -7 * PS])
def test_late_fb_edge_is_positive_error(lag):
    time, waves, _ = loop_waves(16, fb_lag=lag)
    _, _, cycles, errors = loop.errors_of(corner_at("."), time, waves)
    assert errors / PS == pytest.approx([lag / PS] * len(errors), abs=0.01)


def test_read_loop_checks_signal_count(tmp_path):
    corner = corner_at(tmp_path)
    time = np.linspace(0.0, 1 * NS, 11)
    write_wrdata(tmp_path / "settle" / "settle.dat", time, *[time] * 8)
    _, waves = loop.read_loop(corner, "settle")
    assert list(waves) == ["ref", "fb", "vint", "vprop", "vmid", "clkout", "vco_out",
                           "current"]
    write_wrdata(tmp_path / "settle" / "settle.dat", time, *[time] * 7)
    with pytest.raises(spice.SpiceError):
        loop.read_loop(corner, "settle")


def test_instantiated_cells_reads_expanded_listing():
    listing = "\n".join([
        "    97 : n.xpll.xbias.nbd1 xpll.nbias xpll.nbias xpll.xbias.bd 0 nmos_lvt l=20n nfin=2",
        "   312 : n.xpll.xvco.xs1.npa vdd xpll.xvco.pctl xpll.xvco.xs1.psa vdd pmos_lvt l=20n nfin=128",
        "   400 : n.xpll.xcomplo.nin1 a b c 0 nmos_lvt l=20n nfin=1",
        "   401 : c.xpll.cwfb xpll.fb 0 1e-15",
        "   402 : n.xload0.n0 a b 0 0 nmos_lvt l=2e-08 nfin=3",
    ])
    assert loop.instantiated_cells(listing) == ["bias", "comp_low", "vco"]


def test_instantiated_cells_of_an_empty_log_is_empty():
    assert loop.instantiated_cells("") == []


def test_read_operating_point_takes_the_last_point(tmp_path):
    first = ["7.0e-01", "0.0e+00", "1.0e-01", "3.0e-01", "-2.5e-04"]
    last = ["7.0e-01", "6.5e-01", "1.0e-01", "3.5e-01", "-2.5e-04"]
    path = write_raw(tmp_path / "run.raw", first + ["1\t" + last[0]] + last[1:])
    assert loop.read_operating_point(path, last=True) == pytest.approx(
        {"vdd": 0.7, "xvco.ring1": 0.65, "vint": 0.35}, abs=1e-12)
    with pytest.raises(GARBLED):
        loop.read_operating_point(path)


def test_read_operating_point_last_needs_whole_points(tmp_path):
    values = ["7.0e-01", "0.0e+00", "1.0e-01", "3.0e-01", "-2.5e-04", "1", "7.0e-01"]
    with pytest.raises(GARBLED):
        loop.read_operating_point(write_raw(tmp_path / "run.raw", values), last=True)
