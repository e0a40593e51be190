from pathlib import Path

import pytest

from umbrellabus.straps import techlef
from umbrellabus.straps.designs import StrapError
from umbrellabus.straps.layout import Shape

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "straps" / "sky130_fd_sc_hd__nom_trimmed.tlef"
PICO = 1e-12
FEMTO = 1e-15


def edited(tmp_path, old, new):
    text = FIXTURE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "edited.tlef"
    path.write_text(text.replace(old, new))
    return path


def test_coefficients_as_in_the_file():
    lef = techlef.read(FIXTURE)
    assert lef.routing("met1") == techlef.Routing("met1", 0.125, pytest.approx(25.7784e-6 * PICO),
                                                  pytest.approx(40.567e-6 * PICO))
    assert lef.routing("met2") == techlef.Routing("met2", 0.125, pytest.approx(16.9423e-6 * PICO),
                                                  pytest.approx(37.759e-6 * PICO))
    assert lef.cut("via").resistance == 4.50
    assert lef.cut("mcon").resistance == 9.30


def test_layer_without_edge_capacitance(tmp_path):
    lef = techlef.read(edited(tmp_path, "  EDGECAPACITANCE 37.759E-6 ;\n", ""))
    assert lef.routing("met1").edge == pytest.approx(40.567e-6 * PICO)
    with pytest.raises(StrapError, match="the technology LEF gives met2 no EDGECAPACITANCE"):
        lef.routing("met2")


def test_layer_absent_or_of_another_type():
    lef = techlef.read(FIXTURE)
    with pytest.raises(StrapError, match="no layer met3"):
        lef.routing("met3")
    with pytest.raises(StrapError, match="makes via a CUT layer"):
        lef.routing("via")


@pytest.mark.parametrize("new", ["", "  CAPACITANCE FEMTOFARADS 1 ;\n"])
def test_units_without_picofarads(tmp_path, new):
    path = edited(tmp_path, "  CAPACITANCE PICOFARADS 1 ;\n", new)
    with pytest.raises(StrapError, match="CAPACITANCE"):
        techlef.read(path)


@pytest.mark.parametrize("old, new, message", [
    ("EDGECAPACITANCE 37.759E-6 ;", "EDGECAPACITANCE abc ;", "abc, not a number"),
    ("END via\n", "", "LAYER via has no END"),
])
def test_garbled_file(tmp_path, old, new, message):
    with pytest.raises(StrapError, match=message):
        techlef.read(edited(tmp_path, old, new))


def test_missing_file(tmp_path):
    with pytest.raises(StrapError, match="cannot read"):
        techlef.read(tmp_path / "missing.tlef")


def test_unknown_magic_layer():
    with pytest.raises(StrapError, match="metal3"):
        techlef.capacitance([Shape("metal3", 0, 0, 1000, 140)], techlef.read(FIXTURE))


def test_overlapping_rectangles():
    # 2 by 1 and 2 by 1 sharing 1 by 0.5, outline walked edge by edge
    area, perimeter = techlef.measure([(0, 0, 2000, 1000), (1000, 500, 3000, 1500)])
    assert area == pytest.approx(2 + 2 - 0.5)
    assert perimeter == pytest.approx(2 + 0.5 + 1 + 1 + 2 + 0.5 + 1 + 1)


def test_abutting_rectangles():
    area, perimeter = techlef.measure([(0, 0, 1000, 1000), (1000, 0, 3000, 1000)])
    assert area == pytest.approx(3)
    assert perimeter == pytest.approx(2 * (3 + 1))


def test_ring_with_hole():
    ring = [(0, 0, 3000, 1000), (0, 2000, 3000, 3000), (0, 0, 1000, 3000), (2000, 1000, 3000, 2000)]
    area, perimeter = techlef.measure(ring)
    assert area == pytest.approx(3 * 3 - 1 * 1)
    assert perimeter == pytest.approx(4 * 3 + 4 * 1)


def test_isolated_met2_strap():
    total, layers = techlef.capacitance([Shape("metal2", 0, 0, 500_000, 140)], techlef.read(FIXTURE))
    area, perimeter = 500 * 0.14, 2 * (500 + 0.14)
    assert layers["met2"][:2] == pytest.approx((70, 1000.28))
    assert total == pytest.approx((area * 16.9423e-6 + perimeter * 37.759e-6) * PICO)
    assert total == pytest.approx(38.96 * FEMTO, abs=0.005 * FEMTO)
