"""Hand sizing of the detector's boosted supply VDDH from runs of the kit's models.

Thresholds are taken at equal current, as the overdrive VDDH - VDD at which a device conducts 10 nA
with its body at VDDH. The threshold gap is MH's overdrive less that of one sensing device MPD. The
clamp MC, a diode from VDDH to VDD, sets VDDH at VDD + |Vth,MC|. The boost drive, ODEN after four
stages, lifts VDDH through CC0 against CS and everything else on VDDH, and that capacitive divider must
reach above MC's clamp, so that the clamp and not the divider sets VDDH. MH must stay off by the gap's
floor at the level that MC holds.
"""

import argparse
import concurrent.futures
import datetime
import functools
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .. import netlist, spice
from . import drawn
from .bitcell import CORNERS, TEMPERATURES, VDD, Device, SizingError

ROOT = Path(__file__).resolve().parents[3]
SCHEMATIC = ROOT / "netlist" / "detector.spice"
LIMITS = ROOT / "signoff" / "nbl_slice.limits.toml"

TARGET_CURRENT = 10e-9
GAP_FLOOR_MV = 80

HOLD = Device("sg13_lv_pmos", 0.15, 1.0)
HOLD_STACK = 3
SENSE = Device("sg13_lv_pmos", 2.0, 0.13)
FEEDBACK = Device("sg13_lv_pmos", 0.15, 0.5)
RESTORE = Device("sg13_lv_pmos", 1.0, 0.13)
RESTORE_DRIVER = Device("sg13_lv_pmos", 0.3, 0.13)
RESTORE_DRIVER_PULL = Device("sg13_lv_nmos", 0.3, 0.13)
CLAMP = Device("sg13_lv_pmos", 4.0, 0.13)
CLAMP_NODES = ("VDD", "VDD", "VDDH", "VDDH")

UNIT_WIDTH = 1.14
UNIT_LENGTH = 1.15
CC0_UNITS = 12
CS_UNITS = 2
CC0_CHOICES = (12, 14, 16, 18, 20, 22, 24)
CS_CHOICES = (1, 2, 3)

# the architecture's DC probe of MPD 2/0.13 against three 0.15/1.0 in series, in mV
ARCHITECTURE_GAP_MV = {
    ("tt", -40): 146, ("tt", 85): 242, ("ff", -40): 140, ("ff", 85): 236, ("ss", -40): 132,
    ("ss", 85): 222, ("fs", -40): 140, ("fs", 85): 232, ("sf", -40): 144, ("sf", 85): 238,
}
ARCHITECTURE_TOLERANCE_MV = 20

# The VDDH well and its wiring are those of the drawn detector, nemprim.sizing.drawn.

SWEEP_BELOW = 0.2
SWEEP_ABOVE = 0.9
SWEEP_STEP = 0.001

RAMP_PS = 20
HOLD_PS = 20
RAMP_STEP_PS = 0.05
MINIMUM_SWING = 0.010
REFERENCE_FF = 1.0
REFERENCE_TOLERANCE = 0.005
LEAKAGE_SHARE = 0.02

ODEN_START_NS = 0.1
ODEN_EDGE_NS = 0.05
SETTLE_NS = 1.0

WORKERS = 3


def header(title, corner, temperature):
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    return (f"{title}\n.lib cornerMOSlv.lib mos_{corner}\n.lib cornerCAP.lib cap_typ\n"
            f".temp {temperature}\n")


def hold_lines(top, far, gate, bulk):
    """MH as drawn, HOLD_STACK devices in series from top down to far."""
    nodes = [top] + [f"{top}_{index}" for index in range(HOLD_STACK - 1, 0, -1)] + [far]
    return [HOLD.line(f"hold{HOLD_STACK - index}", nodes[index], gate, nodes[index + 1], bulk)
            for index in range(HOLD_STACK)]


