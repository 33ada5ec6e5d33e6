# ---------------------------------------------------------------------------
# loop.py  Closed-form dual-path loop and step-trace measures
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

PROP_UNIT = 6.25e-6
INT_UNIT = 0.75e-6
SEARCH_DECADES = (1e3, 1e10)
POINTS_PER_DECADE = 400
PADE_ORDER = 4


# ---------------------------------------------------------------------------
# Loop parameters
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class LoopParameters:
    """Symbols of the dual-path loop in SI units, gains in Hz/V."""

    ip: float            # proportional pump current
    ii: float            # integral pump current
    r: float             # proportional filter resistor
    cp: float            # proportional filter capacitor
    cint: float          # integral capacitor
    kp: float            # oscillator gain from vprop
    ki: float            # oscillator gain from vint
    n: float             # divide ratio
    fref: float          # reference frequency
    delay: float = 0.5   # sampling delay in reference periods

    def __post_init__(self):
        for name in ("ip", "ii", "r", "cp", "cint", "kp", "ki", "n", "fref"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"loop parameter {name} must be positive, got {value}")
        if not (math.isfinite(self.delay) and self.delay >= 0):
            raise ValueError(f"sampling delay must be zero or positive, got {self.delay}")

    @property
    def tref(self):
        return 1.0 / self.fref


def pump_currents(prop_code, int_code):
    """Proportional and integral pump currents of the 3-bit codes."""
    for code in (prop_code, int_code):
        if code not in range(8):
            raise ValueError(f"pump code {code} is not 0 to 7")
    return (prop_code + 1) * PROP_UNIT, (int_code + 1) * INT_UNIT


def nominal(ratio=16, prop_code=7, int_code=7, res_scale=1.0, cap_scale=1.0,
            kp=1.0e9, ki=7.0e9, fref=312.5e6):
    """Loop at the architecture's values, scaled for a corner's passives."""
    ip, ii = pump_currents(prop_code, int_code)
    return LoopParameters(ip=ip, ii=ii, r=12e3 * res_scale, cp=0.37e-12 * cap_scale,
                          cint=7.5e-12 * cap_scale, kp=kp, ki=ki, n=ratio, fref=fref)


# ---------------------------------------------------------------------------
# Open loop
# ---------------------------------------------------------------------------

