"""The failure-point search of mc_write's rescue, over the written cell and the detector's devices.

A point shifts the thresholds of cell 0 of column 0 and of the detector and generator devices named
in DETECTOR, each in units of its own sigma. It is judged as mc_write judges a sample: the pass-gate stress
at which the unassisted write at VWL just fails, with the half-selected cells holding, and then the
write with the detector working at that stress. The point fails when that rescue is quiet or late.
"""

import argparse
import fnmatch
import math
import os
import pickle
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from datetime import datetime, timezone
from pathlib import Path

import numpy

from .. import netlist
from ..benches import loads as attached
from ..benches import reduced, stress
from ..benches.mc_write import LATE_BAND_NS, RESCUE
from ..benches.slice import BenchError, Slice
from ..measure.write import WriteError, assist_delay
from . import search, variants, writes
from .run import job_key, normal_quantile, write_csv
from .variants import Condition

VDD = writes.VDD
CELL = writes.DEVICES
# Detector and generator devices whose thresholds decide whether the rescue comes in time, as paths
# under the slice's instance. A path may hold shell wildcards, and each must match at least one device.
DETECTOR = (
    "xdet.xmpdl", "xdet.xmpdr", "xdet.xmh1", "xdet.xmh2", "xdet.xmh3", "xdet.xmn0",
    "xdet.xo1p", "xdet.xo1n", "xdet.xo2p", "xdet.xo2n", "xdet.xo3p", "xdet.xo3n",
    "xgen.xd1p", "xgen.xd1n", "xgen.xd2p", "xgen.xd2n", "xgen.xd3p", "xgen.xd3n", "xgen.xd4p", "xgen.xd4n",
    "xgen.xnip", "xgen.xnin",
    "xdet.xmc", "xdet.xt1", "xdet.xtc", "xdet.xtip", "xdet.xtin",
)
INSTANCE = "xs"
DATA = (0, 1)
CONDITIONS = ("ss_bcs:-40", "tt:-40")
SLICE = variants.SLICE
OUT = Path("build/study")
WORKERS = 3
SCREEN_PROBE = 1.0
# The detector axes left out of the search together carry less than this share of the squared
# screening gradient, which moves a linear limit's distance by under 0.1 %.
SCREEN_DROPPED = 0.002
SETTINGS = search.Settings(limit=8.0, step=0.1, largest_step=1.0, resolution=0.05, angles=(0.2, 0.1), budget=400)
CHECK_CONDITION = "ss_bcs:-40"
CHECK_DRAWS = 240
CHECK_PARTS = 3
CHECK_SEED = 2040


class RescueError(RuntimeError):
    """A rescue search or draw without a value."""


def condition(text):
    """A condition from corner:temperature, the corner as the limits name it, such as ss_bcs:-40."""
    try:
        corner, temperature = text.split(":")
        temperature = float(temperature)
    except ValueError:
        raise RescueError(f"{text!r} is not corner:temperature") from None
    process, _, passive = corner.partition("_")
    if not passive:
        passive = variants.LOCKED_PASSIVES.get(process, "")
    try:
        found = Condition(process, passive, int(temperature) if temperature == int(temperature) else temperature)
    except variants.VariantError as error:
        raise RescueError(f"{text!r}: {error}") from None
    if found.corner != corner:
        raise RescueError(f"{text!r} names the corner {found.corner}")
    return found


def detector_devices(devices, paths=DETECTOR, instance=INSTANCE):
    """The MOS leaves that the paths name, in the order given, each path matching at least one."""
    mos = [device for device in devices if device.model in netlist.MOS_DEVICES]
    found, seen = [], set()
    for pattern in paths:
        full = f"{instance}.{pattern}".lower()
        matched = [device for device in mos if fnmatch.fnmatchcase(device.path.lower(), full)]
        if not matched:
            raise RescueError(f"no MOS device of the slice sits at {full}")
        for device in matched:
            if device.path in seen:
                raise RescueError(f"{device.path} is named twice in the detector's axes")
            seen.add(device.path)
            found.append(device)
    return found


@dataclass(frozen=True)
class Axis:
    name: str
    path: str
    model: str
    sigma_mv: float


