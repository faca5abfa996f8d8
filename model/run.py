"""Yield of the calibrated DAC over many dies a corner (make model).

Usage: python3 -m model.run [--runs FOLDER ...] [--dies N] [--seed S] [--out build/model]

Each corner's dies are drawn from its parameters (model/params.py), calibrated by the search
with the comparator's noise on every compare, and judged before and after, then once more
after a change from one end of -40 to 85 C to the other with the codes kept (R3-13).
"""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

from model import batch, die, params
from model.linearity import inl_dnl_rows, transfers
from model.spectrum import sfdr_dbc

DEFAULT_RUNS = "build/signoff/nepdac"
INL_LIMIT = 0.5
INL_STRETCH = 0.3
DNL_LIMIT = 0.4
SFDR_STRETCH = 60
LEAST_DIES = 2000

# make drift's record on samples 1 to 5 (doc/notes/drift.md, 2026-12-20, the design before the
# cascoded bias mirror): the worst INL and DNL after the move, each direction
DRIFT_RECORD = {
    "tt": {"to_hot": (0.4018, 0.3596), "to_cold": (0.3504, 0.3145)},
    "ss_cold": {"to_hot": (0.3392, 0.3137), "to_cold": (0.3519, 0.3371)},
}
DRIFT_RECORD_RUN = "make drift, samples 1 to 5, 2026-12-20 (doc/notes/drift.md)"


def linearity(die_, unary):
    """Worst INL and DNL of each die, and its levels."""
    levels = transfers(die_.binary, unary)
    _, _, inl, dnl = inl_dnl_rows(levels)
    return inl, dnl, levels


def noise(parameters, rng, count):
    return parameters.noise_ua * rng.standard_normal((count, batch.TRIMS * batch.COMPARES))


def sfdr(levels):
    return np.array([sfdr_dbc(row) for row in levels])


def drift(parameters, mismatch, caldac, trip, rng, to_hot):
    """Calibrate at one end of -40 to 85 C, then read at the other with the same codes."""
    corner = parameters.corner
    own_unit, own_split = params.GM_ID[corner]["unit"][0], params.GM_ID[corner]["split"][0]
    ends = {}
    for end, index in (("cold", 1), ("hot", 2)):
        unit = params.GM_ID[corner]["unit"][index] / own_unit
        split = params.GM_ID[corner]["split"][index] / own_split
        # the bench prints the systematic drift's size alone: the unary cells move up to hot
        shift = parameters.drift_systematic_ua if end == "hot" else 0.0
        ends[end] = die.currents(parameters, die.scaled(mismatch, unit, split, shift), caldac, trip)
    start, end = (ends["cold"], ends["hot"]) if to_hot else (ends["hot"], ends["cold"])
    result = batch.calibrate_dies(start, noise(parameters, rng, len(start)))
    inl, dnl, _ = linearity(end, batch.corrected_unary(end, result.codes))
    return inl, dnl


def corner_run(parameters, count, seed):
    rng = np.random.default_rng([seed, params.CORNERS.index(parameters.corner)])
    mismatch = die.draw_mismatch(parameters, rng, count)
    caldac = die.draw_caldacs(parameters, rng, count)
    trip = die.draw_trip(parameters, rng, count)
    dies = die.currents(parameters, mismatch, caldac, trip)

    inl_pre, dnl_pre, levels_pre = linearity(dies, dies.unary)
    result = batch.calibrate_dies(dies, noise(parameters, rng, count))
    inl_post, dnl_post, levels_post = linearity(dies, batch.corrected_unary(dies, result.codes))
    out = {
        "inl_pre": inl_pre, "dnl_pre": dnl_pre, "inl_post": inl_post, "dnl_post": dnl_post,
        "codes": result.codes, "range_flags": result.range_flags,
        "sfdr_pre": sfdr(levels_pre), "sfdr_post": sfdr(levels_post),
        "common_err_ua": dies.unary.mean(axis=1) - dies.reference,
        "temp_err_ua": dies.temp - dies.reference,
    }
    for name, to_hot in (("to_hot", True), ("to_cold", False)):
        out[f"inl_{name}"], out[f"dnl_{name}"] = drift(parameters, mismatch, caldac, trip, rng, to_hot)
    return out


def share(values, limit):
    return float(np.mean(values <= limit))


def spread_line(name, values):
    return f"{name:<30} {np.median(values):8.4f} {np.percentile(values, 99):8.4f} {values.max():8.4f}"


