"""The largest devices that the generator accepts, odd steps, the narrowest rail, gates on diffusion nets, pads
on neighbouring levels and neighbours of unequal widths, in the kit's DRC."""

import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from errorguard import build
from kitdrc import markers, need_deck, start, violations
from test_inputs import rule_table

CASES = Path(__file__).resolve().parent / "cases" / "inputs"
CELL = "eghv_case"
BUILT = ("l_longest", "l_odd_step", "w_widest", "w_odd_step", "w_odd_step_fingers", "rail_narrowest",
         "nmos_source_on_gate", "pmos_source_on_gate", "diode_pair", "buffer_gate_notch", "aoi21_via_notch",
         "w_unequal_neighbours", "w_unequal_neighbours_pmos", "groups_two_rings", "thin_nmos_between",
         "thin_nmos_last")
TOP = "input_cases"
CONTROL = "control"

# Cases sit side by side, 20 um apart at least, and one DRC run checks them all. A cell is at most 82 sites
# (39.36 um) wide.
PITCH = 60.0


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """Markers of the one DRC run, and the x range of each case and of the control."""
    need_deck()
    folder = tmp_path_factory.mktemp("input_drc")
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    windows = {}
    for number, name in enumerate(BUILT + (CONTROL,)):
        source = BUILT[0] if name == CONTROL else name
        case = tomllib.loads((CASES / source / "case.toml").read_text())
        assert case.get("builds"), source
        out = folder / name
        out.mkdir()
        assert build.main(["--folder", str(CASES / source), "--rules", str(rule_table(case, out)), "--out", str(out),
                           CELL]) == 0
        single = kdb.Layout()
        single.read(str(out / "gds" / f"{CELL}.gds"))
        assert single.dbu == layout.dbu, name
        copy = layout.create_cell(name)
        copy.copy_tree(single.cell(CELL))
        width = copy.dbbox().width()
        assert 0 < width < PITCH - 20.0, f"{name}: {width} um wide"

        # a Metal1 sliver under M1.a, above the cell, so that the control must show a marker in its own window
        if name == CONTROL:
            copy.shapes(layout.layer(8, 0)).insert(kdb.DBox(1.0, 12.0, 1.1, 13.0))
        top.insert(kdb.DCellInstArray(copy.cell_index(), kdb.DTrans(number * PITCH, 0.0)))
        windows[name] = (number * PITCH, number * PITCH + width)

    # flat, so that every marker is drawn in the top cell where its x tells the case
    top.flatten(True)
    gds = folder / f"{TOP}.gds"
    layout.write(str(gds))

    process, run_dir, output = start(gds, TOP, folder)
    code = process.wait()
    output.close()
    # run_drc.py exits 1 when it finds violations, and the control holds one
    assert code in (0, 1), Path(output.name).read_text()[-2000:]
    violations(run_dir, TOP)
    return markers(run_dir, TOP), windows


def _inside(box, window):
    return window[0] - 1.0 < box.center().x < window[1] + 1.0


@pytest.mark.parametrize("name", BUILT)
def test_clean_in_the_kit_drc(run, name):
    found, windows = run
    assert [(category, str(box)) for category, box in found if _inside(box, windows[name])] == []


def test_control_shows_its_marker(run):
    found, windows = run
    assert [category for category, box in found if _inside(box, windows[CONTROL])] == ["M1.a"]


def test_no_marker_between_cases(run):
    found, windows = run
    assert [(category, str(box)) for category, box in found
            if not any(_inside(box, window) for window in windows.values())] == []
