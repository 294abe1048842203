"""An integrated clock gate: GCLK is CLK and the enable that a latch took while CLK was low."""

from pathlib import Path

from errorguard.characterise import sequential, tables
from errorguard.characterise.sequential import LIMIT, _head, _pwl, _rail
from errorguard.characterise.tables import LOADS, SLEWS, START_NS, STEP_NS, CharacterisationError

KINDS = (("setup", "setup_rising"), ("hold", "hold_rising"))
# the clock's edge that closes the latch
CLOSING = "rise"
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

class Search(sequential.Search):
    """A passing trial leaves the latch holding the new enable for setup and the old one for hold, and with a high
    enable GCLK pulses from CLK's middle."""
    closing = CLOSING
    follows_related = True

    def pins(self):
        return pins(self.cell)

    def captures(self):
        return pulses(self.kind, self.edge)

    def level(self, output):
        return int(self.captures())


searches = Search.every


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
    leakage, states = sequential.leakage_jobs(cell, corner, folder, clock, enable, CLOSING, leakage_state)
    return found + leakage, plan + states


def assemble(cell, corner, runs, constraints):
    """Timing of a clock gate from its runs (plan item, folder, measures) and its searched constraints,
    {(kind, edge, row, column): ns}."""
    clock, enable = pins(cell)
    vdd = corner.vdd
    sequential.check_held(cell, corner, runs)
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

    timing.constraints += sequential.constraint_tables(clock, enable, KINDS, constraints)
    return timing
