import re
from pathlib import Path

import klayout.db as db
import pytest

from errorguard import blockcheck
from errorguard.blockcheck import BlockCheckError, band_metal2, main, tap_gaps
from errorguard.layers import Metal2

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
AT_LIMIT = CASES / "taps_at_limit.def.txt"
BAND = (0.74, 1.78)
HEIGHT = 10.08
TOP = "block"


def _variant(tmp_path, changes, source=AT_LIMIT):
    """A copy of a case with each old text, found exactly once, replaced by its new text."""
    text = source.read_text()
    for old, new in changes.items():
        assert text.count(old) == 1, f"{old!r} is not in {source.name} exactly once"
        text = text.replace(old, new)
    path = tmp_path / "block.def"
    path.write_text(text)
    return path


def _rows(path):
    return {row.row: row for row in tap_gaps(path, "eghv_tap", 40.0)}


# tap spacing

def test_gaps_at_limit():
    rows = _rows(AT_LIMIT)
    assert list(rows) == ["ROW_0", "ROW_1"]
    assert all(row.passed for row in rows.values())
    assert rows["ROW_0"].widest == pytest.approx(40.0) and rows["ROW_0"].at == pytest.approx(1.44)
    assert rows["ROW_1"].widest == pytest.approx(40.0) and rows["ROW_1"].at == pytest.approx(21.44)
    assert rows["ROW_0"].taps == rows["ROW_1"].taps == 4


# The wide gap is the first pair of ROW_0 in one case and the middle pair of ROW_1 in the other.
@pytest.mark.parametrize("case, wide, at, other", [
    ("taps_past_limit_row0.def.txt", "ROW_0", 1.44, "ROW_1"),
    ("taps_past_limit_row1.def.txt", "ROW_1", 21.44, "ROW_0"),
])
def test_gap_past_limit(case, wide, at, other):
    rows = _rows(CASES / case)
    assert not rows[wide].passed
    assert rows[wide].widest == pytest.approx(40.01) and rows[wide].at == pytest.approx(at)
    assert len(rows[wide].problems) == 1 and "40.01 um apart" in rows[wide].problems[0]
    assert rows[other].passed and rows[other].widest == pytest.approx(40.0)


def test_units_2000():
    rows = _rows(CASES / "taps_units_2000.def.txt")
    assert rows["ROW_0"].passed and rows["ROW_0"].widest == pytest.approx(40.0)
    assert not rows["ROW_1"].passed and rows["ROW_1"].widest == pytest.approx(40.01)


def test_open_row_ends():
    rows = _rows(CASES / "taps_open_ends.def.txt")
    assert rows["ROW_0"].problems == ("starts with u0 (eghv_inv_1), not eghv_tap",)
    assert rows["ROW_1"].problems == ("ends with u1 (eghv_inv_1), not eghv_tap",)


@pytest.mark.parametrize("old, new, problem", [
    ("( 1440 20160 ) N", "( 1920 20160 ) N", "first eghv_tap at x 1.92 um, not at the row start 1.44 um"),
    ("( 96960 30240 ) FS", "( 96480 30240 ) FS", "last eghv_tap at x 96.48 um, not at the row end 96.96 um"),
])
def test_end_tap_off_the_end(tmp_path, old, new, problem):
    rows = _rows(_variant(tmp_path, {old: new}))
    assert problem in [text for row in rows.values() for text in row.problems]


def _no_taps_in_row_1(tmp_path):
    text = AT_LIMIT.read_text()
    text, count = re.subn(r"eghv_tap(?= .*\( \d+ 30240 \) FS)", "eghv_inv_1", text)
    assert count == 4
    path = tmp_path / "block.def"
    path.write_text(text)
    return path


