import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .. import draw
from ..draw import Shape, um
from .designs import BUS, RECEIVER, TAP, StrapError

TEMPLATE = Path("layout/strap.tcl")
KIT_LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")

# strap track, from the VPWR rail's outer edge to the strap's near edge
SPACING = 500
TAP_WIDTH = 460
# LU.2 holds n diffusion within 15 um of a p tap, so a driver wider than a tap reaches gets one on each side
TAP_REACH = 15000

# via1 is drawn with its 55 nm border, so metal enclosing it on two opposite sides adds 30 nm
VIA = 260
VIA_EXTENSION = 30
STUB = 140
METAL1_SPACE = 140
MCON = 170

RECEIVER_INPUT = "A"
RECEIVER_OUTPUT = "X"


# abstracts

@dataclass
class Macro:
    name: str
    width: int
    height: int
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)

    def rects(self, pin, layer):
        return self.pins.get(pin, {}).get(layer, [])


MACRO = re.compile(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", re.MULTILINE | re.DOTALL)
SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.MULTILINE)
PIN = re.compile(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", re.MULTILINE | re.DOTALL)
OBS = re.compile(r"^\s*OBS\s*$(.*?)^\s*END\s*$", re.MULTILINE | re.DOTALL)
RECT = re.compile(r"^\s*RECT\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s*;", re.MULTILINE)
LAYER = re.compile(r"^\s*LAYER\s+(\S+)\s*;", re.MULTILINE)


def layer_rects(text):
    found = {}
    layer = None
    for line in text.splitlines():
        named = LAYER.match(line)
        if named:
            layer = named.group(1)
            continue
        rect = RECT.match(line)
        if rect:
            if layer is None:
                raise StrapError(f"a RECT before any LAYER: '{line.strip()}'")
            found.setdefault(layer, []).append(Shape(layer, *(round(float(value) * 1000) for value in rect.groups())))
    return found


def read_macro(path, name):
    path = Path(path)
    if not path.is_file():
        raise StrapError(f"no LEF at {path}")
    for found in MACRO.finditer(path.read_text()):
        if found.group(1) != name:
            continue
        body = found.group(2)
        size = SIZE.search(body)
        if not size:
            raise StrapError(f"macro {name} in {path} has no SIZE")
        macro = Macro(name, round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000))
        for pin in PIN.finditer(body):
            macro.pins[pin.group(1)] = layer_rects(pin.group(2))
        obstruction = OBS.search(body)
        if obstruction:
            macro.obstructions = layer_rects(obstruction.group(1))
        return macro
    raise StrapError(f"{path} has no macro {name}")


# placement

@dataclass
class Instance:
    name: str
    cell: str
    x: int


@dataclass
class Port:
    name: str
    layer: str
    shape: Shape
    direction: str
    use: str


@dataclass
class Plan:
    design: object
    width: int
    height: int
    instances: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    vias: dict = field(default_factory=dict)
    strap: Shape = None

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append(Shape(layer, x0, y0, x1, y1))


def clear_of(box, others, space):
    return all(box.x1 + space <= other.x0 or other.x1 + space <= box.x0 or
               box.y1 + space <= other.y0 or other.y1 + space <= box.y0 for other in others)


