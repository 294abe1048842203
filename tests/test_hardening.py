import dataclasses
import importlib.util
from pathlib import Path

import klayout.db as kdb
import pytest

from errorguard import hardening
from errorguard.template import load
from test_template import variant

CASES = Path(__file__).resolve().parent / "cases" / "hardening"
_spec = importlib.util.spec_from_file_location("hardening_layouts", CASES / "layouts.py")
layouts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layouts)


@pytest.fixture(scope="module")
def template():
    return load()


def write(cell, folder):
    """The cell's GDS and schematic in folder."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    for name, (layer, datatype) in layouts.LAYERS.items():
        drawn = kdb.Region([kdb.DBox(*box[1:]).to_itype(layout.dbu) for box in cell.rects if box[0] == name])
        cuts = kdb.Region([kdb.DBox(*box[1:]).to_itype(layout.dbu) for box in cell.cuts if box[0] == name])
        top.shapes(layout.layer(layer, datatype)).insert(drawn - cuts)
    for net, x, y in cell.texts:
        top.shapes(layout.layer(*layouts.LAYERS["Metal1_text"])).insert(kdb.DText(net, x, y))
    layout.write(str(folder / f"{cell.name}.gds"))
    island = any(model == "sg13_lv_pmos" for model, *_ in cell.devices)
    (folder / f"{cell.name}.spice").write_text(cell.schematic(island))
    return folder / f"{cell.name}.gds"


def run(cell, folder, template, pairs=None):
    gds = write(cell, folder)
    listed = {cell.name: pairs} if pairs is not None else {}
    raw = dict(template.raw, hardening=dict(template.raw["hardening"], pairs=listed))
    return hardening.check(cell.name, gds, dataclasses.replace(template, raw=raw), folder)


def distance_failures(result):
    return [failure for failure in result.failures if failure.startswith("pair distance")]


# pair distance

def test_pair_at_the_distance(tmp_path, template):
    result = run(layouts.pair(2.5), tmp_path, template, [["X1", "X3"]])
    assert result.failures == []
    assert "pairs X1/X3 NMOS 2.500 um" in result.found


def test_pair_one_step_under(tmp_path, template):
    result = run(layouts.pair(2.495), tmp_path, template, [["X1", "X3"]])
    assert distance_failures(result) == ["pair distance: X1 and X3 NMOS drains are 2.495 um apart, under "
                                         "hardening.pair_distance (2.5 um)"]


@pytest.mark.parametrize("first, second", [(2.495, 2.6), (2.6, 2.495)])
@pytest.mark.parametrize("order", [1, -1])
def test_two_pairs(tmp_path, template, first, second, order):
    result = run(layouts.two_pairs(first, second), tmp_path, template, [["X1", "X3"], ["X2", "X4"]][::order])
    under = "X1 and X3" if first < second else "X2 and X4"
    assert distance_failures(result) == [f"pair distance: {under} NMOS drains are 2.495 um apart, under "
                                         f"hardening.pair_distance (2.5 um)"]
    assert f"X1/X3 NMOS {first:.3f} um" in result.found and f"X2/X4 NMOS {second:.3f} um" in result.found


@pytest.mark.parametrize("left, right, least", [(2.495, 2.6, 2.495), (2.6, 2.495, 2.495), (2.5, 2.6, 2.5),
                                                (2.6, 2.5, 2.5)])
def test_two_drain_pieces(tmp_path, template, left, right, least):
    result = run(layouts.two_pieces(left, right), tmp_path, template, [["X1", "X3"]])
    assert f"pairs X1/X3 NMOS {least:.3f} um" in result.found
    assert bool(distance_failures(result)) == (least < 2.5)


def test_opposite_types_only(tmp_path, template):
    result = run(layouts.opposite(), tmp_path, template, [["X1", "X3"]])
    assert "pair X1/X3: no drains of a common type" in result.failures
    assert "0 of 1 listed pairs found" in result.failures
    assert distance_failures(result) == []


def test_missing_label(tmp_path, template):
    result = run(layouts.pair(2.5), tmp_path, template, [["X1", "X3"], ["X1", "X5"]])
    assert "no label: X5 of pair X1/X5 has no text on its metal in" in " ".join(result.failures)
    assert "1 of 2 listed pairs found" in result.failures


def test_empty_pair_list(tmp_path, template):
    result = run(layouts.pair(2.5), tmp_path, template, [])
    assert result.failures == ["no pair listed for pair in hardening.pairs"]


# rings

@pytest.mark.parametrize("gap, message", [
    ("outer", "ring open: NMOS group at x 1.00 to 2.00 um lies in no closed ptap loop"),
    ("shared", "ring open: NMOS groups at x 1.00 to 2.00 um and x 4.50 to 5.50 um share one ptap loop")])
def test_ring_gap_of_one_step(tmp_path, template, gap, message):
    result = run(layouts.pair(2.5, gap=gap), tmp_path, template, [["X1", "X3"]])
    assert result.failures == [message]


def test_group_without_ring(tmp_path, template):
    result = run(layouts.alone(), tmp_path, template)
    assert result.failures == ["ring open: NMOS group at x 1.00 to 2.00 um lies in no closed ptap loop"]


def test_ring_on_the_wrong_net(tmp_path, template):
    result = run(layouts.pair(2.5, tie="VDD"), tmp_path, template)
    assert result.failures == ["ring tied to VDD, not VSS: NMOS group at x 1.00 to 2.00 um",
                               "ring tied to VDD, not VSS: NMOS group at x 4.50 to 5.50 um"]


@pytest.mark.parametrize("tie, failures", [("VDDL", []),
                                           ("VDD", ["ring tied to VDD, not VDDL: PMOS group at x 1.00 to 2.00 um"])])
def test_island_ring(tmp_path, template, tie, failures):
    assert run(layouts.island(tie), tmp_path, template).failures == failures


def test_gate_over_a_ring(tmp_path, template):
    result = run(layouts.poly_over_ring(), tmp_path, template)
    assert any(failure.startswith("gate over tie Activ at x 1.40") for failure in result.failures)


def test_no_gate_in_a_cell_with_devices(tmp_path, template):
    cell = layouts.pair(2.5)
    cell.rects = [rect for rect in cell.rects if rect[0] != "GatPoly"]
    result = run(cell, tmp_path, template)
    assert result.found == "no gate" and result.failures[0].endswith("has 2 devices")


# inputs

def test_unreadable_gds(tmp_path, template):
    gds = write(layouts.pair(2.5), tmp_path)
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(40)))
    result = hardening.check("pair", gds, template, tmp_path)
    assert result.found == "no layout" and result.failures[0].startswith(f"cannot read {gds}")


def test_missing_gds(tmp_path, template):
    write(layouts.pair(2.5), tmp_path)
    result = hardening.check("pair", tmp_path / "other.gds", template, tmp_path)
    assert result.failures == [f"no GDS {tmp_path / 'other.gds'}"]


def test_gds_of_another_cell(tmp_path, template):
    gds = write(layouts.pair(2.5), tmp_path)
    (tmp_path / "alone.spice").write_text(layouts.alone().schematic())
    result = hardening.check("alone", gds, template, tmp_path)
    assert result.failures == [f"no cell alone in {gds}"]


@pytest.mark.parametrize("line, message", [
    ('eghv_dlhq_1 = [["X1"], ["X2", "X4"]]', "hardening.pairs.eghv_dlhq_1: expected a list of [net, net] pairs"),
    ('eghv_dlhq_1 = [["X1", "X9"]]', "X9 in ['X1', 'X9'] is no net of eghv_dlhq_1")])
def test_garbled_pair_entry(tmp_path, capsys, line, message):
    report = tmp_path / "report.txt"
    report.write_text("an earlier pass\n")
    rules = variant(tmp_path, {"eghv_dlhq_1 = ": line})
    assert hardening.main(["--rules", str(rules), "--gds", str(tmp_path), "--report", str(report)]) == 1
    assert message in capsys.readouterr().err
    assert not report.exists()


def test_missing_gds_fails_the_run(tmp_path, capsys):
    assert hardening.main(["--gds", str(tmp_path), "eghv_inv_1"]) == 1
    assert f"eghv_inv_1: no GDS {tmp_path / 'eghv_inv_1.gds'}" in capsys.readouterr().out


# the library

def test_built_cells(views, tmp_path, capsys):
    report = tmp_path / "report.txt"
    assert hardening.main(["--gds", str(views / "gds"), "--report", str(report)]) == 0
    lines = dict(line.split(": ", 1) for line in report.read_text().splitlines())
    assert set(lines) == {"eghv_inv_1", "eghv_tap", "eghv_lsup_adapt_1", "eghv_dlhq_1", "eghv_lgcp_1"}
    assert lines["eghv_tap"] == "no device, so no ring is needed: pass"
    assert lines["eghv_inv_1"].startswith("2 groups (NMOS") and "pairs" not in lines["eghv_inv_1"]
    assert lines["eghv_lsup_adapt_1"].startswith("3 groups") and "ntap on VDDL" in lines["eghv_lsup_adapt_1"]
    assert lines["eghv_dlhq_1"].startswith("6 groups") and "pairs X1/X3 NMOS" in lines["eghv_dlhq_1"]
    assert "X2/X4 NMOS" in lines["eghv_dlhq_1"] and lines["eghv_dlhq_1"].endswith(": pass")
    assert lines["eghv_lgcp_1"].startswith("8 groups") and lines["eghv_lgcp_1"].endswith(": pass")
