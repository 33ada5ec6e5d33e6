# ---------------------------------------------------------------------------
# plot_lock.py  Lock-transient plot of the loop bench's settling run
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TOLERANCE_PS = 2.0


def load(path):
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run the loop bench first")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds no usable trace")
    return data


def load_cycles(path):
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run the loop bench first")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 6 or data.shape[1] != 5 or not np.all(np.isfinite(data[:-1])):
        raise ValueError(f"{path} holds no usable cycle record")
    return data


def main(run_directory, plot):
    time_ns, error_ps, vint, vprop = load(Path(run_directory) / "lock_transient.csv").T
    cycle, error, error_trend, _, _ = load_cycles(Path(run_directory)
                                                  / "transistor_cycles.csv").T

    figure = plt.figure(figsize=(6, 6.5), dpi=100)
    upper = figure.add_subplot(3, 1, 1)
    lower = figure.add_subplot(3, 1, 2, sharex=upper)
    cycles = figure.add_subplot(3, 1, 3)
    upper.axhspan(-TOLERANCE_PS, TOLERANCE_PS, color="0.85", label="±2 ps")
    upper.plot(time_ns, error_ps, color="tab:blue", lw=1.0, marker=".", ms=2,
               label="fb − ref at the PFD")
    upper.set_ylabel("phase error (ps)")
    upper.set_title("Phase step of 0.1 Tref, 5.0 GHz, N = 16, tt: settling run\n"
                    "(transistor bias, detector and pumps; fitted behavioural ring and dividers)",
                    fontsize=9)
    upper.grid(True, lw=0.4)
    upper.legend(fontsize=8)

    lower.plot(time_ns, 1e3 * (vint - vint[-1]), color="tab:green", lw=1.0,
               label="vint − final vint")
    lower.plot(time_ns, 1e3 * vprop, color="tab:orange", lw=1.0, label="vprop − vmid")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("mV")
    lower.grid(True, lw=0.4)
    lower.legend(fontsize=8)
    lower.set_xlim(0, time_ns[-1])

    cycles.plot(cycle, error, color="tab:blue", marker="o", ms=3, lw=1.0,
                label="fb − ref, transistor run")
    cycles.plot(cycle, error_trend, color="0.4", ls="--", lw=1.0,
                label="trend of cycles 1 to 4")
    cycles.set_xlabel("reference cycle (the reference advances 0.01 Tref at cycle 5)")
    cycles.set_ylabel("phase error (ps)")
    cycles.grid(True, lw=0.4)
    cycles.legend(fontsize=8)
    figure.tight_layout()

    Path(plot).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(plot)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m benches.plot_lock RUN_DIRECTORY PLOT")
    main(sys.argv[1], sys.argv[2])
