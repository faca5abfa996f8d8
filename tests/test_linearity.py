import numpy as np
import pytest

from model.linearity import inl_dnl, transfer, worst


def ideal_cells(lsb=4e-6):
    return 0.0, lsb * np.array([1, 2, 4, 8]), lsb * 16 * np.ones(15)


def test_ideal_transfer_is_a_straight_line():
    levels = transfer(*ideal_cells())
    assert levels.shape == (256,)
    assert levels[255] == pytest.approx(255 * 4e-6)
    inl, dnl = inl_dnl(levels)
    assert worst(inl) < 1e-9 and worst(dnl) < 1e-9


def test_one_unary_cell_high_by_half_an_lsb():
    i_zero, binary, unary = ideal_cells()
    unary[7] += 2e-6
    inl, dnl = inl_dnl(transfer(i_zero, binary, unary))
    # 127 to 128 swaps 15 binary LSB for a 16.5 LSB cell, in LSB of 255.5/255
    assert dnl[127] == pytest.approx(1.5 / (255.5 / 255) - 1, rel=1e-6)
    assert worst(dnl) == pytest.approx(dnl[127])
    assert worst(inl) < 0.5


def test_carry_dnl_sign_follows_the_binary_error():
    i_zero, binary, unary = ideal_cells()
    binary[3] += 1e-6
    _, dnl = inl_dnl(transfer(i_zero, binary, unary))
    assert dnl[15] < -0.2 and dnl[7] > 0.2


def test_worst_takes_magnitude_in_both_orders():
    assert worst([0.1, -0.3]) == pytest.approx(0.3)
    assert worst([-0.3, 0.1]) == pytest.approx(0.3)
    assert worst([0.3, -0.1]) == pytest.approx(0.3)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        transfer(0.0, [1, 2, 4], np.ones(15))
    with pytest.raises(ValueError):
        inl_dnl([1.0, np.nan, 3.0])
    with pytest.raises(ValueError):
        inl_dnl([2.0, 2.0, 2.0])
