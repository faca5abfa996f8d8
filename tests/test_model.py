import numpy as np
import pytest

from model import batch, die, params, run
from model.linearity import inl_dnl_rows, transfers
from model.spectrum import sfdr_dbc
from tests import model_runs


def ideal_die(count=1, unary=None, trip=0.0):
    unary = np.full((count, 15), 64.0) if unary is None else np.asarray(unary, dtype=float)
    bits = np.broadcast_to(np.array([1.0, 2.0, 4.0]), (count, 16, 3)).copy()
    return die.Die(unary=unary, binary=np.tile([4.0, 8.0, 16.0, 32.0], (count, 1)),
                   dummy=np.full(count, 4.0), temp=np.full(count, 64.0), sink=bits,
                   source=bits.copy(), trip=np.full(count, trip))


def test_ideal_die_gives_codes_zero_and_inl_zero():
    dies = ideal_die()
    result = batch.calibrate_dies(dies)
    assert result.codes.tolist() == [[0] * 16]
    assert not result.range_flags.any()
    _, _, inl, dnl = inl_dnl_rows(transfers(dies.binary, batch.corrected_unary(dies, result.codes)))
    assert inl[0] == 0 and dnl[0] == 0


@pytest.mark.parametrize("high_ua, code", [(1.0, -1), (1.5, -2), (-1.0, 1), (-0.5, 0), (7.5, -7)])
def test_one_cell_off_ends_at_or_below_the_temp_source(high_ua, code):
    unary = np.full((1, 15), 64.0)
    unary[0, 3] += high_ua
    result = batch.calibrate_dies(ideal_die(unary=unary))
    want = [0] * 16
    want[3] = code
    assert result.codes[0].tolist() == want
    assert result.range_flags[0, 3] == (abs(high_ua) > 7)


@pytest.mark.parametrize("trip, temp_code", [(0.6, 0), (-0.6, 1), (-2.4, 3)])
def test_the_trip_moves_the_temp_code_and_cancels_in_the_unary_codes(trip, temp_code):
    # the temp source ends at or above balance (reference - temp - dac <= trip), within a step
    result = batch.calibrate_dies(ideal_die(trip=trip))
    assert result.codes[0, 15] == temp_code
    assert result.codes[0, :15].tolist() == [0] * 15


def test_a_unary_cell_one_lsb_high_has_a_known_inl():
    dies = ideal_die()
    dies.unary[0, 0] += 4.0
    inl, _, worst_inl, _ = inl_dnl_rows(transfers(dies.binary, dies.unary))
    assert worst_inl[0] == pytest.approx(17 * 255 / 256 - 16)
    assert inl[0, 16] == pytest.approx(worst_inl[0])


def test_worst_picks_the_largest_magnitude_in_both_orders():
    levels = np.tile(np.arange(256.0), (2, 1))
    levels[0, 100] += 0.3
    levels[0, 200] -= 0.6
    levels[1, 100] -= 0.6
    levels[1, 200] += 0.3
    _, _, inl, dnl = inl_dnl_rows(levels)
    assert inl == pytest.approx([0.6, 0.6])
    assert dnl == pytest.approx([0.6, 0.6])


def test_sfdr_of_an_ideal_transfer():
    levels = transfers(np.array([[1.0, 2.0, 4.0, 8.0]]), np.full((1, 15), 16.0))
    assert run.sfdr(levels)[0] == pytest.approx(sfdr_dbc(np.arange(256.0)))
    assert run.sfdr(levels)[0] == pytest.approx(67.4, abs=0.1)


def test_caldac_weights_from_the_sweep():
    steps = np.arange(1.0, 15.0)
    sink, source = params.caldac_weights(steps)
    assert sink.tolist() == [8.0, 8 + 9, 8 + 9 + 10 + 11]
    assert source.tolist() == [7.0, 7 + 6, 7 + 6 + 5 + 4]
    with pytest.raises(params.ParameterError):
        params.caldac_weights(steps[:13])


def test_split_sigma_known_answer(tmp_path):
    model_runs.write(tmp_path / "runs", samples_at=params.CORNERS)
    cells = params.Run(tmp_path / "runs", "cells")
    value = params.split_sigma(cells, "tt", [1, 2, 3, 4, 5])
    assert value == pytest.approx(np.sqrt(0.01 ** 2 / (1 / 8 - 1 / 16) / 25))


