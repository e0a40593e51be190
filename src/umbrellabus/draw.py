import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import netlist as netlistmod
from .cells import FUNCTIONS, CellError

TEMPLATE = Path("layout/cell.tcl")
DRC_SCRIPT = Path("layout/drc.tcl")

# unithd site and rails, in nm
SITE = 460
HEIGHT = 2720
RAIL_LI = 85
RAIL_METAL = 240
WELL_EDGE = 1305
WELL_OVERHANG = 190

# device rows: p devices hang from the top, n devices stand on the bottom
P_TOP = 2485
N_BOTTOM = 235
ENDCAP = 130

# diffusion along the channel, from licon.1, licon.5a, licon.11, poly.7 and difftap.3
CONTACT = 170
GATE_SPACE = 55
END_SPACE = 40
END = END_SPACE + CONTACT + GATE_SPACE
SHARED = 2 * GATE_SPACE + CONTACT
SOURCE_DRAIN = 250
MIDDLE = SOURCE_DRAIN
BREAK = 270
JOG_SPACE = 75
# between gates of unequal width the wider gate's diffusion keeps poly.7 and stops poly.4 short of the narrower
JOG = SOURCE_DRAIN + JOG_SPACE
# the inverter stands further off, so that its pad's npc and a stack's end pad in the other band are not bridged
# by Magic's npc rules toward the inverter's contacts (licon.4)
INVERTER_BREAK = 400

# contacts across the channel, from licon.5c, li.5 and li.3 against the rail
CONTACT_ENCLOSURE = 60
LI_OVERLAP = 80
P_CONTACT_TOP = HEIGHT - RAIL_LI - 170 - LI_OVERLAP
N_CONTACT_BOTTOM = RAIL_LI + 170 + LI_OVERLAP

# gate pads: one band next to each row for the enable nets and one further out for A
PAD_HALF = 165
PAD_HEIGHT = 270
PAD_ENCLOSURE = 50
BANDS = {("p", 1): 1025, ("p", 2): 550, ("n", 1): 1025, ("n", 2): 1510}
POLY_SPACE = 210

# first metal, from met1.1, met1.2 and met1.5 around a 0.17 um mcon
METAL_HALF = 115
METAL_END = 145
METAL_SPACE = 140
Z_TOP = 2000
Z_BOTTOM = 400
A_LOW = 570
A_HIGH = 1530

# margins to the cell edge that keep the pads' npc 0.27 um from a neighbour's (npc.2)
STRIP_MARGIN = 330
PAD_MARGIN = 330
METAL_MARGIN = 70

# implants as mask hints, full width where the kit's cells have them so that rows merge
NSDM = (-190, 1015)
PSDM = (1355, 2910)
HVTP = (1250, 2720)
IMPLANT_ENCLOSURE = 125
PAD_CLEARANCE = 110

DRAWN_KINDS = ("einvn", "einvp", "ebufn")

# diffusion, gate and diffusion contact of each row, all three of them diffusion to the kit's rules
DEVICE_LAYERS = {"p": ("pdiff", "pfethvt", "pdc"), "n": ("ndiff", "nfet", "ndc")}

# tapless cells carry no well tie, so the tap rules are left to the row
TAP_RULES = ("nwell.4", "LU.2", "LU.3")


class DrawError(CellError):
    pass


@dataclass
class Shape:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise DrawError(f"empty {self.layer} rectangle {self.x0} {self.y0} {self.x1} {self.y1}")


@dataclass
class Label:
    name: str
    layer: str
    shape: Shape
    index: int
    direction: str
    use: str


@dataclass
class Gate:
    net: str
    width: int
    x0: int
    x1: int
    outer: int = None


@dataclass
class Layout:
    cell: str
    width: int
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    hints: dict = field(default_factory=dict)

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append(Shape(layer, x0, y0, x1, y1))


def nm(value):
    return round(value * 1000)


# rows

@dataclass
class Segment:
    kind: str
    net: str = None
    width: int = 0
    x0: int = 0
    x1: int = 0


