# ======================================================================
# kit.py   layer numbers and rule values of the kit
# ======================================================================

import argparse
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from lerassist.units import Quantity, um

DEFAULT_KIT = "ihp-sg13g2"

LAYER_MAP        = Path("libs.tech/klayout/tech/sg13g2.map")
LAYER_PROPERTIES = Path("libs.tech/klayout/tech/sg13g2.lyp")
RULE_TABLE       = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

ROUTING_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
                  "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
FRONT_END_LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "nSD", "NWell", "ThickGateOx",
                    "MIM", "Vmim", "SRAM", "EXTBlock", "prBoundary", "Substrate")


class KitError(Exception):
    pass


# ----------------------------------------------------------------------
# Rule kinds
# ----------------------------------------------------------------------
# Read from the units column of the rule tables in SG13G2 Layout Rules,
# Rev. 0.4, sections 5 to 9. Every other numeric rule is a length in um.

# GFil.i reads 400 x 400 um2 in the document, but the table holds the side of
# that square and the deck uses it as a box size, so it stays a length.
AREA_RULES = {
    "Act_d", "Act_e", "Gat_e", "pSD_g", "pSD_k", "pSD_l", "M1_d", "Mn_d",
    "Ant_g", "LBE_b1", "Mim_f", "Mim_g", "Mim_gR",
}

COUNT_RULES = {
    "Cnt_b1_nr", "V1_b1_nr", "Vn_b1_nr", "npn13G2_bR", "npn13G2L_cR", "npn13G2V_cR",
}

RATIO_RULES = {"Ant_a", "Ant_b", "Ant_c", "Ant_d", "Ant_e", "Ant_f"}

# The document gives densities in percent and the table gives fractions, and
# the fraction is returned. BM1.c and BM1.d are missing from the document and
# carry the TopMetal1 density values, so they are taken as densities as well.
DENSITY_RULES = {
    "AFil_g", "AFil_g1", "AFil_g2", "AFil_g3", "GFil_g", "M1_j", "M1_k", "Mn_j", "Mn_k",
    "MFil_h", "MFil_k", "TM1_c", "TM1_d", "TM2_c", "TM2_d", "BM1_c", "BM1_d",
    "LBE_i", "Slt_i",
}


# ----------------------------------------------------------------------
# Layer map
# ----------------------------------------------------------------------

def _map_purpose(types):
    kinds = set(types.split(","))
    if kinds & {"NET", "VIA", "ALL"}:
        return "drawing"
    if kinds <= {"PIN", "LEFPIN"}:
        return "pin"
    if kinds == {"FILL"}:
        return "filler"
    if kinds == {"LEFOBS"}:
        return "obstruction"
    return None


def _store(layers, key, numbers, where):
    if key in layers and layers[key] != numbers:
        raise KitError(f"{where}: {key[0]}.{key[1]} is {numbers[0]}/{numbers[1]} here "
                       f"but {layers[key][0]}/{layers[key][1]} earlier")
    layers[key] = numbers


def read_layer_map(path):
    """(name, purpose) -> (layer, datatype) from the kit's layer map."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read the layer map ({error.strerror})") from error

    layers = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue

        # Fields
        fields = line.split()
        where = f"{path}:{number}"
        if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
            raise KitError(f"{where}: expected 'name type layer datatype', found {line!r}")
        name, types, layer, datatype = fields[0], fields[1], int(fields[2]), int(fields[3])

        # Label layers, NAME Metal1/PIN
        if name == "NAME":
            _store(layers, (types.split("/", 1)[0], "text"), (layer, datatype), where)
            continue

        # Drawing, pin, filler and obstruction
        purpose = _map_purpose(types)
        if purpose is None:
            raise KitError(f"{where}: unknown layer type {types!r}")
        _store(layers, (name, purpose), (layer, datatype), where)

    if not layers:
        raise KitError(f"{path}: the layer map holds no layers")
    return layers


# ----------------------------------------------------------------------
# Layer properties
# ----------------------------------------------------------------------

SOURCE = re.compile(r"^\s*(\d+)/(\d+)(@\S*)?\s*$")


def read_layer_properties(path):
    """(name, purpose) -> (layer, datatype) from the kit's .lyp file."""
    path = Path(path)
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise KitError(f"{path}: cannot read the layer properties ({error.strerror})") from error
    except ElementTree.ParseError as error:
        raise KitError(f"{path}: not readable as XML ({error})") from error

    # Named entries with a source
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = entry.findtext("source")
        if source is None or "." not in name:
            continue
        match = SOURCE.match(source)
        if match is None:
            raise KitError(f"{path}: {name} has the source {source!r}, expected layer/datatype")
        layer, _, purpose = name.partition(".")
        _store(layers, (layer, purpose), (int(match.group(1)), int(match.group(2))), str(path))

    if not layers:
        raise KitError(f"{path}: no layer with a name and a layer/datatype source")
    return layers


# ----------------------------------------------------------------------
# Rule table
# ----------------------------------------------------------------------

