"""One row cell: frame, devices, channel routing, tie contacts and pins."""

from dataclasses import replace
from pathlib import Path

from errorguard import island as islands, layers
from errorguard.devices import Drawing, Rect, contact, contact_column, mos_row, tie_ring, via1
from errorguard.errors import InputError, shown
from errorguard.place import check_function, place_row, read_recipe, thin
from errorguard.route import Channel, Level, Unrouted, route
from errorguard.schematic import read as read_schematic
from errorguard.template import on_grid, GRID

CELLS = Path(__file__).resolve().parent.parent / "cells"
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
WELL = {"nmos": "substrate", "pmos": "NWell"}
ARTICLE = {"nmos": "an", "pmos": "a"}


class CellError(InputError):
    pass


def build(name, template, folder=CELLS):
    schematic = read_schematic(Path(folder) / f"{name}.spice")
    recipe = read_recipe(Path(folder) / f"{name}.py")
    if schematic.name != name:
        raise CellError(schematic.path, f"the schematic holds {schematic.name}, not {name}", line=schematic.header)
    for supply in sorted(set(SUPPLY.values()) - set(schematic.ports)):
        spelt = [port for port in schematic.ports if port.upper() == supply]
        hint = f" (the supplies are written VDD and VSS, so write {spelt[0]} as {supply})" if spelt else ""
        raise CellError(schematic.path, f"{name} has no port {supply}{hint}", line=schematic.header)
    check_function(recipe, schematic)
    if recipe.ties:
        return _ties(name, schematic, recipe, template)
    return _logic(name, schematic, recipe, template)


def check_references(template, folder=CELLS):
    """The tap cell is a tie cell, every cell of hardening.pairs has a schematic, and each pair names two of its
    signal nets."""
    tap = template.raw["tap"]["cell"]
    recipes = [Path(place) / f"{tap}.py" for place in (folder, CELLS) if (Path(place) / f"{tap}.py").exists()]
    if not recipes:
        raise CellError(template.path, f"no cell {tap} in {shown(folder)} or {shown(CELLS)}", entry="tap.cell")
    if not read_recipe(recipes[0]).ties:
        raise CellError(template.path, f"{tap} is no tie cell ({shown(recipes[0])} does not set ties = True)",
                        entry="tap.cell")
    for name, pairs in template.raw["hardening"]["pairs"].items():
        entry = f"hardening.pairs.{name}"
        paths = [Path(place) / f"{name}.spice" for place in (folder, CELLS) if (Path(place) / f"{name}.spice").exists()]
        if not paths:
            raise CellError(template.path, f"no cell {name} in {shown(folder)} or {shown(CELLS)}", entry=entry)
        path = paths[0]
        schematic = read_schematic(path)
        nets = set(schematic.ports) | {getattr(device, role) for device in schematic.devices
                                       for role in ("drain", "gate", "source")}
        for pair in pairs:
            for net in pair:
                if net in SUPPLY.values():
                    raise CellError(template.path, f"{net} in {list(pair)} is a supply, not a storage node", entry=entry)
                if net not in nets:
                    raise CellError(template.path, f"{net} in {list(pair)} is no net of {name} ({shown(path)})",
                                    entry=entry)


def _size(value):
    return f"{value:.9g} um"


def _within(schematic, device, written, value, low, high, under, over):
    """Refuse a size outside low to high, with a hint where it reads as metres."""
    if low - 1e-9 <= value <= high + 1e-9:
        return
    limit = f"under {_size(low)}, {under}" if value < low else f"over {_size(high)}, {over}"
    hint = ""
    if low <= value / 1e6 <= high:
        hint = "; a SPICE number without a scale factor is in metres, so write u after it"
    elif low <= value / 1e3 <= high:
        hint = "; m is milli in SPICE, so write u for micrometres"
    raise schematic.error(device, f"{written} is {limit}{hint}")


