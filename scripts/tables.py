#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

CONDITIONS = {
    "tt": ("tt", 1.80, 27),
    "ss_cold": ("ss", 1.62, -40),
    "ff_hot": ("ff", 1.98, 85),
}
DEVICES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
LENGTHS = (0.15, 0.18, 0.25, 0.5, 1, 2, 4)
GM_ID = np.arange(3, 26)
WIDTH = 5.0
VGS_STEP = 0.002

# pfet_01v8_lvt has no model bin below L = 0.35 um
LENGTH_FLOOR = {"pfet_01v8_lvt": 0.35}

# driver sized like sky130_fd_sc_hd__inv_2 drawn from the kit's own transistors
DRIVER = {"wp": 1.26, "wn": 0.84, "l": 0.15}
SWITCH = {"w": 1.0, "l": 0.15}
LOADS_FF = (10, 30, 100)
SIDE_DIFFUSION = 0.29


def lengths(device):
    return sorted({max(length, LENGTH_FLOOR.get(device, 0)) for length in LENGTHS})


def geometry(w):
    area = w * SIDE_DIFFUSION
    perimeter = 2 * (w + SIDE_DIFFUSION)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def sweep_deck(condition, data_file, leak_file):
    section, vdd, temp = CONDITIONS[condition]
    lines = [
        f"gm/id sweep {condition}",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {section}",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vdn dn 0 {vdd / 2}",
        f"vdp dp 0 {vdd / 2}",
        "vg g 0 0",
        "egp gp 0 vdd g 1",
    ]
    vectors = []
    for device in DEVICES:
        for index, length in enumerate(lengths(device)):
            instance = f"x{device}_{index}"
            if device.startswith("nfet"):
                nodes = "dn g 0 0"
            else:
                nodes = "dp gp vdd vdd"
            lines.append(f"{instance} {nodes} sky130_fd_pr__{device} w={WIDTH} l={length} {geometry(WIDTH)}")
            vectors += [f"@m.{instance}.msky130_fd_pr__{device}[{name}]" for name in ("id", "gm", "gds", "cgg", "vth")]
    lines.append(".save " + " ".join(vectors))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vg 0 {vdd} {VGS_STEP}",
        f"wrdata {data_file} " + " ".join(vectors),
        f"alter vdn dc={vdd}",
        "alter vdp dc=0",
        "dc vg 0 0.001 0.001",
        f"wrdata {leak_file} " + " ".join(vectors[0::5]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


def switch_deck(condition):
    section, vdd, temp = CONDITIONS[condition]
    lines = [
        f"switch delay {condition}",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {section}",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vout out 0 {vdd - 0.05}",
        "vsrc src 0 0.6",
        f"vin in 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)",
        ".subckt inv a y vdd",
        f"xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={DRIVER['wp']} l={DRIVER['l']} {geometry(DRIVER['wp'])}",
        f"xn y a 0 0 sky130_fd_pr__nfet_01v8 w={DRIVER['wn']} l={DRIVER['l']} {geometry(DRIVER['wn'])}",
        ".ends",
    ]
    measures = []
    for load in LOADS_FF:
        lines += [
            f"xshape{load} in a{load} vdd inv",
            f"xdrive{load} a{load} g{load} vdd inv",
            f"xsw{load} out g{load} src 0 sky130_fd_pr__nfet_01v8 w={SWITCH['w']} l={SWITCH['l']} {geometry(SWITCH['w'])}",
            f"cload{load} g{load} 0 {load}f",
        ]
        half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
        measures += [
            (f"rise{load}", f"trig v(a{load}) val={half} fall=2 targ v(g{load}) val={half} rise=2"),
            (f"fall{load}", f"trig v(a{load}) val={half} rise=2 targ v(g{load}) val={half} fall=2"),
            (f"slewr{load}", f"trig v(g{load}) val={low} rise=2 targ v(g{load}) val={high} rise=2"),
            (f"slewf{load}", f"trig v(g{load}) val={high} fall=2 targ v(g{load}) val={low} fall=2"),
        ]
    lines += [".control", "set num_threads=1", "tran 2p 25n"]
    lines += [f"meas tran {name} {text}" for name, text in measures]
    lines += [f'echo "{name} = $&{name}"' for name, _ in measures] + [".endc", ".end"]
    return "\n".join(lines) + "\n", [name for name, _ in measures]


def parse_wrdata(text, columns):
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError("wrdata output is empty")
    header = lines[0].split()
    if len(header) != columns:
        raise ValueError(f"wrdata header has {len(header)} columns, expected {columns}")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"wrdata row has {len(fields)} columns, expected {columns}: {line[:60]}")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError("wrdata output holds a non-finite value")
    return data


def parse_figures(text, names):
    found = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise ValueError(f"figure {name} missing from ngspice output")
        value = float(found[name])
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"figure {name} = {found[name]} is not a positive time")
        figures[name] = value
    return figures


