import shutil
import subprocess
from pathlib import Path

import pytest

from umbrellabus import verilog
from umbrellabus.characterise import Arc, CellModel, Table
from umbrellabus.verilog import VerilogError

ROOT = Path(__file__).resolve().parents[1]
PINS = {"combinational": "A", "three_state_enable": "TE_B", "three_state_disable": "TE_B"}
NAMES = {"combinational": ("cell_rise", "cell_fall"), "three_state_enable": ("cell_rise", "cell_fall"),
         "three_state_disable": ("cell_rise", "cell_fall")}


def table(values):
    # three slews and three loads, every entry different
    return Table([0.01, 0.1, 1.0], [0.002, 0.01, 0.05], values)


SLOW = table([[0.20, 0.30, 0.60], [0.25, 0.35, 0.65], [0.40, 0.50, 0.80]])
FAST = table([[0.10, 0.15, 0.30], [0.12, 0.18, 0.33], [0.20, 0.26, 0.45]])


def model(corner, values=SLOW, **tables):
    arcs = []
    for timing_type, pin in PINS.items():
        found = {name: tables.get(f"{timing_type}__{name}", values) for name in NAMES[timing_type]}
        arcs.append(Arc(pin, timing_type, "negative_unate", found))
    return CellModel("ub_einvn_close_1", corner, 0.0, "(!A)", "(!TE_B)", "TE_B", {}, {}, {}, arcs)


def test_entry_is_the_fastest_slew_at_the_middle_load():
    assert verilog.entry(SLOW) == 0.30
    paths = verilog.path_delays(model("ss"), [model("tt")])
    assert paths["A"] == {"01": 0.30, "10": 0.30}
    assert set(paths["TE_B"]) == set(verilog.SIX)


@pytest.mark.parametrize("source, other, expected", [
    # the slow entry 0.30 lies inside the fast table's range of 0.10 to 0.45, so it stays
    (SLOW, FAST, 0.30),
    # the fast entry 0.15 lies under the slow table's least entry of 0.20, so it moves up to it
    (FAST, SLOW, 0.20),
])
def test_delay_moves_into_every_corners_range(source, other, expected):
    paths = verilog.path_delays(model("one", source), [model("two", other)])
    assert paths["A"]["01"] == pytest.approx(expected)


def test_delay_moves_down_to_the_top_of_a_lower_range():
    low = table([[0.01, 0.02, 0.05], [0.005, 0.012, 0.04], [-0.2, -0.1, 0.03]])
    high = table([[0.04, 0.06, 0.09], [0.02, 0.03, 0.08], [-0.1, 0.01, 0.07]])
    paths = verilog.path_delays(model("ss", high), [model("tt", low)])
    assert paths["A"]["01"] == pytest.approx(0.05)
    paths = verilog.path_delays(model("tt", low), [model("ss", high)])
    assert paths["A"]["01"] == pytest.approx(0.02)


def test_negative_entry_takes_the_top_of_the_common_range():
    negative = table([[-0.01, -0.02, 0.03], [-0.05, -0.06, -0.02], [-0.3, -0.2, -0.1]])
    paths = verilog.path_delays(model("tt", three_state_disable__cell_fall=negative), [])
    assert paths["TE_B"]["1z"] == pytest.approx(0.03)


def test_no_positive_common_range():
    negative = table([[-0.01, -0.02, -0.03], [-0.05, -0.06, -0.02], [-0.3, -0.2, -0.1]])
    with pytest.raises(VerilogError, match="no positive range"):
        verilog.path_delays(model("tt", three_state_disable__cell_fall=negative), [])
    apart = table([[2.0, 2.1, 2.2], [2.3, 2.4, 2.5], [2.6, 2.7, 2.8]])
    with pytest.raises(VerilogError, match="no positive range"):
        verilog.path_delays(model("ss", apart), [model("tt", FAST)])


def test_bound_survives_the_printed_precision():
    edge = table([[0.1, 0.2, 0.30000000049], [0.2, 0.3, 0.4], [0.3, 0.4, 0.5]])
    paths = verilog.path_delays(model("ss", SLOW), [model("tt", edge)])
    assert paths["A"]["01"] == pytest.approx(0.30)


def test_refuses_mismatched_models():
    other = model("tt")
    other.arcs[0] = Arc("TE_B", "combinational", "negative_unate", other.arcs[0].tables)
    with pytest.raises(VerilogError, match="starts at A"):
        verilog.path_delays(model("ss"), [other])
    twice = model("ss")
    twice.arcs.append(twice.arcs[0])
    with pytest.raises(VerilogError, match="2 combinational arcs"):
        verilog.path_delays(twice, [])
    missing = model("ss")
    del missing.arcs[1].tables["cell_fall"]
    with pytest.raises(VerilogError, match="no cell_fall table"):
        verilog.path_delays(missing, [])


def test_timed_model_compiles(tmp_path):
    text = (ROOT / "cells" / "ub_einvn_close_1.v").read_text()
    paths = verilog.path_delays(model("ss"), [model("tt", FAST)])
    timed = verilog.timed(text, "ub_einvn_close_1", paths, "a test")
    assert timed.splitlines()[1] == verilog.TIMESCALE
    assert "        (A => Z) = (0.3, 0.3);" in timed
    assert timed.rstrip().endswith("endspecify\nendmodule")
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the PATH")
    source = tmp_path / "ub_einvn_close_1.v"
    source.write_text(timed)
    done = subprocess.run(["iverilog", "-o", str(tmp_path / "model"), str(source)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_timed_refuses_other_models():
    text = (ROOT / "cells" / "ub_einvn_close_1.v").read_text()
    paths = verilog.path_delays(model("ss"), [])
    with pytest.raises(VerilogError, match="no module ub_einvn_far_1"):
        verilog.timed(text, "ub_einvn_far_1", paths, "a test")
    timed = verilog.timed(text, "ub_einvn_close_1", paths, "a test")
    with pytest.raises(VerilogError, match="holds a specify block"):
        verilog.timed(timed, "ub_einvn_close_1", paths, "a test")
    with pytest.raises(VerilogError, match="delays 01"):
        verilog.specify({"A": {"01": 0.1}})