def test_load_reads_every_parameter(tmp_path):
    folder = model_runs.write(tmp_path / "runs", samples_at=params.CORNERS)
    p = params.load([folder], "ss_cold")
    assert p.unary_sigma.value == pytest.approx(np.sqrt(np.mean(np.square([1.2, 1.4, 1.6, 1.8, 2.0]))) / 100)
    assert "ss_cold samples 1 to 5" in p.unary_sigma.source
    assert p.sink_ua == pytest.approx([0.96, 0.96 + 0.97, 0.96 + 0.97 + 0.96 + 1.07])
    assert p.source_ua == pytest.approx([1.04, 1.04 + 1.0, 1.04 + 1.0 + 1.05 + 0.8])
    assert p.trip_sigma.value == pytest.approx(np.std([-0.2, -0.1, 0, 0.1, 0.2], ddof=1))
    # every bit of sample n is 2 (n - 3) % off the mean: sigma^2 = sum(error^2 u) / (4 * 3)
    assert p.sink_unit_sigma.value == pytest.approx(np.sqrt(0.02 ** 2 * 10 * 7 / 12))
    assert p.lsb_ua == pytest.approx(4.05)
    assert p.fractions.sum() == pytest.approx(1.0)
    assert p.unary_systematic == pytest.approx(0.001)


def test_samples_at_tt_alone_scale_by_gm_id(tmp_path):
    folder = model_runs.write(tmp_path / "runs", samples_at=("tt",))
    tt = params.load([folder], "tt")
    ss = params.load([folder], "ss_cold")
    ratio = params.GM_ID["ss_cold"]["unit"][0] / params.GM_ID["tt"]["unit"][0]
    assert ss.unary_sigma.value == pytest.approx(tt.unary_sigma.value * ratio)
    assert "times" in ss.unary_sigma.source and "gm/id" in ss.unary_sigma.source
    assert ss.split_sigma.value == pytest.approx(
        tt.split_sigma.value * params.GM_ID["ss_cold"]["split"][0] / params.GM_ID["tt"]["split"][0])


@pytest.mark.parametrize("damage", ["values", "header", "cells_log", "figure", "garbled", "steps",
                                    "cal", "bench"])
def test_missing_or_garbled_parameters_fail(tmp_path, damage):
    folder = model_runs.write(tmp_path / "runs", samples_at=params.CORNERS)
    spec = folder / "spec"
    if damage == "values":
        (spec / "values.csv").unlink()
    elif damage == "header":
        (spec / "values.csv").write_text("row,value\ninl,0.3\n")
    elif damage == "cells_log":
        (spec / "cells" / "tt" / "run.log").unlink()
    elif damage == "figure":
        path = spec / "cells" / "tt" / "run.log"
        path.write_text(path.read_text().replace("i_ref_ua = 64.0\n", ""))
    elif damage == "garbled":
        path = spec / "cells" / "tt_sample_2" / "run.log"
        path.write_text(path.read_text().replace("unary_sigma_pct = 1.4", "unary_sigma_pct = 1.4.2"))
    elif damage == "steps":
        (spec / "calpath" / "tt_sample_2" / "run.log").write_text(
            model_runs.calpath_log(model_runs.STEPS[:12]))
    elif damage == "cal":
        (spec / "cal" / "tt_sample_3" / "command.log").write_text("inl_lsb = 0.3\n")
    elif damage == "bench":
        import shutil
        shutil.rmtree(spec / "cmp")
    with pytest.raises(params.ParameterError):
        params.load([folder], "tt")


def test_a_later_folder_fills_a_missing_bench(tmp_path):
    first = model_runs.write(tmp_path / "first", samples_at=params.CORNERS)
    second = model_runs.write(tmp_path / "second", samples_at=params.CORNERS)
    import shutil
    shutil.rmtree(first / "spec" / "cmp")
    p = params.load([first, second], "tt")
    assert str(second) in p.sources["cmp"]


