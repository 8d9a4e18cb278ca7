"""SPICE netlists read into subcircuits and instances, and flattened the way ngspice names them."""

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple


class NetlistError(ValueError):
    """A netlist that cannot be read or flattened, naming the file and the line or cell."""


# kit devices that a netlist calls without defining them, and their port counts
KIT_DEVICES = {
    "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
    "cap_cmim": 2, "rsil": 3, "rppd": 3, "rhigh": 3,
}
MOS_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PASS_GATE_MODEL = "sg13_lv_nmos"

GROUND = ("0", "gnd")

SCALE_EXPONENTS = {"t": 12, "g": 9, "meg": 6, "k": 3, "": 0, "m": -3, "u": -6, "n": -9, "p": -12,
                   "f": -15, "a": -18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"(^|\s)[$;].*$")
EQUALS = re.compile(r"\s*=\s*")
OPENING = {"(": ")", "{": "}"}
QUOTES = "'\""
GROUPING = re.compile(r"[(){}'\"]")


@dataclass(frozen=True)
class Instance:
    """One element line. X lines call model, other elements have two nodes and a value text."""
    name: str
    nodes: tuple
    model: str = ""
    value: str = ""
    parameters: dict = field(default_factory=dict)
    where: str = ""

    @property
    def is_call(self):
        return self.name[0].lower() == "x"

    def length_um(self, parameter):
        """A length parameter such as w or l in um."""
        return _length_um(self.parameters, parameter, f"{self.where}: {self.name}")


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    parameters: dict
    instances: tuple
    where: str = ""


@dataclass(frozen=True)
class Netlist:
    source: str
    subcircuits: dict
    instances: tuple = ()
    globals: tuple = ()

    def subcircuit(self, name):
        found = self.subcircuits.get(name.lower())
        if found is None:
            raise NetlistError(f"{self.source} has no subcircuit {name}")
        return found


@dataclass(frozen=True)
class Leaf:
    """A kit device or a plain element after flattening, with its nets in ngspice's names."""
    path: str
    model: str
    nodes: tuple
    parameters: dict
    value: str = ""

    def length_um(self, parameter):
        """A length parameter such as w or l in um."""
        return _length_um(self.parameters, parameter, self.path)


class PassGate(NamedTuple):
    device: Leaf
    storage: str


def _scaled(text, exponent, what):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"cannot read the {what} {text!r}")
    return float(match.group(1)) * 10.0 ** (SCALE_EXPONENTS[(match.group(2) or "").lower()] - exponent)


def value(text):
    """A SPICE number such as 8.817e-17, 12.5k or 0.15u in SI units."""
    return _scaled(text, 0, "number")


def to_um(text):
    """A length in um, from 0.15u, 150n or 1.5e-7."""
    return _scaled(text, -6, "length")


def _length_um(parameters, parameter, owner):
    text = parameters.get(parameter.lower())
    if text is None:
        raise NetlistError(f"{owner} has no {parameter}")
    try:
        return to_um(text)
    except NetlistError as error:
        raise NetlistError(f"{owner}: {parameter}: {error}") from None


def to_um2(text):
    """An area in um2, from the m2 that Magic writes as 0.10725p or 55.5f."""
    return _scaled(text, -12, "area")


def _words(text, where):
    if not GROUPING.search(text):
        return text.split()
    words, current, closing, quote = [], "", [], None
    for character in text:
        if quote:
            current += character
            if character == quote:
                quote = None
        elif character in QUOTES:
            current += character
            quote = character
        elif character in OPENING:
            current += character
            closing.append(OPENING[character])
        elif closing and character == closing[-1]:
            current += character
            closing.pop()
        elif character in ")}":
            raise NetlistError(f"{where}: unbalanced {character!r}")
        elif character.isspace() and not closing:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if quote or closing:
        raise NetlistError(f"{where}: unclosed {quote or closing[-1]!r}")
    if current:
        words.append(current)
    return words


def _logical_lines(text, source):
    """Lines with their continuations joined and comments removed, each with its first line number."""
    lines = []
    in_control = False
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        keyword = stripped.split()[0].lower() if stripped else ""
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if "$" in stripped or ";" in stripped:
            stripped = INLINE_COMMENT.sub("", stripped).strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation line with no line before it")
            lines[-1][1] += " " + stripped[1:]
        elif stripped:
            lines.append([number, stripped])
    if in_control:
        raise NetlistError(f"{source}: .control block has no .endc")
    return lines


def _split_parameters(words, where):
    positional, parameters = [], {}
    for word in words:
        if word.lower() == "params:":
            continue
        if "=" in word:
            name, _, text = word.partition("=")
            if not name or not text:
                raise NetlistError(f"{where}: cannot read the parameter {word!r}")
            parameters[name.lower()] = text
        elif parameters:
            raise NetlistError(f"{where}: {word!r} follows the parameters")
        else:
            positional.append(word)
    return positional, parameters


def _instance(words, where):
    name = words[0]
    if name[0].lower() == "x":
        positional, parameters = _split_parameters(words[1:], where)
        if len(positional) < 2:
            raise NetlistError(f"{where}: {name} needs nodes and a subcircuit")
        return Instance(name, tuple(positional[:-1]), positional[-1], "", parameters, where)
    rest = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            parameters[key.lower()] = text
    if len(rest) < 2:
        raise NetlistError(f"{where}: {name} needs two nodes")
    return Instance(name, tuple(rest[:2]), "", " ".join(rest[2:]), parameters, where)


