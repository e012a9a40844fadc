# ======================================================================
# test_cbl.py   bitline capacitance from wire and drains
# ======================================================================

import dataclasses
import math
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from lerassist.sizing.cbl import (CUT_LAYERS, NET_LAYERS, TECH_FILE, UNREAD_LAYERS, BitlineGeometry, BitlineNet,
                                  bitline_capacitance, join_tracks, junction_capacitance, main, measure_track,
                                  net_capacitance, net_rules, repeat_track, stacked_bitline, stacked_net,
                                  tiled_bitline, tiled_net, wire_capacitance, wire_coefficients)
from lerassist.sizing import cbl
from lerassist.sizing.mim import SizingError
from lerassist.units import fF

PROJECT = Path(__file__).resolve().parents[1]

EXTRACT_FILE = Path("libs.tech/magic/ihp-sg13g2-extract.tech")
CIFOUT_FILE  = Path("libs.tech/magic/ihp-sg13g2-cifout.tech")
MAGIC_CASE   = Path(__file__).parent / "cases" / "cbl_magic"

# Tolerances
# The hand figures repeat the arithmetic apart, so only rounding separates
# the two. 0.1 % is far below the smallest part of either hand point, so a
# factor of 2 in any term fails.
HAND_TOLERANCE   = 1e-3
MAGIC_TOLERANCE  = 1e-3
METHOD_TOLERANCE = 1e-2

# The net model comes out 0.18 % under Magic on column16, most of it because
# Magic lets no shield cut the fringe of an edge whose inside is a via area.
# 0.5 % covers that and still fails a factor of 2 in the smallest layer term
# of column16 (Activ, 1.4 % of the wire).
NET_TOLERANCE    = 5e-3


def nominal_rules(kit):
    text = (kit.root / EXTRACT_FILE).read_text()
    return text.split("\nvariants ()\n", 1)[1].split("\nvariants", 1)[0]


def own_coefficients(kit, types="allm2", plane="metal2"):
    """Nominal values of a layer, read here straight from the kit's extraction rules."""
    nominal = nominal_rules(kit)

    def numbers(keyword):
        match = re.search(rf"^\s*{keyword}\s+{types}\s+{plane}\s+(.+?)\s*$", nominal, re.M)
        return [float(word) for word in match[1].split()]

    (area,), (perimeter,), (sidewall, offset) = (numbers(name) for name in
                                                 ("defaultareacap", "defaultperimeter", "defaultsidewall"))
    halo = float(re.search(r"^\s*sidehalo\s+(\S+)", (kit.root / EXTRACT_FILE).read_text(), re.M)[1])
    return area, perimeter, sidewall, offset, halo


def own_pair(kit, keyword, first, second):
    """A nominal entry from one Magic type list to another, read here from the kit's extraction rules."""
    match = re.search(rf"^\s*{keyword}\s+{first}\s+\S+\s+{second}\s+\S+\s+(\S+)\s*$", nominal_rules(kit), re.M)
    return float(match[1])


def magic_offset(kit, offset):
    """The sidewall offset as Magic applies it: whole nm, then whole units of its scalefactor."""
    step = int(re.search(r"^\s*scalefactor\s+(\d+)\s+nanometers", (kit.root / CIFOUT_FILE).read_text(), re.M)[1])
    return int(int(0.5 + offset * 1000) / step) * step / 1000


def line(length=50.0, width=1.0, neighbours=(), ends=2):
    return BitlineGeometry("Metal2", width, length, tuple(neighbours), ends=ends)


def attofarads(quantity):
    return quantity.m_as(fF) * 1000


# ----------------------------------------------------------------------
# Coefficients from the kit
# ----------------------------------------------------------------------

def test_coefficients_are_the_tech_file_values(kit):
    area, perimeter, sidewall, offset, halo = own_coefficients(kit)
    found = wire_coefficients(kit, "Metal2")
    assert (found.area, found.perimeter, found.sidewall, found.halo) == (area, perimeter, sidewall, halo)
    assert found.offset == pytest.approx(magic_offset(kit, offset), abs=1e-12)
    assert found.source.name == "ihp-sg13g2.tech"


