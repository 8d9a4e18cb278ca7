"""The study's writes on the slice, one job per ngspice instance: the failure-point search of a cell,
a Monte Carlo sample's assist count, and the stressed writes of one condition.

Each job gets its own run folder and loads its own netlist, so that jobs can run side by side in
worker processes. A job returns plain figures, or raises when a run has no value. Every job takes the
loads of nemprim.benches.loads that its slice carries, none unless asked for.
"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import netlist
from ..benches import loads as attached
from ..benches import reduced, stress
from ..benches.slice import BenchError, Slice
from ..measure import write as measure
from ..measure.write import WriteError
from ..sizing.timing import EDGE, Timing
from . import search, variants

VDD = 0.9
SIDES = ("left", "right")
ROLES = ("pass_gate", "pull_down", "pull_up")
DEVICES = tuple(f"{role}_{side}" for side in SIDES for role in ROLES)
MISMATCH = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
MISMATCH_PARAMETER = re.compile(r"^\.param\s+sg13g2_lv_(nmos|pmos)_delvto_mm\s*=\s*(\S+)", re.IGNORECASE)


class StudyError(RuntimeError):
    """A study run without a value."""


def delvto_sigmas(pdk_root=None):
    """The kit's one-sigma threshold mismatch of a 1 um2 device, by model, in V."""
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / MISMATCH
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = MISMATCH_PARAMETER.match(line.strip())
        if match:
            found[f"sg13_lv_{match.group(1).lower()}"] = float(match.group(2))
    if set(found) != {"sg13_lv_nmos", "sg13_lv_pmos"}:
        raise StudyError(f"{path} does not give the delvto mismatch of both lv devices")
    return found


def device_sigma(device, per_area):
    """A device's threshold sigma in V, the kit's figure over the square root of its area in um2."""
    area = device.length_um("w") * device.length_um("l")
    if area <= 0:
        raise StudyError(f"{device.path} has no area")
    return per_area[device.model] / math.sqrt(area)


def cell_devices(devices, wordline="wl0", bitline="xs.bl0"):
    """The six devices of the cell on wordline and bitline, by role and side; left is the bit line's side."""
    found = [cell for cell in reduced.cells(devices)
             if cell.wordline.lower() == wordline.lower() and cell.bitline.lower() == bitline.lower()]
    if len(found) != 1:
        raise StudyError(f"{len(found)} cells sit on {wordline} and {bitline}, not one")
    cell = found[0]
    by_path = {device.path: device for device in devices}
    members = [by_path[path] for path in cell.devices]
    roles = {}
    for side, node in (("left", cell.q), ("right", cell.qb)):
        touching = [device for device in members if node in (device.nodes[0], device.nodes[2])]
        gates = [device for device in touching if device.path in cell.gates]
        pulls = [device for device in touching if device.path not in cell.gates]
        downs = [device for device in pulls if device.model == "sg13_lv_nmos"]
        ups = [device for device in pulls if device.model == "sg13_lv_pmos"]
        if not (len(gates) == len(downs) == len(ups) == 1):
            raise StudyError(f"the cell's {side} node {node} has {len(gates)} pass gates, {len(downs)} "
                             f"pull-downs and {len(ups)} pull-ups, not one each")
        roles[f"pass_gate_{side}"], roles[f"pull_down_{side}"], roles[f"pull_up_{side}"] = gates[0], downs[0], ups[0]
    return roles


class ShiftedSlice(Slice):
    """The slice with the thresholds of cell 0 of column 0 shifted, in units of each device's sigma."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.shift = (0.0,) * len(DEVICES)
        self.shifted = None
        self.sigmas = None
        self.base = None

    def open(self):
        if self.session is not None:
            return
        super().open()
        roles = cell_devices(self.layout.devices)
        per_area = delvto_sigmas()
        self.shifted = [roles[name] for name in DEVICES]
        self.sigmas = [device_sigma(device, per_area) for device in self.shifted]
        self.base = [self.session.value(netlist.alter_path(device, "delvto")) for device in self.shifted]

    def _apply(self, data, wordline, mode, stress_v, ramp=None, neighbours=None, well=True):
        super()._apply(data, wordline, mode, stress_v, ramp, neighbours, well)
        for device, sigma, base, shift in zip(self.shifted, self.sigmas, self.base, self.shift):
            self.session.command(f"alter {netlist.alter_path(device, 'delvto')} = {base + shift * sigma}")

    def write(self, shift, data, wordline, mode, until="flip"):
        if len(shift) != len(DEVICES):
            raise StudyError(f"{len(shift)} shifts for the {len(DEVICES)} devices of the cell")
        self.open()
        self.shift = tuple(float(value) for value in shift)
        self.writes.clear()
        try:
            return self.transient(data, wordline, mode, until=until)
        finally:
            self.writes.clear()


@dataclass(frozen=True)
class Design:
    """The detector's choice: CC0 and CS in units, and T_SEL in ns."""
    cc0_units: int
    cs_units: int
    sense_window: float

    @property
    def slug(self):
        return f"cc0_{self.cc0_units}_cs_{self.cs_units}_tsel_{self.sense_window:g}"

    @property
    def timing(self):
        t = Timing(sense_window=self.sense_window)
        if t.select_off + 2 * EDGE > t.wordline_off:
            raise StudyError(f"T_SEL of {self.sense_window} ns closes SEL after the word line falls")
        return t