def island_supply(schematic):
    """The supply of a VDDL island: the one inout port besides VDD and VSS."""
    others = [port for port in schematic.ports if schematic.directions[port] == "INOUT" and port not in SUPPLY.values()]
    return others[0] if len(others) == 1 else None


def check_devices(schematic, template, recipe=None):
    """Each device has a model in the rule table, its body on the ring it sits in, and a size the template draws.
    A thin-oxide PMOS sits in the recipe's island, whose ring ties its body to the island's supply."""
    pitch = template.raw["pins"]["pitch"]
    bands = {"nmos": template.nmos_top - template.nmos_bottom, "pmos": template.pmos_top - template.pmos_bottom}
    island = {item.partition(":")[0].lower() for item in (recipe.island if recipe else ())}
    for device in schematic.devices:
        sizes = template.raw["devices"].get(device.model)
        if sizes is None:
            raise schematic.error(device, f"{device.model} has no entry in the rule table's devices "
                                          f"({shown(template.path)})")
        kind, other = device.kind, "pmos" if device.kind == "nmos" else "nmos"
        if device.name.lower() in island or (kind == "pmos" and thin(device)):
            supply = island_supply(schematic)
            if device.model != "sg13_lv_pmos" or device.name.lower() not in island:
                raise schematic.error(device, "the VDDL island holds sg13_lv_pmos devices and nothing else, and "
                                              "every sg13_lv_pmos goes in the recipe's island")
            if supply is None or device.body != supply:
                raise schematic.error(device, f"body on {device.body}, but an island PMOS sits in the NWell that the "
                                              f"island's ring ties to the cell's one supply port besides VDD and VSS")
            if "VSS" in (device.drain, device.source) or "VDD" in (device.drain, device.source):
                raise schematic.error(device, "VDD or VSS on an island PMOS's diffusion")
        elif device.body != SUPPLY[kind]:
            raise schematic.error(device, f"body on {device.body}, but {ARTICLE[kind]} {kind.upper()} sits in the "
                                          f"{WELL[kind]} that the {SUPPLY[kind]} ring ties")
        if device.gate in SUPPLY.values():
            raise schematic.error(device, f"gate tied to {device.gate} is not supported")
        if SUPPLY[other] in (device.drain, device.source):
            raise schematic.error(device, f"{SUPPLY[other]} on {ARTICLE[kind]} {kind.upper()} diffusion")

        if 2 * device.fingers > template.widest_cell:
            raise schematic.error(device, f"ng={device.fingers} needs more than {template.widest_cell} sites, the widest "
                                          f"cell that fits between two taps")
        length, width = device.length, round(device.width / device.fingers, 9)
        each = f"w/ng = {_size(width)}" if device.fingers > 1 else f"w={_size(width)}"
        _within(schematic, device, f"l={_size(length)}", length, sizes["min_length"], template.longest_gate,
                f"the shortest {device.model} in the rule table",
                f"the longest gate that the {pitch} um gate pitch holds (Cnt.f)")
        _within(schematic, device, each, width, sizes["min_width"], round(bands[kind], 4),
                f"the narrowest {device.model} in the rule table",
                f"the {kind.upper()} band; give the device more gates with ng=")
        for written, value in ((f"l={_size(length)}", length), (each, width)):
            if not on_grid(value):
                raise schematic.error(device, f"{written} is off the {GRID} um grid")


# frame shared by every cell

def _frame(drawing, template, has_pmos):
    width, height = drawing.width, drawing.height
    rule, half_rail = template.rule, template.raw["row"]["rail_width"] / 2
    edges = template.raw["edges"]
    sites = round(width / template.site)

    drawing.rect(layers.prBoundary, 0, 0, width, height)
    oxide = edges["thick_oxide_past_edge"]
    drawing.rect(layers.ThickGateOx, -oxide, -oxide, width + oxide, height + oxide)
    well = edges["nwell_past_vdd"]
    drawing.rect(layers.NWell, -well, edges["nwell_bottom"], width + well, height + well)
    if has_pmos:
        inset = template.ring_half + rule("pSD.d1")
        drawing.rect(layers.pSD, inset, edges["pmos_psd_bottom"], width - inset, height - inset)

    # rails and their contacts
    drawing.rect(layers.Metal1, 0, -half_rail, width, half_rail, "VSS")
    drawing.rect(layers.Metal1, 0, height - half_rail, width, height + half_rail, "VDD")
    for site in range(sites + 1):
        contact(drawing, template, site * template.site, 0)
        contact(drawing, template, site * template.site, height)
    drawing.label("VSS", width / 2, 0)
    drawing.label("VDD", width / 2, height)


