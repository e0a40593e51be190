from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from umbrellabus import kit

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__einvn_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "build" / "lib" / "tt_025C_1v80" / f"{CELL}.lib"
RAMP = 5e-9
SETTLE = 5e-9


def built():
    missing = [path for path in (NETLIST, LIBERTY) if not path.is_file()]
    if missing:
        pytest.fail(f"{missing[0]} is missing; run `make kit` first")


def z_pin():
    library = parse_liberty(LIBERTY.read_text())
    cell = library.get_groups("cell")[0]
    return cell.get_groups("pin", "Z")[0]


def rising_charge(tmp_path, a_level):
    models = "\n".join(kit.model_lines(kit.open_kit(), "tt"))
    deck = f"""off-state Z charge of {CELL}, A at {a_level} V
{models}
.include {NETLIST}
.temp 25
vdd vdd 0 1.8
va a 0 {a_level}
vte te_b 0 1.8
vz z 0 pwl(0 0 1n 0 {1e-9 + RAMP:.4e} 1.8)
xdut a te_b 0 0 vdd vdd z {CELL}
.control
set num_threads=1
set wr_singlescale
tran 10p {1e-9 + RAMP + SETTLE:.4e} 0 10p
wrdata charge.txt i(vz)
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    import subprocess
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    data = np.loadtxt(tmp_path / "charge.txt")
    time, current = data[:, 0], data[:, 1]
    window = time >= 1e-9
    # the source's branch current is negative while it charges the pin
    return -np.trapezoid(current[window], time[window])


@pytest.mark.spice
@pytest.mark.parametrize("a_level", [0.0, 1.8])
def test_off_state_capacitance_against_second_simulation(tmp_path, a_level):
    built()
    low, high = (float(value) for value in z_pin().get_attributes("rise_capacitance_range")[0])
    measured = rising_charge(tmp_path, a_level) / 1.8 / 1e-12
    print(f"A at {a_level} V: hand deck {measured * 1000:.4f} fF, Liberty range {low * 1000:.4f} to {high * 1000:.4f} fF")
    written = high if a_level == 0.0 else low
    assert measured == pytest.approx(written, rel=0.03)


@pytest.mark.spice
def test_written_capacitance_is_the_larger_level():
    built()
    pin = z_pin()
    low, high = (float(value) for value in pin.get_attributes("rise_capacitance_range")[0])
    assert float(pin["capacitance"]) == pytest.approx(high, rel=1e-6)
    assert high > low
