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

# latch and clock gate models
DELAY = r"\(\s*(\d+(?:\.\d+)?)\s*,\s*(\d+(?:\.\d+)?)\s*\)"
LIMIT = r"(-?\d+(?:\.\d+)?)"
BODY = re.compile(r"^\s*module\s+\w+\s*\([^()]*\)\s*;(.*)\bendmodule\b", re.MULTILINE | re.DOTALL)
OUTPUT_REG = re.compile(r"^\s*output\s+reg\s+(\w+(?:\s*,\s*\w+)*)\s*;", re.MULTILINE)
REG = re.compile(r"^\s*reg\s+(\w+(?:\s*,\s*\w+)*)\s*;", re.MULTILINE)
ALWAYS = re.compile(r"\balways\s*@\s*(\*|\(\s*\*\s*\)|\([^()]*\))\s*(begin\s+)?if\s*\(\s*([!~]?)\s*(\w+)\s*\)\s*"
                    r"(\w+)\s*<?=\s*(\w+)\s*;\s*(?(2)end\b|)")
BUFFER = re.compile(r"^\s*(?:assign\s+(\w+)\s*=\s*(\w+)|buf\s+(?:\w+\s*)?\(\s*(\w+)\s*,\s*(\w+)\s*\))\s*;",
                    re.MULTILINE)
AND = re.compile(r"^\s*(?:assign\s+(\w+)\s*=\s*(\w+)\s*&\s*(\w+)|"
                 r"and\s+(?:\w+\s*)?\(\s*(\w+)\s*,\s*(\w+)\s*,\s*(\w+)\s*\))\s*;", re.MULTILINE)
LEVEL_PATH = re.compile(rf"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*{DELAY}")
EDGE_PATH = re.compile(rf"\(\s*posedge\s+(\w+)\s*=>\s*\(\s*(\w+)\s*\+:\s*(\w+)\s*\)\s*\)\s*=\s*{DELAY}")
SETUPHOLD = re.compile(rf"\$setuphold\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*(?:(posedge|negedge)\s+)?(\w+)\s*,"
                       rf"\s*{LIMIT}\s*,\s*{LIMIT}\s*(?:,\s*(\w+)\s*)?\)")
VIOLATION = re.compile(r"\balways\s*@\s*\(\s*(\w+)\s*\)\s*(begin\s+)?(\w+)\s*<?=\s*1'b[xX]\s*;\s*(?(2)end\b|)")
# Icarus compiles $setuphold to nothing and says so once for each check.
NO_TIMING_CHECKS = re.compile(r"(.+):\d+: warning: Timing checks are not supported\.\s*")

FOLLOWS = re.compile(r"follows (\w+) (\w+) (same|inverted)")
LATCHES = re.compile(r"latches (\w+) (\w+) (same|inverted) (\w+) (same|inverted)")
GATES = re.compile(r"gates (\w+) (\w+) (same|inverted) (\w+) (same|inverted)")
STEP = re.compile(r"step (\d+) (\d+)")
EDGE = re.compile(r"edge (\d+) (\w+) ([01])")
CHANGE = re.compile(r"change (\d+) (\w+) ([01xz])")
EXPECT = re.compile(r"expect (\d+) (\w+) ([01x])")
DONE = re.compile(r"done (\d+)")


class GateSimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    """A one-input cell, a latch whose input is its data pin and whose enable opens it while high, or a clock gate
    whose input is its clock pin and whose enable its latch takes while the clock is low."""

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
    gate: bool = False

    @property
    def kind(self):
        return "clock gate" if self.gate else "latch" if self.enable else "cell"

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
        """Whether the latch is open with these values, or None while its enable is unknown."""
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


@dataclass(frozen=True)
class Gate:
    """A clock gate output of the bench: it shows its clock source while the enable that its latch took while the
    clock was low is high, each source after its polarity, and is low otherwise."""

    clock: str
    clock_inverted: bool
    enable: str
    enable_inverted: bool

    def clock_level(self, values):
        value = values[self.clock]
        return "x" if value == "x" else str(int(value) ^ self.clock_inverted)

    def kept(self, held, values):
        """The enable that the gate's latch holds with these values, from the one it held before: '0', '1' or 'x'."""
        clock, enable = self.clock_level(values), values[self.enable]
        if clock == "1":
            return held
        return "x" if "x" in (clock, enable) else str(int(enable) ^ self.enable_inverted)

    def output(self, kept, values):
        clock = self.clock_level(values)
        return clock if clock != "1" else kept

    def races(self, step):
        """A step that changes the enable as the clock rises, so the enable kept depends on edge order."""
        return (self.clock_level(step.before) == "0" and self.clock_level(step.after) == "1"
                and self.enable in step.edges)


