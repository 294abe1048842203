"""The VDDL island of a level shifter: thin-oxide PMOS in their own NWell and ntap1 ring, cut out of ThickGateOx."""

import math
from dataclasses import dataclass

from errorguard import layers
from errorguard.devices import Rect, contact, contact_column
from errorguard.template import grid_below


class IslandError(ValueError):
    """A rule that the island can't meet, named in what; the cell's builder puts the recipe in front of it."""

    def __init__(self, what):
        self.what = what
        super().__init__(what)


@dataclass(frozen=True)
class Island:
    sites: int              # the island's region ends on this site boundary, where the next ring column stands
    terminals: dict         # pin column: net, entering the channel from below
    blocked: frozenset      # (level, column) pairs that the channel must leave alone
    supply: str


def geometry(template):
    """Bottom of the island PMOS's Activ and its first diffusion column, from the rule table. The island's ring keeps
    the same distance from the VSS ring below and from the cell edge's tie column on its left."""
    rule = template.rule
    edge = rule("Cnt.a") / 2 + rule("Cnt.c")
    ring = template.raw["ring"]["width"]
    rail_tie = template.ring_half

    # NWell clears the VSS ties by NW.f1, because they lie in thick oxide; the island's own ring is thin
    ring_start = max(rail_tie + rule("NW.f1") + rule("NW.e"), rail_tie + rule("TGO.a") + rule("TGO.b"))
    inside = ring + rule("pSD.d1") + rule("pSD.i")
    column = 0
    while template.x(column) - edge - inside < ring_start - 1e-9:
        column += 1
    return {"activ_bottom": round(ring_start + inside, 4), "first": column}


def widest(template):
    """The widest island PMOS finger: its ring and NWell must stay NW.b1 below the VDD NWell."""
    rule = template.rule
    well_top = template.raw["edges"]["nwell_bottom"] - rule("NW.b1")
    over_activ = rule("Cnt.e") + rule("Cnt.a") + rule("Cnt.d") + rule("Gat.d") + template.raw["ring"]["width"] + rule("NW.e")
    return grid_below(well_top - over_activ - geometry(template)["activ_bottom"])


