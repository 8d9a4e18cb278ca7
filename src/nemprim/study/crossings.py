"""make crossings: the slice's benches at every process corner with the other passive corner.

signoff sim runs the write bench, mc_write with its 40 samples and the SNM bench on the schematic
through signoff/crossings.toml, which adds the crossings that the locked limits leave out. The leaf
benches run at the same points with their corner lines replaced. Their pass lines were written for
tt at 27 C, so a failed pass line at a crossing is a finding, not an error. The table gives each figure
with its margin to the specification's limit.
"""

import argparse
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from .. import spice
from ..benches import leaf
from .run import write_csv

ROOT = Path(__file__).resolve().parents[3]
CONFIG = "signoff/crossings.toml"
LIMITS = ROOT / "signoff" / "nbl_slice.limits.toml"
# each process corner with the passive corner opposite to its own; tt, whose own is typical, with both
CROSSINGS = (("ss", "bcs"), ("ff", "wcs"), ("fs", "bcs"), ("sf", "wcs"), ("tt", "bcs"), ("tt", "wcs"))
TEMPERATURES = (-40, 85)
BENCHES = ("write", "mc_write", "snm")
WRITE_FIGURES = ("time_ns", "nbl_level_mv", "vddh_peak_v", "assist_delay_ns", "quiet", "late",
                 "separation_mv", "boundary_mv", "false_assist")
SAMPLE_FIGURES = ("missed", "quiet", "late", "assisted", "unassisted_fail", "boundary_mv")
ROWS = {"write_time": "time_ns", "nbl_level": "nbl_level_mv", "vddh_peak": "vddh_peak_v", "read_snm": "read_snm_mv"}


class CrossingError(RuntimeError):
    """A crossing whose figures are missing or cannot be read."""


@dataclass(frozen=True)
class Point:
    process: str
    passive: str
    temperature: int

    @property
    def corner(self):
        return f"{self.process}_{self.passive}"

    @property
    def folder(self):
        return f"{self.corner}_temp_{self.temperature}"


def points():
    return [Point(process, passive, temperature) for process, passive in CROSSINGS for temperature in TEMPERATURES]


def limits(path=LIMITS):
    """The min and max of each row the table judges, from the locked limits."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise CrossingError(f"{path} has no row {', '.join(missing)}")
    return {name: (rows[name].get("min"), rows[name].get("max")) for name in ROWS}


def margin(value, bounds):
    """The distance of value inside its bounds to the nearer one, negative outside."""
    low, high = bounds
    found = [value - low] if low is not None else []
    found += [high - value] if high is not None else []
    if not found:
        raise CrossingError("a row with neither a min nor a max")
    return min(found)


def figures(log, names):
    if not log.is_file():
        raise CrossingError(f"{log} is missing")
    try:
        return spice.parse_figures(log.read_text(), names)
    except spice.SpiceError as error:
        raise CrossingError(f"{log}: {error}") from None


def samples(folder, point):
    found = sorted(Path(folder).glob(f"mc_write/{point.folder}_sample_*"))
    if not found:
        raise CrossingError(f"no mc_write sample of {point.folder} under {folder}")
    return [figures(sample / "command.log", SAMPLE_FIGURES) for sample in found]


def leaf_results(point):
    """Every leaf bench at the point: the failed pass lines by deck, or the error of a deck that did not run."""
    results = {}
    for deck in sorted((ROOT / "benches").glob(leaf.PATTERN)):
        try:
            result = leaf.run_deck(deck, corner=(point.process, point.passive, point.temperature))
            results[deck.stem] = list(result.failed)
        except leaf.BenchError as error:
            raise CrossingError(f"{deck.stem} at {point.folder}: {error}") from None
    return results


def row(folder, point, bounds):
    spec = Path(folder) / "spec"
    write = figures(spec / "write" / point.folder / "command.log", WRITE_FIGURES)
    snm = figures(spec / "snm" / point.folder / "post.log", ("read_snm_mv",))
    drawn = samples(spec, point)
    leaves = leaf_results(point)
    failed = [f"{deck}:{name}" for deck, names in leaves.items() for name in names]
    return {
        "corner": point.corner, "temp_c": point.temperature,
        "time_ns": write["time_ns"], "time_margin_ns": margin(write["time_ns"], bounds["write_time"]),
        "nbl_level_mv": write["nbl_level_mv"], "nbl_margin_mv": margin(write["nbl_level_mv"], bounds["nbl_level"]),
        "vddh_peak_v": write["vddh_peak_v"], "vddh_margin_v": margin(write["vddh_peak_v"], bounds["vddh_peak"]),
        "assist_delay_ns": write["assist_delay_ns"], "quiet": int(write["quiet"]), "late": int(write["late"]),
        "separation_mv": write["separation_mv"], "boundary_mv": write["boundary_mv"],
        "false_assist": int(write["false_assist"]),
        "samples": len(drawn), "missed": int(sum(sample["missed"] for sample in drawn)),
        "assist_rate": statistics.mean(sample["assisted"] for sample in drawn),
        "unassisted_fail": int(sum(sample["unassisted_fail"] for sample in drawn)),
        "static_boundary_min_mv": min(sample["boundary_mv"] for sample in drawn),
        "read_snm_mv": snm["read_snm_mv"], "snm_margin_mv": margin(snm["read_snm_mv"], bounds["read_snm"]),
        "leaf_benches": len(leaves), "leaf_failed": " ".join(failed),
    }


def run(out, cores):
    folder = Path(out) / "signoff"
    corners = ",".join(sorted({point.corner for point in points()}))
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corners, "--schematic", "-j", str(cores),
               "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT)
    # signoff sim exits 1 when a row is missed, which the table shows; anything else is a failed run
    if done.returncode not in (0, 1):
        raise CrossingError(f"{' '.join(command)} exited {done.returncode}")
    return folder


def collect(folder):
    bounds = limits()
    return [row(folder, point, bounds) for point in points()]


def write_table(rows, path):
    write_csv(path, [{key: f"{value:.4g}" if isinstance(value, float) else value for key, value in entry.items()}
                     for entry in rows])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.study.crossings")
    parser.add_argument("--out", default="build/study/crossings")
    parser.add_argument("--cores", type=int, default=6)
    parser.add_argument("--collect", action="store_true", help="read an earlier run, run nothing")
    args = parser.parse_args(argv)
    out = Path(args.out)
    started = datetime.now(timezone.utc)
    try:
        folder = out / "signoff" if args.collect else run(out, args.cores)
        rows = collect(folder)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    write_table(rows, out / "crossings.csv")
    # a collection runs nothing, so the stamp stays that of the run it read
    if not args.collect:
        (out / "crossings.stamp").write_text(f"python -m nemprim.study.crossings, started {started:%Y-%m-%d %H:%M} UTC\n")
    for entry in rows:
        print(", ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                        for key, value in entry.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
