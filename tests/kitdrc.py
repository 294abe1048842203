"""Runs and result databases of the kit's DRC (run_drc.py)."""

import os
import subprocess
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

SHAPES = {"box": kdb.DBox, "polygon": kdb.DPolygon, "edge": kdb.DEdge, "edge-pair": kdb.DEdgePair, "path": kdb.DPath}
PYTHON = Path(os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"))
RUN_DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


def need_deck():
    for tool in (PYTHON, RUN_DRC):
        if not tool.is_file():
            pytest.fail(f"{tool}: missing")


def start(gds, top, folder):
    """The kit's DRC on one layout without density rules, in its own run folder under folder.

    run_drc.py takes its KLayout thread count from --density_thr for every deck, and --mp alone leaves it at
    the CPU count. At that count KLayout crashed (exit 11) in 2 of 8 runs of the gap and VDDL tests, so each run
    gets one thread.
    """
    run_dir = Path(folder) / top
    run_dir.mkdir()
    output = (Path(folder) / f"{top}.out").open("w")
    command = [str(PYTHON), str(RUN_DRC), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
               "--no_density", "--mp=1", "--density_thr=1"]
    process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    return process, run_dir, output


def items(run_dir, top):
    """(category, item element) over every result database in run_dir."""
    reports = sorted(Path(run_dir).glob("*.lyrdb"))
    assert reports, f"{run_dir}: no result database"
    for report in reports:
        try:
            root = ElementTree.parse(report).getroot()
        except ElementTree.ParseError as error:
            raise AssertionError(f"{report}: {error}") from error
        categories, listed = root.find("categories"), root.find("items")
        assert root.tag == "report-database" and categories is not None and listed is not None, f"{report}: not a report"
        assert len(categories.findall("category")), f"{report}: no rule categories"
        assert root.findtext("top-cell") == top, f"{report}: top cell {root.findtext('top-cell')!r}"
        for item in listed.findall("item"):
            category = (item.findtext("category") or "").strip("'")
            assert category, f"{report}: an item without a category"
            yield category, item


def violations(run_dir, top):
    """Items per rule category."""
    return Counter(category for category, _ in items(run_dir, top))


def markers(run_dir, top):
    """(category, bounding box in um) of every item, each drawn in the top cell."""
    found = []
    for category, item in items(run_dir, top):
        cell = (item.findtext("cell") or "").strip("'")
        assert cell == top, f"{category}: an item in cell {cell!r}, not in {top}"
        box = kdb.DBox()
        for value in item.iterfind("values/value"):
            kind, _, text = (value.text or "").partition(": ")
            assert kind in SHAPES, f"{category}: a value that is not a shape ({value.text!r})"
            try:
                shape = SHAPES[kind].from_s(text)
            except Exception as error:
                raise AssertionError(f"{category}: {value.text!r}: {error}") from error

            # from_s stops at the end of a shape and takes no notice of what follows
            assert shape.to_s() == text, f"{category}: {value.text!r} read as {shape}"
            box += shape.bbox()
        assert not box.empty(), f"{category}: an item without a location"
        found.append((category, box))
    return found
