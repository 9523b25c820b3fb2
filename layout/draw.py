# Layout of the analog core, drawn from the kit's PCells; run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py

import os

import pya as db

OUT = "build/layout"

# layers (IHP SG13G2 GDS numbers)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)

# rules the helpers keep, in um
CONT_SIZE, CONT_SPACE = 0.16, 0.18
VIA1_SIZE, VIA1_SPACE = 0.19, 0.22
VIA1_MARGIN = 0.06      # Metal1 and Metal2 around a via, enough for either side's endcap rule
VIA2_SIZE, VIA2_SPACE = 0.19, 0.22
POLY_CONT_MARGIN = 0.07


# shared helpers

def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


class Canvas:
    """Draws into one cell through a transformation, so a half of a mirrored block is written once."""

    def __init__(self, cell, trans=db.DCplxTrans()):
        self.cell, self.layout, self.trans = cell, cell.layout(), trans

    def moved(self, trans):
        return Canvas(self.cell, self.trans * trans)

    def box(self, layer, x1, y1, x2, y2):
        shape = self.trans * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)
        return shape

    def pcell(self, name, x, y, **params):
        device = self.layout.create_cell(name, "SG13_dev", params)
        if device is None:
            raise RuntimeError(f"the kit's PCell {name} was not found; is KLAYOUT_PATH set?")
        self.cell.insert(db.DCellInstArray(device.cell_index(), self.trans * db.DCplxTrans(x, y)))
        return device

    def array(self, layer, size, space, margin, x1, y1, x2, y2):
        """Square cuts at the rule pitch, centred in the box less its margin; at least one must fit."""
        pitch = size + space
        counts = [int((high - low - 2 * margin + space) / pitch + 1e-9) for low, high in ((x1, x2), (y1, y2))]
        if min(counts) < 1:
            raise ValueError(f"no {layer} cut fits in ({x1}, {y1}; {x2}, {y2})")
        left = (x1 + x2 - counts[0] * pitch + space) / 2
        bottom = (y1 + y2 - counts[1] * pitch + space) / 2
        for column in range(counts[0]):
            for row in range(counts[1]):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, snap(x), snap(y), snap(x + size), snap(y + size))

    def via1(self, x1, y1, x2, y2):
        """Via1 cuts over the overlap of a Metal1 and a Metal2 rectangle that the caller has drawn."""
        self.array(VIA1, VIA1_SIZE, VIA1_SPACE, VIA1_MARGIN, x1, y1, x2, y2)

    def metal1(self, x1, y1, x2, y2):
        return self.box(METAL1, x1, y1, x2, y2)

    def metal2(self, x1, y1, x2, y2):
        return self.box(METAL2, x1, y1, x2, y2)

    def via2(self, x1, y1, x2, y2):
        self.array(VIA2, VIA2_SIZE, VIA2_SPACE, VIA1_MARGIN, x1, y1, x2, y2)

    def metal3(self, x1, y1, x2, y2):
        return self.box(METAL3, x1, y1, x2, y2)

    def label(self, net, x1, y1, x2, y2, pin=METAL1_PIN, text=METAL1_TEXT):
        """A port on Metal1 (or the metal given): pin shape and text, in the top cell."""
        shape = self.box(pin, x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*text)).insert(db.DText(net, db.DTrans(shape.center())))


def snap(value, grid=0.005):
    return round(value / grid) * grid


def microns(value):
    return f"{snap(value):.3f}u"


def shapes_of(device, layer):
    """Boxes of one layer in a placed PCell, left to right; the pmos PCell draws some of them twice."""
    index = device.layout().find_layer(*layer)
    if index is None:
        return []
    boxes = {str(shape.dbox): shape.dbox for shape in device.each_shape(index) if shape.is_box()}
    return sorted(boxes.values(), key=lambda box: box.left)


def tap_ring(canvas, x1, y1, x2, y2, width):
    """ptap1 strips just outside the box, joined at the corners on Metal1. Returns the bottom strip's Metal1."""
    for y in (y1 - width, y2):
        canvas.pcell("ptap1", x1 - width, y, w=microns(x2 - x1 + 2 * width), l=microns(width))
    # The side strips stop short of the corners: abutted, the two PCells' contact arrays came 0.155 um apart (Cnt.b).
    gap = 0.5
    for x in (x1 - width, x2):
        canvas.pcell("ptap1", x, y1 + gap, w=microns(width), l=microns(y2 - y1 - 2 * gap))

    # the PCell's Metal1 stops short of its ends
    inset = 0.08
    canvas.metal1(x1 - width + inset, y1 - width + inset, x2 + width - inset, y1 - inset)
    canvas.metal1(x1 - width + inset, y2 + inset, x2 + width - inset, y2 + width - inset)
    canvas.metal1(x1 - width + inset, y1 - width + inset, x1 - inset, y2 + width - inset)
    canvas.metal1(x2 + inset, y1 - width + inset, x2 + width - inset, y2 + width - inset)
    return x1 - width + inset, y1 - width + inset, x2 + width - inset, y1 - inset


