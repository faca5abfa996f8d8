import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tables  # noqa: E402

SLOPE = 1.3 * 0.02585
VTH = 0.5


def ekv_current(vgs):
    return 1e-6 * np.log1p(np.exp((vgs - VTH) / (2 * SLOPE))) ** 2


def ekv_gm_id(vgs):
    x = (vgs - VTH) / (2 * SLOPE)
    return 1 / (1 + np.exp(-x)) / (np.log1p(np.exp(x)) * SLOPE)


def synthetic_sweep():
    vgs = np.arange(0, 1.8, 0.001)
    current = ekv_current(vgs)
    gm = current * ekv_gm_id(vgs)
    gds = current / 50
    cgg = np.full_like(vgs, 1e-14)
    vth = np.full_like(vgs, VTH)
    return vgs, current, gm, gds, cgg, vth


def vgs_at(target):
    low, high = VTH - 0.3, 1.8
    for _ in range(60):
        middle = (low + high) / 2
        if ekv_gm_id(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_interpolation_matches_the_analytic_curve():
    rows = {row["gm_id"]: row for row in tables.interpolate_gm_id(*synthetic_sweep(), targets=[5, 10, 20])}
    assert set(rows) == {5, 10, 20}
    for target, row in rows.items():
        vgs = vgs_at(target)
        assert row["vgs"] == pytest.approx(vgs, abs=1e-3)
        assert row["vov"] == pytest.approx(vgs - VTH, abs=1e-3)
        assert row["id"] == pytest.approx(ekv_current(vgs), rel=0.02)
        assert row["gain"] == pytest.approx(50 * target, rel=0.01)
        assert row["ft"] == pytest.approx(target * ekv_current(vgs) / (2 * np.pi * 1e-14), rel=0.02)
    assert rows[5]["id"] > rows[10]["id"] > rows[20]["id"]


def test_out_of_range_gm_id_is_left_out():
    peak = 1 / SLOPE
    rows = tables.interpolate_gm_id(*synthetic_sweep(), targets=[10, peak * 1.05])
    assert [row["gm_id"] for row in rows] == [10]


def test_pmos_signs_give_magnitudes():
    vgs, current, gm, gds, cgg, vth = synthetic_sweep()
    rows = tables.interpolate_gm_id(vgs, -current, gm, -gds, cgg, -vth, targets=[10])
    assert rows[0]["vov"] == pytest.approx(vgs_at(10) - VTH, abs=1e-3)
    assert rows[0]["id"] > 0


def test_wrdata_parses_and_rejects_garbage():
    good = " v-sweep  a  b\n 0.0 1.0 2.0\n 0.1 1.5 2.5\n"
    assert tables.parse_wrdata(good, 3).tolist() == [[0.0, 1.0, 2.0], [0.1, 1.5, 2.5]]
    with pytest.raises(ValueError):
        tables.parse_wrdata(good + " 0.2 1.7\n", 3)
    with pytest.raises(ValueError):
        tables.parse_wrdata(" v-sweep  a  b\n 0.0 1.0 x\n", 3)
    with pytest.raises(ValueError):
        tables.parse_wrdata(" v-sweep  a  b\n 0.0 1.0 nan\n", 3)
    with pytest.raises(ValueError):
        tables.parse_wrdata("", 3)


def test_figures_must_all_be_present():
    text = "rise10 = 6.6e-11\nfall10 = 4.8e-11\n"
    assert tables.parse_figures(text, ["rise10", "fall10"]) == {"rise10": 6.6e-11, "fall10": 4.8e-11}
    with pytest.raises(ValueError):
        tables.parse_figures(text, ["rise10", "slewr10"])
    with pytest.raises(ValueError):
        tables.parse_figures("rise10 = -1e-11\n", ["rise10"])
    with pytest.raises(ValueError):
        tables.parse_figures("rise10 = failed\n", ["rise10"])
