"""Critical charge of a latch's or a clock gate's storage, clock and output nodes: python -m errorguard.qcrit CELL
[--corners tt ss]. The nodes are read from the cell's netlist. Where the cell still holds at 500 fC, or already flips
at 0.1 fC, the result is a bound and not a figure."""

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

# A clock gate first writes its load through one GCLK pulse with GATE at 1, then takes GATE's bit while CLK is low,
# turns the load's D over, closes on CLK and turns GATE over. The extracted clock gate's core takes 2.2 ns at ss from
# GATE falling to X2 and X4 at half the supply, and the load about as long, so every step is given 3.5 ns.
LOAD_RISE = 0.5e-9
LOAD_FALL = 4e-9
SET = 4.2e-9
LOAD_FLIP = 4.5e-9
GATE_CLOSE = 8e-9
GATE_FLIP = 8.5e-9
GATE_STRIKE = 10.5e-9

# The clock figure is the least of the clock nodes and the output stage.
GROUPS = {"storage": ("storage",), "clock": ("clock", "output"), "pair": ("pair",)}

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
    """A latch, or a clock gate whose latch holds the enable. A clock gate names its gated clock pin (output) and the
    latch of CELLS that the pin drives in every deck (load). Storage, clock and output stage nodes left empty are
    found in the netlist by find_nodes, which also fills roles, (node, what it is) for every node, and loaded, the
    load with its own nodes found."""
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
    output: str = ""
    load: str = ""
    stage: tuple = ()
    loaded: "Cell | None" = None


CELLS = {
    "eghv_dlhq_1": Cell("eghv_dlhq_1", ("D", "GATE", "Q", "VDD", "VSS"), "D", "GATE"),
    "sg13g2_dlhq_1": Cell("sg13g2_dlhq_1", ("Q", "D", "GATE", "VDD", "VSS"), "D", "GATE", rail="vddl",
                          corners=tuple(KIT_CORNERS), netlist="build/kit/{name}.spice"),
    "eghv_lgcp_1": Cell("eghv_lgcp_1", ("CLK", "GATE", "GCLK", "VDD", "VSS"), "GATE", "CLK", enable_high=False,
                        output="GCLK", load="eghv_dlhq_1"),
    "sg13g2_lgcp_1": Cell("sg13g2_lgcp_1", ("GCLK", "CLK", "GATE", "VDD", "VSS"), "GATE", "CLK", rail="vddl",
                          enable_high=False, corners=tuple(KIT_CORNERS), netlist="build/kit/{name}.spice",
                          output="GCLK", load="sg13g2_dlhq_1"),
}


@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    folder: Path
    supply: float
    load: Path | None = None


@dataclass(frozen=True)
class Strike:
    """One strike. stored is the latch's bit (a clock gate's latched enable), phase says whether the latch is closed
    or open, and load is the bit that a clock gate's load holds with its D opposite, or None where GCLK is high."""
    kind: str
    nodes: tuple
    stored: int
    phase: str = "closed"
    load: int | None = None

    @property
    def label(self):
        text = f"{self.kind}_{'_'.join(node.lower() for node in self.nodes)}_d{self.stored}"
        return text + ("_open" if self.phase == "open" else "") + ("" if self.load is None else f"_q{self.load}")

    @property
    def scenario(self):
        return self.stored, self.phase, self.load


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
    for pin in (cell.data, cell.enable, cell.power, cell.ground) + ((cell.output,) if cell.output else ()):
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
    for node in cell.storage + cell.clock + tuple(node for node in cell.stage if node.lower() != cell.output.lower()):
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


def output_stage(cell, found, spelled):
    """A clock gate's output stage: the input of the inverter that drives the output pin, and the pin."""
    inputs = [net for net, outputs in inverters(found, cell.power.lower(), cell.ground.lower()).items()
              if cell.output.lower() in outputs]
    if len(inputs) != 1:
        raise QcritError(f"{cell.name}: {len(inputs)} inverters drive {cell.output}, where the runner needs one")
    return spelled[inputs[0]], cell.output


def roles(cell, found, spelled, storage, clock, stage=()):
    """What each node is: a storage node written through a clocked device or driving an output, a clock node and the
    net it inverts, or a node of a clock gate's output stage with the nets that switch it."""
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
    for node in stage:
        net = node.lower()
        sources = sorted((spelled[gate] for gate, ends in inverted.items() if net in ends), key=natural)
        if sources:
            described.append((node, ", ".join(["output stage"] + [f"inverts {gate}" for gate in sources])))
            continue
        gates = sorted({spelled[device.gate] for device in found if net in (device.drain, device.source)},
                       key=natural)
        described.append((node, f"output stage, switched by {' '.join(gates)}"))
    return tuple(described)


