"""make loads: the write and mc_write benches with and without the detector's real loads, outside CI.

signoff sim runs the write bench at every corner of the locked limits at -40 and 85 C, and mc_write
with its 40 samples at tt at -40 and 85 C and at ss_bcs at -40 C, each with every combination of the
VDDH well's stated estimate and the bit line coupling of nemprim.benches.loads, on the schematic.
The table gives each figure by condition and loads, and the summary which rows each load misses.
"""

import argparse
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from .. import spice
from ..benches.loads import TILING, TILING_COMMAND, shown
from .crossings import limits, margin
from .run import write_csv

ROOT = Path(__file__).resolve().parents[3]
CONFIG = "signoff/nbl_slice.toml"
CORNERS = ("tt", "ss", "ff", "fs", "sf", "ss_bcs", "ff_wcs")
TEMPERATURES = (-40, 85)
SAMPLED = (("tt", (-40, 85)), ("ss_bcs", (-40,)))
SCALES = (0, 1)
VARIANTS = {(0, 0): "none", (1, 0): "well", (0, 1): "coupling", (1, 1): "both"}
WRITE_FIGURES = ("time_ns", "nbl_level_mv", "vddh_peak_v", "assist_delay_ns", "assist_width_ns", "quiet", "late",
                 "separation_mv", "false_assist")
SAMPLE_FIGURES = ("missed", "quiet", "late", "assisted", "unassisted_fail")
ROWS = {"write_time": "time_ns", "nbl_level": "nbl_level_mv", "vddh_peak": "vddh_peak_v"}
FOLDER = re.compile(r"^(?P<corner>.+?)_coupling_(?P<coupling>[-0-9.]+)_temp_(?P<temp>[-0-9.]+)"
                    r"_well_(?P<well>[-0-9.]+)(?:_sample_(?P<sample>\d+))?$")


class LoadsRunError(RuntimeError):
    """A run of make loads whose figures are missing or cannot be read."""


@dataclass(frozen=True)
class Point:
    corner: str
    temperature: int
    well: int
    coupling: int

    @property
    def variant(self):
        return VARIANTS[self.well, self.coupling]


def parse_folder(name):
    """The point and sample number of a run folder that signoff sim named, or None for another folder."""
    match = FOLDER.match(name)
    if match is None:
        return None
    try:
        values = [float(match.group(key)) for key in ("temp", "well", "coupling")]
    except ValueError:
        return None
    if any(value != int(value) for value in values):
        raise LoadsRunError(f"{name}: a temperature or scale that is not whole")
    temperature, well, coupling = (int(value) for value in values)
    if (well, coupling) not in VARIANTS:
        raise LoadsRunError(f"{name}: scales other than 0 and 1")
    sample = match.group("sample")
    return Point(match.group("corner"), temperature, well, coupling), None if sample is None else int(sample)


def figures(log, names):
    """The figures of one run, or the bench's own error line when it printed none."""
    if not log.is_file():
        raise LoadsRunError(f"{log} is missing")
    text = log.read_text()
    try:
        return spice.parse_figures(text, names)
    except spice.SpiceError:
        said = [line.strip() for line in text.splitlines() if "bench:" in line]
        raise LoadsRunError(f"{log}: {said[-1] if said else 'no figures and no error line'}") from None


def runs(folder, bench):
    """Every run folder of bench under folder, by point and sample."""
    found = {}
    for path in sorted((Path(folder) / "spec" / bench).glob("*")):
        parsed = parse_folder(path.name) if path.is_dir() else None
        if parsed is not None:
            found[parsed] = path
    if not found:
        raise LoadsRunError(f"no run of {bench} under {folder}")
    return found


def write_rows(folder, bounds):
    rows, errors = [], []
    for (point, _), path in sorted(runs(folder, "write").items(), key=lambda item: order(item[0][0])):
        entry = {"corner": point.corner, "temp_c": point.temperature, "loads": point.variant}
        entry.update({name: "" for name in WRITE_FIGURES})
        entry.update({f"{row}_margin": "" for row in ROWS})
        try:
            found = figures(path / "command.log", WRITE_FIGURES)
        except LoadsRunError as error:
            errors.append(str(error))
            rows.append({**entry, "error": str(error)})
            continue
        entry.update({name: found[name] for name in WRITE_FIGURES})
        entry.update({f"{row}_margin": margin(found[name], bounds[row]) for row, name in ROWS.items()})
        rows.append({**entry, "error": ""})
    return rows, errors


def sample_rows(folder):
    grouped = {}
    for (point, sample), path in runs(folder, "mc_write").items():
        if sample is None:
            raise LoadsRunError(f"{path} is an mc_write run without a sample number")
        grouped.setdefault(point, []).append(path)
    rows, errors = [], []
    for point in sorted(grouped, key=order):
        drawn, failed = [], []
        for path in grouped[point]:
            try:
                drawn.append(figures(path / "command.log", SAMPLE_FIGURES))
            except LoadsRunError as error:
                failed.append(str(error))
        errors += failed
        rows.append({
            "corner": point.corner, "temp_c": point.temperature, "loads": point.variant,
            "samples": len(drawn), "errors": len(failed),
            "missed": int(sum(sample["missed"] for sample in drawn)),
            "quiet": int(sum(sample["quiet"] for sample in drawn)),
            "late": int(sum(sample["late"] for sample in drawn)),
            "assist_rate": statistics.mean(sample["assisted"] for sample in drawn) if drawn else float("nan"),
            "unassisted_fail": int(sum(sample["unassisted_fail"] for sample in drawn)),
        })
    return rows, errors


