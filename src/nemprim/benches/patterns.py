"""Expected data of the array's pattern benches, from a model of the array's addressing.

A word is one column of each of the four slices in one row, so word (row, column) holds the cells
(row, slice, column) for slice 0 to 3, and its bit b is DOUT[b] and D[b]. A cell's physical column is
slice * COLUMNS + column. Addresses count columns fastest, so the up order runs through the columns of
a row before the next row. Every state is the level of the cell's storage node q, the one on the BL
side, as a bit.
"""

import math
from dataclasses import dataclass

from .. import blocks

# the rows of the short form; the release form uses every row
SHORT_ROWS = (0, 1, 14, 15)
WORD_COUNTS = {16: SHORT_ROWS, 64: tuple(range(blocks.ROWS))}
# a level further than this share of VDD from its rail decides no bit
DECIDED = 0.1


class PatternError(ValueError):
    """A pattern that cannot be built, or samples that cannot be scored."""


@dataclass(frozen=True, order=True)
class Word:
    row: int
    column: int

    @property
    def address(self):
        return self.row * blocks.COLUMNS + self.column

    def cells(self):
        return tuple((self.row, bit, self.column) for bit in range(blocks.SLICES))

    def __str__(self):
        return f"word {self.address} (row {self.row}, column {self.column})"


def words(count):
    """The words under test in the up order, for 16 (the short form) or 64 (every word)."""
    if isinstance(count, bool) or count not in WORD_COUNTS:
        raise PatternError(f"pattern words: {count!r} is neither 16 nor 64")
    return tuple(Word(row, column) for row in WORD_COUNTS[count] for column in range(blocks.COLUMNS))


def every_cell():
    return tuple((row, bit, column) for row in range(blocks.ROWS) for bit in range(blocks.SLICES)
                 for column in range(blocks.COLUMNS))


def checkerboard_bit(cell):
    row, bit, column = cell
    return (row + bit * blocks.COLUMNS + column) % 2


def cell_name(cell):
    row, bit, column = cell
    return f"cell (row {row}, slice {bit}, column {column})"


@dataclass(frozen=True)
class Cycle:
    """One cycle: write data to a word, or read it and expect data (a bit for each slice)."""
    operation: str
    word: Word
    data: tuple


@dataclass(frozen=True)
class Pattern:
    name: str
    words: tuple
    initial: dict
    cycles: tuple
    final: dict

    def reads(self):
        return [(index, cycle) for index, cycle in enumerate(self.cycles) if cycle.operation == "r"]


def _constant(value):
    return lambda word: tuple(value for _ in range(blocks.SLICES))


def _board(inverse):
    return lambda word: tuple(checkerboard_bit(cell) ^ inverse for cell in word.cells())


CHECKERBOARD = (("up", (("w", _board(0)),)), ("up", (("r", _board(0)),)),
                ("up", (("w", _board(1)),)), ("up", (("r", _board(1)),)))
# MATS+ with a closing read
MARCH = (("up", (("w", _constant(0)),)), ("up", (("r", _constant(0)), ("w", _constant(1)))),
         ("down", (("r", _constant(1)), ("w", _constant(0)))), ("up", (("r", _constant(0)),)))
ELEMENTS = {"checkerboard": CHECKERBOARD, "march": MARCH}


