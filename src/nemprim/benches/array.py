"""The pattern benches of the 16x16 array: checkerboard and march, written and read at transistor level.

Run by signoff's spec check as a command bench, once per corner, with the pattern's name as its
argument and the word count in SIGNOFF_PATTERN_WORDS. One transient runs every cycle of the pattern,
one word per cycle of TIMING. A write cycle is the write bench's, with the detector working, and a
read cycle raises SAE at TIMING's amplifier time and reads DOUT[3:0] at the end of the cycle. The bench
prints the bits read wrong and the cells left in the wrong state, and writes every sample, final
state and split at SAE to record.json in its folder, for the comparison of simulator settings.

Every input is driven from an ideal source through two kit inverters. Each data bit has the write
bench's driver, and the word lines and the shared controls have one four times as wide, so that every
slice sees the drive it has in the write bench. The word line drivers' last stage runs from the word
line supply at VWL.

SIGNOFF_COUPLING adds the bit line coupling of nemprim.benches.loads to the schematic, within each
slice and between the facing lines of neighbouring ones. The bench attaches no VDDH well load.
"""

import argparse
import json
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import blocks, netlist
from ..ngspice import Session
from ..sizing.timing import EDGE, TIMING
from ..spice import SpiceError
from . import loads as attached
from . import patterns
from .slice import (DRIVER, VWL_DROP, BenchError, environment, netlist_kind, print_figures, pulse_points,
                    pwl_text)

# chosen against a 25 ps run with default tolerances (doc/benches.rst, Simulator settings)
MAXIMUM_STEP_PS = 200
OPTIONS = "klu"
# Every reference run at a 20 ps step lost its timestep at a control edge past 130 ns, so the
# reference runs at 25 ps (doc/benches.rst, Simulator settings).
REFERENCE_STEP_PS = 25
REFERENCE_OPTIONS = "klu"
# the write bench's driver four times as wide, for an input that the four slices share
SHARED_DRIVER = """.subckt bench_driver_shared in out supply vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=2.0u l=0.13u
xn1 mid in vss vss sg13_lv_nmos w=1.2u l=0.13u
xp2 out mid supply supply sg13_lv_pmos w=8.0u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=4.0u l=0.13u
.ends bench_driver_shared
"""
SHARED = ["PCH_B"] + [f"COL{col}" for col in range(blocks.COLUMNS)] + ["WREN", "ODEN", "SEL", "SAE"]
# ngspice cuts a command line near 1 kB, so the saves go in short commands
SAVES_PER_COMMAND = 8


@dataclass(frozen=True)
class Nets:
    """Where the bench reads the array, found by connectivity in its netlist."""
    cells: dict
    bitlines: dict
    latches: dict


def find_nets(path, cell="nbl_array"):
    """Every cell's storage nets (q on the BL side, qb), each column's bit lines and each latch's inner node."""
    try:
        devices = netlist.flatten(netlist.read(path), cell, instance="xa")
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    names = {net.lower() for device in devices for net in device.nodes}
    bitlines, latches, cells = {}, {}, {}
    for bit in range(blocks.SLICES):
        inner = f"xa.xslice{bit}"
        for column in range(blocks.COLUMNS):
            pair = (f"{inner}.bl{column}", f"{inner}.blb{column}")
            missing = [net for net in pair if net not in names]
            if missing:
                raise BenchError(f"the array's netlist has no net {missing[0]}")
            bitlines[bit, column] = pair
        latch = f"{inner}.xsa.dout_b"
        if latch not in names:
            raise BenchError(f"the array's netlist has no net {latch}")
        latches[bit] = (f"DOUT{bit}", latch)
    for row, bit, column in patterns.every_cell():
        try:
            nodes = tuple(netlist.pass_gate(devices, f"WL{row}", line).storage
                          for line in bitlines[bit, column])
        except netlist.NetlistError as error:
            raise BenchError(str(error)) from None
        cells[row, bit, column] = nodes
    return Nets(cells, bitlines, latches)


