"""The two-phase calibration search, step for step as rtl/nepdac_ctrl.sv makes it.

Currents are in uA. The comparator's output is high when the CALB current exceeds the CALA
current by more than its trip point:

    out = I_CALB - I_CALA > trip (+ noise)

Phase A trims the temp source (CALA) against the reference (CALB: binary cells and dummy);
phase B trims each unary cell (CALB) against the trimmed temp source (CALA). A trim is four
compares: the sign at code 0, then the magnitude bits 4, 2 and 1 kept while the cell stays on
its starting side; the final step follows from the search (up in phase A, down in phase B,
by one code, saturating at +-7).
"""
from dataclasses import dataclass, field

import numpy as np

TEMP = 15
UNARY = 15
COMPARES = 4
BITS = (1, 2, 4)


@dataclass
class Caldac:
    """A CALDAC: the current each sinking bit adds to its cell and each sourcing bit takes
    away, both as positive uA, bit weights 1, 2 and 4 in that order."""

    sink: np.ndarray
    source: np.ndarray

    def __post_init__(self):
        self.sink = np.asarray(self.sink, dtype=float)
        self.source = np.asarray(self.source, dtype=float)
        if self.sink.shape != (3,) or self.source.shape != (3,):
            raise ValueError("a caldac has three sinking and three sourcing bits")

    @classmethod
    def ideal(cls, step):
        return cls(step * np.array(BITS, dtype=float), step * np.array(BITS, dtype=float))

    def current(self, code):
        """uA added to the cell at a signed code from -7 to +7 (sign and magnitude)."""
        if not -7 <= code <= 7:
            raise ValueError(f"caldac code {code} outside -7 to +7")
        magnitude = abs(code)
        weights = self.sink if code > 0 else -self.source
        total = 0.0
        for k in range(3):
            if magnitude >> k & 1:
                total += weights[k]
        return total


@dataclass
class Result:
    codes: list                                    # 15 unary codes, then the temp source's
    range_flags: list
    decisions: list = field(default_factory=list)  # (trim, code, calb - cala, out) a compare


def _trim(compare, phase_a):
    """One trim: compare(code) gives the comparator's output with the cell at that code."""
    first = compare(0)
    cell_low = first if phase_a else not first
    dir_up = cell_low
    mag = 4
    for step in (1, 2, 3):
        out = compare(mag if dir_up else -mag)
        cell_low = out if phase_a else not out
        kept = mag if cell_low == dir_up else mag & ~(4 >> (step - 1))
        if step != 3:
            mag = kept | (4 >> step)
    code = kept if dir_up else -kept
    at_end = kept == 7
    if phase_a and dir_up and not at_end:
        code += 1
    elif not phase_a and not dir_up and not at_end:
        code -= 1
    return code, at_end


def calibrate(i_ref, i_temp, temp_dac, i_unary, unary_dacs, trip, noise=None):
    """Codes of a whole calibration. trip is one trip point, or one a trim (unary 0 to 14,
    then the temp source). noise, if given, is called once a compare and returns the
    comparator's input-referred noise current of that compare in uA."""
    if len(i_unary) != UNARY or len(unary_dacs) != UNARY:
        raise ValueError("15 unary cells and 15 caldacs expected")
    trips = np.broadcast_to(np.asarray(trip, dtype=float), (UNARY + 1,))
    codes = [0] * (UNARY + 1)
    flags = [False] * (UNARY + 1)
    decisions = []

    def decide(trim, code, calb, cala):
        difference = calb - cala
        extra = noise() if noise is not None else 0.0
        out = difference > trips[trim] + extra
        decisions.append((trim, code, difference, out))
        return out

    def compare_temp(code):
        return decide(TEMP, code, i_ref, i_temp + temp_dac.current(code))

    codes[TEMP], flags[TEMP] = _trim(compare_temp, phase_a=True)
    cala = i_temp + temp_dac.current(codes[TEMP])
    for j in range(UNARY):
        def compare_unary(code, j=j):
            return decide(j, code, i_unary[j] + unary_dacs[j].current(code), cala)
        codes[j], flags[j] = _trim(compare_unary, phase_a=False)
    return Result(codes=codes, range_flags=flags, decisions=decisions)