def report(parameters, out, count):
    p, t = parameters, parameters.transistors
    lines = [f"## {p.corner}", "", "Parameters (uA, relative spreads as sigma):"]
    rows = [
        ("LSB", f"{p.lsb_ua:.4f} uA, sigma {p.lsb_sigma_ua:.4f} uA", p.sources["lsb"]),
        ("unary, master, temp sigma", f"{100 * p.unary_sigma.value:.3f} %", p.unary_sigma.source),
        ("unary systematic", f"{100 * p.unary_systematic:+.4f} %", p.sources["systematic"]),
        ("temp systematic", f"{100 * p.temp_systematic:+.4f} %", p.sources["systematic"]),
        ("binary, dummy fractions x16", " ".join(f"{16 * f:.4f}" for f in p.fractions),
         p.sources["systematic"]),
        ("split branch sigma", f"{100 * p.split_sigma.value:.3f} %", p.split_sigma.source),
        ("caldac sink bits", " ".join(f"{w:.4f}" for w in p.sink_ua) + " uA", p.sources["caldac"]),
        ("caldac source bits", " ".join(f"{w:.4f}" for w in p.source_ua) + " uA",
         p.sources["caldac"]),
        ("sink unit sigma", f"{100 * p.sink_unit_sigma.value:.3f} %", p.sink_unit_sigma.source),
        ("source unit sigma", f"{100 * p.source_unit_sigma.value:.3f} %",
         p.source_unit_sigma.source),
        ("trip", f"{p.trip_ua:+.4f} uA, sigma {p.trip_sigma.value:.4f} uA",
         p.sources["cmp"] + "; " + p.trip_sigma.source),
        ("noise (estimate)", f"{p.noise_ua:.4f} uA rms a compare", p.sources["cmp"]),
        ("systematic drift -40 to 85 C", f"{p.drift_systematic_ua:.4f} uA",
         p.sources["systematic"] + ", ratio_drift_ua; its sign is not printed, taken upward to 85 C"),
        ("gm/id unit, split (own, -40, 85 C)",
         " ".join(f"{g:.3f}" for g in params.GM_ID[p.corner]["unit"]) + "; "
         + " ".join(f"{g:.3f}" for g in params.GM_ID[p.corner]["split"]), params.GM_ID_RUN),
    ]
    for name, value, source in rows:
        lines.append(f"  {name:<34} {value:<34} {source}")
    lines.append("")
    lines.append(f"Checks against the benches (model over {count} dies, rms; bench, rms of its samples):")
    for name, key, printed in (("common unary error", "common_err_ua", "ratio_common_err_ua"),
                               ("temp against master", "temp_err_ua", "temp_err_ua")):
        at, values = p.checks[printed]
        lines.append(f"  {name:<34} model {np.sqrt(np.mean(out[key] ** 2)):.3f} uA, "
                     f"cells {at} {np.sqrt(np.mean(values ** 2)):.3f} uA over {values.size} samples")
    at, worst = p.checks["caldac_superposition_ua"]
    lines.append(f"  {'caldac bits add up':<34} largest miss {worst:.4f} uA (calpath {p.corner} and {at})")
    lines.append("")
    lines.append(f"Linearity over {count} dies (LSB)      median      p99    worst")
    for name in ("inl_pre", "inl_post", "dnl_pre", "dnl_post"):
        label = name.replace("_pre", " before calibration").replace("_post", " after calibration")
        lines.append("  " + spread_line(label.upper()[:3] + label[3:], out[name]))
    lines.append("")
    lines.append("Yield (share of dies)                  before    after")
    for label, key, limit in ((f"INL at most {INL_LIMIT} LSB", "inl", INL_LIMIT),
                              (f"INL at most {INL_STRETCH} LSB", "inl", INL_STRETCH),
                              (f"DNL at most {DNL_LIMIT} LSB", "dnl", DNL_LIMIT)):
        lines.append(f"  {label:<36} {share(out[key + '_pre'], limit):7.4f}  "
                     f"{share(out[key + '_post'], limit):7.4f}")
    both = np.mean((out["inl_post"] <= INL_LIMIT) & (out["dnl_post"] <= DNL_LIMIT))
    lines.append(f"  {'INL and DNL both within limits':<36} {'':7}  {both:7.4f}")
    flagged = out["range_flags"].any(axis=1)
    lines.append(f"  {'a code at its range end (flag)':<36} {'':7}  {flagged.mean():7.4f}  "
                 f"(temp {out['range_flags'][:, -1].mean():.4f})")
    lines.append("")
    lines.append(f"SFDR, tone 409/4096 (dBc)        median    worst")
    lines.append(f"  {'before calibration':<28} {np.median(out['sfdr_pre']):8.2f} {out['sfdr_pre'].min():8.2f}")
    lines.append(f"  {'after calibration':<28} {np.median(out['sfdr_post']):8.2f} {out['sfdr_post'].min():8.2f}")
    lines.append(f"  share of dies at {SFDR_STRETCH} dBc or more after calibration: "
                 f"{np.mean(out['sfdr_post'] >= SFDR_STRETCH):.4f}")
    lines.append("")
    lines.append("After a temperature change with the codes kept (LSB): model median, p99, yield; "
                 + DRIFT_RECORD_RUN + ", worst")
    for name, words in (("to_hot", "calibrated at -40 C, read at 85 C"),
                        ("to_cold", "calibrated at 85 C, read at -40 C")):
        inl, dnl = out[f"inl_{name}"], out[f"dnl_{name}"]
        record = DRIFT_RECORD.get(p.corner, {}).get(name)
        recorded = f"INL {record[0]:.4f}, DNL {record[1]:.4f}" if record else "not run at this corner"
        lines.append(f"  {words}: INL {np.median(inl):.4f} {np.percentile(inl, 99):.4f} "
                     f"{share(inl, INL_LIMIT):.4f}; DNL {np.median(dnl):.4f} {np.percentile(dnl, 99):.4f} "
                     f"{share(dnl, DNL_LIMIT):.4f}; make drift {recorded}")
    lines.append("")
    samples = ", ".join(str(n) for n in t["samples"])
    lines.append(f"Transistors, cal bench on samples {samples} (each sample a die):")
    for name in ("inl_pre_lsb", "inl_lsb", "dnl_pre_lsb", "dnl_lsb", "lsb_ua"):
        values = t[name]
        lines.append(f"  {name:<14} {values.min():.4f} to {values.max():.4f}")
    lines.append(f"  {'range_flag':<14} {int(t['range_flag'].sum())} of {t['range_flag'].size}")
    return lines


