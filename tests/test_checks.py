import json

import pytest
from liberty.parser import parse_liberty

from umbrellabus import characterise as ch
from umbrellabus import checks
from umbrellabus import cli
from umbrellabus import disablecheck
from umbrellabus import pinac
from umbrellabus.characterise import Arc, CellModel, Table
from umbrellabus.checks import ChecksError
from umbrellabus.disablecheck import Outcome, Point

EINVN = "sky130_fd_sc_hd__einvn_1"
EINVP = "sky130_fd_sc_hd__einvp_2"
CORNER = "tt_025C_1v80"
PERCENT = 5.0
FLOOR = 2.0
PICO = 1e-12
FEMTO = 1e-15
SLEWS = [0.01, 0.5]
LOADS = [0.0025, 0.02, 0.24]
DISABLE_KEY = f"arc:{EINVN}/{CORNER}/TE_B-Z/three_state_disable"


def table(offset):
    return Table(SLEWS, LOADS, [[offset + 0.011, offset + 0.012, offset + 0.013],
                                [offset + 0.021, offset + 0.022, offset + 0.023]])


def unseen(passed=True, worsts=(("cell_rise", 0.4, 0), ("cell_fall", 0.3, 0))):
    tables = {name: {"worst": {"table": name, "slew": 40 * PICO, "load": 8 * FEMTO, "model": 1.0, "reference": 1.0,
                               "percent": 5.0 * fraction, "fraction_of_bound": fraction, "passed": not misses},
                     "misses": misses}
              for name, fraction, misses in worsts}
    return {"grid": [2, 3], "refined": [2, 3], "points": 6, "unseen": {"points": 2, "passed": passed,
                                                                      "tables": tables}}


def failing_unseen():
    return unseen(False, (("cell_rise", 1.5, 2), ("cell_fall", 0.3, 0)))


def model(cell=EINVN, combinational=None, enable=None):
    enable_pin, active_low = ("TE_B", True) if "einvn" in cell else ("TE", False)
    delays = {name: table(step) for step, name in enumerate(("cell_rise", "cell_fall", "rise_transition",
                                                            "fall_transition"))}
    pin = {"capacitance": 0.0024, "rise_capacitance": 0.0023, "fall_capacitance": 0.0025}
    return CellModel(
        cell=cell, corner=CORNER, area=6.256, function="(!A)",
        three_state=f"({enable_pin})" if active_low else f"(!{enable_pin})", enable=enable_pin,
        capacitance={"A": pin, enable_pin: pin,
                     "Z": {"capacitance": 0.0019, "rise_capacitance": 0.0018, "fall_capacitance": 0.0019,
                           "rise_capacitance_range": [0.0017, 0.0018], "fall_capacitance_range": [0.0016, 0.0019]}},
        bias={},
        leakage={"states": {}, "when": {"!A&!TE_B": 0.0123, "A&TE_B": 0.0456}},
        arcs=[Arc("A", "combinational", "negative_unate", delays, checks=combinational or unseen()),
              Arc(enable_pin, "three_state_enable", "negative_unate" if active_low else "positive_unate", delays,
                  checks=enable or unseen()),
              Arc(enable_pin, "three_state_disable", "positive_unate" if active_low else "negative_unate",
                  {"cell_rise": table(3.0), "cell_fall": table(3.1)},
                  checks={"grid": [2, 3], "refined": [2, 3], "points": 6})])


def outcome(cell, place, error_ps, direct_ps, slew, load):
    passed = abs(error_ps) <= max(abs(direct_ps) * PERCENT / 100, FLOOR)
    point = Point(cell, True, slew, load, load - 1.9 * FEMTO, place)
    return Outcome(point, direct_ps + error_ps, direct_ps, error_ps, 100 * error_ps / abs(direct_ps), passed)


def disable_report(grid=(0.5, 100.0), third=(0.4, 100.0), cells=(EINVN,), kept=None):
    outcomes = []
    for cell in cells:
        outcomes.append(outcome(cell, "grid", *grid, 100 * PICO, 5 * FEMTO))
        outcomes.append(outcome(cell, "third", *third, 40 * PICO, 2.5 * FEMTO))
        if kept is not None:
            outcomes.append(outcome(cell, "kept", *kept, 29 * PICO, 50 * FEMTO))
    return disablecheck.summary(outcomes, PERCENT, FLOOR)


# reading the disable report

