import re
from pathlib import Path

import numpy as np
import pytest

from umbrellabus import characterise, kit

from support import near, simulate

pytestmark = pytest.mark.spice

ROOT = Path(__file__).resolve().parents[1]
CELL = "ub_einvn_close_1"
NETLIST = ROOT / "cells" / f"{CELL}.spice"
CORNER = "tt_025C_1v80"
RECORD = ROOT / "build" / "characterise" / f"plain-ci_{CORNER}.json"
PORTS = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
LIMIT = 0.03
LEAKAGE_LIMIT = 0.02
COMBINATIONAL_POINT = (2, 2)
ENABLE_POINT = (3, 7)
CAPACITANCE_RAMP = 5e-9
CAPACITANCE_SETTLE = 5e-9
ENERGY_SETTLE = 0.3e-9
ENERGY_SETTLE_PER_FARAD = 150e-12 / 1e-15


@pytest.fixture(scope="module")
def corner():
    return kit.corner(CORNER)


@pytest.fixture(scope="module")
def header(corner):
    return kit.header_for(kit.open_kit(), corner)


@pytest.fixture(scope="module")
def models():
    return "\n".join(kit.model_lines(kit.open_kit(), "tt"))


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"missing {NETLIST.relative_to(ROOT)}: run `umbrellabus netlist` first")
    subcircuit = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", NETLIST.read_text(), re.MULTILINE | re.IGNORECASE)
    if subcircuit is None:
        pytest.fail(f"{NETLIST.relative_to(ROOT)} holds no subcircuit {CELL}")
    assert subcircuit.group(1).split() == PORTS, f"{CELL} ports are {subcircuit.group(1)}, the decks expect {PORTS}"
    return NETLIST


@pytest.fixture(scope="module")
def model():
    if not RECORD.is_file():
        pytest.fail(f"missing {RECORD.relative_to(ROOT)}: run `umbrellabus characterise --set plain-ci` first")
    record = characterise.restore(RECORD)
    if CELL not in record:
        pytest.fail(f"{RECORD.relative_to(ROOT)} holds no model of {CELL}")
    return record[CELL]


# record lookups

def arc(model, related, timing_type):
    found = [entry for entry in model.arcs if entry.related_pin == related and entry.timing_type == timing_type]
    assert len(found) == 1, f"{CELL} has {len(found)} {timing_type} arcs from {related}"
    return found[0]


def point(entry, name, header, slew_index, load_index):
    table = entry.tables[name]
    return (table.slews[slew_index] * header.time_scale, table.loads[load_index] * header.capacitance_scale,
            table.values[slew_index][load_index] * header.time_scale)


def energy_point(entry, name, header, slew_index, load_index):
    table = entry.energy[name]
    return (table.slews[slew_index] * header.time_scale, table.loads[load_index] * header.capacitance_scale,
            table.values[slew_index][load_index] * header.energy_scale)


def counted(model, header, output_edge):
    # OpenSTA counts the upper bound of the edge's range under max analysis
    return max(model.capacitance["Z"][f"{output_edge}_capacitance_range"]) * header.capacitance_scale


def z_capacitance(model, header, output_edge, a_high):
    z = model.capacitance["Z"]
    if model.bias["Z"] not in ("TE_B disabling, A low", "TE_B disabling, A high"):
        pytest.fail(f"the record's Z bias '{model.bias['Z']}' names no A level")
    worst_high = model.bias["Z"].endswith("A high")
    written = z[f"{output_edge}_capacitance"]
    low, high = z[f"{output_edge}_capacitance_range"]
    other = high if written == low else low
    return (written if a_high == worst_high else other) * header.capacitance_scale


# deck, run and measurement

def ramp_time(header, slew, rising):
    edge = "rise" if rising else "fall"
    lower = header.fraction(f"slew_lower_threshold_pct_{edge}")
    upper = header.fraction(f"slew_upper_threshold_pct_{edge}")
    return slew * header.slew_derate / (upper - lower)


def energy_window(ramp, load):
    # VPWR still draws tens of nanoamperes long after Z settles, so the window is the characteriser's own, from the
    # start of the input edge to the start of the next at drive 1
    return 3 * ramp + ENERGY_SETTLE + ENERGY_SETTLE_PER_FARAD * load


