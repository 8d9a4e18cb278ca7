"""The idle slice's supply current by hand, from DC runs of single kit devices.

Every net of each leaf has a level in the idle slice, labelled by reading the leaf schematic (LEVELS).
Each kit device of the flattened slice then sits alone in a DC run with its terminals at those levels,
and the current that it draws from its terminals at VDD is its share of the idle current. That share
is the channel current of an off device with VDD across it, the gate current of an on device, and the
junction current of every device with a junction at VDD, as the kit's models give them. The gate
current is kept because the kit's PSP models give an on device about as much as a small off device.
Before any run, the labels are checked against the schematic: every net of each leaf has one, leaves
that share a net agree, and each net labelled at a rail is tied to it by on devices and not to both.

A net that no on device ties to a rail has no level by logic. Such a net lies between the two off
devices of a stack, or under an nmos that passes VDD to an off device. It settles where the currents
of the devices on it sum to zero, found from a DC sweep of each of those devices alone, and the device
above it then draws that current from VDD.
"""

import argparse
import functools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import blocks, netlist, spice
from .bitcell import VDD, SizingError, header

ROOT = Path(__file__).resolve().parents[3]
SLICE = ROOT / "build" / "netlist" / "nbl_slice.sim.spice"
CELL = "nbl_slice"

SWEEP_STEP = 0.001

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

STORED = "stored"
STORED_B = "stored_b"
SETTLED = "settled"

# every slice input is low when idle, and DOUT is left to the output latch
IDLE_INPUTS = tuple(port for port in blocks.slice_ports() if port not in ("DOUT", "VDD", "VSS"))

LEAF_NAMES = {
    "bitcell": "cells",
    "precharge": "precharge",
    "column_mux": "column mux",
    "write_driver": "write driver",
    "sense_amp": "sense amplifier",
    "detector": "detector",
    "generator": "generator",
}

