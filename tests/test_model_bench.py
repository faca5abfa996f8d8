"""The model bench's measurements on short synthetic waveforms, logs and netlists."""
import random
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import model_bench, plan
from model import search
from model.linearity import inl_dnl, transfer
from test_drift import controller_codes

CASE = Path(__file__).resolve().parent / "cases" / "model_netlist.spice"
VDD = 1.8


# park switches and the deck

def test_park_switches_are_found_by_gate_with_the_sign_of_their_bus_end():
    switches = model_bench.park_switches(CASE)
    assert [name for name, _, _ in switches["gcu0"]] == ["x0"]
    assert switches["gcu2"] == [("x2", "sky130_fd_pr__nfet_01v8", -1)]
    assert [sign for _, _, sign in switches["gcu1"]] == [1]
    assert [name for name, _, _ in switches["gcb3"]] == ["x18", "x19"]
    assert switches["gct"] == [("x21", "sky130_fd_pr__nfet_01v8", 1)]
    vectors = [vector for _, vector, _ in model_bench.probes(switches)]
    assert vectors[0] == "@m.xdut.xcore.xarray.x0.msky130_fd_pr__nfet_01v8[id]"
    assert len(vectors) == 22 and vectors[-1].startswith("@m.xdut.xcore.xarray.x21.")


def test_a_missing_park_switch_or_netlist_fails(tmp_path):
    text = CASE.read_text().replace("X20 calb gcd1", "X20 calb gnd1")
    (tmp_path / "cut.spice").write_text(text)
    with pytest.raises(SystemExit, match="gcd1"):
        model_bench.park_switches(tmp_path / "cut.spice")
    with pytest.raises(FileNotFoundError):
        model_bench.park_switches(tmp_path / "absent.spice")


def test_a_park_switch_off_its_bus_fails(tmp_path):
    (tmp_path / "cut.spice").write_text(CASE.read_text().replace("X21 cala gct", "X21 calb gct"))
    with pytest.raises(SystemExit, match="cala"):
        model_bench.park_switches(tmp_path / "cut.spice")


def test_the_deck_is_the_cal_deck_with_its_timeline_and_control_replaced():
    cal = (model_bench.ROOT / "benches/cal.sp").read_text().replace("$ROOT", str(model_bench.ROOT))
    text = model_bench.deck("head.spice", "cells.spice", "/run/stim.txt", "/run/clock.txt",
                            ["i(vmp)", "v(xdut.eq)"], plan.model_stop())
    lines = text.split("\n.control\n")[0].splitlines()
    assert lines[:2] == [cal.splitlines()[0], ".include head.spice"]
    assert ".include cells.spice" in lines and not any("nepdac_array.sp" in l for l in lines)
    assert '.model timeline d_source(input_file="/run/stim.txt")' in lines
    assert '.model clock d_source(input_file="/run/clock.txt")' in lines
    # every other line of the cal deck's circuit is there, in its order
    kept = [l for l in cal.split("\n.control\n")[0].splitlines()
            if "nepdac_array.sp" not in l and "d_source" not in l]
    assert [l for l in lines if l in kept] == kept
    assert f"tran 1n {plan.model_stop() * 1e9:.0f}n 0 5n" in text
    assert "wrdata model_wave.txt i(vmp) v(xdut.eq)" in text
    assert "set num_threads=1" in text


def test_the_noise_deck_stops_after_the_noise():
    text = model_bench.noise_deck("head.spice", "cells.spice")
    assert text.index(".include head.spice") < text.index(".include cells.spice")
    assert "noise v(calb, cala) ibal" in text and "tran " not in text
    assert "klu" not in text.lower()


# logs

def trim_log(codes):
    return "\n".join([f"trim unary{j} code = {codes[j]} range = 0" for j in range(15)]
                     + [f"trim temp0 code = {codes[15]} range = 0"]) + "\n"


def test_controller_codes_in_address_order():
    codes = [3, -7, 7, 0, -1, 1, -4, 5, -2, 6, -6, 2, -3, 4, -5, 1]
    assert model_bench.controller_codes("noise\n" + trim_log(codes)) == codes


