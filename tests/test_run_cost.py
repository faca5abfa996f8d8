import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import run_cost  # noqa: E402


def run_folder(path, start, end, files=("run.log.cmd", "run.sp", "run.log")):
    path.mkdir(parents=True)
    for k, name in enumerate(files):
        (path / name).write_text("x\n")
        moment = start if k < len(files) - 1 else end
        os.utime(path / name, (moment, moment))


def project_run(tmp_path):
    root = tmp_path / "nepdac"
    root.mkdir(parents=True)
    (root / "report.json").write_text("{}")
    command = ("command.log.cmd", "cal.sp", "cal.log", "command.log")
    run_folder(root / "spec/cal/tt_sample_1", 1000, 1400, command)
    run_folder(root / "spec/cal/ss_cold_sample_1", 1000, 1250, command)
    run_folder(root / "spec/step/tt", 2000, 2090)
    # a fault: its own folder spans its reruns, which count one by one
    run_folder(root / "faults/latch_cross_low", 3000, 3300,
               ("patch.log.cmd", "run.log.cmd", "run.log"))
    run_folder(root / "faults/latch_cross_low/run/spec/latch/tt", 3010, 3130)
    run_folder(root / "faults/latch_cross_low/run/spec/latch/ff_hot", 3010, 3110)
    return root


def test_sums_by_bench_and_fault(tmp_path):
    found = run_cost.costs(project_run(tmp_path))
    assert sorted(found) == ["cal", "fault latch_cross_low", "step"]
    assert sorted(found["cal"]) == pytest.approx([250, 400])
    assert found["step"] == pytest.approx([90])
    assert sorted(found["fault latch_cross_low"]) == pytest.approx([100, 120])


def test_table_orders_by_time_and_totals(tmp_path):
    text = run_cost.table(run_cost.costs(project_run(tmp_path)))
    lines = text.splitlines()
    assert lines[2] == "| cal | 2 | 650 | 400 |"
    assert lines[3] == "| fault latch_cross_low | 2 | 220 | 120 |"
    assert lines[-1] == "| all | 5 | 960 | |"


def test_run_cut_short_fails(tmp_path):
    root = project_run(tmp_path)
    (root / "spec/step/tt/run.log").unlink()
    with pytest.raises(SystemExit, match="did not end"):
        run_cost.costs(root)
    root = project_run(tmp_path / "again")
    (root / "spec/cal/tt_sample_1/command.log").unlink()
    with pytest.raises(SystemExit, match="did not end"):
        run_cost.costs(root)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no signoff report"):
        run_cost.costs(tmp_path / "absent")
    (tmp_path / "report.json").write_text("{}")
    with pytest.raises(SystemExit, match="no run folder"):
        run_cost.costs(tmp_path)
