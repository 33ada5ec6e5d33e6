# ---------------------------------------------------------------------------
# loop.py  Closed-form dual-path loop and step-trace measures
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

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
    lag: float = 0.0     # ring's time constant on vprop, s

    def __post_init__(self):
        for name in ("ip", "ii", "r", "cp", "cint", "kp", "ki", "n", "fref"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"loop parameter {name} must be positive, got {value}")
        if not (math.isfinite(self.delay) and self.delay >= 0):
            raise ValueError(f"sampling delay must be zero or positive, got {self.delay}")
        if not (math.isfinite(self.lag) and self.lag >= 0):
            raise ValueError(f"ring lag must be zero or positive, got {self.lag}")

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
        prop = p.ip * p.kp * p.r / ((1 + s * p.r * p.cp) * (1 + s * p.lag))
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
    lag = p.lag / p.tref
    loop_numerator = np.polyadd(b * np.polymul([c, 1.0], [lag, 1.0]), [a, 0.0])
    loop_denominator = np.polymul([c, 1.0, 0.0, 0.0], [lag, 1.0])
    delay_numerator, delay_denominator = _pade(p.delay, PADE_ORDER)
    forward = np.polymul(loop_numerator, delay_numerator)
    backward = np.polymul(loop_denominator, delay_denominator)
    system = signal.lti(backward, np.polyadd(backward, forward))
    _, response = signal.step(system, T=times / p.tref)
    return step * response


# ---------------------------------------------------------------------------
# Per-cycle loop
# ---------------------------------------------------------------------------
# The detector's pulse lasts as long as the error at its reference edge, and
# it is short beside Tref, so each pump's charge is taken as landing at that
# edge. vint then holds its step over the next period, while vprop decays
# with R·Cp (4.4 ns at tt, longer than Tref), so the proportional charge
# carries over into later cycles. The ring follows vprop through its own
# lag, so a charge's share of each later period is the integral of the
# lagged decay over that period.

def _lagged_area(t, decay, lag):
    """Integral from 0 to T of the ring's response to a unit vprop step at 0
    that decays with DECAY, seen through a first-order LAG."""
    t = np.maximum(np.asarray(t, dtype=float), 0.0)
    if lag == 0:
        return decay * -np.expm1(-t / decay)
    if math.isclose(lag, decay, rel_tol=1e-9):
        return decay * -np.expm1(-t / decay) - t * np.exp(-t / decay)
    return (decay * decay * -np.expm1(-t / decay)
            - decay * lag * -np.expm1(-t / lag)) / (decay - lag)


def proportional_shares(p, count):
    """Volt-seconds that the ring sees over each of COUNT periods after a
    unit vprop charge at a reference edge."""
    bounds = p.tref * np.arange(count + 1)
    return np.diff(_lagged_area(bounds, p.r * p.cp, p.lag))


def cycle_errors(p, lead):
    """Error (s, divided edge less reference edge) at each reference edge of
    a loop that starts in lock, when the reference leads by LEAD[k] (s) at
    edge k."""
    lead = np.asarray(lead, dtype=float)
    if lead.ndim != 1 or lead.size < 1 or not np.all(np.isfinite(lead)):
        raise ValueError("the reference lead needs one finite value for each edge")
    shares = proportional_shares(p, lead.size)
    scale = p.tref / p.n
    errors = np.empty(lead.size)
    kicks = np.empty(lead.size)
    error, vint = lead[0], 0.0
    errors[0] = error
    for k in range(1, lead.size):
        vint += p.ii * error / p.cint
        kicks[k - 1] = p.ip * error / p.cp
        proportional = np.dot(kicks[:k], shares[k - 1::-1])
        error += lead[k] - lead[k - 1] - scale * (p.ki * vint * p.tref + p.kp * proportional)
        errors[k] = error
    return errors


def advance_errors(p, advance, count):
    """COUNT errors from the edge that the reference first leads by ADVANCE."""
    return cycle_errors(p, np.full(count, advance))


