# ---------------------------------------------------------------------------
# plot_tuning.py  Band tuning curves of the oscillator
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def load(path):
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run the vco_range bench first")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds no usable table")
    return data


def main(plot, runs):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    fractions = np.array([0.42, 0.5, 0.58])
    for (label, directory), style in zip(runs, ("-", "--")):
        data = load(Path(directory) / "tuning.csv")
        for row in data:
            axes.plot(fractions, row[1:], style, color=plt.cm.viridis(row[0] / 15), lw=1.0)
        axes.plot([], [], style, color="0.3", label=label)
    for level in (2.5, 3.125, 3.75, 5.0):
        axes.axhline(level, color="0.6", lw=0.6, ls=":")
    axes.set_xlabel("vint / vdd (vprop at vmid)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Bands 0 to 15 across the search window, tt, schematic", fontsize=10)
    axes.grid(True, lw=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(plot).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(plot)


if __name__ == "__main__":
    if len(sys.argv) < 4 or len(sys.argv) % 2:
        sys.exit("usage: python3 -m benches.plot_tuning PLOT LABEL RUN_DIRECTORY [LABEL RUN_DIRECTORY]")
    arguments = sys.argv[2:]
    main(sys.argv[1], list(zip(arguments[::2], arguments[1::2])))