@dataclass(frozen=True)
class Gap:
    corner: str
    temperature: int
    hold_mv: float
    sense_mv: float
    clamp_mv: float
    sweep: tuple = field(default=(), repr=False, compare=False)

    @property
    def gap_mv(self):
        return self.hold_mv - self.sense_mv

    @property
    def clamp_v(self):
        """MC's clamp, the level that VDDH is held at."""
        return VDD + self.clamp_mv / 1000

    @property
    def sense_v(self):
        """The level at which the pair, gates at VDD and drains at ground, would clamp VDDH alone."""
        return VDD + self.sense_mv / 1000

    @property
    def hold_margin_mv(self):
        """MH's overdrive above the level that MC holds."""
        return self.hold_mv - self.clamp_mv

    @property
    def sense_offset_mv(self):
        """How far the sensed node must fall under VDD before one MPD conducts as MC does at its clamp."""
        return self.sense_mv - self.clamp_mv

    def clamp_share(self, level_v):
        """MC's share of the DC current that MC and the pair draw from VDDH at level_v, with the pair's
        drains at ground as MN0 holds them until the window opens."""
        if not self.sweep:
            raise SizingError(f"{self.corner} {self.temperature} C: no DC sweep to read the clamp's share from")
        overdrives, sense, clamp = (numpy.asarray(values, dtype=float) for values in self.sweep)
        overdrive = level_v - VDD
        if not overdrives[0] <= overdrive <= overdrives[-1]:
            raise SizingError(f"{self.corner} {self.temperature} C: {level_v:.3f} V lies outside the DC sweep")
        mc = numpy.interp(overdrive, overdrives, clamp)
        pair = 2 * numpy.interp(overdrive, overdrives, sense)
        if mc <= 0 or pair <= 0:
            raise SizingError(f"{self.corner} {self.temperature} C: MC or the pair draws no current at {level_v:.3f} V")
        return float(mc / (mc + pair))

    @property
    def architecture_mv(self):
        return ARCHITECTURE_GAP_MV.get((self.corner, self.temperature))

    @property
    def architecture_difference_mv(self):
        table = self.architecture_mv
        return None if table is None else self.gap_mv - table


def overdrive_at(overdrives, currents, target=TARGET_CURRENT):
    """Overdrive at which the current first reaches target, log-interpolated between sweep points."""
    overdrives = numpy.asarray(overdrives, dtype=float)
    currents = numpy.asarray(currents, dtype=float)
    if len(overdrives) != len(currents) or len(overdrives) < 2:
        raise SizingError("threshold sweep vectors are empty or differ in length")
    if not (numpy.all(numpy.isfinite(overdrives)) and numpy.all(numpy.isfinite(currents))):
        raise SizingError("threshold sweep holds a value that is not a finite number")
    if numpy.any(numpy.diff(overdrives) <= 0):
        raise SizingError("threshold sweep overdrive does not rise strictly")
    if target <= 0:
        raise SizingError(f"target current {target} A is not positive")

    if currents[0] >= target:
        raise SizingError(f"the device conducts {currents[0]:.3g} A already at an overdrive of "
                          f"{overdrives[0]:.3f} V, so the sweep holds no {target:.3g} A point")
    above = numpy.nonzero(currents >= target)[0]
    if len(above) == 0:
        raise SizingError(f"the device conducts at most {currents.max():.3g} A up to an overdrive of "
                          f"{overdrives[-1]:.3f} V, never {target:.3g} A")
    index = above[0]
    low, high = currents[index - 1], currents[index]
    if low <= 0:
        share = (target - low) / (high - low)
    else:
        share = math.log(target / low) / math.log(high / low)
    return float(overdrives[index - 1] + share * (overdrives[index] - overdrives[index - 1]))


def threshold_deck(corner, temperature):
    return "\n".join([
        header(f"detector threshold gap {corner} {temperature} C", corner, temperature),
        f"vdd vdd 0 {VDD}",
        f"vvddh vddh 0 {VDD}",
        "vsense vddh sense_source 0",
        "vhold vddh hold_top 0",
        "vclamp vddh clamp_source 0",
        SENSE.line("sense", "0", "vdd", "sense_source", "vddh"),
        *hold_lines("hold_top", "vdd", "vdd", "vddh"),
        CLAMP.line("clamp", "vdd", "vdd", "clamp_source", "vddh"),
        ".control",
        f"dc vvddh {VDD - SWEEP_BELOW:.4f} {VDD + SWEEP_ABOVE:.4f} {SWEEP_STEP}",
        spice.vector_lines("v(vddh)", "vddh"),
        spice.vector_lines("i(vsense)", "sense"),
        spice.vector_lines("i(vhold)", "hold"),
        spice.vector_lines("i(vclamp)", "clamp"),
        ".endc",
        ".end",
    ])


