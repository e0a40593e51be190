import pytest

from umbrellabus import kit, spice


def inverter_deck(name, models, sky130):
    text = "\n".join([
        f"kit inverter into 5 fF, models by {name}",
        *models,
        f".include {sky130.cells_dir / 'spice' / 'sky130_fd_sc_hd.spice'}",
        ".temp 25",
        "vpwr vpwr 0 1.8",
        "va a 0 pulse(0 1.8 0.1n 20p 20p 1n 2.2n)",
        "xinv a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1",
        "cload y 0 5f",
        ".control",
        "set num_threads=1",
        "tran 1p 2.4n",
        "meas tran delay_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1",
        "meas tran delay_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1",
        ".endc",
        ".end",
        "",
    ])
    return spice.Deck(name, text, ["delay_fall", "delay_rise"])


@pytest.mark.spice
def test_include_lines_match_lib_section(tmp_path):
    sky130 = kit.open_kit()
    included = inverter_deck("include", kit.model_lines(sky130, "tt"), sky130)
    library = inverter_deck("lib", [f".lib {sky130.models_lib} tt"], sky130)
    by_include, by_library = spice.run_all([included, library], tmp_path, jobs=2)
    assert not isinstance(by_include, spice.SpiceError), by_include
    assert not isinstance(by_library, spice.SpiceError), by_library
    for name in ("delay_fall", "delay_rise"):
        assert 5e-12 < by_include[name] < 200e-12
        assert by_include[name] == pytest.approx(by_library[name], rel=1e-3, abs=0)