def deck(title, models, corner, body, control):
    return "\n".join([title, models, f".include {NETLIST}", f".temp {corner.temp:g}", f"vpower vdd 0 {corner.vdd}",
                      *body, f"xdriver a te_b 0 0 vdd vdd z {CELL}", ".control", "set num_threads=1",
                      "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""])


def first_crossing(time, wave, level, rising, after=0.0):
    for k in range(len(wave) - 1):
        if time[k + 1] <= after:
            continue
        before, later = wave[k], wave[k + 1]
        if (rising and before < level <= later) or (not rising and before > level >= later):
            return time[k] + (level - before) / (later - before) * (time[k + 1] - time[k])
    pytest.fail(f"the waveform never crosses {level:.4g} V {'rising' if rising else 'falling'}")


def delay_and_slew(header, vdd, time, stimulus, z, input_rising, output_rising, start):
    input_edge = "rise" if input_rising else "fall"
    output_edge = "rise" if output_rising else "fall"
    trigger = first_crossing(time, stimulus, header.fraction(f"input_threshold_pct_{input_edge}") * vdd,
                             input_rising, start)
    target = first_crossing(time, z, header.fraction(f"output_threshold_pct_{output_edge}") * vdd, output_rising, start)
    lower = header.fraction(f"slew_lower_threshold_pct_{output_edge}") * vdd
    upper = header.fraction(f"slew_upper_threshold_pct_{output_edge}") * vdd
    first, last = (lower, upper) if output_rising else (upper, lower)
    slew_start = first_crossing(time, z, first, output_rising, start)
    slew_end = first_crossing(time, z, last, output_rising, slew_start)
    return target - trigger, (slew_end - slew_start) / header.slew_derate


def report(figure, hand, recorded, unit, scale):
    print(f"\n{CELL} {figure}: hand-built {hand * scale:.5g} {unit}, record {recorded * scale:.5g} {unit}, "
          f"difference {100 * (hand - recorded) / recorded:+.2f} percent")


# A to Z

@pytest.mark.parametrize("a_rises", [True, False], ids=["a_rises", "a_falls"])
def test_a_to_z_delay_and_slew(models, corner, header, netlist, model, a_rises, tmp_path):
    vdd = corner.vdd
    z_rises = not a_rises
    edge, other = ("rise", "fall") if z_rises else ("fall", "rise")
    combinational = arc(model, "A", "combinational")
    slew, load, table_delay = point(combinational, f"cell_{edge}", header, *COMBINATIONAL_POINT)
    table_slew = point(combinational, f"{edge}_transition", header, *COMBINATIONAL_POINT)[2]
    other_delay = point(combinational, f"cell_{other}", header, *COMBINATIONAL_POINT)[2]
    other_slew = point(combinational, f"{other}_transition", header, *COMBINATIONAL_POINT)[2]
    external = load - counted(model, header, edge)
    assert external > 0, f"the load index {load * 1e15:.4g} fF lies below Z's own capacitance"

    start = 100e-12
    ramp = ramp_time(header, slew, a_rises)
    a_from, a_to = (0.0, vdd) if a_rises else (vdd, 0.0)
    text = deck(f"hand-built {CELL} A {'rises' if a_rises else 'falls'} with TE_B low", models, corner, [
        f"va a 0 pwl(0 {a_from} {start:.6e} {a_from} {start + ramp:.6e} {a_to})",
        "vte te_b 0 0",
        f"cexternal z 0 {external:.6e}",
    ], [
        f"tran 0.2p {start + 2 * ramp + 1e-9:.6e} 0 0.5p",
        "wrdata combinational.txt v(a) v(z)",
    ])
    data = simulate(tmp_path / "combinational", text, "combinational.txt")
    time, a, z = data[:, 0], data[:, 1], data[:, 2]
    assert abs(np.interp(start, time, z) - (0.0 if z_rises else vdd)) < 0.1 * vdd, "Z does not rest at its rail"
    delay, output_slew = delay_and_slew(header, vdd, time, a, z, a_rises, z_rises, start)

    report(f"A to Z cell_{edge} at {slew * 1e12:.4g} ps and {load * 1e15:.4g} fF", delay, table_delay, "ps", 1e12)
    report(f"A to Z {edge}_transition at the same point", output_slew, table_slew, "ps", 1e12)
    assert delay == near(table_delay, rel=LIMIT)
    assert output_slew == near(table_slew, rel=LIMIT)
    # the other edge's entries must lie well outside the bound, or the comparison could not show a swap
    assert abs(table_delay - other_delay) > 3 * LIMIT * table_delay
    assert abs(table_slew - other_slew) > 3 * LIMIT * table_slew


@pytest.mark.parametrize("a_rises", [True, False], ids=["a_rises", "a_falls"])
def test_a_to_z_internal_energy(models, corner, header, netlist, model, a_rises, tmp_path):
    vdd = corner.vdd
    z_rises = not a_rises
    edge, other = ("rise", "fall") if z_rises else ("fall", "rise")
    combinational = arc(model, "A", "combinational")
    slew, load, table_energy = energy_point(combinational, f"{edge}_power", header, *COMBINATIONAL_POINT)
    other_energy = energy_point(combinational, f"{other}_power", header, *COMBINATIONAL_POINT)[2]
    external = load - counted(model, header, edge)
    assert external > 0, f"the load index {load * 1e15:.4g} fF lies below Z's own capacitance"

    start = 100e-12
    ramp = ramp_time(header, slew, a_rises)
    stop = start + energy_window(ramp, load)
    a_from, a_to = (0.0, vdd) if a_rises else (vdd, 0.0)
    text = deck(f"hand-built {CELL} VPWR charge, A {'rises' if a_rises else 'falls'} with TE_B low", models, corner, [
        f"va a 0 pwl(0 {a_from} {start:.6e} {a_from} {start + ramp:.6e} {a_to})",
        "vte te_b 0 0",
        f"cexternal z 0 {external:.6e}",
    ], [
        # the default gmin of 1e-12 S lowers this energy by up to about 1 percent
        "option gmin=1e-15",
        f"tran 0.2p {stop:.6e} 0 0.5p",
        "wrdata energy.txt v(z) i(vpower)",
    ])
    data = simulate(tmp_path / "energy", text, "energy.txt")
    time, z, current = data[:, 0], data[:, 1], data[:, 2]
    z_from, z_to = (0.0, vdd) if z_rises else (vdd, 0.0)
    assert abs(np.interp(start, time, z) - z_from) < 0.1 * vdd, "Z does not rest at its rail"
    assert abs(z[-1] - z_to) < 0.01 * vdd, "Z has not settled at its new rail by the end of the window"

    # the supply's branch current is negative while it feeds the cell
    window = time >= start
    charge = -np.trapezoid(current[window], time[window])
    if z_rises:
        charge -= external * vdd
    energy = charge * vdd

    report(f"A to Z {edge}_power at {slew * 1e12:.4g} ps and {load * 1e15:.4g} fF", energy, table_energy, "fJ", 1e15)
    assert energy == near(table_energy, rel=LIMIT)
    assert abs(table_energy - other_energy) > 3 * LIMIT * table_energy


# enable

def test_enable_delay_and_slew_with_z_rising(models, corner, header, netlist, model, tmp_path):
    vdd = corner.vdd
    enable = arc(model, "TE_B", "three_state_enable")
    slew, load, table_delay = point(enable, "cell_rise", header, *ENABLE_POINT)
    table_slew = point(enable, "rise_transition", header, *ENABLE_POINT)[2]
    other_delay = point(enable, "cell_fall", header, *ENABLE_POINT)[2]
    other_slew = point(enable, "fall_transition", header, *ENABLE_POINT)[2]
    external = load - counted(model, header, "rise")
    assert external > 0, f"the load index {load * 1e15:.4g} fF lies below Z's own capacitance"

    # the driver holds Z low, turns off at 10 ps, A falls 10 ps later, and the 1 ohm hold switch that keeps Z
    # low opens 20 ps before TE_B starts to fall again, which is the reversed state of a close cell
    release = 300e-12
    start = release + 20e-12
    ramp = ramp_time(header, slew, False)
    fast = ramp_time(header, 10e-12, True)
    turn = 10e-12 + fast + 10e-12
    text = deck(f"hand-built {CELL} TE_B falls after A fell, Z released from 0 V", models, corner, [
        ".model holding sw vt=0.9 vh=0.05 ron=1 roff=1e15",
        f"va a 0 pwl(0 {vdd} {turn:.6e} {vdd} {turn + fast:.6e} 0)",
        f"vte te_b 0 pwl(0 0 10p 0 {10e-12 + fast:.6e} {vdd} {start:.6e} {vdd} {start + ramp:.6e} 0)",
        "vrail rail 0 0",
        f"vrelease release 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 1e-12:.6e} 0)",
        "shold z rail release 0 holding",
        f"cexternal z 0 {external:.6e}",
    ], [
        f"tran 0.5p {start + 2 * ramp + 1.5e-9:.6e} 0 1p",
        "wrdata enable.txt v(te_b) v(z)",
    ])
    data = simulate(tmp_path / "enable", text, "enable.txt")
    time, te_b, z = data[:, 0], data[:, 1], data[:, 2]
    assert abs(np.interp(start, time, z)) < 0.1 * vdd, "Z does not rest near 0 V at the enable edge"
    delay, output_slew = delay_and_slew(header, vdd, time, te_b, z, False, True, start)

    report(f"TE_B to Z three_state_enable cell_rise at {slew * 1e12:.4g} ps and {load * 1e15:.4g} fF",
           delay, table_delay, "ps", 1e12)
    report("TE_B to Z three_state_enable rise_transition at the same point", output_slew, table_slew, "ps", 1e12)
    assert delay == near(table_delay, rel=LIMIT)
    assert output_slew == near(table_slew, rel=LIMIT)
    assert abs(table_delay - other_delay) > 3 * LIMIT * table_delay
    assert abs(table_slew - other_slew) > 3 * LIMIT * table_slew


# capacitance

def capacitance(folder, models, corner, title, pin, bias):
    vdd = corner.vdd
    first = 100e-12
    fall_from = first + CAPACITANCE_RAMP + CAPACITANCE_SETTLE
    stop = fall_from + CAPACITANCE_RAMP + CAPACITANCE_SETTLE
    ramp = (f"pwl(0 0 {first:.6e} 0 {first + CAPACITANCE_RAMP:.6e} {vdd} {fall_from:.6e} {vdd} "
            f"{fall_from + CAPACITANCE_RAMP:.6e} 0)")
    text = deck(title, models, corner, [*bias, f"vpin {pin} 0 {ramp}"],
                [f"tran 5p {stop:.6e} 0 5p", "wrdata capacitance.txt i(vpin)"])
    data = simulate(folder, text, "capacitance.txt")
    time, current = data[:, 0], data[:, 1]

    # the source's branch current is negative while it charges the pin
    rising = (time >= first) & (time <= fall_from)
    falling = time >= fall_from
    rise = -np.trapezoid(current[rising], time[rising]) / vdd
    fall = np.trapezoid(current[falling], time[falling]) / vdd
    return rise, fall


@pytest.mark.parametrize("a_high", [False, True], ids=["a_low", "a_high"])
def test_off_state_z_capacitance(models, corner, header, netlist, model, a_high, tmp_path):
    vdd = corner.vdd
    a_level = vdd if a_high else 0.0
    rise, fall = capacitance(tmp_path / "z", models, corner, f"hand-built {CELL} Z off-state charge, A at {a_level} V",
                             "z", [f"va a 0 {a_level}", f"vte te_b 0 {vdd}"])

    recorded = z_capacitance(model, header, "rise", a_high)
    level = "high" if a_high else "low"
    report(f"Z rise capacitance with A {level} (rise_capacitance_range)", rise, recorded, "fF", 1e15)
    assert rise == near(recorded, rel=LIMIT)

    # the written capacitance is the larger edge at the A level that loads Z most
    if model.bias["Z"].endswith(f"A {level}"):
        written = model.capacitance["Z"]["capacitance"] * header.capacitance_scale
        report(f"Z capacitance with A {level}, the larger of {rise * 1e15:.5g} and {fall * 1e15:.5g} fF",
               max(rise, fall), written, "fF", 1e15)
        assert max(rise, fall) == near(written, rel=LIMIT)


def test_input_capacitance_of_te_b(models, corner, header, netlist, model, tmp_path):
    vdd = corner.vdd
    # A high makes the enabled output low, so Z held at 0 V draws no current while TE_B is low
    rise, fall = capacitance(tmp_path / "te_b", models, corner, f"hand-built {CELL} TE_B charge, A high, Z at 0 V",
                             "te_b", [f"va a 0 {vdd}", "vz z 0 0"])

    recorded = model.capacitance["TE_B"]
    for edge, hand in (("rise", rise), ("fall", fall)):
        written = recorded[f"{edge}_capacitance"] * header.capacitance_scale
        report(f"TE_B {edge}_capacitance", hand, written, "fF", 1e15)
        assert hand == near(written, rel=LIMIT)


# leakage

def test_disabled_leakage_with_a_low_and_z_low(models, corner, header, netlist, model, tmp_path):
    vdd = corner.vdd
    text = deck(f"hand-built {CELL} leakage, A low, TE_B high, Z held at 0 V", models, corner, [
        "va a 0 0",
        f"vte te_b 0 {vdd}",
        "vz z 0 0",
    ], [
        "option abstol=1e-16",
        "option gmin=1e-15",
        "op",
        "wrdata leakage.txt i(vpower)",
    ])
    data = simulate(tmp_path / "leakage", text, "leakage.txt", rows=1)
    # the supply's branch current is negative while it feeds the cell
    power = -data[0, -1] * vdd
    states = model.leakage["states"]
    recorded = states["off_a0_z0"] * header.leakage_scale
    other = states["off_a0_z1"] * header.leakage_scale

    report("leakage of state off_a0_z0", power, recorded, "pW", 1e12)
    assert power == near(recorded, rel=LEAKAGE_LIMIT)
    # the state with Z high must lie well outside the bound, or the comparison could not show swapped Z levels
    assert abs(other - recorded) > 3 * LEAKAGE_LIMIT * recorded
