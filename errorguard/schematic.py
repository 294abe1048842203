"""Cell schematics: the hand-written SPICE subcircuits in cells/, read by SPICE's own rules."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from errorguard.errors import InputError

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
PARAMETERS = ("w", "l", "ng", "m")
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "": 1.0}
NUMBER = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|mil|[tgkmunpf])?([a-z]*)")
COMMENT = re.compile(r";|(?:^|(?<=\s))(?:\$|//)")


class SchematicError(InputError):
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
    line: int = 0

    @property
    def kind(self):
        return "nmos" if self.model.endswith("nmos") else "pmos"


@dataclass(frozen=True)
class Schematic:
    name: str
    ports: tuple
    directions: dict
    devices: tuple
    path: Path = Path()
    header: int | None = None       # line of .subckt

    def device(self, name):
        for device in self.devices:
            if device.name.lower() == name.lower():
                return device
        raise SchematicError(self.path, f"no device {name} in {self.name}")

    def error(self, device, what):
        """An input error at the line of one device."""
        return SchematicError(self.path, f"{device.name}: {what}", line=device.line)


def number(text):
    """A SPICE number; None where it is not one.

    Letters after the scale factor are ignored, as ngspice does, so 1um is 1e-6 and 0.45 is 0.45 m.
    """
    match = NUMBER.fullmatch(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def length(text):
    """A SPICE number that gives a length, in um; None where it is not a number."""
    value = number(text)
    return None if value is None else round(value * 1e6, 9)


def _count(path, line, name, key, text):
    value = number(text)
    if value is None or not math.isfinite(value) or value != int(value):
        raise SchematicError(path, f"{name}: {key}={text} is not a whole number", line=line)
    return int(value)


def statements(text, path):
    """(line number, text) of every statement, with comments taken out and '+' lines joined to their statement.

    The first line is SPICE's title unless it starts with a dot. *.PININFO lines are kept as statements.
    """
    found = []

    # only a line feed ends a line, so that a form feed or other break character in a comment can't shift the count
    for number, line in enumerate(text.replace("\r\n", "\n").split("\n"), 1):
        stripped = line.strip()
        if stripped.lower().startswith("*.pininfo"):
            found.append((number, stripped))
            continue
        if not stripped or stripped.startswith("*") or number == 1 and not stripped.startswith("."):
            continue
        stripped = COMMENT.split(stripped, maxsplit=1)[0].strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not found or found[-1][1].lower().startswith("*.pininfo"):
                raise SchematicError(path, "a '+' line continues no statement", line=number)
            found[-1] = (found[-1][0], f"{found[-1][1]} {stripped[1:]}")
        else:
            found.append((number, stripped))
    return found


class _Names:
    """SPICE reads names in any case as one name; a file that spells one name two ways is refused."""

    def __init__(self, path, kind):
        self.path, self.kind, self.seen = path, kind, {}

    def __call__(self, name, line):
        first = self.seen.setdefault(name.lower(), (name, line))
        if first[0] != name:
            raise SchematicError(self.path, f"{self.kind} {name} is written {first[0]} on line {first[1]}; SPICE reads "
                                            f"both as one name, so give it one spelling", line=line)
        return name


def _device(path, line, words, nets):
    name, rest = words[0], words[1:]
    if not name.lower().startswith("x"):
        raise SchematicError(path, f"{name}: the kit's MOS models are subcircuits, so a device line starts with X",
                             line=line)
    nodes = [word for word in rest if "=" not in word]
    params = [word for word in rest if "=" in word]
    if rest[:len(nodes)] != nodes:
        raise SchematicError(path, f"{name}: a node or model after a parameter", line=line)
    if len(nodes) != 5 or nodes[4].lower() not in MODELS:
        raise SchematicError(path, f"{name}: expected D G S B and one of {', '.join(MODELS)}", line=line)
    values = {}
    for word in params:
        key, _, value = word.partition("=")
        key = key.lower()
        if "=" in value:
            raise SchematicError(path, f"{name}: {key}= has no value before {value.partition('=')[0]}=", line=line)
        if key not in PARAMETERS:
            raise SchematicError(path, f"{name}: parameter {key}= is not read (the reader takes "
                                       f"{', '.join(key + '=' for key in PARAMETERS)})", line=line)
        if key in values:
            raise SchematicError(path, f"{name}: {key}= is given twice", line=line)
        if not value:
            raise SchematicError(path, f"{name}: {key}= has no value", line=line)
        values[key] = value
    if not {"w", "l"} <= set(values):
        raise SchematicError(path, f"{name}: w and l are needed", line=line)
    sizes = {}
    for key in ("w", "l"):
        sizes[key] = length(values[key])
        if sizes[key] is None:
            raise SchematicError(path, f"{name}: cannot read the size {key}={values[key]}", line=line)
        if sizes[key] <= 0:
            raise SchematicError(path, f"{name}: {key}={values[key]} is not a positive size", line=line)
    fingers = _count(path, line, name, "ng", values.get("ng", "1"))
    if fingers < 1:
        raise SchematicError(path, f"{name}: ng={values['ng']} gives no gate", line=line)
    if _count(path, line, name, "m", values.get("m", "1")) != 1:
        raise SchematicError(path, f"{name}: m={values['m']} is not drawn; write the total width in w= and the "
                                   f"number of gates in ng=", line=line)
    drain, gate, source, body = (nets(node, line) for node in nodes[:4])
    return Device(name, drain, gate, source, body, nodes[4].lower(), sizes["w"], sizes["l"], fingers, line)


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8-sig")
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(path, f"cannot read ({getattr(error, 'strerror', None) or error})") from error
    found = statements(text, path)
    nets, names, defined = _Names(path, "net"), _Names(path, "device"), {}
    name, ports, directions, devices, ended, header, pininfo = None, (), {}, [], False, None, {}
    for line, statement in found:
        words = re.sub(r"\s*=\s*", "=", statement).split()
        first = words[0].lower()
        if first.startswith("*.pininfo"):
            for item in words[1:]:
                pin, _, code = item.partition(":")
                if code not in DIRECTIONS:
                    raise SchematicError(path, f"bad pin direction {item!r}", line=line)
                pin = nets(pin, line)
                if pin in directions:
                    raise SchematicError(path, f"*.PININFO gives {pin} twice", line=line)
                directions[pin], pininfo[pin] = DIRECTIONS[code], line
        elif ended:
            if first == ".end":
                break
            raise SchematicError(path, f"cannot read {statement!r} after .ends", line=line)
        elif first == ".subckt":
            if name is not None:
                raise SchematicError(path, "one subcircuit per file", line=line)
            if len(words) < 2:
                raise SchematicError(path, ".subckt without a name", line=line)
            if any("=" in word or word.lower() == "params:" for word in words[2:]):
                raise SchematicError(path, "subcircuit parameters are not read", line=line)
            name = words[1]
            listed = [nets(port, line) for port in words[2:]]
            twice = sorted({port for port in listed if listed.count(port) > 1})
            if twice:
                raise SchematicError(path, f"port {', '.join(twice)} is listed twice", line=line)
            ports, header = tuple(listed), line
        elif first == ".ends":
            if name is None:
                raise SchematicError(path, ".ends without .subckt", line=line)
            if len(words) > 2 or len(words) == 2 and words[1].lower() != name.lower():
                raise SchematicError(path, f"{statement!r} does not end {name}", line=line)
            ended = True
        elif first.startswith("."):
            raise SchematicError(path, f"{words[0]} is not read (a schematic is one .subckt of devices)", line=line)
        elif name is None:
            raise SchematicError(path, "device outside the subcircuit", line=line)
        else:
            device = names(words[0], line)
            if device in defined:
                raise SchematicError(path, f"device {device} is defined twice, first on line {defined[device]}", line=line)
            defined[device] = line
            devices.append(_device(path, line, words, nets))

    if name is None or not ended:
        raise SchematicError(path, "no complete .subckt")
    for pin in directions:
        if pin not in ports:
            raise SchematicError(path, f"*.PININFO gives a direction for {pin}, which is no port of {name}",
                                 line=pininfo[pin])
    for port in ports:
        if port not in directions:
            raise SchematicError(path, f"port {port} has no direction in *.PININFO", line=header)
    schematic = Schematic(name, ports, directions, tuple(devices), path, header)
    _check_nets(schematic)
    return schematic


def _check_nets(schematic):
    """Every net inside the cell reaches two devices, and every signal port at least one device."""
    terminals = {}
    for device in schematic.devices:
        for role in ("drain", "gate", "source"):
            terminals.setdefault(getattr(device, role), []).append((role, device))
    for port in schematic.ports:
        if port not in terminals and port not in ("VDD", "VSS"):
            hint = "; a cell without devices has only the supplies VDD and VSS" if not schematic.devices else ""
            raise SchematicError(schematic.path, f"port {port} reaches no device terminal{hint}", line=schematic.header)
    for net, found in terminals.items():
        if net in schematic.ports:
            continue
        role, device = found[0]
        if len(found) == 1:
            raise schematic.error(device, f"net {net} has one terminal only (the {role}); it goes nowhere")
        if len({other.name for _, other in found}) == 1:
            raise schematic.error(device, f"net {net} reaches no device but {device.name}; it goes nowhere")
