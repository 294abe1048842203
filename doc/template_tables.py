"""Write doc/template.rst from rules/template.toml: python doc/template_tables.py > doc/template.rst"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from errorguard import cell, island, library, template as rules  # noqa: E402
from errorguard.schematic import read as read_schematic  # noqa: E402

# The kit's sg13g2_LevelUp has no cell boundary in its I/O library's GDS: its area is the bounding box of every
# layer, 4.75 x 20.04 um.
KIT_CELLS = {"eghv_inv_1": ("sg13g2_inv_1", 5.44), "eghv_lsup_adapt_1": ("sg13g2_LevelUp", 95.19),
             "eghv_dlhq_1": ("sg13g2_dlhq_1", 30.84), "eghv_lgcp_1": ("sg13g2_lgcp_1", 27.22)}
SHIFTER, ISLAND_PMOS = "eghv_lsup_adapt_1", "XMP1"
LATCH = "eghv_dlhq_1"


def table(header, rows):
    widths = [max(len(str(row[at])) for row in [header] + rows) for at in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule, ""])


def um(value):
    return f"{value:.2f}"


def entries(template):
    raw = template.raw
    tracks = template.tracks
    return [
        ("site", f"{raw['site']['name']}, {um(raw['site']['width'])} um wide, symmetry {raw['site']['symmetry']}"),
        ("row height", f"{tracks} tracks of {raw['row']['track_pitch']} um, {um(template.height)} um"),
        ("rails", f"Metal1, {um(raw['row']['rail_width'])} um wide, centred on the cell edges"),
        ("pin tracks", f"x = {raw['pins']['offset']} + k x {raw['pins']['pitch']} um, at least "
                       f"{raw['pins']['access_points']} access points a pin"),
        ("VDDL track", f"track {raw['vddl']['track']} (y = {um(template.y(raw['vddl']['track']))} um), "
                       f"{raw['vddl']['free_each_side']} free track each side, no Metal2 from "
                       f"{um(template.vddl_band[0])} to {um(template.vddl_band[1])} um"),
        ("NWell", f"from y = {um(raw['edges']['nwell_bottom'])} um to {um(raw['edges']['nwell_past_vdd'])} um past the VDD edge"),
        ("ThickGateOx", f"whole cell, {um(raw['edges']['thick_oxide_past_edge'])} um past every edge"),
        ("pSD", f"ptap rings plus {raw['kit_rules']['pSD.c1']} um; PMOS from y = {um(raw['edges']['pmos_psd_bottom'])} "
                f"to {um(template.height - template.ring_half - template.rule('pSD.d1'))} um"),
        ("ring", f"closed loop of {raw['ring']['nmos_tie']} (NMOS) or {raw['ring']['pmos_tie']} (PMOS) Activ, "
                 f"{um(raw['ring']['width'])} um wide, contacted at most every {raw['ring']['contact_pitch']} um"),
        ("tap", f"{raw['tap']['cell']}, {raw['tap']['sites']} sites, ends every row, at most every "
                f"{raw['tap']['spacing']:.0f} um (LU.a, LU.b: {template.rule('LU.a'):.0f} um)"),
        ("pair distance", f"{raw['hardening']['pair_distance']} um edge to edge; pairs listed: "
                          f"{sum(len(pairs) for pairs in raw['hardening']['pairs'].values())}"),
    ] + [(model, f"L at least {sizes['min_length']} um") for model, sizes in raw["devices"].items()]


def stack(template):
    rule = template.rule
    channel = template.raw["channel"]
    edges = template.raw["edges"]
    bottom_contact = template.y(channel["bottom"]) + rule("Cnt.a") / 2
    top_contact = template.y(channel["top"]) - rule("Cnt.a") / 2
    ptap_low, ptap_high = template.ptap_row - template.ring_half, template.ptap_row + template.ring_half
    ntap_low, ntap_high = template.ntap_row - template.ring_half, template.ntap_row + template.ring_half
    inside_n = [track for track in channel["trunks"] if track < channel["ring_rows"][0]]
    between = [track for track in channel["trunks"] if channel["ring_rows"][0] < track < channel["ring_rows"][1]]
    inside_p = [track for track in channel["trunks"] if track > channel["ring_rows"][1]]
    rows = [
        ("half of the shared ptap1 ring under VSS", 0, template.ring_half, "ring width / 2"),
        ("ring to NMOS Activ", template.ring_half, template.nmos_bottom, "pSD.c1 + pSD.j1"),
        ("NMOS Activ band", template.nmos_bottom, template.nmos_top, ""),
        ("NMOS Activ to gate contact", template.nmos_top, bottom_contact - rule("Cnt.a"), "Cnt.e"),
        (f"gate contact on track {channel['bottom']}", bottom_contact - rule("Cnt.a"), bottom_contact, "Cnt.a"),
        (f"channel, trunk tracks {', '.join(map(str, inside_n))}", bottom_contact, ptap_low, "M1.b"),
        (f"inner ptap1 ring side on track {channel['ring_rows'][0]}", ptap_low, ptap_high, ""),
        ("ptap1 ring to NWell", ptap_high, edges["nwell_bottom"], "NW.f1"),
        ("NWell to ntap1 ring", edges["nwell_bottom"], ntap_low, "NW.e1"),
        (f"inner ntap1 ring side on track {channel['ring_rows'][1]}", ntap_low, ntap_high, ""),
        (f"channel, trunk tracks {', '.join(map(str, inside_p))}", ntap_high, top_contact, "M1.b"),
        (f"gate contact on track {channel['top']}", top_contact, top_contact + rule("Cnt.a"), "Cnt.a"),
        ("gate contact to PMOS Activ", top_contact + rule("Cnt.a"), template.pmos_bottom, "Cnt.e"),
        ("PMOS Activ band", template.pmos_bottom, template.pmos_top, ""),
        ("PMOS Activ to ring", template.pmos_top, template.height - template.ring_half, "pSD.i1 + pSD.d1"),
        ("half of the shared ntap1 ring under VDD", template.height - template.ring_half, template.height, "ring width / 2"),
    ]
    total = sum(high - low for _, low, high, _ in rows)
    assert abs(total - template.height) < 1e-6, total
    body = [(name, um(low), um(high), um(high - low), why) for name, low, high, why in rows]
    return table(("part", "from", "to", "height", "rule"), body), between


def tracks(template):
    raw = template.raw
    channel, vddl = raw["channel"], raw["vddl"]
    uses = {0: "VSS rail", template.tracks: "VDD rail", channel["bottom"]: "NMOS gate contacts (bottom terminals)",
            channel["top"]: "PMOS gate contacts (top terminals)", channel["ring_rows"][0]: "inner ptap1 ring side",
            channel["ring_rows"][1]: "inner ntap1 ring side"}
    uses.update({track: "channel trunk (Metal1)" for track in channel["trunks"]})
    for track in range(vddl["track"] - vddl["free_each_side"], vddl["track"] + vddl["free_each_side"] + 1):
        uses.setdefault(track, "over the NMOS band")
    uses[vddl["track"]] = "VDDL (Metal2, reserved), over the NMOS band"
    rows = []
    for track in range(template.tracks + 1):
        use = uses.get(track)
        if use is None:
            y = template.y(track)
            use = "over the NMOS band" if y < template.nmos_top else "over the PMOS band" if y > template.pmos_bottom else ""
        if track in range(vddl["track"] - vddl["free_each_side"], vddl["track"] + vddl["free_each_side"] + 1) and track != vddl["track"]:
            use = "free Metal2 track beside VDDL, over the NMOS band"
        rows.append((track, um(template.y(track)), use))
    return table(("track", "y (um)", "use"), rows)


def shifter_sketch(template, width):
    """The VDDL NWell island of the adaptive shifter, stacked in the NMOS half."""
    rule, ring = template.rule, template.raw["ring"]["width"]
    rows, y = [], template.ring_half
    steps = [("VSS ptap1 ring (inside ThickGateOx) to island NWell", rule("NW.f1"), "NW.f1"),
             ("island NWell to its ntap1 ring (outside ThickGateOx)", rule("NW.e"), "NW.e"),
             ("island ntap1 ring side", ring, ""),
             ("ring to sg13_lv_pmos Activ", rule("pSD.d1") + rule("pSD.i"), "pSD.d1 + pSD.i"),
             ("sg13_lv_pmos Activ", width, ""),
             ("gate contact row", rule("Cnt.e") + rule("Cnt.a") + rule("Cnt.d") + rule("Gat.d"), "Cnt.e, Cnt.d, Gat.d"),
             ("island ntap1 ring side", ring, ""),
             ("ring to island NWell edge", rule("NW.e"), "NW.e")]
    for name, height, why in steps:
        rows.append((name, um(y), um(y + height), why))
        y += height
    limit = template.raw["edges"]["nwell_bottom"] - rule("NW.b1")
    rows.append(("island NWell to VDD NWell", um(y), um(template.raw["edges"]["nwell_bottom"]), "NW.b1"))
    return table(("part", "from", "to", "rule"), rows), y, limit


def latch_floorplan(template):
    """The latch's groups, left to right in each half, as (devices, storage nodes on their drains), and its width."""
    recipe = cell.read_recipe(rules.ROOT / "cells" / f"{LATCH}.py")
    schematic = read_schematic(rules.ROOT / "cells" / f"{LATCH}.spice")
    storage = {net for pair in template.raw["hardening"]["pairs"].get(LATCH, ()) for net in pair}
    halves = {}
    for kind in ("nmos", "pmos"):
        halves[kind] = []
        for group in recipe.groups[kind]:
            devices = [schematic.device(item.partition(":")[0]) for item in group]
            nodes = sorted({net for device in devices for net in (device.drain, device.source) if net in storage})
            halves[kind].append(([device.name for device in devices], nodes))
    return halves, cell.build(LATCH, template).width