class RescueSlice(Slice):
    """The reduced slice with the thresholds of cell 0 of column 0 and of the detector's devices shifted,
    in units of each device's sigma, on top of the driven pass gate's stress."""

    def __init__(self, *args, detector=DETECTOR, wordline=None, **kwargs):
        super().__init__(*args, **kwargs)
        self.detector = tuple(detector)
        self.wordline = wordline
        self.shift = None
        self.devices = None
        self.sigmas = None
        self.base = None
        self.axes = None

    def open(self):
        if self.session is not None:
            return
        super().open()
        roles = writes.cell_devices(self.layout.devices)
        for data, side in ((0, "left"), (1, "right")):
            if self.layout.pass_gates[data][0].path != roles[f"pass_gate_{side}"].path:
                raise RescueError(f"the stressed pass gate of data {data} is not the cell's {side} pass gate")
        self.devices = [roles[name] for name in CELL] + detector_devices(self.layout.devices, self.detector)
        per_area = writes.delvto_sigmas()
        self.sigmas = [writes.device_sigma(device, per_area) for device in self.devices]
        self.base = [self.session.value(netlist.alter_path(device, "delvto")) for device in self.devices]
        names = list(CELL) + [device.path.split(".", 1)[1] for device in self.devices[len(CELL):]]
        self.axes = tuple(Axis(name, device.path, device.model, 1000 * sigma)
                          for name, device, sigma in zip(names, self.devices, self.sigmas))
        self.shift = (0.0,) * len(self.devices)

    @property
    def vwl(self):
        """VWL, or the word line level given in its place for a check where misses are common."""
        return super().vwl if self.wordline is None else self.wordline

    def move(self, shift):
        """Set the point's shifts, forgetting the writes and trips of the last point."""
        self.open()
        shift = tuple(float(value) for value in shift)
        if len(shift) != len(self.devices):
            raise RescueError(f"{len(shift)} shifts for the {len(self.devices)} axes")
        if not all(math.isfinite(value) for value in shift):
            raise RescueError(f"the shift {shift} is not finite")
        if shift != self.shift:
            self.shift = shift
            self.writes.clear()
            self.trips.clear()

    def _apply(self, data, wordline, mode, stress_v, ramp=None, neighbours=None, well=True):
        super()._apply(data, wordline, mode, stress_v, ramp, neighbours, well)
        stressed = self.layout.pass_gates[data][0].path
        for device, sigma, base, shift in zip(self.devices, self.sigmas, self.base, self.shift):
            value = base + shift * sigma + (stress_v if device.path == stressed else 0.0)
            self.session.command(f"alter {netlist.alter_path(device, 'delvto')} = {value}")


@dataclass(frozen=True)
class Rescue:
    """One point's rescue: the failing stress in V, the rescue's figures and its cause."""
    stress_v: float
    fired: bool
    flipped: bool
    flip_ns: float
    run_ns: float
    assist_delay_ns: float
    cause: str
    seconds: float

    @property
    def failed(self):
        return self.cause in ("quiet", "late")

    @property
    def timed_ns(self):
        """The rescue's flip time, or the end of its run when it did not flip."""
        return self.flip_ns if self.flipped else self.run_ns


def judge(write, pulse):
    """quiet, late or rescued, as mc_write counts a rescue, the band before T_WL's end as late. A rescue
    that flips in time is rescued whether the detector fired or not."""
    if write.flipped and write.flip_ns <= pulse - LATE_BAND_NS:
        return "rescued"
    return "late" if write.fired else "quiet"


def rescue(slice_, shift, data, seed_v, resolution=stress.STRESS_RESOLUTION):
    """The rescue at a point: the failing pass-gate stress found by stress.walk from seed_v, then the
    write with the detector at that stress. The walk ends at the same step from any seed while the
    write fails at every stress above the boundary, so a seed near the boundary only saves transients."""
    started = time.perf_counter()
    slice_.move(shift)
    vwl = slice_.vwl

    def fails(rise):
        write = slice_.transient(data, vwl, stress=rise, neighbours=RESCUE)
        return not write.flipped, write

    seed = min(stress.STRESS_LIMIT, max(0.0, stress._grid(seed_v, resolution)))
    try:
        rise, _ = stress.walk(fails, seed, resolution, 0.0, stress.STRESS_LIMIT, failing_below=False)
        write = slice_.transient(data, vwl, "detector", stress=rise, neighbours=RESCUE)
    except (BenchError, WriteError) as error:
        raise RescueError(f"data {data}, shift {tuple(round(value, 4) for value in shift)}: {error}") from None
    return Rescue(rise, bool(write.fired), bool(write.flipped), write.flip_ns, write.run_ns,
                  assist_delay(write) if write.fired else math.nan, judge(write, slice_.timing.wordline_pulse),
                  time.perf_counter() - started)