def find_nodes(cell, netlist, load=None):
    """The cell with its storage nodes, the nets of the one feedback loop that holds with the latch closed, and its
    clock nodes, the nets reached from the enable pin through inverters, each as the netlist spells it. Nodes
    that the cell already names are kept and checked instead. A clock gate also gets its output stage and its
    load, found in the load's netlist."""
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
    stage, loaded = cell.stage, None
    if cell.output and cell.enable_high:
        raise QcritError(f"{cell.name}: a clock gate's latch must be open while {cell.enable} is low, so that GCLK "
                         f"follows {cell.enable} with the latch closed")
    if cell.output:
        stage = stage or output_stage(cell, found, spelled)
        loaded = find_load(cell, load)
    resolved = replace(cell, storage=storage, clock=clock, stage=stage, loaded=loaded)
    check_cell(resolved, netlist)
    return replace(resolved, roles=roles(resolved, found, spelled, storage, clock, stage))


def find_load(cell, netlist):
    """The latch that a clock gate's output drives, with its nodes. GCLK pulses high, so the load must be a latch
    that is transparent while its enable is high."""
    if cell.load not in CELLS or CELLS[cell.load].output:
        raise QcritError(f"{cell.name}: its load {cell.load or '(none)'} is not one of the latches "
                         + ", ".join(name for name, known in CELLS.items() if not known.output))
    if netlist is None or not Path(netlist).is_file():
        raise QcritError(f"{shown(netlist) if netlist else cell.load}: no netlist of the load {cell.load}")
    load = CELLS[cell.load]
    if not load.enable_high:
        raise QcritError(f"{cell.name}: its load {load.name} holds while its enable is high, so GCLK can't write it")
    return find_nodes(load, netlist)


# decks

LOAD = "xload"


def probe(node):
    return f"xcell.{node.lower()}"


def reached(cell, node):
    """The deck's net of a node: the load's nodes by their own instance, the output pin by its net."""
    if node.lower().startswith(f"{LOAD}."):
        return node.lower()
    if cell.output and node.lower() == cell.output.lower():
        return "gclk"
    return probe(node)


def pwl(points):
    return "PWL(" + " ".join(f"{moment:.6g} {level:.9g}" for moment, level in points) + ")"


def amplitude(charge_fc, count):
    """Peak of each source's EXP term, whose integral A (tau_fall - tau_rise) is its share of the charge."""
    return charge_fc * 1e-15 / count / (TAU_FALL - TAU_RISE)


def moments(cell):
    """Strike, the check of every level before it, the judging time and the end of a cell's deck."""
    if not cell.output:
        return STRIKE, BEFORE, JUDGE, STOP
    return GATE_STRIKE, GATE_STRIKE - (STRIKE - BEFORE), GATE_STRIKE + (JUDGE - STRIKE), GATE_STRIKE + (STOP - STRIKE)


def tag(stored, phase="closed", load=None):
    return f"d{stored}" + ("_open" if phase == "open" else "") + ("" if load is None else f"_q{load}")


def load_nodes(cell):
    return tuple(f"{LOAD}.{node}" for node in cell.loaded.storage) if cell.output else ()


def latch_output(latch):
    """A latch's one output pin, the port that is none of its inputs and supplies."""
    inputs = {pin.lower() for pin in (latch.data, latch.enable, latch.power, latch.ground)}
    found = [port for port in latch.ports if port.lower() not in inputs]
    if len(found) != 1:
        raise QcritError(f"{latch.name}: {len(found)} output pins ({' '.join(found)}), where a load has one")
    return found[0]


def watched(cell):
    """Groups of measured nodes, (tag, nodes, judged after the pulse as well as before it)."""
    groups = [("s", cell.storage, True), ("c", cell.clock, False)]
    if cell.output:
        groups += [("o", cell.stage, False), ("l", load_nodes(cell), True)]
    return groups


def instance(name, cell, nets, other):
    return f"{name} {' '.join(nets.get(port.lower(), f'{other}{port.lower()}') for port in cell.ports)} {cell.name}\n"


