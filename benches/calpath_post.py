"""calpath: the model's trim residual with the CALDAC that the deck measured.

Reads run.log in $SIGNOFF_DIR: the CALDAC's output at codes -7 to +7 (one line,
"caldac_levels_ua: ...") and the unary cell's current into the load. Every CALDAC of a die
(the 15 unary cells' and the temp source's) is given this one's levels, the reference and
temp source the cell's nominal current, the comparator no offset; the model's search
(model/search.py) then trims unary cells whose error sweeps the trim range that trim_range
allows. The figure is the largest error left on a trimmed cell against the trimmed temp
source, in LSB of the cell's current over 16.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.search import UNARY, calibrate  # noqa: E402

TRIM_RANGE_UA = 6.3
SWEEP_STEP_UA = 0.05


class LevelTable:
    """A measured CALDAC: the current it adds at each code, relative to code 0."""

    def __init__(self, levels):
        levels = np.asarray(levels, dtype=float)
        if levels.shape != (15,) or not np.all(np.isfinite(levels)):
            raise ValueError("a caldac's levels at codes -7 to +7 expected")
        self.added = levels - levels[7]

    def current(self, code):
        if not -7 <= code <= 7:
            raise ValueError(f"caldac code {code} outside -7 to +7")
        return float(self.added[code + 7])


def read_log(text):
    rows = re.findall(r"^\"?caldac_levels_ua: ([^\"]*)\"?$", text, re.M)
    if len(rows) != 1:
        raise ValueError(f"{len(rows)} caldac level lines in the log, one expected")
    levels = [float(word) for word in rows[0].split()]
    cell = re.findall(r"^i_load_ua = (\S+)$", text, re.M)
    if len(cell) != 1:
        raise ValueError("no unary cell current in the log")
    return np.array(levels), float(cell[0])


def trim_residual_lsb(levels, i_cell):
    dac = LevelTable(levels)
    errors = np.arange(-TRIM_RANGE_UA, TRIM_RANGE_UA + SWEEP_STEP_UA / 2, SWEEP_STEP_UA)
    worst = 0.0
    for start in range(0, errors.size, UNARY):
        chunk = errors[start:start + UNARY]
        cells = np.full(UNARY, i_cell)
        cells[:chunk.size] += chunk
        result = calibrate(i_cell, i_cell, dac, list(cells), [dac] * UNARY, 0.0)
        target = i_cell + dac.current(result.codes[-1])
        left = [cells[j] + dac.current(result.codes[j]) - target for j in range(chunk.size)]
        worst = max(worst, float(np.max(np.abs(left))))
    return worst / (i_cell / 16)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    levels, i_cell = read_log((run / "run.log").read_text())
    print(f"model_trim_residual_lsb = {trim_residual_lsb(levels, i_cell):.4f}")


if __name__ == "__main__":
    main()
