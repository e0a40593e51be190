import pytest

from umbrellabus import characterise as ch
from umbrellabus import spice
from umbrellabus.straps import annotation, commands, convergence, distributed, rule, stage, techlef
from umbrellabus.straps.designs import STRAPS, StrapError
from support import made_up_liberty, near, ramp_crossing


def timing(rise_row, fall_row, loads="1.0, 2.0, 4.0, 8.0"):
    return f"""      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (made_up) {{ index_1 ("0.01, 0.1"); index_2 ("{loads}"); values ("{rise_row}", "9, 9, 9, 9"); }}
        cell_fall (made_up) {{ index_1 ("0.01, 0.1"); index_2 ("{loads}"); values ("{fall_row}", "9, 9, 9, 9"); }}
      }}"""


def cell(name, body):
    return f"""  cell ({name}) {{
    pin (A) {{ direction : input; capacitance : 2.0; }}
    pin (Z) {{
      direction : output;
      capacitance : 3.5;
{body}
    }}
  }}
"""


@pytest.fixture
def library(tmp_path):
    # times in ns and loads in fF, so that 1 ps a fF is 1 kohm
    cells = (cell("ub_einvn_close_1", timing("0.010, 0.012, 0.016, 0.024", "0.010, 0.011, 0.013, 0.017"))
             + cell("ub_ebufn_far_8", timing("0.010, 0.0105, 0.0115, 0.0135", "0.010, 0.0102, 0.0106, 0.0114")))
    path = tmp_path / "drawn.lib"
    path.write_text(made_up_liberty(cells))
    return path


def test_output_resistance_by_hand(library):
    # the last interval of the fastest row: 8 ps over 4 fF is 2 kohm, 4 ps over 4 fF is 1 kohm
    found = {drive.edge: drive.ohms for drive in rule.output_resistance(library, "ub_einvn_close_1")}
    assert found == {"rise": near(2000.0), "fall": near(1000.0)}
    found = {drive.edge: drive.ohms for drive in rule.output_resistance(library, "ub_ebufn_far_8")}
    assert found == {"rise": near(500.0), "fall": near(200.0)}


def test_cells_in_a_library(library):
    assert rule.cells_in(library) == ["ub_einvn_close_1", "ub_ebufn_far_8"]


@pytest.mark.parametrize("order", [1, -1])
def test_strongest_and_weakest_in_both_orders(library, order):
    found = rule.drives(library, ["ub_einvn_close_1", "ub_ebufn_far_8"][::order])
    assert (rule.strongest(found).cell, rule.strongest(found).edge) == ("ub_ebufn_far_8", "fall")
    assert (rule.weakest(found).cell, rule.weakest(found).edge) == ("ub_einvn_close_1", "rise")


def test_no_drive_to_choose_from():
    with pytest.raises(StrapError, match="strongest"):
        rule.strongest([])
    with pytest.raises(StrapError, match="weakest"):
        rule.weakest([])


@pytest.mark.parametrize("body, reason", [
    (timing("0.010, 0.012, 0.016, 0.014", "0.010, 0.011, 0.013, 0.017"), "does not rise with load"),
    (timing("0.010", "0.010", loads="1.0").replace('"9, 9, 9, 9"', '"9"'), "has no last interval"),
    (timing("0.010, 0.012", "0.010, 0.011"), "cannot read the cell_rise table"),
    ("      timing () { related_pin : \"TE_B\"; }", "has no arc from A to Z"),
    ("      timing () { related_pin : \"A\"; cell_fall (made_up) { index_1 (\"0.01\"); index_2 (\"1, 2\"); "
     "values (\"1, 2\"); } }", "has no cell_rise table from A"),
])
def test_garbled_tables_refused(tmp_path, body, reason):
    path = tmp_path / "garbled.lib"
    path.write_text(made_up_liberty(cell("ub_einvn_close_1", body)))
    with pytest.raises(StrapError, match=reason):
        rule.output_resistance(path, "ub_einvn_close_1")