def test_read_disable(tmp_path):
    path = tmp_path / "disable_kit_tt_025C_1v80.json"
    disablecheck.save(disable_report(), path)
    report = checks.read_disable(path, {EINVN: model()})
    assert report[EINVN]["passed"] is True


def test_read_disable_missing(tmp_path):
    with pytest.raises(ChecksError, match="no disable check report"):
        checks.read_disable(tmp_path / "disable_kit_tt_025C_1v80.json", {EINVN: model()})


def test_read_disable_garbled(tmp_path):
    path = tmp_path / "disable_kit_tt_025C_1v80.json"
    path.write_text(json.dumps(disable_report())[:-20])
    with pytest.raises(ChecksError, match="cannot read disable_kit_tt_025C_1v80.json"):
        checks.read_disable(path, {EINVN: model()})


@pytest.mark.parametrize("entry", [None, "passed", {"points": 36, "misses": 0}, {"passed": "true"}])
def test_read_disable_without_verdict(tmp_path, entry):
    report = disable_report(cells=(EINVP,))
    if entry is not None:
        report[EINVN] = entry
    path = tmp_path / "disable_kit_tt_025C_1v80.json"
    path.write_text(json.dumps(report))
    with pytest.raises(ChecksError, match=f"holds no verdict for {EINVN}"):
        checks.read_disable(path, {EINVN: model(), EINVP: model(EINVP)})


# judging the arcs

def test_passing_model_is_untouched():
    chosen = model()
    kept, left_out = checks.judged_models({EINVN: chosen}, disable_report())
    assert left_out == []
    assert kept == {EINVN: chosen}


def test_disable_miss_leaves_out_only_that_arc():
    chosen = model()
    kept, left_out = checks.judged_models({EINVN: chosen}, disable_report(grid=(-6.0, 100.0)))
    assert [key for key, _ in left_out] == [DISABLE_KEY]
    assert [arc.timing_type for arc in kept[EINVN].arcs] == ["combinational", "three_state_enable"]
    assert len(chosen.arcs) == 3


def test_unseen_miss_leaves_out_that_arc():
    kept, left_out = checks.judged_models({EINVN: model(combinational=failing_unseen())}, disable_report())
    assert [key for key, _ in left_out] == [f"arc:{EINVN}/{CORNER}/A-Z/combinational"]
    assert [arc.timing_type for arc in kept[EINVN].arcs] == ["three_state_enable", "three_state_disable"]


def test_release_misses_keep_arcs_out_when_nothing_misses_here():
    # a run on the committed grid clears its verdict when the release run missed, whatever its own points gave
    release_missed = unseen()
    release_missed["unseen"].update(passed=False, release_passed=False, subset=True)
    report = disable_report()
    report[EINVN].update(passed=False, release_passed=False, subset=True)
    kept, left_out = checks.judged_models({EINVN: model(enable=release_missed)}, report)
    assert [key for key, _ in left_out] == [f"arc:{EINVN}/{CORNER}/TE_B-Z/three_state_enable", DISABLE_KEY]
    assert all("the release run's" in reason for _, reason in left_out)
    assert [arc.timing_type for arc in kept[EINVN].arcs] == ["combinational"]


def test_cell_whose_arcs_all_miss_is_dropped():
    models = {EINVN: model(combinational=failing_unseen(), enable=failing_unseen()), EINVP: model(EINVP)}
    kept, left_out = checks.judged_models(models, disable_report(grid=(-6.0, 100.0), cells=(EINVN, EINVP)))
    assert list(kept) == [EINVP]
    assert [key for key, _ in left_out] == [f"arc:{EINVN}/{CORNER}/A-Z/combinational",
                                            f"arc:{EINVN}/{CORNER}/TE_B-Z/three_state_enable", DISABLE_KEY,
                                            f"arc:{EINVP}/{CORNER}/TE-Z/three_state_disable"]


def test_arc_without_unseen_record_fails():
    chosen = model(combinational={"grid": [2, 3], "refined": [2, 3], "points": 6})
    with pytest.raises(ChecksError, match="combinational has no unseen-point record"):
        checks.judged_models({EINVN: chosen}, disable_report())


# miss texts

