"""Guard rings and charge-sharing pairs of the row cells, from their GDS: python -m errorguard.hardening [CELL ...]."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from errorguard import cell as cells, layers, library, template as rules
from errorguard.errors import InputError, shown
from errorguard.schematic import read as read_schematic

ROOT = Path(__file__).resolve().parent.parent
KINDS = ("nmos", "pmos")
TIES = {"nmos": "ptap", "pmos": "ntap"}


@dataclass
class Group:
    kind: str
    pieces: kdb.Region
    supplies: set
    span: str
    loop: object = None

    @property
    def where(self):
        return f"{self.kind.upper()} group at {self.span}"


@dataclass
class Loop:
    hole: kdb.Polygon
    net: str
    groups: list = field(default_factory=list)


@dataclass
class Result:
    name: str
    found: str = ""
    failures: list = field(default_factory=list)

    def lines(self):
        verdict = "FAIL" if self.failures else "pass"
        return [f"{self.name}: {self.found}: {verdict}"] + [f"{self.name}: {failure}" for failure in self.failures]


class Unreadable(Exception):
    pass


def _layout(gds, name):
    if not gds.is_file():
        raise Unreadable(f"no GDS {shown(gds)}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise Unreadable(f"cannot read {shown(gds)} ({str(error).splitlines()[0]})") from None
    top = layout.cell(name)
    if top is None:
        raise Unreadable(f"no cell {name} in {shown(gds)}")
    return layout, top


def _extract(layout, top):
    """Derived layers and the netlist, with the Metal1 and Metal2 texts as net names."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_polygon_layer(layout.layer(*layer), name) for name, layer in (
        ("activ", layers.Activ), ("poly", layers.GatPoly), ("cont", layers.Cont), ("metal1", layers.Metal1),
        ("via1", layers.Via1), ("metal2", layers.Metal2), ("psd", layers.pSD), ("nwell", layers.NWell),
        ("oxide", layers.ThickGateOx))}
    texts = [l2n.make_text_layer(layout.layer(*layer), name)
             for name, layer in (("text1", layers.Metal1_text), ("text2", layers.Metal2_text))]
    activ, psd, nwell, poly = drawn["activ"], drawn["psd"], drawn["nwell"], drawn["poly"]

    region = {"nmos": activ - psd - nwell, "pmos": activ & psd & nwell,
              "ptap": (activ & psd) - nwell, "ntap": (activ & nwell) - psd}
    region["nmos_sd"], region["pmos_sd"] = region["nmos"] - poly, region["pmos"] - poly
    for key, value in region.items():
        l2n.register(value, key)

    # connectivity
    for conductor in ("ptap", "ntap", "nmos_sd", "pmos_sd"):
        l2n.connect(region[conductor])
        l2n.connect(region[conductor], drawn["cont"])
    for conductor in ("poly", "cont", "metal1", "via1", "metal2"):
        l2n.connect(drawn[conductor])
    l2n.connect(poly, drawn["cont"])
    l2n.connect(drawn["cont"], drawn["metal1"])
    l2n.connect(drawn["metal1"], drawn["via1"])
    l2n.connect(drawn["via1"], drawn["metal2"])
    l2n.connect(drawn["metal1"], texts[0])
    l2n.connect(drawn["metal2"], texts[1])
    l2n.extract_netlist()

    region.update(poly=poly, oxide=drawn["oxide"])
    flat = {key: kdb.Region(list(value.each())) for key, value in region.items()}
    return l2n, region, flat


def _names(net):
    return set(net.name.split(",")) if net.name else set()


def _join(pieces, reach):
    """Pieces closer than reach, edge to edge, as lists of indices."""
    owner = list(range(len(pieces)))

    def root(index):
        while owner[index] != index:
            index = owner[index]
        return index

    for first in range(len(pieces)):
        for second in range(first + 1, len(pieces)):
            if not kdb.Region(pieces[first]).separation_check(kdb.Region(pieces[second]), reach).is_empty():
                owner[root(second)] = root(first)
    joined = {}
    for index in range(len(pieces)):
        joined.setdefault(root(index), []).append(index)
    return list(joined.values())


