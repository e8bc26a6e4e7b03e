import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("mixer_layout", Path(__file__).parent.parent / "layout" / "mixer.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def test_drawn_orders_are_common_centroid():
    for name, order, letters in (("transconductors", layout.TRANSCONDUCTOR, "AB"), ("bleed", layout.BLEED, "AB"),
                                 ("loads", layout.LOAD, "AB"), ("switches", layout.SWITCHES, "ABCD")):
        print(f"{name}: {order}")
        layout.check_order(order, letters)
    assert layout.centroid(layout.SWITCHES, "A") == pytest.approx(3.5)
    assert layout.centroid(layout.SWITCHES, "C") == pytest.approx(3.5)


def test_centroid_of_known_rows():
    assert layout.centroid("ABBA", "A") == pytest.approx(1.5)
    assert layout.centroid("AABB", "B") == pytest.approx(2.5)
    assert layout.centroid("ABCDABCD", "A") == pytest.approx(2.0)
    assert layout.centroid("ABCDABCD", "D") == pytest.approx(5.0)
    with pytest.raises(ValueError):
        layout.centroid("ABBA", "C")


@pytest.mark.parametrize("order, letters", [
    ("AABB", "AB"), ("BBAA", "AB"), ("ABAB", "AB"), ("ABBAA", "AB"), ("ABCA", "AB"), ("", "AB"),
    ("ABCDABCD", "ABCD"), ("AABBCCDD", "ABCD"), ("ABCDDCB", "ABCD"), ("ABBA", "ABCD"), ("ABCDDCBE", "ABCD"),
])
def test_wrong_orders_are_refused(order, letters):
    with pytest.raises(ValueError):
        layout.check_order(order, letters)


def test_each_lo_phase_meets_both_ifs_on_one_centroid():
    """LO feedthrough cancels at the IF when each phase drives equal units of if_p and if_n about one centre."""
    for phase in ("lo_p", "lo_n"):
        places = {"if_p": [], "if_n": []}
        for index, letter in enumerate(layout.SWITCHES):
            drain, gate, _ = layout.SWITCH_NETS[letter]
            if gate == phase:
                places[drain].append(index)
        print(f"{phase}: if_p units {places['if_p']}, if_n units {places['if_n']}")
        assert len(places["if_p"]) == len(places["if_n"]) == 2
        assert sum(places["if_p"]) / 2 == pytest.approx(sum(places["if_n"]) / 2)


def test_switch_table_matches_the_schematic():
    """xs1 to xs4 of ip/mixer.spice, in the letters A to D."""
    nets = {}
    for line in (Path(__file__).parent.parent / "ip" / "mixer.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] in ("xs1", "xs2", "xs3", "xs4"):
            nets["ABCD"["xs1 xs2 xs3 xs4".split().index(words[0])]] = (words[1], words[2], words[3])
    assert nets == layout.SWITCH_NETS


def test_origins_are_mirror_images():
    widths = [1.32, 1.83, 1.83, 1.32]
    edges = layout.origins(widths, 0.34)
    assert edges[0] == pytest.approx(-(sum(widths) + 3 * 0.34) / 2)
    for (left, width), (right, mirror_width) in zip(zip(edges, widths), reversed(list(zip(edges, widths)))):
        assert left + width / 2 == pytest.approx(-(right + mirror_width / 2))
    assert layout.origins([2.0], 0.34) == [pytest.approx(-1.0)]


def test_tracks_pick_the_nearest_of_their_net():
    ys = [y for net, y in layout.CHANNELS["gate"] if net == "vss"]
    assert layout.track_y("gate", "vss", near=0.0) == pytest.approx(max(ys))
    assert layout.track_y("gate", "vss", near=-10.0) == pytest.approx(min(ys))
    with pytest.raises(ValueError):
        layout.track_y("gate", "if_p")


def test_tails_change_levels_at_the_centre():
    low, high = layout.track_y("tail", "tail_p", x=-5.0), layout.track_y("tail", "tail_n", x=-5.0)
    assert low < high
    assert layout.track_y("tail", "tail_p", x=5.0) == pytest.approx(high)
    assert layout.track_y("tail", "tail_n", x=5.0) == pytest.approx(low)
    assert layout.track_y("top", "lo_p", x=5.0) == layout.track_y("top", "lo_p", x=-5.0)


def runs(nets):
    """The groups of tracks between vss shields."""
    groups, group = [], []
    for net in nets + ["vss"]:
        if net == "vss":
            if group:
                groups.append(group)
            group = []
        else:
            group.append(net)
    return groups


def test_shielded_runs_read_the_same_after_the_swap():
    """Each run of tracks between shields, swapped, is itself read the other way."""
    for name in ("top", "gate"):
        nets = [net for net, _ in layout.CHANNELS[name]]
        print(f"{name}: {nets}")
        assert nets[0] == nets[-1] == "vss"
        for group in runs(nets):
            assert [layout.swap(net) for net in group] == list(reversed(group))
    assert runs(["vss", "lo_p", "vss", "lo_n", "lo_p", "vss"]) == [["lo_p"], ["lo_n", "lo_p"]]


def switch_half():
    """Strip nets of the switch row's left half, dummies as vss, the centre dummy included."""
    strips = [["vss"]]
    for letter in layout.SWITCHES[:len(layout.SWITCHES) // 2]:
        drain, _, source = layout.SWITCH_NETS[letter]
        unit = [source, drain, source, drain]
        strips.append(list(reversed(unit)) if letter in layout.SWITCH_FLIPPED else unit)
    return strips + [["vss"]]


def test_switch_neighbours_are_p_n_symmetric():
    """Strips that face each other across a gap of the switch row pair off with their swapped images."""
    half = switch_half()
    facing = sorted(tuple(sorted((left[-1], right[0]))) for left, right in zip(half, half[1:]))
    print(f"facing strips: {facing}")
    swapped = sorted(tuple(sorted((layout.swap(a), layout.swap(b)))) for a, b in facing)
    assert facing == swapped
    assert ("tail_p", "vss") in facing and ("tail_n", "vss") in facing


def test_unflipped_switch_row_is_not_symmetric():
    """Without the flipped units the end dummy faces a tail that the centre does not mirror."""
    flipped, layout.SWITCH_FLIPPED = layout.SWITCH_FLIPPED, ""
    try:
        half = switch_half()
    finally:
        layout.SWITCH_FLIPPED = flipped
    facing = sorted(tuple(sorted((left[-1], right[0]))) for left, right in zip(half, half[1:]))
    swapped = sorted(tuple(sorted((layout.swap(a), layout.swap(b)))) for a, b in facing)
    assert facing != swapped


def test_feeds_and_couplers_mirror_about_the_axis():
    (p_feed, n_feed) = layout.feed_origins()
    span = layout.FEED_PITCH * (layout.FEED_SEGMENTS - 1) + layout.FEED_WIDTH
    assert p_feed + span == pytest.approx(-n_feed)
    (p_x, p_y), (n_x, n_y) = layout.cc_origins()
    assert p_x + layout.CC_SIDE == pytest.approx(-n_x)
    assert p_y == n_y
    assert layout.FEED_SEGMENTS * layout.FEED_LENGTH == pytest.approx(4 * 120)
