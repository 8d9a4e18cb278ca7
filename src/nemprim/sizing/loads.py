"""Capacitance on the nodes of the write path: devices from the kit's models, wiring from the bitcell's extraction.

A device figure is the charge that an ideal source delivers while it moves its node by a small step at
the node's bias in a write, taken from a transient of the leaf subcircuits with their controls at
write-cycle levels. Every node joined to the measured one through a conducting channel steps with it
from its own source, so no channel current enters the integral and an on device's channel charge is
split between its two sides as it is in the write. Two copies of the deck step up and down, and their
difference cancels the drift of the detector's boost. The junction figure so holds the junctions, gates
and overlaps of every device on the node.

The bit line's wiring is the extracted bitcell's, times the rows. The horizontal runs of DL, NVSS and XL
are not drawn yet and are estimated as four cell widths at the bit line's capacitance per um.
"""

import argparse
import hashlib
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import blocks, spice
from ..measure import waveform
from .bitcell import CORNERS, TEMPERATURES, VDD
from .timing import EDGE, TIMING

ROOT = Path(__file__).resolve().parents[3]
EXTRACTED = ROOT / "build" / "extracted" / "bitcell.spice"
EXTRACT_COMMAND = "signoff extract signoff/nbl_slice.toml bitcell"

ROWS = blocks.ROWS
COLUMNS = blocks.COLUMNS
LEAVES = ("bitcell", "precharge", "column_mux", "write_driver", "sense_amp", "detector")
WORKERS = 4

STEP_V = 0.010
# the step follows the boost as SEL follows ODEN in the write
BOOST_NS = 0.1
STEP_NS = BOOST_NS + TIMING.select_on - TIMING.boost_on
RAMP_NS = 0.01
MAXIMUM_STEP_PS = 5

# MPD keeps conducting from the boosted VDDH after the step, and VDDH couples that back into XL for
# nanoseconds, so the integral stops once the channels have settled and leaves that tail out
SETTLE_NS = 0.2

# SG13G2 Process Specification rev. 1.2: NMOS junction (2.1) and MIM area and perimeter (A.k, A.l)
JUNCTION_N_FF_UM2 = 0.95
MIM_AREA_FF_UM2 = 1.5
MIM_PERIMETER_FF_UM = 0.040
# drain length that sg13_lv_nmos takes for its junction area when the schematic gives none (z1)
DIFFUSION_LENGTH_UM = 0.34
CHECK_POINT = ("tt", 27)

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")
TERMINALS = ("d", "g", "s", "b")

# data 0 drives BL0, DL and NVSS low, data 1 leaves BL0 and XL floating high
STEPPED = {0: {"BL0": 0.0, "DL": 0.0, "NVSS": 0.0}, 1: {"BL0": VDD, "XL": VDD}}
HELD = {
    0: {"BLB0": VDD, "DLB": VDD, "XL": VDD, "XR": VDD},
    1: {"BLB0": 0.0, "DLB": 0.0, "NVSS": 0.0, "DL": VDD, "XR": VDD},
}
# the generator within the assist width: NEGEN_B low, its delayed copy D4 still high, CC1's bottom plate low
ASSIST = {"NEGEN_B": 0.0, "NB": VDD, "D4": VDD, "DRIVE": 0.0, "VDD": VDD, "VSS": 0.0}
COPIES = (("d0p", 0, 1), ("d0m", 0, -1), ("d1p", 1, 1), ("d1m", 1, -1))


class LoadError(RuntimeError):
    """A load estimate that cannot be made (missing extraction, garbled netlist, no charge)."""


@dataclass(frozen=True)
class Node:
    key: str
    label: str
    data: int
    net: str
    wire: str


NODES = (
    Node("bl0", "BL0 driven", 0, "BL0", "bitline"),
    Node("bl0_floating", "BL0 floating", 1, "BL0", "bitline"),
    Node("dl", "DL", 0, "DL", "run"),
    Node("nvss", "NVSS", 0, "NVSS", "run"),
    Node("xl", "XL", 1, "XL", "run"),
)
APART = (("nvss_clamp", "NVSS clamp", "CLAMP"), ("nvss_cc1", "NVSS CC1", "CC1"))


