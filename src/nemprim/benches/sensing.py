"""The read bench of the slice: every cell read once, and the word line time of a 6 sigma sensing yield.

Run by signoff's spec check as a command bench, once per mismatch sample at tt 27 C. One transient
reads the 16 rows in turn, each word line reading the four columns at once, and the bench takes every
cell's bit line split from the word line input edge to the end of the read window. The sense
amplifier and the column mux stay off, so each bit line carries the same load. A sample whose splits
never reach the 6 sigma point within the window has the window's length as its figure. The bench
exits non-zero, with no figure, only when ngspice fails or its waveforms are unusable.
"""

import sys

import numpy

from .. import blocks
from ..measure import sensing as measure
from ..sizing.timing import EDGE
from ..spice import SpiceError
from .slice import (MAXIMUM_STEP_PS, BenchError, Slice, environment, netlist_kind, print_figures,
                    pulse_points, pwl_text)

READ_WINDOW_NS = 2.5
GRID_PS = 5
ROWS = tuple(range(blocks.ROWS))
# column 0's forcing switches give all its cells one stored value, q low
FORCED_Q = 0
# a stored node further than this share of VDD from its level when its row is read was not set up
STATE_TOLERANCE = 0.1


class Read:
    """The times of one row's read on the run's time axis, in ns, with the write cycle's gaps around the word line.

    PCH_B's driver takes about 0.2 ns to lift its load, so a word line that rose sooner after the
    release would read bit lines still coupled above VDD by the precharge devices turning off.
    """

    def __init__(self, row, release, timing):
        self.row = row
        self.release = release
        self.wordline_on = release + timing.wordline_delay
        self.wordline_off = self.wordline_on + READ_WINDOW_NS
        self.precharge_on = self.wordline_off + timing.release
        self.next = self.precharge_on + timing.precharge


def schedule(bench, rows=ROWS):
    """The reads of rows in turn, the first released when the forcing switches open."""
    reads = []
    release = bench.at(bench.timing.precharge_off)
    for row in rows:
        reads.append(Read(row, release, bench.timing))
        release = round(reads[-1].next, 6)
    return reads


def pulses(high, spans):
    """PWL text for alter that is high during each (on, off) span and low between."""
    return "( " + pwl_text(pulse_points(high, spans)) + " )"


def stored(bench):
    """The q level of every cell, (row, col) by level: the checkerboard, and column 0 as forced."""
    pattern = bench.pattern()
    return {(row, col): FORCED_Q * bench.vdd if col == 0 else pattern[nodes]
            for (row, col), nodes in bench.layout.cells.items()}


def sources(bench, reads):
    """Every alterable source for the run, so that no setting carries over from an earlier one."""
    vdd = bench.vdd
    settings = {
        "@vwlsup[pwl]": bench._level(bench.vwl),
        "@vin_pch_b[pwl]": pulses(vdd, [(read.release, read.precharge_on) for read in reads]),
        "vforce_q": f"dc = {FORCED_Q * vdd}",
        "vforce_qb": f"dc = {vdd - FORCED_Q * vdd}",
    }
    for row in range(blocks.ROWS):
        settings[f"@vin_wl{row}[pwl]"] = bench._level(0)
    for read in reads:
        settings[f"@vin_wl{read.row}[pwl]"] = pulses(vdd, [(read.wordline_on, read.wordline_off)])
    for source in ("vin_col0", "vin_wren", "vin_oden", "vin_sel", "vhold_bl", "vhold_blb"):
        settings[f"@{source}[pwl]"] = bench._level(0)
    return settings


def bitlines():
    return [(f"xs.bl{col}", f"xs.blb{col}") for col in range(blocks.COLUMNS)]


def transient(bench, step_ps=MAXIMUM_STEP_PS, rows=ROWS):
    """Read rows in one run, and return the time grid in ns and the split of each cell read, in volts, on it."""
    bench.open()
    reads = schedule(bench, rows)
    levels = stored(bench)
    nets = [net for pair in bitlines() for net in pair]
    nets += [bench.layout.cells[row, col][0] for row in rows for col in range(blocks.COLUMNS)]
    stop = reads[-1].wordline_off + EDGE
    try:
        bench.alter(sources(bench, reads))
        bench.session.command("delete all")
        # ngspice cuts a command line near 1 kB, so the saves go in short commands
        for start in range(0, len(nets), 8):
            bench.session.command("save " + " ".join((["time"] if start == 0 else []) + nets[start:start + 8]))
        bench.session.analysis(f"tran {step_ps / 2}p {stop}n 0 {step_ps}p")
        time = bench.session.vector("time") * 1e9
        waves = {net: bench.session.vector(net) for net in nets}
    except SpiceError as error:
        raise BenchError(f"the read run: {error}") from None
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the read run ends at {time[-1]:.3f} ns, before {stop:.3f} ns")

    grid = numpy.arange(0, READ_WINDOW_NS + GRID_PS / 2000, GRID_PS / 1000)
    splits = []
    for read in reads:
        for col, (bl, blb) in enumerate(bitlines()):
            q_net = bench.layout.cells[read.row, col][0]
            level = levels[read.row, col]
            found = float(numpy.interp(read.wordline_on, time, waves[q_net]))
            if abs(found - level) > STATE_TOLERANCE * bench.vdd:
                raise BenchError(f"cell ({read.row}, {col}) holds {found:.3f} V on q when its row is read, "
                                 f"not its stored {level:.3f} V")
            high, low = (bl, blb) if level > bench.vdd / 2 else (blb, bl)
            points = read.wordline_on + grid
            splits.append(numpy.interp(points, time, waves[high]) - numpy.interp(points, time, waves[low]))
    return grid, splits


def run(bench, step_ps=MAXIMUM_STEP_PS):
    grid, splits = transient(bench, step_ps)
    result = measure.wordline_time(grid, splits)
    return result, dict(result.figures(), transients=bench.runs)


def main():
    try:
        found = environment()
        kind = netlist_kind(found[1])
        bench = Slice(*found)
        result, figures = run(bench)
    except (BenchError, measure.SensingError) as error:
        print(f"sensing bench: {error}", file=sys.stderr)
        return 1
    print(f"note: netlist {kind}, {found[1]}")
    for note in result.notes():
        print(note)
    return print_figures("sensing", figures)


if __name__ == "__main__":
    sys.exit(main())
