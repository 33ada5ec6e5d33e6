# ---------------------------------------------------------------------------
# test_start.py  Supply-ramp states and the decks that start from them
# ---------------------------------------------------------------------------

import pytest

from tarvik import start
from synthetic import GARBLED

DECK = """* bench deck
.include /kit/header.spice
.include /kit/cells.spice
Vdd   vdd  0  0.7000
Vwide wide 0  {0*vdd}
Vref  ref  0  pulse(0 {vdd} 1.6n 20p 20p 1.58n 3.2n)
Vramp ramp 0  pwl(0 0.28 5n 0.28 60n 0.30)
Iload vmid 0  dc 0
Vclk  clk  0  pwl(0 0 1n 0.7
+ 2n 0)
Xbias vdd 0 wide nbias pbias nref vmid vth_high vth_low bias
.ic v(vint)=0.49
.control
tran 1p 10n 0 20p
echo tarvik_run_complete
.endc
.end
"""


def raw_text(names, points):
    head = ["Title: state", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    values = ["Values:"]
    for k, point in enumerate(points):
        values.append(f" {k}\t{point[0]:.9e}")
        values += [f"\t{value:.9e}" for value in point[1:]]
    return "\n".join(head + values) + "\n"


# ---------------------------------------------------------------------------
# Sources at t = 0
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("spec, value", [
    ("0.7000", "0.7000"),
    ("dc 0.35", "0.35"),
    ("{0.5*vdd}", "{0.5*vdd}"),
    ("pulse(0 {vdd} 1.6n 20p 20p 1.58n 3.2n)", "0"),
    ("pulse(0.7 0 1n 10p 10p 1n 2n)", "0.7"),
    ("pwl(0 0.28 5n 0.28 60n 0.30)", "0.28"),
    ("pwl(0 {vdd} 1n 0)", "{vdd}"),
    ("0.3 $ drain held", "0.3"),
])
def test_start_value(spec, value):
    assert start.start_value(spec) == value


@pytest.mark.parametrize("spec", [
    "", "pwl(1n 0.3 2n 0.4)", "pwl(0)", "sin(0 0.1 1g)", "0.3 0.4", "pulse(", "vdd",
])
def test_start_value_garbled_raises(spec):
    with pytest.raises(GARBLED):
        start.start_value(spec)


@pytest.mark.parametrize("word, value", [
    ("0.7", 0.7), ("10n", 10e-9), ("2meg", 2e6), ("1.5p", 1.5e-12), ("20ps", 20e-12),
    ("3k", 3e3), ("-4m", -4e-3),
])
def test_float_value(word, value):
    assert start.float_value(word) == pytest.approx(value, rel=1e-12)


def test_float_value_garbled_raises():
    with pytest.raises(GARBLED):
        start.float_value("n10")


def test_ramped_ramps_every_source_and_drops_control():
    lines = start.ramped(DECK, 1.0)
    text = "\n".join(lines)
    assert lines[0] == "* bench deck"
    assert "Vdd vdd 0 pwl(0 0 1n 0.7000)" in lines
    assert "Vwide wide 0 pwl(0 0 1n {0*vdd})" in lines
    assert "Vref ref 0 pwl(0 0 1n 0)" in lines
    assert "Vramp ramp 0 pwl(0 0 1n 0.28)" in lines
    assert "Iload vmid 0 pwl(0 0 1n 0)" in lines
    assert "Vclk clk 0 pwl(0 0 1n 0)" in lines
    assert "Xbias vdd 0 wide nbias pbias nref vmid vth_high vth_low bias" in lines
    for gone in (".ic", ".control", "tran 1p", ".endc", "\n.end"):
        assert gone not in text


def test_state_deck_runs_gear_from_zero_and_writes_last_point():
    text = start.state_deck(DECK, 1.0, 0.5, stop_ns=100.0)
    assert ".options method=gear chgtol=1e-18" in text
    assert "tran 0.1n 100n 99.5n 0.5n uic" in text
    assert "write state.raw" in text
    assert text.rstrip().endswith(".end")


# ---------------------------------------------------------------------------
# Last point
# ---------------------------------------------------------------------------
def test_last_point_takes_the_last_point(tmp_path):
    path = tmp_path / "state.raw"
    names = ["time", "v(vdd)", "v(xbias.nbias)", "i(vdd)", "v(n.xbias.nbd1#di)"]
    path.write_text(raw_text(names, [[0.0, 0.0, 0.0, 0.0, 0.0],
                                     [1e-7, 0.7, 0.3, -1e-4, 0.29]]))
    nodes = start.last_point(path)
    assert nodes == {"vdd": 0.7, "xbias.nbias": 0.3}


@pytest.mark.parametrize("body", [
    "Title: x\nValues:\n 0 1\n",
    "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0 0.0 0.1 0.2\n",
    "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0 0.0 nan\n",
    "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0 0.0 x\n",
    "Variables:\n\t0\ttime\ttime\n\t1\ti(a)\tcurrent\nValues:\n 0 0.0 1.0\n",
])
def test_last_point_garbled_raises(tmp_path, body):
    path = tmp_path / "state.raw"
    path.write_text(body)
    with pytest.raises(GARBLED):
        start.last_point(path)


def test_last_point_missing_raises(tmp_path):
    with pytest.raises(GARBLED):
        start.last_point(tmp_path / "none.raw")


# ---------------------------------------------------------------------------
# Checks and the deck with its state
# ---------------------------------------------------------------------------
def test_held_nodes():
    assert start.held_nodes(DECK) == {"vdd", "wide", "ref", "ramp", "clk", "vint"}


@pytest.mark.parametrize("node, value", [("xbias.vptm", 119.4), ("nbias", -5.4)])
def test_check_state_refuses_a_runaway_node(node, value):
    nodes = {"vdd": 0.7, "wide": 0.0, "nbias": 0.3, "xbias.vptm": 0.6}
    nodes[node] = value
    with pytest.raises(GARBLED):
        start.check_state(nodes, DECK)


def test_check_state_keeps_nodes_inside_the_supply():
    nodes = {"vdd": 0.7, "wide": 0.0, "nbias": 0.3, "xbias.vptm": 0.79, "below": -0.09}
    assert start.check_state(nodes, DECK) is nodes


def test_with_state_sets_free_nodes_only():
    nodes = {"vdd": 0.7, "vint": 0.35, "nbias": 0.3, "xbias.bd": 0.123456789}
    text = start.with_state(DECK, nodes)
    head, control = text.split("\n.control")
    assert ".nodeset v(nbias)=0.3" in head
    assert ".ic v(nbias)=0.3" in head
    assert ".nodeset v(xbias.bd)=0.123457" in head
    assert "v(vdd)=" not in text and "v(vint)=0.35" not in text
    assert ".ic v(vint)=0.49" in head
    assert control.startswith("\ntran 1p 10n 0 20p")


@pytest.mark.parametrize("deck", [DECK.replace(".control", "*"),
                                  DECK + ".control\n.endc\n"])
def test_with_state_needs_one_control_block(deck):
    with pytest.raises(GARBLED):
        start.with_state(deck, {"nbias": 0.3})


def test_with_state_needs_nodes():
    with pytest.raises(GARBLED):
        start.with_state(DECK, {})
