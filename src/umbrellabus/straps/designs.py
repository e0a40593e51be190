import re
from dataclasses import dataclass

from ..cells import CellError


class StrapError(CellError):
    pass


@dataclass(frozen=True)
class Strap:
    name: str
    layer: str
    length: int
    width: int


STRAPS = {strap.name: strap for strap in (
    Strap("m1_200", "metal1", 200000, 140),
    Strap("m2_500", "metal2", 500000, 140),
    Strap("m2_2000", "metal2", 2000000, 140),
)}
COUNTS = (1, 2, 4, 8)
RECEIVER = "sky130_fd_sc_hd__buf_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
BUS = "bus"

DRAWN_CELLS = tuple(f"ub_{kind}_{arrangement}_{drive}"
                    for kind, drives in (("einvn", (1, 2, 4)), ("einvp", (1, 2, 4)), ("ebufn", (1, 2, 4, 8)))
                    for drive in drives for arrangement in ("close", "far"))
CI_DESIGNS = ("m1_200_ub_einvn_close_1_x1", "m1_200_ub_einvn_close_1_x8",
              "m2_2000_ub_einvn_far_1_x1", "m2_2000_ub_einvn_far_1_x8")

NAME = re.compile(r"^(m\d_\d+)_(ub_(einvn|einvp|ebufn)_(close|far)_(\d+))_x(\d+)$")


@dataclass(frozen=True)
class Design:
    name: str
    strap: Strap
    cell: str
    kind: str
    count: int

    @property
    def enable(self):
        return "TE" if self.kind == "einvp" else "TE_B"

    @property
    def inverting(self):
        return self.kind != "ebufn"

    def ports(self):
        numbers = range(1, self.count + 1)
        return ([f"A{k}" for k in numbers] + [f"{self.enable}{k}" for k in numbers] + ["X", "VGND", "VPWR"])


def design(name):
    found = NAME.match(name)
    if not found:
        raise StrapError(f"{name} is not a strap design name (STRAP_CELL_xN)")
    strap, cell, kind, _, _, count = found.groups()
    if strap not in STRAPS:
        raise StrapError(f"{name}: no strap {strap}; the straps are {', '.join(STRAPS)}")
    if cell not in DRAWN_CELLS:
        raise StrapError(f"{name}: {cell} is not a drawn cell")
    if int(count) not in COUNTS:
        raise StrapError(f"{name}: {count} drivers; a strap takes {', '.join(map(str, COUNTS))}")
    return Design(name, STRAPS[strap], cell, kind, int(count))


def release_designs(cells):
    return tuple(f"{strap}_{cell}_x{count}" for strap in STRAPS for cell in cells for count in COUNTS)
