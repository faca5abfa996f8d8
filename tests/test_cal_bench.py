"""The cal bench's measurements on short synthetic waveforms, logs and netlists."""
import argparse
import random
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import cal_bench, plan
from model import search
from model.linearity import inl_dnl, transfer
from test_drift import controller_codes

CASE = Path(__file__).resolve().parent / "cases" / "cal_netlist.spice"
VDD = 1.8


# park switches and the deck

def test_park_switches_are_found_by_gate_with_the_sign_of_their_bus_end():
    switches = cal_bench.park_switches(CASE)
    assert [name for name, _, _ in switches["gcu0"]] == ["x0"]
    assert switches["gcu2"] == [("x2", "sky130_fd_pr__nfet_01v8", -1)]
    assert [sign for _, _, sign in switches["gcu1"]] == [1]
    assert [name for name, _, _ in switches["gcb3"]] == ["x18", "x19"]
    assert switches["gct"] == [("x21", "sky130_fd_pr__nfet_01v8", 1)]
    vectors = [vector for _, vector, _ in cal_bench.probes(switches)]
    assert vectors[0] == "@m.xdut.xcore.xarray.x0.msky130_fd_pr__nfet_01v8[id]"
    assert len(vectors) == 22 and vectors[-1].startswith("@m.xdut.xcore.xarray.x21.")


def test_a_missing_park_switch_or_netlist_fails(tmp_path):
    text = CASE.read_text().replace("X20 calb gcd1", "X20 calb gnd1")
    (tmp_path / "cut.spice").write_text(text)
    with pytest.raises(SystemExit, match="gcd1"):
        cal_bench.park_switches(tmp_path / "cut.spice")
    with pytest.raises(FileNotFoundError):
        cal_bench.park_switches(tmp_path / "absent.spice")


def test_a_park_switch_off_its_bus_fails(tmp_path):
    (tmp_path / "cut.spice").write_text(CASE.read_text().replace("X21 cala gct", "X21 calb gct"))
    with pytest.raises(SystemExit, match="cala"):
        cal_bench.park_switches(tmp_path / "cut.spice")


def test_the_deck_is_the_cal_deck_with_its_timeline_and_control_replaced():
    cal = (cal_bench.ROOT / "benches/cal.sp").read_text().replace("$ROOT", str(cal_bench.ROOT))
    text = cal_bench.deck("head.spice", "cells.spice", "/run/stim.txt", "/run/clock.txt",
                            ["i(vmp)", "v(xdut.eq)"], plan.bench_stop())
    lines = text.split("\n.control\n")[0].splitlines()
    assert lines[:2] == [cal.splitlines()[0], ".include head.spice"]
    assert ".include cells.spice" in lines and not any("nepdac_array.sp" in l for l in lines)
    assert '.model timeline d_source(input_file="/run/stim.txt")' in lines
    assert '.model clock d_source(input_file="/run/clock.txt")' in lines
    # every other line of the cal deck's circuit is there, in its order
    kept = [l for l in cal.split("\n.control\n")[0].splitlines()
            if "nepdac_array.sp" not in l and "d_source" not in l]
    assert [l for l in lines if l in kept] == kept
    assert f"tran 1n {plan.bench_stop() * 1e9:.0f}n 0 {cal_bench.STEP_LIMIT * 1e9:g}n" in text
    assert "wrdata cal_wave.txt i(vmp) v(xdut.eq)" in text
    assert "set num_threads=1" in text
    assert "probe_wave" not in text


def test_probed_vectors_are_saved_into_their_own_file():
    text = cal_bench.deck("head.spice", "cells.spice", "/run/stim.txt", "/run/clock.txt",
                          ["i(vmp)"], plan.bench_stop(), ["v(xdut.xcore.vbnc)"])
    assert "save i(vmp) v(xdut.xcore.vbnc)" in text
    assert "wrdata cal_wave.txt i(vmp)\n" in text
    assert "wrdata probe_wave.txt v(xdut.xcore.vbnc)" in text


def test_the_noise_deck_stops_after_the_noise():
    text = cal_bench.noise_deck("head.spice", "cells.spice")
    assert text.index(".include head.spice") < text.index(".include cells.spice")
    assert "noise v(calb, cala) ibal" in text and "tran " not in text
    assert "klu" not in text.lower()
    assert text.rstrip().endswith(".endc\n.end")


