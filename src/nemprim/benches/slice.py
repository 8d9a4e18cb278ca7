"""The slice under test in one ngspice instance, for the write benches of signoff's spec check.

signoff sets SIGNOFF_HEADER (models, seed, temperature, vdd), SIGNOFF_NETLIST (nbl_slice and its
leaves, schematic or extracted) and SIGNOFF_DIR. A run loads the circuit once and changes its sources
and the stressed pass gate's delvto with alter between analyses. Every analysis starts from the
operating point of the idle slice. The kit draws each device's mismatch in netlist order, so a seed
draws the same sample only from a netlist with the same devices in the same order.

The slice's inputs are driven through two kit inverters each, of the strength of a real row or
control driver. The word line drivers' last stage runs from the word line supply, which sets the word
line level. Ideal sources appear only at the drivers' inputs, at the hold and force switches below,
and as the supply.

The three half-selected cells of word line 0 are forced like the written column, so that a write
chooses what they discharge. With "discharging" they all hold the written cell's old value, which
discharges the line facing the floating one: BLB1 for data 0, and for data 1 BL3 of the slice to the
left, which the bench stands in for with the slice's own BL3. With "holding" they all hold the new
value and that line stays at its precharge level. Without a choice they keep the checkerboard.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy

from .. import blocks, netlist
from ..measure import energy, waveform
from . import loads as attached
from ..measure import write as measure
from ..ngspice import Session
from ..sizing.timing import EDGE, TIMING
from ..spice import SpiceError

VWL_DROP = 0.060
# A 100 ps step moved write times by 4 % against a 20 ps run and flipped a failing write of a
# mismatch sample, so every run keeps the 50 ps of the earlier benches.
MAXIMUM_STEP_PS = 50
SWEEP_LOW = 0.45
RAMP_START_NS = 1.0
RAMP_RATE = 0.009
DEPARTURE = 0.2
# integration method and largest step of the ramp, tried in turn
RAMP_SETTINGS = (("gear", 0.5), ("trap", 0.2), ("gear", 0.1))
# integration methods of a write, tried in turn while a write loses its timestep before it is decided
WRITE_METHODS = ("trap", "gear")
RSHUNT = "1e12"
FALLBACK_RSHUNT = "1e9"
OPERATING_POINT = r"operating point could not be simulated"
STOPPED_AT_START = "fewer than two time points"
# what ngspice prints when a run loses its timestep; it prints the same after a stop condition has
# ended a run, where the run up to the stop is intact
LOST_STEP = (r"timestep too small", r"too many iterations without convergence", r"simulation\(s\) aborted")
# what ngspice prints when a stop condition ends a run
STOPPED = (r"pause requested", r"simulation interrupted")
# A detector run may stop once the cell has flipped for good this long after SEL closed, when no
# detection can begin any more. An assist still running then cannot undo the settled flip.
SETTLED_NS = 0.5

# nets read from the slice; the bench finds each by its name wherever it sits in the hierarchy
PROBES = {"bl": "bl0", "blb": "blb0", "xl": "xl", "xr": "xr", "nvss": "nvss", "negen": "negen_b",
          "vddh": "vddh"}
# the always-on variant has a trigger in place of the detector, and no VDDH
ALWAYS_PROBES = {name: label for name, label in PROBES.items() if name != "vddh"}

DRIVER = """.subckt bench_driver in out supply vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn1 mid in vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2 out mid supply supply sg13_lv_pmos w=2.0u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=1.0u l=0.13u
.ends bench_driver
"""

CONTROLS = ("PCH_B", "COL0", "COL1", "COL2", "COL3", "WREN", "D", "ODEN", "SEL", "SAE")
NEIGHBOURS = ("discharging", "holding")
# the well's capacitor in a run without it, too small to load VDDH
DETACHED_F = 1e-24

# a switch that is closed for the operating point and opens with the precharge release
SWITCH = ".model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13"
# the run starts this long before the precharge release, from the operating point of the idle slice
LEAD_NS = 0.1
SUPPLY_CURRENT = "vvdd_slice#branch"
# the idle slice's run, the stretch at its end that the current is averaged over, and how far the
# current may move over that stretch
IDLE_NS = 5.0
IDLE_MEAN_NS = 1.0
IDLE_STEP_PS = 100
IDLE_SETTLED = 0.01
# the two lines that signoff heads a bench's netlist with, the second naming the cell and how it was made
NETLIST_TITLE = re.compile(r"\* The cells of bench \S+")
NETLIST_KINDS = {"extracted": re.compile(r"\* \S+, extracted by \S.*"), "schematic": re.compile(r"\* \S+")}


class BenchError(RuntimeError):
    """A bench run that cannot give a value."""


def environment():
    """The files and folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; this bench runs under signoff's spec check")
    header, netlist_path, folder = (Path(os.environ[name]) for name in names[:3])
    for path in (header, netlist_path):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return header, netlist_path, folder, float(os.environ["SIGNOFF_VDD"])


