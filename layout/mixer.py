# Gilbert mixer layout

import argparse

from draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, VIA1, VIA2,
                  VIA3, Drawing, centroid, check_order, kit_cells, snap, ring_cells, origins, outline, GAP)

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

# The flipped switch units start with a drain strip. With them and the centre
# dummy, every strip facing another across a gap has its swapped pair facing
# the swapped strip. Flipping B as well pairs them off under the circuit's own
# swaps too, but it put tail_p beside tail_n at B and C, and the top transient
# lost 0.1 dB with the offset no better.
SWITCH_FLIPPED = "D"

# the gap of the switch row that each tail's bleed riser drops through, by the unit on its left
TAIL_GAPS = {"tail_p": 0, "tail_n": 2}

# the source strip of each switch unit that takes its tail stub, away from the other tail's stubs
SWITCH_TAPS = {"A": "inner", "B": "outer", "C": "inner", "D": "outer"}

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

TRACK = 0.3
TAIL_TRACK = 0.2
RISER = 0.2
STEP = 0.6
STUB = 0.2

# Rows bottom up: transconductors with the replicas, switches, bleed PMOS under
# its n-well tie, loads. Channels of M3 tracks lie between the rows, each a list
# of (net, centre) pairs. The tail channel carries only the tails, narrow and
# spaced, and the switches face it with their sources alone; their gates are
# contacted from the top, where the LO and IF tracks lie between vss shields.
GM_Y = 0.0
TAIL_P_Y = GM_Y + 2.7
# Magic keeps the areas of one finger for each merged device, and which finger
# it keeps moves with the geometry. At this spacing the tails and IFs get equal
# drain areas; check the symmetry listing's diffusion block after any change.
TAIL_SPACING = 1.4
SWITCH_Y = TAIL_P_Y + TAIL_SPACING + 0.7
TOP_Y = SWITCH_Y + 3.0 + 0.8
CHANNELS = {
    "gate": [(net, GM_Y - 1.0 - STEP * index) for index, net in enumerate(["vss", "gate_p", "ib", "gate_n", "vss"])],
    "tail": [("tail_p", TAIL_P_Y), ("tail_n", TAIL_P_Y + TAIL_SPACING)],
    "top": [(net, TOP_Y + STEP * index)
            for index, net in enumerate(["vss", "lo_p", "lo_n", "vss", "if_p", "if_n", "vss"])],
}
CHANNELS["bleed"] = [("vbp", CHANNELS["top"][-1][1] + STEP)]
WIDTHS = {"tail": TAIL_TRACK}

# The tails change places at x = 0, so that each runs half its length beside
# the transconductors and half beside the switches; tail_n crosses on M4.
TWISTED = {"tail"}
CROSSING = 0.8


def last_track(channel):
    return CHANNELS[channel][-1][1]


BLEED_Y = last_track("bleed") + 0.9
NTAP_Y = BLEED_Y + 6.0
LOAD_Y = NTAP_Y + 3.5

LABELS = {"gate_p": "gate", "gate_n": "gate", "ib": "gate", "tail_p": "tail", "tail_n": "tail",
          "lo_p": "top", "lo_n": "top", "if_p": "top", "if_n": "top", "vbp": "bleed"}
BLEED_BAR = 0.25
TIE_X = 13.6
FEED_X = 15.1
CC_GAP = 2.0
CC_TOP = -4.0
GATE_TAB = {"gate_p": -4.0, "gate_n": 4.0}

# Stubs of these nets run on to the farther track of the pair, so that both
# phases cross the same tracks.
PAIRED = {"top": {"lo_p": "lo_n", "lo_n": "lo_n", "if_p": "if_n", "if_n": "if_n"}}


def swap(net):
    """The net's image under the circuit's p/n swap."""
    if net.endswith("_p"):
        return net[:-2] + "_n"
    if net.endswith("_n"):
        return net[:-2] + "_p"
    return net


def track_y(channel, net, near=0.0, x=None):
    """Centre of the net's track in a channel at x, the nearest one to y = near if there are several."""
    if channel in TWISTED and x is not None and x > 0:
        net = swap(net)
    ys = [round(y, 3) for name, y in CHANNELS[channel] if name == net]
    if not ys:
        raise ValueError(f"channel {channel} has no track {net}")
    return min(ys, key=lambda y: abs(y - near))


