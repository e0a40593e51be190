import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

LIBRARIES = {"sky130A": "sky130_fd_sc_hd"}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    shipped: bool
    extrapolated: bool = False


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt_025C_1v80", "tt", 1.80, 25.0, True),
        Corner("ss_n40C_1v60", "ss", 1.60, -40.0, True),
        Corner("ff_n40C_1v95", "ff", 1.95, -40.0, True),
        Corner("ss_125C_1v60", "ss", 1.60, 125.0, False),
        Corner("tt_n40C_1v80", "tt", 1.80, -40.0, False),
        Corner("tt_125C_1v80", "tt", 1.80, 125.0, False),
        Corner("tt_150C_1v80", "tt", 1.80, 150.0, False, extrapolated=True),
    )
}


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}'; known: {', '.join(CORNERS)}")
    return CORNERS[name]


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def library(self):
        return LIBRARIES[self.name]

    @property
    def cells_dir(self):
        return self.root / "libs.ref" / self.library

    @property
    def models_lib(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    def liberty(self, corner_name):
        return self.cells_dir / "lib" / f"{self.library}__{corner_name}.lib"

    def shipped_liberties(self, process):
        return sorted(self.cells_dir.glob(f"lib/{self.library}__{process}_*.lib"))

    @property
    def lef(self):
        return self.cells_dir / "lef" / f"{self.library}.lef"


def open_kit(name="sky130A", pdk_root=None):
    if name not in LIBRARIES:
        raise KitError(f"unknown kit '{name}'; this project supports: {', '.join(LIBRARIES)}")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / name
    if not root.is_dir():
        raise KitError(f"kit '{name}' is not installed at {root}")
    return Kit(name, root)


# liberty header

UNIT_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

UNITS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)

NOMINALS = ("nom_process", "nom_voltage", "nom_temperature")


@dataclass(frozen=True)
class Header:
    thresholds: dict
    slew_derate: float
    units: dict
    capacitive_load_unit: tuple
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    source: str

    def fraction(self, name):
        return self.thresholds[name] / 100.0

    @property
    def time_scale(self):
        return unit_scale(self.units["time_unit"], "s")

    @property
    def capacitance_scale(self):
        value, unit = self.capacitive_load_unit
        return value * unit_scale(unit, "f")

    @property
    def leakage_scale(self):
        return unit_scale(self.units["leakage_power_unit"], "W")

    @property
    def energy_scale(self):
        return self.capacitance_scale * unit_scale(self.units["voltage_unit"], "V") ** 2

    def same_method(self, other):
        return (
            self.thresholds == other.thresholds
            and self.slew_derate == other.slew_derate
            and self.units == other.units
            and self.capacitive_load_unit == other.capacitive_load_unit
        )


def unit_scale(text, base):
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]*?)" + re.escape(base) + r"\s*", text, re.IGNORECASE)
    if not match:
        raise KitError(f"cannot read the unit '{text}' (expected a multiple of {base})")
    prefix = match.group(2)
    if prefix not in UNIT_SCALE:
        prefix = prefix.lower()
    if prefix not in UNIT_SCALE:
        raise KitError(f"unknown unit prefix in '{text}'")
    try:
        number = float(match.group(1) or 1.0)
    except ValueError:
        raise KitError(f"cannot read the unit '{text}'") from None
    return number * UNIT_SCALE[prefix]