@dataclass(frozen=True)
class Load:
    label: str
    bias_v: float
    junction_ff: float
    wire_ff: float

    @property
    def total_ff(self):
        return self.junction_ff + self.wire_ff


@dataclass(frozen=True)
class Wiring:
    bitline_per_cell_ff: float
    cell_width_um: float
    cell_height_um: float

    @property
    def per_um_ff(self):
        return self.bitline_per_cell_ff / self.cell_height_um

    @property
    def bitline_ff(self):
        return ROWS * self.bitline_per_cell_ff

    @property
    def run_um(self):
        return COLUMNS * self.cell_width_um

    @property
    def run_ff(self):
        return self.run_um * self.per_um_ff


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    parameters: str

    def size_um(self, name):
        for word in self.parameters.split():
            key, _, value = word.partition("=")
            if key.lower() == name:
                if not value.lower().endswith("u") or spice.to_number(value[:-1]) is None:
                    raise LoadError(f"{self.name}: cannot read {word!r} in um")
                return float(value[:-1])
        raise LoadError(f"{self.name} has no {name}")


def read_leaf(name):
    """Ports and devices of one leaf subcircuit in netlist/."""
    path = blocks.NETLIST / f"{name}.spice"
    if not path.is_file():
        raise LoadError(f"leaf {name}: {path} is missing")
    ports = None
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and ports is None:
            if len(words) < 2 or words[1] != name:
                raise LoadError(f"{path}: the subcircuit is not named {name}")
            ports = tuple(words[2:])
        elif keyword == ".ends" and ports is not None:
            break
        elif keyword.startswith("x") and ports is not None:
            models = [index for index, word in enumerate(words) if word in MODELS]
            if len(models) != 1:
                raise LoadError(f"{path}: cannot find the model of {line.strip()!r}")
            index = models[0]
            expected = 2 if words[index] == "cap_cmim" else 4
            if index - 1 != expected:
                raise LoadError(f"{path}: {words[0]} has {index - 1} nets, {words[index]} takes {expected}")
            devices.append(Device(words[0], tuple(words[1:index]), words[index], " ".join(words[index + 1:])))
        else:
            raise LoadError(f"{path}: cannot read the line {line.strip()!r}")
    if ports is None or not devices:
        raise LoadError(f"{path} holds no subcircuit {name} with devices")
    return ports, devices