def test_net_rules_are_the_tech_file_values(kit):
    rules = net_rules(kit)
    assert rules.overlap[("Metal2", "Metal1")] == own_pair(kit, "defaultoverlap", "allm2", "allm1")
    assert rules.overlap[("Metal4", "Metal2")] == own_pair(kit, "defaultoverlap", "allm4", "allm2")
    assert rules.sideoverlap[("Metal1", "Metal2")] == own_pair(kit, "defaultsideoverlap", "allm1", "allm2")
    assert rules.sideoverlap[("Metal2", "Activ")] == own_pair(kit, "defaultsideoverlap", "allm2", "alldifflvnonfet")
    area, perimeter, sidewall, offset, halo = own_coefficients(kit, "allm1", "metal1")
    metal1 = rules.layers["Metal1"]
    assert (metal1.area, metal1.perimeter, metal1.sidewall, rules.halo) == (area, perimeter, sidewall, halo)
    assert metal1.offset == pytest.approx(magic_offset(kit, offset), abs=1e-12)
    assert rules.between("Metal2", "Metal4") == ["Metal3"]
    assert set(rules.between("Metal2", "Activ")) == {"Metal1"}


def test_metal3_has_its_own_coefficients(kit):
    assert wire_coefficients(kit, "Metal3").area < wire_coefficients(kit, "Metal2").area


# ----------------------------------------------------------------------
# Hand figure
# ----------------------------------------------------------------------

def test_straight_line_with_one_neighbour_equals_the_hand_figure(kit):
    area, perimeter, sidewall, offset, _ = own_coefficients(kit)
    width, length, spacing = 1.0, 50.0, 0.5

    # Magic counts the offset in whole units of 10 nm, so -0.033 um acts as -0.030 um.
    offset = magic_offset(kit, offset)
    hand = {
        "area":     area * width * length,
        "fringe":   perimeter * (2 * length + 2 * width),
        "shielded": perimeter * length * (1 - 0.6366 * math.atan(0.02 * area * spacing)),
        "coupling": sidewall * length / (spacing + offset),
    }
    parts = wire_capacitance(kit, line(length, width, [(spacing, length)]))

    for name, value in hand.items():
        assert attofarads(getattr(parts, name)) == pytest.approx(value, rel=HAND_TOLERANCE), name
    total = hand["area"] + hand["fringe"] - hand["shielded"] + hand["coupling"]
    assert attofarads(parts.total) == pytest.approx(total, rel=HAND_TOLERANCE)
    assert min(hand.values()) > 0.1 * total


def drawn_net(shapes, seed=("Metal2", 0.0, 0.0, 0.2, 20.0)):
    """A net from (layer, box in um) pairs, every other layer of the model empty."""
    layers = {layer: kdb.Region() for layer in NET_LAYERS + tuple(CUT_LAYERS) + UNREAD_LAYERS}
    for layer, box in shapes:
        layers[layer].insert(kdb.Box(*(round(value * 1000) for value in box)))
    return BitlineNet("BL", {layer: region.merged() for layer, region in layers.items()}, seed)


LENGTH = 20.0
LINE   = ("Metal2", (0.0, 0.0, 0.2, LENGTH))
PLATE  = ("Metal4", (-1.0, 0.0, 1.2, LENGTH))
SHIELD = ("Metal3", (0.5, 0.0, 1.2, LENGTH))
UNDER  = ("Metal1", (-0.4, 0.0, 0.1, LENGTH))


