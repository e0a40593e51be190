import re

import numpy
import pytest

from support import near, rc_line
from umbrellabus.reduce import forms, gate
from umbrellabus.reduce.forms import Pole, krylov, pi_of, reduce, two_pole
from umbrellabus.reduce.moments import ReduceError, transfer, tree
from umbrellabus.straps.spef import Net, spice_node

OHMS = 1000.0
FARADS = 200e-15
RC = OHMS * FARADS
PIECES = 400
FEMTO = 1e-15
PICO = 1e-12


def line_reduction(load=0.0):
    return reduce(tree(rc_line(PIECES, OHMS, FARADS), "d1:Z", {"r:A": load}))


def exact_half_delay(rc):
    # the open distributed line under a step, 1 - (4/pi) sum (-1)^n / (2n+1) exp(-(2n+1)^2 pi^2 t / (4 RC))
    odd = 2 * numpy.arange(200) + 1
    signs = (-1.0) ** numpy.arange(200)

    def level(time):
        return 1 - 4 / numpy.pi * numpy.sum(signs / odd * numpy.exp(-odd ** 2 * numpy.pi ** 2 * time / (4 * rc)))

    low, high = 0.0, rc
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < 0.5 else (low, middle)
    return low


def half_delay(pole, span):
    times = numpy.linspace(0.0, span, 400001)
    levels = pole.step(times)
    after = int(numpy.argmax(levels >= 0.5))
    assert after > 0, f"the {pole.method} response never crosses one half within {span:g} s"
    before = after - 1
    return times[before] + (0.5 - levels[before]) * (times[after] - times[before]) / (levels[after] - levels[before])


def moment(pole, power):
    # H(s) = sum k / (s - p) = sum w / (1 - s / p), so m_j = sum w / p^j
    return sum(weight / value ** power for value, weight in zip(pole.poles, pole.weights))


def moments_of(b1, b2):
    # 1 / (1 + b1 s + b2 s^2) with s in 1/ps, its first four moments in seconds
    return [1.0, -b1 * PICO, (b1 * b1 - b2) * PICO ** 2, (2 * b1 * b2 - b1 ** 3) * PICO ** 3]


def star(single=False):
    # a ten-piece line from d2:Z to d1:Z, and r:A behind one resistor or two with 1 fF between them
    if single:
        resistors = [("d2:Z", "r:A", 200.0)]
        capacitors = [("d2:Z", 1 * FEMTO), ("r:A", 2 * FEMTO)]
    else:
        resistors = [("d2:Z", "bus:1", 100.0), ("bus:1", "r:A", 100.0)]
        capacitors = [("d2:Z", 1 * FEMTO), ("bus:1", 1 * FEMTO), ("r:A", 2 * FEMTO)]
    previous = "d2:Z"
    for index in range(2, 12):
        resistors.append((previous, f"bus:{index}", 20.0))
        capacitors.append((f"bus:{index}", 1 * FEMTO))
        previous = f"bus:{index}"
    resistors.append((previous, "d1:Z", 20.0))
    return Net("bus", pins={"d1:Z": "O", "d2:Z": "O", "r:A": "I"}, capacitors=capacitors, resistors=resistors)


# uniform line by hand

def test_line_far_end_elmore_delay_is_half_rc():
    found = line_reduction().elmore.delays["r:A"]
    assert found == near(RC / 2, rel=0.01), f"Elmore delay {found:.6g} s against RC/2 {RC / 2:.6g} s"


def test_line_elmore_total_is_the_line_capacitance():
    found = line_reduction().elmore.total
    assert found == near(FARADS), f"Elmore total {found:.6g} F against C {FARADS:.6g} F"


@pytest.mark.parametrize("name, hand", [("near", FARADS / 6), ("resistance", 12 * OHMS / 25), ("far", 5 * FARADS / 6)])
def test_line_pi_is_sixth_then_twelve_twentyfifths_then_five_sixths(name, hand):
    found = getattr(line_reduction().pi, name)
    assert found == near(hand, rel=0.01), f"pi {name} {found:.6g} against hand {hand:.6g}"


def test_line_two_pole_fit_half_delay_matches_the_distributed_line():
    fit = line_reduction().moments.fits["r:A"]
    assert fit.method == "fit"
    exact = exact_half_delay(RC)
    assert exact / RC == pytest.approx(0.3786, abs=5e-4), f"exact half delay {exact / RC:.5f} RC against 0.3786 RC"
    found = half_delay(fit, 2 * RC)
    assert abs(found - exact) <= 0.005 * RC, \
        f"fit half delay {found / RC:.5f} RC against the distributed line's {exact / RC:.5f} RC"


