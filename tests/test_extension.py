from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from umbrellabus import characterise as ch
from umbrellabus import kit, liberty, tables
from umbrellabus.sta import cell as sta
from umbrellabus.characterise import Arc, CellModel, Table

from support import made_up_header, near

CELL = "ub_einvn_close_1"
CORNER = "tt_025C_1v80"
NANO = 1e-9
PICO = 1e-12
RELATIVE = 1e-6

# library units of the made-up header are ns and pF, and OpenSTA holds them in single precision
SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.001, 0.004, 0.012, 0.04]
FIRST = LOADS[1]
LIGHT = 0.003

# the load slope grows with slew and falls with load, so no two intervals share a plane
BASE = [[0.031, 0.052, 0.094, 0.221],
        [0.047, 0.071, 0.118, 0.262],
        [0.102, 0.133, 0.191, 0.357]]
SHAPES = {"cell_rise": (1.0, 0.0), "cell_fall": (0.8, 0.011), "rise_transition": (1.3, 0.004),
          "fall_transition": (1.1, 0.007)}

# rise and fall count different capacitances on Z, so each edge gets its own port load
Z = {"capacitance": 0.0013, "rise_capacitance": 0.0012, "fall_capacitance": 0.0014,
     "rise_capacitance_range": [0.0011, 0.0012], "fall_capacitance_range": [0.0013, 0.0015]}
EDGES = {"Z1": ("rise", "cell_rise", "rise_transition"), "Z0": ("fall", "cell_fall", "fall_transition")}


def table(name):
    scale, offset = SHAPES[name]
    return Table(SLEWS, LOADS, [[round(scale * value + offset, 6) for value in row] for row in BASE])


def model():
    delay = {name: table(name) for name in liberty.DELAY_TABLES}
    domain = {"domain": {"first": FIRST * PICO, "first_index": FIRST, "factor": 1.6}}
    pin = {"capacitance": 0.0024, "rise_capacitance": 0.0022, "fall_capacitance": 0.0026}
    arcs = [Arc("A", "combinational", "negative_unate", delay),
            Arc("TE_B", "three_state_enable", "negative_unate", delay, checks=domain),
            Arc("TE_B", "three_state_disable", "positive_unate",
                {"cell_rise": table("cell_rise"), "cell_fall": table("cell_fall")})]
    return CellModel(CELL, CORNER, 6.256, "(!A)", "(TE_B)", "TE_B", {"A": pin, "TE_B": pin, "Z": Z}, {},
                     {"when": {"A&!TE_B": 0.0345, "!A&!TE_B": 0.0123}}, arcs)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    setup = ch.Setup(kit.Kit("sky130A", Path("nokit")), kit.corner(CORNER), made_up_header(), [])
    return liberty.write(tmp_path_factory.mktemp("extension") / "close.lib", "close", setup, [model()])


@pytest.fixture(scope="module")
def written(library):
    # the enable arc's tables as OpenSTA reads them, after the cut and the seven-digit rounding
    cell = parse_liberty(library.read_text()).get_groups("cell", CELL)[0]
    timings = [group for group in cell.get_groups("pin", "Z")[0].get_groups("timing")
               if str(group["timing_type"]).strip('"') == "three_state_enable"]
    assert len(timings) == 1
    found = {}
    for name in liberty.DELAY_TABLES:
        group = timings[0].get_groups(name)[0]
        found[name] = (group.get_array("index_1")[0], group.get_array("index_2")[0], group.get_array("values"))

    # cut at the first index, every corner apart and every interval twisted
    for slews, loads, values in found.values():
        assert slews.tolist() == SLEWS
        assert loads.tolist() == LOADS[1:]
        assert len(np.unique(values)) == values.size
        twist = values[:-1, :-1] - values[:-1, 1:] - values[1:, :-1] + values[1:, 1:]
        assert np.all(np.abs(twist) > 1e-3)
    return found


def lookup(library, folder, slew, load, to_edge):
    own = ch.counted_capacitance(Z, EDGES[to_edge][0])
    report = sta.report_dcalc(library, CELL, "TE_B", slew * NANO, (load - own) * PICO, folder, "max")
    arc = report.arc("TE_B", to_edge)
    assert arc.role == "tristate enable"
    assert arc.load == near(load * PICO, rel=RELATIVE)
    for shown in (arc.delay, arc.slew):
        assert shown.axes == (("input_net_transition", near(slew * NANO, rel=RELATIVE)),
                              ("total_output_net_capacitance", near(load * PICO, rel=RELATIVE)))
    return arc


def extended(written, name, slew, load):
    slews, loads, values = written[name]
    return tables.bilinear(slews, loads, values, slew, load)


POINTS = {
    "light load": (0.05, LIGHT, 0),
    "light load in the last slew interval": (0.3, LIGHT, 1),
    "inside the table": (0.07, 0.007, 0),
}


@pytest.mark.parametrize("to_edge", EDGES)
@pytest.mark.parametrize("slew, load, row", POINTS.values(), ids=POINTS.keys())
def test_opensta_matches_bilinear(library, written, tmp_path, slew, load, row, to_edge):
    arc = lookup(library, tmp_path, slew, load, to_edge)
    for name, shown in zip(EDGES[to_edge][1:], (arc.delay, arc.slew)):
        slews, loads, _ = written[name]

        # the end interval of each axis, as tables.bilinear picks it
        assert shown.index == ((near(slews[row] * NANO, rel=RELATIVE), near(slews[row + 1] * NANO, rel=RELATIVE)),
                               (near(loads[0] * PICO, rel=RELATIVE), near(loads[1] * PICO, rel=RELATIVE)))
        assert shown.table_value == near(extended(written, name, slew, load) * NANO, rel=RELATIVE)


@pytest.mark.parametrize("to_edge", EDGES)
def test_half_the_first_index_follows_the_first_interval(library, written, tmp_path, to_edge):
    slew, load = SLEWS[1], FIRST / 2
    arc = lookup(library, tmp_path, slew, load, to_edge)
    for name, shown in zip(EDGES[to_edge][1:], (arc.delay, arc.slew)):
        _, loads, values = written[name]
        first, second = values[1, 0], values[1, 1]
        line = first + (load - loads[0]) * (second - first) / (loads[1] - loads[0])
        assert shown.table_value == near(line * NANO, rel=RELATIVE)

        # neither a clamp at the first value nor the column below the first index
        dropped = tables.bilinear(SLEWS, LOADS, table(name).values, slew, load)
        assert shown.table_value != pytest.approx(first * NANO, rel=0.05, abs=0)
        assert shown.table_value != pytest.approx(dropped * NANO, rel=0.05, abs=0)
