"""The slice as mc_write runs it: the bitcells that its writes cannot reach written last, or cut down.

mc_write's figures are outcomes of writes to cell 0 of column 0. A cell that shares neither that
column's bit lines nor word line 0 cannot change them through its state, so the reduced slice leaves
out the four inverter devices of those 45 cells and holds their storage nets at the checkerboard level
with bench sources. It keeps their pass gates, whose junctions and leakage set how fast the
half-selected bit lines fall: without them the flip of a slow rescued write moved by up to 105 ps and
the failing pass-gate stress by one step in four of 80 samples. Every other device and every parasitic
element stays. The kit draws each device's mismatch in netlist order, so both the whole and the reduced
slice are written with the 45 cells last and every other device in its order, and a seed gives each
kept device the same mismatch in both.

A cell is found by connectivity, in the schematic and in an extracted netlist alike: two nets, each
driven by an nmos and a pmos whose gates are on the other, with six devices on them, two of which are
nmos pass gates on one word line to two bit lines. In a schematic, where a cell is one instance of a
bitcell subcircuit, the reduced slice calls a copy of that subcircuit with the pass gates alone.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from .. import netlist

WORDLINE = "WL0"
BITLINES = ("xs.bl0", "xs.blb0")
UNREACHED = 45
INSTANCE = "xs"


class CutError(RuntimeError):
    """A netlist whose unreached cells cannot be told apart or written out."""


@dataclass(frozen=True)
class Cell:
    wordline: str
    bitline: str
    bitline_bar: str
    q: str
    qb: str
    devices: tuple
    gates: tuple

    @property
    def row(self):
        return _index(self.wordline)

    @property
    def col(self):
        return _index(self.bitline)

    def reached(self, wordline=WORDLINE, bitlines=BITLINES):
        lines = {name.lower() for name in bitlines}
        return self.wordline.lower() == wordline.lower() or bool({self.bitline.lower(), self.bitline_bar.lower()} & lines)


def _index(net):
    found = re.search(r"(\d+)$", net)
    if found is None:
        raise CutError(f"the net {net} carries no row or column number")
    return int(found.group(1))


def cells(devices):
    """Every bitcell among the flattened devices, found by connectivity."""
    mos = [device for device in devices if device.model in netlist.MOS_DEVICES]
    touching = {}
    for device in mos:
        drain, _, source, _ = device.nodes
        for net in {drain, source}:
            touching.setdefault(net, []).append(device)

    def drives(gate, net, model):
        return any(device.model == model and device.nodes[1] == gate for device in touching.get(net, ()))

    found = []
    seen = set()
    for device in mos:
        gate = device.nodes[1]
        for side in (device.nodes[0], device.nodes[2]):
            pair = tuple(sorted((gate, side)))
            if pair in seen or gate == side:
                continue
            a, b = pair
            if not all(drives(x, y, model) for x, y in ((a, b), (b, a))
                       for model in ("sg13_lv_nmos", "sg13_lv_pmos")):
                continue
            seen.add(pair)
            members = {id(item): item for net in pair for item in touching.get(net, ())}
            cell = _cell(a, b, list(members.values()))
            if cell is not None:
                found.append(cell)
    return found


def _cell(a, b, members):
    """The cell on the cross-coupled nets a and b, or None when they are not a six-device cell."""
    if len(members) != 6:
        return None
    gates = [device for device in members if device.nodes[1] not in (a, b)]
    if len(gates) != 2 or any(device.model != netlist.PASS_GATE_MODEL for device in gates):
        return None
    if gates[0].nodes[1] != gates[1].nodes[1]:
        return None
    far = {}
    for device in gates:
        drain, _, source, _ = device.nodes
        inner, outer = (drain, source) if drain in (a, b) else (source, drain)
        if inner not in (a, b) or outer in (a, b) or inner in far:
            return None
        far[inner] = outer
    if set(far) != {a, b}:
        return None
    # q is the node on the true bit line, the one whose name has no B after BL
    q, qb = (a, b) if not re.search(r"blb\d*$", far[a], re.IGNORECASE) else (b, a)
    return Cell(gates[0].nodes[1], far[q], far[qb], q, qb, tuple(device.path for device in members),
                tuple(device.path for device in gates))


def unreached(found, expected=UNREACHED, wordline=WORDLINE, bitlines=BITLINES):
    """The cells that share neither the bit lines nor the word line, exactly expected of them."""
    found = [cell for cell in found if not cell.reached(wordline, bitlines)]
    if len(found) != expected:
        names = ", ".join(f"({cell.row}, {cell.col})" for cell in sorted(found, key=lambda cell: (cell.row, cell.col)))
        raise CutError(f"found {len(found)} cells that share neither {', '.join(bitlines)} nor {wordline}, "
                       f"not {expected}: {names or 'none'}")
    return sorted(found, key=lambda cell: (cell.row, cell.col))


@dataclass(frozen=True)
class Cut:
    """The slice's netlist with the unreached cells last (whole) or cut down to their pass gates
    (reduced), the instances moved, the held nets with their levels and the kept cells."""
    text: str
    instances: tuple
    held: dict
    kept: tuple


GATES_SUFFIX = "_gates"


def _blocks(lines, cell):
    """The first and last line index of the subcircuit cell."""
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if start is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            start = index
        elif start is not None and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise CutError(f"the netlist has no subcircuit {cell}")
    return start, end


def _elements(lines, start, end):
    """The element lines of a subcircuit body as lists of line indices, each with its continuations."""
    elements = []
    for index in range(start + 1, end):
        stripped = lines[index].strip()
        if stripped.startswith("+") and elements:
            elements[-1].append(index)
        elif stripped and not stripped.startswith("*") and not stripped.startswith("."):
            elements.append([index])
    return elements


def _gates_subcircuit(lines, model, names):
    """A copy of the subcircuit model with only the element lines named in names, as MODEL_gates."""
    begin, finish = _blocks(lines, model)
    header = lines[begin].split()
    body = [lines[index] for element in _elements(lines, begin, finish) for index in element
            if lines[element[0]].split()[0].lower() in names]
    if len(body) != len(names):
        raise CutError(f"the subcircuit {model} holds {len(body)} of the pass gates {', '.join(sorted(names))}")
    return [f"* {model}'s pass gates alone, for mc_write's reduced slice",
            " ".join([header[0], model + GATES_SUFFIX] + header[2:]), *body, f".ends {model}{GATES_SUFFIX}"]


def cut(path, reduced, cell="nbl_slice", expected=UNREACHED, vdd=0.9, wordline=WORDLINE, bitlines=BITLINES):
    """The netlist at path with the unreached cells moved to the end of cell, and when reduced cut down
    to their pass gates."""
    text = Path(path).read_text()
    try:
        devices = netlist.flatten(netlist.parse(text, str(path)), cell, instance=INSTANCE)
    except netlist.NetlistError as error:
        raise CutError(str(error)) from None
    every = cells(devices)
    left = unreached(every, expected, wordline, bitlines)

    # each left-out cell's devices sit under instances of the cell's subcircuit, which hold nothing else
    owner = lambda leaf_path: leaf_path.split(".")[1]
    names = {owner(item) for found in left for item in found.devices}
    paths = {item for found in left for item in found.devices}
    shared = sorted({owner(device.path) for device in devices if owner(device.path) in names and device.path not in paths})
    if shared:
        raise CutError(f"the instances {', '.join(shared)} hold devices of kept and left-out cells alike")
    depths = {len(item.split(".")) for found in left for item in found.devices}
    if len(depths) != 1 or depths - {2, 3}:
        raise CutError("the left-out cells are neither flat devices nor one subcircuit instance each")
    flat = depths == {2}
    gates = {owner(item) for found in left for item in found.gates}
    gate_leaves = {item.split(".")[-1] for found in left for item in found.gates}

    lines = text.splitlines()
    start, end = _blocks(lines, cell)
    elements = _elements(lines, start, end)
    moved = [element for element in elements if lines[element[0]].split()[0].lower() in names]
    if len(moved) != len(names):
        raise CutError(f"{len(names)} instances of left-out cells, {len(moved)} element lines found for them")
    taken = {index for element in moved for index in element}

    body = [lines[index] for index in range(start + 1, end) if index not in taken]
    subcircuits = []
    if not reduced:
        body += [lines[index] for element in moved for index in element]
    elif flat:
        body += [lines[index] for element in moved if lines[element[0]].split()[0].lower() in gates
                 for index in element]
    else:
        models = set()
        for element in moved:
            words = " ".join(lines[index].strip().lstrip("+") for index in element).split()
            if "=" in words[-1]:
                raise CutError(f"{words[0]} passes parameters to its cell, which the reduced slice cannot keep")
            models.add(words[-1].lower())
            body.append(" ".join(words[:-1] + [words[-1] + GATES_SUFFIX]))
        for model in sorted(models):
            subcircuits += _gates_subcircuit(lines, model, gate_leaves)
    written = lines[:start] + subcircuits + lines[start:start + 1] + body + lines[end:]

    held = {}
    if reduced:
        for found in left:
            level = vdd * ((found.row + found.col) % 2)
            held[found.q], held[found.qb] = level, vdd - level
    kept = tuple(sorted((found.row, found.col) for found in every if found not in left))
    return Cut("\n".join(written) + "\n", tuple(sorted(names)), held, kept)