def bench(folder, condition_, source=SLICE, loads=attached.NONE, detector=DETECTOR, wordline=None):
    """The reduced slice of the netlist at source, at the condition, in folder, with loads attached."""
    folder = Path(folder)
    source = Path(source)
    if not source.is_file():
        raise RescueError(f"{source} is missing")
    header = condition_.write_header(folder, VDD)
    try:
        cut = reduced.cut(source, reduced=True, vdd=VDD)
    except reduced.CutError as error:
        raise RescueError(f"the reduced slice: {error}") from None
    path = folder / "reduced.spice"
    path.write_text(cut.text)
    return RescueSlice(header, path, folder, VDD, cut=cut, loads=loads, detector=detector, wordline=wordline)


class Predictor:
    """The failing stress at a point, predicted from the origin's and its linear change per axis,
    to seed the walk."""

    def __init__(self, origin_v, slopes):
        self.origin_v = origin_v
        self.slopes = numpy.asarray(slopes, dtype=float)

    def __call__(self, shift):
        return float(self.origin_v + numpy.dot(self.slopes, shift))


@dataclass(frozen=True)
class Screen:
    """The origin's rescue and, per axis, the rescues at -1 and +1 sigma."""
    condition: str
    data: int
    axes: tuple
    origin: Rescue
    origin_stress_v: float
    minus: tuple
    plus: tuple

    def slopes(self, figure):
        return [(getattr(high, figure) - getattr(low, figure)) / (2 * SCREEN_PROBE)
                for low, high in zip(self.minus, self.plus)]

    def predictor(self):
        return Predictor(self.origin.stress_v, self.slopes("stress_v"))

    def kept(self, dropped=SCREEN_DROPPED):
        """The indices of the cell's axes and of the detector axes that the screening keeps."""
        gradient = numpy.asarray(self.slopes("timed_ns"))
        cell = list(range(len(CELL)))
        detector = sorted(range(len(CELL), len(gradient)), key=lambda index: abs(gradient[index]))
        total = float(numpy.sum(gradient ** 2))
        if not math.isfinite(total) or total == 0:
            raise RescueError(f"{self.condition} data {self.data}: no axis moves the rescue's flip")
        left, share = [], 0.0
        for index in detector:
            if share + gradient[index] ** 2 / total >= dropped:
                break
            share += gradient[index] ** 2 / total
            left.append(index)
        return sorted(cell + [index for index in detector if index not in left])

    def failed_probes(self):
        return [(axis.name, sign) for axis, low, high in zip(self.axes, self.minus, self.plus)
                for sign, found in ((-1, low), (1, high)) if found.failed]


def screen(folder, condition_, data, source=SLICE, loads=attached.NONE, detector=DETECTOR, wordline=None):
    """The origin's rescue, its failing stress as mc_write's own search finds it, and one rescue per
    axis at -1 and +1 sigma."""
    slice_ = bench(folder, condition_, source, loads, detector, wordline)
    slice_.open()
    try:
        exact, _ = stress.failing_stress(slice_, data, neighbours=RESCUE)
    except (BenchError, WriteError) as error:
        raise RescueError(f"{condition_.name} data {data}: {error}") from None
    count = len(slice_.axes)
    origin = rescue(slice_, (0.0,) * count, data, exact)
    if origin.stress_v != exact:
        raise RescueError(f"{condition_.name} data {data}: the walk from the found stress ended at "
                          f"{origin.stress_v} V, mc_write's search at {exact} V")
    # a weaker driven pass gate needs that much less stress
    driven = CELL.index("pass_gate_left" if data == 0 else "pass_gate_right")
    guess = Predictor(exact, [-slice_.sigmas[index] if index == driven else 0.0 for index in range(count)])
    minus, plus = [], []
    for index in range(count):
        for sign, found in ((-SCREEN_PROBE, minus), (SCREEN_PROBE, plus)):
            shift = tuple(sign if position == index else 0.0 for position in range(count))
            found.append(rescue(slice_, shift, data, guess(shift)))
    return Screen(condition_.name, data, slice_.axes, origin, exact, tuple(minus), tuple(plus))


