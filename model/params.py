"""Parameters of the model at one corner, from the block benches' runs of the specification.

A run folder is what `signoff run` or `signoff sim --out` leaves: spec/values.csv and, for each
bench, spec/BENCH/CORNER/run.log (the nominal run) and spec/BENCH/CORNER_sample_N/run.log (the
mismatch samples); a post script's figures are in post.log beside it, and a command bench's
(cal) in command.log. Currents are in uA and mismatch errors are relative. Where a bench ran
its samples at tt alone, a spread is carried to the other corner by Pelgrom's law at that
corner's gm/id (sigma of dI/I = gm/id * sigma of dVth), and the source of every figure is kept
for the output.
"""
import csv
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
REFERENCE_CORNER = "tt"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)

BRANCHES = np.array([1, 2, 4, 8, 1])  # split branches of b0 to b3 and the dummy
UNITS = np.array([1, 2, 4])            # caldac units of the bits 1, 2 and 4

# gm/id at the corner's own temperature, -40 c and 85 c, from `make model-gmid` (the
# unit_gmid bench on the schematic, tt, ss_cold and ff_hot, 2026-12-21)
GM_ID = {
    "tt": {"unit": (9.006, 10.748, 8.0164), "split": (8.5453, 10.077, 7.6368),
           "sink": (13.022, 15.211, 11.817), "source": (4.9948, 5.9311, 4.455)},
    "ss_cold": {"unit": (10.592, 10.592, 7.8601), "split": (9.8578, 9.8578, 7.4179),
                "sink": (14.942, 14.942, 11.569), "source": (6.065, 6.065, 4.5311)},
    "ff_hot": {"unit": (8.1395, 10.89, 8.1395), "split": (7.7718, 10.246, 7.7718),
               "sink": (12.036, 15.437, 12.036), "source": (4.3194, 5.6727, 4.3194)},
}
GM_ID_RUN = "make model-gmid, unit_gmid bench on the schematic, 2026-12-21"


class ParameterError(ValueError):
    """A run folder, a run or a figure that the model needs is missing or unreadable."""


class Figures(dict):
    """The "name = number" lines of a log. A name whose value does not read as a finite number
    fails when it is asked for, so a garbled line that nothing needs is let be."""

    def __init__(self, text, where):
        super().__init__()
        self.where = where
        for name, value in FIGURE.findall(text):
            try:
                number = float(value)
            except ValueError:
                number = None
            self[name] = number if number is not None and np.isfinite(number) else value

    def __getitem__(self, name):
        if name not in self:
            raise ParameterError(f"{self.where}: {name} not printed")
        value = super().__getitem__(name)
        if isinstance(value, str):
            raise ParameterError(f"{self.where}: {name} = {value} is not a finite number")
        return value

    def need(self, names):
        for name in names:
            self[name]
        return self


def printed_vector(text, name, count, where):
    """The first count values of a vector that ngspice's print lists against its plot's scale."""
    header = re.search(rf"^Index\s+\S+\s+{name}\s*$", text, re.MULTILINE)
    if header is None:
        raise ParameterError(f"{where}: no listing of {name}")
    values = []
    for line in text[header.end():].splitlines():
        fields = line.split()
        if not fields or set(fields[0]) == {"-"}:
            continue
        if len(fields) != 3 or fields[0] != str(len(values)):
            break
        values.append(float(fields[2]))
        if len(values) == count:
            return np.array(values)
    raise ParameterError(f"{where}: {name} lists {len(values)} values, expected {count}")


@dataclass
class Run:
    """One bench's run logs in a run folder."""

    folder: Path
    bench: str

    @property
    def path(self):
        return self.folder / "spec" / self.bench

    def exists(self):
        return self.path.is_dir()

    def holds(self, corner):
        return (self.path / corner).is_dir() or bool(self.samples(corner))

    def samples(self, corner):
        numbers = []
        for entry in self.path.glob(f"{corner}_sample_*"):
            tail = entry.name[len(corner) + len("_sample_"):]
            if tail.isdigit():
                numbers.append(int(tail))
        return sorted(numbers)

    def text(self, corner, sample=None, log="run.log"):
        name = corner if sample is None else f"{corner}_sample_{sample}"
        path = self.path / name / log
        if not path.is_file():
            raise ParameterError(f"missing {path}")
        return path.read_text(errors="replace")

    def figures(self, corner, sample=None, log="run.log", names=()):
        where = f"{self.bench} {corner}" + ("" if sample is None else f" sample {sample}")
        return Figures(self.text(corner, sample, log), where).need(names)