# chopper

CHOPPER = {
    "w": 192.0,         # as in circuits/chopper.spice
    "l": 0.13,
    "fingers": 48,
    "row_gap": 1.5,     # active to active between the two rows
    "column_gap": 4.0,  # between the columns, holding the two bridge buses
    "bus": 1.0,         # width of every Metal1 bus
    "bus_space": 0.7,   # bus to the active edge of the nearest switch
    "strap": 1.6,       # Metal2 strap over each source and drain
    "strap_margin": 0.2,
    "crossing_space": 0.4,  # between the two Metal2 straps that cross the bridge buses
    "gate_bar": 0.38,   # poly joining the fingers beyond the endcap
    "gate_strap": 0.6,  # Metal1 over the gate bar
    "ring_space": 1.5,
    "ring_width": 1.0,
}


def switch_params(size):
    return {"w": microns(size["w"]), "l": microns(size["l"]), "ng": str(size["fingers"]), "model": "sg13_lv_nmos"}


def chopper_switch(canvas, size):
    """One switch with its gate bar and two straps over it, drawn with the gate bar above the active.

    The sources are the outer stripes and those between finger pairs (one more than the drains), on the strap nearer
    the middle of the block; the drains are on the strap nearer the gate. Returns the y spans of the source, drain
    and gate straps and the x span of the Metal2 straps."""
    finger_width = size["w"] / size["fingers"]
    device = canvas.pcell("nmos", 0, 0, **switch_params(size))
    stripes, fingers = shapes_of(device, METAL1), shapes_of(device, GATPOLY)
    if len(stripes) != size["fingers"] + 1 or len(fingers) != size["fingers"]:
        raise RuntimeError(f"the nmos PCell drew {len(stripes)} stripes and {len(fingers)} fingers")

    # gate bar with one contact over each finger
    endcap = fingers[0].top
    bar_top = snap(endcap + size["gate_bar"])
    reach = CONT_SIZE / 2 + POLY_CONT_MARGIN
    canvas.box(GATPOLY, snap(fingers[0].center().x - reach), endcap, snap(fingers[-1].center().x + reach), bar_top)
    contact_y = snap((endcap + bar_top - CONT_SIZE) / 2)
    for finger in fingers:
        x = snap(finger.center().x - CONT_SIZE / 2)
        canvas.box(CONT, x, contact_y, x + CONT_SIZE, contact_y + CONT_SIZE)
    gate = (snap(contact_y - 0.04), snap(contact_y - 0.04 + size["gate_strap"]))

    # source and drain straps
    margin = size["strap_margin"]
    source = (margin, margin + size["strap"])
    drain = (finger_width - margin - size["strap"], finger_width - margin)
    pad = VIA1_SIZE / 2 + VIA1_MARGIN
    for index, stripe in enumerate(stripes):
        low, high = source if index % 2 == 0 else drain
        middle = stripe.center().x
        canvas.metal1(snap(middle - pad), low, snap(middle + pad), high)
        canvas.via1(snap(middle - pad), low, snap(middle + pad), high)
    span = (snap(stripes[0].center().x - pad - 0.1), snap(stripes[-1].center().x + pad + 0.1))
    for low, high in (source, drain):
        canvas.metal2(span[0], low, span[1], high)
    return source, drain, gate, span


