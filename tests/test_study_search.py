import math

import numpy
import pytest

from nemprim.study import search
from nemprim.study.search import Point, SearchError, Settings

NORMAL = numpy.array([1.0, 2.0, 0.0, -1.0, 0.5, 0.0])


def linear(beta, normal=NORMAL):
    """A half-space at distance beta from the origin along normal: fails where n.u >= beta."""
    normal = normal / numpy.linalg.norm(normal)
    return lambda point: bool(numpy.dot(normal, point) >= beta)


def axis(index, dimensions=6, sign=1.0):
    return [sign if position == index else 0.0 for position in range(dimensions)]


@pytest.mark.parametrize("seed", [axis(0), axis(1), [1, 1, 0, 0, 0, 0]])
def test_linear_limit_state_gives_the_hand_distance(seed):
    # the distance of the plane n.u = 3 from the origin is 3 sigma for any normal n
    found = search.failure_point(linear(3.0), [seed], Settings(budget=1000))
    assert found.distance == pytest.approx(3.0, abs=0.06)
    assert found.distance >= 3.0
    assert numpy.dot(found.direction, NORMAL / numpy.linalg.norm(NORMAL)) > 0.99


def test_the_point_found_fails_and_lies_at_its_distance():
    fails = linear(2.0)
    found = search.failure_point(fails, [axis(1)], Settings(budget=1000))
    assert fails(found.coordinates)
    assert numpy.linalg.norm(found.coordinates) == pytest.approx(found.distance)


def test_failure_probability_matches_a_brute_force_draw():
    # Phi(-beta) against the share of 20000 normal draws that fail, the check the study repeats on the slice
    beta = 1.5
    found = search.failure_point(linear(beta), [axis(0)], Settings(budget=1000))
    draws = numpy.random.default_rng(7).standard_normal((20000, 6))
    share = numpy.mean([linear(beta)(draw) for draw in draws])
    estimated = 0.5 * math.erfc(found.distance / math.sqrt(2))
    assert estimated == pytest.approx(share, rel=0.1)


def test_nominal_failure_gives_distance_zero():
    found = search.failure_point(lambda point: True, [axis(0)])
    assert found.distance == 0.0
    assert found.evaluations == 1


def test_failing_shell_just_inside_the_limit_is_found():
    settings = Settings(limit=5.0, budget=1000)
    found = search.failure_point(linear(4.9, numpy.array(axis(0))), [axis(0)], settings)
    assert found.distance == pytest.approx(4.9, abs=0.06)


def test_failing_shell_just_past_the_limit_raises():
    settings = Settings(limit=5.0, budget=1000)
    with pytest.raises(SearchError, match="within 5.0 sigma"):
        search.failure_point(linear(5.1, numpy.array(axis(0))), [axis(0)], settings)


def test_budget_just_short_raises_and_just_enough_passes():
    fails = linear(3.0)
    used = search.failure_point(fails, [axis(0)], Settings(budget=1000)).evaluations
    assert search.failure_point(fails, [axis(0)], Settings(budget=used)).evaluations == used
    with pytest.raises(SearchError, match="budget"):
        search.failure_point(fails, [axis(0)], Settings(budget=used - 1))


def test_thin_shell_past_the_start_is_not_stepped_over():
    # fails only between 3.00 and 3.15 along the axis: a blind spot just past the start
    fails = lambda point: bool(3.0 <= point[0] <= 3.15) and not any(point[1:])
    assert search.radius(fails, axis(0), Settings(), start=2.95) == pytest.approx(3.0, abs=0.05)


def test_radius_steps_down_from_a_failing_start():
    assert search.radius(linear(2.0), NORMAL, Settings(), start=4.0) == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("order", [(2.5, 3.5), (3.5, 2.5)])
def test_least_distance_picked_in_both_orders(order):
    points = [Point(distance, tuple(axis(0)), 1) for distance in order]
    assert search.least(points).distance == 2.5
    assert search.least([None, *points]).distance == 2.5


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearer_of_two_failing_regions_found_from_either_seed_order(order):
    # two half-spaces, 2.5 sigma along axis 0 and 3.5 sigma along axis 1
    regions = {0: 2.5, 1: 3.5}
    fails = lambda point: bool(point[0] >= regions[0] or point[1] >= regions[1])
    seeds = [axis(index) for index in order]
    assert search.failure_point(fails, seeds, Settings(budget=1000)).distance == pytest.approx(2.5, abs=0.05)


def test_least_of_nothing_raises():
    with pytest.raises(SearchError):
        search.least([None, None])


@pytest.mark.parametrize("outcome", [None, "failed", 1, numpy.float64(1.0)])
def test_garbled_write_outcome_raises(outcome):
    with pytest.raises(SearchError, match="not whether it failed"):
        search.failure_point(lambda point: outcome, [axis(0)])


def test_write_that_cannot_run_raises_through_the_search():
    def broken(point):
        raise RuntimeError("ngspice lost its timestep")
    with pytest.raises(RuntimeError, match="timestep"):
        search.failure_point(broken, [axis(0)])


@pytest.mark.parametrize("seeds", [[], [[0.0] * 6], [axis(0), axis(0, 5)], [[math.nan] + [0.0] * 5]])
def test_missing_or_garbled_seeds_raise(seeds):
    with pytest.raises(SearchError):
        search.failure_point(linear(3.0), seeds)


def test_start_radii_must_match_the_seeds():
    with pytest.raises(SearchError, match="start radii"):
        search.failure_point(linear(3.0), [axis(0)], starts=[1.0, 2.0])


@pytest.mark.parametrize("settings", [dict(resolution=0.0), dict(step=0.01, resolution=0.05),
                                      dict(limit=0.5), dict(angles=()), dict(angles=(0.1, -0.1)),
                                      dict(budget=0)])
def test_settings_out_of_order_raise(settings):
    with pytest.raises(SearchError):
        Settings(**settings)