def _side_straps(drawing, template):
    """Metal1 on the ring sides, from each rail to its inner tie row, contacted every other track."""
    half_rail, half = template.raw["row"]["rail_width"] / 2, template.rule("M1.a") / 2
    pad = template.raw["ring"]["pad"]
    rows = template.raw["channel"]["ring_rows"]
    for x in (0, drawing.width):
        for net, first, last, rail in (("VSS", 0, rows[0], 0), ("VDD", rows[1], template.tracks, template.height)):
            low, high = template.y(first), template.y(last)
            drawing.rect(layers.Metal1, x - half, min(low, rail - half_rail), x + half, max(high, rail + half_rail), net)
            inner = range(last, 0, -2) if net == "VSS" else range(first, template.tracks, 2)
            for track in inner:
                contact(drawing, template, x, template.y(track))
            corner = high if net == "VSS" else low
            drawing.centred(layers.Metal1, x, corner, pad, pad, net)


# logic cells

def _logic(name, schematic, recipe, template):
    if not schematic.devices:
        raise CellError(recipe.path, "a cell without devices is a tie cell: write ties = True")
    check_devices(schematic, template, recipe)
    levels = sorted(template.raw["channel"]["trunks"] + template.raw["channel"]["ring_rows"])
    widths = {device.name: round(device.width / device.fingers, 9) for device in schematic.devices}
    lengths = {device.name: device.length for device in schematic.devices}
    models = {device.name: device for device in schematic.devices}

    # the island's region at the left of the NMOS half, found on a scratch drawing
    island_fingers, island = [], None
    if recipe.island:
        if not recipe.groups.get("nmos"):
            raise CellError(recipe.path, "an island needs an NMOS group beside it", entry="island")
        first = islands.geometry(template)["first"]
        island_fingers = place_row(schematic, recipe.island, "pmos", recipe.path, first=first, cutout=False)
        try:
            island = islands.draw(Drawing(name, 0, template.height), template, island_fingers, widths, lengths,
                                  island_supply(schematic), levels)
        except islands.IslandError as error:
            raise CellError(recipe.path, error.what, entry="island") from None

    # groups left to right, each after its ring column
    rows, columns = {}, {"nmos": [], "pmos": []}
    for kind in ("nmos", "pmos"):
        boundary = island.sites if island and kind == "nmos" else 0
        rows[kind] = []
        for group in recipe.groups.get(kind, ()):
            if boundary:
                columns[kind].append(boundary)
            placed = place_row(schematic, group, kind, recipe.path, first=boundary + 1)
            rows[kind] += placed
            boundary = _next_boundary(placed[-1], models)
    listed = [schematic.device(item.partition(":")[0]).name for item in recipe.nmos + recipe.pmos + recipe.island]
    unplaced = sorted(device.name for device in schematic.devices if device.name not in listed)
    twice = sorted({name for name in listed if listed.count(name) > 1})
    if unplaced:
        raise CellError(recipe.path, f"every device must be placed exactly once, and {', '.join(unplaced)} is not")
    if twice:
        raise CellError(recipe.path, f"every device must be placed exactly once, and {', '.join(twice)} is placed twice")
    needed = max(_next_boundary(fingers[-1], models) for fingers in rows.values() if fingers)
    if recipe.sites is not None and recipe.sites < needed:
        raise CellError(recipe.path, f"{recipe.sites} sites are fewer than the {needed} that the devices need",
                        entry="sites")
    sites = max(needed, recipe.sites or 0)
    _check_width(recipe, template, sites)
    drawing = Drawing(name, round(sites * template.site, 4), template.height)

    _frame(drawing, template, bool(rows["pmos"]))
    tie_ring(drawing, template, "ptap1", 0, template.ptap_row, drawing.width)
    tie_ring(drawing, template, "ntap1", template.ntap_row, template.height, drawing.width)
    _side_straps(drawing, template)
    blocked = set(island.blocked) if island else set()
    for kind, boundaries in columns.items():
        for boundary in boundaries:
            blocked |= _ring_column(drawing, template, kind, boundary, levels)

    # devices and their channel terminals
    terminals, diffusions, pads = {}, {}, {}
    for kind, fingers in rows.items():
        nets, gates, spans = mos_row(drawing, template, kind, fingers, widths, lengths)
        level = -1 if kind == "nmos" else len(levels)
        for column, net in gates.items():
            pads.setdefault(column, set()).add((level, net))

        # A diffusion column on the net of the gate beside it (a diode, or a source on the gate's net) is joined to
        # the gate pad in the terminal row and left out of the channel. Routed, it would take one more column through
        # both ring rows and could leave the ring contacts too far apart.
        joined = {(gate, column) for gate, net in gates.items() for column in (gate - 1, gate + 1)
                  if nets.get(column) == net}
        side = terminals.setdefault(kind, {})
        side.update(gates)
        for column, net in nets.items():
            if net != SUPPLY[kind] and column not in {diffusion for _, diffusion in joined}:
                side[column] = net
        diffusions[kind] = (nets, spans, joined)
    _thin_cutouts(drawing, template, rows["nmos"], models, recipe)
    if island:
        islands.draw(drawing, template, island_fingers, widths, lengths, island.supply, levels)
        terminals["nmos"].update(island.terminals)
        for column, net in island.terminals.items():
            pads.setdefault(column, set()).add((-1, net))

    channel = Channel(sites, tuple(Level(f"track{track}", track in template.raw["channel"]["trunks"]) for track in levels),
                      frozenset(blocked))
    routing = route(channel, terminals["nmos"], terminals["pmos"])

    # Where the wires leave the inner ring sides without a contact every ring.contact_pitch, the channel is routed
    # again with contact positions kept free, which costs it those crossings.
    pitch = template.raw["ring"]["contact_pitch"]
    if _ring_gap(template, _ring_free(template, routing, levels, sites), drawing.width)[0] > pitch + 1e-9:
        positions = _ring_positions(template, levels, sites)
        reserved = replace(channel, blocked=channel.blocked | positions, pads=channel.pads | positions)
        try:
            second = route(reserved, terminals["nmos"], terminals["pmos"])
        except Unrouted:
            second = None
        if second and _ring_gap(template, _ring_free(template, second, levels, sites), drawing.width)[0] <= pitch + 1e-9:
            routing = second
    ys = {-1: template.y(template.raw["channel"]["bottom"]), len(levels): template.y(template.raw["channel"]["top"])}
    ys.update({index: template.y(track) for index, track in enumerate(levels)})
    routed = {piece.net for piece in routing.pieces} | {trunk.net for trunk in routing.trunks}

    # source and drain straps
    half = template.rule("M1.a") / 2
    cap = template.rule("Cnt.a") / 2 + template.rule("M1.c1")
    for kind, (nets, spans, joined) in diffusions.items():
        terminal = ys[-1] if kind == "nmos" else ys[len(levels)]
        for column, net in nets.items():
            x = template.x(column)
            centres = contact_column(template, *spans[column])
            low, high = centres[0] - cap, centres[-1] + cap
            if net == SUPPLY[kind]:
                low, high = (0, high) if kind == "nmos" else (low, template.height)
            elif net in routed or column in {diffusion for _, diffusion in joined}:
                low, high = (low, max(high, terminal)) if kind == "nmos" else (min(low, terminal), high)
            drawing.rect(layers.Metal1, x - half, low, x + half, high, net)
        for gate, column in sorted(joined):
            left, right = sorted((template.x(gate), template.x(column)))
            drawing.rect(layers.Metal1, left - half, terminal - half, right + half, terminal + half, nets[column])

    # channel wiring
    for trunk in routing.trunks:
        drawing.rect(layers.Metal1, template.x(trunk.first) - half, ys[trunk.level] - half,
                     template.x(trunk.last) + half, ys[trunk.level] + half, trunk.net)
    for piece in routing.pieces:
        x, low, high = template.x(piece.column), ys[piece.low], ys[piece.high]
        if piece.layer == 1:
            drawing.rect(layers.Metal1, x - half, low - half, x + half, high + half, piece.net)
        else:
            via1(drawing, template, x, low, piece.net)
            via1(drawing, template, x, high, piece.net)
            cap2 = template.rule("V1.a") / 2 + template.rule("M2.c1")
            drawing.rect(layers.Metal2, x - template.rule("M2.a") / 2, low - cap2, x + template.rule("M2.a") / 2, high + cap2,
                         piece.net)

    _fill_notches(drawing, template, routing, pads, ys)
    _inner_ties(drawing, template, recipe, routing, levels, sites)
    if island:
        _vddl_pin(drawing, template, island.supply)
    _pins(drawing, template, schematic)
    _pair_texts(drawing, template)
    _check_vddl(drawing, template, island.supply if island else None)
    return drawing


