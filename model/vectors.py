"""Shared vectors of the search: dies and the codes and flags that model/search.py gives them.

Usage: python3 -m model.vectors tests/cases/search_vectors.txt [--runs FOLDER ...] [--seed S]

benches/ctrl_tb.sv runs the controller's calibration on each line and counts every code or
flag that differs. A line holds the reference and temp currents, the 15 unary currents, six
bit weights a CALDAC (sinking 1, 2, 4, then sourcing 1, 2, 4; unary 0 to 14, then the temp
source's), the comparator's trip, then 16 codes and 16 range flags (unary 0 to 14, then temp).
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from model import die, params, search

MARGIN_UA = 1e-6
DRAWN = 11          # dies a corner from the model's own draws
FIELDS = 2 + 15 + 16 * 6 + 1 + 16 + 16


def as_search_inputs(i_ref, i_temp, i_unary, sink, source):
    temp_dac = search.Caldac(sink[15], source[15])
    unary_dacs = [search.Caldac(sink[j], source[j]) for j in range(15)]
    return i_ref, i_temp, temp_dac, list(i_unary), unary_dacs


def solve(case):
    """The search's result, or None when a compare lies within MARGIN_UA of its trip."""
    i_ref, i_temp, i_unary, sink, source, trip = case
    result = search.calibrate(*as_search_inputs(i_ref, i_temp, i_unary, sink, source), trip)
    if any(abs(difference - trip) <= MARGIN_UA for _, _, difference, _ in result.decisions):
        return None
    return result


def drawn_cases(parameters, rng, count):
    dies, _ = die.draw(parameters, rng, count)
    for k in range(count):
        yield (float(dies.reference[k]), float(dies.temp[k]), dies.unary[k].copy(),
               dies.sink[k].copy(), dies.source[k].copy(), float(dies.trip[k]))


def edge_cases(parameters, rng):
    """Dies at the ends of the range: unary cells spread over -8 to +8 steps of the trimmed
    temp, the temp source 6.6 and 7.6 steps either side of the reference, uneven bits."""
    base = next(drawn_cases(parameters, rng, 1))
    i_ref, i_temp, _, sink, source, trip = base
    for offset in (7.6, -7.6, 6.6, -6.6):
        i_temp_edge = i_ref - trip + offset * float(np.mean(sink[15] / search.BITS))
        spread = np.linspace(-8.2, 8.2, 15) + rng.uniform(-0.3, 0.3, 15)
        result = search.calibrate(*as_search_inputs(i_ref, i_temp_edge, np.full(15, i_ref), sink,
                                                    source), trip)
        cala = i_temp_edge + search.Caldac(sink[15], source[15]).current(result.codes[15])
        yield (i_ref, i_temp_edge, cala + trip + spread, sink, source, trip)
    for scale in (0.6, 1.45):
        uneven = rng.uniform(0.8, 1.2, sink.shape)
        yield (i_ref, i_temp, i_ref + rng.uniform(-8, 8, 15), sink * scale * uneven,
               source * scale / uneven, trip)


def jittered(case, rng):
    i_ref, i_temp, i_unary, sink, source, trip = case
    return (i_ref, i_temp + rng.uniform(-0.01, 0.01), i_unary + rng.uniform(-0.01, 0.01, 15),
            sink, source, trip)


def line(case, result):
    i_ref, i_temp, i_unary, sink, source, trip = case
    weights = np.concatenate([sink, source], axis=1).ravel()
    numbers = [i_ref, i_temp, *i_unary, *weights, trip]
    text = " ".join(repr(float(value)) for value in numbers)
    codes = " ".join(str(code) for code in result.codes)
    flags = " ".join(str(int(flag)) for flag in result.range_flags)
    return f"{text} {codes} {flags}"


def generate(folders, seed):
    rng = np.random.default_rng(seed)
    lines = []
    for corner in params.CORNERS:
        parameters = params.load(folders, corner)
        for case in list(drawn_cases(parameters, rng, DRAWN)) + list(edge_cases(parameters, rng)):
            result = solve(case)
            while result is None:
                case = jittered(case, rng)
                result = solve(case)
            lines.append(line(case, result))
    return lines


def read(path):
    """The cases and expected codes and flags of a vectors file."""
    cases = []
    for number, text in enumerate(Path(path).read_text().splitlines(), 1):
        if text.startswith("#") or not text.strip():
            continue
        fields = text.split()
        if len(fields) != FIELDS:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {FIELDS}")
        values = [float(field) for field in fields[:FIELDS - 32]]
        weights = np.array(values[17:17 + 96]).reshape(16, 6)
        case = (values[0], values[1], np.array(values[2:17]), weights[:, :3], weights[:, 3:],
                values[113])
        codes = [int(field) for field in fields[FIELDS - 32:FIELDS - 16]]
        flags = [bool(int(field)) for field in fields[FIELDS - 16:]]
        cases.append((case, codes, flags))
    if not cases:
        raise ValueError(f"{path}: no vectors")
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("path")
    parser.add_argument("--runs", nargs="+", default=["build/signoff/nepdac"])
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        lines = generate(args.runs, args.seed)
    except params.ParameterError as error:
        print(f"vectors: {error}", file=sys.stderr)
        return 1
    header = [
        f"# generated by python3 -m model.vectors (model/vectors.py), seed {args.seed}, from the "
        f"model's draws at {', '.join(params.CORNERS)} and dies at the range's ends; "
        f"parameters from {' '.join(args.runs)}",
        "# i_ref i_temp i_unary[0..14] then per caldac (unary 0..14, temp) sink 1 2 4 source 1 2 4,"
        " trip (uA), codes[0..15], range flags[0..15]; out = calb - cala > trip",
    ]
    Path(args.path).parent.mkdir(parents=True, exist_ok=True)
    Path(args.path).write_text("\n".join(header + lines) + "\n")
    print(f"wrote {len(lines)} vectors to {args.path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
