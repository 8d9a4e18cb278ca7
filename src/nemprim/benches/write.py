"""The write bench of the slice: nominal writes, both stresses searched to failure, and each rescued.

Run by signoff's spec check as a command bench, once per corner and temperature. It prints its
figures as name = value. A write that fails is a figure. The bench exits non-zero, with no figure,
only when ngspice fails, a search finds no failing point or a failing write did not fail.

Each nominal write runs with the half-selected cells of word line 0 discharging the line that faces
the floating one and again with them holding it, and false_assist counts all four. The searches and
rescues run with the neighbours holding, where a discharged neighbour cannot help the detector.
With the VDDH well attached, vddh_peak_v comes from the nominal writes run again without it.

At tt -40 C and at ss_bcs -40 C the bench also guards mc_write's reduced slice: it runs both rescued
pass-gate writes again on the reduced slice and prints how far they land from the whole slice's as
figures, which rows of the project's own bound.
"""

import os
import sys

from ..measure import write as measure
from . import loads as attached
from . import mc_write, stress
from .slice import NEIGHBOURS, BenchError, Slice, environment, netlist_kind, print_figures

DATA = (0, 1)
GUARDS = (("tt", -40.0), ("ss_bcs", -40.0))
RESCUE = "holding"


def guard(whole, reduced):
    """The largest level and flip differences of the writes in whole and reduced, and how many
    outcomes differ. A flip that only one of them made counts as an outcome and not as a time."""
    level = flip = 0.0
    outcomes = 0
    for write, other in zip(whole, reduced):
        outcomes += (write.flipped != other.flipped) + (write.fired != other.fired)
        level = max(level, abs(write.driven_min_mv - other.driven_min_mv))
        if write.flipped and other.flipped:
            flip = max(flip, 1000 * abs(write.flip_ns - other.flip_ns))
    return {"cut_level_mv": level, "cut_flip_ps": flip, "cut_outcomes": outcomes}


def guarded(corner, temperature):
    try:
        return (corner, float(temperature)) in GUARDS
    except (TypeError, ValueError):
        return False


def run(bench, reduced=None):
    """The bench's figures, with the guard's when a reduced slice is given, which runs last, and a
    note for each assisted write."""
    vwl = bench.vwl
    nominal = {(data, neighbours): bench.transient(data, vwl, "detector", until="cycle", neighbours=neighbours)
               for data in DATA for neighbours in NEIGHBOURS}
    assisted, separations, boundaries, stressed, notes = [], [], [], [], []
    for data in DATA:
        level, _ = stress.failing_wordline(bench, data, neighbours=RESCUE)
        rescue = bench.transient(data, level, "detector", until="cycle", neighbours=RESCUE)
        assisted.append((f"data {data} at the failing word line {level:.3f} V", rescue))
        boundaries.append((vwl - level) * 1000)
        good = min(nominal[data, neighbours].floating_end_mv for neighbours in NEIGHBOURS)
        separations.append(good - rescue.floating_end_mv)

        rise, _ = stress.failing_stress(bench, data, neighbours=RESCUE)
        write = bench.transient(data, vwl, "detector", stress=rise, until="cycle", neighbours=RESCUE)
        stressed.append((data, rise, write))
        assisted.append((f"data {data} at VWL with the pass gate {rise * 1000:.0f} mV weaker", write))
    peaks = list(nominal.values()) + [write for _, write in assisted]
    if bench.loads.well_ff:
        peaks = [bench.transient(data, vwl, "detector", until="cycle", neighbours=NEIGHBOURS[0], well=False)
                 for data in DATA]
    guarded_figures = {}
    if reduced is not None:
        # loading the reduced slice removes the whole one's circuit, so nothing runs on bench after it
        cut = [reduced.transient(data, vwl, "detector", stress=rise, until="cycle", neighbours=RESCUE)
               for data, rise, _ in stressed]
        guarded_figures = guard([write for _, _, write in stressed], cut)
    writes = [write for _, write in assisted]
    for label, write in assisted:
        notes.append(f"note: {label}: NVSS under ground for {write.assist_ns:.3f} ns" if write.fired
                     else f"note: {label}: the detector stayed quiet")
    figures = {
        "time_ns": measure.slowest(list(nominal.values()) + writes),
        "nbl_level_mv": measure.worse_level([write.driven_min_mv for write in writes]),
        "vddh_peak_v": max(write.vddh_peak_v for write in peaks),
        "assist_delay_ns": max(measure.assist_delay(write) for write in writes),
        "assist_width_ns": min(write.assist_ns for write in writes),
        "quiet": sum(not write.fired for write in writes),
        "late": sum(write.fired and not write.flipped for write in writes),
        "separation_mv": min(separations),
        "boundary_mv": min(boundaries),
        "pass_gate_stress_mv": min(rise for _, rise, _ in stressed) * 1000,
        "false_assist": sum(write.fired for write in nominal.values()),
        "transients": bench.runs,
        **guarded_figures,
    }
    return figures, notes


def main():
    try:
        header, netlist_path, folder, vdd = environment()
        loads = attached.from_environment(netlist_kind(netlist_path))
        bench = Slice(header, netlist_path, folder, vdd, loads=loads)
        reduced = None
        if guarded(os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")):
            reduced, _ = mc_write.slice_under_test(header, netlist_path, folder / "reduced", vdd, loads=loads)
        figures, notes = run(bench, reduced)
    except (BenchError, measure.WriteError, attached.LoadsError) as error:
        print(f"write bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(loads.notes() + notes))
    return print_figures("write", figures)


if __name__ == "__main__":
    sys.exit(main())