def threshold_gap(corner, temperature, current=TARGET_CURRENT):
    """Overdrives in mV at which MH, one MPD and MC conduct current, from one DC sweep of VDDH."""
    values = spice.run(threshold_deck(corner, temperature), vectors=("vddh", "sense", "hold", "clamp"))
    overdrives = numpy.asarray(values["vddh"]) - VDD
    try:
        sense = overdrive_at(overdrives, values["sense"], current)
        hold = overdrive_at(overdrives, values["hold"], current)
        clamp = overdrive_at(overdrives, values["clamp"], current)
    except SizingError as error:
        raise SizingError(f"{corner} {temperature} C: {error}") from None
    sweep = tuple(tuple(float(value) for value in vector)
                  for vector in (overdrives, values["sense"], values["clamp"]))
    return Gap(corner, temperature, 1000 * hold, 1000 * sense, 1000 * clamp, sweep)


@functools.cache
def drawn_well():
    try:
        return drawn.island_well(drawn.drawn_detector())
    except (drawn.DrawnError, ValueError) as error:
        raise SizingError(f"the drawn VDDH well: {error}") from None


@functools.cache
def drawn_wiring():
    try:
        return drawn.vddh_wiring()
    except drawn.DrawnError as error:
        raise SizingError(f"the drawn VDDH wiring: {error}") from None


def well_ff():
    """The junction of the drawn VDDH well."""
    return drawn_well().capacitance_ff


def wiring_ff():
    """VDDH's extracted wiring to every net but BOOST."""
    return drawn_wiring().to_ground_ff


def coupling_ff():
    """VDDH's extracted wiring to BOOST, which the boost drive steps with CC0."""
    return drawn_wiring().to_boost_ff


@dataclass(frozen=True)
class Loads:
    corner: str
    temperature: int
    top_v: float
    unit_ff: float
    pair_ff: float
    hold_ff: float
    hold_gate_ff: float
    feedback_ff: float
    restore_ff: float
    clamp_ff: float
    well_ff: float
    wiring_ff: float
    cc0_units: int = CC0_UNITS
    cs_units: int = CS_UNITS
    coupling_ff: float = 0.0

    @property
    def cc0_ff(self):
        return self.cc0_units * self.unit_ff

    @property
    def cs_ff(self):
        return self.cs_units * self.unit_ff

    @property
    def drive_ff(self):
        """CC0, stepped by the boost drive. MH's gate has settled at VDD by then and loads VDDH."""
        return self.cc0_ff

    @property
    def boosted_ff(self):
        """CC0 and the drawn wiring from VDDH to BOOST, which the drive steps with it."""
        return self.cc0_ff + self.coupling_ff

    @property
    def devices_ff(self):
        return (self.pair_ff + self.hold_ff + self.hold_gate_ff + self.feedback_ff + self.restore_ff
                + self.clamp_ff)

    @property
    def estimates_ff(self):
        return self.well_ff + self.wiring_ff

    @property
    def vddh_ff(self):
        """C_VDDH, everything on VDDH but CC0 and CS."""
        return self.devices_ff + self.estimates_ff

    def with_units(self, cc0_units, cs_units):
        """The loads with other unit counts. The drawn coupling to BOOST lies mostly in the array, so it is
        scaled with CC0's units."""
        coupling = self.coupling_ff * cc0_units / self.cc0_units
        return Loads(**{**self.__dict__, "cc0_units": cc0_units, "cs_units": cs_units, "coupling_ff": coupling})


VDDH_PROBES = ("pair", "hold", "feedback", "restore", "clamp", "unit", "reference")
CHARGE_PROBES = VDDH_PROBES + ("hold_gate",)


def load_deck(corner, temperature, top):
    ramp = f"pwl(0 {VDD} {RAMP_PS}p {top:.5f} {RAMP_PS + HOLD_PS}p {top:.5f})"
    lines = [
        header(f"detector loads on VDDH {corner} {temperature} C", corner, temperature),
        f"vdd vdd 0 {VDD}",
        f"vvddh vddh 0 {ramp}",
        *(f"v{name} vddh {name} 0" for name in VDDH_PROBES),
        f"vhold_gate hold_gate 0 {VDD}",
        SENSE.line("mpdl", "0", "vdd", "pair", "pair"),
        SENSE.line("mpdr", "0", "vdd", "pair", "pair"),
        *hold_lines("hold", "vdd", "hold_gate", "hold"),
        FEEDBACK.line("mp2", "0", "vdd", "vdd", "feedback"),
        RESTORE.line("mr", "vdd", "restore", "restore", "restore"),
        RESTORE_DRIVER.line("rdp", "restore", "0", "restore", "restore"),
        RESTORE_DRIVER_PULL.line("rdn", "restore", "0", "0", "0"),
        CLAMP.line("mc", "vdd", "vdd", "clamp", "clamp"),
        f"xunit unit 0 cap_cmim w={UNIT_WIDTH}u l={UNIT_LENGTH}u",
        f"creference reference 0 {REFERENCE_FF}f",
        ".control",
        f"tran {RAMP_STEP_PS}p {RAMP_PS + HOLD_PS}p",
        "let last = length(time) - 1",
        "let end_ps = 1e12 * time[last]",
        'echo "end_ps = $&end_ps"',
    ]
    for name in CHARGE_PROBES:
        lines += [
            f"let {name}_q = integ(i(v{name}))",
            f"let {name}_fc = 1e15 * {name}_q[last]",
            f"let {name}_start_na = 1e9 * i(v{name})[0]",
            f"let {name}_end_na = 1e9 * i(v{name})[last]",
            f'echo "{name}_fc = $&{name}_fc"',
            f'echo "{name}_start_na = $&{name}_start_na"',
            f'echo "{name}_end_na = $&{name}_end_na"',
        ]
    return "\n".join(lines + [".endc", ".end"])


