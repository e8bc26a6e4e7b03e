# LNA core layout

import argparse
import math

from draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3,
                  VIA4, Drawing, centroid, check_order, kit_cells, snap, GAP)

# Input pair order along the row, A for M1 (p side) and B for M2 (n side).
# ABBA BAAB puts both sides on one centroid with equal second moments, and the
# row read backwards swaps the sides, so the mirror image of the p side is the n side.
ORDER = "ABBABAAB"
SIDE = {"A": "p", "B": "n"}

# unit transistor: 16 fingers of 2 um (PCell strip and finger pitch 0.51 um)
UNIT = {"w": "32u", "l": "0.13u", "ng": 16}
DUMMY = {"w": "4u", "l": "0.13u", "ng": 2}
MB = {"w": "7.8u", "l": "0.13u", "ng": 4}
MBC = {"w": "9.8u", "l": "0.13u", "ng": 5}
CEX_SIDE = 8.7
CEX = {"w": f"{CEX_SIDE}u", "l": f"{CEX_SIDE}u"}
# 92 um gate feed folded into two 46 um segments in series. At 1.5 um apart the
# segments' implants and salicide blocks clear each other (SalBlock space 0.42 um).
FEED_SPACING = 1.5
RB = {"w": "0.5u", "l": "46u", "b": 0, "NumberOfSegments": 2,
      "SegmentConnection": "Serial", "SegmentSpacing": f"{FEED_SPACING}u"}

PITCH = 0.51
STRIP = 0.15
FINGER = 0.405
UNIT_WIDTH = 8.46
DUMMY_WIDTH = 1.32
UNIT_STEP = UNIT_WIDTH + GAP

# Track centres: M3 sources and gates under the row, M2 drains above it. Each
# side's gate runs beside its own source, and the 1 um gaps between the sides keep
# the p to n coupling down.
S_TRACK = {"p": -1.05, "n": -3.09}
G_TRACK = {"p": -1.67, "n": -3.71}
D_TRACK = {"p": 3.25, "n": 4.55}
S_WIDTH = 0.5
G_WIDTH = 0.24
D_WIDTH = 0.5
GATE_STUBS = (5, 11)
DRAIN_STUBS = (1.5, 4.23, 6.96)

# left cap, its gate landing and the left dummy
CAP_X = 0.6
CAP_Y = -5.5
LANDING_X = 11.21
DUMMY_X = 12.2
UNIT_X = DUMMY_X + DUMMY_WIDTH + GAP
RING_TOP = 5.3
RING_BOTTOM = -11.9
RING_GAP = 0.4
FEED_Y = -7.0
BIAS_Y = -10.15


def unit_origins(order):
    """Origin x of each unit, with its side."""
    return [(UNIT_X + index * UNIT_STEP, SIDE[unit]) for index, unit in enumerate(order)]


def mirror_axis(order):
    """The row's centre line, between the outer edges of the two dummies."""
    right = UNIT_X + (len(order) - 1) * UNIT_STEP + UNIT_WIDTH + GAP + DUMMY_WIDTH
    return (DUMMY_X + right) / 2


def gate_bar(drawing, x, y, fingers, height, top=False):
    """Poly strap over the finger ends with a contact on each finger, under a Metal1 bar."""
    first = x + FINGER
    last = x + FINGER + PITCH * (fingers - 1)
    if top:
        poly, contact, metal = (y + height + 0.18, y + height + 0.50), y + height + 0.34, (y + height + 0.21, y + height + 0.47)
    else:
        poly, contact, metal = (y - 0.50, y - 0.18), y - 0.34, (y - 0.47, y - 0.21)
    drawing.rect(GATPOLY, first - 0.15, poly[0], last + 0.15, poly[1])
    for finger in range(fingers):
        drawing.square(CONT, first + PITCH * finger, contact, 0.16)
    drawing.rect(METAL1, first - 0.13, metal[0], last + 0.13, metal[1])
    return contact