def output_via(macro, pin="Z"):
    # the via lands on the pin's widest met1 track, at the first place clear of every other net's met1
    tracks = macro.rects(pin, "met1")
    if not tracks:
        raise StrapError(f"{macro.name} has no met1 on {pin} for the strap's via")
    track = max(tracks, key=lambda shape: shape.x1 - shape.x0)
    others = [shape for name, layers in macro.pins.items() if name != pin for shape in layers.get("met1", [])]
    others += macro.obstructions.get("met1", [])
    y = (track.y0 + track.y1) // 2
    centre = (track.x0 + track.x1) // 2
    half = VIA // 2 + VIA_EXTENSION
    span = range(track.x0 + half, track.x1 - half + 1, 5)
    for x in sorted(span, key=lambda value: abs(value - centre)):
        patch = Shape("metal1", x - half, y - VIA // 2, x + half, y + VIA // 2)
        if clear_of(patch, others, METAL1_SPACE):
            return x, y
    raise StrapError(f"{macro.name}: no place on {pin}'s met1 clear of the other nets for the strap's via")


def input_via(macro, pin=RECEIVER_INPUT):
    rects = macro.rects(pin, "li1")
    if not rects:
        raise StrapError(f"{macro.name} has no li1 on {pin} for the strap's via")
    rect = max(rects, key=lambda shape: (shape.x1 - shape.x0) * (shape.y1 - shape.y0))
    return (rect.x0 + rect.x1) // 2 // 5 * 5, (rect.y0 + rect.y1) // 2 // 5 * 5


def pin_shape(macro, pin):
    for layer in ("met1", "li1"):
        rects = macro.rects(pin, layer)
        if rects:
            rect = max(rects, key=lambda shape: (shape.x1 - shape.x0) * (shape.y1 - shape.y0))
            return ("metal1" if layer == "met1" else "locali"), rect
    raise StrapError(f"{macro.name} has no li1 or met1 on {pin} to label")


def moved(shape, dx, layer=None):
    return Shape(layer or shape.layer, shape.x0 + dx, shape.y0, shape.x1 + dx, shape.y1)


def via_stack(plan, x, y, top, met1_at_bottom=True):
    # via1 with its met1 and met2 landings, and a met2 stub up to the strap track
    half = VIA // 2
    plan.add("via1", x - half, y - half, x + half, y + half)
    if met1_at_bottom:
        plan.add("metal1", x - half - VIA_EXTENSION, y - half, x + half + VIA_EXTENSION, y + half)
    plan.add("metal2", x - half, y - half - VIA_EXTENSION, x + half, y + half + VIA_EXTENSION)
    plan.add("metal2", x - STUB // 2, y, x + STUB // 2, top)


def tap_count(macro):
    return 1 if macro.width + TAP_WIDTH <= TAP_REACH else 2


def plan(design, driver, receiver):
    strap = design.strap
    height = draw.HEIGHT
    strap_bottom = height + draw.RAIL_METAL + SPACING
    strap_top = strap_bottom + strap.width
    strap_centre = (strap_bottom + strap_top) // 2

    driver_x, driver_y = output_via(driver)
    receiver_x, receiver_y = input_via(receiver)
    first = TAP_WIDTH + driver_x
    pitch = strap.length // design.count
    if pitch * design.count != strap.length or pitch % 5:
        raise StrapError(f"{design.name}: {design.count} drivers do not divide {strap.length} nm on the 5 nm grid")
    taps = tap_count(driver)
    if pitch < taps * TAP_WIDTH + driver.width:
        raise StrapError(f"{design.name}: drivers {pitch} nm apart do not fit {'a tap' if taps == 1 else 'two taps'} "
                         f"and a {driver.width} nm cell")
    last = first + strap.length
    receiver_origin = last - receiver_x
    if receiver_origin < first - driver_x + (design.count - 1) * pitch + driver.width + taps * TAP_WIDTH:
        raise StrapError(f"{design.name}: the receiver overlaps the last driver")
    width = receiver_origin + receiver.width
    result = Plan(design, width, strap_top + draw.RAIL_METAL)

    # cells
    for number in range(1, design.count + 1):
        origin = first - driver_x + (number - 1) * pitch
        result.instances.append(Instance(f"t{number}", TAP, origin - TAP_WIDTH))
        result.instances.append(Instance(f"d{number}", design.cell, origin))
        if taps == 2:
            result.instances.append(Instance(f"t{number}r", TAP, origin + driver.width))
        result.vias[f"d{number}"] = (origin + driver_x, driver_y)
    result.instances.append(Instance("tr", TAP, receiver_origin - TAP_WIDTH))
    result.instances.append(Instance("r", RECEIVER, receiver_origin))
    result.vias["r"] = (last, receiver_y)

    # rails along the whole row
    for centre, name in ((0, "VGND"), (height, "VPWR")):
        rail = Shape("metal1", 0, centre - draw.RAIL_METAL, width, centre + draw.RAIL_METAL)
        result.shapes.append(rail)
        result.ports.append(Port(name, "metal1", rail, "inout", "ground" if name == "VGND" else "power"))

    # strap and stubs
    layer = strap.layer
    result.strap = Shape(layer, first - VIA // 2, strap_bottom, last + VIA // 2, strap_top)
    result.shapes.append(result.strap)
    for name, (x, y) in result.vias.items():
        if name == "r":
            half = MCON // 2
            result.add("mcon", x - half, y - half, x + half, y + half)
        via_stack(result, x, y, strap_top)
        if layer == "metal1":
            half = VIA // 2
            result.add("via1", x - half, strap_centre - half, x + half, strap_centre + half)
            result.add("metal1", x - half - VIA_EXTENSION, strap_centre - half, x + half + VIA_EXTENSION,
                       strap_centre + half)
            result.add("metal2", x - half, strap_centre - half - VIA_EXTENSION, x + half,
                       strap_centre + half + VIA_EXTENSION)

    # ports on the cells' own pin shapes
    enable = design.enable
    for number in range(1, design.count + 1):
        origin = first - driver_x + (number - 1) * pitch
        for pin, port in (("A", f"A{number}"), (enable, f"{enable}{number}")):
            layer_name, shape = pin_shape(driver, pin)
            result.ports.append(Port(port, layer_name, moved(shape, origin, layer_name), "input", "signal"))
    layer_name, shape = pin_shape(receiver, RECEIVER_OUTPUT)
    result.ports.append(Port("X", layer_name, moved(shape, receiver_origin, layer_name), "output", "signal"))
    return result


# magic script

def script(plan, reads, gds, lef, template=TEMPLATE):
    if not template.is_file():
        raise StrapError(f"no strap template at {template}")
    instances = []
    for instance in plan.instances:
        instances.append(f"box {um(instance.x)} 0um {um(instance.x)} 0um")
        instances.append(f"getcell {instance.cell} child 0 0")
        instances.append(f"identify {instance.name}")
    paint = draw.paint_lines(plan.shapes)
    order = {name: index for index, name in enumerate(plan.design.ports())}
    labels = []
    for port in plan.ports:
        lines = draw.port_lines(port.name, port.layer, port.shape, order[port.name] + 1, port.direction, port.use)
        labels += lines[:1] + [f"paint {port.layer}"] + lines[1:]
    strap = plan.strap
    x = (strap.x0 + strap.x1) // 2
    labels.append(f"box {um(x)} {um(strap.y0)} {um(x)} {um(strap.y1)}")
    labels.append(f"label {BUS} c {strap.layer}")
    return Template(template.read_text()).substitute(
        design=plan.design.name, reads="\n".join(reads), instances="\n".join(instances), paint="\n".join(paint),
        labels="\n".join(labels), bbox=f"0 {-draw.RAIL_METAL // 5} {plan.width // 5} {plan.height // 5}",
        gds=gds, lef=lef, drc=draw.drc_script())


def read_drc(text, design):
    # a design holds its own taps, so unlike a cell's check the tap rules count here
    found = draw.DRC_LINE.findall(text)
    if not found:
        raise StrapError(f"{design}: Magic printed no DRC result")
    return {rule: int(count) for rule, count in found if rule != "total" and int(count)}


def run_magic(plan, build, rcfile, cell_gds, magic="magic"):
    build = Path(build)
    if shutil.which(magic) is None:
        raise StrapError(f"{magic} is not on the PATH")
    folders = {name: build / name for name in ("draw", "gds", "lef")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    name = plan.design.name
    outputs = {kind: (folders[kind] / f"{name}.{kind}").resolve() for kind in ("gds", "lef")}
    for path in outputs.values():
        path.unlink(missing_ok=True)
    cell_gds = Path(cell_gds)
    if not cell_gds.is_file():
        raise StrapError(f"no GDS of {plan.design.cell} at {cell_gds}; umbrellabus draw writes it")
    reads = [f"gds read {cell_gds.resolve()}"]
    tcl = folders["draw"] / f"{name}.tcl"
    tcl.write_text(script(plan, reads, outputs["gds"], outputs["lef"]))
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl.resolve())],
                         cwd=folders["draw"], capture_output=True, text=True, timeout=900,
                         env=dict(os.environ))
    log = folders["draw"] / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise StrapError(f"{name}: Magic exited with {run.returncode}, see {log}")
    errors = read_drc(run.stdout, name)
    missing = [str(path) for path in outputs.values() if not path.is_file()]
    if missing:
        raise StrapError(f"{name}: Magic wrote no {', '.join(missing)}, see {log}")
    return errors
