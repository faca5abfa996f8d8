from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).parent / "cases"


def route_log(count):
    return (f"[INFO DRT-0199]   Number of violations = 711.\n"
            f"[INFO DRT-0199]   Number of violations = {count}.\nTook 397 seconds\n")


def netlist(code_cell="sky130_fd_sc_hd__dfrtp_1", range_cell="sky130_fd_sc_hd__dfrtp_2", skip=None):
    lines = ["module nepdac_ctrl (clk);"]
    for i in range(64):
        if ("code", i) != skip:
            lines.append(f" {code_cell} \\code[{i}]$_DFFE_PN0P_  (.CLK(clk));")
    for i in range(16):
        if ("range_code", i) != skip:
            lines.append(f" {range_cell} \\range_code[{i}]$_DFFE_PN0P_  (.CLK(clk));")
    # registers of other names and the code's own muxes stay out
    lines.append(" sky130_fd_sc_hd__dfrtp_1 \\scratch[0]$_DFFE_PN0P_  (.CLK(clk));")
    lines.append(" sky130_fd_sc_hd__mux2_1 \\code[3]_mux  (.A0(clk));")
    lines.append(" sky130_fd_sc_hd__mux2_1 _1495_ (.A0(clk));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def cells():
    return run.liberty_cells((CASES / "flow_cells.lib").read_text())


def test_figures_are_read_by_name():
    text = "[INFO ANT-0002] Found 0 net violations.\nsetup_slack_ns = 3.2699\nhold_slack_ns = -0.0500\n"
    assert run.figures(text, ["setup_slack_ns", "hold_slack_ns"]) == {
        "setup_slack_ns": 3.2699, "hold_slack_ns": -0.05}


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 3.2699\n",
    "setup_slack_ns = 3.2699\nhold_slack_ns = nan-ish\n",
    "setup_slack_ns = 3.2699\nhold_slack_ns = 0.1\nhold_slack_ns = 0.2\n",
    "",
])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(run.FlowError):
        run.figures(text, ["setup_slack_ns", "hold_slack_ns"])


@pytest.mark.parametrize("slacks", [
    {"slow": 3.27, "fast": -0.15},
    {"fast": -0.15, "slow": 3.27},
])
def test_the_worst_corner_is_picked_in_either_order(slacks):
    assert run.worst_slack(slacks) == -0.15


@pytest.mark.parametrize("slacks", [
    {"slow": 1e30, "fast": 0.2},
    {"slow": 0.2, "fast": float("inf")},
    {},
])
def test_a_corner_with_nothing_timed_fails(slacks):
    with pytest.raises(run.FlowError):
        run.worst_slack(slacks)


def test_route_report_counts_its_violations():
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert run.route_violations(report, route_log(3)) == 3


def test_a_clean_route_is_an_empty_report():
    assert run.route_violations("", route_log(0)) == 0


@pytest.mark.parametrize("report, log", [
    ((CASES / "flow_route_drc.rpt").read_text(), route_log(0)),
    ("", route_log(4)),
    ("", "Took 397 seconds\n"),
    ((CASES / "flow_route_drc.rpt").read_text() + "Segmentation fault\n", route_log(3)),
    ((CASES / "flow_route_drc.rpt").read_text()[:-40], route_log(3)),
])
def test_a_route_report_that_disagrees_or_is_garbled_fails(report, log):
    with pytest.raises(run.FlowError):
        run.route_violations(report, log)


def test_liberty_cells_read_leakage_and_flops():
    assert cells() == {
        "sky130_fd_sc_hd__dfrtp_1": (True, 0.5),
        "sky130_fd_sc_hd__dfrtp_2": (True, 0.25),
        "sky130_fd_sc_hd__mux2_1": (False, 4.0),
    }


def test_liberty_leakage_in_picowatts_is_scaled():
    text = (CASES / "flow_cells.lib").read_text().replace('"1nW"', '"1pW"')
    assert run.liberty_cells(text)["sky130_fd_sc_hd__dfrtp_1"] == (True, pytest.approx(0.5e-3))


def test_liberty_without_a_leakage_unit_fails():
    text = (CASES / "flow_cells.lib").read_text().replace('leakage_power_unit : "1nW";', "")
    with pytest.raises(run.FlowError):
        run.liberty_cells(text)


def test_retention_leakage_sums_the_code_and_range_flops():
    # 64 x 0.5 nW and 16 x 0.25 nW; the scratch register and the muxes are left out
    instances = run.netlist_instances(netlist())
    assert run.retention_leakage(instances, cells()) == pytest.approx(36.0)


def test_retention_leakage_follows_the_cells_chosen():
    instances = run.netlist_instances(netlist(code_cell="sky130_fd_sc_hd__dfrtp_2",
                                              range_cell="sky130_fd_sc_hd__dfrtp_1"))
    assert run.retention_leakage(instances, cells()) == pytest.approx(24.0)


@pytest.mark.parametrize("skip", [("code", 17), ("range_code", 15)])
def test_a_missing_retention_bit_fails(skip):
    instances = run.netlist_instances(netlist(skip=skip))
    with pytest.raises(run.FlowError):
        run.retention_leakage(instances, cells())


def test_a_cell_missing_from_the_library_fails():
    instances = run.netlist_instances(netlist(code_cell="sky130_fd_sc_hd__dfxtp_4"))
    with pytest.raises(run.FlowError):
        run.retention_leakage(instances, cells())


def test_an_empty_netlist_fails():
    with pytest.raises(run.FlowError):
        run.netlist_instances("module nepdac_ctrl (clk);\nendmodule\n")
