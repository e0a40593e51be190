import os
from pathlib import Path

import pytest

from umbrellabus.reduce import dcalc, forms, moments, rspf
from umbrellabus.reduce.moments import ReduceError
from umbrellabus.straps import spef
from umbrellabus.straps.commands import KIT_LIBERTY
from umbrellabus.straps.designs import RECEIVER

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DESIGN = "m2_2000_ub_einvn_far_1_x1"
CORNER = "tt_025C_1v80"
# the CI sample's library, which CI builds before the tests
LIBRARY = BUILD / "lib" / f"drawn-ci_{CORNER}.lib"
FEMTO = 1e-15
NANO = 1e-9
# a value written to six significant digits lies within half a unit of the sixth
DIGITS = 5e-6
# report_dcalc prints six decimals of a nanosecond, and the parsed values carry float rounding beside them
PRINTED = 1e-6 * NANO * (1 + 1e-9)

KIT_CELL = "sky130_fd_sc_hd__einvn_1"
CELLS = {"d1": KIT_CELL, "d2": KIT_CELL, "r": RECEIVER}
TOP = "sample"
VERILOG = f"""module {TOP} (A1, TE_B1, A2, TE_B2, X);
    input A1;
    input TE_B1;
    input A2;
    input TE_B2;
    output X;
    wire bus;
    {KIT_CELL} d1 (.A(A1), .TE_B(TE_B1), .Z(bus));
    {KIT_CELL} d2 (.A(A2), .TE_B(TE_B2), .Z(bus));
    {RECEIVER} r (.A(bus), .X(X));
endmodule
"""


def near(expected, rel=DIGITS):
    return pytest.approx(expected, rel=rel, abs=0)


def made_up(first=3.0, second=4.0):
    # two drivers on a three-segment strap, each driver's pin carrying the given load in fF
    net = spef.Net("bus", pins={"d1:Z": "O", "d2:Z": "O", "r:A": "I"})
    net.resistors = [("d1:Z", "bus:1", 120.0), ("bus:1", "bus:2", 800.0), ("d2:Z", "bus:2", 60.0),
                     ("bus:2", "bus:3", 900.0), ("bus:3", "r:A", 15.0)]
    net.capacitors = [("d1:Z", 1.0 * FEMTO), ("bus:1", 20.0 * FEMTO), ("bus:2", 45.0 * FEMTO),
                      ("bus:3", 25.0 * FEMTO), ("r:A", 0.5 * FEMTO)]
    loads = {"d1:Z": first * FEMTO, "d2:Z": second * FEMTO, "r:A": 2.1 * FEMTO}
    return {pin: forms.reduce(moments.tree(net, pin, loads)) for pin in ("d1:Z", "d2:Z")}


# each driver's own pin capacitance, which the writer adds to C2
OWN = {"d1:Z": 2.0 * FEMTO, "d2:Z": 2.5 * FEMTO}


def written(tmp_path, form="moments", reductions=None):
    path = tmp_path / f"{TOP}_{form}.spef"
    path.write_text(rspf.write(TOP, reductions or made_up(), form, CELLS, 25.0, OWN))
    return path


def kit_liberties():
    return [Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY]


@pytest.fixture
def verilog(tmp_path):
    path = tmp_path / f"{TOP}.v"
    path.write_text(VERILOG)
    return path


# the reduced SPEF

@pytest.mark.parametrize("form", forms.FORMS)
def test_written_file_reads_back_as_the_reduction(tmp_path, form):
    reductions = made_up()
    found = rspf.read(written(tmp_path, form, reductions))
    assert (found.design, found.temperature, found.net) == (TOP, 25.0, "bus")
    assert list(found.drivers) == ["d1:Z", "d2:Z"]
    for pin, reduction in reductions.items():
        driver = found.drivers[pin]
        assert driver.cell == KIT_CELL
        if form == "elmore":
            assert (driver.c2, driver.r1, driver.c1) == (near(reduction.elmore.total + OWN[pin]), 0.0, 0.0)
        else:
            pi = reduction.pi
            assert (driver.c2, driver.r1, driver.c1) == (near(pi.near + OWN[pin]), near(pi.resistance),
                                                         near(pi.far))
        assert sorted(driver.loads) == sorted(reduction.elmore.delays)
        for load in driver.loads.values():
            assert load.delay == near(reduction.elmore.delays[load.pin])
            fit = reduction.moments.fits[load.pin]
            if form == "moments":
                assert load.poles == tuple(map(near, fit.poles))
                assert load.residues == tuple(map(near, fit.residues))
            else:
                assert load.poles == load.residues == ()