def charge_capacitance(values, name, swing):
    """Capacitance in fF from the charge drawn over the ramp and hold, less the DC current's share.

    The DC current is taken as linear in time over the ramp, from its value before the ramp to its
    value at the end of the hold, when no charging current flows any more.
    """
    charge = values[f"{name}_fc"]
    start, end = values[f"{name}_start_na"], values[f"{name}_end_na"]
    leakage = (0.5 * (start + end) * RAMP_PS + end * HOLD_PS) * 1e-6
    if abs(leakage) > LEAKAGE_SHARE * abs(charge):
        raise SizingError(f"{name}: DC current carries {leakage:.3g} of {charge:.3g} fC over the ramp, "
                          f"too much for a charge measurement")
    return (charge - leakage) / swing


def vddh_loads(corner, temperature, top=None, cc0_units=CC0_UNITS, cs_units=CS_UNITS):
    """Every capacitance on VDDH in fF, the devices' from the charge drawn as VDDH ramps from VDD to top.

    Top defaults to MC's clamp level, so the devices' figures are the average over the swing that the
    boost has to make. The pair has its gates at VDD and OUT at 0, MH its gate and far end at VDD,
    MP2 its gate and source at VDD and its drain at 0, MC its gate and drain at VDD. CC0 and CS are
    whole units of one measured unit.
    MH's gate is measured apart from its junctions. ODEN has settled that gate at VDD before the boost
    drive lifts CC0, so it loads VDDH like the rest.
    """
    if top is None:
        top = threshold_gap(corner, temperature).clamp_v
    top = max(top, VDD + MINIMUM_SWING)
    swing = top - VDD
    values = spice.run(load_deck(corner, temperature, top),
                       figures=("end_ps",) + tuple(f"{name}_{part}" for name in CHARGE_PROBES
                                                   for part in ("fc", "start_na", "end_na")))
    if not math.isclose(values["end_ps"], RAMP_PS + HOLD_PS, rel_tol=1e-6):
        raise SizingError(f"the charge transient ends at {values['end_ps']} ps, not at {RAMP_PS + HOLD_PS} ps")
    measured = {name: charge_capacitance(values, name, swing) for name in CHARGE_PROBES}
    reference = measured.pop("reference")
    if abs(reference / REFERENCE_FF - 1) > REFERENCE_TOLERANCE:
        raise SizingError(f"the charge measurement reads the {REFERENCE_FF} fF reference as {reference:.4f} fF")
    for name, value in measured.items():
        if value <= 0:
            raise SizingError(f"{corner} {temperature} C: {name} capacitance is {value:.3g} fF")
    hold_gate = measured.pop("hold_gate")
    hold = measured["hold"] - hold_gate
    if hold <= 0:
        raise SizingError(f"{corner} {temperature} C: MH's junctions come to {hold:.3g} fF")
    return Loads(corner, temperature, top, measured["unit"], measured["pair"], hold, hold_gate,
                 measured["feedback"], measured["restore"], measured["clamp"], well_ff(), wiring_ff(),
                 cc0_units, cs_units, coupling_ff())


def divider_level(cc0_ff, cs_ff, other_ff):
    return VDD * (1 + cc0_ff / (cc0_ff + cs_ff + other_ff))


@dataclass(frozen=True)
class Boost:
    divider_v: float
    drawn_divider_v: float
    clamp_v: float

    @property
    def headroom_mv(self):
        """The divider over MC's clamp."""
        return 1000 * (self.divider_v - self.clamp_v)