@pytest.mark.parametrize("changes, message", [
    ({"( 41440 20160 )": "( 41440.5 20160 )"}, r"line 12: component TAP_TAPCELL_ROW_0_1: expected a whole number"),
    ({"+ PLACED ( 60000 20160 ) N": "+ UNPLACED"}, r"line 20: instance u1 \(eghv_inv_1\) is not placed"),
    ({"( 60000 20160 )": "( 60000 25000 )"}, r"instance u1 \(eghv_inv_1\) at \(60.0, 25.0\) um is in no row"),
    ({"( 60000 20160 )": "( 97440 20160 )"}, r"instance u1 .* is in no row"),
    ({"COMPONENTS 11 ;": "COMPONENTS 12 ;"}, r"COMPONENTS declares 12 components and lists 11"),
    ({"UNITS DISTANCE MICRONS 1000 ;\n": ""}, r"no UNITS DISTANCE MICRONS"),
    ({"END DESIGN\n": ""}, r"no END DESIGN"),
    ({"END NETS\n": ""}, r"END DESIGN inside NETS"),
    ({"END DESIGN\n": "END DESIGN\nEND DESIGN\n"}, r"line 42: text after END DESIGN"),
    ({"DO 200 BY 1 STEP 480 0 ;\nROW ROW_1": "DO 200 BY 2 STEP 480 10080 ;\nROW ROW_1"}, r"only horizontal rows"),
    ({"ROW ROW_1 eghvSite 1440 30240": "ROW ROW_1 eghvSite 1440 20160"}, r"rows ROW_0 and ROW_1 overlap"),
    ({"+ SOURCE DIST + FIXED ( 1440 20160 ) N ;": "+ SOURCE DIST + FIXED ( 1440 20160 ) ;"},
     r"expected '\+ FIXED \( x y \) orient'"),
])
def test_garbled_def(tmp_path, changes, message):
    with pytest.raises(BlockCheckError, match=message):
        tap_gaps(_variant(tmp_path, changes), "eghv_tap", 40.0)


def test_comments_are_skipped(tmp_path):
    path = _variant(tmp_path, {"COMPONENTS 11 ;\n": "# ROW_2 ; END COMPONENTS\nCOMPONENTS 11 ; # cells\n"})
    assert tap_gaps(path, "eghv_tap", 40.0) == tap_gaps(AT_LIMIT, "eghv_tap", 40.0)


def test_no_rows(tmp_path):
    path = _variant(tmp_path, {
        "ROW ROW_0 eghvSite 1440 20160 N DO 200 BY 1 STEP 480 0 ;\n": "",
        "ROW ROW_1 eghvSite 1440 30240 FS DO 200 BY 1 STEP 480 0 ;\n": ""})
    with pytest.raises(BlockCheckError, match=r"block\.def: no ROW statements"):
        tap_gaps(path, "eghv_tap", 40.0)


def test_row_without_taps(tmp_path):
    with pytest.raises(BlockCheckError, match=r"block\.def: row ROW_1: no eghv_tap in the row"):
        tap_gaps(_no_taps_in_row_1(tmp_path), "eghv_tap", 40.0)


@pytest.mark.parametrize("case, message", [
    ("taps_garbled.def.txt", r"taps_garbled\.def\.txt: line 12: .*got '2O160'"),
    ("taps_truncated.def.txt", r"taps_truncated\.def\.txt: the file ends inside COMPONENTS"),
])
def test_garbled_case(case, message):
    with pytest.raises(BlockCheckError, match=message):
        tap_gaps(CASES / case, "eghv_tap", 40.0)


def test_unreadable_def(tmp_path):
    with pytest.raises(BlockCheckError, match="absent.def: cannot read"):
        tap_gaps(tmp_path / "absent.def", "eghv_tap", 40.0)
    with pytest.raises(BlockCheckError, match="cannot read"):
        tap_gaps(tmp_path, "eghv_tap", 40.0)
    binary = tmp_path / "binary.def"
    binary.write_bytes(bytes(range(256)))
    with pytest.raises(BlockCheckError, match="not a text file"):
        tap_gaps(binary, "eghv_tap", 40.0)
    empty = tmp_path / "empty.def"
    empty.write_text("")
    with pytest.raises(BlockCheckError, match="no END DESIGN"):
        tap_gaps(empty, "eghv_tap", 40.0)


# VDDL band
#
# taps_at_limit.def.txt has ROW_0 (N) at y 20.16 um and ROW_1 (FS) at y 30.24 um, both from x 1.44 to 97.44 um.
# Its bands are 20.90-21.94 um and 38.54-39.58 um.

BANDS = {"ROW_0": (20.90, 21.94), "ROW_1": (38.54, 39.58)}


