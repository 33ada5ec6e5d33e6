# ---------------------------------------------------------------------------
# deck.py  Behavioural loop deck for a corner and a scenario
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from tarvik.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "ring.va"
OSDI = ROOT / "build" / "model" / "ring.osdi"

FREF = 312.5e6
TREF = 1.0 / FREF
RATIOS = (8, 10, 12, 16)
RATIO_CODES = {8: 0, 10: 1, 12: 2, 16: 3}
DEFAULT_CODES = {8: 3, 10: 4, 12: 5, 16: 7}
RESET_RATIO = 16                 # the logic's ratio and codes out of reset
RESET_PATH = 3e-12               # the clear gate and flops' own delays in the reset pulse
LATCH_PATH = 2e-12               # the clock bridge and latch output in the comparators' delay
BANDS = 16
FIRST_EDGE = 0.95
CONTROLS = ("band0", "band1", "band2", "band3", "ratio0", "ratio1", "pcode0", "pcode1",
            "pcode2", "icode0", "icode1", "icode2", "preset", "wide", "settle")


# ---------------------------------------------------------------------------
# Fitted blocks
# ---------------------------------------------------------------------------

@dataclass
class Ring:
    """Ring and dividers: band curves f = a0 + a1 x + a2 x^2 + a3 x^3 (Hz,
    x = vint - vmid in V) at tfit, Kp at each ratio's frequency, relative
    temperature slopes (1/C, quadratic in x) at 8 and 16 fref below and above
    tfit, and the counter's high share at each ratio."""

    curves: list
    kp: dict
    tfit: float
    cold: dict
    hot: dict
    high: dict

    def frequency(self, band, x, temp=None):
        a0, a1, a2, a3 = self.curves[band]
        fband = a0 + x * (a1 + x * (a2 + x * a3))
        if temp is None or temp == self.tfit:
            return fband
        share = min(max((fband / FREF - 8) / 8, 0.0), 1.0)
        slopes = self.cold if temp < self.tfit else self.hot
        alpha = ((1 - share) * np.polyval(slopes[8][::-1], x)
                 + share * np.polyval(slopes[16][::-1], x))
        return fband * (1 + alpha * (temp - self.tfit))

    def with_slope(self, cold, hot):
        """The ring with one band's slopes below and above tfit at both
        ratio points, so that every band moves with that band's slopes."""
        return replace(self, cold={8: tuple(cold), 16: tuple(cold)},
                       hot={8: tuple(hot), 16: tuple(hot)})

    def ki(self, band, x):
        _, a1, a2, a3 = self.curves[band]
        return a1 + x * (2 * a2 + x * 3 * a3)

    def kp_at(self, frequency):
        knots = [ratio * FREF for ratio in RATIOS]
        return float(np.interp(frequency, knots, [self.kp[ratio] for ratio in RATIOS]))

    def parameters(self):
        lines = []
        for band, (a0, a1, a2, a3) in enumerate(self.curves):
            lines.append(f"a0_{band}={a0:.8e} a1_{band}={a1:.8e} a2_{band}={a2:.8e} "
                         f"a3_{band}={a3:.8e}")
        lines.append(" ".join(f"kp{ratio}={self.kp[ratio]:.6e}" for ratio in RATIOS))
        lines.append(f"tfit={self.tfit:g}")
        for side, slopes in (("cold", self.cold), ("hot", self.hot)):
            for ratio in (8, 16):
                lines.append(" ".join(f"{side}{ratio}_{k}={value:.6e}"
                                      for k, value in enumerate(slopes[ratio])))
        lines.append(" ".join(f"high{ratio}={self.high[ratio]:.5f}" for ratio in RATIOS))
        return lines