@dataclass
class Step:
    """One step of the bench. Before and after hold the inputs' values and those of the clock gate outputs, and
    kept the enable that each clock gate holds at the start."""

    number: int
    time: int
    before: dict = field(default_factory=dict)
    edges: dict = field(default_factory=dict)
    changes: list = field(default_factory=list)
    expected: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)
    kept: dict = field(default_factory=dict)

    @property
    def after(self):
        values = {**self.before, **{source: edge[2] for source, edge in self.edges.items()}}
        for output, gate in self.gates.items():
            values[output] = gate.output(gate.kept(self.kept[output], values), values)
        return values

    def kept_after(self):
        values = self.after
        return {output: gate.kept(self.kept[output], values) for output, gate in self.gates.items()}


@dataclass
class Run:
    follows: dict
    steps: list
    end: int
    latches: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)

    @property
    def outputs(self):
        return [*self.follows, *self.gates, *self.latches]

    def sources(self, output):
        """The inputs whose edges can move an output. A latch on a clock gate moves with its data and the gate's
        clock, never with the gate's enable alone."""
        if output in self.follows:
            return [self.follows[output][0]]
        if output in self.gates:
            return [self.gates[output].clock]
        latch = self.latches[output]
        enable = self.gates[latch.enable].clock if latch.enable in self.gates else latch.enable
        return [latch.data, enable]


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
    if len(inputs) == 2 and len(outputs) == 1:
        storage = _clock_gate if _gates_clock(code) else _latch
        return storage(f"{path}: {name}", name, code, inputs, outputs[0], unit, precision)

    # one input, one output, one assign and one (rise, fall) path between them
    assigns = ASSIGN.findall(code)
    specify = SPECIFY.findall(code)
    paths = PATH.findall(specify[0]) if len(specify) == 1 else []
    if len(inputs) != 1 or len(outputs) != 1:
        raise GateSimError(f"{path}: {name} is not a cell with one input and one output, nor a latch or clock gate")
    if len(assigns) != 1 or assigns[0][0] != outputs[0] or assigns[0][2] != inputs[0]:
        raise GateSimError(f"{path}: {name}: expected 'assign {outputs[0]} = {inputs[0]};' or its inverse")
    if len(paths) != 1 or paths[0][:2] != (inputs[0], outputs[0]) or specify[0].count(";") != 1:
        raise GateSimError(f"{path}: {name}: expected one specify path "
                           f"'({inputs[0]} => {outputs[0]}) = (rise, fall);'")
    return Cell(name, inputs[0], outputs[0], assigns[0][1] == "~", Fraction(paths[0][2]), Fraction(paths[0][3]),
                unit, precision)


def _gates_clock(code):
    """Whether a model of two inputs is a clock gate: its output is an AND, or its latch opens on a low input and
    no buffer drives the output."""
    always = ALWAYS.search(code)
    return bool(AND.search(code) or (always and always.group(3) and not BUFFER.search(code)))


def _body(where, code):
    """The module's statements outside its port list and specify block, and its setup or hold violation blocks."""
    body = BODY.search(code)
    if body is None:
        raise GateSimError(f"{where}: cannot find the module's ports and body")
    rest = PORT.sub(" ", SPECIFY.sub(" ", body.group(1)))
    return body.group(1), VIOLATION.sub(" ", rest), VIOLATION.findall(rest)


def _specify(where, code, paths, reference, data):
    """Delays of the paths, each given as (name, pattern, pins), and the setup and hold checks of data against the
    reference edge, one for any data edge or one for each."""
    specify = SPECIFY.findall(code)
    if len(specify) != 1:
        raise GateSimError(f"{where}: expected one specify block, found {len(specify)}")
    delays, checks = {}, {}
    for statement in (part.strip() for part in specify[0].split(";")):
        if not statement:
            continue
        for name, pattern, pins in paths:
            match = pattern.fullmatch(statement)
            if match and match.groups()[:len(pins)] == pins and name not in delays:
                delays[name] = match.groups()[len(pins):]
                break
        else:
            check = SETUPHOLD.fullmatch(statement)
            if (check and check.group(1, 2, 4) == (*reference, data) and None not in checks
                    and (check.group(3) not in checks if check.group(3) else not checks)):
                checks[check.group(3)] = check.group(5, 6, 7)
            else:
                raise GateSimError(f"{where}: cannot read specify statement {statement!r}, or it is a second one")
    return delays, checks


