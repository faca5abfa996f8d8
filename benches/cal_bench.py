"""cal: the whole macro calibrates once, and the model calibrates the same die from that run.

A command bench (signoff/nepdac.toml). The deck is benches/cal.sp on $SIGNOFF_HEADER and
$SIGNOFF_NETLIST: the macro powers up, every cell is read with codes 0, the controller
calibrates, the cells are read again, din steps from 127 to 128, and a tail writes each unary
CALDAC's codes over the code port. During the calibration it saves the currents of the array's
park switches onto CALB and CALA, the buses and the comparator's lines. A second, small deck
runs the comparator's .noise on its fixture at the same corner.

The transistors' figures come from the reads. The model's die is built from the same run: the
cells from the pre-calibration reads, the CALDAC bit weights from the tail, the reference and
the temp source from the park switches, and the comparator's trip point from the unary trims'
decisions. model/search.py calibrates it without noise, both phases, and its INL is set against
the post-calibration reads.

Outside signoff (make cal) it builds its own header and netlist with scripts/run_deck.py.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import cal_post, plan, waves  # noqa: E402
from model import search, spectrum  # noqa: E402
from model.linearity import inl_dnl, transfer, worst  # noqa: E402

UNARY = 15
TEMP = search.TEMP
COMPARES = (UNARY + 1) * search.COMPARES
CALB_GATES = [f"gcu{j}" for j in range(UNARY)] + [f"gcb{k}" for k in range(4)] + ["gcd1"]
CALA_GATE = "gct"
SIGNALS = ["time", "i_outp", "cal_done", "range_any", "cmp_out", "cmp_clk", "eq", "cala", "calb"]
VECTORS = ["i(vmp)", "v(cal_done)", "v(range_any)", "v(xdut.cmp_out)", "v(xdut.cmp_clk)",
           "v(xdut.eq)", "v(xdut.xcore.cala)", "v(xdut.xcore.calb)"]
ARRAY_PATH = "xdut.xcore.xarray"
# the decision is read this long before the comparator clock falls, where the controller takes it
DECISION_LEAD = 1e-9
TRIM = re.compile(r"^trim (unary|temp)(\d+) code = (-?\d+) range = (\d)$", re.M)
# d_cosim's controller ran to its next clock edge before ngspice took an earlier time point
BEHIND = "XSPICE time is behind vtime"
# the longest time step: it, not the print step, sets the time points between events
STEP_LIMIT = 5e-9


def transistors(netlist, cell="nepdac_array"):
    """(name, model, drain, gate, source) of each transistor of one subcircuit."""
    text = Path(netlist).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            model = next((w for w in words if re.match(r"sky130_fd_pr__[np]fet", w)), None)
            if model is not None:
                found.append((words[0].lower(), model, words[1], words[2], words[3]))
    return found


def park_switches(netlist):
    """Each park switch's devices by gate net, with the sign that makes [id] the current drawn
    from its bus: extraction may name either end the drain."""
    by_gate = {}
    buses = {gate: "calb" for gate in CALB_GATES} | {CALA_GATE: "cala"}
    for name, model, drain, gate, source in transistors(netlist):
        if gate not in buses:
            continue
        bus = buses[gate]
        if bus not in (drain, source):
            raise SystemExit(f"cal: {name} on {gate} does not reach {bus}")
        by_gate.setdefault(gate, []).append((name, model, 1 if drain == bus else -1))
    missing = [gate for gate in buses if gate not in by_gate]
    if missing:
        raise SystemExit(f"cal: no park switch on {missing} in {netlist}")
    return by_gate


def probes(switches):
    """(gate, vector, sign) of each device to save, in a fixed order."""
    out = []
    for gate in CALB_GATES + [CALA_GATE]:
        for name, model, sign in switches[gate]:
            out.append((gate, f"@m.{ARRAY_PATH}.{name}.m{model}[id]", sign))
    return out


def replace_once(lines, match, new):
    hits = [k for k, line in enumerate(lines) if match(line)]
    if len(hits) != 1:
        raise SystemExit(f"cal: {len(hits)} lines of the cal deck to replace, one expected")
    lines[hits[0]] = new


def deck(header, netlist, stimulus, clock, saved, stop, extra=()):
    """benches/cal.sp with its timeline, clock and .control replaced; `extra` vectors go to a
    second waveform file for a closer look."""
    text = (ROOT / "benches/cal.sp").read_text().replace("$ROOT", str(ROOT))
    circuit, _ = text.split("\n.control\n", 1)
    lines = circuit.splitlines()
    replace_once(lines, lambda l: l.startswith(".include") and l.endswith("spice/nepdac_array.sp"),
                 f".include {netlist}")
    replace_once(lines, lambda l: "d_source" in l and "stim/cal.txt" in l,
                 f'.model timeline d_source(input_file="{stimulus}")')
    replace_once(lines, lambda l: "d_source" in l and "stim/clock.txt" in l,
                 f'.model clock d_source(input_file="{clock}")')
    lines = [lines[0], f".include {header}"] + lines[1:]
    vectors = " ".join(saved)
    control = [".control", "set num_threads=1", f"save {vectors} {' '.join(extra)}".rstrip(),
               f"tran 1n {stop * 1e9:.0f}n 0 {STEP_LIMIT * 1e9:g}n", "set wr_singlescale",
               "set wr_vecnames",
               f"wrdata cal_wave.txt {vectors}"]
    if extra:
        control.append(f"wrdata probe_wave.txt {' '.join(extra)}")
    control += ["rusage all", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def noise_deck(header, netlist):
    """The cmp bench's fixture and its .noise at the dc balance, nothing after."""
    text = (ROOT / "benches/cmp.sp").read_text().replace("$ROOT", str(ROOT))
    if text.count("\n.control\n") != 1:
        raise SystemExit("cal: the cmp deck has no single .control section")
    circuit, control = text.split("\n.control\n", 1)
    marker = "let nz = inoise_total\n"
    if control.count(marker) != 1 or "\nnoise " not in control.split(marker, 1)[0]:
        raise SystemExit("cal: the cmp deck has no .noise ending in one inoise_total line")
    lines = circuit.splitlines()
    lines = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    control = control.split(marker, 1)[0] + marker
    tail = ['let noise_ua = nz * 1e6', 'echo "cmp_noise fail $&fail noise_ua $&noise_ua"',
            ".endc", ".end"]
    return "\n".join(lines + [".control", control.rstrip("\n")] + tail) + "\n"


