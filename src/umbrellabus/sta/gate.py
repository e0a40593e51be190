from dataclasses import dataclass

from ..straps.compare import Agreement
from .bus import BusError

# each arc of the timed path, the playback's measure for it, and its bound in percent and picoseconds
ARCS = {
    "driver_delay": ("z_delay", 5.0, 2.0),
    "driver_slew": ("z_transition", 5.0, 2.0),
    "wire_delay": ("wire_delay", 5.0, 2.0),
    "receiver_input_slew": ("receiver_input_transition", 5.0, 2.0),
    "receiver_delay": ("receiver_delay", 5.0, 2.0),
    "receiver_slew": ("receiver_transition", 5.0, 2.0),
    "arrival": ("arrival", 10.0, None),
}
# report_checks and report_dcalc print six digits of a nanosecond
PRINTED = 1.5e-15


@dataclass
class Row(Agreement):
    design: str
    corner: str
    driver: int
    level: str
    edge: str
    slew: float
    arc: str
    sta: float
    spice: float

    @property
    def pair(self):
        return self.sta, self.spice

    @property
    def limit_pct(self):
        return ARCS[self.arc][1]

    @property
    def limit_ps(self):
        return ARCS[self.arc][2]

    @property
    def passed(self):
        within_pct = abs(self.error_pct) <= self.limit_pct
        return within_pct or (self.limit_ps is not None and abs(self.error_ps) <= self.limit_ps)

    def share(self):
        shares = [abs(self.error_pct) / self.limit_pct]
        if self.limit_ps is not None:
            shares.append(abs(self.error_ps) / self.limit_ps)
        return min(shares)

    @property
    def key(self):
        return (f"playback:{self.design}/{self.corner}/d{self.driver}/{self.level}/{self.edge}/"
                f"{self.slew * 1e12:g}ps/{self.arc}")


def figures(report, edge):
    # OpenSTA's figure for each arc of one output edge, in seconds
    from_edge, driver = report.driver[edge]
    receiver_from, receiver = report.receiver[edge]
    if receiver_from != edge:
        raise BusError(f"the receiver's arc to a {edge} of X starts from a {receiver_from} of A")
    point = report.path.point
    z, at_receiver = point(_driver_pin(report)), point("r/A")
    for found, name in ((z, "the driver's Z"), (at_receiver, "the receiver's A"), (point("r/X"), "X")):
        if found.edge != edge:
            raise BusError(f"report_checks shows a {found.edge} at {name}, not a {edge}")
    # the path must carry the view's one driver: its delay is report_dcalc's, and so is the receiver's input slew
    if abs(z.delay - driver.delay) > PRINTED:
        raise BusError(f"report_checks gives the driver {z.delay * 1e12:.3f} ps, report_dcalc "
                       f"{driver.delay * 1e12:.3f} ps")
    if receiver.input_slew is None or abs(at_receiver.slew - receiver.input_slew) > PRINTED:
        raise BusError(f"the receiver's input slew in report_dcalc is not the slew that report_checks gives at "
                       f"its pin, {at_receiver.slew * 1e12:.3f} ps")
    return {
        "driver_delay": driver.delay,
        "driver_slew": driver.pin_slew if driver.pin_slew is not None else driver.slew,
        "wire_delay": at_receiver.delay,
        "receiver_input_slew": at_receiver.slew,
        "receiver_delay": receiver.delay,
        "receiver_slew": receiver.slew,
        "arrival": report.path.arrival,
    }


def _driver_pin(report):
    pins = [point.pin for point in report.path.points if point.pin.endswith("/Z")]
    if len(pins) != 1:
        raise BusError(f"report_checks shows {len(pins)} driver outputs on the path")
    return pins[0]


def rows(view, slew, sta_figures, measured):
    found = []
    for arc, (measure, _, _) in ARCS.items():
        if measure not in measured:
            raise BusError(f"{view.name}: the playback measured no {measure}")
        found.append(Row(view.design, view.corner, view.active, view.level, view.edge, slew, arc, sta_figures[arc],
                         measured[measure]))
    return found


def worst(found):
    # the row that uses the largest share of its bound, one for each arc
    result = {}
    for row in found:
        held = result.get(row.arc)
        if held is None or row.share() > held.share():
            result[row.arc] = row
    return result


def step_moves(coarse, fine):
    # a quarter of the step may move each figure by less than a tenth of its arc's bound
    moves = []
    for arc, (measure, limit_pct, limit_ps) in ARCS.items():
        before, after = coarse[measure], fine[measure]
        bound = limit_pct / 100 * abs(after)
        if limit_ps is not None:
            bound = max(bound, limit_ps * 1e-12)
        moves.append((arc, before, after, abs(before - after) < bound / 10))
    return moves
