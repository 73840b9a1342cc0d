# Detector and driver leaf layouts

import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST_DIR = os.path.join(ROOT, "cells")
GDS_DIR = os.path.join(ROOT, "build", "gds")

# Kit layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
POLYRES = (128, 0)

# Port layers
# Put each port label on Metal2.pin, which Magic reads as a port, and on Metal2.text, which the kit's LVS reads.
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)

# Kit rules, in um
GRID = 0.005  # grid
POLY_ENDCAP = 0.18  # Gat_c
CONT_SIZE = 0.16  # Cnt_a
CONT_SPACE = 0.20  # Cnt_b1
CONT_IN_POLY = 0.07  # Cnt_d
VIA_SIZE = 0.19  # V1_a, Vn_a
VIA_SPACE = 0.22  # V1_b, Vn_b
VIA_ARRAY_SPACE = 0.29  # V1_b1, Vn_b1
VIA_ARRAY_LIMIT = 3  # V1_b1_nr, Vn_b1_nr
VIA_ENCLOSURE = 0.01  # V1_c
VIA_ENDCAP = 0.05  # V1_c1, Vn_c1
METAL1_SPACE = 0.22  # M1_e
PSD_OVER_TAP = 0.10

# Kit sheet resistances, typical, in ohm per square
# Take them from the kit's Magic extraction rules, which also give the pex netlist its wire resistors.
METAL1_SHEET = 0.110
METAL2_SHEET = 0.088
METAL3_SHEET = 0.088

# Layout choices, in um
# Widen the contact strips from 0.16 to 0.26 um, so that a Via1 fits on them.
STRIP_WIDTH = 0.26
TAP_WIDTH = 0.60
TAP_CLEARANCE = 0.80
UNIT_GAP = 1.00
TRACK_GAP = 0.40
TRACK_MIN = 0.50
GATE_HEAD_BOTTOM = 0.10
GATE_PAD_BOTTOM = 0.25
GATE_CONT_BOTTOM = 0.30
GATE_PAD_TOP = 0.65
GATE_TRACK = (0.30, 0.80)
DRIVER_BAND_GAP = 0.60
# Measure the gate ties from the channel edge outwards, so that one set serves both ends of the fingers.
DRIVER_GATE_BAR = (0.22, 1.80)
DRIVER_POLY_BAR = (0.15, 0.50)
DRIVER_GATE_CONT = 0.27
DRIVER_DRAIN_RAIL = 6.40
DRIVER_RS_GAP = 3.00
DRIVER_RS_INSET = 0.20
DRIVER_RAIL_OVERHANG = 0.10
DRIVER_HEAD_EXTENSION = 2.00
DRIVER_VSS_WIDTH = 6.00
# Make the gate riser 5 um wide, so that the path to the far ends of the fingers stays well under 1 ohm.
DRIVER_RISER = (1.00, 6.00)

SI_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class LayoutError(Exception):
    """A netlist or a geometry that this script refuses to draw."""


class Device:
    def __init__(self, name, nets, model, params, where):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params
        self.where = where

    def size(self, key):
        if key not in self.params:
            raise LayoutError(f"{self.where}: {self.name} has no {key}=")
        return self.params[key]

    def count(self, key):
        value = self.size(key)
        if abs(value - round(value)) > 1e-9 or value < 1:
            raise LayoutError(f"{self.where}: {self.name} has {key}={value:g}, not a whole count")
        return int(round(value))

    def check_single(self):
        if self.params.get("m", 1) != 1:
            raise LayoutError(f"{self.where}: {self.name} has m={self.params['m']:g}; repeat the instance instead")


def snap(value):
    return round(value / GRID) * GRID


def um_string(metres):
    return f"{round(metres * 1e9) / 1000:g}u"