def extracted_wiring(path, command=EXTRACT_COMMAND):
    """The wiring capacitors of an extraction by Magic in F, summed by the unordered pair of their nets."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"{path} is missing; `{command}` writes it")
    pairs = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("cw"):
            continue
        if len(words) != 4:
            raise LoadError(f"{path}: cannot read the wiring line {line.strip()!r}")
        value = spice.to_number(words[3])
        if value is None or value <= 0:
            raise LoadError(f"{path}: the wiring line {line.strip()!r} has no capacitance")
        key = frozenset(words[1:3])
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise LoadError(f"{path} has no wiring capacitor")
    return pairs


def bitline_wire_ff(path=EXTRACTED):
    """Sum of the extracted wiring capacitors on BL of one bitcell, in fF."""
    found = [value for nets, value in extracted_wiring(path).items() if "BL" in nets]
    if not found:
        raise LoadError(f"{path} has no wiring capacitor on BL")
    return sum(found) * 1e15


def wiring(path=EXTRACTED):
    from .. import Tech
    from ..prims.bitcell import Plan

    plan = Plan(Tech.sg13g2())
    return Wiring(bitline_wire_ff(path), plan.width, plan.height)


def instances(copy, data):
    """(instance, leaf, nets) of one copy of the write path in the state of a data value."""
    net = lambda node: "0" if node == "0" else f"{node}_{copy}"
    select = lambda col: "COL0" if col == 0 else "0"
    # column 0's own precharge is off in its write, as neither facing column is selected
    found = [(f"XPRE0_{copy}", "precharge", (net("BL0"), net("BLB0"), "PCH_B", select(blocks.facing(0, "BL")),
                                             select(blocks.facing(0, "BLB")), "VDD", "0"))]
    # all word lines are low, as a cell that is flipping is no fixed load
    for row in range(ROWS):
        found.append((f"XCELL{row}_{copy}", "bitcell", (net("BL0"), net("BLB0"), "0", "VDD", "0")))
    for col in range(COLUMNS):
        found.append((f"XMUX{col}_{copy}", "column_mux",
                      (net(f"BL{col}"), net(f"BLB{col}"), net("DL"), net("DLB"), net("XL"), net("XR"),
                       select(col), "WREN", net("FL"), net("FR"), "VDD", "0")))
    found.append((f"XDRV_{copy}", "write_driver", (net("DL"), net("DLB"), f"D{data}", "WREN", "PCH_B",
                                                   net("FL"), net("FR"), net("NVSS"), "VDD", "0")))
    found.append((f"XSA_{copy}", "sense_amp", (net("XL"), net("XR"), "0", "PCH_B", net("DOUT"), "VDD", "0")))
    found.append((f"XDET_{copy}", "detector", (net("XL"), net("XR"), "ODEN", "0", net("NEGEN_B"), "VDD", "0")))
    return found


def _copy(copy, data, sign):
    lines = [f"* data {data}, step {'up' if sign > 0 else 'down'}"]
    lines += [f"{name} {' '.join(nets)} {leaf}" for name, leaf, nets in instances(copy, data)]
    held = dict(HELD[data])
    held.update({f"{side}{col}": VDD for col in range(1, COLUMNS) for side in ("BL", "BLB")})
    for node, level in held.items():
        lines.append(f"VH{node}_{copy} {node}_{copy} 0 {level}")
    for node, level in STEPPED[data].items():
        lines.append(f"VS{node}_{copy} {node}_{copy} 0 {_step(level, sign)}")
    old = VDD * (1 - data)
    states = " ".join(f"v(xcell{row}_{copy}.q)={old} v(xcell{row}_{copy}.qb)={VDD - old}" for row in range(ROWS))
    lines.append(f".nodeset {states}")
    return lines


def _step(level, sign):
    return f"pwl(0 {level} {STEP_NS}n {level} {STEP_NS + RAMP_NS}n {level + sign * STEP_V})"


def generator_parts():
    """CC1, the rest of the generator on NVSS during the assist, the nets that float with NVSS and the fixed ones.

    Levels spread from the assist state through every channel that it turns on. A net so joined to a
    supply is held at its level, and one joined to NVSS floats with it, as the clamp's gate does when
    its pull-down ends on NVSS.
    """
    _, devices = read_leaf("generator")
    capacitors = [device for device in devices if device.model == "cap_cmim" and "NVSS" in device.nets]
    transistors = [device for device in devices if device.model != "cap_cmim"]
    fixed = dict(ASSIST)
    floating = {"NVSS"}

    def conducting():
        for device in transistors:
            drain, gate, source, _ = device.nets
            if fixed.get(gate) == (VDD if device.model == "sg13_lv_nmos" else 0.0):
                yield device, drain, source

    grown = True
    while grown:
        grown = False
        for _, drain, source in conducting():
            for near, far in ((drain, source), (source, drain)):
                if far in fixed or far in floating:
                    continue
                if near in floating:
                    floating.add(far)
                    grown = True
                elif near in fixed:
                    fixed[far] = fixed[near]
                    grown = True
    for device, drain, source in conducting():
        if (drain in floating) != (source in floating):
            raise LoadError(f"generator: {device.name} ties NVSS to a fixed net during the assist")

    clamp = [device for device in transistors if floating & set(device.nets)]
    strays = [device.name for device in devices
              if device.model == "cap_cmim" and device not in capacitors and floating & set(device.nets)]
    if not capacitors or not clamp or strays:
        raise LoadError(f"generator: expected CC1 and a clamp on NVSS, found capacitors "
                        f"{', '.join(d.name for d in capacitors) or 'none'}, transistors "
                        f"{', '.join(d.name for d in clamp) or 'none'} and other capacitors {', '.join(strays) or 'none'}")
    for device in capacitors + clamp:
        unknown = [item for item in device.nets if item not in floating and item not in fixed]
        if unknown:
            raise LoadError(f"generator: {device.name} has the net {unknown[0]}, which the assist state does not set")
    return {"CC1": capacitors, "CLAMP": clamp}, floating, fixed


def _generator(sign):
    suffix = "p" if sign > 0 else "m"
    parts, floating, fixed = generator_parts()
    lines = []
    for part, devices in parts.items():
        node = f"{part}_{suffix}"
        mapping = {item: ("VDD" if level == VDD else "0") for item, level in fixed.items()}
        mapping.update({item: f"GEN{part}_{item}_{suffix}" for item in floating})
        mapping["NVSS"] = node
        for device in devices:
            nets = " ".join(mapping[item] for item in device.nets)
            lines.append(f"{device.name}_{part}_{suffix} {nets} {device.model} {device.parameters}")
        lines.append(f"VS{part}_{suffix} {node} 0 {_step(0.0, sign)}")
    return lines


def circuit(corner, temperature):
    if corner not in CORNERS:
        raise LoadError(f"corner: {corner!r} is not one of {', '.join(CORNERS)}")
    body = []
    for copy, data, sign in COPIES:
        body += _copy(copy, data, sign)
    body += _generator(1) + _generator(-1)
    return "\n".join([
        f"write path loads {corner} {temperature} C",
        f".lib cornerMOSlv.lib mos_{corner}",
        ".lib cornerCAP.lib cap_typ",
        f".temp {temperature}",
        *[(blocks.NETLIST / f"{leaf}.spice").read_text() for leaf in LEAVES],
        f"VVDD VDD 0 {VDD}",
        f"VPCH PCH_B 0 {VDD}",
        f"VCOL COL0 0 {VDD}",
        f"VWREN WREN 0 {VDD}",
        "VD0 D0 0 0",
        f"VD1 D1 0 {VDD}",
        f"VODEN ODEN 0 pwl(0 0 {BOOST_NS}n 0 {BOOST_NS + EDGE}n {VDD})",
        *body,
    ])


def sources():
    """Stepped source of each measured node in the up and down copies."""
    found = {}
    for node in NODES:
        found[node.key] = (f"vs{node.net}_d{node.data}p".lower(), f"vs{node.net}_d{node.data}m".lower())
    for key, _, part in APART:
        found[key] = (f"vs{part}_p".lower(), f"vs{part}_m".lower())
    return found


def deck(corner, temperature):
    names = sorted({name for pair in sources().values() for name in pair})
    stop = STEP_NS + RAMP_NS + SETTLE_NS
    return "\n".join([
        circuit(corner, temperature),
        ".control",
        f"tran {MAXIMUM_STEP_PS / 5}p {stop}n 0 {MAXIMUM_STEP_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata currents.txt {' '.join(f'i({name})' for name in names)}",
        'echo "done = 1"',
        ".endc",
        ".end",
    ]) + "\n"


def charge_ff(waves, plus, minus, step_v=STEP_V):
    """Capacitance in fF from the currents of the up and down copies' sources across the step."""
    start = (STEP_NS - 2 * RAMP_NS) * 1e-9
    stop = (STEP_NS + RAMP_NS + SETTLE_NS) * 1e-9
    if waves.time[0] > start or waves.time[-1] < stop * (1 - 1e-6):
        raise LoadError(f"the run covers {waves.time[0]:.3g} to {waves.time[-1]:.3g} s, "
                        f"not the step from {start:.3g} to {stop:.3g} s")
    window = (waves.time >= start) & (waves.time <= stop)
    # ngspice counts a source's current into its positive node, so charging the node is negative
    charge = numpy.trapezoid(waves[plus][window] - waves[minus][window], waves.time[window])
    capacitance = -charge / (2 * step_v) * 1e15
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise LoadError(f"{plus} and {minus} gave {capacitance:.3g} fF, not a capacitance")
    return capacitance