def finger_items(arrangement, fingers, widths, nets):
    near = netlistmod.ARRANGEMENTS[arrangement]
    rail_role = "data" if near == "enable" else "enable"
    items = []
    for finger in range(fingers):
        forward = [("contact", "rail"), ("gate", rail_role), ("middle", None), ("gate", near), ("contact", "Z")]
        if finger % 2:
            forward.reverse()
        items += forward if finger == 0 else forward[1:]
    return [Segment(kind, nets.get(role, role), widths.get(role, 0)) for kind, role in items]


def strip_nets(rail, role_nets):
    return {**role_nets, "rail": rail}


def place(segments, x0, gate_length):
    position = x0
    for index, segment in enumerate(segments):
        if segment.kind == "contact":
            length = END if index in (0, len(segments) - 1) else SHARED
        elif segment.kind == "gate":
            length = gate_length
        else:
            length = MIDDLE
        left, right = neighbour_widths(segments, index)
        if segment.kind != "gate" and left and right and left != right:
            length = max(length, JOG)
        segment.x0, segment.x1 = position, position + length
        position += length
    return position


def contact_span(segments, index):
    segment = segments[index]
    if index == 0:
        x0 = segment.x0 + END_SPACE
    else:
        x0 = segment.x0 + GATE_SPACE
    return x0, x0 + CONTACT


def neighbour_widths(segments, index):
    left = segments[index - 1].width if index > 0 else None
    right = segments[index + 1].width if index < len(segments) - 1 else None
    return left, right


def row_span(side, width):
    return (P_TOP - width, P_TOP) if side == "p" else (N_BOTTOM, N_BOTTOM + width)