def draw(drawing, template, fingers, widths, lengths, supply, levels):
    """Draw the island from the left cell edge. fingers are placed from column geometry()["first"] by the caller,
    and levels are the channel's tracks, bottom first."""
    rule = template.rule
    stack = geometry(template)
    pitch = template.raw["pins"]["pitch"]
    half = rule("M1.a") / 2
    edge = rule("Cnt.a") / 2 + rule("Cnt.c")
    ring = template.raw["ring"]["width"]
    pad = template.raw["ring"]["pad"]
    width = max(widths[finger.device] for finger in fingers)
    if width > widest(template) + 1e-9:
        raise IslandError(f"{fingers[0].device}: w={width:.3f} um is over {widest(template):.3f} um, the widest "
                                f"PMOS that the VDDL island holds below the VDD NWell (NW.b1)")

    # device
    low, high = stack["activ_bottom"], round(stack["activ_bottom"] + width, 4)
    nets, gates = {}, {}
    contact_y = round(high + rule("Cnt.e") + rule("Cnt.a") / 2, 4)
    for finger in fingers:
        x = template.x(finger.gate_column)
        left, right = template.gate_edges(x, lengths[finger.device])
        finger_width = widths[finger.device]
        finger_high = round(low + finger_width, 4)
        drawing.rect(layers.Activ, min(x - pitch, left - rule("Act.c")), low, max(x + pitch, right + rule("Act.c")), finger_high)
        drawing.rect(layers.GatPoly, left, low - rule("Gat.c"), right, contact_y, finger.gate_net)
        head = rule("Cnt.a") / 2 + rule("Cnt.d")
        drawing.rect(layers.GatPoly, min(left, x - head), finger_high + rule("Gat.d"), max(right, x + head),
                     contact_y + head, finger.gate_net)
        contact(drawing, template, x, contact_y)
        drawing.centred(layers.Metal1, x, contact_y, rule("M1.a"), rule("Cnt.a") + 2 * rule("M1.c1"), finger.gate_net)
        drawing.diffusions.append(Rect(layers.Activ, x - pitch, low, left, finger_high, finger.left_net))
        drawing.diffusions.append(Rect(layers.Activ, right, low, x + pitch, finger_high, finger.right_net))
        gates[finger.gate_column] = finger.gate_net
        for column, net in ((finger.gate_column - 1, finger.left_net), (finger.gate_column + 1, finger.right_net)):
            if nets.get(column, net) != net:
                raise IslandError(f"island column {column} is shared by {nets[column]} and {net}")
            nets[column] = net
    for column in nets:
        x = template.x(column)
        drawing.rect(layers.Activ, x - edge, low, x + edge, high)
        for y in contact_column(template, low, high):
            contact(drawing, template, x, y)

    # ring round the device
    columns = sorted(nets)
    inner = (round(template.x(columns[0]) - edge - rule("pSD.d1") - rule("pSD.i"), 4),
             round(low - rule("pSD.d1") - rule("pSD.i"), 4),
             round(template.x(columns[-1]) + edge + rule("pSD.d1") + rule("pSD.i"), 4),
             round(contact_y + rule("Cnt.a") / 2 + rule("Cnt.d") + rule("Gat.d"), 4))
    inner = (inner[0], inner[1], inner[2], max(inner[3], round(high + rule("pSD.i") + rule("pSD.d1"), 4)))
    outer = (inner[0] - ring, inner[1] - ring, inner[2] + ring, inner[3] + ring)
    for x0, y0, x1, y1 in ((outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
                           (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])):
        drawing.rect(layers.Activ, x0, y0, x1, y1)
    grow = rule("pSD.d1")
    drawing.rect(layers.pSD, inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow)
    well = rule("NW.e")
    well_box = (outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)
    drawing.rect(layers.NWell, *well_box)
    well_top = template.raw["edges"]["nwell_bottom"] - rule("NW.b1")
    if well_box[3] > well_top + 1e-9:
        raise IslandError(f"the VDDL island's NWell reaches y {well_box[3]:.3f} um, over {well_top:.3f} um "
                                f"(NW.b1 below the VDD NWell)")
    oxide = rule("TGO.b")
    hole = (outer[0] - oxide, outer[1] - oxide, outer[2] + oxide, outer[3] + oxide)
    drawing.cut(layers.ThickGateOx, *hole)
    if hole[1] < template.ring_half + rule("TGO.a") - 1e-9 or hole[3] > template.ptap_row - template.ring_half - rule("TGO.a") + 1e-9:
        raise IslandError("the VDDL island's ThickGateOx cut-out comes within TGO.a of the VSS ring")

    # ring contacts: the bottom side carries VDDL up to the Metal2 pin, the top side holds pads off the branches
    side_y = ((outer[1] + inner[1]) / 2, (outer[3] + inner[3]) / 2)
    side_x = ((outer[0] + inner[0]) / 2, (outer[2] + inner[2]) / 2)
    vddl_y = template.y(template.raw["vddl"]["track"])
    via_half = rule("V1.a") / 2
    strip = (min(side_y[0] - pad / 2, vddl_y - via_half - rule("V1.c1")), max(side_y[0] + pad / 2, vddl_y + via_half + rule("V1.c1")))
    drawing.rect(layers.Metal1, side_x[0] - pad / 2, strip[0], side_x[1] + pad / 2, strip[1], supply)
    bottom = [x for x in (template.x(column) for column in range(columns[0] - 1, columns[-1] + 2))
              if side_x[0] + pad <= x <= side_x[1] - pad]
    for x in [side_x[0], *bottom, side_x[1]]:
        contact(drawing, template, x, side_y[0])
    for x in bottom:
        drawing.centred(layers.Via1, x, vddl_y, rule("V1.a"), rule("V1.a"))
    terminals = {column: net for column, net in {**nets, **gates}.items() if net != supply}
    top = [side_x[0]] + [template.x(column) for column in range(columns[0] - 1, columns[-1] + 2)
                         if column not in terminals and side_x[0] + pad <= template.x(column) <= side_x[1] - pad] + [side_x[1]]
    for x in top:
        contact(drawing, template, x, side_y[1])
        drawing.centred(layers.Metal1, x, side_y[1], pad, pad, None)
    for x in (side_x[0], side_x[1]):
        drawing.rect(layers.Metal1, x - pad / 2, strip[0], x + pad / 2, side_y[1] + pad / 2, supply)
    spacing = template.raw["ring"]["contact_pitch"]
    gaps = [b - a for a, b in zip(top, top[1:])] + [side_y[1] - side_y[0]]
    if max(gaps) > spacing + 1e-9:
        raise IslandError(f"the VDDL island's ring contacts are {max(gaps):.2f} um apart, over ring.contact_pitch "
                                f"({spacing} um)")

    # source columns on the supply join the ring's bottom side; the others reach the terminal row
    terminal_y = template.y(template.raw["channel"]["bottom"])
    for column, net in nets.items():
        x = template.x(column)
        centres = contact_column(template, low, high)
        cap = rule("Cnt.a") / 2 + rule("M1.c1")
        if net == supply:
            drawing.rect(layers.Metal1, x - half, strip[0], x + half, centres[-1] + cap, net)
        else:
            drawing.rect(layers.Metal1, x - half, centres[0] - cap, x + half, terminal_y + half, net)
    for column, net in gates.items():
        x = template.x(column)
        drawing.rect(layers.Metal1, x - half, terminal_y - half, x + half, contact_y, net)

    # region: the ring column after the island stands clear of the NWell (NW.f1) and of the cut-out (TGO.a)
    clear = max(well_box[2] + rule("NW.f1"), hole[2] + rule("TGO.a")) + template.ring_half
    sites = math.ceil(round(clear / template.site, 6))

    # the island's top side and its pads reach the lowest trunks, which the island's own branches alone may use
    reach = side_y[1] + pad / 2 + rule("M1.b")
    blocked = frozenset((index, column) for index, track in enumerate(levels) for column in range(0, sites + 1)
                        if column not in terminals and template.y(track) - half < reach - 1e-9)
    return Island(sites, terminals, blocked, supply)