def _next_boundary(finger, models):
    """The site boundary after a group's last finger: two columns past its diffusion, three past a thin one's."""
    return finger.gate_column + 1 + (3 if thin(models[finger.device]) else 2)


def _contact_tracks(template, kind, levels):
    """Tracks of the contacts on a ring column between groups: no two more than ring.contact_pitch apart, as few
    trunk tracks as may be, and the lowest of those."""
    pitch, track_pitch = template.raw["ring"]["contact_pitch"], template.raw["row"]["track_pitch"]
    reach = int(round(pitch / track_pitch, 6))
    trunks = set(template.raw["channel"]["trunks"])
    rows = template.raw["channel"]["ring_rows"]
    start, end = (0, rows[0]) if kind == "nmos" else (rows[1], template.tracks)
    best = {start: (0, 0, 0, (start,))}
    for track in range(start + 1, end + 1):
        options = []
        for previous in range(max(start, track - reach), track):
            if previous in best:
                used, weight, count, path = best[previous]
                trunk = track in trunks
                options.append((used + trunk, weight + (track if trunk else 0), count + 1, path + (track,)))
        if options:
            best[track] = min(options)
    return [track for track in best[end][3] if track not in (start, end)]


def _ring_column(drawing, template, kind, boundary, levels):
    """A tie column between two groups of a half, on a site boundary, closing both groups' rings. Its contacts are
    pads on the tracks of _contact_tracks, and the channel leaves those positions on the two pin columns beside it."""
    x, half = boundary * template.site, template.ring_half
    low, high = (0, template.ptap_row) if kind == "nmos" else (template.ntap_row, template.height)
    drawing.rect(layers.Activ, x - half, low, x + half, high)
    if kind == "nmos":
        grow = template.rule("pSD.c1")
        drawing.rect(layers.pSD, x - half - grow, low - half - grow, x + half + grow, high + half + grow)
    else:
        # The PMOS half's pSD spans the cell, and under it this column would be p+ Activ tied to VDD, not an ntap,
        # leaving the groups on either side in one ring. The cut keeps pSD.d1 from the column.
        grow = template.rule("pSD.d1")
        drawing.cut(layers.pSD, x - half - grow, low - half - grow, x + half + grow, high + half + grow)
    pad = template.raw["ring"]["pad"]
    blocked = set()
    for track in _contact_tracks(template, kind, levels):
        contact(drawing, template, x, template.y(track))
        drawing.centred(layers.Metal1, x, template.y(track), pad, pad, None)
        if track in levels:
            blocked |= {(levels.index(track), boundary - 1), (levels.index(track), boundary)}
    return blocked


