import re
from dataclasses import dataclass
from pathlib import Path


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Function:
    inverting: bool
    enable: str | None
    active_low: bool
    output_pin: str = "Z"

    @property
    def liberty_function(self):
        if self.enable is None:
            return "!A" if self.inverting else "A"
        return "(!A)" if self.inverting else "(A)"

    @property
    def three_state(self):
        if self.enable is None:
            return None
        return f"({self.enable})" if self.active_low else f"(!{self.enable})"

    @property
    def enable_sense(self):
        return "negative_unate" if self.active_low else "positive_unate"

    @property
    def disable_sense(self):
        return "positive_unate" if self.active_low else "negative_unate"

    @property
    def arc_sense(self):
        return "negative_unate" if self.inverting else "positive_unate"

    def output(self, a_high):
        return a_high != self.inverting

    def a_for(self, z_high):
        return z_high != self.inverting


FUNCTIONS = {
    "einvn": Function(inverting=True, enable="TE_B", active_low=True),
    "einvp": Function(inverting=True, enable="TE", active_low=False),
    "ebufn": Function(inverting=False, enable="TE_B", active_low=True),
}
# the bus receiver, a plain buffer of the kit that no enable turns off
RECEIVER_FUNCTIONS = {
    "buf": Function(inverting=False, enable=None, active_low=False, output_pin="X"),
}

NAME = re.compile(r"^(?:sky130_fd_sc_hd__|ub_)(einvn|einvp|ebufn)_(?:(close|far)_)?(\d+)$")
RECEIVER_NAME = re.compile(r"^sky130_fd_sc_hd__(buf)_(\d+)$")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Cell:
    name: str
    function: Function
    kind: str
    drive: int
    arrangement: str
    netlist: Path
    ports: tuple

    @property
    def kit_equivalent(self):
        return f"sky130_fd_sc_hd__{self.kind}_{self.drive}"


def subcircuit_ports(netlist, name):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CellError(f"no netlist for {name} at {netlist}")
    text = netlist.read_text()
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return tuple(fields[2:])
    raise CellError(f"{netlist} holds no subcircuit {name}")


def load(name, netlist):
    match = NAME.match(name)
    receiver = RECEIVER_NAME.match(name)
    if match:
        kind, arrangement, drive = match.groups()
        function = FUNCTIONS[kind]
    elif receiver:
        (kind, drive), arrangement = receiver.groups(), None
        function = RECEIVER_FUNCTIONS[kind]
    else:
        raise CellError(f"{name} is not a three-state cell of this project or of the kit, nor the kit's receiver")
    ports = subcircuit_ports(netlist, name)
    expected = {"A", function.output_pin, *SUPPLIES} | ({function.enable} if function.enable else set())
    if set(ports) != expected:
        raise CellError(f"{name} has ports {' '.join(ports)}, expected {' '.join(sorted(expected))}")
    if function.enable is not None:
        arrangement = arrangement or "far"
    return Cell(name, function, kind, int(drive), arrangement, Path(netlist), ports)