def _notifier(where, kind, checks, sensitivity, waits, regs, violations, state):
    """The setup and hold checks as (edge, setup, hold), once the notifier, the always block's sensitivity and the
    regs are found to agree with them."""
    notifiers = {check[2] for check in checks.values()} - {None}
    if len(notifiers) > 1:
        raise GateSimError(f"{where}: the checks name notifiers {', '.join(sorted(notifiers))}, expected one")
    notifier = notifiers.pop() if notifiers else None
    names = set() if "*" in sensitivity else {part for part in re.split(r"\s+or\s+|\s*,\s*",
                                                                       sensitivity.strip("() \t\n")) if part}
    if names and names - {notifier} != set(waits):
        raise GateSimError(f"{where}: the {kind}'s always block must wait on {' and '.join(waits)}, "
                           f"not {', '.join(sorted(names))}")
    if notifier is not None and notifier not in regs:
        raise GateSimError(f"{where}: notifier {notifier} is not a reg of the model")
    if any(violation[0] != notifier or violation[2] != state for violation in violations) or len(violations) > 1:
        raise GateSimError(f"{where}: expected at most one 'always @({notifier or 'notifier'}) {state} = 1'bx;'")
    unused = set(regs) - {state, notifier}
    if unused:
        raise GateSimError(f"{where}: reg {', '.join(sorted(unused))} has no part in the {kind}")
    return tuple((edge or "", Fraction(setup), Fraction(hold)) for edge, (setup, hold, _) in sorted(
        checks.items(), key=lambda item: item[0] or ""))


def _latch(where, name, code, inputs, output, unit, precision):
    """A latch model: one always block that copies data to its state while enable is high, and its paths."""
    body, rest, violations = _body(where, code)
    always = ALWAYS.findall(rest)
    if len(always) != 1 or always[0][2]:
        raise GateSimError(f"{where}: expected one 'always @(D or GATE) if (GATE) IQ = D;', with the model's "
                           f"own names, for a latch that is open while its enable is high")
    sensitivity, _, _, enable, state, data = always[0]
    if {enable, data} != set(inputs) or enable == data:
        raise GateSimError(f"{where}: the latch's if must test one input and copy the other, "
                           f"not 'if ({enable}) {state} = {data};'")
    rest = ALWAYS.sub(" ", rest)

    # state and output
    regs = [reg.strip() for names in REG.findall(rest) + OUTPUT_REG.findall(body) for reg in names.split(",")]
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

    delays, checks = _specify(where, code, (("data", LEVEL_PATH, (data, output)),
                                            ("enable", LEVEL_PATH, (enable, output)),
                                            ("enable", EDGE_PATH, (enable, output, data))), ("negedge", enable), data)
    if "data" not in delays:
        raise GateSimError(f"{where}: no data path '({data} => {output}) = (rise, fall);'")
    if "enable" not in delays:
        raise GateSimError(f"{where}: no enable path '({enable} => {output}) = (rise, fall);' or "
                           f"'(posedge {enable} => ({output} +: {data})) = (rise, fall);'")
    found = _notifier(where, "latch", checks, sensitivity, (data, enable), regs, violations, state)
    return Cell(name, data, output, False, Fraction(delays["data"][0]), Fraction(delays["data"][1]), unit, precision,
                enable, Fraction(delays["enable"][0]), Fraction(delays["enable"][1]), found)


