"""Cell schematics: the hand-written SPICE subcircuits in cells/."""

import re
from dataclasses import dataclass
from pathlib import Path

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SCALE = {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float
    fingers: int

    @property
    def kind(self):
        return "nmos" if self.model.endswith("nmos") else "pmos"


@dataclass(frozen=True)
class Schematic:
    name: str
    ports: tuple
    directions: dict
    devices: tuple

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise SchematicError(f"{self.name}: no device {name}")


def _length(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e-?\d+)?)([unp]?)", text.lower())
    if not match:
        raise SchematicError(f"{where}: cannot read the size {text!r}")
    return round(float(match.group(1)) * SCALE[match.group(2)], 6)


def read(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SchematicError(f"{path}: cannot read ({error.strerror})") from error

    # continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    name, ports, directions, devices, ended = None, (), {}, [], False
    for number, line in enumerate(joined, 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first.startswith("*.pininfo"):
            for item in words[1:]:
                pin, _, code = item.partition(":")
                if code not in DIRECTIONS:
                    raise SchematicError(f"{where}: bad pin direction {item!r}")
                directions[pin] = DIRECTIONS[code]
        elif first.startswith("*") or number == 1 and not first.startswith("."):
            continue
        elif first == ".subckt":
            if name is not None:
                raise SchematicError(f"{where}: one subcircuit per file")
            name, ports = words[1], tuple(words[2:])
        elif first == ".ends":
            ended = True
        elif first[0] in "xm":
            if name is None or ended:
                raise SchematicError(f"{where}: device outside the subcircuit")
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) != 5 or nodes[4] not in MODELS:
                raise SchematicError(f"{where}: expected D G S B and one of {', '.join(MODELS)}")
            if not {"w", "l"} <= set(params):
                raise SchematicError(f"{where}: w and l are needed")
            fingers = params.get("ng", "1")
            if not re.fullmatch(r"[0-9]+", fingers) or int(fingers) < 1:
                raise SchematicError(f"{where}: bad ng {fingers!r}")
            devices.append(Device(words[0], *nodes[:4], nodes[4], _length(params["w"], where),
                                  _length(params["l"], where), int(fingers)))
        else:
            raise SchematicError(f"{where}: cannot read {line.strip()!r}")

    if name is None or not ended:
        raise SchematicError(f"{path}: no complete .subckt")
    if set(directions) != set(ports):
        raise SchematicError(f"{path}: *.PININFO must give a direction for every port of {name}")
    if len({device.name for device in devices}) != len(devices):
        raise SchematicError(f"{path}: a device name is used twice")
    return Schematic(name, ports, directions, tuple(devices))
