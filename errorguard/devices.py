"""Device primitives: contacts, vias, MOS fingers and tie rings, drawn as rectangles."""

from dataclasses import dataclass, field

from errorguard import layers
from errorguard.template import grid_below


@dataclass(frozen=True)
class Rect:
    layer: tuple
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None

    def __post_init__(self):
        if not (self.x1 > self.x0 and self.y1 > self.y0):
            raise ValueError(f"empty rectangle on {self.layer}: {self.x0}, {self.y0}, {self.x1}, {self.y1}")

    @property
    def centre(self):
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2

    def grown(self, by):
        return Rect(self.layer, self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by, self.net)

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1


@dataclass
class Drawing:
    """Shapes of one cell. Metal and gates carry their net; metal with None is for no pin.

    diffusions holds each finger's source and drain Activ with its net, for the antenna areas,
    and is never written to the GDS. cuts are taken out of their layer after every shape is merged.
    """
    name: str
    width: float
    height: float
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    texts: list = field(default_factory=list)
    diffusions: list = field(default_factory=list)
    cuts: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        shape = Rect(layer, round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4), net)
        self.shapes.append(shape)
        return shape

    def cut(self, layer, x0, y0, x1, y1):
        shape = Rect(layer, round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))
        self.cuts.append(shape)
        return shape

    def centred(self, layer, x, y, width, height, net=None):
        return self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)

    def on(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]

    def label(self, net, x, y, layer=None):
        """A pin's text; layer is the metal that it lies on, Metal1 unless given."""
        self.labels.append((net, round(x, 4), round(y, 4), layer or layers.Metal1))

    def text(self, net, x, y):
        """A text on Metal1 that names an inner net, with no pin shape."""
        self.texts.append((net, round(x, 4), round(y, 4)))


def contact(drawing, template, x, y):
    size = template.rule("Cnt.a")
    drawing.centred(layers.Cont, x, y, size, size)


def via_pad(drawing, template, x, y, net):
    """Metal1 pad that a contact or a Via1 lands on."""
    width, height = template.via_pad
    drawing.centred(layers.Metal1, x, y, width, height, net)


def via1(drawing, template, x, y, net):
    size = template.rule("V1.a")
    via_pad(drawing, template, x, y, net)
    drawing.centred(layers.Via1, x, y, size, size)
    drawing.centred(layers.Metal2, x, y, template.rule("M2.a"), size + 2 * template.rule("M2.c1"), net)


