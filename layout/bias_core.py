# Bias core layout

import argparse
import math

from draw import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, VIA1, VIA2, VIA3, Drawing,
                  centroid, kit_cells, snap, ring_cells, origins, GAP)

# Units along the K row: A is xm1, B the four units of xm2, D a dummy.
K_ROW = "DBBABBD"
K_COUNTS = {"A": 1, "B": 4}

# drain, gate and source of each K row device
K_NETS = {"A": ("vn", "vn", "vss"), "B": ("x", "vn", "rs")}

# Units along the PMOS row, all one 36u/3u unit with its source on vdd and its
# gate on vp: A xm3, B xm4, C xmpv, E xmcmi, F xmcmq, I xmmixi, Q xmmixq, R xmref.
# The two-unit sources sit about the centre, xm4 at it, and each single unit faces
# its partner across it.
SOURCE_ROW = "DIRQEABCFQRID"
SOURCE_COUNTS = {"A": 1, "B": 1, "C": 1, "E": 1, "F": 1, "I": 2, "Q": 2, "R": 2}
SOURCE_PARTNERS = {"A": "C", "E": "F"}
SOURCE_DRAINS = {"A": "vn", "B": "vp", "C": "vcas", "E": "icm_i", "F": "icm_q", "I": "imix_i", "Q": "imix_q",
                 "R": "iref"}

# drain, gate and source of the devices outside the matched rows
LOOSE = {
    "xm2c": ("vp", "g", "x"),
    "xma": ("g", "x", "vss"),
    "xmv": ("vcas", "vcas", "vr"),
    "xmsn": ("s", "vn", "vss"),
    "xmst": ("vp", "s", "vn"),
    "xmpa": ("g", "vp", "vdd"),
    "xmpu": ("s", "vss", "vdd"),
}
NMOS_GROUP = ["xm2c", "xma", "xmv", "xmsn", "xmst"]
PMOS_GROUP = ["xmpa", "xmpu"]

DEVICES = {
    "k_unit": ("nmos", {"w": "10u", "l": "2u", "ng": 2}),
    "source": ("pmos", {"w": "36u", "l": "3u", "ng": 4}),
    "source_dummy": ("pmos", {"w": "18u", "l": "3u", "ng": 2}),
    "xm2c": ("nmos", {"w": "4u", "l": "1u", "ng": 1}),
    "xma": ("nmos", {"w": "1.25u", "l": "2u", "ng": 1}),
    "xmv": ("nmos", {"w": "0.8u", "l": "0.13u", "ng": 1}),
    "xmsn": ("nmos", {"w": "2u", "l": "2u", "ng": 1}),
    "xmst": ("nmos", {"w": "2u", "l": "0.13u", "ng": 1}),
    "xmpa": ("pmos", {"w": "4.5u", "l": "3u", "ng": 1}),
    "xmpu": ("pmos", {"w": "0.15u", "l": "40u", "ng": 1}),
    "rs": ("rppd", {"w": "1u", "l": "26u", "b": 0}),
    "rv": ("rppd", {"w": "1u", "l": "169u", "b": 0}),
}
RS_LENGTH = 26.0
RV_LENGTH = 169.0

LOOSE_GAP = 1.5
TRACK = 0.3
STEP = 0.6
STUB = 0.2
CLEAR = 0.45

# Tracks of each channel, top down. Row P drops onto the upper channel and
# row N rises onto the lower one, so their stubs never meet; M4 risers join
# the nets that both channels carry.
UPPER = ["vp", "vn", "vcas", "iref", "imix_i", "imix_q", "icm_i", "icm_q"]
LOWER = ["vdd", "vss", "vcas", "vr", "vp", "s", "g", "x", "vn", "rs"]
LABELS = {"upper": ["vp", "vn", "vcas", "iref", "imix_i", "imix_q", "icm_i", "icm_q"],
          "lower": ["g", "x", "s"]}

# Heights, bottom up from the vss rail under row N
RAIL_Y = 0.0
ROW_N_Y = 1.6
ISLAND_TAP_Y = ROW_N_Y + 0.5
ISLAND_Y = ISLAND_TAP_Y + 1.8
ISLAND_LEAD = 2.0
LANE_PITCH = 2.0
ISLAND_X = -23.0
LOOSE_X = 21.5

# x of the M4 risers that join the upper and the lower channel
RISERS = {"vn": 19.6, "vp": 20.2, "vcas": 20.8}


