"""Critical charge of a latch's storage and clock nodes: python -m errorguard.qcrit CELL [--corners tt ss].
The nodes are read from the cell's netlist. Where the cell still holds at 500 fC, or already flips at 0.1 fC, the
result is a bound and not a figure."""

import argparse
import csv
import itertools
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from errorguard.benches import lsup
from errorguard.characterise import ngspice
from errorguard.characterise.search import search
from errorguard.errors import shown

ROOT = ngspice.ROOT
OUT = ROOT / "build" / "qcrit"

# pulse, the defaults of ngspice's own SEE generator
TAU_RISE = 20e-12
TAU_FALL = 500e-12

# charge range
LOW_FC = 0.1
HIGH_FC = 500.0
STEPS = 10

# write, close, flip D, strike, judge
CLOSE = 1e-9
FLIP = 2e-9
EDGE = 0.1e-9
STRIKE = 4e-9
BEFORE = STRIKE - 50e-12
JUDGE = STRIKE + 5e-9
STOP = JUDGE + 0.1e-9
MAX_STEP = 5e-12
RAIL = 0.1

KINDS = ("storage", "clock", "pair")

# The kit's own corners for its 1.2 V cells, where VDD is the core supply. vddl is the same supply by the name that
# our corners give it, so a cell fed from vddl sees the kit's voltage at both kinds of corner.
KIT_CORNERS = {corner.name: corner for corner in (
    ngspice.Corner("kit_tt", "tt", 1.2, 25, {"vddl": 1.2}),
    ngspice.Corner("kit_ss", "ss", 1.08, 125, {"vddl": 1.08}),
)}


class QcritError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    """A latch. Storage and clock nodes left empty are found in the netlist by find_nodes, which also fills
    roles, (node, what it is) for every node."""
    name: str
    ports: tuple
    data: str
    enable: str
    storage: tuple = ()
    clock: tuple = ()
    rail: str = "vdd"
    enable_high: bool = True
    power: str = "VDD"
    ground: str = "VSS"
    corners: tuple = ("tt", "ss")
    netlist: str = "build/extracted/{name}.spice"
    roles: tuple = ()


CELLS = {
    "eghv_dlhq_1": Cell("eghv_dlhq_1", ("D", "GATE", "Q", "VDD", "VSS"), "D", "GATE"),
    "sg13g2_dlhq_1": Cell("sg13g2_dlhq_1", ("Q", "D", "GATE", "VDD", "VSS"), "D", "GATE", rail="vddl",
                          corners=tuple(KIT_CORNERS), netlist="build/kit/{name}.spice"),
}


@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    folder: Path
    supply: float


@dataclass(frozen=True)
class Strike:
    kind: str
    nodes: tuple
    stored: int

    @property
    def label(self):
        return f"{self.kind}_{'_'.join(node.lower() for node in self.nodes)}_d{self.stored}"


@dataclass(frozen=True)
class Figure:
    """The largest charge that left every storage node in place (safe_fc) and the least that flipped one
    (upset_fc). At an end of the range only one of them is known, and the figure is a bound."""
    safe_fc: float | None
    upset_fc: float | None
    runs: int

    @property
    def bound(self):
        if self.upset_fc is None:
            return "no upset"
        if self.safe_fc is None:
            return "upset"
        return None

    @property
    def fc(self):
        """The figure, or the charge of its bound: 500 fC where nothing flipped and 0.1 fC where all did."""
        return {"no upset": HIGH_FC, "upset": LOW_FC}.get(self.bound, self.safe_fc)

    def __str__(self):
        if self.bound == "no upset":
            return f"no upset up to {HIGH_FC:g} fC"
        if self.bound == "upset":
            return f"upset at {LOW_FC:g} fC"
        return f"{self.safe_fc:.1f} fC"


@dataclass(frozen=True)
class Row:
    corner: str
    supply: float
    strike: Strike
    levels: tuple
    figure: Figure
    sharing: bool | None = None
    roles: tuple = ()


# netlist

def check_pins(cell, netlist):
    ports = {port.lower() for port in cell.ports}
    for pin in (cell.data, cell.enable, cell.power, cell.ground):
        if pin.lower() not in ports:
            raise QcritError(f"{shown(netlist)}: {cell.name} has no port {pin}")


