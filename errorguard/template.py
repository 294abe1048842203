"""The row template, read from rules/template.toml."""

import json
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from errorguard.errors import InputError, shown

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "rules" / "template.toml"
GRID = 0.005

# NUMBER is a length on the kit's grid, AREA any positive number, COUNT a whole number and SOME one of at least 1
NUMBER, AREA, COUNT, SOME, TEXT, NAME, COUNTS, PAIRS = "number", "area", "count", "some", "text", "name", "counts", "pairs"

SCHEMA = {
    "site": {"name": NAME, "width": NUMBER, "symmetry": TEXT},
    "row": {"height": NUMBER, "track_pitch": NUMBER, "rail_width": NUMBER},
    "pins": {"offset": NUMBER, "pitch": NUMBER, "access_points": SOME},
    "vddl": {"track": COUNT, "free_each_side": COUNT},
    "channel": {"bottom": COUNT, "top": COUNT, "trunks": COUNTS, "ring_rows": COUNTS},
    "edges": {"nwell_bottom": NUMBER, "nwell_past_vdd": NUMBER, "thick_oxide_past_edge": NUMBER,
              "pmos_psd_bottom": NUMBER},
    "ring": {"width": NUMBER, "pad": NUMBER, "contact_pitch": NUMBER, "nmos_tie": TEXT, "pmos_tie": TEXT},
    "tap": {"cell": NAME, "sites": SOME, "spacing": NUMBER},
    "hardening": {"pair_distance": NUMBER, "pairs": PAIRS},
    "devices": {"sg13_hv_nmos": {"min_length": NUMBER, "min_width": NUMBER},
                "sg13_hv_pmos": {"min_length": NUMBER, "min_width": NUMBER},
                "sg13_lv_nmos": {"min_length": NUMBER, "min_width": NUMBER},
                "sg13_lv_pmos": {"min_length": NUMBER, "min_width": NUMBER}},
}

AREA_RULES = ("M1.d", "M2.d")

# The kit's DRC deck holds its rule values in one table, where Metal2 to Metal5 share the Mn rules. A rule that the
# table lacks (M2.c1) is read from the end of its description in the maximal deck, "... = 0.05".
KIT_DECKS = Path("libs.tech/klayout/tech/drc/rule_decks")
KIT_VALUES, KIT_MAXIMAL = "sg13g2_tech_default.json", "sg13g2_maximal.drc"
DESCRIBED = re.compile(r'output\("([^"]+)", "[^"]*= ([0-9]*\.?[0-9]+)"\)')

# widths that are drawn about a grid point, so their halves must lie on the grid too
CENTRED = (("row", "rail_width"), ("ring", "width"), ("ring", "pad"))
KIT_RULES = ("Act.b Act.c Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f Gat.b Gat.c Gat.d M1.a M1.b M1.c1 M1.d V1.a V1.b V1.c V1.c1 "
             "M2.a M2.b M2.c M2.c1 M2.d pSD.c1 pSD.d pSD.d1 pSD.i1 pSD.j1 NW.b1 NW.e NW.e1 NW.f1 TGO.a TGO.b pSD.i "
             "TGO.c Gat.a NW.c NW.d "
             "LU.a LU.b").split()


class TemplateError(InputError):
    pass


class _Bad(ValueError):
    """A fault in the table, before the file's name is put in front of it."""


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) <= 1e-6


def grid_below(value):
    """The grid point at or below value."""
    return round(math.floor(round(value / GRID, 6)) * GRID, 4)


