"""The write bench of the slice: nominal writes, both stresses searched to failure, and each rescued.

Run by signoff's spec check as a command bench, once per corner and temperature. It prints its
figures as name = value. A write that fails is a figure. The bench exits non-zero, with no figure,
only when ngspice fails, a search finds no failing point or a failing write did not fail.

At tt -40 C the bench also guards mc_write's reduced slice: it runs both rescued pass-gate writes
again on the reduced slice and prints how far they land from the whole slice's as figures, which a
row of the project's own bounds.
"""

import os
import sys

from ..measure import write as measure
from . import mc_write, stress
from .slice import BenchError, Slice, environment, print_figures

DATA = (0, 1)
GUARD = ("tt", -40.0)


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
        return (corner, float(temperature)) == GUARD
    except (TypeError, ValueError):
        return False


def run(bench, reduced=None):
    """The bench's figures, with the guard's when a reduced slice is given, which runs last."""
    vwl = bench.vwl
    nominal = [bench.transient(data, vwl, "detector", until="cycle") for data in DATA]
    assisted, separations, boundaries, stressed = [], [], [], []
    for data in DATA:
        level, _ = stress.failing_wordline(bench, data)
        rescue = bench.transient(data, level, "detector", until="cycle")
        assisted.append(rescue)
        boundaries.append((vwl - level) * 1000)
        separations.append(nominal[data].floating_end_mv - rescue.floating_end_mv)

        rise, _ = stress.failing_stress(bench, data)
        write = bench.transient(data, vwl, "detector", stress=rise, until="cycle")
        stressed.append((data, rise, write))
        assisted.append(write)
    guarded_figures = {}
    if reduced is not None:
        # loading the reduced slice removes the whole one's circuit, so nothing runs on bench after it
        cut = [reduced.transient(data, vwl, "detector", stress=rise, until="cycle") for data, rise, _ in stressed]
        guarded_figures = guard([write for _, _, write in stressed], cut)
    return {
        "time_ns": measure.slowest(nominal + assisted),
        "nbl_level_mv": measure.worse_level([write.driven_min_mv for write in assisted]),
        "vddh_peak_v": max(write.vddh_peak_v for write in nominal + assisted),
        "assist_delay_ns": max(measure.assist_delay(write) for write in assisted),
        "quiet": sum(not write.fired for write in assisted),
        "late": sum(write.fired and not write.flipped for write in assisted),
        "separation_mv": min(separations),
        "boundary_mv": min(boundaries),
        "pass_gate_stress_mv": min(rise for _, rise, _ in stressed) * 1000,
        "false_assist": int(any(write.fired for write in nominal)),
        "transients": bench.runs,
        **guarded_figures,
    }


def main():
    try:
        header, netlist_path, folder, vdd = environment()
        bench = Slice(header, netlist_path, folder, vdd)
        reduced = None
        if guarded(os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")):
            reduced, _ = mc_write.slice_under_test(header, netlist_path, folder / "reduced", vdd)
        figures = run(bench, reduced)
    except (BenchError, measure.WriteError) as error:
        print(f"write bench: {error}", file=sys.stderr)
        return 1
    return print_figures("write", figures)


if __name__ == "__main__":
    sys.exit(main())