def device_loads(corner, temperature):
    """Device capacitance in fF of each node of NODES and of the clamp and CC1, by their keys."""
    _, files = spice.run_with_files(deck(corner, temperature), figures=("done",), files=("currents.txt",),
                                    timeout=900)
    try:
        waves = waveform.read(files["currents.txt"])
    except waveform.WaveformError as error:
        raise LoadError(f"currents of the load deck at {corner} {temperature} C: {error}") from None
    return {key: charge_ff(waves, f"i({plus})", f"i({minus})") for key, (plus, minus) in sources().items()}


def loads(corner, temperature, wires=None):
    """Load of each node of NODES, and the clamp and CC1 on NVSS apart, as Load records by key."""
    wires = wires or wiring()
    devices = device_loads(corner, temperature)
    found = {}
    for node in NODES:
        wire = wires.bitline_ff if node.wire == "bitline" else wires.run_ff
        found[node.key] = Load(node.label, STEPPED[node.data][node.net], devices[node.key], wire)
    for key, label, _ in APART:
        found[key] = Load(label, 0.0, devices[key], 0.0)
    return found


def basis(corner, temperature, extracted=False):
    """Each node's capacitance in fF on a bench's basis: the devices alone for a schematic bench, with
    the wiring estimate for one on an extracted netlist."""
    if extracted:
        return {key: load.total_ff for key, load in loads(corner, temperature).items()}
    return device_loads(corner, temperature)


