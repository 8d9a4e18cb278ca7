"""Unassisted write margin and the detector's good-to-failing separation, at every corner for both data values.

The margin is VWL minus the highest word line level at which an unassisted write through the real
write path still fails by the end of T_WL (design review R6). The separation is read on the floating
side's sense node, the detector's gate node (R8): a nominal write at VWL against a write at the failing
level minus 10 mV, both with the detector running, compared when the detector's window closes.
"""

import argparse
import hashlib
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from .. import spice
from ..measure import waveform
from . import write
from .bitcell import CORNERS, TEMPERATURES, VDD, VWL
from .timing import TIMING

RESOLUTION_V = 0.005
FAIL_BELOW_V = 0.010
DATA = (0, 1)
WORKERS = 4


@dataclass(frozen=True)
class Side:
    """One data value at one corner: the failing level and the two detector writes."""
    data: int
    failing_v: float
    good: write.Write
    failing: write.Write

    @property
    def margin_mv(self):
        return (VWL - self.failing_v) * 1000

    @property
    def good_rise_mv(self):
        return VDD * 1000 - self.good.droop_mv

    @property
    def good_fall_mv(self):
        return self.good.floating_end_mv

    @property
    def failing_rise_mv(self):
        return VDD * 1000 - self.failing.droop_mv

    @property
    def failing_fall_mv(self):
        return self.failing.floating_end_mv

    @property
    def separation_mv(self):
        return self.good_fall_mv - self.failing_fall_mv

    def findings(self):
        found = []
        if self.margin_mv < 0:
            found.append(f"data {self.data} fails unassisted at VWL")
        if self.separation_mv <= 0:
            found.append(f"data {self.data} has no separation")
        if not math.isnan(self.good.assist_delay_ns):
            found.append(f"data {self.data} nominal write fires the detector")
        if math.isnan(self.failing.assist_delay_ns):
            found.append(f"data {self.data} failing write not detected")
        return found


@dataclass(frozen=True)
class Point:
    corner: str
    temperature: float
    sides: tuple

    def worse(self, figure):
        """The side with the smaller figure, data 0 on a tie."""
        return min(self.sides, key=lambda side: getattr(side, figure))

    def worse_data(self, figure):
        """The data value of the worse side, or both when the two sides give the same figure."""
        values = {getattr(side, figure) for side in self.sides}
        return "both" if len(values) == 1 else str(self.worse(figure).data)

    @property
    def margin(self):
        return self.worse("margin_mv")

    @property
    def separation(self):
        return self.worse("separation_mv")

    def findings(self):
        return [finding for side in self.sides for finding in side.findings()]


def side(corner, temperature, data):
    level = write.failing_wordline(corner, temperature, data, resolution=RESOLUTION_V)
    good = write.simulate(corner, temperature, data, VWL, "detector")
    failing = write.simulate(corner, temperature, data, round(level - FAIL_BELOW_V, 4), "detector")
    return Side(data, level, good, failing)


def point(corner, temperature):
    return Point(corner, temperature, tuple(side(corner, temperature, data) for data in DATA))


def table(corners=CORNERS, temperatures=TEMPERATURES, workers=WORKERS):
    """One Point per corner and temperature, each data value's searches running as its own task."""
    tasks = [(corner, temperature, data) for corner in corners for temperature in temperatures for data in DATA]
    if workers > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(side, *task) for task in tasks]
            sides = [future.result() for future in futures]
    else:
        sides = [side(*task) for task in tasks]
    found = {}
    for (corner, temperature, _), result in zip(tasks, sides):
        found.setdefault((corner, temperature), []).append(result)
    return [Point(corner, temperature, tuple(results)) for (corner, temperature), results in found.items()]


COLUMNS = [
    ("corner", "{}", lambda point: point.corner),
    ("temp_c", "{}", lambda point: point.temperature),
    ("failing_v", "{:.3f}", lambda point: point.margin.failing_v),
    ("margin_mv", "{:.0f}", lambda point: point.margin.margin_mv),
    ("margin_data", "{}", lambda point: point.worse_data("margin_mv")),
    ("good_rise_mv", "{:.0f}", lambda point: point.separation.good_rise_mv),
    ("good_fall_mv", "{:.0f}", lambda point: point.separation.good_fall_mv),
    ("failing_rise_mv", "{:.0f}", lambda point: point.separation.failing_rise_mv),
    ("failing_fall_mv", "{:.0f}", lambda point: point.separation.failing_fall_mv),
    ("separation_mv", "{:.0f}", lambda point: point.separation.separation_mv),
    ("separation_data", "{}", lambda point: point.worse_data("separation_mv")),
    ("window_ns", "{:.2f}", lambda point: point.separation.good.window_ns),
]


def format_table(points):
    cells = [[name for name, _, _ in COLUMNS]]
    cells += [[form.format(getter(point)) for _, form, getter in COLUMNS] for point in points]
    widths = [max(len(line[index]) for line in cells) for index in range(len(COLUMNS))]
    lines = []
    for number, line in enumerate(cells):
        text = "  ".join(cell.ljust(width) if index == 0 else cell.rjust(width)
                         for index, (cell, width) in enumerate(zip(line, widths)))
        findings = ", ".join(points[number - 1].findings()) if number else ""
        lines.append(f"{text}  {findings}" if findings else text)
    return "\n".join(lines)


def inputs_digest():
    """Short digest of the write path's netlist and timing, to tell which design a table belongs to."""
    text = write.path_netlist("detector") + repr(TIMING)
    return hashlib.sha1(text.encode()).hexdigest()[:8]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.sizing.margins",
                                     description="unassisted write margin and detector separation at every corner")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        points = table(workers=arguments.workers)
    except (spice.SpiceError, write.WriteError, waveform.WaveformError) as error:
        print(f"margins failed: {error}", file=sys.stderr)
        return 1

    print(f"write margins: slice write path {inputs_digest()}, T_WL {TIMING.wordline_pulse} ns, VWL {VWL:.2f} V, "
          f"failing level to {RESOLUTION_V * 1000:.0f} mV, failing write {FAIL_BELOW_V * 1000:.0f} mV below it; "
          f"sense node of the floating side at SEL's rise and the window's close, worse data value of each figure, "
          f"window of its nominal write")
    print(format_table(points))
    print(f"run time {time.monotonic() - start:.0f} s with {arguments.workers} workers")
    problems = [f"{point.corner} {point.temperature} C: {finding}"
                for point in points for finding in point.findings()]
    for problem in problems:
        print(f"problem: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