# Idle levels, labelled by reading each leaf. STORED is the cell's q, VDD where row + col is odd.
# SETTLED marks a net that no on device ties to a rail.
LEVELS = {
    "bitcell": {
        "BL": VDD, "BLB": VDD, "WL": 0.0, "VDD": VDD, "VSS": 0.0,
        "Q": STORED, "QB": STORED_B,
    },
    "precharge": {
        "BL": VDD, "BLB": VDD, "PCH_B": 0.0, "HL": 0.0, "HR": 0.0, "VDD": VDD, "VSS": 0.0,
        # PCH high, so both NORs hold the line gates low and XPL, XPR and XEQ are on
        "PCH": VDD, "GL": 0.0, "GR": 0.0,
        # between the off XLP1 or XRP1 and XLP2 or XRP2, whose gate and drain are at ground, so the
        # pmos pulls the node only part of the way down
        "GL1": SETTLED, "GR1": SETTLED,
    },
    "column_mux": {
        "BL": VDD, "BLB": VDD, "DL": VDD, "DLB": VDD, "XL": VDD, "XR": VDD,
        "COL": 0.0, "WREN": 0.0, "FL": VDD, "FR": VDD, "VDD": VDD, "VSS": 0.0,
        # write select NAND of COL and WREN, both low, and its inverse
        "WSEL_B": VDD, "WSEL": 0.0,
        # between WSN1 and WSN2, both off
        "WS1": SETTLED,
        # read select NANDs, COL low with FL and FR high, so the lower nmos ties LS1 and RS1 low
        "RL_B": VDD, "LS1": 0.0, "RL": 0.0,
        "RR_B": VDD, "RS1": 0.0, "RR": 0.0,
    },
    "write_driver": {
        "DL": VDD, "DLB": VDD, "D": 0.0, "WREN": 0.0, "PCH_B": 0.0, "VDD": VDD, "VSS": 0.0,
        "D_B": VDD,
        # NAND of WREN and D_B, and NAND of WREN and D, both high with WREN low
        "FL": VDD, "FL1": 0.0, "FR": VDD,
        # between FRN1 and FRN2, both off
        "FR1": SETTLED,
        # under XNLD, on with D_B high, which passes VDD from DL only to a threshold below it
        "NL": SETTLED,
        # between XNRD and XNRW, both off
        "NR": SETTLED,
        # the generator's clamp holds NVSS at ground
        "NVSS": 0.0,
    },
    "sense_amp": {
        "XL": VDD, "XR": VDD, "SAE": 0.0, "PCH_B": 0.0, "VDD": VDD, "VSS": 0.0,
        # reset pmos on with SAE low
        "OL": VDD, "OR": VDD, "NL": VDD, "NR": VDD,
        # under XINL and XINR, on with XL and XR precharged, above the off tail
        "T": SETTLED,
        # the output latch holds DOUT low, so DOUT_B is high through XBP2
        "DOUT": 0.0, "DOUT_B": VDD, "DN1": 0.0,
        # under XBN1, on with OR high, above XBN2, off with DOUT low
        "BN1": SETTLED,
    },
    "detector": {
        "XL": VDD, "XR": VDD, "ODEN": 0.0, "SEL": 0.0, "VDD": VDD, "VSS": 0.0,
        # ODEN after one, two, three and four inverters
        "ODEN_B": VDD, "E2": 0.0, "E3": VDD, "BOOST": 0.0,
        # MR and the MH chain are both on with ODEN low
        "RESTORE_B": 0.0, "VDDH": VDD, "H1": VDD, "H2": VDD,
        # the window's timer with SEL low: XTP holds T high, the stack below the off XT1 is tied low by
        # its on devices, and T's two inverters give SELD_B high and the window gate WIN low
        "T": VDD, "S1": 0.0, "S2": 0.0, "S3": 0.0, "S4": 0.0, "S5": 0.0, "S6": 0.0, "S7": 0.0, "S8": 0.0,
        "S9": 0.0, "S10": 0.0, "S11": 0.0, "TI": 0.0, "SELD_B": VDD, "WIN_B": VDD, "WINN": 0.0, "WIN": 0.0,
        # the NOR of WIN and O2 turns MN0 on, which holds OUT low, and MNR holds it low too with ODEN low
        "HOLD1": VDD, "HOLD": VDD, "OUT": 0.0,
        "O1": VDD, "O2": 0.0, "NEGEN_B": VDD,
    },
    "generator": {
        "NEGEN_B": VDD, "VDD": VDD, "VSS": 0.0,
        "NB": 0.0, "B2": VDD, "B3": 0.0, "B4": VDD, "B5": 0.0, "DRIVE": VDD,
        "D1": 0.0, "D2": VDD, "D3": 0.0, "D4": VDD,
        # NB low holds CLAMP high through XCP1, D4 high ties C1 low through XCN2
        "CLAMP": VDD, "C1": 0.0, "NVSS": 0.0,
    },
}


class IdleError(SizingError):
    """Idle levels that do not fit the schematic: a missing or extra net, a clash, a path between rails."""


def shown(level):
    return {VDD: "VDD", 0.0: "ground", SETTLED: "settled"}.get(level, str(level))


@dataclass(frozen=True)
class Bias:
    """One kit device alone, each terminal at 0, VDD or the swept level of a settled net."""
    model: str
    width: float
    length: float
    levels: tuple

    @property
    def swept(self):
        return SETTLED in self.levels

    def line(self, name):
        nodes = [{0.0: "0", VDD: f"h{name}", SETTLED: f"x{name}"}[level] for level in self.levels]
        return f"X{name} {' '.join(nodes)} {self.model} w={self.width}u l={self.length}u"