def strip_x(x, strip):
    return x + STRIP + PITCH * strip


def draw_unit(drawing, x, side):
    """One 32 um unit: sources down to M3, drains up to M2, gate stubs down to M3."""
    drawing.place("unit", x, 0)
    gate_y = gate_bar(drawing, x, 0, 16, 2.0)

    # Source strips: Via1 to M2 straps, Via2 onto the side's source track. The
    # PCell's 0.16 um strips are too narrow to enclose Via1, so they are widened.
    for strip in range(0, 17, 2):
        centre = strip_x(x, strip)
        drawing.rect(METAL1, centre - 0.11, 0, centre + 0.11, 2.0)
        for via_y in (0.25, 0.75):
            drawing.via(VIA1, centre, via_y)
        drawing.rect(METAL2, centre - 0.1, S_TRACK[side] - 0.145, centre + 0.1, 0.895)
        drawing.via(VIA2, centre, S_TRACK[side])
        drawing.on_track("s_" + side, centre)

    # drain strips: Metal1 up to a comb, stubs to the side's drain track
    for strip in range(1, 16, 2):
        left = x + 0.07 + PITCH * strip
        drawing.rect(METAL1, left, 2.0, left + 0.16, 2.4)
    drawing.rect(METAL1, x + 0.58, 2.4, x + 7.88, 2.7)
    for offset in DRAIN_STUBS:
        centre = x + offset
        drawing.rect(METAL1, centre - 0.15, 2.7, centre + 0.15, D_TRACK[side] + 0.145)
        drawing.via(VIA1, centre, D_TRACK[side])
        drawing.on_track("d_" + side, centre)

    # gate stubs between the source straps
    for strip in GATE_STUBS:
        centre = strip_x(x, strip)
        drawing.via(VIA1, centre, gate_y)
        drawing.rect(METAL2, centre - 0.1, G_TRACK[side] - 0.145, centre + 0.1, gate_y + 0.145)
        drawing.via(VIA2, centre, G_TRACK[side])
        drawing.on_track("g_" + side, centre)


def draw_dummy(drawing, x):
    """Two shorted fingers with the gate on vss, tied up to the ring."""
    drawing.place("dummy", x, 0)
    gate_bar(drawing, x, 0, 2, 2.0)
    drawing.rect(METAL1, x + 0.04, -0.47, x + DUMMY_WIDTH - 0.04, RING_TOP + 0.15)


