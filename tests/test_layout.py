import re
from pathlib import Path

import gdstk
import pytest

from layout import nepdac_array as layout


def running_sums(order, errors):
    mean = sum(errors.values()) / len(errors)
    total, sums = 0.0, []
    for name in order:
        total += errors[name] - mean
        sums.append(total)
    return sums


def test_sequence_of_a_linear_row_meets_the_lower_bound():
    # a 1x8 row with a linear gradient, errors -7 to +7 %: no order keeps every running sum under 4 %
    errors = {k: 2 * k - 7 for k in range(8)}
    order, _ = layout.sequence(errors)
    assert sorted(order) == list(range(8))
    assert max(abs(total) for total in running_sums(order, errors)) == pytest.approx(4)


def test_sequence_beats_the_order_of_the_row():
    errors = {k: (k - 3.5) ** 2 for k in range(8)}
    order, _ = layout.sequence(errors)
    worst = max(abs(total) for total in running_sums(order, errors))
    assert worst <= max(abs(total) for total in running_sums(list(range(8)), errors)) / 2


def test_grid_plan_places_every_source_once():
    plan = layout.grid_plan(2.44, 3.66)
    assert sorted(plan.values()) == sorted([f"icas{k}" for k in range(15)] + ["icast", "icasm", "nref"])
    assert plan[(0, 0)] == "icasm" and plan[(0, 1)] == "icast"


def test_split_row_groups_and_centroids():
    order = layout.SPLIT_ORDER
    assert {group: order.count(group) for group in set(order)} == {"b0": 1, "b1": 2, "b2": 4, "b3": 8, "d1": 1}
    centre = (len(order) - 1) / 2
    for group in ("b1", "b2", "b3"):
        places = [k for k, name in enumerate(order) if name == group]
        assert sum(places) / len(places) == pytest.approx(centre)


def test_every_port_is_labelled(tmp_path):
    gds = tmp_path / "nepdac_array.gds"
    layout.main(str(gds))
    labels = {label.text for label in gdstk.read_gds(gds).top_level()[0].labels}
    text = Path("spice/nepdac_array.sp").read_text()
    header = re.search(r"^\.subckt nepdac_array (.*?)\n(?!\+)", text, re.S | re.M).group(1)
    assert labels == set(header.replace("\n+", " ").split())