def main():
    template = rules.load()
    stack_table, between = stack(template)
    width = read_schematic(rules.ROOT / "cells" / f"{SHIFTER}.spice").device(ISLAND_PMOS).width
    island_table, island_top, island_limit = shifter_sketch(template, width)
    fits = island_top <= island_limit + 1e-9
    halves, latch_width = latch_floorplan(template)
    rows = [f"    {kind.upper()} row   | " + " | ".join(" ".join(names) for names, _ in groups) + " |"
            for kind, groups in halves.items()]
    nodes = [" and ".join(found) if found else "no storage node" for _, found in halves["nmos"]]
    areas = []
    for name in library.cells():
        kit_cell, kit_area = KIT_CELLS.get(name, (None, None))
        drawing = cell.build(name, template)
        area = drawing.width * drawing.height
        areas.append((name, f"{um(drawing.width)} x {um(drawing.height)}", um(area),
                      kit_cell or "none", um(kit_area) if kit_area else "", f"{area / kit_area:.1f}" if kit_area else ""))

    out = [
        ".. Generated by doc/template_tables.py from rules/template.toml; run make commit-views after a change.",
        "",
        "Row template",
        "============",
        "",
        "Every hvrows cell is drawn on one row template, which lives in ``rules/template.toml``. "
        "This page is written from that file, so the numbers below are the ones the generator uses. "
        "Rule names refer to the SG13G2 Layout Rules.",
        "",
        "Entries",
        "-------",
        "",
        table(("entry", "value"), entries(template)),
        "Vertical stack",
        "--------------",
        "",
        "The stack below runs from the VSS edge (y = 0) to the VDD edge. The rings' outer sides are centred on the "
        "rails and shared with the flipped row, and their left and right sides are centred on the cell edges and "
        f"shared with the neighbours. Trunk tracks {', '.join(map(str, between))} cross the well gap between the two "
        "inner ring sides.",
        "",
        stack_table,
        "Tracks",
        "------",
        "",
        tracks(template),
        "VDDL island",
        "-----------",
        "",
        "The height was raised from 22 to 24 tracks for the adaptive shifter. Its sg13_lv_pmos sits in a VDDL NWell "
        "island in the NMOS half, cut out of ThickGateOx, and that island must stay 1.8 um (NW.b1) below the VDD "
        "NWell. With 22 tracks the VDD NWell started at 4.20 um, which left the island no room for its own closed "
        "ntap1 ring. ``errorguard/island.py`` stacks the island from the VSS ring upwards as below, here with "
        f"{SHIFTER}'s {um(width)} um wide input PMOS.",
        "",
        island_table,
        f"The island ends at {um(island_top)} um and may reach {um(island_limit)} um, so it "
        + ("fits." if fits else "does NOT fit.")
        + f" The widest island PMOS is {island.widest(template):.3f} um. In x the island sits at the left of the cell, "
          "and a ptap1 column on a site boundary closes the NMOS group's ring beside it. The ThickGateOx cut-out "
          f"around it stays {um(template.raw['edges']['thick_oxide_past_edge'])} um plus "
          f"{um(template.rule('TGO.b'))} um (TGO.b) clear of the cell edges, which is what the neighbours' oxide "
          "reaches.",
        "",
        "Hardened latch",
        "--------------",
        "",
        "The hardened latch keeps its four storage nodes in two charge-sharing pairs, and the drains of each pair "
        f"must be {template.raw['hardening']['pair_distance']} um apart, edge to edge. Its recipe puts each half in "
        f"{len(halves['nmos'])} groups, each in its own ring. Left to right, their drains hold "
        f"{', '.join(nodes[:-1])} and {nodes[-1]}. So one node of each pair sits left of the clock and input "
        "inverters and the other right of them, with two ring columns between:",
        "",
        "::",
        "",
        *rows,
        "",
        f"The cell is {um(latch_width)} um wide. ``make hardening`` measures the pairs on the built layout, and "
        "``doc/hardening.rst`` gives its figures.",
        "",
        "Cell areas",
        "----------",
        "",
        "Areas are those of the cells built by ``make cells`` from this template. The kit's cells are shown for "
        "scale. Its 1.2 V inverter has thin-oxide devices, no guard rings and a 3.78 um row. Its level shifter is an "
        "I/O cell without a boundary layer, so its area is the bounding box of every layer.",
        "",
        table(("cell", "size (um)", "area (um2)", "kit cell", "kit area (um2)", "ratio"), areas),
    ]
    print("\n".join(out).rstrip())


if __name__ == "__main__":
    main()
