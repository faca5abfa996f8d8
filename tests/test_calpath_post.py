import numpy as np
import pytest

from benches.calpath_post import LevelTable, read_log, trim_residual_lsb

CELL = 64.0


def log(levels, cell=CELL):
    return ("i_load_ua = %g\n" % cell
            + '"caldac_levels_ua: ' + " ".join("%g" % v for v in levels) + '"\n')


def test_ideal_steps_leave_at_most_one_step():
    levels = CELL + np.arange(-7, 8) * 1.0
    residual = trim_residual_lsb(levels, CELL)
    # the search ends each cell within one 1 uA step below its target: 0.25 lsb of 4 ua
    assert 0.2 < residual <= 0.25 + 1e-9


def test_residual_grows_with_the_step():
    small = trim_residual_lsb(CELL + np.arange(-7, 8) * 1.0, CELL)
    large = trim_residual_lsb(CELL + np.arange(-7, 8) * 2.0, CELL)
    assert large > 1.8 * small


def test_short_reach_leaves_cells_out_of_range():
    # sourcing 4 ua switch on the sinking line: reach to -7 is 3 ua
    added = np.array([-7, -6, -5, -4, -7, -6, -5, -4, -3, -2, -1, 4, 5, 6, 7], float)
    assert trim_residual_lsb(CELL + added, CELL) > 0.8


def test_table_counts_from_code_zero():
    table = LevelTable(np.arange(15) * 2.0)
    assert table.current(0) == 0.0
    assert table.current(3) == 6.0
    assert table.current(-7) == -14.0
    with pytest.raises(ValueError):
        table.current(8)


def test_log_read_in_both_quotings():
    levels = np.arange(15) + 50.0
    read, cell = read_log(log(levels))
    assert np.allclose(read, levels) and cell == CELL
    read, _ = read_log(log(levels).replace('"', ""))
    assert np.allclose(read, levels)


@pytest.mark.parametrize("text", ["", "i_load_ua = 64\n",
                                  '"caldac_levels_ua: 1 2 3"\n',
                                  "i_load_ua = 64\n" + '"caldac_levels_ua: 1 2 x"\n'])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(ValueError):
        levels, cell = read_log(text)
        trim_residual_lsb(levels, cell)