def _thin_cutouts(drawing, template, fingers, models, recipe):
    """ThickGateOx cut round each run of thin-oxide NMOS fingers, TGO.c clear of their gates."""
    rule = template.rule
    edge = rule("Cnt.a") / 2 + rule("Cnt.c")
    runs, run = [], []
    for finger in fingers:
        if thin(models[finger.device]) and (not run or finger.gate_column <= run[-1].gate_column + 2):
            run.append(finger)
            continue
        if run:
            runs.append(run)
        run = [finger] if thin(models[finger.device]) else []
    if run:
        runs.append(run)
    for run in runs:
        width = max(round(models[finger.device].width / models[finger.device].fingers, 9) for finger in run)
        grow = rule("TGO.c")
        x0 = template.x(run[0].gate_column - 1) - edge - grow
        x1 = template.x(run[-1].gate_column + 1) + edge + grow
        y0, y1 = template.nmos_top - width - grow, template.nmos_top + grow
        if y0 < template.ring_half + rule("TGO.a") - 1e-9:
            raise CellError(recipe.path, f"{run[0].device}: w={width:.3f} um leaves its ThickGateOx cut-out within "
                                         f"TGO.a of the VSS ring; thin NMOS fingers may be at most "
                                         f"{template.nmos_top - template.ring_half - rule('TGO.a') - grow:.3f} um wide")
        drawing.cut(layers.ThickGateOx, x0, y0, x1, y1)