def _check_value(where, kind, value):
    if kind in (NUMBER, AREA):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise _Bad(f"{where}: expected a positive number, got {value!r}")
        if kind == NUMBER and not on_grid(value):
            raise _Bad(f"{where}: {value} is off the {GRID} um grid")
        return float(value)
    if kind in (COUNT, SOME):
        least = 1 if kind == SOME else 0
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise _Bad(f"{where}: expected a whole number of at least {least}, got {value!r}")
        return value
    if kind == TEXT:
        if not isinstance(value, str) or not value.strip():
            raise _Bad(f"{where}: expected a name, got {value!r}")
        return value
    if kind == NAME:
        if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", value):
            raise _Bad(f"{where}: expected a name of letters, digits and underscores, got {value!r}")
        return value
    if kind == COUNTS:
        if not isinstance(value, list):
            raise _Bad(f"{where}: expected a list of track numbers, got {value!r}")
        return tuple(_check_value(f"{where}[{at}]", COUNT, item) for at, item in enumerate(value))
    if kind == PAIRS:
        if not isinstance(value, dict):
            raise _Bad(f"{where}: expected a table of cells, got {value!r}")
        pairs = {}
        for cell, listed in value.items():
            if not isinstance(listed, list) or not all(
                    isinstance(pair, list) and len(pair) == 2 and all(isinstance(net, str) and net for net in pair)
                    and pair[0] != pair[1] for pair in listed):
                raise _Bad(f"{where}.{cell}: expected a list of [net, net] pairs of two nets, got {listed!r}")
            seen = [frozenset(pair) for pair in listed]
            twice = [pair for at, pair in enumerate(listed) if seen[at] in seen[:at]]
            if twice:
                raise _Bad(f"{where}.{cell}: the pair {twice[0]} is listed twice")
            pairs[cell] = tuple(tuple(pair) for pair in listed)
        return pairs
    raise AssertionError(kind)


def _check_table(where, schema, table):
    if not isinstance(table, dict):
        raise _Bad(f"{where}: expected a table, got {table!r}")
    unknown = sorted(set(table) - set(schema))
    if unknown:
        raise _Bad(f"{where or 'top level'}: unknown entry {', '.join(unknown)}")
    missing = sorted(set(schema) - set(table))
    if missing:
        raise _Bad(f"{where or 'top level'}: missing entry {', '.join(missing)}")
    out = {}
    for key, kind in schema.items():
        name = f'"{key}"' if "." in key else key
        name = f"{where}.{name}" if where else name
        out[key] = _check_table(name, kind, table[key]) if isinstance(kind, dict) else _check_value(name, kind, table[key])
    return out


@dataclass(frozen=True)
class Template:
    raw: dict
    rules: dict
    path: Path = DEFAULT

    def __getitem__(self, section):
        return self.raw[section]

    def rule(self, name):
        return self.rules[name]

    # rows and columns
    @property
    def height(self):
        return self.raw["row"]["height"]

    @property
    def tracks(self):
        return round(self.height / self.raw["row"]["track_pitch"])

    def y(self, track):
        return round(track * self.raw["row"]["track_pitch"], 4)

    def x(self, column):
        return round(self.raw["pins"]["offset"] + column * self.raw["pins"]["pitch"], 4)

    @property
    def site(self):
        return self.raw["site"]["width"]

    @property
    def widest_cell(self):
        """Sites of the widest cell that fits between two taps of the block's tap step."""
        tap = self.raw["tap"]
        return math.floor(round(tap["spacing"] / self.site, 6)) - tap["sites"]

    @property
    def gate_room(self):
        """Room from a gate column's centre to each edge of its gate: the gate pitch less half a contact and Cnt.f."""
        room = self.raw["pins"]["pitch"] - self.rule("Cnt.a") / 2 - self.rule("Cnt.f")
        return grid_below(room)

    @property
    def longest_gate(self):
        """The longest gate that the gate pitch holds; a gate is drawn with its odd grid step on the right."""
        return round(2 * self.gate_room, 4)

    def gate_edges(self, x, length):
        left = grid_below(length / 2)
        return round(x - left, 4), round(x - left + length, 4)

    # contact and via pads
    @property
    def via_pad(self):
        """Metal1 pad under a contact or a Via1, square, large enough to stand alone (M1.d)."""
        side = max(self.rule("V1.a") + 2 * self.rule("V1.c1"), math.sqrt(self.rule("M1.d")))
        side = math.ceil(round(side / (2 * GRID), 6)) * 2 * GRID
        return round(side, 4), round(side, 4)

    # vertical stack
    @property
    def ring_half(self):
        return self.raw["ring"]["width"] / 2

    @property
    def nmos_bottom(self):
        """Lowest NMOS Activ edge, set by pSD.j1 against the VSS ring's implant."""
        return round(self.ring_half + self.rule("pSD.c1") + self.rule("pSD.j1"), 4)

    @property
    def nmos_top(self):
        return round(self.y(self.raw["channel"]["bottom"]) - self.rule("Cnt.a") / 2 - self.rule("Cnt.e"), 4)

    @property
    def pmos_bottom(self):
        return round(self.y(self.raw["channel"]["top"]) + self.rule("Cnt.a") / 2 + self.rule("Cnt.e"), 4)

    @property
    def pmos_top(self):
        """Highest PMOS Activ edge, set by pSD.i1 under the VDD ring."""
        return round(self.height - self.ring_half - self.rule("pSD.d1") - self.rule("pSD.i1"), 4)

    @property
    def ptap_row(self):
        return self.y(self.raw["channel"]["ring_rows"][0])

    @property
    def ntap_row(self):
        return self.y(self.raw["channel"]["ring_rows"][1])

    @property
    def vddl_band(self):
        """Metal2 keep-out around the VDDL track: the reserved track and one free track on each side."""
        vddl = self.raw["vddl"]
        half = self.rule("M2.a") / 2
        low = self.y(vddl["track"] - vddl["free_each_side"]) - half
        high = self.y(vddl["track"] + vddl["free_each_side"]) + half
        return round(low, 4), round(high, 4)


