import importlib.util
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("cmfb_layout", ROOT / "layout" / "cmfb.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def schematic_resistors():
    """Each rppd of ip/cmfb.spice as the unordered pair of its end nets."""
    pairs = []
    for line in (ROOT / "ip" / "cmfb.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 4 and words[0].startswith("xr") and words[4] == "rppd":
            pairs.append(frozenset(words[1:3]))
    return Counter(pairs)


def drawn_resistors(columns):
    return Counter(frozenset(column) for column in columns if column is not None)


def test_resistor_row_matches_the_schematic():
    columns = layout.resistor_columns()
    print(f"{len(columns)} columns, {columns.count(None)} dummies")
    assert drawn_resistors(columns) == schematic_resistors()
    assert sum(schematic_resistors().values()) == 13 + 13 + 19 + 20
    assert columns[0] is None and columns[-1] is None


def test_crossed_sense_unit_is_caught():
    """A unit whose lower end lands on the other string's node no longer matches."""
    crossed = list(layout.SENSE_P)
    crossed[6] = (crossed[6][0], layout.SENSE_N[6][1])
    saved, layout.SENSE_P = layout.SENSE_P, crossed
    try:
        columns = layout.resistor_columns()
    finally:
        layout.SENSE_P = saved
    assert drawn_resistors(columns) != schematic_resistors()


def test_sense_strings_alternate_unit_by_unit():
    columns = layout.resistor_columns()
    sides = []
    for column in columns:
        nets = " ".join(column or ())
        sides.append("p" if "sense_p" in nets or "if_p" in nets else "n" if "sense_n" in nets or "if_n" in nets else "")
    block = "".join(sides).strip()
    print(f"sense block: {block}")
    assert block == "pn" * 13


def test_strings_run_as_serpentines():
    """Every inner node joins exactly two heads, on one side of the row."""
    heads = Counter()
    for column in layout.resistor_columns():
        if column is not None:
            heads[("bottom", column[0])] += 1
            heads[("top", column[1])] += 1
    for (side, net), count in heads.items():
        if net.startswith(("sense_", "ref_")):
            assert count == 2, f"{net} has {count} heads on the {side}"
    ports = {net: side for (side, net) in heads if net in ("if_p", "if_n", "vdd", "ref", "sense")}
    print(f"terminals: {ports}")
    assert ports == {"if_p": "top", "if_n": "top", "vdd": "bottom", "ref": "bottom", "sense": "bottom"}
    assert heads[("bottom", "sense")] == 3


def test_chain_names_inner_nodes():
    assert layout.chain("a", ["x", "y"], "b") == [("a", "x"), ("x", "y"), ("y", "b")]
    assert layout.chain("a", [], "b") == [("a", "b")]
    assert layout.REFERENCE[7] == ("ref_7", "ref") and layout.REFERENCE[8] == ("ref", "ref_9")


def test_link_levels():
    placed = layout.levels({"p": [0, 2], "n": [1, 3], "q": [4, 6], "r": [5, 7], "s": [9, 10]})
    print(f"levels: {placed}")
    assert placed == {"p": 0, "n": 1, "q": 0, "r": 1, "s": 0}
    assert layout.levels({"a": [0, 5], "b": [1, 2], "c": [3, 4]}) == {"a": 0, "b": 1, "c": 1}
    assert layout.levels({}) == {}


def test_pair_and_mirror_rows_are_common_centroid():
    layout.check_order(layout.PAIR)
    layout.check_mirror()
    middle = (len(layout.MIRROR) - 1) / 2
    for letter in layout.MIRROR_COUNTS:
        print(f"mirror {letter}: centroid {layout.centroid(layout.MIRROR, letter)}")
        assert layout.centroid(layout.MIRROR, letter) == pytest.approx(middle)
    assert layout.centroid(layout.MIRROR, "T") == pytest.approx(8.0)


@pytest.mark.parametrize("order", [
    "DDDDDBBBBBRRRRRTT", "BDTBRRRDDBRDBDTR", "BDTBRRRDDBRDBDTRBB", "BDTBRRRDDBRDBDTRD", "BDTBRRRDDBRDBDTRX", "",
])
def test_wrong_mirror_rows_are_refused(order):
    with pytest.raises(ValueError):
        layout.check_mirror(order)


def test_mirror_units_match_the_schematic():
    """Unit counts and drains of xmd, xmt, xms and xmsr in ip/cmfb.spice."""
    names = {"D": "xmd_", "T": "xmt_", "B": "xms_", "R": "xmsr_"}
    drains = {letter: set() for letter in names}
    counts = Counter()
    for line in (ROOT / "ip" / "cmfb.spice").read_text().splitlines():
        words = line.split()
        for letter, prefix in names.items():
            if words and words[0].startswith(prefix):
                counts[letter] += 1
                drains[letter].add(words[1])
                assert "w=4u" in words and "l=2u" in words
    assert dict(counts) == layout.MIRROR_COUNTS
    assert {letter: net.pop() for letter, net in drains.items()} == layout.MIRROR_NETS


def test_stubs_of_two_nets_must_not_meet():
    drawing = layout.Loop("probe")
    drawing.stub(0.0, layout.PAIR_Y + 0.25, "amp", "tail")
    drawing.stub(1.0, layout.PAIR_Y + 0.25, "amp", "load")
    with pytest.raises(ValueError):
        drawing.stub(0.3, layout.PAIR_Y + 0.25, "amp", "amp")
    with pytest.raises(ValueError):
        layout.track_y("amp", "sense")


def test_rows_and_channels_stack_upwards():
    ys = [layout.MIRROR_Y, layout.LOW_Y, layout.FOLLOW_Y, layout.AMP_Y, layout.PAIR_Y, layout.RES_CHANNEL_Y,
          layout.TERMINAL_Y, layout.RES_Y, layout.PORT_Y]
    print(f"rows and channels: {ys}")
    assert ys == sorted(ys)
    assert layout.track_y("low", "vdd") < layout.FOLLOW_Y - 0.5
    left, bottom, right, top = layout.ring_box()
    assert bottom < layout.CC_Y and top > layout.CC_Y + layout.CC_SIDE and right > layout.CC_X + layout.CC_SIDE