class RunFolders:
    """Benches looked up in one or more run folders, the first that holds a bench wins."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]
        if not self.folders:
            raise ParameterError("no run folder given")
        for folder in self.folders:
            check_values(folder)

    def run(self, bench, corner=None):
        """The first folder with runs of bench at corner, else the first with runs of bench."""
        held = [Run(folder, bench) for folder in self.folders if Run(folder, bench).exists()]
        for run in held:
            if corner is None or run.holds(corner):
                return run
        if held:
            return held[0]
        names = ", ".join(str(folder) for folder in self.folders)
        raise ParameterError(f"no runs of the {bench} bench in {names}")


def check_values(folder):
    """values.csv marks a folder that signoff wrote; its header and numbers must read."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ParameterError(f"missing {path}")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        raise ParameterError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    for row in rows[1:]:
        if len(row) != len(VALUES_HEADER):
            raise ParameterError(f"{path}: garbled row {row}")
        if row[2] != "":
            try:
                float(row[2])
            except ValueError:
                raise ParameterError(f"{path}: garbled value in row {row}") from None
    return len(rows) - 1


def pelgrom_scale(corner, device):
    """Factor from a spread at the reference corner to the same spread at corner."""
    return GM_ID[corner][device][0] / GM_ID[REFERENCE_CORNER][device][0]


def temperature_scale(corner, device, to_hot):
    """Factor on a mismatch error from -40 c to 85 c (to_hot) or back, at corner's process."""
    _, cold, hot = GM_ID[corner][device]
    return hot / cold if to_hot else cold / hot


def caldac_weights(steps):
    """Bit weights (sink 1, 2, 4 and source 1, 2, 4) from the 14 steps of codes -7 to +7."""
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (14,):
        raise ParameterError("a caldac sweep has 14 steps")
    above = np.cumsum(steps[7:])          # code +k against code 0
    below = np.cumsum(steps[6::-1])       # code 0 against code -k
    sink = above[UNITS - 1]
    source = below[UNITS - 1]
    return sink, source


def superposition_error(steps):
    """Largest difference between a code's current and the sum of its bits' weights."""
    steps = np.asarray(steps, dtype=float)
    sink, source = caldac_weights(steps)
    above = np.cumsum(steps[7:])
    below = np.cumsum(steps[6::-1])
    worst = 0.0
    for code in range(1, 8):
        bits = (code >> np.arange(3)) & 1
        worst = max(worst, abs(above[code - 1] - bits @ sink), abs(below[code - 1] - bits @ source))
    return worst


@dataclass
class Spread:
    """A statistic over mismatch samples with the words that say where it came from."""

    value: float
    source: str


@dataclass
class CornerParameters:
    corner: str
    lsb_ua: float
    lsb_sigma_ua: float
    unary_sigma: Spread
    unary_systematic: float
    temp_systematic: float
    fractions: np.ndarray
    split_sigma: Spread
    sink_ua: np.ndarray
    source_ua: np.ndarray
    sink_unit_sigma: Spread
    source_unit_sigma: Spread
    trip_ua: float
    trip_sigma: Spread
    noise_ua: float
    drift_systematic_ua: float
    transistors: dict
    checks: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)


def sample_statistic(run, corner, measure, device, what, name):
    """measure(run, corner, samples) at corner's own samples, else at tt's scaled by gm/id."""
    samples = run.samples(corner)
    if len(samples) >= 2:
        value = measure(run, corner, samples)
        return Spread(value, f"{what}, {run.bench} {corner} samples {span(samples)} ({run.folder})")
    reference = run.samples(REFERENCE_CORNER)
    if len(reference) < 2:
        raise ParameterError(f"{run.bench}: fewer than two samples at {corner} and at "
                             f"{REFERENCE_CORNER} for {name}")
    scale = pelgrom_scale(corner, device)
    value = measure(run, REFERENCE_CORNER, reference) * scale
    return Spread(value, f"{what}, {run.bench} {REFERENCE_CORNER} samples {span(reference)} "
                         f"({run.folder}) times {scale:.4f}, the {device} gm/id of {corner} over "
                         f"{REFERENCE_CORNER}'s ({GM_ID_RUN})")


def span(samples):
    return f"{samples[0]} to {samples[-1]}" if samples == list(range(samples[0], samples[-1] + 1)) \
        else ", ".join(str(number) for number in samples)


def unary_sigma(run, corner, samples):
    """sigma/mean of the 15 unary cells within a die, rms over the dies."""
    values = [run.figures(corner, n, names=["unary_sigma_pct"])["unary_sigma_pct"] for n in samples]
    return float(np.sqrt(np.mean(np.square(values)))) / 100