def check_row(order, counts, partners=None):
    """Refuse a row without dummies at its ends, with the wrong unit counts, or off its centre."""
    inner = order[1:-1]
    if len(order) < 3 or order[0] != "D" or order[-1] != "D" or "D" in inner:
        raise ValueError(f"row {order!r} needs one dummy at each end and none inside")
    found = {letter: inner.count(letter) for letter in set(inner)}
    if found != counts:
        raise ValueError(f"row {order!r} holds {found}, not {counts}")
    middle = (len(inner) - 1) / 2
    partners = partners or {}
    mirrored = {**partners, **{second: first for first, second in partners.items()}}
    for letter in counts:
        if letter in mirrored:
            if abs(centroid(inner, letter) + centroid(inner, mirrored[letter]) - 2 * middle) > 1e-9:
                raise ValueError(f"row {order!r}: {letter} does not face {mirrored[letter]}")
        elif abs(centroid(inner, letter) - middle) > 1e-9:
            raise ValueError(f"row {order!r}: {letter} is off the centre")


class Shape:
    """Strips, fingers, active box and poly ends of a MOS PCell, in its own frame."""

    def __init__(self, cell):
        def boxes(layer):
            return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]

        self.strips = sorted({(round((a[0] + b[0]) / 2, 3), round(a[1], 3), round(b[1], 3)) for a, b in boxes(METAL1)})
        active = boxes(ACTIV)
        polys = boxes(GATPOLY) or active
        self.fingers = sorted({round((a[0] + b[0]) / 2, 3) for a, b in boxes(GATPOLY)})
        self.poly_bottom = min(a[1] for a, _ in polys)
        self.poly_top = max(b[1] for _, b in polys)
        self.left = min(a[0] for a, _ in active)
        self.right = max(b[0] for _, b in active)
        self.bottom = min(a[1] for a, _ in active)
        self.top = max(b[1] for _, b in active)
        self.width = self.right - self.left


class BiasCore(Drawing):
    def __init__(self, name):
        super().__init__(name)
        self.channels = {}
        self.landings = {}
        self.shapes = {}

    def shape(self, kind):
        if kind not in self.shapes:
            self.shapes[kind] = Shape(self.devices[kind])
        return self.shapes[kind]

    def track_y(self, channel, net):
        if net not in self.channels[channel]:
            raise ValueError(f"channel {channel} has no track {net}")
        return self.channels[channel][net]

    def stub(self, x, y, channel, net):
        """M2 from a Via1 at y to the net's track, with a Via2 onto it."""
        track = self.track_y(channel, net)
        low, high = sorted((y, track))
        self.via(VIA1, x, y)
        self.pad(x, y)
        self.rect(METAL2, x - STUB / 2, low - 0.145, x + STUB / 2, high + 0.145)
        self.land(x, channel, net)

    def land(self, x, channel, net):
        """Via2 onto a track, or an M2 bridge to a landing of the same net close beside it."""
        track = self.track_y(channel, net)
        self.on_track((channel, net), x)
        landings = self.landings.setdefault((channel, net), [])
        beside = [other for other in landings if abs(other - x) < CLEAR]
        if beside:
            self.rect(METAL2, min(beside + [x]) - STUB / 2, track - 0.145, max(beside + [x]) + STUB / 2, track + 0.145)
        else:
            self.via(VIA2, x, track)
        landings.append(x)

    def riser(self, x, net, channels, top=None, bottom=None):
        """M4 through the channels with a Via3 onto the net's track in each, on to an end given."""
        ys = [self.track_y(channel, net) for channel in channels]
        for channel, y in zip(channels, ys):
            self.via(VIA3, x, y)
            self.on_track((channel, net), x)
        ends = ys + [end for end in (top, bottom) if end is not None]
        self.rect(METAL4, x - TRACK / 2, min(ends) - 0.15, x + TRACK / 2, max(ends) + 0.15)


def strip_nets(shape, drain, source, mirrored):
    """Source on the even strips and drain on the odd ones, read from the right if mirrored."""
    nets = [source if index % 2 == 0 else drain for index in range(len(shape.strips))]
    return list(reversed(nets)) if mirrored else nets


