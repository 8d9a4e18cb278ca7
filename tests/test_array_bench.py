import dataclasses
import json
import math

import numpy
import pytest

from nemprim import blocks
from nemprim.benches import array, array_compare, loads, patterns
from nemprim.benches.array_compare import RecordError
from nemprim.benches.slice import BenchError
from nemprim.sizing.timing import EDGE, TIMING

from conftest import corner_header

VDD = 0.9
PERIOD = TIMING.cycle


@pytest.fixture(scope="module")
def composed_array(tmp_path_factory, tech):
    folder = tmp_path_factory.mktemp("array")
    path = folder / "cells.spice"
    text = blocks.nbl_array(tech).netlist(leaves=True)
    path.write_text("* The cells of bench array_march\n* nbl_array\n" + text)
    return path


def test_every_cell_bit_line_and_latch_is_found(composed_array):
    nets = array.find_nets(composed_array)
    assert len(nets.cells) == 256
    assert len({net for pair in nets.cells.values() for net in pair}) == 512
    assert nets.cells[14, 2, 3] == ("xa.xslice2.xcell14_3.q", "xa.xslice2.xcell14_3.qb")
    assert nets.bitlines[1, 0] == ("xa.xslice1.bl0", "xa.xslice1.blb0")
    assert nets.latches[3] == ("DOUT3", "xa.xslice3.xsa.dout_b")


def test_a_netlist_without_a_cell_fails(composed_array, tmp_path):
    text = composed_array.read_text().replace("XCELL7_2 BL2 BLB2 WL7 VDD VSS bitcell\n", "")
    assert text != composed_array.read_text()
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(BenchError, match="WL7"):
        array.find_nets(path)


def test_the_schedule_gives_each_cycle_its_controls():
    pattern = patterns.build("march", 16)
    found = array.schedule(pattern, VDD)
    rises = {port: [points[index][0] for index in range(1, len(points))
                    if points[index][1] == VDD and points[index - 1][1] == 0]
             for port, points in found.items() if not port.startswith("D")}
    writes = [index for index, cycle in enumerate(pattern.cycles) if cycle.operation == "w"]
    reads = [index for index, _ in pattern.reads()]
    assert len(rises["PCH_B"]) == 96
    assert rises["WREN"] == pytest.approx([index * PERIOD + TIMING.precharge_off + EDGE for index in writes])
    assert rises["SEL"] == pytest.approx([index * PERIOD + TIMING.select_on + EDGE for index in writes])
    assert rises["SAE"] == pytest.approx([index * PERIOD + TIMING.amplifier_on + EDGE for index in reads])
    on_row_14 = [index for index, cycle in enumerate(pattern.cycles) if cycle.word.row == 14]
    assert rises["WL14"] == pytest.approx([index * PERIOD + TIMING.wordline_on + EDGE for index in on_row_14])
    assert rises["WL5"] == []
    on_column_3 = [index for index, cycle in enumerate(pattern.cycles) if cycle.word.column == 3]
    assert len(rises["COL3"]) == len(on_column_3) == 24


def test_data_changes_at_the_start_of_a_write_and_holds_through_reads():
    pattern = patterns.build("march", 16)
    points = array.schedule(pattern, VDD)["D2"]
    # up(w0) from a first level of 0, then the first w1 is cycle 17
    assert points[0] == (0.0, 0.0)
    assert points[1:3] == [(17 * PERIOD, 0.0), (17 * PERIOD + EDGE, VDD)]
    level = [level for moment, level in points if moment <= 40 * PERIOD][-1]
    assert level == VDD


def test_pulses_and_levels():
    assert array.pulse_points(1.0, [(1.0, 2.0)]) == [(0.0, 0.0), (1.0, 0.0), (1.0 + EDGE, 1.0), (2.0, 1.0),
                                               (2.0 + EDGE, 0.0)]
    assert array.levels(0.0, [(0.0, 0.0), (3.0, 0.9), (5.0, 0.9)]) == [(0.0, 0.0), (3.0, 0.0), (3.0 + EDGE, 0.9)]
    assert array.pwl([(0.0, 0.0), (1.5, 0.9)]) == "pwl(0n 0 1.5n 0.9)"