def _vddl_pin(drawing, template, supply):
    """The island's supply on Metal2 along the VDDL track, across the whole cell, so that abutted shifters share it."""
    y = template.y(template.raw["vddl"]["track"])
    half = template.rule("V1.a") / 2 + template.rule("M2.c1")
    drawing.rect(layers.Metal2, 0, y - half, drawing.width, y + half, supply)
    drawing.label(supply, drawing.width / 2, y, layers.Metal2)


def _check_width(recipe, template, sites):
    """A cell must fit between two taps of the block's tap step."""
    if sites > template.widest_cell:
        raise CellError(recipe.path, f"{sites} sites are more than {template.widest_cell}, the widest cell that fits "
                                     f"between two taps {template.raw['tap']['spacing']} um apart (tap.spacing)",
                        entry="sites")


def _fill_notches(drawing, template, routing, gates, ys):
    """Metal across the notch between two pads of one net on neighbouring levels of a column (M1.b, M2.b).

    Such pads meet where a net's branch jumps a trunk on Metal2 one level after its gate pad or after an earlier jump.
    """
    vias = {}
    for piece in routing.pieces:
        if piece.layer == 2:
            vias.setdefault(piece.column, set()).update({(piece.low, piece.net), (piece.high, piece.net)})
    pads = {column: gates.get(column, set()) | vias.get(column, set()) for column in set(gates) | set(vias)}

    width, height = template.via_pad
    metal2 = template.rule("V1.a") + 2 * template.rule("M2.c1")
    for layer, columns, pad_width, pad_height, space in (
            (layers.Metal1, pads, width, height, template.rule("M1.b")),
            (layers.Metal2, vias, template.rule("M2.a"), metal2, template.rule("M2.b"))):
        for column, found in sorted(columns.items()):
            for low, net in sorted(found):
                if (low + 1, net) not in found:
                    continue
                bottom, top = ys[low] + pad_height / 2, ys[low + 1] - pad_height / 2
                if 0 < top - bottom < space - 1e-9:
                    x = template.x(column)
                    drawing.rect(layer, x - pad_width / 2, bottom, x + pad_width / 2, top, net)