def parse_value(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise LayoutError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SI_SCALE.get(match.group(2), 1.0)


def read_netlist(cell_name):
    path = os.path.join(NETLIST_DIR, f"{cell_name}.spice")
    if not os.path.isfile(path):
        raise LayoutError(f"netlist {path} is missing; run 'make netlist'")

    # Join continuation lines and drop comments
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.split(";")[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            else:
                lines.append((number, text))

    # Collect the devices of the named subcircuit
    ports, devices, inside = None, [], False
    for number, text in lines:
        where = f"{os.path.relpath(path, ROOT)}:{number}"
        tokens = text.split()
        head = tokens[0].lower()
        if head == ".subckt":
            inside = tokens[1] == cell_name
            if inside:
                ports = [token for token in tokens[2:] if "=" not in token]
        elif head == ".ends":
            inside = False
        elif inside:
            if head[0] != "x":
                raise LayoutError(f"{where}: cannot draw the element '{tokens[0]}'")
            positional = [token for token in tokens if "=" not in token]
            if len(positional) < 3:
                raise LayoutError(f"{where}: cannot read the device line '{text}'")
            params = {}
            for token in tokens[len(positional):]:
                if "=" not in token:
                    raise LayoutError(f"{where}: cannot read '{token}' in '{text}'")
                key, value = token.split("=", 1)
                params[key.lower()] = parse_value(value, where)
            devices.append(Device(positional[0][1:], positional[1:-1], positional[-1].lower(), params, where))
    if ports is None:
        raise LayoutError(f"{path} holds no subcircuit {cell_name}")
    if not devices:
        raise LayoutError(f"{path}: subcircuit {cell_name} has no devices")
    return ports, devices


class Painter:
    """Draws boxes, vias and labels into one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise LayoutError(f"empty box on {layer}: {x0:.3f},{y0:.3f} {x1:.3f},{y1:.3f}")
        shape = db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def ring(self, layer, outer, inner):
        region = db.Region(outer.to_itype(self.layout.dbu)) - db.Region(inner.to_itype(self.layout.dbu))
        self.cell.shapes(self.layout.layer(*layer)).insert(region)

    def cuts(self, layer, box, size, space, enclosure_x=0.0, enclosure_y=0.0, array_space=None, array_limit=None):
        """Fills box with square cuts at the given enclosure, centred on the grid."""
        # Count in grid steps, so that rounding never eats into an enclosure.
        x0 = math.ceil((box.left + enclosure_x) / GRID - 1e-6)
        y0 = math.ceil((box.bottom + enclosure_y) / GRID - 1e-6)
        x1 = math.floor((box.right - enclosure_x) / GRID + 1e-6)
        y1 = math.floor((box.top - enclosure_y) / GRID + 1e-6)
        size_steps = round(size / GRID)

        def fit(gap):
            pitch = size_steps + round(gap / GRID)
            return pitch, (x1 - x0 + pitch - size_steps) // pitch, (y1 - y0 + pitch - size_steps) // pitch

        pitch, columns, rows = fit(space)
        if array_limit is not None and columns > array_limit and rows > array_limit:
            pitch, columns, rows = fit(array_space)
        if columns < 1 or rows < 1:
            raise LayoutError(f"no room for a cut on {layer} in {box}")

        # Centre the array
        start_x = x0 + (x1 - x0 - (columns - 1) * pitch - size_steps) // 2
        start_y = y0 + (y1 - y0 - (rows - 1) * pitch - size_steps) // 2
        for column in range(columns):
            for row in range(rows):
                x = (start_x + column * pitch) * GRID
                y = (start_y + row * pitch) * GRID
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def vias(self, layer, box, enclosure_x=VIA_ENDCAP, enclosure_y=VIA_ENCLOSURE):
        return self.cuts(layer, box, VIA_SIZE, VIA_SPACE, enclosure_x, enclosure_y, VIA_ARRAY_SPACE, VIA_ARRAY_LIMIT)

    def pin(self, name, box):
        self.box(METAL2_PIN, box.left, box.bottom, box.right, box.top)
        centre = db.DTrans(db.DVector(snap(box.center().x), snap(box.center().y)))
        for layer in (METAL2_PIN, METAL2_TEXT):
            text = db.DText(name, centre)
            text.size = 0.2
            self.cell.shapes(self.layout.layer(*layer)).insert(text)


def place_pcell(layout, name, params, static_name):
    """Draws one SG13_dev PCell variant and keeps it as a plain cell."""
    variant = layout.create_cell(name, "SG13_dev", params)
    if variant is None:
        raise LayoutError(f"the kit library SG13_dev has no PCell {name}; set KLAYOUT_PATH to the kit's klayout folder")
    index = layout.convert_cell_to_static(variant.cell_index())
    layout.delete_cell(variant.cell_index())
    cell = layout.cell(index)
    cell.name = static_name
    return cell


def shapes_of(layout, cell, layer):
    """Returns the merged boxes of one layer in a cell, sorted left to right."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    region.merge()
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def draw_tap_ring(painter, inner):
    """Draws a closed p+ tap ring with contacts and Metal1 around inner."""
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    painter.ring(ACTIV, outer, inner)
    painter.ring(METAL1, outer, inner)
    painter.ring(PSD, outer.enlarged(PSD_OVER_TAP, PSD_OVER_TAP), inner.enlarged(-PSD_OVER_TAP, -PSD_OVER_TAP))

    # Fill the sides with contacts
    side = (TAP_WIDTH - CONT_SIZE) / 2
    for x in (outer.left, inner.right):
        painter.cuts(CONT, db.DBox(x, outer.bottom, x + TAP_WIDTH, outer.top), CONT_SIZE, CONT_SPACE, side, side)
    for y in (outer.bottom, inner.top):
        span = db.DBox(inner.left + CONT_SPACE, y, inner.right - CONT_SPACE, y + TAP_WIDTH)
        painter.cuts(CONT, span, CONT_SIZE, CONT_SPACE, 0.0, side)
    return outer


def detector_plan(ports, devices):
    """Sorts the detector's devices into M1 units, M1R units and dummies."""
    for device in devices:
        if device.model != "sg13_lv_nmos" or len(device.nets) != 4:
            raise LayoutError(f"{device.where}: {device.name} is not a four-terminal sg13_lv_nmos")
        device.check_single()

    # Take the ground net from the bulks
    bulks = sorted({device.nets[3] for device in devices})
    if len(bulks) != 1:
        raise LayoutError(f"detector_core has bulks on {', '.join(bulks)}; all bulks must be on one ground net")
    ground = bulks[0]

    # Sort the devices
    dummies = [device for device in devices if set(device.nets) == {ground}]
    references = [device for device in devices if device not in dummies and device.nets[0] == device.nets[1]]
    detectors = [device for device in devices if device not in dummies and device not in references]
    if not detectors or not references:
        raise LayoutError("detector_core needs both detector units and diode-connected reference units")

    # Check the wiring of each kind
    for group in (detectors, references, dummies):
        for device in group:
            if device.nets != group[0].nets:
                raise LayoutError(f"{device.where}: {device.name} is wired unlike the other units of its kind")

    # Give each role a net of its own
    # Refuse a source on the ground net, since M1 and M1R each need a source pin for their degeneration resistor outside the cell.
    detector, reference = detectors[0], references[0]
    roles = (
        (f"the drain of {detector.name}", detector.nets[0], detector),
        (f"the gate of {detector.name}", detector.nets[1], detector),
        (f"the drain and gate of {reference.name}", reference.nets[0], reference),
        (f"the source of {detector.name}", detector.nets[2], detector),
        (f"the source of {reference.name}", reference.nets[2], reference),
    )
    taken = {ground: "the bulks"}
    for role, net, device in roles:
        if net in taken:
            raise LayoutError(f"{device.where}: detector_core puts {role} on {net} with {taken[net]}; each needs a net of its own")
        taken[net] = role

    # Check the ports
    if sorted(ports) != sorted(taken):
        raise LayoutError(f"detector_core has the ports {' '.join(ports)}, but its devices use the nets {' '.join(taken)}")

    # Check that units are equal
    first = devices[0]
    unit = (first.size("w"), first.size("l"), first.count("ng"))
    for device in devices:
        if (device.size("w"), device.size("l"), device.count("ng")) != unit:
            raise LayoutError(f"{device.where}: {device.name} differs in w, l or ng from {first.name}; units must be equal")
    if len(dummies) < 2:
        raise LayoutError("detector_core needs a dummy at each end of the row")

    order = centroid_order(len(detectors), len(references))
    left_dummies = len(dummies) // 2
    row = ["dummy"] * left_dummies + order + ["dummy"] * (len(dummies) - left_dummies)
    nets = {
        "detector": (detector.nets[0], detector.nets[1], detector.nets[2]),
        "reference": (reference.nets[0], reference.nets[0], reference.nets[2]),
        "dummy": (ground, ground, ground),
    }
    return {"unit": unit, "row": row, "nets": nets, "ground": ground}


def centroid_order(detectors, references):
    """Orders the units as a palindrome, so both kinds share one centroid."""
    if detectors % 2 and references % 2:
        raise LayoutError(f"{detectors} detector and {references} reference units have no common centroid in one row")

    # Interleave one half
    half = []
    left = {"detector": detectors // 2, "reference": references // 2}
    total = left["detector"] + left["reference"]
    for index in range(total):
        share = (index + 1) * left["detector"] / total if total else 0
        placed = half.count("detector")
        half.append("detector" if placed < round(share + 1e-9) else "reference")
    middle = []
    if detectors % 2:
        middle = ["detector"]
    elif references % 2:
        middle = ["reference"]
    return half + middle + half[::-1]


def draw_detector(layout, plan):
    cell = layout.create_cell("detector_core")
    painter = Painter(layout, cell)
    width, length, fingers = plan["unit"]
    drain_net, gate_net, source_net = plan["nets"]["detector"]
    reference_net, _, reference_source_net = plan["nets"]["reference"]
    ground = plan["ground"]
    print(f"detector_core: {len(plan['row'])} units w={um_string(width)} l={um_string(length)} ng={fingers}, row {' '.join(plan['row'])}")

    # Draw one unit
    unit = place_pcell(layout, "nmos", {"w": um_string(width), "l": um_string(length), "ng": fingers}, "detector_core_unit")
    activ = unit.dbbox_per_layer(layout.layer(*ACTIV))
    strips = shapes_of(layout, unit, METAL1)
    polys = shapes_of(layout, unit, GATPOLY)
    top = activ.top

    # Place the row
    pitch = snap(activ.width() + UNIT_GAP)
    for index in range(len(plan["row"])):
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(index * pitch, 0))))
    row_right = (len(plan["row"]) - 1) * pitch + activ.right

    # Stack the Metal2 tracks
    # Keep the ground track between M1's tracks and M1R's. Extend the strips below the channel where it is too short for all tracks.
    channel_nets = (source_net, drain_net, ground, reference_net, reference_source_net)
    count = len(channel_nets)
    track_height = max(TRACK_MIN, (top - activ.bottom - (count - 1) * TRACK_GAP) / count)
    strip_bottom = min(activ.bottom, top - count * track_height - (count - 1) * TRACK_GAP)
    tracks = {}
    for slot, net in enumerate(channel_nets):
        y0 = strip_bottom + slot * (track_height + TRACK_GAP)
        tracks[net] = (y0, y0 + track_height)
    tracks[gate_net] = (top + GATE_TRACK[0], top + GATE_TRACK[1])
    print(f"detector_core: tracks {' '.join(channel_nets)} from the bottom, {track_height:.2f} um each, and {gate_net} above the row")

    # Wire each unit
    for index, kind in enumerate(plan["row"]):
        offset = index * pitch
        drain, gate, source = plan["nets"][kind]
        poly_left, poly_right = polys[0].left + offset, polys[-1].right + offset

        # Draw the gate head
        head_right = max(poly_right, poly_left + CONT_SIZE + 2 * CONT_IN_POLY)
        painter.box(GATPOLY, poly_left, top + GATE_HEAD_BOTTOM, head_right, top + GATE_CONT_BOTTOM + CONT_SIZE + CONT_IN_POLY)
        contacts = db.DBox(poly_left, top + GATE_CONT_BOTTOM, head_right, top + GATE_CONT_BOTTOM + CONT_SIZE)
        painter.cuts(CONT, contacts, CONT_SIZE, CONT_SPACE, CONT_IN_POLY, 0.0)
        pad_left, pad_right = poly_left, head_right

        # Widen the strips
        # Join a strip to the gate pad where it shares the gate's net, as in M1R and the dummies.
        for number, strip in enumerate(strips):
            net = source if number % 2 == 0 else drain
            centre = strip.center().x + offset
            x0, x1 = centre - STRIP_WIDTH / 2, centre + STRIP_WIDTH / 2
            joins_pad = net == gate
            painter.box(METAL1, x0, strip_bottom, x1, top + (GATE_PAD_TOP if joins_pad else 0.0))
            if joins_pad:
                pad_left, pad_right = min(pad_left, x0), max(pad_right, x1)
            y0, y1 = tracks[net]
            painter.vias(VIA1, db.DBox(x0, y0, x1, y1), VIA_ENCLOSURE, VIA_ENDCAP)
        painter.box(METAL1, pad_left, top + GATE_PAD_BOTTOM, pad_right, top + GATE_PAD_TOP)

        # Take the gate to its track
        if gate == gate_net:
            y0, y1 = tracks[gate_net]
            pad = db.DBox(poly_left, max(y0, top + GATE_PAD_BOTTOM), head_right, min(y1, top + GATE_PAD_TOP))
            painter.vias(VIA1, pad, VIA_ENDCAP, VIA_ENCLOSURE)

    # Run the tracks across
    inner = db.DBox(activ.left - TAP_CLEARANCE, min(strip_bottom, activ.bottom - POLY_ENDCAP) - TAP_CLEARANCE,
                    row_right + TAP_CLEARANCE, top + GATE_PAD_TOP + TAP_CLEARANCE)
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    for net, (y0, y1) in tracks.items():
        painter.box(METAL2, outer.left, y0, outer.right, y1)
        painter.pin(net, db.DBox(outer.left, y0, outer.left + TAP_WIDTH, y1))

    # Ring the row
    draw_guard_ring(painter, inner, tracks[ground])
    return cell


