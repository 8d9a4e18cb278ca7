"""The two stresses of a write: the word line level and the driven-side pass gate's threshold.

Each search finds the point at which the write still fails without assist by the end of T_WL. The
static write-trip level from a DC sweep of the same sample gives a seed, and transients walk from the
seed one resolution step at a time until the outcome changes. The transient fails a little before the
static trip, because the write has only T_WL and the floating bit line droops, so each seed is moved
by an offset read off the schematic at tt -40 C. The pass gate's seed also needs the rise of the
static trip per volt of threshold, which is measured once per run, on data 0, and shared with data 1.
A search that finds no failing point is an error, and so is a failing point whose write flipped.
"""

from ..measure.write import WriteError

WORDLINE_RESOLUTION = 0.005
WORDLINE_OFFSET = -0.005
WORDLINE_FLOOR = 0.3
STRESS_PROBE = 0.2
STRESS_RESOLUTION = 0.010
STRESS_OFFSET = -0.010
STRESS_LIMIT = 0.8


class SearchError(WriteError):
    """A search that found no failing point, or a failing point whose write did not fail."""


def walk(fails, seed, step, lowest, highest, failing_below):
    """The failing point next to the boundary, by steps from seed, and its failing write.

    fails(x) runs a write and returns (failed, write). The write fails below the boundary when
    failing_below, else above it. The point returned is the failing one of the last pair of steps.
    """
    if not lowest <= seed <= highest:
        raise SearchError(f"the seed {seed:.4f} lies outside {lowest:.4f} to {highest:.4f}")
    toward_pass = step if failing_below else -step
    point = round(seed, 4)
    failed, write = fails(point)
    if failed:
        while True:
            following = round(point + toward_pass, 4)
            if not lowest <= following <= highest:
                return point, write
            next_failed, next_write = fails(following)
            if not next_failed:
                return point, write
            point, write = following, next_write
    while True:
        point = round(point - toward_pass, 4)
        if not lowest <= point <= highest:
            raise SearchError(f"the write flips everywhere from {seed:.4f} to {lowest if failing_below else highest:.4f}")
        failed, write = fails(point)
        if failed:
            return point, write


def failing_wordline(bench, data, resolution=WORDLINE_RESOLUTION, neighbours=None):
    """The highest word line level, to the resolution, at which the unassisted write fails.

    A cell that still fails at VDD gives VDD, so a sample that already fails at VWL is judged at VWL and
    its boundary is negative. neighbours sets the half-selected cells of the transients.
    """
    trip = bench.static_trip(data)
    seed = bench.vdd if trip is None else min(bench.vdd, max(WORDLINE_FLOOR, trip + WORDLINE_OFFSET))

    def fails(level):
        write = bench.transient(data, level, neighbours=neighbours)
        return not write.flipped, write

    return walk(fails, _grid(seed, resolution), resolution, WORDLINE_FLOOR, bench.vdd, failing_below=True)


def trip_slope(bench, probe=STRESS_PROBE):
    """The rise of data 0's static trip per volt of its driven pass gate's threshold, or None when
    the cell still flips at VDD without the stress."""
    base = bench.static_trip(0)
    if base is None:
        return None
    raised = bench.static_trip(0, probe)
    if raised is None:
        raised = bench.vdd
    if raised <= base:
        raise SearchError(f"data 0: a pass gate {probe} V weaker does not raise the static trip")
    return (raised - base) / probe


def failing_stress(bench, data, resolution=STRESS_RESOLUTION, neighbours=None):
    """The smallest rise of the driven-side pass gate's threshold, to the resolution, at which the
    unassisted write at VWL fails, with the half-selected cells set by neighbours."""
    vwl = bench.vwl
    base = bench.static_trip(data)
    slope = trip_slope(bench) if base is not None else None
    if base is None or slope is None:
        seed = 0.0
    else:
        seed = min(STRESS_LIMIT, max(0.0, (vwl - base) / slope + STRESS_OFFSET))

    def fails(rise):
        write = bench.transient(data, vwl, stress=rise, neighbours=neighbours)
        return not write.flipped, write

    return walk(fails, _grid(seed, resolution), resolution, 0.0, STRESS_LIMIT, failing_below=False)


def _grid(value, resolution):
    return round(round(value / resolution) * resolution, 4)