@pytest.mark.parametrize("change", [
    ("let nz = inoise_total\n", "let nz = onoise_total\n"),
    ("noise v(calb, cala) ibal", "* noise v(calb, cala) ibal"),
    (".control\n", ".control\n.endc\n.control\n"),
])
def test_a_cmp_deck_of_another_shape_fails(tmp_path, monkeypatch, change):
    (tmp_path / "benches").mkdir()
    text = (cal_bench.ROOT / "benches/cmp.sp").read_text()
    assert change[0] in text
    (tmp_path / "benches/cmp.sp").write_text(text.replace(change[0], change[1], 1))
    monkeypatch.setattr(cal_bench, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="cmp deck"):
        cal_bench.noise_deck("head.spice", "cells.spice")


# logs

def trim_log(codes):
    return "\n".join([f"trim unary{j} code = {codes[j]} range = 0" for j in range(15)]
                     + [f"trim temp0 code = {codes[15]} range = 0"]) + "\n"


def test_controller_codes_in_address_order():
    codes = [3, -7, 7, 0, -1, 1, -4, 5, -2, 6, -6, 2, -3, 4, -5, 1]
    assert cal_bench.controller_codes("noise\n" + trim_log(codes)) == codes


def test_a_missing_or_repeated_trim_fails():
    codes = list(range(-7, 9))
    with pytest.raises(SystemExit):
        cal_bench.controller_codes(trim_log(codes).replace("trim unary4 ", "trim unary3 "))
    with pytest.raises(SystemExit):
        cal_bench.controller_codes(trim_log(codes).replace("trim temp0", "trim temp1"))


def test_the_controller_running_ahead_is_counted():
    message = ("Instance: a.xdut.xctrl.actrl   Message: XSPICE time is behind vtime:\n"
               "XSPICE 1.548224033466567e-06\nCosim  1.55e-06\n")
    assert cal_bench.behind("x\n" + message * 3 + "y\n") == 3
    assert cal_bench.behind("Total iterations = 61958\n") == 0


def test_noise_and_iterations_are_read_or_fail():
    found = cal_bench.noise_ua("x\ncmp_noise fail 0 noise_ua 0.0282245\n")
    assert found == pytest.approx(0.0282245)
    with pytest.raises(SystemExit):
        cal_bench.noise_ua("cmp_noise fail 1 noise_ua 0.03\n")
    with pytest.raises(SystemExit):
        cal_bench.noise_ua("cmp_noise fail 0 noise_ua\n")
    log = "Total iterations = 61958\nTransient iterations = 61664\n"
    assert cal_bench.iterations(log) == 61958
    with pytest.raises(SystemExit):
        cal_bench.iterations("no count here\n")


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(SystemExit):
        cal_bench.load(tmp_path / "cal_wave.txt", 3)
    bad = tmp_path / "cal_wave.txt"
    bad.write_text("time i(vmp)\n" + "".join(f"{k} 1\n" for k in range(30)))
    with pytest.raises(SystemExit):
        cal_bench.load(bad, 3)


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
    time = np.arange(writes[0][2], plan.bench_stop(periods), 0.25e-9)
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
    found_sink, found_source = cal_bench.caldac_weights(time, current, plan.tail_windows(periods))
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
        assert windows[-1][3] < plan.bench_stop(periods)
    # din reaches 240 at the latches 30 ns after its change, well before the first window
    assert plan.tail_windows()[0][2] > plan.TAIL["din"] + plan.LATENCY + 2 * plan.PERIOD


def test_the_bench_timeline_is_the_cal_timeline_and_its_step_up_to_its_tail():
    cal = plan.cal_timeline().rows
    bench = plan.bench_timeline().rows
    assert [row for row in bench if row[0] <= plan.CAL["step"] + 2 * plan.PERIOD] == cal
    # the 127-to-128 step stands as it was until the old run's end
    assert plan.TAIL["din"] >= plan.CAL["stop"]
    assert all(state[f"din{i}"] == (240 >> i) & 1
               for t, state in bench[len(cal):] for i in range(8))
    assert bench[len(cal)][0] == plan.TAIL["din"]