def boost(corner, temperature, gap=None, loads=None):
    """Divider level with and without the two estimates, against MC's clamp."""
    gap = gap or threshold_gap(corner, temperature)
    loads = loads or vddh_loads(corner, temperature, gap.clamp_v)
    return Boost(divider_v=divider_level(loads.boosted_ff, loads.cs_ff, loads.vddh_ff),
                 drawn_divider_v=divider_level(loads.boosted_ff, loads.cs_ff, loads.devices_ff + loads.wiring_ff),
                 clamp_v=gap.clamp_v)


def detector_text(netlist=SCHEMATIC, extra_ff=0.0, coupling=0.0):
    """The detector subcircuit, with a capacitor of extra_ff from VDDH to VSS and one of coupling from
    VDDH to BOOST added inside it if asked."""
    path = Path(netlist)
    if not path.is_file():
        raise SizingError(f"schematic {path} is missing")
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt detector ")]
    ends = [index for index, line in enumerate(lines)
            if starts and index > starts[0] and line.strip().lower().startswith(".ends")]
    if not ends:
        raise SizingError(f"{path} has no subcircuit detector")
    if coupling > 0:
        lines.insert(ends[0], f"CCOUPLING VDDH BOOST {coupling:.4f}f")
    if extra_ff > 0:
        lines.insert(ends[0], f"CESTIMATE VDDH VSS {extra_ff:.4f}f")
    return "\n".join(lines)


@dataclass(frozen=True)
class Transient:
    peak_v: float
    settle_v: float


def boost_transient(corner, temperature, extra_ff=0.0, netlist=SCHEMATIC, coupling=0.0):
    """VDDH peak and level SETTLE_NS after ODEN starts to rise, XL and XR at VDD and SEL low."""
    oden_end = ODEN_START_NS + ODEN_EDGE_NS
    settle_at = ODEN_START_NS + SETTLE_NS
    deck = "\n".join([
        header(f"detector boost {corner} {temperature} C, {extra_ff:.2f} fF added", corner, temperature),
        detector_text(netlist, extra_ff, coupling),
        f"vdd vdd 0 {VDD}",
        f"voden oden 0 pwl(0 0 {ODEN_START_NS}n 0 {oden_end}n {VDD})",
        "xdet vdd vdd oden 0 negen_b vdd 0 detector",
        ".control",
        f"tran 1p {settle_at + 0.1:.3f}n",
        "let vddh = v(xdet.vddh)",
        "let start_v = vddh[0]",
        "let peak_v = vecmax(vddh)",
        f"meas tran level find v(xdet.vddh) at={settle_at:.3f}n",
        "let settle_v = level",
        'echo "start_v = $&start_v"',
        'echo "peak_v = $&peak_v"',
        'echo "settle_v = $&settle_v"',
        ".endc",
        ".end",
    ])
    values = spice.run(deck, figures=("start_v", "peak_v", "settle_v"))
    if abs(values["start_v"] - VDD) > 0.01:
        raise SizingError(f"{corner} {temperature} C: VDDH starts at {values['start_v']:.3f} V, "
                          f"so MH does not hold it at VDD before ODEN")
    return Transient(values["peak_v"], values["settle_v"])


def vddh_peak_limit(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"limits file {path} is missing")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"limits file {path} does not parse: {error}") from None
    rows = [row for row in limits.get("spec", []) if row.get("name") == "vddh_peak"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise SizingError(f"{path} has no single vddh_peak row with a max")
    return float(rows[0]["max"])


@dataclass(frozen=True)
class Row:
    gap: Gap
    loads: Loads
    boost: Boost
    drawn: Transient
    estimated: Transient

    @property
    def corner(self):
        return self.gap.corner

    @property
    def temperature(self):
        return self.gap.temperature

    @property
    def clamp_share(self):
        """MC's share of what bleeds VDDH at the schematic's level 1 ns after ODEN, before the window."""
        return self.gap.clamp_share(self.drawn.settle_v)

    def findings(self, limit):
        found = []
        if self.gap.gap_mv < GAP_FLOOR_MV:
            found.append(f"threshold gap under {GAP_FLOOR_MV} mV")
        if self.gap.hold_margin_mv < GAP_FLOOR_MV:
            found.append(f"MH within {GAP_FLOOR_MV} mV of MC's clamp")
        difference = self.gap.architecture_difference_mv
        if difference is None or abs(difference) > ARCHITECTURE_TOLERANCE_MV:
            found.append("gap off the architecture's table")
        if self.boost.headroom_mv <= 0:
            found.append("divider under MC's clamp")
        if max(self.drawn.peak_v, self.estimated.peak_v) > limit:
            found.append("VDDH peak above the vddh_peak limit")
        return found


def size_condition(corner, temperature):
    gap = threshold_gap(corner, temperature)
    loads = vddh_loads(corner, temperature, gap.clamp_v)
    return Row(gap, loads, boost(corner, temperature, gap, loads),
               boost_transient(corner, temperature, loads.wiring_ff, coupling=loads.coupling_ff),
               boost_transient(corner, temperature, loads.estimates_ff, coupling=loads.coupling_ff))


def sizing_table(corners=CORNERS, temperatures=TEMPERATURES, workers=WORKERS):
    points = [(corner, temperature) for corner in corners for temperature in temperatures]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda point: size_condition(*point), points))