def read_rule_table(path):
    """Rule name -> value from the DRC deck's table of defaults."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read the rule table ({error.strerror})") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise KitError(f"{path}: not readable as JSON ({error})") from error
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise KitError(f"{path}: no drc_rules table")
    # Rules the project needs
    rules = data["drc_rules"]
    for needed in ("grid", "Mim_a", "Mim_f"):
        value = rules.get(needed)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise KitError(f"{path}: drc_rules has no positive value for {needed}")
    return rules


# ----------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    layers: dict
    rules: dict

    def layer(self, name, purpose="drawing"):
        """(layer, datatype) of a named layer and purpose."""
        try:
            return self.layers[(name, purpose)]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer {name}.{purpose}") from None

    def rule_key(self, name):
        """Table spelling of a rule name: Mim.a and MIM.a both give Mim_a."""
        key = name.replace(".", "_")
        if key in self.rules:
            return key
        folded = [known for known in self.rules if known.lower() == key.lower()]
        if len(folded) == 1:
            return folded[0]
        raise KitError(f"kit {self.name} has no rule {name} in {self.root / RULE_TABLE}")

    def rule(self, name):
        """A rule value: a length or area in um, a density fraction, a ratio or a count."""
        key = self.rule_key(name)
        value = self.rules[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"rule {name} has no numeric value in {self.root / RULE_TABLE} "
                           f"({value!r})")
        if key in COUNT_RULES | RATIO_RULES | DENSITY_RULES:
            return value
        if key in AREA_RULES:
            return Quantity(value, um ** 2)
        return Quantity(value, um)

    def min_mim_side(self):
        """Least grid side of a square MIM plate meeting Mim.a and Mim.f."""
        grid = self.rule("grid").m_as(um)
        width = self.rule("Mim.a").m_as(um)
        area = self.rule("Mim.f").m_as(um ** 2)

        # Steps are counted on the grid so that 1.14 um squared is compared as
        # 228 squared against 52000 and not as a rounded float.
        steps = math.ceil(width / grid - 1e-9)
        while steps * steps < area / (grid * grid) - 1e-6:
            steps += 1
        return Quantity(round(steps * grid, 6), um)

    def check_mim_side(self, side):
        """The side if it is a legal square MIM plate, else ValueError."""
        if not isinstance(side, Quantity):
            side = Quantity(side, um)
        value = side.m_as(um)
        grid = self.rule("grid").m_as(um)
        width = self.rule("Mim.a").m_as(um)
        area = self.rule("Mim.f").m_as(um ** 2)

        # Grid
        steps = value / grid
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"MIM side {value:g} um is off the {grid:g} um grid")
        # Width and area
        steps = round(steps)
        if value < width - 1e-9:
            raise ValueError(f"MIM side {value:g} um is below Mim.a ({width:g} um)")
        if steps * steps < area / (grid * grid) - 1e-6:
            raise ValueError(f"MIM side {value:g} um gives {value * value:.4f} um2, "
                             f"below Mim.f ({area:g} um2)")
        return side


def _merge_layers(mapped, described, map_path, properties_path):
    for key, numbers in mapped.items():
        if key in described and described[key] != numbers:
            other = described[key]
            raise KitError(f"{key[0]}.{key[1]} is {numbers[0]}/{numbers[1]} in {map_path} "
                           f"but {other[0]}/{other[1]} in {properties_path}")
    layers = dict(described)
    layers.update(mapped)

    # Layers the project draws
    for name in ROUTING_LAYERS + FRONT_END_LAYERS:
        if (name, "drawing") not in layers:
            raise KitError(f"layer {name} is in neither {map_path} nor {properties_path}")
    return layers


def load_kit(name=DEFAULT_KIT, pdk_root=None):
    """The kit's layers and rules, found at $PDK_ROOT/<name>."""
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set, so the kit can't be found")
    # Kit folder
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found: no folder {root}")

    # Layers and rules
    map_path = root / LAYER_MAP
    properties_path = root / LAYER_PROPERTIES
    layers = _merge_layers(read_layer_map(map_path), read_layer_properties(properties_path),
                           map_path, properties_path)
    return Kit(name=name, root=root, layers=layers, rules=read_rule_table(root / RULE_TABLE))


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="lerassist kit", description="Show the kit facts in use.")
    parser.add_argument("--kit", default=DEFAULT_KIT, help="kit folder under $PDK_ROOT")
    arguments = parser.parse_args(argv)

    try:
        kit = load_kit(arguments.kit)
        side = kit.min_mim_side()
        lines = [
            f"kit            {kit.name} at {kit.root}",
            f"layers         {len(kit.layers)}",
            f"rules          {len(kit.rules)}",
            f"Metal1         {'/'.join(map(str, kit.layer('Metal1')))}",
            f"Activ          {'/'.join(map(str, kit.layer('Activ')))}",
            f"Mim.a, Mim.f   {kit.rule('Mim.a'):~g}, {kit.rule('Mim.f'):~g}",
            f"MIM side min   {side:~g}",
        ]
    except KitError as error:
        print(f"kit: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))
    sys.exit(0)


if __name__ == "__main__":
    main()
