import math

import numpy
import pytest

from nemprim import netlist
from nemprim.benches import reduced
from nemprim.measure.write import Write
from nemprim.study import rescue, search
from nemprim.study.rescue import Axis, Rescue, RescueError, Screen
from nemprim.study.search import SearchError, Settings

DIMENSIONS = 8
FAST = Settings(limit=5.0, budget=1000)


def axis(index, sign=1.0):
    return [sign if position == index else 0.0 for position in range(DIMENSIONS)]


def half_space(beta, normal):
    normal = numpy.asarray(normal, dtype=float) / numpy.linalg.norm(normal)
    return lambda point: bool(numpy.dot(normal, point) >= beta)


def outcome(cause, stress_v=0.2, flip_ns=3.0):
    return Rescue(stress_v, cause != "quiet", cause == "rescued", flip_ns, 6.0, 2.5, cause, 0.0)


def write(fired, flipped, flip_ns):
    return Write(0, flipped, flip_ns, fired, 2.5, -150.0, -200.0, 1.4, 900.0, 600.0)


# outcome of one rescue

@pytest.mark.parametrize("fired, flipped, flip_ns, cause", [
    (False, False, math.inf, "quiet"),
    (False, True, 2.0, "rescued"),
    (False, True, 4.99, "quiet"),
    (True, False, math.inf, "late"),
    (True, True, 4.99, "late"),
    (True, True, 4.97, "rescued"),
])
def test_a_rescue_is_judged_as_mc_write_counts_it(fired, flipped, flip_ns, cause):
    assert rescue.judge(write(fired, flipped, flip_ns), 5.0) == cause


def test_only_quiet_and_late_rescues_fail():
    assert outcome("quiet").failed and outcome("late").failed
    assert not outcome("rescued").failed


# the search over a stand-in outcome

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_nearer_of_two_unequal_misses_is_picked_in_either_seed_order(order):
    regions = {0: 2.0, 1: 3.0}
    fails = lambda point: bool(point[0] >= regions[0] or point[1] >= regions[1])
    point, _ = rescue.nearest(fails, [axis(index) for index in order], FAST)
    assert point.distance == pytest.approx(2.0, abs=0.05)
    assert point.direction[0] > 0.99


@pytest.mark.parametrize("distances", [(2.5, 3.5), (3.5, 2.5)])
def test_least_of_two_found_points_in_both_orders(distances):
    points = [search.Point(distance, tuple(axis(0)), 1) for distance in distances]
    assert search.least(points).distance == 2.5


def test_a_miss_just_inside_the_radius_limit_is_found():
    point, _ = rescue.nearest(half_space(4.9, axis(2)), [axis(2)], FAST)
    assert point.distance == pytest.approx(4.9, abs=0.05)


def test_a_miss_just_past_the_radius_limit_gives_no_point():
    point, evaluations = rescue.nearest(half_space(5.1, axis(2)), [axis(2)], FAST)
    assert point is None
    assert evaluations > 0


def test_the_budget_just_short_raises_and_just_enough_passes():
    fails = half_space(2.0, [1.0, 1.0, 0, 0, 0, 0, 0, 0])
    _, used = rescue.nearest(fails, [axis(0)], FAST)
    point, again = rescue.nearest(fails, [axis(0)], Settings(limit=5.0, budget=used))
    assert again == used and point is not None
    with pytest.raises(SearchError, match="budget"):
        rescue.nearest(fails, [axis(0)], Settings(limit=5.0, budget=used - 1))


def test_a_write_that_raises_fails_the_search():
    def broken(point):
        raise RescueError("ngspice lost its timestep")
    with pytest.raises(RescueError, match="timestep"):
        rescue.nearest(broken, [axis(0)], FAST)


@pytest.mark.parametrize("garbled", [None, "quiet", 0, 1, numpy.bool_(True)])
def test_an_outcome_that_is_not_a_bool_fails_the_search(garbled):
    with pytest.raises(SearchError, match="not whether it failed"):
        rescue.nearest(lambda point: garbled, [axis(0)], FAST)


# the screening

def screen(flip_slopes_ps, stress_slopes_mv=None):
    count = len(flip_slopes_ps)
    names = list(rescue.CELL) + [f"xdet.x{index}" for index in range(count - len(rescue.CELL))]
    axes = tuple(Axis(name, f"xs.{name}", "sg13_lv_nmos", 10.0) for name in names)
    stress_slopes_mv = stress_slopes_mv or [0.0] * count
    minus = tuple(outcome("rescued", 0.2 - rise / 1000, 3.0 - slope / 1000)
                  for slope, rise in zip(flip_slopes_ps, stress_slopes_mv))
    plus = tuple(outcome("rescued", 0.2 + rise / 1000, 3.0 + slope / 1000)
                 for slope, rise in zip(flip_slopes_ps, stress_slopes_mv))
    return Screen("ss_bcs -40 C", 0, axes, outcome("rescued"), 0.2, minus, plus)


