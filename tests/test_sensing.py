import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from nemprim import blocks
from nemprim.benches import sensing as bench
from nemprim.benches.slice import BenchError, Slice
from nemprim.measure import sensing
from nemprim.measure.sensing import SensingError

MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# Linear splits whose mean rises at 1 V/ns and whose spread at 0.1 V/ns. The mean reaches six times
# the root sum square of the spread and the 30 mV offset when t^2 (1 - 36 * 0.01) = 36 * 0.03^2,
# at t = 0.18 / 0.8 = 0.225 ns, with a mean of 225 mV and a spread of 22.5 mV there.
SLOPE = 1.0
SPREAD = 0.1
CROSSING_NS = 0.225


def standard(count=64, seed=7):
    values = numpy.random.default_rng(seed).normal(size=count)
    return (values - values.mean()) / values.std(ddof=1)


def ramps(time, slope=SLOPE, spread=SPREAD, count=64):
    return [(slope + spread * z) * numpy.asarray(time) for z in standard(count)]


def test_linear_ramps_cross_where_the_hand_calculation_says():
    time = numpy.linspace(0, 1.0, 201)
    result = sensing.wordline_time(time, ramps(time))
    assert result.reached
    assert result.twl_ns == pytest.approx(CROSSING_NS, abs=1e-9)
    assert result.mean_mv == pytest.approx(225.0, rel=1e-6)
    assert result.sigma_mv == pytest.approx(22.5, rel=1e-6)


def test_the_crossing_is_interpolated_between_grid_points():
    time = numpy.linspace(0, 1.0, 41)
    result = sensing.wordline_time(time, ramps(time))
    assert 0.2 < result.twl_ns < 0.25
    assert result.twl_ns == pytest.approx(CROSSING_NS, abs=2e-3)


@pytest.mark.parametrize("scale, reached", [(1.001, True), (0.999, False)])
def test_a_mean_just_past_either_side_of_the_six_sigma_point(scale, reached):
    time = numpy.linspace(0, CROSSING_NS, 46)
    result = sensing.wordline_time(time, ramps(time, slope=SLOPE * scale))
    assert result.reached == reached
    if reached:
        assert CROSSING_NS - 0.005 < result.twl_ns < CROSSING_NS
    else:
        assert result.twl_ns == CROSSING_NS


def test_splits_that_never_get_there_give_the_window_and_say_so():
    time = numpy.linspace(0, 2.5, 501)
    result = sensing.wordline_time(time, ramps(time, slope=0.05, spread=0.1))
    assert not result.reached and result.twl_ns == 2.5
    assert any("read window" in note for note in result.notes())
    assert result.figures()["twl_ns"] == 2.5


def test_the_offset_alone_sets_the_point_of_identical_cells():
    time = numpy.linspace(0, 1.0, 101)
    result = sensing.wordline_time(time, [time * 0.5] * 4)
    assert result.twl_ns == pytest.approx(6 * sensing.OFFSET_V / 0.5)
    assert result.sigma_mv == 0 and not result.gaussian
    assert any("all equal" in note for note in result.notes())


@pytest.mark.parametrize("time, splits, message", [
    ([0, 1], [[0, 1]], "at least 2"),
    ([0, 1], [], "at least 2"),
    ([0, 1], [[0, 1], [0]], "points where the time grid holds 2"),
    ([0, 1, 2], [[0, 1], [0, 1]], "points where the time grid holds 3"),
    ([0], [[0], [0]], "fewer than two points"),
    ([0, 1], [[0, math.nan], [0, 1]], "not finite"),
    ([0, 1], [[0, math.inf], [0, 1]], "not finite"),
    ([0, math.nan], [[0, 1], [0, 1]], "not finite"),
    ([0, 1], [[0, "high"], [0, 1]], "not a number"),
    ([0, 1], [[0, None], [0, 1]], "not finite"),
    ([0, 2, 1], [[0, 1, 2], [0, 1, 2]], "does not rise at point 2"),
    ([0, 1, 1], [[0, 1, 2], [0, 1, 2]], "does not rise"),
    ([0, 1], [0.1, 0.2], "one sequence"),
    ([0, 1], None, "one sequence"),
    (None, [[0, 1], [0, 1]], "time grid is not a sequence"),
])
def test_garbled_or_missing_splits_fail(time, splits, message):
    with pytest.raises(SensingError, match=message):
        sensing.wordline_time(time, splits)


def test_a_sensing_error_is_a_value_error():
    assert issubclass(SensingError, ValueError)


def test_jarque_bera_of_a_small_set_by_hand():
    # mean 1/4, moments m2 = 3/16, m3 = 3/32, m4 = 21/256: S^2 = 4/3, K = 7/3
    assert sensing.jarque_bera([0, 0, 0, 1]) == pytest.approx(4 / 6 * (4 / 3 + (7 / 3 - 3) ** 2 / 4))


def test_a_gaussian_set_passes_the_normality_test():
    values = numpy.random.default_rng(11).normal(0.2, 0.03, size=64)
    assert sensing.jarque_bera(values) < sensing.GAUSSIAN_LIMIT


