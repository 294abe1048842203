"""What a latch and a clock gate share: the setup and hold searches, their tables and the held leakage states."""

from dataclasses import dataclass
from pathlib import Path

from errorguard.characterise import ngspice, search, tables
from errorguard.characterise.tables import (LOADS, MIDDLE, SETTLED, SLEW_HIGH, SLEW_LOW, SLEWS, START_NS, STEP_NS,
                                            CharacterisationError)

# index_1 of a constraint table is the constrained pin's transition, index_2 the related pin's (ns)
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[2], SLEWS[4])
CONSTRAINT_LOAD = LOADS[0]
STEPS = 8

# A search runs from the constrained pin's edge this far beyond the related pin's ramp, where the closed latch no
# longer sees it, to this far ahead of it, which is the longest way from that pin to the storage nodes that we allow
# for.
SHORT_NS = 0.5
REACH_NS = 2.5
# after the last edge of a trial
SETTLE_NS = 2.0
# A held output moves by no more than this share of VDD, and a captured one ends within it.
LIMIT = 0.1
# A captured output may cross its middle this share later than it does with the constrained pin far ahead.
PUSH_OUT = 0.1
SWEEP_STEP = 0.02


def _ramp(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.5f}n {volts}" for time, volts in points) + ")"


def _head(cell, corner, title):
    lines = [f"* {cell.name} {title}", ngspice.header(corner).rstrip(), f".include {cell.netlist}"]
    return lines + tables._instance(cell, {})


def _rail(value):
    return "{vdd}" if value else "0"


# held leakage

def held_leakage_deck(cell, corner, related, constrained, closing, level, stored):
    """The related pin's closing edge (rise or fall) closes the latch on a stored level and the constrained pin then
    moves to level, in a DC sweep that starts each point from the one before, so that the operating point stays in
    the stored state."""
    lines = _head(cell, corner, f"leakage holding {stored} with {constrained}={level}")
    # Each sweep point stops iterating within abstol, and the default 1 pA is as large as the leakage at tt. With it
    # the latch's sweep gave 0.9 pA, holding 1 with D low, where an operating point of the same nodes gives 1.5 pA.
    lines += [".option abstol=1e-15", "Vsweep sweep 0 0",
              f"B{related} {related.lower()} 0 v={{vdd}}*max(0, min(1, {'1 - ' if closing == 'fall' else ''}"
              f"v(sweep)))",
              f"B{constrained} {constrained.lower()} 0 v={{vdd}}*({stored} {'-' if level < stored else '+'} "
              f"{abs(level - stored)}*max(0, min(1, v(sweep) - 1)))",
              ".control", f"dc Vsweep 0 2 {SWEEP_STEP}", "let last = length(v(sweep)) - 1",
              "let leakage = -i(vvdd)[last]", "print leakage"]
    for output in cell.outputs:
        lines += [f"let level_{output.lower()} = v({output.lower()})[last]", f"print level_{output.lower()}"]
    return "\n".join(lines + [".endc", ".end", ""])


def leakage_jobs(cell, corner, folder, related, constrained, closing, state):
    """(jobs, plan) of the leakage with the latch open at either level of the constrained pin, and holding either
    level with that pin at either; state(cell, constrained level, related level, stored) gives each plan item's
    state. The open deck sets the inputs in port order."""
    opened = 1 if closing == "fall" else 0
    found, plan = [], []
    for level in (0, 1):
        levels = {constrained: level, related: opened}
        found.append((tables.leakage_deck(cell, corner, {pin: levels[pin] for pin in cell.inputs}),
                      Path(folder) / f"leakage_open_{level}", ["leakage"]))
        plan.append(("leakage", state(cell, level, opened, level)))
        for stored in (0, 1):
            found.append((held_leakage_deck(cell, corner, related, constrained, closing, level, stored),
                          Path(folder) / f"leakage_held_{level}{stored}",
                          ["leakage"] + [f"level_{output.lower()}" for output in cell.outputs]))
            plan.append(("leakage", state(cell, level, 1 - opened, stored)))
    return found, plan


def check_held(cell, corner, runs):
    """Every leakage run that reports the outputs' levels must have kept its stored state."""
    vdd = corner.vdd
    for item, where, result in runs:
        if item[0] == "leakage":
            for output in cell.outputs:
                got = result.get(f"level_{output.lower()}")
                if got is not None and abs(got - item[1][output] * vdd) > SETTLED * vdd:
                    raise CharacterisationError(f"{where}: {output} is at {got:.3f} V, not holding {item[1][output]}")


# setup and hold

def span(kind, constrained_slew, related_slew):
    """The search's range (ns): the constrained pin's middle before the related pin's for setup, after it for
    hold."""
    reach = (_ramp(constrained_slew) + _ramp(related_slew)) / 2
    return (-(reach + SHORT_NS), reach + REACH_NS) if kind == "setup" else (-(reach + REACH_NS), reach + SHORT_NS)