def unit_choices(rows):
    """Smallest headroom in mV and where it falls, for each allowed pair of CC0 and CS units."""
    choices = {}
    for cc0 in CC0_CHOICES:
        for cs in CS_CHOICES:
            worst = None
            for row in rows:
                loads = row.loads.with_units(cc0, cs)
                headroom = 1000 * (divider_level(loads.boosted_ff, loads.cs_ff, loads.vddh_ff) - row.gap.clamp_v)
                if worst is None or headroom < worst[0]:
                    worst = (headroom, row.corner, row.temperature)
            choices[cc0, cs] = worst
    return choices


def well_budget_ff(rows, cc0_units=CC0_UNITS, cs_units=CS_UNITS):
    """Largest well capacitance that keeps the divider at or above the clamp at every row."""
    budget = math.inf
    for row in rows:
        loads = row.loads.with_units(cc0_units, cs_units)
        lift = row.gap.clamp_v / VDD - 1
        if lift <= 0:
            continue
        others = loads.vddh_ff - loads.well_ff
        budget = min(budget, loads.boosted_ff / lift - loads.boosted_ff - loads.cs_ff - others)
    return budget


COLUMNS = [
    ("temp_c", "{}", lambda row: row.temperature),
    ("mh_mv", "{:.1f}", lambda row: row.gap.hold_mv),
    ("mpd_mv", "{:.1f}", lambda row: row.gap.sense_mv),
    ("mc_mv", "{:.1f}", lambda row: row.gap.clamp_mv),
    ("gap_mv", "{:.1f}", lambda row: row.gap.gap_mv),
    ("table_mv", "{}", lambda row: row.gap.architecture_mv),
    ("diff_mv", "{:+.1f}", lambda row: row.gap.architecture_difference_mv),
    ("mh_over_mc_mv", "{:.1f}", lambda row: row.gap.hold_margin_mv),
    ("mpd_less_mc_mv", "{:+.1f}", lambda row: row.gap.sense_offset_mv),
    ("unit_ff", "{:.3f}", lambda row: row.loads.unit_ff),
    ("cc0_ff", "{:.2f}", lambda row: row.loads.cc0_ff),
    ("cs_ff", "{:.2f}", lambda row: row.loads.cs_ff),
    ("pair_ff", "{:.2f}", lambda row: row.loads.pair_ff),
    ("mh_ff", "{:.2f}", lambda row: row.loads.hold_ff),
    ("mh_gate_ff", "{:.2f}", lambda row: row.loads.hold_gate_ff),
    ("mp2_ff", "{:.2f}", lambda row: row.loads.feedback_ff),
    ("mr_ff", "{:.2f}", lambda row: row.loads.restore_ff),
    ("mc_ff", "{:.2f}", lambda row: row.loads.clamp_ff),
    ("well_ff", "{:.2f}", lambda row: row.loads.well_ff),
    ("wire_ff", "{:.2f}", lambda row: row.loads.wiring_ff),
    ("c_vddh_ff", "{:.2f}", lambda row: row.loads.vddh_ff),
    ("divider_v", "{:.3f}", lambda row: row.boost.divider_v),
    ("mpd_clamp_v", "{:.3f}", lambda row: row.gap.sense_v),
    ("mc_clamp_v", "{:.3f}", lambda row: row.boost.clamp_v),
    ("headroom_mv", "{:.0f}", lambda row: row.boost.headroom_mv),
    ("drawn_div_v", "{:.3f}", lambda row: row.boost.drawn_divider_v),
    ("peak_v", "{:.3f}", lambda row: row.drawn.peak_v),
    ("level_1ns_v", "{:.3f}", lambda row: row.drawn.settle_v),
    ("mc_share", "{:.2f}", lambda row: row.clamp_share),
    ("est_peak_v", "{:.3f}", lambda row: row.estimated.peak_v),
    ("est_1ns_v", "{:.3f}", lambda row: row.estimated.settle_v),
]


