"""Device placement from a cell's recipe."""

import runpy
from dataclasses import dataclass
from pathlib import Path

from errorguard.devices import Finger

RECIPE_KEYS = {"nmos", "pmos", "ties", "sites", "function"}


class RecipeError(ValueError):
    pass


@dataclass(frozen=True)
class Recipe:
    nmos: tuple
    pmos: tuple
    ties: bool
    sites: int | None
    function: dict


def read_recipe(path):
    path = Path(path)
    if not path.exists():
        raise RecipeError(f"{path}: no recipe")
    values = {key: value for key, value in runpy.run_path(str(path)).items() if not key.startswith("__")}
    unknown = set(values) - RECIPE_KEYS
    if unknown:
        raise RecipeError(f"{path}: unknown entry {', '.join(sorted(unknown))}")
    rows = {}
    for side in ("nmos", "pmos"):
        row = values.get(side, [])
        if not isinstance(row, list) or not all(isinstance(item, str) and item for item in row):
            raise RecipeError(f"{path}: {side} must be a list of device names")
        rows[side] = tuple(row)
    sites = values.get("sites")
    if sites is not None and (not isinstance(sites, int) or sites < 1):
        raise RecipeError(f"{path}: sites must be a whole number")
    ties = values.get("ties", False)
    if ties and (rows["nmos"] or rows["pmos"]):
        raise RecipeError(f"{path}: a tie cell holds no devices")
    function = values.get("function", {})
    if not isinstance(function, dict) or not all(isinstance(key, str) and isinstance(value, str) and value.strip()
                                                 for key, value in function.items()):
        raise RecipeError(f"{path}: function must map output names to Liberty expressions")
    return Recipe(rows["nmos"], rows["pmos"], bool(ties), sites, function)


def place_row(schematic, order, kind):
    """Fingers left to right from column 1. Neighbours share a diffusion where its net agrees, else a column stays empty."""
    fingers, column, right_net = [], None, None
    for item in order:
        name, _, option = item.partition(":")
        if option not in ("", "flip"):
            raise RecipeError(f"{schematic.name}: unknown option {option!r} on {name}")
        device = schematic.device(name)
        if device.kind != kind:
            raise RecipeError(f"{schematic.name}: {name} is not an {kind.upper()} device")
        outer, inner = (device.drain, device.source) if option == "flip" else (device.source, device.drain)
        if column is None:
            column = 1
        elif outer != right_net:
            column += 2
        for finger in range(device.fingers):
            left, right = (outer, inner) if finger % 2 == 0 else (inner, outer)
            fingers.append(Finger(name, column + 1, left, device.gate, right))
            column += 2
        right_net = fingers[-1].right_net
    return fingers
