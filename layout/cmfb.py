# Common-mode loop layout

import argparse

from draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, VIA1, VIA2,
                  VIA3, Drawing, centroid, check_order, kit_cells, snap, ring_cells, origins, outline)


def chain(start, nodes, end):
    """Each unit of a series string as the pair of nets at its ends."""
    points = [start] + nodes + [end]
    return list(zip(points, points[1:]))


# resistor strings, inner nodes named as in the schematic
SENSE_P = chain("if_p", [f"sense_p{k}" for k in range(1, 13)], "sense")
SENSE_N = chain("if_n", [f"sense_n{k}" for k in range(1, 13)], "sense")
GROUND = chain("sense", [f"sense_{k}" for k in range(1, 19)], "vss")
REFERENCE = chain("vdd", [f"ref_{k}" if k != 8 else "ref" for k in range(1, 20)], "vss")

# Error amplifier pair: each 2u/8u device is two 1u/8u units, which LVS
# merges back. A is xma (sense), B is xmb (ref).
PAIR = "ABBA"
PAIR_NETS = {"A": ("load", "sense", "tail"), "B": ("amp", "ref", "tail")}
MIRROR_PMOS = {"A": ("load", "gate", "vdd"), "B": ("amp", "gate", "vdd")}
FOLLOWERS = {"xmfr": ("vdd", "load", "gate"), "xmf": ("vdd", "amp", "vbp")}

# ib mirror units in one row: D xmd (diodes), T xmt (tail), B xms (vbp),
# R xmsr (gate). Every device has its centroid on the row's centre, which a
# palindrome cannot give with three odd counts.
MIRROR = "BDTBRRRDDBRDBDTRB"
MIRROR_NETS = {"D": "ib", "T": "tail", "B": "vbp", "R": "gate"}
MIRROR_COUNTS = {"D": 5, "T": 2, "B": 5, "R": 5}

