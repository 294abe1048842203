import json
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from errorguard import density

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "density"
DECKS = density.kit_deck().parent / "rule_decks"

# test chip: layer -> (covered fraction, x of the first stripe in um), stripes of 40 um pitch across the chip
CHIP = 1200.0
PITCH = 40.0
STRIPES = {
    (1, 0): (0.249, 20.0),
    (5, 0): (0.20, 30.0),
    (8, 0): (0.35, 0.0),
    (10, 0): (0.349, 0.0),
    (30, 0): (0.25, 0.0),
    (50, 0): (0.751, 0.0),
    (67, 0): (0.75, 0.0),
    (126, 0): (0.701, 0.0),
    (134, 0): (0.70, 0.0),
}
BOUNDARY = (189, 0)
METAL2 = (10, 0)


def _fixture(name):
    return (CASES / name).read_text(encoding="utf-8")


def _rules():
    return density.density_rules(density.read_deck(DECKS / "density.drc"))


def _limits():
    return density.read_limits({"default": str(DECKS / "sg13g2_tech_default.json")})


def _table(log_text=None, results_text=None, limits=None):
    log = density.read_log(log_text if log_text is not None else _fixture("density_log.txt"))
    results = density.read_results(results_text if results_text is not None else _fixture("density_results.xml"))
    return {row.rule: row for row in density.density_table(_rules(), log, results, limits or _limits())}


def _edit(text, old, new):
    assert old in text, old
    return text.replace(old, new)


# deck file

def test_every_rule_of_the_deck_is_expected():
    names = [rule.name for rule in _rules()]
    executed = density.read_log(_fixture("density_log.txt")).executed
    assert sorted(names) == sorted(executed)
    assert len(names) == 37
    kinds = {rule.name: (rule.kind, rule.mode, rule.limit_key) for rule in _rules()}
    assert kinds["M3.k"] == ("global", "max", "Mn_k")
    assert kinds["M5Fil.h"] == ("window", "min", "MFil_h")
    assert kinds["Slt.i_TM2"] == ("plate", "min", "Slt_i")

    antenna = density.antenna_rules(density.read_deck(DECKS / "antenna.drc"))
    assert len(antenna) == 31 and "Ant.d_TopVia2" in antenna and "Ant.e_Metal5" in antenna


@pytest.mark.parametrize("old, new", [
    ("metal_start_index = 2", "metal_start_index = two"),
    ("%w[M1 M2 M3 M4 M5 TM1 TM2]", "metal_abbreviations"),
    ("lbe_dens_ratio > lbe_i_val", "lbe_dens_ratio.positive?"),
    ("Max. global LBE density", "global LBE density"),
])
def test_unreadable_deck_fails(old, new):
    text = _edit(density.read_deck(DECKS / "density.drc"), old, new)
    with pytest.raises(density.DensityError):
        density.density_rules(text)


def test_missing_deck_file_fails(tmp_path):
    with pytest.raises(density.DensityError):
        density.read_deck(tmp_path / "density.drc")
    with pytest.raises(density.DensityError):
        density.density_rules("")


# saved log and results

def test_saved_run_gives_each_verdict():
    rows = _table()
    assert rows["M2.j"].status == "FAIL" and rows["M2.j"].value_percent == 34.90
    assert rows["M1.j"].status == "PASS" and rows["M1.j"].value_percent == 35.00
    assert rows["M3Fil.h"].status == "PASS" and rows["M3Fil.h"].window_um == 800.0
    assert rows["Slt.i_M2"].status == "FAIL" and rows["Slt.i_M2"].count == 1
    assert rows["Slt.i_M3"].status == "PASS"
    assert rows["Slt.i_M1"].status == "FAIL" and not rows["Slt.i_M1"].checked
    assert sum(row.status == "FAIL" for row in rows.values()) == 14


@pytest.mark.parametrize("order", [1, -1])
def test_worst_window_in_either_order(order):
    log = density.read_log(_fixture("density_log.txt"))
    results = density.read_results(_fixture("density_results.xml"))
    results = {name: items[::order] for name, items in results.items()}
    rows = {row.rule: row for row in density.density_table(_rules(), log, results, _limits())}
    assert rows["AFil.g2"].value_percent == 22.5 and rows["AFil.g2"].count == 2
    assert rows["M4Fil.k"].value_percent == 76.5 and rows["M4Fil.k"].count == 2


