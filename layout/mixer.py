# Gilbert mixer layout

import argparse
from pathlib import Path

from draw import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, VIA1, VIA2,
                  VIA3, Drawing, kit_cells, snap)

# Unit orders along each row. A and B are the p and n sides; in the switch
# row A to D are xs1 to xs4, so lo_p drives A and D and lo_n drives B and C.
TRANSCONDUCTOR = "ABBA"
SWITCHES = "ABCDDCBA"
BLEED = "ABBA"
LOAD = "ABBA"

# drain, gate and source of each unit
TRANSCONDUCTOR_NETS = {"A": ("tail_p", "gate_p", "vss"), "B": ("tail_n", "gate_n", "vss")}
SWITCH_NETS = {"A": ("if_p", "lo_p", "tail_p"), "B": ("if_n", "lo_n", "tail_p"),
               "C": ("if_p", "lo_n", "tail_n"), "D": ("if_n", "lo_p", "tail_n")}
BLEED_NETS = {"A": ("tail_p", "vbp", "vdd"), "B": ("tail_n", "vbp", "vdd")}
LOAD_NETS = {"A": "if_p", "B": "if_n"}

# Each unit is half a schematic device. The replica PCell is one string of six
# 1.78 um fingers; its inner strips join only neighbouring fingers, so they are
# six devices in series. R_b is one feed of twelve 40 um segments a side, which
# LVS sums to the four 120 um resistors.
DEVICES = {
    "gm": ("nmos", {"w": "8u", "l": "0.26u", "ng": 4}),
    "gm_dummy": ("nmos", {"w": "4u", "l": "0.26u", "ng": 2}),
    "replica": ("nmos", {"w": "10.68u", "l": "0.26u", "ng": 6}),
    "switch": ("nmos", {"w": "9u", "l": "0.13u", "ng": 3}),
    "switch_dummy": ("nmos", {"w": "6u", "l": "0.13u", "ng": 2}),
    "bleed": ("pmos", {"w": "30u", "l": "0.26u", "ng": 6}),
    "bleed_dummy": ("pmos", {"w": "10u", "l": "0.26u", "ng": 2}),
    "load": ("rppd", {"w": "2u", "l": "16.85u", "b": 0}),
    "feed": ("rppd", {"w": "0.5u", "l": "40u", "b": 0, "NumberOfSegments": 12,
                      "SegmentConnection": "Serial", "SegmentSpacing": "1.5u"}),
    "cc": ("cmim", {"w": "26.5u", "l": "26.5u"}),
}
FEED_SEGMENTS = 12
FEED_PITCH = 1.5
FEED_WIDTH = 0.5
FEED_LENGTH = 40.0
LOAD_WIDTH = 2.0
LOAD_LENGTH = 16.85
LOAD_PITCH = 3.0
CC_SIDE = 26.5

GAP = 0.34
TRACK = 0.3
STEP = 0.6
STUB = 0.2
CLEAR = 1.1

# Rows bottom up: transconductors with the replicas, switches, bleed PMOS under
# its n-well tie, loads. Channels of M3 tracks lie between the rows, each given
# by its first track centre, the step to the next and its nets in that order.
# The transconductors and the switches share the tail tracks, which vss tracks
# keep apart, and M4 risers join them to the bleed channel's.
GM_Y = 0.0
CHANNELS = {
    "gate": (GM_Y - 1.0, -STEP, ["vss", "gate_p", "ib", "gate_n", "vss"]),
    "switch": (GM_Y + 2.0 + STEP, STEP, ["vss", "tail_n", "vss", "tail_p", "vss", "lo_p", "lo_n"]),
}


def last_track(channel):
    first, step, nets = CHANNELS[channel]
    return first + step * (len(nets) - 1)


SWITCH_Y = last_track("switch") + CLEAR
CHANNELS["if"] = (SWITCH_Y + 3.0 + STEP, STEP, ["if_p", "if_n"])
CHANNELS["bleed"] = (last_track("if") + 2 * STEP, STEP, ["tail_n", "vbp", "tail_p"])
BLEED_Y = last_track("bleed") + CLEAR
NTAP_Y = BLEED_Y + 6.0
LOAD_Y = NTAP_Y + 3.5

