import math
import tomllib
from pathlib import Path

import pytest

from nemprim.benches import loads, mc_write, stress, write as write_bench
from nemprim.measure import write as measure
from nemprim.sizing.timing import TIMING

ROOT = Path(__file__).resolve().parents[1]


def result(data, flipped, fired=False, delay=math.nan, level=0.0, flip=0.3, vddh=1.3, end=900.0, run=5.15):
    return measure.Write(data, flipped, flip if flipped else run, fired, delay, level, level, vddh,
                         end, end, run)


class Cell:
    """A stand-in for benches.slice.Slice: a cell that flips above a word line threshold that each
    volt of driven-side pass gate threshold raises by one, and a detector that may or may not fire."""

    def __init__(self, threshold=0.62, trip=0.615, detects=True, rescues=True, level=-140.0, rescue_ns=2.0,
                 flips_boosted=None):
        self.flips_boosted = flips_boosted
        self.vdd = 0.9
        self.vwl = 0.84
        self.timing = TIMING
        self.rescue_ns = rescue_ns
        self.threshold = threshold
        self.trip = trip
        self.detects = detects
        self.rescues = rescues
        self.level = level
        self.runs = 0
        self.loads = loads.NONE
        self.calls = []

    def static_trip(self, data, stress=0.0):
        return None if self.trip is None else self.trip + stress

    def transient(self, data, wordline, mode="unassisted", stress=0.0, until="flip", neighbours=None, well=True):
        self.runs += 1
        self.calls.append((data, round(wordline, 4), mode, round(stress, 4), until, neighbours, well))
        flips = wordline > self.threshold + stress
        if mode == "detector" and not flips:
            if self.flips_boosted is not None:
                return result(data, self.flips_boosted < self.timing.wordline_pulse, flip=self.flips_boosted, end=600.0)
            if not self.detects:
                return result(data, False, end=600.0)
            return result(data, self.rescues, True, 1.5, self.level, self.rescue_ns, end=500.0)
        return result(data, flips, end=950.0)


def test_word_line_search_lands_within_a_step_under_the_threshold():
    level, failed = stress.failing_wordline(Cell(), 1)
    assert 0.62 - stress.WORDLINE_RESOLUTION <= level <= 0.62
    assert not failed.flipped


@pytest.mark.parametrize("trip", [0.55, 0.70])
def test_word_line_search_walks_from_a_seed_on_either_side(trip):
    cell = Cell(trip=trip)
    level, _ = stress.failing_wordline(cell, 0)
    assert 0.62 - stress.WORDLINE_RESOLUTION <= level <= 0.62


def test_cell_that_fails_at_vdd_is_judged_there():
    level, failed = stress.failing_wordline(Cell(threshold=1.0, trip=None), 1)
    assert level == pytest.approx(0.9) and not failed.flipped


def test_word_line_search_without_a_failing_point_raises():
    with pytest.raises(stress.SearchError):
        stress.failing_wordline(Cell(threshold=0.1, trip=0.5), 1)


def test_pass_gate_search_lands_within_a_step_over_the_threshold():
    rise, failed = stress.failing_stress(Cell(), 0)
    assert 0.22 <= rise <= 0.22 + stress.STRESS_RESOLUTION
    assert not failed.flipped


def test_pass_gate_search_without_a_failing_point_raises():
    with pytest.raises(stress.SearchError):
        stress.failing_stress(Cell(threshold=-1.0, trip=0.1), 0)


def test_write_bench_figures():
    figures, _ = write_bench.run(Cell())
    assert figures["nbl_level_mv"] == pytest.approx(-140.0)
    assert figures["time_ns"] == pytest.approx(2.0)
    assert 215 <= figures["boundary_mv"] <= 225
    assert figures["false_assist"] == 0
    assert figures["separation_mv"] == pytest.approx(450.0)


@pytest.mark.parametrize("cell, quiet, late", [(Cell(detects=False), 4, 0), (Cell(rescues=False), 0, 4)])
def test_write_bench_times_a_failed_rescue_past_the_window(cell, quiet, late):
    figures, _ = write_bench.run(cell)
    assert figures["time_ns"] > 5 and (figures["quiet"], figures["late"]) == (quiet, late)
    assert figures["assist_delay_ns"] > 5 if quiet else figures["assist_delay_ns"] == pytest.approx(1.5)