@pytest.mark.parametrize("bbox, note", [
    ("(0,0;300,1200)", "not checked"),
    ("(0,0;1199,1199)", "not fully checked"),
])
def test_windows_of_a_small_chip_are_not_passed(bbox, note):
    rows = _table(_edit(_fixture("density_log.txt"), "(0,0;1200,1200)", bbox))
    assert rows["M1Fil.h"].status == "FAIL" and rows["M1Fil.h"].note.startswith(note)
    assert rows["M4Fil.k"].status == "FAIL" and rows["M4Fil.k"].checked


@pytest.mark.parametrize("line", [
    "Executing rule M4Fil.k\n",
    "Metal3     Density % = 25.00%  [Min = 35.00%,  Max = 60.00%]\n",
    "metal2_slit has 2 polygons\n",
    "Using bbox (0,0;1200,1200) for density window origin.\n",
    "Total Area     = 1440000.00 um^2\n",
    "Loaded default DRC rules values from",
    "KLayout DRC run for density table completed in 0.41 seconds",
])
def test_missing_log_section_fails(line):
    with pytest.raises(density.DensityError):
        _table(_edit(_fixture("density_log.txt"), line, ""))


@pytest.mark.parametrize("old, new", [
    ("Metal2     Density % = 34.90%", "Metal2     Density % = 34,90%"),
    ("Metal2     Density % = 34.90%", "Metal2     Density % = %"),
    ("TopMetal1  Density % = 70.10%  [Min = 25.00%", "TopMetal1  Density % = 70.10%  [Min = 25.00"),
    ("Executing rule M1.j", "Executing rule M1.j again"),
    ("Using bbox (0,0;1200,1200)", "Using bbox (0,0;1200)"),
    ("metal2_slit has 2 polygons", "metal2_slit has two polygons"),
])
def test_garbled_log_line_fails(old, new):
    with pytest.raises(density.DensityError):
        _table(_edit(_fixture("density_log.txt"), old, new))


@pytest.mark.parametrize("old, new", [
    ("ratio_percent     : 22.500", "ratio_percent     : 2x.500"),
    ("ratio_percent     : 76.500", "ratio  : 76.500"),
    ("<category><name>Slt.i_M4</name></category>", ""),
    ("<category>'TM1.d'</category>", "<category>'TM1.e'</category>"),
    ("</report-database>", ""),
])
def test_garbled_results_fail(old, new):
    with pytest.raises(density.DensityError):
        _table(results_text=_edit(_fixture("density_results.xml"), old, new))


def test_shapes_outside_the_boundary_are_noted():
    warning = "Layout extent (20000.0 um^2) > chip boundary (15000.0 um^2). Shapes exist outside boundary.\n"
    assert density.read_log(_fixture("density_log.txt") + warning).outside == (20000.0, 15000.0)
    with pytest.raises(density.DensityError):
        density.read_log(_fixture("density_log.txt") + warning.replace("20000.0", "20 000"))


def test_verdict_against_own_figure_fails():
    """The deck's M2.j marker removed: its 34.90 % below 35 % must not read as a pass."""
    text = _fixture("density_results.xml")
    start = text.index("<item><category>'M2.j'")
    text = text[:start] + text[text.index("</item>", start) + len("</item>"):]
    with pytest.raises(density.DensityError):
        _table(results_text=text)


def test_limit_unlike_the_log_fails():
    limits = dict(_limits(), Mn_j=0.36)
    with pytest.raises(density.DensityError):
        _table(limits=limits)


def test_antenna_sections():
    names = ["Ant.a", "Ant.b_Metal1"]
    assert density.antenna_table(names, {"Ant.a": [], "Ant.b_Metal1": [[], []]})[1]["violations"] == 2
    with pytest.raises(density.DensityError):
        density.antenna_table(names, {"Ant.a": []})
    with pytest.raises(density.DensityError):
        density.antenna_table(names, {"Ant.a": [], "Ant.b_Metal1": [], "Ant.x": []})


# command line without a deck run

def _stub(tmp_path, body):
    """A run_drc.py stand-in beside the kit's rule files."""
    folder = tmp_path / "drc"
    folder.mkdir()
    (folder / "rule_decks").symlink_to(DECKS)
    (folder / "run_drc.py").write_text(body)
    return folder / "run_drc.py"