def gate_line(drawing, x, y, shape, up, stubs):
    """Poly strap over the finger ends with a contact on each finger, under a Metal1 bar long enough to take a stub.

    Returns the bar's centre line."""
    first, last = x + shape.fingers[0], x + shape.fingers[-1]
    if up:
        line = y + shape.poly_top + 0.16
    else:
        line = y + shape.poly_bottom - 0.16
    drawing.rect(GATPOLY, first - 0.15, line - 0.16, last + 0.15, line + 0.16)
    for finger in shape.fingers:
        drawing.square(CONT, x + finger, line, 0.16)
    left = min([first - 0.13, (first + last) / 2 - 0.3] + [stub - 0.13 for stub in stubs])
    right = max([last + 0.13, (first + last) / 2 + 0.3] + [stub + 0.13 for stub in stubs])
    drawing.rect(METAL1, left, line - 0.13, right, line + 0.13)
    return line


def gate_stub_x(x, shape, taken, mirrored):
    """A place on the gate bar at least CLEAR from every strip stub: a finger, or else just outside the strips."""
    fingers = [x + finger for finger in shape.fingers]
    outside = [x + shape.strips[-1][0] + CLEAR, x + shape.strips[0][0] - CLEAR]
    candidates = (list(reversed(fingers)) if mirrored else fingers) + outside
    for candidate in candidates:
        if all(abs(candidate - other) >= CLEAR for other in taken):
            return candidate
    raise ValueError("no room for a gate stub")


def draw_mos(drawing, kind, x, y, nets, channel, rail, rail_y, up=True, mirrored=False):
    """One MOS: strips to their tracks in the channel or to the rail, the gate bar on the channel's side."""
    drain, gate, source = nets
    shape = drawing.shape(kind)
    drawing.place(kind, x, y)
    nets = strip_nets(shape, drain, source, mirrored)
    stubbed = [x + centre for (centre, _, _), net in zip(shape.strips, nets) if net not in (rail, gate)]
    tied = [x + centre for (centre, _, _), net in zip(shape.strips, nets) if net == gate]
    gate_x = None if tied else gate_stub_x(x, shape, stubbed, mirrored)
    line = gate_line(drawing, x, y, shape, up, [gate_x] if gate_x is not None else [])

    for (centre, bottom, top), net in zip(shape.strips, nets):
        centre, bottom, top = x + centre, y + bottom, y + top
        if net == rail:
            if up:
                drawing.rect(METAL1, centre - 0.08, rail_y, centre + 0.08, bottom + 0.1)
            else:
                drawing.rect(METAL1, centre - 0.08, top - 0.1, centre + 0.08, rail_y)
            continue
        if net == gate:
            if up:
                drawing.rect(METAL1, centre - 0.11, bottom, centre + 0.11, line + 0.13)
            else:
                drawing.rect(METAL1, centre - 0.11, line - 0.13, centre + 0.11, top)
        via_y = max(top - 0.25, (top + bottom) / 2) if up else min(bottom + 0.25, (top + bottom) / 2)
        drawing.stub(centre, via_y, channel, net)

        # Lengthen the pad on a strip too short to hold M1's least area.
        if top - bottom < 0.5:
            drawing.rect(METAL1, centre - 0.11, via_y - 0.21, centre + 0.11, via_y + 0.21)
    if gate_x is not None:
        drawing.stub(gate_x, line, channel, gate)


def draw_dummy(drawing, kind, x, y, rail_y, up=True):
    """Every strip and the gate on one Metal1 block, run to the rail."""
    shape = drawing.shape(kind)
    drawing.place(kind, x, y)
    line = gate_line(drawing, x, y, shape, up, [])
    if up:
        drawing.rect(METAL1, x + shape.left + 0.04, rail_y, x + shape.right - 0.04, line + 0.13)
    else:
        drawing.rect(METAL1, x + shape.left + 0.04, line - 0.13, x + shape.right - 0.04, rail_y)


def draw_row(drawing, order, kinds, nets, y, channel, rail, rail_y, up):
    """A matched row centred on x = 0, the right half mirrored."""
    widths = [drawing.shape(kinds[letter]).width for letter in order]
    edges = origins(widths)
    half = len(order) / 2
    for index, (x, letter) in enumerate(zip(edges, order)):
        if letter == "D":
            draw_dummy(drawing, kinds["D"], x, y, rail_y, up)
        else:
            draw_mos(drawing, kinds[letter], x, y, nets[letter], channel, rail, rail_y, up, mirrored=index >= half)


