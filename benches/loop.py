# ---------------------------------------------------------------------------
# loop.py  Closed loop at 5.0 GHz: settling run and transistor run
# ---------------------------------------------------------------------------

import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy import optimize

from benches import loop_agreement, pump, vco_range
from tarvik import measure, spice, start as ramp_start

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
REF_HZ          = 312.5e6
TREF            = 1.0 / REF_HZ
RATIO           = 16
RATIO_BITS      = (1, 1)        # ratio1, ratio0 for N = 16
PUMP_CODE       = 7             # proportional and integral codes at N = 16
TARGET_GHZ      = 5.0
STEP_FRACTION   = 0.1           # reference phase step of the settling run
FIRST_REF_NS    = 1.0           # first reference edge of the settling run
SETTLE_STOP_NS  = 560           # settling run, about 1.5 times the settling time
SETTLE_STEPS    = ((1, 80, "1e-17"),    # settling run: first and longest step (ps) and
                   (1, 40, "1e-17"),    # charge tolerance, each next where one fails
                   (1, 20, "1e-17"),
                   (5, 5, None))
WHOLE_STOP_NS   = 640           # whole transistor run: settled by about 390 ns, 20 cycles more and spare
WHOLE_WRITE_NS  = 25            # the whole run writes its data this often
POINT_FILE      = "operating_point.txt"     # written by the whole run
WHOLE_FIGURES   = "whole_figures.txt"
CYCLES          = 10            # transistor run, reference cycles judged
KICK_CYCLE      = 5             # its reference edge that is advanced
LEAD_CYCLES     = 5             # steady cycles run ahead of the judged ones
SPUR_PERIODS    = 8             # reference periods of the spur fit, ending at the advance
SPUR_ORDERS     = 7             # harmonics of the reference fitted to the ring's edges
SPUR_FLOOR      = 1e-15         # least beta / 2 that the spur reads
KICK_FRACTION   = 0.01          # by this share of Tref
TREND_START     = 1             # first cycle of the trends, after the ring's start-up
PROBE_NS        = 2.5           # finds the first divided edge of the whole run
PROBE_STOP_SHARE = 0.9          # of vdd on fb, where the probe may stop
PROBE2_PERIODS  = 1.05          # finds the second divided edge
STEP_PS         = 1.5           # dividers' own run
COMPARATOR_STEP_PS = 5.0        # comparators' state, within 0.5 mV of 1.5 ps at tt
LOOP_STEP_PS    = 2.0           # trim, probe and transistor runs
EDGE_PS         = 20            # reference edges
RAMP_PS         = 100           # supply ramp of the dividers' own run
SOURCE_OHM      = 200           # reference driver impedance
KI_PLAN         = 7.0           # GHz/V, places the operating point before Ki is known
NEIGHBOUR_OFFSETS = (-0.002, 0.002, -0.005, 0.005)   # V, vint of a state run's fallbacks
SETTLED_CYCLES  = 20
TOLERANCE       = 2e-12
TAIL_CYCLES     = 100           # settling run's tail fitted for its asymptote
TAIL_RESIDUAL   = 0.1e-12       # s rms, largest residual of the tail's fit
ERROR_MARGIN    = 0.1           # share of the advance the error must win back on its trend
STEP_LIMIT      = 0.2e-12       # s, largest change of the error a cycle before the advance
VINT_MARGIN     = 20e-6         # V that vint must rise above its trend
TRIM_START_NS   = 2.0           # the ring has left its start by then
TRIM_STEP_NS    = 3.45          # vint steps to its second level
TRIM_SETTLE_NS  = 1.0           # the ring follows the step by then
TRIM_STOP_NS    = 7.9
TRIM_PERIODS    = (6, 16)       # ring periods read at each level
TRIM_SHIFT      = 0.0017        # share of the target that the ring alone has run fast at the plan's vint
PROP_FILTER_R   = 12e3          # cp_prop's Rf, ohm
PROP_FILTER_C   = 0.37e-12      # cp_prop's Cf, F
PULSE_LEAD      = 0.05e-9       # vprop read this far ahead of a pump pulse
PULSE_TAIL      = 0.3e-9        # and this far after it
BIAS_RAMP_NS    = 20
BIAS_STOP_NS    = 400
SEARCH_BANDS    = 3             # bands measured around the predicted one
LOAD_CELL       = "INVx8_ASAP7_75t_L"
LEAF_CELLS      = ("bias", "comp_high", "comp_low", "counter", "cp_int", "cp_prop",
                   "div2", "outbuf", "pfd", "vco")


def log(text):
    print(text, file=sys.stderr)


# ---------------------------------------------------------------------------
# Operating point of the ring
# ---------------------------------------------------------------------------
def band_runs(corner, bands, seed):
    """Frequency at vmid of each of BANDS, restarted from SEED in one deck,
    because the latched blocks' state runs go on beside it."""
    vmid = 0.5 * corner.vdd
    windows = {}
    for band in bands:
        planned = vco_range.planned_ghz(band, 0.5)
        windows[band] = (vmid, 0.0, vco_range.step_ps_for(planned),
                         vco_range.window_stop_ns(vco_range.SLOW_SHARE * planned,
                                                  vco_range.PERIODS),
                         vco_range.PERIODS, band)
    found = vco_range.run_groups(corner, [(f"op_band{bands[0]:02d}", bands[0], None, windows)],
                                 seed)
    return {band: reading[0] for band, reading in found[f"op_band{bands[0]:02d}"].items()}


def nearest_band(measured, bands=vco_range.BANDS):
    """Band nearest TARGET_GHZ among MEASURED ({band: GHz at vmid}), and the
    bands still to measure before it can be trusted: both neighbours of the
    nearest one must be known, so that the choice is a local minimum."""
    band = min(measured, key=lambda b: (abs(measured[b] - TARGET_GHZ), b))
    missing = [b for b in (band - 1, band + 1) if 0 <= b < bands and b not in measured]
    return band, missing


def predicted_band(scale, bands=vco_range.BANDS):
    """Band nearest TARGET_GHZ if the corner scales the whole band plan by SCALE."""
    if not np.isfinite(scale) or scale <= 0:
        raise spice.SpiceError(f"band plan scale {scale} is not a positive number")
    plan = np.array([scale * vco_range.planned_ghz(b, 0.5) for b in range(bands)])
    return int(np.argmin(np.abs(plan - TARGET_GHZ)))


