"""The write bench of the slice: nominal writes, both stresses searched to failure, and each rescued.

Run by signoff's spec check as a command bench, once per corner and temperature. It prints its
figures as name = value. A write that fails is a figure. The bench exits non-zero, with no figure,
only when ngspice fails, a search finds no failing point or a failing write did not fail.
"""

import sys

from ..measure import write as measure
from . import stress
from .slice import BenchError, Slice, environment, print_figures

DATA = (0, 1)


def run(bench):
    vwl = bench.vwl
    nominal = [bench.transient(data, vwl, "detector", until="cycle") for data in DATA]
    assisted, separations, boundaries, rises = [], [], [], []
    for data in DATA:
        level, _ = stress.failing_wordline(bench, data)
        rescue = bench.transient(data, level, "detector", until="cycle")
        assisted.append(rescue)
        boundaries.append((vwl - level) * 1000)
        separations.append(nominal[data].floating_end_mv - rescue.floating_end_mv)

        rise, _ = stress.failing_stress(bench, data)
        assisted.append(bench.transient(data, vwl, "detector", stress=rise, until="cycle"))
        rises.append(rise * 1000)
    return {
        "time_ns": measure.slowest(nominal + assisted),
        "nbl_level_mv": measure.worse_level([write.driven_min_mv for write in assisted]),
        "vddh_peak_v": max(write.vddh_peak_v for write in nominal + assisted),
        "assist_delay_ns": max(measure.assist_delay(write) for write in assisted),
        "quiet": sum(not write.fired for write in assisted),
        "late": sum(write.fired and not write.flipped for write in assisted),
        "separation_mv": min(separations),
        "boundary_mv": min(boundaries),
        "pass_gate_stress_mv": min(rises),
        "false_assist": int(any(write.fired for write in nominal)),
        "transients": bench.runs,
    }


def main():
    try:
        bench = Slice(*environment())
        figures = run(bench)
    except (BenchError, measure.WriteError) as error:
        print(f"write bench: {error}", file=sys.stderr)
        return 1
    return print_figures("write", figures)


if __name__ == "__main__":
    sys.exit(main())