@dataclass
class Pumps:
    """Up and down currents of both pumps by code (A, None for a code that
    was not measured), filter parts, the detector's reset delay and the
    preset switch's resistance."""

    prop_up: list
    prop_down: list
    int_up: list
    int_down: list
    r: float
    cp: float
    cint: float
    reset: float = 40e-12
    preset_ohm: float = 500.0
    preset_note: str = "typed in"

    def measured_codes(self):
        return tuple(code for code in range(8)
                     if all(code < len(table) and table[code] is not None
                            for table in (self.prop_up, self.prop_down, self.int_up,
                                          self.int_down)))

    def _current(self, up, down, code):
        if code not in self.measured_codes():
            raise SpiceError(f"pump code {code} was not measured "
                             f"(measured: {list(self.measured_codes())})")
        return 0.5 * (up[code] + down[code])

    def prop(self, code):
        return self._current(self.prop_up, self.prop_down, code)

    def integral(self, code):
        return self._current(self.int_up, self.int_down, code)


@dataclass
class Window:
    """Comparator taps (V) of the search and lock windows, and the
    comparators' delay from the reference edge to their outputs."""

    search: tuple
    lock: tuple
    delay: float = 70e-12


@dataclass
class Model:
    name: str
    vdd: float
    temp: float
    ring: Ring
    pumps: Pumps
    window: Window
    measured_bands: tuple = tuple(range(BANDS))
    vmid: float = None           # the bias block's, V; vdd/2 when None


def nominal(name="nominal", vdd=0.7, temp=25.0, res_scale=1.0, cap_scale=1.0):
    """The architecture's loop at typical, before any fit."""
    curves = [(1.7e9 + 0.35e9 * band + 7.0e9 * 0.08 * vdd, 7.0e9, 0.0, 0.0)
              for band in range(BANDS)]
    ring = Ring(curves=curves, kp={ratio: 1.0e9 for ratio in RATIOS}, tfit=temp,
                cold={8: (0.0, 0.0, 0.0), 16: (0.0, 0.0, 0.0)},
                hot={8: (0.0, 0.0, 0.0), 16: (0.0, 0.0, 0.0)},
                high={ratio: 1 - 2 / ratio for ratio in RATIOS})
    pumps = Pumps(prop_up=[(code + 1) * 6.25e-6 for code in range(8)],
                  prop_down=[(code + 1) * 6.25e-6 for code in range(8)],
                  int_up=[(code + 1) * 0.75e-6 for code in range(8)],
                  int_down=[(code + 1) * 0.75e-6 for code in range(8)],
                  r=12e3 * res_scale, cp=0.37e-12 * cap_scale, cint=7.5e-12 * cap_scale)
    return Model(name=name, vdd=vdd, temp=temp, ring=ring, pumps=pumps,
                 window=Window(search=(0.42 * vdd, 0.58 * vdd), lock=(0.30 * vdd, 0.70 * vdd)))


# ---------------------------------------------------------------------------
# Scenario
# ---------------------------------------------------------------------------

@dataclass
class Scenario:
    """One run. Controls are held at the given levels unless LOGIC holds the
    deck text of a block that drives the digital control nets (d_band0 to
    d_settle) from ref_d, fb_d, above and below."""

    name: str
    length: float
    ratio: int = 16
    band: int = 8
    prop_code: int = None
    int_code: int = None
    preset: bool = False
    wide: bool = False
    vint: float = None           # start, V; vmid when None
    vprop: float = None          # start, V; vmid when None
    step: float = 0.0            # reference lead at the start, reference periods
    temps: tuple = ()            # (time s, temp C) points; the corner's own when empty
    maxstep: float = 100e-12
    land: bool = False           # ring steps land just past each edge (see ring.va)
    tedge: float = 1e-12
    tfall: float = None          # falling edges of fb and the reference; tedge when None
    linear: bool = False         # write the record on the SAMPLE grid, not at every step
    sample: float = 1e-9
    logic: str = None
    extra: str = ""
    saves: tuple = ()
    ref_edges: tuple = ()        # rising reference edges (s); a PULSE train when empty
    until: tuple = ()            # stop conditions met in turn, then the run ends after
    after: float = 0.0           # AFTER more, or at LENGTH when one is never met
    settle: tuple = ()           # (limit s, cycles): v(settled_a) rises once the error holds