def layout_heights(drawing):
    """Track centres of both channels and the heights of row P and its n-well tie."""
    tops = [ROW_N_Y + drawing.shape(kind).poly_top for kind in ["k_unit"] + NMOS_GROUP]
    tops += [ISLAND_Y + drawing.shape(kind).poly_top for kind in PMOS_GROUP]
    lower_bottom = max(tops) + 0.32 + 0.9
    lower = {net: lower_bottom + STEP * (len(LOWER) - 1 - index) for index, net in enumerate(LOWER)}
    upper_bottom = max(lower.values()) + 0.9
    upper = {net: upper_bottom + STEP * (len(UPPER) - 1 - index) for index, net in enumerate(UPPER)}
    source = drawing.shape("source")
    row_p = max(upper.values()) + 0.9 - source.poly_bottom + 0.32
    tie = row_p + source.top + 1.0
    return {"lower": lower, "upper": upper}, row_p, tie


def draw_rows(drawing, row_p, tie):
    """PMOS sources under their n-well tie, and the K row over the vss rail."""
    kinds = {letter: "source" for letter in SOURCE_COUNTS} | {"D": "source_dummy"}
    nets = {letter: (drain, "vp", "vdd") for letter, drain in SOURCE_DRAINS.items()}
    check_row(SOURCE_ROW, SOURCE_COUNTS, SOURCE_PARTNERS)
    draw_row(drawing, SOURCE_ROW, kinds, nets, row_p, "upper", "vdd", tie + 0.5, up=False)

    check_row(K_ROW, K_COUNTS)
    draw_row(drawing, K_ROW, {"A": "k_unit", "B": "k_unit", "D": "k_unit"}, K_NETS, ROW_N_Y, "lower", "vss",
             RAIL_Y + 0.3, up=True)


def draw_loose(drawing):
    """Cascode, reference and start-up NMOS right of the K row, xmpa and xmpu in a well of their own left of it."""
    widths = [drawing.shape(name).width for name in NMOS_GROUP]
    for x, name in zip(origins(widths, LOOSE_GAP, LOOSE_X), NMOS_GROUP):
        draw_mos(drawing, name, x, ROW_N_Y, LOOSE[name], "lower", "vss", RAIL_Y + 0.3)

    # The tie runs under the whole pull-up, whose 40 um channel would otherwise
    # leave p+ more than 20 um from it (LU.a).
    widths = [drawing.shape(name).width for name in PMOS_GROUP]
    edges = origins(widths, LOOSE_GAP, ISLAND_X - sum(widths) - LOOSE_GAP * (len(widths) - 1))
    for x, name in zip(edges, PMOS_GROUP):
        draw_mos(drawing, name, x, ISLAND_Y, LOOSE[name], "lower", "vdd", ISLAND_TAP_Y + 0.5)
    tap_left = edges[0] - ISLAND_LEAD
    drawing.place("island_tap", tap_left, ISLAND_TAP_Y)
    drawing.stub(tap_left + 0.5, ISLAND_TAP_Y + 0.5, "lower", "vdd")
    top = max(ISLAND_Y + drawing.shape(name).poly_top + 0.32 for name in PMOS_GROUP)
    drawing.rect(NWELL, tap_left - 1.0, ISLAND_TAP_Y - 1.0, ISLAND_X + 1.0, top + 0.5)


def draw_resistors(drawing, ring_bottom):
    """R_s between two dummies, and xrv on its own lane below, every body lying along x."""
    lane = [RAIL_Y - 1.0 - LANE_PITCH * index for index in range(4)]
    rs_x = RISERS["vn"] - 3.5 - RS_LENGTH
    for y, dummy in zip(lane[:3], (True, False, True)):
        drawing.place("rs", rs_x, y, rotation=-math.pi / 2)
        if dummy:
            drawing.rect(METAL1, rs_x - 0.43, y - 0.65, rs_x + RS_LENGTH + 0.43, y - 0.35)

    # take the left heads up to the rail and the right head of R_s up to its track
    drawing.rect(METAL1, rs_x - 0.43, lane[2] - 0.98, rs_x - 0.13, RAIL_Y + 0.43)
    head = rs_x + RS_LENGTH + 0.28
    drawing.via_stack(head, lane[1] - 0.5, METAL1, METAL4)
    drawing.riser(head, "rs", ["lower"], bottom=lane[1] - 0.5)

    # take xrv's vss head down to the ring and its vr head up to its track
    rv_x = -RV_LENGTH / 2
    drawing.place("rv", rv_x, lane[3], rotation=-math.pi / 2)
    head = rv_x + RV_LENGTH + 0.28
    drawing.via_stack(head, lane[3] - 0.5, METAL1, METAL4)
    drawing.riser(head, "vr", ["lower"], bottom=lane[3] - 0.5)
    drawing.rect(METAL1, rv_x - 0.43, ring_bottom + 0.1, rv_x - 0.13, lane[3] - 0.5)