def chopper_half(canvas, size, axis, near_bus, far_bus, outer_bus, crossing):
    """The two switches of one column: the upper one drains into the near bridge bus, the lower one, mirrored about
    the middle row, into the far one; both sources go to the outer bus. Buses are (left, right) x spans.

    The two lower drain straps cross the gap in opposite directions, so each crosses on its own part of the drain
    strap's height: crossing 0 the part nearer the middle row, 1 the part nearer the gate."""
    shift = size["row_gap"] / 2
    upper = canvas.moved(db.DCplxTrans(0, shift))
    lower = canvas.moved(db.DCplxTrans(1, 0, True, 0, -shift))

    spans = {}
    for name, part in (("upper", upper), ("lower", lower)):
        source, drain, gate, span = chopper_switch(part, size)
        part.metal2(outer_bus[0], source[0], span[0], source[1])
        part.via1(outer_bus[0], source[0], outer_bus[1], source[1])
        part.metal1(span[0], gate[0], axis, gate[1])
        if name == "upper":
            part.metal2(span[1], drain[0], near_bus[1], drain[1])
            part.via1(near_bus[0], drain[0], near_bus[1], drain[1])
        else:
            height = (drain[1] - drain[0] - size["crossing_space"]) / 2
            low = drain[0] if crossing == 0 else drain[1] - height
            part.metal2(span[1], low, far_bus[1], low + height)
            part.via1(far_bus[0], low, far_bus[1], low + height)
        spans[name] = (source, drain, gate)

    # outer bus between the two source straps, near bus over the upper drain strap and the lower one of the other half
    source, drain, gate = spans["upper"]
    canvas.metal1(outer_bus[0], -shift - source[1], outer_bus[1], shift + source[1])
    canvas.metal1(near_bus[0], -shift - drain[1], near_bus[1], shift + drain[1])
    return shift + gate[0], shift + gate[1]


def chopper(layout, size=CHOPPER):
    """Four switches in two columns, mirrored about the vertical axis: sum on the left, ref on the right."""
    cell = layout.create_cell("chopper")
    canvas = Canvas(cell)
    device_width = layout.create_cell("nmos", "SG13_dev", switch_params(size)).dbbox().width()

    # x of the left column's parts; the right column is their mirror image about x = axis
    axis = device_width + size["column_gap"] / 2
    near_left = snap(device_width + size["bus_space"])
    near_bus = (near_left, snap(near_left + size["bus"]))
    far_bus = (snap(2 * axis - near_bus[1]), snap(2 * axis - near_bus[0]))
    outer_bus = (snap(-size["bus_space"] - size["bus"]), -size["bus_space"])

    mirror = canvas.moved(db.DCplxTrans(1, 180, True, 2 * axis, 0))
    gate_low, gate_high = chopper_half(canvas, size, axis, near_bus, far_bus, outer_bus, 0)
    chopper_half(mirror, size, axis, near_bus, far_bus, outer_bus, 1)

    # ports: sum and bridge_p are the left half's, ref and bridge_n their mirror images
    middle = size["bus"] / 2
    canvas.label("sum", outer_bus[0], -middle, outer_bus[1], middle)
    mirror.label("ref", outer_bus[0], -middle, outer_bus[1], middle)
    canvas.label("bridge_p", near_bus[0], 2 - middle, near_bus[1], 2 + middle)
    mirror.label("bridge_n", near_bus[0], -2 - middle, near_bus[1], -2 + middle)
    canvas.label("chop", axis - middle, gate_low, axis + middle, gate_high)
    canvas.label("chop_b", axis - middle, -gate_high, axis + middle, -gate_low)

    # substrate ties
    space = size["ring_space"]
    x1, x2 = outer_bus[0] - space, 2 * axis - outer_bus[0] + space
    y1, y2 = -gate_high - space, gate_high + space
    tie = tap_ring(canvas, snap(x1), snap(y1), snap(x2), snap(y2), size["ring_width"])
    canvas.label("vss", axis - middle, tie[1], axis + middle, tie[3])
    return cell


# analog blocks: rows of devices, each over a channel of Metal2 tracks, joined by Metal3 trunks at the left edge

ROWS = {
    "gap": 1.2,             # between devices in a row
    "track": 0.42,          # Metal2 track width
    "pitch": 0.8,           # of tracks and of trunks
    "channel_top": 0.8,     # active bottom to the nearest track
    "row_space": 1.5,       # top of a row to the next channel
    "drop": 0.2,            # Metal1 from a stripe down to its track
    "well_margin": 0.6,
    "tap": 1.0,             # ntap1 and ptap1 strips; the ntap1 no narrower, for NBL.a
    "tap_strip": 1.35,      # active top to the tap along the top of a row, past the gate straps
    "segment_pitch": 2.0,   # rppd segments of one resistor
    "mim_side": 2.5,        # room for the top plate's via stack beside a MIM
    "ring_space": 2.0,
    "ring_width": 1.0,
}

PAD = VIA1_SIZE + 2 * VIA1_MARGIN


