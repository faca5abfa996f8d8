"""make drift's parts: the code-write timeline, the trim log, the written post mode, run_deck."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import cal_post, plan
from test_cal_post import synthetic_wave

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
# the controller's clock gate is the kit's cell, from the kit's functional model as in the Makefile
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
sys.path.insert(0, str(ROOT / "scripts"))
import drift  # noqa: E402
import run_deck  # noqa: E402

# unequal codes over the whole range, both ends, zero and both signs
CODES = [3, -7, 7, 0, -1, 1, -4, 5, -2, 6, -6, 2, -3, 4, -5, 1]


def rows(timeline):
    """A timeline as the rows that code_write_tb.sv reads."""
    return "".join(f"{round(t * 1e12)} " + "".join(str(state[p]) for p in reversed(plan.PINS)) + "\n"
                   for t, state in timeline.rows)


def controller_codes(tmp_path, timeline):
    """The codes that the controller holds after the timeline, from Icarus."""
    (tmp_path / "rows.txt").write_text(rows(timeline))
    binary = tmp_path / "tb"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(binary),
                    str(ROOT / "rtl/nepdac_ctrl.sv"), str(CASES / "code_write_tb.sv"),
                    "-l", str(KIT_VERILOG / "primitives.v"), "-l", str(KIT_VERILOG / "sky130_fd_sc_hd.v")],
                   check=True)
    text = subprocess.run(["vvp", "-n", str(binary), f"+rows={tmp_path / 'rows.txt'}"],
                          check=True, capture_output=True, text=True).stdout
    found = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    return [int(found[f"code {a}"]) for a in range(16)], found


@pytest.mark.parametrize("codes", [CODES, CODES[::-1]])
def test_the_controller_holds_the_written_codes_in_address_order(tmp_path, codes):
    assert shutil.which("iverilog"), "iverilog is needed"
    held, found = controller_codes(tmp_path, plan.cal_timeline(codes))
    assert held == codes
    assert (found["cal_done"], found["busy_seen"]) == ("0", "0")


def test_the_cal_timeline_still_calibrates(tmp_path):
    _, found = controller_codes(tmp_path, plan.cal_timeline())
    assert (found["cal_done"], found["busy_seen"]) == ("1", "1")


def test_reads_match_the_cal_timeline():
    cal, written = plan.cal_timeline().rows, plan.cal_timeline(CODES).rows
    before = [row for row in cal if row[0] < plan.CAL["cal_start"]]
    assert before == [row for row in written if row[0] < plan.CAL["cal_start"]]
    after = [row for row in cal if row[0] >= plan.CAL["post_reads"]]
    assert after == [row for row in written if row[0] >= plan.CAL["post_reads"]]
    assert max(t for t, _ in written if t < plan.CAL["post_reads"]) < plan.CAL["post_reads"] - plan.PERIOD


@pytest.mark.parametrize("codes", [CODES[:15], CODES + [0], [8] + CODES[1:], [-8] + CODES[1:]])
def test_bad_codes_are_refused(codes):
    with pytest.raises(ValueError):
        plan.cal_timeline(codes)


def test_trims_of_a_cal_log_in_address_order():
    text = (CASES / "cal_trims.log").read_text()
    codes = drift.trim_codes(text)
    assert len(codes) == 16
    lines = {line.split(" code")[0].split("trim ")[-1]: int(line.split("= ")[1].split()[0])
             for line in text.splitlines() if "trim " in line}
    assert codes[:15] == [lines[f"unary{i}"] for i in range(15)]
    assert codes[15] == lines["temp0"]


def test_a_missing_or_repeated_trim_fails():
    text = (CASES / "cal_trims.log").read_text()
    unary_line = next(line for line in text.splitlines() if "trim unary7 " in line)
    with pytest.raises(SystemExit):
        drift.trim_codes(text.replace(unary_line, ""))
    with pytest.raises(SystemExit):
        drift.trim_codes(text + unary_line + "\n")
    with pytest.raises(SystemExit):
        drift.trim_codes("")


def test_written_runs_must_not_calibrate():
    written = synthetic_wave(done_at=20e-6)
    result = cal_post.figures(written, 1.8, calibrated=False)
    assert result["post"]["inl"] < 1e-6
    with pytest.raises(SystemExit):
        cal_post.figures(synthetic_wave(), 1.8, calibrated=False)


def test_written_post_reads_a_high_cell():
    error = np.zeros(15)
    error[4] = -8e-6
    result = cal_post.figures(synthetic_wave(error, done_at=20e-6), 1.8, calibrated=False)
    assert result["post"]["unary"][4] == pytest.approx(56e-6, rel=1e-6)
    # end-point: 312 uA at code 80 against an LSB of 1012/255 uA
    assert result["post"]["inl"] == pytest.approx(80 - 312 * 255 / 1012, rel=1e-4)


def test_run_deck_changes_only_the_timeline_and_the_temperature(tmp_path):
    stim = tmp_path / "codes.txt"
    stim.write_text(plan.cal_timeline(CODES).text())
    plain, _, _, temp = run_deck.compose("benches/cal.sp", "tt", 1)
    moved, _, _, cold = run_deck.compose("benches/cal.sp", "tt", 1, temp=-40.0, stim=stim)
    assert (temp, cold) == (27, -40.0)
    changed = [(a, b) for a, b in zip(plain.splitlines(), moved.splitlines()) if a != b]
    assert len(plain.splitlines()) == len(moved.splitlines())
    assert [b for _, b in changed] == ["* tt, 1.8 V, -40 C, mismatch seed 1", ".temp -40",
                                       f'.model timeline d_source(input_file="{stim}")']


def test_run_deck_refuses_a_stimulus_it_cannot_place(tmp_path):
    stim = tmp_path / "codes.txt"
    stim.write_text(plan.cal_timeline(CODES).text())
    with pytest.raises(SystemExit):
        run_deck.compose("benches/cells.sp", "tt", 1, stim=stim)
    with pytest.raises(SystemExit):
        run_deck.compose("benches/cal.sp", "tt", 1, stim=tmp_path / "none.txt")