def binary_ratios(found):
    names = ["ratio_b0_ideal", "ratio_b1_ideal", "ratio_b2_ideal", "ratio_b3_ideal", "ratio_d1_ideal"]
    return np.array([found[name] for name in names])


def split_sigma(run, corner, samples):
    """One split branch's sigma: a group of n of 16 branches errs by sigma^2 (1/n - 1/16)."""
    nominal = binary_ratios(run.figures(corner))
    terms = []
    for n in samples:
        ratios = binary_ratios(run.figures(corner, n))
        error = ratios / nominal - 1
        terms.append(error ** 2 / (1 / BRANCHES - 1 / 16))
    return float(np.sqrt(np.mean(terms)))


def caldac_steps(run, corner, sample=None):
    where = f"calpath {corner}" + ("" if sample is None else f" sample {sample}")
    return printed_vector(run.text(corner, sample), "steps", 14, where)


def caldac_samples(run, corner, samples):
    """Bit weights of each sample's caldac: (samples, 2, 3), sinking then sourcing."""
    return np.array([caldac_weights(caldac_steps(run, corner, n)) for n in samples])


def caldac_mean(side):
    """A bit's weight at the corner: calpath runs its samples alone, so their mean."""
    def measure(run, corner, samples):
        return caldac_samples(run, corner, samples)[:, side].mean(axis=0)
    return measure


def unit_sigma(side):
    """sigma of one caldac unit: a bit of u units errs by sigma/sqrt(u), pooled over the bits
    of the samples about their mean."""
    def measure(run, corner, samples):
        weights = caldac_samples(run, corner, samples)[:, side]
        error = weights / weights.mean(axis=0) - 1
        return float(np.sqrt(np.sum(error ** 2 * UNITS) / ((len(samples) - 1) * UNITS.size)))
    return measure


# the caldac's step moves with the corner through its bias, which no gm/id ratio gives; the
# ratio of each side's mean bit weight at the corner to tt's over samples 1 to 5 is typed here
# from the model_blocks run (signoff sim ... calpath --corner tt,ss_cold,ff_hot --samples 5,
# 2026-12-21), for a run folder whose calpath samples are at tt alone
CALDAC_SCALE = {"tt": (1.0, 1.0), "ss_cold": (0.9885, 0.9812), "ff_hot": (1.0178, 1.007)}
CALDAC_SCALE_RUN = "calpath on samples 1 to 5 at each corner, 2026-12-21"


def caldac_nominal(run, corner):
    """Mean bit weights (sink, source) at corner and the words that say where they came from."""
    samples = run.samples(corner)
    if len(samples) >= 2:
        weights = caldac_samples(run, corner, samples).mean(axis=0)
        return weights[0], weights[1], (f"mean of calpath {corner} samples {span(samples)} "
                                        f"({run.folder})")
    reference = run.samples(REFERENCE_CORNER)
    scale = CALDAC_SCALE[corner]
    if len(reference) < 2 or scale is None:
        raise ParameterError(f"calpath: fewer than two samples at {corner} and no scale from "
                             f"{REFERENCE_CORNER}")
    weights = caldac_samples(run, REFERENCE_CORNER, reference).mean(axis=0)
    return (weights[0] * scale[0], weights[1] * scale[1],
            f"mean of calpath {REFERENCE_CORNER} samples {span(reference)} ({run.folder}) times "
            f"{scale[0]:.4f} sinking and {scale[1]:.4f} sourcing ({CALDAC_SCALE_RUN})")


def trip_sigma(run, corner, samples):
    values = [run.figures(corner, n, names=["trip_ua"])["trip_ua"] for n in samples]
    return float(np.std(values, ddof=1))


def transistor_figures(run, corner):
    """The cal bench's own figures at corner, for the output beside the model's."""
    samples = run.samples(corner)
    if not samples:
        raise ParameterError(f"cal: no samples at {corner} in {run.folder}")
    names = ["inl_lsb", "dnl_lsb", "inl_pre_lsb", "dnl_pre_lsb", "lsb_ua", "range_flag"]
    table = {name: [] for name in names}
    for n in samples:
        found = run.figures(corner, n, log="command.log", names=names)
        for name in names:
            table[name].append(found[name])
    table = {name: np.array(values) for name, values in table.items()}
    table["samples"] = samples
    return table