def test_a_missing_or_repeated_trim_fails():
    codes = list(range(-7, 9))
    with pytest.raises(SystemExit):
        model_bench.controller_codes(trim_log(codes).replace("trim unary4 ", "trim unary3 "))
    with pytest.raises(SystemExit):
        model_bench.controller_codes(trim_log(codes).replace("trim temp0", "trim temp1"))


def test_noise_and_iterations_are_read_or_fail():
    found = model_bench.noise_ua("x\ncmp_noise fail 0 noise_ua 0.0282245\n")
    assert found == pytest.approx(0.0282245)
    with pytest.raises(SystemExit):
        model_bench.noise_ua("cmp_noise fail 1 noise_ua 0.03\n")
    with pytest.raises(SystemExit):
        model_bench.noise_ua("cmp_noise fail 0 noise_ua\n")
    log = "Total iterations = 61958\nTransient iterations = 61664\n"
    assert model_bench.iterations(log) == 61958
    with pytest.raises(SystemExit):
        model_bench.iterations("no count here\n")


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(SystemExit):
        model_bench.load(tmp_path / "model_wave.txt", 3)
    bad = tmp_path / "model_wave.txt"
    bad.write_text("time i(vmp)\n" + "".join(f"{k} 1\n" for k in range(30)))
    with pytest.raises(SystemExit):
        model_bench.load(bad, 3)


# the tail

def tail_wave(sink, source, periods, base=1e-3, glitch=5e-6):
    """IOUTP in the tail: every cell's CALDAC current changes 10 ns after its write, with a
    glitch at each change that has died away 2 ns later."""
    dac = [search.Caldac(sink[j], source[j]) for j in range(15)]
    writes = plan.tail_writes(periods)
    held = [0] * 15
    changes, levels = [], []
    for cell, code, t in writes:
        held[cell] = code
        changes.append(t + 0.5 * plan.PERIOD)
        levels.append(base + sum(dac[j].current(held[j]) for j in range(15)))
    time = np.arange(writes[0][2], plan.model_stop(periods), 0.25e-9)
    index = np.searchsorted(changes, time, side="right") - 1
    current = np.where(index >= 0, np.take(levels, np.maximum(index, 0)), base)
    since = time - np.take(changes, np.maximum(index, 0))
    current = current + np.where((index >= 0) & (since < 1.5e-9), glitch, 0.0)
    return time, current


@pytest.mark.parametrize("periods", [1, plan.TAIL_PERIODS])
def test_known_caldac_weights_are_read_from_the_stepped_current(periods):
    rng = np.random.default_rng(3)
    sink = 1e-6 * np.array([1, 2, 4]) * (1 + 0.1 * rng.standard_normal((15, 3)))
    source = 1e-6 * np.array([1, 2, 4]) * (1 + 0.1 * rng.standard_normal((15, 3)))
    time, current = tail_wave(sink, source, periods)
    found_sink, found_source = model_bench.caldac_weights(time, current, plan.tail_windows(periods))
    assert found_sink == pytest.approx(sink, abs=1e-12)
    assert found_source == pytest.approx(source, abs=1e-12)


def test_the_tail_windows_sit_inside_each_state():
    for periods in (1, plan.TAIL_PERIODS, 8):
        writes = plan.tail_writes(periods)
        windows = plan.tail_windows(periods)
        assert len(windows) == 15 * len(plan.TAIL_CODES)
        for (cell, code, t), (cell_w, code_w, lo, hi) in zip(writes, windows):
            # the write is taken at the rising edge 10 ns after it, the next one likewise
            assert (cell, code) == (cell_w, code_w)
            assert t + 0.5 * plan.PERIOD < lo < hi < t + (periods + 0.5) * plan.PERIOD
        assert windows[-1][3] < plan.model_stop(periods)
    assert plan.MODEL["tail"] > plan.read_windows(plan.CAL["post_reads"])[-1][2] + 0.5 * plan.PERIOD


def test_the_model_timeline_is_the_cal_timeline_up_to_its_tail():
    cal = [row for row in plan.cal_timeline().rows if row[0] < plan.CAL["step"]]
    model = plan.model_timeline().rows
    assert [row for row in model if row[0] < plan.CAL["step"]] == cal
    assert all(state[f"din{i}"] == (240 >> i) & 1
               for t, state in model[len(cal):] for i in range(8))


