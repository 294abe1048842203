"""A transparent-high latch: its arcs, setup and hold searches and the leakage of each stored state."""

from pathlib import Path

from errorguard.characterise import sequential, tables
from errorguard.characterise.sequential import _head, _pwl, _ramp
from errorguard.characterise.tables import (LOADS, MIDDLE, SETTLED, SLEW_HIGH, SLEW_LOW, SLEWS, START_NS, STEP_NS,
                                            CharacterisationError)

KINDS = (("setup", "setup_falling"), ("hold", "hold_falling"))
# the enable's edge that closes the latch
CLOSING = "fall"

# In the clock arc's deck, D moves this long after the enable has closed, and the enable opens as long after D.
GAP_NS = 1.0


def pins(cell):
    return cell.latch["enable"], cell.latch["data_in"]


def inverted(cell, output):
    return cell.functions[output][0].strip() == "IQN"


def level(cell, output, stored):
    return int(bool(stored) != inverted(cell, output))


# transparent arcs and leakage

def data_sense(cell, output):
    return "negative_unate" if inverted(cell, output) else "positive_unate"


def leakage_state(cell, data, enable_level, stored):
    enable, data_pin = pins(cell)
    state = {data_pin: data, enable: enable_level}
    outputs = {output: level(cell, output, stored) for output in cell.outputs}
    return {**{pin: state[pin] for pin in cell.inputs}, **outputs}


# the enable's arc

def clock_deck(cell, corner, output, slew, load):
    """The enable closes, D moves, and the enable opens and moves the output; then the same to the other level.
    Returns the deck and the times (opening, end) of both measured edges."""
    enable, data = pins(cell)
    ramp, window = tables._window(slew, load, tables.settling(cell))
    quick = _ramp(SLEWS[0])
    close1 = START_NS
    move1 = close1 + ramp + GAP_NS
    open1 = move1 + quick + GAP_NS
    end1 = open1 + ramp + window
    move2 = end1 + ramp + GAP_NS
    open2 = move2 + quick + GAP_NS
    end2 = open2 + ramp + window
    clock = [(0, "{vdd}"), (close1, "{vdd}"), (close1 + ramp, 0), (open1, 0), (open1 + ramp, "{vdd}"),
             (end1, "{vdd}"), (end1 + ramp, 0), (open2, 0), (open2 + ramp, "{vdd}")]
    moves = [(0, 0), (move1, 0), (move1 + quick, "{vdd}"), (move2, "{vdd}"), (move2 + quick, 0)]
    lines = _head(cell, corner, f"{enable} to {output}")
    lines += [f"V{enable} {enable.lower()} 0 {_pwl(clock)}", f"V{data} {data.lower()} 0 {_pwl(moves)}",
              f"Cload {output.lower()} 0 {load}p", f".tran {STEP_NS}n {end2 + 5 * STEP_NS:.4f}n"]
    node, source, half = f"v({output.lower()})", f"v({enable.lower()})", MIDDLE * corner.vdd
    for number, (stored, start, move, stop) in enumerate(((1, open1, move1, end1), (0, open2, move2, end2)), 1):
        edge = "rise" if level(cell, output, stored) else "fall"
        low, high = (SLEW_LOW, SLEW_HIGH) if edge == "rise" else (SLEW_HIGH, SLEW_LOW)
        closed = close1 if number == 1 else end1
        lines += [f".meas tran delay{number} trig {source} val={half} rise={number} targ {node} val={half} {edge}=1",
                  f".meas tran slew{number} trig {node} val={low * corner.vdd} {edge}=1 "
                  f"targ {node} val={high * corner.vdd} {edge}=1",
                  f".meas tran supply{number} integ i(vvdd) from={start:.5f}n to={stop:.5f}n",
                  f".meas tran input{number} integ i(v{enable.lower()}) from={start:.5f}n to={stop:.5f}n",
                  f".meas tran closing{number} integ i(v{enable.lower()}) from={closed:.5f}n to={move:.5f}n",
                  f".meas tran held{number} find {node} at={start:.5f}n",
                  f".meas tran final{number} find {node} at={stop:.5f}n"]
    return "\n".join(lines + [".end", ""]), ((open1, end1), (open2, end2))