def netlist_kind(path):
    """Whether signoff gave a bench the schematic or an extracted netlist, from the netlist's first lines."""
    lines = Path(path).read_text().splitlines()[:2]
    if len(lines) == 2 and NETLIST_TITLE.fullmatch(lines[0].strip()):
        for kind, pattern in NETLIST_KINDS.items():
            if pattern.fullmatch(lines[1].strip()):
                return kind
    raise BenchError(f"{path} does not say whether it is a schematic or an extracted netlist")


def print_figures(bench, figures):
    """Print each figure as name = value and return 0, or return 1 and print none when one has no value."""
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"{bench} bench: {name} has no value", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def pulse_points(high, spans):
    """PWL points in ns that are high during each (on, off) span and low between, edges of EDGE."""
    points = [(0.0, 0.0)]
    for on, off in spans:
        points += [(on, 0.0), (on + EDGE, high), (off, high), (off + EDGE, 0.0)]
    return points


def pwl_text(points):
    """The (time in ns, level) points as the value list of a PWL source."""
    return " ".join(f"{time:.6g}n {level:.6g}" for time, level in points)


def driven_bitline(data):
    """The bit line that the write driver pulls low."""
    return "xs.blb0" if data == 1 else "xs.bl0"


class Layout:
    """Where the bench's nets and the stressed device sit in the slice's netlist, found by connectivity."""

    def __init__(self, path, cell="nbl_slice", probes=PROBES, kept=None):
        try:
            devices = netlist.flatten(netlist.read(path), cell, instance="xs")
        except netlist.NetlistError as error:
            raise BenchError(str(error)) from None
        self.devices = devices
        nets = sorted({net for device in devices for net in device.nodes})
        self.probes = {name: self._net(nets, label) for name, label in probes.items()}
        self.latch = (self._net(nets, "dout"), self._net(nets, "dout_b"))
        self.cells = {}
        every = [(row, col) for row in range(blocks.ROWS) for col in range(blocks.COLUMNS)]
        for row, col in (every if kept is None else kept):
            self.cells[row, col] = tuple(self._storage(f"WL{row}", f"xs.{side}{col}") for side in ("bl", "blb"))
        self.pass_gates = {data: self._gate("WL0", driven_bitline(data)) for data in (0, 1)}

    def _net(self, nets, label):
        """The shallowest net named label, so that a labelled top-level net wins over a leaf's port."""
        found = [net for net in nets if net.rsplit(".", 1)[-1].lower() == label]
        if not found:
            raise BenchError(f"the slice's netlist has no net {label}")
        depth = min(net.count(".") for net in found)
        shallowest = [net for net in found if net.count(".") == depth]
        if len(shallowest) > 1:
            raise BenchError(f"the net {label} is ambiguous in the slice's netlist: {', '.join(shallowest)}")
        return shallowest[0]

    def _gate(self, gate, bitline):
        try:
            return netlist.pass_gate(self.devices, gate, bitline)
        except netlist.NetlistError as error:
            raise BenchError(str(error)) from None

    def _storage(self, gate, bitline):
        return self._gate(gate, bitline)[1]


