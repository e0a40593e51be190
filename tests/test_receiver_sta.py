from pathlib import Path

import pytest

from umbrellabus import cli
from umbrellabus.pending import Row
from umbrellabus.straps import annotation, commands
from umbrellabus.straps.designs import StrapError

from support import made_up_liberty

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DESIGN = "m1_200_ub_einvn_close_1_x1"
SLOW = "ss_125C_1v60"
MISS = (annotation.LeastLoad("d1/Z", "ub_ebufn_close_8", 40e-15, 47.8e-15, False),)


# keys and verdicts by corner

def test_keys():
    assert annotation.key(DESIGN) == f"strap-min-capacitance:{DESIGN}"
    assert annotation.key(DESIGN, SLOW) == f"strap-min-capacitance:{DESIGN}/{SLOW}"
    assert commands.LEAST_LOAD_CORNERS == (commands.TYPICAL, SLOW)


def test_typical_row_leaves_slow_corner_unlisted():
    listed = [Row(f"strap-min-capacitance:{DESIGN}", "a miss at the typical corner", 3)]
    assert annotation.verdict(DESIGN, MISS, listed) == ("MISS, listed on line 3", True)
    assert annotation.verdict(DESIGN, MISS, listed, SLOW) == ("MISS, not listed", False)


def test_slow_row_leaves_typical_corner_unlisted():
    listed = [Row(f"strap-min-capacitance:{DESIGN}/{SLOW}", "a miss at the slow corner", 4)]
    assert annotation.verdict(DESIGN, MISS, listed, SLOW) == ("MISS, listed on line 4", True)
    assert annotation.verdict(DESIGN, MISS, listed) == ("MISS, not listed", False)


def test_absent_cell_listed_and_not(tmp_path):
    liberty = tmp_path / "drawn.lib"
    listed = [Row(f"strap-min-capacitance:*_ub_ebufn_close_8_x*/{SLOW}", "no cell at the slow corner", 9)]
    name = "m1_200_ub_ebufn_close_8_x2"
    assert annotation.absent(name, "ub_ebufn_close_8", liberty, listed, SLOW) == (
        "NOT RUN, drawn.lib has no cell ub_ebufn_close_8, listed on line 9", True)
    assert annotation.absent(name, "ub_ebufn_close_8", liberty, listed) == (
        "NOT RUN, drawn.lib has no cell ub_ebufn_close_8, not listed", False)
    assert annotation.absent(name, "ub_ebufn_close_8", liberty, [], SLOW)[1] is False


def test_holds_cell(tmp_path):
    path = tmp_path / "made_up.lib"
    path.write_text(made_up_liberty("  cell (ub_einvn_close_1) {\n  }\n  cell (\"quoted\") {\n  }\n"))
    assert annotation.holds_cell(path, "ub_einvn_close_1")
    assert annotation.holds_cell(path, "quoted")
    assert not annotation.holds_cell(path, "ub_einvn_close")
    assert not annotation.holds_cell(path, "ub_ebufn_close_8")
    with pytest.raises(StrapError, match="no Liberty"):
        annotation.holds_cell(tmp_path / "missing.lib", "ub_einvn_close_1")


def test_receiver_liberty_path():
    assert commands.receiver_liberty("build", SLOW) == Path("build") / "lib" / f"receiver_{SLOW}.lib"


# the whole command on the CI build, in a build folder of links so that its reports stay here

def linked_build(tmp_path, slow_library=None):
    build = tmp_path / "build"
    (build / "straps").mkdir(parents=True)
    (build / "lib").mkdir()
    for folder in ("spef", "verilog"):
        (build / "straps" / folder).symlink_to(BUILD / "straps" / folder)
    names = [f"{library}_{corner}.lib" for library in ("drawn-ci", "receiver")
             for corner in commands.LEAST_LOAD_CORNERS]
    for name in names:
        source = BUILD / "lib" / name
        if not source.is_file():
            pytest.fail(f"no {source.relative_to(ROOT)}; make receiver and make drawn-ci's stages build it")
        (build / "lib" / name).symlink_to(source)
    if slow_library is not None:
        (build / "lib" / f"drawn-ci_{SLOW}.lib").unlink()
        (build / "lib" / f"drawn-ci_{SLOW}.lib").write_text(slow_library)
    return build


def run(build, pending, capsys):
    code = cli.main(["strap-sta", "--sample", "ci", "--designs", DESIGN, "--build", str(build),
                     "--pending", str(pending)])
    return code, capsys.readouterr().out


@pytest.mark.spice
def test_both_corners(tmp_path, capsys):
    build = linked_build(tmp_path)
    pending = tmp_path / "pending"
    pending.write_text("spec:nothing  no row covers these designs\n")
    code, printed = run(build, pending, capsys)
    assert code == 0, printed
    blocks = printed.split("\n\n")
    assert [block.splitlines()[0] for block in blocks] == [
        f"OpenSTA on each design's Verilog, Liberty and SPEF at {corner} with the network of {temperature} C "
        f"(umbrellabus strap-sta --sample ci --designs {DESIGN})"
        for corner, temperature in ((commands.TYPICAL, 25), (SLOW, 125))]
    for block in blocks:
        lines = block.splitlines()
        assert lines[1] == f"{DESIGN}: every driver of every net is annotated"
        assert lines[-1].startswith("  d1/Z ub_einvn_close_1   min_capacitance ") and lines[-1].endswith(" passed")
    report = build / "checks" / "strap_annotation_ci_designs.txt"
    assert report.read_text() == printed
    for corner in commands.LEAST_LOAD_CORNERS:
        assert (build / "straps" / "sta" / corner / f"{DESIGN}.annotation.log").is_file()


@pytest.mark.spice
def test_slow_library_without_driver(tmp_path, capsys):
    build = linked_build(tmp_path, made_up_liberty("  cell (ub_einvp_close_2) {\n  }\n"))
    pending = tmp_path / "pending"
    pending.write_text("spec:nothing  no row covers these designs\n")
    code, printed = run(build, pending, capsys)
    assert code == 1
    assert f"{DESIGN}: not run\n  NOT RUN, drawn-ci_{SLOW}.lib has no cell ub_einvn_close_1, not listed" in printed

    pending.write_text(f"strap-min-capacitance:{DESIGN}/{SLOW}  the drawn library lacks the driver\n")
    code, printed = run(build, pending, capsys)
    assert code == 0
    assert f"NOT RUN, drawn-ci_{SLOW}.lib has no cell ub_einvn_close_1, listed on line 1" in printed


@pytest.mark.spice
def test_missing_receiver_liberty(tmp_path, capsys):
    build = linked_build(tmp_path)
    (build / "lib" / f"receiver_{SLOW}.lib").unlink()
    pending = tmp_path / "pending"
    pending.write_text("spec:nothing  no row covers these designs\n")
    code = cli.main(["strap-sta", "--sample", "ci", "--designs", DESIGN, "--build", str(build),
                     "--pending", str(pending)])
    assert code == 2
    assert f"no Liberty {build.resolve() / 'lib' / f'receiver_{SLOW}.lib'}" in capsys.readouterr().err
    assert not (build / "checks").exists()
