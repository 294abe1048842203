"""GDS view of a drawn cell."""

from pathlib import Path

import gdstk

from errorguard import layers


def write(drawing, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(drawing.name)
    by_layer = {}
    for shape in drawing.shapes:
        by_layer.setdefault(shape.layer, []).append(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1)))
    for (layer, datatype), rectangles in sorted(by_layer.items()):
        for polygon in gdstk.boolean(rectangles, [], "or", precision=1e-4, layer=layer, datatype=datatype):
            cell.add(polygon)

    # pins and labels
    pin_nets = {net for net, _, _ in drawing.labels}
    for net in sorted(pin_nets):
        shapes = [gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1))
                  for shape in drawing.on(layers.Metal1) if shape.net == net]
        cell.add(*gdstk.boolean(shapes, [], "or", precision=1e-4, layer=layers.Metal1_pin[0], datatype=layers.Metal1_pin[1]))
    for net, x, y in drawing.labels:
        cell.add(gdstk.Label(net, (x, y), layer=layers.Metal1_text[0], texttype=layers.Metal1_text[1]))

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