def test_line_between_other_layers_equals_the_hand_figure(kit):
    area, perimeter, *_ = own_coefficients(kit)
    over_metal1   = own_pair(kit, "defaultoverlap", "allm2", "allm1")
    over_metal3   = own_pair(kit, "defaultoverlap", "allm3", "allm2")
    under_metal4  = own_pair(kit, "defaultoverlap", "allm4", "allm2")
    onto_metal1   = own_pair(kit, "defaultsideoverlap", "allm2", "allm1")
    onto_metal3   = own_pair(kit, "defaultsideoverlap", "allm2", "allm3")
    onto_metal4   = own_pair(kit, "defaultsideoverlap", "allm2", "allm4")
    from_metal1   = own_pair(kit, "defaultsideoverlap", "allm1", "allm2")
    from_metal3   = own_pair(kit, "defaultsideoverlap", "allm3", "allm2")

    # Magic's share of an edge's fringe that reaches from near to far, with k
    # of 0.02 times the coefficient per um2 between the two layers.
    def share(coefficient, near, far):
        k = 0.02 * coefficient
        return 0.6366 * (math.atan(k * far) - math.atan(k * near))

    # The Metal1 strip runs under the left half of the line and out to the
    # left, the Metal3 shield from 0.3 um right of the line, and the Metal4
    # plate over all of them.
    shielded = area * 0.1 * LENGTH + perimeter * LENGTH * share(area, 0.0, 0.4)
    hand = {
        ("Metal1", "overlap"): over_metal1 * 0.1 * LENGTH,
        ("Metal1", "fringe"):  (onto_metal1 * LENGTH * share(over_metal1, 0.0, 0.4)
                                + from_metal1 * LENGTH * share(over_metal1, 0.0, 0.1)),
        ("Metal3", "fringe"):  (onto_metal3 * LENGTH * share(over_metal3, 0.3, 1.0)
                                + from_metal3 * LENGTH * share(over_metal3, 0.3, 0.5)),
        ("Metal4", "overlap"): under_metal4 * 0.2 * LENGTH,
        ("Metal4", "fringe"):  onto_metal4 * LENGTH * (share(under_metal4, 0.0, 1.0)
                                                       + share(under_metal4, 0.0, 0.3)),
    }
    parts = net_capacitance(kit, drawn_net([LINE, UNDER, SHIELD, PLATE]))

    assert attofarads(parts.area) == pytest.approx(area * 0.2 * LENGTH, rel=HAND_TOLERANCE)
    assert attofarads(parts.fringe) == pytest.approx(perimeter * (2 * LENGTH + 0.4), rel=HAND_TOLERANCE)
    assert attofarads(parts.shielded) == pytest.approx(shielded, rel=HAND_TOLERANCE)
    for (layer, kind), value in hand.items():
        found = attofarads(getattr(parts.coupling(layer), kind))
        assert found == pytest.approx(value, rel=HAND_TOLERANCE), f"{layer} {kind}"
    others = [coupling for coupling in parts.couplings if coupling.layer not in ("Metal1", "Metal3", "Metal4")]
    assert all(attofarads(coupling.total) == 0 for coupling in others)


# ----------------------------------------------------------------------
# Against Magic
# ----------------------------------------------------------------------

def magic_case():
    figures, track = {}, None
    for text in (MAGIC_CASE / "magic.txt").read_text().splitlines():
        words = text.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "track":
            track = tuple(float(word) for word in words[1:])
        else:
            figures[words[0]] = (float(words[1]), float(words[2]))
    return figures, track


def substrate_and_coupling(parts):
    return attofarads(parts.area + parts.fringe - parts.shielded), attofarads(parts.coupling)


@pytest.mark.parametrize("name, neighbours", [
    ("line",      ()),
    ("pair_210",  ((0.21, 40.0),)),
    ("pair_1000", ((1.0, 40.0),)),
])
def test_test_lines_match_magic(kit, name, neighbours):
    substrate, coupling = magic_case()[0][name]
    found = substrate_and_coupling(wire_capacitance(kit, line(40.0, 0.2, neighbours)))
    assert found[0] == pytest.approx(substrate, rel=MAGIC_TOLERANCE)
    assert found[1] == pytest.approx(coupling, rel=MAGIC_TOLERANCE, abs=0.01)


def recorded_layers():
    layers = {}
    for text in (MAGIC_CASE / "column16_layers.txt").read_text().splitlines():
        if text and not text.startswith("#"):
            layer, *box = text.split()
            layers.setdefault(layer, kdb.Region()).insert(kdb.Box(*(int(word) for word in box)))
    return {layer: region.merged() for layer, region in layers.items()}


