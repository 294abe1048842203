"""Device placement from a cell's recipe."""

import ast
from dataclasses import dataclass
from pathlib import Path

from errorguard.characterise.logic import FunctionError, parse
from errorguard.devices import Finger
from errorguard.errors import InputError

RECIPE_KEYS = {"nmos", "pmos", "ties", "sites", "function"}
OPTIONS = ("", "flip")


class RecipeError(InputError):
    pass


@dataclass(frozen=True)
class Recipe:
    nmos: tuple
    pmos: tuple
    ties: bool
    sites: int | None
    function: dict
    path: Path = Path()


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
    rows = {}
    for side in ("nmos", "pmos"):
        row = values.get(side, [])
        if not isinstance(row, list) or not all(isinstance(item, str) and item for item in row):
            raise RecipeError(path, "must be a list of device names", entry=side)
        for at, item in enumerate(row):
            name, colon, option = item.partition(":")
            if not name or colon and option not in OPTIONS[1:]:
                raise RecipeError(path, f"{item!r}: write a device name, or a device name and ':flip'",
                                  entry=f"{side}[{at}]")
        rows[side] = tuple(row)
    sites = values.get("sites")
    if sites is not None and (isinstance(sites, bool) or not isinstance(sites, int) or sites < 1):
        raise RecipeError(path, f"must be a whole number of at least 1, not {sites!r}", entry="sites")
    ties = values.get("ties", False)
    if not isinstance(ties, bool):
        raise RecipeError(path, f"must be True or False, not {ties!r}", entry="ties")
    if ties and (rows["nmos"] or rows["pmos"]):
        raise RecipeError(path, "a tie cell holds no devices", entry="ties")
    function = values.get("function", {})
    if not isinstance(function, dict) or not all(isinstance(key, str) and isinstance(value, str) and value.strip()
                                                 for key, value in function.items()):
        raise RecipeError(path, "must map output names to Liberty expressions", entry="function")
    return Recipe(rows["nmos"], rows["pmos"], ties, sites, function, path)


def check_function(recipe, schematic):
    """Each function names an output port, in terms of the cell's input ports."""
    inputs = {port for port, direction in schematic.directions.items() if direction == "INPUT"}
    for output, text in recipe.function.items():
        entry = f"function[{output!r}]"
        if schematic.directions.get(output) != "OUTPUT":
            raise RecipeError(recipe.path, f"{output} is not an output port of {schematic.name}", entry=entry)
        try:
            names = parse(text).variables()
        except FunctionError as error:
            raise RecipeError(recipe.path, str(error), entry=entry) from None
        if not names <= inputs:
            raise RecipeError(recipe.path, f"{', '.join(sorted(names - inputs))} is not an input port of "
                                           f"{schematic.name}", entry=entry)


def place_row(schematic, order, kind, path=None):
    """Fingers left to right from column 1. Neighbours share a diffusion where its net agrees, else a column stays empty."""
    path = schematic.path if path is None else path
    fingers, column, right_net = [], None, None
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
            column = 1
        elif outer != right_net:
            column += 2
        for finger in range(device.fingers):
            left, right = (outer, inner) if finger % 2 == 0 else (inner, outer)
            fingers.append(Finger(device.name, column + 1, left, device.gate, right))
            column += 2
        right_net = fingers[-1].right_net
    return fingers
