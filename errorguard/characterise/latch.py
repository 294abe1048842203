"""A transparent-high latch: its arcs, setup and hold searches and the leakage of each stored state."""

from dataclasses import dataclass
from pathlib import Path

from errorguard.characterise import ngspice, search, tables
from errorguard.characterise.tables import (LOADS, MIDDLE, SETTLED, SLEW_HIGH, SLEW_LOW, SLEWS, START_NS, STEP_NS,
                                            CharacterisationError)

# index_1 of a constraint table is the data pin's transition, index_2 the enable's (ns)
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[2], SLEWS[4])
CONSTRAINT_LOAD = LOADS[0]
STEPS = 8
KINDS = (("setup", "setup_falling"), ("hold", "hold_falling"))

# A search runs from D's edge this far beyond the enable's ramp, where the closed latch no longer sees it, to this
# far ahead of it, which is the longest way from D to the storage nodes that we allow for.
SHORT_NS = 0.5
REACH_NS = 2.5
# after the last edge of a trial
SETTLE_NS = 2.0
# In the clock arc's deck, D moves this long after the enable has closed, and the enable opens as long after D.
GAP_NS = 1.0
# A held output moves by no more than this share of VDD, and a captured one ends within it.
LIMIT = 0.1
# A captured output may cross its middle this share later than it does with D far ahead.
PUSH_OUT = 0.1
SWEEP_STEP = 0.02


def pins(cell):
    return cell.latch["enable"], cell.latch["data_in"]


def inverted(cell, output):
    return cell.functions[output][0].strip() == "IQN"


def level(cell, output, stored):
    return int(bool(stored) != inverted(cell, output))


def _ramp(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.5f}n {volts}" for time, volts in points) + ")"


def _head(cell, corner, title):
    lines = [f"* {cell.name} {title}", ngspice.header(corner).rstrip(), f".include {cell.netlist}"]
    return lines + tables._instance(cell, {})


def _rail(value):
    return "{vdd}" if value else "0"


# transparent arcs and leakage

def data_sense(cell, output):
    return "negative_unate" if inverted(cell, output) else "positive_unate"


def leakage_state(cell, data, enable_level, stored):
    enable, data_pin = pins(cell)
    state = {data_pin: data, enable: enable_level}
    outputs = {output: level(cell, output, stored) for output in cell.outputs}
    return {**{pin: state[pin] for pin in cell.inputs}, **outputs}


def held_leakage_deck(cell, corner, data, stored):
    """The enable closes on a stored level and D then moves to data, in a DC sweep that starts each point from the
    one before, so that the operating point stays in the stored state."""
    enable, data_pin = pins(cell)
    lines = _head(cell, corner, f"leakage holding {stored} with {data_pin}={data}")
    # Each sweep point stops iterating within abstol, and the default 1 pA is as large as the leakage at tt. With it
    # the sweep gave 0.9 pA, holding 1 with D low, where an operating point of the same nodes gives 1.5 pA.
    lines += [".option abstol=1e-15", "Vsweep sweep 0 0",
              f"B{enable} {enable.lower()} 0 v={{vdd}}*max(0, min(1, 1 - v(sweep)))",
              f"B{data_pin} {data_pin.lower()} 0 v={{vdd}}*({stored} {'-' if data < stored else '+'} "
              f"{abs(data - stored)}*max(0, min(1, v(sweep) - 1)))",
              ".control", f"dc Vsweep 0 2 {SWEEP_STEP}", "let last = length(v(sweep)) - 1",
              "let leakage = -i(vvdd)[last]", "print leakage"]
    for output in cell.outputs:
        lines += [f"let level_{output.lower()} = v({output.lower()})[last]", f"print level_{output.lower()}"]
    return "\n".join(lines + [".endc", ".end", ""])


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

def span(kind, data_slew, clock_slew):
    """The search's range (ns): D's middle before the enable's falling middle for setup, after it for hold."""
    reach = (_ramp(data_slew) + _ramp(clock_slew)) / 2
    return (-(reach + SHORT_NS), reach + REACH_NS) if kind == "setup" else (-(reach + REACH_NS), reach + SHORT_NS)


def constraint_deck(cell, corner, kind, edge, data_slew, clock_slew, gap):
    """One trial: the enable is high with D at the level before its edge, the enable falls, and D moves gap ns
    before (setup) or after (hold) the enable's middle. Returns the deck, the measure names and D's middle."""
    enable, data = pins(cell)
    data_ramp, clock_ramp = _ramp(data_slew), _ramp(clock_slew)
    # D's middle from the enable's, first and last over the search
    low, high = span(kind, data_slew, clock_slew)
    first, last = (-high, -low) if kind == "setup" else (low, high)
    clock = START_NS + data_ramp / 2 - first
    moved = clock - gap if kind == "setup" else clock + gap
    end = clock + last + data_ramp / 2 + SETTLE_NS
    before = 0 if edge == "rise" else 1
    closing = [(0, "{vdd}"), (clock - clock_ramp / 2, "{vdd}"), (clock + clock_ramp / 2, 0)]
    moving = [(0, _rail(before)), (moved - data_ramp / 2, _rail(before)), (moved + data_ramp / 2, _rail(1 - before))]
    lines = _head(cell, corner, f"{kind} of {data} {edge} to {enable} fall, {gap:.5f} ns")
    lines += [f"V{enable} {enable.lower()} 0 {_pwl(closing)}", f"V{data} {data.lower()} 0 {_pwl(moving)}"]
    names = []
    for output in cell.outputs:
        node, name = f"v({output.lower()})", output.lower()
        lines.append(f"Cload_{name} {name} 0 {CONSTRAINT_LOAD}p")
        if kind == "setup":
            target = level(cell, output, 1 - before)
            # judge follows the output and jumps to the captured level at the end, so that its last crossing
            # is there to measure even where the output never gets there
            lines += [f"Bjudge_{name} judge_{name} 0 v=time < {end:.5f}n ? {node} : {_rail(target)}",
                      f".meas tran cross_{name} when v(judge_{name})={MIDDLE * corner.vdd} "
                      f"{'rise' if target else 'fall'}=last"]
            names.append(f"cross_{name}")
        else:
            held = level(cell, output, before)
            lines.append(f".meas tran peak_{name} {'min' if held else 'max'} {node} from=0 to={end:.5f}n")
            names.append(f"peak_{name}")
        lines.append(f".meas tran final_{name} find {node} at={end:.5f}n")
        names.append(f"final_{name}")
    lines.append(f".tran {STEP_NS}n {end + 5 * STEP_NS:.5f}n")
    return "\n".join(lines + [".end", ""]), names, moved