def simulate(run, name, env=None):
    """ngspice on one deck of the run folder: its log and its CPU seconds."""
    with (run / f"{name}.log").open("w") as log:
        child = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log,
                                 stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(child.pid, 0)
    text = (run / f"{name}.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"^\s*error", text, re.I | re.M):
        sys.stdout.write(text[-2000:])
        raise SystemExit(f"cal: ngspice failed on {name}.sp, see {name}.log")
    return text, usage.ru_utime + usage.ru_stime


def noise_ua(text):
    found = re.findall(r"^cmp_noise fail (\S+) noise_ua (\S+)$", text, re.M)
    if len(found) != 1:
        raise SystemExit("cal: no noise line in the noise run's log")
    fail, value = found[0]
    if float(fail) != 0:
        raise SystemExit("cal: the noise run could not balance the comparator")
    return float(value)


def iterations(text):
    found = re.findall(r"^Total iterations = (\d+)", text, re.M)
    if len(found) != 1:
        raise SystemExit("cal: no iteration count in the log")
    return int(found[0])


def behind(text):
    """How often the controller had run ahead of the circuit's accepted time."""
    return text.count(BEHIND)


def controller_codes(text):
    """The 16 codes of the controller's trim log: unary 0 to 14, then the temp source."""
    codes = {}
    for kind, index, code, _ in TRIM.findall(text):
        address = TEMP if kind == "temp" else int(index)
        if address in codes or address > TEMP or (kind == "temp" and index != "0"):
            raise SystemExit(f"cal: trim {kind}{index} listed twice or out of range")
        codes[address] = int(code)
    if sorted(codes) != list(range(TEMP + 1)):
        raise SystemExit(f"cal: {len(codes)} trim codes in the log, 16 needed")
    return [codes[address] for address in range(TEMP + 1)]


def load(path, count):
    """The deck's waveform: the cal signals, then `count` switch currents."""
    return waves.load(path, SIGNALS + [f"probe{k}" for k in range(count)])


def crossings(time, value, level, rising):
    above = value > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
    return time[edges] + (level - value[edges]) * (time[edges + 1] - time[edges]) / (
        value[edges + 1] - value[edges])


def compares(wave, vdd):
    """(open, rise, out) of each compare: the buses integrate from the equaliser's opening
    to the comparator clock's rise, and the controller takes the output at the clock's fall."""
    half = 0.5 * vdd
    rises = crossings(wave["time"], wave["cmp_clk"], half, True)
    falls = crossings(wave["time"], wave["cmp_clk"], half, False)
    opens = crossings(wave["time"], wave["eq"], half, False)
    if len(rises) != COMPARES:
        raise SystemExit(f"cal: {len(rises)} comparator clocks in the run, {COMPARES} expected")
    out = []
    for k, rise in enumerate(rises):
        before = opens[opens < rise]
        after = falls[falls > rise]
        if before.size == 0 or after.size == 0 or (k and before[-1] < rises[k - 1]):
            raise SystemExit(f"cal: compare {k} has no equaliser opening or clock fall")
        decide = after[0] - DECISION_LEAD
        level = np.interp(decide, wave["time"], wave["cmp_out"])
        out.append((before[-1], rise, bool(level > half)))
    return out


def bus_currents(wave, probe_list, windows):
    """Mean current of each park switch gate over each window, in A: {gate: array}."""
    out = {}
    for index, (gate, _, sign) in enumerate(probe_list):
        values = np.array([waves.mean_over(wave["time"], sign * wave[f"probe{index}"], lo, hi)
                           for lo, hi in windows])
        out[gate] = out.get(gate, 0.0) + values
    return out


def trim_of(compare):
    """Address of the trim that a compare belongs to: phase A first, then unary 0 to 14."""
    step = compare // search.COMPARES
    return TEMP if step == 0 else step - 1


def compares_of(trim):
    """Indices of a trim's compares: phase A first, then unary 0 to 14."""
    step = 0 if trim == TEMP else trim + 1
    return list(range(step * search.COMPARES, (step + 1) * search.COMPARES))


def bracket(differences, decisions):
    """Largest difference that gave 0 and least that gave 1; the trip lies between them
    (the bracket is negative when the decisions overlap)."""
    differences = np.asarray(differences, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.all() or not decisions.any():
        raise SystemExit("cal: every decision alike, the trip point is not bracketed")
    return float(differences[~decisions].max()), float(differences[decisions].min())


def trip_brackets(in_place, modelled, decisions, trims):
    """Each trim's (low, high) bracket of the trip point, from the unary trims' compares
    alone, so the model never predicts a trim from its own decisions.

    Phase A's bracket is in the currents that CALB and CALA carried, as its own reference and
    temp source are. A unary trim's is in the model's currents (each cell's read and its
    CALDAC at the code compared, against CALA), from the other unary cells' compares, so that
    whatever a cell on CALB loses against its read at the balance level is in the trip point."""
    in_place = np.asarray(in_place, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    trims = np.asarray(trims)
    phase_b = trims != TEMP
    out = {TEMP: bracket(in_place[phase_b], decisions[phase_b])}
    for trim in range(UNARY):
        keep = phase_b & (trims != trim)
        out[trim] = bracket(modelled[keep], decisions[keep])
    return out


def modelled_differences(die, measured):
    """CALB less CALA of each unary compare with the cell as the model takes it; phase A's
    compares keep the currents carried."""
    out = np.array(measured["calb"] - measured["cala"], dtype=float)
    for j in range(UNARY):
        for k, code in zip(compares_of(j), die["visited"][j]):
            out[k] = die["i_unary"][j] + die["unary_dacs"][j].current(code) - measured["cala"][k]
    return out


def replay(decisions):
    """Codes that the search visits and ends on, from the decisions of each trim in turn."""
    visited, final = {}, {}
    for step, trim in enumerate([TEMP] + list(range(UNARY))):
        outs = iter(decisions[step * search.COMPARES:(step + 1) * search.COMPARES])
        seen = []

        def compare(code, seen=seen, outs=outs):
            seen.append(code)
            return next(outs)

        final[trim], _ = search._trim(compare, phase_a=trim == TEMP)
        visited[trim] = seen
    return visited, final


def caldac_weights(time, current, windows):
    """Sinking and sourcing bit weights (bits 1, 2, 4) of each unary CALDAC from the tail:
    each write's state against the same cell's code 0."""
    levels = {(cell, code): waves.mean_over(time, current, lo, hi)
              for cell, code, lo, hi in windows}
    sink = np.zeros((UNARY, 3))
    source = np.zeros((UNARY, 3))
    for cell in range(UNARY):
        for bit in range(3):
            sink[cell, bit] = levels[(cell, 1 << bit)] - levels[(cell, 0)]
            source[cell, bit] = levels[(cell, 0)] - levels[(cell, -(1 << bit))]
    return sink, source


class MeasuredCaldac:
    """The temp source's CALDAC as taken in place: the current it adds at each code where it
    was measured, and bit weights at any other code."""

    def __init__(self, added, sink, source):
        self.added = dict(added)
        self.bits = search.Caldac(sink, source)

    def current(self, code):
        if code in self.added:
            return self.added[code]
        return self.bits.current(code)


def visited_bits(added, sink_fallback, source_fallback):
    """Bit weights of a CALDAC: the visited sign's from its codes (least squares over the
    magnitude bits), the other sign's from the fallback."""
    sink, source = np.array(sink_fallback, float), np.array(source_fallback, float)
    for sign, weights in ((1, sink), (-1, source)):
        codes = [code for code in added if code * sign > 0]
        if not codes:
            continue
        bits = np.array([[abs(code) >> k & 1 for k in range(3)] for code in codes], float)
        if np.linalg.matrix_rank(bits) < 3:
            continue
        values = np.array([sign * added[code] for code in codes])
        weights[:] = np.linalg.lstsq(bits, values, rcond=None)[0]
    return sink, source


def measure(run, probe_list, vdd, periods):
    """Everything the model takes from the deck's waveform, currents in uA."""
    wave = load(run / "cal_wave.txt", len(probe_list))
    reads = cal_post.figures(wave, vdd)
    found = compares(wave, vdd)
    windows = [(lo, hi) for lo, hi, _ in found]
    decisions = [out for _, _, out in found]
    buses = {gate: values * 1e6 for gate, values in bus_currents(wave, probe_list, windows).items()}
    calb = sum(buses[gate] for gate in CALB_GATES)
    cala = buses[CALA_GATE]
    sink, source = caldac_weights(wave["time"], wave["i_outp"], plan.tail_windows(periods))
    return {"reads": reads, "decisions": decisions, "calb": calb, "cala": cala, "buses": buses,
            "sink": sink * 1e6, "source": source * 1e6,
            "calb_move": bus_moves(wave["time"], wave["calb"], windows)}


def bus_moves(time, calb, windows):
    """How far CALB moved over each compare's integration, in V."""
    return np.array([np.interp(hi, time, calb) - np.interp(lo, time, calb) for lo, hi in windows])


def stillest(moves, ks):
    """The compare of ks over which CALB moved least: there the cell on it met the mirror's
    current, so CALB held the balance level."""
    return min(ks, key=lambda k: abs(moves[k]))


def build_die(measured):
    """The model's die: the cells from the pre-reads, the CALDACs from the tail, the
    reference and the temp source at each code from the park switches.

    CALB integrates a compare's whole imbalance against the mirror's current, so away from
    the comparator's balance it moves enough to pull the cells on it toward triode (at
    ss_cold); CALA, the mirror's diode, stays. The reference is therefore read at phase A's
    compare over which CALB moved least."""
    pre = measured["reads"]["pre"]
    decisions, calb, cala = measured["decisions"], measured["calb"], measured["cala"]
    visited, final = replay(decisions)
    phase_a = compares_of(TEMP)
    nearest = stillest(measured["calb_move"], phase_a)
    unary_dacs = [search.Caldac(measured["sink"][j], measured["source"][j]) for j in range(UNARY)]

    # the temp source at each code where CALA carried it: phase a's codes, and its trimmed code
    # through phase b
    added = {code: cala[k] - cala[phase_a[0]] for k, code in zip(phase_a, visited[TEMP])}
    added[final[TEMP]] = float(np.mean(cala[search.COMPARES:])) - cala[phase_a[0]]
    sink, source = visited_bits(added, measured["sink"].mean(axis=0),
                                measured["source"].mean(axis=0))
    return {"i_ref": float(calb[nearest]), "i_temp": float(cala[phase_a[0]]),
            "temp_dac": MeasuredCaldac(added, sink, source),
            "i_unary": pre["unary"] * 1e6, "unary_dacs": unary_dacs,
            "i_zero": pre["i_zero"] * 1e6, "i_binary": pre["binary"] * 1e6,
            "visited": visited, "final": final}


def model_codes(die, trips):
    """The model's 16 codes, phase A included, each trim at its own trip point."""
    trip = [trips[trim] for trim in range(TEMP + 1)]
    result = search.calibrate(die["i_ref"], die["i_temp"], die["temp_dac"], die["i_unary"],
                              die["unary_dacs"], trip=trip)
    return result.codes


def draw_mismatch(die, measured):
    """Largest difference between a unary cell as the model takes it and as CALB carried it,
    at the compare of its trim over which CALB moved least."""
    out = 0.0
    for j in range(UNARY):
        ks = compares_of(j)
        k = stillest(measured["calb_move"], ks)
        code = die["visited"][j][ks.index(k)]
        model = die["i_unary"][j] + die["unary_dacs"][j].current(code)
        out = max(out, abs(float(measured["buses"][f"gcu{j}"][k]) - model))
    return out


def figures(measured, controller):
    die = build_die(measured)
    if [die["final"][trim] for trim in range(TEMP + 1)] != controller:
        raise SystemExit("cal: the decisions read from the run do not replay the "
                         "controller's codes")
    decisions = measured["decisions"]
    trims = [trim_of(k) for k in range(COMPARES)]
    brackets = trip_brackets(measured["calb"] - measured["cala"],
                             modelled_differences(die, measured), decisions, trims)
    trips = {trim: 0.5 * (lo + hi) for trim, (lo, hi) in brackets.items()}
    codes = model_codes(die, trips)

    unary = die["i_unary"] + np.array([die["unary_dacs"][j].current(codes[j])
                                       for j in range(UNARY)])
    levels = transfer(die["i_zero"], die["i_binary"], unary)
    inl_model, _ = inl_dnl(levels)
    inl_transistors = measured["reads"]["post"]["inl_curve"]
    return {
        # the specification's INL is the end-point figure, the largest over codes
        "inl_err_lsb": abs(worst(inl_model) - worst(inl_transistors)),
        "inl_curve_err_lsb": float(np.max(np.abs(inl_model - inl_transistors))),
        "inl_model_lsb": worst(inl_model),
        "codes_differ": int(sum(a != b for a, b in zip(codes, controller))),
        "sfdr_dbc": spectrum.sfdr_dbc(levels),
        "draw_mismatch_ua": draw_mismatch(die, measured),
        "trip_ua": trips[TEMP],
        "trip_bracket_ua": max(brackets[j][1] - brackets[j][0] for j in range(UNARY)),
        "model_codes": codes,
        "trips": trips,
        "die": die,
    }


def standalone(args):
    """Header and netlist as signoff would write them, for make cal."""
    from scripts import run_deck
    run = Path(args.out).resolve()
    run.mkdir(parents=True, exist_ok=True)
    text, vdd, _ = run_deck.header(args.corner, args.seed)
    files, _ = run_deck.netlists()
    (run / "header.spice").write_text(text + "\n" + "\n".join(run_deck.options()) + "\n")
    (run / "cells.spice").write_text("".join(f"* {f}\n" + f.read_text() + "\n" for f in files))
    init = run / "spice"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(run_deck.spiceinit())
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    return run / "header.spice", run / "cells.spice", run, vdd, env


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--periods", type=int, default=plan.TAIL_PERIODS,
                        help="clock periods a tail write")
    parser.add_argument("--corner", choices=["tt", "ss", "ff"], help="outside signoff")
    parser.add_argument("--seed", type=int, default=1, help="outside signoff: mismatch seed")
    parser.add_argument("--out", help="outside signoff: the run folder")
    parser.add_argument("--probe", nargs="*", default=[],
                        help="more vectors to save, into probe_wave.txt")
    args = parser.parse_args()
    if args.corner:
        if not args.out:
            parser.error("--corner needs --out")
        header, netlist, run, vdd, env = standalone(args)
    else:
        header, netlist, out = (os.environ[k]
                                for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        run, env = Path(out), None
    probe_list = probes(park_switches(netlist))
    stop = plan.bench_stop(args.periods)
    (run / "cal_stim.txt").write_text(plan.bench_timeline(args.periods).text())
    (run / "cal_clock.txt").write_text(plan.clock_text(stop + plan.PERIOD))
    saved = VECTORS + [vector for _, vector, _ in probe_list]
    (run / "cal.sp").write_text(deck(header, netlist, run / "cal_stim.txt",
                                     run / "cal_clock.txt", saved, stop, args.probe))
    (run / "noise.sp").write_text(noise_deck(header, netlist))

    noise_log, noise_seconds = simulate(run, "noise", env)
    noise = noise_ua(noise_log)
    log, seconds = simulate(run, "cal", env)
    controller = controller_codes(log)
    measured = measure(run, probe_list, vdd, args.periods)
    result = figures(measured, controller)
    reads = measured["reads"]
    post, pre = reads["post"], reads["pre"]

    print("codes of the controller: " + " ".join(map(str, controller)))
    print("codes of the model:      " + " ".join(map(str, result["model_codes"])))
    print(f"inl_lsb = {post['inl']:.4f}")
    print(f"dnl_lsb = {post['dnl']:.4f}")
    print(f"inl_pre_lsb = {pre['inl']:.4f}")
    print(f"dnl_pre_lsb = {pre['dnl']:.4f}")
    print(f"cal_time_us = {reads['cal_time_us']:.3f}")
    print(f"lsb_ua = {(post['binary'].sum() + post['unary'].sum()) / 255 * 1e6:.4f}")
    print(f"range_flag = {reads['range_any']}")
    for name in ("inl_err_lsb", "inl_curve_err_lsb", "inl_model_lsb", "sfdr_dbc",
                 "draw_mismatch_ua", "trip_ua", "trip_bracket_ua"):
        print(f"{name} = {result[name]:.4f}")
    print(f"codes_differ = {result['codes_differ']}")
    # an estimate: ngspice's .noise of the comparator alone at the dc balance
    print(f"cmp_noise_ua = {noise:.4f}")
    print(f"cosim_behind = {behind(log)}")
    print(f"sim_cpu_s = {seconds + noise_seconds:.0f}")
    print(f"sim_iterations = {iterations(log)}")
    np.savez(run / "cal_result.npz", **{f"{tag}_{key}": value for tag in ("pre", "post")
                                        for key, value in reads[tag].items()})
    np.savez(run / "model_result.npz", controller=controller, model=result["model_codes"],
             sink_ua=measured["sink"], source_ua=measured["source"], calb_ua=measured["calb"],
             cala_ua=measured["cala"], decisions=measured["decisions"],
             trips_ua=[result["trips"][t] for t in range(TEMP + 1)])


if __name__ == "__main__":
    main()
