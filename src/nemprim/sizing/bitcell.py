"""Hand sizing of the own 6T bitcell from DC runs of the kit's models.

The read and hold SNM here are butterfly estimates. Each half cell (inverter plus pass gate to a bit
line at VDD) is swept with the loop open, and the side of the largest square in the smaller lobe is
the margin. The write-trip level is the word line voltage at which a DC sweep of the word line flips
the cell, with one bit line at 0 V and the other at VDD.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy

from .. import netlist, spice
from ..measure import snm

VDD = 0.9
VWL = VDD - 0.060
CORNERS = ("tt", "ss", "ff", "fs", "sf")
TEMPERATURES = (-40, 85)

# limit of the read_snm row in signoff/nbl_slice.limits.toml, a test keeps the two equal
READ_SNM_FLOOR_MV = 80

BUTTERFLY_STEPS = 360
TRIP_STEPS = 900

# the architecture's drive note, sg13_lv_nmos at L = 0.13 um and VGS = VDS = 0.9 V, taken as tt at 27 C
NOTE_TEMPERATURE = 27
NOTE_DRIVE_UA = {0.15: 37.0, 0.30: 44.0}
NOTE_TOLERANCE = 0.15


class SizingError(RuntimeError):
    """A sizing run whose result has no meaning (no flip, a broken curve, a wrong schematic)."""


@dataclass(frozen=True)
class Device:
    model: str
    width: float
    length: float

    def line(self, name, drain, gate, source, bulk):
        return (f"X{name} {drain} {gate} {source} {bulk} {self.model} "
                f"w={self.width}u l={self.length}u")


PASS_GATE = Device("sg13_lv_nmos", 0.15, 0.13)
PULL_DOWN = Device("sg13_lv_nmos", 0.30, 0.13)
PULL_UP = Device("sg13_lv_pmos", 0.15, 0.25)

SCHEMATIC_DEVICES = {
    "XPGL": PASS_GATE, "XPGR": PASS_GATE,
    "XPDL": PULL_DOWN, "XPDR": PULL_DOWN,
    "XPUL": PULL_UP, "XPUR": PULL_UP,
}


def header(title, corner, temperature):
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    return f"{title}\n.lib cornerMOSlv.lib mos_{corner}\n.temp {temperature}\n"


def drive_currents(corner, temperature):
    """Saturation currents in uA of PD (gate at VDD), PG (gate at VWL) and PU, all at |VDS| = VDD."""
    deck = "\n".join([
        header(f"bitcell drive currents {corner} {temperature} C", corner, temperature),
        f"vdd vdd 0 {VDD}",
        f"vwl wl 0 {VWL}",
        f"vpd dpd 0 {VDD}",
        f"vpg dpg 0 {VDD}",
        f"vpu spu 0 {VDD}",
        PULL_DOWN.line("pd", "dpd", "vdd", "0", "0"),
        PASS_GATE.line("pg", "dpg", "wl", "0", "0"),
        PULL_UP.line("pu", "0", "0", "spu", "spu"),
        ".control",
        "op",
        "let pd_ua = -1e6 * i(vpd)",
        "let pg_ua = -1e6 * i(vpg)",
        "let pu_ua = -1e6 * i(vpu)",
        'echo "pd_ua = $&pd_ua"',
        'echo "pg_ua = $&pg_ua"',
        'echo "pu_ua = $&pu_ua"',
        ".endc",
        ".end",
    ])
    values = spice.run(deck, figures=("pd_ua", "pg_ua", "pu_ua"))
    currents = {name: values[name] for name in ("pd_ua", "pg_ua", "pu_ua")}
    for name, current in currents.items():
        if current <= 0:
            raise SizingError(f"{name} is {current} at {corner} {temperature} C, not a drive current")
    return currents


def butterfly_curves(corner, temperature, word_line):
    """Open-loop half-cell transfer curves: input, left output (Q of QB) and right output (QB of Q)."""
    step = VDD / BUTTERFLY_STEPS
    deck = "\n".join([
        header(f"bitcell butterfly {corner} {temperature} C wl {word_line}", corner, temperature),
        f"vdd vdd 0 {VDD}",
        f"vwl wl 0 {word_line}",
        f"vbl bl 0 {VDD}",
        f"vblb blb 0 {VDD}",
        "vin x 0 0",
        PULL_UP.line("pul", "ql", "x", "vdd", "vdd"),
        PULL_DOWN.line("pdl", "ql", "x", "0", "0"),
        PASS_GATE.line("pgl", "bl", "wl", "ql", "0"),
        PULL_UP.line("pur", "qr", "x", "vdd", "vdd"),
        PULL_DOWN.line("pdr", "qr", "x", "0", "0"),
        PASS_GATE.line("pgr", "blb", "wl", "qr", "0"),
        ".control",
        f"dc vin 0 {VDD} {step:.6g}",
        spice.vector_lines("v(x)", "input"),
        spice.vector_lines("v(ql)", "left"),
        spice.vector_lines("v(qr)", "right"),
        ".endc",
        ".end",
    ])
    values = spice.run(deck, vectors=("input", "left", "right"))
    return values["input"], values["left"], values["right"]


def static_noise_margin(inputs, left, right):
    """Side in volts of the largest square in the smaller butterfly lobe, by the bench's own measure."""
    try:
        curve_qb = snm.curve_from_arrays("qb", inputs, left, source="left half cell")
        curve_q = snm.curve_from_arrays("q", inputs, right, source="right half cell")
        return snm.butterfly(curve_q, curve_qb).snm
    except snm.SnmError as error:
        raise SizingError(str(error)) from error


