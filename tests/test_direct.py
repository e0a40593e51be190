from pathlib import Path

import numpy as np
import pytest

from umbrellabus import cells as cellsmod
from umbrellabus import characterise as ch
from umbrellabus import direct
from umbrellabus import kit as kitmod
from umbrellabus.direct import DirectError

from support import made_up_header, near

VDD = 1.8
PICO = 1e-12
EINVN = "sky130_fd_sc_hd__einvn_1"



def setup(slew_derate=1.0):
    header = made_up_header(slew_derate, VDD)
    return ch.Setup(kitmod.Kit("sky130A", Path("nokit")), kitmod.corner("tt_025C_1v80"), header, [])


def einvn():
    return cellsmod.Cell(EINVN, cellsmod.FUNCTIONS["einvn"], "einvn", 1, "far", Path(f"{EINVN}.spice"),
                         ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"))


def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0.0, 1.0)


# crossings

TIME = np.linspace(0.0, 1e-9, 101)


def test_crossing_rising_interpolates():
    wave = ramp(TIME, 0.1e-9, 0.5e-9, 0.0, VDD)
    # 0.333 V lies between samples
    assert direct.crossing(TIME, wave, 0.333, True) == near(0.1e-9 + 0.5e-9 * 0.333 / VDD, rel=1e-12)
    assert direct.crossing(TIME, wave, 0.9, True) == near(0.35e-9, rel=1e-12)


def test_crossing_falling_interpolates():
    wave = ramp(TIME, 0.2e-9, 0.4e-9, VDD, 0.0)
    assert direct.crossing(TIME, wave, 1.234, False) == near(0.2e-9 + 0.4e-9 * (VDD - 1.234) / VDD,
                                                                       rel=1e-12)


def test_crossing_coarse_samples():
    time = np.array([0.0, 1.0, 3.0])
    wave = np.array([0.0, 0.4, 1.2])
    assert direct.crossing(time, wave, 0.8, True) == near(2.0, rel=1e-12)


def test_crossing_after():
    # rises at 0.1 to 0.2 ns, falls at 0.4 to 0.5 ns, rises again at 0.7 to 0.8 ns
    wave = (ramp(TIME, 0.1e-9, 0.1e-9, 0.0, VDD) - ramp(TIME, 0.4e-9, 0.1e-9, 0.0, VDD)
            + ramp(TIME, 0.7e-9, 0.1e-9, 0.0, VDD))
    assert direct.crossing(TIME, wave, 0.9, True) == near(0.15e-9)
    assert direct.crossing(TIME, wave, 0.9, True, after=0.3e-9) == near(0.75e-9)
    assert direct.crossing(TIME, wave, 0.9, False, after=0.3e-9) == near(0.45e-9)
    with pytest.raises(DirectError):
        direct.crossing(TIME, wave, 0.9, False, after=0.6e-9)


def test_crossing_last():
    # falls at 0.2 to 0.3 ns, rises at 0.4 to 0.5 ns, falls again at 0.7 to 0.8 ns
    wave = (ramp(TIME, 0.2e-9, 0.1e-9, VDD, 0.0) + ramp(TIME, 0.4e-9, 0.1e-9, 0.0, VDD)
            - ramp(TIME, 0.7e-9, 0.1e-9, 0.0, VDD))
    assert direct.crossing(TIME, wave, 0.9, False) == near(0.25e-9)
    assert direct.crossing(TIME, wave, 0.9, False, last=True) == near(0.75e-9)
    assert direct.crossing(TIME, wave, 0.9, True, last=True) == near(0.45e-9)

    # a single crossing is both the first and the last
    single = ramp(TIME, 0.1e-9, 0.5e-9, VDD, 0.0)
    assert direct.crossing(TIME, single, 0.9, False, last=True) == direct.crossing(TIME, single, 0.9, False)
    with pytest.raises(DirectError, match="never crosses"):
        direct.crossing(TIME, single, 0.9, True, last=True)


def test_crossing_wrong_direction_fails():
    wave = ramp(TIME, 0.1e-9, 0.5e-9, VDD, 0.0)
    with pytest.raises(DirectError, match="never crosses 0.9 V rising"):
        direct.crossing(TIME, wave, 0.9, True)


def test_crossing_short_of_level_fails():
    wave = ramp(TIME, 0.1e-9, 0.5e-9, 0.0, 0.85)
    with pytest.raises(DirectError, match="never crosses"):
        direct.crossing(TIME, wave, 0.9, True)