def open_loop(p):
    """L(f) of the dual-path loop, a function of frequency in Hz.

    The pumps give I·phase/(2π) on average and the ring turns volts into
    2π·K/s of phase, so the 2π factors cancel and K stays in Hz/V."""
    def gain(f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        prop = p.ip * p.kp * p.r / (1 + s * p.r * p.cp)
        integral = p.ii * p.ki / (s * p.cint)
        return (prop + integral) / (s * p.n) * np.exp(-s * p.delay * p.tref)
    return gain


def zero_frequency(p):
    return p.ii * p.ki / (2 * np.pi * p.cint * p.ip * p.r * p.kp)


def ripple_pole(p):
    return 1.0 / (2 * np.pi * p.r * p.cp)


# ---------------------------------------------------------------------------
# Frequency-domain measures
# ---------------------------------------------------------------------------

def _grid():
    low, high = SEARCH_DECADES
    count = int(round(np.log10(high / low) * POINTS_PER_DECADE)) + 1
    return np.logspace(np.log10(low), np.log10(high), count)


def _checked(values, what):
    values = np.asarray(values)
    if values.shape == () or not np.all(np.isfinite(values)):
        raise ValueError(f"{what} is not finite over the search range")
    return values


def _last_fall(level, curve):
    """Highest frequency where CURVE(f) falls through LEVEL, refined by root search."""
    grid = _grid()
    values = _checked(curve(grid), "loop response")
    if values[0] < level:
        raise ValueError("loop response starts below its crossing level")
    above = np.nonzero(values >= level)[0]
    last = above[-1]
    if last == len(grid) - 1:
        raise ValueError("loop response does not fall below its crossing level")
    lower, upper = np.log10(grid[last]), np.log10(grid[last + 1])
    root = optimize.brentq(lambda x: curve(10.0 ** x) - level, lower, upper, xtol=1e-12)
    return 10.0 ** root


def crossover(gain):
    """Frequency where |L| falls through 1."""
    return _last_fall(1.0, lambda f: np.abs(gain(f)))


def phase_margin(gain):
    """180 degrees plus the phase of L at crossover, the phase taken in (-360, 0]."""
    angle = np.degrees(np.angle(gain(crossover(gain))))
    if angle > 0:
        angle -= 360.0
    return 180.0 + angle


def bandwidth(gain):
    """Closed-loop -3 dB frequency of the phase transfer L/(1+L)."""
    def transfer(f):
        loop = gain(f)
        with np.errstate(invalid="ignore", divide="ignore"):
            return np.abs(loop / (1 + loop))
    return _last_fall(1 / np.sqrt(2), transfer)


# ---------------------------------------------------------------------------
# Phase-step response
# ---------------------------------------------------------------------------

def _pade(delay, order):
    """Numerator and denominator of the Pade approximant of exp(-delay·s)."""
    terms = [math.factorial(2 * order - k) * math.factorial(order)
             / (math.factorial(2 * order) * math.factorial(k) * math.factorial(order - k))
             for k in range(order + 1)]
    numerator = np.array([c * (-delay) ** k for k, c in enumerate(terms)])[::-1]
    denominator = np.array([c * delay ** k for k, c in enumerate(terms)])[::-1]
    return numerator, denominator


def step_error(p, times, step):
    """Phase error after a reference phase step, as E = step/(1+L).

    Time is scaled to reference periods so that the polynomial
    coefficients stay near unity."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 2 or not np.all(np.diff(times) > 0):
        raise ValueError("step response needs rising sample times")
    a = p.ip * p.kp * p.r * p.tref / p.n
    b = p.ii * p.ki * p.tref ** 2 / (p.cint * p.n)
    c = p.r * p.cp / p.tref
    loop_numerator = np.array([a + b * c, b])
    loop_denominator = np.array([c, 1.0, 0.0, 0.0])
    delay_numerator, delay_denominator = _pade(p.delay, PADE_ORDER)
    forward = np.polymul(loop_numerator, delay_numerator)
    backward = np.polymul(loop_denominator, delay_denominator)
    system = signal.lti(backward, np.polyadd(backward, forward))
    _, response = signal.step(system, T=times / p.tref)
    return step * response


# ---------------------------------------------------------------------------
# Trace measures
# ---------------------------------------------------------------------------

def _trace(times, error):
    times = np.asarray(times, dtype=float)
    error = np.asarray(error, dtype=float)
    if times.ndim != 1 or times.shape != error.shape or len(times) < 2:
        raise ValueError("a trace needs matching time and error arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(error))):
        raise ValueError("trace holds a value that is not finite")
    if not np.all(np.diff(times) > 0):
        raise ValueError("trace times must rise")
    return times, error


def final_error(times, error, window):
    """Mean error over the last WINDOW of the trace."""
    times, error = _trace(times, error)
    if not 0 < window < times[-1] - times[0]:
        raise ValueError("final window must lie inside the trace")
    return float(np.mean(error[times >= times[-1] - window]))


def settling_time(times, error, tolerance, final):
    """First time after which the error stays within TOLERANCE of FINAL."""
    times, error = _trace(times, error)
    if not tolerance > 0:
        raise ValueError("settling tolerance must be positive")
    outside = np.nonzero(np.abs(error - final) > tolerance)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(times) - 1:
        raise ValueError("trace ends outside its settling band")
    return float(times[outside[-1] + 1])


def overshoot(times, error, final):
    """Largest excursion past FINAL on the side opposite the initial error."""
    times, error = _trace(times, error)
    sign = np.sign(error[0] - final)
    if sign == 0:
        raise ValueError("trace starts at its final value")
    return float(max(0.0, np.max(-sign * (error - final))))


# ---------------------------------------------------------------------------
# Figures at tt
# ---------------------------------------------------------------------------

def step_figures(p, step_ps, tolerance_ps, length):
    """Peak and settling of the closed-form step response on a 0.1 ns grid.

    Both paths integrate, so the error settles to exactly zero."""
    times = np.arange(0.0, length, 0.1e-9)
    error = step_error(p, times, step_ps)
    final = 0.0
    return {
        "peak_error_ps": overshoot(times, error, final),
        "settling_ns": settling_time(times, error, tolerance_ps, final) * 1e9,
    }


def figures(p):
    gain = open_loop(p)
    return {
        "crossover_mhz": crossover(gain) / 1e6,
        "bandwidth_mhz": bandwidth(gain) / 1e6,
        "phase_margin_deg": phase_margin(gain),
        "zero_mhz": zero_frequency(p) / 1e6,
        "ripple_pole_mhz": ripple_pole(p) / 1e6,
    }


def main():
    p = nominal()
    results = figures(p)
    results.update(step_figures(p, 0.1 * p.tref * 1e12, 2.0, 2e-6))
    for name, value in results.items():
        print(f"{name:<18} = {value:.4g}")


if __name__ == "__main__":
    main()
