import os
import shutil
import subprocess

import numpy as np
import pytest

from umbrellabus import kit


def near(expected, rel=1e-9):
    # pytest.approx also allows 1e-12 absolute by default, which is more than a femtofarad or a picosecond
    return pytest.approx(expected, rel=rel, abs=0)


def made_up_header(slew_derate=1.0, vdd=1.8):
    thresholds = {name: 50.0 for name in kit.THRESHOLDS}
    thresholds.update({name: 20.0 for name in kit.THRESHOLDS if "lower" in name})
    thresholds.update({name: 80.0 for name in kit.THRESHOLDS if "upper" in name})
    units = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1nW",
             "pulling_resistance_unit": "1kohm"}
    return kit.Header(thresholds, slew_derate, units, (1.0, "pf"), 1.0, vdd, 25.0, "made up")


def made_up_liberty(cells="", time="ns", capacitance="ff"):
    # a library header with the kit's thresholds and the given units, closed after the cells
    return f"""library (made_up) {{
  time_unit : "1{time}";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, {capacitance});
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
{cells}}}
"""


def simulate(folder, text, output, rows=101):
    # one hand-written deck in its own folder, its wrdata file read back with numpy
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hand.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert (folder / output).is_file(), log[-2000:]
    data = np.loadtxt(folder / output, skiprows=1, ndmin=2)
    assert data.shape[0] >= rows, f"{output} holds {data.shape[0]} rows, fewer than {rows}"
    return data


def strap_case(name="m1_200_ub_einvn_close_1_x1"):
    # the plan of a strap design on the committed cell LEF, and where Magic's extraction of it is committed, its
    # network cut at the outlines
    from pathlib import Path

    from umbrellabus.straps import extract, layout, stage
    from umbrellabus.straps.designs import RECEIVER, design

    cases = Path(__file__).resolve().parent / "cases" / "straps"
    driver = layout.read_macro(cases / "ub_einvn_close_1.lef", "ub_einvn_close_1")
    receiver = layout.read_macro(stage.kit_lef(), RECEIVER)
    plan = layout.plan(design(name), driver, receiver)
    folder = cases / name
    if not folder.is_dir():
        return plan, None
    flat = extract.read_flat(folder / "flat.ext", folder / "flat.res.ext", folder / "flat.spice")
    return plan, extract.cut(flat, stage.outlines(plan, driver, receiver), 0.0)


def ramp_crossing(level, ramp, tau):
    # the time at which one pole of time constant tau, driven by a ramp of length T from 0 to 1, reaches a level:
    # (t - tau (1 - exp(-t / tau))) / T on the ramp, 1 - tau / T (exp(T / tau) - 1) exp(-t / tau) after it
    def level_at(time):
        if time <= ramp:
            return (time - tau * (1 - np.exp(-time / tau))) / ramp
        return 1 - tau / ramp * (np.exp(ramp / tau) - 1) * np.exp(-time / tau)

    low, high = 0.0, ramp + 20 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if level_at(middle) < level else (low, middle)
    return low


def rc_line(pieces, resistance, capacitance, driver="d1:Z", far="r:A"):
    # a uniform line from the driver pin to a far pin in equal pieces, half a piece's capacitance at each end
    from umbrellabus.straps.spef import Net

    names = [driver] + [f"bus:{index}" for index in range(1, pieces)] + [far]
    resistors = [(first, second, resistance / pieces) for first, second in zip(names, names[1:])]
    capacitors = [(name, capacitance / pieces * (0.5 if name in (driver, far) else 1.0)) for name in names]
    return Net("bus", pins={driver: "O", far: "I"}, capacitors=capacitors, resistors=resistors)