def test_the_screening_keeps_the_cell_and_the_detector_axes_that_move_the_flip():
    found = screen([100, 5, 5, 0, 5, 5, 80, 1, 30, 0.5])
    assert found.kept() == [0, 1, 2, 3, 4, 5, 6, 8]


def test_the_screening_drops_no_axis_whose_share_passes_the_bound():
    # the last axis carries 1 % of the squared gradient, dropped under a 2 % bound and kept under 0.5 %
    found = screen([0, 0, 0, 0, 0, 0, math.sqrt(99), 1.0])
    assert found.kept(0.02) == [0, 1, 2, 3, 4, 5, 6]
    assert found.kept(0.005) == [0, 1, 2, 3, 4, 5, 6, 7]


def test_a_screening_where_nothing_moves_the_flip_fails():
    with pytest.raises(RescueError, match="no axis"):
        screen([0.0] * 8).kept()


def test_the_predicted_stress_follows_the_screened_slopes():
    found = screen([1.0] * 8, stress_slopes_mv=[-28.0] + [0.0] * 7)
    predict = found.predictor()
    assert predict([1.0] + [0.0] * 7) == pytest.approx(0.2 - 0.028)
    assert predict([0.0] * 8) == pytest.approx(0.2)


def test_the_seeds_lie_in_the_kept_axes():
    found = screen([100, 5, 5, 0, 5, 5, 80, 1, 30, 0.5])
    kept = found.kept()
    directions = rescue.seeds(found, kept)
    assert all(len(direction) == len(kept) for direction in directions)
    gradient, detector, both = directions
    assert detector[:6].tolist() == [0.0] * 6 and detector[6] == pytest.approx(0.080)
    assert both.tolist() == [1, 0, 0, 1, 0, 0, 0, 0]


# the draws

def test_draws_are_fixed_by_their_seed_and_judged_for_each_data_value():
    fails = half_space(1.0, axis(0))
    judged = lambda shift, data: outcome("quiet" if fails(shift) and data == 0 else "rescued")
    first = rescue.draw_causes(judged, DIMENSIONS, 200, 2040, (0, 1))
    second = rescue.draw_causes(judged, DIMENSIONS, 200, 2040, (0, 1))
    assert [causes[0].cause for causes in first] == [causes[0].cause for causes in second]
    assert rescue.misses(first, 1) == 0
    assert 15 < rescue.misses(first, 0) < 50


@pytest.mark.parametrize("garbled", [True, None, "quiet", outcome("flipped")])
def test_a_draw_that_gives_no_rescue_fails(garbled):
    with pytest.raises(RescueError, match="not a rescue"):
        rescue.draw_causes(lambda shift, data: garbled, DIMENSIONS, 3, 1, (0,))


def test_a_draw_that_raises_fails():
    def broken(shift, data):
        raise RescueError("the write lost its timestep")
    with pytest.raises(RescueError, match="timestep"):
        rescue.draw_causes(broken, DIMENSIONS, 3, 1, (0,))


def test_no_draws_fail():
    with pytest.raises(RescueError):
        rescue.draw_causes(lambda shift, data: outcome("rescued"), DIMENSIONS, 0, 1, (0,))


def test_the_interval_holds_the_share_and_narrows_with_draws():
    low, high = rescue.interval(10, 200)
    assert low < 0.05 < high
    wider = rescue.interval(1, 20)
    assert wider[1] - wider[0] > high - low
    assert rescue.interval(0, 200)[0] == 0.0 and rescue.interval(0, 200)[1] > 0


def found_at(distance, data=0):
    axes = tuple(Axis(name, name, "sg13_lv_nmos", 10.0) for name in rescue.CELL)
    point = search.Point(distance, tuple(axis(0)[:6]), 100)
    return rescue.Found("ss_bcs -40 C", data, axes, tuple(range(6)), point, (distance,) + (0.0,) * 5, "quiet",
                        100, 60.0)


def test_a_search_that_matches_the_draws_agrees_and_resolves_a_factor_of_2():
    drawn = [{0: outcome("quiet" if index < 12 else "rescued")} for index in range(300)]
    row = rescue.compare(found_at(1.75), drawn)
    assert row["agrees"] and row["resolves_factor_2"]


@pytest.mark.parametrize("distance", [0.875, 3.5])
def test_a_search_off_by_a_factor_of_2_disagrees(distance):
    drawn = [{0: outcome("quiet" if index < 12 else "rescued")} for index in range(300)]
    assert not rescue.compare(found_at(distance), drawn)["agrees"]


def test_too_few_draws_cannot_resolve_a_factor_of_2():
    drawn = [{0: outcome("rescued")} for _ in range(5)]
    assert not rescue.compare(found_at(1.75), drawn)["resolves_factor_2"]


