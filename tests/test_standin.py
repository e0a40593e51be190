import json
import shutil
from pathlib import Path

import pytest

from umbrellabus import pending
from umbrellabus import standin
from umbrellabus.standin import StandinError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "kitcheck.toml"
CORNER = "tt_025C_1v80"
EINVN = "sky130_fd_sc_hd__einvn_1"


def near(expected, rel=1e-9):
    # pytest.approx also allows 1e-12 absolute by default, which is more than a femtofarad or a picosecond
    return pytest.approx(expected, rel=rel, abs=0)


ENTRY = {
    "name": f"{EINVN}/{CORNER}/delay/A-Z/fall",
    "status": "fail",
    "text": "the table gives 57.26 ps at slew 122.5 ps (a straight ramp), load 4.64 fF; ngspice 83.13 ps "
            "(-31.1%, allowed 4.16 ps) from A=0 TE_B=0",
    "gate": True,
    "table_ps": 57.2579,
    "ngspice_ps": [83.13, 83.16],
}


def entry(**fields):
    return {**ENTRY, **fields}


# report items

def test_parse_item():
    item = standin.parse_item(ENTRY)
    assert (item.cell, item.corner, item.kind, item.pin) == (EINVN, CORNER, "delay", "A")
    assert item.output_rises is False
    assert item.slew == near(122.5e-12)
    assert item.load == near(4.64e-15)
    assert item.signoff_ps == near(83.145)
    assert item.table_ps == near(57.2579)


def test_parse_item_units():
    text = ("the table gives 1013 ps at slew 1.5 ns (a straight ramp), load 0.09683 pF, Z starting at 0 V; "
            "ngspice 1067 ps (-5.1%, allowed 53.4 ps) from A=0 TE=0")
    item = standin.parse_item(entry(name=f"sky130_fd_sc_hd__einvp_2/{CORNER}/slew/TE-Z/rise/between", text=text,
                                    table_ps=1013.0, ngspice_ps=1067.0))
    assert (item.kind, item.pin, item.output_rises) == ("slew", "TE", True)
    assert item.slew == near(1.5e-9)
    assert item.load == near(96.83e-15)
    assert item.signoff_ps == near(1067.0)


@pytest.mark.parametrize("suffix, sense", [("~neg", "negative_unate"), ("~pos", "positive_unate"), ("", None)])
def test_parse_item_sense(suffix, sense):
    item = standin.parse_item(entry(name=f"{EINVN}/{CORNER}/delay/TE_B-Z{suffix}/rise/between"))
    assert (item.pin, item.sense, item.output_rises) == ("TE_B", sense, True)


@pytest.mark.parametrize("name", [f"{EINVN}/{CORNER}/delay/TE_B-Z~up/rise", f"{EINVN}/{CORNER}/delay/TE_B-Z~neg"])
def test_parse_item_garbled_sense(name):
    assert standin.parse_item(entry(name=name)) is None


def sense_model():
    from umbrellabus.characterise import Arc, CellModel, Table
    enable = Table([0.01, 0.5], [0.003, 0.02], [[0.1, 0.2], [0.3, 0.4]])
    disable = Table([0.01, 0.5], [0.003, 0.02], [[0.05, 0.05], [0.06, 0.06]])
    arcs = [Arc("TE_B", "three_state_enable", "negative_unate", {"cell_rise": enable}),
            Arc("TE_B", "three_state_disable", "positive_unate", {"cell_rise": disable})]
    return CellModel(EINVN, CORNER, 0.0, "(!A)", "(TE_B)", "TE_B", {}, {}, {}, arcs)


def test_table_for_picks_the_arc_by_sense():
    item = standin.parse_item(entry(name=f"{EINVN}/{CORNER}/delay/TE_B-Z~neg/rise"))
    assert standin.table_for(sense_model(), item).values[0][0] == 0.1


def test_table_for_never_reads_a_disable_arc():
    # signoff simulates no disable entry, and drops the sense where the library holds one arc from the pin
    item = standin.parse_item(entry(name=f"{EINVN}/{CORNER}/delay/TE_B-Z/rise"))
    assert standin.table_for(sense_model(), item).values[0][0] == 0.1
    item = standin.parse_item(entry(name=f"{EINVN}/{CORNER}/delay/TE_B-Z~pos/rise"))
    with pytest.raises(StandinError, match="no arc of positive_unate from TE_B"):
        standin.table_for(sense_model(), item)


def test_table_for_refuses_two_arcs_without_sense():
    model = sense_model()
    model.arcs.append(model.arcs[0])
    item = standin.parse_item(entry(name=f"{EINVN}/{CORNER}/delay/TE_B-Z/rise"))
    with pytest.raises(StandinError, match="2 arcs from TE_B"):
        standin.table_for(model, item)