def test_line_two_pole_fit_holds_the_first_four_moments():
    reduction = line_reduction()
    fit = reduction.moments.fits["r:A"]
    assert all(value < 0 for value in fit.poles), f"fit poles {fit.poles}"
    for power, hand in enumerate(reduction.transfer["r:A"][:4]):
        found = moment(fit, power)
        assert found == near(hand, rel=1e-6), f"fit moment {power} {found:.6g} against the tree's {hand:.6g}"


def test_load_at_the_far_end_adds_r_times_the_load():
    load = 30 * FEMTO
    bare, loaded = line_reduction(), line_reduction(load)
    rise = loaded.elmore.delays["r:A"] - bare.elmore.delays["r:A"]
    assert rise == near(OHMS * load, rel=1e-6), f"Elmore rise {rise:.6g} s against R times load {OHMS * load:.6g} s"
    assert loaded.elmore.total == near(FARADS + load), \
        f"loaded total {loaded.elmore.total:.6g} F against {FARADS + load:.6g} F"


def test_the_root_pin_takes_no_load():
    net = rc_line(PIECES, OHMS, FARADS)
    bare = tree(net, "d1:Z", {"r:A": 0.0})
    loaded = tree(net, "d1:Z", {"r:A": 0.0, "d1:Z": 50 * FEMTO})
    assert loaded.total == near(bare.total), f"total {loaded.total:.6g} F against {bare.total:.6g} F"


def test_pi_of_a_single_resistor_is_the_network_itself():
    net = Net("bus", pins={"d1:Z": "O", "r:A": "I"}, capacitors=[("d1:Z", 3 * FEMTO), ("r:A", 2 * FEMTO)],
              resistors=[("d1:Z", "r:A", 250.0)])
    pi = reduce(tree(net, "d1:Z", {"r:A": 5 * FEMTO})).pi
    found, hand = (pi.near, pi.resistance, pi.far), (3 * FEMTO, 250.0, 7 * FEMTO)
    assert found == near(hand), f"pi {found} against the network's {hand}"


# Krylov projection

def test_krylov_on_the_line_is_real_stable_and_unit_gain():
    reduced = krylov(tree(rc_line(PIECES, OHMS, FARADS), "d1:Z", {"r:A": 0.0}), ["r:A"])["r:A"]
    assert reduced.method == "krylov"
    assert len(reduced.poles) == 4
    assert numpy.isrealobj(numpy.array(reduced.poles)), f"Krylov poles {reduced.poles}"
    assert all(value < 0 for value in reduced.poles), f"Krylov poles {reduced.poles}"
    gain = sum(reduced.weights)
    assert gain == pytest.approx(1.0, abs=1e-9), f"Krylov DC gain {gain:.12g} against 1"
    elmore = -moment(reduced, 1)
    assert elmore == near(RC / 2, rel=0.01), f"Krylov Elmore delay {elmore:.6g} s against RC/2 {RC / 2:.6g} s"
    exact, found = exact_half_delay(RC), half_delay(reduced, 2 * RC)
    assert found == near(exact, rel=0.02), \
        f"Krylov half delay {found / RC:.5f} RC against the distributed line's {exact / RC:.5f} RC"


# two-pole fit and its fallback

def test_two_pole_recovers_two_real_poles():
    # 1 + 3s + 2s^2 = (1 + s)(1 + 2s), poles at -1 and -1/2 per ps
    fit = two_pole(moments_of(3.0, 2.0))
    assert fit is not None
    found = sorted(value * PICO for value in fit.poles)
    assert found == near([-1.0, -0.5], rel=1e-9), f"fit poles {found} per ps against [-1, -0.5]"
    assert sum(fit.weights) == pytest.approx(1.0, abs=1e-12), f"fit DC gain {sum(fit.weights)!r} against 1"


@pytest.mark.parametrize("b1, b2", [(1.0, 1.0), (0.5, 4.0), (2.0, 1.0), (4.0, 4.0), (1.0, -2.0), (-3.0, 2.0),
                                    (-1.0, 1.0)],
                         ids=["complex", "complex_slow", "repeated", "repeated_slow", "right_half_plane",
                              "both_right", "complex_right"])