def test_library_without_drawn_cells_refused(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text(made_up_liberty(cell("nokit_cell", timing("1, 2, 3, 4", "1, 2, 3, 4"))))
    with pytest.raises(StrapError, match="holds no drawn cell"):
        rule.cells_in(path)
    with pytest.raises(StrapError, match="no Liberty file"):
        rule.cells_in(tmp_path / "missing.lib")


def test_pin_capacitance(library):
    assert annotation.pin_capacitance(library, "ub_einvn_close_1", "Z") == near(3.5e-15)
    assert annotation.pin_capacitance(library, "ub_einvn_close_1", "A") == near(2.0e-15)
    with pytest.raises(StrapError, match="has no pin TE_B"):
        annotation.pin_capacitance(library, "ub_einvn_close_1", "TE_B")


# the derivation

def steps(errors):
    # errors maps each fraction to the near slew's error in ps on 100 ps
    return [rule.Step("m2_2000", fraction, 4, 8, "near_slew", 100e-12 + error * 1e-12, 100e-12)
            for fraction, error in errors.items()]


def test_derived_fraction_is_the_largest_that_passes():
    errors = {fraction: 0.0 for fraction in rule.FRACTIONS}
    errors[0.5] = 0.51
    assert rule.derived(steps(errors)) == 0.25
    errors[0.5] = 0.49
    assert rule.derived(steps(errors)) == 1.0


def test_derived_fraction_needs_every_smaller_to_pass():
    errors = {fraction: 0.0 for fraction in rule.FRACTIONS}
    errors[0.125] = 0.6
    assert rule.derived(steps(errors)) == 0.0625


def test_no_fraction_passes():
    with pytest.raises(StrapError, match="even at a fraction"):
        rule.derived(steps({fraction: 1.0 for fraction in rule.FRACTIONS}))


def test_stated_figures_agree_when_rounded():
    strongest = rule.Drive("ub_ebufn_far_8", "fall", distributed.STRONGEST * (1 + 1e-4))
    weakest = rule.Drive("ub_einvn_far_1", "rise", distributed.WEAKEST * (1 - 1e-4))
    assert all(same for *_, same in rule.agreement(strongest, weakest, distributed.FRACTION))
    moved = rule.Drive("ub_ebufn_far_8", "fall", distributed.STRONGEST * 1.01)
    agreed = {name: same for name, _, _, same in rule.agreement(moved, weakest, distributed.FRACTION / 2)}
    assert agreed == {"strongest": False, "weakest": True, "fraction": False}


def test_uniform_lines_at_magic_values():
    resistance, capacitance = rule.line(STRAPS["m2_2000"], techlef.read(stage.tech_lef()))
    # 0.125 ohm a square over 2000 um of 0.14 um, and the LEF's met2 coefficients
    assert resistance == near(0.125 * 2000 / 0.14)
    assert capacitance == near((1.69423e-17 * 0.14 + 2 * 3.7759e-17) * 2000, rel=1e-6)


@pytest.mark.spice
def test_line_deck_against_closed_form(tmp_path):
    # a line of almost no resistance is one capacitor behind the drive, a single pole with a closed-form ramp
    # response
    setup = ch.make_setup(commands.TYPICAL)
    ohms, capacitance, load = 2000.0, 30e-15, 5e-15
    deck, counts = rule.deck("hand", 1e-3, capacitance, ohms, load, setup)
    values = spice.run(deck, tmp_path / "hand")
    tau = ohms * (capacitance + load)
    ramp = setup.ramp(convergence.SLEW)

    def crossing(level):
        return ramp_crossing(level, ramp, tau)

    for end in ("near", "far"):
        assert values[f"n1_{end}_delay"] == pytest.approx(crossing(0.5) - ramp / 2, rel=2e-3)
        assert values[f"n1_{end}_slew"] == pytest.approx(crossing(0.8) - crossing(0.2), rel=2e-3)
    assert counts == [1, 2]
