"""Draw the calibration waveform and the INL before and after, from a `make cal` run folder."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    run = Path(sys.argv[1])
    wave = np.loadtxt(run / "cal_wave.txt", skiprows=1)
    result = np.load(run / "cal_result.npz")

    fig, axes = plt.subplots(2, 1, figsize=(7, 6))
    axes[0].plot(wave[:, 0] * 1e6, wave[:, 1] * 1e3, lw=0.6)
    axes[0].set_xlabel("time (us)")
    axes[0].set_ylabel("IOUTP load current (mA)")
    axes[0].set_title(run.name)
    codes = np.arange(256)
    axes[1].plot(codes, result["pre_inl_curve"], label=f"before, {np.max(np.abs(result['pre_inl_curve'])):.2f} LSB")
    axes[1].plot(codes, result["post_inl_curve"], label=f"after, {np.max(np.abs(result['post_inl_curve'])):.2f} LSB")
    axes[1].set_xlabel("code")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].legend()
    fig.tight_layout()
    fig.savefig(run / "cal.png", dpi=90)
    print(f"plot: {run / 'cal.png'}")


if __name__ == "__main__":
    main()
