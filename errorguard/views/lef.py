"""LEF abstracts of the row cells and their site."""

import gdstk

from errorguard import layers

HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def _number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") if value else "0"


def _rect(shape):
    return f"RECT {_number(shape.x0)} {_number(shape.y0)} {_number(shape.x1)} {_number(shape.y1)} ;"


def site(template):
    raw = template.raw["site"]
    return (f"{HEADER}\nSITE {raw['name']}\n  CLASS CORE ;\n  SYMMETRY {raw['symmetry']} ;\n"
            f"  SIZE {_number(raw['width'])} BY {_number(template.height)} ;\nEND {raw['name']}\n\nEND LIBRARY\n")


def macro(drawing, template, schematic, tap=False):
    lines = [HEADER, f"MACRO {drawing.name}",
             f"  CLASS CORE{' WELLTAP' if tap else ''} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {drawing.name} 0 0 ;",
             f"  SIZE {_number(drawing.width)} BY {_number(drawing.height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {template.raw['site']['name']} ;"]
    pin_shapes = set()
    for port in schematic.ports:
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(port, "POWER" if schematic.directions[port] == "INOUT" else "SIGNAL")
        layer = layers.Metal2 if use == "POWER" and port != "VDD" else layers.Metal1
        shapes = [shape for shape in drawing.on(layer) if shape.net == port]
        pin_shapes |= {id(shape) for shape in shapes}
        lines += [f"  PIN {port}", f"    DIRECTION {schematic.directions[port]} ;", f"    USE {use} ;"]
        if port in ("VDD", "VSS"):
            lines.append("    SHAPE ABUTMENT ;")
        elif use == "SIGNAL":
            gate, diffusion = antenna_areas(drawing, port)
            if gate:
                lines.append(f"    ANTENNAGATEAREA {_number(gate)} ;")
            if diffusion:
                lines.append(f"    ANTENNADIFFAREA {_number(diffusion)} ;")
        lines += ["    PORT", f"      LAYER {layers.LEF_NAMES[layer]} ;"] + [f"        {_rect(shape)}" for shape in _sorted(shapes)]
        lines += ["    END", f"  END {port}"]

    obstructions = {layer: [shape for shape in drawing.on(layer) if id(shape) not in pin_shapes]
                    for layer in layers.LEF_NAMES}

    # Metal2 keep-out over the VDDL track, so that block routing never takes it; a shifter's own VDDL pin fills
    # the track, and the keep-out stays on both sides of it
    low, high = template.vddl_band
    vddl = sorted((shape.y0, shape.y1) for shape in drawing.on(layers.Metal2) if id(shape) in pin_shapes)
    edges = [low] + [edge for span in vddl for edge in span] + [high]
    for bottom, top in zip(edges[::2], edges[1::2]):
        if top > bottom:
            obstructions[layers.Metal2].append(Band(0, bottom, drawing.width, top))
    if any(obstructions.values()):
        lines.append("  OBS")
        for layer, shapes in obstructions.items():
            if shapes:
                lines.append(f"    LAYER {layers.LEF_NAMES[layer]} ;")
                lines += [f"      {_rect(shape)}" for shape in _sorted(shapes)]
        lines.append("  END")
    lines += [f"END {drawing.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


class Band:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1


def antenna_areas(drawing, net):
    """Gate area (GatPoly over Activ) and source or drain diffusion area on net, in um2."""
    activ = [gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1)) for shape in drawing.on(layers.Activ)]
    gates = [gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1))
             for shape in drawing.on(layers.GatPoly) if shape.net == net]
    diffusions = [gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1))
                  for shape in drawing.diffusions if shape.net == net]
    gate = sum(polygon.area() for polygon in gdstk.boolean(gates, activ, "and", precision=1e-4))
    diffusion = sum(polygon.area() for polygon in gdstk.boolean(diffusions, [], "or", precision=1e-4))
    return round(gate, 4), round(diffusion, 4)


def _sorted(shapes):
    """Shapes in a fixed order, leaving out any that lies within another."""
    unique = {(shape.x0, shape.y0, shape.x1, shape.y1): shape for shape in shapes}
    kept = [key for key in unique if not any(other != key and other[0] <= key[0] and other[1] <= key[1]
                                             and key[2] <= other[2] and key[3] <= other[3] for other in unique)]
    return [unique[key] for key in sorted(kept)]