INTRINSIC = [f"c{a}{b}" for a in TERMINALS for b in TERMINALS]
OPERATING = INTRINSIC + ["cjd", "cjs", "cgdol", "cgsol", "cjdbot", "cjsbot"]


def flat_devices(copy, data, net):
    """MOS devices of one copy with a terminal on net: ngspice path, leaf, device and its flat nets."""
    target = f"{net}_{copy}"
    found = []
    for instance, leaf, nets in instances(copy, data):
        ports, devices = read_leaf(leaf)
        if len(ports) != len(nets):
            raise LoadError(f"{leaf} has {len(ports)} ports, the load deck gives {len(nets)}")
        mapping = dict(zip(ports, nets))
        for device in devices:
            flat = tuple(mapping.get(item, f"{instance}.{item}") for item in device.nets)
            if target not in flat:
                continue
            if device.model == "cap_cmim":
                raise LoadError(f"{instance}.{device.name} is a capacitor on {net}, which the sum does not read")
            path = f"n.{instance}.{device.name}.n{device.model}".lower()
            found.append((path, leaf, device, flat))
    if not found:
        raise LoadError(f"no device of copy {copy} has a terminal on {net}")
    return found


def device_sum(corner, temperature, net="BL0", copy="d0p", data=0):
    """The node's capacitance from ngspice's own device capacitances at the operating point, in fF.

    Also the bottom junctions of the bitcells' devices on the node, for the hand figure.
    """
    devices = flat_devices(copy, data, net)
    lines = ["op"]
    for index, (path, _, _, flat) in enumerate(devices):
        for name in OPERATING:
            lines.append(f"let d{index}_{name} = @{path}[{name}]")
            lines.append(f'echo "d{index}_{name} = $&d{index}_{name}"')
        for terminal, item in (("d", flat[0]), ("s", flat[2])):
            lines.append(f"let d{index}_v{terminal} = {'0' if item == '0' else f'v({item})'}")
            lines.append(f'echo "d{index}_v{terminal} = $&d{index}_v{terminal}"')
    text = "\n".join([circuit(corner, temperature), ".control", *lines, ".endc", ".end"]) + "\n"
    wanted = [f"d{index}_{name}" for index in range(len(devices)) for name in OPERATING + ["vd", "vs"]]
    values = spice.run(text, figures=wanted)

    target = f"{net}_{copy}"
    stepped = {f"{node}_{copy}" for node in STEPPED[data]}
    total = 0.0
    bottom = 0.0
    for index, (_, leaf, device, flat) in enumerate(devices):
        c = {name: values[f"d{index}_{name}"] for name in OPERATING}
        nets = dict(zip(TERMINALS, flat))
        # the model calls drain whichever pin is further from the bulk's rail, so a reversed device swaps them
        reverse = values[f"d{index}_vd"] - values[f"d{index}_vs"]
        if (reverse < 0) if device.model == "sg13_lv_nmos" else (reverse > 0):
            nets["d"], nets["s"] = nets["s"], nets["d"]
        still = lambda terminal: nets[terminal] not in stepped
        for terminal in TERMINALS:
            if nets[terminal] != target:
                continue
            # ngspice gives c_ij = -dQi/dVj, so moving every stepped terminal by dV brings this charge
            total += c[f"c{terminal}{terminal}"] - sum(
                c[f"c{terminal}{other}"] for other in TERMINALS if other != terminal and not still(other))
            if terminal == "d":
                total += c["cjd"] * still("b") + c["cgdol"] * still("g")
            elif terminal == "s":
                total += c["cjs"] * still("b") + c["cgsol"] * still("g")
            elif terminal == "g":
                total += c["cgdol"] * still("d") + c["cgsol"] * still("s")
            else:
                total += c["cjd"] * still("d") + c["cjs"] * still("s")
            if leaf == "bitcell" and terminal in ("d", "s"):
                bottom += c[f"cj{terminal}bot"]
    return total * 1e15, bottom * 1e15