def latch_sources(cell, supply, stored):
    """Write the bit, close the latch and turn D over."""
    opened, closed = (supply, 0.0) if cell.enable_high else (0.0, supply)
    written = supply if stored else 0.0
    nets = {cell.data.lower(): "d", cell.enable.lower(): "enable", cell.power.lower(): "vdd",
            cell.ground.lower(): "vss"}
    return (f"VENABLE enable 0 {pwl([(0, opened), (CLOSE, opened), (CLOSE + EDGE, closed)])}\n"
            f"VD d 0 {pwl([(0, written), (FLIP, written), (FLIP + EDGE, supply - written)])}\n"
            + instance("XCELL", cell, nets, "pin_"))


def gate_sources(cell, supply, stored, phase, load):
    """One GCLK pulse with GATE at 1 writes the load's first bit. GATE then takes the stored bit while the latch is
    open and the load's D turns over. In the closed phase CLK rises and GATE turns over as well, and in the open
    phase CLK stays low. A load of None keeps its D at 0, for a state in which GCLK is high."""
    opened, closed = (supply, 0.0) if cell.enable_high else (0.0, supply)
    bit = supply if stored else 0.0
    enable = [(0, opened), (LOAD_RISE, opened), (LOAD_RISE + EDGE, closed), (LOAD_FALL, closed),
              (LOAD_FALL + EDGE, opened)]
    data = [(0, supply), (SET, supply), (SET + EDGE, bit)]
    if phase == "closed":
        enable += [(GATE_CLOSE, opened), (GATE_CLOSE + EDGE, closed)]
        data += [(GATE_FLIP, bit), (GATE_FLIP + EDGE, supply - bit)]
    held = supply * (load or 0)
    written = [(0, held)] if load is None else [(0, held), (LOAD_FLIP, held), (LOAD_FLIP + EDGE, supply - held)]
    nets = {cell.data.lower(): "d", cell.enable.lower(): "enable", cell.output.lower(): "gclk",
            cell.power.lower(): "vdd", cell.ground.lower(): "vss"}
    latch = cell.loaded
    loaded = {latch.data.lower(): "load_d", latch.enable.lower(): "gclk", latch.power.lower(): "vdd",
              latch.ground.lower(): "vss"}
    return (f"VENABLE enable 0 {pwl(enable)}\nVD d 0 {pwl(data)}\nVLOAD load_d 0 {pwl(written)}\n"
            + instance("XCELL", cell, nets, "pin_") + instance(LOAD.upper(), latch, loaded, "load_"))


def deck(cell, setup, stored, strike=None, charge_fc=0.0, levels=None, phase="closed", load=None):
    """The written and closed latch, with D opposite to the stored bit, or a clock gate as gate_sources sets it up,
    with its load on GCLK. A strike drives each of its nodes away from its level in `levels`: out of a node at 1,
    into a node at 0. A strike takes its phase and load from the strike."""
    if strike is not None:
        phase, load = strike.phase, strike.load
        if phase == "open" and strike.kind in ("storage", "pair"):
            raise QcritError(f"{strike.label}: no storage node is struck while the latch is open, because it "
                             f"follows {cell.data} then")
    if phase not in ("closed", "open") or (not cell.output and (phase, load) != ("closed", None)):
        raise QcritError(f"{cell.name}: no deck for the latch {phase}" + ("" if load is None else " with a load"))
    supply = setup.supply
    label = strike.label if strike else "no strike"
    state = f"stored {stored}" if not cell.output else tag(stored, phase, load)
    text = f"* {cell.name} {state} {label} {charge_fc:.6g} fC\n.include {Path(setup.header).resolve()}\n"
    text += f".include {Path(setup.netlist).resolve()}\n"
    if cell.output:
        text += f".include {Path(setup.load).resolve()}\n"
    text += f"VVDD vdd 0 {supply:.9g}\nVVSS vss 0 0\n"
    text += gate_sources(cell, supply, stored, phase, load) if cell.output else latch_sources(cell, supply, stored)

    moment, before, judge, stop = moments(cell)
    if strike is not None:
        peak = amplitude(charge_fc, len(strike.nodes))
        for number, node in enumerate(strike.nodes):
            if levels[node] not in (0, 1):
                raise QcritError(f"{strike.label}: no level for {node}")
            ends = f"{reached(cell, node)} 0" if levels[node] else f"0 {reached(cell, node)}"
            text += (f"ISTRIKE{number} {ends} EXP(0 {peak:.9g} {moment:g} {TAU_RISE:g} {moment:g} "
                     f"{TAU_FALL:g})\n")
    text += f".tran 1p {stop:g} 0 {MAX_STEP:g}\n"
    measures = {}
    for group, nodes, judged in watched(cell):
        for number, node in enumerate(nodes):
            measures[f"before_{group}{number}"] = f"find v({reached(cell, node)}) at={before:g}"
            if judged:
                measures[f"after_{group}{number}"] = f"find v({reached(cell, node)}) at={judge:g}"
    if cell.output:
        measures["before_q"] = f"find v(load_{latch_output(cell.loaded).lower()}) at={before:g}"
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
    """Each node's level from one run: every measured node before the pulse, or at the judging time every storage
    node and every storage node of a clock gate's load, those named xload.NODE."""
    found = {}
    for group, nodes, judged in watched(cell):
        if moment == "after" and not judged:
            continue
        for number, node in enumerate(nodes):
            found[node] = level(values[f"{moment}_{group}{number}"], supply, f"{where}: {node} {moment} the pulse")
    return found


