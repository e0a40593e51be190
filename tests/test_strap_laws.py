import pytest

from umbrellabus.straps import laws
from umbrellabus.straps.designs import StrapError

SECTION = """.lib {process}
.param corner_factor=1
.include "parameters.spice"
.include "{models}"
.endl {process}
"""
PARAMETERS = """.option scale=1.0u
.param sw_m1_rs = {0.124+corner_factor*0.0} + MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_m2_rs = {0.124+corner_factor*0.0}
.param MC_PR_SWITCH=0
+ m1_dw = -0.039u
.param m2_dw = -0.039u li_dw = 0.017u
.param rcvia=4.5 rcl1=9.3
.subckt leaky a b
.param rcvia=100
.ends leaky
"""
MODELS = """* resistor cards
.param tc1m2= 3.161e-3
.param tc2m2=-7.272e-7
.model sky130_fd_pr__res_generic_m1 r tc1 = 3.179e-3 tc2 = 3.094e-7 rsh = {sw_m1_rs} dw = {"-m1_dw/2"} tref = 30
.model sky130_fd_pr__res_generic_m2 r tc1 = {tc1m2} tc2 = {tc2m2} rsh = {sw_m2_rs} dw = {"-m2_dw/2"} tref = 30
.model sky130_fd_pr__res_generic_l1 r tc1 = 6.045e-4 tc2 = -3.693e-7 rsh = 12.3 dw = {"-li_dw/2"} tref = 30
.model mrcl1 r tc1 = 1.067e-3 tc2 = -5.324e-6 res = {rcl1} tref = 30
.model mrcvia r tc1 = 1.081e-3
+ tc2 = -1.903e-7 res = {rcvia} tref = 30
"""


def fake_kit(tmp_path, models=MODELS, other=None):
    root = tmp_path / "pdk"
    combined = root / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "parameters.spice").write_text(PARAMETERS)
    (combined / "models.spice").write_text(models)
    (combined / "other.spice").write_text(other if other is not None else models)
    sections = [SECTION.format(process="tt", models="models.spice"),
                SECTION.format(process="ss", models="other.spice"),
                SECTION.format(process="ff", models="models.spice")]
    (combined / "sky130.lib.spice").write_text("\n".join(sections))
    return root


def test_fake_kit_laws(tmp_path):
    found = laws.read(pdk_root=fake_kit(tmp_path))
    metal2 = found["metal2"]
    assert (metal2.rsh, metal2.tc1, metal2.tc2, metal2.reference) == (0.124, 3.161e-3, -7.272e-7, 27.0)
    assert metal2.narrow == pytest.approx(0.0195e-6, rel=1e-12)
    assert metal2.width_loss() == pytest.approx(0.039, rel=1e-12)
    assert found["locali"].narrow == pytest.approx(-0.0085e-6, rel=1e-12)

    # the subcircuit's own rcvia stays inside it
    assert found["via1"].res == 4.5 and found["via1"].contact
    assert found["mcon"].res == 9.3


def test_card_tnom_is_read(tmp_path):
    models = MODELS.replace("rsh = 12.3 dw", "rsh = 12.3 tnom = 30 dw")
    found = laws.read(pdk_root=fake_kit(tmp_path, models))
    assert found["locali"].reference == 30.0
    assert found["metal2"].reference == 27.0


@pytest.mark.parametrize("models, reason", [
    (MODELS.replace(".model sky130_fd_pr__res_generic_m2", ".model sky130_fd_pr__res_generic_m9"),
     "no resistor model sky130_fd_pr__res_generic_m2 for metal2"),
    (MODELS.replace("res = {rcl1}", "res = {rcl1} kf = 1"), "the parameter kf, which the law does not apply"),
    (MODELS.replace("res = {rcl1}", "res = {rcl1} rsh = 1"), "neither a sheet resistance nor a resistance, or both"),
    (MODELS.replace("tc1 = {tc1m2}", "tc1 = {tc1m2 +}"), "cannot read the kit's expression"),
    (MODELS.replace("tc1 = {tc1m2}", "tc1 = {tc1x}"), "define no parameter tc1x"),
    (MODELS.replace("tc1 = {tc1m2}", "tc1 = {tc1m2 % 2}"), "cannot evaluate the kit's expression"),
])
def test_bad_cards_refused(tmp_path, models, reason):
    with pytest.raises(StrapError, match=reason):
        laws.read(pdk_root=fake_kit(tmp_path, models))


def test_sections_that_differ_refused(tmp_path):
    other = MODELS.replace("tc1 = {tc1m2}", "tc1 = 3.2e-3")
    with pytest.raises(StrapError, match="ss section gives metal2 another resistor law than tt"):
        laws.read(pdk_root=fake_kit(tmp_path, other=other))


def test_missing_model_file_refused(tmp_path):
    root = fake_kit(tmp_path)
    (root / "sky130A" / "libs.tech" / "combined" / "other.spice").unlink()
    with pytest.raises(StrapError, match="other.spice"):
        laws.read(pdk_root=root)


def test_unknown_kit_refused():
    with pytest.raises(StrapError, match="unknown kit 'nokit'"):
        laws.read("nokit")


def test_layer_without_model_refused(tmp_path):
    found = laws.read(pdk_root=fake_kit(tmp_path))
    with pytest.raises(StrapError, match="no resistor model is known for the layer metal3"):
        laws.layer_law(found, "metal3")


def test_sheet_needs_size(tmp_path):
    found = laws.read(pdk_root=fake_kit(tmp_path))
    with pytest.raises(StrapError, match="needs a length and a width"):
        found["metal2"].resistance(25.0)
    with pytest.raises(StrapError, match="loses all its width"):
        found["metal2"].resistance(25.0, 10.0, 0.039)


# the kit's own cards, one met2 segment and one via1 by hand

@pytest.fixture(scope="module")
def kit_laws():
    return laws.read()


@pytest.mark.parametrize("temperature", [25.0, 125.0])
def test_met2_segment_by_hand(kit_laws, temperature):
    # 100 um of 0.14 um met2, 0.124 ohm a square over the 0.101 um left after the 0.039 um loss
    delta = temperature - 27.0
    hand = 0.124 * 100 / (0.14 - 0.039) * (1 + 3.161e-3 * delta - 7.272e-7 * delta ** 2)
    assert hand == pytest.approx({25.0: 121.9958, 125.0: 159.9470}[temperature], abs=1e-4)
    assert kit_laws["metal2"].resistance(temperature, 100, 0.14) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("temperature", [25.0, 125.0])
def test_via_by_hand(kit_laws, temperature):
    delta = temperature - 27.0
    hand = 4.5 * (1 + 1.081e-3 * delta - 1.903e-7 * delta ** 2)
    assert hand == pytest.approx({25.0: 4.49027, 125.0: 4.96850}[temperature], abs=1e-5)
    assert kit_laws["via1"].resistance(temperature) == pytest.approx(hand, rel=1e-9)


def test_kit_laws_cover_every_layer(kit_laws):
    assert set(kit_laws) == set(laws.MODELS)
    assert [kit_laws[layer].contact for layer in ("metal1", "metal2", "locali", "via1", "mcon")] == [
        False, False, False, True, True]
