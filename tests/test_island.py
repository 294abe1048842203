"""The adaptive shifter's VDDL island, read back from its GDS, and the island's input checks."""

import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from errorguard import cell, island, template as rules
from errorguard.views import gds

ROOT = Path(__file__).resolve().parent.parent
CELL = "eghv_lsup_adapt_1"


def region(layout, top, layer):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("island") / f"{CELL}.gds"
    gds.write(cell.build(CELL, rules.load()), path)
    loaded = kdb.Layout()
    loaded.read(str(path))
    return loaded


def layers_of(layout):
    top = layout.top_cell()
    names = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0), "pin2": (10, 2),
             "psd": (14, 0), "via1": (19, 0), "nwell": (31, 0), "oxide": (44, 0)}
    return top, {name: region(layout, top, layer) for name, layer in names.items()}


def test_thin_devices_lie_outside_thick_oxide(layout):
    _, shapes = layers_of(layout)
    gates = (shapes["poly"] & shapes["activ"]).merged()
    thin = gates.outside(shapes["oxide"])
    assert thin.count() == 2
    assert gates.not_outside(shapes["oxide"]).count() == gates.count() - 2

    # TGO.b and TGO.c: the thin gates and their Activ keep clear of the oxide's edge
    assert thin.separation_check(shapes["oxide"], 340).count() == 0
    thin_activ = shapes["activ"].interacting(thin)
    assert thin_activ.separation_check(shapes["oxide"], 270).count() == 0
    assert {round(box.width() * 0.001, 3) for box in (polygon.bbox() for polygon in thin.each())} == {0.13}


def test_island_ring_is_closed_and_tied_to_vddl(layout):
    template = rules.load()
    top, shapes = layers_of(layout)
    wells = list(shapes["nwell"].each())
    assert len(wells) == 2
    island_well = kdb.Region(min(wells, key=lambda polygon: polygon.bbox().top))
    ties = (shapes["activ"] & island_well) - shapes["psd"]
    rings = [polygon for polygon in ties.each() if polygon.holes() == 1]
    assert len(rings) == 1, "the island's ntap1 Activ is not one closed loop"
    inside = kdb.Region(kdb.Polygon(list(rings[0].each_point_hole(0))))
    thin_pmos = (shapes["poly"] & shapes["activ"] & shapes["psd"]).outside(shapes["oxide"])
    assert thin_pmos.count() == 1 and thin_pmos.inside(inside).count() == 1

    # ring contacts reach the VDDL pin through Metal1 and Via1
    ring_contacts = shapes["cont"].inside(kdb.Region(rings[0]))
    assert ring_contacts.count() >= 4
    metal = shapes["metal1"].interacting(ring_contacts)
    vias = shapes["via1"].interacting(metal)
    assert vias.count() >= 1
    assert (vias - shapes["pin2"]).is_empty()

    # VDDL on Metal2 across the whole cell, centred on the reserved track
    pins = list(shapes["pin2"].each())
    assert len(pins) == 1
    box = pins[0].bbox()
    y = template.y(template.raw["vddl"]["track"])
    assert box.left == 0 and abs(box.right * 0.001 - cell.build(CELL, template).width) < 1e-6
    assert abs((box.top + box.bottom) / 2 * 0.001 - y) < 1e-6
    texts = [shape.text.string for shape in top.shapes(layout.layer(10, 25)).each() if shape.is_text()]
    assert texts == ["VDDL"]


def test_island_fits_below_the_vdd_well():
    template = rules.load()
    assert island.widest(template) >= 0.5 - 1e-9
    assert island.widest(template) < 0.5 + 0.05


@pytest.fixture
def cells(tmp_path):
    for suffix in (".spice", ".py"):
        shutil.copy(ROOT / "cells" / f"{CELL}{suffix}", tmp_path / f"{CELL}{suffix}")
    shutil.copy(ROOT / "cells" / "eghv_tap.py", tmp_path / "eghv_tap.py")
    return tmp_path


