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