def draw_tracks(drawing):
    """Each track over its taps, labelled at its middle where the net is named."""
    for (channel, net), taps in sorted(drawing.tracks.items()):
        y = drawing.track_y(channel, net)
        left, right = min(taps) - 0.25, max(taps) + 0.25
        drawing.rect(METAL3, left, y - TRACK / 2, right, y + TRACK / 2)
        if net in LABELS[channel]:
            middle = snap((left + right) / 2)
            drawing.label(METAL3, net, middle - 0.3, y - TRACK / 2, middle + 0.3, y + TRACK / 2)


def draw_ring(drawing, box, rail_left):
    """Substrate ring on vss, with the rail under row N and the lower vss track joined to it."""
    drawing.ring(box)
    left, bottom, right, top = box

    drawing.place("rail", rail_left, RAIL_Y)
    drawing.rect(METAL1, left + 0.1, RAIL_Y + 0.17, right - 0.1, RAIL_Y + 0.43)
    y = drawing.track_y("lower", "vss")
    for x in (left + 0.3, right - 0.3):
        drawing.via_stack(x, y, METAL1, METAL3)
        drawing.on_track(("lower", "vss"), x)


def draw_bias_core():
    devices = kit_cells(DEVICES, "bias_core")
    drawing = BiasCore("bias_core")
    drawing.devices = devices
    drawing.channels, row_p, tie = layout_heights(drawing)

    # size the ring, the rail and the n-well tie from the rows
    source_widths = [drawing.shape("source_dummy" if letter == "D" else "source").width for letter in SOURCE_ROW]
    half = (sum(source_widths) + GAP * (len(SOURCE_ROW) - 1)) / 2
    vdd_x = -half - 1.5
    well_left, well_right = vdd_x - 1.5, half + 1.0
    ring_left = snap(min(well_left, -RV_LENGTH / 2 - 1.0) - 1.6)
    ring_right = snap(max(well_right, RV_LENGTH / 2 + 1.0) + 1.6)
    ring_top = snap(tie + 1.0 + 1.0 + 1.6)
    ring_bottom = snap(RAIL_Y - 1.0 - LANE_PITCH * 3 - 1.2 - 1.6)
    island = sum(drawing.shape(name).width for name in PMOS_GROUP) + LOOSE_GAP * (len(PMOS_GROUP) - 1)
    devices.update(kit_cells({
        "island_tap": ("ntap1", {"w": f"{snap(island + ISLAND_LEAD + 0.5):.3f}u", "l": "1u"}),
        "tie": ("ntap1", {"w": f"{snap(well_right - well_left - 2.0):.3f}u", "l": "1u"}),
        "rail": ("ptap1", {"w": f"{snap(ring_right - ring_left - 2.4):.3f}u", "l": "0.6u"}),
        **ring_cells((ring_left, ring_bottom, ring_right, ring_top)),
    }, "bias_core"))

    drawing.use(devices)
    draw_rows(drawing, row_p, tie)
    draw_loose(drawing)

    # tie the n-well over row P and take vdd down to the lower channel
    drawing.place("tie", well_left + 1.0, tie)
    drawing.rect(NWELL, well_left, row_p - 1.0, well_right, tie + 2.0)
    drawing.label(METAL1, "vdd", -0.5, tie + 0.2, 0.5, tie + 0.8)
    drawing.via_stack(vdd_x, tie + 0.5, METAL1, METAL4)
    drawing.riser(vdd_x, "vdd", ["lower"], top=tie + 0.5)

    for net, x in RISERS.items():
        drawing.riser(x, net, ["upper", "lower"])
    draw_resistors(drawing, ring_bottom)
    draw_ring(drawing, (ring_left, ring_bottom, ring_right, ring_top), ring_left + 1.2)
    draw_tracks(drawing)
    return drawing


def main():
    parser = argparse.ArgumentParser(description="draw the bias core")
    parser.add_argument("--out", default="build/gds/bias_core.gds")
    args = parser.parse_args()

    drawing = draw_bias_core()
    width, height = drawing.write(args.out)
    print(f"bias_core: {width:.2f} x {height:.2f} um, K row {K_ROW}, sources {SOURCE_ROW}, written to {args.out}")


if __name__ == "__main__":
    main()
