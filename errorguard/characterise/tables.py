"""NLDM tables, pin capacitance, leakage and internal energy from ngspice on the extracted netlists."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from errorguard.characterise import logic, ngspice
from errorguard.place import RecipeError, check_function, read_recipe
from errorguard.schematic import read as read_schematic

ROOT = ngspice.ROOT

# index_1 is the input transition (ns, 20 to 80 %), index_2 the output load (pF)
SLEWS = (0.02, 0.07, 0.25, 0.8, 2.5)
LOADS = (0.001, 0.004, 0.015, 0.05, 0.2)
SLEW_LOW, SLEW_HIGH, MIDDLE = 0.2, 0.8, 0.5
STEP_NS = 0.01
START_NS = 0.2
SETTLED = 0.01
SUPPLIES = {"VDD": "vdd", "VSS": "0"}


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    functions: dict
    area: float
    netlist: Path


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    cell_rise: list = field(default_factory=list)
    cell_fall: list = field(default_factory=list)
    rise_transition: list = field(default_factory=list)
    fall_transition: list = field(default_factory=list)
    rise_power: list = field(default_factory=list)
    fall_power: list = field(default_factory=list)


@dataclass
class Timing:
    cell: Cell
    corner: ngspice.Corner
    arcs: list
    capacitance: dict      # pin: (rise, fall) in pF
    leakage: list          # (state, power in pW)


def describe(name, cells=ROOT / "cells", extracted=ROOT / "build" / "extracted", lef=ROOT / "build" / "lef"):
    schematic = read_schematic(Path(cells) / f"{name}.spice")
    recipe = read_recipe(Path(cells) / f"{name}.py")
    inputs = tuple(port for port in schematic.ports if schematic.directions[port] == "INPUT")
    outputs = tuple(port for port in schematic.ports if schematic.directions[port] == "OUTPUT")
    try:
        check_function(recipe, schematic)
    except RecipeError as error:
        raise CharacterisationError(f"{name}: {error}") from None
    functions = {output: (text, logic.parse(text)) for output, text in recipe.function.items()}
    if set(functions) != set(outputs):
        raise CharacterisationError(f"{name}: no function for {', '.join(sorted(set(outputs) - set(functions)))}")
    netlist = Path(extracted) / f"{name}.spice"
    if not netlist.exists():
        raise CharacterisationError(f"{netlist}: no extracted netlist (run signoff extract first)")
    return Cell(name, schematic.ports, inputs, outputs, functions, lef_area(Path(lef) / f"{name}.lef"), netlist)


def lef_area(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacterisationError(f"{path}: cannot read the LEF ({error.strerror})") from error
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise CharacterisationError(f"{path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def worst(values):
    """The slowest of several side states, whatever their order."""
    values = list(values)
    if not values:
        raise CharacterisationError("no value to take the worst of")
    return max(values)


# decks

def _instance(cell, levels):
    nodes = [SUPPLIES.get(port, port.lower()) for port in cell.ports]
    lines = [f"X1 {' '.join(nodes)} {cell.name}", "Vvdd vdd 0 {vdd}"]
    lines += [f"V{port} {port.lower()} 0 {'{vdd}' if level else 0}" for port, level in levels.items()]
    return lines


def _window(slew, load):
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    return ramp, 1.0 + 2 * ramp + 80.0 * load


def arc_deck(cell, corner, pin, state, sense, output, slew, load):
    """Input rises then falls, each edge followed by its window; both output edges are measured."""
    vdd = corner.vdd
    ramp, window = _window(slew, load)
    first, second = START_NS, START_NS + ramp + window
    end = second + ramp + window
    edges = ("fall", "rise") if sense == "negative_unate" else ("rise", "fall")
    lines = [f"* {cell.name} {pin} to {output}", ngspice.header(corner).rstrip(), f".include {cell.netlist}"]
    lines += _instance(cell, state)
    lines.append(f"V{pin} {pin.lower()} 0 pwl(0 0 {first}n 0 {first + ramp}n {{vdd}} {second}n {{vdd}} "
                 f"{second + ramp}n 0)")
    lines += [f"Cload {output.lower()} 0 {load}p", f".tran {STEP_NS}n {end + 5 * STEP_NS:.4f}n"]
    node, source = f"v({output.lower()})", f"v({pin.lower()})"
    for number, (edge, start, stop, input_edge) in enumerate(((edges[0], first, second, "rise"),
                                                              (edges[1], second, end, "fall")), 1):
        low, high = ((SLEW_LOW, SLEW_HIGH) if edge == "rise" else (SLEW_HIGH, SLEW_LOW))
        lines += [f".meas tran delay{number} trig {source} val={MIDDLE * vdd} {input_edge}=1 "
                  f"targ {node} val={MIDDLE * vdd} {edge}=1",
                  f".meas tran slew{number} trig {node} val={low * vdd} {edge}=1 targ {node} val={high * vdd} {edge}=1",
                  f".meas tran supply{number} integ i(vvdd) from={start}n to={stop}n",
                  f".meas tran input{number} integ i(v{pin.lower()}) from={start}n to={stop}n",
                  f".meas tran final{number} find {node} at={stop}n"]
    return "\n".join(lines + [".end", ""]), edges, (first, second, end)


def leakage_deck(cell, corner, state):
    lines = [f"* {cell.name} leakage", ngspice.header(corner).rstrip(), f".include {cell.netlist}"]
    lines += _instance(cell, state)
    lines += [".control", "op", "let leakage = -i(vvdd)", "print leakage", ".endc", ".end", ""]
    return "\n".join(lines)


# characterisation

def _jobs(cell, corner, folder):
    jobs, plan = [], []
    for output in cell.outputs:
        function = cell.functions[output][1]
        for pin in cell.inputs:
            states = logic.side_states(function, cell.inputs, pin)
            senses = {sense for _, sense in states}
            if not states:
                continue
            if len(senses) > 1:
                raise CharacterisationError(f"{cell.name}: {pin} to {output} is not unate; not characterised yet")
            for number, (state, sense) in enumerate(states):
                for row, slew in enumerate(SLEWS):
                    for column, load in enumerate(LOADS):
                        deck, edges, times = arc_deck(cell, corner, pin, state, sense, output, slew, load)
                        where = Path(folder) / f"{pin}_{output}_s{number}_{row}{column}"
                        jobs.append((deck, where, ["delay1", "slew1", "supply1", "input1", "final1",
                                                   "delay2", "slew2", "supply2", "input2", "final2"]))
                        plan.append(("arc", output, pin, sense, number, row, column, edges, times))
    for number, state in enumerate(logic.vectors(list(cell.inputs))):
        jobs.append((leakage_deck(cell, corner, state), Path(folder) / f"leakage_{number}", ["leakage"]))
        plan.append(("leakage", state))
    return jobs, plan


def characterise(cells, corners, folder=ROOT / "build" / "char"):
    """Timing of every cell at every corner, and the number of runs, all on one worker pool."""
    jobs, plans = [], []
    for corner in corners:
        for cell in cells:
            cell_jobs, plan = _jobs(cell, corner, Path(folder) / corner.name / cell.name)
            jobs += cell_jobs
            plans += [(corner, cell, item, job[1]) for item, job in zip(plan, cell_jobs)]
    results = ngspice.run_all(jobs)
    runs = {}
    for (corner, cell, item, where), result in zip(plans, results):
        runs.setdefault((corner.name, cell.name), []).append((item, where, result))
    timings = [_assemble(cell, corner, runs.get((corner.name, cell.name), []))
               for corner in corners for cell in cells]
    return timings, len(jobs)


def _assemble(cell, corner, runs):
    vdd = corner.vdd
    leakage = [(item[1], result["leakage"]) for item, _, result in runs if item[0] == "leakage"]
    for state, current in leakage:
        if current < 0:
            raise CharacterisationError(f"{cell.name} at {corner.name}: negative leakage {current:g} A "
                                        f"with {state}")
    leakage_current = sum(current for _, current in leakage) / len(leakage) if leakage else 0.0

    arcs, entries, capacitance = {}, {}, {}
    for item, where, result in runs:
        if item[0] != "arc":
            continue
        _, output, pin, sense, _, row, column, edges, (first, second, end) = item
        load = LOADS[column]
        for number, (edge, start, stop) in enumerate(((edges[0], first, second), (edges[1], second, end)), 1):
            target = vdd if edge == "rise" else 0.0
            if abs(result[f"final{number}"] - target) > SETTLED * vdd:
                raise CharacterisationError(f"{where}: {output} has not settled at {stop} ns")
            energy = -vdd * result[f"supply{number}"] - leakage_current * vdd * (stop - start) * 1e-9
            if edge == "rise":
                energy -= load * 1e-12 * vdd * vdd
            key = (output, pin, row, column, edge)
            entries.setdefault(key, []).append((result[f"delay{number}"] * 1e9, result[f"slew{number}"] * 1e9,
                                                energy * 1e12))
        arcs.setdefault((output, pin), Arc(pin, output, sense))
        if (row, column) == (len(SLEWS) // 2, len(LOADS) // 2):
            rise, fall = abs(result["input1"]) / vdd * 1e12, abs(result["input2"]) / vdd * 1e12
            old = capacitance.get(pin, (0.0, 0.0))
            capacitance[pin] = (worst([old[0], rise]), worst([old[1], fall]))

    for (output, pin), arc in arcs.items():
        for edge, delay_name, slew_name, power_name in (("rise", "cell_rise", "rise_transition", "rise_power"),
                                                       ("fall", "cell_fall", "fall_transition", "fall_power")):
            grid = [[entries[(output, pin, row, column, edge)] for column in range(len(LOADS))]
                    for row in range(len(SLEWS))]
            setattr(arc, delay_name, [[worst(value[0] for value in point) for point in line] for line in grid])
            setattr(arc, slew_name, [[worst(value[1] for value in point) for point in line] for line in grid])
            setattr(arc, power_name, [[worst(value[2] for value in point) for point in line] for line in grid])
    for pin in cell.inputs:
        capacitance.setdefault(pin, None)
    return Timing(cell, corner, list(arcs.values()), capacitance,
                  [(state, current * vdd * 1e12) for state, current in leakage])