class Mixer(Drawing):
    def __init__(self, name):
        super().__init__(name)
        self.landings = {}

    def stub(self, x, y, channel, net):
        """M2 from a Via1 at y to the net's track in a channel, on to its pair's track where the pair is set."""
        track = track_y(channel, net, y, x)
        far = track_y(channel, PAIRED.get(channel, {}).get(net, net), y, x)
        end = max((track, far), key=lambda value: abs(value - y))
        low, high = sorted((y, end))
        self.via(VIA1, x, y)
        self.pad(x, y)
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

    def riser(self, x, net, channels, top=None, bottom=None, width=0.3):
        """M4 through the channels, with a Via3 onto the net's track in each."""
        ys = [track_y(channel, net, x=x) for channel in channels] + [end for end in (top, bottom) if end is not None]
        for channel in channels:
            self.via(VIA3, x, track_y(channel, net, x=x))
            self.on_track((channel, net), x)
        self.rect(METAL4, x - width / 2, min(ys) - 0.15, x + width / 2, max(ys) + 0.15)


def gate_bar(drawing, x, y, fingers, reach=(), top=None):
    """Poly strap across the finger ends with a contact on each finger, under a Metal1 bar; returns its span and centre line."""
    first, last = x + fingers[0], x + fingers[-1]
    line = y - 0.34 if top is None else y + top + 0.34
    drawing.rect(GATPOLY, first - 0.15, line - 0.16, last + 0.15, line + 0.16)
    for finger in fingers:
        drawing.square(CONT, x + finger, line, 0.16)
    left = min([first - 0.13] + [x + strip - 0.11 for strip in reach])
    right = max([last + 0.13] + [x + strip + 0.11 for strip in reach])
    drawing.rect(METAL1, left, line - 0.13, right, line + 0.13)
    return first - 0.13, last + 0.13, line


def draw_unit(drawing, kind, x, y, nets, gate, below, above, gate_above=False, tie_y=None, joined=(), join_y=0.25):
    """One unit: each strip to its net's track above or below, up to the n-well tie, or onto a Metal2 bar.

    Returns the strips of the nets in joined, which the caller bars together."""
    strips, fingers, _, height = outline(drawing.devices[kind])
    drawing.place(kind, x, y)
    tied = [strip for strip, net in zip(strips, nets) if net == gate]
    left, right, line = gate_bar(drawing, x, y, fingers, tied, height if gate_above else None)
    down = {net for net, _ in CHANNELS[below]} if below else set(joined)
    barred = []
    for strip, net in zip(strips, nets):
        centre = x + strip
        if net is None:
            continue
        if net == gate:
            drawing.rect(METAL1, centre - 0.11, y - 0.47, centre + 0.11, y + height)
        elif net in joined:
            drawing.via(VIA1, centre, y + join_y)
            drawing.pad(centre, y + join_y)
            barred.append(centre)
        elif net in down:
            drawing.stub(centre, y + 0.25, below, net)
        elif tie_y is not None and net == "vdd":
            drawing.rect(METAL1, centre - 0.08, y + height, centre + 0.08, tie_y)
        else:
            drawing.stub(centre, y + height - 0.25, above, net)

    # gate stubs where no strip leaves on the gate's side
    for strip, net in zip(strips, nets):
        inside = left + 0.1 <= x + strip <= right - 0.1
        if not inside or net == gate or (net in joined and (join_y > height / 2) == gate_above):
            continue
        if gate_above and net in down:
            drawing.stub(x + strip, line, above, gate)
        elif not gate_above and (net not in down or net in joined):
            drawing.stub(x + strip, line, below, gate)
    return barred


def draw_dummy(drawing, kind, x, y, channel, gate_above=False, tie_y=None):
    """Every strip and the gate on one Metal1 block, to the channel's vss or up to the n-well tie."""
    _, fingers, width, height = outline(drawing.devices[kind])
    drawing.place(kind, x, y)
    gate_bar(drawing, x, y, fingers, top=height if gate_above else None)
    bottom, top = (y, y + height + 0.47) if gate_above else (y - 0.47, y + height)
    drawing.rect(METAL1, x + 0.04, bottom, x + width - 0.04, tie_y if tie_y is not None else top)
    if tie_y is None:
        drawing.stub(x + width / 2, y + height + 0.34 if gate_above else y - 0.34, channel, "vss")


def units(drawing, kind, order, nets, letters="AB", flipped=""):
    """Each letter of a checked order as a unit, its source on the even strips, or on the odd ones if flipped."""
    check_order(order, letters)
    count = len(outline(drawing.devices[kind])[0])
    drawn = []
    for letter in order:
        drain, gate, source = nets[letter]
        strips = [source if strip % 2 == 0 else drain for strip in range(count)]
        drawn.append((kind, list(reversed(strips)) if letter in flipped else strips, gate))
    return drawn


