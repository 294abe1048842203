"""NLDM tables, pin capacitance, leakage and internal energy from ngspice on the extracted netlists."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from errorguard.characterise import logic, ngspice
from errorguard.place import RecipeError, check_function, read_recipe
from errorguard.schematic import read as read_schematic

ROOT = ngspice.ROOT

# index_1 is the input transition (ns, 20 to 80 % of the input's own swing), index_2 the output load (pF)
SLEWS = (0.02, 0.07, 0.25, 0.8, 2.5)
LOADS = (0.001, 0.004, 0.015, 0.05, 0.2)
SLEW_LOW, SLEW_HIGH, MIDDLE = 0.2, 0.8, 0.5
STEP_NS = 0.01
START_NS = 0.2
SETTLED = 0.01
WINDOW_NS = 1.0
# A level shifter's diode-fed virtual supply leaves its output stage's gate a threshold short of VDD, so a falling
# X creeps through its last 1 % and takes over 1 ns at ss. A cell with a pin on another supply waits longer.
SHIFTER_WINDOW_NS = 3.0
# A latch writes its storage nodes through transmission gates against the interlock's keepers, so a falling Q of
# eghv_dlhq_1 takes 1.8 ns at ss at the fastest slew and lightest load, and is within 1 % of VSS 2.2 ns after D.
LATCH_WINDOW_NS = 4.0
SUPPLIES = {"VDD": "vdd", "VSS": "0"}
FLIPPED = {"rise": "fall", "fall": "rise"}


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
    supply: dict = field(default_factory=dict)     # pin: the supply port that it swings to, other than VDD
    rails: tuple = ()                              # supply ports other than VDD and VSS
    latch: dict = field(default_factory=dict)      # enable and data_in of a latch
    clock_gate: dict = field(default_factory=dict)  # clock and enable of a clock gate


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    timing_type: str = "combinational"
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
    leakage: list          # (state, {supply port: power in pW})
    constraints: list = field(default_factory=list)


@dataclass
class Constraint:
    pin: str
    related: str
    timing_type: str       # setup_falling or hold_falling
    rise_constraint: list  # ns, index_1 the pin's transition and index_2 the related pin's
    fall_constraint: list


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
    rails = tuple(port for port in schematic.ports
                  if schematic.directions[port] == "INOUT" and port not in SUPPLIES)
    netlist = Path(extracted) / f"{name}.spice"
    if not netlist.exists():
        raise CharacterisationError(f"{netlist}: no extracted netlist (run signoff extract first)")
    return Cell(name, schematic.ports, inputs, outputs, functions, lef_area(Path(lef) / f"{name}.lef"), netlist,
                dict(recipe.supply), rails, dict(recipe.latch), dict(recipe.clock_gate))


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


# supplies and levels

def supply(cell, pin):
    return cell.supply.get(pin, "VDD")


def voltage(corner, port):
    """A supply port's level at a corner: VDD is the corner's own, any other is the corner's parameter of that
    name in lower case, which the deck header also sets."""
    if port == "VDD":
        return corner.vdd
    try:
        return float(corner.params[port.lower()])
    except KeyError:
        raise CharacterisationError(f"corner {corner.name} sets no {port.lower()} for {port}") from None
    except (TypeError, ValueError):
        raise CharacterisationError(f"corner {corner.name}: {port.lower()} is not a number") from None


def _named(stem, port):
    return stem if port == "VDD" else f"{stem}_{port.lower()}"


# decks

def _instance(cell, levels):
    nodes = [SUPPLIES.get(port, port.lower()) for port in cell.ports]
    lines = [f"X1 {' '.join(nodes)} {cell.name}", "Vvdd vdd 0 {vdd}"]
    lines += [f"V{rail.lower()} {rail.lower()} 0 {{{rail.lower()}}}" for rail in cell.rails]
    lines += [f"V{port} {port.lower()} 0 {'{' + supply(cell, port).lower() + '}' if level else 0}"
              for port, level in levels.items()]
    return lines


def settling(cell):
    return SHIFTER_WINDOW_NS if cell.supply else LATCH_WINDOW_NS if cell.latch else WINDOW_NS


def other_edge(sense, edge):
    """The output's edge for an input edge, or the input's for an output edge."""
    return FLIPPED[edge] if sense == "negative_unate" else edge


def _window(slew, load, settle=WINDOW_NS):
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    return ramp, settle + 2 * ramp + 80.0 * load


def arc_deck(cell, corner, pin, state, sense, output, slew, load, inputs=("rise", "fall")):
    """The input's edges in one run, in the order of inputs, each followed by its window and the first starting
    from the operating point; every output edge is measured, each pin's levels taken from its own supply."""
    swing, output_swing = voltage(corner, supply(cell, pin)), voltage(corner, supply(cell, output))
    level = "{" + supply(cell, pin).lower() + "}"
    ramp, window = _window(slew, load, settling(cell))
    times = [START_NS]
    for _ in inputs:
        times.append(times[-1] + ramp + window)
    edges = tuple(other_edge(sense, edge) for edge in inputs)
    lines = [f"* {cell.name} {pin} to {output}", ngspice.header(corner).rstrip(), f".include {cell.netlist}"]
    lines += _instance(cell, state)
    held = "0" if inputs[0] == "rise" else level
    points = [f"0 {held}"]
    for input_edge, start in zip(inputs, times):
        points += [f"{start}n {held}", f"{start + ramp}n {level if input_edge == 'rise' else 0}"]
        held = level if input_edge == "rise" else "0"
    lines.append(f"V{pin} {pin.lower()} 0 pwl({' '.join(points)})")
    lines += [f"Cload {output.lower()} 0 {load}p", f".tran {STEP_NS}n {times[-1] + 5 * STEP_NS:.4f}n"]
    node, source = f"v({output.lower()})", f"v({pin.lower()})"
    for number, (edge, start, stop, input_edge) in enumerate(zip(edges, times, times[1:], inputs), 1):
        low, high = ((SLEW_LOW, SLEW_HIGH) if edge == "rise" else (SLEW_HIGH, SLEW_LOW))
        lines += [f".meas tran delay{number} trig {source} val={MIDDLE * swing} {input_edge}=1 "
                  f"targ {node} val={MIDDLE * output_swing} {edge}=1",
                  f".meas tran slew{number} trig {node} val={low * output_swing} {edge}=1 "
                  f"targ {node} val={high * output_swing} {edge}=1",
                  f".meas tran supply{number} integ i(vvdd) from={start}n to={stop}n"]
        lines += [f".meas tran {_named(f'supply{number}', rail)} integ i(v{rail.lower()}) from={start}n to={stop}n"
                  for rail in cell.rails]
        lines += [f".meas tran input{number} integ i(v{pin.lower()}) from={start}n to={stop}n",
                  f".meas tran final{number} find {node} at={stop}n"]
    return "\n".join(lines + [".end", ""]), edges, tuple(times)


