"""Gate-level simulation of the routed block with Icarus Verilog and the cells' specify delays."""

from __future__ import annotations

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from errorguard.blockcheck import BlockCheckError, instances

# path delays must match the models' sum within this many ps
AGREE_PS = 1

UNITS = {"s": 0, "ms": -3, "us": -6, "ns": -9, "ps": -12, "fs": -15}
COMMENTS = re.compile(r"//[^\n]*|/\*.*?\*/", re.DOTALL)
MODULE = re.compile(r"^\s*module\s+(\w+)", re.MULTILINE)
TIMESCALE = re.compile(r"`timescale\s+(1|10|100)\s*(\w+)\s*/\s*(1|10|100)\s*(\w+)")
PORT = re.compile(r"^\s*(input|output)\s+(?:reg\s+)?(\w+(?:\s*,\s*\w+)*)\s*;", re.MULTILINE)
ASSIGN = re.compile(r"^\s*assign\s+(\w+)\s*=\s*(~?)\s*(\w+)\s*;", re.MULTILINE)
PATH = re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*(\d+(?:\.\d+)?)\s*,\s*(\d+(?:\.\d+)?)\s*\)\s*;")
SPECIFY = re.compile(r"\bspecify\b(.*?)\bendspecify\b", re.DOTALL)

# latch models
DELAY = r"\(\s*(\d+(?:\.\d+)?)\s*,\s*(\d+(?:\.\d+)?)\s*\)"
LIMIT = r"(-?\d+(?:\.\d+)?)"
BODY = re.compile(r"^\s*module\s+\w+\s*\([^()]*\)\s*;(.*)\bendmodule\b", re.MULTILINE | re.DOTALL)
OUTPUT_REG = re.compile(r"^\s*output\s+reg\s+(\w+(?:\s*,\s*\w+)*)\s*;", re.MULTILINE)
REG = re.compile(r"^\s*reg\s+(\w+(?:\s*,\s*\w+)*)\s*;", re.MULTILINE)
ALWAYS = re.compile(r"\balways\s*@\s*(\*|\(\s*\*\s*\)|\([^()]*\))\s*(begin\s+)?if\s*\(\s*(\w+)\s*\)\s*(\w+)\s*<?=\s*"
                    r"(\w+)\s*;\s*(?(2)end\b|)")
BUFFER = re.compile(r"^\s*(?:assign\s+(\w+)\s*=\s*(\w+)|buf\s+(?:\w+\s*)?\(\s*(\w+)\s*,\s*(\w+)\s*\))\s*;",
                    re.MULTILINE)
LEVEL_PATH = re.compile(rf"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*{DELAY}")
EDGE_PATH = re.compile(rf"\(\s*posedge\s+(\w+)\s*=>\s*\(\s*(\w+)\s*\+:\s*(\w+)\s*\)\s*\)\s*=\s*{DELAY}")
SETUPHOLD = re.compile(rf"\$setuphold\s*\(\s*negedge\s+(\w+)\s*,\s*(?:(posedge|negedge)\s+)?(\w+)\s*,\s*{LIMIT}\s*,"
                       rf"\s*{LIMIT}\s*(?:,\s*(\w+)\s*)?\)")
# A clock gate's model is recognised by its output, the clock and the latched enable, and is not simulated.
GATED = re.compile(r"^\s*assign\s+(\w+)\s*=\s*(\w+)\s*&\s*(\w+)\s*;", re.MULTILINE)
TIMING_CHECK = re.compile(r"\$setuphold\s*\([^;]*\)\s*;")
VIOLATION = re.compile(r"\balways\s*@\s*\(\s*(\w+)\s*\)\s*(begin\s+)?(\w+)\s*<?=\s*1'b[xX]\s*;\s*(?(2)end\b|)")
# Icarus compiles $setuphold to nothing and says so once for each check.
NO_TIMING_CHECKS = re.compile(r"(.+):\d+: warning: Timing checks are not supported\.\s*")

FOLLOWS = re.compile(r"follows (\w+) (\w+) (same|inverted)")
LATCHES = re.compile(r"latches (\w+) (\w+) (same|inverted) (\w+) (same|inverted)")
STEP = re.compile(r"step (\d+) (\d+)")
EDGE = re.compile(r"edge (\d+) (\w+) ([01])")
CHANGE = re.compile(r"change (\d+) (\w+) ([01xz])")
EXPECT = re.compile(r"expect (\d+) (\w+) ([01])")
DONE = re.compile(r"done (\d+)")


class GateSimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    """A one-input cell, or a latch whose input is its data pin and whose enable opens it while high."""

    name: str
    input: str | None = None
    output: str | None = None
    inverting: bool = False
    rise: Fraction = Fraction(0)
    fall: Fraction = Fraction(0)
    unit: int = -9
    precision: int = -12
    enable: str | None = None
    enable_rise: Fraction = Fraction(0)
    enable_fall: Fraction = Fraction(0)
    checks: tuple = ()
    clock_gate: bool = False

    @property
    def pins(self):
        return tuple(pin for pin in (self.input, self.enable, self.output) if pin is not None)

    def _ps(self, value):
        exact = value * Fraction(10) ** (self.unit + 12)
        step = Fraction(10) ** (self.precision + 12)
        return exact, math.floor(exact / step + Fraction(1, 2)) * step

    def delay(self, rising):
        """Delay of one output edge in ps, as written and as the simulator rounds it to the model's precision."""
        return self._ps(self.rise if rising else self.fall)

    def enable_delay(self, rising):
        """The same for the enable-to-output path of a latch."""
        return self._ps(self.enable_rise if rising else self.enable_fall)


@dataclass(frozen=True)
class Latch:
    """A latch output of the bench: it shows its data source while its enable source is high, each after its
    polarity, and holds while the enable is low."""

    data: str
    data_inverted: bool
    enable: str
    enable_inverted: bool

    def open(self, values):
        """Whether the latch is open with these input values, or None while its enable is unknown."""
        value = values[self.enable]
        return None if value == "x" else (value == "1") != self.enable_inverted

    def shown(self, values):
        value = values[self.data]
        return "x" if value == "x" else str(int(value) ^ self.data_inverted)

    def closes_on_data(self, step):
        """A step that closes the latch while its data changes, so the value kept depends on edge order."""
        return bool(self.open(step.before)) and self.open(step.after) is False and self.data in step.edges

    def value(self, held, step):
        """The output at the end of a step, from its value before the step: '0', '1' or 'x'."""
        opened = self.open(step.after)
        if opened is None:
            return "x"
        return self.shown(step.after) if opened else held


@dataclass
class Step:
    number: int
    time: int
    before: dict = field(default_factory=dict)
    edges: dict = field(default_factory=dict)
    changes: list = field(default_factory=list)
    expected: dict = field(default_factory=dict)

    @property
    def after(self):
        return {**self.before, **{source: edge[2] for source, edge in self.edges.items()}}


@dataclass
class Run:
    follows: dict
    steps: list
    end: int
    latches: dict = field(default_factory=dict)

    @property
    def outputs(self):
        return [*self.follows, *self.latches]


@dataclass(frozen=True)
class Arrival:
    source: str
    rising: bool
    output: str
    step: int
    simulated: int
    summed: Fraction
    exact: Fraction
    through: str = ""

    @property
    def name(self):
        return f"{self.source} {'rise' if self.rising else 'fall'} to {self.output}"


# cell models

def _timescale(match):
    exponents = []
    for number, unit in ((match.group(1), match.group(2)), (match.group(3), match.group(4))):
        if unit not in UNITS:
            raise ValueError(unit)
        exponents.append(UNITS[unit] + len(number) - 1)
    return exponents