# ---------------------------------------------------------------------------
# Ring gains from the cycles after an advance
# ---------------------------------------------------------------------------
FIT_RANGE       = 10.0      # either gain may move this far from its start
FIT_KICK_SHARE  = 0.5       # of the advance, that the advanced edge must show
FIT_RECOVERY    = 0.1       # of the advance, that the record must win back
KI_PROBE        = 0.1       # relative step of Ki for its sensitivity


def _checked_record(deviations, advance):
    deviations = np.asarray(deviations, dtype=float)
    if not (math.isfinite(advance) and advance != 0):
        raise ValueError(f"advance {advance} is not a nonzero number")
    if deviations.ndim != 1 or deviations.size < 4 or not np.all(np.isfinite(deviations)):
        raise ValueError("a fit needs four or more finite cycles from the advance on")
    kick = deviations[0] / advance
    recovered = (deviations[0] - deviations[-1]) / advance
    if kick < FIT_KICK_SHARE:
        raise ValueError(f"the record moves {kick:.3f} of the advance at the advanced edge")
    if recovered < FIT_RECOVERY:
        raise ValueError(f"the record wins back {recovered:.3f} of the advance")
    return deviations


def _fit(p, deviations, advance, hold_ki=None, lag_range=None):
    """Least-squares gains on the cycles after the advanced one. With
    HOLD_KI, Ki stays there and only Kp moves. With LAG_RANGE (s, low and
    high), the ring's lag is fitted inside it as well, in ps."""
    free = 1 if hold_ki is not None else 2

    def loop_of(x):
        kp = p.kp * math.exp(x[0])
        ki = hold_ki if hold_ki is not None else p.ki * math.exp(x[1])
        lag = 1e-12 * x[free] if lag_range is not None else p.lag
        return replace(p, kp=kp, ki=ki, lag=lag)

    def residual(x):
        model = advance_errors(loop_of(x), deviations[0], deviations.size)
        return (model[1:] - deviations[1:]) / advance

    limit = math.log(FIT_RANGE)
    low, high = np.full(free, -limit), np.full(free, limit)
    start = np.zeros(free)
    if lag_range is not None:
        least, most = 1e12 * np.asarray(lag_range, dtype=float)
        if not (0 <= least < most and math.isfinite(most)):
            raise ValueError(f"lag range {lag_range} is not a rising pair from zero up")
        low, high = np.append(low, least), np.append(high, most)
        # a start on a bound stalls the search there
        start = np.append(start, 1e12 * p.lag if least < 1e12 * p.lag < most
                          else 0.5 * (least + most))
    found = optimize.least_squares(residual, start, bounds=(low, high), xtol=1e-12,
                                   ftol=1e-12, gtol=1e-12)
    if not found.success or np.any(np.abs(found.x[:free]) > 0.99 * limit):
        raise ValueError("the gains found no fit within a factor of "
                         f"{FIT_RANGE:g} of their start")
    fitted = loop_of(found.x)
    return fitted.kp, fitted.ki, found, fitted.lag


def later_rms(first, second):
    """Rms difference (s) of two error records over the cycles after the
    advanced one, which both start from the same error."""
    return float(np.sqrt(np.mean((np.asarray(first)[1:] - np.asarray(second)[1:]) ** 2)))