def recorded_column(kit):
    _, track = magic_case()
    return measure_track(recorded_layers()["Metal2"], *track, ("bottom", "top"), wire_coefficients(kit).halo)


def recorded_net():
    left, right, bottom, top = magic_case()[1]
    layers = recorded_layers()
    layers.update({layer: kdb.Region() for layer in NET_LAYERS + tuple(CUT_LAYERS) + UNREAD_LAYERS
                   if layer not in layers})
    return BitlineNet("BL", layers, ("Metal2", left, bottom, right, top))


@pytest.fixture(scope="module")
def tiled(kit, record):
    return tiled_net(kit, record)


def test_column16_metal2_matches_magic(kit):
    substrate, coupling = magic_case()[0]["column16_metal2"]
    found = substrate_and_coupling(wire_capacitance(kit, recorded_column(kit)))
    assert found[0] == pytest.approx(substrate, rel=MAGIC_TOLERANCE)
    assert found[1] == pytest.approx(coupling, rel=MAGIC_TOLERANCE)


def test_column16_matches_magic(kit):
    substrate, coupling = magic_case()[0]["column16"]
    assert attofarads(net_capacitance(kit, recorded_net()).total) == pytest.approx(substrate + coupling,
                                                                                 rel=NET_TOLERANCE)


def test_tiled_column_is_the_one_magic_extracted(kit, record, tiled):
    assert tiled_bitline(kit, record) == recorded_column(kit), \
        "the tiled column has changed: run tests/cases/cbl_magic/regenerate.py"
    recorded = recorded_net()
    assert tiled.seed == recorded.seed
    for layer in NET_LAYERS + tuple(CUT_LAYERS) + UNREAD_LAYERS:
        assert (tiled.layers[layer] ^ recorded.layers[layer]).is_empty(), \
            f"the tiled {layer} has changed: run tests/cases/cbl_magic/regenerate.py"


def test_stacked_cells_stay_within_5_percent_under_the_tiled_column(kit, record):
    tiled = wire_capacitance(kit, tiled_bitline(kit, record)).total
    stacked = wire_capacitance(kit, stacked_bitline(kit, record)).total
    assert 0 < ((tiled - stacked) / tiled).m_as("") < 0.05


def region_of(boxes):
    return kdb.Region([kdb.Box(*(round(value * 1000) for value in box)) for box in boxes])