def _si(value):
    return f"{value:.6e}"


DECK = """\
Tarvik behavioural loop {model_name}, {scenario}
* ---------------------------------------------------------------------------
* model_{scenario}.sp  Behavioural loop, ring fitted at {model_name}
* ---------------------------------------------------------------------------

.param vdd={vdd:.4f}

* ---------------------------------------------------------------------------
* Supplies, temperature and reference
* ---------------------------------------------------------------------------

Vdd     vdd     0  {vdd:.4f}
Vmid    vmid    0  {vmid:.6f}
Vtemp   temp    0  {temp_source}
Vstart  starta  0  PWL(0 {vdd:.4f} 20p {vdd:.4f} 21p 0)
Vref    refa    0  {reference}

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------

{controls}
Acontrols [{digital_controls}] [{analog_controls}] control
.model control dac_bridge (out_low=0 out_high={vdd:.4f} t_rise=1p t_fall=1p)

* ---------------------------------------------------------------------------
* Ring and dividers
* ---------------------------------------------------------------------------

.model ring tarvik_ring (fref={fref} fdnom={fref} tedge={tedge} tfall={tfall} maxstep={maxstep}
+ land={land} tref0={tref0}
{ring_parameters})
Nring   fb divphase vprop vint vmid band0 band1 band2 band3 ratio0 ratio1 temp vdd 0 ring

* ---------------------------------------------------------------------------
* Phase-frequency detector
* ---------------------------------------------------------------------------

Aclocks [refa fb starta] [ref_d fb_d start_d] clockin
Ahigh   high_d  tiehigh
Alow    low_d   tielow
Aup     high_d ref_d low_d reset up upb flop
Adn     high_d fb_d  low_d reset dn dnb flop
Areset  [up dn] both resetgate
Aclear  [both start_d] reset cleargate
Apumps  [up dn] [up_a dn_a] pumpdrive

.model clockin   adc_bridge (in_low={half:.4f} in_high={half:.4f} rise_delay=1p fall_delay=1p)
.model tiehigh   d_pullup
.model tielow    d_pulldown
.model flop      d_dff (clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p
+                       fall_delay=1p ic=0)
* The reset pulse is the gate's delay and 3 ps of the clear gate and flops.
.model resetgate d_and (rise_delay={reset_delay} fall_delay=1p)
.model cleargate d_or (rise_delay=1p fall_delay=1p)
.model pumpdrive dac_bridge (out_low=0 out_high=1 t_rise=5p t_fall=5p)

* ---------------------------------------------------------------------------
* Pumps by code, from the pump circuits at {model_name}
* ---------------------------------------------------------------------------

Bpcode  pcode   0  V = (V(pcode0) + 2*V(pcode1) + 4*V(pcode2)) / {vdd:.4f}
Bicode  icode   0  V = (V(icode0) + 2*V(icode1) + 4*V(icode2)) / {vdd:.4f}
Bprop   0 vprop  I = V(up_a) * pwl(V(pcode), {prop_up}) - V(dn_a) * pwl(V(pcode), {prop_down})
Bint    0 vint   I = V(up_a) * pwl(V(icode), {int_up}) - V(dn_a) * pwl(V(icode), {int_down})

* ---------------------------------------------------------------------------
* Filters, integral capacitor and preset
* ---------------------------------------------------------------------------

Rprop   vprop   vmid  {r}
Cprop   vprop   vmid  {cp}
Cint    vint    vmid  {cint}
* Preset switch, vint to vmid with preset asserted: {preset_note}
Gpreset vint    vmid  cur = V(preset) / {vdd:.4f} * V(vint, vmid) / {preset_ohm}

* ---------------------------------------------------------------------------
* Comparator window on vint, clocked by the reference
* ---------------------------------------------------------------------------

Bhigh   over    0  V = V(vint) - ({search_high:.5f} + {high_shift:.5f} * V(wide) / {vdd:.4f})
Blow    under   0  V = ({search_low:.5f} - {low_shift:.5f} * V(wide) / {vdd:.4f}) - V(vint)
Asense  [over under] [over_d under_d] sense
Aabove  over_d  ref_d  low_d low_d above  aboveb  latch
Abelow  under_d ref_d  low_d low_d below  belowb  latch
.model sense adc_bridge (in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
* The comparators' delay is the clock delay and 2 ps of the bridge and latch.
.model latch d_dff (clk_delay={latch_delay} set_delay=1p reset_delay=1p rise_delay=1p
+                   fall_delay=1p ic=0)
{monitor}
{extra}

* ---------------------------------------------------------------------------
* Start and run
* ---------------------------------------------------------------------------

* vmid is given too, because uic takes a capacitor's initial voltage from
* the node values and would otherwise count vmid as 0 V.
.ic v(vmid)={vmid:.6g} v(vint)={vint:.6g} v(vprop)={vprop:.6g} v(divphase)={divphase:.6f}

.tran {sample} {length} 0 {maxstep} uic

.control
save {saves}
{run}
{linearize}wrdata {scenario}.dat {saves}
remcirc
echo tarvik_run_complete
.endc

.end
"""


