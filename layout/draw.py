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

# rules the helpers keep, in um
CONT_SIZE, CONT_SPACE = 0.16, 0.18
VIA1_SIZE, VIA1_SPACE = 0.19, 0.22
VIA1_MARGIN = 0.06      # Metal1 and Metal2 around a via, enough for either side's endcap rule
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

    def label(self, net, x1, y1, x2, y2):
        """A port on Metal1: pin shape and text, in the top cell."""
        shape = self.box(METAL1_PIN, x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*METAL1_TEXT)).insert(db.DText(net, db.DTrans(shape.center())))


def snap(value, grid=0.005):
    return round(value / grid) * grid


def microns(value):
    return f"{snap(value):.3f}u"


def shapes_of(device, layer):
    """Boxes of one layer in a placed PCell, left to right."""
    index = device.layout().find_layer(*layer)
    if index is None:
        return []
    return sorted((shape.dbox for shape in device.each_shape(index) if shape.is_box()), key=lambda box: box.left)


def tap_ring(canvas, x1, y1, x2, y2, width):
    """ptap1 strips just outside the box, joined at the corners on Metal1. Returns the bottom strip's Metal1."""
    for y in (y1 - width, y2):
        canvas.pcell("ptap1", x1 - width, y, w=microns(x2 - x1 + 2 * width), l=microns(width))
    for x in (x1 - width, x2):
        canvas.pcell("ptap1", x, y1, w=microns(width), l=microns(y2 - y1))

    # the PCell's Metal1 stops short of its edges
    inset = 0.14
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


def main():
    layout = new_layout()
    chopper(layout)
    os.makedirs(OUT, exist_ok=True)
    for cell in layout.top_cells():
        layout.write(os.path.join(OUT, f"{cell.name}.gds"), db.SaveLayoutOptions())
        print(f"wrote {OUT}/{cell.name}.gds")


main()
