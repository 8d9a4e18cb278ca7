"""Compare two runs of an array pattern bench, the chosen settings against the reference.

The settings hold when both runs read the same DOUT bits, leave every cell in the same state, and
give every split at SAE within SPLIT_TOLERANCE of the reference's.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

SPLIT_TOLERANCE = 0.10


class RecordError(ValueError):
    """A record that is missing, garbled or not comparable with the other."""


@dataclass(frozen=True)
class Comparison:
    reads: int
    bits: int
    read_differences: int
    cells: int
    state_differences: int
    splits: int
    worst_split: float
    worst_where: str

    @property
    def holds(self):
        return not self.read_differences and not self.state_differences and self.worst_split <= SPLIT_TOLERANCE

    def lines(self):
        return [f"reads: {self.reads} of {self.bits} bits each, {self.read_differences} bits differ",
                f"final states: {self.cells} cells, {self.state_differences} differ",
                f"splits at SAE: {self.splits}, the largest difference {self.worst_split * 100:.2f} % "
                f"of the reference ({self.worst_where}), at most {SPLIT_TOLERANCE * 100:g} % allowed"]


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON: {error}") from None
    keys = ("pattern", "words", "reads", "finals", "splits_mv")
    if not isinstance(found, dict) or any(key not in found for key in keys):
        raise RecordError(f"{path} lacks one of {', '.join(keys)}")
    if not (isinstance(found["reads"], list) and isinstance(found["finals"], dict)
            and isinstance(found["splits_mv"], list)):
        raise RecordError(f"{path} does not hold its reads and splits as lists and its final states by cell")
    return found


def _bits(values, what):
    """A list of bits, where null stands for a level that decided no bit."""
    if not isinstance(values, list):
        raise RecordError(f"{what} is not a list of bits")
    for value in values:
        if value is not None and (isinstance(value, bool) or value not in (0, 1)):
            raise RecordError(f"{what} holds {value!r}, which is no bit")
    return values


def compare(chosen, reference):
    """The differences of the chosen run from the reference run."""
    for key in ("pattern", "words"):
        if chosen[key] != reference[key]:
            raise RecordError(f"the runs differ in {key}: {chosen[key]!r} and {reference[key]!r}")
    if len(chosen["reads"]) != len(reference["reads"]):
        raise RecordError(f"the runs hold {len(chosen['reads'])} and {len(reference['reads'])} reads")
    if not chosen["reads"]:
        raise RecordError("the runs hold no read")
    read_differences = 0
    for index, (mine, theirs) in enumerate(zip(chosen["reads"], reference["reads"])):
        mine = _bits(mine, f"read {index} of the chosen run")
        theirs = _bits(theirs, f"read {index} of the reference run")
        if len(mine) != len(theirs):
            raise RecordError(f"read {index} holds {len(mine)} and {len(theirs)} bits")
        # an undecided level differs from every bit, its own kind included
        read_differences += sum(a != b or a is None for a, b in zip(mine, theirs))
    if set(chosen["finals"]) != set(reference["finals"]) or not chosen["finals"]:
        raise RecordError("the runs hold final states of different cells")
    for name, record in (("chosen", chosen), ("reference", reference)):
        _bits(list(record["finals"].values()), f"the {name} run's final states")
    state_differences = sum(chosen["finals"][cell] != reference["finals"][cell] or chosen["finals"][cell] is None
                            for cell in reference["finals"])

    splits = {}
    for name, record in (("chosen", chosen), ("reference", reference)):
        found = {}
        for entry in record["splits_mv"]:
            try:
                index, bit, split = entry
                split = float(split)
            except (TypeError, ValueError):
                raise RecordError(f"the {name} run's split {entry!r} is not (cycle, bit, mV)") from None
            if not math.isfinite(split):
                raise RecordError(f"the {name} run's split of cycle {index}, DOUT{bit} is not finite")
            found[index, bit] = split
        splits[name] = found
    if set(splits["chosen"]) != set(splits["reference"]) or not splits["reference"]:
        raise RecordError("the runs hold splits of different reads")
    worst, where = -1.0, ""
    for key, split in sorted(splits["reference"].items()):
        if split == 0:
            raise RecordError(f"the reference's split of cycle {key[0]}, DOUT{key[1]} is zero")
        difference = abs(splits["chosen"][key] - split) / abs(split)
        if difference > worst:
            worst, where = difference, f"cycle {key[0]}, DOUT{key[1]}: {splits['chosen'][key]:.1f} against {split:.1f} mV"
    return Comparison(len(reference["reads"]), len(reference["reads"][0]), read_differences,
                      len(reference["finals"]), state_differences, len(splits["reference"]), worst, where)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.benches.array_compare")
    parser.add_argument("chosen", help="record.json of the run with the bench's settings")
    parser.add_argument("reference", help="record.json of the reference run")
    arguments = parser.parse_args(argv)
    try:
        result = compare(load(arguments.chosen), load(arguments.reference))
    except RecordError as error:
        print(f"array comparison: {error}", file=sys.stderr)
        return 1
    for line in result.lines():
        print(line)
    print("the settings hold" if result.holds else "the settings do not hold")
    return 0 if result.holds else 1


if __name__ == "__main__":
    sys.exit(main())
