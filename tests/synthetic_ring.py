# ---------------------------------------------------------------------------
# synthetic_ring.py  Ring edges and waves with a known lag and gains
# ---------------------------------------------------------------------------

import numpy as np

PS = 1e-12
NS = 1e-9
VDD = 0.7


# ---------------------------------------------------------------------------
# Vprop step of the lag run
# ---------------------------------------------------------------------------
def stepped_edges(tau, hertz=5.01e9, step_hertz=10.7e6, steps=((1.51 * NS, 1), (4.01 * NS, -1)),
                  delay=0.0, start=0.3 * NS, stop=6.5 * NS, phase=0.3, grid=0.01 * PS):
    """Rising edges of a ring whose frequency follows vprop STEPS through a
    first-order lag TAU after a pure DELAY, by integrating the frequency on
    a fine grid."""
    time = np.arange(start, stop, grid)
    frequency = np.full_like(time, hertz)
    for edge, sign in steps:
        x = time - edge - delay
        moved = np.where(x > 0, -np.expm1(-np.maximum(x, 0) / tau) if tau > 0 else 1.0, 0.0)
        frequency += sign * step_hertz * moved
    cycles = phase + np.concatenate([[0.0], np.cumsum(0.5 * grid * (frequency[1:]
                                                                      + frequency[:-1]))])
    whole = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, time)


# ---------------------------------------------------------------------------
# Ten-cycle run of the loop, seen from the ring
# ---------------------------------------------------------------------------
def ring_waves(kp, ki, lag, ratio=16, periods=176, hertz=5.0e9, pattern_hertz=1.3e6,
               step=2 * PS, vmid=0.35):
    """Time, waves and divided edges of a ring under pump pulses: vprop - vmid
    jumps at every 16th ring edge and decays with 4.4 ns, vint - vmid steps
    there, and each ring period's frequency follows the mean of vprop - vmid
    through LAG and of vint - vmid over it, with one offset for each
    state of the divider."""
    stop = (periods + 2) / hertz
    time = np.arange(0.0, stop, step)
    proportional = np.zeros_like(time)
    integral = np.zeros_like(time)
    kicks = 3e-3 * np.cos(np.arange(periods // ratio + 1)) * np.exp(-0.2 * np.arange(
        periods // ratio + 1))
    for k, kick in enumerate(kicks):
        at = (k * ratio + 0.5) / hertz
        later = time >= at
        proportional[later] += kick * np.exp(-(time[later] - at) / 4.4e-9)
        integral[later] += 2e-2 * kick
    lagged = _first_order(time, proportional, lag)
    area_p = np.concatenate([[0.0], np.cumsum(0.5 * step * (lagged[1:] + lagged[:-1]))])
    area_i = np.concatenate([[0.0], np.cumsum(0.5 * step * (integral[1:] + integral[:-1]))])
    offsets = pattern_hertz * np.sin(2 * np.pi * np.arange(ratio) / ratio + 0.4)

    rises = [0.1 / hertz]
    for k in range(periods):
        length = 1.0 / hertz
        for _ in range(30):
            a, b = rises[-1], rises[-1] + length
            mean_p = (np.interp(b, time, area_p) - np.interp(a, time, area_p)) / length
            mean_i = (np.interp(b, time, area_i) - np.interp(a, time, area_i)) / length
            length = 1.0 / (hertz + offsets[k % ratio] + kp * mean_p + ki * mean_i)
        rises.append(rises[-1] + length)
    rises = np.array(rises)

    # a sine whose phase runs linearly from one rise to the next
    phase = np.interp(time, rises, np.arange(rises.size))
    vco_out = 0.5 * VDD + 0.5 * VDD * np.sin(2 * np.pi * phase)
    waves = {"vco_out": vco_out, "vprop": proportional + vmid, "vint": integral + vmid,
             "vmid": np.full_like(time, vmid)}
    fb_edges = rises[::ratio]
    return time, waves, fb_edges


def _first_order(time, values, lag):
    """VALUES through a first-order LAG, by fine Euler steps."""
    if lag == 0:
        return values.copy()
    out = np.empty_like(values)
    out[0] = values[0]
    for k in range(1, values.size):
        dt = time[k] - time[k - 1]
        state, substeps = out[k - 1], 20
        for m in range(substeps):
            drive = values[k - 1] + (values[k] - values[k - 1]) * (m + 0.5) / substeps
            state += (drive - state) * dt / substeps / lag
        out[k] = state
    return out