def test_write_bench_keeps_a_nominal_write_that_fails():
    figures, _ = write_bench.run(Cell(threshold=0.86, trip=0.85, detects=False))
    assert figures["time_ns"] > 5 and figures["false_assist"] == 0 and figures["quiet"] == 4


@pytest.mark.parametrize("cell, quiet, late", [
    (Cell(), 0, 0), (Cell(detects=False), 2, 0), (Cell(rescues=False), 0, 2),
    (Cell(threshold=0.86, trip=0.85, rescues=False), 0, 4), (Cell(threshold=0.86, trip=0.85, detects=False), 4, 0),
])
def test_mc_sample_tells_a_quiet_from_a_late_miss(cell, quiet, late):
    figures, _ = mc_write.run(cell)
    assert (figures["quiet"], figures["late"], figures["missed"]) == (quiet, late, int(quiet + late > 0))


@pytest.mark.parametrize("flip_ns, quiet, band", [(3.0, 0, 0), (4.99, 1, 1), (5.2, 1, 0)])
def test_mc_sample_counts_a_quiet_rescue_only_when_it_flips_late(flip_ns, quiet, band):
    figures, _ = mc_write.run(Cell(flips_boosted=flip_ns))
    assert (figures["quiet"], figures["late"], figures["band"]) == (quiet * 2, 0, band * 2)
    assert figures["missed"] == quiet


def test_mc_sample_counts_an_assist_and_an_unassisted_failure():
    weak, _ = mc_write.run(Cell(threshold=0.86, trip=0.85))
    assert weak["assisted"] == 1 and weak["unassisted_fail"] == 1 and weak["boundary_mv"] < 0
    assert weak["missed"] == 0


@pytest.mark.parametrize("margin_ps, late", [(1.0, 1), (-1.0, 0)])
def test_mc_sample_counts_a_flip_just_inside_the_band_as_late(margin_ps, late):
    # the band is the last 20 ps of T_WL; a rescue flipping 1 ps inside it is late, 1 ps before it is not
    flip = TIMING.wordline_pulse - mc_write.LATE_BAND_NS + margin_ps / 1000
    figures, _ = mc_write.run(Cell(rescue_ns=flip))
    assert (figures["late"], figures["band"], figures["missed"]) == (2 * late, 2 * late, late)


def test_mc_sample_records_every_write_and_search_in_order():
    _, record = mc_write.run(Cell(threshold=0.86, trip=0.85))
    labels = [label for label, _ in record]
    assert labels == [f"data {data} {step}" for data in (0, 1) for step in
                      ("at VWL, detector", "at VWL, unassisted", "static trip", "failing stress", "rescue")]


class OneWeakSide(Cell):
    """A cell whose write of weak_data needs the assist at VWL and whose other write does not."""

    def __init__(self, weak_data, **settings):
        super().__init__(**settings)
        self.weak_data = weak_data

    def transient(self, data, wordline, mode="unassisted", stress=0.0, until="flip", neighbours=None, well=True):
        if data == self.weak_data:
            stress += 0.24
        return super().transient(data, wordline, mode, stress, until, neighbours, well)


@pytest.mark.parametrize("weak_data", [0, 1])
def test_mc_sample_gives_the_share_of_its_writes_that_fired(weak_data):
    figures, _ = mc_write.run(OneWeakSide(weak_data))
    assert figures["assisted"] == 0.5 and figures["unassisted_fail"] == 1 and figures["missed"] == 0
    assert mc_write.run(Cell())[0]["assisted"] == 0


def test_level_window_matches_the_limits():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "nbl_slice.limits.toml").read_text())["spec"]}
    assert measure.LEVEL_WINDOW_MV == (rows["nbl_level"]["min"], rows["nbl_level"]["max"])


@pytest.mark.parametrize("levels, worse", [
    ([-140.0, -180.0], -140.0), ([-180.0, -140.0], -140.0), ([-240.0, -150.0], -240.0),
    ([-150.0, -240.0], -240.0), ([-99.0, -252.0], -252.0), ([-252.0, -99.0], -252.0),
    ([-98.0, -251.0], -98.0), ([-251.0, -98.0], -98.0),
])
def test_worse_level_in_both_orders(levels, worse):
    assert measure.worse_level(levels) == worse


@pytest.mark.parametrize("level, inside", [(-100.0, True), (-99.9, False), (-250.0, True), (-250.1, False)])
def test_level_just_inside_and_outside(level, inside):
    assert (measure.level_margin_mv(level) >= 0) == inside