def _ring_free(template, routing, levels, sites):
    """Columns of each inner ring side that no wire of the channel needs, by ring track."""
    free = {}
    for track in template.raw["channel"]["ring_rows"]:
        row = levels.index(track)
        taken = {}
        for piece in routing.pieces:
            if piece.layer == 1 and piece.low <= row <= piece.high:
                taken.setdefault(piece.column, set()).add(piece.net)
            if piece.layer == 2 and ({piece.low, piece.high} & {row - 1, row, row + 1}):
                taken.setdefault(piece.column, set()).add(piece.net)
        free[track] = ([column for column in range(1, sites - 1) if column not in taken], taken)
    return free


def _ring_gap(template, free, width):
    """The widest gap between ring contacts on a ring track, as (gap, track, left, right, nets between)."""
    widest = None
    for track, (columns, taken) in free.items():
        stops = [0.0] + [template.x(column) for column in columns] + [width]
        gap, left, right = max((right - left, left, right) for left, right in zip(stops, stops[1:]))
        between = sorted({net for column, nets in taken.items() if left < template.x(column) < right for net in nets})
        if widest is None or gap > widest[0]:
            widest = (gap, track, left, right, between)
    return widest


def _ring_positions(template, levels, sites):
    """A ring contact position on each inner ring side at least every ring.contact_pitch, for a second routing."""
    pitch, width = template.raw["ring"]["contact_pitch"], sites * template.site
    columns, left = [], 0.0
    while width - left > pitch + 1e-9:
        reach = [column for column in range(1, sites - 1) if left < template.x(column) <= left + pitch + 1e-9]
        if not reach:
            break
        columns.append(reach[-1])
        left = template.x(reach[-1])
    return frozenset((levels.index(track), column) for track in template.raw["channel"]["ring_rows"]
                     for column in columns)


def _inner_ties(drawing, template, recipe, routing, levels, sites):
    """Contacts on the inner ring sides, on every column that no wire of the channel needs there."""
    pad, pitch = template.raw["ring"]["pad"], template.raw["ring"]["contact_pitch"]
    free = _ring_free(template, routing, levels, sites)
    gap, track, left, right, between = _ring_gap(template, free, drawing.width)

    # The recipe is named, because its placement decides which columns the wires take.
    if gap > pitch + 1e-9:
        raise CellError(recipe.path, f"ring contacts {gap:.2f} um apart on track {track}, over ring.contact_pitch "
                                     f"({pitch} um in {shown(template.path)}), because the wires of "
                                     f"{', '.join(between)} take every column from x {left:.2f} to {right:.2f} um")
    for track, (columns, _) in free.items():
        for column in columns:
            contact(drawing, template, template.x(column), template.y(track))
            drawing.centred(layers.Metal1, template.x(column), template.y(track), pad, pad, None)


