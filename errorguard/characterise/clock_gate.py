"""An integrated clock gate: GCLK is CLK and the enable that a latch took while CLK was low."""

from dataclasses import dataclass
from pathlib import Path

from errorguard.characterise import ngspice, search, tables
from errorguard.characterise.latch import (CONSTRAINT_LOAD, CONSTRAINT_SLEWS, LIMIT, PUSH_OUT, SETTLE_NS, STEPS,
                                           SWEEP_STEP, _head, _pwl, _rail, _ramp, span)
from errorguard.characterise.tables import (LOADS, MIDDLE, SETTLED, SLEWS, START_NS, STEP_NS,
                                            CharacterisationError)

KINDS = (("setup", "setup_rising"), ("hold", "hold_rising"))
SENSE = "positive_unate"


def pins(cell):
    return cell.clock_gate["clock"], cell.clock_gate["enable"]


def pulses(kind, edge):
    """Whether GCLK must pulse in the high phase after a passing trial: the new enable for setup, the old one for
    hold."""
    return (edge == "rise") == (kind == "setup")


# leakage

def leakage_state(cell, enable_level, clock_level, stored):
    clock, enable = pins(cell)
    state = {clock: clock_level, enable: enable_level}
    return {**{pin: state[pin] for pin in cell.inputs}, **{output: stored * clock_level for output in cell.outputs}}


def held_leakage_deck(cell, corner, enable_level, stored):
    """The clock rises on a stored enable and the enable then moves, in a DC sweep that starts each point from the
    one before, so that the latch stays in its stored state."""
    clock, enable = pins(cell)
    lines = _head(cell, corner, f"leakage holding {stored} with {enable}={enable_level}")
    # abstol as in the latch's sweeps, whose default of 1 pA is as large as the leakage at tt
    lines += [".option abstol=1e-15", "Vsweep sweep 0 0",
              f"B{clock} {clock.lower()} 0 v={{vdd}}*max(0, min(1, v(sweep)))",
              f"B{enable} {enable.lower()} 0 v={{vdd}}*({stored} {'-' if enable_level < stored else '+'} "
              f"{abs(enable_level - stored)}*max(0, min(1, v(sweep) - 1)))",
              ".control", f"dc Vsweep 0 2 {SWEEP_STEP}", "let last = length(v(sweep)) - 1",
              "let leakage = -i(vvdd)[last]", "print leakage"]
    for output in cell.outputs:
        lines += [f"let level_{output.lower()} = v({output.lower()})[last]", f"print level_{output.lower()}"]
    return "\n".join(lines + [".endc", ".end", ""])


# the enable's capacitance