def _check_stack(template):
    """Refuse a template whose stack breaks a kit rule or leaves no room."""
    rule, raw = template.rule, template.raw
    channel, edges, ring = raw["channel"], raw["edges"], raw["ring"]
    problems = []

    def need(condition, text):
        if not condition:
            problems.append(text)

    for section, key in CENTRED:
        value = raw[section][key]
        need(on_grid(value / 2), f"{section}.{key}: {value} is drawn centred on the grid, so it must be a whole number of "
                                 f"{2 * GRID:.2f} um")

    ratio = raw["row"]["height"] / raw["row"]["track_pitch"]
    need(abs(ratio - round(ratio)) < 1e-6, f"row.height {raw['row']['height']} is not a whole number of "
                                           f"{raw['row']['track_pitch']} um tracks")
    need(abs(raw["site"]["width"] - raw["pins"]["pitch"]) < 1e-9, "site.width must equal pins.pitch")
    need(raw["site"]["symmetry"] in ("Y", "X Y"), "site.symmetry must be Y or X Y")
    need(ring["nmos_tie"] == "ptap1" and ring["pmos_tie"] == "ntap1", "ring.nmos_tie and ring.pmos_tie must be ptap1 and ntap1")

    levels = sorted(channel["trunks"] + channel["ring_rows"])
    need(len(set(levels)) == len(levels), "channel: a track is listed twice")
    need(len(channel["ring_rows"]) == 2, "channel.ring_rows: expected the ptap row and the ntap row")
    need(all(channel["bottom"] < level < channel["top"] for level in levels) and channel["top"] < template.tracks,
         "channel: levels must lie between bottom and top, inside the row")
    vddl = raw["vddl"]
    need(0 < vddl["track"] - vddl["free_each_side"] and vddl["track"] + vddl["free_each_side"] < template.tracks,
         "vddl: the track and its free neighbours must lie between the rails")
    if problems:
        raise _Bad("; ".join(problems))

    # The rail contacts at the cell edges have only the side strap beside them, which is no wider than the contact,
    # so the rail itself must give the endcap enclosure above and below.
    rail, least = raw["row"]["rail_width"], round(rule("Cnt.a") + 2 * rule("M1.c1"), 4)
    need(rail >= least - 1e-9, f"row.rail_width: {rail} is under {least:.2f} um, a rail contact (Cnt.a) with its Metal1 "
                               f"endcap enclosure above and below it (M1.c1)")

    # limits that no cell could meet
    first = template.x(1)
    need(ring["contact_pitch"] >= first - 1e-9, f"ring.contact_pitch: {ring['contact_pitch']} is under {first:.2f} um, "
                                                f"the distance from a cell edge to the first column that takes a ring "
                                                f"contact")
    need(template.widest_cell >= 1, f"tap.sites: {raw['tap']['sites']} sites leave no room for a cell between two "
                                    f"taps {raw['tap']['spacing']} um apart (tap.spacing)")

    half_track = rule("M1.a") / 2
    pad_w, pad_h = template.via_pad
    pitch = raw["row"]["track_pitch"]
    need(pitch - half_track - pad_h / 2 >= rule("M1.b") - 1e-9, "row.track_pitch: no room between a trunk and a via pad (M1.b)")
    need(pitch - pad_h >= 0 and raw["pins"]["pitch"] - pad_w >= rule("M1.b") - 1e-9, "pins.pitch: too small for via pads (M1.b)")

    # tie rows against their neighbouring trunks
    for row in channel["ring_rows"]:
        for neighbour in (row - 1, row + 1):
            gap = abs(template.y(neighbour) - template.y(row)) - ring["pad"] / 2 - half_track
            need(gap >= rule("M1.b") - 1e-9, f"ring.pad: the pad on ring row {row} is {gap:.3f} um from track {neighbour} (M1.b)")

    # device bands
    nmos_width = template.nmos_top - template.nmos_bottom
    pmos_width = template.pmos_top - template.pmos_bottom
    need(nmos_width >= 1.0 - 1e-9, f"channel.bottom: the NMOS band of {nmos_width:.2f} um is under 1.00 um")
    need(pmos_width >= 2.0 - 1e-9, f"channel.top: the PMOS band of {pmos_width:.2f} um is under 2.00 um")
    ptap_low = template.ptap_row - template.ring_half
    ptap_high = template.ptap_row + template.ring_half
    ntap_low = template.ntap_row - template.ring_half
    ntap_high = template.ntap_row + template.ring_half
    poly_top = template.nmos_top + rule("Cnt.e") + rule("Cnt.a") + rule("Cnt.d")
    need(ptap_low - rule("pSD.c1") - template.nmos_top >= rule("pSD.j1") - 1e-9, "channel.ring_rows: inner ptap ring too close to the NMOS gates (pSD.j1)")
    need(ptap_low - poly_top >= rule("Gat.d") - 1e-9, "channel.ring_rows: inner ptap ring too close to the NMOS gate poly (Gat.d)")
    poly_bottom = template.pmos_bottom - rule("Cnt.e") - rule("Cnt.a") - rule("Cnt.d")
    need(poly_bottom - ntap_high >= rule("Gat.d") - 1e-9, "channel.ring_rows: inner ntap ring too close to the PMOS gate poly (Gat.d)")

    # wells and implant
    need(edges["nwell_bottom"] - ptap_high >= rule("NW.f1") - 1e-9, "edges.nwell_bottom: NWell too close to the inner ptap ring (NW.f1)")
    need(ntap_low - edges["nwell_bottom"] >= rule("NW.e1") - 1e-9, "edges.nwell_bottom: NWell encloses the inner ntap ring by too little (NW.e1)")
    need(edges["nwell_past_vdd"] >= template.ring_half + rule("NW.e1") - 1e-9, "edges.nwell_past_vdd is under half the ring plus NW.e1")
    need(edges["thick_oxide_past_edge"] >= template.ring_half + rule("TGO.a") - 1e-9,
         "edges.thick_oxide_past_edge is under half the ring plus TGO.a")
    need(template.pmos_bottom - edges["pmos_psd_bottom"] >= rule("pSD.i1") - 1e-9, "edges.pmos_psd_bottom: PMOS pSD edge too close to the gates (pSD.i1)")
    need(edges["pmos_psd_bottom"] - ntap_high >= rule("pSD.d1") - 1e-9, "edges.pmos_psd_bottom: PMOS pSD edge too close to the inner ntap ring (pSD.d1)")

    # VDDL band stays out of the channel
    low, high = template.vddl_band
    need(high <= template.y(channel["bottom"]) - pad_h / 2 + 1e-9 or low > template.y(channel["top"]) + pad_h / 2,
         "vddl.track: the VDDL band overlaps the channel's Metal2")
    need(raw["hardening"]["pair_distance"] > 0, "hardening.pair_distance must be positive")

    # every device in the table can be drawn at its smallest size
    for model, sizes in raw["devices"].items():
        need(sizes["min_length"] <= template.longest_gate + 1e-9,
             f"devices.{model}.min_length {sizes['min_length']} is over {template.longest_gate} um, the longest gate "
             f"that the {raw['pins']['pitch']} um gate pitch holds (Cnt.f)")
        band = nmos_width if model.endswith("nmos") else pmos_width
        need(sizes["min_width"] <= band + 1e-9, f"devices.{model}.min_width {sizes['min_width']} is over the "
                                                f"{band:.2f} um device band")
        column = rule("Cnt.a") + 2 * rule("Cnt.c")
        need(sizes["min_width"] >= column - 1e-9, f"devices.{model}.min_width {sizes['min_width']} is under "
                                                  f"{column:.2f} um, the Activ that a contact needs (Cnt.a, Cnt.c)")
    if problems:
        raise _Bad("; ".join(problems))


