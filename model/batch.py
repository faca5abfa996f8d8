"""The search of model/search.py over many dies at once, compare for compare.

Every array has one row a die. Sums are taken in model/search.py's order, so a die's
codes, flags and compares equal that module's to the last bit (tests/test_model_batch.py).
"""
from dataclasses import dataclass

import numpy as np

from model.search import COMPARES, TEMP, UNARY

TRIMS = UNARY + 1


@dataclass
class BatchResult:
    codes: np.ndarray        # (n, 16): 15 unary codes, then the temp source's
    range_flags: np.ndarray  # (n, 16)
    differences: np.ndarray  # (n, 64): calb - cala of each compare, in the order made
    outs: np.ndarray         # (n, 64)


def caldac_current(sink, source, code):
    """uA that caldacs with bit weights (..., 3) add to their cells at signed codes (...)."""
    magnitude = np.abs(code)
    total = np.zeros(np.shape(code))
    for k in range(3):
        weight = np.where(code > 0, sink[..., k], -source[..., k])
        total = total + np.where((magnitude >> k) & 1 == 1, weight, 0.0)
    return total


def _trim(compare, phase_a, count):
    first = compare(np.zeros(count, dtype=int))
    cell_low = first if phase_a else ~first
    dir_up = cell_low
    magnitude = np.full(count, 4)
    for step in (1, 2, 3):
        out = compare(np.where(dir_up, magnitude, -magnitude))
        cell_low = out if phase_a else ~out
        kept = np.where(cell_low == dir_up, magnitude, magnitude & ~(4 >> (step - 1)))
        if step != 3:
            magnitude = kept | (4 >> step)
    at_end = kept == 7
    code = np.where(dir_up, kept, -kept)
    if phase_a:
        code = code + (dir_up & ~at_end)
    else:
        code = code - (~dir_up & ~at_end)
    return code, at_end


def calibrate(i_ref, i_temp, temp_sink, temp_source, i_unary, unary_sink, unary_source, trip,
              noise=None):
    """Codes of whole calibrations. noise, if given, is (n, 64): the comparator's input-referred
    noise of each compare in uA, in the order that the compares are made."""
    i_ref = np.asarray(i_ref, dtype=float)
    count = i_ref.shape[0]
    if np.shape(i_unary) != (count, UNARY) or np.shape(unary_sink) != (count, UNARY, 3):
        raise ValueError("15 unary cells and 15 caldacs a die expected")
    if noise is not None and np.shape(noise) != (count, TRIMS * COMPARES):
        raise ValueError(f"noise needs {TRIMS * COMPARES} compares a die")
    codes = np.zeros((count, TRIMS), dtype=int)
    flags = np.zeros((count, TRIMS), dtype=bool)
    differences = np.zeros((count, TRIMS * COMPARES))
    outs = np.zeros((count, TRIMS * COMPARES), dtype=bool)
    made = [0]

    def decide(calb, cala):
        k = made[0]
        difference = calb - cala
        extra = noise[:, k] if noise is not None else 0.0
        out = difference > trip + extra
        differences[:, k] = difference
        outs[:, k] = out
        made[0] += 1
        return out

    def compare_temp(code):
        return decide(i_ref, i_temp + caldac_current(temp_sink, temp_source, code))

    codes[:, TEMP], flags[:, TEMP] = _trim(compare_temp, True, count)
    cala = i_temp + caldac_current(temp_sink, temp_source, codes[:, TEMP])
    for j in range(UNARY):
        def compare_unary(code, j=j):
            return decide(i_unary[:, j] + caldac_current(unary_sink[:, j], unary_source[:, j], code),
                          cala)
        codes[:, j], flags[:, j] = _trim(compare_unary, False, count)
    return BatchResult(codes=codes, range_flags=flags, differences=differences, outs=outs)


def calibrate_dies(die, noise=None):
    """calibrate() on a model.die.Die."""
    return calibrate(die.reference, die.temp, die.sink[:, TEMP], die.source[:, TEMP], die.unary,
                     die.sink[:, :UNARY], die.source[:, :UNARY], die.trip, noise)


def corrected_unary(die, codes):
    """Unary currents with the caldac codes applied."""
    return die.unary + caldac_current(die.sink[:, :UNARY], die.source[:, :UNARY], codes[:, :UNARY])
