import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import draw, spice
from . import distributed, extract, layers, layout, netlists, spef
from .designs import BUS, RECEIVER, StrapError, design

OUTPUT_PIN = "Z"
INPUT_PIN = "A"
RECEIVER_OUTPUT = "X"
TECH_LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
# the corner temperatures of each sample's networks; 150 C lies beyond the device models' range
TEMPERATURES = {"ci": (25.0, 125.0), "release": (-40.0, 25.0, 125.0, 150.0)}


@dataclass
class Paths:
    build: Path

    def folder(self, kind):
        return self.build / "straps" / kind

    def gds(self, name):
        return self.folder("gds") / f"{name}.gds"

    def lef(self, name):
        return self.folder("lef") / f"{name}.lef"

    def schematic(self, name):
        return self.folder("spice") / f"{name}.spice"

    def verilog(self, name):
        return self.folder("verilog") / f"{name}.v"

    def netlist(self, name):
        return self.folder("verilog") / f"{name}.netlist.v"

    def spef(self, name, temperature=spef.NOMINAL):
        return self.folder("spef") / f"{name}_{spef.tag(temperature)}.spef"

    def cut(self, name):
        # Magic's network as cut, before the wire is divided
        return self.folder("spef") / f"{name}_cut.spef"

    def rc(self, name):
        return self.folder("rc") / name

    def flat(self, name):
        return self.build / "extracted" / f"{name}.spice"


def kit_file(relative, what):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StrapError(f"PDK_ROOT is not set, so the kit's {what} cannot be found")
    return Path(root) / relative


def kit_lef():
    return kit_file(layout.KIT_LEF, "LEF of the receiver")


def tech_lef():
    return kit_file(TECH_LEF, "technology LEF")


def macros(strap_design, build):
    driver = layout.read_macro(Path(build) / "lef" / f"{strap_design.cell}.lef", strap_design.cell)
    receiver = layout.read_macro(kit_lef(), RECEIVER)
    return driver, receiver


def outlines(plan, driver, receiver):
    found = []
    for instance in plan.instances:
        if instance.cell == plan.design.cell:
            width, pin = driver.width, OUTPUT_PIN
        elif instance.cell == RECEIVER:
            width, pin = receiver.width, INPUT_PIN
        else:
            continue
        found.append(extract.Outline(instance.name, pin, instance.x / 1000, 0.0, (instance.x + width) / 1000,
                                     driver.height / 1000))
    return found


def build_one(name, build, rcfile, generator):
    strap_design = design(name)
    paths = Paths(Path(build))
    driver, receiver = macros(strap_design, build)
    plan = layout.plan(strap_design, driver, receiver)
    errors = layout.run_magic(plan, paths.folder(""), rcfile, Path(build) / "gds" / f"{strap_design.cell}.gds")
    if errors:
        raise StrapError(f"{name}: Magic finds {sum(errors.values())} DRC errors: "
                         + ", ".join(f"{rule} {count}" for rule, count in sorted(errors.items())))
    for kind in ("spice", "verilog"):
        paths.folder(kind).mkdir(parents=True, exist_ok=True)
    cell_subcircuit = netlists.subcircuit(Path("cells") / f"{strap_design.cell}.spice", strap_design.cell)
    paths.schematic(name).write_text(netlists.schematic(strap_design, cell_subcircuit, generator,
                                                        layout.tap_count(driver)))
    structural = netlists.structural(strap_design, generator)
    paths.netlist(name).write_text(structural)
    paths.verilog(name).write_text(netlists.with_models(strap_design, structural,
                                                        Path(build) / "verilog" / f"{strap_design.cell}.v"))
    return plan


def spef_one(name, build, rcfile, temperatures, laws, magic, rule=distributed.Rule()):
    # the cut network, then the divided one at Magic's values and at each temperature with the kit's laws
    strap_design = design(name)
    paths = Paths(Path(build))
    driver, receiver = macros(strap_design, build)
    plan = layout.plan(strap_design, driver, receiver)
    flat = extract.run(paths.gds(name), name, paths.rc(name), rcfile)
    inside = (strap_design.count * extract.own_capacitance(Path(build) / "extracted" / f"{strap_design.cell}.spice",
                                                           OUTPUT_PIN)
              + extract.own_capacitance(Path(build) / "extracted" / f"{RECEIVER}.spice", INPUT_PIN))
    network = extract.cut(flat, outlines(plan, driver, receiver), inside)
    cells, ports = spef_context(strap_design)
    paths.folder("spef").mkdir(parents=True, exist_ok=True)
    others = port_networks(strap_design)
    paths.cut(name).write_text(spef.write(name, [network] + others, cells, ports))
    divisions = layers.divide(network, plan, magic)
    written = {}
    for temperature in (spef.NOMINAL,) + tuple(temperatures):
        ohms = [layers.values(division, laws, temperature, magic) for division in divisions]
        written[temperature] = distributed.divide(network, divisions, ohms, rule)
        paths.spef(name, temperature).write_text(spef.write(name, [written[temperature]] + others, cells, ports,
                                                            temperature))
    return network, written


def spef_context(strap_design):
    # each instance's cell and pin directions, and each port's direction
    enable = strap_design.enable
    cells = {f"d{number}": (strap_design.cell, {OUTPUT_PIN: "O", "A": "I", enable: "I"})
             for number in range(1, strap_design.count + 1)}
    cells["r"] = (RECEIVER, {INPUT_PIN: "I", RECEIVER_OUTPUT: "O"})
    ports = {port: ("O" if port == RECEIVER_OUTPUT else "I") for port in strap_design.ports()
             if port not in ("VGND", "VPWR")}
    return cells, ports


def port_networks(strap_design):
    # each port is labelled on its cell's own pin shape, so its net has no wiring outside the cell
    found = []
    for number in range(1, strap_design.count + 1):
        for pin in ("A", strap_design.enable):
            port = f"{pin}{number}"
            found.append(extract.Network(port, {port: None, f"d{number}:{pin}": None},
                                         resistors=[(port, f"d{number}:{pin}", 0.0)]))
    found.append(extract.Network(RECEIVER_OUTPUT, {RECEIVER_OUTPUT: None, f"r:{RECEIVER_OUTPUT}": None},
                                 resistors=[(RECEIVER_OUTPUT, f"r:{RECEIVER_OUTPUT}", 0.0)]))
    return found


def design_pins(strap_design):
    # every net of the design with the pins and ports that its netlist puts on it
    found = {BUS: [f"d{number}:{OUTPUT_PIN}" for number in range(1, strap_design.count + 1)] + [f"r:{INPUT_PIN}"]}
    for network in port_networks(strap_design):
        found[network.net] = sorted(network.pins)
    return found


def map_designs(function, names, jobs=None):
    jobs = jobs or spice.cores()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(function, name) for name in names}
    results, failures = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except StrapError as error:
            failures.append(str(error))
    if failures:
        raise StrapError(f"{len(failures)} of {len(names)} designs failed, the first: {failures[0]}")
    return results


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StrapError("PDK_ROOT is not set")
    return draw.magicrc(root)
