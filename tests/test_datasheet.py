import hashlib
import json

import numpy as np
import pytest

from model.search import Caldac, calibrate
from scripts import datasheet


def test_trim_codes_replay_the_search():
    rng = np.random.default_rng(3)
    dac = Caldac.ideal(1.0)
    cells = list(64 + rng.uniform(-5, 5, 15))
    result = calibrate(64.0, 61.5, dac, cells, [dac] * 15, 0.1)
    decisions = [out for *_, out in result.decisions]
    codes, finals = datasheet.trim_codes(decisions)
    assert finals == [result.codes[15]] + result.codes[:15]
    assert codes == [code for _, code, _, _ in result.decisions]


def test_trim_codes_need_64_compares():
    with pytest.raises(SystemExit):
        datasheet.trim_codes([True] * 63)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(SystemExit):
        datasheet.read_statuses(tmp_path)


def test_run_of_other_files_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    wrong = hashlib.sha256(b"another deck").hexdigest()
    (tmp_path / "report.json").write_text(json.dumps({"inputs": {"benches/cal.sp": wrong}}))
    with pytest.raises(SystemExit, match="not of these files"):
        datasheet.read_run(tmp_path)


def test_span_takes_the_least_and_greatest_in_any_order():
    values = {"glitch": [("tt temp=27", 0.687), ("ss_cold temp=-40", 0.742), ("ff_hot temp=-40", 0.644)]}
    assert datasheet.span(values, "glitch") == "0.644 to 0.742"
    values["glitch"].reverse()
    assert datasheet.span(values, "glitch") == "0.644 to 0.742"
    with pytest.raises(SystemExit, match="no figure of the row wake"):
        datasheet.span(values, "wake")


def test_model_rows_are_labelled_as_the_model(tmp_path):
    folder = tmp_path / "spec" / "cal" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* extracted by Magic\n")
    assert datasheet.source("cal.inl_err_lsb", tmp_path).startswith("model against the transistors")
    assert not datasheet.source("cal.inl_lsb", tmp_path).startswith("model")


def supply_log(tmp_path, text):
    folder = tmp_path / "spec" / "supply" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text(text)


SUPPLY_LOG = ("i_core_ma = 0.4739\nctrl_sequential_ua = 101.5\nctrl_combinational_ua = 62.41\n"
              "ctrl_clock_ua = 51\nctrl_supply_ma = 0.2149\ni_vdd_ma = 0.6888\n")


def test_supply_parts_are_read_from_the_run(tmp_path):
    supply_log(tmp_path, SUPPLY_LOG)
    parts = datasheet.supply_parts(tmp_path)
    assert parts["i_core_ma"] == 0.4739 and parts["ctrl_supply_ma"] == 0.2149
    assert parts["i_vdd_ma"] == 0.6888


def test_a_supply_log_without_the_controller_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.supply_parts(tmp_path)
    supply_log(tmp_path, SUPPLY_LOG.replace("ctrl_supply_ma = 0.2149\n", ""))
    with pytest.raises(SystemExit):
        datasheet.supply_parts(tmp_path)


def test_the_supply_row_names_the_controller_source(tmp_path):
    folder = tmp_path / "spec" / "supply" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* extracted by Magic\n")
    assert datasheet.source("supply.i_vdd_ma", tmp_path).endswith("controller from its cells' typical Liberty")


def test_iref_capacitance_is_read_from_the_wake_deck(tmp_path, monkeypatch):
    assert datasheet.iref_capacitance().endswith(" pF")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "wake.sp").write_text("iref 0 iref 8u\n")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="ciref"):
        datasheet.iref_capacitance()
