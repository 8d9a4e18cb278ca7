"""The failure-point search: the smallest distance, in sigma, from the nominal cell to a failing one.

The space has one axis per device, the shift of its threshold in units of that device's mismatch sigma.
fails(point) runs one write and says whether it failed. Along a direction the search steps outwards
from a radius that passes until a write fails, and halves the last step down to the resolution. It
then turns the best direction by an angle towards each axis in turn, keeping a turn that fails
closer in, and halves the angle down to the last one given. A search that finds no failing point
within the radius limit, or needs more writes than its budget, has no answer and raises.
"""

import math
from dataclasses import dataclass

import numpy


class SearchError(RuntimeError):
    """A search without an answer."""


class NoFailure(SearchError):
    """No write failed within the radius limit along any seed direction."""


@dataclass(frozen=True)
class Point:
    """A failing point: its distance, its direction and how many writes the search ran."""
    distance: float
    direction: tuple
    evaluations: int

    @property
    def coordinates(self):
        return tuple(self.distance * value for value in self.direction)


@dataclass(frozen=True)
class Settings:
    limit: float = 10.0
    step: float = 0.1
    largest_step: float = 1.0
    resolution: float = 0.05
    angles: tuple = (0.4, 0.2, 0.1, 0.05)
    budget: int = 400

    def __post_init__(self):
        if not 0 < self.resolution < self.step <= self.largest_step < self.limit:
            raise SearchError(f"the resolution {self.resolution}, steps {self.step} and {self.largest_step} "
                              f"and limit {self.limit} do not rise from zero")
        if not self.angles or any(angle <= 0 for angle in self.angles):
            raise SearchError("the angles are empty or not all positive")
        if self.budget < 1:
            raise SearchError(f"the budget of {self.budget} writes is not positive")


class Counted:
    """fails with a count of the writes run, each point run once, and the budget enforced."""

    def __init__(self, fails, budget):
        self.fails = fails
        self.budget = budget
        self.evaluations = 0
        self.seen = {}

    def __call__(self, point):
        key = tuple(round(float(value), 6) for value in point)
        if key not in self.seen:
            if self.evaluations >= self.budget:
                raise SearchError(f"the search needed more than its budget of {self.budget} writes")
            self.evaluations += 1
            outcome = self.fails(key)
            if not isinstance(outcome, bool):
                raise SearchError(f"the write at {key} gave {outcome!r}, not whether it failed")
            self.seen[key] = outcome
        return self.seen[key]


def unit(vector):
    vector = numpy.asarray(vector, dtype=float)
    norm = float(numpy.linalg.norm(vector))
    if not math.isfinite(norm) or norm == 0:
        raise SearchError(f"the direction {tuple(vector)} has no length")
    return vector / norm


def radius(fails, direction, settings, start=0.0):
    """The least radius along direction, to the resolution, at which the write fails, or None when
    none fails up to the limit. The search starts at start, stepping down first if that fails.

    The steps start small and double up to the largest step, so that a thin failing shell just past
    start is not stepped over. That is where the detector's blind spot lies, just past the radius at
    which the unassisted write starts to fail."""
    direction = unit(direction)
    at = lambda r: fails(tuple(r * direction))
    r = min(max(start, 0.0), settings.limit)
    step = settings.step
    if at(r):
        while r > 0:
            lower = max(0.0, r - step)
            if not at(lower):
                return _halve(at, lower, r, settings.resolution)
            r, step = lower, min(2 * step, settings.largest_step)
        return 0.0
    while r < settings.limit:
        upper = min(settings.limit, r + step)
        if at(upper):
            return _halve(at, r, upper, settings.resolution)
        r, step = upper, min(2 * step, settings.largest_step)
    return None


def _halve(at, passing, failing, resolution):
    while failing - passing > resolution:
        middle = 0.5 * (passing + failing)
        if at(middle):
            failing = middle
        else:
            passing = middle
    return failing


def least(points):
    """The point of least distance; the first of equals."""
    found = [point for point in points if point is not None]
    if not found:
        raise SearchError("no search found a failing point")
    return min(found, key=lambda point: point.distance)


def failure_point(fails, seeds, settings=Settings(), starts=None):
    """The nearest failing point found from the seed directions, turned towards the axes. starts gives
    each seed's radius to search from, 0 unless given."""
    counted = fails if isinstance(fails, Counted) else Counted(fails, settings.budget)
    seeds = [unit(seed) for seed in seeds]
    if not seeds:
        raise SearchError("no seed direction")
    dimensions = len(seeds[0])
    if any(len(seed) != dimensions for seed in seeds):
        raise SearchError("the seed directions differ in dimension")
    if counted(tuple([0.0] * dimensions)):
        return Point(0.0, tuple(seeds[0]), counted.evaluations)

    starts = [0.0] * len(seeds) if starts is None else list(starts)
    if len(starts) != len(seeds):
        raise SearchError(f"{len(starts)} start radii for {len(seeds)} seed directions")
    found = []
    for seed, start in zip(seeds, starts):
        r = radius(counted, seed, settings, start)
        found.append(None if r is None else Point(r, tuple(seed), counted.evaluations))
    try:
        best = least(found)
    except SearchError:
        raise NoFailure(f"no write failed within {settings.limit} sigma along any of the "
                          f"{len(seeds)} seed directions") from None
    direction, distance = numpy.asarray(best.direction), best.distance

    for angle in settings.angles:
        improved = True
        while improved and distance > 0:
            improved = False
            for axis in range(dimensions):
                tangent = numpy.eye(dimensions)[axis] - direction[axis] * direction
                if numpy.linalg.norm(tangent) < 1e-9:
                    continue
                tangent = unit(tangent)
                for sign in (1.0, -1.0):
                    trial = unit(direction + sign * math.tan(angle) * tangent)
                    closer = distance - settings.resolution
                    if closer < 0 or not counted(tuple(closer * trial)):
                        continue
                    r = radius(counted, trial, settings, closer)
                    if r is not None and r < distance:
                        direction, distance, improved = trial, r, True
    return Point(distance, tuple(float(value) for value in direction), counted.evaluations)
