from types import SimpleNamespace

import pytest

from umbrellabus.sta import commands, views

FEMTO = 1e-15
PICO = 1e-12


def model(low, high):
    # the record's Z levels in picofarads, the library's unit
    return SimpleNamespace(capacitance={"Z": {"levels": {"z_a_low": {"rise": low, "fall": low},
                                                         "z_a_high": {"rise": high, "fall": high}}}})


@pytest.fixture
def bounds(monkeypatch):
    held = {}
    monkeypatch.setattr(views, "liberty_range", lambda library, cell, edge: held["range"])
    return held


def test_every_level_without_the_cut(bounds):
    assert commands.levels_for("lib", model(1e-3, 1e-3), "ub_einvn_close_1", "rise") == ["low", "high"]


@pytest.mark.parametrize("cell, drive", [("ub_einvn_far_1", 1), ("ub_ebufn_far_8", 8)])
def test_both_levels_just_past_a_tenth_of_the_class_bound(bounds, cell, drive):
    tenth = commands.OUTPUT_BOUND * drive / 10 / PICO
    bounds["range"] = (3e-3, 3e-3 + tenth * 1.01, PICO)
    assert commands.levels_for("lib", model(3e-3, 3e-3 + tenth * 1.01), cell, "fall", cut=True) == ["low", "high"]
    bounds["range"] = (3e-3, 3e-3 + tenth * 0.99, PICO)
    assert len(commands.levels_for("lib", model(3e-3, 3e-3 + tenth * 0.99), cell, "fall", cut=True)) == 1


@pytest.mark.parametrize("low, high, kept", [(2.0e-3, 2.0005e-3, "high"), (2.0005e-3, 2.0e-3, "low")])
def test_one_level_is_the_one_of_the_upper_bound(bounds, low, high, kept):
    bounds["range"] = (min(low, high), max(low, high), PICO)
    assert commands.levels_for("lib", model(low, high), "ub_einvn_close_1", "rise", cut=True) == [kept]


def test_positions_of_the_cut():
    assert commands.positions(8, "release") == list(range(1, 9))
    assert commands.positions(8, "release", cut=True) == [1, 8]
    assert commands.positions(1, "release", cut=True) == [1]
    assert commands.positions(8, "ci") == [1, 8]