@dataclass(frozen=True)
class Found:
    """A search's nearest failing point in the full space, or None, its cause and its writes."""
    condition: str
    data: int
    axes: tuple
    kept: tuple
    point: object
    coordinates: tuple
    cause: str
    evaluations: int
    seconds: float
    restarted: int = 0


def seeds(screen_, kept):
    """The seed directions in the kept axes: the screening's gradient of the rescue's flip, its
    detector part alone, and both pass gates weak, the word line stress's direction."""
    gradient = numpy.asarray(screen_.slopes("timed_ns"))[kept]
    detector = numpy.array([value if kept[position] >= len(CELL) else 0.0 for position, value in enumerate(gradient)])
    both = numpy.array([1.0 if kept[position] < len(CELL) and CELL[kept[position]].startswith("pass_gate") else 0.0
                        for position in range(len(kept))])
    found = [gradient]
    if numpy.any(detector):
        found.append(detector)
    found.append(both)
    return found


def nearest(fails, directions, settings=SETTINGS):
    """The nearest failing point from the seed directions, None when none fails within the limit. A
    search over its budget or an outcome that is not a bool raises."""
    counted = search.Counted(fails, settings.budget)
    try:
        point = search.failure_point(counted, directions, settings)
    except search.NoFailure:
        point = None
    return point, counted.evaluations


def rescue_search(folder, condition_, data, screen_, source=SLICE, loads=attached.NONE, settings=SETTINGS,
                  detector=DETECTOR, kept=None, wordline=None):
    """The nearest quiet or late rescue over the kept axes, the others at 0, seeded by the screening."""
    started = time.perf_counter()
    slice_ = bench(folder, condition_, source, loads, detector, wordline)
    slice_.open()
    if tuple(axis.path for axis in slice_.axes) != tuple(axis.path for axis in screen_.axes):
        raise RescueError(f"{condition_.name} data {data}: the screening ran on other axes")
    kept = list(screen_.kept() if kept is None else kept)
    count = len(slice_.axes)
    predict = screen_.predictor()
    outcomes = {}
    log = Path(folder) / "points.txt"
    log.write_text("")
    kept_points = Path(folder) / "points.pickle"
    # A search started again on the same folder replays the points that it had judged, while the job
    # and the slice's netlist are the same, and so takes the same path to where it stopped.
    key = job_key(rescue_search, (condition_, data, screen_), source=source,
                  keywords={"loads": loads, "settings": settings, "detector": detector, "kept": tuple(kept),
                            "wordline": wordline})
    earlier = {}
    if kept_points.is_file():
        found = pickle.loads(kept_points.read_bytes())
        if isinstance(found, tuple) and len(found) == 2 and found[0] == key:
            earlier = found[1]

    def full(point):
        shift = [0.0] * count
        for index, value in zip(kept, point):
            shift[index] = value
        return tuple(shift)

    def fails(point):
        shift = full(point)
        name = tuple(round(value, 6) for value in point)
        found = earlier[name] if name in earlier else rescue(slice_, shift, data, predict(shift))
        outcomes[name] = found
        kept_points.write_bytes(pickle.dumps((key, outcomes)))
        with log.open("a") as handle:
            handle.write(f"{found.cause} {found.stress_v:.3f} {found.timed_ns:.4f} {found.seconds:.1f} "
                         + " ".join(f"{value:+.4f}" for value in point) + "\n")
        return found.failed

    point, evaluations = nearest(fails, seeds(screen_, kept), settings)
    seconds = time.perf_counter() - started
    if point is None:
        return Found(condition_.name, data, slice_.axes, tuple(kept), None, (), "", evaluations, seconds,
                     slice_.restarted)
    name = tuple(round(float(value), 6) for value in point.coordinates)
    cause = outcomes[name].cause if name in outcomes else ""
    return Found(condition_.name, data, slice_.axes, tuple(kept), point, full(point.coordinates), cause,
                 evaluations, seconds, slice_.restarted)


