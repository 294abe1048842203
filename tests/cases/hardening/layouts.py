"""Small cells for the hardening check, as rectangles in um; tests/test_hardening.py writes them to GDS.

A row is a line of MOS groups of one device each, in one tie ring with a shared column between neighbours.
"""

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1_text": (8, 25),
          "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}
RING = 0.36
DEVICE = 1.0        # Activ length: source 0.4, gate 0.2, drain 0.4
HEIGHT = 0.5        # Activ width
MARGIN = 0.5        # device Activ to the inner edge of its ring
GAP = 0.005         # one grid step


class Cell:
    def __init__(self, name):
        self.name = name
        self.rects, self.cuts, self.texts, self.devices = [], [], [], []

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))

    def cut(self, layer, x0, y0, x1, y1):
        self.cuts.append((layer, round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))

    def tap(self, x, y, net):
        """A contact on Activ at (x, y) with its Metal1 pad and the net's text."""
        self.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.rect("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        if net:
            self.texts.append((net, round(x, 4), round(y, 4)))

    def schematic(self, island=False):
        """A subcircuit of the drawn devices, every net a port, so that the reader takes it."""
        nets = sorted({net for device in self.devices for net in device[1:4]} - {"VDD", "VSS", "VDDL"})
        gates = {device[2] for device in self.devices}
        supplies = ["VDDL"] if island else []
        ports = nets + supplies + ["VDD", "VSS"]
        directions = " ".join(f"{net}:{'I' if net in gates else 'O'}" for net in nets)
        lines = [f".subckt {self.name} {' '.join(ports)}",
                 f"*.PININFO {directions} {' '.join(f'{net}:B' for net in supplies + ['VDD', 'VSS'])}"]
        for number, (model, left, gate, right) in enumerate(self.devices):
            body = {"sg13_hv_nmos": "VSS", "sg13_hv_pmos": "VDD", "sg13_lv_pmos": "VDDL"}[model]
            lines.append(f"XM{number} {right} {gate} {left} {body} {model} w=0.5u l=0.45u")
        return "\n".join(lines + [f".ends {self.name}", ""])


def device(cell, kind, x, y, left, right, thin=False):
    """One MOS device with its source on the left and its drain on the right, each tapped and named."""
    model = {"nmos": "sg13_hv_nmos", "pmos": "sg13_lv_pmos" if thin else "sg13_hv_pmos"}[kind]
    gate = f"G{len(cell.devices)}"
    cell.devices.append((model, left, gate, right))
    cell.rect("Activ", x, y, x + DEVICE, y + HEIGHT)
    cell.rect("GatPoly", x + 0.4, y - 0.2, x + 0.6, y + HEIGHT + 0.2)
    cell.tap(x + 0.2, y + HEIGHT / 2, left)
    cell.tap(x + 0.8, y + HEIGHT / 2, right)
    if kind == "pmos":
        cell.rect("pSD", x - 0.2, y - 0.3, x + DEVICE + 0.2, y + HEIGHT + 0.3)


def row(cell, kind, nets, gaps, x=1.0, y=1.0, tie="VSS", ring=True, gap=None, thin=False):
    """Devices of nets (source, drain) left to right, gaps um apart Activ to Activ, in one ring tied to tie.

    gap cuts one grid step out of the ring: "outer" in the bottom side under the first group, "shared" across the
    first column between two groups.
    """
    starts = [x]
    for space in gaps:
        starts.append(starts[-1] + DEVICE + space)
    for start, (left, right) in zip(starts, nets):
        device(cell, kind, start, y, left, right, thin)
    if not ring:
        return
    inner = (x - MARGIN, y - MARGIN, starts[-1] + DEVICE + MARGIN, y + HEIGHT + MARGIN)
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    sides = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
             (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]
    columns = [start + DEVICE + space / 2 for start, space in zip(starts, gaps)]
    sides += [(centre - RING / 2, inner[1], centre + RING / 2, inner[3]) for centre in columns]
    for side in sides:
        cell.rect("Activ", *side)
        if kind == "nmos":
            cell.rect("pSD", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
    if kind == "pmos":
        cell.rect("NWell", outer[0] - 0.4, outer[1] - 0.4, outer[2] + 0.4, outer[3] + 0.4)
    if not thin:
        cell.rect("ThickGateOx", outer[0] - 0.3, outer[1] - 0.3, outer[2] + 0.3, outer[3] + 0.3)
    cell.tap(inner[0] + 0.2, outer[1] + RING / 2, tie)

    if gap == "outer":
        cell.cut("Activ", x + 0.6, outer[1] - 0.01, x + 0.6 + GAP, inner[1] + 0.01)
    elif gap == "shared":
        cell.cut("Activ", columns[0] - RING, y + 0.2, columns[0] + RING, y + 0.2 + GAP)


def pair(distance, gap=None, tie="VSS"):
    """X1's drain and X3's drain in two NMOS groups, distance apart."""
    cell = Cell("pair")
    row(cell, "nmos", [("S1", "X1"), ("X3", "S3")], [distance], tie=tie, gap=gap)
    return cell


def two_pairs(first, second):
    """X1 to X3 first apart and X2 to X4 second apart, in four NMOS groups."""
    cell = Cell("two_pairs")
    row(cell, "nmos", [("S1", "X1"), ("X3", "S3"), ("S2", "X2"), ("X4", "S4")], [first, 4.0, second])
    return cell


def two_pieces(left, right):
    """X3 in the middle group with a drain on each side, and an X1 drain left and right apart from them."""
    cell = Cell("two_pieces")
    row(cell, "nmos", [("S1", "X1"), ("X3", "X3"), ("X1", "S2")], [left, right])
    return cell


def alone():
    """An NMOS group with no ring."""
    cell = Cell("alone")
    row(cell, "nmos", [("S1", "X1")], [], ring=False)
    return cell


def opposite():
    """X1 only on NMOS and X3 only on PMOS, 2.4 um apart."""
    cell = Cell("opposite")
    row(cell, "nmos", [("S1", "X1")], [])
    row(cell, "pmos", [("S3", "X3")], [], y=3.9, tie="VDD")
    return cell


def island(tie):
    """A thin-oxide PMOS group in its own ntap ring tied to tie."""
    cell = Cell("island")
    row(cell, "pmos", [("VDDL", "X1")], [], tie=tie, thin=True)
    return cell


def poly_over_ring():
    """An NMOS group whose ring has GatPoly across its bottom side."""
    cell = pair(2.5)
    cell.rect("GatPoly", 1.4, 0.0, 1.6, 1.0)
    return cell
