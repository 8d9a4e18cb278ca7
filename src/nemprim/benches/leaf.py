"""Leaf benches, every benches/leaf_*.sp run with the kit's models and judged by its own pass lines."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..tech import KitError

ROOT = Path(__file__).resolve().parents[3]
NETLIST = ROOT / "netlist"
EXTRACTED = ROOT / "build" / "extracted"
VIEWS = ("schematic", "extracted")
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


def drawn_cells(text, folder):
    """Cells whose hand-written schematic the deck includes from netlist/."""
    found = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            path = (Path(folder) / match.group(2).strip("\"'")).resolve()
            if path.parent == NETLIST:
                found.append(path.stem)
    return found


def extracted_includes(text, folder, extracted=EXTRACTED):
    """The deck with each included schematic of netlist/ swapped for signoff's extraction of the cell."""
    lines = []
    swapped = 0
    for number, line in enumerate(text.splitlines(), start=1):
        match = INCLUDE.match(line)
        if match:
            path = (Path(folder) / match.group(2).strip("\"'")).resolve()
            if path.parent == NETLIST:
                drawn = Path(extracted) / path.name
                if not drawn.is_file():
                    raise BenchError(f"line {number} includes {path.name}, which has no extraction {drawn}; "
                                     f"run signoff extract signoff/nbl_slice.toml {path.stem}")
                line = f"{match.group(1)}{drawn}{match.group(3)}"
                swapped += 1
        lines.append(line)
    if not swapped:
        raise BenchError("the deck includes no schematic of netlist/ to swap for its extraction")
    return "\n".join(lines) + "\n"


def run_deck(path, corner=None, view="schematic", **options):
    """Run a deck at tt 27 C, or at corner, a (process, passive, temperature) triple, on the schematic or on
    signoff's extraction of the cells that it includes."""
    path = Path(path)
    if view not in VIEWS:
        raise BenchError(f"view {view!r} is not one of {', '.join(VIEWS)}")
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    if corner is not None:
        text = at_corner(text, *corner)
    names = figure_names(text)
    if not names:
        raise BenchError("the deck prints no figures")
    if view == "extracted":
        text = extracted_includes(text, path.parent)
    deck = absolute_includes(text, path.parent)

    try:
        values = spice.run(deck, figures=names, **options)
    except (spice.SpiceError, KitError) as error:
        raise BenchError(str(error)) from None
    return judge(path.stem, values, names)


def change(schematic, extracted):
    """The extracted figure's change from the schematic's in per cent, or None where the schematic's is 0."""
    if schematic == 0:
        return None
    return 100.0 * (extracted - schematic) / abs(schematic)


def comparison_rows(schematic, extracted, limit=10.0):
    """(figure, schematic value, extracted value, change in per cent, moved) for each figure of both results."""
    rows = []
    for name, value in schematic.values.items():
        if name.startswith(PASS):
            continue
        if name not in extracted.values:
            raise BenchError(f"{schematic.deck}: the extracted run lacks {name}")
        other = extracted.values[name]
        moved = change(value, other)
        rows.append((name, value, other, moved, moved is None and other != value or
                     moved is not None and abs(moved) > limit))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nemprim.benches.leaf",
        description="Run the leaf benches at tt 27 C and print their figures.")
    parser.add_argument("decks", nargs="*", type=Path,
                        help=f"decks to run (default: every benches/{PATTERN} of the project, and with "
                             f"--view extracted those whose cells are drawn)")
    parser.add_argument("--view", choices=VIEWS, default="schematic",
                        help="run on the hand-written schematics or on signoff's extraction of the drawn cells")
    parser.add_argument("--compare", action="store_true",
                        help="run the drawn cells' decks in both views and print each figure's change")
    arguments = parser.parse_args(argv)
    if arguments.compare:
        return compare(arguments.decks)

    decks = arguments.decks or sorted((ROOT / "benches").glob(PATTERN))
    if not decks:
        print(f"leaf: no {PATTERN} under {ROOT / 'benches'}", file=sys.stderr)
        return 1
    if arguments.view == "extracted" and not arguments.decks:
        decks = extracted_decks(decks)
        if not decks:
            return 1

    failures = 0
    for deck in decks:
        try:
            result = run_deck(deck, view=arguments.view)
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


def extracted_decks(decks):
    """The decks whose every included cell has an extraction, naming the others."""
    drawn = []
    for deck in decks:
        cells = drawn_cells(deck.read_text(), deck.parent)
        if cells and all((EXTRACTED / f"{cell}.spice").is_file() for cell in cells):
            drawn.append(deck)
        else:
            print(f"{deck.stem} not run: a cell it includes has no extraction, because it is not drawn yet")
    if not drawn:
        print(f"leaf: no deck's cells are extracted under {EXTRACTED}", file=sys.stderr)
    return drawn


def compare(decks):
    decks = extracted_decks(decks or sorted((ROOT / "benches").glob(PATTERN)))
    if not decks:
        return 1
    failures = 0
    for deck in decks:
        try:
            rows = comparison_rows(run_deck(deck), run_deck(deck, view="extracted"))
        except BenchError as error:
            print(f"{deck.stem} error")
            print(f"leaf: {deck}: {error}", file=sys.stderr)
            failures += 1
            continue
        for name, value, other, moved, flagged in rows:
            text = "n/a" if moved is None else f"{moved:+.1f} %"
            print(f"{deck.stem}.{name} schematic {value:.6g} extracted {other:.6g} change {text}"
                  f"{' moved' if flagged else ''}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