def butterfly_snm_mv(corner, temperature, word_line):
    return 1000 * static_noise_margin(*butterfly_curves(corner, temperature, word_line))


def write_sweep(corner, temperature):
    """Word line, Q and QB of a DC word line sweep writing Q from high to low."""
    step = VDD / TRIP_STEPS
    deck = "\n".join([
        header(f"bitcell write trip {corner} {temperature} C", corner, temperature),
        f"vdd vdd 0 {VDD}",
        "vwl wl 0 0",
        "vbl bl 0 0",
        f"vblb blb 0 {VDD}",
        PASS_GATE.line("pgl", "bl", "wl", "q", "0"),
        PULL_DOWN.line("pdl", "q", "qb", "0", "0"),
        PULL_UP.line("pul", "q", "qb", "vdd", "vdd"),
        PASS_GATE.line("pgr", "blb", "wl", "qb", "0"),
        PULL_DOWN.line("pdr", "qb", "q", "0", "0"),
        PULL_UP.line("pur", "qb", "q", "vdd", "vdd"),
        # the nodeset only picks the first point, later points follow the previous solution
        f".nodeset v(q)={VDD} v(qb)=0",
        ".control",
        f"dc vwl 0 {VDD} {step:.6g}",
        spice.vector_lines("v(wl)", "wl"),
        spice.vector_lines("v(q)", "q"),
        spice.vector_lines("v(qb)", "qb"),
        ".endc",
        ".end",
    ])
    values = spice.run(deck, vectors=("wl", "q", "qb"))
    return values["wl"], values["q"], values["qb"]


def write_trip_level(word_line, q, qb):
    """Word line voltage at which Q first falls to QB, interpolated between sweep points."""
    word_line, q, qb = (numpy.asarray(curve, dtype=float) for curve in (word_line, q, qb))
    if not (len(word_line) == len(q) == len(qb)) or len(word_line) < 2:
        raise SizingError("write sweep vectors are empty or differ in length")
    if not (numpy.all(numpy.isfinite(word_line)) and numpy.all(numpy.isfinite(q))
            and numpy.all(numpy.isfinite(qb))):
        raise SizingError("write sweep holds a value that is not a finite number")
    if numpy.any(numpy.diff(word_line) <= 0):
        raise SizingError("write sweep word line does not rise strictly")

    split = q - qb
    if split[0] <= 0:
        raise SizingError(f"the cell does not hold Q high at a word line of {word_line[0]:.3f} V")
    flipped = numpy.nonzero(split <= 0)[0]
    if len(flipped) == 0:
        raise SizingError(f"the cell does not flip up to a word line of {word_line[-1]:.3f} V")
    index = flipped[0]
    if numpy.any(split[index:] > 0):
        raise SizingError("the cell flips back during the write sweep")
    share = split[index - 1] / (split[index - 1] - split[index])
    return float(word_line[index - 1] + share * (word_line[index] - word_line[index - 1]))


