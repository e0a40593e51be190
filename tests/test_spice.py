import pytest

from umbrellabus import spice
from umbrellabus.spice import Deck, SpiceError

DELAY = "meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1"


def rc_deck(name, netlist="", control="", measure=DELAY, expects=("delay",)):
    text = "\n".join([
        f"{name} resistor and capacitor",
        "v1 in 0 pulse(0 1 0.1n 20p 20p 1n 4n)",
        "r1 in out 1k",
        "c1 out 0 1p",
        netlist,
        ".control",
        "set num_threads=1",
        "tran 1p 3n",
        control,
        measure,
        ".endc",
        ".end",
        "",
    ])
    return Deck(name, text, list(expects))


# parsing

def test_parse_values():
    text = "\n".join([
        "No. of Data Rows : 3020",
        "delay               =  6.931637e-10 targ=  8.031637e-10 trig=  1.100000e-10",
        "Supply_0_1 = -3.5e-13",
        "leakage = .25",
        "count = 12",
        " meas tran never trig v(in) val=2 rise=1 targ v(out) val=0.5 rise=1 failed!",
        "step_limit 0",
    ])
    assert spice.parse_values(text) == {"delay": 6.931637e-10, "supply_0_1": -3.5e-13, "leakage": 0.25,
                                        "count": 12.0}


def test_parse_values_skips_words():
    assert spice.parse_values("delay = failed\nnote = nan\n") == {}


@pytest.mark.parametrize("line", ["c_a_071 = 5.74976E", "c_a_071 = 5.74976E-", "c_a_071 = 5.7.4"])
def test_parse_values_skips_a_number_cut_short(line):
    assert spice.parse_values(line + "\n") == {}


def test_run_reads_values_from_stdout_and_errors_from_both(tmp_path):
    # stderr text never counts as a value, but an error there still fails the deck
    def fake(name, stderr):
        path = tmp_path / name
        path.write_text(f"#!/bin/sh\necho 'delay = 1e-9'\necho '{stderr}' >&2\n")
        path.chmod(0o755)
        return str(path)

    values = spice.run(rc_deck("quiet"), tmp_path / "quiet", ngspice=fake("quiet.sh", "shadow = 7"))
    assert values == {"delay": 1e-9}
    with pytest.raises(SpiceError, match="no such vector out"):
        spice.run(rc_deck("loud"), tmp_path / "loud", ngspice=fake("loud.sh", "Error: no such vector out"))


# single runs

def test_run_clean(tmp_path):
    values = spice.run(rc_deck("clean"), tmp_path / "clean")
    # a 1k by 1p ramp reaches half swing after about ln 2 of its time constant
    assert values["delay"] == pytest.approx(0.693e-9, rel=0.01)
    assert (tmp_path / "clean" / "deck.sp").is_file()
    assert (tmp_path / "clean" / "deck.log").is_file()


def test_run_clears_an_earlier_run_folder(tmp_path):
    folder = tmp_path / "clean"
    folder.mkdir()
    (folder / "deck.sp").write_text("earlier deck\n")
    (folder / "stale.log").write_text("delay = 1\n")
    spice.run(rc_deck("clean"), folder)
    assert not (folder / "stale.log").exists()


@pytest.mark.parametrize("contents", [{"notes.txt": "kept\n"}, {"deck.sp": "earlier deck\n", "src/": None}],
                         ids=["no deck", "holds a folder"])
def test_run_leaves_other_folders_alone(tmp_path, contents):
    folder = tmp_path / "tree"
    folder.mkdir()
    for name, text in contents.items():
        if name.endswith("/"):
            (folder / name).mkdir()
        else:
            (folder / name).write_text(text)
    with pytest.raises(SpiceError, match="is not a run folder"):
        spice.run(rc_deck("tree"), folder)
    assert sorted(entry.name for entry in folder.iterdir()) == sorted(name.rstrip("/") for name in contents)