def test_the_controller_holds_each_written_code(tmp_path):
    assert shutil.which("iverilog"), "iverilog is needed"
    timeline = plan.bench_timeline()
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
    outs = [k % 3 == 0 for k in range(cal_bench.COMPARES)]
    found = cal_bench.compares(compare_wave(outs), VDD)
    assert [out for _, _, out in found] == outs
    opened, decided, _ = found[5]
    assert opened == pytest.approx(1e-6 + 500e-9 + 30e-9, abs=0.5e-9)
    assert decided == pytest.approx(1e-6 + 500e-9 + 80e-9, abs=0.5e-9)


def test_a_missing_compare_fails():
    with pytest.raises(SystemExit, match="63"):
        cal_bench.compares(compare_wave([True] * 63), VDD)


def test_switch_currents_are_averaged_over_each_window_with_their_sign():
    time = np.linspace(0, 1e-6, 1001)
    wave = {"time": time, "probe0": np.where(time < 0.5e-6, 1e-6, 3e-6),
            "probe1": -2e-6 * np.ones_like(time), "probe2": 5e-6 * np.ones_like(time)}
    probe_list = [("gcb3", "a", 1), ("gcb3", "b", -1), ("gct", "c", 1)]
    found = cal_bench.bus_currents(wave, probe_list, [(0.1e-6, 0.2e-6), (0.6e-6, 0.9e-6)])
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
    low, high = cal_bench.bracket(differences, decisions)
    assert low == pytest.approx(0.113) and high == pytest.approx(0.213)
    assert low < trip < high


def test_overlapping_decisions_give_a_negative_bracket():
    low, high = cal_bench.bracket([-1.0, 0.2, 0.1, 1.0], [False, False, True, True])
    assert (low, high) == (0.2, 0.1)


def test_decisions_all_alike_fail():
    with pytest.raises(SystemExit):
        cal_bench.bracket([0.1, 0.2, 0.3], [True, True, True])


@pytest.mark.parametrize("reverse", [False, True])
def test_a_unary_trip_comes_from_the_other_unary_cells_alone(reverse):
    # unary 3 holds the compares nearest the trip on both sides, phase a (15) the next
    # nearest on one side; the modelled currents sit 0.01 uA above those carried
    in_place = [0.05, -0.04, 0.3, -0.15, 0.5, -0.6, 1.0, -1.0, 0.2, -0.5]
    decisions = [True, False, True, False, True, False, True, False, True, False]
    trims = [3, 3, 15, 15, 0, 0, 7, 7, 15, 15]
    modelled = [d + (0.01 if t != 15 else 0.0) for d, t in zip(in_place, trims)]
    if reverse:
        in_place, modelled = in_place[::-1], modelled[::-1]
        decisions, trims = decisions[::-1], trims[::-1]
    brackets = cal_bench.trip_brackets(in_place, modelled, decisions, trims)
    assert brackets[3] == pytest.approx((-0.59, 0.51))
    assert brackets[0] == pytest.approx((-0.03, 0.06))
    assert brackets[11] == pytest.approx((-0.03, 0.06))
    # phase a: every unary compare, in the currents carried, and none of its own
    assert brackets[15] == pytest.approx((-0.04, 0.05))


def test_a_trip_bracketed_by_one_trim_alone_fails():
    # only unary 3's compares bracket anything: leaving them out leaves every decision alike
    in_place = [0.05, -0.04, 0.3, 0.5]
    decisions = [True, False, True, True]
    with pytest.raises(SystemExit, match="bracket"):
        cal_bench.trip_brackets(in_place, in_place, decisions, [3, 3, 0, 7])


def test_compares_belong_to_phase_a_then_each_unary_cell():
    trims = [cal_bench.trim_of(k) for k in range(cal_bench.COMPARES)]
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


def measured_from(die, trip, noise=None):
    """What the deck would measure on a die whose comparator trips at `trip` (uA)."""
    dacs = [search.Caldac(die["sink"][j], die["source"][j]) for j in range(16)]
    result = search.calibrate(die["i_ref"], die["i_temp"], dacs[15], die["i_unary"], dacs[:15],
                              trip, noise=noise)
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
    calb, cala = np.array(calb), np.array(cala)
    measured = {"reads": reads, "decisions": [d[3] for d in result.decisions],
                "calb": calb, "cala": cala, "buses": buses,
                "sink": die["sink"][:15], "source": die["source"][:15],
                # a larger calb current pulls calb down, 0.1 V a uA past the trip
                "calb_move": -0.1 * (calb - cala - trip)}
    return measured, result.codes


