"""Waveforms written by ngspice's wrdata, and the crossings and levels read from them."""

import numpy


class WaveformError(ValueError):
    """A waveform file that is missing, garbled or lacks a signal."""


class Waveforms:
    def __init__(self, time, signals):
        self.time = time
        self.signals = signals

    @classmethod
    def checked(cls, time, signals):
        """Waveforms from vectors of one run, refused if they are empty, of unequal length or not finite."""
        time = numpy.asarray(time, dtype=float)
        if time.ndim != 1 or len(time) < 2:
            raise WaveformError("the run has fewer than two time points")
        if numpy.any(numpy.diff(time) < 0) or not numpy.all(numpy.isfinite(time)):
            raise WaveformError("the run's time runs backwards or is not finite")
        checked = {}
        for name, values in signals.items():
            values = numpy.asarray(values, dtype=float)
            if values.shape != time.shape:
                raise WaveformError(f"signal {name} has {values.size} points for {time.size} times")
            if not numpy.all(numpy.isfinite(values)):
                raise WaveformError(f"signal {name} holds a value that is not finite")
            checked[name.lower()] = values
        return cls(time, checked)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.signals:
            raise WaveformError(f"signal {name} is not in the waveform file; it has {', '.join(self.signals)}")
        return self.signals[key]

    def at(self, name, time):
        """The signal's value at time, interpolated."""
        if not self.time[0] <= time <= self.time[-1]:
            raise WaveformError(f"time {time:.4g} s is outside the run, {self.time[0]:.4g} to {self.time[-1]:.4g} s")
        return float(numpy.interp(time, self.time, self[name]))

    def crossing(self, name, level, rising, start=0.0, stop=None):
        """First time in [start, stop] at which the signal crosses level in the given sense, or None."""
        return self._crossing(name, level, rising, start, stop, last=False)

    def last_crossing(self, name, level, rising, start=0.0, stop=None):
        """Last time in [start, stop] at which the signal crosses level in the given sense, or None."""
        return self._crossing(name, level, rising, start, stop, last=True)

    def _crossing(self, name, level, rising, start, stop, last):
        stop = self.time[-1] if stop is None else stop
        times, values = self._window(name, start, stop)
        indices = range(len(times) - 2, -1, -1) if last else range(len(times) - 1)
        for index in indices:
            low, high = values[index], values[index + 1]
            crossed = (low < level <= high) if rising else (low > level >= high)
            if crossed:
                fraction = (level - low) / (high - low)
                return float(times[index] + fraction * (times[index + 1] - times[index]))
        return None

    def _window(self, name, start, stop):
        """Points of the signal inside [start, stop], with interpolated points at both ends."""
        if not self.time[0] <= start < stop <= self.time[-1]:
            raise WaveformError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
        values = self[name]
        inside = (self.time > start) & (self.time < stop)
        times = numpy.concatenate(([start], self.time[inside], [stop]))
        return times, numpy.interp(times, self.time, values)

    def extreme(self, name, start, stop, lowest=True):
        """The lowest (or highest) value of the signal in [start, stop]."""
        _, values = self._window(name, start, stop)
        return float(values.min() if lowest else values.max())


def read(text, scale="time"):
    """A wrdata file written with wr_singlescale and wr_vecnames: the scale column, then one per signal.

    The scale is time for a transient; scale=None takes whatever a sweep names it.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError("the waveform file has no header or fewer than two points")
    names = [name.lower() for name in lines[0].split()]
    if not names or (scale is not None and names[0] != scale) or len(set(names)) != len(names):
        raise WaveformError(f"the waveform header is not {scale or 'a scale'} and distinct signals: {lines[0][:80]}")
    try:
        data = numpy.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"the waveform file holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"the waveform rows do not have the header's {len(names)} columns")
    if not numpy.all(numpy.isfinite(data)):
        raise WaveformError("the waveform file holds a value that is not finite")
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise WaveformError("the waveform's scale column runs backwards")
    return Waveforms(time, {name: data[:, index] for index, name in enumerate(names) if index})