@dataclass(frozen=True)
class Device:
    path: str
    leaf: str
    model: str
    width: float
    length: float
    nets: tuple
    levels: tuple

    @property
    def bias(self):
        return Bias(self.model, self.width, self.length, self.levels)

    @property
    def settled_net(self):
        found = {net for net, level in zip(self.nets, self.levels) if level == SETTLED}
        if len(found) > 1:
            raise IdleError(f"{self.path} lies between settled nets {', '.join(sorted(found))}")
        return found.pop() if found else None

    @property
    def kind(self):
        """off, gate (an on device) or junction (an off device with drain and source at one level)."""
        drain, gate, source, _ = self.levels
        if SETTLED in self.levels:
            return "off"
        on = gate > min(drain, source) if self.model == NMOS else gate < max(drain, source)
        if on:
            return "gate"
        return "off" if drain != source else "junction"


@dataclass(frozen=True)
class Share:
    device: Device
    current_na: float


@dataclass(frozen=True)
class Curves:
    """A device's current from VDD and into its settled terminals, over the sweep of the settled level."""
    supply: numpy.ndarray
    settled: numpy.ndarray


def stores_high(row, col):
    return (row + col) % 2 == 1


def cell_position(instance):
    """Row and column of a cell instance, from its word line and bit line nets."""
    bitline, _, wordline = instance.nodes[:3]
    return int(re.search(r"\d+$", wordline).group()), int(re.search(r"\d+$", bitline).group())


def leaf_level(level, instance):
    if level not in (STORED, STORED_B):
        return level
    high = stores_high(*cell_position(instance))
    return VDD if high == (level == STORED) else 0.0


def check_cover(source, leaf, cell, levels):
    local = {node.lower() for device in netlist.flatten(source, leaf, instance="") for node in device.nodes}
    local |= {port.lower() for port in cell.ports}
    labelled = {net.lower() for net in levels}
    missing = sorted(local - labelled)
    extra = sorted(labelled - local)
    if missing:
        raise IdleError(f"{leaf} has nets with no idle level: {', '.join(missing)}")
    if extra:
        raise IdleError(f"{leaf} has idle levels for nets it does not have: {', '.join(extra)}")


def slice_devices(path=SLICE, levels=LEVELS):
    """Every kit MOS device of the slice with the idle level of each terminal."""
    path = Path(path)
    if not path.is_file():
        raise netlist.NetlistError(f"netlist {path} is missing, make slice writes it")
    source = netlist.read(path)
    top = source.subcircuit(CELL)

    leaves = {}
    for instance in top.instances:
        leaf = instance.model.lower()
        if leaf not in levels:
            raise IdleError(f"{instance.name} is a {instance.model}, which has no idle levels")
        if leaf not in leaves:
            cell = source.subcircuit(leaf)
            check_cover(source, leaf, cell, levels[leaf])
            local = {device.path: device.nodes
                     for device in netlist.flatten(source, leaf, instance="") if device.model}
            leaves[leaf] = local

    by_name = {instance.name.lower(): instance for instance in top.instances}
    devices = []
    for device in netlist.flatten(source, CELL, instance=""):
        if device.model not in (NMOS, PMOS):
            if device.model in netlist.MOS_DEVICES:
                raise IdleError(f"{device.path} is a {device.model}, which the calculation does not cover")
            continue
        name, _, local_path = device.path.partition(".")
        instance = by_name[name]
        leaf = instance.model.lower()
        labels = {net.lower(): level for net, level in levels[leaf].items()}
        terminal_levels = tuple(leaf_level(labels[node.lower()], instance)
                                for node in leaves[leaf][local_path])
        nets = tuple(net.lower() for net in device.nodes)
        devices.append(Device(device.path, leaf, device.model, device.length_um("w"), device.length_um("l"),
                              nets, terminal_levels))
    return devices


def net_levels(devices):
    """The one idle level of each net of the slice, where the leaves that share the net agree."""
    found = {}
    for device in devices:
        for net, level in zip(device.nets, device.levels):
            if found.setdefault(net, level) != level:
                raise IdleError(f"net {net} is labelled {shown(found[net])} in one leaf and {shown(level)} "
                                f"at {device.path}")
    for port in IDLE_INPUTS:
        level = found.get(port.lower())
        if level is not None and level != 0.0:
            raise IdleError(f"input {port} is labelled {shown(level)}, but it is low when idle")
    return found


