"""Leaf benches, every benches/leaf_*.sp run with the kit's models and judged by its own pass lines."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..tech import KitError

ROOT = Path(__file__).resolve().parents[3]
PATTERN = "leaf_*.sp"
PASS = "pass_"

ECHO = re.compile(r'^\s*echo\s+"?\s*([A-Za-z_][A-Za-z0-9_]*)\s*=', re.IGNORECASE)
INCLUDE = re.compile(r"^(\s*\.inc(?:lude)?\s+)(\S+)(.*)$", re.IGNORECASE)
MOS_LINE = re.compile(r"^\.lib\s+cornerMOSlv\.lib\s+mos_tt\s*$", re.IGNORECASE)
CAP_LINE = re.compile(r"^\.lib\s+cornerCAP\.lib\s+cap_typ\s*$", re.IGNORECASE)
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


class BenchError(RuntimeError):
    """A leaf bench that did not run or whose figures cannot be judged."""


@dataclass(frozen=True)
class Result:
    deck: str
    values: dict
    failed: tuple

    @property
    def ok(self):
        return not self.failed


def absolute_includes(text, folder):
    """The deck with every relative .include resolved against folder."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = INCLUDE.match(line)
        if match:
            name = match.group(2).strip("\"'")
            path = Path(name) if Path(name).is_absolute() else (Path(folder) / name).resolve()
            if not path.is_file():
                raise BenchError(f"line {number} includes {name}, and {path} is not a file")
            line = f"{match.group(1)}{path}{match.group(3)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def at_corner(text, process, passive, temperature):
    """The deck at another corner: its one MOS corner line, its MIM corner line if it has one, and its
    one temperature line replaced. The pass lines stay those written for tt at 27 C."""
    if process not in PROCESSES:
        raise BenchError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    if passive not in PASSIVES:
        raise BenchError(f"passive corner {passive!r} is not one of {', '.join(PASSIVES)}")
    lines = text.splitlines()
    found = {name: [index for index, line in enumerate(lines) if pattern.match(line.strip())]
             for name, pattern in (("mos", MOS_LINE), ("cap", CAP_LINE), ("temp", TEMP_LINE))}
    for name in ("mos", "temp"):
        if len(found[name]) != 1:
            raise BenchError(f"the deck holds {len(found[name])} {name} lines, not one, so its corner cannot be set")
    if len(found["cap"]) > 1:
        raise BenchError("the deck holds more than one MIM corner line")
    lines[found["mos"][0]] = f".lib cornerMOSlv.lib mos_{process}"
    lines[found["temp"][0]] = f".temp {temperature:g}"
    for index in found["cap"]:
        lines[index] = f".lib cornerCAP.lib cap_{passive}"
    return "\n".join(lines) + "\n"


def figure_names(text):
    """Names of the echo lines of a deck, in their order."""
    names = []
    for line in text.splitlines():
        match = ECHO.match(line)
        if match:
            if match.group(1) in names:
                raise BenchError(f"the deck prints {match.group(1)} twice")
            names.append(match.group(1))
    return names


def judge(deck, values, names):
    figures = [name for name in names if not name.startswith(PASS)]
    checks = [name for name in names if name.startswith(PASS)]
    if not figures:
        raise BenchError("the deck prints no figures")

    unchecked = [name for name in figures if PASS + name not in checks]
    if unchecked:
        raise BenchError(f"no pass line for {', '.join(unchecked)}")
    orphans = [name for name in checks if name[len(PASS):] not in figures]
    if orphans:
        raise BenchError(f"no figure for {', '.join(orphans)}")
    for name in checks:
        if values[name] not in (0.0, 1.0):
            raise BenchError(f"{name} = {values[name]:g} is neither 1 nor 0")

    failed = tuple(name for name in checks if values[name] == 0.0)
    return Result(deck, {name: values[name] for name in names}, failed)


def read_output(deck, text, names):
    """Judge the printed output of a deck whose echo lines give names."""
    try:
        values = spice.parse_figures(text, figures=names)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return judge(deck, values, names)


def run_deck(path, corner=None, **options):
    """Run a deck at tt 27 C, or at corner, a (process, passive, temperature) triple."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    if corner is not None:
        text = at_corner(text, *corner)
    names = figure_names(text)
    if not names:
        raise BenchError("the deck prints no figures")
    deck = absolute_includes(text, path.parent)

    try:
        values = spice.run(deck, figures=names, **options)
    except (spice.SpiceError, KitError) as error:
        raise BenchError(str(error)) from None
    return judge(path.stem, values, names)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nemprim.benches.leaf",
        description="Run the leaf benches at tt 27 C and print their figures.")
    parser.add_argument("decks", nargs="*", type=Path,
                        help=f"decks to run (default: every benches/{PATTERN} of the project)")
    arguments = parser.parse_args(argv)

    decks = arguments.decks or sorted((ROOT / "benches").glob(PATTERN))
    if not decks:
        print(f"leaf: no {PATTERN} under {ROOT / 'benches'}", file=sys.stderr)
        return 1

    failures = 0
    for deck in decks:
        try:
            result = run_deck(deck)
        except BenchError as error:
            print(f"{deck.stem} error", flush=True)
            print(f"leaf: {deck}: {error}", file=sys.stderr, flush=True)
            failures += 1
            continue
        for name, value in result.values.items():
            print(f"{result.deck}.{name} = {value:.6g}")
        if result.ok:
            print(f"{result.deck} pass", flush=True)
        else:
            print(f"{result.deck} fail", flush=True)
            print(f"leaf: {deck}: {' '.join(name + ' = 0' for name in result.failed)}",
                  file=sys.stderr, flush=True)
            failures += 1

    print(f"{len(decks) - failures} of {len(decks)} leaf benches pass")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