def test_two_pole_refuses_complex_repeated_and_unstable_poles(b1, b2):
    found = two_pole(moments_of(b1, b2))
    assert found is None, f"1 / (1 + {b1:g}s + {b2:g}s^2) gave {found}"


def test_two_pole_refuses_a_single_pole():
    tau = 3 * PICO
    found = two_pole([1.0, -tau, tau ** 2, -tau ** 3])
    assert found is None, f"a single pole at {tau:g} s gave {found}"


def test_reduce_falls_back_to_krylov_where_the_fit_is_refused(monkeypatch):
    branched = tree(star(), "d2:Z", {"d1:Z": 1 * FEMTO, "r:A": 0.0})
    assert reduce(branched).moments.fits["r:A"].method == "fit"
    far_end = tuple(transfer(branched)[:, branched.index("r:A")])
    real = forms.two_pole

    def refuse_far_end(moments):
        return None if tuple(moments) == far_end else real(moments)

    monkeypatch.setattr(forms, "two_pole", refuse_far_end)
    reduction = reduce(branched)
    methods = {pin: fit.method for pin, fit in reduction.moments.fits.items()}
    assert methods == {"d1:Z": "fit", "r:A": "krylov"}, f"methods {methods}"
    gain = sum(reduction.moments.fits["r:A"].weights)
    assert gain == pytest.approx(1.0, abs=1e-9), f"Krylov DC gain {gain:.12g} against 1"


def test_a_single_pole_branch_falls_back_to_krylov():
    reduction = reduce(tree(star(single=True), "d2:Z", {"d1:Z": 1 * FEMTO, "r:A": 0.0}))
    fit = reduction.moments.fits["r:A"]
    assert fit.method == "krylov", f"r:A was reduced by {fit.method}"
    assert reduction.moments.fits["d1:Z"].method == "fit"
    assert all(value < 0 for value in fit.poles), f"Krylov poles {fit.poles}"
    gain = sum(fit.weights)
    assert gain == pytest.approx(1.0, abs=1e-9), f"Krylov DC gain {gain:.12g} against 1"
    hand = reduction.elmore.delays["r:A"]
    assert -moment(fit, 1) == near(hand, rel=1e-6), f"Krylov Elmore delay {-moment(fit, 1):.6g} s against {hand:.6g} s"


def test_a_single_pole_behind_an_uncharged_node_falls_back_to_krylov():
    # 200 ohm into 2 fF, a single pole at -2.5e12 per second, with no capacitance on the node between the resistors
    net = Net("bus", pins={"d1:Z": "O", "r:A": "I"}, capacitors=[("d1:Z", 1 * FEMTO), ("r:A", 2 * FEMTO)],
              resistors=[("d1:Z", "bus:1", 100.0), ("bus:1", "r:A", 100.0)])
    fit = reduce(tree(net, "d1:Z", {"r:A": 0.0})).moments.fits["r:A"]
    assert fit.method == "krylov"
    assert sum(fit.weights) == pytest.approx(1.0, abs=1e-9), f"Krylov DC gain {sum(fit.weights)!r} against 1"
    slowest = max(fit.poles)
    assert slowest == near(-2.5e12, rel=1e-6), f"slowest Krylov pole {slowest:.6g} per s against -2.5e12 per s"


# refusals