def _layout(tmp_path, top_boxes=(), via_places=(), name="final.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    metal2 = layout.layer(*Metal2)
    top = layout.create_cell(TOP)

    # routing outside every band
    top.shapes(metal2).insert(db.DBox(50.0, 22.5, 50.2, 38.0))
    for box in top_boxes:
        top.shapes(metal2).insert(db.DBox(*box))

    # library cell stand-in with Metal2 across the band, in itself and in a child
    inverter = layout.create_cell("eghv_inv_1")
    inverter.shapes(metal2).insert(db.DBox(0.3, 0.5, 0.7, 2.0))
    contacts = layout.create_cell("eghv_inv_1_contacts")
    contacts.shapes(metal2).insert(db.DBox(1.0, 0.74, 1.2, 1.78))
    inverter.insert(db.DCellInstArray(contacts.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(inverter.cell_index(), db.DTrans(10.08, 20.16)))
    top.insert(db.DCellInstArray(inverter.cell_index(), db.DTrans(db.DTrans.M0, 30.0, 40.32)))

    # router via as its own cell
    via = layout.create_cell("VIA_Via1_XY")
    via.shapes(metal2).insert(db.DBox(-0.145, -0.095, 0.145, 0.095))
    for x, y in via_places:
        top.insert(db.DCellInstArray(via.cell_index(), db.DTrans(x, y)))

    path = tmp_path / name
    layout.write(str(path))
    return path


def _check(gds):
    return band_metal2(gds, AT_LIMIT, TOP, BAND, HEIGHT)


def test_library_cells_are_skipped(tmp_path):
    assert _check(_layout(tmp_path)) == []


# A wire 0.2 um tall and a via 0.19 um tall, each touching one band edge from outside and then 5 nm into the band
@pytest.mark.parametrize("row", ["ROW_0", "ROW_1"])
@pytest.mark.parametrize("edge", ["low", "high"])
@pytest.mark.parametrize("source", ["wire", "via"])
def test_band_edge(tmp_path, row, edge, source):
    low, high = BANDS[row]
    size = 0.2 if source == "wire" else 0.19

    def place(shift):
        bottom = low - size + shift if edge == "low" else high - shift
        if source == "wire":
            return _layout(tmp_path, top_boxes=[(5.0, bottom, 6.0, bottom + size)])
        return _layout(tmp_path, via_places=[(5.0, bottom + size / 2)])

    assert _check(place(0.0)) == []
    found = _check(place(0.005))
    assert [piece.row for piece in found] == [row]
    piece = found[0]
    assert (piece.bottom, piece.top) == pytest.approx((low, low + 0.005) if edge == "low" else (high - 0.005, high))


def test_band_is_on_the_vss_side(tmp_path):
    # Each box fills the other orientation's band position in its row.
    clean = _layout(tmp_path, top_boxes=[(5.0, 20.16 + 10.08 - 1.78, 6.0, 20.16 + 10.08 - 0.74),
                                         (5.0, 30.24 + 0.74, 6.0, 30.24 + 1.78)])
    assert _check(clean) == []


def test_band_pieces_in_both_rows(tmp_path):
    gds = _layout(tmp_path, top_boxes=[(70.0, 38.0, 70.2, 40.0), (60.0, 21.0, 61.0, 21.2)])
    found = _check(gds)
    assert [(piece.row, piece.left, piece.bottom, piece.right, piece.top) for piece in found] == [
        ("ROW_0", 60.0, 21.0, 61.0, 21.2), ("ROW_1", 70.0, 38.54, 70.2, 39.58)]


def test_band_overlapping_wire_and_via_are_one_piece(tmp_path):
    gds = _layout(tmp_path, top_boxes=[(19.9, 19.0, 20.1, 21.1)], via_places=[(20.0, 21.0)])
    found = _check(gds)
    assert [(piece.row, piece.left, piece.bottom, piece.right, piece.top) for piece in found] == [
        ("ROW_0", 19.855, 20.9, 20.145, 21.1)]


def test_band_unreadable_gds(tmp_path):
    good = _layout(tmp_path)
    with pytest.raises(BlockCheckError, match="absent.gds: cannot read"):
        _check(tmp_path / "absent.gds")
    text = tmp_path / "text.gds"
    text.write_text(AT_LIMIT.read_text())
    with pytest.raises(BlockCheckError, match="not a GDSII or OASIS stream"):
        _check(text)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[:200])
    with pytest.raises(BlockCheckError, match="cut.gds: cannot read the layout"):
        _check(cut)


def test_band_missing_top(tmp_path):
    gds = _layout(tmp_path)
    with pytest.raises(BlockCheckError, match="no cell nokit_top"):
        band_metal2(gds, AT_LIMIT, "nokit_top", BAND, HEIGHT)
    with pytest.raises(BlockCheckError, match="eghv_inv_1 is placed inside another cell"):
        band_metal2(gds, AT_LIMIT, "eghv_inv_1", BAND, HEIGHT)


def test_band_without_routed_metal2(tmp_path):
    layout = db.Layout()
    top = layout.create_cell(TOP)
    inverter = layout.create_cell("eghv_inv_1")
    inverter.shapes(layout.layer(*Metal2)).insert(db.DBox(0.3, 0.5, 0.7, 2.0))
    top.insert(db.DCellInstArray(inverter.cell_index(), db.DTrans(10.08, 20.16)))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(BlockCheckError, match="no routed Metal2"):
        _check(path)


def test_band_def_without_rows(tmp_path):
    path = _variant(tmp_path, {
        "ROW ROW_0 eghvSite 1440 20160 N DO 200 BY 1 STEP 480 0 ;\n": "",
        "ROW ROW_1 eghvSite 1440 30240 FS DO 200 BY 1 STEP 480 0 ;\n": ""})
    with pytest.raises(BlockCheckError, match="no ROW statements"):
        band_metal2(_layout(tmp_path), path, TOP, BAND, HEIGHT)


def test_band_row_without_vss_edge(tmp_path):
    path = _variant(tmp_path, {"1440 30240 FS DO": "1440 30240 E DO"})
    with pytest.raises(BlockCheckError, match="row ROW_1: orientation E has no VSS edge"):
        band_metal2(_layout(tmp_path), path, TOP, BAND, HEIGHT)


# command line

def _run(capsys, def_path, gds):
    code = main(["--def", str(def_path), "--gds", str(gds), "--top", TOP])
    return code, capsys.readouterr().out.splitlines()


# The widest row is ROW_0 in one variant and ROW_1 in the other.
@pytest.mark.parametrize("changes, widest", [
    ({"( 61440 30240 )": "( 61000 30240 )"}, "widest 40.000 um in ROW_0"),
    ({"( 41440 20160 )": "( 33440 20160 )", "( 81440 20160 )": "( 65440 20160 )"}, "widest 40.000 um in ROW_1"),
])
def test_main_passes(tmp_path, capsys, changes, widest):
    code, lines = _run(capsys, _variant(tmp_path, changes), _layout(tmp_path))
    assert code == 0
    assert lines[0] == f"tap spacing: pass (2 rows, {widest}, limit 40.000 um)"
    assert lines[1] == "vddl band: pass (no routed Metal2 in the 0.74-1.78 um band)"
    assert len(lines) == 2


def test_main_fails_on_either_check(tmp_path, capsys):
    clean = _layout(tmp_path)
    dirty = _layout(tmp_path, top_boxes=[(5.0, 21.0, 6.0, 21.2)], name="dirty.gds")

    code, lines = _run(capsys, CASES / "taps_past_limit_row1.def.txt", clean)
    assert code == 1 and lines == ["tap spacing: FAIL (1 of 2 rows: ROW_1)",
                                   "vddl band: pass (no routed Metal2 in the 0.74-1.78 um band)"]

    code, lines = _run(capsys, AT_LIMIT, dirty)
    assert code == 1 and lines[1] == "vddl band: FAIL (1 routed Metal2 pieces in ROW_0)"
    assert lines[0].startswith("tap spacing: pass")


def test_main_errors(tmp_path, capsys):
    code, lines = _run(capsys, CASES / "taps_garbled.def.txt", tmp_path / "absent.gds")
    assert code == 1
    assert lines[0].startswith("tap spacing: ERROR (") and "2O160" in lines[0]
    assert lines[1].startswith("vddl band: ERROR (") and "2O160" in lines[1]


# the netlist as written against the routed one

NETLIST = ROOT / "block" / "block.v"


def final_netlist(tmp_path, old="", new=""):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "6_final.v"
    path.write_text(text.replace(old, new, 1))
    return path


def test_netlist_as_written_is_kept(tmp_path):
    assert blockcheck.kept(NETLIST, final_netlist(tmp_path)) == []


@pytest.mark.parametrize("old, new, problem", [
    ("    eghv_inv_1 ua3 (.A(a3), .Y(east0));\n", "", "ua3: removed"),
    ("endmodule", "    eghv_buf_4 rebuffer1 (.A(a3), .X(east0));\nendmodule", "rebuffer1: added (eghv_buf_4)"),
    ("eghv_inv_1 ub1 ", "eghv_inv_4 ub1 ", "ub1: eghv_inv_1 became eghv_inv_4"),
    (".A(c1), .Y(south1)", ".A(c2), .Y(south1)", "uc2: connections changed"),
])
def test_netlist_change_is_found(tmp_path, old, new, problem):
    assert blockcheck.kept(NETLIST, final_netlist(tmp_path, old, new)) == [problem]


@pytest.mark.parametrize("old, new, message", [
    ("endmodule", "", "not one module"),
    (".A(c1), .Y(south1)", ".A(c1) .Y south1", "cannot read its connections"),
    ("eghv_inv_1 ub1 ", "eghv_inv_1 ua1 ", "ua1 twice"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(blockcheck.BlockCheckError, match=message):
        blockcheck.kept(NETLIST, final_netlist(tmp_path, old, new))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(blockcheck.BlockCheckError, match="cannot read"):
        blockcheck.kept(NETLIST, tmp_path / "6_final.v")