def test_the_controller_holds_each_written_code(tmp_path):
    assert shutil.which("iverilog"), "iverilog is needed"
    timeline = plan.model_timeline()
    held, found = controller_codes(tmp_path, timeline)
    assert held[:15] == [-4] * 15 and found["cal_done"] == "1"
    # cut after cell 7's write of +2: the cells before it end on -4, the cells after it keep
    # the calibration's codes
    cut = plan.tail_writes()[7 * 7 + 3][2]
    partial = plan.Timeline()
    partial.rows = [row for row in timeline.rows if row[0] <= cut]
    partial.state = dict(partial.rows[-1][1])
    partial.set(cut + plan.PERIOD, we=0)
    calibrated, _ = controller_codes(tmp_path, plan.cal_timeline())
    held, _ = controller_codes(tmp_path, partial)
    assert held[:15] == [-4] * 7 + [2] + calibrated[8:15]


# the compares

def compare_wave(outs, start=1e-6, dt=0.5e-9):
    """cmp_clk, eq and cmp_out of a run of 100 ns compares: eq high for the first 30 ns,
    the clock high from 80 ns to the slot's end, the output set 2 ns after the clock."""
    count = len(outs)
    time = np.arange(0, start + (count + 1) * 100e-9, dt)
    slot = np.floor((time - start) / 100e-9)
    into = time - start - slot * 100e-9
    inside = (slot >= 0) & (slot < count)
    eq = np.where(inside & (into < 30e-9), VDD, 0.0)
    clock = np.where(inside & (into >= 80e-9), VDD, 0.0)
    out = np.zeros_like(time)
    for k, value in enumerate(outs):
        out[time >= start + k * 100e-9 + 82e-9] = VDD if value else 0.0
    return {"time": time, "cmp_clk": clock, "eq": eq, "cmp_out": out}


def test_compares_give_each_window_and_decision():
    outs = [k % 3 == 0 for k in range(model_bench.COMPARES)]
    found = model_bench.compares(compare_wave(outs), VDD)
    assert [out for _, _, out in found] == outs
    opened, decided, _ = found[5]
    assert opened == pytest.approx(1e-6 + 500e-9 + 30e-9, abs=0.5e-9)
    assert decided == pytest.approx(1e-6 + 500e-9 + 80e-9, abs=0.5e-9)


def test_a_missing_compare_fails():
    with pytest.raises(SystemExit, match="63"):
        model_bench.compares(compare_wave([True] * 63), VDD)


def test_switch_currents_are_averaged_over_each_window_with_their_sign():
    time = np.linspace(0, 1e-6, 1001)
    wave = {"time": time, "probe0": np.where(time < 0.5e-6, 1e-6, 3e-6),
            "probe1": -2e-6 * np.ones_like(time), "probe2": 5e-6 * np.ones_like(time)}
    probe_list = [("gcb3", "a", 1), ("gcb3", "b", -1), ("gct", "c", 1)]
    found = model_bench.bus_currents(wave, probe_list, [(0.1e-6, 0.2e-6), (0.6e-6, 0.9e-6)])
    assert found["gcb3"] == pytest.approx([3e-6, 5e-6])
    assert found["gct"] == pytest.approx([5e-6, 5e-6])


# the trip point

@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_decisions_bracket_a_known_trip(order):
    trip = 0.137
    differences = list(np.linspace(-2, 2, 41) + 0.013)
    if order == "falling":
        differences = differences[::-1]
    elif order == "shuffled":
        random.Random(5).shuffle(differences)
    decisions = [d > trip for d in differences]
    low, high = model_bench.bracket(differences, decisions)
    assert low == pytest.approx(0.113) and high == pytest.approx(0.213)
    assert low < trip < high


def test_overlapping_decisions_give_a_negative_bracket():
    low, high = model_bench.bracket([-1.0, 0.2, 0.1, 1.0], [False, False, True, True])
    assert (low, high) == (0.2, 0.1)


def test_decisions_all_alike_fail():
    with pytest.raises(SystemExit):
        model_bench.bracket([0.1, 0.2, 0.3], [True, True, True])


