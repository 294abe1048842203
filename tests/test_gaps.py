from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from errorguard import build
from errorguard.template import load
from kitdrc import markers, need_deck, start, violations

BOUNDARY = (189, 0)
CELL = "eghv_inv_1"
WIDEST = 6

# rows bottom up: (gap in sites, flipped); each width once as an N row and once as the flipped row above it
ROWS = [(width, flipped) for width in range(1, WIDEST + 1) for flipped in (False, True)]

# rows whose gap the control leaves empty, one for each width that fails unfilled; no two are neighbours, because
# the markers of stacked empty gaps merge into one
EMPTY = {(1, False), (2, False), (3, True), (4, True)}


def sites(layout, name, site):
    box = kdb.Region(layout.cell(name).begin_shapes_rec(layout.layer(*BOUNDARY))).bbox()
    assert box.left == 0 and box.width() % site == 0, f"{name}: boundary {box} is off the site grid"
    return box.width() // site


def placement(x, bottom, height, flipped):
    """Flipped rows are mirrored about x and share their VDD rail with the N row below."""
    if flipped:
        return kdb.Trans(kdb.Trans.M0, x, bottom + height)
    return kdb.Trans(kdb.Trans.R0, x, bottom)


def block(cells, top, empty, path):
    """Rows of two inverters around a gap, with a tap at both ends and every free site filled with taps."""
    template = load()
    layout = kdb.Layout()
    for name in (CELL, template.raw["tap"]["cell"]):
        layout.read(str(cells / f"{name}.gds"))
    site = round(template.raw["site"]["width"] / layout.dbu)
    height = round(template.raw["row"]["height"] / layout.dbu)
    tap = layout.cell(template.raw["tap"]["cell"])
    inverter = sites(layout, CELL, site)
    assert sites(layout, tap.name, site) == 1, f"{tap.name}: not one site wide"
    length = 1 + inverter + WIDEST + inverter + 1

    cell = layout.create_cell(top)
    for row, (width, flipped) in enumerate(ROWS):
        left, right = 1 + inverter, 1 + inverter + width
        filled = set(range(length)) - set(range(1, left)) - set(range(right, right + inverter))
        if (width, flipped) in empty:
            filled -= set(range(left, right))
        for child, columns in ((layout.cell(CELL), (1, right)), (tap, sorted(filled))):
            for column in columns:
                trans = placement(column * site, row * height, height, flipped)
                cell.insert(kdb.CellInstArray(child.cell_index(), trans))
    layout.write(str(path))
    return layout.dbu, height


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The filled block and its control, checked together."""
    need_deck()
    folder = tmp_path_factory.mktemp("gaps")
    assert build.main(["--out", str(folder)]) == 0

    started = {}
    for top, empty in (("gaps_filled", set()), ("gaps_empty", EMPTY)):
        gds = folder / f"{top}.gds"
        geometry = block(folder / "gds", top, empty, gds)
        process, run_dir, output = start(gds, top, folder)
        started[top] = (process, run_dir, output, geometry)
    yield started

    for process, _, output, _ in started.values():
        process.wait()
        output.close()


def finish(runs, top):
    process, run_dir, output, geometry = runs[top]
    code = process.wait()
    return code, run_dir, Path(output.name).read_text()[-2000:], geometry


def rows_hit(found, dbu, height):
    """Markers per row, a marker counting in every row it overlaps."""
    hits = Counter()
    for _, box in found:
        box = box.to_itype(dbu)
        for row in range(box.bottom // height, -(-box.top // height)):
            hits[row] += 1
    return hits


def test_filled_gaps_are_clean(runs):
    code, run_dir, tail, _ = finish(runs, "gaps_filled")
    found = violations(run_dir, "gaps_filled")
    assert not found, dict(found)
    assert code == 0, tail


@pytest.mark.parametrize("width, flipped", sorted(EMPTY))
def test_empty_gap_is_caught(runs, width, flipped):
    code, run_dir, tail, (dbu, height) = finish(runs, "gaps_empty")
    found = markers(run_dir, "gaps_empty")
    row = ROWS.index((width, flipped))
    assert rows_hit(found, dbu, height)[row], [(category, str(box)) for category, box in found]

    # run_drc.py exits 1 when it finds violations
    assert code == 1, tail


# markers on row edges

@pytest.mark.parametrize("bottom, top, rows", [
    (0.0, 10.08, {0: 1}),
    (10.08, 10.2, {1: 1}),
    (9.9, 10.08, {0: 1}),
    (9.9, 10.3, {0: 1, 1: 1}),
    (30.69, 49.95, {3: 1, 4: 1}),
])
def test_rows_hit(bottom, top, rows):
    found = [("NW.b", kdb.DBox(3.0, bottom, 4.0, top))]
    assert rows_hit(found, 0.001, 10080) == rows


# marker locations on broken input

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>gaps_empty</top-cell>
 <categories><category><name>NW.b</name></category></categories>
 <items><item><category>'NW.b'</category><cell>{cell}</cell><values>{values}</values></item></items>
</report-database>
"""
PAIR = "<value>edge-pair: (4,71.36;4,75.56)|(3.68,75.56;3.68,71.36)</value>"


@pytest.mark.parametrize("cell, values, message", [
    ("eghv_inv_1", PAIR, "an item in cell 'eghv_inv_1'"),
    ("gaps_empty", "", "an item without a location"),
    ("gaps_empty", "<value>float: 0.5</value>", "not a shape"),
    ("gaps_empty", "<value>edge-pair: (4,71.36;4,75.56)|(3.68,75.56</value>", "text ended"),
    ("gaps_empty", "<value>polygon: (0,0;0,1;1,1;1,0) (2,2)</value>", r"read as \(0,0;0,1;1,1;1,0\)"),
])
def test_unreadable_marker(tmp_path, cell, values, message):
    (tmp_path / "gaps_empty_full.lyrdb").write_text(REPORT.format(cell=cell, values=values))
    with pytest.raises(AssertionError, match=message):
        markers(tmp_path, "gaps_empty")


def test_marker_spans_its_values(tmp_path):
    values = PAIR + "<value>box: (3,70;3.5,71)</value>"
    (tmp_path / "gaps_empty_full.lyrdb").write_text(REPORT.format(cell="gaps_empty", values=values))
    assert markers(tmp_path, "gaps_empty") == [("NW.b", kdb.DBox(3, 70, 4, 75.56))]