MONITOR = """
* ---------------------------------------------------------------------------
* Settling monitor: {cycles} reference edges with the error inside {limit_ps:g} ps
* ---------------------------------------------------------------------------

Bstray  stray   0  V = abs({lead:.6f} - V(divphase) - floor({lead:.6f} - V(divphase) + 0.5))
+                     - {limit:.6e}
Astray  [stray] [stray_d] sense
{counter}
Asettled high_d {last} low_d stray_d settled settledb flop
Asettleda [settled] [settled_a] pumpdrive
.model toggle d_tff (clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
"""


def monitor(scenario):
    """Counter of reference edges with the phase error inside the limit,
    cleared whenever it strays, and v(settled_a) high once it reaches the
    count. The error is read from the divided phase against the PULSE
    reference, so a run with its own reference edges has no monitor."""
    if not scenario.settle:
        return ""
    limit, cycles = scenario.settle
    stages = int(round(np.log2(cycles))) if cycles >= 2 else 0
    if cycles < 2 or 2 ** stages != cycles or not 0 < limit < 0.5 * TREF:
        raise SpiceError(f"settling monitor of {cycles} cycles within {limit} s: the count "
                         "must be a power of two and the limit under half a period")
    if scenario.ref_edges:
        raise SpiceError("the settling monitor needs the PULSE reference")
    lines, clock = [], "ref_d"
    for stage in range(stages):
        lines.append(f"Acount{stage} high_d {clock} low_d stray_d count{stage} "
                     f"count{stage}b toggle")
        clock = f"count{stage}b"
    # a d_dff clocked by the last stage's complement rises at the count and
    # holds until the error strays
    return MONITOR.format(cycles=cycles, limit_ps=limit * 1e12, limit=limit * FREF,
                          lead=scenario.step + 1 - FIRST_EDGE, counter="\n".join(lines),
                          last=clock)


def selected_codes(scenario):
    """Pump codes that the run can select: the held ones, or with the logic
    its codes out of reset and the default codes of the ratio and of every
    ratio written later."""
    if scenario.logic is None:
        prop = DEFAULT_CODES[scenario.ratio] if scenario.prop_code is None else scenario.prop_code
        integral = (DEFAULT_CODES[scenario.ratio] if scenario.int_code is None
                    else scenario.int_code)
        return {prop, integral}
    ratios = {RESET_RATIO, scenario.ratio}
    ratios |= {int(found) for found in re.findall(r"\+change=(\d+)", scenario.logic)}
    if not ratios <= set(RATIOS):
        raise SpiceError(f"the logic writes ratio {sorted(ratios - set(RATIOS))}")
    return {DEFAULT_CODES[ratio] for ratio in ratios}


def phase_error(divphase, step=0.0):
    """Reference lead in reference cycles, from the divided-phase state."""
    return step + 1 - FIRST_EDGE - np.asarray(divphase, dtype=float)


