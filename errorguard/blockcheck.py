"""Library checks on the routed block: tap spacing along the rows and the VDDL band."""

from __future__ import annotations

import argparse
import math
import re
import sys
from bisect import bisect_left
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from errorguard import template as rules
from errorguard.layers import Metal2

ORIENTATIONS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
VSS_AT_BOTTOM = {"N", "FN"}
VSS_AT_TOP = {"S", "FS"}
PLACEMENTS = {"PLACED", "FIXED", "COVER"}
SECTIONS = {"VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "COMPONENTS", "PINS", "PINPROPERTIES", "BLOCKAGES",
            "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS", "PROPERTYDEFINITIONS"}
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|#[^\n]*|\S+')
INTEGER = re.compile(r"[+-]?\d+")
STREAM_MAGIC = (b"\x00\x06\x00\x02", b"%SEMI-OASIS", b"\x1f\x8b")


class BlockCheckError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    x: int
    y: int
    orientation: str
    sites: int
    step: int

    @property
    def end(self):
        return self.x + self.sites * self.step


@dataclass(frozen=True)
class Component:
    name: str
    macro: str
    x: int | None
    y: int | None
    line: int


@dataclass(frozen=True)
class Design:
    path: Path
    name: str
    units: int
    rows: tuple[Row, ...]
    components: tuple[Component, ...]

    def um(self, value):
        return value / self.units


@dataclass(frozen=True)
class RowTaps:
    row: str
    taps: int
    widest: float
    at: float | None
    problems: tuple[str, ...]

    @property
    def passed(self):
        return not self.problems


@dataclass(frozen=True)
class BandMetal:
    row: str
    left: float
    bottom: float
    right: float
    top: float


# DEF reader

class _Tokens:
    def __init__(self, path, text):
        self.path = path
        self.text = text
        self._words = ((match.group(), match.start()) for match in TOKEN.finditer(text)
                       if not match.group().startswith("#"))
        self.next = next(self._words, None)
        self._breaks = None

    def line(self, offset):
        if self._breaks is None:
            self._breaks = [match.start() for match in re.finditer("\n", self.text)]
        return bisect_left(self._breaks, offset) + 1

    def fail(self, offset, text):
        return BlockCheckError(f"{self.path}: line {self.line(offset)}: {text}")

    def more(self):
        return self.next is not None

    def take(self):
        word = self.next
        self.next = next(self._words, None)
        return word

    def statement(self, keep=True):
        """Words up to the closing semicolon; with keep false, only the first word."""
        start = self.next[1]
        words = []
        while self.more():
            word, _ = self.take()
            if word == ";":
                return words, start
            if keep or not words:
                words.append(word)
        raise self.fail(start, "the file ends inside a statement")


def _integer(tokens, offset, word, what):
    if not INTEGER.fullmatch(word):
        raise tokens.fail(offset, f"{what}: expected a whole number of DEF units, got {word!r}")
    return int(word)


def _row(tokens, words, offset):
    if len(words) < 13 or words[6:11:2] != ["DO", "BY", "STEP"] or (len(words) > 13 and words[13] != "+"):
        raise tokens.fail(offset, f"ROW {' '.join(words[1:3])}: expected 'ROW name site x y orient "
                                  f"DO n BY 1 STEP dx 0'")
    name = words[1]
    x, y, sites, lines, step, rise = (_integer(tokens, offset, words[index], f"row {name}")
                                      for index in (3, 4, 7, 9, 11, 12))
    if words[5] not in ORIENTATIONS:
        raise tokens.fail(offset, f"row {name}: unknown orientation {words[5]!r}")
    if lines != 1 or rise != 0 or sites < 1 or step <= 0:
        raise tokens.fail(offset, f"row {name}: only horizontal rows (DO n BY 1 STEP dx 0) are read")
    return Row(name, x, y, words[5], sites, step)


def _component(tokens, words, offset):
    if len(words) < 3 or words[0] != "-" or words[2] == "+":
        raise tokens.fail(offset, "expected '- name macro ...' in COMPONENTS")
    name, macro = words[1], words[2]
    place = None
    at = 3
    while at < len(words):
        if words[at] != "+" or at + 1 == len(words):
            raise tokens.fail(offset, f"component {name}: unexpected {words[at]!r}")
        keyword = words[at + 1]
        if keyword in PLACEMENTS or keyword == "UNPLACED":
            if place is not None:
                raise tokens.fail(offset, f"component {name}: placed twice")
            place = ()
        if keyword in PLACEMENTS:
            form = words[at + 2:at + 7]
            if len(form) != 5 or form[0] != "(" or form[3] != ")" or form[4] not in ORIENTATIONS:
                raise tokens.fail(offset, f"component {name}: expected '+ {keyword} ( x y ) orient'")
            place = tuple(_integer(tokens, offset, word, f"component {name}") for word in form[1:3])
        at += 2
        while at < len(words) and words[at] != "+":
            at += 1
    x, y = place if place else (None, None)
    return Component(name, macro, x, y, tokens.line(offset))