def _plain(value):
    return str(value).strip().strip('"')


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no Liberty file at {path}")
    text = path.read_text(errors="replace")
    first_cell = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    head = text[: first_cell.start()] + "\n}\n" if first_cell else text
    try:
        library = parse_liberty(head)
    except Exception as error:
        raise KitError(f"cannot parse the Liberty header of {path}: {error}") from None

    def attribute(name):
        value = library.get(name)
        if value is None:
            raise KitError(f"{path.name}: the header has no {name}")
        return value

    thresholds = {}
    for name in THRESHOLDS:
        try:
            thresholds[name] = float(attribute(name))
        except (TypeError, ValueError):
            raise KitError(f"{path.name}: {name} is not a number") from None
    units = {name: _plain(attribute(name)) for name in UNITS}
    load_units = library.get_attributes("capacitive_load_unit")
    if not load_units:
        raise KitError(f"{path.name}: the header has no capacitive_load_unit")
    load_value, load_name = load_units[0]
    header = Header(
        thresholds=thresholds,
        slew_derate=float(attribute("slew_derate_from_library")),
        units=units,
        capacitive_load_unit=(float(load_value), _plain(load_name)),
        nom_process=float(attribute("nom_process")),
        nom_voltage=float(attribute("nom_voltage")),
        nom_temperature=float(attribute("nom_temperature")),
        source=path.name,
    )
    for name in UNITS:
        unit_scale(units[name], {"time_unit": "s", "voltage_unit": "V", "current_unit": "A",
                                 "leakage_power_unit": "W", "pulling_resistance_unit": "ohm"}[name])
    unit_scale(header.capacitive_load_unit[1], "f")
    if not 0 < header.slew_derate <= 1:
        raise KitError(f"{path.name}: slew_derate_from_library {header.slew_derate} is out of range")
    return header


def header_for(kit, corner_):
    if corner_.shipped:
        header = read_header(kit.liberty(corner_.name))
        if abs(header.nom_voltage - corner_.vdd) > 1e-6 or abs(header.nom_temperature - corner_.temp) > 1e-6:
            raise KitError(f"{header.source} is at {header.nom_voltage} V and {header.nom_temperature} C, "
                           f"not at the corner {corner_.name}")
        return header
    sources = kit.shipped_liberties(corner_.process)
    sources = [path for path in sources if "ccsnoise" not in path.name]
    if not sources:
        raise KitError(f"the kit ships no {corner_.process} Liberty to read {corner_.name}'s header from")
    headers = [read_header(path) for path in sources]
    for other in headers[1:]:
        if not headers[0].same_method(other):
            raise KitError(f"{headers[0].source} and {other.source} differ in thresholds or units")
    first = headers[0]
    return Header(first.thresholds, first.slew_derate, first.units, first.capacitive_load_unit,
                  first.nom_process, corner_.vdd, corner_.temp, first.source)


# device models

def model_lines(kit, process):
    text = kit.models_lib.read_text()
    section = re.search(rf"^\.lib\s+{process}\s*$(.*?)^\.endl\s+{process}\s*$", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise KitError(f"{kit.models_lib.name} has no .lib section '{process}'")
    lines = []
    for line in section.group(1).splitlines():
        line = line.strip()
        if line.lower().startswith(".param"):
            lines.append(line)
        elif line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("\"'")
            path = kit.models_lib.parent / name
            if not path.is_file():
                raise KitError(f"model file {path} named in section '{process}' is missing")
            lines.append(f".include {path}")
    if not any(line.startswith(".include") for line in lines):
        raise KitError(f"section '{process}' of {kit.models_lib.name} includes no model file")
    return lines


# kit cell views

def cell_group(kit, corner_name, cell):
    path = kit.liberty(corner_name)
    text = path.read_text()
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.MULTILINE)
    if not start:
        raise KitError(f"{path.name} has no cell {cell}")
    end = re.search(r"^\s*cell\s*\(", text[start.end():], re.MULTILINE)
    body = text[start.start(): start.end() + end.start()] if end else text[start.start():]
    body = body.rstrip()
    if body.endswith("}") and not end:
        body = body[:-1]
    try:
        library = parse_liberty("library (kit) {\n" + body + "\n}\n")
    except Exception as error:
        raise KitError(f"cannot parse cell {cell} of {path.name}: {error}") from None
    return library.get_groups("cell")[0]


def cell_size(kit, cell):
    text = kit.lef.read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{kit.lef.name} has no macro {cell}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
    if not size:
        raise KitError(f"macro {cell} has no SIZE")
    return float(size.group(1)), float(size.group(2))