def test_parse_item_without_point():
    with pytest.raises(StandinError, match="cannot read the point"):
        standin.parse_item(entry(text="the table gives 57.26 ps; ngspice 83.13 ps (-31.1%, allowed 4.16 ps)"))


def test_parse_item_without_load():
    with pytest.raises(StandinError, match="cannot read the point"):
        standin.parse_item(entry(text="the table gives 57.26 ps at slew 122.5 ps (a straight ramp)"))


@pytest.mark.parametrize("fields", [{"ngspice_ps": []}, {"ngspice_ps": None}, {"table_ps": None}])
def test_parse_item_without_figures(fields):
    with pytest.raises(StandinError, match="carries no ngspice or table figure"):
        standin.parse_item(entry(**fields))


@pytest.mark.parametrize("name", [f"{EINVN}/{CORNER}/leakage/!A&!TE_B", f"{EINVN}/{CORNER}/capacitance/A",
                                  f"{EINVN}/{CORNER}/energy/Z", f"{EINVN}/{CORNER}/delay/A-Y/fall"])
def test_parse_item_other_kind(name):
    assert standin.parse_item(entry(name=name, text="the cell's figure is 2.762 pW")) is None


def test_report_without_arcs():
    with pytest.raises(StandinError, match="no arcs check"):
        standin.failing_arcs({"checks": {"logic": {"status": "pass", "items": []}}})


def test_failing_arcs_leaves_out_passes():
    passed = entry(name=f"{EINVN}/{CORNER}/delay/TE_B-Z/rise", status="pass")
    report = {"checks": {"arcs": {"status": "open", "items": [ENTRY, passed]}}}
    assert standin.failing_arcs(report) == [ENTRY]


def test_run_without_report(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(StandinError, match="no signoff report"):
        standin.run(CONFIG, build=tmp_path)


def test_configuration_missing(tmp_path):
    with pytest.raises(StandinError, match="no signoff configuration"):
        standin.configuration(tmp_path / "kitcheck.toml")


# stand-in runs on the kit build

def build_inputs():
    build = ROOT / "build"
    needed = [build / "signoff" / "kitcheck" / "report.json",
              build / "characterise" / f"kit_{CORNER}.json"]
    netlists = sorted((build / "extracted").glob("*.spice"))
    missing = [str(path.relative_to(ROOT)) for path in needed if not path.is_file()]
    if not netlists:
        missing.append("build/extracted/*.spice")
    if missing:
        pytest.fail(f"missing {', '.join(missing)}: run `make kit` first")
    return needed + netlists


def keep_two(report_path):
    report = json.loads(report_path.read_text())
    items = report["checks"]["arcs"]["items"]
    failing = [item for item in items if item["status"] != "pass"]
    kept = [next(item for item in failing if "/A-Z/" in item["name"]),
            next(item for item in failing if "/A-Z/" not in item["name"])]
    report["checks"]["arcs"]["items"] = [item for item in items if item["status"] == "pass"] + kept
    report_path.write_text(json.dumps(report))


@pytest.mark.spice
def test_standin_on_kit(tmp_path, monkeypatch):
    # copy the build inputs so that the runs leave the project's build folder alone
    build = tmp_path / "build"
    for path in build_inputs():
        target = build / path.relative_to(ROOT / "build")
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)

    # one A to Z item and one enable item exercise the flow, and `make standin` runs them all
    keep_two(build / "signoff" / "kitcheck" / "report.json")
    monkeypatch.chdir(ROOT)
    name, outcomes, others = standin.run(CONFIG, build=build)
    assert name == "kitcheck"
    assert len(outcomes) == 2
    assert others == []

    report = json.loads((build / "signoff" / "kitcheck" / "report.json").read_text())
    failing = {item["name"] for item in standin.failing_arcs(report)}
    assert {outcome.item.name for outcome in outcomes} == failing

    percent, floor = pending.limits(ROOT / "signoff" / "kitcheck.limits.toml")
    print()
    print(standin.summary(name, outcomes, others, percent, floor))
    assert [outcome.item.name for outcome in outcomes if not outcome.passed] == []

    rows = [row for row in pending.read(ROOT / "signoff" / "pending") if row.tool]
    uncovered = [outcome.item.name for outcome in outcomes
                 if not any(row.covers(f"{name}:arcs:{outcome.item.name}") for row in rows)]
    assert uncovered == []


# the own capacitance that each edge's external load leaves out

class Header:
    capacitance_scale = 1e-12


class Setup:
    header = Header()


