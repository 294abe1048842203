"""Multi-finger devices share their diffusion."""

from pathlib import Path

from errorguard import cell, layers, template as rules
from errorguard.place import place_row
from errorguard.schematic import read

CASES = Path(__file__).resolve().parent / "cases" / "fingers"


def test_fingers_alternate_source_and_drain():
    schematic = read(CASES / "eghv_inv_2f.spice")
    fingers = place_row(schematic, ["XMN"], "nmos")
    assert [(finger.gate_column, finger.left_net, finger.right_net) for finger in fingers] == [
        (2, "VSS", "Y"), (4, "Y", "VSS")]


def test_flip_swaps_the_outer_diffusion():
    schematic = read(CASES / "eghv_inv_2f.spice")
    fingers = place_row(schematic, ["XMP:flip"], "pmos")
    assert [(finger.left_net, finger.right_net) for finger in fingers] == [("Y", "VDD"), ("VDD", "Y")]


def test_two_finger_inverter_draws_one_diffusion_a_row():
    template = rules.load()
    drawing = cell.build("eghv_inv_2f", template, CASES)
    gates = drawing.on(layers.GatPoly)
    assert len(gates) == 4
    assert all(abs(gate.x1 - gate.x0 - length) < 1e-6 for gate, length in zip(
        sorted(gates, key=lambda gate: (gate.y0, gate.x0)), (0.45, 0.45, 0.40, 0.40)))

    # each finger is half the device width
    nmos = [shape for shape in drawing.on(layers.Activ) if template.nmos_bottom - 1e-6 <= shape.y0 and shape.y1 <= template.nmos_top + 1e-6]
    assert {round(shape.y1 - shape.y0, 4) for shape in nmos} == {1.0}
    left, right = min(shape.x0 for shape in nmos), max(shape.x1 for shape in nmos)
    assert abs((right - left) - (4 * template.raw["pins"]["pitch"] + 0.30)) < 1e-6

    # the drain in the middle column is wired once, both sources reach the rail
    drains = [shape for shape in drawing.on(layers.Metal1) if shape.net == "Y" and abs(shape.centre[0] - template.x(3)) < 1e-6]
    assert drains
    sources = [shape for shape in drawing.on(layers.Metal1) if shape.net == "VSS" and shape.y0 <= 0 < shape.y1
               and abs(shape.centre[0] - template.x(1)) < 1e-6 or shape.net == "VSS" and shape.y0 <= 0 < shape.y1
               and abs(shape.centre[0] - template.x(5)) < 1e-6]
    assert len(sources) == 2