def test_a_search_without_a_point_cannot_be_compared():
    empty = rescue.Found("ss_bcs -40 C", 0, (), (), None, (), "", 10, 1.0)
    with pytest.raises(RescueError, match="no miss"):
        rescue.compare(empty, [{0: outcome("quiet")}])


# conditions, devices and the run

@pytest.mark.parametrize("text, process, passive, temperature", [
    ("ss_bcs:-40", "ss", "bcs", -40), ("tt:-40", "tt", "typ", -40), ("ss:85", "ss", "wcs", 85)])
def test_conditions_are_read_as_the_limits_name_them(text, process, passive, temperature):
    found = rescue.condition(text)
    assert (found.process, found.passive, found.temperature) == (process, passive, temperature)


@pytest.mark.parametrize("text", ["ss_bcs", "ss_bcs:cold", "xx:-40", "ss_xyz:-40", "ss_wcs:-40"])
def test_garbled_conditions_fail(text):
    with pytest.raises(RescueError):
        rescue.condition(text)


@pytest.fixture(scope="module")
def reduced_devices(composed_slice):
    cut = reduced.cut(composed_slice, reduced=True)
    return netlist.flatten(netlist.parse(cut.text), "nbl_slice", instance="xs")


def test_every_detector_axis_is_found_in_the_reduced_slice(reduced_devices):
    found = rescue.detector_devices(reduced_devices)
    assert [device.path for device in found] == [f"xs.{path}" for path in rescue.DETECTOR]


def test_a_wildcard_takes_every_device_it_matches_in_netlist_order(reduced_devices):
    found = rescue.detector_devices(reduced_devices, ("xgen.xd?p",))
    assert [device.path for device in found] == [f"xs.xgen.xd{index}p" for index in range(1, 5)]


@pytest.mark.parametrize("paths, message", [(("xdet.xnone",), "no MOS device"), (("xdet.xcc0a",), "no MOS device"),
                                            (("xdet.xmpdl", "xdet.xmpd?"), "named twice")])
def test_a_missing_or_doubled_detector_device_fails(reduced_devices, paths, message):
    with pytest.raises(RescueError, match=message):
        rescue.detector_devices(reduced_devices, paths)


def test_a_missing_netlist_fails_the_bench(tmp_path):
    with pytest.raises(RescueError, match="missing"):
        rescue.bench(tmp_path, rescue.condition("tt:-40"), source=tmp_path / "none.spice")


def test_a_missing_netlist_fails_the_command(tmp_path, capsys):
    assert rescue.main(["search", "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def opened(tmp_path, count=3):
    """A rescue slice that looks opened, for the checks that need no ngspice."""
    found = rescue.RescueSlice(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 0.9)
    found.session = object()
    found.devices = [None] * count
    found.shift = (0.0,) * count
    return found


@pytest.mark.parametrize("shift", [(0.0, 1.0), (0.0, 1.0, 2.0, 3.0), (0.0, math.nan, 0.0), (math.inf, 0.0, 0.0)])
def test_a_shift_of_the_wrong_length_or_not_finite_fails(tmp_path, shift):
    with pytest.raises(RescueError):
        opened(tmp_path).move(shift)


def test_a_new_point_forgets_the_last_points_writes(tmp_path):
    found = opened(tmp_path)
    found.writes["kept"] = "write"
    found.move((0.0, 0.0, 0.0))
    assert found.writes == {"kept": "write"}
    found.move((0.0, 0.5, 0.0))
    assert found.writes == {} and found.shift == (0.0, 0.5, 0.0)


def test_a_given_word_line_level_takes_the_place_of_vwl(tmp_path):
    assert opened(tmp_path).vwl == pytest.approx(0.84)
    found = rescue.RescueSlice(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 0.9, wordline=0.8)
    assert found.vwl == 0.8


def test_a_write_stopped_at_its_first_point_runs_again_to_the_end_of_the_cycle(tmp_path, monkeypatch):
    calls = []

    def transient(self, data, wordline, mode="unassisted", stress=0.0, until="flip", neighbours=None, well=True):
        calls.append(until)
        if until == "flip":
            raise rescue.BenchError("write 1: the run has fewer than two time points")
        return "write"

    monkeypatch.setattr(rescue.Slice, "_transient", transient)
    found = opened(tmp_path)
    assert found.transient(1, 0.84) == "write"
    assert calls == ["flip", "cycle"] and found.restarted == 1


@pytest.mark.parametrize("message", ["ngspice lost its timestep with each integration method", "x is missing"])
def test_any_other_failed_write_fails(tmp_path, monkeypatch, message):
    def transient(self, *args, **kwargs):
        raise rescue.BenchError(message)

    monkeypatch.setattr(rescue.Slice, "transient", transient)
    with pytest.raises(rescue.BenchError):
        opened(tmp_path).transient(1, 0.84)
