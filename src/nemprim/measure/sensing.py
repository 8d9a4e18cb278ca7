"""The word line time that a read needs for a 6 sigma sensing yield, from the bit line splits of many cells.

A cell's split is the level of the bit line that stays high less the level of the one that the cell
discharges, so it is positive for a correct read. Times are in ns from the word line input edge and
splits in volts, on one time grid for every cell.
"""

import math
from dataclasses import dataclass

import numpy

# the sense amplifier's input offset, one sigma, and the yield target in sigmas
OFFSET_V = 0.030
SIGMAS = 6.0

# Jarque-Bera above the chi-square point of 2 degrees of freedom at 0.001
GAUSSIAN_LIMIT = 13.8


class SensingError(ValueError):
    """Splits that cannot give a word line time (too few cells, unequal lengths, garbled values)."""


@dataclass(frozen=True)
class Sensing:
    twl_ns: float
    mean_mv: float
    sigma_mv: float
    jarque_bera: float
    reached: bool
    cells: int
    sigmas: float = SIGMAS

    @property
    def gaussian(self):
        return self.jarque_bera <= GAUSSIAN_LIMIT

    def figures(self):
        return {"twl_ns": self.twl_ns, "split_mean_mv": self.mean_mv, "split_sigma_mv": self.sigma_mv,
                "gaussian": int(self.gaussian)}

    def notes(self):
        found = []
        if not self.reached:
            found.append(f"the splits do not reach the {self.sigmas:g} sigma point within the {self.twl_ns:.3f} ns "
                         f"read window, so twl_ns is the window's length")
        if not self.gaussian:
            why = (f"Jarque-Bera {self.jarque_bera:.1f}, above {GAUSSIAN_LIMIT}" if math.isfinite(self.jarque_bera)
                   else "the cells' splits are all equal")
            found.append(f"the split distribution of the {self.cells} cells is clearly not Gaussian ({why})")
        return found


def checked(time, splits):
    """The time grid and the splits as arrays, cells by time, or a SensingError."""
    try:
        time = list(time)
    except TypeError:
        raise SensingError("the time grid is not a sequence of times") from None
    try:
        rows = [list(row) for row in splits]
    except TypeError:
        raise SensingError("the splits must be one sequence of levels for each cell") from None
    if len(rows) < 2:
        raise SensingError(f"{len(rows)} cells give no spread; at least 2 are needed")
    if len(time) < 2:
        raise SensingError("the time grid holds fewer than two points")
    lengths = sorted({len(row) for row in rows})
    if lengths != [len(time)]:
        raise SensingError(f"the splits hold {', '.join(map(str, lengths))} points where the time grid holds {len(time)}")
    try:
        time = numpy.asarray(time, dtype=float)
        values = numpy.asarray(rows, dtype=float)
    except (TypeError, ValueError):
        raise SensingError("the time grid or the splits hold a value that is not a number") from None
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise SensingError("the time grid or the splits hold a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        index = int(numpy.nonzero(numpy.diff(time) <= 0)[0][0])
        raise SensingError(f"the time grid does not rise at point {index + 1}, {time[index + 1]:.4g} ns")
    return time, values


def margin(splits, offset=OFFSET_V):
    """Sigmas of sensing yield at each time: mean split over the root sum square of its spread and the offset."""
    mean = splits.mean(axis=0)
    sigma = splits.std(axis=0, ddof=1)
    return mean / numpy.sqrt(sigma ** 2 + offset ** 2)


def jarque_bera(values):
    """JB = n/6 (S^2 + (K - 3)^2 / 4) from the sample skewness S and kurtosis K.

    A set without spread is no normal distribution, and gives infinity.
    """
    values = numpy.asarray(values, dtype=float)
    deviation = values - values.mean()
    second = numpy.mean(deviation ** 2)
    if second <= 0:
        return math.inf
    skewness = numpy.mean(deviation ** 3) / second ** 1.5
    kurtosis = numpy.mean(deviation ** 4) / second ** 2
    return float(len(values) / 6 * (skewness ** 2 + (kurtosis - 3) ** 2 / 4))


def wordline_time(time, splits, offset=OFFSET_V, sigmas=SIGMAS):
    """The first time at which the splits give a sensing yield of sigmas, and the splits there.

    The sense amplifier reads a cell correctly when the cell's split exceeds the amplifier's offset.
    With the offset normal, of sigma offset, and independent of the cell, and the splits normal too,
    the split less the offset is normal with the splits' mean and the root sum square of the two
    spreads. A read then fails no more often than the one-sided tail beyond sigmas once the mean
    split is sigmas times that combined spread, mu / sqrt(sigma^2 + offset^2) >= sigmas. The normality
    test at the crossing says whether the splits bear that out.

    The time is interpolated between grid points, and the splits' mean and spread are read there.
    Splits that never get there within the grid give its last time, with reached False.
    """
    time, values = checked(time, splits)
    if offset <= 0:
        raise SensingError(f"an offset of {offset} V is not a spread")
    ratio = margin(values, offset)
    passing = numpy.nonzero(ratio >= sigmas)[0]
    reached = len(passing) > 0
    if not reached:
        when = float(time[-1])
    elif passing[0] == 0:
        when = float(time[0])
    else:
        index = int(passing[0])
        share = (sigmas - ratio[index - 1]) / (ratio[index] - ratio[index - 1])
        when = float(time[index - 1] + share * (time[index] - time[index - 1]))
    there = numpy.array([numpy.interp(when, time, row) for row in values])
    return Sensing(when, float(there.mean() * 1000), float(there.std(ddof=1) * 1000), jarque_bera(there),
                   reached, len(there), sigmas)