def refused_nets():
    two = {"d1:Z": "O", "r:A": "I"}
    charged = [("d1:Z", 1 * FEMTO), ("r:A", 1 * FEMTO)]
    return [
        ("loop", Net("bus", pins=two, capacitors=charged,
                     resistors=[("d1:Z", "bus:1", 10.0), ("bus:1", "r:A", 10.0), ("r:A", "d1:Z", 10.0)]),
         "d1:Z", {"r:A": 0.0}, "not a tree"),
        ("parallel", Net("bus", pins=two, capacitors=charged,
                         resistors=[("d1:Z", "r:A", 10.0), ("r:A", "d1:Z", 20.0)]),
         "d1:Z", {"r:A": 0.0}, "not a tree"),
        ("root_not_a_pin", Net("bus", pins=two, capacitors=charged,
                               resistors=[("d1:Z", "bus:1", 10.0), ("bus:1", "r:A", 10.0)]),
         "bus:1", {"r:A": 0.0, "d1:Z": 0.0}, "no pin bus:1"),
        ("pin_without_load", Net("bus", pins=two, capacitors=charged, resistors=[("d1:Z", "r:A", 10.0)]),
         "d1:Z", {"d2:Z": 0.0}, "no load capacitance is known for the pin r:A"),
        ("lone_node", Net("bus", pins=two, capacitors=charged + [("bus:9", 1 * FEMTO)],
                          resistors=[("d1:Z", "r:A", 10.0)]),
         "d1:Z", {"r:A": 0.0}, "bus:9 is not joined to d1:Z"),
        ("lone_pin", Net("bus", pins={**two, "r:B": "I"}, capacitors=charged, resistors=[("d1:Z", "r:A", 10.0)]),
         "d1:Z", {"r:A": 0.0, "r:B": 0.0}, "r:B is not joined to d1:Z"),
        ("lone_pair", Net("bus", pins=two, capacitors=charged,
                          resistors=[("d1:Z", "r:A", 10.0), ("bus:8", "bus:9", 10.0)]),
         "d1:Z", {"r:A": 0.0}, "bus:8 is not joined to d1:Z"),
        ("zero_resistor", Net("bus", pins=two, capacitors=charged, resistors=[("d1:Z", "r:A", 0.0)]),
         "d1:Z", {"r:A": 0.0}, "a resistor of 0 ohm"),
        ("negative_resistor", Net("bus", pins=two, capacitors=charged, resistors=[("d1:Z", "r:A", -5.0)]),
         "d1:Z", {"r:A": 0.0}, "a resistor of -5 ohm"),
        ("one_node_resistor", Net("bus", pins=two, capacitors=charged,
                                  resistors=[("d1:Z", "r:A", 10.0), ("r:A", "r:A", 10.0)]),
         "d1:Z", {"r:A": 0.0}, "both ends at r:A"),
        ("negative_capacitor", Net("bus", pins=two, capacitors=[("r:A", -1 * FEMTO)],
                                   resistors=[("d1:Z", "r:A", 10.0)]),
         "d1:Z", {"r:A": 0.0}, "a capacitor of"),
    ]


@pytest.mark.parametrize("net, root, loads, message", [case[1:] for case in refused_nets()],
                         ids=[case[0] for case in refused_nets()])
def test_tree_refuses(net, root, loads, message):
    with pytest.raises(ReduceError, match=re.escape(message)):
        tree(net, root, loads)


@pytest.mark.parametrize("name", ["awe", "Pi", "", "full"])
def test_form_refuses_an_unknown_name(name):
    with pytest.raises(ReduceError, match="no form"):
        line_reduction().form(name)


@pytest.mark.parametrize("y, message", [
    ((200 * FEMTO, 1e-26, 1e-39), "give no pi"),
    ((-200 * FEMTO, -1e-26, 1e-39), "give no pi"),
    ((0.0, -1e-26, 1e-39), "give no pi"),
    ((200 * FEMTO, -1e-26, -1e-39), "give no pi"),
    ((200 * FEMTO, -1e-26, 0.0), "give no pi"),
    ((1 * FEMTO, -2e-27, 1e-39), "near capacitance"),
], ids=["y2_positive", "y1_negative", "y1_zero", "y3_negative", "y3_zero", "far_beyond_total"])
def test_pi_of_refuses_admittance_moments_of_the_wrong_sign(y, message):
    with pytest.raises(ReduceError, match=message):
        pi_of(*y)


# root in the middle

def middle_reduction():
    net = Net("bus", pins={"d1:Z": "O", "d2:Z": "O", "r:A": "I"},
              capacitors=[("d2:Z", 4 * FEMTO), ("bus:1", 2 * FEMTO), ("d1:Z", 1 * FEMTO), ("bus:2", 5 * FEMTO),
                          ("r:A", 0.5 * FEMTO)],
              resistors=[("d2:Z", "bus:1", 100.0), ("bus:1", "d1:Z", 50.0), ("d2:Z", "bus:2", 200.0),
                         ("bus:2", "r:A", 20.0)])
    return tree(net, "d2:Z", {"d1:Z": 3 * FEMTO, "r:A": 1 * FEMTO})


@pytest.mark.parametrize("pin, hand", [
    ("d1:Z", 100.0 * (2 + 1 + 3) * FEMTO + 50.0 * (1 + 3) * FEMTO),
    ("r:A", 200.0 * (5 + 0.5 + 1) * FEMTO + 20.0 * (0.5 + 1) * FEMTO),
])
def test_a_root_in_the_middle_gives_each_branch_its_own_elmore_delay(pin, hand):
    found = reduce(middle_reduction()).elmore.delays[pin]
    assert found == near(hand), f"Elmore delay at {pin} {found:.6g} s against the hand sum {hand:.6g} s"


