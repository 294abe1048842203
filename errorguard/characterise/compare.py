"""Our cells beside the kit's at one table point: python -m errorguard.characterise.compare."""

import argparse
import bisect
import os
import re
import sys
from pathlib import Path

from errorguard.characterise.ngspice import ROOT

PAIRS = (("eghv_inv_1", "sg13g2_inv_1", "A"),)
KIT_LIBRARY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SLEW_NS, LOAD_PF = 0.1, 0.01


class CompareError(ValueError):
    pass


def _block(text, head, where):
    """The braced block that follows head, such as 'cell (sg13g2_inv_1)'."""
    start = text.find(head)
    if start < 0:
        raise CompareError(f"{where}: no {head}")
    depth, position = 0, text.index("{", start)
    for index in range(position, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[position + 1:index]
    raise CompareError(f"{where}: {head} is not closed")


def _numbers(text, where):
    try:
        return [float(word) for word in re.split(r"[,\s\\]+", text.replace('"', " ").strip()) if word]
    except ValueError as error:
        raise CompareError(f"{where}: garbled numbers ({error})") from error


def _attribute(text, name, where):
    match = re.search(rf"(?<![\w]){name}\s*:\s*([-0-9.eE+]+)\s*;", text)
    if not match:
        raise CompareError(f"{where}: no {name}")
    return float(match.group(1))


def table(cell_text, name, where):
    block = _block(cell_text, f"{name} (", where)
    index_1 = _numbers(re.search(r"index_1\s*\(([^)]*)\)", block).group(1), where)
    index_2 = _numbers(re.search(r"index_2\s*\(([^)]*)\)", block).group(1), where)
    values = _numbers(re.search(r"values\s*\(([^)]*)\)", block).group(1), where)
    if len(values) != len(index_1) * len(index_2):
        raise CompareError(f"{where}: {name} has {len(values)} values for {len(index_1)} by {len(index_2)}")
    rows = [values[row * len(index_2):(row + 1) * len(index_2)] for row in range(len(index_1))]
    return index_1, index_2, rows


def interpolate(index_1, index_2, rows, x, y):
    """Bilinear within the table; a point outside it is refused rather than extrapolated."""
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise CompareError(f"({x}, {y}) lies outside the table")
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def figures(path, cell, pin):
    text = Path(path).read_text()
    where = f"{path}: {cell}"
    body = _block(text, f"cell ({cell})", where)
    library = _block(text, "library (", str(path))
    point = {name: interpolate(*table(body, name, where), SLEW_NS, LOAD_PF)
             for name in ("cell_rise", "cell_fall", "rise_power", "fall_power")}
    return {"voltage": _attribute(library, "nom_voltage", str(path)),
            "area_um2": _attribute(body, "area", where),
            "delay_rise_ps": point["cell_rise"] * 1e3, "delay_fall_ps": point["cell_fall"] * 1e3,
            "energy_fj": (point["rise_power"] + point["fall_power"]) * 1e3,
            "input_ff": _attribute(_block(body, f"pin ({pin})", where), "capacitance", where) * 1e3,
            "leakage_pw": _attribute(body, "cell_leakage_power", where)}


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / KIT_LIBRARY
    if not path.exists():
        raise CompareError(f"{path}: not found")
    return path


ROWS = (("supply (V)", "voltage", "{:.2f}"), ("area (um2)", "area_um2", "{:.2f}"),
        ("delay, Y rising (ps)", "delay_rise_ps", "{:.0f}"), ("delay, Y falling (ps)", "delay_fall_ps", "{:.0f}"),
        ("internal energy, rise plus fall (fJ)", "energy_fj", "{:.1f}"), ("input capacitance (fF)", "input_ff", "{:.2f}"),
        ("leakage, mean of states (pW)", "leakage_pw", "{:.3g}"))


def report(ours, kit):
    lines = []
    for cell, kit_cell, pin in PAIRS:
        mine, theirs = figures(ours, cell, pin), figures(kit, kit_cell, pin)
        width = max(len(label) for label, _, _ in ROWS)
        rule = f"{'=' * width} {'=' * 12} {'=' * 12}"
        lines += [rule, f"{'figure'.ljust(width)} {cell:<12} {kit_cell:<12}", rule]
        lines += [f"{label.ljust(width)} {form.format(mine[key]):<12} {form.format(theirs[key]):<12}"
                  for label, key, form in ROWS]
        lines += [rule, ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ours", default=ROOT / "lib" / "eghv_tt.lib", type=Path)
    args = parser.parse_args(argv)
    try:
        print(f"Table point: input transition {SLEW_NS} ns, load {LOAD_PF * 1e3:g} fF.\n")
        print(report(args.ours, kit_library()))
    except (OSError, CompareError, AttributeError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