def check_cell(cell, netlist):
    """Refuse a cell whose ports differ from the netlist's or whose named nodes it does not hold."""
    try:
        _, body = lsup.subcircuit(netlist, lsup.Cell(cell.name, cell.ports, ()))
    except lsup.BenchError as error:
        raise QcritError(str(error)) from None
    nets = set()
    for words in body:
        plain = [word.lower() for word in words[1:] if "=" not in word]
        kind = words[0][0].lower()
        nets.update(plain[:-1] if kind == "x" else plain[:4] if kind == "m" else plain[:2])
    check_pins(cell, netlist)
    ports = {port.lower() for port in cell.ports}
    for node in cell.storage + cell.clock:
        if node.lower() not in nets or node.lower() in ports:
            raise QcritError(f"{shown(netlist)}: {cell.name} has no internal node {node}")
    if not cell.storage:
        raise QcritError(f"{cell.name}: no storage node named")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


def devices(cell, netlist):
    """The cell's MOS devices with their nets in lower case, and each net as the netlist first spells it."""
    try:
        _, body = lsup.subcircuit(netlist, lsup.Cell(cell.name, cell.ports, ()))
    except lsup.BenchError as error:
        raise QcritError(str(error)) from None
    found, spelled = [], {port.lower(): port for port in cell.ports}
    for words in body:
        plain = [word for word in words if "=" not in word]
        if plain[0][0].lower() == "c":
            continue
        model = plain[-1].lower()
        kind = "n" if "nmos" in model else "p" if "pmos" in model else None
        if plain[0][0].lower() not in "mx" or kind is None or len(plain) != 6:
            raise QcritError(f"{shown(netlist)}: {plain[0]} is neither a MOS device with four terminals nor a "
                             f"capacitor, which is all that the node finder reads")
        for net in plain[1:4]:
            spelled.setdefault(net.lower(), net)
        drain, gate, source = (net.lower() for net in plain[1:4])
        found.append(Device(plain[0], kind, drain, gate, source))
    return found, spelled


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name.lower())]


def inverters(found, power, ground):
    """Output nets of static inverters by input net: one NMOS to ground and one PMOS to power with one gate."""
    pulls = {}
    for device in found:
        ends = {device.drain, device.source}
        rail = ground if device.kind == "n" else power
        if rail in ends and len(ends) == 2:
            pulls.setdefault((device.gate, (ends - {rail}).pop()), set()).add(device.kind)
    outputs = {}
    for (gate, output), kinds in pulls.items():
        if kinds == {"n", "p"}:
            outputs.setdefault(gate, []).append(output)
    return outputs


def clock_levels(cell, found, outside):
    """Level of the enable pin and of every net reached from it through inverters, with the latch closed. The
    nets come in depth-first order, the branches of each net by name."""
    enable = cell.enable.lower()
    outputs = inverters(found, cell.power.lower(), cell.ground.lower())
    levels = {enable: 0 if cell.enable_high else 1}

    def visit(net):
        for output in sorted(outputs.get(net, ()), key=natural):
            if output not in outside and output not in levels:
                levels[output] = 1 - levels[net]
                visit(output)

    visit(enable)
    return levels


def feedback_loops(found, levels, outside):
    """Sets of nets that drive one another in a ring with the latch closed. A device whose gate is at a known level
    that turns it off is left out, and a net drives every net that a device it gates reaches through channels."""
    def conducts(device):
        on = 1 if device.kind == "n" else 0
        return levels.get(device.gate, on) == on

    live = [device for device in found if conducts(device)]

    # nets joined through channels, supplies and ports excluded
    group = {}

    def head(net):
        while group.setdefault(net, net) != net:
            net = group[net]
        return net

    for device in live:
        ends = [head(end) for end in (device.drain, device.source) if end not in outside]
        if len(ends) == 2:
            group[ends[0]] = ends[1]
    members = {}
    for net in list(group):
        members.setdefault(head(net), set()).add(net)

    # gate to channel graph
    driven = {}
    for device in live:
        if device.gate in outside:
            continue
        for end in (device.drain, device.source):
            if end not in outside:
                driven.setdefault(device.gate, set()).update(members[head(end)])

    def reached(start):
        seen, stack = set(), [start]
        while stack:
            for net in driven.get(stack.pop(), ()):
                if net not in seen:
                    seen.add(net)
                    stack.append(net)
        return seen

    reach = {net: reached(net) for net in driven}
    loops = []
    for net in sorted(reach, key=natural):
        if net in reach[net] and not any(net in loop for loop in loops):
            loops.append({other for other in reach[net] if net in reach.get(other, ())})
    return [loop for loop in loops if len(loop) > 1]