LABELS = {"gate_p": "gate", "gate_n": "gate", "ib": "gate", "tail_p": "switch", "tail_n": "switch",
          "lo_p": "switch", "lo_n": "switch", "if_p": "if", "if_n": "if", "vbp": "bleed"}
TAIL_RISER = {"tail_p": -7.5, "tail_n": 7.5}
TIE_X = 13.6
FEED_X = 15.1
CC_GAP = 2.0
CC_TOP = -4.0
GATE_TAB = {"gate_p": -4.0, "gate_n": 4.0}


def centroid(order, letter):
    """Mean position along the row of the units of one device."""
    places = [index for index, unit in enumerate(order) if unit == letter]
    if not places:
        raise ValueError(f"no unit {letter} in {order!r}")
    return sum(places) / len(places)


def check_order(order, letters="AB"):
    """Refuse an order whose devices differ in unit count or do not share one centroid."""
    if set(order) - set(letters):
        raise ValueError(f"order {order!r} holds a unit outside {letters}")
    counts = {order.count(letter) for letter in letters}
    if len(counts) != 1:
        raise ValueError(f"order {order!r} has unequal devices")
    centres = {letter: centroid(order, letter) for letter in letters}
    if max(centres.values()) - min(centres.values()) > 1e-9:
        raise ValueError(f"order {order!r} is not common-centroid: {centres}")


def origins(widths, gap=GAP):
    """Left edges of units side by side with one gap between them, centred on x = 0."""
    total = sum(widths) + gap * (len(widths) - 1)
    edges, x = [], -total / 2
    for width in widths:
        edges.append(snap(x))
        x += width + gap
    return edges


def track_y(channel, net, near=0.0):
    """Centre of the net's track in a channel, the nearest one to y = near if there are several."""
    first, step, nets = CHANNELS[channel]
    ys = [round(first + step * index, 3) for index, name in enumerate(nets) if name == net]
    if not ys:
        raise ValueError(f"channel {channel} has no track {net}")
    return min(ys, key=lambda y: abs(y - near))


