"""make drift: calibrate at one end of the temperature range, read at the other with the codes.

Each seed runs two chains. A chain is a `cal` run at the calibrating temperature, then a run of
the same deck, corner and seed at the other end whose timeline writes that run's 16 codes over
the code port where the calibration would start, and reads the cells as `cal` does after it.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import plan  # noqa: E402

COLD, HOT = -40.0, 85.0
SAME_DIE_UA = 0.001
TRIM = re.compile(r"trim (unary|temp)(\d+) code = (-?\d+) range = (\d)")
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.M)


def trim_codes(text):
    """The 16 codes of a cal run's log in address order: unary 0 to 14, then the temp source."""
    codes = {}
    for kind, index, code, _ in TRIM.findall(text):
        address = 15 if kind == "temp" else int(index)
        if address in codes or address > 15 or (kind == "temp" and index != "0"):
            raise SystemExit(f"drift: trim {kind}{index} listed twice or out of range")
        codes[address] = int(code)
    if sorted(codes) != list(range(16)):
        raise SystemExit(f"drift: {len(codes)} trim codes in the log, 16 needed")
    return [codes[address] for address in range(16)]


def label(temp):
    return f"{temp:g}C"


def folders(out, seed, cal_temp, read_temp):
    base = Path(out) / f"seed{seed}"
    return (base / f"cal_{label(cal_temp)}",
            base / f"read_{label(read_temp)}_codes_{label(cal_temp)}",
            base / f"codes_{label(cal_temp)}.txt")


def run_deck(folder, corner, seed, temp, post, stim=None):
    """One run_deck call; returns its CPU seconds, ngspice's included."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "scripts/run_deck.py"), "benches/cal.sp",
               "--corner", corner, "--seed", str(seed), f"--temp={temp:g}",
               "--out", str(folder), "--post", post]
    if stim:
        command += ["--stim", str(stim)]
    with (folder / "deck.out").open("w") as log:
        child = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        # wait4 counts the children that run_deck waited for (ngspice, the post script)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    (folder / "cpu_s.txt").write_text(f"{seconds:.1f}\n")
    if child.returncode != 0:
        raise SystemExit(f"drift: run failed, see {folder / 'deck.out'}")
    return seconds


def chain(corner, seed, cal_temp, read_temps, out):
    cal_dir, _, stim = folders(out, seed, cal_temp, cal_temp)
    run_deck(cal_dir, corner, seed, cal_temp, "benches/cal_post.py")
    codes = trim_codes((cal_dir / "run.log").read_text())
    stim.write_text(plan.cal_timeline(codes).text())
    for read_temp in read_temps:
        _, read_dir, _ = folders(out, seed, cal_temp, read_temp)
        run_deck(read_dir, corner, seed, read_temp, "benches/cal_post.py written", stim)
        print(f"seed {seed}: calibrated at {label(cal_temp)}, read at {label(read_temp)}",
              flush=True)


def run(args):
    # with --loopback the cold codes are written at -40 C too: those reads must repeat the
    # cal run's own
    chains = []
    for seed in args.seeds:
        if COLD in args.calibrate_at:
            chains.append((seed, COLD, [HOT, COLD] if args.loopback else [HOT]))
        if HOT in args.calibrate_at:
            chains.append((seed, HOT, [COLD]))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(chain, args.corner, seed, cal_temp, reads, args.out)
                for seed, cal_temp, reads in chains]
        failures = [job.exception() for job in jobs if job.exception()]
    if failures:
        raise SystemExit(f"drift: {len(failures)} chains failed: {failures[0]}")


def result(folder):
    """A run's figures, cells and CPU time; a run missing or unfinished fails."""
    npz, figures, cpu = folder / "cal_result.npz", folder / "deck.out", folder / "cpu_s.txt"
    for path in (npz, figures, cpu):
        if not path.is_file():
            raise SystemExit(f"drift: {path} missing")
    out = {name: float(value) for name, value in FIGURE.findall(figures.read_text())
           if re.fullmatch(r"-?[0-9.eE+-]+", value)}
    for name in ("inl_lsb", "dnl_lsb", "inl_pre_lsb", "dnl_pre_lsb"):
        if name not in out:
            raise SystemExit(f"drift: {name} missing in {figures}")
    data = np.load(npz)
    out["pre_cells"] = np.concatenate([[data["pre_i_zero"]], data["pre_binary"], data["pre_unary"]])
    out["post_cells"] = np.concatenate([[data["post_i_zero"]], data["post_binary"],
                                        data["post_unary"]])
    out["cpu_s"] = float(cpu.read_text())
    lsb = (data["post_binary"].sum() + data["post_unary"].sum()) / 255
    out["unary_error_lsb"] = data["post_unary"] / lsb - 16
    return out