CLOCK_MEASURES = [f"{name}{number}" for number in (1, 2)
                  for name in ("delay", "slew", "supply", "input", "closing", "held", "final")]


# setup and hold

class Search(sequential.Search):
    closing = CLOSING
    follows_related = False

    def pins(self):
        return pins(self.cell)

    def captures(self):
        return self.kind == "setup"

    def level(self, output):
        """The new D's level for setup, the old one's for hold."""
        before = 0 if self.edge == "rise" else 1
        return level(self.cell, output, 1 - before if self.kind == "setup" else before)


searches = Search.every


# jobs and assembly

def jobs(cell, corner, folder):
    """(jobs, plan) of the transparent arcs, the enable's arcs and every leakage state."""
    enable, data = pins(cell)
    found, plan = [], []
    measures = [f"{name}{number}" for number in (1, 2)
                for name in ("delay", "slew", "supply", "input", "final")]
    for output in cell.outputs:
        sense = data_sense(cell, output)
        for row, slew in enumerate(SLEWS):
            for column, load in enumerate(LOADS):
                deck, edges, times = tables.arc_deck(cell, corner, data, {enable: 1}, sense, output, slew, load)
                found.append((deck, Path(folder) / f"{data}_{output}_s0_{row}{column}", measures))
                plan.append(("arc", output, data, sense, 0, row, column, edges, times))
                deck, times = clock_deck(cell, corner, output, slew, load)
                found.append((deck, Path(folder) / f"{enable}_{output}_{row}{column}", CLOCK_MEASURES))
                plan.append(("clock", output, enable, row, column, times))
    leakage, states = sequential.leakage_jobs(cell, corner, folder, enable, data, CLOSING, leakage_state)
    return found + leakage, plan + states


def assemble(cell, corner, runs, constraints):
    """Timing of a latch from its runs (plan item, folder, measures) and its searched constraints,
    {(kind, edge, row, column): ns}."""
    enable, data = pins(cell)
    sequential.check_held(cell, corner, runs)
    timing = tables._assemble(cell, corner, [run for run in runs if run[0][0] != "clock"])
    _, leakage_current = tables.leakage_currents(cell, corner, runs)

    entries, rising, closing = {}, [], []
    for item, where, result in runs:
        if item[0] != "clock":
            continue
        _, output, _, row, column, times = item
        load = LOADS[column]
        for number, (stored, (start, stop)) in enumerate(zip((1, 0), times), 1):
            target = level(cell, output, stored)
            for name, want in ((f"held{number}", 1 - target), (f"final{number}", target)):
                if abs(result[name] - want * corner.vdd) > SETTLED * corner.vdd:
                    moment = "before the enable opens" if name.startswith("held") else f"at {stop:.3f} ns"
                    raise CharacterisationError(f"{where}: {output} is at {result[name]:.3f} V {moment}, "
                                                f"not at {want}")
            drawn = tables.energy(cell, corner, result, number, start, stop, leakage_current)
            if target:
                drawn -= load * corner.vdd ** 2
            edge = "rise" if target else "fall"
            entries[(output, row, column, edge)] = (result[f"delay{number}"] * 1e9, result[f"slew{number}"] * 1e9,
                                                    drawn)
        if (row, column) == (len(SLEWS) // 2, len(LOADS) // 2):
            rising += [abs(result["input1"]), abs(result["input2"])]
            closing += [abs(result["closing1"]), abs(result["closing2"])]
    for output in cell.outputs:
        arc = tables.Arc(enable, output, "non_unate", "rising_edge")
        for edge, delay_name, slew_name, power_name in (("rise", "cell_rise", "rise_transition", "rise_power"),
                                                       ("fall", "cell_fall", "fall_transition", "fall_power")):
            grid = [[entries[(output, row, column, edge)] for column in range(len(LOADS))]
                    for row in range(len(SLEWS))]
            for position, name in enumerate((delay_name, slew_name, power_name)):
                setattr(arc, name, [[point[position] for point in line] for line in grid])
        timing.arcs.append(arc)
    timing.capacitance[enable] = (tables.worst(rising) / corner.vdd * 1e12, tables.worst(closing) / corner.vdd * 1e12)

    timing.constraints += sequential.constraint_tables(enable, data, KINDS, constraints)
    return timing
