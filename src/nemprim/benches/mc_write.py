"""The Monte Carlo write bench of the slice: one mismatch sample per run.

The sample writes both data values at VWL with the detector working, and repeats a write that fired
the detector without it to learn whether the cell needed the assist. assisted is the share of these
two writes that fired, so that its mean over samples is the assist rate per write. It then searches
the driven-side pass gate's threshold to the write's failing point for both data values and repeats
each failing write with the assist. A failing write that the detector does not rescue within T_WL is missed,
quiet when the detector never fired and late when it fired too late. boundary_mv is static here: VWL
less the DC write-trip level, the worse data value.

The writes at VWL run with the half-selected cells of word line 0 discharging the line that faces the
floating one, where a false assist is likeliest, and the searches and rescues with them holding it,
where the detector gets no help from a neighbour.

The bench runs the reduced slice of nemprim.benches.reduced, which cuts the 45 cells that these
writes cannot reach down to their pass gates. The reduced slice flips a few ps early, so an assisted
write that flips within LATE_BAND_NS of the end of T_WL counts as late, and band is the number of
writes that fell there.
"""

import sys
from pathlib import Path

from ..measure import write as measure
from . import loads as attached
from . import reduced, stress
from .slice import BenchError, Slice, environment, netlist_kind, print_figures

DATA = (0, 1)
LATE_BAND_NS = 0.020
NOMINAL = "discharging"
RESCUE = "holding"


def run(bench):
    """The sample's figures, and the record of every write and search in the order they ran."""
    vwl = bench.vwl
    pulse = bench.timing.wordline_pulse
    quiet = late = band = fired = unassisted_fail = 0
    boundaries = []
    record = []

    def assisted_late(write):
        """Whether a write flipped too late or not at all, counting the band before T_WL's end as late."""
        nonlocal band
        if not write.flipped:
            return True
        if write.flip_ns > pulse - LATE_BAND_NS:
            band += 1
            return True
        return False

    for data in DATA:
        write = bench.transient(data, vwl, "detector", neighbours=NOMINAL)
        record.append((f"data {data} at VWL, detector", write))
        if write.fired:
            fired += 1
            alone = bench.transient(data, vwl, neighbours=NOMINAL)
            record.append((f"data {data} at VWL, unassisted", alone))
            if not alone.flipped:
                unassisted_fail = 1
                late += assisted_late(write)
            elif not write.flipped:
                raise measure.WriteError(f"data {data} at VWL flips without the assist but not with it")
        elif not write.flipped:
            unassisted_fail = 1
            quiet += 1

        trip = bench.static_trip(data)
        record.append((f"data {data} static trip", trip))
        boundaries.append((vwl - (trip if trip is not None else bench.vdd)) * 1000)

        rise, _ = stress.failing_stress(bench, data, neighbours=RESCUE)
        record.append((f"data {data} failing stress", rise))
        rescue = bench.transient(data, vwl, "detector", stress=rise, neighbours=RESCUE)
        record.append((f"data {data} rescue", rescue))
        # At the first failing step the boost that lifts XL and XR can carry the write over by itself,
        # and a rescue that flips in time is no miss, whether the detector fired or not.
        if rescue.fired:
            late += assisted_late(rescue)
        else:
            quiet += assisted_late(rescue)
    figures = {"missed": int(quiet + late > 0), "quiet": quiet, "late": late, "band": band,
               "assisted": fired / len(DATA), "unassisted_fail": unassisted_fail,
               "boundary_mv": min(boundaries), "transients": bench.runs}
    return figures, record


def slice_under_test(header, netlist_path, folder, vdd, whole=False, loads=attached.NONE):
    """The slice with the unreached cells last (whole) or cut down to their pass gates, written into
    folder, and its cut, with loads attached."""
    try:
        cut = reduced.cut(netlist_path, reduced=not whole, vdd=vdd)
    except reduced.CutError as error:
        raise BenchError(f"the reduced slice: {error}") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ("whole.spice" if whole else "reduced.spice")
    path.write_text(cut.text)
    return Slice(header, path, folder, vdd, cut=None if whole else cut, loads=loads), cut


def main():
    try:
        header, netlist_path, folder, vdd = environment()
        loads = attached.from_environment(netlist_kind(netlist_path))
        bench, cut = slice_under_test(header, netlist_path, folder, vdd, loads=loads)
        figures, _ = run(bench)
    except (BenchError, measure.WriteError, attached.LoadsError) as error:
        print(f"mc_write bench: {error}", file=sys.stderr)
        return 1
    print(f"note: cut down to their pass gates, {len(cut.instances)} instances that share neither column 0's "
          f"bit lines nor WL0: "
          f"{' '.join(cut.instances)}")
    if cut.held:
        print("note: held at their cells' levels: " + " ".join(f"{net}={level:g}" for net, level in cut.held.items()))
    print("\n".join(loads.notes()))
    print("boundary_mv is static: VWL less the DC write-trip level")
    return print_figures("mc_write", figures)


if __name__ == "__main__":
    sys.exit(main())