def build(name, count):
    """The cycles, the starting state and the final state of a pattern on count words.

    The words under test start in the inverse of their first write, so that every first write flips
    its cell, and every other cell holds the checkerboard. A read expects what the model holds, and a
    pattern whose reads name other data is refused.
    """
    if name not in ELEMENTS:
        raise PatternError(f"pattern: {name!r} is not one of {', '.join(ELEMENTS)}")
    tested = words(count)
    cycles = []
    for direction, operations in ELEMENTS[name]:
        for word in tested if direction == "up" else tested[::-1]:
            for operation, data in operations:
                cycles.append(Cycle(operation, word, data(word)))

    initial = {cell: checkerboard_bit(cell) for cell in every_cell()}
    first = {}
    for cycle in cycles:
        if cycle.operation == "w" and cycle.word not in first:
            first[cycle.word] = cycle.data
    for word, data in first.items():
        for cell, bit in zip(word.cells(), data):
            initial[cell] = 1 - bit

    state = dict(initial)
    for index, cycle in enumerate(cycles):
        held = tuple(state[cell] for cell in cycle.word.cells())
        if cycle.operation == "w":
            state.update(zip(cycle.word.cells(), cycle.data))
        elif held != cycle.data:
            raise PatternError(f"{name}: cycle {index} reads {cycle.word} expecting {cycle.data}, "
                               f"where the model holds {held}")
    return Pattern(name, tested, initial, tuple(cycles), state)


def decide(level, vdd):
    """The bit that a level stands for, or None between the rails' bands."""
    if level >= (1 - DECIDED) * vdd:
        return 1
    if level <= DECIDED * vdd:
        return 0
    return None


@dataclass(frozen=True)
class Score:
    read_errors: int
    state_errors: int
    first_read: str
    first_state: str

    @property
    def errors(self):
        return self.read_errors + self.state_errors

    def figures(self):
        return {"errors": self.errors, "read_errors": self.read_errors, "state_errors": self.state_errors}

    def notes(self):
        return [f"first failing {what}: {text}" for what, text in (("read", self.first_read),
                                                                   ("cell", self.first_state)) if text]


def _level(value, what):
    try:
        level = float(value)
    except (TypeError, ValueError):
        raise PatternError(f"{what} is not a level: {value!r}") from None
    if not math.isfinite(level):
        raise PatternError(f"{what} is not a finite level: {value!r}")
    return level


def score(pattern, samples, finals, vdd):
    """Count the bits read wrong and the cells left in the wrong state.

    samples holds DOUT's levels, one tuple of a level per bit for each read cycle in order. finals
    holds each cell's storage levels (q, qb) at the end of the run. A missing or garbled sample or
    final state is a PatternError, since the run then has no value. A DOUT level between the rails'
    bands counts as a bit read wrong, and a cell counts wrong unless both its nodes sit within their
    bands.
    """
    reads = pattern.reads()
    samples = list(samples)
    if len(samples) != len(reads):
        raise PatternError(f"{len(samples)} DOUT samples for the {len(reads)} reads of {pattern.name}")
    read_errors, first_read = 0, ""
    for (index, cycle), sample in zip(reads, samples):
        sample = tuple(sample)
        if len(sample) != blocks.SLICES:
            raise PatternError(f"the DOUT sample of cycle {index} holds {len(sample)} bits, not {blocks.SLICES}")
        for bit, (value, expected) in enumerate(zip(sample, cycle.data)):
            level = _level(value, f"DOUT{bit} in cycle {index}")
            if decide(level, vdd) != expected:
                read_errors += 1
                if not first_read:
                    first_read = (f"cycle {index}, {cycle.word}, DOUT{bit} at {level:.3f} V where "
                                  f"{expected} was written")

    missing = [cell for cell in every_cell() if cell not in finals]
    if missing:
        raise PatternError(f"the run left no final state of {len(missing)} cells, the first {cell_name(missing[0])}")
    state_errors, first_state = 0, ""
    for cell in every_cell():
        try:
            q, qb = finals[cell]
        except (TypeError, ValueError):
            raise PatternError(f"the final state of {cell_name(cell)} is not a pair of levels") from None
        q, qb = _level(q, f"q of {cell_name(cell)}"), _level(qb, f"qb of {cell_name(cell)}")
        expected = pattern.final[cell]
        if decide(q, vdd) != expected or decide(qb, vdd) != 1 - expected:
            state_errors += 1
            if not first_state:
                first_state = f"{cell_name(cell)} ends with q at {q:.3f} V and qb at {qb:.3f} V where it should hold {expected}"
    return Score(read_errors, state_errors, first_read, first_state)