def test_scaled_mismatch_moves_only_the_errors():
    rng = np.random.default_rng(3)
    p = model_runs_parameters()
    mismatch = die.draw_mismatch(p, rng, 50)
    caldac = die.draw_caldacs(p, rng, 50)
    trip = die.draw_trip(p, rng, 50)
    same = die.currents(p, die.scaled(mismatch, 1.0, 1.0), caldac, trip)
    base = die.currents(p, mismatch, caldac, trip)
    assert np.array_equal(same.unary, base.unary)
    flat = die.currents(p, die.scaled(mismatch, 0.0, 0.0), caldac, trip)
    full = 16 * mismatch.lsb_ua
    assert flat.unary == pytest.approx(np.tile((full * (1 + p.unary_systematic))[:, None], 15))
    assert flat.reference == pytest.approx(full)
    assert base.reference == pytest.approx(full * (1 + mismatch.master))


def test_drift_with_flat_gm_id_changes_nothing(monkeypatch):
    p = model_runs_parameters()
    flat = {device: (9.0, 9.0, 9.0) for device in ("unit", "split", "sink", "source")}
    monkeypatch.setitem(params.GM_ID, p.corner, flat)
    p.drift_systematic_ua = 0.0
    rng = np.random.default_rng(4)
    mismatch = die.draw_mismatch(p, rng, 200)
    caldac = die.draw_caldacs(p, rng, 200)
    trip = die.draw_trip(p, rng, 200)
    p.noise_ua = 0.0
    dies = die.currents(p, mismatch, caldac, trip)
    codes = batch.calibrate_dies(dies).codes
    _, _, inl, dnl = inl_dnl_rows(transfers(dies.binary, batch.corrected_unary(dies, codes)))
    moved_inl, moved_dnl = run.drift(p, mismatch, caldac, trip, rng, to_hot=True)
    assert moved_inl == pytest.approx(inl) and moved_dnl == pytest.approx(dnl)


def model_runs_parameters():
    spread = params.Spread
    return params.CornerParameters(
        corner="tt", lsb_ua=4.0, lsb_sigma_ua=0.05, unary_sigma=spread(0.014, "test"),
        unary_systematic=0.001, temp_systematic=0.002, fractions=np.array([1, 2, 4, 8, 1]) / 16,
        split_sigma=spread(0.02, "test"), sink_ua=np.array([1.0, 2.0, 4.0]),
        source_ua=np.array([1.0, 2.0, 4.0]), sink_unit_sigma=spread(0.05, "test"),
        source_unit_sigma=spread(0.04, "test"), trip_ua=0.05, trip_sigma=spread(0.2, "test"),
        noise_ua=0.03, drift_systematic_ua=0.02, transistors={}, sources={})


def test_make_model_writes_its_table(tmp_path, capsys):
    folder = model_runs.write(tmp_path / "runs", samples_at=params.CORNERS)
    out = tmp_path / "model"
    assert run.main(["--runs", str(folder), "--dies", "2000", "--out", str(out)]) == 0
    text = (out / "model.txt").read_text()
    assert str(folder) in text and "INL at most 0.5 LSB" in text
    for corner in params.CORNERS:
        assert f"## {corner}" in text
    arrays = np.load(out / "model.npz")
    assert arrays["tt_inl_post"].shape == (2000,)
    assert np.median(arrays["tt_inl_post"]) < np.median(arrays["tt_inl_pre"])


def test_make_model_fails_without_its_runs(tmp_path, capsys):
    assert run.main(["--runs", str(tmp_path / "none"), "--dies", "2000",
                     "--out", str(tmp_path / "model")]) == 1
    assert "values.csv" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        run.main(["--runs", str(tmp_path), "--dies", "100"])


def test_a_folder_with_the_corner_wins(tmp_path):
    first = model_runs.write(tmp_path / "first", samples_at=("tt",), corners=("tt",))
    second = model_runs.write(tmp_path / "second", samples_at=params.CORNERS)
    assert str(first) in params.load([first, second], "tt").sources["lsb"]
    assert str(second) in params.load([first, second], "ff_hot").sources["lsb"]


def test_a_garbled_figure_fails_only_when_needed():
    found = params.Figures("version = 45a\nnoise_ua = 0.03\ntrip_ua = nan\n", "cmp tt")
    assert found["noise_ua"] == 0.03
    with pytest.raises(params.ParameterError):
        found["trip_ua"]
    with pytest.raises(params.ParameterError):
        found.need(["noise_ua", "wrong_decisions"])