def levels(first, changes):
    """PWL points that start at first and step to each (time, level) in turn."""
    points = [(0.0, first)]
    for moment, level in changes:
        if level != points[-1][1]:
            points += [(moment, points[-1][1]), (moment + EDGE, level)]
    return points


def pwl(points):
    return f"pwl({pwl_text(points)})"


def schedule(pattern, vdd, timing=TIMING):
    """Each input's PWL points for the whole pattern, by port name."""
    t = timing
    period = t.cycle
    spans = {port: [] for port in SHARED + [f"WL{row}" for row in range(blocks.ROWS)]}
    data = {bit: [] for bit in range(blocks.SLICES)}
    for index, cycle in enumerate(pattern.cycles):
        start = index * period
        spans["PCH_B"].append((start + t.precharge_off, start + t.precharge_on))
        spans[f"COL{cycle.word.column}"].append((start + t.precharge_off, start + t.controls_off))
        spans[f"WL{cycle.word.row}"].append((start + t.wordline_on, start + t.wordline_off))
        if cycle.operation == "w":
            spans["WREN"].append((start + t.precharge_off, start + t.controls_off))
            spans["ODEN"].append((start + t.boost_on, start + t.controls_off))
            spans["SEL"].append((start + t.select_on, start + t.select_off))
            for bit, value in enumerate(cycle.data):
                data[bit].append((start, value * vdd))
        else:
            spans["SAE"].append((start + t.amplifier_on, start + t.controls_off))
    found = {port: pulse_points(vdd, found) for port, found in spans.items()}
    for bit, changes in data.items():
        found[f"D{bit}"] = levels(changes[0][1] if changes else 0.0, changes)
    return found


