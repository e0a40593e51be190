from dataclasses import dataclass

from .designs import StrapError, design


@dataclass
class Pair:
    one: str
    eight: str
    wire_one: float
    wire_eight: float
    shapes_one: float
    shapes_eight: float

    @property
    def difference(self):
        return self.wire_eight - self.wire_one

    @property
    def stacks(self):
        return self.shapes_eight - self.shapes_one

    @property
    def passed(self):
        # the seven more drivers add their via stacks and nothing of their own wiring
        return 0 <= self.difference <= self.stacks


def verdict(pair, row):
    if pair.passed:
        return "pass"
    return "MISS" + (f" (listed, line {row.line})" if row is not None else "")


def pairs(names):
    found = {}
    for name in names:
        strap_design = design(name)
        if strap_design.count in (1, 8):
            found.setdefault((strap_design.strap.name, strap_design.cell), {})[strap_design.count] = name
    result = [(counts[1], counts[8]) for _, counts in sorted(found.items()) if set(counts) == {1, 8}]
    if not result:
        raise StrapError("no design with one driver has its eight-driver design in the set")
    return result


def key(pair):
    return f"strap-stacks:{pair.eight}"


def text(found, command, listed=None):
    if not found:
        raise StrapError("no pair to report")
    listed = listed or {}
    lines = [f"wire capacitance of eight drivers against one, and the seven more via stacks ({command})",
             f"{'one driver':30} {'wire fF':>8} {'eight drivers':30} {'wire fF':>8} {'more fF':>8} "
             f"{'stacks fF':>9} verdict"]
    for pair in found:
        lines.append(f"{pair.one:30} {pair.wire_one * 1e15:8.3f} {pair.eight:30} {pair.wire_eight * 1e15:8.3f} "
                     f"{pair.difference * 1e15:8.3f} {pair.stacks * 1e15:9.3f} {verdict(pair, listed.get(pair.eight))}")
    return "\n".join(lines)