def upset(cell, strike, values, state, supply, where):
    """True when a storage node, or one of a clock gate's load, ends on the other rail from where it stood just
    before the pulse."""
    before = read_levels(cell, values, supply, where)
    for node, found in before.items():
        if found != state[node]:
            raise QcritError(f"{where}: {node} stands at {found} before the pulse, where the run without a strike "
                             f"had {state[node]}")
    after = read_levels(cell, values, supply, where, "after")
    return any(after[node] != before[node] for node in after)


# runs

def scenarios(cell):
    """(stored, phase, load) of every state that is struck. A latch is closed on either bit. A clock gate is also
    open with GATE at 1, and wherever GCLK is low its load holds either bit, with D opposite."""
    if not cell.output:
        return [(0, "closed", None), (1, "closed", None)]
    return [(0, "closed", 0), (0, "closed", 1), (1, "closed", None), (1, "open", 0), (1, "open", 1)]


def check_scenario(cell, scenario, levels, values, supply, where):
    """A clock gate's run with no strike must end up as its scenario asks: GCLK high only with 1 latched and the
    latch closed, and the load's Q at the load's bit (at 0 where GCLK is high, since its D is then held at 0)."""
    stored, phase, load = scenario
    expected = (int(phase == "closed" and stored == 1), load or 0)
    found = (levels[cell.output], level(values["before_q"], supply, f"{where}: the load's Q before the pulse"))
    if found != expected:
        raise QcritError(f"{where}: GCLK and the load's Q stand at {found[0]} and {found[1]} before the pulse, where "
                         f"{cell.name} {scenario_words(Strike('state', (), *scenario))} needs {expected[0]} and "
                         f"{expected[1]}; the deck does not set the state up")


def states(cell, setups, run, pool):
    """Every node's level in each scenario at each corner, from a run with no strike."""
    jobs = {}
    for corner, setup in setups.items():
        for scenario in scenarios(cell):
            stored, phase, load = scenario
            text, names = deck(cell, setup, stored, phase=phase, load=load)
            jobs[corner, scenario] = pool.submit(run, text, setup.folder / f"state_{tag(*scenario)}", names)
    found = {}
    for (corner, scenario), job in jobs.items():
        where = setups[corner].folder / f"state_{tag(*scenario)}"
        values, supply = job.result(), setups[corner].supply
        found[corner, scenario] = read_levels(cell, values, supply, where)
        if cell.output:
            check_scenario(cell, scenario, found[corner, scenario], values, supply, where)
    return found


