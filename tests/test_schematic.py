import pytest

from errorguard.cell import CELLS
from errorguard.schematic import SchematicError, read

DECK = """* eghv_bad: test deck
.subckt eghv_bad A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_bad
"""


def test_committed_schematics():
    inverter = read(CELLS / "eghv_inv_1.spice")
    assert inverter.ports == ("A", "Y", "VDD", "VSS")
    assert inverter.directions == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    devices = [(device.name, device.model, device.width, device.length, device.fingers) for device in inverter.devices]
    assert devices == [("XMN", "sg13_hv_nmos", 1.0, 0.45, 1), ("XMP", "sg13_hv_pmos", 2.0, 0.40, 1)]

    tap = read(CELLS / "eghv_tap.spice")
    assert (tap.name, tap.ports, tap.devices) == ("eghv_tap", ("VDD", "VSS"), ())


def test_deck_reads(tmp_path):
    path = tmp_path / "eghv_bad.spice"
    path.write_text(DECK)
    assert len(read(path).devices) == 2


@pytest.mark.parametrize("old, new, message", [
    ("sg13_hv_nmos", "sg13_xv_nmos", "expected D G S B and one of"),
    ("w=2.0u ", "", "w and l are needed"),
    ("l=0.45u ng=1", "l=0.45u ng=0", "ng=0 gives no gate"),
    ("l=0.45u ng=1", "l=0.45u ng=two", "ng=two is not a whole number"),
    ("l=0.45u ng=1", "l=0.45u ng=\u00b2", "is not a whole number"),
    ("l=0.45u ng=1", "l=0.45u ng=1.5", "ng=1.5 is not a whole number"),
    ("A:I ", "", r"port A has no direction in \*\.PININFO"),
    (".ends eghv_bad\n", "", "no complete .subckt"),
])
def test_bad_deck(tmp_path, old, new, message):
    assert DECK.count(old) == 1
    path = tmp_path / "eghv_bad.spice"
    path.write_text(DECK.replace(old, new))
    with pytest.raises(SchematicError, match=message):
        read(path)