TRACK = (0.0, 0.0, 0.2, 10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_nearer_shape_shadows_the_farther_one_in_either_order(order):
    near = (0.5, 2.0, 0.7, 4.0)
    far = (1.2, 0.0, 1.4, 10.0)
    found = measure_track(region_of([TRACK, near, far][::order]), 0.0, 0.2, 0.0, 10.0, ("bottom", "top"), 8.0)
    assert found.neighbours == ((0.3, 2.0), (1.0, 8.0))
    assert (found.length_um, found.width_um, found.ends, found.branches) == (10.0, 0.2, 2, ())


def test_joined_ends_face_nothing():
    below = (0.0, -0.5, 0.2, -0.3)
    open_end = measure_track(region_of([TRACK, below]), 0.0, 0.2, 0.0, 10.0, ("bottom", "top"), 8.0)
    joined = measure_track(region_of([TRACK, below]), 0.0, 0.2, 0.0, 10.0, ("top",), 8.0)
    assert open_end.neighbours == ((0.3, 0.2),) and open_end.ends == 2
    assert joined.neighbours == () and joined.ends == 1


def test_butting_strap_is_a_branch_and_a_loose_shape_fails():
    strap = (0.2, 5.0, 1.0, 5.2)
    found = measure_track(region_of([TRACK, strap]), 0.0, 0.2, 0.0, 10.0, ("bottom", "top"), 8.0)
    assert found.branches == ((0.2, 0.8),)
    assert found.perimeter_um == pytest.approx(2 * 10.0 + 2 * 0.2 + 2 * 0.8)
    with pytest.raises(SizingError, match="not a strap butting it"):
        measure_track(region_of([TRACK, strap, (0.8, 5.2, 1.0, 6.0)]), 0.0, 0.2, 0.0, 10.0, ("bottom", "top"), 8.0)
    with pytest.raises(SizingError, match="no single Metal2 shape holds the track"):
        measure_track(region_of([TRACK]), 0.0, 0.2, 0.0, 10.5, ("bottom", "top"), 8.0)


# ----------------------------------------------------------------------
# Direction of each term
# ----------------------------------------------------------------------

def test_longer_line_gives_more(kit):
    short = wire_capacitance(kit, line(40.0, 0.2, [(0.3, 40.0)]))
    long = wire_capacitance(kit, line(41.0, 0.2, [(0.3, 41.0)]))
    assert long.area > short.area and long.fringe > short.fringe and long.coupling > short.coupling
    assert long.total > short.total


def test_closer_neighbour_gives_more(kit):
    far = wire_capacitance(kit, line(40.0, 0.2, [(0.30, 40.0)]))
    near = wire_capacitance(kit, line(40.0, 0.2, [(0.25, 40.0)]))
    assert near.coupling > far.coupling and near.shielded > far.shielded
    assert near.total > far.total


def test_more_rows_give_more_wire(kit, record):
    sixteen = wire_capacitance(kit, stacked_bitline(kit, record, 16))
    seventeen = wire_capacitance(kit, stacked_bitline(kit, record, 17))
    assert seventeen.total > sixteen.total


def test_plate_over_the_line_gives_more(kit):
    bare = net_capacitance(kit, drawn_net([LINE]))
    covered = net_capacitance(kit, drawn_net([LINE, PLATE]))
    assert covered.coupling("Metal4").total > bare.coupling("Metal4").total
    assert covered.total > bare.total


def test_shield_between_gives_less_to_the_layer_beyond(kit):
    open_plate = net_capacitance(kit, drawn_net([LINE, PLATE]))
    shielded = net_capacitance(kit, drawn_net([LINE, PLATE, SHIELD]))
    assert shielded.coupling("Metal4").fringe < open_plate.coupling("Metal4").fringe
    assert shielded.coupling("Metal4").overlap == open_plate.coupling("Metal4").overlap


def test_layer_under_the_line_takes_from_the_substrate(kit):
    bare = net_capacitance(kit, drawn_net([LINE]))
    over = net_capacitance(kit, drawn_net([LINE, UNDER]))
    assert over.substrate < bare.substrate
    assert over.total > bare.total


def test_more_rows_give_more_net_wire(kit, record):
    sixteen = net_capacitance(kit, stacked_net(kit, record, 16))
    seventeen = net_capacitance(kit, stacked_net(kit, record, 17))
    assert seventeen.total > sixteen.total
    assert dict(seventeen.shapes)["Activ"] > dict(sixteen.shapes)["Activ"]


def test_joined_parts_keep_length_ends_and_neighbours():
    row = line(2.455, 0.2, [(0.21, 0.29)], ends=0)
    column = join_tracks([line(1.0, 0.2, ends=1), repeat_track(row, 16), line(2.425, 0.2, ends=1)])
    assert column.length_um == pytest.approx(16 * 2.455 + 2.425 + 1.0)
    assert column.ends == 2
    assert column.neighbours == ((0.21, pytest.approx(16 * 0.29)),)
    assert column.perimeter_um == pytest.approx(2 * column.length_um + 2 * 0.2)


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

def test_neighbour_at_the_halo_counts_and_one_grid_step_past_it_does_not(kit):
    halo = wire_coefficients(kit).halo
    alone = wire_capacitance(kit, line(40.0, 0.2))
    inside = wire_capacitance(kit, line(40.0, 0.2, [(halo, 40.0)]))
    past = wire_capacitance(kit, line(40.0, 0.2, [(halo + 0.005, 40.0)]))
    assert inside.coupling.m_as(fF) > 0 and inside.shielded.m_as(fF) > 0
    assert past == alone


def test_spacing_inside_the_sidewall_offset_fails(kit):
    offset = -wire_coefficients(kit).offset
    wire_capacitance(kit, line(40.0, 0.2, [(offset + 0.005, 40.0)]))
    with pytest.raises(SizingError, match="inside the sidewall offset"):
        wire_capacitance(kit, line(40.0, 0.2, [(offset, 40.0)]))


def test_neighbours_beyond_the_perimeter_fail(kit):
    geometry = line(40.0, 0.2, [(0.3, 40.0), (0.4, 40.4)])
    wire_capacitance(kit, geometry)
    with pytest.raises(SizingError, match="more than the bitline's perimeter"):
        wire_capacitance(kit, line(40.0, 0.2, [(0.3, 40.0), (0.4, 40.41)]))


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [
    ("length_um", -1.0), ("length_um", 0.0), ("width_um", -0.2), ("length_um", float("nan")),
    ("length_um", True), ("ends", -1),
])
def test_bad_dimensions_fail(field, value):
    with pytest.raises(SizingError):
        dataclasses.replace(line(40.0, 0.2), **{field: value})


