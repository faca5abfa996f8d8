"""A run folder laid out as signoff leaves it, with figures chosen for known answers."""
import numpy as np

STEPS = np.array([1.05, 1.0, 1.05, 0.8, 1.05, 1.0, 1.04, 0.96, 0.97, 0.96, 1.07, 0.96, 0.97, 0.95])


def cells_log(unary_sigma_pct=1.4, ratios=(1.0, 1.0, 1.0, 1.0, 1.0), common=0.5, temp_err=1.2):
    names = ("b0", "b1", "b2", "b3", "d1")
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "i_window            =  6.301747e-05 from=  5.500000e-08 to=  6.000253e-08",
             "i_ref_ua = 64.0", "ratio_mean_err_ua = 0.064", "ratio_common_err_ua = %g" % common,
             "temp_err_ua = %g" % temp_err, "ratio_drift_ua = 0.02",
             "unary_sigma_pct = %g" % unary_sigma_pct]
    lines += [f"ratio_{name}_ideal = {ratio!r}" for name, ratio in zip(names, ratios)]
    return "\n".join(lines) + "\n"


def calpath_log(steps=STEPS):
    lines = ["caldac_step_ua = 0.98879", "Index   time            steps           ", "-" * 80]
    lines += [f"{k}\t{k * 2e-13:.10e}\t{step:.10e}\t" for k, step in enumerate(steps)]
    lines += [f"{k}\t{k * 2e-13:.10e}\t\t\t" for k in range(14, 20)]
    return "\n".join(lines) + "\n"


def write(root, samples_at=("tt",), corners=("tt", "ss_cold", "ff_hot")):
    spec = root / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "inl,tt sample 1,0.3,LSB,schematic\n")

    def log(bench, name, text, file="run.log"):
        folder = spec / bench / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / file).write_text(text)

    for corner in corners:
        log("cells", corner, cells_log())
        log("cmp", corner, "noise_ua = 0.03\ntrip_ua = 0.1\n")
        for n in range(1, 6):
            log("cal", f"{corner}_sample_{n}", f"inl_lsb = 0.3\ndnl_lsb = 0.2\ninl_pre_lsb = 0.6\n"
                f"dnl_pre_lsb = 0.5\nlsb_ua = {3.9 + 0.05 * n}\nrange_flag = 0\n", "command.log")
    for corner in samples_at:
        for n in range(1, 6):
            ratios = [1.0, 1.0, 1.0, 1.0 + (0.01 if n == 1 else 0.0), 1.0]
            log("cells", f"{corner}_sample_{n}", cells_log(1.0 + 0.2 * n, ratios))
            log("calpath", f"{corner}_sample_{n}", calpath_log(STEPS * (1 + 0.02 * (n - 3))))
            log("cmp_trip", f"{corner}_sample_{n}", f"trip_ua = {0.1 * (n - 3)}\n")
    return root
