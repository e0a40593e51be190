from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from umbrellabus import kit

from support import near, simulate

pytestmark = pytest.mark.spice

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__einvn_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "build" / "lib" / "tt_025C_1v80" / f"{CELL}.lib"
VDD = 1.8
LIMIT = 0.03



def require(path):
    if not path.is_file():
        pytest.fail(f"missing {path.relative_to(ROOT)}: run `make kit` first")
    return path


@pytest.fixture(scope="module")
def models():
    sky130 = kit.open_kit()
    return "\n".join(kit.model_lines(sky130, "tt"))


@pytest.fixture(scope="module")
def cell():
    library = parse_liberty(require(LIBERTY).read_text())
    cells = [group for group in library.get_groups("cell") if group.args == [CELL]]
    assert len(cells) == 1
    return cells[0]


def timing(cell, related, timing_type):
    pin = cell.get_groups("pin", "Z")[0]
    found = [group for group in pin.get_groups("timing")
             if str(group["related_pin"]).strip('"') == related and str(group["timing_type"]) == timing_type]
    assert len(found) == 1, f"{CELL} has {len(found)} {timing_type} arcs from {related}"
    return found[0]


def table(group, name):
    tables = group.get_groups(name)
    assert len(tables) == 1, f"no {name} table"
    return (tables[0].get_array("index_1")[0], tables[0].get_array("index_2")[0], tables[0].get_array("values"))


def first_crossing(time, wave, level, rising):
    for k in range(len(wave) - 1):
        before, after = wave[k], wave[k + 1]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            return time[k] + (level - before) / (after - before) * (time[k + 1] - time[k])
    pytest.fail(f"the waveform never crosses {level} V {'rising' if rising else 'falling'}")


def test_enable_delay_at_grid_point(models, cell, tmp_path):
    slews, loads, rise_values = table(timing(cell, "TE_B", "three_state_enable"), "cell_rise")
    _, _, fall_values = table(timing(cell, "TE_B", "three_state_enable"), "cell_fall")
    z_capacitance = float(cell.get_groups("pin", "Z")[0]["capacitance"])
    slew = slews[1] * 1e-9
    external = (loads[2] - z_capacitance) * 1e-12
    table_rise = rise_values[1, 2] * 1e-9
    table_fall = fall_values[1, 2] * 1e-9

    # straight ramp whose 20 to 80 percent time is the slew
    ramp = slew / 0.6
    start = 100e-12
    deck = "\n".join([
        f"hand-built {CELL} TE_B falls with A low, Z rises",
        models,
        f".include {require(NETLIST)}",
        ".temp 25",
        f"vpower vdd 0 {VDD}",
        "va a 0 0",
        f"vte te_b 0 pwl(0 {VDD} {start:.6e} {VDD} {start + ramp:.6e} 0)",
        f"xdriver a te_b 0 0 vdd vdd z {CELL}",
        f"cexternal z 0 {external:.6e}",
        ".ic v(z)=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 0.2p 1.2n 0 0.5p",
        "wrdata enable.txt v(te_b) v(z)",
        ".endc",
        ".end",
        "",
    ])
    data = simulate(tmp_path / "enable", deck, "enable.txt")
    time, te_b, z = data[:, 0], data[:, 1], data[:, 2]
    assert abs(np.interp(start, time, z)) < 0.1 * VDD
    hand = first_crossing(time, z, VDD / 2, True) - first_crossing(time, te_b, VDD / 2, False)
    print(f"\nenable delay of {CELL} at slew {slew * 1e12:.4g} ps and external load {external * 1e15:.4g} fF: "
          f"hand-built {hand * 1e12:.2f} ps, Liberty cell_rise {table_rise * 1e12:.2f} ps, "
          f"cell_fall {table_fall * 1e12:.2f} ps")
    assert hand == near(table_rise, rel=LIMIT)
    # the other edge's table entry must lie well outside the bound, or the comparison could not show a swap
    assert abs(hand - table_fall) > 3 * LIMIT * table_fall


def test_input_capacitance_of_a(models, cell, tmp_path):
    liberty_rise = float(cell.get_groups("pin", "A")[0]["rise_capacitance"]) * 1e-12
    start, ramp, settle = 100e-12, 5e-9, 2e-9
    deck = "\n".join([
        f"hand-built {CELL} input capacitance of A, TE_B high, Z held at 0 V",
        models,
        f".include {require(NETLIST)}",
        ".temp 25",
        f"vpower vdd 0 {VDD}",
        f"va a 0 pwl(0 0 {start:.6e} 0 {start + ramp:.6e} {VDD})",
        f"vte te_b 0 {VDD}",
        "vz z 0 0",
        f"xdriver a te_b 0 0 vdd vdd z {CELL}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {start + ramp + settle:.6e} 0 5p",
        "wrdata capacitance.txt i(va)",
        ".endc",
        ".end",
        "",
    ])
    data = simulate(tmp_path / "capacitance", deck, "capacitance.txt")
    time, current = data[:, 0], data[:, 1]
    window = time >= start
    # the branch current of va is negative while it charges the pin
    charge = -np.trapezoid(current[window], time[window])
    hand = charge / VDD
    print(f"\ninput capacitance of {CELL} pin A, rising: hand-built {hand * 1e15:.4f} fF, "
          f"Liberty rise_capacitance {liberty_rise * 1e15:.4f} fF")
    assert hand == near(liberty_rise, rel=LIMIT)