def _pins(drawing, template, schematic):
    """Pin shapes and labels; every signal pin needs its access points on the pin tracks."""
    for port in schematic.ports:
        if port in SUPPLY.values() or schematic.directions[port] == "INOUT":
            continue
        metal = [shape for shape in drawing.on(layers.Metal1) if shape.net == port]
        if not metal:
            raise CellError(schematic.path, f"port {port} has no Metal1 in {drawing.name}")
        points = access_points(drawing, template, port)
        if len(points) < template.raw["pins"]["access_points"]:
            raise CellError(schematic.path, f"port {port} has {len(points)} access points, "
                                            f"{template.raw['pins']['access_points']} are needed "
                                            f"(pins.access_points in {shown(template.path)})")
        drawing.label(port, *points[len(points) // 2])


def _pair_texts(drawing, template):
    """A Metal1 text on every inner net that a charge-sharing pair names, so that the hardening check finds it."""
    nets = {net for pair in template.raw["hardening"]["pairs"].get(drawing.name, ()) for net in pair}
    for net in sorted(nets):
        metal = [shape for shape in drawing.on(layers.Metal1) if shape.net == net]
        if not metal:
            raise CellError(template.path, f"{drawing.name}: {net} has no Metal1 to carry its text",
                            entry=f"hardening.pairs.{drawing.name}")
        widest = max(metal, key=lambda shape: (shape.x1 - shape.x0, shape.y1 - shape.y0, -shape.x0, -shape.y0))
        drawing.text(net, *widest.centre)


def _distance(first, second):
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


def access_points(drawing, template, net):
    """Grid points on the pin tracks where the block router can drop a Via1 onto the net's Metal1."""
    width, height = template.via_pad
    others1 = [shape for shape in drawing.on(layers.Metal1) if shape.net != net]
    others2 = [shape for shape in drawing.on(layers.Metal2) if shape.net != net]
    band_low, band_high = template.vddl_band
    points = []
    for column in range(round(drawing.width / template.site)):
        x = template.x(column)
        for track in range(template.tracks + 1):
            y = template.y(track)
            if band_low < y + height / 2 and y - height / 2 < band_high:
                continue
            on_net = any(shape.net == net and shape.x0 <= x - template.rule("M1.a") / 2 + 1e-9
                         and x + template.rule("M1.a") / 2 <= shape.x1 + 1e-9 and shape.y0 <= y - template.rule("V1.a") / 2
                         and y + template.rule("V1.a") / 2 <= shape.y1 for shape in drawing.on(layers.Metal1))
            if not on_net:
                continue
            pad1 = Rect(layers.Metal1, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
            pad2 = Rect(layers.Metal2, x - template.rule("M2.a") / 2, y - height / 2, x + template.rule("M2.a") / 2, y + height / 2)
            if all(_distance(pad1, shape) >= template.rule("M1.b") - 1e-9 or shape.touches(pad1) and shape.net == net
                   for shape in others1) and all(_distance(pad2, shape) >= template.rule("M2.b") - 1e-9 for shape in others2):
                points.append((x, y))
    return points


def _check_vddl(drawing, template, supply=None):
    low, high = template.vddl_band
    for shape in drawing.on(layers.Metal2):
        if shape.y0 < high and shape.y1 > low and (supply is None or shape.net != supply):
            raise CellError(template.path, f"{drawing.name}: Metal2 in the VDDL band at y {shape.y0:.3f} to "
                                           f"{shape.y1:.3f}", entry="vddl")


# tie cell

def _ties(name, schematic, recipe, template):
    if schematic.devices:
        raise CellError(schematic.path, "a tie cell holds no devices")
    tap = template.raw["tap"]
    if name == tap["cell"] and recipe.sites not in (None, tap["sites"]):
        raise CellError(recipe.path, f"{recipe.sites} differs from tap.sites = {tap['sites']} in "
                                     f"{shown(template.path)}, which sets the tap cell's width for the block",
                        entry="sites")
    sites = recipe.sites or tap["sites"]
    if name != tap["cell"]:
        _check_width(recipe, template, sites)
    drawing = Drawing(name, round(sites * template.site, 4), template.height)
    _frame(drawing, template, False)

    half, ring_half = template.rule("M1.a") / 2, template.ring_half
    half_rail = template.raw["row"]["rail_width"] / 2
    rows = template.raw["channel"]["ring_rows"]
    width, height = drawing.width, drawing.height
    grow = template.rule("pSD.c1")
    cap = template.rule("Cnt.a") / 2 + template.rule("M1.c1")

    low, high = -ring_half, template.ptap_row + ring_half
    drawing.rect(layers.Activ, -ring_half, low, width + ring_half, high)
    drawing.rect(layers.pSD, -ring_half - grow, low - grow, width + ring_half + grow, high + grow)
    drawing.rect(layers.Activ, -ring_half, template.ntap_row - ring_half, width + ring_half, height + ring_half)

    for site in range(sites + 1):
        x = site * template.site
        drawing.rect(layers.Metal1, x - half, -half_rail, x + half, template.ptap_row + cap, "VSS")
        drawing.rect(layers.Metal1, x - half, template.ntap_row - cap, x + half, height + half_rail, "VDD")
        for track in range(1, rows[0] + 1):
            contact(drawing, template, x, template.y(track))
        for track in range(rows[1], template.tracks):
            contact(drawing, template, x, template.y(track))
    return drawing