def outline(cell):
    """Strip centres, finger centres, width and height of a MOS PCell."""
    def centres(layer):
        return sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                       for p in cell.polygons if (p.layer, p.datatype) == layer})

    (left, bottom), (right, top) = max(
        (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == ACTIV),
        key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    return centres(METAL1), centres(GATPOLY), right - left, top - bottom


class Mixer(Drawing):
    def __init__(self, name):
        super().__init__(name)
        self.landings = {}

    def stub(self, x, y, channel, net):
        """M2 from a Via1 at y to the net's track in a channel."""
        track = track_y(channel, net, y)
        low, high = sorted((y, track))
        self.via(VIA1, x, y)
        self.rect(METAL2, x - STUB / 2, low - 0.145, x + STUB / 2, high + 0.145)
        self.on_track((channel, net), x)

        # Bridge a stub that lands beside another of its net, which would leave a notch.
        landings = self.landings.setdefault((channel, track), [])
        beside = [other for other in landings if abs(other - x) < 0.45]
        if beside:
            self.rect(METAL2, min(beside + [x]) - STUB / 2, track - 0.145, max(beside + [x]) + STUB / 2, track + 0.145)
        else:
            self.via(VIA2, x, track)
        landings.append(x)

    def riser(self, x, net, channels, top=None):
        """M4 through the channels, with a Via3 onto the net's track in each."""
        ys = [track_y(channel, net) for channel in channels] + ([top] if top is not None else [])
        for channel in channels:
            self.via(VIA3, x, track_y(channel, net))
            self.on_track((channel, net), x)
        self.rect(METAL4, x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)


def gate_bar(drawing, x, y, fingers, reach=()):
    """Poly strap under the finger ends with a contact on each finger, under a Metal1 bar."""
    first, last = x + fingers[0], x + fingers[-1]
    drawing.rect(GATPOLY, first - 0.15, y - 0.50, last + 0.15, y - 0.18)
    for finger in fingers:
        drawing.square(CONT, x + finger, y - 0.34, 0.16)
    left = min([first - 0.13] + [x + strip - 0.11 for strip in reach])
    right = max([last + 0.13] + [x + strip + 0.11 for strip in reach])
    drawing.rect(METAL1, left, y - 0.47, right, y - 0.21)
    return first - 0.13, last + 0.13


def draw_unit(drawing, kind, x, y, nets, gate, below, above=None, tie_y=None):
    """One unit: each strip to its net's track above or below, or on Metal1 up to the n-well tie."""
    strips, fingers, _, height = outline(drawing.devices[kind])
    drawing.place(kind, x, y)
    joined = [strip for strip, net in zip(strips, nets) if net == gate]
    bar = gate_bar(drawing, x, y, fingers, joined)
    down = CHANNELS[below][2]
    for strip, net in zip(strips, nets):
        centre = x + strip
        if net is None:
            continue

        # Widen the PCell's 0.16 um strip, which is too narrow to enclose Via1.
        drawing.rect(METAL1, centre - 0.11, y, centre + 0.11, y + height)
        if net == gate:
            drawing.rect(METAL1, centre - 0.11, y - 0.47, centre + 0.11, y)
        elif net in down:
            drawing.via(VIA1, centre, y + 0.25)
            drawing.stub(centre, y + 0.75, below, net)
        elif tie_y is not None and net == "vdd":
            drawing.rect(METAL1, centre - 0.11, y + height, centre + 0.11, tie_y)
        else:
            drawing.via(VIA1, centre, y + height - 0.25)
            drawing.stub(centre, y + height - 0.75, above, net)

    # gate stubs where no strip goes down
    for strip, net in zip(strips, nets):
        if net not in down and net != gate and bar[0] + 0.1 <= x + strip <= bar[1] - 0.1:
            drawing.stub(x + strip, y - 0.34, below, gate)


def draw_dummy(drawing, kind, x, y, below, tie_y=None):
    """Every strip and the gate on one Metal1 block, down to vss or up to the n-well tie."""
    _, fingers, width, height = outline(drawing.devices[kind])
    drawing.place(kind, x, y)
    gate_bar(drawing, x, y, fingers)
    drawing.rect(METAL1, x + 0.04, y - 0.47, x + width - 0.04, tie_y if tie_y is not None else y + height)
    if tie_y is None:
        drawing.stub(x + width / 2, y - 0.34, below, "vss")


def units(drawing, kind, order, nets, letters="AB"):
    """Each letter of a checked order as a unit, with its drain and source on alternate strips."""
    check_order(order, letters)
    count = len(outline(drawing.devices[kind])[0])
    drawn = []
    for letter in order:
        drain, gate, source = nets[letter]
        drawn.append((kind, [source if strip % 2 == 0 else drain for strip in range(count)], gate))
    return drawn


def row(drawing, dummy, placed, y, **wiring):
    """Units between two dummies, centred on x = 0; the right half mirrors the left."""
    kinds = [dummy] + [kind for kind, _, _ in placed] + [dummy]
    widths = [outline(drawing.devices[kind])[2] for kind in kinds]
    xs = origins(widths)
    draw_dummy(drawing, dummy, xs[0], y, wiring["below"], wiring.get("tie_y"))
    draw_dummy(drawing, dummy, xs[-1], y, wiring["below"], wiring.get("tie_y"))
    for index, (x, (kind, nets, gate)) in enumerate(zip(xs[1:-1], placed)):
        if index >= len(placed) / 2:
            nets = list(reversed(nets))
        draw_unit(drawing, kind, x, y, nets, gate, **wiring)
    return xs[0], xs[-1] + widths[-1]


def draw_rows(drawing):
    """Transconductors with the replica strings at their centre, switches, and the bleed PMOS under its n-well tie."""
    pair = units(drawing, "gm", TRANSCONDUCTOR, TRANSCONDUCTOR_NETS)
    middle = len(pair) // 2
    replica = ("replica", ["ib"] + [None] * 5 + ["vss"], "ib")
    row(drawing, "gm_dummy", pair[:middle] + [replica, replica] + pair[middle:], GM_Y, below="gate", above="switch")

    row(drawing, "switch_dummy", units(drawing, "switch", SWITCHES, SWITCH_NETS, "ABCD"), SWITCH_Y,
        below="switch", above="if")

    left, right = row(drawing, "bleed_dummy", units(drawing, "bleed", BLEED, BLEED_NETS), BLEED_Y,
                      below="bleed", tie_y=NTAP_Y + 0.5)
    drawing.place("ntap", left, NTAP_Y)
    drawing.rect(NWELL, left - 1.0, BLEED_Y - 1.0, right + 1.0, NTAP_Y + 1.8)
    drawing.label(METAL1, "vdd", -0.5, NTAP_Y + 0.2, 0.5, NTAP_Y + 0.8)


def draw_loads(drawing):
    """R_L halves ABBA, heads down: vdd to the n-well tie, IF on M4 down to its channel."""
    check_order(LOAD)
    xs = origins([LOAD_WIDTH] * len(LOAD), LOAD_PITCH - LOAD_WIDTH)
    ends = {}
    for x, letter in zip(xs, LOAD):
        drawing.place("load", x, LOAD_Y)
        ends.setdefault(letter, []).append(x)

    # join the halves at the top: B beside the heads, A around it
    top = LOAD_Y + LOAD_LENGTH
    a_left, a_right = ends["A"][0] + 0.02, ends["A"][-1] + LOAD_WIDTH - 0.02
    drawing.rect(METAL1, ends["B"][0] + 0.02, top + 0.13, ends["B"][-1] + LOAD_WIDTH - 0.02, top + 0.43)
    drawing.rect(METAL1, a_left, top + 0.13, a_left + 0.48, top + 1.2)
    drawing.rect(METAL1, a_right - 0.48, top + 0.13, a_right, top + 1.2)
    drawing.rect(METAL1, a_left, top + 0.8, a_right, top + 1.2)

    # take the left head of each device to its IF, the right one to vdd
    head = LOAD_Y - 0.28
    for letter, places in ends.items():
        to_if, to_vdd = places[0] + LOAD_WIDTH / 2, places[-1] + LOAD_WIDTH / 2
        drawing.rect(METAL1, to_vdd - 0.5, NTAP_Y + 0.5, to_vdd + 0.5, head)
        drawing.via_stack(to_if, head, METAL1, METAL4)
        drawing.riser(to_if, LOAD_NETS[letter], ["if"], top=head)


def feed_origins():
    """Left edges of the p feed and the n feed, mirror images about x = 0."""
    span = FEED_PITCH * (FEED_SEGMENTS - 1) + FEED_WIDTH
    return -FEED_X - span, FEED_X


def draw_feeds(drawing):
    """R_b feeds beside the rows, the gate end inside and the ib end outside."""
    head = GM_Y - 0.28
    for origin, gate in zip(feed_origins(), ("gate_p", "gate_n")):
        drawing.place("feed", origin, GM_Y)
        heads = [origin + FEED_PITCH * segment + FEED_WIDTH / 2 for segment in (0, FEED_SEGMENTS - 1)]
        inner, outer = sorted(heads, key=abs)
        drawing.stub(inner, head, "gate", gate)
        drawing.stub(outer, head, "gate", "ib")


def cc_origins():
    """Lower left corners of the p and the n coupling caps."""
    y = CC_TOP - 0.6 - CC_SIDE
    return (-CC_GAP - 0.6 - CC_SIDE, y), (CC_GAP + 0.6, y)


def draw_couplers(drawing, bottom):
    """Cc pair under the rows: Metal5 tabs up to the gate tracks, RF leads down on TopMetal1."""
    for (x, y), gate, rf in zip(cc_origins(), ("gate_p", "gate_n"), ("rf_p", "rf_n")):
        drawing.place("cc", x, y)
        tab, track = GATE_TAB[gate], track_y("gate", gate)
        drawing.rect(METAL5, tab - 0.31, CC_TOP - 0.1, tab + 0.31, track + 0.31)
        drawing.via_stack(tab, track, METAL3, METAL5)
        drawing.on_track(("gate", gate), tab)
        centre = x + CC_SIDE / 2
        drawing.rect(TOPMETAL1, centre - 0.82, bottom, centre + 0.82, y + 1.0)
        drawing.label(TOPMETAL1, rf, centre - 0.82, bottom, centre + 0.82, bottom + 1.64)


def ring_box():
    """Outer corners of the substrate ring."""
    load_top = LOAD_Y + LOAD_LENGTH + 1.2
    right = FEED_X + FEED_PITCH * (FEED_SEGMENTS - 1) + FEED_WIDTH + 0.2 + 1.0 + 0.6
    bottom = CC_TOP - 2 * 0.6 - CC_SIDE - 1.0 - 0.6
    top = max(load_top, GM_Y + FEED_LENGTH + 0.61) + 1.0 + 0.6
    return -right, bottom, right, top


def vss_tracks():
    return [(channel, first + step * index) for channel, (first, step, nets) in CHANNELS.items()
            for index, net in enumerate(nets) if net == "vss"]


def tie_span():
    ys = [y for _, y in vss_tracks()]
    return min(ys) - 0.5, max(ys) + 0.5


def draw_ring(drawing, box):
    """Substrate ring on vss, a tie beside each side of the rows, and the vss tracks across."""
    left, bottom, right, top = box
    drawing.place("ring_h", left, top - 0.6)
    drawing.place("ring_h", left, bottom)
    drawing.place("ring_v", left, bottom + 1.0)
    drawing.place("ring_v", right - 0.6, bottom + 1.0)
    drawing.rect(METAL1, left + 0.1, top - 0.5, right - 0.1, top - 0.1)
    drawing.rect(METAL1, left + 0.1, bottom + 0.1, right - 0.1, bottom + 0.5)
    drawing.rect(METAL1, left + 0.1, bottom + 0.1, left + 0.5, top - 0.1)
    drawing.rect(METAL1, right - 0.5, bottom + 0.1, right - 0.1, top - 0.1)
    drawing.label(METAL1, "vss", left + 1.0, bottom + 0.1, left + 2.0, bottom + 0.5)

    tie_bottom, tie_top = tie_span()
    for x in (-TIE_X, TIE_X):
        drawing.place("tie", x - 0.3, tie_bottom)
        drawing.rect(METAL1, x - 0.2, tie_bottom + 0.1, x + 0.2, tie_top - 0.1)
    for _, y in vss_tracks():
        drawing.rect(METAL3, left + 0.1, y - TRACK / 2, right - 0.1, y + TRACK / 2)
        for x in (left + 0.3, -TIE_X, TIE_X, right - 0.3):
            drawing.via_stack(x, y, METAL1, METAL3)


def draw_tracks(drawing):
    """Each signal track symmetric about x = 0 over its taps, the label at its middle."""
    for (channel, net), taps in sorted(drawing.tracks.items()):
        if net == "vss":
            continue
        y = track_y(channel, net)
        reach = max(abs(x) for x in taps) + 0.25
        drawing.rect(METAL3, -reach, y - TRACK / 2, reach, y + TRACK / 2)
        if LABELS.get(net) == channel:
            drawing.label(METAL3, net, -0.3, y - TRACK / 2, 0.3, y + TRACK / 2)


def draw_mixer():
    drawing = Mixer("mixer")
    devices = kit_cells(DEVICES, "mixer")

    # size the ring and the n-well tie from the drawn rows
    bleed = [outline(devices[kind])[2] for kind in ["bleed_dummy"] + ["bleed"] * len(BLEED) + ["bleed_dummy"]]
    box = ring_box()
    left, bottom, right, top = box
    tie_bottom, tie_top = tie_span()
    devices.update(kit_cells({
        "ntap": ("ntap1", {"w": f"{snap(sum(bleed) + GAP * (len(bleed) - 1)):.3f}u", "l": "1u"}),
        "ring_h": ("ptap1", {"w": f"{snap(right - left):.3f}u", "l": "0.6u"}),
        "ring_v": ("ptap1", {"w": "0.6u", "l": f"{snap(top - bottom - 2.0):.3f}u"}),
        "tie": ("ptap1", {"w": "0.6u", "l": f"{snap(tie_top - tie_bottom):.3f}u"}),
    }, "mixer"))
    drawing.use(devices)

    draw_rows(drawing)
    draw_loads(drawing)
    draw_feeds(drawing)
    draw_couplers(drawing, bottom)
    draw_ring(drawing, box)

    # join the tails of the bleed channel to the switch channel
    for net, x in TAIL_RISER.items():
        drawing.riser(x, net, ["bleed", "switch"])
    draw_tracks(drawing)
    return drawing


def main():
    parser = argparse.ArgumentParser(description="draw the Gilbert mixer")
    parser.add_argument("--out", default="build/gds/mixer.gds")
    args = parser.parse_args()
    drawing = draw_mixer()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(out)
    box = drawing.top.bounding_box()
    print(f"mixer: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um, "
          f"transconductors {TRANSCONDUCTOR}, switches {SWITCHES}, written to {out}")


if __name__ == "__main__":
    main()
