"""The datasheet, doc/datasheet.md, and its plots, from CI's signoff run and the model's run.

Usage: datasheet.py [--run build/signoff/nepdac] [--model build/model] [--out doc]

Every figure comes from a run folder: signoff's spec/values.csv and report.json, the `cal`,
`step` and `wake` benches' run folders, and `make model`'s results. The run must be
of the files in this clone (report.json's input hashes are checked), and a missing folder,
file or section stops the script.
"""
import argparse
import csv
import datetime
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import plan  # noqa: E402
from benches.waves import load  # noqa: E402
from model.search import _trim  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LSB_UA = 4.0
DPI = 80

PINS = [
    ("VDD, VSS", "supply", "1.62 to 1.98 V; VSS also taps the substrate"),
    ("IREF", "input, analog", "8 uA into the pin from an external reference that adds at most {c_iref} on IREF (the wake's figures hold to that); every current is a copy of it"),
    ("IOUTP, IOUTN", "output, analog", "complementary output currents, 0 to 1.02 mA, into 50 ohm and 1 pF to the load supply"),
    ("CLK", "input", "50 MHz; DIN is taken on a rising edge, launched on the falling edge after it and taken by the switch latches on the next rising edge"),
    ("DIN[7:0]", "input", "the code; 4 upper bits to 15 unary cells, 4 lower bits to the binary cells"),
    ("PD", "input", "power-down: the analog blocks off, the codes kept; wake in under 150 ns after it falls"),
    ("RST_N", "input", "asynchronous reset, active low: clears the codes"),
    ("CAL_START", "input", "a rising edge starts the calibration (6.85 us), refused within 10 cycles of PD falling"),
    ("CAL_DONE, CAL_BUSY, CAL_INCOMPLETE", "output", "calibration status; incomplete after an abort by PD or a new request"),
    ("RANGE_ANY", "output", "a trim reached +-7 in the last calibration"),
    ("WE, ADDR[3:0], WDATA[3:0]", "input", "code port: writes a 4-bit signed code (-7 to +7) into cell ADDR (0 to 14 unary, 15 the temp source)"),
    ("RDATA[3:0], RRANGE", "output", "code port: the code and range flag of cell ADDR"),
]

# what a bench's netlist holds, for the source column
LOGIC = {"ctrl": "logic simulation of the RTL", "reset": "logic simulation of the RTL",
         "flow": "OpenROAD run, sky130_fd_sc_hd"}
# the cal bench's figures of the model's calibration of the same die
SUPPLY_FIGURE = "supply.i_vdd_ma"
MODEL_FIGURES = {"cal.inl_err_lsb", "cal.inl_curve_err_lsb", "cal.codes_differ", "cal.sfdr_dbc"}


def iref_capacitance():
    """The capacitance that the `wake` deck puts on IREF beside its reference: the most that
    the operating conditions allow, so that the wake's figures hold for it."""
    found = re.findall(r"^ciref\s+iref\s+0\s+([0-9.]+)p\s*$", (ROOT / "benches/wake.sp").read_text(), re.M)
    if len(found) != 1:
        fail("benches/wake.sp: no single 'ciref iref 0 <n>p' line")
    return f"{found[0]} pF"


def fail(message):
    raise SystemExit(f"datasheet: {message}")


def read_rows():
    rows = []
    for name in ("nepdac.limits.toml", "nepdac.toml"):
        path = ROOT / "signoff" / name
        if not path.is_file():
            fail(f"no {path}")
        rows += tomllib.loads(path.read_text()).get("spec", [])
    if not rows:
        fail("no [[spec]] rows in signoff/")
    return rows


def read_run(run):
    report_path = run / "report.json"
    values_path = run / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            fail(f"no {path}: run `make test` (CI) first")
    report = json.loads(report_path.read_text())
    stale = []
    for name, digest in report.get("inputs", {}).items():
        path = ROOT / name
        if path.is_file() and hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.append(name)
    if stale:
        fail(f"the run in {run} is not of these files: {', '.join(sorted(stale)[:5])}")
    values = {}
    with values_path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                value = float(row["value"])
            except ValueError:
                fail(f"unreadable value in {values_path}: {row}")
            values.setdefault(row["row"], []).append((row["where"], value))
    items = {}
    for item in report.get("checks", {}).get("spec", {}).get("items", []):
        items[item["name"]] = item
    if not items:
        fail(f"no spec items in {report_path}")
    return report, values, items