@pytest.mark.parametrize("neighbours", [((-0.2, 1.0),), ((0.2, -1.0),), ((0.2,),), ((0.2, 0.0),)])
def test_bad_neighbours_fail(neighbours):
    with pytest.raises(SizingError, match="neighbour"):
        line(40.0, 0.2, neighbours)


def test_parts_of_other_widths_do_not_join():
    with pytest.raises(SizingError, match="can't join"):
        join_tracks([line(1.0, 0.2, ends=1), line(1.0, 0.21, ends=1)])


def test_net_seed_off_every_shape_fails(kit):
    with pytest.raises(SizingError, match="no single Metal2 shape holds the track of BL"):
        net_capacitance(kit, drawn_net([LINE], seed=("Metal2", 0.0, 0.0, 0.2, 20.5)))


def test_unread_layer_within_the_halo_fails_and_past_it_does_not(kit):
    halo = net_rules(kit).halo
    net_capacitance(kit, drawn_net([LINE, ("MIM", (0.2 + halo, 5.0, 2.2 + halo, 7.0))]))
    with pytest.raises(SizingError, match="MIM lies within 8 um of BL"):
        net_capacitance(kit, drawn_net([LINE, ("MIM", (0.195 + halo, 5.0, 2.2 + halo, 7.0))]))


def test_diagonal_shape_fails(kit):
    net = drawn_net([LINE])
    net.layers["Metal3"].insert(kdb.Polygon([kdb.Point(1000, 0), kdb.Point(2000, 0), kdb.Point(1000, 1000)]))
    with pytest.raises(SizingError, match="Metal3 shape .* is not Manhattan"):
        net_capacitance(kit, net)


def test_missing_layer_fails(kit):
    net = drawn_net([LINE])
    del net.layers["Via2"]
    with pytest.raises(SizingError, match="the drawn layers of BL lack Via2"):
        net_capacitance(kit, net)


def test_coefficients_of_another_layer_are_refused(kit):
    with pytest.raises(SizingError, match="coefficients of Metal3"):
        wire_capacitance(kit, line(40.0, 0.2), wire_coefficients(kit, "Metal3"))


@pytest.fixture
def copied_kit(tmp_path, kit):
    """A kit whose Magic technology files are copies that a test may spoil."""
    source = (kit.root / TECH_FILE.format(kit=kit.name)).parent
    target = tmp_path / source.relative_to(kit.root)
    target.mkdir(parents=True)
    for path in source.glob("*.tech"):
        shutil.copyfile(path, target / path.name)
    return dataclasses.replace(kit, root=tmp_path)


def spoil(kit, old, new):
    path = kit.root / EXTRACT_FILE
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_copied_kit_reads_like_the_kit(copied_kit, kit):
    assert wire_coefficients(copied_kit) == dataclasses.replace(wire_coefficients(kit),
                                                                source=copied_kit.root / TECH_FILE.format(kit=kit.name))


