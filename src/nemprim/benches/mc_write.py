"""The Monte Carlo write bench of the slice: one mismatch sample per run.

The sample writes both data values at VWL with the detector working, and repeats a write that fired
the detector without it to learn whether the cell needed the assist. assisted is the share of these
two writes that fired, so that its mean over samples is the assist rate per write. It then searches
the driven-side pass gate's threshold to the write's failing point for both data values and repeats
each failing write with the assist. A failing write that the detector does not rescue within T_WL is missed,
quiet when the detector never fired and late when it fired too late. boundary_mv is static here: VWL
less the DC write-trip level, the worse data value.
"""

import sys

from ..measure import write as measure
from . import stress
from .slice import BenchError, Slice, environment

DATA = (0, 1)


def run(bench):
    vwl = bench.vwl
    quiet = late = fired = unassisted_fail = 0
    boundaries = []
    for data in DATA:
        write = bench.transient(data, vwl, "detector")
        if write.fired:
            fired += 1
            if not bench.transient(data, vwl).flipped:
                unassisted_fail = 1
                late += not write.flipped
            elif not write.flipped:
                raise measure.WriteError(f"data {data} at VWL flips without the assist but not with it")
        elif not write.flipped:
            unassisted_fail = 1
            quiet += 1

        trip = bench.static_trip(data)
        boundaries.append((vwl - (trip if trip is not None else bench.vdd)) * 1000)

        rise, _ = stress.failing_stress(bench, data)
        rescue = bench.transient(data, vwl, "detector", stress=rise)
        quiet += not rescue.fired
        late += rescue.fired and not rescue.flipped
    return {"missed": int(quiet + late > 0), "quiet": quiet, "late": late, "assisted": fired / len(DATA),
            "unassisted_fail": unassisted_fail, "boundary_mv": min(boundaries), "transients": bench.runs}


def main():
    try:
        figures = run(Slice(*environment()))
    except (BenchError, measure.WriteError) as error:
        print(f"mc_write bench: {error}", file=sys.stderr)
        return 1
    print("boundary_mv is static: VWL less the DC write-trip level")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