def interpolate_gm_id(vgs, current, gm, gds, cgg, vth, targets=GM_ID):
    """Columns at each target gm/ID, on the strong-inversion side of the gm/ID peak."""
    current, gm = np.abs(current), np.abs(gm)
    valid = current > 1e-12
    if valid.sum() < 3:
        raise ValueError("the sweep carries no current")
    vgs, current, gm, gds, cgg, vth = (column[valid] for column in (vgs, current, gm, gds, cgg, vth))
    ratio = gm / current
    start = int(np.argmax(ratio))
    keep = [start]
    for index in range(start + 1, len(ratio)):
        if ratio[index] < ratio[keep[-1]]:
            keep.append(index)
    keep = np.array(keep)
    if len(keep) < 3:
        raise ValueError("gm/ID does not fall with VGS")
    falling = ratio[keep][::-1]
    rows = []
    for target in targets:
        if target < falling[0] or target > falling[-1]:
            continue

        def at(column):
            return float(np.interp(target, falling, column[keep][::-1]))

        vgs_at = at(vgs)
        rows.append({
            "gm_id": float(target),
            "id": at(current),
            "vgs": vgs_at,
            "vov": vgs_at - at(np.abs(vth)),
            "ft": at(gm / (2 * np.pi * np.abs(cgg))),
            "gain": at(gm / np.abs(gds)),
        })
    return rows


def run_ngspice(deck_text, deck_path):
    deck_path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (deck_path.with_suffix(".log")).write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error|fatal|failed", output, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {deck_path}, see {deck_path.with_suffix('.log')}")
    return output


def gm_id_tables(condition, work, out):
    data_file, leak_file = f"sweep_{condition}.txt", f"leak_{condition}.txt"
    deck, vectors = sweep_deck(condition, data_file, leak_file)
    run_ngspice(deck, work / f"sweep_{condition}.sp")
    data = parse_wrdata((work / data_file).read_text(), 1 + len(vectors))
    leak = parse_wrdata((work / leak_file).read_text(), 1 + len(vectors) // 5)[0, 1:]
    section, vdd, temp = CONDITIONS[condition]
    column = 1
    for device in DEVICES:
        text = [
            f"# {device} {condition}: {section} models, {vdd:.2f} V, {temp} C, W = {WIDTH} um, "
            f"VDS = {vdd / 2:.2f} V, magnitudes",
            "# device condition L gm/id id_w_ua_um vgs_v vov_v ft_ghz gm_gds",
        ]
        leak_text = []
        for length in lengths(device):
            leak_text.append(f"{device} {condition} L={length:g} ioff "
                             f"{abs(leak[(column - 1) // 5]) / WIDTH * 1e12:.4g}")
            current, gm, gds, cgg, vth = (data[:, column + offset] for offset in range(5))
            column += 5
            rows = interpolate_gm_id(data[:, 0], current, gm, gds, cgg, vth)
            if not rows:
                raise ValueError(f"{device} {condition} L={length}: no gm/ID in range")
            for row in rows:
                text.append(
                    f"{device} {condition} L={length:g} gm/id={row['gm_id']:g} "
                    f"{row['id'] / WIDTH * 1e6:.4g} {row['vgs']:.4f} {row['vov']:.4f} "
                    f"{row['ft'] / 1e9:.4g} {row['gain']:.4g}")
        text += [f"# off current at VGS = 0, VDS = {vdd:.2f} V", "# device condition L ioff ioff_pa_um"]
        (out / f"{device}_{condition}.txt").write_text("\n".join(text + leak_text) + "\n")


def switch_table(condition, work):
    deck, names = switch_deck(condition)
    figures = parse_figures(run_ngspice(deck, work / f"switch_{condition}.sp"), names)
    return [f"switch {condition} C={load}f " + " ".join(
        f"{figures[f'{name}{load}'] * 1e12:.1f}" for name in ("rise", "fall", "slewr", "slewf")) for load in LOADS_FF]


def main():
    parser = argparse.ArgumentParser(description="gm/ID and switch-delay tables of the kit's devices")
    parser.add_argument("out", nargs="?", default="build/tables")
    args = parser.parse_args()
    out = Path(args.out)
    work = out / "work"
    work.mkdir(parents=True, exist_ok=True)
    for stale in out.glob("*.txt"):
        stale.unlink()

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        sweeps = [pool.submit(gm_id_tables, condition, work, out) for condition in CONDITIONS]
        switches = {condition: pool.submit(switch_table, condition, work) for condition in CONDITIONS}
        for job in sweeps:
            job.result()
        text = [
            f"# nfet_01v8 switch W = {SWITCH['w']} L = {SWITCH['l']} um (drain VDD - 50 mV, source 0.6 V) "
            f"driven by an inverter pfet W = {DRIVER['wp']} nfet W = {DRIVER['wn']} L = {DRIVER['l']} um, "
            "plus load C; delay from driver input 50 % to gate 50 %, slew 10-90 %",
            "# table condition load rise_delay_ps fall_delay_ps rise_slew_ps fall_slew_ps",
        ]
        for condition, job in switches.items():
            text += job.result()
    (out / "switch_delay.txt").write_text("\n".join(text) + "\n")
    print(f"tables written to {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        sys.exit(1)