def test_written_header_and_units(tmp_path):
    lines = written(tmp_path).read_text().splitlines()
    expected = [line.format(design=TOP, version="025C", temperature="25") for line in spef.HEADER]
    expected = ['*PROGRAM "umbrellabus reduce"' if line.startswith("*PROGRAM") else line for line in expected]
    assert lines[:len(spef.HEADER)] == expected
    assert {"*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM"} <= set(lines)
    assert lines[-1] == "*END"


@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_total_is_the_greatest_any_driver_sees(tmp_path, first, second):
    reductions = made_up(first, second)
    totals = [reduction.elmore.total + OWN[pin] for pin, reduction in reductions.items()]
    assert totals[0] != totals[1]
    assert rspf.read(written(tmp_path, "pi", reductions)).total == near(max(totals))


def test_unknown_form_refused():
    with pytest.raises(ReduceError, match="no form lumped"):
        rspf.write(TOP, made_up(), "lumped", CELLS, 25.0, OWN)


def test_driver_without_its_own_capacitance_refused():
    with pytest.raises(ReduceError, match="no pin capacitance is known for the driver d2:Z"):
        rspf.write(TOP, made_up(), "pi", CELLS, 25.0, {"d1:Z": OWN["d1:Z"]})


def replaced(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def first_line(path, key):
    return next(line for line in path.read_text().splitlines() if line.startswith(key))


@pytest.mark.parametrize("change, match", [
    (lambda line: line.replace(" ", " 1.2.3", 1) if line.startswith("*C2_R1_C1") else line,
     "cannot read the value '1.2.3"),
    (lambda line: line.replace("*RC d2:Z ", "*RC d2:Z x", 1), "cannot read the value 'x"),
    (lambda line: line.replace("*C2_R1_C1 ", "*C2_R1_C1 -", 1), "is negative"),
    (lambda line: line.replace("*Q 2 ", "*Q 3 ", 1), "Q counts 3 values but gives 2"),
    (lambda line: line.replace("*Q 2 ", "*Q 1 ", 1), "Q counts 1 values but gives 2"),
    (lambda line: line.replace("*K 2 ", "*K 3 ", 1), "K counts 3 values but gives 2"),
    (lambda line: line.split(" *K")[0] if line.startswith("*RC") else line, "expected \\*K"),
    (lambda line: "" if line == "*END" else line, "has no \\*END"),
    (lambda line: line + "\n*END" if line == "*END" else line, "after \\*END"),
    (lambda line: "" if line.startswith("*CELL") else line, "where \\*CELL is due"),
    (lambda line: "*PORTS" if line.startswith("*VENDOR") else line, "cannot read '\\*PORTS'"),
    (lambda line: line.replace("1 NS", "1 US") if line.startswith("*T_UNIT") else line, "cannot read the unit"),
])
def test_reader_refuses_a_broken_file(tmp_path, change, match):
    path = written(tmp_path)
    lines = [change(line) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ReduceError, match=match):
        rspf.read(path)


def test_reader_refuses_a_driver_without_loads(tmp_path):
    path = written(tmp_path, "pi")
    text = path.read_text()
    head, tail = text.split("*DRIVER d2:Z")
    path.write_text(head + "*DRIVER d2:Z" + tail.split("*LOADS")[0] + "*LOADS\n*END\n")
    with pytest.raises(ReduceError, match="d2:Z has no load"):
        rspf.read(path)


# OpenSTA on the reduced SPEF

def test_moments_file_read_by_opensta_without_warning(tmp_path, verilog):
    held = dcalc.check_read(written(tmp_path), TOP, verilog, kit_liberties(), tmp_path / "sta")
    assert sorted(held) == ["d1:Z", "d2:Z"]
    assert set(held["d1:Z"].pi) == {("rise", "max")}


def test_elmore_file_takes_a_zero_resistance(tmp_path, verilog):
    held = dcalc.check_read(written(tmp_path, "elmore"), TOP, verilog, kit_liberties(), tmp_path / "sta")
    assert held["d1:Z"].pi["rise", "max"][1:] == (0.0, 0.0)


def test_opensta_warning_fails(tmp_path, verilog):
    path = replaced(written(tmp_path, "pi"), "*DRIVER d2:Z", "*DRIVER d3:Z")
    with pytest.raises(ReduceError, match="sta .*Warning 1648"):
        dcalc.check_read(path, TOP, verilog, kit_liberties(), tmp_path / "sta")


def held_pi(scale):
    return dcalc.Held("d1:Z", {("rise", "max"): (3e-14 * scale, 1000.0, 1.5e-13)}, {("r:A", "rise", "max"): 2e-10})


def reduced_file():
    driver = rspf.Driver("d1:Z", KIT_CELL, 3e-14, 1000.0, 1.5e-13, {"r:A": rspf.Load("r:A", 2e-10)})
    return rspf.Reduced(TOP, 25.0, "bus", 1.8e-13, {"d1:Z": driver})


@pytest.mark.parametrize("scale", [1 + 0.9e-6, 1 - 0.9e-6])
def test_held_pi_within_the_tolerance(scale):
    dcalc.compare_held({"d1:Z": held_pi(scale)}, reduced_file(), (("rise", "max"),), "sample")


@pytest.mark.parametrize("scale", [1 + 1.1e-6, 1 - 1.1e-6])
def test_held_pi_past_the_tolerance(scale):
    with pytest.raises(ReduceError, match="holds the pi"):
        dcalc.compare_held({"d1:Z": held_pi(scale)}, reduced_file(), (("rise", "max"),), "sample")


def test_held_pi_missing_on_the_fall():
    with pytest.raises(ReduceError, match="no pi for the fall of d1:Z"):
        dcalc.compare_held({"d1:Z": held_pi(1.0)}, reduced_file(), (("fall", "max"),), "sample")


@pytest.fixture
def reduced_run(tmp_path, verilog):
    arcs = (("d1:A", "d1:Z"),)
    found = dcalc.run(TOP, verilog, kit_liberties(), tmp_path / "sta", "reduced", spef_path=written(tmp_path, "pi"),
                      arcs=arcs)
    return found, (tmp_path / "sta" / "reduced.log").read_text(), arcs


def test_reduced_pi_reaches_the_rising_edge_alone(reduced_run):
    found, _, arcs = reduced_run
    timings = found.arcs[arcs[0]]
    assert timings["rise"].pi is not None and timings["fall"].pi is None
    with pytest.raises(ReduceError, match="no pi model on the fall of d1:Z from d1:A"):
        dcalc.require_pi(found, {"d1:Z": None})


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace("Delay = ", "Odd line\nDelay = ", 1), "expected the line 'Delay = '"),
    (lambda text: text[:text.index("A ^ -> Z v")] + text[text.index("A v -> Z ^"):], "shows no fall of d1:Z"),
    (lambda text: text + "### report_dcalc -from d2/A -to d2/Z -max\n", "unasked arc d2:A to d2:Z"),
    (lambda text: "OpenSTA\n" + text, "outside every section"),
    (lambda text: text.replace("A ^ -> Z v", "A ^ -> Z v\nA ^ -> Z v", 1), "expected"),
])
def test_dcalc_log_read_strictly(reduced_run, change, match):
    _, log, arcs = reduced_run
    unit = dcalc.scales(kit_liberties()[0])
    dcalc.read_log(log, unit, arcs, {})
    with pytest.raises(ReduceError, match=match):
        dcalc.read_log(change(log), unit, arcs, {})


