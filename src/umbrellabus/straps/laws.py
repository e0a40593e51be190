import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit as kitmod
from .designs import StrapError

# the kit's resistor model of each Magic layer that a strap net runs on
MODELS = {
    "metal1": "sky130_fd_pr__res_generic_m1",
    "metal2": "sky130_fd_pr__res_generic_m2",
    "locali": "sky130_fd_pr__res_generic_l1",
    "via1": "mrcvia",
    "mcon": "mrcl1",
}
# ngspice's nominal temperature; it reads a card's tnom but not its tref
NOMINAL = 27.0
ALIASES = {"tc1r": "tc1", "tc2r": "tc2", "dw": "narrow"}
KNOWN = {"tc1", "tc2", "rsh", "narrow", "res", "tnom", "tref"}
PROCESSES = ("tt", "ss", "ff")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"(?<![A-Za-z_0-9.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpfa])?(?![A-Za-z_0-9(])",
                    re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\{[^{}]*\}|'[^']*'|\"[^\"]*\"|[^\s=]+)")
FUNCTIONS = {
    "exp": math.exp,
    "sqrt": math.sqrt,
    "abs": abs,
    "min": min,
    "max": max,
    # a statistical draw stands at its mean, as the nominal corners use it with its switch at zero
    "gauss": lambda mean, *rest: mean,
    "agauss": lambda mean, *rest: mean,
}


@dataclass(frozen=True)
class Law:
    model: str
    rsh: float = None
    narrow: float = 0.0
    res: float = None
    tc1: float = 0.0
    tc2: float = 0.0
    reference: float = NOMINAL
    scale: float = 1.0

    @property
    def contact(self):
        return self.res is not None

    def temperature_factor(self, temperature):
        delta = temperature - self.reference
        return 1 + self.tc1 * delta + self.tc2 * delta * delta

    def resistance(self, temperature, length=None, width=None):
        # length and width in um, as an instance gives them under the kit's scale option
        if self.contact:
            return self.res * self.temperature_factor(temperature)
        if length is None or width is None:
            raise StrapError(f"{self.model} is a sheet resistor and needs a length and a width")
        effective = width * 1e-6 - 2 * self.narrow
        if effective <= 0:
            raise StrapError(f"{self.model}: {width} um loses all its width to the model's {2 * self.narrow:.3g} m")
        return self.rsh * length * 1e-6 / effective * self.temperature_factor(temperature)

    def width_loss(self):
        return 2 * self.narrow * 1e6


# spice text

def statements(path):
    # joined continuation lines outside every subcircuit, comments dropped
    path = Path(path)
    if not path.is_file():
        raise StrapError(f"no model file {path}")
    joined = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if joined:
                joined[-1] += " " + line.lstrip()[1:]
            continue
        joined.append(line.strip())
    depth = 0
    for line in joined:
        word = line.split(None, 1)[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth = max(depth - 1, 0)
        elif depth == 0:
            yield line


def strip(text):
    text = text.strip()
    while len(text) >= 2 and (text[0], text[-1]) in (("{", "}"), ("'", "'"), ('"', '"')):
        text = text[1:-1].strip()
    return text.replace("{", "(").replace("}", ")").replace('"', "").replace("'", "")


class Parameters:
    def __init__(self):
        self.text = {}
        self.values = {}
        self.options = {}

    def read(self, path):
        for line in statements(path):
            word = line.split(None, 1)[0].lower()
            if word == ".param":
                for name, value in ASSIGNMENT.findall(line[len(word):]):
                    self.text[name.lower()] = value
                    self.values.pop(name.lower(), None)
            elif word in (".option", ".options"):
                for name, value in ASSIGNMENT.findall(line[len(word):]):
                    self.options[name.lower()] = value

    def value(self, name, seen=()):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.text:
            raise StrapError(f"the kit's model files define no parameter {name}")
        if name in seen:
            raise StrapError(f"the kit's parameter {name} refers to itself")
        self.values[name] = self.evaluate(self.text[name], seen + (name,))
        return self.values[name]

    def evaluate(self, text, seen=()):
        expression = NUMBER.sub(literal, strip(text))
        try:
            tree = ast.parse(expression, mode="eval")
        except SyntaxError:
            raise StrapError(f"cannot read the kit's expression '{text}'") from None
        return self.node(tree.body, text, seen)

    def node(self, node, text, seen):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.value(node.id, seen)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self.node(node.operand, text, seen)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp):
            left, right = self.node(node.left, text, seen), self.node(node.right, text, seen)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS:
            return FUNCTIONS[node.func.id.lower()](*(self.node(argument, text, seen) for argument in node.args))
        raise StrapError(f"cannot evaluate the kit's expression '{text}'")