def stacked_pad(canvas, x, y):
    """Via1 and Via2 on one spot over a Metal1 shape that the caller has drawn; Metal2 tall enough for its area rule."""
    half = PAD / 2
    canvas.metal2(snap(x - half), snap(y - 0.3), snap(x + half), snap(y + 0.3))
    canvas.via1(snap(x - half), snap(y - half), snap(x + half), snap(y + half))
    canvas.via2(snap(x - half), snap(y - half), snap(x + half), snap(y + half))
    return snap(y + half)


def mos(canvas, x, base, kind, w, l, fingers, drain, gate, source):
    """One PCell with a gate bar above it; every stripe drops to the channel below, sources on the even ones."""
    params = {"w": microns(w), "l": microns(l), "ng": str(fingers), "model": f"sg13_lv_{kind}"}
    device = canvas.pcell(kind, x, base, **params)
    stripes, poly = shapes_of(device, METAL1), shapes_of(device, GATPOLY)
    if len(stripes) != fingers + 1 or len(poly) != fingers:
        raise RuntimeError(f"the {kind} PCell drew {len(stripes)} stripes and {len(poly)} fingers")
    centres = [x + finger.center().x for finger in poly]

    endcap = base + poly[0].top
    reach = CONT_SIZE / 2 + POLY_CONT_MARGIN
    canvas.box(GATPOLY, snap(centres[0] - reach), snap(endcap), snap(centres[-1] + reach), snap(endcap + 0.38))
    contact_y = snap(endcap + 0.11)
    for centre in centres:
        canvas.box(CONT, snap(centre - CONT_SIZE / 2), contact_y, snap(centre + CONT_SIZE / 2), contact_y + CONT_SIZE)
    strap = (snap(contact_y - 0.04), snap(contact_y + 0.56))
    canvas.metal1(snap(centres[0] - 0.3), strap[0], snap(centres[-1] + 0.3), strap[1])
    pad_top = stacked_pad(canvas, centres[0], (strap[0] + strap[1]) / 2)

    drops = [(gate, centres[0], pad_top, METAL3)]
    for index, stripe in enumerate(stripes):
        drops.append((source if index % 2 == 0 else drain, x + stripe.center().x, base, METAL1))
    return drops, stripes[-1].right + 0.07, strap[1]


def resistor(canvas, x, base, w, l, segments, first, last, pitch):
    """rppd segments in series, joined alternately at the top and the bottom; first is segment 0's bottom end."""
    length = snap(l / segments)
    lift = 0.7
    ends = []
    for index in range(segments):
        device = canvas.pcell("rppd", x + 0.2 + index * pitch, base + lift, w=microns(w), l=microns(length), b="0")
        pads = sorted(shapes_of(device, METAL1), key=lambda box: box.bottom)
        ends.append([pad.moved(db.DVector(x + 0.2 + index * pitch, base + lift)) for pad in (pads[0], pads[-1])])
    for index in range(segments - 1):
        left, right = ends[index][1 - index % 2], ends[index + 1][1 - index % 2]
        canvas.metal1(snap(left.left), snap(left.bottom), snap(right.right), snap(left.top))

    bottom = ends[0][0]
    drops = [(first, bottom.center().x, bottom.bottom, METAL1)]
    top = ends[-1][1].top
    if segments % 2 == 0:
        end = ends[-1][0]
        drops.append((last, end.center().x, end.bottom, METAL1))
    else:
        end = ends[-1][1]
        canvas.metal1(snap(end.left), snap(end.bottom), snap(end.right), snap(end.top + 0.6))
        pad_top = stacked_pad(canvas, end.center().x, end.top + 0.3)
        drops.append((last, end.center().x, pad_top, METAL3))
        top = end.top + 0.6
    return drops, (segments - 1) * pitch + 0.9, top