def short_pattern():
    """A write of word 6 and a read of it, from the march on 16 words."""
    pattern = patterns.build("march", 16)
    write = next(cycle for cycle in pattern.cycles if cycle.operation == "w" and cycle.data[0] == 1)
    read = patterns.Cycle("r", write.word, write.data)
    final = dict(pattern.initial)
    final.update(zip(write.word.cells(), write.data))
    return dataclasses.replace(pattern, cycles=(write, read), final=final)


def synthetic(pattern, swapped=False, rise_at=TIMING.amplifier_on + 0.1):
    """Waveforms of an ideal run: SAE rising once per read, bit lines split by 0.3 V the right way."""
    moments = numpy.linspace(0, len(pattern.cycles) * PERIOD, 20 * len(pattern.cycles) * 72 + 1)
    waves = {"sae": numpy.zeros_like(moments)}
    for bit in range(blocks.SLICES):
        waves[f"dout{bit}"] = numpy.zeros_like(moments)
        for column in range(blocks.COLUMNS):
            for side in ("bl", "blb"):
                waves[f"xa.xslice{bit}.{side}{column}"] = numpy.full_like(moments, VDD)
    for index, cycle in enumerate(pattern.cycles):
        start = index * PERIOD
        inside = (moments >= start) & (moments < start + PERIOD)
        if cycle.operation != "r":
            continue
        waves["sae"] += numpy.interp(moments, [start + rise_at - 0.05, start + rise_at + 0.05], [0, VDD]) * inside
        for bit, value in enumerate(cycle.data):
            low = "blb" if value ^ swapped else "bl"
            waves[f"xa.xslice{bit}.{low}{cycle.word.column}"][inside] = VDD - 0.3
            waves[f"dout{bit}"][moments >= start + TIMING.amplifier_on] = VDD * value
    return moments, waves


class Bench:
    def __init__(self, pattern, nets):
        self.pattern, self.nets, self.vdd, self.timing = pattern, nets, VDD, TIMING
        self.step_ps, self.options = 200, "klu"


def test_sense_times_are_interpolated_where_sae_crosses_half_vdd():
    pattern = short_pattern()
    moments, waves = synthetic(pattern)
    found = array.sense_times(moments, waves["sae"], pattern, VDD)
    assert found == pytest.approx([PERIOD + TIMING.amplifier_on + 0.1], abs=1e-6)


def test_sae_that_never_rises_in_a_read_fails():
    pattern = short_pattern()
    moments, waves = synthetic(pattern)
    with pytest.raises(BenchError, match="read cycle 1"):
        array.sense_times(moments, numpy.zeros_like(moments), pattern, VDD)


