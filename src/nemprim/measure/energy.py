"""Charge and energy of a supply over one cycle, and the selective assist's energy ratio."""

import numpy

# the assist_rate row's maximum, signoff/nbl_slice.limits.toml; a test keeps the two equal
ASSIST_RATE = 0.14
# ngspice and Python may parse a run's stop time to neighbouring doubles, so an end this close to the
# run's last point is taken as that point
END_TOLERANCE = 1e-6


class EnergyError(ValueError):
    """A supply current that can't give a charge."""


def charge(time, current, start, stop):
    """The charge in C that current (A, against time in s) carries from start to stop."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise EnergyError("the current and its time axis differ in length or hold fewer than two points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(current))):
        raise EnergyError("the current or its time axis holds a value that is not finite")
    if numpy.any(numpy.diff(time) < 0):
        raise EnergyError("the time axis runs backwards")
    if time[-1] < stop <= time[-1] * (1 + END_TOLERANCE):
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise EnergyError(f"the window {start:.4g} to {stop:.4g} s is not inside the run, "
                          f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    times = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(times, time, current)
    return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(times)))


def selective_ratio(good, assisted, always, rate=ASSIST_RATE):
    """The selective write's mean energy, with the assist firing on rate of the writes, over the
    always-on write's."""
    if not 0 <= rate <= 1:
        raise EnergyError(f"an assist rate of {rate} is not a share")
    if always <= 0 or good <= 0 or assisted <= 0:
        raise EnergyError(f"write energies must be positive: {good}, {assisted} and {always} fJ")
    return ((1 - rate) * good + rate * assisted) / always