def strikes(cell, state, pairs=None):
    """With the latch closed, single strikes on every storage and clock node and pairs of storage nodes that hold
    the same level, and in either phase a clock gate's output stage wherever GCLK is low. Given pairs, only those
    are struck, and each must hold one level with either bit stored. state maps each scenario to its levels."""
    found = []
    for scenario, levels in state.items():
        stored, phase, load = scenario
        if phase == "closed":
            found += [Strike("storage", (node,), *scenario) for node in cell.storage]
            found += [Strike("clock", (node,), *scenario) for node in cell.clock]
        if cell.output and levels[cell.output] == 0:
            found += [Strike("output", (node,), *scenario) for node in cell.stage]
        if phase != "closed":
            continue
        if pairs is None:
            found += [Strike("pair", pair, *scenario) for pair in itertools.combinations(cell.storage, 2)
                      if levels[pair[0]] == levels[pair[1]]]
            continue
        for first, second in pairs:
            if levels[first] != levels[second]:
                raise QcritError(f"{cell.name}: the pair {first} and {second} holds {levels[first]} and "
                                 f"{levels[second]} with {stored} stored, so a strike of one sign cannot drive both "
                                 "away from their levels")
            found.append(Strike("pair", (first, second), *scenario))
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
    if cell.output:
        for setup in setups.values():
            if setup.load is None or not Path(setup.load).is_file():
                raise QcritError(f"{shown(setup.load) if setup.load else cell.name}: no netlist of the load "
                                 f"{cell.load}")
    resolved = {find_nodes(cell, setup.netlist, setup.load) for setup in setups.values()}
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
                   for strike in strikes(cell, {scenario: state[corner, scenario] for scenario in scenarios(cell)},
                                         pairs)]
        jobs = [pool.submit(critical, cell, setups[corner], strike, state[corner, strike.scenario], run)
                for corner, strike in planned]
        figures = [job.result() for job in jobs]

    rows = [Row(corner, setups[corner].supply, strike,
                tuple(state[corner, strike.scenario][node] for node in strike.nodes), figure,
                roles=tuple(described[node] for node in strike.nodes))
            for (corner, strike), figure in zip(planned, figures)]
    single = {(row.corner, row.strike.scenario, row.strike.nodes[0]): row.figure for row in rows
              if row.strike.kind == "storage"}
    return [replace(row, sharing=sharing(row.figure, *(single[row.corner, row.strike.scenario, node]
                                                        for node in row.strike.nodes)))
            if row.strike.kind == "pair" else row for row in rows]


# results

def least(rows, group, corner):
    """The row of the lowest figure among the strikes of one group of GROUPS at one corner, the first of equals, or
    None. Pairs count only where they share charge."""
    found = [row for row in rows if row.corner == corner and row.strike.kind in GROUPS[group]
             and (row.strike.kind != "pair" or row.sharing)]
    return min(found, key=lambda row: row.figure.fc, default=None)


def scenario_words(strike):
    return (f"stored {strike.stored}" + (", latch open" if strike.phase == "open" else "")
            + ("" if strike.load is None else f", load holds {strike.load}"))


FIELDS = ("cell", "corner", "supply_v", "stored", "strike", "nodes", "levels", "result", "qcrit_fc", "upset_fc",
          "runs", "charge_sharing", "roles", "phase", "load")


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
                             "" if row.sharing is None else "yes" if row.sharing else "no", "; ".join(row.roles),
                             row.strike.phase, "" if row.strike.load is None else row.strike.load])


def summary(cell, rows, corners):
    lines = []
    for corner in corners:
        for group in GROUPS:
            row = least(rows, group, corner)
            name = f"{cell.name} {corner} {group}_min_fc"
            if row is None:
                lines.append(f"{name}: none" + (" (no pair is listed as charge-sharing)" if group == "pair" else ""))
                continue
            text = f"{name} = {row.figure.fc:.1f} ({' '.join(row.strike.nodes)}, {scenario_words(row.strike)}"
            lines.append(text + (f", {row.figure}, a bound)" if row.figure.bound else ")"))
        listed = sorted({(row.strike.nodes, scenario_words(row.strike)) for row in rows
                         if row.corner == corner and row.sharing})
        pairs = "; ".join(f"{' '.join(nodes)} {words}" for nodes, words in listed) or "none"
        lines.append(f"{cell.name} {corner} charge-sharing pairs: {pairs}")
    return lines


def corner_setups(cell, names, netlist, folder, load=None):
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
        setups[name] = Setup(header, Path(netlist), where, float(supply), None if load is None else Path(load))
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
    parser.add_argument("--load-netlist", type=Path,
                        help="a clock gate's load's netlist (default the load's as --netlist defaults)")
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
        load = None
        if cell.output:
            known = CELLS.get(cell.load)
            load = args.load_netlist or (ROOT / known.netlist.format(name=known.name) if known else None)
        out = args.out or OUT / cell.name
        corners = args.corners or list(cell.corners)
        setups = corner_setups(cell, corners, netlist, out, load)
        rows = study(cell, setups, run, args.workers)
        write_table(cell, rows, out / "qcrit.csv")
    except (QcritError, ngspice.SimulationError) as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1

    for line in summary(cell, rows, corners):
        print(line)
    simulated, reused = (ngspice.counts[kind] - before[kind] for kind in ("simulated", "reused"))
    runs = sum(row.figure.runs for row in rows) + len(scenarios(cell)) * len(setups)
    print(f"qcrit: {len(rows)} strikes, {runs} runs "
          f"({simulated} simulated, {reused} reused) in {time.monotonic() - started:.0f} s; "
          f"table {shown(out / 'qcrit.csv')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