@pytest.mark.parametrize("grid, third, named", [
    ((-6.0, 100.0), (3.0, 100.0), "worst -6.00 percent (-6.00 ps) at 100 ps and 5 fF"),
    ((3.0, 100.0), (-6.0, 100.0), "worst -6.00 percent (-6.00 ps) at 40 ps and 2.5 fF"),
    ((-8.0, 100.0), (6.0, 100.0), "worst -8.00 percent (-8.00 ps) at 100 ps and 5 fF"),
    ((6.0, 100.0), (-8.0, 100.0), "worst -8.00 percent (-8.00 ps) at 40 ps and 2.5 fF"),
])
def test_disable_miss_text_names_the_worst(grid, third, named):
    chosen = model()
    report = disable_report(grid, third)
    reason = checks.miss(chosen, chosen.arcs[2], report)
    misses = sum(abs(error) > max(direct * PERCENT / 100, FLOOR) for error, direct in (grid, third))
    assert reason == f"the disable check misses at {misses} of 2 points, {named}"


@pytest.mark.parametrize("grid, third, named", [
    ((-3.0, 100.0), (2.5, 20.0), "worst +12.50 percent (+2.50 ps) at 40 ps and 2.5 fF"),
    ((2.5, 20.0), (-3.0, 100.0), "worst +12.50 percent (+2.50 ps) at 100 ps and 5 fF"),
])
def test_disable_miss_text_names_the_miss(grid, third, named):
    # -3 ps at 100 ps passes and +2.5 ps at 20 ps misses, so the text names the miss, not the larger error in ps
    chosen = model()
    reason = checks.miss(chosen, chosen.arcs[2], disable_report(grid, third))
    assert reason == f"the disable check misses at 1 of 2 points, {named}"


@pytest.mark.parametrize("third, kept, named", [
    ((2.5, 20.0), (4.8, 25.5), "worst +18.82 percent (+4.80 ps) at 29 ps and 50 fF"),
    ((4.8, 25.5), (2.5, 20.0), "worst +18.82 percent (+4.80 ps) at 40 ps and 2.5 fF"),
])
def test_disable_miss_text_names_a_kept_point(third, kept, named):
    chosen = model()
    reason = checks.miss(chosen, chosen.arcs[2], disable_report((0.5, 100.0), third, kept=kept))
    assert reason == f"the disable check misses at 2 of 3 points, {named}"


@pytest.mark.parametrize("rise, fall, named", [
    (1.5, 1.2, "worst cell_rise +7.50 percent"),
    (1.2, 1.5, "worst cell_fall +7.50 percent"),
])
def test_unseen_miss_text_names_the_worst(rise, fall, named):
    record = unseen(False, (("cell_rise", rise, 2), ("cell_fall", fall, 1), ("rise_transition", 0.9, 0)))
    chosen = model(enable=record)
    reason = checks.miss(chosen, chosen.arcs[1], disable_report())
    assert reason == f"the unseen-point check misses at 3 of 6 table points, {named} at 40 ps and 8 fF"


# writing Liberty

@pytest.fixture
def build(tmp_path, monkeypatch):
    # these cases judge the checks' leave-outs, so every cell sits well inside the kit median
    monkeypatch.setattr(cli.kitcompare, "reference_median", lambda setup, model: 5.0)
    folder = tmp_path / "build"
    ch.save({EINVN: model(), EINVP: model(EINVP)}, folder / "characterise" / f"kit_{CORNER}.json")
    report = {**disable_report(grid=(-6.0, 100.0)), **disable_report(cells=(EINVP,))}
    disablecheck.save(report, checks.disable_path(folder, "kit", CORNER))
    pinac.save(capacitance_report(), cli.capacitance_path(folder, "kit", CORNER))
    return folder


def capacitance_report(errors=None):
    # every pin of both cells within its bound unless an error in fF is given for a cell and pin
    errors = errors or {}
    figures = []
    for cell in (EINVN, EINVP):
        enable = "TE_B" if cell == EINVN else "TE"
        for pin, tag in (("A", "a"), (enable, "enable"), ("Z", "z_a_low")):
            error = errors.get((cell, pin), 0.01) * FEMTO
            figures.append(pinac.Figure(cell, tag, pin, "rise", 2 * FEMTO + error, 2 * FEMTO, 2 * FEMTO,
                                        pinac.bound(pin, 1)))
    return pinac.summary(figures)