def pass_gate_bottom_hand_ff():
    """The rows' pass-gate drains on BL from the process specification's NMOS junction capacitance."""
    _, devices = read_leaf("bitcell")
    gates = [device for device in devices if device.nets[0] == "BL" or device.nets[2] == "BL"]
    if len(gates) != 1 or gates[0].model != "sg13_lv_nmos":
        raise LoadError("the bitcell schematic does not have one nmos pass gate on BL")
    return ROWS * JUNCTION_N_FF_UM2 * gates[0].size_um("w") * DIFFUSION_LENGTH_UM


def cc1_hand_ff():
    """CC1 from the process specification's MIM area and perimeter capacitance."""
    total = 0.0
    for device in generator_parts()[0]["CC1"]:
        width, length = device.size_um("w"), device.size_um("l")
        total += MIM_AREA_FF_UM2 * width * length + MIM_PERIMETER_FF_UM * 2 * (width + length)
    return total


@dataclass(frozen=True)
class Check:
    corner: str
    temperature: float
    bitline_charge_ff: float
    bitline_sum_ff: float
    pass_gate_bottom_ff: float
    pass_gate_hand_ff: float
    cc1_charge_ff: float
    cc1_hand_ff: float

    def problems(self, tolerance=0.10):
        found = []
        for name, value, other in (("BL0 device sum", self.bitline_sum_ff, self.bitline_charge_ff),
                                   ("pass-gate bottom junctions", self.pass_gate_hand_ff, self.pass_gate_bottom_ff),
                                   ("CC1 by the specification", self.cc1_hand_ff, self.cc1_charge_ff)):
            if abs(value / other - 1) > tolerance:
                found.append(f"{name} {value:.2f} fF is more than {tolerance:.0%} off {other:.2f} fF")
        return found

    def summary(self):
        return (f"check at {self.corner} {self.temperature} C: BL0 driven devices {self.bitline_charge_ff:.2f} fF "
                f"by charge, {self.bitline_sum_ff:.2f} fF as the sum of the model's device capacitances; "
                f"pass-gate bottom junctions {self.pass_gate_bottom_ff:.2f} fF in the model, "
                f"{self.pass_gate_hand_ff:.2f} fF by hand at {JUNCTION_N_FF_UM2} fF/um2; "
                f"CC1 {self.cc1_charge_ff:.2f} fF by charge, {self.cc1_hand_ff:.2f} fF by hand")