def contact_column(template, low, high):
    """Centres of a column of contacts between Activ edges low and high."""
    size, space, inset = template.rule("Cnt.a"), template.rule("Cnt.b"), template.rule("Cnt.c")
    room = high - low - 2 * inset
    if room < size - 1e-9:
        raise ValueError(f"Activ {high - low:.2f} um is too narrow for a contact")
    count = int((room - size) // (size + space) + 1e-9) + 1
    first = (low + high) / 2 - (count - 1) * (size + space) / 2

    # an odd number of grid steps of slack would put the column half a step off the grid
    first = grid_below(first)
    return [round(first + at * (size + space), 4) for at in range(count)]


@dataclass(frozen=True)
class Finger:
    """One gate of a MOS row, with the diffusion columns on each side."""
    device: str
    gate_column: int
    left_net: str
    gate_net: str
    right_net: str


def mos_row(drawing, template, kind, fingers, widths, lengths):
    """Gates, Activ and contacts of one row: ({diffusion column: net}, {gate column: net}, {diffusion column: Activ span}).

    widths and lengths are keyed by device name. NMOS Activ hangs from the top of its band and
    PMOS Activ stands on the bottom of its band, so every gate contact sits on the terminal row.
    """
    rule = template.rule
    half_contact = rule("Cnt.a") / 2
    pitch = template.raw["pins"]["pitch"]
    nets, gates, spans = {}, {}, {}

    for finger in fingers:
        width, length = widths[finger.device], lengths[finger.device]
        x = template.x(finger.gate_column)
        if kind == "nmos":
            low, high = template.nmos_top - width, template.nmos_top
            if low < template.nmos_bottom - 1e-9:
                raise ValueError(f"{drawing.name}: {finger.device} is wider than the NMOS band")
            terminal = template.y(template.raw["channel"]["bottom"])
            poly = (low - rule("Gat.c"), terminal + half_contact + rule("Cnt.d"))
        else:
            low, high = template.pmos_bottom, template.pmos_bottom + width
            if high > template.pmos_top + 1e-9:
                raise ValueError(f"{drawing.name}: {finger.device} is wider than the PMOS band")
            terminal = template.y(template.raw["channel"]["top"])
            poly = (terminal - half_contact - rule("Cnt.d"), high + rule("Gat.c"))

        # diffusion from contact column to contact column, and Act.c past a long gate; the ends round the contacts
        # come after the row
        left, right = template.gate_edges(x, length)
        start, end = min(x - pitch, left - rule("Act.c")), max(x + pitch, right + rule("Act.c"))
        drawing.rect(layers.Activ, start, low, end, high)
        drawing.rect(layers.GatPoly, left, poly[0], right, poly[1], finger.gate_net)

        # a gate narrower than its contact gets a head round the contact, Gat.d clear of the Activ
        head = half_contact + rule("Cnt.d")
        if right - left < 2 * head - 1e-9:
            if kind == "nmos":
                drawing.rect(layers.GatPoly, x - head, high + rule("Gat.d"), x + head, poly[1], finger.gate_net)
            else:
                drawing.rect(layers.GatPoly, x - head, poly[0], x + head, low - rule("Gat.d"), finger.gate_net)
        drawing.diffusions.append(Rect(layers.Activ, start, low, left, high, finger.left_net))
        drawing.diffusions.append(Rect(layers.Activ, right, low, end, high, finger.right_net))
        contact(drawing, template, x, terminal)
        via_pad(drawing, template, x, terminal, finger.gate_net)
        gates[finger.gate_column] = finger.gate_net

        for column, net in ((finger.gate_column - 1, finger.left_net), (finger.gate_column + 1, finger.right_net)):
            if nets.get(column, net) != net:
                raise ValueError(f"{drawing.name}: column {column} is shared by {nets[column]} and {net}")
            nets[column] = net
            shared = spans.get(column, (low, high))
            spans[column] = (max(shared[0], low), min(shared[1], high))

    # Activ round each contact column spans only the height that both neighbours share. A wider neighbour's
    # Activ reaching past the column would come within Gat.d of a long narrower gate's endcap.
    edge = half_contact + rule("Cnt.c")
    for column, (low, high) in spans.items():
        x = template.x(column)
        drawing.rect(layers.Activ, x - edge, low, x + edge, high)
        drawing.diffusions.append(Rect(layers.Activ, x - edge, low, x + edge, high, nets[column]))
        for y in contact_column(template, low, high):
            contact(drawing, template, x, y)
    return nets, gates, spans


def tie_ring(drawing, template, kind, low, high, width):
    """A closed tie ring of Activ from row centre low to row centre high, with its sides on the cell edges."""
    half = template.ring_half
    outer = (-half, low - half, width + half, high + half)
    inner = (half, low + half, width - half, high - half)
    _frame(drawing, layers.Activ, outer, inner)
    if kind == "ptap1":
        grow = template.rule("pSD.c1")
        _frame(drawing, layers.pSD, tuple(value - grow if at < 2 else value + grow for at, value in enumerate(outer)),
               tuple(value + grow if at < 2 else value - grow for at, value in enumerate(inner)))


def _frame(drawing, layer, outer, inner):
    x0, y0, x1, y1 = outer
    i0, j0, i1, j1 = inner
    drawing.rect(layer, x0, y0, x1, j0)
    drawing.rect(layer, x0, j1, x1, y1)
    drawing.rect(layer, x0, j0, i0, j1)
    drawing.rect(layer, i1, j0, x1, j1)
