import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import run_deck  # noqa: E402

COLD = "set temp_cold = -40"
HOT = "set temp_hot = 85"


def deck(cold, hot):
    text = (ROOT / "benches/cells.sp").read_text()
    assert COLD in text and HOT in text
    text = text.replace(COLD, f"set temp_cold = {cold}").replace(HOT, f"set temp_hot = {hot}")
    lines = text.replace("$ROOT", str(ROOT)).splitlines()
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
    # three nominal runs at tt side by side, each one thread
    cases = {"same": (27, 27), "normal": (-40, 85), "swapped": (85, -40)}
    jobs = {}
    for name, (cold, hot) in cases.items():
        folder = tmp_path_factory.mktemp(name)
        (folder / "run.sp").write_text(deck(cold, hot))
        jobs[name] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                                      stderr=subprocess.STDOUT, text=True)
    logs = {name: job.communicate()[0] for name, job in jobs.items()}
    for name, job in jobs.items():
        assert job.returncode == 0, logs[name][-2000:]
        assert "rror" not in logs[name].replace("errors", ""), logs[name][-2000:]
    return {name: figures(log) for name, log in logs.items()}


def test_drift_is_zero_when_both_ends_are_at_one_temperature(runs):
    same = runs["same"]
    assert same["ratio_drift_ua"] == 0
    assert same["ratio_err_cold_ua"] == pytest.approx(same["ratio_err_ua"], rel=1e-6)
    assert same["ratio_err_hot_ua"] == pytest.approx(same["ratio_err_ua"], rel=1e-6)


def test_drift_is_the_same_in_both_orders(runs):
    normal, swapped = runs["normal"], runs["swapped"]
    assert normal["ratio_drift_ua"] > 1e-3
    assert swapped["ratio_drift_ua"] == pytest.approx(normal["ratio_drift_ua"], rel=1e-6)
    assert swapped["ratio_err_cold_ua"] == pytest.approx(normal["ratio_err_hot_ua"], rel=1e-6)
    assert swapped["ratio_err_hot_ua"] == pytest.approx(normal["ratio_err_cold_ua"], rel=1e-6)


def test_the_ends_differ_from_the_own_temperature(runs):
    # the first run is at the corner's 27 C, so a cold end equal to it would mean the
    # temperature option had no effect
    normal = runs["normal"]
    assert normal["ratio_err_cold_ua"] != pytest.approx(normal["ratio_err_ua"], rel=1e-3)
    assert normal["ratio_err_hot_ua"] != pytest.approx(normal["ratio_err_ua"], rel=1e-3)
