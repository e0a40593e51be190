import shlex
from pathlib import Path

import pytest

from umbrellabus import kit
from umbrellabus.straps import annotation
from umbrellabus.straps.designs import StrapError

CASES = Path(__file__).resolve().parent / "cases" / "straps"
CLOSE = "m1_200_ub_einvn_close_1_x1"
FAR = "m2_2000_ub_einvn_far_1_x8"

# logs of real runs on the built straps, whose SPEF holds every net of the design
CLOSE_LOG = (CASES / f"{CLOSE}.annotation.log").read_text()
FAR_LOG = (CASES / f"{FAR}.annotation.log").read_text()
# a real run with r:A and its resistor taken out of net bus
NO_LOAD_LOG = (CASES / f"{CLOSE}_no_load.annotation.log").read_text()
# real runs on the earlier SPEF, which held net bus alone, so every port net went unannotated
CLOSE_BUS_ONLY_LOG = (CASES / f"{CLOSE}_bus_only.annotation.log").read_text()
FAR_BUS_ONLY_LOG = (CASES / f"{FAR}_bus_only.annotation.log").read_text()
# the earlier SPEF with r:A left out, and one that held net X alone
PARTIAL_LOG = (CASES / f"{CLOSE}_partial.annotation.log").read_text()
BARE_LOG = (CASES / f"{CLOSE}_bare.annotation.log").read_text()


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# parsing

def test_fully_annotated():
    result = annotation.read_log(CLOSE_LOG, CLOSE)
    assert result.drivers == ("d1/Z",)
    assert result.unannotated == ()
    assert result.partial == ()
    assert result.summary == "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
    assert result.listing == "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"


def test_eight_drivers():
    result = annotation.read_log(FAR_LOG, FAR)
    assert result.drivers == tuple(f"d{number}/Z" for number in range(1, 9))
    assert result.unannotated == ()
    assert result.partial == ()


def test_text():
    assert annotation.text(annotation.read_log(CLOSE_LOG, CLOSE)) == (
        f"{CLOSE}: every driver of every net is annotated\n"
        "  bus drivers   1  d1/Z\n"
        "  unannotated drivers   0\n"
        "  partially unannotated drivers   0\n")


def test_unannotated_bus_driver():
    with pytest.raises(StrapError, match="the bus driver d1/Z has no parasitics$"):
        annotation.read_log(BARE_LOG, CLOSE)


def test_one_of_eight_unannotated():
    text = edited(FAR_LOG, "Found 0 unannotated drivers.\n", "Found 1 unannotated drivers.\n")
    text = edited(text, "Found 0 unannotated drivers.\n", "Found 1 unannotated drivers.\n d8/Z\n")
    with pytest.raises(StrapError, match="the bus driver d8/Z has no parasitics$"):
        annotation.read_log(text, FAR)


def test_partially_annotated():
    with pytest.raises(StrapError, match="the parasitics of driver d1/Z miss the load r/A$"):
        annotation.read_log(NO_LOAD_LOG, CLOSE)


@pytest.mark.parametrize("log, name, more", [(CLOSE_BUS_ONLY_LOG, CLOSE, 2), (FAR_BUS_ONLY_LOG, FAR, 16),
                                             (PARTIAL_LOG, CLOSE, 2)])
def test_unannotated_port_drivers(log, name, more):
    with pytest.raises(StrapError, match=f"the driver A1 has no parasitics, nor have {more} more; "
                                         "the SPEF must hold every net of the design$"):
        annotation.read_log(log, name)


def test_one_unannotated_port_driver():
    text = edited(CLOSE_LOG, "Found 0 unannotated drivers.\n", "Found 1 unannotated drivers.\n")
    text = edited(text, "Found 0 unannotated drivers.\n", "Found 1 unannotated drivers.\n r/X\n")
    with pytest.raises(StrapError, match="the driver r/X has no parasitics; the SPEF must hold every net"):
        annotation.read_log(text, CLOSE)


