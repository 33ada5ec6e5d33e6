# ---------------------------------------------------------------------------
# gain_reference.py  Long fine-step reading of the ring's Kp and Ki
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from benches import vco_range
from tarvik import measure, spice

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
STEPS         = 240         # time steps a cycle at the target
PERIODS       = 40          # whole periods a window
SKIPPED       = 2           # periods after the first rise left out
STEP          = 0.010       # V, either side of the operating point
RATE_SHARE    = 0.9         # slowest expected share of the target
CHECK_STEPS   = 480         # time steps a cycle of the step check
CHECK_PERIODS = 12

# vint and vprop offsets of each window
WINDOWS = {
    "centre":     (0.0, 0.0),
    "int_up":     (STEP, 0.0),
    "int_down":   (-STEP, 0.0),
    "prop_up":    (0.0, STEP),
    "prop_down":  (0.0, -STEP),
    "prop_up2":   (0.0, 2 * STEP),
    "prop_down2": (0.0, -2 * STEP),
    "low_prop2":  (-STEP, 2 * STEP),
}


def log(text):
    print(text, file=sys.stderr)


def periods_of(corner, path, edges_of=vco_range.cubic_crossings):
    """Frequency in GHz of every whole period after the first rise of a
    restarted window, its crossings read by EDGES_OF."""
    time, (out, _) = spice.read_wrdata(path)
    rises = edges_of(time, out, 0.5 * corner.vdd, "rise")
    if rises.size < SKIPPED + 3:
        raise spice.SpiceError(f"{path.name}: {rises.size} rising edges")
    return 1e-9 / np.diff(rises)


def summary(ghz):
    """Mean over the periods after SKIPPED, the drift from the first half to
    the second, and the spread from period to period, in GHz."""
    kept = ghz[SKIPPED:]
    half = kept.size // 2
    mean = kept.size / np.sum(1.0 / kept)
    return mean, np.mean(kept[half:]) - np.mean(kept[:half]), np.std(kept)


def locate(corner, seed, band, target_ghz):
    """vint in V at which BAND reaches TARGET_GHZ, from two restarted windows
    about vmid, then one more at the first estimate."""
    vdd = corner.vdd
    step = 1e3 / (120 * target_ghz)
    stop = vco_range.window_stop_ns(0.8 * target_ghz, 4)
    levels = [0.5 * vdd - 0.03, 0.5 * vdd + 0.03]
    found = vco_range.run_groups(corner, [(f"locate_b{band:02d}", band, None, {
        k: (level, 0.0, step, stop, 4) for k, level in enumerate(levels)})], seed)
    ghz = [found[f"locate_b{band:02d}"][k][0] for k in range(2)]
    slope = (ghz[1] - ghz[0]) / (levels[1] - levels[0])
    vint = levels[0] + (target_ghz - ghz[0]) / slope
    again = vco_range.run_groups(corner, [(f"locate2_b{band:02d}", band, None, {
        0: (vint, 0.0, step, stop, 4)})], seed)[f"locate2_b{band:02d}"][0][0]
    vint += (target_ghz - again) / slope
    log(f"band {band}: {ghz[0]:.4f} and {ghz[1]:.4f} GHz at {levels[0]:.4f} and "
        f"{levels[1]:.4f} V, {again:.4f} GHz at the first estimate, vint {vint:.5f} V")
    return vint


def reference(corner, seed, band, vint, target_ghz, steps, periods, names):
    """{window: (mean GHz, drift GHz, spread GHz)} of NAMES, one run each."""
    step = 1e3 / (steps * target_ghz)
    stop = vco_range.window_stop_ns(RATE_SHARE * target_ghz, periods + SKIPPED)
    groups = [(f"ref{steps}_{name}", band, None,
               {0: (vint + WINDOWS[name][0], WINDOWS[name][1], step, stop, periods)})
              for name in names]
    vco_range.run_groups(corner, groups, seed)
    found = {}
    for name in names:
        label = f"ref{steps}_{name}"
        path = corner.directory / label / f"{label}_0.dat"
        ghz = periods_of(corner, path)
        linear = summary(periods_of(corner, path, measure.crossings))
        found[name] = summary(ghz)
        log(f"{label}: {found[name][0]:.5f} GHz over {ghz.size - SKIPPED} periods, "
            f"drift {1e3 * found[name][1]:+.3f} MHz, spread {1e3 * found[name][2]:.3f} MHz "
            f"({1e3 * linear[2]:.3f} MHz from linear crossings), first periods "
            + " ".join(f"{g:.4f}" for g in ghz[:4]))
    return found


def gains(found):
    """Ki and the Kp readings in GHz/V from the reference windows."""
    f = {name: value[0] for name, value in found.items()}
    figures = {"freq_ghz": f["centre"],
               "ki_ghz_v": (f["int_up"] - f["int_down"]) / (2 * STEP),
               "kp_ghz_v": (f["prop_up"] - f["prop_down"]) / (2 * STEP)}
    if "prop_up2" in f:
        figures["kp_wide_ghz_v"] = (f["prop_up2"] - f["prop_down2"]) / (4 * STEP)
        figures["kp_low_ghz_v"] = (f["low_prop2"] - f["int_down"]) / (2 * STEP)
    return figures


def shared_reading(corner, seed, band, vint, target_ghz):
    """Gains that vco_range.ring_gains reads at the same point."""
    gains = vco_range.ring_gains(corner, {"point": (band, vint, target_ghz * 1e9)}, seed,
                                 prefix="shared")["point"]
    print(f"shared_freq_ghz = {gains.hertz * 1e-9:.6g}")
    print(f"shared_kp_ghz_v = {gains.kp * 1e-9:.6g}")
    print(f"shared_ki_ghz_v = {gains.ki * 1e-9:.6g}")
    return gains


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("band", type=int)
    parser.add_argument("target", type=float, help="GHz")
    parser.add_argument("--vint", type=float, help="V, found from the band otherwise")
    parser.add_argument("--reference", action="store_true",
                        help=f"every window over {PERIODS} periods at {STEPS} steps a cycle")
    parser.add_argument("--check", action="store_true",
                        help=f"five windows again at {CHECK_STEPS} steps a cycle")
    parser.add_argument("--shared", action="store_true",
                        help="vco_range.ring_gains at the same point")
    arguments = parser.parse_args()
    corner = spice.standalone_corner(arguments.corner, "build/gain_reference")
    seed = vco_range.seeds(corner, [None])
    vint = arguments.vint or locate(corner, seed, arguments.band, arguments.target)
    print(f"vint_v = {vint:.6g}")

    if arguments.shared:
        shared_reading(corner, seed, arguments.band, vint, arguments.target)
    if arguments.reference:
        found = reference(corner, seed, arguments.band, vint, arguments.target, STEPS,
                          PERIODS, list(WINDOWS))
        for name, value in gains(found).items():
            print(f"{name} = {value:.6g}")
    if arguments.check:
        names = ["centre", "int_up", "int_down", "prop_up", "prop_down"]
        fine = reference(corner, seed, arguments.band, vint, arguments.target,
                         CHECK_STEPS, CHECK_PERIODS, names)
        for name, value in gains(fine).items():
            print(f"check_{name} = {value:.6g}")


if __name__ == "__main__":
    main()