def right_edge(cell, layer):
    """Right edge of a placed PCell's shapes on one layer, in the cell's own frame."""
    edges = [polygon.bounding_box()[1][0] for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    if not edges:
        raise ValueError(f"{cell.name} has no shape on layer {layer}")
    return max(edges)


def draw_cap(drawing, side, flip):
    """PCSNIM cap: bottom plate on the source track, top plate to a landing on the gate track."""
    plate_left, plate_right = CAP_X - 0.6, CAP_X + CEX_SIDE + 0.6
    topmetal_right = CAP_X + right_edge(drawing.devices["cex"], TOPMETAL1)
    landing = LANDING_X
    stacks = (3.0, 5.0, 7.0, 9.0)
    if flip:
        plate_left, plate_right = flip - plate_right, flip - plate_left
        topmetal_right = flip - topmetal_right
        landing = flip - landing
        stacks = tuple(flip - x for x in stacks)
        drawing.place("cex", flip - CAP_X, CAP_Y, x_reflection=True, rotation=math.pi)
    else:
        drawing.place("cex", CAP_X, CAP_Y)

    # source side: M3 track under the plate, Via3 and Via4 up into it
    s_y = S_TRACK[side]
    drawing.rect(METAL4, min(stacks) - 0.3, s_y - 0.2, max(stacks) + 0.3, s_y + 0.2)
    for x in stacks:
        drawing.via(VIA3, x, s_y)
        drawing.via(VIA4, x, s_y)
        drawing.on_track("s_" + side, x)

    # gate side: TopMetal1 from the top plate to a TopVia1 landing beside the plate
    g_y = G_TRACK[side]
    edges = (topmetal_right - 0.2, topmetal_right + 0.2, landing - 0.82, landing + 0.82)
    drawing.rect(TOPMETAL1, min(edges), g_y - 0.82, max(edges), g_y + 0.82)
    drawing.square(TOPVIA1, landing, g_y, 0.42)
    drawing.square(METAL5, landing, g_y, 0.62)
    drawing.via(VIA4, landing, g_y)
    drawing.square(METAL4, landing, g_y, 0.4)
    drawing.via(VIA3, landing, g_y)
    drawing.on_track("g_" + side, landing)


def draw_row(order=ORDER):
    check_order(order)
    specs = {
        "unit": ("nmos", UNIT),
        "dummy": ("nmos", DUMMY),
        "mb": ("nmos", MB),
        "mbc": ("nmos", MBC),
        "cex": ("cmim", CEX),
        "rb": ("rppd", RB),
    }
    axis = mirror_axis(order)
    right = 2 * axis
    ring_left, ring_right = CAP_X - 1.8, right - CAP_X + 1.8
    specs["ring_h"] = ("ptap1", {"w": f"{snap(ring_right - ring_left):.3f}u", "l": "0.6u"})
    specs["ring_v"] = ("ptap1", {"w": "0.6u", "l": f"{snap(RING_TOP - RING_BOTTOM - 0.6 - 2 * RING_GAP):.3f}u"})

    drawing = Drawing("lna_core")
    drawing.use(kit_cells(specs, "lna_core"))

    # input pair between two dummies
    draw_dummy(drawing, DUMMY_X)
    for x, side in unit_origins(order):
        draw_unit(drawing, x, side)
    draw_dummy(drawing, right - DUMMY_X - DUMMY_WIDTH)

    # PCSNIM caps, one at each end
    draw_cap(drawing, "p", 0)
    draw_cap(drawing, "n", right)

    draw_bias(drawing, order, axis)
    draw_tracks(drawing)
    draw_ring(drawing, ring_left, ring_right)
    return drawing


def draw_bias(drawing, order, axis):
    """Gate feeds folded under the row, MB and MBC between their ends."""
    units = unit_origins(order)
    middle = len(order) // 2
    feed_x = {"p": strip_x(units[middle - 1][0], 14), "n": strip_x(units[middle][0], 2)}
    feed_y = FEED_Y

    # the p feed points left, the n feed is its mirror image
    drawing.place("rb", feed_x["p"] - 0.28, feed_y, rotation=math.pi / 2)
    drawing.place("rb", feed_x["n"] + 0.28, feed_y, rotation=math.pi / 2, x_reflection=True)
    for side, x in feed_x.items():
        drawing.via(VIA1, x, feed_y + FEED_SPACING + 0.25)
        drawing.rect(METAL2, x - 0.1, feed_y + FEED_SPACING + 0.105, x + 0.1, G_TRACK[side] + 0.145)
        drawing.via(VIA2, x, G_TRACK[side])
        drawing.on_track("g_" + side, x)

    # MB and MBC side by side, both with 1.95 um fingers
    mb_x = snap(axis - 2.895)
    mbc_x = mb_x + 2.34 + 0.6
    y = BIAS_Y
    drawing.place("mb", mb_x, y)
    drawing.place("mbc", mbc_x, y)

    # ib: MB gate strap on top, joined to the MBC drains and both feeds
    gate_bar(drawing, mb_x, y, 4, 1.95, top=True)
    top = y + 1.95
    drawing.rect(METAL1, mb_x + 0.275, top + 0.21, mbc_x + 2.78, top + 0.47)
    for strip in (1, 3, 5):
        left = mbc_x + 0.07 + PITCH * strip
        drawing.rect(METAL1, left, top, left + 0.16, top + 0.21)
    for x in feed_x.values():
        drawing.rect(METAL1, x - 0.15, top + 0.47, x + 0.15, feed_y + 0.48)
    drawing.label(METAL1, "ib", mb_x + 0.4, top + 0.21, mb_x + 1.0, top + 0.47)

    # mb_d: MB drains and MBC sources on one M2 bar
    bar_y = y + 0.975
    joined = [strip_x(mb_x, strip) for strip in (1, 3)] + [strip_x(mbc_x, strip) for strip in (0, 2, 4)]
    for x in joined:
        drawing.rect(METAL1, x - 0.11, bar_y - 0.2, x + 0.11, bar_y + 0.2)
        drawing.via(VIA1, x, bar_y)
    drawing.rect(METAL2, min(joined) - 0.15, bar_y - 0.2, max(joined) + 0.15, bar_y + 0.2)

    # vss: MB sources down to a comb and the ring
    for strip in (0, 2, 4):
        left = mb_x + 0.07 + PITCH * strip
        drawing.rect(METAL1, left, y - 0.3, left + 0.16, y)
    drawing.rect(METAL1, mb_x + 0.07, RING_BOTTOM + 0.4, mb_x + 2.27, y - 0.3)

    # vcas: MBC gate strap, led out to the right
    gate_bar(drawing, mbc_x, y, 5, 1.96)
    drawing.rect(METAL1, mbc_x + 2.4, y - 0.47, mbc_x + 3.6, y - 0.21)
    drawing.label(METAL1, "vcas", mbc_x + 3.0, y - 0.47, mbc_x + 3.6, y - 0.21)


def draw_tracks(drawing):
    """Each track from its first to its last tap, labelled at its middle."""
    layers = {"s": (METAL3, S_TRACK, S_WIDTH), "g": (METAL3, G_TRACK, G_WIDTH), "d": (METAL2, D_TRACK, D_WIDTH)}
    for name, taps in sorted(drawing.tracks.items()):
        layer, centres, width = layers[name[0]]
        y = centres[name[2]]
        left, right = min(taps) - 0.25, max(taps) + 0.25
        drawing.rect(layer, left, y - width / 2, right, y + width / 2)
        middle = snap((left + right) / 2)
        drawing.label(layer, name, middle - 0.3, y - width / 2, middle + 0.3, y + width / 2)


def draw_ring(drawing, left, right):
    """Substrate ring on vss around the whole core."""
    drawing.place("ring_h", left, RING_TOP)
    drawing.place("ring_h", left, RING_BOTTOM)
    drawing.place("ring_v", left, RING_BOTTOM + 0.6 + RING_GAP)
    drawing.place("ring_v", right - 0.6, RING_BOTTOM + 0.6 + RING_GAP)
    drawing.rect(METAL1, left + 0.1, RING_TOP + 0.1, right - 0.1, RING_TOP + 0.5)
    drawing.rect(METAL1, left + 0.1, RING_BOTTOM + 0.1, right - 0.1, RING_BOTTOM + 0.5)
    drawing.rect(METAL1, left + 0.1, RING_BOTTOM + 0.1, left + 0.5, RING_TOP + 0.5)
    drawing.rect(METAL1, right - 0.5, RING_BOTTOM + 0.1, right - 0.1, RING_TOP + 0.5)
    drawing.label(METAL1, "vss", left + 1.0, RING_BOTTOM + 0.1, left + 2.0, RING_BOTTOM + 0.5)


def main():
    parser = argparse.ArgumentParser(description="draw the LNA core")
    parser.add_argument("--out", default="build/gds/lna_core.gds")
    args = parser.parse_args()
    width, height = draw_row().write(args.out)
    print(f"lna_core: {width:.2f} x {height:.2f} um, order {ORDER}, written to {args.out}")


if __name__ == "__main__":
    main()