def order(point):
    return (CORNERS.index(point.corner) if point.corner in CORNERS else len(CORNERS), point.temperature,
            list(VARIANTS).index((point.well, point.coupling)))


def misses(write, sampled):
    """Each load variant's missed rows and goals, as lines."""
    lines = []
    for variant in VARIANTS.values():
        found = []
        for row in (entry for entry in write if entry["loads"] == variant):
            where = f"{row['corner']} {row['temp_c']} C"
            if row["error"]:
                found.append(f"no value at {where}")
                continue
            found += [f"{name} at {where}" for name in ROWS if row[f"{name}_margin"] < 0]
            if row["false_assist"]:
                found.append(f"false_assist {row['false_assist']:g} at {where}")
        for row in (entry for entry in sampled if entry["loads"] == variant):
            if row["missed"]:
                found.append(f"missed_detection {row['missed']} of {row['samples']} at {row['corner']} {row['temp_c']} C")
        lines.append(f"{variant}: " + ("; ".join(found) if found else "every row met, no false assist"))
    return lines


def run(out, cores):
    folder = Path(out) / "signoff"
    scales = ",".join(str(scale) for scale in SCALES)
    commands = [["signoff", "sim", CONFIG, "write", "--corner", ",".join(CORNERS),
                 "--at", "temp=" + ",".join(str(value) for value in TEMPERATURES)]]
    for corner, temperatures in SAMPLED:
        commands.append(["signoff", "sim", CONFIG, "mc_write", "--corner", corner, "--samples", "40",
                         "--at", "temp=" + ",".join(str(value) for value in temperatures)])
    for index, command in enumerate(commands):
        command += ["--at", f"well={scales}", "--at", f"coupling={scales}", "--schematic", "-j", str(cores),
                    "--out", str(folder if index == 0 else folder.with_name(f"signoff_{index}"))]
        done = subprocess.run(command, cwd=ROOT)
        # signoff sim exits 1 when a row is missed, which the table shows; anything else is a failed run
        if done.returncode not in (0, 1):
            raise LoadsRunError(f"{' '.join(command)} exited {done.returncode}")
    return [folder] + [folder.with_name(f"signoff_{index}") for index in range(1, len(commands))]


def collect(folders):
    bounds = limits()
    write, errors = write_rows(folders[0], bounds)
    sampled = []
    for folder in folders[1:]:
        rows, failed = sample_rows(folder)
        sampled += rows
        errors += failed
    return write, sampled, errors


def shown_value(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def summary(write, sampled, stamp):
    lines = [f"Made by python -m nemprim.study.loads from the runs started {stamp}, on the schematic, with the",
             f"coupling read from {shown(TILING)} and the well's stated estimate.", ""]
    for name in WRITE_FIGURES:
        lines.append(f"write.{name}: " + " | ".join(VARIANTS.values()))
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                cells = []
                for variant in VARIANTS.values():
                    row = next((entry for entry in write if (entry["corner"], entry["temp_c"], entry["loads"])
                                == (corner, temperature, variant)), None)
                    cells.append("-" if row is None else ("error" if row["error"] else shown_value(row[name])))
                lines.append(f"  {corner} {temperature}: " + " | ".join(cells))
        lines.append("")
    lines.append("mc_write: samples, missed (quiet, late), assist rate, unassisted failures")
    for row in sampled:
        lines.append(f"  {row['corner']} {row['temp_c']} {row['loads']}: {row['samples']}, {row['missed']} "
                     f"({row['quiet']}, {row['late']}), {row['assist_rate']:.4g}, {row['unassisted_fail']}"
                     + (f", {row['errors']} without a value" if row["errors"] else ""))
    lines += ["", "Rows missed by loads:"] + misses(write, sampled)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.study.loads")
    parser.add_argument("--out", default="build/loads")
    parser.add_argument("--cores", type=int, default=6)
    parser.add_argument("--collect", action="store_true", help="read an earlier run, run nothing")
    parser.add_argument("--summary", default="doc/loads/summary.txt")
    args = parser.parse_args(argv)
    out = Path(args.out)
    started = datetime.now(timezone.utc)
    try:
        if not TILING.is_file():
            raise LoadsRunError(f"{TILING} is missing; `{TILING_COMMAND}` writes it")
        folders = ([out / "signoff"] + [out / f"signoff_{index}" for index in range(1, len(SAMPLED) + 1)]
                   if args.collect else run(out, args.cores))
        write, sampled, errors = collect(folders)
    except LoadsRunError as error:
        print(f"loads: {error}", file=sys.stderr)
        return 1
    write_csv(out / "write.csv", [{key: shown_value(value) for key, value in entry.items()} for entry in write])
    write_csv(out / "mc_write.csv", [{key: shown_value(value) for key, value in entry.items()} for entry in sampled])
    stamp_path = out / "loads.stamp"
    if not args.collect:
        stamp_path.write_text(f"{started:%Y-%m-%d %H:%M} UTC\n")
    stamp = stamp_path.read_text().strip() if stamp_path.is_file() else "at an unrecorded time"
    text = summary(write, sampled, stamp)
    Path(args.summary).parent.mkdir(parents=True, exist_ok=True)
    Path(args.summary).write_text(text)
    print(text, end="")
    for error in errors:
        print(f"loads: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