def row(drawing, dummy, placed, y, centre=False, **wiring):
    """Units between two dummies, centred on x = 0, with one more dummy at the centre if asked; the right half mirrors the left.

    Returns the left edges of the units and the joined strips of each unit."""
    half = len(placed) // 2
    kinds = [dummy] + [kind for kind, _, _ in placed[:half]] + ([dummy] if centre else []) \
        + [kind for kind, _, _ in placed[half:]] + [dummy]
    widths = [outline(drawing.devices[kind])[2] for kind in kinds]
    xs = origins(widths)
    channel = wiring["above"] if wiring.get("gate_above") else wiring["below"]
    dummies = [xs[0], xs[-1]] + ([xs[half + 1]] if centre else [])
    for x in dummies:
        draw_dummy(drawing, dummy, x, y, channel, wiring.get("gate_above", False), wiring.get("tie_y"))
    edges = xs[1:half + 1] + xs[half + 1 + centre:-1]
    barred = []
    for index, (x, (kind, nets, gate)) in enumerate(zip(edges, placed)):
        if index >= half:
            nets = list(reversed(nets))
        barred.append(draw_unit(drawing, kind, x, y, nets, gate, **wiring))
    return edges, barred


def bar(drawing, strips, y, tap):
    """Metal2 across a unit's strips of one net, reaching the tap."""
    low, high = min(strips + [tap]), max(strips + [tap])
    drawing.rect(METAL2, low - 0.1, y - 0.145, high + 0.1, y + 0.145)


def tap(strips, which):
    """The unit's outer or inner strip of a joined net, by distance from the row's centre."""
    ordered = sorted(strips, key=abs, reverse=True)
    return ordered[0] if which == "outer" else ordered[-1]


def draw_rows(drawing):
    """Transconductors with the replica strings at their centre, switches, and the bleed PMOS under its n-well tie."""
    tails = ("tail_p", "tail_n")
    pair = units(drawing, "gm", TRANSCONDUCTOR, TRANSCONDUCTOR_NETS)
    middle = len(pair) // 2
    replica = ("replica", ["ib"] + [None] * 5 + ["vss"], "ib")
    placed = pair[:middle] + [replica, replica] + pair[middle:]
    bar_y = outline(drawing.devices["gm"])[3] - 0.25
    _, barred = row(drawing, "gm_dummy", placed, GM_Y, below="gate", above="tail", joined=tails, join_y=bar_y)
    bar_y += GM_Y
    for (_, nets, _), strips in zip(placed, barred):
        if strips:
            x = tap(strips, "inner")
            bar(drawing, strips, bar_y, x)
            drawing.stub(x, bar_y, "tail", nets[1])

    # bar each switch unit's sources and take one stub down to its tail
    switches, barred = row(drawing, "switch_dummy", units(drawing, "switch", SWITCHES, SWITCH_NETS, "ABCD", SWITCH_FLIPPED),
                           SWITCH_Y, centre=True, below=None, above="top", gate_above=True, joined=tails)
    for letter, strips in zip(SWITCHES, barred):
        x = tap(strips, SWITCH_TAPS[letter])
        bar(drawing, strips, SWITCH_Y + 0.25, x)
        drawing.stub(x, SWITCH_Y + 0.25, "tail", SWITCH_NETS[letter][2])

    bleed = units(drawing, "bleed", BLEED, BLEED_NETS)
    edges, barred = row(drawing, "bleed_dummy", bleed, BLEED_Y, below="bleed", above=None, tie_y=NTAP_Y + 0.5,
                        joined=tails, join_y=BLEED_BAR)
    width = outline(drawing.devices["bleed_dummy"])[2]
    left, right = edges[0] - GAP - width, edges[-1] + outline(drawing.devices["bleed"])[2] + GAP + width
    drawing.place("ntap", left, NTAP_Y)
    drawing.rect(NWELL, left - 1.0, BLEED_Y - 1.0, right + 1.0, NTAP_Y + 1.8)
    drawing.label(METAL1, "vdd", -0.5, NTAP_Y + 0.2, 0.5, NTAP_Y + 0.8)

    # bar each bleed unit's drains and drop its tail on M4 through a gap of the switch row
    switch_width = outline(drawing.devices["switch"])[2]
    for index, (letter, strips) in enumerate(zip(BLEED, barred)):
        net = BLEED_NETS[letter][0]
        first = TAIL_GAPS[net]
        x = switches[first] + switch_width + GAP / 2
        if index >= len(BLEED) // 2:
            x = switches[len(SWITCHES) - 1 - first] - GAP / 2
        bar(drawing, strips, BLEED_Y + BLEED_BAR, x)
        drawing.via_stack(x, BLEED_Y + BLEED_BAR, METAL2, METAL4)
        drawing.riser(x, net, ["tail"], top=BLEED_Y + BLEED_BAR, width=RISER)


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
        drawing.riser(to_if, LOAD_NETS[letter], ["top"], top=head, bottom=track_y("top", "if_p"))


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
    return [(channel, y) for channel, tracks in CHANNELS.items() for net, y in tracks if net == "vss"]


