# ---------------------------------------------------------------------------
# plot_lock.py  Lock-transient plot of the behavioural loop
# ---------------------------------------------------------------------------

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TRACE = ROOT / "build" / "model" / "lock_tt.csv"
PLOT = ROOT / "doc" / "plots" / "model_lock.png"
TOLERANCE_PS = 2.0


def load(path):
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run `python3 -m model.run_loop` first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 2 or not all(np.all(np.isfinite(data[name])) for name in data.dtype.names):
        raise ValueError(f"{path} holds no usable trace")
    return data


def main():
    data = load(TRACE)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.axhspan(-TOLERANCE_PS, TOLERANCE_PS, color="0.85", label="±2 ps")
    axes.plot(data["time_ns"], data["model_ps"], color="tab:blue", lw=1.2,
              label="model (ngspice)")
    axes.plot(data["time_ns"], data["closed_form_ps"], color="tab:orange", lw=1.0, ls="--",
              label="closed form")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("phase error (ps)")
    axes.set_title("Phase step of 0.1 Tref at 5.0 GHz, N = 16, tt, model", fontsize=10)
    axes.set_xlim(0, data["time_ns"][-1])
    axes.grid(True, lw=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()

    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)


if __name__ == "__main__":
    main()