class _Scope:
    def __init__(self, name="", ports=(), parameters=None, where=""):
        self.name, self.ports, self.parameters, self.where = name, ports, parameters or {}, where
        self.instances, self.names = [], set()

    def add(self, instance):
        key = instance.name.lower()
        if key in self.names:
            raise NetlistError(f"{instance.where}: {instance.name} is defined twice")
        self.names.add(key)
        self.instances.append(instance)


def parse(text, source="<netlist>"):
    """Subcircuits and top-level instances of a netlist text, source naming it in errors."""
    subcircuits, shared = {}, []
    top = _Scope()
    cell = None

    for number, line in _logical_lines(text, source):
        where = f"{source}:{number}"
        words = _words(EQUALS.sub("=", line) if "=" in line else line, where)
        keyword = words[0].lower()

        if keyword == ".subckt":
            if cell is not None:
                raise NetlistError(f"{where}: .subckt inside subcircuit {cell.name}")
            ports, parameters = _split_parameters(words[1:], where)
            if not ports:
                raise NetlistError(f"{where}: .subckt has no name")
            if ports[0].lower() in subcircuits:
                raise NetlistError(f"{where}: subcircuit {ports[0]} is defined twice")
            cell = _Scope(ports[0], tuple(ports[1:]), parameters, where)
        elif keyword == ".ends":
            # the name after .ends goes unchecked, as in ngspice
            if cell is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            subcircuits[cell.name.lower()] = Subcircuit(cell.name, cell.ports, cell.parameters,
                                                        tuple(cell.instances), cell.where)
            cell = None
        elif keyword == ".end":
            break
        elif keyword == ".global":
            shared.extend(word.lower() for word in words[1:])
        elif keyword.startswith("."):
            continue
        elif keyword[0].isalpha():
            (cell or top).add(_instance(words, where))
        else:
            raise NetlistError(f"{where}: cannot read the line {line!r}")

    if cell is not None:
        raise NetlistError(f"{cell.where}: subcircuit {cell.name} has no .ends")
    return Netlist(source, subcircuits, tuple(top.instances), tuple(shared))


def read(path):
    """The netlist in a file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    return parse(path.read_text(), str(path))


def flatten(netlist, top, instance="xs", ports=None, leaves=KIT_DEVICES):
    """Every leaf under subcircuit top, instantiated as instance, its ports on the nets in ports."""
    cell = netlist.subcircuit(top)
    names = tuple(cell.ports if ports is None else ports)
    if len(names) != len(cell.ports):
        raise NetlistError(f"{cell.where}: {len(names)} nets given for the {len(cell.ports)} ports "
                           f"of {cell.name}")
    nets = {port.lower(): name for port, name in zip(cell.ports, names)}
    found = []
    _expand(netlist, cell, instance.lower(), nets, leaves, (cell.name.lower(),), found)
    return found


def _expand(netlist, cell, prefix, nets, leaves, above, found):
    def net(node):
        key = node.lower()
        if key in nets:
            return nets[key]
        if key in GROUND or key in netlist.globals or not prefix:
            return key
        return f"{prefix}.{key}"

    for instance in cell.instances:
        path = f"{prefix}.{instance.name.lower()}" if prefix else instance.name.lower()
        nodes = tuple(net(node) for node in instance.nodes)
        model = instance.model.lower()
        if not instance.is_call:
            found.append(Leaf(path, "", nodes, dict(instance.parameters), instance.value))
            continue

        inner = netlist.subcircuits.get(model)
        if inner is not None:
            if model in above:
                raise NetlistError(f"{instance.where}: {instance.name} calls {instance.model} inside itself")
            if len(nodes) != len(inner.ports):
                raise NetlistError(f"{instance.where}: {instance.name} gives {len(nodes)} nodes to "
                                   f"{inner.name}, which has {len(inner.ports)} ports")
            inner_nets = {port.lower(): node for port, node in zip(inner.ports, nodes)}
            _expand(netlist, inner, path, inner_nets, leaves, above + (model,), found)
        elif model in leaves:
            if len(nodes) != leaves[model]:
                raise NetlistError(f"{instance.where}: {instance.name} gives {len(nodes)} nodes to "
                                   f"{instance.model}, which has {leaves[model]} ports")
            found.append(Leaf(path, model, nodes, dict(instance.parameters)))
        else:
            raise NetlistError(f"{instance.where}: {instance.name} calls {instance.model}, which is "
                               f"neither a subcircuit of {netlist.source} nor a kit device")


def alter_path(leaf, parameter="delvto"):
    """The ngspice vector of a parameter of a flattened MOS leaf, for let and alter."""
    if leaf.model not in MOS_DEVICES:
        raise NetlistError(f"{leaf.path} is {leaf.model or 'an element'}, not one of {', '.join(MOS_DEVICES)}")
    # the kit's device subcircuit holds one model instance, named after the device with an n in front
    return f"@n.{leaf.path}.n{leaf.model}[{parameter}]"


def pass_gate(devices, gate, bitline):
    """The one nmos leaf with its gate on gate and its drain or source on bitline, and its other side."""
    found = []
    for device in devices:
        if device.model != PASS_GATE_MODEL:
            continue
        drain, control, source, _ = (node.lower() for node in device.nodes)
        if control != gate.lower():
            continue
        if drain == bitline.lower():
            found.append(PassGate(device, device.nodes[2]))
        elif source == bitline.lower():
            found.append(PassGate(device, device.nodes[0]))
    if len(found) != 1:
        paths = f" ({', '.join(match.device.path for match in found)})" if found else ""
        raise NetlistError(f"{len(found)} {PASS_GATE_MODEL} leaves{paths} have the gate on {gate} and "
                           f"the drain or source on {bitline}, not one")
    return found[0]