def roles(cell, found, spelled, storage, clock):
    """What each node is: a storage node written through a clocked device or driving an output, or a clock node
    and the net it inverts."""
    inverted = inverters(found, cell.power.lower(), cell.ground.lower())
    clocked = {net.lower() for net in clock + (cell.enable,)}
    inputs = {pin.lower() for pin in (cell.data, cell.enable, cell.power, cell.ground)}
    pins = {port.lower() for port in cell.ports} - inputs
    described = []
    for node in storage:
        net = node.lower()
        words = ["storage"]
        if any(device.gate in clocked and net in (device.drain, device.source) for device in found):
            words.append("written")
        driven = sorted({spelled[end] for device in found if device.gate == net
                         for end in (device.drain, device.source) if end in pins}, key=natural)
        words += [f"drives {pin}" for pin in driven]
        described.append((node, ", ".join(words)))
    for node in clock:
        sources = sorted((spelled[net] for net, ends in inverted.items() if node.lower() in ends), key=natural)
        described.append((node, ", ".join(["clock"] + [f"inverts {net}" for net in sources])))
    return tuple(described)


def find_nodes(cell, netlist):
    """The cell with its storage nodes, the nets of the one feedback loop that holds with the latch closed, and its
    clock nodes, the nets reached from the enable pin through inverters, each as the netlist spells it. Nodes
    that the cell already names are kept and checked instead."""
    found, spelled = devices(cell, netlist)
    check_pins(cell, netlist)
    outside = {port.lower() for port in cell.ports}
    storage, clock = cell.storage, cell.clock
    if not storage or not clock:
        levels = clock_levels(cell, found, outside)
        if len(levels) == 1:
            raise QcritError(f"{shown(netlist)}: {cell.name} has no internal clock node, since {cell.enable} "
                             f"drives no inverter")
        clock = clock or tuple(spelled[net] for net in levels if net != cell.enable.lower())
    if not storage:
        loops = feedback_loops(found, levels, outside)
        if len(loops) != 1:
            listed = "; ".join(" ".join(sorted((spelled[net] for net in loop), key=natural)) for loop in loops)
            raise QcritError(f"{shown(netlist)}: {cell.name} has " + (
                f"{len(loops)} feedback loops with the latch closed ({listed}), where the runner needs one"
                if loops else "no feedback loop with the latch closed"))
        storage = tuple(sorted((spelled[net] for net in loops[0]), key=natural))
    resolved = replace(cell, storage=storage, clock=clock)
    check_cell(resolved, netlist)
    return replace(resolved, roles=roles(resolved, found, spelled, storage, clock))


# decks

def probe(node):
    return f"xcell.{node.lower()}"


def pwl(points):
    return "PWL(" + " ".join(f"{moment:.6g} {level:.9g}" for moment, level in points) + ")"


def amplitude(charge_fc, count):
    """Peak of each source's EXP term, whose integral A (tau_fall - tau_rise) is its share of the charge."""
    return charge_fc * 1e-15 / count / (TAU_FALL - TAU_RISE)


def deck(cell, setup, stored, strike=None, charge_fc=0.0, levels=None):
    """The written and closed latch, with D opposite to the stored bit. A strike drives each of its nodes away
    from its level in `levels`: out of a node at 1, into a node at 0."""
    supply = setup.supply
    opened, closed = (supply, 0.0) if cell.enable_high else (0.0, supply)
    written = supply if stored else 0.0
    nodes = []
    for port in cell.ports:
        nodes.append({cell.data.lower(): "d", cell.enable.lower(): "enable", cell.power.lower(): "vdd",
                      cell.ground.lower(): "vss"}.get(port.lower(), f"pin_{port.lower()}"))
    text = f"""\
* {cell.name} stored {stored} {strike.label if strike else 'no strike'} {charge_fc:.6g} fC
.include {Path(setup.header).resolve()}
.include {Path(setup.netlist).resolve()}
VVDD vdd 0 {supply:.9g}
VVSS vss 0 0
VENABLE enable 0 {pwl([(0, opened), (CLOSE, opened), (CLOSE + EDGE, closed)])}
VD d 0 {pwl([(0, written), (FLIP, written), (FLIP + EDGE, supply - written)])}
XCELL {' '.join(nodes)} {cell.name}
"""
    if strike is not None:
        peak = amplitude(charge_fc, len(strike.nodes))
        for number, node in enumerate(strike.nodes):
            if levels[node] not in (0, 1):
                raise QcritError(f"{strike.label}: no level for {node}")
            ends = f"{probe(node)} 0" if levels[node] else f"0 {probe(node)}"
            text += f"ISTRIKE{number} {ends} EXP(0 {peak:.9g} {STRIKE:g} {TAU_RISE:g} {STRIKE:g} {TAU_FALL:g})\n"
    text += f".tran 1p {STOP:g} 0 {MAX_STEP:g}\n"
    measures = {}
    for number, node in enumerate(cell.storage):
        measures[f"before_s{number}"] = f"find v({probe(node)}) at={BEFORE:g}"
        measures[f"after_s{number}"] = f"find v({probe(node)}) at={JUDGE:g}"
    for number, node in enumerate(cell.clock):
        measures[f"before_c{number}"] = f"find v({probe(node)}) at={BEFORE:g}"
    text += "".join(f".meas tran {name} {body}\n" for name, body in measures.items()) + ".end\n"
    return text, list(measures)


