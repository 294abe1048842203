from pathlib import Path

import klayout.db as kdb
import pytest

from errorguard import build
from errorguard.template import load

ACTIV, GATPOLY, CONT, METAL2, PSD, NWELL = (1, 0), (5, 0), (6, 0), (10, 0), (14, 0), (31, 0)
CONTACT_PITCH = 2.0
SIDES = ("bottom", "right", "top", "left")
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    assert build.main(["--out", str(folder)]) == 0
    return folder


@pytest.fixture(scope="module")
def layouts(folder):
    read = {}
    for name in build.CELLS:
        layout = kdb.Layout()
        layout.read(str(folder / "gds" / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]
        assert layout.dbu == pytest.approx(0.001)
        read[name] = layout
    return read


def shapes(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def ties(layout):
    """Tie Activ by its implant: ptap is Activ under pSD outside NWell, ntap is Activ in NWell without pSD."""
    activ, psd, nwell = shapes(layout, ACTIV), shapes(layout, PSD), shapes(layout, NWELL)
    return (activ & psd) - nwell, (activ & nwell) - psd


def gates(layout):
    activ, poly = shapes(layout, ACTIV), shapes(layout, GATPOLY)
    psd, nwell = shapes(layout, PSD), shapes(layout, NWELL)
    return poly & activ, poly & (activ - psd - nwell), poly & activ & psd & nwell


def loop_around(gate, tie):
    """The polygon of tie whose holes hold the whole gate, or None when no closed loop does."""
    assert not gate.is_empty(), "no gate to surround"
    for polygon in tie.merged().each():
        loop = kdb.Region(polygon)
        if (gate - loop.holes()).is_empty():
            return loop
    return None


def side_box(loop, side):
    """The straight part of one side of a rectangular loop, without its corners."""
    outer, inner = loop.bbox(), loop.holes().bbox()
    return {"bottom": kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
            "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
            "top": kdb.Box(inner.left, inner.top, inner.right, outer.top),
            "left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top)}[side]


def largest_contact_gap(loop, contacts, dbu):
    """Longest stretch of the loop's centre line between two neighbouring contacts on the loop, in um."""
    outer, inner = loop.bbox(), loop.holes().bbox()
    assert (loop ^ (kdb.Region(outer) - kdb.Region(inner))).is_empty(), "the loop is not a rectangular ring"
    left, bottom = (outer.left + inner.left) / 2, (outer.bottom + inner.bottom) / 2
    right, top = (outer.right + inner.right) / 2, (outer.top + inner.top) / 2
    width, height = right - left, top - bottom

    # position of each contact along the centre line, counterclockwise from the lower left corner
    positions = []
    for contact in contacts.inside(loop).each():
        x, y = contact.bbox().center().x, contact.bbox().center().y
        nearest = min((abs(y - bottom), x - left), (abs(x - right), width + y - bottom),
                      (abs(y - top), width + height + right - x), (abs(x - left), 2 * width + height + top - y))
        positions.append(nearest[1])
    perimeter = 2 * (width + height)
    if not positions:
        return perimeter * dbu
    positions.sort()
    gaps = [second - first for first, second in zip(positions, positions[1:])]
    return max(gaps + [perimeter - positions[-1] + positions[0]]) * dbu


def test_read_back(layouts):
    for name, layout in layouts.items():
        for layer in (ACTIV, CONT, NWELL):
            assert not shapes(layout, layer).is_empty(), (name, layer)
    assert not shapes(layouts["eghv_inv_1"], GATPOLY).is_empty()
    assert not shapes(layouts["eghv_inv_1"], METAL2).is_empty()


def test_gates_inside_contacted_tie_loops(layouts):
    layout = layouts["eghv_inv_1"]
    ptap, ntap = ties(layout)
    every, nmos, pmos = gates(layout)
    assert not nmos.is_empty() and not pmos.is_empty()
    assert (every - nmos - pmos).is_empty(), "a gate that is neither NMOS nor PMOS"

    contacts = shapes(layout, CONT)
    for kind, found, tie in (("NMOS", nmos, ptap), ("PMOS", pmos, ntap)):
        for polygon in found.each():
            loop = loop_around(kdb.Region(polygon), tie)
            assert loop is not None, f"{kind} gate {polygon} has no closed tie loop around it"
            gap = largest_contact_gap(loop, contacts, layout.dbu)
            assert gap <= CONTACT_PITCH + 1e-9, f"{kind} tie loop has {gap:.3f} um without a contact"


@pytest.mark.parametrize("name", build.CELLS)
def test_poly_never_crosses_a_ring(layouts, name):
    layout = layouts[name]
    ptap, ntap = ties(layout)
    assert not ptap.is_empty() and not ntap.is_empty()
    assert (shapes(layout, GATPOLY) & (ptap + ntap)).is_empty()


@pytest.mark.parametrize("name", build.CELLS)
def test_vddl_band_free_of_metal2(layouts, name):
    """Only a shifter's own VDDL pin lies in the band."""
    layout = layouts[name]
    low, high = load().vddl_band
    extent = layout.top_cell().bbox()
    band = kdb.Box(extent.left, round(low / layout.dbu), extent.right, round(high / layout.dbu))
    pin = shapes(layout, (10, 2))
    assert ((shapes(layout, METAL2) - pin) & kdb.Region(band)).is_empty()


def lef_rects(text, section, layer):
    """Rectangles of one layer in a LEF macro's PIN or OBS section, in um."""
    found, inside, current = [], False, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["OBS"] or words[:2] == ["PIN", section]:
            inside = words[0] == "OBS" if section == "OBS" else words[:2] == ["PIN", section]
        elif words[:1] == ["END"] and len(words) == 1 and section == "OBS":
            inside = False
        elif inside and words[:1] == ["LAYER"]:
            current = words[1]
        elif inside and words[:1] == ["RECT"] and current == layer:
            found.append(tuple(float(word) for word in words[1:5]))
    return found


# The clock gate's committed LEF comes with its characterisation.
LEF_CASES = [pytest.param(name, where, marks=pytest.mark.xfail(strict=True, reason="lef/eghv_lgcp_1.lef is not "
                                                                                "committed yet"))
             if where == "committed" and name == "eghv_lgcp_1" and not (ROOT / "lef" / f"{name}.lef").exists()
             else (name, where) for where in ("built", "committed") for name in build.CELLS]


@pytest.mark.parametrize("name, where", LEF_CASES)
def test_vddl_band_is_blocked_in_lef(folder, name, where):
    path = folder / "lef" / f"{name}.lef" if where == "built" else ROOT / "lef" / f"{name}.lef"
    low, high = load().vddl_band
    text = path.read_text()
    width = float(text.split("SIZE ")[1].split()[0])
    assert width > 0
    covered = kdb.Region([kdb.DBox(*rect).to_itype(0.001) for rect in lef_rects(text, "OBS", "Metal2")
                          + lef_rects(text, "VDDL", "Metal2")])
    band = kdb.Region(kdb.DBox(0, low, width, high).to_itype(0.001))
    assert (band - covered).is_empty(), covered


def test_antenna_areas(folder):
    """The inverter's areas by hand: gates are W x L, and each drain runs from the gate to the strap's Activ edge."""
    text = (folder / "lef" / "eghv_inv_1.lef").read_text()
    rule = load().rule
    drain = 0.48 + rule("Cnt.a") / 2 + rule("Cnt.c")
    assert "ANTENNAGATEAREA 1.25 ;" in text  # 1.0 x 0.45 + 2.0 x 0.40
    assert f"ANTENNADIFFAREA {round((drain - 0.45 / 2) * 1.0 + (drain - 0.40 / 2) * 2.0, 4):g} ;" in text

    # the gate area again, from the GDS
    layout = kdb.Layout()
    layout.read(str(folder / "gds" / "eghv_inv_1.gds"))
    area = (shapes(layout, ACTIV) & shapes(layout, GATPOLY)).area() * layout.dbu ** 2
    assert area == pytest.approx(1.25, abs=1e-6)


# the helpers above on broken input

def nmos_ring(layout):
    ptap, _ = ties(layout)
    _, nmos, _ = gates(layout)
    loop = loop_around(nmos, ptap)
    assert loop is not None
    return ptap, nmos, loop


@pytest.mark.parametrize("side", SIDES)
def test_cut_ring_is_open(layouts, side):
    layout = layouts["eghv_inv_1"]
    ptap, nmos, loop = nmos_ring(layout)

    box = side_box(loop, side)
    half = round(0.15 / layout.dbu)
    centre = box.center()
    if box.width() > box.height():
        cut = kdb.Box(centre.x - half, box.bottom, centre.x + half, box.top)
    else:
        cut = kdb.Box(box.left, centre.y - half, box.right, centre.y + half)
    assert loop_around(nmos, ptap - kdb.Region(cut)) is None


def test_no_ring_is_open(layouts):
    layout = layouts["eghv_inv_1"]
    activ = shapes(layout, ACTIV)
    ptap, ntap = ties(layout)
    _, nmos, _ = gates(layout)
    assert loop_around(nmos, kdb.Region()) is None
    assert loop_around(nmos, activ - ptap - ntap) is None
    assert loop_around(nmos, ntap) is None
    with pytest.raises(AssertionError, match="no gate"):
        loop_around(kdb.Region(), ptap)


@pytest.mark.parametrize("side", SIDES)
def test_uncontacted_side_is_found(layouts, side):
    layout = layouts["eghv_inv_1"]
    _, _, loop = nmos_ring(layout)
    contacts = shapes(layout, CONT)
    assert largest_contact_gap(loop, contacts, layout.dbu) <= CONTACT_PITCH
    remaining = contacts.not_interacting(kdb.Region(side_box(loop, side)))
    assert largest_contact_gap(loop, remaining, layout.dbu) > CONTACT_PITCH
    assert largest_contact_gap(loop, kdb.Region(), layout.dbu) > CONTACT_PITCH