def operating_point(corner):
    """Band, frequency at vmid and gains of the transistor ring near TARGET_GHZ.

    One band of the plan predicts the band nearest the target at this
    corner, and only it and its neighbours are measured, not all 16."""
    vmid = 0.5 * corner.vdd
    seed = vco_range.seeds(corner, [None])
    start = predicted_band(1.0)
    measured = band_runs(corner, [start], seed)
    guess = predicted_band(measured[start] / vco_range.planned_ghz(start, 0.5))
    wanted = [b for b in range(guess - SEARCH_BANDS // 2, guess + SEARCH_BANDS // 2 + 1)
              if 0 <= b < vco_range.BANDS and b not in measured]
    for _ in range(vco_range.BANDS):
        if not wanted:
            break
        measured.update(band_runs(corner, wanted, seed))
        band, wanted = nearest_band(measured)
    else:
        raise spice.SpiceError("the band search did not end")
    band, _ = nearest_band(measured)
    log("bands at vmid: " + ", ".join(f"{b} {measured[b]:.4f} GHz" for b in sorted(measured)))

    # Kp and Ki are read where the loop settles, not at vmid, because Ki
    # varies by up to 7 % over the lock window and a chord through vmid left
    # the trim 0.34 MHz short at tt. The ring is the tangent there, referred
    # to vmid.
    centre = vmid + (TARGET_GHZ - measured[band]) / KI_PLAN
    gains = vco_range.ring_gains(corner, {"op": (band, centre, TARGET_GHZ * 1e9)}, seed,
                                 prefix="op_gain")["op"]
    return point_on_tangent(band, centre, vmid, gains)


def point_on_tangent(band, centre, vmid, gains):
    """Band, frequency at vmid on the tangent and Kp and Ki in GHz and GHz/V,
    from GAINS read at vint CENTRE."""
    f_centre, kp, ki = gains.hertz * 1e-9, gains.kp * 1e-9, gains.ki * 1e-9
    f_mid = f_centre - ki * (centre - vmid)
    log(f"operating point: band {band}, {f_centre:.4f} GHz at vint {centre:.4f} V, "
        f"Ki {ki:.3f} GHz/V, Kp {kp:.3f} GHz/V there, {f_mid:.4f} GHz at vmid on the tangent")
    return band, f_mid, kp, ki


# ---------------------------------------------------------------------------
# Deck parts
# ---------------------------------------------------------------------------
def control_sources(vdd, band):
    levels = {f"band{k}": (band >> k) & 1 for k in range(4)}
    levels["ratio1"], levels["ratio0"] = RATIO_BITS
    for k in range(3):
        levels[f"pcode{k}"] = (PUMP_CODE >> k) & 1
        levels[f"icode{k}"] = (PUMP_CODE >> k) & 1
    lines = [f"V{net:<8} {net:<8} 0  {bit * vdd:.4f}" for net, bit in levels.items()]
    lines += [f"Vwide     wide     0  0",
              f"Vsettle   settle   0  {vdd:.4f}",
              f"Vpreset   preset   0  0"]
    return "\n".join(lines)


def reference_source(vdd, edges):
    """Reference driver as a PWL source with one rising edge at each time in
    EDGES (mid-swing), falling half a period later."""
    if edges is None:
        return "Vrefsrc  refsrc   0  0"
    if not np.all(np.isfinite(edges)):
        raise spice.SpiceError("a reference edge is not finite")
    edge = EDGE_PS * 1e-12
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + 0.5 * TREF
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                   (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    if points[1][0] <= 0:
        raise spice.SpiceError("first reference edge too early")
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise spice.SpiceError("reference edges are out of order or overlap")
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"Vrefsrc  refsrc   0  PWL({text})"


def reference_edges(first, count, kick=None):
    """COUNT rising edges from FIRST; edge KICK comes earlier by the kick."""
    if not np.isfinite(first):
        raise spice.SpiceError("first reference edge is not finite")
    if kick is not None and not 0 <= kick < count:
        raise spice.SpiceError(f"kick at edge {kick} lies outside {count} edges")
    edges = first + TREF * np.arange(count)
    if kick is not None:
        edges[kick:] -= KICK_FRACTION * TREF
    return edges


def clock_load(directory):
    kit = spice.kit_cells([LOAD_CELL], directory)
    lines = [f".include {kit}", "Cload    clkout   0  {4f*wire_scale}"]
    lines += [f"Xload{k}   0 vdd_drv clkout load{k} {LOAD_CELL}" for k in range(4)]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Initial state of a transistor run
# ---------------------------------------------------------------------------
# The whole loop has no operating point that ngspice finds: the latches of
# div2, the counter and the comparators leave gmin and source stepping without
# a solution. Every node is therefore given by .ic, which clamps it during the
# operating point and lets it go at the first step. The other blocks come from
# their own operating point with vint, vprop and fb held, and the latching
# blocks from short clocked runs of their own that end with the clock low, as
# the ring's output and the reference are at the start.
#
# The detector is one of the latching blocks. Its flops hold their outputs
# with keepers while the clocks are low, so with both inputs held low it has
# a second solution with both outputs half asserted. Newton found that one
# at ff, and from it the first 100 ps of a run put the pumps' mismatch on
# vprop and stopped the settling run's long steps. The pumps therefore see
# the detector's outputs held in reset.
STATE_BLOCKS = """\
Xbias    vdd 0 wide nbias pbias nref vmid vth_high vth_low                      bias
Xcpprop  vdd 0 nref up upb dn dnb pcode0 pcode1 pcode2 vmid vprop               cp_prop
Xcpint   vdd 0 nref up upb dn dnb icode0 icode1 icode2 preset vmid vint         cp_int
Xvco     vdd 0 nref settle vprop vint vmid band0 band1 band2 band3 vco_out      vco
Xoutbuf  vdd 0 vco_out clkout                                                   outbuf
"""
HELD_NETS = {"vdd", "wide", "settle", "preset", "ref", "fb", "ratio0", "ratio1"}
BIAS_NETS = ("nbias", "pbias", "nref", "vmid", "vth_high", "vth_low")


def raw_words(path, what):
    """Variable names and the value words of an ASCII raw file."""
    if not path.exists():
        raise spice.SpiceError(f"no {what} in {path}")
    head, values = path.read_text().split("\nValues:")
    names = [line.split()[1] for line in head.split("\nVariables:")[1].strip().splitlines()
             if len(line.split()) >= 2]
    return names, values.split()


def read_operating_point(path, last=False):
    """Node voltages of an ASCII raw file written after `op`, or at the last
    point of a transient with LAST."""
    names, words = raw_words(path, "operating point")
    if last:
        if not names or len(words) % (len(names) + 1):
            raise spice.SpiceError(f"{path}: {len(words)} values do not fill whole points")
        words = words[-(len(names) + 1):]
    numbers = [float(word) for word in words[1:]]
    if len(numbers) != len(names):
        raise spice.SpiceError(f"{path}: {len(names)} names, {len(numbers)} values")
    if not np.all(np.isfinite(numbers)):
        raise spice.SpiceError(f"{path}: a value is not finite")
    nodes = {}
    for name, value in zip(names, numbers):
        match = re.fullmatch(r"v\((.*)\)", name)
        if match and "#" not in match.group(1):
            nodes[match.group(1)] = value
    return nodes


def node_lines(card, nodes, prefix=""):
    return "\n".join(f"{card} v({prefix}{node})={value:.6g}" for node, value in nodes.items())


def bias_state(corner):
    """Bias block alone, settled after a supply ramp. Its beta multiplier has
    no operating point that Newton finds at every corner ("trouble with node
    nbias" at ff with doubled wire loads), and from a ramp the start-up leg
    brings it up as it does on the chip."""
    vdd = corner.vdd
    name = "bias"
    deck = f"""* loop {name}
{spice.preamble(corner)}
.options method=trap
Vdd      vdd      0  PWL(0 0 {BIAS_RAMP_NS}n {vdd:.4f})
Vwide    wide     0  0
Xbias    vdd 0 wide nbias pbias nref vmid vth_high vth_low                      bias
Cwnref   nref     0  {{2f*wire_scale}}
Cwnbias  nbias    0  {{2f*wire_scale}}
Cwpbias  pbias    0  {{2f*wire_scale}}
Cwvmid   vmid     0  {{2f*wire_scale}}
Cwthhi   vth_high 0  {{2f*wire_scale}}
Cwthlo   vth_low  0  {{2f*wire_scale}}

.control
set filetype=ascii
tran 0.1n {BIAS_STOP_NS}n 0 0.5n
write {name}.raw
echo tarvik_run_complete
.endc
.end
"""
    spice.run(deck, name, corner.directory / name)
    nodes = read_operating_point(corner.directory / name / f"{name}.raw", last=True)
    return {node: value for node, value in nodes.items()
            if node.startswith("xbias.") or node in BIAS_NETS}


def clocked_state(corner, name, clock_net, hertz, cycles, circuit, owned, step_ps=STEP_PS):
    """Node voltages of latching blocks after CYCLES clocks on CLOCK_NET,
    ending with the clock low as it is at the loop's operating point. The
    supply ramps from 0 V, because the latches have no operating point of
    their own at full supply. Only nets of the OWNED instances and outputs
    are kept."""
    vdd = corner.vdd
    period = 1.0 / hertz
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = RAMP_PS * 2e-12 + (k + 0.5) * period
        points += [(rise, 0.0), (rise + EDGE_PS * 1e-12, vdd),
                   (rise + 0.5 * period, vdd), (rise + 0.5 * period + EDGE_PS * 1e-12, 0.0)]
    stop_ns = (points[-1][0] + 0.25 * period) * 1e9
    clock = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    deck = f"""* loop {name}
{spice.preamble(corner)}
.options method=trap
Vdd      vdd      0  PWL(0 0 {RAMP_PS}p {vdd:.4f})
Vclock   {clock_net:<8} 0  PWL({clock})
{circuit}
.control
set filetype=ascii
tran {step_ps}p {stop_ns:.4f}n 0 {step_ps}p
write {name}.raw
echo tarvik_run_complete
.endc
.end
"""
    spice.run(deck, name, corner.directory / name)
    nodes = read_operating_point(corner.directory / name / f"{name}.raw", last=True)
    prefixes = tuple(f"{instance}." for instance in owned["instances"])
    return {node: value for node, value in nodes.items()
            if node.startswith(prefixes) or node in owned["nets"]}


def divider_state(corner):
    """div2 and the counter, clocked as by the ring at 5.0 GHz."""
    vdd = corner.vdd
    circuit = f"""Vratio1  ratio1   0  {RATIO_BITS[0] * vdd:.4f}
Vratio0  ratio0   0  {RATIO_BITS[1] * vdd:.4f}
Xdiv2    vdd 0 vco_out div_q div_qb            div2
Xcounter vdd 0 div_q ratio0 ratio1 fb          counter
Cwfb     fb       0  {{1f*wire_scale}}
"""
    return clocked_state(corner, "dividers", "vco_out", TARGET_GHZ * 1e9, 2 * RATIO, circuit,
                         {"instances": ("xdiv2", "xcounter"), "nets": ("div_q", "div_qb", "fb")})


def comparator_state(corner, vint):
    """Both comparators, clocked by the reference with the search window.

    The taps come through the ladder's resistance onto their 200 fF and vint
    through a small resistance, as in the loop. Ideal sources on the inputs
    stopped the run at 3.4 ns at tt, on the input pairs' kickback."""
    vdd = corner.vdd
    circuit = f"""Vint     vintsrc  0  {vint:.6f}
Vthhigh  thsrc    0  {0.58 * vdd:.6f}
Vthlow   tlsrc    0  {0.42 * vdd:.6f}
Rint     vintsrc  vint      100
Rthhigh  thsrc    vth_high  500
Rthlow   tlsrc    vth_low   500
Cthhigh  vth_high 0  {{200f*cap_scale}}
Cthlow   vth_low  0  {{200f*cap_scale}}
Xcomphi  vdd 0 ref vint vth_high above         comp_high
Xcomplo  vdd 0 ref vth_low vint below          comp_low
Cwabove  above    0  {{1f*wire_scale}}
Cwbelow  below    0  {{1f*wire_scale}}
"""
    return clocked_state(corner, "comparators", "ref", REF_HZ, 3, circuit,
                         {"instances": ("xcomphi", "xcomplo"), "nets": ("above", "below")},
                         step_ps=COMPARATOR_STEP_PS)


def detector_state(corner):
    """The detector with both inputs on the reference, ending in reset."""
    circuit = f"""Xpfd     vdd 0 ref ref up upb dn dnb           pfd
Cwup     up       0  {{1f*wire_scale}}
Cwupb    upb      0  {{1f*wire_scale}}
Cwdn     dn       0  {{1f*wire_scale}}
Cwdnb    dnb      0  {{1f*wire_scale}}
"""
    return clocked_state(corner, "detector", "ref", REF_HZ, 2, circuit,
                         {"instances": ("xpfd",), "nets": ("up", "upb", "dn", "dnb")})


def detector_outputs(vdd):
    """Sources that hold the detector's outputs in reset."""
    return "\n".join(f"V{net:<8} {net:<8} 0  {level:.4f}"
                     for net, level in (("up", 0.0), ("upb", vdd), ("dn", 0.0), ("dnb", vdd)))


def block_state(corner, name, band, vint, bias, blocks=STATE_BLOCKS, vprop=0.0):
    """Operating point of the non-latching blocks with vint held at VINT and
    vprop at VPROP above vmid, found from the bias block's own state given as
    .nodeset. Where it fails, the solution a few millivolts away is the
    nodeset."""
    try:
        return block_operating_point(corner, name, band, vint, bias, blocks, vprop)
    except spice.SpiceError as failure:
        log(f"{name}: no operating point at vint {vint:.6f} V, starting from a neighbour")
        for k, offset in enumerate(NEIGHBOUR_OFFSETS):
            try:
                near = block_operating_point(corner, f"{name}_near{k}", band, vint + offset,
                                             bias, blocks, vprop)
            except spice.SpiceError:
                continue
            guess = {node: value for node, value in near.items()
                     if node not in ("vint", "vprop")}
            return block_operating_point(corner, f"{name}_again", band, vint,
                                         {**bias, **guess}, blocks, vprop)
        raise failure


def block_operating_point(corner, name, band, vint, bias, blocks, vprop=0.0):
    vdd = corner.vdd
    directory = corner.directory / name
    # optran with a zero step leaves op to Newton, gmin and source stepping.
    # Where these fail, ngspice's transient fallback spends about 150 s of
    # CPU and has not once found the point, while the neighbour's solution
    # serves within seconds.
    held = "" if "Xpfd" in blocks else detector_outputs(vdd)
    deck = f"""* loop {name}
{spice.preamble(corner)}
.options method=trap
Vdd      vdd      0  {vdd:.4f}
Vref     ref      0  0
Vfb      fb       0  0
Vint     vint     0  {vint:.6f}
Vprop    vprop    vmid  {vprop:.6f}
{control_sources(vdd, band)}
{held}
{blocks}
{".ic v(xvco.ring1)=0" if "Xvco" in blocks else ""}
{node_lines(".nodeset", bias)}

.control
set filetype=ascii
optran 1 1 1 0 0 0
op
write {name}.raw
echo tarvik_run_complete
.endc
.end
"""
    spice.run(deck, name, directory)
    nodes = read_operating_point(directory / f"{name}.raw")
    held = HELD_NETS | {net for net in nodes if re.fullmatch(r"(band|pcode|icode)\d", net)}
    return {node: value for node, value in nodes.items() if node not in held}


def transistor_deck(corner, name, band, state, edges, stop_ns, checkpoint_ns=None,
                    stop_on_fb=False):
    vdd = corner.vdd
    directory = corner.directory / name
    probes = ("v(ref) v(xpll.fb) v(xpll.vint) v(xpll.vprop) v(xpll.vmid) v(clkout) "
              "v(xpll.vco_out) i(Vdd)")
    tran = f"tran {LOOP_STEP_PS}p {stop_ns:.4f}n 0 {LOOP_STEP_PS}p"
    if checkpoint_ns:
        # stop, run to it, write; then resume to the next
        marks = np.arange(checkpoint_ns, stop_ns, checkpoint_ns)
        control = []
        for index, mark in enumerate(marks):
            control.append(f"stop when time > {mark:.4f}n")
            control.append(tran if index == 0 else "resume")
            control.append(f"wrdata {name}.dat {probes}")
            control.append("delete all")
        control.append("resume" if marks.size else tran)
        control = "\n".join(control)
    elif stop_on_fb:
        control = f"stop when v(xpll.fb) > {PROBE_STOP_SHARE * vdd:.4f}\n{tran}"
    else:
        control = tran
    return f"""* loop {name}
{spice.preamble(corner)}
.include {spice.project_root() / 'circuits' / 'pll.sp'}
.options method=trap

* ---------------------------------------------------------------------------
* Supplies, reference and held controls
* ---------------------------------------------------------------------------
Vdd      vdd      0  {vdd:.4f}
Vdrv     vdd_drv  0  {vdd:.4f}
{reference_source(vdd, edges)}
Rref     refsrc   ref  {SOURCE_OHM}
{control_sources(vdd, band)}

* ---------------------------------------------------------------------------
* Loop and its load
* ---------------------------------------------------------------------------
Xpll vdd 0 ref wide settle preset band0 band1 band2 band3 ratio0 ratio1
+ pcode0 pcode1 pcode2 icode0 icode1 icode2 above below clkout pll
{clock_load(directory)}

{state}

.control
listing expand
{control}
wrdata {name}.dat {probes}
echo tarvik_run_complete
.endc
.end
"""


def instantiated_cells(log):
    """Leaf cells whose devices ngspice's expanded listing holds, by the
    instance names of circuits/pll.sp."""
    instances = {}
    for line in (spice.project_root() / "circuits" / "pll.sp").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            instances[words[0].lower()] = words[-1]
    found = set(re.findall(r"^\s*\d+\s*:\s*n\.xpll\.(x\w+)\.", log,
                           re.MULTILINE | re.IGNORECASE))
    return sorted({instances[name.lower()] for name in found if name.lower() in instances})


def divided_edges(corner, name, band, nodes, edges, stop_ns, stop_on_fb=False):
    """Rising divided edges of a short run of the whole loop from NODES."""
    directory = corner.directory / name
    spice.run(transistor_deck(corner, name, band, node_lines(".ic", nodes, "xpll."), edges,
                              stop_ns, stop_on_fb=stop_on_fb), name, directory)
    time, signals = spice.read_wrdata(directory / f"{name}.dat")
    return measure.crossings(time, signals[1], 0.5 * corner.vdd, "rise")


def first_divided_edge(corner, band, nodes, name="probe"):
    """Time of the first rising divided edge of the whole loop with the
    reference held low. It is found in the whole loop itself, because the
    ring's start from its held state can put that edge a whole ring period
    apart in another deck."""
    # stop once fb has risen, unless it starts high
    low = nodes["fb"] < 0.5 * corner.vdd
    edges = divided_edges(corner, name, band, nodes, None, PROBE_NS, stop_on_fb=low)
    if edges.size == 0:
        raise spice.SpiceError(f"no divided edge within {PROBE_NS} ns")
    return edges[0]


def pulse_probe(corner, band, nodes, first):
    """Record of the whole loop from NODES with one reference edge on its
    first divided edge FIRST, until that edge's pump pulse has ended."""
    name = "pulse"
    stop_ns = (first + PULSE_TAIL) * 1e9 + 0.05
    spice.run(transistor_deck(corner, name, band, node_lines(".ic", nodes, "xpll."), [first],
                              stop_ns), name, corner.directory / name)
    return read_loop(corner, name)


def second_divided_edge(corner, band, nodes, first):
    """Time of the second rising divided edge, with one reference edge on
    the FIRST. The counter leaves its held state with a delay of its own, so
    the first divided period differs from the next ones by up to 20 ps."""
    stop_ns = (first + PROBE2_PERIODS * TREF) * 1e9
    edges = divided_edges(corner, "probe2", band, nodes, [first], stop_ns)
    edges = edges[edges > first + 0.5 * TREF]
    if edges.size == 0:
        raise spice.SpiceError(f"no second divided edge within {stop_ns:.3f} ns")
    return edges[0]


# ---------------------------------------------------------------------------
# Trim of vint: the ring alone with its loop loads
# ---------------------------------------------------------------------------
# The ring in the loop runs up to 0.09 % away from the vint that the band
# sweep predicts, because div2, the output buffer and the wires load it. That
# is nearly 3 ps of drift a reference cycle, so vint is trimmed on the ring
# with exactly the loop's loads before the whole run. vint is held against
# vmid, as Cint holds it in the loop.
#
# Both detector inputs take the divided clock, so that the proportional
# pump sees reset pulses and vprop moves as it does in lock. vprop drifts by
# about 0.1 mV over a reading, so each reading is referred to vprop = vmid
# through Kp. Referred so, the ring read steady within 80 kHz from 1 ns on at
# tt and ss, vmid within 30 uV. The integral pump would only drive the held
# vint, and it moved the ring by under 1 kHz, so it is left out.
#
# One run reads the ring at two levels of vint, and the vint for the target
# lies on the line through both. A single step along the band sweep's Ki
# missed by 0.3 MHz at ss, because the ring with its loads rises 5 % faster
# with vint there. The second level is placed where the trim has landed at
# every corner, so it sets the result, and it is read over one divided
# period; the first is read over six ring periods only. The ring follows the
# step of vint within 1 ns.
TRIM_BLOCKS = """\
Xbias    vdd 0 wide nbias pbias nref vmid vth_high vth_low                      bias
Xpfd     vdd 0 fb fb up upb dn dnb                                              pfd
Xcpprop  vdd 0 nref up upb dn dnb pcode0 pcode1 pcode2 vmid vprop               cp_prop
Xvco     vdd 0 nref settle vprop vint vmid band0 band1 band2 band3 vco_out      vco
Xdiv2    vdd 0 vco_out div_q div_qb                                             div2
Xcounter vdd 0 div_q ratio0 ratio1 fb                                           counter
Xoutbuf  vdd 0 vco_out clkout                                                   outbuf
"""
TRIM_NETS = {"nbias", "pbias", "nref", "vmid", "vth_high", "vth_low", "up", "upb", "dn",
             "dnb", "vco_out", "div_q", "div_qb", "fb", "clkout", "vprop"}


def trim_nodes(nodes):
    """Nodes of the whole loop's state that the trim deck holds."""
    instances = tuple(f"{line.split()[0].lower()}." for line in TRIM_BLOCKS.splitlines())
    return {node: value for node, value in nodes.items()
            if node.startswith(instances) or node in TRIM_NETS}


def trim_levels(vint, ki):
    """The plan's vint and the second level, TRIM_SHIFT of the target lower
    along KI (GHz/V)."""
    return vint, vint - TRIM_SHIFT * TARGET_GHZ / ki


def trim_deck(corner, name, band, nodes, levels):
    vdd = corner.vdd
    first, second = (level - nodes["vmid"] for level in levels)
    step = TRIM_STEP_NS
    return f"""* loop {name}
{spice.preamble(corner)}
.options method=trap

* ---------------------------------------------------------------------------
* Supplies and held inputs
* ---------------------------------------------------------------------------
Vdd      vdd      0  {vdd:.4f}
Vdrv     vdd_drv  0  {vdd:.4f}
Vref     ref      0  0
Vint     vint     vmid  PWL(0 {first:.6f} {step}n {first:.6f} {step + 0.02:.2f}n {second:.6f})
{control_sources(vdd, band)}

* ---------------------------------------------------------------------------
* Ring, dividers, output buffer, detector and proportional pump
* ---------------------------------------------------------------------------
{TRIM_BLOCKS}
{clock_load(corner.directory / name)}

* ---------------------------------------------------------------------------
* Wire loads, as in the loop
* ---------------------------------------------------------------------------
Cwfb     fb       0  {{1f*wire_scale}}
Cwup     up       0  {{1f*wire_scale}}
Cwupb    upb      0  {{1f*wire_scale}}
Cwdn     dn       0  {{1f*wire_scale}}
Cwdnb    dnb      0  {{1f*wire_scale}}
Cwdivq   div_q    0  {{1f*wire_scale}}
Cwdivqb  div_qb   0  {{1f*wire_scale}}
Cwvco    vco_out  0  {{2f*wire_scale}}
Cwnref   nref     0  {{2f*wire_scale}}
Cwnbias  nbias    0  {{2f*wire_scale}}
Cwpbias  pbias    0  {{2f*wire_scale}}
Cwvmid   vmid     0  {{2f*wire_scale}}
Cwthhi   vth_high 0  {{2f*wire_scale}}
Cwthlo   vth_low  0  {{2f*wire_scale}}

{node_lines(".ic", trim_nodes(nodes))}

.control
tran {LOOP_STEP_PS}p {TRIM_STOP_NS:.4f}n 0 {LOOP_STEP_PS}p
wrdata {name}.dat v(vco_out) v(vprop) v(vmid)
echo tarvik_run_complete
.endc
.end
"""


def ring_reading(time, vco_out, offset, level, start, periods, end):
    """Frequency over PERIODS ring periods from the first rising crossing
    at or after START, and the mean of OFFSET (vprop - vmid) over them.
    They must end by END."""
    rises = measure.crossings(time, vco_out, level, "rise")
    rises = rises[rises >= start]
    if rises.size <= periods or rises[periods] > end:
        raise spice.SpiceError(f"{periods} ring periods from {start * 1e9:.2f} ns do not end "
                               f"by {end * 1e9:.2f} ns")
    first, last = rises[0], rises[periods]
    inside = (time > first) & (time < last)
    points = np.concatenate(([first], time[inside], [last]))
    values = np.interp(points, time, offset)
    if not np.all(np.isfinite(values)):
        raise spice.SpiceError("vprop - vmid holds a value that is not finite")
    return periods / (last - first), float(np.trapezoid(values, points) / (last - first))


def trim_run(corner, name, band, nodes, levels, kp):
    """Ring readings at both LEVELS of vint, each with the frequency
    referred to vprop = vmid through KP (GHz/V)."""
    directory = corner.directory / name
    spice.run(trim_deck(corner, name, band, nodes, levels), name, directory)
    time, (vco_out, vprop, vmid) = spice.read_wrdata(directory / f"{name}.dat")
    windows = ((TRIM_START_NS, TRIM_STEP_NS), (TRIM_STEP_NS + TRIM_SETTLE_NS, TRIM_STOP_NS))
    readings = []
    for vint, (start, end), periods in zip(levels, windows, TRIM_PERIODS):
        hertz, offset = ring_reading(time, vco_out, vprop - vmid, 0.5 * corner.vdd,
                                     start * 1e-9, periods, end * 1e-9)
        readings.append({"vint": vint, "hertz": hertz, "offset": offset,
                         "referred": hertz - kp * 1e9 * offset})
    return readings


def trim_vint(readings, hertz, ki):
    """vint at which the ring referred to vprop = vmid runs at HERTZ, on the
    line through both READINGS. The line's slope must lie within a factor of
    two of KI (GHz/V)."""
    (first, second) = ((reading["vint"], reading["referred"]) for reading in readings)
    if not np.all(np.isfinite(first + second)) or first[0] == second[0]:
        raise spice.SpiceError(f"trim readings {first} and {second} give no slope")
    slope = (second[1] - first[1]) / (second[0] - first[0])
    if not 0.5 * ki * 1e9 < slope < 2.0 * ki * 1e9:
        raise spice.SpiceError(f"the ring rises {slope * 1e-9:.3f} GHz/V with vint in the trim, "
                               f"against Ki {ki:.3f} GHz/V")
    return second[0] + (hertz - second[1]) / slope


def trimmed_start(corner, band, vint, kp, ki, latched, guess=None):
    """Readings of the ring with its loop loads at two levels of vint, and
    the whole loop's state at the vint for TARGET_GHZ with vprop held at its
    mean in the second reading. LATCHED holds the states of the bias block,
    the detector, the dividers and the comparators."""
    levels = trim_levels(vint, ki)
    nodes = trim_state(corner, 0, band, vint, latched, guess)
    guess = own_nodes(nodes, latched)
    readings = trim_run(corner, "trim0", band, nodes, levels, kp)
    for reading in readings:
        log(f"trim: vint {reading['vint']:.6f} V, ring alone {reading['hertz'] * 1e-9:.6f} GHz "
            f"at vprop - vmid {reading['offset'] * 1e3:+.3f} mV, "
            f"{reading['referred'] * 1e-9:.6f} GHz at vmid")
    offset = readings[1]["offset"]
    vint = trim_vint(readings, TARGET_GHZ * 1e9 - kp * 1e9 * offset, ki)
    log(f"trim: vint {vint:.6f} V for {TARGET_GHZ} GHz at vprop - vmid {offset * 1e3:+.3f} mV")
    return {"readings": readings, "vint": vint, "guess": guess,
            "nodes": trim_state(corner, 1, band, vint, latched, guess, offset)}


# ---------------------------------------------------------------------------
# vprop in lock
# ---------------------------------------------------------------------------
# The detector in the loop does not see zero error where the trim's
# detector, with both inputs on one net, does: the reference comes through
# its driver's 200 ohm and the error is read at mid-swing. At ss the first
# pulse of the whole loop at a measured error of -0.6 ps raised vprop by
# 0.33 mV, and the trim's pulse lowered it by 0.13 mV. Started from the
# trim's vprop, the loop's vprop climbed 0.2 mV over the cycles before the
# advance and the error stepped faster every cycle. A short probe with one
# reference edge on the first divided edge, as the transistor run starts,
# therefore sets vprop: the charge of its pulse, the pump's balance at that
# error, gives the mean of vprop over a period in lock and its value ahead
# of each pulse.
#
# Both divided edges are then probed again on the state at the new vint and
# vprop. At ff a change of 13 uV in vint moved the first divided edge by
# 120 ps and the first divided period with it.
def filter_tau(corner):
    """Time constant of the proportional filter (cp_prop's Rf and Cf) at
    CORNER."""
    return PROP_FILTER_R * corner.res_scale * PROP_FILTER_C * corner.cap_scale


def pulse_balance(time, offset, edge, tau):
    """Mean of vprop - vmid over a reference period in lock, and its value
    just ahead of each pulse, from OFFSET (vprop - vmid) across one pump
    pulse at EDGE. Between pulses the filter decays to vmid with TAU."""
    time = np.asarray(time, dtype=float)
    offset = np.asarray(offset, dtype=float)
    if not (np.isfinite(tau) and tau > 0):
        raise spice.SpiceError(f"filter time constant {tau} is not positive")
    before, after = edge - PULSE_LEAD, edge + PULSE_TAIL
    if not (np.isfinite(edge) and before >= time[0] and after <= time[-1]):
        raise spice.SpiceError(f"the record does not hold the pulse at {edge * 1e9:.3f} ns")
    inside = (time > before) & (time < after)
    points = np.concatenate(([before], time[inside], [after]))
    values = np.interp(points, time, offset)
    if not np.all(np.isfinite(values)):
        raise spice.SpiceError("vprop - vmid holds a value that is not finite")

    # the pulse's charge over the filter's capacitance, whatever its shape
    jump = values[-1] - values[0] + np.trapezoid(values, points) / tau
    ratio = TREF / tau
    return float(jump / ratio), float(jump / np.expm1(ratio))


def own_nodes(nodes, latched):
    """Nodes of a trim state that its block deck solves for itself."""
    return {node: value for node, value in nodes.items()
            if node not in latched["detector"] and node not in latched["dividers"]
            and node not in latched["comparators"] and node not in ("vint", "vprop")}


def trim_state(corner, index, band, vint, latched, guess=None, vprop=0.0):
    # Every state after the first starts from the one before, because from
    # the bias block's state alone the operating point at tt stopped with
    # "trouble with node vprop" after a 1.3 mV trim step in vint.
    nodes = block_state(corner, f"state{index}", band, vint,
                        latched["bias"] if guess is None else guess, vprop=vprop)
    nodes.update(latched["detector"])
    nodes.update(latched["dividers"])
    nodes.update(latched["comparators"])
    return nodes


def read_loop(corner, name):
    time, signals = spice.read_wrdata(corner.directory / name / f"{name}.dat")
    keys = ("ref", "fb", "vint", "vprop", "vmid", "clkout", "vco_out", "current")
    if len(signals) != len(keys):
        raise spice.SpiceError(f"{name}: {len(signals)} signals, {len(keys)} expected")
    return time, dict(zip(keys, signals))


def errors_of(corner, time, waves):
    level = 0.5 * corner.vdd
    ref_edges = measure.crossings(time, waves["ref"], level, "rise")
    fb_edges = measure.crossings(time, waves["fb"], level, "rise")
    cycles, errors = measure.phase_error(ref_edges, fb_edges)
    return ref_edges, fb_edges, cycles, errors


# ---------------------------------------------------------------------------
# Counter output edges
# ---------------------------------------------------------------------------
# The settling run and the static runs drive fb as the counter does: the
# output flop's storage node ob, ramped in the 10 to 90 % times that it
# shows in the dividers' clocked run, drives the flop's output inverter.
# fb also carries the gates of the flop's keeper pair, here a minimum
# inverter with the keeper's wire load, because a device with drain and
# source both on a rail left the operating point singular at ff.
RAMP_SHARE = 0.8                # 10 to 90 % time of a linear ramp, share of the whole
FB_DRIVER = """\
Npfb     fb       ob       vdd      vdd  pmos_lvt l=20n nfin=3
Nnfb     fb       ob       0        0    nmos_lvt l=20n nfin=3
Npfbk    fbk      fb       vdd      vdd  pmos_lvt l=20n nfin=1
Nnfbk    fbk      fb       0        0    nmos_lvt l=20n nfin=1
Cfbk     fbk      0        {0.15f*wire_scale}"""


def read_raw(path, nodes):
    """Time and the voltages of NODES over a whole transient in an ASCII raw file."""
    names, words = raw_words(path, "raw file")
    if not names or names[0] != "time" or len(words) % (len(names) + 1):
        raise spice.SpiceError(f"{path}: {len(words)} values do not fill whole points")
    table = np.array(words, dtype=float).reshape(-1, len(names) + 1)[:, 1:]
    columns = []
    for node in nodes:
        if f"v({node})" not in names:
            raise spice.SpiceError(f"{path} holds no v({node})")
        columns.append(table[:, names.index(f"v({node})")])
    if table.shape[0] < 2 or not np.all(np.isfinite(table[:, 0])):
        raise spice.SpiceError(f"{path} holds no transient")
    return table[:, 0], columns


def edge_durations(time, signal, vdd, edge, low=0.1, high=0.9):
    """LOW to HIGH share of VDD times of every whole EDGE ("rise" or "fall")
    of SIGNAL."""
    if edge not in ("rise", "fall"):
        raise spice.SpiceError(f"edge must be rise or fall, not {edge!r}")
    first, last = (low, high) if edge == "rise" else (high, low)
    try:
        starts = measure.crossings(time, signal, first * vdd, edge)
        ends = measure.crossings(time, signal, last * vdd, edge)
    except ValueError as problem:
        raise spice.SpiceError(f"no edges: {problem}") from None
    durations = []
    for k, begin in enumerate(starts):
        later = ends[ends > begin]
        following = starts[k + 1] if k + 1 < starts.size else np.inf
        if later.size and later[0] < following:
            durations.append(later[0] - begin)
    if not durations:
        raise spice.SpiceError(f"no whole {edge} edge between {low:g} and {high:g} of vdd")
    return np.array(durations)


def counter_edges(corner):
    """10 to 90 % times of the counter's ob and fb in the dividers' run,
    each the last whole edge of its kind, and the delay from ob falling to
    fb rising, both at mid-swing."""
    path = corner.directory / "dividers" / "dividers.raw"
    time, (ob, fb) = read_raw(path, ("xcounter.ob", "fb"))
    found = {f"{name}_{edge}": float(edge_durations(time, wave, corner.vdd, edge)[-1])
             for name, wave in (("ob", ob), ("fb", fb)) for edge in ("rise", "fall")}
    level = 0.5 * corner.vdd
    rises = measure.crossings(time, fb, level, "rise")
    falls = measure.crossings(time, ob, level, "fall")
    if rises.size == 0 or not np.any(falls < rises[-1]):
        raise spice.SpiceError(f"{path}: no fb rise after an ob fall")
    found["delay"] = float(rises[-1] - falls[falls < rises[-1]][-1])
    return found


# ---------------------------------------------------------------------------
# Settling run: transistor bias, detector and pumps, behavioural ring
# ---------------------------------------------------------------------------
SETTLE_INSTANCES = ("xbias.", "xpfd.", "xcpprop.", "xcpint.")
SETTLE_NETS      = set(BIAS_NETS) | {"up", "upb", "dn", "dnb"}


def settling_edges():
    return reference_edges(FIRST_REF_NS * 1e-9, int(SETTLE_STOP_NS * 1e-9 / TREF) + 1)


def settling_deck(corner, name, f_mid, kp, ki, vint, state, steps, counter):
    vdd = corner.vdd
    first_ps, step_ps, chgtol = steps
    options = "method=trap" + (f" chgtol={chgtol}" if chgtol else "")
    vmid = 0.5 * vdd
    fdnom = REF_HZ
    # the ring's edge leads fb's by the output inverter's delay
    first_fb = FIRST_REF_NS * 1e-9 + STEP_FRACTION * TREF - counter["delay"]
    divphase = 1.0 - (first_fb * fdnom) % 1.0
    edges = settling_edges()
    fall, rise = (1e12 * counter[key] / RAMP_SHARE for key in ("ob_fall", "ob_rise"))
    return f"""* loop {name}
{spice.preamble(corner)}
.options {options}

* ---------------------------------------------------------------------------
* Supplies, reference and held controls
* ---------------------------------------------------------------------------
Vdd      vdd      0  {vdd:.4f}
{reference_source(vdd, edges)}
Rref     refsrc   ref  {SOURCE_OHM}
{control_sources(vdd, 0)}

* ---------------------------------------------------------------------------
* Transistor blocks
* ---------------------------------------------------------------------------
Xbias    vdd 0 wide nbias pbias nref vmid vth_high vth_low                      bias
Xpfd     vdd 0 ref fb up upb dn dnb                                             pfd
Xcpprop  vdd 0 nref up upb dn dnb pcode0 pcode1 pcode2 vmid vprop               cp_prop
Xcpint   vdd 0 nref up upb dn dnb icode0 icode1 icode2 preset vmid vint         cp_int

* ---------------------------------------------------------------------------
* Ring and dividers, fitted at this corner
* ---------------------------------------------------------------------------
* Only the divided clock leaves the behavioural ring, so the step is bounded
* by its edges and the detector's, not by a 5 GHz output. It stands for the
* counter's output flop: ob takes the 10 to 90 % times that the flop's own
* ob shows in the dividers' clocked run at this corner, and drives fb
* through the flop's output inverter and keeper gates, so that the detector
* sees the counter's edge and source impedance. The ring's own input loads
* the control nets, since the behavioural ring reads them without current.
* The clock is high for half its period, not the counter's 87.5 %, so that
* it starts low, as in the state that the detector starts from. No lock
* detector reads it in this run.
.model ring tarvik_ring (a0_0={f_mid * 1e9:.6e} a1_0={ki * 1e9:.6e}
+                       kp8={kp * 1e9:.6e} kp10={kp * 1e9:.6e} kp12={kp * 1e9:.6e} kp16={kp * 1e9:.6e}
+                       fref={REF_HZ:.6e} fdnom={fdnom:.6e} high16=0.5
+                       tfit={corner.temp} tedge={fall:.3f}p tfall={rise:.3f}p maxstep={step_ps}p)
Vtemp    tempv    0  {corner.temp}
Nring    ring divphase vprop vint vmid band0 band1 band2 band3 ratio0 ratio1 tempv vdd 0 ring
Bob      ob       0  V=v(vdd)-v(ring)
{FB_DRIVER}
Cgint    vint     0  1f
Cgprop   vprop    0  0.3f

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cwfb     fb       0  {{1f*wire_scale}}
Cwup     up       0  {{1f*wire_scale}}
Cwupb    upb      0  {{1f*wire_scale}}
Cwdn     dn       0  {{1f*wire_scale}}
Cwdnb    dnb      0  {{1f*wire_scale}}
Cwvprop  vprop    0  {{1f*wire_scale}}
Cwvint   vint     0  {{1f*wire_scale}}
Cwref    ref      0  {{1f*wire_scale}}
Cwnref   nref     0  {{2f*wire_scale}}
Cwvmid   vmid     0  {{2f*wire_scale}}

.ic v(vint)={vint:.6f} v(vprop)={vmid:.6f} v(divphase)={divphase:.6f}
{node_lines(".ic", state)}

.control
tran {first_ps}p {SETTLE_STOP_NS}n 0 {step_ps}p
wrdata {name}.dat v(ref) v(fb) v(vint) v(vprop) v(vmid) v(fb) v(fb) i(Vdd)
echo tarvik_run_complete
.endc
.end
"""


def settling_run(corner, f_mid, kp, ki, vint, start, latched):
    """Phase step on the transistor bias, detector and pumps with the fitted
    ring. Every transistor node starts from START, the blocks' own operating
    point with vint, vprop, ref and fb held, because the deck's own operating
    point fails at ff with doubled wire loads. LATCHED is a future of
    latched_states(), whose dividers' run gives the counter's edges."""
    name = "settle"
    osdi = spice.project_root() / "build" / "model" / "ring.osdi"
    if not osdi.exists():
        raise spice.SpiceError(f"{osdi} is missing; run `make build` first")
    latched.result()
    counter = counter_edges(corner)
    log("counter output in the dividers' run, 10 to 90 %: ob falls in "
        f"{counter['ob_fall'] * 1e12:.1f} ps and rises in {counter['ob_rise'] * 1e12:.1f} ps, "
        f"fb rises in {counter['fb_rise'] * 1e12:.1f} ps and falls in "
        f"{counter['fb_fall'] * 1e12:.1f} ps, {counter['delay'] * 1e12:.1f} ps after ob")
    state = {node: value for node, value in start.items()
             if node.startswith(SETTLE_INSTANCES) or node in SETTLE_NETS}
    for k, steps in enumerate(SETTLE_STEPS):
        try:
            spice.run(settling_deck(corner, name, f_mid, kp, ki, vint, state, steps, counter),
                      name, corner.directory / name, extra_osdi=[osdi])
            break
        except spice.SpiceError as failure:
            if k == len(SETTLE_STEPS) - 1 or "timestep too small" not in str(failure).lower():
                raise
            log(f"settling run at a {steps[1]} ps step stopped short, again at "
                f"{SETTLE_STEPS[k + 1][1]} ps")
    time, waves = read_loop(corner, name)
    result = settling_figures(corner, time, waves, settling_edges())
    cycles = result["cycles"]
    np.savetxt(corner.directory / "lock_transient.csv",
               np.column_stack([cycles * 1e9, result["errors"] * 1e12,
                                np.interp(cycles, time, waves["vint"]),
                                np.interp(cycles, time, waves["vprop"] - waves["vmid"])]),
               header="time_ns phase_error_ps vint_v vprop_minus_vmid_v",
               fmt="%.6g", delimiter=" ")
    tail = time >= cycles[-SETTLED_CYCLES]
    result["fb_rise"] = float(np.median(edge_durations(time[tail], waves["fb"][tail],
                                                       corner.vdd, "rise")))
    result["counter"] = counter
    log(f"settling run: locked {result['locked']}, mean of the last {SETTLED_CYCLES} cycles "
        f"{result['static'] * 1e12:.2f} ps, asymptote {result['asymptote'] * 1e12:.2f} ps "
        f"(later half alone {result['asymptote_spread'] * 1e12:+.2f} ps from it, tau "
        f"{result['tail_tau'] * 1e9:.1f} ns, rms {result['tail_residual'] * 1e15:.0f} fs), "
        f"settled at {result['settle_ns']:.1f} ns, vint {result['vint']:.4f} V, vprop - vmid "
        f"{1e3 * result['vprop']:.2f} mV, fb rises in {result['fb_rise'] * 1e12:.1f} ps")
    return result


def settling_figures(corner, time, waves, driven):
    """Lock, static error, settling time and peak error of a record driven
    by the reference edges DRIVEN, with vint and vprop - vmid over its last
    SETTLED_CYCLES."""
    _, _, cycles, errors = errors_of(corner, time, waves)
    require_cover(cycles, driven, time[-1])
    try:
        settle_ns = cycles[measure.settle_index(errors, SETTLED_CYCLES, TOLERANCE)] * 1e9
    except ValueError:
        settle_ns = float("nan")
    tail = time >= cycles[-SETTLED_CYCLES]
    asymptote = tail_asymptote(cycles, errors)
    return {
        "locked": measure.settled(errors, SETTLED_CYCLES, TOLERANCE),
        "static": measure.static_phase_error(errors, SETTLED_CYCLES),
        "asymptote": asymptote["value"],
        "asymptote_spread": asymptote["spread"],
        "tail_tau": asymptote["tau"],
        "tail_residual": asymptote["residual"],
        "settle_ns": settle_ns,
        "peak_ps": float(np.max(np.abs(errors)) * 1e12),
        "vint": float(np.mean(waves["vint"][tail])),
        "vprop": float(np.mean(waves["vprop"][tail] - waves["vmid"][tail])),
        "cycles": cycles,
        "errors": errors,
    }


def require_cover(cycles, driven, end):
    """Raises unless a paired cycle lies on every driven reference edge that
    has half a period of the record after it."""
    cycles = np.asarray(cycles, dtype=float)
    driven = np.asarray(driven, dtype=float)
    due = driven[driven + 0.5 * TREF <= end]
    if due.size == 0:
        raise spice.SpiceError(f"no driven reference edge lies within the record's {end:g} s")
    if cycles.size == 0:
        raise spice.SpiceError("no reference cycle was paired")
    nearest = np.min(np.abs(cycles[:, None] - due[None, :]), axis=0)
    missing = due[nearest > 0.25 * TREF]
    if missing.size:
        raise spice.SpiceError(f"{due.size - missing.size} of {due.size} driven reference edges "
                               f"paired with a divided edge, the first one missed at "
                               f"{missing[0] * 1e9:.1f} ns")


def exponential_fit(times, values, longest):
    """Constant plus one exponential through VALUES at TIMES, its time
    constant searched up to LONGEST: (constant, amplitude at the first
    time, tau, rms residual)."""
    shifted = times - times[0]

    def solve(tau):
        design = np.column_stack([np.ones_like(shifted), np.exp(-shifted / tau)])
        found, *_ = np.linalg.lstsq(design, values, rcond=None)
        return found, float(np.sqrt(np.mean((design @ found - values) ** 2)))

    shortest = 0.5 * np.median(np.diff(times))
    grid = np.geomspace(shortest, longest, 200)
    best = int(np.argmin([solve(tau)[1] for tau in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    tau = optimize.minimize_scalar(lambda x: solve(x)[1], bounds=(low, high),
                                   method="bounded", options={"xatol": 1e-3 * low}).x
    found, residual = solve(tau)
    return float(found[0]), float(found[1]), float(tau), residual


def tail_asymptote(cycles, errors, count=TAIL_CYCLES):
    """Asymptote of the last COUNT errors, a constant plus one exponential
    fitted through them, and the change of the asymptote when only the
    later half is fitted (spread). The time constant is searched up to the
    span of the COUNT cycles."""
    cycles = np.asarray(cycles, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if cycles.shape != errors.shape or errors.size < count or count < 8:
        raise spice.SpiceError(f"{errors.size} errors, the tail's fit needs {count}")
    cycles, errors = cycles[-count:], errors[-count:]
    if not (np.all(np.isfinite(cycles)) and np.all(np.isfinite(errors))
            and np.all(np.diff(cycles) > 0)):
        raise spice.SpiceError("the tail's cycles or errors are not finite and in order")
    span = cycles[-1] - cycles[0]
    value, amplitude, tau, residual = exponential_fit(cycles, errors, span)
    if residual > TAIL_RESIDUAL:
        raise spice.SpiceError(f"one exponential leaves {residual * 1e12:.3f} ps rms on the "
                               f"settling run's tail")
    later, *_ = exponential_fit(cycles[count // 2:], errors[count // 2:], span)
    return {"value": value, "amplitude": amplitude, "tau": tau, "residual": residual,
            "spread": later - value}


# ---------------------------------------------------------------------------
# Static phase error: detector and pumps at a held vint
# ---------------------------------------------------------------------------
# In lock vint stands still, so the integral pump delivers no net charge a
# reference cycle. Nothing but Cint and the ring's gate loads vint, so the
# static phase error at a vint is the error at the detector's inputs at
# which the integral pump's charge a cycle crosses zero there. Each run
# holds vint, drives ref as the loop bench does and fb through the
# counter's output stage, and reads the charge over one cycle at each of
# STATIC_OFFSETS_PS, against the error measured at mid-swing on the
# detector's pins.
STATIC_OFFSETS_PS = (0.0, -4.0, 4.0, -10.0, 10.0)   # fb offsets, one cycle each after a lead
STATIC_START_NS   = 0.4         # first reference edge
STATIC_STEP_PS    = 1
STATIC_MAX_STEP_PS = 20
STATIC_LEVELS     = (0.30, 0.70)    # lock window's edges, share of vdd
STATIC_RATIOS     = {8: (3, 0.75), 16: (7, 0.875)}  # pump code and fb high share by N
STATIC_SLIP       = 3e-12       # s, largest distance of an fb edge from its offset


def static_schedule():
    """fb offset (s) of every cycle: one lead cycle, one cycle at each
    measured offset and one trailing cycle; and the indices measured."""
    offsets = [0.0] + [offset * 1e-12 for offset in STATIC_OFFSETS_PS]
    offsets.append(offsets[-1])
    return np.array(offsets), np.arange(1, len(STATIC_OFFSETS_PS) + 1)


def ob_source(vdd, rises, high, fall, rise):
    """PWL source of ob, the inverse of fb, with fb rising at each of RISES
    and falling HIGH periods later; ob falls in FALL and rises in RISE (s,
    whole ramps)."""
    points = [(0.0, vdd)]
    for start in rises:
        end = start + high * TREF
        points += [(start - fall / 2, vdd), (start + fall / 2, 0.0),
                   (end - rise / 2, 0.0), (end + rise / 2, vdd)]
    if points[1][0] <= 0 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise spice.SpiceError("the ob source's edges are out of order")
    return "Vob      ob       0  PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def static_deck(corner, code, vint, high, counter):
    vdd = corner.vdd
    offsets, _ = static_schedule()
    ref_edges = STATIC_START_NS * 1e-9 + TREF * np.arange(offsets.size)
    fall, rise = (counter[key] / RAMP_SHARE for key in ("ob_fall", "ob_rise"))
    stop_ns = (ref_edges[-1] + 0.5 * TREF) * 1e9
    return f"""{pump.common(corner, f"loop zero charge, code {code}, vint {vint:.4f} V")}
{reference_source(vdd, ref_edges)}
Rref     refsrc   ref  {SOURCE_OHM}
Cwref    ref      0  {{1f*wire_scale}}
{ob_source(vdd, ref_edges + offsets - counter["delay"], high, fall, rise)}
{FB_DRIVER}
Cwfb     fb       0  {{1f*wire_scale}}
Xpfd     vdd 0 ref fb up upb dn dnb pfd
Vpre     preset   0  0
Vhold    vint     0  {vint:.6f}
{pump.pumps(vdd, code, code)}
.control
tran {STATIC_STEP_PS}p {stop_ns:.4f}n 0 {STATIC_MAX_STEP_PS}p
wrdata static.dat v(ref) v(fb) i(Vhold) v(vmid)
echo tarvik_run_complete
.endc
.end
"""


def static_offset(corner, time, ref, fb, hold, vmid):
    """Error at the detector's pins (s) at which the integral pump's charge
    a cycle crosses zero, with the errors and charges of the measured cycles."""
    level = 0.5 * corner.vdd
    ref_edges = measure.crossings(time, ref, level, "rise")
    fb_edges = measure.crossings(time, fb, level, "rise")
    offsets, measured = static_schedule()
    if ref_edges.size != offsets.size:
        raise spice.SpiceError(f"{ref_edges.size} reference edges, {offsets.size} driven")
    cycles, errors = measure.phase_error(ref_edges, fb_edges)
    errors = np.array([errors[np.argmin(np.abs(cycles - ref_edges[k]))] for k in measured])
    if np.any(np.abs(errors - offsets[measured]) > STATIC_SLIP):
        raise spice.SpiceError(f"an fb edge lies more than {STATIC_SLIP * 1e12:g} ps from "
                               f"its offset: {np.round(errors * 1e12, 2).tolist()} ps")
    capacitance = pump.CINT * corner.cap_scale
    charges = [pump.cycle_charge(time, hold, vmid, ref_edges[k] - 0.25 * TREF,
                                 ref_edges[k] + 0.75 * TREF, capacitance) for k in measured]
    zero = pump.zero_offset(errors * 1e12, charges) * 1e-12
    return zero, errors, np.array(charges)


def static_run(corner, name, code, vint, high, counter):
    # from the supply ramp's state, as the pump bench runs its decks, since
    # the bias block's operating point at ff fails from nothing
    directory = corner.directory / name
    ramp_start.run(static_deck(corner, code, vint, high, counter), name, directory, sys.stderr)
    time, (ref, fb, hold, vmid) = spice.read_wrdata(directory / "static.dat")
    zero, errors, charges = static_offset(corner, time, ref, fb, hold, vmid)
    log(f"{name}: code {code}, vint {vint:.4f} V, fb high {high:.3f}: zero charge at "
        f"{zero * 1e12:+.2f} ps; errors {np.round(errors * 1e12, 2).tolist()} ps, charges "
        f"{np.round(charges * 1e18, 1).tolist()} aC")
    return zero


def static_errors(corner, vint, counter):
    """Zero-charge errors (s) of the loop's detector and pumps: at the
    settling run's VINT and code 7, and at both edges of the lock window at
    N = 8 and 16; and the pump bench's own zero-charge offset at VINT and
    code 7. The settling run's fb is high for half its period, not the
    counter's share, which moved the zero-charge error at tt by 0.01 ps."""
    found = {}
    for ratio, (code, high) in STATIC_RATIOS.items():
        for side, share in zip(("low", "high"), STATIC_LEVELS):
            found[f"{side}_n{ratio}"] = static_run(corner, f"static_{side}_n{ratio}", code,
                                                   share * corner.vdd, high, counter)
    code, high = STATIC_RATIOS[16]
    found["mid"] = static_run(corner, "static_mid", code, vint, high, counter)
    directory = corner.directory / "pump_static"
    ramp_start.run(pump.static_deck(corner, code, vint / corner.vdd), "pump_static", directory,
                   sys.stderr)
    offset, *_ = pump.static_result(corner, directory)
    found["pump_bench"] = offset * 1e-12
    log(f"pump bench's static deck at code {code}, vint {vint:.4f} V: zero charge at "
        f"{offset:+.2f} ps")
    return found


def worst_static(values):
    """Largest magnitude (s) among VALUES, each a signed static error or a
    pair of a value and its spread, taken at the worse end."""
    magnitudes = []
    for value in values:
        value, spread = value if isinstance(value, tuple) else (value, 0.0)
        if value is None or spread is None:
            raise spice.SpiceError("a static phase error is missing")
        magnitudes.append(abs(value) + abs(spread))
    return float(spice.entries(magnitudes, "static phase error").max())


# ---------------------------------------------------------------------------
# Transistor run: ten reference cycles started in lock
# ---------------------------------------------------------------------------
def vco_counts(corner, time, waves, fb_edges):
    rises = measure.crossings(time, waves["vco_out"], 0.5 * corner.vdd, "rise")
    return np.array([np.count_nonzero((rises >= a) & (rises < b))
                     for a, b in zip(fb_edges[:-1], fb_edges[1:])])


def counts_right(counts):
    """Every divided period of the run holds RATIO ring periods."""
    counts = np.asarray(counts)
    return bool(counts.size >= CYCLES - 1 and np.all(counts == RATIO))


def trend(values, count):
    """Straight line through VALUES, extended to COUNT points."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise spice.SpiceError(f"a trend needs three finite values, not {values}")
    slope, offset = np.polyfit(np.arange(values.size), values, 1)
    return offset + slope * np.arange(count), slope


def correction(corner, time, waves, edges, lead=0):
    """Error and vint after the advance, each against the straight line
    through its own cycles before the advance, the first left out. The
    first LEAD cycles of the run are not judged.

    Errors are taken at every reference edge of EDGES, and vint half a
    period after each one, once that edge's pump pulse has ended. Before the
    advance the loop must be in lock, every change of the error from one
    cycle to the next under STEP_LIMIT. The advance puts the reference ahead
    by KICK_FRACTION of a period, so the error jumps by as much above its
    trend. The loop must then win back at least ERROR_MARGIN of the advance
    on the trend within the run, and vint must stand VINT_MARGIN above its
    own trend at the end."""
    edges = np.asarray(edges, dtype=float)
    _, _, cycles, errors = errors_of(corner, time, waves)
    if cycles.size != edges.size or np.any(np.abs(cycles - edges) > 0.25 * TREF):
        raise spice.SpiceError(f"{cycles.size} reference cycles paired, {edges.size} driven")
    if not 0 <= lead < edges.size:
        raise spice.SpiceError(f"{lead} lead cycles in a run of {edges.size}")
    edges, errors = edges[lead:], errors[lead:]
    middles = edges[:-1] + 0.5 * TREF
    if not np.all(np.isfinite(waves["vint"])):
        raise spice.SpiceError("vint holds a value that is not finite")
    if middles[-1] > time[-1]:
        raise spice.SpiceError("the run ends before the last vint sample")
    vint = np.interp(middles, time, waves["vint"])

    steps = np.diff(errors[TREND_START:KICK_CYCLE])
    error_trend, drift = trend(errors[TREND_START:KICK_CYCLE], errors.size - TREND_START)
    vint_trend, vint_drift = trend(vint[TREND_START:KICK_CYCLE], vint.size - TREND_START)
    errors, vint = errors[TREND_START:], vint[TREND_START:]
    deviation = errors - error_trend
    advance = KICK_FRACTION * TREF
    result = {
        "steps": steps,
        "step": largest_step(steps),
        "drift": drift,
        "vint_drift": vint_drift,
        "kick": deviation[KICK_CYCLE - TREND_START],
        "last": deviation[-1],
        "vint_rise": vint[-1] - vint_trend[-1],
        "errors": errors,
        "error_trend": error_trend,
        "vint": vint,
        "vint_trend": vint_trend,
    }
    result["ok"] = bool(abs(result["step"]) < STEP_LIMIT
                        and result["kick"] > 0.5 * advance
                        and result["last"] < result["kick"] - ERROR_MARGIN * advance
                        and result["vint_rise"] > VINT_MARGIN)
    return result


def largest_step(steps):
    """The step of the largest magnitude, with its sign."""
    steps = np.asarray(steps, dtype=float)
    if steps.size == 0 or not np.all(np.isfinite(steps)):
        raise spice.SpiceError(f"no finite steps of the error in {steps}")
    return float(steps[np.argmax(np.abs(steps))])


def steady_window(ref_edges, lead=0):
    """Whole reference cycles ahead of the advance, the first left out, in
    a run with LEAD cycles ahead of the judged ones."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size <= lead + KICK_CYCLE:
        raise spice.SpiceError(f"{ref_edges.size} reference edges, the advance is edge "
                               f"{lead + KICK_CYCLE}")
    return ref_edges[1], ref_edges[lead + KICK_CYCLE]


def ring_spur(rises, start, stop, carrier_hz=TARGET_GHZ * 1e9):
    """Sidebands (dBc) of the ring's phase modulation at each order 1 to
    SPUR_ORDERS of the reference, from its rising edges RISES (s) over the
    last SPUR_PERIODS reference periods before STOP, which must start at or
    after START.

    The edge times are fitted by the carrier's own phase, frequency and a
    slow drift (quadratic in the edge count) and by a sine and cosine at
    every order of the reference. A phase modulation of beta at an order
    moves the edges by beta / (2 pi fc), and gives each sideband at
    20 log10(beta / 2) for small beta."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise spice.SpiceError("the ring's edges are not finite and rising")
    begin = stop - SPUR_PERIODS * TREF
    if not (np.isfinite(begin) and begin >= start - 1e-15):
        raise spice.SpiceError(f"the steady window of {(stop - start) / TREF:.3f} periods "
                               f"is shorter than {SPUR_PERIODS}")
    edges = rises[(rises >= begin) & (rises < stop)]
    expected = SPUR_PERIODS * TREF * carrier_hz
    if edges.size < 0.9 * expected or edges.size > 1.1 * expected:
        raise spice.SpiceError(f"{edges.size} ring edges in {SPUR_PERIODS} reference periods, "
                               f"about {expected:.0f} expected")
    periods = np.diff(edges)
    if np.any(periods > 1.5 * np.median(periods)) or np.any(periods < 0.5 * np.median(periods)):
        raise spice.SpiceError("the ring's periods jump within the spur's window")
    count = np.arange(edges.size) - 0.5 * (edges.size - 1)
    columns = [np.ones_like(edges), count, count ** 2]
    for order in range(1, SPUR_ORDERS + 1):
        angle = 2 * np.pi * order * REF_HZ * (edges - begin)
        columns += [np.cos(angle), np.sin(angle)]
    design = np.column_stack(columns)
    found, _, rank, _ = np.linalg.lstsq(design, edges - edges[0], rcond=None)
    if rank < design.shape[1]:
        raise spice.SpiceError("the spur's fit is singular")
    carrier = 1.0 / found[1]
    sidebands = {}
    for order in range(1, SPUR_ORDERS + 1):
        amplitude = np.hypot(found[2 * order + 1], found[2 * order + 2])
        beta = 2 * np.pi * carrier * amplitude
        sidebands[order] = float(20 * np.log10(max(beta / 2, SPUR_FLOOR)))
    return {"sidebands": sidebands, "carrier": float(carrier), "edges": int(edges.size)}


def steady_figures(corner, time, waves, ref_edges, lead=0):
    """Spur, power, duty and ring frequency over the steady cycles."""
    start, stop = steady_window(ref_edges, lead)
    level = 0.5 * corner.vdd
    ahead = time <= stop
    try:
        rises = vco_range.cubic_crossings(time, waves["vco_out"], level, "rise")
    except ValueError as problem:
        raise spice.SpiceError(f"the ring's edges: {problem}") from None
    spur = ring_spur(rises, start, stop)
    harmonics = [value for order, value in spur["sidebands"].items() if order > 1]
    return {
        "spur": spur["sidebands"][1],
        "spur_harmonic": max(harmonics),
        "spur_carrier": spur["carrier"],
        "power": measure.power_mw(time, waves["current"], corner.vdd, start, stop),
        "duty": measure.duty_pct(time[ahead], waves["clkout"][ahead], level, start),
        "frequency": measure.frequency(time[ahead], waves["vco_out"][ahead], level, start),
    }


def lock_verdict(settled, transistor):
    """Lock needs the settling run settled and the transistor run counting
    right and correcting the advance."""
    return bool(settled["locked"] and transistor["count_ok"] and transistor["correction_ok"])


AGREEMENT_FIGURES = ("peak_error_diff_pct", "settling_diff_pct", "cycle_diff_pct",
                     "settle_run_peak_diff_pct", "settle_run_settling_diff_pct",
                     "ring_lag_ps", "ring_kp_ghz_v", "ring_ki_ghz_v", "ring_ki_sigma_pct",
                     "ring_residual_khz", "ring_cycle_residual_ps",
                     "fit_kp_ghz_v", "fit_ki_ghz_v", "fit_residual_ps", "fit_ki_change_ps",
                     "fit_peak_diff_pct", "fit_settling_diff_pct", "kp_alone_ghz_v",
                     "kp_alone_peak_diff_pct", "kp_alone_settling_diff_pct")


STATIC_JUDGED = ("mid", "low_n8", "high_n8", "low_n16", "high_n16")


def bench_figures(point, settled, result, agreed, static):
    """Figures of the loop bench from the operating point POINT (band, Kp,
    Ki), the settling run SETTLED, the transistor run RESULT, the model's
    agreement AGREED and the zero-charge errors STATIC. The static phase
    error is the largest magnitude of the settling run's asymptote, taken at
    the worse end of its spread, and of every zero-charge error."""
    band, kp, ki = point
    check = result["check"]
    judged = [(settled["asymptote"], settled["asymptote_spread"])]
    judged += [static.get(key) for key in STATIC_JUDGED]
    return {
        "locked": 1 if lock_verdict(settled, result) else 0,
        "phase_error_ps": worst_static(judged) * 1e12,
        "phase_error_low_n8_ps": static["low_n8"] * 1e12,
        "phase_error_high_n8_ps": static["high_n8"] * 1e12,
        "phase_error_low_n16_ps": static["low_n16"] * 1e12,
        "phase_error_high_n16_ps": static["high_n16"] * 1e12,
        "static_mid_ps": static["mid"] * 1e12,
        "pump_bench_static_ps": static["pump_bench"] * 1e12,
        "settle_asymptote_ps": settled["asymptote"] * 1e12,
        "settle_tail_spread_ps": settled["asymptote_spread"] * 1e12,
        "settle_tail_tau_ns": settled["tail_tau"] * 1e9,
        "settle_last_mean_ps": settled["static"] * 1e12,
        "transistor_lock_error_ps": result["lock_error"] * 1e12,
        "fb_rise_counter_ps": settled["counter"]["fb_rise"] * 1e12,
        "fb_rise_settle_ps": settled["fb_rise"] * 1e12,
        "fb_rise_transistor_ps": result["fb_rise"] * 1e12,
        "spur_dbc": result["spur"],
        "spur_harmonic_dbc": result["spur_harmonic"],
        "power_mw": result["power"],
        "duty_pct": result["duty"],
        "settle_locked": 1 if settled["locked"] else 0,
        "settling_ns": (settled["settle_ns"] if np.isfinite(settled["settle_ns"])
                        else SETTLE_STOP_NS),
        "peak_error_ps": settled["peak_ps"],
        "count_ok": 1 if result["count_ok"] else 0,
        "correction_ok": 1 if result["correction_ok"] else 0,
        "largest_step_ps": check["step"] * 1e12,
        "drift_ps_per_cycle": check["drift"] * 1e12,
        "vint_drift_uv_per_cycle": check["vint_drift"] * 1e6,
        "kick_deviation_ps": check["kick"] * 1e12,
        "last_deviation_ps": check["last"] * 1e12,
        "vint_rise_uv": check["vint_rise"] * 1e6,
        "ring_alone_vint_v": result["trim"][0]["vint"],
        "ring_alone_ghz": result["trim"][0]["hertz"] * 1e-9,
        "start_vint_v": result["start_vint"],
        "balance_mv": result["balance"] * 1e3,
        "start_vprop_mv": result["start_vprop"] * 1e3,
        "vco_ghz": result["frequency"] * 1e-9,
        "band": band,
        "kp_ghz_v": kp,
        "ki_ghz_v": ki,
        **{name: agreed[name] for name in AGREEMENT_FIGURES},
    }


def latched_states(corner, bias, detector):
    """Dividers and comparators, neither of which waits for the operating
    point of the ring, with the bias block's state BIAS and the detector's
    DETECTOR."""
    return {"bias": bias, "detector": detector, "dividers": divider_state(corner),
            "comparators": comparator_state(corner, 0.5 * corner.vdd)}


def transistor_run(corner, band, vint, kp, ki, latched, start):
    """LEAD_CYCLES and ten judged cycles of the whole loop on transistors,
    started in lock: vint is trimmed on the ring with its loop loads, vprop
    starts from the pump's balance, and the first two reference edges meet
    the first two divided edges. It does not wait for the settling run, so
    both run side by side. LATCHED is a future of latched_states(), and
    START the blocks' state at VINT."""
    latched = latched.result()
    trim = trimmed_start(corner, band, vint, kp, ki, latched, own_nodes(start, latched))

    # vprop in lock from one pulse, vint for the target there
    tau = filter_tau(corner)
    early = first_divided_edge(corner, band, trim["nodes"], "probe0")
    time, waves = pulse_probe(corner, band, trim["nodes"], early)
    balance, ahead = pulse_balance(time, waves["vprop"] - waves["vmid"], early, tau)
    vint = trim_vint(trim["readings"], TARGET_GHZ * 1e9 - kp * 1e9 * balance, ki)
    vprop = ahead * np.exp(early / tau)         # it decays until the first pulse
    log(f"vprop - vmid in lock: {balance * 1e3:+.3f} mV over a period, "
        f"{ahead * 1e3:+.3f} mV ahead of each pulse; start at vint {vint:.6f} V, "
        f"vprop - vmid {vprop * 1e3:+.3f} mV")
    nodes = trim_state(corner, 2, band, vint, latched, trim["guess"], vprop)
    state = node_lines(".ic", nodes, "xpll.")

    # the first reference period is the first divided period, the rest Tref
    divided = first_divided_edge(corner, band, nodes)
    if divided < 2 * EDGE_PS * 1e-12:
        raise spice.SpiceError(f"first divided edge at {divided * 1e9:.3f} ns is too early")
    second = second_divided_edge(corner, band, nodes, divided)

    # Steady cycles run ahead of the ten judged ones, because the spur is
    # read over eight whole reference periods before the advance and the
    # ten cycles alone hold four.
    edges = reference_edges(second - TREF, LEAD_CYCLES + CYCLES + 1, LEAD_CYCLES + KICK_CYCLE)
    edges[0] = divided
    log(f"first divided edge at {divided * 1e9:.4f} ns ({(divided - early) * 1e12:+.2f} ps "
        f"from the pulse probe's), first divided period {(second - divided) * 1e12:.2f} ps")
    stop_ns = (edges[-1] + 0.1 * TREF) * 1e9      # the last divided edge is within 40 ps
    name = "transistor"
    log_text = spice.run(transistor_deck(corner, name, band, state, edges, stop_ns), name,
                         corner.directory / name)
    cells = instantiated_cells(log_text)
    log(f"cells in the transistor run's expanded netlist: {' '.join(cells)}")
    if set(cells) != set(LEAF_CELLS):
        raise spice.SpiceError(f"the transistor run holds {cells}, not every leaf cell")

    time, waves = read_loop(corner, name)
    result = transistor_figures(corner, time, waves, edges)
    check = result["check"]
    cycles = np.arange(TREND_START, CYCLES + 1) + LEAD_CYCLES
    np.savetxt(corner.directory / "transistor_cycles.csv",
               np.column_stack([cycles, check["errors"] * 1e12, check["error_trend"] * 1e12,
                                np.append(check["vint"], np.nan) * 1e6,
                                np.append(check["vint_trend"], np.nan) * 1e6]),
               header="cycle error_ps error_trend_ps vint_half_cycle_later_uv vint_trend_uv",
               fmt="%.6g")
    log(f"transistor run: counts {result['counts'].tolist()}, errors "
        f"{np.round(result['errors'] * 1e12, 2).tolist()} ps, "
        f"{result['frequency'] * 1e-9:.5f} GHz")
    log(f"transistor run: cycles 1 to {LEAD_CYCLES + KICK_CYCLE - 1} ahead of the advance, "
        f"mean error {result['lock_error'] * 1e12:+.2f} ps; ring edges over the last "
        f"{SPUR_PERIODS} of them: carrier {result['spur_carrier'] * 1e-9:.6f} GHz, reference "
        f"spur {result['spur']:.1f} dBc, largest of orders 2 to {SPUR_ORDERS} "
        f"{result['spur_harmonic']:.1f} dBc")
    log(f"transistor run: steps {np.round(check['steps'] * 1e12, 3).tolist()} ps, drift "
        f"{check['drift'] * 1e12:+.3f} ps and {check['vint_drift'] * 1e6:+.2f} uV a cycle "
        f"before the advance; on the trend the error jumps {check['kick'] * 1e12:.2f} ps and "
        f"ends at {check['last'] * 1e12:.2f} ps, vint ends {check['vint_rise'] * 1e6:+.2f} uV")
    return {**result, "start_vint": vint, "start_vprop": vprop, "balance": balance,
            "trim": trim["readings"]}


def transistor_figures(corner, time, waves, edges, lead=LEAD_CYCLES):
    """Count, correction and steady figures of the transistor run driven by
    the reference edges EDGES, LEAD steady cycles and the ten judged."""
    ref_edges, fb_edges, _, errors = errors_of(corner, time, waves)
    counts = vco_counts(corner, time, waves, fb_edges)
    check = correction(corner, time, waves, edges, lead)
    return {"counts": counts, "errors": errors, "count_ok": counts_right(counts),
            "correction_ok": check["ok"], "check": check,
            "lock_error": float(np.mean(errors[TREND_START:lead + KICK_CYCLE])),
            "fb_rise": float(np.median(edge_durations(
                time[time <= edges[lead + KICK_CYCLE]],
                waves["fb"][time <= edges[lead + KICK_CYCLE]], corner.vdd, "rise"))),
            **steady_figures(corner, time, waves, ref_edges, lead)}


def judged_cycles(edges, errors, fb_edges):
    """Reference edges, errors and divided edges of the ten judged cycles of
    a transistor run, which has LEAD_CYCLES steady cycles ahead of them, or
    none in a run recorded before they were added."""
    edges, errors = np.asarray(edges, dtype=float), np.asarray(errors, dtype=float)
    lead = edges.size - CYCLES - 1
    if edges.shape != errors.shape or lead not in (0, LEAD_CYCLES):
        raise spice.SpiceError(f"{edges.size} cycles paired in the transistor run, "
                               f"{LEAD_CYCLES + CYCLES + 1} driven")
    fb_edges = np.asarray(fb_edges, dtype=float)
    return edges[lead:], errors[lead:], fb_edges[fb_edges >= edges[lead] - 0.25 * TREF]


# ---------------------------------------------------------------------------
# Ring lag on vprop
# ---------------------------------------------------------------------------
# The ring and its bias block alone, restarted as the gain windows are, at
# the loop's vint. vprop steps up by LAG_STEP and back, as a pump pulse moves
# it, and the ring's phase is read at every rising edge of out. The phase of
# a ring whose frequency follows vprop through a first-order lag is linear in
# the free run's frequency and phase and in the step's frequency, so only the
# time constant (and the delay) is searched.
LAG_STEP        = 0.010         # V of vprop
LAG_EDGES_NS    = (2.0, 4.5)    # step up, then back down; at ss an edge fell on 1.5 ns
LAG_STOP_NS     = 7.0
LAG_SKIP_NS     = 0.5           # the ring's start-up, not read
LAG_STEPS       = 130           # time steps a cycle at the target
LAG_BEFORE      = 4             # least periods read before the first step
LAG_AFTER       = 6             # least periods read after each step
LAG_LONGEST     = 2e-9          # s, longest time constant or delay searched
LAG_SIGNIFICANCE = 10.0         # least step frequency over its own sigma


def lag_source(edges_ns=LAG_EDGES_NS, step=LAG_STEP):
    """vprop - vmid as a PWL text: 0, STEP from the first edge, 0 from the second."""
    up, down = edges_ns
    ramp = vco_range.EDGE_PS * 1e-3
    points = [(0.0, 0.0), (up, 0.0), (up + ramp, step), (down, step), (down + ramp, 0.0)]
    return "PWL(" + " ".join(f"{t * 1e-9:.6e} {v:.6f}" for t, v in points) + ")"


def lag_deck(corner, band, vint, nodeset):
    step_ps = 1e3 / (LAG_STEPS * TARGET_GHZ)
    return f"""* loop ring_lag
{vco_range.circuit_text(corner, band, None, f"{vint:.6f}", lag_source(), nodeset)}
.control
tran {step_ps:.4f}p {LAG_STOP_NS:.4f}n 0 {step_ps:.4f}p
wrdata ring_lag.dat v(out)
echo tarvik_run_complete
.endc
.end
"""


def lag_phase(times, steps, tau, delay):
    """Phase (cycles) that a unit frequency step through the lag adds by
    each of TIMES, summed over STEPS, (time, sign) pairs."""
    times = np.asarray(times, dtype=float)
    total = np.zeros_like(times)
    for edge, sign in steps:
        x = np.maximum(times - edge - delay, 0.0)
        if tau > 0:
            total += sign * (x - tau * -np.expm1(-x / tau))
        else:
            total += sign * x
    return total


def lag_fit(rises, steps, delay=False):
    """First-order lag of the ring's frequency after the vprop STEPS ((time,
    sign) pairs, s) from its rising edges RISES (s): time constant, delay
    (zero unless DELAY), free-run and step frequency (Hz), rms residual of
    the edges (s) and the periods read before and after each step."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise spice.SpiceError("the ring's edges are not finite and rising")
    edges = [edge for edge, _ in steps]
    bounds = [rises[0]] + edges + [rises[-1]]
    counted = [int(np.count_nonzero((rises > low) & (rises < high))) - 1
               for low, high in zip(bounds, bounds[1:])]
    least = [LAG_BEFORE] + [LAG_AFTER] * len(edges)
    if any(count < need for count, need in zip(counted, least)):
        raise spice.SpiceError(f"the ring gives {counted} periods around its vprop steps, "
                               f"{least} are needed")
    cycles = np.arange(rises.size, dtype=float)

    # time constant and delay searched in ps
    def solve(x):
        tau, lag = 1e-12 * x[0], (1e-12 * x[1] if delay else 0.0)
        design = np.column_stack([np.ones_like(rises), rises - rises[0],
                                  lag_phase(rises, steps, tau, lag)])
        found, *_ = np.linalg.lstsq(design, cycles, rcond=None)
        return design, found, (design @ found - cycles) / found[1]

    longest = LAG_LONGEST * 1e12
    starts = [[tau, lag] if delay else [tau] for tau in (20.0, 100.0, 400.0)
              for lag in (0.0, 50.0)]
    results = [optimize.least_squares(lambda x: 1e12 * solve(x)[2], start,
                                      bounds=(0.0, longest), xtol=1e-10, ftol=1e-12)
               for start in starts]
    result = min(results, key=lambda found: found.cost)
    if not result.success:
        raise spice.SpiceError(f"no lag fits the ring's edges: {result.message}")
    design, found, residual = solve(result.x)
    sigma = np.sqrt(np.sum(residual ** 2) / max(rises.size - design.shape[1] - result.x.size, 1))
    spread = sigma * found[1] * np.sqrt(np.linalg.inv(design.T @ design)[2, 2])
    if found[2] <= 0:
        raise spice.SpiceError(f"the ring moves {found[2] * 1e-6:+.3f} MHz against its "
                               "vprop step")
    if found[2] < LAG_SIGNIFICANCE * spread:
        raise spice.SpiceError(f"the vprop step moves the ring by {found[2] * 1e-6:.4f} MHz, "
                               f"within {LAG_SIGNIFICANCE:g} sigma of nothing")
    tau, lag = 1e-12 * result.x[0], (1e-12 * result.x[1] if delay else 0.0)
    if max(tau, lag) > 0.99 * LAG_LONGEST:
        raise spice.SpiceError(f"the ring's lag runs to the search's end ({tau * 1e9:.3f} ns)")
    return {"tau": float(tau), "delay": float(lag), "hertz": float(found[1]),
            "step_hertz": float(found[2]), "residual": float(np.sqrt(np.mean(residual ** 2))),
            "periods": counted}


def ring_lag(corner, band, vint, seed=None):
    """Lag of the ring's frequency on vprop at BAND and VINT, fitted without
    and with a delay."""
    if seed is None:
        seed = vco_range.seeds(corner, [None])
    name = "ring_lag"
    directory = corner.directory / name
    spice.run(lag_deck(corner, band, vint, seed[None]), name, directory)
    time, (out,) = spice.read_wrdata(directory / f"{name}.dat")
    read = time >= LAG_SKIP_NS * 1e-9
    try:
        rises = vco_range.cubic_crossings(time[read], out[read], 0.5 * corner.vdd, "rise")
    except ValueError as problem:
        raise spice.SpiceError(f"{name}: {problem}") from None
    up, down = LAG_EDGES_NS
    ramp = 0.5 * vco_range.EDGE_PS * 1e-12
    steps = [(up * 1e-9 + ramp, 1.0), (down * 1e-9 + ramp, -1.0)]
    plain, delayed = lag_fit(rises, steps), lag_fit(rises, steps, delay=True)
    for label, found in (("lag alone", plain), ("lag and delay", delayed)):
        log(f"ring lag on a {LAG_STEP * 1e3:.0f} mV vprop step, {label}: tau "
            f"{found['tau'] * 1e12:.1f} ps, delay {found['delay'] * 1e12:.1f} ps, ring "
            f"{found['hertz'] * 1e-9:.4f} GHz, step {found['step_hertz'] * 1e-6:.3f} MHz "
            f"(Kp {found['step_hertz'] / LAG_STEP * 1e-9:.3f} GHz/V), rms "
            f"{found['residual'] * 1e15:.1f} fs over {rises.size} edges")
    return plain, delayed


# ---------------------------------------------------------------------------
# Whole transistor run from the phase step (a make target, not in CI)
# ---------------------------------------------------------------------------
def whole_run(corner, band, f_mid, kp, ki):
    write_point(corner.directory / POINT_FILE, band, f_mid, kp, ki)
    vint = 0.5 * corner.vdd + (TARGET_GHZ - f_mid) / ki
    bias = bias_state(corner)
    latched = latched_states(corner, bias, detector_state(corner))
    start = block_state(corner, "state", band, vint, bias)
    nodes = trimmed_start(corner, band, vint, kp, ki, latched,
                          own_nodes(start, latched))["nodes"]
    state = node_lines(".ic", nodes, "xpll.")
    divided = first_divided_edge(corner, band, nodes)
    first = divided - STEP_FRACTION * TREF
    if first < 2 * EDGE_PS * 1e-12:
        first = divided + STEP_FRACTION * TREF
    edges = reference_edges(first, int(WHOLE_STOP_NS * 1e-9 / TREF))
    name = "whole"
    spice.run(transistor_deck(corner, name, band, state, edges, WHOLE_STOP_NS,
                              checkpoint_ns=WHOLE_WRITE_NS), name, corner.directory / name)
    whole_report(corner, corner.directory, (f_mid, kp, ki))


def write_point(path, band, f_mid, kp, ki):
    path.write_text(f"band = {band}\nf_mid_ghz = {f_mid:.9g}\nkp_ghz_v = {kp:.9g}\n"
                    f"ki_ghz_v = {ki:.9g}\n")


def read_point(path):
    """f at vmid (GHz), Kp and Ki (GHz/V) that a whole run wrote."""
    values = read_figures(path)
    try:
        return tuple(values[key] for key in ("f_mid_ghz", "kp_ghz_v", "ki_ghz_v"))
    except KeyError as missing:
        raise spice.SpiceError(f"{path} gives no {missing}")


def read_figures(path):
    """`name = value` lines of a text file."""
    if not path.exists():
        raise spice.SpiceError(f"no {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise spice.SpiceError(f"{path}: cannot read the line {line!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise spice.SpiceError(f"{path}: {match.group(2)!r} is not a number")
    return values


def driven_edges(deck_path):
    """Rising reference edges (mid-swing) of a transistor deck's PWL source."""
    if not deck_path.exists():
        raise spice.SpiceError(f"no deck {deck_path}")
    match = re.search(r"^Vrefsrc\s+refsrc\s+0\s+PWL\(([^)]*)\)", deck_path.read_text(),
                      re.MULTILINE)
    if not match:
        raise spice.SpiceError(f"{deck_path} drives no reference edges")
    try:
        points = np.array(match.group(1).split(), dtype=float).reshape(-1, 2)
    except ValueError:
        raise spice.SpiceError(f"{deck_path}: the reference source's points are garbled")
    # (0, 0), then four points a period: both ends of the rise and of the fall
    if (points.shape[0] - 1) % 4 or points.shape[0] < 5:
        raise spice.SpiceError(f"{deck_path}: {points.shape[0]} reference points")
    pulses = points[1:].reshape(-1, 4, 2)
    return 0.5 * (pulses[:, 0, 0] + pulses[:, 1, 0])


def whole_report(corner, directory, point, ten_cycle=None, lag=0.0):
    """Figures of the whole run in DIRECTORY (its whole/ folder) against the
    model at the run's operating POINT (GHz, GHz/V), written to
    WHOLE_FIGURES there and printed. TEN_CYCLE is a loop bench run folder
    whose ten-cycle run gives fitted and read gains for the closed form, and
    LAG (s) the ring's lag on vprop in every closed form."""
    recorded = replace(corner, directory=directory)
    time, waves = read_loop(recorded, "whole")
    driven = driven_edges(directory / "whole" / "whole.sp")
    found = whole_figures(corner, time, waves, driven)
    cycles, errors, start = found.pop("cycles"), found.pop("errors"), found.pop("start")
    np.savetxt(directory / "whole_transient.csv",
               np.column_stack([cycles * 1e9, errors * 1e12]),
               header="time_ns phase_error_ps", fmt="%.6g")
    fit_from, ring_gains = None, None
    if ten_cycle is not None:
        ten_cycle = replace(corner, directory=ten_cycle)
        ten_time, ten_waves = read_loop(ten_cycle, "transistor")
        _, ten_fb, ten_edges, fit_from = errors_of(ten_cycle, ten_time, ten_waves)
        _, fit_from, ten_fb = judged_cycles(ten_edges, fit_from, ten_fb)
        read = loop_agreement.ring_read(ten_time, ten_waves, 0.5 * corner.vdd, lag, ten_fb)
        loop_agreement.log_ring(point[1] * 1e9, point[2] * 1e9, read, lag)
        ring_gains = (read["kp"], read["ki"])
    f_mid, kp, ki = point
    log(f"whole run: vint {start[0]:.6f} V, vprop - vmid {start[1] * 1e3:+.3f} mV at the first "
        f"reference edge")
    found.update(loop_agreement.whole_comparison(
        corner, (f_mid * 1e9, kp * 1e9, ki * 1e9), cycles, errors, start[1], fit_from, lag,
        ring_gains))
    (directory / WHOLE_FIGURES).write_text(
        "".join(f"{name} = {value:.6g}\n" for name, value in found.items()))
    spice.emit_all(found)
    return found


def whole_figures(corner, time, waves, driven):
    """Lock and static error of the whole run driven by DRIVEN, with its
    per-cycle record and vint and vprop - vmid at its first reference edge."""
    _, _, cycles, errors = errors_of(corner, time, waves)
    require_cover(cycles, driven, time[-1])
    start = (float(np.interp(cycles[0], time, waves["vint"])),
             float(np.interp(cycles[0], time, waves["vprop"] - waves["vmid"])))
    if not np.all(np.isfinite(start)):
        raise spice.SpiceError("vint or vprop is not finite at the first reference edge")
    return {
        "whole_locked": 1 if measure.settled(errors, SETTLED_CYCLES, TOLERANCE) else 0,
        "whole_phase_error_ps": abs(measure.static_phase_error(errors)) * 1e12,
        "cycles": cycles,
        "errors": errors,
        "start": start,
    }


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole", metavar="CORNER",
                        help="run the whole loop on transistors from the phase step")
    parser.add_argument("--read", metavar="DIR", type=Path,
                        help="with --whole, figures of the finished whole run in DIR")
    parser.add_argument("--ten-cycle", metavar="DIR", type=Path,
                        help="with --read, a loop bench run folder whose ten-cycle run "
                             "gives the fitted gains")
    parser.add_argument("--point", metavar="GHZ,KP,KI",
                        help=f"with --read, f at vmid (GHz), Kp and Ki (GHz/V) where DIR "
                             f"holds no {POINT_FILE}")
    parser.add_argument("--lag", type=float, default=0.0, metavar="PS",
                        help="with --read, the ring's lag on vprop in the closed forms")
    arguments = parser.parse_args()
    if (arguments.read or arguments.ten_cycle or arguments.point or arguments.lag) \
            and not arguments.whole:
        parser.error("--read, --ten-cycle and --point go with --whole")
    if (arguments.ten_cycle or arguments.point or arguments.lag) and not arguments.read:
        parser.error("--ten-cycle, --point and --lag go with --read")
    if arguments.whole:
        corner = spice.standalone_corner(arguments.whole, "build/loop_whole")
    else:
        corner = spice.corner_from_env()

    if arguments.read:
        if arguments.point:
            try:
                point = tuple(float(value) for value in arguments.point.split(","))
            except ValueError:
                parser.error(f"--point {arguments.point} is not three numbers")
            if len(point) != 3:
                parser.error(f"--point {arguments.point} is not three numbers")
        else:
            point = read_point(arguments.read / POINT_FILE)
        whole_report(corner, arguments.read.resolve(), point, arguments.ten_cycle,
                     arguments.lag * 1e-12)
    elif arguments.whole:
        band, f_mid, kp, ki = operating_point(corner)
        whole_run(corner, band, f_mid, kp, ki)
    else:
        # Two ngspice runs at a time: the latched states beside the band
        # runs, then the settling run beside the transistor side.
        with ThreadPoolExecutor(max_workers=2) as pool:
            bias = bias_state(corner)
            detector = detector_state(corner)
            latched = pool.submit(latched_states, corner, bias, detector)
            band, f_mid, kp, ki = operating_point(corner)
            vint = 0.5 * corner.vdd + (TARGET_GHZ - f_mid) / ki

            # One state of the blocks with the ring serves both runs. At ff
            # the blocks without the ring found no operating point within
            # 5 mV of this vint, while the same blocks with the ring did.
            start = {**block_state(corner, "state", band, vint, bias), **detector}
            settling = pool.submit(settling_run, corner, f_mid, kp, ki, vint, start, latched)
            transistor = pool.submit(transistor_run, corner, band, vint, kp, ki, latched,
                                     start)

            # the lag run and the static runs take the settling run's place
            lagging = pool.submit(ring_lag, corner, band, vint)
            settled = settling.result()
            static = pool.submit(static_errors, corner, settled["vint"], settled["counter"])
            result = transistor.result()
            lag, delayed = lagging.result()
            static = static.result()
        log(f"static error at the settling run's vint {settled['vint']:.4f} V: asymptote "
            f"{settled['asymptote'] * 1e12:+.2f} ps, zero charge {static['mid'] * 1e12:+.2f} ps "
            f"with the counter's fb, {static['pump_bench'] * 1e12:+.2f} ps in the pump "
            f"bench's deck")
        time, waves = read_loop(corner, "transistor")
        _, fb_edges, transistor_edges, transistor_errors = errors_of(corner, time, waves)
        transistor_edges, transistor_errors, fb_edges = judged_cycles(
            transistor_edges, transistor_errors, fb_edges)
        agreed = loop_agreement.figures(corner, f_mid * 1e9, kp * 1e9, ki * 1e9,
                                        transistor_edges, transistor_errors, lag=lag["tau"],
                                        ring=(time, waves, fb_edges))

        spice.emit_all(bench_figures((band, kp, ki), settled, result, agreed, static))
        spice.emit_all({"lag_kp_ghz_v": lag["step_hertz"] / LAG_STEP * 1e-9,
                        "lag_residual_fs": lag["residual"] * 1e15,
                        "lag_with_delay_tau_ps": delayed["tau"] * 1e12,
                        "lag_with_delay_delay_ps": delayed["delay"] * 1e12,
                        "lag_with_delay_residual_fs": delayed["residual"] * 1e15})

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    main()
