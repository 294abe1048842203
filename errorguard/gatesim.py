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
PORT = re.compile(r"^\s*(input|output)\s+(\w+)\s*;", re.MULTILINE)
ASSIGN = re.compile(r"^\s*assign\s+(\w+)\s*=\s*(~?)\s*(\w+)\s*;", re.MULTILINE)
PATH = re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*(\d+(?:\.\d+)?)\s*,\s*(\d+(?:\.\d+)?)\s*\)\s*;")
SPECIFY = re.compile(r"\bspecify\b(.*?)\bendspecify\b", re.DOTALL)
ALWAYS = re.compile(r"\balways\b")

FOLLOWS = re.compile(r"follows (\w+) (\w+) (same|inverted)")
STEP = re.compile(r"step (\d+) (\d+)")
EDGE = re.compile(r"edge (\d+) (\w+) ([01])")
CHANGE = re.compile(r"change (\d+) (\w+) ([01xz])")
EXPECT = re.compile(r"expect (\d+) (\w+) ([01])")
DONE = re.compile(r"done (\d+)")


class GateSimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    input: str | None = None
    output: str | None = None
    inverting: bool = False
    rise: Fraction = Fraction(0)
    fall: Fraction = Fraction(0)
    unit: int = -9
    precision: int = -12
    storage: bool = False

    def delay(self, rising):
        """Delay of one output edge in ps, as written and as the simulator rounds it to the model's precision."""
        value = self.rise if rising else self.fall
        exact = value * Fraction(10) ** (self.unit + 12)
        step = Fraction(10) ** (self.precision + 12)
        return exact, math.floor(exact / step + Fraction(1, 2)) * step


@dataclass
class Step:
    number: int
    time: int
    edges: dict = field(default_factory=dict)
    changes: list = field(default_factory=list)
    expected: dict = field(default_factory=dict)


@dataclass
class Run:
    follows: dict
    steps: list
    end: int


@dataclass(frozen=True)
class Arrival:
    source: str
    rising: bool
    output: str
    step: int
    simulated: int
    summed: Fraction
    exact: Fraction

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
    ports = PORT.findall(code)
    if not ports:
        return Cell(name)
    if ALWAYS.search(code):
        return Cell(name, storage=True)

    # one input, one output, one assign and one (rise, fall) path between them
    inputs = [port for kind, port in ports if kind == "input"]
    outputs = [port for kind, port in ports if kind == "output"]
    assigns = ASSIGN.findall(code)
    specify = SPECIFY.findall(code)
    paths = PATH.findall(specify[0]) if len(specify) == 1 else []
    if len(inputs) != 1 or len(outputs) != 1:
        raise GateSimError(f"{path}: {name} is not a cell with one input and one output")
    if len(assigns) != 1 or assigns[0][0] != outputs[0] or assigns[0][2] != inputs[0]:
        raise GateSimError(f"{path}: {name}: expected 'assign {outputs[0]} = {inputs[0]};' or its inverse")
    if len(paths) != 1 or paths[0][:2] != (inputs[0], outputs[0]) or specify[0].count(";") != 1:
        raise GateSimError(f"{path}: {name}: expected one specify path "
                           f"'({inputs[0]} => {outputs[0]}) = (rise, fall);'")
    timescales = TIMESCALE.findall(code)
    if len(timescales) != 1:
        raise GateSimError(f"{path}: {name}: expected one `timescale, because the delays are in its unit")
    try:
        unit, precision = _timescale(TIMESCALE.search(code))
    except ValueError as error:
        raise GateSimError(f"{path}: {name}: unknown time unit {error}") from error
    return Cell(name, inputs[0], outputs[0], assigns[0][1] == "~", Fraction(paths[0][2]), Fraction(paths[0][3]),
                unit, precision)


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

def drivers(netlist, cells):
    """The driving instance of every net: {net: (instance, cell, input net)}."""
    try:
        found = instances(netlist)
    except BlockCheckError as error:
        raise GateSimError(str(error)) from error
    driven = {}
    for name, (cell_name, pins) in found.items():
        cell = cells.get(cell_name)
        if cell is None:
            raise GateSimError(f"{netlist}: instance {name}: no model of {cell_name}")
        if cell.storage:
            raise GateSimError(f"{netlist}: instance {name}: {cell_name} stores a level, and the path sums follow "
                               f"combinational cells only")
        if cell.input is None:
            if pins:
                raise GateSimError(f"{netlist}: instance {name}: {cell_name} has no signal pins")
            continue
        if set(pins) != {cell.input, cell.output}:
            raise GateSimError(f"{netlist}: instance {name}: expected pins {cell.input} and {cell.output} "
                               f"of {cell_name}, found {', '.join(sorted(pins)) or 'none'}")
        net = pins[cell.output]
        if net in driven:
            raise GateSimError(f"{netlist}: net {net} is driven by {driven[net][0]} and {name}")
        driven[net] = (name, cell, pins[cell.input])
    return driven