def _span(region, dbu):
    box = region.bbox()
    return f"x {box.left * dbu:.2f} to {box.right * dbu:.2f} um"


def _groups(flat, reach, island, dbu):
    """MOS groups from the gates: each gate's Activ piece, with the pieces that no ring side fits between."""
    groups = []
    for kind in KINDS:
        gates = flat["poly"] & flat[kind]
        pieces = [piece for piece in flat[kind].merged().each() if not gates.interacting(kdb.Region(piece)).is_empty()]
        for members in _join(pieces, reach):
            region = kdb.Region()
            for index in members:
                region.insert(pieces[index])
            inside = gates.interacting(region)
            supplies = {"VSS"} if kind == "nmos" else set()
            if kind == "pmos":
                thick = inside.inside(flat["oxide"])
                if not thick.is_empty():
                    supplies.add("VDD")
                if thick.count() < inside.count():
                    supplies.add(island or "an island supply")
            groups.append(Group(kind, region, supplies, _span(region, dbu)))
    return sorted(groups, key=lambda group: (KINDS.index(group.kind), group.pieces.bbox().left))


def _loops(l2n, region, flat, kind, circuit):
    """Every closed loop of tie Activ of the kind's implant, as the hole inside it and the net of its Activ."""
    tie = TIES[kind]
    nets = [(net, l2n.shapes_of_net(net, region[tie], True)) for net in circuit.each_net()]
    loops = []
    for polygon in flat[tie].merged(True, 0).each():
        if not polygon.holes():
            continue
        alone = kdb.Region(polygon)
        tied = [net for net, shapes in nets if not shapes.interacting(alone).is_empty()]
        names = sorted({name for net in tied for name in _names(net)})
        for hole in range(polygon.holes()):
            loops.append(Loop(kdb.Polygon(list(polygon.each_point_hole(hole))), ",".join(names)))
    return loops


def _rings(groups, loops, result):
    for group in groups:
        around = [loop for loop in loops[group.kind] if (group.pieces - kdb.Region(loop.hole)).is_empty()]
        if not around:
            result.failures.append(f"ring open: {group.where} lies in no closed {TIES[group.kind]} loop")
            continue
        group.loop = min(around, key=lambda loop: loop.hole.area())
        group.loop.groups.append(group)
    for kind in KINDS:
        for loop in loops[kind]:
            if len(loop.groups) > 1:
                spans = [group.span for group in loop.groups]
                where = ", ".join(spans[:-1]) + f" and {spans[-1]}"
                result.failures.append(f"ring open: {kind.upper()} groups at {where} share one {TIES[kind]} loop")
    for group in groups:
        if group.loop is None:
            continue
        named = set(group.loop.net.split(",")) if group.loop.net else set()
        for supply in sorted(group.supplies):
            if supply not in named:
                result.failures.append(f"ring tied to {group.loop.net or 'no named net'}, not {supply}: {group.where}")


def _distance(first, second, limit):
    """The least distance between two regions, edge to edge, in dbu, and whether it is under limit."""
    far = first.bbox() + second.bbox()
    pairs = first.separation_check(second, far.width() + far.height() + limit + 1)
    if pairs.is_empty():
        return None, False
    return min(pair.distance() for pair in pairs.each()), not first.separation_check(second, limit).is_empty()


