from pathlib import Path

import klayout.db as kdb
import pytest

from errorguard import build
from errorguard.template import load
from kitdrc import need_deck, start, violations

METAL2 = (10, 0)
WIRE = 0.20

# top cell: built cell, centres of the added Metal2 wires above the VDDL track (um)
RUNS = {
    "eghv_inv_1_vddl": ("eghv_inv_1", (0.0,)),
    "eghv_tap_vddl": ("eghv_tap", (0.0,)),
    "eghv_lsup_adapt_1_vddl": ("eghv_lsup_adapt_1", (0.0,)),
    "eghv_dlhq_1_vddl": ("eghv_dlhq_1", (0.0,)),
    "eghv_lgcp_1_vddl": ("eghv_lgcp_1", (0.0,)),
    "eghv_inv_1_vddl_crowded": ("eghv_inv_1", (0.0, WIRE + 0.10)),
}


def with_wires(source, top, offsets, path):
    """A copy of a built cell with Metal2 wires across it, running 1 um past both sides."""
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    cell.name = top
    extent, margin = cell.bbox(), round(1.0 / layout.dbu)
    template = load()
    track = template.y(template.raw["vddl"]["track"])
    for offset in offsets:
        low = round((track + offset - WIRE / 2) / layout.dbu)
        box = kdb.Box(extent.left - margin, low, extent.right + margin, low + round(WIRE / layout.dbu))
        cell.shapes(layout.layer(*METAL2)).insert(box)
    layout.write(str(path))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """All DRC runs, started together; each test waits for its own."""
    need_deck()
    folder = tmp_path_factory.mktemp("vddl")
    assert build.main(["--out", str(folder)]) == 0

    started = {}
    for top, (name, offsets) in RUNS.items():
        gds = folder / f"{top}.gds"
        with_wires(folder / "gds" / f"{name}.gds", top, offsets, gds)
        process, run_dir, output = start(gds, top, folder)
        started[top] = (process, run_dir, output)
    yield started

    for process, _, output in started.values():
        process.wait()
        output.close()


def finish(runs, top):
    process, run_dir, output = runs[top]
    code = process.wait()
    return code, violations(run_dir, top), Path(output.name).read_text()[-2000:]


@pytest.mark.parametrize("name", build.CELLS)
def test_vddl_wire_is_clean(runs, name):
    code, found, tail = finish(runs, f"{name}_vddl")
    assert not found, dict(found)
    assert code == 0, tail


def test_crowded_vddl_wire_is_caught(runs):
    code, found, tail = finish(runs, "eghv_inv_1_vddl_crowded")
    assert found["M2.b"] >= 1, dict(found)

    # run_drc.py exits 1 when it finds violations
    assert code == 1, tail


# the report parser on broken input

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>eghv_tap_vddl</top-cell>
 <categories><category><name>M2.b</name></category></categories>
 <items>{items}</items>
</report-database>
"""


@pytest.mark.parametrize("text, message", [
    (None, "no result database"),
    (REPORT.format(items="")[:-30], r"line \d+, column \d+"),
    (REPORT.format(items="").replace("<category><name>M2.b</name></category>", ""), "no rule categories"),
    (REPORT.format(items="").replace("eghv_tap_vddl", "eghv_tap"), "top cell"),
    (REPORT.format(items="<item><cell>eghv_tap_vddl</cell></item>"), "an item without a category"),
])
def test_unreadable_report(tmp_path, text, message):
    if text is not None:
        (tmp_path / "eghv_tap_vddl_full.lyrdb").write_text(text)
    with pytest.raises(AssertionError, match=message):
        violations(tmp_path, "eghv_tap_vddl")


def test_report_counts_items(tmp_path):
    item = "<item><category>'M2.b'</category></item>"
    (tmp_path / "eghv_tap_vddl_full.lyrdb").write_text(REPORT.format(items=item * 2))
    assert violations(tmp_path, "eghv_tap_vddl") == {"M2.b": 2}