@pytest.mark.parametrize("writes, slowest", [
    ([result(0, True, flip=0.3), result(1, True, flip=2.5)], 2.5),
    ([result(1, True, flip=2.5), result(0, True, flip=0.3)], 2.5),
    ([result(0, True, flip=0.3), result(1, False)], 5.15),
    ([result(1, False), result(0, True, flip=4.99)], 5.15),
])
def test_slowest_in_both_orders_counts_an_unflipped_write_past_the_window(writes, slowest):
    assert measure.slowest(writes) == pytest.approx(slowest)


def test_slowest_of_nothing_raises():
    with pytest.raises(measure.WriteError):
        measure.slowest([])


@pytest.mark.parametrize("data, q, trip", [
    (1, [0.0, 0.0, 0.1, 0.9, 0.9], 0.671875), (0, [0.9, 0.9, 0.8, 0.0, 0.0], 0.671875), (1, [0.0] * 5, None),
])
def test_static_trip(data, q, trip):
    found = measure.static_trip([0.5, 0.6, 0.65, 0.7, 0.8], q, data)
    assert (found is None) if trip is None else found == pytest.approx(trip, abs=1e-3)


def waves(flip_ns, data=1, negen_ns=None, driven_mv=0.0):
    """A write whose storage node crosses half VDD at flip_ns and whose NEGEN_B may fall at negen_ns."""
    window = measure.Window(1.0, 6.0, 1.4, 3.4, 6.1, 0.5)
    times = sorted({0.0, 1.0, flip_ns - 0.01, flip_ns + 0.01, 3.0, 6.1, 6.4} |
                   ({negen_ns - 0.01, negen_ns + 0.01} if negen_ns else set()))
    start, end = (0.0, 0.9) if data == 1 else (0.9, 0.0)
    rows = ["time q bl blb xl xr nvss negen vddh"]
    for time in times:
        q = start if time < flip_ns else end
        negen = 0.0 if negen_ns and time > negen_ns else 0.9
        driven = driven_mv / 1000 if time == 3.0 else 0.0
        bl, blb = (0.9, driven) if data == 1 else (driven, 0.9)
        rows.append(f"{time * 1e-9} {q} {bl} {blb} 0.9 0.9 0 {negen} 1.3")
    from nemprim.measure import waveform
    return waveform.read("\n".join(rows)), window


@pytest.mark.parametrize("data", [0, 1])
def test_judge_flip_just_before_and_just_after_the_pulse(data):
    before = measure.judge(*waves(5.95, data)[:1], data, waves(5.95, data)[1])
    after = measure.judge(*waves(6.05, data)[:1], data, waves(6.05, data)[1])
    assert before.flipped and before.flip_ns == pytest.approx(4.95, abs=0.02)
    assert not after.flipped and after.flip_ns == pytest.approx(5.4)


def test_judge_times_a_flip_just_past_the_write_time_limit_beyond_it():
    limit = limits()["write_time"]["max"]
    waves_found, window = waves(1.0 + limit + 0.01, 1)
    found = measure.judge(waves_found, 1, window)
    assert not found.flipped and found.flip_ns > limit


@pytest.mark.parametrize("data", [0, 1])
def test_judge_times_a_write_that_never_flips_past_the_window(data):
    from nemprim.measure import waveform
    old = 0.9 * (1 - data)
    rows = ["time q bl blb xl xr nvss negen vddh"]
    rows += [f"{time * 1e-9} {old} 0.9 0 0.9 0.9 0 0.9 1.3" for time in (0.0, 1.0, 3.0, 6.1, 6.4)]
    window = measure.Window(1.0, 6.0, 1.4, 3.4, 6.1, 0.5)
    found = measure.judge(waveform.read("\n".join(rows)), data, window)
    assert not found.flipped and found.flip_ns == pytest.approx(5.4)
    assert measure.slowest([result(data, True), found]) > limits()["write_time"]["max"]


def boost_waves(peak_ns, peak_v):
    """A write of 1 at 2.5 ns whose VDDH rises from 0.9 V with ODEN at 0.5 ns and peaks at peak_ns."""
    from nemprim.measure import waveform
    window = measure.Window(1.0, 6.0, 1.4, 3.4, 6.1, 0.5)
    rows = ["time q bl blb xl xr nvss negen vddh"]
    points = {0.0: 0.9, 0.5: 0.9, peak_ns: peak_v, 6.1: 1.30, 6.4: 0.9}
    for time in sorted(points | {1.0: None, 2.49: None, 2.51: None}):
        vddh = points.get(time)
        if vddh is None:
            vddh = 1.30
        q = 0.0 if time < 2.5 else 0.9
        rows.append(f"{time * 1e-9} {q} 0.9 0 0.9 0.9 0 0.9 {vddh}")
    return waveform.read("\n".join(rows)), window


