"""Device placement from a cell's recipe."""

import ast
from dataclasses import dataclass, field
from pathlib import Path

from errorguard.characterise.logic import FunctionError, parse
from errorguard.devices import Finger
from errorguard.errors import InputError

RECIPE_KEYS = {"nmos", "pmos", "island", "ties", "sites", "function", "supply", "latch", "clock_gate"}
OPTIONS = ("", "flip")
# a latch's state and its inverse, named as in the kit's Liberty
STATE, INVERSE = "IQ", "IQN"
LATCH_KEYS = ("enable", "data_in")
CLOCK_GATE_KEYS = ("clock", "enable")


class RecipeError(InputError):
    pass


@dataclass(frozen=True)
class Recipe:
    """Device order. nmos and pmos hold every device of a half; groups holds them as the rings that enclose them,
    left to right. island holds the thin-oxide PMOS of a VDDL island."""
    nmos: tuple
    pmos: tuple
    ties: bool
    sites: int | None
    function: dict
    path: Path = Path()
    groups: dict = field(default_factory=dict)
    island: tuple = ()
    supply: dict = field(default_factory=dict)
    latch: dict = field(default_factory=dict)
    clock_gate: dict = field(default_factory=dict)


STATEMENTS = {ast.Import: "an import", ast.ImportFrom: "an import", ast.While: "a loop", ast.For: "a loop",
              ast.Raise: "a raise", ast.FunctionDef: "a function", ast.ClassDef: "a class", ast.If: "an if",
              ast.With: "a with", ast.Try: "a try", ast.Expr: "an expression", ast.Delete: "a del",
              ast.AugAssign: "an update", ast.AnnAssign: "an annotation", ast.Global: "a global"}


def _read(path):
    """The recipe's names and values. The file is parsed, never run, so only literal assignments are taken."""
    try:
        text = path.read_bytes().decode("utf-8-sig")
    except UnicodeDecodeError as error:
        raise RecipeError(path, f"not UTF-8 (byte {error.start})") from None
    try:
        module = ast.parse(text, filename=str(path))
    except SyntaxError as error:
        raise RecipeError(path, f"not Python ({error.msg})", line=error.lineno) from None
    except (ValueError, RecursionError, MemoryError) as error:
        raise RecipeError(path, f"not Python ({type(error).__name__})") from None

    values, lines = {}, {}
    for at, statement in enumerate(module.body):
        if at == 0 and isinstance(statement, ast.Expr) and isinstance(statement.value, ast.Constant) \
                and isinstance(statement.value.value, str):
            continue
        if not isinstance(statement, ast.Assign) or len(statement.targets) != 1 \
                or not isinstance(statement.targets[0], ast.Name):
            what = STATEMENTS.get(type(statement), f"a {type(statement).__name__} statement")
            raise RecipeError(path, f"{what} is not read: a recipe only sets names to values (lists, strings, "
                                    f"numbers, True or False, a dict), and nothing in it runs", line=statement.lineno)
        name = statement.targets[0].id
        if name in values:
            raise RecipeError(path, f"{name} is set twice, first at line {lines[name]}", line=statement.lineno)
        try:
            values[name] = ast.literal_eval(statement.value)
        except (ValueError, TypeError, SyntaxError, RecursionError, MemoryError):
            raise RecipeError(path, f"{name} is not set to a value (lists, strings, numbers, True or False, "
                                    f"a dict)", line=statement.lineno) from None
        lines[name] = statement.lineno
    return values