def kit_values(folder=None):
    """The kit's rule values: (table by key, its file, described values by rule name, their file)."""
    folder = Path(folder) if folder else Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / KIT_DECKS
    table, maximal = folder / KIT_VALUES, folder / KIT_MAXIMAL
    try:
        values = json.loads(table.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TemplateError(table, f"cannot read the kit's rule values ({type(error).__name__}: {error})") from None
    if not isinstance(values, dict):
        raise TemplateError(table, "the kit's rule values are not a table")
    try:
        described = {name: float(value) for name, value in DESCRIBED.findall(maximal.read_text())}
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError(maximal, f"cannot read the kit's maximal deck ({type(error).__name__})") from None
    return values, table, described, maximal


def _check_kit(rules, kit):
    """Every rule value is the kit's own, and so is the grid."""
    values, table, described, maximal = kit
    problems = []
    if values.get("grid") != GRID:
        problems.append(f"the kit's grid is {values.get('grid')!r}, not {GRID} um ({shown(table)})")
    for name, value in rules.items():
        key = re.sub(r"^M2\.", "Mn.", name).replace(".", "_")
        if key in values:
            kit, source = values[key], f"{key} in {shown(table)}"
        elif name in described:
            kit, source = described[name], f"{name} in {shown(maximal)}"
        else:
            problems.append(f'kit_rules."{name}": the kit has no {key} ({shown(table)}) and describes no {name} '
                            f"({shown(maximal)})")
            continue
        if isinstance(kit, bool) or not isinstance(kit, (int, float)):
            problems.append(f"the kit's {key} is {kit!r}, not a number ({shown(table)})")
        elif abs(kit - value) > 1e-9:
            problems.append(f'kit_rules."{name}": {value} differs from the kit\'s {kit} ({source})')
    if problems:
        raise _Bad("; ".join(problems))


def load(path=DEFAULT, kit=None):
    path = Path(path)
    kit = kit_values(kit)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError(path, f"cannot read ({getattr(error, 'strerror', None) or error})") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(path, f"garbled TOML ({error})") from error

    if data.get("kit") != KIT:
        raise TemplateError(path, f"kit must be {KIT}, not {data.get('kit')!r}")
    rules = {name: AREA if name in AREA_RULES else NUMBER for name in KIT_RULES}
    top_schema = dict(SCHEMA, kit=TEXT, kit_rules=rules)
    try:
        checked = _check_table("", top_schema, data)
        _check_kit(checked["kit_rules"], kit)
        template = Template(raw=checked, rules=checked["kit_rules"], path=path)
        _check_stack(template)
    except _Bad as error:
        raise TemplateError(path, str(error)) from None
    return template