def draw_causes(outcome, dimensions, count, seed, data_values):
    """Each of count normal draws of the shifts judged for each data value by outcome(shift, data),
    which gives a Rescue."""
    if count < 1:
        raise RescueError(f"{count} draws")
    generator = numpy.random.default_rng(seed)
    found = []
    for _ in range(count):
        shift = tuple(float(value) for value in generator.standard_normal(dimensions))
        causes = {}
        for data in data_values:
            result = outcome(shift, data)
            if not isinstance(result, Rescue) or result.cause not in ("quiet", "late", "rescued"):
                raise RescueError(f"the draw at {shift} for data {data} gave {result!r}, not a rescue")
            causes[data] = result
        found.append(causes)
    return found


def draws(folder, condition_, data_values, count, seed, screens, source=SLICE, loads=attached.NONE,
          detector=DETECTOR, wordline=None):
    """The rescues of count normal draws of every axis, for each data value."""
    slice_ = bench(folder, condition_, source, loads, detector, wordline)
    slice_.open()
    log = Path(folder) / "draws.txt"
    log.write_text("")

    def outcome(shift, data):
        found = rescue(slice_, shift, data, screens[data].predictor()(shift))
        with log.open("a") as handle:
            handle.write(f"{data} {found.cause} {found.stress_v:.3f} {found.timed_ns:.4f} {found.seconds:.1f}\n")
        return found

    found = draw_causes(outcome, len(slice_.axes), count, seed, data_values)
    with log.open("a") as handle:
        handle.write(f"writes run again to the end of the cycle: {slice_.restarted}\n")
    return found


def misses(drawn, data):
    """The quiet and late rescues of data among the draws."""
    return sum(causes[data].failed for causes in drawn)


def interval(count, total, z=1.959964):
    """The Wilson 95 % interval of a binomial share."""
    if total < 1:
        raise RescueError("no draws")
    share = count / total
    centre = (share + z * z / (2 * total)) / (1 + z * z / total)
    half = z * math.sqrt(share * (1 - share) / total + z * z / (4 * total * total)) / (1 + z * z / total)
    return max(0.0, centre - half), min(1.0, centre + half)


def linear_probability(distance):
    return 0.5 * math.erfc(distance / math.sqrt(2))


def _call(job):
    """One job's result, taken from its folder when the same job on the same netlist finished there."""
    function, folder, args, keywords = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    key = job_key(function, args, source=keywords.get("source", SLICE), keywords=keywords)
    kept = folder / "result.pickle"
    if kept.is_file():
        found = pickle.loads(kept.read_bytes())
        if isinstance(found, tuple) and len(found) == 2 and found[0] == key:
            return found[1]
    try:
        result = function(folder, *args, **keywords)
    except Exception as error:
        # a worker's exception loses its traceback across the process boundary
        raise RescueError(f"{folder}: {error}\n{traceback.format_exc()}") from None
    kept.write_bytes(pickle.dumps((key, result)))
    return result


def run_jobs(jobs, workers):
    if not jobs:
        return []
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        return list(pool.map(_call, jobs))


def _coordinates(found, largest=4):
    """The point's largest coordinates by size, as name=value."""
    order = sorted(range(len(found.coordinates)), key=lambda index: -abs(found.coordinates[index]))
    return " ".join(f"{found.axes[index].name}={found.coordinates[index]:+.2f}" for index in order[:largest]
                    if found.coordinates[index])


def screen_rows(screens):
    rows = []
    for found in screens:
        flip = found.slopes("timed_ns")
        rise = found.slopes("stress_v")
        for index, axis in enumerate(found.axes):
            rows.append({
                "condition": found.condition, "data": found.data, "axis": axis.name, "path": axis.path,
                "sigma_mv": f"{axis.sigma_mv:.2f}",
                "flip_minus_ns": f"{found.minus[index].timed_ns:.4f}", "flip_plus_ns": f"{found.plus[index].timed_ns:.4f}",
                "flip_slope_ps": f"{1000 * flip[index]:.2f}", "stress_slope_mv": f"{1000 * rise[index]:.1f}",
                "cause_minus": found.minus[index].cause, "cause_plus": found.plus[index].cause,
                "kept": int(index in found.kept()),
            })
    return rows