@dataclass
class Search:
    """One table point of a setup or hold table: a bisection of its own ngspice runs."""
    cell: tables.Cell
    corner: ngspice.Corner
    kind: str
    edge: str
    row: int
    column: int
    folder: Path

    @property
    def name(self):
        enable, data = pins(self.cell)
        return (f"{self.cell.name} at {self.corner.name}: {self.kind} of {data} {self.edge} to {enable} fall, "
                f"slews {CONSTRAINT_SLEWS[self.row]:g} and {CONSTRAINT_SLEWS[self.column]:g} ns")

    def run(self):
        """(the constraint in ns, the number of ngspice runs)."""
        data_slew, clock_slew = CONSTRAINT_SLEWS[self.row], CONSTRAINT_SLEWS[self.column]
        low, high = span(self.kind, data_slew, clock_slew)
        seen = {}

        def trial(gap):
            if gap not in seen:
                deck, names, moved = constraint_deck(self.cell, self.corner, self.kind, self.edge, data_slew,
                                                     clock_slew, gap)
                result = ngspice.run(deck, Path(self.folder) / f"trial{len(seen)}", names)
                seen[gap] = (result, moved)
            return seen[gap]

        # the delay with D far ahead, which a late output is measured against
        reference = None
        if self.kind == "setup":
            result, moved = trial(high)
            reference = {output: result[f"cross_{output.lower()}"] * 1e9 - moved for output in self.cell.outputs}
        try:
            found = search.search(lambda gap: self.works(*trial(gap), reference), low, high, STEPS, unit="ns")
        except ValueError as error:
            raise CharacterisationError(f"{self.name}: {error}") from None
        if found.bound:
            raise CharacterisationError(f"{self.name}: {found}, so the search from {low:.3f} to {high:.3f} ns "
                                        f"gives no figure")
        return found.value, len(seen)

    def works(self, result, moved, reference):
        vdd = self.corner.vdd
        before = 0 if self.edge == "rise" else 1
        for output in self.cell.outputs:
            name = output.lower()
            if self.kind == "setup":
                target = level(self.cell, output, 1 - before) * vdd
                late = result[f"cross_{name}"] * 1e9 - moved > (1 + PUSH_OUT) * reference[output]
                if late or abs(result[f"final_{name}"] - target) > LIMIT * vdd:
                    return False
            else:
                held = level(self.cell, output, before) * vdd
                if max(abs(result[f"{measure}_{name}"] - held) for measure in ("peak", "final")) > LIMIT * vdd:
                    return False
        return True


def searches(cell, corner, folder):
    return [Search(cell, corner, kind, edge, row, column,
                   Path(folder) / f"{kind}_{edge}_{row}{column}")
            for kind, _ in KINDS for edge in ("rise", "fall")
            for row in range(len(CONSTRAINT_SLEWS)) for column in range(len(CONSTRAINT_SLEWS))]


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
    for data_level in (0, 1):
        found.append((tables.leakage_deck(cell, corner, {data: data_level, enable: 1}),
                      Path(folder) / f"leakage_open_{data_level}", ["leakage"]))
        plan.append(("leakage", leakage_state(cell, data_level, 1, data_level)))
        for stored in (0, 1):
            found.append((held_leakage_deck(cell, corner, data_level, stored),
                          Path(folder) / f"leakage_held_{data_level}{stored}",
                          ["leakage"] + [f"level_{output.lower()}" for output in cell.outputs]))
            plan.append(("leakage", leakage_state(cell, data_level, 0, stored)))
    return found, plan


def assemble(cell, corner, runs, constraints):
    """Timing of a latch from its runs (plan item, folder, measures) and its searched constraints,
    {(kind, edge, row, column): ns}."""
    enable, data = pins(cell)
    for item, where, result in runs:
        if item[0] == "leakage":
            for output in cell.outputs:
                got = result.get(f"level_{output.lower()}")
                if got is not None and abs(got - item[1][output] * corner.vdd) > SETTLED * corner.vdd:
                    raise CharacterisationError(f"{where}: {output} is at {got:.3f} V, not holding {item[1][output]}")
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

    for kind, timing_type in KINDS:
        tables_of = {edge: [[constraints[(kind, edge, row, column)] for column in range(len(CONSTRAINT_SLEWS))]
                            for row in range(len(CONSTRAINT_SLEWS))] for edge in ("rise", "fall")}
        timing.constraints.append(tables.Constraint(data, enable, timing_type, tables_of["rise"], tables_of["fall"]))
    return timing