def _clock_gate(where, name, code, inputs, output, unit, precision):
    """A clock gate model: a latch that copies the enable to its state while the clock is low, the clock and that
    state ANDed on the output, and one path from the clock."""
    _, rest, violations = _body(where, code)
    always = ALWAYS.findall(rest)
    if len(always) != 1 or not always[0][2]:
        raise GateSimError(f"{where}: expected one 'always @(CLK or GATE) if (!CLK) IQ = GATE;', with the model's "
                           f"own names, for a clock gate whose latch is open while its clock is low")
    sensitivity, _, _, clock, state, enable = always[0]
    if {clock, enable} != set(inputs) or clock == enable:
        raise GateSimError(f"{where}: the clock gate's if must test one input and copy the other, "
                           f"not 'if (!{clock}) {state} = {enable};'")
    rest = ALWAYS.sub(" ", rest)

    # state and output
    regs = [reg.strip() for names in REG.findall(rest) for reg in names.split(",")]
    rest = REG.sub(" ", rest)
    ands = [(left or gate_out, {first or gate_first, second or gate_second})
            for left, first, second, gate_out, gate_first, gate_second in AND.findall(rest)]
    rest = AND.sub(" ", rest)
    if state not in regs or ands != [(output, {clock, state})]:
        raise GateSimError(f"{where}: expected 'reg {state};' and 'assign {output} = {clock} & {state};' or "
                           f"'and ({output}, {clock}, {state});'")
    if rest.strip():
        raise GateSimError(f"{where}: cannot read {' '.join(rest.split())[:60]!r} in a clock gate model")

    delays, checks = _specify(where, code, (("clock", LEVEL_PATH, (clock, output)),), ("posedge", clock), enable)
    if "clock" not in delays:
        raise GateSimError(f"{where}: no clock path '({clock} => {output}) = (rise, fall);'")
    found = _notifier(where, "clock gate", checks, sensitivity, (clock, enable), regs, violations, state)
    return Cell(name, clock, output, False, Fraction(delays["clock"][0]), Fraction(delays["clock"][1]), unit,
                precision, enable, checks=found, gate=True)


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

    The chain stops at a port or at the output of a latch or clock gate, which starts a chain and never lies in one.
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
    follows, latches, gates, steps, end = {}, {}, {}, [], None
    inputs = {}
    outputs = {}
    held = {}
    known = set()
    expecting = False
    for number, line in enumerate(lines, 1):
        where = f"line {number}"
        if end is not None:
            raise GateSimError(f"{where}: {line!r} after the final line")
        step = steps[-1] if steps else None
        table = len(follows) + len(latches) + len(gates)

        if ((follow := FOLLOWS.fullmatch(line)) or (latch := LATCHES.fullmatch(line))
                or (gate := GATES.fullmatch(line))):
            output = (follow or latch or gate).group(1)
            if steps:
                raise GateSimError(f"{where}: table row after the first step")
            if output in outputs:
                raise GateSimError(f"{where}: a second table row for {output}")
            if output in inputs:
                raise GateSimError(f"{where}: {output} is an input of an earlier row")
            if follow:
                source, polarity = follow.group(2, 3)
                follows[output] = (source, polarity == "inverted")
                sources = [source]
            else:
                first, first_polarity, second, second_polarity = (latch or gate).group(2, 3, 4, 5)
                if first == second:
                    raise GateSimError(f"{where}: {output} has {first} as both its "
                                       f"{'data and its enable' if latch else 'clock and its enable'}")
                if latch:
                    latches[output] = Latch(first, first_polarity == "inverted", second,
                                            second_polarity == "inverted")
                    held[output] = "x"
                    sources = [first] if second in gates else [first, second]
                else:
                    gates[output] = Gate(first, first_polarity == "inverted", second, second_polarity == "inverted")
                    sources = [first, second]
            for source in sources:
                if source in outputs:
                    raise GateSimError(f"{where}: {source} is an output of an earlier row, and only a clock gate's "
                                       f"output may open a latch")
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
            kept = step.kept_after() if step is not None else dict.fromkeys(gates, "x")
            before = {**inputs, **{output: gate.output(kept[output], inputs) for output, gate in gates.items()}}
            steps.append(Step(index, time, before, gates=gates, kept=kept))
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
            if not expecting:
                for gated, gate in gates.items():
                    if gate.races(step):
                        raise GateSimError(f"{where}: step {index} changes {gate.enable} as {gate.clock} raises the "
                                           f"clock of {gated}, so the enable that its gate keeps is a race")
            values = step.after
            if output in follows:
                source, inverted = follows[output]
                if value == "x" or inputs[source] == "x" or int(inputs[source]) ^ inverted != int(value):
                    raise GateSimError(f"{where}: the bench expects {output} at {value} with {source} at "
                                       f"{inputs[source]}, against its own table")
            elif output in gates:
                gate = gates[output]
                own = values[output]
                if own == "x" and value != "x":
                    raise GateSimError(f"{where}: the bench expects {output} in step {index}, before its clock "
                                       f"gate has taken a known enable")
                if own != value:
                    raise GateSimError(f"{where}: the bench expects {output} at {value} with {gate.clock} at "
                                       f"{values[gate.clock]} and {gate.enable} at {values[gate.enable]}, where "
                                       f"its own table gives {own}")
            else:
                latch = latches[output]
                if latch.closes_on_data(step):
                    raise GateSimError(f"{where}: step {index} closes the latch of {output} while "
                                       f"{latch.data} changes, so the value it keeps is a race")
                held[output] = latch.value(held[output], step)
                if held[output] == "x" and value != "x":
                    raise GateSimError(f"{where}: the bench expects {output} in step {index}, before its latch "
                                       f"has taken a known value")
                if held[output] != value:
                    raise GateSimError(f"{where}: the bench expects {output} at {value} with {latch.data} at "
                                       f"{values[latch.data]} and {latch.enable} at {values[latch.enable]}, "
                                       f"where its own table keeps {held[output]}")
            if value != "x":
                known.add(output)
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
    unknown = [output for output in outputs if output not in known]
    if unknown:
        raise GateSimError(f"the bench never expects {', '.join(unknown)} at a known value")
    return Run(follows, steps, end, latches, gates)


