import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..straps.designs import StrapError
from ..straps.spef import C_UNITS, HEADER, R_UNITS, stated_temperature, tag, temperature_text
from .forms import FORMS
from .moments import ReduceError

# the file's units, which the header states
TIME = 1e-9
CAPACITANCE = 1e-15
RESISTANCE = 1.0
T_UNITS = {"NS": 1e-9, "PS": 1e-12}
UNIT_KEYS = {"*T_UNIT": T_UNITS, "*C_UNIT": C_UNITS, "*R_UNIT": R_UNITS}
HEADER_KEYS = {line.split()[0] for line in HEADER} - set(UNIT_KEYS) - {"*DESIGN_FLOW"}


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def number(value):
    if not math.isfinite(value):
        raise ReduceError(f"{value} cannot be written to a SPEF")
    return f"{value:.6g}"


def real(values, what):
    found = []
    for value in values:
        if isinstance(value, complex):
            if value.imag:
                raise ReduceError(f"the {what} {value} is complex, and the file holds real values only")
            value = value.real
        found.append(float(value))
    return found


def cell_of(cells, pin):
    instance = pin.split(":")[0]
    if instance not in cells:
        raise ReduceError(f"no cell is known for instance {instance}")
    found = cells[instance]
    return found[0] if isinstance(found, tuple) else found


# writer

def write(design, reductions, form, cells, temperature, own):
    # cells maps each instance to its cell, or to its cell and pin directions as the strap stage gives them, and own
    # maps each driver pin to its own pin capacitance
    if form not in FORMS:
        raise ReduceError(f"no form {form}; the forms are {', '.join(FORMS)}")
    if not reductions:
        raise ReduceError(f"{design}: no reduction to write")
    nets = {reduction.net for reduction in reductions.values()}
    if len(nets) != 1:
        raise ReduceError(f"{design}: the reductions cover the nets {', '.join(sorted(nets))}, not one")
    lines = [line.format(design=design, version=tag(temperature), temperature=temperature_text(temperature))
             for line in HEADER]
    lines = ['*PROGRAM "umbrellabus reduce"' if line.startswith("*PROGRAM") else line for line in lines]

    # OpenSTA ignores the total, so it carries the greatest that any driver sees
    total = max(reduction.elmore.total + own.get(driver, 0.0) for driver, reduction in reductions.items())
    lines += ["", f"*R_NET {nets.pop()} {number(total / CAPACITANCE)}"]
    for driver in sorted(reductions, key=natural):
        reduction = reductions[driver]
        if reduction.root != driver:
            raise ReduceError(f"{design}: the reduction filed under {driver} is driven from {reduction.root}")
        if form == "elmore":
            near, resistance, far = reduction.elmore.total, 0.0, 0.0
        else:
            pi = reduction.pi
            near, resistance, far = pi.near, pi.resistance, pi.far
        # Add the driver's own pin capacitance to C2, since OpenSTA counts it when it reduces a detailed network
        # itself and takes a reduced one as written, while the forms leave it to the driver's transistors.
        if driver not in own:
            raise ReduceError(f"{design}: no pin capacitance is known for the driver {driver}")
        near += own[driver]
        lines += [f"*DRIVER {driver}", f"*CELL {cell_of(cells, driver)}",
                  f"*C2_R1_C1 {number(near / CAPACITANCE)} {number(resistance / RESISTANCE)} "
                  f"{number(far / CAPACITANCE)}", "*LOADS"]
        delays = reduction.elmore.delays
        if not delays:
            raise ReduceError(f"{design}: the reduction from {driver} has no load")
        fits = reduction.moments.fits
        for pin in sorted(delays, key=natural):
            line = f"*RC {pin} {number(delays[pin] / TIME)}"
            if form == "moments":
                if pin not in fits:
                    raise ReduceError(f"{design}: the reduction from {driver} has no poles for {pin}")
                poles = real(fits[pin].poles, "pole")
                residues = real(fits[pin].residues, "residue")
                if len(poles) != len(residues) or not poles:
                    raise ReduceError(f"{design}: {pin} has {len(poles)} poles and {len(residues)} residues")
                line += (f" *Q {len(poles)} " + " ".join(number(pole * TIME) for pole in poles)
                         + f" *K {len(residues)} " + " ".join(number(residue * TIME) for residue in residues))
            lines.append(line)
    lines.append("*END")
    return "\n".join(lines) + "\n"


# reader, kept apart from the writer so that a fault in one is not repeated by the other

@dataclass
class Load:
    pin: str
    delay: float
    poles: tuple = ()
    residues: tuple = ()


@dataclass
class Driver:
    pin: str
    cell: str
    c2: float
    r1: float
    c1: float
    loads: dict = field(default_factory=dict)


@dataclass
class Reduced:
    design: str
    temperature: object
    net: str
    total: float
    drivers: dict = field(default_factory=dict)


def value(text, where, least=0.0):
    try:
        found = float(text)
    except ValueError:
        raise ReduceError(f"{where}: cannot read the value '{text}'") from None
    if not math.isfinite(found):
        raise ReduceError(f"{where}: the value {text} is not finite")
    if least is not None and found < least:
        raise ReduceError(f"{where}: the value {text} is negative")
    return found


def unit(fields, table, where):
    if len(fields) != 3 or fields[2].upper() not in table:
        raise ReduceError(f"{where}: cannot read the unit '{' '.join(fields)}'")
    scale = value(fields[1], where)
    if not scale > 0:
        raise ReduceError(f"{where}: a unit of {fields[1]}")
    return scale * table[fields[2].upper()]