@pytest.mark.parametrize("pin, hand", [
    ("d1:Z", 100.0 * (2 * 600 + 4 * 800) * FEMTO ** 2 + 50.0 * 4 * 800 * FEMTO ** 2),
    ("r:A", 200.0 * (5 * 1300 + 1.5 * 1330) * FEMTO ** 2 + 20.0 * 1.5 * 1330 * FEMTO ** 2),
])
def test_a_root_in_the_middle_gives_each_branch_its_own_second_moment(pin, hand):
    found = reduce(middle_reduction()).transfer[pin][2]
    assert found == near(hand), f"second moment at {pin} {found:.6g} s^2 against the hand sum {hand:.6g} s^2"


def test_a_root_in_the_middle_sums_the_admittance_over_both_branches():
    reduction = reduce(middle_reduction())
    y1, y2 = reduction.admittance[:2]
    total = (4 + 2 + 1 + 3 + 5 + 0.5 + 1) * FEMTO
    second = -(2 * 600 + 4 * 800 + 5 * 1300 + 1.5 * 1330) * FEMTO ** 2
    assert y1 == near(total), f"y1 {y1:.6g} F against {total:.6g} F"
    assert y2 == near(second), f"y2 {y2:.6g} against {second:.6g}"
    assert middle_reduction().pins == ["d1:Z", "r:A"]


# gate rows

def row(found_ps, reference_ps, driver=1, form="pi", pin="r:A", issued=("pi", "moments")):
    return gate.Row("made_up", "tt_025C_1v80", driver, "rise", form, pin, "delay", found_ps * PICO,
                    reference_ps * PICO, form in issued)


@pytest.mark.parametrize("found, reference, passed", [
    (104.99, 100.0, True), (105.01, 100.0, False), (95.01, 100.0, True), (94.99, 100.0, False),
    (21.99, 20.0, True), (22.01, 20.0, False), (18.01, 20.0, True), (17.99, 20.0, False),
], ids=["pct_within_slow", "pct_past_slow", "pct_within_fast", "pct_past_fast",
        "ps_within_slow", "ps_past_slow", "ps_within_fast", "ps_past_fast"])
def test_row_passes_within_five_percent_or_two_picoseconds(found, reference, passed):
    found_row = row(found, reference)
    assert found_row.passed is passed, \
        f"{found} ps against {reference} ps, {found_row.error_pct:.3f} % and {found_row.error_ps:.3f} ps"
    assert (found_row.share() <= 1) is passed, f"share {found_row.share():.4f} for {found} ps against {reference} ps"


def test_row_share_takes_the_looser_bound():
    assert row(104.0, 100.0).share() == pytest.approx(0.8), "4 % of 100 ps is 0.8 of 5 %, looser than 4 ps of 2 ps"
    assert row(21.0, 20.0).share() == pytest.approx(0.5), "1 ps of 2 ps is 0.5, looser than 5 % of 5 %"


@pytest.mark.parametrize("order", [1, -1], ids=["smaller_first", "larger_first"])
def test_worst_picks_the_larger_share(order):
    smaller, larger = row(103.0, 100.0), row(96.0, 100.0)
    picked = gate.worst([smaller, larger][::order])
    assert picked is larger, f"worst share {picked.share():.3f} against {larger.share():.3f}"


def test_worst_refuses_no_rows():
    with pytest.raises(ReduceError, match="no reduction row"):
        gate.worst([])


def gate_values(pins):
    values = {}
    for copy in gate.COPIES:
        for pin in pins:
            for measure in gate.MEASURES:
                values[f"{copy}_{spice_node(pin)}_{measure}".lower()] = (30 if copy == "full" else 31) * PICO
    return values


def test_rows_pair_every_form_with_the_full_network():
    pins = ["d1:Z", "r:A"]
    found = gate.rows("made_up", "tt_025C_1v80", 1, "rise", pins, gate_values(pins), ("pi", "moments"))
    assert len(found) == len(pins) * len(gate.MEASURES) * len(gate.FORMS)
    assert {(each.pin, each.measure, each.form) for each in found} == \
        {(pin, measure, form) for pin in pins for measure in gate.MEASURES for form in gate.FORMS}
    assert all(each.pair == (31 * PICO, 30 * PICO) for each in found)
    assert {each.form for each in found if each.issued} == {"pi", "moments"}