# judgement

def judge(run):
    """Problems of a run: wrong values at the end of a step, glitches, changes ahead of their input, changes of a
    latch output while its latch is closed, and of a clock gate output while its gate is off."""
    problems = []
    values = dict.fromkeys(run.outputs, "x")
    for step in run.steps:
        counts = {}
        for time, output, value in step.changes:
            values[output] = value
            counts[output] = counts.get(output, 0) + 1
            sources = run.sources(output)
            latch = run.latches.get(output)
            edged = [source for source in sources if source in step.edges]
            if not edged:
                problems.append((output, f"{output} changes to {value} at {time} ps in step {step.number}, "
                                         f"with {' and '.join(sources)} held"))
            elif time <= min(step.edges[source][0] for source in edged):
                problems.append((output, f"{output} changes at {time} ps in step {step.number}, "
                                         f"not after the {' and '.join(edged)} edge at {step.time} ps"))
            elif latch and latch.open(step.before) is False and latch.open(step.after) is False:
                problems.append((output, f"{output} changes to {value} at {time} ps in step {step.number}, "
                                         f"with its latch closed by {latch.enable}"))
            elif output in run.gates and step.kept[output] == "0":
                problems.append((output, f"{output} changes to {value} at {time} ps in step {step.number}, "
                                         f"with its gate off by {run.gates[output].enable}"))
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
    """The cells of a latch output: to its data pin, to its enable pin from the input whose edge opens it (through
    the clock gate, where a gate's output opens it), and from its output on."""

    cell: Cell
    data: list
    enable: list
    after: list
    opener: str


@dataclass(frozen=True)
class GatePath:
    """The cells of a clock gate output: to the gate's clock pin, the gate, and from its output on."""

    name: str
    net: str
    cell: Cell
    clock: list
    after: list


def _parity(cells):
    return sum(cell.inverting for cell in cells) % 2 == 1


def _polarity(inverted):
    return "inverted" if inverted else "not inverted"


def _origin(start, storage):
    return f"through {storage[1].kind} {storage[0]}" if storage else f"from {start} and no latch or clock gate"


def _pins(driven, name, pins, checks):
    """Problems where a pin of a latch or gate comes from another source, or with the other polarity, than the
    bench's: checks holds (pin, source, inverted, twisted, what), where twisted is the netlist's polarity."""
    problems = []
    for pin, source, inverted, twisted, what in checks:
        start = back(driven, pins[pin])[0]
        if start != source:
            problems.append(f"{pin} of {name} comes from {start} in the netlist, the bench has {source}")
        elif twisted != inverted:
            problems.append(f"{what} is {_polarity(not inverted)} from {source} in the netlist, the bench has the "
                            f"opposite")
    return problems