def source(figure, run):
    bench = figure.split(".")[0]
    if bench in LOGIC:
        return LOGIC[bench]
    netlists = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        fail(f"no run folder of the bench {bench} in {run}")
    extracted = "extracted by Magic" in netlists[0].read_text()[:2000]
    kind = "extracted array, other blocks schematic" if extracted else "schematic"
    if figure == SUPPLY_FIGURE:
        return f"{kind}; controller from its cells' typical Liberty"
    return f"model against the transistors ({kind})" if figure in MODEL_FIGURES else kind


def supply_parts(run):
    """The supply bench's printed figures at tt: the core's pin and the controller's parts."""
    log = run / "spec" / "supply" / "tt" / "post.log"
    if not log.is_file():
        fail(f"no post log of the supply bench at tt in {run}")
    found = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
    names = ["i_core_ma", "ctrl_sequential_ua", "ctrl_combinational_ua", "ctrl_clock_ua",
             "ctrl_supply_ma", "i_vdd_ma"]
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"no {', '.join(missing)} in {log}")
    return {name: float(found[name]) for name in names}


def span(values, row):
    """The least and greatest figure of a row over its corners and temperatures."""
    entries = values.get(row)
    if not entries:
        fail(f"no figure of the row {row} in the run")
    numbers = [value for _, value in entries]
    return f"{number(min(numbers))} to {number(max(numbers))}"


def typical(entries):
    at_tt = [value for where, value in entries if where.startswith("tt")]
    pool = at_tt or [value for _, value in entries]
    return float(np.median(pool))


def number(value):
    return f"{value:.4g}"


def read_statuses(run):
    """signoff's own status of each row, by its about text, from spec/table.md."""
    path = run / "spec" / "table.md"
    if not path.is_file():
        fail(f"no {path}")
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            fail(f"unreadable line in {path}: {line}")
        statuses[cells[0]] = cells[7]
    return statuses


def status_of(row, statuses, items):
    if row["about"] not in statuses:
        fail(f"row {row['name']} is not in signoff's table")
    status = statuses[row["about"]]
    item = items.get(row["name"])
    if item is not None and item.get("pending"):
        status += "; listed in signoff/pending"
    return status