def test_a_bimodal_set_fails_the_normality_test_and_says_so():
    noise = numpy.random.default_rng(11).normal(0, 0.002, size=64)
    values = numpy.where(numpy.arange(64) < 8, 0.10, 0.20) + noise
    assert sensing.jarque_bera(values) > 5 * sensing.GAUSSIAN_LIMIT
    time = numpy.array([0.0, 1.0])
    result = sensing.wordline_time(time, [[0.0, value] for value in values])
    assert not result.reached and result.figures()["gaussian"] == 0
    assert any("clearly not Gaussian" in note for note in result.notes())


def test_the_flag_is_read_at_the_crossing():
    time = numpy.linspace(0, 1.0, 201)
    result = sensing.wordline_time(time, ramps(time))
    assert result.gaussian and result.figures()["gaussian"] == 1 and result.notes() == []


def test_reads_follow_each_other_with_the_write_cycles_gaps(tmp_path):
    slice_bench = Slice(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 0.9)
    reads = bench.schedule(slice_bench)
    timing = slice_bench.timing
    assert [read.row for read in reads] == list(range(blocks.ROWS))
    assert reads[0].release == pytest.approx(slice_bench.at(timing.precharge_off))
    for read, following in zip(reads, reads[1:]):
        assert read.wordline_on - read.release == pytest.approx(timing.wordline_delay)
        assert read.wordline_off - read.wordline_on == pytest.approx(bench.READ_WINDOW_NS)
        assert following.release - read.precharge_on == pytest.approx(timing.precharge)


def test_pulses_text():
    assert bench.pulses(0.9, [(1, 2)]) == "( 0n 0 1n 0 1.05n 0.9 2n 0.9 2.05n 0 )"


@pytest.fixture(scope="module")
def one_row(tmp_path_factory, tech):
    folder = tmp_path_factory.mktemp("sensing")
    composed = folder / "nbl_slice.sim.spice"
    composed.write_text(blocks.nbl_slice(tech).netlist(leaves=True))
    header = folder / "header.spice"
    header.write_text("\n".join([
        "* tt 27 C", f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt", f".lib {MODELS / 'cornerCAP.lib'} cap_typ",
        ".temp 27", ".param vdd=0.9", ""]))
    slice_bench = Slice(header, composed, folder, 0.9)
    return slice_bench, *bench.transient(slice_bench, rows=(1,))


def test_one_row_reads_its_four_cells_the_right_way(one_row):
    _, grid, splits = one_row
    assert len(splits) == blocks.COLUMNS and grid[-1] == pytest.approx(bench.READ_WINDOW_NS)
    for split in splits:
        assert abs(split[0]) < 0.005
        assert split[-1] > 0.8


def test_one_row_reaches_the_six_sigma_point_well_within_the_window(one_row):
    slice_bench, grid, splits = one_row
    result = sensing.wordline_time(grid, splits)
    assert result.reached and 0.1 < result.twl_ns < 1.0
    assert slice_bench.runs == 1


def test_a_cell_not_in_its_stored_state_fails_the_run(one_row, monkeypatch):
    slice_bench = one_row[0]
    wrong = bench.stored(slice_bench)
    wrong[1, 2] = 0.9 - wrong[1, 2]
    monkeypatch.setattr(bench, "stored", lambda _: wrong)
    with pytest.raises(BenchError, match=r"cell \(1, 2\) holds"):
        bench.transient(slice_bench, rows=(1,))


def test_an_ngspice_failure_exits_without_figures(tmp_path, one_row):
    # ngspice exits for good on a missing model file, so the run gets a process of its own
    header = tmp_path / "header.spice"
    header.write_text(".lib /nonexistent/cornerMOSlv.lib mos_tt\n.temp 27\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(one_row[0].netlist),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.9",
                       PYTHONPATH=str(Path(bench.__file__).resolve().parents[2]))
    done = subprocess.run([sys.executable, "-m", "nemprim.benches.sensing"], env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert " = " not in done.stdout and "sensing bench:" in done.stderr


# the sensing bench at tt 27 C without mismatch: twl_ns and split_mean_mv
BENCH_TWL_NS, BENCH_SPLIT_MV = 0.2498, 180.0


def test_hand_split_is_positive_once_the_word_line_has_arrived():
    from nemprim.sizing import sensing as hand
    arrival = hand.arrival_ns()
    assert 0.05 < arrival < 0.5
    assert hand.hand_split_mv(arrival / 2) == 0
    assert hand.hand_split_mv(BENCH_TWL_NS) > 0
    assert hand.hand_split_mv(2 * BENCH_TWL_NS) > 2 * hand.hand_split_mv(BENCH_TWL_NS)


@pytest.mark.parametrize("factor, inside", [(1.0, True), (2.0, False), (0.5, False)])
def test_hand_split_catches_a_factor_of_two_against_the_bench(factor, inside):
    from nemprim.sizing import sensing as hand
    assert hand.agrees(factor * BENCH_SPLIT_MV, BENCH_TWL_NS) == inside
