"""GDS view of a drawn cell."""

from pathlib import Path

import gdstk

from errorguard import layers

PURPOSES = {layers.Metal1: (layers.Metal1_pin, layers.Metal1_text), layers.Metal2: (layers.Metal2_pin, layers.Metal2_text)}


def write(drawing, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(drawing.name)
    by_layer, cuts = {}, {}
    for shape in drawing.shapes:
        by_layer.setdefault(shape.layer, []).append(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1)))
    for shape in drawing.cuts:
        cuts.setdefault(shape.layer, []).append(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1)))
    for (layer, datatype), rectangles in sorted(by_layer.items()):
        merged = gdstk.boolean(rectangles, [], "or", precision=1e-4)
        if (layer, datatype) in cuts:
            merged = gdstk.boolean(merged, cuts[(layer, datatype)], "not", precision=1e-4)
        for polygon in merged:
            polygon.layer, polygon.datatype = layer, datatype
            cell.add(polygon)

    # pins and labels, on the metal that each label names
    pins = sorted({(net, layer) for net, _, _, layer in drawing.labels})
    for net, layer in pins:
        shapes = [gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1))
                  for shape in drawing.on(layer) if shape.net == net]
        pin, _ = PURPOSES[layer]
        cell.add(*gdstk.boolean(shapes, [], "or", precision=1e-4, layer=pin[0], datatype=pin[1]))
    for net, x, y, layer in drawing.labels:
        _, text = PURPOSES[layer]
        cell.add(gdstk.Label(net, (x, y), layer=text[0], texttype=text[1]))
    for net, x, y in drawing.texts:
        cell.add(gdstk.Label(net, (x, y), layer=layers.Metal1_text[0], texttype=layers.Metal1_text[1]))

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