LISTING = "-report_unannotated\nFound 0 unannotated drivers.\n"
LISTING_END = "Found 0 partially unannotated drivers.\n### pins"

GARBLED = [
    ("### report_parasitic_annotation\n", "", "line 1 'Found 0 unannotated drivers.' lies outside every section"),
    ("### report_parasitic_annotation\nFound 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n", "",
     "no section 'report_parasitic_annotation'$"),
    ("### report_parasitic_annotation -report_unannotated\n", "", "no section 'report_parasitic_annotation -report"),
    ("### pins of net bus\n", "", "no section 'pins of net bus'"),
    ("### pins of net bus\n", "### pins of net bux\n", "unknown section"),
    ("Found 0 unannotated", "Found none unannotated", "expected the count of unannotated drivers"),
    ("Found 0 partially unannotated drivers.\n###", "###", "ends before the count of partially"),
    ("Found 0 partially unannotated drivers.\n###", "Found 0 partially unannotated drivers.\nDone\n###",
     "nothing after its two counts"),
    (LISTING, "-report_unannotated\nFound 1 unannotated drivers.\n", "counts 1 unannotated drivers but names 0"),
    (LISTING, LISTING + " u9/X\n", "counts 0 unannotated drivers but names 1"),
    (LISTING, LISTING + "  r/X\n", "expected the count of partially unannotated drivers"),
    (LISTING_END, "Found 1 partially unannotated drivers.\n### pins",
     "counts 1 partially unannotated drivers but names 0"),
    (LISTING_END, "Found 1 partially unannotated drivers.\n d1/Z\n### pins", "d1/Z lists no load"),
    (LISTING_END, "Found 0 partially unannotated drivers.\n  r/A\n### pins",
     "expected a driver or the end of the listing"),
    ("pin d1/Z tristate", "d1/Z tristate", "expected 'pin NAME DIRECTION'"),
    ("pin d1/Z tristate", "pin d1/Z sideways", "expected 'pin NAME DIRECTION'"),
    ("pin d1/Z tristate", "pin d1/Z input", "net bus has no driver"),
]


@pytest.mark.parametrize("old, new, reason", GARBLED)
def test_garbled_log(old, new, reason):
    with pytest.raises(StrapError, match=reason):
        annotation.read_log(edited(CLOSE_LOG, old, new), CLOSE)


def test_counts_disagree_with_listing():
    text = edited(CLOSE_LOG, "Found 0 unannotated drivers.\nFound 0", "Found 1 unannotated drivers.\nFound 0")
    with pytest.raises(StrapError, match="counts 1 unannotated .* its listing 0"):
        annotation.read_log(text, CLOSE)


def test_repeated_section():
    with pytest.raises(StrapError, match="appears twice"):
        annotation.read_log(CLOSE_LOG + CLOSE_LOG, CLOSE)


def test_line_before_every_section():
    with pytest.raises(StrapError, match="outside every section"):
        annotation.read_log("Reading SPEF\n" + CLOSE_LOG, CLOSE)


@pytest.mark.parametrize("where", ["### report_parasitic_annotation\n", "### pins of net bus\n"])
def test_warning_line(where):
    warning = "Warning 1648: m1.spef line 18, instance d9:Z not found.\n"
    with pytest.raises(StrapError, match="^sta reported: Warning 1648"):
        annotation.read_log(edited(CLOSE_LOG, where, warning + where), CLOSE)


def test_empty_log():
    with pytest.raises(StrapError, match="no section"):
        annotation.read_log("", CLOSE)


# runs with a fake sta