def read_recipe(path):
    path = Path(path)
    if not path.exists():
        raise RecipeError(path, "no recipe")
    values = _read(path)
    unknown = set(values) - RECIPE_KEYS
    if unknown:
        raise RecipeError(path, f"unknown entry {', '.join(sorted(unknown))}")
    rows, groups = {}, {}
    for side in ("nmos", "pmos"):
        row = values.get(side, [])
        if isinstance(row, list) and row and all(isinstance(group, list) for group in row):
            listed = row
        elif isinstance(row, list) and all(isinstance(item, str) for item in row):
            listed = [row] if row else []
        else:
            raise RecipeError(path, "must be a list of device names, or a list of such lists, one for each ring",
                              entry=side)
        for number, group in enumerate(listed):
            if not group or not all(isinstance(item, str) and item for item in group):
                raise RecipeError(path, "a ring's group must be a non-empty list of device names",
                                  entry=f"{side}[{number}]")
            for at, item in enumerate(group):
                _check_item(path, item, f"{side}[{number}][{at}]" if len(listed) > 1 else f"{side}[{at}]")
        groups[side] = tuple(tuple(group) for group in listed)
        rows[side] = tuple(item for group in listed for item in group)
    island = values.get("island", [])
    if not isinstance(island, list) or not all(isinstance(item, str) and item for item in island):
        raise RecipeError(path, "must be a list of device names", entry="island")
    for at, item in enumerate(island):
        _check_item(path, item, f"island[{at}]")
    sites = values.get("sites")
    if sites is not None and (isinstance(sites, bool) or not isinstance(sites, int) or sites < 1):
        raise RecipeError(path, f"must be a whole number of at least 1, not {sites!r}", entry="sites")
    ties = values.get("ties", False)
    if not isinstance(ties, bool):
        raise RecipeError(path, f"must be True or False, not {ties!r}", entry="ties")
    if ties and (rows["nmos"] or rows["pmos"] or island):
        raise RecipeError(path, "a tie cell holds no devices", entry="ties")
    function = values.get("function", {})
    if not isinstance(function, dict) or not all(isinstance(key, str) and isinstance(value, str) and value.strip()
                                                 for key, value in function.items()):
        raise RecipeError(path, "must map output names to Liberty expressions", entry="function")
    supply = values.get("supply", {})
    if not isinstance(supply, dict) or not all(isinstance(key, str) and isinstance(value, str)
                                               for key, value in supply.items()):
        raise RecipeError(path, "must map pin names to the supply port that they swing to", entry="supply")
    latch = _pins(path, values, "latch", LATCH_KEYS, "{'enable': 'GATE', 'data_in': 'D'}")
    clock_gate = _pins(path, values, "clock_gate", CLOCK_GATE_KEYS, "{'clock': 'CLK', 'enable': 'GATE'}")
    if latch and clock_gate:
        raise RecipeError(path, "a cell is a latch or a clock gate, not both", entry="clock_gate")
    return Recipe(rows["nmos"], rows["pmos"], ties, sites, function, path, groups, tuple(island), supply, latch,
                  clock_gate)


def _pins(path, values, entry, keys, example):
    """A latch's or clock gate's pins: each key mapped to a port name, or {} where the entry is not given."""
    pins = values.get(entry, {})
    if not isinstance(pins, dict) or entry in values and sorted(pins) != sorted(keys) \
            or not all(isinstance(value, str) and value.strip() for value in pins.values()):
        raise RecipeError(path, f"must map {' and '.join(keys)}, and nothing else, to input port names, as in "
                                f"{example}", entry=entry)
    return pins


def _check_item(path, item, entry):
    name, colon, option = item.partition(":")
    if not name or colon and option not in OPTIONS[1:]:
        raise RecipeError(path, f"{item!r}: write a device name, or a device name and ':flip'", entry=entry)