@pytest.mark.parametrize("reverse", [False, True])
def test_a_unary_trip_comes_from_the_other_unary_cells_alone(reverse):
    # unary 3 holds the compares nearest the trip on both sides, phase a (15) the next
    # nearest on one side
    differences = [0.05, -0.04, 0.3, -0.15, 0.5, -0.6, 1.0, -1.0, 0.2, -0.5]
    decisions = [True, False, True, False, True, False, True, False, True, False]
    trims = [3, 3, 15, 15, 0, 0, 7, 7, 15, 15]
    if reverse:
        differences, decisions, trims = differences[::-1], decisions[::-1], trims[::-1]
    brackets = model_bench.trip_brackets(differences, decisions, trims)
    assert brackets[3] == pytest.approx((-0.6, 0.5))
    assert brackets[0] == pytest.approx((-0.04, 0.05))
    assert brackets[11] == pytest.approx((-0.04, 0.05))
    # phase a: its own four decisions
    assert brackets[15] == pytest.approx((-0.15, 0.2))


def test_compares_belong_to_phase_a_then_each_unary_cell():
    trims = [model_bench.trim_of(k) for k in range(model_bench.COMPARES)]
    assert trims[:4] == [15] * 4 and trims[4:8] == [0] * 4 and trims[-4:] == [14] * 4


# a synthetic die through the whole model

def synthetic_die(seed=7):
    rng = np.random.default_rng(seed)
    lsb = 4.0
    die = {"i_ref": 16 * lsb + 0.3, "i_temp": 16 * lsb - 1.7,
           "i_unary": 16 * lsb * (1 + 0.015 * rng.standard_normal(15)),
           "i_binary": lsb * np.array([1, 2, 4, 8]) * (1 + 0.01 * rng.standard_normal(4)),
           "i_zero": 0.02,
           "sink": np.array([1, 2, 4]) * (1 + 0.05 * rng.standard_normal((16, 3))),
           "source": np.array([1, 2, 4]) * (1 + 0.05 * rng.standard_normal((16, 3)))}
    return die


def measured_from(die, trip):
    """What the deck would measure on a die whose comparator trips at `trip` (uA)."""
    dacs = [search.Caldac(die["sink"][j], die["source"][j]) for j in range(16)]
    result = search.calibrate(die["i_ref"], die["i_temp"], dacs[15], die["i_unary"], dacs[:15],
                              trip)
    calb, cala = [], []
    buses = {f"gcu{j}": np.zeros(64) for j in range(15)}
    temp_final = die["i_temp"] + dacs[15].current(result.codes[15])
    for k, (trim, code, difference, out) in enumerate(result.decisions):
        if trim == 15:
            calb.append(die["i_ref"])
            cala.append(die["i_temp"] + dacs[15].current(code))
        else:
            buses[f"gcu{trim}"][k] = die["i_unary"][trim] + dacs[trim].current(code)
            calb.append(buses[f"gcu{trim}"][k])
            cala.append(temp_final)
    post_unary = die["i_unary"] + np.array([dacs[j].current(result.codes[j]) for j in range(15)])
    pre_inl, _ = inl_dnl(transfer(die["i_zero"], die["i_binary"], die["i_unary"]))
    post_inl, _ = inl_dnl(transfer(die["i_zero"], die["i_binary"], post_unary))
    reads = {"pre": {"unary": die["i_unary"] * 1e-6, "binary": die["i_binary"] * 1e-6,
                     "i_zero": die["i_zero"] * 1e-6, "inl": float(np.max(np.abs(pre_inl)))},
             "post": {"inl_curve": post_inl}}
    measured = {"reads": reads, "decisions": [d[3] for d in result.decisions],
                "calb": np.array(calb), "cala": np.array(cala), "buses": buses,
                "sink": die["sink"][:15], "source": die["source"][:15]}
    return measured, result.codes


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_the_model_rebuilds_a_known_die(seed):
    measured, codes = measured_from(synthetic_die(seed), trip=0.21)
    result = model_bench.figures(measured, codes)
    assert result["codes_differ"] == 0
    assert result["inl_err_lsb"] < 1e-9 and result["inl_curve_err_lsb"] < 1e-9
    assert result["draw_mismatch_ua"] < 1e-9
    assert result["trip_bracket_ua"] > 0
    assert result["trip_ua"] == pytest.approx(0.21, abs=result["trip_bracket_ua"])