@pytest.mark.parametrize("missing, message", [
    ("full_r_a_delay", "no delay at r:A in the full run"),
    ("moments_r_a_slew", "no slew at r:A in the moments run"),
    ("elmore_d1_z_delay", "no delay at d1:Z in the elmore run"),
])
def test_rows_refuse_a_missing_measure(missing, message):
    pins = ["d1:Z", "r:A"]
    values = gate_values(pins)
    del values[missing]
    with pytest.raises(ReduceError, match=message):
        gate.rows("made_up", "tt_025C_1v80", 1, "rise", pins, values, ("pi",))


def test_gated_only_at_loads_of_issued_forms():
    assert row(30.0, 30.0, driver=1, pin="r:A").gated
    assert row(30.0, 30.0, driver=1, pin="d2:Z").gated
    assert not row(30.0, 30.0, driver=2, pin="d2:Z").gated
    assert not row(30.0, 30.0, driver=1, pin="d1:Z").gated
    assert not row(30.0, 30.0, form="elmore", pin="r:A").gated


# deck lines

def line_values(lines, prefix):
    picked = [line for line in lines if line.split()[0] == prefix]
    assert len(picked) == 1, f"{len(picked)} lines named {prefix} in {lines}"
    return picked[0].split()


def test_section_lines_weights_sum_to_one_and_capacitors_hold_the_time_constants():
    fit = line_reduction().moments.fits["r:A"]
    lines = gate.section_lines("moments", "r:A", fit, "moments_d1_Z")
    source = [line for line in lines if line.startswith("bmoments_r_A ")]
    assert len(source) == 1, lines
    weights = [float(value) for value in re.findall(r"([-+0-9.eE]+)\*v\(", source[0])]
    assert len(weights) == len(fit.poles)
    assert sum(weights) == pytest.approx(1.0, abs=1e-9), f"section weights {weights} sum to {sum(weights)!r}"
    for index, value in enumerate(fit.poles):
        state = f"moments_r_A_x{index}"
        capacitor = float(line_values(lines, f"c{state}")[3])
        resistor = float(line_values(lines, f"r{state}")[3])
        assert capacitor * resistor == near(-1 / value, rel=1e-8), \
            f"section {index} time constant {capacitor * resistor:.6g} s against {-1 / value:.6g} s"
        assert line_values(lines, f"g{state}")[1:5] == ["0", state, "moments_d1_Z", "0"]


def test_form_lines_pi_puts_near_at_the_driver_and_far_beyond_the_resistor():
    reduction = line_reduction()
    lines = gate.form_lines("pi", reduction, "pi")
    near_line = line_values(lines, "cpi_near")
    resistor = line_values(lines, "rpi_pi")
    far_line = line_values(lines, "cpi_far")
    assert near_line[1:3] == ["pi_d1_Z", "0"]
    assert resistor[1:3] == ["pi_d1_Z", "pi_far"]
    assert far_line[1:3] == ["pi_far", "0"]
    for name, text, hand in [("near", near_line[3], FARADS / 6), ("resistance", resistor[3], 12 * OHMS / 25),
                             ("far", far_line[3], 5 * FARADS / 6)]:
        assert float(text) == near(hand, rel=0.01), f"pi {name} in the deck {text} against hand {hand:.6g}"
    tau = float(line_values(lines, "cpi_r_A_x0")[3]) * gate.SECTION_OHMS
    assert tau == near(RC / 2, rel=0.01), f"pi load pole {tau:.6g} s against RC/2 {RC / 2:.6g} s"


def test_form_lines_elmore_puts_the_total_at_the_driver():
    lines = gate.form_lines("elmore", line_reduction(), "elmore")
    total = line_values(lines, "celmore_total")
    assert total[1:3] == ["elmore_d1_Z", "0"]
    assert float(total[3]) == near(FARADS, rel=1e-6), f"Elmore total in the deck {total[3]} against {FARADS:.6g}"
    assert not any(line.startswith(("celmore_near", "relmore_pi", "celmore_far")) for line in lines)


def test_form_lines_refuse_an_unknown_form():
    with pytest.raises(ReduceError, match="no form"):
        gate.form_lines("awe", line_reduction(), "awe")


def test_pole_step_starts_at_zero_and_settles_at_one():
    pole = Pole((-1e12, -4e12), (4e12 / 3, -4e12 / 3), "fit")
    start, end = pole.step([0.0, 50 * PICO])
    assert start == pytest.approx(0.0, abs=1e-12), f"step starts at {start!r}"
    assert end == pytest.approx(1.0, abs=1e-12), f"step settles at {end!r}"