def edit(folder, suffix, old, new):
    path = folder / f"{CELL}{suffix}"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("suffix, old, new, message", [
    (".spice", "XMP1 AN A VDDL VDDL sg13_lv_pmos w=0.50u", "XMP1 AN A VDDL VDDL sg13_lv_pmos w=0.515u", "widest PMOS"),
    (".spice", "XMP1 AN A VDDL VDDL sg13_lv_pmos", "XMP1 AN A VDDL VDD sg13_lv_pmos", "body on VDD"),
    (".spice", "XMP1 AN A VDDL VDDL sg13_lv_pmos", "XMP1 AN A VDDL VDDL sg13_hv_pmos", "sg13_lv_pmos devices"),
    (".py", 'island = ["XMP1"]', "island = []", "sg13_lv_pmos goes in the recipe's island"),
    (".py", 'island = ["XMP1"]', 'island = ["XMP1", "XMP8"]', "sg13_lv_pmos devices"),
    (".py", 'island = ["XMP1"]', 'island = [1]', "list of device names"),
    (".spice", "XMN1 AN A VSS VSS sg13_lv_nmos w=0.50u", "XMN1 AN A VSS VSS sg13_lv_nmos w=1.095u", "TGO.a"),
])
def test_island_inputs_are_refused(cells, suffix, old, new, message):
    edit(cells, suffix, old, new)
    with pytest.raises(cell.InputError, match=message):
        cell.build(CELL, rules.load(), cells)


def test_widest_island_pmos_builds(cells):
    widest = island.widest(rules.load())
    edit(cells, ".spice", "XMP1 AN A VDDL VDDL sg13_lv_pmos w=0.50u", f"XMP1 AN A VDDL VDDL sg13_lv_pmos w={widest:.3f}u")
    cell.build(CELL, rules.load(), cells)


def test_widest_thin_nmos_builds(cells):
    edit(cells, ".spice", "XMN1 AN A VSS VSS sg13_lv_nmos w=0.50u", "XMN1 AN A VSS VSS sg13_lv_nmos w=1.09u")
    cell.build(CELL, rules.load(), cells)


def test_ring_positions_keep_the_contact_pitch():
    """The reserved ring contact positions of a second routing leave no gap over the pitch, at any width."""
    template = rules.load()
    levels = sorted(template.raw["channel"]["trunks"] + template.raw["channel"]["ring_rows"])
    pitch = template.raw["ring"]["contact_pitch"]
    for sites in range(3, template.widest_cell + 1):
        reserved = cell._ring_positions(template, levels, sites)
        for track in template.raw["channel"]["ring_rows"]:
            columns = sorted(column for level, column in reserved if level == levels.index(track))
            stops = [0.0] + [template.x(column) for column in columns] + [sites * template.site]
            assert max(b - a for a, b in zip(stops, stops[1:])) <= pitch + 1e-9, sites
            assert all(0 < column < sites - 1 for column in columns)


def test_ring_gap_takes_the_widest_in_either_order():
    template = rules.load()
    narrow = {10: ([1, 3, 5, 7], {}), 14: ([1, 6], {6: {"A"}})}
    wide = {14: narrow[14], 10: narrow[10]}
    for free in (narrow, wide):
        gap, track, left, right, between = cell._ring_gap(template, free, 8 * template.site)
        assert track == 14 and round(gap, 4) == round(template.x(6) - template.x(1), 4)


def test_ring_column_contacts():
    """Contacts on a ring column between groups: no gap over the pitch, the fewest trunk tracks, the lowest first."""
    template = rules.load()
    levels = sorted(template.raw["channel"]["trunks"] + template.raw["channel"]["ring_rows"])
    reach = round(template.raw["ring"]["contact_pitch"] / template.raw["row"]["track_pitch"], 6)
    trunks = set(template.raw["channel"]["trunks"])
    rows = template.raw["channel"]["ring_rows"]
    nmos, pmos = cell._contact_tracks(template, "nmos", levels), cell._contact_tracks(template, "pmos", levels)
    for tracks, ends in ((nmos, (0, rows[0])), (pmos, (rows[1], template.tracks))):
        stops = [ends[0], *tracks, ends[1]]
        assert all(0 < b - a <= reach for a, b in zip(stops, stops[1:]))
    assert sum(track in trunks for track in nmos) == 1 and min(t for t in nmos if t in trunks) == min(trunks)
    assert not set(pmos) & trunks