@dataclass(frozen=True)
class Row:
    corner: str
    temperature: int
    pd_ua: float
    pg_ua: float
    pu_ua: float
    read_snm_mv: float
    hold_snm_mv: float
    write_trip_v: float

    @property
    def cell_ratio(self):
        return self.pd_ua / self.pg_ua

    @property
    def pullup_ratio(self):
        return self.pu_ua / self.pg_ua

    @property
    def write_margin_mv(self):
        return 1000 * (VWL - self.write_trip_v)

    def findings(self):
        found = []
        if self.read_snm_mv < READ_SNM_FLOOR_MV:
            found.append(f"read SNM under {READ_SNM_FLOOR_MV} mV")
        if self.write_trip_v > VWL:
            found.append("write trip above VWL")
        return found


def size_condition(corner, temperature):
    currents = drive_currents(corner, temperature)
    return Row(
        corner=corner,
        temperature=temperature,
        read_snm_mv=butterfly_snm_mv(corner, temperature, VWL),
        hold_snm_mv=butterfly_snm_mv(corner, temperature, 0.0),
        write_trip_v=write_trip_level(*write_sweep(corner, temperature)),
        **currents,
    )


def sizing_table(corners=CORNERS, temperatures=TEMPERATURES):
    return [size_condition(corner, temperature) for corner in corners for temperature in temperatures]


COLUMNS = [
    ("corner", "{}", lambda row: row.corner),
    ("temp_c", "{}", lambda row: row.temperature),
    ("pd_ua", "{:.1f}", lambda row: row.pd_ua),
    ("pg_ua", "{:.1f}", lambda row: row.pg_ua),
    ("pu_ua", "{:.1f}", lambda row: row.pu_ua),
    ("cell_ratio", "{:.2f}", lambda row: row.cell_ratio),
    ("pullup_ratio", "{:.2f}", lambda row: row.pullup_ratio),
    ("read_snm_mv", "{:.0f}", lambda row: row.read_snm_mv),
    ("hold_snm_mv", "{:.0f}", lambda row: row.hold_snm_mv),
    ("write_trip_v", "{:.3f}", lambda row: row.write_trip_v),
    ("write_margin_mv", "{:.0f}", lambda row: row.write_margin_mv),
]


def format_table(rows):
    cells = [[name for name, _, _ in COLUMNS]]
    cells += [[form.format(getter(row)) for _, form, getter in COLUMNS] for row in rows]
    widths = [max(len(line[index]) for line in cells) for index in range(len(COLUMNS))]
    lines = []
    for number, line in enumerate(cells):
        text = "  ".join(cell.ljust(width) if index == 0 else cell.rjust(width)
                         for index, (cell, width) in enumerate(zip(line, widths)))
        findings = ", ".join(rows[number - 1].findings()) if number else ""
        lines.append(f"{text}  {findings}" if findings else text)
    return "\n".join(lines)


@dataclass(frozen=True)
class DriveCheck:
    narrow_ua: float
    wide_ua: float
    operating_point_ua: float

    @property
    def ratio(self):
        return self.narrow_ua / self.wide_ua

    def problems(self):
        found = []
        for width, current in ((0.15, self.narrow_ua), (0.30, self.wide_ua)):
            note = NOTE_DRIVE_UA[width]
            if abs(current / note - 1) > NOTE_TOLERANCE:
                found.append(f"{width} um nmos drive {current:.1f} uA is off the note's {note:.0f} uA")
        note_ratio = NOTE_DRIVE_UA[0.15] / NOTE_DRIVE_UA[0.30]
        if abs(self.ratio / note_ratio - 1) > NOTE_TOLERANCE:
            found.append(f"drive ratio {self.ratio:.3f} is off the note's {note_ratio:.3f}")
        if abs(self.operating_point_ua / self.wide_ua - 1) > 0.01:
            found.append(f"PD operating point {self.operating_point_ua:.2f} uA differs from the "
                         f"drain sweep's {self.wide_ua:.2f} uA")
        return found

    def summary(self):
        note_ratio = NOTE_DRIVE_UA[0.15] / NOTE_DRIVE_UA[0.30]
        return (f"drive check, tt {NOTE_TEMPERATURE} C, VGS = VDS = {VDD} V, drain sweep: "
                f"nmos 0.15/0.13 {self.narrow_ua:.1f} uA, 0.30/0.13 {self.wide_ua:.1f} uA, "
                f"ratio {self.ratio:.3f} (note {NOTE_DRIVE_UA[0.15]:.0f} and {NOTE_DRIVE_UA[0.30]:.0f} uA, "
                f"ratio {note_ratio:.3f}), PD operating point {self.operating_point_ua:.1f} uA")


