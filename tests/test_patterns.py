import json
import math
from pathlib import Path

import pytest

from nemprim import blocks
from nemprim.benches import patterns
from nemprim.benches.patterns import PatternError, Word

VDD = 0.9
CASES = Path(__file__).parent / "cases" / "array_dout"


def test_short_form_words_are_rows_0_1_14_15_in_the_up_order():
    found = patterns.words(16)
    assert [word.row for word in found] == [0] * 4 + [1] * 4 + [14] * 4 + [15] * 4
    assert [word.column for word in found] == [0, 1, 2, 3] * 4
    assert [word.address for word in found] == sorted(word.address for word in found)
    assert len(patterns.words(64)) == 64
    assert {word.row for word in patterns.words(64)} == set(range(blocks.ROWS))


@pytest.mark.parametrize("count", [15, 17, 0, 32, True, "16", None, 16.5])
def test_other_word_counts_fail(count):
    with pytest.raises(PatternError):
        patterns.words(count)


def test_unknown_pattern_fails():
    with pytest.raises(PatternError, match="not one of"):
        patterns.build("walking", 16)


@pytest.mark.parametrize("name, per_word", [("checkerboard", 4), ("march", 6)])
@pytest.mark.parametrize("count", [16, 64])
def test_cycle_counts(name, per_word, count):
    assert len(patterns.build(name, count).cycles) == per_word * count


def test_a_word_is_one_column_of_each_slice():
    assert Word(14, 2).cells() == ((14, 0, 2), (14, 1, 2), (14, 2, 2), (14, 3, 2))
    assert Word(14, 2).address == 58


@pytest.mark.parametrize("name", ["checkerboard", "march"])
@pytest.mark.parametrize("count", [16, 64])
def test_every_tested_cell_is_written_and_read_in_both_values(name, count):
    pattern = patterns.build(name, count)
    written, read = {}, {}
    for cycle in pattern.cycles:
        into = written if cycle.operation == "w" else read
        for cell, bit in zip(cycle.word.cells(), cycle.data):
            into.setdefault(cell, set()).add(bit)
    tested = {cell for word in pattern.words for cell in word.cells()}
    assert len(tested) == 4 * count
    assert set(written) == tested and set(read) == tested
    assert all(values == {0, 1} for values in written.values())
    assert all(values == {0, 1} for values in read.values())


@pytest.mark.parametrize("name", ["checkerboard", "march"])
def test_every_first_write_flips_its_cell(name):
    pattern = patterns.build(name, 16)
    seen = set()
    for cycle in pattern.cycles:
        if cycle.operation == "w" and cycle.word not in seen:
            seen.add(cycle.word)
            assert all(pattern.initial[cell] != bit for cell, bit in zip(cycle.word.cells(), cycle.data))
    assert len(seen) == 16


@pytest.mark.parametrize("name", ["checkerboard", "march"])
def test_the_background_holds_the_checkerboard_throughout(name):
    pattern = patterns.build(name, 16)
    untested = [cell for cell in patterns.every_cell() if cell[0] not in patterns.SHORT_ROWS]
    assert len(untested) == 192
    for cell in untested:
        assert pattern.initial[cell] == pattern.final[cell] == patterns.checkerboard_bit(cell)
    # neighbours in a row and in a column differ
    assert patterns.checkerboard_bit((5, 0, 3)) != patterns.checkerboard_bit((5, 1, 0))
    assert patterns.checkerboard_bit((5, 1, 0)) != patterns.checkerboard_bit((6, 1, 0))


def test_checkerboard_ends_in_its_inverse():
    pattern = patterns.build("checkerboard", 16)
    for word in pattern.words:
        for cell in word.cells():
            assert pattern.final[cell] == 1 - patterns.checkerboard_bit(cell)
    operations = [cycle.operation for cycle in pattern.cycles]
    assert operations == ["w"] * 16 + ["r"] * 16 + ["w"] * 16 + ["r"] * 16


def test_march_runs_mats_plus_in_its_address_orders():
    pattern = patterns.build("march", 16)
    cycles = pattern.cycles
    first, second, third, fourth = cycles[:16], cycles[16:48], cycles[48:80], cycles[80:]
    up = [word.address for word in pattern.words]
    assert [cycle.word.address for cycle in first] == up
    assert [cycle.word.address for cycle in second[::2]] == up
    assert [cycle.word.address for cycle in third[::2]] == up[::-1]
    assert [cycle.word.address for cycle in fourth] == up
    assert [(cycle.operation, cycle.data[0]) for cycle in second[:2]] == [("r", 0), ("w", 1)]
    assert [(cycle.operation, cycle.data[0]) for cycle in third[:2]] == [("r", 1), ("w", 0)]
    assert all(cycle.operation == "r" and cycle.data == (0, 0, 0, 0) for cycle in fourth)
    assert all(pattern.final[cell] == 0 for word in pattern.words for cell in word.cells())


def test_a_pattern_whose_reads_disagree_with_the_model_is_refused(monkeypatch):
    wrong = (("up", (("w", patterns._constant(0)),)), ("up", (("r", patterns._constant(1)),)))
    monkeypatch.setitem(patterns.ELEMENTS, "wrong", wrong)
    with pytest.raises(PatternError, match="model holds"):
        patterns.build("wrong", 16)


def ideal(pattern):
    samples = [tuple(VDD * bit for bit in cycle.data) for _, cycle in pattern.reads()]
    finals = {cell: (VDD * bit, VDD * (1 - bit)) for cell, bit in pattern.final.items()}
    return samples, finals


