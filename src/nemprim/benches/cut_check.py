"""mc_write's samples on the whole and on the reduced slice, compared write by write.

Each sample folder of a spec run's mc_write holds the header and netlist that signoff gave it. Both
slices are written with the 45 unreached cells last, so they share each kept device's mismatch, and
every write and search of the sample is run on both. A sample agrees when every write has the same
outcome (flipped, fired), every search lands on the same point, the figures missed, quiet, late, band,
assisted and unassisted_fail are equal, and levels lie within LEVEL_MV and flips within FLIP_PS.
"""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..measure import write as measure
from . import loads as attached
from . import mc_write
from .slice import BenchError, netlist_kind

LEVEL_MV = 3.0
FLIP_PS = 20.0
OUTCOMES = ("missed", "quiet", "late", "band", "assisted", "unassisted_fail")
WORKERS = 8
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", re.IGNORECASE | re.MULTILINE)


class CheckError(RuntimeError):
    """A sample that cannot be compared: a missing file, a failed run, records that do not line up."""


@dataclass
class Difference:
    """The largest differences of one sample: the writes' driven bit line levels, the static trips
    (and so boundary_mv), the flip times, and every outcome that differs."""
    level_mv: float = 0.0
    flip_ps: float = 0.0
    outcomes: list = field(default_factory=list)
    trip_mv: float = 0.0

    def agrees(self):
        # a nan from a failed run compares false, so it never agrees
        return (not self.outcomes and self.level_mv <= LEVEL_MV and self.trip_mv <= LEVEL_MV
                and self.flip_ps <= FLIP_PS)


def run_sample(folder, out, whole):
    """One sample on one slice: its figures, its record and its wall seconds."""
    folder = Path(folder)
    header, cells = folder / "header.spice", folder / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise CheckError(f"{path} is missing")
    supply = SUPPLY.findall(header.read_text())
    if len(supply) != 1:
        raise CheckError(f"{header} gives vdd {len(supply)} times, not once")
    start = time.monotonic()
    try:
        loads = attached.from_environment(netlist_kind(cells))
        bench, _ = mc_write.slice_under_test(header, cells, Path(out) / folder.name / ("whole" if whole else "reduced"),
                                             float(supply[0]), whole=whole, loads=loads)
        figures, record = mc_write.run(bench)
    except (BenchError, measure.WriteError, attached.LoadsError) as error:
        raise CheckError(f"{folder.name} on the {'whole' if whole else 'reduced'} slice: {error}") from None
    return figures, record, time.monotonic() - start


def compare(whole, reduced):
    """The largest differences of two samples' figures and records."""
    found = Difference()
    (figures, record), (other_figures, other_record) = whole, reduced
    for name in OUTCOMES:
        if figures[name] != other_figures[name]:
            found.outcomes.append(f"{name} {figures[name]} against {other_figures[name]}")
    found.trip_mv = abs(figures["boundary_mv"] - other_figures["boundary_mv"])
    labels, other_labels = [label for label, _ in record], [label for label, _ in other_record]
    if labels != other_labels:
        found.outcomes.append(f"the writes differ: {', '.join(labels)} against {', '.join(other_labels)}")
        return found
    for (label, item), (_, other) in zip(record, other_record):
        if isinstance(item, measure.Write):
            for name in ("flipped", "fired"):
                if getattr(item, name) != getattr(other, name):
                    found.outcomes.append(f"{label}: {name} {getattr(item, name)} against {getattr(other, name)}")
            found.level_mv = max(found.level_mv, abs(item.driven_min_mv - other.driven_min_mv))
            if item.flipped and other.flipped:
                found.flip_ps = max(found.flip_ps, 1000 * abs(item.flip_ns - other.flip_ns))
        elif label.endswith("static trip"):
            if (item is None) != (other is None):
                found.outcomes.append(f"{label}: {item} against {other}")
            elif item is not None:
                found.trip_mv = max(found.trip_mv, 1000 * abs(item - other))
        elif item != other:
            found.outcomes.append(f"{label}: {item} against {other}")
    return found


