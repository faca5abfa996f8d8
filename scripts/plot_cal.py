"""Draw the calibration waveform and the INL before and after, from a `cal` run folder.

Usage: plot_cal.py RUN_FOLDER [OUT.png [TITLE]]; by default RUN_FOLDER/cal.png.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import plan  # noqa: E402


def main():
    run = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else run / "cal.png"
    title = sys.argv[3] if len(sys.argv) > 3 else run.name
    wave = np.loadtxt(run / "cal_wave.txt", skiprows=1)
    result = np.load(run / "cal_result.npz")
    # up to the 127-to-128 step; the CALDAC tail after it is the model's
    wave = wave[wave[:, 0] <= plan.CAL["stop"]]

    fig, axes = plt.subplots(2, 1, figsize=(6.5, 5.5))
    axes[0].plot(wave[:, 0] * 1e6, wave[:, 1] * 1e3, lw=0.6)
    axes[0].set_xlabel("time (us)")
    axes[0].set_ylabel("IOUTP load current (mA)")
    axes[0].set_title(title)
    codes = np.arange(256)
    for tag, label in (("pre", "before calibration"), ("post", "after calibration")):
        curve = result[f"{tag}_inl_curve"]
        axes[1].plot(codes, curve, lw=0.8, label=f"{label}, {np.max(np.abs(curve)):.2f} LSB")
    axes[1].set_xlabel("code")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"plot: {out}")


if __name__ == "__main__":
    main()