def test_a_correct_read_gives_positive_splits_and_a_swapped_one_negative(composed_array):
    nets = array.find_nets(composed_array)
    pattern = short_pattern()
    for swapped, sign in ((False, 1), (True, -1)):
        moments, waves = synthetic(pattern, swapped)
        for q, qb in nets.cells.values():
            waves[q.lower()] = numpy.zeros_like(moments)
            waves[qb.lower()] = numpy.full_like(moments, VDD)
        samples, finals, splits = array.measure(Bench(pattern, nets), moments, waves)
        assert samples == [tuple(VDD * bit for bit in pattern.cycles[1].data)]
        assert [split for _, _, split in splits] == pytest.approx([sign * 0.3] * 4)
        assert finals[0, 0, 0] == (0.0, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_split_is_picked_in_either_order(order):
    splits = [(3, 0, 0.25), (7, 2, 0.11), (9, 1, 0.4)][::order]
    assert array.least_split(splits) == (7, 2, 0.11)


@pytest.mark.parametrize("text", [None, "", "sixteen", "15", "16.5"])
def test_a_missing_or_wrong_word_count_fails(monkeypatch, text, tmp_path, composed_array, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(corner_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(composed_array))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.9")
    if text is None:
        monkeypatch.delenv("SIGNOFF_PATTERN_WORDS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_PATTERN_WORDS", text)
    assert array.main(["march"]) == 1
    assert "array bench:" in capsys.readouterr().err


@pytest.mark.parametrize("step", ["0", "-20"])
def test_a_maximum_step_that_is_not_positive_fails(monkeypatch, step, tmp_path, composed_array, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(corner_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(composed_array))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.9")
    monkeypatch.setenv("SIGNOFF_PATTERN_WORDS", "16")
    assert array.main(["march", "--step-ps", step]) == 1
    assert "must be positive" in capsys.readouterr().err


def test_a_write_then_a_read_of_one_word_at_tt(tmp_path, composed_array):
    """One ngspice run of two cycles on the schematic: the word is written, read back and held."""
    pattern = short_pattern()
    bench = array.Array(corner_header(tmp_path), composed_array, tmp_path, VDD, pattern)
    moments, waves = bench.run()
    samples, finals, splits = array.measure(bench, moments, waves)
    result = patterns.score(pattern, samples, finals, VDD)
    assert result.figures() == {"errors": 0, "read_errors": 0, "state_errors": 0}
    assert samples[0] == pytest.approx(tuple(VDD * bit for bit in pattern.cycles[1].data), abs=0.05)
    assert min(split for _, _, split in splits) > 0.2
    found = array.record(bench, samples, finals, splits)
    assert found["reads"] == [list(pattern.cycles[1].data)]


TILING = """* bitcell_2x2, extracted by Magic
.subckt bitcell_2x2 BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS
Cw0 BL0 BLB0 8.0e-17
Cw1 BL1 BLB1 9.0e-17
Cw2 BLB0 BLB1 1.0e-15
Cw3 BL0 VSS 3.0e-16
.ends bitcell_2x2
"""


def tiling(folder, text=TILING):
    path = folder / "bitcell_2x2.spice"
    path.write_text(text)
    return path


def coupling(deck):
    """The deck's coupling capacitors in fF, by the unordered pair of their nets."""
    found = {}
    for line in deck.splitlines():
        if line.startswith("cload_"):
            _, a, b, value = line.split()
            assert value.endswith("f")
            found[frozenset((a, b))] = float(value[:-1])
    return found


def test_the_deck_couples_facing_lines_within_and_between_slices(tmp_path, composed_array):
    # two rows of the tiling stand for sixteen, so every figure is eight times the tiling's
    found = loads.read_coupling(tiling(tmp_path))
    bench = array.Array(corner_header(tmp_path), composed_array, tmp_path, VDD, short_pattern(),
                        loads=loads.Loads(0.0, found))
    pairs = coupling(bench.deck())
    net = lambda bit, name: f"xa.xslice{bit}.{name}"
    facing = {frozenset((net(bit, a), net(bit, b))) for bit in range(4)
              for a, b in (("blb0", "blb1"), ("bl1", "bl2"), ("blb2", "blb3"))}
    facing |= {frozenset((net(bit, "bl3"), net(bit + 1, "bl0"))) for bit in range(3)}
    within = {frozenset(bench.nets.bitlines[bit, column]) for bit in range(4) for column in range(4)}
    assert set(pairs) == facing | within
    assert frozenset((net(3, "bl3"), net(0, "bl0"))) not in pairs
    assert all(pairs[pair] == pytest.approx(8.0) for pair in facing)
    assert all(pairs[pair] == pytest.approx(0.72) for pair in within)
    every_line = {line for pair in bench.nets.bitlines.values() for line in pair}
    assert {line for pair in pairs for line in pair} == every_line


def test_the_deck_holds_no_coupling_without_loads(tmp_path, composed_array):
    bench = array.Array(corner_header(tmp_path), composed_array, tmp_path, VDD, short_pattern())
    assert "cload" not in bench.deck()


def test_the_array_takes_the_coupling_and_leaves_out_the_well(tmp_path):
    environ = {"SIGNOFF_WELL": "1", "SIGNOFF_COUPLING": "0.5"}
    found = array.array_loads("schematic", environ, tiling(tmp_path))
    assert found.well_ff == 0
    assert found.coupling.facing_ff == pytest.approx(4.0)
    assert not any("well and wiring" in note for note in found.notes())
    assert array.array_loads("extracted", environ, tiling(tmp_path)).coupling is None
    assert array.array_loads("schematic", {"SIGNOFF_COUPLING": "0"}, tmp_path / "missing.spice") == loads.NONE
    with pytest.raises(loads.LoadsError, match="is missing"):
        array.array_loads("schematic", {}, tmp_path / "missing.spice")


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    (TILING.replace("Cw2 BLB0 BLB1 1.0e-15", "Cw2 BLB0 BLB1"), "cannot read the wiring line"),
    (TILING.replace("1.0e-15", "strong"), "has no capacitance"),
    (TILING.replace("Cw2 BLB0 BLB1", "Cw2 BLB0 VDD"), "between BLB0 and BLB1"),
    (TILING.replace(" WL0 WL1", ""), "no word line port"),
])
def test_a_missing_or_garbled_extraction_fails(tmp_path, text, message):
    path = tmp_path / "bitcell_2x2.spice" if text is None else tiling(tmp_path, text)
    with pytest.raises(loads.LoadsError, match=message):
        array.array_loads("schematic", {"SIGNOFF_COUPLING": "1"}, path)


def test_the_bench_fails_on_a_missing_extraction(monkeypatch, tmp_path, composed_array, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(corner_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(composed_array))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.9")
    monkeypatch.setenv("SIGNOFF_PATTERN_WORDS", "16")
    monkeypatch.setenv("SIGNOFF_COUPLING", "1")
    monkeypatch.setattr(loads, "TILING", tmp_path / "bitcell_2x2.spice")
    assert array.main(["march"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("array bench:") and "bitcell_2x2" in error


def record(**change):
    found = {"pattern": "march", "words": 16, "reads": [[0, 0, 0, 0], [1, 1, 1, 1]],
             "finals": {"0 0 0": 0, "0 1 0": 1}, "splits_mv": [[16, 0, 500.0], [16, 1, 400.0], [18, 0, 300.0]]}
    found.update(change)
    return json.loads(json.dumps(found))


def test_equal_records_hold():
    result = array_compare.compare(record(), record())
    assert result.holds and result.worst_split == 0


def test_a_differing_or_undecided_bit_does_not_hold():
    assert array_compare.compare(record(reads=[[0, 0, 0, 0], [1, 0, 1, 1]]), record()).read_differences == 1
    assert array_compare.compare(record(reads=[[0, 0, None, 0], [1, 1, 1, 1]]), record()).read_differences == 1
    undecided = record(reads=[[0, 0, None, 0], [1, 1, 1, 1]])
    assert array_compare.compare(undecided, undecided).read_differences == 1
    assert array_compare.compare(record(finals={"0 0 0": 1, "0 1 0": 1}), record()).state_differences == 1


@pytest.mark.parametrize("chosen, holds", [(450.4, True), (449.6, False), (549.6, True), (550.4, False)])
def test_a_split_just_inside_and_past_ten_percent(chosen, holds):
    # the reference's 500 mV split allows 450 to 550 mV
    splits = [[16, 0, chosen], [16, 1, 400.0], [18, 0, 300.0]]
    assert array_compare.compare(record(splits_mv=splits), record()).holds == holds


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_split_is_picked_in_either_order(order):
    splits = [[16, 0, 510.0], [16, 1, 420.0], [18, 0, 303.0]][::order]
    result = array_compare.compare(record(splits_mv=splits), record())
    assert result.worst_split == pytest.approx(0.05)
    assert "cycle 16, DOUT1" in result.worst_where


@pytest.mark.parametrize("change, word", [
    ({"pattern": "checkerboard"}, "pattern"), ({"words": 64}, "words"), ({"reads": [[0, 0, 0, 0]]}, "reads"),
    ({"reads": [[0, 0, 0, 2], [1, 1, 1, 1]]}, "no bit"), ({"finals": {"0 0 0": 0}}, "different cells"),
    ({"splits_mv": [[16, 0, "x"], [16, 1, 400.0], [18, 0, 300.0]]}, "not \\(cycle"),
    ({"splits_mv": [[16, 0, math.nan], [16, 1, 400.0], [18, 0, 300.0]]}, "not finite"),
    ({"splits_mv": [[16, 0, 500.0]]}, "different reads"),
])
def test_records_that_cannot_be_compared_fail(change, word):
    with pytest.raises(RecordError, match=word):
        array_compare.compare(record(**change), record())


def test_a_zero_reference_split_fails():
    with pytest.raises(RecordError, match="zero"):
        array_compare.compare(record(), record(splits_mv=[[16, 0, 0.0], [16, 1, 400.0], [18, 0, 300.0]]))


def test_missing_or_garbled_record_files_fail(tmp_path, capsys):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(record()))
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"pattern": "march"}))
    shapeless = tmp_path / "shapeless.json"
    shapeless.write_text(json.dumps(record(finals=[0, 1])))
    for other in (tmp_path / "missing.json", garbled, short, shapeless):
        assert array_compare.main([str(good), str(other)]) == 1
    assert array_compare.main([str(good), str(good)]) == 0
    assert "the settings hold" in capsys.readouterr().out
