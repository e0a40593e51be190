import re
from dataclasses import dataclass

from . import cell as sta
from .cell import NUMBER, StaError

EDGES = {"^": "rise", "v": "fall"}
START = re.compile(r"^Startpoint: (\S+) \(input port\)$")
FINISH = re.compile(r"^Endpoint: (\S+) \(output port\)$")
GROUP = re.compile(r"^Path Group: unconstrained$")
TYPE = re.compile(r"^Path Type: (max|min)$")
COLUMNS = re.compile(r"^\s+Slew\s+Delay\s+Time\s+Description$")
RULE = re.compile(r"^-{20,}$")
EXTERNAL = re.compile(rf"^\s+({NUMBER})\s+({NUMBER}) ([\^v]) input external delay$")
POINT = re.compile(rf"^\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) ([\^v]) (\S+) \((\S+)\)$")
ARRIVAL = re.compile(rf"^\s+({NUMBER})\s+data arrival time$")
UNCONSTRAINED = re.compile(r"^\(Path is unconstrained\)$")


@dataclass(frozen=True)
class Point:
    pin: str
    edge: str
    slew: float
    delay: float
    time: float


@dataclass(frozen=True)
class Path:
    start: str
    finish: str
    analysis: str
    points: tuple
    arrival: float

    def point(self, pin):
        found = [point for point in self.points if point.pin == pin]
        if len(found) != 1:
            raise StaError(f"report_checks shows the pin {pin} {len(found)} times on the {self.analysis} path")
        return found[0]


def read(lines, unit, analysis="max"):
    # one unconstrained path of report_checks with the slew column, from an input port to an output port
    cursor = sta._Cursor(lines, 0, len(lines))
    cursor.skip_blank()
    start = cursor.take(START, "'Startpoint: PORT (input port)'").group(1)
    finish = cursor.take(FINISH, "'Endpoint: PORT (output port)'").group(1)
    cursor.take(GROUP, "'Path Group: unconstrained'")
    shown = cursor.take(TYPE, "'Path Type: '").group(1)
    if shown != analysis:
        raise cursor.error(f"the path is of type {shown}, not {analysis}")
    cursor.skip_blank()
    cursor.take(COLUMNS, "the column titles Slew Delay Time Description")
    cursor.take(RULE, "the dashed line")
    external = cursor.take(EXTERNAL, "the input external delay")
    if float(external.group(1)) or float(external.group(2)):
        raise cursor.error("the input external delay is not 0")
    points = []
    while found := cursor.maybe(POINT):
        slew, delay, time, edge, pin, _ = found.groups()
        points.append(Point(pin, EDGES[edge], float(slew) * unit.time_scale, float(delay) * unit.time_scale,
                            float(time) * unit.time_scale))
    arrival = float(cursor.take(ARRIVAL, "the data arrival time").group(1)) * unit.time_scale
    cursor.take(RULE, "the dashed line")
    cursor.take(UNCONSTRAINED, "'(Path is unconstrained)'")
    cursor.skip_blank()
    if not cursor.done():
        raise cursor.error("a line after the path")
    if not points or points[0].pin != start or points[-1].pin != finish:
        raise StaError(f"the {analysis} path does not run from the point {start} to the point {finish}")
    if points[-1].time != arrival:
        raise StaError(f"the {analysis} path ends at {points[-1].time} s but gives the arrival {arrival} s")
    return Path(start, finish, analysis, tuple(points), arrival)