# levels and flips

def level(voltage, supply, what):
    if voltage > (1 - RAIL) * supply:
        return 1
    if voltage < RAIL * supply:
        return 0
    raise QcritError(f"{what} is at {voltage:.4g} V, not within {RAIL:.0%} of a rail of {supply:g} V (undecided)")


def read_levels(cell, values, supply, where, moment="before"):
    """Each node's level from one run: every storage and clock node before the pulse, or every storage node at
    the judging time."""
    found = {}
    groups = (("s", cell.storage),) if moment == "after" else (("s", cell.storage), ("c", cell.clock))
    for tag, nodes in groups:
        for number, node in enumerate(nodes):
            found[node] = level(values[f"{moment}_{tag}{number}"], supply, f"{where}: {node} {moment} the pulse")
    return found


def upset(cell, strike, values, state, supply, where):
    """True when a storage node ends on the other rail from where it stood just before the pulse."""
    before = read_levels(cell, values, supply, where)
    for node, found in before.items():
        if found != state[node]:
            raise QcritError(f"{where}: {node} stands at {found} before the pulse, where the run without a strike "
                             f"had {state[node]}")
    after = read_levels(cell, values, supply, where, "after")
    return any(after[node] != before[node] for node in cell.storage)


# runs

def states(cell, setups, run, pool):
    """Every node's level, stored 0 and stored 1, at each corner, from a run with no strike."""
    jobs = {}
    for corner, setup in setups.items():
        for stored in (0, 1):
            text, names = deck(cell, setup, stored)
            jobs[corner, stored] = pool.submit(run, text, setup.folder / f"state_d{stored}", names)
    found = {}
    for (corner, stored), job in jobs.items():
        where = setups[corner].folder / f"state_d{stored}"
        found[corner, stored] = read_levels(cell, job.result(), setups[corner].supply, where)
    return found


def strikes(cell, state, pairs=None):
    """Single strikes on every storage and clock node, and pairs of storage nodes that hold the same level. Given
    pairs, only those are struck, and each must hold one level with either bit stored."""
    found = []
    for stored in (0, 1):
        levels = state[stored]
        found += [Strike("storage", (node,), stored) for node in cell.storage]
        found += [Strike("clock", (node,), stored) for node in cell.clock]
        if pairs is None:
            found += [Strike("pair", pair, stored) for pair in itertools.combinations(cell.storage, 2)
                      if levels[pair[0]] == levels[pair[1]]]
            continue
        for first, second in pairs:
            if levels[first] != levels[second]:
                raise QcritError(f"{cell.name}: the pair {first} and {second} holds {levels[first]} and "
                                 f"{levels[second]} with {stored} stored, so a strike of one sign cannot drive both "
                                 "away from their levels")
            found.append(Strike("pair", (first, second), stored))
    return found