DEVICES = {
    "resistor": ("rppd", {"w": "0.5u", "l": "19.2u", "b": 0}),
    "pair": ("nmos", {"w": "1u", "l": "8u", "ng": 1}),
    "pmos": ("pmos", {"w": "2u", "l": "4u", "ng": 1}),
    "follower": ("nmos", {"w": "20u", "l": "0.5u", "ng": 4}),
    "mirror": ("nmos", {"w": "4u", "l": "2u", "ng": 1}),
    "cc": ("cmim", {"w": "60u", "l": "60u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "2u"}),
}

TRACK = 0.3
STEP = 0.6
STUB = 0.2

# resistor row: 1.5 um pitch keeps the units' implants and salicide blocks apart
RES_PITCH = 1.5
RES_WIDTH = 0.5
RES_LENGTH = 19.2
RES_X = -50.0
LINK_FIRST = 1.1
LINK_STEP = 0.7
LINK_LEVELS = 2
TIE_HALF = 27.5

# rows and channels bottom up, each channel a list of nets from its lowest track
MIRROR_Y = 0.0
CHANNEL_NETS = {
    "low": ["vss", "ib", "tail", "vbp", "gate", "load", "amp", "vdd"],
    "amp": ["gate", "load", "amp", "tail", "vss"],
    "res": ["sense", "ref", "vdd", "vss"],
}
LOW_Y = MIRROR_Y + 4.0 + 0.8
FOLLOW_Y = LOW_Y + STEP * (len(CHANNEL_NETS["low"]) - 1) + 0.9
AMP_Y = FOLLOW_Y + 5.0 + 0.34 + 0.9
PAIR_Y = AMP_Y + STEP * (len(CHANNEL_NETS["amp"]) - 1) + 0.9
RES_CHANNEL_Y = PAIR_Y + 1.0 + 0.34 + 0.8
TERMINAL_Y = RES_CHANNEL_Y + STEP * (len(CHANNEL_NETS["res"]) - 1) + 0.8
RES_Y = TERMINAL_Y + LINK_FIRST + LINK_STEP * LINK_LEVELS
PORT_Y = RES_Y + RES_LENGTH + LINK_FIRST + LINK_STEP * LINK_LEVELS
CHANNELS = {name: [(net, snap(base + STEP * index)) for index, net in enumerate(nets)]
            for (name, nets), base in zip(CHANNEL_NETS.items(), (LOW_Y, AMP_Y, RES_CHANNEL_Y))}

# M4 risers that join a net's tracks across channels. Each sits among its own
# taps, because with all of them left of the rows the load node's wiring alone
# cost 1.9 deg of phase margin.
RISERS = {"tail": (-12.9, ["low", "amp"]), "gate": (-3.4, ["low", "amp"]), "load": (-0.9, ["low", "amp"]),
          "amp": (0.9, ["low", "amp"]), "vdd": (-33.7, ["low", "res"])}

# PMOS mirror in its own n-well, the followers outside it
PMOS_ORDER = "DABD"
NTAP_GAP = 0.6
FOLLOWER_X = 14.5

# compensation cap to the right of the resistor row
CC_SIDE = 60.0
CC_X = 55.0
CC_Y = -1.0
CC_LANDING = 3.0

LABELS = {("low", "vbp"), ("low", "ib"), ("low", "vdd"), ("amp", "amp"), ("amp", "tail"), ("amp", "load"),
          ("amp", "gate"), ("res", "ref"), ("res", "sense")}


def track_y(channel, net):
    for name, y in CHANNELS[channel]:
        if name == net:
            return y
    raise ValueError(f"channel {channel} has no track {net}")


def check_mirror(order=MIRROR, counts=MIRROR_COUNTS):
    """Refuse a mirror row with the wrong unit counts or a device off the row's centre."""
    if sorted(order) != sorted(letter for letter, count in counts.items() for _ in range(count)):
        raise ValueError(f"mirror row {order!r} does not hold {counts}")
    middle = (len(order) - 1) / 2
    for letter in counts:
        if abs(centroid(order, letter) - middle) > 1e-9:
            raise ValueError(f"mirror row {order!r} puts {letter} off the centre")


def resistor_columns():
    """Bottom and top net of each column: dummy, reference divider, sense strings unit by unit, ground string, dummy.

    Each string runs as a serpentine, so a unit's far end meets the next unit on the same side."""
    def serpentine(string, start_on_top):
        columns = []
        for index, (first, second) in enumerate(string):
            top = start_on_top == (index % 2 == 0)
            columns.append((second, first) if top else (first, second))
        return columns

    reference = serpentine(REFERENCE, False)
    sense = [column for pair in zip(serpentine(SENSE_P, True), serpentine(SENSE_N, True)) for column in pair]
    ground = serpentine(GROUND, False)
    dummy = [None]
    return dummy + reference + sense + ground + dummy


def levels(groups):
    """A link level for each group of columns, so that groups on one level never overlap."""
    ends, placed = [], {}
    for net, columns in sorted(groups.items(), key=lambda item: min(item[1])):
        for level, end in enumerate(ends):
            if end < min(columns):
                ends[level] = max(columns)
                placed[net] = level
                break
        else:
            ends.append(max(columns))
            placed[net] = len(ends) - 1
    return placed


class Loop(Drawing):
    def __init__(self, name):
        super().__init__(name)
        self.spans = {}

    def stub(self, x, y, channel, net):
        """M2 from a Via1 at y to the net's track in a channel."""
        track = track_y(channel, net)
        low, high = sorted((y, track))
        for other_x, other_low, other_high, other_net in self.spans.setdefault(channel, []):
            if abs(other_x - x) < 0.45 and other_low < high + 0.3 and low < other_high + 0.3:
                raise ValueError(f"stub of {net} at x = {x:.3f} meets one of {other_net} in channel {channel}")
        self.spans[channel].append((x, low, high, net))
        self.via(VIA1, x, y)
        self.pad(x, y)
        self.rect(METAL2, x - STUB / 2, low - 0.145, x + STUB / 2, high + 0.145)
        self.via(VIA2, x, track)
        self.on_track((channel, net), x)

    def riser(self, x, net, channels):
        """M4 across the channels, with a Via3 onto the net's track in each."""
        ys = [track_y(channel, net) for channel in channels]
        for channel, y in zip(channels, ys):
            self.via(VIA3, x, y)
            self.on_track((channel, net), x)
        self.rect(METAL4, x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)


def gate_bar(drawing, x, y, fingers, height, above):
    """Poly strap across the finger ends with a contact on each finger, under a Metal1 bar; returns its centre line."""
    first, last = x + fingers[0], x + fingers[-1]
    line = y + height + 0.34 if above else y - 0.34
    drawing.rect(GATPOLY, first - 0.15, line - 0.16, last + 0.15, line + 0.16)
    for finger in fingers:
        drawing.square(CONT, x + finger, line, 0.16)

    # widen a lone finger's bar to the Metal1 minimum area
    reach = max(0.13, 0.3 - (last - first) / 2)
    drawing.rect(METAL1, first - reach, line - 0.13, last + reach, line + 0.13)
    return line


def draw_device(drawing, kind, x, y, nets, gate, channel, gate_channel, gate_above, gate_fingers=(0,)):
    """One PCell: every strip to its net's track, the gate bar's stubs to the gate channel."""
    strips, fingers, _, height = outline(drawing.devices[kind])
    drawing.place(kind, x, y)
    line = gate_bar(drawing, x, y, fingers, height, gate_above)
    below = track_y(channel, nets[0]) < y
    for strip, net in zip(strips, nets):
        drawing.stub(x + strip, y + 0.25 if below else y + height - 0.25, channel, net)
    for finger in gate_fingers:
        if gate_channel is not None:
            drawing.stub(x + fingers[finger], line, gate_channel, gate)
    return line


def draw_dummy(drawing, kind, x, y, net, channel, gate_above):
    """Every strip and the gate on one Metal1 block, to the channel's track of net."""
    _, fingers, width, height = outline(drawing.devices[kind])
    drawing.place(kind, x, y)
    gate_bar(drawing, x, y, fingers, height, gate_above)
    bottom, top = (y, y + height + 0.47) if gate_above else (y - 0.47, y + height)
    drawing.rect(METAL1, x + 0.04, bottom, x + width - 0.04, top)
    below = track_y(channel, net) < y
    drawing.stub(x + width / 2, y + 0.25 if below else y + height - 0.25, channel, net)


def draw_resistors(drawing, box):
    """The resistor row, each string linked head to head on Metal2 above and below it."""
    columns = resistor_columns()
    xs = [RES_X + RES_PITCH * index for index in range(len(columns))]
    centres = [x + RES_WIDTH / 2 for x in xs]
    heads = {"bottom": RES_Y - 0.2, "top": RES_Y + RES_LENGTH + 0.2}
    ring_top = box[3]

    # dummies shorted along their length and tied to the ring
    for x, centre, column in zip(xs, centres, columns):
        drawing.place("resistor", x, RES_Y)
        if column is None:
            drawing.rect(METAL1, centre - 0.15, RES_Y - 0.3, centre + 0.15, ring_top - 0.3)

    for side, sign in (("bottom", -1), ("top", 1)):
        groups = {}
        for index, column in enumerate(columns):
            if column is not None:
                groups.setdefault(column[0 if side == "bottom" else 1], []).append(index)
        linked = {net: places for net, places in groups.items() if len(places) > 1}
        placed = levels(linked)
        if max(placed.values(), default=0) >= LINK_LEVELS:
            raise ValueError(f"{side} links need {max(placed.values()) + 1} levels, not {LINK_LEVELS}")

        # link each net's heads on its level
        for net, places in linked.items():
            y = heads[side] + sign * (LINK_FIRST - 0.2 + LINK_STEP * placed[net])
            for index in places:
                low, high = sorted((heads[side], y))
                drawing.rect(METAL1, centres[index] - 0.15, low - 0.15, centres[index] + 0.15, high + 0.15)
                drawing.via(VIA1, centres[index], y)
            drawing.rect(METAL2, centres[places[0]] - 0.2, y - 0.15, centres[places[-1]] + 0.2, y + 0.15)

        # take the terminals out: bottom ones down to their tracks, ports up to the edge, vss to the ring
        for net, places in groups.items():
            index = places[-1]
            centre = centres[index]
            if side == "bottom" and net in CHANNEL_NETS["res"]:
                drawing.rect(METAL1, centre - 0.15, TERMINAL_Y - 0.15, centre + 0.15, heads[side])
                drawing.stub(centre, TERMINAL_Y, "res", net)
            elif side == "top" and net in ("if_p", "if_n"):
                drawing.rect(METAL1, centre - 0.15, heads[side], centre + 0.15, PORT_Y + 0.15)
                drawing.via(VIA1, centre, PORT_Y)
                drawing.rect(METAL2, centre - 0.15, PORT_Y - 0.15, centre + 0.15, ring_top)
                drawing.label(METAL2, net, centre - 0.15, ring_top - 0.6, centre + 0.15, ring_top)
            elif side == "top" and net == "vss":
                drawing.rect(METAL1, centre - 0.15, heads[side], centre + 0.15, ring_top - 0.3)


def draw_pair(drawing):
    """Error amplifier pair ABBA between dummies, sources and drains down, gates up to the dividers."""
    check_order(PAIR)
    width = outline(drawing.devices["pair"])[2]
    xs = origins([width] * (len(PAIR) + 2))

    # Tie the substrate under the channel's vss track, because the ring lies more
    # than 20 um from the pair (LU.b).
    y = track_y("amp", "vss")
    drawing.place("tie", -TIE_HALF, y - 0.3)
    for x in (-TIE_HALF + 0.3, TIE_HALF - 0.3):
        drawing.square(METAL1, x, y, 0.4)
        drawing.via_stack(x, y, METAL1, METAL3)
        drawing.on_track(("amp", "vss"), x)
    draw_dummy(drawing, "pair", xs[0], PAIR_Y, "vss", "amp", True)
    draw_dummy(drawing, "pair", xs[-1], PAIR_Y, "vss", "amp", True)
    for index, (x, letter) in enumerate(zip(xs[1:-1], PAIR)):
        drain, gate, source = PAIR_NETS[letter]
        nets = [source, drain] if index < len(PAIR) // 2 else [drain, source]
        draw_device(drawing, "pair", x, PAIR_Y, nets, gate, "amp", "res", True)


def draw_loads(drawing):
    """PMOS mirror pair in its n-well with the followers either side, strips down and gates up."""
    width = outline(drawing.devices["pmos"])[2]
    xs = origins([width] * len(PMOS_ORDER))
    for index, (x, letter) in enumerate(zip(xs, PMOS_ORDER)):
        if letter == "D":
            draw_dummy(drawing, "pmos", x, FOLLOW_Y, "vdd", "low", True)
            continue
        drain, gate, source = MIRROR_PMOS[letter]
        nets = [source, drain] if index < len(PMOS_ORDER) // 2 else [drain, source]
        draw_device(drawing, "pmos", x, FOLLOW_Y, nets, gate, "low", "amp", True)

    # n-well ties at both ends
    left, right = xs[0] - NTAP_GAP - 1.0, xs[-1] + width + NTAP_GAP
    for x in (left, right):
        drawing.place("ntap", x, FOLLOW_Y)
        drawing.stub(x + 0.5, FOLLOW_Y + 0.4, "low", "vdd")
    drawing.rect(NWELL, left - 0.5, FOLLOW_Y - 0.5, right + 1.5, FOLLOW_Y + 2.5)

    # followers, sources on the outer strips
    follower = outline(drawing.devices["follower"])[2]
    for name, x in (("xmfr", -FOLLOWER_X - follower), ("xmf", FOLLOWER_X)):
        drain, gate, source = FOLLOWERS[name]
        nets = [source, drain, source, drain, source]
        draw_device(drawing, "follower", x, FOLLOW_Y, nets, gate, "low", "amp", True, gate_fingers=(1, 2))


def draw_mirror(drawing):
    """ib mirror row between dummies, gates on one Metal1 line below, drains up; the diodes' gate stubs take ib up."""
    check_mirror()
    _, fingers, width, _ = outline(drawing.devices["mirror"])
    xs = origins([width] * (len(MIRROR) + 2))
    draw_dummy(drawing, "mirror", xs[0], MIRROR_Y, "vss", "low", False)
    draw_dummy(drawing, "mirror", xs[-1], MIRROR_Y, "vss", "low", False)
    for index, (x, letter) in enumerate(zip(xs[1:-1], MIRROR)):
        net = MIRROR_NETS[letter]
        nets = ["vss", net] if index < len(MIRROR) // 2 else [net, "vss"]
        line = draw_device(drawing, "mirror", x, MIRROR_Y, nets, "ib", "low", "low" if letter == "D" else None,
                           False)
    drawing.rect(METAL1, xs[1] + fingers[0] - 0.13, line - 0.13, xs[-2] + fingers[0] + 0.13, line + 0.13)


def draw_cap(drawing):
    """Compensation cap: top plate to amp on TopMetal1, bottom plate to vdd on a Metal5 tab."""
    drawing.place("cc", CC_X, CC_Y)
    x = CC_X - CC_LANDING
    amp, vdd = track_y("amp", "amp"), track_y("low", "vdd")
    drawing.via_stack(x, amp, METAL3, TOPMETAL1)
    drawing.rect(TOPMETAL1, x - 0.82, amp - 0.82, CC_X + 2.0, amp + 0.82)
    drawing.on_track(("amp", "amp"), x)
    drawing.via_stack(x, vdd, METAL3, METAL5)
    drawing.rect(METAL5, x - 0.31, vdd - 0.31, CC_X, vdd + 0.31)
    drawing.on_track(("low", "vdd"), x)


def ring_box():
    """Outer corners of the substrate ring."""
    left = RES_X - 2.5
    right = CC_X + CC_SIDE + 0.6 + 1.6
    bottom = min(MIRROR_Y - 0.47, CC_Y - 0.6) - 1.6
    top = max(PORT_Y + 1.0, CC_Y + CC_SIDE + 0.6) + 1.6
    return left, bottom, right, top


def draw_ring(drawing, box):
    """Substrate ring on vss, with every vss track tied to its left side."""
    drawing.ring(box)
    left = box[0]
    for channel, tracks in CHANNELS.items():
        for net, y in tracks:
            if net == "vss":
                drawing.via_stack(left + 0.3, y, METAL1, METAL3)
                drawing.on_track((channel, net), left + 0.3)


def draw_tracks(drawing):
    """Each track from its first to its last tap, labelled at its middle where a bench or a port needs it."""
    for (channel, net), taps in sorted(drawing.tracks.items()):
        y = track_y(channel, net)
        left, right = min(taps) - 0.25, max(taps) + 0.25
        drawing.rect(METAL3, left, y - TRACK / 2, right, y + TRACK / 2)
        if (channel, net) in LABELS:
            middle = snap((min(taps) + max(taps)) / 2)
            drawing.label(METAL3, net, middle - 0.3, y - TRACK / 2, middle + 0.3, y + TRACK / 2)


def draw_loop():
    drawing = Loop("cmfb")
    box = ring_box()
    left, bottom, right, top = box
    devices = kit_cells(DEVICES, "cmfb")
    devices.update(kit_cells({
        **ring_cells((left, bottom, right, top)),
        "tie": ("ptap1", {"w": f"{2 * TIE_HALF:.3f}u", "l": "0.6u"}),
    }, "cmfb"))
    drawing.use(devices)

    draw_resistors(drawing, box)
    draw_pair(drawing)
    draw_loads(drawing)
    draw_mirror(drawing)
    draw_cap(drawing)
    for net, (x, channels) in RISERS.items():
        drawing.riser(x, net, channels)
    draw_ring(drawing, box)
    draw_tracks(drawing)
    return drawing


def main():
    parser = argparse.ArgumentParser(description="draw the common-mode loop")
    parser.add_argument("--out", default="build/gds/cmfb.gds")
    args = parser.parse_args()
    width, height = draw_loop().write(args.out)
    print(f"cmfb: {width:.2f} x {height:.2f} um, pair {PAIR}, mirror row {MIRROR}, written to {args.out}")


if __name__ == "__main__":
    main()