def check_function(recipe, schematic):
    """Each function names an output port, in terms of the cell's input ports. A pin's own supply is an inout
    port of the cell. A latch's enable and data_in are two of its input ports, and each output is its state IQ or
    the inverse IQN. A clock gate's clock and enable are its two input ports, and each output is the clock and the
    state, which the enable wrote while the clock was low."""
    inputs = {port for port, direction in schematic.directions.items() if direction == "INPUT"}
    for entry, pins, what, (first, second) in (("latch", recipe.latch, "a latch", LATCH_KEYS),
                                               ("clock_gate", recipe.clock_gate, "a clock gate", CLOCK_GATE_KEYS)):
        if not pins:
            continue
        for key in (first, second):
            pin = pins[key]
            if pin not in inputs:
                raise RecipeError(recipe.path, f"{pin} is not an input port of {schematic.name}",
                                  entry=f"{entry}[{key!r}]")
        if pins[first] == pins[second]:
            raise RecipeError(recipe.path, f"{first} and {second} are both {pins[first]}", entry=entry)
        if recipe.supply or inputs != set(pins.values()):
            extra = sorted(inputs - set(pins.values())) + sorted(recipe.supply)
            raise RecipeError(recipe.path, f"{what} has no pins but its {first} and {second} on VDD, and "
                                           f"{schematic.name} also has {', '.join(extra)}", entry=entry)
    for pin, supply in recipe.supply.items():
        entry = f"supply[{pin!r}]"
        if schematic.directions.get(pin) not in ("INPUT", "OUTPUT"):
            raise RecipeError(recipe.path, f"{pin} is no signal port of {schematic.name}", entry=entry)
        if schematic.directions.get(supply) != "INOUT" or supply in ("VDD", "VSS"):
            raise RecipeError(recipe.path, f"{supply} is no supply port of {schematic.name} other than VDD and VSS",
                              entry=entry)
    for output, text in recipe.function.items():
        entry = f"function[{output!r}]"
        if schematic.directions.get(output) != "OUTPUT":
            raise RecipeError(recipe.path, f"{output} is not an output port of {schematic.name}", entry=entry)
        try:
            names = parse(text).variables()
        except FunctionError as error:
            raise RecipeError(recipe.path, str(error), entry=entry) from None
        if recipe.latch:
            if text.strip() not in (STATE, INVERSE):
                raise RecipeError(recipe.path, f"a latch's output is its state {STATE} or the inverse {INVERSE}, "
                                               f"not {text!r}", entry=entry)
            continue
        if recipe.clock_gate:
            clock = recipe.clock_gate["clock"]
            if not gated(parse(text), clock):
                raise RecipeError(recipe.path, f"a clock gate's output is its clock and the state, {clock} & {STATE}, "
                                               f"not {text!r}", entry=entry)
            continue
        if names & {STATE, INVERSE} and not names <= inputs:
            raise RecipeError(recipe.path, f"{', '.join(sorted(names & {STATE, INVERSE}))} is a latch's state, and "
                                           f"the recipe sets no latch or clock gate", entry=entry)
        if not names <= inputs:
            raise RecipeError(recipe.path, f"{', '.join(sorted(names - inputs))} is not an input port of "
                                           f"{schematic.name}", entry=entry)


def gated(function, clock):
    """Whether function is clock & IQ, however it is written."""
    if not function.variables() <= {clock, STATE}:
        return False
    return all(function.value({clock: first, STATE: second}) == (first and second)
               for first in (0, 1) for second in (0, 1))


def thin(device):
    return device.model.startswith("sg13_lv_")


def place_row(schematic, order, kind, path=None, first=1, cutout=True):
    """Fingers left to right from column first. Neighbours share a diffusion where its net and oxide agree, else a
    column stays empty. With cutout, a thin-oxide device after a ring column starts one column later, to leave
    room for its ThickGateOx cut-out."""
    path = schematic.path if path is None else path
    fingers, column, right_net, right_thin = [], None, None, None
    for at, item in enumerate(order):
        entry = f"{kind}[{at}]"
        name, _, option = item.partition(":")
        if option not in OPTIONS:
            raise RecipeError(path, f"unknown option {option!r} on {name}", entry=entry)
        try:
            device = schematic.device(name)
        except InputError:
            raise RecipeError(path, f"{name!r} is no device of {schematic.name}", entry=entry) from None
        if device.kind != kind:
            raise RecipeError(path, f"{name} is {device.model}, which does not go in the {kind.upper()} row",
                              entry=entry)
        outer, inner = (device.drain, device.source) if option == "flip" else (device.source, device.drain)
        if column is None:
            column = first + 1 if cutout and thin(device) else first
        elif outer != right_net or thin(device) != right_thin:
            column += 2
        for finger in range(device.fingers):
            left, right = (outer, inner) if finger % 2 == 0 else (inner, outer)
            fingers.append(Finger(device.name, column + 1, left, device.gate, right))
            column += 2
        right_net, right_thin = fingers[-1].right_net, thin(device)
    return fingers