def limits():
    rows = tomllib.loads((ROOT / "signoff/nepdac.limits.toml").read_text()).get("spec", [])
    found = {row["name"]: row["max"] for row in rows if row.get("name") in ("inl", "dnl")}
    if sorted(found) != ["dnl", "inl"]:
        raise SystemExit("drift: no inl and dnl rows in signoff/nepdac.limits.toml")
    return found["inl"], found["dnl"]


def table(args):
    inl_limit, dnl_limit = limits()
    lines = [f"corner {args.corner}, seeds {' '.join(map(str, args.seeds))}",
             "",
             "| Seed | Calibrated at | INL there | DNL there | Read at | INL there | DNL there "
             "| INL change | DNL change | Unary move, mean | Unary move, largest | Cal CPU s "
             "| Read CPU s |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    worst = {"inl": 0.0, "dnl": 0.0, "inl_change": 0.0, "dnl_change": 0.0, "pre_ua": 0.0}
    for seed in args.seeds:
        runs = {}
        for cal_temp, read_temp in ((COLD, HOT), (HOT, COLD)):
            cal_dir, read_dir, _ = folders(args.out, seed, cal_temp, read_temp)
            cal, read = result(cal_dir), result(read_dir)
            runs[("cal", cal_temp)], runs[("read", read_temp)] = cal, read
            inl_change = read["inl_lsb"] - cal["inl_lsb"]
            dnl_change = read["dnl_lsb"] - cal["dnl_lsb"]
            # each unary cell's error against the run's own LSB, with the same codes
            move = read["unary_error_lsb"] - cal["unary_error_lsb"]
            largest = move[np.argmax(np.abs(move))]
            lines.append(f"| {seed} | {label(cal_temp)} | {cal['inl_lsb']:.4f} | {cal['dnl_lsb']:.4f} "
                         f"| {label(read_temp)} | {read['inl_lsb']:.4f} | {read['dnl_lsb']:.4f} "
                         f"| {inl_change:+.4f} | {dnl_change:+.4f} | {np.mean(move):+.4f} "
                         f"| {largest:+.4f} | {cal['cpu_s']:.0f} "
                         f"| {read['cpu_s']:.0f} |")
            worst["inl"] = max(worst["inl"], cal["inl_lsb"], read["inl_lsb"])
            worst["dnl"] = max(worst["dnl"], cal["dnl_lsb"], read["dnl_lsb"])
            worst["inl_change"] = max(worst["inl_change"], abs(inl_change))
            worst["dnl_change"] = max(worst["dnl_change"], abs(dnl_change))
        # a cal run and the code-write run at its temperature share their draws, so their
        # reads before the calibration or the writes must agree
        for temp in (COLD, HOT):
            gap = np.max(np.abs(runs[("cal", temp)]["pre_cells"] - runs[("read", temp)]["pre_cells"]))
            worst["pre_ua"] = max(worst["pre_ua"], gap * 1e6)
    lines += ["",
              f"largest INL {worst['inl']:.4f} LSB (limit {inl_limit}): "
              + ("held" if worst["inl"] <= inl_limit else "not held"),
              f"largest DNL {worst['dnl']:.4f} LSB (limit {dnl_limit}): "
              + ("held" if worst["dnl"] <= dnl_limit else "not held"),
              f"largest change: INL {worst['inl_change']:.4f} LSB, DNL {worst['dnl_change']:.4f} LSB",
              f"reads before calibration, cal run against code-write run at one temperature: "
              f"at most {worst['pre_ua']:.1e} uA apart"]
    for seed in args.seeds:
        cal_dir, read_dir, _ = folders(args.out, seed, COLD, COLD)
        if read_dir.is_dir():
            cal, read = result(cal_dir), result(read_dir)
            gap = np.max(np.abs(cal["post_cells"] - read["post_cells"])) * 1e6
            lines.append(f"seed {seed}, the {label(COLD)} codes written at {label(COLD)}: INL "
                         f"{read['inl_lsb']:.4f} against {cal['inl_lsb']:.4f} LSB, DNL "
                         f"{read['dnl_lsb']:.4f} against {cal['dnl_lsb']:.4f}, cells at most "
                         f"{gap:.4f} uA apart ({read['cpu_s']:.0f} CPU s)")
    text = "\n".join(lines) + "\n"
    (Path(args.out) / "summary.md").write_text(text)
    print(text, end="")
    # runs that do not share their draws are not one die: the record is void
    if worst["pre_ua"] > SAME_DIE_UA:
        raise SystemExit(f"drift: reads before calibration differ by {worst['pre_ua']:.4f} uA")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=["run", "table"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4, 5])
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--calibrate-at", type=float, nargs="+", choices=[COLD, HOT],
                        default=[COLD, HOT], help="run only the chains calibrating here")
    parser.add_argument("--loopback", action="store_true",
                        help="also write the -40 C codes at -40 C and read")
    args = parser.parse_args()
    (run if args.step == "run" else table)(args)


if __name__ == "__main__":
    main()
