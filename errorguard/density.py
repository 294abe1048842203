"""Density and antenna report of a GDS from the kit's DRC deck: python -m errorguard.density GDS --top TOP --out REPORT."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import asdict, dataclass
from pathlib import Path

from errorguard.characterise.ngspice import workers

ROOT = Path(__file__).resolve().parent.parent
RUN_DIR = ROOT / "build" / "density"

# rounding of the deck's "Density %" lines, in percent
PRINTED = 0.005

# the deck steps its density windows by half their size
STEP = 0.5


class DensityError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    kind: str
    mode: str
    limit_key: str
    layer: str = ""
    window_key: str = ""


@dataclass
class DeckLog:
    executed: list
    polygons: dict
    density: dict
    limits: dict
    chip_source: str
    chip_area: float
    bbox: tuple
    json_files: dict
    complete: bool
    outside: tuple = None


@dataclass
class Row:
    rule: str
    kind: str
    mode: str
    limit_percent: float
    status: str
    value_percent: float = None
    count: int = 0
    window_um: float = None
    checked: bool = True
    note: str = ""


def kit_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DensityError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"


def kit_python():
    return Path(os.environ.get("PYTHON_EXE", "/opt/eda/bin/python"))


# rule deck source

LOOP = re.compile(r"^\s*(\w+)(?:\.zip\(([^)]*)\))?\.(each|each_with_index) do \|([^|]*)\|")
OPENER = re.compile(r"^\s*(if|unless|while|until|case|begin|def|class|module)\b|\bdo(\s*\|[^|]*\|)?\s*$")
EXECUTING = re.compile(r"""logger\.info\((["'])Executing rule ([^"']+)\1\)""")
OUTPUT = re.compile(r"""\.output\((["'])([^"']+)\1""")
FIELD = re.compile(r"#\{(\w+)\}")
KEY = re.compile(r"drc_rules\['(\w+)'\]")
NAME = re.compile(r"(?<![.\w:])([a-z_]\w*)\b(?!\s*\()")


def _code(line):
    stripped = line.strip()
    return stripped and not stripped.startswith("#")


def _indent(line):
    return len(line) - len(line.lstrip())


def _enclosing_loop(lines, at):
    # the deck is indented consistently, so a block's opener is the first shallower line above it
    level = _indent(lines[at])
    for index in range(at - 1, -1, -1):
        line = lines[index]
        if not _code(line) or _indent(line) >= level:
            continue
        if LOOP.match(line):
            return index
        if not OPENER.search(line):
            return None
        level = _indent(line)
    return None


def _literal(lines, name, before):
    """Elements of the array literal last assigned to name before a line, as source text."""
    start = re.compile(rf"^\s*{name}\s*=\s*(%w)?\[")
    for index in range(before - 1, -1, -1):
        if not re.match(rf"^\s*{name}\s*=[^=]", lines[index]):
            continue
        found = start.match(lines[index])
        if not found:
            break
        text = "\n".join(lines[index:before])
        text = text[found.end():]
        depth, quote, body = 1, None, []
        for char in text:
            if quote:
                quote = None if char == quote else quote
            elif char in "'\"":
                quote = char
            elif char in "[{":
                depth += 1
            elif char in "]}":
                depth -= 1
                if depth == 0:
                    break
            body.append(char)
        if depth:
            raise DensityError(f"array {name} does not close")
        body = "".join(body)
        if found.group(1):
            return body.split()
        return _split(body)
    raise DensityError(f"{name} is not an array literal")


def _split(body):
    elements, depth, quote, current = [], 0, None, []
    for char in body:
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char in "[{(":
            depth += 1
        elif char in "]})":
            depth -= 1
        elif char == "," and depth == 0:
            elements.append("".join(current).strip())
            current = []
            continue
        current.append(char)
    if "".join(current).strip():
        elements.append("".join(current).strip())
    return elements


def _string(element):
    found = re.fullmatch(r"""(["'])([^"']*)\1""", element.strip())
    if found:
        return found.group(2)
    if re.fullmatch(r"[\w.]+", element.strip()):
        return element.strip()
    raise DensityError(f"not a plain value: {element!r}")


def _bindings(lines, at, template):
    """One {variable: value} per pass of the loop around a line, for the fields of a template."""
    fields = list(dict.fromkeys(FIELD.findall(template)))
    if not fields:
        return [{}]
    loop = _enclosing_loop(lines, at)
    if loop is None:
        raise DensityError(f"line {at + 1}: {template!r} is outside any loop")
    receiver, zipped, style, params = LOOP.match(lines[loop]).groups()
    arrays = [receiver] + [name.strip() for name in (zipped or "").split(",") if name.strip()]
    params = [name.strip() for name in params.split(",")]
    counter = params.pop() if style == "each_with_index" else None
    elements = [_literal(lines, name, loop) for name in arrays]
    passes = len(elements[0])
    body = lines[loop + 1:at]

    values = {}
    for field in fields:
        if field in params and params.index(field) < len(elements):
            values[field] = [_string(element) for element in elements[params.index(field)]]
            continue
        assigned = [re.match(rf"^\s*{field}\s*=(?!=)\s*(.+?)\s*$", line) for line in body]
        assigned = [match.group(1) for match in assigned if match]
        if len(assigned) != 1:
            raise DensityError(f"line {at + 1}: cannot follow {field}")
        expression = assigned[0]
        offset = re.fullmatch(rf"{counter} \+ (\w+)|(\w+) \+ {counter}", expression) if counter else None
        member = re.fullmatch(r"(\w+)\[:(\w+)\]", expression)
        if offset:
            start = _integer(lines, offset.group(1) or offset.group(2), loop)
            values[field] = [str(start + index) for index in range(passes)]
        elif member and member.group(1) in params:
            key = member.group(2)
            values[field] = []
            for element in elements[params.index(member.group(1))]:
                found = re.search(rf"""\b{key}:\s*(["'])([^"']*)\1""", element)
                if not found:
                    raise DensityError(f"line {at + 1}: {element!r} has no {key}")
                values[field].append(found.group(2))
        else:
            raise DensityError(f"line {at + 1}: cannot follow {field} = {expression}")
        if len(values[field]) != passes:
            raise DensityError(f"line {at + 1}: {field} has {len(values[field])} values for {passes} passes")
    return [{field: values[field][index] for field in fields} for index in range(passes)]


def _integer(lines, name, before):
    for index in range(before - 1, -1, -1):
        if not re.match(rf"^\s*{name}\s*=[^=]", lines[index]):
            continue
        found = re.match(rf"^\s*{name}\s*=\s*(\d+)\s*$", lines[index])
        if found:
            return int(found.group(1))
        break
    raise DensityError(f"{name} is not a plain integer")


def _key(lines, name, before, depth=0):
    """The drc_rules key that a variable comes from, following plain assignments back."""
    if depth > 10:
        raise DensityError(f"{name}: assignments go round")
    for index in range(before - 1, -1, -1):
        found = re.match(rf"^\s*{name}\s*=(?!=)\s*(.+?)\s*$", lines[index])
        if not found:
            continue
        expression = found.group(1)
        key = KEY.search(expression)
        if key:
            return key.group(1)
        names = [word for word in NAME.findall(expression) if not word.isdigit()]
        if len(names) != 1:
            raise DensityError(f"line {index + 1}: cannot follow {name} = {expression}")
        return _key(lines, names[0], index, depth + 1)
    raise DensityError(f"no assignment to {name}")


def _fill(template, binding):
    return FIELD.sub(lambda found: binding[found.group(1)], template)


def _measure(source):
    """Kind of a density rule's block, the variables of its limit and window, and its layer template."""
    if "output_global_density_violation" in source:
        limit = re.search(r"\bif \w+ [<>] (\w+)", source)
        layer = re.search(r"(?:Min|Max)\. global (\S+) density", source)
        return "global", limit and limit.group(1), layer and layer.group(1), ""
    if "with_density_backup" in source:
        found = re.search(r"with_density_backup\(\s*(?:[\d.]+\.\.(\w+)|(\w+)\.\.[\d.]+)\s*,\s*(\w+)", source)
        if not found:
            return "window", None, "", ""
        return "window", found.group(1) or found.group(2), "", found.group(3)
    if "antenna_check" in source:
        # the gate side of the check is the slit layer, taken from its assignment in the loop
        found = re.search(r"antenna_check\((\w+),[^)]*,\s*(\w+)\)", source)
        slit = found and re.search(rf"^\s*{found.group(1)}\s*=\s*(\w+)\.", source, re.MULTILINE)
        if not slit:
            return "plate", None, "", ""
        return "plate", found.group(2), "#{" + slit.group(1) + "}", ""
    return None, None, "", ""


def density_rules(text):
    """Every rule that the density deck executes, with what it measures and where its limit comes from."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if EXECUTING.search(line)]
    if not starts:
        raise DensityError("no 'Executing rule' lines in the density deck")
    rules = []
    for number, at in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else len(lines)
        block = lines[at + 1:end]
        for offset, line in enumerate(block):
            if line.startswith("#==="):
                block = block[:offset]
                break
        end = at + 1 + len(block)
        source = "\n".join(block)
        template = EXECUTING.search(lines[at]).group(2)

        mode = re.search(r"\b(Min|Max)\. ", source)
        if not mode:
            raise DensityError(f"line {at + 1}: {template} names no Min. or Max.")
        kind, limit, layer, window = _measure(source)
        if not (kind and limit) or (kind != "window" and not layer):
            raise DensityError(f"line {at + 1}: cannot tell what {template} measures, on which layer or its limit")
        limit_key = _key(lines, limit, end)
        window_key = _key(lines, window, end) if window else ""

        for binding in _bindings(lines, at, template + layer):
            rules.append(Rule(_fill(template, binding), kind, mode.group(1).lower(), limit_key,
                              _fill(layer, binding), window_key))
    names = [rule.name for rule in rules]
    if len(set(names)) != len(names):
        raise DensityError("the density deck executes a rule twice")
    return rules


def antenna_rules(text):
    lines = text.splitlines()
    names = []
    for at, line in enumerate(lines):
        found = OUTPUT.search(line)
        if found and _code(line):
            names += [_fill(found.group(2), binding) for binding in _bindings(lines, at, found.group(2))]
    if not names:
        raise DensityError("no outputs in the antenna deck")
    if len(set(names)) != len(names):
        raise DensityError("the antenna deck writes a rule twice")
    return names


def read_deck(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DensityError(f"{path}: cannot read the rule deck ({error})") from error


# deck output

PREFIX = re.compile(r"^.*?Memory Usage \(\d+K\) : ")
NUMBER = r"-?\d+(?:\.\d+)?"
LINES = [
    ("Executing rule", re.compile(r"Executing rule (\S+)")),
    (" has ", re.compile(r"(\w+) has (\d+) polygons")),
    ("Density % =", re.compile(rf"(\w+)\s+Density % =\s*({NUMBER})%\s*(?:\[(.*)\])?")),
    ("for density window origin", re.compile(
        rf"Using bbox \(({NUMBER}),({NUMBER});({NUMBER}),({NUMBER})\) for density window origin\.")),
    ("for chip area", re.compile(rf"(?:No prBoundary found\. )?Using (.+?) for chip area: ({NUMBER}) um\^2\.")),
    ("Total Area", re.compile(rf"Total Area\s+=\s*({NUMBER}) um\^2")),
    ("DRC rules values from", re.compile(r"Loaded (TECH|default) DRC rules values from (\S.*)")),
    ("completed in", re.compile(rf"KLayout DRC run for density table completed in {NUMBER} seconds")),
    ("outside boundary", re.compile(
        rf"Layout extent \(({NUMBER}) um\^2\) > chip boundary \(({NUMBER}) um\^2\)\. Shapes exist outside boundary\.")),
]
BOUND = re.compile(rf"(Min|Max) = ({NUMBER})%")


def read_log(text):
    """The density deck's own log: rules run, layer densities with their printed limits, chip and rule files."""
    log = DeckLog([], {}, {}, {}, "", None, None, {}, False)
    for number, raw in enumerate(text.splitlines(), 1):
        message = PREFIX.sub("", raw).strip()
        for marker, pattern in LINES:
            if marker not in message:
                continue
            found = pattern.fullmatch(message)
            if not found:
                raise DensityError(f"log line {number} cannot be read: {message!r}")
            if marker == "Executing rule":
                log.executed.append(found.group(1))
            elif marker == " has ":
                log.polygons[found.group(1)] = int(found.group(2))
            elif marker == "Density % =":
                layer = found.group(1)
                if layer in log.density:
                    raise DensityError(f"log line {number}: a second density for {layer}")
                log.density[layer] = float(found.group(2))
                bounds = found.group(3) or ""
                pairs = BOUND.findall(bounds)
                if len(pairs) != len([part for part in bounds.split(",") if part.strip()]):
                    raise DensityError(f"log line {number}: limits cannot be read: {bounds!r}")
                log.limits[layer] = {side.lower(): float(value) for side, value in pairs}
            elif marker == "for density window origin":
                log.bbox = tuple(float(value) for value in found.groups())
            elif marker == "for chip area":
                log.chip_source = found.group(1)
            elif marker == "Total Area":
                log.chip_area = float(found.group(1))
            elif marker == "DRC rules values from":
                log.json_files[found.group(1).lower()] = found.group(2).strip()
            elif marker == "outside boundary":
                log.outside = (float(found.group(1)), float(found.group(2)))
            else:
                log.complete = True
            break
    missing = [what for what, value in (("chip bounding box", log.bbox), ("chip area", log.chip_area),
                                        ("chip boundary", log.chip_source),
                                        ("default rule values", log.json_files.get("default")))
               if value is None or value == ""]
    if missing:
        raise DensityError(f"the density log has no {', '.join(missing)}")
    if not log.complete:
        raise DensityError("the density log does not reach the end of the deck")
    return log


def read_results(text):
    """Items per rule category of a KLayout result database, each item as its list of values."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise DensityError(f"result database cannot be read ({error})") from error
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise DensityError("result database has no categories or items")
    found = {}
    for category in categories.iter("category"):
        name = (category.findtext("name") or "").strip().strip("'")
        if not name:
            raise DensityError("result database has a category without a name")
        found[name] = []
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in found:
            raise DensityError(f"result database has an item of unknown category {name!r}")
        values = item.find("values")
        found[name].append([value.text or "" for value in (values if values is not None else [])])
    return found


def read_limits(json_files):
    """Rule values as the density deck merges them: the kit's own file over the deck's defaults."""
    merged = {}
    for which in ("default", "tech"):
        if which not in json_files:
            continue
        path = Path(json_files[which])
        try:
            rules = json.loads(path.read_text())["drc_rules"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise DensityError(f"{path}: cannot read the rule values ({error})") from error
        merged.update(rules)
    return merged


RATIO = re.compile(rf"text: 'ratio_percent\s*:\s*({NUMBER})'")


def window_ratio(values):
    ratios = [RATIO.fullmatch(value.strip()) for value in values if "ratio_percent" in value]
    if len(ratios) != 1 or not ratios[0]:
        raise DensityError(f"density window without one readable ratio: {values!r}")
    return float(ratios[0].group(1))


def _limit(limits, key):
    try:
        return float(limits[key])
    except (KeyError, TypeError, ValueError) as error:
        raise DensityError(f"no usable rule value {key}") from error


def density_table(rules, log, results, limits):
    """One row per density rule: the deck's figure, its limit and the verdict."""
    missing = [rule.name for rule in rules if rule.name not in log.executed]
    if missing:
        raise DensityError(f"the density log has no section for {', '.join(missing)}")
    unknown = sorted(set(results) - {rule.name for rule in rules})
    if unknown:
        raise DensityError(f"the result database has rules that the deck file lacks: {', '.join(unknown)}")

    left, bottom, right, top = log.bbox
    width, height = right - left, top - bottom
    rows = []
    for rule in rules:
        limit = 100.0 * _limit(limits, rule.limit_key)
        items = results.get(rule.name, [])
        row = Row(rule.name, rule.kind, rule.mode, limit, "FAIL" if items else "PASS", count=len(items))

        if rule.kind == "global":
            if rule.layer not in log.density:
                raise DensityError(f"the density log has no density for {rule.layer} ({rule.name})")
            printed = log.limits[rule.layer].get(rule.mode)
            if printed is None or abs(printed - limit) > PRINTED:
                raise DensityError(f"{rule.name}: the log prints limit {printed} %, the rule file {limit:.3f} %")
            row.value_percent = log.density[rule.layer]
            past = row.value_percent < limit if rule.mode == "min" else row.value_percent > limit
            if abs(row.value_percent - limit) > PRINTED and past != bool(items):
                raise DensityError(f"{rule.name}: the deck's verdict disagrees with its density {row.value_percent} %")
            row.note = f"{rule.layer} over the chip"

        elif rule.kind == "window":
            row.window_um = _limit(limits, rule.window_key)
            ratios = [window_ratio(values) for values in items]
            if ratios:
                row.value_percent = min(ratios) if rule.mode == "min" else max(ratios)
                row.note = f"worst of {_count(len(ratios), 'window')} past the limit"
            elif min(width, height) < row.window_um:
                # the deck keeps only windows that lie inside the chip, so it checks none here
                row.status, row.checked = "FAIL", False
                row.note = (f"not checked, the chip ({width:g} x {height:g} um) is smaller than "
                            f"the {row.window_um:g} um window")
            elif max(width, height) < (1 + STEP) * row.window_um:
                # KLayout's with_density returns nothing for a 1 x 1 tile grid, and that is the deck's
                # lower-left window whenever the chip is under one and a half windows both ways
                row.status, row.checked = "FAIL", False
                row.note = (f"not fully checked, the deck skips the lower-left window of a chip under "
                            f"{(1 + STEP) * row.window_um:g} um")
            else:
                row.note = "no window past the limit"

        else:
            if rule.name not in results:
                raise DensityError(f"the density result database has no section for {rule.name}")
            if rule.layer not in log.polygons:
                raise DensityError(f"the density log has no polygon count of {rule.layer} ({rule.name})")
            # antenna_check never flags a plate that holds no slit, so without slits the rule checks nothing
            if items:
                row.note = f"{_count(len(items), 'plate')} past the limit"
            elif log.polygons[rule.layer] == 0:
                row.status = "FAIL"
                row.checked = False
                row.note = f"not checked, {rule.layer} is empty and the deck sees only plates that hold a slit"
            else:
                row.note = "no slitted plate past the limit, plates without a slit are not checked"
        rows.append(row)
    return rows


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def antenna_table(names, results):
    missing = [name for name in names if name not in results]
    if missing:
        raise DensityError(f"the antenna result database has no section for {', '.join(missing)}")
    unknown = sorted(set(results) - set(names))
    if unknown:
        raise DensityError(f"the antenna result database has rules that the deck file lacks: {', '.join(unknown)}")
    return [{"rule": name, "violations": len(results[name])} for name in names]


# deck runs

def run_deck(gds, top, folder, switch, deck, python):
    """One run of run_drc.py in a fresh folder; its result database and the deck's log."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    count = workers()
    command = [str(python), str(deck), f"--path={gds}", f"--topcell={top}", f"--run_dir={folder}",
               f"--{switch}", f"--mp={count}", f"--density_thr={count}"]
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace")
    except OSError as error:
        raise DensityError(f"cannot run {python} ({error})") from error
    (folder / "run_drc.out").write_text(done.stdout)

    # run_drc.py exits 1 for violations as well as for a crash, so its own closing line decides
    finished = "KLayout DRC Check Passed" in done.stdout or "Violations were detected" in done.stdout
    if done.returncode not in (0, 1) or not finished:
        tail = "\n".join(done.stdout.strip().splitlines()[-5:])
        raise DensityError(f"the {switch} run failed (exit {done.returncode}), see {folder / 'run_drc.out'}:\n{tail}")
    databases = sorted(folder.glob("*.lyrdb"))
    if len(databases) != 1:
        raise DensityError(f"{folder}: {len(databases)} result databases, expected one")
    table = switch.removesuffix("_only")
    log = folder / f"{Path(gds).stem}_{top}_{table}.log"
    if not log.is_file():
        raise DensityError(f"{folder}: no deck log {log.name}")
    return databases[0], log


def _read(path):
    try:
        return Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise DensityError(f"{path}: {error}") from error


def report(gds, top, out, run_dir=RUN_DIR, deck=None, python=None):
    gds, out, run_dir = Path(gds).resolve(), Path(out), Path(run_dir).resolve()
    deck = Path(deck) if deck else kit_deck()
    python = Path(python) if python else kit_python()
    if not gds.is_file():
        raise DensityError(f"{gds}: no such GDS")
    if out.suffix == ".json":
        raise DensityError(f"{out}: the report must not end in .json, which is the name of its table")
    rules = density_rules(read_deck(deck.parent / "rule_decks" / "density.drc"))
    antenna_names = antenna_rules(read_deck(deck.parent / "rule_decks" / "antenna.drc"))

    database, log_path = run_deck(gds, top, run_dir / "density", "density_only", deck, python)
    log = read_log(_read(log_path))
    rows = density_table(rules, log, read_results(_read(database)), read_limits(log.json_files))

    database, _ = run_deck(gds, top, run_dir / "antenna", "antenna_only", deck, python)
    antenna = antenna_table(antenna_names, read_results(_read(database)))

    missed = [row for row in rows if row.status == "FAIL"]
    result = {
        "gds": str(gds), "top": top, "run_dir": str(run_dir),
        "chip": {"boundary": log.chip_source, "area_um2": log.chip_area, "bbox_um": list(log.bbox),
                 "boundary_polygons": log.polygons.get("prboundary_drw"),
                 "extent_area_um2": log.outside and log.outside[0]},
        "rule_values": log.json_files,
        "density": [asdict(row) for row in rows],
        "density_missed": len(missed),
        "density_not_checked": sum(1 for row in rows if not row.checked),
        "antenna": antenna,
        "antenna_rules_violated": sum(1 for entry in antenna if entry["violations"]),
    }
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(result))
    out.with_suffix(".json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def _percent(value):
    return "-" if value is None else f"{value:.3f} %"


def text(result):
    chip = result["chip"]
    left, bottom, right, top = chip["bbox_um"]
    lines = [
        f"Density and antenna report of {result['top']} in {result['gds']}",
        f"Chip area {chip['area_um2']:.2f} um2 from {chip['boundary']}, "
        f"bounding box ({left:g}, {bottom:g}) to ({right:g}, {top:g}) um",
    ]
    if chip["boundary"].startswith("prBoundary") and chip["boundary_polygons"] not in (None, 1):
        lines.append(f"The prBoundary is made of {chip['boundary_polygons']} polygons, and their union is the chip area.")
    if chip["extent_area_um2"]:
        lines.append(f"The layout extent ({chip['extent_area_um2']:.2f} um2) is larger than the chip area, so shapes "
                     "outside the boundary add to each layer's area but not to the chip's.")
    lines += [
        "Rule values from " + ", ".join(f"{path} ({which})" for which, path in result["rule_values"].items()),
        "",
        f"Density rules ({len(result['density'])}, deck run in {result['run_dir']}/density)",
        f"{'rule':<12}{'kind':<8}{'measured':>12}  {'limit':<14}{'result':<8}note",
    ]
    for row in result["density"]:
        limit = f"{row['mode']} {row['limit_percent']:.2f} %"
        lines.append(f"{row['rule']:<12}{row['kind']:<8}{_percent(row['value_percent']):>12}  {limit:<14}"
                     f"{row['status']:<8}{row['note']}")
    lines += ["", f"Antenna rules ({len(result['antenna'])}, deck run in {result['run_dir']}/antenna)"]
    for entry in result["antenna"]:
        count = entry["violations"]
        lines.append(f"{entry['rule']:<18}{_count(count, 'violation') if count else 'clean'}")
    lines += ["", summary(result)]
    return "\n".join(lines) + "\n"


def summary(result):
    return (f"density: {result['density_missed']} of {len(result['density'])} rules missed "
            f"({result['density_not_checked']} of them not checked by the deck), "
            f"antenna: {result['antenna_rules_violated']} of {len(result['antenna'])} rules with violations")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--run-dir", default=RUN_DIR, type=Path)
    parser.add_argument("--deck", type=Path, help="run_drc.py of the kit (default: under $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        result = report(args.gds, args.top, args.out, args.run_dir, args.deck)
    except DensityError as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    print(f"{summary(result)}; report in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