def phase_a_margin(measured, trip):
    """How far phase A's compares lay from the trip."""
    differences = measured["calb"] - measured["cala"]
    return min(abs(differences[k] - trip) for k in cal_bench.compares_of(15))


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_the_model_rebuilds_a_known_die(seed):
    measured, codes = measured_from(synthetic_die(seed), trip=0.21)
    result = cal_bench.figures(measured, codes)
    # the model's phase a trip lies nearer the trip than any of phase a's compares
    assert phase_a_margin(measured, 0.21) > abs(result["trip_ua"] - 0.21)
    assert result["codes_differ"] == 0
    assert result["model_codes"] == codes
    assert result["inl_err_lsb"] < 1e-9 and result["inl_curve_err_lsb"] < 1e-9
    assert result["draw_mismatch_ua"] < 1e-9
    assert result["trip_bracket_ua"] > 0
    assert result["trip_ua"] == pytest.approx(0.21, abs=result["trip_bracket_ua"])


def flipping(index, outs):
    """Comparator noise that turns compare `index` against its noise-free decision."""
    count = iter(range(64))
    return lambda: (100.0 if outs[index] else -100.0) if next(count) == index else 0.0


@pytest.mark.parametrize("seed", [2, 3, 4])
def test_the_model_searches_phase_a_itself(seed):
    """The transistors' comparator takes phase A's first magnitude compare the wrong way:
    the model, searching on the measured currents, ends where the noise-free search ends."""
    die = synthetic_die(seed)
    dacs = [search.Caldac(die["sink"][j], die["source"][j]) for j in range(16)]
    clean = search.calibrate(die["i_ref"], die["i_temp"], dacs[15], die["i_unary"], dacs[:15], 0.21)
    outs = [d[3] for d in clean.decisions]
    measured, codes = measured_from(die, trip=0.21, noise=flipping(1, outs))
    assert codes[15] != clean.codes[15]
    result = cal_bench.figures(measured, codes)
    assert result["model_codes"] == clean.codes
    assert result["codes_differ"] >= 1
    assert result["inl_curve_err_lsb"] > 0.05


def test_a_cell_that_carries_less_on_calb_moves_the_trip_not_the_codes():
    measured, codes = measured_from(synthetic_die(7), trip=0.21)
    plain = cal_bench.figures(measured, codes)
    # every unary cell carries 0.03 uA less on calb than its read and caldac give
    measured["calb"][4:] -= 0.03
    for j in range(15):
        measured["buses"][f"gcu{j}"][cal_bench.compares_of(j)] -= 0.03
    result = cal_bench.figures(measured, codes)
    assert result["model_codes"] == plain["model_codes"] == codes
    assert result["draw_mismatch_ua"] == pytest.approx(0.03)
    # phase a's trip is in the currents carried
    assert result["trip_ua"] == pytest.approx(plain["trip_ua"] - 0.03)


@pytest.mark.parametrize("order", [1, -1])
def test_the_stillest_compare_is_the_one_whose_bus_moved_least(order):
    moves = order * np.array([0.2, -0.05, 0.01, -0.3, 0.004, -0.02])
    assert cal_bench.stillest(moves, [0, 1, 2, 3]) == 2
    assert cal_bench.stillest(moves, [3, 4, 5]) == 4


def test_bus_moves_over_known_windows():
    time = np.linspace(0, 100e-9, 101)
    calb = 0.6 + 2e6 * np.maximum(time - 40e-9, 0.0)
    found = cal_bench.bus_moves(time, calb, [(0, 30e-9), (30e-9, 80e-9), (50e-9, 60e-9)])
    assert found == pytest.approx([0.0, 0.08, 0.02])