def format_table(rows, limit):
    cells = [[name for name, _, _ in COLUMNS]]
    cells += [[form.format(getter(row)) for _, form, getter in COLUMNS] for row in rows]
    widths = [max(len(line[index]) for line in cells) for index in range(len(COLUMNS))]
    lines = []
    for number, line in enumerate(cells):
        text = "  ".join(cell.rjust(width) for cell, width in zip(line, widths))
        findings = ", ".join(rows[number - 1].findings(limit)) if number else ""
        lines.append(f"{text}  {findings}" if findings else text)
    return "\n".join(lines)


def read_schematic(path=SCHEMATIC, cell="detector"):
    """Nodes, model, width and length in um of each instance of cell in a SPICE netlist."""
    instances = {}
    try:
        for instance in netlist.read(path).subcircuit(cell).instances:
            if not instance.is_call:
                raise SizingError(f"{instance.where}: cannot read the line of {instance.name}, "
                                  f"which is not an X instance")
            if (len(instance.nodes) not in (2, 4) or "w" not in instance.parameters
                    or "l" not in instance.parameters):
                raise SizingError(f"{instance.where}: cannot read the device line of {instance.name}")
            instances[instance.name.upper()] = (tuple(node.upper() for node in instance.nodes), instance.model,
                                                instance.length_um("w"), instance.length_um("l"))
    except netlist.NetlistError as error:
        raise SizingError(str(error)) from None
    return instances