def test_a_bus_that_moves_far_from_balance_is_read_at_its_nearest_compare():
    die = synthetic_die(4)
    measured, codes = measured_from(die, trip=0.21)
    difference = measured["calb"] - measured["cala"]
    # calb sags in proportion to a compare's imbalance, as at ss_cold; the reference and
    # every cell are still read at balance
    sag = 0.2 * np.abs(difference)
    measured["calb"] = measured["calb"] - sag
    for j in range(15):
        measured["buses"][f"gcu{j}"] = measured["buses"][f"gcu{j}"] - np.where(
            measured["buses"][f"gcu{j}"] > 0, sag, 0.0)
    seen = measured["calb"] - measured["cala"]
    nearest = min(range(4), key=lambda k: abs(seen[k]))
    built = model_bench.build_die(measured)
    assert built["i_ref"] == pytest.approx(die["i_ref"] - sag[nearest])
    found = model_bench.draw_mismatch(built, measured)
    expected = max(sag[min(model_bench.compares_of(j), key=lambda k: abs(seen[k]))]
                   for j in range(15))
    assert found == pytest.approx(expected)
    # a cell read 0.1 uA off at balance shows as it is
    k = min(model_bench.compares_of(6), key=lambda k: abs(seen[k]))
    measured["buses"]["gcu6"][k] += 0.1 + sag[k]
    assert model_bench.draw_mismatch(built, measured) == pytest.approx(max(expected, 0.1))


@pytest.mark.parametrize("sign", [1, -1])
def test_a_cell_read_one_step_off_shows_in_both_inl_errors(sign):
    measured, codes = measured_from(synthetic_die(1), trip=0.21)
    post = measured["reads"]["post"]["inl_curve"]
    # the transistors' post-reads with unary 2 one CALDAC step (about 0.25 LSB) off
    lsb = (measured["reads"]["pre"]["binary"].sum() + measured["reads"]["pre"]["unary"].sum()) / 255
    step = np.zeros(256)
    step[3 * 16:] = sign * 1e-6 / lsb
    step -= np.arange(256) / 255 * step[-1]
    measured["reads"]["post"]["inl_curve"] = post + step
    result = model_bench.figures(measured, codes)
    assert result["inl_curve_err_lsb"] == pytest.approx(np.max(np.abs(step)), rel=1e-6)
    assert 0.2 < result["inl_curve_err_lsb"] < 0.3
    worst_after = np.max(np.abs(post + step))
    assert result["inl_lsb"] == pytest.approx(worst_after)
    assert result["inl_err_lsb"] == pytest.approx(abs(worst_after - np.max(np.abs(post))), abs=1e-9)
    assert result["inl_err_lsb"] <= result["inl_curve_err_lsb"]


def test_decisions_that_do_not_replay_the_controller_fail():
    measured, codes = measured_from(synthetic_die(2), trip=0.21)
    codes = list(codes)
    codes[4] += 1
    with pytest.raises(SystemExit, match="replay"):
        model_bench.figures(measured, codes)


def test_the_temp_caldac_is_taken_at_its_visited_codes():
    sink, source = np.array([1.1, 1.9, 4.2]), np.array([0.9, 2.1, 3.8])
    true = search.Caldac(sink, source)
    added = {code: true.current(code) for code in (0, 4, 6, 5)}
    found_sink, found_source = model_bench.visited_bits(added, [1, 2, 4], [1, 2, 4])
    assert found_sink == pytest.approx(sink)
    assert found_source == pytest.approx([1, 2, 4])
    added = {code: true.current(code) for code in (0, -4, -2, -3)}
    found_sink, found_source = model_bench.visited_bits(added, [1, 2, 4], [1, 2, 4])
    assert found_source == pytest.approx(source) and found_sink == pytest.approx([1, 2, 4])
    dac = model_bench.MeasuredCaldac({0: 0.0, -4: -3.75}, sink, source)
    assert dac.current(-4) == -3.75 and dac.current(3) == pytest.approx(3.0)