def _pairs(name, l2n, region, circuit, template, gds, result):
    """Drains of the two nets of each listed pair, of one type, edge to edge."""
    listed = template.raw["hardening"]["pairs"].get(name)
    if listed is None:
        return []
    if not listed:
        result.failures.append(f"no pair listed for {name} in hardening.pairs")
        return []
    limit = template.raw["hardening"]["pair_distance"]
    dbu = l2n.internal_layout().dbu
    nets = list(circuit.each_net())
    measured, found = [], 0
    for first, second in listed:
        tagged = {label: [net for net in nets if label in _names(net)] for label in (first, second)}
        missing = [label for label, owners in tagged.items() if not owners]
        if missing:
            for label in missing:
                result.failures.append(f"no label: {label} of pair {first}/{second} has no text on its metal in "
                                       f"{shown(gds)}")
            continue
        if {net.cluster_id for net in tagged[first]} & {net.cluster_id for net in tagged[second]}:
            result.failures.append(f"pair distance: {first} and {second} are one net")
            continue
        figures = []
        for kind in KINDS:
            drains = {}
            for label, owners in tagged.items():
                drains[label] = kdb.Region()
                for net in owners:
                    drains[label] += l2n.shapes_of_net(net, region[f"{kind}_sd"], True)
                drains[label].merge()
            if drains[first].is_empty() or drains[second].is_empty():
                continue
            distance, under = _distance(drains[first], drains[second], round(limit / dbu))
            if distance is None:
                result.failures.append(f"pair distance: {first} and {second} {kind.upper()} drains could not be "
                                       f"measured")
                continue
            figures.append(f"{kind.upper()} {distance * dbu:.3f} um")
            if under:
                result.failures.append(f"pair distance: {first} and {second} {kind.upper()} drains are "
                                       f"{distance * dbu:.3f} um apart, under hardening.pair_distance ({limit} um)")
        if not figures:
            result.failures.append(f"pair {first}/{second}: no drains of a common type")
            continue
        found += 1
        measured.append(f"{first}/{second} {' '.join(figures)}")
    if found < len(listed):
        result.failures.append(f"{found} of {len(listed)} listed pairs found")
    return measured


def check(name, gds, template, folder):
    """One cell's rings and pairs."""
    result = Result(name)
    try:
        schematic = read_schematic(Path(folder) / f"{name}.spice")
    except InputError as error:
        result.found, result.failures = "no schematic", [str(error)]
        return result
    try:
        layout, top = _layout(Path(gds), name)
    except Unreadable as error:
        result.found, result.failures = "no layout", [str(error)]
        return result
    l2n, region, flat = _extract(layout, top)
    circuit = l2n.netlist().circuit_by_name(name)
    ring = template.raw["ring"]["width"]
    reach = round((ring + 2 * template.rule("Act.b")) / layout.dbu)

    groups = _groups(flat, reach, cells.island_supply(schematic), layout.dbu)
    stray = flat["poly"] & (flat["ptap"] + flat["ntap"])
    for gate in stray.merged().each():
        box = gate.bbox()
        result.failures.append(f"gate over tie Activ at x {box.left * layout.dbu:.2f}, y {box.bottom * layout.dbu:.2f} "
                               f"um, in no MOS group")
    if not groups and not schematic.devices:
        result.found = "no device, so no ring is needed"
    elif not groups:
        result.found = "no gate"
        result.failures.append(f"no gate in {shown(gds)}, but {shown(schematic.path)} has "
                               f"{len(schematic.devices)} devices")
    else:
        loops = {kind: _loops(l2n, region, flat, kind, circuit) for kind in KINDS}
        _rings(groups, loops, result)
        described = []
        for group in groups:
            ring = f"{TIES[group.kind]} on {group.loop.net or 'no named net'}" if group.loop else "no ring"
            described.append(f"{group.kind.upper()} {group.span} in {ring}")
        result.found = f"{len(groups)} groups ({', '.join(described)})"
    measured = _pairs(name, l2n, region, circuit, template, gds, result)
    if measured:
        result.found += f"; pairs {', '.join(measured)}"
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="default: every cell of [library] cells in signoff/hvrows.toml")
    parser.add_argument("--gds", default=ROOT / "build" / "gds", type=Path, help="folder of the cells' GDS")
    parser.add_argument("--rules", default=rules.DEFAULT, type=Path)
    parser.add_argument("--folder", default=cells.CELLS, type=Path, help="folder of the schematics")
    parser.add_argument("--report", type=Path, help="file for the lines printed, written when every cell passes")
    args = parser.parse_args(argv)
    if args.report:
        args.report.unlink(missing_ok=True)

    try:
        args.cells = args.cells or list(library.cells())
        template = rules.load(args.rules)
        cells.check_references(template, args.folder)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    lines, failed = [], False
    for name in args.cells:
        result = check(name, args.gds / f"{name}.gds", template, args.folder)
        failed |= bool(result.failures)
        for line in result.lines():
            print(line)
            lines.append(line)
    if failed:
        return 1
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