def draw_guard_ring(painter, inner, ground_track):
    """Draws the detector's closed p+ guard ring and ties it to the ground track on both sides."""
    outer = draw_tap_ring(painter, inner)
    y0, y1 = ground_track
    for x in (outer.left, inner.right):
        painter.vias(VIA1, db.DBox(x, y0, x + TAP_WIDTH, y1))


def driver_plan(ports, devices):
    """Finds the driver transistor and its source resistor."""
    transistors = [device for device in devices if device.model == "sg13_lv_nmos"]
    resistors = [device for device in devices if device.model == "rsil"]
    others = [device for device in devices if device not in transistors and device not in resistors]
    if others:
        raise LayoutError(f"{others[0].where}: cannot draw {others[0].name} ({others[0].model}) in driver_core")
    if len(transistors) != 1 or len(resistors) != 1:
        raise LayoutError("driver_core needs exactly one sg13_lv_nmos and one rsil")
    driver, resistor = transistors[0], resistors[0]
    driver.check_single()
    resistor.check_single()
    if len(driver.nets) != 4 or len(resistor.nets) != 3:
        raise LayoutError(f"{driver.where}: driver or resistor has the wrong number of terminals")

    # Check the resistor's nets
    drain, gate, source, ground = driver.nets
    if set(resistor.nets[:2]) != {source, ground}:
        raise LayoutError(f"{resistor.where}: {resistor.name} does not run from {source} to {ground}")
    if resistor.params.get("b", 0) != 0:
        raise LayoutError(f"{resistor.where}: {resistor.name} has bends; this layout draws it straight")

    fingers = driver.count("ng")
    return {
        "width": driver.size("w"), "length": driver.size("l"), "fingers": fingers,
        "rs_width": resistor.size("w"), "rs_length": resistor.size("l"),
        "drain": drain, "gate": gate, "source": source, "ground": ground, "ports": ports,
    }