SUMMARY_HEADER = [
    "| Corner | INL before, median / p99 | INL after | DNL before | DNL after | Yield INL 0.5 | "
    "INL 0.3 | DNL 0.4 | Range flag | SFDR after, median / worst (dBc) | -40 to 85 C, INL / DNL p99 | "
    "85 to -40 C, INL / DNL p99 |",
    "|---|---|---|---|---|---|---|---|---|---|---|---|",
]


def summary_row(corner, out):
    def pair(name):
        return f"{np.median(out[name]):.3f} / {np.percentile(out[name], 99):.3f}"
    flagged = out["range_flags"].any(axis=1).mean()
    return (f"| {corner} | {pair('inl_pre')} | {pair('inl_post')} | {pair('dnl_pre')} | "
            f"{pair('dnl_post')} | {share(out['inl_post'], INL_LIMIT):.4f} | "
            f"{share(out['inl_post'], INL_STRETCH):.4f} | {share(out['dnl_post'], DNL_LIMIT):.4f} | "
            f"{flagged:.4f} | {np.median(out['sfdr_post']):.1f} / {out['sfdr_post'].min():.1f} | "
            f"{np.percentile(out['inl_to_hot'], 99):.3f} / {np.percentile(out['dnl_to_hot'], 99):.3f} | "
            f"{np.percentile(out['inl_to_cold'], 99):.3f} / {np.percentile(out['dnl_to_cold'], 99):.3f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", nargs="+", default=[DEFAULT_RUNS],
                        help="signoff run folders; a bench is read from the first that holds it")
    parser.add_argument("--dies", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--corners", nargs="+", default=list(params.CORNERS))
    parser.add_argument("--out", default="build/model")
    args = parser.parse_args(argv)
    if args.dies < LEAST_DIES:
        parser.error(f"at least {LEAST_DIES} dies a corner")

    started = time.process_time()
    try:
        corners = [params.load(args.runs, corner) for corner in args.corners]
    except params.ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    lines = ["# nepdac model: yield over dies drawn from the block benches", "",
             f"Run folders: {', '.join(str(Path(folder)) for folder in args.runs)}",
             f"Dies: {args.dies} a corner, numpy default_rng([{args.seed}, corner index]). "
             "Comparator noise is an estimate from .noise. INL and DNL are end-point.", ""]
    arrays = {}
    summary = ["## Summary (model, end-point, LSB; yields after calibration)", ""] + SUMMARY_HEADER
    for parameters in corners:
        out = corner_run(parameters, args.dies, args.seed)
        lines += report(parameters, out, args.dies) + [""]
        summary.append(summary_row(parameters.corner, out))
        arrays.update({f"{parameters.corner}_{name}": value for name, value in out.items()})
    lines += summary + [""]
    lines.append(f"CPU time: {time.process_time() - started:.1f} s")

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines) + "\n"
    (folder / "model.txt").write_text(text)
    np.savez(folder / "model.npz", **arrays)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