@pytest.mark.parametrize("peak_ns, peak_v", [(0.9, 1.36), (3.0, 1.36), (0.6, 1.41)])
def test_judge_counts_a_boost_peak_before_the_word_line(peak_ns, peak_v):
    found = measure.judge(*boost_waves(peak_ns, peak_v)[:1], 1, boost_waves(peak_ns, peak_v)[1])
    assert found.vddh_peak_v == pytest.approx(peak_v)


def test_judge_leaves_out_the_boost_after_oden_falls():
    found = measure.judge(*boost_waves(6.3, 1.6)[:1], 1, boost_waves(6.3, 1.6)[1])
    assert found.vddh_peak_v < 1.6


def limits():
    text = (ROOT / "signoff" / "nbl_slice.limits.toml").read_text()
    return {row["name"]: row for row in tomllib.loads(text)["spec"]}


def test_judge_reads_the_assist_and_the_driven_level():
    found = measure.judge(*waves(2.5, 1, negen_ns=2.2, driven_mv=-150.0)[:1], 1, waves(2.5, 1)[1])
    assert found.fired and found.assist_delay_ns == pytest.approx(1.2, abs=0.02)
    assert found.driven_min_mv == pytest.approx(-150.0)


def test_static_trip_at_a_departure_level():
    # data 0 leaves its old 0.9 V by a fifth of VDD at 0.72 V
    found = measure.static_trip([0.5, 0.6, 0.7], [0.9, 0.8, 0.6], 0, level=0.72)
    assert found == pytest.approx(0.64)


def test_judge_of_a_run_that_stopped_once_the_cell_had_flipped():
    waves, window = waves_until(2.0, 2.5, 0.88)
    found = measure.judge(waves, 1, window)
    assert found.flipped and found.flip_ns == pytest.approx(1.0, abs=0.02) and found.run_ns == pytest.approx(1.5)


def test_judge_refuses_a_run_that_stopped_before_the_cell_settled():
    waves, window = waves_until(2.0, 2.5, 0.70)
    with pytest.raises(measure.WriteError, match="before the word line pulse"):
        measure.judge(waves, 1, window)


def waves_until(flip_ns, stop_ns, final):
    """A write of 1 that crosses half VDD at flip_ns, reaches final and whose run stops at stop_ns."""
    from nemprim.measure import waveform
    window = measure.Window(1.0, 6.0, 1.4, 3.4, 6.1, 0.5)
    rows = ["time q bl blb xl xr nvss negen vddh"]
    for time, q in ((0.0, 0.0), (1.0, 0.0), (flip_ns - 0.01, 0.4), (flip_ns + 0.01, 0.5), (stop_ns, final)):
        rows.append(f"{time * 1e-9} {q} 0.9 0 0.9 0.9 0 0.9 1.3")
    return waveform.read("\n".join(rows)), window


class Counted(Cell):
    def __init__(self, **settings):
        super().__init__(**settings)
        self.trips = []

    def static_trip(self, data, stress=0.0):
        self.trips.append((data, stress))
        return super().static_trip(data, stress)


def test_pass_gate_searches_share_the_slope_of_data_0():
    cell = Counted()
    for data in (0, 1):
        stress.failing_stress(cell, data)
    assert sorted(set(cell.trips)) == [(0, 0.0), (0, stress.STRESS_PROBE), (1, 0.0)]


def test_a_probe_that_does_not_raise_the_trip_fails():
    cell = Counted()
    cell.static_trip = lambda data, rise=0.0: 0.6
    with pytest.raises(stress.SearchError, match="does not raise"):
        stress.failing_stress(cell, 1)


def test_figures_print_only_when_every_one_has_a_value(capsys):
    from nemprim.benches.slice import print_figures
    assert print_figures("write", {"time_ns": 2.5, "quiet": 0}) == 0
    assert capsys.readouterr().out == "time_ns = 2.5\nquiet = 0\n"
    assert print_figures("write", {"time_ns": 2.5, "nbl_level_mv": math.nan}) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "nbl_level_mv has no value" in captured.err
