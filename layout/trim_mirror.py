# Trim mirror layout

import argparse

from draw import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, VIA1, VIA2, VIA3, Drawing, check_grid,
                  kit_cells, snap, ring_cells, GAP, RING)

# Mirror array, one letter a column of switch, mirror unit and cascode, tiers
# bottom up. R is the reference, F the fixed 33 units, 0 to 4 the bits and a
# dot a dummy column. Every leg is point-symmetric about the centre but F, whose
# odd count takes three places that sum to zero, with three dummies on their
# mirror images.
MIRROR = [
    "FR3R4FFF314F43R4F2RF4.FR3F4RF",
    ".4FF2R4RFFRRFF0FFRRFFR4R2FF4F",
    "FR4F3RFF4FR2F4R34F413.FF4R3RF",
]
MIRROR_UNITS = {"R": 20, "F": 33, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16}

# cascode drain, mirror drain, switch drain and switch gate of each leg
LEGS = {"R": ("b", "c", "sr", "vdd"), "F": ("sum", "cf", "sf", "vdd")}
LEGS.update({bit: ("sum", f"c{bit}", f"s{bit}", f"t{bit}") for bit in "01234"})

# PMOS output rows, D for the diode xmpd and O for the output xmpo
OUTPUT = ["ODOODOODOODOODO"] * 4
OUTPUT_UNITS = {"D": 20, "O": 40}
OUTPUT_DRAINS = {"D": "sum", "O": "ib"}

# Dummies are the units' own PCells with every terminal on the rail.
DEVICES = {
    "switch": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}),
    "mirror": ("nmos", {"w": "0.5u", "l": "4u", "ng": 1}),
    "cascode": ("nmos", {"w": "1u", "l": "2u", "ng": 1}),
    "output": ("pmos", {"w": "10u", "l": "4u", "ng": 2}),
    "rb": ("rppd", {"w": "1u", "l": "21u", "b": 0}),
}

# PCell outlines: strip centres, gate finger centres, width and height
OUTLINES = {
    "switch": ((0.15, 0.66), (0.405,), 0.81, 0.5),
    "mirror": ((0.15, 4.53), (2.34,), 4.68, 0.5),
    "cascode": ((0.15, 2.53), (1.34,), 2.68, 1.0),
    "output": ((0.15, 4.53, 8.91), (2.34, 6.72), 9.06, 5.0),
}
PITCH = OUTLINES["mirror"][2] + GAP

# The switch and the cascode of a column sit so that the switch drain lies
# under the mirror source and the cascode source over the mirror drain, and
# one straight Metal2 joins each pair.
SWITCH_X = 0.15 - 0.66
CASCODE_X = 4.53 - 0.15
SWITCH_GATE_TAP = 1.3

# Tracks of each channel, bottom up. A joint lies between the cascodes of one
# tier and the switches of the next, so stubs from below stop under vss and
# stubs from above stop at vss or over it.
JOINT = ["sum", "b", "iin", "vss", "vdd", "t4", "t3", "t2", "t1", "t0"]
SOURCES = ["sr", "sf", "s0", "s1", "s2", "s3", "s4", "vss", "b"]
DRAINS = ["c", "cf", "c0", "c1", "c2", "c3", "c4"]
STEP = 0.5
TRACK = 0.24
STUB = 0.2
CLEAR = 0.9

# Risers on Metal4 join the tiers, outward from the ring on each side.
LEFT_RISERS = ["t0", "t1", "t2", "t3", "t4", "vdd", "sum", "ib", "iin", "b"]
RIGHT_RISERS = DRAINS + SOURCES[:7]
RISER = 0.3
RISER_STEP = 0.6
LABELLED = ["iin", "ib", "t4", "t3", "t2", "t1", "t0", "vdd", "sum", "b", "c"]

RING_MARGIN = 1.0

# PMOS rows: sum and ib tracks under each row, an n-well tie over it
OUTPUT_PITCH = OUTLINES["output"][2] + GAP
OUTPUT_CLEAR = 2.0
TIE_HEIGHT = 1.0


def tier_levels(tier):
    """Heights of a tier's joint, switch row, source channel, mirror row, drain channel and cascode row."""
    joint = tier * tier_height()
    switch = joint + STEP * (len(JOINT) - 1) + CLEAR
    sources = switch + OUTLINES["switch"][3] + 0.7
    mirror = sources + STEP * (len(SOURCES) - 1) + CLEAR
    drains = mirror + OUTLINES["mirror"][3] + 0.7
    cascode = drains + STEP * (len(DRAINS) - 1) + 0.7
    return {"joint": joint, "switch": switch, "sources": sources, "mirror": mirror, "drains": drains,
            "cascode": cascode}