def _paths(run, driven):
    """The cells from each output of the bench back to its inputs, and problems where they differ from its table.
    Clock gates come first, because a latch that a gate opens takes its path from the gate's."""
    paths, problems = {}, []
    for output in [*run.follows, *run.gates, *run.latches]:
        if output not in driven:
            problems.append((output, f"{output} is in the bench's table and driven by no instance"))
            continue
        start, cells = back(driven, output)
        storage = driven[start] if start in driven else None

        if output in run.follows:
            source, inverted = run.follows[output]
            if storage is not None:
                problems.append((output, f"{output} comes {_origin(start, storage)} in the netlist, the bench has "
                                         f"it follow {source}"))
            elif start != source:
                problems.append((output, f"{output} comes from {start} in the netlist, the bench has {source}"))
            elif _parity(cells) != inverted:
                problems.append((output, f"{output} is {_polarity(not inverted)} from {source} in the netlist, "
                                         f"the bench has the opposite"))
            paths[output] = cells
            continue

        if output in run.gates:
            row = run.gates[output]
            if storage is None or not storage[1].gate:
                problems.append((output, f"{output} comes {_origin(start, storage)} in the netlist, the bench has a "
                                         f"clock gate on {row.clock} and {row.enable}"))
                continue
            name, cell, pins = storage
            clock = back(driven, pins[cell.input])[1]
            found = _pins(driven, name, pins, (
                (cell.input, row.clock, row.clock_inverted, _parity(clock), f"{cell.input} of {name}"),
                (cell.enable, row.enable, row.enable_inverted, _parity(back(driven, pins[cell.enable])[1]),
                 f"{cell.enable} of {name}")))
            if _parity(cells):
                found.append(f"{output} is inverted from {cell.output} of {name} in the netlist, the bench has "
                             f"it not inverted")
            problems += [(output, problem) for problem in found]
            paths[output] = GatePath(name, start, cell, clock, cells)
            continue

        row = run.latches[output]
        if storage is None or storage[1].gate:
            problems.append((output, f"{output} comes {_origin(start, storage)} in the netlist, the bench has a "
                                     f"latch between {row.data} and it"))
            continue
        name, cell, pins = storage
        data = back(driven, pins[cell.input])[1]
        enable_start, enable = back(driven, pins[cell.enable])
        checks = [(cell.input, row.data, row.data_inverted, _parity(data) != _parity(cells), output)]
        opener = row.enable
        if row.enable in run.gates:
            gate = paths.get(row.enable)
            if gate is None:
                problems.append((output, f"{cell.enable} of {name} is opened by {row.enable}, whose clock gate "
                                         f"is not found"))
                continue
            if enable_start != gate.net:
                problems.append((output, f"{cell.enable} of {name} comes from {enable_start} in the netlist, the "
                                         f"bench has the clock gate {gate.name} of {row.enable}"))
            elif _parity(enable) != row.enable_inverted:
                problems.append((output, f"{cell.enable} of {name} is {_polarity(not row.enable_inverted)} from "
                                         f"{row.enable} in the netlist, the bench has the opposite"))
            opener = run.gates[row.enable].clock
            enable = [*gate.clock, gate.cell, *enable]
        else:
            checks.append((cell.enable, row.enable, row.enable_inverted, _parity(enable), f"{cell.enable} of {name}"))
        problems += [(output, problem) for problem in _pins(driven, name, pins, checks)]
        paths[output] = LatchPath(cell, data, enable, cells, opener)
    return paths, problems


def _through_latch(step, row, path):
    """The source edge that a latch output follows in a step, and the models' sum for it, or None.

    A data edge while the latch stays open takes the data chain, the latch's data path and the cells after it.
    An enable edge that opens the latch takes the enable chain and the latch's enable path, with the output edge
    that the data gives. A step that moves both sources is not summed, because the order in which the two edges
    reach the latch decides which of its paths the simulator takes. Where a clock gate opens the latch, its clock
    source stands for the enable and the gate lies in the enable chain.
    """
    data, enable = step.edges.get(row.data), step.edges.get(path.opener)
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
        through = "enable" if path.opener == row.enable else "gated"
        return through, path.opener, rising, (exact + written + after[0], summed + rounded + after[1])
    return None


def _through_gate(step, output, row, path):
    """The clock edge that a clock gate output follows in a step, and the models' sum for it, or None. The gate
    passes both clock edges while the enable that it holds is high, each along the clock chain, the gate's clock
    path and the cells after it."""
    clock = step.edges.get(row.clock)
    if clock is None or clock[1] == "x" or step.kept[output] != "1":
        return None
    rising = clock[2] == "1"
    return "gate", row.clock, rising, path_delay([*path.clock, path.cell, *path.after], rising)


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
                if output in run.gates:
                    found_path = _through_gate(step, output, run.gates[output], paths[output])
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
    kinds = [arrival.through for arrival in result.arrivals]
    if result.run.latches:
        print(f"  through latches: {kinds.count('data')} arrivals from a data edge while open and "
              f"{kinds.count('enable')} from an enable edge that opens")
    if result.run.gates:
        print(f"  through clock gates: {kinds.count('gate')} arrivals from a clock edge at the gated clock and "
              f"{kinds.count('gated')} at latches that it opens")
    print(f"gatesim: pass ({len(result.run.steps)} steps, {result.changes} output changes, "
          f"slowest {slowest.simulated / 1000:.3f} ns from {slowest.source} to {slowest.output})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