def read_model(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise GateSimError(f"{path}: cannot read ({error})") from error
    code = COMMENTS.sub("", text)
    modules = MODULE.findall(code)
    if len(modules) != 1:
        raise GateSimError(f"{path}: expected one module, found {len(modules)}")
    name = modules[0]
    ports = [(kind, port.strip()) for kind, names in PORT.findall(code) for port in names.split(",")]
    if not ports:
        return Cell(name)

    inputs = [port for kind, port in ports if kind == "input"]
    outputs = [port for kind, port in ports if kind == "output"]
    timescales = TIMESCALE.findall(code)
    if len(timescales) != 1:
        raise GateSimError(f"{path}: {name}: expected one `timescale, because the delays are in its unit")
    try:
        unit, precision = _timescale(TIMESCALE.search(code))
    except ValueError as error:
        raise GateSimError(f"{path}: {name}: unknown time unit {error}") from error
    regs = {reg.strip() for names in REG.findall(code) for reg in names.split(",")}
    gated = [match for match in GATED.findall(code)
             if match[0] in outputs and sorted(operand in inputs for operand in match[1:]) == [False, True]
             and set(match[1:]) & regs]
    if len(inputs) == 2 and len(outputs) == 1 and gated:
        specify = SPECIFY.findall(code)
        return Cell(name, output=outputs[0], unit=unit, precision=precision, clock_gate=True,
                    checks=tuple(TIMING_CHECK.findall(specify[0])) if len(specify) == 1 else ())
    if len(inputs) == 2 and len(outputs) == 1:
        return _latch(f"{path}: {name}", name, code, inputs, outputs[0], unit, precision)

    # one input, one output, one assign and one (rise, fall) path between them
    assigns = ASSIGN.findall(code)
    specify = SPECIFY.findall(code)
    paths = PATH.findall(specify[0]) if len(specify) == 1 else []
    if len(inputs) != 1 or len(outputs) != 1:
        raise GateSimError(f"{path}: {name} is not a cell with one input and one output, nor a latch")
    if len(assigns) != 1 or assigns[0][0] != outputs[0] or assigns[0][2] != inputs[0]:
        raise GateSimError(f"{path}: {name}: expected 'assign {outputs[0]} = {inputs[0]};' or its inverse")
    if len(paths) != 1 or paths[0][:2] != (inputs[0], outputs[0]) or specify[0].count(";") != 1:
        raise GateSimError(f"{path}: {name}: expected one specify path "
                           f"'({inputs[0]} => {outputs[0]}) = (rise, fall);'")
    return Cell(name, inputs[0], outputs[0], assigns[0][1] == "~", Fraction(paths[0][2]), Fraction(paths[0][3]),
                unit, precision)


def _latch(where, name, code, inputs, output, unit, precision):
    """A latch model: one always block that copies data to its state while enable is high, and its paths."""
    body = BODY.search(code)
    if body is None:
        raise GateSimError(f"{where}: cannot find the module's ports and body")
    rest = PORT.sub(" ", SPECIFY.sub(" ", body.group(1)))
    violations = VIOLATION.findall(rest)
    rest = VIOLATION.sub(" ", rest)

    always = ALWAYS.findall(rest)
    if len(always) != 1:
        raise GateSimError(f"{where}: expected one 'always @(D or GATE) if (GATE) IQ = D;', with the model's "
                           f"own names, for a latch that is open while its enable is high")
    sensitivity, _, enable, state, data = always[0]
    if {enable, data} != set(inputs) or enable == data:
        raise GateSimError(f"{where}: the latch's if must test one input and copy the other, "
                           f"not 'if ({enable}) {state} = {data};'")
    rest = ALWAYS.sub(" ", rest)

    # state and output
    regs = [reg.strip() for names in REG.findall(rest) + OUTPUT_REG.findall(body.group(1)) for reg in names.split(",")]
    rest = REG.sub(" ", rest)
    buffers = [(left or right_out, source or right_in) for left, source, right_out, right_in in BUFFER.findall(rest)]
    rest = BUFFER.sub(" ", rest)
    if state == output:
        if buffers or output not in regs:
            raise GateSimError(f"{where}: the latch writes {output}, which must be a reg that nothing else drives")
    elif state not in regs or buffers != [(output, state)]:
        raise GateSimError(f"{where}: expected 'reg {state};' and 'assign {output} = {state};' or "
                           f"'buf ({output}, {state});'")
    if rest.strip():
        raise GateSimError(f"{where}: cannot read {' '.join(rest.split())[:60]!r} in a latch model")

    # specify paths and the setup and hold checks, one for any data edge or one for each
    specify = SPECIFY.findall(code)
    if len(specify) != 1:
        raise GateSimError(f"{where}: expected one specify block, found {len(specify)}")
    data_path = enable_path = None
    checks = {}
    for statement in (part.strip() for part in specify[0].split(";")):
        if not statement:
            continue
        level, edge, setuphold = (LEVEL_PATH.fullmatch(statement), EDGE_PATH.fullmatch(statement),
                                  SETUPHOLD.fullmatch(statement))
        if level and level.group(1, 2) == (data, output) and data_path is None:
            data_path = level.group(3, 4)
        elif level and level.group(1, 2) == (enable, output) and enable_path is None:
            enable_path = level.group(3, 4)
        elif edge and edge.group(1, 2, 3) == (enable, output, data) and enable_path is None:
            enable_path = edge.group(4, 5)
        elif (setuphold and setuphold.group(1, 3) == (enable, data) and None not in checks
              and (setuphold.group(2) not in checks if setuphold.group(2) else not checks)):
            checks[setuphold.group(2)] = setuphold.group(4, 5, 6)
        else:
            raise GateSimError(f"{where}: cannot read specify statement {statement!r}, or it is a second one")
    if data_path is None:
        raise GateSimError(f"{where}: no data path '({data} => {output}) = (rise, fall);'")
    if enable_path is None:
        raise GateSimError(f"{where}: no enable path '({enable} => {output}) = (rise, fall);' or "
                           f"'(posedge {enable} => ({output} +: {data})) = (rise, fall);'")

    # notifier
    notifiers = {check[2] for check in checks.values()} - {None}
    if len(notifiers) > 1:
        raise GateSimError(f"{where}: the checks name notifiers {', '.join(sorted(notifiers))}, expected one")
    notifier = notifiers.pop() if notifiers else None
    names = set() if "*" in sensitivity else {part for part in re.split(r"\s+or\s+|\s*,\s*",
                                                                       sensitivity.strip("() \t\n")) if part}
    if names and names - {notifier} != {data, enable}:
        raise GateSimError(f"{where}: the latch's always block must wait on {data} and {enable}, "
                           f"not {', '.join(sorted(names))}")
    if notifier is not None and notifier not in regs:
        raise GateSimError(f"{where}: notifier {notifier} is not a reg of the model")
    if any(violation[0] != notifier or violation[2] != state for violation in violations) or len(violations) > 1:
        raise GateSimError(f"{where}: expected at most one 'always @({notifier or 'notifier'}) {state} = 1'bx;'")
    unused = set(regs) - {state, notifier}
    if unused:
        raise GateSimError(f"{where}: reg {', '.join(sorted(unused))} has no part in the latch")

    found = tuple((edge or "", Fraction(setup), Fraction(hold)) for edge, (setup, hold, _) in sorted(
        checks.items(), key=lambda item: item[0] or ""))
    return Cell(name, data, output, False, Fraction(data_path[0]), Fraction(data_path[1]), unit, precision,
                enable, Fraction(enable_path[0]), Fraction(enable_path[1]), found)


def read_models(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise GateSimError(f"{folder}: no such model folder")
    files = sorted(folder.glob("*.v"))
    if not files:
        raise GateSimError(f"{folder}: no Verilog models")
    cells = {}
    for path in files:
        cell = read_model(path)
        if cell.name in cells:
            raise GateSimError(f"{path}: a second model of {cell.name}")
        cells[cell.name] = cell
    return cells


# netlist paths

def _names(pins):
    return " and ".join(pins) if len(pins) < 3 else f"{', '.join(pins[:-1])} and {pins[-1]}"


def drivers(netlist, cells):
    """The driving instance of every net: {net: (instance, cell, {pin: net})}."""
    try:
        found = instances(netlist)
    except BlockCheckError as error:
        raise GateSimError(str(error)) from error
    driven = {}
    for name, (cell_name, pins) in found.items():
        cell = cells.get(cell_name)
        if cell is None:
            raise GateSimError(f"{netlist}: instance {name}: no model of {cell_name}")
        if cell.clock_gate:
            raise GateSimError(f"{netlist}: instance {name}: {cell_name} is a clock gate, which the gate-level "
                               f"simulation does not model")
        if cell.input is None:
            if pins:
                raise GateSimError(f"{netlist}: instance {name}: {cell_name} has no signal pins")
            continue
        if set(pins) != set(cell.pins):
            raise GateSimError(f"{netlist}: instance {name}: expected pins {_names(cell.pins)} "
                               f"of {cell_name}, found {', '.join(sorted(pins)) or 'none'}")
        net = pins[cell.output]
        if net in driven:
            raise GateSimError(f"{netlist}: net {net} is driven by {driven[net][0]} and {name}")
        driven[net] = (name, cell, dict(pins))
    return driven


def back(driven, net):
    """The net that a chain of one-input cells ending at net starts from, and the cells on the way, start first.

    The chain stops at a port or at a latch's output, so a latch starts a chain and never lies in one.
    """
    cells = []
    start = net
    while net in driven and driven[net][1].enable is None:
        if len(cells) == len(driven):
            raise GateSimError(f"{start}: the path back from it closes a loop")
        _, cell, pins = driven[net]
        net = pins[cell.input]
        cells.append(cell)
    return net, cells[::-1]


def chain(driven, output):
    """The input that an output comes from, and the cells on the way, input first."""
    net, cells = back(driven, output)
    if not cells:
        raise GateSimError(f"{output}: not driven by any instance")
    return net, cells


def path_delay(cells, rising):
    """Sum of the specify delays along a chain for one input edge, in ps: as written and rounded per cell."""
    exact = summed = Fraction(0)
    for cell in cells:
        rising = rising != cell.inverting
        written, rounded = cell.delay(rising)
        exact += written
        summed += rounded
    return exact, summed


# simulator output

def read_run(lines):
    follows, latches, steps, end = {}, {}, [], None
    inputs = {}
    outputs = {}
    held = {}
    expecting = False
    for number, line in enumerate(lines, 1):
        where = f"line {number}"
        if end is not None:
            raise GateSimError(f"{where}: {line!r} after the final line")
        step = steps[-1] if steps else None
        table = len(follows) + len(latches)

        if (follow := FOLLOWS.fullmatch(line)) or (latch := LATCHES.fullmatch(line)):
            output = (follow or latch).group(1)
            if steps:
                raise GateSimError(f"{where}: table row after the first step")
            if output in outputs:
                raise GateSimError(f"{where}: a second table row for {output}")
            if follow:
                source, polarity = follow.group(2, 3)
                follows[output] = (source, polarity == "inverted")
                sources = [source]
            else:
                data, data_polarity, enable, enable_polarity = latch.group(2, 3, 4, 5)
                if data == enable:
                    raise GateSimError(f"{where}: {output} has {data} as both its data and its enable")
                latches[output] = Latch(data, data_polarity == "inverted", enable, enable_polarity == "inverted")
                held[output] = "x"
                sources = [data, enable]
            outputs[output] = "x"
            inputs.update(dict.fromkeys(sources, "x"))

        elif match := STEP.fullmatch(line):
            index, time = map(int, match.groups())
            if not table:
                raise GateSimError(f"{where}: a step before any table row")
            if step is not None and len(step.expected) != table:
                raise GateSimError(f"{where}: step {step.number} has no expected value of "
                                   f"{', '.join(sorted(set(outputs) - set(step.expected)))}")
            if index != len(steps):
                raise GateSimError(f"{where}: step {index} where step {len(steps)} was due")
            if step is not None and time <= step.time:
                raise GateSimError(f"{where}: step {index} at {time} ps is not after step {step.number}")
            steps.append(Step(index, time, dict(inputs)))
            expecting = False

        elif match := EDGE.fullmatch(line):
            time, source, value = int(match.group(1)), match.group(2), match.group(3)
            if step is None or step.changes or expecting:
                raise GateSimError(f"{where}: an input edge away from the start of a step")
            if source not in inputs:
                raise GateSimError(f"{where}: {source} is no input in the table")
            if time != step.time or source in step.edges or inputs[source] == value:
                raise GateSimError(f"{where}: {line!r} is not one new edge at the step's time")
            step.edges[source] = (time, inputs[source], value)
            inputs[source] = value

        elif match := CHANGE.fullmatch(line):
            time, output, value = int(match.group(1)), match.group(2), match.group(3)
            if step is None or expecting:
                raise GateSimError(f"{where}: an output change outside the settling time of a step")
            if output not in outputs:
                raise GateSimError(f"{where}: {output} is no output in the table")
            if time < step.time or outputs[output] == value:
                raise GateSimError(f"{where}: {line!r} is not a change within step {step.number}")
            if step.changes and time < step.changes[-1][0]:
                raise GateSimError(f"{where}: changes out of time order")
            step.changes.append((time, output, value))
            outputs[output] = value

        elif match := EXPECT.fullmatch(line):
            index, output, value = int(match.group(1)), match.group(2), match.group(3)
            if step is None or index != step.number:
                raise GateSimError(f"{where}: expected value of step {index} outside it")
            if output not in outputs or output in step.expected:
                raise GateSimError(f"{where}: {output} is not an output still to be expected")
            if output in follows:
                source, inverted = follows[output]
                if inputs[source] == "x" or int(inputs[source]) ^ inverted != int(value):
                    raise GateSimError(f"{where}: the bench expects {output} at {value} with {source} at "
                                       f"{inputs[source]}, against its own table")
            else:
                latch = latches[output]
                if latch.closes_on_data(step):
                    raise GateSimError(f"{where}: step {index} closes the latch of {output} while "
                                       f"{latch.data} changes, so the value it keeps is a race")
                held[output] = latch.value(held[output], step)
                if held[output] == "x":
                    raise GateSimError(f"{where}: the bench expects {output} in step {index}, before its latch "
                                       f"has taken a known value")
                if held[output] != value:
                    raise GateSimError(f"{where}: the bench expects {output} at {value} with {latch.data} at "
                                       f"{inputs[latch.data]} and {latch.enable} at {inputs[latch.enable]}, "
                                       f"where its own table keeps {held[output]}")
            step.expected[output] = value
            expecting = True

        elif match := DONE.fullmatch(line):
            end = int(match.group(1))
            if step is None or len(step.expected) != table:
                raise GateSimError(f"{where}: the final line before the last step has settled")

        else:
            raise GateSimError(f"{where}: cannot read {line!r}")

    if end is None:
        raise GateSimError("no final 'done' line, the run is cut short")
    return Run(follows, steps, end, latches)


# judgement

def judge(run):
    """Problems of a run: wrong values at the end of a step, glitches, changes ahead of their input, and changes of
    a latch output while its latch is closed."""
    problems = []
    values = dict.fromkeys(run.outputs, "x")
    for step in run.steps:
        counts = {}
        for time, output, value in step.changes:
            values[output] = value
            counts[output] = counts.get(output, 0) + 1
            if output in run.follows:
                sources = [run.follows[output][0]]
            else:
                latch = run.latches[output]
                sources = [latch.data, latch.enable]
            edged = [source for source in sources if source in step.edges]
            if not edged:
                problems.append((output, f"{output} changes to {value} at {time} ps in step {step.number}, "
                                         f"with {' and '.join(sources)} held"))
            elif time <= min(step.edges[source][0] for source in edged):
                problems.append((output, f"{output} changes at {time} ps in step {step.number}, "
                                         f"not after the {' and '.join(edged)} edge at {step.time} ps"))
            elif output in run.latches and latch.open(step.before) is False and latch.open(step.after) is False:
                problems.append((output, f"{output} changes to {value} at {time} ps in step {step.number}, "
                                         f"with its latch closed by {latch.enable}"))
        for output, expected in step.expected.items():
            if values[output] != expected:
                problems.append((output, f"{output} ends step {step.number} at {values[output]}, "
                                         f"expected {expected}"))
        if len(step.edges) == 1:
            for output, count in counts.items():
                if count > 1:
                    problems.append((output, f"{output} changes {count} times in step {step.number}, "
                                             f"a glitch"))
    return problems


@dataclass(frozen=True)
class LatchPath:
    cell: Cell
    data: list
    enable: list
    after: list


def _parity(cells):
    return sum(cell.inverting for cell in cells) % 2 == 1


def _polarity(inverted):
    return "inverted" if inverted else "not inverted"


def _paths(run, driven):
    """The cells from each output of the bench back to its inputs, and problems where they differ from its table."""
    paths, problems = {}, []
    for output in run.outputs:
        if output not in driven:
            problems.append((output, f"{output} is in the bench's table and driven by no instance"))
            continue
        start, cells = back(driven, output)
        latch = driven[start] if start in driven else None

        if output in run.follows:
            source, inverted = run.follows[output]
            if latch is not None:
                problems.append((output, f"{output} comes through latch {latch[0]} in the netlist, the bench has "
                                         f"it follow {source}"))
            elif start != source:
                problems.append((output, f"{output} comes from {start} in the netlist, the bench has {source}"))
            elif _parity(cells) != inverted:
                problems.append((output, f"{output} is {_polarity(not inverted)} from {source} in the netlist, "
                                         f"the bench has the opposite"))
            paths[output] = cells
            continue

        row = run.latches[output]
        if latch is None:
            problems.append((output, f"{output} comes from {start} and no latch in the netlist, the bench has a "
                                     f"latch between {row.data} and it"))
            continue
        name, cell, pins = latch
        path = LatchPath(cell, back(driven, pins[cell.input])[1], back(driven, pins[cell.enable])[1], cells)
        checks = ((cell.input, row.data, row.data_inverted, _parity(path.data) != _parity(cells), output),
                  (cell.enable, row.enable, row.enable_inverted, _parity(path.enable), f"{cell.enable} of {name}"))
        for pin, source, inverted, twisted, what in checks:
            start = back(driven, pins[pin])[0]
            if start != source:
                problems.append((output, f"{pin} of {name} comes from {start} in the netlist, the bench has "
                                         f"{source}"))
            elif twisted != inverted:
                problems.append((output, f"{what} is {_polarity(not inverted)} from {source} in the netlist, "
                                         f"the bench has the opposite"))
        paths[output] = path
    return paths, problems


def _through_latch(step, row, path):
    """The source edge that a latch output follows in a step, and the models' sum for it, or None.

    A data edge while the latch stays open takes the data chain, the latch's data path and the cells after it.
    An enable edge that opens the latch takes the enable chain and the latch's enable path, with the output edge
    that the data gives. A step that moves both sources is not summed, because the order in which the two edges
    reach the latch decides which of its paths the simulator takes.
    """
    data, enable = step.edges.get(row.data), step.edges.get(row.enable)
    if (data is None) == (enable is None):
        return None
    if data is not None and row.open(step.before) and row.open(step.after):
        if data[1] == "x":
            return None
        rising = data[2] == "1"
        return "data", row.data, rising, path_delay([*path.data, path.cell, *path.after], rising)
    if enable is not None and row.open(step.before) is False and row.open(step.after):
        shown = row.shown(step.after)
        if shown == "x":
            return None
        rising = enable[2] == "1"
        latched = (shown == "1") != _parity(path.after)
        exact, summed = path_delay(path.enable, rising)
        written, rounded = path.cell.enable_delay(latched)
        after = path_delay(path.after, latched)
        return "enable", row.enable, rising, (exact + written + after[0], summed + rounded + after[1])
    return None


def arrivals(run, driven):
    """Simulated arrival at each output after every known edge of its input, beside the models' sum."""
    paths, problems = _paths(run, driven)
    found = []
    for step in run.steps:
        for output in run.outputs:
            if output not in paths:
                continue
            times = [time for time, name, _ in step.changes if name == output]
            if not times:
                continue
            through = ""
            if output in run.follows:
                source = run.follows[output][0]
                edge = step.edges.get(source)
                if edge is None or edge[1] == "x":
                    continue
                rising = edge[2] == "1"
                exact, summed = path_delay(paths[output], rising)
            else:
                found_path = _through_latch(step, run.latches[output], paths[output])
                if found_path is None:
                    continue
                through, source, rising, (exact, summed) = found_path
                edge = step.edges[source]
            arrival = Arrival(source, rising, output, step.number, times[-1] - edge[0], summed, exact, through)
            found.append(arrival)
            if abs(arrival.simulated - summed) > AGREE_PS:
                problems.append((output, f"{arrival.name} in step {step.number}: {arrival.simulated} ps "
                                         f"simulated, {float(summed):g} ps from the models"))
    return found, problems


def untested(driven, run):
    """Netlist outputs, nets that no instance reads, with no row in the bench's table."""
    read = {net for _, cell, pins in driven.values() for pin, net in pins.items() if pin != cell.output}
    return [(net, f"{net} is a netlist output with no row in the bench's table")
            for net in sorted(set(driven) - read - set(run.outputs))]


# run

def _tool(name):
    found = shutil.which(name)
    if found is None:
        raise GateSimError(f"{name} is not on PATH")
    return found


def simulate(netlist, bench, models, out):
    """Compile and run in a folder of its own under out; the simulator's output lines."""
    netlist, bench, models = Path(netlist), Path(bench), Path(models)
    for path in (netlist, bench):
        if not path.is_file():
            raise GateSimError(f"{path}: no such file")
    if not models.is_dir():
        raise GateSimError(f"{models}: no such model folder")
    files = sorted(models.glob("*.v"))
    if not files:
        raise GateSimError(f"{models}: no Verilog models")
    try:
        top = MODULE.findall(COMMENTS.sub("", bench.read_text()))
    except (OSError, UnicodeDecodeError) as error:
        raise GateSimError(f"{bench}: cannot read ({error})") from error
    if len(top) != 1:
        raise GateSimError(f"{bench}: expected one module, found {len(top)}")
    compiler, simulator = _tool("iverilog"), _tool("vvp")

    folder = Path(out) / bench.stem
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # The netlist has no `timescale of its own, so it follows the bench's.
    sources = [str(path.resolve()) for path in (bench, netlist, *files)]
    compiled = subprocess.run([compiler, "-gspecify", "-s", top[0], "-o", "sim.vvp", *sources],
                              cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)

    # Icarus ignores timing checks and says so, which is expected of a model that has one.
    checked = {str(path.resolve()) for path in files if read_model(path).checks}
    said = [line for line in compiled.stderr.splitlines() + compiled.stdout.splitlines()
            if not ((match := NO_TIMING_CHECKS.fullmatch(line)) and match.group(1) in checked)]
    if compiled.returncode != 0 or said:
        text = said or ["no message"]
        raise GateSimError(f"iverilog exit {compiled.returncode}: {text[0].strip()} "
                           f"(see {folder / 'iverilog.log'})")

    ran = subprocess.run([simulator, "-N", "sim.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(ran.stdout)
    (folder / "vvp.err").write_text(ran.stderr)
    if ran.returncode != 0 or ran.stderr:
        text = ran.stderr.strip().splitlines()
        raise GateSimError(f"vvp exit {ran.returncode}: {text[0] if text else 'no message'} "
                           f"(see {folder})")
    return ran.stdout.splitlines()


@dataclass
class Result:
    run: Run
    problems: list
    arrivals: list

    @property
    def passed(self):
        return not self.problems

    @property
    def changes(self):
        return sum(len(step.changes) for step in self.run.steps)

    @property
    def slowest(self):
        return max(self.arrivals, key=lambda arrival: arrival.simulated, default=None)


def check(netlist, bench, models, out):
    cells = read_models(models)
    lines = simulate(netlist, bench, models, out)
    run = read_run(lines)
    driven = drivers(netlist, cells)
    problems = untested(driven, run) + judge(run)
    found, late = arrivals(run, driven)
    return Result(run, problems + late, found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--bench", required=True, type=Path)
    parser.add_argument("--models", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    try:
        result = check(args.netlist, args.bench, args.models, args.out)
    except GateSimError as error:
        print(f"gatesim: FAIL ({error})")
        return 1

    if not result.passed:
        named = sorted({output for output, _ in result.problems})
        print(f"gatesim: FAIL ({len(result.problems)} problems in {', '.join(named)})")
        for _, problem in result.problems:
            print(f"  {args.netlist}: {problem}", file=sys.stderr)
        return 1
    slowest = result.slowest
    if slowest is None:
        print("gatesim: FAIL (no output followed a known input edge)")
        return 1

    first = result.arrivals[0]
    print(f"  {len(result.arrivals)} arrivals agree with the models within {AGREE_PS} ps, for example "
          f"{first.name} {first.simulated} ps ({float(first.exact):g} ps before rounding each delay)")
    if result.run.latches:
        kinds = [arrival.through for arrival in result.arrivals]
        print(f"  through latches: {kinds.count('data')} arrivals from a data edge while open and "
              f"{kinds.count('enable')} from an enable edge that opens")
    print(f"gatesim: pass ({len(result.run.steps)} steps, {result.changes} output changes, "
          f"slowest {slowest.simulated / 1000:.3f} ns from {slowest.source} to {slowest.output})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