def tie_span():
    ys = [y for _, y in vss_tracks()]
    return min(ys) - 0.5, max(ys) + 0.5


def draw_ring(drawing, box):
    """Substrate ring on vss, a tie beside each side of the rows, and the vss tracks across."""
    drawing.ring(box)
    left, bottom, right, top = box

    tie_bottom, tie_top = tie_span()
    for x in (-TIE_X, TIE_X):
        drawing.place("tie", x - 0.3, tie_bottom)
        drawing.rect(METAL1, x - 0.2, tie_bottom + 0.1, x + 0.2, tie_top - 0.1)
    for _, y in vss_tracks():
        drawing.rect(METAL3, left + 0.1, y - TRACK / 2, right - 0.1, y + TRACK / 2)
        for x in (left + 0.3, -TIE_X, TIE_X, right - 0.3):
            drawing.via_stack(x, y, METAL1, METAL3)


def draw_tracks(drawing):
    """Each signal track symmetric about x = 0 over its own taps and its twin's, the label at its middle."""
    for (channel, net), taps in sorted(drawing.tracks.items()):
        if net == "vss":
            continue
        y, width = track_y(channel, net), WIDTHS.get(channel, TRACK)
        taps = taps + drawing.tracks.get((channel, swap(net)), [])
        reach = max(abs(x) for x in taps) + 0.25
        if channel in TWISTED:
            draw_twist(drawing, channel, net, reach, width)
            continue
        drawing.rect(METAL3, -reach, y - width / 2, reach, y + width / 2)
        if LABELS.get(net) == channel:
            drawing.label(METAL3, net, -0.3, y - width / 2, 0.3, y + width / 2)


def draw_twist(drawing, channel, net, reach, width):
    """A track that changes level at x = 0: the p net on M3 alone, the n net over it on M4."""
    left, right = track_y(channel, net, x=-1.0), track_y(channel, net, x=1.0)
    if net.endswith("_p"):
        drawing.rect(METAL3, -reach, left - width / 2, width / 2, left + width / 2)
        drawing.rect(METAL3, -width / 2, min(left, right) - width / 2, width / 2, max(left, right) + width / 2)
        drawing.rect(METAL3, -width / 2, right - width / 2, reach, right + width / 2)
    else:
        middle = (left + right) / 2
        drawing.rect(METAL3, -reach, left - width / 2, -CROSSING + 0.145, left + width / 2)
        drawing.rect(METAL3, CROSSING - 0.145, right - width / 2, reach, right + width / 2)
        for x, y in ((-CROSSING, left), (CROSSING, right)):
            drawing.via(VIA3, x, y)
            low, high = sorted((y, middle))
            drawing.rect(METAL4, x - RISER / 2, low - 0.15, x + RISER / 2, high + 0.15)
        drawing.rect(METAL4, -CROSSING - RISER / 2, middle - RISER / 2, CROSSING + RISER / 2, middle + RISER / 2)
    if LABELS.get(net) == channel:
        drawing.label(METAL3, net, -2.3, left - width / 2, -1.7, left + width / 2)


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
        **ring_cells((left, bottom, right, top)),
        "tie": ("ptap1", {"w": "0.6u", "l": f"{snap(tie_top - tie_bottom):.3f}u"}),
    }, "mixer"))
    drawing.use(devices)

    draw_rows(drawing)
    draw_loads(drawing)
    draw_feeds(drawing)
    draw_couplers(drawing, bottom)
    draw_ring(drawing, box)
    draw_tracks(drawing)
    return drawing


def main():
    parser = argparse.ArgumentParser(description="draw the Gilbert mixer")
    parser.add_argument("--out", default="build/gds/mixer.gds")
    args = parser.parse_args()
    width, height = draw_mixer().write(args.out)
    print(f"mixer: {width:.2f} x {height:.2f} um, transconductors {TRANSCONDUCTOR}, switches {SWITCHES}, "
          f"written to {args.out}")


if __name__ == "__main__":
    main()