def load(folders, corner):
    """Every parameter of corner, failing on any missing run or figure."""
    if corner not in GM_ID:
        raise ParameterError(f"no gm/id figures for corner {corner}")
    runs = RunFolders(folders)
    cells, calpath, cmp, cmp_trip, cal = (runs.run(name, corner) for name in
                                          ("cells", "calpath", "cmp", "cmp_trip", "cal"))
    sources = {}

    transistors = transistor_figures(cal, corner)
    lsb = transistors["lsb_ua"]
    if lsb.size < 2:
        raise ParameterError(f"cal: fewer than two samples at {corner} for the LSB's spread")
    sources["lsb"] = f"lsb_ua, cal {corner} samples {span(transistors['samples'])} ({cal.folder})"

    nominal = cells.figures(corner, names=["i_ref_ua", "ratio_mean_err_ua", "temp_err_ua",
                                           "ratio_drift_ua"])
    fractions = binary_ratios(nominal) * BRANCHES / 16
    sources["systematic"] = f"cells {corner}, nominal ({cells.folder})"

    sink, source, sources["caldac"] = caldac_nominal(calpath, corner)

    found = cmp.figures(corner, names=["noise_ua", "trip_ua"])
    sources["cmp"] = f"cmp {corner}, nominal, noise_ua an estimate from .noise ({cmp.folder})"

    parameters = CornerParameters(
        corner=corner,
        lsb_ua=float(lsb.mean()),
        lsb_sigma_ua=float(lsb.std(ddof=1)),
        unary_sigma=sample_statistic(cells, corner, unary_sigma, "unit", "unary_sigma_pct",
                                     "the unary sigma"),
        unary_systematic=nominal["ratio_mean_err_ua"] / nominal["i_ref_ua"],
        temp_systematic=nominal["temp_err_ua"] / nominal["i_ref_ua"],
        fractions=fractions,
        split_sigma=sample_statistic(cells, corner, split_sigma, "split", "binary ratios",
                                     "the split sigma"),
        sink_ua=sink,
        source_ua=source,
        sink_unit_sigma=sample_statistic(calpath, corner, unit_sigma(0), "sink", "caldac steps",
                                         "the sinking unit's sigma"),
        source_unit_sigma=sample_statistic(calpath, corner, unit_sigma(1), "source",
                                           "caldac steps", "the sourcing unit's sigma"),
        trip_ua=found["trip_ua"],
        trip_sigma=trip_spread(cmp_trip, corner),
        noise_ua=found["noise_ua"],
        drift_systematic_ua=nominal["ratio_drift_ua"],
        transistors=transistors,
        sources=sources,
    )
    parameters.checks = checks(cells, calpath, corner)
    return parameters


# the comparator's trip is set by its mirror and latch together, so no one device's gm/id
# carries it between corners; the ratio of the spreads that cmp_trip gave on samples 1 to 30
# of each corner, on the fixture with the array's own source and cell, is typed here (signoff
# sim ... cmp_trip --corner tt,ss_cold,ff_hot, 2026-12-21: 0.1626, 0.1615 and 0.1689 uA)
TRIP_SCALE = {"tt": 1.0, "ss_cold": 0.993, "ff_hot": 1.039}
TRIP_SCALE_RUN = "cmp_trip on samples 1 to 30 at each corner, real-cell fixture, 2026-12-21"


def trip_spread(run, corner):
    samples = run.samples(corner)
    if len(samples) >= 2:
        return Spread(trip_sigma(run, corner, samples),
                      f"trip_ua, cmp_trip {corner} samples {span(samples)} ({run.folder})")
    reference = run.samples(REFERENCE_CORNER)
    scale = TRIP_SCALE[corner]
    if len(reference) < 2 or scale is None:
        raise ParameterError(f"cmp_trip: no samples at {corner} and no scale from "
                             f"{REFERENCE_CORNER}")
    return Spread(trip_sigma(run, REFERENCE_CORNER, reference) * scale,
                  f"trip_ua, cmp_trip {REFERENCE_CORNER} samples {span(reference)} "
                  f"({run.folder}) times {scale:.3f} ({TRIP_SCALE_RUN})")


def checks(cells, calpath, corner):
    """Figures that the draws should reproduce, printed beside the model's own."""
    out = {}
    samples = cells.samples(corner) or cells.samples(REFERENCE_CORNER)
    at = corner if cells.samples(corner) else REFERENCE_CORNER
    common = [cells.figures(at, n, names=["ratio_common_err_ua"])["ratio_common_err_ua"]
              for n in samples]
    temp = [cells.figures(at, n, names=["temp_err_ua"])["temp_err_ua"] for n in samples]
    out["ratio_common_err_ua"] = (at, np.array(common))
    out["temp_err_ua"] = (at, np.array(temp))
    at = corner if calpath.samples(corner) else REFERENCE_CORNER
    worst = max(superposition_error(caldac_steps(calpath, at, n)) for n in calpath.samples(at))
    out["caldac_superposition_ua"] = (at, worst)
    return out