class Slice:
    """The slice, or with always=True its always-on variant, with its drivers in one ngspice instance.

    With forced=False no switch holds the written column, and every cell starts in the checkerboard,
    for the idle slice.
    """

    def __init__(self, header, netlist_path, folder, vdd, timing=TIMING, always=False, forced=True, cut=None,
                 loads=attached.NONE):
        self.header = Path(header)
        self.netlist = Path(netlist_path)
        self.folder = Path(folder)
        self.vdd = vdd
        self.timing = timing
        self.cell = "nbl_slice_always" if always else "nbl_slice"
        self.probes = ALWAYS_PROBES if always else PROBES
        self.forced = forced
        # the cut of nemprim.benches.reduced, whose kept cells and held nets the bench needs
        self.cut = cut
        self.loads = loads
        if loads.vddh_ff and always:
            raise BenchError("the always-on variant has no VDDH to load")
        self.trips = {}
        self.writes = {}
        self.restarted = 0
        self.session = None
        self.layout = None
        self.base_delvto = {}

    @property
    def vwl(self):
        return round(self.vdd - VWL_DROP, 6)

    @property
    def runs(self):
        return self.session.analyses if self.session else 0

    def at(self, time):
        """A time of the write cycle on the run's time axis, which starts LEAD_NS before the precharge release."""
        return round(time - self.timing.precharge_off + LEAD_NS, 6)

    def window(self):
        t = self.timing
        return measure.Window(*(self.at(time) for time in (t.wordline_on, t.wordline_off, t.select_on,
                                                           t.select_off, t.controls_off, t.boost_on)))

    def open(self):
        """Load the drivers, the slice and the bench's switches once."""
        if self.session is not None:
            return
        self.layout = Layout(self.netlist, self.cell, self.probes, self.cut.kept if self.cut else None)
        try:
            self.session = Session(self.folder / "session")
            self.session.load(self.deck())
            self.session.command("save time " + " ".join(self._signals().values()))
            for data, (device, _) in self.layout.pass_gates.items():
                self.base_delvto[data] = self.session.value(netlist.alter_path(device, "delvto"))
        except SpiceError as error:
            raise BenchError(str(error)) from None

    def _signals(self):
        names = {"q": self.layout.cells[0, 0][0]}
        names.update(self.layout.probes)
        return names

    def deck(self):
        """The drivers and the slice, in the order of the earlier decks, then the bench's switches."""
        vdd = self.vdd
        # the slice has a supply of its own, so that its current is read apart from the drivers'
        lines = ["slice write bench", f".include {self.header}", f".include {self.netlist}", DRIVER,
                 f"vvdd vdd 0 {vdd}", f"vvdd_slice vdd_slice 0 {vdd}", "vvss vss 0 0",
                 f"vwlsup wlsup 0 pwl{self._level(self.vwl)}"]
        for row in range(blocks.ROWS):
            lines.append(f"vin_wl{row} in_wl{row} 0 pwl{self._level(0)}")
            lines.append(f"xdrv_wl{row} in_wl{row} WL{row} wlsup vdd vss bench_driver")
        for name in CONTROLS:
            node = f"in_{name.lower()}"
            held = name in ("D", "COL1", "COL2", "COL3", "SAE")
            lines.append(f"vin_{name.lower()} {node} 0 0" if held else f"vin_{name.lower()} {node} 0 pwl{self._level(0)}")
            lines.append(f"xdrv_{name.lower()} {node} {name} vdd vdd vss bench_driver")
        ports = ["vdd_slice" if port == "VDD" else port for port in blocks.slice_ports()]
        lines.append("xs " + " ".join(ports) + f" {self.cell}")
        if self.loads.vddh_ff:
            lines += self.loads.well_lines(self.layout.probes["vddh"])
        lines += self.loads.coupling_lines(["xs."], wrap=True)
        # storage nets of the cut-down cells, at the level that their inverters would hold
        for index, (net, level) in enumerate(sorted(self.cut.held.items()) if self.cut else ()):
            lines.append(f"vcut{index} {net} 0 {level}")
        if not self.forced:
            lines.append(".ic " + " ".join(f"v({q})={level} v({qb})={vdd - level}"
                                           for (q, qb), level in self.pattern().items()) + " " + self.latch_state())
            lines.append(".options klu noopiter")
            lines.append(".end")
            return "\n".join(lines) + "\n"

        # The written column starts in the state of each data value, forced while the operating point
        # is found. ngspice names an inner net of a subcircuit by its flattened path, and a top-level
        # element that names the path joins that net, which is how the switches reach the cells.
        release = self.at(self.timing.precharge_off)
        lines += [SWITCH, f"vforce force 0 pwl(0 1 {release}n 1 {release + EDGE}n 0)", "vforce_q force_q 0 0",
                  "vforce_qb force_qb 0 0"]
        for row in range(blocks.ROWS):
            q, qb = self.layout.cells[row, 0]
            lines.append(f"sforce_q{row} {q} force_q force 0 bench_switch")
            lines.append(f"sforce_qb{row} {qb} force_qb force 0 bench_switch")
        for col in range(1, blocks.COLUMNS):
            q, qb = self.layout.cells[0, col]
            level = self.vdd * (col % 2)
            lines += [f"vhalf_q{col} half_q{col} 0 {level}", f"vhalf_qb{col} half_qb{col} 0 {vdd - level}",
                      f"shalf_q{col} {q} half_q{col} force 0 bench_switch",
                      f"shalf_qb{col} {qb} half_qb{col} force 0 bench_switch"]

        # the floating bit line held at VDD for the static trip
        lines += [f"vhold hold 0 {vdd}", f"vhold_bl hold_bl 0 pwl{self._level(0)}",
                  f"vhold_blb hold_blb 0 pwl{self._level(0)}",
                  f"shold_bl {self.layout.probes['bl']} hold hold_bl 0 bench_switch",
                  f"shold_blb {self.layout.probes['blb']} hold hold_blb 0 bench_switch"]

        forced = {self.layout.cells[row, 0] for row in range(blocks.ROWS)}
        forced |= {self.layout.cells[0, col] for col in range(1, blocks.COLUMNS)}
        background = [f"v({q})={level} v({qb})={vdd - level}" for (q, qb), level in self.pattern().items()
                      if (q, qb) not in forced]
        lines.append(".ic " + " ".join(background) + " " + self.latch_state())
        lines.append(f".options klu noopiter rshunt={RSHUNT}")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def latch_state(self):
        """DOUT low at the start. The sense amplifier's output latch holds its state while SAE is low,
        and an operating point leaves it at its metastable point, where it draws a crowbar current
        until it falls out, several ns into the run."""
        dout, dout_b = self.layout.latch
        return f"v({dout})=0 v({dout_b})={self.vdd}"

    def pattern(self):
        """The checkerboard of the stored nodes, q's level by (q, qb)."""
        return {nodes: self.vdd * ((row + col) % 2) for (row, col), nodes in self.layout.cells.items()}

    def _pulse(self, on, off):
        high = self.vdd
        on, off = self.at(on), self.at(off)
        return f"( 0 0 {on}n 0 {on + EDGE}n {high} {off}n {high} {off + EDGE}n 0 )"

    def _level(self, value):
        return f"( 0 {value} 1u {value} )"

    def neighbour(self, data, neighbours, col):
        """The level that the half-selected cell (0, col) holds on q."""
        if neighbours is None:
            return self.vdd * (col % 2)
        if neighbours == "discharging":
            return self.vdd * (1 - data)
        if neighbours == "holding":
            return self.vdd * data
        raise BenchError(f"neighbours: {neighbours!r} is none of {', '.join(NEIGHBOURS)}")

    def _sources(self, data, wordline, mode, ramp=None, neighbours=None):
        """Every alterable source for one analysis, so that no setting carries over from the last."""
        t = self.timing
        vdd = self.vdd
        detecting = mode == "detector"
        old = vdd * (1 - data)
        settings = {
            "vin_d": f"dc = {data * vdd}",
            "vforce_q": f"dc = {old}",
            "vforce_qb": f"dc = {vdd - old}",
        }
        for col in range(1, blocks.COLUMNS):
            level = self.neighbour(data, neighbours, col)
            settings[f"vhalf_q{col}"] = f"dc = {level}"
            settings[f"vhalf_qb{col}"] = f"dc = {vdd - level}"
        if ramp is None:
            settings["@vwlsup[pwl]"] = self._level(wordline)
            settings["@vin_wl0[pwl]"] = self._pulse(t.wordline_on, t.wordline_off)
            settings["@vin_pch_b[pwl]"] = self._pulse(t.precharge_off, t.precharge_on)
            settings["@vin_col0[pwl]"] = self._pulse(t.precharge_off, t.controls_off)
            settings["@vin_wren[pwl]"] = self._pulse(t.precharge_off, t.controls_off)
            settings["@vin_oden[pwl]"] = self._pulse(t.boost_on, t.controls_off) if detecting else self._level(0)
            settings["@vin_sel[pwl]"] = self._pulse(t.select_on, t.select_off) if detecting else self._level(0)
            settings["@vhold_bl[pwl]"] = self._level(0)
            settings["@vhold_blb[pwl]"] = self._level(0)
        else:
            start, stop, low, high = ramp
            settings["@vwlsup[pwl]"] = f"( 0 {low} {start}n {low} {stop}n {high} )"
            for source in ("vin_wl0", "vin_pch_b", "vin_col0", "vin_wren"):
                settings[f"@{source}[pwl]"] = self._level(vdd)
            settings["@vin_oden[pwl]"] = self._level(0)
            settings["@vin_sel[pwl]"] = self._level(0)
            settings["@vhold_bl[pwl]"] = self._level(vdd if data == 1 else 0)
            settings["@vhold_blb[pwl]"] = self._level(vdd if data == 0 else 0)
        return settings

    def alter(self, settings):
        """Set sources: a PWL source by its @name[pwl] vector, any other by its dc = value."""
        for target, value in settings.items():
            if target.startswith("@"):
                self.session.command(f"alter {target} = [{value.strip('()')}]")
            else:
                self.session.command(f"alter {target} {value}")

    def _apply(self, data, wordline, mode, stress, ramp=None, neighbours=None, well=True):
        self.open()
        self.alter(self._sources(data, wordline, mode, ramp, neighbours))
        for side, (device, _) in self.layout.pass_gates.items():
            rise = stress if side == data else 0.0
            self.session.command(f"alter {netlist.alter_path(device, 'delvto')} = {self.base_delvto[side] + rise}")
        if self.loads.vddh_ff:
            farads = max(self.loads.well_ff, attached.DETACHED_FF) * 1e-15 if well else DETACHED_F
            self.session.command(f"alter cload_well = {farads:.6g}")
        # delete clears the save list with the last run's stop condition, so the list is given again
        self.session.command("delete all")
        self.session.command("save time " + " ".join(self._signals().values()))

    def transient(self, data, wordline, mode="unassisted", stress=0.0, until="flip", neighbours=None, well=True):
        """One write, as _transient runs it. In a long session ngspice now and then ends a run at its
        first time point on the stop condition that ends a write once the cell has flipped, and the same
        write in a new session runs through. Such a write is run again to the end of the cycle, without
        the stop, which leaves its outcome as it was."""
        try:
            return self._transient(data, wordline, mode, stress, until, neighbours, well)
        except BenchError as error:
            if until != "flip" or STOPPED_AT_START not in str(error):
                raise
            self.restarted += 1
            return self._transient(data, wordline, mode, stress, "cycle", neighbours, well)

    def _transient(self, data, wordline, mode="unassisted", stress=0.0, until="flip", neighbours=None, well=True):
        """One write of data at the word line level, without assist or with the detector working.

        With until="flip" the run stops once the cell has flipped for good and, with the detector
        working, SEL has been closed for SETTLED_NS. With until="cycle" it runs to the fall of the
        controls, for figures that need the whole cycle. neighbours sets the half-selected cells of
        word line 0, and well=False leaves the VDDH well's load out of a run that has one.
        """
        if mode not in ("unassisted", "detector"):
            raise BenchError(f"mode: {mode!r} is neither 'unassisted' nor 'detector'")
        if until not in ("flip", "cycle"):
            raise BenchError(f"until: {until!r} is neither 'flip' nor 'cycle'")
        self.neighbour(data, neighbours, 1)
        key = (data, round(wordline, 6), mode, round(stress, 6), until, neighbours, bool(well and self.loads.well_ff))
        if key in self.writes:
            return self.writes[key]
        self._apply(data, wordline, mode, stress, neighbours=neighbours, well=well)
        t = self.timing
        q = self._signals()["q"]
        halt = None
        if until == "flip":
            decisive = measure.DECISIVE * self.vdd
            condition = f"{q} < {decisive}" if data == 0 else f"{q} > {self.vdd - decisive}"
            after = t.select_off + SETTLED_NS if mode == "detector" else t.wordline_on
            halt = f"stop when time > {self.at(after)}n when {condition}"
        stop = self.at(t.controls_off + EDGE if mode == "detector" else t.wordline_off + EDGE)
        title = f"write {data} at {wordline:.4f} V, {mode}, pass gate {stress:+.4f} V"
        if neighbours is not None:
            title += f", neighbours {neighbours}"
        if self.loads.well_ff and not well:
            title += ", without the well"
        waves = self._write_run(title, f"tran {MAXIMUM_STEP_PS / 2}p {stop}n 0 {MAXIMUM_STEP_PS}p", halt)
        write = measure.judge(waves, data, self.window(), self.vdd)
        self.writes[key] = write
        return write

    def _write_run(self, title, analysis, halt):
        """The waveforms of a write, run again with the next of WRITE_METHODS while ngspice loses its
        timestep before the stop condition or before it has two time points."""
        for index, method in enumerate(WRITE_METHODS):
            if index:
                self.session.command("delete all")
                self.session.command("save time " + " ".join(self._signals().values()))
                self.session.command(f"option method={method}")
            if halt:
                self.session.command(halt)
            try:
                waves, stopped, lost = self._run(title, analysis, short=True)
            finally:
                if index:
                    self.session.command(f"option method={WRITE_METHODS[0]}")
            if waves is not None and not (lost and not stopped):
                return waves
        raise BenchError(f"{title}: ngspice lost its timestep with each integration method, "
                         f"{', '.join(WRITE_METHODS)}")

    def static_trip(self, data, stress=0.0):
        """The lowest word line level at which the cell flips in DC with the write path, or None.

        The floating bit line is held at VDD, as it is for the short time of a write.
        """
        key = (data, round(stress, 6))
        if key not in self.trips:
            self.trips[key] = self._static_trip(data, stress)
        return self.trips[key]

    def _static_trip(self, data, stress):
        """A slow ramp of the word line supply, 9 mV/ns, stands in for a DC sweep. A DC sweep of the
        bistable cell settles in either state at its first point, so the old state is forced first."""
        title = f"static write trip of {data}, pass gate {stress:+.4f} V"
        start = RAMP_START_NS
        stop = start + (self.vdd - SWEEP_LOW) / RAMP_RATE
        self._apply(data, self.vdd, "unassisted", stress, ramp=(start, stop, SWEEP_LOW, self.vdd))
        q, qb = self.layout.cells[0, 0]
        # The regenerative flip at the end of the ramp loses its timestep in some mismatch samples, so
        # the run stops once the cell's old low node has risen by a fifth of VDD. The low node, held by
        # the strong pull-down, stays put until the cell tips, where the high node droops early. ngspice
        # may still report the lost step of the point after the stop, which leaves the ramp up to the
        # stop intact. A ramp that loses its timestep before it departs runs again with other settings.
        low_node = q if data == 1 else qb
        departed = DEPARTURE * self.vdd
        try:
            waves = self._ramp(title, start, stop, low_node, departed)
        except BenchError as error:
            if not re.search(OPERATING_POINT, str(error), re.IGNORECASE):
                raise
            # A few mismatch samples find no operating point for the ramp's start, and a stronger
            # shunt to ground lets ngspice's gmin stepping through. It moved a trip by 1 uV.
            self.session.command(f"option rshunt={FALLBACK_RSHUNT}")
            try:
                waves = self._ramp(title, start, stop, low_node, departed)
            finally:
                self.session.command(f"option rshunt={RSHUNT}")
        low = list(waves[low_node])
        if low[0] > self.vdd / 2:
            raise BenchError(f"the ramp of data {data} starts in the written state")
        return measure.static_trip(list(waves["wlsup"]), low, 1, self.vdd, departed)

    def _ramp(self, title, start, stop, low_node, departed):
        """The ramp's waveforms up to the cell's departure, with each of RAMP_SETTINGS in turn."""
        waves = None
        for method, step_ns in RAMP_SETTINGS:
            self.session.command("delete all")
            self.session.command(f"stop when time > {start}n when {low_node} > {departed}")
            self.session.command(f"option method={method}")
            try:
                found, stopped, lost = self._run(title, f"tran 0.5n {stop + 1}n 0 {step_ns}n",
                                                 extra=("wlsup", low_node))
            finally:
                self.session.command("option method=trap")
            if not lost or (stopped and max(found[low_node]) > departed):
                waves = found
                break
        if waves is None:
            raise BenchError(f"{title}: every integration of the ramp lost its timestep before the cell departed")
        return waves

    def _run(self, title, analysis, extra=(), short=False):
        """The run's waveforms, whether a stop condition ended it and whether ngspice lost its timestep.

        With short, a run that lost its timestep before its second time point gives no waveforms, for
        the caller to run again, where otherwise it is an error.
        """
        names = self._signals()
        try:
            if extra:
                self.session.command("save time " + " ".join(sorted(set(names.values()) | set(extra))))
            printed = self.session.analysis(analysis, tolerated=STOPPED + LOST_STEP)
            stopped = any("condition met" in line for line in printed)
            lost = any(re.search(pattern, line, re.IGNORECASE) for line in printed for pattern in LOST_STEP)
            # the session drops every earlier plot first, so a run that made none has no time vector
            try:
                time = self.session.vector("time")
            except SpiceError:
                if short and lost:
                    return None, stopped, lost
                raise
            if short and lost and len(time) < 2:
                return None, stopped, lost
            signals = {name: self.session.vector(net) for name, net in names.items()}
            signals.update({net: self.session.vector(net) for net in extra})
            if extra:
                self.session.command("save time " + " ".join(names.values()))
            waves = waveform.Waveforms.checked(time, signals)
        except (SpiceError, waveform.WaveformError) as error:
            raise BenchError(f"{title}: {error}") from None
        return waves, stopped, lost

    def cycle_energy(self, data, wordline, mode="detector", stress=0.0):
        """A write and the energy in fJ that the slice draws from VDD over the whole cycle, from the
        precharge release to the end of the precharge that follows, drivers apart."""
        self.open()
        self._apply(data, wordline, mode, stress)
        t = self.timing
        start, stop = self.at(t.precharge_off), self.at(t.precharge_on + t.precharge)
        title = f"write {data} at {wordline:.4f} V, {mode}, pass gate {stress:+.4f} V, whole cycle"
        waves, _, lost = self._run(title, f"tran {MAXIMUM_STEP_PS / 2}p {stop}n 0 {MAXIMUM_STEP_PS}p",
                                   extra=(SUPPLY_CURRENT,))
        if lost:
            raise BenchError(f"{title}: ngspice lost its timestep")
        write = measure.judge(waves, data, self.window(), self.vdd)
        # ngspice counts a source's current into its positive node, so a supply that delivers is negative
        drawn = -waves[SUPPLY_CURRENT]
        return write, energy.charge(waves.time, drawn, start * 1e-9, stop * 1e-9) * self.vdd * 1e15

    def idle_current_na(self):
        """The slice's mean current from VDD over the last IDLE_MEAN_NS of IDLE_NS of the idle slice, in nA.

        Every word line is low, PCH_B is low and precharging, and the other controls are idle. A
        plain operating point lets the cells settle at their metastable point, because ngspice holds
        .ic only for a transient's operating point, so the cells are set by .ic and released. A cell
        that is not in the checkerboard at the end, or a current still moving by more than
        IDLE_SETTLED of itself over the last stretch, fails the run.
        """
        if self.forced:
            raise BenchError("the idle current needs the slice without forcing switches (forced=False)")
        self.open()
        try:
            self.session.command("save all")
            self.session.analysis(f"tran {IDLE_STEP_PS / 2}p {IDLE_NS}n 0 {IDLE_STEP_PS}p")
            time = self.session.vector("time")
            current = -self.session.vector(SUPPLY_CURRENT)
            levels = {net: float(self.session.vector(net)[-1]) for nodes in self.pattern() for net in nodes}
        except SpiceError as error:
            raise BenchError(f"idle slice: {error}") from None
        start = (IDLE_NS - IDLE_MEAN_NS) * 1e-9
        drawn = energy.charge(time, current, start, IDLE_NS * 1e-9) / (IDLE_MEAN_NS * 1e-9)
        first = float(numpy.interp(start, time, current))
        if abs(current[-1] - first) > IDLE_SETTLED * abs(drawn):
            raise BenchError(f"the idle current moved from {first * 1e9:.2f} to {current[-1] * 1e9:.2f} nA "
                             f"over the last {IDLE_MEAN_NS} ns; the slice has not settled")
        for (q, qb), level in self.pattern().items():
            if abs(levels[q] - level) > 0.1 * self.vdd or abs(levels[qb] - (self.vdd - level)) > 0.1 * self.vdd:
                raise BenchError(f"the idle run left {q} at {levels[q]:.3f} V and {qb} at "
                                 f"{levels[qb]:.3f} V, not in the checkerboard")
        return drawn * 1e9
