"""The decks' run lengths agree with the timelines that plan.py writes for them."""
import re
from pathlib import Path

import pytest

from benches import plan

ROOT = Path(__file__).resolve().parent.parent
DECK_STOPS = {"cal": plan.CAL, "step": plan.STEP, "wake": plan.WAKE, "pd": plan.PD,
              "supply": plan.SUPPLY}
UNITS = {"u": 1e-6, "n": 1e-9}


def tran_stop(deck):
    line = next(l for l in (ROOT / f"benches/{deck}.sp").read_text().splitlines()
                if l.startswith("tran "))
    value = line.split()[2]
    number = re.fullmatch(r"([0-9.]+)([un])", value)
    assert number, f"{deck}: tran stop {value} not in n or u"
    return float(number.group(1)) * UNITS[number.group(2)]


@pytest.mark.parametrize("deck", sorted(DECK_STOPS))
def test_deck_runs_to_the_timeline_stop(deck):
    assert tran_stop(deck) == pytest.approx(DECK_STOPS[deck]["stop"], rel=1e-9)


def test_cal_events_fall_on_falling_clock_edges():
    for key in ("pre_reads", "cal_start", "post_reads", "step", "stop"):
        cycles = plan.CAL[key] / plan.PERIOD
        assert cycles == pytest.approx(round(cycles), abs=1e-6), key


def test_post_reads_wait_for_cal_done():
    # cal_done comes 6.852 us after cal_start (the cal bench's cal_time_us)
    assert plan.CAL["post_reads"] - plan.CAL["cal_start"] > 6.852e-6 + 2 * plan.PERIOD


def pwl_edges(deck, source):
    """(time, rising) of each step of a two-level pwl source in a deck."""
    line = next(l for l in (ROOT / f"benches/{deck}.sp").read_text().splitlines()
                if l.startswith(f"{source} "))
    values = re.search(r"pwl\(([^)]*)\)", line).group(1).split()
    points = [(float(values[k].rstrip("nu")) * UNITS.get(values[k][-1], 1), values[k + 1])
              for k in range(0, len(values), 2)]
    return [(t0, b != "0" and b != "0u") for (t0, a), (t1, b) in zip(points, points[1:]) if a != b]


@pytest.mark.parametrize("deck", ["wake", "pd"])
def test_power_down_in_the_deck_follows_the_timeline(deck):
    table = plan.WAKE if deck == "wake" else plan.PD
    rises = list(table["pd_rise"])
    falls = ([r + plan.WAKE["pd_length"] for r in rises] if deck == "wake" else [plan.PD["pd_fall"]])
    expected = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    for source, level in (("vpd", True), ("iref", False)):
        edges = pwl_edges(deck, source)
        assert [t for t, _ in edges] == pytest.approx([t for t, _ in expected], abs=1e-12)
        # the reference is gated off while power-down is high
        assert [up == level for _, up in edges] == [up for _, up in expected]
