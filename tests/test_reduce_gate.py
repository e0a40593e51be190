import numpy
import pytest

from umbrellabus import spice
from umbrellabus.reduce import gate
from umbrellabus.reduce.forms import Pole, single, two_pole

STEP = 1e-15


def crossing(pole, level, span):
    times = numpy.linspace(0.0, span, 2000001)
    found = pole.step(times)
    index = int(numpy.argmax(found >= level))
    return times[index]


def two_time_constants(first, second):
    # the moments of 1 / ((1 + first s)(1 + second s))
    return tuple((-1) ** power * sum(first ** part * second ** (power - part) for part in range(power + 1))
                 for power in range(4))


def section_deck(name, pole, span):
    # the load's sections behind an ideal step at the driver pin, as the gate writes them
    lines = [f"* {name}: a load pin's sections behind a step",
             f"vdrive drive 0 pwl(0 0 {STEP:g} 1)",
             *gate.section_lines("form", "r:A", pole, "drive"),
             ".control", "set num_threads=1", f"tran {span / 20000:g} {span:g} 0 {span / 20000:g}",
             "meas tran half when v(form_r_A)=0.5 rise=1",
             "meas tran most when v(form_r_A)=0.9 rise=1",
             ".endc", ".end"]
    return spice.Deck(name, "\n".join(lines) + "\n", ["half", "most"])


def test_fit_gives_back_two_time_constants():
    found = two_pole(two_time_constants(30e-12, 5e-12))
    assert sorted(found.poles) == pytest.approx(sorted((-1 / 30e-12, -1 / 5e-12)), rel=1e-9)


@pytest.mark.parametrize("name, pole", [
    ("elmore", single(40e-12)),
    ("fit", two_pole(two_time_constants(30e-12, 5e-12))),
    ("krylov", Pole((-1 / 30e-12, -1 / 3e-12), (1.2 / 30e-12, -0.2 / 3e-12), "krylov")),
])
def test_sections_in_ngspice_follow_the_poles(tmp_path, name, pole):
    span = 10 * max(-1 / value for value in pole.poles)
    outcome = spice.run_all([section_deck(name, pole, span)], tmp_path, jobs=1)[0]
    assert not isinstance(outcome, spice.SpiceError), outcome
    for measure, level in (("half", 0.5), ("most", 0.9)):
        expected = crossing(pole, level, span)
        assert outcome[measure] == pytest.approx(expected, rel=0.005), f"{name} {measure}: ngspice " \
            f"{outcome[measure]:.6g} s against {expected:.6g} s from the poles"