def reference_pwl(edges, vdd, tedge):
    """PWL reference rising at each of EDGES (mid-swing), high for half a
    reference period."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise SpiceError("reference edges must be a list of finite times")
    if edges[0] < tedge or np.any(np.diff(edges) < 0.6 * TREF):
        raise SpiceError("reference edges start too early or come too close")
    points = ["0 0"]
    for rise in edges:
        fall = rise + 0.5 * TREF
        points += [f"{rise - tedge / 2:.6e} 0", f"{rise + tedge / 2:.6e} {vdd:.4f}",
                   f"{fall - tedge / 2:.6e} {vdd:.4f}", f"{fall + tedge / 2:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def fb_edges(time, divphase):
    """Rising edges of the divided clock, where the total divided phase
    passes a whole number, interpolated between time points."""
    time = np.asarray(time, dtype=float)
    total = FREF * time + np.asarray(divphase, dtype=float)
    if time.shape != total.shape or time.size < 2 or not np.all(np.isfinite(total)):
        raise SpiceError("divided phase and time must be matching finite arrays")
    whole = np.floor(total)
    index = np.flatnonzero(whole[1:] > whole[:-1])
    level = whole[index + 1]
    fraction = (level - total[index]) / (total[index + 1] - total[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def run_text(scenario):
    """Control lines that run the transient. With UNTIL, the run stops at
    each condition in turn and ends AFTER the last one, and run_end gives
    the time reached. Linearize fills the record up to LENGTH whatever the
    time reached, so a reader must drop the points after run_end."""
    if not scenario.until:
        return "run"
    length = scenario.length * (1 - 1e-9)
    lines = [f"stop when {scenario.until[0]}", "run", "let run_end = time[length(time)-1]"]
    for condition in scenario.until[1:]:
        lines += [f"if run_end < {length:.9e}", "delete all", f"stop when {condition}",
                  "resume", "let run_end = time[length(time)-1]", "end"]
    lines += [f"if run_end < {length:.9e}", f"let stop_at = run_end + {scenario.after:.6e}",
              "delete all", "stop when time > $&stop_at", "resume",
              "let run_end = time[length(time)-1]", "unlet stop_at", "end",
              "print run_end", "unlet run_end"]
    return "\n".join(lines)


def reference_edges(scenario, end):
    """Rising reference edges (s, mid-swing) up to END."""
    if scenario.ref_edges:
        edges = np.asarray(scenario.ref_edges, dtype=float)
        return edges[edges <= end]
    first = (FIRST_EDGE - scenario.step) * TREF
    return first + TREF * np.arange(max(int(np.floor((end - first) / TREF)) + 1, 0))


def _table(currents):
    """pwl points of the measured codes. A single code is held flat
    around its own value."""
    points = [(code, value) for code, value in enumerate(currents) if value is not None]
    if len(points) == 1:
        code, value = points[0]
        points = [(code - 0.5, value), (code + 0.5, value)]
    return ", ".join(f"{code:g}, {value:.6e}" for code, value in points)


def controls(scenario, vdd):
    """Digital control levels held for the whole run."""
    prop = DEFAULT_CODES[scenario.ratio] if scenario.prop_code is None else scenario.prop_code
    integral = DEFAULT_CODES[scenario.ratio] if scenario.int_code is None else scenario.int_code
    ratio = RATIO_CODES[scenario.ratio]
    bits = {f"band{k}": (scenario.band >> k) & 1 for k in range(4)}
    bits.update({f"ratio{k}": (ratio >> k) & 1 for k in range(2)})
    bits.update({f"pcode{k}": (prop >> k) & 1 for k in range(3)})
    bits.update({f"icode{k}": (integral >> k) & 1 for k in range(3)})
    bits.update(preset=int(scenario.preset), wide=int(scenario.wide), settle=0)
    lines = [f"Ad_{net:<7} d_{net:<7} {'tiehigh' if bit else 'tielow'}"
             for net, bit in bits.items()]
    return "\n".join(lines)


def deck(model, scenario):
    """Deck text of SCENARIO with MODEL's fitted blocks."""
    if scenario.ratio not in RATIOS:
        raise SpiceError(f"divide ratio {scenario.ratio} is not one of {RATIOS}")
    if not 0 <= scenario.band < BANDS:
        raise SpiceError(f"band {scenario.band} is not 0 to 15")
    vdd = model.vdd
    vmid = 0.5 * vdd if model.vmid is None else model.vmid
    tedge = scenario.tedge
    tfall = tedge if scenario.tfall is None else scenario.tfall
    # The divided clock starts high, just after a rising edge, and rises next
    # at FIRST_EDGE reference periods. The reference rises STEP periods
    # earlier, so a positive step is a reference lead. The detector is held
    # in reset for the first 20 ps, because fb going high at the first time
    # point counts as an edge.
    if not -0.4 <= scenario.step <= 0.4:
        raise SpiceError(f"phase step {scenario.step} lies outside -0.4 to 0.4 Tref")
    ref_delay = (FIRST_EDGE - scenario.step) * TREF - 0.5 * tedge
    divphase = 1 - FIRST_EDGE
    if scenario.ref_edges:
        reference = reference_pwl(scenario.ref_edges, vdd, tedge)
    else:
        reference = (f"PULSE(0 {vdd:.4f} {_si(ref_delay)} {_si(tedge)} {_si(tfall)} "
                     f"{_si(0.5 * TREF - 0.5 * (tedge + tfall))} {_si(TREF)})")
    if scenario.temps:
        points = " ".join(f"{t:.6e} {c:.3f}" for t, c in scenario.temps)
        temp_source = f"PWL({points})"
    else:
        temp_source = f"{model.temp:.3f}"
    unmeasured = selected_codes(scenario) - set(model.pumps.measured_codes())
    if unmeasured:
        raise SpiceError(f"{scenario.name} can select pump codes {sorted(unmeasured)}, which "
                         f"were not measured (measured: {list(model.pumps.measured_codes())})")
    logic = scenario.logic if scenario.logic is not None else controls(scenario, vdd)
    saves = ("v(divphase)", "v(vint)", "v(vprop)", "v(temp)") + tuple(scenario.saves)
    search, lock = model.window.search, model.window.lock
    return DECK.format(
        model_name=model.name, scenario=scenario.name, vdd=vdd, vmid=vmid, half=0.5 * vdd,
        temp_source=temp_source, reference=reference, tedge=_si(tedge), tfall=_si(tfall),
        controls=logic,
        digital_controls=" ".join(f"d_{net}" for net in CONTROLS),
        analog_controls=" ".join(CONTROLS), fref=_si(FREF), maxstep=_si(scenario.maxstep),
        land=int(scenario.land), tref0=-1 if scenario.ref_edges else _si(ref_delay),
        ring_parameters="\n".join("+ " + line for line in model.ring.parameters()),
        reset_delay=_si(model.pumps.reset), latch_delay=_si(model.window.delay),
        preset_note=model.pumps.preset_note,
        monitor=monitor(scenario), prop_up=_table(model.pumps.prop_up),
        prop_down=_table(model.pumps.prop_down), int_up=_table(model.pumps.int_up),
        int_down=_table(model.pumps.int_down), r=_si(model.pumps.r), cp=_si(model.pumps.cp),
        cint=_si(model.pumps.cint), preset_ohm=f"{model.pumps.preset_ohm:g}",
        search_high=search[1], high_shift=lock[1] - search[1], search_low=search[0],
        low_shift=search[0] - lock[0], extra=scenario.extra,
        vint=vmid if scenario.vint is None else scenario.vint,
        vprop=vmid if scenario.vprop is None else scenario.vprop, divphase=divphase,
        sample=_si(scenario.sample), length=_si(scenario.length), saves=" ".join(saves),
        run=run_text(scenario), linearize="linearize\n" if scenario.linear else "")