def schematic_mismatches(path=SCHEMATIC):
    """Differences between the sizes and unit counts here and the detector schematic at path."""
    instances = read_schematic(path)
    found = []

    def check(name, device):
        drawn = instances.get(name)
        if drawn is None:
            found.append(f"{name} is missing from the schematic")
        elif (drawn[1] != device.model or not math.isclose(drawn[2], device.width, abs_tol=1e-6)
              or not math.isclose(drawn[3], device.length, abs_tol=1e-6)):
            found.append(f"{name} is {drawn[1]} {drawn[2]}/{drawn[3]} in the schematic and "
                         f"{device.model} {device.width}/{device.length} here")

    holds = sorted(name for name in instances if name.startswith("XMH"))
    if len(holds) != HOLD_STACK:
        found.append(f"the schematic has {len(holds)} MH devices, not {HOLD_STACK}")
    for name in holds:
        check(name, HOLD)
    for name in ("XMPDL", "XMPDR"):
        check(name, SENSE)
    check("XMP2", FEEDBACK)
    check("XMR", RESTORE)
    check("XRDP", RESTORE_DRIVER)
    check("XMC", CLAMP)
    clamp = instances.get("XMC")
    if clamp is not None and clamp[0] != CLAMP_NODES:
        found.append(f"XMC runs between {' '.join(clamp[0])} in the schematic, not {' '.join(CLAMP_NODES)}")

    units = {"BOOST": 0, "VSS": 0}
    for name, (nodes, model, width, length) in instances.items():
        if model != "cap_cmim":
            continue
        if not (math.isclose(width, UNIT_WIDTH, abs_tol=1e-6) and math.isclose(length, UNIT_LENGTH, abs_tol=1e-6)):
            found.append(f"{name} is {width}/{length}, not a {UNIT_WIDTH}/{UNIT_LENGTH} unit")
        if nodes[0] != "VDDH" or nodes[1] not in units:
            found.append(f"{name} runs from {nodes[0]} to {nodes[1]}, neither CC0 nor CS")
            continue
        units[nodes[1]] += 1
    if units["BOOST"] != CC0_UNITS:
        found.append(f"CC0 is {units['BOOST']} units in the schematic and {CC0_UNITS} here")
    if units["VSS"] != CS_UNITS:
        found.append(f"CS is {units['VSS']} units in the schematic and {CS_UNITS} here")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.sizing.detector",
                                     description="threshold gap and boost of the detector's VDDH")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    try:
        mismatches = schematic_mismatches()
        limit = vddh_peak_limit()
        rows = sizing_table(workers=arguments.workers)
    except (spice.SpiceError, SizingError, ValueError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    well = drawn_well()
    print(f"detector MH {HOLD_STACK} x {HOLD.width}/{HOLD.length}, MPD {SENSE.width}/{SENSE.length}, "
          f"MP2 {FEEDBACK.width}/{FEEDBACK.length}, MC {CLAMP.width}/{CLAMP.length} um, "
          f"CC0 {CC0_UNITS} and CS {CS_UNITS} units of "
          f"{UNIT_WIDTH}/{UNIT_LENGTH} um, VDD {VDD} V, thresholds at {TARGET_CURRENT * 1e9:.0f} nA")
    print(f"drawn, estimated junction: VDDH well {well.area_um2:.1f} um2 with {well.perimeter_um:.1f} um of edge "
          f"at {drawn.WELL_BOTTOM_FF_PER_UM2} fF/um2 and {drawn.WELL_EDGE_FF_PER_UM} fF/um, {well_ff():.2f} fF")
    print(f"drawn, extracted: VDDH wiring {wiring_ff():.2f} fF to other nets and {coupling_ff():.2f} fF to BOOST, "
          f"from {drawn.EXTRACTED.relative_to(ROOT)}")
    print(f"vddh_peak limit {limit} V from {LIMITS.relative_to(ROOT)}; peak and level_1ns from the "
          f"schematic with the drawn wiring and without the well, as the vddh_peak runs, est_ columns with "
          f"the well as well; mc_share is MC's part of "
          f"the DC current that MC and the pair draw at level_1ns")
    for corner in CORNERS:
        chosen = [row for row in rows if row.corner == corner]
        print()
        print(f"{corner}: made by python -m nemprim.sizing.detector on {started}, ngspice with mos_{corner} "
              f"and cap_typ, DC sweep of VDDH, {RAMP_PS} ps charge ramp to MC's clamp, "
              f"{SETTLE_NS} ns transient of {SCHEMATIC.relative_to(ROOT)}")
        print(format_table(chosen, limit))

    differences = [abs(row.gap.architecture_difference_mv) for row in rows
                   if row.gap.architecture_difference_mv is not None]
    smallest = min(rows, key=lambda row: row.boost.headroom_mv)
    print()
    print(f"smallest gap {min(row.gap.gap_mv for row in rows):.1f} mV, largest difference from the "
          f"architecture's table {max(differences):.1f} mV")
    print(f"smallest margin of MH over MC's clamp {min(row.gap.hold_margin_mv for row in rows):.1f} mV")
    offsets = [row.gap.sense_offset_mv for row in rows]
    shares = [row.clamp_share for row in rows]
    print(f"one MPD reaches {TARGET_CURRENT * 1e9:.0f} nA {min(offsets):+.1f} to {max(offsets):+.1f} mV from MC; "
          f"MC carries {min(shares):.2f} to {max(shares):.2f} of the bleed at the 1 ns level while MN0 "
          f"holds the pair's drains")
    print(f"smallest headroom {smallest.boost.headroom_mv:.0f} mV at {smallest.corner} "
          f"{smallest.temperature} C with CC0 {CC0_UNITS} and CS {CS_UNITS} units")
    print(f"highest divider {max(row.boost.divider_v for row in rows):.3f} V with the well and "
          f"{max(row.boost.drawn_divider_v for row in rows):.3f} V without the well, against the {limit} V vddh_peak limit")
    for label, figures in (
        ("peak less divider without the well",
         [row.drawn.peak_v - row.boost.drawn_divider_v for row in rows]),
        ("peak with the well less divider", [row.estimated.peak_v - row.boost.divider_v for row in rows]),
        ("level without the well 1 ns after ODEN less clamp", [row.drawn.settle_v - row.boost.clamp_v for row in rows]),
        ("level with the well 1 ns after ODEN less clamp",
         [row.estimated.settle_v - row.boost.clamp_v for row in rows]),
    ):
        print(f"{label}: {1000 * min(figures):+.0f} to {1000 * max(figures):+.0f} mV")
    print(f"the divider stays at or above MC's clamp everywhere with a VDDH well of up to "
          f"{well_budget_ff(rows):.2f} fF, against the drawn well's {well_ff():.2f} fF")
    for (cc0, cs), (headroom, corner, temperature) in unit_choices(rows).items():
        print(f"CC0 {cc0} over CS {cs} units: smallest headroom {headroom:.0f} mV at {corner} {temperature} C")

    failed = mismatches + [f"{row.corner} {row.temperature} C: {finding}"
                           for row in rows for finding in row.findings(limit)]
    for problem in failed:
        print(f"problem: {problem}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