def _task(arguments):
    folder, out, whole = arguments
    try:
        return folder, whole, run_sample(folder, out, whole), None
    except CheckError as error:
        return folder, whole, None, str(error)


def check(folders, out, workers=WORKERS):
    """Every sample on both slices, as (sample, Difference, whole seconds, reduced seconds), sample order kept."""
    tasks = [(str(folder), str(out), whole) for folder in folders for whole in (True, False)]
    results = {}
    # a fresh process for each run, as signoff gives each sample one
    with ProcessPoolExecutor(max_workers=workers, max_tasks_per_child=1) as pool:
        for folder, whole, result, error in pool.map(_task, tasks):
            results[folder, whole] = (result, error)
    rows = []
    for folder in folders:
        (whole, failed), (reduced, other) = results[str(folder), True], results[str(folder), False]
        if whole is None or reduced is None:
            found = Difference(math.nan, math.nan, [text for text in (failed, other) if text], math.nan)
            rows.append((Path(folder).name, found, math.nan, math.nan))
            continue
        rows.append((Path(folder).name, compare(whole[:2], reduced[:2]), whole[2], reduced[2]))
    return rows


def report(rows):
    lines = ["sample                         level_mv  trip_mv  flip_ps  whole_s  reduced_s  outcome"]
    for name, found, whole_s, reduced_s in rows:
        outcome = "same" if found.agrees() else "; ".join(found.outcomes) or "outside the tolerance"
        lines.append(f"{name:<30} {found.level_mv:8.3f} {found.trip_mv:8.3f} {found.flip_ps:8.2f} {whole_s:8.1f} "
                     f"{reduced_s:10.1f}  {outcome}")
    ran = [row for row in rows if not math.isnan(row[2])]
    worst_level = max((found.level_mv for _, found, _, _ in ran), default=math.nan)
    worst_trip = max((found.trip_mv for _, found, _, _ in ran), default=math.nan)
    worst_flip = max((found.flip_ps for _, found, _, _ in ran), default=math.nan)
    differing = sum(not found.agrees() for _, found, _, _ in rows)
    whole = sum(row[2] for row in ran) / len(ran) if ran else math.nan
    cut = sum(row[3] for row in ran) / len(ran) if ran else math.nan
    lines.append(f"{len(rows)} samples, {differing} differing; largest level difference {worst_level:.3f} mV, "
                 f"static trip {worst_trip:.3f} mV, flip {worst_flip:.2f} ps; mean sample {whole:.1f} s whole, "
                 f"{cut:.1f} s reduced ({cut / whole:.2f})")
    return lines, differing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.benches.cut_check")
    parser.add_argument("samples", help="a spec run's mc_write folder, or one sample folder with --one")
    parser.add_argument("--out", default="build/cut_check")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--one", choices=("whole", "reduced"), help="run one sample on one slice and print its figures")
    args = parser.parse_args(argv)
    try:
        if args.one:
            figures, _, seconds = run_sample(args.samples, args.out, args.one == "whole")
            for name, value in figures.items():
                print(f"{name} = {value}")
            print(f"seconds = {seconds:.1f}")
            return 0
        folders = sorted((path for path in Path(args.samples).iterdir() if (path / "header.spice").is_file()),
                         key=lambda path: (path.name.rsplit("_", 1)[0], int(path.name.rsplit("_", 1)[1])))
        if not folders:
            raise CheckError(f"{args.samples} holds no sample folder with a header")
        rows = check(folders, args.out, args.workers)
    except CheckError as error:
        print(f"cut_check: {error}", file=sys.stderr)
        return 1
    lines, differing = report(rows)
    print("\n".join(lines))
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "report.txt").write_text("\n".join(lines) + "\n")
    return 1 if differing else 0


if __name__ == "__main__":
    sys.exit(main())