def check(corner=CHECK_POINT[0], temperature=CHECK_POINT[1]):
    devices = device_loads(corner, temperature)
    total, bottom = device_sum(corner, temperature)
    return Check(corner, temperature, devices["bl0"], total, bottom, pass_gate_bottom_hand_ff(),
                 devices["nvss_cc1"], cc1_hand_ff())


TABLE = [
    ("corner", "{}", lambda row: row[0]),
    ("temp_c", "{}", lambda row: row[1]),
    ("node", "{}", lambda row: row[2].label),
    ("bias_v", "{:.2f}", lambda row: row[2].bias_v),
    ("junction_ff", "{:.2f}", lambda row: row[2].junction_ff),
    ("wire_ff", "{:.2f}", lambda row: row[2].wire_ff),
    ("total_ff", "{:.2f}", lambda row: row[2].total_ff),
]


def format_table(table):
    """Rows of (corner, temperature, Load), with the clamp and CC1 marked as outside NVSS's total."""
    cells = [[name for name, _, _ in TABLE]]
    notes = [""]
    for row in table:
        cells.append([form.format(getter(row)) for _, form, getter in TABLE])
        notes.append("not in NVSS" if row[2].label in {label for _, label, _ in APART} else "")
    widths = [max(len(line[index]) for line in cells) for index in range(len(TABLE))]
    lines = []
    for line, note in zip(cells, notes):
        text = "  ".join(cell.ljust(width) if index < 3 else cell.rjust(width)
                         for index, (cell, width) in enumerate(zip(line, widths)))
        lines.append(f"{text}  {note}" if note else text)
    return "\n".join(lines)


def table(corners=CORNERS, temperatures=TEMPERATURES, workers=WORKERS):
    """Wiring, (corner, temperature, Load) rows and the check, with the runs spread over workers."""
    wires = wiring()
    points = [(corner, temperature) for corner in corners for temperature in temperatures]
    if workers > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            checked = pool.submit(check)
            futures = [pool.submit(loads, corner, temperature, wires) for corner, temperature in points]
            found = [future.result() for future in futures]
            result = checked.result()
    else:
        found = [loads(corner, temperature, wires) for corner, temperature in points]
        result = check()
    rows = [(corner, temperature, load) for (corner, temperature), point in zip(points, found)
            for load in point.values()]
    return wires, rows, result


def inputs_digest(path=EXTRACTED):
    """Short digest of the leaves and the extraction that the loads come from."""
    texts = [(blocks.NETLIST / f"{leaf}.spice").read_text() for leaf in LEAVES + ("generator",)]
    texts.append(Path(path).read_text())
    return hashlib.sha1("".join(texts).encode()).hexdigest()[:8]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.sizing.loads",
                                     description="capacitance of BL0, DL, NVSS and XL at every corner")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        wires, rows, result = table(workers=arguments.workers)
    except (spice.SpiceError, LoadError, waveform.WaveformError) as error:
        print(f"loads failed: {error}", file=sys.stderr)
        return 1

    print(f"write path loads: schematic leaves {inputs_digest()} at write-cycle levels, steps of {STEP_V * 1000:.0f} mV up and "
          f"down, charge over {SETTLE_NS} ns, wiring from {EXTRACTED.relative_to(ROOT)}")
    print(f"bit line wiring {wires.bitline_per_cell_ff:.3f} fF per {wires.cell_height_um:.3f} um cell, "
          f"{wires.per_um_ff:.4f} fF/um; DL, NVSS and XL runs estimated as {COLUMNS} cell widths, "
          f"{wires.run_um:.2f} um")
    print(format_table(rows))
    print(result.summary())
    print(f"run time {time.monotonic() - start:.0f} s with {arguments.workers} workers")
    problems = result.problems()
    for problem in problems:
        print(f"problem: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