@pytest.mark.parametrize("name", ["checkerboard", "march"])
def test_ideal_samples_score_no_error(name):
    pattern = patterns.build(name, 16)
    result = patterns.score(pattern, *ideal(pattern), VDD)
    assert result.figures() == {"errors": 0, "read_errors": 0, "state_errors": 0}
    assert result.notes() == []


def recorded():
    """DOUT levels of every read of the march on 16 words, from a run of the bench at tt 27 C."""
    found = json.loads((CASES / "march_16_tt_27.json").read_text())
    return [tuple(sample) for sample in found["dout_v"]]


def test_the_recorded_march_scores_no_error():
    pattern = patterns.build("march", 16)
    _, finals = ideal(pattern)
    assert patterns.score(pattern, recorded(), finals, VDD).errors == 0


def test_a_planted_wrong_bit_counts_once_and_is_named():
    pattern = patterns.build("march", 16)
    samples = recorded()
    _, finals = ideal(pattern)
    index, cycle = pattern.reads()[20]
    planted = list(samples[20])
    planted[2] = VDD - planted[2]
    samples[20] = tuple(planted)
    result = patterns.score(pattern, samples, finals, VDD)
    assert (result.read_errors, result.state_errors, result.errors) == (1, 0, 1)
    assert f"cycle {index}" in result.first_read and "DOUT2" in result.first_read
    assert str(cycle.word) in result.first_read


def test_the_earliest_of_two_failing_reads_is_named():
    pattern = patterns.build("checkerboard", 16)
    samples, finals = ideal(pattern)
    for index in (30, 3):
        samples[index] = tuple(VDD - level for level in samples[index])
    result = patterns.score(pattern, samples, finals, VDD)
    assert result.read_errors == 8
    assert result.first_read.startswith(f"cycle {pattern.reads()[3][0]},")


@pytest.mark.parametrize("level, counted", [(0.1 * VDD - 0.001, 0), (0.1 * VDD + 0.001, 1), (VDD / 2, 1)])
def test_a_low_level_just_inside_and_past_the_band(level, counted):
    pattern = patterns.build("march", 16)
    samples, finals = ideal(pattern)
    assert pattern.reads()[0][1].data[0] == 0
    samples[0] = (level,) + samples[0][1:]
    assert patterns.score(pattern, samples, finals, VDD).read_errors == counted


@pytest.mark.parametrize("level, counted", [(0.9 * VDD + 0.001, 0), (0.9 * VDD - 0.001, 1)])
def test_a_high_level_just_inside_and_past_the_band(level, counted):
    pattern = patterns.build("march", 16)
    samples, finals = ideal(pattern)
    index = next(position for position, (_, cycle) in enumerate(pattern.reads()) if cycle.data[0] == 1)
    samples[index] = (level,) + samples[index][1:]
    assert patterns.score(pattern, samples, finals, VDD).read_errors == counted


def test_a_flipped_cell_that_is_never_read_counts():
    pattern = patterns.build("march", 16)
    samples, finals = ideal(pattern)
    cell = (7, 3, 1)
    bit = pattern.final[cell]
    finals[cell] = (VDD * (1 - bit), VDD * bit)
    result = patterns.score(pattern, samples, finals, VDD)
    assert (result.read_errors, result.state_errors) == (0, 1)
    assert "row 7, slice 3, column 1" in result.first_state


def test_a_cell_at_its_metastable_point_counts():
    pattern = patterns.build("march", 16)
    samples, finals = ideal(pattern)
    finals[0, 0, 0] = (0.45, 0.45)
    assert patterns.score(pattern, samples, finals, VDD).state_errors == 1


def test_a_lost_sample_fails():
    pattern = patterns.build("march", 16)
    samples, finals = ideal(pattern)
    with pytest.raises(PatternError, match="DOUT samples"):
        patterns.score(pattern, samples[:-1], finals, VDD)
    samples[4] = samples[4][:3]
    with pytest.raises(PatternError, match="3 bits"):
        patterns.score(pattern, samples, finals, VDD)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "x", None])
def test_a_garbled_sample_fails(garbled):
    pattern = patterns.build("march", 16)
    samples, finals = ideal(pattern)
    samples[2] = (garbled,) + samples[2][1:]
    with pytest.raises(PatternError):
        patterns.score(pattern, samples, finals, VDD)


def test_a_lost_or_garbled_final_state_fails():
    pattern = patterns.build("checkerboard", 16)
    samples, finals = ideal(pattern)
    del finals[9, 2, 3]
    with pytest.raises(PatternError, match="no final state of 1 cells"):
        patterns.score(pattern, samples, finals, VDD)
    samples, finals = ideal(pattern)
    finals[9, 2, 3] = (0.0,)
    with pytest.raises(PatternError, match="not a pair"):
        patterns.score(pattern, samples, finals, VDD)
    finals[9, 2, 3] = (0.0, math.nan)
    with pytest.raises(PatternError, match="not a finite level"):
        patterns.score(pattern, samples, finals, VDD)


@pytest.mark.xfail(strict=True, reason="listed miss: both patterns write one value into every bit of a word, "
                                       "so outputs swapped between slices read right (doc/benches.rst)")
@pytest.mark.parametrize("name", ["checkerboard", "march"])
def test_outputs_swapped_between_slices_are_caught(name):
    pattern = patterns.build(name, 16)
    samples, finals = ideal(pattern)
    swapped = [(sample[1], sample[0]) + sample[2:] for sample in samples]
    assert patterns.score(pattern, swapped, finals, VDD).read_errors > 0
