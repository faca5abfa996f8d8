import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import run_deck  # noqa: E402

BUS = "alter vcalb = $&v_bus_v"


def deck(bus):
    text = (ROOT / "benches/headroom.sp").read_text()
    assert BUS in text
    # calb forced to the given level in place of the comparator's balance level
    lines = text.replace(BUS, f"alter vcalb = {bus}").replace("$ROOT", str(ROOT)).splitlines()
    head, _, _ = run_deck.header("tt", 0)
    body = [lines[0], head] + run_deck.options() + [f".include {f}" for f in run_deck.cells()] + lines[1:]
    return "\n".join(body) + "\n"


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # the binary cells on calb at 0.6 and 0.5 v: their split devices' margin follows the bus
    jobs, logs = {}, {}
    for bus in (0.6, 0.5):
        folder = tmp_path_factory.mktemp(f"bus{bus}")
        (folder / "run.sp").write_text(deck(bus))
        jobs[bus] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True)
    for bus, job in jobs.items():
        logs[bus] = job.communicate()[0]
        assert job.returncode == 0, logs[bus][-2000:]
        assert "rror" not in logs[bus].replace("errors", ""), logs[bus][-2000:]
    return {bus: figures(log) for bus, log in logs.items()}


def test_split_margin_follows_the_bus(runs):
    # the bus switch is in triode, so its source follows the bus nearly volt for volt
    drop = runs[0.6]["margin_split_v"] - runs[0.5]["margin_split_v"]
    assert drop == pytest.approx(0.1, rel=0.15)
    assert runs[0.5]["margin_split_v"] < 0


def test_full_scale_state_does_not_see_the_bus(runs):
    assert runs[0.5]["margin_state1_v"] == pytest.approx(runs[0.6]["margin_state1_v"], abs=1e-6)
    assert runs[0.5]["margin_state3_v"] < runs[0.6]["margin_state3_v"] - 0.05


def test_the_least_margin_is_the_least_group(runs):
    for found in runs.values():
        groups = [value for name, value in found.items()
                  if name.startswith("margin_") and not name.startswith("margin_state")]
        assert len(groups) == 7
        assert found["headroom_margin_v"] == pytest.approx(min(groups), abs=1e-9)