def draw_gate_tie(painter, poly_left, poly_right, right, edge, outward):
    """Ties the fingers beyond one channel edge and straps them in Metal1 out to right. Outward is 1 above the channel and -1 below it."""
    def span(near, far):
        y0, y1 = edge + outward * near, edge + outward * far
        return min(y0, y1), max(y0, y1)

    # Join the fingers in poly
    y0, y1 = span(*DRIVER_POLY_BAR)
    painter.box(GATPOLY, poly_left, y0, poly_right, y1)

    # Contact the poly bar
    y0, y1 = span(DRIVER_GATE_CONT, DRIVER_GATE_CONT + CONT_SIZE)
    painter.cuts(CONT, db.DBox(poly_left, y0, poly_right, y1), CONT_SIZE, CONT_SPACE, CONT_IN_POLY, 0.0)

    # Draw the strap
    y0, y1 = span(*DRIVER_GATE_BAR)
    painter.box(METAL1, poly_left, y0, right, y1)
    return db.DBox(poly_left, y0, right, y1)


def draw_driver(layout, plan):
    cell = layout.create_cell("driver_core")
    painter = Painter(layout, cell)
    print(f"driver_core: MD w={um_string(plan['width'])} l={um_string(plan['length'])} ng={plan['fingers']}, "
          f"RS w={um_string(plan['rs_width'])} l={um_string(plan['rs_length'])}")

    # Draw the transistor
    md = place_pcell(layout, "nmos", {"w": um_string(plan["width"]), "l": um_string(plan["length"]), "ng": plan["fingers"]}, "driver_core_md")
    cell.insert(db.DCellInstArray(md.cell_index(), db.DTrans()))
    activ = md.dbbox_per_layer(layout.layer(*ACTIV))
    strips = shapes_of(layout, md, METAL1)
    polys = shapes_of(layout, md, GATPOLY)
    if len(strips) != plan["fingers"] + 1 or len(polys) != plan["fingers"]:
        raise LayoutError(f"the nmos PCell drew {len(strips)} strips and {len(polys)} fingers for ng={plan['fingers']}")
    strip_pitch = strips[1].center().x - strips[0].center().x
    if strip_pitch - STRIP_WIDTH < METAL1_SPACE - 1e-6:
        raise LayoutError(f"strip pitch {strip_pitch:.3f} um leaves no room to widen the strips")
    top, middle = activ.top, activ.center().y
    source_top = middle - DRIVER_BAND_GAP / 2
    drain_bottom = middle + DRIVER_BAND_GAP / 2

    # Widen the strips
    for number, strip in enumerate(strips):
        centre = strip.center().x
        x0, x1 = centre - STRIP_WIDTH / 2, centre + STRIP_WIDTH / 2
        painter.box(METAL1, x0, activ.bottom, x1, top)
        band = (activ.bottom, source_top) if number % 2 == 0 else (drain_bottom, top)
        painter.vias(VIA1, db.DBox(x0, band[0], x1, band[1]), VIA_ENCLOSURE, VIA_ENDCAP)

    # Tie the fingers at both ends
    # Strap each poly bar in Metal1 along its whole length, since poly alone adds ohms towards the far fingers.
    poly_left, poly_right = polys[0].left, polys[-1].right
    riser_left, riser_right = activ.right + DRIVER_RISER[0], activ.right + DRIVER_RISER[1]
    bottom_strap = draw_gate_tie(painter, poly_left, poly_right, riser_right, activ.bottom, -1)
    top_strap = draw_gate_tie(painter, poly_left, poly_right, riser_right, top, 1)

    # Raise the gate to the top strap
    # Stack Metal1 to Metal3 in the riser to keep it low in ohms. The top strap stays on Metal1 alone, since the drain rail covers it on Metal2 and Metal3.
    riser = db.DBox(riser_left, bottom_strap.bottom, riser_right, top_strap.top)
    for layer in (METAL1, METAL2, METAL3):
        painter.box(layer, riser.left, riser.bottom, riser.right, riser.top)
    painter.vias(VIA1, riser)
    painter.vias(VIA2, riser)

    # Label the gate pad
    gate_pad = db.DBox(riser.left, bottom_strap.bottom, riser.right, bottom_strap.top)
    painter.pin(plan["gate"], gate_pad)

    # Estimate the gate wiring
    riser_sheet = 1 / (1 / METAL1_SHEET + 1 / METAL2_SHEET + 1 / METAL3_SHEET)
    riser_ohm = riser_sheet * (top_strap.center().y - bottom_strap.center().y) / riser.width()
    strap_ohm = METAL1_SHEET * (riser.left - poly_left) / top_strap.height()
    print(f"driver_core: gate riser {riser_ohm:.2f} ohm, top strap {strap_ohm:.2f} ohm from the riser to the far finger")

    # Place RS on its side
    # Turn RS by 90 degrees, so that its body lies left of the transistor and its head meets the source rail.
    rs = place_pcell(layout, "rsil", {"w": um_string(plan["rs_width"]), "l": um_string(plan["rs_length"])}, "driver_core_rs")
    rs_turned = rs.dbbox().transformed(db.DTrans(db.DTrans.R90))
    rs_body = rs.dbbox_per_layer(layout.layer(*POLYRES)).transformed(db.DTrans(db.DTrans.R90))
    shift = db.DVector(snap(-DRIVER_RS_GAP - rs_turned.right), snap(source_top - DRIVER_RS_INSET - rs_body.top))
    rs_place = db.DTrans(db.DTrans.R90, shift)
    cell.insert(db.DCellInstArray(rs.cell_index(), rs_place))
    heads = [box.transformed(rs_place) for box in shapes_of(layout, rs, METAL1)]
    heads.sort(key=lambda box: box.left)
    vss_head, source_head = heads[0], heads[-1]
    rs_box = rs.dbbox().transformed(rs_place)

    # Ring the transistor and RS
    # Leave room on the left for a ground rail of DRIVER_VSS_WIDTH, which carries the full drain current.
    ring_left = min(rs_box.left - TAP_CLEARANCE, vss_head.right + DRIVER_RAIL_OVERHANG - DRIVER_VSS_WIDTH + TAP_WIDTH)
    inner = db.DBox(ring_left, min(rs_box.bottom, riser.bottom) - TAP_CLEARANCE,
                    riser.right + TAP_CLEARANCE, max(riser.top, rs_box.top) + TAP_CLEARANCE)
    outer = draw_tap_ring(painter, inner)

    # Widen the resistor heads
    source_metal = db.DBox(source_head.left, source_head.bottom, source_head.right + DRIVER_HEAD_EXTENSION, source_head.top)
    vss_metal = db.DBox(outer.left + TAP_WIDTH / 2, vss_head.bottom, vss_head.right, vss_head.top)
    for box in (source_metal, vss_metal):
        painter.box(METAL1, box.left, box.bottom, box.right, box.top)

    # Draw the rails
    # Run the source rail down to the channel's bottom as well, since long fingers reach below RS.
    source_rail = db.DBox(source_head.left - DRIVER_RAIL_OVERHANG, min(rs_box.bottom, activ.bottom), activ.right, source_top)
    drain_rail = db.DBox(activ.left, drain_bottom, activ.right, top + DRIVER_DRAIN_RAIL)
    vss_rail = db.DBox(outer.left, outer.bottom, vss_head.right + DRIVER_RAIL_OVERHANG, outer.top)
    for rail in (source_rail, drain_rail, vss_rail):
        painter.box(METAL2, rail.left, rail.bottom, rail.right, rail.top)
        painter.box(METAL3, rail.left, rail.bottom, rail.right, rail.top)
        painter.vias(VIA2, rail.enlarged(-VIA_ENDCAP, -VIA_ENDCAP))

    # Drop vias to the rails
    # Keep the head's array clear of the ring's column, since arrays that meet break the Via1 spacing.
    painter.vias(VIA1, source_metal & source_rail)
    painter.vias(VIA1, db.DBox(inner.left + VIA_ARRAY_SPACE, vss_metal.bottom, vss_metal.right, vss_metal.top) & vss_rail)
    painter.vias(VIA1, db.DBox(outer.left, outer.bottom, inner.left, outer.top) & vss_rail)

    # Label the ports and SOURCE
    painter.pin(plan["drain"], drain_rail)
    painter.pin(plan["source"], source_rail)
    painter.pin(plan["ground"], vss_rail)
    missing = set(plan["ports"]) - {plan["drain"], plan["gate"], plan["ground"]}
    if missing:
        raise LayoutError(f"driver_core ports {sorted(missing)} have no rail")
    return cell


def write_gds(layout, cell):
    # Move the lower left corner to the origin
    box = cell.dbbox()
    cell.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))

    # Write the GDS
    # Leave out KLayout's PCell context, so that the file holds only drawn cells.
    os.makedirs(GDS_DIR, exist_ok=True)
    path = os.path.join(GDS_DIR, f"{cell.name}.gds")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    layout.write(path, options)
    box = cell.dbbox()
    print(f"{cell.name}: wrote {os.path.relpath(path, ROOT)}, {box.width():.2f} x {box.height():.2f} um")


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def main():
    # Draw the detector
    layout = new_layout()
    plan = detector_plan(*read_netlist("detector_core"))
    write_gds(layout, draw_detector(layout, plan))

    # Draw the driver
    layout = new_layout()
    plan = driver_plan(*read_netlist("driver_core"))
    write_gds(layout, draw_driver(layout, plan))


try:
    main()
except LayoutError as error:
    sys.stderr.write(f"layout: error: {error}\n")
    sys.exit(1)