def read_def(path):
    """Design name, units, rows and components of a DEF; the other sections are only checked for their ends."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise BlockCheckError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise BlockCheckError(f"{path}: not a text file ({error.reason} at byte {error.start})") from error
    tokens = _Tokens(path, text)

    name = units = None
    rows, components = [], []
    section = declared = None
    seen = set()
    finished = False
    while tokens.more():
        word, offset = tokens.next

        # section ends and the design end
        if word == "END":
            tokens.take()
            if not tokens.more():
                raise tokens.fail(offset, "the file ends after END")
            closing, _ = tokens.take()
            if section is None and closing == "DESIGN":
                finished = True
                break
            if closing != section:
                raise tokens.fail(offset, f"END {closing} {'inside ' + section if section else 'outside its section'}")
            if section == "COMPONENTS" and declared != len(components):
                raise tokens.fail(offset, f"COMPONENTS declares {declared} components and lists {len(components)}")
            section = None
            continue

        # section bodies
        if section is not None:
            words, offset = tokens.statement(keep=section == "COMPONENTS")
            if section != "PROPERTYDEFINITIONS" and (not words or words[0] != "-"):
                raise tokens.fail(offset, f"expected '- ...' in {section}, got {' '.join(words[:3])!r}")
            if section == "COMPONENTS":
                components.append(_component(tokens, words, offset))
            continue

        # section heads
        if word in SECTIONS:
            if word in seen:
                raise tokens.fail(offset, f"a second {word} section")
            seen.add(word)
            section = word
            if word == "PROPERTYDEFINITIONS":
                tokens.take()
                continue
            words, offset = tokens.statement()
            if len(words) != 2:
                raise tokens.fail(offset, f"expected '{word} count ;'")
            declared = _integer(tokens, offset, words[1], f"{word} count")
            continue

        # top-level statements
        words, offset = tokens.statement()
        if not words:
            raise tokens.fail(offset, "empty statement")
        if words[0] == "DESIGN":
            if len(words) != 2:
                raise tokens.fail(offset, "expected 'DESIGN name ;'")
            name = words[1]
        elif words[0] == "UNITS":
            if len(words) != 4 or words[1:3] != ["DISTANCE", "MICRONS"]:
                raise tokens.fail(offset, "expected 'UNITS DISTANCE MICRONS n ;'")
            units = _integer(tokens, offset, words[3], "UNITS")
            if units <= 0:
                raise tokens.fail(offset, f"UNITS {units} is not positive")
        elif words[0] == "ROW":
            rows.append(_row(tokens, words, offset))

    # whole-file checks
    if section is not None:
        raise BlockCheckError(f"{path}: the file ends inside {section}")
    if not finished:
        raise BlockCheckError(f"{path}: no END DESIGN, the file is cut short or is not DEF")
    if tokens.more():
        raise tokens.fail(tokens.next[1], "text after END DESIGN")
    if name is None:
        raise BlockCheckError(f"{path}: no DESIGN statement")
    if units is None:
        raise BlockCheckError(f"{path}: no UNITS DISTANCE MICRONS statement")
    if "COMPONENTS" not in seen:
        raise BlockCheckError(f"{path}: no COMPONENTS section")
    if not rows:
        raise BlockCheckError(f"{path}: no ROW statements")

    # rows must not share a name or a site
    names = set()
    for index, row in enumerate(rows):
        if row.name in names:
            raise BlockCheckError(f"{path}: row {row.name} is defined twice")
        names.add(row.name)
        for other in rows[:index]:
            if other.y == row.y and other.x < row.end and row.x < other.end:
                raise BlockCheckError(f"{path}: rows {other.name} and {row.name} overlap")
    return Design(path, name, units, tuple(rows), tuple(components))


def _members(design):
    """Placed components of every row, by x; an instance outside every row is an error."""
    members = {row.name: [] for row in design.rows}
    by_height = {}
    for row in design.rows:
        by_height.setdefault(row.y, []).append(row)
    for component in design.components:
        if component.x is None:
            raise BlockCheckError(f"{design.path}: line {component.line}: instance {component.name} "
                                  f"({component.macro}) is not placed")
        row = next((row for row in by_height.get(component.y, ())
                    if row.x <= component.x < row.end), None)
        if row is None:
            raise BlockCheckError(f"{design.path}: line {component.line}: instance {component.name} "
                                  f"({component.macro}) at ({design.um(component.x)}, {design.um(component.y)}) um "
                                  f"is in no row")
        members[row.name].append(component)
    for listed in members.values():
        listed.sort(key=lambda component: (component.x, component.name))
    return members


# tap spacing

def tap_gaps(def_path, tap_cell, limit, tap_sites=1):
    design = read_def(def_path)
    um = design.um
    # The limit is taken from its decimal text, so 40.0 um is exactly 40000 units at 1000 per um.
    reach = Fraction(repr(float(limit))) * design.units
    members = _members(design)

    results = []
    for row in design.rows:
        listed = members[row.name]
        taps = [component for component in listed if component.macro == tap_cell]
        if not taps:
            raise BlockCheckError(f"{design.path}: row {row.name}: no {tap_cell} in the row")
        problems = []

        # both ends
        first, last = listed[0], listed[-1]
        last_site = row.x + (row.sites - tap_sites) * row.step
        if first.macro != tap_cell:
            problems.append(f"starts with {first.name} ({first.macro}), not {tap_cell}")
        elif first.x != row.x:
            problems.append(f"first {tap_cell} at x {um(first.x)} um, not at the row start {um(row.x)} um")
        if last.macro != tap_cell:
            problems.append(f"ends with {last.name} ({last.macro}), not {tap_cell}")
        elif last.x != last_site:
            problems.append(f"last {tap_cell} at x {um(last.x)} um, not at the row end {um(last_site)} um")

        # Taps are all the same width, so the distance between origins is the distance between centres.
        widest, at = 0, None
        for left, right in zip(taps, taps[1:]):
            gap = right.x - left.x
            if gap > widest or at is None:
                widest, at = gap, left.x
            if gap > reach:
                problems.append(f"{left.name} and {right.name} are {um(gap)} um apart at x {um(left.x)} um, "
                                f"over {limit} um")
        results.append(RowTaps(row.name, len(taps), um(widest), None if at is None else um(at), tuple(problems)))
    return results


# VDDL band

def _stream(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            head = handle.read(16)
    except OSError as error:
        raise BlockCheckError(f"{path}: cannot read ({error.strerror})") from error
    if not head.startswith(STREAM_MAGIC):
        raise BlockCheckError(f"{path}: not a GDSII or OASIS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BlockCheckError(f"{path}: cannot read the layout ({error})") from error
    return layout


def _band_box(design, row, band, height, dbu):
    low, high = (Fraction(repr(float(edge))) for edge in band)
    height = Fraction(repr(float(height)))
    base = Fraction(row.y, design.units)
    if row.orientation in VSS_AT_BOTTOM:
        bottom, top = base + low, base + high
    elif row.orientation in VSS_AT_TOP:
        bottom, top = base + height - high, base + height - low
    else:
        raise BlockCheckError(f"{design.path}: row {row.name}: orientation {row.orientation} has no VSS edge")
    grid = Fraction(repr(dbu))
    left, right = Fraction(row.x, design.units), Fraction(row.end, design.units)

    # Off-grid edges are rounded outwards, so the band never shrinks.
    return math.floor(left / grid), math.floor(bottom / grid), math.ceil(right / grid), math.ceil(top / grid)


def band_metal2(gds_path, def_path, top, band, height=None):
    design = read_def(def_path)
    if height is None:
        height = rules.load().height
    layout = _stream(gds_path)
    cell = layout.cell(top)
    if cell is None:
        raise BlockCheckError(f"{gds_path}: no cell {top}")
    if cell.parent_cells():
        raise BlockCheckError(f"{gds_path}: {top} is placed inside another cell, not the top cell")
    layer = layout.find_layer(*Metal2)

    # Router vias (VIA_*) and fill cells are sub-cells of the top, so only the placed library cells are skipped.
    library = sorted({layout.cell(component.macro).cell_index() for component in design.components
                      if layout.cell(component.macro) is not None})

    def routing(box=None):
        if layer is None:
            return None
        if box is None:
            shapes = db.RecursiveShapeIterator(layout, cell, layer)
        else:
            shapes = db.RecursiveShapeIterator(layout, cell, layer, box, False)
        if library:
            shapes.unselect_cells(library)
        return shapes

    everything = routing()
    if everything is None or everything.at_end():
        raise BlockCheckError(f"{gds_path}: no routed Metal2 ({Metal2[0]}/{Metal2[1]}) under {top}")

    found = []
    for row in design.rows:
        box = db.Box(*_band_box(design, row, band, height, layout.dbu))
        # Merge before clipping, because an AND with a single box clips each shape on its own.
        pieces = db.Region(routing(box)).merged() & db.Region(box)
        for polygon in sorted(pieces.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
            edge = polygon.bbox().to_dtype(layout.dbu)
            found.append(BandMetal(row.name, round(edge.left, 4), round(edge.bottom, 4),
                                   round(edge.right, 4), round(edge.top, 4)))
    return found


# command line

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)")
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule"}


def instances(path):
    """Cell instances of a flat structural netlist: {name: (cell, {pin: net})}."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BlockCheckError(f"{path}: cannot read ({error})") from error
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.DOTALL)
    if text.count("endmodule") != 1:
        raise BlockCheckError(f"{path}: not one module")
    found = {}
    for match in INSTANCE.finditer(text):
        cell, name, body = match.groups()
        if cell in KEYWORDS:
            continue
        pins = dict(CONNECTION.findall(body))
        if CONNECTION.sub("", body).replace(",", "").strip():
            raise BlockCheckError(f"{path}: instance {name}: cannot read its connections")
        if name in found:
            raise BlockCheckError(f"{path}: instance {name} twice")
        found[name] = (cell, pins)
    if not found:
        raise BlockCheckError(f"{path}: no instances")
    return found