def ties(devices):
    """The nets that on devices tie to VDD and to ground, from the rails and the idle inputs.

    An nmos with its gate at VDD passes ground and a pmos with its gate at 0 passes VDD. A net that
    reaches both rails is a path between them through on devices.
    """
    high = {"vdd"}
    low = {"vss"} | {port.lower() for port in IDLE_INPUTS}
    changed = True
    while changed:
        changed = False
        for device in devices:
            drain, gate, source, _ = device.nets
            gate_level = device.levels[1]
            if gate_level == SETTLED:
                raise IdleError(f"{device.path} has its gate on the settled net {gate}")
            if device.model == NMOS and gate_level == VDD:
                tied = low
            elif device.model == PMOS and gate_level == 0.0:
                tied = high
            else:
                continue
            for one, other in ((drain, source), (source, drain)):
                if one in tied and other not in tied:
                    tied.add(other)
                    changed = True
    both = sorted(high & low)
    if both:
        raise IdleError(f"on devices tie {', '.join(both)} to both VDD and ground")
    return high, low


def check_ties(devices):
    """Each labelled rail level is held by on devices, and each settled net by none."""
    levels = net_levels(devices)
    high, low = ties(devices)
    for net, level in sorted(levels.items()):
        held = VDD if net in high else 0.0 if net in low else SETTLED
        if held != level:
            tied = "no rail" if held == SETTLED else shown(held)
            raise IdleError(f"net {net} is labelled {shown(level)}, but on devices tie it to {tied}")
    return levels


@functools.lru_cache(maxsize=32)
def device_curves(biases, corner, temperature):
    """Curves of each bias over the settled level from 0 to VDD, from one DC sweep of lone devices."""
    lines = [header(f"idle currents of lone devices {corner} {temperature} C", corner, temperature),
             "vsweep sweep 0 0"]
    vectors = []
    for index, bias in enumerate(biases):
        if len(set(bias.levels)) == 1:
            vectors += [None, None]
            continue
        if VDD in bias.levels:
            lines.append(f"vh{index} h{index} 0 {VDD}")
        if bias.swept:
            lines.append(f"ex{index} x{index} 0 sweep 0 1")
        lines.append(bias.line(index))
        vectors += [f"vh{index}#branch" if VDD in bias.levels else None,
                    f"ex{index}#branch" if bias.swept else None]
    written = [vector for vector in vectors if vector]
    lines += [".control",
              f"dc vsweep 0 {VDD} {SWEEP_STEP}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata idle.txt {' '.join(written)}",
              ".endc",
              ".end"]
    _, files = spice.run_with_files("\n".join(lines), files=("idle.txt",))
    rows = files["idle.txt"].splitlines()
    names = rows[0].split()[1:]
    if names != written:
        raise spice.SpiceError(f"idle sweep wrote columns {names}, not {written}")
    table = numpy.loadtxt(rows[1:], ndmin=2)
    levels = table[:, 0]
    columns = dict(zip(written, table[:, 1:].T))
    zero = numpy.zeros_like(levels)
    # a source's branch current flows into the device as a negative number
    curves = tuple(Curves(-columns.get(supply, zero) if supply else zero, -columns[swept] if swept else zero)
                   for supply, swept in zip(vectors[::2], vectors[1::2]))
    return levels, curves


def settle(levels, currents, net="a settled net"):
    """The level at which the currents into the devices on a net sum to zero, between sweep points."""
    total = numpy.sum(currents, axis=0)
    crossings = numpy.nonzero(numpy.diff(total > 0))[0]
    if len(crossings) != 1:
        raise IdleError(f"the currents on {net} cross zero {len(crossings)} times between 0 and {VDD} V")
    index = crossings[0]
    share = total[index] / (total[index] - total[index + 1])
    return float(levels[index] + share * (levels[index + 1] - levels[index]))