def _netlist(folder, design, cut):
    path = variants.write_netlist(folder, design.cc0_units, design.cs_units)
    if not cut:
        return path, None
    try:
        found = reduced.cut(path, reduced=True, vdd=VDD)
    except reduced.CutError as error:
        raise StudyError(f"the reduced slice: {error}") from None
    cut_path = Path(folder) / "reduced.spice"
    cut_path.write_text(found.text)
    return cut_path, found


def bench(folder, condition, design, cut=True, kind=ShiftedSlice, loads=attached.NONE):
    """The slice of design at condition in folder with loads attached, reduced as mc_write runs it
    unless cut is False."""
    folder = Path(folder)
    header = condition.write_header(folder, VDD)
    path, found = _netlist(folder, design, cut)
    return kind(header, path, folder, VDD, timing=design.timing, cut=found, loads=loads)


@dataclass(frozen=True)
class Unassisted:
    """The nearest failing point of the unassisted write, None when none lies within the search's
    limit, and the seeds with the radii at which the unassisted write starts to fail along them."""
    condition: str
    data: int
    point: object
    seeds: tuple
    starts: tuple
    evaluations: int


def seeds(data):
    """The driven pass gate alone weak, and both pass gates weak, the word line stress's direction."""
    driven = "left" if data == 0 else "right"
    single = [1.0 if name == f"pass_gate_{driven}" else 0.0 for name in DEVICES]
    both = [1.0 if name.startswith("pass_gate") else 0.0 for name in DEVICES]
    return [single, both]


GRADIENT_PROBE = 1.0


def gradient(write):
    """The direction in which the unassisted flip slows fastest, from one write per device shifted by
    GRADIENT_PROBE sigma. A write that does not flip counts with its time to the end of the run."""
    timed = lambda shift: (lambda found: found.flip_ns if found.flipped else found.run_ns)(write(shift))
    base = timed((0.0,) * len(DEVICES))
    slopes = []
    for index in range(len(DEVICES)):
        shift = tuple(GRADIENT_PROBE if position == index else 0.0 for position in range(len(DEVICES)))
        slopes.append((timed(shift) - base) / GRADIENT_PROBE)
    if not any(slopes):
        raise StudyError("no device's shift moves the unassisted flip")
    return slopes


def _failing(slice_, condition, data, level, mode):
    def run(shift):
        try:
            return not slice_.write(shift, data, level, mode).flipped
        except (BenchError, WriteError) as error:
            raise StudyError(f"{condition.name}, {mode}, shift {shift}: {error}") from None
    return run


def unassisted_yield(folder, condition, design, data=0, settings=search.Settings(), wordline=None,
                     loads=attached.NONE):
    """The unassisted failure-point search of data at VWL, seeded along the flip time's gradient and
    the pass gate directions. It does not depend on CS, CC0 or T_SEL."""
    slice_ = bench(folder, condition, design, loads=loads)
    level = slice_.vwl if wordline is None else wordline

    def write(shift):
        try:
            return slice_.write(shift, data, level, "unassisted")
        except (BenchError, WriteError) as error:
            raise StudyError(f"{condition.name}, shift {shift}: {error}") from None

    directions = [gradient(write)] + seeds(data)
    counted = search.Counted(_failing(slice_, condition, data, level, "unassisted"), settings.budget)
    starts = [search.radius(counted, direction, settings) for direction in directions]
    try:
        point = search.failure_point(counted, directions, settings)
    except search.NoFailure:
        point = None
    if point is not None:
        directions.append(list(point.direction))
        starts.append(point.distance)
    return Unassisted(condition.name, data, point, tuple(tuple(seed) for seed in directions),
                      tuple(0.0 if start is None else start for start in starts), counted.evaluations)