def critical(cell, setup, strike, levels, run):
    """Bisect the charge of one strike on the logarithm of the charge, both ends first."""
    folder = setup.folder / strike.label
    count = itertools.count()

    def holds(exponent):
        charge = math.exp(exponent)
        where = folder / f"{next(count):02d}"
        text, names = deck(cell, setup, strike.stored, strike, charge, levels)
        values = run(text, where, names)
        return not upset(cell, strike, values, levels, setup.supply, where)

    try:
        found = search(holds, math.log(LOW_FC), math.log(HIGH_FC), STEPS, works_above=False)
    except ValueError:
        raise QcritError(f"{folder}: no upset at {HIGH_FC:g} fC but an upset at {LOW_FC:g} fC") from None
    if found.bound == "works":
        return Figure(HIGH_FC, None, found.calls)
    if found.bound == "fails":
        return Figure(None, LOW_FC, found.calls)
    return Figure(math.exp(found.working), math.exp(found.failing), found.calls)


def sharing(pair, first, second):
    """A pair shares charge when its joint figure lies below both single-node figures. A bound counts as its
    charge, so a node with no upset up to 500 fC counts as 500 fC."""
    return pair.fc < first.fc and pair.fc < second.fc


def study(cell, setups, run=ngspice.run, workers=None, pairs=None):
    """Rows of every strike at every corner. setups maps each corner's name to its Setup. pairs, when given, are
    the pairs of storage nodes to strike in place of every pair at one level."""
    if not setups:
        raise QcritError(f"{cell.name}: no corner")
    for setup in setups.values():
        for path, what in ((setup.header, "header"), (setup.netlist, "netlist")):
            if not Path(path).is_file():
                raise QcritError(f"{shown(path)}: no {what} file")
    resolved = {find_nodes(cell, setup.netlist) for setup in setups.values()}
    if len(resolved) != 1:
        raise QcritError(f"{cell.name}: the corners' netlists give different nodes: "
                         + "; ".join(sorted(" ".join(found.storage + found.clock) for found in resolved)))
    cell = resolved.pop()
    described = dict(cell.roles)

    # an extracted netlist names the nets in lower case
    if pairs is not None:
        storage = {node.lower(): node for node in cell.storage}
        for pair in pairs:
            strange = [node for node in pair if node.lower() not in storage]
            if strange:
                raise QcritError(f"{cell.name}: {strange[0]} of the pair {' and '.join(pair)} is not one of the "
                                 f"storage nodes {' '.join(cell.storage)}")
        pairs = [tuple(storage[node.lower()] for node in pair) for pair in pairs]

    with ThreadPoolExecutor(max_workers=workers or ngspice.workers()) as pool:
        state = states(cell, setups, run, pool)
        planned = [(corner, strike) for corner in setups
                   for strike in strikes(cell, {stored: state[corner, stored] for stored in (0, 1)}, pairs)]
        jobs = [pool.submit(critical, cell, setups[corner], strike, state[corner, strike.stored], run)
                for corner, strike in planned]
        figures = [job.result() for job in jobs]

    rows = [Row(corner, setups[corner].supply, strike,
                tuple(state[corner, strike.stored][node] for node in strike.nodes), figure,
                roles=tuple(described[node] for node in strike.nodes))
            for (corner, strike), figure in zip(planned, figures)]
    single = {(row.corner, row.strike.stored, row.strike.nodes[0]): row.figure for row in rows
              if row.strike.kind == "storage"}
    return [replace(row, sharing=sharing(row.figure, *(single[row.corner, row.strike.stored, node]
                                                        for node in row.strike.nodes)))
            if row.strike.kind == "pair" else row for row in rows]


# results

def least(rows, kind, corner):
    """The row of the lowest figure among one kind of strike at one corner, the first of equals, or None."""
    found = [row for row in rows if row.corner == corner and row.strike.kind == kind
             and (kind != "pair" or row.sharing)]
    return min(found, key=lambda row: row.figure.fc, default=None)


FIELDS = ("cell", "corner", "supply_v", "stored", "strike", "nodes", "levels", "result", "qcrit_fc", "upset_fc",
          "runs", "charge_sharing", "roles")