def terms(fields, key, where):
    # '*Q n v1 ... vn' at the head of fields, as the values and the fields after them
    if not fields or fields[0] != key:
        raise ReduceError(f"{where}: expected {key}")
    if len(fields) < 2 or not fields[1].isdigit() or int(fields[1]) < 1:
        raise ReduceError(f"{where}: cannot read the count of {key}")
    count = int(fields[1])
    values = []
    for text in fields[2:]:
        if text.startswith("*"):
            break
        values.append(value(text, where, least=None))
    if len(values) != count:
        raise ReduceError(f"{where}: {key} counts {count} values but gives {len(values)}")
    return tuple(values), fields[2 + count:]


def load_line(fields, where, time):
    if len(fields) < 3:
        raise ReduceError(f"{where}: cannot read '{' '.join(fields)}'")
    pin, delay = fields[1], value(fields[2], where) * time
    if ":" not in pin:
        raise ReduceError(f"{where}: {pin} is not an instance pin")
    rest = fields[3:]
    if not rest:
        return Load(pin, delay)
    poles, rest = terms(rest, "*Q", where)
    residues, rest = terms(rest, "*K", where)
    if rest:
        raise ReduceError(f"{where}: cannot read '{' '.join(rest)}' after the residues")
    if len(poles) != len(residues):
        raise ReduceError(f"{where}: {len(poles)} poles but {len(residues)} residues")
    return Load(pin, delay, tuple(pole / time for pole in poles), tuple(residue / time for residue in residues))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReduceError(f"no reduced SPEF at {path}")
    design = temperature = None
    scales = {}
    reduced = driver = None
    expected = None
    ended = False
    for line_number, raw in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{line_number}"
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        key = fields[0]
        if ended:
            raise ReduceError(f"{where}: '{line}' after *END")

        # header
        if reduced is None and key != "*R_NET":
            if key == "*DESIGN":
                design = line.split(None, 1)[1].strip('"') if len(fields) > 1 else ""
            elif key == "*DESIGN_FLOW":
                if temperature is not None:
                    raise ReduceError(f"{where}: a second design flow")
                try:
                    temperature = stated_temperature(line, where)
                except StrapError as error:
                    raise ReduceError(str(error)) from None
            elif key in UNIT_KEYS:
                scales[key] = unit(fields, UNIT_KEYS[key], where)
            elif key not in HEADER_KEYS:
                raise ReduceError(f"{where}: cannot read '{line}'")
            continue

        if key == "*R_NET":
            if reduced is not None:
                raise ReduceError(f"{where}: a second reduced net")
            missing = [name for name in UNIT_KEYS if name not in scales]
            if missing:
                raise ReduceError(f"{where}: the net comes before {missing[0]}")
            if temperature is None:
                raise ReduceError(f"{where}: the net comes before the design flow that states the temperature")
            if len(fields) != 3:
                raise ReduceError(f"{where}: cannot read '{line}'")
            reduced = Reduced(design, temperature, fields[1], value(fields[2], where) * scales["*C_UNIT"])
            expected = "*DRIVER"
        elif key == "*DRIVER" and expected in ("*DRIVER", "*RC"):
            if len(fields) != 2 or ":" not in fields[1]:
                raise ReduceError(f"{where}: cannot read '{line}'")
            if fields[1] in reduced.drivers:
                raise ReduceError(f"{where}: a second reduction from {fields[1]}")
            if driver is not None and not driver.loads:
                raise ReduceError(f"{where}: {driver.pin} has no load")
            driver = Driver(fields[1], "", 0.0, 0.0, 0.0)
            expected = "*CELL"
        elif key == "*CELL" and expected == key:
            if len(fields) != 2:
                raise ReduceError(f"{where}: cannot read '{line}'")
            driver.cell = fields[1]
            expected = "*C2_R1_C1"
        elif key == "*C2_R1_C1" and expected == key:
            if len(fields) != 4:
                raise ReduceError(f"{where}: cannot read '{line}'")
            driver.c2 = value(fields[1], where) * scales["*C_UNIT"]
            driver.r1 = value(fields[2], where) * scales["*R_UNIT"]
            driver.c1 = value(fields[3], where) * scales["*C_UNIT"]
            expected = "*LOADS"
        elif key == "*LOADS" and expected == key:
            if len(fields) != 1:
                raise ReduceError(f"{where}: cannot read '{line}'")
            reduced.drivers[driver.pin] = driver
            expected = "*RC"
        elif key == "*RC" and expected == key:
            load = load_line(fields, where, scales["*T_UNIT"])
            if load.pin == driver.pin:
                raise ReduceError(f"{where}: {driver.pin} loads itself")
            if load.pin in driver.loads:
                raise ReduceError(f"{where}: a second load {load.pin} of {driver.pin}")
            driver.loads[load.pin] = load
        elif key == "*END" and expected in ("*DRIVER", "*RC"):
            if len(fields) != 1:
                raise ReduceError(f"{where}: cannot read '{line}'")
            if driver is not None and not driver.loads:
                raise ReduceError(f"{where}: {driver.pin} has no load")
            if not reduced.drivers:
                raise ReduceError(f"{where}: {reduced.net} has no driver")
            ended = True
        else:
            raise ReduceError(f"{where}: cannot read '{line}'" + (f" where {expected} is due" if expected else ""))
    if reduced is None:
        raise ReduceError(f"{path} holds no reduced net")
    if not ended:
        raise ReduceError(f"{path}: the reduced net {reduced.net} has no *END")
    return reduced
