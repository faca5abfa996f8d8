"""Time of each run in signoff's run folders, summed by bench and by fault.

Every run is one single-threaded simulator or script, started by signoff in a folder of its
own that holds run.log.cmd or, for a command bench, command.log.cmd (written at the start) and
run.log or command.log (closed at the end); the span
from the first to the last file of that folder is the run's time, about its CPU time when no
more runs share the machine than it has cores. Runs of a fault are summed under the fault's
name. Usage: python3 scripts/run_cost.py build/signoff/nepdac [...]
"""
import sys
from pathlib import Path

LOGS = ("run", "command")


def span(folder):
    """Seconds from the first to the last file written in one run folder."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if not any((folder / f"{log}.log").is_file() for log in LOGS):
        raise SystemExit(f"run_cost: {folder} has no run.log or command.log, the run did not end")
    return max(times) - min(times)


def group(run_root, folder):
    """The bench (spec/BENCH/...) or fault (faults/NAME/...) that a run folder belongs to."""
    parts = folder.relative_to(run_root).parts
    if parts[0] == "spec" and len(parts) >= 2:
        return parts[1]
    if parts[0] == "faults" and len(parts) >= 2:
        return "fault " + parts[1]
    return "/".join(parts)


def costs(run_root):
    """{group: [seconds of each run]} for one configuration's run folder."""
    run_root = Path(run_root)
    if not (run_root / "report.json").is_file():
        raise SystemExit(f"run_cost: {run_root} holds no signoff report")
    folders = sorted({marker.parent for log in LOGS for marker in run_root.rglob(f"{log}.log.cmd")})
    out = {}
    for folder in folders:
        # a fault's own folder spans the runs beneath it, which are counted one by one
        if any(other != folder and folder in other.parents for other in folders):
            continue
        out.setdefault(group(run_root, folder), []).append(span(folder))
    if not out:
        raise SystemExit(f"run_cost: no run folder under {run_root}")
    return out


def table(found):
    rows = ["| Bench or fault | Runs | Seconds in all | Longest run (s) |", "|---|---|---|---|"]
    for name, seconds in sorted(found.items(), key=lambda item: -sum(item[1])):
        rows.append(f"| {name} | {len(seconds)} | {sum(seconds):.0f} | {max(seconds):.0f} |")
    total = sum(sum(seconds) for seconds in found.values())
    rows.append(f"| all | {sum(len(s) for s in found.values())} | {total:.0f} | |")
    return "\n".join(rows)


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: run_cost.py RUN_FOLDER [...]")
    for run_root in sys.argv[1:]:
        print(f"runs in {run_root}")
        print(table(costs(run_root)))


if __name__ == "__main__":
    main()