def search_rows(results):
    rows = []
    for found in results:
        row = {"condition": found.condition, "data": found.data, "axes": len(found.kept),
               "distance_sigma": "" if found.point is None else f"{found.point.distance:.3f}",
               "cause": found.cause, "points": found.evaluations, "minutes": f"{found.seconds / 60:.1f}",
               "rerun_writes": found.restarted,
               "largest": "" if found.point is None else _coordinates(found)}
        for index, axis in enumerate(found.axes):
            row[axis.name] = "" if found.point is None else f"{found.coordinates[index]:+.3f}"
        rows.append(row)
    return rows


def describe(found, settings=SETTINGS):
    if found.point is None:
        return (f"{found.condition} data {found.data}: no quiet or late rescue within {settings.limit} sigma "
                f"over {len(found.kept)} axes in {found.evaluations} points")
    return (f"{found.condition} data {found.data}: {found.point.distance:.3f} sigma to a {found.cause} rescue over "
            f"{len(found.kept)} axes in {found.evaluations} points, {found.seconds / 60:.1f} min; {_coordinates(found)}")


def sigma_of(probability):
    """The distance of a linear limit that fails with probability, inf for 0 and -inf for 1."""
    if probability <= 0:
        return math.inf
    if probability >= 1:
        return -math.inf
    return -normal_quantile(probability)


