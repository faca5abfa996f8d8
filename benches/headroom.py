"""headroom: saturation margin of every long-channel device of the array, as signoff netlists it.

A command bench (signoff/nepdac.toml): the stimulus of benches/headroom.sp (full scale, then
phase B and phase A with both buses at the comparator's balance level, which the comparator's
schematic sets) on $SIGNOFF_NETLIST, the drawn array as extracted. Extraction renumbers the devices, so the devices are taken from
the netlist itself: every n-channel transistor of nepdac_array whose gate is on VBN, VBC or the
bias cascode's own line VBCR (each unit source, in the unary, temp, master and bias stacks, each
cascode and split device, and the bias cascode) that carries more than 1 uA in a state, but the
inverter that senses VBC at wake. Its margin is VDS - VDSAT; the figure is the least over
devices and states.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STATES = 3
STACK_GATES = {"vbn", "vbc", "xbias_vbcr"}
# the output of the inverter on vbc that holds vbn clamped at wake: a logic node, not a stack
SENSE_NET = "xbias_vbh"
ON_A = 1e-6


def devices(netlist):
    """(name, model, w, l, gate, drain, source) of each transistor in the subcircuit nepdac_array."""
    found, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "nepdac_array"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            model = next((w for w in words if re.match(r"sky130_fd_pr__[np]fet", w)), None)
            if model is None:
                continue
            size = dict(w.split("=", 1) for w in words if "=" in w)
            found.append((words[0].lower(), model, float(size["w"]), float(size["l"]), words[2],
                          words[1], words[3]))
    return found


def stack(found):
    """The devices whose saturation the margin judges; extraction may name either end the drain."""
    return [d for d in found if d[4] in STACK_GATES and "nfet" in d[1] and SENSE_NET not in d[5:]]


def deck(header, netlist, chosen):
    text = (ROOT / "benches/headroom.sp").read_text().replace("$ROOT", str(ROOT))
    stimulus, control = text.split("\n.control\n", 1)
    lines = stimulus.splitlines()
    lines = [lines[0], f".include {header}"] + [
        f".include {netlist}" if line.startswith(".include") and "nepdac_array.sp" in line else line
        for line in lines[1:]]
    # the balance level and the state changes of the schematic deck, up to the states' operating point
    preamble, states = control.split("\nforeach state", 1)
    states = "foreach state" + states.split("\nop\n", 1)[0]
    body = ["", ".control", preamble, states, "op", "let vsup = v(vdd)"]
    for name, model, *_ in chosen:
        probe = f"@m.x1.{name}.m{model}"
        body += [f"let d = {probe}[vds] - {probe}[vdsat]",
                 f"if abs({probe}[id]) > {ON_A}",
                 f"echo \"margin {name} state $state $&d\"",
                 "end"]
    body += ["if $state = 1", "let i_full_scale_ua = (i(vmp) + i(vmn))*1e6",
             "echo \"i_full_scale_ua = $&i_full_scale_ua\"", "end", "end", ".endc", ".end"]
    return "\n".join(lines + body) + "\n"


def main():
    header, netlist, out = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    chosen = stack(devices(netlist))
    if not chosen:
        raise SystemExit(f"headroom: no device of nepdac_array on VBN or VBC in {netlist}")
    run = Path(out)
    (run / "headroom.sp").write_text(deck(header, netlist, chosen))
    with (run / "headroom.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "headroom.log").read_text()
    if done.returncode != 0 or re.search(r"\berror\b", text, re.I):
        sys.stdout.write(text[-2000:])
        raise SystemExit("headroom: ngspice failed, see headroom.log")
    margins = {}
    for name, state, value in re.findall(r"^margin (\S+) state (\d) (\S+)$", text, re.M):
        margins[(name, int(state))] = float(value)
    # every device on VBN and VBC carries current in some state; one that never does is
    # a broken stack or a misread netlist, not a margin
    idle = sorted({name for name, *_ in chosen} - {name for name, _ in margins})
    if idle:
        raise SystemExit(f"headroom: devices on VBN or VBC with no current in any state: {idle}")
    seen = {state for _, state in margins}
    if seen != set(range(1, STATES + 1)):
        raise SystemExit(f"headroom: margins read for states {sorted(seen)}, not 1 to {STATES}")
    size = {name: (w, l) for name, _, w, l, *_ in chosen}
    (name, state), least = min(margins.items(), key=lambda item: item[1])
    print(f"least margin on {name} (w={size[name][0]} l={size[name][1]}) in state {state}; "
          f"{len({n for n, _ in margins})} of {len(chosen)} devices on VBN and VBC conduct")
    level = re.search(r"^v_bus_v = (\S+)$", text, re.M)
    if level is None:
        raise SystemExit("headroom: no balance level printed")
    print(f"v_bus_v = {float(level.group(1)):.4g}")
    full = re.search(r"^i_full_scale_ua = (\S+)$", text, re.M)
    if full is None:
        raise SystemExit("headroom: no full-scale current printed")
    print(f"i_full_scale_ua = {float(full.group(1)):.4g}")
    print(f"headroom_margin_v = {least:.4g}")


if __name__ == "__main__":
    main()
