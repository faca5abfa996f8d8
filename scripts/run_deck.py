"""Run one bench deck at one corner and mismatch seed, outside sign-off (make cal).

The kit's combined models are called as in signoff's own runs; the leaf cells come from
signoff/nepdac.toml: a drawn cell's extracted netlist once `make pex` has written it (as
signoff simulates it), else its schematic files.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined"

CORNERS = {
    "tt": ("tt", 1.80, 27, "nom", "nom", "res_typical__cap_typical"),
    "ss": ("ss", 1.62, -40, "high", "high", "res_high__cap_high"),
    "ff": ("ff", 1.98, 85, "low", "low", "res_low__cap_low"),
}


def header(corner, seed, temp=None):
    process, vdd, corner_temp, res, cap, rescap = CORNERS[corner]
    temp = corner_temp if temp is None else temp
    lines = [f"* {process}, {vdd} V, {temp:g} C, mismatch seed {seed}",
             f".param MC_MM_SWITCH={1 if seed else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{res}.spice",
             f".include {KIT}/continuous/parameters_cap_{cap}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    lines += [f".include {KIT}/corners/{process}.spice",
              f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{rescap}.spice",
              f".include {KIT}/rescap/{rescap}__lin.spice",
              f".option seed={seed or 1}", f".temp {temp:g}", f".param vdd={vdd}"]
    return "\n".join(lines), vdd, temp


def spiceinit():
    """ngspice's start-up file as signoff writes it for its runs: without ngbehavior=hsa the
    kit's mismatch draws another die for the same seed."""
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                      "set numdgt=10", "set ngbehavior=hsa"]) + "\n"


def config():
    return tomllib.loads((ROOT / "signoff/nepdac.toml").read_text())


def options():
    """The [spice] options of signoff/nepdac.toml, so that make cal runs as signoff does."""
    text = config().get("spice", {}).get("options", "")
    return [f".options {text}"] if text else []


def cells():
    """Every leaf cell's schematic files."""
    files = []
    for cell in config().get("cell", []):
        # one file may hold several cells (nepdac_src.sp): include it once
        files += [ROOT / f for f in cell.get("schematic", []) if ROOT / f not in files]
    if not files:
        raise SystemExit("run_deck: no cells in signoff/nepdac.toml")
    return files


def netlists(schematic=False):
    """The leaf cells as signoff simulates them, and the schematic files that give way."""
    files, replaced = [], []
    for cell in config().get("cell", []):
        extracted = ROOT / "build/extracted" / f"{cell['name']}.spice"
        if cell.get("parasitics") and extracted.is_file() and not schematic:
            files.append(extracted)
            replaced += [ROOT / f for f in cell.get("schematic", [])]
        else:
            files += [ROOT / f for f in cell.get("schematic", []) if ROOT / f not in files]
    if not files:
        raise SystemExit("run_deck: no cells in signoff/nepdac.toml")
    return files, replaced


def timeline(deck, stim):
    """The deck with its bench timeline read from another d_source file."""
    pattern = re.compile(r'(\.model timeline d_source\(input_file=")[^"]*(")')
    if len(pattern.findall(deck)) != 1:
        raise SystemExit("run_deck: --stim needs one timeline d_source model in the deck")
    if not stim.is_file():
        raise SystemExit(f"run_deck: no stimulus file {stim}")
    return pattern.sub(lambda m: m.group(1) + str(stim) + m.group(2), deck)


def compose(deck, corner, seed, schematic=False, temp=None, stim=None):
    """The run's netlist text, the leaf netlists it includes, its supply and temperature."""
    head, vdd, temp = header(corner, seed, temp)
    files, replaced = netlists(schematic)
    text = (ROOT / deck).read_text().replace("$ROOT", str(ROOT))
    if stim:
        text = timeline(text, Path(stim).resolve())
    # the deck's own includes of a leaf cell give way to the cell's netlist above
    lines = [line for line in text.splitlines()
             if not (line.startswith(".include ") and Path(line.split()[1]) in files + replaced)]
    body = [lines[0], head] + options() + [f".include {f}" for f in files] + lines[1:]
    return "\n".join(body) + "\n", files, vdd, temp


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", required=True)
    parser.add_argument("--post")
    parser.add_argument("--schematic", action="store_true", help="drawn cells as schematics")
    parser.add_argument("--temp", type=float, help="temperature in C, else the corner's")
    parser.add_argument("--stim", help="the bench timeline from this file, else the deck's")
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    body, files, vdd, temp = compose(args.deck, args.corner, args.seed, args.schematic,
                                     args.temp, args.stim)
    print("netlists: " + ", ".join(str(f.relative_to(ROOT)) for f in files))
    (out / "run.sp").write_text(body)

    init = out / "spice"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(spiceinit())
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init.resolve()))
    with (out / "run.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT,
                              env=env)
    text = (out / "run.log").read_text()
    if done.returncode != 0 or "rror" in text.replace("errors", ""):
        sys.stdout.write(text[-3000:])
        raise SystemExit(f"run_deck: ngspice failed, see {out / 'run.log'}")
    # ngspice's progress lines have no line ends, so a trim line can follow one
    for line in re.findall(r"trim \w+ code = -?\d+ range = \d", text):
        print(line)
    for line in text.splitlines():
        if re.fullmatch(r"[a-z_]+ = \S+", line.strip()) and not line.startswith(" "):
            print(line)
    if args.post:
        env = dict(os.environ, SIGNOFF_DIR=str(out.resolve()), SIGNOFF_VDD=str(vdd),
                   SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_CORNER=args.corner, SIGNOFF_SEED=str(args.seed))
        subprocess.run([sys.executable] + args.post.split(), cwd=ROOT, env=env, check=True)


if __name__ == "__main__":
    main()
