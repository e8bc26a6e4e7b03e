import importlib.util
import re
from pathlib import Path

import gdstk
import pytest
from draw import check_grid, grid_centroid

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("trim_mirror_layout", ROOT / "layout" / "trim_mirror.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def leg_currents(table, slope_x, slope_y):
    """Sum of each leg's unit currents, a unit drawing 1 + slope times its distance from the table's centre."""
    centre_x, centre_y = (len(table[0]) - 1) / 2, (len(table) - 1) / 2
    currents = {}
    for row, line in enumerate(table):
        for column, letter in enumerate(line):
            unit = 1 + slope_x * (column - centre_x) + slope_y * (row - centre_y)
            currents[letter] = currents.get(letter, 0.0) + unit
    return currents


def code_currents(table, slope_x, slope_y):
    """Output of codes 0 to 31 in units of the reference's own unit."""
    legs = leg_currents(table, slope_x, slope_y)
    unit = legs["R"] / 20
    return [(legs["F"] + sum(legs.get(str(bit), 0.0) for bit in range(5) if code >> bit & 1)) / unit
            for code in range(32)]


def test_drawn_tables_are_common_centroid():
    for line in reversed(layout.MIRROR):
        print(f"mirror tier: {line}")
    check_grid(layout.MIRROR, layout.MIRROR_UNITS)
    check_grid(layout.OUTPUT, layout.OUTPUT_UNITS)
    for letter in layout.MIRROR_UNITS:
        assert grid_centroid(layout.MIRROR, letter) == pytest.approx((14, 1))
    assert grid_centroid(layout.OUTPUT, "D") == pytest.approx((7, 1.5))


def test_centroid_of_known_tables():
    assert grid_centroid(["AB", "BA"], "A") == pytest.approx((0.5, 0.5))
    assert grid_centroid(["AAB", "BBB"], "A") == pytest.approx((0.5, 0))
    assert grid_centroid(["AB", "BB"], "B") == pytest.approx((2 / 3, 2 / 3))
    with pytest.raises(ValueError):
        grid_centroid(["AB"], "C")


def swapped(table, first, second):
    """The table with the units at two (row, column) places exchanged."""
    rows = [list(line) for line in table]
    (row_a, column_a), (row_b, column_b) = first, second
    rows[row_a][column_a], rows[row_b][column_b] = rows[row_b][column_b], rows[row_a][column_a]
    return ["".join(line) for line in rows]


def relabelled(table, place, letter):
    rows = [list(line) for line in table]
    rows[place[0]][place[1]] = letter
    return ["".join(line) for line in rows]


@pytest.mark.parametrize("table", [
    relabelled(layout.MIRROR, (0, 4), "3"),
    relabelled(layout.MIRROR, (1, 14), "F"),
    relabelled(layout.MIRROR, (1, 0), "R"),
    swapped(layout.MIRROR, (0, 4), (0, 0)),
    swapped(layout.MIRROR, (0, 2), (2, 2)),
    swapped(layout.MIRROR, (1, 14), (1, 13)),
    relabelled(layout.MIRROR, (1, 0), "5"),
    layout.MIRROR[:2],
    layout.MIRROR[:2] + [layout.MIRROR[2][:-1]],
    [],
])
def test_wrong_tables_are_refused(table):
    with pytest.raises(ValueError):
        check_grid(table, layout.MIRROR_UNITS)


def test_gradient_moves_no_step():
    """Under a linear gradient in x and y every code is still 33 + code units of the reference."""
    for slope_x, slope_y in ((0.002, 0.0), (0.0, 0.01), (-0.003, 0.02)):
        currents = code_currents(layout.MIRROR, slope_x, slope_y)
        print(f"slopes {slope_x}, {slope_y}: code 15 {currents[15]:.6f}, code 16 {currents[16]:.6f}")
        assert currents == pytest.approx([33 + code for code in range(32)], abs=1e-9)


def test_lopsided_bit_breaks_the_steps():
    """Bit 4 moved to one side of the array no longer steps by one unit under a gradient."""
    table = layout.MIRROR
    fours = [(row, column) for row, line in enumerate(table) for column, unit in enumerate(line) if unit == "4"]
    fixed = [(row, column) for row, line in enumerate(table) for column, unit in enumerate(line) if unit == "F"]
    for four, other in zip(sorted(fours, key=lambda place: -place[1]), sorted(fixed, key=lambda place: place[1])):
        if four[1] > other[1]:
            table = swapped(table, four, other)
    with pytest.raises(ValueError):
        check_grid(table, layout.MIRROR_UNITS)
    currents = code_currents(table, 0.02, 0.0)
    step = currents[16] - currents[15]
    print(f"lopsided bit 4: step from code 15 to 16 is {step:.3f} units")
    assert step < 0.5


def test_leg_currents_known_answer():
    legs = leg_currents(["ABA"], 0.1, 0.0)
    assert legs["A"] == pytest.approx(2.0)
    assert legs["B"] == pytest.approx(1.0)
    legs = leg_currents(["AB", "BB"], 0.0, 0.5)
    assert legs["A"] == pytest.approx(0.75)


def schematic_devices():
    devices = {}
    for line in (ROOT / "ip" / "trim_mirror.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("xm") or words and words[0].startswith("xsw"):
            count = re.search(r"\bm=(\d+)", line)
            devices[words[0]] = (words[1:4], int(count[1]))
    return devices


def test_legs_match_the_schematic():
    """Nets and unit counts of every leg as ip/trim_mirror.spice gives them."""
    devices = schematic_devices()
    names = {"R": ("xmcr", "xmr", "xswr"), "F": ("xmcf", "xmuf", "xswf")}
    names.update({bit: (f"xmc{bit}", f"xmu{bit}", f"xsw{bit}") for bit in "01234"})
    for letter, (cascode, mirror, switch) in names.items():
        top, drain, source, gate = layout.LEGS[letter]
        assert devices[cascode] == ([top, "iin", drain], layout.MIRROR_UNITS[letter])
        assert devices[mirror] == ([drain, "b", source], layout.MIRROR_UNITS[letter])
        assert devices[switch] == ([source, gate, "vss"], layout.MIRROR_UNITS[letter])
    assert devices["xmpd"] == (["sum", "sum", "vdd"], layout.OUTPUT_UNITS["D"])
    assert devices["xmpo"] == (["ib", "sum", "vdd"], layout.OUTPUT_UNITS["O"])
    assert layout.OUTPUT_DRAINS == {"D": "sum", "O": "ib"}


def test_joint_keeps_stubs_from_below_under_vss():
    below = [layout.JOINT.index(net) for net in ("sum", "b", "iin")]
    above = [layout.JOINT.index(net) for net in ("vdd", "t0", "t1", "t2", "t3", "t4")]
    assert max(below) < layout.JOINT.index("vss") < min(above)


def test_fault_patch_rewires_a_bit_four_unit():
    text = (ROOT / "tests" / "faults" / "trim_mirror_bit_unit.patch").read_text()
    assert "deliberate test bug" in text.splitlines()[0]
    tier, column = (int(value) for value in re.search(r"\(tier, column\) == \((\d+), (\d+)\)", text).groups())
    print(f"fault moves tier {tier}, column {column} ({layout.MIRROR[tier][column]}) to bit 3")
    assert layout.MIRROR[tier][column] == "4"


def drawn_outlines(shift=0.0):
    """Bare gdstk cells with the strips, fingers and active area of OUTLINES, the last strip moved by shift."""
    cells = {}
    for kind, (strips, fingers, width, height) in layout.OUTLINES.items():
        cell = gdstk.Cell(kind)
        cell.add(gdstk.rectangle((0, 0), (width, height), layer=1, datatype=0))
        for index, strip in enumerate(strips):
            centre = strip + (shift if index == len(strips) - 1 else 0.0)
            cell.add(gdstk.rectangle((centre - 0.08, 0), (centre + 0.08, height), layer=8, datatype=0))
        for finger in fingers:
            cell.add(gdstk.rectangle((finger - 0.2, -0.18), (finger + 0.2, height + 0.18), layer=5, datatype=0))
        cells[kind] = cell
    return cells


def test_outlines_check_refuses_a_moved_strip():
    layout.check_outlines(drawn_outlines())
    with pytest.raises(ValueError):
        layout.check_outlines(drawn_outlines(shift=0.05))