@pytest.mark.parametrize("netlist, control", [
    ("r2 in out", ""),
    (".foo bar", ""),
    ("c2 out 0 1p 3 4 5", ""),
    ("", "letx = 3"),
    ("", "echo $&nosuch"),
], ids=["short resistor line", "unknown dot command", "extra capacitor field", "unknown command",
        "unknown variable"])
def test_run_syntax_error(tmp_path, netlist, control):
    with pytest.raises(SpiceError):
        spice.run(rc_deck("syntax", netlist=netlist, control=control), tmp_path / "syntax")


def test_run_ngspice_error(tmp_path):
    deck = rc_deck("nomodel", netlist="m1 out in 0 0 nomodel w=1u l=1u")
    with pytest.raises(SpiceError, match="ngspice exited with 1"):
        spice.run(deck, tmp_path / "nomodel")


def test_run_measurement_fails(tmp_path):
    deck = rc_deck("uncrossed", measure=DELAY.replace("trig v(in) val=0.5", "trig v(in) val=2"))
    with pytest.raises(SpiceError, match="delay was left unset"):
        spice.run(deck, tmp_path / "uncrossed")


def test_run_unexpected_measurement_fails(tmp_path):
    never = DELAY.replace("delay trig v(in) val=0.5", "never trig v(in) val=2")
    deck = rc_deck("unexpected", measure=DELAY + "\n" + never)
    with pytest.raises(SpiceError, match="ngspice reported: .*never"):
        spice.run(deck, tmp_path / "unexpected")


def test_run_step_limit(tmp_path):
    limit = "\n".join(["let steps = length(time)", "if steps > 10", "  echo step_limit 0", "  quit 3", "end"])
    deck = rc_deck("limited", measure=DELAY + "\n" + limit)
    with pytest.raises(SpiceError, match="hit its limit"):
        spice.run(deck, tmp_path / "limited")


def test_run_under_step_limit(tmp_path):
    limit = "\n".join(["let steps = length(time)", "if steps > 200000", "  echo step_limit 0", "  quit 3", "end"])
    assert "delay" in spice.run(rc_deck("roomy", measure=DELAY + "\n" + limit), tmp_path / "roomy")


def test_run_expected_name_missing(tmp_path):
    deck = rc_deck("short", expects=("delay", "transition", "supply"))
    with pytest.raises(SpiceError, match="transition was left unset and 1 more"):
        spice.run(deck, tmp_path / "short")


def test_run_missing_ngspice(tmp_path):
    with pytest.raises(SpiceError, match="nongspice is not on PATH"):
        spice.run(rc_deck("clean"), tmp_path / "clean", ngspice="nongspice")


# batches

def test_run_all_in_own_folders(tmp_path):
    decks = [rc_deck("first"), rc_deck("broken", netlist=".foo bar"), rc_deck("third", expects=("delay", "absent")),
             rc_deck("fourth")]
    results = spice.run_all(decks, tmp_path, jobs=2)
    assert [type(result) for result in results] == [dict, SpiceError, SpiceError, dict]
    assert results[1].deck == "broken"
    assert "absent was left unset" in results[2].reason
    assert results[0]["delay"] == results[3]["delay"]
    for deck in decks:
        assert (tmp_path / deck.name / "deck.sp").read_text() == deck.text
        assert (tmp_path / deck.name / "deck.log").is_file()


def test_run_all_missing_ngspice(tmp_path):
    results = spice.run_all([rc_deck("first"), rc_deck("second")], tmp_path, jobs=2, ngspice="nongspice")
    assert all(isinstance(result, SpiceError) for result in results)


def test_render_missing_template():
    with pytest.raises(FileNotFoundError):
        spice.render("absent.sp")


def test_cores_follow_the_affinity(monkeypatch):
    # two cores of a larger machine, as taskset or a cpuset leaves them
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {2, 5})
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 8)
    assert spice.cores() == 2


def test_cores_without_affinity(monkeypatch):
    monkeypatch.delattr(spice.os, "sched_getaffinity")
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 3)
    assert spice.cores() == 3