def compare(found, drawn):
    """The search's linear-limit probability against the draws' share of misses and its interval, and
    whether a search off by a factor of 2 in sigma would fall outside that interval."""
    if found.point is None:
        raise RescueError(f"{found.condition} data {found.data}: the search found no miss to compare")
    total = len(drawn)
    count = misses(drawn, found.data)
    low, high = interval(count, total)
    distance = found.point.distance
    probability = linear_probability(distance)
    inside = lambda value: low <= value <= high
    return {
        "condition": found.condition, "data": found.data, "search_sigma": f"{distance:.3f}",
        "search_probability": f"{probability:.4g}", "draws": total, "misses": count,
        "quiet": sum(causes[found.data].cause == "quiet" for causes in drawn),
        "late": sum(causes[found.data].cause == "late" for causes in drawn),
        "draw_probability": f"{count / total:.4g}", "low": f"{low:.4g}", "high": f"{high:.4g}",
        "draw_sigma": f"{sigma_of(count / total):.3f}", "sigma_low": f"{sigma_of(high):.3f}",
        "sigma_high": f"{sigma_of(low):.3f}",
        "half_probability": f"{linear_probability(distance / 2):.4g}",
        "double_probability": f"{linear_probability(2 * distance):.4g}",
        "agrees": inside(probability),
        "resolves_factor_2": not inside(linear_probability(distance / 2)) and not inside(linear_probability(2 * distance)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.study.rescue")
    parser.add_argument("part", choices=["screen", "search", "check"])
    parser.add_argument("--condition", action="append", type=condition,
                        help=f"corner:temperature, repeatable; {', '.join(CONDITIONS)} unless given, "
                             f"{CHECK_CONDITION} for the check")
    parser.add_argument("--data", type=int, nargs="+", choices=DATA, default=list(DATA))
    parser.add_argument("--netlist", type=Path, default=SLICE, help="the slice's sim netlist")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--budget", type=int, default=SETTINGS.budget)
    parser.add_argument("--resolution", type=float, default=SETTINGS.resolution)
    parser.add_argument("--limit", type=float, default=SETTINGS.limit)
    parser.add_argument("--wordline", type=float,
                        help="word line level in V in place of VWL, for a check where misses are common")
    parser.add_argument("--draws", type=int, default=CHECK_DRAWS)
    parser.add_argument("--parts", type=int, default=CHECK_PARTS)
    parser.add_argument("--seed", type=int, default=CHECK_SEED)
    args = parser.parse_args(argv)
    os.environ["OMP_NUM_THREADS"] = "1"
    started = datetime.now(timezone.utc)
    if not args.netlist.is_file():
        print(f"rescue: {args.netlist} is missing", file=sys.stderr)
        return 1
    try:
        loads = attached.from_environment("schematic", {"SIGNOFF_WELL": "1", "SIGNOFF_COUPLING": "1"})
    except attached.LoadsError as error:
        print(f"rescue: {error}", file=sys.stderr)
        return 1
    print("\n".join(loads.notes()))
    source = args.netlist.resolve()
    conditions = args.condition or [condition(text) for text in
                                    ((CHECK_CONDITION,) if args.part == "check" else CONDITIONS)]
    settings = replace(SETTINGS, budget=args.budget, resolution=args.resolution, limit=args.limit)
    keywords = {"source": str(source), "loads": loads}
    runs = args.out / "runs" / "rescue"
    if args.wordline is not None:
        keywords["wordline"] = args.wordline
        runs = runs / f"wordline_{args.wordline:g}"
    pairs = [(found, data) for found in conditions for data in args.data]
    screens = run_jobs([(screen, runs / f"{found.slug}_data_{data}" / "screen", (found, data), keywords)
                        for found, data in pairs], args.workers)
    name = "rescue_check" if args.part == "check" else "rescue"
    write_csv(args.out / f"{name}_screen.csv", screen_rows(screens))
    for found in screens:
        print(f"{found.condition} data {found.data}: origin {found.origin.cause}, failing stress "
              f"{1000 * found.origin_stress_v:.0f} mV, flip {found.origin.timed_ns:.3f} ns, axes kept "
              f"{' '.join(found.axes[index].name for index in found.kept())}")
        failing = found.failed_probes()
        if failing:
            print(f"  missed at one sigma: {' '.join(f'{name} {sign:+d}' for name, sign in failing)}")

    if args.part == "screen":
        return 0
    searches = [(rescue_search, runs / f"{found.slug}_data_{data}" / "search", (found, data, screened),
                 dict(keywords, settings=settings)) for (found, data), screened in zip(pairs, screens)]
    if args.part == "search":
        results = run_jobs(searches, args.workers)
        write_csv(args.out / "rescue.csv", search_rows(results))
        for found in results:
            print(describe(found, settings))
        verdict = 0
    else:
        if len(conditions) != 1:
            print("rescue: the check runs at one condition", file=sys.stderr)
            return 1
        found_condition = conditions[0]
        by_data = {screened.data: screened for screened in screens}
        share = args.draws // args.parts
        if share < 1:
            print(f"rescue: {args.draws} draws do not fill {args.parts} parts", file=sys.stderr)
            return 1
        # fixed parts, so that the draws do not depend on the number of workers
        parts = [(draws, runs / f"check_{found_condition.slug}" / f"draw_{index}",
                  (found_condition, tuple(args.data), share, args.seed + index, by_data), keywords)
                 for index in range(args.parts)]
        done = run_jobs(searches + parts, args.workers)
        results, drawn = done[:len(searches)], [causes for part in done[len(searches):] for causes in part]
        for found in results:
            print(describe(found, settings))
        rows = [compare(found, drawn) for found in results]
        write_csv(args.out / "rescue_check.csv", rows)
        for row in rows:
            print(", ".join(f"{key}={value}" for key, value in row.items()))
        either = sum(any(result.failed for result in causes.values()) for causes in drawn)
        print(f"either data value missed in {either} of {len(drawn)} draws")
        verdict = 0 if all(row["agrees"] and row["resolves_factor_2"] for row in rows) else 1
        if verdict:
            print("rescue check: the search and the draws do not agree within the draws' interval, or the draws "
                  "cannot tell a factor of 2 in sigma", file=sys.stderr)
    finished = datetime.now(timezone.utc)
    print(f"started {started:%Y-%m-%d %H:%M:%S} UTC, finished {finished:%H:%M:%S} UTC, "
          f"{(finished - started).total_seconds() / 60:.1f} min")
    return verdict


if __name__ == "__main__":
    # through the package, so that kept results and job keys name the module and not __main__
    from nemprim.study import rescue as module
    sys.exit(module.main())