def chain(driven, output):
    """The input that an output comes from, and the cells on the way, input first."""
    cells = []
    net = output
    while net in driven:
        if len(cells) == len(driven):
            raise GateSimError(f"{output}: the path back from it closes a loop")
        _, cell, net = driven[net]
        cells.append(cell)
    if not cells:
        raise GateSimError(f"{output}: not driven by any instance")
    return net, cells[::-1]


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
    follows, steps, end = {}, [], None
    inputs = {}
    outputs = {}
    expecting = False
    for number, line in enumerate(lines, 1):
        where = f"line {number}"
        if end is not None:
            raise GateSimError(f"{where}: {line!r} after the final line")
        step = steps[-1] if steps else None

        if match := FOLLOWS.fullmatch(line):
            output, source, polarity = match.groups()
            if steps:
                raise GateSimError(f"{where}: table row after the first step")
            if output in follows:
                raise GateSimError(f"{where}: a second table row for {output}")
            follows[output] = (source, polarity == "inverted")
            outputs[output] = "x"
            inputs[source] = "x"

        elif match := STEP.fullmatch(line):
            index, time = map(int, match.groups())
            if not follows:
                raise GateSimError(f"{where}: a step before any table row")
            if step is not None and len(step.expected) != len(follows):
                raise GateSimError(f"{where}: step {step.number} has no expected value of "
                                   f"{', '.join(sorted(set(follows) - set(step.expected)))}")
            if index != len(steps):
                raise GateSimError(f"{where}: step {index} where step {len(steps)} was due")
            if step is not None and time <= step.time:
                raise GateSimError(f"{where}: step {index} at {time} ps is not after step {step.number}")
            steps.append(Step(index, time))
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
            if output not in follows:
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
            if output not in follows or output in step.expected:
                raise GateSimError(f"{where}: {output} is not an output still to be expected")
            source, inverted = follows[output]
            if inputs[source] == "x" or int(inputs[source]) ^ inverted != int(value):
                raise GateSimError(f"{where}: the bench expects {output} at {value} with {source} at "
                                   f"{inputs[source]}, against its own table")
            step.expected[output] = value
            expecting = True

        elif match := DONE.fullmatch(line):
            end = int(match.group(1))
            if step is None or len(step.expected) != len(follows):
                raise GateSimError(f"{where}: the final line before the last step has settled")

        else:
            raise GateSimError(f"{where}: cannot read {line!r}")

    if end is None:
        raise GateSimError("no final 'done' line, the run is cut short")
    return Run(follows, steps, end)


# judgement

def judge(run):
    """Problems of a run: wrong values at the end of a step, glitches, and changes ahead of their input."""
    problems = []
    values = {output: "x" for output in run.follows}
    for step in run.steps:
        counts = {}
        for time, output, value in step.changes:
            values[output] = value
            counts[output] = counts.get(output, 0) + 1
            source = run.follows[output][0]
            if source not in step.edges:
                problems.append((output, f"{output} changes to {value} at {time} ps in step {step.number}, "
                                         f"with {source} held"))
            elif time <= step.edges[source][0]:
                problems.append((output, f"{output} changes at {time} ps in step {step.number}, "
                                         f"not after the {source} edge at {step.edges[source][0]} ps"))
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


def arrivals(run, driven):
    """Simulated arrival at each output after every known edge of its input, beside the models' sum."""
    paths, problems = {}, []
    for output, (source, inverted) in run.follows.items():
        if output not in driven:
            problems.append((output, f"{output} is in the bench's table and driven by no instance"))
            continue
        start, cells = chain(driven, output)
        if start != source:
            problems.append((output, f"{output} comes from {start} in the netlist, the bench has {source}"))
        elif sum(cell.inverting for cell in cells) % 2 != inverted:
            problems.append((output, f"{output} is {'inverted' if not inverted else 'not inverted'} "
                                     f"from {source} in the netlist, the bench has the opposite"))
        paths[output] = cells

    found = []
    for step in run.steps:
        for output, (source, _) in run.follows.items():
            edge = step.edges.get(source)
            if output not in paths:
                continue
            times = [time for time, name, _ in step.changes if name == output]
            if edge is None or edge[1] == "x" or not times:
                continue
            rising = edge[2] == "1"
            exact, summed = path_delay(paths[output], rising)
            arrival = Arrival(source, rising, output, step.number, times[-1] - edge[0], summed, exact)
            found.append(arrival)
            if abs(arrival.simulated - summed) > AGREE_PS:
                problems.append((output, f"{arrival.name} in step {step.number}: {arrival.simulated} ps "
                                         f"simulated, {float(summed):g} ps from the models"))
    return found, problems


def untested(driven, run):
    """Netlist outputs, nets that no instance reads, with no row in the bench's table."""
    read = {net for _, _, net in driven.values()}
    return [(net, f"{net} is a netlist output with no row in the bench's table")
            for net in sorted(set(driven) - read - set(run.follows))]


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
    # Only the models that the netlist uses are compiled, because Icarus warns about the timing checks of a latch
    # model and any message fails the compile.
    try:
        used = {cell for cell, _ in instances(netlist).values()}
    except BlockCheckError as error:
        raise GateSimError(str(error)) from error
    files = [path for path in files if set(MODULE.findall(COMMENTS.sub("", path.read_text()))) & used]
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
    if compiled.returncode != 0 or compiled.stdout or compiled.stderr:
        text = (compiled.stderr or compiled.stdout).strip().splitlines()
        raise GateSimError(f"iverilog exit {compiled.returncode}: {text[0] if text else 'no message'} "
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
    print(f"gatesim: pass ({len(result.run.steps)} steps, {result.changes} output changes, "
          f"slowest {slowest.simulated / 1000:.3f} ns from {slowest.source} to {slowest.output})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