def rows_table(rows, values, items, statuses, run):
    lines = ["| Row | About | Limit | Min | Typ | Max | Unit | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        limit = []
        if "min" in row:
            limit.append(f"at least {row['min']}")
        if "max" in row:
            limit.append(f"at most {row['max']}")
        entries = values.get(name, [])
        status = status_of(row, statuses, items)
        if entries:
            numbers = [value for _, value in entries]
            cells = [number(min(numbers)), number(typical(entries)), number(max(numbers))]
            where = source(row["figure"], run)
        else:
            cells = ["", "", ""]
            where = "no figure"
        lines.append(f"| `{name}` | {row['about']} | {', '.join(limit) or 'reported'} | "
                     + " | ".join(cells) + f" | {row.get('unit', '')} | {where} | {status} |")
    return "\n".join(lines)


def cal_folders(run):
    folders = {corner: sorted((run / "spec" / "cal").glob(f"{corner}_sample_*")) for corner in CORNERS}
    if not all(folders.values()):
        fail(f"cal run folders missing in {run}/spec/cal")
    return folders


def linearity_table(run):
    lines = ["| Corner | INL before | INL after | DNL before | DNL after | LSB (uA) |",
             "|---|---|---|---|---|---|"]
    for corner, folders in cal_folders(run).items():
        stats = {key: [] for key in ("pre_inl", "post_inl", "pre_dnl", "post_dnl", "lsb")}
        for folder in folders:
            result = np.load(folder / "cal_result.npz")
            for key in ("pre_inl", "post_inl", "pre_dnl", "post_dnl"):
                stats[key].append(float(result[key]))
            stats["lsb"].append((result["post_binary"].sum() + result["post_unary"].sum()) / 255 * 1e6)
        span = {key: f"{min(v):.2f} to {max(v):.2f}" for key, v in stats.items()}
        lines.append(f"| {corner} ({len(folders)} samples) | {span['pre_inl']} | {span['post_inl']} | "
                     f"{span['pre_dnl']} | {span['post_dnl']} | {span['lsb']} |")
    return "\n".join(lines)


def plot_linearity(run, out):
    """The span over each corner's samples, before and after calibration."""
    folders = cal_folders(run)
    fig, axes = plt.subplots(2, 2, figsize=(8, 4.6), sharex="col", sharey="row")
    codes = np.arange(256)
    for column, tag, label in ((0, "pre", "before calibration"), (1, "post", "after calibration")):
        for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
            results = [np.load(folder / "cal_result.npz") for folder in folders[corner]]
            inl = np.array([result[f"{tag}_inl_curve"] for result in results])
            dnl = np.array([result[f"{tag}_dnl_curve"] for result in results])
            axes[0, column].fill_between(codes, inl.min(axis=0), inl.max(axis=0), color=colour,
                                         alpha=0.35, lw=0, label=f"{corner}, {len(results)} samples")
            axes[1, column].fill_between(codes[1:], dnl.min(axis=0), dnl.max(axis=0), color=colour,
                                         alpha=0.35, lw=0, step="mid")
        axes[0, column].set_title(label, fontsize=9)
        axes[1, column].set_xlabel("code")
    axes[0, 0].set_ylabel("INL (LSB)")
    axes[1, 0].set_ylabel("DNL (LSB)")
    for axis in axes.flat:
        axis.axhline(0, color="k", lw=0.4)
    axes[0, 0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def finish(fig, axis, out, xlabel, ylabel, title=None):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    if title:
        axis.set_title(title, fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def wave_folder(run, bench, corner="tt", temp=27):
    folder = run / "spec" / bench / f"{corner}_temp_{temp}"
    if not (folder / f"{bench}_wave.txt").is_file():
        fail(f"no {bench} waveform in {folder}")
    return folder


def plot_step(run, out):
    fig, axis = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        for temp in (-40, 85):
            wave = load(wave_folder(run, "step", corner, temp) / "step_wave.txt", ["time", "i_outp", "clk"])
            t = (wave["time"] - plan.STEP["edge"]) * 1e9
            keep = (t > -5) & (t < 15)
            axis.plot(t[keep], wave["i_outp"][keep] * 1e6, lw=0.7, label=f"{corner}, {temp} C")
    finish(fig, axis, out, "time from the update clock edge (ns)", "IOUTP (uA)", "127 to 128")


def plot_wake(run, out, c_iref):
    fig, axis = plt.subplots(figsize=(6, 3))
    columns = ["time", "i_outp", "pd", "rdata0", "rdata1", "rdata2", "rdata3"]
    for corner in CORNERS:
        for temp in (-40, 85):
            wave = load(wave_folder(run, "wake", corner, temp) / "wake_wave.txt", columns)
            high = wave["pd"] > 0.5 * wave["pd"].max()
            falls = np.flatnonzero(high[:-1] & ~high[1:])
            if falls.size == 0:
                fail(f"no PD fall in the wake run at {corner}, {temp} C")
            t = (wave["time"] - wave["time"][falls[0] + 1]) * 1e9
            keep = (t > -40) & (t < 200)
            axis.plot(t[keep], wave["i_outp"][keep] * 1e3, lw=0.7, label=f"{corner}, {temp} C")
    axis.axvline(0, color="k", lw=0.4)
    finish(fig, axis, out, "time from PD falling (ns)", "IOUTP (mA)",
           f"wake at full scale, codes +7 kept through 1 us of power-down, {c_iref} on IREF")


def read_model(model):
    """make model's results: its npz and the line of its text that names its runs."""
    npz, text = model / "model.npz", model / "model.txt"
    for path in (npz, text):
        if not path.is_file():
            fail(f"no {path}: run `make model` first")
    source = re.search(r"^Run folders: (.*)$", text.read_text(), re.M)
    if source is None:
        fail(f"{text} does not name its run folders")
    data = np.load(npz)
    missing = [f"{corner}_{key}" for corner in CORNERS for key in ("inl_pre", "inl_post", "dnl_pre", "dnl_post", "sfdr_post")
               if f"{corner}_{key}" not in data]
    if missing:
        fail(f"{npz} lacks {', '.join(missing)}")
    return data, source.group(1)


def model_table(data):
    lines = ["| Corner | Dies | INL within 0.5 LSB (before / after) | INL within 0.3 LSB | DNL within 0.4 LSB | "
             "INL after, median / 99th percentile | SFDR after, median / worst (dBc) |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        pre, post = data[f"{corner}_inl_pre"], data[f"{corner}_inl_post"]
        dnl_pre, dnl_post = data[f"{corner}_dnl_pre"], data[f"{corner}_dnl_post"]
        sfdr = data[f"{corner}_sfdr_post"]
        share = lambda values, limit: f"{100 * np.mean(values <= limit):.1f} %"  # noqa: E731
        lines.append(f"| {corner} | {post.size} | {share(pre, 0.5)} / {share(post, 0.5)} | "
                     f"{share(pre, 0.3)} / {share(post, 0.3)} | {share(dnl_pre, 0.4)} / {share(dnl_post, 0.4)} | "
                     f"{np.median(post):.3f} / {np.percentile(post, 99):.3f} | "
                     f"{np.median(sfdr):.1f} / {sfdr.min():.1f} |")
    return "\n".join(lines)


def plot_histogram(data, out):
    fig, axis = plt.subplots(figsize=(6, 3))
    bins = np.linspace(0, 2.0, 81)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        axis.hist(data[f"{corner}_inl_pre"], bins=bins, histtype="step", color=colour, ls="--", lw=0.8,
                  label=f"{corner}, before")
        axis.hist(data[f"{corner}_inl_post"], bins=bins, histtype="step", color=colour, lw=1.0,
                  label=f"{corner}, after")
    axis.axvline(0.5, color="k", lw=0.5)
    finish(fig, axis, out, "end-point INL, worst over codes (LSB)", "dies")


def trim_codes(decisions):
    """The code of each compare, replayed from the controller's decisions through the search."""
    decisions = list(decisions)
    if len(decisions) != 64:
        fail(f"{len(decisions)} compares in the cal bench's result, 64 expected")
    codes, finals = [], []
    for trim in range(16):
        taken = iter(decisions[4 * trim:4 * trim + 4])

        def compare(code):
            codes.append(code)
            return bool(next(taken))
        finals.append(_trim(compare, phase_a=trim == 0)[0])
    return codes, finals


def plot_trims(run, out, corner="tt", sample=1):
    path = run / "spec" / "cal" / f"{corner}_sample_{sample}" / "model_result.npz"
    if not path.is_file():
        fail(f"no {path}")
    result = np.load(path)
    codes, finals = trim_codes(result["decisions"])
    controller = [int(c) for c in result["controller"]]
    # the controller lists the unary codes first and the temp source's last
    if finals != [controller[15]] + controller[:15]:
        fail(f"the decisions in {path} do not give the controller's codes")
    fig, axes = plt.subplots(2, 1, figsize=(8, 4.4), sharex=True)
    index = np.arange(64)
    difference = result["calb_ua"] - result["cala_ua"]
    decided = np.asarray(result["decisions"], dtype=bool)
    for trim in range(16):
        span = slice(4 * trim, 4 * trim + 4)
        colour = "C3" if trim == 0 else f"C{trim % 3}"
        axes[0].step(index[span], np.array(codes)[span], where="post", color=colour, lw=0.9)
        axes[0].plot(4 * trim + 3.6, finals[trim], "_", color=colour, ms=8)
        axes[1].plot(index[span], difference[span], ".-", color=colour, lw=0.6, ms=3)
        axes[0].text(4 * trim + 1.5, 7.6, "T" if trim == 0 else str(trim - 1), fontsize=6, ha="center")
    axes[1].plot(index[decided], difference[decided], "^", color="k", ms=3, label="out = 1")
    axes[1].plot(index[~decided], difference[~decided], "v", color="0.5", ms=3, label="out = 0")
    axes[0].set_ylim(-8, 8.5)
    axes[0].set_ylabel("CALDAC code")
    axes[0].set_title(f"the 16 trims at {corner}, sample {sample}: T the temp source (phase A), "
                      "then unary 0 to 14; a bar marks the final code", fontsize=8)
    axes[1].set_ylabel("CALB - CALA (uA)")
    axes[1].set_xlabel("compare")
    axes[1].set_ylim(-8, 8)
    axes[1].legend(fontsize=6)
    for axis in axes:
        axis.axhline(0, color="k", lw=0.4)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def run_name(report, run):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.UTC)
    seconds = report.get("checks", {}).get("spec", {}).get("seconds")
    spent = f", {seconds:.0f} s for the spec checks" if seconds else ""
    return f"signoff run of commit {commit} ({stamp:%Y-%m-%d}, verdict {report.get('verdict')}{spent})"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build/signoff/nepdac"))
    parser.add_argument("--model", default=str(ROOT / "build/model"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)
    plots = out / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    report, values, items = read_run(run)
    rows = read_rows()
    name = run_name(report, run)
    model_data, model_runs = read_model(Path(args.model))
    supply = supply_parts(run)

    plot_linearity(run, plots / "ds_linearity.png")
    plot_step(run, plots / "ds_step.png")
    c_iref = iref_capacitance()
    plot_wake(run, plots / "ds_wake.png", c_iref)
    plot_histogram(model_data, plots / "ds_inl_histogram.png")
    plot_trims(run, plots / "ds_trims.png")

    text = f"""<!-- generated by scripts/datasheet.py (make datasheet) from {name}; do not edit -->
# nepdac datasheet

8-bit self-calibrating current-steering DAC hard macro on SKY130 for the laser modulation
current of a burst-mode PON transmitter: 1.024 mA full scale (4 uA LSB) into 50 ohm and 1 pF on
each output, 50 MS/s, 4-4 segmented (15 unary cells, four binary cells and a dummy LSB), one
two-phase offset-cancelling calibration of 6.85 us with a 1 uA CALDAC on each unary cell,
power-down between bursts with the codes kept and a wake of under 150 ns.

Every figure below is from the {name}, unless it names another run.

## Pins

| Pin | Direction | Function |
|---|---|---|
""" + "\n".join(f"| {pin} | {kind} | {what.format(c_iref=c_iref)} |" for pin, kind, what in PINS) + f"""

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Reference IREF | 8 uA, with at most {c_iref} from the reference and its line on IREF |
| Clock CLK | 50 MHz |
| Load on each output | 50 ohm to the load supply, 1 pF |

Corners of the runs: tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V,
85 C); the speed rows also at -40, 27 and 85 C at each corner; mismatch samples 1 to 5 (seeds
1 to 5) where a row has samples.

## Characteristics

Min, typical and max are over the corners, temperatures and samples of the row (typical: the
median of its tt figures). Source says what was simulated: the extracted array is the drawn
array with Magic's capacitance; the other blocks are schematics with junction geometry and
wire estimates.

{rows_table(rows, values, items, read_statuses(run), run)}

## Linearity before and after calibration

End-point INL and DNL from each cell's read in the `cal` runs, before and after the
calibration:

{linearity_table(run)}

![INL and DNL before and after calibration](plots/ds_linearity.png)

## One calibration

The 16 trims of one calibration (the `cal` bench at tt, sample 1): each trim's four compares,
the code at each, and the current difference between the comparator's buses at each decision,
measured in place on the array's park switches. The final code follows from the four
decisions.

![the 16 trims of one calibration](plots/ds_trims.png)

## Yield over dies (the model)

`make model` draws dies from the block benches' statistics of the same run ({model_runs}),
calibrates each with the controller's search and the comparator's noise (an estimate from
.noise), and judges INL and DNL before and after (doc/notes/model.md). These figures come from
the model, not from the transistors; the model's agreement with the transistors on samples 1
to 5 is the row `model_inl` above.

{model_table(model_data)}

![INL over the model's dies](plots/ds_inl_histogram.png)

## Supply current

At tt, 50 MS/s, with din alternating 0 and 255 and every CALDAC sourcing 7 uA, the macro
draws {number(supply["i_vdd_ma"])} mA from VDD, the output current excluded. The core's VDD pin
carries {number(supply["i_core_ma"])} mA (the extracted array and the other blocks' schematics).
The controller's {number(supply["ctrl_supply_ma"] * 1e3)} uA is OpenSTA's power of its netlist
after the flow's clock tree at the typical Liberty (25 C), with the placement's wire estimates
and each net's activity from a gate-level simulation of the same timeline: registers
{number(supply["ctrl_sequential_ua"])} uA, logic {number(supply["ctrl_combinational_ua"])} uA and
clock network {number(supply["ctrl_clock_ua"])} uA. Only the launch registers, the input
register, the synchronisers and the clock gates take every clock edge; the codes, the
calibration sequencer and the comparator strobes are clocked only while they change.

## Dynamic

The 127-to-128 step settles within {span(values, "settle")} ns of the update clock edge, with a
glitch impulse into 50 ohm of {span(values, "glitch")} pV s (a dip at the major carry, then a
smaller overshoot). The wake from power-down takes {span(values, "wake")} ns with the codes
kept and {c_iref} on IREF beside the reference. With +7 or -7 in every code, the two cases that
the `wake` bench runs, the output approaches its level from below: its peak above it is at most
{span(values, "wake_overshoot").split(" to ")[-1]} uA.
With codes near 0 the output overshoots its level during the wake.

![127 to 128](plots/ds_step.png)

![wake](plots/ds_wake.png)

## Layout

![nepdac_array](plots/nepdac_array.png)
"""
    (out / "datasheet.md").write_text(text)
    print(f"datasheet: {out / 'datasheet.md'} from the {name}")


if __name__ == "__main__":
    main()