def fake_sta(tmp_path, stdout=CLOSE_LOG, stderr="", code=0):
    record = tmp_path / "record"
    record.mkdir()
    (record / "stdout.txt").write_text(stdout)
    (record / "stderr.txt").write_text(stderr)
    script = tmp_path / "fakesta"
    quoted = shlex.quote(str(record))
    script.write_text("#!/bin/sh\n"
                      f"printf '%s\\n' \"$@\" > {quoted}/arguments.txt\n"
                      "printf 'LIBERTIES=%s\\nVERILOG=%s\\nTOP=%s\\nSPEF=%s\\nNET=%s\\n' \"$ANNOTATION_LIBERTIES\" "
                      "\"$ANNOTATION_VERILOG\" \"$ANNOTATION_TOP\" \"$ANNOTATION_SPEF\" \"$ANNOTATION_NET\" "
                      f"> {quoted}/environment.txt\n"
                      f"cat {quoted}/stdout.txt\n"
                      f"cat {quoted}/stderr.txt >&2\n"
                      f"exit {code}\n")
    script.chmod(0o755)
    return script, record


def fake_run(tmp_path, sta):
    inputs = tmp_path / "inputs"
    inputs.mkdir()
    for name in ("drawn.lib", "kit.lib", "top.v", "top.spef"):
        (inputs / name).write_text("")
    return annotation.run(CLOSE, inputs / "top.v", [inputs / "drawn.lib", inputs / "kit.lib"],
                          inputs / "top.spef", tmp_path / "run", sta=str(sta))


def test_run(tmp_path):
    script, record = fake_sta(tmp_path)
    assert fake_run(tmp_path, script).drivers == ("d1/Z",)
    assert (record / "arguments.txt").read_text().splitlines() == [
        "-no_init", "-no_splash", "-threads", "1", "-exit", str(annotation.SCRIPT)]
    assert annotation.SCRIPT.is_file()
    inputs = tmp_path / "inputs"
    assert (record / "environment.txt").read_text().splitlines() == [
        f"LIBERTIES={inputs / 'drawn.lib'}",
        str(inputs / "kit.lib"),
        f"VERILOG={inputs / 'top.v'}",
        f"TOP={CLOSE}",
        f"SPEF={inputs / 'top.spef'}",
        "NET=bus",
    ]
    assert (tmp_path / "run" / f"{CLOSE}.annotation.log").read_text() == CLOSE_LOG


def test_run_exit_code(tmp_path):
    script, _ = fake_sta(tmp_path, stdout="Error: 1670 top.spef line 16, syntax error\n", code=1)
    with pytest.raises(StrapError, match="^sta exited with 1: Error: 1670"):
        fake_run(tmp_path, script)


def test_run_error_stream(tmp_path):
    script, _ = fake_sta(tmp_path, stderr="segmentation fault\n")
    with pytest.raises(StrapError, match="error stream: segmentation fault"):
        fake_run(tmp_path, script)


def test_run_without_sta(tmp_path):
    with pytest.raises(StrapError, match="nosta is not on PATH"):
        fake_run(tmp_path, "nosta")


def test_run_without_spef(tmp_path):
    with pytest.raises(StrapError, match="no SPEF"):
        annotation.run("pair", CASES / "pair.v", [CASES / "pair.v"], CASES / "missing.spef", tmp_path)


# runs with the real sta on the kit's buf_1

@pytest.mark.spice
def test_kit_pair(tmp_path):
    liberty = kit.open_kit().liberty("tt_025C_1v80")
    result = annotation.run("pair", CASES / "pair.v", [liberty], CASES / "pair.spef", tmp_path / "good")
    assert result.drivers == ("u1/X",)
    assert result.unannotated == ()
    assert result.partial == ()
    with pytest.raises(StrapError, match="pin u2:B not found"):
        annotation.run("pair", CASES / "pair.v", [liberty], CASES / "pair_unknown_pin.spef", tmp_path / "bad")


@pytest.mark.spice
def test_kit_pair_bus_only(tmp_path):
    text = (CASES / "pair.spef").read_text()
    bus_only = tmp_path / "bus_only.spef"
    bus_only.write_text(text[:text.index("*D_NET A ")])
    liberty = kit.open_kit().liberty("tt_025C_1v80")
    with pytest.raises(StrapError, match="the driver A has no parasitics, nor have 1 more; the SPEF must hold"):
        annotation.run("pair", CASES / "pair.v", [liberty], bus_only, tmp_path / "run")