def test_missing_tech_file_fails(copied_kit):
    (copied_kit.root / TECH_FILE.format(kit=copied_kit.name)).unlink()
    with pytest.raises(SizingError, match="cannot read the Magic technology file"):
        wire_coefficients(copied_kit)


def test_missing_extraction_include_fails(copied_kit):
    (copied_kit.root / EXTRACT_FILE).unlink()
    with pytest.raises(SizingError, match="cannot read the Magic technology file"):
        wire_coefficients(copied_kit)


def test_garbled_area_coefficient_fails(copied_kit):
    spoil(copied_kit, "defaultareacap     allm2 metal2 18.180", "defaultareacap     allm2 metal2 18.1B0")
    with pytest.raises(SizingError, match="'18.1B0' is not a number"):
        wire_coefficients(copied_kit)


def test_missing_sidewall_fails(copied_kit):
    spoil(copied_kit, "defaultsidewall    allm2 metal2", "sidewallgone       allm2 metal2")
    with pytest.raises(SizingError, match="Metal2 has a defaultperimeter entry but no defaultareacap or defaultsidewall entry"):
        wire_coefficients(copied_kit)


def test_well_overlap_unlike_the_area_coefficient_fails(copied_kit):
    spoil(copied_kit, "defaultoverlap     allm2 metal2 nwell well  18.180",
          "defaultoverlap     allm2 metal2 nwell well  18.181")
    with pytest.raises(SizingError, match="to a well is 18.181, not the substrate value 18.18"):
        wire_coefficients(copied_kit)


def test_units_other_than_microns_fail(copied_kit):
    spoil(copied_kit, " units\tmicrons", " units\tlambda")
    with pytest.raises(SizingError, match="does not state 'units microns'"):
        wire_coefficients(copied_kit)


def test_copied_kit_gives_the_same_net_rules(copied_kit, kit):
    assert net_rules(copied_kit).overlap == net_rules(kit).overlap


def test_garbled_overlap_between_layers_fails(copied_kit):
    spoil(copied_kit, "allm2 metal2 allm1 metal1 67.225", "allm2 metal2 allm1 metal1 67.2x5")
    with pytest.raises(SizingError, match="'67.2x5' is not a number"):
        net_rules(copied_kit)


def test_second_sideoverlap_for_a_pair_fails(copied_kit):
    spoil(copied_kit, " defaultsideoverlap allm1 metal1 allm2 metal2 31.073",
          " defaultsideoverlap allm1 metal1 allm2 metal2 31.073\n defaultsideoverlap allm1 metal1 allm2 metal2 31.073")
    with pytest.raises(SizingError, match="2 nominal defaultsideoverlap entries from Metal1 to Metal2"):
        net_rules(copied_kit)


def test_metal1_fringe_to_a_well_unlike_its_perimeter_fails(copied_kit):
    spoil(copied_kit, "allm1 metal1 nwell well  39.585", "allm1 metal1 nwell well  39.586")
    with pytest.raises(SizingError, match="of Metal1 to a well is 39.586, not the substrate value 39.585"):
        net_rules(copied_kit)


def test_scalefactor_in_other_units_fails(copied_kit):
    path = copied_kit.root / CIFOUT_FILE
    text = path.read_text()
    assert "scalefactor 10  nanometers" in text
    path.write_text(text.replace("scalefactor 10  nanometers", "scalefactor 10  angstroms"))
    with pytest.raises(SizingError, match="scalefactor 10 angstroms is not given in nanometers"):
        net_rules(copied_kit)


def test_cut_extract_section_fails(copied_kit):
    path = copied_kit.root / EXTRACT_FILE
    path.write_text(path.read_text().split("# metal2\n")[0])
    with pytest.raises(SizingError, match="has no 'end'"):
        wire_coefficients(copied_kit)


# ----------------------------------------------------------------------
# Junction part
# ----------------------------------------------------------------------

