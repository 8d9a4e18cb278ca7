"""make mc: the Monte Carlo write bench at N samples, and a short report of what it found.

N of 40 runs what CI runs, tt at -40 and 85 C. A larger N runs outside CI at tt and at sf -40 C,
where the write margin is smallest. The report gives, per corner and temperature, the missed count
with its quiet and late writes, the late writes that flipped within 20 ps of the end of T_WL, the assist rate per write at VWL, the share of samples that fail without assist and the distribution of the static
boundary_mv. A sample without figures is an error and is counted as such, never as a pass.
"""

import argparse
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..spice import parse_figures, SpiceError

CONFIG = "signoff/nbl_slice.toml"
FIGURES = ("missed", "quiet", "late", "band", "assisted", "unassisted_fail", "boundary_mv")
CI_SAMPLES = 40


@dataclass(frozen=True)
class Condition:
    corner: str
    temperature: int


def conditions(samples):
    found = [Condition("tt", -40), Condition("tt", 85)]
    if samples > CI_SAMPLES:
        found.append(Condition("sf", -40))
    return found


@dataclass
class Tally:
    condition: Condition
    samples: int = 0
    errors: int = 0
    missed: int = 0
    quiet: int = 0
    late: int = 0
    band: int = 0
    assisted: float = 0.0
    unassisted_fail: int = 0
    boundaries: list = None

    def add(self, figures):
        self.samples += 1
        if figures is None:
            self.errors += 1
            return
        self.missed += int(figures["missed"])
        self.quiet += int(figures["quiet"])
        self.late += int(figures["late"])
        self.band += int(figures["band"])
        self.assisted += float(figures["assisted"])
        self.unassisted_fail += int(figures["unassisted_fail"])
        self.boundaries = (self.boundaries or []) + [figures["boundary_mv"]]

    def lines(self):
        judged = self.samples - self.errors
        name = f"{self.condition.corner} {self.condition.temperature} C"
        if not judged:
            return [f"{name}: {self.samples} samples, all in error"]
        values = sorted(self.boundaries)
        tenth = values[max(0, int(0.1 * len(values)) - 1)]
        return [
            f"{name}: {self.samples} samples, {self.errors} in error",
            f"  missed {self.missed} (writes missed: {self.quiet} quiet, {self.late} late, "
            f"{self.band} of them within the last 20 ps of T_WL), "
            f"assist rate {self.assisted / judged:.3f} per write, "
            f"unassisted failures {self.unassisted_fail}",
            f"  static boundary_mv: least {values[0]:.1f}, tenth percentile {tenth:.1f}, "
            f"median {statistics.median(values):.1f}, mean {statistics.mean(values):.1f}, greatest {values[-1]:.1f}",
        ]


def sample_figures(log):
    """The figures of one sample's command log, or None when the sample gave none or some are missing."""
    if not log.is_file():
        return None
    try:
        return parse_figures(log.read_text(), FIGURES)
    except SpiceError:
        return None


def collect(folder, condition):
    """Every sample of a condition that signoff ran into folder."""
    tally = Tally(condition)
    pattern = f"{condition.corner}_temp_{condition.temperature}_sample_*"
    samples = sorted(Path(folder).glob(f"spec/mc_write/{pattern}"))
    if not samples:
        raise FileNotFoundError(f"no sample of {condition.corner} {condition.temperature} C under {folder}")
    for sample in samples:
        tally.add(sample_figures(sample / "command.log"))
    return tally


def run(samples, out):
    tallies = []
    for condition in conditions(samples):
        folder = Path(out) / f"{condition.corner}_{condition.temperature}"
        command = ["signoff", "sim", CONFIG, "mc_write", "--corner", condition.corner, "--schematic",
                   "--samples", str(samples), "--at", f"temp={condition.temperature}", "--out", str(folder)]
        subprocess.run(command, check=True)
        tallies.append(collect(folder, condition))
    return tallies


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.benches.mc_report")
    parser.add_argument("--samples", type=int, default=CI_SAMPLES)
    parser.add_argument("--out", default="build/mc")
    parser.add_argument("--report", default=None)
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("--samples must be at least 1")
    tallies = run(args.samples, args.out)
    lines = [f"mc_write on the schematic, {args.samples} samples per condition, "
             f"made by python -m nemprim.benches.mc_report --samples {args.samples}"]
    for tally in tallies:
        lines += tally.lines()
    text = "\n".join(lines) + "\n"
    print(text, end="")
    report = Path(args.report or Path(args.out) / f"report_{args.samples}.txt")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    failed = any(tally.missed or tally.errors for tally in tallies)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