def leakage_deck(cell, corner, state):
    lines = [f"* {cell.name} leakage", ngspice.header(corner).rstrip(), f".include {cell.netlist}"]
    lines += _instance(cell, state)
    lines += [".control", "op"]
    for port in ("VDD",) + cell.rails:
        lines += [f"let {_named('leakage', port)} = -i(v{port.lower()})", f"print {_named('leakage', port)}"]
    return "\n".join(lines + [".endc", ".end", ""])


# characterisation

def _jobs(cell, corner, folder):
    supplies = ("VDD",) + cell.rails
    # every supply has a level at this corner
    for port in supplies + tuple(cell.supply.values()):
        voltage(corner, port)
    measures = ["delay1", "slew1", *(_named("supply1", port) for port in supplies), "input1", "final1"]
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
                        # Each input edge gets a run of its own from the operating point, because the shifter's
                        # NLL creeps up for milliseconds after X rises, and a fall 3 ns later is 12 % faster.
                        for edge in ("rise", "fall"):
                            deck, edges, times = arc_deck(cell, corner, pin, state, sense, output, slew, load,
                                                          (edge,))
                            where = Path(folder) / f"{pin}_{output}_s{number}_{row}{column}_{edge}"
                            jobs.append((deck, where, measures))
                            plan.append(("arc", output, pin, sense, number, row, column, edges, times))
    for number, state in enumerate(logic.vectors(list(cell.inputs))):
        jobs.append((leakage_deck(cell, corner, state), Path(folder) / f"leakage_{number}",
                     [_named("leakage", port) for port in supplies]))
        plan.append(("leakage", state))
    return jobs, plan


def leakage_currents(cell, corner, runs):
    """(state, {supply port: current}) of every leakage run, and the mean current of each supply."""
    supplies = ("VDD",) + cell.rails
    leakage = [(item[1], {port: result[_named("leakage", port)] for port in supplies})
               for item, _, result in runs if item[0] == "leakage"]
    for state, currents in leakage:
        for port, current in currents.items():
            if current < 0:
                raise CharacterisationError(f"{cell.name} at {corner.name}: negative leakage {current:g} A "
                                            f"from {port} with {state}")
    return leakage, {port: sum(currents[port] for _, currents in leakage) / len(leakage) if leakage else 0.0
                     for port in supplies}


def energy(cell, corner, result, number, start, stop, leakage_current):
    """pJ drawn from the supplies over one edge's window, less leakage."""
    supplies = ("VDD",) + cell.rails
    return 1e12 * sum(-voltage(corner, port) * result[_named(f"supply{number}", port)]
                      - leakage_current[port] * voltage(corner, port) * (stop - start) * 1e-9 for port in supplies)


def _assemble(cell, corner, runs):
    supplies = ("VDD",) + cell.rails
    levels = {port: voltage(corner, port) for port in supplies}
    leakage, leakage_current = leakage_currents(cell, corner, runs)

    arcs, entries, capacitance = {}, {}, {}
    for item, where, result in runs:
        if item[0] != "arc":
            continue
        _, output, pin, sense, _, row, column, edges, times = item
        load = LOADS[column]
        swing, output_swing = voltage(corner, supply(cell, pin)), voltage(corner, supply(cell, output))
        for number, (edge, start, stop) in enumerate(zip(edges, times, times[1:]), 1):
            target = output_swing if edge == "rise" else 0.0
            if abs(result[f"final{number}"] - target) > SETTLED * output_swing:
                raise CharacterisationError(f"{where}: {output} has not settled at {stop} ns")
            drawn = energy(cell, corner, result, number, start, stop, leakage_current)
            if edge == "rise":
                drawn -= load * output_swing * output_swing
            key = (output, pin, row, column, edge)
            entries.setdefault(key, []).append((result[f"delay{number}"] * 1e9, result[f"slew{number}"] * 1e9, drawn))
        arcs.setdefault((output, pin), Arc(pin, output, sense))
        if (row, column) == (len(SLEWS) // 2, len(LOADS) // 2):
            for number, edge in enumerate(edges, 1):
                charged = abs(result[f"input{number}"]) / swing * 1e12
                rise, fall = capacitance.get(pin, (0.0, 0.0))
                if other_edge(sense, edge) == "rise":
                    capacitance[pin] = (worst([rise, charged]), fall)
                else:
                    capacitance[pin] = (rise, worst([fall, charged]))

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
                  [(state, {port: current * levels[port] * 1e12 for port, current in currents.items()})
                   for state, currents in leakage])
