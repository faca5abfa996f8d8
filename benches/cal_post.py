"""Figures of the `cal` bench from its waveform: linearity before and after calibration.

Reads cal_wave.txt, which the deck writes with wrdata in its run folder (time, the IOUTP
load current, cal_done, range_any), and prints "name = number" lines.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import plan, waves  # noqa: E402
from benches.waves import mean_over  # noqa: E402
from model.linearity import inl_dnl, transfer, worst  # noqa: E402

COLUMNS = ["time", "i_outp", "cal_done", "range_any"]


def load(path):
    return waves.load(path, COLUMNS)


def cells(wave, start):
    """Code-0 current and the cell currents from one pass of reads."""
    reads = {code: mean_over(wave["time"], wave["i_outp"], lo, hi)
             for code, lo, hi in plan.read_windows(start)}
    i_zero = reads[0]
    i_binary = [reads[1 << k] - i_zero for k in range(4)]
    i_unary = [reads[16 * (j + 1)] - reads[16 * j] if j else reads[16] - i_zero for j in range(15)]
    return i_zero, np.array(i_binary), np.array(i_unary)


def figures(wave, vdd, calibrated=True):
    """With calibrated false the run wrote its codes over the code port (make drift), so
    cal_done must stay low."""
    out = {}
    for tag, start in (("pre", plan.CAL["pre_reads"]), ("post", plan.CAL["post_reads"])):
        i_zero, i_binary, i_unary = cells(wave, start)
        inl, dnl = inl_dnl(transfer(i_zero, i_binary, i_unary))
        out[tag] = {"inl": worst(inl), "dnl": worst(dnl), "i_zero": i_zero,
                    "binary": i_binary, "unary": i_unary, "inl_curve": inl, "dnl_curve": dnl}
    if not calibrated:
        if np.max(wave["cal_done"]) > 0.5 * vdd:
            raise SystemExit("cal_post: cal_done rose in a run that writes its codes")
        out["range_any"] = int(wave["range_any"][-1] > 0.5 * vdd)
        return out
    done = waves.crossing(wave["time"], wave["cal_done"], 0.5 * vdd, plan.CAL["cal_start"], True)
    if done is None or done > plan.CAL["post_reads"]:
        raise SystemExit("cal_post: cal_done did not rise before the post-calibration reads")
    out["cal_time_us"] = (done - plan.CAL["cal_start"]) * 1e6
    out["range_any"] = int(wave["range_any"][-1] > 0.5 * vdd)
    return out


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    calibrated = sys.argv[1:] != ["written"]
    result = figures(load(run / "cal_wave.txt"), vdd, calibrated)
    post, pre = result["post"], result["pre"]
    lsb_ua = (post["binary"].sum() + post["unary"].sum()) / 255 * 1e6
    print(f"inl_lsb = {post['inl']:.4f}")
    print(f"dnl_lsb = {post['dnl']:.4f}")
    print(f"inl_pre_lsb = {pre['inl']:.4f}")
    print(f"dnl_pre_lsb = {pre['dnl']:.4f}")
    if calibrated:
        print(f"cal_time_us = {result['cal_time_us']:.3f}")
    print(f"lsb_ua = {lsb_ua:.4f}")
    print(f"range_flag = {result['range_any']}")
    np.savez(run / "cal_result.npz", **{f"{tag}_{key}": value for tag in ("pre", "post")
                                        for key, value in result[tag].items()})


if __name__ == "__main__":
    main()
