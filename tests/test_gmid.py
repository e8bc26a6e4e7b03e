import math

import pytest

from bodlyn import gmid


def row(vgs, ids, gm, gds=1e-5, cgg=10e-15, cgsol=2e-15, cgdol=2e-15):
    return {"vgs": vgs, "ids": ids, "gm": gm, "gds": gds, "cgg": cgg, "cgsol": cgsol, "cgdol": cgdol}


def test_derived_figures_of_one_point():
    point, = gmid.table([row(0.6, 1e-4, 1e-3, gds=5e-5)])
    assert point["gm_id"] == pytest.approx(10)
    assert point["id_w"] == pytest.approx(1e-4 / gmid.WIDTH_UM)
    assert point["gds_id"] == pytest.approx(0.5)
    assert point["cgg_w_ff"] == pytest.approx(14 / gmid.WIDTH_UM)
    assert point["ft_ghz"] == pytest.approx(1e-3 / (2 * math.pi * 14e-15) / 1e9)


def test_pmos_signs_give_positive_figures():
    point, = gmid.table([row(0.6, -1e-4, 1e-3, gds=5e-5, cgg=10e-15)])
    assert point["gm_id"] == pytest.approx(10)
    assert point["gds_id"] == pytest.approx(0.5)


def test_interpolation_at_a_gm_id_both_ways():
    points = gmid.table([row(0.4, 1e-5, 2e-4), row(0.6, 1e-4, 1e-3)])
    assert [point["gm_id"] for point in points] == pytest.approx([20, 10])
    middle = gmid.at(points, 15)
    assert middle["vgs"] == pytest.approx(0.5)
    assert gmid.at(list(reversed(points)), 15)["vgs"] == pytest.approx(0.5)
    assert gmid.at(points, 25) is None


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.1 1e-6 0.1 1e-5\n")
    with pytest.raises(ValueError, match="columns"):
        gmid.read_sweep(path)
    path.write_text("")
    with pytest.raises(ValueError, match="no rows"):
        gmid.read_sweep(path)


def test_kit_sweep_stays_under_the_thermal_limit(tmp_path):
    """gm/ID can't pass q/(kT), 38.7 /V at 27 C; it falls as the device leaves weak inversion."""
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        results = gmid.sweep(device, "tt", 27, tmp_path)
        points = results[0.26]
        peak = max(point["gm_id"] for point in points)
        assert 15 < peak < 38.7
        strong = gmid.at(points, 5)
        assert strong is not None and strong["vgs"] > gmid.at(points, 15)["vgs"]
        assert strong["id_w"] > gmid.at(points, 15)["id_w"]