# waveform files

def waveform_text(rows):
    lines = ["time v(a) v(te_b) v(z)"]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def good_rows(count=40):
    time = np.linspace(0.0, 1e-9, count)
    return np.column_stack([time, ramp(time, 0.1e-9, 0.2e-9, 0.0, VDD), np.zeros(count),
                            ramp(time, 0.2e-9, 0.3e-9, VDD, 0.0)])


def test_read_waveform(tmp_path):
    path = tmp_path / "point0.txt"
    rows = good_rows()
    path.write_text(waveform_text(rows))
    table = direct.read_waveform(path)
    assert table.shape == (40, 4)
    assert table == near(rows, rel=1e-6)


def test_read_waveform_garbled(tmp_path):
    path = tmp_path / "point0.txt"
    text = waveform_text(good_rows()).splitlines()
    text[12] = text[12].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(DirectError, match="cannot read"):
        direct.read_waveform(path)


def test_read_waveform_missing(tmp_path):
    with pytest.raises(DirectError, match="no waveform"):
        direct.read_waveform(tmp_path / "point0.txt")


def test_read_waveform_short(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text(waveform_text(good_rows(9)))
    with pytest.raises(DirectError, match="no usable waveform"):
        direct.read_waveform(path)


def test_read_waveform_wrong_columns(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text(waveform_text(good_rows()[:, :3]))
    with pytest.raises(DirectError, match="no usable waveform"):
        direct.read_waveform(path)


def test_read_waveform_header_only(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text("time v(a) v(te_b) v(z)\n")
    with pytest.raises(DirectError, match="no usable waveform"):
        direct.read_waveform(path)


# measurement

MEASURE_TIME = np.linspace(0.0, 2e-9, 4001)


def test_measure_falling_output_from_a():
    time = MEASURE_TIME
    # A rises over 100 ps from the lead, Z falls over 150 ps from 120 ps
    a = ramp(time, direct.LEAD, 100e-12, 0.0, VDD)
    enable = np.zeros_like(time)
    z = ramp(time, 120e-12, 150e-12, VDD, 0.0)
    table = np.column_stack([time, a, enable, z])
    point = direct.Point(EINVN, "A", False, 60e-12, 1e-15)
    measured = direct.measure(setup(), einvn(), point, table)
    assert measured.delay == near((120 + 75 - 100) * PICO)
    assert measured.transition == near(0.6 * 150 * PICO)
    assert measured.start_level == near(VDD)


def test_measure_rising_output_from_enable():
    time = MEASURE_TIME
    # TE_B falls over 40 ps from the lead, Z rises over 250 ps from 80 ps
    a = np.zeros_like(time)
    enable = ramp(time, direct.LEAD, 40e-12, VDD, 0.0)
    z = ramp(time, 80e-12, 250e-12, 0.0, VDD)
    table = np.column_stack([time, a, enable, z])
    point = direct.Point(EINVN, "TE_B", True, 24e-12, 1e-15)
    measured = direct.measure(setup(), einvn(), point, table)
    assert measured.delay == near((80 + 125 - 70) * PICO)
    assert measured.transition == near(0.6 * 250 * PICO)
    assert measured.start_level == near(0.0)


def test_measure_divides_slew_by_derate():
    time = MEASURE_TIME
    a = ramp(time, direct.LEAD, 100e-12, VDD, 0.0)
    z = ramp(time, 120e-12, 150e-12, 0.0, VDD)
    table = np.column_stack([time, a, np.zeros_like(time), z])
    point = direct.Point(EINVN, "A", True, 60e-12, 1e-15)
    measured = direct.measure(setup(0.5), einvn(), point, table)
    assert measured.delay == near((120 + 75 - 100) * PICO)
    assert measured.transition == near(0.6 * 150 * PICO / 0.5)


def test_measure_output_never_moves():
    time = MEASURE_TIME
    a = ramp(time, direct.LEAD, 100e-12, 0.0, VDD)
    table = np.column_stack([time, a, np.zeros_like(time), np.full_like(time, VDD)])
    point = direct.Point(EINVN, "A", False, 60e-12, 1e-15)
    with pytest.raises(DirectError, match="never crosses"):
        direct.measure(setup(), einvn(), point, table)


def test_stimulus_unknown_pin():
    point = direct.Point(EINVN, "TE", True, 24e-12, 1e-15)
    with pytest.raises(DirectError, match="no arc from pin TE"):
        direct.stimulus(setup(), einvn(), point)