def write_table(cell, rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(FIELDS)
        for row in rows:
            figure = row.figure
            writer.writerow([cell.name, row.corner, f"{row.supply:g}", row.strike.stored, row.strike.kind,
                             " ".join(row.strike.nodes), " ".join(map(str, row.levels)),
                             figure.bound or "figure", f"{figure.fc:.6g}",
                             "" if figure.upset_fc is None else f"{figure.upset_fc:.6g}", figure.runs,
                             "" if row.sharing is None else "yes" if row.sharing else "no", "; ".join(row.roles)])


def summary(cell, rows, corners):
    lines = []
    for corner in corners:
        for kind in KINDS:
            row = least(rows, kind, corner)
            name = f"{cell.name} {corner} {kind}_min_fc"
            if row is None:
                lines.append(f"{name}: none" + (" (no pair is listed as charge-sharing)" if kind == "pair" else ""))
                continue
            text = f"{name} = {row.figure.fc:.1f} ({' '.join(row.strike.nodes)}, stored {row.strike.stored}"
            lines.append(text + (f", {row.figure}, a bound)" if row.figure.bound else ")"))
        listed = sorted({(row.strike.nodes, row.strike.stored) for row in rows
                         if row.corner == corner and row.sharing})
        pairs = ", ".join(f"{' '.join(nodes)} stored {stored}" for nodes, stored in listed) or "none"
        lines.append(f"{cell.name} {corner} charge-sharing pairs: {pairs}")
    return lines


def corner_setups(cell, names, netlist, folder):
    setups = {}
    for name in names:
        corner = KIT_CORNERS.get(name) or ngspice.corner(name)
        supply = corner.vdd if cell.rail == "vdd" else corner.params.get(cell.rail)
        if supply is None:
            raise QcritError(f"corner {name} has no {cell.rail}")
        where = Path(folder) / "runs" / name
        where.mkdir(parents=True, exist_ok=True)
        header = where / "header.spice"
        header.write_text(ngspice.header(corner))
        setups[name] = Setup(header, Path(netlist), where, float(supply))
    return setups


def describe(args):
    known = CELLS.get(args.cell)
    given = {"ports": args.ports, "data": args.data, "enable": args.enable, "storage": args.storage,
             "clock": args.clock, "rail": args.rail}
    if known is None:
        missing = [name for name in ("ports", "data", "enable") if not given[name]]
        if missing:
            raise QcritError(f"{args.cell} is not one of {', '.join(CELLS)}, so give "
                             + ", ".join(f"--{name}" for name in missing))
        known = Cell(args.cell, tuple(args.ports), args.data, args.enable)
    changes = {name: tuple(value) if isinstance(value, list) else value for name, value in given.items() if value}
    if args.enable_low:
        changes["enable_high"] = False
    return replace(known, **changes)


def main(argv=None, run=ngspice.run):
    parser = argparse.ArgumentParser(prog="python -m errorguard.qcrit", description=__doc__)
    parser.add_argument("cell", help=f"one of {', '.join(CELLS)}, or another latch described by the options")
    parser.add_argument("--netlist", type=Path,
                        help="the cell's netlist (default build/extracted/CELL.spice, build/kit/ for the kit's)")
    parser.add_argument("--corners", nargs="+",
                        help=f"corners of the specification or the kit's own ({', '.join(KIT_CORNERS)}); default "
                             "tt ss, and the kit's for its cells")
    parser.add_argument("--out", type=Path, help="table and run folders (default build/qcrit/CELL)")
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default: one for each CPU)")
    parser.add_argument("--ports", nargs="+", help="the subcircuit's ports in order")
    parser.add_argument("--data", help="data input")
    parser.add_argument("--enable", help="enable input, transparent while high")
    parser.add_argument("--enable-low", action="store_true", help="the latch is transparent while enable is low")
    parser.add_argument("--storage", nargs="+", help="storage nodes, instead of the feedback loop's nets")
    parser.add_argument("--clock", nargs="+", help="internal clock nodes, instead of the enable pin's inverters")
    parser.add_argument("--rail", help="the corner's value that feeds the cell: vdd or a corner parameter (vddl)")
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        parser.error("--workers takes a whole number of at least 1")

    started, before = time.monotonic(), dict(ngspice.counts)
    try:
        cell = describe(args)
        netlist = args.netlist or ROOT / cell.netlist.format(name=cell.name)
        out = args.out or OUT / cell.name
        corners = args.corners or list(cell.corners)
        setups = corner_setups(cell, corners, netlist, out)
        rows = study(cell, setups, run, args.workers)
        write_table(cell, rows, out / "qcrit.csv")
    except (QcritError, ngspice.SimulationError) as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1

    for line in summary(cell, rows, corners):
        print(line)
    simulated, reused = (ngspice.counts[kind] - before[kind] for kind in ("simulated", "reused"))
    print(f"qcrit: {len(rows)} strikes, {sum(row.figure.runs for row in rows) + 2 * len(setups)} runs "
          f"({simulated} simulated, {reused} reused) in {time.monotonic() - started:.0f} s; "
          f"table {shown(out / 'qcrit.csv')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