def _gds(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("block").add(gdstk.rectangle((0, 0), (10, 10), layer=8, datatype=0))
    library.write_gds(str(path))
    return path


def test_missing_gds_fails(tmp_path, capsys):
    code = density.main([str(tmp_path / "missing.gds"), "--top", "block", "--out", str(tmp_path / "report.txt"),
                         "--run-dir", str(tmp_path / "runs")])
    assert code == 1 and "no such GDS" in capsys.readouterr().err
    assert not (tmp_path / "report.txt").exists()


@pytest.mark.parametrize("deck, python", [
    ("missing", None),
    ("kit", "missing"),
    ("raise SystemExit(1)\n", None),
    ("print('KLayout DRC Check Passed')\n", None),
])
def test_deck_that_cannot_run_fails(tmp_path, monkeypatch, capsys, deck, python):
    if deck == "missing":
        path = tmp_path / "nokit" / "run_drc.py"
    elif deck == "kit":
        path = density.kit_deck()
    else:
        path = _stub(tmp_path, deck)
    if python:
        monkeypatch.setenv("PYTHON_EXE", str(tmp_path / python))
    out = tmp_path / "report.txt"
    code = density.main([str(_gds(tmp_path / "block.gds")), "--top", "block", "--out", str(out),
                         "--run-dir", str(tmp_path / "runs"), "--deck", str(path)])
    assert code == 1 and capsys.readouterr().err.startswith("density: ")
    assert not out.exists()


# one run of both decks, about 10 s

def _chip(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("block")
    cell.add(gdstk.rectangle((0, 0), (CHIP, CHIP), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    for (layer, datatype), (fraction, first) in STRIPES.items():
        width = round(PITCH * fraction, 3)
        for index in range(round(CHIP / PITCH)):
            left = first + index * PITCH
            cell.add(gdstk.rectangle((left, 0), (left + width, CHIP), layer=layer, datatype=datatype))

    # a 0.5 um2 gate under the first Metal1 stripe, through a contact on its field poly
    cell.add(gdstk.rectangle((4, 100), (6, 101), layer=1, datatype=0))
    cell.add(gdstk.rectangle((4.75, 99), (5.25, 103), layer=5, datatype=0))
    cell.add(gdstk.rectangle((4.84, 102.2), (5.16, 102.52), layer=6, datatype=0))
    library.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("density")
    gds, out = _chip(folder / "block.gds"), folder / "block_density.txt"
    done = subprocess.run([sys.executable, "-m", "errorguard.density", str(gds), "--top", "block", "--out", str(out),
                           "--run-dir", str(folder / "runs")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    result = json.loads(out.with_suffix(".json").read_text())
    return gds, out, done.stdout, result, {row["rule"]: row for row in result["density"]}


def test_report_density_matches_a_hand_count(run):
    gds, _, _, _, rows = run
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell("block")
    metal2 = kdb.Region(top.begin_shapes_rec(layout.layer(*METAL2))).merged()
    chip = kdb.Region(top.begin_shapes_rec(layout.layer(*BOUNDARY))).merged()
    by_hand = 100.0 * metal2.area() / chip.area()
    assert by_hand == pytest.approx(34.9)
    assert rows["M2.j"]["value_percent"] == pytest.approx(by_hand, rel=0.01)


AT_LIMIT = "the deck's with_density range includes its bound, so a window exactly at the limit is flagged"


@pytest.mark.parametrize("rule, status", [
    ("M1.j", "PASS"),
    ("M2.j", "FAIL"),
    ("TM2.d", "PASS"),
    ("TM1.d", "FAIL"),
    ("AFil.g2", "FAIL"),
    ("M4Fil.k", "FAIL"),
    pytest.param("M3Fil.h", "PASS", marks=pytest.mark.xfail(strict=True, reason=AT_LIMIT)),
    pytest.param("M5Fil.k", "PASS", marks=pytest.mark.xfail(strict=True, reason=AT_LIMIT)),
])
def test_limits_just_past_and_at(run, rule, status):
    assert run[4][rule]["status"] == status


def test_report_lists_every_rule(run):
    _, out, stdout, result, rows = run
    text = out.read_text()
    assert len(rows) == 37 and all(f"\n{name} " in text for name in rows)
    assert result["density_missed"] == sum(row["status"] == "FAIL" for row in rows.values())
    assert stdout.startswith(f"density: {result['density_missed']} of 37 rules missed")
    assert rows["M4Fil.k"]["value_percent"] == pytest.approx(75.1)

    antenna = {entry["rule"]: entry["violations"] for entry in result["antenna"]}
    assert len(antenna) == 31
    assert antenna["Ant.b_Metal1"] == 1 and antenna["Ant.a"] == 0
    assert "Ant.a             clean" in text