def paint_row(layout, side, segments, rail):
    diffusion, fet, contact = DEVICE_LAYERS[side]
    gates, contacts = [], []
    for index, segment in enumerate(segments):
        if segment.kind == "gate":
            y0, y1 = row_span(side, segment.width)
            layout.add(fet, segment.x0, y0, segment.x1, y1)
            gates.append(Gate(segment.net, segment.width, segment.x0, segment.x1))
            continue

        # a wider neighbour's diffusion stops short of the narrower gate
        left, right = neighbour_widths(segments, index)
        widths = [width for width in (left, right) if width]
        common = min(widths)
        y0, y1 = row_span(side, common)
        layout.add(diffusion, segment.x0, y0, segment.x1, y1)
        if left and right and left != right:
            wide = max(left, right)
            y0, y1 = row_span(side, wide)
            if left > right:
                layout.add(diffusion, segment.x0, y0, segment.x1 - JOG_SPACE, y1)
            else:
                layout.add(diffusion, segment.x0 + JOG_SPACE, y0, segment.x1, y1)

        if segment.kind != "contact":
            continue
        x0, x1 = contact_span(segments, index)
        low, high = row_span(side, common)
        low, high = low + CONTACT_ENCLOSURE, high - CONTACT_ENCLOSURE
        if segment.net != rail:
            low, high = (low, min(high, P_CONTACT_TOP)) if side == "p" else (max(low, N_CONTACT_BOTTOM), high)
        if high - low < CONTACT:
            raise DrawError(f"{layout.cell}: no room for a {side} contact on {segment.net}")
        layout.add(contact, x0, low, x1, high)
        if segment.net == rail and side == "p":
            layout.add("locali", x0, low - LI_OVERLAP, x1, HEIGHT)
        elif segment.net == rail:
            layout.add("locali", x0, 0, x1, high + LI_OVERLAP)
        else:
            layout.add("locali", x0, low - LI_OVERLAP, x1, high + LI_OVERLAP)
        contacts.append((segment.net, (x0 + x1) // 2, low, high))

    # each gate's pad sits under its contact away from the middle node
    for gate, index in zip(gates, [i for i, s in enumerate(segments) if s.kind == "gate"]):
        left = segments[index - 1] if index > 0 else None
        right = segments[index + 1] if index < len(segments) - 1 else None
        outer = left if left is not None and left.kind == "contact" and (right is None or right.kind != "contact") \
            else right
        if left is not None and right is not None and left.kind == right.kind == "contact":
            outer = left if left.net == rail else right
        position = segments.index(outer)
        x0, x1 = contact_span(segments, position)
        gate.outer = (x0 + x1) // 2
    return gates, contacts


# pads and nets

def band_span(side, band):
    low = BANDS[(side, band)]
    return low, low + PAD_HEIGHT


def pad_groups(gates):
    groups = {}
    for gate in gates:
        groups.setdefault((gate.net, gate.outer), []).append(gate)
    return groups


def paint_pads(layout, side, gates, bands):
    polys = []
    centres = {}
    for (net, centre), members in pad_groups(gates).items():
        band = bands[net]
        low, high = band_span(side, band)
        x0 = min([gate.x0 for gate in members] + [centre - PAD_HALF])
        x1 = max([gate.x1 for gate in members] + [centre + PAD_HALF])
        polys.append((band, net, x0, x1))
        for gate in members:
            y0, y1 = row_span(side, gate.width)
            if side == "p":
                layout.add("poly", gate.x0, low, gate.x1, y0)
            else:
                layout.add("poly", gate.x0, y1, gate.x1, high)
        layout.add("pc", centre - CONTACT // 2, low + PAD_ENCLOSURE, centre + CONTACT // 2,
                   low + PAD_ENCLOSURE + CONTACT)
        centres.setdefault((band, net), []).append(centre)
    return polys, centres


def endcaps(layout, side, gates):
    for gate in gates:
        y0, y1 = row_span(side, gate.width)
        if side == "p":
            layout.add("poly", gate.x0, y1, gate.x1, y1 + ENDCAP)
        else:
            layout.add("poly", gate.x0, y0 - ENDCAP, gate.x1, y0)


def join_polys(layout, polys):
    # same-net bars closer than the poly spacing are filled, others must keep it
    polys = sorted(polys, key=lambda item: (item[0], item[2]))
    for (band, net, x0, x1), (next_band, next_net, next_x0, _) in zip(polys, polys[1:]):
        if band != next_band or next_x0 - x1 >= POLY_SPACE:
            continue
        if net != next_net:
            raise DrawError(f"{layout.cell}: pads of {net} and {next_net} lie {next_x0 - x1} nm apart")
    merged = []
    for band, net, x0, x1 in polys:
        if merged and merged[-1][0] == band and merged[-1][1] == net and x0 - merged[-1][3] < POLY_SPACE:
            merged[-1] = (band, net, merged[-1][2], max(x1, merged[-1][3]))
        else:
            merged.append((band, net, x0, x1))
    return merged


def li_track(layout, side, band, spans):
    low, _ = band_span(side, band)
    y0 = low + PAD_ENCLOSURE
    layout.add("locali", min(x0 for x0, _ in spans), y0, max(x1 for _, x1 in spans), y0 + CONTACT)
    return y0


def metal(layout, x0, y0, x1, y1):
    layout.add("metal1", x0, y0, x1, y1)


def mcon(layout, x, y0):
    layout.add("mcon", x - CONTACT // 2, y0, x + CONTACT // 2, y0 + CONTACT)


# inverters

def inverter_rows(inverter, gate_net, output, output_right, x0, length):
    # fingers share the output contact between them and keep the rail contacts outside
    rows = []
    for side, rail, width in (("p", "VPWR", inverter.pfet), ("n", "VGND", inverter.nfet)):
        items = []
        for finger in range(inverter.fingers):
            forward = [Segment("contact", rail), Segment("gate", gate_net, nm(width)), Segment("contact", output)]
            if finger % 2:
                forward.reverse()
            items += forward if finger == 0 else forward[1:]
        if not output_right:
            items.reverse()
        end = place(items, x0, length)
        rows.append(items)
    return rows[0], rows[1], end


def paint_inverter(layout, p_row, n_row, gate_net, output):
    _, p_contacts = paint_row(layout, "p", p_row, "VPWR")
    _, n_contacts = paint_row(layout, "n", n_row, "VGND")

    # gates run from row to row and join in the first band, where the first rail contact carries the pad
    gates = [(p, n) for p, n in zip(p_row, n_row) if p.kind == "gate"]
    for p_gate, n_gate in gates:
        p_low, _ = row_span("p", p_gate.width)
        _, n_high = row_span("n", n_gate.width)
        layout.add("poly", p_gate.x0, n_high, p_gate.x1, p_low)
        endcaps(layout, "p", [Gate(gate_net, p_gate.width, p_gate.x0, p_gate.x1)])
        endcaps(layout, "n", [Gate(gate_net, n_gate.width, n_gate.x0, n_gate.x1)])
    rail_centre = [centre for net, centre, _, _ in p_contacts if net == "VPWR"][0]
    pad_low, _ = band_span("p", 1)
    bar = (1, gate_net, min(gates[0][0].x0, rail_centre - PAD_HALF), max(gates[-1][0].x1, rail_centre + PAD_HALF))
    layout.add("pc", rail_centre - CONTACT // 2, pad_low + PAD_ENCLOSURE, rail_centre + CONTACT // 2,
               pad_low + PAD_ENCLOSURE + CONTACT)

    # each output joins its two contacts through the gap
    outputs = []
    for (_, centre, p_low, _), (_, _, _, n_high) in zip(
            [item for item in p_contacts if item[0] == output], [item for item in n_contacts if item[0] == output]):
        layout.add("locali", centre - CONTACT // 2, n_high, centre + CONTACT // 2, p_low)
        outputs.append(centre)
    return bar, rail_centre, outputs


# cell

def plan(table, entry):
    if entry.kind not in DRAWN_KINDS:
        raise DrawError(f"{entry.name}: no layout plan for {entry.kind} cells yet")
    if entry.enable_inverter.fingers != 1:
        raise DrawError(f"{entry.name}: the enable inverter is drawn with one finger")
    function = FUNCTIONS[entry.kind]
    enable = function.enable
    internal = "enable" if function.active_low else "enable_b"
    buffered = not function.inverting
    data = "data_b" if buffered else "A"
    up_nets = {"data": data, "enable": enable if function.active_low else internal}
    down_nets = {"data": data, "enable": internal if function.active_low else enable}
    width_of = lambda widths: {role: nm(value) for role, value in widths.items()}

    layout = Layout(entry.name, 0)
    length = nm(table.length)

    # a buffer's data inverter stands first, with its output toward the p fingers
    start = STRIP_MARGIN
    if buffered:
        data_p, data_n, data_end = inverter_rows(entry.data_inverter, "A", data, True, start, length)
        start = data_end + INVERTER_BREAK

    # p fingers, the enable inverter, n fingers from left to right
    up = finger_items(entry.arrangement, entry.fingers, width_of(entry.pull_up), strip_nets("VPWR", up_nets))
    up_end = place(up, start, length)
    # the inverter's output faces the stack whose enable gate it drives
    output_right = function.active_low
    p_inverter, n_inverter, inverter_end = inverter_rows(entry.enable_inverter, enable, internal, output_right,
                                                         up_end + INVERTER_BREAK, length)
    down = finger_items(entry.arrangement, entry.fingers, width_of(entry.pull_down), strip_nets("VGND", down_nets))
    down_end = place(down, inverter_end + INVERTER_BREAK, length)

    up_gates, up_contacts = paint_row(layout, "p", up, "VPWR")
    down_gates, down_contacts = paint_row(layout, "n", down, "VGND")
    inverter_poly, rail_centre, (output_centre,) = paint_inverter(layout, p_inverter, n_inverter, enable, internal)
    gate = p_inverter[1]

    bands = {data: 2, up_nets["enable"]: 1, down_nets["enable"]: 1}
    endcaps(layout, "p", up_gates)
    endcaps(layout, "n", down_gates)
    up_polys, up_centres = paint_pads(layout, "p", up_gates, bands)
    down_polys, down_centres = paint_pads(layout, "n", down_gates, bands)

    # the enable nets' tracks reach the inverter's pad or its output
    up_polys.append(inverter_poly) if output_right else down_polys.append(inverter_poly)
    if buffered:
        data_poly, data_rail, data_outputs = paint_inverter(layout, data_p, data_n, "A", data)
        up_polys.append(data_poly)
        li_track(layout, "p", 1, [(data_rail - PAD_HALF, data_rail + PAD_HALF)])
    for side, polys in (("p", up_polys), ("n", down_polys)):
        for band, net, x0, x1 in join_polys(layout, polys):
            low, high = band_span(side, band)
            layout.add("poly", x0, low, x1, high)

    output_span = (output_centre - CONTACT // 2, output_centre + CONTACT // 2)
    for side, centres, nets in (("p", up_centres, up_nets), ("n", down_centres, down_nets)):
        for (band, net), xs in centres.items():
            spans = [(x - PAD_HALF, x + PAD_HALF) for x in xs]
            if net == enable and (side == "p") == output_right:
                spans.append((rail_centre - PAD_HALF, rail_centre + PAD_HALF))
            if net == internal:
                spans.append(output_span)
            li_track(layout, side, band, spans)

    # the data net joins its two tracks over the inverter, and a buffer's data inverter on the same metal
    a_up = max(up_centres[(2, data)])
    a_down = min(down_centres[(2, data)])
    middle = (gate.x0 + gate.x1) // 2
    a_low = band_span("p", 2)[0] + PAD_ENCLOSURE
    a_high = band_span("n", 2)[0] + PAD_ENCLOSURE
    a_start = a_up
    if buffered:
        for x in data_outputs:
            mcon(layout, x, a_low)
        a_start = min(data_outputs)
    mcon(layout, a_up, a_low)
    mcon(layout, a_down, a_high)
    metal(layout, a_start - METAL_END, A_LOW, middle + METAL_HALF, A_LOW + 2 * METAL_HALF)
    metal(layout, middle - METAL_HALF, A_LOW, middle + METAL_HALF, A_HIGH + 2 * METAL_HALF)
    metal(layout, middle - METAL_HALF, A_HIGH, a_down + METAL_END, A_HIGH + 2 * METAL_HALF)

    # Z joins the p contacts over the top and the n contacts over the bottom
    z_up = [centre for net, centre, _, _ in up_contacts if net == "Z"]
    z_down = [centre for net, centre, _, _ in down_contacts if net == "Z"]
    x0, x1 = contact_span(down, len(down) - 1)
    z_x = max((x0 + x1) // 2, a_down + METAL_END + METAL_SPACE + METAL_HALF)
    for x in z_up:
        mcon(layout, x, Z_TOP + 30)
    for x in z_down:
        mcon(layout, x, Z_BOTTOM + 30)
    metal(layout, min(z_up) - METAL_END, Z_TOP, z_x + METAL_END, Z_TOP + 2 * METAL_HALF)
    metal(layout, min(z_down) - METAL_END, Z_BOTTOM, z_x + METAL_END, Z_BOTTOM + 2 * METAL_HALF)
    metal(layout, z_x - METAL_HALF, Z_BOTTOM, z_x + METAL_HALF, Z_TOP + 2 * METAL_HALF)

    # cell width on the site grid
    right = max(down_end + PAD_MARGIN, z_x + METAL_END + METAL_MARGIN)
    layout.width = -(-right // SITE) * SITE
    rails(layout)

    # psdm clears the n pads, whose contacts keep licon.9 from it, and runs on above them to merge with the row
    p_end = inverter_end + IMPLANT_ENCLOSURE
    above_pads = band_span("n", 2)[0] + PAD_ENCLOSURE + CONTACT + PAD_CLEARANCE
    layout.hints = {"NSDM": [(0, NSDM[0], layout.width, NSDM[1])],
                    "PSDM": [(0, PSDM[0], p_end, PSDM[1]), (p_end, above_pads, layout.width, PSDM[1])],
                    "HVTP": [(0, HVTP[0], layout.width, HVTP[1])]}

    # wells
    layout.add("nwell", -WELL_OVERHANG, WELL_EDGE, layout.width + WELL_OVERHANG, HEIGHT + WELL_OVERHANG)
    layout.add("pwell", 0, 0, layout.width, WELL_EDGE - 305)

    # ports in the schematic's order
    directions = {"A": ("input", "signal"), enable: ("input", "signal"), "Z": ("output", "signal"),
                  "VGND": ("inout", "ground"), "VNB": ("inout", "ground"), "VPB": ("inout", "power"),
                  "VPWR": ("inout", "power")}
    pad_y = band_span("p", 1)[0] + PAD_ENCLOSURE
    pad = lambda centre: ("locali", Shape("locali", centre - CONTACT // 2, pad_y, centre + CONTACT // 2,
                                          pad_y + CONTACT))
    where = {
        "A": pad(data_rail) if buffered else
        ("metal1", Shape("metal1", middle - METAL_HALF, A_LOW, middle + METAL_HALF, A_HIGH + 2 * METAL_HALF)),
        enable: pad(rail_centre),
        "Z": ("metal1", Shape("metal1", z_x - METAL_HALF, Z_BOTTOM, z_x + METAL_HALF, Z_TOP + 2 * METAL_HALF)),
        "VGND": ("metal1", Shape("metal1", 0, -RAIL_METAL, layout.width, RAIL_METAL)),
        "VNB": ("pwell", Shape("pwell", 0, 0, layout.width, WELL_EDGE - 305)),
        "VPB": ("nwell", Shape("nwell", 0, WELL_EDGE, layout.width, HEIGHT)),
        "VPWR": ("metal1", Shape("metal1", 0, HEIGHT - RAIL_METAL, layout.width, HEIGHT + RAIL_METAL)),
    }
    for index, port in enumerate(netlistmod.ports(entry), start=1):
        layer, shape = where[port]
        layout.labels.append(Label(port, layer, shape, index, *directions[port]))

    # neither deck that signoff runs holds a gate's diffusion to poly.7 beside a jog
    short = short_source_drains(layout)
    if short:
        raise DrawError(f"{layout.cell}: " + "; ".join(short))
    return layout


def rails(layout):
    for centre in (0, HEIGHT):
        layout.add("locali", 0, centre - RAIL_LI, layout.width, centre + RAIL_LI)
        layout.add("metal1", 0, centre - RAIL_METAL, layout.width, centre + RAIL_METAL)
        for site in range(layout.width // SITE):
            x = site * SITE + SITE // 2
            layout.add("mcon", x - CONTACT // 2, centre - RAIL_LI, x + CONTACT // 2, centre + RAIL_LI)


# source and drain length

def reach(shapes, x, direction, y0, y1):
    # the distance from a gate's edge over which the diffusion covers the gate's whole width
    near, far = (x, x + direction * SOURCE_DRAIN)
    low, high = min(near, far), max(near, far)
    inside = [shape for shape in shapes if shape.x0 < high and shape.x1 > low and shape.y0 < y1 and shape.y1 > y0]
    edges = sorted({low, high} | {min(max(edge, low), high) for shape in inside for edge in (shape.x0, shape.x1)},
                   reverse=direction < 0)
    distance = 0
    for start, end in zip(edges, edges[1:]):
        middle = (start + end) / 2
        spans = sorted((shape.y0, shape.y1) for shape in inside if shape.x0 < middle < shape.x1)
        covered = y0
        for span_low, span_high in spans:
            if span_low > covered:
                break
            covered = max(covered, span_high)
        if covered < y1:
            break
        distance += abs(end - start)
    return distance


def short_source_drains(layout):
    short = []
    for layers in DEVICE_LAYERS.values():
        gate_layer = layers[1]
        diffusion = [shape for shape in layout.shapes if shape.layer in layers]
        for gate in (shape for shape in layout.shapes if shape.layer == gate_layer):
            for x, direction, side in ((gate.x0, -1, "left"), (gate.x1, 1, "right")):
                distance = reach(diffusion, x, direction, gate.y0, gate.y1)
                if distance < SOURCE_DRAIN:
                    short.append(f"the {gate_layer} gate at ({gate.x0}, {gate.y0}) nm has {distance} nm of diffusion "
                                 f"on its {side}, under the {SOURCE_DRAIN} nm of poly.7")
    return short


# magic script

def um(value):
    return f"{value / 1000:.3f}um"


def paint_lines(shapes):
    lines = []
    for shape in shapes:
        lines.append(f"box {um(shape.x0)} {um(shape.y0)} {um(shape.x1)} {um(shape.y1)}")
        lines.append(f"paint {shape.layer}")
    return lines


def port_lines(name, layer, shape, index, direction, use):
    return [f"box {um(shape.x0)} {um(shape.y0)} {um(shape.x1)} {um(shape.y1)}", f"label {name} c {layer}",
            f"port make {index}", f"port class {direction}", f"port use {use}"]


def drc_script():
    if not DRC_SCRIPT.is_file():
        raise DrawError(f"no DRC script at {DRC_SCRIPT}")
    return str(DRC_SCRIPT.resolve())


def script(layout, gds, lef, template=TEMPLATE):
    if not template.is_file():
        raise DrawError(f"no layout template at {template}")
    paint = paint_lines(layout.shapes)
    hints = []
    for name, boxes in layout.hints.items():
        values = " ".join(f"{x0 // 5} {y0 // 5} {x1 // 5} {y1 // 5}" for x0, y0, x1, y1 in boxes)
        hints.append(f'property MASKHINTS_{name} "{values}"')
    labels = []
    for label in layout.labels:
        labels += port_lines(label.name, label.layer, label.shape, label.index, label.direction, label.use)
    return Template(template.read_text()).substitute(
        cell=layout.cell, paint="\n".join(paint), labels="\n".join(labels), hints="\n".join(hints),
        bbox=f"0 0 {layout.width // 5} {HEIGHT // 5}", width=um(layout.width), height=um(HEIGHT),
        gds=gds, lef=lef, drc=drc_script())


DRC_LINE = re.compile(r"^umbrellabus drc (\S+) (\d+)$", re.MULTILINE)


def read_drc(text, cell):
    found = DRC_LINE.findall(text)
    if not found:
        raise DrawError(f"{cell}: Magic printed no DRC result")
    errors = {rule: int(count) for rule, count in found if rule != "total"}
    return {rule: count for rule, count in errors.items() if not any(tap in rule for tap in TAP_RULES)}


def magicrc(pdk_root, pdk="sky130A"):
    path = Path(pdk_root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not path.is_file():
        raise DrawError(f"no Magic startup file at {path}")
    return path


def draw(layout, build, rcfile, magic="magic"):
    build = Path(build)
    if shutil.which(magic) is None:
        raise DrawError(f"{magic} is not on the PATH")
    folders = {name: build / name for name in ("draw", "gds", "lef")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    outputs = {name: (folders[name] / f"{layout.cell}.{name}").resolve() for name in ("gds", "lef")}
    outputs["mag"] = (folders["draw"] / f"{layout.cell}.mag").resolve()
    for path in outputs.values():
        path.unlink(missing_ok=True)
    text = script(layout, outputs["gds"], outputs["lef"])
    tcl = folders["draw"] / f"{layout.cell}.tcl"
    tcl.write_text(text)
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl.resolve())],
                         cwd=folders["draw"], capture_output=True, text=True, timeout=600)
    log = folders["draw"] / f"{layout.cell}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise DrawError(f"{layout.cell}: Magic exited with {run.returncode}, see {log}")
    errors = read_drc(run.stdout, layout.cell)
    missing = [str(path) for path in outputs.values() if not path.is_file()]
    if missing:
        raise DrawError(f"{layout.cell}: Magic wrote no {', '.join(missing)}, see {log}")
    return errors


SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.MULTILINE)


def lef_area(path, cell):
    path = Path(path)
    if not path.is_file():
        raise DrawError(f"no LEF of {cell} at {path}; umbrellabus draw writes it")
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", path.read_text(),
                      re.MULTILINE | re.DOTALL)
    if not macro:
        raise DrawError(f"{path} has no macro {cell}")
    size = SIZE.search(macro.group(1))
    if not size:
        raise DrawError(f"macro {cell} in {path} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


# sizes beside the kit's cells

def wiring(path):
    # the extracted netlist's capacitors are its wiring, as signoff's pex figure counts them
    path = Path(path)
    if not path.is_file():
        raise DrawError(f"no extracted netlist at {path}")
    total = 0.0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        try:
            total += float(fields[3])
        except (IndexError, ValueError):
            raise DrawError(f"{path}:{number}: cannot read the capacitor '{line}'") from None
    if total <= 0:
        raise DrawError(f"{path} holds no capacitor")
    return total


@dataclass
class Size:
    cell: str
    area: float
    wiring: float
    kit_cell: str
    kit_area: float
    kit_wiring: float


def size_text(sizes, command):
    if not sizes:
        raise DrawError("no cells to report")
    lines = [f"drawn cells beside the kit's cell of the same function and drive ({command})",
             f"{'cell':18} {'area um2':>8} {'wiring fF':>9} {'kit cell':26} {'area um2':>8} {'wiring fF':>9} "
             f"{'area ratio':>10}"]
    for size in sizes:
        lines.append(f"{size.cell:18} {size.area:8.3f} {size.wiring:9.3f} {size.kit_cell:26} {size.kit_area:8.3f} "
                     f"{size.kit_wiring:9.3f} {size.area / size.kit_area:10.2f}")
    return "\n".join(lines)
