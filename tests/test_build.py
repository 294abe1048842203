"""Cell builds end to end: routing failures, recipes and the generated template page."""

import subprocess
import sys
from pathlib import Path

import pytest

from errorguard import build, cell, layers, template as rules
from errorguard.devices import Drawing
from errorguard.place import RecipeError, read_recipe
from errorguard.route import Unrouted

ROOT = Path(__file__).resolve().parent.parent


def variant(tmp_path, old, new):
    text = rules.DEFAULT.read_text()
    assert old in text
    path = tmp_path / "template.toml"
    path.write_text(text.replace(old, new))
    return path


def test_template_page_is_current():
    made = subprocess.run([sys.executable, str(ROOT / "doc" / "template_tables.py")], capture_output=True, text=True,
                          check=True).stdout
    assert made.rstrip() == (ROOT / "doc" / "template.rst").read_text().rstrip()


def test_no_trunks_names_the_unrouted_net(tmp_path, capsys):
    path = variant(tmp_path, "trunks = [6, 7, 8, 9, 11, 12, 13, 15, 16]", "trunks = []")
    with pytest.raises(Unrouted, match="unrouted: Y"):
        cell.build("eghv_inv_1", rules.load(path))
    assert build.main(["--out", str(tmp_path / "out"), "--rules", str(path)]) == 1
    assert "eghv_inv_1: unrouted: Y" in capsys.readouterr().err
    assert not (tmp_path / "out" / "gds" / "eghv_inv_1.gds").exists()


def test_one_trunk_is_enough(tmp_path):
    path = variant(tmp_path, "trunks = [6, 7, 8, 9, 11, 12, 13, 15, 16]", "trunks = [16]")
    drawing = cell.build("eghv_inv_1", rules.load(path))
    assert any(shape.net == "Y" for shape in drawing.on(layers.Metal1))


def test_metal2_in_vddl_band_is_refused():
    template = rules.load()
    drawing = Drawing("probe", 2.4, template.height)
    low, high = template.vddl_band
    drawing.rect(layers.Metal2, 1.1, high - 0.01, 1.3, high + 0.5, "A")
    with pytest.raises(cell.CellError, match="VDDL band"):
        cell._check_vddl(drawing, template)
    clear = Drawing("probe", 2.4, template.height)
    clear.rect(layers.Metal2, 1.1, high, 1.3, high + 0.5, "A")
    cell._check_vddl(clear, template)


@pytest.mark.parametrize("text, message", [
    ("nmos = ['XMN']\npmos = ['XMP']\ncolour = 'red'\n", "unknown entry colour"),
    ("nmos = 'XMN'\n", "list of device names"),
    ("sites = -1\n", "whole number"),
    ("ties = True\nnmos = ['XMN']\n", "no devices"),
])
def test_garbled_recipe(tmp_path, text, message):
    path = tmp_path / "recipe.py"
    path.write_text(text)
    with pytest.raises(RecipeError, match=message):
        read_recipe(path)


def test_missing_recipe(tmp_path):
    with pytest.raises(RecipeError, match="no recipe"):
        read_recipe(tmp_path / "none.py")


def test_device_placed_twice(tmp_path):
    (tmp_path / "eghv_inv_1.spice").write_text((ROOT / "cells" / "eghv_inv_1.spice").read_text())
    (tmp_path / "eghv_inv_1.py").write_text("nmos = ['XMN', 'XMN']\npmos = ['XMP']\n")
    with pytest.raises(cell.CellError, match="exactly once"):
        cell.build("eghv_inv_1", rules.load(), tmp_path)


def test_device_left_out(tmp_path):
    (tmp_path / "eghv_inv_1.spice").write_text((ROOT / "cells" / "eghv_inv_1.spice").read_text())
    (tmp_path / "eghv_inv_1.py").write_text("nmos = ['XMN']\n")
    with pytest.raises(cell.CellError, match="XMP"):
        cell.build("eghv_inv_1", rules.load(), tmp_path)


def test_ring_contact_gap_limit(tmp_path):
    """The inverter's widest gap between inner ring contacts is 1.68 um, where Y and A take columns 1 and 2."""
    cell.build("eghv_inv_1", rules.load(variant(tmp_path, "contact_pitch = 2.0", "contact_pitch = 1.68")))
    with pytest.raises(cell.CellError, match=r"eghv_inv_1\.py: ring contacts 1\.68 um apart on track 10, over "
                                             r"ring\.contact_pitch \(1\.675 um in .*\), because the wires of A, Y "
                                             r"take every column from x 0\.00 to 1\.68 um"):
        cell.build("eghv_inv_1", rules.load(variant(tmp_path, "contact_pitch = 2.0", "contact_pitch = 1.675")))


def test_access_points_count_grid_points_on_the_pin():
    template = rules.load()
    drawing = Drawing("probe", 2.4, template.height)
    x, first = template.x(2), template.y(10)
    drawing.rect(layers.Metal1, x - 0.08, first - 0.1, x + 0.08, template.y(11) + 0.1, "A")
    assert cell.access_points(drawing, template, "A") == [(x, first), (x, template.y(11))]

    short = Drawing("probe", 2.4, template.height)
    short.rect(layers.Metal1, x - 0.08, first - 0.1, x + 0.08, template.y(11) + 0.09, "A")
    assert cell.access_points(short, template, "A") == [(x, first)]

    crowded = Drawing("probe", 2.4, template.height)
    crowded.rect(layers.Metal1, x - 0.08, first - 0.1, x + 0.08, template.y(11) + 0.1, "A")
    crowded.rect(layers.Metal1, x + 0.15 + 0.17, first - 0.1, x + 0.5, first + 0.1, "B")
    assert cell.access_points(crowded, template, "A") == [(x, template.y(11))]

    spaced = Drawing("probe", 2.4, template.height)
    spaced.rect(layers.Metal1, x - 0.08, first - 0.1, x + 0.08, template.y(11) + 0.1, "A")
    spaced.rect(layers.Metal1, x + 0.15 + 0.18, first - 0.1, x + 0.5, first + 0.1, "B")
    assert cell.access_points(spaced, template, "A") == [(x, first), (x, template.y(11))]


@pytest.mark.parametrize("case, layer, net, low, high", [
    ("buffer_gate_notch", layers.Metal1, "N1", 2.25, 2.37),
    ("aoi21_via_notch", layers.Metal1, "Y", 3.09, 3.21),
    ("aoi21_via_notch", layers.Metal2, "Y", 3.085, 3.215),
])
def test_notch_between_pads_is_filled(case, layer, net, low, high):
    """The notch cases still put two pads of one net on neighbouring levels, and the notch between them is filled."""
    drawing = cell.build("eghv_case", rules.load(), ROOT / "tests" / "cases" / "inputs" / case)
    assert any(shape.net == net and (shape.y0, shape.y1) == (low, high) for shape in drawing.on(layer))
