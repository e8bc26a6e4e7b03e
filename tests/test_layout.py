import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "lna_core_layout", Path(__file__).parent.parent / "layout" / "lna_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def test_drawn_order_is_common_centroid():
    print(f"order {layout.ORDER}")
    layout.check_order(layout.ORDER)
    assert layout.centroid(layout.ORDER, "A") == pytest.approx(3.5)
    assert layout.centroid(layout.ORDER, "B") == pytest.approx(3.5)


def test_centroid_of_known_rows():
    assert layout.centroid("AABB", "A") == pytest.approx(0.5)
    assert layout.centroid("AABB", "B") == pytest.approx(2.5)
    assert layout.centroid("BBAA", "A") == pytest.approx(2.5)


@pytest.mark.parametrize("order", ["AAAABBBB", "BBBBAAAA", "ABABABAB", "ABBAABBAA", "ABBACAAB", ""])
def test_wrong_orders_are_refused(order):
    with pytest.raises(ValueError):
        layout.check_order(order)


def test_row_mirrors_p_onto_n():
    axis = layout.mirror_axis(layout.ORDER)
    units = layout.unit_origins(layout.ORDER)
    for (x, side), (x_mirror, side_mirror) in zip(units, reversed(units)):
        assert x + layout.UNIT_WIDTH / 2 == pytest.approx(2 * axis - x_mirror - layout.UNIT_WIDTH / 2)
        assert side != side_mirror