def fit_gains(p, deviations, advance, lag_range=None):
    """Kp and Ki (Hz/V) that make the per-cycle loop P follow DEVIATIONS, the
    errors (s) from the edge advanced by ADVANCE on, each against the
    record's own trend before it. The loop starts from the record's own
    error at that edge, and P's gains are the start of the fit. Returns the
    gains, the rms residual (s) over the later cycles and Ki's sensitivity:
    the rms change of the fitted record when Ki moves by KI_PROBE, with Kp
    held and with Kp fitted again, and the one-sigma spread of ln Ki that
    the residual allows; and Kp fitted alone with P's Ki, with its
    residual. P's lag is held, or fitted with the gains inside LAG_RANGE
    (s, low and high) and then held for the rest."""
    deviations = _checked_record(deviations, advance)
    kp, ki, found, lag = _fit(p, deviations, advance, lag_range=lag_range)
    p = replace(p, lag=lag)
    fitted = replace(p, kp=kp, ki=ki)
    kick, count = deviations[0], deviations.size
    best = advance_errors(fitted, kick, count)
    residual = later_rms(best, deviations)

    moved = advance_errors(replace(fitted, ki=ki * (1 + KI_PROBE)), kick, count)
    held = later_rms(moved, best)
    refit_kp, _, _, _ = _fit(fitted, deviations, advance, hold_ki=ki * (1 + KI_PROBE))
    moved = advance_errors(replace(fitted, kp=refit_kp, ki=ki * (1 + KI_PROBE)), kick, count)
    refitted = later_rms(moved, best)

    # Kp alone, with Ki where the fit started
    start_kp, _, _, _ = _fit(p, deviations, advance, hold_ki=p.ki)
    moved = advance_errors(replace(p, kp=start_kp), kick, count)
    start_residual = later_rms(moved, deviations)

    # one sigma of ln Ki from the Jacobian, with the residual as the noise
    jacobian = found.jac[:, :2] * advance
    freedom = max(deviations.size - 1 - 2, 1)
    variance = np.sum((best[1:] - deviations[1:]) ** 2) / freedom
    try:
        covariance = variance * np.linalg.inv(jacobian.T @ jacobian)
        spread = float(math.sqrt(max(covariance[1, 1], 0.0)))
    except np.linalg.LinAlgError:
        spread = math.inf
    return {"kp": kp, "ki": ki, "lag": lag, "residual": residual, "ki_held": held,
            "ki_refitted": refitted, "ki_spread": spread, "kp_refitted": refit_kp,
            "kp_alone": start_kp, "kp_alone_residual": start_residual}


# ---------------------------------------------------------------------------
# Sampling delay of the closed form
# ---------------------------------------------------------------------------
def delay_misfit(p, step, count, delays):
    """Rms difference (s) between the per-cycle loop's errors after a
    reference lead of STEP (s) and the closed form's at the same reference
    edges, for each sampling delay of DELAYS (reference periods)."""
    times = p.tref * np.arange(count)
    sampled = cycle_errors(p, np.full(count, step))
    return {delay: float(np.sqrt(np.mean((step_error(replace(p, delay=delay), times, step)
                                          - sampled) ** 2)))
            for delay in delays}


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


DELAYS = (0.0, 0.25, 0.5, 0.75, 1.0)


def main():
    p = nominal()
    results = figures(p)
    results.update(step_figures(p, 0.1 * p.tref * 1e12, 2.0, 2e-6))
    for name, value in results.items():
        print(f"{name:<18} = {value:.4g}")

    # closed form against the per-cycle loop, by sampling delay
    step, count = 0.1 * p.tref, 300
    edges = p.tref * np.arange(count)
    sampled = cycle_errors(p, np.full(count, step))
    misfit = delay_misfit(p, step, count, DELAYS)
    print(f"per-cycle loop: overshoot {overshoot(edges, sampled, 0.0) * 1e12:.2f} ps, "
          f"settled to 2 ps at {settling_time(edges, sampled, 2e-12, 0.0) * 1e9:.1f} ns")
    for delay in DELAYS:
        q = replace(p, delay=delay)
        closed = step_error(q, edges, step)
        print(f"delay {delay:4.2f} Tref: rms {misfit[delay] * 1e12:5.2f} ps from the per-cycle "
              f"loop, overshoot {overshoot(edges, closed, 0.0) * 1e12:.2f} ps, settled "
              f"{settling_time(edges, closed, 2e-12, 0.0) * 1e9:.1f} ns, phase margin "
              f"{phase_margin(open_loop(q)):.1f} deg")


if __name__ == "__main__":
    main()