@dataclass
class Search:
    """One table point of a setup or hold table: a bisection of its own ngspice runs. Each cell kind gives the
    related pin's edge that closes its latch (closing), whether a captured output follows that edge rather than the
    constrained pin's (follows_related), its pins, whether a passing trial moves the outputs (captures) and the
    level that each output must end at (level)."""
    cell: tables.Cell
    corner: ngspice.Corner
    kind: str
    edge: str
    row: int
    column: int
    folder: Path

    @classmethod
    def every(cls, cell, corner, folder):
        return [cls(cell, corner, kind, edge, row, column, Path(folder) / f"{kind}_{edge}_{row}{column}")
                for kind in ("setup", "hold") for edge in ("rise", "fall")
                for row in range(len(CONSTRAINT_SLEWS)) for column in range(len(CONSTRAINT_SLEWS))]

    @property
    def name(self):
        related, constrained = self.pins()
        return (f"{self.cell.name} at {self.corner.name}: {self.kind} of {constrained} {self.edge} to {related} "
                f"{self.closing}, slews {CONSTRAINT_SLEWS[self.row]:g} and {CONSTRAINT_SLEWS[self.column]:g} ns")

    def deck(self, gap):
        """One trial: the related pin's closing edge with the constrained pin at the level before its edge, which
        moves gap ns before (setup) or after (hold) the related pin's middle. Returns the deck, the measure names and
        the time that a captured output's delay is taken from."""
        related, constrained = self.pins()
        constrained_slew, related_slew = CONSTRAINT_SLEWS[self.row], CONSTRAINT_SLEWS[self.column]
        constrained_ramp, related_ramp = _ramp(constrained_slew), _ramp(related_slew)
        # the constrained pin's middle from the related pin's, first and last over the search
        low, high = span(self.kind, constrained_slew, related_slew)
        first, last = (-high, -low) if self.kind == "setup" else (low, high)
        middle = START_NS + constrained_ramp / 2 - first
        moved = middle - gap if self.kind == "setup" else middle + gap
        end = middle + last + constrained_ramp / 2 + SETTLE_NS
        before = 0 if self.edge == "rise" else 1
        start = 1 if self.closing == "fall" else 0
        closes = [(0, _rail(start)), (middle - related_ramp / 2, _rail(start)),
                  (middle + related_ramp / 2, _rail(1 - start))]
        moves = [(0, _rail(before)), (moved - constrained_ramp / 2, _rail(before)),
                 (moved + constrained_ramp / 2, _rail(1 - before))]
        lines = _head(self.cell, self.corner, f"{self.kind} of {constrained} {self.edge} to {related} {self.closing}, "
                                              f"{gap:.5f} ns")
        lines += [f"V{related} {related.lower()} 0 {_pwl(closes)}",
                  f"V{constrained} {constrained.lower()} 0 {_pwl(moves)}"]
        names = []
        for output in self.cell.outputs:
            node, name, target = f"v({output.lower()})", output.lower(), self.level(output)
            lines.append(f"Cload_{name} {name} 0 {CONSTRAINT_LOAD}p")
            if self.captures():
                # judge follows the output and jumps to the captured level at the end, so that its last crossing
                # is there to measure even where the output never gets there
                lines += [f"Bjudge_{name} judge_{name} 0 v=time < {end:.5f}n ? {node} : {_rail(target)}",
                          f".meas tran cross_{name} when v(judge_{name})={MIDDLE * self.corner.vdd} "
                          f"{'rise' if target else 'fall'}=last"]
                names.append(f"cross_{name}")
            else:
                lines.append(f".meas tran peak_{name} {'min' if target else 'max'} {node} from=0 to={end:.5f}n")
                names.append(f"peak_{name}")
            lines.append(f".meas tran final_{name} find {node} at={end:.5f}n")
            names.append(f"final_{name}")
        lines.append(f".tran {STEP_NS}n {end + 5 * STEP_NS:.5f}n")
        return "\n".join(lines + [".end", ""]), names, middle if self.follows_related else moved

    def run(self):
        """(the constraint in ns, the number of ngspice runs)."""
        low, high = span(self.kind, CONSTRAINT_SLEWS[self.row], CONSTRAINT_SLEWS[self.column])
        seen = {}

        def trial(gap):
            if gap not in seen:
                deck, names, origin = self.deck(gap)
                result = ngspice.run(deck, Path(self.folder) / f"trial{len(seen)}", names)
                seen[gap] = (result, origin)
            return seen[gap]

        # the delay with the constrained pin far ahead, which a late output is measured against
        reference = None
        if self.captures():
            result, origin = trial(high)
            reference = {output: result[f"cross_{output.lower()}"] * 1e9 - origin for output in self.cell.outputs}
        try:
            found = search.search(lambda gap: self.works(*trial(gap), reference), low, high, STEPS, unit="ns")
        except ValueError as error:
            raise CharacterisationError(f"{self.name}: {error}") from None
        if found.bound:
            raise CharacterisationError(f"{self.name}: {found}, so the search from {low:.3f} to {high:.3f} ns "
                                        f"gives no figure")
        return found.value, len(seen)

    def works(self, result, origin, reference):
        """Every output ends within LIMIT of its level, a captured one no more than PUSH_OUT later than the
        reference and a held one without moving further than that on the way."""
        vdd = self.corner.vdd
        for output in self.cell.outputs:
            name, target = output.lower(), self.level(output) * vdd
            if self.captures():
                late = result[f"cross_{name}"] * 1e9 - origin > (1 + PUSH_OUT) * reference[output]
                if late or abs(result[f"final_{name}"] - target) > LIMIT * vdd:
                    return False
            elif max(abs(result[f"{measure}_{name}"] - target) for measure in ("peak", "final")) > LIMIT * vdd:
                return False
        return True


def constraint_tables(related, constrained, kinds, constraints):
    """The setup and hold of constrained against related, from the searched {(kind, edge, row, column): ns}."""
    found = []
    for kind, timing_type in kinds:
        tables_of = {edge: [[constraints[(kind, edge, row, column)] for column in range(len(CONSTRAINT_SLEWS))]
                            for row in range(len(CONSTRAINT_SLEWS))] for edge in ("rise", "fall")}
        found.append(tables.Constraint(constrained, related, timing_type, tables_of["rise"], tables_of["fall"]))
    return found