@pytest.mark.needs_ngspice
def test_operating_point_and_charge_step_agree(record, tmp_path):
    point = junction_capacitance(record, tmp_path, method="op")
    charge = junction_capacitance(record, tmp_path, method="charge")
    for by_point, by_charge in zip(point.drains, charge.drains):
        assert by_charge.each.m_as(fF) == pytest.approx(by_point.each.m_as(fF), rel=METHOD_TOLERANCE), \
            by_point.drain.name
    assert point.total.m_as(fF) > 0


@pytest.mark.needs_ngspice
def test_more_rows_give_one_more_access_drain(record, tmp_path):
    sixteen = junction_capacitance(record, tmp_path / "sixteen", rows=16)
    seventeen = junction_capacitance(record, tmp_path / "seventeen", rows=17)
    access = sixteen.drains[0]
    assert access.drain.name == "access" and access.drain.count == 16
    assert (seventeen.total - sixteen.total).m_as(fF) == pytest.approx(access.each.m_as(fF), rel=1e-9)


def test_bad_junction_arguments_fail(record, tmp_path):
    with pytest.raises(SizingError, match="method"):
        junction_capacitance(record, tmp_path, method="ac")
    with pytest.raises(SizingError, match="process"):
        junction_capacitance(record, tmp_path, process="tf")
    with pytest.raises(SizingError, match="rows"):
        junction_capacitance(record, tmp_path, rows=0)


# ----------------------------------------------------------------------
# CBL and the command
# ----------------------------------------------------------------------

@pytest.mark.needs_ngspice
def test_cbl_is_wire_plus_junction(kit, record, tmp_path):
    geometry = line(40.0, 0.2, [(0.21, 40.0)])
    cbl = bitline_capacitance(kit, record, geometry, tmp_path)
    assert cbl.total == cbl.wire.total + cbl.junction.total
    assert cbl.wire == wire_capacitance(kit, geometry)


@pytest.mark.needs_ngspice
def test_command_prints_the_parts(tmp_path, capsys):
    assert main(["--keep", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    figures = {name: float(value) for name, value in
               re.findall(r"^\s*(wire|junction|CBL)\s+.*?(-?\d+\.\d+) fF$", printed, re.M)}
    assert set(figures) == {"wire", "junction", "CBL"}
    assert figures["CBL"] == pytest.approx(figures["wire"] + figures["junction"], abs=0.002)


def test_command_with_a_missing_record_fails(tmp_path, capsys):
    assert main(["--record", str(tmp_path / "none.toml")]) == 1
    assert "cannot read the sizing record" in capsys.readouterr().err


def test_command_with_no_rows_fails(capsys):
    assert main(["--rows", "0"]) == 1
    assert "rows = 0 must be a whole number of at least 1" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Sign-off extraction of the built column
# ----------------------------------------------------------------------

# Sign-off extracts the same shapes by the same Magic rules, so the net model
# is held to it as closely as to the recorded case; the netlist's rounding
# adds under 0.03 % to what the model leaves out.
EXTRACTION_TOLERANCE = NET_TOLERANCE


def bitline_wiring(netlist, net):
    """The sum of the wiring capacitors on a net of an extracted netlist, in fF."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper().startswith("C") and net in fields[1:3]:
            total += float(fields[3].lower().replace("f", "e-15")) * 1e15
    return total


def test_wire_part_equals_the_signoff_extraction_of_bl(kit, tiled, tmp_path):
    built = PROJECT / "build" / "column16" / "column16.gds"
    assert built.is_file(), f"{built} is missing; the tests run after 'make build'"
    done = subprocess.run(["signoff", "extract", "signoff/column16.toml", "column16", "--to", str(tmp_path / "extracted"),
                           "--out", str(tmp_path / "log")], cwd=PROJECT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = tmp_path / "extracted" / "column16.spice"

    extracted = bitline_wiring(netlist, "BL")
    wire = cbl.net_capacitance(kit, tiled).total.m_as("fF")
    assert extracted == pytest.approx(wire, rel=EXTRACTION_TOLERANCE)
    assert 2.0 < extracted < 10.0