def literal(found):
    mantissa, exponent, suffix = found.groups()
    value = float(mantissa + (exponent or ""))
    if suffix:
        value *= SUFFIXES[suffix.lower()]
    return repr(value)


def model_cards(paths):
    cards = {}
    for path in paths:
        for line in statements(path):
            fields = line.split(None, 3)
            if fields[0].lower() != ".model" or len(fields) < 3:
                continue
            if fields[2].lower() == "r" or fields[2].lower().startswith("r("):
                body = fields[3] if len(fields) > 3 else ""
                cards[fields[1].lower()] = {name.lower(): value for name, value in ASSIGNMENT.findall(body)}
    return cards


def model_files(kit, process):
    return [Path(line.split(None, 1)[1]) for line in kitmod.model_lines(kit, process)
            if line.lower().startswith(".include")]


def section_parameters(kit, process):
    parameters = Parameters()
    for line in kitmod.model_lines(kit, process):
        if line.lower().startswith(".param"):
            for name, value in ASSIGNMENT.findall(line[len(".param"):]):
                parameters.text[name.lower()] = value
    for path in model_files(kit, process):
        parameters.read(path)
    return parameters


def law(model, card, parameters):
    unknown = sorted(set(ALIASES.get(name, name) for name in card) - KNOWN)
    if unknown:
        raise StrapError(f"the kit's model {model} has the parameter {unknown[0]}, which the law does not apply")
    values = {}
    for name, text in card.items():
        if name == "tref":
            continue
        values[ALIASES.get(name, name)] = parameters.evaluate(text)
    if ("rsh" in values) == ("res" in values):
        raise StrapError(f"the kit's model {model} gives neither a sheet resistance nor a resistance, or both")
    reference = values.get("tnom", float(parameters.evaluate(parameters.options["tnom"]))
                           if "tnom" in parameters.options else NOMINAL)
    scale = parameters.evaluate(parameters.options["scale"]) if "scale" in parameters.options else 1.0
    return Law(model, rsh=values.get("rsh"), narrow=values.get("narrow", 0.0), res=values.get("res"),
               tc1=values.get("tc1", 0.0), tc2=values.get("tc2", 0.0), reference=reference, scale=scale)


def read(kit_name="sky130A", processes=PROCESSES, pdk_root=None):
    # the laws of every layer, the same in every process section or refused
    try:
        kit = kitmod.open_kit(kit_name, pdk_root)
    except kitmod.KitError as error:
        raise StrapError(str(error)) from None
    found = None
    for process in processes:
        try:
            files = model_files(kit, process)
        except kitmod.KitError as error:
            raise StrapError(str(error)) from None
        cards = model_cards(files)
        parameters = section_parameters(kit, process)
        laws = {}
        for layer, model in MODELS.items():
            if model.lower() not in cards:
                raise StrapError(f"the kit's {process} models have no resistor model {model} for {layer}")
            laws[layer] = law(model, cards[model.lower()], parameters)
        if found is not None and laws != found:
            differing = next(layer for layer in laws if laws[layer] != found[layer])
            raise StrapError(f"the kit's {process} section gives {differing} another resistor law than "
                             f"{processes[0]}, so one network per temperature cannot serve both")
        found = laws
    for layer, item in found.items():
        if not item.contact and abs(item.scale - 1e-6) > 1e-12:
            raise StrapError(f"the kit's scale option is {item.scale}, where the laws take sizes in um")
    return found


def layer_law(laws, layer):
    if layer not in laws:
        raise StrapError(f"no resistor model is known for the layer {layer}")
    return laws[layer]