def assisted_yield(folder, condition, design, unassisted, settings=search.Settings(), loads=attached.NONE):
    """The nearest failing point of the write with the detector working, or None when none lies within
    the search's limit. It searches along the unassisted search's seeds, each from where the
    unassisted write starts to fail, since a write that flips alone flips with the detector too."""
    slice_ = bench(folder, condition, design, loads=loads)
    counted = search.Counted(_failing(slice_, condition, unassisted.data, slice_.vwl, "detector"), settings.budget)
    try:
        point = search.failure_point(counted, [list(seed) for seed in unassisted.seeds], settings,
                                     starts=list(unassisted.starts))
    except search.NoFailure:
        point = None
    return point, counted.evaluations


def brute_force(folder, condition, design, wordline, samples, seed, data=0, loads=attached.NONE):
    """Failures of the unassisted write at wordline over samples normal draws of the six shifts."""
    slice_ = bench(folder, condition, design, loads=loads)
    generator = numpy.random.default_rng(seed)
    failed = 0
    for _ in range(samples):
        shift = generator.standard_normal(len(DEVICES))
        try:
            failed += not slice_.write(tuple(shift), data, wordline, "unassisted").flipped
        except (BenchError, WriteError) as error:
            raise StudyError(f"{condition.name}, brute force: {error}") from None
    return failed


def assist_sample(folder, condition, design, loads=attached.NONE):
    """How many of the two writes at VWL of one mismatch sample fired the detector, and how many failed."""
    if not condition.seed:
        raise StudyError(f"{condition.name}: an assist sample needs a mismatch seed")
    slice_ = bench(folder, condition, design, kind=Slice, loads=loads)
    fired = failed = 0
    try:
        for data in (0, 1):
            write = slice_.transient(data, slice_.vwl, "detector")
            fired += write.fired
            failed += not write.flipped
    except (BenchError, WriteError) as error:
        raise StudyError(f"{condition.name} sample {condition.seed}, {design.slug}: {error}") from None
    return {"fired": fired, "failed": failed}


@dataclass(frozen=True)
class Stress:
    """The failing points of one condition's unassisted writes, by data value."""
    condition: str
    wordline: dict
    pass_gate: dict


def failing_points(folder, condition, design, loads=attached.NONE):
    """The word line level and pass gate rise at which each data value's unassisted write fails, on the
    whole slice as the write bench runs them. They do not depend on CS, CC0 or T_SEL."""
    slice_ = bench(folder, condition, design, cut=False, kind=Slice, loads=loads)
    try:
        wordline = {data: stress.failing_wordline(slice_, data)[0] for data in (0, 1)}
        pass_gate = {data: stress.failing_stress(slice_, data)[0] for data in (0, 1)}
    except (BenchError, WriteError) as error:
        raise StudyError(f"{condition.name}: {error}") from None
    return Stress(condition.name, wordline, pass_gate)


def stressed_writes(folder, condition, design, points, loads=attached.NONE):
    """The nominal writes and the four stressed writes of one condition with the detector working, on
    the whole slice, as figures of the write bench. As in the write bench, a slice with the VDDH well
    attached takes its VDDH peak from the nominal writes run again without it."""
    slice_ = bench(folder, condition, design, cut=False, kind=Slice, loads=loads)
    pulse = design.timing.wordline_pulse
    try:
        nominal = [slice_.transient(data, slice_.vwl, "detector", until="cycle") for data in (0, 1)]
        stressed = []
        for data in (0, 1):
            stressed.append(slice_.transient(data, points.wordline[data], "detector", until="cycle"))
            stressed.append(slice_.transient(data, slice_.vwl, "detector", stress=points.pass_gate[data],
                                             until="cycle"))
        peaks = nominal + stressed
        if loads.well_ff:
            peaks = [slice_.transient(data, slice_.vwl, "detector", until="cycle", well=False) for data in (0, 1)]
    except (BenchError, WriteError) as error:
        raise StudyError(f"{condition.name}, {design.slug}: {error}") from None
    missed = sum(not (write.fired and write.flipped and write.flip_ns <= pulse) for write in stressed)
    return {
        "missed": missed,
        "time_ns": measure.slowest(nominal + stressed),
        "nbl_level_mv": max(write.driven_min_mv for write in stressed),
        "nbl_lowest_mv": min(write.driven_min_mv for write in stressed),
        "vddh_peak_v": max(write.vddh_peak_v for write in peaks),
        "assist_delay_ns": max(measure.assist_delay(write) for write in stressed),
        "false_assist": sum(write.fired for write in nominal),
    }