class Model:
    def __init__(self, rise, fall):
        self.capacitance = {"Z": {"capacitance": max(rise, fall), "rise_capacitance": rise,
                                  "fall_capacitance": fall}}


@pytest.mark.parametrize("rise, fall", [(0.0032, 0.0030), (0.0030, 0.0032)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_own_capacitance_follows_the_item_edge(rise, fall, edge):
    item = standin.parse_item(entry(name=f"{EINVN}/{CORNER}/delay/A-Z/{edge}"))
    expected = rise if edge == "rise" else fall
    assert standin.own_capacitance(Model(rise, fall), item, Setup()) == near(expected * 1e-12)


# a cell library's items, whose figures stand in their text

CELL_ENTRY = {"name": "ub_einvn_close_1/tt_025C_1v80/delay/A-Z/fall", "status": "fail",
              "text": "the table gives 165.3 ps at slew 1075 ps (a straight ramp), load 4.64 fF; ngspice 198.3 ps "
                      "(-16.6%, allowed 9.91 ps) from A=0 TE_B=0"}


def test_parse_item_from_text():
    item = standin.parse_item(CELL_ENTRY)
    assert (item.table_ps, item.signoff_ps) == (165.3, 198.3)
    assert item.slew == pytest.approx(1075e-12) and item.load == pytest.approx(4.64e-15)
    assert not item.output_rises


@pytest.mark.parametrize("text", ["the table gives 165.3 ps at slew 1075 ps, load 4.64 fF; spice 198.3 ps",
                                  "the table gives many ps at slew 1075 ps, load 4.64 fF; ngspice 198.3 ps"])
def test_parse_item_from_garbled_text(text):
    with pytest.raises(StandinError, match="carries no ngspice or table figure"):
        standin.parse_item({**CELL_ENTRY, "text": text})


# rows and verdicts of items whose whole-index run misses signoff's figure

def outcome(whole_ps, direct_ps=160.44):
    item = standin.parse_item(CELL_ENTRY)
    stands_in = abs(item.table_ps - direct_ps) <= max(0.05 * direct_ps, 2.0)
    explained = abs(whole_ps - item.signoff_ps) <= max(0.05 * item.signoff_ps, 2.0)
    return standin.Outcome(item, 3.22e-15, item.table_ps, direct_ps, whole_ps, stands_in, explained)


def test_row_says_when_the_whole_index_run_misses():
    explained = standin.row("umbrellabus", outcome(198.0, 165.0))
    assert standin.UNEXPLAINED not in explained and explained.endswith("(umbrellabus standin).")
    missed = standin.row("umbrellabus", outcome(218.3, 165.0))
    assert standin.UNEXPLAINED in missed
    # 218.3 against signoff's 198.3 ps
    assert "+10.1 percent from signoff's" in missed


def test_failures_need_a_row_that_owns_the_miss(tmp_path):
    unexplained = outcome(218.3, 165.0)
    stray = outcome(198.0, 120.0)
    fine = outcome(198.0, 165.0)
    path = tmp_path / "pending"
    path.write_text(standin.row("umbrellabus", unexplained) + "\n")
    rows = pending.read(path)
    names = ("umbrellabus", "umbrellabus-release")
    assert standin.failures(names, [fine, unexplained, stray], rows) == [stray]
    path.write_text(standin.row("umbrellabus-release", unexplained) + "\n")
    assert standin.failures(names, [fine, unexplained, stray], pending.read(path)) == [stray]
    assert standin.failures(("umbrellabus", "umbrellabus-ci"), [unexplained], pending.read(path)) == [unexplained]
    path.write_text(f"umbrellabus:arcs:{CELL_ENTRY['name']}  tool: signoff loads Z with the whole index\n")
    assert standin.failures(names, [unexplained, fine], pending.read(path)) == [unexplained]


def test_other_items_need_a_row_that_is_not_a_tool_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("umbrellabus-release:arcs:ub_ebufn_close_8/ss_125C_1v60/run  left out of the library\n"
                    "umbrellabus:arcs:ub_einvn_far_1/tt_025C_1v80/run  tool: a row of another kind\n")
    rows = pending.read(path)
    others = ["ub_ebufn_close_8/ss_125C_1v60/run", "ub_einvn_far_1/tt_025C_1v80/run", "ub_einvn_close_1/tt_025C_1v80/run"]
    names = ("umbrellabus", "umbrellabus-release")
    assert standin.unlisted_others(names, others, rows) == others[1:]
    assert standin.unlisted_others(names, list(reversed(others)), rows) == list(reversed(others[1:]))
    assert standin.unlisted_others(("umbrellabus", "umbrellabus-ci"), others, rows) == others
