# ======================================================================
# test_kit.py   layer numbers, rule values and MIM side of the kit
# ======================================================================

import shutil
from pathlib import Path

import pytest

from lerassist import kit as kitmodule
from lerassist.kit import (LAYER_MAP, LAYER_PROPERTIES, RULE_TABLE, Kit, KitError,
                           load_kit, read_layer_properties, read_rule_table)
from lerassist.units import Quantity, um


@pytest.fixture
def kit_copy(tmp_path):
    """The three kit files copied under tmp_path/ihp-sg13g2."""
    source = load_kit().root
    for relative in (LAYER_MAP, LAYER_PROPERTIES, RULE_TABLE):
        target = tmp_path / "ihp-sg13g2" / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / relative, target)
    return tmp_path


# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

def test_routing_layers_from_the_map(kit):
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.layer("Metal1", "text") == (8, 25)
    assert kit.layer("Metal2", "text") == (10, 25)
    assert kit.layer("Via1") == (19, 0)
    assert kit.layer("TopMetal2") == (134, 0)


def test_front_end_layers_from_the_properties(kit):
    expected = {
        "Activ":       (1, 0),
        "GatPoly":     (5, 0),
        "Cont":        (6, 0),
        "pSD":         (14, 0),
        "nSD":         (7, 0),
        "NWell":       (31, 0),
        "ThickGateOx": (44, 0),
        "MIM":         (36, 0),
        "Vmim":        (129, 0),
        "SRAM":        (25, 0),
        "EXTBlock":    (111, 0),
        "prBoundary":  (189, 0),
        "Substrate":   (40, 0),
    }
    for name, numbers in expected.items():
        assert kit.layer(name) == numbers, name


def test_unknown_layer_is_named(kit):
    with pytest.raises(KitError, match="Metal9.drawing"):
        kit.layer("Metal9")


# ----------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------

def test_rule_values_and_units(kit):
    assert kit.rule("Mim.a") == Quantity(1.14, um)
    assert kit.rule("Mim_a") == Quantity(1.14, um)
    assert kit.rule("MIM.a") == Quantity(1.14, um)
    assert kit.rule("Act.a") == Quantity(0.15, um)
    assert kit.rule("grid") == Quantity(0.005, um)
    assert kit.rule("Mim.f") == Quantity(1.30, um ** 2)
    assert kit.rule("Act.d") == Quantity(0.122, um ** 2)
    assert kit.rule("M1.d") == Quantity(0.09, um ** 2)
    assert kit.rule("Cnt.b1_nr") == 4
    assert kit.rule("M1.j") == pytest.approx(0.35)


def test_missing_rule_is_named(kit):
    with pytest.raises(KitError, match="Mim.z"):
        kit.rule("Mim.z")


def test_rule_without_a_number_fails(kit):
    with pytest.raises(KitError, match="LBE.h"):
        kit.rule("LBE.h")


# ----------------------------------------------------------------------
# MIM side
# ----------------------------------------------------------------------

def test_smallest_mim_side(kit):
    assert kit.min_mim_side() == Quantity(1.145, um)


def test_mim_side_limits(kit):
    assert kit.check_mim_side(Quantity(1.145, um)) == Quantity(1.145, um)
    with pytest.raises(ValueError, match="Mim.f"):
        kit.check_mim_side(Quantity(1.14, um))
    with pytest.raises(ValueError, match="Mim.a"):
        kit.check_mim_side(Quantity(1.135, um))
    with pytest.raises(ValueError, match="grid"):
        kit.check_mim_side(Quantity(1.147, um))


@pytest.mark.parametrize("width, area, side", [
    (1.14, 1.30, 1.145),
    (1.20, 1.30, 1.20),
])
def test_mim_side_takes_the_stricter_rule(width, area, side):
    rules = {"grid": 0.005, "Mim_a": width, "Mim_f": area}
    made_up = Kit(name="ihp-sg13g2", root=Path("."), layers={}, rules=rules)
    assert made_up.min_mim_side() == Quantity(side, um)


# ----------------------------------------------------------------------
# Missing and garbled kit
# ----------------------------------------------------------------------

def test_pdk_root_unset(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit()
    with pytest.raises(SystemExit) as stop:
        kitmodule.main([])
    assert stop.value.code == 1
    assert "PDK_ROOT" in capsys.readouterr().err


def test_wrong_kit_name():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_main_prints_the_mim_side(capsys):
    with pytest.raises(SystemExit) as stop:
        kitmodule.main([])
    assert stop.value.code == 0
    assert "1.145" in capsys.readouterr().out


def test_copied_kit_reads(kit_copy):
    assert load_kit(pdk_root=kit_copy).layer("Activ") == (1, 0)


def test_garbled_rule_table(kit_copy):
    table = kit_copy / "ihp-sg13g2" / RULE_TABLE
    table.write_text('{ "drc_rules": { "grid": 0.005, "Mim_a": 1.14,')
    with pytest.raises(KitError, match="sg13g2_tech_default.json"):
        load_kit(pdk_root=kit_copy)


def test_rule_table_without_mim_width(tmp_path):
    table = tmp_path / "kit_rules.json"
    table.write_text('{ "drc_rules": { "grid": 0.005, "Mim_f": 1.3 } }')
    with pytest.raises(KitError, match="Mim_a"):
        read_rule_table(table)


def test_garbled_layer_properties(kit_copy):
    properties = kit_copy / "ihp-sg13g2" / LAYER_PROPERTIES
    properties.write_text(properties.read_text()[:5000])
    with pytest.raises(KitError, match="sg13g2.lyp"):
        load_kit(pdk_root=kit_copy)


def test_layer_properties_source_with_view_index(tmp_path):
    properties = tmp_path / "kit_layers.lyp"
    properties.write_text(
        "<layer-properties>"
        "<properties><name>GatPoly.drawing</name><source>5/0@1</source></properties>"
        "</layer-properties>")
    assert read_layer_properties(properties) == {("GatPoly", "drawing"): (5, 0)}


def test_front_end_layer_missing(kit_copy):
    properties = kit_copy / "ihp-sg13g2" / LAYER_PROPERTIES
    properties.write_text(properties.read_text().replace("<name>Activ.drawing</name>",
                                                         "<name>Active.drawing</name>"))
    with pytest.raises(KitError, match="layer Activ is in neither"):
        load_kit(pdk_root=kit_copy)


def test_map_and_properties_disagree(kit_copy):
    properties = kit_copy / "ihp-sg13g2" / LAYER_PROPERTIES
    text = properties.read_text()
    assert "<name>Metal1.drawing</name>\n    <source>8/0</source>" in text
    properties.write_text(text.replace("<name>Metal1.drawing</name>\n    <source>8/0</source>",
                                       "<name>Metal1.drawing</name>\n    <source>9/0</source>"))
    with pytest.raises(KitError, match="Metal1.drawing is 8/0 in .*sg13g2.map but 9/0 in"):
        load_kit(pdk_root=kit_copy)


def test_garbled_layer_map(kit_copy):
    layer_map = kit_copy / "ihp-sg13g2" / LAYER_MAP
    layer_map.write_text(layer_map.read_text() + "\nMetal6  NET  sixty  0\n")
    with pytest.raises(KitError, match=r"sg13g2.map:\d+: expected"):
        load_kit(pdk_root=kit_copy)


def test_missing_layer_map(kit_copy):
    (kit_copy / "ihp-sg13g2" / LAYER_MAP).unlink()
    with pytest.raises(KitError, match="sg13g2.map: cannot read"):
        load_kit(pdk_root=kit_copy)