def kept(source, final):
    """Differences between the written netlist and the routed one: added, removed, resized or rewired instances."""
    written, routed = instances(source), instances(final)
    problems = [f"{name}: removed" for name in sorted(set(written) - set(routed))]
    problems += [f"{name}: added ({routed[name][0]})" for name in sorted(set(routed) - set(written))]
    for name in sorted(set(written) & set(routed)):
        if written[name][0] != routed[name][0]:
            problems.append(f"{name}: {written[name][0]} became {routed[name][0]}")
        elif written[name][1] != routed[name][1]:
            problems.append(f"{name}: connections changed")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_path", required=True, type=Path)
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--rules", default=rules.DEFAULT, type=Path)
    parser.add_argument("--netlist", type=Path, help="the block's netlist as written")
    parser.add_argument("--final", type=Path, help="the routed netlist")
    args = parser.parse_args(argv)

    try:
        template = rules.load(args.rules)
    except rules.TemplateError as error:
        print(f"rules: ERROR ({error})")
        return 1
    tap = template["tap"]
    passed = True

    # tap spacing
    try:
        rows = tap_gaps(args.def_path, tap["cell"], tap["spacing"], tap["sites"])
    except BlockCheckError as error:
        print(f"tap spacing: ERROR ({error})")
        passed = False
    else:
        failed = [row for row in rows if not row.passed]
        if failed:
            passed = False
            print(f"tap spacing: FAIL ({len(failed)} of {len(rows)} rows: {', '.join(row.row for row in failed)})")
            for row in failed:
                for problem in row.problems:
                    print(f"  {args.def_path}: row {row.row}: {problem}", file=sys.stderr)
        else:
            widest = max(rows, key=lambda row: row.widest)
            print(f"tap spacing: pass ({len(rows)} rows, widest {widest.widest:.3f} um in {widest.row}, "
                  f"limit {tap['spacing']:.3f} um)")

    # VDDL band
    low, high = template.vddl_band
    try:
        pieces = band_metal2(args.gds, args.def_path, args.top, (low, high), template.height)
    except BlockCheckError as error:
        print(f"vddl band: ERROR ({error})")
        passed = False
    else:
        if pieces:
            passed = False
            named = sorted({piece.row for piece in pieces})
            print(f"vddl band: FAIL ({len(pieces)} routed Metal2 pieces in {', '.join(named)})")
            for piece in pieces:
                print(f"  {args.gds}: row {piece.row}: Metal2 ({piece.left}, {piece.bottom}) to "
                      f"({piece.right}, {piece.top}) um", file=sys.stderr)
        else:
            print(f"vddl band: pass (no routed Metal2 in the {low}-{high} um band)")

    # netlist as written
    if args.netlist or args.final:
        try:
            if not (args.netlist and args.final):
                raise BlockCheckError("--netlist and --final go together")
            problems = kept(args.netlist, args.final)
        except BlockCheckError as error:
            print(f"netlist kept: ERROR ({error})")
            passed = False
        else:
            if problems:
                passed = False
                print(f"netlist kept: FAIL ({len(problems)} instances differ)")
                for problem in problems:
                    print(f"  {args.final}: {problem}", file=sys.stderr)
            else:
                print(f"netlist kept: pass ({len(instances(args.netlist))} instances as written)")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
