from pathlib import Path

import pytest

from benches import headroom

CASE = Path(__file__).resolve().parent / "cases" / "headroom_netlist.spice"


def test_only_the_arrays_stack_devices_are_read():
    found = headroom.devices(CASE)
    assert [d[0] for d in found] == ["x0", "x1", "x2", "x3", "x4", "x5", "x6"]
    chosen = headroom.stack(found)
    assert [(d[0], d[2], d[3]) for d in chosen] == [("x0", 2.33, 0.7), ("x2", 8.0, 0.5),
                                                    ("x4", 8.0, 0.5)]


def test_the_deck_probes_each_chosen_device_on_the_given_netlist():
    chosen = headroom.stack(headroom.devices(CASE))
    text = headroom.deck("header.spice", "cells.spice", chosen)
    assert ".include cells.spice" in text and "spice/nepdac_array.sp" not in text
    assert "@m.x1.x0.msky130_fd_pr__nfet_01v8[vdsat]" in text
    assert "@m.x1.x2.msky130_fd_pr__nfet_01v8[vds]" in text
    assert "x1.x1." not in text and "x1.x3." not in text
    assert text.index("v_bus_v") < text.index("foreach state")


def test_a_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        headroom.devices(CASE.with_name("absent.spice"))