def tier_height():
    return (STEP * (len(JOINT) + len(SOURCES) + len(DRAINS) - 3) + 2 * CLEAR + 0.7 * 3
            + OUTLINES["switch"][3] + OUTLINES["mirror"][3] + OUTLINES["cascode"][3] + 1.1)


def track_y(channel, tier, net):
    names = {"joint": JOINT, "sources": SOURCES, "drains": DRAINS}[channel]
    if net not in names:
        raise ValueError(f"channel {channel} has no track {net}")
    return tier_levels(tier)[channel] + STEP * names.index(net)


def column_x(column):
    """Left edge of the mirror unit in a table column; -1 and the width are the end dummies."""
    middle = (len(MIRROR[0]) - 1) / 2
    return (column - middle) * PITCH - OUTLINES["mirror"][2] / 2


def output_x(place):
    """Left edge of a PMOS unit; -1 and the width are the end dummies."""
    middle = (len(OUTPUT[0]) - 1) / 2
    return (place - middle) * OUTPUT_PITCH - OUTLINES["output"][2] / 2


def check_outlines(devices):
    """Refuse PCells whose strips, fingers or active area differ from OUTLINES, which the wiring is drawn from."""
    for kind, (strips, fingers, width, height) in OUTLINES.items():
        def centres(layer):
            return sorted({round((box[0][0] + box[1][0]) / 2, 3) for box in (polygon.bounding_box()
                           for polygon in devices[kind].polygons if (polygon.layer, polygon.datatype) == layer)})

        (left, bottom), (right, top) = max(
            (polygon.bounding_box() for polygon in devices[kind].polygons
             if (polygon.layer, polygon.datatype) == ACTIV),
            key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        found = (tuple(centres(METAL1)), tuple(centres(GATPOLY)), round(right - left, 3), round(top - bottom, 3))
        if found != (strips, fingers, width, height):
            raise ValueError(f"PCell {kind} has the outline {found}, not {OUTLINES[kind]}")


class Mirror(Drawing):
    def pad(self, x, y):
        """Metal1 around a Via1 on a PCell strip, which is too narrow to enclose it.

        It is 0.44 um tall because a 0.5 um strip with a shorter pad stays under the Metal1 area rule."""
        self.rect(METAL1, x - 0.11, y - 0.22, x + 0.11, y + 0.22)

    def stub(self, x, y, track, key):
        """Via1 at y, Metal2 to the track and Via2 onto it."""
        self.via(VIA1, x, y)
        self.pad(x, y)
        low, high = sorted((y, track))
        self.rect(METAL2, x - STUB / 2, low - 0.145, x + STUB / 2, high + 0.145)
        self.via(VIA2, x, track)
        self.on_track(key, x)

    def join(self, x, low, high, track, key):
        """Metal2 from a strip at low to one at high, with a Via2 onto their net's track between."""
        for y in (low, high):
            self.via(VIA1, x, y)
            self.pad(x, y)
        self.rect(METAL2, x - STUB / 2, low - 0.145, x + STUB / 2, high + 0.145)
        self.via(VIA2, x, track)
        self.on_track(key, x)


def gate_bar(drawing, x, y, kind, top=False, reach=None):
    """Poly strap with a contact on each finger under a Metal1 bar, below the unit or over it; returns its centre line."""
    _, fingers, _, height = OUTLINES[kind]
    first, last = x + fingers[0], x + fingers[-1]
    line = y + height + 0.34 if top else y - 0.34
    drawing.rect(GATPOLY, first - 0.15, line - 0.16, last + 0.15, line + 0.16)
    for finger in fingers:
        drawing.square(CONT, x + finger, line, 0.16)
    right = max(last + 0.13, reach + 0.11) if reach is not None else last + 0.13
    drawing.rect(METAL1, first - 0.13, line - 0.13, right, line + 0.13)
    return line


def dummy(drawing, kind, x, y, top=False, tie=None):
    """A unit with its strips and gate on one Metal1 block; returns the gate bar's centre line."""
    _, _, width, height = OUTLINES[kind]
    drawing.place(kind, x, y)
    line = gate_bar(drawing, x, y, kind, top)
    bottom, upper = (y, y + height + 0.47) if top else (y - 0.47, y + height)
    drawing.rect(METAL1, x + 0.04, bottom, x + width - 0.04, tie if tie is not None else upper)
    return line


def draw_stack(drawing, tier, column, letter):
    """Switch, mirror unit and cascode of one column, or three dummies."""
    levels = tier_levels(tier)
    x = column_x(column)
    switch, cascode = x + SWITCH_X, x + CASCODE_X
    joint, above = ("joint", tier), ("joint", tier + 1)
    if letter == ".":
        line = dummy(drawing, "switch", switch, levels["switch"])
        drawing.stub(switch + 0.405, line, track_y("joint", tier, "vss"), joint + ("vss",))
        line = dummy(drawing, "mirror", x, levels["mirror"])
        drawing.stub(x + 2.34, line, track_y("sources", tier, "vss"), ("sources", tier, "vss"))
        line = dummy(drawing, "cascode", cascode, levels["cascode"], top=True)
        drawing.stub(cascode + 1.34, line, track_y("joint", tier + 1, "vss"), above + ("vss",))
        return

    top, drain, source, gate = LEGS[letter]
    for kind, origin in (("switch", switch), ("mirror", x), ("cascode", cascode)):
        drawing.place(kind, origin, levels[kind])

    # switch: source and gate down to the joint, the gate bar led out to its tap
    line = gate_bar(drawing, switch, levels["switch"], "switch", reach=x + SWITCH_GATE_TAP)
    drawing.stub(switch + 0.15, levels["switch"] + 0.25, track_y("joint", tier, "vss"), joint + ("vss",))
    drawing.stub(x + SWITCH_GATE_TAP, line, track_y("joint", tier, gate), joint + (gate,))

    # switch drain to mirror source, mirror drain to cascode source
    drawing.join(x + 0.15, levels["switch"] + 0.25, levels["mirror"] + 0.25, track_y("sources", tier, source),
                 ("sources", tier, source))
    drawing.join(x + 4.53, levels["mirror"] + 0.25, levels["cascode"] + 0.25, track_y("drains", tier, drain),
                 ("drains", tier, drain))

    # mirror gate down to b, cascode gate and drain up to the next joint
    line = gate_bar(drawing, x, levels["mirror"], "mirror")
    drawing.stub(x + 2.34, line, track_y("sources", tier, "b"), ("sources", tier, "b"))
    line = gate_bar(drawing, cascode, levels["cascode"], "cascode", top=True)
    drawing.stub(cascode + 1.34, line, track_y("joint", tier + 1, "iin"), above + ("iin",))
    drawing.stub(cascode + 2.53, levels["cascode"] + 0.75, track_y("joint", tier + 1, top), above + (top,))


def draw_array(drawing):
    check_grid(MIRROR, MIRROR_UNITS)
    for tier, row in enumerate(MIRROR):
        for column, letter in enumerate(["."] + list(row) + ["."], start=-1):
            draw_stack(drawing, tier, column, letter)


def array_box():
    """Outer corners of the substrate ring around the mirror array."""
    left = column_x(-1) + SWITCH_X - RING_MARGIN - RING
    right = column_x(len(MIRROR[0])) + CASCODE_X + OUTLINES["cascode"][2] + RING_MARGIN + RING
    bottom = track_y("joint", 0, "vss") - RING_MARGIN - RING
    top = track_y("joint", len(MIRROR), "vss") + RING_MARGIN + RING
    return left, bottom, right, top


def riser_x(net):
    """Centre of a net's Metal4 riser outside the ring."""
    left, _, right, _ = array_box()
    if net in LEFT_RISERS:
        return left - 1.2 - RISER_STEP * LEFT_RISERS.index(net)
    return right + 1.2 + RISER_STEP * RIGHT_RISERS.index(net)


def output_levels(row):
    """Heights of a PMOS row's sum track, its units and its n-well tie."""
    _, _, _, top = array_box()
    base = top + OUTPUT_CLEAR + row * (STEP + CLEAR + 0.5 + OUTLINES["output"][3] + 1.0 + TIE_HEIGHT + 1.1)
    units = base + STEP + CLEAR + 0.5
    return {"sum": base, "ib": base + STEP, "units": units, "tie": units + OUTLINES["output"][3] + 1.0}


def draw_outputs(drawing):
    """xmpd and xmpo interdigitated in rows between dummies, sources up to each row's n-well tie."""
    check_grid(OUTPUT, OUTPUT_UNITS)
    for row, order in enumerate(OUTPUT):
        levels = output_levels(row)
        y, tie = levels["units"], levels["tie"]
        for place, letter in enumerate(["."] + list(order) + ["."], start=-1):
            x = output_x(place)
            if letter == ".":
                dummy(drawing, "output", x, y, tie=tie + 0.5)
                continue
            drawing.place("output", x, y)
            line = gate_bar(drawing, x, y, "output")
            drawing.stub(x + 2.34, line, levels["sum"], ("output", row, "sum"))
            drain = OUTPUT_DRAINS[letter]
            drawing.stub(x + 4.53, y + 0.25, levels[drain], ("output", row, drain))
            for strip in (0.15, 8.91):
                drawing.rect(METAL1, x + strip - 0.08, y + OUTLINES["output"][3], x + strip + 0.08, tie + 0.5)

        # n-well tie, its Metal1 led out to the vdd riser
        left, right = output_x(-1), output_x(len(order)) + OUTLINES["output"][2]
        drawing.place("tie", left, tie)
        vdd = riser_x("vdd")
        drawing.rect(METAL1, vdd - 0.2, tie + 0.2, left + 0.5, tie + 0.8)
        drawing.via_stack(vdd, tie + 0.5, METAL1, METAL4)
        drawing.on_track(("riser", None, "vdd"), tie + 0.5)

    first, last = output_levels(0), output_levels(len(OUTPUT) - 1)
    drawing.rect(NWELL, output_x(-1) - 1.0, first["units"] - 1.2,
                 output_x(len(OUTPUT[0])) + OUTLINES["output"][2] + 1.0, last["tie"] + TIE_HEIGHT + 0.8)


def draw_resistor(drawing):
    """xrb upright beside the left risers: its lower head to b, its upper head to iin."""
    x = riser_x(LEFT_RISERS[-1]) - 2.5
    y = tier_levels(0)["mirror"] + 0.28
    drawing.place("rb", x, y)
    for net, head in (("b", y - 0.28), ("iin", y + 21.28)):
        drawing.via_stack(x + 0.5, head, METAL1, METAL3)
        riser = riser_x(net)
        drawing.rect(METAL3, x + 0.3, head - TRACK / 2, riser + 0.25, head + TRACK / 2)
        drawing.via(VIA3, riser, head)
        drawing.on_track(("riser", None, net), head)


def draw_ring(drawing):
    """Substrate ring on vss around the array, with the vss tracks across it."""
    box = array_box()
    drawing.ring(box)
    left, bottom, right, top = box

    # Tie the substrate under each inner joint's vss track too, or the middle
    # tier lies more than 20 um from a tie (LU.b).
    for tier in range(1, len(MIRROR)):
        y = track_y("joint", tier, "vss")
        drawing.place("strip", left + RING + 0.4, y - RING / 2)
        drawing.rect(METAL1, left + 0.1, y - 0.2, right - 0.1, y + 0.2)

    for (channel, tier, net) in list(drawing.tracks):
        if net != "vss":
            continue
        y = track_y(channel, tier, net)
        drawing.rect(METAL3, left + 0.1, y - TRACK / 2, right - 0.1, y + TRACK / 2)
        for x in (left + 0.3, right - 0.3):
            drawing.via_stack(x, y, METAL1, METAL3)


def draw_tracks(drawing):
    """Each track from its taps out to its net's riser, and each riser over its tracks."""
    for key, taps in sorted(drawing.tracks.items()):
        channel, where, net = key
        if channel == "riser" or net == "vss":
            continue
        y = output_levels(where)[net] if channel == "output" else track_y(channel, where, net)
        riser = riser_x(net)
        drawing.rect(METAL3, min(taps + [riser]) - 0.25, y - TRACK / 2, max(taps + [riser]) + 0.25, y + TRACK / 2)
        drawing.via(VIA3, riser, y)
        drawing.on_track(("riser", None, net), y)

    for (channel, _, net), ys in sorted(drawing.tracks.items(), key=lambda item: item[0][2]):
        if channel != "riser":
            continue
        x, low = riser_x(net), min(ys)
        drawing.rect(METAL4, x - RISER / 2, low - 0.15, x + RISER / 2, max(ys + [low + 0.45]) + 0.15)
        if net in LABELLED:
            drawing.label(METAL4, net, x - RISER / 2, low - 0.15, x + RISER / 2, low + 0.45)


def draw_trim_mirror():
    drawing = Mirror("trim_mirror")
    devices = kit_cells(DEVICES, "trim_mirror")
    check_outlines(devices)

    # size the ring and the n-well ties from the array
    left, bottom, right, top = array_box()
    tie_width = output_x(len(OUTPUT[0])) + OUTLINES["output"][2] - output_x(-1)
    devices.update(kit_cells({
        **ring_cells((left, bottom, right, top)),
        "strip": ("ptap1", {"w": f"{snap(right - left - 2 * (RING + 0.4)):.3f}u", "l": f"{RING}u"}),
        "tie": ("ntap1", {"w": f"{snap(tie_width):.3f}u", "l": f"{TIE_HEIGHT}u"}),
    }, "trim_mirror"))
    drawing.use(devices)

    draw_array(drawing)
    draw_outputs(drawing)
    draw_resistor(drawing)
    draw_ring(drawing)
    draw_tracks(drawing)
    return drawing


def main():
    parser = argparse.ArgumentParser(description="draw the trim mirror")
    parser.add_argument("--out", default="build/gds/trim_mirror.gds")
    args = parser.parse_args()
    width, height = draw_trim_mirror().write(args.out)
    print(f"trim_mirror: {width:.2f} x {height:.2f} um, {len(MIRROR)} tiers of {len(MIRROR[0])} columns, "
          f"written to {args.out}")


if __name__ == "__main__":
    main()