def enable_deck(cell, corner, clock_level):
    """With the clock held, the enable rises and falls at the middle transition, and GCLK must stay where it
    was."""
    clock, enable = pins(cell)
    ramp, window = tables._window(SLEWS[len(SLEWS) // 2], LOADS[len(LOADS) // 2], tables.settling(cell))
    first, second = START_NS, START_NS + ramp + window
    end = second + ramp + window
    lines = _head(cell, corner, f"{enable} with {clock}={clock_level}")
    edges = [(0, 0), (first, 0), (first + ramp, "{vdd}"), (second, "{vdd}"), (second + ramp, 0)]
    lines += [f"V{clock} {clock.lower()} 0 {_rail(clock_level)}", f"V{enable} {enable.lower()} 0 {_pwl(edges)}"]
    lines += [f"Cload_{output.lower()} {output.lower()} 0 {LOADS[len(LOADS) // 2]}p" for output in cell.outputs]
    lines.append(f".tran {STEP_NS}n {end + 5 * STEP_NS:.4f}n")
    for number, (start, stop) in enumerate(((first, second), (second, end)), 1):
        lines.append(f".meas tran input{number} integ i(v{enable.lower()}) from={start:.5f}n to={stop:.5f}n")
    for output in cell.outputs:
        name = output.lower()
        lines += [f".meas tran low_{name} min v({name}) from=0 to={end:.5f}n",
                  f".meas tran high_{name} max v({name}) from=0 to={end:.5f}n"]
    return "\n".join(lines + [".end", ""])


def enable_measures(cell):
    return ["input1", "input2"] + [f"{side}_{output.lower()}" for output in cell.outputs for side in ("low", "high")]


# setup and hold

def constraint_deck(cell, corner, kind, edge, enable_slew, clock_slew, gap):
    """One trial: the clock is low with the enable at its old level, the enable moves gap ns before (setup) or after
    (hold) the clock's rising middle, and the clock stays high to the end. Returns the deck, the measure names and
    the clock's middle."""
    clock, enable = pins(cell)
    enable_ramp, clock_ramp = _ramp(enable_slew), _ramp(clock_slew)
    # the enable's middle from the clock's, first and last over the search
    low, high = span(kind, enable_slew, clock_slew)
    first, last = (-high, -low) if kind == "setup" else (low, high)
    rising = START_NS + enable_ramp / 2 - first
    moved = rising - gap if kind == "setup" else rising + gap
    end = rising + last + enable_ramp / 2 + SETTLE_NS
    before = 0 if edge == "rise" else 1
    opening = [(0, 0), (rising - clock_ramp / 2, 0), (rising + clock_ramp / 2, "{vdd}")]
    moving = [(0, _rail(before)), (moved - enable_ramp / 2, _rail(before)),
              (moved + enable_ramp / 2, _rail(1 - before))]
    lines = _head(cell, corner, f"{kind} of {enable} {edge} to {clock} rise, {gap:.5f} ns")
    lines += [f"V{clock} {clock.lower()} 0 {_pwl(opening)}", f"V{enable} {enable.lower()} 0 {_pwl(moving)}"]
    names = []
    for output in cell.outputs:
        node, name = f"v({output.lower()})", output.lower()
        lines.append(f"Cload_{name} {name} 0 {CONSTRAINT_LOAD}p")
        if pulses(kind, edge):
            # judge follows the output and jumps high at the end, so that its last rise through the middle is
            # there to measure even where the output never gets there
            lines += [f"Bjudge_{name} judge_{name} 0 v=time < {end:.5f}n ? {node} : {{vdd}}",
                      f".meas tran cross_{name} when v(judge_{name})={MIDDLE * corner.vdd} rise=last"]
            names.append(f"cross_{name}")
        else:
            lines.append(f".meas tran peak_{name} max {node} from=0 to={end:.5f}n")
            names.append(f"peak_{name}")
        lines.append(f".meas tran final_{name} find {node} at={end:.5f}n")
        names.append(f"final_{name}")
    lines.append(f".tran {STEP_NS}n {end + 5 * STEP_NS:.5f}n")
    return "\n".join(lines + [".end", ""]), names, rising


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
        clock, enable = pins(self.cell)
        return (f"{self.cell.name} at {self.corner.name}: {self.kind} of {enable} {self.edge} to {clock} rise, "
                f"slews {CONSTRAINT_SLEWS[self.row]:g} and {CONSTRAINT_SLEWS[self.column]:g} ns")

    def run(self):
        """(the constraint in ns, the number of ngspice runs)."""
        enable_slew, clock_slew = CONSTRAINT_SLEWS[self.row], CONSTRAINT_SLEWS[self.column]
        low, high = span(self.kind, enable_slew, clock_slew)
        seen = {}

        def trial(gap):
            if gap not in seen:
                deck, names, rising = constraint_deck(self.cell, self.corner, self.kind, self.edge, enable_slew,
                                                      clock_slew, gap)
                result = ngspice.run(deck, Path(self.folder) / f"trial{len(seen)}", names)
                seen[gap] = (result, rising)
            return seen[gap]

        # the pulse with the enable far from the clock's edge, which a late pulse is measured against
        reference = None
        if pulses(self.kind, self.edge):
            result, rising = trial(high)
            reference = {output: result[f"cross_{output.lower()}"] * 1e9 - rising for output in self.cell.outputs}
        try:
            found = search.search(lambda gap: self.works(*trial(gap), reference), low, high, STEPS, unit="ns")
        except ValueError as error:
            raise CharacterisationError(f"{self.name}: {error}") from None
        if found.bound:
            raise CharacterisationError(f"{self.name}: {found}, so the search from {low:.3f} to {high:.3f} ns "
                                        f"gives no figure")
        return found.value, len(seen)

    def works(self, result, rising, reference):
        """A full pulse no more than PUSH_OUT later than the reference, or no pulse at all, on every output."""
        vdd = self.corner.vdd
        for output in self.cell.outputs:
            name = output.lower()
            if pulses(self.kind, self.edge):
                late = result[f"cross_{name}"] * 1e9 - rising > (1 + PUSH_OUT) * reference[output]
                if late or abs(result[f"final_{name}"] - vdd) > LIMIT * vdd:
                    return False
            elif max(abs(result[f"{measure}_{name}"]) for measure in ("peak", "final")) > LIMIT * vdd:
                return False
        return True


def searches(cell, corner, folder):
    return [Search(cell, corner, kind, edge, row, column, Path(folder) / f"{kind}_{edge}_{row}{column}")
            for kind, _ in KINDS for edge in ("rise", "fall")
            for row in range(len(CONSTRAINT_SLEWS)) for column in range(len(CONSTRAINT_SLEWS))]


# jobs and assembly

def jobs(cell, corner, folder):
    """(jobs, plan) of the clock's arcs with the enable high, the enable's capacitance with the clock at either
    level, and every leakage state."""
    clock, enable = pins(cell)
    found, plan = [], []
    measures = [f"{name}{number}" for number in (1, 2) for name in ("delay", "slew", "supply", "input", "final")]
    for output in cell.outputs:
        for row, slew in enumerate(SLEWS):
            for column, load in enumerate(LOADS):
                deck, edges, times = tables.arc_deck(cell, corner, clock, {enable: 1}, SENSE, output, slew, load)
                found.append((deck, Path(folder) / f"{clock}_{output}_{row}{column}", measures))
                plan.append(("arc", output, clock, SENSE, 0, row, column, edges, times))
    for clock_level in (0, 1):
        found.append((enable_deck(cell, corner, clock_level), Path(folder) / f"{enable}_{clock}{clock_level}",
                      enable_measures(cell)))
        plan.append(("enable", clock_level))
    for enable_level in (0, 1):
        found.append((tables.leakage_deck(cell, corner, {clock: 0, enable: enable_level}),
                      Path(folder) / f"leakage_open_{enable_level}", ["leakage"]))
        plan.append(("leakage", leakage_state(cell, enable_level, 0, enable_level)))
        for stored in (0, 1):
            found.append((held_leakage_deck(cell, corner, enable_level, stored),
                          Path(folder) / f"leakage_held_{enable_level}{stored}",
                          ["leakage"] + [f"level_{output.lower()}" for output in cell.outputs]))
            plan.append(("leakage", leakage_state(cell, enable_level, 1, stored)))
    return found, plan


def assemble(cell, corner, runs, constraints):
    """Timing of a clock gate from its runs (plan item, folder, measures) and its searched constraints,
    {(kind, edge, row, column): ns}."""
    clock, enable = pins(cell)
    vdd = corner.vdd
    for item, where, result in runs:
        if item[0] == "leakage":
            for output in cell.outputs:
                got = result.get(f"level_{output.lower()}")
                if got is not None and abs(got - item[1][output] * vdd) > SETTLED * vdd:
                    raise CharacterisationError(f"{where}: {output} is at {got:.3f} V, not holding {item[1][output]}")
    timing = tables._assemble(cell, corner, [run for run in runs if run[0][0] != "enable"])

    rising, falling = [], []
    for item, where, result in runs:
        if item[0] != "enable":
            continue
        for output in cell.outputs:
            name = output.lower()
            # The clock is held from the start, so with it high the latch holds whatever state the operating
            # point found, and the output must only keep it.
            low, high = result[f"low_{name}"], result[f"high_{name}"]
            if high - low > LIMIT * vdd or not item[1] and high > LIMIT * vdd:
                raise CharacterisationError(f"{where}: {output} went from {low:.3f} to {high:.3f} V while {clock} "
                                            f"was held at {item[1]}")
        rising.append(abs(result["input1"]))
        falling.append(abs(result["input2"]))
    if len(rising) != 2:
        raise CharacterisationError(f"{cell.name} at {corner.name}: {len(rising)} runs of {enable}, not 2")
    timing.capacitance[enable] = (tables.worst(rising) / vdd * 1e12, tables.worst(falling) / vdd * 1e12)

    for kind, timing_type in KINDS:
        tables_of = {edge: [[constraints[(kind, edge, row, column)] for column in range(len(CONSTRAINT_SLEWS))]
                            for row in range(len(CONSTRAINT_SLEWS))] for edge in ("rise", "fall")}
        timing.constraints.append(tables.Constraint(enable, clock, timing_type, tables_of["rise"], tables_of["fall"]))
    return timing