def test_a_bus_that_moves_is_read_at_the_compare_where_it_stood_still():
    die = synthetic_die(4)
    measured, codes = measured_from(die, trip=0.21)
    # calb sags in proportion to how far a compare lay from the trip, as at ss_cold; the
    # reference and every cell are still read where calb held its level
    sag = 0.2 * np.abs(measured["calb"] - measured["cala"] - 0.21)
    measured["calb"] = measured["calb"] - sag
    for j in range(15):
        measured["buses"][f"gcu{j}"] = measured["buses"][f"gcu{j}"] - np.where(
            measured["buses"][f"gcu{j}"] > 0, sag, 0.0)
    nearest = cal_bench.stillest(measured["calb_move"], range(4))
    built = cal_bench.build_die(measured)
    assert built["i_ref"] == pytest.approx(die["i_ref"] - sag[nearest])
    found = cal_bench.draw_mismatch(built, measured)
    expected = max(sag[cal_bench.stillest(measured["calb_move"], cal_bench.compares_of(j))]
                   for j in range(15))
    assert found == pytest.approx(expected)
    # the compare nearest equal currents would have given more
    seen = measured["calb"] - measured["cala"]
    assert max(sag[min(cal_bench.compares_of(j), key=lambda k: abs(seen[k]))]
               for j in range(15)) > found
    # a cell read 0.1 uA off where calb stood still shows as it is
    k = cal_bench.stillest(measured["calb_move"], cal_bench.compares_of(6))
    measured["buses"]["gcu6"][k] += 0.1 + sag[k]
    assert cal_bench.draw_mismatch(built, measured) == pytest.approx(max(expected, 0.1))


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
    result = cal_bench.figures(measured, codes)
    assert result["inl_curve_err_lsb"] == pytest.approx(np.max(np.abs(step)), rel=1e-6)
    assert 0.2 < result["inl_curve_err_lsb"] < 0.3
    worst_after = np.max(np.abs(post + step))
    assert result["inl_err_lsb"] == pytest.approx(abs(worst_after - np.max(np.abs(post))), abs=1e-9)
    assert result["inl_err_lsb"] <= result["inl_curve_err_lsb"]


def test_decisions_that_do_not_replay_the_controller_fail():
    measured, codes = measured_from(synthetic_die(2), trip=0.21)
    codes = list(codes)
    codes[4] += 1
    with pytest.raises(SystemExit, match="replay"):
        cal_bench.figures(measured, codes)


def test_the_temp_caldac_is_taken_at_its_visited_codes():
    sink, source = np.array([1.1, 1.9, 4.2]), np.array([0.9, 2.1, 3.8])
    true = search.Caldac(sink, source)
    added = {code: true.current(code) for code in (0, 4, 6, 5)}
    found_sink, found_source = cal_bench.visited_bits(added, [1, 2, 4], [1, 2, 4])
    assert found_sink == pytest.approx(sink)
    assert found_source == pytest.approx([1, 2, 4])
    added = {code: true.current(code) for code in (0, -4, -2, -3)}
    found_sink, found_source = cal_bench.visited_bits(added, [1, 2, 4], [1, 2, 4])
    assert found_source == pytest.approx(source) and found_sink == pytest.approx([1, 2, 4])
    dac = cal_bench.MeasuredCaldac({0: 0.0, -4: -3.75}, sink, source)
    assert dac.current(-4) == -3.75 and dac.current(3) == pytest.approx(3.0)


# outside signoff (make cal)

def test_a_standalone_run_gets_signoffs_header_cells_and_start_up_file(tmp_path, monkeypatch):
    from scripts import run_deck
    monkeypatch.setattr(run_deck, "netlists", lambda schematic=False: ([CASE], []))
    args = argparse.Namespace(corner="ss", seed=4, out=str(tmp_path / "run"))
    header, netlist, run, vdd, env = cal_bench.standalone(args)
    text = header.read_text()
    assert ".option seed=4" in text and ".temp -40" in text and vdd == 1.62
    assert ".param MC_MM_SWITCH=1" in text
    # the park switches are found in the written netlist itself
    assert cal_bench.park_switches(netlist)["gct"] == [("x21", "sky130_fd_pr__nfet_01v8", 1)]
    init = Path(env["SPICE_USERINIT_DIR"]) / ".spiceinit"
    assert "set ngbehavior=hsa" in init.read_text() and "set num_threads=1" in init.read_text()
    assert run == (tmp_path / "run").resolve()