def off_current_na(model, width, length, corner="tt", temperature=27):
    """Current of one off device with VDD across it and its gate on its source, in nA."""
    levels = (VDD, 0.0, 0.0, 0.0) if model == NMOS else (0.0, VDD, VDD, VDD)
    _, (curves,) = device_curves((Bias(model, width, length, levels),), corner, temperature)
    return 1e9 * float(curves.supply[0])


@dataclass(frozen=True)
class Idle:
    shares: tuple
    settled: dict

    @property
    def total_na(self):
        return sum(share.current_na for share in self.shares)

    def by_leaf(self):
        rows = {leaf: {"count": set(), "off": 0.0, "gate": 0.0, "junction": 0.0} for leaf in LEAF_NAMES}
        for share in self.shares:
            row = rows[share.device.leaf]
            row["count"].add(share.device.path.partition(".")[0])
            row[share.device.kind] += share.current_na
        return {leaf: dict(row, count=len(row["count"]), total=row["off"] + row["gate"] + row["junction"])
                for leaf, row in rows.items()}


def idle(corner="tt", temperature=27, path=SLICE):
    """Each device's share of the idle current and the level of each settled net."""
    devices = slice_devices(path)
    check_ties(devices)
    biases = tuple(sorted({device.bias for device in devices},
                          key=lambda bias: (bias.model, bias.width, bias.length, str(bias.levels))))
    levels, curves = device_curves(biases, corner, temperature)
    of_bias = dict(zip(biases, curves))

    on_net = {}
    for device in devices:
        net = device.settled_net
        if net is not None:
            on_net.setdefault(net, []).append(device)
    settled = {net: settle(levels, [of_bias[device.bias].settled for device in group], net)
               for net, group in sorted(on_net.items())}

    shares = []
    for device in devices:
        supply = of_bias[device.bias].supply
        net = device.settled_net
        current = numpy.interp(settled[net], levels, supply) if net else supply[0]
        shares.append(Share(device, 1e9 * float(current)))
    return Idle(tuple(shares), settled)


def hand_idle_na(corner="tt", temperature=27, path=SLICE):
    """The idle slice's current from VDD in nA, by hand from lone devices."""
    return idle(corner, temperature, path).total_na


def format_table(result, corner, temperature):
    rows = result.by_leaf()
    header_cells = ["leaf", "count", "off_na", "gate_na", "junction_na", "total_na"]
    cells = [header_cells]
    columns = ("off", "gate", "junction", "total")
    for leaf, name in LEAF_NAMES.items():
        row = rows[leaf]
        cells.append([name, str(row["count"])] + [f"{row[key]:.3f}" for key in columns])
    sums = [sum(rows[leaf][key] for leaf in LEAF_NAMES) for key in columns]
    cells.append(["slice", ""] + [f"{value:.3f}" for value in sums])
    widths = [max(len(line[index]) for line in cells) for index in range(len(header_cells))]
    lines = [f"idle current from VDD, mos_{corner} at {temperature} C, lone devices at labelled levels"]
    for line in cells:
        lines.append("  ".join(cell.ljust(width) if index == 0 else cell.rjust(width)
                               for index, (cell, width) in enumerate(zip(line, widths))))
    lines.append("")
    levels = ", ".join(f"{net} {level:.3f} V" for net, level in result.settled.items())
    lines.append(f"settled nets: {levels}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.sizing.idle")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temperature", type=float, default=27.0)
    parser.add_argument("--netlist", type=Path, default=SLICE)
    args = parser.parse_args(argv)
    temperature = int(args.temperature) if args.temperature.is_integer() else args.temperature
    result = idle(args.corner, temperature, args.netlist)
    print(format_table(result, args.corner, temperature))
    return 0


if __name__ == "__main__":
    sys.exit(main())