class Array:
    """The array with its drivers in one ngspice instance, for one pattern on its words."""

    def __init__(self, header, netlist_path, folder, vdd, pattern, timing=TIMING, step_ps=MAXIMUM_STEP_PS,
                 options=OPTIONS, loads=attached.NONE):
        self.header = Path(header)
        self.netlist = Path(netlist_path)
        self.folder = Path(folder)
        self.vdd = vdd
        self.pattern = pattern
        self.timing = timing
        self.step_ps = step_ps
        self.options = options
        self.loads = loads
        self.nets = find_nets(self.netlist)
        self.seconds = None
        self.iterations = None

    @property
    def vwl(self):
        return round(self.vdd - VWL_DROP, 6)

    @property
    def stop_ns(self):
        return round(len(self.pattern.cycles) * self.timing.cycle, 6)

    def deck(self):
        vdd = self.vdd
        lines = ["array pattern bench", f".include {self.header}", f".include {self.netlist}", DRIVER, SHARED_DRIVER,
                 f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vwlsup wlsup 0 {self.vwl}"]
        for port, points in schedule(self.pattern, vdd, self.timing).items():
            source = f"in_{port.lower()}"
            lines.append(f"vin_{port.lower()} {source} 0 {pwl(points)}")
            if port.startswith("D"):
                lines.append(f"xdrv_{port.lower()} {source} {port} vdd vdd vss bench_driver")
                continue
            supply = "wlsup" if port.startswith("WL") else "vdd"
            lines.append(f"xdrv_{port.lower()} {source} {port} {supply} vdd vss bench_driver_shared")
        lines.append("xa " + " ".join(blocks.array_ports()) + " nbl_array")
        # the array's outer edges face nothing, so the outer slices' lines are not wrapped round
        lines += self.loads.coupling_lines([f"xa.xslice{bit}." for bit in range(blocks.SLICES)])

        # every cell from its stated state, and DOUT low, since an operating point would leave the
        # output latches at their metastable point
        settings = []
        for cell, (q, qb) in self.nets.cells.items():
            level = vdd * self.pattern.initial[cell]
            settings.append(f"v({q})={level:.6g} v({qb})={vdd - level:.6g}")
        for dout, dout_b in self.nets.latches.values():
            settings.append(f"v({dout})=0 v({dout_b})={vdd}")
        for start in range(0, len(settings), 8):
            lines.append(".ic " + " ".join(settings[start:start + 8]))
        if self.options:
            lines.append(f".options {self.options}")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def saved(self):
        nets = ["SAE"] + [f"DOUT{bit}" for bit in range(blocks.SLICES)] + [f"WL{row}" for row in range(blocks.ROWS)]
        nets += [net for pair in self.nets.bitlines.values() for net in pair]
        nets += [net for pair in self.nets.cells.values() for net in pair]
        return nets

    def run(self):
        """The run's time axis in ns and every saved net's waveform, by lower-case name."""
        # ngspice's save drops upper-case names without a word
        nets = [net.lower() for net in self.saved()]
        stop = self.stop_ns
        try:
            session = Session(self.folder / "session")
            session.load(self.deck())
            for start in range(0, len(nets), SAVES_PER_COMMAND):
                head = ["time"] if start == 0 else []
                session.command("save " + " ".join(head + nets[start:start + SAVES_PER_COMMAND]))
            started = time.perf_counter()
            session.analysis(f"tran {self.step_ps / 2}p {stop}n 0 {self.step_ps}p")
            self.seconds = time.perf_counter() - started
            self.iterations = session.iterations
            moments = session.vector("time") * 1e9
            waves = {net: session.vector(net) for net in nets}
        except SpiceError as error:
            raise BenchError(f"the {self.pattern.name} run: {error}") from None
        if moments[-1] < stop * (1 - 1e-6):
            raise BenchError(f"the {self.pattern.name} run ends at {moments[-1]:.3f} ns, before {stop:.3f} ns, "
                             f"so it lost its last samples and final states")
        return moments, waves


def sense_times(moments, sae, pattern, vdd, timing=TIMING):
    """The time in ns at which SAE rises through VDD/2 in each read cycle."""
    found = []
    period = timing.cycle
    for index, cycle in pattern.reads():
        start = index * period
        inside = (moments >= start + timing.wordline_on) & (moments <= start + timing.controls_off)
        points = numpy.nonzero(inside & (sae >= vdd / 2))[0]
        if not len(points) or points[0] == 0:
            raise BenchError(f"SAE did not rise through {vdd / 2:.3f} V in read cycle {index}")
        after = points[0]
        before = after - 1
        share = (vdd / 2 - sae[before]) / (sae[after] - sae[before])
        found.append(float(moments[before] + share * (moments[after] - moments[before])))
    return found


def measure(bench, moments, waves):
    """The DOUT samples, final states and splits at SAE of a run."""
    pattern, vdd, timing = bench.pattern, bench.vdd, bench.timing
    period = timing.cycle
    samples = []
    for index, _ in pattern.reads():
        moment = (index + 1) * period - EDGE
        samples.append(tuple(float(numpy.interp(moment, moments, waves[f"dout{bit}"]))
                             for bit in range(blocks.SLICES)))
    finals = {cell: (float(waves[q.lower()][-1]), float(waves[qb.lower()][-1]))
              for cell, (q, qb) in bench.nets.cells.items()}
    splits = []
    for moment, (index, cycle) in zip(sense_times(moments, waves["sae"], pattern, vdd, timing), pattern.reads()):
        for bit, expected in enumerate(cycle.data):
            bl, blb = bench.nets.bitlines[bit, cycle.word.column]
            high, low = (bl, blb) if expected else (blb, bl)
            split = float(numpy.interp(moment, moments, waves[high.lower()]) - numpy.interp(moment, moments, waves[low.lower()]))
            splits.append((index, bit, split))
    return samples, finals, splits


def least_split(splits):
    """The (cycle, bit, split) of the smallest split at SAE."""
    return min(splits, key=lambda found: found[2])


def record(bench, samples, finals, splits):
    return {
        "pattern": bench.pattern.name,
        "words": len(bench.pattern.words),
        "step_ps": bench.step_ps,
        "options": bench.options,
        "reads": [[patterns.decide(level, bench.vdd) for level in sample] for sample in samples],
        "dout_v": [[round(level, 4) for level in sample] for sample in samples],
        "finals": {f"{row} {bit} {column}": patterns.decide(q, bench.vdd)
                   for (row, bit, column), (q, _) in sorted(finals.items())},
        "splits_mv": [[index, bit, round(split * 1000, 4)] for index, bit, split in splits],
    }


def words_from_environment():
    text = os.environ.get("SIGNOFF_PATTERN_WORDS")
    if not text:
        raise BenchError("SIGNOFF_PATTERN_WORDS is not set; the limits give each array row its word count")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_PATTERN_WORDS is {text!r}, not a word count") from None


def array_loads(kind, environ=None, tiling=None):
    """The bit line coupling that signoff's parameters ask for. The array bench attaches no VDDH well
    load, whatever SIGNOFF_WELL says."""
    found = attached.from_environment(kind, environ, attached.TILING if tiling is None else tiling)
    return attached.Loads(0.0, found.coupling, found.kind)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.benches.array")
    parser.add_argument("pattern", choices=sorted(patterns.ELEMENTS))
    parser.add_argument("--reference", action="store_true",
                        help=f"the reference of the settings: a {REFERENCE_STEP_PS} ps maximum step, default "
                             f"tolerances and '{REFERENCE_OPTIONS}'")
    parser.add_argument("--step-ps", type=float, help="another maximum step, for probes of the settings")
    parser.add_argument("--options", help="other ngspice options, for probes of the settings")
    arguments = parser.parse_args(argv)
    try:
        header, netlist_path, folder, vdd = environment()
        kind = netlist_kind(netlist_path)
        loads = array_loads(kind)
        left_out = attached.setting("well")
        pattern = patterns.build(arguments.pattern, words_from_environment())
        step, options = (REFERENCE_STEP_PS, REFERENCE_OPTIONS) if arguments.reference else (MAXIMUM_STEP_PS, OPTIONS)
        step = step if arguments.step_ps is None else arguments.step_ps
        options = options if arguments.options is None else arguments.options
        if not step > 0:
            raise BenchError(f"the maximum step must be positive, not {step} ps")
        bench = Array(header, netlist_path, folder, vdd, pattern, step_ps=step, options=options, loads=loads)
        moments, waves = bench.run()
        samples, finals, splits = measure(bench, moments, waves)
        result = patterns.score(pattern, samples, finals, vdd)
    except (BenchError, patterns.PatternError, attached.LoadsError) as error:
        print(f"array bench: {error}", file=sys.stderr)
        return 1
    (folder / "record.json").write_text(json.dumps(record(bench, samples, finals, splits), indent=1) + "\n")
    least = least_split(splits)
    print(f"note: netlist {kind}, {netlist_path}")
    print("\n".join(loads.notes()))
    if left_out:
        print("note: the array bench leaves out the VDDH well load that the write benches attach")
    print(f"note: {pattern.name} on {len(pattern.words)} words, {len(pattern.cycles)} cycles of "
          f"{bench.timing.cycle:g} ns, maximum step {bench.step_ps:g} ps, options '{bench.options}'")
    print(f"note: ngspice took {bench.seconds:.1f} s and {bench.iterations} iterations")
    print(f"note: the smallest split at SAE is {least[2] * 1000:.1f} mV, in cycle {least[0]} on DOUT{least[1]}")
    for note in result.notes():
        print(f"note: {note}")
    return print_figures("array", dict(result.figures(), split_min_mv=least[2] * 1000))


if __name__ == "__main__":
    sys.exit(main())