def drive_check():
    """The note's 0.15 and 0.30 um drive currents from a drain sweep, against the note and the PD op."""
    narrow = Device("sg13_lv_nmos", 0.15, 0.13)
    wide = Device("sg13_lv_nmos", 0.30, 0.13)
    deck = "\n".join([
        header("nmos drive against the architecture note", "tt", NOTE_TEMPERATURE),
        f"vg g 0 {VDD}",
        "vdrain d 0 0",
        "vnarrow d dn 0",
        "vwide d dw 0",
        narrow.line("narrow", "dn", "g", "0", "0"),
        wide.line("wide", "dw", "g", "0", "0"),
        ".control",
        f"dc vdrain 0 {VDD} {VDD / 90:.6g}",
        "let last = length(v(d)) - 1",
        "let drain_v = v(d)[last]",
        "let narrow_ua = 1e6 * i(vnarrow)[last]",
        "let wide_ua = 1e6 * i(vwide)[last]",
        'echo "drain_v = $&drain_v"',
        'echo "narrow_ua = $&narrow_ua"',
        'echo "wide_ua = $&wide_ua"',
        ".endc",
        ".end",
    ])
    values = spice.run(deck, figures=("drain_v", "narrow_ua", "wide_ua"))
    if abs(values["drain_v"] - VDD) > 1e-6:
        raise SizingError(f"the drain sweep ends at {values['drain_v']} V, not at {VDD} V")
    operating_point = drive_currents("tt", NOTE_TEMPERATURE)["pd_ua"]
    return DriveCheck(values["narrow_ua"], values["wide_ua"], operating_point)


def read_schematic(path, cell="bitcell"):
    """Model, width and length in um of each device instance of cell in a SPICE netlist."""
    devices = {}
    try:
        for instance in netlist.read(path).subcircuit(cell).instances:
            if not instance.is_call:
                continue
            if len(instance.nodes) != 4 or "w" not in instance.parameters or "l" not in instance.parameters:
                raise SizingError(f"{instance.where}: cannot read the device line of {instance.name}")
            devices[instance.name.upper()] = Device(instance.model, instance.length_um("w"),
                                                    instance.length_um("l"))
    except netlist.NetlistError as error:
        raise SizingError(str(error)) from None
    return devices


def schematic_mismatches(path):
    """Differences between the size constants here and the bitcell schematic at path."""
    devices = read_schematic(path)
    found = []
    for name in sorted(set(SCHEMATIC_DEVICES) | set(devices)):
        expected = SCHEMATIC_DEVICES.get(name)
        drawn = devices.get(name)
        if expected is None:
            found.append(f"{name} is in the schematic but has no size constant")
        elif drawn is None:
            found.append(f"{name} is missing from the schematic")
        elif (drawn.model != expected.model or not math.isclose(drawn.width, expected.width, abs_tol=1e-6)
              or not math.isclose(drawn.length, expected.length, abs_tol=1e-6)):
            found.append(f"{name} is {drawn} in the schematic and {expected} here")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.sizing.bitcell",
                                     description="DC sizing table of the own 6T bitcell")
    parser.parse_args(argv)
    try:
        rows = sizing_table()
        check = drive_check()
    except (spice.SpiceError, SizingError, ValueError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1

    print(f"bitcell PG {PASS_GATE.width}/{PASS_GATE.length}, PD {PULL_DOWN.width}/{PULL_DOWN.length}, "
          f"PU {PULL_UP.width}/{PULL_UP.length} um, VDD {VDD} V, VWL {VWL:.2f} V")
    print(format_table(rows))
    print(check.summary())

    failed = [f"{row.corner} {row.temperature} C: {finding}" for row in rows for finding in row.findings()]
    failed += check.problems()
    for problem in failed:
        print(f"problem: {problem}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