def pending_list(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("spec:sdf  not built yet: write_sdf and read_sdf on every strap design\n"
                    + "".join(f"{row}\n" for row in rows))
    return path


def liberty(build, *arguments):
    return cli.main(["liberty", "--build", str(build), "--corner", CORNER, "--set", "kit", *arguments])


def cell_names(path):
    library = parse_liberty(path.read_text())
    return [str(group.args[0]).strip('"') for group in library.get_groups("cell")]


def timing_types(path, cell):
    library = parse_liberty(path.read_text())
    pin = library.get_groups("cell", cell)[0].get_groups("pin", "Z")[0]
    return [str(group["timing_type"]) for group in pin.get_groups("timing")]


def test_liberty_refuses_an_unlisted_arc(build, tmp_path, capsys):
    pending = pending_list(tmp_path)
    assert liberty(build, "--pending", str(pending)) == 1
    out = capsys.readouterr().out
    assert f"left out {DISABLE_KEY}: the disable check misses at 1 of 2 points" in out
    assert f"{DISABLE_KEY}: left out of the library and not listed in {pending}" in out


@pytest.mark.parametrize("row", [f"{DISABLE_KEY}  not built yet: the disable check misses on this cell",
                                 f"arc:{EINVN}/*/TE_B-Z/*  not built yet: the disable check misses on this cell"])
def test_liberty_leaves_out_a_listed_arc(build, tmp_path, capsys, row):
    assert liberty(build, "--pending", str(pending_list(tmp_path, row))) == 0
    out = capsys.readouterr().out
    assert "liberty kit_tt_025C_1v80: 2 cells written, 1 parts left out" in out
    assert "not listed" not in out
    whole = build / "lib" / f"kit_{CORNER}.lib"
    for path in (whole, build / "lib" / CORNER / f"{EINVN}.lib"):
        assert timing_types(path, EINVN) == ["combinational", "three_state_enable"]
    assert timing_types(whole, EINVP) == ["combinational", "three_state_enable", "three_state_disable"]


def test_liberty_without_disable_report(build, tmp_path, capsys):
    checks.disable_path(build, "kit", CORNER).unlink()
    assert liberty(build, "--pending", str(pending_list(tmp_path, f"{DISABLE_KEY}  not built yet"))) == 2
    assert "no disable check report" in capsys.readouterr().err
    assert not (build / "lib").exists()


def test_liberty_without_a_cell_verdict(build, tmp_path, capsys):
    disablecheck.save(disable_report(cells=(EINVP,)), checks.disable_path(build, "kit", CORNER))
    assert liberty(build, "--pending", str(pending_list(tmp_path))) == 2
    assert f"holds no verdict for {EINVN}" in capsys.readouterr().err


CAPACITANCE_KEY = f"capacitance:{EINVP}/{CORNER}/TE"


@pytest.fixture
def plain_build(build):
    # the same records under the plain set, whose libraries the AC check gates
    for path in (build / "characterise" / f"kit_{CORNER}.json", checks.disable_path(build, "kit", CORNER),
                 cli.capacitance_path(build, "kit", CORNER)):
        path.rename(path.with_name(path.name.replace("kit_", "plain_")))
    return build


def plain_liberty(build, *arguments):
    return cli.main(["liberty", "--build", str(build), "--corner", CORNER, "--set", "plain", *arguments])


@pytest.mark.parametrize("error, kept", [(0.0999, True), (0.1001, False), (-0.1001, False)])
def test_liberty_leaves_out_a_cell_whose_pin_misses(plain_build, tmp_path, capsys, error, kept):
    pinac.save(capacitance_report({(EINVP, "TE"): error}), cli.capacitance_path(plain_build, "plain", CORNER))
    pending = pending_list(tmp_path, f"{DISABLE_KEY}  not built yet: the disable check misses on this cell",
                           f"{CAPACITANCE_KEY}  its enable pin misses the AC sweep")
    assert plain_liberty(plain_build, "--pending", str(pending)) == 0
    out = capsys.readouterr().out
    assert cell_names(plain_build / "lib" / f"plain_{CORNER}.lib") == ([EINVN, EINVP] if kept else [EINVN])
    assert (f"left out {CAPACITANCE_KEY}: the rise capacitance at enable is" in out) is not kept


def test_liberty_needs_a_row_for_a_pin_that_misses(plain_build, tmp_path, capsys):
    pinac.save(capacitance_report({(EINVP, "Z"): 0.2}), cli.capacitance_path(plain_build, "plain", CORNER))
    pending = pending_list(tmp_path, f"{DISABLE_KEY}  not built yet: the disable check misses on this cell")
    assert plain_liberty(plain_build, "--pending", str(pending)) == 1
    assert f"capacitance:{EINVP}/{CORNER}/Z: left out of the library and not listed" in capsys.readouterr().out


def test_liberty_without_capacitance_report(plain_build, tmp_path, capsys):
    cli.capacitance_path(plain_build, "plain", CORNER).unlink()
    pending = pending_list(tmp_path, f"{DISABLE_KEY}  not built yet")
    assert plain_liberty(plain_build, "--pending", str(pending)) == 2
    assert "no pin capacitance report" in capsys.readouterr().err
    assert not (plain_build / "lib").exists()


def test_kit_library_is_not_gated_by_the_capacitance_check(build, tmp_path, capsys):
    pinac.save(capacitance_report({(EINVP, "Z"): 0.2}), cli.capacitance_path(build, "kit", CORNER))
    pending = pending_list(tmp_path, f"{DISABLE_KEY}  not built yet: the disable check misses on this cell")
    assert liberty(build, "--pending", str(pending)) == 0
    assert "capacitance:" not in capsys.readouterr().out


def test_liberty_on_a_wrong_kit(build, tmp_path, capsys):
    assert liberty(build, "--kit", "nokit", "--pending", str(pending_list(tmp_path))) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# the kit median of each cell

CELL_KEY = f"kitcheck:liberty:{EINVP}/{CORNER}/present"


@pytest.mark.parametrize("median, kept", [(10.0, True), (10.001, False)])
def test_liberty_leaves_out_a_cell_past_the_kit_median(build, tmp_path, capsys, monkeypatch, median, kept):
    medians = {EINVN: 9.0, EINVP: median}
    monkeypatch.setattr(cli.kitcompare, "reference_median", lambda setup, model: medians[model.cell])
    pending = pending_list(tmp_path, f"{DISABLE_KEY}  not built yet: the disable check misses on this cell",
                           f"{CELL_KEY}  its median lies over the bound")
    assert liberty(build, "--pending", str(pending)) == 0
    out = capsys.readouterr().out
    assert cell_names(build / "lib" / f"kit_{CORNER}.lib") == ([EINVN, EINVP] if kept else [EINVN])
    assert (f"left out {CELL_KEY}: its median error against the kit's tables is 10.00 percent" in out) is not kept
    assert f"median error of {EINVP} against the kit's tables: {median:.2f} percent (limit 10)" in out


@pytest.mark.parametrize("first, second", [(31.0, 6.0), (6.0, 31.0)])
def test_liberty_needs_a_row_for_each_cell_left_out(build, tmp_path, capsys, monkeypatch, first, second):
    medians = {EINVN: first, EINVP: second}
    monkeypatch.setattr(cli.kitcompare, "reference_median", lambda setup, model: medians[model.cell])
    pending = pending_list(tmp_path, f"{DISABLE_KEY}  not built yet: the disable check misses on this cell")
    assert liberty(build, "--pending", str(pending)) == 1
    out = capsys.readouterr().out
    dropped = EINVN if first > second else EINVP
    assert f"kitcheck:liberty:{dropped}/{CORNER}/present: left out of the library and not listed" in out
    assert out.count("left out of the library and not listed") == 1


def test_cost_text_sums_every_arc_and_its_checked_points():
    timed = unseen()
    timed["seconds"] = 3.0
    untimed = unseen()
    untimed["points"] = 10
    untimed["seconds"] = 1.0
    chosen = model(combinational=timed, enable=untimed)
    chosen.arcs[2].checks["seconds"] = 2.0
    line = checks.cost_text([chosen]).splitlines()[-1].split()
    # 6 and 10 grid points with 2 unseen points each, and 6 disable points
    assert line == [EINVN, "26", "6.0", "0.231", "0", "0.0"]


def test_cost_text_adds_the_step_runs_of_a_close_enable_arc():
    timed = unseen()
    timed["seconds"] = 3.0
    timed["step"] = {"runs": 33, "seconds": 4.5}
    chosen = model(enable=timed)
    line = checks.cost_text([chosen]).splitlines()[-1].split()
    assert line[-2:] == ["33", "4.5"]


@pytest.mark.parametrize("view, key", [(None, f"capacitance:{EINVN}/{CORNER}/Z"),
                                       ("extracted", f"capacitance:{EINVN}/extracted/{CORNER}/Z")])
def test_capacitance_key_names_the_view(view, key):
    assert checks.capacitance_key(EINVN, CORNER, "Z", view) == key