def mim(canvas, x, base, w, l, top_plate, bottom_plate, side):
    """cmim with its bottom plate brought down through a Metal5 tab and its top plate out to one side."""
    origin_x, origin_y = x + side + 0.6, base + 2.5
    device = canvas.pcell("cmim", origin_x, origin_y, w=microns(w), l=microns(l))
    plate = shapes_of(device, TOPMETAL1)[0]

    middle = snap(origin_x + w / 2)
    canvas.box(METAL5, middle - 0.5, base, middle + 0.5, origin_y - 0.5)
    canvas.pcell("via_stack", middle, base + 0.5, b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)

    stack_x, stack_y = x + 0.82, snap(origin_y + l / 2)
    canvas.pcell("via_stack", stack_x, stack_y, b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    # the PCell insets the top plate's TopMetal1 by an amount that depends on the size
    canvas.box(TOPMETAL1, stack_x, stack_y - 0.82, snap(origin_x + plate.left + 1.0), stack_y + 0.82)
    drops = [(bottom_plate, middle, base + 0.8, METAL3), (top_plate, stack_x, stack_y + 0.3, METAL3)]
    return drops, side + w + 1.2, origin_y + l + 0.6


def tap(canvas, x, base, kind, height, net):
    canvas.pcell(kind, x, base, w=microns(ROWS["tap"]), l=microns(height))
    return [(net, x + ROWS["tap"] / 2, base + 0.4, METAL1)], ROWS["tap"], base + height


def row_height(items):
    """Tallest finger, for the row's tap strip and well."""
    heights = [item[1] / item[3] for item in items if item[0] in ("nmos", "pmos")]
    return max(heights + [1.0])


def draw_row(canvas, base, items, tracks, x0, track_starts, trimmed=(), rules=ROWS):
    """Places the items left to right from x0 with their active bottoms at base and drops every terminal to its
    track below. The tracks of nets in trimmed end at their last terminal, the others at the row's right edge.
    Returns the right edge, the top, the y of each track's middle and the kind and right edge of the row's tap."""
    drops, x, top, tap_end = [], x0, base, None
    height = row_height(items)
    for kind, *args in items:
        if kind in ("nmos", "pmos"):
            placed = mos(canvas, x, base, kind, *args)
        elif kind == "rppd":
            placed = resistor(canvas, x, base, *args, rules["segment_pitch"])
        elif kind == "cmim":
            placed = mim(canvas, x, base, *args, rules["mim_side"])
        else:
            # up to 0.4 um under the strip along the top; abutted, the two contact arrays came too close (Cnt.b)
            placed = tap(canvas, x, base, kind, snap(height + rules["tap_strip"] - 0.4), *args)
            tap_end = (kind, snap(x + rules["tap"]))
        drops += placed[0]
        x = snap(x + placed[1] + rules["gap"])
        top = max(top, placed[2])
    right = x - rules["gap"]

    half, middles = rules["track"] / 2, {}
    for index, net in enumerate(tracks):
        if not net:
            continue
        middle = snap(base - rules["channel_top"] - index * rules["pitch"] - half)
        middles[net] = middle
        end = snap(right + 0.3)
        if net in trimmed:
            end = snap(max(x for drop, x, _, _ in drops if drop == net) + PAD / 2)
        canvas.metal2(track_starts.get(net, x0 - 0.5), middle - half, end, middle + half)

    for net, x, y, layer in drops:
        middle = middles[net]
        pad = (snap(x - PAD / 2), middle - half, snap(x + PAD / 2), middle + half)
        if layer == METAL1:
            canvas.metal1(snap(x - rules["drop"] / 2), middle, snap(x + rules["drop"] / 2), snap(y))
            canvas.metal1(*pad)
            canvas.via1(*pad)
        else:
            canvas.metal3(pad[0], pad[1], pad[2], snap(y))
            canvas.via2(*pad)
    return right, top, middles, tap_end


def analog_block(layout, name, size, rules=ROWS):
    """Rows from the bottom up, every net that is in more than one row on a trunk at the left, a ptap ring round it
    all that the ground trunk reaches, and each port labelled on its first track. An empty name among a row's
    tracks or the trunks leaves that slot free."""
    cell = layout.create_cell(name)
    canvas = Canvas(cell)
    pitch, half = rules["pitch"], rules["track"] / 2
    trunk_x = {net: snap(0.5 + index * pitch) for index, net in enumerate(size["trunks"]) if net}
    track_starts = {net: snap(x - PAD / 2) for net, x in trunk_x.items()}
    x0 = snap(len(size["trunks"]) * pitch + 1.5)

    base, right, first_track, tracks_of = 0.0, x0, None, {}
    for items, tracks, well in size["rows"]:
        base = snap(base + rules["channel_top"] + len(tracks) * pitch)
        first_track = first_track if first_track is not None else base - rules["channel_top"] - len(tracks) * pitch
        row_right, top, middles, tap_end = draw_row(canvas, base, items, tracks, x0, track_starts,
                                                    size.get("trimmed", ()), rules)
        for net, middle in middles.items():
            tracks_of.setdefault(net, []).append(middle)
        if tap_end:
            # A second strip along the top keeps every Activ within 20 um of a tap (LU.a in a well, LU.b outside).
            kind, tap_right = tap_end
            strip = snap(base + row_height(items) + rules["tap_strip"])
            canvas.pcell(kind, x0, strip, w=microns(tap_right - x0), l=microns(rules["tap"]))
            canvas.metal1(snap(tap_right - rules["tap"] + 0.08), strip - 0.8, snap(tap_right - 0.08), strip + 0.5)
            top = max(top, strip + rules["tap"])
        if well:
            margin = rules["well_margin"]
            canvas.box(NWELL, x0 - margin, snap(base - margin), snap(row_right + margin), snap(top + margin))
        right = max(right, row_right)
        base = snap(top + rules["row_space"])
    top = base - rules["row_space"]

    space, width = rules["ring_space"], rules["ring_width"]
    ring = tap_ring(canvas, -space, snap(first_track - space), snap(right + space), snap(top + space), width)
    ring_middle = snap((ring[1] + ring[3]) / 2)
    canvas.metal1(snap(trunk_x[size["ground"]] - PAD / 2), ring[1], snap(trunk_x[size["ground"]] + PAD / 2), ring[3])
    stacked_pad(canvas, trunk_x[size["ground"]], ring_middle)
    tracks_of[size["ground"]].append(ring_middle)

    for net, x in trunk_x.items():
        middles = tracks_of[net]
        canvas.metal3(snap(x - PAD / 2), min(middles) - half, snap(x + PAD / 2), max(middles) + half)
        for middle in middles:
            canvas.via2(snap(x - PAD / 2), middle - half, snap(x + PAD / 2), middle + half)

    for net in size["ports"]:
        middle = tracks_of[net][0]
        canvas.label(net, x0 - 0.5, middle - half, x0 + 0.5, middle + half, METAL2_PIN, METAL2_TEXT)
    return cell


# OTA

# n1, the first stage's output, is the OTA's high-impedance node, and its wiring costs phase margin in the
# integrator loop (beside mir1 and inn it cost 25 deg). Its tracks run nearest the devices and stop at its last
# terminal, with a free slot and then a vss track below them, and its trunk is the outermost one.
OTA = {
    "rows": [
        # mirror, cascodes, cascode bias, second stage, zero resistor, compensation
        ([("nmos", 6.0, 0.5, 2, "mir1", "vbnc", "mc3"), ("nmos", 6.0, 0.5, 2, "n1", "vbnc", "mc4"),
          ("nmos", 3.0, 1.0, 1, "mc3", "mir1", "vss"), ("nmos", 3.0, 1.0, 1, "mc4", "mir1", "vss"),
          ("nmos", 0.8, 0.5, 1, "vbnc", "vbnc", "vb1"), ("nmos", 4.0, 1.0, 1, "vb1", "vb1", "vss"),
          ("nmos", 5.0, 1.0, 2, "out", "n1", "vss"), ("ptap1", "vss"),
          ("rppd", 0.5, 4.0, 1, "mc4", "cz"), ("cmim", 44.0, 44.0, "cz", "out")],
         ["n1", "", "vss", "mc3", "mc4", "mir1", "vbnc", "vb1", "out", "cz"], None),
        # input pair, two rows of 6-finger units crossed as ABBA over BAAB, a dummy finger at each end
        ([("pmos", 6.0, 3.0, 1, "tail", "tail", "tail"),
          ("pmos", 36.0, 3.0, 6, "n1", "inp", "tail"), ("pmos", 36.0, 3.0, 6, "mir1", "inn", "tail"),
          ("pmos", 36.0, 3.0, 6, "mir1", "inn", "tail"), ("pmos", 36.0, 3.0, 6, "n1", "inp", "tail"),
          ("pmos", 6.0, 3.0, 1, "tail", "tail", "tail"), ("ntap1", "tail")],
         ["n1", "", "vss", "mir1", "tail", "inn", "inp"], "tail"),
        ([("pmos", 6.0, 3.0, 1, "tail", "tail", "tail"),
          ("pmos", 36.0, 3.0, 6, "mir1", "inn", "tail"), ("pmos", 36.0, 3.0, 6, "n1", "inp", "tail"),
          ("pmos", 36.0, 3.0, 6, "n1", "inp", "tail"), ("pmos", 36.0, 3.0, 6, "mir1", "inn", "tail"),
          ("pmos", 6.0, 3.0, 1, "tail", "tail", "tail"), ("ntap1", "tail")],
         ["n1", "", "vss", "mir1", "tail", "inn", "inp"], "tail"),
        # tail and cascode bias source
        ([("pmos", 32.0, 2.0, 16, "t5", "vbp", "vdd"), ("pmos", 128.0, 1.0, 16, "tail", "vbpc", "t5"),
          ("pmos", 2.0, 2.0, 1, "vbnc", "vbp", "vdd"), ("ntap1", "vdd")],
         ["vdd", "vbp", "t5", "tail", "vbpc", "vbnc"], "vdd"),
        # second-stage source
        ([("pmos", 112.0, 8.0, 14, "out", "vbp", "vdd"), ("ntap1", "vdd")],
         ["vdd", "vbp", "out"], "vdd"),
    ],
    "trunks": ["n1", "", "vss", "out", "vbnc", "mir1", "tail", "inn", "inp", "vdd", "vbp"],
    "trimmed": ["n1"],
    "ground": "vss",
    "ports": ["vdd", "vss", "vbp", "vbpc", "inp", "inn", "out"],
}


def ota(layout, size=OTA):
    return analog_block(layout, "ota", size)


# vcm buffer

VCM_BUFFER = {
    "rows": [
        # mirror, output sink, off-state pull-downs, the inverter's nmos, zero resistor, compensation
        ([("nmos", 2.0, 1.0, 1, "mir", "mir", "vss"), ("nmos", 2.0, 1.0, 1, "n1", "mir", "vss"),
          ("nmos", 18.0, 1.0, 6, "vcm", "n1", "vss"), ("nmos", 0.5, 0.13, 1, "n1", "en_b", "vss"),
          ("nmos", 0.5, 0.13, 1, "vcm", "en_b", "vss"), ("nmos", 0.74, 0.13, 1, "en_b", "en", "vss"),
          ("ptap1", "vss"), ("rppd", 0.5, 80.0, 4, "n1", "cz"), ("cmim", 20.0, 20.0, "cz", "vcm")],
         ["vss", "mir", "n1", "vcm", "en_b", "en", "cz"], None),
        # input pair as ABBA in 2-finger units, a dummy finger at each end
        ([("pmos", 4.0, 1.0, 1, "tail", "tail", "tail"),
          ("pmos", 8.0, 1.0, 2, "mir", "vcm", "tail"), ("pmos", 8.0, 1.0, 2, "n1", "vref", "tail"),
          ("pmos", 8.0, 1.0, 2, "n1", "vref", "tail"), ("pmos", 8.0, 1.0, 2, "mir", "vcm", "tail"),
          ("pmos", 4.0, 1.0, 1, "tail", "tail", "tail"), ("ntap1", "tail")],
         ["tail", "mir", "n1", "vcm", "vref"], "tail"),
        # tail, output source and their cascodes, the inverter's pmos
        ([("pmos", 12.0, 2.0, 6, "t5", "vbp", "vdd"), ("pmos", 48.0, 1.0, 6, "tail", "vbpc", "t5"),
          ("pmos", 24.0, 2.0, 12, "t7", "vbp", "vdd"), ("pmos", 96.0, 1.0, 12, "vcm", "vbpc", "t7"),
          ("pmos", 1.12, 0.13, 1, "en_b", "en", "vdd"), ("ntap1", "vdd")],
         ["vdd", "vbp", "vbpc", "t5", "t7", "tail", "vcm", "en", "en_b"], "vdd"),
    ],
    "trunks": ["vss", "mir", "n1", "vcm", "tail", "en", "en_b"],
    "ground": "vss",
    "ports": ["vdd", "vss", "en", "vbp", "vbpc", "vref", "vcm"],
}


def vcm_buffer(layout, size=VCM_BUFFER):
    return analog_block(layout, "vcm_buffer", size)


# bias

UNIT_P = (1.0, 2.0, 1)      # the half-unit PMOS of the core and its copies
CASCODE_P = (8.0, 2.0, 1)
UNIT_N = (0.5, 6.0, 1)      # XMN1, and each finger of XMN2

BIAS = {
    "rows": [
        # vref network and the core resistor, as series rppd segments
        ([("rppd", 0.5, 430.0, 20, "ns", "vss"), ("rppd", 0.5, 720.0, 32, "nd", "vref"),
          ("rppd", 0.5, 990.0, 44, "vref", "vss")],
         ["vss", "ns", "nd", "vref"], None),
        # XMN2's four fingers round XMN1 between dummies, then cascode, start-up, diodes and off-state switches
        ([("nmos", *UNIT_N, "vss", "vss", "vss"), ("nmos", *UNIT_N, "cb", "vbn", "ns"),
          ("nmos", *UNIT_N, "cb", "vbn", "ns"), ("nmos", *UNIT_N, "vbn", "vbn", "vss"),
          ("nmos", *UNIT_N, "cb", "vbn", "ns"), ("nmos", *UNIT_N, "cb", "vbn", "ns"),
          ("nmos", *UNIT_N, "vss", "vss", "vss"),
          ("nmos", 16.0, 4.0, 1, "vbp", "vbnc", "cb"), ("nmos", 4.0, 0.5, 1, "vbp", "s", "vbn"),
          ("nmos", 1.0, 0.5, 1, "s", "vbn", "vss"), ("nmos", 0.5, 0.13, 1, "s", "en_b", "vss"),
          ("nmos", 0.5, 2.0, 1, "vbpc", "vbn", "vss"), ("nmos", 0.5, 2.0, 1, "nd", "nd", "vss"),
          ("nmos", 0.5, 20.0, 1, "vbnc", "vbnc", "vss"), ("nmos", 0.5, 0.13, 1, "vbn", "en_b", "vss"),
          ("nmos", 0.5, 0.13, 1, "vbnc", "en_b", "vss"), ("nmos", 0.5, 0.13, 1, "vref", "en_b", "vss"),
          ("nmos", 0.74, 0.13, 1, "en_b", "en", "vss"), ("ptap1", "vss")],
         ["vss", "vbn", "cb", "ns", "vbp", "vbnc", "s", "vbpc", "nd", "en_b", "en", "vref"], None),
        # the five half-units with XMP1 and XMP2 in the middle, the cascodes with a dummy beside XMPC1,
        # the vbpc diode, off-state switches and the inverter's pmos
        ([("pmos", *UNIT_P, "nd", "vbp", "vdd"), ("pmos", *UNIT_P, "pa", "vbp", "vdd"),
          ("pmos", *UNIT_P, "pb", "vbp", "vdd"), ("pmos", *UNIT_P, "pn", "vbp", "vdd"),
          ("pmos", *UNIT_P, "vref", "vbp", "vdd"),
          ("pmos", *CASCODE_P, "vdd", "vdd", "vdd"), ("pmos", *CASCODE_P, "vbn", "vbpc", "pa"),
          ("pmos", *CASCODE_P, "vbp", "vbpc", "pb"), ("pmos", *CASCODE_P, "vbnc", "vbpc", "pn"),
          ("pmos", 0.5, 1.5, 1, "vbpc", "vbpc", "vdd"), ("pmos", 0.5, 0.13, 1, "vbp", "en", "vdd"),
          ("pmos", 0.5, 0.13, 1, "vbpc", "en", "vdd"), ("pmos", 1.12, 0.13, 1, "en_b", "en", "vdd"),
          ("ntap1", "vdd")],
         ["vdd", "vbp", "pa", "pb", "pn", "vbpc", "vbn", "vbnc", "nd", "vref", "en", "en_b"], "vdd"),
        # the two weak 300 um sources, a row each
        ([("pmos", 0.3, 300.0, 1, "vbnc", "en_b", "vdd"), ("ntap1", "vdd")], ["vdd", "en_b", "vbnc"], "vdd"),
        ([("pmos", 0.3, 300.0, 1, "s", "en_b", "vdd"), ("ntap1", "vdd")], ["vdd", "en_b", "s"], "vdd"),
    ],
    "trunks": ["vss", "vbn", "ns", "vbp", "vbnc", "s", "vbpc", "nd", "vref", "en", "en_b", "vdd"],
    "ground": "vss",
    "ports": ["vdd", "vss", "en", "vbp", "vbpc", "vbn", "vref"],
}


def bias(layout, size=BIAS):
    return analog_block(layout, "bias", size)


def main():
    layout = new_layout()
    chopper(layout)
    ota(layout)
    vcm_buffer(layout)
    bias(layout)
    os.makedirs(OUT, exist_ok=True)
    for cell in layout.top_cells():
        options = db.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        layout.write(os.path.join(OUT, f"{cell.name}.gds"), options)
        print(f"wrote {OUT}/{cell.name}.gds")


main()