# DR-4: OpenSTA attaches SPEF reduced nets to rising edges only

@pytest.fixture(scope="module")
def loss(tmp_path_factory):
    return dcalc.loss(BUILD, DESIGN, CORNER, LIBRARY, tmp_path_factory.mktemp("loss"))


def test_reduced_falling_edge_sees_the_pins_alone(loss):
    reduced, bare = loss.driver("reduced"), loss.driver("bare")
    assert abs(reduced["fall"].delay - bare["fall"].delay) <= PRINTED
    assert reduced["fall"].pi is None and reduced["rise"].pi is not None
    assert set(loss.reports["reduced"].held["d1:Z"].pi) == {("rise", "max")}


def test_reduced_rising_edge_matches_the_applied_pi(loss):
    assert abs(loss.driver("reduced")["rise"].delay - loss.driver("applied")["rise"].delay) <= PRINTED


def test_applied_pi_loads_the_falling_edge(loss):
    assert loss.driver("applied")["fall"].delay >= 1.5 * loss.driver("bare")["fall"].delay


def test_applied_pi_is_close_to_the_detailed_network(loss):
    for edge in ("rise", "fall"):
        assert loss.driver("applied")[edge].delay == pytest.approx(loss.driver("detailed")[edge].delay, rel=0.005)


# the committed sample of a reduced SPEF

def test_committed_sample_is_the_built_file():
    name = f"{DESIGN}_025C_moments.spef"
    committed = ROOT / "doc" / "samples" / CORNER / name
    built = BUILD / "straps" / "reduced" / name
    assert built.is_file(), f"no reduced SPEF at {built}"
    assert committed.read_text() == built.read_text()
